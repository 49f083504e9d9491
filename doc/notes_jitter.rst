Random jitter at the strobe output
==================================

The random jitter of the strobe is an estimate, built from simulated sensitivities and device
noise. ngspice has no periodic noise analysis and its devices are silent in transient, so we
cannot simulate jitter directly, and we never quote the jitter of a noiseless run as random
jitter. Everything here is from the schematics with estimated wire loads.

The multiplexer builds the strobe from rising edges only. With the strobe on p2 (the select after
reset), the rising edge of t2 sets it and the rising edge of t6 resets it, while t4 and t8 close the
set and reset windows. Both strobe edges therefore start as a rising edge of the reference. The
estimate covers the blocks on each edge's path:

.. list-table::
   :header-rows: 1

   * - block
     - strobe rise
     - strobe fall
   * - receiver ``rx`` (from a 50 Ω source with 100 ps edges), driver ``drv``
     - once, rising
     - once, rising
   * - stages at the 533 MHz lock code
     - stages 1 and 2, rising
     - stages 1 to 6, rising
   * - tap buffer
     - t2, rising
     - t6, rising
   * - strobe multiplexer ``smux``
     - set from t2
     - reset from t6
   * - output buffer ``obuf`` into 50 fF
     - rising output
     - falling output

``strobe_jitter(corner, code)`` in ``walphase/jitter.py`` makes the estimate at a corner, at the
line's 533 MHz lock code. By default that code is the whole line's lock code at the corner from
bench line_code (``line.LOCK_CODES``), which the line and switch benches take too; at slow it is
(0, 1, 9), the code that the stage figures placed before. The model bench (``python3 -m
walphase.benches model``, ``walphase/model.py``) calls it at slow only, from its start, beside its
block decks and the controller's cases, so that no deck waits for another; run alone it is
``python3 -m walphase.jitter``. It returns the figures of the tables below (``rj_strobe_ps`` is row
``random_jitter``), and raises on any failed simulation, failed check, missing edge or unreadable
file, which fails the model bench.

Every figure here is a model estimate from ``.noise`` and charge kicks on the schematic with
estimated wire loads, not a simulated jitter. Its decks and their logs say so in their titles
("random jitter estimate: ...").

Method
------

A charge kick on a node during an edge moves the strobe's edge, and the move per unit charge is
the node's impulse sensitivity Γ(τ). A device's noise current flows from its drain to its
source, so it moves the edge by (Γ_source − Γ_drain) times the charge it carries. If the device's
noise density at the bias of instant τ is S(f, τ) = A(τ)/f + B(τ), then on one edge

* the white part gives a variance of ½ ∫ (Γ_s − Γ_d)² B dτ, independent from edge to edge and
  so spread evenly from 0 to half the reference (266.5 MHz);
* the flicker part is slow against the edge, so it acts on the whole edge at once. It gives an
  edge-time spectrum G²/f with G = ∫ (Γ_s − Γ_d) sign(I) √A dτ, where I is the channel current.

The jitter of an edge is then the square root of G² ln(266.5 MHz / 10 kHz) plus the white
variance (less the sliver below 10 kHz), summed over the devices of each block and over the
blocks of the edge's path, each counted as often as it stands on that path (``INSTANCES_ON_PATH``
in ``jitter.py``). We take the worse of the rising and the falling edge.

The bench holds one stage and one tap and measures them on the pad's rising edge. The strobe's
fall uses those same figures, six stages' worth, because in the IP it is carried by the rising
edges of stages 1 to 6 and of tap 6 (``CARRIED_BY``). Only the multiplexer and the output buffer
are measured on the strobe's falling edge itself.

The estimate is four ngspice runs in a chain, one thread each and at most two at once:

.. list-table::
   :header-rows: 1

   * - run
     - cycles
     - gives
   * - ``jitter_timing``
     - 3
     - the made taps' lag, from t2's rise in the second cycle
   * - ``jitter_reference``
     - 4
     - nodes, windows and bias points, from the third and fourth cycles
   * - ``jitter_noise`` (``.option sparse``), beside the kick run
     - none
     - each device's flicker and white noise at its bias points
   * - ``jitter_kicks``, one transient
     - 25
     - eight settling cycles, a quiet cycle, 14 rows of kicks (46 kicks), a quiet cycle

Path bench
~~~~~~~~~~

``benches/jitter_path.sp`` holds the pad source, the receiver with its clock loads (divider, TDC
clock buffer, wire), the driver with the replica tap on the line input, and one stage at the lock
code with the next stage's first two units and fine input as its load. The stage stands in the
place of stage 2, so its tap is t2. t2 carries the loads that every tap carries in the IP: the
phase output buffer into 50 fF, the two copies of the detector's input buffers, the wire, and the
inputs of both multiplexers. The strobe multiplexer selects p2 through the kit select buffers of
the top level. The strobe's output buffer drives 50 fF.

The multiplexer also needs t1 and t3 to t8. The bench makes them: each comes from its own 50 Ω
source with 100 ps edges into the stage's tap buffer (``tapbuf``). Tap k rises ``lag`` plus
(k − 2) · T/8 after the pad, modulo a period. The timing run finds the lag that puts t6's rise
half a period after t2's, and the reference run fails if any made tap is more than 10 ps away from
its place.

The made taps and the clock multiplexer are loads only: their devices are never kicked and are
not counted as noise sources. To fit the model bench's time, they are lumped, which takes the
bench from about 2,270 transistors to about 1,370 and a cycle at slow from about 20 s to 12 s of
CPU. A made tap's own loads (the code pulse inverter on its early node, the detector input
copies, the phase output buffer and the wire) become their gate capacitance, 8 fF on the early
node and 31.5 fF on the tap, at 12 L + 0.6 fF per µm of gate width. The clock multiplexer (on t8
in the IP) becomes the input inverter of its branch on each tap, an ``sg13g2_inv_1`` of 1.86 µm,
4 fF. The lumped loads lose their Miller part, so the made taps rise about 19 ps sooner against
t2 at slow (lag 564.7 ps against 583.6 ps), which the timing run takes up.

Stage 1 sees the same input slew as the stage under test (``drv`` copies a stage's output driver)
and the same load, and so do stages 3 to 6, so the stage's figures stand for all six. The
tap buffer's figures stand for t2 and t6.

The script writes the code ties, the lag, the kicks and the control section, and sets the period
to 1/533 MHz. Transients use ``.option klu`` and a 5 ps step limit.

Reference run and windows
~~~~~~~~~~~~~~~~~~~~~~~~~

A reference run of four cycles saves every net of the path's transistors. From the third cycle
the script finds the devices that are ever on, walks back from the strobe pin through nets that
swing more than a quarter of the supply, and takes those nets and the stack nodes beside them as
nodes. Nets with the same waveform and the same devices share one node. A device whose gate
stays at its off rail counts as off, even where coupling drives a floating stack node beyond the
rail (the unselected channels of the multiplexer do that). The third cycle is a few tenths of a
picosecond from settled (see the kick run below), which moves no window.

Each edge is then followed forward from where it enters the bench: the pad's rise for the strobe's
rise, and t6's rise for the strobe's fall. A node takes a kick on an edge only if that edge
reaches it. The nets that close the multiplexer's windows (t4 and t8 through their inverters)
switch at other times and take none.

Each node gets a window on each edge: from 10 % of the swing of the nets that drive it to 90 % of
the swing of the nets that it drives, opened a quarter of its length earlier and a tenth later. A
node that only follows its neighbours (a stack node or the open source of a switched load) takes
their window. Charge put on after the strobe has crossed its middle cannot move that crossing,
so a window ends at the strobe's crossing, and a node whose window opens later takes no kick on
that edge (at slow: the multiplexer's clear-side nodes cb and cx on the rise, and sb and sx on
the fall).

Kicks
~~~~~

All kicks are in one transient. One cycle takes at most one kick in each segment on the strobe's
rise and one on its fall, each read at its own observer:

.. list-table::
   :header-rows: 1

   * - segment
     - blocks
     - strobe rise, read as
     - strobe fall, read as
   * - 0
     - rx, drv
     - t0 (replica tap)
     - not kicked
   * - 1
     - stage
     - next stage's unit less t0
     - not kicked
   * - 2
     - tap
     - ph2 less the next stage's unit
     - not kicked
   * - 3
     - smux, obuf
     - strobe's rise less ph2
     - strobe's fall less t6's rise

The rise is timed from the pad's rise and the fall from the pad's fall, which the made taps
follow. A kick on the last net of a segment (p0, p2, t2) changes the shape of the edge entering
the next segment, so it is read one observer further on and that segment stays quiet in its
cycle. The multiplexer's segment sets the number of rows: 13 nodes on the rise and 13 on the
fall at slow, in 14 rows.

Sized by counts to fit the model bench (``KICKS_LEAST`` to ``KICKS_MOST``, 20 to 50, or the
estimate fails):

* Each kicked node takes one kick, in the middle of its window on each edge, and that one
  sensitivity stands for the whole window (``gamma``). A node's sensitivity falls off towards its
  window's ends (the windows are wide on purpose, see Failures met), so this reads high: the check
  below with five kicks over each window measures by how much.
* Floating nodes and dead ends (the multiplexer's stack nodes and its set and clear feet, the
  open sources of the fine and coarse loads) follow the driven nets beside them and take no kick.
  Their sensitivity counts as zero, as a rail's, so of a stack of two devices the one between the
  driven net and the stack node counts in full and the other not at all. In series both carry one
  current, so this is near the noise of the pair.
* On the strobe's rise, the largest node of each line segment (ck, coarse, xb at slow) takes a
  reversed twin of its kick in a free slot of its segment. The estimate fails if it moves by more
  than 10 % when the reversed kicks stand in for their forward twins, or the forward ones for the
  mean.

A kick is a 4 ps triangle of current sized to move its node by about 30 mV, but not below 0.1 fC.
The run settles for eight cycles (``SETTLE_CYCLES``), then has a quiet cycle, the rows, and a last
quiet cycle a multiple of four cycles after the first (``DIVIDER_CYCLES``): the divider on ck moves
every edge of the path by a few hundredths of a picosecond in a pattern of four cycles. The run
fails if its quiet cycles differ by more than 0.1 ps at any observer (``QUIET_TOLERANCE``), if a
kick moves an edge by more than T/8, or if its observers come out of path order.

Device noise
~~~~~~~~~~~~

``benches/jitter_noise.sp`` holds one copy of each transistor with a channel end on a kicked node
for each distinct bias: at seven instants evenly over each such node's window on each edge, with
every terminal held by a source at the reference run's voltage. The drain currents are summed
into one output with unit gain, so ``.noise`` (with ``.option sparse``, since KLU breaks it) lists
each copy's own noise. Each density is fitted as A/f + B + C f² over 10 kHz to 1 GHz. The rising
part is induced gate noise, which we count in full as white, so the white level errs high. The
noise run takes a few seconds beside the kick run.

Results
-------

Run: ``signoff sim signoff/walphase.toml model --corner slow`` from the project's root, on commit
9351a5c (the code, bench and tests of this note; the note itself came after), schematic with
estimated wire loads. Model estimate from ``.noise``, not a simulated jitter. Lock code
(range, coarse, fine) 0, 1, 9, made taps' lag 564.7 ps.

.. list-table::
   :header-rows: 1

   * - figure (slow)
     - estimate
   * - ``rj_strobe_ps``, worse edge, 10 kHz to 266.5 MHz (row ``random_jitter``, at most 4 ps rms)
     - 0.849 ps rms (falling edge)
   * - ``rj_strobe_rise_ps``, ``rj_strobe_fall_ps``
     - 0.834 and 0.849 ps rms
   * - thermal and flicker parts of the worse edge
     - 0.802 and 0.280 ps rms
   * - ``rj_strobe_flat_bound_ps``: each kick held flat over its window, a bound
     - 1.576 ps rms
   * - kicks, kick run cycles
     - 46, 25
   * - reversed kicks for their forward twins, or forward for the mean (fails above 10 %)
     - the estimate moves by 0.26%
   * - quiet cycles 8 and 24 of the kick run (fails above 0.1 ps)
     - at most 0.040 ps apart (the strobe's rise; its fall 0.021 ps, the line's observers 0.014 to 0.023 ps)
   * - CPU and wall time of the estimate (``rj_cpu_s``, ``rj_wall_s``), at most two ngspice at once
     - 353 s and 352 s
   * - the whole model bench at slow (``model_cpu_s``; wall time from ``time``)
     - 1065 s of CPU, 9 min 37 s (3 min 29 s without the estimate, 697 s of CPU)

Those times are of the estimate run after the model's cases. It now runs from the model bench's
start beside the block decks: ``signoff sim`` of the model bench at slow on commit 1fac0ba took
5 min 18 s of wall time alone on the machine, against 9 min 37 s, with the same estimate
(0.8492 ps rms). ``model_jitter_s`` is the wait for the estimate after the cases, and
``rj_wall_s`` its own time.

Breakdown by block
~~~~~~~~~~~~~~~~~~

On the worse (falling) edge, each block counted as often as it stands on that edge's path
(stages 1 to 6). The flicker coefficient h gives the edge-time spectrum h/f, and the white level
is one-sided, spread from 0 to 266.5 MHz. The parts add in power.

.. list-table::
   :header-rows: 1

   * - block
     - ps rms
     - h (fs²)
     - white (fs²/Hz)
   * - rx
     - 0.214
     - 270
     - 0.000162
   * - drv
     - 0.121
     - 78
     - 5.16e-05
   * - stage (six)
     - 0.459
     - 2612
     - 0.000689
   * - tap (t6)
     - 0.242
     - 577
     - 0.000197
   * - smux
     - 0.623
     - 4144
     - 0.0013
   * - obuf
     - 0.059
     - 35
     - 1.15e-05
   * - strobe, fall (all blocks)
     - 0.849
     - 7716
     - 0.00241

Steps of the estimate in that run (wall time; each run is one ngspice thread): timing run 38 s,
reference run 53 s, then the noise run (2 s) beside the kick run (261 s).

The rising edge's breakdown (two stages, tap t2) is in Checks. Against the limit of 4 ps the
estimate leaves a margin of nearly five times, and even its flat bound (1.58 ps) is well inside.
The multiplexer is the largest part on both edges, then the six stages on the fall.

Checks
~~~~~~

.. list-table::
   :header-rows: 1

   * - check (slow, same reference run and noise, commit 9351a5c's bench)
     - result
   * - five kicks evenly over each window, ends included (215 kicks in three runs of 33 to 37
       cycles, 25 s of CPU a cycle with three side by side), against one kick as a triangle
     - 0.902 ps rising and 0.784 ps falling, against 0.834 and
       0.849 ps: the one-kick estimate is 8 % low on the rise and 8 % high on
       the fall. By block on the rise: rx 0.205 against 0.214, drv 0.107 against
       0.121, two stages 0.265 against 0.265, tap 0.225 against 0.242, smux 0.793 against 0.710,
       obuf 0.099 against 0.057 ps (five kicks first)
   * - one kick held flat over its window
     - 1.576 ps, 1.75 times the five-kick figure; by block on the rise 1.2 (obuf) to
       2.2 (drv) times
   * - quiet cycles in the three five-kick runs (37, 37 and 33 cycles, eight settling)
     - all within 0.1 ps
   * - unkicked run of 20 cycles, full bench before the loads were lumped, observers against
       their last cycle
     - the strobe's rise moves 0.30, 0.08 and 0.03 ps in cycles 2 to 4, then stays within
       ±0.04 ps in a pattern of four cycles that every observer shares (the divider on ck). The
       strobe's fall settles slowly: 0.029 ps in cycle 4, 0.014 in cycle 8, 0.003 in cycle 16.
       The line's observers stay within ±0.05 ps from cycle 2
   * - tap timing run of three cycles against five
     - lag 583.576 against 583.583 ps (full bench)

Earlier checks on the bench of commit 86ca0a6 (another multiplexer, several decks, six kicks a
node), not rerun: kicks of zero charge showed apparent shifts of 0.023 ps rms, at most 0.09 ps;
a steady current of ±2 µA into a node against ∫ Γ dτ from the kicks gave ratios of 0.93 to 1.12.

Tracking by the loop
--------------------

We take no credit for the loop, so the estimate is that of the open path. The detector compares
t0 with t8, so the noise of ``rx`` and ``drv`` is common to both of its inputs and the loop cannot
see it. Stage noise reaches the detector as the sum over eight stages, and a correction moves
every stage alike. Even perfect tracking of a slow stage wander would move every tap by its share
of the line's total wander, so the stage part's variance would fall from 2σ² to 1.5σ² on the
strobe's rise (p2) and from 6σ² to 1.5σ² on its fall (p6). The loop is bang-bang and steps one line
step (eight fine steps, 9.0 ps at slow) per update at a quarter of the reference, so it follows a
sub-picosecond wander only in the average of its dither, within a bandwidth far below the update
rate, and we have shown no transfer for it. The loop's own dither is excluded from this row, and
the path bench holds the codes fixed, so it has none.

What is left out
----------------

* The reference's own noise, including its 50 Ω source: the row asks for the added jitter.
* Supply and substrate noise: the supplies are ideal (ripple is the stretch row
  ``supply_jitter``).
* Static gate nodes (range enables, select and code lines, the receiver's enable): their drivers
  carry no current, so they add only thermal noise on a few femtofarads, which is not simulated.
* Charge that a floating node keeps to the next edge: the devices around it are off then, so its
  noise is small, and it is not counted.
* Noise outside each node's window, where Γ is taken as zero, and after the strobe's crossing.
* The sensitivity of floating nodes and dead ends, which take no kick and count as rails (see
  Kicks).
* The noise of the made taps t1 and t3 to t8, of the select buffers and of the clock multiplexer.
  Only t6 is on a strobe edge's path, and its tap buffer is counted through the figures of t2.
  The made taps' own loads and the clock multiplexer are lumped capacitors.

These parts are approximated:

* Each node's sensitivity over its window is one kick in its middle, taken as the peak of a
  triangle. At slow this is within 8 % of five kicks over each window on each strobe edge, and
  within 0.02 to 0.09 ps in every block (Checks); ``rj_strobe_flat_bound_ps`` holds the same
  kicks flat over their windows, which bounds it.

* Stages 1 and 3 to 6 take the figures of the stage under test. They see the same code, input
  slew and load.
* Tap 6 takes the figures of tap 2, measured into the multiplexer's set input. A kick on t2 itself
  is read at the strobe's rise, so its effect on the edge shape passes the four inverters of the
  set input rather than the three of the reset input.
* The made t6 is driven from a 50 Ω source through a kit buffer rather than from a stage output,
  so its edge shape into the reset input differs a little from that of a real tap.
* Flicker of one device is counted on each strobe edge on its own. The rise and the fall share
  stages 1 and 2, so their flicker is correlated, which matters for the duty cycle and not for
  the jitter of either edge.

Failures met
------------

**Quiet cycles 0.186 ps apart, and 4,100 s of CPU.** With four settling cycles the first of four
kick decks (36 cycles, several hundred kicks, floating multiplexer nodes kicked) failed its
quiet-cycle check at slow. An unkicked run of 20 cycles showed what settles: the strobe's fall
still moves 0.029 ps from the fourth cycle (0.014 ps from the eighth), and the divider on ck moves
every observer by up to ±0.04 ps in a pattern of four cycles. The kick run now settles eight
cycles, its quiet cycles stand a multiple of four cycles apart, and floating nodes take no kick,
so no kick leaves charge behind; its quiet cycles agree within 0.04 ps (the 0.1 ps tolerance is
unchanged). The unkicked run alone does not reach 0.186 ps, so the rest was most likely charge
that kicked floating nodes carried on, not shown apart. The cost came down by one kick a node in
one run (46 kicks), four-cycle timing and reference runs, and lumped made-tap and clock
multiplexer loads.

**Unselected channels kicked.** The stack nodes of the seven unselected multiplexer channels were
coupled below ground and above the supply, so their enable devices did not read as off and the
walk took 28 floating nodes beside the output node. A device whose gate stays at its off rail now
counts as off.

**Set stack node taken as driven.** The node between the multiplexer's enable and set devices
swings 0.92 V at slow, just above the full-swing threshold, and as a driven net it cut the walk
from the set input to the output node. A driven net must now have a device to a rail.

**Quiet cycles 0.125 ps apart.** With three settling cycles the strobe's rise still moved by
0.065 ps from the fourth cycle to the fifth (the multiplexer's select latches settle after the
made taps start), and the first kick deck failed its quiet-cycle check. Decks now settle for four
cycles.

**Quiet cycles 1 ps apart.** The last quiet cycle of a kick deck disagreed with the first by
1 ps at the strobe. The multiplexer's stack nodes float between edges and kept the charge of
late kicks for the next edge. Kicks on floating nodes now keep their segment quiet on the next
edge.

**Noise fit off by 17 %.** Off devices showed white noise that doubled at 1 GHz (induced gate
noise), so A/f + B did not fit. The fit has a term rising as f², counted as white.

**Windows too narrow.** The first windows (10 % to 90 % of the node's own swing, half a length of
margin) left 70 % to 100 % of the peak sensitivity at their start, worst at the multiplexer's
output node, which is driven through its stack. Windows now run from the drivers' swing (through
stack nodes) to the loads' swing.

**Small kicks lost in edge noise.** Kicks of zero charge showed 0.02 ps rms of apparent shift,
which spoils kicks of a few hundredths of a femtocoulomb. Kicks are at least 0.1 fC, observers
are read in differences, and each twin pair is averaged. A 20 ps step limit gave errors of up to
4 ps/fC on small nodes and 10 ps up to 0.5 ps/fC, so the step limit is 5 ps, with KLU for speed.

**Inverting observer at tt.** Above range 0 the next stage's first unit passes the edge on
inverted, so each pad edge was paired with a later edge of the other kind; the quiet-cycle check
caught it (0.19 ps). The observer is now two gates after the stage output at every code, and a
deck fails if its observers come out of path order.

**Edge timing from a wiggling net.** At range 1 the first unit's exit node only wiggles with the
edge (0.5 V), and taking it as a driver gave the coarse node a 1.5 ns window. Edge timing now
walks over full-swing nets only.

**Drifting kicks.** The bench's period was 1.876 ns against 1/533 MHz, which slid the kicks by
5 ps over 30 cycles. The script sets the period.
