"""The transistor loop's wrapper of walphase_ctrl around the model's plant, at tt and 533 MHz, started
as its plusargs say: from a reset at 4 ns, from preset codes, locked in service, or locked with the
timed recount due."""

import json
import os

import cocotb
from cocotb.triggers import Timer

from logic_cases import corner_parameters
from walphase.harness import Loop, unknown_bits

FREQUENCY_MHZ = 533.0
HOLD_UPDATES = 16
OUTPUTS = ["tdc_arm", "range_t", "coarse_t", "fine_b", "load", "strobe_sel", "rx_en", "pd_en", "lock", "err"]
CHECK, TRACK = 2, 4

# Starts that fail today, each with its cause
LISTED_MISSES = {}


def start_code():
    return tuple(int(cocotb.plusargs[name]) for name in ("range", "coarse", "fine"))


@cocotb.test()
async def wrapper_start(dut):
    parameters = corner_parameters("tt")
    locked, preset = "locked" in cocotb.plusargs, "preset" in cocotb.plusargs
    recount = "recount" in cocotb.plusargs
    start = "locked, recount due," if recount else "locked" if locked else "preset" if preset else "reset"

    # The line starts at the code that the wrapper puts on the code lines at time 0
    for name in ("uclk", "early", "late", "win", "tdc_q"):
        getattr(dut, name).value = 0
    dut.rst_n.value = int(locked)
    loop = Loop(dut, parameters, FREQUENCY_MHZ, start_code() if locked else (0, 0, 0))
    states, unknown, armed = set(), [0], [False]

    def hook(update):
        states.add(int(dut.state.value))
        unknown[0] += unknown_bits(dut, OUTPUTS)[0]
        armed[0] = armed[0] or loop.arm

    loop.update_hooks.append(hook)

    # The wrapper gives the controller its own reset pulse at 1 ps, and the outputs are known after it
    await Timer(3, unit="ps")
    loop.start()
    if not locked:
        await Timer(4, unit="ns")
        loop.release()

    while not (loop.updates and loop.updates[-1].lock) and loop.cycle < 400 and loop.fault is None:
        await loop.cycles(1)
    cycles = loop.cycle
    unlocked, errors = 0, []
    for _ in range(HOLD_UPDATES):
        if not await loop.cycles(4):
            break
        update = loop.updates[-1]
        unlocked += not update.lock
        errors.append((update.periods - 1.0) * loop.period_ps)
    detector = parameters.detector
    inside = len(errors) == HOLD_UPDATES and all(detector.window_low_ps < error < detector.window_high_ps
                                                 for error in errors)
    worst = max((abs(error) for error in errors), default=float("nan"))
    code = loop.updates[-1].code if loop.updates else None
    sound = loop.fault is None and unlocked == 0 and inside

    if locked:
        # In service the timed recount is 63 updates away, past the hold
        ok = sound and cycles <= 2 and armed[0] == recount and TRACK not in states
        reason = (f"lock from cycle {cycles}, recount {'made' if armed[0] else 'not made'}, {unlocked} of "
                  f"{HOLD_UPDATES} updates unlocked, worst error {worst:.1f} ps, at {code}")
    elif preset:
        ok = sound and cycles <= 100 and CHECK in states and TRACK not in states
        reason = (f"preset {start_code()}, lock in {cycles} cycles, {'checked' if CHECK in states else 'not checked'}, "
                  f"{'tracked' if TRACK in states else 'no track'}, worst error {worst:.1f} ps, at {code}")
    else:
        ok = sound and cycles <= 200 and TRACK in states
        reason = f"lock in {cycles} cycles, worst error {worst:.1f} ps, at {code}"
    if loop.fault:
        reason += f", fault: {loop.fault}"
    loop.halt()

    name = f"transistor loop wrapper, {start} start, tt 533 MHz"
    listed = not ok and name in LISTED_MISSES
    if listed:
        reason += f" (listed miss: {LISTED_MISSES[name]})"
    summary = {"results": [{"name": name, "ok": bool(ok), "listed": listed, "reason": reason}],
               "unknown_outputs": unknown[0], "reset_output_bits": 0, "calibration_fail_cases": 0}
    with open(os.environ["LOGIC_RESULTS"], "w") as target:
        json.dump(summary, target, indent=1)
