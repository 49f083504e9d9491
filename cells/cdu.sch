v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gate on en, drain on a, source open, so only the shared drain loads a when off. L = 0.5u for the on/off ratio while the channel still charges within an edge. W sets a quarter range unit.} 90 -20 0 0 0.2 0.2 {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -600 -560 0 0 {name=p2 lab=en}
C {devices/iopin.sym} -600 -520 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -600 -480 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MC
l=0.5u
w=3.12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=vss}
