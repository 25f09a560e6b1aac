v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {VGB: 27 x 7.4 pF, under 8 ohm at 100 MHz for TERM_G's return} -200 -220 0 0 0.2 0.2 {}
T {VDD: the same, since TERM_D returns there} 100 -220 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -320 0 1 {name=p1 lab=vgb}
C {devices/iopin.sym} -300 -290 0 1 {name=p2 lab=vdd}
C {devices/iopin.sym} -300 -260 0 1 {name=p3 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -160 -120 0 0 {name=C1[26:0]
model=cap_cmim
w=70.0e-6
l=70.0e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} -160 -150 0 0 {name=l1 lab=vgb}
C {devices/lab_pin.sym} -160 -90 0 0 {name=l2 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 140 -120 0 0 {name=C2[26:0]
model=cap_cmim
w=70.0e-6
l=70.0e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 140 -150 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 140 -90 0 0 {name=l4 lab=vss}
