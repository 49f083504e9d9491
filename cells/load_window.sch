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
C {ipin.sym} -800 -380 0 0 {name=p_load lab=load}
N -800 -380 -760 -380 {lab=load}
C {lab_pin.sym} -760 -380 2 0 {name=l_p_load sig_type=std_logic lab=load}
C {ipin.sym} -800 -200 0 0 {name=p_run lab=run}
N -800 -200 -760 -200 {lab=run}
C {lab_pin.sym} -760 -200 2 0 {name=l_p_run sig_type=std_logic lab=run}
C {opin.sym} 1100 -380 0 0 {name=p_en lab=en}
N 1060 -380 1100 -380 {lab=en}
C {lab_pin.sym} 1060 -380 0 0 {name=l_p_en sig_type=std_logic lab=en}
C {iopin.sym} -800 -320 0 0 {name=p_vdd lab=vdd}
N -800 -320 -760 -320 {lab=vdd}
C {lab_pin.sym} -760 -320 2 0 {name=l_p_vdd sig_type=std_logic lab=vdd}
C {iopin.sym} -800 -260 0 0 {name=p_vss lab=vss}
N -800 -260 -760 -260 {lab=vss}
C {lab_pin.sym} -760 -260 2 0 {name=l_p_vss sig_type=std_logic lab=vss}
T {The stages take a new code only while en is high. The first flop samples the controller's load} -800 -700 0 0 0.3 0.3 {}
T {toggle on the first ck edge after it moves, and en stays high for one reference cycle after} -800 -660 0 0 0.3 0.3 {}
T {it, so each stage's pulse fires once an update. The code moved with the toggle, so it has} -800 -620 0 0 0.3 0.3 {}
T {settled on its lines when en rises, whatever the phase of the update. While run is low the} -800 -580 0 0 0.3 0.3 {}
T {line is stopped and en stays high, so the single edge of a stopped move loads every stage.} -800 -540 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -350 0 0 0 {name=xsample VDD=vdd VSS=vss prefix=sg13g2_}
N -440 -20 -460 -20 {lab=ck}
C {lab_pin.sym} -460 -20 0 0 {name=l_xsample_CLK sig_type=std_logic lab=ck}
N -440 0 -460 0 {lab=load}
C {lab_pin.sym} -460 0 0 0 {name=l_xsample_D sig_type=std_logic lab=load}
N -440 20 -460 20 {lab=rst_n}
C {lab_pin.sym} -460 20 0 0 {name=l_xsample_RESET_B sig_type=std_logic lab=rst_n}
N -260 -20 -240 -20 {lab=s1}
C {lab_pin.sym} -240 -20 2 0 {name=l_xsample_Q sig_type=std_logic lab=s1}
N -260 0 -240 0 {lab=s1_n}
C {lab_pin.sym} -240 0 2 0 {name=l_xsample_Q_N sig_type=std_logic lab=s1_n}
T {dfrbp_1: kit flop} -410 -60 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 50 0 0 0 {name=xdelay1 VDD=vdd VSS=vss prefix=sg13g2_}
N -40 -20 -60 -20 {lab=ck}
C {lab_pin.sym} -60 -20 0 0 {name=l_xdelay1_CLK sig_type=std_logic lab=ck}
N -40 0 -60 0 {lab=s1}
C {lab_pin.sym} -60 0 0 0 {name=l_xdelay1_D sig_type=std_logic lab=s1}
N -40 20 -60 20 {lab=rst_n}
C {lab_pin.sym} -60 20 0 0 {name=l_xdelay1_RESET_B sig_type=std_logic lab=rst_n}
N 140 -20 160 -20 {lab=s2}
C {lab_pin.sym} 160 -20 2 0 {name=l_xdelay1_Q sig_type=std_logic lab=s2}
N 140 0 160 0 {lab=s2_n}
C {lab_pin.sym} 160 0 2 0 {name=l_xdelay1_Q_N sig_type=std_logic lab=s2_n}
T {dfrbp_1: kit flop} -10 -60 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_xnor2_1.sym} 700 0 0 0 {name=xopen VDD=vdd VSS=vss prefix=sg13g2_}
N 640 -20 620 -20 {lab=s1}
C {lab_pin.sym} 620 -20 0 0 {name=l_xopen_A sig_type=std_logic lab=s1}
N 640 20 620 20 {lab=s2}
C {lab_pin.sym} 620 20 0 0 {name=l_xopen_B sig_type=std_logic lab=s2}
N 760 0 780 0 {lab=shut}
C {lab_pin.sym} 780 0 2 0 {name=l_xopen_Y sig_type=std_logic lab=shut}
T {xnor2_1: shut low from s1's change to s2's} 640 -80 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1000 0 0 0 {name=xstopped VDD=vdd VSS=vss prefix=sg13g2_}
N 940 -20 920 -20 {lab=shut}
C {lab_pin.sym} 920 -20 0 0 {name=l_xstopped_A sig_type=std_logic lab=shut}
N 940 20 920 20 {lab=run}
C {lab_pin.sym} 920 20 0 0 {name=l_xstopped_B sig_type=std_logic lab=run}
N 1060 0 1080 0 {lab=en}
C {lab_pin.sym} 1080 0 2 0 {name=l_xstopped_Y sig_type=std_logic lab=en}
T {nand2_1: en also high while run is low; drives the enable line's buf_4} 940 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -150 200 0 0 {name=C1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} -150 170 1 0 {name=l_C1_c0 sig_type=std_logic lab=s1}
C {lab_pin.sym} -150 230 3 0 {name=l_C1_c1 sig_type=std_logic lab=vss}
T {0.5 fF: wire} -90 160 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 250 200 0 0 {name=C2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 250 170 1 0 {name=l_C2_c0 sig_type=std_logic lab=s2}
C {lab_pin.sym} 250 230 3 0 {name=l_C2_c1 sig_type=std_logic lab=vss}
T {0.5 fF: wire} 310 160 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 650 200 0 0 {name=C3 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 650 170 1 0 {name=l_C3_c0 sig_type=std_logic lab=shut}
C {lab_pin.sym} 650 230 3 0 {name=l_C3_c1 sig_type=std_logic lab=vss}
T {0.5 fF: wire} 710 160 0 0 0.3 0.3 {}
