source ../../../layout/wires.tcl
box values 0 0 0 0
foreach old [glob -nocomplain *.mag] {
    file delete $old
}
cellname create reuse_stage
load reuse_stage

# sizes from cells/reuse_stage.sp
set cn_side 24.4
set cp_side 19.7
set cw_side 34
set m2n_width 80
set m2n_fingers 20
set m2p_width 96
set m2p_fingers 24
set clamp_width 300
set clamp_fingers 60
set rn_l 38
set rfb_l 76
set r_w 0.5
set snn_width 2
set snn_fingers 1
set snp_width 4
set snp_fingers 1
set sfn_width 8
set sfn_fingers 2
set sfp_width 16
set sfp_fingers 4
set l 0.13
set csn_side 16.3
set csp_side 11.5
set sw_width 3.5

proc place {instance x y} {
    units microns
    select cell $instance
    move to $x $y
    return [bounds $instance]
}

# vias up to metal 'top' on every other contact column at y, joined by a strap on each metal above metal1
proc strap {xs parity y top} {
    set column 0
    set picked {}
    foreach x $xs {
        if {$column % 2 == $parity} {
            via_stack 1 $top [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            lappend picked $x
        }
        incr column
    }
    set x1 [expr {[lindex $picked 0] - 0.15}]
    set x2 [expr {max([lindex $picked end] + 0.15, $x1 + 0.5)}]
    for {set level 2} {$level <= $top} {incr level} {
        rect metal$level $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
    }
    return [list [lindex $picked 0] [lindex $picked end]]
}

# metal1 gate line of a device drawn with one row of gate contacts
proc gate_line {instance fingers} {
    lassign [contact_columns $instance $fingers] xs y
    return [list [lindex $xs 0] [lindex $xs end] [lindex [center $instance G] 1]]
}

# vias on the gate line at x, with pads for the minimum metal area
proc gate_pad {x y top} {
    via_stack 1 $top [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    for {set level 2} {$level <= min($top, 4)} {incr level} {
        rect metal$level [expr {$x - 0.3}] [expr {$y - 0.145}] [expr {$x + 0.3}] [expr {$y + 0.145}]
    }
}

# guard ring corners, on the centre line of the ring's metal1
proc ring {instance} {
    lassign [bounds $instance] x1 y1 x2 y2
    return [list [expr {$x1 + 0.46}] [expr {$y1 + 0.46}] [expr {$x2 - 0.46}] [expr {$y2 - 0.46}]]
}

proc pad {low high x y} {
    via_stack $low $high [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# the head of a resistor at its low or high end along axis 0 (x) or 1 (y)
proc head {instance axis end} {
    set heads [lsort -real -index $axis [list [center $instance R1] [center $instance R2]]]
    return [lindex $heads [expr {$end eq "high"}]]
}

# a contact of metal1 to metal 'top' at x y
proc dot {top x y} {
    via_stack 1 $top [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# a contact up from the metal2 of a resistor head
proc head_dot {top x y} {
    via_stack 2 $top [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# a pin on the south edge, a metal2 stub up to y and a contact to metal3 there
proc south_pin {name x half y} {
    rect metal2 [expr {$x - $half}] 0 [expr {$x + $half}] [expr {$y + 0.3}]
    via_stack 2 3 [expr {$x - $half}] [expr {$y - 0.25}] [expr {$x + $half}] [expr {$y + 0.25}]
    pin $name metal2 [expr {$x - $half}] 0 [expr {$x + $half}] 1.5
}

# place so that the contact centre of the fingers is at y
proc place_row {instance fingers x y} {
    lassign [bounds $instance] x1 y1 x2 y2
    lassign [contact_columns $instance $fingers] xs row
    return [place $instance $x [expr {$y - ($row - $y1)}]]
}

# metal4 drop from y to a bus
proc drop {net x y} {
    global bus_y
    set bus [dict get $bus_y $net]
    wire metal4 0.6 $x $bus $x $y
    pad 3 4 $x $bus
}

# devices
# The generator limits cap_cmim sides to 30 um. The deck allows 5625 um2 a device (MIM.g), so the limit is raised.
foreach {name side} [list XCN $cn_side XCP $cp_side XCW $cw_side] {
    magic::gencell sg13g2::cap_cmim $name w $side l $side wmax 75 lmax 75
}

# The mos devices take short diffusion contacts, no generator vias and one row of gate contacts: the full
# columns, metal2 strips and second gate row of the defaults doubled the wiring capacitance.
set trim {viasrc 0 viadrn 0 viagate 0 set_y_to_guard 1.0 guard 1 conn_gates 1}
foreach {name type width fingers side} [list \
        XM2N nmos $m2n_width $m2n_fingers bottom XM2P pmos $m2p_width $m2p_fingers top \
        XSNN nmos $snn_width $snn_fingers bottom XSNP pmos $snp_width $snp_fingers bottom \
        XSFN nmos $sfn_width $sfn_fingers bottom XSFP pmos $sfp_width $sfp_fingers bottom] {
    set contacts [expr {$side eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set cover [expr {$name eq "XSNN" ? 100 : 35}]
    magic::gencell sg13g2::sg13_lv_$type $name w [expr {$width / $fingers}] l $l nf $fingers diffcov $cover \
        {*}$trim {*}$contacts
}
foreach {name side} [list XCSN $csn_side XCSP $csp_side] {
    magic::gencell sg13g2::cap_cmim $name w $side l $side
}
foreach name {XSWN XSWP} {
    magic::gencell sg13g2::sg13_lv_nmos $name w $sw_width l $l nf 1 diffcov 100 {*}$trim topc 0 botc 1
}
magic::gencell sg13g2::sg13_lv_pmos XMclamp w [expr {$clamp_width / $clamp_fingers}] l $l nf $clamp_fingers guard 1 conn_gates 1
select cell XMclamp
rotate 90

# XRN and XRFB are drawn as two series halves each, which LVS merges into one resistor.
foreach name {XRN1 XRN2} {
    magic::gencell sg13g2::rppd $name w $r_w l [expr {$rn_l / 2.0}] bar 0
    select cell $name
    rotate 90
}
foreach name {XRFB1 XRFB2} {
    magic::gencell sg13g2::rppd $name w $r_w l [expr {$rfb_l / 2.0}] bar 0
}

# floorplan
# M2N and M2P side by side with their drain rows on one metal3 line at out_y, which runs on east
# through XSFP and XSFN, past the foot of XRFB to the pin. XCN is west, XCP over M2N, XMclamp and XCW
# north. South of M2N: XSNN, XSNP and the halves of XRN, then the supply and switch buses.
set out_y 19.0
# via rows of the trimmed devices, either side of the contact centre
set row_y 0.56
set cap_x1 6.0
set vdd_x 0.9
set well_x 2.1
set lane 4.5
set bus_y {fast 2.2 fast_b 3.0 vss 3.8 vdd 4.6 well 5.4}

lassign [place XCN $cap_x1 6.4] cn_x1 cn_y1 cn_x2 cn_y2
lassign [place_row XM2N $m2n_fingers [expr {$cn_x2 + $lane}] [expr {$out_y - $row_y}]] m2n_x1 m2n_y1 m2n_x2 m2n_y2
lassign [place_row XM2P $m2p_fingers [expr {$m2n_x2 + 1.8}] [expr {$out_y + $row_y}]] m2p_x1 m2p_y1 m2p_x2 m2p_y2
lassign [place_row XSFP $sfp_fingers [expr {$m2p_x2 + 2.0}] [expr {$out_y + $row_y}]] sfp_x1 sfp_y1 sfp_x2 sfp_y2
lassign [place_row XSFN $sfn_fingers [expr {$sfp_x2 + 2.0}] [expr {$out_y + $row_y}]] sfn_x1 sfn_y1 sfn_x2 sfn_y2
# the foot of XRFB1 sits just over the out line, that of XRFB2 at the gate_p line
set rfb_y [expr {$out_y + 1.5}]
lassign [place XRFB2 [expr {$sfn_x2 + 1.0}] [expr {$rfb_y + 1.6}]] rb_x1 rb_y1 rb_x2 rb_y2
lassign [place XRFB1 [expr {$rb_x2 + 0.6}] $rfb_y] ra_x1 ra_y1 ra_x2 ra_y2
set width [expr {$ra_x2 + 0.5}]

lassign [gate_line XM2P $m2p_fingers] gate_x1
lassign [bounds XCP] x1 y1 x2 y2
# XCP ends over the west end of the gate line, and keeps the topmetal1 space from XCN
lassign [place XCP [expr {max($gate_x1 + 1.5 - ($x2 - $x1), $cn_x2 + 2.0)}] [expr {$m2p_y2 + 1.5}]] cp_x1 cp_y1 cp_x2 cp_y2
# low-gain band over XCP: XCSN over XCN, XCSP over XCP, each with its switch to the east, the lg
# and vss lines under them
set lg_y [expr {$cp_y2 + 1.8}]
set band_vss_y [expr {$cp_y2 + 0.8}]
set band_y [expr {$cp_y2 + 3.0}]
lassign [place XCSN $cap_x1 $band_y] csn_x1 csn_y1 csn_x2 csn_y2
lassign [place XCSP $cp_x1 $band_y] csp_x1 csp_y1 csp_x2 csp_y2
lassign [place XSWN [expr {$csn_x2 + 3.0}] $band_y] swn_x1 swn_y1 swn_x2 swn_y2
lassign [place XSWP [expr {$csp_x2 + 3.0}] $band_y] swp_x1 swp_y1 swp_x2 swp_y2
set band_top [expr {max($csn_y2, $csp_y2, $swn_y2, $swp_y2)}]
lassign [place XMclamp $cap_x1 [expr {$band_top + 1.5}]] clamp_x1 clamp_y1 clamp_x2 clamp_y2
lassign [place XCW [expr {$clamp_x2 + 1.5}] [expr {$band_top + 1.5}]] cw_x1 cw_y1 cw_x2 cw_y2
set height [expr {max($cw_y2, $clamp_y2, $rb_y2)}]

lassign [bounds XSNP] x1 y1 x2 y2
lassign [contact_columns XSNP $snp_fingers] xs y
set sn_y [expr {$m2n_y1 - 1.5 - ($y2 - $y)}]
set sn_row 0.3
lassign [place_row XSNN $snn_fingers $m2n_x1 $sn_y] snn_x1 snn_y1 snn_x2 snn_y2
lassign [place_row XSNP $snp_fingers [expr {$snn_x2 + 2.0}] $sn_y] snp_x1 snp_y1 snp_x2 snp_y2
lassign [bounds XRN1] x1 y1 x2 y2
lassign [place XRN1 [expr {$snp_x2 + 2.0}] [expr {$m2n_y1 - 1.2 - ($y2 - $y1)}]] rn1_x1 rn1_y1 rn1_x2 rn1_y2
lassign [place XRN2 [expr {$snp_x2 + 2.0}] [expr {$rn1_y1 - 0.6 - ($y2 - $y1)}]] rn2_x1 rn2_y1 rn2_x2 rn2_y2

# out, one metal3 line from the first drain column of M2N to the pin
set out_x1 {}
foreach {instance fingers} [list XM2N $m2n_fingers XM2P $m2p_fingers XSFP $sfp_fingers XSFN $sfn_fingers] {
    lassign [contact_columns $instance $fingers] xs y
    lassign [strap $xs 1 $out_y 3] x1 x2
    if {$out_x1 eq {}} {
        set out_x1 $x1
    }
}
rect metal3 [expr {$out_x1 - 0.15}] [expr {$out_y - 0.5}] $width [expr {$out_y + 0.5}]
lassign [head XRFB1 1 low] head_x head_y
head_dot 3 $head_x $head_y
rect metal3 [expr {$head_x - 0.25}] $out_y [expr {$head_x + 0.25}] [expr {$head_y + 0.25}]
via_stack 2 3 [expr {$width - 1.3}] [expr {$out_y - 0.4}] [expr {$width - 0.2}] [expr {$out_y + 0.4}]
pin out metal2 [expr {$width - 1.5}] [expr {$out_y - 0.5}] $width [expr {$out_y + 0.5}]

# XRFB halves joined at the top
lassign [head XRFB1 1 high] x1 y1
lassign [head XRFB2 1 high] x2 y2
rect metal2 [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x1 + 0.2}] [expr {$y2 + 0.2}]
rect metal2 [expr {$x2 - 0.2}] [expr {$y2 - 0.2}] [expr {$x1 + 0.2}] [expr {$y2 + 0.2}]

# the rf gates are labelled, so that benches find them in an extraction without LVS
# gate_p, XCP down to the west end of the gate line of M2P, its east end on to the switches and XRFB
lassign [gate_line XM2P $m2p_fingers] x1 x2 gate_p_y
gate_pad $x1 $gate_p_y 5
rect metal5 [expr {$x1 - 0.5}] [expr {$gate_p_y - 0.5}] [expr {$x1 + 0.5}] [expr {$cp_y1 + 1.0}]
gate_pad $x2 $gate_p_y 3
set sf_y [expr {$out_y + 2 * $row_y}]
lassign [head XRFB2 1 low] head_x head_y
head_dot 3 $head_x $head_y
rect metal3 [expr {$x2 - 0.15}] [expr {$gate_p_y - 0.15}] [expr {$head_x + 0.15}] [expr {$gate_p_y + 0.15}]
rect metal3 [expr {$head_x - 0.15}] [expr {$gate_p_y - 0.15}] [expr {$head_x + 0.15}] [expr {$head_y + 0.15}]
um_box [expr {$head_x - 0.15}] [expr {$gate_p_y - 0.15}] [expr {$head_x + 0.15}] [expr {$gate_p_y + 0.15}]
label gate_p c metal3
foreach {instance fingers} [list XSFP $sfp_fingers XSFN $sfn_fingers] {
    lassign [contact_columns $instance $fingers] xs y
    strap $xs 0 $sf_y 3
    set x [lindex $xs 0]
    rect metal3 [expr {$x - 0.15}] $sf_y [expr {$x + 0.15}] $gate_p_y
}

# gate_n, XCN east to the west end of the gate line of M2N, down to XSNN, XSNP and XRN
lassign [gate_line XM2N $m2n_fingers] x1 x2 gate_n_y
gate_pad $x1 $gate_n_y 5
rect metal5 [expr {$cn_x2 - 0.3}] [expr {$gate_n_y - 0.5}] [expr {$x1 + 0.5}] [expr {$gate_n_y + 0.5}]
um_box [expr {$x1 - 0.2}] [expr {$gate_n_y - 0.2}] [expr {$x1 + 0.2}] [expr {$gate_n_y + 0.2}]
label gate_n c metal5
set gate_x $x1
set y [expr {$sn_y + $sn_row}]
lassign [contact_columns XSNN $snn_fingers] xs
strap $xs 1 $y 3
set sn_x1 [lindex $xs 1]
lassign [contact_columns XSNP $snp_fingers] xs
strap $xs 1 $y 3
lassign [head XRN1 0 low] head_x head_y
head_dot 3 $head_x $head_y
rect metal3 [expr {min($sn_x1, $gate_x) - 0.15}] [expr {$y - 0.15}] [expr {$head_x + 0.15}] [expr {$y + 0.15}]
rect metal3 [expr {$head_x - 0.15}] [expr {$head_y - 0.15}] [expr {$head_x + 0.15}] [expr {$y + 0.15}]
rect metal3 [expr {$gate_x - 0.15}] [expr {$y - 0.15}] [expr {$gate_x + 0.15}] $gate_n_y

# XRN halves joined at the east
lassign [head XRN1 0 high] x1 y1
lassign [head XRN2 0 high] x2 y2
rect metal2 [expr {$x1 - 0.2}] [expr {$y2 - 0.2}] [expr {$x1 + 0.2}] [expr {$y1 + 0.2}]

# in, the top plates of XCN and XCP on one topmetal1 patch
set in_y [expr {($cn_y1 + $cn_y2) / 2.0}]
set in_x [expr {$cap_x1 - 1.4}]
via_stack 2 6 [expr {$in_x - 1.0}] [expr {$in_y - 1.0}] [expr {$in_x + 1.0}] [expr {$in_y + 1.0}]
rect metal6 [expr {$in_x - 1.32}] [expr {$in_y - 1.5}] [expr {$cap_x1 + 3.0}] [expr {$in_y + 1.5}]
pin in metal2 0 [expr {$in_y - 0.5}] [expr {$in_x + 1.0}] [expr {$in_y + 0.5}]
set link_x [expr {$cn_x2 - 3.0}]
rect metal6 [expr {$link_x - 1.5}] [expr {$cn_y2 - 3.0}] [expr {$link_x + 1.5}] [expr {$cp_y1 + 3.0}]
rect metal6 [expr {$link_x - 1.5}] [expr {$cp_y1 + 1.0}] [expr {$cp_x1 + 3.0}] [expr {$cp_y1 + 3.0}]

# bias, XSNN and XSNP to XRN
set y [expr {$sn_y - $sn_row}]
lassign [contact_columns XSNN $snn_fingers] xs
strap $xs 0 $y 2
set x1 [lindex $xs 0]
lassign [contact_columns XSNP $snp_fingers] xs
strap $xs 0 $y 2
lassign [head XRN2 0 low] head_x head_y
head_dot 3 $head_x $head_y
rect metal2 [expr {$x1 - 0.15}] [expr {$y - 0.145}] [expr {$head_x + 0.2}] [expr {$y + 0.145}]
rect metal2 [expr {$head_x - 0.2}] [expr {$head_y - 0.2}] [expr {$head_x + 0.2}] [expr {$y + 0.145}]
set bias_x $head_x
pad 3 4 $bias_x $head_y
wire metal4 0.6 $bias_x 0.75 $bias_x $head_y
via_stack 2 4 [expr {$bias_x - 0.3}] 0.2 [expr {$bias_x + 0.3}] 1.3
pin bias metal2 [expr {$bias_x - 0.5}] 0 [expr {$bias_x + 0.5}] 1.5

# buses
set bus_x1 $vdd_x
set bus_x2 [expr {$sfn_x2 - 0.5}]
dict for {net y} $bus_y {
    rect metal3 [expr {$bus_x1 - 0.3}] [expr {$y - 0.25}] $bus_x2 [expr {$y + 0.25}]
}

# fast and fast_b
foreach {net instance fingers} [list fast XSNN $snn_fingers fast_b XSNP $snp_fingers fast XSFN $sfn_fingers fast_b XSFP $sfp_fingers] {
    lassign [gate_line $instance $fingers] x1 x2 y
    set x [expr {$fingers == 1 ? [lindex [center $instance G] 0] : ($instance eq "XSFN" ? $x2 : $x1)}]
    # XSNP steps its drop west, clear of the vdd drop at its ring corner
    if {$instance eq "XSNP"} {
        gate_pad $x $y 2
        set x [expr {$x - 0.6}]
        rect metal2 [expr {$x - 0.2}] [expr {$y - 0.145}] [expr {$x + 0.6}] [expr {$y + 0.145}]
        via_stack 2 4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    } else {
        gate_pad $x $y 4
    }
    drop $net $x $y
}

# vss, sources of M2N and the rings to a lane west of M2N
set lane_x [expr {$m2n_x1 - 1.2}]
lassign [contact_columns XM2N $m2n_fingers] xs y
set y [expr {$y - $row_y}]
lassign [strap $xs 0 $y 2] x1 x2
rect metal2 [expr {$lane_x - 0.3}] [expr {$y - 0.445}] [expr {$x2 + 0.15}] [expr {$y + 0.145}]
rect metal2 [expr {$lane_x - 0.3}] [expr {[dict get $bus_y vss] - 0.25}] [expr {$lane_x + 0.3}] $y
pad 2 3 $lane_x [dict get $bus_y vss]
lassign [ring XSNN] x1 y1 x2 y2
rect metal1 [expr {$lane_x - 0.3}] [expr {$y1 - 0.15}] [expr {$x1 + 0.08}] [expr {$y1 + 0.15}]
dot 2 $lane_x $y1
foreach {upper lower} {XM2N XRN1 XRN1 XRN2 XSFN XRFB2 XRFB2 XRFB1} {
    lassign [ring $upper] ux1 uy1 ux2 uy2
    lassign [ring $lower] lx1 ly1 lx2 ly2
    set x [expr {max($ux1, $lx1) + 0.5}]
    if {$upper eq "XSFN" || $upper eq "XRFB2"} {
        set y [expr {(max($uy1, $ly1) + min($uy2, $ly2)) / 2.0}]
        rect metal1 [expr {$ux2 - 0.08}] [expr {$y - 0.15}] [expr {$lx1 + 0.08}] [expr {$y + 0.15}]
    } else {
        rect metal1 [expr {$x - 0.15}] [expr {$ly2 - 0.08}] [expr {$x + 0.15}] [expr {$uy1 + 0.08}]
    }
}
lassign [ring XSFN] x1 y1 x2 y2
dot 4 $x1 $y1
drop vss $x1 $y1

# vdd, sources of M2P to a trunk in the gap west of it, the rings of XSNP and XSFP, and a trunk north
set gap_x [expr {$m2n_x2 + 0.9}]
lassign [contact_columns XM2P $m2p_fingers] xs y
set y [expr {$y + $row_y}]
lassign [strap $xs 0 $y 2] x1 x2
rect metal2 [expr {$gap_x - 0.3}] [expr {$y - 0.145}] [expr {$x2 + 0.15}] [expr {$y + 0.445}]
pad 2 4 $gap_x [expr {$y + 0.15}]
drop vdd $gap_x [expr {$y + 0.15}]
lassign [ring XSFP] x1 y1 x2 y2
dot 4 $x2 $y1
drop vdd $x2 $y1
lassign [ring XSNP] x1 y1 x2 y2
dot 4 $x2 $y1
drop vdd $x2 $y1
wire metal4 0.8 $vdd_x [dict get $bus_y vdd] $vdd_x [expr {$clamp_y2 - 1.0}]
pad 3 4 $vdd_x [dict get $bus_y vdd]

# well, the rings of M2P and XMclamp and the top plate of XCW
lassign [ring XM2P] x1 y1 x2 y2
set x [expr {$x2 - 1.0}]
dot 4 $x $y1
drop well $x $y1
wire metal4 0.8 $well_x [dict get $bus_y well] $well_x [expr {$clamp_y2 - 1.0}]
pad 3 4 $well_x [dict get $bus_y well]

# XMclamp shorted on a metal2 plate inside its ring, to vdd with the bottom plate of XCW
lassign [ring XMclamp] x1 y1 x2 y2
rect metal2 [expr {$x1 + 0.45}] [expr {$y1 + 0.45}] [expr {$x2 - 0.45}] [expr {$y2 - 0.45}]
set y [expr {$y1 + 3.0}]
via_stack 2 3 [expr {$x1 + 0.6}] [expr {$y - 0.3}] [expr {$x1 + 1.6}] [expr {$y + 0.3}]
wire metal3 0.6 $vdd_x $y [expr {$x1 + 1.1}] $y
pad 3 4 $vdd_x $y
set y [expr {($y1 + $y2) / 2.0}]
via_stack 2 5 [expr {$x2 - 1.6}] [expr {$y - 0.5}] [expr {$x2 - 0.6}] [expr {$y + 0.5}]
rect metal5 [expr {$x2 - 1.6}] [expr {$y - 0.5}] [expr {$cw_x1 + 0.3}] [expr {$y + 0.5}]
set y [expr {$y1 + 1.5}]
rect metal1 [expr {$x1 - 1.0}] [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
dot 4 [expr {$x1 - 0.8}] $y
wire metal4 0.6 $well_x $y [expr {$x1 - 0.8}] $y
set y [expr {$y2 - 2.0}]
via_stack 4 6 [expr {$well_x - 0.4}] [expr {$y - 0.4}] [expr {$well_x + 0.4}] [expr {$y + 0.4}]
rect metal6 [expr {$well_x - 1.0}] [expr {$y - 1.0}] [expr {$cw_x1 + 2.5}] [expr {$y + 1.0}]

# low-gain band
# gate_n and gate_p reach the bottom plates of XCSN and XCSP on Metal5 from those of XCN and XCP
rect metal5 [expr {$cn_x1 + 1.0}] [expr {$cn_y2 - 1.0}] [expr {$cn_x1 + 5.0}] [expr {$csn_y1 + 1.0}]
rect metal5 [expr {$csp_x1 + 1.0}] [expr {$cp_y2 - 1.0}] [expr {$csp_x1 + 5.0}] [expr {$csp_y1 + 1.0}]
# each switch: drain up to its cap's top plate, source to its ring, gate down to the lg line,
# ring down to the band's vss line
foreach {switch cap} {XSWN XCSN XSWP XCSP} {
    lassign [bounds $cap] c_x1 c_y1 c_x2 c_y2
    lassign [contact_columns $switch 1] xs y
    lassign $xs drain_x source_x
    set pad_x [expr {$c_x2 + 1.5}]
    set pad_y [expr {($c_y1 + $c_y2) / 2.0}]
    via_stack 2 6 [expr {$pad_x - 1.0}] [expr {$pad_y - 1.0}] [expr {$pad_x + 1.0}] [expr {$pad_y + 1.0}]
    rect metal6 [expr {$c_x2 - 5.0}] [expr {$pad_y - 1.5}] [expr {$pad_x + 1.5}] [expr {$pad_y + 1.5}]
    via_stack 1 2 [expr {$drain_x - 0.1}] [expr {$y - 0.1}] [expr {$drain_x + 0.1}] [expr {$y + 0.1}]
    rect metal2 [expr {$pad_x - 1.0}] [expr {$y - 0.2}] [expr {$drain_x + 0.15}] [expr {$y + 0.2}]
    rect metal2 [expr {$pad_x - 1.0}] [expr {min($y, $pad_y) - 0.2}] [expr {$pad_x + 1.0}] [expr {max($y, $pad_y) + 0.2}]
    lassign [ring $switch] r_x1 r_y1 r_x2 r_y2
    rect metal1 [expr {$source_x - 0.13}] $y [expr {$source_x + 0.13}] [expr {$r_y2 + 0.08}]
    lassign [center $switch G] g_x g_y
    gate_pad $g_x $g_y 3
    wire metal3 0.3 $g_x $g_y $g_x $lg_y
    dot 4 $r_x2 $r_y1
    wire metal4 0.6 $r_x2 $r_y1 $r_x2 $band_vss_y
    pad 3 4 $r_x2 $band_vss_y
    set band_vss_x2 $r_x2
    if {$switch eq "XSWN"} {
        set lg_x1 $g_x
        set band_vss_x1 $r_x2
    }
}
rect metal3 [expr {$lg_x1 - 0.15}] [expr {$lg_y - 0.25}] $width [expr {$lg_y + 0.25}]
via_stack 2 3 [expr {$width - 1.3}] [expr {$lg_y - 0.25}] [expr {$width - 0.2}] [expr {$lg_y + 0.25}]
pin lg metal2 [expr {$width - 1.5}] [expr {$lg_y - 0.5}] $width [expr {$lg_y + 0.5}]
# band vss down to the top of the vss lane west of M2N
set lane_x [expr {$m2n_x1 - 1.2}]
rect metal3 [expr {min($lane_x, $band_vss_x1) - 0.3}] [expr {$band_vss_y - 0.25}] [expr {$band_vss_x2 + 0.3}] [expr {$band_vss_y + 0.25}]
lassign [contact_columns XM2N $m2n_fingers] xs y
set y [expr {$y - $row_y}]
via_stack 2 4 [expr {$lane_x - 0.25}] [expr {$y - 0.4}] [expr {$lane_x + 0.25}] [expr {$y + 0.1}]
wire metal4 0.6 $lane_x [expr {$y - 0.15}] $lane_x $band_vss_y
pad 3 4 $lane_x $band_vss_y

# pins
south_pin fast 8.0 0.5 [dict get $bus_y fast]
south_pin fast_b 11.0 0.5 [dict get $bus_y fast_b]
south_pin vss [expr {$lane_x}] 1.5 [dict get $bus_y vss]
south_pin vdd [expr {$bias_x + 4.0}] 1.5 [dict get $bus_y vdd]
south_pin well [expr {$bias_x + 8.0}] 0.5 [dict get $bus_y well]

puts "reuse_stage: [format %.2f $width] x [format %.2f $height] um"
select clear
units microns
box values 0 0 0 0
writeall force
gds write reuse_stage_raw.gds
quit -noprompt
