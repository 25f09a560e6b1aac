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

* the analog part, both DACs at code 32, the comparator idle
Vmsb msb 0 {vdd}
Xan rfin rfout vdd 0 vcas iref vgb refg refd rg rr rt rd
+ 0 0 0 0 cmp
+ 0 0 0 0 0 msb
+ 0 0 0 0 0 msb
+ vgr vgbs vgbs_sense zandla_analog

.control
set num_threads=1
save v(vdd) v(vgb) v(vgr) v(vgbs) v(vgbs_sense) v(xan.xamp.g1) v(iref) v(xan.xamp.xbias.ar)
save i(l.xan.xamp.xdl.x1.l1) i(l.xan.xamp.xdl.x2.l1) i(l.xan.xamp.xdl.x3.l1) i(l.xan.xamp.xdl.x4.l1)
tran 1n 1u

* each cell's current, the drain line's current on either side of its tap
let cell1 = i(l.xan.xamp.xdl.x1.l1) - i(l.xan.xamp.xdl.x2.l1)
let cell2 = i(l.xan.xamp.xdl.x2.l1) - i(l.xan.xamp.xdl.x3.l1)
let cell3 = i(l.xan.xamp.xdl.x3.l1) - i(l.xan.xamp.xdl.x4.l1)
meas tran i1 find cell1 at=1u
meas tran i2 find cell2 at=1u
meas tran i3 find cell3 at=1u
let e1 = abs(i1/3.5m-1)
let e2 = abs(i2/3.5m-1)
let e3 = abs(i3/3.5m-1)
let mirror_err_pct = 100*max(e1,max(e2,e3))
let cell_ma = 1e3*(i1+i2+i3)/3
meas tran vgb find v(vgb) at=1u
meas tran vgbs find v(vgbs) at=1u
meas tran vx find v(iref) at=1u
let vgbs_mv = 1e3*(vgbs-vgb)
let iref_room_mv = 1e3*(v(vdd)[0]-vx)
let iref_node_v = vx
meas tran va find v(xan.xamp.xbias.ar) at=1u
let cas_vds_mv = 1e3*(vx-va)
print mirror_err_pct cell_ma vgbs_mv iref_room_mv iref_node_v cas_vds_mv

* mirror loop
ac dec 40 1k 10g

* gm/ID of the input device, from one cell's own gate and drain at 10 kHz. It needs
* no device name, so it also runs on extracted cells. The reference's cascode runs at
* the cells' current density, and 2/(gm/ID) stands in for its saturation voltage.
let gm1 = abs(i(l.xan.xamp.xdl.x1.l1) - i(l.xan.xamp.xdl.x2.l1))/abs(v(xan.xamp.g1))
meas ac gm find gm1 at=10k
let gm_id = gm/tran1.i1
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
