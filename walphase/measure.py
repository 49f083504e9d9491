"""Timing, phase and power figures from ngspice waveforms."""

import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

NUMBER = re.compile(
    r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?|[+-]?(nan|inf|infinity)",
    re.IGNORECASE,
)


class MeasurementError(ValueError):
    """A waveform or edge list that cannot give the figure asked for."""


class Pulse(NamedTuple):
    width: float  # s
    high: bool
    start: float  # s, the edge that opens the pulse


class WorstSpacing(NamedTuple):
    error: float  # largest |spacing - T/8| (s)
    excursion: float  # the same spacing - T/8, signed (s)
    name: str  # e.g. "p3-p2", or "p1-p8" for the wrap into the next cycle
    cycle: int
    interval: int  # 1 for p1 to p2 up to 7 for p7 to p8, and 8 for the wrap


# Waveform files

def read_waveforms(path, columns=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns the time array and a dict of the other columns by name. With
    `columns`, only those are returned, and each must be present.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise MeasurementError(f"{path}: not a text file ({error})") from None

    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    # header
    header_number, header = lines[0]
    names = header.split()
    if NUMBER.fullmatch(names[0]):
        raise MeasurementError(f"{path}:{header_number}: no header line (set wr_vecnames)")
    if names[0] != "time":
        raise MeasurementError(f"{path}:{header_number}: first column is {names[0]!r}, not 'time'")
    if names.count("time") > 1:
        raise MeasurementError(f"{path}:{header_number}: time column repeats (set wr_singlescale)")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasurementError(f"{path}:{header_number}: repeated columns {repeated}")

    # columns asked for
    wanted = names[1:] if columns is None else list(columns)
    missing = [name for name in wanted if name not in names[1:]]
    if missing:
        raise MeasurementError(f"{path}: no column {missing}, the file has {names[1:]}")

    # rows
    rows = lines[1:]
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} data rows, at least 2 are needed")
    try:
        data = np.loadtxt([line for _, line in rows], dtype=float, comments=None, ndmin=2)
    except ValueError as error:
        raise MeasurementError(_row_fault(path, rows, len(names)) or f"{path}: {error}") from None
    if data.shape[1] != len(names):
        raise MeasurementError(f"{path}: rows have {data.shape[1]} fields, the header names {len(names)}")

    bad = ~np.isfinite(data)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise MeasurementError(
            f"{path}:{rows[row][0]}: {names[column]} is {data[row, column]}")

    time = data[:, 0]
    backwards = np.flatnonzero(np.diff(time) < 0)
    if backwards.size:
        row = backwards[0] + 1
        raise MeasurementError(f"{path}:{rows[row][0]}: time goes backwards")

    return time, {name: data[:, names.index(name)] for name in wanted}


def _row_fault(path, rows, width):
    for number, line in rows:
        fields = line.split()
        if len(fields) != width:
            return f"{path}:{number}: {len(fields)} fields, the header names {width}"
        for field in fields:
            if not NUMBER.fullmatch(field):
                return f"{path}:{number}: {field!r} is not a number"
    return None


# Edges

def crossings(time, values, level, edge, hysteresis=0.1):
    """Interpolated times (s) at which `values` crosses `level` on 'rise' or 'fall'.

    An edge counts only once the signal has been beyond level -/+ half the
    hysteresis band on the far side and then reaches the band's near side.
    The band is `hysteresis` times the signal's swing over the record.
    """
    time, values = _trace(time, values)
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge must be 'rise' or 'fall', not {edge!r}")
    if hysteresis < 0 or hysteresis >= 1:
        raise MeasurementError(f"hysteresis {hysteresis} is outside [0, 1)")

    lowest, highest = values.min(), values.max()
    if not lowest < level < highest:
        raise MeasurementError(
            f"no {edge} crossing of {level:g}: the signal stays within {lowest:g} to {highest:g}")

    # A fall is a rise of the negated signal.
    sign = 1.0 if edge == "rise" else -1.0
    signal = sign * values
    threshold = sign * level
    half_band = 0.5 * hysteresis * (highest - lowest)

    # arm below the band, confirm above it
    state = np.zeros(signal.size, dtype=np.int8)
    state[signal < threshold - half_band] = -1
    state[signal > threshold + half_band] = 1
    marked = np.flatnonzero(state)
    marks = state[marked]
    confirmed = marked[1:][(marks[:-1] < 0) & (marks[1:] > 0)]
    if confirmed.size == 0:
        raise MeasurementError(f"no {edge} crossing of {level:g}")

    # The last crossing of the level before confirmation is the edge.
    upward = np.flatnonzero((signal[:-1] < threshold) & (signal[1:] >= threshold))
    before = upward[np.searchsorted(upward, confirmed) - 1]
    fraction = (threshold - signal[before]) / (signal[before + 1] - signal[before])
    return time[before] + fraction * (time[before + 1] - time[before])


def line_edges(time, line_input, line_output, level, hysteresis=0.1):
    """Rising edges (s) of a delay line's input and output, the line starting empty."""
    time, line_input = _trace(time, line_input)
    _, line_output = _trace(time, line_output)
    if line_input[0] >= level:
        raise MeasurementError("line input starts high, the line must start empty")

    inputs = crossings(time, line_input, level, "rise", hysteresis)
    early = time < inputs[0]
    if np.any(line_output[early] >= level):
        raise MeasurementError(
            f"line output is high before the first input edge at {inputs[0]:.6g} s")

    outputs = crossings(time, line_output, level, "rise", hysteresis)
    return inputs, outputs


# Line delay and phase

def line_delays(input_edges, output_edges):
    """Delay (s) of each output edge from the input edge of the same index.

    A delay line keeps the order of its edges, so pairing by index holds even
    where the line holds more than one period and the nearest edge is wrong.
    """
    inputs = _edges(input_edges, "input")
    outputs = _edges(output_edges, "output")
    if outputs[0] <= inputs[0]:
        raise MeasurementError(
            f"output edge at {outputs[0]:.6g} s is not after the first input edge at {inputs[0]:.6g} s")
    if outputs.size > inputs.size:
        raise MeasurementError(f"{outputs.size} output edges for {inputs.size} input edges")

    delays = outputs - inputs[:outputs.size]
    late = np.flatnonzero(delays <= 0)
    if late.size:
        raise MeasurementError(f"output edge {late[0]} comes before its input edge")
    return delays


def mean_period(edges, start=None, stop=None):
    """Mean edge-to-edge interval (s) of the edges in [start, stop)."""
    edges = _edges(edges, "clock")
    chosen = edges[_window(edges, start, stop)]
    if chosen.size < 2:
        raise MeasurementError(f"{chosen.size} edges in the window, at least 2 are needed")
    return (chosen[-1] - chosen[0]) / (chosen.size - 1)


def line_delay_periods(input_edges, output_edges, start=None, stop=None):
    """Mean line delay over the window, in periods of the input."""
    delays = _window_delays(input_edges, output_edges, start, stop)
    return delays.mean() / mean_period(input_edges, start, stop)


def phase_errors(input_edges, output_edges, period):
    """Phase error (s) of each cycle, positive when the line is too long."""
    return line_delays(input_edges, output_edges) - period


def static_phase_error(input_edges, output_edges, start=None, stop=None):
    """Mean phase error (s) over the window, the average over the dither."""
    delays = _window_delays(input_edges, output_edges, start, stop)
    return delays.mean() - mean_period(input_edges, start, stop)


def dither_peak_to_peak(input_edges, output_edges, start=None, stop=None):
    """Peak-to-peak spread (s) of the line delay over the window."""
    delays = _window_delays(input_edges, output_edges, start, stop)
    if delays.size < 2:
        raise MeasurementError(f"{delays.size} cycles in the window, at least 2 are needed")
    return delays.max() - delays.min()


def settling_cycle(errors, bound, minimum_settled):
    """First cycle from which |error| stays within `bound` to the end.

    At least `minimum_settled` cycles must remain from there on, or the
    record is too short to call the loop settled.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0:
        raise MeasurementError("no phase errors to judge")
    if not np.all(np.isfinite(errors)):
        raise MeasurementError("phase errors hold NaN or inf")
    if bound <= 0:
        raise MeasurementError(f"settling bound {bound} is not positive")

    outside = np.flatnonzero(np.abs(errors) > bound)
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    if first == errors.size:
        raise MeasurementError(f"phase error never settles within {bound:.6g}")
    if errors.size - first < minimum_settled:
        raise MeasurementError(
            f"phase error settles at cycle {first}, {errors.size - first} cycles before the end,"
            f" fewer than {minimum_settled}")
    return first


def _window_delays(input_edges, output_edges, start, stop):
    delays = line_delays(input_edges, output_edges)
    cycles = np.asarray(input_edges, dtype=float)[:delays.size]
    chosen = delays[_window(cycles, start, stop)]
    if chosen.size == 0:
        raise MeasurementError("no line delay in the window")
    return chosen


# Strobe and phase spacing

def strobe_shifts(clock_edges, strobe_edges, period, start=None, stop=None):
    """Shift (s) of the strobe edge found in [c - T/4, c + 3T/4) for each clock edge c."""
    clocks = _edges(clock_edges, "clock")
    strobes = _edges(strobe_edges, "strobe")
    if period <= 0:
        raise MeasurementError(f"period {period} is not positive")
    clocks = clocks[_window(clocks, start, stop)]
    if clocks.size == 0:
        raise MeasurementError("no clock edge in the window")

    first = np.searchsorted(strobes, clocks - period / 4)
    after = np.searchsorted(strobes, clocks + 3 * period / 4)
    count = after - first
    if np.any(count == 0):
        lone = clocks[count == 0][0]
        raise MeasurementError(f"no strobe edge for the clock edge at {lone:.6g} s")
    if np.any(count > 1):
        crowded = clocks[count > 1][0]
        raise MeasurementError(f"{count.max()} strobe edges for the clock edge at {crowded:.6g} s")
    return strobes[first] - clocks


def strobe_shift_error(clock_edges, strobe_edges, period=None, start=None, stop=None):
    """Mean strobe shift minus a quarter period (s); the period defaults to the clock's."""
    if period is None:
        period = mean_period(clock_edges, start, stop)
    shifts = strobe_shifts(clock_edges, strobe_edges, period, start, stop)
    return shifts.mean() - period / 4


def worst_spacing(phases, period=None):
    """Largest departure of an adjacent phase spacing from T/8, wrap included.

    `phases` holds the rising edges of p1 to p8, cycle by cycle aligned. p1 may hold one edge
    more than the others, the one that closes the wrap of the last cycle; otherwise the last
    cycle has no wrap. The period defaults to that of p1.
    """
    if len(phases) != 8:
        raise MeasurementError(f"{len(phases)} phase edge lists, 8 are needed")
    lists = [_edges(edges, f"p{number}") for number, edges in enumerate(phases, 1)]
    cycles = lists[1].size
    if any(edges.size != cycles for edges in lists[2:]) or lists[0].size not in (cycles, cycles + 1):
        raise MeasurementError(f"phase edge lists differ in length: {[edges.size for edges in lists]}")
    following = lists[0][1:]
    if following.size == 0:
        raise MeasurementError("one cycle of phases gives no wrap spacing, p1 needs the next edge")
    edges = np.vstack([lists[0][:cycles]] + lists[1:])
    if period is None:
        period = mean_period(lists[0])

    inner = edges[1:] - edges[:-1]
    wrap = following - edges[7, :following.size]
    if np.any(inner <= 0) or np.any(wrap <= 0):
        raise MeasurementError("phase edges are out of order, the lists are not aligned by cycle")

    # one row per spacing, the wrap last, a cycle short where p1 has no edge to close it
    excursion = np.full((8, cycles), np.nan)
    excursion[:7] = inner - period / 8
    excursion[7, :wrap.size] = wrap - period / 8
    row, cycle = np.unravel_index(np.nanargmax(np.abs(excursion)), excursion.shape)
    name = f"p{row + 2}-p{row + 1}" if row < 7 else "p1-p8"
    value = float(excursion[row, cycle])
    return WorstSpacing(abs(value), value, name, int(cycle), int(row) + 1)


# Pulses and edge delays

def pulses(time, values, level, start=None, stop=None, hysteresis=0.02):
    """Every whole pulse, high and low, whose edges both lie in [start, stop].

    The narrow band keeps a runt that only just crosses the level as a pulse of its own.
    """
    rises = crossings(time, values, level, "rise", hysteresis)
    falls = crossings(time, values, level, "fall", hysteresis)
    edges = np.concatenate((rises, falls))
    rising = np.concatenate((np.ones(rises.size, dtype=bool), np.zeros(falls.size, dtype=bool)))
    order = np.argsort(edges, kind="stable")
    edges, rising = edges[order], rising[order]
    if np.any(rising[1:] == rising[:-1]):
        twice = edges[1:][rising[1:] == rising[:-1]][0]
        raise MeasurementError(f"two edges of one kind in a row at {twice:.6g} s")

    inside = _window(edges, start, None)
    if stop is not None:
        inside &= edges <= stop
    edges, rising = edges[inside], rising[inside]
    if edges.size < 2:
        raise MeasurementError(f"{edges.size} edges in the window, no whole pulse")
    return [Pulse(float(edges[index + 1] - edges[index]), bool(rising[index]), float(edges[index]))
            for index in range(edges.size - 1)]


def narrowest_pulse(time, values, level, start=None, stop=None, hysteresis=0.02):
    """The narrowest whole pulse, high or low, in [start, stop]."""
    return min(pulses(time, values, level, start, stop, hysteresis), key=lambda pulse: pulse.width)


def edge_delays(reference_edges, output_edges, period, start=None, stop=None):
    """Delay (s) of each output edge in [start, stop) from the last reference edge before it.

    Whole periods are taken off so that delays near a multiple of the period stay together,
    which holds as long as the delay moves by less than half a period.
    """
    references = _edges(reference_edges, "reference")
    outputs = _edges(output_edges, "output")
    if period <= 0:
        raise MeasurementError(f"period {period} is not positive")
    outputs = outputs[_window(outputs, start, stop)]
    if outputs.size == 0:
        raise MeasurementError("no output edge in the window")
    before = np.searchsorted(references, outputs, side="right") - 1
    if before[0] < 0:
        raise MeasurementError(f"output edge at {outputs[0]:.6g} s comes before every reference edge")
    delays = outputs - references[before]
    return delays - period * np.round((delays - delays[0]) / period)


def peak_to_peak(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasurementError(f"{values.size} values, at least 2 are needed for a peak to peak")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("values hold NaN or inf")
    return float(values.max() - values.min())


# Supply and logic

def supply_energy_pj(time, voltage, current, start=None, stop=None):
    """Energy (pJ) that a supply delivers over [start, stop], from its voltage and its source current.

    ngspice gives a source's current as negative while it delivers power.
    """
    time, voltage = _trace(time, voltage)
    _, current = _trace(time, current)
    time, power = _cut(time, -voltage * current, start, stop)

    # Time steps are uneven, so the sum is taken over time, not samples.
    energy = float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(time)))
    if energy < 0:
        raise MeasurementError(
            f"supply energy is {energy * 1e12:.6g} pJ, negative; check the current's sign")
    return energy * 1e12


def supply_power_mw(time, voltage, current, start=None, stop=None):
    """Time-averaged power (mW) from a supply's voltage and its source current."""
    time, voltage = _trace(time, voltage)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    energy = supply_energy_pj(time, voltage, current, start, stop)
    return energy * 1e-12 / (stop - start) * 1e3


def event_energy_pj(with_event_pj, without_pj):
    """Energy (pJ) of an event, from a window that holds it less the same window without it."""
    for name, value in (("with the event", with_event_pj), ("without it", without_pj)):
        if not np.isfinite(value) or value < 0:
            raise MeasurementError(f"the window {name} holds {value} pJ")
    energy = with_event_pj - without_pj
    if energy <= 0:
        raise MeasurementError(f"the event's window holds {-energy:.6g} pJ less than the window without it")
    return float(energy)


def average_power_mw(window_mw, event_pj, period, cycles):
    """Power (mW) averaged over an interval of `cycles` periods that holds one event of `event_pj` and
    otherwise draws `window_mw`."""
    if not period > 0 or cycles < 1:
        raise MeasurementError(f"an interval of {cycles} periods of {period} s")
    if not window_mw >= 0 or not event_pj >= 0:
        raise MeasurementError(f"window power {window_mw} mW, event energy {event_pj} pJ")
    return float(window_mw + event_pj * 1e-12 / (cycles * period) * 1e3)


def duty_error(rises, falls, period, start=None, stop=None):
    """Largest departure of the high time from half a period, as a share of the period, over the
    pulses that rise in [start, stop). Each rise pairs with the first fall after it."""
    rises = _edges(rises, "rising")
    falls = _edges(falls, "falling")
    if period <= 0:
        raise MeasurementError(f"period {period} is not positive")
    rises = rises[_window(rises, start, stop)]
    if rises.size == 0:
        raise MeasurementError("no rising edge in the window")
    after = np.searchsorted(falls, rises, side="right")
    if after[-1] >= falls.size:
        raise MeasurementError(f"no falling edge after the rise at {rises[after >= falls.size][0]:.6g} s")
    high = falls[after] - rises
    if np.any(high >= period):
        raise MeasurementError(f"a high time of {high.max():.6g} s is longer than the period")
    return float(np.max(np.abs(high - period / 2)) / period)


def sample(time, values, at):
    """Values of a waveform at the instants `at`, interpolated."""
    time, values = _trace(time, values)
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasurementError(f"an instant lies outside the record, {time[0]:.6g} to {time[-1]:.6g} s")
    return _interpolate(time, values, at)


def logic_samples(time, clock, signal, vdd):
    """Logic value of `signal` at each rising clock edge, both read at vdd/2."""
    time, clock = _trace(time, clock)
    _, signal = _trace(time, signal)
    threshold = vdd / 2
    edges = crossings(time, clock, threshold, "rise")
    return _interpolate(time, signal, edges) > threshold


def last_samples_high(samples, count):
    """True when each of the last `count` samples is high."""
    samples = np.asarray(samples, dtype=bool)
    if count < 1:
        raise MeasurementError(f"sample count {count} is not positive")
    if samples.size < count:
        raise MeasurementError(f"{samples.size} samples, {count} are needed")
    return bool(np.all(samples[-count:]))


# Checks and helpers

def _trace(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise MeasurementError(f"time and values differ in shape: {time.shape} and {values.shape}")
    if time.size < 2:
        raise MeasurementError(f"{time.size} samples, at least 2 are needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("waveform holds NaN or inf")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time goes backwards")
    return time, values


def _edges(edges, what):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0:
        raise MeasurementError(f"no {what} edges")
    if not np.all(np.isfinite(edges)):
        raise MeasurementError(f"{what} edges hold NaN or inf")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{what} edges are not in increasing order")
    return edges


def _window(edges, start, stop):
    if start is not None and stop is not None and stop <= start:
        raise MeasurementError(f"window stop {stop:.6g} s is not after its start {start:.6g} s")
    chosen = np.ones(edges.size, dtype=bool)
    if start is not None:
        chosen &= edges >= start
    if stop is not None:
        chosen &= edges < stop
    return chosen


def _interpolate(time, values, at):
    # Take the later sample of a repeated time, the value just after a breakpoint.
    at = np.asarray(at, dtype=float)
    index = np.clip(np.searchsorted(time, at, side="right") - 1, 0, time.size - 2)
    span = time[index + 1] - time[index]
    fraction = np.divide(at - time[index], span, out=np.ones_like(at), where=span > 0)
    fraction = np.clip(fraction, 0.0, 1.0)
    return values[index] + fraction * (values[index + 1] - values[index])


def _cut(time, values, start, stop):
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(
            f"window {start:.6g} to {stop:.6g} s is not inside the record,"
            f" {time[0]:.6g} to {time[-1]:.6g} s")
    inside = (time > start) & (time < stop)
    ends = _interpolate(time, values, [start, stop])
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([ends[0]], values[inside], [ends[1]])))
