Phase paths
===========

Each phase edge leaves its stage at the stage output, passes the tap buffer to the tap, and the
output buffer (``obuf``) to the pin. Under mismatch every part of that path moves the edge, and the
spacing of two adjacent phases takes the spread of one stage and of two output paths. This note
covers how the stage's path devices, the tap buffer and ``obuf`` are built against that spread, and
what the line bench showed. Everything here is from the schematics with estimated wire loads.

Repeated devices
----------------

The kit's mismatch model gives every device instance a threshold and mobility shift that shrink
with its gate area, and a length spread of 2 nm and a width spread of 4 nm that do not. At
L = 0.13 µm the length spread alone is 1.5 % of the drive of a device however wide it is, and
fingers or ``m`` do not average it. Only separate devices do, so a wide device on the phase path
is drawn as several devices.

In the stage (``rdu``, ``cdu`` and ``fine``) every path device of four fingers is two devices of
two fingers each. That keeps the drain area, so the stage is no slower than the split needs. The
devices of two fingers stay whole, because splitting them into single fingers adds drain area on
the inner nodes, and t0 has no room for it (see below).

The tap buffer
--------------

``tapbuf`` takes the stage output (``a``) to the tap (``x``) in four inverters:

.. list-table::
   :header-rows: 1

   * - stage
     - NMOS
     - PMOS
     - drives
   * - 1
     - 0.64 µm
     - 1 µm
     - stage 2 (the kit ``sg13g2_buf_2``'s input stage and its own load)
   * - 2
     - 4 × 0.37 µm
     - 4 × 0.56 µm
     - stage 3 and the load pulse's input, port ``early``
   * - 3
     - 4 × 0.6 µm
     - 4 × 0.9 µm
     - stage 4
   * - 4
     - 6 × 0.6 µm
     - 6 × 0.9 µm
     - the tap: ``obuf``, both multiplexers' inputs, the detector's buffers (or their copies) and
       8 fF of wire

The first stage is buf_2's own, because its gate sits on the stage output, and any more gate there
lengthens t0. It is balanced, since the phases' low time needs the tap's falling edge as much as
the rising one. Its load is exactly buf_2's output stage (3.72 µm of gate), and each later stage
drives about twice its own gate.

The first stage's 0.64 µm NMOS, which times the rising edge, has a threshold spread of 13.5 mV,
and it stays the largest single term of the output path. We tried its load in a deck of 60 output
paths with only that stage's mismatch on (run by hand, not kept): with the second stage at 1.9,
2.5 and 3.7 µm of gate the first stage spread 1.8, 2.1 and 2.5 ps rms at slow, and the second
6.3 (one device), 1.9 and 1.4 ps, so the two together are flat at about 2.9 ps from 2.5 µm up.

The load pulse
~~~~~~~~~~~~~~

The stage's code load pulse takes its input from ``early``, the tap buffer's second inverter,
through an ``sg13g2_inv_2``. The tap then carries only what every tap carries, and no gate of a
block whose state moves with ``ld``. A NAND gate with ``ld`` straight on ``early`` would be one gate
shorter, but in a deck of the tap buffer alone at slow it moved the tap's rising edge by 3.3 ps
(``early`` on the lower input) to 6.0 ps (upper input) between ``ld`` high and low, which the
detector would see on t8 and not on t0.

``early`` is a slower node than the kit buffer's output on a bare tap, so in the stage bench the
pulse comes later against the stage's own edges than before. The figures are from copies of the
stage bench's deck at slow cut to its first run, with the pulse's nodes timed at point 5 (run by
hand). The last row loads every tap of the bench as the top level does (``obuf`` into 50 fF, both
multiplexers' input inverters, two ``sg13g2_buf_1`` and 8 fF).

.. list-table::
   :header-rows: 1

   * - design, tap load
     - stage output to pulse (ps)
     - pulse width (ps)
     - fine loads settled before the next edge enters (ps)
   * - kit buf_2, stage bench's bare tap
     - 369.4
     - 164.8
     - 74.9
   * - kit buf_2, tap loaded as in the top level
     - 452.5
     - not read
     - −13.7
   * - ``tapbuf``, pulse through an inv_1 from ``early``
     - 419.3
     - 164.8
     - 18.8
   * - ``tapbuf``, pulse through an inv_2 from ``early``
     - 405.8
     - 164.8
     - 33.3

With ``tapbuf`` the pulse no longer depends on what the tap carries, so the bench's figure is the
top level's. In the top level the pulse now fires about 47 ps sooner than with buf_2, and the fine
loads settle 33 ps before the next edge enters at slow, where with buf_2 they settled 14 ps after
it. It still fires more than 500 ps after the rising edge has left the range selector.

The output buffer
-----------------

``obuf`` is six repeated devices in each place, 6 × 0.45 µm NMOS and 6 × 0.9 µm PMOS in, and
6 × 0.85 µm and 6 × 1.7 µm out into the 50 fF pin. Its input stage drives under twice its own
gate, so its NMOS, which times the rising edge, acts only briefly. The input is 8.1 µm of gate on
the tap, less than the 13.5 µm that an earlier version had, which the tap buffer would have to
drive at a cost in power.

Runs
----

Every figure below is from the schematics with estimated wire loads. The stage and line benches
are ``signoff sim benches/design.toml BENCH --corner C``. The line bench at slow used
``--samples 20 -j 2`` (seeds 1 to 20).

.. list-table::
   :header-rows: 1

   * - run
     - design
     - figures
   * - stage bench, slow
     - kit buf_2 (branch point, commit a30daec)
     - t0 190.75 ps, fine cover 1.44, load pulse 164.8 ps, code load margin 74.9 ps
   * - stage bench, slow
     - commit 6adb032 (balanced ``tapbuf``)
     - t0 194.61 ps, fine cover 1.457, range unit 104.5 to 110.9 ps, longest path 1,093.8 ps,
       load pulse 164.8 ps, code load margin 33.3 ps
   * - stage bench, tt
     - commit 6adb032
     - t0 138.93 ps, fine cover 1.426, longest path 796.6 ps, load pulse 115.8 ps, code load
       margin 280.8 ps
   * - stage bench, fast
     - commit f2f499e (bench of 6adb032 less its last period change)
     - t0 101.47 ps, fine cover 1.519, longest path 596.8 ps, load pulse 81.2 ps, code load
       margin 457.1 ps
   * - stage bench, slow
     - attempt 2 (skewed input stage)
     - t0 194.69 ps, fine cover 1.458, code load margin 36.7 ps
   * - line bench, slow, 20 samples
     - commit 6adb032
     - worst 21.1 ps (sample 16, ph5 to ph6), 1 of 20 over 15 ps, median 9.3 ps, lock codes 0 1 8
       to 0 1 10, 108 to 193 s of CPU a sample
   * - line bench, slow, samples 1 to 14
     - attempt 2 (commit eab7539)
     - worst 15.5 ps (sample 1, against 14.4 ps on commit 6adb032), 1 over 15 ps; samples 1 to 14
       gave 15.5, 14.2, 8.0, 11.2, 11.2, 11.6, 3.2, 7.7, 9.7, 5.0, 9.6, 9.0, 5.3 and 4.6 ps, and
       the run was stopped for time before 15 to 20
   * - line deck at tt, nominal, power over its last period
     - kit buf_2 (commit a30daec)
     - 2.788 mW

The first design (kit buf_2, single path devices, the small ``obuf``) gave 27.8 ps at slow with
9 of 20 over 15 ps (Phase spacing of the line), so the row moves from 9 misses to one, but it is
still missed at slow.

Where the spread comes from
~~~~~~~~~~~~~~~~~~~~~~~~~~~

We reran the accepted deck of slow sample 16 with every stage output and tap written (run by
hand). Over its eight stages the stage delays spread 2.64 ps rms, the tap buffers 5.32 ps and
``obuf`` 1.36 ps. The worst interval takes a tap buffer of ph6 that is 11 ps faster than the
mean of the others. Sample 1 gave 2.44, 1.33 and 1.54 ps. Turning the tap buffers' mismatch off
(``mm_ok=0``) left 0.41 ps of tap buffer spread, but the kit then draws the other devices' shifts
in another order, so that run is another sample and does not split the terms of the first.

In a deck of 40 output paths at slow with mismatch (run by hand, two seeds), the balanced
``tapbuf`` and ``obuf`` spread 2.7 ps rms from stage output to pin, of which 2.3 ps up to
``early``. With the mismatch of one stage on at a time, the first stage gave 2.5 ps, the second
1.0 to 1.4 ps, each later stage and each ``obuf`` stage under 1 ps.

Attempt 2 (commit eab7539) moved the first stage's gate area towards the NMOS (0.8 µm NMOS,
0.84 µm PMOS, the same 1.64 µm as buf_2) and gave the falling edge back in the second stage
(4 × 0.45 µm NMOS, 4 × 0.5 µm PMOS). In the 40-path deck this took the path from 2.7 to 2.5 ps rms
and the pin's high time at slow from 924 to 929 ps (913 ps with buf_2 and the small ``obuf``).

Power
~~~~~

In decks of two output paths at tt (run by hand), the balanced ``tapbuf`` drew 49 µW more than the
kit buf_2 and ``obuf`` 13 µW more than the small one, load pulse input and pin included. For the
nine tap buffers and eleven output buffers of the top level that is about 0.58 mW, an estimate
from those decks and not a run of the whole IP.

The harmonic check's tap copies
-------------------------------

The harmonic check has two flops in the detector, each followed by a second flop on ``ck2`` so that
``line_long`` and ``line_short`` move half a period away from an update edge, as the detector's
other outputs do. Tap 3's flop samples ``h3_d``, tap 3 inverted through two
``sg13g2_dlygate4sd1_1`` and an ``sg13g2_inv_1``, on ``ck2``. That clock rises after t0's fall,
through the detector's clock buffer, a ``dlygate4sd1`` and an inverter, so the copy passes the same
kinds of cells as its clock. At one period tap 3 rises T/8 before t0 falls and stays high for half a
period, so ``h3_d`` is low at the clock. At 1.5 periods tap 3 rises P/16 after t0 falls, ``h3_d`` is
still high, and the flop flags the line. The threshold lies at 4/3 of a period, as before. Tap 5's
flop is unchanged: it samples ``h5_d``, tap 5 inverted through three inverters, on t0's rise
(``rc``), and flags a line shorter than 0.8 of a period.

The only tap edges near tap 3's clock are rising edges. Up to commit 0225a58 the flop sampled tap 3
in phase on t0's rise, where the nearest edge at one period is tap 3's fall. That fall carries three
times the stage's rise-fall difference, which in the loop bench's runs goes from −14 ps a stage at
tt's 533 MHz code (0, 4, 14) to +19 ps at slow's fine-heavy code (0, 1, 26), taken from the line's
rise and fall delays. Its spread of about 100 ps at tap 3 was more than the 87 ps that the two
bounds below leave at 533 MHz, so no trim of the copy met both at every code (first table). The
rise-fall difference now stays out of every margin.

How each margin is measured
~~~~~~~~~~~~~~~~~~~~~~~~~~~

With T the period of the run, P the reference period after a jump and m the one-period margin:

.. list-table::
   :header-rows: 1

   * - figure
     - measured as
     - bound
   * - ``harmonic_one_period_ps``
     - m, the time from the last edge of ``h3_d`` before a rise of ``ck2`` (tap 3's rise) to that
       rise
     - at least 145 ps
   * - ``harmonic_long_ps``
     - P/16 + T/8 − m, with P = 1,876 ps
     - over 120 ps
   * - ``harmonic_tap5_hold_ps``
     - the time from a rise of ``rc`` to the next edge of ``h5_d`` (tap 5's fall)
     - over 120 ps

At 1.5 periods tap 3 rises 9P/16 after t0 rises, that is P/16 after t0 falls. The copy keeps its
skew against the clock, T/8 − m, which holds the copy's and the clock's paths and the line input's
high time over T/2, so the copy's edge lands P/16 + T/8 − m after ``ck2``. P is at least the band's
shortest period, which the bench takes. Each figure is the least over the clock edges of the run's
window, and ``harmonic_margin_worst_ps`` is the least of the three over the hold run and the
harmonic run. At a given T the one-period and 1.5-period margins add up to P/16 + T/8 (352 ps at
533 MHz), so the skew at 533 MHz must lie between 3 and 89 ps.

The trim
~~~~~~~~

The line gate makes the line input's high time longer than half a period, by 25 ps at tt, 31 ps at
slow and 10 ps at fast (``p0`` in the hold runs at commit 0225a58). That moves t0's fall, so it adds
to the one-period margin and takes from the 1.5-period margin. We set the trim so that both bounds
hold with or without it. In a deck of the detector whose ref and tap 3 come from sources of exactly
half a period through the line's driver, tap buffer and tap loads (run by hand on the netlists of
commit c314399), the 5 fF MIM capacitor on the copy's second delay cell gave, at 533 MHz, one-period
margins of 187.9, 158.3 and 202.0 ps and 1.5-period margins of 163.9, 193.5 and 149.7 ps at tt,
slow and fast. Two more ``sg13g2_inv_1`` in its place gave 114 ps of skew at slow, more than the
89 ps allowed, and no trim at all gave 18 ps at fast, which leaves the 1.5-period margin about 125
ps with the gate.

The 1.5-period case happens only after a jump from a reference of at most 355 MHz, whose lock codes
lie in higher ranges. The bench takes the run's own skew for it. With only rising tap edges in the
margin that skew no longer depends on the code, apart from the line input's high time, but no
transistor run covers those codes yet.

Figures
~~~~~~~

From the loop bench (``signoff sim signoff/walphase.toml loop --corner C``) at commit c314399, on
the schematics with estimated wire loads. The 533 MHz rows are the hold run and the others the
harmonic run.

.. list-table::
   :header-rows: 1

   * - corner, code, reference
     - one period (ps)
     - 1.5 periods (ps)
     - tap 5 hold (ps)
   * - tt, (0, 4, 14), 533 MHz
     - 211.7
     - 137.2
     - 245.6
   * - tt, (0, 4, 26), 510 MHz
     - 218.6
     - 143.7
     - 343.0
   * - slow, (0, 1, 9), 533 MHz
     - 189.5
     - 159.6
     - 339.6
   * - slow, (0, 1, 26), 489 MHz
     - 208.6
     - 164.3
     - 475.1
   * - fast, (2, 0, 22), 533 MHz
     - 211.0
     - 138.2
     - 334.5
   * - fast, (2, 0, 26), 527 MHz
     - 212.6
     - 141.7
     - 357.7

Earlier designs, sampling tap 3 in phase on t0's rise, gave the figures below. Each cell gives three
figures: four inverters in the copy, two (commit 423d28b), and two with the line gate (commit
0225a58). The four-inverter figures at 533 MHz are the loop bench's hold run at commit ac068bb,
measured afresh from its waveforms with the method of that design. Those at the fine-heavy codes
come from a six-cycle hold deck of the loop bench's kind, run by hand on the same netlists at
1,953, 2,039 and 1,899 ps. The others are the loop bench's hold and harmonic runs.

.. list-table::
   :header-rows: 1

   * - corner, code, reference
     - one period (ps)
     - 1.5 periods (ps)
     - tap 5 hold (ps)
   * - tt, (0, 4, 14), 533 MHz
     - 192.3 / 245.5 / 218.7
     - 155.0 / 101.8 / 126.4
     - 213.2 / 213.2 / 237.6
   * - tt, (0, 4, 26), 512 / 510 / 510 MHz
     - 154.0 / 210.6 / 183.9
     - 207.3 / 151.7 / 178.4
     - 311.9 / 308.0 / 335.1
   * - slow, (0, 1, 9), 533 MHz
     - 121.5 / 196.1 / 161.6
     - 223.0 / 150.7 / 182.8
     - 293.9 / 296.3 / 328.8
   * - slow, (0, 1, 26), 490 / 489 / 489 MHz
     - 78.2 / 155.8 / 121.2
     - 293.8 / 216.9 / 251.6
     - 432.7 / 429.4 / 464.4
   * - fast, (2, 0, 22), 533 MHz
     - 148.3 / not run / 172.1
     - 199.8 / not run / 175.9
     - 314.9 / not run / 328.8
   * - fast, (2, 0, 26), 527 MHz
     - 142.9 / not run / 165.8
     - 211.7 / not run / 188.5
     - 336.9 / not run / 352.0

Design failures
---------------

**Edge after the stage bench's window.** Symptom: at slow, run 1 of the stage bench lost its last
edge. Cause: the stage is 2 % slower with split devices and the run waited only 700 ps after its
last clock edge. Fix: 1 ns.

**Load pulse late from the second inverter.** Symptom: with the pulse fed through an inv_1 from
``early``, the stage bench at slow gave a code load margin of 18.8 ps against 74.9 ps, and the
range points of run 2 read the next point's code (a range unit of 0.9 ps next to one of 240 ps).
Cause: ``early`` comes 116 ps after the stage output where the bare tap of buf_2 came after 86 ps,
and its slower edge made the inverter 16 ps slower. Fix: an inv_2 there (33.3 ps), and 3.5 ns
periods from range 3 in the bench, where a pulse still open took the next point's code. With the
tap loaded as in the top level, buf_2 itself gives −13.7 ps, so the bench's bare tap hid that.

**NAND on early.** A NAND with ``ld`` straight on ``early`` would have saved a gate, but moved the
tap by 3 to 6 ps with ``ld`` at slow (see above), so it was not used.

**Row still missed at slow.** Symptom: 21.1 ps in one sample of 20. Cause: the tap buffer's
first stage, whose gate area t0 holds at buf_2's size (t0 is 194.6 ps at slow against 195 ps).
Attempt 2 did no better at slow in the samples it reached (see Runs), so the balanced first
stage stays.
