v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -600 0 0 {name=p1 lab=g}
C {devices/ipin.sym} -600 -560 0 0 {name=p2 lab=gb}
C {devices/ipin.sym} -600 -520 0 0 {name=p3 lab=d}
C {devices/opin.sym} -600 -480 0 0 {name=p4 lab=qb}
C {devices/iopin.sym} -600 -440 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -600 -400 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=MNg
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l7 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l8 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l9 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l10 sig_type=std_logic lab=vss}
T {pass gate, overdrives the keeper and charges the driver gate within the pulse} 90 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPg
l=0.13u
w=2.4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l11 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l12 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l13 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {pass gate for a one: three times the NMOS, since a rising sb set the slow corner's code load} 90 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MPs
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l16 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l17 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {small: closes the keeper loop within the pulse} 490 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -120 0 0 {name=MNs
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l19 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l20 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l22 sig_type=std_logic lab=vss}
T {ratio as MPs} 490 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MPk
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l24 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l25 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {weak keeper, long L} 890 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -120 0 0 {name=MNk
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l27 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 780 -120 0 0 {name=l28 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 820 -90 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l30 sig_type=std_logic lab=vss}
T {weak keeper, long L} 890 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MPq
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l32 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l33 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {drives the unit drivers of up to 16 loads, outside the keeper loop} 1290 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -120 0 0 {name=MNq
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l35 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1180 -120 0 0 {name=l36 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1220 -90 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l38 sig_type=std_logic lab=vss}
T {ratio as MPq} 1290 -140 0 0 0.2 0.2 {}
T {transparent while g is high; qb = not d} 0 150 0 0 0.25 0.25 {}
