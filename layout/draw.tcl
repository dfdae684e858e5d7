# DRAWING PRIMITIVES
# On the 5 nm grid, in um, shared by every leaf script and the top level

proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    paint $layer
}

proc cut {layer x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16 via4 0.59} $layer]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc bounds {name} {
    select cell $name
    return [box values]
}

proc enclose {boxes} {
    lassign [lindex $boxes 0] x0 y0 x1 y1
    foreach box $boxes {
        lassign $box left bottom right top
        set x0 [expr {min($x0, $left)}]
        set y0 [expr {min($y0, $bottom)}]
        set x1 [expr {max($x1, $right)}]
        set y1 [expr {max($y1, $top)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

proc put {name xc yc} {
    lassign [bounds $name] x0 y0 x1 y1
    move [grid [expr {$xc - ($x0 + $x1) / 2}]] [grid [expr {$yc - ($y0 + $y1) / 2}]]
}
