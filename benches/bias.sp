zandla bias bench: mirror loop gain, cell currents against 35 IREF, VGBS against VGB
.include spice/zandla.spice
.option method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Iref vdd iref 100u

* loop broken between VGB and the reference's gate, where VGB's source
* impedance (200 pF) is far below the gate's load
Vinj vgr vgb dc 0 ac 1
Xbias iref vgb vgr vgbs dsink vdd 0 bias
Xdec vgb vdd 0 decap

* the load on VGB: gate line, cells, TERM_G and the input port's DC block
Xgl rfin g1 g2 g3 gend gate_line
Xcore g1 g2 g3 gend d1 d2 d3 dend vcas vgb ctlg ctld rg rr rt rd vdd 0 da_core
Cb1 rfin p1 1n
Rs1 p1 0 50
Vcas vcas_s 0 {vdd}
Rcas vcas_s vcas 1k
Vd1 d1 0 {vdd}
Vd2 d2 0 {vdd}
Vd3 d3 0 {vdd}
Rdend dend vdd 50
Vctlg ctlg 0 {0.8*vdd}
Vctld ctld 0 {0.6*vdd}
Rrg rg vgb 200
Rrr rr vgb 200
Rrt rt vdd 200
Rrd rd vdd 200

* both DAC strings, at code 0
Xdacs 0 0 0 0 0 0 0 0 0 0 0 0 ctlg_dac ctld_dac vgbs dsink vdd 0 trim_dacs

.control
set num_threads=1
tran 1n 1u
meas tran i1 find i(Vd1) at=1u
meas tran i2 find i(Vd2) at=1u
meas tran i3 find i(Vd3) at=1u
let e1 = abs(-i1/3.5m-1)
let e2 = abs(-i2/3.5m-1)
let e3 = abs(-i3/3.5m-1)
let mirror_err_pct = 100*max(e1,max(e2,e3))
let cell_ma = -1e3*(i1+i2+i3)/3
meas tran vgb find v(vgb) at=1u
meas tran vgbs find v(vgbs) at=1u
meas tran vx find v(iref) at=1u
let vgbs_mv = 1e3*(vgbs-vgb)
let iref_room_mv = 1e3*(v(vdd)[0]-vx)
let iref_node_v = vx
meas tran va find v(xbias.ar) at=1u
let cas_vds_mv = 1e3*(vx-va)
print mirror_err_pct cell_ma vgbs_mv iref_room_mv iref_node_v cas_vds_mv
ac dec 40 1k 10g

* gm/ID of the input device, from one cell's own gate and drain at 10 kHz. It needs
* no device name, so it also runs on extracted cells. The reference's cascode runs at
* the cells' current density, and 2/(gm/ID) stands in for its saturation voltage.
let gm1 = abs(i(Vd1))/abs(v(g1))
meas ac gm find gm1 at=10k
let gm_id = gm/(-tran1.i1)
let cas_margin_mv = tran1.cas_vds_mv - 2e3/gm_id
print gm_id cas_margin_mv

let t = -v(vgb)/v(vgr)
let tm = db(t)
let tp = 180*cph(t)/pi
meas ac f_cross when tm=0 cross=last
meas ac phase find tp at=$&f_cross
let phase_margin_deg = 180+phase
print phase_margin_deg
rusage totalcputime
.endc
.end
