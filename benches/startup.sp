zandla startup bench: power-up with reset released at once, trim, 2 GHz tone
.include spice/zandla.spice
.include spice/term_cal_digital.spice
.include benches/bench_common.spice
.model term_cal_cosim d_cosim simulation="$ROOT/build/verilator/term_cal_cosim.so"
.option method=gear reltol=1e-3
* KLU: Sparse 1.3 refactors about 9 times slower at ss_hot
.options klu

* supply ramps from zero, with the bench's currents; RST_N follows it, so the trim starts as
* soon as the logic sees it high
.param ramp_start = 0
Vdd vdd_s 0 pwl(0 0 200n {vdd})
Rrst vdd rst_n 10k
Vclk clk_s 0 pulse(0 {vdd} 5n 500p 500p 9.5n 20n)
Rclk clk_s clk 50

* -30 dBm tone from 3.8 us, after DONE
Vs1 s1 0 sin(0 10m 2g 3.8u)
Vs2 s2 0 0

* time steps: this source's corners hold the step to 31 ps, 16 a tone period, while
* the tone runs, and the rest of the run takes steps of up to 5 ns
Vstep step 0 pulse(0 1 3.8u 31.25p 31.25p 0 62.5p)
Rstep step 0 1k

Xdut rfin rfout vdd 0 vcas iref vgb refg refd rg rr rt rd clk rst_n done fail zandla

* the bias block alone, for its VGB
Vdd2 vdd2 0 pwl(0 0 200n {vdd})
Iref2 vdd2 iref2 100u
Xbias2 iref2 vgb2 vgb2 vgbs2 vgbs2 dsink2 vdd2 0 bias
Xdec2 vgb2 vdd2 0 decap

.control
set num_threads=1
save v(done) v(xdut.cmp_en) v(vgb) v(vgb2) v(xdut.vgbs) v(p2) i(Vdd) v(vdd)
save v(xdut.code_g0) v(xdut.code_g1) v(xdut.code_g2) v(xdut.code_g3) v(xdut.code_g4) v(xdut.code_g5) v(xdut.code_d0) v(xdut.code_d1) v(xdut.code_d2) v(xdut.code_d3) v(xdut.code_d4) v(xdut.code_d5)
tran 1n 3.86u 0 5n
let vh = 0.5*v(vdd)[length(v(vdd))-1]
meas tran t_done when v(done)=$&vh rise=1
meas tran t_first when v(xdut.cmp_en)=$&vh rise=1
let t_decide = t_first + 25n
meas tran vgb_first find v(vgb) at=$&t_decide
meas tran vgb_final find v(vgb) at=3.75u
meas tran vgb_alone find v(vgb2) at=3.75u
meas tran vgbs_final find v(xdut.vgbs) at=3.75u
let vgbs_dev = abs(v(xdut.vgbs) - vgbs_final)
meas tran vgbs_dev_max max vgbs_dev from=$&t_decide to=$&t_done
meas tran idd avg i(Vdd) from=3.7u to=3.8u
meas tran vdd_avg avg v(vdd) from=3.7u to=3.8u
meas tran vout_pp pp v(p2) from=3.82u to=3.86u
* codes, as the cells on the RF model trim them
meas tran g0 find v(xdut.code_g0) at=3.75u
meas tran g1 find v(xdut.code_g1) at=3.75u
meas tran g2 find v(xdut.code_g2) at=3.75u
meas tran g3 find v(xdut.code_g3) at=3.75u
meas tran g4 find v(xdut.code_g4) at=3.75u
meas tran g5 find v(xdut.code_g5) at=3.75u
meas tran d0 find v(xdut.code_d0) at=3.75u
meas tran d1 find v(xdut.code_d1) at=3.75u
meas tran d2 find v(xdut.code_d2) at=3.75u
meas tran d3 find v(xdut.code_d3) at=3.75u
meas tran d4 find v(xdut.code_d4) at=3.75u
meas tran d5 find v(xdut.code_d5) at=3.75u
let code_g = 1*(g0 gt vh) + 2*(g1 gt vh) + 4*(g2 gt vh) + 8*(g3 gt vh) + 16*(g4 gt vh) + 32*(g5 gt vh)
let code_d = 1*(d0 gt vh) + 2*(d1 gt vh) + 4*(d2 gt vh) + 8*(d3 gt vh) + 16*(d4 gt vh) + 32*(d5 gt vh)
let power_mw = -idd*vdd_avg*1e3
let tone_gain_db = 20*log10(vout_pp/0.01)
let vgb_vs_bias_mv = (vgb_final-vgb_alone)*1e3
let vgb_first_err_mv = (vgb_first-vgb_final)*1e3
let vgbs_trim_dev_mv = vgbs_dev_max*1e3
let done_us = t_done*1e6
print power_mw tone_gain_db vgb_vs_bias_mv vgb_first_err_mv vgbs_trim_dev_mv done_us code_g code_d
rusage totalcputime
.endc
.end
