v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {reference copy of a cell: 4 of its 140 fingers, 1:35} -80 -40 0 0 0.2 0.2 {}
T {cascode gate at VDD, node A as in the cells} -80 -200 0 0 0.2 0.2 {}
T {follower: long channel, own p-well,
keeps IREF's node 0.13 V below VDD at ss_cold} 260 -280 0 0 0.2 0.2 {}
T {follower sink: one cell finger, 25 uA} 260 -40 0 0 0.2 0.2 {}
T {VGB copy for the gate DAC's string return:
10 cell fingers, near the cells' current density\nat the ss_cold string current,
so no DAC current enters VGB} 620 -40 0 0 0.2 0.2 {}
T {lead zero: 16 k + 3.8 pF keeps the loop above 80 deg} -420 -280 0 0 0.2 0.2 {}
T {wire estimates} -420 60 0 0 0.2 0.2 {}
C {devices/iopin.sym} -480 -420 0 1 {name=p1 lab=iref}
C {devices/iopin.sym} -480 -390 0 1 {name=p2 lab=vgb}
C {devices/iopin.sym} -480 -360 0 1 {name=p3 lab=vgr}
C {devices/iopin.sym} -480 -330 0 1 {name=p6 lab=vgbs}
C {devices/iopin.sym} -480 -300 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} -480 -270 0 1 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=M1
l=0.13u
w=10u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l1 lab=ar}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l2 lab=vgr}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -220 0 0 {name=M2
l=0.13u
w=10u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l5 lab=iref}
C {devices/lab_pin.sym} -20 -220 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l7 lab=ar}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -220 0 0 {name=M3
l=2u
w=80u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -250 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 340 -220 0 0 {name=l10 lab=iref}
C {devices/lab_pin.sym} 380 -190 0 1 {name=l11 lab=vgb}
C {devices/lab_pin.sym} 380 -220 0 1 {name=l12 lab=vgb}
C {sg13g2_pr/isolbox.sym} 560 -220 0 0 {name=D1
model=isolbox
l=14u
w=24u
spiceprefix=X
}
C {devices/lab_pin.sym} 560 -280 0 1 {name=l13 lab=vgb}
C {devices/lab_pin.sym} 560 -220 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 560 -160 0 1 {name=l15 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -60 0 0 {name=M4
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -90 0 1 {name=l16 lab=vgb}
C {devices/lab_pin.sym} 340 -60 0 0 {name=l17 lab=vgb}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 380 -60 0 1 {name=l19 lab=vss}
C {sg13g2_pr/rppd.sym} -360 -220 0 0 {name=R1
w=0.5e-6
l=30e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -360 -250 0 0 {name=l20 lab=iref}
C {devices/lab_pin.sym} -360 -190 0 0 {name=l21 lab=comp}
C {sg13g2_pr/cap_cmim.sym} -360 -120 0 0 {name=C1
model=cap_cmim
w=50.0e-6
l=50.0e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} -360 -150 0 0 {name=l22 lab=comp}
C {devices/lab_pin.sym} -360 -90 0 0 {name=l23 lab=vss}
C {devices/capa.sym} -380 120 0 0 {name=CW1 value=15f m=1}
C {devices/lab_pin.sym} -380 90 0 0 {name=l24 lab=iref}
C {devices/lab_pin.sym} -380 150 0 0 {name=l25 lab=vss}
C {devices/capa.sym} -280 120 0 0 {name=CW2 value=20f m=1}
C {devices/lab_pin.sym} -280 90 0 0 {name=l26 lab=vgb}
C {devices/lab_pin.sym} -280 150 0 0 {name=l27 lab=vss}
C {devices/capa.sym} -180 120 0 0 {name=CW3 value=5f m=1}
C {devices/lab_pin.sym} -180 90 0 0 {name=l28 lab=ar}
C {devices/lab_pin.sym} -180 150 0 0 {name=l29 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -60 0 0 {name=M5
l=0.13u
w=25u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -90 0 1 {name=l30 lab=vgbs}
C {devices/lab_pin.sym} 700 -60 0 0 {name=l31 lab=vgbs}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 740 -60 0 1 {name=l33 lab=vss}
