v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {input: 35 fingers of 8 um, 40.7 mS at 3.5 mA (38.4 at ss_hot);
narrow for the gate line's cutoff near 11 GHz: 385 fF extracted,
550 fF with the overlap that extraction leaves out;
RF model for the gate's own resistance} 150 -150 0 0 0.2 0.2 {}
T {cascode as wide as the input; node A stripes contacted
only at the ends that face each other (25 fF of wiring)} 150 -320 0 0 0.2 0.2 {}
T {VCAS decoupling, 3.8 pF:
the cascode gate must stay an AC ground at 1 GHz} -340 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 80 -130 0 0 {name=M1
l=0.13u
w=280u
ng=35
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 80 -290 0 0 {name=M2
l=0.13u
w=280u
ng=35
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} -300 -270 0 0 {name=C1
model=cap_cmim
w=50.0e-6
l=50.0e-6
m=1
spiceprefix=X}
C {devices/iopin.sym} -400 -420 0 1 {name=p2 lab=g}
C {devices/iopin.sym} -400 -390 0 1 {name=p1 lab=d}
C {devices/iopin.sym} -400 -360 0 1 {name=p3 lab=vcas}
C {devices/iopin.sym} -400 -330 0 1 {name=p4 lab=vss}
C {devices/lab_pin.sym} 100 -320 0 1 {name=l1 lab=d}
C {devices/lab_pin.sym} 60 -290 0 0 {name=l2 lab=vcas}
C {devices/lab_pin.sym} 100 -290 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 100 -260 0 1 {name=l4 lab=a}
C {devices/lab_pin.sym} 100 -160 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} 60 -130 0 0 {name=l6 lab=g}
C {devices/lab_pin.sym} 100 -130 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 100 -100 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} -300 -300 0 0 {name=l9 lab=vcas}
C {devices/lab_pin.sym} -300 -240 0 0 {name=l10 lab=vss}
