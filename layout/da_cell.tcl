# da_cell: M1 under M2 with node A between them, the VCAS capacitor over both

drc off

# Start clean, since load reads back the cell of the last run
file delete -force da_cell.mag {*}[glob -nocomplain da_cell_*.mag]
load da_cell -silent

source [file join [file dirname [info script]] draw.tcl]

# Generated subcells take the cell's own names: the other drawn leaves write to the same folder
proc place {instance generator x y args} {
    box values 0 0 0 0
    magic::gencell $generator $instance {*}$args
    cellname rename [instance list celldef $instance] da_cell_$instance
    select cell $instance
    move to ${x}um ${y}um
    select clear
}

# Metal1 rungs from a gate run to a gate ring's side bar, clear of the guard contacts at mid height.
# A wide tab joined to the ring would need 0.22 um to the first stripe (M1.e), so the rungs are narrow.
proc rungs {x_run x_ring y_bottom y_top} {
    set middle [expr {($y_bottom + $y_top) / 2.0}]
    for {set y $y_bottom} {$y < $y_top - 0.1} {set y [expr {$y + 1.0}]} {
        if {abs($y + 0.08 - $middle) > 0.9} {
            rect m1 [expr {min($x_run, $x_ring)}] $y [expr {max($x_run, $x_ring)}] [expr {$y + 0.16}]
        }
    }
}

# Contacts of every second stripe, kept only from y_from to y_to (device coordinates).
# Full-length stripes 0.25 um apart put about 0.15 fF/um between node A and its neighbours. Node A's stripes
# are therefore contacted only at the ends facing the other array, and M2's drain stripes only at the far end.
# M1's sources stay contacted along their length, since resistance there would degenerate the input device.
proc contacts {instance first y_from y_to} {
    global nf pitch width height
    load da_cell_$instance
    for {set k $first} {$k <= $nf} {incr k 2} {
        set left [expr {1.08 + $k * $pitch - $width / 2.0}]
        set right [expr {$left + 0.3}]
        foreach {bottom top} [list 1.12 $y_from $y_to 10.98] {
            if {$top - $bottom > 0.01} {
                set bottom [expr {$bottom - $height / 2.0}]
                set top [expr {$top - $height / 2.0}]
                box values ${left}um ${bottom}um ${right}um ${top}um
                erase ndiffc
                erase m1
                paint ndiff
            }
        }
    }
    load da_cell
}

# Generated array, from the lower left of its bounding box
set nf 35
set pitch 0.51
set width 20.31
set height 12.1
set stripe_x 1.13        ;# first source/drain Metal2 stripe
set stripe_bottom 1.08
set stripe_top 11.02
set ring_left 0.82       ;# centre lines of the gate ring's side bars
set ring_right 19.49
set ring_bottom 0.78
set ring_top 11.32
set guard_left 0.38      ;# ends of the guard ring's top and bottom Metal1
set guard_right 19.93
set step 11.18           ;# M2 one guard bar higher, so the two rings share it

# Contacted spans of the shortened stripes
set a_lower 9.2          ;# M1 drain (node A), top end
set a_upper 7.0          ;# M2 source (node A), bottom end
set d_lower 8.0          ;# M2 drain, top end

# Floorplan
set top 60.0
set plate_bottom 5.5     ;# Metal5 bottom plate of the 50 um MIM, 51.2 um square
set plate [expr {$plate_bottom + 51.2}]
set rail 3.0
set x0 3.0
set y2 [expr {$top - $rail - 0.4 - $stripe_top}]
set y0 [expr {$y2 - $step}]
set run 0.6
set left_run [expr {$x0 + $guard_left - 0.24}]
set right_run [expr {$x0 + $guard_right + 0.24}]

# Devices; M1's drain vias take 15% of the stripe, so its short contacts still hold them
set device {w 10 l 0.13 nf 35 m 1 gate_ring 1 viagate 0 guard 1 full_metal 0 rlcov 5 doports 0}
place m1 sg13g2::sg13_lv_nmos $x0 $y0 {*}$device viagb 100 viadrn -15 viasrc +25
place m2 sg13g2::sg13_lv_nmos $x0 $y2 {*}$device viagb 0 viadrn +25 viasrc -25
place c1 sg13g2::cap_cmim 0 $plate_bottom w 50 l 50 wmax 75 lmax 75 doports 0
contacts m1 0 $a_lower 10.98
contacts m2 0 1.12 $a_upper
contacts m2 1 $d_lower 10.98

# Source and drain stripes
for {set k 0} {$k <= $nf} {incr k} {
    set left [expr {$x0 + $stripe_x + $k * $pitch}]
    set right [expr {$left + 0.2}]
    if {$k % 2 == 0} {
        rect m2 $left [expr {$y0 + $stripe_top - 0.1}] $right [expr {$y2 + $stripe_bottom + 0.1}]
    } else {
        rect m2 $left [expr {$y0 + 0.5}] $right [expr {$y0 + $stripe_bottom + 0.1}]
        rect m2 $left [expr {$y2 + $stripe_top - 0.1}] $right [expr {$y2 + $stripe_top + 0.5}]
    }
}

# Node A bar
rect m2 [expr {$x0 + $stripe_x}] [expr {$y0 + $stripe_top + 0.24}] \
    [expr {$x0 + $stripe_x + $nf * $pitch + 0.2}] [expr {$y2 + $stripe_bottom - 0.24}]

# VSS rail, down to the guard ring and up to the bottom plate
set vss_bottom [expr {$y0 - $rail}]
rect m2 $x0 $vss_bottom [expr {$x0 + $width}] [expr {$y0 + 0.6}]
foreach layer {via2 via3 via4} {
    rect $layer [expr {$x0 + 1.0}] [expr {$vss_bottom + 0.3}] [expr {$x0 + $width - 1.0}] [expr {$y0 - 0.3}]
}

# Drain rail
rect m2 [expr {$x0 + 1.0}] [expr {$top - $rail}] [expr {$x0 + $width}] $top

# Gate runs, joined below the VSS rail, and the feed to the bottom edge
set gate_bar [expr {$vss_bottom - 0.4 - $run}]
set feed [expr {$x0 + $width / 2.0}]
rect m1 [expr {$left_run - $run}] $gate_bar $left_run [expr {$y0 + $ring_top}]
rect m1 $right_run $gate_bar [expr {$right_run + $run}] [expr {$y0 + $ring_top}]
rungs $left_run [expr {$x0 + $ring_left}] [expr {$y0 + $ring_bottom + 0.4}] [expr {$y0 + $ring_top - 0.4}]
rungs $right_run [expr {$x0 + $ring_right}] [expr {$y0 + $ring_bottom + 0.4}] [expr {$y0 + $ring_top - 0.4}]
rect m1 [expr {$left_run - $run}] $gate_bar [expr {$right_run + $run}] [expr {$gate_bar + $run}]
rect m1 [expr {$feed - $run / 2.0}] 0 [expr {$feed + $run / 2.0}] $gate_bar
rect m1 [expr {$feed - 1.0}] 0 [expr {$feed + 1.0}] 1.2
rect m2 [expr {$feed - 1.0}] 0 [expr {$feed + 1.0}] 1.2
rect via1 [expr {$feed - 0.8}] 0.2 [expr {$feed + 0.8}] 1.0

# Cascode gate run, up to the via stack above the bottom plate
set island [expr {$plate + 0.7}]
rect m1 [expr {$left_run - $run}] [expr {$y2 + $ring_bottom}] $left_run [expr {$top - 0.2}]
rungs $left_run [expr {$x0 + $ring_left}] [expr {$y2 + $ring_bottom + 0.4}] [expr {$y2 + $ring_top - 0.4}]
foreach layer {m1 m2 m5} {
    rect $layer 0.4 $island $left_run [expr {$top - 0.2}]
}
foreach layer {via1 via2 via3 via4} {
    rect $layer 0.7 [expr {$island + 0.3}] [expr {$left_run - 0.3}] [expr {$top - 0.5}]
}

# Top plate tab and TopVia1
rect m6 0.8 [expr {$plate - 1.2}] 2.6 [expr {$top - 0.2}]
rect via5 1.2 [expr {$island + 0.6}] 2.2 [expr {$island + 1.7}]

# Ports, in the schematic's order
pin g 1 m2 [expr {$feed - 1.0}] 0 [expr {$feed + 1.0}] 1.2
pin d 2 m2 [expr {$x0 + 1.0}] [expr {$top - $rail}] [expr {$x0 + $width}] $top
pin vcas 3 m2 0.4 $island $left_run [expr {$top - 0.2}]
pin vss 4 m2 $x0 $vss_bottom [expr {$x0 + $width}] [expr {$y0 + 0.6}]

select top cell
writeall force da_cell da_cell_m1 da_cell_m2 da_cell_c1
gds write da_cell
quit -noprompt
