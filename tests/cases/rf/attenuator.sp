6 dB matched T attenuator between 50 ohm ports
.temp 16.85

.subckt attenuator a b
ra a m {50/3}
rb m 0 {200/3}
rc m b {50/3}
.ends

* port terminations
vs1 s1 0 dc 0 ac 1
rs1 s1 p1 50
xatt p1 p2 attenuator
* The output termination is noiseless so that inoise_spectrum holds only the
* source and the two-port, as the noise figure asks.
rs2 p2 s2 50 noisy=0
vs2 s2 0 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* port 1 driven
ac dec 10 1meg 20g
wrdata port1.txt v(p1) v(p2)

* port 2 driven
alter vs1 acmag = 0
alter vs2 acmag = 1
ac dec 10 1meg 20g
wrdata port2.txt v(p1) v(p2)

* noise
alter vs2 acmag = 0
alter vs1 acmag = 1
noise v(p2) vs1 dec 10 1meg 20g 1
* noise leaves the integrated plot current, the spectra are one plot back
setplot previous
wrdata noise.txt all
set filetype=ascii
write noise.raw

* noise with a noisy load
alter rs2 noisy = 1
noise v(p2) vs1 dec 10 1meg 20g 1
setplot previous
wrdata noise_loaded.txt all
.endc
.end
