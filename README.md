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

RESULTS_TABLE

## Running it

The main job, the closed loop on transistors at the typical corner with its figures:

    python3 -m pip install -r requirements.txt && make loop

The tests and the whole sign-off, as CI runs them:

    python3 -m pip install -r requirements.txt && make test

The project needs ngspice 45 with d_cosim and the Icarus shim, Icarus Verilog, Verilator, xschem,
Yosys, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off tool that judges every row
of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything that failed is listed in `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | xschem leaf cells: rdu, cdu, fine, relatch, drv, rx, pd, div4, smux, obuf |
| `spice/` | SPICE levels above the leaves: stage, line, tdc, walphase |
| `rtl/` | controller in SystemVerilog, and its wrapper for ngspice d_cosim |
| `benches/` | ngspice block benches and the behavioural loop |
| `walphase/` | Python: waveform measurements and the model and loop benches |
| `tests/` | pytest, the controller testbench, test inputs in `tests/cases/` |
| `signoff/` | sign-off configuration, the locked limits and the list of open items |
| `doc/` | design notes and the design review |
