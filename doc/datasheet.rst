walphase datasheet
==================

walphase takes a 266 to 533 MHz reference and gives eight phases 45° apart, a clock on p8 and a
write strobe on a selected phase (p2 after reset), each driving 50 fF. It runs from one 1.2 V
supply (±5 %) over −40 to 125 °C on IHP SG13G2 sg13_lv devices. The figures below are from the
schematics with estimated wire loads, except the drawn delay stage's own figures (Layout below),
which come from its extracted layout.

Pins of the analog top (``spice/walphase.spice``)
-------------------------------------------------

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - ``pad``
     - in
     - reference from the package, CMOS levels
   * - ``rx_en``
     - in
     - receiver enable; takes effect only while the pad is low
   * - ``rst_n``
     - in
     - divider reset, low active
   * - ``pd_en``
     - in
     - detector enable; low parks early, late and win low
   * - ``arm``
     - in
     - TDC arm: the first reference edge after it rises is counted
   * - ``r0`` to ``r6``
     - in
     - range code, thermometer (range > i)
   * - ``c0`` to ``c3``
     - in
     - coarse code, thermometer
   * - ``f0`` to ``f4``
     - in
     - fine code, binary (f0 least significant)
   * - ``load``
     - in
     - load enable: a toggle with each code move opens every stage's code latches for one
       reference cycle and a third of a period, from the first reference edge after it; the codes
       must stand still from the toggle until the window closes
   * - ``line_run``
     - in
     - low stops the line: its input is held low from the next low half of the reference (the
       line gate's latches are open only while the reference is low), and the load window stays
       open
   * - ``line_hold``
     - in
     - high holds the line's input high from the next low half of the reference, so one rising
       edge enters and every stage loads behind it; used with ``line_run`` low for a stopped move
   * - ``out_en``
     - in
     - output enable: every phase output, the clock and the strobe open and close only while their
       own phase is low; the controller raises it with lock
   * - ``s0`` to ``s7``
     - in
     - strobe select, one-hot (s1 selects p2)
   * - ``uclk``
     - out
     - update clock, reference divided by four
   * - ``early``, ``late``, ``win``
     - out
     - detector decision, held from the falling reference edge
   * - ``q0`` to ``q21``
     - out
     - TDC taps, a thermometer; the count is the number of ones
   * - ``ph1`` to ``ph8``
     - out
     - the eight phases
   * - ``clock``, ``strobe``
     - out
     - through two identical multiplexers
   * - ``vdd_rx``, ``vdd_line``, ``vdd_load``, ``vdd_tdc``, ``vdd_pd``, ``vdd_out``, ``vdd_mux``
     - supply
     - 1.2 V for each block (receiver; line driver, stages and tap buffers; the stages' pulse
       logic, code line buffers and load window; TDC; detector; output buffers; multiplexers), so
       that each can be sensed on its own; tied together in the IP
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V for the rest (divider, line gate, control buffers), and ground

The controller (``rtl/walphase_ctrl.sv`` around ``rtl/ctrl.sv``) runs on ``uclk`` and drives the
code, arm and select pins through kit buffers inside the top. Its register block, standby and
frequency monitor run on ``pclk`` (up to 100 MHz) with synchronisers into the ``uclk`` domain; the
registers are described in "Controller notes". The monitor counts ``uclk`` over the last 512
``pclk`` cycles, every 64 cycles. With its reset thresholds and a 100 MHz ``pclk`` it never flags a
reference inside the band, flags one 1 % or more outside it (below 263.34 or above 538.33 MHz)
within a window and a slice (5.76 µs) of the change, and flags a stopped one within 16 ``pclk``
cycles and the synchronisers. A harmonic check in the detector samples taps 3 and 5 on t0's rise;
when they place the line outside 0.8 to 4/3 of a period (a reference that jumped to twice, one and
a half times or half its frequency while locked), lock falls in that update and the controller
recounts, so lock is never held at other than one period. Each stage takes every code through latches of
its own, loaded after its rising edge has left it, and only inside the load window that ``load``
opens: the controller toggles ``load`` with the code at an update, a window of one reference cycle
and a third of a period opens at the next reference edge, and each stage then loads on its own
rising edge in that window, so the stages load one after another and never while a code line
moves. A move that shortens the line by more than a climb step is made with the line stopped: the
controller holds the line's input low for two updates, moves the codes, lets one rising edge in and
holds the input high for two updates while every stage loads behind it, and restarts the line, five
updates from decision to restart. The outputs stay closed until lock. K, the fine steps per coarse step of an exchange,
resets to 21.

Figures
-------

Every figure below is from the whole CI run of 2026-12-24 on commit b81fa6c, on the schematics with
estimated wire loads. Block figures are from the decks that the model bench runs at
each corner. The model rows are the phase-domain model fitted to those decks, with the controller
RTL in Icarus. The loop rows are the specification's split run, whose transistor runs start in lock
(a three-cycle probe, then ten cycles one fine step off lock with the timed recount due, ten cycles
at lock in service, and six cycles at the fine-heavy lock code of range 0 for the harmonic check),
and whose settling run is the model's. The switch rows are short decks of the top level at 533 MHz
in which the codes make the controller's largest moves. The exchange and a range carry come at
eight instants of the period (no range carry at slow, where 533 MHz locks below a range step), and
two ramp decks play the controller's way from (1, 0, 0) and (0, 4, 0) to the lock code with the
outputs closed (one at slow, where both are stopped moves).

.. list-table:: Block figures (model bench's decks, schematic)
   :header-rows: 1

   * - figure
     - slow
     - tt
     - fast
   * - stage shortest path t0, mean of both edges (ps)
     - 199.34
     - 141.90
     - 103.29
   * - stage longest path (ps)
     - 1100
     - 799.8
     - 599.7
   * - range unit / coarse step / fine step (ps)
     - 107.2 / 25.98 / 1.291
     - 78.2 / 19.71 / 0.951
     - 58.9 / 14.49 / 0.752
   * - fine steps per coarse step
     - 20.1
     - 20.7
     - 19.3
   * - fine range over largest coarse step
     - 1.51
     - 1.47
     - 1.58
   * - code load margin, range / coarse / fine (ps)
     - 74.5 / 198.7 / 212.3
     - 241.3 / 345.7 / 395.0
     - 377.1 / 565.6 / 573.8
   * - TDC tap (ps), count at 533 MHz
     - 403.7, 4
     - 293.1, 6
     - 216.6, 8
   * - detector offset, window (ps)
     - −0.5, −16.5 to 17.5
     - −0.5, −16.5 to 17.5
     - 0.5, −15.5 to 16.5
   * - update clock divide ratio
     - 4
     - 4
     - 4

.. list-table:: Phase-domain model (model bench)
   :header-rows: 1

   * - figure
     - slow
     - tt
     - fast
   * - locks at other than one period, every preset code, count boundary and jump (0)
     - 0
     - 0
     - 0
   * - cases of frequency and preset code (≥ 51)
     - 2923
     - 2968
     - 2934
   * - reference cycles from reset to lock, worst (≤ 200)
     - 122
     - 137
     - 176
   * - reference cycles to relock after standby with 10 °C of drift, worst (≤ 64, missed at fast)
     - 23
     - 44
     - 74
   * - out-of-band references without err or with a wrong lock (0), of cases (≥ 4)
     - 0 of 17
     - 0 of 17
     - 0 of 17

.. list-table:: Closed loop, split run (loop bench)
   :header-rows: 1

   * - figure
     - slow
     - tt
     - fast
   * - lock reached and held (1)
     - 1
     - 1
     - 1
   * - line delay in periods (0.95 to 1.05)
     - 0.9986
     - 1.0000
     - 0.9998
   * - static phase error, mean over the dither (±30 ps)
     - −2.7
     - 0.1
     - −0.5
   * - dither at the line output, peak to peak (≤ 40 ps)
     - 10.2
     - 8.2
     - 6.4
   * - supply power in service (≤ 6 mW at tt)
     - 4.78
     - 5.65
     - 6.86
   * - strobe after the clock edge, less T/4 (±30 ps)
     - −3.4
     - −3.2
     - −3.1
   * - duty cycle error of clock and strobe (≤ 3 %)
     - 1.31
     - 0.54
     - 0.58
   * - model against transistors on a one-step phase step (≤ 20 %)
     - 1.1
     - 2.3
     - 0.4
   * - TDC count read on transistors / in the model
     - 4 / 4
     - 6 / 6
     - 8 / 8
   * - probe: line error at the model's lock code (ps)
     - −10.3
     - 10.4
     - −34.3
   * - harmonic check: one-period margin / 1.5-period margin / tap 5 hold, worst of the hold
       and harmonic runs (ps)
     - 185.1 / 166.6 / 447.1
     - 206.5 / 143.4 / 223.5
     - 208.3 / 141.3 / 323.7
   * - fine-heavy lock code of the harmonic run, and its reference (MHz)
     - (0, 0, 26), 530.2
     - (0, 4, 26), 501.9
     - (2, 0, 26), 521.1
   * - lock code (range, coarse, fine)
     - (0, 0, 25)
     - (0, 4, 11)
     - (2, 0, 19)

Power in service is the hold window at lock with one recount's energy spread over the 256
reference cycles between recounts. Each block has its own supply in the top level, sensed on its
own in the loop deck:

.. list-table:: Supply power by block at 533 MHz in service (loop bench, hold window, mW)
   :header-rows: 1

   * - block
     - slow
     - tt
     - fast
   * - line driver, stages and tap buffers (``vdd_line``)
     - 1.679
     - 2.105
     - 2.877
   * - output buffers into 50 fF (``vdd_out``)
     - 1.085
     - 1.232
     - 1.388
   * - multiplexers (``vdd_mux``)
     - 0.729
     - 0.848
     - 0.972
   * - load pulses, code line buffers, load window (``vdd_load``)
     - 0.610
     - 0.692
     - 0.761
   * - detector (``vdd_pd``)
     - 0.436
     - 0.495
     - 0.557
   * - divider, line gate and control buffers (``vdd``)
     - 0.109
     - 0.123
     - 0.140
   * - receiver (``vdd_rx``)
     - 0.075
     - 0.084
     - 0.095
   * - TDC, idle (``vdd_tdc``)
     - 0.043
     - 0.048
     - 0.055
   * - hold window in all
     - 4.765
     - 5.628
     - 6.845
   * - recount energy (pJ), spread over 256 cycles
     - 7.02
     - 8.34
     - 9.68
   * - in service, row ``power``
     - 4.779
     - 5.646
     - 6.865

The controller's power is not in these figures; it comes with its routed design.

.. list-table:: Code moves at 533 MHz (switch bench)
   :header-rows: 1

   * - figure
     - slow
     - tt
     - fast
   * - narrowest output pulse while the codes move, the select changes and the ramps run (≥ 650 ps)
     - 743.2
     - 801.6
     - 843.3
   * - narrowest pulse in the ramp decks (ps)
     - 898.9
     - 801.6
     - 873.2
   * - clock and strobe delay over exchanges and range carries, peak to peak (≤ 40 ps)
     - 12.4
     - 16.1
     - 14.0
   * - instants of the code change swept, moves run
     - 8, 19
     - 8, 26
     - 8, 26
   * - code lines settled before ld rises (ps)
     - 696
     - 383
     - 293
   * - ld down before the next move (ps)
     - 2894
     - 3272
     - 3516

The logic bench (cocotb on Icarus around the model's plant, typed-in figures of each corner) ran
72 cases with no failure and one listed miss (a dead fine stage at 400 MHz, where lock at one
period is right), six cases where calibration cannot succeed (err, never lock), and no unknown
output bit of 41 in or after reset.

The whole loop on transistors for 150 ns from preset codes (``make loop-full``) ran at tt on
2026-12-21 on commit 5c05d2d, before the load enable, the tap buffers and the present multiplexer:
it locked, with a static phase error of −2.8 ps, a dither of 7.0 ps and 4.63 mW at lock
(schematic). Its lock transient is in ``doc/lock_transient_tt.png`` and its record in the design
notes. It has not been run on this design.

Phase spacing under mismatch (line bench, 20 fixed-seed samples at the corner's lock code, no
per-phase trim): worst adjacent spacing error 10.8 ps at tt in the CI run (none of 20 samples over
15 ps), on the schematic stage; the schematic samples at slow and fast were not run on this design.
With the drawn stage in the line the row fails at tt: the drawn stage's tap buffer is slower than
the replica tap on the line input, so the line locks short of one period and the gap from ph8 to
ph1 carries the difference.

Random jitter
-------------

Added random jitter at the strobe output is an estimate, not a simulated jitter: device noise from
``.noise`` at the bias points of a cycle, weighted by the impulse sensitivity from 48 charge kicks
in one transient, integrated from 10 kHz to half the reference (the notes "Random jitter at the
strobe output"). At slow and 533 MHz it is 0.839 ps rms on the strobe's falling edge and 0.833 ps
on its rising edge (limit 4 ps), on the schematic with estimated wire loads, in the CI run on
commit b81fa6c. The blocks add in power:

.. list-table:: Random jitter estimate by block, slow, strobe fall (model bench)
   :header-rows: 1

   * - block
     - ps rms
   * - receiver (rx)
     - 0.215
   * - line driver (drv)
     - 0.118
   * - six stages
     - 0.443
   * - tap buffer (t6)
     - 0.240
   * - strobe multiplexer (smux)
     - 0.622
   * - output buffer (obuf)
     - 0.059
   * - strobe, fall
     - 0.839

The thermal part is 0.792 ps and the flicker part 0.278 ps.

Layout
------

The delay stage is drawn in Magic from the kit's MOS generators and kit cells, and signed off on
its own in ``signoff/stage.toml`` (``signoff run`` on commit c66f1fe and in the CI run on commit b81fa6c, SIGNOFF PASS): the kit's
KLayout DRC deck, LVS (424 devices, 231 nets), capacitance-only extraction, a planted layout slip
that LVS catches, and the stage bench on the extracted stage with the planned stage-to-stage wire.

.. list-table::
   :header-rows: 1

   * - drawn stage (extracted, stage bench, commit c66f1fe)
     - slow
     - tt
     - fast
   * - t0, row ``stage_shortest_drawn`` (≤ 210 ps)
     - 207.5
     - 145.9
     - 104.9
   * - code load margin, range / coarse / fine (ps)
     - 43.5 / 71.8 / 14.3
     - 201.4 / 240.6 / 236.8
     - 344.5 / 426.5 / 358.0

The stage is 194.5 µm by 35.2 µm (6,843.9 µm²) and holds 872.1 fF of wiring. Eight stages come to
about 0.055 mm² before the TDC, detector, multiplexers, buffers and the controller. The drawn stage
is not yet in the benches of walphase, so the figures of the rest of this datasheet come from the
schematics.

Not met or not built yet
------------------------

The extracted stage in the benches of walphase, the controller's flow and the IP's total power with
it, the stretch benches, row ``relock_standby`` at fast (74 cycles), and CI within 45 minutes
(74.2 minutes in the run on commit 9e33a86);
``signoff/pending`` lists the rows with their reasons.
