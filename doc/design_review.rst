Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases through it and recomputed its budgets, and every fault they could show was fixed in
the plan. A second reading of the plan and the specification later found six more cases (S1 to S6).
This table keeps each finding with the fix as built and the test or run that covers it. Where the
part is not built yet, the table says so, and the item is on ``signoff/pending``.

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
     - Logic testbench cases 2 and 3 (``tests/rtl``). Row ``one_period_model`` is not built yet.
   * - R3
     - blocker
     - Locked at 266 MHz, standby, reference moved to 533 MHz: kept codes give a line of exactly 2T.
     - The preset path measures and checks kept codes before maintain. Standby itself is not built
       yet.
     - Logic testbench case 3. Rows ``relock_standby`` and ``one_period_model`` are not built yet.
   * - R4
     - blocker
     - Standby stops uclk, so a register port on uclk can never clear standby.
     - Not built yet. The register port, standby and the monitor belong to the pclk domain.
     - Not covered yet (logic bench standby case, row ``standby_power``).
   * - R5
     - blocker
     - The TDC cannot tell 560 MHz at fast from 533 MHz at slow, so out-of-band references lock.
     - Not built yet (pclk-domain frequency monitor). The TDC table end and the track ends raise err
       in the controller.
     - Logic testbench cases 7 and 8 for the table and track ends. Rows ``out_of_range`` and
       ``out_of_range_cases`` are not built yet.
   * - R6
     - major
     - Range and coarse codes switching in all stages at one update edge put runts on the phases.
     - Only the range code switches a path, and it reaches each stage through latches clocked by that
       stage's own tap. The latch orders t and tb so that they overlap high. The coarse code is a
       switched load like the fine code and needs no latch. The stage bench steps the range on a
       running stage; the narrowest output pulse is 880 ps at fast.
     - Row ``glitch_free`` (switch bench), not built yet.
   * - R7
     - major
     - The spacing budget left out the wrap interval, stage 1's input slew and quantization.
     - A drv copy of the stage output driver feeds stage 1, every stage output carries the next
       stage and one tap buffer, and the line input has a replica tap buffer with the same loads.
     - Row ``phase_spacing`` (line bench, 20 mismatch samples). Missed under mismatch, 21.4 ps at tt
       (Phase spacing of the line).
   * - R8
     - major
     - A fine end while locked fell back to half-coarse tracking and moved p8 by 93 ps with lock high.
     - While locked a fine end is a seamless exchange (coarse ±1, fine ∓K in one update).
     - Logic testbench case 4. The model drift case is not built yet.
   * - R9
     - major
     - A dead fine stage or a gap between ranges cycles forever with neither lock nor err.
     - Not built yet (watchdog).
     - Row ``logic_calibration_fail``, not built yet.
   * - R10
     - major
     - The loop run's 15 minutes rested on no count.
     - The cost of a 200-transistor chain is measured at each corner (bench ``chain``), and the loop
       bench prints its own time points and CPU time.
     - Chain bench at every corner; the loop bench prints its time points and CPU time. The loop
       takes 57 minutes at tt (``doc/design_notes.rst``), so the split run is planned and listed.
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
     - The ``exchange`` bench steps coarse 1, fine 31 to coarse 2, fine 9 and back at four instants
       over a period while edges are in the line. The steady step is −1.5 ps, but an edge in
       flight moves by 30 to 39 ps at tt, where the plan allows two line steps inside a 14 ps
       window, so the case is still open and listed.
   * - S4
     - blocker
     - rx ``en`` had no owner, and either owner breaks standby: driven from the pclk bit it freezes
       ctrl in maintain with lock high, driven from ctrl it can never be released.
     - Not built yet. The rule for the register block is that ``en`` stays high until ctrl
       acknowledges standby with codes held and lock low, and only the pclk standby bit raises it
       again on release.
     - Logic bench standby case, not built yet.
   * - S5
     - major
     - The kept-code check rejects correct codes near a count boundary (0.36 u off before spread at
       289 MHz fast after 10 °C of cooling), so relock takes 72 cycles.
     - Still open. The accept window is a parameter of the controller, and the TDC's tap spacing
       is not settled. The case holds as built: over 266 to 533 MHz with a ±10 °C drift the kept-code
       check rejects 69, 45 and 103 of 536 correct kept codes at tt, slow and fast.
     - Boundary bench (``make rtl-boundary``, a listed miss in pytest), and row ``relock_standby``
       of the model, not built yet.
   * - S6
     - major
     - The frequency monitor runs through standby, raises err for a good reference, and can clear
       lock just after a good relock.
     - Not built yet. The rule for the monitor is that it is held cleared during standby and reset,
       and starts a full window on pclk at release.
     - Logic bench standby case, not built yet.
