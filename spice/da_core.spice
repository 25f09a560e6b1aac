* zandla core: the three gain cells and both terminations, drawn as leaves

.subckt da_core g1 g2 g3 gend d1 d2 d3 dend vcas vgb ctlg ctld rg rr rt rd vdd vss
X1 g1 d1 vcas vss da_cell
X2 g2 d2 vcas vss da_cell
X3 g3 d3 vcas vss da_cell
Xg gend vgb ctlg rg rr vgb vdd vss term_gate
Xd dend vdd ctld rt rd vss term_drain
.ends da_core
