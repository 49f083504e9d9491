Phase spacing of the line
=========================

The line bench measures how evenly the eight phases divide the period once the loop holds the line
at one period of 533 MHz. It is a command bench, ``python3 -m walphase.line``, that signoff runs
once for each corner and mismatch sample. It is bench ``line`` of ``benches/design.toml`` and runs
outside CI (``signoff sim benches/design.toml line --corner C --samples 20``). Everything here is
from the schematics with estimated wire loads.

The deck
--------

The deck is the top level itself, cut down to the path of the phases. ``line_top()`` reads the
``walphase`` subcircuit from the netlist that signoff hands over and leaves out the TDC, the
detector and both multiplexers with their output buffers, and the kit buffers that carry only those
blocks' controls (arm, the detector enable and the strobe select).
What each of them puts on the nets that it shares with the line stays as a copy: the TDC's
reference buffer on ``ck``, two ``sg13g2_buf_1`` for the detector's inputs on t0 and t8, and the
inverter that each multiplexer puts on every tap, with its own two loads. These are the copies that
walphase.spice already places on t0 and on t1 to t7, so every tap from t0 to t8 carries the same
gates, and ``tests/test_line.py`` checks that against the stage's own tap load. The receiver, the
line driver, the replica tap, the divider, the eight output buffers and every wire estimate are the
top level's own. The leaf cells are those of the netlist, so a change to a cell or to
walphase.spice reaches the bench without an edit.

The reference comes from a 50 Ω source with 100 ps edges into the pad, as in the loop bench, and
each output drives a 50 fF pin. The codes are static: DC sources feed the top level's kit code
buffers, and every stage's code latches are preset with ``.ic`` as in the loop bench.

We only need one rising edge through the line, so the bench is short. The line delay is that edge
from t0 to t8, where the detector compares it. The spacings are the seven intervals ph1 to ph2 up
to ph7 to ph8 of that edge and the wrap from ph8 to the next edge at ph1, each less T/8. The figure
``spacing_error_ps`` is the largest of the eight in magnitude. Any residual of the line delay
against the period stays in the wrap, since the loop cannot remove it either.

Only rising edges count. The loop locks the rising edge, clock and strobe are built from rising
edges in ``smux``, and the falling edges follow the code differently (design review V4), so their
spacing says nothing about what the PHY sees.

The lock code
~~~~~~~~~~~~~

The code is the one that the loop would hold at this corner and sample: the code whose line delay
is nearest one period. The first run is at the lock code of the nominal run at the corner. The next
run moves the fine code by the error over the line step, with the step fitted to the runs so far.
A code is taken once its error is within 0.4 of a step, so that its neighbour must be further off,
or once the neighbour towards one period has been run as well. The search stays within the fine
range of the start code. At tt a typical sample needs two runs.

Starting edge
~~~~~~~~~~~~~

The open sources of the switched fine loads remember the last half period. At a DC point with the
line low they sit at vdd, where a real low half period leaves them near vdd − Vt (0.89 V at tt),
and the first rising edge then runs 1.5 ps a stage slow. So the reference starts high and the
receiver's enable latch is preset on, the line is full at the DC point, and the measured edge
follows a real low half period. A run of three periods at tt showed the first edge within 0.02 ps
of the second and third, stage by stage.

Results
-------

The limit is the specification's 15 ps at every corner. The tt samples are from
``signoff sim signoff/walphase.toml line --corner tt -j 2`` (20 mismatch samples, seeds 1 to 20,
when the bench was still in that configuration) on the deck of commit 02b3a87, and the nominal
figures from the same with ``--samples 0``. The slow and fast samples are from ``signoff sim
benches/design.toml line --corner C --samples 20`` on commits 8ba707c (slow) and 191c2ee (fast,
after the fix for a missed DC point below), whose line and top level are those of 02b3a87 with the
range and fine code lines on ``sg13g2_buf_4``. All are from the schematics. The slow and fast
nominal runs started from an earlier start code and took three runs each.

.. list-table::
   :header-rows: 1

   * - corner
     - nominal spacing error (ps)
     - nominal lock code, line delay error (ps)
     - worst of 20 samples (ps)
     - samples over 15 ps
     - median of 20 samples (ps)
   * - tt
     - 0.89 (wrap)
     - 0 4 17, −0.65
     - 21.4 (sample 2, ph5 to ph6)
     - 4
     - not kept
   * - slow
     - 0.23 (wrap)
     - 0 1 12, −0.01
     - 27.8 (sample 2, ph5 to ph6)
     - 9
     - 13.9
   * - fast
     - 1.06 (wrap)
     - 2 1 8, −1.12
     - 13.3 (sample 17, ph5 to ph6)
     - 0
     - 7.3

The row misses at tt and at slow and is met at fast, where every delay is shortest, and we expect
its spread in picoseconds to shrink with it. With no mismatch every inner interval is within 0.3 ps of
T/8, so the tap loads are equal and the nominal figure is the wrap, the line's residual against the
period. The 20 samples at tt range from 5.3 to 21.4 ps, and their lock codes spread over fine 15 to
19. Over those samples the 140 inner intervals spread 6.7 ps rms about T/8, and the wraps 5.4 ps
rms.

Where the mismatch comes from
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We probed every stage output and tap of tt sample 2 at its lock code (a copy of its deck with more
nets written, run by hand). Each interval is the next stage's delay plus the difference of the two
phases' output paths (tap buffer and ``obuf``).

.. list-table::
   :header-rows: 1

   * - part, tt sample 2
     - spread over the eight (ps rms)
   * - stage delay
     - 4.4
   * - tap buffer (``sg13g2_buf_2``)
     - 2.0
   * - ``obuf``
     - 3.3
   * - tap buffer and ``obuf``
     - 5.1

An output path's error enters two intervals with opposite signs, so the output paths add about
7 ps rms to an interval and the stages 4.4 ps, where the spacing budget (walphase architecture,
Budgets) allowed 3 ps rms for both together.
In the worst interval of that sample, ph5 is 8.8 ps late and ph6 6.5 ps early on their output paths,
and stage 6 is 5.6 ps short: −21.4 ps in all.

The kit's mismatch model draws, for every device instance, a threshold and mobility shift that
shrink with the gate area, and also a length spread of 2 nm and a width spread of 4 nm that do not.
At L = 0.13 µm the length term alone is 1.5 % of the drive of every device, however wide, so
widening the path devices does little for the stages. Run again with the length and width terms set
to zero, the same seed gave 1.4 ps rms for the stages, 1.1 ps for the tap buffers and 2.5 ps for
``obuf``. That run draws its other shifts in another order, so it is another sample, and one
sample each is thin, but it points at the length and width spread for the stages. The ``obuf``
input stage (1 µm NMOS and 2 µm PMOS) is small enough for its threshold spread to count as well.

What we expect to help, not tried yet: ``obuf`` and the tap buffer built from several repeated
instances, which averages every term including the length spread, and the stage's path devices at
a longer length or as repeated instances. A larger tap buffer or a slower stage path moves t0,
which is 190.7 ps at slow against the 195 ps that it must stay under. These changes were tried on
branch ``phase-paths`` and are not merged (design notes, Phase paths and multiplexer, not merged),
so the row stays open here.

Mismatch on and off
~~~~~~~~~~~~~~~~~~~

In the sampled runs the header that signoff writes loads the ``mos_tt_mismatch`` sections (and the
slow and fast ones likewise) with ``.option seed=`` set to the sample, and the 20 samples gave 20
different figures. The nominal header loads ``mos_tt`` with no mismatch. Two nominal runs of the
same deck, the bench's own and the three-period check, gave the same line delay error
(−0.649 ps) and the same spacing error (0.894 ps).

Run time
--------

A run at tt parses 412,000 deck lines in 18 s, finds the DC point in about 14 s and then needs about
1,600 Newton iterations over 3.7 ns, at about 45 ms each with the machine fully loaded. The line and
its latches make up most of the 2,700 transistors. Over the 20 tt samples a run took 78 to 139 s
(100 s on average, ngspice's own count), and a sample took one to three runs, 190 s of CPU on
average and 304 s at most (the bench's ``cpu_s``). At slow the runs took 89 to 99 s, and the fast
nominal runs about 100 s each. The 20 tt samples took 2,026 s of wall time with two at once. A
sample therefore costs about twice the 90 s of CPU that CI allows it at tt, and the 60 samples of a
CI run add about 3 CPU hours.

Most samples need a second run, because mismatch moves the lock code by about one fine code rms
at tt (fine 15 to 19 over the 20 samples, 7.6 ps a code), and the first run is only taken within
3 ps. The window cannot be shorter: the measured edge must follow a real half period, so it enters
the pad one period and a half before the edge that closes the wrap reaches ph1.

Failures and fixes
------------------

**DC point missed at fast.** Fast sample 16 stopped at its second run: source stepping, the only
DC method the deck allowed, failed, and so did ngspice's transient start. A run whose DC point is
missed is now tried again with gmin stepping first, which found it.

**Row missed.** Symptom: 21.4 ps at tt and 27.8 ps at slow under mismatch, limit 15 ps. Cause: mismatch of the stages
and of the output paths, mostly the kit's length and width spread (see above). Not fixed in this
design (branch ``phase-paths``).

**First edge slow from the DC point.** The first rising edge after a DC point with the line low
was 1.5 ps a stage slower than the second, 12 ps over the line. Cause: the open sources of the fine
loads start at vdd. Fix: the line starts full, as described above.

**Receiver held the line low.** With the pad high at the DC point the receiver's enable latch came
up off, so the line started low whatever the reference did. Fix: ``.ic`` on the latch's slave
node, and the bench fails if any watched net starts low.

**DC point.** Dynamic gmin stepping took 300 iterations and 50 s at tt, since every DC iteration
costs about three transient ones. Source stepping (``gminsteps=0``) finds the same point in about
100 iterations.

**Step limit.** With a 20 ps step limit the line delay came out 10 ps longer than with 10 ps, and
2.8 ps shorter with 5 ps. The bench keeps 10 ps, as the loop bench does. The error is common to
all stages, so it moves the lock code and not the spacing, and the stage-to-stage scatter it adds
is about 0.2 ps.

**Start code.** ``loop.lock_code()`` on the stage bench's figures put the first run at tt ten fine
codes (68 ps of line delay) above the lock code. The search now starts from the nominal lock code.
