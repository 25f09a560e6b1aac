* TERM_CAL logic in d_cosim (Verilator) with its bridges
*
* The including deck defines the model, with $ROOT replaced by the project root before the run:
*   .model term_cal_cosim d_cosim simulation="$ROOT/build/verilator/term_cal_cosim.so"
* d_cosim opens a relative path from the folder the deck runs in, so the path must be absolute.
* A library that fails to load is only reported as "d_cosim failed to load" and the run goes on
* with every output at 0, so a bench must look for that message.

.subckt term_cal_digital clk rst_n cmp code_g0 code_g1 code_g2 code_g3 code_g4 code_g5
+ code_d0 code_d1 code_d2 code_d3 code_d4 code_d5 sel swap cmp_en done fail vdd vss

* Inputs
ain [%vd(cmp vss) %vd(rst_n vss) %vd(clk vss)] [cmp_dig rst_n_dig clk_dig] term_cal_in
.model term_cal_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* Logic
* A reset held low from time zero is applied at the first rising edge of clk, since the
* Verilator model sees no falling edge of rst_n. The outputs read 0 until then.
* d_cosim maps the first element of each vector to the most significant bit,
* so both vectors are listed from din[2] and dout[16] down.
alogic [cmp_dig rst_n_dig clk_dig]
+ [fail_dig done_dig cmp_en_dig swap_dig sel_dig
+  code_d5_dig code_d4_dig code_d3_dig code_d2_dig code_d1_dig code_d0_dig
+  code_g5_dig code_g4_dig code_g3_dig code_g2_dig code_g1_dig code_g0_dig] term_cal_cosim

* Outputs
* The levels follow the deck parameter vdd, not the vdd pin.
aout [fail_dig done_dig cmp_en_dig swap_dig sel_dig
+  code_d5_dig code_d4_dig code_d3_dig code_d2_dig code_d1_dig code_d0_dig
+  code_g5_dig code_g4_dig code_g3_dig code_g2_dig code_g1_dig code_g0_dig]
+ [%vd(fail vss) %vd(done vss) %vd(cmp_en vss) %vd(swap vss) %vd(sel vss)
+  %vd(code_d5 vss) %vd(code_d4 vss) %vd(code_d3 vss) %vd(code_d2 vss) %vd(code_d1 vss) %vd(code_d0 vss)
+  %vd(code_g5 vss) %vd(code_g4 vss) %vd(code_g3 vss) %vd(code_g2 vss) %vd(code_g1 vss) %vd(code_g0 vss)]
+ term_cal_out
.model term_cal_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.ends term_cal_digital
