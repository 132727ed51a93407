source [file join [file dirname [info script]] common.tcl]

start_cell divider

# PLACEMENT
# Slots 1 to 26 hold the string, slots 0 and 27 the dummies. The lower half (units 1 to 13) and the
# upper half (14 to 26) alternate in pairs, so a linear gradient moves both halves alike and the
# centroids of the two halves lie a thirteenth of a unit pitch apart.
set pitch 2.0
set length 35.6
set head 36.46
set slots {1 4 5 8 9 12 13 16 17 20 21 24 25 26 23 22 19 18 15 14 11 10 7 6 3 2}

set index 0
foreach slot $slots {
    incr index
    set unit($index) $slot
    device unit$index rppd [expr {$slot * $pitch}] 0 w 1 l $length bar 0 guard 0
}
device dummy_bottom rppd 0 0 w 1 l $length bar 0 guard 0
device dummy_top rppd [expr {27 * $pitch}] 0 w 1 l $length bar 0 guard 0

# SUBSTRATE RING
# The ring keeps 0.6 um from the resistor poly, so its pSD stays clear of the resistors' own pSD.
set left -1.6
set right [expr {27 * $pitch + 2.0}]
set bottom -1.2
set top [expr {$head + 0.6}]
tie $left $bottom $right [expr {$bottom + 0.6}]
tie $left $top $right [expr {$top + 0.6}]
tie $left $bottom [expr {$left + 0.6}] [expr {$top + 0.6}]
tie [expr {$right - 0.6}] $bottom $right [expr {$top + 0.6}]

# STRING
# Unit k meets unit k+1 at the top for odd k and at the bottom for even k. Neighbours join at the
# heads on Metal2, and units three slots apart through a Metal2 track beyond the ring.
proc head_y {side} {
    global head
    if {$side eq "top"} { return [list [expr {$head - 0.375}] [expr {$head - 0.005}]] }
    return [list 0.005 0.375]
}

proc track_y {side} {
    global head
    if {$side eq "top"} { return [list [expr {$head + 2.0}] [expr {$head + 2.4}]] }
    return [list -2.4 -2.0]
}

proc join_units {a b side} {
    global pitch
    set left [expr {min($a, $b) * $pitch}]
    set right [expr {max($a, $b) * $pitch}]
    lassign [head_y $side] y1 y2
    if {abs($a - $b) == 1} {
        rect metal2 [expr {$left + 0.07}] $y1 [expr {$right + 0.93}] $y2
        return
    }
    lassign [track_y $side] t1 t2
    if {$side eq "top"} { set inner $y1 } else { set inner $y2 }
    foreach x [list $left $right] {
        rect metal2 [expr {$x + 0.3}] [expr {min($inner, $t1)}] [expr {$x + 0.7}] [expr {max($inner, $t2)}]
    }
    rect metal2 [expr {$left + 0.3}] $t1 [expr {$right + 0.7}] $t2
}

for {set k 1} {$k < 26} {incr k} {
    if {$k % 2} { set side top } else { set side bottom }
    join_units $unit($k) $unit([expr {$k + 1}]) $side
}

# VSS
# Unit 1 ends on vss at the bottom, the dummies at both ends; Metal1 runs from each head into the ring.
proc to_ring {slot side} {
    global pitch head bottom top
    set x [expr {$slot * $pitch}]
    if {$side eq "top"} {
        rect metal1 [expr {$x + 0.02}] [expr {$head - 0.26}] [expr {$x + 0.98}] [expr {$top + 0.3}]
    } else {
        rect metal1 [expr {$x + 0.02}] [expr {$bottom + 0.3}] [expr {$x + 0.98}] 0.2
    }
}
to_ring $unit(1) bottom
foreach slot {0 27} {
    to_ring $slot bottom
    to_ring $slot top
}

# PORTS
set low -3.4
set high [expr {[lindex [track_y top] 1] + 0.9}]

set x [expr {$unit(26) * $pitch}]
rect metal2 [expr {$x + 0.3}] $low [expr {$x + 0.7}] 0.2
pin vout metal2 [expr {$x + 0.3}] $low [expr {$x + 0.7}] [expr {$low + 0.6}] 1

set x [expr {($unit(13) + 1) * $pitch - 0.5}]
rect metal2 [expr {$x - 0.2}] [expr {$head - 0.26}] [expr {$x + 0.2}] $high
pin fb metal2 [expr {$x - 0.2}] [expr {$high - 0.6}] [expr {$x + 0.2}] $high 2

foreach {name k index} {pgr 14 3 pgf 16 4} {
    set x [expr {($unit($k) - 1.5) * $pitch + 0.5}]
    rect metal2 [expr {$x - 0.2}] $low [expr {$x + 0.2}] -2.0
    pin $name metal2 [expr {$x - 0.2}] $low [expr {$x + 0.2}] [expr {$low + 0.6}] $index
}

pin vss metal1 [expr {$left - 1.0}] 10 $left 12 5

finish_cell divider
