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

* Gain cell with its estimates
.subckt gain_cell g d vcas vss
Rw g c {cell_gate_wiring}
X1 c d vcas vss da_cell
Cg c vss {cell_gate_load}
Cd d vss {cell_drain_load}
.ends gain_cell

.subckt da_core g1 g2 g3 gend d1 d2 d3 dend vcas vgb ctlg ctld rg rr rt rd vdd vss
X1 g1 d1 vcas vss gain_cell
X2 g2 d2 vcas vss gain_cell
X3 g3 d3 vcas vss gain_cell
Xg gend vgb ctlg rg rr vss term_gate
Xd dend vdd ctld rt rd vss term_drain
.ends da_core
