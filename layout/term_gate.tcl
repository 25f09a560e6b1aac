# term_gate: rppd and triode NMOS units from t to ret, and their replica from rt to rr.
# Run by make in build/layout with the kit's magicrc, it writes term_gate.mag and term_gate.gds there.

# Unit sizes (um) and counts
set res_w 2.0
set res_l 6.9
set mos_w 16.0
set mos_l 0.5
set mos_nf 2             ;# the routing below expects two fingers with the drain in the middle
set units 16
set replica 4
set height 60.0

set cell term_gate
source [file join [file dirname [info script]] termination.tcl]

# Metal4 landing over a Metal1 point
proc landing {x y} {
    rect m1 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect m3 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect m4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    foreach layer {via1 via2 via3} {
        rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

set order [row_order $units $replica]
set columns [llength $order]

# Device geometry from the kit's rules
set rules $sg13g2::ruleset
set finger [expr {$mos_w / $mos_nf}]
set strip [expr {$mos_l + 2 * [dict get $rules gate_to_diffcont]}]
set half_diff [expr {$strip + [dict get $rules contact_size] / 2.0 + [dict get $rules diff_surround]}]
set poly_over [expr {[dict get $rules gate_to_polycont] + [dict get $rules poly_surround] + [dict get $rules contact_size] / 2.0}]
set diff_shift [expr {($poly_over - [dict get $rules gate_extension]) / 2.0}]
set pitch [expr {$res_w + 0.48}]
set pad [expr {$res_w / 2.0 - 0.02}]
set end [expr {$res_l / 2.0}]

# Isolbox. The kit's n-ring reaches 0.425 um outside the deep n-well box, and overlaps the buried
# layer too little for nmosi.d, so we widen that by 0.3 um. Active keeps 1.24 um inside it (nmosi.b).
set ring_out 0.425
set well_grow 0.3
set iso_margin 1.3
set side_room 2.5         ;# for the b and ctl landings

# Floor plan across: vss ring, ret and rr joins, vdd landing, isolbox around the columns
set ring 0.18
set ret_join {0.8 4.8}
set rr_join {5.4 6.9}
set box_left 7.925
set x0 [expr {$box_left + $side_room + $half_diff}]
set x_last [expr {$x0 + ($columns - 1) * $pitch}]
set box_right [expr {$x_last + $half_diff + $side_room}]
set width [expr {$box_right + $box_left}]
set middle [expr {$width / 2.0}]
set inner_left [expr {$x0 - $half_diff - 0.4}]
set inner_right [expr {$x_last + $half_diff + 0.4}]

# Floor plan up: ret and rr, resistors, t and rt, isolbox with the transistors, rr and ret.
# The t rail loads the line's end, so we make it no wider than its resistance needs.
set gap 0.6               ;# Metal3 beside a rail over 5 um wide (M3.f)
set ret_bot {1.0 7.0}
set rr_bot [list [expr {[lindex $ret_bot 1] + $gap}] [expr {[lindex $ret_bot 1] + $gap + 4.0}]]
set res_y [expr {[lindex $rr_bot 1] + $end + 0.61}]
set contact_low [expr {$res_y - $end - 0.36}]
set contact_high [expr {$res_y + $end + 0.36}]
set t_mid [list [expr {$res_y + $end + 0.61}] [expr {$res_y + $end + 7.61}]]
set rt_mid [list [expr {[lindex $t_mid 1] + 1.5}] [expr {[lindex $t_mid 1] + 5.5}]]
set box_bottom [expr {[lindex $rt_mid 1] + 1.0 + $ring_out}]
set diff_bottom [expr {$box_bottom + $iso_margin}]
set diff_top [expr {$diff_bottom + $finger}]
set mos_y [expr {($diff_bottom + $diff_top) / 2.0 + $diff_shift}]
set gate [expr {$diff_top + [dict get $rules gate_to_polycont]}]
set tap [expr {$gate + 1.0}]
set box_top [expr {$tap + 0.15 + $iso_margin}]
set rr_top [list [expr {$box_top + $ring_out + 1.0}] [expr {$box_top + $ring_out + 3.5}]]
set ret_top [list [expr {[lindex $rr_top 1] + $gap}] [expr {$height - 1.0}]]
if {[span $ret_top] < 3.0} {error "$cell: [span $ret_top] um left for the ret rail over the transistors"}

# Devices: one rppd array, one NMOS per column, vias where its strips leave
set resistors [device ${cell}_res sg13g2::rppd w $res_w l $res_l nx $columns guard 0 bar 0 vias 0 doports 0]
set nmos [device ${cell}_nmos sg13g2::sg13_lv_nmos w $finger l $mos_l nf $mos_nf guard 0 topc 1 botc 0 \
    viasrc +50 viadrn -50 viagate 0 conn_gates 1 doports 0]
load $cell
place $resistors $middle $res_y
for {set i 0} {$i < $columns} {incr i} {
    place $nmos [expr {$x0 + $i * $pitch}] $mos_y
}

# Isolbox, and the p-well tap above the gates
box values ${box_left}um ${box_bottom}um ${box_right}um ${box_top}um
sg13g2::deep_nwell_draw
box grow c ${well_grow}um
paint dnwell
set tap_left [expr {$box_left + $iso_margin}]
set tap_right [expr {$box_right - $iso_margin}]
box values ${tap_left}um [expr {$tap - 0.08}]um ${tap_right}um [expr {$tap + 0.08}]um
sg13g2::subconn_draw

# vss ring
box values ${ring}um ${ring}um [expr {$width - $ring}]um [expr {$height - $ring}]um
sg13g2::subconn_guard_draw

# Rails, joined at both row ends
set right_ret [expr {$width - [lindex $ret_join 0]}]
set right_rr [expr {$width - [lindex $rr_join 0]}]
rail [lindex $ret_join 0] [lindex $ret_bot 0] $right_ret [lindex $ret_bot 1]
rail [lindex $ret_join 0] [lindex $ret_top 0] $right_ret [lindex $ret_top 1]
rail [lindex $ret_join 0] [lindex $ret_bot 0] [lindex $ret_join 1] [lindex $ret_top 1]
rail [expr {$width - [lindex $ret_join 1]}] [lindex $ret_bot 0] $right_ret [lindex $ret_top 1]
rect m3 [lindex $rr_join 0] [lindex $rr_bot 0] $right_rr [lindex $rr_bot 1]
rect m3 [lindex $rr_join 0] [lindex $rr_top 0] $right_rr [lindex $rr_top 1]
rect m3 [lindex $rr_join 0] [lindex $rr_bot 0] [lindex $rr_join 1] [lindex $rr_top 1]
rect m3 [expr {$width - [lindex $rr_join 1]}] [lindex $rr_bot 0] $right_rr [lindex $rr_top 1]
rail $inner_left [lindex $t_mid 0] $inner_right [lindex $t_mid 1]
rect m3 $inner_left [lindex $rt_mid 0] $inner_right [lindex $rt_mid 1]

# Columns
for {set i 0} {$i < $columns} {incr i} {
    set x [expr {$x0 + $i * $pitch}]
    set left [expr {$x - $pad}]
    set right [expr {$x + $pad}]
    set kind [lindex $order $i]

    # sources up over the gates, the p-well tap and the n-ring
    switch $kind {
        T {set reach [expr {[lindex $ret_top 0] + 1.0}]}
        R {set reach [expr {[lindex $rr_top 1] - 0.1}]}
        D {set reach [expr {$tap + 0.3}]}
    }
    foreach xs [list [expr {$x - $strip}] [expr {$x + $strip}]] {
        rect m2 [expr {$xs - 0.15}] [expr {$diff_top - 0.3}] [expr {$xs + 0.15}] $reach
        if {$kind eq "R"} {
            rect via2 [expr {$xs - 0.15}] [expr {[lindex $rr_top 0] + 0.1}] [expr {$xs + 0.15}] [expr {[lindex $rr_top 1] - 0.2}]
        }
        if {$kind eq "D"} {
            rect m1 [expr {$xs - 0.15}] [expr {$tap - 0.2}] [expr {$xs + 0.15}] [expr {$tap + 0.2}]
            rect via1 [expr {$xs - 0.15}] [expr {$tap - 0.15}] [expr {$xs + 0.15}] [expr {$tap + 0.15}]
        }
    }

    switch $kind {
        T {
            # resistor from t to ret, drain down over the n-ring into t
            rect m1 $left [expr {$contact_high - 0.16}] $right [expr {[lindex $t_mid 1] - 0.1}]
            rect m1 $left [lindex $ret_bot 0] $right [expr {$contact_low + 0.16}]
            rect via1 [expr {$left + 0.06}] [expr {[lindex $t_mid 0] + 0.1}] [expr {$right - 0.06}] [expr {[lindex $t_mid 1] - 0.2}]
            rect via1 [expr {$left + 0.06}] [expr {[lindex $ret_bot 0] + 0.2}] [expr {$right - 0.06}] [expr {[lindex $ret_bot 1] - 0.1}]
            rect m2 [expr {$x - 0.15}] [expr {[lindex $t_mid 1] - 0.5}] [expr {$x + 0.15}] [expr {$diff_bottom + 0.3}]
        }
        R {
            # resistor from rt to rr, drain down into rt
            rect m1 $left [expr {$contact_high - 0.16}] $right [expr {[lindex $rt_mid 1] - 0.1}]
            island $x $pad {*}$rt_mid
            rect m1 $left [expr {[lindex $rr_bot 0] + 0.1}] $right [expr {$contact_low + 0.16}]
            island $x $pad {*}$rr_bot
            rect m2 [expr {$x - 0.15}] [expr {[lindex $rt_mid 1] - 0.5}] [expr {$x + 0.15}] [expr {$diff_bottom + 0.3}]
        }
        D {
            # resistor ends to the vss ring, transistor wholly on the p-well tap, so LVS drops both
            set ring_x [expr {$i == 0 ? $ring - 0.08 : $width - $ring + 0.08}]
            foreach {y1 y2} [list [expr {$contact_high - 0.16}] $contact_high $contact_low [expr {$contact_low + 0.16}]] {
                rect m1 [expr {min($ring_x, $left)}] $y1 [expr {max($ring_x, $right)}] $y2
            }
            foreach xs [list [expr {$x - $strip}] $x [expr {$x + $strip}]] {
                rect m1 [expr {$xs - 0.15}] [expr {$diff_top - 0.3}] [expr {$xs + 0.15}] [expr {$gate + 0.08}]
            }
        }
    }
}

# ctl along the gate contacts, over the last dummy to its landing
set ctl_x [expr {$x_last + $half_diff + 1.2}]
set jog [expr {$gate + 0.5}]
set turn [expr {$x_last - $pitch}]
rect m1 [expr {$x0 + $pitch - $strip}] [expr {$gate - 0.08}] [expr {$turn + $strip}] [expr {$gate + 0.08}]
rect m1 [expr {$turn - 0.15}] $gate [expr {$turn + 0.15}] [expr {$jog + 0.08}]
rect m1 [expr {$turn - 0.15}] [expr {$jog - 0.08}] [expr {$ctl_x + 0.15}] [expr {$jog + 0.08}]
rect m1 [expr {$ctl_x - 0.3}] $gate [expr {$ctl_x + 0.3}] [expr {$jog + 0.08}]
landing $ctl_x $gate

# b and vdd landings
set b_x [expr {$tap_left + 0.3}]
landing $b_x $tap
set vdd_x [expr {$box_left - 0.03}]
set vdd_y [expr {($box_bottom + $box_top) / 2.0}]
landing $vdd_x $vdd_y

# Ports in the schematic's order, each rail fed at the row centre
pin t 1 m3 [expr {$middle - 2.0}] [lindex $t_mid 0] [expr {$middle + 2.0}] [lindex $t_mid 1]
pin ret 2 m3 [expr {$middle - 2.0}] [lindex $ret_bot 0] [expr {$middle + 2.0}] [lindex $ret_bot 1]
pin ctl 3 m4 [expr {$ctl_x - 0.5}] [expr {$gate - 0.5}] [expr {$ctl_x + 0.5}] [expr {$gate + 0.5}]
pin rt 4 m3 [expr {$middle - 2.0}] [lindex $rt_mid 0] [expr {$middle + 2.0}] [lindex $rt_mid 1]
pin rr 5 m3 [expr {$middle - 2.0}] [lindex $rr_bot 0] [expr {$middle + 2.0}] [lindex $rr_bot 1]
pin b 6 m4 [expr {$b_x - 0.5}] [expr {$tap - 0.5}] [expr {$b_x + 0.5}] [expr {$tap + 0.5}]
pin vdd 7 m4 [expr {$vdd_x - 0.5}] [expr {$vdd_y - 0.5}] [expr {$vdd_x + 0.5}] [expr {$vdd_y + 0.5}]
pin vss 8 m1 [expr {$middle - 2.0}] [expr {$ring - 0.08}] [expr {$middle + 2.0}] [expr {$ring + 0.08}]

puts "$cell: [format %.2f $width] x [format %.2f $height] um, isolbox\
    [format %.2f [expr {$box_right - $box_left + 2 * $ring_out}]] x [format %.2f [expr {$box_top - $box_bottom + 2 * $ring_out}]] um"
select top cell
writeall force $cell $resistors $nmos
gds write $cell
quit -noprompt
