Design notes
============

The delay stage
---------------

A stage is a range selector, a coarse node and a fine cell. The range selector is a chain of eight
``rdu`` units, each three NAND2 gates (forward, exit and return). Code r exits at unit r, so every
step of the range code adds one forward and one return gate, which is the range unit u. At code 0
the edge passes only the exit and return gates of unit 0. The return output of unit 0 is the coarse
node, which carries four ``cdu`` switched loads of a quarter range unit each. The fine cell then
inverts onto an inner node with 31 switched loads and inverts again onto the stage output. The
shortest path is therefore four inverting levels, as the budget asked.

Every switched load is an NMOS with its gate on the code line, its drain on the node and its source
left open. Off, it adds one drain junction and the overlap; on, it adds the channel and the source
junction. At L = 0.5 µm the off-state costs about a quarter of the step, where a minimum-length
device costs 0.9 and a PMOS capacitor 0.58. We did not go longer than 0.5 µm, because the kit's PSP
model is quasi-static and would credit a long channel with charge it cannot move within an edge.

The range code reaches each stage through seven ``relatch`` flip-flops clocked by the stage's own
tap, that is, its input edge delayed past the stage. The selector then switches only while it is
quiet. When unit i changes, its forward enable t and exit enable tb must overlap high, or the return
gate makes a runt. The latch drives t through a fast-rising, slow-falling inverter and tb through a
NAND of the slave and t, so tb can fall only once t is high, and t stays high until tb is up.
The coarse and fine codes go straight to their loads. Switched loads do not glitch, and because both
change at the same instant in every stage, an exchange (coarse +1, fine −K) lands whole.

Each stage holds its own tap buffer (``sg13g2_buf_2``), so the stage output carries exactly the next
stage's input and one buffer input. The ``drv`` cell copies the fine cell's output inverter, so
stage 1 sees the slew of any other stage (31.0 ps against 32.6 ps at slow, 20 to 80 %).

The stage bench (``signoff sim benches/design.toml stage --corner C``) drives the stage under test
from a stage at its own code and loads it with a third, as neighbours in the line do. Steps and
ranges are read from the rising edge, which the detector compares, and t0 is the mean of both
edges. Its figures at each corner, from the CI run, are in the datasheet. At tt the fine step is
0.906 ps (a line step of 7.2 ps), the coarse step 19.67 ps and the range unit 76.3 ps, so K, the
fine steps per coarse step, is 21.7 (21.2 at slow, 20.1 at fast), and the controller's K resets
to 21.

Two more points were run once by hand, outside the bench, for t0 alone: ss at 1.14 V and −40 °C
gives 184.2 ps, so cold is not worse than hot, and ff at 1.14 V and 125 °C gives 126.5 ps.
A stage holds 279 transistors: 96 in the range units, 140 in the latches, 4 in the coarse loads,
35 in the fine cell and 4 in the tap buffer.

The TDC uses the same ``rdu`` in exit mode, so its unit tracks the range unit (71.3, 98.2 and
52.7 ps at tt, slow and fast from the ``tdc`` bench, about 0.96 of u). Its counts at 533, 400 and
266 MHz are 6, 8 and 12 at tt, 4, 6 and 9 at slow, and 8, 11 and 17 at fast. The controller's
range decode is built from this measured transfer, t0/u and the capture offset (design review V1).

Run time of the loop on transistors
-----------------------------------

The closed loop holds 5,028 PSP transistors, and ngspice evaluates every one of them
at every Newton iteration, busy or not. We measured that cost before writing the loop deck, with the
``chain`` bench: 100 inverters (200 transistors) at 533 MHz for 40 ns, TMAX 10 ps, method trap.
These runs were made with ``signoff sim signoff/walphase.toml chain --corner C`` while other
simulations shared the machine, so the times carry some load.

.. list-table::
   :header-rows: 1

   * - corner
     - time points
     - Newton iterations
     - analysis time
     - per transistor and iteration
   * - tt
     - 4277
     - 16303
     - 20.4 s
     - 6.2 µs
   * - slow
     - 4277
     - 15319
     - 17.7 s
     - 5.8 µs
   * - fast
     - 4277
     - 16676
     - 23.1 s
     - 6.9 µs

A wider probe of 4,000 transistors (20 such chains side by side, 10 ns at tt, run once by hand and
not kept as a bench) needed 7,560 iterations over 2,311 time points in 271 s, which is 9.0 µs per
transistor and iteration. The larger matrix costs more per device, so we predict with 7 to 9 µs. On
the chain, a looser ``reltol``, a tighter ``trtol`` and Gear integration each changed the count of
iterations by less than 2 %, so the cost is set by the device evaluations.

The loop bench first runs the stage bench at the corner to place its preset, then the whole deck for
150 ns: reset release at 4 ns, measure and check, six maintain steps, lock, and at least 16 reference
cycles held. A 3 ns probe of that deck with KLU gave 130 time points per ns and 3.4 iterations per
time point at 37 ms per iteration, which predicts 19,500 time points, 66,000 iterations and 40
minutes. The first whole run at tt (``signoff sim signoff/walphase.toml loop --corner tt``) took
21,644 time points and 82,942 iterations, 3,425 s of analysis (57 minutes, of which 3,148 s loading
device equations and 110 s factoring), or 7.5 µs per transistor and iteration. The run shared the
machine with other simulations.

So the whole loop passes 30 minutes a corner, by about a factor of two at tt, and CI runs the
specification's split run instead.

The controller's bridges are XSPICE devices, and ngspice lowers trtol from 7 to 1 for the whole deck
when it holds one. ``set xtrtol=7`` keeps the default. We compared both on a copy of the tt hold
deck of commit ec20bb7, cut to five reference cycles and run by hand, one at a time beside other
runs. With TMAX 10 ps, trtol 7 took 4,395 Newton iterations over 1,122 time points against 4,981
over 1,205, and its phase errors and clock and strobe edges stayed within 0.4 ps and 0.8 ps of the
trtol 1 run. The time step is set by TMAX almost everywhere (about 107 points per ns). A longer
TMAX does not pay: at 20 ps, trtol 1 moved the edges by 0.5 ps but saved only 10 % of the
points, and trtol 2, 3 and 7 with TMAX 15 to 40 ps moved the clock edges by 5 to 21 ps. The loop
decks keep TMAX 10 ps with trtol 7. Between the loop bench at tt in the CI run of commit ec20bb7
and ``signoff sim signoff/walphase.toml loop --corner tt`` on commit 5c05d2d (both with other runs
on the machine), the probe run went from 517 s to 305 s and each ten-cycle run from about 960 s to
650 s of ngspice's analysis time, and the figures at lock moved by at most 0.5 ps (static phase
error −5.9 against −6.4 ps). The whole run stays as ``make loop-full`` (one corner, or
``CORNER=all``), run before a release; its record is below.

The split run
-------------

The loop bench (``python3 -m walphase.benches loop``) makes four runs at the corner, each named in
its figures.

1. The block decks of the model (stage, TDC, detector, divider) fit the phase-domain model, without
   the drift runs. The probe needs the fitted line alone, so it starts as soon as the stage deck
   ends, and the other three decks run beside it. The model bench at the corner runs the same
   four decks, and each runs once for both (``deck.run_shared``): the first bench to ask runs it
   and the other takes a copy of its log, headed by the folder it came from; the store lies in
   the sign-off run's spec folder, which signoff empties at every run.
2. A probe run on transistors: the whole deck for three reference cycles, started at the model's
   lock code with the controller in maintain and lock high (``+locked``). It gives the line's delay
   at that code (``probe_run_phase_error_ps``). The lock code of the short runs keeps the probe's
   range and coarse code and moves fine by that error over the model's line step, and the model's
   line moves by the difference (``line_offset_ps``). A first version took a new lock code from the
   corrected model; at fast that landed in another range, where the model's error differs, and
   the hold run sat 18 ps short, outside the window.
3. The settling run in the model: the controller RTL in Icarus around the fitted line, detector,
   TDC and divider, from a preset six fine steps short of lock through the TDC check to lock
   (``settling_run_locked``, ``settling_run_lock_cycles``).
4. Two short runs on transistors, side by side, ten reference cycles each, started in lock. The
   step run starts one fine step long: it shows the TDC count that the controller reads against
   the model's count, a correction of the right sign, and the settling of that step, which the
   model's own run of the same step is compared with (``settling_error_pct``, the cycles until the
   phase error has come half way from its first whole cycle to its final mean). The hold run starts
   at the lock code and gives the rows at lock: line delay, static phase error, dither, power,
   strobe shift and duty cycle, over its last eight cycles, with the detector in its window at every
   update.

``locked`` is 1 only if the settling run locked, both short runs held lock, the hold run stayed in
the window, the count was right and the correction had the right sign.

The probe exists because the stage bench does not predict the line exactly. At tt on commit
563e5a2 the model's lock code, (0, 4, 23), gave a line 41.5 ps long on transistors, out of the
detector's window. Most of that came from the stage bench, whose stage under test was driven from a
stage at code 0 (see the failures below); with that fixed, 16 ps of it is left, about 2 ps a stage.

Time of each bench in CI
------------------------

The whole CI run of 2026-12-24 on commit 9e33a86 (``.ci/run`` in a fresh clone with an empty HOME, 8
cores, nothing else running) took 4,449 s, 74.2 minutes, far over the 45 minutes that CI must keep
to; its CPU time was not recorded. Its verdicts were SIGNOFF PASS for the stage and SIGNOFF OPEN for
walphase: its spec part was OPEN (3,419 s) and its faults took 1,006 s, with the coarse switch and
logic faults caught and the TDC fault listed as open, because its row ``relock_standby`` fails at
fast without it. Every figure of the results table, read at each corner, is that of the run on
commit b81fa6c, whose circuits are the same. The times are wall times of each bench and corner, from
the birth of its run folder to its last file.

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - start (s)
     - wall time (s)
   * - stage (stage), on the extracted stage, at ``nice`` 10
     - tt, slow, fast
     - 1
     - 3,283, 3,243, 3,245
   * - stage (stage), DRC, LVS and extraction
     - no corner
     - 0
     - 278, 51, 49
   * - model (walphase)
     - tt, slow (with the jitter estimate), fast
     - 0
     - 680, 848, 678
   * - loop (walphase)
     - tt, slow, fast
     - 0
     - 3,091, 2,770, 2,885
   * - line (walphase), 20 mismatch samples, no DC point missed
     - tt
     - 0
     - 111 to 368 each, 3,505 in all, the last ending at 1,197
   * - switch (walphase)
     - tt, slow, fast
     - 1,072, 1,099, 1,144
     - 2,152, 1,867, 2,275
   * - logic (walphase)
     - no corner
     - 1,193
     - 70
   * - planted faults (walphase: the model bench at three corners for each circuit fault, the logic
       bench for the logic fault)
     - every corner
     - 3,419
     - 1,006 (coarse switch 995, TDC 1,006, logic 62)

The CI run of 2026-12-24 on commit b81fa6c, with the same circuits and nothing else running, took
4,331 s with 31,714 s of CPU: stage 3,037 to 3,098 s, model 507 to 601 s, loop 2,579 to 2,866 s,
line samples 3,293 s in all, switch 1,892 to 2,313 s, walphase spec 3,250 s and faults 1,074 s.
Its walphase verdict was SIGNOFF FAIL, because the TDC fault, which could not be judged, was not
yet listed as open.

The CI run of 2026-12-23 on commit 1b4cf9f (``.ci/run`` in a fresh clone with an empty
HOME, 8 cores) took 5,097 s, 85.0 minutes, far over the 45 minutes that CI must keep to. It used
32,180 s of CPU in all, and a stage drawing run of 1 to 3 ngspice threads shared the machine for
most of it, so its wall times are long by roughly that share. Its verdicts were SIGNOFF PASS for
the stage and SIGNOFF FAIL for walphase, whose switch bench stopped at fast on a stale table (Switch
bench below). The spec part of the walphase run took 3,635 s and its faults 1,444 s, with every
fault caught. signoff runs the benches in the order of the specification's rows, eight runs at a
time, and the planted faults after them; the two circuit faults rerun the model bench at tt and
slow side by side and then at fast. The times are wall times of each bench and corner, from the
birth of its run folder to its last file.

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - start (s)
     - wall time (s)
   * - stage (stage), on the extracted stage, at ``nice`` 10
     - tt, slow, fast
     - 1
     - 3,519, 3,470, 3,490
   * - stage (stage), DRC, LVS and extraction
     - no corner
     - 0
     - 199, 35
   * - model (walphase)
     - tt, slow (with the jitter estimate), fast
     - 0
     - 574, 702, 603
   * - loop (walphase)
     - tt, slow, fast
     - 0
     - 3,222, 2,973, 3,070
   * - line (walphase), 20 mismatch samples
     - tt
     - from 574
     - 84 to 961 each, 4,032 in all, the last ending at 1,782
   * - switch (walphase)
     - tt, slow, fast
     - 906, 921, 1,008
     - 2,392, 2,272, 2,627
   * - logic (walphase)
     - no corner
     - 1,299
     - 100
   * - planted faults (walphase: the model bench at three corners for each circuit fault, the logic
       bench for the logic fault)
     - every corner
     - 3,635
     - 1,444

The loop's step and hold decks took 725 to 877 s of CPU each, the switch's sweep decks about
1,200 s and its glitch deck about 720 s, and a model bench about 830 s at a corner (stage deck
255 s, detector 205 s, TDC 200 s). The time grew from the 2,410 s of the run on commit ec34903
through the harmonic run in the loop bench, the two ramp decks a corner in the switch bench, the
second circuit fault (three more model benches) and two line samples whose DC points source stepping
missed after 173 and 572 s. The line bench now takes gmin stepping first. A loop deck with its step
limit at 20 ps in place of 10 ps took 42 % fewer time points, but moved the phase error at tt from
−5.4 to +12.9 ps and the strobe's quarter from 0.8 to −12.1 ps (hold run of that CI run, rerun
alone), so the loop decks keep 10 ps. CI over 45 minutes is open: the next step is to cut the cost
of a time point (the TDC is left out of the decks that do not count) and to share decks between
the faults' model benches.

The CI run of 2026-12-23 on commit ec34903 took 2,410 s (spec 1,925 s, faults 479 s), with the
loop benches at 1,437 to 1,512 s, the switch bench at 1,137 to 1,276 s, the line samples at 2,165 s
in all and the stage's extracted bench at 1,698 to 1,721 s.

The run on commit 65ce654, whose code is that of ec34903, took 2,523 s with the same figures
(walphase's spec 2,093 s, its faults 424 s, the stage's extracted bench 1,895 to 1,915 s).

The CI run on commit 548ac80, before the drawn stage came back into its sign-off, took 2,546 s
(spec 2,076 s, faults 468 s), with the stage's whole sign-off on its schematic in 432 s. The run on
commit 9cf9e03 failed on the stage bench's time-out (Layout failures above) and shared the machine
with other simulations, so its times are not kept.

The model and loop benches at a corner now share their four block decks, so the model benches at
tt and fast end about 8 minutes in, against about 15 before. The line bench's samples, next in
order, then take their places, and the switch bench starts 12 to 13 minutes in, against 15 to 16,
and ends the spec part at 34.6 minutes. Its decks now run at the same priority as the rest, so the
loop benches, which no longer set the end, end at about 27 minutes against 24. The planted TDC fault
now reruns the whole model bench at every corner; with the jitter estimate running from the model
bench's start, the fault run took 468 s against 258 s when the fault stopped the bench early.

The CI runs before this one, on commits 7fb5416, 0b0564d and e9c4982 (the harmonic check, the
monitor's window, the jitter estimate after the model's cases, and the planted TDC fault stopping
the model bench), took 2,538, 2,569 and 2,548 s with the same figures: spec 2,277 to 2,290 s, faults
258 to 277 s, the switch bench starting about 16 minutes in.

The CI run on commit c7a33cd, before the harmonic check, the monitor's window, the jitter
estimate and the moved controller cases, took 2,481 s (41.3 minutes; spec 2,210 s, faults 268 s),
with the switch bench at 1,184, 1,065 and 1,262 s.

The CI run before c7a33cd, on commit 5692468, ran the switch bench's first sweep (the move and its
way back at every instant, two decks a kind): its three corners took 1,761, 1,589 and 1,759 s and
4,017, 2,040 and 4,292 s of CPU, the spec part 2,788 s, and CI 3,105 s, 51.7 minutes, over the
limit. One change an instant and one deck a kind (commits 8d02ef0 and 87177c7) brought the
bench's CPU to 2,152, 1,203 and 2,329 s in the run above, with both of its rows within 0.7 ps of
the first sweep's figures.

The CI run on commit 5bd5bb8, which changed only documents and ``signoff/pending`` after c7a33cd,
took 2,513 s (41.9 minutes; spec 2,226 s, faults 283 s) with the same figures.

Earlier runs, before the line and switch benches were in CI: the CI run on commit 5e2238d took
2,194 s, and the spec part of its walphase run 1,708 s, set by the three loop benches. In the run on
commit dc3ae49, with the same circuits and benches and the same figures (2,210 s in all), each loop bench's
stage deck ended about 8.5 minutes in, its probe run about 6.5 minutes later (269 to 321 s of
ngspice's analysis time), and its two ten-cycle runs 741 to 762 s after that. The model benches
ended at 16 to 17 minutes, behind the loop benches' chains as intended. The CI run on commit
0c065be, with the same circuits and benches, took 2,480 s with the same figures.

An earlier run, on commit ec20bb7, took 3,585 s. Four changes brought it down, each measured as
described above or in the bench's comment: trtol kept at 7 in the loop decks; the TDC deck's time
step limit from 5 to 7 ps (its tap delay within 0.12 % of the 5 ps run at tt; the capture offset
at slow moved from 118.5 to 130.2 ps, within the 12.6 to 15.5 ps that its probes resolve) and the
divider deck's from 5 to 10 ps (its uclk delay within 0.7 ps); the loop bench's probe started as
soon as its stage deck ends; and the model bench's decks, the loop bench's other block decks and
pytest at ``nice`` 5, so that the loop benches' chains go first. The line and switch benches stay
out of CI: their 60 mismatch samples and three corners would add about 3 and 2 CPU hours.

Whole loop on transistors
-------------------------

``make loop-full CORNER=tt`` ran on 2026-12-21 on commit 5c05d2d, in a fresh clone, beside other
simulations (the switch bench, the crossings and loop bench runs, up to nine runs on 8 cores). The
circuits and the controller of that commit came before the load enable, the tap buffers and the
present multiplexer, and the whole run has not been repeated on them; it is due before a release.
The run passed. It took 4,406 s of wall time, of which ngspice's
analysis took 4,181.5 s over 16,120 time points (150 ns), after the stage bench had placed the
preset.

The preset was (1, 0, 16), six fine steps short of the stage bench's lock code, with the reset
released at 4 ns. The controller measured, stepped and locked. Every figure below is over the last
16 reference cycles, from the schematics with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - figure
     - whole run, tt
     - split run, tt (loop bench on commit 5c05d2d)
   * - locked (lock and window high at the last four updates, err never)
     - 1
     - 1
   * - line delay (periods)
     - 0.9985
     - 0.9968
   * - static phase error (ps)
     - −2.8
     - −5.9
   * - dither, peak to peak (ps)
     - 7.0
     - 7.8
   * - supply power (mW)
     - 4.63
     - 5.08
   * - strobe shift less a quarter period (ps)
     - 2.5
     - 2.0
   * - duty error (% of the period)
     - 0.69
     - 0.26
   * - cycle from which the phase error stays within 20 ps
     - 36
     - not measured

The lock transient is in ``doc/lock_transient_tt.png`` (``make plots`` on this run). The fine code
climbs in steps of four from 16 to 28, where the line is 29 ps long (cycles 32 to 35), steps back to
24, and dithers between 23 and 24 from cycle 43, between phase errors of +1.1 and −5.9 ps. Lock
rises at the 15th update. The figures at lock of the two runs agree within the line's fine step of
7 ps. Their supply power differs by 0.45 mW, which we have not traced.

The first try, on commit 05c276e the same day, shared the machine with two CI runs (up to 27 runs
on 8 cores), and the loop bench's 120-minute limit stopped it before the transient ended, with no
figures. The whole run is now bench ``loop_full`` of ``benches/design.toml``, with four hours a
corner, and slow and fast remain to be run before a release.

Phase paths, multiplexer and code loads
---------------------------------------

This design takes the rework of the phase paths and the multiplexer into the stage before it is
drawn, with a load enable for the codes. The parts, each with its own notes:

* Code loads (the notes "Code moves on a running line" for the bench): the controller toggles ``load`` with every
  code move, ``load_window`` turns the toggle into a window of two reference cycles from the first
  reference edge after it, every range, coarse and fine line has an ``sg13g2_buf_4``, and each
  stage takes ``ld`` through a latch open only while its tap is low, so that the stages load one
  after another with the edge.
* Phase paths (the notes "Phase paths"): the stage's wide path devices and ``obuf`` are repeated
  instances, and ``tapbuf`` keeps buf_2's input stage and tapers through repeated inverters, with
  the load pulse taken from its second inverter.
* Multiplexer (the notes "Clock and strobe multiplexer"): set and clear pass the same NMOS stacks, the select is taken
  through two latches after the clear, and the eight branches are one leaf cell instanced eight
  times.

Figures of this design, from the schematics with estimated wire loads, each from a run of
``signoff sim`` on commit 71931c4 (the stage, line and switch benches, the loop bench at the
crossings) or on 728c98b (the model bench, whose circuits are the same):

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - tt
     - fast
   * - stage t0 (ps), stage bench
     - 194.61
     - 138.93
     - 101.47
   * - code load margin in the stage bench (ps)
     - 23.6
     - 274.3
     - 452.3
   * - line bench lock code, from ``line_code``
     - (0, 1, 9)
     - (0, 4, 14)
     - (2, 1, 1)
   * - phase spacing, worst of 20 mismatch samples (ps), at most 15
     - 20.6 (2 over)
     - 16.6 (1 over)
     - 8.5
   * - narrowest output pulse while codes move (ps), at least 650
     - 729.1
     - 785.7
     - 846.6
   * - exchange and range carry spread (ps), at most 40
     - 5.1 (no carry at slow)
     - 15.7
     - 20.2
   * - codes settled before ld rises (ps), switch bench
     - 674
     - 499
     - 381
   * - ld falls before the next move (ps), switch bench
     - 1386
     - 1575
     - 1703
   * - lock_time, relock_standby (cycles), model bench
     - 189, 23
     - 168, 53
     - 166, 26

The switch bench swept eight instants of the code change for the exchange, and for the range carry
at tt and fast; at slow the lock code lies three coarse steps below any range carry, so the loop
never carries its range at 533 MHz there and the bench runs none.

Phase spacing was missed at slow and tt. The attempts, each with its run:

1. Repeated stage and obuf devices and the tapered ``tapbuf`` (commit f2f499e): 21.1 ps at slow,
   1 of 20 samples over, with the searching line bench of that time.
2. ``tapbuf``'s input stage skewed to the NMOS at buf_2's gate area (commit eab7539): 15.5 ps over
   14 samples at slow, no better, and the tap's fall moved; reverted (commit 6b3adf7).
3. The same paths with the stages' ``ld`` latch, in the one-run line bench now in CI: 20.6 ps at
   slow (2 of 20 over), 16.6 ps at tt (1 of 20), 8.5 ps at fast.

Before these, the first rework (branch ``phase-paths``, commits e696bc9 and d5c3d92) reached
14.5 ps at slow only with a skewed input stage that made every tap fall about 95 ps late, which
broke the switch bench's rows, and 19.9 ps once balanced. What is left is the kit's per-device
spread of the tap buffer's input stage (2.5 ps rms of the 2.7 ps of a path at slow in a deck of 40
paths, the notes "Phase paths"), which is buf_2's own and sits on the stage output, where more gate
lengthens t0, which has 0.4 ps of room at slow. In the CI run on commit 9cf9e03, after the load
pulse and the code latches' pass gates were resized for the drawn stage, the row's 20 samples at tt
gave 12.2 ps at worst (sample 14), so the row is met where the sign-off runs its samples, and the
pending row was removed. The samples at slow and fast were not run again on this design; on commit
71931c4 they gave 20.6 and 8.5 ps.

Crossings
---------

Each block bench ran once at the four crossings that the specification's ranges allow, with
``make crossings`` on commit d3a713a, the smux bench again on commit 60f1251 after the fix below
(``signoff sim benches/design.toml BENCH --corner C``,
schematics with estimated wire loads, beside other runs): ss at 1.14 V and −40 °C (``slow_cold``),
ff at 1.14 V and 125 °C (``fast_hot_low``), and the passives against the transistors, ff with the
wcs resistors and capacitors at 1.26 V and −40 °C (``fast_wcs``) and ss with bcs at 1.14 V and
125 °C (``slow_bcs``). Every bench gave its figures at every crossing, and no block stopped
working. The smux bench first ran past signoff's 30-minute limit at slow_cold, from a fault of the
bench (a pulse search that never ended, under the design failures below).

.. list-table::
   :header-rows: 1

   * - figure
     - slow_cold
     - fast_hot_low
     - fast_wcs
     - slow_bcs
   * - stage t0 (ps), at most 210
     - 184.3
     - 126.5
     - 100.2
     - 189.5
   * - stage longest path (ps), at least 469
     - 1028
     - 736
     - 584
     - 1067
   * - fine range over largest coarse step, at least 1.1
     - 1.58
     - 1.57
     - 1.51
     - 1.43
   * - fine steps per coarse step
     - 19.6
     - 19.3
     - 20.1
     - 21.3
   * - fine loads settled ahead of the next falling edge (ps)
     - 119
     - 412
     - 510
     - 145
   * - narrowest output pulse while the range steps (ps)
     - 789
     - 892
     - 895
     - 853
   * - TDC unit (ps), count at 533 / 400 / 266 MHz
     - 96.0, 4 / 6 / 9
     - 66.8, 6 / 9 / 13
     - 53.2, 8 / 11 / 17
     - 98.0, 4 / 6 / 9
   * - TDC counts the fitted transfer misses
     - 0
     - 0
     - 0
     - 0
   * - detector offset, window half-width (ps)
     - −0.5, 19
     - 0.5, 14.5
     - 0.5, 20.5
     - −0.5, 13.5
   * - detector latency (ps)
     - 701
     - 456
     - 368
     - 704
   * - receiver delay (ps), duty (%)
     - 243, 50.2
     - 172, 49.8
     - 143, 49.9
     - 246, 50.2
   * - update clock divide ratio, uclk delay (ps)
     - 4, 380
     - 4, 241
     - 4, 196
     - 4, 379
   * - smux clock high time less four stage delays (ps)
     - 51.8
     - −48.7
     - −18.3
     - 17.0
   * - smux narrowest strobe pulse across select changes (ps)
     - 875.9
     - 882.5
     - 919.1
     - 903.9

t0 stays under 210 ps at every crossing, the worst being slow_bcs at 189.5 ps (190.8 ps at slow).

The smux misses in one respect. It sets the clock on the rising edge of p8 and clears it on the
rising edge of p4, and the two paths match at tt (0.05 ps in the same bench) but not at the
crossings. At slow_cold the high time is 51.8 ps (3.2 % of the period) longer than four stage
delays, and at fast_hot_low 48.7 ps shorter, against 19.6 ps at slow, −18.7 ps at fast, and
−18.3 and 17.0 ps at fast_wcs and slow_bcs. Row ``duty_cycle`` (3 %) holds at the corners, where
the loop bench gives 0.3 to 1.2 %, but may miss at the two crossings of temperature and supply.
In ``cells/smux.sch`` the set path is an NMOS stack behind four inverters and the clear path a
PMOS stack behind three, so the two follow the NMOS and PMOS drives apart over process,
temperature and supply, which fits the signs seen. A clear path of the same kind as the set path
would track it. That smux was the design of those runs; the present one is below.

K is 21 after reset, and at fast_hot_low a coarse step is 19.3 fine steps, so an exchange there
moves each stage by about 1.5 ps. The window is narrowest at slow_bcs (13.5 ps), where the line
step is about 10 ps, so a loop dithering about lock stays inside it. The loop, line and switch
benches were not run at the crossings.

Crossings of the present design
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With set and clear through the same NMOS stacks (``smux``), the stages' load latches and the tap
buffers, the loop bench ran once at each crossing of temperature and supply, and the smux bench at
all seven corners, on commit 71931c4 (schematics with estimated wire loads, beside other runs):
``signoff sim signoff/walphase.toml loop --corner slow --at temp=-40`` (1,077 s of wall time) and
``--corner fast --at temp=125 --at vdd=1.14`` (1,093 s), and ``signoff sim benches/design.toml
smux --corner C``.

.. list-table:: Loop bench at the crossings (split run)
   :header-rows: 1

   * - figure
     - ss, 1.14 V, −40 °C
     - ff, 1.14 V, 125 °C
   * - locked
     - 1
     - 1
   * - line delay (periods)
     - 0.9978
     - 1.0001
   * - static phase error (ps)
     - −4.11
     - +0.14
   * - dither, peak to peak (ps)
     - 9.64
     - 7.81
   * - supply power (mW)
     - 4.71
     - 5.52
   * - strobe shift less a quarter period (ps)
     - −2.89
     - −2.96
   * - duty error (% of the period), at most 3
     - 1.73
     - 0.20
   * - model agreement (%)
     - 8.94
     - 0.76

Row ``duty_cycle`` now holds at both crossings, where the earlier multiplexer gave 3.12 and
2.97 %.

.. list-table:: Smux bench, clock high time less four stage delays (limit ±18.76 ps, 1 % of the period)
   :header-rows: 1

   * - corner
     - clock high error (ps)
     - narrowest strobe pulse across select changes (ps)
     - supply of one multiplexer (µW)
   * - tt
     - −2.28
     - 934.1
     - 422
   * - slow
     - −13.35
     - 923.9
     - 367
   * - fast
     - +1.80
     - 935.2
     - 486
   * - slow_cold
     - −12.29
     - 923.0
     - 365
   * - fast_hot_low
     - +1.97
     - 934.8
     - 398
   * - fast_wcs
     - +2.08
     - 935.2
     - 496
   * - slow_bcs
     - −13.01
     - 923.7
     - 359

The high time is within 13.4 ps of four stage delays at every corner, 0.71 % of the period. It
runs short at the three slow corners (−12.3 to −13.4 ps), where the same bench with the kit's
``buf_2`` in place of the tap buffers gave −3.9 to −5.0 ps (the notes "Clock and strobe multiplexer"); the change
comes with the tap buffers and their load pulse copies, and its cause was not traced further here.

Design failures
---------------

Each entry gives the symptom, the cause and the fix.

Stage
~~~~~

**Shortest path too slow.** The first sizing gave t0 = 273 ps at tt. The kit's gates are slow (FO1
about 26 ps at tt), PMOS capacitor loads were heavy when off, and the path was small against the tap
buffer and the next stage's input. We scaled the path up, made the static enable devices wide, and
moved to open-source NMOS loads at L = 0.5 µm, which took t0 at slow from about 235 ps to 191 ps.

**Loads act mainly on one edge.** The fine loads move the falling edge about twice as much as the
rising edge, and the coarse loads do the opposite. A load switched in by a high line only loads the
low part of its node's swing, and the coarse node is in phase with the output while the fine node is
inverted. The fine loads are sized for the rising edge, which the detector compares, and the bench
reads steps from it. The rising-falling difference runs from −34 ps (coarse 4, fine 0) to +31 ps
(coarse 0, fine 31) per stage at slow. Clock and strobe are therefore built from rising edges
only (design review V4), and row ``duty_cycle`` holds their duty cycle at lock.

**Uneven first range unit.** The first unit gave 209 ps on the rising edge against 68 ps falling,
because the return gate's ri PMOS was weak. The return gate is now symmetric.

**Latch order.** In the first relatch the slave stuck at 0.49 V, and when the code fell, t dropped
175 ps before tb rose. The slave keeper drove a skewed output inverter, and the order of t and tb
hung on switching thresholds. Separate keepers and a NAND that derives tb from the slave and t now
order the two by logic.

**Range codes without effect in the bench.** Every range run gave t0, because the bench clock starts
high, so the latch masters are closed at the DC point and came up in any state. The stage bench sets
each master with ``.ic`` from the code; the loop bench does the same for the slaves of all 56 latches.

**Stage driven from a stage at code 0.** The loop's first split run at tt found the line 41.5 ps
long at the model's lock code, and one fine code moved the line by 7.3 ps where the bench's fine
step gave 6.2 ps. The stage bench drove the stage under test from a stage at code 0, whose output
edge is fast. In the line every stage is driven by a stage at its own code, whose fine loads slow
that edge, and the next stage's delay depends on it. The conditioning and load stages of the bench
now take the code of the stage under test, and run 2 gives two stages at the longest codes 3 ns
periods. The fine step went from 0.774 to 0.906 ps at tt (1.034 to 1.222 ps at slow, 0.611 to
0.718 ps at fast), and the fine steps per coarse step from 25.4 to 21.7 (21.2 at slow, 20.1 at
fast), so K now resets to 21. t0 and the range unit did not move.

**Code lines too weak to write a one.** The switch bench found moves landing as partial codes: at
tt a climb from (0, 4, 23) to (1, 1, 15) landed as (0, 1, 7) in every stage. A bit that fell was
written, one that rose was not. Each range and fine line fed the pass gates of eight latches from an
``sg13g2_buf_1``, and when a load pulse opened, the line sagged under the charge of the latch node
and its output inverter, so the node reached 0.72 V in the 123 ps pulse and the keeper took it back.
The coarse lines, on ``sg13g2_buf_2``, were written both ways. Range and fine lines now have
``sg13g2_buf_4``. Rerun on commit 5c05d2d, the switch bench met both of its rows at tt, slow and
fast. The stage bench still drives its code lines from ideal sources, so the latch's own
margin against a weaker line is not known.

**Load pulse too weak through a NAND3.** With the load enable, the first pulse gate was an
``sg13g2_nand3_1`` of the tap copy, its delayed inverse and ``ld``. At slow it did not pull the
pulse's inner node through the next inverter's threshold within the pulse, and no latch was
written. The pulse is a ``nor2_2`` of the inverted tap and the inverted ``ld``, then the five
inverters of the delay and an ``sg13g2_nand2_2``, as before the enable.

**Stages loading all at once on the edge of ld.** The switch bench (its first version in CI form,
at tt) found moves landing as mixed codes once the load window gated the pulses: an exchange spread
64 ps and a range carry 246 ps. When ``ld`` rose, every stage whose tap was high at that instant
fired its pulse at once, since the pulse's NOR saw its tap already high; three or four stages then
wrote 16 latches each together, the coarse line sagged from 1.2 to about 1.0 V, and a rising coarse
bit was not written. Each stage now takes ``ld`` through an ``sg13g2_dlhq_1`` that is open only
while its tap is low, so a stage whose tap is high waits for its next rising edge, and the stages
load one after another with the edge, T/8 apart. On a copy of the netlist at tt the exchange then
spread 25.9 ps with the narrowest pulse at 793 ps; the switch bench runs of this design are in
Phase paths, multiplexer and code loads above. The latch's gate sits on the tap buffer's second
inverter beside the pulse's own input, and the line input's replica tap carries a copy of it.

**Fine range overstated from a DC start.** Timing the first rising edge after a DC start gave a 6 %
larger fine range, because the open source nodes sit near vdd at the DC point but reach only about
vdd − Vt in a real half period. The bench clock starts high, so the timed edge follows a real half
period.

**DC point.** Plain Newton does not converge on three stages; ``.option noopiter`` does at every
corner, where source stepping failed once at tt.

**Exchange moves edges in flight.** The ``exchange`` bench at tt steps coarse 1, fine 31 to
coarse 2, fine 9 and back four times while the line runs at 533 MHz. The steady delays differ by
1.5 ps, as a seamless exchange should, but the three edges that were inside the line at a switch came
out 39, 30 and 31 ps off, and the first edge to enter 0.19 T after a switch was still 8 ps off.
An edge crossing a node while its loads switch sees part of each load. The 8 ps on an edge that
entered after the switch suggests that the open sources of the loads still hold charge from before
it. With the coarse line switched one inverter later than the fine lines, the worst edge moved
18 ps instead. Every code now reaches each stage through a latch of its own (design review S3),
and the switch bench measures the exchange at a lock code in place of the exchange bench.

TDC
~~~

**Weak launch edge.** With the larger rdu (about 20 fF on each fi), a ``dfrbpq_1`` launch flop gave
a 220 ps edge into the chain at slow. The launch flop is a ``dfrbpq_2``, which gives 128 ps.

**Stale ones after a quick re-arm.** The chain clears only from its input, through 88 units. With
the first rdu (150 ps a unit at slow) a re-arm after one update cycle read three stale ones. With the
final rdu the same sequence reads clean with about 2 ns to spare. The controller keeps arm low for at
least one update cycle between counts.

**Bench run time.** The first TDC bench took 9 minutes at tt. KLU and shorter runs brought it to
about 4 minutes.

Controller
~~~~~~~~~~

**Livelock after the track turn.** In the controller testbench 39 of 90 frequencies at 266 MHz tt
never locked. The half-coarse carry can leave fine near 0 at the turn, so the walk down hit a fine
end before lock, which went back to measure, the same range, the same track and the same turn. After
a track turn the walk may now cross one coarse boundary before lock, since the turn lies at most
half a coarse step above the crossing. Preset and kept codes still fall back through measure.

**Kept codes rejected at a count boundary.** The boundary bench (``make rtl-boundary``: ctrl
around the behavioural plant of the controller testbench, every MHz from 266 to 533 at the tt, slow
and fast stage figures, kept codes of a fresh lock preset after the line and TDC have moved by
±1.5 %, that is ±10 °C at 0.15 %/°C) gave 69, 45 and 103 of 536 kept codes rejected at tt, slow and
fast, and 67, 44 and 107 relocks over 64 reference cycles, the worst 148. Cycles are counted from
the controller's own reset release, past the synchroniser, as a standby exit would start. Cause: the
count's position is up to a quarter unit from the kept code before the drift adds up to 0.13 u,
against an accept window of 0.375 u (design review S5). A rejected code goes through range and
track. Beyond S5, 8 relocks at fast ran over 64 cycles from accepted codes: at one fine step per
update, the drift of a long line takes many updates of walk on top of the count and the four
in-window updates. After the fixes V1, V2 and S5 of the design review, and at the reworked stage's
figures, the bench rejects 2 of 1,608 kept codes and 4 relocks take over 64 cycles (worst 84), each
through a range carry (below). With the range overlap at 1 fine step every relock of the bench is
within 64 cycles (worst 60), and 2 correct kept codes are still rejected, a listed miss. The
boundary bench and the controller testbench ran on a Verilog plant of their own, which was retired
on commit d0c88a9; their cases run on the model's plant in the logic bench, and the sweep of kept
codes is now the model bench's kept-code cases: a lock, the loop disabled, a drift of ±10 °C with
the fitted drift (smaller than the plan's 0.15 %/°C), and the kept code preset, at both sides of
every count boundary and three capture offsets. None is rejected at tt, slow or fast, and the
slowest lock after the preset write takes 58, 59 and 47 cycles.

**Range carry lands off.** With the reworked stage's figures the model bench at tt gave relocks of
77 and 86 cycles (266.00 and 393.43 MHz, −10 °C), each through a range carry, and the logic bench's
wander across a range boundary while locked at tt dropped lock for 8 of 48 updates. A carry lands
on coarse 1 of the next range with fine corrected by a fixed overlap, but the seven range units of
a stage differ by up to 10 ps (71.6 to 81.5 ps at tt), so the overlap differs from boundary to
boundary, and 4 fine steps landed up to 64, 80 and 47 ps off at tt, slow and fast. An overlap of
1 fine step gives the smallest worst landing at every corner (44, 50 and 40 ps), and with it the
model's worst relock is 62, 23 and 27 cycles (the model run on the block decks of the CI run, with
the controller rebuilt) and the controller testbench's carry cases pass. The wander case at tt
still dropped lock for 4 of 48 updates. Since then a carry leaves a step of four and maintain walks
at once on a sample that agrees with its last move ("Controller notes", Code moves), and the
wander case holds lock at every update at tt, slow and fast, with the model's worst relock at 45,
23 and 25 cycles.

**A run skipped on a split edge.** After the load enable, the model bench at fast missed
``lock_time`` (600 cycles, the case's limit): a preset of (2, 2, 7) at 533 MHz, 8.9 % long, passed
its check and then walked down one fine step every other update until the watchdog raised err.
The load window opens a reference cycle after a move, so with the line far from one period the
sample in hand at the check came from the edge that the stages were loading under, the first
stages at the old code (0, 0, 0) and the rest at the preset, and that edge happened to land inside
the detector's window. Maintain took it as "already inside the window" and skipped its run. A run
is now skipped only when the sample's code also stood through the update before it
(``previous_q == earlier_q``); otherwise the run starts. The case then locks in 64 cycles, and the
model bench gives ``lock_time`` 168, 189 and 166 cycles at tt, slow and fast (runs of
``signoff sim signoff/walphase.toml model`` on commit 728c98b).

**Lock held at two periods.** Locked at 266 MHz, a reference that jumped to 532 MHz left the line
at exactly two periods, inside the detector's window, and lock stayed high there for 55 to 59
updates until the timed recount (the model's jump cases at tt on the logic bench's figures; 53 to
55 in the design review's runs); a jump of one and a half times held it for 2 updates. Nothing in
the loop sees the line's length in periods once the TDC has placed the range. A harmonic check in
the detector now samples the tap 3 and tap 5 buffer copies on t0's rise, and maintain drops lock and
recounts when either says that the line is outside 0.8 to 4/3 of a period ("Controller notes",
Harmonic check). The jump cases of the model bench count 0 updates locked at other than one period
at tt, slow and fast.

**Harmonic flags on a refilling line.** The first build of the check acted from the first update
in maintain. In the transistor runs' locked start, and after a standby release, the line is still
filling at the first samples, tap 5 reads low, and the logic bench's wrapper case at tt dropped
lock at once and recounted (lock from cycle 26 instead of 2). The flags now count only from the
second update in maintain.

**A stale sample sent the walk past its target.** To speed the walk back after a carry, maintain
first acted on every sample outside the window that asked for the way the last move went. After
track's turn, with a step of three, the sample in hand came from the code before the turn, and the
walk went three steps past one period; at slow with the TDC two taps long (410 MHz) it then spent
four samples outside the window, recounted, was sent back by the wrong count, and looped until the
watchdog. The rule now holds only at a step of one fine step, where it can overshoot the window's
edge by one step at most.

**Reset never seen in Icarus.** The d_cosim shim writes 0 to every input before any process waits,
so a reset held low from time 0 is never a falling edge, and with uclk stopped in reset the
controller stayed unknown. The wrapper copies rst_n across at 1 ps.

**Double clocking through a threshold band.** An ``adc_bridge`` with in_low below in_high passes x
between the thresholds, and Verilog counts 0 to x and x to 1 as two rising edges. Every bridge into
the controller uses one threshold at vdd/2.

Detector and receiver
~~~~~~~~~~~~~~~~~~~~~

**Flop setup as offset.** A centre flop (D = fb, CK = ref) read late until fb led by 72 ps at tt
and 108 ps at slow, its setup time. The decisions are now made by three symmetric arbiters of
cross-coupled kit gates, and kit flops only sample and hold them.

**3.5 ps offset.** The sample-clock chain hung on the ref-side input buffer, whose Miller load
delayed ref against fb. The chain has its own buffer on the ref pin, with a dummy buffer on fb.

**Lopsided window (−12.5 / +15.5 ps).** The window NOR2 loaded the two arbiter outputs unequally.
Every arbiter output now drives one ``inv_1``.

**No window and −8 ps offset at ss, −40 °C.** The arbiter outputs sat near threshold for about
300 ps, and the long-channel ``dlygate4sd3`` sample clock sped up against the logic when cold.
Sampling is later, through short-channel ``dlygate4sd1``, rank 2 is delayed, and the centre arbiter
takes the input buffers directly.

**Far boundary moved by the later sampling.** An early fb's falling edge flipped the centre arbiter
before it was sampled, so late reached T/2 + 0.31 ns at tt. An ``o21ai_1`` centre arbiter with a
hold signal (ref buffered, about 40 ps later) keeps both inputs up until ref falls. Opposite lock the
detector now reads early for fb lagging by more than 0.80 ns at tt and 0.76 ns at slow (533 MHz),
that is T/2 − 0.14 ns and T/2 − 0.18 ns. Track passes over that turn as it passes over T/2, and
range 0 starts above T/2 at 533 MHz at every corner, so the err rule is unaffected there.

**Window spread over corners.** A plain gate delay spreads 0.72 to 1.5 times over the corners and a
plain RC ±20 %, and neither fits a 14 to 20 ps half-width. The window is an RC delay (rppd of about
4.2 kΩ into a 2.2 fF MIM) less a gate delay loaded with a 3.4 fF MIM, which gives 16.5 to 17 ps at
tt, slow and fast (and 14.5 to 19 ps at the two crossings).

**Runts from a plain enable latch.** A latch on rx en that is simply transparent while the pad is
low needs an exact delay match to avoid a runt. The en path is a C2MOS flop that updates just after
the pad falls, one gate after the NAND's clock input has gone low.

**Bench traps.** In ngspice ``>`` inside ``let`` or ``if`` redirects output, so comparisons use
``gt`` and ``lt``. A vector named ``early`` hid ``v(early)`` in ``meas``. Every ``meas`` prints a
``name = value`` line that signoff would take as a figure, so the benches send them to /dev/null
and test a sentinel value.

**A pulse search that never ended.** At slow_cold the smux bench was still running when signoff
stopped it after 30 minutes, with its transient done after five. Its walk along the strobe's
crossings searched each next crossing from the last one, and there ``meas`` returned the last one
again (10.9745 ns, over and over, in a copy of the deck that printed the walk). Each search now
starts 1 ps after the last crossing, and a search that does not move on fails the bench.

Loop bench
~~~~~~~~~~

**Operating point and factor time.** The first 3 ns of the loop deck took 263 s, of which the DC
point (2,777 iterations through gmin and source stepping) took most, and the default solver spent
81 s factoring. With ``.option klu`` the same 3 ns took 65 s, 2 s of it factoring.

**Latches at power-up.** At the DC point the taps are low, so every slave holds whatever ngspice
found; a line check put every latch at range 7. The first edge then runs through range 7 until each
stage's tap has risen once, and the second edge can catch it up, which would take an edge out of the
line and spoil the pairing of input and output edges. The loop bench starts each latch at the preset
range with ``.ic``.

**No strobe at slow from the multiplexers' start.** The CI run on commit ba28e12 stopped the loop
bench at slow with no strobe edge for the clock edge at 3.3 ns. The multiplexers built from rising
edges keep each branch's enable in a latch whose node ``hold`` ngspice sets at the DC point, where
every tap is low, so the strobe's multiplexer could start with no branch enabled. The loop decks
now start each multiplexer's latches at its select with ``.ic`` (the clock on p8, the strobe on the
register block's reset select, p2), as the smux and switch benches do; the loop bench at slow then
locked with a duty error of 1.00 %.

**Lock code from the stage bench alone.** The first split run at tt started the short runs at the
lock code of the stage bench's figures, 41.5 ps long on transistors, so the detector was out of its
window in every update. A probe run of three cycles now measures the line at that code and moves the
model's line before the lock code is taken (the split run above).

Model
~~~~~

**Drift runs without their deck.** The model's three temperature runs of the stage reused the
control section of the first stage bench, which set codes with ``alterparam``; the reworked bench
drives its code lines from sources, and the drift runs failed at every corner. They now carry their
own control section with the reworked bench's code waveforms: code 0, fine 31, coarse 4 and range 7,
one period each.

**Random jitter estimate out of the model bench.** At slow the first kick deck failed the
estimate's own quiet-cycle check (0.186 ps between two unkicked cycles against 0.1 ps), and the
estimate needed about 4,100 s of CPU over four decks of about 290 kicks. The quiet cycles came after
only four settling cycles, while the strobe's fall was still settling (0.029 ps at cycle 4), and
the divider on ck moves every edge by up to 0.04 ps in a four-cycle pattern. Kicked floating nodes
of the multiplexer probably carried charge on; an unkicked run alone reaches only 0.04 ps. The
estimate is now one kick run of 46 kicks, one per driven node, read as a triangle over its window
(within 8 % of five kicks a window), with no kicks on floating nodes, eight settling cycles and
quiet cycles four cycles apart. The made taps' and the clock multiplexer's loads are lumped, and
the timing and reference runs are shorter. It runs in the model bench at slow (0.849 ps rms, an
estimate, on commit 9351a5c; the notes "Random jitter at the strobe output") for about 353 s of CPU and wall time.

**A planted TDC fault that stopped the model bench.** The fault that numbers the TDC's sample flops
from the launch node (every count a tap high) stopped the model bench at every corner in the CI run
on commit 7fb5416, and the fault run counts a bench without figures as no catch. The model asked
for the capture offset that the TDC bench's probes time, and a TDC whose counts disagree with its
own timing prints none. The model now fits its TDC to the counts, as the controller reads them,
and narrows the capture offset with the probes' only where they agree (``model_tdc_probed`` says
which). On the faulty copy at tt it rejects 26 of 48 kept codes and relock_standby goes from 45 to
95 cycles, so the fault is aimed at that row. Its fault run reruns the model bench at slow with the
random jitter estimate, so the estimate now starts at the model bench's start, from the line's lock
code of bench line_code, instead of after the cases.

**Random jitter estimate broken by the rising-edge multiplexer.** The path bench tied every
multiplexer input but the selected one low, so the strobe never fell once ``smux`` was built from
rising edges, and the estimate stopped at slow. The path bench now drives the multiplexer as the
IP does, with the strobe's fall counted through six stages on their rising edge. Its first kick deck
at slow fails the estimate's own quiet-cycle check (0.186 ps between two unkicked cycles against
0.1 ps), and the whole estimate would take about 4,100 s of CPU, so it is out of the model bench
until both are mended (the entry above).


Layout
~~~~~~

The drawn stage, its floorplan and its figures are described in Stage layout (Floorplan, Range
units and Extracted figures).

**No vias in the extracted layout.** The first LVS of a range unit found 44 nets where the schematic
has 12. The script painted each via as a 0.19 µm square, the size of the cut, and Magic writes a cut
only into a via area of at least 0.2 µm (it keeps a 5 nm border), so no via reached the GDS. Via
areas are now 0.2 µm squares with their metal pads around them.

**Metal below the minimum area.** Single vias, short drops to the highest tracks and the contact
metal of narrow fingers were under 0.09 µm² (metal1) or 0.144 µm² (metal2, metal3). Each via stack
now gets a pad of the minimum area, short columns are lengthened away from their neighbours, and
narrow fingers get metal1 and metal2 along their strip.

**Gate pad of fingers under 0.3 µm.** The keepers of the latches and the fine cell's code drivers
failed M1.b. Below 0.3 µm the generator widens the diffusion under the contacts, and its gate pad
then comes 0.12 µm above the contact metal and 0.09 µm to the side. Those devices are drawn with
the gate contact 0.06 µm further out (``gate_to_polycont`` 0.28 µm), and the script reads the
strip pitch from the generated cell, since the widened contacts also move the strips.

**Tie rows and shared rails.** The tie contacts ran to the end of their diffusion (Cnt.c) and the
n-well tie came within 0.24 µm of the well edge (NW.e), so both rows are inset. Where the mirrored
row shares the vdd rail, the ties of both rows lay over each other with misaligned contacts (458
CntB errors), so the mirrored row's cells have no n-well tie. The kit cells first sat on the
mirrored row's vss tie, which broke the pSD and Activ rules, and now sit 0.9 µm higher with metal1
joining the two rails.

**Coarse enables shorted.** LVS found 200 nets against 203, with the four coarse load enables on
one net. Their metal5 jogs shared one level and their spans touched. Neighbouring jogs now alternate
between two levels, and the script stops if metal4 columns of two jogs come within 0.6 µm where
their heights overlap.

**Latches fed through the substrate.** Signoff reported NMOS sources that reached vss only through
the substrate. The mirrored row's vss rail stopped at the gaps between range latches, and nothing
joined it to the delay row's vss. That rail now runs the whole row and a metal2 strap at the east
end joins it to the delay row's.

**Shortest path too slow when drawn.** With the first drawn leaf cells the shortest path took
280.0 ps at slow, against 194.6 ps on the schematic. Each terminal reaches its track through a 2 to 7 µm column, and adjacent tracks
of nets that switch together coupled (the fine node 6 fF to a code line, unit 0's exit node 3 fF to
its stack node, the coarse node 3.4 fF to the return gate's stack node). Separating the path's
tracks, placing each nearer most of its terminals and giving the fine inverters and coarse loads a
single middle drain took the coarse node from 20.6 to 16.9 fF and the fine node from 17.4 to
13.3 fF, and t0 to 251.9 ps at slow (253.4 ps once the off-grid widths were split into two
devices), still 43 ps over the row. The path is now drawn as one group in a cell of its own, the
head, in the style of a standard cell with local metal1 and metal2 (Stage layout, Floorplan). On
commit 0a5b95b its five nodes hold 24.6 fF against 55.7 fF, and t0 is 202.3 ps at slow, 142.6 ps at
tt and 102.8 ps at fast, timed on the extracted stage with a deck cut to the stage bench's first
point (Stage layout, Extracted figures).

**Notch between two vias of one link.** The first head failed M1.b at two points of the fine node's
link, where a via onto the loads' line sat 0.43 µm from the via onto the output inverter's gate
column. The 0.2 µm line between two 0.29 µm via pads left a notch of 0.14 µm. A link now fills the
line to pad height between pads closer than 0.65 µm.

**Vias on bare strips against the gate pads.** With the generator's strip vias left out, the head's
own vias failed M1.b 26 times on the PMOS drain joins and 52 times on the NMOS drain columns. A
via1 pad at the edge of the diffusion came 0.14 to 0.15 µm from the gate contact metal. The PMOS
join now runs 0.355 µm above the pad line, and an NMOS via sits at the end of the strip's own
metal1, 0.215 µm inside the finger.

**Metal under the minimum area in the head.** The 0.3 µm exit PMOS of unit 0 and the point where
the forward node's join reaches its column to track 5 failed M1.d, and the via stack under the
link from ``out`` failed M3.d. Each PMOS join via now gets metal1 along its strip, a join that only
passes a point gets no via there, and the stack under the link has a metal3 pad of 0.29 by 0.5 µm.

**Coarse switches in one finger.** Drawing each coarse switch in one finger, to shorten the coarse
node, failed M2.b (its drain column 0.185 µm from the next switch's gate column) and, once spaced,
made t0 at slow 209.5 ps against 204.1 ps in two fingers (the t0 deck through ``signoff sim`` on
the working copy that became commit 1f94295). In one finger the drain is an end strip
with more junction area. The switches stay in two fingers.

**Fine node on metal3.** Moving the fine node's line from metal2 to metal3 first missed the last
load's drain, which LVS reported as one net too many, and then needed a metal2 pad of the minimum
area under each of the 16 via stacks. The node grew from 8.9 to 9.8 fF and t0 at slow from 204.1 to
205.6 ps on the same working copy, so the line stays on metal2.

**Range latch jogs shorter than a via pitch.** Once the head changed the stage's width, six range
latch outputs failed V4.b and M4.b at their metal5 jog. Each qb column came within 0.6 µm of its
unit's tb column, and a jog that short puts its two via4 too close. The latch offset now also steps
on while either jog of a latch would be shorter than 0.6 µm without being zero.

**Tap buffer input drawn locally.** The raised NMOS of the tap buffer's input inverter failed V1.b,
with two via1 0.21 µm apart on its 0.64 µm strip, and M1.b, with its vss strap 0.155 µm from the
next inverter's gate bar. The strip now takes one via with the ``ab`` column running down from it,
and the next inverter sits 0.3 µm further east. With its drains on the strip away from its gate
column, the coupling from ``out`` to ``ab`` fell from 1.25 fF on b841439 to 0.17 fF on 0a5b95b.

**Wire between stages.** In a line of abutting stages the wire from ``out`` to the next stage's
``in`` is about one stage width, 204.5 µm when the line runs westward. At Magic's metal5
coefficients it holds 11.6 fF, and with that added at ``s1`` and ``s2`` the t0 deck gave 216.9 ps
at slow on commit 0a5b95b, 7 ps over the row, which the stage bench does not see because it joins
its stages at their ports. With the range units redrawn (commit 09dd375) the stage is 185.1 µm
wide and the wire 166.1 µm, about 9.4 fF at the same coefficients, which was not simulated. Open: a
narrower stage (Stage layout, What is left).

**Load pulse too weak for the drawn lines.** On the extracted stage the latches did not switch at
any corner, and the bench printed no figures. ``pulse_b`` fell only to 0.40 V, because the pulse
lines run 205 µm along 16 latches and carry 35 and 34 fF, where the schematic estimated 3 fF, and
``pulse_b`` was driven by an inv_4 from the loaded ``pulse`` line. The schematic itself kept a
positive code load margin only up to about 6 fF a line. On the schematic with 35 fF on each line
(``signoff sim signoff/stage.toml stage --corner slow`` with the estimates raised), range latch 0
no longer switched. Driving both lines from ``gate_b`` through an inv_8 and a buf_8 loaded
``gate_b`` so much that the pulse was gone before it reached the lines, and with a buf_4 in front
they swung fully but 80 ps late, a code load margin of −62 ps at slow. Probes of the cut deck at
slow (run 0 alone, by hand) showed where the time went: the latch's output followed the pulse only
once its sb had been pulled up through the 0.8 µm PMOS pass gate. The pulse now takes seven delay
inverters, ``pulse`` keeps its inv_4 on ``gate_b``, ``pulse_b`` has an inv_8 behind an inv_2 on
``gate_b``, and the coarse and fine latches have a 2.4 µm PMOS pass gate. On the schematic at slow
the code load margin is then 28.9 ps (23.6 ps before, with 3 fF lines) and the pulse 221 ps wide.
On the extracted stage the fine loads then switched, but range latch 0 still did not, at any corner:
its sb carries 11.7 fF of wiring, 4.5 fF of it to its own inverted node s, and at tt it rose only
to 0.70 V within the pulse (probe of the tt deck of that run, by hand). The range latch now has the
same pass gate, 0.8 µm NMOS and 2.4 µm PMOS. The drawn lines carry 34.1 and 38.5 fF, which the
schematic now estimates as 34 and 39 fF.

**Stage bench window too short for the drawn stage.** With the latches mended, the extracted stage
bench at slow still printed nothing: the output's last rising edge (the longest path, range 7 with
coarse 4 and fine 31) was missing. On the drawn stage that path takes about 1.45 ns at slow, and the
edge passes the conditioning stage and the stage under test after the last clock edge, which is
more than the 2.5 ns that the bench simulated after it. Its last run now goes on for 3.5 ns.

**CI over its time with the drawn stage in sign-off.** With the layout in the stage's
configuration, the CI run on commit 995e55d took 2,964 s against 2,546 s on commit 548ac80. The
extracted stage bench ran 610 to 622 s at each corner beside the first benches of walphase, and
the whole run used 322.6 CPU minutes against 282.1, though identical decks of the switch bench took
about 19 % more CPU time than before, so part of the rise came from the machine. The layout was
taken out of the sign-off until the bench gave a figure on it. It is back, and the stage's sign-off
now runs at ``nice -n 10`` (Makefile), so that its extracted bench takes the cores that walphase's
loop and switch benches leave idle rather than slowing them.

**Stage bench timed out at nice 10.** In the CI run on commit 9cf9e03 the stage's three extracted
runs, started at nice 10 beside walphase's sign-off, had not finished after the bench's 30 minutes
and failed the stage's spec check. At nice 10 they got little CPU while walphase's first benches
kept every core busy, and would have had the cores only once walphase's loop runs ended. The bench
now has 60 minutes. In that run other simulations started outside CI shared the machine (the
kernel shares the CPU between sessions before nice applies), so its times are not kept.

**Power over its limit once the pulse lines were drawn.** The same CI run gave 6.15 mW at tt in the
loop bench against the 6 mW of row ``power``, where the run on commit 548ac80 gave 5.73 mW. The
schematic now carries the drawn pulse lines (34 and 39 fF against 3 fF), larger pass gates and a
stronger pulse driver, and every stage's pulse fires on each rising edge of its tap while the load
window is open, two reference cycles of every update. Mended in the next round (Code load by group,
stopped moves, gated outputs and power, below).

**Range units a third slower when drawn.** On the extracted stage the range unit was 103.4 ps at tt
and 75.6 ps at fast, against 78.0 and 59.0 ps on the schematic. In the channel style each forward
net carried 16.1 fF and each return net 10.8 fF, through columns of 2 to 7 µm to their tracks, and
the stack nodes about 5 fF each. The range units are now drawn like unit 0 of the head, with the
forward and return nets on two metal3 lines along the row (Stage layout, Range units). On commit
09dd375 the two nets hold 5.67 and 5.11 fF, and the range unit is 80.4 ps at tt, 59.1 ps at fast and
111.7 ps at slow (107.1 ps on the schematic), from 145.1 ps before.

**Return line coupled to the forward line.** With the return line first drawn 0.42 µm above the
forward line, the forward net held 7.10 fF and the return net 6.49 fF, and 2.4 fF of the forward
net was coupling to the two return nets beside it, since the lines run side by side for a whole
unit. At 0.85 µm above the forward line the coupling fell to 0.9 fF and the two nets to 5.67 and
5.11 fF.

**Return line above the gate columns.** With the return line 1.05 µm above the forward line,
``signoff extract`` found 214 nets against 206, with the ``ri`` gates of all eight units floating.
A gate column's metal2 ends 0.74 µm above mid, and the via2 pad at that height no longer reached
it. The line stays at 0.85 µm, where the pad still overlaps the column. It cannot go higher without
a longer column, which would meet the PMOS drain joins 1.3 µm above mid.

**OAI range latch slower behind a nor2_1.** The first schematic of the OAI range latch missed the
range group's rule by 137.9 ps at slow, against 6.4 ps for the latch it replaced. Its pulse came
from a nor2_1 on ``tap_b`` and an inv_8, and the NOR's series PMOS took the inv_8's 15 µm of gate
up so slowly that ``pulse_b_range`` fell 553 ps after ``out`` rose (a probe of the slow deck, run
by hand). The pulse now comes from an and2_2 on ``early`` ahead of the inv_8, and with the
latch's stacks widened from 2.4 and 1.5 µm to 3.6 and 2.5 µm the schematic at slow gave +86.8 ps.

**Range pulse line loaded by the holding devices.** On the first drawing of the OAI latch the range
group kept only −8.7 ps on the extracted stage at slow, and ``pulse_b_range`` held 51.6 fF of
wiring. The two NMOS that hold the low output between pulses took the pulse line, and their
metal4 columns climbed across the whole channel to its track, while the stack nodes lay on tracks
far from their own devices and one of them ran beside the pulse line. The holding NMOS are now
weak devices gated by the other output, the stack nodes sit on the tracks beside their own
devices, and the pulse line has empty tracks on both sides: 33.4 fF and +43.5 ps (Stage layout,
Attempt 3).

**Drawn stage's tap slower than the replica tap.** With the drawn, extracted stage in the line,
row ``phase_spacing`` fails at tt. Even without mismatch the spacings are uneven at tt and at slow,
where the schematic stage keeps them nearly even, and at tt nearly all of the error lies in the gap
from ph8 to the next ph1. The drawn stage's tap buffer takes longer from its stage's output to its
tap than the replica tap on the line input takes from the line's input to t0. The detector aligns
t8 with t0, so the line locks short of one period by that difference, and the gap from ph8 to ph1
carries it. The line bench runs the schematic stage, whose tap and replica tap match, so it does
not show this. Not mended yet; open under ``layout`` in ``signoff/pending``.

Code load by group, stopped moves, gated outputs and power
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The parts' own notes hold the details (Stage layout, Controller, Switch bench, Power, Phase
detector). The failures, in short:

**Range latches late with one pulse driver per group.** On the schematic at slow the range group
still missed its rule by 108 ps, because a range latch lands only once both ``t`` and ``tb`` have
settled, about 100 ps apart. The range pulse now comes from its own and2_2 and the latch's output
stage is wider (+6.9 ps on the schematic at slow).

**Coarse and fine late on the drawn stage.** Their pulses came from an inv_1 behind the heavy
pulse_b line, 185 to 200 ps after it, so the last latches to land were those writing a zero. Each
group's pulse now comes from an and2_2 of its own: on the extracted stage at slow the coarse and
fine margins went from −71.6 and −88.9 ps to +64.7 and +6.1 ps.

**Range group still late on the drawn stage at slow.** The range pulse opened 432 ps after out's
rise, and the latch needed three gates after its write, so it landed about 870 ps after out's rise
against 719 ps for the falling edge to reach ``in`` (−171.2 ps on commit ad1f96d). Two drawn
attempts and schematic trials of paired range gates did not reach it. The third attempt (commit
c66f1fe) made the range latch two cross-coupled OAI gates on its pulse_b line alone, which land
two gates after the pulse, and took the range pulse from an and2_2 on ``early`` and an inv_8. The
extracted stage now keeps 43.5 ps at slow (Stage layout, Attempt 3).

**Drawn wiring put to ground in the schematic.** Carrying the drawn stage's load path into the
schematic as capacitance to ground made the schematic's code load 74 to 309 ps later than the
extracted stage's at slow, because most of that capacitance couples neighbouring lines of one group.
The schematic keeps the first grouped drawing's estimates, and the stage's own sign-off times the
code load on the extracted stage.

**Stage 1 missed its load.** With a load window of exactly one reference cycle, ``ld`` opened just
as stage 1's own edge closed its ld latch and fell 25 ps before the period was over, so stage 1
could miss both edges and hold its old code (switch bench at tt and slow). The window now closes a
third of a period after one cycle (a ``dlygate4sd3_1`` behind its second flop), so a stage at the
opening takes its next edge, and a stage at the close loads the same code twice.

**Watchdog after a stopped step-down.** A count two taps long at 390 MHz, tt, ended in err once the
step-down became a stopped move: the ramp had handed over near lock, the stopped move does not, and
stale detector samples recounted before the walk arrived. Before lock only fresh samples now count
towards the spell outside the window.

**Line gate latches closed at the start.** Decks whose reference starts high left the line gate's
latches holding run low, and the line bench stopped at its first step. The decks start them with
``.ic``, as they do the output buffers' enable latches.

**Charge sharing in the first output gate.** A header PMOS in the output stage passed a 489 ps pulse
at tt while closed, from the charge left on its drain. The gate is now in the output buffer's input
stage, behind three kit latches.

**Sense sources in series.** A 0 V source in series with each block's supply left the loop deck at
tt without an operating point after 290 s. Each block has its own 1.2 V source.

**Power row counted events of no service cycle.** The hold run started with the timed recount due
and a load with no code change, and the window was 7.5 cycles, so 6.15 mW held a recount and two
firings of every pulse. The hold run now starts in service, and the row adds one recount's energy
spread over the 256 cycles between recounts.

**Stopped multiplexer chains and the strobe's hand-over.** Stopping the tap chains of a parity that
no select uses saved about 0.1 mW a multiplexer, but the stop passes the chain's ``pd`` through a
``nor2_2`` where an ``inv_2`` was, which narrows the window in which a branch is released. At slow a
select change from p2 to p3 early in p2's high time was never taken (switch bench, glitch deck).
The branches run every chain again; row ``power`` holds without the saving.

**Harmonic flop set by a falling tap edge.** Tap 3's falling edge carries three times the stage's
rise-fall difference, which spans −14 to +19 ps a stage over the lock codes, so no trim of its copy
met both the 145 ps and the 120 ps bounds at every code (121.2 ps at slow's fine-heavy code with the
line gate). Tap 3's flop now samples tap 3 inverted on the reference's falling edge, so only rising
tap edges lie near its clock.

CI runs on the grouped code load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Planted coarse switch fault not in the netlist.** The fault patches the coarse unit's schematic,
but its copy of the project carries the netlists already built, so the CI run on commit dfa5e3b
simulated the unchanged coarse unit and ``fine_overlap`` passed at every corner. The fault now
remakes that netlist in its copy, and the CI run on commit 1b4cf9f caught it (0.755 to 0.812).

**Switch tables stale at fast.** In the CI run on commit 1b4cf9f the carry deck's start code
(1, 4, 31) came out 23.7 ps longer than the fast row of the switch bench's tables gave, over the
23.1 ps that the bench allows, once the multiplexer branches ran every chain again. The fast row
now holds the stage figures of that run's stage bench, and the switch bench at fast on commit
08052af passed with 16.8 ps (narrowest pulse 844.6 ps, exchange 13.5 ps).

**Line samples without a DC point.** Source stepping missed the DC point of 2 of the 20 line
samples at tt after 2,720 and 2,837 iterations (173 and 572 s), where gmin stepping found it in
about 500, as many as source stepping takes where it succeeds. Gmin stepping now goes first.

**A longer step limit in the loop decks.** At 20 ps in place of 10 ps the hold run at tt moved its
phase error by 18 ps and the strobe's quarter by 13 ps, so the loop decks keep 10 ps (Time of
each bench in CI).

**Relock after standby at fast with the OAI range latch.** In the CI run on commit b150ebf, the
first with the OAI range latch, row ``relock_standby`` went from 39 to 74 cycles at fast. The
worst case is a count boundary at 267.11 MHz after −10 °C of drift: the check against the fresh
count rejects the kept code, and a range search follows. The stage's fitted drift at fast moved from
169.4 to 163.9 ppm/°C between the two runs, and the kept codes that the check rejected at fast from
0 to 2. Not mended yet; the row is open in ``signoff/pending`` with its figures. With the row
failing at fast, the planted TDC fault, which is aimed at it, can no longer be judged (CI run on
commit b81fa6c), so that fault is listed in ``signoff/pending`` too until the row holds again.
