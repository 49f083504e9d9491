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

Figures of the whole CI run of 2026-12-20 on commit dad4d1c (`HOME=$(mktemp -d) bash .ci/run` in a
fresh clone, 5,080 s, and again on commit 6ac42b3 with the same figures), verdict SIGNOFF OPEN: every unmet row and every part not built yet is in
`signoff/pending`. Transistor figures are from the schematics with estimated wire loads; nothing is
laid out or extracted yet.

| row | limit | slow | tt | fast | from |
|---|---|---|---|---|---|
| stage_shortest: shortest stage path (ps) | ≤ 210 | 190.7 | 136.2 | 99.5 | schematic, stage bench |
| stage_longest: longest stage path (ps) | ≥ 469 | 1053.8 | 765.4 | 568.4 | schematic, stage bench |
| fine_overlap: fine range over largest coarse step | ≥ 1.1 | 1.34 | 1.33 | 1.42 | schematic, stage bench |
| update_clock: reference cycles per update | 4 | 4 | 4 | 4 | schematic, div4 bench |
| lock_tt, lock_corners: lock reached and held at 533 MHz | 1 | 1 | 1 | 1 | schematic, loop bench |
| one_period_transistors: line delay (periods) | 0.95 to 1.05 | 0.9962 | 0.9960 | 0.9978 | schematic, loop bench |
| static_phase_error: mean over the dither (ps) | ±30 | −7.0 | −7.5 | −4.1 | schematic, loop bench |
| dither: peak to peak at the line output (ps) | ≤ 40 | 10.7 | 7.3 | 6.7 | schematic, loop bench |
| power: supply power at lock (mW) | ≤ 6 at tt | 2.40 | 3.08 | 3.83 | schematic, loop bench |
| strobe_quarter: strobe after clock, less T/4 (ps) | ±30 | −11.7 | −9.3 | −5.9 | schematic, loop bench |
| logic_bench: failed checks, of 32 cases | 0 | | 0 | | RTL in Icarus, controller testbench |
| one_period_model, lock_sweep, lock_time, relock_standby, out_of_range, random_jitter, model_agreement | | | | | phase-domain model not built yet |
| phase_spacing | | | | | line bench not built yet |
| flow rows of the controller | | | | | OpenROAD flow not built yet |

The switch bench (rows glitch_free and dither_exchange) was run after that CI run, one corner at a
time, and both rows miss at tt and slow; its figures and their cause are in `doc/notes_switch.rst`.

The loop bench starts from preset codes six fine steps short of lock, goes through the TDC check,
and holds lock for at least 16 reference cycles; its run took 2,501 s (slow), 3,236 s (tt) and
4,855 s (fast) of ngspice time in that run. The boundary bench of the controller (RTL around a
behavioural plant) is a listed miss: near a TDC count boundary, kept codes after a 10 °C drift are
rejected in 217 of 1,608 cases (design review S5).

![Lock transient at tt, same run, schematic](doc/lock_transient_tt.png)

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
    signoff sim benches/design.toml BENCH --corner C   # a block bench while designing (stage, tdc,
                                       # rx, pd, div4, smux, obuf, chain, line, switch), also at the
                                       # crossings slow_cold, fast_hot_low, fast_wcs and slow_bcs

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
