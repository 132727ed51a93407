source [file join [file dirname [info script]] common.tcl]

start_cell miller

# DEVICES
# Magic's cap_cmim generator stops at 30 um a side, while the kit's rule MIM.g allows 5,625 um2 a
# device, so its limits are raised to draw Cc as the schematic's single 46.2 um square.
set rz_x -6.0
set base 2.0
set rz_length 61.0
set rz_head [expr {$rz_length + 0.86}]
device rz rppd $rz_x $base w 1 l $rz_length bar 0 guard 0
device cc cap_cmim 0 $base w 46.2 l 46.2 wmax 46.2 lmax 46.2
lassign [extent cc] cc_left cc_bottom cc_right cc_top

# MIDDLE NODE
# The top plate comes off TopMetal1 to the left and drops through a via stack beside the lower
# end of Rz, so the node between Rz and Cc stays under 6 um long.
set stack_left -4.1
set stack_bottom [expr {$base + 1.6}]
set stack_right [expr {$stack_left + 2.4}]
set stack_top [expr {$stack_bottom + 2.4}]
foreach layer {metal2 metal3 metal4 metal5 metal6} {
    rect $layer $stack_left $stack_bottom $stack_right $stack_top
}
foreach via {via2 via3 via4 via5} {
    rect $via [expr {$stack_left + 0.5}] [expr {$stack_bottom + 0.5}] [expr {$stack_right - 0.5}] [expr {$stack_top - 0.5}]
}
rect metal6 $stack_left $stack_bottom [expr {$cc_left + 1.0}] $stack_top
rect metal2 [expr {$rz_x + 0.07}] [expr {$base + 0.005}] $stack_right [expr {$base + 0.375}]
rect metal2 $stack_left [expr {$base + 0.005}] $stack_right $stack_bottom

# SUBSTRATE TIES
# A ring on vss, 0.6 um clear of the resistor poly, and one strip under the middle of Cc so that
# no part of the cell lies more than 20 um from a tie.
set left [expr {$rz_x - 1.2}]
set right [expr {$cc_right + 1.2}]
set bottom [expr {$base - 1.4}]
set top [expr {$base + $rz_head + 0.6}]
tie $left $bottom $right [expr {$bottom + 0.6}]
tie $left $top $right [expr {$top + 0.6}]
tie $left $bottom [expr {$left + 0.6}] [expr {$top + 0.6}]
tie [expr {$right - 0.6}] $bottom $right [expr {$top + 0.6}]
set middle [expr {($cc_bottom + $cc_top) / 2.0}]
tie [expr {$rz_x + 1.6}] [expr {$middle - 0.3}] $right [expr {$middle + 0.3}]

# PORTS
set ea_top [expr {$top + 1.5}]
rect metal2 [expr {$rz_x + 0.2}] [expr {$base + $rz_head - 0.3}] [expr {$rz_x + 0.8}] $ea_top
pin ea metal2 [expr {$rz_x + 0.2}] [expr {$ea_top - 0.6}] [expr {$rz_x + 0.8}] $ea_top 1
pin vout metal5 $cc_right [expr {$middle + 2.0}] [expr {$right + 1.0}] [expr {$middle + 4.0}] 2
pin vss metal1 [expr {$left - 1.0}] [expr {$middle + 2.0}] $left [expr {$middle + 4.0}] 3

finish_cell miller
