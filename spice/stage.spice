* walphase delay stage

.subckt stage in out tap r0 r1 r2 r3 r4 r5 r6 c0 c1 c2 c3 f0 f1 f2 f3 f4 ld vdd_load vdd vss

* range selector
Xunit0 in fwd0 ret1 coarse t0 tb0 vdd vss rdu
Xunit1 fwd0 fwd1 ret2 ret1 t1 tb1 vdd vss rdu
Xunit2 fwd1 fwd2 ret3 ret2 t2 tb2 vdd vss rdu
Xunit3 fwd2 fwd3 ret4 ret3 t3 tb3 vdd vss rdu
Xunit4 fwd3 fwd4 ret5 ret4 t4 tb4 vdd vss rdu
Xunit5 fwd4 fwd5 ret6 ret5 t5 tb5 vdd vss rdu
Xunit6 fwd5 fwd6 ret7 ret6 t6 tb6 vdd vss rdu
Xunit7 fwd6 fwd7 vdd ret7 vss vdd vdd vss rdu

* code load pulse, once the rising edge has left the stage, while ld is high
* The pulse logic has its own supply, vdd_load, so that the loop deck can sense it.
* The pulse takes the tap buffer's second inverter, so the tap carries no gate
* whose load moves with ld, and the line input's replica tap copies this load
* there. An inv_2 there, not an inv_1, settles the loads 14 ps sooner at slow,
* since early is a slower node than a kit buffer's output.
* ld enters at both ends of the delay chain and not on the edge's own path, which
* then reaches the pulse gates through two inverters and no NOR stack (62 ps
* sooner at slow than through a NOR). While ld is low the delay chain is quiet
* and armed holds every pulse gate shut. A nand3_1 gate that took ld as well was
* too weak to swing its output within the pulse. The chain's seven gates keep the
* pulse wide enough to swing every pulse line fully at slow.
* ld opens at the first reference edge after the codes move and closes one cycle
* later (load_window), so every stage takes one whole code in that window and
* none while a code line moves. At 533 MHz the switch bench, sweeping the move
* over the period, found the code lines settled at least 381 ps (fast), 499 ps
* (tt) and 674 ps (slow) before ld rises, and ld down at least 1,386 ps (slow)
* before the next move. The codes settle a fixed time after the update edge while
* the window is counted in reference edges, so at 266 MHz each margin grows by
* the 1.88 ns that the period grows.
* ld passes a latch that is open only while the tap is low, so a stage whose tap
* is high when ld rises waits for its next rising edge: the stages then load one
* after another with the edge, never three or four at once, whose latches sagged
* the coarse line and kept a rising coarse bit out.
Xtap_in tap_b tap_early vdd_load vss sg13g2_inv_2
Xld_hold ld_s ld tap_b vdd_load vss sg13g2_dlhq_1
Xld_b ld_b ld_s vdd_load vss sg13g2_inv_1
Xtap_copy tap_d tap_b vdd_load vss sg13g2_inv_4
Xdelay1 delay1 tap_d ld_s vdd_load vss sg13g2_nand2_1
Xdelay2 delay2 delay1 vdd_load vss sg13g2_inv_1
Xdelay3 delay3 delay2 vdd_load vss sg13g2_inv_1
Xdelay4 delay4 delay3 vdd_load vss sg13g2_inv_1
Xdelay5 delay5 delay4 vdd_load vss sg13g2_inv_1
Xdelay6 delay6 delay5 vdd_load vss sg13g2_inv_1
Xarmed armed delay6 ld_b vdd_load vss sg13g2_nor2_1

* pulse drivers, one pair for each coarse and fine group beside its latches
* Each group has its own pulse gate, which drives pulse_b, and an and2_2 beside it
* for pulse. The pass PMOS that writes a one then opens one stage after the edge
* reaches the gate, not three, and each gate drives only its own group's lines.
* Every group's pulse comes from an and2_2 of its own rather than from an
* inverter behind its heavy pulse_b line. A zero passes through the NMOS, so it
* is written that much sooner (120 to 160 ps at slow for the coarse and fine
* groups with the drawn lines).
Xpulse_b_coarse pulse_b_coarse tap_d armed vdd_load vss sg13g2_nand2_2
Xpulse_coarse pulse_coarse tap_d armed vdd_load vss sg13g2_and2_2
Xpulse_b_fine pulse_b_fine tap_d armed vdd_load vss sg13g2_nand2_2
Xpulse_fine pulse_fine tap_d armed vdd_load vss sg13g2_and2_2

* range pulse, straight from early
* The range latches take only pulse_b. An and2_2 on early and an inv_8 pull the
* line down through one wide NMOS. The nand2_2 on tap_d came after tap_in and
* tap_copy, which also drive the ld latch and the delay chain, and pulled its line
* down through a stack. The and2_2 adds a gate to early, so the line input's
* replica tap carries one too.
Xpulse_on pulse_on tap_early armed vdd_load vss sg13g2_and2_2
Xpulse_b_range pulse_b_range pulse_on vdd_load vss sg13g2_inv_8

* code latches
Xlatch0 pulse_b_range r0 t0 tb0 vdd vss relatch
Xlatch1 pulse_b_range r1 t1 tb1 vdd vss relatch
Xlatch2 pulse_b_range r2 t2 tb2 vdd vss relatch
Xlatch3 pulse_b_range r3 t3 tb3 vdd vss relatch
Xlatch4 pulse_b_range r4 t4 tb4 vdd vss relatch
Xlatch5 pulse_b_range r5 t5 tb5 vdd vss relatch
Xlatch6 pulse_b_range r6 t6 tb6 vdd vss relatch
Xlatch_c0 pulse_coarse pulse_b_coarse c0 coarse_b0 vdd vss clatch
Xlatch_c1 pulse_coarse pulse_b_coarse c1 coarse_b1 vdd vss clatch
Xlatch_c2 pulse_coarse pulse_b_coarse c2 coarse_b2 vdd vss clatch
Xlatch_c3 pulse_coarse pulse_b_coarse c3 coarse_b3 vdd vss clatch
Xlatch_f0 pulse_fine pulse_b_fine f0 fine_b0 vdd vss clatch
Xlatch_f1 pulse_fine pulse_b_fine f1 fine_b1 vdd vss clatch
Xlatch_f2 pulse_fine pulse_b_fine f2 fine_b2 vdd vss clatch
Xlatch_f3 pulse_fine pulse_b_fine f3 fine_b3 vdd vss clatch
Xlatch_f4 pulse_fine pulse_b_fine f4 fine_b4 vdd vss clatch

* coarse loads
Xcoarse0 coarse coarse_b0 vdd vss cdu
Xcoarse1 coarse coarse_b1 vdd vss cdu
Xcoarse2 coarse coarse_b2 vdd vss cdu
Xcoarse3 coarse coarse_b3 vdd vss cdu

* fine stage and tap buffer
Xfine coarse out fine_b0 fine_b1 fine_b2 fine_b3 fine_b4 vdd vss fine
Xtap tap tap_early out vdd vss tapbuf

* wire estimates
* The load path keeps the estimates of the first grouped drawing, below the drawn values:
* most of the drawn group lines' capacitance couples neighbouring lines of one group, and
* put to ground here it timed the code load 74 to 309 ps later than the extracted stage at
* slow. The stage's own sign-off times the code load on the extracted stage. The range
* group carries the drawn capacitance of its pulse line and latch outputs to the rails
* and code lines only, and leaves out their coupling to t, tb and the latches' own nodes.
XCcoarse coarse vss cparasitic C=1f
XCout out vss cparasitic C=1f
XCfwd0 fwd0 vss cparasitic C=0.5f
XCfwd1 fwd1 vss cparasitic C=0.5f
XCfwd2 fwd2 vss cparasitic C=0.5f
XCfwd3 fwd3 vss cparasitic C=0.5f
XCfwd4 fwd4 vss cparasitic C=0.5f
XCfwd5 fwd5 vss cparasitic C=0.5f
XCfwd6 fwd6 vss cparasitic C=0.5f
XCret1 ret1 vss cparasitic C=0.5f
XCret2 ret2 vss cparasitic C=0.5f
XCret3 ret3 vss cparasitic C=0.5f
XCret4 ret4 vss cparasitic C=0.5f
XCret5 ret5 vss cparasitic C=0.5f
XCret6 ret6 vss cparasitic C=0.5f
XCret7 ret7 vss cparasitic C=0.5f
XCt0 t0 vss cparasitic C=3f
XCtb0 tb0 vss cparasitic C=3f
XCt1 t1 vss cparasitic C=3f
XCtb1 tb1 vss cparasitic C=3f
XCt2 t2 vss cparasitic C=3f
XCtb2 tb2 vss cparasitic C=3f
XCt3 t3 vss cparasitic C=3f
XCtb3 tb3 vss cparasitic C=3f
XCt4 t4 vss cparasitic C=3f
XCtb4 tb4 vss cparasitic C=3f
XCt5 t5 vss cparasitic C=3f
XCtb5 tb5 vss cparasitic C=3f
XCt6 t6 vss cparasitic C=3f
XCtb6 tb6 vss cparasitic C=3f
XCtap_d tap_d vss cparasitic C=3f
XCarmed armed vss cparasitic C=3f
XCpulse_on pulse_on vss cparasitic C=2f
XCpulse_b_range pulse_b_range vss cparasitic C=12f
XCpulse_coarse pulse_coarse vss cparasitic C=4f
XCpulse_b_coarse pulse_b_coarse vss cparasitic C=5f
XCpulse_fine pulse_fine vss cparasitic C=5f
XCpulse_b_fine pulse_b_fine vss cparasitic C=6f
XCcoarse_b0 coarse_b0 vss cparasitic C=1f
XCcoarse_b1 coarse_b1 vss cparasitic C=1f
XCcoarse_b2 coarse_b2 vss cparasitic C=1f
XCcoarse_b3 coarse_b3 vss cparasitic C=1f
XCfine_b0 fine_b0 vss cparasitic C=1f
XCfine_b1 fine_b1 vss cparasitic C=1f
XCfine_b2 fine_b2 vss cparasitic C=1f
XCfine_b3 fine_b3 vss cparasitic C=1f
XCfine_b4 fine_b4 vss cparasitic C=1f
.ends stage
