* walphase: eight-phase DLL

.subckt walphase pad rx_en rst_n pd_en arm r0 r1 r2 r3 r4 r5 r6 c0 c1 c2 c3 f0 f1 f2 f3 f4 load line_run
+ line_hold out_en s0 s1 s2 s3 s4 s5 s6 s7 uclk early late win line_long line_short q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20
+ q21 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 clock strobe vdd_rx vdd_line vdd_load vdd_tdc vdd_pd vdd_out vdd_mux vdd vss

* receiver, line gate and line driver
xrx pad rx_on ck vdd_rx vss rx
xlgate ck run_line hold_line line_input vdd vss lgate
xdrv line_input p0 vdd_line vss drv

* code lines enter through kit buffers
* buf_4 on every code line and on the load enable: each line writes a one through the pass
* gates of eight latches within a 120 ps load pulse, and buf_1 let the line sag under that
* charge so the latch kept its zero (switch bench). One buffer for all keeps their delays equal.
xbuf_r0 r0_line r0 vdd_load vss sg13g2_buf_4
xbuf_r1 r1_line r1 vdd_load vss sg13g2_buf_4
xbuf_r2 r2_line r2 vdd_load vss sg13g2_buf_4
xbuf_r3 r3_line r3 vdd_load vss sg13g2_buf_4
xbuf_r4 r4_line r4 vdd_load vss sg13g2_buf_4
xbuf_r5 r5_line r5 vdd_load vss sg13g2_buf_4
xbuf_r6 r6_line r6 vdd_load vss sg13g2_buf_4
xbuf_c0 c0_line c0 vdd_load vss sg13g2_buf_4
xbuf_c1 c1_line c1 vdd_load vss sg13g2_buf_4
xbuf_c2 c2_line c2 vdd_load vss sg13g2_buf_4
xbuf_c3 c3_line c3 vdd_load vss sg13g2_buf_4
xbuf_f0 f0_line f0 vdd_load vss sg13g2_buf_4
xbuf_f1 f1_line f1 vdd_load vss sg13g2_buf_4
xbuf_f2 f2_line f2 vdd_load vss sg13g2_buf_4
xbuf_f3 f3_line f3 vdd_load vss sg13g2_buf_4
xbuf_f4 f4_line f4 vdd_load vss sg13g2_buf_4

* load enable: one reference cycle from the first ck edge after the controller's toggle
xbuf_load load_in load vdd_load vss sg13g2_buf_1
xload_window ck rst_line load_in run_line load_open vdd_load vss load_window
xbuf_ld ld_line load_open vdd_load vss sg13g2_buf_4

* strobe select and controls
xbuf_s0 s0_line s0 vdd vss sg13g2_buf_1
xbuf_s1 s1_line s1 vdd vss sg13g2_buf_1
xbuf_s2 s2_line s2 vdd vss sg13g2_buf_1
xbuf_s3 s3_line s3 vdd vss sg13g2_buf_1
xbuf_s4 s4_line s4 vdd vss sg13g2_buf_1
xbuf_s5 s5_line s5 vdd vss sg13g2_buf_1
xbuf_s6 s6_line s6 vdd vss sg13g2_buf_1
xbuf_s7 s7_line s7 vdd vss sg13g2_buf_1
xbuf_arm arm_line arm vdd_tdc vss sg13g2_buf_1
xbuf_rx_en rx_on rx_en vdd vss sg13g2_buf_1
xbuf_pd_en pd_on pd_en vdd vss sg13g2_buf_1
xbuf_rst_n rst_line rst_n vdd vss sg13g2_buf_1
xbuf_line_run run_line line_run vdd vss sg13g2_buf_1
xbuf_line_hold hold_line line_hold vdd vss sg13g2_buf_1

* delay line
xline p0 p1 p2 p3 p4 p5 p6 p7 p8 t1 t2 t3 t4 t5 t6 t7 t8 r0_line r1_line r2_line r3_line r4_line
+ r5_line r6_line c0_line c1_line c2_line c3_line f0_line f1_line f2_line f3_line f4_line ld_line vdd_load vdd_line vss line

* replica tap on the line input, loaded as a stage tap is
xtap0 t0 t0_early p0 vdd_line vss tapbuf
xdummy_obuf t0 dummy_phase vdd vdd_out vss obuf
* The code load pulse meets the tap buffer's second inverter with an inverter and
* the range group's and2, and each multiplexer meets a tap with one kit inverter,
* so their copies here stop at those gates and the inverter's own load (the
* stage's tap_copy inverter and ld latch on tap_b). The and2's other input, armed,
* is low outside the load window.
xdummy_pulse_in dummy_tap_b t0_early vdd vss sg13g2_inv_2
xdummy_pulse_range dummy_pulse_on t0_early vss vdd vss sg13g2_and2_2
xdummy_pulse_copy dummy_tap_d dummy_tap_b vdd vss sg13g2_inv_4
xdummy_ld_hold dummy_ld_s vss dummy_tap_b vdd vss sg13g2_dlhq_1
xdummy_clock_in dummy_clock_b t0 vdd vss sg13g2_inv_1
xdummy_clock_d dummy_clock_d dummy_clock_b vdd vss sg13g2_inv_2
xdummy_clock_wire dummy_clock_b vss cparasitic c=2f
xdummy_strobe_in dummy_strobe_b t0 vdd vss sg13g2_inv_1
xdummy_strobe_d dummy_strobe_d dummy_strobe_b vdd vss sg13g2_inv_2
xdummy_strobe_wire dummy_strobe_b vss cparasitic c=2f

* t1 to t7 carry copies of the detector's input buffers on t0 and t8
xdummy_pd_in1 dummy_pd_r1 t1 vdd_pd vss sg13g2_buf_1
xdummy_pd_clk1 dummy_pd_c1 t1 vdd_pd vss sg13g2_buf_1
xdummy_pd_in2 dummy_pd_r2 t2 vdd_pd vss sg13g2_buf_1
xdummy_pd_clk2 dummy_pd_c2 t2 vdd_pd vss sg13g2_buf_1
xdummy_pd_in3 dummy_pd_r3 t3 vdd_pd vss sg13g2_buf_1
xdummy_pd_clk3 dummy_pd_c3 t3 vdd_pd vss sg13g2_buf_1
xdummy_pd_in4 dummy_pd_r4 t4 vdd_pd vss sg13g2_buf_1
xdummy_pd_clk4 dummy_pd_c4 t4 vdd_pd vss sg13g2_buf_1
xdummy_pd_in5 dummy_pd_r5 t5 vdd_pd vss sg13g2_buf_1
xdummy_pd_clk5 dummy_pd_c5 t5 vdd_pd vss sg13g2_buf_1
xdummy_pd_in6 dummy_pd_r6 t6 vdd_pd vss sg13g2_buf_1
xdummy_pd_clk6 dummy_pd_c6 t6 vdd_pd vss sg13g2_buf_1
xdummy_pd_in7 dummy_pd_r7 t7 vdd_pd vss sg13g2_buf_1
xdummy_pd_clk7 dummy_pd_c7 t7 vdd_pd vss sg13g2_buf_1

* detector, update clock, TDC
* The harmonic check in the detector samples the copies of its input buffer on t3 and t5,
* so no tap gains a load
xpd t0 t8 pd_on dummy_pd_r3 dummy_pd_r5 early late win line_long line_short vdd_pd vss pd
xdiv ck rst_line uclk vdd vss div4
xtdc ck arm_line q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 vdd_tdc vss tdc

* phase outputs, open while out_en is high
* One line runs past the ten buffers, about 200 um of wire. Each buffer retimes it on its own phase.
xbuf_out_en out_en_line out_en vdd vss sg13g2_buf_1
xwire_out_en out_en_line vss cparasitic c=20f
xobuf1 t1 ph1 out_en_line vdd_out vss obuf
xobuf2 t2 ph2 out_en_line vdd_out vss obuf
xobuf3 t3 ph3 out_en_line vdd_out vss obuf
xobuf4 t4 ph4 out_en_line vdd_out vss obuf
xobuf5 t5 ph5 out_en_line vdd_out vss obuf
xobuf6 t6 ph6 out_en_line vdd_out vss obuf
xobuf7 t7 ph7 out_en_line vdd_out vss obuf
xobuf8 t8 ph8 out_en_line vdd_out vss obuf

* clock and strobe through identical multiplexers
xtie_high select_high vdd vss sg13g2_tiehi
xtie_low select_low vdd vss sg13g2_tielo
xmux_clock t1 t2 t3 t4 t5 t6 t7 t8 select_low select_low select_low select_low select_low select_low select_low select_high clock_mux vdd_mux vss smux
xmux_strobe t1 t2 t3 t4 t5 t6 t7 t8 s0_line s1_line s2_line s3_line s4_line s5_line s6_line s7_line strobe_mux vdd_mux vss smux
xobuf_clock clock_mux clock out_en_line vdd_out vss obuf
xobuf_strobe strobe_mux strobe out_en_line vdd_out vss obuf

* wire estimates: taps, code lines and ld from the line's floorplan (taps padded to 243 um of
* metal5, code lines 295 um and ld 303 um of TopMetal1 up the column of stages); the rest for a
* first floorplan with the TDC beside the line and the controller at one end
xwire_ck ck vss cparasitic c=15f
xwire_r0 r0_line vss cparasitic c=27f
xwire_r1 r1_line vss cparasitic c=27f
xwire_r2 r2_line vss cparasitic c=27f
xwire_r3 r3_line vss cparasitic c=27f
xwire_r4 r4_line vss cparasitic c=27f
xwire_r5 r5_line vss cparasitic c=27f
xwire_r6 r6_line vss cparasitic c=27f
xwire_c0 c0_line vss cparasitic c=27f
xwire_c1 c1_line vss cparasitic c=27f
xwire_c2 c2_line vss cparasitic c=27f
xwire_c3 c3_line vss cparasitic c=27f
xwire_f0 f0_line vss cparasitic c=27f
xwire_f1 f1_line vss cparasitic c=27f
xwire_f2 f2_line vss cparasitic c=27f
xwire_f3 f3_line vss cparasitic c=27f
xwire_f4 f4_line vss cparasitic c=27f
xwire_ld ld_line vss cparasitic c=27.7f
xwire_t0 t0 vss cparasitic c=15.1f
xwire_t1 t1 vss cparasitic c=15.1f
xwire_t2 t2 vss cparasitic c=15.1f
xwire_t3 t3 vss cparasitic c=15.1f
xwire_t4 t4 vss cparasitic c=15.1f
xwire_t5 t5 vss cparasitic c=15.1f
xwire_t6 t6 vss cparasitic c=15.1f
xwire_t7 t7 vss cparasitic c=15.1f
xwire_t8 t8 vss cparasitic c=15.1f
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
xwire_line_long line_long vss cparasitic c=10f
xwire_line_short line_short vss cparasitic c=10f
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
