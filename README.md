# zandla

zandla is a three-stage distributed low-noise amplifier for IHP SG13G2, designed at transistor level. It gives about 10 dB of gain, flat from 100 MHz to 6 GHz, with a 3-dB band past 9 GHz at 50 ohm on both ports, from a 1.2 V supply. It is meant as the wideband front end of a cognitive-radio receiver. Its two line terminations trim themselves once after reset, against a reference from the bench, so the match and the low-band gain hold over process and temperature.

## Block diagram

```
      DC block (off core)                          VGB (200 pF) <-- BIAS <-- IREF
 RFIN --||-- Lg/2 -+- Lg -+- Lg -+- 0.85 Lg -- TERM_G ---+
                  CELL1  CELL2  CELL3             ^ DAC_G (VGB + 0.15 (VDD - VGB) .. VDD)
 VDD -- CHOKE --+  |      |      |                |
 VDD -- TERM_D -+- 0.85 Ld -+- Ld -+- Ld -+- Ld/2 --||-- RFOUT
          ^ DAC_D (0.35 VDD .. VDD)                 DC block (off core)
          +---- code_d, code_g <-- TERM_CAL <-- cmp <-- CMP_SA <-- CAL_MUX <-- RG, REFG, RD, REFD
                                      ^ CLK, RST_N
```

Each cell is a cascoded common-source sg13_lv pair at 3.5 mA, biased by a low-voltage cascode mirror (1:35 from IREF) whose loop is closed through a follower to VGB. The input wave travels down the gate line and dies in TERM_G. Each cell's drain current joins the forward wave on the drain line, which reaches RFOUT in phase, while the backward wave dies in TERM_D. The lines are lumped inductors with Q = 10 at 5 GHz and sit outside the drawn core with the choke, the port DC blocks and the decoupling.

Each termination is 16 rppd units in parallel with 16 triode units (an NMOS in its own p-well for TERM_G, a PMOS for TERM_D). A four-unit replica of each, centred on its termination's DC point, is compared with a bench reference by a StrongARM comparator. TERM_CAL waits 128 clock cycles after reset for VGB, then runs a 6-bit SAR search on each replica twice, once with the comparator's inputs swapped, and loads the rounded mean, so the comparator's offset cancels.

## Results

Schematic netlists with estimated wire loads, from `signoff run signoff/zandla.toml` (the run that CI makes). The corners are those of the specification: tt (1.2 V, 27 C), ss_cold and ss_hot (1.08 V, -40 and 85 C, slow models) and ff_cold (1.32 V, -40 C, fast models).

RESULTS_TABLE

The behavioural model (IIP3, model agreement), the logic bench, the flow and the layout are not built yet. They stand in signoff/pending, with every row that is not met.

## Ports

| pin | dir | what it is |
|---|---|---|
| rfin | in | RF input, at VGB: AC-couple it (the benches use 1 nF) |
| rfout | out | RF output, at VDD: AC-couple it (the benches use 1 nF) |
| vdd, vss | supply | 1.08 to 1.32 V |
| vcas | in | cascode gate, the gain control; at VDD for full gain, through about 1 kohm |
| iref | in | 100 uA reference current into the pin |
| vgb | out | gate bias, for observation and for the trim references |
| refg | in | gate trim reference, VGB + 25 mV (no current) |
| rg | in | gate replica: 250 uA forced into it |
| rr | in | gate replica return, held at VGB - 25 mV |
| refd | in | drain trim reference, VDD - 30 mV (no current) |
| rd | in | drain replica: 250 uA drawn out of it |
| rt | in | drain replica return, held at VDD + 20 mV |
| clk | in | 50 MHz trim clock |
| rst_n | in | reset, low active; the trim runs once after it rises |
| done | out | high when both terminations are trimmed |

RR and RT carry the replica current, so their sources must be stiff: every 1 mV of error there moves a trimmed termination by about 2%. The drain replica is centred 5 mV below VDD because TERM_D spans VDD to VDD - 10.5 mV, the drop of the cells' current in the choke's 1 ohm.

## Running it

The project needs, on PATH: ngspice 45 with d_cosim, xschem, Verilator, Icarus Verilog, GNU make, a C++ compiler and Python 3.10 or newer, and the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk). It also needs `signoff`, the sign-off tool that judges every figure against the specification's limits. Only a run whose last line reads SIGNOFF PASS is signed off. While rows or parts stand in signoff/pending, a clean run ends SIGNOFF OPEN.

On a fresh machine these two commands do all set-up (a Python venv under build/, the xschem netlists and the Verilator library):

    make signoff    # the main job: every configuration in signoff/, at every corner
    make test       # the measurement package's pytest suite and the logic test in Icarus

`signoff sim signoff/zandla.toml rf --corner tt` runs one bench at one corner while designing. `.ci/run` is what CI runs: it installs what is missing, then both commands.

## Repository

| folder | contents |
|---|---|
| cells | xschem leaves: da_cell, term_gate, term_drain, bias, dac6, cmp_sa, cal_mux, decap |
| spice | hand-written levels above the leaves: lines, da_core, zandla, the co-simulated logic's bridges |
| rtl, tb | TERM_CAL in SystemVerilog, its d_cosim wrapper, and its Icarus test |
| benches | rf (command bench), startup and bias (decks) |
| python/zandla_rf | S-parameters, K, bandwidth, ripple and noise figure from ngspice output |
| tests | pytest suite; inputs written here are in tests/cases |
| doc | design review, design failures |
| signoff | the configuration, the locked limits and the pending list |
