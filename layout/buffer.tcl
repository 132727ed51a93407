source [file join [file dirname [info script]] common.tcl]

start_cell buffer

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

proc via1 {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Well tap, hvnsd 1 um high under a Metal1 band
proc well_tap {x1 x2 bottom} {
    set middle [expr {$bottom + 0.5}]
    rect hvnsd $x1 $bottom $x2 [expr {$bottom + 1.0}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$middle - 0.3}] [expr {$x2 - 0.1}] [expr {$middle + 0.3}]
    rect hvnsc [expr {$x1 + 0.2}] [expr {$middle - 0.2}] [expr {$x2 - 0.2}] [expr {$middle + 0.2}]
    return $middle
}

# Terminals carry metal1 only, so that metal2 can run over the devices. The joined gate strips
# leave one Metal1 bar along the outer edge of each device.
set terminals {viasrc 0 viadrn 0 viagate 0 conn_gates 1}
set bar_below {topc 0 botc 1}
set bar_above {topc 1 botc 0}

# DEVICES
# The follower sits in its own well, tied to its source. The gap between the two wells holds
# the vss tie, 0.72 um from each well (NW.f1 asks 0.62) and 2.04 um between wells (NW.b1 1.8).
# The source is split into two rows of five fingers on either side of the vin tap; LVS merges
# them back into ng=10.
device xfollow sg13_hv_pmos 0 0 w 10 l 0.4 nf 4 {*}$terminals {*}$bar_below
lassign [extent xfollow] follow_left - follow_right follow_top
set off_left [expr {$follow_right + 2.04}]
device xoff sg13_hv_pmos $off_left 0 w 4 l 0.4 {*}$terminals {*}$bar_below
lassign [extent xoff] - - off_right
device xsource_low sg13_hv_pmos $off_right 0 w 4 l 4 nf 5 {*}$terminals {*}$bar_below
lassign [extent xsource_low] - - source_right low_top

# The vin tap between the rows keeps 0.36 um from each row's edge.
set vin_tap_bottom [expr {$low_top + 0.36}]
device xsource_high sg13_hv_pmos $off_right [expr {$vin_tap_bottom + 1.36}] w 4 l 4 nf 5 {*}$terminals {*}$bar_above
lassign [extent xsource_high] - high_bottom - high_top

# Finger pitches, for the strips that the generator leaves unlabelled
lassign [spot xfollow/D0] follow_first
lassign [spot xfollow/S1] follow_second
set follow_pitch [expr {$follow_second - $follow_first}]
lassign [spot xsource_low/D0] source_first
lassign [spot xsource_low/S1] source_second
set source_pitch [expr {$source_second - $source_first}]
set source_last [expr {$source_first + 5 * $source_pitch}]
lassign [spot xoff/D] off_drain
lassign [spot xoff/S] off_source

# Strip ends, 0.69 um inside the generator's cell edge
set follow_strip_top [expr {$follow_top - 0.69}]
set low_strip_top [expr {$low_top - 0.69}]
set high_strip_bottom [expr {$high_bottom + 0.69}]
set low_bar [expr {[lindex [spot xsource_low/G] 1] + 0.08}]
set high_bar [expr {[lindex [spot xsource_high/G] 1] - 0.08}]

# WELL TAPS
# Each tap spans its devices' diffusion, with 0.62 um of well beyond it (NW.e1).
set follow_tap [well_tap [expr {$follow_left + 0.62}] [expr {$follow_right - 0.62}] [expr {$follow_top + 0.36}]]
set vin_tap [well_tap [expr {$off_left + 0.62}] [expr {$source_right - 0.62}] $vin_tap_bottom]

rect nwell $follow_left 0 $follow_right [expr {$follow_top + 2.1}]
rect nwell $off_left 0 $source_right $high_top

# SUBSTRATE TIE
set tie_left [expr {$follow_right + 0.72}]
set tie_right [expr {$tie_left + 0.6}]
set tie_middle [expr {($tie_left + $tie_right) / 2}]
tie $tie_left -1.5 $tie_right 10.5

# TRACKS
set low_gate_track 2.2
set high_gate_track 9.6
set vss_track 8.0
set gate_end [expr {$source_right + 1.6}]

# FOLLOWER
# Drains on vss through metal2 to the tie, sources on gate and up to the well's own tap
foreach k {0 2 4} {
    set x [expr {$follow_first + $k * $follow_pitch}]
    via1 $x $vss_track
}
via1 $tie_middle $vss_track
hwire metal2 $follow_first $tie_middle $vss_track

foreach k {1 3} {
    set x [expr {$follow_first + $k * $follow_pitch}]
    vwire metal1 $x $follow_strip_top $follow_tap
    via1 $x $low_gate_track
    via1 $x $high_gate_track
}

# SOURCE AND PULL-UP
# Drains on gate, sources to the vin tap between the rows
via1 $off_drain $low_gate_track
vwire metal1 $off_source $low_strip_top $vin_tap
for {set k 0} {$k <= 5} {incr k} {
    set x [expr {$source_first + $k * $source_pitch}]
    if {$k % 2} {
        vwire metal1 $x $low_strip_top $vin_tap
        vwire metal1 $x $high_strip_bottom $vin_tap
    } else {
        via1 $x $low_gate_track
        via1 $x $high_gate_track
    }
}
foreach y [list $low_gate_track $high_gate_track] {
    hwire metal2 [expr {$follow_first + $follow_pitch}] $gate_end $y
}
vwire metal2 $gate_end $low_gate_track $high_gate_track

# The two gate bars of the source meet on a metal1 riser beyond its last strip.
set riser [expr {$source_last + 0.75}]
rect metal1 [expr {$source_last - 0.1}] [expr {$low_bar - 0.3}] [expr {$riser + 0.15}] $low_bar
rect metal1 [expr {$source_last - 0.1}] $high_bar [expr {$riser + 0.15}] [expr {$high_bar + 0.3}]
vwire metal1 $riser [expr {$low_bar - 0.15}] [expr {$high_bar + 0.15}]

# PORTS
# Gate bars drop to pins along the bottom edge.
set low -1.5
lassign [spot xfollow/G] - bar_y
set bar [expr {$bar_y + 0.08}]
set in_x [expr {$follow_first + 2 * $follow_pitch}]
set en_x [expr {($off_drain + $off_source) / 2}]
set pb_x [expr {$source_first + 2.5 * $source_pitch}]
foreach {name x index} [list in $in_x 5 en $en_x 3 pb $pb_x 4] {
    rect metal1 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $bar
    pin $name metal1 [expr {$x - 0.15}] $low [expr {$x + 0.15}] [expr {$low + 0.6}] $index
}

pin vin metal1 [expr {$source_right - 2.72}] [expr {$vin_tap - 0.3}] [expr {$source_right - 0.72}] [expr {$vin_tap + 0.3}] 1
pin vss metal1 $tie_left $low $tie_right [expr {$low + 0.6}] 2
pin gate metal2 [expr {$gate_end - 0.15}] [expr {$vin_tap - 0.3}] [expr {$gate_end + 0.15}] [expr {$vin_tap + 0.3}] 6

finish_cell buffer
