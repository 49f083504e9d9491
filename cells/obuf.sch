v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -1200 0 0 {name=p1 lab=in}
C {devices/opin.sym} -600 -1160 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -600 -1120 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -600 -1080 0 0 {name=p4 lab=vss}
T {Phase output buffer into a 50 fF pin, every device six repeated devices} -600 -1400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=MP1a
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l_MP1a_d sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l_MP1a_g sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l_MP1a_s sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l_MP1a_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MP1b
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l_MP1b_d sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l_MP1b_g sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l_MP1b_s sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l_MP1b_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1c
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l_MP1c_d sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l_MP1c_g sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l_MP1c_s sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l_MP1c_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1d
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l_MP1d_d sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l_MP1d_g sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l_MP1d_s sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l_MP1d_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MP1e
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 70 0 1 {name=l_MP1e_d sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 100 0 0 {name=l_MP1e_g sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 130 0 1 {name=l_MP1e_s sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 100 0 1 {name=l_MP1e_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP1f
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 270 0 1 {name=l_MP1f_d sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l_MP1f_g sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 330 0 1 {name=l_MP1f_s sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 300 0 1 {name=l_MP1f_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -700 0 0 {name=MN1a
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -730 0 1 {name=l_MN1a_d sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l_MN1a_g sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 320 -670 0 1 {name=l_MN1a_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -700 0 1 {name=l_MN1a_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -500 0 0 {name=MN1b
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l_MN1b_d sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l_MN1b_g sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l_MN1b_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l_MN1b_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MN1c
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l_MN1c_d sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l_MN1c_g sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l_MN1c_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l_MN1c_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=MN1d
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l_MN1d_d sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l_MN1d_g sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l_MN1d_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l_MN1d_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MN1e
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 70 0 1 {name=l_MN1e_d sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 280 100 0 0 {name=l_MN1e_g sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 320 130 0 1 {name=l_MN1e_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 100 0 1 {name=l_MN1e_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MN1f
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 270 0 1 {name=l_MN1f_d sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 280 300 0 0 {name=l_MN1f_g sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 320 330 0 1 {name=l_MN1f_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 300 0 1 {name=l_MN1f_b sig_type=std_logic lab=vss}
T {6 x 0.9u, twice the NMOS as in the output stage} 40 -780 0 0 0.2 0.2 {}
T {6 x 0.45u: fanout under two, since its NMOS times the rising edge} 340 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -700 0 0 {name=MP2a
l=0.13u
w=1.7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -730 0 1 {name=l_MP2a_d sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l_MP2a_g sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 820 -670 0 1 {name=l_MP2a_s sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 820 -700 0 1 {name=l_MP2a_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -500 0 0 {name=MP2b
l=0.13u
w=1.7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -530 0 1 {name=l_MP2b_d sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l_MP2b_g sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 820 -470 0 1 {name=l_MP2b_s sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 820 -500 0 1 {name=l_MP2b_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MP2c
l=0.13u
w=1.7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l_MP2c_d sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l_MP2c_g sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l_MP2c_s sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l_MP2c_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MP2d
l=0.13u
w=1.7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l_MP2d_d sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l_MP2d_g sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l_MP2d_s sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l_MP2d_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=MP2e
l=0.13u
w=1.7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 70 0 1 {name=l_MP2e_d sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 100 0 0 {name=l_MP2e_g sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 820 130 0 1 {name=l_MP2e_s sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 820 100 0 1 {name=l_MP2e_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MP2f
l=0.13u
w=1.7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 270 0 1 {name=l_MP2f_d sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 300 0 0 {name=l_MP2f_g sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 820 330 0 1 {name=l_MP2f_s sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 820 300 0 1 {name=l_MP2f_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -700 0 0 {name=MN2a
l=0.13u
w=0.85u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -730 0 1 {name=l_MN2a_d sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1080 -700 0 0 {name=l_MN2a_g sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1120 -670 0 1 {name=l_MN2a_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -700 0 1 {name=l_MN2a_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -500 0 0 {name=MN2b
l=0.13u
w=0.85u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -530 0 1 {name=l_MN2b_d sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1080 -500 0 0 {name=l_MN2b_g sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1120 -470 0 1 {name=l_MN2b_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -500 0 1 {name=l_MN2b_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -300 0 0 {name=MN2c
l=0.13u
w=0.85u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l_MN2c_d sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l_MN2c_g sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l_MN2c_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l_MN2c_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -100 0 0 {name=MN2d
l=0.13u
w=0.85u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l_MN2d_d sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l_MN2d_g sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1120 -70 0 1 {name=l_MN2d_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l_MN2d_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MN2e
l=0.13u
w=0.85u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 70 0 1 {name=l_MN2e_d sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l_MN2e_g sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l_MN2e_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l_MN2e_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=MN2f
l=0.13u
w=0.85u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 270 0 1 {name=l_MN2f_d sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l_MN2f_g sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1120 330 0 1 {name=l_MN2f_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 300 0 1 {name=l_MN2f_b sig_type=std_logic lab=vss}
T {6 x 1.7u: 50 fF within about 50 ps at tt} 840 -780 0 0 0.2 0.2 {}
T {6 x 0.85u} 1140 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=C1 model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 1 {name=l_C1_p sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 0 430 0 1 {name=l_C1_m sig_type=std_logic lab=vss}
T {0.5 fF: wire between the stages} 40 390 0 0 0.2 0.2 {}
