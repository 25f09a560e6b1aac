zandla bias bench: mirror and VGBS loop gains, cell currents against 35 IREF, VGBS against VGB
.include spice/zandla.spice
.include benches/bench_common.spice
.option method=gear reltol=1e-4

Vdd vdd_s 0 {vdd}
Vs1 s1 0 0
Vs2 s2 0 0

* loops broken by series sources at gates that load a large capacitor little: the mirror's
* between VGB (200 pF) and the reference's gate, the VGBS servo's between VGBS (40 pF) and
* M11's gate. Each run drives one of them.
Vinj vgr vgb dc 0 ac 1
Vinjs vgbs_sense vgbs dc 0 ac 0

* the analog part as zandla_analog builds it, both DACs at code 32, the comparator idle
Xgl rfin g1 g2 g3 gend gate_line
Xdl dend dl1 dl2 dl3 rfout 0 drain_line
Xch vdd dend choke
Vd1 d1 dl1 0
Vd2 d2 dl2 0
Vd3 d3 dl3 0
Xcore g1 g2 g3 gend d1 d2 d3 dend vcas vgb ctlg ctld rg rr rt rd vdd 0 da_core
Xbias iref vgb vgr vgbs vgbs_sense dsink vdd 0 bias
Xdec vgb vdd 0 decap
Vmsb msb 0 {vdd}
Xdacs 0 0 0 0 0 msb 0 0 0 0 0 msb ctlg ctld vgbs dsink vdd 0 trim_dacs
Xmux rg refg rd refd 0 0 cmp_p cmp_n vdd 0 cal_mux
Xcmp cmp_p cmp_n 0 0 cmp cmp_b vdd 0 cmp_sa

.control
set num_threads=1
save v(vdd) v(vgb) v(vgr) v(vgbs) v(vgbs_sense) v(g1) v(iref) v(xbias.ar) i(Vd1) i(Vd2) i(Vd3)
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

* mirror loop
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

* VGBS loop
alter @vinj[acmag] = 0
alter @vinjs[acmag] = 1
ac dec 40 1k 10g
let ts = -v(vgbs)/v(vgbs_sense)
let tsm = db(ts)
let tsp = 180*cph(ts)/pi
meas ac vgbs_f_cross when tsm=0 cross=last
meas ac vgbs_phase find tsp at=$&vgbs_f_cross
let vgbs_phase_margin_deg = 180+vgbs_phase
let vgbs_crossover_mhz = vgbs_f_cross/1e6
print vgbs_phase_margin_deg vgbs_crossover_mhz
rusage totalcputime
.endc
.end
