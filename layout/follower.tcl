source ../../../layout/wires.tcl
box values 0 0 0 0
foreach old [glob -nocomplain *.mag] {
    file delete $old
}
cellname create follower
load follower

# sizes from cells/follower.sp
set cin_side 36.5
set cout_w 20.2
set cout_l 57.7
set m4_finger_w 4
set m4_fingers 30
set m4_l 0.13
set m5_finger_w 10
set m5_fingers 70
set m5_l 0.3
set switch_finger_w 4
set switch_fingers 2
set switch_l 0.13
set soff_w 1
set soff_l 0.13
set rb_w 0.5
set rb_l 10
set rs_w 4
set rs_l 0.6
set rt_w 0.5
set rt_l 10
set ro_w 20
set ro_l 0.8

# The generator labels no contact column after the last gate, so columns are found from the pitch.
proc column_x {instance column} {
    set first [center_x $instance D0]
    set pitch [expr {[center_x $instance S1] - $first}]
    return [expr {$first + $column * $pitch}]
}

# Drain columns take their vias on the upper half and source columns on the lower half,
# each half under its own metal2 bar. Returns the bars' y ranges.
proc finger_bars {instance fingers finger_w} {
    set center [center_y $instance D0]
    set half [expr {$finger_w / 2.0 - 0.07}]
    for {set column 0} {$column <= $fingers} {incr column} {
        set x [column_x $instance $column]
        if {$column % 2 == 0} {
            via_stack 1 2 [expr {$x - 0.1}] [expr {$center + 0.17}] [expr {$x + 0.1}] [expr {$center + $half - 0.18}]
        } else {
            via_stack 1 2 [expr {$x - 0.1}] [expr {$center - $half + 0.18}] [expr {$x + 0.1}] [expr {$center - 0.17}]
        }
    }
    set x1 [expr {[column_x $instance 0] - 0.145}]
    set x2 [expr {[column_x $instance $fingers] + 0.145}]
    set drain [list [expr {$center + 0.12}] [expr {$center + $half - 0.13}]]
    set source [list [expr {$center - $half + 0.13}] [expr {$center - 0.12}]]
    rect metal2 $x1 [lindex $drain 0] $x2 [lindex $drain 1]
    rect metal2 $x1 [lindex $source 0] $x2 [lindex $source 1]
    return [concat $drain $source]
}

# a metal2 bar over one row of gate contacts, returned as its y range
proc gate_bar {instance fingers row_y} {
    set y1 [expr {$row_y - 0.145}]
    set y2 [expr {$row_y + 0.145}]
    rect metal2 [expr {[column_x $instance 0] - 0.1}] $y1 [expr {[column_x $instance $fingers] + 0.1}] $y2
    return [list $y1 $y2]
}

# first column, pitch and finger centre of a device, read before its contacts are cut
proc columns {instance} {
    set x0 [center_x $instance D0]
    return [list $x0 [expr {[center_x $instance S1] - $x0}] [center_y $instance D0]]
}

# an M1 pad over a gate row with a via up to metal2, the row's centre at x y
proc gate_tap {x y} {
    rect metal1 [expr {$x - 0.3}] [expr {$y - 0.08}] [expr {$x + 0.3}] [expr {$y + 0.55}]
    via_stack 1 2 [expr {$x - 0.25}] [expr {$y + 0.05}] [expr {$x + 0.25}] [expr {$y + 0.5}]
    return [expr {$y + 0.275}]
}

# devices
# The generator limits cap_cmim sides to 30 um. The deck allows 5625 um2 a device (MIM.g), so the limit is raised.
magic::gencell sg13g2::cap_cmim XCin w $cin_side l $cin_side wmax 75 lmax 75
magic::gencell sg13g2::cap_cmim XCout w $cout_w l $cout_l wmax 75 lmax 75
# one gate row, held 1 um from the guard ring, with no vias on it
set rf_options {guard 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0 botc 0 set_y_to_guard 1.0}
magic::gencell sg13g2::sg13_lv_nmos XM4 w $m4_finger_w l $m4_l nf $m4_fingers {*}$rf_options
set m5_part_fingers [expr {$m5_fingers / 2}]
foreach part {XM5_lower XM5_upper} {
    magic::gencell sg13g2::sg13_lv_nmos $part w $m5_finger_w l $m5_l nf $m5_part_fingers {*}$rf_options
}
foreach switch {XSpd XSfast} {
    magic::gencell sg13g2::sg13_lv_pmos $switch w $switch_finger_w l $switch_l nf $switch_fingers guard 1 conn_gates 1 viasrc 0 viadrn 0
}
magic::gencell sg13g2::sg13_lv_nmos XSoff w $soff_w l $soff_l nf 1 guard 1 viasrc 0 viadrn 0
magic::gencell sg13g2::rppd XRb w $rb_w l $rb_l bar 0 guard 0
select cell XRb
upsidedown
magic::gencell sg13g2::rppd XRs w $rs_w l $rs_l bar 0 guard 0
select cell XRs
rotate 90
magic::gencell sg13g2::rppd XRt w $rt_w l $rt_l bar 0 guard 0
# XRo stands on end east of XCout, its heads running up the page
magic::gencell sg13g2::rppd XRo w $ro_w l $ro_l bar 0 guard 0
select cell XRo
rotate 90

# placement
set gap 0.6
set in_column 2.5
set vss_rail {0.5 2.5}
set vdd_rail {3.0 5.0}
set device_y 6.0
set in_center 31.35

# bias network in a row under XCin, XRb with its pullup head down
set x [expr {$in_column + 0.9}]
foreach instance {XSoff XSpd XSfast} {
    move_to $instance $x $device_y
    set x [expr {[lindex [bounds $instance] 2] + 1.0}]
}
set drain_bar_y [expr {[center_y XSfast D0] + ($switch_finger_w / 2.0 - 0.08) / 2.0}]
set bias_x [expr {$x + 0.5}]
lassign [bounds XRb] x1 y1 x2 y2
move_to XRb [expr {$x + 1.0}] [expr {$drain_bar_y - ([center_y XRb R1] - $y1)}]

# west of the column: XRt, the tailgate collector, then vss on metal3 under vdd on metal4
lassign [bounds XCin] x1 y1 x2 y2
set cin_width [expr {$x2 - $x1}]
set cin_height [expr {$y2 - $y1}]
set cin_x1 [expr {$in_column + 0.9}]
set cin_x2 [expr {$cin_x1 + $cin_width}]
lassign [bounds XRt] x1 y1 x2 y2
set rt_x1 [expr {max($cin_x2, [lindex [bounds XRb] 2]) + $gap}]
set collector_x1 [expr {$rt_x1 + ($x2 - $x1) + $gap}]
set collector_x2 [expr {$collector_x1 + 1.0}]
set supply_x1 [expr {$collector_x2 + $gap}]
set supply_x2 [expr {$supply_x1 + 2.0}]
set column_x1 [expr {$supply_x2 + $gap}]

# tail devices one above the other, XM4 above them flush with their east side
lassign [bounds XM5_lower] x1 y1 x2 y2
set m5_width [expr {$x2 - $x1}]
set m5_height [expr {$y2 - $y1}]
set column_x2 [expr {$column_x1 + $m5_width}]
move_to XM5_lower $column_x1 $device_y
move_to XM5_upper $column_x1 [expr {$device_y + $m5_height + 1.0}]
lassign [bounds XM4] x1 y1 x2 y2
set m4_x1 [expr {$column_x2 - ($x2 - $x1)}]
move_to XM4 $m4_x1 [expr {$device_y + 2 * $m5_height + 2.0}]

set tail_gate_y [center_y XM5_lower G]
lassign [bounds XRt] x1 y1 x2 y2
move_to XRt $rt_x1 [expr {$tail_gate_y - ([center_y XRt R1] - $y1)}]

set m4_gate_y [center_y XM4 G]
lassign [bounds XRs] x1 y1 x2 y2
move_to XRs [expr {$m4_x1 - $gap - ($x2 - $x1)}] [expr {$m4_gate_y - ($y2 - $y1) / 2.0}]

# XCin above the bias network, XCout the full height east of the column with a via stack
# column between them for the source
set stack_x1 [expr {$column_x2 + $gap}]
set stack_x2 [expr {$stack_x1 + 2}]
lassign [bounds XCout] x1 y1 x2 y2
set cout_width [expr {$x2 - $x1}]
set cout_height [expr {$y2 - $y1}]
set top [expr {max($cout_height, [lindex [bounds XM4] 3] + 0.5)}]
set cin_y1 [expr {$top - $cin_height}]
move_to XCin $cin_x1 $cin_y1
set cout_x1 [expr {$stack_x2 + 0.9}]
set cout_x2 [expr {$cout_x1 + $cout_width}]
move_to XCout $cout_x1 0

# device geometry, read before the contacts are cut
foreach device {XM5_lower XM5_upper XM4} {
    set grid($device) [columns $device]
    set gate($device) [list [center_x $device G] [center_y $device G]]
    set ring($device) [bounds $device]
}
# XM5_upper uses the same cell, so one cut serves both parts
split_contacts follower XM5_lower $m5_part_fingers $m5_finger_w {-4.93 1.0} {3.4 4.2}
split_contacts follower XM4 $m4_fingers $m4_finger_w {-1.93 -0.7} {-0.5 1.68}

# in, top plate of XCin down to metal2
set in_y1 [expr {$in_center - 1}]
set in_y2 [expr {$in_center + 1}]
via_stack 2 6 0.5 $in_y1 $in_column $in_y2
rect metal6 0.18 [expr {$in_y1 - 0.32}] [expr {$cin_x1 + 2}] [expr {$in_y2 + 0.32}]
pin in metal2 0 $in_y1 $in_column $in_y2

# rails
rect metal3 [expr {$in_column + 0.9}] [lindex $vss_rail 0] $supply_x2 [lindex $vss_rail 1]
rect metal4 [expr {$in_column + 0.9}] [lindex $vdd_rail 0] $supply_x2 [lindex $vdd_rail 1]
set vdd_x [expr {$bias_x + 6}]
rect metal2 [expr {$vdd_x - 1.5}] 0 [expr {$vdd_x + 1.5}] [lindex $vdd_rail 1]
via_stack 2 4 [expr {$vdd_x - 1.3}] [expr {[lindex $vdd_rail 0] + 0.2}] [expr {$vdd_x + 1.3}] [expr {[lindex $vdd_rail 1] - 0.2}]
pin vdd metal2 [expr {$vdd_x - 1.5}] 0 [expr {$vdd_x + 1.5}] 1.5
set vss_x [expr {$vdd_x + 6}]
rect metal2 [expr {$vss_x - 1.5}] 0 [expr {$vss_x + 1.5}] [lindex $vss_rail 1]
via_stack 2 3 [expr {$vss_x - 1.3}] [expr {[lindex $vss_rail 0] + 0.2}] [expr {$vss_x + 1.3}] [expr {[lindex $vss_rail 1] - 0.2}]
pin vss metal2 [expr {$vss_x - 1.5}] 0 [expr {$vss_x + 1.5}] 1.5

# switches
lassign [finger_bars XSpd $switch_fingers $switch_finger_w] pullup_y1 pullup_y2 spd_source_y1 spd_source_y2
lassign [finger_bars XSfast $switch_fingers $switch_finger_w] pullup_y1 pullup_y2 bias_y1 bias_y2
set gate_offset [expr {$switch_finger_w / 2.0 + 0.22}]
foreach switch {XSpd XSfast} {
    set row_y [expr {[center_y $switch D0] - $gate_offset}]
    gate_bar $switch $switch_fingers $row_y
}
set rb_x [center_x XRb R1]

# pullup, both switch drains to the lower head of XRb
rect metal2 [column_x XSpd 0] $pullup_y1 [expr {$rb_x + 0.5}] $pullup_y2

# bias, XSfast source, XSoff and the upper head of XRb to the bottom plate of XCin
rect metal2 [column_x XSfast 0] $bias_y1 [expr {$bias_x + 0.4}] $bias_y2
set tab_y1 [expr {$cin_y1 - 1.6}]
set tab_y2 [expr {$cin_y1 - 0.6}]
via_stack 2 3 [expr {$bias_x - 0.4}] [expr {$bias_y1 + 0.1}] [expr {$bias_x + 0.4}] [expr {$bias_y2 - 0.1}]
rect metal3 [expr {$bias_x - 0.4}] [expr {$bias_y1 + 0.1}] [expr {$bias_x + 0.4}] $tab_y2
rect metal5 [expr {$bias_x - 0.5}] $tab_y1 [expr {$bias_x + 0.5}] [expr {$cin_y1 + 1}]
via_stack 3 5 [expr {$bias_x - 0.5}] $tab_y1 [expr {$bias_x + 0.5}] $tab_y2
set rb_top_y [center_y XRb R2]
wire metal2 0.5 $bias_x $rb_top_y $rb_x $rb_top_y
via_stack 2 3 [expr {$bias_x - 0.4}] [expr {$rb_top_y - 0.15}] [expr {$bias_x + 0.4}] [expr {$rb_top_y + 0.15}]
set soff_drain_x [center_x XSoff D]
set soff_center [center_y XSoff D]
set branch_y [expr {[lindex [bounds XSfast] 3] + 1.0}]
via_stack 1 3 [expr {$soff_drain_x - 0.1}] [expr {$soff_center - 0.25}] [expr {$soff_drain_x + 0.1}] [expr {$soff_center + 0.25}]
wire metal3 0.29 $soff_drain_x $soff_center $soff_drain_x $branch_y
wire metal3 0.4 $soff_drain_x $branch_y $bias_x $branch_y

# pd, both gates of XSpd and the gate of XSoff
set soff_gate_x [center_x XSoff G]
set soff_gate_y [center_y XSoff G]
set spd_top_row [expr {[center_y XSpd D0] + $gate_offset}]
gate_bar XSpd $switch_fingers $spd_top_row
wire metal2 0.29 $soff_gate_x $spd_top_row [column_x XSpd 0] $spd_top_row
wire metal2 0.29 $soff_gate_x $soff_gate_y $soff_gate_x $spd_top_row
set pd_x [column_x XSpd 1]
wire metal2 0.3 $pd_x [expr {[center_y XSpd D0] - $gate_offset}] $pd_x 0.5
pin pd metal2 [expr {$pd_x - 0.5}] 0 [expr {$pd_x + 0.5}] 1

# fast_b
set fast_x [column_x XSfast 1]
wire metal2 0.3 $fast_x [expr {[center_y XSfast D0] - $gate_offset}] $fast_x 0.5
pin fast_b metal2 [expr {$fast_x - 0.5}] 0 [expr {$fast_x + 0.5}] 1

# vdd to the source of XSpd and both n-well rings
set spd_source_x [column_x XSpd 1]
via_stack 2 4 [expr {$spd_source_x - 0.4}] [expr {$spd_source_y1 + 0.1}] [expr {$spd_source_x + 0.4}] [expr {$spd_source_y2 - 0.1}]
rect metal4 [expr {$spd_source_x - 0.4}] [lindex $vdd_rail 0] [expr {$spd_source_x + 0.4}] [expr {$spd_source_y2 - 0.1}]
foreach switch {XSpd XSfast} {
    lassign [bounds $switch] x1 y1 x2 y2
    set ring_y [center_y $switch B]
    rect metal1 [expr {$x1 + 0.1}] [lindex $vdd_rail 0] [expr {$x1 + 0.54}] [expr {$ring_y + 1}]
    via_stack 1 4 [expr {$x1 + 0.12}] [expr {[lindex $vdd_rail 0] + 0.2}] [expr {$x1 + 0.52}] [expr {[lindex $vdd_rail 1] - 0.2}]
}

# vss to the source of XSoff on metal3, over its lower gate contact
set soff_source_x [center_x XSoff S]
via_stack 1 3 [expr {$soff_source_x - 0.1}] [expr {$soff_center - 0.25}] [expr {$soff_source_x + 0.1}] [expr {$soff_center + 0.25}]
wire metal3 0.29 $soff_source_x $soff_center $soff_source_x [lindex $vss_rail 1]
set soff_lower_gate_y [expr {2 * $soff_center - $soff_gate_y}]
rect metal2 [expr {$soff_gate_x - 0.3}] [expr {$soff_lower_gate_y - 0.145}] [expr {$soff_gate_x + 0.3}] [expr {$soff_lower_gate_y + 0.145}]

# tail devices: sources down to a metal1 bar inside the ring, drains to a bar on metal2 and
# metal3 under the gate row, each bar running out to its side
foreach part {XM5_lower XM5_upper} {
    lassign $grid($part) x0 pitch y0
    lassign $gate($part) gate_x gate_y
    lassign $ring($part) x1 y1 x2 y2
    set ring_x1 [expr {$x1 + 0.46}]
    set ring_x2 [expr {$x2 - 0.46}]
    set ring_y1 [expr {$y1 + 0.46}]

    # vss
    set floor_y [expr {$y0 - 5.3}]
    for {set column 0} {$column <= $m5_part_fingers} {incr column 2} {
        set x [expr {$x0 + $column * $pitch}]
        rect metal1 [expr {$x - 0.13}] $floor_y [expr {$x + 0.13}] [expr {$y0 - 4.9}]
    }
    rect metal1 [expr {$ring_x1 - 0.08}] [expr {$ring_y1 - 0.08}] [expr {$ring_x2 + 0.08}] $floor_y
    via_stack 1 2 [expr {$ring_x1 + 0.2}] [expr {$ring_y1 + 0.05}] [expr {$ring_x2 - 0.2}] [expr {$floor_y - 0.1}]
    rect metal2 $supply_x1 [expr {$ring_y1 + 0.05}] [expr {$ring_x1 + 0.2}] [expr {$floor_y - 0.1}]
    via_stack 2 3 [expr {$supply_x1 + 0.2}] [expr {$ring_y1 + 0.1}] [expr {$supply_x2 - 0.2}] [expr {$floor_y - 0.15}]
    set hub_top [expr {$floor_y - 0.1}]

    # source
    set bar_y1 [expr {$y0 + 3.45}]
    set bar_y2 [expr {$y0 + 4.15}]
    for {set column 1} {$column <= $m5_part_fingers} {incr column 2} {
        set x [expr {$x0 + $column * $pitch}]
        via_stack 1 2 [expr {$x - 0.1}] $bar_y1 [expr {$x + 0.1}] $bar_y2
    }
    for {set column 2} {$column < $m5_part_fingers} {incr column 2} {
        set x [expr {$x0 + $column * $pitch}]
        via_stack 2 3 [expr {$x - 0.2}] [expr {$bar_y1 + 0.05}] [expr {$x + 0.2}] [expr {$bar_y2 - 0.05}]
    }
    set source_y($part) [expr {($bar_y1 + $bar_y2) / 2.0}]
    rect metal2 [expr {$x0 + $pitch - 0.145}] $bar_y1 $stack_x1 $bar_y2
    rect metal3 [expr {$x0 + $pitch - 0.145}] $bar_y1 $stack_x1 $bar_y2

    # tailgate
    set tap_y [gate_tap [expr {$x0 + $pitch / 2.0}] $gate_y]
    wire metal2 0.3 [expr {$x0 + $pitch / 2.0}] $tap_y $collector_x1 $tap_y
    via_stack 2 3 $collector_x1 [expr {$tap_y - 0.15}] $collector_x2 [expr {$tap_y + 0.15}]
    set tap($part) $tap_y
}
rect metal3 $supply_x1 [lindex $vss_rail 0] $supply_x2 $hub_top
rect metal3 $collector_x1 [expr {$tap(XM5_lower) - 0.15}] $collector_x2 [expr {$tap(XM5_upper) + 0.15}]
# tailgate and source are labelled, so that benches find M5 in an extraction without LVS
um_box $collector_x1 [expr {$tap(XM5_lower) - 0.15}] $collector_x2 [expr {$tap(XM5_lower) + 0.15}]
label tailgate c metal3


# tail, XRt from the collector down to the pin
set rt_x [center_x XRt R1]
wire metal2 0.3 $rt_x [center_y XRt R1] $collector_x1 [center_y XRt R1]
via_stack 2 3 $collector_x1 [expr {[center_y XRt R1] - 0.15}] $collector_x2 [expr {[center_y XRt R1] + 0.15}]
rect metal3 $collector_x1 [expr {[center_y XRt R1] - 0.15}] $collector_x2 [expr {$tap(XM5_lower) + 0.15}]
set rt_bottom_y [center_y XRt R2]
wire metal2 0.5 $rt_x $rt_bottom_y $rt_x 0.5
pin tail metal2 [expr {$rt_x - 0.5}] 0 [expr {$rt_x + 0.5}] 1

# XM4 ring to the ring of XM5_upper below it
lassign $ring(XM4) x1 y1 x2 y2
rect metal1 [expr {$x1 + 0.38}] [expr {[lindex $ring(XM5_upper) 3] - 0.54}] [expr {$x1 + 0.54}] [expr {$y1 + 0.54}]

# XM4: drains to a vdd bar out west to the riser, sources to a bar on metal2 and metal3 out east
lassign $grid(XM4) x0 pitch y0
lassign $gate(XM4) gate_x gate_y
set vdd_y1 [expr {$y0 - 1.83}]
set vdd_y2 [expr {$y0 - 0.8}]
for {set column 0} {$column <= $m4_fingers} {incr column 2} {
    set x [expr {$x0 + $column * $pitch}]
    via_stack 1 2 [expr {$x - 0.1}] $vdd_y1 [expr {$x + 0.1}] $vdd_y2
}
for {set column 1} {$column < $m4_fingers} {incr column 2} {
    set x [expr {$x0 + $column * $pitch}]
    via_stack 2 3 [expr {$x - 0.2}] [expr {$vdd_y1 + 0.05}] [expr {$x + 0.2}] [expr {$vdd_y2 - 0.05}]
}
rect metal2 $supply_x1 $vdd_y1 [expr {$x0 + $m4_fingers * $pitch + 0.145}] $vdd_y2
rect metal3 $supply_x1 $vdd_y1 [expr {$x0 + $m4_fingers * $pitch + 0.145}] $vdd_y2
via_stack 2 4 [expr {$supply_x1 + 0.2}] [expr {$vdd_y1 + 0.05}] [expr {$supply_x2 - 0.2}] [expr {$vdd_y2 - 0.05}]
rect metal4 $supply_x1 [lindex $vdd_rail 0] $supply_x2 $vdd_y2

set bar_y1 [expr {$y0 + 0.35}]
set bar_y2 [expr {$y0 + 1.55}]
for {set column 1} {$column < $m4_fingers} {incr column 2} {
    set x [expr {$x0 + $column * $pitch}]
    via_stack 1 2 [expr {$x - 0.1}] $bar_y1 [expr {$x + 0.1}] $bar_y2
}
for {set column 2} {$column < $m4_fingers} {incr column 2} {
    set x [expr {$x0 + $column * $pitch}]
    via_stack 2 3 [expr {$x - 0.2}] [expr {$bar_y1 + 0.05}] [expr {$x + 0.2}] [expr {$bar_y2 - 0.05}]
}
set source_y(XM4) [expr {($bar_y1 + $bar_y2) / 2.0}]
rect metal2 [expr {$x0 + $pitch - 0.145}] $bar_y1 $stack_x1 $bar_y2
rect metal3 [expr {$x0 + $pitch - 0.145}] $bar_y1 $stack_x1 $bar_y2
um_box [expr {$stack_x1 - 0.3}] $bar_y1 $stack_x1 $bar_y2
label source c metal3

# gate, XRs between a tab of the bottom plate of XCin and the gate row of XM4
set rs_west R1
set rs_east R2
if {[center_x XRs R1] > [center_x XRs R2]} {
    set rs_west R2
    set rs_east R1
}
set tap_y [gate_tap [expr {$x0 + $pitch / 2.0}] $gate_y]
wire metal2 0.3 [center_x XRs $rs_east] $tap_y [expr {$x0 + $pitch / 2.0}] $tap_y
set rs_x [center_x XRs $rs_west]
via_stack 2 5 [expr {$rs_x - 0.2}] [expr {$gate_y - 0.5}] [expr {$rs_x + 0.2}] [expr {$gate_y + 0.5}]
rect metal5 [expr {$cin_x2 - 1}] [expr {$gate_y - 0.5}] [expr {$rs_x + 0.2}] [expr {$gate_y + 0.5}]

# source, each bar up to the top plate of XCout
foreach device {XM5_lower XM5_upper XM4} {
    set y $source_y($device)
    via_stack 2 6 $stack_x1 [expr {$y - 1}] $stack_x2 [expr {$y + 1}]
    rect metal6 [expr {$stack_x1 - 0.32}] [expr {$y - 1.32}] [expr {$cout_x1 + 2}] [expr {$y + 1.32}]
}

# out, bottom plate of XCout across to the west head of XRo, the east head out to the pin
lassign [bounds XRo] x1 y1 x2 y2
move_to XRo [expr {$cout_x2 + 0.8}] [expr {($cout_height - ($y2 - $y1)) / 2.0}]
lassign [bounds XRo] ro_x1 ro_y1 ro_x2 ro_y2
set heads [lsort -real -index 0 [list [center XRo R1] [center XRo R2]]]
lassign [lindex $heads 0] west_x head_y
lassign [lindex $heads 1] east_x
set head_half [expr {$ro_w / 2.0 - 0.5}]
rect metal5 [expr {$cout_x2 - 1}] [expr {$head_y - $head_half}] [expr {$west_x + 0.3}] [expr {$head_y + $head_half}]
rect metal2 [expr {$west_x - 0.2}] [expr {$head_y - $head_half}] [expr {$west_x + 0.2}] [expr {$head_y + $head_half}]
via_stack 2 5 [expr {$west_x - 0.2}] [expr {$head_y - $head_half}] [expr {$west_x + 0.2}] [expr {$head_y + $head_half}]
set out_y1 [expr {$head_y - 1}]
set out_y2 [expr {$head_y + 1}]
set east [expr {$ro_x2 + 2.3}]
rect metal2 [expr {$east_x - 0.2}] [expr {$head_y - $head_half}] [expr {$east_x + 0.2}] [expr {$head_y + $head_half}]
rect metal2 [expr {$east_x - 0.2}] $out_y1 $east $out_y2
pin out metal2 [expr {$east - 1}] $out_y1 $east $out_y2

select clear
units microns
box values 0 0 0 0
writeall force {*}[lsearch -all -inline -not -exact [cellname list allcells] (UNNAMED)]
gds write follower_raw.gds
quit -noprompt
