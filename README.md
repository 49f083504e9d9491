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
checked against a fresh count first. While locked, a harmonic check in the detector samples taps 3
and 5 on the line input's rise, and a reference that jumps so that the line no longer spans one
period drops lock at once and starts a new count.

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

Figures of the whole CI run of 2026-12-23 on commit ec34903 (`HOME=$(mktemp -d) bash .ci/run` in a
fresh clone, 2,410 s, 40.2 minutes), with the verdicts SIGNOFF PASS for the drawn stage
(`signoff/stage.toml`) and SIGNOFF OPEN for walphase: every unmet row and every part not built yet
is in `signoff/pending`, and the three planted faults are caught. The run on commit 65ce654,
whose code is the same, gave the same figures in 2,523 s. The stage's row is judged on its
extracted layout. Every walphase transistor figure is from the schematics, with wire loads
estimated, except the pulse lines of the stage, which carry their drawn values. Model figures come
from the phase-domain model fitted to the block benches of the same run at each corner, with the
controller RTL in Icarus.

| row | limit | slow | tt | fast | from |
|---|---|---|---|---|---|
| stage_shortest_drawn (ps) | ≤ 210 | 202.9 | 142.9 | 103.1 | extracted layout, stage bench (`signoff/stage.toml`) |
| stage_shortest (ps) | ≤ 210 | 194.6 | 138.9 | 101.5 | schematic, model bench's block decks |
| stage_longest (ps) | ≥ 469 | 1094 | 796.6 | 597.0 | schematic, model bench's block decks |
| fine_overlap | ≥ 1.1 | 1.45 | 1.43 | 1.52 | schematic, model bench's block decks |
| update_clock | 4 | 4 | 4 | 4 | schematic, model bench's block decks |
| one_period_model | ≤ 0 | 0 | 0 | 0 | model, fitted to the block decks (schematic), with 36 jump cases a corner |
| lock_sweep | ≥ 51 | 2926 | 2967 | 2932 | model, fitted to the block decks (schematic) |
| lock_time (cycles) | ≤ 200 | 189 | 176 | 175 | model, fitted to the block decks (schematic) |
| relock_standby (cycles) | ≤ 64 | 23 | 46 | 25 | model, fitted to the block decks (schematic) |
| out_of_range | ≤ 0 | 0 | 0 | 0 | model, fitted to the block decks (schematic) |
| out_of_range_cases | ≥ 4 | 17 | 17 | 17 | model, fitted to the block decks (schematic) |
| random_jitter (ps rms) | ≤ 4 | 0.849 |  |  | model estimate from `.noise` and charge kicks (schematic) |
| lock_tt | ≥ 1 |  | 1 |  | schematic, loop bench (split run) |
| lock_corners | ≥ 1 | 1 | 1 | 1 | schematic, loop bench (split run) |
| one_period_transistors | 0.95 to 1.05 | 0.999 | 0.997 | 0.998 | schematic, loop bench (split run) |
| static_phase_error (ps) | ±30 | −1.84 | −4.84 | −3.36 | schematic, loop bench (split run) |
| dither (ps) | ≤ 40 | 10.27 | 7.76 | 5.84 | schematic, loop bench (split run) |
| power (mW), missed | ≤ 6 |  | 6.15 |  | schematic with the drawn pulse lines, loop bench (split run) |
| strobe_quarter (ps) | ±30 | −2.28 | 0.18 | −1.40 | schematic, loop bench (split run) |
| duty_cycle (%) | ≤ 3 | 1.00 | 0.55 | 0.57 | schematic, loop bench (split run) |
| model_agreement (%) | ≤ 20 | 0.27 | 7.29 | 8.76 | schematic, loop bench (split run) |
| phase_spacing (ps) | ≤ 15 |  | 12.2 |  | schematic, line bench, 20 mismatch samples at tt (slow and fast not run on this design) |
| glitch_free (ps) | ≥ 650 | 729.1 | 785.0 | 847.8 | schematic, switch bench |
| dither_exchange (ps) | ≤ 40 | 4.93 | 15.73 | 18.70 | schematic, switch bench |
| logic_bench | ≤ 0 |  | 0 |  | RTL in Icarus, logic bench |
| logic_cases | ≥ 8 |  | 65 |  | RTL in Icarus, logic bench |
| logic_calibration_fail | ≥ 1 |  | 6 |  | RTL in Icarus, logic bench |
| logic_reset | ≤ 0 |  | 0 |  | RTL in Icarus, logic bench |
| logic_reset_coverage | ≥ 16 |  | 38 |  | RTL in Icarus, logic bench |

Rows not met or not built: `power` (6.15 mW at tt since the schematic carries the drawn pulse
lines and the load pulse was sized for them; 5.73 mW before) and the seven flow rows of the
controller (no flow script yet). The planted TDC fault moves `relock_standby` over its limit of 64
cycles, the planted logic fault fails `logic_bench`, and the planted layout slip fails the stage's
LVS.

The delay stage is drawn in Magic (6,510 µm², 746 fF of wiring) and signed off on its own in
`signoff/stage.toml`: DRC, LVS, extraction, and row `stage_shortest_drawn` on the extracted stage.
The extracted stage is not yet in the benches of `signoff/walphase.toml` (`layout` in
`signoff/pending` says what the drawn stage still lacks for that, chiefly a code load at slow that
ends after the falling edge). `random_jitter` is a model estimate from `.noise` and charge kicks, labelled so wherever it
appears. The reasons are in `signoff/pending`, and the design notes hold every bench's time in that
run and the loop and multiplexer figures at the crossings of the ranges (duty error 1.73 % at ss,
1.14 V, −40 °C and 0.20 % at ff, 1.14 V, 125 °C).

The loop figures are the specification's split run: a three-cycle probe and two ten-cycle runs on
transistors, started in lock, and a settling run in the model. The whole 150 ns run on transistors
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
`loop` bench runs the specification's split run (a probe and two ten-cycle runs on transistors, and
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
