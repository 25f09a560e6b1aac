# zandla

zandla is a three-stage distributed low-noise amplifier for IHP SG13G2, designed at transistor level. It gives 9.2 to 10.7 dB of gain over the corners, flat from 100 MHz to 6 GHz, with a 3-dB band past 8.7 GHz at 50 ohm on both ports, from a 1.2 V supply. Its core (the three gain cells and both terminations with their replicas) is drawn in Magic and signed off extracted. It is meant as the wideband front end of a cognitive-radio receiver. Its two line terminations trim themselves once after reset, against a reference from the bench, so the match and the low-band gain hold over process and temperature.

## Block diagram

```
      DC block (off core)                          VGB (200 pF) <-- BIAS <-- IREF
 RFIN --||-- Lg/2 -+- Lg -+- Lg -+- 0.85 Lg -- TERM_G ---+
                  CELL1  CELL2  CELL3             ^ DAC_G (VGB + 0.05 (VDD - VGB) .. VDD)
 VDD -- CHOKE --+  |      |      |                |
 VDD -- TERM_D -+- 0.85 Ld -+- Ld -+- Ld -+- Ld/2 --||-- RFOUT
          ^ DAC_D (0.35 VDD .. VDD)                 DC block (off core)
          +---- code_d, code_g <-- TERM_CAL <-- cmp <-- CMP_SA <-- CAL_MUX <-- RG, REFG, RD, REFD
                                      ^ CLK, RST_N
```

Each cell is a cascoded common-source sg13_lv pair at 3.5 mA, 35 fingers of 10 um each, biased by a low-voltage cascode mirror whose reference is one finger of the same 10 um (1:35 from IREF). The specification's method names a gm/ID of about 15 S/V; at 3.5 mA that would take about 700 um of width and 1.3 pF at each gate, which would put the gate line's cutoff near 5 GHz, so the input device is 350 um and runs at a gm/ID of 11.9 to 14.1 S/V over the corners and 11.6 at fast and hot (bias bench, `gm_id`). The input wave travels down the gate line and dies in TERM_G. Each cell's drain current joins the forward wave on the drain line, which reaches RFOUT in phase, while the backward wave dies in TERM_D. The lines are lumped inductors with Q = 10 at 5 GHz and sit outside the drawn core with the choke, the port DC blocks and the decoupling.

Each termination is 16 rppd units in parallel with 16 triode units (an NMOS in its own p-well for TERM_G, a PMOS for TERM_D). A four-unit replica of each, centred on the potential of its termination's line end, is compared with a bench reference by a StrongARM comparator. The gate replica is read across 25 mV, since the gate NMOS runs in subthreshold at ss_cold, and its current is 1.6% over the value that balances 200 ohm, which centres the search's last step on 50 ohm. TERM_CAL waits 128 clock cycles after reset for VGB, then runs a 6-bit SAR search on each replica twice, once with the comparator's inputs swapped, and loads the rounded mean, so the comparator's offset cancels.

## Results

The binding rows are judged on the extracted core with the lines, at the corners of the specification: tt (1.2 V, 27 C), ss_cold and ss_hot (1.08 V, -40 and 85 C, slow models) and ff_cold (1.32 V, -40 C, fast models). The crossings beyond them (fast and hot at both supplies, each process against the opposite passives) are in doc/crossings.md.

<!-- results: written by tools/results_table.py -->
From make signoff on commit b5acf63 (2026-12-23). The drawn leaves are their extraction, every other block its schematic.

| row | what | limit | tt | worst | at | status |
|---|---|---|---|---|---|---|
| gain_2g | S21 at 2 GHz | at least 7 dB | 9.813 | 9.21 | ss_hot | met on the schematic |
| bandwidth | 3-dB bandwidth, from the mean S21 over 0.1 to 6 GHz | at least 7 GHz | 8.939 | 8.7594 | ss_hot | met on the schematic |
| input_match | worst S11 from 0.1 to 6 GHz, after calibration | at most -10 dB | -14.78 | -14.761 | ff_cold | met on the schematic |
| noise_figure | noise figure at 3 GHz, from .noise | at most 5.5 dB | 3.272 | 3.7818 | ss_hot | met on the schematic |
| ripple | half the peak-to-peak S21 from 0.1 to 6 GHz, after calibration | at most 0.75 dB | 0.4138 | 0.43776 | ss_hot | met on the schematic |
| ripple_mismatch | the same with device mismatch, every sample trimmed from reset | at most 0.75 dB |  | 0.45783 | tt sample 10 | met on the schematic |
| iip3 | two-tone IIP3 at 2 GHz, from the behavioural model fitted at the corner | at least -10 dBm | 0.6803 | -0.64817 | ss_cold | met on the schematic |
| power | supply power after the trim has finished | at most 16 mW | 13.95 | 13.948 | tt | met on the schematic |
| stability | least Rollett stability factor K from 1 MHz to 20 GHz | at least 1 | 4.713 | 4.6683 | ff_cold | met on the schematic |
| bias_loop | phase margin of the bias mirror's follower loop | at least 45 deg | 106.9 | 91.261 | ff_cold | met on the schematic |
| function_typ | 2 GHz tone gain after the trim logic has finished, from reset | at least 7 dB | 9.783 | 9.7826 | tt | met on the schematic |
| function | the same at every corner | at least 7 dB | 9.783 | 9.1835 | ss_hot | met on the schematic |
| model_agreement | model S21 at 2 GHz against the transistor netlist, magnitude of the difference | at most 0.5 dB | 0.04663 | 0.096821 | ff_cold | met on the schematic |
| logic_bench | failed checks of the self-checking bench and the reset test | at most 0 | 0 | 0 | tt | met |
| flow_setup | worst setup slack over the slow and fast corners | at least 0 ns | 13.65 | 13.646 | tt | met |
| flow_hold | worst hold slack over the slow and fast corners | at least 0 ns | 0.0917 | 0.0917 | tt | met |
| flow_violations | routing and DRC violations left by the flow | at most 0 | 0 | 0 | tt | met |
| output_match | worst S22 from 0.1 to 6 GHz | at most -10 dB | -16.59 | -16.258 | ff_cold | met on the schematic (stretch) |
| bandwidth_stretch | 3-dB bandwidth | at least 10 GHz | 8.939 | 8.7594 | ss_hot | missed on the schematic (stretch) |
| term_gate_error | TERM_G's resistance after the trim against 50 ohm, from its conductance at 100 MHz | at least -4, at most 4 % | 0.9425 | -2.0585 | ss_hot | met on the schematic |
| term_drain_error | TERM_D's resistance after the trim against 50 ohm, from its conductance at 100 MHz | at least -4, at most 4 % | -0.5511 | -0.55106 | tt | met on the schematic |
| term_gate_error_mismatch | the same with device mismatch, every sample trimmed from reset | at least -4, at most 4 % |  | -2.3133 | tt sample 6 | met on the schematic |
| term_drain_error_mismatch | the same with device mismatch, every sample trimmed from reset | at least -4, at most 4 % |  | -0.66908 | tt sample 6 | met on the schematic |
| vgb_at_first_decision | VGB at the first comparator decision against its final value, from a supply ramp with reset released at once | at least -2, at most 2 mV | -0.0225 | 0.0542 | ss_hot | met on the schematic |
| vgb_against_bias | VGB in the whole IP against the bias block alone | at least -5, at most 5 mV | 0.0575 | 0.0654 | ss_hot | met on the schematic |
| mirror | worst cell current against 35 IREF | at most 5 % | 0.2139 | 0.58614 | ss_cold | met on the schematic |
| mirror_fast_hot | the same with fast devices at 85 C, at both supply ends | at most 5 % |  | 0.83514 | ff_cold temp=85 vdd=1.32 | met on the schematic |
| vgbs_tracking | the gate DAC's return (VGBS) against VGB | at least -5, at most 5 mV | 0.5431 | 0.632 | ff_cold | met on the schematic |
| trim_inputs_settled | each comparator input's distance from its settled value when the comparator fires | at most 100 uV | 24 | 40 | ss_hot | met on the schematic |
| trim_dac_settled | worst DAC output error when the comparator fires, 30 ns after a code step | at most 0.25 LSB | 0.06122 | 0.085706 | ff_cold | met on the schematic |
| trim_decisions | wrong or unheld comparator answers over the bench's sequence of 0.3 mV inputs | at most 0 | 0 | 0 | tt | met on the schematic |
| term_gate_search | TERM_G against 50 ohm at the code that a search by operating points finds | at least -4, at most 4 % | 0.9629 | 0.96286 | tt | met on the schematic |
| term_drain_search | TERM_D against 50 ohm at the code that a search by operating points finds | at least -4, at most 4 % | -0.4931 | -1.4609 | ss_hot | met on the schematic |
| term_gate_search_mismatch | the same with device mismatch at the typical and both slow corners | at least -4, at most 4 % |  | 2.5584 | ss_cold sample 8 | met on the schematic |
| term_drain_search_mismatch | the same with device mismatch at the typical and both slow corners | at least -4, at most 4 % |  | -2.5095 | ss_cold sample 10 | met on the schematic |

The drawn leaves alone (signoff/zandla_core.toml, extracted):

| row | what | limit | tt | worst | at | status |
|---|---|---|---|---|---|---|
| cell_gm | one gain cell's transconductance at 2 GHz and 3.5 mA | at least 38 mS | 43.54 | 41.231 | ss_hot | met |
| gate_span_low | TERM_G's conductance at gate code 0, 3% under 20 mS or more | at most 19.4 mS | 17.27 | 19.232 | ff_cold | met |
| gate_span_high | TERM_G's conductance at gate code 63, 10% over 20 mS or more | at least 22 mS | 98.69 | 46.523 | ss_hot | met |
| drain_span_low | TERM_D's conductance at drain code 63 (PMOS off), 3% under 20 mS or more | at most 19.4 mS | 17.27 | 19.23 | ff_cold | met |
| drain_span_high | TERM_D's conductance at drain code 0 (PMOS fully on), 10% over 20 mS or more | at least 22 mS | 31.27 | 24.622 | ss_hot | met |

| leaf | area | wiring capacitance |
|---|---|---|
| da_cell | 3072 um2 | 105 fF |
| term_gate | 4499 um2 | 320 fF |
| term_drain | 4222 um2 | 258 fF |

| bench | runs | CPU seconds a run |
|---|---|---|
| bias | 6 | 16 to 21 |
| logic | 1 | 1 to 1 |
| model | 4 | 80 to 115 |
| rf | 14 | 489 to 604 |
| search | 34 | 31 to 58 |
| startup | 4 | 467 to 520 |
| trim | 4 | 166 to 180 |
<!-- end of results -->

Every figure in the first table comes from the whole IP with the three drawn leaves (the gain cell and both terminations) taken from their extraction, capacitance only, and every other block from its schematic. signoff labels such rows "on the schematic" because the blocks that are not drawn stay schematic. IIP3 and model agreement come from the behavioural model fitted at each corner (doc/model.md), and the logic and flow rows from TERM_CAL's cocotb bench and its OpenROAD flow. The stretch bandwidth of 10 GHz is missed. The rows after bandwidth_stretch are the project's own: each termination's error after the trim and after a search by operating points, VGB during start-up, the mirror and VGBS, and the settling and decisions of the comparator and DACs. In that run signoff/zandla.toml ended SIGNOFF PASS, with its three planted faults caught. signoff/zandla_core.toml ended SIGNOFF OPEN on term_gate's LVS alone: signoff stops at its isolbox, and `make lvs-term-gate` runs the kit's KLayout deck on it instead (signoff/pending).

That `make signoff` took 34 minutes of wall time on 8 cores, from 22:14 to 22:48 UTC, with `make iip3-record` running beside it for its first 11 minutes. The rf and startup benches, each a trim transient of the whole IP from a supply ramp, take most of it.

The datasheet (doc/datasheet.md) gives the figures a designer needs to place zandla, with its curves.

## Ports

| pin | dir | what it is |
|---|---|---|
| rfin | in | RF input, at VGB: AC-couple it (the benches use 1 nF) |
| rfout | out | RF output, at VDD: AC-couple it (the benches use 1 nF) |
| vdd, vss | supply | 1.08 to 1.32 V |
| vcas | in | cascode gate, the gain control; at VDD for full gain, through about 1 kohm |
| iref | in | 100 uA reference current into the pin |
| vgb | out | gate bias, for observation and for the trim references |
| refg | in | gate trim reference, VGB + 12.5 mV (no current) |
| rg | in | gate replica: 127 uA forced into it |
| rr | in | gate replica return, held at VGB - 12.5 mV |
| refd | in | drain trim reference, VDD - 35 mV (no current) |
| rd | in | drain replica: 250 uA drawn out of it |
| rt | in | drain replica return, held at VDD + 15 mV |
| clk | in | 50 MHz trim clock |
| rst_n | in | reset, low active; the trim runs once after it rises |
| done | out | high when both terminations are trimmed |

RR and RT carry the replica current, so their sources must be stiff: every 1 mV of error there moves TERM_G by about 4% and TERM_D by about 2%, and the references must be as accurate. The drain replica is centred 10 mV below VDD because the cells' 10.6 mA drops that much in the choke's 1 ohm, which puts TERM_D's line end at VDD - 10.6 mV; a choke of another resistance needs RT and REFD moved by its drop.

## Running it

The project needs, on PATH: ngspice 45 with d_cosim, xschem, Magic, KLayout, netgen, Verilator, Icarus Verilog, OpenVAF, Yosys, OpenROAD, GNU make, a C++ compiler and Python 3.10 or newer, the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk) and OpenROAD-flow-scripts under FLOW_HOME (default /opt/orfs/flow). It also needs `signoff`, the sign-off tool that judges every figure against the specification's limits. Only a run whose last line reads SIGNOFF PASS is signed off. While rows or parts stand in signoff/pending, a clean run ends SIGNOFF OPEN.

On a fresh machine these two commands do all set-up (a Python venv under build/ with cocotb, the xschem netlists, the layouts of the drawn leaves, the Verilator library and the behavioural model):

    make signoff    # the main job: every configuration in signoff/, at every corner
    make test       # the pytest suite, TERM_CAL's cocotb bench and reset test in Icarus, and term_gate's KLayout LVS

`signoff sim signoff/zandla.toml rf --corner tt` runs one bench at one corner while designing. `.ci/run` is what CI runs: it installs what is missing, then both commands.

Outside CI:

    make crossings      # each block's shortest bench beyond the corners, into doc/crossings.md
    make iip3-record    # two tones through the transistor netlist at tt (about 10 CPU minutes)
    make flow           # TERM_CAL through the OpenROAD flow on its own; make flow-picture draws it
    build/venv/bin/python tools/datasheet.py "RUN"   # doc/datasheet.md's table and curves, after make signoff

## Repository

| folder | contents |
|---|---|
| cells | xschem leaves: da_cell, term_gate, term_drain, bias, dac6, cmp_sa, cal_mux, decap |
| layout | Magic scripts of the drawn leaves (da_cell, term_gate, term_drain) on the kit's device generators with their shared drawing procedures, the GDS marker step, term_gate's netlist with its isolbox, and the reader of KLayout's LVS report |
| spice | hand-written levels above the leaves: lines, da_core, zandla, the co-simulated logic's bridges |
| rtl, tb | TERM_CAL in SystemVerilog, its d_cosim wrapper, its Icarus test and its cocotb bench (tb/cocotb) |
| flow | TERM_CAL's OpenROAD flow configuration, constraints, timing script and sign-off bench script |
| model | the behavioural model in Verilog-A, its wiring, and the IIP3 record's configuration |
| benches | rf, search, model, logic and the IIP3 record (command benches), startup, bias, trim, cell_gm and term_span (decks) |
| python/zandla_rf | S-parameters, K, bandwidth, ripple, noise figure, the trim search, two-tone intercepts and the model's fit from ngspice output |
| tests | pytest suite; inputs written here are in tests/cases, planted faults in tests/faults |
| crossings | configurations of the crossings that `make crossings` runs |
| doc | datasheet, design review, design failures, crossings, behavioural model, curves and layout pictures |
| signoff | the two configurations, the locked limits and the pending list |
| tools | generators: the xschem schematics of dac6, cmp_sa and cal_mux, the layout pictures, the crossings report, the results table above and the datasheet's table and curves |
