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

Every figure below is from the whole CI run of 2026-12-23 on commit ec34903 (the run on commit
65ce654, with the same code, gave the same figures), on the schematics
with estimated wire loads (the stage's pulse lines at their drawn values). Block figures are from the decks that the model bench runs at each
corner; the model rows are the phase-domain model fitted to those decks, with the controller RTL in
Icarus; the loop rows are the specification's split run, whose transistor runs start in lock (a
three-cycle probe, then ten cycles one fine step off lock and ten at lock) and whose settling run
is the model's; the switch rows are short decks of the top level at 533 MHz in which the codes make
the controller's largest moves, and the exchange and a range carry come at eight instants of the
period (no range carry at slow, where 533 MHz locks three coarse steps below one).

.. list-table:: Block figures (model bench's decks, schematic)
   :header-rows: 1

   * - figure
     - slow
     - tt
     - fast
   * - stage shortest path t0, mean of both edges (ps)
     - 194.61
     - 138.93
     - 101.47
   * - stage longest path (ps)
     - 1093.8
     - 796.6
     - 596.8
   * - range unit / coarse step / fine step (ps)
     - 107.1 / 25.95 / 1.233
     - 78.0 / 19.66 / 0.914
     - 59.0 / 14.40 / 0.722
   * - fine steps per coarse step
     - 21.1
     - 21.5
     - 19.9
   * - fine range over largest coarse step
     - 1.46
     - 1.43
     - 1.52
   * - narrowest output pulse while the range steps (ps)
     - 758
     - 872
     - 896
   * - code load margin (ps)
     - 21.6
     - 285.1
     - 461.3
   * - TDC tap (ps), capture offset (ps)
     - 403.7, 126.4
     - 293.1, 90.8
     - 216.6, 61.8
   * - TDC count at 533 / 400 / 266 MHz
     - 4 / 5 / 8
     - 6 / 8 / 12
     - 8 / 11 / 17
   * - detector offset, window (ps)
     - −0.5, −16.5 to 17.5
     - −0.5, −16.5 to 17.5
     - 0.5, −16.5 to 16.5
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
     - 2926
     - 2967
     - 2932
   * - reference cycles from reset to lock, worst (≤ 200)
     - 189
     - 176
     - 175
   * - reference cycles to relock after standby with 10 °C of drift, worst (≤ 64)
     - 23
     - 46
     - 25
   * - out-of-band references without err or with a wrong lock (0), of cases (≥ 4)
     - 0 of 17
     - 0 of 17
     - 0 of 17
   * - line drift of the stage over temperature (ppm/°C)
     - 183
     - 328
     - 186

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
     - 0.9990
     - 0.9974
     - 0.9982
   * - static phase error, mean over the dither (±30 ps)
     - −1.8
     - −4.8
     - −3.4
   * - dither at the line output, peak to peak (≤ 40 ps)
     - 10.3
     - 7.8
     - 5.8
   * - supply power at lock (≤ 6 mW at tt, missed)
     - 5.04
     - 6.15
     - 7.47
   * - strobe after the clock edge, less T/4 (±30 ps)
     - −2.3
     - 0.2
     - −1.4
   * - duty cycle error of clock and strobe (≤ 3 %)
     - 1.00
     - 0.55
     - 0.57
   * - model against transistors on a one-step phase step (≤ 20 %)
     - 0.3
     - 7.3
     - 8.7
   * - TDC count read on transistors / in the model
     - 4 / 4
     - 6 / 6
     - 8 / 8
   * - probe: line error at the model's lock code (ps)
     - 10.8
     - 12.5
     - −24.9
   * - harmonic check at lock: flags raised after the first update / least time from its clock
       to an edge of a flop's input (ps)
     - 0 / 122
     - 0 / 192
     - 0 / 148
   * - lock code (range, coarse, fine)
     - (0, 1, 9)
     - (0, 4, 14)
     - (2, 0, 22)

.. list-table:: Code moves at 533 MHz (switch bench)
   :header-rows: 1

   * - figure
     - slow
     - tt
     - fast
   * - narrowest output pulse while the codes move and the select changes (≥ 650 ps)
     - 729.1
     - 785.0
     - 847.8
   * - clock and strobe delay over exchanges and range carries, peak to peak (≤ 40 ps)
     - 4.9
     - 15.7
     - 18.7
   * - instants of the code change swept, moves run
     - 8, 14
     - 8, 22
     - 8, 22
   * - code lines settled before ld rises (ps)
     - 711
     - 527
     - 397
   * - ld down before the next move (ps)
     - 1615
     - 1807
     - 1936

The logic bench (cocotb on Icarus around the model's plant, typed-in figures of each corner) ran
65 cases with no failure and two listed misses (a dead fine stage at 400 MHz, where lock at one
period is right, and a ramp step that shortens the fitted line by 1.248 coarse steps at fast), six
cases where calibration cannot succeed (err, never lock), and no unknown output bit of 38 in or
after reset.

The whole loop on transistors for 150 ns from preset codes (``make loop-full``) ran at tt on
2026-12-21 on commit 5c05d2d, before the load enable, the tap buffers and the present multiplexer:
it locked, with a static phase error of −2.8 ps, a dither of 7.0 ps and 4.63 mW at lock
(schematic). Its lock transient is in ``doc/lock_transient_tt.png`` and its record in the design
notes. It has not been run on this design.

Phase spacing under mismatch (line bench, 20 fixed-seed samples at the corner's lock code, no
per-phase trim): worst adjacent spacing error 12.2 ps at tt in the CI run (none of 20 samples over
15 ps). Slow and fast were not run on this design; on commit 71931c4, before the load pulse was
resized, they gave 20.6 ps (2 over) and 8.5 ps.

Random jitter
-------------

Added random jitter at the strobe output is an estimate, not a simulated jitter: device noise from
``.noise`` at the bias points of a cycle, weighted by the impulse sensitivity from 46 charge kicks
in one transient, integrated from 10 kHz to half the reference (the notes "Random jitter at the strobe output"). At slow
and 533 MHz it is 0.849 ps rms on the strobe's falling edge and 0.834 ps on its rising edge
(limit 4 ps), on the schematic with estimated wire loads. The blocks add in power:

.. list-table:: Random jitter estimate by block, slow, strobe fall (model bench)
   :header-rows: 1

   * - block
     - ps rms
   * - receiver (rx)
     - 0.214
   * - line driver (drv)
     - 0.121
   * - six stages
     - 0.459
   * - tap buffer (t6)
     - 0.242
   * - strobe multiplexer (smux)
     - 0.623
   * - output buffer (obuf)
     - 0.059
   * - strobe, fall
     - 0.849

The thermal part is 0.802 ps and the flicker part 0.280 ps.

Layout
------

The delay stage is drawn in Magic from the kit's MOS generators and kit cells, and signed off on
its own in ``signoff/stage.toml`` (SIGNOFF PASS in the CI runs on commits 65ce654 and ec34903): the kit's KLayout
DRC deck, LVS (443 devices after merged fingers, 22 ports), capacitance-only extraction, a planted
layout slip that LVS catches, and the stage bench on the extracted stage. The devices of the
shortest path and the range units are drawn in the style of standard cells.

.. list-table::
   :header-rows: 1

   * - drawn stage (extracted, stage bench)
     - slow
     - tt
     - fast
   * - t0, row ``stage_shortest_drawn`` (≤ 210 ps)
     - 202.9
     - 142.9
     - 103.1
   * - range unit (ps), schematic in brackets
     - out of order (see below)
     - 80.4 (78.0)
     - 59.1 (59.0)
   * - coarse step / fine step (ps)
     - 25.59 / 1.175
     - 19.18 / 0.866
     - 14.04 / 0.680
   * - code load margin (ps)
     - −168.5
     - 176.3
     - 388.0

The stage is 185.1 µm by 35.2 µm (6,510 µm²) and holds 746 fF of wiring. Eight stages come to
about 0.052 mm² before the TDC, detector, multiplexers, buffers and the controller. At slow the
code load of the drawn stage ends after the falling edge has entered it, so the bench's range
points there take the next point's code; that, and the wire between stages, keep the drawn stage
out of the benches of walphase for now. The figures of the rest of this datasheet come from the
schematics.

Not met or not built yet
------------------------

Phase spacing under mismatch at tt and slow (above), the extracted stage in the benches of
walphase, the second planted circuit fault, the controller's flow and the IP's total power with it,
and the stretch benches; ``signoff/pending`` lists each with its reason.
