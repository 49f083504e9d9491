Phase-domain model
==================

The model closes the loop around the controller RTL itself. The line, detector, TDC and divider
are Python (``walphase/plant.py``), stepped one reference edge at a time, and the controller
(``walphase_ctrl``) runs in Icarus through cocotb (``walphase/harness.py``). So there is only one
copy of the algorithm, the RTL, and the plant is fitted at each corner to block benches that the
model bench runs itself.

The plant
---------

A reference edge k enters the line at r_k. Every stage s adds the delay of the code that it latched
on its own tap edge, that is, when edge k − 1 left it:

    e_k(s + 1) = e_k(s) + D(code(e_(k−1)(s + 1)))

    D(r, c, f) = t0 + R[r] + C[c] + F[f]

The code is whatever the controller drove at that instant (the tap buffer's own delay is left out). Its outputs are read one code delay
(0.3 ns, the controller flop and the line buffer, not benched) after each update edge. The phase
error of an edge is its line delay less the period, e_k(8) − r_k − T.

The detector compares the line output edge nearest the reference edge (within half a period) with
that edge. With φ = fb − ref it reads late for φ above its offset and early otherwise, and win for φ
inside the window. A missing fb edge reads late and out of the window. The decision reaches the
controller's input flops at r_k + T/2 + latency, where T/2 is the falling reference edge at the
detector and the latency is measured from there.

The TDC counts the interval from the first reference edge after arm to the next one:

    N = floor((T − capture) / tap), limited to 0 .. 22

The count appears on ``tdc_q`` 0.2 ns after that edge and clears when arm falls. The divider is
reset with ``rst_n`` and gives its first rising uclk edge on the second reference edge after
release, then one every four. uclk rises uclk_delay after the receiver output, which lies
pd_tap_delay before the detector's reference input. pclk runs at 100 MHz from the start of the
simulation, so it has no fixed phase to the reference.

Temperature drift scales each part of D by its own parabola through the stage's delays at −10, 0
and +10 °C from the corner. The TDC tap and capture offset scale with the range unit, since the TDC
is built from the same range units. The detector is taken as constant over those 20 °C.

Fits
----

Every figure comes from a deck that the model bench runs at the corner it is given, up to four
ngspice runs at once (the loop bench at the corner takes the same four block decks, and each runs
once for both): the stage, TDC, detector and divider benches, and three short runs of the
stage bench's circuit at −10, 0 and +10 °C from the corner (t0, range span, coarse span and fine
span). At slow and fast these runs reach 135 °C and −50 °C, outside the specification's range,
since they only give the delay's slope there.

* Line: a least-squares fit of D over the stage points that move one code alone. Range and coarse
  codes without a point are interpolated linearly, and fine codes by a monotone cubic (the fine
  step shrinks smoothly along the code). Points that move two codes are kept out of the fit and
  give its residual. While the stage bench prints only its summary, the points are the ones that
  those figures pin down exactly: (0,0,0), (0,0,1), (0,0,30), (0,0,31), (0,4,0), (1,0,0), (7,0,0)
  and (7,4,31). Named points (``rise_r0_c0_f16_ps``) replace them as soon as the bench prints them.
* TDC: a count N at period T means capture lies in (T − (N + 1) tap, T − N tap]. The counts at 266,
  400 and 533 MHz narrow that to one interval. Where the bench's probes time the capture instant
  (``tdc_offset_ps`` within ``tdc_offset_resolution_ps``) and agree with the counts, the model takes
  that offset within the interval; where they disagree the bench prints no offset, and the model
  takes the interval's middle, since the counts are what the controller reads
  (``model_tdc_probed`` is 1 or 0).
* Detector: offset, window edges, latency and the tap delay come from the detector bench, which
  drives ref and fb as the line does. Each input comes from a copy of the stage's output driver,
  through a node carrying the next stage's input, and a kit tap buffer loaded by seven code
  latches, an output buffer into 50 fF, one selected and one unselected multiplexer input and
  8 fF of wire.

Results
-------

Figures of the model bench (``signoff sim signoff/walphase.toml model --corner C`` on commit
a1073dd, and again on 1f19a53 with the same figures, schematic with estimated wire loads). The controller in these runs is today's sequencer
(``rtl/ctrl.sv``) behind the test adapter ``tests/logic/adapter/walphase_ctrl.sv``, which has the
agreed ports and register map but no frequency monitor and no watchdog. The rows of the model are
therefore those of that sequencer, and will move when ``rtl/walphase_ctrl.sv`` replaces the adapter.

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - tt
     - fast
     - limit
   * - stage_min_ps
     - 190.71
     - 136.18
     - 99.475
     - ≤ 210
   * - stage_max_ps
     - 1053.8
     - 765.4
     - 568.38
     - ≥ 469
   * - fine_cover_ratio
     - 1.336
     - 1.331
     - 1.417
     - ≥ 1.1
   * - update_divide_ratio
     - 4
     - 4
     - 4
     - 4
   * - wrong_period_locks
     - 2
     - 0
     - 0
     - 0
   * - lock_cases
     - 2893
     - 2927
     - 2884
     - ≥ 51
   * - lock_cycles (in-band cases that never locked)
     - 600 (3)
     - 600 (1)
     - 600 (5)
     - ≤ 200
   * - slowest lock that held
     - 217
     - 205
     - 223
     -
   * - relock_cycles (cases without a first lock or a relock)
     - 192 (9)
     - 192 (2)
     - 192 (12)
     - ≤ 64
   * - relocks over 64 cycles, and the slowest one
     - 29 of 130, 103
     - 14 of 138, 122
     - 31 of 162, 99
     -
   * - range_error_misses of range_error_cases
     - 12 of 13
     - 10 of 13
     - 10 of 13
     - 0, ≥ 4
   * - wall time on 1f19a53, block decks and RTL (s)
     - 283 + 60
     - 182 + 16
     - 412 + 48
     -
   * - CPU time on 1f19a53, ngspice, Icarus and Python (s)
     - 800
     - 732
     - 938
     -

The wall times were taken with other simulations sharing the machine (load average 7 to 14 on
8 cores). The block decks take 12 to 15 core-minutes a corner: stage about 3, TDC 3.5, detector
3.2, the three drift runs 2 and the divider a few seconds. Cases are dealt over four Icarus runs and
take about 25 ms each.

The two wrong-period locks at slow are design review V1 as the model finds it. At 315.4 and
327.3 MHz, one picosecond of period from a count boundary and with the capture offset at either end
of what the TDC counts allow, the sequencer's decode (t0/u of 14 eighths, a tap of exactly 4 u)
starts track in a range whose bottom lies above one period, and lock rises at 2.00 periods. The
in-band cases that never lock are the other side of V1: at 287.7 MHz (tt), 289.8, 298.3, 341.2 and
398.5 MHz (fast) track runs out at the top of range 7 and raises err, and at 440.6 MHz (slow) and
479.0 MHz (fast) the loop is still hunting when the case ends. The slow relocks are design review S5
and V2: kept codes are rejected near a count boundary, or accepted codes fall back through measure.
The range misses are mostly the frequency monitor that the adapter lacks: 560 and 600 MHz lock at
one period and keep lock, and a stopped reference leaves lock high. Only the TDC table end, track
ends and the bottom of range 0 raise err here: at 150 and 1000 MHz from reset and 266 to 150 MHz at
tt, at 150 and 200 MHz from reset and 266 to 150 MHz at fast, and at 700 MHz from reset at slow. At
slow, 250 and 1000 MHz from reset and 400 to 250 MHz while locked also let lock rise at two
periods, which a monitor's err would follow but not prevent.

Fitted parameters
-----------------

.. list-table::
   :header-rows: 1

   * - parameter
     - slow
     - tt
     - fast
   * - t0, rising edge (ps)
     - 193.3
     - 138.06
     - 100.5
   * - range unit, mean (ps)
     - 102.67
     - 74.32
     - 55.34
   * - fine range (ps)
     - 34.95
     - 26.33
     - 20.80
   * - residual at (7, 4, 31), a stage (ps)
     - 3.38
     - 2.38
     - 2.04
   * - TDC tap (ps), counts at 533 / 400 / 266 MHz
     - 392.7; 4 / 6 / 9
     - 285.0; 6 / 8 / 12
     - 210.7; 8 / 11 / 17
   * - TDC capture offset (ps)
     - 28 ± 116
     - 110 ± 56
     - 79 ± 99
   * - detector offset, window (ps)
     - −0.5; −16.5 to 17.5
     - −0.5; −16.5 to 17.5
     - 0.5; −16.5 to 16.5
   * - detector latency from the falling ref edge (ps)
     - 734
     - 517
     - 371
   * - receiver output to detector ref input (ps)
     - 253
     - 184
     - 137
   * - uclk after the receiver output (ps)
     - 380
     - 271
     - 194
   * - range unit drift (ppm/°C)
     - 163
     - 330
     - 197

The drift is much smaller than the 0.15 %/°C that the plan assumed. At tt the range span moves from
519.1 to 522.6 ps between 17 and 37 °C, and the fine span by 0.2 %. A 10 °C drift therefore moves the
line by 12 ps at 266 MHz, well inside one detector window, and relock time is set by the relock path
rather than by the walk.

Calls from the loop bench
-------------------------

``walphase/model.py`` gives the loop bench three functions. Frequencies are in hertz and phase
errors in picoseconds, one a reference cycle, line delay less the period.

.. list-table::
   :header-rows: 1

   * - call
     - what it runs
     - returns
   * - ``fit(corner, drift=True)``
     - the block decks at the corner, and the fits; ``drift=False`` leaves out the three
       temperature runs, which the loop bench does not need
     - ``Parameters``, with every deck's figures in ``sources`` and the stage bench's in ``stage``
   * - ``tdc_count(parameters, period)``
     - the fitted TDC at a period in seconds
     - the count
   * - ``static_phase_error(parameters, frequency)``
     - the model started locked at the code nearest one period, 160 reference cycles
     - mean phase error of the last 64 cycles
   * - ``settling_run(parameters, frequency, preset)``
     - reset, then the preset written with CTRL.preset, through measure, check and maintain until
       lock has held 16 reference cycles (600 cycles at most)
     - ``locked``, ``lock_cycles`` from the preset's enable write, ``final_code`` and ``errors_ps``
       from that write on
   * - ``phase_step(parameters, frequency, start_code, cycles)``
     - the sequencer put in maintain, locked at start_code, with the in-window run full and the
       recount due at the first update, and the line starting empty at start_code
     - ``errors_ps`` from the first reference edge

In ``phase_step`` the first update edge comes one reference edge after the first edge enters the
line, so it can read the decision of a cycle whose fb edge has not arrived yet, which is late. The
transistor run starts with the divider and the detector flops wherever the operating point left
them, so the two runs should be compared from the second update on.

The plant's detector also gives the harmonic check's two flags. At every reference edge it reads
taps 3 and 5 of the line as they stand (a tap is high for half the period of the edge that last
rose on it) and hands the flags to the controller half a period later with the detector's latency,
as the detector's second rank does.

Cases of the model bench
------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - cases
     - judged
   * - wrong_period_locks, lock_cases, lock_cycles
     - from reset every 3 MHz from 266 to 533 MHz, and at each TDC count boundary in the band, 1 ps of
       period either side, for the middle of the capture interval and for each end of it; from
       presets, every code at 266 and at 533 MHz, and at every 3 MHz the codes nearest 2 T, 1.5 T
       and T/2, these first
     - a rise of lock with the line at other than one period, or lock still high there at the end;
       lock time from reset release (or from the preset's enable write) to the first update of a lock
       that then holds for 16 reference cycles at one period
   * - the same, jump cases
     - locked at 266, 266.5, 300, 355, 400, 450, 532 or 533 MHz, a jump to twice, one and a half
       times or half the frequency and back, each at four instants of the update cycle (36 cases)
     - every update after the first one following a jump with lock high at other than one period;
       the lock after each jump, timed from the jump
   * - kept_rejected, kept_lock_cycles
     - lock, the loop disabled, ±10 °C, and the kept code preset, either side of every count
       boundary at three capture offsets
     - a kept code that the check sends to a range search; reference cycles from the preset's
       enable write to a lock that holds
   * - relock_cycles
     - lock from reset, standby, +10 °C or −10 °C, exit; every 6 MHz and at every count boundary
     - reference cycles from the receiver's restart to a lock that holds, at one period
   * - range_error_misses, range_error_cases
     - 150, 200, 250, 263.34, 538.33, 560, 600, 700 and 1000 MHz from reset; stopped after lock at
       266 and 533 MHz; 400 to 560, 400 to 250, 400 to 263.34, 400 to 538.33, 533 to 1000 and 266 to
       150 MHz while locked
     - err high and lock low four monitor windows (20.5 µs) after the start or the change, with no
       lock at other than one period on the way

A case that never locks counts as three times the limit in lock_cycles or relock_cycles, so that a
missing lock can never pass for a quick one.

Design failures
---------------

**Lock high through standby in the adapter.** At 266 MHz the first version of the test adapter
kept lock high through standby. The receiver stopped as soon as the standby bit had crossed into
pclk, which at 15 ns an update could be before the sequencer took an update edge with enable low, so
uclk stopped with lock still high. The adapter now acknowledges standby, and so stops the receiver,
only once the sequencer is in reset with lock low, which is the rule for the register block in the
design review (S4).

**Host writes lost after reset.** Run against the controller with its own register block, the first
write after reset release was lost: a preset's disabling write and the strobe select's first write
took no effect. The host port's reset synchroniser holds the registers for two pclk edges after
rst_n rises. The harness now waits four pclk cycles after the release before any host access.

**Detector decisions read one cycle late at slow.** With the detector's inputs driven from loaded
tap buffers, its outputs at slow move 734 ps after the falling ref edge, that is after the old sample
point 100 ps before the next source edge, so each decision was read in the next cycle and the
latency measure found no move. The bench now reads each decision at the next falling ref edge at the
detector, which lies a whole period after the decision's own.

**Detector bench run time.** With every tap load in place the sweep of ±30 ps took 7.1 minutes at
tt. Sharing two multiplexers between the taps (each tap selected in one and unselected in the
other, as in the line), a sweep of ±24 ps and a 10 ps step limit brought it to 3.2 minutes. The 10 ps
limit gave the same offset and window at tt as 5 ps.

**Fine steps bent by the longest code.** A least-squares fit over every stage point put the first
fine step at 1.53 ps against 0.93 ps measured, because the 2.4 ps by which (7, 4, 31) exceeds the sum
of its parts was spread over every parameter. The fit now uses the points that move one code alone,
and the points that move two or more give its residual.
