v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -600 0 0 {name=p1 lab=in}
C {devices/opin.sym} -600 -560 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -600 -520 0 0 {name=p3 lab=fb0}
C {devices/ipin.sym} -600 -480 0 0 {name=p4 lab=fb1}
C {devices/ipin.sym} -600 -440 0 0 {name=p5 lab=fb2}
C {devices/ipin.sym} -600 -400 0 0 {name=p6 lab=fb3}
C {devices/ipin.sym} -600 -360 0 0 {name=p7 lab=fb4}
C {devices/iopin.sym} -600 -320 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -600 -280 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1
l=0.13u
w=2.34u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l11 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l12 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l13 sig_type=std_logic lab=vdd}
T {drives the inner node and sets the fine step with the loads} 90 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=MN1
l=0.13u
w=2.86u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l14 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l15 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l17 sig_type=std_logic lab=vss}
T {ratio as MP1} 90 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=MP2
l=0.13u
w=2.925u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l19 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l20 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l21 sig_type=std_logic lab=vdd}
T {output inverter, drives the next stage and the tap buffer} 590 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -120 0 0 {name=MN2
l=0.13u
w=3.51u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l22 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 480 -120 0 0 {name=l23 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 520 -90 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l25 sig_type=std_logic lab=vss}
T {ratio as MP2} 590 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 250 100 0 0 {name=Cn model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 250 70 0 1 {name=l26 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 250 130 0 1 {name=l27 sig_type=std_logic lab=vss}
T {inner node wire along the load row} 290 90 0 0 0.2 0.2 {}
T {Group k holds 2^k identical units. A unit is one load (ML) and its own driver (MPD, MND), so every load sees the same driver and gate wire whatever its group, and the delay depends only on how many loads are on. The drivers of a group are given as one device with m = 2^k.} 1000 -760 0 0 0.25 0.25 {}
T {A load is gate on the group line, drain on n, source open: off, only one small drain loads n. On, its gate is one plate of the load, so the driver must hold the line while n swings.} 1000 -720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -550 0 0 {name=MPD0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -580 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -550 0 0 {name=l29 sig_type=std_logic lab=fb0}
C {devices/lab_pin.sym} 1020 -520 0 1 {name=l30 sig_type=std_logic lab=on0}
C {devices/lab_pin.sym} 1020 -550 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {1u per unit: holds the load gate within a few mV while n swings} 1090 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -400 0 0 {name=MND0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l32 sig_type=std_logic lab=on0}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l33 sig_type=std_logic lab=fb0}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l35 sig_type=std_logic lab=vss}
T {0.15u per unit: only turns the loads off} 1090 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 -470 0 0 {name=Con0 model=cparasitic C=0.2f spiceprefix=X}
C {devices/lab_pin.sym} 1200 -500 0 1 {name=l36 sig_type=std_logic lab=on0}
C {devices/lab_pin.sym} 1200 -440 0 1 {name=l37 sig_type=std_logic lab=vss}
T {group line, 0.2 fF a unit} 1240 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -550 0 0 {name=MPD1
l=0.13u
w=1u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -580 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -550 0 0 {name=l39 sig_type=std_logic lab=fb1}
C {devices/lab_pin.sym} 1520 -520 0 1 {name=l40 sig_type=std_logic lab=on1}
C {devices/lab_pin.sym} 1520 -550 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -400 0 0 {name=MND1
l=0.13u
w=0.15u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -430 0 1 {name=l42 sig_type=std_logic lab=on1}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l43 sig_type=std_logic lab=fb1}
C {devices/lab_pin.sym} 1520 -370 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 -400 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 -470 0 0 {name=Con1 model=cparasitic C=0.4f spiceprefix=X}
C {devices/lab_pin.sym} 1700 -500 0 1 {name=l46 sig_type=std_logic lab=on1}
C {devices/lab_pin.sym} 1700 -440 0 1 {name=l47 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -550 0 0 {name=MPD2
l=0.13u
w=1u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -580 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -550 0 0 {name=l49 sig_type=std_logic lab=fb2}
C {devices/lab_pin.sym} 2020 -520 0 1 {name=l50 sig_type=std_logic lab=on2}
C {devices/lab_pin.sym} 2020 -550 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -400 0 0 {name=MND2
l=0.13u
w=0.15u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -430 0 1 {name=l52 sig_type=std_logic lab=on2}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l53 sig_type=std_logic lab=fb2}
C {devices/lab_pin.sym} 2020 -370 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 -400 0 1 {name=l55 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 -470 0 0 {name=Con2 model=cparasitic C=0.8f spiceprefix=X}
C {devices/lab_pin.sym} 2200 -500 0 1 {name=l56 sig_type=std_logic lab=on2}
C {devices/lab_pin.sym} 2200 -440 0 1 {name=l57 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -550 0 0 {name=MPD3
l=0.13u
w=1u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -580 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2480 -550 0 0 {name=l59 sig_type=std_logic lab=fb3}
C {devices/lab_pin.sym} 2520 -520 0 1 {name=l60 sig_type=std_logic lab=on3}
C {devices/lab_pin.sym} 2520 -550 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -400 0 0 {name=MND3
l=0.13u
w=0.15u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -430 0 1 {name=l62 sig_type=std_logic lab=on3}
C {devices/lab_pin.sym} 2480 -400 0 0 {name=l63 sig_type=std_logic lab=fb3}
C {devices/lab_pin.sym} 2520 -370 0 1 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 -400 0 1 {name=l65 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2700 -470 0 0 {name=Con3 model=cparasitic C=1.6f spiceprefix=X}
C {devices/lab_pin.sym} 2700 -500 0 1 {name=l66 sig_type=std_logic lab=on3}
C {devices/lab_pin.sym} 2700 -440 0 1 {name=l67 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -550 0 0 {name=MPD4
l=0.13u
w=1u
ng=1
m=16
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 -580 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2980 -550 0 0 {name=l69 sig_type=std_logic lab=fb4}
C {devices/lab_pin.sym} 3020 -520 0 1 {name=l70 sig_type=std_logic lab=on4}
C {devices/lab_pin.sym} 3020 -550 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -400 0 0 {name=MND4
l=0.13u
w=0.15u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 -430 0 1 {name=l72 sig_type=std_logic lab=on4}
C {devices/lab_pin.sym} 2980 -400 0 0 {name=l73 sig_type=std_logic lab=fb4}
C {devices/lab_pin.sym} 3020 -370 0 1 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 -400 0 1 {name=l75 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3200 -470 0 0 {name=Con4 model=cparasitic C=3.2f spiceprefix=X}
C {devices/lab_pin.sym} 3200 -500 0 1 {name=l76 sig_type=std_logic lab=on4}
C {devices/lab_pin.sym} 3200 -440 0 1 {name=l77 sig_type=std_logic lab=vss}
T {ML0..ML30: L = 0.5u for the on/off ratio, W = 0.33u for 31 steps of about 1.3 coarse steps on the rising edge. Each load keeps its own source, so every unit is drawn alike.} 1000 -240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=ML0
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l78 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l79 sig_type=std_logic lab=on0}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l80 sig_type=std_logic lab=fs0}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l81 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -100 0 0 {name=ML1
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1270 -130 0 1 {name=l82 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1230 -100 0 0 {name=l83 sig_type=std_logic lab=on1}
C {devices/lab_pin.sym} 1270 -70 0 1 {name=l84 sig_type=std_logic lab=fs1}
C {devices/lab_pin.sym} 1270 -100 0 1 {name=l85 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -100 0 0 {name=ML2
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l86 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l87 sig_type=std_logic lab=on1}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l88 sig_type=std_logic lab=fs2}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=l89 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 -100 0 0 {name=ML3
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1770 -130 0 1 {name=l90 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1730 -100 0 0 {name=l91 sig_type=std_logic lab=on2}
C {devices/lab_pin.sym} 1770 -70 0 1 {name=l92 sig_type=std_logic lab=fs3}
C {devices/lab_pin.sym} 1770 -100 0 1 {name=l93 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -100 0 0 {name=ML4
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -130 0 1 {name=l94 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l95 sig_type=std_logic lab=on2}
C {devices/lab_pin.sym} 2020 -70 0 1 {name=l96 sig_type=std_logic lab=fs4}
C {devices/lab_pin.sym} 2020 -100 0 1 {name=l97 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 -100 0 0 {name=ML5
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2270 -130 0 1 {name=l98 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 2230 -100 0 0 {name=l99 sig_type=std_logic lab=on2}
C {devices/lab_pin.sym} 2270 -70 0 1 {name=l100 sig_type=std_logic lab=fs5}
C {devices/lab_pin.sym} 2270 -100 0 1 {name=l101 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -100 0 0 {name=ML6
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -130 0 1 {name=l102 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 2480 -100 0 0 {name=l103 sig_type=std_logic lab=on2}
C {devices/lab_pin.sym} 2520 -70 0 1 {name=l104 sig_type=std_logic lab=fs6}
C {devices/lab_pin.sym} 2520 -100 0 1 {name=l105 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 -100 0 0 {name=ML7
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2770 -130 0 1 {name=l106 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 2730 -100 0 0 {name=l107 sig_type=std_logic lab=on3}
C {devices/lab_pin.sym} 2770 -70 0 1 {name=l108 sig_type=std_logic lab=fs7}
C {devices/lab_pin.sym} 2770 -100 0 1 {name=l109 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=ML8
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l110 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 980 100 0 0 {name=l111 sig_type=std_logic lab=on3}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l112 sig_type=std_logic lab=fs8}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l113 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 100 0 0 {name=ML9
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1270 70 0 1 {name=l114 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1230 100 0 0 {name=l115 sig_type=std_logic lab=on3}
C {devices/lab_pin.sym} 1270 130 0 1 {name=l116 sig_type=std_logic lab=fs9}
C {devices/lab_pin.sym} 1270 100 0 1 {name=l117 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=ML10
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l118 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l119 sig_type=std_logic lab=on3}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l120 sig_type=std_logic lab=fs10}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l121 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 100 0 0 {name=ML11
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1770 70 0 1 {name=l122 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1730 100 0 0 {name=l123 sig_type=std_logic lab=on3}
C {devices/lab_pin.sym} 1770 130 0 1 {name=l124 sig_type=std_logic lab=fs11}
C {devices/lab_pin.sym} 1770 100 0 1 {name=l125 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=ML12
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 70 0 1 {name=l126 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l127 sig_type=std_logic lab=on3}
C {devices/lab_pin.sym} 2020 130 0 1 {name=l128 sig_type=std_logic lab=fs12}
C {devices/lab_pin.sym} 2020 100 0 1 {name=l129 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 100 0 0 {name=ML13
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2270 70 0 1 {name=l130 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 2230 100 0 0 {name=l131 sig_type=std_logic lab=on3}
C {devices/lab_pin.sym} 2270 130 0 1 {name=l132 sig_type=std_logic lab=fs13}
C {devices/lab_pin.sym} 2270 100 0 1 {name=l133 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 100 0 0 {name=ML14
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 70 0 1 {name=l134 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 2480 100 0 0 {name=l135 sig_type=std_logic lab=on3}
C {devices/lab_pin.sym} 2520 130 0 1 {name=l136 sig_type=std_logic lab=fs14}
C {devices/lab_pin.sym} 2520 100 0 1 {name=l137 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 100 0 0 {name=ML15
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2770 70 0 1 {name=l138 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 2730 100 0 0 {name=l139 sig_type=std_logic lab=on4}
C {devices/lab_pin.sym} 2770 130 0 1 {name=l140 sig_type=std_logic lab=fs15}
C {devices/lab_pin.sym} 2770 100 0 1 {name=l141 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=ML16
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l142 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 980 300 0 0 {name=l143 sig_type=std_logic lab=on4}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l144 sig_type=std_logic lab=fs16}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l145 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 300 0 0 {name=ML17
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1270 270 0 1 {name=l146 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1230 300 0 0 {name=l147 sig_type=std_logic lab=on4}
C {devices/lab_pin.sym} 1270 330 0 1 {name=l148 sig_type=std_logic lab=fs17}
C {devices/lab_pin.sym} 1270 300 0 1 {name=l149 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=ML18
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l150 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l151 sig_type=std_logic lab=on4}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l152 sig_type=std_logic lab=fs18}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l153 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 300 0 0 {name=ML19
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1770 270 0 1 {name=l154 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1730 300 0 0 {name=l155 sig_type=std_logic lab=on4}
C {devices/lab_pin.sym} 1770 330 0 1 {name=l156 sig_type=std_logic lab=fs19}
C {devices/lab_pin.sym} 1770 300 0 1 {name=l157 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=ML20
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l158 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l159 sig_type=std_logic lab=on4}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l160 sig_type=std_logic lab=fs20}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l161 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 300 0 0 {name=ML21
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2270 270 0 1 {name=l162 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 2230 300 0 0 {name=l163 sig_type=std_logic lab=on4}
C {devices/lab_pin.sym} 2270 330 0 1 {name=l164 sig_type=std_logic lab=fs21}
C {devices/lab_pin.sym} 2270 300 0 1 {name=l165 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 300 0 0 {name=ML22
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 270 0 1 {name=l166 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 2480 300 0 0 {name=l167 sig_type=std_logic lab=on4}
C {devices/lab_pin.sym} 2520 330 0 1 {name=l168 sig_type=std_logic lab=fs22}
C {devices/lab_pin.sym} 2520 300 0 1 {name=l169 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 300 0 0 {name=ML23
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2770 270 0 1 {name=l170 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 2730 300 0 0 {name=l171 sig_type=std_logic lab=on4}
C {devices/lab_pin.sym} 2770 330 0 1 {name=l172 sig_type=std_logic lab=fs23}
C {devices/lab_pin.sym} 2770 300 0 1 {name=l173 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=ML24
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l174 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 980 500 0 0 {name=l175 sig_type=std_logic lab=on4}
C {devices/lab_pin.sym} 1020 530 0 1 {name=l176 sig_type=std_logic lab=fs24}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l177 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 500 0 0 {name=ML25
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1270 470 0 1 {name=l178 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1230 500 0 0 {name=l179 sig_type=std_logic lab=on4}
C {devices/lab_pin.sym} 1270 530 0 1 {name=l180 sig_type=std_logic lab=fs25}
C {devices/lab_pin.sym} 1270 500 0 1 {name=l181 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=ML26
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l182 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l183 sig_type=std_logic lab=on4}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l184 sig_type=std_logic lab=fs26}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l185 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 500 0 0 {name=ML27
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1770 470 0 1 {name=l186 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1730 500 0 0 {name=l187 sig_type=std_logic lab=on4}
C {devices/lab_pin.sym} 1770 530 0 1 {name=l188 sig_type=std_logic lab=fs27}
C {devices/lab_pin.sym} 1770 500 0 1 {name=l189 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 500 0 0 {name=ML28
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 470 0 1 {name=l190 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l191 sig_type=std_logic lab=on4}
C {devices/lab_pin.sym} 2020 530 0 1 {name=l192 sig_type=std_logic lab=fs28}
C {devices/lab_pin.sym} 2020 500 0 1 {name=l193 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 500 0 0 {name=ML29
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2270 470 0 1 {name=l194 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 2230 500 0 0 {name=l195 sig_type=std_logic lab=on4}
C {devices/lab_pin.sym} 2270 530 0 1 {name=l196 sig_type=std_logic lab=fs29}
C {devices/lab_pin.sym} 2270 500 0 1 {name=l197 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 500 0 0 {name=ML30
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 470 0 1 {name=l198 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 2480 500 0 0 {name=l199 sig_type=std_logic lab=on4}
C {devices/lab_pin.sym} 2520 530 0 1 {name=l200 sig_type=std_logic lab=fs30}
C {devices/lab_pin.sym} 2520 500 0 1 {name=l201 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP1b
l=0.13u
w=2.34u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 0 1 {name=l10_MP1b sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l11_MP1b sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 630 0 1 {name=l12_MP1b sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 20 600 0 1 {name=l13_MP1b sig_type=std_logic lab=vdd}
T {MP1b: second half of MP1, drawn as its own device} 90 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=MP2b
l=0.13u
w=2.925u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 570 0 1 {name=l18_MP2b sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 600 0 0 {name=l19_MP2b sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 520 630 0 1 {name=l20_MP2b sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 520 600 0 1 {name=l21_MP2b sig_type=std_logic lab=vdd}
T {MP2b: second half of MP2, drawn as its own device} 590 580 0 0 0.2 0.2 {}
T {Wide path devices are two devices of two fingers each, which keeps the drain area. The kit draws one length and width spread per device, not per finger, so only separate devices average it.} -600 -900 0 0 0.25 0.25 {}
