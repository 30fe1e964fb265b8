# straight wires, vias and pins in microns, shared by the layout scripts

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
