source [file join [file dirname [info script]] common.tcl]

start_cell ea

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

# Source and drain strips, counted from the left
proc strip {name k} {
    lassign [spot $name/D0] first
    lassign [spot $name/S1] second
    return [expr {$first + $k * ($second - $first)}]
}

proc single {name side} {
    lassign [spot $name/$side] x
    return $x
}

# RISERS
# Each net that crosses rows has one Metal3 riser. A row reaches it on a Metal2 track over its
# devices, or with a stacked via where a strip or a gate bar lies under the riser.
proc reach {net y} {
    global reaches
    lappend reaches($net) $y
}

proc track {net y xs} {
    global riser
    foreach x $xs {
        via1 $x $y
    }
    set span [concat $xs $riser($net)]
    hwire metal2 [tcl::mathfunc::min {*}$span] [tcl::mathfunc::max {*}$span] $y
    via2 $riser($net) $y
    reach $net $y
}

proc lift {net y} {
    global riser
    via1 $riser($net) $y
    via2 $riser($net) $y
    reach $net $y
}

# A gate bar is 0.16 um high, so its via pad grows away from the device.
proc bar_lift {net bar side} {
    global riser
    if {$side eq "up"} {
        set y [expr {$bar - 0.08 + 0.2}]
    } else {
        set y [expr {$bar + 0.08 - 0.2}]
    }
    lift $net $y
}

set terminals {viasrc 0 viadrn 0 viagate 0 conn_gates 1}
set bar_top {topc 1 botc 0}
set bar_bottom {topc 0 botc 1}

# ROW A, CASCODE AND BIAS NMOS
# Gate bars face down. biasn, casn1 and casn2 share one vcn bar.
device xbiasn sg13_hv_nmos 0 0 w 2 l 14 {*}$terminals {*}$bar_bottom
device xcasn1 sg13_hv_nmos 15.28 0 w 4 l 1 {*}$terminals {*}$bar_bottom
device xcasn2 sg13_hv_nmos 17.56 0 w 4 l 1 {*}$terminals {*}$bar_bottom
device xbiasp_sink sg13_hv_nmos 20.34 0 w 2 l 4 {*}$terminals {*}$bar_bottom
set row_a_top [lindex [extent xcasn1] 3]

# SUBSTRATE TIE BETWEEN ROWS A AND B
set tie_gap 0.4
set tie1 [expr {$row_a_top + $tie_gap}]

# ROWS B AND C, FOLD SINKS
# Two rows, cross-coupled: fold1 takes the lower row's left finger and the upper row's right one.
# Their nb bars face each other and are joined along the whole width.
set row_b [expr {$tie1 + 0.6 + $tie_gap}]
device xsink_low sg13_hv_nmos 0 $row_b w 8.625 l 12 nf 2 {*}$terminals {*}$bar_top
set row_b_top [lindex [extent xsink_low] 3]
set row_c [expr {$row_b_top + 0.3}]
device xsink_high sg13_hv_nmos 0 $row_c w 8.625 l 12 nf 2 {*}$terminals {*}$bar_bottom
lassign [extent xsink_high] - - sink_right row_c_top
set tie2 [expr {$row_c_top + $tie_gap}]

# ROW D, INPUT PAIR
# ABBA in one device with dummies at both ends: strips fold1 fold1 tail fold2 tail fold1 fold1,
# fingers dummy fbin ref ref fbin dummy. Its own well is tied to tail by a tap below it.
set pair_well [expr {$tie2 + 0.6 + 0.62}]
set pair_tap [expr {$pair_well + 0.62}]
set row_d [expr {$pair_tap + 1.0 + 0.36}]
set pair_x 1.62
device xpair sg13_hv_pmos $pair_x $row_d w 12 l 3 nf 6 {*}$terminals {*}$bar_top conn_gates 0
lassign [extent xpair] pair_left - pair_right row_d_top

# ROWS E TO G, VIN WELL
# The well starts 1.8 um above the pair's well (NW.b1). The tail and load rows have their bars
# below, and the vin tap lies between the loads and the cascodes, within 20 um of every PMOS
# (LU.a). The first strip of the tail device is xbiasn_source on vcn.
set row_e [expr {$row_d_top + 1.8}]
device xtail sg13_hv_pmos 0.81 $row_e w 4 l 4 nf 5 {*}$terminals {*}$bar_bottom
set row_f [lindex [extent xtail] 3]
device xload sg13_hv_pmos 0 $row_f w 8 l 1.3 nf 8 {*}$terminals {*}$bar_bottom

# The rise branch shares row F: the cascode of the diode, then the diode and xpush in one device,
# strips rise_diode vin top2 vin top2, so its first finger is the diode and the other three push.
set x [expr {[lindex [extent xload] 2] + 0.6}]
device xrise_diode_cascode sg13_hv_pmos $x $row_f w 8 l 1 {*}$terminals {*}$bar_bottom
set x [expr {[lindex [extent xrise_diode_cascode] 2] + 0.54}]
device xrise_mirror sg13_hv_pmos $x $row_f w 8 l 2 nf 4 {*}$terminals {*}$bar_bottom
set vin_tap [expr {[lindex [extent xload] 3] + 0.36}]
set row_g [expr {$vin_tap + 1.36}]
device xbiasp sg13_hv_pmos 0 $row_g w 4 l 2 {*}$terminals {*}$bar_top
device xcasp1 sg13_hv_pmos 4.5 $row_g w 12 l 1 nf 4 {*}$terminals {*}$bar_top
device xcasp2 sg13_hv_pmos 12.1 $row_g w 12 l 1 nf 4 {*}$terminals {*}$bar_top
device xoff sg13_hv_pmos 19.8 $row_g w 2 l 0.4 {*}$terminals {*}$bar_top
set row_g_top [lindex [extent xcasp1] 3]

# RISER PLACES
array set riser [list \
    vin 9.0 \
    top2 10.8 \
    top1 11.8 \
    tail 12.6 \
    vcn 14.0 \
    mirror [single xcasn1 D] \
    fold1 [single xcasn1 S] \
    fold2 [single xcasn2 D] \
    out [single xcasn2 S] \
    vcp [single xbiasp_sink D] \
    nb 22.4 \
    rise 28.0]

# SUBSTRATE TIES
set left -0.3
set right [expr {$sink_right + 0.27}]
tie $left $tie1 $right [expr {$tie1 + 0.6}]
tie $left $tie2 $right [expr {$tie2 + 0.6}]
set tie1_middle [expr {$tie1 + 0.3}]
set tie2_middle [expr {$tie2 + 0.3}]

# ROW A WIRING
set bias_top [lindex [extent xbiasn] 3]
foreach name {xbiasn xbiasp_sink} {
    vwire metal1 [single $name S] [expr {$bias_top - 0.25}] $tie1_middle
}
foreach net {mirror fold1 fold2 out} {
    lift $net [expr {$row_a_top / 2}]
}
lift vcp [expr {$bias_top / 2 + 0.1}]

# vcn bar joins casn1, casn2 and the diode xbiasn, whose drain meets it on the left.
lassign [spot xcasn2/G] - bar
set bar_right [lindex [extent xcasn2] 2]
rect metal1 0.36 [expr {$bar - 0.08}] [expr {$bar_right - 0.36}] [expr {$bar + 0.08}]
set drain [single xbiasn D]
rect metal1 [expr {$drain - 0.13}] [expr {$bar - 0.08}] [expr {$drain + 0.4}] 0.5
bar_lift vcn $bar down
bar_lift nb $bar down

# ROWS B AND C WIRING
vwire metal1 [strip xsink_low 1] $tie1_middle [expr {$row_b + 1}]
vwire metal1 [strip xsink_high 1] $tie2_middle [expr {$row_c_top - 1}]

# The two rows' vss strips meet on Metal2 across the nb bar, which joins the two tie rows.
set x [strip xsink_low 1]
via1 $x [expr {$row_b + 7.5}]
via1 $x [expr {$row_c + 1.5}]
vwire metal2 $x [expr {$row_b + 7.5}] [expr {$row_c + 1.5}]

track fold1 [expr {$row_b + 3.0}] [list [strip xsink_low 0]]
track fold2 [expr {$row_b + 6.0}] [list [strip xsink_low 2]]
track fold2 [expr {$row_c + 3.5}] [list [strip xsink_high 0]]
track fold1 [expr {$row_c + 6.5}] [list [strip xsink_high 2]]

lassign [spot xsink_low/G] - low_bar
lassign [spot xsink_high/G] - high_bar
rect metal1 $left [expr {$low_bar - 0.08}] [expr {[strip xsink_low 2]}] [expr {$high_bar + 0.08}]
lift nb [expr {($low_bar + $high_bar) / 2}]

# ROW D WIRING
set pair_tap_middle [expr {$pair_tap + 0.5}]
rect hvnsd [expr {$pair_left + 0.62}] $pair_tap [expr {$pair_right - 0.62}] [expr {$pair_tap + 1.0}]
rect metal1 [expr {$pair_left + 0.72}] [expr {$pair_tap_middle - 0.3}] [expr {$pair_right - 0.72}] [expr {$pair_tap_middle + 0.3}]
rect hvnsc [expr {$pair_left + 0.82}] [expr {$pair_tap_middle - 0.2}] [expr {$pair_right - 0.82}] [expr {$pair_tap_middle + 0.2}]
rect nwell $pair_left $pair_well $pair_right $row_d_top
foreach k {2 4} {
    vwire metal1 [strip xpair $k] $pair_tap_middle [expr {$row_d + 1.0}]
}
track fold1 [expr {$row_d + 3.0}] [list [strip xpair 0] [strip xpair 1] [strip xpair 5] [strip xpair 6]]
track fold2 [expr {$row_d + 6.0}] [list [strip xpair 3]]
track tail [expr {$row_d + 9.0}] [list [strip xpair 2] [strip xpair 4]]

# Dummy gates on their fold1 strips
lassign [spot xpair/G0] - pair_bar
foreach {k reach} {0 0.45 6 -0.45} {
    set x [strip xpair $k]
    rect metal1 [expr {min($x - 0.13, $x + $reach)}] [expr {$pair_bar - 0.6}] [expr {max($x + 0.13, $x + $reach)}] [expr {$pair_bar + 0.08}]
}
lassign [spot xpair/G2] ref_x
lassign [spot xpair/G3] ref_end
rect metal1 $ref_x [expr {$pair_bar - 0.08}] $ref_end [expr {$pair_bar + 0.08}]

# The fbin and ref tracks run between the wells to the left edge.
set fbin_track [expr {$row_d_top + 0.3}]
set ref_track [expr {$row_d_top + 0.9}]
foreach gate {G1 G4} {
    lassign [spot xpair/$gate] x
    rect metal1 [expr {$x - 0.15}] [expr {$pair_bar - 0.08}] [expr {$x + 0.15}] $fbin_track
    via1 $x $fbin_track
}
hwire metal2 [expr {$left + $half}] [lindex [spot xpair/G4] 0] $fbin_track
set x [expr {($ref_x + $ref_end) / 2}]
rect metal1 [expr {$x - 0.15}] [expr {$pair_bar - 0.08}] [expr {$x + 0.15}] $ref_track
via1 $x $ref_track
hwire metal2 [expr {$left + $half}] $x $ref_track

# ROW E WIRING
track vcn [expr {$row_e + 1.3}] [list [strip xtail 0]]
track tail [expr {$row_e + 2.6}] [list [strip xtail 2] [strip xtail 4]]
track vin [expr {$row_e + 3.9}] [list [strip xtail 1] [strip xtail 3] [strip xtail 5]]
lassign [spot xtail/G] - tail_bar
rect metal1 $left [expr {$tail_bar - 0.08}] 2.0 [expr {$tail_bar + 0.08}]

# ROW F WIRING
# The loads' bar ends short of the mirror riser, so it reaches it on Metal2.
lassign [spot xload/G] - load_bar
set y [expr {$load_bar + 0.08 - 0.2}]
set x [expr {[lindex [extent xload] 2] - 0.6}]
via1 $x $y
via2 $riser(mirror) $y
hwire metal2 $x $riser(mirror) $y
reach mirror $y
track top1 [expr {$row_f + 3.0}] [list [strip xload 0] [strip xload 4] [strip xload 8]]
track top2 [expr {$row_f + 5.0}] [list [strip xload 2] [strip xload 6] [strip xrise_mirror 2] [strip xrise_mirror 4]]

# RISE BRANCH WIRING
set y [expr {$row_f + 1.5}]
set x [single xrise_diode_cascode S]
via1 $x $y
via1 [strip xrise_mirror 0] $y
hwire metal2 $x [strip xrise_mirror 0] $y
track rise [expr {$row_f + 7.0}] [list [single xrise_diode_cascode D]]
lassign [spot xrise_mirror/G] - rise_bar
bar_lift rise $rise_bar down

# vcp reaches the cascode's bar on Metal2 from its riser, which passes over the mirror.
lassign [spot xrise_diode_cascode/G] gate_x gate_bar
set y [expr {$gate_bar + 0.08 - 0.2}]
via1 $gate_x $y
via2 $riser(vcp) $y
hwire metal2 $gate_x $riser(vcp) $y
reach vcp $y

# VIN TAP
set well_right [lindex [extent xrise_mirror] 2]
set vin_middle [expr {$vin_tap + 0.5}]
rect hvnsd 0.62 $vin_tap [expr {$well_right - 0.62}] [expr {$vin_tap + 1.0}]
rect metal1 $left [expr {$vin_middle - 0.3}] [expr {$well_right - 0.72}] [expr {$vin_middle + 0.3}]
rect hvnsc 0.82 [expr {$vin_middle - 0.2}] [expr {$well_right - 0.82}] [expr {$vin_middle + 0.2}]
lift vin $vin_middle
foreach k {1 3 5 7} {
    vwire metal1 [strip xload $k] [expr {$vin_tap - 1.0}] $vin_middle
}
foreach k {1 3} {
    vwire metal1 [strip xrise_mirror $k] [expr {$vin_tap - 1.0}] $vin_middle
}
foreach name {xbiasp xoff} {
    vwire metal1 [single $name S] $vin_middle [expr {$row_g + 1.0}]
}

# ROW G WIRING
track out [expr {$row_g + 1.6}] [list [strip xcasp2 0] [strip xcasp2 2] [strip xcasp2 4] [single xoff D]]
track mirror [expr {$row_g + 3.6}] [list [strip xcasp1 0] [strip xcasp1 2] [strip xcasp1 4]]
track top1 [expr {$row_g + 5.6}] [list [strip xcasp1 1] [strip xcasp1 3]]
track top2 [expr {$row_g + 7.6}] [list [strip xcasp2 1] [strip xcasp2 3]]

# vcp bar runs over the cascodes and past casp2 to its riser. The diode xbiasp meets it from its
# own lower bar, which its drain joins.
lassign [spot xcasp1/G] - vcp_bar
lassign [spot xbiasp/G] diode_x diode_bar
rect metal1 [expr {$diode_x - 0.15}] [expr {$vcp_bar - 0.08}] [expr {$riser(vcp) + 0.2}] [expr {$vcp_bar + 0.08}]
rect metal1 [expr {$diode_x - 0.15}] [expr {$diode_bar - 0.08}] [expr {$diode_x + 0.15}] [expr {$vcp_bar + 0.08}]
set drain [single xbiasp D]
rect metal1 [expr {$drain - 0.13}] [expr {$diode_bar - 0.6}] [expr {$drain + 0.4}] [expr {$diode_bar + 0.08}]
bar_lift vcp $vcp_bar up

# en leaves to the right along the pull-up's bar.
lassign [spot xoff/G] - off_bar
rect metal1 [lindex [spot xoff/G] 0] [expr {$off_bar - 0.08}] $right [expr {$off_bar + 0.08}]

set well_top $row_g_top
rect nwell 0 $row_e $well_right $well_top

# ROWS H AND I, LINE FEED-FORWARD
# Above the vin well, behind a third tie row: the rise branch's and the feed-forward cascodes with
# the ff reset and the NMOS half of its inverter, then the sinks in two rows of two fingers, three
# for ff and one for the rise branch, with their nb bars joined between the rows. The PMOS half of
# the inverter sits in the vin well above xoff, beside the en bar.
set tie3 [expr {$well_top + 0.62}]
set row_h [expr {$tie3 + 0.6 + $tie_gap}]
device xrise_cascode sg13_hv_nmos 15.28 $row_h w 4 l 1 {*}$terminals {*}$bar_top
device xff sg13_hv_nmos 17.56 $row_h w 4 l 1 {*}$terminals {*}$bar_top
device xff_reset sg13_hv_nmos 19.84 $row_h w 1 l 0.5 {*}$terminals {*}$bar_top
device xidle_down sg13_hv_nmos 22.9 $row_h w 0.5 l 0.5 {*}$terminals {*}$bar_top
set row_h_top [lindex [extent xff] 3]
set row_i [expr {$row_h_top + 0.6}]
device xsinks_low sg13_hv_nmos 0 $row_i w 1.875 l 12 nf 2 {*}$terminals {*}$bar_top
set row_i2 [expr {[lindex [extent xsinks_low] 3] + 0.3}]
device xsinks_high sg13_hv_nmos 0 $row_i2 w 1.875 l 12 nf 2 {*}$terminals {*}$bar_bottom
set row_i_top [lindex [extent xsinks_high] 3]

device xidle_up sg13_hv_pmos 21.0 66.0 w 1 l 0.5 {*}$terminals {*}$bar_bottom

array set riser [list ff [single xff D] rise_sink [single xrise_cascode S] idle [single xidle_up D]]

tie $left $tie3 $right [expr {$tie3 + 0.6}]
set tie3_middle [expr {$tie3 + 0.3}]

# The third tie row reaches vss on Metal4 from the second, outside the capacitor.
proc via3 {x y} { via via3 metal3 metal4 $x $y }
set vss_x 25.0
foreach y [list $tie2_middle $tie3_middle] {
    via1 $vss_x $y
    via2 $vss_x $y
    via3 $vss_x $y
}
vwire metal4 $vss_x $tie2_middle $tie3_middle

# ROW H WIRING
set lift_y [expr {$row_h + 2.45}]
lift rise_sink $lift_y
lift out $lift_y
track rise [expr {$row_h + 3.2}] [list [single xrise_cascode D]]
lassign [spot xff/G] - cascode_bar
rect metal1 [expr {$riser(vcn) - 0.2}] [expr {$cascode_bar - 0.08}] [expr {[lindex [extent xff] 2] - 0.15}] [expr {$cascode_bar + 0.08}]
bar_lift vcn $cascode_bar up

track ff [expr {$row_h + 0.43}] [list $riser(ff) [single xff_reset D]]
vwire metal1 [single xff_reset S] $tie3_middle [expr {$row_h + 0.5}]

# idle comes up from the inverter's PMOS on its own riser, meets the NMOS half on Metal2 below the
# nb pad and the reset gate on Metal3 above it.
lassign [spot xff_reset/G] reset_gate reset_bar
set y [expr {$reset_bar - 0.08 + 0.2}]
via1 $reset_gate $y
via2 $reset_gate $y
hwire metal3 $reset_gate $riser(idle) $y
reach idle $y

# The inverter's NMOS has vss on its left strip and idle on its right one.
vwire metal1 [single xidle_down D] $tie3_middle [expr {$row_h + 0.25}]
track idle [expr {$row_h + 0.38}] [list [single xidle_down S]]
lassign [spot xidle_down/G] - idle_bar
rect metal1 [expr {$riser(nb) - 0.2}] [expr {$idle_bar - 0.08}] [single xidle_down D] [expr {$idle_bar + 0.08}]
bar_lift nb $idle_bar up

# INVERTER PMOS
# Its bar drops onto the en bar, vin reaches its source on Metal2 from the vin tap, and its drain
# is the foot of the idle riser.
lassign [spot xidle_up/G] up_gate up_bar
rect metal1 [expr {$up_gate - 0.15}] [expr {$off_bar - 0.08}] [expr {$up_gate + 0.15}] [expr {$up_bar + 0.08}]
lassign [spot xidle_up/S] up_source up_strip
via1 $up_source $up_strip
via1 $up_source $vin_middle
vwire metal2 $up_source $vin_middle $up_strip
lift idle $up_strip

# ROW I WIRING
# The lower row has ff on both outer strips, the upper row ff on its left and rise_sink on its
# right. Their vss strips meet on Metal2 across the joined nb bars.
lassign [spot xsinks_low/D0] - low_strip
lassign [spot xsinks_high/D0] - high_strip
set x [strip xsinks_low 1]
set low_vss [expr {$low_strip + 0.5}]
set high_vss [expr {$high_strip - 0.5}]
vwire metal1 $x $tie3_middle $low_vss
via1 $x $low_vss
via1 $x $high_vss
vwire metal2 $x $low_vss $high_vss
track ff [expr {$low_strip - 0.5}] [list [strip xsinks_low 0] [strip xsinks_low 2]]
track ff [expr {$high_strip + 0.5}] [list [strip xsinks_high 0]]
track rise_sink $high_vss [list [strip xsinks_high 2]]
lassign [spot xsinks_low/G] - sinks_low_bar
lassign [spot xsinks_high/G] - sinks_high_bar
rect metal1 $left [expr {$sinks_low_bar - 0.08}] [strip xsinks_low 2] [expr {$sinks_high_bar + 0.08}]
lift nb [expr {($sinks_low_bar + $sinks_high_bar) / 2}]

# FEED-FORWARD CAPACITORS
# Crise lies over rows A and B with its bottom plate on vss, and Cff over the rest of the cell with
# its bottom plate on vin, which shields the cell below from ff. Cff's top plate drops to the ff
# riser through a stack above row I, and Crise's to the rise riser through a stack at the right
# edge. vin and vss climb to Metal5 tabs at the left edge, clear of the capacitors by more than
# MIM.i asks.
set cff_x 1.5
device xrise_cap cap_cmim $cff_x 0 w 22 l 16 wmax 75 lmax 75
lassign [extent xrise_cap] crise_left - crise_right crise_top
device xff_cap cap_cmim $cff_x [expr {$crise_top + 2.0}] w 22 l 48 wmax 75 lmax 75
lassign [extent xff_cap] cff_left cff_bottom cff_right cff_top

proc stack {x y} {
    foreach layer {metal3 metal4 metal5 metal6} {
        rect $layer [expr {$x - 1.2}] [expr {$y - 1.2}] [expr {$x + 1.2}] [expr {$y + 1.2}]
    }
    foreach cut {via3 via4 via5} {
        rect $cut [expr {$x - 0.7}] [expr {$y - 0.7}] [expr {$x + 0.7}] [expr {$y + 0.7}]
    }
}

set stack_y [expr {$row_i_top + 1.65}]
set stack_x $riser(ff)
stack $stack_x $stack_y
rect metal6 [expr {$stack_x - 1.2}] [expr {$cff_top - 2.0}] [expr {$stack_x + 1.2}] $stack_y
reach ff $stack_y

set stack_y [expr {$crise_top / 2}]
stack $riser(rise) $stack_y
rect metal6 [expr {$crise_right - 2.0}] [expr {$stack_y - 1.2}] [expr {$riser(rise) + 1.2}] [expr {$stack_y + 1.2}]
reach rise $stack_y

set tab_x 0.2
foreach {y plate_left} [list $vin_middle $cff_left $tie1_middle $crise_left] {
    via1 $tab_x $y
    via2 $tab_x $y
    via3 $tab_x $y
    via via4 metal4 metal5 $tab_x $y
    rect metal5 [expr {$tab_x - 0.2}] [expr {$y - 0.6}] [expr {$plate_left + 0.3}] [expr {$y + 0.6}]
}

# RISER WIRES
set out_top [expr {$well_top - 0.15}]
reach out $out_top
foreach net [array names reaches] {
    vwire metal3 $riser($net) [tcl::mathfunc::min {*}$reaches($net)] [tcl::mathfunc::max {*}$reaches($net)]
}

# PORTS
pin vin metal1 $left [expr {$vin_middle - 0.3}] [expr {$left + 1.0}] [expr {$vin_middle + 0.3}] 1
pin vss metal1 $left $tie1 [expr {$left + 1.0}] [expr {$tie1 + 0.6}] 2
pin en metal1 [expr {$right - 1.0}] [expr {$off_bar - 0.15}] $right [expr {$off_bar + 0.15}] 3
pin pb metal1 $left [expr {$tail_bar - 0.15}] [expr {$left + 1.0}] [expr {$tail_bar + 0.15}] 4
pin nb metal1 $left [expr {$low_bar - 0.08}] [expr {$left + 1.0}] [expr {$high_bar + 0.08}] 5
pin ref metal2 $left [expr {$ref_track - 0.15}] [expr {$left + 1.0}] [expr {$ref_track + 0.15}] 6
pin fbin metal2 $left [expr {$fbin_track - 0.15}] [expr {$left + 1.0}] [expr {$fbin_track + 0.15}] 7
pin out metal3 [expr {$riser(out) - 0.15}] [expr {$out_top - 0.85}] [expr {$riser(out) + 0.15}] [expr {$out_top + 0.15}] 8

finish_cell ea
