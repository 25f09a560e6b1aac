zandla term_span bench: each line termination's conductance at 100 MHz at both ends of its DAC

* VGB as the bias block sets it: 0.56 V (ss, the mean of -40 and 85 C), 0.50 V (tt) and
* 0.48 V (ff_cold) at 1.08, 1.2 and 1.32 V, on the parabola in vdd through those points
.param vgb = {0.497 - 0.35*(vdd - 1.2) + 1.458*(vdd - 1.2)*(vdd - 1.2)}

Vdd vdd 0 {vdd}
Vgb vgb 0 {vgb}

* gate termination at VGB, like the gate line; replica held at VGB.
* The gate DAC's taps are VGB (64 - code)/160, from its 96-unit offset and 64-unit string.
Vctlg0 ctlg0 0 {0.4*vgb}
Vctlg63 ctlg63 0 {0.4*vgb/64}
Vtg0 tg0 0 dc {vgb} ac 1
Vtg63 tg63 0 dc {vgb} ac 1
Xg0 tg0 vgb ctlg0 vgb vgb 0 term_gate
Xg63 tg63 vgb ctlg63 vgb vgb 0 term_gate

* drain termination at VDD, like the drain line; replica held at VDD.
* The drain string's end sits a follower's Vgs and a mirrored drop under VDD, 1.18 to 1.28 VGB
* at the corners (search bench), and code k is 136 - k of its 136 units under VDD.
.param drive = {1.23*vgb/136}
Vctld0 ctld0 0 {vdd - 136*drive}
Vctld63 ctld63 0 {vdd - 73*drive}
Vtd0 td0 0 dc {vdd} ac 1
Vtd63 td63 0 dc {vdd} ac 1
Xd0 td0 vdd ctld0 vdd vdd 0 term_drain
Xd63 td63 vdd ctld63 vdd vdd 0 term_drain

.control
set num_threads=1
ac lin 1 100meg 100meg
let g_gate_code0_ms = -1e3*real(i(vtg0))
let g_gate_code63_ms = -1e3*real(i(vtg63))
let g_drain_code0_ms = -1e3*real(i(vtd0))
let g_drain_code63_ms = -1e3*real(i(vtd63))
print g_gate_code0_ms g_gate_code63_ms g_drain_code0_ms g_drain_code63_ms
.endc
.end
