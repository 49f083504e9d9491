v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -600 0 0 {name=p1 lab=g}
C {devices/ipin.sym} -600 -560 0 0 {name=p2 lab=gb}
C {devices/ipin.sym} -600 -520 0 0 {name=p3 lab=d}
C {devices/opin.sym} -600 -480 0 0 {name=p4 lab=q}
C {devices/opin.sym} -600 -440 0 0 {name=p5 lab=qb}
C {devices/iopin.sym} -600 -400 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -600 -360 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=MNg
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l8 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l9 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l10 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l11 sig_type=std_logic lab=vss}
T {pass gate, overdrives the keeper and the NAND gate load within the pulse} 90 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPg
l=0.13u
w=2.4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l12 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l13 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l14 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {pass gate for a one: three times the NMOS, since the drawn sb carries about 11 fF} 90 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MPs
l=0.13u
w=1.8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l17 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l18 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {drives the t gate and the keeper} 490 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -120 0 0 {name=MNs
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l20 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l21 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l23 sig_type=std_logic lab=vss}
T {ratio as MPs} 490 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MPk
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l25 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l26 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {weak keeper, long L} 890 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -120 0 0 {name=MNk
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l28 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 780 -120 0 0 {name=l29 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 820 -90 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l31 sig_type=std_logic lab=vss}
T {weak keeper, long L} 890 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MPq
l=0.13u
w=2.4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l33 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l34 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {fast rise into the t gate} 1290 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -120 0 0 {name=MNq
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l36 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1180 -120 0 0 {name=l37 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1220 -90 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l39 sig_type=std_logic lab=vss}
T {t falls one stage after tb rises, and settles before the falling edge arrives} 1290 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=MPqa
l=0.13u
w=1.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l41 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l42 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {fast rise into the tb gate} 1690 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=MPqb
l=0.13u
w=1.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -330 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l45 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2020 -270 0 1 {name=l46 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {as MPqa} 2090 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -120 0 0 {name=MNqa
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -150 0 1 {name=l48 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1580 -120 0 0 {name=l49 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1620 -90 0 1 {name=l50 sig_type=std_logic lab=nq}
C {devices/lab_pin.sym} 1620 -120 0 1 {name=l51 sig_type=std_logic lab=vss}
T {tb falls after t is up, through the NAND; a 0.3 um stack took 200 ps at slow, past the falling edge at in} 1690 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -120 0 0 {name=MNqb
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -150 0 1 {name=l52 sig_type=std_logic lab=nq}
C {devices/lab_pin.sym} 1980 -120 0 0 {name=l53 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2020 -90 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 -120 0 1 {name=l55 sig_type=std_logic lab=vss}
T {as MNqa} 2090 -140 0 0 0.2 0.2 {}
T {transparent while g is high; q = d and qb = NAND(sb, q): when a range unit changes, its t and tb are both high for a while, so the return gate never sees both low} 0 150 0 0 0.25 0.25 {}
