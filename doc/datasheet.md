# zandla datasheet

zandla is a three-stage distributed low-noise amplifier for IHP SG13G2 with 50 ohm ports, 9.2 to 10.6 dB of gain, a flat band from 100 MHz to 6 GHz and a 3-dB band past 10 GHz, from a 1.2 V supply. Its two line terminations trim themselves once after reset, so the input match and the low-band gain hold over process and temperature.

## Design

The input wave runs down a gate line of lumped inductors and dies in TERM_G at its far end. Three gain cells hang on the line, each a cascoded common-source pair of sg13_lv devices on the kit's RF model (280 um of input width in 35 fingers of 8 um, at 3.5 mA). Their drain currents add on the drain line in phase with the forward wave, which reaches RFOUT, while the backward wave dies in TERM_D. The cells' current comes through a 1 uH choke from VDD. A cascode mirror in the bias block sets each cell to 35 times IREF and holds the gate line at VGB, which a 200 pF capacitor decouples.

Each termination is 16 rppd units in parallel with 16 triode PMOS units, whose gate voltage sets the conductance. A six-bit DAC drives each gate. DAC_G's string hangs from VGBS, the bias block's copy of VGB, to ground, and code 0 sits at 0.4 VGBS, where TERM_G's PMOS is off. DAC_D's string hangs from VDD to a follower that the bias block holds a fixed drop under VDD, and code 63 sits 73/136 of that drop under VDD. Neither span follows VDD, so a supply that moves after the trim leaves the terminations in place. A four-unit replica of each termination, biased at its line end's potential, carries a current from the user's reference pins, and a StrongARM comparator compares its voltage with a reference. After reset TERM_CAL waits 128 clock cycles for VGB to settle, then runs a six-bit successive-approximation search on each replica twice, once with the comparator's inputs swapped, and loads the rounded mean of the two answers, so the comparator's offset cancels. DONE then rises and the codes stay until the next reset. Before the trim, reset leaves TERM_G at code 0 and TERM_D at code 63.

The gain cells and both terminations with their replicas are drawn in Magic and signed off extracted. signoff runs DRC, LVS and parasitic extraction on all three. The bias block, the DACs, the comparator and its multiplexer and the decoupling are schematics. TERM_CAL is synthesised, placed and routed by the stock OpenROAD flow at a 50 MHz clock (its picture is doc/term_cal_flow.png, its slack is in the README's results). The lines and the choke are lumped inductors (1.7 nH sections with Q = 10 at 5 GHz) and are not drawn.

The extraction is capacitance only. Two things it leaves out are put back above the leaf, in spice/da_core.spice. The gate resistance: the drawn gate is 2.33 ohm from the pin to the channel (2.82 ohm at the high sheet and contact corner), by hand from its Metal1 and Metal2 bar, the strap bars along the finger ends, 70 poly contacts and the salicided poly; the RF model gives Magic's 35 fingers 1.97 ohm, so each cell's gate takes 0.85 ohm more. The gate capacitance: signoff gives the extracted fingers the kit's pre_layout = 0, which drops the gate overlap, and Magic puts back only each stripe's coupling to the gate. One finger compared both ways (tools/gate_load.py at tt) gives 162 fF that each cell's gate lacks and 43 fF at its drain, which every figure below carries. The bound bench brackets this estimate: every finger at pre_layout = 1 (the kit's whole overlap on top of Magic's coupling, so the stripes' share counts twice) is the upper bound, the extraction with no estimate the lower one.

## Ports

| pin | dir | what it is |
|---|---|---|
| rfin | in | RF input, at VGB (0.50 to 0.62 V over the corners), no DC current |
| rfout | out | RF output, about 115 mV under VDD (0.97 to 1.21 V over the corners) |
| vdd, vss | supply | 1.08 to 1.32 V, an RF ground at the block (the benches feed it from 0.1 ohm) |
| vcas | in | cascode gate and gain control, at VDD for full gain, driven through about 1 kohm |
| iref | in | 100 uA into the pin |
| vgb | out | gate bias, for the trim references and for observation |
| refg | in | gate trim reference, VGB + 12.5 mV from 10 ohm or less, no DC current |
| rg | in | gate replica, 126 uA forced into it |
| rr | in | gate replica return, held at VGB - 12.5 mV |
| refd | in | drain trim reference, VDD - 35 mV from 10 ohm or less, no DC current |
| rd | in | drain replica, 250 uA drawn out of it |
| rt | in | drain replica return, held at VDD + 15 mV |
| clk | in | 50 MHz trim clock |
| rst_n | in | reset, active low; the trim runs once after it rises |
| done | out | high when both terminations are trimmed |
| fail | out | high with DONE when the trim has failed; low from reset until DONE |

The DC levels are rf's operating point after the trim (RFIN is VGB, RFOUT is VDD less the cells' current in the drain line's and choke's series resistance); RFOUT moves with VCAS and with drive.

## What the user supplies

Both RF ports carry DC, so each needs a coupling capacitor: 1 nF or more at RFIN and 68 pF at RFOUT, as the benches use. Below the band VGB is no AC ground: under the bias loop's crossover (7.2 to 18.7 MHz, bias bench in the run that the electrical table names) the loop holds it at 41 to 69 ohm (the model bench's fit of VGB in the same run), and its 200 pF grounds it only above about 30 MHz, so the gate line ends in about 100 ohm there. With 1 nF at both ports this lifted S21 1.5 to 1.7 dB above its 2 GHz value between 12 and 24 MHz (held-code runs at the four corners while the coupling was chosen, doc/failures.md). The 68 pF at RFOUT rolls the gain off below the band with the 1 uH choke and removes the peak: below 100 MHz S21 now rises at most 0.42 dB above its 2 GHz value (ff_cold, in the Touchstone files of the run that the electrical table names). A larger output capacitor brings the peak back. The usable low edge is in the table below: S11 stays at -10 dB or better from 29 to 42 MHz up, and S21 within 0.75 dB of its band's centre from 21 to 24 MHz up. The line inductors, the choke and their padding capacitors are part of the netlist but not of the drawn core, and the figures below hold for the values in spice/lines.spice.

TERM_D and the choke return to VDD, so VDD must be an RF ground at the block. A supply inductance that resonates with the block's decoupling inside the band raises the ripple past the specification's limit.

The references set the trimmed terminations directly. RR and RT carry the replica currents, so they must come from stiff sources, and every 1 mV of error at RR, RT, REFG or REFD moves TERM_G by about 4% or TERM_D by about 2%. REFG and REFD draw no DC current, but the comparator's kickback passes through their sources. Through more than the benches' 10 ohm it moves the trimmed codes, and the swapped search does not cancel that. The replica currents scale the terminations in proportion, so 1% of error in the 126 uA or the 250 uA moves its termination by 1%. The drain references sit 10 mV below VDD for the drop of the cells' current (10.2 mA through the choke at tt) in the choke's 1 ohm. A choke of another resistance needs RT and REFD moved by its drop.

The clock must run while the trim does, about 3.6 us from reset. It can stop once DONE is high. VCAS lowers the gain as it falls below VDD (Gain control, below). The trim from reset is simulated with VCAS at VDD, and the searches by operating points also with VCAS at the 6-dB point.

## Trim failure

TERM_CAL raises FAIL together with DONE when either termination's pair of searches cannot be trusted. A pair fails when both searches end on the same rail (both at code 0 or both at 63), which a reference beyond the DAC's span or an open or shorted replica gives, or when the direct and swapped answers lie more than 55 codes apart, which a comparator stuck at either level gives (63 codes). With 3 mV of comparator offset a good pair lies at most 38 codes apart, from the model of the logic bench replayed on the search bench's replica curves (tb/cocotb/balance_curves.py, from the PMOS gate termination) with the balance moved to every code, and one search alone may end on a rail without raising FAIL. FAIL is low from reset until DONE and stays as it is until the next reset. After a failure the loaded codes should not be used. The user checks the references and the replica currents and trims again with a new reset, and a part that fails again is rejected.

The flag sees only the searches, not the target they found. A reference error that moves the landed code without driving a search to a rail raises nothing, so every 1 mV of error at a reference still moves its termination by about 4% (TERM_G) or 2% (TERM_D), as above, with FAIL low. A comparator offset beyond 3 mV, or one that drives a search to a rail, also moves the loaded code, and the flag sees it only once the pair is more than 55 codes apart.

## Electrical characteristics

<!-- electrical: written by tools/datasheet.py -->
From CI run (.ci/run on a clean clone) of commit 9eaaa3d, 2026-12-25, at the corners tt, ss_cold, ss_hot and ff_cold; min and max are over the four, typ is tt. Extracted: the whole IP with the drawn leaves from their extraction and every other block from its schematic. Model: the behavioural model fitted at each corner.

| figure | min | typ | max | unit | netlist | bench figure |
|---|---|---|---|---|---|---|
| gain at 2 GHz | 9.19 | 9.73 | 10.55 | dB | extracted | rf.s21_2g_db |
| gain ripple 0.1 to 6 GHz, trimmed | 0.09 | 0.17 | 0.17 | dB | extracted | rf.ripple_db |
| gain ripple 0.1 to 6 GHz, at the reset codes | 0.40 | 0.83 | 1.33 | dB | extracted | rf.reset_ripple_db |
| gain at 2 GHz, at the reset codes | 9.86 | 10.26 | 11.31 | dB | extracted | rf.reset_s21_2g_db |
| 3-dB bandwidth | 10.48 | 10.64 | 10.64 | GHz | extracted | rf.bw3db_ghz |
| 3-dB bandwidth, cells' gate capacitance at its upper bound | 9.61 | 9.85 | 9.94 | GHz | extracted | bound.bw3db_ghz |
| 3-dB bandwidth, cells' gate capacitance at its lower bound | 11.51 | 11.76 | 11.96 | GHz | extracted | bound.lower_bw3db_ghz |
| gain ripple, gate capacitance at its upper bound | 0.45 | 0.46 | 0.53 | dB | extracted | bound.ripple_db |
| gain ripple, gate capacitance at its lower bound | 0.55 | 0.66 | 0.66 | dB | extracted | bound.lower_ripple_db |
| S11, worst 0.1 to 6 GHz, trimmed | -15.8 | -15.7 | -15.3 | dB | extracted | rf.s11_max_db |
| S11, worst 0.1 to 6 GHz, at the reset codes | -13.4 | -12.3 | -11.0 | dB | extracted | rf.reset_s11_max_db |
| S22, worst 0.1 to 6 GHz, trimmed | -13.3 | -13.3 | -13.3 | dB | extracted | rf.s22_max_db |
| noise figure at 3 GHz | 3.10 | 3.85 | 4.45 | dB | extracted | rf.nf_3g_db |
| stability factor K, least 1 MHz to 20 GHz | 6.88 | 6.88 | 8.46 |  | extracted | rf.k_min |
| stability factor mu, least 1 MHz to 20 GHz | 1.000 | 1.000 | 1.000 |  | extracted | rf.mu_min |
| S11 at or below -10 dB from | 29.1 | 35.0 | 42.2 | MHz | extracted | rf.s11_low_edge_mhz |
| S21 within 0.75 dB of its band's centre from | 21.0 | 21.8 | 24.2 | MHz | extracted | rf.s21_low_edge_mhz |
| RFIN DC level | 0.499 | 0.521 | 0.619 | V | extracted | rf.rfin_dc_v |
| RFOUT DC level | 0.966 | 1.085 | 1.205 | V | extracted | rf.rfout_dc_v |
| TERM_G after the trim, against 50 ohm | -1.61 | -1.61 | -0.89 | % | extracted | rf.term_g_err_pct |
| TERM_D after the trim, against 50 ohm | -0.44 | 0.07 | 0.07 | % | extracted | rf.term_d_err_pct |
| TERM_G code after the trim | 29 | 37 | 41 |  | extracted | rf.code_g |
| TERM_D code after the trim | 12 | 28 | 44 |  | extracted | rf.code_d |
| trim time, reset released to DONE, 50 MHz clock | 3.63 | 3.63 | 3.63 | us | extracted | startup.done_us |
| supply current | 11.00 | 11.09 | 11.19 | mA | extracted | rf.supply_ma |
| supply power after the trim | 11.87 | 13.26 | 14.67 | mW | extracted | startup.power_mw |
| cell current, each | 3.453 | 3.483 | 3.487 | mA | extracted | bias.cell_ma |
| gm/ID of the input device | 11.0 | 11.7 | 13.0 | S/V | extracted | bias.gm_id |
| IIP3 at 2 GHz, two tones | -0.55 | 1.24 | 2.15 | dBm | model | model.iip3_2g_dbm |
| model S21 at 2 GHz against the transistors | 0.050 | 0.060 | 0.078 | dB | model | model.s21_err_db |

The trim lands on the same codes with the cells on the RF model (startup bench) as with the cells off it (rf bench) at every corner: tt 37 and 28, ss_cold 41 and 22, ss_hot 41 and 12, ff_cold 29 and 44 (gate and drain).

Supply current by block at tt after the trim (rf's operating point, 1.2 V):

| block | current | power |
|---|---|---|
| gain cells, through the choke and TERM_D | 10.449 mA | 12.54 mW |
| gate DAC string | 0.100 mA | 0.12 mW |
| drain DAC string | 0.212 mA | 0.25 mW |
| IREF, drawn from VDD by the user's source | 0.100 mA | 0.12 mW |
| bias block, comparator and multiplexer | 0.230 mA | 0.28 mW |
| total | 11.091 mA | 13.31 mW |

The startup bench's supply power at tt, averaged over 100 ns after DONE, is 13.26 mW; TERM_CAL's own power is not in either figure.

IIP3 of the transistor netlist at tt (`make iip3-record` on commit 9eaaa3d, 2026-12-25): +1.43 dBm, products rising 2.99 dB per dB.

Drawn leaves (CI run (.ci/run on a clean clone) of commit 9eaaa3d, 2026-12-25):

| leaf | copies | area |
|---|---|---|
| da_cell | 3 | 3072 um2 |
| term_gate | 1 | 4222 um2 |
| term_drain | 1 | 4222 um2 |
| total | | 17659 um2 |
<!-- end of electrical -->

Each cell draws its current through the choke and, for about 0.2 mA of the three cells' total, through TERM_D in parallel with it. The rest of the supply current feeds the bias block, the two DAC strings and the comparator path. TERM_CAL's own power is not in these figures, because the benches run its RTL as a digital model.

The bandwidth and ripple at the two bounds of the cells' gate capacitance come from the bound bench, which holds the codes that a search by operating points finds and runs the whole IP's forward transfer twice: with every cell finger at pre_layout = 1, and with the extraction alone and no load estimate. The specification's limits hold at both bounds at every corner (the bound rows in the README). The upper bound is the narrower band, the lower bound the worse ripple and match, since the lines are designed on the estimate between them.

Stability: K, from scikit-rf's Network.stability, is at least 6.7 from 1 MHz to 20 GHz at every corner. μ (Edwards and Sinsky, the lesser of the input's and the output's, from zandla_rf) stays above 1 everywhere, but only just at the ends of that span: at 1 MHz the 68 pF at RFOUT leaves port 2 almost a pure reactance (|S22| 0.9996) and μ is 1.0004, and at 20 GHz both ports reflect almost fully and μ is 1.03 to 1.04. From 100 MHz to 6 GHz μ is 4.59 or more. These are the Touchstone files of the run that the table names, at the four corners.

The IIP3 is set mostly by second-order interaction. TERM_G's triode units put difference- and sum-frequency voltages on the gate line, and the cells' square law mixes them back onto the tones. The behavioural model carries both square terms and VGB's impedance, and reads its tones as the transistor record does (doc/model.md). Both sit far above the specification's -10 dBm.

Touchstone files of the trimmed IP at each corner (the DC blocks of 1 nF at RFIN and 68 pF at RFOUT included) are left by `make signoff` in build/signoff/zandla/spec/rf/CORNER/zandla_CORNER.s2p.

## Gain control

VCAS is the gate of the three cells' cascodes. As it falls it pulls each cell's node A down, and once the input device leaves saturation its transconductance falls with its drain voltage. The gain therefore changes little near VDD and falls steeply below about 0.6 V, where each 10 mV of VCAS moves S21 by half a decibel or more, so VCAS needs a quiet source there.

The mode that is signed off is a 6 dB step. The gain bench (benches/gain.py) holds the codes that a search by operating points finds with VCAS at VDD, as the bound bench does, and sweeps VCAS over VDD, 0.95, 0.8, 0.7, 0.65, 0.6, 0.55, 0.5 and 0.45 V. Each point is one .noise run at 2 and 3 GHz, which gives S21 at 2 GHz (from the ratio of output to input noise) and the noise figure at 3 GHz. A cubic spline through the points gives the VCAS where S21 at 2 GHz is 6 dB under its value at VDD, the 6-dB point. There the bench runs the full S-parameters and .noise, checks that the step is 6 dB within 0.1 dB, and reads each termination at the held codes. It then runs both searches again with VCAS held at the 6-dB point and reads the terminations at the codes they find. The rows gain_step_* in signoff/zandla.toml judge the ripple, S11, S22, the fall of S21 at every sweep step from VDD down to the 6-dB point, and both terminations after that search.

<!-- gain control: written by tools/datasheet.py -->
From CI run (.ci/run on a clean clone) of commit 9eaaa3d, 2026-12-25, at the searched codes unless a row says otherwise, on the extracted core as the electrical table above.

| figure | tt | ss_cold | ss_hot | ff_cold | unit |
|---|---|---|---|---|---|
| VCAS at the 6-dB point | 0.558 | 0.655 | 0.588 | 0.539 | V |
| S21 at 2 GHz, VCAS at VDD | 9.72 | 10.56 | 9.18 | 10.42 | dB |
| S21 at 2 GHz | 3.72 | 4.56 | 3.18 | 4.42 | dB |
| gain ripple 0.1 to 6 GHz | 0.19 | 0.10 | 0.21 | 0.19 | dB |
| S11, worst 0.1 to 6 GHz | -15.5 | -15.4 | -15.8 | -15.3 | dB |
| S22, worst 0.1 to 6 GHz | -13.6 | -13.7 | -13.7 | -12.9 | dB |
| 3-dB bandwidth | 10.82 | 10.60 | 10.80 | 10.30 | GHz |
| noise figure at 3 GHz, VCAS at VDD | 3.86 | 3.10 | 4.45 | 3.10 | dB |
| noise figure at 3 GHz | 5.43 | 4.56 | 6.29 | 4.41 | dB |
| largest change of S21 at 2 GHz between sweep points, VDD down | -0.64 | -0.53 | -0.53 | -0.47 | dB |
| TERM_G against 50 ohm, codes searched at VDD | -0.57 | 0.63 | -0.93 | -0.89 | % |
| TERM_D against 50 ohm, codes searched at VDD | -1.56 | -1.32 | -1.38 | -1.19 | % |
| TERM_G against 50 ohm, codes searched at the 6-dB point | -0.55 | -0.98 | -0.90 | -0.87 | % |
| TERM_D against 50 ohm, codes searched at the 6-dB point | -1.51 | -1.25 | -1.33 | -1.15 | % |
| gate and drain codes searched at VDD | 36 and 27 | 40 and 22 | 41 and 11 | 29 and 44 | |
| gate and drain codes searched at the 6-dB point | 36 and 27 | 41 and 22 | 41 and 11 | 29 and 44 | |

Over the four corners S21 at 2 GHz falls 0.32 to 1.01 dB per 50 mV of VCAS between 0.8 and 0.7 V, 1.59 to 7.42 dB between 0.6 and 0.55 V, and 2.20 to 3.40 dB per 50 mV between the sweep points around the 6-dB point. The 6-dB point lies between 0.539 V (ff_cold) and 0.655 V (ss_cold), 116 mV apart.

At the 6-dB point S11 stays at or below -10 dB, S22 at or below -10 dB and the ripple at or below 0.75 dB at every corner, so match and flatness hold from VDD down to 0.558 V at tt, 0.655 V at ss_cold, 0.588 V at ss_hot, 0.539 V at ff_cold. They are judged at those two ends only; between them the sweep gives S21 and the noise figure.
<!-- end of gain control -->

In that run the searches with VCAS at the 6-dB point find the codes found at VDD at every corner but ss_cold, where the gate code is one higher (41 against 40). Both terminations stay within 1.6% of 50 ohm either way, so a user may trim at either VCAS and change it afterwards. Below the 6-dB point the law steepens further and the noise figure rises quickly (right-hand curve). Match and flatness have not been simulated below the 6-dB point, nor between it and VDD.

![Gain control](gain_control.png)

## Layout and fill

The drawn leaves are dense over their own outlines, and fill over them would add capacitance that their extraction does not hold. Metal density over each leaf's outline (tools/layout_density.py on the GDS that `make all` draws):

| leaf | outline | Metal1 | Metal2 | Metal3 | Metal4 | Metal5 | TopMetal1 |
|---|---|---|---|---|---|---|---|
| da_cell | 51.2 x 60.0 um | 11.0% | 13.9% | 2.9% | 0.5% | 85.5% | 80.3% |
| term_gate | 75.0 x 60.0 um | 21.1% | 46.0% | 57.0% | 0.1% | 0.0% | 0.0% |
| term_drain | 70.4 x 60.0 um | 25.1% | 57.6% | 70.3% | 0.1% | 0.0% | 0.0% |

The kit's rules hold each metal's global density to 60% (TopMetal1 70%) and its coverage in any 800 by 800 um window to 75% with fill. The leaves are about 60 um across, so they pass those rules only inside a chip whose fill around them brings the windows down: da_cell's VCAS decoupling MIM (its Metal5 plate and TopMetal1) and term_drain's Metal3 are over the global figure on their own. Block metal fill, on every metal layer, over the three gain cells (the gate bar and its runs, the fingers, and the 50 um MIM that decouples VCAS) and over both terminations (rails, resistor and MOS arrays, replicas). Activ and GatPoly fill must stay off the leaves too.

## Curves

S-parameters at the four corners after the trim, with S21 at tt at the reset codes for comparison:

![S-parameters](s_parameters.png)

Noise figure against frequency:

![Noise figure](noise_figure.png)

The drawn leaves (gain cell, TERM_G, TERM_D):

![da_cell](da_cell_layout.png) ![term_gate](term_gate_layout.png) ![term_drain](term_drain_layout.png)

The curves and the table above are written by tools/datasheet.py from the run that the table names.
