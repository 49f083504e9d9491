v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -600 0 0 {name=p1 lab=in}
C {devices/opin.sym} -600 -560 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -600 -520 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -600 -480 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1pa
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1pb
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l7 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=M1pc
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 70 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 100 0 0 {name=l10 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 130 0 1 {name=l11 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 100 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M1pd
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 270 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l14 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 330 0 1 {name=l15 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 300 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=M1pe
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 470 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 500 0 0 {name=l18 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 530 0 1 {name=l19 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 500 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=M1pf
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 670 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 700 0 0 {name=l22 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 730 0 1 {name=l23 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 700 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {M1p: 9u as six 1.5u, fanout under two into the output stage} 40 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=M1na
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l25 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l26 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M1nb
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l29 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l30 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M1nc
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 70 0 1 {name=l33 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 280 100 0 0 {name=l34 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 320 130 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 100 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M1nd
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 270 0 1 {name=l37 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 280 300 0 0 {name=l38 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 320 330 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 300 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=M1ne
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 470 0 1 {name=l41 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 280 500 0 0 {name=l42 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 320 530 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 500 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=M1nf
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 670 0 1 {name=l45 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 280 700 0 0 {name=l46 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 320 730 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 700 0 1 {name=l48 sig_type=std_logic lab=vss}
T {M1n: 4.5u as six 0.75u, pulls on the rising output edge} 340 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M2pa
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l50 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l51 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M2pb
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l54 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l55 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=M2pc
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 70 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 100 0 0 {name=l58 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 620 130 0 1 {name=l59 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 620 100 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=M2pd
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 270 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 300 0 0 {name=l62 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 620 330 0 1 {name=l63 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 620 300 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=M2pe
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 470 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 500 0 0 {name=l66 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 620 530 0 1 {name=l67 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 620 500 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 700 0 0 {name=M2pf
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 670 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 700 0 0 {name=l70 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 620 730 0 1 {name=l71 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 620 700 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {M2p: 15u as six 2.5u, drives the 50 fF pin} 640 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=M2na
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l73 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l74 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=M2nb
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l77 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l78 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M2nc
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 70 0 1 {name=l81 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 880 100 0 0 {name=l82 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 920 130 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 100 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=M2nd
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 270 0 1 {name=l85 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 880 300 0 0 {name=l86 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 920 330 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 300 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=M2ne
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 470 0 1 {name=l89 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 880 500 0 0 {name=l90 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 920 530 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 500 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 700 0 0 {name=M2nf
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 670 0 1 {name=l93 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 880 700 0 0 {name=l94 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 920 730 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 700 0 1 {name=l96 sig_type=std_logic lab=vss}
T {M2n: 7.5u as six 1.25u} 940 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 -70 0 0 {name=C1 model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 1200 -100 0 1 {name=l97 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1200 -40 0 1 {name=l98 sig_type=std_logic lab=vss}
T {0.5 fF: wire between the stages} 1240 -80 0 0 0.2 0.2 {}
T {Each device is six repeated devices: the kit's mismatch model draws a length and a width} -600 -900 0 0 0.25 0.25 {}
T {per device, 1.5 % of the drive at L = 0.13u however wide, and only repeated devices average it.} -600 -860 0 0 0.25 0.25 {}
T {Both stages are large and fast for the same reason, since the phase path's spread grows with} -600 -820 0 0 0.25 0.25 {}
T {its delay (phase spacing).} -600 -780 0 0 0.25 0.25 {}
