source ../../../layout/wires.tcl

# block layouts, read with their EXTBlock mend
gds readonly true
foreach block {bias cg_stage reuse_stage cs_stage follower} {
    gds read ../$block.gds
}

cellname create oshra_core
load oshra_core
box values 0 0 0 0

set margin 24.0
set bottom 2.0
set rf_gap 30.0
set gap 12.0
set track_pitch 2.5
set track_width 1.0
set rail_width 6.0
set pad 8.0
set decap_side 57.7
set decap_pitch 62.0
set decap_columns 4
set decap_rows 3

proc place {block use x y} {
    box values 0 0 0 0
    getcell $block
    identify $use
    move_to $use $x $y
}

proc centre {use label} {
    lassign [terminal $use $label] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# a TopMetal2 pad over a stack from Metal2, centred on x y
proc rf_pad {name x y} {
    global pad
    set half [expr {$pad / 2.0}]
    via_stack 2 7 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    pin $name m7 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# a TopMetal2 pin over a stack from metal 'low', for the pins that carry no rf
proc top_pad {name low x y side} {
    set half [expr {$side / 2.0}]
    via_stack $low 7 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    pin $name m7 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# placement: bias and decoupling below, the rf row above a routing channel
set channel_tracks {vss vdd fast_b fast cg_bias reuse_bias cs_bias tail_bias well pd}
# the bias block sits at the top of the band, so that its lines to the channel are short
place bias xbias $margin $bottom
lassign [bounds xbias] bias_x1 bias_y1 bias_x2 bias_y2
set band_top [expr {max($bias_y2, $bottom + $decap_rows * $decap_pitch)}]
move_to xbias $margin [expr {$band_top - ($bias_y2 - $bias_y1)}]
lassign [bounds xbias] bias_x1 bias_y1 bias_x2 bias_y2
set decap_x [expr {$bias_x2 + 10.0}]

set channel_bottom [expr {$band_top + 8.0}]
set track_y {}
set y [expr {$channel_bottom + $rail_width}]
foreach net [lreverse $channel_tracks] {
    if {$net in {vdd vss}} {
        set y [expr {$y + $rail_width / 2.0 + 1.5}]
        dict set track_y $net $y
        set y [expr {$y + $rail_width / 2.0 + 1.5}]
    } else {
        dict set track_y $net $y
        set y [expr {$y + $track_pitch}]
    }
}
set rf_y [expr {$y + 6.0}]

place cg_stage xcg $margin $rf_y
lassign [bounds xcg] - - cg_x2
place reuse_stage xreuse [expr {$cg_x2 + $rf_gap}] $rf_y
lassign [bounds xreuse] - - reuse_x2
place cs_stage xcs [expr {$reuse_x2 + $gap}] $rf_y
lassign [bounds xcs] - - cs_x2 cs_y2
place follower xfollower [expr {$cs_x2 + $gap}] $rf_y
lassign [bounds xfollower] - - follower_x2
set core_x2 [expr {max($follower_x2, $decap_x + $decap_columns * $decap_pitch) + $margin}]

# channel: drops on Metal2 from the rf row, rises on Metal4 from the bias block, tracks on Metal3
set drops {
    xcg {bias cg_bias fast fast fast_b fast_b vdd vdd vss vss}
    xreuse {bias reuse_bias well well fast fast fast_b fast_b vdd vdd vss vss}
    xcs {bias cs_bias vss vss vdd vdd}
    xfollower {tail tail_bias pd pd fast_b fast_b vdd vdd vss vss}
}
set rises {cg cg_bias reuse reuse_bias cs cs_bias tail tail_bias well well fast fast fast_b fast_b vdd vdd vss vss}
set span {}

proc reach {net x} {
    global span
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] low high
        dict set span $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set span $net [list $x $x]
    }
}

dict for {use pins} $drops {
    foreach {label net} $pins {
        lassign [centre $use $label] x y width
        set ty [dict get $track_y $net]
        wire m2 $width $x $y $x $ty
        set half [expr {$width / 2.0}]
        via_stack 2 3 [expr {$x - $half}] [expr {$ty - 0.5}] [expr {$x + $half}] [expr {$ty + 0.5}]
        reach $net $x
    }
}

foreach {label net} $rises {
    lassign [centre xbias $label] x y width
    set stub [expr {$bias_y2 + 2.0}]
    set ty [dict get $track_y $net]
    set half [expr {$width / 2.0}]
    wire m2 $width $x $y $x $stub
    via_stack 2 4 [expr {$x - $half}] [expr {$stub - 0.5}] [expr {$x + $half}] [expr {$stub + 0.5}]
    wire m4 $width $x $stub $x $ty
    via_stack 3 4 [expr {$x - $half}] [expr {$ty - 0.5}] [expr {$x + $half}] [expr {$ty + 0.5}]
    reach $net $x
}

# pd and charge enter on the west edge, and pd climbs to its track on Metal4
set pd_x [expr {$margin - 10.0}]
lassign [centre xbias pd] x y - height
wire m2 $height [expr {$height / 2.0}] $y $x $y
via_stack 2 4 [expr {$pd_x - 0.5}] [expr {$y - 0.5}] [expr {$pd_x + 0.5}] [expr {$y + 0.5}]
wire m4 1.0 $pd_x $y $pd_x [dict get $track_y pd]
via_stack 3 4 [expr {$pd_x - 0.5}] [expr {[dict get $track_y pd] - 0.5}] [expr {$pd_x + 0.5}] [expr {[dict get $track_y pd] + 0.5}]
reach pd $pd_x
set pd_y $y
lassign [centre xbias charge] x y - height
wire m2 $height [expr {$height / 2.0}] $y $x $y
set charge_y $y
# their TopMetal2 pins sit on the west edge, pd above its line and charge below its own
set pad_x 3.5
set pd_pad_y [expr {max($pd_y, $charge_y) + 6.0}]
set charge_pad_y [expr {min($pd_y, $charge_y) - 6.0}]
wire m2 1.0 $pad_x $pd_y $pad_x $pd_pad_y
top_pad pd 2 $pad_x $pd_pad_y 6.0
wire m2 1.0 $pad_x $charge_y $pad_x $charge_pad_y
top_pad charge 2 $pad_x $charge_pad_y 6.0

# supply decoupling, 12 cap_cmim, top plates on vdd and bottom plates on vss
for {set row 0} {$row < $decap_rows} {incr row} {
    for {set column 0} {$column < $decap_columns} {incr column} {
        box values 0 0 0 0
        magic::gencell sg13g2::cap_cmim decap_${row}_$column w $decap_side l $decap_side wmax 75 lmax 75
        set x [expr {$decap_x + $column * $decap_pitch}]
        set y [expr {$bottom + $row * $decap_pitch}]
        move_to decap_${row}_$column $x $y
    }
}
for {set column 0} {$column < $decap_columns} {incr column} {
    lassign [bounds decap_0_$column] x1 y1 x2 y2
    set vss_x [expr {$x1 + 4.0}]
    set vdd_x [expr {$x2 - 4.0}]
    set vss_y [dict get $track_y vss]
    set vdd_y [dict get $track_y vdd]
    wire m5 4.0 $vss_x [expr {$y1 + 2.0}] $vss_x $vss_y
    via_stack 3 5 [expr {$vss_x - 2.0}] [expr {$vss_y - 2.0}] [expr {$vss_x + 2.0}] [expr {$vss_y + 2.0}]
    wire m6 4.0 $vdd_x [expr {$y1 + 8.0}] $vdd_x $vdd_y
    via_stack 3 6 [expr {$vdd_x - 2.0}] [expr {$vdd_y - 2.0}] [expr {$vdd_x + 2.0}] [expr {$vdd_y + 2.0}]
    reach vss $vss_x
    reach vdd $vdd_x
}

# tracks and rails, with the supply ports on the west edge
dict for {net ends} $span {
    lassign $ends low high
    set ty [dict get $track_y $net]
    if {$net in {vdd vss}} {
        wire m3 $rail_width [expr {$rail_width / 2.0}] $ty [expr {$high + 3.0}] $ty
        top_pad $net 3 [expr {$rail_width / 2.0}] $ty $rail_width
    } else {
        wire m3 $track_width [expr {$low - 1.0}] $ty [expr {$high + 1.0}] $ty
        um_box [expr {$low - 0.5}] [expr {$ty - 0.5}] [expr {$low + 0.5}] [expr {$ty + 0.5}]
        label $net c m3
    }
}

# rf path: inductor ports on TopMetal2, stage to stage on Metal2
lassign [centre xcg source] x y - height
wire m2 $height [expr {$margin / 2.0}] $y $x $y
rf_pad rfin [expr {$margin / 2.0}] $y

lassign [centre xcg drain] x y - height
set pad_x [expr {$cg_x2 + $pad / 2.0 + 3.0}]
wire m2 $height $x $y $pad_x $y
rf_pad cg_drain $pad_x $y

# XCd above the cg_drain pad, top plate down to the pad on TopMetal1, bottom plate east and
# down the gap to the vdd rail on Metal5
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim xcd w 7.3 l 7.3
lassign [bounds xcd] x1 y1 x2 y2
move_to xcd [expr {$pad_x - ($x2 - $x1) / 2.0}] [expr {$y + $pad / 2.0 + 2.0}]
lassign [centre xcd C1] plate_x plate_y
wire m6 2.0 $pad_x $y $pad_x $plate_y
lassign [centre xcd C2] plate_x plate_y
set cd_x [expr {$pad_x + $pad / 2.0 + 2.5}]
set vdd_y [dict get $track_y vdd]
wire m5 1.5 $plate_x $plate_y $cd_x $plate_y
wire m5 1.5 $cd_x $plate_y $cd_x $vdd_y
via_stack 3 5 [expr {$cd_x - 0.75}] [expr {$vdd_y - 0.75}] [expr {$cd_x + 0.75}] [expr {$vdd_y + 0.75}]
puts "xcd [bounds xcd] top [centre xcd C1] bottom [centre xcd C2]"

lassign [centre xreuse in] x y - height
lassign [bounds xreuse] reuse_x1
set pad_x [expr {$reuse_x1 - $pad / 2.0 - 3.0}]
wire m2 $height $pad_x $y $x $y
rf_pad reuse_in $pad_x $y

proc jog {net from_use from_label to_use to_label} {
    lassign [centre $from_use $from_label] x1 y1 - h1
    lassign [centre $to_use $to_label] x2 y2 - h2
    set width [expr {min($h1, $h2)}]
    set middle [expr {($x1 + $x2) / 2.0}]
    wire m2 $width $x1 $y1 $middle $y1
    wire m2 $width $middle $y1 $middle $y2
    wire m2 $width $middle $y2 $x2 $y2
    um_box [expr {$middle - 0.25}] [expr {$y1 - 0.25}] [expr {$middle + 0.25}] [expr {$y1 + 0.25}]
    label $net c m2
}
jog reuse_out xreuse out xcs in
jog cs_out xcs out xfollower in
jog lg xreuse lg xcs lg

# the peak pad keeps its place over the drain of M3, east of the low-gain shunt
lassign [centre xcs peak] x y width height
set pad_y [expr {$y + $height / 2.0 + $pad / 2.0 + 3.0}]
wire m2 $width $x $y $x $pad_y
rf_pad peak $x $pad_y

lassign [centre xcs low_gain] x y width
set pad_y [expr {$cs_y2 + $pad / 2.0 + 3.0}]
wire m2 $width $x $y $x $pad_y
rf_pad low_gain $x $pad_y

lassign [centre xfollower out] x y - height
set pad_x [expr {$core_x2 - $margin / 2.0}]
wire m2 $height $x $y $pad_x $y
rf_pad rfout $pad_x $y

select top cell
puts "core [box values]"
save oshra_core
gds write oshra_core_raw.gds
# the abstract for placement: pins on TopMetal2, the rest of the block under obstructions
lef write oshra_core.lef -hide
quit -noprompt
