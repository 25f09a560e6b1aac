# Procedures shared by term_gate and term_drain, which each script sources after setting cell

source [file join [file dirname [info script]] draw.tcl]

drc off
file delete -force $cell.mag {*}[glob -nocomplain ${cell}_*.mag]
load $cell -silent
box values 0 0 0 0

# Generated subcells are named after the cell, since the other leaves write to the same folder.
proc device {name generator args} {
    cellname rename [magic::gencell_makecell $generator {*}$args] $name
    return $name
}

proc place {name x y} {
    box values 0 0 0 0
    getcell $name child 0 0 parent ${x}um ${y}um
    select clear
}

# Termination rail, Metal2 and Metal3 stitched
proc rail {x1 y1 x2 y2} {
    rect m2 $x1 $y1 $x2 $y2
    rect m3 $x1 $y1 $x2 $y2
    rect via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# Replica end, from Metal1 up to its Metal3 rail
proc island {x half y1 y2} {
    rect m2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    foreach layer {via1 via2} {
        rect $layer [expr {$x - $half + 0.06}] [expr {$y1 + 0.1}] [expr {$x + $half - 0.06}] [expr {$y2 - 0.1}]
    }
}

proc span {pair} {
    return [expr {[lindex $pair 1] - [lindex $pair 0]}]
}

# Row order: dummies at the ends, replica spread over the row
proc row_order {units replica} {
    set slots [expr {$units + $replica}]
    set order [lrepeat $slots T]
    for {set k 0} {$k < $replica} {incr k} {
        lset order [expr {int(($k + 0.5) * $slots / $replica)}] R
    }
    return [list D {*}$order D]
}
