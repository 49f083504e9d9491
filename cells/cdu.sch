v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -600 -560 0 0 {name=p2 lab=enb}
C {devices/iopin.sym} -600 -520 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -600 -480 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -150 0 0 {name=MPD
l=0.13u
w=4.75u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -380 -180 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -420 -150 0 0 {name=l6 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -380 -120 0 1 {name=l7 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} -380 -150 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {as 9.5 fine units, the load's size in fine loads} -310 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 0 0 0 {name=MND
l=0.13u
w=1.425u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -380 -30 0 1 {name=l9 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} -420 0 0 0 {name=l10 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -380 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -380 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {as 9.5 fine units} -310 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -200 -70 0 0 {name=Con model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} -200 -100 0 1 {name=l13 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} -200 -40 0 1 {name=l14 sig_type=std_logic lab=vss}
T {gate wire} -160 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MC
l=0.5u
w=3.12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l15 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l16 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 20 30 0 1 {name=l17 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 20 0 0 1 {name=l18 sig_type=std_logic lab=vss}
T {Gate on the driven line, drain on a, source open, so only the shared drain loads a when off. L = 0.5u for the on/off ratio while the channel still charges within an edge. W sets a quarter range unit.} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 750 0 0 {name=MPDb
l=0.13u
w=4.75u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -380 720 0 1 {name=l5_MPDb sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -420 750 0 0 {name=l6_MPDb sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -380 780 0 1 {name=l7_MPDb sig_type=std_logic lab=on}
C {devices/lab_pin.sym} -380 750 0 1 {name=l8_MPDb sig_type=std_logic lab=vdd}
T {MPDb: second half of MPD, drawn as its own device} -310 730 0 0 0.2 0.2 {}
T {Wide path devices are two devices of two fingers each, which keeps the drain area. The kit draws one length and width spread per device, not per finger, so only separate devices average it.} -600 -900 0 0 0.25 0.25 {}
