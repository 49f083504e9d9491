v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1000 -700 0 0 {name=p_pad lab=pad}
N -1000 -700 -960 -700 {lab=pad}
C {lab_pin.sym} -960 -700 2 0 {name=l_p_pad sig_type=std_logic lab=pad}
C {ipin.sym} -1000 -640 0 0 {name=p_en lab=en}
N -1000 -640 -960 -640 {lab=en}
C {lab_pin.sym} -960 -640 2 0 {name=l_p_en sig_type=std_logic lab=en}
C {opin.sym} 1700 -580 0 0 {name=p_ck lab=ck}
N 1660 -580 1700 -580 {lab=ck}
C {lab_pin.sym} 1660 -580 0 0 {name=l_p_ck sig_type=std_logic lab=ck}
C {iopin.sym} -1000 -520 0 0 {name=p_vdd lab=vdd}
N -1000 -520 -960 -520 {lab=vdd}
C {lab_pin.sym} -960 -520 2 0 {name=l_p_vdd sig_type=std_logic lab=vdd}
C {iopin.sym} -1000 -460 0 0 {name=p_vss lab=vss}
N -1000 -460 -960 -460 {lab=vss}
C {lab_pin.sym} -960 -460 2 0 {name=l_p_vss sig_type=std_logic lab=vss}
T {clock path} -650 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -150 0 0 {name=M1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -580 -120 -560 -120 {lab=padb}
C {lab_pin.sym} -560 -120 2 0 {name=l_M1p_D sig_type=std_logic lab=padb}
N -620 -150 -640 -150 {lab=pad}
C {lab_pin.sym} -640 -150 0 0 {name=l_M1p_G sig_type=std_logic lab=pad}
N -580 -180 -560 -180 {lab=vdd}
C {lab_pin.sym} -560 -180 2 0 {name=l_M1p_S sig_type=std_logic lab=vdd}
N -580 -150 -560 -150 {lab=vdd}
C {lab_pin.sym} -560 -150 2 0 {name=l_M1p_B sig_type=std_logic lab=vdd}
T {2u: 2:1 puts the trip point near vdd/2} -540 -190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 150 0 0 {name=M1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -580 120 -560 120 {lab=padb}
C {lab_pin.sym} -560 120 2 0 {name=l_M1n_D sig_type=std_logic lab=padb}
N -620 150 -640 150 {lab=pad}
C {lab_pin.sym} -640 150 0 0 {name=l_M1n_G sig_type=std_logic lab=pad}
N -580 180 -560 180 {lab=vss}
C {lab_pin.sym} -560 180 2 0 {name=l_M1n_S sig_type=std_logic lab=vss}
N -580 150 -560 150 {lab=vss}
C {lab_pin.sym} -560 150 2 0 {name=l_M1n_B sig_type=std_logic lab=vss}
T {1u: small load on the pad} -540 110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -150 0 0 {name=M2p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -280 -120 -260 -120 {lab=padbuf}
C {lab_pin.sym} -260 -120 2 0 {name=l_M2p_D sig_type=std_logic lab=padbuf}
N -320 -150 -340 -150 {lab=padb}
C {lab_pin.sym} -340 -150 0 0 {name=l_M2p_G sig_type=std_logic lab=padb}
N -280 -180 -260 -180 {lab=vdd}
C {lab_pin.sym} -260 -180 2 0 {name=l_M2p_S sig_type=std_logic lab=vdd}
N -280 -150 -260 -150 {lab=vdd}
C {lab_pin.sym} -260 -150 2 0 {name=l_M2p_B sig_type=std_logic lab=vdd}
T {2u: 2:1, equal edges} -240 -190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 150 0 0 {name=M2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -280 120 -260 120 {lab=padbuf}
C {lab_pin.sym} -260 120 2 0 {name=l_M2n_D sig_type=std_logic lab=padbuf}
N -320 150 -340 150 {lab=padb}
C {lab_pin.sym} -340 150 0 0 {name=l_M2n_G sig_type=std_logic lab=padb}
N -280 180 -260 180 {lab=vss}
C {lab_pin.sym} -260 180 2 0 {name=l_M2n_S sig_type=std_logic lab=vss}
N -280 150 -260 150 {lab=vss}
C {lab_pin.sym} -260 150 2 0 {name=l_M2n_B sig_type=std_logic lab=vss}
T {1u: drives the NAND and the flop clocks} -240 110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=M3pa l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -120 40 -120 {lab=gate}
C {lab_pin.sym} 40 -120 2 0 {name=l_M3pa_D sig_type=std_logic lab=gate}
N -20 -150 -40 -150 {lab=padbuf}
C {lab_pin.sym} -40 -150 0 0 {name=l_M3pa_G sig_type=std_logic lab=padbuf}
N 20 -180 40 -180 {lab=vdd}
C {lab_pin.sym} 40 -180 2 0 {name=l_M3pa_S sig_type=std_logic lab=vdd}
N 20 -150 40 -150 {lab=vdd}
C {lab_pin.sym} 40 -150 2 0 {name=l_M3pa_B sig_type=std_logic lab=vdd}
T {2.5u: rise matched to the stack fall for 50 % duty} 60 -190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -150 0 0 {name=M3pb l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 270 -120 290 -120 {lab=gate}
C {lab_pin.sym} 290 -120 2 0 {name=l_M3pb_D sig_type=std_logic lab=gate}
N 230 -150 210 -150 {lab=enl}
C {lab_pin.sym} 210 -150 0 0 {name=l_M3pb_G sig_type=std_logic lab=enl}
N 270 -180 290 -180 {lab=vdd}
C {lab_pin.sym} 290 -180 2 0 {name=l_M3pb_S sig_type=std_logic lab=vdd}
N 270 -150 290 -150 {lab=vdd}
C {lab_pin.sym} 290 -150 2 0 {name=l_M3pb_B sig_type=std_logic lab=vdd}
T {2.5u: same as its twin} 310 -190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M3na l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 120 40 120 {lab=gate}
C {lab_pin.sym} 40 120 2 0 {name=l_M3na_D sig_type=std_logic lab=gate}
N -20 150 -40 150 {lab=padbuf}
C {lab_pin.sym} -40 150 0 0 {name=l_M3na_G sig_type=std_logic lab=padbuf}
N 20 180 40 180 {lab=n3}
C {lab_pin.sym} 40 180 2 0 {name=l_M3na_S sig_type=std_logic lab=n3}
N 20 150 40 150 {lab=vss}
C {lab_pin.sym} 40 150 2 0 {name=l_M3na_B sig_type=std_logic lab=vss}
T {2u: two in series, fall matched to the rise} 60 110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=M3nb l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 320 40 320 {lab=n3}
C {lab_pin.sym} 40 320 2 0 {name=l_M3nb_D sig_type=std_logic lab=n3}
N -20 350 -40 350 {lab=enl}
C {lab_pin.sym} -40 350 0 0 {name=l_M3nb_G sig_type=std_logic lab=enl}
N 20 380 40 380 {lab=vss}
C {lab_pin.sym} 40 380 2 0 {name=l_M3nb_S sig_type=std_logic lab=vss}
N 20 350 40 350 {lab=vss}
C {lab_pin.sym} 40 350 2 0 {name=l_M3nb_B sig_type=std_logic lab=vss}
T {2u: two in series} 60 310 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -150 0 0 {name=M4p l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 570 -120 590 -120 {lab=ck}
C {lab_pin.sym} 590 -120 2 0 {name=l_M4p_D sig_type=std_logic lab=ck}
N 530 -150 510 -150 {lab=gate}
C {lab_pin.sym} 510 -150 0 0 {name=l_M4p_G sig_type=std_logic lab=gate}
N 570 -180 590 -180 {lab=vdd}
C {lab_pin.sym} 590 -180 2 0 {name=l_M4p_S sig_type=std_logic lab=vdd}
N 570 -150 590 -150 {lab=vdd}
C {lab_pin.sym} 590 -150 2 0 {name=l_M4p_B sig_type=std_logic lab=vdd}
T {8u ng=2: 40 fF of ck load under 60 ps} 610 -190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 150 0 0 {name=M4n l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 570 120 590 120 {lab=ck}
C {lab_pin.sym} 590 120 2 0 {name=l_M4n_D sig_type=std_logic lab=ck}
N 530 150 510 150 {lab=gate}
C {lab_pin.sym} 510 150 0 0 {name=l_M4n_G sig_type=std_logic lab=gate}
N 570 180 590 180 {lab=vss}
C {lab_pin.sym} 590 180 2 0 {name=l_M4n_S sig_type=std_logic lab=vss}
N 570 150 590 150 {lab=vss}
C {lab_pin.sym} 590 150 2 0 {name=l_M4n_B sig_type=std_logic lab=vss}
T {4u ng=2: 40 fF of ck load under 60 ps} 610 110 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -450 350 0 0 {name=C1 model=cparasitic C=0.5f spiceprefix=X}
N -450 320 -450 300 {lab=padb}
C {lab_pin.sym} -450 300 1 0 {name=l_C1_c0 sig_type=std_logic lab=padb}
N -450 380 -450 400 {lab=vss}
C {lab_pin.sym} -450 400 3 0 {name=l_C1_c1 sig_type=std_logic lab=vss}
T {0.5 fF: wire} -390 310 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -150 350 0 0 {name=C2 model=cparasitic C=0.5f spiceprefix=X}
N -150 320 -150 300 {lab=padbuf}
C {lab_pin.sym} -150 300 1 0 {name=l_C2_c0 sig_type=std_logic lab=padbuf}
N -150 380 -150 400 {lab=vss}
C {lab_pin.sym} -150 400 3 0 {name=l_C2_c1 sig_type=std_logic lab=vss}
T {0.5 fF: wire} -90 310 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 400 350 0 0 {name=C3 model=cparasitic C=0.3f spiceprefix=X}
N 400 320 400 300 {lab=gate}
C {lab_pin.sym} 400 300 1 0 {name=l_C3_c0 sig_type=std_logic lab=gate}
N 400 380 400 400 {lab=vss}
C {lab_pin.sym} 400 400 3 0 {name=l_C3_c1 sig_type=std_logic lab=vss}
T {0.3 fF: wire} 460 310 0 0 0.3 0.3 {}
T {enable flop, C2MOS: enl moves only just after pad falls} -650 500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 650 0 0 {name=Mmapd l=0.13u w=0.62u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -580 680 -560 680 {lab=mau}
C {lab_pin.sym} -560 680 2 0 {name=l_Mmapd_D sig_type=std_logic lab=mau}
N -620 650 -640 650 {lab=en}
C {lab_pin.sym} -640 650 0 0 {name=l_Mmapd_G sig_type=std_logic lab=en}
N -580 620 -560 620 {lab=vdd}
C {lab_pin.sym} -560 620 2 0 {name=l_Mmapd_S sig_type=std_logic lab=vdd}
N -580 650 -560 650 {lab=vdd}
C {lab_pin.sym} -560 650 2 0 {name=l_Mmapd_B sig_type=std_logic lab=vdd}
T {0.62u: near minimum, en is slow} -540 610 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 800 0 0 {name=Mmapc l=0.13u w=0.62u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -580 830 -560 830 {lab=m}
C {lab_pin.sym} -560 830 2 0 {name=l_Mmapc_D sig_type=std_logic lab=m}
N -620 800 -640 800 {lab=padb}
C {lab_pin.sym} -640 800 0 0 {name=l_Mmapc_G sig_type=std_logic lab=padb}
N -580 770 -560 770 {lab=mau}
C {lab_pin.sym} -560 770 2 0 {name=l_Mmapc_S sig_type=std_logic lab=mau}
N -580 800 -560 800 {lab=vdd}
C {lab_pin.sym} -560 800 2 0 {name=l_Mmapc_B sig_type=std_logic lab=vdd}
T {0.62u: near minimum} -540 760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 1100 0 0 {name=Mmanc l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -580 1070 -560 1070 {lab=m}
C {lab_pin.sym} -560 1070 2 0 {name=l_Mmanc_D sig_type=std_logic lab=m}
N -620 1100 -640 1100 {lab=padbuf}
C {lab_pin.sym} -640 1100 0 0 {name=l_Mmanc_G sig_type=std_logic lab=padbuf}
N -580 1130 -560 1130 {lab=mad}
C {lab_pin.sym} -560 1130 2 0 {name=l_Mmanc_S sig_type=std_logic lab=mad}
N -580 1100 -560 1100 {lab=vss}
C {lab_pin.sym} -560 1100 2 0 {name=l_Mmanc_B sig_type=std_logic lab=vss}
T {0.42u: near minimum} -540 1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 1250 0 0 {name=Mmand l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -580 1220 -560 1220 {lab=mad}
C {lab_pin.sym} -560 1220 2 0 {name=l_Mmand_D sig_type=std_logic lab=mad}
N -620 1250 -640 1250 {lab=en}
C {lab_pin.sym} -640 1250 0 0 {name=l_Mmand_G sig_type=std_logic lab=en}
N -580 1280 -560 1280 {lab=vss}
C {lab_pin.sym} -560 1280 2 0 {name=l_Mmand_S sig_type=std_logic lab=vss}
N -580 1250 -560 1250 {lab=vss}
C {lab_pin.sym} -560 1250 2 0 {name=l_Mmand_B sig_type=std_logic lab=vss}
T {0.42u: near minimum, en is slow} -540 1210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 800 0 0 {name=Mmip l=0.13u w=0.62u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -280 830 -260 830 {lab=mb}
C {lab_pin.sym} -260 830 2 0 {name=l_Mmip_D sig_type=std_logic lab=mb}
N -320 800 -340 800 {lab=m}
C {lab_pin.sym} -340 800 0 0 {name=l_Mmip_G sig_type=std_logic lab=m}
N -280 770 -260 770 {lab=vdd}
C {lab_pin.sym} -260 770 2 0 {name=l_Mmip_S sig_type=std_logic lab=vdd}
N -280 800 -260 800 {lab=vdd}
C {lab_pin.sym} -260 800 2 0 {name=l_Mmip_B sig_type=std_logic lab=vdd}
T {0.62u: keeper loop only} -240 760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1100 0 0 {name=Mmin l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -280 1070 -260 1070 {lab=mb}
C {lab_pin.sym} -260 1070 2 0 {name=l_Mmin_D sig_type=std_logic lab=mb}
N -320 1100 -340 1100 {lab=m}
C {lab_pin.sym} -340 1100 0 0 {name=l_Mmin_G sig_type=std_logic lab=m}
N -280 1130 -260 1130 {lab=vss}
C {lab_pin.sym} -260 1130 2 0 {name=l_Mmin_S sig_type=std_logic lab=vss}
N -280 1100 -260 1100 {lab=vss}
C {lab_pin.sym} -260 1100 2 0 {name=l_Mmin_B sig_type=std_logic lab=vss}
T {0.42u: keeper loop only} -240 1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 650 0 0 {name=Mmkpd l=0.13u w=0.62u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 680 40 680 {lab=mku}
C {lab_pin.sym} 40 680 2 0 {name=l_Mmkpd_D sig_type=std_logic lab=mku}
N -20 650 -40 650 {lab=mb}
C {lab_pin.sym} -40 650 0 0 {name=l_Mmkpd_G sig_type=std_logic lab=mb}
N 20 620 40 620 {lab=vdd}
C {lab_pin.sym} 40 620 2 0 {name=l_Mmkpd_S sig_type=std_logic lab=vdd}
N 20 650 40 650 {lab=vdd}
C {lab_pin.sym} 40 650 2 0 {name=l_Mmkpd_B sig_type=std_logic lab=vdd}
T {0.62u: near minimum, en is slow} 60 610 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=Mmkpc l=0.13u w=0.62u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 830 40 830 {lab=m}
C {lab_pin.sym} 40 830 2 0 {name=l_Mmkpc_D sig_type=std_logic lab=m}
N -20 800 -40 800 {lab=padbuf}
C {lab_pin.sym} -40 800 0 0 {name=l_Mmkpc_G sig_type=std_logic lab=padbuf}
N 20 770 40 770 {lab=mku}
C {lab_pin.sym} 40 770 2 0 {name=l_Mmkpc_S sig_type=std_logic lab=mku}
N 20 800 40 800 {lab=vdd}
C {lab_pin.sym} 40 800 2 0 {name=l_Mmkpc_B sig_type=std_logic lab=vdd}
T {0.62u: near minimum} 60 760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=Mmknc l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 1070 40 1070 {lab=m}
C {lab_pin.sym} 40 1070 2 0 {name=l_Mmknc_D sig_type=std_logic lab=m}
N -20 1100 -40 1100 {lab=padb}
C {lab_pin.sym} -40 1100 0 0 {name=l_Mmknc_G sig_type=std_logic lab=padb}
N 20 1130 40 1130 {lab=mkd}
C {lab_pin.sym} 40 1130 2 0 {name=l_Mmknc_S sig_type=std_logic lab=mkd}
N 20 1100 40 1100 {lab=vss}
C {lab_pin.sym} 40 1100 2 0 {name=l_Mmknc_B sig_type=std_logic lab=vss}
T {0.42u: near minimum} 60 1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1250 0 0 {name=Mmknd l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 1220 40 1220 {lab=mkd}
C {lab_pin.sym} 40 1220 2 0 {name=l_Mmknd_D sig_type=std_logic lab=mkd}
N -20 1250 -40 1250 {lab=mb}
C {lab_pin.sym} -40 1250 0 0 {name=l_Mmknd_G sig_type=std_logic lab=mb}
N 20 1280 40 1280 {lab=vss}
C {lab_pin.sym} 40 1280 2 0 {name=l_Mmknd_S sig_type=std_logic lab=vss}
N 20 1250 40 1250 {lab=vss}
C {lab_pin.sym} 40 1250 2 0 {name=l_Mmknd_B sig_type=std_logic lab=vss}
T {0.42u: near minimum, en is slow} 60 1210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 650 0 0 {name=Msapd l=0.13u w=0.62u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 680 340 680 {lab=sau}
C {lab_pin.sym} 340 680 2 0 {name=l_Msapd_D sig_type=std_logic lab=sau}
N 280 650 260 650 {lab=m}
C {lab_pin.sym} 260 650 0 0 {name=l_Msapd_G sig_type=std_logic lab=m}
N 320 620 340 620 {lab=vdd}
C {lab_pin.sym} 340 620 2 0 {name=l_Msapd_S sig_type=std_logic lab=vdd}
N 320 650 340 650 {lab=vdd}
C {lab_pin.sym} 340 650 2 0 {name=l_Msapd_B sig_type=std_logic lab=vdd}
T {0.62u: near minimum, en is slow} 360 610 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=Msapc l=0.13u w=0.62u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 830 340 830 {lab=s}
C {lab_pin.sym} 340 830 2 0 {name=l_Msapc_D sig_type=std_logic lab=s}
N 280 800 260 800 {lab=padbuf}
C {lab_pin.sym} 260 800 0 0 {name=l_Msapc_G sig_type=std_logic lab=padbuf}
N 320 770 340 770 {lab=sau}
C {lab_pin.sym} 340 770 2 0 {name=l_Msapc_S sig_type=std_logic lab=sau}
N 320 800 340 800 {lab=vdd}
C {lab_pin.sym} 340 800 2 0 {name=l_Msapc_B sig_type=std_logic lab=vdd}
T {0.62u: near minimum} 360 760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1100 0 0 {name=Msanc l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 1070 340 1070 {lab=s}
C {lab_pin.sym} 340 1070 2 0 {name=l_Msanc_D sig_type=std_logic lab=s}
N 280 1100 260 1100 {lab=padb}
C {lab_pin.sym} 260 1100 0 0 {name=l_Msanc_G sig_type=std_logic lab=padb}
N 320 1130 340 1130 {lab=sad}
C {lab_pin.sym} 340 1130 2 0 {name=l_Msanc_S sig_type=std_logic lab=sad}
N 320 1100 340 1100 {lab=vss}
C {lab_pin.sym} 340 1100 2 0 {name=l_Msanc_B sig_type=std_logic lab=vss}
T {0.42u: near minimum} 360 1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1250 0 0 {name=Msand l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 1220 340 1220 {lab=sad}
C {lab_pin.sym} 340 1220 2 0 {name=l_Msand_D sig_type=std_logic lab=sad}
N 280 1250 260 1250 {lab=m}
C {lab_pin.sym} 260 1250 0 0 {name=l_Msand_G sig_type=std_logic lab=m}
N 320 1280 340 1280 {lab=vss}
C {lab_pin.sym} 340 1280 2 0 {name=l_Msand_S sig_type=std_logic lab=vss}
N 320 1250 340 1250 {lab=vss}
C {lab_pin.sym} 340 1250 2 0 {name=l_Msand_B sig_type=std_logic lab=vss}
T {0.42u: near minimum, en is slow} 360 1210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=Msip l=0.13u w=0.62u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 830 640 830 {lab=sb}
C {lab_pin.sym} 640 830 2 0 {name=l_Msip_D sig_type=std_logic lab=sb}
N 580 800 560 800 {lab=s}
C {lab_pin.sym} 560 800 0 0 {name=l_Msip_G sig_type=std_logic lab=s}
N 620 770 640 770 {lab=vdd}
C {lab_pin.sym} 640 770 2 0 {name=l_Msip_S sig_type=std_logic lab=vdd}
N 620 800 640 800 {lab=vdd}
C {lab_pin.sym} 640 800 2 0 {name=l_Msip_B sig_type=std_logic lab=vdd}
T {0.62u: keeper loop only} 660 760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=Msin l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 1070 640 1070 {lab=sb}
C {lab_pin.sym} 640 1070 2 0 {name=l_Msin_D sig_type=std_logic lab=sb}
N 580 1100 560 1100 {lab=s}
C {lab_pin.sym} 560 1100 0 0 {name=l_Msin_G sig_type=std_logic lab=s}
N 620 1130 640 1130 {lab=vss}
C {lab_pin.sym} 640 1130 2 0 {name=l_Msin_S sig_type=std_logic lab=vss}
N 620 1100 640 1100 {lab=vss}
C {lab_pin.sym} 640 1100 2 0 {name=l_Msin_B sig_type=std_logic lab=vss}
T {0.42u: keeper loop only} 660 1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 650 0 0 {name=Mskpd l=0.13u w=0.62u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 680 940 680 {lab=sku}
C {lab_pin.sym} 940 680 2 0 {name=l_Mskpd_D sig_type=std_logic lab=sku}
N 880 650 860 650 {lab=sb}
C {lab_pin.sym} 860 650 0 0 {name=l_Mskpd_G sig_type=std_logic lab=sb}
N 920 620 940 620 {lab=vdd}
C {lab_pin.sym} 940 620 2 0 {name=l_Mskpd_S sig_type=std_logic lab=vdd}
N 920 650 940 650 {lab=vdd}
C {lab_pin.sym} 940 650 2 0 {name=l_Mskpd_B sig_type=std_logic lab=vdd}
T {0.62u: near minimum, en is slow} 960 610 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=Mskpc l=0.13u w=0.62u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 830 940 830 {lab=s}
C {lab_pin.sym} 940 830 2 0 {name=l_Mskpc_D sig_type=std_logic lab=s}
N 880 800 860 800 {lab=padb}
C {lab_pin.sym} 860 800 0 0 {name=l_Mskpc_G sig_type=std_logic lab=padb}
N 920 770 940 770 {lab=sku}
C {lab_pin.sym} 940 770 2 0 {name=l_Mskpc_S sig_type=std_logic lab=sku}
N 920 800 940 800 {lab=vdd}
C {lab_pin.sym} 940 800 2 0 {name=l_Mskpc_B sig_type=std_logic lab=vdd}
T {0.62u: near minimum} 960 760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1100 0 0 {name=Msknc l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 1070 940 1070 {lab=s}
C {lab_pin.sym} 940 1070 2 0 {name=l_Msknc_D sig_type=std_logic lab=s}
N 880 1100 860 1100 {lab=padbuf}
C {lab_pin.sym} 860 1100 0 0 {name=l_Msknc_G sig_type=std_logic lab=padbuf}
N 920 1130 940 1130 {lab=skd}
C {lab_pin.sym} 940 1130 2 0 {name=l_Msknc_S sig_type=std_logic lab=skd}
N 920 1100 940 1100 {lab=vss}
C {lab_pin.sym} 940 1100 2 0 {name=l_Msknc_B sig_type=std_logic lab=vss}
T {0.42u: near minimum} 960 1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1250 0 0 {name=Msknd l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 1220 940 1220 {lab=skd}
C {lab_pin.sym} 940 1220 2 0 {name=l_Msknd_D sig_type=std_logic lab=skd}
N 880 1250 860 1250 {lab=sb}
C {lab_pin.sym} 860 1250 0 0 {name=l_Msknd_G sig_type=std_logic lab=sb}
N 920 1280 940 1280 {lab=vss}
C {lab_pin.sym} 940 1280 2 0 {name=l_Msknd_S sig_type=std_logic lab=vss}
N 920 1250 940 1250 {lab=vss}
C {lab_pin.sym} 940 1250 2 0 {name=l_Msknd_B sig_type=std_logic lab=vss}
T {0.42u: near minimum, en is slow} 960 1210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=Msop l=0.13u w=0.62u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 830 1240 830 {lab=enl}
C {lab_pin.sym} 1240 830 2 0 {name=l_Msop_D sig_type=std_logic lab=enl}
N 1180 800 1160 800 {lab=sb}
C {lab_pin.sym} 1160 800 0 0 {name=l_Msop_G sig_type=std_logic lab=sb}
N 1220 770 1240 770 {lab=vdd}
C {lab_pin.sym} 1240 770 2 0 {name=l_Msop_S sig_type=std_logic lab=vdd}
N 1220 800 1240 800 {lab=vdd}
C {lab_pin.sym} 1240 800 2 0 {name=l_Msop_B sig_type=std_logic lab=vdd}
T {0.62u: one more stage after padbuf falls} 1260 760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=Mson l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 1070 1240 1070 {lab=enl}
C {lab_pin.sym} 1240 1070 2 0 {name=l_Mson_D sig_type=std_logic lab=enl}
N 1180 1100 1160 1100 {lab=sb}
C {lab_pin.sym} 1160 1100 0 0 {name=l_Mson_G sig_type=std_logic lab=sb}
N 1220 1130 1240 1130 {lab=vss}
C {lab_pin.sym} 1240 1130 2 0 {name=l_Mson_S sig_type=std_logic lab=vss}
N 1220 1100 1240 1100 {lab=vss}
C {lab_pin.sym} 1240 1100 2 0 {name=l_Mson_B sig_type=std_logic lab=vss}
T {0.42u: one more stage after padbuf falls} 1260 1060 0 0 0.3 0.3 {}
