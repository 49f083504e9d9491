v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drives the inner node and sets the fine step with the loads} 90 -320 0 0 0.2 0.2 {}
T {ratio as MP1} 90 -140 0 0 0.2 0.2 {}
T {output inverter, drives the next stage and the tap buffer} 590 -320 0 0 0.2 0.2 {}
T {ratio as MP2} 590 -140 0 0 0.2 0.2 {}
T {inner node wire along the load row} 310 90 0 0 0.2 0.2 {}
T {ML0..ML30, 31 switched loads: gate on f<k>, drain on n, source open, so only one small drain loads n when off. L = 0.5u for the on/off ratio, W for 31 steps of about 1.3 coarse steps on the rising edge} 1000 -420 0 0 0.25 0.25 {}
C {devices/ipin.sym} -600 -600 0 0 {name=p1 lab=in}
C {devices/opin.sym} -600 -560 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -600 -520 0 0 {name=p3 lab=f0}
C {devices/ipin.sym} -600 -480 0 0 {name=p4 lab=f1}
C {devices/ipin.sym} -600 -440 0 0 {name=p5 lab=f2}
C {devices/ipin.sym} -600 -400 0 0 {name=p6 lab=f3}
C {devices/ipin.sym} -600 -360 0 0 {name=p7 lab=f4}
C {devices/ipin.sym} -600 -320 0 0 {name=p8 lab=f5}
C {devices/ipin.sym} -600 -280 0 0 {name=p9 lab=f6}
C {devices/ipin.sym} -600 -240 0 0 {name=p10 lab=f7}
C {devices/ipin.sym} -600 -200 0 0 {name=p11 lab=f8}
C {devices/ipin.sym} -600 -160 0 0 {name=p12 lab=f9}
C {devices/ipin.sym} -600 -120 0 0 {name=p13 lab=f10}
C {devices/ipin.sym} -600 -80 0 0 {name=p14 lab=f11}
C {devices/ipin.sym} -600 -40 0 0 {name=p15 lab=f12}
C {devices/ipin.sym} -600 0 0 0 {name=p16 lab=f13}
C {devices/ipin.sym} -600 40 0 0 {name=p17 lab=f14}
C {devices/ipin.sym} -600 80 0 0 {name=p18 lab=f15}
C {devices/ipin.sym} -600 120 0 0 {name=p19 lab=f16}
C {devices/ipin.sym} -600 160 0 0 {name=p20 lab=f17}
C {devices/ipin.sym} -600 200 0 0 {name=p21 lab=f18}
C {devices/ipin.sym} -600 240 0 0 {name=p22 lab=f19}
C {devices/ipin.sym} -600 280 0 0 {name=p23 lab=f20}
C {devices/ipin.sym} -600 320 0 0 {name=p24 lab=f21}
C {devices/ipin.sym} -600 360 0 0 {name=p25 lab=f22}
C {devices/ipin.sym} -600 400 0 0 {name=p26 lab=f23}
C {devices/ipin.sym} -600 440 0 0 {name=p27 lab=f24}
C {devices/ipin.sym} -600 480 0 0 {name=p28 lab=f25}
C {devices/ipin.sym} -600 520 0 0 {name=p29 lab=f26}
C {devices/ipin.sym} -600 560 0 0 {name=p30 lab=f27}
C {devices/ipin.sym} -600 600 0 0 {name=p31 lab=f28}
C {devices/ipin.sym} -600 640 0 0 {name=p32 lab=f29}
C {devices/ipin.sym} -600 680 0 0 {name=p33 lab=f30}
C {devices/iopin.sym} -600 720 0 0 {name=p34 lab=vdd}
C {devices/iopin.sym} -600 760 0 0 {name=p35 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1
l=0.13u
w=4.68u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l37 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l38 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=MN1
l=0.13u
w=2.86u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l40 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l41 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=MP2
l=0.13u
w=5.85u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l45 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l46 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -120 0 0 {name=MN2
l=0.13u
w=3.51u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l48 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 480 -120 0 0 {name=l49 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 520 -90 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 250 100 0 0 {name=Cn model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 250 70 0 1 {name=l52 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 250 130 0 1 {name=l53 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -300 0 0 {name=ML0
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l54 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l55 sig_type=std_logic lab=f0}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l56 sig_type=std_logic lab=fs0}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l57 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -300 0 0 {name=ML1
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1270 -330 0 1 {name=l58 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1230 -300 0 0 {name=l59 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 1270 -270 0 1 {name=l60 sig_type=std_logic lab=fs1}
C {devices/lab_pin.sym} 1270 -300 0 1 {name=l61 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=ML2
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l62 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l63 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l64 sig_type=std_logic lab=fs2}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l65 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 -300 0 0 {name=ML3
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1770 -330 0 1 {name=l66 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1730 -300 0 0 {name=l67 sig_type=std_logic lab=f3}
C {devices/lab_pin.sym} 1770 -270 0 1 {name=l68 sig_type=std_logic lab=fs3}
C {devices/lab_pin.sym} 1770 -300 0 1 {name=l69 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -300 0 0 {name=ML4
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -330 0 1 {name=l70 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l71 sig_type=std_logic lab=f4}
C {devices/lab_pin.sym} 2020 -270 0 1 {name=l72 sig_type=std_logic lab=fs4}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=l73 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 -300 0 0 {name=ML5
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2270 -330 0 1 {name=l74 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 2230 -300 0 0 {name=l75 sig_type=std_logic lab=f5}
C {devices/lab_pin.sym} 2270 -270 0 1 {name=l76 sig_type=std_logic lab=fs5}
C {devices/lab_pin.sym} 2270 -300 0 1 {name=l77 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -300 0 0 {name=ML6
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -330 0 1 {name=l78 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 2480 -300 0 0 {name=l79 sig_type=std_logic lab=f6}
C {devices/lab_pin.sym} 2520 -270 0 1 {name=l80 sig_type=std_logic lab=fs6}
C {devices/lab_pin.sym} 2520 -300 0 1 {name=l81 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 -300 0 0 {name=ML7
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2770 -330 0 1 {name=l82 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 2730 -300 0 0 {name=l83 sig_type=std_logic lab=f7}
C {devices/lab_pin.sym} 2770 -270 0 1 {name=l84 sig_type=std_logic lab=fs7}
C {devices/lab_pin.sym} 2770 -300 0 1 {name=l85 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=ML8
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l86 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l87 sig_type=std_logic lab=f8}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l88 sig_type=std_logic lab=fs8}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l89 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -100 0 0 {name=ML9
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1270 -130 0 1 {name=l90 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1230 -100 0 0 {name=l91 sig_type=std_logic lab=f9}
C {devices/lab_pin.sym} 1270 -70 0 1 {name=l92 sig_type=std_logic lab=fs9}
C {devices/lab_pin.sym} 1270 -100 0 1 {name=l93 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -100 0 0 {name=ML10
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l94 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l95 sig_type=std_logic lab=f10}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l96 sig_type=std_logic lab=fs10}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=l97 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 -100 0 0 {name=ML11
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1770 -130 0 1 {name=l98 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1730 -100 0 0 {name=l99 sig_type=std_logic lab=f11}
C {devices/lab_pin.sym} 1770 -70 0 1 {name=l100 sig_type=std_logic lab=fs11}
C {devices/lab_pin.sym} 1770 -100 0 1 {name=l101 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -100 0 0 {name=ML12
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -130 0 1 {name=l102 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l103 sig_type=std_logic lab=f12}
C {devices/lab_pin.sym} 2020 -70 0 1 {name=l104 sig_type=std_logic lab=fs12}
C {devices/lab_pin.sym} 2020 -100 0 1 {name=l105 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 -100 0 0 {name=ML13
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2270 -130 0 1 {name=l106 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 2230 -100 0 0 {name=l107 sig_type=std_logic lab=f13}
C {devices/lab_pin.sym} 2270 -70 0 1 {name=l108 sig_type=std_logic lab=fs13}
C {devices/lab_pin.sym} 2270 -100 0 1 {name=l109 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -100 0 0 {name=ML14
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -130 0 1 {name=l110 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 2480 -100 0 0 {name=l111 sig_type=std_logic lab=f14}
C {devices/lab_pin.sym} 2520 -70 0 1 {name=l112 sig_type=std_logic lab=fs14}
C {devices/lab_pin.sym} 2520 -100 0 1 {name=l113 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 -100 0 0 {name=ML15
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2770 -130 0 1 {name=l114 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 2730 -100 0 0 {name=l115 sig_type=std_logic lab=f15}
C {devices/lab_pin.sym} 2770 -70 0 1 {name=l116 sig_type=std_logic lab=fs15}
C {devices/lab_pin.sym} 2770 -100 0 1 {name=l117 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=ML16
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l118 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 980 100 0 0 {name=l119 sig_type=std_logic lab=f16}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l120 sig_type=std_logic lab=fs16}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l121 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 100 0 0 {name=ML17
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1270 70 0 1 {name=l122 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1230 100 0 0 {name=l123 sig_type=std_logic lab=f17}
C {devices/lab_pin.sym} 1270 130 0 1 {name=l124 sig_type=std_logic lab=fs17}
C {devices/lab_pin.sym} 1270 100 0 1 {name=l125 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=ML18
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l126 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l127 sig_type=std_logic lab=f18}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l128 sig_type=std_logic lab=fs18}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l129 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 100 0 0 {name=ML19
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1770 70 0 1 {name=l130 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1730 100 0 0 {name=l131 sig_type=std_logic lab=f19}
C {devices/lab_pin.sym} 1770 130 0 1 {name=l132 sig_type=std_logic lab=fs19}
C {devices/lab_pin.sym} 1770 100 0 1 {name=l133 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=ML20
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 70 0 1 {name=l134 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l135 sig_type=std_logic lab=f20}
C {devices/lab_pin.sym} 2020 130 0 1 {name=l136 sig_type=std_logic lab=fs20}
C {devices/lab_pin.sym} 2020 100 0 1 {name=l137 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 100 0 0 {name=ML21
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2270 70 0 1 {name=l138 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 2230 100 0 0 {name=l139 sig_type=std_logic lab=f21}
C {devices/lab_pin.sym} 2270 130 0 1 {name=l140 sig_type=std_logic lab=fs21}
C {devices/lab_pin.sym} 2270 100 0 1 {name=l141 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 100 0 0 {name=ML22
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 70 0 1 {name=l142 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 2480 100 0 0 {name=l143 sig_type=std_logic lab=f22}
C {devices/lab_pin.sym} 2520 130 0 1 {name=l144 sig_type=std_logic lab=fs22}
C {devices/lab_pin.sym} 2520 100 0 1 {name=l145 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 100 0 0 {name=ML23
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2770 70 0 1 {name=l146 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 2730 100 0 0 {name=l147 sig_type=std_logic lab=f23}
C {devices/lab_pin.sym} 2770 130 0 1 {name=l148 sig_type=std_logic lab=fs23}
C {devices/lab_pin.sym} 2770 100 0 1 {name=l149 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=ML24
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l150 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 980 300 0 0 {name=l151 sig_type=std_logic lab=f24}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l152 sig_type=std_logic lab=fs24}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l153 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 300 0 0 {name=ML25
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1270 270 0 1 {name=l154 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1230 300 0 0 {name=l155 sig_type=std_logic lab=f25}
C {devices/lab_pin.sym} 1270 330 0 1 {name=l156 sig_type=std_logic lab=fs25}
C {devices/lab_pin.sym} 1270 300 0 1 {name=l157 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=ML26
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l158 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l159 sig_type=std_logic lab=f26}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l160 sig_type=std_logic lab=fs26}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l161 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 300 0 0 {name=ML27
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1770 270 0 1 {name=l162 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1730 300 0 0 {name=l163 sig_type=std_logic lab=f27}
C {devices/lab_pin.sym} 1770 330 0 1 {name=l164 sig_type=std_logic lab=fs27}
C {devices/lab_pin.sym} 1770 300 0 1 {name=l165 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=ML28
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l166 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l167 sig_type=std_logic lab=f28}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l168 sig_type=std_logic lab=fs28}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l169 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 300 0 0 {name=ML29
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2270 270 0 1 {name=l170 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 2230 300 0 0 {name=l171 sig_type=std_logic lab=f29}
C {devices/lab_pin.sym} 2270 330 0 1 {name=l172 sig_type=std_logic lab=fs29}
C {devices/lab_pin.sym} 2270 300 0 1 {name=l173 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 300 0 0 {name=ML30
l=0.5u
w=0.33u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 270 0 1 {name=l174 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 2480 300 0 0 {name=l175 sig_type=std_logic lab=f30}
C {devices/lab_pin.sym} 2520 330 0 1 {name=l176 sig_type=std_logic lab=fs30}
C {devices/lab_pin.sym} 2520 300 0 1 {name=l177 sig_type=std_logic lab=vss}
