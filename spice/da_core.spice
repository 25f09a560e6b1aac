* zandla core: the three gain cells and both terminations, drawn as leaves

* Gate loads that the cells' extraction leaves out (tools/gate_load.py at tt, 8 um fingers).
* signoff gives the fingers pre_layout = 0, and Magic puts back only the stripes' coupling, so we add
* the rest of the input's Cgs, twice its Cgd (node A follows the gate at about -1) and the cascode's
* Cgd at the drain. The share at node A cannot be placed from here; the bound bench covers it.
.param cell_gate_load = 162f
.param cell_drain_load = 43f

* The drawn gate is 2.33 ohm (2.82 at the high sheet and contact corner) from the pin to the
* channel, and the RF model gives Magic's 35 fingers 1.97 ohm, so each gate takes the difference.
.param cell_gate_wiring = 0.85

.subckt da_core g1 g2 g3 gend d1 d2 d3 dend vcas vgb ctlg ctld rg rr rt rd vdd vss
X1 c1 d1 vcas vss da_cell
X2 c2 d2 vcas vss da_cell
X3 c3 d3 vcas vss da_cell

* estimates
Rw1 g1 c1 {cell_gate_wiring}
Rw2 g2 c2 {cell_gate_wiring}
Rw3 g3 c3 {cell_gate_wiring}
Cg1 c1 vss {cell_gate_load}
Cg2 c2 vss {cell_gate_load}
Cg3 c3 vss {cell_gate_load}
Cd1 d1 vss {cell_drain_load}
Cd2 d2 vss {cell_drain_load}
Cd3 d3 vss {cell_drain_load}

Xg gend vgb ctlg rg rr vgb vdd vss term_gate
Xd dend vdd ctld rt rd vss term_drain
.ends da_core
