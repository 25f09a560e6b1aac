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
     - Not built yet. When the three leaves are drawn, each gets an analog configuration with DRC and LVS, and rf, startup and model build da_core from the extracted leaves and fail if one is missing.
     - listed in signoff/pending (layout).
   * - No figure measures the termination error, so a trim that misses its target passes every row.
     - blocks the trim's purpose
     - rf measures each termination's resistance at its line end at 100 MHz after the trim. The project's own rows hold both within 4% of 50 ohm at every corner and over the mismatch samples.
     - rows term_gate_error, term_drain_error and their mismatch rows in signoff/zandla.toml.
   * - The 12-code reserve and the gate NMOS sizing contradict each other at ss_cold, and one code moves the termination by far more than the budget's 0.4%.
     - blocks ripple at ss_cold
     - The gate DAC's string returns into VGB through an offset, so it spans VGB + 0.15 (VDD - VGB) to VDD and turns the NMOS off at ff_cold while giving 5.8 mV steps at ss_cold. The NMOS (16 x 16 um, L = 0.5 um) reaches 50 ohm at code 49 at ss_cold (rf, clean-clone CI of commit bbbbb1b). A code there moves the termination by about 2.6%, so the averaged code leaves up to 1.3%, and a 3-sigma comparator offset is about 4 codes, which fits in the 14 codes above. At ff_cold the search lands on code 0, where the rppd units alone give 49.9 ohm, so that corner has no codes below its target. The error budget is corrected below.
     - rf at ss_cold: code_g and TERM_G's error.

Termination error budget
------------------------

The plan's budget took 0.4% a code. With the subthreshold NMOS at ss_cold the step is about 2.6%, so the terms are now: DAC step after averaging 1.3%, residual comparator offset 0.5%, replica to termination mismatch 1.5% (3 sigma, four-unit replica), centred replica's bias error 0.5%. Their sum is 3.8%, inside 4%. At typical the step is about 1.7% and the sum 3.4%.
