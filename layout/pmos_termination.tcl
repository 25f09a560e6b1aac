# rppd and triode PMOS units from t to ret, and their replica from rt to rr, for term_gate and term_drain.
# Each sources this after setting cell, the unit sizes and counts, and the names of its ret and rr ports.

source [file join [file dirname [info script]] termination.tcl]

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

# Floor plan across: vss ring, ret and rr joins, columns
set ring 0.18
set ret_join {0.8 4.8}
set rr_join {5.4 6.9}
set x0 [expr {7.9 + $pitch / 2.0}]
set x_last [expr {$x0 + ($columns - 1) * $pitch}]
set width [expr {$x_last + $x0}]
set middle [expr {$width / 2.0}]
set inner_left [expr {$x0 - $half_diff - 0.4}]
set inner_right [expr {$x_last + $half_diff + 0.4}]

# Floor plan up: ret and rr, resistors, t and rt, transistors, rr and ret.
# The t rail loads the line's end, so we make it no wider than its resistance needs.
set gap 0.6               ;# Metal3 beside a rail over 5 um wide (M3.f)
set ret_bot {1.0 9.0}
set rr_bot [list [expr {[lindex $ret_bot 1] + $gap}] [expr {[lindex $ret_bot 1] + $gap + 4.0}]]
set res_y [expr {[lindex $rr_bot 1] + $end + 0.61}]
set contact_low [expr {$res_y - $end - 0.36}]
set contact_high [expr {$res_y + $end + 0.36}]
set t_mid [list [expr {$res_y + $end + 0.61}] [expr {$res_y + $end + 8.61}]]
set rt_mid [list [expr {[lindex $t_mid 1] + 1.5}] [expr {[lindex $t_mid 1] + 5.5}]]
set diff_bottom [expr {[lindex $rt_mid 1] + 1.0}]
set diff_top [expr {$diff_bottom + $finger}]
set mos_y [expr {($diff_bottom + $diff_top) / 2.0 + $diff_shift}]
set gate [expr {$diff_top + [dict get $rules gate_to_polycont]}]
set rr_top [list [expr {$gate + 1.0}] [expr {$gate + 3.5}]]
set ret_top [list [expr {[lindex $rr_top 1] + $gap}] [expr {$height - 1.0}]]
set tap [expr {[lindex $ret_top 0] + 0.8}]
if {[span $ret_top] < 3.0} {error "$cell: [span $ret_top] um left for the ret rail over the transistors"}

# Devices: one rppd array, one PMOS per column
set resistors [device ${cell}_res sg13g2::rppd w $res_w l $res_l nx $columns guard 0 bar 0 vias 0 doports 0]
set pmos [device ${cell}_pmos sg13g2::sg13_lv_pmos w $finger l $mos_l nf $mos_nf guard 0 topc 1 botc 0 \
    viasrc 0 viadrn 100 viagate 0 conn_gates 1 doports 0]
load $cell
place $resistors $middle $res_y
for {set i 0} {$i < $columns} {incr i} {
    place $pmos [expr {$x0 + $i * $pitch}] $mos_y
}

# N-well, with its tap under the ret rail
rect nwell $inner_left [expr {$diff_bottom - 0.6}] $inner_right [expr {$tap + 0.55}]
rect nsc [expr {$inner_left + 0.4}] [expr {$tap - 0.08}] [expr {$inner_right - 0.4}] [expr {$tap + 0.08}]
rect nsd [expr {$inner_left + 0.33}] [expr {$tap - 0.15}] [expr {$inner_right - 0.33}] [expr {$tap + 0.15}]
rect m1 [expr {$inner_left + 0.35}] [expr {$tap - 0.2}] [expr {$inner_right - 0.35}] [expr {$tap + 0.2}]
rect via1 [expr {$inner_left + 0.45}] [expr {$tap - 0.1}] [expr {$inner_right - 0.45}] [expr {$tap + 0.1}]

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

    # sources up over the gate contacts
    if {$kind ne "R"} {
        set reach [expr {[lindex $ret_top 0] + 0.8}]
    } else {
        set reach [expr {[lindex $rr_top 1] - 0.1}]
    }
    foreach xs [list [expr {$x - $strip}] [expr {$x + $strip}]] {
        rect m2 [expr {$xs - 0.15}] [expr {$diff_top - 0.3}] [expr {$xs + 0.15}] $reach
        if {$kind eq "R"} {
            rect via2 [expr {$xs - 0.15}] [expr {[lindex $rr_top 0] + 0.1}] [expr {$xs + 0.15}] [expr {[lindex $rr_top 1] - 0.2}]
        }
    }

    switch $kind {
        T {
            # resistor from t to ret, drain down into t
            rect m1 $left [expr {$contact_high - 0.16}] $right [expr {[lindex $t_mid 1] - 0.1}]
            rect m1 $left [lindex $ret_bot 0] $right [expr {$contact_low + 0.16}]
            rect via1 [expr {$left + 0.06}] [expr {[lindex $t_mid 0] + 0.1}] [expr {$right - 0.06}] [expr {[lindex $t_mid 1] - 0.2}]
            rect via1 [expr {$left + 0.06}] [expr {[lindex $ret_bot 0] + 0.2}] [expr {$right - 0.06}] [expr {[lindex $ret_bot 1] - 0.1}]
            rect m1 [expr {$x - 0.13}] [expr {[lindex $t_mid 1] - 0.3}] [expr {$x + 0.13}] [expr {$diff_bottom + 0.3}]
            rect m1 [expr {$x - 0.5}] [expr {[lindex $t_mid 0] + 0.3}] [expr {$x + 0.5}] [expr {$diff_bottom - 0.3}]
        }
        R {
            # resistor from rt to rr, drain down into rt
            rect m1 $left [expr {$contact_high - 0.16}] $right [expr {[lindex $rt_mid 1] - 0.1}]
            island $x $pad {*}$rt_mid
            rect m1 $left [expr {[lindex $rr_bot 0] + 0.1}] $right [expr {$contact_low + 0.16}]
            island $x $pad {*}$rr_bot
            rect m1 [expr {$x - 0.13}] [expr {[lindex $rt_mid 1] - 0.3}] [expr {$x + 0.13}] [expr {$diff_bottom + 0.3}]
        }
        D {
            # resistor ends to the vss ring, transistor tied to ret
            set ring_x [expr {$i == 0 ? $ring - 0.08 : $width - $ring + 0.08}]
            foreach {y1 y2} [list [expr {$contact_high - 0.16}] $contact_high $contact_low [expr {$contact_low + 0.16}]] {
                rect m1 [expr {min($ring_x, $left)}] $y1 [expr {max($ring_x, $right)}] $y2
            }
            foreach xs [list [expr {$x - $strip}] $x [expr {$x + $strip}]] {
                rect m1 [expr {$xs - 0.13}] [expr {$diff_top - 0.3}] [expr {$xs + 0.13}] [expr {$gate + 0.08}]
            }
        }
    }
}

# ctl along the gate contacts, with a Metal4 landing at the centre
rect m1 [expr {$x0 + $pitch - $strip}] [expr {$gate - 0.08}] [expr {$x_last - $pitch + $strip}] [expr {$gate + 0.08}]
rect m1 [expr {$middle - 0.3}] [expr {$gate - 0.08}] [expr {$middle + 0.3}] [expr {$gate + 0.5}]
rect m2 [expr {$middle - 0.18}] [expr {$gate - 0.08}] [expr {$middle + 0.18}] [expr {$gate + 0.5}]
rect m3 [expr {$middle - 0.5}] [expr {$gate - 0.3}] [expr {$middle + 0.5}] [expr {$gate + 0.6}]
rect m4 [expr {$middle - 1.0}] [expr {$gate - 0.4}] [expr {$middle + 1.0}] [expr {$gate + 0.9}]
foreach layer {via1 via2 via3} {
    rect $layer [expr {$middle - 0.12}] [expr {$gate + 0.0}] [expr {$middle + 0.12}] [expr {$gate + 0.4}]
}

# Ports in the schematic's order, each rail fed at the row centre
pin t 1 m3 [expr {$middle - 2.0}] [lindex $t_mid 0] [expr {$middle + 2.0}] [lindex $t_mid 1]
pin $ret_name 2 m3 [expr {$middle - 2.0}] [lindex $ret_bot 0] [expr {$middle + 2.0}] [lindex $ret_bot 1]
pin ctl 3 m4 [expr {$middle - 1.0}] [expr {$gate - 0.4}] [expr {$middle + 1.0}] [expr {$gate + 0.9}]
pin rt 4 m3 [expr {$middle - 2.0}] [lindex $rt_mid 0] [expr {$middle + 2.0}] [lindex $rt_mid 1]
pin $rr_name 5 m3 [expr {$middle - 2.0}] [lindex $rr_bot 0] [expr {$middle + 2.0}] [lindex $rr_bot 1]
pin vss 6 m1 [expr {$middle - 2.0}] [expr {$ring - 0.08}] [expr {$middle + 2.0}] [expr {$ring + 0.08}]

puts "$cell: [format %.2f $width] x [format %.2f $height] um"
select top cell
writeall force $cell $resistors $pmos
gds write $cell
quit -noprompt
