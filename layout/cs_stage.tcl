source ../../../layout/wires.tcl
box values 0 0 0 0
foreach old [glob -nocomplain *.mag] {
    file delete $old
}
cellname create cs_stage
load cs_stage

# sizes from cells/cs_stage.sp
set cin_side 36.5
set m3_finger_w 2
set m3_fingers 24
set m3_l 0.13
set rd_w 16
set rd_l 0.5
set rg_w 0.5
set rg_l 2
set cso_l 42
set swo_finger_w 3.8
set swo_fingers 10

# devices
# The generator limits cap_cmim sides to 30 um. The deck allows 5625 um2 a device (MIM.g), so the limit is raised.
magic::gencell sg13g2::cap_cmim XCin w $cin_side l $cin_side wmax 75 lmax 75
# one gate row, held 1 um from the guard ring, with no vias on it
magic::gencell sg13g2::sg13_lv_nmos XM3 w $m3_finger_w l $m3_l nf $m3_fingers guard 1 conn_gates 1 \
    viasrc 0 viadrn 0 viagate 0 botc 0 set_y_to_guard 1.0
magic::gencell sg13g2::cap_cmim XCSO w $cin_side l $cso_l wmax 75 lmax 75
set trim {viasrc 0 viadrn 0 viagate 0 set_y_to_guard 1.0 guard 1 conn_gates 1}
magic::gencell sg13g2::sg13_lv_nmos XSWO w $swo_finger_w l $m3_l nf $swo_fingers {*}$trim topc 0 botc 1
# the first inverter's gate contacts at the bottom and the second's on top, away from each drain's riser
foreach {name type width contacts} {XMlg_n nmos 2 {topc 1 botc 0} XMlg_p pmos 4 {topc 1 botc 0} \
        XMlg_b_n nmos 1 {topc 0 botc 1} XMlg_b_p pmos 2 {topc 0 botc 1}} {
    magic::gencell sg13g2::sg13_lv_$type $name w $width l $m3_l nf 1 {*}$trim {*}$contacts
}
magic::gencell sg13g2::rppd XRd w $rd_w l $rd_l bar 0 guard 0
magic::gencell sg13g2::rppd XRg w $rg_w l $rg_l bar 0 guard 0

# placement: XCin west, XM3 turned so its gate row faces the bottom plate, XRd above XM3
set in_column 2.5
move_to XCin [expr {$in_column + 0.9}] 0
lassign [bounds XCin] cin_x1 cin_y1 cin_x2 cin_y2
set top $cin_y2

move_to XRg [expr {$cin_x2 + 0.8}] 0.8
select cell XM3
rotate 270
move_to XM3 [expr {$cin_x2 + 0.6}] [expr {[lindex [bounds XRg] 3] + 0.6}]
lassign [bounds XM3] m3_x1 m3_y1 m3_x2 m3_y2
move_to XRd $m3_x1 [expr {$m3_y2 + 1.0}]

# XM3 geometry, read before its contacts are cut
set stripe_x [center_x XM3 D0]
set column_y0 [center_y XM3 D0]
set pitch [expr {[center_y XM3 S1] - $column_y0}]
set gate_x [center_x XM3 G]
# ring centres sit 0.46 um inside the cell bounds
set ring_east [expr {$m3_x2 - 0.46}]
set ring_south [expr {$m3_y1 + 0.46}]
set ring_north [expr {$m3_y2 - 0.46}]
split_contacts cs_stage XM3 $m3_fingers $m3_finger_w {-0.93 -0.1} {0.1 0.68}

# Turned a quarter left, the columns run up the page with the gate row west of them,
# sources kept on their east half and drains on their west half.
proc column_y {column} {
    global column_y0 pitch
    return [expr {$column_y0 + $column * $pitch}]
}
set drain_x2 [expr {$stripe_x - 0.1}]
set east [expr {[lindex [bounds XRd] 2] + 0.5}]

# in, top plate down to metal2
set in_y1 [expr {($cin_y1 + $cin_y2) / 2.0 - 1}]
set in_y2 [expr {$in_y1 + 2}]
via_stack 2 6 0.5 $in_y1 $in_column $in_y2
rect metal6 0.18 [expr {$in_y1 - 0.32}] [expr {$cin_x1 + 2}] [expr {$in_y2 + 0.32}]
pin in metal2 0 $in_y1 $in_column $in_y2

# gate, tabs of the bottom plate down to the gate row at a quarter and three quarters of its length
foreach column [list [expr {$m3_fingers / 4}] [expr {3 * $m3_fingers / 4}]] {
    set y [expr {[column_y $column] + $pitch / 2.0}]
    rect metal1 [expr {$gate_x - 0.5}] [expr {$y - 0.3}] [expr {$gate_x + 0.08}] [expr {$y + 0.3}]
    via_stack 1 5 [expr {$gate_x - 0.45}] [expr {$y - 0.25}] [expr {$gate_x - 0.05}] [expr {$y + 0.25}]
    rect metal5 [expr {$cin_x2 - 1}] [expr {$y - 0.4}] [expr {$gate_x}] [expr {$y + 0.4}]
}

# gate, XRg's upper head up to a tab of the bottom plate
set rg_x [center_x XRg R1]
set rg_y [center_y XRg R1]
via_stack 2 5 [expr {$rg_x - 0.2}] [expr {$rg_y - 0.15}] [expr {$rg_x + 0.2}] [expr {$rg_y + 0.15}]
rect metal5 [expr {$cin_x2 - 1}] [expr {$rg_y - 0.4}] [expr {$rg_x + 0.3}] [expr {$rg_y + 0.4}]

# bias
set rg_bottom_y [center_y XRg R2]
wire metal2 0.4 $rg_x $rg_bottom_y $rg_x 0.5
pin bias metal2 [expr {$rg_x - 0.5}] 0 [expr {$rg_x + 0.5}] 1

# out, drains to a bar on metal2 and metal3, up to the lower head of XRd and east along it
# The drain current reaches XRd through this bar and the head's own thin metal2, so both are doubled.
set rd_y [center_y XRd R2]
set bar_x1 [expr {$drain_x2 - 0.5}]
for {set column 1} {$column < $m3_fingers} {incr column 2} {
    set y [column_y $column]
    via_stack 1 2 [expr {$drain_x2 - 0.4}] [expr {$y - 0.1}] $drain_x2 [expr {$y + 0.1}]
}
for {set column 2} {$column < $m3_fingers} {incr column 2} {
    set y [column_y $column]
    via_stack 2 3 [expr {$bar_x1 + 0.05}] [expr {$y - 0.15}] [expr {$drain_x2 - 0.05}] [expr {$y + 0.15}]
}
via_stack 2 3 [expr {$bar_x1 + 0.05}] [expr {$rd_y - 0.55}] [expr {$drain_x2 - 0.05}] [expr {$rd_y + 0.15}]
rect metal2 $bar_x1 [expr {[column_y 1] - 0.2}] $drain_x2 $rd_y
rect metal3 $bar_x1 [expr {[column_y 1] - 0.2}] $drain_x2 $rd_y
rect metal2 $bar_x1 [expr {$rd_y - 0.6}] $east [expr {$rd_y + 0.225}]
pin out metal2 [expr {$east - 1}] [expr {$rd_y - 0.5}] $east [expr {$rd_y + 0.5}]

# peak
set peak_x [center_x XRd R1]
set peak_y [center_y XRd R1]
rect metal2 [expr {$peak_x - $rd_w / 2.0 + 0.07}] [expr {$peak_y - 0.225}] [expr {$peak_x + $rd_w / 2.0 - 0.07}] [expr {$peak_y + 0.6}]
wire metal2 1 $peak_x $peak_y $peak_x [expr {$top - 0.5}]
pin peak metal2 [expr {$peak_x - 0.5}] [expr {$top - 1}] [expr {$peak_x + 0.5}] $top

# vss, sources down to the ring and a strap along its east side
for {set column 0} {$column <= $m3_fingers} {incr column 2} {
    set y [column_y $column]
    rect metal1 [expr {$stripe_x + 0.1}] [expr {$y - 0.13}] [expr {$ring_east + 0.08}] [expr {$y + 0.13}]
}
set strap_x2 [expr {$ring_east + 2.0}]
rect metal1 [expr {$ring_east - 0.08}] [expr {$ring_south - 0.08}] $strap_x2 [expr {$ring_north + 0.08}]
via_stack 1 2 [expr {$ring_east + 0.3}] [expr {$ring_south + 0.2}] [expr {$strap_x2 - 0.2}] [expr {$ring_north - 0.2}]
set vss_x [expr {$strap_x2 - 1.5}]
rect metal2 [expr {$vss_x - 1.5}] 0 [expr {$vss_x + 1.5}] [expr {$ring_south + 1}]
pin vss metal2 [expr {$vss_x - 1.5}] 0 [expr {$vss_x + 1.5}] 1.5

# low-gain output shunt and the low_gain inverters, north of XCin
# XCSO's top plate joins that of XCin, the switch row sits over XCSO with the vss and lg lines
# under it and the vdd, lg_b and low_gain lines over it
move_to XCSO $cin_x1 [expr {$cin_y2 + 1.5}]
lassign [bounds XCSO] cso_x1 cso_y1 cso_x2 cso_y2
rect metal6 [expr {$cin_x1 + 3.0}] [expr {$cin_y2 - 2.0}] [expr {$cin_x1 + 9.0}] [expr {$cso_y1 + 2.0}]
set vss_line [expr {$cso_y2 + 0.8}]
set lg_line [expr {$cso_y2 + 1.8}]
set row_y [expr {$cso_y2 + 3.0}]
set x $cin_x1
foreach name {XSWO XMlg_n XMlg_p XMlg_b_n XMlg_b_p} {
    move_to $name $x $row_y
    set x [expr {[lindex [bounds $name] 2] + 2.0}]
}
set row_top 0
foreach name {XSWO XMlg_n XMlg_p XMlg_b_n XMlg_b_p} {
    set row_top [expr {max($row_top, [lindex [bounds $name] 3])}]
}
set vdd_line [expr {$row_top + 0.8}]
set lg_b_line [expr {$row_top + 1.8}]
set low_gain_line [expr {$row_top + 2.8}]
set row_x2 [expr {$x - 1.0}]

proc dot {top x y} {
    via_stack 1 $top [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc gate_pad {x y top} {
    via_stack 1 $top [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    for {set level 2} {$level <= min($top, 4)} {incr level} {
        rect metal$level [expr {$x - 0.3}] [expr {$y - 0.145}] [expr {$x + 0.3}] [expr {$y + 0.145}]
    }
}

# a metal2 riser from x y to a metal3 line
proc riser {x y line {width 0.24}} {
    set half [expr {$width / 2.0}]
    rect metal2 [expr {$x - $half}] [expr {min($y, $line) - $half}] [expr {$x + $half}] [expr {max($y, $line) + $half}]
    via_stack 2 3 [expr {$x - 0.2}] [expr {$line - 0.2}] [expr {$x + 0.2}] [expr {$line + 0.2}]
}

# XSWO: sources on even columns to a strap and the vss line, drains on odd columns up to XCSO's bottom plate
lassign [contact_columns XSWO $swo_fingers] xs y
set source_y [expr {$y - 0.9}]
set drain_y [expr {$y + 0.9}]
set column 0
foreach cx $xs {
    set cy [expr {$column % 2 == 0 ? $source_y : $drain_y}]
    via_stack 1 2 [expr {$cx - 0.1}] [expr {$cy - 0.1}] [expr {$cx + 0.1}] [expr {$cy + 0.1}]
    incr column
}
set first [lindex $xs 0]
set last [lindex $xs end]
rect metal2 [expr {$first - 0.15}] [expr {$source_y - 0.15}] [expr {$last + 0.15}] [expr {$source_y + 0.15}]
rect metal2 [expr {[lindex $xs 1] - 0.15}] [expr {$drain_y - 0.15}] [expr {[lindex $xs end-1] + 0.15}] [expr {$drain_y + 0.15}]
foreach cx [list [lindex $xs 1] [lindex $xs 5] [lindex $xs 9]] {
    via_stack 2 5 [expr {$cx - 0.15}] [expr {$drain_y - 0.15}] [expr {$cx + 0.15}] [expr {$drain_y + 0.15}]
    rect metal3 [expr {$cx - 0.3}] [expr {$drain_y - 0.15}] [expr {$cx + 0.3}] [expr {$drain_y + 0.15}]
    rect metal4 [expr {$cx - 0.3}] [expr {$drain_y - 0.15}] [expr {$cx + 0.3}] [expr {$drain_y + 0.15}]
    rect metal5 [expr {$cx - 0.4}] [expr {$cso_y2 - 1.0}] [expr {$cx + 0.4}] [expr {$drain_y + 0.3}]
}
lassign [bounds XSWO] sw_x1 sw_y1 sw_x2 sw_y2
set tap_x [expr {$sw_x2 - 0.46}]
rect metal2 [expr {$last - 0.15}] [expr {$source_y - 0.15}] [expr {$tap_x + 0.85}] [expr {$source_y + 0.15}]
via_stack 1 2 [expr {$tap_x - 0.1}] [expr {$source_y - 0.1}] [expr {$tap_x + 0.1}] [expr {$source_y + 0.1}]
riser [expr {$tap_x + 0.7}] $source_y $vss_line
lassign [center XSWO G] g_x g_y
gate_pad $g_x $g_y 3
wire metal3 0.3 $g_x $g_y $g_x $lg_line

# inverters: gates out west on Metal3, drain column first, source second tied to the ring,
# and the ring tapped at its east corner
foreach {name gate drain source} {XMlg_n lg_b lg vss XMlg_p lg_b lg vdd XMlg_b_n low_gain lg_b vss XMlg_b_p low_gain lg_b vdd} {
    lassign [contact_columns $name 1] xs y
    lassign $xs drain_x source_x
    lassign [bounds $name] d_x1 d_y1 d_x2 d_y2
    dict set line vss $vss_line
    dict set line vdd $vdd_line
    dict set line lg $lg_line
    dict set line lg_b $lg_b_line
    dict set line low_gain $low_gain_line
    via_stack 1 2 [expr {$drain_x - 0.1}] [expr {$y - 0.1}] [expr {$drain_x + 0.1}] [expr {$y + 0.1}]
    riser $drain_x $y [dict get $line $drain]
    if {$gate eq "low_gain"} {
        rect metal1 [expr {$source_x - 0.13}] $y [expr {$source_x + 0.13}] [expr {$d_y2 - 0.38}]
    } else {
        rect metal1 [expr {$source_x - 0.13}] [expr {$d_y1 + 0.38}] [expr {$source_x + 0.13}] $y
    }
    lassign [center $name G] g_x g_y
    set exit_x [expr {$d_x1 - 0.4}]
    via_stack 1 3 [expr {$g_x - 0.1}] [expr {$g_y - 0.1}] [expr {$g_x + 0.1}] [expr {$g_y + 0.1}]
    rect metal2 [expr {$g_x - 0.1}] [expr {$g_y - 0.12}] [expr {$g_x + 0.74}] [expr {$g_y + 0.12}]
    rect metal3 [expr {$exit_x - 0.2}] [expr {$g_y - 0.15}] [expr {$g_x + 0.15}] [expr {$g_y + 0.15}]
    via_stack 2 3 [expr {$exit_x - 0.2}] [expr {$g_y - 0.2}] [expr {$exit_x + 0.2}] [expr {$g_y + 0.2}]
    riser $exit_x $g_y [dict get $line $gate] 0.4
    set tap_x [expr {$d_x2 - 0.46}]
    set tap_y [expr {$source eq "vss" ? $d_y1 + 0.46 : $d_y2 - 0.46}]
    via_stack 1 2 [expr {$tap_x - 0.1}] [expr {$tap_y - 0.1}] [expr {$tap_x + 0.1}] [expr {$tap_y + 0.1}]
    riser $tap_x $tap_y [dict get $line $source] 0.4
}

# lines, vss down to the ring strap of XM3, vdd up from a south pin east of XRd
set vss_x [expr {$strap_x2 - 1.0}]
set vss_x1 [expr {$cso_x2 + 2.0}]
set vdd_x [expr {$east + 1.5}]
rect metal3 [expr {$first - 0.3}] [expr {$vss_line - 0.25}] [expr {$vss_x1 + 0.3}] [expr {$vss_line + 0.25}]
rect metal3 0 [expr {$lg_line - 0.25}] [expr {$row_x2}] [expr {$lg_line + 0.25}]
rect metal3 [expr {$first - 0.3}] [expr {$vdd_line - 0.25}] [expr {$vdd_x + 0.3}] [expr {$vdd_line + 0.25}]
rect metal3 [expr {$first - 0.3}] [expr {$lg_b_line - 0.25}] [expr {$row_x2}] [expr {$lg_b_line + 0.25}]
rect metal3 [expr {$first - 0.3}] [expr {$low_gain_line - 0.25}] [expr {$row_x2}] [expr {$low_gain_line + 0.25}]
# vss runs down west of the peak pad, then east to the strap under XRd
set vss_y [expr {$ring_north - 1.0}]
via_stack 2 4 [expr {$vss_x - 0.25}] [expr {$vss_y - 0.5}] [expr {$vss_x + 0.25}] [expr {$vss_y + 0.5}]
wire metal4 0.6 $vss_x1 $vss_y $vss_x $vss_y
wire metal4 0.6 $vss_x1 $vss_y $vss_x1 $vss_line
via_stack 3 4 [expr {$vss_x1 - 0.3}] [expr {$vss_line - 0.25}] [expr {$vss_x1 + 0.3}] [expr {$vss_line + 0.25}]
wire metal4 0.6 $vdd_x 0.75 $vdd_x $vdd_line
via_stack 3 4 [expr {$vdd_x - 0.3}] [expr {$vdd_line - 0.25}] [expr {$vdd_x + 0.3}] [expr {$vdd_line + 0.25}]
via_stack 2 4 [expr {$vdd_x - 0.3}] 0.2 [expr {$vdd_x + 0.3}] 1.3
pin vdd metal2 [expr {$vdd_x - 0.5}] 0 [expr {$vdd_x + 0.5}] 1.5
via_stack 2 3 0.2 [expr {$lg_line - 0.25}] 1.3 [expr {$lg_line + 0.25}]
pin lg metal2 0 [expr {$lg_line - 0.5}] 1.5 [expr {$lg_line + 0.5}]
set low_gain_x [expr {$first + 1.0}]
set cell_top [expr {$low_gain_line + 1.5}]
via_stack 2 3 [expr {$low_gain_x - 0.25}] [expr {$low_gain_line - 0.25}] [expr {$low_gain_x + 0.25}] [expr {$low_gain_line + 0.25}]
rect metal2 [expr {$low_gain_x - 0.5}] [expr {$low_gain_line - 0.25}] [expr {$low_gain_x + 0.5}] $cell_top
pin low_gain metal2 [expr {$low_gain_x - 0.5}] [expr {$cell_top - 1.0}] [expr {$low_gain_x + 0.5}] $cell_top

select clear
units microns
box values 0 0 0 0
writeall force {*}[lsearch -all -inline -not -exact [cellname list allcells] (UNNAMED)]
gds write cs_stage_raw.gds
quit -noprompt
