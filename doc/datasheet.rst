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

Figures
-------

Every figure below is from the whole CI run of CIRUN, on the schematics with estimated wire loads.
Block figures are from the decks that the model bench runs at each corner; the model rows are the
phase-domain model fitted to those decks, with the controller RTL in Icarus; the loop rows are the
specification's split run, whose transistor runs start in lock (a three-cycle probe, then ten
cycles one fine step off lock and ten at lock) and whose settling run is the model's.

DATASHEET_TABLES

The logic bench (cocotb on Icarus around the model's plant, typed-in figures of each corner) ran
20 cases with no failure and one listed miss (a wander across a range boundary while locked at
tt, where lock drops for 4 of 48 updates after the range carry), two cases where calibration
cannot succeed (err, never lock), and no unknown output bit of 37 in or after reset.

The whole loop on transistors for 150 ns from preset codes, ``make loop-full``, is recorded in the
design notes. The lock transient in ``doc/lock_transient_tt.png`` is from the whole run at tt of
2026-12-20 on commit dad4d1c, an earlier design (``python3 -m walphase.plots`` on its waveforms).

Not met or not built yet
------------------------

Random jitter (the estimate for the rising-edge strobe multiplexer is not in the model bench yet),
phase spacing under mismatch (21.4 ps at tt against 15 ps, line bench outside CI), the switch
bench's rows (run outside CI; missed at tt and slow before the code-line drivers were fixed), the
controller's flow, the stretch benches and any layout. ``signoff/pending`` lists each with its
reason.
