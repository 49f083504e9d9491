"""Self-checking cases of walphase_ctrl in closed loop around the model's plant."""

import dataclasses
import json
import os

import cocotb
from cocotb.triggers import Timer

from walphase import fit, model, scenarios
from walphase.harness import (CTRL, COARSE, ENABLE, FINE, MONITOR, OVERRIDE, RANGE, STANDBY, STROBE, power_on,
                              unknown_bits, level)
from walphase.plant import Drift, Parameters

LOCK_CYCLES = 200
RELOCK_CYCLES = 64
WINDOW_NS = scenarios.MONITOR_WINDOW_NS
MON_FRACTION = 12

# uclk counts in a monitor window for each MHz of the reference
COUNTS_PER_MHZ = WINDOW_NS / 4 / 1000


def corner_parameters(name):
    with open(os.environ["LOGIC_CORNERS"]) as source:
        figures = json.load(source)[name]
    figures = {key: value for key, value in figures.items() if isinstance(value, (int, float))}
    drift = Drift(linear=figures.pop("drift_ppm_per_c") * 1e-6)
    line = dataclasses.replace(fit.fit_line(fit.stage_points(figures)), t0_drift=drift, range_drift=drift,
                               coarse_drift=drift, fine_drift=drift)
    return Parameters(
        corner=name, line=line, tdc=fit.fit_tdc(figures),
        detector=fit.fit_detector(figures), divide_ratio=fit.divide_ratio(figures),
        uclk_delay_ps=figures["uclk_delay_ps"], tap_delay_ps=figures["pd_tap_delay_ps"])


# Cases that fail today, each with its cause. They run and print, and count as listed misses
# rather than failures.
LISTED_MISSES = {}


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.results = []
        self.unknown = 0
        self.reset_bits = 0
        self.calibration_fail_cases = 0

    def report(self, name, ok, reason):
        listed = not ok and name in LISTED_MISSES
        if listed:
            reason += f" (listed miss: {LISTED_MISSES[name]})"
        self.results.append({"name": name, "ok": bool(ok), "listed": listed, "reason": reason})
        self.dut._log.warning("%s %s: %s", "PASS" if ok else "FAIL", name, reason)

    def watch_unknowns(self, loop):
        def hook(update):
            self.unknown += unknown_bits(self.dut)[0]
        loop.update_hooks.append(hook)

    async def lock(self, parameters, frequency, capture_ps=None, limit=600):
        loop = await scenarios.begin(self.dut, parameters, frequency, capture_ps=capture_ps)
        self.watch_unknowns(loop)
        watch = scenarios.Watch(loop, loop.cycle)
        await scenarios.settle(loop, watch, limit)
        return loop, watch

    async def standby(self, loop, drift=0.0, frequency=None):
        """Standby entry and exit; returns whether lock was low in standby and the cycle of exit."""
        await loop.write(CTRL, ENABLE | STANDBY)
        while level(self.dut.rx_en, "rx_en") and loop.fault is None:
            await loop.cycles(1)
        lock_low = not level(self.dut.lock, "lock")
        await Timer(200, unit="ns")
        loop.drift(drift)
        if frequency is not None:
            loop.set_frequency(frequency)
        await loop.write(CTRL, ENABLE)
        while not level(self.dut.rx_en, "rx_en") and loop.fault is None:
            await loop.cycles(1)
        return lock_low, loop.cycle


def described(watch, loop):
    last = loop.updates[-1] if loop.updates else None
    text = (f"lock after {watch.cycles_to_lock()} cycles, held {watch.held}, err {watch.err}, "
            f"{len(watch.wrong)} locks at other than one period{' and ended there' if watch.ended_wrong() else ''}")
    if last:
        text += f", final code {last.code} at {last.periods:.3f} periods"
    if loop.fault:
        text += f", fault: {loop.fault}"
    return text


def good_lock(watch, loop, limit=LOCK_CYCLES):
    return (watch.held and not watch.err and not watch.wrong and not watch.ended_wrong() and loop.fault is None
            and watch.cycles_to_lock() is not None and watch.cycles_to_lock() <= limit)


# Cases

async def reset_test(bench, parameters):
    dut = bench.dut
    dut.rst_n.value = 0
    await Timer(50, unit="ns")
    unknown, total = unknown_bits(dut)
    loop = await scenarios.begin(dut, parameters, 400.0)
    after = 0
    for _ in range(8):
        await loop.cycles(4)
        after += unknown_bits(dut)[0]
    loop.halt()
    bench.unknown += unknown + after
    bench.reset_bits = total
    bench.report("reset", unknown == 0 and after == 0,
                 f"{unknown} of {total} output bits unknown in reset, {after} in the 8 updates after release")


async def lock_band(bench, name, parameters):
    misses = []
    slowest = 0
    for frequency in [266.0 + 12.0 * step for step in range(23)] + [533.0]:
        loop, watch = await bench.lock(parameters, frequency)
        if not good_lock(watch, loop):
            misses.append(f"{frequency:g} MHz: {described(watch, loop)}")
        slowest = max(slowest, watch.cycles_to_lock() or 0)
        loop.halt()
    bench.report(f"lock across the band, {name}", not misses,
                 f"{len(misses)} of 24 frequencies missed, slowest lock {slowest} cycles"
                 + (f"; first: {misses[0]}" if misses else ""))


async def preset_case(bench, title, parameters, frequency, preset):
    loop = await scenarios.begin(bench.dut, parameters, frequency)
    bench.watch_unknowns(loop)
    start = await scenarios.apply_preset(loop, preset)
    watch = scenarios.Watch(loop, start)
    await scenarios.settle(loop, watch, 600)
    bench.report(title, good_lock(watch, loop), f"preset {tuple(preset)}: {described(watch, loop)}")
    loop.halt()


async def standby_drift(bench, parameters, frequency, drift):
    loop, watch = await bench.lock(parameters, frequency)
    watch.close()
    if not good_lock(watch, loop):
        bench.report(f"standby with {drift:+g} C at {frequency:g} MHz", False, f"no first lock: {described(watch, loop)}")
        loop.halt()
        return
    kept = loop.updates[-1].code
    lock_low, exit_cycle = await bench.standby(loop, drift=drift)
    watch = scenarios.Watch(loop, exit_cycle)
    await scenarios.settle(loop, watch, 600)
    ok = good_lock(watch, loop, RELOCK_CYCLES) and lock_low
    bench.report(f"standby with {drift:+g} C at {frequency:g} MHz", ok,
                 f"kept {kept}, lock {'low' if lock_low else 'high'} in standby, relock: {described(watch, loop)}")
    loop.halt()


async def standby_frequency(bench, parameters):
    loop, watch = await bench.lock(parameters, 266.0)
    watch.close()
    lock_low, exit_cycle = await bench.standby(loop, frequency=532.0)
    watch = scenarios.Watch(loop, exit_cycle)
    await scenarios.settle(loop, watch, 600)
    ok = good_lock(watch, loop) and lock_low
    bench.report("266 to 532 MHz across standby", ok,
                 f"lock {'low' if lock_low else 'high'} in standby, relock: {described(watch, loop)}")
    loop.halt()


async def stopped(bench, parameters):
    loop, watch = await bench.lock(parameters, 400.0)
    loop.stop()
    await Timer(2 * WINDOW_NS, unit="ns")
    err, lock = level(bench.dut.err, "err"), level(bench.dut.lock, "lock")
    bench.report("reference stops while locked", watch.held and err and not lock,
                 f"first lock held {watch.held}; two monitor windows after the stop err {err}, lock {lock}")
    loop.halt()


async def band_edges(bench, name, parameters, windows=4):
    """References at the band edges lock and keep err low over several monitor windows, and the
    monitor's count reads within one of the reference's own."""
    misses, counts = [], []
    for frequency in model.BAND_MHZ:
        loop, watch = await bench.lock(parameters, frequency)
        await Timer(windows * WINDOW_NS, unit="ns")
        err, lock = level(bench.dut.err, "err"), level(bench.dut.lock, "lock")
        count = 4 * await loop.read(MONITOR) + (await loop.read(MON_FRACTION) >> 4 & 3)
        counts.append(f"{frequency:g} MHz {count}")
        if not good_lock(watch, loop) or watch.err or err or not lock or abs(count - frequency * COUNTS_PER_MHZ) > 1:
            misses.append(f"{frequency:g} MHz: err {err}, lock {lock}, count {count}, {described(watch, loop)}")
        loop.halt()
    bench.report(f"band edges held over {windows} monitor windows, {name}", not misses,
                 f"counts {', '.join(counts)} against {COUNTS_PER_MHZ:g} a MHz"
                 + (f"; {'; '.join(misses)}" if misses else ""))


async def jump_in_band(bench, parameters):
    loop, watch = await bench.lock(parameters, 266.0)
    watch.close()
    loop.set_frequency(532.0)
    start = loop.cycle
    watch = scenarios.Watch(loop, start)
    high_at_two = 0
    while loop.cycle - start < 1200 and not watch.held:
        await loop.cycles(4)
        last = loop.updates[-1]
        if last.lock and round(last.periods) == 2:
            high_at_two = last.cycle - start
    ok = watch.held and not watch.wrong and not watch.ended_wrong() and not watch.err and loop.fault is None
    bench.report("266 to 532 MHz while locked", ok,
                 f"lock stayed high at two periods for {high_at_two} cycles; {described(watch, loop)}")
    loop.halt()


async def out_of_band(bench, title, parameters, frequency, start=None):
    loop, watch = await bench.lock(parameters, start or frequency)
    if start is not None:
        watch.close()
        loop.set_frequency(frequency)
        watch = scenarios.Watch(loop, loop.cycle)
    await Timer(3 * WINDOW_NS, unit="ns")
    err, lock = level(bench.dut.err, "err"), level(bench.dut.lock, "lock")
    bench.report(title, err and not lock and not watch.wrong and not watch.ended_wrong(),
                 f"after three monitor windows err {err}, lock {lock}, {len(watch.wrong)} locks at other than one period")
    loop.halt()


async def wander_across_range(bench, name, parameters, frequency=396.0, margin=3):
    """The reference wanders slowly while locked, toward the nearer range boundary of the code that
    lock found, `margin` line steps past it and back, so that the exchange carries into the next
    range or borrows from it. Lock must hold at every update. The way back may stay in the new range,
    whose codes overlap the old one's."""
    title = f"wander across a range boundary while locked, {name}"
    loop, watch = await bench.lock(parameters, frequency)
    watch.close()
    if not good_lock(watch, loop):
        bench.report(title, False, f"no first lock: {described(watch, loop)}")
        loop.halt()
        return

    # fine steps to the next carry up and to the next borrow down, at the controller's K of 21
    range_code, coarse, fine = loop.updates[-1].code
    up = (model.COARSE_CODES - 1 - coarse) * 21 + (model.FINE_CODES - 1 - fine) + 1
    down = coarse * 21 + fine + 1
    if range_code == model.RANGES - 1 or (range_code > 0 and down < up):
        direction, steps = -1.0, down + margin
    else:
        direction, steps = 1.0, up + margin

    # a quarter of a line step per update, slower than the loop's one step per update
    line_step_ps = model.STAGES * parameters.line.fine_ps[-1] / (len(parameters.line.fine_ps) - 1)
    moves = [direction * line_step_ps / 4] * (4 * steps) + [-direction * line_step_ps / 4] * (4 * steps)
    period_ps = 1e6 / frequency
    ranges, dropped, first = set(), 0, None
    watch = scenarios.Watch(loop, loop.cycle)
    for move in moves:
        period_ps += move
        loop.set_frequency(1e6 / period_ps)
        await loop.cycles(4)
        last = loop.updates[-1]
        ranges.add(last.code[0])
        if not last.lock:
            dropped += 1
            first = first or f"{last.code} at {last.periods:.4f} periods"
    crossed = len(ranges) > 1
    ok = dropped == 0 and crossed and not watch.err and not watch.wrong and loop.fault is None
    bench.report(title, ok, f"locked at {(range_code, coarse, fine)}, {steps} line steps "
                 f"{'down' if direction < 0 else 'up'} and back: ranges {sorted(ranges)}, lock low at {dropped} "
                 f"of {len(moves)} updates" + (f", first {first}" if first else "") + f", err {watch.err}")
    loop.halt()


def dead_fine(parameters):
    line = dataclasses.replace(parameters.line, fine_ps=(0.0,) * len(parameters.line.fine_ps))
    return dataclasses.replace(parameters, line=line)


def range_gap(parameters):
    """Range units stretched until every range ends a coarse step short of the next one."""
    line = parameters.line
    span = line.coarse_ps[-1] + line.fine_ps[-1]
    unit = span + line.coarse_ps[1]
    stretched = tuple(unit * code for code in range(len(line.range_ps)))
    return dataclasses.replace(parameters, line=dataclasses.replace(line, range_ps=stretched))


def unreachable_frequency(parameters, low=300.0, high=500.0):
    """A frequency in the band whose period no code reaches within 40 ps of line delay."""
    delays = sorted(parameters.line.line_ps(code) for code in model.every_code())
    best = None
    for step in range(int((high - low) * 4) + 1):
        frequency = low + step / 4
        period = 1e6 / frequency
        distance = min(abs(delay - period) for delay in delays)
        if best is None or distance > best[0]:
            best = (distance, frequency)
    if best[0] < 40.0:
        raise RuntimeError(f"every frequency from {low} to {high} MHz has a code within {best[0]:.1f} ps")
    return best[1]


async def calibration_fails(bench, title, parameters):
    bench.calibration_fail_cases += 1
    frequency = unreachable_frequency(parameters)
    loop, watch = await bench.lock(parameters, frequency, limit=1500)
    lock_seen = any(update.lock for update in loop.updates)
    err = level(bench.dut.err, "err")
    bench.report(title, err and not lock_seen,
                 f"{frequency:g} MHz: err {err}, lock {'seen' if lock_seen else 'never'} in {loop.cycle} cycles")
    loop.halt()


async def overrides(bench, parameters):
    """Override codes reach the line and read back; on release the sequencer takes the code as one it
    did not find itself and relocks at one period."""
    loop, watch = await bench.lock(parameters, 400.0)
    watch.close()
    code = (3, 2, 17)
    await loop.write(RANGE, code[0])
    await loop.write(COARSE, code[1])
    await loop.write(FINE, code[2])
    await loop.write(CTRL, ENABLE | OVERRIDE)
    await loop.cycles(64)
    driven = loop.updates[-1].code
    read = (await loop.read(RANGE), await loop.read(COARSE), await loop.read(FINE))
    await loop.write(CTRL, ENABLE)
    watch = scenarios.Watch(loop, loop.cycle)
    await scenarios.settle(loop, watch, 600)
    ok = driven == code and read == code and good_lock(watch, loop)
    bench.report("register override", ok,
                 f"wrote {code}, line took {driven}, read back {read}; after release {described(watch, loop)}")
    loop.halt()


async def strobe_select(bench, parameters):
    loop = await scenarios.begin(bench.dut, parameters, 400.0)
    await loop.cycles(4)
    seen = [level(bench.dut.strobe_sel, "strobe_sel")]
    for phase in range(8):
        await loop.write(STROBE, phase)
        await Timer(50, unit="ns")
        seen.append((level(bench.dut.strobe_sel, "strobe_sel"), await loop.read(STROBE)))
    ok = seen[0] == 0b10 and all(select == 1 << phase and read == phase for phase, (select, read) in enumerate(seen[1:]))
    bench.report("strobe select", ok, f"after reset {seen[0]:08b}, then {[(f'{s:08b}', r) for s, r in seen[1:]]}")
    loop.halt()


@cocotb.test()
async def logic_bench(dut):
    await power_on(dut)
    bench = Bench(dut)
    corners = {name: corner_parameters(name) for name in ("tt", "slow", "fast")}
    tt = corners["tt"]

    await reset_test(bench, tt)
    for name, parameters in corners.items():
        await lock_band(bench, name, parameters)

    worst = (7, 4, 31)
    double = model.nearest_code(tt, 2 * 1e6 / 533.0)[1]
    await preset_case(bench, "preset at the longest code, slow 266 MHz", corners["slow"], 266.0, worst)
    await preset_case(bench, "preset at two periods, tt 533 MHz", tt, 533.0, double)

    await standby_drift(bench, tt, 400.0, 10.0)
    await standby_drift(bench, corners["fast"], 290.0, -10.0)
    await standby_frequency(bench, tt)
    await stopped(bench, tt)
    await jump_in_band(bench, tt)
    for name in ("tt", "slow", "fast"):
        await wander_across_range(bench, name, corners[name])
    await out_of_band(bench, "400 to 600 MHz while locked", tt, 600.0, start=400.0)
    await out_of_band(bench, "250 MHz from reset", tt, 250.0)
    await out_of_band(bench, "560 MHz from reset", tt, 560.0)
    for name, parameters in corners.items():
        await band_edges(bench, name, parameters)
    await out_of_band(bench, "263.34 MHz from reset, 1 % below the band", tt, 263.34)
    await out_of_band(bench, "538.33 MHz from reset, 1 % above the band", tt, 538.33)
    await calibration_fails(bench, "dead fine stage", dead_fine(tt))
    await calibration_fails(bench, "gap between ranges", range_gap(tt))
    await overrides(bench, tt)
    await strobe_select(bench, tt)

    summary = {"results": bench.results, "unknown_outputs": bench.unknown, "reset_output_bits": bench.reset_bits,
               "calibration_fail_cases": bench.calibration_fail_cases}
    with open(os.environ["LOGIC_RESULTS"], "w") as target:
        json.dump(summary, target, indent=1)

