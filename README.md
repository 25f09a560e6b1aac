# zandla

zandla is a three-stage distributed low-noise amplifier for IHP SG13G2, designed at transistor level. It gives 9.2 to 10.6 dB of gain over the corners, flat from 100 MHz to 6 GHz with a ripple of 0.21 dB or less, with a 3-dB band past 10.4 GHz at 50 ohm on both ports, from a 1.2 V supply. Its core (the three gain cells and both terminations with their replicas) is drawn in Magic and signed off extracted, with the gain cells on the kit's RF model and the gate capacitance that the extraction leaves out carried as a load estimate. It is meant as the wideband front end of a cognitive-radio receiver. Its two line terminations trim themselves once after reset, against a reference from the bench, so the match and the low-band gain hold over process and temperature.

## Block diagram

```
      DC block, 1 nF (off core)                    VGB (200 pF) <-- BIAS <-- IREF
 RFIN --||-- Lg/2 -+- Lg -+- Lg -+- 0.85 Lg -- TERM_G ---+
                  CELL1  CELL2  CELL3             ^ DAC_G (0.4 VGBS .. 0)
 VDD -- CHOKE --+  |      |      |                |
 VDD -- TERM_D -+- 0.85 Ld -+- Ld -+- Ld -+- Ld/2 --||-- RFOUT
          ^ DAC_D (VDD - span .. VDD)               DC block, 68 pF (off core)
          +---- code_d, code_g <-- TERM_CAL <-- cmp <-- CMP_SA <-- CAL_MUX <-- RG, REFG, RD, REFD
                                      ^ CLK, RST_N
```

Each cell is a cascoded common-source sg13_lv pair at 3.5 mA, 35 fingers of 8 um each (280 um), biased by a low-voltage cascode mirror whose reference is one finger of the same 8 um (1:35 from IREF). The specification's method names a gm/ID of about 15 S/V; at 3.5 mA that would take about 700 um of width and 1.3 pF at each gate, which would put the gate line's cutoff near 5 GHz. The input device is 280 um instead and runs at a gm/ID of 11.0 to 13.0 S/V over the corners (bias bench, `gm_id`, in the CI run named under Results), which buys the 10 GHz band with the gain's margin. The input and the cascode are on the kit's RF model (rfmode = 1), so the extracted fingers carry their gate resistance; each cell's gate in spice/da_core.spice adds the 0.85 ohm by which the drawn gate (2.82 ohm at the high sheet and contact corner, by hand from its bar, strap and contacts) exceeds what the model gives Magic's 35 fingers, and 162 fF of gate and 43 fF of drain capacitance that the extraction drops (tools/gate_load.py). The input wave travels down the gate line and dies in TERM_G. Each cell's drain current joins the forward wave on the drain line, which reaches RFOUT in phase, while the backward wave dies in TERM_D. The lines are lumped 1.7 nH sections with Q = 10 at 5 GHz and sit outside the drawn core with the choke, the port DC blocks and the decoupling.

Each termination is 16 rppd units in parallel with 16 triode PMOS units (in an n-well at VGB for TERM_G, at VDD for TERM_D). Neither DAC's span follows VDD, so the trimmed terminations hold when the supply moves: DAC_G's string hangs from VGBS to ground, so TERM_G's drive is a fraction of VGB, and DAC_D's string hangs from VDD to a follower that the bias block holds a fixed drop under VDD. A four-unit replica of each, centred on the potential of its termination's line end, is compared with a bench reference by a StrongARM comparator. The gate replica is read across 25 mV, since the gate PMOS runs in weak inversion at ss_cold, and its current is 0.8% over the value that balances 200 ohm, which centres the search's last step on 50 ohm. TERM_CAL raises FAIL when a pair of searches ends on one rail or more than 55 codes apart. TERM_CAL waits 128 clock cycles after reset for VGB, then runs a 6-bit SAR search on each replica twice, once with the comparator's inputs swapped, and loads the rounded mean, so the comparator's offset cancels.

## Results

The binding rows are judged on the extracted core with the lines, at the corners of the specification: tt (1.2 V, 27 C), ss_cold and ss_hot (1.08 V, -40 and 85 C, slow models) and ff_cold (1.32 V, -40 C, fast models). The crossings beyond them (fast and hot at both supplies, each process against the opposite passives) are in doc/crossings.md: every row that those runs judge holds there except cell_gm, the project's own row on one gain cell, which gives 37.8 mS against 38 at fast and hot (doc/failures.md, with the whole IP's bound figures at that crossing).

<!-- results: written by tools/results_table.py -->
From CI run (.ci/run on a clean clone) of commit 9eaaa3d, 2026-12-25. The drawn leaves are their extraction, every other block its schematic.

| row | what | limit | tt | worst | at | status |
|---|---|---|---|---|---|---|
| gain_2g | S21 at 2 GHz | at least 7 dB | 9.726 | 9.1872 | ss_hot | met on the schematic |
| bandwidth | 3-dB bandwidth, from the mean S21 over 0.1 to 6 GHz | at least 7 GHz | 10.64 | 10.483 | ff_cold | met on the schematic |
| input_match | worst S11 from 0.1 to 6 GHz, after calibration | at most -10 dB | -15.72 | -15.338 | ff_cold | met on the schematic |
| noise_figure | noise figure at 3 GHz, from .noise | at most 5.5 dB | 3.855 | 4.4479 | ss_hot | met on the schematic |
| ripple | half the peak-to-peak S21 from 0.1 to 6 GHz, after calibration | at most 0.75 dB | 0.1652 | 0.16523 | tt | met on the schematic |
| ripple_mismatch | the same with device mismatch, every sample trimmed from reset | at most 0.75 dB |  | 0.20348 | tt sample 3 | met on the schematic |
| iip3 | two-tone IIP3 at 2 GHz, from the behavioural model fitted at the corner | at least -10 dBm | 1.24 | -0.54574 | ss_cold | met on the schematic |
| power | supply power after the trim has finished | at most 16 mW | 13.26 | 13.262 | tt | met on the schematic |
| stability | least Rollett stability factor K from 1 MHz to 20 GHz | at least 1 | 6.878 | 6.878 | tt | met on the schematic |
| bias_loop | phase margin of the bias mirror's follower loop | at least 45 deg | 102.9 | 88.472 | ff_cold | met on the schematic |
| vgbs_loop | phase margin of the amplifier loop that holds VGBS, the gate DAC's return, at VGB | at least 45 deg | 69.67 | 64.477 | ff_cold | met on the schematic |
| function_typ | 2 GHz tone gain after the trim logic has finished, from reset | at least 7 dB | 9.695 | 9.6948 | tt | met on the schematic |
| function | the same at every corner | at least 7 dB | 9.695 | 9.1487 | ss_hot | met on the schematic |
| model_agreement | model S21 at 2 GHz against the transistor netlist, magnitude of the difference | at most 0.5 dB | 0.05979 | 0.077506 | ss_cold | met on the schematic |
| logic_bench | failed checks of the self-checking bench and the reset test | at most 0 | 0 | 0 | tt | met |
| flow_setup | worst setup slack over the slow and fast corners | at least 0 ns | 1.067 | 1.0675 | tt | met |
| flow_hold | worst hold slack over the slow and fast corners | at least 0 ns | 0.0922 | 0.0922 | tt | met |
| flow_violations | routing and DRC violations left by the flow | at most 0 | 0 | 0 | tt | met |
| output_match | worst S22 from 0.1 to 6 GHz | at most -10 dB | -13.33 | -13.276 | ss_cold | met on the schematic (stretch) |
| bandwidth_stretch | 3-dB bandwidth | at least 10 GHz | 10.64 | 10.483 | ff_cold | met on the schematic (stretch) |
| term_gate_error | TERM_G's resistance after the trim against 50 ohm, from its conductance at 100 MHz | at least -4, at most 4 % | -1.61 | -1.6097 | tt | met on the schematic |
| term_drain_error | TERM_D's resistance after the trim against 50 ohm, from its conductance at 100 MHz | at least -4, at most 4 % | 0.06664 | -0.4419 | ss_cold | met on the schematic |
| term_gate_error_mismatch | the same with device mismatch, every sample trimmed from reset | at least -4, at most 4 % |  | -2.4508 | tt sample 5 | met on the schematic |
| term_drain_error_mismatch | the same with device mismatch, every sample trimmed from reset | at least -4, at most 4 % |  | -1.1843 | tt sample 3 | met on the schematic |
| trim_fail | TERM_CAL's fail output after the trim from reset | at most 0 | 0 | 0 | tt | met on the schematic |
| trim_fail_mismatch | the same with device mismatch, every sample trimmed from reset | at most 0 |  | 0 | tt sample 1 | met on the schematic |
| vgb_at_first_decision | VGB at the first comparator decision against its final value, from a supply ramp with reset released at once | at least -2, at most 2 mV | -0.0046 | -0.0164 | ss_hot | met on the schematic |
| vgb_against_bias | VGB in the whole IP against the bias block alone | at least -5, at most 5 mV | 0.0547 | 0.0633 | ss_hot | met on the schematic |
| vgbs_during_trim | VGBS's largest departure from its settled value between the first comparator decision and DONE, from a supply ramp with reset released at once | at most 1 mV | 0.1883 | 0.28821 | ff_cold | met on the schematic |
| mirror | worst cell current against 35 IREF | at most 5 % | 0.5855 | 1.4061 | ss_cold | met on the schematic |
| mirror_fast_hot | the same with fast devices at 85 C, at both supply ends | at most 5 % |  | 0.33566 | ff_cold temp=85 vdd=1.08 | met on the schematic |
| vgbs_loop_crossings | the VGBS loop's phase margin at both supply ends crossed with both temperature ends, for each MOS corner | at least 45 deg |  | 64.247 | ff_cold temp=-40 vdd=1.08 | met on the schematic |
| vgbs_tracking | the gate DAC's feed (VGBS) against VGB | at least -5, at most 5 mV | -1.371 | -1.8002 | ss_hot | met on the schematic |
| trim_inputs_settled | each comparator input's distance from its settled value when the comparator fires | at most 100 uV | 24 | 42.571 | ss_cold | met on the schematic |
| trim_dac_settled | worst DAC output error when the comparator fires, 30 ns after a code step | at most 0.25 LSB | 0.07059 | 0.14683 | ss_hot | met on the schematic |
| trim_decisions | wrong or unheld comparator answers over the bench's sequence of 0.3 mV inputs | at most 0 | 0 | 0 | tt | met on the schematic |
| term_gate_search | TERM_G against 50 ohm at the code that a search by operating points finds | at least -4, at most 4 % | -0.5548 | -0.90572 | ss_hot | met on the schematic |
| term_drain_search | TERM_D against 50 ohm at the code that a search by operating points finds | at least -4, at most 4 % | -0.609 | -0.609 | tt | met on the schematic |
| term_gate_search_mismatch | the same with device mismatch at the typical and both slow corners | at least -4, at most 4 % |  | -1.4453 | ss_cold sample 9 | met on the schematic |
| term_drain_search_mismatch | the same with device mismatch at the typical and both slow corners | at least -4, at most 4 % |  | -1.061 | ss_cold sample 1 | met on the schematic |
| term_gate_supply_low | TERM_G against 50 ohm with the searched codes held and the supply 5% under the corner's | at least -4, at most 4 % | -1.373 | -1.8062 | ss_hot | met on the schematic |
| term_gate_supply_high | TERM_G against 50 ohm with the searched codes held and the supply 5% over the corner's | at least -4, at most 4 % | 0.1809 | 1.4893 | ss_cold | met on the schematic |
| term_drain_supply_low | TERM_D against 50 ohm with the searched codes held and the supply 5% under the corner's | at least -4, at most 4 % | 0.1704 | 0.76362 | ss_cold | met on the schematic |
| term_drain_supply_high | TERM_D against 50 ohm with the searched codes held and the supply 5% over the corner's | at least -4, at most 4 % | -1.509 | -1.6356 | ss_cold | met on the schematic |
| term_gate_code_off_rails | TERM_G's searched code, at least 4 codes from either rail, so that a rail can mean a failed trim | at least 4, at most 59 | 36 | 41 | ss_hot | met on the schematic |
| term_drain_code_off_rails | TERM_D's searched code, at least 4 codes from either rail, so that a rail can mean a failed trim | at least 4, at most 59 | 27 | 11 | ss_hot | met on the schematic |
| bound_gain_2g | S21 at 2 GHz with every cell finger at pre_layout = 1, at the searched codes | at least 7 dB | 9.398 | 8.8824 | ss_hot | met on the schematic |
| bound_bandwidth | 3-dB bandwidth with every cell finger at pre_layout = 1, at the searched codes | at least 7 GHz | 9.846 | 9.6084 | ff_cold | met on the schematic |
| bound_input_match | worst S11 from 0.1 to 6 GHz with every cell finger at pre_layout = 1, at the searched codes | at most -10 dB | -15.54 | -15.307 | ff_cold | met on the schematic |
| bound_ripple | gain ripple from 0.1 to 6 GHz with every cell finger at pre_layout = 1, at the searched codes | at most 0.75 dB | 0.4599 | 0.52699 | ss_cold | met on the schematic |
| lower_bound_gain_2g | S21 at 2 GHz with the cells as extracted and no gate load estimate, at the searched codes | at least 7 dB | 10.06 | 9.5032 | ss_hot | met on the schematic |
| lower_bound_bandwidth | 3-dB bandwidth with the cells as extracted and no gate load estimate, at the searched codes | at least 7 GHz | 11.76 | 11.508 | ss_hot | met on the schematic |
| lower_bound_input_match | worst S11 from 0.1 to 6 GHz with the cells as extracted and no gate load estimate | at most -10 dB | -13.95 | -13.205 | ss_hot | met on the schematic |
| lower_bound_ripple | gain ripple from 0.1 to 6 GHz with the cells as extracted and no gate load estimate | at most 0.75 dB | 0.6631 | 0.66305 | tt | met on the schematic |
| gain_step_ripple | gain ripple from 0.1 to 6 GHz at the 6-dB point, at the searched codes | at most 0.75 dB | 0.1878 | 0.20789 | ss_hot | met on the schematic |
| gain_step_input_match | worst S11 from 0.1 to 6 GHz at the 6-dB point, at the searched codes | at most -10 dB | -15.54 | -15.317 | ff_cold | met on the schematic |
| gain_step_output_match | worst S22 from 0.1 to 6 GHz at the 6-dB point, at the searched codes | at most -10 dB | -13.64 | -12.861 | ff_cold | met on the schematic |
| gain_step_monotonic | largest change of S21 at 2 GHz from one VCAS sweep point to the next lower, from VDD down to the 6-dB point | at most 0 dB | -0.6378 | -0.4746 | ff_cold | met on the schematic |
| gain_step_term_gate | TERM_G against 50 ohm at the code that a search by operating points finds with VCAS at the 6-dB point | at least -4, at most 4 % | -0.5486 | -0.97694 | ss_cold | met on the schematic |
| gain_step_term_drain | TERM_D against 50 ohm at the code that a search by operating points finds with VCAS at the 6-dB point | at least -4, at most 4 % | -1.511 | -1.511 | tt | met on the schematic |

The drawn leaves alone (signoff/zandla_core.toml, extracted):

| row | what | limit | tt | worst | at | status |
|---|---|---|---|---|---|---|
| cell_gm | one gain cell's transconductance at 2 GHz and 3.5 mA | at least 38 mS | 40.66 | 38.406 | ss_hot | met |
| cell_input_resistance | one gain cell's input resistance at 5 GHz: at least its drawn gate (2.33 ohm), at most 3 ohm over the cell as drawn, which keeps NF at 3 GHz at 4.5 dB at ss_hot | at least 2.33, at most 9.5 ohm | 6.181 | 6.6121 | ss_hot | met |
| gate_span_low | TERM_G's conductance at gate code 0, 3% under 20 mS or more | at most 19.4 mS | 15.82 | 17.472 | ff_cold | met |
| gate_span_high | TERM_G's conductance at gate code 63, 10% over 20 mS or more | at least 22 mS | 25.01 | 22.631 | ss_cold | met |
| drain_span_low | TERM_D's conductance at drain code 63 (PMOS off), 3% under 20 mS or more | at most 19.4 mS | 16.45 | 18.202 | ff_cold | met |
| drain_span_high | TERM_D's conductance at drain code 0 (PMOS fully on), 10% over 20 mS or more | at least 22 mS | 24 | 23.195 | ss_hot | met |

| leaf | area | wiring capacitance |
|---|---|---|
| da_cell | 3072 um2 | 119 fF |
| term_gate | 4222 um2 | 291 fF |
| term_drain | 4222 um2 | 260 fF |

| bench | runs | CPU seconds a run |
|---|---|---|
| bias | 16 | 64 to 107 |
| bound | 4 | 52 to 62 |
| gain | 4 | 66 to 76 |
| logic | 1 | 21 to 21 |
| model | 4 | 127 to 159 |
| rf | 14 | 371 to 476 |
| search | 34 | 40 to 81 |
| startup | 4 | 553 to 641 |
| trim | 4 | 137 to 149 |
<!-- end of results -->

Every figure in the first table comes from the whole IP with the three drawn leaves (the gain cell and both terminations) taken from their extraction, capacitance only, with the gain cells on the kit's RF model and their load estimates, and every other block from its schematic. signoff labels such rows "on the schematic" because the blocks that are not drawn stay schematic. IIP3 and model agreement come from the behavioural model fitted at each corner (doc/model.md), and the logic and flow rows from TERM_CAL's cocotb bench and its OpenROAD flow. Both stretch rows, S22 and the 10 GHz band, are met. The rows after bandwidth_stretch are the project's own: each termination's error after the trim, after a search by operating points and with the supply moved 5% after it, the failure flag, VGB and VGBS during start-up, the mirror, VGBS and its loop at the crossings of supply and temperature, the settling and decisions of the comparator and DACs, the S-parameters at both bounds of the cells' gate capacitance (bound bench: every finger at pre_layout = 1, which holds the kit's whole overlap besides Magic's coupling, and the extraction with no load estimate), and the 6-dB gain step. The gain cell's rows on the drawn leaf alone are its transconductance and its input resistance at 5 GHz, which holds the gate resistance between the drawn figure and 3 ohm over it.

In that run both configurations ended SIGNOFF PASS with nothing in signoff/pending. signoff/zandla.toml caught its five planted faults, and signoff/zandla_core.toml passed DRC, LVS and extraction on all three leaves and caught its two planted layout faults (an open replica resistor, and TERM_G's n-well tap without its Via1).

That `.ci/run` took 42 minutes 13 seconds of wall time on 8 cores, from 03:28 to 04:11 UTC: 30 minutes (1788 s) for zandla's rows, 11 minutes (658 s) for its faults, and about 90 seconds for set-up, make test and zandla_core together. The benches took 12,736 CPU seconds (the table above; the flow prints no CPU time). The rf runs, each a trim transient of the whole IP from a supply ramp, take 44% of it. The trim transients in rf run with the gain cells off the RF model, which costs a transient a third more CPU and moves no code: the startup bench trims on the RF model, and tools/datasheet.py compares its codes with rf's at every corner (doc/datasheet.md). Every small-signal, noise and tone figure is on the RF model.

With the gain cell's wiring resistance extracted (`make rc-da-cell` on commit ddaa9ca, tt, outside CI) the whole IP gives 9.42 dB at 2 GHz, a 10.61 GHz band and 0.17 dB of ripple, and 0.59 dB of ripple at the upper bound of the gate capacitance (doc/design_review.rst).

The datasheet (doc/datasheet.md) gives the figures a designer needs to place zandla, with its curves.

## Ports

| pin | dir | what it is |
|---|---|---|
| rfin | in | RF input, at VGB (0.50 to 0.62 V): AC-couple it with 1 nF or more |
| rfout | out | RF output, about 115 mV under VDD (0.97 to 1.21 V): AC-couple it with 68 pF, which rolls the gain off below the band |
| vdd, vss | supply | 1.08 to 1.32 V, an RF ground at the block (the benches feed it from 0.1 ohm) |
| vcas | in | cascode gate, the gain control; at VDD for full gain, through about 1 kohm |
| iref | in | 100 uA reference current into the pin |
| vgb | out | gate bias, for observation and for the trim references |
| refg | in | gate trim reference, VGB + 12.5 mV from 10 ohm or less (no DC current) |
| rg | in | gate replica: 126 uA forced into it |
| rr | in | gate replica return, held at VGB - 12.5 mV |
| refd | in | drain trim reference, VDD - 35 mV from 10 ohm or less (no DC current) |
| rd | in | drain replica: 250 uA drawn out of it |
| rt | in | drain replica return, held at VDD + 15 mV |
| clk | in | 50 MHz trim clock |
| rst_n | in | reset, low active; the trim runs once after it rises |
| done | out | high when both terminations are trimmed |
| fail | out | high with DONE when the trim has failed (doc/datasheet.md); low before DONE |

RR and RT carry the replica current, so their sources must be stiff: every 1 mV of error there moves TERM_G by about 4% and TERM_D by about 2%, and the references must be as accurate. The drain replica is centred 10 mV below VDD because the cells' current through the choke, 10.2 mA at tt, drops that much in its 1 ohm, which puts TERM_D's line end about 10 mV under VDD; a choke of another resistance needs RT and REFD moved by its drop. The port DC levels and the user's coupling are in the datasheet.

## Running it

The project needs, on PATH: ngspice 45 with d_cosim, xschem, Magic, KLayout, netgen, Verilator, Icarus Verilog, OpenVAF, Yosys, OpenROAD, GNU make, a C++ compiler and Python 3.10 or newer, the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk) and OpenROAD-flow-scripts under FLOW_HOME (default /opt/orfs/flow). It also needs `signoff`, the sign-off tool that judges every figure against the specification's limits. Only a run whose last line reads SIGNOFF PASS is signed off. While rows or parts stand in signoff/pending, a clean run ends SIGNOFF OPEN.

On a fresh machine these two commands do all set-up (a Python venv under build/ with cocotb, the xschem netlists, the layouts of the drawn leaves, the Verilator library and the behavioural model):

    make signoff    # the main job: every configuration in signoff/, at every corner
    make test       # the pytest suite, and TERM_CAL's cocotb bench and reset test in Icarus

`signoff sim signoff/zandla.toml rf --corner tt` runs one bench at one corner while designing. `.ci/run` is what CI runs: it installs what is missing, then both commands.

Outside CI:

    make crossings      # each block's shortest bench beyond the corners, into doc/crossings.md
    make iip3-record    # two tones through the transistor netlist at tt (about 18 CPU minutes)
    make rc-da-cell     # the gain cell with its wiring resistance extracted: its input, and the whole IP's S-parameters at tt
    make flow           # TERM_CAL through the OpenROAD flow on its own; make flow-picture draws it
    build/venv/bin/python tools/datasheet.py "RUN"   # doc/datasheet.md's table and curves, after make signoff
    build/venv/bin/python tools/datasheet.py --gain "RUN" SPEC_DIR   # its gain control section alone, from the gain bench's runs
    build/venv/bin/python tools/gate_load.py          # the gate capacitance that the cell's extraction leaves out, from one finger
    $PYTHON_EXE tools/layout_density.py               # each drawn leaf's metal density, for the datasheet's fill note

## Repository

| folder | contents |
|---|---|
| cells | xschem leaves: da_cell, term_gate, term_drain, bias, dac6, dac6n, cmp_sa, cal_mux, decap |
| layout | Magic scripts of the drawn leaves (da_cell, term_gate, term_drain) on the kit's device generators with their shared drawing procedures, the GDS marker step, and the configurations of the gain cell's rc run |
| spice | hand-written levels above the leaves: lines, da_core, zandla, the co-simulated logic's bridges |
| rtl, tb | TERM_CAL in SystemVerilog, its d_cosim wrapper, its Icarus test and its cocotb bench (tb/cocotb) |
| flow | TERM_CAL's OpenROAD flow configuration, constraints, timing script and sign-off bench script |
| model | the behavioural model in Verilog-A, its wiring, and the IIP3 record's configuration |
| benches | rf, search, bound, gain, model, logic and the IIP3 record (command benches), startup, bias, trim, cell_gm and term_span (decks) |
| python/zandla_rf | S-parameters, K, bandwidth, ripple, noise figure, the trim search, the gain control's law, two-tone intercepts and the model's fit from ngspice output |
| tests | pytest suite; inputs written here are in tests/cases, planted faults in tests/faults |
| crossings | configurations of the crossings that `make crossings` runs |
| doc | datasheet, design review, design failures, crossings, behavioural model, curves and layout pictures |
| signoff | the two configurations, the locked limits and the pending list |
| tools | generators: the xschem schematics of dac6, cmp_sa and cal_mux, the layout pictures, the crossings report, the results table above and the datasheet's table and curves; the gain cell's gate load estimate and the leaves' metal densities |
