v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -480 -420 0 1 {name=p1 lab=iref}
C {devices/iopin.sym} -480 -390 0 1 {name=p2 lab=vgb}
C {devices/iopin.sym} -480 -360 0 1 {name=p3 lab=vgr}
C {devices/iopin.sym} -480 -330 0 1 {name=p4 lab=vgbs}
C {devices/iopin.sym} -480 -345 0 1 {name=p8 lab=vgbs_sense}
C {devices/iopin.sym} -480 -315 0 1 {name=p7 lab=dsink}
C {devices/iopin.sym} -480 -300 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -480 -270 0 1 {name=p6 lab=vss}
T {reference: one of a cell's 35 fingers, 1:35} -80 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=M1
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l1 lab=ar}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l2 lab=vgr}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l4 lab=vss}
T {cascode gate at VDD, node A as in the cells} -80 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -220 0 0 {name=M2
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l5 lab=iref}
C {devices/lab_pin.sym} -20 -220 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l7 lab=ar}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l8 lab=vss}
T {level shift: holds IREF's node
one PMOS Vgs above node A} -80 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -380 0 0 {name=M3
l=0.5u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l9 lab=shift}
C {devices/lab_pin.sym} -20 -380 0 0 {name=l10 lab=ar}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l11 lab=iref}
C {devices/lab_pin.sym} 20 -380 0 1 {name=l12 lab=vdd}
T {gain of 12 into VGB} 200 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -220 0 0 {name=M7
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l13 lab=shift}
C {devices/lab_pin.sym} 180 -220 0 0 {name=l14 lab=shift}
C {devices/lab_pin.sym} 220 -190 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 -220 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -220 0 0 {name=M8
l=0.5u
w=12u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -250 0 1 {name=l17 lab=pull}
C {devices/lab_pin.sym} 320 -220 0 0 {name=l18 lab=shift}
C {devices/lab_pin.sym} 360 -190 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 360 -220 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -380 0 0 {name=M9
l=0.5u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -350 0 1 {name=l21 lab=pull}
C {devices/lab_pin.sym} 180 -380 0 0 {name=l22 lab=pull}
C {devices/lab_pin.sym} 220 -410 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 220 -380 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -380 0 0 {name=M10
l=0.5u
w=32u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -350 0 1 {name=l25 lab=vgb}
C {devices/lab_pin.sym} 320 -380 0 0 {name=l26 lab=pull}
C {devices/lab_pin.sym} 360 -410 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 360 -380 0 1 {name=l28 lab=vdd}
T {VGB sink} 200 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -60 0 0 {name=M4
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -90 0 1 {name=l29 lab=vgb}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l30 lab=vgb}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 360 -60 0 1 {name=l32 lab=vss}
T {VGB copy that feeds the gate DAC's string} 560 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -60 0 0 {name=M11
l=4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -90 0 1 {name=l33 lab=pair_ref}
C {devices/lab_pin.sym} 540 -60 0 0 {name=l34 lab=vgbs_sense}
C {devices/lab_pin.sym} 580 -30 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 580 -60 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -60 0 0 {name=M12
l=4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -90 0 1 {name=l37 lab=pair_copy}
C {devices/lab_pin.sym} 680 -60 0 0 {name=l38 lab=vgb}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 720 -60 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -220 0 0 {name=M13
l=0.5u
w=16u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -250 0 1 {name=l41 lab=sense_ref}
C {devices/lab_pin.sym} 540 -220 0 0 {name=l42 lab=vgb}
C {devices/lab_pin.sym} 580 -190 0 1 {name=l43 lab=pair_ref}
C {devices/lab_pin.sym} 580 -220 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -220 0 0 {name=M14
l=0.5u
w=16u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l45 lab=sense_out}
C {devices/lab_pin.sym} 680 -220 0 0 {name=l46 lab=vgb}
C {devices/lab_pin.sym} 720 -190 0 1 {name=l47 lab=pair_copy}
C {devices/lab_pin.sym} 720 -220 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -380 0 0 {name=M15
l=4u
w=32u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -350 0 1 {name=l49 lab=sense_ref}
C {devices/lab_pin.sym} 540 -380 0 0 {name=l50 lab=sense_ref}
C {devices/lab_pin.sym} 580 -410 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 580 -380 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -380 0 0 {name=M16
l=4u
w=32u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -350 0 1 {name=l53 lab=sense_out}
C {devices/lab_pin.sym} 680 -380 0 0 {name=l54 lab=sense_ref}
C {devices/lab_pin.sym} 720 -410 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 720 -380 0 1 {name=l56 lab=vdd}
T {pass: VGBS's current into the string,
and its copy for the drain DAC's sink} 840 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -380 0 0 {name=M17
l=0.5u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -350 0 1 {name=l57 lab=vgbs}
C {devices/lab_pin.sym} 820 -380 0 0 {name=l58 lab=sense_out}
C {devices/lab_pin.sym} 860 -410 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 860 -380 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -220 0 0 {name=M18
l=2u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -250 0 1 {name=l61 lab=mirror_gate}
C {devices/lab_pin.sym} 820 -220 0 0 {name=l62 lab=mirror_gate}
C {devices/lab_pin.sym} 860 -190 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 860 -220 0 1 {name=l64 lab=vss}
T {drain DAC's sink, three times the gate string's current,
the string's share and the follower's} 980 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -60 0 0 {name=M5
l=2u
w=120u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 -90 0 1 {name=l65 lab=dsink}
C {devices/lab_pin.sym} 960 -60 0 0 {name=l66 lab=mirror_gate}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1000 -60 0 1 {name=l68 lab=vss}
T {pass copy, a quarter} 1120 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -60 0 0 {name=M6
l=0.5u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -90 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1100 -60 0 0 {name=l70 lab=sense_out}
C {devices/lab_pin.sym} 1140 -30 0 1 {name=l71 lab=mirror_gate}
C {devices/lab_pin.sym} 1140 -60 0 1 {name=l72 lab=vdd}
T {VGBS loop's Miller capacitor: splits the poles
of sense_out and the string's 40 pF} 700 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 -80 0 0 {name=C1
model=cap_cmim
w=52e-6
l=52e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 840 -110 0 0 {name=l73 lab=sense_out}
C {devices/lab_pin.sym} 840 -50 0 0 {name=l74 lab=vgbs}
T {start-up: pulls VGB up until 5 um
at VGB outruns the pull-up} 1300 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -220 0 0 {name=M19
l=0.13u
w=5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -250 0 1 {name=l75 lab=start_sense}
C {devices/lab_pin.sym} 1280 -220 0 0 {name=l76 lab=vgb}
C {devices/lab_pin.sym} 1320 -190 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1320 -220 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -380 0 0 {name=M20
l=2u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -350 0 1 {name=l79 lab=start_sense}
C {devices/lab_pin.sym} 1280 -380 0 0 {name=l80 lab=vss}
C {devices/lab_pin.sym} 1320 -410 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1320 -380 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -220 0 0 {name=M21
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 -250 0 1 {name=l83 lab=start_gate}
C {devices/lab_pin.sym} 1420 -220 0 0 {name=l84 lab=start_sense}
C {devices/lab_pin.sym} 1460 -190 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 1460 -220 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -380 0 0 {name=M22
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 -350 0 1 {name=l87 lab=start_gate}
C {devices/lab_pin.sym} 1420 -380 0 0 {name=l88 lab=vss}
C {devices/lab_pin.sym} 1460 -410 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1460 -380 0 1 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -380 0 0 {name=M23
l=0.13u
w=10u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1600 -350 0 1 {name=l91 lab=vgb}
C {devices/lab_pin.sym} 1560 -380 0 0 {name=l92 lab=start_gate}
C {devices/lab_pin.sym} 1600 -410 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1600 -380 0 1 {name=l94 lab=vdd}
T {holds the VGBS amplifier near its
working point during start-up} 1580 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -60 0 0 {name=M24
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l95 lab=sense_out}
C {devices/lab_pin.sym} 1560 -60 0 0 {name=l96 lab=start_gate}
C {devices/lab_pin.sym} 1600 -90 0 1 {name=l97 lab=sense_ref}
C {devices/lab_pin.sym} 1600 -60 0 1 {name=l98 lab=vdd}
T {drain DAC's string end: a follower one Vgs under g_ref,
which sits a mirrored current's drop under VDD} 1760 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -60 0 0 {name=M26
l=2u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 -90 0 1 {name=l101 lab=g_ref}
C {devices/lab_pin.sym} 1780 -30 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 1740 -60 0 0 {name=l103 lab=mirror_gate}
C {devices/lab_pin.sym} 1780 -60 0 1 {name=l104 lab=vss}
C {sg13g2_pr/rppd.sym} 1900 -380 0 0 {name=R1
w=2e-6
l=53e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1900 -410 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1900 -350 0 0 {name=l106 lab=g_ref}
C {sg13g2_pr/cap_cmim.sym} 2040 -380 0 0 {name=C2
model=cap_cmim
w=116e-6
l=116e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2040 -410 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 2040 -350 0 0 {name=l108 lab=g_ref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -220 0 0 {name=M27
l=0.5u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -250 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1920 -190 0 1 {name=l110 lab=dsink}
C {devices/lab_pin.sym} 1880 -220 0 0 {name=l111 lab=g_ref}
C {devices/lab_pin.sym} 1920 -220 0 1 {name=l112 lab=vss}
T {VGBS decoupling: a gate code step's charge
moves the string's top by under 0.1 LSB} 2180 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2180 -380 0 0 {name=C3
model=cap_cmim
w=163e-6
l=163e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2180 -410 0 0 {name=l120 lab=vgbs}
C {devices/lab_pin.sym} 2180 -350 0 0 {name=l121 lab=vss}
