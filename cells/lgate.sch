v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -500 0 0 {name=p_ck lab=ck}
N -800 -500 -760 -500 {lab=ck}
C {lab_pin.sym} -760 -500 2 0 {name=l_p_ck sig_type=std_logic lab=ck}
C {ipin.sym} -800 -440 0 0 {name=p_run lab=run}
N -800 -440 -760 -440 {lab=run}
C {lab_pin.sym} -760 -440 2 0 {name=l_p_run sig_type=std_logic lab=run}
C {ipin.sym} -800 -380 0 0 {name=p_hold lab=hold}
N -800 -380 -760 -380 {lab=hold}
C {lab_pin.sym} -760 -380 2 0 {name=l_p_hold sig_type=std_logic lab=hold}
C {opin.sym} 1100 -320 0 0 {name=p_out lab=out}
N 1060 -320 1100 -320 {lab=out}
C {lab_pin.sym} 1060 -320 0 0 {name=l_p_out sig_type=std_logic lab=out}
C {iopin.sym} -800 -260 0 0 {name=p_vdd lab=vdd}
N -800 -260 -760 -260 {lab=vdd}
C {lab_pin.sym} -760 -260 2 0 {name=l_p_vdd sig_type=std_logic lab=vdd}
C {iopin.sym} -800 -200 0 0 {name=p_vss lab=vss}
N -800 -200 -760 -200 {lab=vss}
C {lab_pin.sym} -760 -200 2 0 {name=l_p_vss sig_type=std_logic lab=vss}
T {out follows ck while run is high and is held high while hold is high. Both enter through} -800 -800 0 0 0.3 0.3 {}
T {latches that are open only while ck is low, so out changes only while ck is low and never} -800 -760 0 0 0.3 0.3 {}
T {makes a runt. With run low the line drains, and a rise of hold then puts one edge into it.} -800 -720 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} -350 0 0 0 {name=xrun VDD=vdd VSS=vss prefix=sg13g2_}
N -440 0 -460 0 {lab=run}
C {lab_pin.sym} -460 0 0 0 {name=l_xrun_D sig_type=std_logic lab=run}
N -440 -20 -460 -20 {lab=ck}
C {lab_pin.sym} -460 -20 0 0 {name=l_xrun_GATE_N sig_type=std_logic lab=ck}
N -440 20 -460 20 {lab=vdd}
C {lab_pin.sym} -460 20 0 0 {name=l_xrun_RESET_B sig_type=std_logic lab=vdd}
N -260 -20 -240 -20 {lab=run_q}
C {lab_pin.sym} -240 -20 2 0 {name=l_xrun_Q sig_type=std_logic lab=run_q}
T {dllrq_1: kit latch, open while ck is low; reset tied off, the controller resets run and hold} -410 -80 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} -350 200 0 0 {name=xhold VDD=vdd VSS=vss prefix=sg13g2_}
N -440 200 -460 200 {lab=hold}
C {lab_pin.sym} -460 200 0 0 {name=l_xhold_D sig_type=std_logic lab=hold}
N -440 180 -460 180 {lab=ck}
C {lab_pin.sym} -460 180 0 0 {name=l_xhold_GATE_N sig_type=std_logic lab=ck}
N -440 220 -460 220 {lab=vdd}
C {lab_pin.sym} -460 220 0 0 {name=l_xhold_RESET_B sig_type=std_logic lab=vdd}
N -260 180 -240 180 {lab=hold_q}
C {lab_pin.sym} -240 180 2 0 {name=l_xhold_Q sig_type=std_logic lab=hold_q}
T {dllrq_1: as xrun} -410 120 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_a21o_2.sym} 400 100 0 0 {name=xgate VDD=vdd VSS=vss prefix=sg13g2_}
N 320 60 300 60 {lab=ck}
C {lab_pin.sym} 300 60 0 0 {name=l_xgate_A1 sig_type=std_logic lab=ck}
N 320 100 300 100 {lab=run_q}
C {lab_pin.sym} 300 100 0 0 {name=l_xgate_A2 sig_type=std_logic lab=run_q}
N 320 140 300 140 {lab=hold_q}
C {lab_pin.sym} 300 140 0 0 {name=l_xgate_B1 sig_type=std_logic lab=hold_q}
N 480 100 500 100 {lab=out}
C {lab_pin.sym} 500 100 2 0 {name=l_xgate_X sig_type=std_logic lab=out}
T {a21o_2: (ck and run_q) or hold_q; _2 gives the line driver the receiver's edge rate} 340 20 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -150 400 0 0 {name=C1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} -150 370 1 0 {name=l_C1_c0 sig_type=std_logic lab=run_q}
C {lab_pin.sym} -150 430 3 0 {name=l_C1_c1 sig_type=std_logic lab=vss}
T {0.5 fF: wire} -90 360 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 50 400 0 0 {name=C2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 50 370 1 0 {name=l_C2_c0 sig_type=std_logic lab=hold_q}
C {lab_pin.sym} 50 430 3 0 {name=l_C2_c1 sig_type=std_logic lab=vss}
T {0.5 fF: wire} 110 360 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 650 400 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 650 370 1 0 {name=l_C3_c0 sig_type=std_logic lab=out}
C {lab_pin.sym} 650 430 3 0 {name=l_C3_c1 sig_type=std_logic lab=vss}
T {2 fF: wire to the line driver} 710 360 0 0 0.3 0.3 {}
