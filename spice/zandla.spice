* zandla: three-stage distributed LNA with self-trimmed line terminations

.include lines.spice
.include da_core.spice


* Amplifier: lines, choke, drawn core, bias and decoupling, with the trim DAC outputs as pins.
* vgr and vgbs_sense are the bias loops' feedback inputs, tied to vgb and vgbs above; the bias
* bench drives them to open each loop under the whole IP's load.
.subckt zandla_amp rfin rfout vdd vss vcas iref vgb vgbs dsink ctlg ctld rg rr rt rd vgr vgbs_sense
Xgl rfin g1 g2 g3 gend gate_line
Xdl dend d1 d2 d3 rfout vss drain_line
Xch vdd dend choke
Xcore g1 g2 g3 gend d1 d2 d3 dend vcas vgb ctlg ctld rg rr rt rd vdd vss da_core
Xbias iref vgb vgr vgbs vgbs_sense dsink vdd vss bias
Xdec vgb vdd vss decap
.ends zandla_amp

* DAC string offsets, 96 and 72 string units
.param dac_gate_offset = 107.9e-6
.param dac_drain_offset = 55.2e-6

* Trim DACs. Neither span follows VDD, so the trimmed terminations hold when the supply moves:
* TERM_G's PMOS sees VGB less a fraction of VGBS, and TERM_D's sees a fraction of the drop from
* VDD to the string's end, which the bias block's follower holds under VDD.
.subckt trim_dacs code_g0 code_g1 code_g2 code_g3 code_g4 code_g5
+ code_d0 code_d1 code_d2 code_d3 code_d4 code_d5 ctlg ctld vgbs dsink vdd vss

* gate DAC: 96 string units from VGBS to code 0, 64 more to ground
XRg vgbs dacg_top vss rppd w=9e-6 l={dac_gate_offset}
Xdacg code_g0 code_g1 code_g2 code_g3 code_g4 code_g5 ctlg vss dacg_top vdd vss dac6n

* drain DAC: 72 string units from VDD to code 63, 64 more down to the follower
XRd vdd dacd_hi vss rppd w=9e-6 l={dac_drain_offset}
Xdacd code_d0 code_d1 code_d2 code_d3 code_d4 code_d5 ctld dacd_hi dsink vdd vss dac6
.ends trim_dacs

* Analog part, with the trim codes as pins
.subckt zandla_analog rfin rfout vdd vss vcas iref vgb refg refd rg rr rt rd
+ clk cmp_en sel swap cmp
+ code_g0 code_g1 code_g2 code_g3 code_g4 code_g5
+ code_d0 code_d1 code_d2 code_d3 code_d4 code_d5
+ vgr vgbs vgbs_sense
Xamp rfin rfout vdd vss vcas iref vgb vgbs dsink ctlg ctld rg rr rt rd vgr vgbs_sense zandla_amp
Xdacs code_g0 code_g1 code_g2 code_g3 code_g4 code_g5
+ code_d0 code_d1 code_d2 code_d3 code_d4 code_d5 ctlg ctld vgbs dsink vdd vss trim_dacs

* comparator path
Xmux rg refg rd refd sel swap cmp_p cmp_n vdd vss cal_mux
Xcmp cmp_p cmp_n clk cmp_en cmp cmp_b vdd vss cmp_sa
.ends zandla_analog

* The whole IP
.subckt zandla rfin rfout vdd vss vcas iref vgb refg refd rg rr rt rd clk rst_n done fail
Xan rfin rfout vdd vss vcas iref vgb refg refd rg rr rt rd
+ clk cmp_en sel swap cmp
+ code_g0 code_g1 code_g2 code_g3 code_g4 code_g5
+ code_d0 code_d1 code_d2 code_d3 code_d4 code_d5
+ vgb vgbs vgbs zandla_analog
Xcal clk rst_n cmp code_g0 code_g1 code_g2 code_g3 code_g4 code_g5
+ code_d0 code_d1 code_d2 code_d3 code_d4 code_d5 sel swap cmp_en done fail vdd vss term_cal_digital
.ends zandla
