source ../../../layout/wires.tcl
box values 0 0 0 0
foreach old [glob -nocomplain *.mag] {
    file delete $old
}
cellname create cg_stage
load cg_stage

# sizes from cells/cg_stage.sp
set m1_width 80
set m1_fingers 40
set c1_side 45
set r1_w 0.5
set r1_l 38
set s1n_width 4
set s1n_fingers 2
set s1p_width 16
set s1p_fingers 4
set l 0.13

proc place {instance x y} {
    units microns
    select cell $instance
    move to $x $y
    return [bounds $instance]
}

# metal3 strap over every other contact column, from x1 to x2
proc strap {xs parity y1 y2 x1 x2} {
    set column 0
    foreach x $xs {
        if {$column % 2 == $parity} {
            via_stack 2 3 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
        }
        incr column
    }
    rect metal3 $x1 $y1 $x2 $y2
}

# metal2 gate strap of conn_gates 1, at the top or bottom of the fingers
proc gate_strap {instance fingers side} {
    lassign [contact_columns $instance $fingers] xs y
    set gate_y [lindex [center $instance G] 1]
    if {$side eq "bottom"} {
        set gate_y [expr {2 * $y - $gate_y}]
    }
    return [list [lindex $xs 0] [lindex $xs end] $gate_y]
}

# guard ring tied on metal1 from its lower right corner east to a via stack at x
proc tie_east {instance x top} {
    lassign [bounds $instance] x1 y1 x2 y2
    set ring_x [expr {$x2 - 0.46}]
    set ring_y [expr {$y1 + 0.46}]
    rect metal1 [expr {$ring_x - 0.08}] [expr {$ring_y - 0.15}] $x [expr {$ring_y + 0.15}]
    via_stack 1 $top [expr {$x - 0.3}] [expr {$ring_y - 0.3}] [expr {$x + 0.3}] [expr {$ring_y + 0.3}]
}

# devices
# The generator limits cap_cmim sides to 30 um. The deck allows 5625 um2 a device (MIM.g), so the limit is raised.
magic::gencell sg13g2::cap_cmim XC1 w $c1_side l $c1_side wmax 75 lmax 75
# XM1 takes short diffusion contacts, no generator vias and gate contacts on top only, and its drains
# are reached by metal1 stubs under the fingers: full columns and two interleaved straps put 25 fF
# between drain and source.
magic::gencell sg13g2::sg13_lv_nmos XM1 w [expr {$m1_width / $m1_fingers}] l $l nf $m1_fingers guard 1 conn_gates 1 \
    viasrc 0 viadrn 0 viagate 0 diffcov 30 topc 1 botc 0 set_y_to_guard 1.6
magic::gencell sg13g2::rppd XR1 w $r1_w l $r1_l bar 0
magic::gencell sg13g2::sg13_lv_nmos XS1N w [expr {$s1n_width / $s1n_fingers}] l $l nf $s1n_fingers guard 1 conn_gates 1
magic::gencell sg13g2::sg13_lv_pmos XS1P w [expr {$s1p_width / $s1p_fingers}] l $l nf $s1p_fingers guard 1 conn_gates 1
select cell XR1
rotate 90

# floorplan
# Rows from the south: the pins, the switches, XR1 lying down, XM1, then XC1.
# The gate runs down a metal4 trunk in the west lane, bias and vss down two in the east lane.
set gap 1.5
set west 3.8
set gate_x 2.6
set vdd_x [expr {$west + 1.2}]
set jog_y 2.4
set row_y 3.5

lassign [bounds XS1P] x1 y1 x2 y2
set s1p_height [expr {$y2 - $y1}]
set s1p_x1 [expr {$vdd_x + 2.5}]
lassign [bounds XS1N] x1 y1 x2 y2
set s1n_height [expr {$y2 - $y1}]
set row_height [expr {max($s1p_height, $s1n_height)}]
set switch_y [expr {$row_y + $row_height / 2.0}]
lassign [place XS1P $s1p_x1 [expr {$switch_y - $s1p_height / 2.0}]] x1 y1 x2 y2
lassign [place XS1N [expr {$x2 + 2.0}] [expr {$switch_y - $s1n_height / 2.0}]] s1n_x1 y1 s1n_x2 y2

lassign [bounds XR1] x1 y1 x2 y2
set r1_span [expr {$x2 - $x1}]
lassign [place XR1 $west [expr {$row_y + $row_height + $gap}]] x1 y1 r1_x2 r1_y2
lassign [bounds XM1] x1 y1 x2 y2
set m1_span [expr {$x2 - $x1}]

set east [expr {max($r1_x2, $west + $m1_span, $s1n_x2 + 8.0)}]
lassign [bounds XC1] x1 y1 x2 y2
set c1_span [expr {$x2 - $x1}]
set width [expr {max($east + 4.3, $c1_span)}]
set vss_x [expr {$width - 1.5}]
set bias_x [expr {$vss_x - 1.8}]
set bias_pin_x [expr {$vss_x - 4.1}]

lassign [place XM1 [expr {$bias_x - 1.0 - $m1_span}] [expr {$r1_y2 + $gap}]] m1_x1 m1_y1 m1_x2 m1_y2
lassign [place XC1 [expr {($width - $c1_span) / 2.0}] [expr {$m1_y2 + 3.2}]] c1_x1 c1_y1 c1_x2 c1_y2
set height $c1_y2

# source, a metal2 strap on the contact row west to the pin
lassign [contact_columns XM1 $m1_fingers] xs m1_y
set column 0
foreach x $xs {
    if {$column % 2 == 0} {
        via_stack 1 2 [expr {$x - 0.1}] [expr {$m1_y - 0.1}] [expr {$x + 0.1}] [expr {$m1_y + 0.1}]
    }
    incr column
}
set source_y [expr {$m1_y + 0.15}]
rect metal2 0 [expr {$m1_y - 0.145}] [expr {[lindex $xs end] + 0.15}] [expr {$m1_y + 0.445}]
rect metal2 0 [expr {$source_y - 0.3}] [lindex $xs 0] [expr {$source_y + 0.3}]
pin source metal2 0 [expr {$source_y - 0.5}] 1.5 [expr {$source_y + 0.5}]

# drain, metal1 stubs down from every other column to a metal3 strap under the fingers, east to the pin
set drain_y [expr {$m1_y - 1.45}]
set column 0
foreach x $xs {
    if {$column % 2 == 1} {
        rect metal1 [expr {$x - 0.13}] [expr {$drain_y - 0.15}] [expr {$x + 0.13}] $m1_y
        via_stack 1 3 [expr {$x - 0.1}] [expr {$drain_y - 0.1}] [expr {$x + 0.1}] [expr {$drain_y + 0.1}]
        rect metal2 [expr {$x - 0.2}] [expr {$drain_y - 0.2}] [expr {$x + 0.2}] [expr {$drain_y + 0.2}]
    }
    incr column
}
set drain_y [expr {$drain_y - 0.2}]
rect metal3 [expr {[lindex $xs 1] - 0.15}] [expr {$drain_y - 0.5}] $width [expr {$drain_y + 0.35}]
via_stack 2 3 [expr {$width - 1.3}] [expr {$drain_y - 0.4}] [expr {$width - 0.2}] [expr {$drain_y + 0.3}]
pin drain metal2 [expr {$width - 1.5}] [expr {$drain_y - 0.5}] $width [expr {$drain_y + 0.5}]

# gate, the east end of the gate row up to the top plate of XC1
lassign [gate_strap XM1 $m1_fingers top] x1 x2 y
set x [expr {$x2 - 0.3}]
via_stack 1 4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
foreach level {2 3} {
    rect metal$level [expr {$x - 0.3}] [expr {$y - 0.145}] [expr {$x + 0.3}] [expr {$y + 0.145}]
}
set top_y [expr {$m1_y2 + 1.2}]
wire metal4 0.6 $x $y $x $top_y
via_stack 4 6 [expr {$x - 0.4}] [expr {$top_y - 0.4}] [expr {$x + 0.4}] [expr {$top_y + 0.4}]
rect metal6 [expr {$x - 1.0}] [expr {$top_y - 1.0}] [expr {$x + 1.0}] [expr {$c1_y1 + 2.0}]

# west gate trunk to the top plate of XC1 and the head of XR1
set pad_y [expr {$c1_y1 - 1.6}]
set plate_x [expr {$c1_x1 + 2.2}]
rect metal6 [expr {$plate_x - 1.32}] [expr {$pad_y - 1.32}] [expr {$plate_x + 1.32}] [expr {$c1_y1 + 2}]
via_stack 4 6 [expr {$plate_x - 1}] [expr {$pad_y - 1}] [expr {$plate_x + 1}] [expr {$pad_y + 1}]
wire metal4 0.8 $gate_x $pad_y $plate_x $pad_y

set heads [lsort -real -index 0 [list [center XR1 R1] [center XR1 R2]]]
lassign [lindex $heads 0] head_x head_y
wire metal2 0.4 $gate_x $head_y $head_x $head_y
via_stack 2 4 [expr {$gate_x - 0.3}] [expr {$head_y - 0.3}] [expr {$gate_x + 0.3}] [expr {$head_y + 0.3}]

# switches, gate strap below and bias strap above the centre line
lassign [contact_columns XS1P $s1p_fingers] p_xs y
lassign [contact_columns XS1N $s1n_fingers] n_xs y
set switch_gate_y1 [expr {$switch_y - 0.75}]
set switch_gate_y2 [expr {$switch_y - 0.15}]
set switch_bias_y1 [expr {$switch_y + 0.15}]
set switch_bias_y2 [expr {$switch_y + 0.75}]
strap $p_xs 0 $switch_gate_y1 $switch_gate_y2 [expr {$gate_x - 0.4}] [lindex $n_xs end]
strap $n_xs 0 $switch_gate_y1 $switch_gate_y2 [lindex $n_xs 0] [expr {[lindex $n_xs end] + 0.1}]
strap $p_xs 1 $switch_bias_y1 $switch_bias_y2 [expr {[lindex $p_xs 1] - 0.1}] [expr {$bias_x + 0.4}]
strap $n_xs 1 $switch_bias_y1 $switch_bias_y2 [expr {[lindex $n_xs 1] - 0.1}] [expr {$bias_x + 0.4}]
via_stack 3 4 [expr {$gate_x - 0.3}] $switch_gate_y1 [expr {$gate_x + 0.3}] $switch_gate_y2
wire metal4 0.8 $gate_x $switch_y $gate_x $pad_y

# bias
lassign [lindex $heads 1] head_x head_y
wire metal2 0.4 $head_x $head_y $bias_x $head_y
via_stack 2 4 [expr {$bias_x - 0.3}] [expr {$head_y - 0.3}] [expr {$bias_x + 0.3}] [expr {$head_y + 0.3}]
via_stack 3 4 [expr {$bias_x - 0.3}] $switch_bias_y1 [expr {$bias_x + 0.3}] $switch_bias_y2
via_stack 3 4 [expr {$bias_x - 0.3}] [expr {$jog_y - 0.3}] [expr {$bias_x + 0.3}] [expr {$jog_y + 0.3}]
wire metal4 0.8 $bias_x $jog_y $bias_x $head_y
wire metal3 0.6 $bias_pin_x $jog_y $bias_x $jog_y
via_stack 2 3 [expr {$bias_pin_x - 0.3}] [expr {$jog_y - 0.3}] [expr {$bias_pin_x + 0.3}] [expr {$jog_y + 0.3}]
rect metal2 [expr {$bias_pin_x - 0.5}] 0 [expr {$bias_pin_x + 0.5}] [expr {$jog_y + 0.3}]
pin bias metal2 [expr {$bias_pin_x - 0.5}] 0 [expr {$bias_pin_x + 0.5}] 1.5

# fast and fast_b from the lower gate straps
foreach {name instance fingers} [list fast XS1N $s1n_fingers fast_b XS1P $s1p_fingers] {
    lassign [gate_strap $instance $fingers bottom] x1 x2 y
    set x [expr {($x1 + $x2) / 2.0}]
    rect metal2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $y
    pin $name metal2 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1.5
}

# vdd, the ring of XS1P
lassign [bounds XS1P] x1 y1 x2 y2
rect metal1 [expr {$vdd_x - 0.3}] [expr {$switch_y - 0.3}] [expr {$x1 + 0.54}] [expr {$switch_y + 0.3}]
via_stack 1 2 [expr {$vdd_x - 0.3}] [expr {$switch_y - 0.3}] [expr {$vdd_x + 0.3}] [expr {$switch_y + 0.3}]
wire metal2 1.0 $vdd_x 0.5 $vdd_x $switch_y
pin vdd metal2 [expr {$vdd_x - 1.5}] 0 [expr {$vdd_x + 1.5}] 1.5

# vss, rings and the bottom plate of XC1
foreach instance {XS1N XR1 XM1} {
    tie_east $instance $vss_x 4
}
set plate_x [expr {$c1_x2 - 1.1}]
rect metal5 [expr {$plate_x - 0.5}] [expr {$pad_y - 0.5}] [expr {$plate_x + 0.5}] [expr {$c1_y1 + 0.3}]
via_stack 4 5 [expr {$plate_x - 0.4}] [expr {$pad_y - 0.4}] [expr {$plate_x + 0.4}] [expr {$pad_y + 0.4}]
wire metal4 0.8 $vss_x $pad_y $plate_x $pad_y
wire metal4 0.8 $vss_x 0.75 $vss_x $pad_y
via_stack 2 4 [expr {$vss_x - 1.2}] 0.2 [expr {$vss_x + 1.2}] 1.3
pin vss metal2 [expr {$vss_x - 1.5}] 0 [expr {$vss_x + 1.5}] 1.5

select clear
units microns
box values 0 0 0 0
puts "cg_stage: [format %.2f $width] x [format %.2f $height] um"
writeall force
gds write cg_stage_raw.gds
quit -noprompt
