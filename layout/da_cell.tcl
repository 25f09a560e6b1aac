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

# Metal1 rungs from a gate run to a gate ring's side bar, about 1 um apart, the first and last level with the
# ring's end bars and none at mid height, where the guard ring has its contact.
# A wide tab joined to the ring would need 0.22 um to the first stripe (M1.e), so the rungs are narrow.
proc rungs {x_run x_ring y_first y_last} {
    set middle [expr {($y_first + $y_last) / 2.0}]
    set count [expr {int(ceil($y_last - $y_first))}]
    for {set k 0} {$k <= $count} {incr k} {
        set y [expr {$y_first + $k * ($y_last - $y_first) / $count}]
        if {abs($y - $middle) > 0.9} {
            rect m1 [expr {min($x_run, $x_ring)}] $y [expr {max($x_run, $x_ring)}] [expr {$y + 0.16}]
        }
    }
}

proc snap {value} {
    return [expr {round($value * 100.0) / 100.0}]
}

# Contacts of every second stripe, kept only from y_from to y_to (device coordinates).
# Full-length stripes 0.25 um apart put about 0.15 fF/um between node A and its neighbours. Node A's stripes
# are therefore contacted only at the ends facing the other array, and M2's drain stripes only at the far end.
# M1's sources stay contacted along their length, since resistance there would degenerate the input device.
proc contacts {instance first y_from y_to} {
    global nf pitch width height contact_bottom contact_top
    load da_cell_$instance
    for {set k $first} {$k <= $nf} {incr k 2} {
        set left [expr {1.08 + $k * $pitch - $width / 2.0}]
        set right [expr {$left + 0.3}]
        foreach {bottom top} [list $contact_bottom $y_from $y_to $contact_top] {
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

# Generated array, from the lower left of its bounding box. Heights follow the finger width.
set finger 8
set nf 35
set pitch 0.51
set width 20.31
set height [expr {$finger + 2.1}]
set stripe_x 1.13        ;# first source/drain Metal2 stripe
set stripe_bottom 1.08
set stripe_top [expr {$finger + 1.02}]
set ring_left 0.82       ;# centre lines of the gate ring's side bars
set ring_right 19.49
set bar_low 0.75         ;# lower edges of the gate ring's 0.16 um end bars
set bar_high [expr {$finger + 1.19}]
set guard_left 0.38      ;# ends of the guard ring's top and bottom Metal1
set guard_right 19.93
set step [expr {$finger + 1.18}]  ;# M2 one guard bar higher, so the two rings share it

# Contacted spans of the shortened stripes, each the same share of the contact column at any finger width
set contact_bottom 1.12
set contact_top [expr {$finger + 0.98}]
set column [expr {$contact_top - $contact_bottom}]
set a_lower [snap [expr {$contact_top - 0.18 * $column}]]      ;# M1 drain (node A), top end
set a_upper [snap [expr {$contact_bottom + 0.6 * $column}]]    ;# M2 source (node A), bottom end
set d_lower [snap [expr {$contact_top - 0.3 * $column}]]       ;# M2 drain, top end

# Floorplan: the gate bar on the bottom edge, M1 and M2 above it, the drain fed up to the top edge
set top 60.0
set plate_bottom 5.5     ;# Metal5 bottom plate of the 50 um MIM, 51.2 um square
set plate [expr {$plate_bottom + 51.2}]
set bar 2.0
set rail 3.0
set x0 3.0
set vss_bottom [expr {$bar + 0.4}]
set y0 [expr {$vss_bottom + $rail}]
set y2 [expr {$y0 + $step}]
set run 2.5
set left_run [expr {$x0 + $guard_left - 0.24}]
set right_run [expr {$x0 + $guard_right + 0.24}]

# Devices; M1's drain vias take 15% of the stripe, so its short contacts still hold them
set device [list w $finger l 0.13 nf $nf m 1 gate_ring 1 viagate 0 guard 1 full_metal 0 rlcov 5 doports 0]
place m1 sg13g2::sg13_lv_nmos $x0 $y0 {*}$device viagb 100 viadrn -15 viasrc +25
place m2 sg13g2::sg13_lv_nmos $x0 $y2 {*}$device viagb 0 viadrn +25 viasrc -25
place c1 sg13g2::cap_cmim 0 $plate_bottom w 50 l 50 wmax 75 lmax 75 doports 0
contacts m1 0 $a_lower $contact_top
contacts m2 0 $contact_bottom $a_upper
contacts m2 1 $d_lower $contact_top

# Guard ring's side contacts. Under fingers of about 9 um the generator's Metal1 there is below the
# minimum area (M1.d), so we grow it to 0.6 um.
foreach y [list $y0 $y2] {
    foreach x [list 0.46 [expr {$width - 0.46}]] {
        rect m1 [expr {$x0 + $x - 0.08}] [expr {$y + $height / 2.0 - 0.3}] \
            [expr {$x0 + $x + 0.08}] [expr {$y + $height / 2.0 + 0.3}]
    }
}

# Source and drain stripes
set drain_bottom [expr {$y2 + $stripe_top + 0.4}]
for {set k 0} {$k <= $nf} {incr k} {
    set left [expr {$x0 + $stripe_x + $k * $pitch}]
    set right [expr {$left + 0.2}]
    if {$k % 2 == 0} {
        rect m2 $left [expr {$y0 + $stripe_top - 0.1}] $right [expr {$y2 + $stripe_bottom + 0.1}]
    } else {
        rect m2 $left [expr {$y0 + 0.5}] $right [expr {$y0 + $stripe_bottom + 0.1}]
        rect m2 $left [expr {$y2 + $stripe_top - 0.1}] $right [expr {$drain_bottom + 0.1}]
    }
}

# Node A bar
rect m2 [expr {$x0 + $stripe_x}] [expr {$y0 + $stripe_top + 0.24}] \
    [expr {$x0 + $stripe_x + $nf * $pitch + 0.2}] [expr {$y2 + $stripe_bottom - 0.24}]

# VSS rail over the guard ring, with a tab beyond the right gate run up to the bottom plate
set tab_left [expr {$right_run + $run + 0.6}]
set tab_right [expr {$tab_left + 6.0}]
set tab_top [expr {$plate_bottom + 3.0}]
rect m2 $x0 $vss_bottom $tab_left [expr {$y0 + 0.6}]
rect m2 $tab_left $vss_bottom $tab_right $tab_top
foreach layer {via2 via3 via4} {
    rect $layer [expr {$tab_left + 0.3}] [expr {$plate_bottom + 0.4}] [expr {$tab_right - 0.3}] [expr {$tab_top - 0.3}]
}

# Drain bar over M2, and the feed to the top edge on Metal2 and Metal3
set feed [expr {$x0 + $width / 2.0}]
set drain_top [expr {$drain_bottom + 1.5}]
rect m2 [expr {$x0 + 1.0}] $drain_bottom [expr {$x0 + $width}] $drain_top
rect m2 [expr {$feed - 1.0}] $drain_bottom [expr {$feed + 1.0}] $top
rect m3 [expr {$feed - 1.0}] $drain_bottom [expr {$feed + 1.0}] $top
rect via2 [expr {$feed - 0.8}] [expr {$drain_bottom + 0.2}] [expr {$feed + 0.8}] [expr {$top - 0.2}]

# Gate bar on the bottom edge, in Metal1 and Metal2, and the wide gate runs up both sides of M1
set run_top [expr {$y0 + $bar_high + 0.16}]
rect m1 [expr {$left_run - $run}] 0 [expr {$right_run + $run}] $bar
rect m2 [expr {$left_run - $run}] 0 [expr {$right_run + $run}] $bar
rect via1 [expr {$left_run - $run + 0.2}] 0.2 [expr {$right_run + $run - 0.2}] [expr {$bar - 0.2}]
rect m1 [expr {$left_run - $run}] 0 $left_run $run_top
rect m1 $right_run 0 [expr {$right_run + $run}] $run_top
rungs $left_run [expr {$x0 + $ring_left}] [expr {$y0 + $bar_low}] [expr {$y0 + $bar_high}]
rungs $right_run [expr {$x0 + $ring_right}] [expr {$y0 + $bar_low}] [expr {$y0 + $bar_high}]

# Cascode gate run in Metal1 and Metal2, up to the via stack above the bottom plate
set island [expr {$plate + 0.7}]
set cascode_bottom [expr {$y2 + $bar_low}]
rect m1 [expr {$left_run - $run}] $cascode_bottom $left_run [expr {$top - 0.2}]
rect m2 [expr {$left_run - $run}] $cascode_bottom $left_run [expr {$top - 0.2}]
rect via1 [expr {$left_run - $run + 0.2}] [expr {$cascode_bottom + 0.2}] [expr {$left_run - 0.2}] [expr {$island - 0.3}]
rungs $left_run [expr {$x0 + $ring_left}] [expr {$y2 + $bar_low}] [expr {$y2 + $bar_high}]
foreach layer {m1 m2 m5} {
    rect $layer 0.4 $island $left_run [expr {$top - 0.2}]
}
foreach layer {via1 via2 via3 via4} {
    rect $layer 0.7 [expr {$island + 0.3}] [expr {$left_run - 0.3}] [expr {$top - 0.5}]
}

# Top plate tab and TopVia1
rect m6 0.8 [expr {$plate - 1.2}] 2.6 [expr {$top - 0.2}]
rect via5 1.2 [expr {$island + 0.6}] 2.2 [expr {$island + 1.7}]

# Ports, in the schematic's order; g is the middle of the gate bar
pin g 1 m2 [expr {$feed - 2.0}] 0 [expr {$feed + 2.0}] $bar
pin d 2 m2 [expr {$feed - 1.0}] [expr {$top - 1.2}] [expr {$feed + 1.0}] $top
pin vcas 3 m2 0.4 $island $left_run [expr {$top - 0.2}]
pin vss 4 m2 $x0 $vss_bottom [expr {$x0 + $width}] [expr {$y0 + 0.6}]

select top cell
writeall force da_cell da_cell_m1 da_cell_m2 da_cell_c1
gds write da_cell
quit -noprompt
