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

# devices
# The generator limits cap_cmim sides to 30 um. The deck allows 5625 um2 a device (MIM.g), so the limit is raised.
magic::gencell sg13g2::cap_cmim XCin w $cin_side l $cin_side wmax 75 lmax 75
# one gate row, held 1 um from the guard ring, with no vias on it
magic::gencell sg13g2::sg13_lv_nmos XM3 w $m3_finger_w l $m3_l nf $m3_fingers guard 1 conn_gates 1 \
    viasrc 0 viadrn 0 viagate 0 botc 0 set_y_to_guard 1.0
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

select clear
units microns
box values 0 0 0 0
writeall force {*}[lsearch -all -inline -not -exact [cellname list allcells] (UNNAMED)]
gds write cs_stage_raw.gds
quit -noprompt
