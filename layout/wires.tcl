# straight wires, vias, pins and placement in microns, shared by the layout scripts

proc um_box {x1 y1 x2 y2} {
    units microns
    box values $x1 $y1 $x2 $y2
}

proc rect {layer x1 y1 x2 y2} {
    um_box $x1 $y1 $x2 $y2
    paint $layer
}

# a wire of width w between two points on one axis
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]
    } elseif {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
    } else {
        error "wire: ($x1 $y1) to ($x2 $y2) is not straight"
    }
}

# vias from metal 'low' up to metal 'high' (1 to 7, 6 and 7 being TopMetal1 and 2) over a box.
# The kit's via procedures read the box in internal units.
proc via_stack {low high x1 y1 x2 y2} {
    for {set level $low} {$level < $high} {incr level} {
        um_box $x1 $y1 $x2 $y2
        units internal
        sg13g2::via${level}_draw
        units microns
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    um_box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# the corners of a terminal label inside an instance, in microns
proc terminal {instance label} {
    units microns
    box values 0 0 0 0
    if {[catch {goto $instance/$label}]} {
        error "terminal: no label $label in $instance"
    }
    set found [box values]
    if {$found eq "0 0 0 0"} {
        error "terminal: no label $label in $instance"
    }
    return $found
}

# placement and terminals of generated cells

proc bounds {instance} {
    units microns
    select cell $instance
    return [box values]
}

# the lower-left corner of an instance to x y
proc move_to {instance x y} {
    select cell $instance
    lassign [box values] x1 y1
    move e [expr {$x - $x1}]
    move n [expr {$y - $y1}]
    select clear
}

proc center {instance label} {
    lassign [terminal $instance $label] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc center_x {instance label} {
    return [lindex [center $instance $label] 0]
}

proc center_y {instance label} {
    return [lindex [center $instance $label] 1]
}

# The generator labels no contact column after the last gate, so columns are found from the pitch.
proc contact_columns {instance fingers} {
    if {$fingers == 1} {
        lassign [center $instance D] first y
        set pitch [expr {[lindex [center $instance S] 0] - $first}]
    } else {
        lassign [center $instance D0] first y
        set pitch [expr {[lindex [center $instance S1] 0] - $first}]
    }
    set xs {}
    for {set column 0} {$column <= $fingers} {incr column} {
        lappend xs [expr {$first + $column * $pitch}]
    }
    return [list $xs $y]
}

# The generator contacts every source and drain over the whole finger, so neighbouring Metal1
# stripes face each other along all of it. Cut the contacts back inside the device cell to a
# window for even columns and another for odd ones, given as offsets from the finger centre,
# so that the two never face. The contact labels go too, and top is loaded again.
proc split_contacts {top instance fingers finger_w even odd} {
    load [instance list celldef $instance]
    units microns
    box values 0 0 0 0
    goto D0
    lassign [box values] x0 y0
    box values 0 0 0 0
    goto S1
    set pitch [expr {[lindex [box values] 0] - $x0}]
    set half [expr {$finger_w / 2.0 - 0.07}]
    for {set column 0} {$column <= $fingers} {incr column} {
        set x [expr {$x0 + $column * $pitch}]
        if {$column % 2 == 0} {
            lassign $even low high
        } else {
            lassign $odd low high
        }
        foreach {y1 y2} [list [expr {-$half}] $low $high $half] {
            if {$y2 - $y1 < 0.001} {
                continue
            }
            box values [expr {$x - 0.08}] [expr {$y0 + $y1}] [expr {$x + 0.08}] [expr {$y0 + $y2}]
            erase ndiffc
            paint ndiff
            box values [expr {$x - 0.13}] [expr {$y0 + $y1}] [expr {$x + 0.13}] [expr {$y0 + $y2}]
            erase metal1
        }
    }
    box values [expr {$x0 - 0.1}] [expr {$y0 - 0.01}] [expr {$x0 + $fingers * $pitch + 0.1}] [expr {$y0 + 0.01}]
    erase labels
    load $top
}
