# zandla datasheet

zandla is a three-stage distributed low-noise amplifier for IHP SG13G2 with 50 ohm ports, 9 to 11 dB of gain and a flat band from 100 MHz to 6 GHz, from a 1.2 V supply. Its two line terminations trim themselves once after reset, so the input match and the low-band gain hold over process and temperature.

## Design

The input wave runs down a gate line of lumped inductors and dies in TERM_G at its far end. Three gain cells hang on the line, each a cascoded common-source pair of sg13_lv devices (350 um of input width at 3.5 mA). Their drain currents add on the drain line in phase with the forward wave, which reaches RFOUT, while the backward wave dies in TERM_D. The cells' current comes through a 1 uH choke from VDD. A cascode mirror in the bias block sets each cell to 35 times IREF and holds the gate line at VGB, which a 200 pF capacitor decouples.

Each termination is 16 rppd units in parallel with 16 triode units, whose gate voltage sets the conductance. A six-bit DAC drives each gate (DAC_G from VGB + 0.05 (VDD - VGB) up to VDD, DAC_D from 0.35 VDD up to VDD). A four-unit replica of each termination, biased at its line end's potential, carries a current from the user's reference pins, and a StrongARM comparator compares its voltage with a reference. After reset TERM_CAL waits 128 clock cycles for VGB to settle, then runs a six-bit successive-approximation search on each replica twice, once with the comparator's inputs swapped, and loads the rounded mean of the two answers, so the comparator's offset cancels. DONE then rises and the codes stay until the next reset. Before the trim, reset leaves TERM_G at code 0 and TERM_D at code 63.

The gain cells and both terminations with their replicas are drawn in Magic and signed off extracted. signoff runs DRC and parasitic extraction on all three and LVS on the gain cell and TERM_D. It stops at TERM_G's isolbox, so the kit's KLayout LVS deck matches TERM_G instead (`make lvs-term-gate`). The bias block, the DACs, the comparator and its multiplexer and the decoupling are schematics. TERM_CAL is synthesised, placed and routed by the stock OpenROAD flow at a 50 MHz clock (its picture is doc/term_cal_flow.png, its slack is in the README's results). The lines and the choke are lumped inductors (1.9 nH sections with Q = 10 at 5 GHz) and are not drawn.

## Ports

| pin | dir | what it is |
|---|---|---|
| rfin | in | RF input, biased at VGB |
| rfout | out | RF output, biased at VDD |
| vdd, vss | supply | 1.08 to 1.32 V |
| vcas | in | cascode gate and gain control, at VDD for full gain, driven through about 1 kohm |
| iref | in | 100 uA into the pin |
| vgb | out | gate bias, for the trim references and for observation |
| refg | in | gate trim reference, VGB + 12.5 mV, no current |
| rg | in | gate replica, 127 uA forced into it |
| rr | in | gate replica return, held at VGB - 12.5 mV |
| refd | in | drain trim reference, VDD - 35 mV, no current |
| rd | in | drain replica, 250 uA drawn out of it |
| rt | in | drain replica return, held at VDD + 15 mV |
| clk | in | 50 MHz trim clock |
| rst_n | in | reset, active low; the trim runs once after it rises |
| done | out | high when both terminations are trimmed |

## What the user supplies

Both RF ports carry DC, so each needs a coupling capacitor. The benches use 1 nF, which puts the low corner near 3 MHz. The line inductors, the choke and their padding capacitors are part of the netlist but not of the drawn core, and the figures below hold for the values in spice/lines.spice.

The references set the trimmed terminations directly. RR and RT carry the replica currents, so they must come from stiff sources, and every 1 mV of error at RR, RT, REFG or REFD moves TERM_G by about 4% or TERM_D by about 2%. The replica currents scale the terminations in proportion, so 1% of error in the 127 uA or the 250 uA moves its termination by 1%. The drain references sit 10 mV below VDD for the drop of the cells' 10.6 mA in the choke's 1 ohm. A choke of another resistance needs RT and REFD moved by its drop.

The clock must run while the trim does, about 3.6 us from reset. It can stop once DONE is high. VCAS lowers the gain as it falls below VDD (see the gain control curve). The benches trim with VCAS at VDD, and a trim at a lower VCAS has not been simulated.

## Electrical characteristics

<!-- electrical: written by tools/datasheet.py -->
From make signoff on commit b5acf63 (2026-12-23), at the corners tt, ss_cold, ss_hot and ff_cold; min and max are over the four, typ is tt. Extracted: the whole IP with the drawn leaves from their extraction and every other block from its schematic. Model: the behavioural model fitted at each corner.

| figure | min | typ | max | unit | netlist | bench figure |
|---|---|---|---|---|---|---|
| gain at 2 GHz | 9.21 | 9.81 | 10.69 | dB | extracted | rf.s21_2g_db |
| gain ripple 0.1 to 6 GHz, trimmed | 0.37 | 0.41 | 0.44 | dB | extracted | rf.ripple_db |
| gain ripple 0.1 to 6 GHz, at the reset codes | 0.50 | 0.95 | 1.39 | dB | extracted | rf.reset_ripple_db |
| gain at 2 GHz, at the reset codes | 9.71 | 10.18 | 11.15 | dB | extracted | rf.reset_s21_2g_db |
| 3-dB bandwidth | 8.76 | 8.94 | 9.07 | GHz | extracted | rf.bw3db_ghz |
| S11, worst 0.1 to 6 GHz, trimmed | -15.3 | -14.8 | -14.8 | dB | extracted | rf.s11_max_db |
| S11, worst 0.1 to 6 GHz, at the reset codes | -14.2 | -12.9 | -11.7 | dB | extracted | rf.reset_s11_max_db |
| S22, worst 0.1 to 6 GHz, trimmed | -16.6 | -16.6 | -16.3 | dB | extracted | rf.s22_max_db |
| noise figure at 3 GHz | 2.53 | 3.27 | 3.78 | dB | extracted | rf.nf_3g_db |
| stability factor K, least 1 MHz to 20 GHz | 4.67 | 4.71 | 5.62 |  | extracted | rf.k_min |
| TERM_G after the trim, against 50 ohm | -2.06 | 0.94 | 0.94 | % | extracted | rf.term_g_err_pct |
| TERM_D after the trim, against 50 ohm | -0.55 | -0.55 | 0.10 | % | extracted | rf.term_d_err_pct |
| TERM_G code after the trim | 13 | 20 | 46 |  | extracted | rf.code_g |
| TERM_D code after the trim | 11 | 25 | 37 |  | extracted | rf.code_d |
| trim time, reset released to DONE, 50 MHz clock | 3.63 | 3.63 | 3.63 | us | extracted | startup.done_us |
| supply current | 11.31 | 11.66 | 11.94 | mA | extracted | rf.supply_ma |
| of it through the choke | 10.21 | 10.28 | 10.28 | mA | extracted | rf.cells_ma |
| supply power after the trim | 12.20 | 13.95 | 15.65 | mW | extracted | startup.power_mw |
| cell current, each | 3.479 | 3.507 | 3.507 | mA | extracted | bias.cell_ma |
| gm/ID of the input device | 11.9 | 12.5 | 14.1 | S/V | extracted | bias.gm_id |
| IIP3 at 2 GHz, two tones | -0.65 | 0.68 | 1.24 | dBm | model | model.iip3_2g_dbm |
| model S21 at 2 GHz against the transistors | 0.001 | 0.047 | 0.097 | dB | model | model.s21_err_db |

IIP3 of the transistor netlist at tt (`make iip3-record` on commit b5acf63 with uncommitted changes, 2026-12-23): +0.56 dBm, products rising 2.91 dB per dB.

Drawn leaves (make signoff on commit b5acf63 (2026-12-23)):

| leaf | copies | area |
|---|---|---|
| da_cell | 3 | 3072 um2 |
| term_gate | 1 | 4499 um2 |
| term_drain | 1 | 4222 um2 |
| total | | 17937 um2 |
<!-- end of electrical -->

Each cell draws its current through the choke and, for about 0.2 mA of the three cells' total, through TERM_D in parallel with it. The rest of the supply current feeds the bias block, the two DAC strings and the comparator path. TERM_CAL's own power is not in these figures, because the benches run its RTL as a digital model.

The IIP3 is set mostly by second-order interaction. TERM_G's triode units put difference- and sum-frequency voltages on the gate line, and the cells' square law mixes them back onto the tones. The behavioural model carries both square terms and agrees with the transistor record at tt (doc/model.md). Both sit far above the specification's -10 dBm.

Touchstone files of the trimmed IP at each corner (bias tees of 1 nF included) are left by `make signoff` in build/signoff/zandla/spec/rf/CORNER/zandla_CORNER.s2p.

## Curves

S-parameters at the four corners after the trim, with S21 at tt at the reset codes for comparison:

![S-parameters](s_parameters.png)

Noise figure against frequency, and gain at 2 GHz against the cascode gate voltage:

![Noise figure](noise_figure.png) ![Gain control](gain_control.png)

The drawn leaves (gain cell, TERM_G, TERM_D):

![da_cell](da_cell_layout.png) ![term_gate](term_gate_layout.png) ![term_drain](term_drain_layout.png)

The curves and the table above are written by tools/datasheet.py from the run that the table names.
