v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sized so stage 1 gets the input slew of the other stages} 90 -320 0 0 0.2 0.2 {}
T {as MP1} 90 -140 0 0 0.2 0.2 {}
T {copy of the fine output inverter} 590 -320 0 0 0.2 0.2 {}
T {copy of the fine output inverter} 590 -140 0 0 0.2 0.2 {}
T {as the fine inner node wire} 310 90 0 0 0.2 0.2 {}
C {devices/ipin.sym} -600 -600 0 0 {name=p1 lab=in}
C {devices/opin.sym} -600 -560 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -600 -520 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -600 -480 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1
l=0.13u
w=2.4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l7 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=MN1
l=0.13u
w=1.35u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l9 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l10 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=MP2
l=0.13u
w=5.85u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l14 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l15 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -120 0 0 {name=MN2
l=0.13u
w=3.51u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l17 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 480 -120 0 0 {name=l18 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 520 -90 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 250 100 0 0 {name=Cn model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 250 70 0 1 {name=l21 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 250 130 0 1 {name=l22 sig_type=std_logic lab=vss}
