# Procedures shared by the cell scripts. Every cell script sources this file, starts with
# start_cell and ends with finish_cell; coordinates are in um.

units microns

proc start_cell {name} {
    load $name
    box 0um 0um 0um 0um
}

# DEVICES
# Places a kit generator's device with its lower left corner at x y and names the instance.
proc device {name generator x y args} {
    set cell [magic::gencell_makecell sg13g2::$generator {*}$args]
    getcell $cell child ll parent ${x}um ${y}um
    identify $name
    return $cell
}

# Bounding box of a placed instance, in um: {llx lly urx ury}
proc extent {name} {
    select cell $name
    set values [box values]
    select clear
    return $values
}

# WIRES
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Substrate tie, pSD diffusion under Metal1 with contacts along its middle
proc tie {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}

# PORTS
# A port is a label on metal paint of the top cell.
proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

proc finish_cell {name} {
    select top cell
    save $name
    gds write $name.gds
}
