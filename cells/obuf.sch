v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -300 0 0 {name=p_in lab=in}
N -500 -300 -460 -300 {lab=in}
C {lab_pin.sym} -460 -300 2 0 {name=l_p_in sig_type=std_logic lab=in}
C {opin.sym} 700 -300 0 0 {name=p_out lab=out}
N 660 -300 700 -300 {lab=out}
C {lab_pin.sym} 660 -300 0 0 {name=l_p_out sig_type=std_logic lab=out}
C {iopin.sym} -500 -240 0 0 {name=p_vdd lab=vdd}
N -500 -240 -460 -240 {lab=vdd}
C {lab_pin.sym} -460 -240 2 0 {name=l_p_vdd sig_type=std_logic lab=vdd}
C {iopin.sym} -500 -180 0 0 {name=p_vss lab=vss}
N -500 -180 -460 -180 {lab=vss}
C {lab_pin.sym} -460 -180 2 0 {name=l_p_vss sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -70 40 -70 {lab=mid}
C {lab_pin.sym} 40 -70 2 0 {name=l_M1p_D sig_type=std_logic lab=mid}
N -20 -100 -40 -100 {lab=in}
C {lab_pin.sym} -40 -100 0 0 {name=l_M1p_G sig_type=std_logic lab=in}
N 20 -130 40 -130 {lab=vdd}
C {lab_pin.sym} 40 -130 2 0 {name=l_M1p_S sig_type=std_logic lab=vdd}
N 20 -100 40 -100 {lab=vdd}
C {lab_pin.sym} 40 -100 2 0 {name=l_M1p_B sig_type=std_logic lab=vdd}
T {2u: one small gate on the tap buffer} 60 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 70 40 70 {lab=mid}
C {lab_pin.sym} 40 70 2 0 {name=l_M1n_D sig_type=std_logic lab=mid}
N -20 100 -40 100 {lab=in}
C {lab_pin.sym} -40 100 0 0 {name=l_M1n_G sig_type=std_logic lab=in}
N 20 130 40 130 {lab=vss}
C {lab_pin.sym} 40 130 2 0 {name=l_M1n_S sig_type=std_logic lab=vss}
N 20 100 40 100 {lab=vss}
C {lab_pin.sym} 40 100 2 0 {name=l_M1n_B sig_type=std_logic lab=vss}
T {1u: one small gate on the tap buffer} 60 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -100 0 0 {name=M2p l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 370 -70 390 -70 {lab=out}
C {lab_pin.sym} 390 -70 2 0 {name=l_M2p_D sig_type=std_logic lab=out}
N 330 -100 310 -100 {lab=mid}
C {lab_pin.sym} 310 -100 0 0 {name=l_M2p_G sig_type=std_logic lab=mid}
N 370 -130 390 -130 {lab=vdd}
C {lab_pin.sym} 390 -130 2 0 {name=l_M2p_S sig_type=std_logic lab=vdd}
N 370 -100 390 -100 {lab=vdd}
C {lab_pin.sym} 390 -100 2 0 {name=l_M2p_B sig_type=std_logic lab=vdd}
T {10u ng=4: 50 fF under 50 ps} 410 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 100 0 0 {name=M2n l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 370 70 390 70 {lab=out}
C {lab_pin.sym} 390 70 2 0 {name=l_M2n_D sig_type=std_logic lab=out}
N 330 100 310 100 {lab=mid}
C {lab_pin.sym} 310 100 0 0 {name=l_M2n_G sig_type=std_logic lab=mid}
N 370 130 390 130 {lab=vss}
C {lab_pin.sym} 390 130 2 0 {name=l_M2n_S sig_type=std_logic lab=vss}
N 370 100 390 100 {lab=vss}
C {lab_pin.sym} 390 100 2 0 {name=l_M2n_B sig_type=std_logic lab=vss}
T {5u ng=2: 50 fF under 50 ps} 410 60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 175 300 0 0 {name=C1 model=cparasitic C=0.5f spiceprefix=X}
N 175 270 175 250 {lab=mid}
C {lab_pin.sym} 175 250 1 0 {name=l_C1_c0 sig_type=std_logic lab=mid}
N 175 330 175 350 {lab=vss}
C {lab_pin.sym} 175 350 3 0 {name=l_C1_c1 sig_type=std_logic lab=vss}
T {0.5 fF: wire between the stages} 235 260 0 0 0.3 0.3 {}
