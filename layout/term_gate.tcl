# term_gate: rppd and triode PMOS units from t to ret (VGB), and their replica from rt to rr.
# Run by make in build/layout with the kit's magicrc, it writes term_gate.mag and term_gate.gds there.

# Unit sizes (um) and counts
set res_w 2.0
set res_l 7.7
set mos_w 16.0
set mos_l 0.2
set mos_nf 2             ;# the routing below expects two fingers with the drain in the middle
set units 16
set replica 4
set height 60.0

set cell term_gate
set ret_name ret
set rr_name rr
source [file join [file dirname [info script]] pmos_termination.tcl]
