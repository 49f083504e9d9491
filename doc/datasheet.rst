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
its own, loaded after its rising edge has left it. K, the fine steps per coarse step of an exchange,
resets to 21.

Block figures
-------------

From the block benches, ``signoff sim signoff/walphase.toml BENCH --corner C`` on the schematics.

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - tt
     - fast
   * - stage shortest path t0 (ps)
     - 190.7
     - 136.2
     - 99.5
   * - stage longest path (ps)
     - 1053.8
     - 765.4
     - 568.4
   * - range unit / coarse step / fine step (ps)
     - 102.7 / 25.9 / 1.13
     - 74.3 / 19.6 / 0.85
     - 55.3 / 14.4 / 0.67
   * - fine range over largest coarse step
     - 1.34
     - 1.33
     - 1.42
   * - TDC unit (ps)
     - 98.2
     - 71.3
     - 52.7
   * - TDC count at 533 / 400 / 266 MHz
     - 4 / 6 / 9
     - 6 / 8 / 12
     - 8 / 11 / 17
   * - detector offset (ps)
     - −0.5
     - −0.5
     - 0.5
   * - detector window half-width (ps)
     - 17
     - 17
     - 16.5
   * - receiver delay (ps), duty cycle (%)
     - 249.8, 50.2
     - 184.1, 50.1
     - 141.1, 49.9
   * - multiplexer delay (ps), spread over inputs (ps)
     - 236.8, 1.8
     - 162.2, 1.4
     - 116.7, 0.9
   * - output buffer delay into 50 fF (ps), edge 20 to 80 % (ps)
     - 170.7, 59.0
     - 120.6, 42.2
     - 87.3, 31.2
   * - update clock divide ratio
     - 4
     - 4
     - 4

Closed loop
-----------

The ``loop`` bench runs every block as transistors with the controller RTL in Icarus through
ngspice d_cosim, at 533 MHz, from preset codes six fine steps short of lock.

.. list-table::
   :header-rows: 1

   * - figure (limit)
     - slow
     - tt
     - fast
   * - lock reached and held (1)
     - 1
     - 1
     - 1
   * - line delay in periods (0.95 to 1.05)
     - 0.9962
     - 0.9960
     - 0.9978
   * - static phase error, mean over the dither (±30 ps)
     - −7.0
     - −7.5
     - −4.1
   * - dither at the line output, peak to peak (≤ 40 ps)
     - 10.7
     - 7.3
     - 6.7
   * - supply power at lock (≤ 6 mW at tt)
     - 2.40
     - 3.08
     - 3.83
   * - strobe after the clock edge, less T/4 (±30 ps)
     - −11.7
     - −9.3
     - −5.9
   * - first line cycle from which the phase error stays within 20 ps, counted from the first
       edge through the line
     - 31
     - 27
     - 27
   * - preset (range, coarse, fine)
     - (0, 1, 8)
     - (1, 0, 20)
     - (2, 1, 7)

From the whole CI run of 2026-12-20 on commit dad4d1c, schematics with estimated wire loads. The
lock transient at tt of that run is plotted in ``doc/lock_transient_tt.png`` (``python3 -m
walphase.plots`` on the waveforms the loop bench left in its folder).

Not built or not met yet
------------------------

The phase-domain model and its rows (one period from every preset, lock time, relock after standby,
out-of-range references, random jitter), the line bench under mismatch, the switch bench, the
register port, standby, the frequency monitor, the watchdog, the controller's flow and any layout.
``signoff/pending`` lists each with its reason.
