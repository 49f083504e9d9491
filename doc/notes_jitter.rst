Random jitter at the strobe output
==================================

The random jitter of the strobe is an estimate, built from simulated sensitivities and device
noise. ngspice has no periodic noise analysis and its devices are silent in transient, so we
cannot simulate jitter directly, and we never quote the jitter of a noiseless run as random
jitter. The estimate covers the blocks that carry the strobe's edge: the receiver ``rx`` from a
50 Ω source with 100 ps edges, the line driver ``drv``, stages 1 and 2 at the 533 MHz lock code,
stage 2's tap buffer, the strobe multiplexer ``smux`` and the output buffer ``obuf`` into 50 fF.
Everything here is from the schematics with estimated wire loads.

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
variance (less the sliver below 10 kHz), summed over the devices of each block. We take the
worse of the rising and the falling edge.

Path bench
~~~~~~~~~~

``benches/jitter_path.sp`` holds the pad source, the receiver with its clock loads (divider, TDC
clock buffer, wire), the driver with the replica tap on the line input, one stage at the lock code
with the next stage's first two units and fine input as its load, the tap loads (phase output,
clock and strobe multiplexers, wire) and the strobe multiplexer on p2 with its output buffer. The
stage stands in the place of stage 2. Stage 1 sees the same input slew (``drv`` copies a stage's
output driver) and the same load, so we count the stage's noise twice. Only stage 2's tap is on
the strobe path.

The script writes the code ties, the kicks and the control section, and sets the period to
1/533 MHz. Transients use ``.option klu`` and a 5 ps step limit.

Reference run and windows
~~~~~~~~~~~~~~~~~~~~~~~~~

A reference run of five cycles saves every net of the path's transistors. From the fourth cycle
the script finds the devices that are ever on, walks back from the strobe pin through nets that
swing more than a quarter of the supply, and takes those nets and the stack nodes beside them as
the nodes to kick. Nets with the same waveform and the same devices (the 14 on-loads of the fine
stage at slow) share one node.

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

One cycle takes one kick on each edge in each of four segments, each read at its own observer:

.. list-table::
   :header-rows: 1

   * - segment
     - blocks
     - read as
   * - 0
     - rx, drv
     - t0 (replica tap)
   * - 1
     - stage
     - next stage's unit less t0
   * - 2
     - tap
     - ph1 less the next stage's unit
   * - 3
     - smux, obuf
     - strobe less ph1

A kick on the last net of a segment (p0, p1, t1) changes the shape of the edge entering the next
segment, so it is read one observer further on and that segment stays quiet in its cycle. A
floating node (the multiplexer's stack nodes, the open load sources) keeps part of a kick's charge
for the next edge, so its segment stays quiet on that edge. The kick cycles are shared over four
decks that run side by side; each deck settles for three cycles and has a quiet cycle at each end
as its reference. A deck fails if its quiet cycles differ by more than 0.1 ps, if a kick moves an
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

Runs of ``strobe_jitter`` on commit 86ca0a6, with the header, netlist and stage figures that
``signoff sim signoff/walphase.toml model --corner C`` wrote, three kick decks side by side (the
limit while designing; the model bench runs four). Model estimate from ``.noise``, schematic with
estimated wire loads.

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - tt
   * - lock code (range, coarse, fine)
     - 0, 1, 14
     - 1, 0, 26
   * - rj_strobe_ps, worse edge (ps rms)
     - 0.596
     - 0.373
   * - rising edge (ps rms)
     - 0.552
     - 0.332
   * - falling edge (ps rms)
     - 0.596
     - 0.373
   * - thermal part (ps rms)
     - 0.548
     - 0.340
   * - flicker part, 10 kHz to 266.5 MHz (ps rms)
     - 0.234
     - 0.154
   * - kicks
     - 310
     - 380
   * - run time, wall / CPU (s)
     - 188 / 453
     - 267 / 610

The specification's limit is 4 ps at slow, and the estimate is well inside it. The plan's
budget (about 1 ps thermal and 1.5 ps flicker) was a hand estimate; the simulated flicker is far
lower, because each gate sees its flicker only as a slow change of its own drive, tens of
femtoseconds a gate.

Breakdown by block
~~~~~~~~~~~~~~~~~~

On the worse (falling) edge. The stage row holds both stages. The flicker coefficient h gives the
edge-time spectrum h/f, and the white level is one-sided, spread from 0 to 266.5 MHz.

.. list-table::
   :header-rows: 1

   * - block
     - slow (ps rms)
     - slow h (fs²)
     - slow white (fs²/Hz)
     - tt (ps rms)
     - tt h (fs²)
     - tt white (fs²/Hz)
   * - rx
     - 0.226
     - 766
     - 1.63e-4
     - 0.141
     - 308
     - 6.28e-5
   * - drv
     - 0.131
     - 300
     - 5.34e-5
     - 0.078
     - 120
     - 1.81e-5
   * - stage (two)
     - 0.246
     - 842
     - 1.95e-4
     - 0.188
     - 562
     - 1.11e-4
   * - tap
     - 0.271
     - 831
     - 2.44e-4
     - 0.157
     - 326
     - 7.99e-5
   * - smux
     - 0.351
     - 1859
     - 3.91e-4
     - 0.206
     - 697
     - 1.33e-4
   * - obuf
     - 0.171
     - 762
     - 8.09e-5
     - 0.104
     - 317
     - 2.86e-5

The multiplexer leads because its output node is driven through two series devices and moves
slowly (about 250 ps from 10 % to 90 % at slow), so its stack devices see a large sensitivity for
a long time. The tap buffer follows for the same reason: it drives the phase output, both
multiplexers and the stage's seven latches.

For a phase-noise plot, the phase spectrum is (2π · 533 MHz)² times the edge-time spectrum. At
slow the sum of the blocks gives −115 dBc/Hz at 10 kHz, −134 dBc/Hz at 1 MHz and a white floor
near −142 dBc/Hz, with the flicker corner at 4.8 MHz.

Checks
~~~~~~

.. list-table::
   :header-rows: 1

   * - check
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
every stage alike. Even perfect tracking of a slow stage wander would leave p2 with three
quarters of the wander of stages 1 and 2 and add a quarter of that of stages 3 to 8, so the
stage part's variance would only fall from 2σ² to 1.5σ². The loop is bang-bang and steps one line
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

After the stage and multiplexer change (binary fine code, per-stage code latches, clock and
strobe built from rising edges), the strobe's falling edge will be cleared by p6, through six
stages and another tap. The bench and the figures must be redone then.

Failures met
------------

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
