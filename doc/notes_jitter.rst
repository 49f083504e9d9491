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

``strobe_jitter(corner, stage)`` in ``walphase/jitter.py`` makes the estimate at a corner.
``stage`` holds the stage bench's figures at that corner, from which ``loop.lock_code`` places the
533 MHz lock code; without them the stage bench runs first. It returns the figures of the table
below, and raises on any failed simulation, missing edge or unreadable file.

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

Path bench
~~~~~~~~~~

``benches/jitter_path.sp`` holds the pad source, the receiver with its clock loads (divider, TDC
clock buffer, wire), the driver with the replica tap on the line input, and one stage at the lock
code with the next stage's first two units and fine input as its load. The stage stands in the
place of stage 2, so its tap is t2. t2 carries the loads that every tap carries in the IP: the
phase output buffer into 50 fF, the two copies of the detector's input buffers, the wire, and the
inputs of both multiplexers. The strobe multiplexer selects p2 through the kit select buffers of
the top level, and the clock multiplexer beside it selects p8 through the kit tie cells, as in the
IP. The strobe's output buffer drives 50 fF.

The multiplexers also need t1 and t3 to t8. The bench makes them: each comes from its own 50 Ω
source with 100 ps edges into a kit ``sg13g2_buf_2`` (the stage's tap buffer) that carries a tap's
loads (the code pulse inverter pair, the detector input copies, an output buffer into 50 fF and
the wire). Tap k rises ``lag`` plus (k − 2) · T/8 after the pad, modulo a period. A short run
(``jitter_timing``, five cycles) first finds the lag that puts t6's rise half a period after t2's,
and the reference run fails if any made tap is more than 10 ps away from its place. The made
taps, the select buffers, the tie cells and the clock multiplexer are loads only: their devices
are never kicked and are not counted as noise sources.

Stage 1 sees the same input slew as the stage under test (``drv`` copies a stage's output driver)
and the same load, and so do stages 3 to 6, so the stage's figures stand for all six. The
tap buffer's figures stand for t2 and t6.

The script writes the code ties, the lag, the kicks and the control section, and sets the period
to 1/533 MHz. Transients use ``.option klu`` and a 5 ps step limit.

Reference run and windows
~~~~~~~~~~~~~~~~~~~~~~~~~

A reference run of six cycles saves every net of the path's transistors. From the fifth cycle
the script finds the devices that are ever on, walks back from the strobe pin through nets that
swing more than a quarter of the supply, and takes those nets and the stack nodes beside them as
the nodes to kick. Nets with the same waveform and the same devices share one node. A device
whose gate stays at its off rail counts as off, even where coupling drives a floating stack node
beyond the rail (the unselected channels of the multiplexer do that).

Each edge is then followed forward from where it enters the bench: the pad's rise for the strobe's
rise, and t6's rise for the strobe's fall. A node takes kicks on an edge only if that edge reaches
it. The nets that close the multiplexer's windows (t4 and t8 through their inverters) switch at
other times and take none.

Each node gets a window on each edge: from 10 % of the swing of the nets that drive it to 90 % of
the swing of the nets that it drives, opened a quarter of its length earlier and a tenth later. A
node that only follows its neighbours (a stack node or the open source of a switched load) takes
their window. The steady-current check below shows that the windows hold the sensitivity.

Kicks
~~~~~

Every node is kicked at six instants evenly over its window, and once more at its middle instant
with the charge reversed. A kick is a 4 ps triangle of current sized to move its node by about
30 mV, but not below 0.1 fC. The open sources of the fine and coarse loads hold a fraction of a
femtofarad, so they get four kicks and no twin.

One cycle takes one kick in each segment on the strobe's rise and one on its fall, each read at
its own observer:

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
     - strobe's fall less ph6's rise

The rise is timed from the pad's rise and the fall from the pad's fall, which the made taps
follow. A kick on the last net of a segment (p0, p2, t2) changes the shape of the edge entering
the next segment, so it is read one observer further on and that segment stays quiet in its cycle. A
floating node (the multiplexer's stack nodes, the open load sources) keeps part of a kick's charge
for the next edge, so its segment stays quiet on that edge. The kick cycles are shared over four
decks, which the model bench runs side by side. Each deck settles for four cycles and has a quiet
cycle at each end as its reference. A deck fails if its quiet cycles differ by more than 0.1 ps, if a kick moves an
edge by more than T/8, or if its observers come out of path order.

Device noise
~~~~~~~~~~~~

``benches/jitter_noise.sp`` holds one copy of each transistor for each distinct bias: at the kick
instants of its nodes and halfway between them, with every terminal held by a source at the
reference run's voltage. The drain currents are summed into one output with unit gain, so
``.noise`` (with ``.option sparse``, since KLU breaks it) lists each copy's own noise. Each
density is fitted as A/f + B + C f² over 10 kHz to 1 GHz. The rising part is induced gate noise,
which we count in full as white, so the white level errs high.

Results
-------

There is no figure for the reworked multiplexer yet, and the model bench does not call the
estimate until the quiet-cycle check passes and its run time is back near the earlier 453 s, so
row ``random_jitter`` is pending. ``python3 -m walphase.jitter`` runs it alone. We ran ``strobe_jitter`` at slow on the
code of commit fccf0ba (the spare cycle that commit adds did not apply to the decks of this run),
with the header, netlist and stage figures that ``signoff sim signoff/walphase.toml model --corner
slow`` wrote, and one ngspice at a time. That model bench run itself stopped at its drift run,
before the estimate, because the drift runs still used the first stage bench's control section
(mended since). Model estimate from ``.noise``, schematic with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - step (slow, lock code 0, 1, 15)
     - result
     - run time (s)
   * - timing run, five cycles
     - t6 placed half a period after t2
     - 103
   * - reference run, six cycles
     - every made tap within 10 ps of its place. The strobe rises 1384.1 ps after the pad's
       rise and falls 1398.7 ps after the pad's fall, and both repeat within 0.006 ps from the
       fifth cycle to the sixth
     - 133
   * - device noise
     - 40 nodes, 43 node and edge pairs to kick, 286 kicks in four decks of 29 to 30 rows
     - 4
   * - kick deck 1 of 4, 36 cycles
     - failed: the strobe's rise in its two quiet cycles differs by 0.186 ps (limit 0.1 ps)
     - 978
   * - kick decks 2 to 4
     - not run (stopped after deck 1 failed)
     - none

The line's observers agree within 0.02 ps between the quiet cycles, so the residue is in the
multiplexer and its output buffer. In the same deck, the strobe's rise less ph2 also moved by up
to 0.6 ps in cycles with no kick of their own in that segment (cycles 20 to 33). Two causes fit
and were not told apart: multiplexer nodes that are not marked as floating but carry a fall kick
to the next rise, and kicks on the stage output and the tap that change t2's edge shape, which
ph2 and the multiplexer's set input see differently. Until the cause is found, the multiplexer's
readings on the rise are suspect, and the quiet-cycle check rightly fails.

The run time is the second open point. The estimate cost 453 s of CPU at slow on the earlier
bench. One kick cycle now costs about 27 s (about 1250 transistors, with both multiplexers of 282
devices switching), so the whole estimate would cost about 4100 s.

Open issues
~~~~~~~~~~~

* Find what moves the strobe's rise in unkicked cycles (zero-charge kicks on the multiplexer's
  nodes on the fall, and on p2 and the tap on the rise, would tell the two causes apart), then
  keep the affected segment quiet on the following edge or in the same cycle.
* Bring the CPU time back to the earlier 453 s. Splitting the stage and the multiplexer into more
  segments (with observers at the coarse node and at the multiplexer's output) would cut the rows,
  which are now 119 in all. The rows are set by the stage on the rise (11 nodes) and the multiplexer on both
  edges (12 and 11 nodes).
* Redo the checks below on the new bench.

Checks
~~~~~~

.. list-table::
   :header-rows: 1

   * - check (earlier bench, commit 86ca0a6, not rerun)
     - result
   * - kicks per node 6, 8 and 12, slow
     - 0.594, 0.610 and 0.611 ps, so six kicks read about 2.5 % low (runs before the last changes
       to the window timing and the next stage's load, which moved the six-kick figure by
       0.001 ps)
   * - reversed kicks in place of forward ones, or forward in place of their mean
     - the estimate moves by 0.35 % (slow) and 0.34 % (tt); ``strobe_jitter`` fails above 10 %
   * - kicks of zero charge at the same instants (two decks of an earlier schedule, slow)
     - apparent shifts of 0.023 ps rms, at most 0.09 ps
   * - steady current of ±2 µA into a node against ∫ Γ dτ from the kicks, slow
     - ratio 0.93 to 1.12 on padb, ck, coarse, t1, the multiplexer's output node and obuf's
       middle node, both edges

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
* Noise outside each node's window, where Γ is taken as zero.
* The noise of the made taps t1 and t3 to t8, of the select buffers and of the clock multiplexer.
  Only t6 is on a strobe edge's path, and its tap buffer is counted through the figures of t2.

These parts are approximated:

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
