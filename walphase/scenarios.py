"""Cases of the model run on the controller RTL: lock, relock after standby, out of band, settling."""

import json
import math
import os

import cocotb
from cocotb.triggers import Timer

from .harness import CTRL, COARSE, ENABLE, FINE, PRESET, RANGE, STANDBY, Loop, level, power_on
from .plant import Parameters

HOLD_CYCLES = 16
RESET_CYCLES = 8
LOCK_LIMIT_CYCLES = 600
# The sequencer's range search, where a failed check goes
RANGE_STATE = 3
MONITOR_WINDOW_NS = 512 * 10


def one_period(update):
    return math.isfinite(update.periods) and round(update.periods) == 1


class Watch:
    """Follows lock and err at every update from a start cycle. Lock counts once it has stayed high
    with the line at one period for HOLD_CYCLES reference cycles. A rise of lock with the line at
    any other multiple is a wrong lock, and so is lock still high there when the case ends."""

    def __init__(self, loop, start):
        self.loop = loop
        self.start = start
        self.lock_cycle = None
        self.held = False
        self.err = False
        self.wrong = []
        self.wrong_updates = 0
        self.locked_before = None
        loop.update_hooks.append(self)

    def __call__(self, update):
        if update.lock and not one_period(update):
            self.wrong_updates += 1
            if self.locked_before is False:
                self.wrong.append((update.cycle, update.periods, update.code))
        if update.lock and one_period(update):
            if self.lock_cycle is None:
                self.lock_cycle = update.cycle
            elif update.cycle - self.lock_cycle >= HOLD_CYCLES:
                self.held = True
        elif not self.held:
            self.lock_cycle = None
        self.locked_before = bool(update.lock)
        self.err = self.err or bool(update.err)

    def ended_wrong(self):
        """Lock high at other than one period at the last update."""
        last = self.loop.updates[-1] if self.loop.updates else None
        return bool(last and last.lock and not one_period(last))

    def close(self):
        if self in self.loop.update_hooks:
            self.loop.update_hooks.remove(self)

    def cycles_to_lock(self):
        return None if self.lock_cycle is None else self.lock_cycle - self.start


async def settle(loop, watch, limit):
    """Run until lock has held, err rose, or limit reference cycles have passed since the watch began."""
    while not watch.held and not watch.err and loop.cycle - watch.start < limit:
        if not await loop.cycles(4):
            break


async def begin(dut, parameters, frequency, start_code=(0, 0, 0), capture_ps=None):
    """A fresh plant with the controller in reset; returns the loop once reset is released."""
    dut.rst_n.value = 0
    quiet(dut)
    await Timer(40, unit="ns")
    loop = Loop(dut, parameters, frequency, start_code, capture_ps)
    loop.start()
    await loop.cycles(RESET_CYCLES)
    loop.release()
    return loop


async def apply_preset(loop, preset):
    """Firmware's preset: disable, write the codes, enable with CTRL.preset. Returns the start cycle."""
    await loop.write(CTRL, 0)
    await loop.write(RANGE, preset[0])
    await loop.write(COARSE, preset[1])
    await loop.write(FINE, preset[2])
    await loop.write(CTRL, ENABLE | PRESET)
    return loop.cycle


def quiet(dut):
    for name in ("uclk", "early", "late", "win", "line_long", "line_short", "tdc_q", "we"):
        getattr(dut, name).value = 0


def outcome(loop, watch, **extra):
    last = loop.updates[-1] if loop.updates else None
    result = {
        "locked": watch.held,
        "lock_cycles": watch.cycles_to_lock() if watch.held else None,
        "err": watch.err,
        "wrong_period": len(watch.wrong) + int(watch.ended_wrong()),
        "wrong_updates": watch.wrong_updates,
        "first_wrong": list(watch.wrong[0]) if watch.wrong else None,
        "final_code": list(last.code) if last else None,
        "periods": last.periods if last else None,
        "fault": loop.fault,
    }
    result.update(extra)
    return result


async def first_lock(dut, parameters, case):
    """A fresh plant at the case's frequency, run until lock has held; returns the loop and its
    closed watch. A loop that did not lock is halted."""
    loop = await begin(dut, parameters, case["frequency"], capture_ps=case.get("capture_ps"))
    first = Watch(loop, loop.cycle)
    await settle(loop, first, LOCK_LIMIT_CYCLES)
    first.close()
    if not first.held:
        loop.halt()
    return loop, first


async def lock_case(dut, parameters, case):
    loop = await begin(dut, parameters, case["frequency"], capture_ps=case.get("capture_ps"))
    start = loop.cycle
    if case.get("preset") is not None:
        start = await apply_preset(loop, case["preset"])
    watch = Watch(loop, start)
    await settle(loop, watch, case.get("limit", LOCK_LIMIT_CYCLES))
    result = outcome(loop, watch)
    if case.get("errors"):
        result["errors"] = [error for index, error in loop.line.phase_errors() if index >= start]
        result["first_cycle"] = start
    loop.halt()
    return result


async def jump_case(dut, parameters, case):
    """Locked at one frequency, the reference jumps to each target in turn, a few reference
    cycles after an update, and the loop must lock again at one period. Counted: every update
    after the first one following a jump at which lock is high with the line at other than
    one period."""
    loop, first = await first_lock(dut, parameters, case)
    if not first.held:
        return outcome(loop, first, reason="no lock before the jump")

    wrong, relock, held = 0, [], True
    for target in case["targets"]:
        if case.get("offset"):
            await loop.cycles(case["offset"])
        jumped = len(loop.updates)
        loop.set_frequency(target)
        watch = Watch(loop, loop.cycle)
        await settle(loop, watch, LOCK_LIMIT_CYCLES)
        watch.close()
        wrong += sum(1 for update in loop.updates[jumped + 1:] if update.lock and not one_period(update))
        held = held and watch.held
        relock.append(watch.cycles_to_lock() if watch.held else None)
        if not watch.held:
            break
    result = outcome(loop, first, relock_cycles=relock)
    result.update({"locked": held, "lock_cycles": max(relock) if held else None, "wrong_period": wrong,
                   "wrong_updates": wrong})
    loop.halt()
    return result


async def relock_case(dut, parameters, case):
    loop, first = await first_lock(dut, parameters, case)
    if not first.held:
        return outcome(loop, first, relocked=False, relock_cycles=None, reason="no lock before standby")

    await loop.write(CTRL, ENABLE | STANDBY)
    while level(dut.rx_en, "rx_en") and loop.fault is None:
        await loop.cycles(1)
    lock_in_standby = level(dut.lock, "lock")
    await Timer(case.get("standby_ns", 200), unit="ns")
    loop.drift(case["drift"])
    await loop.write(CTRL, ENABLE)
    while not level(dut.rx_en, "rx_en") and loop.fault is None:
        await loop.cycles(1)

    watch = Watch(loop, loop.cycle)
    await settle(loop, watch, LOCK_LIMIT_CYCLES)
    reason = "lock stayed high in standby" if lock_in_standby else None
    result = outcome(loop, watch, relocked=watch.held and not lock_in_standby,
                     relock_cycles=watch.cycles_to_lock(), reason=reason)
    loop.halt()
    return result


async def kept_case(dut, parameters, case):
    """Firmware keeps the code of a lock, disables the loop, and after a drift presets the kept
    code: the check must take it (no range search) and lock must follow."""
    loop, first = await first_lock(dut, parameters, case)
    if not first.held:
        return outcome(loop, first, relocked=False, relock_cycles=None, reason="no first lock")

    kept = loop.updates[-1].code
    await loop.write(CTRL, 0)
    loop.drift(case["drift"])
    states = []
    loop.update_hooks.append(lambda update: states.append(int(dut.core.state_q.value)))
    start = await apply_preset(loop, kept)
    watch = Watch(loop, start)
    await settle(loop, watch, LOCK_LIMIT_CYCLES)
    result = outcome(loop, watch, relocked=watch.held, relock_cycles=watch.cycles_to_lock(),
                     rejected=RANGE_STATE in states, kept=list(kept))
    loop.halt()
    return result


async def range_case(dut, parameters, case):
    """A reference out of band from reset, or one that stops or leaves the band while locked. It must
    end with err high, lock low, and no lock at other than one period on the way."""
    loop = await begin(dut, parameters, case["frequency"], capture_ps=case.get("capture_ps"))
    watch = Watch(loop, loop.cycle)
    action = case["action"]
    if action in ("stop", "jump"):
        first = Watch(loop, loop.cycle)
        await settle(loop, first, LOCK_LIMIT_CYCLES)
        first.close()
        if not first.held:
            loop.halt()
            return outcome(loop, watch, miss=True, reason="no lock before the change")
        if action == "stop":
            loop.stop()
        else:
            loop.set_frequency(case["target"])

    # Time to err in windows, to a 64th
    err_windows = None
    for check in range(1, case.get("windows", 4) * 64 + 1):
        await Timer(MONITOR_WINDOW_NS / 64, unit="ns")
        if err_windows is None and level(dut.err, "err"):
            err_windows = check / 64
    err, lock = level(dut.err, "err"), level(dut.lock, "lock")
    reasons = []
    if not err:
        reasons.append("err low at the end")
    if lock and action == "stop":
        reasons.append("lock high with the reference stopped")
    if watch.wrong or watch.ended_wrong():
        reasons.append(f"lock rose {len(watch.wrong)} times at other than one period"
                       + (", and ended there" if watch.ended_wrong() else ""))
    if loop.fault:
        reasons.append(loop.fault)
    result = outcome(loop, watch, miss=bool(reasons), reason="; ".join(reasons) or None, err_end=bool(err),
                     lock_end=bool(lock), err_windows=err_windows)
    loop.halt()
    return result


async def step_case(dut, parameters, case):
    """The controller started in maintain, locked at start, as the transistor short run starts."""
    start = tuple(case["start"])
    dut.rst_n.value = 0
    quiet(dut)
    await Timer(40, unit="ns")
    dut.rst_n.value = 1
    await Timer(20, unit="ns")
    start_locked(dut, start)
    loop = Loop(dut, parameters, case["frequency"], start)
    loop.start()
    watch = Watch(loop, 0)
    await loop.cycles(case["cycles"])
    result = outcome(loop, watch, errors=[error for index, error in loop.line.phase_errors()], first_cycle=0)
    loop.halt()
    return result


def start_locked(dut, code):
    """Put the sequencer in maintain, locked at code, with the in-window run full and the background
    recount due at the first update, as the transistor short run starts with +locked. This writes
    the sequencer's own registers, as benches/ctrl_cosim.sv does."""
    range_code, coarse, fine = code
    core = dut.core
    packed = (range_code << 8) | (coarse << 5) | fine
    core.range_t.value = (1 << range_code) - 1
    core.coarse_t.value = (1 << coarse) - 1
    core.state_q.value = 5
    core.lock_q.value = 1
    core.out_en_q.value = 1
    core.code_q.value = packed
    dut.uclk_reset.pipe.value = (1 << len(dut.uclk_reset.pipe)) - 1
    core.previous_q.value = packed
    core.inside_q.value = int(core.LOCK_UPDATES.value)
    core.blank_q.value = 0
    core.timer_q.value = (1 << len(core.timer_q)) - 1


KINDS = {"lock": lock_case, "jump": jump_case, "relock": relock_case, "kept": kept_case, "range": range_case,
         "step": step_case}


async def run_case(dut, parameters, case):
    try:
        result = await KINDS[case["kind"]](dut, parameters, case)
    except Exception as error:  # one case's crash must not hide the others' results
        result = {"fault": f"{type(error).__name__}: {error}"}
    result["name"] = case["name"]
    return result


@cocotb.test()
async def model_cases(dut):
    """Every case of the file named by WALPHASE_CASES, results into WALPHASE_RESULTS."""
    with open(os.environ["WALPHASE_CASES"]) as source:
        job = json.load(source)
    parameters = Parameters.from_dict(job["parameters"])
    await power_on(dut)
    results = []
    for case in job["cases"]:
        results.append(await run_case(dut, parameters, case))
    with open(os.environ["WALPHASE_RESULTS"], "w") as target:
        json.dump(results, target)
