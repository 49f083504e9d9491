Power by block
==============

The top level has one supply port for each block, so the loop bench can tell where the power goes.
Every other deck of the project ties these ports to its one supply. The loop deck gives each port a
1.2 V source of its own and reads each source's current, in the step, hold and harmonic runs on
transistors.

.. list-table::
   :header-rows: 1

   * - port
     - feeds
     - figure
   * - ``vdd_rx``
     - the receiver
     - ``power_receiver_mw``
   * - ``vdd_line``
     - the line driver, the stages' delay paths, code latches and tap buffers, the replica tap
     - ``power_line_mw``
   * - ``vdd_load``
     - the stages' load pulse logic (the line's ``vdd_load``), the code line buffers, the load
       window and the buffers of ``load`` and ``ld``
     - ``power_load_mw``
   * - ``vdd_tdc``
     - the TDC and the buffer of ``arm``
     - ``power_tdc_mw``
   * - ``vdd_pd``
     - the detector and the copies of its input buffers on t1 to t7
     - ``power_detector_mw``
   * - ``vdd_out``
     - the ten output buffers and the dummy ``obuf`` on t0
     - ``power_outputs_mw``
   * - ``vdd_mux``
     - both multiplexers
     - ``power_multiplexers_mw``
   * - ``vdd``
     - the rest: divider, line gate, select and control buffers, tie cells, the dummies on t0
     - ``power_rest_mw``

The ports follow the controller's in the port list of ``walphase``, ahead of ``vdd`` and ``vss``.
The line bench and the switch bench cut the top level down and tie every block supply to ``vdd``
there, so their decks keep one supply.

Power in service
----------------

The controller of a locked loop recounts the period once every 64 updates, that is once in 256
reference cycles, and loads the stages only when the code moves. The hold run therefore starts as
the loop runs in service: locked, the last load done and the timed recount 63 updates away (the
cosim wrapper's ``+locked`` start). Its window of 7.5 cycles holds the dither's own code moves and
loads, and no recount. The step run starts with the recount due (``+locked +recount``), since it
checks the TDC's count.

A recount's energy is taken from the TDC supply alone, which is the only block that the recount
works: the step run's energy on ``vdd_tdc`` over the whole run, less the hold run's over the same
span. Both runs have the same reference and the same TDC, so what is left is the launch, the chain,
the sampling and the reset of one count. Row ``power`` is then

   power = P(hold window) + E(recount) / (256 T)

and the bench prints both parts (``power_hold_mw``, ``recount_energy_pj``) beside it. The
controller itself runs in Icarus, so no figure here holds its power.

Results
-------

The loop bench (``signoff sim signoff/walphase.toml loop --corner C``) at 533 MHz, on the schematics
with estimated wire loads, at commit 0225a58. Each block's figure is its supply over the hold run's
window at the lock code.

.. list-table::
   :header-rows: 1

   * - supply (mW) or energy
     - tt
     - slow
     - fast
   * - receiver
     - 0.084
     - 0.075
     - 0.095
   * - line
     - 2.026
     - 1.525
     - 2.800
   * - load pulses and code lines
     - 0.438
     - 0.370
     - 0.487
   * - TDC
     - 0.048
     - 0.043
     - 0.055
   * - detector
     - 0.480
     - 0.411
     - 0.546
   * - output buffers
     - 0.889
     - 0.787
     - 0.992
   * - multiplexers
     - 0.646
     - 0.552
     - 0.746
   * - rest
     - 0.120
     - 0.107
     - 0.136
   * - hold window, sum (mW)
     - 4.732
     - 3.869
     - 5.858
   * - recount energy (pJ)
     - 8.34
     - 7.02
     - 9.68
   * - row power, in service (mW)
     - 4.749
     - 3.884
     - 5.878

Before the split the row gave 5.70, 4.66 and 6.98 mW at tt, slow and fast at commit ac068bb, from
one supply over a window that held a recount and a load without a code change. The same bench at
commit 423d28b, before the line gate came in, gave 4.671 mW for the hold window and 4.688 mW in
service at tt (receiver 0.082, line 2.025, load 0.414, TDC 0.048, detector 0.480, outputs 0.889,
multiplexers 0.646, rest 0.087), and 3.813 and 3.827 mW at slow.

At commit c314399, with the harmonic check's new tap copy, the same bench gave the same figures
within 0.01 mW for every block but the detector, whose two delay cells and trim capacitor add
0.027 mW at tt: detector 0.507, 0.436 and 0.576 mW, hold window 4.759, 3.894 and 5.889
mW, and row ``power`` 4.776, 3.908 and 5.909 mW at tt, slow and fast.

A recount costs about 8 pJ at tt, which adds only 0.017 mW over its 256 cycles. The line is half
of the total. The output buffers draw 0.89 mW at tt, of which their 50 fF pins take about
0.38 mW (ten pins at 533 MHz). The detector's 0.48 mW includes the fourteen copies of its input
buffers on t1 to t7, which keep the taps' loads equal and drive nothing.

The harmonic run of six cycles (notes "Phase paths") runs beside the step and hold runs and ends
before them: its analysis took 315 to 680 s against 430 to 890 s for the step and hold runs in the
runs above. The loop bench took 792, 812 and 942 s at tt, slow and fast at commit ac068bb, 865 and
938 s at tt and slow at commit 423d28b, and 1,423, 1,096 and 1,019 s at commit 0225a58, each from
its first deck to its last figure. The machine carried other runs beside every one of them, most of
all beside the last three, so these times compare only roughly. At commit c314399 it took 931, 933
and 1,041 s at tt, slow and fast, one corner after the other with other runs on the machine beside
them. Against commit ac068bb, before the harmonic run came in, that is 17.5 %, 14.9 % and 10.5 %
more. The harmonic run (350 and 340 s of analysis at tt and slow) still ends before the step and
hold runs (480 to 491 s), whose own analysis grew by 14 % at tt, so the growth comes from those
decks and the machine's load and not from the harmonic run.

The multiplexers' waste
-----------------------

The cut below was taken out again before it landed, because it narrowed the strobe multiplexer's
hand-over at slow (Clock and strobe multiplexer, Stopped tap chains). Row ``power`` is met without
it; the figures of the CI run are in the datasheet.

Of the blocks that the split shows, the multiplexers held the plainest waste. The clock multiplexer
has p8 selected for good, yet every branch's tap chain switched every cycle and drove the gates of
branches that never pass a phase. A branch reads only the chains of its own parity, so the chains of
a parity that no select and no enable uses now stop (notes "Clock and strobe multiplexer", section
Stopped tap chains). The clock multiplexer stops its odd chains for good, and the strobe
multiplexer on p2 stops the same four.

In the smux bench the clock multiplexer's supply went from 421.5 to 323.4 µW at tt, from 366.6 to
277.6 µW at slow and from 485.6 to 374.2 µW at fast, with its rows kept. In the loop the strobe
multiplexer stops the same chains, so the two together save about 0.2 mW at tt. That figure is an
estimate from the smux bench, since no loop run with the split supplies holds the old multiplexer.
The multiplexers draw 0.646 mW at tt in the loop bench now.

Failures
--------

**No operating point with sense sources in series.** Symptom: the first loop deck with a 0 V sense
source between the one supply and each block supply found no operating point at tt. Dynamic and
true gmin stepping and source stepping failed, with singular matrices at internal nodes of the
clock multiplexer's stacks and a TDC flop, after 290 s. Cause: the extra branch equations changed
the factorisation that the deck had only just converged with before (its dynamic gmin stepping
already had to help). Fix: each block supply has a source of its own to ground, which is how the
one supply was fed before. Dynamic gmin stepping then completes as it did.

**A row that counted a recount and a load the loop does not make in service.** Symptom: row
``power`` gave 6.15 mW at tt in CI against 6 mW. Cause: the hold run started with the background
recount due and with the controller's ``loaded_q`` low, so its short window held a TDC count and
a load without a code change, each about once in 256 cycles in service. Fix: the hold run starts as
in service and the recount's energy is spread over its interval, as above.

**Chain latches that cost what the chains saved.** Symptom: with a kit ``sg13g2_dlhq_1`` as the
stop latch of each tap chain, the clock multiplexer drew 396.5 µW at tt in the smux bench against
421.5 µW before. Cause: the kit latch's two internal inverters on ``GATE`` switch with the tap in
every branch, stopped or not. Fix: a latch of two small NMOS stacks and a cross-coupled pair, which
puts two 0.5 µm gates on ``pb`` and nothing that switches with the tap (323.4 µW).

**Harmonic flops flagging a correct lock at slow.** Symptom: at 489 MHz at slow, lock code
(0, 1, 26), tap 3's copy fell 78 ps before the harmonic flops' clock at one period (a hand run of
the hold deck), against a setup of 150 to 190 ps for ``sg13g2_dfrbp_1`` in the kit's slow Liberty.
Cause: the copy's four inverters reached the flop about 126 ps after the loaded clock buffer at
slow, and fine-heavy codes delay every falling edge. Two inverters gave 155.8 ps there (commit
423d28b) but left 101.8 ps at 1.5 periods at tt's 533 MHz code, and with the line gate (commit
0225a58) the slow figure fell to 121.2 ps. The stage's rise-fall difference spread the skew further
than the bounds allowed, so no trim could mend it. Fix: tap 3's flop samples tap 3 inverted on t0's
fall (``ck2``), where only rising tap edges lie near the clock (commit c314399, notes "Phase paths",
section on the harmonic check's tap copies). The least margin is now 137.2 ps at tt, 159.6 ps at
slow and 138.2 ps at fast.
