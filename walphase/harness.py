"""The plant around walphase_ctrl in Icarus, through cocotb: reference, line, detector, TDC and divider."""

import heapq
import itertools
import math

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Event, FallingEdge, Timer
from cocotb.utils import get_sim_time

from .plant import Line, PlantError

PCLK_NS = 10
HOST_RESET_CYCLES = 4
TDC_Q_DELAY_PS = 200.0
# The harmonic flops sample tap 3 and tap 5 on t0's rise, each through a copy of the
# detector's input buffer: tap 3 is high from 4/3 of a period up, tap 5 low below 0.8
HARMONIC_LONG_TAP = 3
HARMONIC_SHORT_TAP = 5

# Register map
CTRL, RANGE, COARSE, FINE, STROBE, K, MON_LOW, MON_HIGH, STATUS, CAUSE, COUNT, MONITOR = range(12)
ENABLE, STANDBY, OVERRIDE, PRESET = 1, 2, 4, 8

OUTPUTS = ["tdc_arm", "range_t", "coarse_t", "fine_b", "load", "line_run", "line_hold", "out_en", "strobe_sel", "rx_en",
           "pd_en", "lock", "err", "rdata"]


class CaseError(RuntimeError):
    """The controller gave an output that the plant cannot take, such as an unknown bit."""


def thermometer(value, width, name):
    count = bin(value).count("1")
    if value != (1 << count) - 1 or count > width:
        raise CaseError(f"{name} {value:0{width}b} is not a thermometer code")
    return count


def level(signal, name):
    value = signal.value
    if not value.is_resolvable:
        raise CaseError(f"{name} is {value}")
    return int(value)


class Update:
    __slots__ = ("cycle", "time", "code", "lock", "err", "periods", "out_en", "stopped")

    def __init__(self, cycle, time, code, lock, err, periods, out_en=None, stopped=False):
        self.cycle, self.time, self.code, self.lock, self.err, self.periods = cycle, time, code, lock, err, periods
        self.out_en, self.stopped = out_en, stopped


class Loop:
    """Runs the plant in simulated time beside the controller. Times are plant picoseconds from the
    loop's start; the simulator follows them to the nearest picosecond."""

    def __init__(self, dut, parameters, frequency_mhz, start_code=(0, 0, 0), capture_ps=None):
        self.dut = dut
        self.parameters = parameters
        self.period_ps = 1e6 / frequency_mhz
        self.capture_ps = capture_ps
        self.line = Line(parameters.line, start_code)
        self.stopped = False
        self.events = []
        self.sequence = itertools.count()
        self.origin = None
        self.cycle = 0
        self.cycle_waiters = []
        self.divider = 0
        self.reference = {}
        self.updates = []
        self.update_hooks = []
        self.tdc_step = 0
        self.tdc_launch = 0.0
        self.arm = 0
        self.load = 0
        # Line gate: run and hold as its latches hold them, changed only while the reference is low
        self.run = True
        self.hold = False
        self.fault = None
        self.task = None
        self.released_ns = None

    # Time

    def now(self):
        return get_sim_time("ps") - self.origin

    def at(self, time, kind, data=None):
        heapq.heappush(self.events, (time, next(self.sequence), kind, data))

    async def engine(self):
        self.origin = get_sim_time("ps")
        self.at(0.0, "ref", 0)
        # A stopped reference leaves no events, and the engine ends
        while self.events:
            time, _, kind, data = heapq.heappop(self.events)
            step = round(time - self.now())
            if step > 0:
                await Timer(step, unit="ps")
            try:
                getattr(self, f"on_{kind}")(time, data)
            except (CaseError, PlantError) as error:
                self.fault = f"{error} at {time / 1000:.3f} ns"
                for waiter in self.cycle_waiters:
                    waiter[1].set()
                return

    def start(self):
        self.task = cocotb.start_soon(self.engine())

    def halt(self):
        if self.task is not None and not self.task.done():
            self.task.cancel()
        self.task = None

    # Reference edges: line, divider, TDC and detector all run from the receiver's output

    def on_ref(self, time, index):
        self.cycle = index
        self.reference[index] = (time, self.period_ps)
        running = level(self.dut.rx_en, "rx_en")
        if running:
            if self.run and not self.hold:
                self.line.launch(index, time, self.period_ps)
            self.line.advance(time)
            self.divide(time)
            self.count(time)
            sample = (self.line.tap_high(HARMONIC_LONG_TAP, time), not self.line.tap_high(HARMONIC_SHORT_TAP, time))
            self.at(time + self.period_ps / 2 + self.parameters.detector.latency_ps, "detector", index)
            self.at(time + self.period_ps / 2 + self.parameters.detector.latency_ps, "harmonic", sample)
        if not level(self.dut.pd_en, "pd_en") or not running:
            self.decision(False, False, False)
            self.harmonic(False, False)
        for waiter in [waiter for waiter in self.cycle_waiters if waiter[0] <= index]:
            waiter[1].set()
            self.cycle_waiters.remove(waiter)
        if not self.stopped:
            self.at(time + self.period_ps, "ref", index + 1)

    def divide(self, time):
        if not level(self.dut.rst_n, "rst_n"):
            self.divider = 0
            self.dut.uclk.value = 0
            return
        self.divider = (self.divider + 1) % 4
        edge = time - self.parameters.tap_delay_ps + self.parameters.uclk_delay_ps
        if self.divider == 2:
            self.at(edge, "uclk", 1)
        elif self.divider == 0:
            self.at(edge, "uclk", 0)

    def on_uclk(self, time, value):
        if not level(self.dut.rst_n, "rst_n"):
            value = 0
        self.dut.uclk.value = value
        if value:
            self.at(time + self.parameters.code_delay_ps, "codes")

    def on_codes(self, time, _):
        dut = self.dut
        code = (thermometer(level(dut.range_t, "range_t"), 7, "range_t"),
                thermometer(level(dut.coarse_t, "coarse_t"), 4, "coarse_t"),
                level(dut.fine_b, "fine_b"))
        load = level(dut.load, "load")
        if code != self.line.codes[-1] and load == self.load:
            raise CaseError(f"the code moved to {code} without a load toggle")
        if load != self.load:
            self.load = load
            self.line.advance(time)
            self.line.set_code(self.load_window(time), code)
        self.gate(time, level(dut.line_run, "line_run"), level(dut.line_hold, "line_hold"))
        self.arm = level(dut.tdc_arm, "tdc_arm")
        if not self.arm:
            self.tdc_step = 0
            dut.tdc_q.value = 0
        lock, err = level(dut.lock, "lock"), level(dut.err, "err")
        delay = self.line.last_delay(time)
        periods = delay[0] / delay[1] if delay else math.nan
        update = Update(self.cycle, time, code, lock, err, periods, level(dut.out_en, "out_en"),
                        not (self.run and not self.hold))
        self.updates.append(update)
        for hook in self.update_hooks:
            hook(update)

    def gate(self, time, run, hold):
        """The line gate's latches take run and hold while the reference is low: at once in its low
        half or while the receiver is off, else at the reference's next fall."""
        if (run, hold) == (self.run, self.hold):
            return
        rise, period = self.reference[self.cycle]
        low = time - rise >= period / 2 or not level(self.dut.rx_en, "rx_en")
        self.at(time if low else rise + period / 2, "gate", (bool(run), bool(hold)))

    def on_gate(self, time, levels):
        """With the reference low the line input is hold itself, so a rise of hold launches one edge,
        which stays high until the line restarts."""
        run, hold = levels
        if hold and not self.hold:
            self.line.advance(time)
            self.line.launch(self.cycle, time, self.period_ps, held=True)
        self.run, self.hold = run, hold

    def load_window(self, time):
        """When the stages start to take a code that reached their lines at `time`: the window
        flops sample the load toggle on the next edge of the receiver's clock, one tap delay ahead
        of the reference edges of this plant."""
        last = self.reference[self.cycle][0] - self.parameters.tap_delay_ps
        edges = math.floor((time - last) / self.period_ps) + 1
        return last + edges * self.period_ps + self.parameters.load_delay_ps

    def count(self, time):
        if not self.arm:
            return
        if self.tdc_step == 0:
            self.tdc_launch = time
            self.tdc_step = 1
        elif self.tdc_step == 1:
            scale = self.parameters.line.range_drift.scale(self.line.offset)
            taps = self.parameters.tdc.count(time - self.tdc_launch, scale, self.capture_ps)
            self.at(time + TDC_Q_DELAY_PS, "tdc", (1 << taps) - 1)
            self.tdc_step = 2

    def on_tdc(self, time, bits):
        if self.arm:
            self.dut.tdc_q.value = bits

    def on_detector(self, time, index):
        if not level(self.dut.pd_en, "pd_en"):
            self.decision(False, False, False)
            return
        self.line.advance(time)
        reference, period = self.reference[index]
        self.decision(*self.parameters.detector.decide(self.line.output_near(reference, period)))

    def on_harmonic(self, time, sample):
        if not level(self.dut.pd_en, "pd_en"):
            sample = (False, False)
        self.harmonic(*sample)

    def harmonic(self, long, short):
        self.dut.line_long.value = int(long)
        self.dut.line_short.value = int(short)

    def decision(self, early, late, win):
        self.dut.early.value = int(early)
        self.dut.late.value = int(late)
        self.dut.win.value = int(win)

    # What a case changes

    def set_frequency(self, frequency_mhz):
        self.period_ps = 1e6 / frequency_mhz

    def stop(self):
        self.stopped = True
        self.events = [event for event in self.events if event[2] != "ref"]
        heapq.heapify(self.events)

    def drift(self, offset):
        self.line.advance(self.now())
        self.line.offset = offset

    async def cycles(self, count):
        """Wait for count more reference edges; returns False when the engine stopped on a fault."""
        if self.fault is not None:
            return False
        waiter = (self.cycle + count, Event())
        self.cycle_waiters.append(waiter)
        await waiter[1].wait()
        return self.fault is None

    # Host port

    def release(self):
        self.dut.rst_n.value = 1
        self.released_ns = get_sim_time("ns")

    async def host_ready(self):
        """The host port takes writes only once its reset synchroniser has let go."""
        if self.released_ns is not None:
            wait = self.released_ns + HOST_RESET_CYCLES * PCLK_NS - get_sim_time("ns")
            if wait > 0:
                await Timer(round(wait), unit="ns")

    async def write(self, address, value):
        dut = self.dut
        await self.host_ready()
        await FallingEdge(dut.pclk)
        dut.addr.value = address
        dut.wdata.value = value
        dut.we.value = 1
        await FallingEdge(dut.pclk)
        dut.we.value = 0

    async def read(self, address):
        await self.host_ready()
        await FallingEdge(self.dut.pclk)
        self.dut.addr.value = address
        await Timer(1, unit="ns")
        return level(self.dut.rdata, "rdata")


async def power_on(dut):
    """Clock the host port and hold reset with every input at a known level."""
    dut.rst_n.value = 0
    dut.uclk.value = 0
    dut.early.value = 0
    dut.late.value = 0
    dut.win.value = 0
    dut.line_long.value = 0
    dut.line_short.value = 0
    dut.tdc_q.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    dut.we.value = 0
    Clock(dut.pclk, PCLK_NS, unit="ns").start()
    await Timer(5 * PCLK_NS, unit="ns")


def unknown_bits(dut, names=OUTPUTS):
    """Output bits that are not 0 or 1, and the number of bits looked at."""
    unknown = total = 0
    for name in names:
        value = getattr(dut, name).value
        total += len(value)
        unknown += sum(1 for bit in str(value) if bit not in "01")
    return unknown, total

