* Bench around zandla: supply, reference current, gain control, trim references, clock, ports

* The bench's currents follow its supply. A deck that ramps VDD from zero in 200 ns sets
* ramp_start = 0, so its first operating point has every source at zero: with full currents
* into unpowered nodes KLU lost that operating point at ss_cold.
.param ramp_start = 1

* IREF from the supply, so the supply power counts it
Rdd vdd_s vdd 0.1
Iref vdd iref dc 100u pwl(0 {100u*ramp_start} 200n 100u)
Vcas vcas_s 0 {vdd}
Rcas vcas_s vcas 1k

* gate replica: RR at VGB - 12.5 mV, 126 uA into RG, REFG at VGB + 12.5 mV.
* The gate PMOS is in weak inversion at ss_cold, where a replica read across a drop
* 2u wide passes sinh(u)/u times its conductance, so the gate drop is half the drain's.
* The search stops on the last code whose replica is still above 200 ohm, which
* leaves TERM_G up to one code (about 1.3%) high; the current is 0.8% over 125 uA to
* centre that step on 50 ohm.
* RR and RT carry the replica current, so their sources are stiff: every 1 mV
* of error there moves the trimmed termination by 4% (gate) or 2% (drain).
Brr rr_s 0 V=v(vgb)-0.0125
Rrr rr_s rr 0.1
Irg 0 rg dc 126u pwl(0 {126u*ramp_start} 200n 126u)
Brefg refg_s 0 V=v(vgb)+0.0125
Rrefg refg_s refg 10

* drain replica: RT at VDD + 15 mV, 250 uA out of RD, REFD at VDD - 35 mV.
* The cells' current through the choke, about 10 mA, drops about 10 mV in its 1 ohm, which
* puts the line end of TERM_D that far under VDD. Its small-signal conductance is the
* channel's at that end, so the replica is centred 10 mV below VDD.
Brt rt_s 0 V=v(vdd)+0.015
Rrt rt_s rt 0.1
Ird rd 0 dc 250u pwl(0 {250u*ramp_start} 200n 250u)
Brefd refd_s 0 V=v(vdd)-0.035
Rrefd refd_s refd 10

* ports: 50 ohm sources behind the coupling that the datasheet asks of the user. Below the
* bias loop's crossover VGB is held at 40 to 60 ohm rather than by its 200 pF, so the gain rises
* there, and 68 pF at RFOUT rolls it off with the choke.
Rs1 s1 p1 50
Cb1 p1 rfin 1n
Rs2 s2 p2 50 noisy=0
Cb2 p2 rfout 68p
