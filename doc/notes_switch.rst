Code moves on a running line
============================

Every stage takes its range, coarse and fine code through pulsed latches clocked by its own tap,
so a stage changes its code only after its rising edge has left it. The switch bench checks what
that buys on the whole top level (``spice/walphase.spice``, every block as transistors) at
533 MHz: no runt on any output while the codes make the controller's largest moves and the strobe
select changes (row ``glitch_free``), and no edge moved by a seamless exchange (row
``dither_exchange``).

The bench is ``python3 -m walphase.switch``, bench ``switch`` in ``benches/design.toml``, which
runs outside CI (``signoff sim benches/design.toml switch --corner C``). It runs
the stage bench at the corner, places the 533 MHz lock code with ``loop.lock_code``, and then runs
two decks side by side, the glitch run and the exchange run.

The deck
--------

The reference comes from a 50 Ω source with 100 ps edges into the pad, as in the loop deck, and
every phase, clock and strobe pin carries 50 fF. The controller is replaced by a code player
(``benches/switch_codes.sv``, Icarus through ``d_cosim``). It puts out one code per update edge
from a list, so the code lines change together at the rising edge of ``uclk``, 50 ps after it,
with 30 ps edges into the kit buffers of the top level, just as the controller's flops drive
them. ``rx_en`` and ``pd_en`` are high and ``arm`` is low. The host reset is let go a cycle and a
half before the reference edge at which a run wants its first update, because ``div4`` raises
``uclk`` on the second ``ck`` edge after the release. The bench checks that ``uclk`` rose just
after the planned reference edges and fails otherwise.

The strobe select comes from the host's clock domain, so the bench may choose its instant. The
player changes it a quarter period after a given rising edge of ``ph2``, that is, in the middle of
p2's high time. Every latch of the line and both multiplexers' enable latches start at the run's
first code and select with ``.ic``.

At 533 MHz the line holds one period, so an edge is always inside the line when a move lands. Which
stage sees the new code with which edge is decided by the stage latches, and the bench leaves it
to them.

The moves
---------

``rtl/ctrl.sv`` changes the codes at most once per update, and with K = 21 after reset its
largest moves are:

* the exchange at a fine end, coarse +1 with fine −K, and coarse −1 with fine +K;
* the ramp down, one coarse step per update with fine kept (or 16 fine steps within a coarse
  step, which is the smaller step at every corner);
* the carry into the range code at coarse 4 (range +1, coarse 1, fine corrected by the range
  overlap), and its way back, the ramp that goes at once to a target less than a coarse step
  below (range −1, coarse 4);
* the climb of 10 fine steps, the largest lengthening step, which is a range step up where
  coarse is at 4.

A ramp up to a target goes at once whatever its size, but the controller only makes it in
acquisition, from below the start code of the count. We leave it out, because clock and strobe
are built from rising edges, so their high time is four stage delays. A line one range unit off
one period therefore has a low time of T/2 − 4u (641 ps at tt) in every cycle. That is a matter of
the code, not of a glitch.

The glitch run starts at the code nearest the lock code from which a climb carries into the next
range, if that lies within a coarse step of it, and at the lock code otherwise. Updates come at
reference edges 4, 8 and 12, and the select changes at edges 2, 6 and 10.

.. list-table:: Glitch run
   :header-rows: 1

   * - reference edge
     - move
   * - 2
     - select p2 to p3 while p2 is high
   * - 4
     - climb of 10 fine steps (into the next range where the start is at coarse 4)
   * - 6
     - select p3 back to p2
   * - 8
     - ramp back to the start (range −1 and coarse 1 to 4 after a range carry)
   * - 10
     - select p2 to p6 while p2 is high
   * - 12
     - ramp one coarse step down

The exchange run starts at the code nearest the lock code at which fine has K steps to give, and
exchanges at reference edge 3 and back at edge 7. It makes no other move.

Figures
-------

Both runs leave out the outputs of the first two reference edges, because the line starts from
its DC point, where the open sources of the fine loads sit near vdd.

``min_pulse_ps`` is the narrowest whole pulse, high or low, on ph1 to ph8, clock and strobe, over
both runs from reference edge 2 to the end. Edges are the crossings of vdd/2 with a band of 2 % of
the swing, so a runt that only just crosses half supply still counts as a pulse. The bench prints
the narrowest pulse of every output in each run, and names on its log the output, the level and
the last move before the narrowest one.

``exchange_pp_ps`` is the largest of four peak-to-peak spreads over the exchange run from
reference edge 2 on: the delay of each rising edge of clock and of strobe from the last rising edge
at the pad before it, and the same for falling edges from the pad's falling edges. Whole periods
are taken off, so the spread is that of the delay, which the exchange should leave alone.

``walphase/measure.py`` holds ``pulses``, ``narrowest_pulse``, ``edge_delays`` and
``peak_to_peak``, with known-answer tests in ``tests/test_measure.py``. ``tests/test_switch.py``
checks the moves against the controller's arithmetic and the lists that the player reads.

Results
-------

Every figure below is from ``signoff sim benches/design.toml switch --corner C`` on commit
5c05d2d, with the range and fine code lines on ``sg13g2_buf_4``, schematics with estimated wire
loads, one corner at a time on a machine that other simulations shared. K is 21, so the climb is
10 fine steps and the exchange moves fine by 21.

.. list-table:: Codes of each run, (range, coarse, fine)
   :header-rows: 1

   * - corner
     - glitch run
     - exchange run
   * - tt
     - (0, 4, 22), climb to (1, 1, 12), ramp back to (0, 4, 22), then to (0, 3, 22)
     - (1, 0, 22), (1, 1, 1), (1, 0, 22)
   * - slow
     - (0, 1, 12), climb to (0, 1, 22), ramp back to (0, 1, 12), then to (0, 0, 12)
     - (0, 0, 31), (0, 1, 10), (0, 0, 31)
   * - fast
     - (1, 4, 26), climb to (2, 1, 16), ramp back to (1, 4, 26), then to (1, 3, 26)
     - (2, 0, 26), (2, 1, 5), (2, 0, 26)

At slow, 533 MHz locks at coarse 1 of range 0, three coarse steps below the nearest range carry.
The loop never steps its range there at this frequency, and the glitch run moves coarse and fine
only.

.. list-table::
   :header-rows: 1

   * - corner
     - ``min_pulse_ps`` (≥ 650)
     - narrowest pulse
     - ``exchange_pp_ps`` (≤ 40)
     - CPU, bench total
   * - tt
     - 794.8
     - ph7 high, glitch run, after the ramp one coarse step down
     - 11.4 (clock falling edges)
     - 2,082 s
   * - slow
     - 705.9
     - ph8 low, exchange run, after the exchange
     - 30.0 (clock rising edges)
     - 2,114 s
   * - fast
     - 791.7
     - strobe low, glitch run, after the climb into range 2
     - 10.7 (clock rising edges)
     - 2,991 s

Both rows are met at every corner. At tt the narrowest pulse follows the ramp one coarse step down,
which takes about 8 × 19.7 ps from one high pulse (design review V5). At slow it is a low pulse at
ph8 just after the exchange, and at fast a low pulse of the strobe after the climb. Over both runs
the clock's narrowest pulse was 814 ps and the strobe's 792 ps. The exchange spread at slow comes
from one clock edge, the first after the exchange, which arrives 24 ps early (1,099 ps from the pad
against 1,124 to 1,129 ps before and after). We have not traced the cause. An edge that meets the
first stages at the old code and the later ones at the new sees, in each of the later stages, the
difference between the coarse step and the 21 fine steps that stand in for it, which the stage
bench's slow figures put between 0.3 and 2.8 ps (a 25.9 ps coarse step against fine steps of 1.1 to
1.22 ps). The rows stay in ``signoff/pending`` only because the bench runs outside CI: at 2,100 to
3,000 CPU seconds a corner, its three corners would add about 7,200 CPU seconds to a CI run that
must fit 45 minutes on 8 cores.

Earlier runs of the bench as first built, before the code-line drivers were fixed (``signoff sim
signoff/walphase.toml switch --corner C`` with K = 24, schematics, on a shared machine), missed
both rows:

.. list-table::
   :header-rows: 1

   * - corner
     - ``min_pulse_ps`` (≥ 650)
     - narrowest pulse
     - ``exchange_pp_ps`` (≤ 40)
   * - tt
     - 482.6
     - ph7 high, glitch run, after the climb into range 1
     - 181.4
   * - slow
     - 623.7
     - ph8 high, exchange run, after the exchange back
     - 63.4
   * - fast
     - not measured (the run was stopped from outside)
     - exchange run alone: 819.1 ps, ph8 high, after the exchange back
     - 138.4

The cause was one fault of the stage's code lines, below.

The bench needs 35 to 50 CPU minutes a corner. Each run spends about 130 s on its DC point and
30 to 40 s per nanosecond of transient, and the stage bench takes 4 to 5 minutes of it to place
the lock code. The runs themselves are sized by the controller, which moves once an update, four
reference cycles.

Failures found
--------------

**Rising code bits not written into the stage latches.** At tt the climb from (0, 4, 23) to
(1, 1, 15) landed as (0, 1, 7): every stage took the bits that fell (coarse 4 to 1, fine bit 4) and
none took those that rose (range bit 0, fine bit 3). The falling edge of that cycle saw a stage
three coarse steps short, so one high pulse lost about 65 ps a stage, 455 ps at ph7. In the
exchange run the exchange to (1, 1, 2) landed whole, but the way back left fine bits 3 and 4 low in
every stage, so the line ended 175 ps short. At fast the same way back, (2, 1, 7) to (2, 0, 31),
left fine bits 3 and 4 low as well (stage delay 218.3 ps against 235.5 ps before the exchange). At
slow some rising bits came through a cycle late and some not at all (fine bit 2 on the ramp back).

We ran the bare line once by hand, outside the bench and not kept: the eight stages at tt with
their code lines through the same kit buffers, the same exchange and back. The fine line rises to
1.04 to 1.17 V, but during each stage's 123 ps load pulse the latch node ``sb`` only reaches
0.72 V and then falls back under the keeper. A zero is written through the latch's NMOS pass
device at once. The coarse lines, which enter through ``sg13g2_buf_2``, were written both ways.
The stage bench drives its code lines from ideal sources, so it never saw this.

The range and fine lines now leave the top level's kit buffers through ``sg13g2_buf_4``, as the
coarse lines' ``sg13g2_buf_2`` already wrote both ways, and the reruns above meet both rows.
The latch itself is unchanged, and the stage bench still drives its code lines from ideal sources,
so the latch's own write margin against a weaker line has not been measured.

**Static step of the exchange.** Apart from the fault above, the exchange at tt moved the clock's
and the strobe's edges by about 22 ps (stage delays 236.6 to 233.9 ps). The 24 fine steps from 26
to 2 are 22 ps of a stage against a 19.6 ps coarse step. This fits inside the row by itself.

**Bench traps.** ngspice reads a word after ``=`` in ``sim_args`` as a parameter, so the player
takes a run number and builds its file names itself. Icarus has no automatic variables in a fork,
so the delayed select change is its own process.
