* Bench around zandla: supply, reference current, gain control, trim references, clock, ports

* IREF from the supply, so the supply power counts it
Rdd vdd_s vdd 0.1
Iref vdd iref 100u
Vcas vcas_s 0 {vdd}
Rcas vcas_s vcas 1k

* gate replica: RR at VGB - 25 mV, 250 uA into RG, REFG at VGB + 25 mV.
* RR and RT carry the replica current, so their sources are stiff: every 1 mV
* of error there moves the trimmed termination by 2%.
Brr rr_s 0 V=v(vgb)-0.025
Rrr rr_s rr 0.1
Irg 0 rg 250u
Brefg refg_s 0 V=v(vgb)+0.025
Rrefg refg_s refg 10

* drain replica: RT at VDD + 20 mV, 250 uA out of RD, REFD at VDD - 30 mV.
* The cells' 10.5 mA drops 10.5 mV in the choke's 1 ohm, so TERM_D spans VDD to
* VDD - 10.5 mV, and its replica is centred 5 mV below VDD to match.
Brt rt_s 0 V=v(vdd)+0.020
Rrt rt_s rt 0.1
Ird rd 0 250u
Brefd refd_s 0 V=v(vdd)-0.030
Rrefd refd_s refd 10

* ports: 50 ohm sources behind 1 nF, as a network analyser's bias tee
Rs1 s1 p1 50
Cb1 p1 rfin 1n
Rs2 s2 p2 50 noisy=0
Cb2 p2 rfout 1n
