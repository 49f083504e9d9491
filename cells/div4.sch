v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -500 0 0 {name=p_ck lab=ck}
N -800 -500 -760 -500 {lab=ck}
C {lab_pin.sym} -760 -500 2 0 {name=l_p_ck sig_type=std_logic lab=ck}
C {ipin.sym} -800 -440 0 0 {name=p_rst_n lab=rst_n}
N -800 -440 -760 -440 {lab=rst_n}
C {lab_pin.sym} -760 -440 2 0 {name=l_p_rst_n sig_type=std_logic lab=rst_n}
C {opin.sym} 1100 -380 0 0 {name=p_uclk lab=uclk}
N 1060 -380 1100 -380 {lab=uclk}
C {lab_pin.sym} 1060 -380 0 0 {name=l_p_uclk sig_type=std_logic lab=uclk}
C {iopin.sym} -800 -320 0 0 {name=p_vdd lab=vdd}
N -800 -320 -760 -320 {lab=vdd}
C {lab_pin.sym} -760 -320 2 0 {name=l_p_vdd sig_type=std_logic lab=vdd}
C {iopin.sym} -800 -260 0 0 {name=p_vss lab=vss}
N -800 -260 -760 -260 {lab=vss}
C {lab_pin.sym} -760 -260 2 0 {name=l_p_vss sig_type=std_logic lab=vss}
T {Johnson counter, uclk is q2} -400 -250 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -350 0 0 0 {name=xff1 VDD=vdd VSS=vss prefix=sg13g2_}
N -440 -20 -460 -20 {lab=ck}
C {lab_pin.sym} -460 -20 0 0 {name=l_xff1_CLK sig_type=std_logic lab=ck}
N -440 0 -460 0 {lab=q2_n}
C {lab_pin.sym} -460 0 0 0 {name=l_xff1_D sig_type=std_logic lab=q2_n}
N -440 20 -460 20 {lab=rst_n}
C {lab_pin.sym} -460 20 0 0 {name=l_xff1_RESET_B sig_type=std_logic lab=rst_n}
N -260 -20 -240 -20 {lab=q1}
C {lab_pin.sym} -240 -20 2 0 {name=l_xff1_Q sig_type=std_logic lab=q1}
N -260 0 -240 0 {lab=q1_n}
C {lab_pin.sym} -240 0 2 0 {name=l_xff1_Q_N sig_type=std_logic lab=q1_n}
T {dfrbp_1: kit flop} -290 -40 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 150 0 0 0 {name=xff2 VDD=vdd VSS=vss prefix=sg13g2_}
N 60 -20 40 -20 {lab=ck}
C {lab_pin.sym} 40 -20 0 0 {name=l_xff2_CLK sig_type=std_logic lab=ck}
N 60 0 40 0 {lab=q1}
C {lab_pin.sym} 40 0 0 0 {name=l_xff2_D sig_type=std_logic lab=q1}
N 60 20 40 20 {lab=rst_n}
C {lab_pin.sym} 40 20 0 0 {name=l_xff2_RESET_B sig_type=std_logic lab=rst_n}
N 240 -20 260 -20 {lab=q2}
C {lab_pin.sym} 260 -20 2 0 {name=l_xff2_Q sig_type=std_logic lab=q2}
N 240 0 260 0 {lab=q2_n}
C {lab_pin.sym} 260 0 2 0 {name=l_xff2_Q_N sig_type=std_logic lab=q2_n}
T {dfrbp_1: kit flop} 210 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -150 200 0 0 {name=C1 model=cparasitic C=0.5f spiceprefix=X}
N -150 170 -150 150 {lab=q1}
C {lab_pin.sym} -150 150 1 0 {name=l_C1_c0 sig_type=std_logic lab=q1}
N -150 230 -150 250 {lab=vss}
C {lab_pin.sym} -150 250 3 0 {name=l_C1_c1 sig_type=std_logic lab=vss}
T {0.5 fF: wire} -90 160 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 350 200 0 0 {name=C2 model=cparasitic C=0.5f spiceprefix=X}
N 350 170 350 150 {lab=q2_n}
C {lab_pin.sym} 350 150 1 0 {name=l_C2_c0 sig_type=std_logic lab=q2_n}
N 350 230 350 250 {lab=vss}
C {lab_pin.sym} 350 250 3 0 {name=l_C2_c1 sig_type=std_logic lab=vss}
T {0.5 fF: wire} 410 160 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 600 -20 0 0 {name=xout VDD=vdd VSS=vss prefix=sg13g2_}
N 560 -20 540 -20 {lab=q2}
C {lab_pin.sym} 540 -20 0 0 {name=l_xout_A sig_type=std_logic lab=q2}
N 640 -20 660 -20 {lab=uclk}
C {lab_pin.sym} 660 -20 2 0 {name=l_xout_X sig_type=std_logic lab=uclk}
T {buf_2: keeps the uclk load off the flop} 660 -60 0 0 0.3 0.3 {}
