* TERM_CAL co-simulation smoke test with a behavioural comparator

.param vdd=1.2
.param lsb=0.2m
.param target_g=21.3
.param target_d=44.6
.param offset=0.7m

.model term_cal_cosim d_cosim simulation="$ROOT/build/verilator/term_cal_cosim.so"
.include "$ROOT/spice/term_cal_digital.spice"

* Bench
vdd vdd 0 {vdd}
vclk clk_bench 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clk_bench clk 50
cclk clk 0 100f
vrst rst_n 0 pwl(0 0 100n 0 100.1n {vdd})

xlogic clk rst_n cmp code_g0 code_g1 code_g2 code_g3 code_g4 code_g5
+ code_d0 code_d1 code_d2 code_d3 code_d4 code_d5 sel swap cmp_en done fail vdd 0 term_cal_digital

* Replicas
bcode_g code_g 0 v=(v(code_g0) + 2*v(code_g1) + 4*v(code_g2) + 8*v(code_g3) + 16*v(code_g4) + 32*v(code_g5)) / {vdd}
bcode_d code_d 0 v=(v(code_d0) + 2*v(code_d1) + 4*v(code_d2) + 8*v(code_d3) + 16*v(code_d4) + 32*v(code_d5)) / {vdd}
bsense sense 0 v=v(sel) > {vdd/2} ? {lsb}*({target_d} - v(code_d)) : {lsb}*({target_g} - v(code_g))

* Comparator
* The offset belongs to the comparator inputs, so the swap reverses the sense but not the offset.
bdiff diff 0 v=(v(swap) > {vdd/2} ? -v(sense) : v(sense)) + {offset}
adecide [%v(diff)] [decision] decide
.model decide adc_bridge in_low=0 in_high=0 rise_delay=100p fall_delay=100p
aclock [%v(clk) %v(cmp_en)] [clk_dig cmp_en_dig] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
ainvert clk_dig clk_b inverter
.model inverter d_inverter rise_delay=50p fall_delay=50p
agate [clk_b cmp_en_dig] fire gate
.model gate d_and rise_delay=50p fall_delay=50p
alatch decision fire null null cmp_dig cmp_b latch
.model latch d_dff clk_delay=100p
aanswer [cmp_dig] [cmp] answer
.model answer dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

.meas tran code_g_reset find v(code_g) at=50n
.meas tran code_d_reset find v(code_d) at=50n
.meas tran code_g_wait find v(code_g) at=2.6u
.meas tran code_d_wait find v(code_d) at=2.6u
.meas tran cmp_en_wait find v(cmp_en) at=2.6u
.meas tran t_cmp_en_on when v(cmp_en)={vdd/2} rise=1
.meas tran t_cmp_en_off when v(cmp_en)={vdd/2} fall=1
.meas tran t_done when v(done)={vdd/2} rise=1
.meas tran done_end find v(done) at=3.75u
.meas tran fail_end find v(fail) at=3.75u
.meas tran fail_wait find v(fail) at=2.6u
.meas tran cmp_en_end find v(cmp_en) at=3.75u
.meas tran code_g_end find v(code_g) at=3.75u
.meas tran code_d_end find v(code_d) at=3.75u

.control
set num_threads=1
tran 10p 3.8u
.endc

.end
