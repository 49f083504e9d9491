* walphase: eight-phase DLL

.subckt walphase pad rx_en rst_n pd_en arm r0 r1 r2 r3 r4 r5 r6 c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 f7
+ f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 s0 s1 s2
+ s3 s4 s5 s6 s7 uclk early late win q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17
+ q18 q19 q20 q21 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 clock strobe vdd vss

* receiver and line driver
xrx pad rx_on ck vdd vss rx
xdrv ck p0 vdd vss drv

* code lines enter through kit buffers
xbuf_r0 r0_line r0 vdd vss sg13g2_buf_1
xbuf_r1 r1_line r1 vdd vss sg13g2_buf_1
xbuf_r2 r2_line r2 vdd vss sg13g2_buf_1
xbuf_r3 r3_line r3 vdd vss sg13g2_buf_1
xbuf_r4 r4_line r4 vdd vss sg13g2_buf_1
xbuf_r5 r5_line r5 vdd vss sg13g2_buf_1
xbuf_r6 r6_line r6 vdd vss sg13g2_buf_1
xbuf_c0 c0_line c0 vdd vss sg13g2_buf_2
xbuf_c1 c1_line c1 vdd vss sg13g2_buf_2
xbuf_c2 c2_line c2 vdd vss sg13g2_buf_2
xbuf_c3 c3_line c3 vdd vss sg13g2_buf_2
xbuf_f0 f0_line f0 vdd vss sg13g2_buf_1
xbuf_f1 f1_line f1 vdd vss sg13g2_buf_1
xbuf_f2 f2_line f2 vdd vss sg13g2_buf_1
xbuf_f3 f3_line f3 vdd vss sg13g2_buf_1
xbuf_f4 f4_line f4 vdd vss sg13g2_buf_1
xbuf_f5 f5_line f5 vdd vss sg13g2_buf_1
xbuf_f6 f6_line f6 vdd vss sg13g2_buf_1
xbuf_f7 f7_line f7 vdd vss sg13g2_buf_1
xbuf_f8 f8_line f8 vdd vss sg13g2_buf_1
xbuf_f9 f9_line f9 vdd vss sg13g2_buf_1
xbuf_f10 f10_line f10 vdd vss sg13g2_buf_1
xbuf_f11 f11_line f11 vdd vss sg13g2_buf_1
xbuf_f12 f12_line f12 vdd vss sg13g2_buf_1
xbuf_f13 f13_line f13 vdd vss sg13g2_buf_1
xbuf_f14 f14_line f14 vdd vss sg13g2_buf_1
xbuf_f15 f15_line f15 vdd vss sg13g2_buf_1
xbuf_f16 f16_line f16 vdd vss sg13g2_buf_1
xbuf_f17 f17_line f17 vdd vss sg13g2_buf_1
xbuf_f18 f18_line f18 vdd vss sg13g2_buf_1
xbuf_f19 f19_line f19 vdd vss sg13g2_buf_1
xbuf_f20 f20_line f20 vdd vss sg13g2_buf_1
xbuf_f21 f21_line f21 vdd vss sg13g2_buf_1
xbuf_f22 f22_line f22 vdd vss sg13g2_buf_1
xbuf_f23 f23_line f23 vdd vss sg13g2_buf_1
xbuf_f24 f24_line f24 vdd vss sg13g2_buf_1
xbuf_f25 f25_line f25 vdd vss sg13g2_buf_1
xbuf_f26 f26_line f26 vdd vss sg13g2_buf_1
xbuf_f27 f27_line f27 vdd vss sg13g2_buf_1
xbuf_f28 f28_line f28 vdd vss sg13g2_buf_1
xbuf_f29 f29_line f29 vdd vss sg13g2_buf_1
xbuf_f30 f30_line f30 vdd vss sg13g2_buf_1
xbuf_s0 s0_line s0 vdd vss sg13g2_buf_1
xbuf_s1 s1_line s1 vdd vss sg13g2_buf_1
xbuf_s2 s2_line s2 vdd vss sg13g2_buf_1
xbuf_s3 s3_line s3 vdd vss sg13g2_buf_1
xbuf_s4 s4_line s4 vdd vss sg13g2_buf_1
xbuf_s5 s5_line s5 vdd vss sg13g2_buf_1
xbuf_s6 s6_line s6 vdd vss sg13g2_buf_1
xbuf_s7 s7_line s7 vdd vss sg13g2_buf_1
xbuf_arm arm_line arm vdd vss sg13g2_buf_1
xbuf_rx_en rx_on rx_en vdd vss sg13g2_buf_1
xbuf_pd_en pd_on pd_en vdd vss sg13g2_buf_1
xbuf_rst_n rst_line rst_n vdd vss sg13g2_buf_1

* delay line
xline p0 p1 p2 p3 p4 p5 p6 p7 p8 t1 t2 t3 t4 t5 t6 t7 t8 r0_line r1_line r2_line r3_line r4_line
+ r5_line r6_line c0_line c1_line c2_line c3_line f0_line f1_line f2_line f3_line f4_line f5_line
+ f6_line f7_line f8_line f9_line f10_line f11_line f12_line f13_line f14_line f15_line f16_line
+ f17_line f18_line f19_line f20_line f21_line f22_line f23_line f24_line f25_line f26_line f27_line
+ f28_line f29_line f30_line vdd vss line

* replica tap on the line input, loaded as a stage tap is
xtap0 t0 p0 vdd vss sg13g2_buf_2
xdummy_obuf t0 dummy_phase vdd vss obuf
xdummy_mux t0 t0 select_low select_low select_low select_low select_low select_low select_low select_low
+ select_low select_low select_low select_low select_low select_low dummy_mux vdd vss smux
xdummy_latch0 t0 vss dummy_q0 dummy_qb0 vdd vss relatch
xdummy_latch1 t0 vss dummy_q1 dummy_qb1 vdd vss relatch
xdummy_latch2 t0 vss dummy_q2 dummy_qb2 vdd vss relatch
xdummy_latch3 t0 vss dummy_q3 dummy_qb3 vdd vss relatch
xdummy_latch4 t0 vss dummy_q4 dummy_qb4 vdd vss relatch
xdummy_latch5 t0 vss dummy_q5 dummy_qb5 vdd vss relatch
xdummy_latch6 t0 vss dummy_q6 dummy_qb6 vdd vss relatch

* detector, update clock, TDC
xpd t0 t8 pd_on early late win vdd vss pd
xdiv ck rst_line uclk vdd vss div4
xtdc ck arm_line q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 vdd vss tdc

* phase outputs
xobuf1 t1 ph1 vdd vss obuf
xobuf2 t2 ph2 vdd vss obuf
xobuf3 t3 ph3 vdd vss obuf
xobuf4 t4 ph4 vdd vss obuf
xobuf5 t5 ph5 vdd vss obuf
xobuf6 t6 ph6 vdd vss obuf
xobuf7 t7 ph7 vdd vss obuf
xobuf8 t8 ph8 vdd vss obuf

* clock and strobe through identical multiplexers
xtie_high select_high vdd vss sg13g2_tiehi
xtie_low select_low vdd vss sg13g2_tielo
xmux_clock t1 t2 t3 t4 t5 t6 t7 t8 select_low select_low select_low select_low select_low select_low select_low select_high clock_mux vdd vss smux
xmux_strobe t1 t2 t3 t4 t5 t6 t7 t8 s0_line s1_line s2_line s3_line s4_line s5_line s6_line s7_line strobe_mux vdd vss smux
xobuf_clock clock_mux clock vdd vss obuf
xobuf_strobe strobe_mux strobe vdd vss obuf

* wire estimates for a first floorplan: the line of eight stages is about 160 um long,
* the TDC lies beside it, and the controller at one end
xwire_ck ck vss cparasitic c=15f
xwire_r0 r0_line vss cparasitic c=16f
xwire_r1 r1_line vss cparasitic c=16f
xwire_r2 r2_line vss cparasitic c=16f
xwire_r3 r3_line vss cparasitic c=16f
xwire_r4 r4_line vss cparasitic c=16f
xwire_r5 r5_line vss cparasitic c=16f
xwire_r6 r6_line vss cparasitic c=16f
xwire_c0 c0_line vss cparasitic c=16f
xwire_c1 c1_line vss cparasitic c=16f
xwire_c2 c2_line vss cparasitic c=16f
xwire_c3 c3_line vss cparasitic c=16f
xwire_f0 f0_line vss cparasitic c=16f
xwire_f1 f1_line vss cparasitic c=16f
xwire_f2 f2_line vss cparasitic c=16f
xwire_f3 f3_line vss cparasitic c=16f
xwire_f4 f4_line vss cparasitic c=16f
xwire_f5 f5_line vss cparasitic c=16f
xwire_f6 f6_line vss cparasitic c=16f
xwire_f7 f7_line vss cparasitic c=16f
xwire_f8 f8_line vss cparasitic c=16f
xwire_f9 f9_line vss cparasitic c=16f
xwire_f10 f10_line vss cparasitic c=16f
xwire_f11 f11_line vss cparasitic c=16f
xwire_f12 f12_line vss cparasitic c=16f
xwire_f13 f13_line vss cparasitic c=16f
xwire_f14 f14_line vss cparasitic c=16f
xwire_f15 f15_line vss cparasitic c=16f
xwire_f16 f16_line vss cparasitic c=16f
xwire_f17 f17_line vss cparasitic c=16f
xwire_f18 f18_line vss cparasitic c=16f
xwire_f19 f19_line vss cparasitic c=16f
xwire_f20 f20_line vss cparasitic c=16f
xwire_f21 f21_line vss cparasitic c=16f
xwire_f22 f22_line vss cparasitic c=16f
xwire_f23 f23_line vss cparasitic c=16f
xwire_f24 f24_line vss cparasitic c=16f
xwire_f25 f25_line vss cparasitic c=16f
xwire_f26 f26_line vss cparasitic c=16f
xwire_f27 f27_line vss cparasitic c=16f
xwire_f28 f28_line vss cparasitic c=16f
xwire_f29 f29_line vss cparasitic c=16f
xwire_f30 f30_line vss cparasitic c=16f
xwire_t0 t0 vss cparasitic c=8f
xwire_t1 t1 vss cparasitic c=8f
xwire_t2 t2 vss cparasitic c=8f
xwire_t3 t3 vss cparasitic c=8f
xwire_t4 t4 vss cparasitic c=8f
xwire_t5 t5 vss cparasitic c=8f
xwire_t6 t6 vss cparasitic c=8f
xwire_t7 t7 vss cparasitic c=8f
xwire_t8 t8 vss cparasitic c=8f
xwire_s0 s0_line vss cparasitic c=2f
xwire_s1 s1_line vss cparasitic c=2f
xwire_s2 s2_line vss cparasitic c=2f
xwire_s3 s3_line vss cparasitic c=2f
xwire_s4 s4_line vss cparasitic c=2f
xwire_s5 s5_line vss cparasitic c=2f
xwire_s6 s6_line vss cparasitic c=2f
xwire_s7 s7_line vss cparasitic c=2f
xwire_arm arm_line vss cparasitic c=5f
xwire_uclk uclk vss cparasitic c=10f
xwire_early early vss cparasitic c=10f
xwire_late late vss cparasitic c=10f
xwire_win win vss cparasitic c=10f
xwire_q0 q0 vss cparasitic c=10f
xwire_q1 q1 vss cparasitic c=10f
xwire_q2 q2 vss cparasitic c=10f
xwire_q3 q3 vss cparasitic c=10f
xwire_q4 q4 vss cparasitic c=10f
xwire_q5 q5 vss cparasitic c=10f
xwire_q6 q6 vss cparasitic c=10f
xwire_q7 q7 vss cparasitic c=10f
xwire_q8 q8 vss cparasitic c=10f
xwire_q9 q9 vss cparasitic c=10f
xwire_q10 q10 vss cparasitic c=10f
xwire_q11 q11 vss cparasitic c=10f
xwire_q12 q12 vss cparasitic c=10f
xwire_q13 q13 vss cparasitic c=10f
xwire_q14 q14 vss cparasitic c=10f
xwire_q15 q15 vss cparasitic c=10f
xwire_q16 q16 vss cparasitic c=10f
xwire_q17 q17 vss cparasitic c=10f
xwire_q18 q18 vss cparasitic c=10f
xwire_q19 q19 vss cparasitic c=10f
xwire_q20 q20 vss cparasitic c=10f
xwire_q21 q21 vss cparasitic c=10f
.ends walphase
