Clock and strobe multiplexer
============================

Both outputs of walphase that are not plain phases come from the multiplexer ``smux``. The clock
multiplexer has p8 selected for good, and the strobe multiplexer takes the phase that the host
selects (p2 after reset). Its output ``out`` is set by the rising edge of the selected tap p(k) and
cleared by the rising edge of p(k+4), so its high time is four stage delays and no falling edge of
the line is used. Everything here is from the schematics with estimated wire loads, in the smux
bench (bench ``smux`` of ``benches/design.toml``).

The multiplexer is one SPICE level, ``spice/smux.spice``, over two leaf cells. ``smux_branch`` is
drawn once and placed eight times, once on each tap, and ``smux_out`` holds the part that the eight
branches share. The port list of ``smux`` is unchanged, so the top level and the benches place it by
position as before.

.. list-table::
   :header-rows: 1

   * - cell
     - contains
     - devices
   * - ``smux_branch`` (eight)
     - the tap chain, a set stack and a clear stack, the ask and hold latches, the enable drivers,
       the chain's stop latch
     - 2 kit inverters, a kit NOR, 50 transistors
   * - ``smux_out``
     - feet, restores and keepers of the two shared nodes, the output latch and readout, the idle
       detector
     - 48 transistors

Set and clear
-------------

Each branch has a tap chain of three gates, ``sg13g2_inv_1`` on the tap (pb), then
``sg13g2_nor2_2`` (pd, in phase with the tap) and ``sg13g2_inv_1`` (pe, inverted). The branch of tap
p(k) pulls the shared node ``xset`` low through a stack of three NMOS while ``en`` is high, pd(k) is
high and pe(k+2) is high, that is, from p(k) rising to p(k+2) rising. It pulls ``xclear`` low
through a stack of the same three devices from p(k+4) rising to p(k+6) rising. The edge that counts
is pd turning the middle device on. Every pd drives one set stack and one clear stack, so the set
and the clear start from the same kind of edge on the same kind of load.

Both nodes pass two equal inverters into a NAND latch (``q``, ``qb``). The latch restores each node
by itself once it has taken the edge, so only a small keeper pulls against a stack. The stacks of
``xset`` end on a shared foot that ``qb`` turns off while ``out`` is high, and ``xset`` is pulled
back up while ``q`` is high. ``xclear`` has the same pair, driven from the other side. No current
flows from the supply to ground except while a node switches, and a select change cannot leave a
node low.

In the latch the clear passes one NMOS stage more than the set, because ``q`` can only fall once
``qb`` has risen. The first readout inverter behind ``q`` has a weak pull-down (0.25 µm against 1 µm
of PMOS), whose slow fall adds about the same NMOS delay to the set, and an equal inverter on ``qb``
keeps the two sides loaded alike. The rest of both paths is the same devices in the same order, so
the high time follows the stage delays across process, supply and temperature. What is left is a few
picoseconds that follow the process, short at ss and long at ff and tt, because the weak device
tracks the two normal NMOS stages only roughly.

The two restores are driven from the readout inverters (``outb`` and its twin), not from ``qb`` and
``q`` directly. With ``qb`` driving the restore of ``xset``, a latch with both nodes low and ``q``
and ``qb`` both high turned both restores off and stayed there. The readout inverters are low in
that state, so now both nodes are pulled up and the latch falls into one of its two states.

Select
------

A branch may only change its enable between its clear and its next set, so a select change never
cuts or lengthens a pulse. The new phase is taken only once no branch has ``en`` (``idle`` from the
detector in ``smux_out``), so the old phase is always dropped first. Each branch does this with two
latches, both timed by its own tap chain:

.. list-table::
   :header-rows: 1

   * - latch
     - open while
     - takes
     - holds by
   * - ask
     - p(k+4) and p(k+6) are low
     - ``s`` and (``en`` or ``idle``)
     - a clocked inverter, on while p(k+4) or p(k+6) is high
   * - hold
     - p(k+6) is high and p(k) low
     - the inverse of ask (``hold`` low is enabled)
     - a clocked inverter, on while p(k+6) is low or p(k) high

``hold`` changes at the start of its window, right after the clear window has closed, and ``en`` has
settled more than an eighth of a period before the next set window opens. Ask samples ``s`` and
``idle``, which can move at any time, and closes two eighths of a period before hold opens. A sample
taken just as one of them moves therefore settles in a latch with a keeper of full strength long
before it is used. Each window is set by two taps two eighths apart and closes on a rising edge. Ask
opens on a falling edge, which only decides how long it stays open, so with falling edges moved by
up to 220 ps, as in the bench, both windows open once a period and ask never opens while hold is
open.

For example, when the strobe select goes from p2 to p3, the branch of p2 asks no more at its next
ask window and drops ``en`` in its hold window, after its pulse has ended. ``idle`` rises, the
branch of p3 asks at its next ask window and takes ``en`` in its hold window, and its first pulse
starts at its own set. A period without a pulse can lie between the two.

Ask is open while all taps are low, so at the operating point of a simulation it takes the value
that ``hold`` gives it. A bench that starts every ``hold`` at its select with ``.ic`` needs nothing
more in the branches. The output latch has two equal sides, and the operating point can leave it
halfway, which gives a first pulse of any width. The smux bench starts ``q`` low with ``.ic``.

Stopped tap chains
------------------

The stopped chains are not in the design. They passed each chain's ``pd`` through a ``nor2_2``
where an ``inv_2`` was, which narrowed the window in which a branch is released, and at slow the
switch bench's glitch deck found a select change from p2 to p3 early in p2's high time never taken.
The branches run every chain again (``cells/smux_branch.sch`` and ``spice/smux.spice`` as before
the stop), and what follows records the trial and its figures.

A branch of tap p(k) reads only the chains of p(k+2), p(k+4) and p(k+6), all of the same parity as
its own. The chains of one parity therefore serve only the four branches of that parity, and they
can stop whenever none of those branches is selected or still enabled. The clock multiplexer, with
p8 selected for good, never runs its odd chains, and the strobe multiplexer runs only the chains of
the parity it passes, and both parities for the few periods of a select change that crosses
parity.

Four kit gates in ``spice/smux.spice`` make ``off`` for each parity: no select of that parity
(``sg13g2_nor4_1``) and no enable of it (``sg13g2_and4_1`` of the ``enb`` lines), joined in an
``sg13g2_and2_1``. In each branch the chain's second gate is an ``sg13g2_nor2_2`` of ``pb`` and the
branch's ``stop``, so a stopped chain holds pd low and pe high, as if its tap stayed low. ``stop``
is a small latch that is written only while pb is high, that is while the tap is low, through two
NMOS in series on each side, and held by a cross-coupled pair. A chain therefore starts and stops
only between pulses of its tap, and its first pd edge after a start is a true tap edge. A stopped
parity has no enabled branch, so its stacks are off, its ask latches read no select and its hold
latches keep their branches disabled. When a select of that parity arrives, the chains start within
a period, well before the old branch has dropped ``en`` and ``idle`` lets the new one ask.

The NOR's input that pb drives has the inv_2's devices, so each tap's inverter sees the load it saw
before plus the two 0.5 µm gates of the stop latch. pb is on the NOR's PMOS next to the output. The
NOR's two PMOS in series still make pd rise more slowly than the inv_2 did, and the multiplexer's
delay grows by about 53 ps at tt. Clock and strobe pass the same cell, so the strobe shift and the
high time keep their figures (below).

What a tap carries
------------------

A multiplexer puts exactly one gate on each tap: the branch's ``sg13g2_inv_1``, whose output pb
drives one input of the ``sg13g2_nor2_2``, the stop latch's two 0.5 µm gates and 2 fF of wire (the
estimate in ``spice/smux.spice``). All other loads of the branch hang on pd and pe. Every tap
carries the same, stopped chain or not. The copies of this gate on the line input's replica tap
(and in the line bench) are still one ``sg13g2_inv_1`` driving one ``sg13g2_inv_2`` for each
multiplexer, whose input has the NOR input's devices. They leave out the latch's two gates on pb,
which reach the tap only through the inverter's own overlap capacitance.

The bench
---------

The bench drives eight phases at 533 MHz, rising edges exactly T/8 apart and falling edges moved by
220 ps, through 50 Ω and a kit ``sg13g2_buf_2`` on each tap, as the stage drives its tap. Each tap
also carries everything else that it carries in the IP: the stage's load pulse inverter with its
NOR, the phase's ``obuf`` with a 50 fF pin, the detector's two input buffers (copies on t1 to t7 in
the IP) and 8 fF of wire. Both multiplexers, the clock one with p8 tied and the strobe one whose
select walks through every kind of change at every eighth of the period, drive an ``obuf`` with a 50
fF pin. Each multiplexer has a supply source of its own.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``clock_high_error_ps``
     - the clock's third high time at its pin less four stage delays (p8 to p4 at the taps)
   * - ``smux_duty_error_pct``
     - the worst of that and of the last pulse on every strobe select, in % of the period
   * - ``smux_delay_ps``, ``smux_delay_spread_ps``
     - tap to multiplexer output, and its spread over the eight selects
   * - ``strobe_shift_error_ps``
     - strobe on p2 against the clock, less T/4
   * - ``strobe_min_pulse_ps``
     - narrowest high or low time of the strobe from the first select change on
   * - ``strobe_longest_high_ps``, ``strobe_shortest_high_ps``
     - longest and shortest high time of the strobe from the first select change on
   * - ``smux_supply_uw``
     - the clock multiplexer's supply over eight periods before any change

The clock is measured on its third pulse. The first one carries a few picoseconds of the start from
the operating point (−7.0 ps against −5.0 ps later at slow_cold in a copy of the deck).

Figures
-------

The clock's high time must stay within 1 % of the period (18.76 ps at 533 MHz) of four stage delays
at every corner of ``benches/design.toml``. The figures below are from commit b0cb5bf, whose cells,
netlists and bench are those of this design, with ``signoff sim benches/design.toml smux --corner
C`` at each corner, two corners at a time beside other simulations on the machine. They are from the
schematics with estimated wire loads, with no mismatch.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
     - slow_cold
     - fast_hot_low
     - fast_wcs
     - slow_bcs
   * - clock high time less four stage delays (ps), within ±18.76
     - 5.66
     - −5.00
     - 6.71
     - −3.93
     - 3.10
     - 6.41
     - −4.55
   * - duty error, worst of clock and strobe (% of the period)
     - 0.30
     - 0.34
     - 0.36
     - 0.34
     - 0.19
     - 0.34
     - 0.35
   * - delay, tap to multiplexer output (ps)
     - 489
     - 697
     - 352
     - 689
     - 448
     - 358
     - 685
   * - delay spread over the selects (ps)
     - 5.50
     - 1.48
     - 0.14
     - 0.53
     - 2.96
     - 0.22
     - 1.25
   * - strobe shift error (ps)
     - −0.10
     - −0.06
     - 0.17
     - −0.06
     - −0.63
     - −0.03
     - −0.04
   * - narrowest strobe pulse across select changes (ps)
     - 932.4
     - 931.5
     - 931.1
     - 931.5
     - 933.4
     - 931.5
     - 931.4
   * - longest strobe high time (ps)
     - 947.9
     - 940.6
     - 945.6
     - 936.8
     - 946.2
     - 945.2
     - 940.8
   * - shortest strobe high time (ps)
     - 942.5
     - 931.5
     - 943.7
     - 931.5
     - 941.2
     - 943.9
     - 931.4
   * - supply of one multiplexer (µW)
     - 412
     - 358
     - 475
     - 356
     - 390
     - 485
     - 351

With the stage's tap buffers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench's taps were then built as the stage's are, each a ``tapbuf`` with the load pulse's
inverter, its NOR and the ``ld`` latch's gate on the buffer's second inverter. On commit 71931c4
(``signoff sim benches/design.toml smux --corner C``, schematics, beside other runs) the clock's
high time less four stage delays was −2.28 ps at tt, −13.35 at slow, +1.80 at fast, −12.29 at
slow_cold, +1.97 at fast_hot_low, +2.08 at fast_wcs and −13.01 ps at slow_bcs, within the 18.76 ps
at every corner; the narrowest strobe pulse across select changes 923.0 ps (slow_cold), and one
multiplexer's supply 421.5 µW at tt.


The cell of commit a30daec, run in the same bench at tt (the bench of commit b0cb5bf without the
start of the output latch, which that cell does not have), gives a clock high time 0.55 ps from four
stage delays, a delay of 375 ps, a longest strobe high time of 3,059.4 ps (design failures below)
and 385.6 µW. The new cell draws 412.0 µW at tt, 26.4 µW more, so the two multiplexers add about
0.05 mW to the IP's supply. Its delay is 114 ps longer, because both edges now pass the stack, two
inverters, the latch and the readout. Clock and strobe pass the same cell, so the strobe shift stays
within 0.7 ps, and no row holds the delay itself. The cell holds 416 transistors, counting two for
each kit inverter, against 282.

In a copy of the bench with a period of 3.752 ns (266 MHz, the rest unchanged, run by hand on the
netlists of commit b0cb5bf), the clock's high time was −7.5 ps from four stage delays at slow and
+5.6 ps at fast, and the strobe's high times lay between 1,868.5 and 1,870.2 ps at slow and between
1,881.6 and 1,882.4 ps at fast across every select change.

The line, switch and loop benches and the jitter estimate have not been run with this cell, and no
mismatch samples were run. Row ``duty_cycle`` is judged by the loop bench.

With stopped chains
~~~~~~~~~~~~~~~~~~~

The smux bench (``signoff sim benches/design.toml smux --corner C``, schematics with estimated wire
loads) before the stopped chains at commit ac068bb and after at commit 524aca4:

.. list-table::
   :header-rows: 1

   * - figure, before / after
     - tt
     - slow
     - fast
   * - clock multiplexer's supply (µW)
     - 421.5 / 323.4
     - 366.6 / 277.6
     - 485.6 / 374.2
   * - clock high time less four stage delays (ps), within ±18.76
     - −2.28 / −3.40
     - −13.35 / −14.28
     - 1.80 / 2.73
   * - duty error, worst of clock and strobe (% of the period)
     - 0.20 / 0.18
     - 0.75 / 0.79
     - 0.14 / 0.16
   * - delay, tap to multiplexer output (ps)
     - 490 / 543
     - 699 / 775
     - 354 / 392
   * - strobe shift error (ps)
     - 0.58 / −0.02
     - 0.76 / 0.03
     - −0.24 / 0.04
   * - narrowest strobe pulse across select changes (ps)
     - 934.1 / 933.9
     - 923.9 / 922.4
     - 935.2 / 934.8
   * - longest / shortest strobe high time (ps)
     - 940.2, 934.1 / 937.3, 933.9
     - 932.9, 923.9 / 930.2, 922.4
     - 941.6, 939.5 / 941.8, 939.7

The bench's select walk crosses parity at most of its changes, so the strobe's figures cover the
stop and the start of either parity. The loop bench's figures with both multiplexers are in the
notes "Power by block".

Design failures
---------------

Each entry gives the symptom, the cause and the fix.

**A select change lengthened a pulse.** The cell of commit a30daec, and the one on branch
``phase-paths``, changed a branch's enable while p(k+2) was high and p(k+3) low, between its set and
its clear. A branch dropped that way never cleared the pulse it had set, and the strobe stayed high
until the new branch cleared it. In the smux bench of commit a30daec at tt (a copy that wrote its
waveforms) the strobe was 3,027 to 3,059 ps high after the changes from p2 to p3, p8 to p1, p4 to p5
and p5 to p6, and 1,864 ps after the change from p8 to p4, against 938 ps. The bench looked only for
the narrowest pulse, so it never showed. The enable now changes after the clear (section Select),
and the bench prints the longest and shortest high time of the strobe, which is 3,059.4 ps for that
cell at tt.

**A cut pulse from a late idle.** The first version of this cell had one latch per branch, open from
p(k+6) rising to p(k+7) rising, which took ``s`` and ``idle`` directly. On a change from p2 to p3 at
tt the new branch's window closed just as ``idle`` rose, 340 ps after the old branch dropped its
enable. Its latch node stopped halfway, and its weak keeper (0.15 µm, L = 1 µm) took 700 ps to
settle it, so ``en`` rose inside the set window and the strobe pulse was 810 ps long. The timing of
``idle`` against the next window is fixed for a given corner and frequency, so some frequency would
always hit it. The ask latch now samples ``s`` and ``idle`` two eighths of a period before hold
takes the sample, with a clocked keeper of full strength.

**Both latch nodes high.** In the first run of the new cell the clock stayed high. The restores of
``xset`` and ``xclear`` were driven from ``qb`` and ``q``, and the operating point had found both
nodes low, ``q`` and ``qb`` both high and so both restores off, which holds. They are now driven
from the readout inverters, which pull both nodes up in that state.

**First pulse after a select change 33 ps long.** While a branch has no enable, the node between its
enable device and its pd device is discharged. When ``en`` rises, that node takes its charge from
``xset``, which is only held by its keeper while ``out`` is low, and with the first keeper (0.15 µm,
L = 1 µm) ``xset`` was still low enough at the next set to start it early. ``xclear`` is held by its
restore at that time and did not droop. With a keeper of 0.3 µm at minimum length on both nodes the
first pulse is within 5 ps of the others.

**Readout balance.** With the weak pull-down at 0.3 µm the clock's high time was 9.6 to 16.5 ps long
at tt, slow, slow_cold and fast_hot_low, and at 0.2 µm 2.9 to 23.5 ps short, in a short deck of the
clock multiplexer cut from the smux bench and run by hand on the version with four inverters in each
tap chain. At 0.25 µm the final cell gives −5.7 to +6.7 ps at all seven corners in the same deck.
The weak device weighs more at ss, so the remaining spread follows the process.

**Supply.** The first two versions had a tap chain of four inverters (three of them
``sg13g2_inv_2``) and latches of 1 to 2 µm devices, and the clock multiplexer drew 498 and 544 µW at
tt in the smux bench, against 385.6 µW for the cell of commit a30daec in the same bench. The stacks
now start on pd, which drops the fourth inverter, pe is an ``sg13g2_inv_1``, and the ask and hold
latches and their keepers are small, which brings it to 412.0 µW.

**The first clock pulse of a run.** The output latch's operating point was halfway at tt and
slow_cold, the corners looked at. At slow_cold the first clock pulse came 182 ps after p8 and was
1,588 ps wide, so the bench took the multiplexer's delay from it and failed on every select. The
bench now starts ``q`` low with ``.ic`` and takes the clock on its third pulse.
