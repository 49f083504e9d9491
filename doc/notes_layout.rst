Stage layout
============

The delay stage is drawn by one Magic script, ``layout/stage.tcl``, from the kit's MOS
generators (``sg13g2::sg13_lv_nmos`` and ``sg13g2::sg13_lv_pmos``) and eight kinds of kit cell for
the load pulse. ``make layout``, which ``make all`` runs, writes ``build/gds/stage.gds`` and the bench
driver ``build/gds/drv.gds`` in about 2 s. Sign-off (``signoff run signoff/stage.toml``) runs the
kit's KLayout DRC deck, extracts the flattened layout with Magic and matches it with netgen against
copies of the stage and leaf schematics that ``make`` writes without the wire estimates
(``build/lvs/``). Extraction is capacitance only. The netlists that ``signoff/walphase.toml``
simulates are unchanged.

The drawn stage is DRC clean and matches its schematic, with 424 devices and 231 nets in netgen's
final count and 23 ports. It is 194.5 µm by 35.2 µm (6,843.9 µm²) and holds 872.1 fF of wiring
(``signoff run signoff/stage.toml`` on commit c66f1fe, SIGNOFF PASS, t0 207.5 ps at slow with the
planned stage-to-stage wire). With the range latches of the second grouped drawing (commit
ad1f96d) it was 185.5 µm wide (6,526 µm²) and held 792.1 fF. With an inverter in place of each coarse and fine and2_2 (commit
03963c4) it held 790.7 fF, and before the pulse logic moved beside the tap buffer it was 185.1 µm
wide and held 746.2 fF. On the
extracted stage of commit 21f3289 the stage bench met row ``stage_shortest_drawn`` at every
corner, with t0 at 142.5 ps (tt), 202.3 ps (slow) and 102.8 ps (fast) against the 210 ps that the
row allows. With the range units redrawn (commit 09dd375), t0 is 142.9 ps at tt in the stage bench
(see the figures below). In the CI runs on commits 65ce654 and ec34903 the stage's sign-off passed, with t0 at
142.9 ps (tt), 202.9 ps (slow) and 103.1 ps (fast), the range unit at 80.4 ps (tt) and 59.1 ps
(fast), and the code load margin at 176.3, −168.5 and 388.0 ps.

Floorplan
---------

The stage is two mirrored rows of drawn cells that share the vdd rail, and a short row of kit cells.

.. list-table::
   :header-rows: 1

   * - row
     - cells, west to east
     - width (µm)
   * - A (delay path)
     - ``head``, seven ``rdu`` (units 1 to 7)
     - 104.60, 7 × 11.28
   * - B (mirrored onto A's vdd rail)
     - four coarse latches, a gap, fine latches f4 to f0, a gap, ``tapbuf``, a gap, seven range
       latches
     - 4 × 8.13, 3.95, 5 × 8.13, 2.60, 12.59, 3.10, 7 × 13.69
   * - kit row (0.9 µm above B's vss rail)
     - coarse driver (nand2_2, and2_2), fine driver (nand2_2, and2_2), nor2_1, five inv_1,
       nand2_1, inv_4, inv_1, dlhq_1, inv_2, range driver (and2_2, inv_8)
     - 44.64

The head holds every device that the shortest path touches, with the static drivers of its loads at
its west end. Its parts, west to east:

.. list-table::
   :header-rows: 1

   * - part
     - x (µm)
     - devices
   * - coarse load drivers
     - 0 to 12.2
     - MPD and MND of the four ``cdu``
   * - fine load drivers
     - 12.2 to 34.2
     - MPD0 to MPD4 and MND0 to MND4 of ``fine``
   * - fine loads
     - 40.3 to 77.5
     - ML0 to ML30
   * - fine inverters
     - 77.5 to 83.1
     - MP2 and MN2 (``out``), MP1 and MN1 (``n``)
   * - coarse load switches
     - 83.1 to 93.6
     - MC of the four ``cdu``
   * - unit 0
     - 93.6 to 104.6
     - return, exit and forward gates of ``rdu``

The drivers and their code lines are drawn in the channel style of the other cells. The rest of the
head is drawn like a standard cell. Its NMOS devices have their gate pads 8.5 µm above the vss
rail, just below the n-well, so the NMOS and PMOS gate bars of a gate lie 1.2 µm apart. Each
path net joins its NMOS drain to its PMOS drains with one metal2 column, and the PMOS drains of one
net are joined on metal2 across the bottom of their strips. The NMOS and PMOS gates of a pair are
joined by a metal2 column just west of the pair. Links from one gate to the next run at one level
between the gate bars, on metal1 for unit 0's exit node and the fine node, and on metal3 for the
coarse node and ``in``, which pass over other gates' columns. The inner nodes of the NAND stacks are
joined on metal2 below their devices. The path devices carry no vias on their strips except where a
net is taken off, since the generator's via on every strip only adds metal2 beside each drain. The
static nets (the load gates, ``t`` and ``tb``) keep the channel's tracks below the raised
devices. The fine loads stay in one row, with the fine node on one metal2 line through their 16
drains, and the coarse switches sit between the fine inverters and unit 0. The return, exit and
forward PMOS of unit 0 and MP1 are drawn in two fingers, so that each of their nets has a single
drain strip.

The tap buffer's input inverter is drawn in the same way at the west end of the tap buffer. ``out``
rises from the head on one metal4 column straight onto that inverter's gate column, and the head
is drawn twice so that the second pass can move the path 6.1 µm east of the drivers to line the two
up. The tap leaves upward on metal4 from the tap buffer's output column to the top edge, the side
that faces the output buffers and multiplexers.

Every drawn cell uses one frame, so cells of a row abut on their rails and tracks. In the channel
style, NMOS devices sit at the bottom with their gate pads up and PMOS devices at the top with their
gate pads down. Between them are 14 metal3 tracks at 0.5 µm pitch, one per net. A PMOS terminal
drops to its track on metal2 and an NMOS terminal climbs to it on metal4, so the two device rows
never compete for a column. Sources reach the metal1 rails directly, and each rail carries a
substrate or well tie. Row B's cells leave the n-well tie to row A, and a metal2 strap at the east
end joins row B's vss rail to row A's.

The range units 1 to 7 are drawn like unit 0, with the same six pairs and the same joins, and abut
at 11.28 µm, so the gate column of each unit's first pair lies one column gap from the last strip
of the unit to its west. In a unit the return gates come first, with the ``x`` gate west of the
``ri`` gate, then the exit and the forward gates. Two metal3 lines run the length of the row. The
forward line at mid takes ``fi`` from the west edge to the two ``fi`` gate columns and ``fo`` from
the forward drain to the east edge, where it is the next unit's ``fi``. The return line, 0.85 µm
higher, takes ``ro`` from the return drain to the west edge and ``ri`` from the east edge to the
``ri`` gate column. Each of the two nets therefore holds about one unit width of line. The head ends
in the same way, with unit 0's ``ri`` on the return line in place of the channel track it used
before. The enables drop from their gate columns to tracks 4 (``t``) and 6 (``tb``), where the
latch outputs land.

Each range latch sits above its own unit, latch 0 above unit 0 in the head. The range latches are
13.69 µm wide, wider than a unit, so latches 1 to 6 follow each other 0.2 µm apart, each moved
east in 0.3 µm steps where its jogs would come too close to its unit's columns, and latch 6 ends
9.5 µm past the east end of unit 7, which sets the stage's width. Latch 0 starts 3.1 µm east of the
tap buffer, and neighbouring range latches jog at levels 0.5 µm apart, since a latch can drift more
than a unit east of its own.
The coarse latches sit above their drivers and the fine latches east of them. A latch output drops
on metal4 from its track to a metal5 jog between the rows and down again to its load's track, at a
column of its own net, so it crosses no other net's column. The last unit needs no latch, and its
enables and return input are tied to the rails by a metal2 column 0.4 µm east of the row.

The kit row runs from 46.41 to 91.05 µm. The pulse's input inverter (inv_2) sits right above the
tap buffer's ``early`` column, which rises to it on metal4. West of that inverter lie
the load-enable latch and the common pulse logic, with the delay chain running west, and then the
fine and coarse drivers. The range driver sits east of it, and ``early`` runs on to its and2_2 on
the same metal3 level. The coarse and fine groups each have two load pulse lines along their own
latches on metal3, ten tracks apart, since they switch against each other, and the range group has
only ``pulse_b_range``, on track 9 with the tracks beside it empty. The coarse and fine lines come
down from the kit row in the 3.95 µm gap between the two groups, the range line in the gap east of
the tap buffer. The kit row's supply is ``vdd_load``, a metal1 rail
along the whole top edge of the stage.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - place
   * - ``in``
     - metal3
     - the link between unit 0's exit and forward gates, x = 99.3 µm
   * - ``out``
     - metal3
     - the fine inverter's output pad under the tap buffer's input, x = 80.3 µm
   * - ``tap``
     - metal4
     - top edge, above the tap buffer
   * - ``r0`` to ``r6``, ``c0`` to ``c3``, ``f0`` to ``f4``
     - metal3
     - the data track of each latch in row B
   * - ``ld``
     - metal1
     - the D pin of the dlhq_1 in the kit row
   * - ``vdd``, ``vss``
     - metal1
     - the rails at the west edge
   * - ``vdd_load``
     - metal1
     - the kit row's rail at the west edge

The code lines are ports at their latches. The line above the stage runs them along the row.

Both ``in`` and ``out`` sit in the head, 18.9 µm apart with ``out`` to the west. In a line of
abutting stages the wire from one stage's ``out`` to the next stage's ``in`` is therefore one stage
width less 18.9 µm (166.1 µm) when each stage's successor abuts its west edge, and 204.0 µm when it
abuts the east edge, so the line should run westward. The signal has to cross one stage width per
stage, so this wire stays about as long as the stage is wide whatever is done inside the stage.
Only a narrower stage shortens it (see What is left).

Every device has its schematic width. Three widths do not split into equal fingers on the 5 nm
grid: the fine cell's output PMOS (2.925 µm in two fingers, twice), the coarse load's NMOS pull-down
(1.425 µm in two fingers) and the bench driver's output PMOS (5.85 µm in four fingers). Each is
drawn as two parallel devices whose fingers differ by 5 nm (for example 2.92 µm plus 2.93 µm), which
LVS merges into the exact width. The head keeps the coarse switches in two fingers, because in one
finger their drain would be an end strip with more junction area.

Line floorplan
--------------

The eight stages are stacked in one column, all in the same orientation, at a pitch of 36.0 µm.
The drawn stage is 35.18 µm tall, so 0.82 µm is left between one stage's ``vdd_load`` rail and the
next stage's ``vss`` rail. The column is 194.5 µm wide and 288 µm tall. The line driver ``drv`` sits
one pitch below stage 1, where a stage 0 would be, and the ninth stage's range unit that loads
``p8`` sits one pitch above stage 8, so every stage input sees the same wire. The replica tap
buffer of the line input sits beside the driver. The detector and both multiplexers are placed
west of the column at mid-height, and the code line buffers and the load window below the driver.

Every wire of the plan is costed at the magic extraction deck's high-capacitance coefficients for
an isolated line of minimum width, because t0 at slow is the tightest figure. The table gives the
coefficients we used (area and perimeter terms to substrate, no neighbours).

.. list-table::
   :header-rows: 1

   * - layer
     - width (µm)
     - area (aF/µm²)
     - perimeter (aF/µm)
     - per length (aF/µm)
   * - metal4
     - 0.2
     - 9.736
     - 31.977
     - 65.9
   * - metal5
     - 0.2
     - 7.782
     - 30.269
     - 62.1
   * - TopMetal1
     - 1.64
     - 6.170
     - 40.652
     - 91.4

Stage to stage. ``out`` lies at (80.32, 10.51) µm and ``in`` at (99.26, 9.25) µm in the stage.
The wire leaves ``out``'s metal4 column on metal5, rises over its own stage at x = 80.32 µm
(24.0 µm), crosses 18.9 µm east on metal4 in the gap between the stages and drops on metal5 at
x = 99.26 µm into row A of the next stage (10.3 µm), where no metal5 is drawn below the latch
jogs. That is 53.2 µm and 3.4 fF, the figure that ``spice/line.spice`` puts on ``in`` and ``p1``
to ``p8`` and that the stage bench puts on the stage under test's input and output. Neither
column meets a metal5 jog of the stage, since the coarse and fine latches jog west of x = 78 µm
and the range latches east of x = 94 µm.

Taps. The tap leaves each stage at (88.73, 34.43) µm on metal4. Its route runs on metal5 in the
channel from x = 81 to 94 µm, which no stage uses on metal5, up or down the column to row A of
stage 5, and there turns west on metal5 below stage 5's latch jogs to the detector and the
multiplexers, about 93 µm away. The line input's replica tap starts one pitch below stage 1. The
vertical runs are then 149.6 µm (``t0``), 113.6, 77.6, 41.6, 5.6, 30.4, 66.4, 102.4 and
138.4 µm (``t8``). Every route, both detector inputs included, is padded to the longest,
``t0``'s 243 µm, which holds 15.1 fF. The lanes are 2.6 µm apart, and their coupling to each
other is left to the extraction of the drawn line.

Code lines and ``ld``. The latches and the load-enable latch sit at the same place in every
stage, so each code line climbs the column on TopMetal1 straight over its latches (metal5 there
would cross the latch jogs) and drops to the latch's data track in each stage. From the buffers
20 µm below stage 1 to stage 8 a code line is 295 µm long and holds 27.0 fF, and ``ld`` 303 µm
and 27.7 fF. The block of wire estimates in ``spice/walphase.spice`` takes these figures for
``t0`` to ``t8``, the code lines and ``ld``. Its other estimates belong to the blocks around the
line and are not part of this plan.

Wire load of the shortest path
------------------------------

Before drawing, we estimated the path's wires from the floorplan: about 25 µm of metal3 for the
coarse node along the coarse loads and unit 0, about 35 µm for the fine cell's inner node along its
31 loads, and short tracks for the other nodes. At about 0.08 fF/µm that came to 2 to 3 fF on each
long node, against the 0.5 to 1 fF of the schematic's estimates, which we expected to cost a few
picoseconds at slow.

The extraction found far more, because every terminal reached its track through a column of 2 to
7 µm of metal2 or metal4, and because tracks and columns of nets that switch together coupled. The
table gives the wiring capacitance of each node of the shortest path, summed over every neighbour
in the extracted netlist, for the first drawn stage (commit 733d745), for the last stage in the
channel style (commit b841439) and for the stage with the head (commit 0a5b95b). Commit 8add18b
separated the path's tracks by empty tracks, put each on the track nearest most of its terminals
and gave the fine inverters and the coarse loads a single middle drain, and b841439 split the three
off-grid widths into two devices each. The figures of 0a5b95b come from ``signoff extract
signoff/stage.toml stage`` with the layout set in a working copy of the configuration.

.. list-table::
   :header-rows: 1

   * - node
     - schematic estimate (fF)
     - 733d745 (fF)
     - b841439 (fF)
     - 0a5b95b (fF)
   * - ``in`` (unit 0 fi)
     - none in the stage
     - 7.8
     - 8.9
     - 2.9
   * - unit 0 ``x``
     - 0.5
     - 10.6
     - 8.1
     - 3.3
   * - ``coarse``
     - 1
     - 20.6
     - 17.2
     - 6.5
   * - fine ``n``
     - 1
     - 17.4
     - 13.7
     - 8.7
   * - ``out``
     - 1
     - 9.0
     - 7.9
     - 3.3

The path's nodes hold 24.6 fF together, against 55.7 fF on b841439. Most of what is left belongs to
the devices themselves, such as drain strips beside their own gates and beside the vdd strips of
the same PMOS, and gate bars over the n-well. About half of the fine node is its 31 loads, whose 16
drains sit 2.27 µm apart, since the floating source of every load needs its own diffusion (a copy
of the script with only two loads drawn, made while the head was first drawn, left 4.2 of the
node's 8.9 fF). On the first head (commit ce48016) the nodes held 27.0 fF. Drawing the fine node
on metal3 instead of metal2 was tried and made it heavier (9.8 fF against 8.9 fF), because every
via stack then needs a metal2 pad of the minimum area.

With 2 fF added to one node at a time in the slow deck that ``signoff sim`` wrote for 0a5b95b (run
by hand with ngspice), t0 grew by 2.2 ps per fF on ``x``, 2.0 on ``coarse``, 1.6 on ``n`` and 1.3
on ``in`` and ``out``.

The whole stage holds 876.4 fF of wiring on 0a5b95b, 869.9 fF on b841439 and 932.6 fF on 733d745
(figure ``stage.wiring_fF`` of each run). The drawn bench driver holds 10.2 fF in 102.6 µm².

Range units
-----------

Up to commit 9cf9e03 the range units 1 to 7 were drawn in the channel style, 16.84 µm each, and
every terminal reached its track through a long column. Commit 09dd375 redrew them like unit 0 of
the head (Floorplan), 11.28 µm each, which took the stage from 225.5 µm to 185.1 µm. The table
gives the wiring of each node of a range unit in the extracted stage, summed over every neighbour,
from ``signoff extract signoff/stage.toml stage`` on each commit. The forward net ``fwd1`` is
unit 1's ``fo`` and unit 2's ``fi``, and the return net ``ret2`` is unit 2's ``ro`` and unit 1's
``ri``. The schematic's estimates are 0.5 fF on each of these three nets and none on the others.

.. list-table::
   :header-rows: 1

   * - node
     - 9cf9e03 (fF)
     - 09dd375 (fF)
   * - forward net ``fwd1``
     - 16.14
     - 5.67
   * - return net ``ret2``
     - 10.83
     - 5.11
   * - unit 2 ``x``
     - 8.07
     - 3.70
   * - unit 1 stack nodes ``nf``, ``nx``, ``nr``
     - 4.97, 5.59, 4.80
     - 1.63, 1.63, 1.64
   * - unit 1 ``t``, ``tb``
     - 11.54, 9.02
     - 6.26, 5.60
   * - whole stage
     - 920.9
     - 746.2

A range step adds one forward net and one return net, which now hold 10.8 fF together against
27.0 fF before. A third of what is left is capacitance to ``vdd`` (1.55 fF on ``fwd1`` and
1.80 fF on ``ret2``), since the forward line runs along the n-well edge and the return line over
the n-well. The first return line, 0.42 µm above mid, coupled 2.4 fF to the forward line, and at
0.85 µm the coupling is 0.9 fF. The head's path nodes moved little: ``in`` from 2.87 to 3.05 fF and
``coarse`` from 6.54 to 6.67 fF, where unit 0's return line now passes over them.

The range unit was timed with a deck of our own, cut from the stage bench. It keeps two points of
code 0 at the 6 ps step limit of the bench's first run, for t0, and the bench's last run without
its longest-path point (ranges 0 to 7 at coarse 0 and fine 0, 3.5 ns periods from range 3 on, the
20 ps step limit), with a 2.5 ns tail. Deck and configuration lie under ``build/`` and are not
committed. The configuration is a copy of the stage's that names this deck as its bench, so models,
corners and the extracted netlist came from signoff (``signoff sim CONFIG stage --corner tt``, and
the same with ``fast`` and ``slow``). At slow the layout of 9cf9e03 needed a 3.5 ns tail, since its
last edge came after 2.5 ns. The runs were made on commit 9cf9e03, whose layout is that of 21f3289, and
on the working copy that became 09dd375. The range unit is the mean of the seven rising-edge steps,
and the table gives the least and greatest step in brackets. Every figure comes from the extracted
layout.

.. list-table::
   :header-rows: 1

   * - corner
     - range unit 9cf9e03 (ps)
     - range unit 09dd375 (ps)
     - schematic (ps)
     - t0 9cf9e03 (ps)
     - t0 09dd375 (ps)
   * - tt
     - 103.4 (99.9 to 107.2)
     - 80.4 (76.7 to 85.6)
     - 78.0
     - 142.5
     - 142.9
   * - fast
     - 75.6 (71.9 to 80.1)
     - 59.1 (54.6 to 64.2)
     - 59.0
     - 102.8
     - 103.1
   * - slow
     - 145.1 (140.1 to 144.7)
     - 111.7 (107.6 to 115.9)
     - 107.1
     - 202.3
     - 202.9

The drawn range unit is now 3 % over the schematic's at tt, 4 % at slow and equal to it at fast.
The steps alternate between about 77 and 85 ps at tt, because the forward and return edges change
direction from one unit to the next, and the NAND gates rise and fall at different speeds. The
channel-style units alternated in the same way (100 to 107 ps at tt). t0 grew by 0.4 ps at tt,
0.3 ps at fast and 0.6 ps at slow, from the return line over ``in`` and ``coarse``. The whole stage
bench gave the same range unit and t0 at tt on 09dd375 (Extracted figures).

At slow the range points come out of order, because the code load is late there (Extracted
figures). Point 2 still has a 1.875 ns period, so on 09dd375 it took point 3's code, and steps 2
and 3 read 226.5 and −0.4 ps. On 9cf9e03 three points took the next code. The mean holds all the
same, since points 0 and 7 keep their own codes, and the brackets at slow give only the steps of
one range.

Extracted figures
-----------------

Every figure here comes from the extracted layout.

Early figure. The leaf cells of the delay path (``rdu``, ``fine`` and ``cdu``, as drawn on commit
733d745) were extracted first and run in the stage bench with the schematic latches, tap buffer
and top-level wire estimates (``signoff sim`` with a configuration that lists those extracted
netlists, at slow). The bench printed no figures, because it found no output edge at fine code 31
(point 7 of its first run). The same deck, cut to code 0 and run by hand with ngspice,
gave t0 = 280.0 ps at slow (284.6 ps rising, 275.4 ps falling).

Whole stage. ``signoff run signoff/stage.toml`` on commits 733d745, 8add18b, 032fd09 (whose
layout is that of 8add18b) and b841439 passed DRC, LVS and extraction, but the stage bench printed
no figures at any corner, so each run ended SIGNOFF OPEN on the row's open item. The load pulse
did not load the codes: range latch 0 did not switch and the fine loads did not switch at point 5.
On 0a5b95b only DRC (``signoff run signoff/stage.toml --only drc``) and the match of ``signoff
extract`` were run with the layout set, and the whole stage bench was not run. A probe of the tt deck of 8add18b, run by hand, showed why.
The pulse NAND's output fell, but ``pulse_b`` fell only to 0.40 V, so the latches' PMOS pass gates
barely opened. The drawn pulse lines carry 35 and 34 fF of wiring on 8add18b and b841439 (59 and
78 fF on 733d745, where they ran on adjacent tracks, and 34.2 and 33.4 fF on 0a5b95b), against
3 fF each in the schematic.

The shortest path alone was timed by hand on the decks of the b841439 run, cut to code 0 and run
with ngspice, since the bench gives no figure while its load checks fail. The decks of the 8add18b
run gave 251.9, 177.4 and 127.4 ps.

On commit 0a5b95b the path was timed with a deck of our own that keeps only the stage bench's first
point: three stages in a row (conditioning, under test, load) driven by ``drv`` through 50 Ω, all
codes 0, the latch start states of the bench, one 1.875 ns clock period, the 6 ps step limit of the
bench's first run, and t0 as the mean of the rising and falling delays from ``s1`` to ``s2`` at half
supply. It ran through ``signoff sim`` with a copy of the stage's configuration that sets the layout
and names this deck as its bench, so the models, corners and extracted netlist came from signoff
(``drv`` from its schematic). The same deck gave 253.4 ps at slow on b841439, the figure of the
hand run above.

.. list-table::
   :header-rows: 1

   * - corner
     - t0 0a5b95b (ps)
     - rising (ps)
     - falling (ps)
     - t0 b841439 (ps)
     - schematic t0 (ps)
   * - slow
     - 202.3
     - 204.5
     - 200.2
     - 253.4
     - 194.6
   * - tt
     - 142.6
     - 144.2
     - 141.0
     - 178.4
     - 138.9
   * - fast
     - 102.8
     - 103.6
     - 102.0
     - 128.1
     - 101.5

The row allows 210 ps at every corner, so the drawn path now meets it with 7.7 ps to spare at slow,
and the drawn wiring adds 4 % to t0 at slow and 1 to 3 % at tt and fast. The bench joins its three
stages at their ports, so these figures leave out the wire between stages. With 11.6 fF added at
``s1`` and ``s2``, the capacitance of a 0.2 µm line of 204.5 µm at Magic's metal5 coefficients
(7.1 aF/µm² and 27.5 aF/µm of edge), the same deck gave 216.9 ps at slow on 0a5b95b. A line of
these stages would therefore miss the row by about 7 ps at slow.

Stage bench on the drawn stage. Once the load pulse had been mended (next paragraph and the design
notes' failure entries on the load pulse), ``signoff run signoff/stage.toml`` on the working copy
that became commit 21f3289 printed figures at tt and fast, and ``signoff sim signoff/stage.toml
stage --corner slow`` on the same working copy, with the bench's longer last run, at slow. The
drawn stage then holds 34.1 fF on ``pulse`` and 38.5 fF on ``pulse_b``, and the path's nodes the
wiring of 0a5b95b. The CI run in the design notes repeats these runs. The last column comes from
``signoff sim signoff/stage.toml stage --corner tt`` on the working copy that became commit
09dd375, with the range units redrawn. The bench was not run at slow and fast on that layout.

.. list-table::
   :header-rows: 1

   * - figure (extracted stage)
     - slow, 21f3289
     - tt, 21f3289
     - fast, 21f3289
     - tt, 09dd375
   * - t0 (ps)
     - 202.28
     - 142.52
     - 102.75
     - 142.94
   * - range unit (ps), schematic in brackets
     - no figure (see below)
     - 103.4 (78.0)
     - 75.6 (59.0)
     - 80.4 (78.0)
   * - coarse step / fine step (ps)
     - 25.60 / 1.173
     - 19.16 / 0.864
     - 14.05 / 0.680
     - 19.18 / 0.866
   * - fine range over largest coarse step
     - 1.40
     - 1.39
     - 1.47
     - 1.40
   * - load pulse width (ps)
     - 239.8
     - 166.2
     - 114.3
     - 166.8
   * - code load margin (ps), schematic in brackets
     - −171.1 (28.9)
     - 173.7 (274.3)
     - 385.8 (452.3)
     - 176.4 (274.3)

The row holds at every corner. The other figures show what the drawn stage still lacks before it
can go into the benches of walphase. On 21f3289 the drawn range units, still in the channel style,
were a third slower than the schematic's, and on 09dd375 they are 3 % over it at tt (Range units).
On 21f3289 at slow the code load came 171 ps after the falling edge had entered
the stage, so in the bench's last run each range point took the next point's code and the range
units read from 1.9 to 293.8 ps. Part of that delay is the pulse's input: the tap buffer's
``early`` node runs about 75 µm to the kit row's west end.

How much pulse wiring the circuit takes was checked on the schematic at slow, with the two pulse
estimates raised (``signoff sim`` on copies of the stage deck, which were not committed). The code
load margin, 23.6 ps with the 3 fF estimates, falls to −9.5 ps with 8 fF on each line and to
−55.7 ps with 12 fF, and with 20 fF the latches no longer switch. The margin reaches zero near 6 fF,
so the drawn lines were about six times too heavy for that pulse, which the circuit was then
changed to drive.

Extracted figures of the grouped code load
------------------------------------------

The stage bench now times the code load by latch group. At the 533 MHz lock code, the code whose
rising stage delay lies nearest 234.4 ps at the bench's corner, it moves every latch both ways
and takes, for each group, the last latch to land against the falling edge at the group's node
(``in`` for the range latches, ``coarse`` for the coarse latches, the fine node ``n`` for the fine
latches). It also plays a stopped move from the longest code (7, 4, 31) to the lock code, whose
margins are taken against the restart's first falling edge and come out near 12 ns. The extracted
figures come from ``signoff run signoff/stage.toml`` on commit 03963c4 (SIGNOFF PASS), the
schematic figures from ``signoff sim benches/design.toml stage --corner C`` on the same circuit
and bench. Both carry the planned 3.4 fF stage-to-stage wire.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, schematic
     - tt, extracted
     - slow, schematic
     - slow, extracted
     - fast, schematic
     - fast, extracted
   * - t0 (ps)
     - 141.95
     - 145.93
     - 199.41
     - 207.61
     - 103.33
     - 104.91
   * - lock code
     - (0, 4, 12)
     - (1, 0, 8)
     - (0, 1, 5)
     - (0, 0, 20)
     - (1, 4, 16)
     - (1, 4, 16)
   * - range load margin (ps)
     - 197.6
     - 100.2
     - 6.9
     - −159.0
     - 340.9
     - 253.9
   * - coarse load margin (ps)
     - 312.9
     - 247.8
     - 146.3
     - −71.6
     - 490.4
     - 375.1
   * - fine load margin (ps)
     - 343.2
     - 233.3
     - 128.8
     - −88.9
     - 524.6
     - 340.9

Every group meets its rule on the schematic at the three corners, the range group by only 6.9 ps
at slow. On the drawn stage the groups meet at tt and fast and miss at slow (Code load at slow on
the drawn stage).

Code load at slow on the drawn stage
------------------------------------

In the second grouped drawing every group's pulse came from an and2_2 of its own, beside the
nand2_2 that drove the group's pulse_b line, so the NMOS pass gates of every latch opened one gate
after ``tap_d`` rose. The coarse and fine groups keep that driver, and the range group has had its
own latch and driver since attempt 3 (below).
The schematic carries the drawn wiring of the load path: the latches' ``sb``, ``s`` and ``nq``
nodes in the leaf cells, the coarse and fine ``on`` lines in ``cdu`` and ``fine``, and the latch
outputs, pulse lines, ``tap_early``, ``tap_b``, ``tap_d`` and ``armed`` in the stage's wire
estimates. Each value is the summed wiring of that net in the extraction of commit 03963c4 (for
example 11.8 fF on a range latch's ``sb``, 30 fF on a coarse ``on`` line and 19.7 fF on
``pulse_b_range``). LVS still matches against copies without these estimates.

Where the time goes
~~~~~~~~~~~~~~~~~~~

We probed the extracted slow deck of commit 03963c4 with the stage bench's last run alone (the
stopped move and the moves at the lock code (0, 0, 20)), cut from the deck that ``signoff sim
signoff/stage.toml stage --corner slow`` wrote and run by hand with ngspice. The table gives each
node's crossing of half supply after ``out`` rose, in move A, where every latch but ``r0``
switches and the range latches take a one.

.. list-table::
   :header-rows: 1

   * - node
     - after out's rise (ps)
   * - tap buffer ``ab``, ``tap_early``
     - 64, 135
   * - ``tap_b``, ``tap_d``
     - 209, 272
   * - ``pulse_b_coarse``, ``pulse_b_fine``, ``pulse_b_range``
     - 392, 411, 432
   * - ``pulse_range``
     - 452
   * - ``pulse_coarse``, ``pulse_fine`` (inv_1 behind pulse_b)
     - 577, 610
   * - range latch ``sb``, ``s``, ``t``, ``tb``
     - 551, 651, 719, 814
   * - falling edge at ``in``
     - 719

The pulse opens 432 ps after ``out`` rises, of which 272 ps are spent before ``tap_d``. A range
latch that takes a one then needs three gates in series after ``sb`` (``s``, ``t`` and the NAND
that drives ``tb``), each about 100 ps with the drawn loads, and lands at the 10 % point of ``tb``
about 870 ps after ``out`` rose. The last coarse and fine latches were the ones taking a zero,
which passes through the NMOS, whose pulse came from an inverter 185 to 200 ps behind the heavy
pulse_b line.

Attempts
~~~~~~~~

Each figure below is from ``signoff run signoff/stage.toml`` (SIGNOFF PASS) on the commit
named, extracted stage at slow, lock code (0, 0, 20), with the planned 3.4 fF stage-to-stage wire.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - commit
     - range (ps)
     - coarse (ps)
     - fine (ps)
     - t0 (ps)
   * - 1
     - grouped code load, a pulse gate and driver for each latch group
     - 03963c4
     - −159.0
     - −71.6
     - −88.9
     - 207.61
   * - 2
     - coarse and fine pulses from their own and2_2, drawn load-path wiring in the schematic
     - ad1f96d
     - −171.2
     - 64.7
     - 6.1
     - 207.61
   * - 3
     - range latch of two cross-coupled OAI gates on ``pulse_b_range`` alone, range pulse from an
       and2_2 on ``early`` and an inv_8
     - c66f1fe
     - 43.5
     - 71.8
     - 14.3
     - 207.53

Attempt 2 moved the coarse and fine groups by 136 and 95 ps and cost the range group 12 ps,
because ``tap_d`` now drives two more gates. Only the range group still misses.

For the range group we tried three changes on the schematic only, with the same hand-run probe on
decks that hold the schematic netlists of ad1f96d and the change. None was drawn.

.. list-table::
   :header-rows: 1

   * - schematic at slow, probe
     - range (ps)
     - coarse (ps)
     - fine (ps)
   * - ad1f96d as committed
     - −256.7
     - −94.8
     - −303.2
   * - a second nand2_2 and and2_2 on the range lines, from ``tap_d``
     - −168.1
     - −123.4
     - −328.7
   * - the same, with ``tap_copy`` an inv_8
     - −159.2
     - −113.7
     - −320.1
   * - the same pair, from an inv_4 of its own on ``tap_b``
     - −151.9
     - −135.3
     - −339.1

Paired range gates gain 89 to 105 ps for the range group, but every variant loads ``tap_d`` or
``tap_b`` and costs the other groups 17 to 41 ps. On the drawn stage that would take the fine
group below zero, so none of them is enough alone.

Figures of attempt 2 at the three corners. The extracted figures are from ``signoff run
signoff/stage.toml`` on commit ad1f96d (SIGNOFF PASS), the schematic figures from ``signoff sim
benches/design.toml stage --corner C`` on the same commit, each at the lock code that the bench
found at its corner.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, schematic
     - tt, extracted
     - slow, schematic
     - slow, extracted
     - fast, schematic
     - fast, extracted
   * - t0 (ps)
     - 141.92
     - 145.93
     - 199.37
     - 207.61
     - 103.31
     - 104.91
   * - lock code
     - (1, 0, 14)
     - (1, 0, 8)
     - (0, 1, 5)
     - (0, 0, 20)
     - (2, 0, 10)
     - (1, 4, 16)
   * - range load margin (ps)
     - 54.1
     - 93.5
     - −278.2
     - −171.2
     - 241.8
     - 250.3
   * - coarse load margin (ps)
     - 245.9
     - 338.3
     - −112.3
     - 64.7
     - 439.0
     - 424.9
   * - fine load margin (ps)
     - 126.3
     - 336.7
     - −341.0
     - 6.1
     - 362.8
     - 356.1

The schematic with the drawn wiring is pessimistic against the extraction, by 86, 160 and 309 ps
for the three groups on ad1f96d. Most of the carried wiring on the load lines is coupling between
neighbouring lines of one group (12 fF to each neighbour of a coarse ``on`` line, 5 to 6 fF
between fine ``on`` lines), which the schematic puts to ground while the neighbours in the bench's
moves mostly switch with it, and the kit's ``cparasitic`` adds 10 % at slow. The schematic
therefore bounds the drawn code load rather than predicting it.

Attempt 3: the OAI range latch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The range latch is now two cross-coupled OAI gates, ``t`` = OAI(``pulse_b_range``, ``db``, ``tb``)
and ``tb`` = OAI(``pulse_b_range``, ``d``, ``t``), where ``db`` comes from a small inverter on the
code line. While the pulse line is high each gate inverts the other's output, so the pair holds its
bit. While it is low, the output whose series PMOS sees a low code input rises one gate after the
pulse line falls, and the other output falls only after it, through the NMOS that the first one
drives. For example, a one written over a zero raises ``t`` first and then pulls ``tb`` down, so
``t`` and ``tb`` still pass through both high while a range unit changes. No output fights the
write, because the rising output's pull-down is open for the whole pulse. A weak NMOS
(0.15 µm by 0.5 µm), gated by the other output, holds the low output while the code line differs
from the stored bit between pulses. The latch lands two gates after the pulse instead of four
(pass gate, ``s``, ``t`` and the NAND for ``tb``), and it takes no ``pulse_range`` line. It has
no node ``sb`` or ``s``, so the stage bench starts the range latches on ``t``, and the loop and
switch decks start and read them on the stage's ``tb`` nets.

The range pulse now comes from an and2_2 on ``early`` and ``armed`` and an inv_8, which pulls the
line down through one wide NMOS. The nand2_2 on ``tap_d`` came after ``tap_in`` and ``tap_copy``
and pulled the line down through a stack. ``tap_d`` now drives only the coarse and fine gates,
which gained 7 and 8 ps at slow. The and2_2 adds one gate to ``early`` and so to the tap buffer's
second inverter. In a probe of the schematic at slow, run by hand, ``early`` crossed half supply
4.2 ps later and the tap 7.2 ps later after ``out`` rose than on ad1f96d. The line input's replica
tap in the top level carries the same and2_2 (its ``armed`` input tied low, as it is outside the
load window), and the line test checks that the replica's gates on its ``early`` match the
stage's.

The latch is drawn in the channel style with 14 devices and is 13.69 µm wide. The stack nodes of
the NMOS side sit on tracks 0 and 1 and those of the PMOS side on tracks 6 and 7, each beside its
own devices. The pulse line is on track 9 with tracks 8 and 10 empty, ``tb`` on track 11 and ``t``
on track 13. The drawing went through three versions, all run with ``signoff sim
signoff/stage.toml stage --corner slow`` on working copies (extracted, range group at slow).

.. list-table::
   :header-rows: 1

   * - drawing
     - ``pulse_b_range`` (fF)
     - ``t0`` (fF)
     - range (ps)
   * - stacks 3.6 µm (PMOS) and 2.5 µm (NMOS), holding NMOS gated by the pulse line, stack nodes
       on the old latch's tracks
     - 51.6
     - 13.2
     - −8.7
   * - stacks 4.6 µm and 3.5 µm, holding NMOS gated by the other output
     - 35.8
     - 15.6
     - 21.3
   * - the same, with the tracks as above (commit c66f1fe)
     - 33.4
     - 12.2
     - 43.5

The holding NMOS first took the pulse line, and their two metal4 columns per latch climbed across
the whole channel to it. The stack nodes first lay on the tracks of the old latch's ``sb``, ``s``
and ``nq``, far from their own devices, and ``nb`` ran beside the pulse line (6.0 fF of coupling).

Extracted figures of attempt 3 come from ``signoff run signoff/stage.toml`` on commit c66f1fe
(SIGNOFF PASS), schematic figures from ``signoff sim benches/design.toml stage --corner C`` on the
same commit, each at the lock code that the bench found at its corner, with the planned 3.4 fF
stage-to-stage wire.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, schematic
     - tt, extracted
     - slow, schematic
     - slow, extracted
     - fast, schematic
     - fast, extracted
   * - t0 (ps)
     - 141.90
     - 145.88
     - 199.34
     - 207.53
     - 103.29
     - 104.87
   * - lock code
     - (0, 4, 12)
     - (0, 4, 11)
     - (0, 1, 5)
     - (0, 0, 20)
     - (2, 0, 13)
     - (1, 4, 16)
   * - range load margin (ps)
     - 241.3
     - 201.4
     - 74.5
     - 43.5
     - 377.1
     - 344.5
   * - coarse load margin (ps)
     - 345.7
     - 240.6
     - 198.7
     - 71.8
     - 565.6
     - 426.5
   * - fine load margin (ps)
     - 395.0
     - 236.8
     - 212.3
     - 14.3
     - 573.8
     - 358.0
   * - ``t`` and ``tb`` both high, rising and falling code (ps)
     - 56.4, 54.8
     - 72.2, 71.5
     - 77.7, 75.4
     - 100.4, 99.0
     - 41.5, 40.2
     - 52.3, 52.1

A probe of the extracted slow stage of c66f1fe, run by hand on a deck of our own (the bench's three
stages, every range latch taking a one at once), shows where the time now goes, each figure after
``out`` rose: ``tap_early`` 135 ps, ``pulse_on`` 322 ps, ``pulse_b_range`` 408 ps (at half
supply), every ``t`` past 90 % by 664 ps and every ``tb`` below 10 % by 671 ps. On ad1f96d the range
pulse line crossed half supply at 432 ps and ``tb`` at 814 ps (Where the time goes).

At slow the range group gains 214.7 ps on the drawn stage, and every group meets its rule at the
three corners. The fine group keeps only 14.3 ps at slow. The coarse and fine figures at tt moved
from 338.3 and 336.7 ps (commit ad1f96d) because the bench found another lock code there, (0, 4, 11)
against (1, 0, 8). The schematic carries the range group's drawn capacitance to the rails and code
lines only (the wire estimates of the stage netlist), and at slow it gives the range group 31.0 ps
more than the extracted stage. The coarse and fine groups keep the first grouped drawing's
estimates and gain 126.9 and 198.0 ps on the schematic at slow, where the bench also finds another
lock code, so the schematic is no bound on the drawn code load.

The drawn stage now holds 424 devices and 231 nets in netgen's final count. It is 194.5 µm by
35.2 µm (6,843.9 µm²) and holds 872.1 fF of wiring, against 6,526 µm² and 792.1 fF on ad1f96d.
Most of the growth is the range latches, each 1.29 µm wider and with two more devices, whose
outputs also carry more wiring (12.2 and 13.0 fF on ``t0`` and ``tb0``, against 6.3 and 5.6 fF on
unit 1's enables on commit 09dd375). The path's nodes hold 3.05 fF (``in``), 6.67 fF
(``coarse``), 8.65 fF (``n``) and 3.19 fF (``out``), and t0 at slow is 207.53 ps against
207.61 ps on ad1f96d, so the delay path took no load.

In that run the stage bench took 544 s (tt), 500 s (slow) and 526 s (fast), the three corners side
by side, and the whole sign-off 9 minutes 14 seconds.

What is left
------------

The stacked floorplan (Line floorplan) takes the stage-to-stage wire from the 166.1 µm of a row of
stages to 53.2 µm, and the extracted stage met row ``stage_shortest_drawn`` at slow with that wire
(t0 207.6 ps, ``signoff sim signoff/stage.toml stage --corner slow`` on commit 03963c4). The wire
leaves only 2.4 ps of the row at slow, so nothing may be added to the path's nodes.

The range group meets its rule on the drawn stage at slow with 43.5 ps since attempt 3 (commit
c66f1fe). The fine group is now the tightest, with 14.3 ps at slow, so ``tap_d`` must not take
more gates. A pass-gate latch that wrote both storage nodes and took its outputs from two
cross-coupled NAND gates was tried on the schematic of ad1f96d and lost 123 ps to the doubled load
on both pulse lines. The OAI latch of attempt 3 reaches the same two gates with one pulse line that
sees only gates.

With the coupling between neighbouring lines of one group left out of the carried wiring, the
same probe gave −256.7, −9.7 and −106.1 ps, still 74 to 112 ps under the extraction for the coarse
and fine groups. We left the full drawn values in the schematic.

The range unit is 3 % over the schematic's at tt and 4 % at slow. A range step still adds 10.8 fF of wiring, and
each of its two nets runs a line about one unit long, which only a narrower unit would shorten.

Moving the pulse lines to metal5 over row B's PMOS was tried and made them worse (72 and 60 fF),
because every latch then needs a metal4 column across row B's channel to its g row.

Failures
--------

Each entry gives the symptom, its cause and the fix.

* The stage bench's stopped move never finished: a run at slow was still going after 30 minutes.
  The clock of that run was built from ``vector(edges)`` plus half a period, and ngspice's
  ``vector(n)`` holds 0 to n − 1, not zeros, so edge j came j seconds late and the run aimed at
  126 s. Every vector that the bench means as zeros is now ``vector(n) * 0``.
* With one pulse gate and driver for each latch group, the schematic at slow still missed the
  range group's rule by 108 ps at the 533 MHz lock code (0, 1, 5), while the coarse and fine
  groups kept 152 and 135 ps (``signoff sim benches/design.toml stage --corner slow`` on commit
  52287b1). A range latch lands only when both ``t`` and ``tb`` have settled, and its output
  stage takes about 100 ps from one to the other, so the last range latch landed 803 ps after
  ``out`` rose, against 695 ps for the falling edge to reach ``in``. The range group's pulse now
  comes from an and2_2 of its own rather than behind its pulse_b line, and the range latch's
  output stage is wider, which left the range group 7.1 ps at slow on the schematic (commit
  4670f96).
* On the drawn stage at slow every group still missed its rule (range −159.0, coarse −71.6, fine
  −88.9 ps on commit 03963c4), while tt kept 99 ps or more. The coarse and fine pulses came from
  an inv_1 behind their pulse_b lines, 185 to 200 ps late, and the last latch of each of those
  groups was one taking a zero through its NMOS. Both pulses now come from an and2_2 of their own
  (commit ad1f96d, coarse 64.7 and fine 6.1 ps). The range group is not mended yet (What is
  left).
* With the drawn wiring of the load path carried into the schematic, the schematic at slow gave
  −256.7, −94.8 and −303.2 ps for the three groups where the extracted stage gives −171.2, 64.7
  and 6.1 ps (commit ad1f96d). Most of the carried wiring is coupling between neighbouring lines
  that switch together in the bench, which the schematic puts to ground. This is kept as a bound,
  and the schematic is no longer read as a prediction of the drawn code load.
* Once range latch 0 was moved 2 µm east to make room for its group's pulse drops, LVS found two
  nets merged at unit 5. The range latches drift east of their units (12.40 µm against
  11.28 µm), so the metal5 jogs of two neighbours at the same level overlapped. Neighbouring
  range latches now jog at levels 0.5 µm apart, and every range latch is kept clear of the
  other units' load columns as well as its own.
* DRC flagged three metal2 areas under the minimum of 0.144 µm² in the kit row, where a delay
  link ran at a level 0.1 µm from its output pin. Those links moved to a level 1.1 µm away.

Planted layout fault
--------------------

A planted layout slip, a patch to a copy of the drawing script that leaves out the via stack joining
the load-enable latch's output to the inverter after it, is caught by LVS: the inverter's input
floats, and ``signoff extract`` of the faulty copy reported 204 nets against 203 when it was first
built. It runs as a ``[[fault]]`` of the stage's configuration (``build = "make layout"``,
``fails = "lvs"``), which counted it as caught in the CI run on commit 995e55d and in
``signoff run signoff/stage.toml`` on the working copy that became commit 21f3289. With the pulse
logic in the new kit row, the patch was regenerated against the ``ld_s`` pins there, and
``signoff run signoff/stage.toml`` on commits 03963c4 and ad1f96d counted it as caught.

With the layout in the stage's sign-off, the extracted stage bench took 610 to 622 s at each corner
in the CI run on commit 995e55d, and the whole CI took 2,964 s, over 45 minutes. The stage's
sign-off now runs at ``nice -n 10`` beside walphase's, so it takes the cores that walphase's loop
and switch benches leave idle. The bench's stopped move and lock-code moves add one transient of
about 40 ns. On commit 03963c4 the three corners of the extracted stage bench took 599 s together
in ``signoff run signoff/stage.toml`` on a busy machine, and 482 s on commit ad1f96d. The
schematic bench takes about 5 minutes at slow.
