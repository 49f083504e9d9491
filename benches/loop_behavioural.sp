walphase behavioural loop: ctrl RTL through d_cosim around a behavioural line at 533 MHz

* The controller runs in Icarus and the line, detector, TDC and divider in a
* Verilator model of their own (benches/loop_behavioural_plant.v). libvvp keeps
* global state, so one ngspice run can hold only one Icarus instance. Two
* d_cosim instances also need distinct irreversible values, or ngspice crashes.

.param tref = {1/533e6}
.param trelease = 20n
.param tstop = 200n
.csparam tref = {tref}
.csparam trelease = {trelease}
.csparam tstop = {tstop}
.csparam vhalf = {vdd/2}
.option method=trap

vsupply vdd 0 {vdd}
vground vss 0 0

* Reference from a 50 ohm source with 30 ps edges into a kit buffer
vref ref_source vss pulse(0 {vdd} 1n 30p 30p {tref/2-30e-12} {tref})
rref ref_source ref_pad 50
xref ref ref_pad vdd vss sg13g2_buf_2
xref_wire ref vss cparasitic C=5f

* Reset, released after the supply and reference have settled
vrst rst_n vss pwl(0 0 {trelease} 0 {trelease+50e-12} {vdd})

* One threshold: a band between in_low and in_high passes x, and Verilog takes
* 0, x, 1 as two rising edges
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p

* Preset six fine steps above the tt lock code at 533 MHz: range 1, coarse 1,
* fine 13 against (1,1,7) with K = 24
vhigh high vss {vdd}
apreset [high high vss vss high vss vss high vss high high vss vss vss vss high high]
+ [d_preset_en d_pr0 d_pr1 d_pr2 d_pc0 d_pc1 d_pc2 d_pf0 d_pf1 d_pf2 d_pf3 d_pf4
+  d_k0 d_k1 d_k2 d_k3 d_k4] to_digital

* Controller: inputs, then outputs, each vector bit 0 first
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl_cosim.vvp"]
+ delay=50p
actrl [d_uclk d_rst_n d_early d_late d_win
+  d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10
+  d_q11 d_q12 d_q13 d_q14 d_q15 d_q16 d_q17 d_q18 d_q19 d_q20 d_q21
+  d_preset_en d_pr0 d_pr1 d_pr2 d_pc0 d_pc1 d_pc2 d_pf0 d_pf1 d_pf2 d_pf3 d_pf4
+  d_k0 d_k1 d_k2 d_k3 d_k4]
+ [d_arm d_r0 d_r1 d_r2 d_r3 d_r4 d_r5 d_r6 d_c0 d_c1 d_c2 d_c3
+  d_f0 d_f1 d_f2 d_f3 d_f4 d_f5 d_f6 d_f7 d_f8 d_f9 d_f10 d_f11 d_f12 d_f13 d_f14 d_f15
+  d_f16 d_f17 d_f18 d_f19 d_f20 d_f21 d_f22 d_f23 d_f24 d_f25 d_f26 d_f27 d_f28 d_f29 d_f30
+  d_range0 d_range1 d_range2 d_coarse0 d_coarse1 d_coarse2 d_fine0 d_fine1 d_fine2 d_fine3
+  d_fine4 d_lock d_err d_state0 d_state1 d_state2
+  d_sel0 d_sel1 d_sel2 d_sel3 d_sel4 d_sel5 d_sel6 d_sel7 d_rx_en d_pd_en] ctrl_rtl

* Code lines and arm leave through kit buffers, as they will into the line
acode_out [d_arm d_r0 d_r1 d_r2 d_r3 d_r4 d_r5 d_r6 d_c0 d_c1 d_c2 d_c3
+  d_f0 d_f1 d_f2 d_f3 d_f4 d_f5 d_f6 d_f7 d_f8 d_f9 d_f10 d_f11 d_f12 d_f13 d_f14 d_f15
+  d_f16 d_f17 d_f18 d_f19 d_f20 d_f21 d_f22 d_f23 d_f24 d_f25 d_f26 d_f27 d_f28 d_f29 d_f30]
+ [arm_in r0_in r1_in r2_in r3_in r4_in r5_in r6_in c0_in c1_in c2_in c3_in
+  f0_in f1_in f2_in f3_in f4_in f5_in f6_in f7_in f8_in f9_in f10_in f11_in f12_in f13_in
+  f14_in f15_in f16_in f17_in f18_in f19_in f20_in f21_in f22_in f23_in f24_in f25_in
+  f26_in f27_in f28_in f29_in f30_in] to_analog
xbuf_arm arm arm_in vdd vss sg13g2_buf_1
xbuf_r0 r0 r0_in vdd vss sg13g2_buf_1
xbuf_r1 r1 r1_in vdd vss sg13g2_buf_1
xbuf_r2 r2 r2_in vdd vss sg13g2_buf_1
xbuf_r3 r3 r3_in vdd vss sg13g2_buf_1
xbuf_r4 r4 r4_in vdd vss sg13g2_buf_1
xbuf_r5 r5 r5_in vdd vss sg13g2_buf_1
xbuf_r6 r6 r6_in vdd vss sg13g2_buf_1
xbuf_c0 c0 c0_in vdd vss sg13g2_buf_1
xbuf_c1 c1 c1_in vdd vss sg13g2_buf_1
xbuf_c2 c2 c2_in vdd vss sg13g2_buf_1
xbuf_c3 c3 c3_in vdd vss sg13g2_buf_1
xbuf_f0 f0 f0_in vdd vss sg13g2_buf_1
xbuf_f1 f1 f1_in vdd vss sg13g2_buf_1
xbuf_f2 f2 f2_in vdd vss sg13g2_buf_1
xbuf_f3 f3 f3_in vdd vss sg13g2_buf_1
xbuf_f4 f4 f4_in vdd vss sg13g2_buf_1
xbuf_f5 f5 f5_in vdd vss sg13g2_buf_1
xbuf_f6 f6 f6_in vdd vss sg13g2_buf_1
xbuf_f7 f7 f7_in vdd vss sg13g2_buf_1
xbuf_f8 f8 f8_in vdd vss sg13g2_buf_1
xbuf_f9 f9 f9_in vdd vss sg13g2_buf_1
xbuf_f10 f10 f10_in vdd vss sg13g2_buf_1
xbuf_f11 f11 f11_in vdd vss sg13g2_buf_1
xbuf_f12 f12 f12_in vdd vss sg13g2_buf_1
xbuf_f13 f13 f13_in vdd vss sg13g2_buf_1
xbuf_f14 f14 f14_in vdd vss sg13g2_buf_1
xbuf_f15 f15 f15_in vdd vss sg13g2_buf_1
xbuf_f16 f16 f16_in vdd vss sg13g2_buf_1
xbuf_f17 f17 f17_in vdd vss sg13g2_buf_1
xbuf_f18 f18 f18_in vdd vss sg13g2_buf_1
xbuf_f19 f19 f19_in vdd vss sg13g2_buf_1
xbuf_f20 f20 f20_in vdd vss sg13g2_buf_1
xbuf_f21 f21 f21_in vdd vss sg13g2_buf_1
xbuf_f22 f22 f22_in vdd vss sg13g2_buf_1
xbuf_f23 f23 f23_in vdd vss sg13g2_buf_1
xbuf_f24 f24 f24_in vdd vss sg13g2_buf_1
xbuf_f25 f25 f25_in vdd vss sg13g2_buf_1
xbuf_f26 f26 f26_in vdd vss sg13g2_buf_1
xbuf_f27 f27 f27_in vdd vss sg13g2_buf_1
xbuf_f28 f28 f28_in vdd vss sg13g2_buf_1
xbuf_f29 f29 f29_in vdd vss sg13g2_buf_1
xbuf_f30 f30 f30_in vdd vss sg13g2_buf_1

* Route of each code line to the eight stages, about 100 um of wire
xwire_arm arm vss cparasitic C=10f
xwire_r0 r0 vss cparasitic C=10f
xwire_r1 r1 vss cparasitic C=10f
xwire_r2 r2 vss cparasitic C=10f
xwire_r3 r3 vss cparasitic C=10f
xwire_r4 r4 vss cparasitic C=10f
xwire_r5 r5 vss cparasitic C=10f
xwire_r6 r6 vss cparasitic C=10f
xwire_c0 c0 vss cparasitic C=10f
xwire_c1 c1 vss cparasitic C=10f
xwire_c2 c2 vss cparasitic C=10f
xwire_c3 c3 vss cparasitic C=10f
xwire_f0 f0 vss cparasitic C=10f
xwire_f1 f1 vss cparasitic C=10f
xwire_f2 f2 vss cparasitic C=10f
xwire_f3 f3 vss cparasitic C=10f
xwire_f4 f4 vss cparasitic C=10f
xwire_f5 f5 vss cparasitic C=10f
xwire_f6 f6 vss cparasitic C=10f
xwire_f7 f7 vss cparasitic C=10f
xwire_f8 f8 vss cparasitic C=10f
xwire_f9 f9 vss cparasitic C=10f
xwire_f10 f10 vss cparasitic C=10f
xwire_f11 f11 vss cparasitic C=10f
xwire_f12 f12 vss cparasitic C=10f
xwire_f13 f13 vss cparasitic C=10f
xwire_f14 f14 vss cparasitic C=10f
xwire_f15 f15 vss cparasitic C=10f
xwire_f16 f16 vss cparasitic C=10f
xwire_f17 f17 vss cparasitic C=10f
xwire_f18 f18 vss cparasitic C=10f
xwire_f19 f19 vss cparasitic C=10f
xwire_f20 f20 vss cparasitic C=10f
xwire_f21 f21 vss cparasitic C=10f
xwire_f22 f22 vss cparasitic C=10f
xwire_f23 f23 vss cparasitic C=10f
xwire_f24 f24 vss cparasitic C=10f
xwire_f25 f25 vss cparasitic C=10f
xwire_f26 f26 vss cparasitic C=10f
xwire_f27 f27 vss cparasitic C=10f
xwire_f28 f28 vss cparasitic C=10f
xwire_f29 f29 vss cparasitic C=10f
xwire_f30 f30 vss cparasitic C=10f

* Behavioural plant: controls (ref, rst_n, arm, r0..r6, c0..c3), fine lines,
* and status (uclk, early, late, win, q0..q21)
aplant_in [ref rst_n arm r0 r1 r2 r3 r4 r5 r6 c0 c1 c2 c3
+  f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+  f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30]
+ [p_ref p_rst_n p_arm p_r0 p_r1 p_r2 p_r3 p_r4 p_r5 p_r6 p_c0 p_c1 p_c2 p_c3
+  p_f0 p_f1 p_f2 p_f3 p_f4 p_f5 p_f6 p_f7 p_f8 p_f9 p_f10 p_f11 p_f12 p_f13 p_f14 p_f15
+  p_f16 p_f17 p_f18 p_f19 p_f20 p_f21 p_f22 p_f23 p_f24 p_f25 p_f26 p_f27 p_f28 p_f29
+  p_f30] to_digital
.model plant d_cosim simulation="$ROOT/build/rtl/loop_behavioural_plant.so" delay=5p
+ irreversible=2
aplant [p_ref p_rst_n p_arm p_r0 p_r1 p_r2 p_r3 p_r4 p_r5 p_r6 p_c0 p_c1 p_c2 p_c3
+  p_f0 p_f1 p_f2 p_f3 p_f4 p_f5 p_f6 p_f7 p_f8 p_f9 p_f10 p_f11 p_f12 p_f13 p_f14 p_f15
+  p_f16 p_f17 p_f18 p_f19 p_f20 p_f21 p_f22 p_f23 p_f24 p_f25 p_f26 p_f27 p_f28 p_f29
+  p_f30]
+ [p_uclk p_early p_late p_win p_q0 p_q1 p_q2 p_q3 p_q4 p_q5 p_q6 p_q7 p_q8 p_q9 p_q10
+  p_q11 p_q12 p_q13 p_q14 p_q15 p_q16 p_q17 p_q18 p_q19 p_q20 p_q21] plant

* Plant outputs become analog nodes, as the divider, detector and TDC will give
aplant_out [p_uclk p_early p_late p_win p_q0 p_q1 p_q2 p_q3 p_q4 p_q5 p_q6 p_q7 p_q8 p_q9
+  p_q10 p_q11 p_q12 p_q13 p_q14 p_q15 p_q16 p_q17 p_q18 p_q19 p_q20 p_q21]
+ [uclk early late win q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17
+  q18 q19 q20 q21] to_analog
actrl_in [uclk rst_n early late win q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+  q16 q17 q18 q19 q20 q21]
+ [d_uclk d_rst_n d_early d_late d_win d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9
+  d_q10 d_q11 d_q12 d_q13 d_q14 d_q15 d_q16 d_q17 d_q18 d_q19 d_q20 d_q21] to_digital

* Status for the measurements
astatus [d_lock d_err d_range0 d_range1 d_range2 d_coarse0 d_coarse1 d_coarse2
+  d_fine0 d_fine1 d_fine2 d_fine3 d_fine4]
+ [lock_in err range0 range1 range2 coarse0 coarse1 coarse2 fine0 fine1 fine2 fine3 fine4]
+ to_analog
xbuf_lock lock lock_in vdd vss sg13g2_buf_1
xwire_lock lock vss cparasitic C=5f

.control
set num_threads=1
tran 1p $&tstop 0 5p

* locked: lock high now and over the last 16 reference cycles
let window_start = tstop - 16 * tref
meas tran lock_floor min v(lock) from=$&window_start to=$&tstop
meas tran lock_peak max v(lock)
let locked = lock_floor gt vhalf
print locked

* lock time, only where lock rose at all
if lock_peak gt vhalf
  meas tran lock_rise when v(lock)=$&vhalf rise=1
  let lock_time_cycles = (lock_rise - trelease) / tref
  print lock_time_cycles
end

* final code
meas tran range0_end find v(range0) at=$&tstop
meas tran range1_end find v(range1) at=$&tstop
meas tran range2_end find v(range2) at=$&tstop
meas tran coarse0_end find v(coarse0) at=$&tstop
meas tran coarse1_end find v(coarse1) at=$&tstop
meas tran coarse2_end find v(coarse2) at=$&tstop
meas tran fine0_end find v(fine0) at=$&tstop
meas tran fine1_end find v(fine1) at=$&tstop
meas tran fine2_end find v(fine2) at=$&tstop
meas tran fine3_end find v(fine3) at=$&tstop
meas tran fine4_end find v(fine4) at=$&tstop
meas tran err_end find v(err) at=$&tstop
let final_range = (range0_end gt vhalf) + 2 * (range1_end gt vhalf) + 4 * (range2_end gt vhalf)
let final_coarse = (coarse0_end gt vhalf) + 2 * (coarse1_end gt vhalf) + 4 * (coarse2_end gt vhalf)
let final_fine_low = (fine0_end gt vhalf) + 2 * (fine1_end gt vhalf) + 4 * (fine2_end gt vhalf)
let final_fine = final_fine_low + 8 * (fine3_end gt vhalf) + 16 * (fine4_end gt vhalf)
let error_flag = err_end gt vhalf
print final_range final_coarse final_fine error_flag
.endc

.end
