strobe path testbench: pad to strobe through one stage at a lock code

* The script that runs this deck appends the subckts path_stage (a stage with
* its code lines tied at the lock code) and next_input (the next stage's first
* range unit at that code), the charge kicks, the control section, and its own
* period, start and lag.
.param period=1.876n
.param edge=100p
.param start=0.5n
.param lag=0
.option method=trap

vdd vdd 0 {vdd}

* reference pad: 50 ohm source, 100 ps edges
vreference source 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
rreference source pad 50
cpad pad 0 100f

* receiver, enabled through a kit buffer
xenable rx_on vdd vdd 0 sg13g2_buf_1
xrx pad rx_on ck vdd 0 rx

* ck loads: line driver, divider, TDC clock buffer and the wire between them
xdrv ck p0 vdd 0 drv
xdiv ck vdd uclk vdd 0 div4
xuclk uclk 0 cparasitic c=10f
xtdc_clock tdc_clock ck vdd 0 sg13g2_buf_2
xtdc_pins tdc_clock 0 cparasitic c=6f
xwire_ck ck 0 cparasitic c=15f

* replica tap on the line input; its dummy multiplexer, seven dummy latches
* and the detector input are lumped
xtap0 t0 t0_early p0 vdd 0 tapbuf
xobuf0 t0 ph0 vdd vdd 0 obuf
cload_ph0 ph0 0 50f
xwire_t0 t0 0 cparasitic c=8f
xpins_t0 t0 0 cparasitic c=25f

* The stage under test stands in the place of stage 2, driven by the line
* driver as stage 1 is and loaded as stage 2 is: the next stage's input and
* its own tap.
xstage p0 p2 t2 vdd 0 path_stage
xnext p2 vdd 0 next_input

* t2 loads as in the IP: phase output, detector input copies, both multiplexers, wire
xobuf2 t2 ph2 vdd vdd 0 obuf
cload_ph2 ph2 0 50f
xpd_copy_in2 pd_copy_r2 t2 vdd 0 sg13g2_buf_1
xpd_copy_clock2 pd_copy_c2 t2 vdd 0 sg13g2_buf_1
xwire_t2 t2 0 cparasitic c=8f

* The other seven taps are made here from kit cells, each from its own 50 ohm
* source placed lag plus a multiple of period/8 after the pad, so they rise in
* the order and spacing of a locked line. The script sets lag so that t6
* rises half a period after t2.
vphase1 phase_source1 0 pulse(0 {vdd} {start+lag+7*period/8} {edge} {edge} {period/2-edge} {period})
vphase3 phase_source3 0 pulse(0 {vdd} {start+lag+1*period/8} {edge} {edge} {period/2-edge} {period})
vphase4 phase_source4 0 pulse(0 {vdd} {start+lag+2*period/8} {edge} {edge} {period/2-edge} {period})
vphase5 phase_source5 0 pulse(0 {vdd} {start+lag+3*period/8} {edge} {edge} {period/2-edge} {period})
vphase6 phase_source6 0 pulse(0 {vdd} {start+lag+4*period/8} {edge} {edge} {period/2-edge} {period})
vphase7 phase_source7 0 pulse(0 {vdd} {start+lag+5*period/8} {edge} {edge} {period/2-edge} {period})
vphase8 phase_source8 0 pulse(0 {vdd} {start+lag+6*period/8} {edge} {edge} {period/2-edge} {period})
rphase1 phase_source1 phase_input1 50
rphase3 phase_source3 phase_input3 50
rphase4 phase_source4 phase_input4 50
rphase5 phase_source5 phase_input5 50
rphase6 phase_source6 phase_input6 50
rphase7 phase_source7 phase_input7 50
rphase8 phase_source8 phase_input8 50
xphase1 phase_input1 t1 vdd 0 bench_tap
xphase3 phase_input3 t3 vdd 0 bench_tap
xphase4 phase_input4 t4 vdd 0 bench_tap
xphase5 phase_input5 t5 vdd 0 bench_tap
xphase6 phase_input6 t6 vdd 0 bench_tap
xphase7 phase_input7 t7 vdd 0 bench_tap
xphase8 phase_input8 t8 vdd 0 bench_tap

* strobe on t2 through its select buffers, as in the IP
xbuf_s0 s0_line 0 vdd 0 sg13g2_buf_1
xbuf_s1 s1_line vdd vdd 0 sg13g2_buf_1
xbuf_s2 s2_line 0 vdd 0 sg13g2_buf_1
xbuf_s3 s3_line 0 vdd 0 sg13g2_buf_1
xbuf_s4 s4_line 0 vdd 0 sg13g2_buf_1
xbuf_s5 s5_line 0 vdd 0 sg13g2_buf_1
xbuf_s6 s6_line 0 vdd 0 sg13g2_buf_1
xbuf_s7 s7_line 0 vdd 0 sg13g2_buf_1
xwire_s0 s0_line 0 cparasitic c=2f
xwire_s1 s1_line 0 cparasitic c=2f
xwire_s2 s2_line 0 cparasitic c=2f
xwire_s3 s3_line 0 cparasitic c=2f
xwire_s4 s4_line 0 cparasitic c=2f
xwire_s5 s5_line 0 cparasitic c=2f
xwire_s6 s6_line 0 cparasitic c=2f
xwire_s7 s7_line 0 cparasitic c=2f
xmux_strobe t1 t2 t3 t4 t5 t6 t7 t8 s0_line s1_line s2_line s3_line s4_line s5_line s6_line s7_line strobe_mux vdd 0 smux
xobuf_strobe strobe_mux strobe vdd vdd 0 obuf
cload_strobe strobe 0 50f

* The clock multiplexer (on t8 in the IP) is a load only: each tap sees the input
* inverter of its branch, an sg13g2_inv_1 (1.86 um of gate, about 4 fF). It is
* lumped, which halves the bench's cost with the made taps' loads below.
xclock_in1 t1 0 cparasitic c=4f
xclock_in2 t2 0 cparasitic c=4f
xclock_in3 t3 0 cparasitic c=4f
xclock_in4 t4 0 cparasitic c=4f
xclock_in5 t5 0 cparasitic c=4f
xclock_in6 t6 0 cparasitic c=4f
xclock_in7 t7 0 cparasitic c=4f
xclock_in8 t8 0 cparasitic c=4f

* a tap buffer with the loads of a stage tap in the IP, lumped: the made taps are
* loads only, so their own loads are their gates' capacitance (12 L + 0.6 fF per
* um of gate width). On tap: the phase output buffer (8.1 um, 17.5 fF), the two
* detector input copies (sg13g2_buf_1, 1.39 um each, 6 fF) and the wire (8 fF).
* On early: the code pulse inverter (sg13g2_inv_2, 3.72 um, 8 fF).
.subckt bench_tap in tap vdd vss
xbuffer tap early in vdd vss tapbuf
xloads tap vss cparasitic c=31.5f
xpulse_in early vss cparasitic c=8f
.ends bench_tap

.end
