Controller notes
================

The controller
--------------

``walphase_ctrl`` holds three parts. The sequencer ``ctrl`` runs on the update clock (uclk, the
reference divided by four) and sets the range, coarse and fine codes of the line. The register
block ``regs`` and the frequency monitor ``monitor`` run on the host clock (pclk, up to
100 MHz), because standby stops uclk and a stopped reference must still be flagged. Single bits
cross between the domains through two-flop synchronisers, and multi-bit values through a
two-flop synchroniser that passes a word on only when both flops agree. The sequencer leaves
reset on the third uclk edge, so that the settings it reads have been sampled by then; the
uclk-side synchronisers leave reset with ``rst_n`` itself.

``lock`` and ``err`` are uclk flops gated by one pclk flop each: lock is the sequencer's lock
and not the monitor's error, err is the sequencer's error or the monitor's. That is the only
place where a pclk signal reaches a pin of the uclk domain, and it is needed because a stopped
reference must clear lock and raise err while uclk stands still.

.. list-table:: Ports of walphase_ctrl
   :header-rows: 1

   * - port
     - dir
     - domain
     - meaning
   * - rst_n
     - in
     - async
     - system reset, active low, synchronised into each domain
   * - uclk
     - in
     - uclk
     - update clock, reference / 4
   * - early, late, win
     - in
     - uclk
     - detector outputs, each into one flop with no logic in front
   * - tdc_q[21:0]
     - in
     - uclk
     - TDC taps, thermometer
   * - tdc_arm
     - out
     - uclk
     - TDC arm, high for one update per count
   * - range_t[6:0], coarse_t[3:0]
     - out
     - uclk
     - range and coarse codes, thermometer, from flops
   * - fine_b[4:0]
     - out
     - uclk
     - fine code, binary, from flops
   * - lock, err
     - out
     - uclk, gated from pclk
     - status pins
   * - pclk
     - in
     - pclk
     - host clock
   * - addr[3:0], wdata[7:0], we
     - in
     - pclk
     - register write port
   * - rdata[7:0]
     - out
     - pclk
     - read data, combinational from addr
   * - strobe_sel[7:0]
     - out
     - pclk
     - one-hot strobe select from flops, bit 0 = p1, p2 after reset
   * - rx_en, pd_en
     - out
     - pclk
     - receiver and detector enables, from one flop, low in standby

.. list-table:: Registers (8 bits each)
   :header-rows: 1

   * - addr
     - name
     - bits
     - reset
   * - 0
     - CTRL
     - [0] enable, [1] standby, [2] override, [3] preset
     - enable 1, others 0
   * - 1
     - RANGE
     - [2:0] write: override or preset code; read: code in use
     - 0
   * - 2
     - COARSE
     - [2:0] same (values above 4 are taken as 4)
     - 0
   * - 3
     - FINE
     - [4:0] same
     - 0
   * - 4
     - STROBE
     - [2:0] strobe phase, 0 = p1 .. 7 = p8
     - 1
   * - 5
     - K
     - [4:0] fine steps per coarse step (values below 16 are taken as 16)
     - 21
   * - 6
     - MON_LOW
     - least monitor count, upper 8 bits
     - 84
   * - 7
     - MON_HIGH
     - largest monitor count, upper 8 bits
     - 171
   * - 8
     - STATUS
     - [0] lock, [1] err, [2] standby acknowledged, [5:3] state
     - read only
   * - 9
     - CAUSE
     - [0] monitor low or stopped, [1] monitor high, [2] TDC table end, [3] track end,
       [4] watchdog
     - read only
   * - 10
     - COUNT
     - [4:0] last TDC count
     - read only
   * - 11
     - MONITOR
     - last monitor count, upper 8 bits (255 at most)
     - read only
   * - 12
     - MON_FRACTION
     - lower 2 bits: [1:0] of MON_LOW, [3:2] of MON_HIGH, [5:4] of MONITOR (read only)
     - 3 in [1:0], 2 in [3:2]

err and CAUSE clear only by reset or by clearing enable. Clearing enable also walks the codes
down to zero, one coarse step per update.

Sequencer
---------

.. list-table::
   :header-rows: 1

   * - state
     - code
     - what happens
   * - RESET
     - 0
     - codes walk down to zero, or up to the preset codes when CTRL.preset is set; with enable
       set it arms the TDC and goes to MEASURE
   * - MEASURE
     - 1
     - the count is read one update after arm; kept, preset or override codes go to CHECK,
       others to RANGE
   * - CHECK
     - 2
     - the code's position must lie in the window of the count; if it does, maintain starts in
       the same update, otherwise RANGE with its first ramp step in this update
   * - RANGE
     - 3
     - the code ramps to the start code the count gives (or one range lower after a late at
       the start); a count below 3 or of 21 or more is err (table end). A ramp code close
       above the start that reads early hands over to TRACK, one inside the window to MAINTAIN
   * - TRACK
     - 4
     - the code climbs by K/2 fine steps (at most 12) every update, carrying into coarse and
       range, to the first early-to-late turn, then halfway back between the last two codes
       judged; a code judged inside the window ends the climb there
   * - MAINTAIN
     - 5
     - bang-bang walk, lock after 4 in-window samples in a row and lost after 4 out of window,
       a recount every 64 updates and at once when 4 samples in a row fall outside the window
   * - HOLD
     - 6
     - standby (codes held, acknowledged) or override (codes walk to the register values); on
       release maintain starts at once while a count runs for the check
   * - ERROR
     - 7
     - codes held, lock low, until enable is cleared

Latency
~~~~~~~

early, late and win go into flops at each uclk edge, and the sequencer reads those flops at the
next edge. The detector sample that the flops hold at edge n was made on the line edges launched
after edge n-1, which already carry the code written at edge n-1. So a decision at update n
judges the code written at update n-2: two updates of latency, where the first design had one.
The model must use the same rule.

Maintain therefore moves only on a fresh sample, one taken while the code had not changed for a
whole update. At lock the code alternates between two neighbouring fine codes, each held for two
updates, and a steady walk makes one fine step every second update. Before the first turn after a
check or a release the walk is a run: it moves RUN_STEP (4) fine steps every update without
waiting. When a sample turns, the run goes back to whichever of the last two codes judged was
inside the detector's window, or halfway between them when both or neither were, and one carry
is allowed again, since that jump may undo the run's carry. After that each fresh sample halves
the step, down to one, and a sample inside the window always gives a step of one. Track climbs
the same way with K/2 steps, goes back halfway at its turn and starts halving at a quarter of its
step. When the code it judges is already inside the window, track goes back to that code
instead. After a range carry while locked the next step is two fine steps, because the range
overlap is only known to about two fine steps.

A carry lands only within the error of K, or of the range overlap, which can exceed the window.
So a carry before lock holds the count of in-window samples back to two, and lock cannot rise
before the first sample of the code after the carry.

TDC transfer and range decode
-----------------------------

The TDC bench (``benches/tdc.sp``) now prints the transfer: the mean tap from a least-squares line
through the arrival of the edge at each tap after the launching reference edge, the largest
departure of a tap from that line, and the capture offset, so that the count is
floor((T - offset) / tap), clipped to 0 .. 22. The last unit drives no further unit, so its tap,
which only tells count 21 from 22, is left out of the fit.

The offset needs the instant at which the sample flops capture. Three extra sample flops sit on the
TDC's own sample clock and reset, each with its D from a replica tap (an rdu loaded like a chain
tap) whose edge the control script places. Each run tells on which side of three chosen instants
the flops sample; the count of each run bounds the same instant, and the three runs narrow it to
a resolution of 9 to 16 ps. The three extra flops add about 6 fF to the 75 fF sample clock.
``tdc_model_misses`` counts the three frequencies whose count the line model does not give back.

.. list-table:: TDC bench, schematic with estimated wire loads, ``signoff sim signoff/walphase.toml tdc --corner C``
   :header-rows: 1

   * - figure
     - slow
     - tt
     - fast
   * - tdc_unit_ps
     - 98.17
     - 71.25
     - 52.67
   * - tdc_tap_ps
     - 392.68
     - 285.00
     - 210.69
   * - tdc_tap_spread_ps
     - 0.10
     - 0.15
     - 0.17
   * - tdc_offset_ps
     - 122.3
     - 84.4
     - 58.0
   * - tdc_offset_resolution_ps
     - 14.4
     - 15.5
     - 9.4
   * - counts at 266 / 400 / 533 MHz
     - 9 / 6 / 4
     - 12 / 8 / 6
     - 17 / 11 / 8
   * - tdc_model_misses
     - 0
     - 0
     - 0
   * - CPU time
     - 214 s
     - 222 s
     - 213 s

The old deck took 186 s at tt on the same machine, so the transfer costs about 15 % more. The
runs shared the machine with other work, so the times carry some load.

The decode is built by ``build_table`` in ``tests/test_decode.py`` from these figures and from
the stage bench's rising-edge t0 and range unit (193.3 / 102.7 ps at slow, 138.1 / 74.3 ps at
tt, 100.5 / 55.3 ps at fast), and a test checks that ``rtl/ctrl.sv`` holds exactly that table.
For every count N, the shortest period that gives it is N tap + offset, less half the offset's
resolution. The start code is the highest (range, coarse) whose delay, t0 + r u + c times the
largest coarse step, lies at least 0.225 u below an eighth of that period at every corner: one
eighth of a range unit as margin, and 0.1 u of room for the stage figures to move when every code
goes through the per-stage latches. The first decode gave whole ranges only, and so started track
up to a range unit lower than it had to. Counts 0 to 2 and counts from 21 on raise err (table
end), the first because the reference is far above the band, the second because it is past the
longest line at some corner.

The margin in the table below is that distance in range units, at the shortest period of each
count. At start (0, 0) it is no choice of the decode, since that is the bottom of the line. Height
is where the longest period of the count lies above the start, so track climbs at most 1.01 u.
Band gives the band frequencies (MHz) that give the count at each corner.

.. list-table:: Decode, margin and height in range units
   :header-rows: 1

   * - count
     - start (range, coarse)
     - window (u)
     - margin slow / tt / fast
     - height slow / tt / fast
     - band slow; tt; fast
   * - 0 to 2
     - err
     - none
     - below -0.7
     - below -0.2
     - none
   * - 3
     - (0, 0)
     - none
     - -0.31 / -0.29 / -0.27
     - 0.19 / 0.21 / 0.23
     - none
   * - 4
     - (0, 0)
     - 0.125 to 0.875
     - 0.17 / 0.19 / 0.21
     - 0.67 / 0.69 / 0.71
     - 478-533; none; none
   * - 5
     - (0, 1)
     - 0.438 to 1.375
     - 0.39 / 0.40 / 0.42
     - 0.89 / 0.91 / 0.92
     - 402-481; none; none
   * - 6
     - (0, 3)
     - 0.938 to 1.875
     - 0.36 / 0.35 / 0.36
     - 0.86 / 0.85 / 0.86
     - 347-405; 479-533; none
   * - 7
     - (1, 1)
     - 1.375 to 2.375
     - 0.35 / 0.36 / 0.37
     - 0.84 / 0.87 / 0.87
     - 306-349; 422-483; none
   * - 8
     - (1, 3)
     - 1.875 to 2.875
     - 0.32 / 0.31 / 0.32
     - 0.81 / 0.81 / 0.81
     - 273-307; 376-424; 510-533
   * - 9
     - (2, 1)
     - 2.312 to 3.312
     - 0.30 / 0.32 / 0.32
     - 0.80 / 0.82 / 0.82
     - 266-274; 340-379; 461-513
   * - 10
     - (2, 3)
     - 2.812 to 3.812
     - 0.27 / 0.27 / 0.27
     - 0.77 / 0.77 / 0.77
     - none; 310-342; 420-463
   * - 11
     - (3, 1)
     - 3.312 to 4.312
     - 0.26 / 0.28 / 0.28
     - 0.76 / 0.78 / 0.77
     - none; 285-311; 386-422
   * - 12
     - (3, 2)
     - 3.750 to 4.812
     - 0.48 / 0.49 / 0.49
     - 0.98 / 1.00 / 0.98
     - none; 266-286; 357-387
   * - 13
     - (4, 0)
     - 4.250 to 5.250
     - 0.47 / 0.50 / 0.49
     - 0.97 / 1.01 / 0.99
     - none; none; 332-358
   * - 14
     - (4, 2)
     - 4.688 to 5.750
     - 0.44 / 0.45 / 0.44
     - 0.94 / 0.96 / 0.94
     - none; none; 310-333
   * - 15
     - (5, 0)
     - 5.188 to 6.250
     - 0.43 / 0.46 / 0.45
     - 0.92 / 0.97 / 0.94
     - none; none; 291-311
   * - 16
     - (5, 2)
     - 5.625 to 6.688
     - 0.40 / 0.41 / 0.39
     - 0.89 / 0.91 / 0.89
     - none; none; 274-292
   * - 17
     - (6, 0)
     - 6.125 to 7.188
     - 0.38 / 0.42 / 0.40
     - 0.88 / 0.93 / 0.90
     - none; none; 266-275
   * - 18
     - (6, 2)
     - 6.562 to 7.375
     - 0.35 / 0.37 / 0.34
     - 0.85 / 0.87 / 0.84
     - none
   * - 19
     - (7, 0)
     - none
     - 0.34 / 0.38 / 0.35
     - 0.83 / 0.89 / 0.85
     - none
   * - 20
     - (7, 2)
     - none
     - 0.31 / 0.33 / 0.30
     - 0.80 / 0.83 / 0.79
     - none

The smallest margin above (0, 0) is 0.26 u (count 11 at slow), and 0.27 u at tt and at fast
(count 10). So a start may sit 14 ps (slow), 11 ps (tt) or 8 ps (fast) per stage higher than the
bench figures say before its margin falls below an eighth, which is about 3 % of t0 + 2.8 u. A
larger move is caught by the step-down: a late at the first sample of the start walks one range
down (or to code 0 from a start inside range 0) and starts track again. The model was run with
the whole line 4 % longer and 4 % shorter, and with t0 alone or the range and coarse steps alone
4 % off, at each corner: no lock at other than one period, and every lock within 189 cycles.

At (0, 0) a late at the first sample means one of two things. With a count below 4 the reference
is faster than the shortest line at every corner (the shortest period of count 4 is above 8 t0 at
each), and that is err (track end). From count 4 on the line's bottom lies below one period, so
the late is the half-period crossing and track climbs over it, as it does after a step-down.

Counts 0 to 2 are err because there the bottom of the line may lie beyond one and a half periods,
where the detector reads early, and track would climb to two periods. At 1000 MHz, slow, the count
is 2 and the bottom of the line lies at 1.55 T. From count 3 on, 8 (t0 + 0.225 u) lies below
1.5 times the shortest period at every corner, and the bottom of the line itself lies at most at
1.20 T (slow), 1.19 T (tt) and 1.17 T (fast). The longest period of count 2 is 1308 ps at slow,
1.3 taps short of the monitor's upper threshold (549 MHz) and 1.45 taps short of 533 MHz, and at
tt and fast it is 3 and 5 taps short, so no reference inside the monitor's band gives it. We chose
count 3 rather than 4, the lowest count of the band, as the limit because count 3 cannot reach two
periods either, and the wider gap to the band leaves the stage and TDC figures room to move.

While the ramp comes down toward the start it passes the one-period crossing from above. From
count 4 on, every code up to NEAR_START (2) coarse steps above the start, at any fine code, lies
below 1.5 T at every corner with 0.31 u to spare beyond the 0.225 u rule. An early on such a code
therefore means the line is shorter than one period, and track climbs from that code instead of
from the start. A code there judged inside the window is at one period, and maintain starts from
it. Both save the rest of the ramp and the climb back, about 4 updates from the top of the line.

Kept, preset and override codes
-------------------------------

A code that the sequencer did not find itself is accepted when its position,
r + c / 4 + f / 4K in range units, lies in the window of the fresh count. The windows hold every
code that locked in band (widened to the monitor's 258 to 549 MHz) and then drifted by 1.5 %
(10 °C) either way at any corner, plus 0.08 u for the nominal position against the line's and
1/16 u on each side. The position is computed in 64ths of a range unit from a table of 1024 / K
and registered, so the check uses the position of the code one update old; the code does not
move between a count and its check, and no window is narrower than a step. An accepted code can
walk at most the fine range and one carry (0.6 u) before lock, and every window lies at least
0.725 u below the two-period position of its count, so an accepted code never reaches two periods:
it locks at one or falls back to measure, range and track.

After a passed check one carry (coarse exchange or range carry) is allowed before lock, as after
a track turn, and the walk starts as a run in the direction of the first sample (unless that
sample is already inside the window).

A release from standby or override does not wait for the count (an override release waits only
until the code has stopped moving). The sequencer sees the request
drop two uclk edges after uclk has come back, so the line and detector have run that long and
the two updates of blanking are spent in the synchroniser. Maintain starts with a run at once,
the TDC is armed in the same update, and the count is compared at the second update with the
position of the code that was kept. If it fails, lock has not risen yet (four in-window samples
are needed), and the run has moved the code by at most two steps of four fine steps before the
sequencer goes to range and track.

Code moves
----------

No update shortens the line by more than one coarse step. Codes move down by one coarse step per
update with fine kept (from coarse 0 to coarse 3 of the range below, which is shorter than a
coarse step by the range overlap), then by at most K - K/4 fine steps per update (18 for K = 23).
A whole K of fine steps is not used because the fine steps near code 0 are the largest: in the
model's fit, fine 23 less fine 0 is 1.09 coarse steps at fast and 1.01 at tt and slow, while 18
of them come to 0.80 to 0.86. This ramp serves RANGE after a fall-back, a failed recount or a
failed check, the step-down, override, and the walk to zero when enable is cleared. A turn in a
run or in track goes back at most 1.5 times a step of 12 fine steps, and track's return to a code
judged inside the window goes back one climb step. Only the asynchronous reset moves the codes
further at once. Over every lock, relock and range case of the model bench at each corner, no
update shortened the fitted line by more than 1.000 of its smallest coarse step.

From the top of the line to a start of (0, 0) the ramp takes 34 updates at slow (32 coarse steps
and 23 fine steps, 33.0 coarse steps of delay in all), which is the least that one coarse step
per update allows. Of the 200 cycles of the lock-time row that leaves about 16 updates for the
host write to cross into uclk, the count, the check and the search.

While locked a fine end is an exchange (coarse plus or minus 1, fine minus or plus K), and at a
coarse end a range carry: coarse 4 of range r to coarse 1 of range r + 1 and back from coarse 0 to
coarse 3 of the range below, with fine corrected by RANGE_OVERLAP (1 fine step). The reworked
stage bench gives (r+1, 0, 0) less (r, 4, 0) at the first boundary as -2.1, -5.4 and -2.8 ps at
slow, tt and fast, but the seven range units of a stage differ by up to 10 ps (71.6 to 81.5 ps at
tt), so the overlap differs from boundary to boundary. Over every boundary of the stage bench's
figures, 1 fine step gives the smallest worst landing error at the three corners: 44, 50 and 40 ps
of line delay at tt, slow and fast, against 64, 80 and 47 ps for the 4 fine steps used before. That
is still outside the detector's window, so maintain must walk back quickly after a carry.

Two rules bring it back before lock can drop (4 updates outside the window). A range carry leaves
a step of four fine steps, halved only where a fresh sample turns the walk round. And outside the
window at a step of one, a sample that asks for the way the last move went is acted on at once,
without waiting for a sample of the new code: the code it tells about lay further out, so the walk
goes at most one step past the window's edge, and the window is several steps wide. A walk with a
larger step still waits for fresh samples, since a stale sample from before a turn would send it
past the target (the logic bench's case of a count two taps long at slow and 410 MHz did that and
recounted until the watchdog). The logic bench's wander across a range boundary now holds lock at
every update at tt, slow and fast, and the worst relock after standby fell from 53 to 45 cycles at
tt in the model.

Standby, monitor and watchdog
-----------------------------

Setting CTRL.standby raises a request to the sequencer, which goes to HOLD with its codes held
and lock low and then acknowledges. rx_en and pd_en fall only when the request and the
acknowledge are both seen in pclk. Clearing the bit raises them at the next pclk edge, since uclk
cannot run before. A release stays pending until the sequencer has dropped its acknowledge, so a
quick set, clear and set again never meets a stale acknowledge. On exit the sequencer measures,
checks the kept codes, and maintains or goes to range and track.

The monitor counts the steps of a 12-bit Gray counter on uclk over a window of 512 pclk cycles
(5.12 µs at 100 MHz). The window slides: every 64 pclk cycles the monitor compares the counter
with its sample of 512 cycles before, one of eight that it keeps. A count below the low threshold
or above the high one, or a counter that stands still for 16 pclk cycles, raises err and clears
lock. The monitor is held cleared while enable is low, while standby is requested and while rx_en
is low, and after a release it waits 8 pclk cycles for the receiver and divider and then fills a
whole window before it compares. The sequencer sees the monitor's error through a synchroniser and
goes to ERROR.

A reference f gives a count of f / 4 × 512 / f_pclk, 1.28 a MHz at 100 MHz, and because a sample
of the Gray counter can be one step behind, a window reads within one count of it. One count is
then 0.29 % at 266 MHz. The thresholds and the count have 10 bits. MON_LOW, MON_HIGH and MONITOR
hold the upper 8, so they keep their earlier unit (uclk cycles per 128 pclk cycles), and
MON_FRACTION holds the two bits below each. The reset thresholds are 339 (MON_LOW 84, fraction 3)
and 686 (MON_HIGH 171, fraction 2), and a count below 339 or above 686 is flagged:

.. list-table:: Monitor counts at 100 MHz pclk
   :header-rows: 1

   * - reference (MHz)
     - count
     - read
     - flagged
   * - 263.34, 1 % below the band
     - 337.1
     - 337 or 338
     - always
   * - 266
     - 340.5
     - 340 or 341
     - never
   * - 533
     - 682.2
     - 682 or 683
     - never
   * - 538.33, 1 % above the band
     - 689.1
     - 689 or 690
     - always

Between 264.1 and 264.8 MHz and between 535.9 and 536.7 MHz a reference may or may not be
flagged. For another pclk the counts scale with its period, and each threshold must lie between
the band edge's count and the count 1 % outside, one count clear of both. Below about 68 MHz the
count 1 % above the band no longer fits in 10 bits. The thresholds should be written while enable
is low, because a window that closes between two of the writes compares against a mix of old and
new bits, and an err from it holds until enable is cleared.

The first window closes 520 pclk cycles after reset or standby exit (5.2 µs at 100 MHz), and a
reference that leaves the band is flagged at most a window and a slice after it left, once the
first window wholly after the change closes. With windows end to end that took up to two windows.

The watchdog counts updates while lock is low outside RESET, HOLD and ERROR, and raises err after
64. A loss of lock starts it from zero, a fall-back before lock does not, so a loop that cycles
between measure, range and track without locking ends in err.

Besides the recount every 64 updates, maintain recounts at once when 4 samples in a row fall
outside the window, which while locked is the loss of lock. A reference that jumps far enough
leaves the line between 1.5 and 2 periods, where the detector reads early, and the walk would
otherwise climb to two periods and lock there before the timer ran out (533 to 1000 MHz at slow
reaches 2 T in about 28 updates). The count then fails its check or is err.

A reference just outside the band can lock at one period before the first monitor window after
reset or standby exit closes, or for a window and a slice after it jumps out of the band while
locked; err then rises and lock falls. Far outside the band the TDC table end or the track ends
raise err before any lock (1000, 160 and 100 MHz at tt in the logic bench's controller cases and
the model bench's range cases).

The model bench at tt (``signoff sim signoff/walphase.toml model --corner tt`` on commit 94f4217,
the model fitted to the schematic's block decks) ends every one of its 17 out-of-band cases with
err high and lock low, with no lock at other than one period. The logic bench on the same commit
(``signoff sim signoff/walphase.toml logic``) holds lock with err low at both band edges over four
windows at each corner, and flags 263.34 and 538.33 MHz from reset.

.. list-table:: Monitor cases on commit 94f4217
   :header-rows: 1

   * - case
     - bench
     - result
   * - 263.34 and 538.33 MHz from reset
     - model, tt
     - err 1.03 windows after the reset release
   * - 400 to 263.34 and 400 to 538.33 MHz while locked
     - model, tt
     - err 1.11 windows after the jump
   * - 400 to 250 and 400 to 560 MHz while locked
     - model, tt
     - err 0.98 windows after the jump
   * - reference stopped after lock at 266 and 533 MHz
     - model, tt
     - err 0.05 windows after the stop
   * - 266 and 533 MHz, four windows after lock
     - logic, each corner
     - err low, lock held, counts 341 and 682
   * - 263.34 and 538.33 MHz from reset
     - logic, tt
     - err high and lock low after three windows

The model bench times err to a 64th of a window.

Harmonic check
~~~~~~~~~~~~~~

A reference that jumps to twice its frequency while locked leaves the line at exactly two periods,
where the detector sits in its window, and before the harmonic check lock stayed high there until
the next timed recount (53 to 55 updates in the model at every corner). The detector therefore
samples two taps on t0's rise. Its own clock buffer on t0 (``rc``) clocks two kit flops, whose D
inputs are the copies of the detector's input buffer that already sit on t3 and t5, so no tap
gains a load. A second rank on the detector's mid-cycle clock (``ck2``) moves the flags half a
period away from uclk, as ``win`` is. With the line at m periods, tap k sampled at t0's rise shows
t0 as it was k·m/8 periods earlier, high in the first half of a period, which gives these levels:

.. list-table::
   :header-rows: 1

   * - line in periods
     - tap 3 at t0's rise
     - tap 5 at t0's rise
     - flag
   * - below 0.8
     - low
     - low
     - ``line_short``
   * - 0.8 to 4/3
     - low
     - high
     - none
   * - 4/3 to 1.6
     - high
     - high
     - ``line_long``
   * - 1.6 to 8/3
     - high
     - low
     - both

At one period each sample lies an eighth of a period from the nearest edge of its tap (234 ps at
533 MHz), and at one and a half periods tap 3 lies a sixteenth of a period inside its high time.
Within the band a reference can only jump by up to a factor of two, so the line never reaches the
next pass band at 8/3 periods. The flops' reset is ``en``, so both flags are low in standby; tap 5
enters its flop through an inverter, so that a cleared flop reads as no news.

On transistors the loop bench's hold run at 533 MHz, at the lock code, checks the flags and times
the flops' inputs against their clock (CI runs on commits 7fb5416 and 548ac80, the same figures). No flag rose after the first
update at any corner, and the nearest edge of a flop's input lay 193, 122 and 148 ps from the
clock edge at tt, slow and fast, against T/8 = 234 ps. At slow and fast the nearest edge is tap 3's
fall before the clock: its four inverters outrun the loaded clock buffer there by about 112 and
86 ps, which widens the one-and-a-half-period case (tap 3 high with T/16 + 112 ps to spare) and
narrows the one-period case. Three inverters would balance the two better; that has not been run.
The hold run covers the 533 MHz lock code only. At lower frequencies the eighth of a period grows
(470 ps at 266 MHz) while the buffer delays stay, so the margins grow with the period, but no
transistor run covers those codes.

In maintain a flag drops lock in the same update and recounts, like a loss of lock. The flags
count only from the second update in maintain: after a release, and after the transistor runs'
locked start, the line refills and its first samples read short. The model bench's jump cases lock
at one frequency, jump to twice, one and a half and half of it and back, each at four instants of
the update cycle (36 cases a corner), and count every update after the first one following a jump
at which lock is high with the line at other than one period. That count is 0 at every corner;
without the check the same cases gave 55 to 59 updates at two periods and 2 at one and a half, at
tt on the logic bench's figures.

Transistor-loop wrapper
-----------------------

``benches/ctrl_cosim.sv`` wraps ``walphase_ctrl`` for ngspice's d_cosim with Icarus and is built
by make to ``build/rtl/ctrl_cosim.vvp``. Its ports, in order, are the inputs uclk, rst_n, early,
late, win and tdc_q[0:21], and the outputs tdc_arm, range_t[0:6], coarse_t[0:3], fine_b[0:4],
load, line_run, line_hold, out_en, strobe_sel[0:7], rx_en, pd_en, lock, err, range[0:2],
coarse[0:2], fine[0:4] and state[0:2]. Bit 0
of each vector is listed first. pclk is held low, so the register block stays in its reset.

With no plusarg it starts from rst_n. ``+preset +range=R +coarse=C +fine=F`` writes the codes and
CTRL.preset into the register block at 2 ps, so the sequencer measures and checks them before it
tracks. ``+locked +range=R +coarse=C +fine=F`` starts the sequencer in maintain, locked, with
those codes, the in-window run full and the recount due at the first update; rst_n is not used
then. ``make rtl`` builds the wrapper alone, and ``tests/test_rtl.py`` checks that it builds without
a warning. The logic bench runs all three starts around the model's plant at tt, 533 MHz, through
a thin top (``tests/logic/cosim_wrapper_top.sv``) that turns each vector to bit 0 on the right,
as the plant takes them.

Results
-------

The controller runs in Icarus 13 through cocotb around the model's plant (``walphase/plant.py``
and ``walphase/harness.py``), the plant that the model bench uses too. The logic bench
(``signoff sim signoff/walphase.toml logic``, which runs ``python3 tests/logic/run.py``) takes
the block figures of each corner typed in from the stage, TDC, detector and divider benches
(``tests/cases/logic/corners.json``, schematic with estimated wire loads). Its cases are in three
modules, run side by side, three simulators at most:

.. list-table:: Logic bench
   :header-rows: 1

   * - module
     - cases
   * - ``tests/logic/logic_cases.py``
     - reset, lock across the band at each corner, presets at the longest code and at two
       periods, standby with drift and with a frequency change, a stopped reference, a jump to
       twice the frequency, a wander across a range boundary, references out of band, a dead fine
       stage and a range gap at frequencies that no code reaches, override, strobe select
   * - ``tests/logic/controller_cases.py``
     - presets six fine steps off lock and near a fine end, override one coarse step off lock,
       register readback, counts moved by the TDC's capture offset (two and six taps short, two
       taps long at each corner), drift through the fine ends and across range boundaries while
       locked, the reference doubling while locked at each corner, the standby handshake and a
       frequency change across standby at each corner, the monitor through standby, a stopped
       reference flagged within one monitor window, a dead fine stage at 400 MHz and a gap of
       60 ps a stage above range 1, enable cleared after err, the band every 3 MHz with 19 and
       23 fine steps a coarse step at K = 21, and the largest shortening of the line in one update
   * - ``tests/logic/wrapper_cases.py``
     - the transistor-loop wrapper's reset, preset and locked starts

The plant's faults and variants (a dead fine stage, a gap above a range, a scaled fine step) are
options of the line fit, and a shifted TDC capture offset is an option of the loop. The largest
shortening is taken from the codes of every update of ``controller_cases.py`` on a sound line, at
the corner's own temperature, against the line's largest coarse step.

On commit d0c88a9 the logic bench gave failures = 0, listed_misses = 4, cases = 59,
calibration_fail_cases = 6, unknown_outputs = 0 and reset_output_bits = 38, in 13 s of wall time
and 27 s of CPU. Some of its figures:

.. list-table:: Logic bench, model's plant with typed-in schematic figures, commit d0c88a9
   :header-rows: 1

   * - case
     - result
   * - the band every 3 MHz, 19 and 23 fine steps a coarse step, K = 21, each corner
     - 540 of 540 lock at one period; slowest 106 reference cycles (slow, 23 steps)
   * - count two taps long, every 20 MHz from 270 to 530 MHz, each corner
     - 42 of 42 lock, every one after a step down
   * - standby with ±10 °C at 400 MHz, each corner
     - 6 of 6 with the handshake right; relock in 13 to 16 reference cycles from the release that
       the sequencer sees, 20 to 23 from rx_en
   * - reference doubled while locked, each corner
     - lock falls 55 to 57 updates after the change; relock in 58 to 102 reference cycles
   * - 266 to 533 MHz across standby, each corner
     - kept codes rejected every time; lock in 79 to 125 reference cycles
   * - wrapper starts at tt, 533 MHz
     - reset: lock in 69 reference cycles; preset (1,0,20): checked, lock in 57; locked at
       (1,0,26): lock held, recount made

Four cases are listed misses, each printed with its cause:

- Wander across a range boundary while locked at tt (``logic_cases.py``): the range units differ
  by up to 10 ps a stage, so a carry lands up to 44 ps of line off, and lock is low for 4 of 48
  updates.
- Drift across range boundaries while locked at fast, 300 MHz: the borrow from range 5 into range
  4 lands 36 ps of line long, and lock is low for 5 updates (worst error 38.1 ps).
- Dead fine stage at tt, 400 MHz: without fine steps the line at (2,1,x) lies 5.3 ps from one
  period, inside the detector window, so lock at one period is right and the case's err cannot
  come. The logic bench's dead fine stage at 446.25 MHz, where no code is within 40 ps, raises
  err.
- Largest shortening in one update: a ramp step from (6,0,0) to (5,3,0) at fast shortens the line
  by 1.248 of its largest coarse step. A step from coarse 0 of a range to coarse 3 of the range
  below shortens it by that range unit less three coarse steps, which the stage bench's range
  units take to 1.18 (tt), 1.19 (slow) and 1.25 (fast) coarse steps at their worst boundary.

Relock from kept codes at every TDC count boundary is the model bench's relock cases: ±10 °C at
both ends and the middle of the TDC's capture offset, beside a grid every 6 MHz. They judge the
relock time and the period. The model bench's kept-code cases count the kept codes that fail
their check and go through range and track: each locks, disables the loop, drifts by ±10 °C and
presets the kept code, at both sides of every count boundary. None is rejected at tt, slow or
fast on the parameters fitted by ``signoff sim signoff/walphase.toml model`` on commit 5365c69.
The retired boundary bench, on its own plant at the plan's 0.15 %/°C, rejected 2 of 1,608.

``make synth`` (Yosys with ``read_slang``, sg13g2_stdcell typical library) gives 3410 cells, 5 s.
A timing run with OpenSTA on that netlist at the slow library (1.08 V, 125 °C), ideal clocks,
uclk at 7.5 ns and 2 ns of input delay on the detector and TDC pins, gave 1.05 ns of setup slack
on uclk (1.02 ns before the start codes and the ramp's hand-over). It was run by hand, unplaced
and without derate, and is no sign-off of the flow rows.

The model bench gives, with this controller (``signoff sim signoff/walphase.toml model --corner C``
on commit f1feea1, schematic with estimated wire loads):

.. list-table:: Model bench, controller rows
   :header-rows: 1

   * - figure
     - slow
     - tt
     - fast
     - limit
   * - wrong_period_locks
     - 0
     - 0
     - 0
     - 0
   * - lock_cases
     - 2893
     - 2927
     - 2884
     - ≥ 51
   * - lock_cycles
     - 189
     - 175
     - 150
     - ≤ 200
   * - relock_cycles
     - 23
     - 39
     - 23
     - ≤ 64
   * - range_error_misses of range_error_cases
     - 0 of 13
     - 0 of 13
     - 0 of 13
     - 0, ≥ 4
   * - wall time, block decks and RTL (s)
     - 269 + 34
     - 229 + 29
     - 233 + 23
     -
   * - CPU time, ngspice, Icarus and Python (s)
     - 1096
     - 909
     - 863
     -

The slowest locks are presets at the top of the line at 533 MHz. The runs shared the machine
with other simulations.

Design failures
---------------

**Preset codes lost in the synchronisers.** A preset start checked code 0 and tracked. The
sequencer left reset on the second uclk edge, before the code registers had passed the bus
synchroniser. The sequencer now leaves reset on the third edge, the uclk-side synchronisers leave
reset with rst_n, and the bus synchroniser passes a word when its two flops agree.

**Range carry the wrong way.** The first range carry took the overlap off fine, where coarse 4 of
range r is longer than coarse 0 of range r + 1 and the overlap must be added. Found by working the
carry through by hand before it ran.

**Lock lost at a range carry at slow.** Drifting through a range boundary while locked at
300 MHz, slow, the carry landed two fine steps off (18 ps at the line) on top of the dither, and
lock fell for 4 updates. After a range carry while locked the next step is now two fine steps.

**Late at range 0 on a short count.** With the step-down rule, a count six taps short at 266 MHz
gave range 0 whose bottom is below half a period, and the first late raised err. A late at the
bottom of range 0 is err only for counts below 4 now.

**Slow relock after a carry in a run.** At slow, 292 MHz, a run from (1,4,25) carried into range 2
with the overlap off by about three fine steps, the turn landed 39 ps late, and the walk at one
step per two updates took 76 cycles. Letting the step double while the detector keeps its
direction overshot and made 84 of 1608 first locks fail, so it was dropped. The turn now goes
back to the code judged inside the window where there is one, which took the worst boundary
relock at slow from 60 to 52 cycles.

**Fall-back after a run's turn.** In the standby sweep at every MHz, 14 relocks at tt and slow took
124 to 148 cycles. The run had used its one carry, the turn jumped back across that carry, and
the next step toward lock needed a carry again, so the walk fell back to measure, range and
track. A turn allows one carry again.

**Standby relock counted from rx_en.** With the count and check ahead of the walk, relock after
standby was 60 cycles from the sequencer's release but 68 from rx_en at slow, since uclk must
start and the request must pass its synchroniser first. The walk now starts at the release while
the count runs, which took the slowest standby relock to 52 cycles from rx_en.

**Check in the timing path.** The first kept-code check multiplied the code and the window by K
inside the sequencer's path: -0.38 ns at the slow library. The position is now registered from a
table of 1024 / K, which left 1.27 ns.

**Testbench drift too fast.** The range-carry case first drifted the line by 0.02 % a reference
cycle, faster than one fine step per two updates can follow at fast. Thermal drift is orders of
magnitude slower, so the case drifts by 0.005 % a cycle.

**Capture offset only bounded.** The old bench took the offset from the last captured tap, which
bounds it within a tap. The probe flops now give it to 9 to 16 ps. The first probe placement
missed by 25 ps, half the source edge, and a plain capacitor in place of the next unit on the
probe's replica tap moved the offset by 11 ps at slow, so the replica keeps a real unit. The last
chain tap, which drives no further unit, departed 9 ps from the fitted line at fast, and is left
out of the fit.

**Lock from the top of the line over 200 cycles.** In the model bench, presets at the top of the
line at 533 MHz locked in 238 (tt), 224 (slow) and 217 (fast) reference cycles. The ramp's coarse
part already moved one coarse step per update; only its fine part moved half a step, which cost
one update. The rest went after the ramp: it ran down through the one-period crossing to the
bottom of the range, and track then climbed up to 1.66 u back to it. At slow the ramp alone is
34 updates of the 50 that 200 cycles allow, and that is the least one coarse step per update
permits. We now take start codes with a coarse part from the count, let the ramp move K - K/4
fine steps, take the first ramp step in the update of a failed check, hand the ramp over to track
(or maintain) when a code close above the start reads early (or inside the window), end track on
a code judged inside the window, and step by one inside the window. Lock from the top of the line
now takes 189 (slow), 175 (tt) and 150 (fast) cycles.

**Two-period lock at 1000 MHz, slow.** From reset, and after a jump from 533 MHz while locked,
lock rose at two periods before the monitor's first window closed. The count is 2, and range 0
starts at 1.55 T, where the detector reads early, so track climbed to 2 T. While locked the line
went to 1.88 T, read early, and the walk was climbing to 2 T before the 64-update recount. Counts
below 3 are now err, and maintain recounts at once after 4 samples in a row outside the window,
so the jump now ends in err (table end) two updates after the loss of lock.

**Lock lost after a mismatched exchange.** In the sweep with the line at 26 fine steps per coarse
step and K = 23 at slow, 2 of 90 locks were lost at once. The walk made a one-step exchange from
inside the window, the exchange landed 3 fine steps (26 ps) off, and lock rose on the samples of
the code before. Holding the code at a fine end inside the window instead made the locked drift
cases leave the window at the next exchange, so it was dropped. A carry before lock now holds the
in-window count back, so lock waits for the first sample of the new code.

**Timing through the new steps.** The first netlist with the start codes had 0.37 ns of setup slack
at the slow library, through K to the ramp's fine step and through the count's decode to the
ramp's target. K and the steps taken from it are now registered, and so is the start code next to
the count, which gave 1.05 ns.

**Slow relock not reproduced.** The relock figures of an earlier trial of the model (100 cycles at
slow, three cases after -10 °C) did not come back on this worktree's stage and model: the model
bench gave 23 cycles at slow before and after the changes above, with no case over 64. With the
line's drift forced to 0.15 %/°C in every part, ten times the fitted figure at slow, the worst
relock was 44 (slow), 49 (tt) and 47 (fast) cycles.

Design review cases
-------------------

.. list-table::
   :header-rows: 1

   * - id
     - fix as built
     - covered by
   * - V1
     - decode from the TDC bench's transfer and the stage bench's t0 and u, start codes 0.225 u
       below one period at every count and corner, step-down on a late at the first sample of
       the start, counts below 3 err
     - ``tests/test_decode.py``; the model bench's lock cases at every count boundary; logic bench
       cases of lock across the band and of counts two taps long at each corner
   * - V2
     - one carry allowed after a passed check
     - logic bench case of an exchange after a passed check; the model bench's relock cases
   * - V3
     - early, late and win into flops with no logic in front; two updates of latency
     - ``test_detector_inputs_registered`` on the synthesised netlist
   * - V5
     - ramp of at most one coarse step, or K - K/4 fine steps, per update
     - logic bench case of the largest shortening in one update, a listed miss (1.248 coarse
       steps at fast, from a range unit longer than three coarse steps)
   * - S1
     - range carry and borrow while locked
     - logic bench wander cases at tt (a listed miss) and slow, and drift across range
       boundaries at fast (a listed miss)
   * - S5
     - windows that hold every drifted code, a run of 4 fine steps to the first turn that starts
       at a release while the count runs
     - the model bench's relock cases at every count boundary, which do not count kept codes
       rejected; logic bench standby cases
   * - R3
     - every standby exit, override release and preset checked against a fresh count
     - logic bench cases of a preset at two periods, a frequency change across standby at each
       corner and an override one coarse step off lock
   * - R4
     - register block, standby and monitor on pclk; lock and err gated from pclk
     - logic bench cases of the standby handshake, a stopped reference and the monitor through
       standby
   * - R5, M2
     - monitor over the last 512 pclk cycles every 64, with 10-bit thresholds at 339 and 686
     - logic bench cases of a stopped reference, register readback, band edges at each corner and
       1 % outside each edge; model bench range cases 1 % outside each edge
   * - R9
     - watchdog of 64 updates
     - logic bench cases of a dead fine stage and of range gaps (at 400 MHz the dead fine stage
       is a listed miss, since a coarse code lies inside the window there)
   * - S4
     - rx_en and pd_en fall only on the acknowledge, rise only on the bit
     - logic bench cases of the standby handshake, at each corner and ±10 °C
   * - S6
     - monitor held in standby, reset and disable, full window after release
     - logic bench case of the monitor through standby
