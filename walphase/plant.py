"""Line, detector and TDC of the phase-domain model, one reference edge at a time."""

import bisect
import math
from collections import deque
from dataclasses import asdict, dataclass, field, replace

STAGES = 8
RANGES = 8
COARSE_CODES = 5
FINE_CODES = 32
TDC_TAPS = 22


class PlantError(ValueError):
    """Parameters or a request that the plant cannot work with."""


@dataclass(frozen=True)
class Drift:
    """Relative change of one part of the stage delay with temperature: 1 + linear*dT + quadratic*dT**2."""

    linear: float = 0.0
    quadratic: float = 0.0

    def scale(self, offset):
        return 1.0 + self.linear * offset + self.quadratic * offset * offset

    @classmethod
    def through(cls, cold, nominal, hot, span=10.0):
        """The parabola through a part's value at -span, 0 and +span degrees from the corner."""
        for value in (cold, nominal, hot):
            if not (math.isfinite(value) and value > 0):
                raise PlantError(f"drift needs positive values, got {cold}, {nominal}, {hot}")
        low, high = cold / nominal - 1.0, hot / nominal - 1.0
        return cls((high - low) / (2 * span), (high + low) / (2 * span * span))


@dataclass(frozen=True)
class LineFit:
    """Rising-edge delay of one stage: t0 plus what the range, coarse and fine codes add."""

    t0_ps: float
    range_ps: tuple
    coarse_ps: tuple
    fine_ps: tuple
    residual_ps: float = 0.0
    t0_drift: Drift = Drift()
    range_drift: Drift = Drift()
    coarse_drift: Drift = Drift()
    fine_drift: Drift = Drift()

    def __post_init__(self):
        for name, table, size in (("range_ps", self.range_ps, RANGES), ("coarse_ps", self.coarse_ps, COARSE_CODES),
                                  ("fine_ps", self.fine_ps, FINE_CODES)):
            if len(table) != size:
                raise PlantError(f"{name} holds {len(table)} values, {size} are needed")
            if table[0] != 0.0:
                raise PlantError(f"{name}[0] must be 0, the delay at code 0 is t0")
            if not all(math.isfinite(value) for value in table):
                raise PlantError(f"{name} holds NaN or inf")
        if not (math.isfinite(self.t0_ps) and self.t0_ps > 0):
            raise PlantError(f"t0 of {self.t0_ps} ps")

    def stage_ps(self, code, offset=0.0):
        range_code, coarse, fine = code
        return (self.t0_ps * self.t0_drift.scale(offset) + self.range_ps[range_code] * self.range_drift.scale(offset)
                + self.coarse_ps[coarse] * self.coarse_drift.scale(offset)
                + self.fine_ps[fine] * self.fine_drift.scale(offset))

    def line_ps(self, code, offset=0.0):
        return STAGES * self.stage_ps(code, offset)

    # Faults and variants of the line, for the logic bench

    def with_dead_fine(self):
        """The line with its fine stages stuck, so that no fine code moves the delay."""
        return replace(self, fine_ps=(0.0,) * FINE_CODES)

    def with_gap(self, below, gap_ps):
        """Every range above `below` longer by gap_ps a stage. Where gap_ps is more than the overlap of
        the two ranges, no code reaches the delays between them."""
        if not 0 <= below < RANGES - 1:
            raise PlantError(f"a gap above range {below} leaves no range above it")
        if not (math.isfinite(gap_ps) and gap_ps > 0):
            raise PlantError(f"a gap of {gap_ps} ps")
        table = tuple(value + (gap_ps if code > below else 0.0) for code, value in enumerate(self.range_ps))
        return replace(self, range_ps=table)

    def with_fine_scale(self, factor):
        """Every fine step times factor, coarse and range as they were."""
        if not (math.isfinite(factor) and factor > 0):
            raise PlantError(f"a fine step scale of {factor}")
        return replace(self, fine_ps=tuple(value * factor for value in self.fine_ps))


@dataclass(frozen=True)
class TdcFit:
    """Count of one reference period: floor((T - capture) / tap), clipped to the taps."""

    tap_ps: float
    capture_ps: float
    capture_low_ps: float
    capture_high_ps: float

    def __post_init__(self):
        if not (math.isfinite(self.tap_ps) and self.tap_ps > 0):
            raise PlantError(f"TDC tap of {self.tap_ps} ps")
        if not self.capture_low_ps <= self.capture_ps <= self.capture_high_ps:
            raise PlantError(f"capture offset {self.capture_ps} ps lies outside its bounds "
                             f"{self.capture_low_ps} to {self.capture_high_ps} ps")

    def count(self, period_ps, scale=1.0, capture_ps=None):
        capture = self.capture_ps if capture_ps is None else capture_ps
        taps = math.floor((period_ps - capture * scale) / (self.tap_ps * scale))
        return min(max(taps, 0), TDC_TAPS)

    def boundary_ps(self, count, capture_ps=None):
        """Period at which the count steps from count - 1 to count."""
        capture = self.capture_ps if capture_ps is None else capture_ps
        return capture + count * self.tap_ps


@dataclass(frozen=True)
class DetectorFit:
    """Bang-bang decision on fb less ref, with its dead-zone window and output latency."""

    offset_ps: float
    window_low_ps: float
    window_high_ps: float
    latency_ps: float

    def __post_init__(self):
        if not self.window_low_ps < self.offset_ps < self.window_high_ps:
            raise PlantError(f"offset {self.offset_ps} ps lies outside the window "
                             f"{self.window_low_ps} to {self.window_high_ps} ps")
        if not (math.isfinite(self.latency_ps) and self.latency_ps > 0):
            raise PlantError(f"detector latency of {self.latency_ps} ps")

    def decide(self, phase_ps):
        """(early, late, win) for fb arriving phase_ps after ref; None is a missing fb edge, read as late."""
        if phase_ps is None:
            return False, True, False
        late = phase_ps > self.offset_ps
        return not late, late, self.window_low_ps < phase_ps < self.window_high_ps


@dataclass(frozen=True)
class Parameters:
    corner: str
    line: LineFit
    tdc: TdcFit
    detector: DetectorFit
    divide_ratio: int
    uclk_delay_ps: float
    tap_delay_ps: float
    # Controller flop and code line buffer after an update edge; no bench measures it yet
    code_delay_ps: float = 300.0
    # Reference edge to the open load window at the stages: the window flop, its XOR and the
    # enable line's buffer; no bench measures it yet
    load_delay_ps: float = 250.0
    sources: dict = field(default_factory=dict)

    def __post_init__(self):
        if self.divide_ratio != 4:
            raise PlantError(f"update divide ratio {self.divide_ratio}, the model needs 4")

    @property
    def stage(self):
        """The stage bench's figures at the corner."""
        if "stage" not in self.sources:
            raise PlantError("the parameters hold no stage bench figures")
        return self.sources["stage"]

    def to_dict(self):
        return asdict(self)

    @classmethod
    def from_dict(cls, data):
        line = dict(data["line"])
        for name in ("t0_drift", "range_drift", "coarse_drift", "fine_drift"):
            line[name] = Drift(**line[name])
        for name in ("range_ps", "coarse_ps", "fine_ps"):
            line[name] = tuple(line[name])
        return cls(corner=data["corner"], line=LineFit(**line), tdc=TdcFit(**data["tdc"]),
                   detector=DetectorFit(**data["detector"]), divide_ratio=data["divide_ratio"],
                   uclk_delay_ps=data["uclk_delay_ps"], tap_delay_ps=data["tap_delay_ps"],
                   code_delay_ps=data["code_delay_ps"], load_delay_ps=data.get("load_delay_ps", 250.0),
                   sources=dict(data.get("sources", {})))


def check_code(code):
    range_code, coarse, fine = code
    if not (0 <= range_code < RANGES and 0 <= coarse < COARSE_CODES and 0 <= fine < FINE_CODES):
        raise PlantError(f"code {code} is outside range 0..7, coarse 0..4, fine 0..31")
    return (int(range_code), int(coarse), int(fine))


class Edge:
    __slots__ = ("index", "times", "period_ps", "held")

    def __init__(self, index, time, period_ps, held=False):
        self.index = index
        self.times = [time]
        self.period_ps = period_ps
        self.held = held


class Line:
    """Eight stages in a row. A stage takes a new code on its own tap edge, so an edge keeps, in every
    stage, the code that the stage latched when the edge before it left."""

    def __init__(self, fit, code=(0, 0, 0)):
        self.fit = fit
        self.offset = 0.0
        self.changes = [-math.inf]
        self.codes = [check_code(code)]
        self.taps = [-math.inf] * STAGES
        self.flight = deque()
        self.done = []

    def set_code(self, time, code):
        code = check_code(code)
        if time < self.changes[-1]:
            raise PlantError(f"code change at {time} ps comes before the last one at {self.changes[-1]} ps")
        if code != self.codes[-1]:
            self.changes.append(time)
            self.codes.append(code)

    def code_at(self, time):
        return self.codes[bisect.bisect_right(self.changes, time) - 1]

    def launch(self, index, time, period_ps, held=False):
        """A rising edge at the line input. A held edge is the single edge of a stopped move, which
        enters while the reference is low and loads every stage; it is no reference edge."""
        self.flight.append(Edge(index, time, period_ps, held))

    def advance(self, now):
        """Carry every edge through each stage that it has entered by now."""
        for edge in self.flight:
            while len(edge.times) <= STAGES and edge.times[-1] <= now:
                stage = len(edge.times) - 1
                entry = edge.times[-1]
                latched = self.code_at(min(self.taps[stage], entry))
                leave = entry + self.fit.stage_ps(latched, self.offset)
                edge.times.append(leave)
                self.taps[stage] = leave
        while self.flight and len(self.flight[0].times) > STAGES:
            self.done.append(self.flight.popleft())

    def tap_high(self, tap, time):
        """Level of tap `tap` (0 is the line input) at `time`. A rising edge at a tap is followed
        by its fall half the edge's own period later, as the stages delay both edges alike."""
        for edges in (reversed(self.flight), reversed(self.done)):
            for edge in edges:
                if len(edge.times) > tap and edge.times[tap] <= time:
                    return time - edge.times[tap] < edge.period_ps / 2
        return False

    def output_near(self, reference, period_ps):
        """fb less ref for the line output edge nearest the reference edge, or None when no edge lies
        within half a period of it."""
        best = None
        for edge in reversed(self.done):
            phase = edge.times[-1] - reference
            if phase < -period_ps:
                break
            if -period_ps / 2 < phase <= period_ps / 2 and (best is None or abs(phase) < abs(best)):
                best = phase
        return best

    def last_delay(self, now):
        """Delay of the last edge that has left the line by now, with its period."""
        for edge in reversed(self.done):
            if edge.times[-1] <= now:
                return edge.times[-1] - edge.times[0], edge.period_ps
        return None

    def phase_errors(self):
        """Line delay less the period, for every edge that has left, by reference edge."""
        return [(edge.index, edge.times[-1] - edge.times[0] - edge.period_ps) for edge in self.done if not edge.held]
