source ../../../layout/wires.tcl
box values 0 0 0 0
foreach old [glob -nocomplain *.mag] {
    file delete $old
}
cellname create bias
load bias
cellname delete (UNNAMED)

# sizes from cells/bias.sp, w per finger
set mirror_w 4
set mirror_l 0.5
set ref_p_nf 10
set sense_p_nf 2
set cg_p_nf 52
set reuse_p_nf 25
set cs_p_nf 50
set tail_p_nf 10
set mirror_unit_nf 2

set ref_n_w 2.5
set ref_n_l 1
set ref_n1_nf 4
set ref_n2_nf 16
set rb_w 1
set rb_l 5.9
set rcg_w 4
set rcg_l 2.1
set rfb_w 1
set rfb_l 15.3
set rfb_low_w 1
set rfb_low_l 18.5
set crun_side 8

set cg_n_w 2
set cg_n_nf 4
set cs_n_w 2
set cs_n_nf 2
set reuse_n_w 4
set reuse_n_nf 1
set tail_n_w 10
set tail_n_l 0.3

# logic and switches as {instance w l nf drain gate source}
set logic_p {
    {XMenable_p 1 0.13 1 enable pd vdd}
    {XMpower_down_p 1 0.13 1 power_down enable vdd}
    {XMcharge_b_p 1 0.13 1 charge_b charge vdd}
    {XMrun_p1 2 0.13 1 run_mid power_down vdd}
    {XMrun_p2 2 0.13 1 run run_b run_mid}
    {XMrun_b_p1 2 0.13 1 run_b_mid sense vdd}
    {XMrun_b_p2 2 0.13 1 run_b run run_b_mid}
    {XMstart_p1 2 0.13 1 start_mid power_down vdd}
    {XMstart_p2 2 0.13 1 start run start_mid}
    {XMhold_p1 1 0.13 1 hold charge_b vdd}
    {XMhold_p2 1 0.13 1 hold run vdd}
    {XMfast_b_p1 2 0.13 1 fast_b enable vdd}
    {XMfast_b_p2 2 0.13 1 fast_b hold vdd}
    {XMfast_p 2 0.13 2 fast fast_b vdd}
    {XMoff_pgate 1 0.13 1 pgate enable vdd}
    {XMoff_well 2 0.13 2 well enable vdd}
}
set logic_n {
    {XMenable_n 0.5 0.13 1 enable pd vss}
    {XMpower_down_n 0.5 0.13 1 power_down enable vss}
    {XMcharge_b_n 0.5 0.13 1 charge_b charge vss}
    {XMrun_n1 0.5 0.13 1 run power_down vss}
    {XMrun_n2 1 0.13 1 run run_b vss}
    {XMrun_b_n1 0.5 0.13 1 run_b sense vss}
    {XMrun_b_n2 0.5 0.13 1 run_b run vss}
    {XMstart_n1 0.5 0.13 1 start power_down vss}
    {XMstart_n2 0.5 0.13 1 start run vss}
    {XMhold_n1 1 0.13 1 hold charge_b hold_mid}
    {XMhold_n2 1 0.13 1 hold_mid run vss}
    {XMfast_b_n1 2 0.13 1 fast_b enable fast_b_mid}
    {XMfast_b_n2 2 0.13 1 fast_b_mid hold vss}
    {XMfast_n 2 0.13 1 fast fast_b vss}
    {XMsense_clear 0.5 0.13 1 sense power_down vss}
}
set switch_n {
    {XMoff_cg 1 0.13 1 cg power_down vss}
    {XMoff_reuse 1 0.13 1 reuse power_down vss}
    {XMoff_cs 1 0.13 1 cs power_down vss}
    {XMoff_tail 1 0.13 1 tail power_down vss}
    {XMoff_ngate 1 0.13 1 ngate power_down vss}
    {XMsense_n 1 1 1 sense ngate vss}
    {XMstart 1 0.5 1 pgate start vss}
    {XMref_foot 5 0.13 2 ref_foot enable vss}
    {XMrb_foot 5 0.13 2 rb_foot enable vss}
    {XMsink_foot 4.5 0.13 5 sink_foot enable vss}
}

# channel tracks from the top
set track_nets {
    pd - enable power_down charge_b run - charge - run_b run_mid run_b_mid start_mid hold hold_mid
    fast_b_mid fast_b fast sense start well sink_foot pgate ngate ref_foot rb_foot rsource cg reuse cs tail
}

proc place {instance x y} {
    units microns
    select cell $instance
    move to ${x}um ${y}um
}

# Each generator call lands on its own spare spot, since Magic refuses a cell placed on an identical copy.
set spare_x 3000
proc device {instance type args} {
    global spare_x
    um_box $spare_x 3000 $spare_x 3000
    magic::gencell sg13g2::$type $instance {*}$args
    set spare_x [expr {$spare_x + 300}]
}

# The generator labels no contact column after the last gate, so columns are found from the pitch.
proc column_x {instance column} {
    if {[catch {center_x $instance D0} first]} {
        return [expr {$column == 0 ? [center_x $instance D] : [center_x $instance S]}]
    }
    set pitch [expr {[center_x $instance S1] - $first}]
    return [expr {$first + $column * $pitch}]
}

proc middle_y {instance} {
    if {[catch {center_y $instance D0} y]} {
        set y [center_y $instance D]
    }
    return $y
}

proc gate_x {instance column} {
    return [expr {([column_x $instance $column] + [column_x $instance [expr {$column + 1}]]) / 2.0}]
}

# places an instance by the x of its west edge and the y of its contact row
proc place_row {instance x y} {
    lassign [bounds $instance] x1 y1 x2 y2
    place $instance $x $y1
    set shift [expr {$y - [middle_y $instance]}]
    place $instance $x [expr {$y1 + $shift}]
}

# metal1 to metal3 on a contact column over a strap
proc column_via {instance column y1 y2} {
    set x [column_x $instance $column]
    via_stack 1 3 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    set y [expr {($y1 + $y2) / 2.0}]
    rect metal2 [expr {$x - 0.145}] [expr {min($y1, $y - 0.26)}] [expr {$x + 0.145}] [expr {max($y2, $y + 0.26)}]
}

# metal1 gate bar up to metal3, with a metal2 pad long enough for its minimum area
proc bar_via {instance column bar_y} {
    set x [gate_x $instance $column]
    via_stack 1 3 [expr {$x - 0.1}] [expr {$bar_y - 0.1}] [expr {$x + 0.1}] [expr {$bar_y + 0.1}]
    rect metal2 [expr {$x - 0.3}] [expr {$bar_y - 0.15}] [expr {$x + 0.3}] [expr {$bar_y + 0.15}]
    return $x
}

# metal2 up to metal4 under a metal4 line, with metal3 enough for its minimum area
proc drop_via {x y} {
    via_stack 2 4 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
}

# a metal1 pad under a guard ring label, taken up to metal3
proc ring_pad {instance offset} {
    set x [expr {[center_x $instance B] + $offset}]
    set y [center_y $instance B]
    rect metal1 [expr {$x - 0.4}] [expr {$y - 0.7}] [expr {$x + 0.4}] [expr {$y + 0.05}]
    via_stack 1 3 [expr {$x - 0.3}] [expr {$y - 0.65}] [expr {$x + 0.3}] [expr {$y - 0.25}]
    return [list $x [expr {$y - 0.45}]]
}

proc ptap {x1 y x2} {
    rect psubdiff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect psubdiffcont [expr {$x1 + 0.1}] [expr {$y - 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.2}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y - 0.2}] [expr {$x2 - 0.05}] [expr {$y + 0.2}]
}

proc ntap {x1 y x2} {
    rect nsubdiff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect nsubdiffcont [expr {$x1 + 0.1}] [expr {$y - 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.2}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y - 0.2}] [expr {$x2 - 0.05}] [expr {$y + 0.2}]
}

# taps strapped up to a metal3 rail every few microns
proc tap_rail {x1 y x2} {
    rect metal3 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    for {set x [expr {$x1 + 0.6}]} {$x < $x2 - 0.8} {set x [expr {$x + 3}]} {
        via_stack 1 3 $x [expr {$y - 0.2}] [expr {$x + 0.4}] [expr {$y + 0.2}]
    }
}

# pgate mirror rows
set unit_count [expr {$ref_p_nf / $mirror_unit_nf}]
set mirror_unit [list w $mirror_w l $mirror_l nf $mirror_unit_nf guard 0 conn_gates 1]
for {set unit 0} {$unit < $unit_count} {incr unit} {
    device ref_p1_$unit sg13_lv_pmos {*}$mirror_unit viasrc 0 viadrn 0
    device ref_p2_$unit sg13_lv_pmos {*}$mirror_unit viasrc 0 viadrn 0
}
for {set dummy 0} {$dummy < 8} {incr dummy} {
    device dummy_p$dummy sg13_lv_pmos {*}$mirror_unit
}
set mirror_copy [list w $mirror_w l $mirror_l guard 0 conn_gates 1 viasrc 0 viadrn 0]
device XMcg_p sg13_lv_pmos nf $cg_p_nf {*}$mirror_copy
device XMcs_p sg13_lv_pmos nf $cs_p_nf {*}$mirror_copy
device XMreuse_p sg13_lv_pmos nf $reuse_p_nf {*}$mirror_copy
device XMtail_p sg13_lv_pmos nf $tail_p_nf {*}$mirror_copy
device XMsense_p sg13_lv_pmos nf $sense_p_nf {*}$mirror_copy

set ref_p_row {}
for {set unit 0} {$unit < $unit_count} {incr unit} {
    lappend ref_p_row ref_p1_$unit ref_p2_$unit
}
set pmos_rows [list \
    [list dummy_p0 XMcg_p dummy_p1] \
    [list dummy_p2 {*}$ref_p_row dummy_p3] \
    [list dummy_p4 XMcs_p dummy_p5] \
    [list dummy_p6 XMsense_p XMtail_p XMreuse_p dummy_p7]]

lassign [bounds dummy_p0] x1 y1 x2 y2
set row_height [expr {$y2 - $y1}]
set tap_gap 1.3
set row_pitch [expr {$row_height + $tap_gap}]
set row_count [llength $pmos_rows]
set row_y {}
set pmos_east 0
for {set row 0} {$row < $row_count} {incr row} {
    set y [expr {($row_count - 1 - $row) * $row_pitch}]
    lappend row_y $y
    set x 0
    foreach instance [lindex $pmos_rows $row] {
        place $instance $x $y
        lassign [bounds $instance] x1 y1 x2 y2
        set x $x2
    }
    set pmos_east [expr {max($pmos_east, $x)}]
}
set pmos_top [expr {[lindex $row_y 0] + $row_height}]

# n-well taps above, between and below the rows
set tap_ys {}
for {set row 0} {$row <= $row_count} {incr row} {
    set tap_y [expr {$pmos_top + $tap_gap / 2.0 - $row * $row_pitch}]
    lappend tap_ys $tap_y
    ntap 0.3 $tap_y [expr {$pmos_east - 0.3}]
}
set pmos_well_y1 [expr {[lindex $tap_ys end] - 0.8}]
set pmos_well_y2 [expr {[lindex $tap_ys 0] + 0.8}]
rect nwell -0.3 $pmos_well_y1 [expr {$pmos_east + 0.3}] $pmos_well_y2

# metal3 slots over each row: vdd, then two drain slots
proc slot {row_base slot} {
    global row_height mirror_w
    set pitch [expr {($mirror_w - 0.3) / 3.0}]
    set center [expr {$row_base + $row_height / 2.0 + ($slot - 1) * $pitch}]
    set half [expr {$pitch / 2.0 - 0.12}]
    return [list [expr {$center - $half}] [expr {$center + $half}]]
}

set gate_bars {}
for {set row 0} {$row < $row_count} {incr row} {
    set y [lindex $row_y $row]
    lassign [slot $y 0] vdd_y1 vdd_y2
    rect metal3 0 $vdd_y1 $pmos_east $vdd_y2
    set instances [lindex $pmos_rows $row]

    # dummies, every terminal on vdd
    foreach dummy [list [lindex $instances 0] [lindex $instances end]] {
        lassign [bounds $dummy] x1 y1 x2 y2
        set tap_below [lindex $tap_ys [expr {$row + 1}]]
        set tap_above [lindex $tap_ys $row]
        rect metal2 $x1 [expr {$tap_below - 0.2}] $x2 [expr {$tap_above + 0.2}]
        via_stack 1 2 [expr {$x1 + 0.5}] [expr {$tap_below - 0.2}] [expr {$x2 - 0.5}] [expr {$tap_below + 0.2}]
        via_stack 1 2 [expr {$x1 + 0.5}] [expr {$tap_above - 0.2}] [expr {$x2 - 0.5}] [expr {$tap_above + 0.2}]
        via_stack 2 3 [expr {$x1 + 0.5}] $vdd_y1 [expr {$x2 - 0.5}] $vdd_y2
    }

    # pgate along the gate bars
    set first [lindex $instances 1]
    set last [lindex $instances end-1]
    set edge [expr {[column_x $first 0] - [lindex [bounds $first] 0]}]
    set gate_x1 [column_x $first 0]
    set gate_x2 [expr {[lindex [bounds $last] 2] - $edge}]
    foreach bar_y [list [expr {$y + 0.15}] [expr {$y + $row_height - 0.15}]] {
        rect metal2 $gate_x1 [expr {$bar_y - 0.1}] $gate_x2 [expr {$bar_y + 0.1}]
    }
    lappend gate_bars [expr {$y + 0.15}]
}

# sources to vdd, drains to their slot
proc mirror_columns {instance nf row_base drain_slot} {
    lassign [slot $row_base 0] vdd_y1 vdd_y2
    lassign [slot $row_base $drain_slot] drain_y1 drain_y2
    for {set column 0} {$column <= $nf} {incr column} {
        if {$column % 2} {
            column_via $instance $column $vdd_y1 $vdd_y2
        } else {
            column_via $instance $column $drain_y1 $drain_y2
        }
    }
    set last [expr {$nf - $nf % 2}]
    rect metal3 [expr {[column_x $instance 0] - 0.145}] $drain_y1 [expr {[column_x $instance $last] + 0.145}] $drain_y2
}

mirror_columns XMcg_p $cg_p_nf [lindex $row_y 0] 2
mirror_columns XMcs_p $cs_p_nf [lindex $row_y 2] 2
mirror_columns XMsense_p $sense_p_nf [lindex $row_y 3] 2
mirror_columns XMtail_p $tail_p_nf [lindex $row_y 3] 1
mirror_columns XMreuse_p $reuse_p_nf [lindex $row_y 3] 2
for {set unit 0} {$unit < $unit_count} {incr unit} {
    mirror_columns ref_p1_$unit $mirror_unit_nf [lindex $row_y 1] 1
    mirror_columns ref_p2_$unit $mirror_unit_nf [lindex $row_y 1] 2
}
set ref_x1 [expr {[column_x ref_p1_0 0] - 0.145}]
set ref_x2 [expr {[column_x ref_p2_[expr {$unit_count - 1}] $mirror_unit_nf] + 0.145}]
foreach drain_slot {1 2} {
    lassign [slot [lindex $row_y 1] $drain_slot] y1 y2
    rect metal3 $ref_x1 $y1 $ref_x2 $y2
}

# metal4 lines down the block
set sense_x [column_x XMsense_p 1]
set pgate_x [gate_x ref_p2_1 0]
set ngate_x [expr {$pgate_x + 1.5}]
set ref_foot_x [expr {$pgate_x + 4.5}]
set rsource_x [expr {$pgate_x + 6.5}]
set reuse_x [expr {$pgate_x + 10}]
set cs_x [expr {$pgate_x + 14}]
set cg_x [expr {$pgate_x + 18}]
set tail_x [expr {[lindex [bounds dummy_p7] 2] + 0.6}]

# pgate to one gate of every row
set rows_gate [list XMcg_p ref_p2_1 XMcs_p XMtail_p]
for {set row 0} {$row < $row_count} {incr row} {
    set instance [lindex $rows_gate $row]
    set pitch [expr {[column_x $instance 1] - [column_x $instance 0]}]
    set column [expr {int(floor(($pgate_x - [column_x $instance 0]) / $pitch))}]
    set x [gate_x $instance $column]
    set bar_y [lindex $gate_bars $row]
    via_stack 2 3 [expr {$x - 0.1}] [expr {$bar_y - 0.1}] [expr {$x + 0.1}] [expr {$bar_y + 0.1}]
    rect metal3 [expr {$x - 0.25}] [expr {$bar_y - 0.15}] [expr {$x + 0.25}] [expr {$bar_y + 0.15}]
    via_stack 3 4 [expr {$x - 0.1}] [expr {$bar_y - 0.1}] [expr {$x + 0.1}] [expr {$bar_y + 0.1}]
    rect metal4 [expr {min($x, $pgate_x) - 0.2}] [expr {$bar_y - 0.2}] [expr {max($x, $pgate_x) + 0.2}] [expr {$bar_y + 0.2}]
}
lassign [slot [lindex $row_y 1] 2] y1 y2
via_stack 3 4 [expr {$pgate_x - 0.2}] $y1 [expr {$pgate_x + 0.2}] $y2
lassign [slot [lindex $row_y 1] 1] y1 y2
via_stack 3 4 [expr {$ngate_x - 0.2}] $y1 [expr {$ngate_x + 0.2}] $y2
lassign [slot [lindex $row_y 3] 2] y1 y2
via_stack 3 4 [expr {$sense_x - 0.2}] $y1 [expr {$sense_x + 0.2}] $y2
via_stack 3 4 [expr {$reuse_x - 0.2}] $y1 [expr {$reuse_x + 0.2}] $y2
lassign [slot [lindex $row_y 3] 1] y1 y2
rect metal3 [column_x XMtail_p 0] $y1 [expr {$tail_x + 0.4}] $y2
via_stack 3 4 [expr {$tail_x - 0.2}] $y1 [expr {$tail_x + 0.2}] $y2
lassign [slot [lindex $row_y 2] 2] y1 y2
via_stack 3 4 [expr {$cs_x - 0.2}] $y1 [expr {$cs_x + 0.2}] $y2
lassign [slot [lindex $row_y 0] 2] y1 y2
via_stack 3 4 [expr {$cg_x - 0.2}] $y1 [expr {$cg_x + 0.2}] $y2

# reference nmos, B B A B B B B A B B between dummies
set ref_unit_nf 2
set ref_n_unit [list w $ref_n_w l $ref_n_l nf $ref_unit_nf guard 0 conn_gates 1]
set ref_n_pattern {B B A B B B B A B B}
set ref_n_row {dummy_n0}
device dummy_n0 sg13_lv_nmos {*}$ref_n_unit
device dummy_n1 sg13_lv_nmos {*}$ref_n_unit
set count_a 0
set count_b 0
foreach kind $ref_n_pattern {
    if {$kind eq "A"} {
        set instance ref_n1_$count_a
        incr count_a
    } else {
        set instance ref_n2_$count_b
        incr count_b
    }
    device $instance sg13_lv_nmos {*}$ref_n_unit viasrc 0 viadrn 0 viagate 0
    lappend ref_n_row $instance
}
lappend ref_n_row dummy_n1
if {$count_a * $ref_unit_nf != $ref_n1_nf || $count_b * $ref_unit_nf != $ref_n2_nf} {
    error "reference pattern does not give ref_n1 and ref_n2"
}

lassign [bounds dummy_n0] x1 y1 x2 y2
set ref_n_height [expr {$y2 - $y1}]
set ref_tap_top [expr {$pmos_well_y1 - 0.8}]
set ref_n_y2 [expr {$ref_tap_top - 0.6}]
set ref_n_y1 [expr {$ref_n_y2 - $ref_n_height}]
set ref_n_center [expr {($ref_n_y1 + $ref_n_y2) / 2.0}]
set ref_tap_bottom [expr {$ref_n_y1 - 0.6}]
set ref_n_west [expr {[lindex [bounds dummy_p0] 2] + 0.8}]
set x $ref_n_west
foreach instance $ref_n_row {
    place $instance $x $ref_n_y1
    lassign [bounds $instance] x1 y1 x2 y2
    set x [expr {$x2 + 0.4}]
}
set ref_n_east [expr {$x - 0.4}]
ptap [expr {$ref_n_west - 0.2}] $ref_tap_top [expr {$ref_n_east + 0.2}]
ptap [expr {$ref_n_west - 0.2}] $ref_tap_bottom [expr {$ref_n_east + 0.2}]

# straps from the bottom: ref_foot, rsource, pgate, ngate
set ref_straps {}
set strap_low [expr {$ref_n_center - $ref_n_w / 2.0 + 0.13}]
set strap_pitch [expr {($ref_n_w - 0.36 + 0.22) / 4.0}]
for {set strap 0} {$strap < 4} {incr strap} {
    set y1 [expr {$strap_low + $strap * $strap_pitch}]
    lappend ref_straps [list $y1 [expr {$y1 + $strap_pitch - 0.22}]]
}
foreach instance $ref_n_row {
    lassign [bounds $instance] x1 y1 x2 y2
    if {[string match dummy* $instance]} {
        rect metal2 $x1 [expr {$ref_tap_bottom - 0.2}] $x2 [expr {$ref_tap_top + 0.2}]
        via_stack 1 2 [expr {$x1 + 0.4}] [expr {$ref_tap_bottom - 0.2}] [expr {$x2 - 0.4}] [expr {$ref_tap_bottom + 0.2}]
        via_stack 1 2 [expr {$x1 + 0.4}] [expr {$ref_tap_top - 0.2}] [expr {$x2 - 0.4}] [expr {$ref_tap_top + 0.2}]
        continue
    }
    if {[string match ref_n1* $instance]} {
        set drain 3
        set source 0
    } else {
        set drain 2
        set source 1
    }
    foreach column {0 2} {
        column_via $instance $column {*}[lindex $ref_straps $drain]
    }
    column_via $instance 1 {*}[lindex $ref_straps $source]
}
set first [lindex $ref_n_row 1]
set last [lindex $ref_n_row end-1]
set ref_strap_x1 [expr {[column_x $first 0] - 0.145}]
set ref_strap_x2 [expr {[column_x $last 2] + 0.145}]
foreach strap $ref_straps {
    rect metal3 $ref_strap_x1 [lindex $strap 0] $ref_strap_x2 [lindex $strap 1]
}
foreach bar_y [list [expr {$ref_n_y1 + 0.15}] [expr {$ref_n_y2 - 0.15}]] {
    rect metal1 [column_x $first 0] [expr {$bar_y - 0.08}] [column_x $last 2] [expr {$bar_y + 0.08}]
}

# ngate to the gates, in the gaps beside each ref_n1 unit
set bar_y [expr {$ref_n_y2 - 0.15}]
for {set unit 0} {$unit < $count_a} {incr unit} {
    lassign [bounds ref_n1_$unit] x1 y1 x2 y2
    set x [expr {$x1 - 0.2}]
    via_stack 1 3 [expr {$x - 0.1}] [expr {$bar_y - 0.1}] [expr {$x + 0.1}] [expr {$bar_y + 0.1}]
    rect metal2 [expr {$x - 0.3}] [expr {$bar_y - 0.15}] [expr {$x + 0.3}] [expr {$bar_y + 0.15}]
    rect metal3 [expr {$x - 0.145}] [lindex $ref_straps 3 0] [expr {$x + 0.145}] $bar_y
}
foreach {x strap} [list $ngate_x 3 $pgate_x 2 $rsource_x 1 $ref_foot_x 0] {
    via_stack 3 4 [expr {$x - 0.2}] [lindex $ref_straps $strap 0] [expr {$x + 0.2}] [lindex $ref_straps $strap 1]
}

# stage replicas east of the mirror, each on the drain slot of its copy
set replica [list l 0.13 guard 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0]
device XMcg_n sg13_lv_nmos w $cg_n_w nf $cg_n_nf {*}$replica
device XMcs_n sg13_lv_nmos w $cs_n_w nf $cs_n_nf {*}$replica
device XMreuse_n sg13_lv_nmos w $reuse_n_w nf $reuse_n_nf {*}$replica
device XMtail_n sg13_lv_nmos w $tail_n_w l $tail_n_l nf 1 guard 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0
device XRcg rppd w $rcg_w l $rcg_l bar 0

set replica_x [expr {$pmos_east + 1.5}]
proc slot_center {row slot} {
    global row_y
    lassign [slot [lindex $row_y $row] $slot] y1 y2
    return [expr {($y1 + $y2) / 2.0}]
}

# diode replica: drains and gate on the slot strap, sources on a strap below it
proc replica {instance w nf center drain_y1 drain_y2 source_y1 source_y2} {
    global replica_x
    place_row $instance $replica_x $center
    for {set column 0} {$column <= $nf} {incr column} {
        if {$column % 2} {
            column_via $instance $column $source_y1 $source_y2
        } else {
            column_via $instance $column $drain_y1 $drain_y2
        }
    }
    set last [expr {$nf - $nf % 2}]
    set first_x [column_x $instance 0]
    set gate_x [gate_x $instance 0]
    rect metal3 [expr {$first_x - 0.145}] $drain_y1 [expr {max([column_x $instance $last], $gate_x) + 0.145}] $drain_y2
    set bar_y [expr {$center - $w / 2.0 - 0.22}]
    rect metal1 [expr {$gate_x - 0.3}] [expr {$bar_y - 0.08}] [expr {$gate_x + 0.3}] [expr {$bar_y + 0.08}]
    set source_last [expr {$nf % 2 ? $nf : $nf - 1}]
    rect metal3 [expr {[column_x $instance 1] - 0.145}] $source_y1 [expr {[column_x $instance $source_last] + 0.145}] $source_y2
    set bar_y [expr {$center + $w / 2.0 + 0.22}]
    set x [bar_via $instance 0 $bar_y]
    rect metal3 [expr {$x - 0.145}] $drain_y2 [expr {$x + 0.145}] $bar_y
    rect metal2 [expr {$first_x - 0.1}] [expr {$bar_y - 0.15}] [expr {[column_x $instance $last] + 0.1}] [expr {$bar_y + 0.15}]
}

# The source strap ends 0.25 um below the drain slot: the slot is wider than 0.39 um and XMcg_n's
# strap runs 1.3 um beside it, where the kit's rule M3.e asks 0.24 um.
foreach {instance w nf row copy copy_nf} [list XMcg_n $cg_n_w $cg_n_nf 0 XMcg_p $cg_p_nf XMcs_n $cs_n_w $cs_n_nf 2 XMcs_p $cs_p_nf] {
    set center [expr {[slot_center $row 2] - 0.3}]
    lassign [slot [lindex $row_y $row] 2] drain_y1 drain_y2
    replica $instance $w $nf $center $drain_y1 $drain_y2 [expr {$center - 0.85}] [expr {$center - 0.45}]
    rect metal3 [column_x $copy $copy_nf] $drain_y1 [column_x $instance 0] $drain_y2
}
set center [expr {[slot_center 3 2] - 0.5}]
lassign [slot [lindex $row_y 3] 2] drain_y1 drain_y2
replica XMreuse_n $reuse_n_w $reuse_n_nf $center $drain_y1 $drain_y2 [expr {$center - 1.5}] [expr {$center - 0.22}]
rect metal3 [column_x XMreuse_p [expr {$reuse_p_nf - $reuse_p_nf % 2}]] $drain_y1 [column_x XMreuse_n 0] $drain_y2

# XRcg under XMcg_n, cg_source down to its upper head
lassign [bounds XMcg_n] x1 y1 x2 y2
lassign [bounds XRcg] rx1 ry1 rx2 ry2
place XRcg $replica_x [expr {$y1 - 0.8 - ($ry2 - $ry1)}]
set head_x [center_x XRcg R1]
set head_y [center_y XRcg R1]
set source_x [column_x XMcg_n 1]
via_stack 2 3 [expr {$source_x - 0.3}] [expr {$head_y - 0.15}] [expr {$source_x + 0.3}] [expr {$head_y + 0.15}]
rect metal3 [expr {$source_x - 0.15}] $head_y [expr {$source_x + 0.15}] [expr {[middle_y XMcg_n] - 0.6}]

# tail_n east of the vss spine, reached from the tail line on metal4
set replica_east 0
foreach instance {XMcg_n XMcs_n XMreuse_n XRcg} {
    set replica_east [expr {max($replica_east, [lindex [bounds $instance] 2])}]
}
set vss_x [expr {$replica_east + 1.2}]
set center [slot_center 1 1]
lassign [bounds XMtail_n] x1 y1 x2 y2
place_row XMtail_n [expr {$vss_x + 1.2}] $center
set tail_drain_y1 [expr {$center + 0.25}]
set tail_drain_y2 [expr {$center + $tail_n_w / 2.0 - 0.4}]
column_via XMtail_n 0 $tail_drain_y1 $tail_drain_y2
column_via XMtail_n 1 [expr {$center - $tail_n_w / 2.0 + 0.4}] [expr {$center + 0.03}]
set tail_column_x [column_x XMtail_n 0]
rect metal3 [expr {$tail_column_x - 0.145}] $tail_drain_y1 [expr {$tail_column_x + 0.145}] $tail_drain_y2
set bar_y [expr {$center + $tail_n_w / 2.0 + 0.22}]
set x [bar_via XMtail_n 0 $bar_y]
rect metal3 [expr {min($x, $tail_column_x) - 0.145}] [expr {$tail_drain_y2 - 0.3}] [expr {max($x, $tail_column_x) + 0.145}] $bar_y
set tail_y [expr {($tail_drain_y1 + $tail_drain_y2) / 2.0}]
via_stack 3 4 [expr {$tail_column_x - 0.1}] [expr {$tail_y - 0.3}] [expr {$tail_column_x + 0.1}] [expr {$tail_y + 0.3}]
rect metal4 [expr {$tail_x - 0.2}] [expr {$tail_y - 0.3}] [expr {$tail_column_x + 0.2}] [expr {$tail_y + 0.3}]

# vss spine on metal3, with sources, rings and the XRcg foot
set vss_points {}
foreach {instance offset} {XMcg_n 1 XMcs_n 0 XMreuse_n 0 XRcg 0 XMtail_n 0} {
    lappend vss_points [ring_pad $instance $offset]
}
lappend vss_points [list [center_x XRcg R2] [center_y XRcg R2]]
via_stack 2 3 [expr {[center_x XRcg R2] - 0.3}] [expr {[center_y XRcg R2] - 0.15}] [expr {[center_x XRcg R2] + 0.3}] [expr {[center_y XRcg R2] + 0.15}]
foreach point $vss_points {
    lassign $point x y
    rect metal3 [expr {min($x, $vss_x) - 0.3}] [expr {$y - 0.2}] [expr {max($x, $vss_x) + 0.3}] [expr {$y + 0.2}]
}
foreach instance {XMcs_n XMreuse_n} {
    set y1 [expr {[middle_y $instance] - 0.85}]
    rect metal3 [column_x $instance 1] $y1 $vss_x [expr {$y1 + 0.4}]
}
set x [column_x XMtail_n 1]
rect metal3 $vss_x [expr {$center - 1}] [expr {$x + 0.145}] [expr {$center - 0.5}]

# channel under the reference row, metal2 tracks
set track_pitch 0.6
set channel_top [expr {$ref_tap_bottom - 0.8}]
set channel_bottom [expr {$channel_top - $track_pitch * ([llength $track_nets] + 1)}]
proc track_y {net} {
    global channel_top track_nets track_pitch
    set index [lsearch -exact $track_nets $net]
    if {$index < 0} {
        error "no track for $net"
    }
    return [expr {$channel_top - $track_pitch * ($index + 1)}]
}
set track_span [dict create]
proc on_track {net x} {
    global track_span
    dict lappend track_span $net $x
}

# contact column to its track, or up or down to the supply rail of its row
proc column_drop {instance column net} {
    global channel_top p_rail_y n_rail_y
    set x [column_x $instance $column]
    set y [middle_y $instance]
    via_stack 1 3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    if {$net eq "vdd"} {
        set end $p_rail_y
    } elseif {$net eq "vss"} {
        set end $n_rail_y
    } else {
        set end [track_y $net]
        via_stack 2 3 [expr {$x - 0.1}] [expr {$end - 0.15}] [expr {$x + 0.1}] [expr {$end + 0.15}]
        on_track $net $x
    }
    wire metal3 0.2 $x $y $x $end
}

proc gate_drop {instance net} {
    global channel_top
    lassign [bounds $instance] x1 y1 x2 y2
    set x [center_x $instance G]
    if {$y1 > $channel_top} {
        set bar_y [expr {$y1 + 0.15}]
    } else {
        set bar_y [expr {$y2 - 0.15}]
    }
    set end [track_y $net]
    wire metal1 0.2 $x $bar_y $x $end
    via_stack 1 2 [expr {$x - 0.1}] [expr {$end - 0.15}] [expr {$x + 0.1}] [expr {$end + 0.15}]
    on_track $net $x
}

# a metal4 line from y down or up to its track
proc track_line {net x y} {
    set end [track_y $net]
    wire metal4 0.4 $x $y $x $end
    drop_via $x $end
    on_track $net $x
}

# next free x for a column of this width, clear of the metal4 lines
proc free_x {x width direction lines} {
    set moved 1
    while {$moved} {
        set moved 0
        foreach line $lines {
            if {$direction > 0} {
                if {$x < $line + 0.9 && $x + $width > $line - 0.9} {
                    set x [expr {$line + 0.9}]
                    set moved 1
                }
            } else {
                if {$x > $line - 0.9 && $x - $width < $line + 0.9} {
                    set x [expr {$line - 0.9}]
                    set moved 1
                }
            }
        }
    }
    return $x
}

foreach spec $logic_p {
    lassign $spec instance w l nf
    device $instance sg13_lv_pmos w $w l $l nf $nf guard 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0
}
foreach spec [concat $logic_n $switch_n] {
    lassign $spec instance w l nf
    device $instance sg13_lv_nmos w $w l $l nf $nf guard 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0
}
device XRb rppd w $rb_w l $rb_l bar 0
device XRfb rppd w $rfb_w l $rfb_l bar 0
device XRfb_low rppd w $rfb_low_w l $rfb_low_l bar 0
device XCrun cap_cmim w $crun_side l $crun_side
device XCrun_b cap_cmim w $crun_side l $crun_side

# row heights
set p_row_y1 [expr {$channel_top + 0.4}]
set p_height 0
foreach spec $logic_p {
    lassign [bounds [lindex $spec 0]] x1 y1 x2 y2
    set p_height [expr {max($p_height, $y2 - $y1)}]
}
set p_rail_y [expr {$p_row_y1 + $p_height + 0.6}]
set n_row_y2 [expr {$channel_bottom - 0.4}]
set n_height 0
foreach spec [concat $logic_n $switch_n] {
    lassign [bounds [lindex $spec 0]] x1 y1 x2 y2
    set n_height [expr {max($n_height, $y2 - $y1)}]
}
set n_rail_y [expr {$n_row_y2 - $n_height - 0.6}]

# well divider and run capacitors above the logic
set nw_y1 [expr {$p_rail_y + 1.2}]
lassign [bounds XRfb] x1 y1 x2 y2
place XRfb [expr {-8 - ($x2 - $x1)}] $nw_y1
lassign [bounds XRfb] rfb_x1 y1 x2 y2
lassign [bounds XRfb_low] x1 y1 x2 y2
place XRfb_low [expr {$rfb_x1 - 0.8 - ($x2 - $x1)}] $nw_y1
lassign [bounds XRfb_low] rfb_low_x1 y1 x2 y2
set vss_west_x [expr {$rfb_low_x1 - 0.8}]
set run_b_x [expr {$vss_west_x - 1.2}]
set run_x [expr {$run_b_x - 1.2}]
lassign [bounds XCrun] x1 y1 x2 y2
set cap_size [expr {$x2 - $x1}]
set cap_x1 [expr {$run_x - 1.4 - $cap_size}]
place XCrun $cap_x1 [expr {$nw_y1 + 0.5}]
place XCrun_b $cap_x1 [expr {$nw_y1 + 0.5 + $cap_size + 1.5}]
set vss_cap_x [expr {$cap_x1 - 1.2}]
set well_x [center_x XRfb R2]
set sink_x [center_x XRfb_low R2]
set fast_b_x -6
set fast_x -3
set top_tap_y [lindex $tap_ys 0]

# top plates out to the east on TopMetal1, then down on metal4
foreach {cap net x} [list XCrun run $run_x XCrun_b run_b $run_b_x] {
    lassign [bounds $cap] x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    rect metal6 [expr {($x1 + $x2) / 2.0}] [expr {$y - 1}] [expr {$x + 0.6}] [expr {$y + 1}]
    via_stack 4 6 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    track_line $net $x $y
}

# XCrun bottom plate west to vss, XCrun_b bottom plate north to the vdd line
lassign [bounds XCrun] x1 y1 x2 y2
set y [expr {($y1 + $y2) / 2.0}]
rect metal5 [expr {$vss_cap_x - 0.6}] [expr {$y - 0.6}] [expr {$x1 + 1}] [expr {$y + 0.6}]
via_stack 4 5 [expr {$vss_cap_x - 0.4}] [expr {$y - 0.4}] [expr {$vss_cap_x + 0.4}] [expr {$y + 0.4}]
wire metal4 0.6 $vss_cap_x $y $vss_cap_x $n_rail_y
via_stack 3 4 [expr {$vss_cap_x - 0.3}] [expr {$n_rail_y - 0.3}] [expr {$vss_cap_x + 0.3}] [expr {$n_rail_y + 0.3}]
lassign [bounds XCrun_b] x1 y1 x2 y2
set x [expr {$x1 + 2}]
rect metal5 [expr {$x - 0.6}] [expr {$y2 - 1}] [expr {$x + 0.6}] [expr {$y2 + 1.4}]
via_stack 4 5 [expr {$x - 0.4}] [expr {$y2 + 0.6}] [expr {$x + 0.4}] [expr {$y2 + 1.2}]
wire metal4 0.6 $x [expr {$y2 + 0.9}] $x $top_tap_y
via_stack 3 4 [expr {$x - 0.3}] [expr {$top_tap_y - 0.3}] [expr {$x + 0.3}] [expr {$top_tap_y + 0.3}]
rect metal3 [expr {$x - 0.6}] [expr {$top_tap_y - 0.3}] 2 [expr {$top_tap_y + 0.3}]
via_stack 2 3 0.4 [expr {$top_tap_y - 0.2}] 2.2 [expr {$top_tap_y + 0.2}]

# divider: vdd on top of XRfb, well between, sink_foot at the foot of XRfb_low
proc head_via {instance label top} {
    set x [center_x $instance $label]
    set y [center_y $instance $label]
    via_stack 2 $top [expr {$x - 0.3}] [expr {$y - 0.12}] [expr {$x + 0.3}] [expr {$y + 0.12}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.25}] [expr {$x + 0.3}] [expr {$y + 0.25}]
    return [list $x $y]
}
lassign [head_via XRfb R1 3] x y
wire metal3 0.6 $x $y $x $top_tap_y
lassign [head_via XRfb R2 4] x well_y
lassign [head_via XRfb_low R1 4] x y
rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$well_x + 0.3}] [expr {$y + 0.3}]
set well_top_y $y
lassign [head_via XRfb_low R2 4] x y
track_line sink_foot $sink_x $y
track_line well $well_x $well_top_y

# resistor rings to vss on the west
set ring_y 0
foreach instance {XRfb XRfb_low} {
    lassign [ring_pad $instance 0] x y
    set ring_y $y
}
rect metal3 [expr {$vss_west_x - 0.3}] [expr {$ring_y - 0.2}] [expr {[center_x XRfb B] + 0.3}] [expr {$ring_y + 0.2}]
via_stack 3 4 [expr {$vss_west_x - 0.2}] [expr {$ring_y - 0.2}] [expr {$vss_west_x + 0.2}] [expr {$ring_y + 0.2}]
wire metal4 0.6 $vss_west_x $ring_y $vss_west_x $n_rail_y
via_stack 3 4 [expr {$vss_west_x - 0.3}] [expr {$n_rail_y - 0.3}] [expr {$vss_west_x + 0.3}] [expr {$n_rail_y + 0.3}]

# logic columns westward from the mirror, p and n alternating
set west_lines [list $vss_cap_x $run_x $run_b_x $vss_west_x $sink_x $well_x $fast_b_x $fast_x]
set x -1.2
set p_specs $logic_p
set n_specs $logic_n
set west_columns {}
while {[llength $p_specs] || [llength $n_specs]} {
    foreach side {p n} {
        set specs [set ${side}_specs]
        if {![llength $specs]} {
            continue
        }
        set instance [lindex $specs 0 0]
        set ${side}_specs [lrange $specs 1 end]
        lassign [bounds $instance] x1 y1 x2 y2
        set width [expr {$x2 - $x1}]
        set x [free_x $x $width -1 $west_lines]
        if {$side eq "p"} {
            place $instance [expr {$x - $width}] $p_row_y1
        } else {
            place $instance [expr {$x - $width}] [expr {$n_row_y2 - ($y2 - $y1)}]
        }
        set x [expr {$x - $width - 0.4}]
    }
}
set logic_west $x

# switches and XRb eastward under the reference row
set east_lines [list $sense_x $pgate_x $ngate_x $ref_foot_x $rsource_x $reuse_x $cs_x $cg_x $tail_x $vss_x]
set x 3.5
foreach spec $switch_n {
    set instance [lindex $spec 0]
    lassign [bounds $instance] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set x [free_x $x $width 1 $east_lines]
    place $instance $x [expr {$n_row_y2 - ($y2 - $y1)}]
    set x [expr {$x + $width + 0.4}]
}
lassign [bounds XRb] x1 y1 x2 y2
set x [free_x [expr {max($x, $vss_x + 1.5)}] [expr {$x2 - $x1}] 1 $east_lines]
place XRb $x [expr {$n_row_y2 - ($y2 - $y1)}]
set n_rail_x2 [expr {$x - 0.6}]

# supply rails and taps
set p_x1 [expr {$logic_west + 0.2}]
set p_x2 [lindex [bounds XMenable_p] 2]
ntap [expr {$p_x1 + 0.5}] $p_rail_y [expr {$p_x2 - 0.5}]
rect nwell $p_x1 [expr {$p_row_y1 - 0.1}] $p_x2 [expr {$p_rail_y + 0.7}]
tap_rail [expr {$p_x1 + 0.3}] $p_rail_y 2.68
rect metal2 0 [expr {$p_rail_y - 0.3}] 2.68 [lindex $tap_ys end]
via_stack 2 3 0.4 [expr {$p_rail_y - 0.2}] 2.2 [expr {$p_rail_y + 0.2}]
ptap [expr {$logic_west + 0.4}] $n_rail_y $n_rail_x2
tap_rail [expr {$logic_west + 0.5}] $n_rail_y $n_rail_x2

# every column of the channel rows
foreach spec [concat $logic_p $logic_n $switch_n] {
    lassign $spec instance w l nf drain gate source
    for {set column 0} {$column <= $nf} {incr column} {
        column_drop $instance $column [expr {$column % 2 ? $source : $drain}]
    }
    gate_drop $instance $gate
    lassign [bounds $instance] x1 y1 x2 y2
    set x [center_x $instance G]
    set bar_y [expr {$y1 > $channel_top ? $y2 - 0.15 : $y1 + 0.15}]
    rect metal1 [expr {$x - 0.3}] [expr {$bar_y - 0.1}] [expr {$x + 0.3}] [expr {$bar_y + 0.1}]
}

# XRb heads, on columns either side of its centre
set head_x [center_x XRb R1]
foreach {label net offset} {R1 rsource -0.3 R2 rb_foot 0.3} {
    set x [expr {$head_x + $offset}]
    set y [center_y XRb $label]
    via_stack 2 3 [expr {$x - 0.1}] [expr {$y - 0.12}] [expr {$x + 0.1}] [expr {$y + 0.12}]
    set end [track_y $net]
    wire metal3 0.2 $x $y $x $end
    via_stack 2 3 [expr {$x - 0.1}] [expr {$end - 0.15}] [expr {$x + 0.1}] [expr {$end + 0.15}]
    on_track $net $x
}
lassign [ring_pad XRb 0] x y
rect metal3 [expr {$n_rail_x2 - 1}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
rect metal3 [expr {$n_rail_x2 - 1}] $y [expr {$n_rail_x2 - 0.4}] $n_rail_y

# metal4 lines from the mirror and reference rows
track_line sense $sense_x [slot_center 3 2]
track_line pgate $pgate_x [lindex $gate_bars 0]
track_line ngate $ngate_x [slot_center 1 1]
track_line ref_foot $ref_foot_x [lindex $ref_straps 0 0]
track_line rsource $rsource_x [lindex $ref_straps 1 0]

# block outline before the pins
select top cell
lassign [box values] block_x1 block_y1 block_x2 block_y2
set north [expr {$block_y2 + 1.5}]
set west $block_x1

# north pins on metal4 lines
foreach {net x} [list cg $cg_x cs $cs_x reuse $reuse_x tail $tail_x fast $fast_x fast_b $fast_b_x] {
    track_line $net $x [expr {$north - 0.5}]
}
wire metal4 0.4 $well_x $well_top_y $well_x [expr {$north - 0.5}]
foreach {net x} [list cg $cg_x cs $cs_x reuse $reuse_x tail $tail_x fast $fast_x fast_b $fast_b_x well $well_x] {
    via_stack 2 4 [expr {$x - 0.35}] [expr {$north - 0.85}] [expr {$x + 0.35}] [expr {$north - 0.15}]
    pin $net metal2 [expr {$x - 0.5}] [expr {$north - 1}] [expr {$x + 0.5}] $north
}

# vdd on the west dummy column, vss on its spine east of the replicas
rect metal2 0 $top_tap_y 2.68 $north
pin vdd metal2 -0.16 [expr {$north - 1}] 2.84 $north
wire metal3 0.8 $vss_x $n_rail_y $vss_x [expr {$north - 0.5}]
via_stack 2 3 [expr {$vss_x - 1}] [expr {$north - 0.85}] [expr {$vss_x + 1}] [expr {$north - 0.15}]
pin vss metal2 [expr {$vss_x - 1.5}] [expr {$north - 1}] [expr {$vss_x + 1.5}] $north

# channel tracks, pd and charge out to the west side
foreach net {pd charge} {
    on_track $net [expr {$west + 0.5}]
}
foreach net [dict keys $track_span] {
    set xs [dict get $track_span $net]
    set y [track_y $net]
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.15}]
}

# every inner track keeps its net name in an extraction that has no LVS to name it
foreach net [dict keys $track_span] {
    if {$net in {pd charge cg reuse cs tail well fast fast_b}} {
        continue
    }
    set x [tcl::mathfunc::min {*}[dict get $track_span $net]]
    set y [track_y $net]
    um_box $x [expr {$y - 0.1}] [expr {$x + 0.2}] [expr {$y + 0.1}]
    label $net c metal2
}

foreach net {pd charge} {
    set y [track_y $net]
    rect metal2 $west [expr {$y - 0.15}] [expr {$west + 1}] [expr {$y + 0.15}]
    pin $net metal2 $west [expr {$y - 0.5}] [expr {$west + 1}] [expr {$y + 0.5}]
}

units microns
select top cell
puts "bias outline: [box values]"
box values 0 0 0 0
writeall force
gds write bias_raw.gds
quit -noprompt
