# walphase

walphase is an eight-phase, all-digital delay-locked loop for the DRAM PHY of a 1.2 V controller on
IHP SG13G2 (sg13_lv devices, 1.2 V ±5 %, −40 to 125 °C). A 266 to 533 MHz reference runs through
eight equal delay stages, and a controller sets one shared code so that the line delays exactly one
period. The stage outputs are eight phases 45° apart, and two identical multiplexers give the PHY its
clock (p8) and its write strobe (p2 after reset, a quarter cycle later).

A wide-range line started from an unknown code can lock to two periods. walphase avoids that by
measuring the period first: a TDC built from replica range units counts one reference period, the
range code is set from the count so that the line starts below one period, and a fixed-step search
climbs to the first early-to-late crossing. A bang-bang detector then holds the line there one fine
step at a time, and its dead-zone window tells lock. Codes the controller did not find itself are
checked against a fresh count first. While locked, a harmonic check in the detector samples tap 5
on the line input's rise and tap 3, inverted, on its fall, and a reference that jumps so that the
line no longer spans one period drops lock at once and starts a new count. A move that shortens
the line by more than a climb step is made with the line stopped, and the outputs stay closed
until lock.

```
 ref_in ──► rx ──┬──► drv ─► stage1 ─► stage2 ─► … ─► stage8
   (pad)         │     │        │ t1      │ t2            │ t8
                 │   tap0       ▼         ▼               ▼
                 │     │      obuf ×8 (50 fF), smux ×2 ─► obuf ─► clock, strobe
                 │     └──────────────► pd ◄──────────────┘ early, late, win, line_long, line_short
                 ├──► div4 ── uclk ──► ctrl (RTL) ──► range, coarse, fine codes to every stage
                 └──► tdc (88 replica range units, 22 taps) ── count ──► ctrl
```

## Results

Figures of the whole CI run of 2026-12-24 on commit 9e33a86 (`HOME=$(mktemp -d) bash .ci/run` in a
fresh clone, 4,449 s, 74.2 minutes, over the 45 minutes that CI must keep to; see the design notes,
Time of each bench in CI), the same figures as the run on commit b81fa6c, whose circuits are the
same. Its verdicts were SIGNOFF PASS for the drawn stage (`signoff/stage.toml`) and SIGNOFF OPEN for
walphase, which is not signed off: every row that failed and every part not built yet is in
`signoff/pending`. Of the walphase faults the coarse switch and logic faults were caught, while the
TDC fault, aimed at `relock_standby`, cannot be judged while that row fails at fast without it, and
is listed in `signoff/pending`. The layout slip was caught in the stage's sign-off. Every walphase
transistor figure is from the schematics, with wire loads estimated. Model figures come from the
phase-domain model fitted to the block benches of the same run at each corner, with the controller
RTL in Icarus. The stage's row is judged on its extracted layout.

| row | limit | slow | tt | fast | from |
|---|---|---|---|---|---|
| stage_shortest_drawn (ps) | ≤ 210 | 207.5 | 145.9 | 104.9 | extracted layout, stage bench (`signoff/stage.toml`) |
| stage_shortest (ps) | ≤ 210 | 199.3 | 141.9 | 103.3 | schematic, model bench's block decks |
| stage_longest (ps) | ≥ 469 | 1100 | 799.8 | 599.7 | schematic, model bench's block decks |
| fine_overlap | ≥ 1.1 | 1.51 | 1.47 | 1.58 | schematic, model bench's block decks |
| update_clock | 4 | 4 | 4 | 4 | schematic, model bench's block decks |
| one_period_model | ≤ 0 | 0 | 0 | 0 | model, fitted to the block decks (schematic), with 36 jump cases a corner |
| lock_sweep | ≥ 51 | 2923 | 2968 | 2934 | model, fitted to the block decks (schematic) |
| lock_time (cycles) | ≤ 200 | 122 | 137 | 176 | model, fitted to the block decks (schematic) |
| relock_standby (cycles), missed at fast | ≤ 64 | 23 | 44 | 74 | model, fitted to the block decks (schematic) |
| out_of_range | ≤ 0 | 0 | 0 | 0 | model, fitted to the block decks (schematic) |
| out_of_range_cases | ≥ 4 | 17 | 17 | 17 | model, fitted to the block decks (schematic) |
| random_jitter (ps rms) | ≤ 4 | 0.839 |  |  | model estimate from `.noise` and charge kicks (schematic) |
| lock_tt | ≥ 1 |  | 1 |  | schematic, loop bench (split run) |
| lock_corners | ≥ 1 | 1 | 1 | 1 | schematic, loop bench (split run) |
| one_period_transistors | 0.95 to 1.05 | 0.999 | 1.000 | 1.000 | schematic, loop bench (split run) |
| static_phase_error (ps) | ±30 | −2.68 | 0.08 | −0.45 | schematic, loop bench (split run) |
| dither (ps) | ≤ 40 | 10.20 | 8.20 | 6.36 | schematic, loop bench (split run) |
| power (mW) | ≤ 6 |  | 5.65 |  | schematic, loop bench: hold window in service and one recount a 256 cycles |
| strobe_quarter (ps) | ±30 | −3.43 | −3.20 | −3.10 | schematic, loop bench (split run) |
| duty_cycle (%) | ≤ 3 | 1.31 | 0.54 | 0.58 | schematic, loop bench (split run) |
| model_agreement (%) | ≤ 20 | 1.08 | 2.34 | 0.38 | schematic, loop bench (split run) |
| phase_spacing (ps) | ≤ 15 |  | 10.8 |  | schematic, line bench, 20 mismatch samples at tt |
| glitch_free (ps) | ≥ 650 | 743.2 | 801.6 | 843.3 | schematic, switch bench, with the ramp decks |
| dither_exchange (ps) | ≤ 40 | 12.38 | 16.13 | 13.95 | schematic, switch bench |
| logic_bench | ≤ 0 |  | 0 |  | RTL in Icarus, logic bench |
| logic_cases | ≥ 8 |  | 72 |  | RTL in Icarus, logic bench |
| logic_calibration_fail | ≥ 1 |  | 6 |  | RTL in Icarus, logic bench |
| logic_reset | ≤ 0 |  | 0 |  | RTL in Icarus, logic bench |
| logic_reset_coverage | ≥ 16 |  | 41 |  | RTL in Icarus, logic bench |

Rows not met or not built: `relock_standby` at fast (one count-boundary case of 162 at 267 MHz, in
which the check rejects the kept code and a range search follows), the seven flow rows of the
controller (no flow script yet), the two stretch rows, and `phase_spacing` with the drawn stage in
the line, which fails at tt because the drawn stage's tap buffer is slower than the replica tap on
the line input, so the line locks short and the gap from ph8 to ph1 carries the difference. The
planted TDC fault moved `relock_standby` over its limit at every corner in the run on commit
1b4cf9f, the planted coarse switch of twice its width takes `fine_overlap` under 1.1, the planted
logic fault fails `logic_bench`, and the planted layout slip fails the stage's LVS. Power at tt by
block, from the same run: line 2.10 mW, outputs 1.23 mW, multiplexers 0.85 mW, load pulses and code
lines 0.69 mW, detector 0.49 mW, receiver, TDC and the rest 0.26 mW.

The delay stage is drawn in Magic (6,843.9 µm², 872.1 fF of wiring) and signed off on its own in
`signoff/stage.toml`: DRC, LVS, extraction, and row `stage_shortest_drawn` on the extracted stage,
where every latch group's code also lands before the falling edge reaches its node at tt, slow and
fast (least margin 14.3 ps, the fine group at slow). The extracted stage is not yet in the benches
of `signoff/walphase.toml` (`layout` in `signoff/pending`). `random_jitter` is a model estimate
from `.noise` and charge kicks, labelled so wherever it appears. The reasons are in
`signoff/pending`, and the design notes hold every bench's time in that run.

The loop figures are the specification's split run: a three-cycle probe and two ten-cycle runs on
transistors, started in lock, a six-cycle run at the fine-heavy lock code of range 0 for the
harmonic check's margins, and a settling run in the model. The whole 150 ns run on transistors
(`make loop-full`) locked at tt on commit 5c05d2d, before the load enable, the tap buffers and the
present multiplexer, with a static phase error of −2.8 ps and a dither of 7.0 ps (schematic); it
is recorded in the design notes and has not been run on this design.

## Running it

The tests and the whole sign-off, as CI runs them:

    python3 -m pip install -r requirements.txt && make test

`make test` runs pytest (the measurements' known-answer tests, the build of the controller's
d_cosim wrapper, synthesis in Yosys) beside `signoff run` on every configuration in `signoff/`:
`signoff/walphase.toml` holds every row of the specification and `signoff/stage.toml` the drawn
delay stage, which `make` draws and whose sign-off runs at `nice -n 10` beside walphase's. In `signoff/walphase.toml` the `model` bench runs the stage, TDC, detector and
divider decks at the corner and then the phase-domain model with the controller RTL in Icarus; the
`loop` bench runs the specification's split run (a probe, two ten-cycle runs and a six-cycle harmonic run on transistors, and
a settling run in the model); the `line` bench runs one transistor run of the line a mismatch
sample; the `switch` bench runs short decks of the top level in which the codes move; the `logic`
bench runs the cocotb cases around the model.

Other jobs:

    make loop                          # the loop bench at tt alone
    make loop-full CORNER=tt           # the whole 150 ns loop on transistors (or CORNER=all), before a release
    make -j4 crossings                 # each block bench at the four crossings of the ranges
    signoff sim benches/design.toml BENCH --corner C   # a block bench while designing (stage, tdc,
                                       # rx, pd, div4, smux, obuf, chain, line_code, loop_full),
                                       # also at the crossings slow_cold, fast_hot_low, fast_wcs and slow_bcs

The project needs ngspice 45 with d_cosim and the Icarus shim, Icarus Verilog, xschem, Magic, Yosys,
Python with numpy, scipy, pytest and cocotb, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`,
the sign-off tool that judges every row of the specification. Its last line is the verdict, and only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | xschem leaf cells: rdu, cdu, fine, relatch, clatch, tapbuf, drv, rx, pd, div4, load_window, smux_branch, smux_out, obuf |
| `spice/` | SPICE levels above the leaves: stage, line, smux, tdc, walphase |
| `layout/` | the Magic script that draws the delay stage (and the stage bench's driver) into `build/gds/` |
| `rtl/` | controller in SystemVerilog, and its wrapper for ngspice d_cosim |
| `benches/` | ngspice block benches, the design benches' configuration and the d_cosim wrappers |
| `walphase/` | Python: measurements, the phase-domain model, and the model, loop, line, switch and jitter benches |
| `tests/` | pytest, the logic bench (its own cases, the controller cases and the wrapper's starts, on the model's plant), planted faults in `tests/faults/`, test inputs in `tests/cases/` |
| `signoff/` | sign-off configuration, the locked limits and the list of open items |
| `doc/` | design notes, the design review, the datasheet and the notes on each part |
