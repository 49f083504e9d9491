Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases through it and recomputed its budgets, and every fault they could show was fixed in
the plan. A second reading of the plan and the specification later found six more cases (S1 to S6).
This table keeps each finding with the fix as built and the test or run that covers it. Where the
part is not built yet, the table says so, and the item is on ``signoff/pending``.

The controller testbench (``tests/rtl``) and the boundary bench ran the controller on a Verilog
plant of their own, which was retired on commit d0c88a9. Each of their cases that the logic bench
lacked now runs on the model's plant in the logic bench under the same number and name
(``tests/logic/controller_cases.py``), and the boundary bench's sweep of kept codes is the model
bench's kept-code cases at every count boundary. Entries below that name a testbench case mean
that case as it runs now.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix as built
     - Covered by
   * - R1
     - blocker
     - With real loads, four inversions give 232 to 237 ps at ss, 1.14 V, 125 °C, over the 210 ps
       limit for the shortest stage path.
     - Budgets rebased on loaded kit gates. The shortest path is four inverting levels (exit and
       return NAND of range unit 0, fine inverter, output inverter), with wide static enables,
       open-source NMOS loads at L = 0.5 µm and one tap-buffer input on each stage output.
       t0 is 190.7 ps at slow, 136.2 ps at tt and 99.5 ps at fast.
     - Stage bench at every corner (``signoff sim ... stage``) and row ``stage_shortest`` from the
       model bench.
   * - R2
     - blocker
     - A preset at the top of a range walks to two periods, because 8C is larger than T/2 at
       533 MHz slow.
     - Track climbs from below one period and exits only on the first early-to-late turn. Every
       preset code is checked against a fresh TDC count before maintain.
     - Logic testbench cases 2 and 3 (``tests/rtl``), the logic bench's presets at the longest code
       and at two periods, and row ``one_period_model`` (model bench, every preset code).
   * - R3
     - blocker
     - Locked at 266 MHz, standby, reference moved to 533 MHz: kept codes give a line of exactly 2T.
     - The preset path measures and checks kept codes before maintain. Standby itself is not built
       yet.
     - Logic testbench case 3, the logic bench's frequency change across standby, and rows
       ``relock_standby`` and ``one_period_model`` (model bench).
   * - R4
     - blocker
     - Standby stops uclk, so a register port on uclk can never clear standby.
     - The register block, standby and the monitor run on pclk, with synchronisers into the
       uclk domain, so the standby bit clears with uclk stopped.
     - Logic bench standby cases. The stretch row ``standby_power`` has no bench yet.
   * - R5
     - blocker
     - The TDC cannot tell 560 MHz at fast from 533 MHz at slow, so out-of-band references lock.
     - A frequency monitor on pclk counts reference edges against its thresholds. The TDC table end
       and the track ends raise err
       in the controller.
     - Logic testbench cases 7 and 8 for the table and track ends. Rows ``out_of_range`` and
       ``out_of_range_cases`` (model bench) and the logic bench's cases out of the band.
   * - R6
     - major
     - Range and coarse codes switching in all stages at one update edge put runts on the phases.
     - Only the range code switches a path, and it reaches each stage through latches clocked by that
       stage's own tap. The latch orders t and tb so that they overlap high. The coarse code is a
       switched load like the fine code and needs no latch. The stage bench steps the range on a
       running stage; the narrowest output pulse is 880 ps at fast.
     - Row ``glitch_free`` (switch bench, in CI): 785.0, 729.0 and 846.7 ps at tt, slow and fast
       in the CI run of commit c7a33cd (the notes "Code moves on a running line").
   * - R7
     - major
     - The spacing budget left out the wrap interval, stage 1's input slew and quantization.
     - A drv copy of the stage output driver feeds stage 1, every stage output carries the next
       stage and one tap buffer, and the line input has a replica tap buffer with the same loads.
     - Row ``phase_spacing`` (line bench, 20 mismatch samples at tt in CI): 12.2 ps worst in the CI
       runs on commits 65ce654 and ec34903, met; slow and fast not run on this design (20.6 and
       8.5 ps by ``signoff sim`` on commit 71931c4).
   * - R8
     - major
     - A fine end while locked fell back to half-coarse tracking and moved p8 by 93 ps with lock high.
     - While locked a fine end is a seamless exchange (coarse ±1, fine ∓K in one update).
     - Logic testbench case 4 and row ``relock_standby`` (model bench, drift of either sign).
   * - R9
     - major
     - A dead fine stage or a gap between ranges cycles forever with neither lock nor err.
     - A watchdog raises err when no lock comes within 64 updates of reset, standby exit or a
       fall-back.
     - Row ``logic_calibration_fail`` (logic bench: a dead fine stage and a gap between ranges).
   * - R10
     - major
     - The loop run's 15 minutes rested on no count.
     - The cost of a 200-transistor chain is measured at each corner (bench ``chain``), and the loop
       bench prints its own time points and CPU time.
     - Chain bench at every corner; the loop bench prints its time points and CPU time. The whole
       loop takes 73 minutes at tt (``make loop-full``), so CI runs the split run, and the CI run of
       commit dc3ae49 took 36.8 minutes ("Design notes").
   * - R11
     - major
     - At 533 MHz slow the flops' capture offset maps the count to range −1 and raises err in band.
     - The capture offset is built into the decode, counts below the table give range 0, and only
       track reading late at the bottom of range 0 raises err.
     - TDC bench at every corner, logic testbench case 7.
   * - R12
     - major
     - The strobe passes a multiplexer and the clock does not, so the shift is T/4 plus 120 to
       270 ps.
     - The clock passes an identical multiplexer with p8 tied.
     - Row ``strobe_quarter`` (loop bench, every corner).

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix as built
     - Covered by
   * - S1
     - blocker
     - A locked loop at 400 MHz warms by 75 °C. Coarse and fine run out at the bottom of range 2,
       lock is lost, and track restarts from the bottom of range 2 with no new count, reads late,
       climbs past 1.5 T and stops at the next early-to-late turn, two periods.
     - Every fall-back (a fine end before lock, or a fine end while locked with coarse at its end)
       drops lock and goes through measure and range before track.
     - Logic testbench case 5.
   * - S2
     - blocker
     - Locked at 266 MHz, the reference stops and restarts at 532 MHz. Maintain keeps its own codes,
       the line is 2T and lock rises again.
     - In maintain the TDC counts again every 64 updates, in the background. A code more than one
       range unit from the count's position drops lock and goes to range and track.
     - Logic testbench case 6. Forcing a measure after a monitor error waits for the monitor.
   * - S3
     - major
     - At an exchange the fine loads changed at once while each stage's coarse code waited for its
       latch, so one edge saw new fine and old coarse and moved by four to eight coarse steps.
     - The coarse units are switched loads like the fine ones, so coarse and fine both change at
       once in every stage and no edge sees new fine with old coarse. Only the range selector, a
       path selector, waits for its latch. An edge that is crossing a node while its loads switch
       is still displaced.
     - The ``exchange`` bench of the time showed edges in flight moved by 30 to 39 ps at tt. The
       fix that followed is S3 in the review of the first loop below.
   * - S4
     - blocker
     - rx ``en`` had no owner, and either owner breaks standby: driven from the pclk bit it freezes
       ctrl in maintain with lock high, driven from ctrl it can never be released.
     - Built as planned: ``en`` stays high until ctrl
       acknowledges standby with codes held and lock low, and only the pclk standby bit raises it
       again on release.
     - Logic bench standby cases.
   * - S5
     - major
     - The kept-code check rejects correct codes near a count boundary (0.36 u off before spread at
       289 MHz fast after 10 °C of cooling), so relock takes 72 cycles.
     - The check decodes from the measured TDC transfer (V1 below), and a passed check may walk
       with climb steps and exchange (V2, S5 below). The boundary bench rejected 2 of 1,608
       correct kept codes on its retired plant.
     - The model bench's kept codes preset after a drift of either sign at every count boundary
       (``kept_rejected``: none at tt, slow and fast), and row ``relock_standby`` of the model.
   * - S6
     - major
     - The frequency monitor runs through standby, raises err for a good reference, and can clear
       lock just after a good relock.
     - Built as planned: the monitor is held cleared during standby and reset,
       and starts a full window on pclk at release.
     - Logic bench standby cases.

Review of the first loop on transistors
---------------------------------------

The landed design of the first loop on transistors was read again by two reviewers with no part in
it, one on the controller and its testbenches, one on the netlists, benches and notes. Their cases
V1 to V8, with S1, S3 and S5 carried over from the second reading, are below. The runs named in the
last column are those of the CI run recorded in the design notes, unless the entry names another.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix as built
     - Covered by
   * - V1
     - blocker
     - The range decode assumed a TDC tap of exactly 4u and t0/u of 14 eighths, so near some count
       boundaries the range's bottom lay above one period (err in band at fast) or locked at 2T
       (slow, 314 MHz).
     - The decode table is built from the measured TDC transfer (tap over unit, t0/u and the
       capture offset of every corner) with at least an eighth of margin, and a late on the first
       track update above range 0 steps the range down. The model's TDC is fitted to the TDC bench,
       never to the line's unit.
     - Rows ``one_period_model`` and ``lock_sweep`` of the model bench at tt, slow and fast, whose
       cases include both sides of every count boundary in the band; the logic bench's lock across
       the band at three corners' figures.
   * - V2
     - major
     - A passed check cleared the exchange permission, so a drift that walks fine to an end went
       back through measure, range and track (92 cycles at tt, 272 MHz).
     - One exchange is allowed after a passed check, as after a track turn.
     - Row ``relock_standby`` of the model bench at every corner, and the model bench's kept-code
       cases at every count boundary.
   * - V3
     - major
     - early, late and win fed about 60 flops through logic with 1 ns of slack left at slow.
     - The three are registered first in ``walphase_ctrl`` with no logic in front, and the model
       counts the extra update of latency.
     - Rows ``model_agreement`` (loop bench, latency included in the model's phase step) and the
       flow rows, whose input constraint waits for the flow script (pending).
   * - V4
     - major
     - Falling edges followed the code unlike rising ones, so the clock's duty cycle at lock was
       51 to 57 %, and an exchange moved every falling edge at p8 by about 210 ps.
     - Clock and strobe are built from rising edges only: ``smux`` sets its output on the rising
       edge of the selected phase and resets it on the rising edge four phases later.
     - Row ``duty_cycle`` (loop bench, hold run at the lock code, every corner). Row
       ``dither_exchange`` times both edges of clock and strobe in the switch bench (in CI, met at
       tt, slow and fast in the CI run of commit c7a33cd).
   * - V5
     - major
     - A code move that shortens the line by Δ a stage takes 8Δ from one high pulse at p8; a range
       step down left a 522 ps pulse.
     - The controller shortens the running line by at most a climb step (K/2 fine steps, at most
       12) in one update. Every larger shortening is a stopped move (N1 below), and the outputs
       stay closed until lock (N2 below).
     - Controller case 12 of the logic bench, which scans every update of the controller cases
       (0.950 of a coarse step at most on the running line, logic bench on commit f6320b6), and
       row ``glitch_free`` in the switch bench.
   * - V6
     - major
     - t0 and t8 carried the detector's buffers and t1 to t7 did not, and the dummy multiplexer on
       t0 had every select low.
     - Every tap from t0 to t8 carries the same gates: the tap buffer's output loads of the phase
       output buffer, the code load pulse, both multiplexers' input inverters and the detector's
       two buffers, with copies where a tap has no such block.
     - Row ``phase_spacing`` (line bench: 12.2 ps worst of 20 mismatch samples at tt in the CI run
       on commit ec34903; slow and fast not run on this design) and row ``strobe_quarter`` (loop
       bench, −2.28, 0.18 and −1.40 ps at slow, tt and fast in the same run).
   * - V7
     - major
     - The strobe select switched without retiming, so p2 to p3 while p2 was high left a runt.
     - ``smux`` retimes each select inside the cell: the old phase is dropped and the new one taken
       only while neither drives the output.
     - The select changes p2 to p3 while p2 is high and p2 to p6 in the switch bench (row
       ``glitch_free``, in CI, met at tt, slow and fast in the CI run of commit c7a33cd).
   * - V8
     - major
     - Benches drove and loaded blocks unlike the IP: the detector from 5 fF, the exchange at
       0.78 T.
     - The detector bench drives its inputs from loaded tap buffers and loads them as t0 and t8
       are loaded. The stage bench drives the stage from a stage at its own code and loads it with
       one, which was found wanting in this round (the fine step of the line is 17 % larger than
       the old bench gave; see the design notes). The switch bench exchanges at a lock code.
     - Detector, stage and switch benches; the loop bench's probe run, which shows how far the
       model's line still lies from the transistors at the lock code.
   * - S1
     - major
     - A locked loop drifting across a range boundary dropped lock and reacquired through measure,
       range and track.
     - While locked, the exchange carries into the range code at coarse 4 and borrows from it at
       coarse 0, landing on coarse 1 or 3 with fine corrected by a fixed overlap of 1 fine step,
       the value with the smallest worst landing over the stage bench's boundaries. The range units
       differ by up to 10 ps a stage, so a carry can still land up to 50 ps off, and lock drops for
       a few updates while maintain walks back.
     - Logic bench case of a wander across a range boundary while locked: passes at slow, a listed
       miss at tt (lock low for 4 of 48 updates); controller testbench case 5 passes.
   * - S3
     - major
     - An exchange moved edges in flight by 30 to 39 ps at tt.
     - Every code reaches each stage through latches clocked by the stage's own load pulse: seven
       range latches, four coarse latches and a binary fine code of five bits with grouped loads,
       16 latches a stage where a thermometer fine code would take 42. The switch bench found that
       the top level's ``sg13g2_buf_1`` code lines could not write a one into eight latches within
       the load pulse; range and fine lines now have ``sg13g2_buf_4``.
     - Row ``dither_exchange`` (switch bench, in CI): 15.7, 4.9 and 18.7 ps at tt, slow and fast
       in the CI run on commit ec34903, with the pulse and pass gates sized for the drawn stage.
   * - S5
     - major
     - After V2, 10 °C of drift still needed more fine updates than 64 cycles allow.
     - After a passed check the walk climbs in steps of K/2 (at most 12) fine steps until the
       detector turns, then halves its step.
     - Row ``relock_standby`` of the model bench at every corner, at count boundaries and both drift
       signs; the model bench's kept codes preset after a drift at every count boundary, none
       rejected.

Review of the model, the controller and the corners
---------------------------------------------------

The landed design was read again by one reviewer with no part in it, who also ran the controller
RTL on the model fitted at tt, slow and fast on cases that no bench held. Of the ten findings, M3
to M6 and M10 sit in the stage, its code path, the outputs and the packages, and M1, M2 and M7 to
M9 in the detector, the controller and the model bench. The runs named are runs of
``signoff sim`` on commit 71931c4 (schematics with estimated wire loads) unless the entry names
another; the CI run recorded in the design notes repeats those of CI.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix as built
     - Covered by
   * - M3
     - major
     - A stage could latch a mixed code: the eight load pulses covered half the period, and the
       coarse lines had smaller buffers than the range and fine lines. The switch bench played
       every code at one instant.
     - The controller toggles ``load`` with every code move; ``load_window`` opens ``ld`` for two
       reference cycles from the first reference edge after the toggle; each stage takes ``ld``
       through a latch open only while its tap is low, so the stages load one after another
       behind the edge; every range, coarse and fine line has an ``sg13g2_buf_4``. The model
       places a code at the stages at the window's opening, and the cosim wrapper and the loop
       decks carry ``load``. Maintain skips a run only on a sample of a code that stood two
       updates, since the window can split the first edge after a move.
     - Rows ``glitch_free`` and ``dither_exchange`` (switch bench in CI, eight instants of the
       period for the exchange and the range carry), in the CI run on commit ec34903: narrowest
       pulse 729.1, 785.0 and 847.8 ps, spread 4.9, 15.7 and 18.7 ps at slow, tt and fast. The
       first sweep of the bench (the move and its way back at every instant, commit 71931c4)
       found the code lines settled at least 381 ps before ``ld`` rises and ``ld`` down at least
       1,386 ps before the next move, at 533 MHz.
   * - M4
     - major
     - Phase spacing missed under mismatch, mostly from the kit's per-device spread in the tap
       buffer and the output paths.
     - Stage path devices and ``obuf`` built from repeated instances, and ``tapbuf``: buf_2's input
       stage, then repeated, tapered inverters, with the load pulse taken from its second
       inverter.
     - Row ``phase_spacing`` (line bench, 20 fixed-seed samples, one run each at the corner's
       lock code; CI runs the row's samples at tt): 12.2 ps at tt in the CI run on commit ec34903,
       met. Slow and fast were not run on this design; with ``signoff sim`` on commit 71931c4 they
       gave 20.6 and 8.5 ps (design notes, Phase paths, multiplexer and code loads).
   * - M5
     - major
     - The clock's high time parted from four stage delays by 51.8 and −48.7 ps at the crossings
       of temperature and supply, and the loop bench's duty error reached 3.12 % at ss, 1.14 V,
       −40 °C.
     - Set and clear through the same NMOS stacks (``smux``: eight ``smux_branch`` cells and one
       ``smux_out``), the select taken through two latches after the clear.
     - Smux bench at the seven corners of ``benches/design.toml`` with the tap buffers of the
       stage: clock high time within 13.4 ps of four stage delays (limit 18.76 ps, 1 % of the
       period). Row ``duty_cycle`` of the loop bench at the two crossings: 1.73 % at ss, 1.14 V,
       −40 °C and 0.20 % at ff, 1.14 V, 125 °C.
   * - M6
     - major
     - Row power left out the controller, and each stage's load pulse fired on every reference
       edge.
     - The load window gates the pulses to two cycles after a move. The controller's power from
       the routed design is not built yet (the flow rows in ``signoff/pending``).
     - Row ``power`` of the loop bench at tt: 5.62 mW in the CI run of commit c7a33cd, against
       5.08 mW on commit 5e2238d. The tap buffers and the larger ``obuf`` add an estimated
       0.58 mW (the notes "Phase paths", decks of two output paths), and gating the pulses saves
       some of that back; no run splits the two. Since the pulse was sized for the drawn pulse
       lines the row gives 6.15 mW (CI run on commit ec34903), missed and in ``signoff/pending``.
   * - M1
     - blocker
     - A reference that jumps to twice its frequency while locked leaves the line at two periods
       inside the window, with lock high until the timed recount (53 to 55 updates); 1.5 times
       holds lock for 4 updates at slow and fast.
     - A harmonic check in the detector: two kit flops on the detector's clock buffer of t0 sample
       the copies of its input buffer on t3 and t5 (through inverter chains that match the clock
       buffer's delay), a second rank on the mid-cycle clock retimes them, and maintain drops lock
       and recounts when the line is outside 0.8 to 4/3 of a period. The model and the logic
       bench's plant carry it, and so do the cosim wrapper and the loop decks.
     - Row ``one_period_model`` of the model bench, which now holds 36 jump cases a corner (twice,
       one and a half times and half the frequency and back, at four instants of the update
       cycle) and counts every update after the first one following a jump with lock high at other
       than one period: 0 at tt, slow and fast (CI runs on commits 7fb5416 and 548ac80). The loop bench's hold
       run on transistors checks that neither flag rises at one period and times the flops' inputs
       against their clock (``harmonic_flags``, ``harmonic_margin_ps``).
   * - M2
     - major
     - References 2 to 4 % outside the band lock at one period with err low: one monitor count is
       1.2 %, and the thresholds sit at 256 and 550 MHz.
     - The monitor counts uclk over the last 512 pclk cycles, closing a window every 64 (0.29 % a
       count at 266 MHz), against 10-bit thresholds at 339 and 686 counts (264.8 and 535.9 MHz
       for a 100 MHz pclk), with MON_FRACTION for the two low bits.
     - Rows ``out_of_range`` and ``out_of_range_cases`` of the model bench with 263.34 and
       538.33 MHz from reset and as jumps from 400 MHz while locked at every corner: 0 misses of 17
       cases; the logic bench's cases at both band edges at each corner (err low over four windows).
   * - M7
     - major
     - relock_standby had two cycles of margin at tt, and the planted TDC fault was caught only
       through them.
     - Maintain walks back faster after a carry (a range carry leaves a step of four, and at a
       step of one a sample that agrees with the last move is acted on at once). The planted TDC
       fault now numbers the sample flops from the launch node (every count a tap high). The model
       bench fits its TDC to the counts, as the controller reads them, and takes the capture offset
       that the TDC bench's probes time only where it agrees with them.
     - Row ``relock_standby`` at every corner, count boundary and drift sign: 45, 23 and 25 cycles
       at tt, slow and fast against the plan's 52 (CI runs on commits 7fb5416 and 548ac80). Kept codes preset
       after a drift at every count boundary (model bench, ``kept_rejected``): none rejected. The
       planted TDC fault is aimed at ``relock_standby``: on a copy with the fault, ``signoff sim``
       of the model bench at tt (commit 9af0262) fitted the TDC to the faulty counts, rejected 26
       of 48 kept codes and relocked in 95 cycles against the limit of 64 and 45 without the
       fault, since a rejected code relocks through a whole search. The catch no longer rests on
       a margin of two cycles: it holds while a whole search takes longer than 64 cycles, which
       the search's climb sets. one_period_model and lock_sweep do not move under this fault,
       since the harmonic check and the search keep every lock at one period. The fault run of
       the CI run on commit 548ac80 caught it: 93 to 95 cycles at tt, slow and fast.
   * - M8
     - major
     - A locked loop wandering across a range boundary at tt lands up to 44 ps off and drops lock
       for 4 of 48 updates.
     - The walk of M7: after the carry the code is back in the window before four samples have
       fallen outside it.
     - The logic bench's wander case at tt, slow and fast, with lock high at every update and no
       listed miss.
   * - M9
     - major
     - Row random_jitter has no figure.
     - One kick run of 46 kicks settled for eight cycles before its quiet-cycle check, beside
       ``.noise`` under the sparse solver, in the model bench at slow.
     - Row ``random_jitter`` in CI: 0.849 ps rms at slow, an estimate (the notes "Random jitter at the strobe output").
   * - M10
     - minor
     - ``make plots`` imported matplotlib, which ``requirements.txt`` did not list.
     - Listed; the imports of every module were read against ``requirements.txt``.
     - ``tests/test_plots.py`` imports the plot script in CI's fresh install.

Review of the stage drawn for the loop, the power row and the harmonic check
----------------------------------------------------------------------------

The landed design (CI on commit a22ba77) was read again by one reviewer with no part in it, who
worked five cases through the drawn stage, its latches, the load window, the hold run's start
state, the detector's harmonic flops against the kit's slow Liberty and the power budget. The
runs named are ``signoff sim`` or ``signoff run`` on the commits given, on the schematics with
estimated wire loads unless the entry says extracted; the CI run recorded in the design notes
repeats those of CI.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix as built
     - Covered by
   * - N1
     - blocker
     - The drawn stage loads its codes too late at slow: the last fine load lands about 15 ps after
       the falling edge reaches the fine node at the 533 MHz lock code, and after a harmonic drop
       the quiet window is shorter than the load.
     - A rule for each latch group (its code lands before the falling edge reaches its own node),
       a pulse gate and driver for each group from its own and2_2 and nand2_2, the pulse logic
       beside the tap buffer on its own supply, and ld kept off the edge's path. Every shortening
       larger than a climb step is a stopped move: the line input is held low through the line
       gate (``lgate``, latches open only while the reference is low), the codes move, one rising
       edge enters and the input is held high while every stage loads, then the line restarts
       (five updates from decision to restart).
     - The stage bench prints ``range_load_margin_ps``, ``coarse_load_margin_ps`` and
       ``fine_load_margin_ps`` at the 533 MHz lock code and through a stopped move from (7,4,31).
       The range latch is now two cross-coupled OAI gates written by ``pulse_b`` alone, from an
       and2_2 on ``early`` and an inv_8 (the third drawn attempt). On the extracted stage
       (``signoff run signoff/stage.toml``, commit c66f1fe): range, coarse and fine 201.4, 240.6
       and 236.8 ps at tt, 43.5, 71.8 and 14.3 ps at slow, and 344.5, 426.5 and 358.0 ps at fast;
       the two attempts before it left the range group at −159.0 and −171.2 ps at slow. The logic
       bench's stopped-move cases (harmonic drop at 533 MHz, failed check, override release) and its
       scan of all 61 stopped moves of the controller cases.
   * - N2
     - major
     - Narrow pulses at the phase outputs on codes far from lock (ph8 605 ps high at (0,4,0) at
       slow, ph7 534 ps low and the strobe 647 ps low during a ramp), which the switch bench did not
       play.
     - Every output buffer passes its phase only while ``out_en`` is high, retimed through kit
       latches so that it opens and closes only while its phase is low; the controller raises
       ``out_en`` with lock (and in override once the host's code has stood one update). The
       stopped move of N1 replaces the ramp, so no far code runs on the line with the outputs open.
       Gating was chosen over coarse steps that move both edges, because it also covers every
       start code and needs no change to the stage.
     - The obuf bench's sweep of the enable over 64 instants (narrowest pulse 937.1, 937.2 and
       936.3 ps at tt, slow and fast, commit 83c5dab). The switch bench's ramp decks from (1,0,0)
       and (0,4,0) to the lock code at every corner, in row ``glitch_free``: the narrowest ramp
       pulse was 795.5 ps at tt and 895.4 ps at slow (CI run on commit 1b4cf9f) and no pulse at fast
       was under 844.6 ps (``signoff sim`` of the switch bench on commit 08052af).
   * - N3
     - major
     - No floorplan of the line, so the decks' wire estimates matched none, and a side-by-side row
       would take t0 over 210 ps at slow.
     - The eight stages stacked in one column at a 36.0 µm pitch, out to the next stage's in over
       53.2 µm (3.4 fF), the detector and multiplexers at mid-height, every tap route, the
       replica tap and both detector inputs padded to 243 µm (15.1 fF), code lines 27 fF. The
       line, the top level and the stage bench carry these loads.
     - The stage bench on the extracted stage with the planned wire: t0 207.6 ps at slow (row
       ``stage_shortest_drawn``, commit ad1f96d). The line and loop benches with the planned tap
       loads.
   * - N4
     - major
     - Row power (6.15 mW) was averaged over a window with a recount and two firings of every
       pulse, and no bench said where the power went.
     - A supply for each block in the top level, sensed on its own in the loop deck. A load window
       of one reference cycle and a third of a period. The hold run starts in service, and row
       power is its window with one recount's energy spread over 256 cycles. Stopping the
       multiplexer chains of an unused parity was tried and taken out again, since it narrowed the
       strobe's hand-over at slow.
     - Row ``power`` and the loop bench's ``power_*_mw`` figures: 5.657 mW at tt in service (hold
       window 5.640 mW and a recount of 8.34 pJ), of which the line takes 2.122 mW and the outputs
       1.230 mW (CI run on commit 1b4cf9f, schematic); power by block is in the datasheet.
   * - N5
     - major
     - The harmonic check could flag a correct lock at slow: 83.8 ps of separation at 488 MHz,
       lock code (0,1,26).
     - The flop for tap 3 samples tap 3 inverted on the reference's falling edge, so only rising
       tap edges, which the stage's rise-fall difference does not move, lie near its clock. The
       copy is two delay cells and an inverter with a 5 fF trim.
     - The loop bench's hold run and a six-cycle harmonic run at the shortest fine-heavy lock code
       in the band, at every corner (``harmonic_margin_worst_ps``): 138.5, 165.1 and 138.5 ps at
       tt, slow and fast, set by the 1.5-period margin against its 120 ps bound, with the
       one-period margin at least 185.4 ps and tap 5's hold at least 317.5 ps (CI run on commit
       1b4cf9f, schematic).

Found on the drawn stage in the line
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix as built
     - Covered by
   * - D1
     - major
     - Drawn stage in the line fails ``phase_spacing`` at tt: its tap buffer is slower than the
       replica tap, so the line locks short and the ph8-to-ph1 gap carries it.
     - None yet.
     - Not covered: line bench runs the schematic stage.
