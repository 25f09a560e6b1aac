* zandla lines: gate and drain pseudo-lines, off-core choke
*
* The kit has no inductor model, so each line inductor is an L with the series R that
* gives Q = 10 at 5 GHz. Both lines run at about 58 ohm (L = 1.35 Z0^2 C for a cell of about 510 fF
* with its gate load estimate, which puts the gate line's cutoff near 11 GHz):
* the step up against the 50 ohm ports lifts the upper band by about the loss of the line
* sections, which keeps S21 flat from 0.1 to 6 GHz. The end sections are 0.85 of a full
* section rather than a half, since each termination brings 200 to 350 fF of its own.

.param lsec = 1.7n
.param lend = {0.85*lsec}
.param qline = 10
.param wline = {2*3.14159265*5e9}

* One series section
.subckt line_l a b l=1n
L1 a m {l}
R1 m b {wline*l/qline}
.ends line_l

* Gate line
.subckt gate_line in g1 g2 g3 end
X1 in g1 line_l l={lsec/2}
X2 g1 g2 line_l l={lsec}
X3 g2 g3 line_l l={lsec}
X4 g3 end line_l l={lend}
.ends gate_line

* Drain line, padded to the gate line's capacitance
.subckt drain_line start d1 d2 d3 out vss
X1 start d1 line_l l={lend}
X2 d1 d2 line_l l={lsec}
X3 d2 d3 line_l l={lsec}
X4 d3 out line_l l={lsec/2}

* padding: cell gate 510 fF less cascode drain 240 fF, both with their load estimates
XC1 d1 vss cap_cmim w=12e-6 l=12e-6
XC2 d2 vss cap_cmim w=12e-6 l=12e-6
XC3 d3 vss cap_cmim w=12e-6 l=12e-6
.ends drain_line

* Drain choke: 1 uH, 1 ohm DC, parallel R for Q = 10 at 5 GHz
.subckt choke a b
L1 a m 1u
R1 m b 1
R2 a b {qline*wline*1u}
.ends choke
