source [file join [file dirname [info script]] common.tcl]

start_cell bias

# WIRING HELPERS
set half 0.15

proc spot {label} {
    findlabel $label
    lassign [box values] x y
    return [list $x $y]
}

proc hwire {layer x1 x2 y} {
    global half
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2} {
    global half
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc via {cut lower upper x y} {
    rect $lower [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $cut [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via1 {x y} { via via1 metal1 metal2 $x $y }
proc via2 {x y} { via via2 metal2 metal3 $x $y }

# CHANNELS
# Metal2 tracks run in three channels: low under the NMOS row, mid between the rows and high
# over the PMOS row. A terminal reaches its track on metal1, and each track is drawn last, over
# the span of its vias.
# boost and plain share levels with nets that end short of them, which TRACKS checks.
array set track {
    low,src 11.0  low,kick 11.8 low,enb 12.6  low,nb 13.4  low,pb 14.2
    mid,nb 18.4   mid,kick 19.2 mid,enb 20.0  mid,en 20.8  mid,pb 21.6
    high,kick 28.0 high,pb 28.8 high,nb 29.6  high,enb 30.4
    low,boost 11.8  mid,boost 21.6  high,boost 28.0
    mid,plain 21.6  high,plain 28.8
}

proc reach {channel net x} {
    global reaches
    lappend reaches($channel,$net) $x
}

proc drop {point channel net {from ""}} {
    global track
    lassign $point x y
    if {$from ne ""} {
        set y $from
    }
    set to $track($channel,$net)
    vwire metal1 $x $y $to
    via1 $x $to
    reach $channel $net $x
}

# A gate contact strip is 0.16 um high, so the metal1 starts at its edge rather than its centre.
proc gate {label channel net} {
    global track
    lassign [spot $label] x y
    set to $track($channel,$net)
    if {$to > $y} {
        drop [list $x $y] $channel $net [expr {$y + 0.07}]
    } else {
        drop [list $x $y] $channel $net [expr {$y - 0.07}]
    }
}

proc terminal {label channel net} {
    drop [spot $label] $channel $net
}

# Devices left to right, 1.2 um apart
proc row {type x base gate devices} {
    foreach {name size} $devices {
        device $name $type $x $base {*}$size {*}$gate
        set x [expr {[lindex [extent $name] 2] + 1.2}]
    }
}

# A 0.3 um PMOS has its gate strip close under its contacts, so its wires leave from their upper edge.
proc narrow_terminal {label channel net} {
    lassign [spot $label] x y
    drop [list $x $y] $channel $net [expr {$y + 0.08}]
}

# A turned device is moved afterwards, since getcell places the unturned corner.
proc turned {name generator orientation x y args} {
    set cell [magic::gencell_makecell sg13g2::$generator {*}$args]
    box 0um 0um 0um 0um
    getcell $cell $orientation child ll parent 0um 0um
    identify $name
    select cell $name
    move to ${x}um ${y}um
    select clear
    return $cell
}

# Terminals carry metal1 only, so that the channels can run metal2 over the devices.
set gate_top {viasrc 0 viadrn 0 viagate 0 topc 1 botc 0}
set gate_bottom {viasrc 0 viadrn 0 viagate 0 topc 0 botc 1}

# RESISTOR BANK
# Neighbouring bars share one guard ring band. Two abutting bands would leave their contacts
# and metal1 0.14 um apart (Cnt.b, M1.b). Turned by 90, a bar has R2 on the left.
set pitch 2.12
set level 0
foreach name {xr4 xr3 xr2 xr1} {
    turned $name rppd 90 0 [expr {$level * $pitch}] w 1 l 57.5 bar 0
    incr level
}
lassign [extent xr1] - - bank_right

# Top and bottom metal1 bands of the ring
set ring_top [expr {[lindex [spot xr1/R1] 1] + 1.06}]
set ring_bottom [expr {[lindex [spot xr4/R1] 1] - 1.06}]

# NMOS ROW
# Halves of xmn2 flank xmn1 on one centroid; LVS merges them back into ng=4. xms5 copies xmn2
# from its side, and the kick devices close the row under the trickle's drain.
set nbase 14.83
row sg13_hv_nmos 4.0 $nbase $gate_top {
    xmn2a {w 2 l 4 nf 2}
    xmn1  {w 2 l 4}
    xmn2b {w 2 l 4 nf 2}
    xms5  {w 1.8 l 8}
    xmi2  {w 0.5 l 0.5}
    xmnd  {w 1 l 0.5}
    xms2  {w 2 l 2}
    xms4  {w 0.5 l 2}
    xms3  {w 2 l 1}
}

# PMOS ROW
# Mirror pair over xmn1, drains left
set pbase 22.38
lassign [extent xmn1] left - right
set centre [expr {($left + $right) / 2}]
device xmp1 sg13_hv_pmos [expr {$centre - 6.42}] $pbase w 4 l 4 {*}$gate_bottom
device xmp2 sg13_hv_pmos [expr {$centre + 0.5}] $pbase w 4 l 4 {*}$gate_bottom
device xmi1 sg13_hv_pmos [expr {$centre + 9.0}] $pbase w 1 l 0.5 {*}$gate_bottom
device xmpu sg13_hv_pmos [expr {$centre + 12.0}] $pbase w 2 l 0.5 {*}$gate_bottom

# Boost sources, those on boost left of those on plain
row sg13_hv_pmos [expr {[lindex [extent xmpu] 2] + 1.2}] $pbase $gate_bottom {
    xms11 {w 0.5 l 0.5}
    xms10 {w 1.5 l 0.5}
    xms9  {w 0.3 l 4}
    xms8  {w 0.3 l 4}
    xms7  {w 0.3 l 4}
}

# PLAIN SINK
# xms6 is 16 um long, so it lies under the bank with its drain below the plain riser.
set plain_x [expr {[lindex [extent xms7] 0] - 0.6}]
turned xms6 sg13_hv_nmos h [expr {$plain_x - 16.53}] [expr {$ring_bottom - 3.2}] w 1.05 l 16 {*}$gate_top

# Start-up trickle, above the well tap, drain on the right
turned xms1 sg13_hv_pmos h 2.0 32.83 w 0.3 l 60 {*}$gate_top

# RESISTOR WIRING
# Series jumpers on metal2, over the rings' metal1
foreach {upper lower end} {xr1 xr2 R1  xr2 xr3 R2  xr3 xr4 R1} {
    lassign [spot $upper/$end] x y1
    lassign [spot $lower/$end] - y2
    vwire metal2 $x $y1 $y2
}

lassign [spot xr1/R2] x y
vwire metal2 $x $y $track(low,src)
reach low src $x

lassign [spot xr4/R2] x y
lassign [spot xr4/B] ring
rect metal1 [expr {$ring - 0.08}] [expr {$y - 0.3}] [expr {$x + 0.1}] [expr {$y + 0.3}]

# NMOS WIRING
proc source_down {label} {
    global ring_top
    lassign [spot $label] x y
    vwire metal1 $x $y $ring_top
}

foreach part {xmn2a xmn2b} {
    lassign [spot $part/D0] d0
    lassign [spot $part/S1] s1 y
    drop [list $d0 $y] low pb
    drop [list $s1 $y] low src
    drop [list [expr {2 * $s1 - $d0}] $y] low pb
    gate $part/G0 mid nb
    gate $part/G1 mid nb
}

terminal xmn1/D low nb
source_down xmn1/S
gate xmn1/G mid nb

terminal xms5/D low boost
terminal xms5/S low src
gate xms5/G mid nb

terminal xms2/D low kick
source_down xms2/S
gate xms2/G mid nb

terminal xms4/D low kick
terminal xms4/S low nb
gate xms4/G mid kick

terminal xms3/D low pb
terminal xms3/S low nb
gate xms3/G mid kick

terminal xmi2/D low enb
source_down xmi2/S
gate xmi2/G mid en

terminal xmnd/D low nb
source_down xmnd/S
gate xmnd/G mid enb

# WELL TAP
# The tap ends left of the trickle's drain, whose metal1 passes it on the right.
set tap_bottom 31.2
set tap_top 32.2
set tap_middle [expr {($tap_bottom + $tap_top) / 2}]
set tap_left [expr {[lindex [spot xms1/S] 0] - 0.5}]
set tap_right [expr {[lindex [spot xms1/D] 0] - 0.7}]
rect hvnsd $tap_left $tap_bottom $tap_right $tap_top
rect metal1 [expr {$tap_left + 0.1}] [expr {$tap_middle - 0.3}] [expr {$tap_right - 0.1}] [expr {$tap_middle + 0.3}]
rect hvnsc [expr {$tap_left + 0.2}] [expr {$tap_middle - 0.2}] [expr {$tap_right - 0.2}] [expr {$tap_middle + 0.2}]

proc source_up {label} {
    global tap_middle
    lassign [spot $label] x y
    vwire metal1 $x $y $tap_middle
}

proc narrow_source_up {label} {
    global tap_middle
    lassign [spot $label] x y
    vwire metal1 $x [expr {$y + 0.08}] $tap_middle
}

# PMOS WIRING
terminal xmp1/D high pb
source_up xmp1/S
gate xmp1/G mid pb

terminal xmp2/D high nb
source_up xmp2/S
gate xmp2/G mid pb

terminal xmi1/D high enb
source_up xmi1/S
gate xmi1/G mid en

terminal xmpu/D high pb
source_up xmpu/S
gate xmpu/G mid en

terminal xms11/D high boost
source_up xms11/S
gate xms11/G mid en

terminal xms10/D high nb
source_up xms10/S
gate xms10/G mid boost

narrow_terminal xms9/D high boost
narrow_source_up xms9/S
gate xms9/G mid boost

narrow_terminal xms8/D high boost
narrow_source_up xms8/S
gate xms8/G mid plain

narrow_terminal xms7/D high plain
narrow_source_up xms7/S
gate xms7/G mid plain

# The trickle's contacts are shorter than a wire, so its metal1 leaves from their lower edge.
lassign [spot xms1/D] x y
drop [list $x $y] high kick [expr {$y - 0.08}]
lassign [spot xms1/S] x y
vwire metal1 $x [expr {$y - 0.08}] $tap_middle

# WELL
# It reaches 0.77 um past the tap's left end (NW.e1 asks 0.62 around a thick-oxide tap).
lassign [extent xms1] well_left - well_right well_top
rect nwell [expr {$well_left - 0.5}] $pbase [expr {$well_right + 0.5}] [expr {$well_top + 0.6}]

# RISERS
# Metal3 joins a net's three channels inside the span of its terminals, so that the tracks
# stay short. kick is charged by the trickle alone, and its wiring added 0.27 us to the
# start-up at slow_cold while it ran beside enb across the cell.
array set riser [list \
    pb [expr {$centre + 7.7}] \
    nb [expr {$centre + 1.6}] \
    kick [expr {[lindex [extent xms4] 0] - 0.75}] \
    enb [expr {[lindex [extent xmnd] 0] - 0.6}] \
    boost [expr {[lindex [extent xms5] 0] - 0.5}]]
# With the boost riser 0.6 um left of xms5, Magic's extraction of the flattened, unlabelled
# cell never finishes, so it sits at 0.5 um.
foreach net {pb nb kick enb boost} {
    vwire metal3 $riser($net) $track(low,$net) $track(high,$net)
    foreach channel {low mid high} {
        via2 $riser($net) $track($channel,$net)
        reach $channel $net $riser($net)
    }
}

# plain rises from xms6's drain under the bank, and nb drops to xms6's gate strip away from
# the enb riser.
lassign [spot xms6/D] x y
via1 $x $y
via2 $x $y
vwire metal3 $x $y $track(high,plain)
foreach channel {mid high} {
    via2 $x $track($channel,plain)
    reach $channel plain $x
}
lassign [spot xms6/G] x y
set x [expr {$x - 4.0}]
via1 $x $y
via2 $x $y
vwire metal3 $x $y $track(low,nb)
via2 $x $track(low,nb)
reach low nb $x

# The source's wire steps left of the gate strip, and stops flush with the band's upper edge,
# which is one contact high.
lassign [spot xms6/S] x y
set left [expr {$x - 0.6}]
hwire metal1 $left $x $y
vwire metal1 $left $y [expr {$ring_bottom - 0.07}]

# The trickle's gate is reached from above, through its strip.
lassign [spot xms1/G] - gate_y
vwire metal3 $riser(enb) $track(high,enb) $gate_y
via1 $riser(enb) $gate_y
via2 $riser(enb) $gate_y

set en_end [expr {[lindex [extent xmnd] 2] + 1.0}]
reach mid en $en_end

# TRACKS
# Nets on one level keep 0.3 um between their spans, via pads included.
foreach key [array names reaches] {
    set span($key) [list [expr {[tcl::mathfunc::min {*}$reaches($key)] - 0.2}] [expr {[tcl::mathfunc::max {*}$reaches($key)] + 0.2}]]
}
foreach a [array names span] {
    foreach b [array names span] {
        if {[string compare $a $b] >= 0 || [lindex [split $a ,] 0] ne [lindex [split $b ,] 0] || $track($a) != $track($b)} {
            continue
        }
        lassign $span($a) a1 a2
        lassign $span($b) b1 b2
        if {$a1 < $b2 + 0.3 && $b1 < $a2 + 0.3} {
            error "tracks $a and $b overlap"
        }
    }
}

foreach key [array names reaches] {
    hwire metal2 [tcl::mathfunc::min {*}$reaches($key)] [tcl::mathfunc::max {*}$reaches($key)] $track($key)
}

# PORTS
pin vin metal1 [expr {$tap_right - 2.1}] [expr {$tap_middle - 0.3}] [expr {$tap_right - 0.1}] [expr {$tap_middle + 0.3}] 1
pin vss metal1 [expr {$bank_right - 8.0}] [expr {$ring_top - 0.15}] [expr {$bank_right - 6.0}] [expr {$ring_top + 0.15}] 2
pin en metal2 [expr {$en_end - 1.0}] [expr {$track(mid,en) - 0.15}] $en_end [expr {$track(mid,en) + 0.15}] 3
set port 4
foreach net {enb pb nb} {
    pin $net metal3 [expr {$riser($net) - 0.15}] 24.0 [expr {$riser($net) + 0.15}] 25.0 $port
    incr port
}

finish_cell bias
