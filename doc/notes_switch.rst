Code moves on a running line
============================

Every stage takes its range, coarse and fine code through pulsed latches. The pulse follows the
stage's own rising edge, and fires only while the load enable ``ld`` is high. The controller
toggles ``load`` at every update that moves the code, and ``load_window`` opens ``ld`` on the next
reference edge for two reference cycles. So a stage should change its code only after its edge has
left it, and only once the code lines have settled. The switch bench checks what that buys on the
top level at 533 MHz: no runt on any output while the codes make the controller's largest moves and
the strobe select changes (row ``glitch_free``), and no edge moved by a seamless exchange or a range
carry, whatever the instant of the move within the period (row ``dither_exchange``, design review
M3).

The bench is ``python3 -m walphase.switch``, bench ``switch`` of ``signoff/walphase.toml``, so it
runs in CI at tt, slow and fast. While designing, run it one corner at a time with ``signoff sim
signoff/walphase.toml switch --corner C --out DIR``. It runs its decks side by side, one ngspice
thread each, at the same priority as the other benches, since it starts once the model benches
free their places in the sign-off run and sets the end of CI. ``WALPHASE_SWITCH_JOBS=2``
runs at most two at once.

The deck
--------

Each deck is the top level cut down to what the outputs see, as the line bench builds it.
``switch_top()`` reads the ``walphase`` subcircuit from the netlist that signoff hands over and
leaves out the TDC, the detector and the buffer of ``arm``. What they put on shared nets stays as a
copy: the TDC's reference buffer on ``ck`` and the detector's two ``sg13g2_buf_1`` on t0 and on t8.
The receiver, driver, line, replica tap, divider, load window, both multiplexers with their output
buffers, the eight phase buffers, every code and control buffer and every wire estimate on a kept
net are the top level's own, so a change to a cell or to ``walphase.spice`` reaches the bench
without an edit. ``tests/test_switch.py`` checks that every tap from t0 to t8 carries the same
gates.

The controller's outputs (range, coarse and fine lines, ``load``, strobe select, ``rx_en``,
``pd_en``, ``rst_n``) are PWL sources with 30 ps edges through 100 Ω into the top level's kit
buffers, as the controller's flops would drive them. A code move changes its lines and toggles
``load`` at the same instant. The reference comes from a 50 Ω source with 100 ps edges, and every
phase, clock and strobe pin carries 50 fF.

Every stage latch starts at the deck's first code and both multiplexers' enable latches at their
selects, with ``.ic``. ``select_states()`` reads the multiplexer's latch nodes (``hold0`` to
``hold7``) from its own subcircuit and fails if they are not there, so a redesigned multiplexer
shows up at once. The receiver's enable latch starts on, since it passes the enable only on the
pad's edges and would otherwise let the first reference edge by. The host reset is let go half a
nanosecond before the first reference edge, which clears the load window and the divider.

The deck is run with a 20 ps step limit. A deck of three updates at tt gave the clock's and
strobe's delay spreads within 2 ps and every narrowest pulse within 7 ps of the same deck at 10 ps,
on 45 % fewer time points. The line came out 18 ps longer in all. A limit of 30 or 40 ps saved no
time point, and ``trtol`` at 14 made the line 70 ps longer and the strobe's spread 10 ps wider.

The moves
---------

``rtl/ctrl.sv`` changes the codes at most once per update, four reference cycles. With K = 21
after reset its largest moves are the exchange at a fine end (coarse +1 with fine −K, and back), the
carry into the range code at coarse 4 (range +1, coarse 1, fine corrected by the range overlap),
the ramp down by one coarse step, and the climb of 10 fine steps. ``move()`` and ``ramp()`` of
the bench follow the RTL's functions, and the tests hold them to the controller's arithmetic.

The codes are taken near the lock code of the line bench's nominal run at the corner (its table
``START``), with the stage bench's range unit, coarse step and fine step from CI:

* The exchange starts at the code nearest the lock code at which fine has K steps to give.
* The range carry starts at the nearest code (r, 4, 31), from which one fine step up carries.
  It runs only where that lies within a coarse step of the lock code. At slow, 533 MHz locks at
  coarse 1 of range 0, three coarse steps below any range carry, so the loop never carries its
  range there at this frequency and no carry deck runs.
* The climb starts at the code nearest the lock code from which it carries into the next range,
  if that lies within a coarse step of it, and at the lock code otherwise. The ramp takes it back,
  and then one coarse step down.

.. list-table:: Codes of each deck, (range, coarse, fine)
   :header-rows: 1

   * - corner
     - glitch deck
     - exchange decks
     - carry decks
   * - tt
     - (0, 4, 22), climb to (1, 1, 12), back, then (0, 3, 22)
     - (1, 0, 21) to (1, 1, 0) and back
     - (0, 4, 31) to (1, 1, 12) and back
   * - slow
     - (0, 1, 12), climb to (0, 1, 22), back, then (0, 0, 12)
     - (0, 0, 31) to (0, 1, 10) and back
     - none
   * - fast
     - (1, 4, 28), climb to (2, 1, 18), back, then (1, 3, 28)
     - (2, 0, 28) to (2, 1, 7) and back
     - (1, 4, 31) to (2, 1, 12) and back

Instants are counted in periods from the start of a reference edge at the source. The first move
of every deck comes at reference edge 3, and the others follow at the controller's update rate.

.. list-table:: Decks
   :header-rows: 1

   * - deck
     - moves
     - reference edges
   * - glitch
     - climb, ramp back and ramp down at instants 0, 3/8 and 6/8; the strobe select from p2 to p3,
       back, and from p2 to p6, each two cycles after an update, in the middle of p2's high time
     - 3 to 17.8
   * - exchange
     - one code change at each of the instants 0 to 7/8, an update and an eighth of a period
       apart: the exchange at 0, 2/8, 4/8 and 6/8, its way back at 1/8, 3/8, 5/8 and 7/8
     - 3 to 35.9
   * - carry
     - the same for the range carry
     - 3 to 35.9

``load_window`` samples the toggle on ``ck``, so ``ld`` opens at the same point of the reference
cycle whatever the instant of the move. The instant sets only which reference edge opens it and
how long the code lines have settled by then, so one change at each instant covers the sweep, and
each way of the move meets four instants spread over the period. The first version of this bench
made the move and its way back at every instant (sixteen changes a kind, in two decks a kind); the
runs of that version are under Results. One change an instant halves the sweep's cycles, and one
deck a kind saves a second deck's first cycles, tail and DC point, for the time that CI can give the bench.

Figures
-------

The outputs of the first two reference edges are left out, because the line starts from its DC
point, where the open sources of the fine loads sit near vdd.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``min_pulse_ps``
     - narrowest whole pulse, high or low, at ph1 to ph8, clock and strobe, over every deck from
       the third reference edge on; edges are the crossings of vdd/2 with a band of 2 % of the swing
   * - ``exchange_pp_ps``
     - the largest peak-to-peak spread over the exchange and carry decks of the delay of clock and
       strobe from the reference, rising edges from rising and falling from falling, whole periods
       taken off
   * - ``exchange_moves_pp_ps``, ``carry_moves_pp_ps``
     - the same over the exchange decks and over the carry decks alone
   * - ``code_instants``, ``moves``
     - instants swept for each kind of move, and moves run (code moves and select changes)
   * - ``min_pulse_output``, ``min_pulse_high``, ``min_pulse_deck``, ``min_pulse_move``
     - where the narrowest pulse is: output 1 to 10 (ph1 to ph8, clock, strobe), its level, the
       deck (glitch, exchange1, carry1) and the last move before it; the log
       names them
   * - ``settled_to_ld_ps``
     - the least time from the last moving code line within 10 % of the supply of its new level,
       at the stages' latch inputs, to ``ld`` rising
   * - ``ld_to_next_move_ps``
     - the least time from ``ld`` falling to the first code line leaving its level for the next move
   * - ``lock_error_ps``
     - the worst error of the lock code that the decks' start codes imply (below)
   * - ``DECK_timepoints``, ``DECK_analysis_s``, ``cpu_s``
     - each deck's time points and ngspice analysis time, and the bench's CPU time

Each deck also gives its narrowest pulse, its four spreads and its largest step of line delay
from one code to the next. The log lists the moves and the line delay of each code state.

The bench fails when a deck fails or a move does not land:

* Every stage's sixteen latches are read (``meas``) just before the next code move and at the end
  of the deck, and must hold the move's code.
* ``ld`` must rise once after each code move and fall once.
* A select change must come while the old phase is high, and two periods later the strobe must
  follow the new phase with the multiplexer's delay of the old one, within T/16.
* The line delay at each deck's start code must lie within four line fine steps of what the
  tables give, from the lock code and the stage figures. Otherwise the lock code has moved and the
  tables must follow it.

``walphase/measure.py`` holds the pulse and delay measures, with known-answer tests in
``tests/test_measure.py``. ``tests/test_switch.py`` checks the moves against the controller's
arithmetic, the instant schedule, the deck's top level and selects, and holds the bench's own
measures (settling, leaving, load windows, state delays, latch reads, select checks, the narrowest
pulse over decks, the tables' check) to known answers, with inputs in ``tests/cases/switch/``.

Results
-------

Every figure below is from the schematics with estimated wire loads, from ``signoff sim
signoff/walphase.toml switch --corner C``, the three corners side by side on an otherwise idle
machine, on commit 87177c7 (one change an instant, one deck a kind). Both rows are met at every
corner.

.. list-table::
   :header-rows: 1

   * - corner
     - ``min_pulse_ps`` (≥ 650)
     - ``exchange_pp_ps`` (≤ 40)
     - exchange deck alone
     - carry deck alone
     - codes settled to ``ld`` rising, ``ld`` falling to the next move (ps)
     - ``cpu_s``
   * - tt
     - 785.0
     - 15.6
     - 3.7
     - 15.6
     - 540.8, 1,805.2
     - 2,080
   * - slow
     - 729.0
     - 5.0
     - 5.0
     - not run
     - 731.2, 1,611.8
     - 1,155
   * - fast
     - 846.7
     - 19.6
     - 10.7
     - 19.6
     - 406.9, 1,934.8
     - 2,269

The first version of the sweep, with the move and its way back at every instant in two decks a
kind, ran on commit 71931c4 (five decks side by side, on a machine that other simulations
shared), with the same codes. It also met both rows at every corner, and its figures are below;
its narrowest pulses and spreads agree with the present version's within 0.7 ps.

.. list-table::
   :header-rows: 1

   * - corner
     - ``min_pulse_ps`` (≥ 650)
     - narrowest pulse
     - ``exchange_pp_ps`` (≤ 40)
     - exchange decks alone
     - carry decks alone
   * - tt
     - 785.7
     - ph8 high, exchange1 deck
     - 15.7 (carry decks)
     - 3.9
     - 15.7
   * - slow
     - 729.1
     - ph8 low, exchange2 deck
     - 5.1
     - 5.1
     - not run
   * - fast
     - 846.6
     - ph8 low, carry1 deck
     - 20.2 (carry decks)
     - 12.2
     - 20.2

Every move landed: each stage held each code by the next move, at every instant. At slow the lock
code (0, 1, 9) lies three coarse steps below any range carry, so the loop never carries its range
at 533 MHz there and the bench runs no carry decks; ``code_instants`` is 8 and ``moves`` 38 at tt
and fast, 22 at slow.

.. list-table:: Load window, least over every move of every deck
   :header-rows: 1

   * - corner
     - code lines settled to ``ld`` rising (ps)
     - ``ld`` falling to the next code move (ps)
     - ``ld`` high (ps)
   * - tt
     - 499.2
     - 1,574.6
     - 3,678.2 to 3,726.9
   * - slow
     - 674.0
     - 1,385.7
     - 3,646.6 to 3,714.3
   * - fast
     - 381.1
     - 1,703.1
     - 3,701.6 to 3,735.2

The least settling margin comes where the toggle just makes a reference edge, so that ``ld`` opens
about one flop and one buffer delay later. Both margins are positive at every instant, so the code
lines never move while ``ld`` is high.

The first runs of this bench, before each stage took ``ld`` through its latch (tt and slow on
commit 15e9c5c, fast on commit 9bd8cef), missed both rows: narrowest pulse 562.6, 645.2 and
728.1 ps, spread 246.6, 93.2 and 239.3 ps at tt, slow and fast (the failure below).

Run time
~~~~~~~~

ngspice's time points and analysis time of each deck on commit 87177c7: at tt glitch 2,248 and
359 s, exchange 4,395 and 641 s, carry 4,465 and 640 s; at slow glitch 2,076 and 319 s, exchange
4,052 and 557 s; at fast glitch 2,791 and 482 s, exchange 5,532 and 861 s, carry 5,519 and 807 s.
The bench's CPU time was 2,080, 1,155 and 2,269 s at tt, slow and fast, against 4,017, 2,040 and
4,292 s for the first version of the sweep in the CI run of commit 5692468, where it shared the
machine with the rest of CI. The decks of a corner run side by side, and the whole CI run's time of
each corner is in the design notes.

Failures found
--------------

**Stages that open on ld's edge latch a mixed code.** Symptom: at tt every exchange shortened
one transit of the line by 58 ps and the next by 20 ps, at every instant of the move, so the clock's
rising edges spread by 63.8 ps. Every range carry shortened a transit by about 230 ps, and the climb
across the range boundary left a 562.6 ps high pulse at ph8. At slow the exchange to (0, 1, 10)
shortened one transit by 76 ps and the next by 21 ps. At fast the exchange shortened one transit
by 47 ps and the range carry one by up to 232 ps.

Cause: the stage's pulse is ``tap`` and ``ld``, so when ``ld`` rises every stage whose tap is high
fires at once, mid-way through its high time, rather than after its own rising edge. At 533 MHz
that is three or four stages. We probed a short exchange deck at tt by hand (two moves at instant
0, 20 ps step limit, run outside the bench). Stages 1, 6, 7 and 8 pulsed together when ``ld`` rose.
The four latches of ``c0`` had to be written to one at once, ``c0``'s line sagged from 1.2 to
1.0 V, and in those stages the latch took the falling fine bits but not the rising coarse bit. They
held (1, 0, 0), 21 fine steps short, and each ran 14 to 21 ps fast until its next pulse, after the
next edge, wrote the one. A one is the latch's weak write: the earlier bench found no rising bit
written at all while the range and fine lines were on ``sg13g2_buf_1``. Every instant of
the move gives the same result, because ``load_window`` samples the toggle on ``ck`` and ``ld``
always opens at the same point of the reference cycle.

Fix: each stage takes ``ld`` through an ``sg13g2_dlhq_1`` open only while its tap is low
(``spice/stage.spice``), so that its first pulse in a window follows its own rising edge and the
stages open one at a time, T/8 apart. On a copy of the netlist at tt the exchange deck then gave
a narrowest pulse of 793 ps and a spread of 25.9 ps, and the bench on the design with the latch
met both rows at every corner (Results). The latch's write margin for a one against a line driven
as in the top level is still not measured by the stage bench, whose code lines are ideal sources.

**Stale lock code at fast.** The first run at fast failed the bench's check of its tables: every
deck's start code gave a line 27 to 33 ps longer than the lock code (2, 1, 8) of the line bench's
nominal run implied, about five fine steps. The 20 ps step limit accounts for about 18 ps of it
at tt. The bench now keeps its own lock codes: those of ``line_code`` at tt and slow, and four
fine steps less at fast, (2, 0, 17) against ``line_code``'s (2, 1, 1) on commit 71931c4.

Earlier bench
-------------

The bench before this one played the codes at one instant from a Verilog player through
``d_cosim`` in two long decks of the whole top level, before the load enable existed. On commit
5c05d2d (``signoff sim benches/design.toml switch --corner C``, schematics) it met both rows: the
narrowest pulse was 794.8, 705.9 and 791.7 ps and the exchange spread 11.4, 30.0 and 10.7 ps at tt,
slow and fast, at 2,100 to 3,000 CPU seconds a corner. It drove no ``load``, so it no longer runs
on the present top level.
