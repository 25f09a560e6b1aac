zandla cell_gm bench: one gain cell at 3.5 mA, transconductance at 2 GHz and input admittance

Xdut g d vcas 0 da_cell
Vd d 0 {vdd}
Vcas vcas 0 {vdd}

* Bias loop: moves the gate until the drain draws 3.5 mA, and the 1 kH choke keeps it out of the
* ac run. The gate is held between 0.2 and 0.8 V, since an unbounded loop can settle with the
* gate far below ground and the drain current flowing out through the gate oxide.
Bloop gset 0 V = 0.5 + 0.3*tanh(1e5*(i(Vd) + 3.5m))
Lchoke gset g 1k
Cin g gac 1
Vac gac 0 dc 0 ac 1

.control
set num_threads=1
op
let id_ma = -1e3*i(vd)
print id_ma
ac lin 1 2g 2g
let gm_2g_ms = 1e3*mag(i(vd))/mag(v(g))
print gm_2g_ms

* input admittance with the drain at 0.95 V, the loop again at 3.5 mA
alter vd dc = 0.95
op
let id_low_ma = -1e3*i(vd)
print id_low_ma
* ngspice's ac lin with two points gives one, so 2 and 5 GHz are the ends of four
ac lin 4 2g 5g
let y11 = -i(vac)/v(g)
let zin = 1/y11
let rin_2g_ohm = real(zin[0])
let rin_5g_ohm = real(zin[3])
let cin_2g_ff = 1e15*imag(y11[0])/(2*pi*real(frequency[0]))
print rin_2g_ohm
print rin_5g_ohm
print cin_2g_ff
.endc
.end
