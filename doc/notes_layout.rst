Stage layout
============

The delay stage is drawn by one Magic script, ``layout/stage.tcl``, from the kit's MOS
generators (``sg13g2::sg13_lv_nmos`` and ``sg13g2::sg13_lv_pmos``) and six kit cells for the load
pulse. ``make layout``, which ``make all`` runs, writes ``build/gds/stage.gds`` and the bench
driver ``build/gds/drv.gds`` in about 2 s. Sign-off (``signoff run signoff/stage.toml``) runs the
kit's KLayout DRC deck, extracts the flattened layout with Magic and matches it with netgen against
copies of the stage and leaf schematics that ``make`` writes without the wire estimates
(``build/lvs/``). Extraction is capacitance only. The netlists that ``signoff/walphase.toml``
simulates are unchanged.

The drawn stage is DRC clean and matches its schematic, with 437 devices after parallel fingers
are merged and 22 ports. It is 226.6 µm by 35.2 µm (7,971 µm²). The extracted stage does not yet
work in the stage bench, because its load pulse is too weak for the drawn pulse lines, and its
shortest path is 43 ps slower than the row allows at slow (see the figures below).

Floorplan
---------

The stage is two mirrored rows of drawn cells that share the vdd rail, and a short row of kit cells.

.. list-table::
   :header-rows: 1

   * - row
     - cells, west to east
     - width (µm)
   * - A (delay path)
     - ``fine``, four ``cdu``, eight ``rdu``
     - 64.12, 4 × 6.56, 8 × 16.84
   * - B (mirrored onto A's vdd rail)
     - five fine latches (f4 to f0), ``tapbuf``, four coarse latches, seven range latches
     - 5 × 7.62, 12.29, 4 × 7.62, 7 × 11.89
   * - kit row (0.9 µm above B's vss rail)
     - inv_2, dlhq_1, inv_1, nor2_2, five inv_1, nand2_2, two inv_4
     - 30.24

Each range latch sits above its own unit, shifted about 8 µm east to clear the coarse latches. The
tap buffer sits above the east end of the fine cell, where the stage output leaves it, and the coarse
latches start above the coarse loads. The last unit
needs no latch, and its enables and return input are tied to the rails at the east end. The stage
input enters unit 0 from the west on the fine cell's side, and the coarse node runs west from
unit 0 along the coarse loads into the fine cell, whose two inverters sit at its east end. The tap
leaves upward on metal4 from the tap buffer's output column to the top edge, the side that faces
the output buffers and multiplexers.

Every drawn cell uses one frame, so cells of a row abut on their rails and tracks. NMOS devices sit
at the bottom with their gate pads up and PMOS devices at the top with their gate pads down. Between
them are 14 metal3 tracks at 0.5 µm pitch, one per net. A PMOS terminal drops to its track on
metal2 and an NMOS terminal climbs to it on metal4, so the two device rows never compete for a
column. Sources reach the metal1 rails directly, and each rail carries a substrate or well tie.
Row B's cells leave the n-well tie to row A, and a metal2 strap at the east end joins row B's vss
rail to row A's. A latch output drops on metal4 from its track to a metal5 jog between the rows and
down again to its load's track, at a column of its own net, so it crosses no other net's column.
The two load pulse lines run along row B on metal3, ten tracks apart.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - place
   * - ``in``
     - metal3
     - unit 0's fi track at the west edge of unit 0
   * - ``out``
     - metal3
     - the fine cell's out track at its east end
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

The code lines are ports at their latches. The line above the stage runs them along the row.

Every device has its schematic width. Three widths do not split into equal fingers on the 5 nm
grid: the fine cell's output PMOS (2.925 µm in two fingers, twice), the coarse load's NMOS pull-down
(1.425 µm in two fingers) and the bench driver's output PMOS (5.85 µm in four fingers). Each is
drawn as two parallel devices whose fingers differ by 5 nm (for example 2.92 µm plus 2.93 µm), which
LVS merges into the exact width.

Wire load of the shortest path
------------------------------

Before drawing, we estimated the path's wires from the floorplan: about 25 µm of metal3 for the
coarse node along the coarse loads and unit 0, about 35 µm for the fine cell's inner node along its
31 loads, and short tracks for the other nodes. At about 0.08 fF/µm that came to 2 to 3 fF on each
long node, against the 0.5 to 1 fF of the schematic's estimates, which we expected to cost a few
picoseconds at slow.

The extraction found far more, because every terminal reaches its track through a column of 2 to
7 µm of metal2 or metal4, and because tracks and columns of nets that switch together couple. The
table gives the wiring capacitance of each node of the shortest path, summed over every neighbour
in the extracted netlist, for the first drawn stage (commit 733d745) and for the present one
(commit b841439). Commit 8add18b separated the path's tracks by empty tracks, put each on the track
nearest most of its terminals and gave the fine inverters and the coarse loads a single middle
drain, and b841439 split the three off-grid widths into two devices each.

.. list-table::
   :header-rows: 1

   * - node
     - schematic estimate (fF)
     - 733d745 (fF)
     - b841439 (fF)
   * - ``in`` (unit 0 fi)
     - none in the stage
     - 7.8
     - 8.9
   * - unit 0 ``x``
     - 0.5
     - 10.6
     - 8.1
   * - ``coarse``
     - 1
     - 20.6
     - 17.2
   * - fine ``n``
     - 1
     - 17.4
     - 13.7
   * - ``out``
     - 1
     - 9.0
     - 7.9

The whole stage holds 869.9 fF of wiring on b841439 and 932.6 fF on 733d745 (figure
``stage.wiring_fF`` of each run). The drawn bench driver holds 10.2 fF in 102.6 µm².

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
no figures at any corner, so each run ended SIGNOFF OPEN on the row's open item. The load pulse did not load the codes: range latch 0 did not switch and the
fine loads did not switch at point 5. A probe of the tt deck of 8add18b, run by hand, showed why.
The pulse NAND's output fell, but ``pulse_b`` fell only to 0.40 V, so the latches' PMOS pass gates
barely opened. The drawn pulse lines carry 35 and 34 fF of wiring on 8add18b and b841439 (59 and
78 fF on 733d745, where they ran on adjacent tracks), against 3 fF each in the schematic.

The shortest path alone was timed by hand on the decks of the b841439 run, cut to code 0 and run
with ngspice, since the bench gives no figure while its load checks fail. The decks of the 8add18b
run gave 251.9, 177.4 and 127.4 ps.

.. list-table::
   :header-rows: 1

   * - corner
     - t0 (ps)
     - rising (ps)
     - falling (ps)
     - schematic t0 (ps)
   * - slow
     - 253.4
     - 257.1
     - 249.6
     - 194.6
   * - tt
     - 178.4
     - 181.2
     - 175.7
     - 138.9
   * - fast
     - 128.1
     - 129.4
     - 126.8
     - 101.5

The row allows 210 ps at every corner, so the path misses it at slow by 43 ps, and tt and fast
would pass. The drawn wiring adds about 30 % to t0 at every corner.

How much pulse wiring the circuit takes was checked on the schematic at slow, with the two pulse
estimates raised (``signoff sim`` on copies of the stage deck, which were not committed). The code
load margin, 23.6 ps with the 3 fF estimates, falls to −9.5 ps with 8 fF on each line and to
−55.7 ps with 12 fF, and with 20 fF the latches no longer switch. The margin reaches zero near 6 fF,
so the drawn lines are about six times too heavy.

What is left
------------

The channel style reaches every terminal through a long column, which suits a first clean layout
but not the path's loads. Two changes are needed before the row can be met:

* The path's devices (unit 0's exit and return gates, the coarse load switches, the fine inverters
  and the tap buffer's input) drawn as one compact group with local metal1 and poly wiring, so that
  each path node stays near the 1 fF of the schematic. The coarse load switches can sit next to the
  return gate, with their static drivers elsewhere.
* Smaller latches, drawn like kit cells and grouped beside the pulse logic, so that the two pulse
  lines reach all 16 latches within about 6 fF, or a pulse driver sized for the drawn lines. The
  second changes the circuit and is the design's decision, not the layout's.

Moving the pulse lines to metal5 over row B's PMOS was tried and made them worse (72 and 60 fF),
because every latch then needs a metal4 column across row B's channel to its g row.

Planted layout fault
--------------------

A planted layout slip, a patch to a copy of the drawing script that left out the via stack joining
the load-enable latch's output to the inverter after it, was caught by LVS: the inverter's input
floats, and ``signoff extract`` of the faulty copy reported 204 nets against 203. It ran as a
``[[fault]]`` of the stage's configuration (``build = "make layout"``, ``fails = "lvs"``) in the CI
run on commit 995e55d, which counted it as caught. It left the sign-off with the layout and comes
back with it.

In that CI run the extracted stage bench took 610 to 622 s at each corner, and the whole CI took
2,964 s, over the 45 minutes that CI must keep to. The layout is therefore out of the stage's
sign-off (``layout = ""``) until the stage bench gives a figure on it. ``make`` still draws it.
