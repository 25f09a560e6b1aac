* zandla core: the three gain cells and both terminations, drawn as leaves

* Gate overlap that the cells' extraction leaves out. signoff simulates extracted fingers at
* pre_layout = 0 and Magic gives back only the stripes' coupling, so we add the rest of the input's
* Cgs, twice its Cgd (node A follows the gate at about -1) and the cascode's Cgd at the drain
* (tools/gate_load.py at tt, 7.5 um fingers). The share at node A cannot be placed from here; the
* bound bench covers it with the fingers at pre_layout = 1.
.param cell_gate_load = 154f
.param cell_drain_load = 40f

.subckt da_core g1 g2 g3 gend d1 d2 d3 dend vcas vgb ctlg ctld rg rr rt rd vdd vss
X1 g1 d1 vcas vss da_cell
X2 g2 d2 vcas vss da_cell
X3 g3 d3 vcas vss da_cell
Cg1 g1 vss {cell_gate_load}
Cg2 g2 vss {cell_gate_load}
Cg3 g3 vss {cell_gate_load}
Cd1 d1 vss {cell_drain_load}
Cd2 d2 vss {cell_drain_load}
Cd3 d3 vss {cell_drain_load}
Xg gend vgb ctlg rg rr vgb vdd vss term_gate
Xd dend vdd ctld rt rd vss term_drain
.ends da_core
