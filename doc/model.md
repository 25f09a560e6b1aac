# Behavioural model

The model is zandla as the architecture draws it: three gain cells on a gate line and a drain line, the drain choke, and the two terminations at their trimmed codes. The cell, the line section, the choke and the termination are Verilog-A modules in model/zandla_model.va, which `make model` compiles with OpenVAF into build/model/zandla_model.osdi. OpenVAF builds each module on its own and has no module instances, so model/zandla_model.spice wires them into the subcircuit `zandla_model rfin rfout`. Decks load the library with `pre_osdi` in their control block.

Every voltage in the model is small-signal about the bias, so VGB and VDD are its ground and the ports need no DC blocks.

## Gain cell

The gate sees a capacitance to ground and, in parallel, a channel capacitance behind the channel resistance. The voltage v on the channel capacitance drives the drain current

    i = (gm v + gm2 v^2 + gm3 v^3) (1 - j w a) / (1 + j w b)

where the zero time a and the pole time b together stand for the channel's delay and the cascode node. The drain has a conductance and a capacitance behind a small resistance, a feedback capacitance joins gate and drain, and the drain carries white noise of 4kT gamma gm.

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

The line sections are 1.9 nH with half sections at the ports and 0.85 of a section at the terminations, each with the series resistance that gives Q = 10 at 5 GHz. The choke is 1 uH with 1 ohm in series and the parallel resistance for the same Q. These are the design's values and are written into the model netlist rather than read from spice/lines.spice, so a slip in the circuit shows up as a difference between the model and the transistors. The drain line's padding is one kit cap_cmim of the size that spice/lines.spice gives, simulated at the corner. Each termination is a conductance (at 100 MHz) and a capacitance (at 2 GHz) read in the amplifier from the line current into its end, at the code that the bench's own search finds. Its triode units add a square and a cubic term to its current, i = g v + g2 v^2 + g3 v^3, which come from a DC sweep of the termination alone at the same code, about its line end's potential (degree-5 fit over +- 60 mV).

## The model bench

`model` is a command bench in signoff/zandla.toml. At each corner it runs the trim searches by operating points as the search bench does, reads both terminations and the bias at those codes, sweeps each termination alone at its code, and simulates one extracted da_cell at that bias (gate at VGB, drain at the middle cell's DC level, cascode gate at VDD through 1 kohm) for its Y-parameters, noise and DC transfer. It then runs the model's S-parameters and noise, and a two-tone transient of the model with tones at 1.99 and 2.01 GHz, at four levels 40 to 25 dB below the intercept that the fitted cubic predicts. The intercept is that of the worse product, and the bench fails unless every product rises 3 +- 0.3 dB per dB. Last it runs the transistor netlist of the whole IP at the same codes, with the logic's outputs held, for S21 and the noise figure.

It takes 80 to 115 CPU seconds a corner. The figures below come from `make signoff` on commit b5acf63, with the drawn leaves extracted.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| S21 at 2 GHz, model (dB) | 9.86 | 10.67 | 9.22 | 10.75 |
| S21 at 2 GHz, transistors (dB) | 9.81 | 10.69 | 9.22 | 10.66 |
| model.s21_err_db | 0.047 | 0.021 | 0.001 | 0.097 |
| model.iip3_2g_dbm | 0.68 | -0.65 | 1.24 | 1.23 |
| product slope (dB/dB) | 3.00 | 3.01 | 3.01 | 3.00 |
| 3-dB band, model (GHz) | 8.71 | 8.64 | 8.63 | 8.73 |
| 3-dB band, transistors (GHz) | 8.94 | 8.90 | 8.76 | 9.07 |
| NF at 3 GHz, model (dB) | 3.36 | 2.60 | 3.88 | 2.70 |
| NF at 3 GHz, transistors (dB) | 3.27 | 2.53 | 3.80 | 2.60 |

The model's band edge is 0.13 to 0.34 GHz below the transistors'. At tt the two S21 curves agree within 0.2 dB up to 8 GHz, and the model's cutoff comes a little early.

## IIP3 of the transistors

`make iip3-record` runs two tones at 2.00 and 2.04 GHz through the transistor netlist of the whole IP at typical, with the searched codes held, and writes the intercept to build/model/iip3_record.txt. It takes about 10 CPU minutes, which is too long for CI. The tones are -36, -31 and -26 dBm each, because from -26 dBm up the products rise only 2.5 dB per dB as the fifth-order term starts to cancel the cubic one.

| figure | transistors | model |
|---|---|---|
| IIP3 at 2 GHz, tt (dBm) | 0.56 | 0.68 |
| product slope (dB/dB) | 2.91 | 3.00 |

The record was run on commit b5acf63 beside that `make signoff`, with only doc/ and tools/ changed in the working tree, and took 685 CPU seconds. Its intercept is the mean over the three levels, which read +0.32, +0.53 and +0.81 dBm from the lowest up.

Most of the intercept is set by second-order interaction rather than by the cubic terms. The square term of TERM_G puts difference- and sum-frequency voltages on the gate line, and the cells' square term mixes them back onto the tones. At tt the model gives +3.1 dBm with the terminations linear, +2.4 dBm without the cells' square term, +2.5 dBm without the terminations' square terms, and +0.7 dBm with all of them (the model bench's tone deck rerun with those parameters at zero). A model with the cells' cubic term alone read 2.3 dB above the transistors. The single cell on its own follows its DC cubic at 2 GHz: with a 25 ohm source and its drain held, its products came within 0.4 dB of those that the DC fit predicts (one extracted da_cell at tt, two tones of 10 mV at the gate).
