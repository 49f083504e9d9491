v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -600 -600 0 0 {name=p1 lab=x}
C {devices/ipin.sym} -600 -560 0 0 {name=p2 lab=a}
C {devices/iopin.sym} -600 -520 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -600 -480 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MN0
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=vss}
T {MN0: 0.64u as in the kit buf_2, so t0 keeps its load} 40 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MP0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l6 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l7 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {MP0: 1u as in the kit buf_2, so the tap keeps its duty cycle} 340 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MN1a
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l9 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l10 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MN1b
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l13 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l14 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MN1c
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 70 0 1 {name=l17 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 580 100 0 0 {name=l18 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 620 130 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {MN1: 4.5u as three 1.5u, drives the tap's 45 fF} 640 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MP1a
l=0.13u
w=2.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l22 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l23 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MP1b
l=0.13u
w=2.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l26 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l27 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=MP1c
l=0.13u
w=2.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 70 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 100 0 0 {name=l30 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 920 130 0 1 {name=l31 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 920 100 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {MP1: 6.75u as three 2.25u, sharp rising edge on the tap} 940 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 -70 0 0 {name=Cxb model=cparasitic C=0.3f spiceprefix=X}
C {devices/lab_pin.sym} 1200 -100 0 1 {name=l33 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1200 -40 0 1 {name=l34 sig_type=std_logic lab=vss}
T {0.3 fF: wire between the stages} 1240 -80 0 0 0.2 0.2 {}
T {Tap buffer of a stage, and of the line input's replica tap. In place of the kit buf_2: the same} -600 -900 0 0 0.25 0.25 {}
T {input stage, and an output stage of repeated devices three times buf_2's for the output buffer's} -600 -860 0 0 0.25 0.25 {}
T {larger input, so the phase path spreads less (phase spacing). An input stage skewed to the NMOS} -600 -820 0 0 0.25 0.25 {}
T {cut every phase's low time by about 100 ps at slow, so the input stage stays balanced.} -600 -780 0 0 0.25 0.25 {}
