Phase spacing of the line
=========================

The line bench measures how evenly the eight phases divide the line when the loop holds it at one
period of 533 MHz. It is the command bench ``line`` of ``signoff/walphase.toml``
(``python3 -m walphase.line``) and gives row phase_spacing its figure ``spacing_error_ps``. Signoff
runs it at tt, slow and fast for each of the row's 20 mismatch samples, in CI. Every sample is one
run of about 3.5 ns at the corner's nominal lock code. Everything here is from the schematics with
estimated wire loads.

The deck
--------

The deck is the top level itself, cut down to the path of the phases. ``line_top()`` reads the
``walphase`` subcircuit from the netlist that signoff hands over and leaves out the TDC, the
detector and both multiplexers with their output buffers, and the kit buffers that carry only those
blocks' controls (arm, the detector enable and the strobe select). What each of them puts on the
nets that it shares with the line stays as a copy: the TDC's reference buffer on ``ck``, two
``sg13g2_buf_1`` for the detector's inputs on t0 and t8, and the inverter that each multiplexer puts
on every tap, with its own two loads. These are the copies that walphase.spice already places on t0
and on t1 to t7, so every tap from t0 to t8 carries the same gates, and ``tests/test_line.py``
checks that against the stage's own tap load. The receiver, the line driver, the replica tap, the
divider, the load window, the eight output buffers and every wire estimate are the top level's own,
so a change to a cell or to walphase.spice reaches the bench without an edit.

The reference comes from a 50 Ω source with 100 ps edges into the pad, and each phase output
drives a 50 fF pin. The codes are static. DC sources feed the top level's kit code buffers, load
is held low, and every stage's code latches are preset with ``.ic``.

The reference starts high, with the receiver's enable latch preset on, so the line is full at the
DC point. The source falls at 0.1 ns and rises again half a period later, and that rising edge is
the one we measure. Each stage therefore sees a real low half period before the edge, as in
operation (see "First edge slow from the DC point" below). The run stops once ph8 has risen.

The figure
----------

The loop trims the line as a whole and never a phase, so the spacings are judged against the
line's own delay. With D the delay of the edge from t0 to t8, where the detector compares, the
eight spacings are ph1 to ph2 up to ph7 to ph8, and the wrap from ph8 to ph1 + D. Each less D/8
is a spacing error, and ``spacing_error_ps`` is the largest of the eight in magnitude. The eight
errors add up to zero. For example, at tt sample 1 the spacing from ph3 to ph4 is 14.2 ps longer
than D/8, and no other is further off, so the figure is 14.2 ps with ``worst_interval`` 3.

Only rising edges count. The loop locks the rising edge, clock and strobe are built from rising
edges in ``smux``, and the falling edges follow the code differently (design review V4), so their
spacing says nothing about what the PHY sees.

Taking D in place of the period leaves two things out of the figure. The first is the mismatch of
the line's total delay, which the loop removes by moving the code. The second is the residual of
the locked line against the period, 7/8 of which the real wrap carries. That residual is judged by
the static_phase_error and dither rows, not by this one.

The bench prints these figures:

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``spacing_error_ps``
     - largest spacing error, in magnitude (ps)
   * - ``spacing_excursion_ps``
     - the same spacing error with its sign (ps)
   * - ``worst_interval``
     - 1 for ph1 to ph2 up to 7 for ph7 to ph8, 8 for the wrap
   * - ``line_delay_error_ps``
     - D less one period (ps)
   * - ``lock_range``, ``lock_coarse``, ``lock_fine``
     - the code of the run
   * - ``cpu_s``
     - CPU time of the ngspice process (s)
   * - ``analysis_s``
     - ngspice's own analysis time, from the log (s, elapsed)

Lock codes
----------

Every sample runs at the nominal lock code of its corner, with no search. The codes are a table,
``LOCK_CODES`` in ``walphase/line.py``, with the time from the source's rising edge to ph8 less D,
which sets the end of the run. Bench ``line_code`` of ``benches/design.toml``
(``python3 -m walphase.line code``) finds both on the nominal design at one corner and prints the
table entry to paste. It searches as the line bench once did for every sample. The first run is at
the table's code, the next one moves the fine code by the error over the line step, with the step
fitted to the runs so far, and a code is taken once its error is within 0.4 of a step or its
neighbour towards one period has been run. It refuses a header with mismatch models.

.. code-block:: console

   $ signoff sim benches/design.toml line_code --corner slow --out /tmp/line-code
   ...
   LOCK_CODES entry: "slow": (loop.Code(0, 1, 12), 0.688),

The table holds these entries, found by ``line_code`` on commit 728c98b, with each stage's load
latch and the stages' and tap buffers' repeated devices (runs of ``signoff sim benches/design.toml
line_code --corner C``):

.. list-table::
   :header-rows: 1

   * - corner
     - lock code
     - line delay error (ps)
     - line step (ps)
     - source to ph8, less D (ns)
     - nominal spacing error (ps)
   * - tt
     - 0 4 14
     - +0.91
     - 8.0
     - 0.525
     - 0.52 (ph1 to ph2)
   * - slow
     - 0 1 9
     - +3.17
     - 10.4
     - 0.728
     - 0.33 (wrap)
   * - fast
     - 2 1 1
     - −2.17
     - 6.5
     - 0.388
     - 0.67 (ph7 to ph8)

The entries found at commit fd273e6, before those changes, were (0, 4, 17), (0, 1, 12) and
(2, 1, 7).

The line steps were fitted by searches that ran two codes, at tt and slow with a 15 ps step
limit and at fast with 12.5 ps.

A sample's own lock code lies one or two fine codes from the nominal one, and we measure it at the
nominal code anyway. Mismatch moves the line delay at a fixed code by about 12 ps rms (10.8 and
12.0 ps over the 20 samples at slow and tt, 6.4 ps at fast, −21.7 to +22.5 ps at the extremes).
The figure barely follows the code. We ran tt sample 1 at five fine codes (step limit 15 ps):

.. list-table::
   :header-rows: 1

   * - fine code
     - 9
     - 13
     - 17
     - 21
     - 25
   * - line delay error (ps)
     - −61.2
     - −28.3
     - +3.0
     - +34.2
     - +63.9
   * - spacing error (ps)
     - 13.87
     - 14.03
     - 14.27
     - 14.30
     - 14.30

So a sample run within ±30 ps of one period gives its figure within 0.25 ps, and within ±60 ps
within 0.4 ps.

The table goes stale when the line, a tap buffer or an output buffer changes. The bench then must
fail and not pass. A sample whose line delay is more than 60 ps off one period exits non-zero and
says to renew the table, and so does a run whose t8 or ph8 has not risen by its end, and a corner
that the table does not hold. 60 ps is three coarse steps of a stage and five times the mismatch
rms, so no sample of a current table should come near it, and within it the figure moves by
at most 0.4 ps. With the tt code set to 0 4 26 by hand, the nominal run at tt failed with
"the line delay at the table's code (0, 4, 26) is +69.6 ps off one period, beyond the 60 ps that
mismatch can explain: renew LOCK_CODES ...".

The run ends 90 ps after ph8 would rise on a line 60 ps long (30 ps for the edge to clear the
crossing detector's band), so the stale check never needs a longer run.

Step limit and run time
-----------------------

A run at tt reads a deck of 427,000 lines, most of them the kit's model library, which takes 9 to
13 s of expansion and parsing. The DC point then needs 120 to 350 iterations of source stepping
at tt and slow and 270 to 1,556 at fast, and the transient about 1,270 iterations over 320 time
points. Device evaluation is almost all of it.

Only two settings move the run's length without touching the circuit: the step limit and the stop
time. The stop time now ends at ph8 of the first edge, where the earlier bench ran on to the next
edge at ph1 (3.50 ns in place of 3.71 ns at tt). The end of the run does not move the figure. The
nominal run at tt with a 10 ps step limit gave 0.29154 ps both to 3.48 ns and to 4.51 ns.

For the step limit we edited the limit in the bench's own nominal decks at tt and slow and ran
them by hand, one ngspice thread each, two at a time on a shared machine (the CPU seconds carry
that load, so the iteration counts are the firmer measure). The fast deck is at code 2 1 8.

.. list-table::
   :header-rows: 1

   * - corner
     - step limit (ps)
     - spacing error (ps)
     - worst interval
     - line delay error (ps)
     - transient iterations
     - CPU (s)
   * - tt
     - 5
     - 0.266
     - 8
     - −3.65
     - 2,401
     - 75.0
   * - tt
     - 10
     - 0.292
     - 8
     - −0.74
     - 1,475
     - 51.3
   * - tt
     - 12.5
     - 0.351
     - 8
     - +1.21
     - 1,255
     - 49.5
   * - tt
     - 15
     - 0.552
     - 6
     - +3.49
     - 1,092
     - 42.4
   * - tt
     - 20
     - 0.935
     - 2
     - +9.20
     - 908
     - 37.1
   * - tt
     - 30
     - 1.355
     - 4
     - +11.52
     - 873
     - 33.4
   * - slow
     - 5
     - 0.244
     - 8
     - −2.44
     - 2,431
     - 73.4
   * - slow
     - 10
     - 0.250
     - 8
     - −0.28
     - 1,432
     - 52.5
   * - slow
     - 12.5
     - 0.314
     - 8
     - +1.32
     - 1,257
     - 50.9
   * - slow
     - 15
     - 0.376
     - 6
     - +3.21
     - 1,119
     - 48.0
   * - slow
     - 20
     - 0.682
     - 2
     - +8.67
     - 905
     - 38.6
   * - slow
     - 30
     - 1.708
     - 2
     - +22.92
     - 700
     - 33.1
   * - fast
     - 10
     - 0.298
     - 7
     - −1.11
     - 1,497
     - 45.4
   * - fast
     - 12.5
     - 0.249
     - 7
     - +6.57
     - 1,272
     - 39.3
   * - fast
     - 15
     - 0.917
     - 3
     - +17.21
     - not kept
     - not kept

The bench keeps 12.5 ps. Against 10 ps it moves the nominal spacing error by 0.06 ps at tt and at
slow and by 0.05 ps at fast, on 15 % fewer transient iterations. 15 ps moves it by 0.26 ps at tt
and 0.13 ps at slow, within the 0.3 ps that we allowed, but by 0.62 ps at fast, where the edges are
fastest. At 15 ps the two tt samples moved by 0.01 and 0.14 ps and single intervals by up to 0.33
ps. 20 ps and more move it by 0.4 to 1.5 ps. The line comes out longer as the limit grows (8 ps at
fast from 10 to 12.5 ps), which moves the lock code and not the spacing, so ``line_code`` runs at
the same limit as the bench.

Over the 60 samples below a run took 35 to 100 s of CPU, 48 s on average (43.7 at tt, 48.7 at slow,
52.7 at fast), with the machine loaded at about 6.5 on 8 cores. That is more than the 40 s we aimed
for. The 60 samples add about 2,900 CPU seconds to a CI run. Each corner's 20 samples took 7.6 to
9.4 minutes of wall time with two at once. The DC point costs most at fast. In runs cut to 2 ps,
``.nodeset`` in place of ``.ic`` found the DC point of fast sample 1 in 765 iterations in place of
1,650, but four other samples took within 20 % of their count with ``.ic``, and no full run was made
with it, so the bench keeps ``.ic``.

Results
-------

These are the 20 samples at each corner of the design with each stage's load latch and the
repeated path devices, from ``signoff sim signoff/walphase.toml line --corner C`` on commit 71931c4
(eight samples at a time, beside other runs). In CI the sign-off runs this row's 20 samples at
tt alone, so the figures at slow and fast are these runs'.

.. list-table::
   :header-rows: 1

   * - corner
     - worst of 20 (ps)
     - samples over 15 ps
     - line delay error over 20 (ps)
   * - tt
     - 16.6 (sample 20)
     - 1
     - −23.9 to +17.2
   * - slow
     - 20.6 (sample 20)
     - 2
     - −17.1 to +18.6
   * - fast
     - 8.5 (sample 20)
     - 0
     - −16.7 to +4.9

The row misses at tt and slow and is met at fast. On commit fd273e6, before the repeated devices
and the tap buffer, the same bench gave 22.9 ps at tt (3 over), 29.6 ps at slow (7 over) and
14.8 ps at fast.

Earlier results
---------------

Before commit 5dcf0f7 the bench searched every sample's own lock code over one to four runs (about
3 CPU minutes a sample) and took the wrap from ph8 to the next edge at ph1, against the period.
With it, on the circuits of commit 02b3a87 (tt) and of commits 8ba707c (slow) and 191c2ee (fast),
the worst of 20 samples was 21.4 ps at tt (sample 2, ph5 to ph6, 4 over 15 ps), 27.8 ps at slow (9
over) and 13.3 ps at fast. A probe of tt sample 2 put 4.4 ps rms on the stage delays and 5.1 ps rms
on each phase's tap buffer and ``obuf``, mostly from the kit's length and width spread, which is
drawn once for each device instance whatever its width (design review M4).

Failures and fixes
------------------

**First edge slow from the DC point.** The first rising edge after a DC point with the line low
was 1.5 ps a stage slower than the second, 12 ps over the line. Cause: the open sources of the
fine loads start at vdd, where a real low half period leaves them near vdd − Vt (0.89 V at tt).
Fix: the line starts full and the measured edge follows a real low half period, as described
above. A run of three periods at tt showed the first edge within 0.02 ps of the second and third.

**Receiver held the line low.** With the pad high at the DC point the receiver's enable latch came
up off, so the line started low whatever the reference did. Fix: ``.ic`` on the latch's slave
node, and the bench fails if any watched net starts low.

**DC point.** Dynamic gmin stepping took 300 iterations and 50 s at tt. Source stepping
(``gminsteps=0``) finds the same point in about 100 iterations on the nominal deck.

**DC point missed at fast.** Fast sample 16 of the earlier bench stopped: source stepping failed,
and so did ngspice's transient start. A run whose DC point is missed is tried again with gmin
stepping first.

**Search run ended after the next edge.** The first ``line_code`` runs at tt and slow failed with
"t0 has not risen by the end of the run". Cause: the search runs long enough for a line 400 ps off,
so t0 had fallen again by the end, and the check read the last sample. Fix: an edge counts as
missing only where the net has no rising crossing at all.

**Step limit.** A 15 ps limit kept the figure at tt and slow but moved it by 0.6 ps at fast (see
above). The bench keeps 12.5 ps.

**Row missed.** 22.9 ps at tt and 29.6 ps at slow under mismatch, limit 15 ps. Cause: mismatch of
the stages and of the output paths (see Earlier results). Not fixed by the bench.
