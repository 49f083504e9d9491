v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {forward  fo = NAND(fi, t)} 0 -420 0 0 0.3 0.3 {}
T {sized with the stack below for the shortest path} 90 -320 0 0 0.2 0.2 {}
T {lifts fo within a half period when the range steps down} 490 -320 0 0 0.2 0.2 {}
T {fi on top, next to the output} 90 -140 0 0 0.2 0.2 {}
T {wide static bottom device shortens the stack} 490 -140 0 0 0.2 0.2 {}
T {exit  x = NAND(fi, tb)} 800 -420 0 0 0.3 0.3 {}
T {sized with the stack below for the shortest path} 890 -320 0 0 0.2 0.2 {}
T {static enable, so minimum} 1290 -320 0 0 0.2 0.2 {}
T {fi on top, next to the output} 890 -140 0 0 0.2 0.2 {}
T {wide static bottom device shortens the stack} 1290 -140 0 0 0.2 0.2 {}
T {return  ro = NAND(x, ri)} 1600 -420 0 0 0.3 0.3 {}
T {unit 0 drives the coarse node} 1690 -320 0 0 0.2 0.2 {}
T {equal to MPr1, so both modes of unit 0 match} 2090 -320 0 0 0.2 0.2 {}
T {x on top for the exit path} 1690 -140 0 0 0.2 0.2 {}
T {equal to MNr1} 2090 -140 0 0 0.2 0.2 {}
T {x wire, about 5 um} 860 90 0 0 0.2 0.2 {}
C {devices/ipin.sym} -600 -600 0 0 {name=p1 lab=fi}
C {devices/opin.sym} -600 -560 0 0 {name=p2 lab=fo}
C {devices/ipin.sym} -600 -520 0 0 {name=p3 lab=ri}
C {devices/opin.sym} -600 -480 0 0 {name=p4 lab=ro}
C {devices/ipin.sym} -600 -440 0 0 {name=p5 lab=t}
C {devices/ipin.sym} -600 -400 0 0 {name=p6 lab=tb}
C {devices/iopin.sym} -600 -360 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -600 -320 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPf1
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l10 sig_type=std_logic lab=fi}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l11 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MPf2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l14 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l15 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=MNf1
l=0.13u
w=2.6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l17 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l18 sig_type=std_logic lab=fi}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l19 sig_type=std_logic lab=nf}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -120 0 0 {name=MNf2
l=0.13u
w=1.95u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l21 sig_type=std_logic lab=nf}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l22 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MPx1
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l26 sig_type=std_logic lab=fi}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l27 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MPx2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l30 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l31 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -120 0 0 {name=MNx1
l=0.13u
w=2.6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l33 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 780 -120 0 0 {name=l34 sig_type=std_logic lab=fi}
C {devices/lab_pin.sym} 820 -90 0 1 {name=l35 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -120 0 0 {name=MNx2
l=0.13u
w=1.95u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l37 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 1180 -120 0 0 {name=l38 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 1220 -90 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=MPr1
l=0.13u
w=1.95u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l42 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l43 sig_type=std_logic lab=ro}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=MPr2
l=0.13u
w=1.95u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -330 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l46 sig_type=std_logic lab=ri}
C {devices/lab_pin.sym} 2020 -270 0 1 {name=l47 sig_type=std_logic lab=ro}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -120 0 0 {name=MNr1
l=0.13u
w=3.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -150 0 1 {name=l49 sig_type=std_logic lab=ro}
C {devices/lab_pin.sym} 1580 -120 0 0 {name=l50 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1620 -90 0 1 {name=l51 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 1620 -120 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -120 0 0 {name=MNr2
l=0.13u
w=3.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -150 0 1 {name=l53 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 1980 -120 0 0 {name=l54 sig_type=std_logic lab=ri}
C {devices/lab_pin.sym} 2020 -90 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 -120 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 100 0 0 {name=Cx model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 800 70 0 1 {name=l57 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 800 130 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPf1b
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 0 1 {name=l9_MPf1b sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l10_MPf1b sig_type=std_logic lab=fi}
C {devices/lab_pin.sym} 20 630 0 1 {name=l11_MPf1b sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} 20 600 0 1 {name=l12_MPf1b sig_type=std_logic lab=vdd}
T {MPf1b: second half of MPf1, drawn as its own device} 90 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 780 0 0 {name=MNf2b
l=0.13u
w=1.95u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 750 0 1 {name=l21_MNf2b sig_type=std_logic lab=nf}
C {devices/lab_pin.sym} 380 780 0 0 {name=l22_MNf2b sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 420 810 0 1 {name=l23_MNf2b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 780 0 1 {name=l24_MNf2b sig_type=std_logic lab=vss}
T {MNf2b: second half of MNf2, drawn as its own device} 490 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MPx1b
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 570 0 1 {name=l25_MPx1b sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 600 0 0 {name=l26_MPx1b sig_type=std_logic lab=fi}
C {devices/lab_pin.sym} 820 630 0 1 {name=l27_MPx1b sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 820 600 0 1 {name=l28_MPx1b sig_type=std_logic lab=vdd}
T {MPx1b: second half of MPx1, drawn as its own device} 890 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=MNx2b
l=0.13u
w=1.95u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l37_MNx2b sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l38_MNx2b sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 1220 810 0 1 {name=l39_MNx2b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l40_MNx2b sig_type=std_logic lab=vss}
T {MNx2b: second half of MNx2, drawn as its own device} 1290 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MPr1b
l=0.13u
w=1.95u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l41_MPr1b sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l42_MPr1b sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l43_MPr1b sig_type=std_logic lab=ro}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l44_MPr1b sig_type=std_logic lab=vdd}
T {MPr1b: second half of MPr1, drawn as its own device} 1690 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MPr2b
l=0.13u
w=1.95u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l45_MPr2b sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l46_MPr2b sig_type=std_logic lab=ri}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l47_MPr2b sig_type=std_logic lab=ro}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l48_MPr2b sig_type=std_logic lab=vdd}
T {MPr2b: second half of MPr2, drawn as its own device} 2090 580 0 0 0.2 0.2 {}
T {Wide path devices are two devices of two fingers each, which keeps the drain area. The kit draws one length and width spread per device, not per finger, so only separate devices average it.} -600 -900 0 0 0.25 0.25 {}
