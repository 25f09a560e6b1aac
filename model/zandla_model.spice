* zandla behavioural model: three cells on the gate and drain lines, choke, terminations and VGB
*
* Devices are the Verilog-A modules of zandla_model.va (build/model/zandla_model.osdi).
* Every voltage is small-signal about the bias, so VDD and VSS are this model's ground.
* TERM_G returns into its own node vgb, which the gate bias ties to ground.
* The fitted parameters (cell_*, term_*, vgb_*, pad_capacitance) come from the model bench.

.subckt zandla_model rfin rfout

* design values of spice/lines.spice (lsec, lend, qline and the choke), kept here on
* purpose: a slip in the circuit then shows up as a gain difference against the transistors
.param section = 1.7n
.param end_section = {0.85*section}
.param port_section = {section/2}
.param line_quality = 10
.param quality_frequency = 5g
.param choke_inductance = 1u
.param choke_resistance = 1

* gate line
Ngate1 rfin g1 line inductance={port_section}
Ngate2 g1 g2 line inductance={section}
Ngate3 g2 g3 line inductance={section}
Ngate4 g3 gend line inductance={end_section}

* gain cells
Ncell1 g1 d1 cell
Ncell2 g2 d2 cell
Ncell3 g3 d3 cell

* drain line and its padding
Ndrain1 dend d1 line inductance={end_section}
Ndrain2 d1 d2 line inductance={section}
Ndrain3 d2 d3 line inductance={section}
Ndrain4 d3 rfout line inductance={port_section}
Cpad1 d1 0 {pad_capacitance}
Cpad2 d2 0 {pad_capacitance}
Cpad3 d3 0 {pad_capacitance}

* choke, terminations and VGB
Nchoke dend 0 choke
Nterm_gate gend vgb term_gate
Nterm_drain dend 0 term_drain
Ngate_bias vgb gate_bias

.model line zandla_line_section quality={line_quality} quality_frequency={quality_frequency}
.model choke zandla_choke inductance={choke_inductance} series_resistance={choke_resistance}
+ quality={line_quality} quality_frequency={quality_frequency}
.model cell zandla_cell gm={cell_gm} gm2={cell_gm2} gm3={cell_gm3}
+ gate_capacitance={cell_gate_capacitance} channel_capacitance={cell_channel_capacitance}
+ channel_resistance={cell_channel_resistance} zero_time={cell_zero_time} pole_time={cell_pole_time}
+ drain_conductance={cell_drain_conductance} drain_capacitance={cell_drain_capacitance}
+ drain_resistance={cell_drain_resistance} feedback_capacitance={cell_feedback_capacitance}
+ gamma={cell_gamma}
.model term_gate zandla_termination conductance={term_g_conductance}
+ quadratic={term_g_quadratic} cubic={term_g_cubic}
+ capacitance={term_g_capacitance}
.model term_drain zandla_termination conductance={term_d_conductance}
+ quadratic={term_d_quadratic} cubic={term_d_cubic}
+ capacitance={term_d_capacitance}
.model gate_bias zandla_gate_bias capacitance={vgb_capacitance} conductance={vgb_conductance}
+ loop_frequency={vgb_loop_frequency} loop_quality={vgb_loop_quality}
.ends zandla_model
