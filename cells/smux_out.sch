v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -900 -600 0 0 {name=p1 lab=enb0}
C {devices/ipin.sym} -900 -560 0 0 {name=p2 lab=enb1}
C {devices/ipin.sym} -900 -520 0 0 {name=p3 lab=enb2}
C {devices/ipin.sym} -900 -480 0 0 {name=p4 lab=enb3}
C {devices/ipin.sym} -900 -440 0 0 {name=p5 lab=enb4}
C {devices/ipin.sym} -900 -400 0 0 {name=p6 lab=enb5}
C {devices/ipin.sym} -900 -360 0 0 {name=p7 lab=enb6}
C {devices/ipin.sym} -900 -320 0 0 {name=p8 lab=enb7}
C {devices/opin.sym} -900 -280 0 0 {name=p9 lab=idle}
C {devices/opin.sym} -900 -240 0 0 {name=p10 lab=out}
C {devices/iopin.sym} -900 -200 0 0 {name=p11 lab=xset}
C {devices/iopin.sym} -900 -160 0 0 {name=p12 lab=xclear}
C {devices/iopin.sym} -900 -120 0 0 {name=p13 lab=set_foot}
C {devices/iopin.sym} -900 -80 0 0 {name=p14 lab=clear_foot}
C {devices/iopin.sym} -900 -40 0 0 {name=p15 lab=vdd}
C {devices/iopin.sym} -900 0 0 0 {name=p16 lab=vss}
T {Shared part of the multiplexer. xset and xclear pass two equal inverters into a NAND latch (q, qb), and each node is restored by the latch itself once its edge has been taken.} -600 -800 0 0 0.3 0.3 {}
T {In the latch the clear passes one NMOS stage more than the set, because q can fall only once qb has risen. The weak pull-down of the first readout inverter adds a matching NMOS delay to the set.} -600 -760 0 0 0.3 0.3 {}
T {set node} -600 -660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -560 0 0 {name=MNFS
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -580 -590 0 1 {name=l1 sig_type=std_logic lab=set_foot}
C {devices/lab_pin.sym} -620 -560 0 0 {name=l2 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} -580 -530 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -580 -560 0 1 {name=l4 sig_type=std_logic lab=vss}
T {3u: foot of every set stack, off while out is high} -510 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -440 0 0 {name=MPRS
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -580 -470 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -620 -440 0 0 {name=l6 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} -580 -410 0 1 {name=l7 sig_type=std_logic lab=xset}
C {devices/lab_pin.sym} -580 -440 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {1u: restores xset while q is high. Driven from outb, not qb, so the latch can not rest with q and qb both high} -510 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -320 0 0 {name=MPKS
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -580 -350 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -620 -320 0 0 {name=l10 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} -580 -290 0 1 {name=l11 sig_type=std_logic lab=xset}
C {devices/lab_pin.sym} -580 -320 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {0.3u: keeper, holds xset against the charge of a stack whose en rises} -510 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -200 0 0 {name=MPYS1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -580 -230 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -620 -200 0 0 {name=l14 sig_type=std_logic lab=xset}
C {devices/lab_pin.sym} -580 -170 0 1 {name=l15 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} -580 -200 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {1u: small load on xset} -510 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -100 0 0 {name=MNYS1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -580 -130 0 1 {name=l17 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} -620 -100 0 0 {name=l18 sig_type=std_logic lab=xset}
C {devices/lab_pin.sym} -580 -70 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -580 -100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {0.5u: as MPYS1} -510 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 20 0 0 {name=MPYS2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -580 -10 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -620 20 0 0 {name=l22 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} -580 50 0 1 {name=l23 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} -580 20 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {2u: squares up the edge into the latch} -510 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 120 0 0 {name=MNYS2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -580 90 0 1 {name=l25 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} -620 120 0 0 {name=l26 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} -580 150 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -580 120 0 1 {name=l28 sig_type=std_logic lab=vss}
T {1u: as MPYS2} -510 100 0 0 0.2 0.2 {}
T {clear node, the set node's twin} 0 -660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -560 0 0 {name=MNFC
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -590 0 1 {name=l29 sig_type=std_logic lab=clear_foot}
C {devices/lab_pin.sym} -20 -560 0 0 {name=l30 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -560 0 1 {name=l32 sig_type=std_logic lab=vss}
T {3u: foot of every clear stack, off while out is low} 90 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -440 0 0 {name=MPRC
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l34 sig_type=std_logic lab=qtwin}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l35 sig_type=std_logic lab=xclear}
C {devices/lab_pin.sym} 20 -440 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {1u: restores xclear while qb is high} 90 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -320 0 0 {name=MPKC
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l38 sig_type=std_logic lab=cx}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l39 sig_type=std_logic lab=xclear}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {0.3u: the set node's keeper's twin} 90 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPYC1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l42 sig_type=std_logic lab=xclear}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l43 sig_type=std_logic lab=cx}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {1u: as MPYS1} 90 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MNYC1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l45 sig_type=std_logic lab=cx}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l46 sig_type=std_logic lab=xclear}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l48 sig_type=std_logic lab=vss}
T {0.5u: as MNYS1} 90 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 20 0 0 {name=MPYC2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 20 0 0 {name=l50 sig_type=std_logic lab=cx}
C {devices/lab_pin.sym} 20 50 0 1 {name=l51 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 20 20 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {2u: as MPYS2} 90 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MNYC2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 90 0 1 {name=l53 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} -20 120 0 0 {name=l54 sig_type=std_logic lab=cx}
C {devices/lab_pin.sym} 20 150 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 120 0 1 {name=l56 sig_type=std_logic lab=vss}
T {1u: as MNYS2} 90 100 0 0 0.2 0.2 {}
T {latch, q = nand(sb, qb) and qb = nand(cb, q)} 600 -660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -560 0 0 {name=MPQS
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -590 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -560 0 0 {name=l58 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l59 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 620 -560 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {2u: sets q} 690 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -440 0 0 {name=MPQB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -440 0 0 {name=l62 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 620 -410 0 1 {name=l63 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 620 -440 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {0.5u: only holds q} 690 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -320 0 0 {name=MNQB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -350 0 1 {name=l65 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 580 -320 0 0 {name=l66 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 620 -290 0 1 {name=l67 sig_type=std_logic lab=nq}
C {devices/lab_pin.sym} 620 -320 0 1 {name=l68 sig_type=std_logic lab=vss}
T {2u: two in series clear q} 690 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MNQS
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l69 sig_type=std_logic lab=nq}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l70 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l72 sig_type=std_logic lab=vss}
T {2u: as MNQB} 690 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -560 0 0 {name=MPBC
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -590 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 -560 0 0 {name=l74 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 1120 -530 0 1 {name=l75 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1120 -560 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {2u: sets qb} 1190 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -440 0 0 {name=MPBQ
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -470 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 -440 0 0 {name=l78 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1120 -410 0 1 {name=l79 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1120 -440 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {0.5u: only holds qb} 1190 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -320 0 0 {name=MNBQ
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -350 0 1 {name=l81 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1080 -320 0 0 {name=l82 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1120 -290 0 1 {name=l83 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1120 -320 0 1 {name=l84 sig_type=std_logic lab=vss}
T {2u: two in series clear qb} 1190 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -200 0 0 {name=MNBC
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l85 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l86 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l88 sig_type=std_logic lab=vss}
T {2u: as MNBQ} 1190 -220 0 0 0.2 0.2 {}
T {readout} 600 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 20 0 0 {name=MPR1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -10 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 20 0 0 {name=l90 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 620 50 0 1 {name=l91 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 620 20 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {1u: outb also drives MPRS} 690 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=MNR1
l=0.13u
w=0.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 90 0 1 {name=l93 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 580 120 0 0 {name=l94 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 620 150 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 120 0 1 {name=l96 sig_type=std_logic lab=vss}
T {0.25u: slow fall, as late as the extra NMOS stage of the clear in the latch} 690 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 240 0 0 {name=MPR2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 210 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 240 0 0 {name=l98 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 620 270 0 1 {name=l99 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 620 240 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {2u: drives the output buffer} 690 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 340 0 0 {name=MNR2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 310 0 1 {name=l101 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 580 340 0 0 {name=l102 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 620 370 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 340 0 1 {name=l104 sig_type=std_logic lab=vss}
T {1u: as MPR2} 690 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 20 0 0 {name=MPQT
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -10 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 20 0 0 {name=l106 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1120 50 0 1 {name=l107 sig_type=std_logic lab=qtwin}
C {devices/lab_pin.sym} 1120 20 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {1u: twin of MPR1, so q and qb carry equal loads} 1190 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 120 0 0 {name=MNQT
l=0.13u
w=0.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 90 0 1 {name=l109 sig_type=std_logic lab=qtwin}
C {devices/lab_pin.sym} 1080 120 0 0 {name=l110 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1120 150 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 120 0 1 {name=l112 sig_type=std_logic lab=vss}
T {0.25u: as MNR1} 1190 100 0 0 0.2 0.2 {}
T {idle detector, idle = no enb low} 1600 -660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -560 0 0 {name=MPN0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -590 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -560 0 0 {name=l114 sig_type=std_logic lab=enb0}
C {devices/lab_pin.sym} 1620 -530 0 1 {name=l115 sig_type=std_logic lab=na0}
C {devices/lab_pin.sym} 1620 -560 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {0.5u: nand4 of four enb, only pulls up} 1690 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -460 0 0 {name=MPN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -490 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -460 0 0 {name=l118 sig_type=std_logic lab=enb1}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l119 sig_type=std_logic lab=na0}
C {devices/lab_pin.sym} 1620 -460 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {0.5u: as above} 1690 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -360 0 0 {name=MPN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -390 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -360 0 0 {name=l122 sig_type=std_logic lab=enb2}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l123 sig_type=std_logic lab=na0}
C {devices/lab_pin.sym} 1620 -360 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {0.5u: as above} 1690 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -260 0 0 {name=MPN3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -290 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -260 0 0 {name=l126 sig_type=std_logic lab=enb3}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l127 sig_type=std_logic lab=na0}
C {devices/lab_pin.sym} 1620 -260 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {0.5u: as above} 1690 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -140 0 0 {name=MNN0
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l129 sig_type=std_logic lab=na0}
C {devices/lab_pin.sym} 1580 -140 0 0 {name=l130 sig_type=std_logic lab=enb0}
C {devices/lab_pin.sym} 1620 -110 0 1 {name=l131 sig_type=std_logic lab=n0a}
C {devices/lab_pin.sym} 1620 -140 0 1 {name=l132 sig_type=std_logic lab=vss}
T {1.5u: four in series} 1690 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -40 0 0 {name=MNN1
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l133 sig_type=std_logic lab=n0a}
C {devices/lab_pin.sym} 1580 -40 0 0 {name=l134 sig_type=std_logic lab=enb1}
C {devices/lab_pin.sym} 1620 -10 0 1 {name=l135 sig_type=std_logic lab=n0b}
C {devices/lab_pin.sym} 1620 -40 0 1 {name=l136 sig_type=std_logic lab=vss}
T {1.5u: as above} 1690 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 60 0 0 {name=MNN2
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l137 sig_type=std_logic lab=n0b}
C {devices/lab_pin.sym} 1580 60 0 0 {name=l138 sig_type=std_logic lab=enb2}
C {devices/lab_pin.sym} 1620 90 0 1 {name=l139 sig_type=std_logic lab=n0c}
C {devices/lab_pin.sym} 1620 60 0 1 {name=l140 sig_type=std_logic lab=vss}
T {1.5u: as above} 1690 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 160 0 0 {name=MNN3
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l141 sig_type=std_logic lab=n0c}
C {devices/lab_pin.sym} 1580 160 0 0 {name=l142 sig_type=std_logic lab=enb3}
C {devices/lab_pin.sym} 1620 190 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 160 0 1 {name=l144 sig_type=std_logic lab=vss}
T {1.5u: as above} 1690 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -560 0 0 {name=MPN4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -590 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 -560 0 0 {name=l146 sig_type=std_logic lab=enb4}
C {devices/lab_pin.sym} 2120 -530 0 1 {name=l147 sig_type=std_logic lab=na1}
C {devices/lab_pin.sym} 2120 -560 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {0.5u: nand4 of four enb, only pulls up} 2190 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -460 0 0 {name=MPN5
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -490 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 -460 0 0 {name=l150 sig_type=std_logic lab=enb5}
C {devices/lab_pin.sym} 2120 -430 0 1 {name=l151 sig_type=std_logic lab=na1}
C {devices/lab_pin.sym} 2120 -460 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {0.5u: as above} 2190 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -360 0 0 {name=MPN6
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -390 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 -360 0 0 {name=l154 sig_type=std_logic lab=enb6}
C {devices/lab_pin.sym} 2120 -330 0 1 {name=l155 sig_type=std_logic lab=na1}
C {devices/lab_pin.sym} 2120 -360 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {0.5u: as above} 2190 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -260 0 0 {name=MPN7
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -290 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 -260 0 0 {name=l158 sig_type=std_logic lab=enb7}
C {devices/lab_pin.sym} 2120 -230 0 1 {name=l159 sig_type=std_logic lab=na1}
C {devices/lab_pin.sym} 2120 -260 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {0.5u: as above} 2190 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -140 0 0 {name=MNN4
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -170 0 1 {name=l161 sig_type=std_logic lab=na1}
C {devices/lab_pin.sym} 2080 -140 0 0 {name=l162 sig_type=std_logic lab=enb4}
C {devices/lab_pin.sym} 2120 -110 0 1 {name=l163 sig_type=std_logic lab=n1a}
C {devices/lab_pin.sym} 2120 -140 0 1 {name=l164 sig_type=std_logic lab=vss}
T {1.5u: four in series} 2190 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -40 0 0 {name=MNN5
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -70 0 1 {name=l165 sig_type=std_logic lab=n1a}
C {devices/lab_pin.sym} 2080 -40 0 0 {name=l166 sig_type=std_logic lab=enb5}
C {devices/lab_pin.sym} 2120 -10 0 1 {name=l167 sig_type=std_logic lab=n1b}
C {devices/lab_pin.sym} 2120 -40 0 1 {name=l168 sig_type=std_logic lab=vss}
T {1.5u: as above} 2190 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 60 0 0 {name=MNN6
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l169 sig_type=std_logic lab=n1b}
C {devices/lab_pin.sym} 2080 60 0 0 {name=l170 sig_type=std_logic lab=enb6}
C {devices/lab_pin.sym} 2120 90 0 1 {name=l171 sig_type=std_logic lab=n1c}
C {devices/lab_pin.sym} 2120 60 0 1 {name=l172 sig_type=std_logic lab=vss}
T {1.5u: as above} 2190 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 160 0 0 {name=MNN7
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 130 0 1 {name=l173 sig_type=std_logic lab=n1c}
C {devices/lab_pin.sym} 2080 160 0 0 {name=l174 sig_type=std_logic lab=enb7}
C {devices/lab_pin.sym} 2120 190 0 1 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 160 0 1 {name=l176 sig_type=std_logic lab=vss}
T {1.5u: as above} 2190 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 320 0 0 {name=MPO0
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 290 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l178 sig_type=std_logic lab=na0}
C {devices/lab_pin.sym} 1620 350 0 1 {name=l179 sig_type=std_logic lab=io}
C {devices/lab_pin.sym} 1620 320 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {4u: two in series drive idle to sixteen gates} 1690 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 420 0 0 {name=MPO1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 390 0 1 {name=l181 sig_type=std_logic lab=io}
C {devices/lab_pin.sym} 1580 420 0 0 {name=l182 sig_type=std_logic lab=na1}
C {devices/lab_pin.sym} 1620 450 0 1 {name=l183 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 1620 420 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {4u: as MPO0} 1690 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 320 0 0 {name=MNO0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 290 0 1 {name=l185 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 2080 320 0 0 {name=l186 sig_type=std_logic lab=na0}
C {devices/lab_pin.sym} 2120 350 0 1 {name=l187 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 320 0 1 {name=l188 sig_type=std_logic lab=vss}
T {1u: as MPO0} 2190 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 420 0 0 {name=MNO1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 390 0 1 {name=l189 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 2080 420 0 0 {name=l190 sig_type=std_logic lab=na1}
C {devices/lab_pin.sym} 2120 450 0 1 {name=l191 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 420 0 1 {name=l192 sig_type=std_logic lab=vss}
T {1u: as MPO0} 2190 400 0 0 0.2 0.2 {}
