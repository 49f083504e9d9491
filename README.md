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
checked against a fresh count first.

```
 ref_in ──► rx ──┬──► drv ─► stage1 ─► stage2 ─► … ─► stage8
   (pad)         │     │        │ t1      │ t2            │ t8
                 │   tap0       ▼         ▼               ▼
                 │     │      obuf ×8 (50 fF), smux ×2 ─► obuf ─► clock, strobe
                 │     └──────────────► pd ◄──────────────┘ early, late, win
                 ├──► div4 ── uclk ──► ctrl (RTL) ──► range, coarse, fine codes to every stage
                 └──► tdc (88 replica range units, 22 taps) ── count ──► ctrl
```

## Results

Figures of the whole CI run of 2026-12-22 on commit 5e2238d (`HOME=$(mktemp -d) bash .ci/run` in a fresh clone,
2,194 s, 36.6 minutes), verdict SIGNOFF OPEN: every unmet row and every part not built yet is in
`signoff/pending`. Transistor figures are from the schematics with estimated wire loads; nothing is
laid out or extracted yet. Model figures come from the phase-domain model fitted to the block
benches of the same run at each corner, with the controller RTL in Icarus.

| row | limit | slow | tt | fast | from |
|---|---|---|---|---|---|
| stage_shortest (ps) | ≤ 210 | 190.8 | 136.3 | 99.57 | schematic, model bench's block decks |
| stage_longest (ps) | ≥ 469 | 1073 | 782.8 | 581.0 | schematic, model bench's block decks |
| fine_overlap | ≥ 1.1 | 1.44 | 1.41 | 1.51 | schematic, model bench's block decks |
| update_clock | 4 | 4 | 4 | 4 | schematic, model bench's block decks |
| one_period_model | ≤ 0 | 0 | 0 | 0 | model, fitted to the block decks (schematic) |
| lock_sweep | ≥ 51 | 2896 | 2929 | 2891 | model, fitted to the block decks (schematic) |
| lock_time (cycles) | ≤ 200 | 189 | 165 | 149 | model, fitted to the block decks (schematic) |
| relock_standby (cycles) | ≤ 64 | 27 | 62 | 24 | model, fitted to the block decks (schematic) |
| out_of_range | ≤ 0 | 0 | 0 | 0 | model, fitted to the block decks (schematic) |
| out_of_range_cases | ≥ 4 | 13 | 13 | 13 | model, fitted to the block decks (schematic) |
| lock_tt | ≥ 1 |  | 1 |  | schematic, loop bench (split run) |
| lock_corners | ≥ 1 | 1 | 1 | 1 | schematic, loop bench (split run) |
| one_period_transistors | 0.95 to 1.05 | 0.997 | 0.997 | 0.998 | schematic, loop bench (split run) |
| static_phase_error (ps) | ±30 | −6.05 | −5.95 | −4.38 | schematic, loop bench (split run) |
| dither (ps) | ≤ 40 | 10.08 | 7.81 | 5.88 | schematic, loop bench (split run) |
| power (mW) | ≤ 6 |  | 5.08 |  | schematic, loop bench (split run) |
| strobe_quarter (ps) | ±30 | 2.52 | 2.04 | 1.99 | schematic, loop bench (split run) |
| duty_cycle (%) | ≤ 3 | 1.16 | 0.259 | 1.08 | schematic, loop bench (split run) |
| model_agreement (%) | ≤ 20 | 7.32 | 8.11 | 10.10 | schematic, loop bench (split run) |
| logic_bench | ≤ 0 |  | 0 |  | RTL in Icarus, logic bench |
| logic_cases | ≥ 8 |  | 20 |  | RTL in Icarus, logic bench |
| logic_calibration_fail | ≥ 1 |  | 2 |  | RTL in Icarus, logic bench |
| logic_reset | ≤ 0 |  | 0 |  | RTL in Icarus, logic bench |
| logic_reset_coverage | ≥ 16 |  | 37 |  | RTL in Icarus, logic bench |

Rows not in the table are open: `random_jitter` (the estimate for the rising-edge strobe multiplexer
is not in the model bench yet), `phase_spacing` (the line bench runs outside CI and misses under
mismatch, 21.4 ps at tt and 27.8 ps at slow against 15 ps, and meets it at fast), `glitch_free` and
`dither_exchange` (met by the switch bench at tt, slow and fast on commit 5c05d2d, 705.9 ps or more
against 650 ps and 30.0 ps or less against 40 ps, but run outside CI for its time), and the seven
flow rows of the controller (no flow script yet). The reasons are in `signoff/pending`, and the
design notes hold every bench's time in that run and the blocks' figures at the crossings of the
ranges.

The loop figures are the specification's split run: a three-cycle probe and two ten-cycle runs on
transistors, started in lock, and a settling run in the model. The whole 150 ns run on transistors
(`make loop-full`) locked at tt on commit 5c05d2d, with a static phase error of −2.8 ps and a
dither of 7.0 ps (schematic), and is recorded in the design notes.

## Running it

The tests and the whole sign-off, as CI runs them:

    python3 -m pip install -r requirements.txt && make test

`make test` runs pytest (the measurements' known-answer tests, the controller testbenches in
Icarus, synthesis in Yosys) beside `signoff run` on every configuration in `signoff/`:
`signoff/walphase.toml` holds every row of the specification and `signoff/stage.toml` the stage
that is to be drawn. In `signoff/walphase.toml` the `model` bench runs the stage, TDC, detector and
divider decks at the corner and then the phase-domain model with the controller RTL in Icarus; the
`loop` bench runs the specification's split run (a probe and two ten-cycle runs on transistors, and
a settling run in the model); the `logic` bench runs the cocotb cases around the model.

Other jobs:

    make loop                          # the loop bench at tt alone
    make loop-full CORNER=tt           # the whole 150 ns loop on transistors (or CORNER=all), before a release
    make -j4 crossings                 # each block bench at the four crossings of the ranges
    signoff sim benches/design.toml BENCH --corner C   # a block bench while designing (stage, tdc,
                                       # rx, pd, div4, smux, obuf, chain, line, switch, loop_full),
                                       # also at the crossings slow_cold, fast_hot_low, fast_wcs and slow_bcs

The project needs ngspice 45 with d_cosim and the Icarus shim, Icarus Verilog, xschem, Yosys,
Python with numpy, scipy, pytest and cocotb, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`,
the sign-off tool that judges every row of the specification. Its last line is the verdict, and only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | xschem leaf cells: rdu, cdu, fine, relatch, clatch, drv, rx, pd, div4, smux, obuf |
| `spice/` | SPICE levels above the leaves: stage, line, tdc, walphase |
| `rtl/` | controller in SystemVerilog, and its wrapper for ngspice d_cosim |
| `benches/` | ngspice block benches, the design benches' configuration and the d_cosim wrappers |
| `walphase/` | Python: measurements, the phase-domain model, and the model, loop, line, switch and jitter benches |
| `tests/` | pytest, the controller testbenches, the logic bench, planted faults in `tests/faults/`, test inputs in `tests/cases/` |
| `signoff/` | sign-off configuration, the locked limits and the list of open items |
| `doc/` | design notes and the design review |
