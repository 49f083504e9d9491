walphase datasheet
==================

walphase takes a 266 to 533 MHz reference and gives eight phases 45° apart, a clock on p8 and a
write strobe on a selected phase (p2 after reset), each driving 50 fF. It runs from one 1.2 V
supply (±5 %) over −40 to 125 °C on IHP SG13G2 sg13_lv devices. The figures below are from the
schematics with estimated wire loads; nothing is laid out yet.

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
     - load enable: a toggle with each code move opens every stage's code latches for two
       reference cycles, from the first reference edge after it; the codes must stand still from
       the toggle until the window closes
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
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V

The controller (``rtl/walphase_ctrl.sv`` around ``rtl/ctrl.sv``) runs on ``uclk`` and drives the
code, arm and select pins through kit buffers inside the top. Its register block, standby and
frequency monitor run on ``pclk`` (up to 100 MHz) with synchronisers into the ``uclk`` domain; the
registers are described in ``doc/notes_ctrl.rst``. Each stage takes every code through latches of
its own, loaded after its rising edge has left it, and only inside the load window that ``load``
opens: the controller toggles ``load`` with the code at an update, a window of two reference
cycles opens at the next reference edge, and each stage then loads on its own first rising edge in
that window, so the stages load one after another and never while a code line moves. K, the fine steps per coarse step of an exchange,
resets to 21.

Figures
-------

Every figure below is from the whole CI run of 2026-12-22 on commit 5e2238d, on the schematics with estimated wire loads.
Block figures are from the decks that the model bench runs at each corner; the model rows are the
phase-domain model fitted to those decks, with the controller RTL in Icarus; the loop rows are the
specification's split run, whose transistor runs start in lock (a three-cycle probe, then ten
cycles one fine step off lock and ten at lock) and whose settling run is the model's.

.. list-table:: Block figures (model bench's decks, schematic)
   :header-rows: 1

   * - figure
     - slow
     - tt
     - fast
   * - stage shortest path t0, mean of both edges (ps)
     - 190.8
     - 136.3
     - 99.6
   * - stage longest path (ps)
     - 1073.0
     - 782.8
     - 581.0
   * - range unit / coarse step / fine step (ps)
     - 104.5 / 25.94 / 1.222
     - 76.3 / 19.67 / 0.906
     - 57.5 / 14.46 / 0.718
   * - fine steps per coarse step
     - 21.2
     - 21.7
     - 20.1
   * - fine range over largest coarse step
     - 1.44
     - 1.41
     - 1.51
   * - narrowest output pulse while the range steps (ps)
     - 851
     - 872
     - 895
   * - TDC tap (ps), capture offset (ps)
     - 393.9, 130.2
     - 286.2, 84.3
     - 211.8, 62.2
   * - TDC count at 533 / 400 / 266 MHz
     - 4 / 6 / 9
     - 6 / 8 / 12
     - 8 / 11 / 17
   * - detector offset, window (ps)
     - -0.5, -16.5 to 17.5
     - -0.5, -16.5 to 17.5
     - 0.5, -16.5 to 16.5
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
   * - locks at other than one period, every preset code and count boundary (0)
     - 0
     - 0
     - 0
   * - cases of frequency and preset code (≥ 51)
     - 2896
     - 2929
     - 2891
   * - reference cycles from reset to lock, worst (≤ 200)
     - 189
     - 165
     - 149
   * - reference cycles to relock after standby with 10 °C of drift, worst (≤ 64)
     - 27
     - 62
     - 24
   * - out-of-band references without err or with a wrong lock (0), of cases (≥ 4)
     - 0 of 13
     - 0 of 13
     - 0 of 13
   * - line drift of the stage over temperature (ppm/°C)
     - 177
     - 345
     - 191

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
     - 0.9968
     - 0.9968
     - 0.9977
   * - static phase error, mean over the dither (±30 ps)
     - -6.0
     - -5.9
     - -4.4
   * - dither at the line output, peak to peak (≤ 40 ps)
     - 10.1
     - 7.8
     - 5.9
   * - supply power at lock (≤ 6 mW at tt)
     - 4.15
     - 5.08
     - 6.28
   * - strobe after the clock edge, less T/4 (±30 ps)
     - 2.5
     - 2.0
     - 2.0
   * - duty cycle error of clock and strobe (≤ 3 %)
     - 1.16
     - 0.26
     - 1.08
   * - model against transistors on a one-step phase step (≤ 20 %)
     - 7.3
     - 8.1
     - 10.1
   * - TDC count read on transistors / in the model
     - 4 / 4
     - 6 / 6
     - 8 / 8
   * - probe: line error at the model's lock code (ps)
     - 8.1
     - 11.9
     - 10.0
   * - lock code (range, coarse, fine)
     - (0, 1, 12)
     - (0, 4, 17)
     - (2, 1, 8)

The logic bench (cocotb on Icarus around the model's plant, typed-in figures of each corner) ran
20 cases with no failure and one listed miss (a wander across a range boundary while locked at
tt, where lock drops for 4 of 48 updates after the range carry), two cases where calibration
cannot succeed (err, never lock), and no unknown output bit of 37 in or after reset.

The whole loop on transistors for 150 ns from preset codes (``make loop-full``) ran at tt on
2026-12-21 on commit 5c05d2d, whose circuits and controller are those of this design: it locked,
with a static phase error of −2.8 ps, a dither of 7.0 ps and 4.63 mW at lock (schematic). Its lock
transient is in ``doc/lock_transient_tt.png`` and its record in the design notes.

The switch bench (``benches/design.toml``, outside CI) ran at tt, slow and fast on commit 5c05d2d
(schematic): the narrowest output pulse while the codes make the controller's largest moves and the
strobe select changes was 794.8, 705.9 and 791.7 ps (row ``glitch_free``, at least 650 ps), and the
exchange moved the clock and strobe edges by 11.4, 30.0 and 10.7 ps peak to peak (row
``dither_exchange``, at most 40 ps).

Not met or not built yet
------------------------

Random jitter (the estimate for the rising-edge strobe multiplexer is not in the model bench yet),
phase spacing under mismatch (21.4 ps at tt and 27.8 ps at slow against 15 ps, 13.3 ps at fast, line
bench outside CI), the switch bench's rows (met, but run outside CI), the smux's duty cycle at the
slow-cold and fast-hot crossings, the controller's flow, the stretch benches and any layout.
``signoff/pending`` lists each with its reason.
