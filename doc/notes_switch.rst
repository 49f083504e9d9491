Code moves on a running line
============================

Every stage takes its range, coarse and fine code through pulsed latches. The pulse follows the
stage's own rising edge, and fires only while the load enable ``ld`` is high. The controller
toggles ``load`` at every update that moves the code, and ``load_window`` opens ``ld`` on the next
reference edge for about a third of a period more than one reference cycle, so a stage whose edge
meets the opening takes its next edge. So a stage should change its code only after its edge has
left it, and only once the code lines have settled. A move that shortens the line by more than a
climb is made with the line stopped, and the phase outputs, clock and strobe stay closed until
lock (Output gate, below). The switch bench checks what that buys on the
top level at 533 MHz: no runt on any output while the codes make the controller's largest moves and
the strobe select changes (row ``glitch_free``), and no edge moved by a seamless exchange or a range
carry, whatever the instant of the move within the period (row ``dither_exchange``, design review
M3). Since design review N2 the row ``glitch_free`` also covers the controller's way to the lock
code from far codes, (1, 0, 0) and (0, 4, 0), with the outputs closed, and their opening at lock.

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

The controller's outputs (range, coarse and fine lines, ``load``, ``line_run``, ``line_hold``,
``out_en``, strobe select, ``rx_en``, ``pd_en``, ``rst_n``) are PWL sources with 30 ps edges through 100 Ω into the top level's kit
buffers, as the controller's flops would drive them. A code move changes its lines and toggles
``load`` at the same instant. The reference comes from a 50 Ω source with 100 ps edges, and every
phase, clock and strobe pin carries 50 fF.

Every stage latch starts at the deck's first code and both multiplexers' enable latches at their
selects, with ``.ic``. ``select_states()`` reads the multiplexer's latch nodes (``hold0`` to
``hold7``) from its own subcircuit and fails if they are not there, so a redesigned multiplexer
shows up at once. The line gate's latches start running (``line_run`` high, ``line_hold`` low), and
each output buffer's three enable latches start open, or closed in a ramp deck, whose ``out_en``
starts low. ``output_states()`` reads the latch names from ``obuf`` and fails if they are not
there. The dummy buffer on t0 has its enable tied high and starts open. The receiver's enable latch starts on, since it passes the enable only on the
pad's edges and would otherwise let the first reference edge by. The host reset is let go half a
nanosecond before the first reference edge, which clears the load window and the divider.

The deck is run with a 20 ps step limit. A deck of three updates at tt gave the clock's and
strobe's delay spreads within 2 ps and every narrowest pulse within 7 ps of the same deck at 10 ps,
on 45 % fewer time points. The line came out 18 ps longer in all. A limit of 30 or 40 ps saved no
time point, and ``trtol`` at 14 made the line 70 ps longer and the strobe's spread 10 ps wider.
In the present top level the limit sets the step almost everywhere (107 points a cycle in a ramp
deck at slow on commit 190a135). The ramp decks run at 40 ps, because for most of their cycles the
line is stopped or the outputs are closed, and what they measure is whole pulses, edge counts and
latch reads. Their start codes are far from lock, so the tables' check below leaves them out.

The operating point is found by gmin stepping, with source stepping as the fallback. On the top
level with the gated outputs source stepping gave up after 249 s at slow, where gmin stepping took
92 s (the glitch deck of the slow run on commit ecc1330, run by hand up to its operating point), and
until then every deck paid for both.

The moves
---------

``rtl/ctrl.sv`` changes the codes at most once per update, four reference cycles. With K = 21
after reset its largest moves on the running line are the exchange at a fine end (coarse +1 with
fine −K, and back), the carry into the range code at coarse 4 (range +1, coarse 1, fine corrected
by the range overlap), the climb of 10 fine steps, and the turn back to half a climb below the code
judged, 15 fine steps down. A move to a target that shortens the line by more than a climb, or
lowers its coarse index at all, is a stopped move (``gentle()`` and ``approach()`` in the RTL):

.. list-table:: A stopped move, in updates from the one that stops the line
   :header-rows: 1

   * - update
     - controller outputs
     - line
   * - 0
     - ``line_run`` low
     - drains, ``ld`` opens and stays open
   * - 2
     - codes to the target, ``load`` toggles
     - empty
   * - 3
     - ``line_hold`` high
     - one rising edge enters and loads every stage
   * - 5
     - ``line_run`` high, ``line_hold`` low
     - restarts on the next reference edge, ``ld`` closes

``move()``, ``gentle()`` and ``approach()`` of the bench follow the RTL's functions, and the tests
hold them to the controller's arithmetic.

The codes are taken near the lock code of the line bench's nominal run at the corner (its table
``START``), with the stage bench's range unit, coarse step and fine step from CI:

* The lock codes are those of ``line_code`` on the line with the drawn stage's wiring at tt and
  slow, (0, 4, 10) and (0, 1, 5), and four fine steps less than its (2, 0, 20) at fast, (2, 0, 16).
  Before that wiring the line was four fine steps shorter at every corner, and the slow run on
  commit ecc1330 found the line 63.1 ps long at the old code (0, 1, 9).
* The exchange starts at the code nearest the lock code at which fine has K steps to give.
* The range carry starts at the nearest code (r, 4, 31), from which one fine step up carries.
  It runs only where that lies within a coarse step of the lock code. At slow, 533 MHz locks at
  coarse 1 of range 0, three coarse steps below any range carry, so the loop never carries its
  range there at this frequency and no carry deck runs.
* The climb starts at the code nearest the lock code from which it carries into the next range,
  if that lies within a coarse step of it, and at the lock code otherwise. The turn takes it 15
  fine steps down, and a second climb follows.
* The ramp decks start at (1, 0, 0) and (0, 4, 0) with ``out_en`` low and go to the lock code as
  ``approach()`` does: a stopped move at slow, where both lie above the lock code (0, 1, 5), and a
  move at once at tt and fast, where the lock code is longer. One update after the restart (or
  the move) ``out_en`` rises, and the deck runs four more cycles, two of which the buffers'
  latches may take to open. A stopped move drains the line and goes straight to its target
  whatever the start, so where both starts stop (at slow) only the first, (1, 0, 0), runs. It is
  the longer line to drain.

.. list-table:: Codes of each deck, (range, coarse, fine)
   :header-rows: 1

   * - corner
     - glitch deck
     - exchange deck
     - carry deck
     - ramp decks
   * - tt
     - (0, 4, 22), climb to (1, 1, 12), turn to (0, 4, 17), climb to (0, 4, 27)
     - (0, 3, 31) to (0, 4, 10) and back
     - (0, 4, 31) to (1, 1, 12) and back
     - at once to (0, 4, 10), from both starts
   * - slow
     - (0, 1, 5), climb to (0, 1, 15), turn to (0, 1, 0), climb to (0, 1, 10)
     - (0, 0, 26) to (0, 1, 5) and back
     - none
     - stopped, to (0, 1, 5), from (1, 0, 0) only
   * - fast
     - (1, 4, 22), climb to (2, 1, 12), turn to (1, 4, 17), climb to (1, 4, 27)
     - (2, 0, 21) to (2, 1, 0) and back
     - (1, 4, 31) to (2, 1, 12) and back
     - at once to (2, 0, 16), from both starts

Instants are counted in periods from the start of a reference edge at the source. The first move
of a glitch or sweep deck comes at reference edge 4 and that of a ramp deck at edge 3, and the
others follow at the controller's update rate. The glitch and sweep decks need a whole transit at
their start code, from the third edge on, before ``ld`` opens. At tt the carry deck's start code
gives a line of 2,034 ps, and with its first move at edge 3 that transit left the line after ``ld``
had opened.

.. list-table:: Decks
   :header-rows: 1

   * - deck
     - moves
     - reference edges
   * - glitch
     - climb, turn and climb at instants 0, 3/8 and 6/8; the strobe select from p2 to p3, back,
       and from p2 to p6, each two cycles after an update, in the middle of p2's high time
     - 4 to 18.8
   * - exchange
     - one code change at each of the instants 0 to 7/8, an update and an eighth of a period
       apart: the exchange at 0, 2/8, 4/8 and 6/8, its way back at 1/8, 3/8, 5/8 and 7/8
     - 4 to 35.4
   * - carry
     - the same for the range carry
     - 4 to 35.4
   * - ramp_range, ramp_coarse
     - from (1, 0, 0) and from (0, 4, 0), outputs closed, to the lock code at instant 1/4, then
       ``out_en`` high an update later
     - 3 to 31.25 at slow, 3 to 11.25 at tt and fast

``load_window`` samples the toggle on ``ck``, so ``ld`` opens at the same point of the reference
cycle whatever the instant of the move. The instant sets only which reference edge opens it and
how long the code lines have settled by then, so one change at each instant covers the sweep, and
each way of the move meets four instants spread over the period. The first version of this bench
made the move and its way back at every instant (sixteen changes a kind, in two decks a kind); the
runs of that version are under Results. One change an instant halves the sweep's cycles, and one
deck a kind saves a second deck's first cycles, tail and DC point, for the time that CI can give the bench.
The line gate and the output buffers retime ``line_run``, ``line_hold`` and ``out_en`` on the
reference and on each phase, so the ramp decks need no sweep of their own.

Output gate
-----------

``obuf`` passes its input only while its enable, retimed, is high. The input stage is a NAND: the
six input NMOS (0.5 µm, against 0.45 µm before) stand on a shared foot of six 3 µm NMOS gated by
``en_gate``, and while ``en_gate`` is low a 0.3 µm PMOS holds ``mid`` high and another keeps the
foot high, so that ``mid`` shares no charge with it. The output stage is unchanged. ``en`` passes
three kit latches clocked by a small inverter on the input: open while the input is low, while it
is high, and while it is low again (``sg13g2_dlhq_1``, ``sg13g2_dllrq_1``, ``sg13g2_dlhq_1``), then
an ``sg13g2_buf_2`` onto the foot gates. ``en_gate`` therefore moves only early in a low time of
the buffer's own input, and the output opens and closes on whole pulses. The first two latches
give an ``en`` that changes right at an input edge half a period to settle. All ten outputs take
``out_en`` through one ``sg13g2_buf_1``, and the dummy buffer on t0 has ``en`` tied high, so every
tap carries the same buffer.

The obuf bench (``signoff sim benches/design.toml obuf --corner C``) measures the buffer with
``en`` high, then toggles ``en`` every four periods and 1/64 of a period, so that closings and
openings each meet 32 instants of the period. It fails when a closing does not hold the output low
from two and a half periods on, when an opening passes no rising edge by then, when ``en_gate``
does not settle inside the input's low time, and when any pulse is narrower than half a period less
the buffer's own duty error and 2 ps. The figures below are from the schematic, on commit 83c5dab
(after) and on the parent of the change, ac068bb, with the bench's rise and fall times printed
(before).

.. list-table:: obuf bench, tap buffer into obuf into 50 fF, 533 MHz
   :header-rows: 1

   * - figure
     - tt before
     - tt after
     - slow before
     - slow after
     - fast before
     - fast after
   * - delay, rising (ps)
     - 87.8
     - 88.5
     - 125.6
     - 126.0
     - 62.2
     - 63.1
   * - delay, falling (ps)
     - 83.1
     - 84.2
     - 118.0
     - 119.7
     - 59.4
     - 60.3
   * - rise, 20 to 80 % (ps)
     - 34.5
     - 34.7
     - 48.7
     - 48.9
     - 24.6
     - 25.0
   * - fall, 80 to 20 % (ps)
     - 33.7
     - 33.7
     - 48.9
     - 49.0
     - 24.7
     - 24.6
   * - supply power, load included (µW)
     - 84.7
     - 116.0
     - 75.7
     - 103.2
     - 94.6
     - 130.7
   * - narrowest pulse over the enable sweep (ps)
     - 
     - 937.1
     - 
     - 937.2
     - 
     - 936.3
   * - ``en_gate`` from the input's fall, latest (ps)
     - 
     - 375.3
     - 
     - 526.0
     - 
     - 265.8
   * - ``en_gate`` settled before the input's rise, least (ps)
     - 
     - 449.0
     - 
     - 259.1
     - 
     - 591.1

The input carries 8.85 µm of gate against 8.1 µm before (the wider input NMOS and the clock
inverter's 0.45 µm). The three latches cost about 31 µW a buffer at tt, about 0.34 mW for the
eleven buffers of the top level (an estimate from the bench, not a run of the whole IP).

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
       deck in the order glitch, exchange1, carry1, ramp_range, ramp_coarse, counting the decks
       that run, and the last move before it; the log names them
   * - ``settled_to_ld_ps``
     - the least time from the last moving code line within 10 % of the supply of its new level,
       at the stages' latch inputs, to ``ld`` rising
   * - ``stopped_settled_to_edge_ps``, ``stopped_moves``
     - for stopped moves, the least time from the code lines settled to the held edge entering the
       line (t0 rising), and the count of stopped moves checked
   * - ``ld_to_next_move_ps``
     - the least time from ``ld`` falling to the first code line leaving its level for the next move
   * - ``lock_error_ps``
     - the worst error of the lock code that the decks' start codes imply (below)
   * - ``DECK_timepoints``, ``DECK_analysis_s``, ``cpu_s``
     - each deck's time points and ngspice analysis time, and the bench's CPU time

Each deck also gives its narrowest pulse with its output and level, its four spreads and its largest step of line delay
from one code to the next. The log lists the moves and the line delay of each code state.

The bench fails when a deck fails or a move does not land:

* Every stage's sixteen latches are read (``meas``) just before the next code move and at the end
  of the deck, and must hold the move's code.
* ``ld`` must rise once after each code move on the running line and fall once. For a stopped
  move it must rise once after the stop and before the codes move, and fall after the restart.
* A stopped move must drain the line: from an update after the stop until ``line_hold`` rises no
  edge may enter the line, and from then until the restart exactly one.
* In a ramp deck no output may leave its low level from the third reference edge until ``out_en``
  rises, and every output must then pass at least one rising edge.
* A select change must come while the old phase is high, and two periods later the strobe must
  follow the new phase with the multiplexer's delay of the old one, within T/16.
* The line delay at each deck's start code (the ramp decks left out, which must show a transit
  at the lock code instead) must lie within four line fine steps of what the
  tables give, from the lock code and the stage figures. Otherwise the lock code has moved and the
  tables must follow it.

``walphase/measure.py`` holds the pulse and delay measures, with known-answer tests in
``tests/test_measure.py``. ``tests/test_switch.py`` checks the moves against the controller's
arithmetic, the instant schedule, the deck's top level and selects, and holds the bench's own
measures (settling, leaving, load windows, state delays, latch reads, select checks, the narrowest
pulse over decks, the tables' check, the stopped line and the closed outputs) to known answers, with inputs in ``tests/cases/switch/``.

Results
-------

With the longer load window every move of every deck lands at every corner, and stage 1 no longer
misses a load. On the slow run of commit ecc1330 the strobe multiplexer did not hand the strobe
from p2 to p3 (Failures), which a later run at slow did at another instant. The
runs below are from the schematics with estimated wire loads, ``signoff sim signoff/walphase.toml
switch --corner C``, one corner at a time on a machine that other simulations shared (often more
ngspice runs than its eight cores). The slow run is on commit ecc1330, with the old lock code
(0, 1, 9) and both ramp decks. The tt run is on commit a12ed38 and the fast run on commit dc2d5c5,
both with the first move at edge 3, so their carry decks (and the tt glitch deck) had no transit
at the start code and the bench stopped there. The figures are what the bench's own measures give
on each run's waveforms, with the failed checks left out. They are not values of the rows.

.. list-table:: Narrowest pulse and spreads by deck
   :header-rows: 1

   * - corner
     - narrowest pulse over every deck (ps, ≥ 650)
     - largest spread (ps, ≤ 40)
     - exchange deck: pulse, spread (ps)
     - carry deck: pulse, spread (ps)
     - glitch deck: pulse (ps)
     - ``ramp_range``, ``ramp_coarse``: pulse (ps)
   * - tt
     - 798.8, ph8 high, ``ramp_range`` at the opening
     - 16.7 (carry, clock rising)
     - 805.5 (ph8 high), 4.0
     - 845.9 (clock high), 16.7
     - 821.5 (clock high)
     - 798.8 (ph8 high), 806.8 (ph8 high), both at the opening
   * - slow
     - 708.2, ph8 low, exchange deck after its seventh move
     - 8.9 (exchange, clock falling)
     - 708.2 (ph8 low), 8.9
     - not run
     - 806.6 (clock high)
     - 877.1 (clock high), 877.5 (clock high), both at the opening
   * - fast
     - 843.3, ph8 low, carry deck after its third move
     - 15.0 (exchange, clock rising)
     - 858.0 (ph8 low), 15.0
     - 843.3 (ph8 low), 13.5
     - 850.5 (clock high)
     - 868.4 (ph8 low), 872.2 (ph8 low), both at the opening

At slow the single edge of each stopped move entered the line 8,817 ps after the code lines had
settled, exactly one edge entered while ``line_hold`` was high, and every output stayed low until
``out_en`` rose. The line at the exchange deck's start code (0, 0, 30) was 63.1 ps longer than the
tables gave for (0, 1, 9), more than the four fine steps (39.5 ps) the bench allows, so the tables
now take (0, 1, 5). At tt the exchange deck's start code lies 11.1 ps from the tables, and at fast
11.9 ps (limit 29.2 and 23.1 ps).

.. list-table:: Load window, least or range over every running move
   :header-rows: 1

   * - corner
     - code lines settled to ``ld`` rising (ps)
     - ``ld`` high (ps)
     - ``ld`` falling to the next code move (ps)
   * - tt
     - 515.6
     - 2,219.5 to 2,229.2
     - 3,270.8
   * - slow
     - 696.6
     - 2,372.5 to 2,378.6
     - 2,893.9
   * - fast
     - 393.4
     - 2,119.1 to 2,138.3
     - 3,515.9

At slow the bench passes on commit 1e7825a, with the lock code (0, 1, 5) and one ramp deck: row
``glitch_free`` 743.2 ps (ph8 low, exchange deck after its fifth move) and row
``dither_exchange`` 9.7 ps (exchange deck, clock rising). The glitch deck's narrowest pulse was
806.3 ps and ``ramp_range``'s 895.9 ps (ph8 high, at the opening). The start codes lie within
23.1 ps of the tables (limit 39.5 ps), the held edge entered the line 8,817 ps after the code
lines had settled, and the codes settled 696.4 ps before ``ld`` rose. Time points were 2,195,
4,000 and 2,433 (8,628 in all), ``cpu_s`` 1,923 s and the wall time 1,106 s with two decks at a
time.

At tt the bench passes on commit 1e7825a, with the first move of the glitch and sweep decks at edge
4 and the lock code (0, 4, 10). Every move landed, and the start codes lie within 18.5 ps of the
tables (limit 29.2 ps).

.. list-table:: tt on commit 1e7825a
   :header-rows: 1

   * - figure
     - value
   * - ``min_pulse_ps`` (row ``glitch_free``, ≥ 650)
     - 798.8, ph8 high, ``ramp_range`` deck at the opening of the outputs
   * - ``exchange_pp_ps`` (row ``dither_exchange``, ≤ 40)
     - 16.4, carry deck, clock rising
   * - exchange deck: narrowest pulse, largest spread (ps)
     - 805.5 (ph8 high), 4.4
   * - carry deck: narrowest pulse, largest spread (ps)
     - 846.0 (clock high), 16.4
   * - glitch deck: narrowest pulse (ps)
     - 821.5 (clock high)
   * - ``ramp_range``, ``ramp_coarse``: narrowest pulse (ps)
     - 798.8 (ph8 high), 806.8 (ph8 high)
   * - codes settled to ``ld`` rising, ``ld`` falling to the next move (ps)
     - 516.2, 3,270.8
   * - time points: glitch, exchange, carry, ``ramp_range``, ``ramp_coarse``
     - 2,335, 4,338, 4,244, 1,300, 1,280 (13,497 in all)
   * - ``cpu_s``, wall time (s)
     - 3,159, 1,844 with two decks at a time

The figures below are from before these changes.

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

The ramp decks add time points at every corner, most at slow, where the stopped move keeps the
deck about 28 cycles long. Against the three decks of commit 87177c7 (11,108 time points at tt,
6,128 at slow, 13,842 at fast), the runs above gave:

.. list-table:: Time points by deck, and wall time of the corner
   :header-rows: 1

   * - corner
     - glitch
     - exchange
     - carry
     - ``ramp_range``
     - ``ramp_coarse``
     - all decks
     - wall (s)
   * - tt, a12ed38
     - 2,223
     - 4,396
     - 4,303
     - 1,300
     - 1,280
     - 13,502 (+21.6 %)
     - 1,079, four decks at a time
   * - slow, ecc1330
     - 2,072
     - 4,051
     - not run
     - 2,428
     - 2,413
     - 10,964 (+79 %)
     - 1,097
   * - fast, dc2d5c5
     - 2,874
     - 5,399
     - 5,634
     - 1,592
     - 1,542
     - 17,041 (+23.1 %)
     - 1,622, three decks at a time

The ramp decks ran at 40 ps. Three changes followed. At slow only one stopped ramp deck runs, which
on the slow run's decks gives 8,551 points (+40 %). The operating point is found by gmin stepping
first, which saves each deck the 250 s at slow that source stepping spent before it gave up (the
slow run's wall time above includes it). The sweep decks end 2.5 cycles after their last move
rather than 4. Cut on the slow run's waveforms, the exchange deck's narrowest pulse (708.2 ps) and
its four spreads did not move, and ``ld`` fell 1,163 ps before the end. The fast run already had
the shorter tail (5,399 points in the exchange deck against 5,532). Moving the first move of the
glitch and sweep decks to edge 4 costs a cycle each. With all of these the tt run on commit
1e7825a took 13,497 points (+21.5 %) and the slow run 8,628 (+41 %), so the ramp decks still stand
above the aim of 15 %. The analysis times of these runs are about
1.6 times those of commit 87177c7 for the same time points (1,036 against 641 s for the exchange
deck at tt), because the machine was overloaded.

ngspice's time points and analysis time of each deck on commit 87177c7: at tt glitch 2,248 and
359 s, exchange 4,395 and 641 s, carry 4,465 and 640 s; at slow glitch 2,076 and 319 s, exchange
4,052 and 557 s; at fast glitch 2,791 and 482 s, exchange 5,532 and 861 s, carry 5,519 and 807 s.
The bench's CPU time was 2,080, 1,155 and 2,269 s at tt, slow and fast, against 4,017, 2,040 and
4,292 s for the first version of the sweep in the CI run of commit 5692468, where it shared the
machine with the rest of CI. The decks of a corner run side by side, and the whole CI run's time of
each corner is in the design notes.

Failures
--------

**The strobe multiplexer does not hand over at slow.** Symptom: at slow on commit ecc1330 the
glitch deck failed its select check. After the select moved from p2 to p3 the strobe still rose
791 to 811 ps after ph2, which is 577 ps after ph3, until the select came back. Cause: a probe of
the strobe multiplexer in the same deck (run by hand to 20 ns) showed that branch 2 is never
released. Its ``hold`` rises for about 100 ps once a cycle, in the window where ``pe8`` has fallen
and ``pd2`` has not yet risen, and its keeper pulls it back, so its ``en`` dips only to 0.81 V.
``enb1`` stays low and ``enb2`` high, so branch 3 is never asked. The odd tap chains did restart
(``pd3``, ``pd5``, ``pd7`` and ``pd1`` run from the first cycle after the change). The window is
set by ``pd``, which passes a ``sg13g2_nor2_2`` since the chains of an unused parity can stop
(commit 524aca4), where it passed a ``sg13g2_inv_2`` before. Every earlier run of this bench
predates that commit. At tt the same change hands over (glitch deck of the tt run on commit
a12ed38), and so it does at slow on commit 1e7825a, where the select changes about 100 ps later in
p2's high time (the arrival in the tables moved from 1.04 to 1.14 ns) and the line is 40 ps
shorter. The hand-over therefore depends on the instant of the change within the high time, which
the glitch deck does not sweep. Fix: not made here, since the multiplexer is not part of this
bench. The branch must release within the window at slow for any instant of the change.

**Operating point by source stepping.** Symptom: at slow every deck of commit ecc1330 spent about
250 s before source stepping gave up and gmin stepping took over. Cause: source stepping met a
singular matrix in the coarse units of stage 2 on the top level with the gated outputs. Fix: gmin
stepping first (92 s), source stepping as the fallback.

**No transit at the start code.** Symptom: at tt on commit a12ed38 the glitch and carry decks gave
no line delay at their start codes, (0, 4, 22) and (0, 4, 31). Cause: with the drawn stage's
wiring their lines are 1,979 and 2,034 ps long, so the transit from the third reference edge left
the line 25 ps or more after ``ld`` had opened for the first move at edge 3. Fix: the glitch and
sweep decks make their first move at edge 4.

**Stage 1 misses its load at slow.** Symptom: with the one-cycle load window, the switch bench at
slow on commit 190a135 failed in the glitch deck (the turn to (0, 1, 4), stage 1 still holding
(0, 1, 19)) and in the exchange deck (stage 1 still holding the start code (0, 0, 30) after the
way back); the first climb of the glitch deck landed, and both stopped moves landed in every
stage. Cause: ``ld`` rises at ``ld_line`` about 105 ps after t0 rises (16.915 against 16.812 ns),
which is about when stage 1's own rising edge closes its ``ld`` latch, so stage 1 may miss its
first pulse. Its next rising edge comes about 150 ps after ``ld`` has fallen, because ``ld`` is
high for 1,851 ps, 25 ps less than the period. A stage whose edge meets the window's start can thus
get no pulse at all. Fix: ``load_window`` holds ``ld`` high a third of a period past one cycle
(a ``sg13g2_dlygate4sd3_1`` after its second flop), so that a stage at the window's edge loads
twice with the same code rather than never. On commit ecc1330 ``ld`` was high for 2,372 to
2,379 ps at slow, and every move of every deck landed at slow, tt (commit a12ed38) and fast
(commit dc2d5c5).

**Charge sharing through the first output gate.** Symptom: the first gate, a header PMOS in the
output stage with the output pulled low while closed, passed a 489 ps high pulse at tt while
closed (obuf bench, 6 × 24 µm header). Cause: the header's drain node kept its charge, lifted to
1.49 V by the header's gate edge, and shared it with the 50 fF pin on the next input edge. Fix: a
pull-down on that node, and then the gate moved into the input stage (next).

**Late enable with a wide header.** Symptom: at slow the header gate left a 365 ps pulse. Cause:
its driver took about 1 ns to turn 144 µm of header off, well into the next high time. Fix: the
gate is the input stage's foot, 18 µm of NMOS on an ``sg13g2_buf_2``, with the output stage as
before.

**Enable near an input edge.** Symptom: with two latches, an ``en`` that changed 228 ps before
the source edge settled ``en_gate`` only 20 ps before the next input rise at slow (766 ps after the
fall, against 465 to 491 ps at the other instants). Cause: the latch open while the input is high
closed just as ``en`` moved, and took about 300 ps more to resolve, while the next latch was open.
Fix: a third latch in front, open while the input is low, so that a slow resolution has half a
period of its own. The least margin at slow is now 259 ps.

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
