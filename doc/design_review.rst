Design review
=============

The plan was reviewed before design work began, and reviewed again later by reading the plan and the specification. Each finding below held for the plan. The table gives the failing case, how much it matters, the fix, and the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 28 12 34 26

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Trim polarity. The drain search kept its bits on the opposite comparator answer, so at ss_hot code_d ran to 63 and the low band rose 0.95 dB.
     - blocks ripple
     - Both searches keep a bit when the replica is above its reference (TERM_CAL).
     - Icarus test of term_cal with both senses and reversed-polarity runs; rf prints code_g and code_d at every corner.
   * - One-sided replica drop. A triode replica read at 50 mV while its termination sits at 0 V reads its MOS low, so the trim overshoots by 3.5 to 11%.
     - blocks ripple at ss_cold
     - Each replica is centred on its termination's DC point: RR at VGB - 25 mV, and RT at VDD + 20 mV, since TERM_D itself spans VDD to VDD - 10.5 mV (the choke's drop).
     - rf prints each termination's error from its conductance at 100 MHz after the trim.
   * - Comparator offset and kickback. A comparator small enough for the replica node still has an offset of several codes.
     - blocks ripple with mismatch
     - Each search runs direct and swapped and loads the rounded mean. A 200 ohm rppd in series with each reference matches the source impedances.
     - ripple_mismatch row (ten samples); trim bench of the comparator and mux.
   * - Gate NMOS headroom. At ss_cold the 0.5 um NMOS has 0.44 V of gate drive against a 0.40 to 0.46 V threshold.
     - may block ripple at ss_cold
     - Isolated p-well with its body at VGB, and a gate DAC whose range tracks VGB (see the 12-code case below).
     - rf at ss_cold: code_g and TERM_G's error.
   * - Trim before VGB settles. The first decisions fell before VGB had charged 200 pF.
     - blocks the function from power-up
     - TERM_CAL waits 128 cycles after reset.
     - startup bench from a supply ramp with reset released at once, printing VGB's error at the first decision.
   * - RF ports carry DC (RFIN at VGB, RFOUT at VDD).
     - blocks gain, power and function
     - The user AC-couples both ports; the benches place 1 nF at each.
     - startup prints VGB against the bias block alone; rf prints S21 at 0.1 GHz.
   * - Bias ratio drift with a plain diode reference (11 to 26% high from DIBL).
     - degrades margin
     - Low-voltage cascode reference with its cascode gate at VDD, closed through a follower to VGB.
     - bias bench: phase margin and each cell's current against 35 IREF.
   * - Noise at ss_hot with 3.0 mA cells (TERM_G only partly shielded at 3 GHz).
     - degrades margin
     - Cells at 3.5 mA.
     - rf prints each noise source's share at 3 GHz.
   * - CI time of a trim transient with ngspice's default time step.
     - degrades the 30-minute aim
     - Explicit maximum time step, tone only after DONE, and KLU for the startup transient (Sparse refactored nine times slower at ss_hot and ran past the time-out).
     - Each bench prints or logs its CPU time.
   * - The trim starts before VGB has charged the input's DC block (1 nF through TERM_G, 0.67 nC), which a transient from an operating point cannot show.
     - blocks the trim from power-up
     - The follower is strong when VGB is low (IREF's node pulls its gate to the rail), so VGB, the 200 pF and the 1 nF port capacitor settle within 2 mV in about 0.6 us, well inside the 2.56 us wait. The startup deck ramps VDD from zero with RST_N released at once.
     - startup: vgb_first_err_mv at every corner.
   * - The binding RF rows can pass on schematic cells while the drawn core is never simulated.
     - blocks sign-off of the drawn core
     - The three leaves are drawn. signoff/zandla_core.toml signs them off (DRC, LVS, one row on each leaf alone), and in signoff/zandla.toml they carry their layouts, so rf, startup, bias, trim and search simulate the extracted leaves.
     - zandla_core's drc, lvs and spec items; every row of signoff/zandla.toml.
   * - No figure measures the termination error, so a trim that misses its target passes every row.
     - blocks the trim's purpose
     - rf measures each termination's resistance at its line end at 100 MHz after the trim. The project's own rows hold both within 4% of 50 ohm at every corner and over the mismatch samples.
     - rows term_gate_error, term_drain_error and their mismatch rows in signoff/zandla.toml.
   * - The 12-code reserve and the gate NMOS sizing contradict each other at ss_cold, and one code moves the termination by far more than the budget's 0.4%.
     - blocks ripple at ss_cold
     - The gate DAC's string returns into VGB through an offset, so it spans VGB + 0.05 (VDD - VGB) to VDD (first 0.15, which left the NMOS on at code 0 at ff, 85 C and 1.32 V), and turns the NMOS off at code 0 at every corner and crossing. The search lands on code 46 at ss_cold, 17 codes from the top, and on code 5 or more at the fast corners (search bench, extracted leaves). A code at ss_cold moves TERM_G by about 3%, which the centred last step and the budget below take in.
     - rf at ss_cold: code_g and TERM_G's error.

Review of the landed circuit
----------------------------

The circuit that met every transistor row on schematic leaves was reviewed again before its core was drawn, by reading its netlists, benches and a trim waveform and by short runs. The figures below are from `signoff run` on both configurations, with the drawn leaves extracted, in the CI run that the README names, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 28 12 34 26

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - gm/ID 15 at 3.5 mA needs about 700 um of input device and 1.3 pF at each gate, which puts the gate line's cutoff near 5 GHz. The cell was built at 350 um, gm/ID 12.6 at typical.
     - degrades the method
     - No change of the bias point. The plan and the README state the as-built sizing. gm/ID is 11.9 to 14.1 S/V over the corners and 11.6 S/V at fast and hot (bias bench of the CI run of commit 9ccf070).
     - bias bench: gm_id at every corner.
   * - TERM_G trimmed 3.5% high at ss_cold, put down to the subthreshold replica read across 50 mV.
     - blocks the termination rows
     - The search bench showed two causes (schematic, ss_cold): about 1% from the replica, and 2 to 2.5% from the search, which stops on the last code whose replica is above 200 ohm while one gate code there is about 3%. The gate replica is now read across 25 mV (0.1% left at the balance at every corner), and its current, 127 uA, is 1.6% over the 125 uA that balances 200 ohm, which centres the last step on 50 ohm. In the CI run of commit 9ccf070 (extracted leaves) TERM_G after the trim lay within -2.06 to +0.94% over the corners, and at the code that the search by operating points finds within +0.12 to +0.96%. The trim at ss_hot ends one code below the search, which the rounded mean of the two searches allows.
     - term_gate_error, term_gate_search and term_gate_search_mismatch (tt, ss_cold, ss_hot).
   * - The bias mirror ran 18% over 35 IREF at ff, 85 C and 1.32 V: the follower's Vgs collapsed hot, IREF's node fell to 0.57 V and the reference's cascode left saturation. VGBS moved 72 mV from VGB.
     - blocks the mirror row at a crossing
     - The follower is replaced by a PMOS level shift and a gain stage into VGB, which hold IREF's node one PMOS Vgs above node A; VGBS is servoed to VGB by its own small amplifier, and a start-up branch pulls VGB up from zero. The mirror is within 0.9% of 35 IREF at every corner and at ff, 85 C at both supplies, VGBS within 1 mV of VGB, and the loop's phase margin at least 91 deg. The VGBS amplifier's own loop has no loop-gain run; it is shown only by the gate DAC settling within 0.07 LSB after each code step (trim bench), and by the start-up bench.
     - mirror, mirror_fast_hot (ff_cold at 85 C, 1.08 and 1.32 V), vgbs_tracking, bias_loop, trim_dac_settled.
   * - Ten tt samples moved TERM_D by up to +3.3% from its nominal trim, twice the budget, and no sample ran at ss_cold.
     - blocks the termination rows at ss_cold
     - The search bench finds each code by operating points and reads the termination at the code and at the exact balance, in seconds a sample. The replica's own spread is small (sigma 0.27% for TERM_D, 0.36 to 0.54% for TERM_G). A systematic +0.8 to 1.1% on TERM_D came from centring its replica on the middle of TERM_D's DC span, where the line sees the channel's conductance at its line end: RT and REFD moved 5 mV down. The trimmed TERM_D samples now lie within -0.67 to -0.21% in rf.
     - term_drain_error_mismatch (rf), term_*_search_mismatch at tt, ss_cold and ss_hot.
   * - The drawn leaves could not pass LVS: their schematics held ideal wire estimates, and Magic cannot extract term_gate's isolbox.
     - blocks sign-off of the core
     - The drawn leaves lost their wire estimates. term_gate is simulated from a netlist that a make step writes (Magic's extraction plus the isolbox at its drawn size). signoff 1.6c stops at the isolbox in the schematic, so make lvs-term-gate runs the kit's KLayout deck on term_gate and must match; the deck never connects an isolbox's buried layer to metal, so the isolbox's n-well port is exempt there and the ring's tie to vdd is checked in Magic's extraction only.
     - zandla_core lvs (open with a tool: reason for term_gate), make lvs-term-gate in make test.
   * - Extraction splits every finger into a device: the 140-finger cells became 980 devices and the trim transient at ss_hot would pass its 30-minute limit.
     - blocks CI's time limit
     - The cell is 35 fingers of 10 um (70 devices a cell, about 1.3 ohm of gate resistance with both finger ends contacted). The trim transients start from a supply ramp on KLU, with reltol 1e-3, 500 ps clock edges and steps of up to 5 ns, and the startup tone window forces 31 ps steps by a source of its own. On a netlist split into fingers at tt the trim transient took 13,354 points against 31,663, with the same codes. In the CI run of commit 9ccf070 an rf run took 392 to 463 CPU seconds and a startup run 454 to 567, and CI took 28 minutes on 8 cores.
     - bench CPU times in the README; CI's wall time.
   * - Extraction is capacitance only, so the metal resistance of the termination and replica rails is never simulated.
     - blocks the termination rows in silicon
     - Rails fed at the row centre, 8 um of Metal2 and Metal3. By hand, the termination paths add 0.18% (TERM_D) and 0.20% (TERM_G), the replica paths 0.30% and 0.29% (0.24 to 0.48% with the rules' maximum sheet and via resistances). term_drain extracted with parasitics = "rc" once outside CI lowered its code-0 conductance by 0.24 to 0.29%, of which about 0.17% is the rppd end contacts that Magic adds, leaving about 0.12% for the metal.
     - the estimate here; the rc run of term_span on term_drain outside CI.

Termination error budget
------------------------

After the mend the terms are, for TERM_G at ss_cold, where they are largest: the search's last step of about 3.4%, centred, within -1.6 and +1.8%; the replica at its balance 0.1%; replica to termination mismatch 1.6% (3 sigma of the search bench's samples); rail resistance 0.3%. Their sum is within -3.3 and +3.8%. TERM_D's step is about 1.4% and is not centred, so it trims 0 to 1.4% low, plus 0.8% of mismatch at 3 sigma. The comparator's offset cancels in the swapped search as long as neither search reaches a rail. The nearest rails are 8 codes below the gate search at ff_cold and 11 codes below the drain search at the slow corners (search bench); a 3-sigma offset is about 6 drain codes. At ff_cold the whole span from code 0 to the target is 3.7% of TERM_G (19.27 mS at code 0, term_span), so even a search that ends at code 0 leaves the averaged code within about 2%.

Review of the built specification
---------------------------------

The signed-off IP was read again for what its simulations leave out: the gain cell's gate resistance and the bounds of its extracted gate capacitance, the isolbox's n-well, the band's low edge, the model's tones and the datasheet. The figures below are from the CI run that the README names (commit 927fe9c), unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 28 12 34 26

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The gain cell's gate resistance was never simulated: a 0.6 um Metal1 feed of about 7 ohm, a capacitance-only extraction, and cells on the MOS model without gate resistance. With 7 ohm in each gate the ripple at tt rose from 0.39 to 1.18 dB.
     - blocks ripple in silicon
     - The pin sits on a 2 um Metal1 and Metal2 gate bar with 2.5 um Metal1 runs up both sides. By hand, the bar runs 8 um from the pin's edge to each run, 4 squares of Metal1 and Metal2 in parallel, 0.20 ohm a side and 0.10 ohm for the two sides together at the sheet resistances of the kit's Magic extraction rules (110 and 88 mohm/sq), 0.12 ohm at their high corner (135 and 103). The input and the cascode are on the kit's RF model (rfmode = 1), which signoff carries into every extracted finger. `make rc-da-cell` (commit ddaa9ca, tt) extracts the cell with its wiring resistance: its input resistance at 5 GHz is 7.23 ohm against 6.18 capacitance-only, 1.05 ohm more, where the benches add 0.85 ohm above the leaf. Magic's rc extraction gives poly no sheet resistance but counts every poly contact (15 ohm nominal, 0.21 ohm for the 70), which the RF model's rgo (its gate resistance besides the poly sheet) also stands for, so that run's gate, about 3.0 ohm with the RF model's 1.97, sits above the hand figure of 2.33 ohm (2.82 at the high corner) and is the upper estimate; the whole IP then gives S21 at 2 GHz 9.42 dB (9.59 capacitance-only), bandwidth 10.61 GHz (10.67), ripple 0.17 dB (0.17) and S11 -15.4 dB; at the upper bound of the gate capacitance 9.09 dB, 9.59 GHz and 0.59 dB, at the lower 9.75 dB, 11.62 GHz, 0.61 dB and -13.5 dB.
     - cell_input_resistance in signoff/zandla_core.toml; every RF row on the RF model; the rc run outside CI.
   * - The RF model's gate resistance depended on the instance split: its 40 ohm rgo comes once per instance, so 35 single-finger instances and one 35-finger instance differ by 39 ohm of gate resistance and 3.3 GHz of bandwidth at ss_hot.
     - the bandwidth was the extractor's, not the layout's
     - The drawn gate, from its bar, runs, rungs, strap bars, 70 poly contacts and salicided poly, is 2.33 ohm (2.82 at the high sheet and contact corner) for 8 um fingers. The RF model gives Magic's 35 fingers 1.97 ohm, so each cell's gate in spice/da_core.spice takes 0.85 ohm more. The row holds the extracted cell's input resistance at 5 GHz between the drawn gate and 3 ohm over the cell as drawn: 6.18 ohm at tt, 5.81 to 6.61 ohm over the corners.
     - cell_input_resistance at every corner.
   * - The cells' gate capacitance rested on one extraction basis. signoff gives the fingers pre_layout = 0, which drops the model's overlap, and Magic gives back only the stripes' coupling. With the RF model the bound was wider: the ripple at ss_hot was 0.77 dB at pre_layout = 1.
     - blocks ripple at the upper bound
     - tools/gate_load.py compares one 8 um finger at the cell's bias both ways (tt): each cell's gate lacks 162 fF (the rest of the input's Cgs, and twice its Cgd, since node A follows the gate at about -1) and its drain 43 fF, which spice/da_core.spice carries above the leaf. The lines (1.7 nH sections) are designed on that estimate. The bound bench runs the searched codes with every finger at pre_layout = 1 and with the extraction alone. Upper bound: S21 at 2 GHz at least 8.67 dB, bandwidth at least 9.62 GHz, ripple at most 0.58 dB, S11 at most -15.1 dB. Lower bound: at least 9.28 dB and 11.55 GHz, ripple at most 0.65 dB, S11 at most -12.3 dB. term_gate's own netlist puts its MOS at pre_layout = 0, the basis that signoff gives Magic's extractions.
     - bound_* and lower_bound_* rows at every corner.
   * - The isolbox's n-well exemption hid a real open: with the Metal1 and Via1 of term_gate's vdd landing removed, KLayout's LVS still matched and the netlist still wrote the isolbox on vdd.
     - blocks silicon
     - The step that writes term_gate's netlist takes the isolbox's n-well net from Magic's extraction and stops on a floating deep n-well node.
     - planted fault nwell_ring_open in signoff/zandla_core.toml, caught.
   * - Below the band VGB is no AC ground: with 1 nF at both ports S21 peaked 1.5 to 1.7 dB above its 2 GHz value at 12 to 24 MHz, and the datasheet put the low corner near 3 MHz.
     - misleads a user
     - RFOUT is coupled with 68 pF, which rolls the gain off below the band with the 1 uH choke. Below 100 MHz S21 now rises at most 0.44 dB above its 2 GHz value (ff_cold). The datasheet states the low edges: S11 at -10 dB or better from 29.7 to 42.0 MHz up, S21 within 0.75 dB of its band's centre from 20.9 to 23.2 MHz up. A larger VGB decoupling (800 pF to ground it down to 6 MHz) was not taken.
     - rf: s11_low_edge_mhz and s21_low_edge_mhz at every corner, in the datasheet's table.
   * - The model's IIP3 and the transistor record used different tones, and the model held VGB as an ideal ground.
     - about 0.6 dB against 10 dB of margin
     - VGB's admittance, fitted in the amplifier at each corner, is in the model behind TERM_G. The model bench and `make iip3-record` use the same tones, 2.00 and 2.04 GHz, and the model bench also reads the model as the record reads the transistors (doc/model.md).
     - model.iip3_2g_dbm; the comparison in doc/model.md.
   * - The datasheet put RFOUT at VDD and split the power only in words.
     - misleads a user
     - The ports table gives RFIN at 0.50 to 0.62 V and RFOUT about 115 mV under VDD, from rf's operating point, and the datasheet has a power table by block at tt from the same run.
     - rf: rfin_dc_v, rfout_dc_v and the supply currents by block.
   * - The drawn leaves are dense (da_cell Metal5 85.5% and TopMetal1 80.3% over its outline, term_drain Metal3 70.3%), and fill over them would add capacitance that the extraction does not hold.
     - tape-out
     - The datasheet gives each leaf's densities (tools/layout_density.py) and where fill must be blocked.
     - the datasheet.
   * - The RF model costs CPU: a trim transient about a third more, a held-code .ac about half more.
     - CI's time limit
     - rf's trim transient takes the cells off the RF model (rfmode = 0), and the searches' DC runs do too; every small-signal, noise and tone figure is on the RF model. The startup bench trims on the RF model, and the two land on the same codes at every corner (the datasheet's comparison). Mismatch samples run the forward transfer alone, and the bound bench and the reset codes' run drive port 1 alone. CI took 34 minutes 1 second on 8 cores, 12,628 CPU seconds of benches.
     - the datasheet's code comparison; bench CPU times and CI's wall time in the README.
   * - TERM_CAL never reported a failed trim. A comparator stuck at either level ends the direct and swapped searches on opposite rails, an open or shorted replica or a reference beyond the DAC's span ends both on one rail, and in each case a code was loaded and DONE rose as usual.
     - a part out of specification with DONE high
     - TERM_CAL has a fail output, the pin FAIL, high with DONE when both searches of a pair end on the same rail or more than 55 codes apart. rf prints it after the trim as trim_fail, and the trim_fail rows hold it at 0 at every corner and mismatch sample. The datasheet says what the user does with a failure.
     - logic bench: cocotb cases that must raise FAIL (comparator stuck at 0 and at 1, each replica open and shorted, each reference beyond its end of the span) and the cases below that must not; trim_fail and trim_fail_mismatch; planted fault comparator_stuck (outp of the comparator's latch held high), caught by trim_decisions on the trim bench (7 wrong answers at tt), since in the CI run of commit a19e8fc the whole IP's trim transient with the latch pinned lost its operating point at ss_cold and gave trim_fail no value there. `signoff sim signoff/zandla.toml rf` on commit c5fa009 gives trim_fail 0 at ss_cold (codes 48 and 11) and ff_cold (14 and 37), and with the fault planted at tt codes 32 and 32, TERM_G -38.2%, TERM_D +10.2%, 1.10 dB of ripple and trim_fail 1.
   * - The flow timed cmp 4 ns after the rising clock edge, but the StrongARM strobes while the clock is low, so cmp changes after the falling edge and its decision time was never part of the slack.
     - signed-off slack overstated
     - flow/constraint.sdc times cmp from the falling edge with a maximum delay of 6.0 ns, the time after which benches/trim.sp checks every answer, and tests/test_cmp_timing.py holds the two equal. The trim bench's worst decision time is 4.275 ns at ss_cold (`signoff sim signoff/zandla.toml trim --corner ss_cold` with the bench of commit 9a5b536), so the figure has 1.7 ns of margin. The flow on commit 6c7eb84 gives a setup slack of 1.067 ns at the slow corner and 2.801 ns at the fast one, hold 0.371 and 0.092 ns.
     - flow_setup and flow_hold; trim_decisions; tests/test_cmp_timing.py.
   * - A flag on rails alone would flag good parts. Where a replica's curve is flat near one end of the span, a comparator offset of a few mV sends one search of a good pair to a rail while the other lands in range.
     - false failures
     - One search on a rail raises nothing. A stuck comparator parts a pair by 63 codes, and 3 mV of offset parts one by at most 47 on the search bench's replica curves with the balance moved to every code, 30 at each corner's own balance (the logic bench's model replayed on tb/cocotb/balance_curves.py in 0.25 mV steps), so the limit of 55 leaves 8 codes each way. The datasheet states that a reference error which moves the code within the span raises nothing. The replicas' MOS-off end still sits within 3 mV of some targets at ff_cold, which is analog work outside TERM_CAL.
     - logic bench: the four corners' curves at their own balance with offsets to 3 mV in 0.25 mV steps and moved to every code from 1.5 to 62.5 with -3, 0 and +3 mV, FAIL low after each of 844 trims; pairs 55 codes apart (low) and 56 (high).
   * - The VGBS servo had two low poles, sense_out and VGBS's 40 pF, so 2.4 to 15.3 deg of margin, and VGBS rang through the trim.
     - trim codes off
     - sense_out's capacitor moved across M17, as a Miller capacitor.
     - vgbs_loop, vgbs_loop_crossings, vgbs_during_trim.
