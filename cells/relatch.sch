v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -600 0 0 {name=p1 lab=gb}
C {devices/ipin.sym} -600 -560 0 0 {name=p2 lab=d}
C {devices/opin.sym} -600 -520 0 0 {name=p3 lab=q}
C {devices/opin.sym} -600 -480 0 0 {name=p4 lab=qb}
C {devices/iopin.sym} -600 -440 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -600 -400 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPi
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l8 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l9 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {static, the code line settles long before the pulse} 90 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -120 0 0 {name=MNi
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l11 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l12 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l14 sig_type=std_logic lab=vss}
T {static} 490 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MPqp
l=0.13u
w=4.6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l15 sig_type=std_logic lab=pq}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l16 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l17 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {pulse next to the output, where the stack's inner node is already up; 4.6u, since q carries about 15 fF of drawn wiring to its unit} 890 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MPqd
l=0.13u
w=4.6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l20 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l21 sig_type=std_logic lab=pq}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {as MPqp, half of the stack that lifts q} 1290 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=MPqk
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l24 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l25 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {holds q high between pulses} 1690 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -120 0 0 {name=MNqk
l=0.13u
w=3.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -150 0 1 {name=l27 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1980 -120 0 0 {name=l28 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2020 -90 0 1 {name=l29 sig_type=std_logic lab=nq}
C {devices/lab_pin.sym} 2020 -120 0 1 {name=l30 sig_type=std_logic lab=vss}
T {q falls only once qb is up; 3.5u, since the falling output lands last} 2090 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -120 0 0 {name=MNqd
l=0.13u
w=3.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -150 0 1 {name=l31 sig_type=std_logic lab=nq}
C {devices/lab_pin.sym} 2380 -120 0 0 {name=l32 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 2420 -90 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 -120 0 1 {name=l34 sig_type=std_logic lab=vss}
T {as MNqk, the write path of a zero} 2490 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -120 0 0 {name=MNqw
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -150 0 1 {name=l35 sig_type=std_logic lab=nq}
C {devices/lab_pin.sym} 2780 -120 0 0 {name=l36 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2820 -90 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 -120 0 1 {name=l38 sig_type=std_logic lab=vss}
T {weak, holds q low while db is low between pulses; gated by qb rather than gb to keep the pulse line light} 2890 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -300 0 0 {name=MPbp
l=0.13u
w=4.6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 -330 0 1 {name=l39 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 3180 -300 0 0 {name=l40 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 3220 -270 0 1 {name=l41 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 3220 -300 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {as MPqp} 3290 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -300 0 0 {name=MPbd
l=0.13u
w=4.6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -330 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3580 -300 0 0 {name=l44 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 3620 -270 0 1 {name=l45 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 3620 -300 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {as MPqd} 3690 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -300 0 0 {name=MPbk
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4020 -330 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3980 -300 0 0 {name=l48 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 4020 -270 0 1 {name=l49 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 4020 -300 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {as MPqk} 4090 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 -120 0 0 {name=MNbk
l=0.13u
w=3.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4420 -150 0 1 {name=l51 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 4380 -120 0 0 {name=l52 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 4420 -90 0 1 {name=l53 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 4420 -120 0 1 {name=l54 sig_type=std_logic lab=vss}
T {qb falls only once q is up} 4490 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -120 0 0 {name=MNbd
l=0.13u
w=3.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4820 -150 0 1 {name=l55 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 4780 -120 0 0 {name=l56 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 4820 -90 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4820 -120 0 1 {name=l58 sig_type=std_logic lab=vss}
T {as MNqd} 4890 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 -120 0 0 {name=MNbw
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5220 -150 0 1 {name=l59 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 5180 -120 0 0 {name=l60 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 5220 -90 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5220 -120 0 1 {name=l62 sig_type=std_logic lab=vss}
T {as MNqw} 5290 -140 0 0 0.2 0.2 {}
T {Loads while gb is low: q = OAI(gb, db, qb) and qb = OAI(gb, d, q), which act as cross-coupled inverters between pulses. The output that rises comes first and the other falls after it, so t and tb are both high while a range unit changes.} 0 150 0 0 0.25 0.25 {}
