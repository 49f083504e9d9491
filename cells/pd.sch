v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1700 -1400 0 0 {name=p_ref lab=ref}
N -1700 -1400 -1660 -1400 {lab=ref}
C {lab_pin.sym} -1660 -1400 2 0 {name=l_p_ref sig_type=std_logic lab=ref}
C {ipin.sym} -1700 -1340 0 0 {name=p_fb lab=fb}
N -1700 -1340 -1660 -1340 {lab=fb}
C {lab_pin.sym} -1660 -1340 2 0 {name=l_p_fb sig_type=std_logic lab=fb}
C {ipin.sym} -1700 -1280 0 0 {name=p_en lab=en}
N -1700 -1280 -1660 -1280 {lab=en}
C {lab_pin.sym} -1660 -1280 2 0 {name=l_p_en sig_type=std_logic lab=en}
C {ipin.sym} -1700 -1220 0 0 {name=p_h3 lab=h3}
N -1700 -1220 -1660 -1220 {lab=h3}
C {lab_pin.sym} -1660 -1220 2 0 {name=l_p_h3 sig_type=std_logic lab=h3}
C {ipin.sym} -1700 -1160 0 0 {name=p_h5 lab=h5}
N -1700 -1160 -1660 -1160 {lab=h5}
C {lab_pin.sym} -1660 -1160 2 0 {name=l_p_h5 sig_type=std_logic lab=h5}
C {opin.sym} 3000 -1220 0 0 {name=p_early lab=early}
N 2960 -1220 3000 -1220 {lab=early}
C {lab_pin.sym} 2960 -1220 0 0 {name=l_p_early sig_type=std_logic lab=early}
C {opin.sym} 3000 -1160 0 0 {name=p_late lab=late}
N 2960 -1160 3000 -1160 {lab=late}
C {lab_pin.sym} 2960 -1160 0 0 {name=l_p_late sig_type=std_logic lab=late}
C {opin.sym} 3000 -1100 0 0 {name=p_win lab=win}
N 2960 -1100 3000 -1100 {lab=win}
C {lab_pin.sym} 2960 -1100 0 0 {name=l_p_win sig_type=std_logic lab=win}
C {opin.sym} 3000 -1040 0 0 {name=p_line_long lab=line_long}
N 2960 -1040 3000 -1040 {lab=line_long}
C {lab_pin.sym} 2960 -1040 0 0 {name=l_p_line_long sig_type=std_logic lab=line_long}
C {opin.sym} 3000 -980 0 0 {name=p_line_short lab=line_short}
N 2960 -980 3000 -980 {lab=line_short}
C {lab_pin.sym} 2960 -980 0 0 {name=l_p_line_short sig_type=std_logic lab=line_short}
C {iopin.sym} -1700 -1040 0 0 {name=p_vdd lab=vdd}
N -1700 -1040 -1660 -1040 {lab=vdd}
C {lab_pin.sym} -1660 -1040 2 0 {name=l_p_vdd sig_type=std_logic lab=vdd}
C {iopin.sym} -1700 -980 0 0 {name=p_vss lab=vss}
N -1700 -980 -1660 -980 {lab=vss}
C {lab_pin.sym} -1660 -980 2 0 {name=l_p_vss sig_type=std_logic lab=vss}
T {input buffers and window trims} -1200 -1150 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -1100 -600 0 0 {name=xin_r VDD=vdd VSS=vss prefix=sg13g2_}
N -1140 -600 -1160 -600 {lab=ref}
C {lab_pin.sym} -1160 -600 0 0 {name=l_xin_r_A sig_type=std_logic lab=ref}
N -1060 -600 -1040 -600 {lab=r}
C {lab_pin.sym} -1040 -600 2 0 {name=l_xin_r_X sig_type=std_logic lab=r}
T {buf_1: one small load on the tap buffer} -1040 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -950 -450 0 0 {name=cw_r model=cparasitic C=1f spiceprefix=X}
N -950 -480 -950 -500 {lab=r}
C {lab_pin.sym} -950 -500 1 0 {name=l_cw_r_c0 sig_type=std_logic lab=r}
N -950 -420 -950 -400 {lab=vss}
C {lab_pin.sym} -950 -400 3 0 {name=l_cw_r_c1 sig_type=std_logic lab=vss}
T {1 fF: wire to the trims} -890 -490 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -700 -850 0 0 {name=xlong1_r VDD=vdd VSS=vss prefix=sg13g2_}
N -740 -850 -760 -850 {lab=r}
C {lab_pin.sym} -760 -850 0 0 {name=l_xlong1_r_A sig_type=std_logic lab=r}
N -660 -850 -640 -850 {lab=r_la}
C {lab_pin.sym} -640 -850 2 0 {name=l_xlong1_r_Y sig_type=std_logic lab=r_la}
T {inv_1: drives the RC} -640 -890 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -450 -850 0 0 {name=rlong_r w=0.5u l=8.0u model=rppd body=vss spiceprefix=X b=0 m=1}
N -450 -880 -450 -900 {lab=r_la}
C {lab_pin.sym} -450 -900 1 0 {name=l_rlong_r_P sig_type=std_logic lab=r_la}
N -450 -820 -450 -800 {lab=r_lb}
C {lab_pin.sym} -450 -800 3 0 {name=l_rlong_r_M sig_type=std_logic lab=r_lb}
T {rppd 4.2 kohm: RC part of the window} -390 -890 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -300 -770 0 0 {name=clong_r model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
N -300 -800 -300 -820 {lab=r_lb}
C {lab_pin.sym} -300 -820 1 0 {name=l_clong_r_c0 sig_type=std_logic lab=r_lb}
N -300 -740 -300 -720 {lab=vss}
C {lab_pin.sym} -300 -720 3 0 {name=l_clong_r_c1 sig_type=std_logic lab=vss}
T {MIM 2.2 fF: RC part of the window} -240 -810 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -100 -850 0 0 {name=xlong2_r VDD=vdd VSS=vss prefix=sg13g2_}
N -140 -850 -160 -850 {lab=r_lb}
C {lab_pin.sym} -160 -850 0 0 {name=l_xlong2_r_A sig_type=std_logic lab=r_lb}
N -60 -850 -40 -850 {lab=r_l}
C {lab_pin.sym} -40 -850 2 0 {name=l_xlong2_r_Y sig_type=std_logic lab=r_l}
T {inv_1: restores the edge} -40 -890 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 50 -700 0 0 {name=cwl_r model=cparasitic C=0.5f spiceprefix=X}
N 50 -730 50 -750 {lab=r_l}
C {lab_pin.sym} 50 -750 1 0 {name=l_cwl_r_c0 sig_type=std_logic lab=r_l}
N 50 -670 50 -650 {lab=vss}
C {lab_pin.sym} 50 -650 3 0 {name=l_cwl_r_c1 sig_type=std_logic lab=vss}
T {0.5 fF: wire} 110 -740 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -700 -600 0 0 {name=xshort1_r VDD=vdd VSS=vss prefix=sg13g2_}
N -740 -600 -760 -600 {lab=r}
C {lab_pin.sym} -760 -600 0 0 {name=l_xshort1_r_A sig_type=std_logic lab=r}
N -660 -600 -640 -600 {lab=r_sa}
C {lab_pin.sym} -640 -600 2 0 {name=l_xshort1_r_Y sig_type=std_logic lab=r_sa}
T {inv_1: same cell as the long path} -640 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -450 -520 0 0 {name=cshort_r model=cap_cmim w=1.15u l=1.9u m=1 spiceprefix=X}
N -450 -550 -450 -570 {lab=r_sa}
C {lab_pin.sym} -450 -570 1 0 {name=l_cshort_r_c0 sig_type=std_logic lab=r_sa}
N -450 -490 -450 -470 {lab=vss}
C {lab_pin.sym} -450 -470 3 0 {name=l_cshort_r_c1 sig_type=std_logic lab=vss}
T {MIM 3.4 fF: gate delay that cancels the corner spread of the RC} -390 -560 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -100 -600 0 0 {name=xshort2_r VDD=vdd VSS=vss prefix=sg13g2_}
N -140 -600 -160 -600 {lab=r_sa}
C {lab_pin.sym} -160 -600 0 0 {name=l_xshort2_r_A sig_type=std_logic lab=r_sa}
N -60 -600 -40 -600 {lab=r_s}
C {lab_pin.sym} -40 -600 2 0 {name=l_xshort2_r_Y sig_type=std_logic lab=r_s}
T {inv_1: same cell as the long path} -40 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 50 -450 0 0 {name=cws_r model=cparasitic C=0.5f spiceprefix=X}
N 50 -480 50 -500 {lab=r_s}
C {lab_pin.sym} 50 -500 1 0 {name=l_cws_r_c0 sig_type=std_logic lab=r_s}
N 50 -420 50 -400 {lab=vss}
C {lab_pin.sym} 50 -400 3 0 {name=l_cws_r_c1 sig_type=std_logic lab=vss}
T {0.5 fF: wire} 110 -490 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -1100 600 0 0 {name=xin_f VDD=vdd VSS=vss prefix=sg13g2_}
N -1140 600 -1160 600 {lab=fb}
C {lab_pin.sym} -1160 600 0 0 {name=l_xin_f_A sig_type=std_logic lab=fb}
N -1060 600 -1040 600 {lab=f}
C {lab_pin.sym} -1040 600 2 0 {name=l_xin_f_X sig_type=std_logic lab=f}
T {buf_1: one small load on the tap buffer} -1040 560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -950 750 0 0 {name=cw_f model=cparasitic C=1f spiceprefix=X}
N -950 720 -950 700 {lab=f}
C {lab_pin.sym} -950 700 1 0 {name=l_cw_f_c0 sig_type=std_logic lab=f}
N -950 780 -950 800 {lab=vss}
C {lab_pin.sym} -950 800 3 0 {name=l_cw_f_c1 sig_type=std_logic lab=vss}
T {1 fF: wire to the trims} -890 710 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -700 850 0 0 {name=xlong1_f VDD=vdd VSS=vss prefix=sg13g2_}
N -740 850 -760 850 {lab=f}
C {lab_pin.sym} -760 850 0 0 {name=l_xlong1_f_A sig_type=std_logic lab=f}
N -660 850 -640 850 {lab=f_la}
C {lab_pin.sym} -640 850 2 0 {name=l_xlong1_f_Y sig_type=std_logic lab=f_la}
T {inv_1: drives the RC} -640 810 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -450 850 0 0 {name=rlong_f w=0.5u l=8.0u model=rppd body=vss spiceprefix=X b=0 m=1}
N -450 820 -450 800 {lab=f_la}
C {lab_pin.sym} -450 800 1 0 {name=l_rlong_f_P sig_type=std_logic lab=f_la}
N -450 880 -450 900 {lab=f_lb}
C {lab_pin.sym} -450 900 3 0 {name=l_rlong_f_M sig_type=std_logic lab=f_lb}
T {rppd 4.2 kohm: RC part of the window} -390 810 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -300 930 0 0 {name=clong_f model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
N -300 900 -300 880 {lab=f_lb}
C {lab_pin.sym} -300 880 1 0 {name=l_clong_f_c0 sig_type=std_logic lab=f_lb}
N -300 960 -300 980 {lab=vss}
C {lab_pin.sym} -300 980 3 0 {name=l_clong_f_c1 sig_type=std_logic lab=vss}
T {MIM 2.2 fF: RC part of the window} -240 890 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -100 850 0 0 {name=xlong2_f VDD=vdd VSS=vss prefix=sg13g2_}
N -140 850 -160 850 {lab=f_lb}
C {lab_pin.sym} -160 850 0 0 {name=l_xlong2_f_A sig_type=std_logic lab=f_lb}
N -60 850 -40 850 {lab=f_l}
C {lab_pin.sym} -40 850 2 0 {name=l_xlong2_f_Y sig_type=std_logic lab=f_l}
T {inv_1: restores the edge} -40 810 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 50 1000 0 0 {name=cwl_f model=cparasitic C=0.5f spiceprefix=X}
N 50 970 50 950 {lab=f_l}
C {lab_pin.sym} 50 950 1 0 {name=l_cwl_f_c0 sig_type=std_logic lab=f_l}
N 50 1030 50 1050 {lab=vss}
C {lab_pin.sym} 50 1050 3 0 {name=l_cwl_f_c1 sig_type=std_logic lab=vss}
T {0.5 fF: wire} 110 960 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -700 600 0 0 {name=xshort1_f VDD=vdd VSS=vss prefix=sg13g2_}
N -740 600 -760 600 {lab=f}
C {lab_pin.sym} -760 600 0 0 {name=l_xshort1_f_A sig_type=std_logic lab=f}
N -660 600 -640 600 {lab=f_sa}
C {lab_pin.sym} -640 600 2 0 {name=l_xshort1_f_Y sig_type=std_logic lab=f_sa}
T {inv_1: same cell as the long path} -640 560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -450 680 0 0 {name=cshort_f model=cap_cmim w=1.15u l=1.9u m=1 spiceprefix=X}
N -450 650 -450 630 {lab=f_sa}
C {lab_pin.sym} -450 630 1 0 {name=l_cshort_f_c0 sig_type=std_logic lab=f_sa}
N -450 710 -450 730 {lab=vss}
C {lab_pin.sym} -450 730 3 0 {name=l_cshort_f_c1 sig_type=std_logic lab=vss}
T {MIM 3.4 fF: gate delay that cancels the corner spread of the RC} -390 640 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -100 600 0 0 {name=xshort2_f VDD=vdd VSS=vss prefix=sg13g2_}
N -140 600 -160 600 {lab=f_sa}
C {lab_pin.sym} -160 600 0 0 {name=l_xshort2_f_A sig_type=std_logic lab=f_sa}
N -60 600 -40 600 {lab=f_s}
C {lab_pin.sym} -40 600 2 0 {name=l_xshort2_f_Y sig_type=std_logic lab=f_s}
T {inv_1: same cell as the long path} -40 560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 50 750 0 0 {name=cws_f model=cparasitic C=0.5f spiceprefix=X}
N 50 720 50 700 {lab=f_s}
C {lab_pin.sym} 50 700 1 0 {name=l_cws_f_c0 sig_type=std_logic lab=f_s}
N 50 780 50 800 {lab=vss}
C {lab_pin.sym} 50 800 3 0 {name=l_cws_f_c1 sig_type=std_logic lab=vss}
T {0.5 fF: wire} 110 710 0 0 0.3 0.3 {}
T {sample clocks, taken from ref by their own buffer} -1200 -1350 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -1100 -1250 0 0 {name=xclk VDD=vdd VSS=vss prefix=sg13g2_}
N -1140 -1250 -1160 -1250 {lab=ref}
C {lab_pin.sym} -1160 -1250 0 0 {name=l_xclk_A sig_type=std_logic lab=ref}
N -1060 -1250 -1040 -1250 {lab=rc}
C {lab_pin.sym} -1040 -1250 2 0 {name=l_xclk_X sig_type=std_logic lab=rc}
T {buf_1: keeps the clock load off r} -1040 -1290 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -1100 1250 0 0 {name=xclk_dummy VDD=vdd VSS=vss prefix=sg13g2_}
N -1140 1250 -1160 1250 {lab=fb}
C {lab_pin.sym} -1160 1250 0 0 {name=l_xclk_dummy_A sig_type=std_logic lab=fb}
N -1060 1250 -1040 1250 {lab=dummy1}
C {lab_pin.sym} -1040 1250 2 0 {name=l_xclk_dummy_X sig_type=std_logic lab=dummy1}
T {buf_1: same pin load on fb as on ref} -1040 1210 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} -800 -1250 0 0 {name=xdly1 VDD=vdd VSS=vss prefix=sg13g2_}
N -840 -1250 -860 -1250 {lab=rc}
C {lab_pin.sym} -860 -1250 0 0 {name=l_xdly1_A sig_type=std_logic lab=rc}
N -760 -1250 -740 -1250 {lab=d1}
C {lab_pin.sym} -740 -1250 2 0 {name=l_xdly1_X sig_type=std_logic lab=d1}
T {dlygate4sd1: short channel, tracks the arbiters} -740 -1290 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} -600 -1250 0 0 {name=xdly2 VDD=vdd VSS=vss prefix=sg13g2_}
N -640 -1250 -660 -1250 {lab=d1}
C {lab_pin.sym} -660 -1250 0 0 {name=l_xdly2_A sig_type=std_logic lab=d1}
N -560 -1250 -540 -1250 {lab=d2}
C {lab_pin.sym} -540 -1250 2 0 {name=l_xdly2_X sig_type=std_logic lab=d2}
T {dlygate4sd1: short channel, tracks the arbiters} -540 -1290 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} -400 -1250 0 0 {name=xdly3 VDD=vdd VSS=vss prefix=sg13g2_}
N -440 -1250 -460 -1250 {lab=d2}
C {lab_pin.sym} -460 -1250 0 0 {name=l_xdly3_A sig_type=std_logic lab=d2}
N -360 -1250 -340 -1250 {lab=d3}
C {lab_pin.sym} -340 -1250 2 0 {name=l_xdly3_X sig_type=std_logic lab=d3}
T {dlygate4sd1: short channel, tracks the arbiters} -340 -1290 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} -200 -1250 0 0 {name=xdly4 VDD=vdd VSS=vss prefix=sg13g2_}
N -240 -1250 -260 -1250 {lab=d3}
C {lab_pin.sym} -260 -1250 0 0 {name=l_xdly4_A sig_type=std_logic lab=d3}
N -160 -1250 -140 -1250 {lab=ck1}
C {lab_pin.sym} -140 -1250 2 0 {name=l_xdly4_X sig_type=std_logic lab=ck1}
T {dlygate4sd1: rank 1 samples 0.55 ns after ref} -140 -1290 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -800 -1100 0 0 {name=xhold VDD=vdd VSS=vss prefix=sg13g2_}
N -840 -1100 -860 -1100 {lab=rc}
C {lab_pin.sym} -860 -1100 0 0 {name=l_xhold_A sig_type=std_logic lab=rc}
N -760 -1100 -740 -1100 {lab=hold}
C {lab_pin.sym} -740 -1100 2 0 {name=l_xhold_X sig_type=std_logic lab=hold}
T {buf_1: hold rises 40 ps after r, so a late fb still loses} -740 -1140 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -500 -1100 0 0 {name=xck2 VDD=vdd VSS=vss prefix=sg13g2_}
N -540 -1100 -560 -1100 {lab=d1}
C {lab_pin.sym} -560 -1100 0 0 {name=l_xck2_A sig_type=std_logic lab=d1}
N -460 -1100 -440 -1100 {lab=ck2}
C {lab_pin.sym} -440 -1100 2 0 {name=l_xck2_Y sig_type=std_logic lab=ck2}
T {inv_1: rank 2 on the falling edge, 0.13 ns late} -440 -1140 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -50 -1200 0 0 {name=cw_ck1 model=cparasitic C=1f spiceprefix=X}
N -50 -1230 -50 -1250 {lab=ck1}
C {lab_pin.sym} -50 -1250 1 0 {name=l_cw_ck1_c0 sig_type=std_logic lab=ck1}
N -50 -1170 -50 -1150 {lab=vss}
C {lab_pin.sym} -50 -1150 3 0 {name=l_cw_ck1_c1 sig_type=std_logic lab=vss}
T {1 fF: clock wire} 10 -1240 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -450 -1050 0 0 {name=cw_ck2 model=cparasitic C=1f spiceprefix=X}
N -450 -1080 -450 -1100 {lab=ck2}
C {lab_pin.sym} -450 -1100 1 0 {name=l_cw_ck2_c0 sig_type=std_logic lab=ck2}
N -450 -1020 -450 -1000 {lab=vss}
C {lab_pin.sym} -450 -1000 3 0 {name=l_cw_ck2_c1 sig_type=std_logic lab=vss}
T {1 fF: clock wire} -390 -1090 0 0 0.3 0.3 {}
T {arbiters: the first rising input pulls its own side low} 250 -1000 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 400 -700 0 0 {name=xarb_ar VDD=vdd VSS=vss prefix=sg13g2_}
N 340 -720 320 -720 {lab=r_l}
C {lab_pin.sym} 320 -720 0 0 {name=l_xarb_ar_A sig_type=std_logic lab=r_l}
N 340 -680 320 -680 {lab=a_f}
C {lab_pin.sym} 320 -680 0 0 {name=l_xarb_ar_B sig_type=std_logic lab=a_f}
N 460 -700 480 -700 {lab=a_r}
C {lab_pin.sym} 480 -700 2 0 {name=l_xarb_ar_Y sig_type=std_logic lab=a_r}
T {nand2_1: both sides alike} 460 -740 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 400 -500 0 0 {name=xarb_af VDD=vdd VSS=vss prefix=sg13g2_}
N 340 -520 320 -520 {lab=f_s}
C {lab_pin.sym} 320 -520 0 0 {name=l_xarb_af_A sig_type=std_logic lab=f_s}
N 340 -480 320 -480 {lab=a_r}
C {lab_pin.sym} 320 -480 0 0 {name=l_xarb_af_B sig_type=std_logic lab=a_r}
N 460 -500 480 -500 {lab=a_f}
C {lab_pin.sym} 480 -500 2 0 {name=l_xarb_af_Y sig_type=std_logic lab=a_f}
T {nand2_1: both sides alike} 460 -540 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 560 -760 0 0 {name=cwa_ar model=cparasitic C=0.3f spiceprefix=X}
N 560 -790 560 -810 {lab=a_r}
C {lab_pin.sym} 560 -810 1 0 {name=l_cwa_ar_c0 sig_type=std_logic lab=a_r}
N 560 -730 560 -710 {lab=vss}
C {lab_pin.sym} 560 -710 3 0 {name=l_cwa_ar_c1 sig_type=std_logic lab=vss}
T {0.3 fF: wire} 620 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 560 -440 0 0 {name=cwa_af model=cparasitic C=0.3f spiceprefix=X}
N 560 -470 560 -490 {lab=a_f}
C {lab_pin.sym} 560 -490 1 0 {name=l_cwa_af_c0 sig_type=std_logic lab=a_f}
N 560 -410 560 -390 {lab=vss}
C {lab_pin.sym} 560 -390 3 0 {name=l_cwa_af_c1 sig_type=std_logic lab=vss}
T {0.3 fF: wire} 620 -480 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 400 -100 0 0 {name=xarb_cr VDD=vdd VSS=vss prefix=sg13g2_}
N 320 -140 300 -140 {lab=r}
C {lab_pin.sym} 300 -140 0 0 {name=l_xarb_cr_A1 sig_type=std_logic lab=r}
N 320 -100 300 -100 {lab=hold}
C {lab_pin.sym} 300 -100 0 0 {name=l_xarb_cr_A2 sig_type=std_logic lab=hold}
N 320 -60 300 -60 {lab=c_f}
C {lab_pin.sym} 300 -60 0 0 {name=l_xarb_cr_B1 sig_type=std_logic lab=c_f}
N 480 -100 500 -100 {lab=c_r}
C {lab_pin.sym} 500 -100 2 0 {name=l_xarb_cr_Y sig_type=std_logic lab=c_r}
T {o21ai_1: both sides alike} 460 -140 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 400 100 0 0 {name=xarb_cf VDD=vdd VSS=vss prefix=sg13g2_}
N 320 60 300 60 {lab=f}
C {lab_pin.sym} 300 60 0 0 {name=l_xarb_cf_A1 sig_type=std_logic lab=f}
N 320 100 300 100 {lab=hold}
C {lab_pin.sym} 300 100 0 0 {name=l_xarb_cf_A2 sig_type=std_logic lab=hold}
N 320 140 300 140 {lab=c_r}
C {lab_pin.sym} 300 140 0 0 {name=l_xarb_cf_B1 sig_type=std_logic lab=c_r}
N 480 100 500 100 {lab=c_f}
C {lab_pin.sym} 500 100 2 0 {name=l_xarb_cf_Y sig_type=std_logic lab=c_f}
T {o21ai_1: both sides alike} 460 60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 560 -160 0 0 {name=cwa_cr model=cparasitic C=0.3f spiceprefix=X}
N 560 -190 560 -210 {lab=c_r}
C {lab_pin.sym} 560 -210 1 0 {name=l_cwa_cr_c0 sig_type=std_logic lab=c_r}
N 560 -130 560 -110 {lab=vss}
C {lab_pin.sym} 560 -110 3 0 {name=l_cwa_cr_c1 sig_type=std_logic lab=vss}
T {0.3 fF: wire} 620 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 560 160 0 0 {name=cwa_cf model=cparasitic C=0.3f spiceprefix=X}
N 560 130 560 110 {lab=c_f}
C {lab_pin.sym} 560 110 1 0 {name=l_cwa_cf_c0 sig_type=std_logic lab=c_f}
N 560 190 560 210 {lab=vss}
C {lab_pin.sym} 560 210 3 0 {name=l_cwa_cf_c1 sig_type=std_logic lab=vss}
T {0.3 fF: wire} 620 120 0 0 0.3 0.3 {}
T {hold keeps both requests of the centre arbiter up until ref falls, so an early fb} 250 250 0 0 0.3 0.3 {}
T {that has already fallen still reads early when rank 1 samples} 250 280 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 400 500 0 0 {name=xarb_br VDD=vdd VSS=vss prefix=sg13g2_}
N 340 480 320 480 {lab=r_s}
C {lab_pin.sym} 320 480 0 0 {name=l_xarb_br_A sig_type=std_logic lab=r_s}
N 340 520 320 520 {lab=b_f}
C {lab_pin.sym} 320 520 0 0 {name=l_xarb_br_B sig_type=std_logic lab=b_f}
N 460 500 480 500 {lab=b_r}
C {lab_pin.sym} 480 500 2 0 {name=l_xarb_br_Y sig_type=std_logic lab=b_r}
T {nand2_1: both sides alike} 460 460 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 400 700 0 0 {name=xarb_bf VDD=vdd VSS=vss prefix=sg13g2_}
N 340 680 320 680 {lab=f_l}
C {lab_pin.sym} 320 680 0 0 {name=l_xarb_bf_A sig_type=std_logic lab=f_l}
N 340 720 320 720 {lab=b_r}
C {lab_pin.sym} 320 720 0 0 {name=l_xarb_bf_B sig_type=std_logic lab=b_r}
N 460 700 480 700 {lab=b_f}
C {lab_pin.sym} 480 700 2 0 {name=l_xarb_bf_Y sig_type=std_logic lab=b_f}
T {nand2_1: both sides alike} 460 660 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 560 440 0 0 {name=cwa_br model=cparasitic C=0.3f spiceprefix=X}
N 560 410 560 390 {lab=b_r}
C {lab_pin.sym} 560 390 1 0 {name=l_cwa_br_c0 sig_type=std_logic lab=b_r}
N 560 470 560 490 {lab=vss}
C {lab_pin.sym} 560 490 3 0 {name=l_cwa_br_c1 sig_type=std_logic lab=vss}
T {0.3 fF: wire} 620 400 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 560 760 0 0 {name=cwa_bf model=cparasitic C=0.3f spiceprefix=X}
N 560 730 560 710 {lab=b_f}
C {lab_pin.sym} 560 710 1 0 {name=l_cwa_bf_c0 sig_type=std_logic lab=b_f}
N 560 790 560 810 {lab=vss}
C {lab_pin.sym} 560 810 3 0 {name=l_cwa_bf_c1 sig_type=std_logic lab=vss}
T {0.3 fF: wire} 620 720 0 0 0.3 0.3 {}
T {one inverter on every arbiter output keeps both sides loaded alike} 750 -1000 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 -700 0 0 {name=xout_ar VDD=vdd VSS=vss prefix=sg13g2_}
N 860 -700 840 -700 {lab=a_r}
C {lab_pin.sym} 840 -700 0 0 {name=l_xout_ar_A sig_type=std_logic lab=a_r}
N 940 -700 960 -700 {lab=dummy2}
C {lab_pin.sym} 960 -700 2 0 {name=l_xout_ar_Y sig_type=std_logic lab=dummy2}
T {inv_1: equal arbiter loads} 960 -740 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 -500 0 0 {name=xout_af VDD=vdd VSS=vss prefix=sg13g2_}
N 860 -500 840 -500 {lab=a_f}
C {lab_pin.sym} 840 -500 0 0 {name=l_xout_af_A sig_type=std_logic lab=a_f}
N 940 -500 960 -500 {lab=a_fb}
C {lab_pin.sym} 960 -500 2 0 {name=l_xout_af_Y sig_type=std_logic lab=a_fb}
T {inv_1: equal arbiter loads} 960 -540 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 -100 0 0 {name=xout_cr VDD=vdd VSS=vss prefix=sg13g2_}
N 860 -100 840 -100 {lab=c_r}
C {lab_pin.sym} 840 -100 0 0 {name=l_xout_cr_A sig_type=std_logic lab=c_r}
N 940 -100 960 -100 {lab=dummy3}
C {lab_pin.sym} 960 -100 2 0 {name=l_xout_cr_Y sig_type=std_logic lab=dummy3}
T {inv_1: equal arbiter loads} 960 -140 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 100 0 0 {name=xout_cf VDD=vdd VSS=vss prefix=sg13g2_}
N 860 100 840 100 {lab=c_f}
C {lab_pin.sym} 840 100 0 0 {name=l_xout_cf_A sig_type=std_logic lab=c_f}
N 940 100 960 100 {lab=early_raw}
C {lab_pin.sym} 960 100 2 0 {name=l_xout_cf_Y sig_type=std_logic lab=early_raw}
T {inv_1: equal arbiter loads} 960 60 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 500 0 0 {name=xout_br VDD=vdd VSS=vss prefix=sg13g2_}
N 860 500 840 500 {lab=b_r}
C {lab_pin.sym} 840 500 0 0 {name=l_xout_br_A sig_type=std_logic lab=b_r}
N 940 500 960 500 {lab=b_rb}
C {lab_pin.sym} 960 500 2 0 {name=l_xout_br_Y sig_type=std_logic lab=b_rb}
T {inv_1: equal arbiter loads} 960 460 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 700 0 0 {name=xout_bf VDD=vdd VSS=vss prefix=sg13g2_}
N 860 700 840 700 {lab=b_f}
C {lab_pin.sym} 840 700 0 0 {name=l_xout_bf_A sig_type=std_logic lab=b_f}
N 940 700 960 700 {lab=dummy4}
C {lab_pin.sym} 960 700 2 0 {name=l_xout_bf_Y sig_type=std_logic lab=dummy4}
T {inv_1: equal arbiter loads} 960 660 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1200 -300 0 0 {name=xwin VDD=vdd VSS=vss prefix=sg13g2_}
N 1140 -320 1120 -320 {lab=a_fb}
C {lab_pin.sym} 1120 -320 0 0 {name=l_xwin_A sig_type=std_logic lab=a_fb}
N 1140 -280 1120 -280 {lab=b_rb}
C {lab_pin.sym} 1120 -280 0 0 {name=l_xwin_B sig_type=std_logic lab=b_rb}
N 1260 -300 1280 -300 {lab=win_n}
C {lab_pin.sym} 1280 -300 2 0 {name=l_xwin_Y sig_type=std_logic lab=win_n}
T {nand2_1: low when fb won A and ref won B} 1260 -340 0 0 0.3 0.3 {}
T {rank 1 on the delayed rising edge, rank 2 on the falling edge} 1400 -1000 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1600 -300 0 0 {name=xrank1_win VDD=vdd VSS=vss prefix=sg13g2_}
N 1510 -320 1490 -320 {lab=ck1}
C {lab_pin.sym} 1490 -320 0 0 {name=l_xrank1_win_CLK sig_type=std_logic lab=ck1}
N 1510 -300 1490 -300 {lab=win_n}
C {lab_pin.sym} 1490 -300 0 0 {name=l_xrank1_win_D sig_type=std_logic lab=win_n}
N 1510 -280 1490 -280 {lab=vdd}
C {lab_pin.sym} 1490 -280 0 0 {name=l_xrank1_win_RESET_B sig_type=std_logic lab=vdd}
N 1690 -320 1710 -320 {lab=nc1}
C {lab_pin.sym} 1710 -320 2 0 {name=l_xrank1_win_Q sig_type=std_logic lab=nc1}
N 1690 -300 1710 -300 {lab=win1}
C {lab_pin.sym} 1710 -300 2 0 {name=l_xrank1_win_Q_N sig_type=std_logic lab=win1}
T {dfrbp_1: kit flop} 1660 -340 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1600 100 0 0 {name=xrank1_early VDD=vdd VSS=vss prefix=sg13g2_}
N 1510 80 1490 80 {lab=ck1}
C {lab_pin.sym} 1490 80 0 0 {name=l_xrank1_early_CLK sig_type=std_logic lab=ck1}
N 1510 100 1490 100 {lab=early_raw}
C {lab_pin.sym} 1490 100 0 0 {name=l_xrank1_early_D sig_type=std_logic lab=early_raw}
N 1510 120 1490 120 {lab=vdd}
C {lab_pin.sym} 1490 120 0 0 {name=l_xrank1_early_RESET_B sig_type=std_logic lab=vdd}
N 1690 80 1710 80 {lab=early1}
C {lab_pin.sym} 1710 80 2 0 {name=l_xrank1_early_Q sig_type=std_logic lab=early1}
N 1690 100 1710 100 {lab=nc2}
C {lab_pin.sym} 1710 100 2 0 {name=l_xrank1_early_Q_N sig_type=std_logic lab=nc2}
T {dfrbp_1: kit flop} 1660 60 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2100 -300 0 0 {name=xrank2_win VDD=vdd VSS=vss prefix=sg13g2_}
N 2010 -320 1990 -320 {lab=ck2}
C {lab_pin.sym} 1990 -320 0 0 {name=l_xrank2_win_CLK sig_type=std_logic lab=ck2}
N 2010 -300 1990 -300 {lab=win1}
C {lab_pin.sym} 1990 -300 0 0 {name=l_xrank2_win_D sig_type=std_logic lab=win1}
N 2010 -280 1990 -280 {lab=en}
C {lab_pin.sym} 1990 -280 0 0 {name=l_xrank2_win_RESET_B sig_type=std_logic lab=en}
N 2190 -320 2210 -320 {lab=win}
C {lab_pin.sym} 2210 -320 2 0 {name=l_xrank2_win_Q sig_type=std_logic lab=win}
N 2190 -300 2210 -300 {lab=nc3}
C {lab_pin.sym} 2210 -300 2 0 {name=l_xrank2_win_Q_N sig_type=std_logic lab=nc3}
T {dfrbp_1: en low clears it for standby} 2160 -340 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2100 100 0 0 {name=xrank2_early VDD=vdd VSS=vss prefix=sg13g2_}
N 2010 80 1990 80 {lab=ck2}
C {lab_pin.sym} 1990 80 0 0 {name=l_xrank2_early_CLK sig_type=std_logic lab=ck2}
N 2010 100 1990 100 {lab=early1}
C {lab_pin.sym} 1990 100 0 0 {name=l_xrank2_early_D sig_type=std_logic lab=early1}
N 2010 120 1990 120 {lab=en}
C {lab_pin.sym} 1990 120 0 0 {name=l_xrank2_early_RESET_B sig_type=std_logic lab=en}
N 2190 80 2210 80 {lab=early}
C {lab_pin.sym} 2210 80 2 0 {name=l_xrank2_early_Q sig_type=std_logic lab=early}
N 2190 100 2210 100 {lab=early_n}
C {lab_pin.sym} 2210 100 2 0 {name=l_xrank2_early_Q_N sig_type=std_logic lab=early_n}
T {dfrbp_1: en low clears it for standby} 2160 60 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2600 120 0 0 {name=xlate VDD=vdd VSS=vss prefix=sg13g2_}
N 2540 100 2520 100 {lab=early_n}
C {lab_pin.sym} 2520 100 0 0 {name=l_xlate_A sig_type=std_logic lab=early_n}
N 2540 140 2520 140 {lab=en}
C {lab_pin.sym} 2520 140 0 0 {name=l_xlate_B sig_type=std_logic lab=en}
N 2660 120 2680 120 {lab=late}
C {lab_pin.sym} 2680 120 2 0 {name=l_xlate_X sig_type=std_logic lab=late}
T {and2_1: late low in standby} 2660 80 0 0 0.3 0.3 {}
T {harmonic check: tap 3 low on t0's fall or tap 5 low on t0's rise puts the line outside 0.8 to 4/3 of a period} 1400 460 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 800 600 0 0 {name=xh3_1 VDD=vdd VSS=vss prefix=sg13g2_}
N 760 600 740 600 {lab=h3}
C {lab_pin.sym} 740 600 0 0 {name=l_xh3_1_A sig_type=std_logic lab=h3}
N 840 600 860 600 {lab=h3_1}
C {lab_pin.sym} 860 600 2 0 {name=l_xh3_1_X sig_type=std_logic lab=h3_1}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 950 600 0 0 {name=xh3_2 VDD=vdd VSS=vss prefix=sg13g2_}
N 910 600 890 600 {lab=h3_1}
C {lab_pin.sym} 890 600 0 0 {name=l_xh3_2_A sig_type=std_logic lab=h3_1}
N 990 600 1010 600 {lab=h3_2}
C {lab_pin.sym} 1010 600 2 0 {name=l_xh3_2_X sig_type=std_logic lab=h3_2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1100 600 0 0 {name=xh3_3 VDD=vdd VSS=vss prefix=sg13g2_}
N 1060 600 1040 600 {lab=h3_2}
C {lab_pin.sym} 1040 600 0 0 {name=l_xh3_3_A sig_type=std_logic lab=h3_2}
N 1140 600 1160 600 {lab=h3_d}
C {lab_pin.sym} 1160 600 2 0 {name=l_xh3_3_Y sig_type=std_logic lab=h3_d}
T {dlygate4sd1, dlygate4sd1, inv_1: tap 3 inverted, through the same kind of cells as ck2 comes through from t0} 800 520 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1020 700 0 0 {name=ch3 model=cap_cmim w=1.6u l=2.2u m=1 spiceprefix=X}
N 1020 670 1020 650 {lab=h3_2}
C {lab_pin.sym} 1020 650 1 0 {name=l_ch3_c0 sig_type=std_logic lab=h3_2}
N 1020 730 1020 750 {lab=vss}
C {lab_pin.sym} 1020 750 3 0 {name=l_ch3_c1 sig_type=std_logic lab=vss}
T {MIM 5 fF: trim, so that tap 3's rise clears ck2 by about 190 ps at one period and 160 ps at 1.5 periods at tt} 1060 700 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 900 0 0 {name=xh5_1 VDD=vdd VSS=vss prefix=sg13g2_}
N 760 900 740 900 {lab=h5}
C {lab_pin.sym} 740 900 0 0 {name=l_xh5_1_A sig_type=std_logic lab=h5}
N 840 900 860 900 {lab=h5_1}
C {lab_pin.sym} 860 900 2 0 {name=l_xh5_1_Y sig_type=std_logic lab=h5_1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 950 900 0 0 {name=xh5_2 VDD=vdd VSS=vss prefix=sg13g2_}
N 910 900 890 900 {lab=h5_1}
C {lab_pin.sym} 890 900 0 0 {name=l_xh5_2_A sig_type=std_logic lab=h5_1}
N 990 900 1010 900 {lab=h5_2}
C {lab_pin.sym} 1010 900 2 0 {name=l_xh5_2_Y sig_type=std_logic lab=h5_2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1100 900 0 0 {name=xh5_3 VDD=vdd VSS=vss prefix=sg13g2_}
N 1060 900 1040 900 {lab=h5_2}
C {lab_pin.sym} 1040 900 0 0 {name=l_xh5_3_A sig_type=std_logic lab=h5_2}
N 1140 900 1160 900 {lab=h5_d}
C {lab_pin.sym} 1160 900 2 0 {name=l_xh5_3_Y sig_type=std_logic lab=h5_d}
T {three inv_1: a low tap 5 reads 1, so a cleared flop means no news} 800 820 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1600 600 0 0 {name=xharm1_long VDD=vdd VSS=vss prefix=sg13g2_}
N 1510 580 1490 580 {lab=ck2}
C {lab_pin.sym} 1490 580 0 0 {name=l_xharm1_long_CLK sig_type=std_logic lab=ck2}
N 1510 600 1490 600 {lab=h3_d}
C {lab_pin.sym} 1490 600 0 0 {name=l_xharm1_long_D sig_type=std_logic lab=h3_d}
N 1510 620 1490 620 {lab=en}
C {lab_pin.sym} 1490 620 0 0 {name=l_xharm1_long_RESET_B sig_type=std_logic lab=en}
N 1690 580 1710 580 {lab=long1}
C {lab_pin.sym} 1710 580 2 0 {name=l_xharm1_long_Q sig_type=std_logic lab=long1}
N 1690 600 1710 600 {lab=nc5}
C {lab_pin.sym} 1710 600 2 0 {name=l_xharm1_long_Q_N sig_type=std_logic lab=nc5}
T {dfrbp_1: samples on ck2, t0's fall, where only rising tap edges lie near, so the stage's rise-fall difference stays out} 1660 560 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2100 600 0 0 {name=xharm2_long VDD=vdd VSS=vss prefix=sg13g2_}
N 2010 580 1990 580 {lab=ck2}
C {lab_pin.sym} 1990 580 0 0 {name=l_xharm2_long_CLK sig_type=std_logic lab=ck2}
N 2010 600 1990 600 {lab=long1}
C {lab_pin.sym} 1990 600 0 0 {name=l_xharm2_long_D sig_type=std_logic lab=long1}
N 2010 620 1990 620 {lab=en}
C {lab_pin.sym} 1990 620 0 0 {name=l_xharm2_long_RESET_B sig_type=std_logic lab=en}
N 2190 580 2210 580 {lab=line_long}
C {lab_pin.sym} 2210 580 2 0 {name=l_xharm2_long_Q sig_type=std_logic lab=line_long}
N 2190 600 2210 600 {lab=nc6}
C {lab_pin.sym} 2210 600 2 0 {name=l_xharm2_long_Q_N sig_type=std_logic lab=nc6}
T {dfrbp_1: a period behind rank 1 on the same clock, moves half a period from uclk like win} 2160 560 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1600 900 0 0 {name=xharm1_short VDD=vdd VSS=vss prefix=sg13g2_}
N 1510 880 1490 880 {lab=rc}
C {lab_pin.sym} 1490 880 0 0 {name=l_xharm1_short_CLK sig_type=std_logic lab=rc}
N 1510 900 1490 900 {lab=h5_d}
C {lab_pin.sym} 1490 900 0 0 {name=l_xharm1_short_D sig_type=std_logic lab=h5_d}
N 1510 920 1490 920 {lab=en}
C {lab_pin.sym} 1490 920 0 0 {name=l_xharm1_short_RESET_B sig_type=std_logic lab=en}
N 1690 880 1710 880 {lab=short1}
C {lab_pin.sym} 1710 880 2 0 {name=l_xharm1_short_Q sig_type=std_logic lab=short1}
N 1690 900 1710 900 {lab=nc7}
C {lab_pin.sym} 1710 900 2 0 {name=l_xharm1_short_Q_N sig_type=std_logic lab=nc7}
T {dfrbp_1: samples on the detector's own t0 clock} 1660 860 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2100 900 0 0 {name=xharm2_short VDD=vdd VSS=vss prefix=sg13g2_}
N 2010 880 1990 880 {lab=ck2}
C {lab_pin.sym} 1990 880 0 0 {name=l_xharm2_short_CLK sig_type=std_logic lab=ck2}
N 2010 900 1990 900 {lab=short1}
C {lab_pin.sym} 1990 900 0 0 {name=l_xharm2_short_D sig_type=std_logic lab=short1}
N 2010 920 1990 920 {lab=en}
C {lab_pin.sym} 1990 920 0 0 {name=l_xharm2_short_RESET_B sig_type=std_logic lab=en}
N 2190 880 2210 880 {lab=line_short}
C {lab_pin.sym} 2210 880 2 0 {name=l_xharm2_short_Q sig_type=std_logic lab=line_short}
N 2190 900 2210 900 {lab=nc8}
C {lab_pin.sym} 2210 900 2 0 {name=l_xharm2_short_Q_N sig_type=std_logic lab=nc8}
T {dfrbp_1: en low clears both ranks for standby} 2160 860 0 0 0.3 0.3 {}
