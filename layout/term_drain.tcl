# term_drain: rppd and triode PMOS units from t to vdd, and their replica from rt to rd.
# Run by make in build/layout with the kit's magicrc, it writes term_drain.mag and term_drain.gds there.

# Unit sizes (um) and counts
set res_w 2.0
set res_l 7.4
set mos_w 7.5
set mos_l 0.3
set mos_nf 2             ;# the routing below expects two fingers with the drain in the middle
set units 16
set replica 4
set height 60.0

set cell term_drain
set ret_name vdd
set rr_name rd
source [file join [file dirname [info script]] pmos_termination.tcl]
