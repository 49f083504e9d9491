v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -600 -1200 0 0 {name=p1 lab=x}
C {devices/opin.sym} -600 -1160 0 0 {name=p2 lab=early}
C {devices/ipin.sym} -600 -1120 0 0 {name=p3 lab=a}
C {devices/iopin.sym} -600 -1080 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -600 -1040 0 0 {name=p5 lab=vss}
T {Tap buffer: the kit buf_2's input stage, then three tapered stages of repeated devices} -600 -1400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=MP0
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l_MP0_d sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l_MP0_g sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l_MP0_s sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l_MP0_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -700 0 0 {name=MN0
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -730 0 1 {name=l_MN0_d sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l_MN0_g sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 320 -670 0 1 {name=l_MN0_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -700 0 1 {name=l_MN0_b sig_type=std_logic lab=vss}
T {1u as in the kit buf_2, balanced for the taps' duty cycle} 40 -780 0 0 0.2 0.2 {}
T {0.64u as in the kit buf_2, so the stage output keeps its load} 340 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -700 0 0 {name=MP1a
l=0.13u
w=0.56u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -730 0 1 {name=l_MP1a_d sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l_MP1a_g sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 820 -670 0 1 {name=l_MP1a_s sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 820 -700 0 1 {name=l_MP1a_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -500 0 0 {name=MP1b
l=0.13u
w=0.56u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -530 0 1 {name=l_MP1b_d sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l_MP1b_g sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 820 -470 0 1 {name=l_MP1b_s sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 820 -500 0 1 {name=l_MP1b_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MP1c
l=0.13u
w=0.56u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l_MP1c_d sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l_MP1c_g sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l_MP1c_s sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l_MP1c_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MP1d
l=0.13u
w=0.56u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l_MP1d_d sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l_MP1d_g sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l_MP1d_s sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l_MP1d_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -700 0 0 {name=MN1a
l=0.13u
w=0.37u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -730 0 1 {name=l_MN1a_d sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 1080 -700 0 0 {name=l_MN1a_g sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 1120 -670 0 1 {name=l_MN1a_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -700 0 1 {name=l_MN1a_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -500 0 0 {name=MN1b
l=0.13u
w=0.37u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -530 0 1 {name=l_MN1b_d sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 1080 -500 0 0 {name=l_MN1b_g sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 1120 -470 0 1 {name=l_MN1b_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -500 0 1 {name=l_MN1b_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -300 0 0 {name=MN1c
l=0.13u
w=0.37u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l_MN1c_d sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l_MN1c_g sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l_MN1c_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l_MN1c_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -100 0 0 {name=MN1d
l=0.13u
w=0.37u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l_MN1d_d sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l_MN1d_g sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 1120 -70 0 1 {name=l_MN1d_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l_MN1d_b sig_type=std_logic lab=vss}
T {4 x 0.56u: the input stage sees buf_2's own load} 840 -780 0 0 0.2 0.2 {}
T {4 x 0.37u, same ratio as the kit inverters} 1140 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -700 0 0 {name=MP2a
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -730 0 1 {name=l_MP2a_d sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -700 0 0 {name=l_MP2a_g sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 1620 -670 0 1 {name=l_MP2a_s sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1620 -700 0 1 {name=l_MP2a_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -500 0 0 {name=MP2b
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -530 0 1 {name=l_MP2b_d sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -500 0 0 {name=l_MP2b_g sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 1620 -470 0 1 {name=l_MP2b_s sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1620 -500 0 1 {name=l_MP2b_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=MP2c
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l_MP2c_d sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l_MP2c_g sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l_MP2c_s sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l_MP2c_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=MP2d
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l_MP2d_d sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l_MP2d_g sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l_MP2d_s sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l_MP2d_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -700 0 0 {name=MN2a
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -730 0 1 {name=l_MN2a_d sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1880 -700 0 0 {name=l_MN2a_g sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 1920 -670 0 1 {name=l_MN2a_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 -700 0 1 {name=l_MN2a_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -500 0 0 {name=MN2b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -530 0 1 {name=l_MN2b_d sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1880 -500 0 0 {name=l_MN2b_g sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 1920 -470 0 1 {name=l_MN2b_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 -500 0 1 {name=l_MN2b_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -300 0 0 {name=MN2c
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -330 0 1 {name=l_MN2c_d sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1880 -300 0 0 {name=l_MN2c_g sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 1920 -270 0 1 {name=l_MN2c_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 -300 0 1 {name=l_MN2c_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -100 0 0 {name=MN2d
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -130 0 1 {name=l_MN2d_d sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1880 -100 0 0 {name=l_MN2d_g sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 1920 -70 0 1 {name=l_MN2d_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 -100 0 1 {name=l_MN2d_b sig_type=std_logic lab=vss}
T {4 x 0.9u, fanout about two} 1640 -780 0 0 0.2 0.2 {}
T {4 x 0.6u} 1940 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -700 0 0 {name=MP3a
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -730 0 1 {name=l_MP3a_d sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 -700 0 0 {name=l_MP3a_g sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 2420 -670 0 1 {name=l_MP3a_s sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2420 -700 0 1 {name=l_MP3a_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -500 0 0 {name=MP3b
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -530 0 1 {name=l_MP3b_d sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 -500 0 0 {name=l_MP3b_g sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 2420 -470 0 1 {name=l_MP3b_s sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2420 -500 0 1 {name=l_MP3b_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -300 0 0 {name=MP3c
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -330 0 1 {name=l_MP3c_d sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l_MP3c_g sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 2420 -270 0 1 {name=l_MP3c_s sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2420 -300 0 1 {name=l_MP3c_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -100 0 0 {name=MP3d
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -130 0 1 {name=l_MP3d_d sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 -100 0 0 {name=l_MP3d_g sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 2420 -70 0 1 {name=l_MP3d_s sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2420 -100 0 1 {name=l_MP3d_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 100 0 0 {name=MP3e
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 70 0 1 {name=l_MP3e_d sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l_MP3e_g sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 2420 130 0 1 {name=l_MP3e_s sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2420 100 0 1 {name=l_MP3e_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 300 0 0 {name=MP3f
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l_MP3f_d sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l_MP3f_g sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l_MP3f_s sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l_MP3f_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -700 0 0 {name=MN3a
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -730 0 1 {name=l_MN3a_d sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2680 -700 0 0 {name=l_MN3a_g sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 2720 -670 0 1 {name=l_MN3a_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 -700 0 1 {name=l_MN3a_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -500 0 0 {name=MN3b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -530 0 1 {name=l_MN3b_d sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2680 -500 0 0 {name=l_MN3b_g sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 2720 -470 0 1 {name=l_MN3b_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 -500 0 1 {name=l_MN3b_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -300 0 0 {name=MN3c
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -330 0 1 {name=l_MN3c_d sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2680 -300 0 0 {name=l_MN3c_g sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 2720 -270 0 1 {name=l_MN3c_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 -300 0 1 {name=l_MN3c_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -100 0 0 {name=MN3d
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -130 0 1 {name=l_MN3d_d sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2680 -100 0 0 {name=l_MN3d_g sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 2720 -70 0 1 {name=l_MN3d_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 -100 0 1 {name=l_MN3d_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 100 0 0 {name=MN3e
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 70 0 1 {name=l_MN3e_d sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2680 100 0 0 {name=l_MN3e_g sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 2720 130 0 1 {name=l_MN3e_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 100 0 1 {name=l_MN3e_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 300 0 0 {name=MN3f
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 270 0 1 {name=l_MN3f_d sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l_MN3f_g sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 2720 330 0 1 {name=l_MN3f_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 300 0 1 {name=l_MN3f_b sig_type=std_logic lab=vss}
T {6 x 0.9u: the tap and its loads in under 60 ps at slow} 2440 -780 0 0 0.2 0.2 {}
T {6 x 0.6u} 2740 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=Cab model=cparasitic C=0.3f spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 1 {name=l_Cab_p sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 0 430 0 1 {name=l_Cab_m sig_type=std_logic lab=vss}
T {0.3 fF: wire between the stages} 40 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 400 0 0 {name=Cearly model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 1 {name=l_Cearly_p sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 800 430 0 1 {name=l_Cearly_m sig_type=std_logic lab=vss}
T {0.5 fF: wire, and on to the load pulse's gate} 840 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 400 0 0 {name=Cxb model=cparasitic C=0.3f spiceprefix=X}
C {devices/lab_pin.sym} 1600 370 0 1 {name=l_Cxb_p sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1600 430 0 1 {name=l_Cxb_m sig_type=std_logic lab=vss}
T {0.3 fF: wire between the stages} 1640 390 0 0 0.2 0.2 {}
T {Every stage after the first is repeated devices, because the kit draws one length and width spread} -600 700 0 0 0.25 0.25 {}
T {for each device. The load pulse takes early, so the tap itself carries no gate of it.} -600 740 0 0 0.25 0.25 {}
