v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -1200 0 0 {name=p1 lab=in}
C {devices/opin.sym} -600 -1160 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -600 -1120 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -600 -1080 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -600 -1040 0 0 {name=p5 lab=vss}
T {Phase output buffer into a 50 fF pin, every path device six repeated devices. The input stage} -600 -1440 0 0 0.25 0.25 {}
T {is a NAND with en_gate, which moves only while in is low, so the output opens and closes on whole pulses.} -600 -1400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=MP1a
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l_MP1a_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l_MP1a_g sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l_MP1a_d sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l_MP1a_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MP1b
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l_MP1b_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l_MP1b_g sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l_MP1b_d sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l_MP1b_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1c
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l_MP1c_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l_MP1c_g sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l_MP1c_d sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l_MP1c_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1d
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l_MP1d_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l_MP1d_g sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l_MP1d_d sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l_MP1d_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MP1e
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 70 0 1 {name=l_MP1e_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 100 0 0 {name=l_MP1e_g sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 130 0 1 {name=l_MP1e_d sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 100 0 1 {name=l_MP1e_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP1f
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 270 0 1 {name=l_MP1f_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l_MP1f_g sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 330 0 1 {name=l_MP1f_d sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 300 0 1 {name=l_MP1f_b sig_type=std_logic lab=vdd}
T {6 x 0.9u, twice the NMOS as in the output stage} 40 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -700 0 0 {name=MN1a
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -730 0 1 {name=l_MN1a_d sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l_MN1a_g sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 320 -670 0 1 {name=l_MN1a_s sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 320 -700 0 1 {name=l_MN1a_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -500 0 0 {name=MN1b
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l_MN1b_d sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l_MN1b_g sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l_MN1b_s sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l_MN1b_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MN1c
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l_MN1c_d sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l_MN1c_g sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l_MN1c_s sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l_MN1c_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=MN1d
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l_MN1d_d sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l_MN1d_g sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l_MN1d_s sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l_MN1d_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MN1e
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 70 0 1 {name=l_MN1e_d sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 280 100 0 0 {name=l_MN1e_g sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 320 130 0 1 {name=l_MN1e_s sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 320 100 0 1 {name=l_MN1e_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MN1f
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 270 0 1 {name=l_MN1f_d sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 280 300 0 0 {name=l_MN1f_g sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 320 330 0 1 {name=l_MN1f_s sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 320 300 0 1 {name=l_MN1f_b sig_type=std_logic lab=vss}
T {6 x 0.5u: fanout under two, since its NMOS times the rising edge;} 340 -840 0 0 0.2 0.2 {}
T {0.45u before the foot, widened so the pair keeps that delay} 340 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -700 0 0 {name=MFa
l=0.13u
w=3.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -730 0 1 {name=l_MFa_d sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l_MFa_g sig_type=std_logic lab=en_gate}
C {devices/lab_pin.sym} 620 -670 0 1 {name=l_MFa_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -700 0 1 {name=l_MFa_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -500 0 0 {name=MFb
l=0.13u
w=3.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l_MFb_d sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l_MFb_g sig_type=std_logic lab=en_gate}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l_MFb_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l_MFb_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MFc
l=0.13u
w=3.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l_MFc_d sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l_MFc_g sig_type=std_logic lab=en_gate}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l_MFc_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l_MFc_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MFd
l=0.13u
w=3.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l_MFd_d sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l_MFd_g sig_type=std_logic lab=en_gate}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l_MFd_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l_MFd_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MFe
l=0.13u
w=3.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 70 0 1 {name=l_MFe_d sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 580 100 0 0 {name=l_MFe_g sig_type=std_logic lab=en_gate}
C {devices/lab_pin.sym} 620 130 0 1 {name=l_MFe_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 100 0 1 {name=l_MFe_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MFf
l=0.13u
w=3.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 270 0 1 {name=l_MFf_d sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 580 300 0 0 {name=l_MFf_g sig_type=std_logic lab=en_gate}
C {devices/lab_pin.sym} 620 330 0 1 {name=l_MFf_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 300 0 1 {name=l_MFf_b sig_type=std_logic lab=vss}
T {6 x 3u: foot, on while open; wide so it adds little to MN1} 640 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -700 0 0 {name=MPhold
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -730 0 1 {name=l_MPhold_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -700 0 0 {name=l_MPhold_g sig_type=std_logic lab=en_gate}
C {devices/lab_pin.sym} 920 -670 0 1 {name=l_MPhold_d sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 920 -700 0 1 {name=l_MPhold_b sig_type=std_logic lab=vdd}
T {0.3u: holds mid high while closed and in is high} 940 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=MPfoot
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l_MPfoot_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l_MPfoot_g sig_type=std_logic lab=en_gate}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l_MPfoot_d sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l_MPfoot_b sig_type=std_logic lab=vdd}
T {0.3u: keeps foot high while closed, so mid shares no charge with it} 940 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -700 0 0 {name=MP2a
l=0.13u
w=1.7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -730 0 1 {name=l_MP2a_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -700 0 0 {name=l_MP2a_g sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1520 -670 0 1 {name=l_MP2a_d sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1520 -700 0 1 {name=l_MP2a_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -500 0 0 {name=MP2b
l=0.13u
w=1.7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -530 0 1 {name=l_MP2b_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -500 0 0 {name=l_MP2b_g sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1520 -470 0 1 {name=l_MP2b_d sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1520 -500 0 1 {name=l_MP2b_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=MP2c
l=0.13u
w=1.7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l_MP2c_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l_MP2c_g sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l_MP2c_d sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l_MP2c_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=MP2d
l=0.13u
w=1.7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l_MP2d_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l_MP2d_g sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l_MP2d_d sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=l_MP2d_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 100 0 0 {name=MP2e
l=0.13u
w=1.7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l_MP2e_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l_MP2e_g sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l_MP2e_d sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l_MP2e_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=MP2f
l=0.13u
w=1.7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l_MP2f_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l_MP2f_g sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l_MP2f_d sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l_MP2f_b sig_type=std_logic lab=vdd}
T {6 x 1.7u: 50 fF within about 50 ps at tt} 1540 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -700 0 0 {name=MN2a
l=0.13u
w=0.85u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -730 0 1 {name=l_MN2a_d sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1780 -700 0 0 {name=l_MN2a_g sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1820 -670 0 1 {name=l_MN2a_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 -700 0 1 {name=l_MN2a_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -500 0 0 {name=MN2b
l=0.13u
w=0.85u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -530 0 1 {name=l_MN2b_d sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1780 -500 0 0 {name=l_MN2b_g sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1820 -470 0 1 {name=l_MN2b_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 -500 0 1 {name=l_MN2b_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -300 0 0 {name=MN2c
l=0.13u
w=0.85u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l_MN2c_d sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l_MN2c_g sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l_MN2c_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l_MN2c_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -100 0 0 {name=MN2d
l=0.13u
w=0.85u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l_MN2d_d sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l_MN2d_g sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l_MN2d_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l_MN2d_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MN2e
l=0.13u
w=0.85u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l_MN2e_d sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l_MN2e_g sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l_MN2e_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l_MN2e_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MN2f
l=0.13u
w=0.85u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l_MN2f_d sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l_MN2f_g sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l_MN2f_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l_MN2f_b sig_type=std_logic lab=vss}
T {6 x 0.85u} 1840 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=C1 model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 1 {name=l_C1_p sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 0 430 0 1 {name=l_C1_m sig_type=std_logic lab=vss}
T {0.5 fF: wire between the stages} 40 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPclock
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 0 1 {name=l_MPclock_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l_MPclock_g sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 830 0 1 {name=l_MPclock_d sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} 20 800 0 1 {name=l_MPclock_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MNclock
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 770 0 1 {name=l_MNclock_d sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} 280 800 0 0 {name=l_MNclock_g sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 320 830 0 1 {name=l_MNclock_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 800 0 1 {name=l_MNclock_b sig_type=std_logic lab=vss}
T {0.3u and 0.15u: the least gate that clocks the three latches, 0.45u on the tap} 40 720 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 400 1100 0 0 {name=xcatch VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 310 1120 0 0 {name=l_xcatch_D sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 310 1080 0 0 {name=l_xcatch_GATE sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} 490 1080 0 1 {name=l_xcatch_Q sig_type=std_logic lab=en_caught}
T {dlhq_1: takes en while in is low} 300 1020 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 800 1100 0 0 {name=xhigh VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 710 1100 0 0 {name=l_xhigh_D sig_type=std_logic lab=en_caught}
C {devices/lab_pin.sym} 710 1080 0 0 {name=l_xhigh_GATE_N sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} 710 1120 0 0 {name=l_xhigh_RESET_B sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 890 1080 0 1 {name=l_xhigh_Q sig_type=std_logic lab=en_high}
T {dllrq_1: passes it on while in is high} 700 1020 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 1200 1100 0 0 {name=xlow VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1110 1120 0 0 {name=l_xlow_D sig_type=std_logic lab=en_high}
C {devices/lab_pin.sym} 1110 1080 0 0 {name=l_xlow_GATE sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} 1290 1080 0 1 {name=l_xlow_Q sig_type=std_logic lab=en_low}
T {dlhq_1: passes it while in is low} 1100 1020 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1600 1100 0 0 {name=xgate VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1560 1100 0 0 {name=l_xgate_A sig_type=std_logic lab=en_low}
C {devices/lab_pin.sym} 1640 1100 0 1 {name=l_xgate_X sig_type=std_logic lab=en_gate}
T {buf_2: the six foot gates within about 100 ps at slow} 1500 1040 0 0 0.2 0.2 {}
T {en may move at any instant of this phase. A change just as in rises or falls can hold the latch that closes} 0 1250 0 0 0.2 0.2 {}
T {then near its threshold, and the next latch gives it the following half period to settle, so that en_gate} 0 1280 0 0 0.2 0.2 {}
T {still moves only early in the low time. Two latches left 20 ps before the next rise at slow (obuf bench).} 0 1310 0 0 0.2 0.2 {}
