v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {16 units: rppd 1030 ohm (64 ohm in all, 58 ohm at res_bcs and -40 C), so code 0 sits 12% over 50 ohm} -420 -300 0 0 0.2 0.2 {}
T {triode PMOS units in an n-well at VGB, gate pulled down from VGB;
16 x 16 um at L = 0.2 um, two fingers each, the least gate area that
reaches 5.7 mS at ss_cold with the gate 0.07 V over ground} -420 -270 0 0 0.2 0.2 {}
T {replica: 4 more units of each, 200 ohm, drawn between the units it copies} 160 -300 0 0 0.2 0.2 {}
C {devices/iopin.sym} -480 -480 0 1 {name=p1 lab=t}
C {devices/iopin.sym} -480 -450 0 1 {name=p2 lab=ret}
C {devices/iopin.sym} -480 -420 0 1 {name=p3 lab=ctl}
C {devices/iopin.sym} -480 -390 0 1 {name=p4 lab=rt}
C {devices/iopin.sym} -480 -360 0 1 {name=p5 lab=rr}
C {devices/iopin.sym} -480 -330 0 1 {name=p6 lab=vss}
C {sg13g2_pr/rppd.sym} -360 -100 0 0 {name=R1[15:0]
w=2e-6
l=7.7e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -360 -130 0 0 {name=l1 lab=t}
C {devices/lab_pin.sym} -360 -70 0 0 {name=l2 lab=ret}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -100 0 0 {name=M1[15:0]
l=0.2u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -160 -130 0 1 {name=l3 lab=t}
C {devices/lab_pin.sym} -200 -100 0 0 {name=l4 lab=ctl}
C {devices/lab_pin.sym} -160 -70 0 1 {name=l5 lab=ret}
C {devices/lab_pin.sym} -160 -100 0 1 {name=l6 lab=ret}
C {sg13g2_pr/rppd.sym} 200 -100 0 0 {name=R2[3:0]
w=2e-6
l=7.7e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l7 lab=rt}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l8 lab=rr}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -100 0 0 {name=M2[3:0]
l=0.2u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -130 0 1 {name=l9 lab=rt}
C {devices/lab_pin.sym} 360 -100 0 0 {name=l10 lab=ctl}
C {devices/lab_pin.sym} 400 -70 0 1 {name=l11 lab=rr}
C {devices/lab_pin.sym} 400 -100 0 1 {name=l12 lab=ret}
