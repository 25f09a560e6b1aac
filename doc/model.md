# Behavioural model

The model is zandla as the architecture draws it: three gain cells on a gate line and a drain line, the drain choke, the two terminations at their trimmed codes, and VGB, into which TERM_G returns. The cell, the line section, the choke, the termination and the gate bias (what VGB sees besides TERM_G) are Verilog-A modules in model/zandla_model.va, which `make model` compiles with OpenVAF into build/model/zandla_model.osdi. OpenVAF builds each module on its own and has no module instances, so model/zandla_model.spice wires them into the subcircuit `zandla_model rfin rfout`. Decks load the library with `pre_osdi` in their control block.

Every voltage in the model is small-signal about the bias, so VDD and VSS are its ground. VGB is a node of its own, because TERM_G's square term drives difference-frequency current into it.

## Gain cell

The gate sees a capacitance to ground and, in parallel, a channel capacitance behind the channel resistance. The voltage v on the channel capacitance drives the drain current

    i = (gm v + gm2 v^2 + gm3 v^3) (1 - j w a) / (1 + j w b)

where the zero time a and the pole time b together stand for the channel's delay and the cascode node. The drain has a conductance and a capacitance behind a small resistance, a feedback capacitance joins gate and drain, and the drain carries white noise of 4kT gamma gm. The cell is fitted as the amplifier holds it: the extracted da_cell on the kit's RF model inside gain_cell (spice/da_core.spice), with the gate wiring of 0.85 ohm and the gate and drain load estimates of 162 and 43 fF, so the fitted gate branch takes in the gate resistance.

| parameter | what it is | taken from |
|---|---|---|
| gm | transconductance | Y21 - Y12, 0.25 to 12 GHz |
| gm2, gm3 | square and cubic coefficients of the drain current (its second derivative over 2, its third over 6) | DC sweep of the gate, degree-5 fit over VGB +- 60 mV |
| gate_capacitance | gate to ground, outside the channel | Y11 + Y12 |
| channel_capacitance, channel_resistance | the channel's share of the gate and its loss | Y11 + Y12 |
| zero_time, pole_time | phase and roll-off of the transfer | Y21 - Y12 |
| drain_conductance, drain_capacitance, drain_resistance | output | Y22 + Y12 |
| feedback_capacitance | gate to drain | Y12 |
| gamma | channel noise factor | .noise of the drain current with the gate held, 2 to 4 GHz |

## Lines, choke and terminations

The line sections are 1.7 nH with half sections at the ports and 0.85 of a section at the terminations, each with the series resistance that gives Q = 10 at 5 GHz. The choke is 1 uH with 1 ohm in series and the parallel resistance for the same Q. These are the design's values. They are written as parameters at the head of the model netlist rather than read from spice/lines.spice, so a slip in the circuit shows up as a difference between the model and the transistors, and new lines must be copied there by hand. The drain line's padding is one kit cap_cmim of the size that spice/lines.spice gives, simulated at the corner. Each termination is a conductance (at 100 MHz) and a capacitance (at 2 GHz) read in the amplifier from the line current into its end, at the code that the bench's own search finds. Its triode units add a square and a cubic term to its current, i = g v + g2 v^2 + g3 v^3, which come from a DC sweep of the termination alone at the same code, about its line end's potential (degree-5 fit over +- 60 mV).

## VGB

TERM_G returns into VGB, which is decoupled by 200 pF and driven by the bias block's follower loop. The model gives VGB an admittance to ground of

    Y = j w C + G / (1 + j (f / f0) / Q - (f / f0)^2)

where C is the decoupling and G the bias block's output conductance, which its loop loses above the natural frequency f0. Y is read in the amplifier at the searched codes from 1 MHz to 5 GHz. A current is driven into VGB, and TERM_G's own current into VGB (the line current into its end) is added to it, so that the sum over VGB leaves TERM_G out. The fit is on the relative error, and the bench fails if any point is off by more than 5%. The gate bias makes no noise, since the decoupling shorts the bias block's noise in the band.

At tt VGB is 54 ohm at 1 MHz, 41 ohm at 21 MHz and 24 ohm at 42 MHz, and above 100 MHz the decoupling alone (the model bench's reading in the CI run of commit 927fe9c). When this reading was added (commit 227f3cb), an .ac of the bias block, the decoupling, TERM_G's well and the trim DACs alone, at the same operating point, agreed with it within 0.25% from 100 kHz to 20 GHz; that check has not been repeated since the bias reference moved to one 8 um finger.

## The model bench

`model` is a command bench in signoff/zandla.toml. At each corner it runs the trim searches by operating points as the search bench does, reads both terminations, VGB and the bias at those codes, sweeps each termination alone at its code, and simulates one extracted da_cell at that bias (gate at VGB, drain at the middle cell's DC level, cascode gate at VDD through 1 kohm) for its Y-parameters, noise and DC transfer. It then runs the model's S-parameters and noise, and a two-tone transient of the model with tones at 2.00 and 2.04 GHz, at four levels 40 to 25 dB below the intercept that the fitted cubic predicts. The ports carry the transistor benches' DC blocks (1 nF at RFIN, 68 pF at RFOUT, read from benches/bench_common.spice), since the difference frequency sees them. The window is 25 ns, after 400 ns in which the choke (about 40 ns with TERM_D and the load) and the DC blocks (about 150 ns through TERM_G and VGB) settle, in steps of 1 ps. The intercept is that of the worse product, and the bench fails unless every product rises 3 +- 0.3 dB per dB. A second transient reads the model as `make iip3-record` reads the transistors (below). Last it runs the transistor netlist of the whole IP at the same codes, with the logic's outputs held, for S21 and the noise figure.

It takes 113 to 179 CPU seconds a corner. The figures below come from the model bench in the CI run of commit 927fe9c (2026-12-24, .ci/run on a clean clone), with the drawn leaves extracted and the gain cells on the kit's RF model (rfmode = 1) with their estimates.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| S21 at 2 GHz, model (dB) | 9.53 | 10.28 | 8.85 | 10.39 |
| S21 at 2 GHz, transistors (dB) | 9.59 | 10.38 | 8.96 | 10.41 |
| model.s21_err_db | 0.062 | 0.098 | 0.104 | 0.018 |
| model.iip3_2g_dbm (worse product, lower) | 0.45 | -1.21 | 0.86 | 2.08 |
| upper product (dBm) | 1.42 | -0.25 | 1.78 | 2.67 |
| product slope (dB/dB) | 2.99 | 3.00 | 3.01 | 2.98 |
| IIP3, read as the record reads, lower / upper (dBm) | 0.25 / 1.81 | -1.28 / 0.24 | 0.68 / 2.30 | 1.76 / 2.49 |
| 3-dB band, model (GHz) | 10.48 | 10.38 | 10.55 | 10.23 |
| 3-dB band, transistors (GHz) | 10.67 | 10.59 | 10.67 | 10.50 |
| NF at 3 GHz, model (dB) | 3.88 | 3.10 | 4.45 | 3.14 |
| NF at 3 GHz, transistors (dB) | 3.77 | 3.00 | 4.35 | 3.03 |
| cell gm at 2 GHz, fitted (mS) | 40.6 | 44.9 | 38.3 | 43.8 |
| VGB decoupling C (pF) | 199.9 | 219.9 | 220.0 | 179.7 |
| VGB conductance G (mS) | 18.5 | 16.3 | 14.4 | 24.6 |
| VGB loop f0 (MHz), Q | 83.9, 0.53 | 124.2, 0.52 | 86.8, 0.53 | 85.8, 0.53 |
| VGB fit, worst error (%) | 1.3 | 1.4 | 1.4 | 1.2 |

The model's band edge is 0.12 to 0.27 GHz below the transistors'. The two S21 curves agree within 0.12 dB up to 6 GHz at every corner, and within 0.13 dB up to 8 GHz (port1.txt of the model and of the transistors in the same run). The model's noise figure at 3 GHz is 0.10 to 0.11 dB above the transistors'.

## IIP3 of the transistors

`make iip3-record` runs the same two tones through the transistor netlist of the whole IP at typical, with the searched codes held, and writes the intercept of both products to build/model/iip3_record.txt. It takes about 18 CPU minutes, which is too long for CI, and it can afford only 30 ns of settling, in steps of 4 ps. The tones are -36, -31 and -26 dBm each, because from -26 dBm up the products rise only 2.5 dB per dB as the fifth-order term starts to cancel the cubic one. The model bench reads the model in exactly that way (the same levels, settling, step, window and DC blocks), so the two compare like for like.

| figure | transistors | model, read as the record | model, settled |
|---|---|---|---|
| IIP3 at 2 GHz, tt, lower product (dBm) | 0.44 | 0.25 | 0.45 |
| IIP3 at 2 GHz, tt, upper product (dBm) | 1.52 | 1.81 | 1.42 |
| product slope (dB/dB) | 2.93 | 2.92 | 2.99 |

The transistor figures are from `make iip3-record` on commit c463a59 (2026-12-24), with the earlier NMOS gate termination, which took 1070 CPU seconds, at the codes that the search found then at tt (21 and 25). The lower product is the worse one on both, and like for like (the record's reading) the model is 0.19 dB under the transistors on it and 0.29 dB over them on the upper one. The model figures are from the model bench at tt above. After only 30 ns the choke and the DC blocks have not settled, and on the model that reads the lower product 0.2 dB low and the upper one 0.4 dB high. Moving the transistors' figure by the model's difference puts their settled lower-product intercept near +0.6 dBm, which has not been simulated.

Most of the intercept is set by second-order interaction rather than by the cubic terms. The square term of TERM_G puts difference- and sum-frequency voltages on the gate line, and the cells' square term mixes them back onto the tones. At tt the model gives +3.90 dBm with the terminations linear, +3.44 dBm without the cells' square term, +3.13 dBm without the terminations' square terms, +3.73 dBm with the cells' cubic term alone, and +0.45 dBm with all of them. With VGB held as an ideal ground (its decoupling set to 1 F) it reads +0.38 dBm, so at 40 MHz VGB's impedance moves the intercept by 0.07 dB. These come from the model bench's settled tone deck, at the bench's own levels, rerun with those parameters at zero on the fit of the tt model bench in the CI run of commit c463a59, whose fit is the same as that of 927fe9c. On the kit's plain MOS model (commit b5acf63) the single cell followed its DC cubic at 2 GHz: with a 25 ohm source and its drain held, its products came within 0.4 dB of those that the DC fit predicts (one extracted da_cell at tt, two tones of 10 mV at the gate).
