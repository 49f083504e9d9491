v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1300 -1600 0 0 {name=p_p1 lab=p1}
N -1300 -1600 -1260 -1600 {lab=p1}
C {lab_pin.sym} -1260 -1600 2 0 {name=l_p_p1 sig_type=std_logic lab=p1}
C {ipin.sym} -1300 -1540 0 0 {name=p_p2 lab=p2}
N -1300 -1540 -1260 -1540 {lab=p2}
C {lab_pin.sym} -1260 -1540 2 0 {name=l_p_p2 sig_type=std_logic lab=p2}
C {ipin.sym} -1300 -1480 0 0 {name=p_p3 lab=p3}
N -1300 -1480 -1260 -1480 {lab=p3}
C {lab_pin.sym} -1260 -1480 2 0 {name=l_p_p3 sig_type=std_logic lab=p3}
C {ipin.sym} -1300 -1420 0 0 {name=p_p4 lab=p4}
N -1300 -1420 -1260 -1420 {lab=p4}
C {lab_pin.sym} -1260 -1420 2 0 {name=l_p_p4 sig_type=std_logic lab=p4}
C {ipin.sym} -1300 -1360 0 0 {name=p_p5 lab=p5}
N -1300 -1360 -1260 -1360 {lab=p5}
C {lab_pin.sym} -1260 -1360 2 0 {name=l_p_p5 sig_type=std_logic lab=p5}
C {ipin.sym} -1300 -1300 0 0 {name=p_p6 lab=p6}
N -1300 -1300 -1260 -1300 {lab=p6}
C {lab_pin.sym} -1260 -1300 2 0 {name=l_p_p6 sig_type=std_logic lab=p6}
C {ipin.sym} -1300 -1240 0 0 {name=p_p7 lab=p7}
N -1300 -1240 -1260 -1240 {lab=p7}
C {lab_pin.sym} -1260 -1240 2 0 {name=l_p_p7 sig_type=std_logic lab=p7}
C {ipin.sym} -1300 -1180 0 0 {name=p_p8 lab=p8}
N -1300 -1180 -1260 -1180 {lab=p8}
C {lab_pin.sym} -1260 -1180 2 0 {name=l_p_p8 sig_type=std_logic lab=p8}
C {ipin.sym} -1300 -1120 0 0 {name=p_s0 lab=s0}
N -1300 -1120 -1260 -1120 {lab=s0}
C {lab_pin.sym} -1260 -1120 2 0 {name=l_p_s0 sig_type=std_logic lab=s0}
C {ipin.sym} -1300 -1060 0 0 {name=p_s1 lab=s1}
N -1300 -1060 -1260 -1060 {lab=s1}
C {lab_pin.sym} -1260 -1060 2 0 {name=l_p_s1 sig_type=std_logic lab=s1}
C {ipin.sym} -1300 -1000 0 0 {name=p_s2 lab=s2}
N -1300 -1000 -1260 -1000 {lab=s2}
C {lab_pin.sym} -1260 -1000 2 0 {name=l_p_s2 sig_type=std_logic lab=s2}
C {ipin.sym} -1300 -940 0 0 {name=p_s3 lab=s3}
N -1300 -940 -1260 -940 {lab=s3}
C {lab_pin.sym} -1260 -940 2 0 {name=l_p_s3 sig_type=std_logic lab=s3}
C {ipin.sym} -1300 -880 0 0 {name=p_s4 lab=s4}
N -1300 -880 -1260 -880 {lab=s4}
C {lab_pin.sym} -1260 -880 2 0 {name=l_p_s4 sig_type=std_logic lab=s4}
C {ipin.sym} -1300 -820 0 0 {name=p_s5 lab=s5}
N -1300 -820 -1260 -820 {lab=s5}
C {lab_pin.sym} -1260 -820 2 0 {name=l_p_s5 sig_type=std_logic lab=s5}
C {ipin.sym} -1300 -760 0 0 {name=p_s6 lab=s6}
N -1300 -760 -1260 -760 {lab=s6}
C {lab_pin.sym} -1260 -760 2 0 {name=l_p_s6 sig_type=std_logic lab=s6}
C {ipin.sym} -1300 -700 0 0 {name=p_s7 lab=s7}
N -1300 -700 -1260 -700 {lab=s7}
C {lab_pin.sym} -1260 -700 2 0 {name=l_p_s7 sig_type=std_logic lab=s7}
C {opin.sym} 3600 -640 0 0 {name=p_out lab=out}
N 3560 -640 3600 -640 {lab=out}
C {lab_pin.sym} 3560 -640 0 0 {name=l_p_out sig_type=std_logic lab=out}
C {iopin.sym} -1300 -580 0 0 {name=p_vdd lab=vdd}
N -1300 -580 -1260 -580 {lab=vdd}
C {lab_pin.sym} -1260 -580 2 0 {name=l_p_vdd sig_type=std_logic lab=vdd}
C {iopin.sym} -1300 -520 0 0 {name=p_vss lab=vss}
N -1300 -520 -1260 -520 {lab=vss}
C {lab_pin.sym} -1260 -520 2 0 {name=l_p_vss sig_type=std_logic lab=vss}
T {one clocked inverter per phase onto the shared node x} -700 -600 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -400 0 0 {name=Mdp0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -780 -370 -760 -370 {lab=up0}
C {lab_pin.sym} -760 -370 2 0 {name=l_Mdp0_D sig_type=std_logic lab=up0}
N -820 -400 -840 -400 {lab=p1}
C {lab_pin.sym} -840 -400 0 0 {name=l_Mdp0_G sig_type=std_logic lab=p1}
N -780 -430 -760 -430 {lab=vdd}
C {lab_pin.sym} -760 -430 2 0 {name=l_Mdp0_S sig_type=std_logic lab=vdd}
N -780 -400 -760 -400 {lab=vdd}
C {lab_pin.sym} -760 -400 2 0 {name=l_Mdp0_B sig_type=std_logic lab=vdd}
T {2u: 2:1 to the nmos, equal edges} -740 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -200 0 0 {name=Msp0 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N -780 -170 -760 -170 {lab=x}
C {lab_pin.sym} -760 -170 2 0 {name=l_Msp0_D sig_type=std_logic lab=x}
N -820 -200 -840 -200 {lab=sb0}
C {lab_pin.sym} -840 -200 0 0 {name=l_Msp0_G sig_type=std_logic lab=sb0}
N -780 -230 -760 -230 {lab=up0}
C {lab_pin.sym} -760 -230 2 0 {name=l_Msp0_S sig_type=std_logic lab=up0}
N -780 -200 -760 -200 {lab=vdd}
C {lab_pin.sym} -760 -200 2 0 {name=l_Msp0_B sig_type=std_logic lab=vdd}
T {2u ng=2: matches the data pmos, half the drain on x} -740 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 200 0 0 {name=Msn0 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -780 170 -760 170 {lab=x}
C {lab_pin.sym} -760 170 2 0 {name=l_Msn0_D sig_type=std_logic lab=x}
N -820 200 -840 200 {lab=s0}
C {lab_pin.sym} -840 200 0 0 {name=l_Msn0_G sig_type=std_logic lab=s0}
N -780 230 -760 230 {lab=dn0}
C {lab_pin.sym} -760 230 2 0 {name=l_Msn0_S sig_type=std_logic lab=dn0}
N -780 200 -760 200 {lab=vss}
C {lab_pin.sym} -760 200 2 0 {name=l_Msn0_B sig_type=std_logic lab=vss}
T {1u ng=2: matches the data nmos, half the drain on x} -740 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 400 0 0 {name=Mdn0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -780 370 -760 370 {lab=dn0}
C {lab_pin.sym} -760 370 2 0 {name=l_Mdn0_D sig_type=std_logic lab=dn0}
N -820 400 -840 400 {lab=p1}
C {lab_pin.sym} -840 400 0 0 {name=l_Mdn0_G sig_type=std_logic lab=p1}
N -780 430 -760 430 {lab=vss}
C {lab_pin.sym} -760 430 2 0 {name=l_Mdn0_S sig_type=std_logic lab=vss}
N -780 400 -760 400 {lab=vss}
C {lab_pin.sym} -760 400 2 0 {name=l_Mdn0_B sig_type=std_logic lab=vss}
T {1u: one small gate on the tap buffer} -740 360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 700 0 0 {name=Mip0 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -780 730 -760 730 {lab=sb0}
C {lab_pin.sym} -760 730 2 0 {name=l_Mip0_D sig_type=std_logic lab=sb0}
N -820 700 -840 700 {lab=s0}
C {lab_pin.sym} -840 700 0 0 {name=l_Mip0_G sig_type=std_logic lab=s0}
N -780 670 -760 670 {lab=vdd}
C {lab_pin.sym} -760 670 2 0 {name=l_Mip0_S sig_type=std_logic lab=vdd}
N -780 700 -760 700 {lab=vdd}
C {lab_pin.sym} -760 700 2 0 {name=l_Mip0_B sig_type=std_logic lab=vdd}
T {0.42u: static select inverter} -740 660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 900 0 0 {name=Min0 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -780 870 -760 870 {lab=sb0}
C {lab_pin.sym} -760 870 2 0 {name=l_Min0_D sig_type=std_logic lab=sb0}
N -820 900 -840 900 {lab=s0}
C {lab_pin.sym} -840 900 0 0 {name=l_Min0_G sig_type=std_logic lab=s0}
N -780 930 -760 930 {lab=vss}
C {lab_pin.sym} -760 930 2 0 {name=l_Min0_S sig_type=std_logic lab=vss}
N -780 900 -760 900 {lab=vss}
C {lab_pin.sym} -760 900 2 0 {name=l_Min0_B sig_type=std_logic lab=vss}
T {0.42u: static select inverter} -740 860 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -350 -400 0 0 {name=Mdp1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -330 -370 -310 -370 {lab=up1}
C {lab_pin.sym} -310 -370 2 0 {name=l_Mdp1_D sig_type=std_logic lab=up1}
N -370 -400 -390 -400 {lab=p2}
C {lab_pin.sym} -390 -400 0 0 {name=l_Mdp1_G sig_type=std_logic lab=p2}
N -330 -430 -310 -430 {lab=vdd}
C {lab_pin.sym} -310 -430 2 0 {name=l_Mdp1_S sig_type=std_logic lab=vdd}
N -330 -400 -310 -400 {lab=vdd}
C {lab_pin.sym} -310 -400 2 0 {name=l_Mdp1_B sig_type=std_logic lab=vdd}
T {2u: 2:1 to the nmos, equal edges} -290 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -350 -200 0 0 {name=Msp1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N -330 -170 -310 -170 {lab=x}
C {lab_pin.sym} -310 -170 2 0 {name=l_Msp1_D sig_type=std_logic lab=x}
N -370 -200 -390 -200 {lab=sb1}
C {lab_pin.sym} -390 -200 0 0 {name=l_Msp1_G sig_type=std_logic lab=sb1}
N -330 -230 -310 -230 {lab=up1}
C {lab_pin.sym} -310 -230 2 0 {name=l_Msp1_S sig_type=std_logic lab=up1}
N -330 -200 -310 -200 {lab=vdd}
C {lab_pin.sym} -310 -200 2 0 {name=l_Msp1_B sig_type=std_logic lab=vdd}
T {2u ng=2: matches the data pmos, half the drain on x} -290 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -350 200 0 0 {name=Msn1 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -330 170 -310 170 {lab=x}
C {lab_pin.sym} -310 170 2 0 {name=l_Msn1_D sig_type=std_logic lab=x}
N -370 200 -390 200 {lab=s1}
C {lab_pin.sym} -390 200 0 0 {name=l_Msn1_G sig_type=std_logic lab=s1}
N -330 230 -310 230 {lab=dn1}
C {lab_pin.sym} -310 230 2 0 {name=l_Msn1_S sig_type=std_logic lab=dn1}
N -330 200 -310 200 {lab=vss}
C {lab_pin.sym} -310 200 2 0 {name=l_Msn1_B sig_type=std_logic lab=vss}
T {1u ng=2: matches the data nmos, half the drain on x} -290 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -350 400 0 0 {name=Mdn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -330 370 -310 370 {lab=dn1}
C {lab_pin.sym} -310 370 2 0 {name=l_Mdn1_D sig_type=std_logic lab=dn1}
N -370 400 -390 400 {lab=p2}
C {lab_pin.sym} -390 400 0 0 {name=l_Mdn1_G sig_type=std_logic lab=p2}
N -330 430 -310 430 {lab=vss}
C {lab_pin.sym} -310 430 2 0 {name=l_Mdn1_S sig_type=std_logic lab=vss}
N -330 400 -310 400 {lab=vss}
C {lab_pin.sym} -310 400 2 0 {name=l_Mdn1_B sig_type=std_logic lab=vss}
T {1u: one small gate on the tap buffer} -290 360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -350 700 0 0 {name=Mip1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -330 730 -310 730 {lab=sb1}
C {lab_pin.sym} -310 730 2 0 {name=l_Mip1_D sig_type=std_logic lab=sb1}
N -370 700 -390 700 {lab=s1}
C {lab_pin.sym} -390 700 0 0 {name=l_Mip1_G sig_type=std_logic lab=s1}
N -330 670 -310 670 {lab=vdd}
C {lab_pin.sym} -310 670 2 0 {name=l_Mip1_S sig_type=std_logic lab=vdd}
N -330 700 -310 700 {lab=vdd}
C {lab_pin.sym} -310 700 2 0 {name=l_Mip1_B sig_type=std_logic lab=vdd}
T {0.42u: static select inverter} -290 660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -350 900 0 0 {name=Min1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -330 870 -310 870 {lab=sb1}
C {lab_pin.sym} -310 870 2 0 {name=l_Min1_D sig_type=std_logic lab=sb1}
N -370 900 -390 900 {lab=s1}
C {lab_pin.sym} -390 900 0 0 {name=l_Min1_G sig_type=std_logic lab=s1}
N -330 930 -310 930 {lab=vss}
C {lab_pin.sym} -310 930 2 0 {name=l_Min1_S sig_type=std_logic lab=vss}
N -330 900 -310 900 {lab=vss}
C {lab_pin.sym} -310 900 2 0 {name=l_Min1_B sig_type=std_logic lab=vss}
T {0.42u: static select inverter} -290 860 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -400 0 0 {name=Mdp2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 -370 140 -370 {lab=up2}
C {lab_pin.sym} 140 -370 2 0 {name=l_Mdp2_D sig_type=std_logic lab=up2}
N 80 -400 60 -400 {lab=p3}
C {lab_pin.sym} 60 -400 0 0 {name=l_Mdp2_G sig_type=std_logic lab=p3}
N 120 -430 140 -430 {lab=vdd}
C {lab_pin.sym} 140 -430 2 0 {name=l_Mdp2_S sig_type=std_logic lab=vdd}
N 120 -400 140 -400 {lab=vdd}
C {lab_pin.sym} 140 -400 2 0 {name=l_Mdp2_B sig_type=std_logic lab=vdd}
T {2u: 2:1 to the nmos, equal edges} 160 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=Msp2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 -170 140 -170 {lab=x}
C {lab_pin.sym} 140 -170 2 0 {name=l_Msp2_D sig_type=std_logic lab=x}
N 80 -200 60 -200 {lab=sb2}
C {lab_pin.sym} 60 -200 0 0 {name=l_Msp2_G sig_type=std_logic lab=sb2}
N 120 -230 140 -230 {lab=up2}
C {lab_pin.sym} 140 -230 2 0 {name=l_Msp2_S sig_type=std_logic lab=up2}
N 120 -200 140 -200 {lab=vdd}
C {lab_pin.sym} 140 -200 2 0 {name=l_Msp2_B sig_type=std_logic lab=vdd}
T {2u ng=2: matches the data pmos, half the drain on x} 160 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=Msn2 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 170 140 170 {lab=x}
C {lab_pin.sym} 140 170 2 0 {name=l_Msn2_D sig_type=std_logic lab=x}
N 80 200 60 200 {lab=s2}
C {lab_pin.sym} 60 200 0 0 {name=l_Msn2_G sig_type=std_logic lab=s2}
N 120 230 140 230 {lab=dn2}
C {lab_pin.sym} 140 230 2 0 {name=l_Msn2_S sig_type=std_logic lab=dn2}
N 120 200 140 200 {lab=vss}
C {lab_pin.sym} 140 200 2 0 {name=l_Msn2_B sig_type=std_logic lab=vss}
T {1u ng=2: matches the data nmos, half the drain on x} 160 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=Mdn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 370 140 370 {lab=dn2}
C {lab_pin.sym} 140 370 2 0 {name=l_Mdn2_D sig_type=std_logic lab=dn2}
N 80 400 60 400 {lab=p3}
C {lab_pin.sym} 60 400 0 0 {name=l_Mdn2_G sig_type=std_logic lab=p3}
N 120 430 140 430 {lab=vss}
C {lab_pin.sym} 140 430 2 0 {name=l_Mdn2_S sig_type=std_logic lab=vss}
N 120 400 140 400 {lab=vss}
C {lab_pin.sym} 140 400 2 0 {name=l_Mdn2_B sig_type=std_logic lab=vss}
T {1u: one small gate on the tap buffer} 160 360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 700 0 0 {name=Mip2 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 730 140 730 {lab=sb2}
C {lab_pin.sym} 140 730 2 0 {name=l_Mip2_D sig_type=std_logic lab=sb2}
N 80 700 60 700 {lab=s2}
C {lab_pin.sym} 60 700 0 0 {name=l_Mip2_G sig_type=std_logic lab=s2}
N 120 670 140 670 {lab=vdd}
C {lab_pin.sym} 140 670 2 0 {name=l_Mip2_S sig_type=std_logic lab=vdd}
N 120 700 140 700 {lab=vdd}
C {lab_pin.sym} 140 700 2 0 {name=l_Mip2_B sig_type=std_logic lab=vdd}
T {0.42u: static select inverter} 160 660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 900 0 0 {name=Min2 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 870 140 870 {lab=sb2}
C {lab_pin.sym} 140 870 2 0 {name=l_Min2_D sig_type=std_logic lab=sb2}
N 80 900 60 900 {lab=s2}
C {lab_pin.sym} 60 900 0 0 {name=l_Min2_G sig_type=std_logic lab=s2}
N 120 930 140 930 {lab=vss}
C {lab_pin.sym} 140 930 2 0 {name=l_Min2_S sig_type=std_logic lab=vss}
N 120 900 140 900 {lab=vss}
C {lab_pin.sym} 140 900 2 0 {name=l_Min2_B sig_type=std_logic lab=vss}
T {0.42u: static select inverter} 160 860 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -400 0 0 {name=Mdp3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 570 -370 590 -370 {lab=up3}
C {lab_pin.sym} 590 -370 2 0 {name=l_Mdp3_D sig_type=std_logic lab=up3}
N 530 -400 510 -400 {lab=p4}
C {lab_pin.sym} 510 -400 0 0 {name=l_Mdp3_G sig_type=std_logic lab=p4}
N 570 -430 590 -430 {lab=vdd}
C {lab_pin.sym} 590 -430 2 0 {name=l_Mdp3_S sig_type=std_logic lab=vdd}
N 570 -400 590 -400 {lab=vdd}
C {lab_pin.sym} 590 -400 2 0 {name=l_Mdp3_B sig_type=std_logic lab=vdd}
T {2u: 2:1 to the nmos, equal edges} 610 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -200 0 0 {name=Msp3 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 570 -170 590 -170 {lab=x}
C {lab_pin.sym} 590 -170 2 0 {name=l_Msp3_D sig_type=std_logic lab=x}
N 530 -200 510 -200 {lab=sb3}
C {lab_pin.sym} 510 -200 0 0 {name=l_Msp3_G sig_type=std_logic lab=sb3}
N 570 -230 590 -230 {lab=up3}
C {lab_pin.sym} 590 -230 2 0 {name=l_Msp3_S sig_type=std_logic lab=up3}
N 570 -200 590 -200 {lab=vdd}
C {lab_pin.sym} 590 -200 2 0 {name=l_Msp3_B sig_type=std_logic lab=vdd}
T {2u ng=2: matches the data pmos, half the drain on x} 610 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 200 0 0 {name=Msn3 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 570 170 590 170 {lab=x}
C {lab_pin.sym} 590 170 2 0 {name=l_Msn3_D sig_type=std_logic lab=x}
N 530 200 510 200 {lab=s3}
C {lab_pin.sym} 510 200 0 0 {name=l_Msn3_G sig_type=std_logic lab=s3}
N 570 230 590 230 {lab=dn3}
C {lab_pin.sym} 590 230 2 0 {name=l_Msn3_S sig_type=std_logic lab=dn3}
N 570 200 590 200 {lab=vss}
C {lab_pin.sym} 590 200 2 0 {name=l_Msn3_B sig_type=std_logic lab=vss}
T {1u ng=2: matches the data nmos, half the drain on x} 610 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 400 0 0 {name=Mdn3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 570 370 590 370 {lab=dn3}
C {lab_pin.sym} 590 370 2 0 {name=l_Mdn3_D sig_type=std_logic lab=dn3}
N 530 400 510 400 {lab=p4}
C {lab_pin.sym} 510 400 0 0 {name=l_Mdn3_G sig_type=std_logic lab=p4}
N 570 430 590 430 {lab=vss}
C {lab_pin.sym} 590 430 2 0 {name=l_Mdn3_S sig_type=std_logic lab=vss}
N 570 400 590 400 {lab=vss}
C {lab_pin.sym} 590 400 2 0 {name=l_Mdn3_B sig_type=std_logic lab=vss}
T {1u: one small gate on the tap buffer} 610 360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 700 0 0 {name=Mip3 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 570 730 590 730 {lab=sb3}
C {lab_pin.sym} 590 730 2 0 {name=l_Mip3_D sig_type=std_logic lab=sb3}
N 530 700 510 700 {lab=s3}
C {lab_pin.sym} 510 700 0 0 {name=l_Mip3_G sig_type=std_logic lab=s3}
N 570 670 590 670 {lab=vdd}
C {lab_pin.sym} 590 670 2 0 {name=l_Mip3_S sig_type=std_logic lab=vdd}
N 570 700 590 700 {lab=vdd}
C {lab_pin.sym} 590 700 2 0 {name=l_Mip3_B sig_type=std_logic lab=vdd}
T {0.42u: static select inverter} 610 660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 900 0 0 {name=Min3 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 570 870 590 870 {lab=sb3}
C {lab_pin.sym} 590 870 2 0 {name=l_Min3_D sig_type=std_logic lab=sb3}
N 530 900 510 900 {lab=s3}
C {lab_pin.sym} 510 900 0 0 {name=l_Min3_G sig_type=std_logic lab=s3}
N 570 930 590 930 {lab=vss}
C {lab_pin.sym} 590 930 2 0 {name=l_Min3_S sig_type=std_logic lab=vss}
N 570 900 590 900 {lab=vss}
C {lab_pin.sym} 590 900 2 0 {name=l_Min3_B sig_type=std_logic lab=vss}
T {0.42u: static select inverter} 610 860 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=Mdp4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1020 -370 1040 -370 {lab=up4}
C {lab_pin.sym} 1040 -370 2 0 {name=l_Mdp4_D sig_type=std_logic lab=up4}
N 980 -400 960 -400 {lab=p5}
C {lab_pin.sym} 960 -400 0 0 {name=l_Mdp4_G sig_type=std_logic lab=p5}
N 1020 -430 1040 -430 {lab=vdd}
C {lab_pin.sym} 1040 -430 2 0 {name=l_Mdp4_S sig_type=std_logic lab=vdd}
N 1020 -400 1040 -400 {lab=vdd}
C {lab_pin.sym} 1040 -400 2 0 {name=l_Mdp4_B sig_type=std_logic lab=vdd}
T {2u: 2:1 to the nmos, equal edges} 1060 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=Msp4 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1020 -170 1040 -170 {lab=x}
C {lab_pin.sym} 1040 -170 2 0 {name=l_Msp4_D sig_type=std_logic lab=x}
N 980 -200 960 -200 {lab=sb4}
C {lab_pin.sym} 960 -200 0 0 {name=l_Msp4_G sig_type=std_logic lab=sb4}
N 1020 -230 1040 -230 {lab=up4}
C {lab_pin.sym} 1040 -230 2 0 {name=l_Msp4_S sig_type=std_logic lab=up4}
N 1020 -200 1040 -200 {lab=vdd}
C {lab_pin.sym} 1040 -200 2 0 {name=l_Msp4_B sig_type=std_logic lab=vdd}
T {2u ng=2: matches the data pmos, half the drain on x} 1060 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=Msn4 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 170 1040 170 {lab=x}
C {lab_pin.sym} 1040 170 2 0 {name=l_Msn4_D sig_type=std_logic lab=x}
N 980 200 960 200 {lab=s4}
C {lab_pin.sym} 960 200 0 0 {name=l_Msn4_G sig_type=std_logic lab=s4}
N 1020 230 1040 230 {lab=dn4}
C {lab_pin.sym} 1040 230 2 0 {name=l_Msn4_S sig_type=std_logic lab=dn4}
N 1020 200 1040 200 {lab=vss}
C {lab_pin.sym} 1040 200 2 0 {name=l_Msn4_B sig_type=std_logic lab=vss}
T {1u ng=2: matches the data nmos, half the drain on x} 1060 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=Mdn4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 370 1040 370 {lab=dn4}
C {lab_pin.sym} 1040 370 2 0 {name=l_Mdn4_D sig_type=std_logic lab=dn4}
N 980 400 960 400 {lab=p5}
C {lab_pin.sym} 960 400 0 0 {name=l_Mdn4_G sig_type=std_logic lab=p5}
N 1020 430 1040 430 {lab=vss}
C {lab_pin.sym} 1040 430 2 0 {name=l_Mdn4_S sig_type=std_logic lab=vss}
N 1020 400 1040 400 {lab=vss}
C {lab_pin.sym} 1040 400 2 0 {name=l_Mdn4_B sig_type=std_logic lab=vss}
T {1u: one small gate on the tap buffer} 1060 360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 700 0 0 {name=Mip4 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1020 730 1040 730 {lab=sb4}
C {lab_pin.sym} 1040 730 2 0 {name=l_Mip4_D sig_type=std_logic lab=sb4}
N 980 700 960 700 {lab=s4}
C {lab_pin.sym} 960 700 0 0 {name=l_Mip4_G sig_type=std_logic lab=s4}
N 1020 670 1040 670 {lab=vdd}
C {lab_pin.sym} 1040 670 2 0 {name=l_Mip4_S sig_type=std_logic lab=vdd}
N 1020 700 1040 700 {lab=vdd}
C {lab_pin.sym} 1040 700 2 0 {name=l_Mip4_B sig_type=std_logic lab=vdd}
T {0.42u: static select inverter} 1060 660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=Min4 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 870 1040 870 {lab=sb4}
C {lab_pin.sym} 1040 870 2 0 {name=l_Min4_D sig_type=std_logic lab=sb4}
N 980 900 960 900 {lab=s4}
C {lab_pin.sym} 960 900 0 0 {name=l_Min4_G sig_type=std_logic lab=s4}
N 1020 930 1040 930 {lab=vss}
C {lab_pin.sym} 1040 930 2 0 {name=l_Min4_S sig_type=std_logic lab=vss}
N 1020 900 1040 900 {lab=vss}
C {lab_pin.sym} 1040 900 2 0 {name=l_Min4_B sig_type=std_logic lab=vss}
T {0.42u: static select inverter} 1060 860 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 -400 0 0 {name=Mdp5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1470 -370 1490 -370 {lab=up5}
C {lab_pin.sym} 1490 -370 2 0 {name=l_Mdp5_D sig_type=std_logic lab=up5}
N 1430 -400 1410 -400 {lab=p6}
C {lab_pin.sym} 1410 -400 0 0 {name=l_Mdp5_G sig_type=std_logic lab=p6}
N 1470 -430 1490 -430 {lab=vdd}
C {lab_pin.sym} 1490 -430 2 0 {name=l_Mdp5_S sig_type=std_logic lab=vdd}
N 1470 -400 1490 -400 {lab=vdd}
C {lab_pin.sym} 1490 -400 2 0 {name=l_Mdp5_B sig_type=std_logic lab=vdd}
T {2u: 2:1 to the nmos, equal edges} 1510 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 -200 0 0 {name=Msp5 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1470 -170 1490 -170 {lab=x}
C {lab_pin.sym} 1490 -170 2 0 {name=l_Msp5_D sig_type=std_logic lab=x}
N 1430 -200 1410 -200 {lab=sb5}
C {lab_pin.sym} 1410 -200 0 0 {name=l_Msp5_G sig_type=std_logic lab=sb5}
N 1470 -230 1490 -230 {lab=up5}
C {lab_pin.sym} 1490 -230 2 0 {name=l_Msp5_S sig_type=std_logic lab=up5}
N 1470 -200 1490 -200 {lab=vdd}
C {lab_pin.sym} 1490 -200 2 0 {name=l_Msp5_B sig_type=std_logic lab=vdd}
T {2u ng=2: matches the data pmos, half the drain on x} 1510 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 200 0 0 {name=Msn5 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1470 170 1490 170 {lab=x}
C {lab_pin.sym} 1490 170 2 0 {name=l_Msn5_D sig_type=std_logic lab=x}
N 1430 200 1410 200 {lab=s5}
C {lab_pin.sym} 1410 200 0 0 {name=l_Msn5_G sig_type=std_logic lab=s5}
N 1470 230 1490 230 {lab=dn5}
C {lab_pin.sym} 1490 230 2 0 {name=l_Msn5_S sig_type=std_logic lab=dn5}
N 1470 200 1490 200 {lab=vss}
C {lab_pin.sym} 1490 200 2 0 {name=l_Msn5_B sig_type=std_logic lab=vss}
T {1u ng=2: matches the data nmos, half the drain on x} 1510 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 400 0 0 {name=Mdn5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1470 370 1490 370 {lab=dn5}
C {lab_pin.sym} 1490 370 2 0 {name=l_Mdn5_D sig_type=std_logic lab=dn5}
N 1430 400 1410 400 {lab=p6}
C {lab_pin.sym} 1410 400 0 0 {name=l_Mdn5_G sig_type=std_logic lab=p6}
N 1470 430 1490 430 {lab=vss}
C {lab_pin.sym} 1490 430 2 0 {name=l_Mdn5_S sig_type=std_logic lab=vss}
N 1470 400 1490 400 {lab=vss}
C {lab_pin.sym} 1490 400 2 0 {name=l_Mdn5_B sig_type=std_logic lab=vss}
T {1u: one small gate on the tap buffer} 1510 360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 700 0 0 {name=Mip5 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1470 730 1490 730 {lab=sb5}
C {lab_pin.sym} 1490 730 2 0 {name=l_Mip5_D sig_type=std_logic lab=sb5}
N 1430 700 1410 700 {lab=s5}
C {lab_pin.sym} 1410 700 0 0 {name=l_Mip5_G sig_type=std_logic lab=s5}
N 1470 670 1490 670 {lab=vdd}
C {lab_pin.sym} 1490 670 2 0 {name=l_Mip5_S sig_type=std_logic lab=vdd}
N 1470 700 1490 700 {lab=vdd}
C {lab_pin.sym} 1490 700 2 0 {name=l_Mip5_B sig_type=std_logic lab=vdd}
T {0.42u: static select inverter} 1510 660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 900 0 0 {name=Min5 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1470 870 1490 870 {lab=sb5}
C {lab_pin.sym} 1490 870 2 0 {name=l_Min5_D sig_type=std_logic lab=sb5}
N 1430 900 1410 900 {lab=s5}
C {lab_pin.sym} 1410 900 0 0 {name=l_Min5_G sig_type=std_logic lab=s5}
N 1470 930 1490 930 {lab=vss}
C {lab_pin.sym} 1490 930 2 0 {name=l_Min5_S sig_type=std_logic lab=vss}
N 1470 900 1490 900 {lab=vss}
C {lab_pin.sym} 1490 900 2 0 {name=l_Min5_B sig_type=std_logic lab=vss}
T {0.42u: static select inverter} 1510 860 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -400 0 0 {name=Mdp6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1920 -370 1940 -370 {lab=up6}
C {lab_pin.sym} 1940 -370 2 0 {name=l_Mdp6_D sig_type=std_logic lab=up6}
N 1880 -400 1860 -400 {lab=p7}
C {lab_pin.sym} 1860 -400 0 0 {name=l_Mdp6_G sig_type=std_logic lab=p7}
N 1920 -430 1940 -430 {lab=vdd}
C {lab_pin.sym} 1940 -430 2 0 {name=l_Mdp6_S sig_type=std_logic lab=vdd}
N 1920 -400 1940 -400 {lab=vdd}
C {lab_pin.sym} 1940 -400 2 0 {name=l_Mdp6_B sig_type=std_logic lab=vdd}
T {2u: 2:1 to the nmos, equal edges} 1960 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -200 0 0 {name=Msp6 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1920 -170 1940 -170 {lab=x}
C {lab_pin.sym} 1940 -170 2 0 {name=l_Msp6_D sig_type=std_logic lab=x}
N 1880 -200 1860 -200 {lab=sb6}
C {lab_pin.sym} 1860 -200 0 0 {name=l_Msp6_G sig_type=std_logic lab=sb6}
N 1920 -230 1940 -230 {lab=up6}
C {lab_pin.sym} 1940 -230 2 0 {name=l_Msp6_S sig_type=std_logic lab=up6}
N 1920 -200 1940 -200 {lab=vdd}
C {lab_pin.sym} 1940 -200 2 0 {name=l_Msp6_B sig_type=std_logic lab=vdd}
T {2u ng=2: matches the data pmos, half the drain on x} 1960 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 200 0 0 {name=Msn6 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1920 170 1940 170 {lab=x}
C {lab_pin.sym} 1940 170 2 0 {name=l_Msn6_D sig_type=std_logic lab=x}
N 1880 200 1860 200 {lab=s6}
C {lab_pin.sym} 1860 200 0 0 {name=l_Msn6_G sig_type=std_logic lab=s6}
N 1920 230 1940 230 {lab=dn6}
C {lab_pin.sym} 1940 230 2 0 {name=l_Msn6_S sig_type=std_logic lab=dn6}
N 1920 200 1940 200 {lab=vss}
C {lab_pin.sym} 1940 200 2 0 {name=l_Msn6_B sig_type=std_logic lab=vss}
T {1u ng=2: matches the data nmos, half the drain on x} 1960 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 400 0 0 {name=Mdn6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1920 370 1940 370 {lab=dn6}
C {lab_pin.sym} 1940 370 2 0 {name=l_Mdn6_D sig_type=std_logic lab=dn6}
N 1880 400 1860 400 {lab=p7}
C {lab_pin.sym} 1860 400 0 0 {name=l_Mdn6_G sig_type=std_logic lab=p7}
N 1920 430 1940 430 {lab=vss}
C {lab_pin.sym} 1940 430 2 0 {name=l_Mdn6_S sig_type=std_logic lab=vss}
N 1920 400 1940 400 {lab=vss}
C {lab_pin.sym} 1940 400 2 0 {name=l_Mdn6_B sig_type=std_logic lab=vss}
T {1u: one small gate on the tap buffer} 1960 360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 700 0 0 {name=Mip6 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1920 730 1940 730 {lab=sb6}
C {lab_pin.sym} 1940 730 2 0 {name=l_Mip6_D sig_type=std_logic lab=sb6}
N 1880 700 1860 700 {lab=s6}
C {lab_pin.sym} 1860 700 0 0 {name=l_Mip6_G sig_type=std_logic lab=s6}
N 1920 670 1940 670 {lab=vdd}
C {lab_pin.sym} 1940 670 2 0 {name=l_Mip6_S sig_type=std_logic lab=vdd}
N 1920 700 1940 700 {lab=vdd}
C {lab_pin.sym} 1940 700 2 0 {name=l_Mip6_B sig_type=std_logic lab=vdd}
T {0.42u: static select inverter} 1960 660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 900 0 0 {name=Min6 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1920 870 1940 870 {lab=sb6}
C {lab_pin.sym} 1940 870 2 0 {name=l_Min6_D sig_type=std_logic lab=sb6}
N 1880 900 1860 900 {lab=s6}
C {lab_pin.sym} 1860 900 0 0 {name=l_Min6_G sig_type=std_logic lab=s6}
N 1920 930 1940 930 {lab=vss}
C {lab_pin.sym} 1940 930 2 0 {name=l_Min6_S sig_type=std_logic lab=vss}
N 1920 900 1940 900 {lab=vss}
C {lab_pin.sym} 1940 900 2 0 {name=l_Min6_B sig_type=std_logic lab=vss}
T {0.42u: static select inverter} 1960 860 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 -400 0 0 {name=Mdp7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2370 -370 2390 -370 {lab=up7}
C {lab_pin.sym} 2390 -370 2 0 {name=l_Mdp7_D sig_type=std_logic lab=up7}
N 2330 -400 2310 -400 {lab=p8}
C {lab_pin.sym} 2310 -400 0 0 {name=l_Mdp7_G sig_type=std_logic lab=p8}
N 2370 -430 2390 -430 {lab=vdd}
C {lab_pin.sym} 2390 -430 2 0 {name=l_Mdp7_S sig_type=std_logic lab=vdd}
N 2370 -400 2390 -400 {lab=vdd}
C {lab_pin.sym} 2390 -400 2 0 {name=l_Mdp7_B sig_type=std_logic lab=vdd}
T {2u: 2:1 to the nmos, equal edges} 2410 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 -200 0 0 {name=Msp7 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2370 -170 2390 -170 {lab=x}
C {lab_pin.sym} 2390 -170 2 0 {name=l_Msp7_D sig_type=std_logic lab=x}
N 2330 -200 2310 -200 {lab=sb7}
C {lab_pin.sym} 2310 -200 0 0 {name=l_Msp7_G sig_type=std_logic lab=sb7}
N 2370 -230 2390 -230 {lab=up7}
C {lab_pin.sym} 2390 -230 2 0 {name=l_Msp7_S sig_type=std_logic lab=up7}
N 2370 -200 2390 -200 {lab=vdd}
C {lab_pin.sym} 2390 -200 2 0 {name=l_Msp7_B sig_type=std_logic lab=vdd}
T {2u ng=2: matches the data pmos, half the drain on x} 2410 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 200 0 0 {name=Msn7 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2370 170 2390 170 {lab=x}
C {lab_pin.sym} 2390 170 2 0 {name=l_Msn7_D sig_type=std_logic lab=x}
N 2330 200 2310 200 {lab=s7}
C {lab_pin.sym} 2310 200 0 0 {name=l_Msn7_G sig_type=std_logic lab=s7}
N 2370 230 2390 230 {lab=dn7}
C {lab_pin.sym} 2390 230 2 0 {name=l_Msn7_S sig_type=std_logic lab=dn7}
N 2370 200 2390 200 {lab=vss}
C {lab_pin.sym} 2390 200 2 0 {name=l_Msn7_B sig_type=std_logic lab=vss}
T {1u ng=2: matches the data nmos, half the drain on x} 2410 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 400 0 0 {name=Mdn7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2370 370 2390 370 {lab=dn7}
C {lab_pin.sym} 2390 370 2 0 {name=l_Mdn7_D sig_type=std_logic lab=dn7}
N 2330 400 2310 400 {lab=p8}
C {lab_pin.sym} 2310 400 0 0 {name=l_Mdn7_G sig_type=std_logic lab=p8}
N 2370 430 2390 430 {lab=vss}
C {lab_pin.sym} 2390 430 2 0 {name=l_Mdn7_S sig_type=std_logic lab=vss}
N 2370 400 2390 400 {lab=vss}
C {lab_pin.sym} 2390 400 2 0 {name=l_Mdn7_B sig_type=std_logic lab=vss}
T {1u: one small gate on the tap buffer} 2410 360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 700 0 0 {name=Mip7 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2370 730 2390 730 {lab=sb7}
C {lab_pin.sym} 2390 730 2 0 {name=l_Mip7_D sig_type=std_logic lab=sb7}
N 2330 700 2310 700 {lab=s7}
C {lab_pin.sym} 2310 700 0 0 {name=l_Mip7_G sig_type=std_logic lab=s7}
N 2370 670 2390 670 {lab=vdd}
C {lab_pin.sym} 2390 670 2 0 {name=l_Mip7_S sig_type=std_logic lab=vdd}
N 2370 700 2390 700 {lab=vdd}
C {lab_pin.sym} 2390 700 2 0 {name=l_Mip7_B sig_type=std_logic lab=vdd}
T {0.42u: static select inverter} 2410 660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 900 0 0 {name=Min7 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2370 870 2390 870 {lab=sb7}
C {lab_pin.sym} 2390 870 2 0 {name=l_Min7_D sig_type=std_logic lab=sb7}
N 2330 900 2310 900 {lab=s7}
C {lab_pin.sym} 2310 900 0 0 {name=l_Min7_G sig_type=std_logic lab=s7}
N 2370 930 2390 930 {lab=vss}
C {lab_pin.sym} 2390 930 2 0 {name=l_Min7_S sig_type=std_logic lab=vss}
N 2370 900 2390 900 {lab=vss}
C {lab_pin.sym} 2390 900 2 0 {name=l_Min7_B sig_type=std_logic lab=vss}
T {0.42u: static select inverter} 2410 860 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 3000 250 0 0 {name=Cx model=cparasitic C=2f spiceprefix=X}
N 3000 220 3000 200 {lab=x}
C {lab_pin.sym} 3000 200 1 0 {name=l_Cx_c0 sig_type=std_logic lab=x}
N 3000 280 3000 300 {lab=vss}
C {lab_pin.sym} 3000 300 3 0 {name=l_Cx_c1 sig_type=std_logic lab=vss}
T {2 fF: x runs past all eight inputs} 3060 210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -200 0 0 {name=Mop l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3220 -170 3240 -170 {lab=out}
C {lab_pin.sym} 3240 -170 2 0 {name=l_Mop_D sig_type=std_logic lab=out}
N 3180 -200 3160 -200 {lab=x}
C {lab_pin.sym} 3160 -200 0 0 {name=l_Mop_G sig_type=std_logic lab=x}
N 3220 -230 3240 -230 {lab=vdd}
C {lab_pin.sym} 3240 -230 2 0 {name=l_Mop_S sig_type=std_logic lab=vdd}
N 3220 -200 3240 -200 {lab=vdd}
C {lab_pin.sym} 3240 -200 2 0 {name=l_Mop_B sig_type=std_logic lab=vdd}
T {2u: drives one obuf input and wire} 3260 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 200 0 0 {name=Mon l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3220 170 3240 170 {lab=out}
C {lab_pin.sym} 3240 170 2 0 {name=l_Mon_D sig_type=std_logic lab=out}
N 3180 200 3160 200 {lab=x}
C {lab_pin.sym} 3160 200 0 0 {name=l_Mon_G sig_type=std_logic lab=x}
N 3220 230 3240 230 {lab=vss}
C {lab_pin.sym} 3240 230 2 0 {name=l_Mon_S sig_type=std_logic lab=vss}
N 3220 200 3240 200 {lab=vss}
C {lab_pin.sym} 3240 200 2 0 {name=l_Mon_B sig_type=std_logic lab=vss}
T {1u: drives one obuf input and wire} 3260 160 0 0 0.3 0.3 {}
T {exactly one select must be high, or x floats} 2900 -600 0 0 0.4 0.4 {}
