# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in.

## Gate capacitance at gm/ID 15
At 3.5 mA, an sg13_lv input device reaches gm/ID 15 only at about 5 uA/um, which needs 700 um of width and puts 1.3 pF on the gate line. The line would cut off near 5 GHz.
Fix: the input device is 140 fingers of 2.5 um (350 um) at gm/ID near 12. Its gate, with the cascode's Miller share and the wire estimate, is 550 fF, and S21 is still 9 to 11 dB over the corners.

## Mirror ratio against the reference current
With the 100 uA reference, a 1:30 mirror gives 3.0 mA, not the 3.5 mA that the noise figure at ss_hot needs.
Fix: the bias reference is 4 of the cell's 140 fingers, a 1:35 ratio, so the cells run at 3.5 mA from 100 uA.

## Low-band droop from line loss
With both lines at 50 ohm (L = Z0^2 C) and Q = 10 inductors, S21 fell by 1.2 dB from 0.1 to 6 GHz, which is most of the ripple budget before any termination error.
Cause: at low frequency the series loss of the sections is lumped with the terminations, while above a few GHz each wave loses it on the way.
Fix: both lines run at about 59 ohm (L = 1.4 Z0^2 C). The step up against the ports lifts the upper band by about the line loss.

## Termination capacitance at the line ends
The real terminations hold 335 fF (TERM_G) and 209 fF (TERM_D) besides their 50 ohm. With half sections at the ends, S21 fell 1 dB from 0.1 to 2 GHz.
Fix: the end section at each termination is 0.85 of a full section, so the termination's capacitance completes it.

## Cascode gate decoupling
2.1 pF of VCAS decoupling per cell behind the 1 kohm gain-control resistor cost 0.3 dB at 2 GHz, since the cascode gate was no longer an AC ground.
Fix: 3.8 pF per cell.

## Bias follower headroom
A follower with its body at ground needed 0.38 V of Vgs at ss_cold, which put IREF's node at 1.02 V and left no room for a reference current source under a 1.08 V supply.
Fix: the follower sits in its own p-well with the body at its source, and is 80/2 um. IREF's node is 0.97 V at ss_cold.

## Bias loop with two integrating poles
The reference's drain is a high-impedance node and VGB carries 200 pF, so the loop had two poles near the origin.
Fix: 16 kohm in series with 3.8 pF from IREF's node to ground puts a zero below the crossover. A first loop-gain bench broke the loop at the follower's gate, where the follower's 1 pF of gate capacitance is a far lower impedance than the node that drives it, and read a loop gain of 33 dB at 1 GHz. The bench now breaks the loop between VGB (200 pF) and the reference's gate.

## Gate DAC range
The gate termination's NMOS has no more than 0.44 V of gate drive at ss_cold and must be off at ff_cold. A string from VSS to VDD cannot do both: the ss_cold target sat at code 62 and one code moved the termination by 4%.
Fix: the gate DAC string returns into VGB through an offset, so its range starts a fixed share of VDD - VGB above VGB at every corner. The NMOS is 16 x 16 um at L = 0.5 um. The share was first 0.15, which at ff, 85 C and 1.32 V left the NMOS conducting 7% of TERM_G at code 0, so the search stopped on code 0 at -3.6% (make crossings, ff_hot_high). With an offset of 3.4 string units the range starts at VGB + 0.05 (VDD - VGB), code 0 is at least 3% under 20 mS at every corner and crossing, and the ss_cold target is code 46 (search bench, extracted leaves).

## Noise contributions from OSDI resistors
The kit's rppd names its noise sources with spaces ("end 1 parasitic resistance noise"), which a wrdata header cannot carry, so the noise table could not be read.
Fix: the rf bench writes the noise plot as an ASCII raw file, read by read_noise_raw.

## Noise figure with a noisy load
inoise_spectrum includes the output termination's noise. With a noisy 50 ohm load, a 6 dB pad read 9.03 dB.
Fix: the benches make the output load noiseless, which the noise figure assumes.

## DAC switch tree at mid-rail
A six-level binary tree of transmission gates could not settle: at ss_cold a transmission gate between 0.6 and 0.75 V has 35 to 55 kohm per square, and six in series left 6.8 LSB of error 25 ns after a half-scale step.
Fix: dac6 selects one of 16 taps in each of four groups, then one group, through NAND decoders, so every path has two switches. NMOS switches are used only below tap 32, in an isolated p-well. The string unit is 22 ohm, since the drain DAC's tap sees up to 28 units through 2 pF.

## Gate DAC current into VGB
With 22 ohm string units the gate DAC string carries 270 to 490 uA, far more than the bias follower's sink. Returned into VGB, it would have turned the follower off.
Fix: the string's offset resistor returns into a second diode-connected copy of the cell in the bias block (10 fingers), which sits within about 20 mV of VGB and keeps every DAC current out of VGB.

## Comparator memory
With the NAND set-reset latch fed straight from the StrongARM's outputs, each decision depended on the one before.
Fix: two inverters on each side between the StrongARM and the NAND latch.

## Comparator offset near VDD
At the drain replica's common mode (VDD - 25 mV) the input pair enters triode before the latch fires, so the latch's NMOS mismatch sets the offset: 2.1 to 2.6 mV sigma against 1.25 mV at the gate's common mode (20-seed mismatch runs). Larger latch devices did not decide within 10 ns.
No fix: the swapped search cancels the offset as long as neither search reaches a rail, and a 3-sigma offset is about 6 codes of the drain DAC.

## Replica return held through the bench's source resistance
A first rf bench held RR and RT through 10 ohm. The 250 uA replica current dropped 2.5 mV there, 5% of the replica's 50 mV, and both terminations trimmed 4 to 5% low.
Fix: RR and RT are held through 0.1 ohm, and the datasheet states that each 1 mV of error there moves a termination by about 2%.

## Gate trim at ss_cold: search step and subthreshold replica
TERM_G trimmed 3.5% high at ss_cold. The search bench, which finds each code by operating points and also reads the termination at the exact balance, split this in two (ss_cold, schematic). About 1% was the subthreshold replica: read across 50 mV, a subthreshold channel passes sinh(x)/x times its small-signal conductance (x = 25 mV / kT/q, about 1.24 at -40 C). The other 2 to 2.5% was the search itself, which stops on the last code whose replica is still above 200 ohm, and at ss_cold one gate code moves TERM_G by about 3%.
Fix: the gate replica is read across 25 mV (RR at VGB - 12.5 mV, REFG at VGB + 12.5 mV), which leaves 0.1% at the balance at every corner. Its current is 127 uA, 1.6% over the 125 uA that balances 200 ohm, which centres the last step on 50 ohm. The drain replica keeps 50 mV, since its PMOS is in strong inversion.

## Drain replica off its termination's centre
With RT at VDD + 25 mV, the drain replica was centred on VDD, while TERM_D's line end sits at VDD - 10.6 mV because the cells' current drops 10.6 mV in the choke's 1 ohm. TERM_D then trimmed 1% high at typical and up to 4.2% high with mismatch (rf, ten samples at tt, schematic). A first fix centred the replica 5 mV below VDD, the middle of TERM_D's DC span, and still left TERM_D 0.8 to 1.1% high at the balance (search bench at tt, ss_cold and ss_hot).
Cause: the line sees TERM_D's small-signal conductance at its operating point, and a triode channel's conductance seen from one end depends on that end's potential, not on the middle of the span.
Fix: RT is held at VDD + 15 mV and REFD at VDD - 35 mV, so the replica is centred on the line end. The error at the balance is now under 0.2% at every corner.

## Start-up bench past its time-out at ss_hot
At ss_hot the startup deck ran past signoff's 30-minute limit in CI while the other corners took 13 to 15 minutes. The number of time points was the same as at typical (8045 against 8195 over the first microsecond); Sparse 1.3 spent 142 s factoring against 16 s at typical, after it reordered its pivots.
Fix: the startup deck runs with KLU. The first microsecond at ss_hot then took 115 s against 255 s, with every node within 2 uV of the Sparse run except a comparator strobe node (0.4 mV), and the whole deck at ss_hot 712 s on one core (`signoff sim signoff/zandla.toml startup --corner ss_hot`). rf keeps Sparse: with KLU its operating point failed in 5 of the 10 mismatch samples at tt (gmin and source stepping), and its .noise run needs Sparse anyway. rf at ss_hot took 1096 s of CPU with Sparse in CI, inside the limit.

## Bias mirror at ff with 85 C
At ff_cold with the temperature raised to 85 C each cell drew 4.14 mA, 18.3% over 35 IREF, and 5.4% at 1.08 V (`signoff sim signoff/zandla.toml bias --corner ff_cold --at temp=85`). The follower from IREF's node to VGB had only 0.13 V of Vgs there, so IREF's node sat at 0.57 V while the cells' node A was at 0.80 V. The reference's cascode, its gate at VDD like the cells', was in triode, and the reference's node A no longer followed the cells'. A follower ties IREF's node to VGB, but the cascode needs it a little below VDD, and no follower size gave both at ss_cold with 1.08 V and at ff with 85 C and 1.32 V. The diode that took the gate DAC's string also let VGBS sit 35 to 72 mV above VGB, since the string's current per finger was not the cells'.
Fix: IREF's node is the source of a PMOS whose gate is the reference's node A, so it sits one PMOS Vgs above node A, 150 to 240 mV below VDD at every corner, and the cascode keeps 100 mV or more above its saturation voltage. The PMOS's drain current, about 1 uA, drives VGB through an NMOS and a PMOS mirror with a gain of 12, against a small sink at VGB. The follower and the 16 kohm, 3.8 pF compensation network are gone, since VGB with its 200 pF is now the only slow node and the loop keeps more than 90 deg of phase margin. While VGB is far below its value a PMOS from VDD pulls it up, because IREF alone cannot charge VGB's 1.2 nF before the trim starts. VGBS is now held at VGB by a cascoded amplifier driving a sink beside a 12-finger diode. The diode gives the string a low impedance at the DAC's code steps, and the amplifier is kept slow, so a code step's kick does not move the DAC's later outputs. The worst cell current is within 0.9% of 35 IREF and VGBS within 1 mV of VGB at the four corners and at ff with 85 C, with 1.08 V, and with both (bias bench, schematic netlists).

## Mirror ratio with wide fingers
The gain cell was redrawn with fewer, wider fingers to keep the extracted netlist small. With 28 fingers of 12.5 um against the bias block's reference of four 2.5 um fingers, the cells drew 5.5 mA from 100 uA (tt), since a narrow finger has a higher threshold than a wide one.
Fix: the cell is 35 fingers of 10 um and the reference one finger of the same 10 um, which gives 1:35 again.

## Node A in the drawn cell
With every source and drain stripe contacted along the whole finger, node A carried 136 fF of wiring, most of it Metal1 stripe against stripe, and the cell's transconductance fell 3 dB at 15 GHz against 22 GHz on the schematic.
Fix: node A's stripes are contacted only near the other device's stripes, and the cascode drain's only at the top, which leaves 31 fF on node A and puts the 3-dB frequency at 19 GHz (extracted, tt). Splitting the devices into fingers costs the other gigahertz.

## Operating point of the extracted core
The whole IP's operating point failed with Sparse 1.3 on the extracted core (timestep too small at the isolbox's diodes, then source stepping), and with KLU in 5 of 10 mismatch samples on the schematic. Nodes that extraction leaves with capacitors only (resistor bodies) make the matrix singular at DC unless they are tied off.
Fix: every transient that trims starts from a supply ramp from zero, where the operating point is trivial, and runs on KLU. The search bench runs on KLU, and extracted netlists tie capacitor-only nodes to ground through 1e15 ohm.

## Model band edge
A model cell of a gate capacitance and a transconductance with one pole, fitted near 2 GHz, did not follow the transistors toward the band edge. The cell's transconductance loses phase well before it loses magnitude, and the drain line adds those phases.
Fix: the gate holds a channel branch (a capacitance behind the channel resistance) beside its capacitance to ground, the transfer has a zero and a pole, and all are fitted from 0.25 to 12 GHz. The band edge is now 0.13 to 0.34 GHz below the transistors' at the four corners (model bench).

## Two-tone levels of the IIP3 record
With tones from -26 to -16 dBm the transistor netlist's third-order products rose 2.53 dB per dB, so the fit gave no intercept. The fifth-order term already cancels part of the cubic one at those levels.
Fix: the record's tones are -36, -31 and -26 dBm, where the products rise 2.91 dB per dB (`make iip3-record`, tt).

## DC sweep for the cubic term
The cell's DC transfer was first swept at reltol 1e-7 for a clean third derivative, and ngspice fell into gmin stepping on the way.
Fix: the sweep runs at reltol 1e-4 in 1 mV steps, and the cubic comes from a degree-5 fit over VGB +- 60 mV, which smooths the sweep's residue.

## Model IIP3 above the transistors'
With only the cells' cubic term the model's IIP3 at tt was +2.89 dBm, 2.3 dB above the transistor record's +0.56 dBm. One extracted cell alone followed its DC cubic at 2 GHz within 0.4 dB, and TERM_G alone gave third-order products only 5 dB under the cells'.
Cause: the intercept is set by second-order interaction. TERM_G's square term puts difference- and sum-frequency voltages on the gate line, which the cells' square term mixes back onto the tones. The model had neither square term.
Fix: the cell carries gm2 and each termination a square and a cubic term, all from DC sweeps. The model now reads +0.68 dBm at tt (model bench, `make signoff` on commit b5acf63).

## Gate feed resistance of the gain cell
The cell's gate was fed by Metal1 0.6 um wide and 29 um long, about 7 ohm (8.6 at the high sheet corner), and the cells ran on the MOS model without gate resistance. The capacitance-only extraction saw neither. Three extracted cells on the lines with 7 ohm in each gate lost 1 GHz of bandwidth at tt, and the ripple rose from 0.39 to 1.18 dB.
Fix: the pin sits on a 2 um Metal1 and Metal2 gate bar along the cell's bottom edge, with 2.5 um runs up both sides, about 0.10 ohm from the pin to the two runs (0.12 at the high sheet corner) by hand calculation. The input and the cascode are on the kit's RF model (rfmode = 1), which signoff carries into every extracted finger.

## Gate resistance decided by the instance split
The RF model adds its 40 ohm rgo once per instance. Magic's 35 single-finger instances gave the gate 1.97 ohm, one 35-finger instance would give 40.8 ohm, and bandwidth at ss_hot moved from 9.57 to 6.23 GHz between the two (held codes, 10 um fingers).
Fix: the drawn gate was worked out from its bar, runs, rungs, the 0.16 um strap bars along the finger ends, 70 poly contacts and the salicided poly (2.33 ohm for 8 um fingers, 2.82 at the high sheet and contact corner). Each cell's gate in spice/da_core.spice takes the 0.85 ohm difference to the high-corner figure, and the row cell_input_resistance in signoff/zandla_core.toml holds the extracted cell's input resistance at 5 GHz between the drawn gate and 3 ohm more.

## Gate capacitance that extraction leaves out
signoff gives every extracted finger pre_layout = 0, which drops the model's gate overlap (lov 9 nm shorter, dlq 20 nm), and Magic gives back only each source and drain stripe's coupling to the gate. One interior finger of 8 um gains 0.25 fF from Magic against 3.64 fF dropped (tools/gate_load.py at tt), so the cells' gate line was simulated some 160 fF light per cell.
Fix: spice/da_core.spice carries the difference as a load estimate (162 fF at each gate, which counts the input's Cgd twice for the Miller effect of node A, and 43 fF at each drain). The part at node A cannot be placed above the leaf. The bound bench runs the same codes with every finger at pre_layout = 1, which holds all of it, and with the extraction alone.

## Transconductance of the narrower cell
A first narrower cell of 35 fingers of 7.5 um gave 37.59 mS at ss_hot, under the cell_gm row's 38 mS (extracted, cell_gm bench).
Fix: the fingers are 8 um (280 um), which gives 38.41 mS at ss_hot, and the bias block's reference is one finger of the same 8 um.

## Guard contacts of 7.5 um fingers
Under fingers of about 9 um the generator's Metal1 over the guard ring's side contacts shrank to 0.08 um2, below the 0.09 um2 minimum (M1.d).
Fix: layout/da_cell.tcl grows that Metal1 to 0.6 um long.

## Gain peak below the band
With 1 nF at both ports S21 rose 1.5 to 1.7 dB above its 2 GHz value between 12 and 24 MHz, and S11 stayed above -10 dB up to 32 to 45 MHz (held codes at the four corners, cells on the RF model). Below the bias loop's crossover (8 to 18 MHz) VGB is held by the loop at 38 to 64 ohm, and its 200 pF grounds it only above about 30 MHz. TERM_G returns into VGB, so the gate line ended in about 100 ohm there. The port capacitors were not the cause: with 1 uF at both ports the peak stayed.
Fix: the user's RFOUT coupling is 68 pF, which rolls the gain off below the band together with the 1 uH choke, and the benches use it. Grounding VGB down to 6 MHz would take 800 pF (0.4 mm2 more MIM), and a bias output of about 5 ohm some 200 mS of transconductance, so neither was taken. An RFIN coupling of 100 pF also flattened the peak but moved S11's edge up to 71 to 80 MHz.

## Trim transient's first operating point at ss_cold
With the narrower cells the rf bench's trim transient lost its first operating point at ss_cold under KLU (gmin and source stepping failed, node voltages in the megavolts). The supply ramps from zero, but the bench's IREF and replica currents were at their full values at time zero, driving unpowered nodes.
Fix: the bench's currents ramp with the supply in the decks that ramp it (ramp_start in benches/bench_common.spice), so the first operating point has every source at zero.

## Zero-ohm gate wiring in the rc run
The first rc run of the gain cell gave the whole IP 0.9 dB less gain at 2 GHz than the capacitance-only run at tt, with the same bandwidth, while one rc-extracted cell lost only 1.3% of its transconductance. In that run the bound bench set the gate wiring estimate to zero, since the extraction carries the wiring. ngspice turns a zero resistor into 1e-12 ohm, and that conductance swamped the gate nodes' equations: the operating point showed 20 to 64 uA flowing in and out of the cells' gates, VGB 5.3 mV low and the cells at 9.18 mA instead of 10.45.
Fix: the rc run's gate wiring estimate is 1 mohm. The rc run then gives 9.42 dB at 2 GHz against 9.59 capacitance-only (make rc-da-cell on commit ddaa9ca, tt).

## Cell transconductance at fast and hot
At the crossings of fast devices with 85 C one extracted gain cell gives 37.77 to 37.78 mS at 3.5 mA, under the cell_gm row's 38 mS (make crossings on commit c463a59); at the signed-off corners the least is 38.41 mS at ss_hot.
No fix yet: the row is the project's own. The whole IP at ff, 85 C and 1.08 V meets every bound row at the searched codes (`signoff sim crossings/zandla_crossings.toml bound --corner ff_hot_low` on commit ddaa9ca: S21 at 2 GHz 8.71 dB, bandwidth 9.77 GHz and ripple 0.46 dB at the upper bound; ripple 0.69 dB and S11 -13.7 dB at the lower bound).

## Operating point at every VCAS step
rf drew the gain control curve by altering VCAS and running a one-point .ac at each of eight steps. Every .ac finds its operating point afresh, and on the extracted core Sparse found it only by gmin stepping, about 1000 iterations and 15 to 20 CPU s a step at tt, so the curve cost rf about two CPU minutes a corner. KLU with nodesets was no cure: it has no matrix element for some of the nodes and lost the operating point.
Fix: the gain bench takes one operating point at VDD with the cells off the RF model (9 CPU s at tt, every node within 1e-8 V of the point on the RF model) and gives its node voltages to every later deck as nodesets. Each step then converges in 7 to 16 iterations, about 2 CPU s with the matrix reordering that every analysis repeats, and rf no longer sweeps VCAS.

## Trimmed terminations that followed the supply
Both DAC strings were ratiometric to VDD, and TERM_G's NMOS sat near subthreshold at ss_cold, where its gate drive of 0.95 V stood 0.12 V under a 1.08 V supply. Codes held from one end of the supply range to the other moved the terminations by 10 to 25%.
Routes weighed (single-device runs at the four corners, and the search bench): a current-fed gate string referred to VGBS leaves 56 to 71 mV for its source at ss_cold 5% under 1.08 V, too little for any source; forward body bias on the p-well lowers the needed drive by 40 mV at 0.3 V and is still short; a DC block in series with TERM_G puts its MIM plate's 0.4% substrate capacitance on the line's end and moves the replica's common mode out of the comparator's range.
Fix: TERM_G's triode units are PMOS (16 um, L = 0.2 um) in an n-well at VGB, pulled down from VGB by a gate string that hangs from VGBS to ground, so its drive is a fraction of VGB. The drain string hangs from VDD and ends on a follower whose gate sits a mirrored drop under VDD. Neither span follows VDD: held codes moved TERM_G by at most 1.8% and TERM_D by at most 2.3% at 5% under and over each corner's supply (search bench at the four corners on the working tree of commit 07e7558). The isolbox went with the NMOS, and signoff's own LVS now compares term_gate.

## DAC settling with current-fed strings
The first current-fed drain string, with its end on a plain current sink, left the trim bench's DAC error at 18 LSB at ss_cold. The tap switches of all four groups charge at each code step, and a high-impedance string end recovers slowly, through the mirror that also follows the VGBS loop.
Fix: every group of the drain DAC has transmission gates, since all its taps are now mid-rail; its string ends on a follower; VGBS has 40 pF; both DACs' output capacitors are 0.25 pF; and the trim bench steps only the selected DAC, as TERM_CAL does. The bench's DAC error is 0.15 LSB at ss_cold.

## Failure flag limit on a good pair
The first limit on the distance between a pair's two answers was 47 codes, between a stuck comparator (63) and an estimate of about 30 for the worst good pair with 3 mV of offset. The logic bench's model replayed on the search bench's replica curves (tb/cocotb/balance_curves.py) with the balance moved to every code gave 47 at ss_cold: TERM_G balanced at code 43.5 with -3 mV of offset ends one search on code 0 and the other on 47, so the limit sat on a good pair with no margin.
Cause: below code 30 the gate replica's curve at ss_cold is flat within 0.15 mV, and an offset carries a search across the whole flat stretch.
Fix: TERM_CAL flags a pair more than 55 codes apart, 8 codes from both cases, and the cocotb bench checks pairs 55 and 56 codes apart. The curves were written again from the PMOS gate termination and the new DACs (search bench at the four corners on the working tree of commit e85e18c), and the logic bench keeps every good pair unflagged on them. On these curves the worst good pair is 38 codes apart (ff_cold gate, balance at code 25, -3 mV).

## rf's trim transient at tt
`signoff sim signoff/zandla.toml rf --corner tt --samples 0` stops at 2.879 us with "Timestep too small" at TERM_G's isolbox diode (xg.xd1.xdpwdnw), on commit 9a5b536 and with the fail pin alike, so rf gives no figures at tt on this machine. CI passed the same bench on commit 927fe9c. With the comparator held high (planted fault comparator_stuck) the same transient runs through.
No fix at the time. The isolbox has since gone with TERM_G's NMOS (see the supply-following terminations above).

## A pinned comparator's whole-IP run
In the CI run of commit a19e8fc the planted fault comparator_stuck was judged on trim_fail, which only rf gives, and rf's trim transient with the latch pinned lost its operating point at ss_cold (source stepping failed). A run that gives no value is no catch, so the fault counted as missed, and the four rf runs took most of that run's 41 minutes of faults.
Fix: the fault is judged on the trim bench's trim_decisions row, which the pinned latch misses with 7 wrong answers at tt (trim bench with the patch applied to a copy of commit 75d5049). rf still reads trim_fail = 1 on it at tt.

## DAC settling at ff_cold in the whole run
The same CI run gave trim_dac_settled 0.2513 LSB at ff_cold against 0.25. The drain DAC held its code while the gate DAC stepped from 41 to 8 and back to 40, and the step moved the drain string's end through the VGBS loop, the mirror and the follower's gate, whose 5 pF settled in 35 ns.
Fix: the follower's gate has 20 pF. The trim bench gives 0.19 LSB at ff_cold and at ss_hot (commit 75d5049).


## VGBS loop without a dominant pole
The servo that holds VGBS at VGB (M11 to M17 in the bias block) had two low poles of similar size: sense_out, the high-impedance output of the M13 to M16 stage with 3.75 pF to ground, and VGBS itself, with 40 pF against the gate DAC's string of about 5 kohm. Opened at M11's gate under the whole analog part's load, the loop gave 9.3 deg of phase margin at tt, 4.3 at ss_cold, 15.3 at ss_hot and 2.4 at ff_cold, crossing over at 1.1 to 2.3 MHz (bias bench on commit a61b9ef). It rang at about 1.5 MHz after every start. At ff_cold VGBS departed up to 139 mV from its final value between the first decision and DONE, and the trim loaded codes 28 and 40 (startup bench of the fix with that commit's bias block, by hand on the CI deck). After a 10 ns supply ramp with no trim, VGBS still moved 2.3 mV peak to peak 18 us later.
Tried: sense_out's capacitor to ground at 150 x 150 um (34 pF) gave 47 to 72 deg over the crossings of 1.08 and 1.32 V with -40 and 85 C at tt, ss and ff, and 200 x 200 um 60 to 79 deg. sense_out then slewed on the pair's 4 uA, and 2.5 us after a 200 ns supply ramp VGBS was still 33 mV (150 um) and 434 mV (200 um) from its value at tt, while the first decision falls at 2.67 us.
Fix: the capacitor, now 52 x 52 um (about 4 pF), sits across M17 from sense_out to VGBS. As a Miller capacitor it makes sense_out dominant and moves VGBS's pole out to about M17's transconductance over 40 pF. The margin is 64.5 to 73.1 deg at the four corners and 64.2 to 73.2 deg over the crossings (rows vgbs_loop and vgbs_loop_crossings). VGBS is within 0.12 mV of its value 2.5 us after a 200 ns ramp at every corner (the bias bench's circuit with a supply ramp, by hand), moves 0.19 to 0.29 mV during the trim (row vgbs_during_trim), and the trim loads the settled balance's codes within one (ff_cold 29 and 44). The trim bench's DAC error, which at ff_cold came from the gate DAC's steps moving the drain string's end through this loop, fell there from 0.19 to 0.07 LSB, and is 0.14 to 0.15 LSB at ss_cold and ss_hot (bias, startup and trim benches on the working tree of commit a61b9ef).
