"""Model parameters from the figures that the block benches print."""

import math
import re

import numpy as np
from scipy.interpolate import PchipInterpolator

from .plant import COARSE_CODES, FINE_CODES, RANGES, TDC_TAPS, DetectorFit, Drift, LineFit, PlantError, TdcFit

POINT = re.compile(r"^rise_r(\d+)_c(\d+)_f(\d+)_ps$")
COUNT = re.compile(r"^tdc_count_(\d+)$")

# Rounding of the bench's printed figures
SLACK_PS = 0.5


class FitError(ValueError):
    """Bench figures that are missing, garbled or inconsistent."""


def figure(figures, name):
    value = figures.get(name)
    if value is None:
        raise FitError(f"no figure {name}")
    if not math.isfinite(value):
        raise FitError(f"{name} is {value}")
    return float(value)


# Line

def stage_points(figures):
    """Rising-edge delays (range, coarse, fine, ps) of one stage.

    The points that the stage bench's summary figures pin down exactly are rebuilt from them, and
    named points (rise_r0_c0_f16_ps) join them, replacing any at the same code.
    """
    named = {}
    for name, value in figures.items():
        found = POINT.match(name)
        if found:
            if not math.isfinite(value):
                raise FitError(f"{name} is {value}")
            named[(int(found[1]), int(found[2]), int(found[3]))] = float(value)
    try:
        points = summary_points(figures)
    except FitError:
        if not named:
            raise
        points = {}
    points.update(named)
    return sorted((*code, delay) for code, delay in points.items())


def summary_points(figures):
    t0 = figure(figures, "t0_rise_ps")
    fine_range = figure(figures, "fine_range_ps")
    coarse_range = figure(figures, "coarse_range_ps")
    return {
        (0, 0, 0): t0,
        (0, 0, 1): t0 + figure(figures, "fine_step_first_ps"),
        (0, 0, FINE_CODES - 2): t0 + fine_range - figure(figures, "fine_step_last_ps"),
        (0, 0, FINE_CODES - 1): t0 + fine_range,
        (0, COARSE_CODES - 1, 0): t0 + coarse_range,
        (1, 0, 0): t0 + coarse_range + figure(figures, "range_overlap_ps"),
        (RANGES - 1, 0, 0): t0 + (RANGES - 1) * figure(figures, "range_unit_ps"),
        (RANGES - 1, COARSE_CODES - 1, FINE_CODES - 1): figure(figures, "stage_max_ps"),
    }


def fit_line(points):
    """Least squares of D(r, c, f) = t0 + R[r] + C[c] + F[f] over the points that move one code alone.

    R, C and F are unknown at every code that those points hold and zero at code 0. Range and coarse
    codes between them are interpolated linearly, and fine codes by a monotone cubic, since the fine
    step shrinks smoothly along the code. Both ends of every code must be among them. Points that move
    two or more codes are left out of the fit and give its residual, so that the coupling between the
    parts does not bend the steps near code 0.
    """
    if len(points) < 6:
        raise FitError(f"{len(points)} stage points, at least 6 are needed")
    for range_code, coarse, fine, delay in points:
        if not (0 <= range_code < RANGES and 0 <= coarse < COARSE_CODES and 0 <= fine < FINE_CODES):
            raise FitError(f"point ({range_code}, {coarse}, {fine}) lies outside the codes")
        if not (math.isfinite(delay) and delay > 0):
            raise FitError(f"point ({range_code}, {coarse}, {fine}) has a delay of {delay} ps")
    axis = [point for point in points if sum(1 for code in point[:3] if code) <= 1]
    cross = [point for point in points if sum(1 for code in point[:3] if code) > 1]
    held = [sorted({point[part] for point in axis} - {0}) for part in range(3)]
    ends = (RANGES - 1, COARSE_CODES - 1, FINE_CODES - 1)
    if any(end not in codes for end, codes in zip(ends, held)):
        raise FitError("the points that move one code alone must hold range 7, coarse 4 and fine 31")

    # one column for t0, then one for each code held of each part
    offsets = [1, 1 + len(held[0]), 1 + len(held[0]) + len(held[1])]
    columns = offsets[2] + len(held[2])

    def design(chosen):
        matrix = np.zeros((len(chosen), columns))
        for row, point in enumerate(chosen):
            matrix[row, 0] = 1.0
            for part in range(3):
                if point[part]:
                    matrix[row, offsets[part] + held[part].index(point[part])] = 1.0
        return matrix, np.array([point[3] for point in chosen])

    matrix, measured = design(axis)
    solution, _, rank, _ = np.linalg.lstsq(matrix, measured, rcond=None)
    if rank < columns:
        raise FitError(f"the points fix only {rank} of the {columns} line parameters")

    tables = []
    for part, size in enumerate((RANGES, COARSE_CODES, FINE_CODES)):
        codes = [0] + held[part]
        values = [0.0] + list(solution[offsets[part]:offsets[part] + len(held[part])])
        if np.any(np.diff(values) <= 0):
            raise FitError(f"the fitted {('range', 'coarse', 'fine')[part]} delay does not rise with the code: "
                           f"{dict(zip(codes, np.round(values, 2)))}")
        if part < 2:
            table = np.interp(np.arange(size), codes, values)
        else:
            table = PchipInterpolator(codes, values)(np.arange(size))
        tables.append(tuple(float(value) for value in table))
    if cross:
        matrix, measured = design(cross)
    residual = float(np.max(np.abs(matrix @ solution - measured)))
    return LineFit(float(solution[0]), *tables, residual)


def parts(figures):
    """t0 and the spans of range, coarse and fine codes, from a drift run of the stage."""
    return {name: figure(figures, f"drift_{name}_ps") for name in ("t0", "range_span", "coarse_span", "fine_span")}


def with_drift(line, cold, nominal, hot, span=10.0):
    """The line fit with the temperature dependence of each part, from stage runs at -span, 0, +span."""
    drifts = {}
    for part, name in (("t0", "t0_drift"), ("range_span", "range_drift"), ("coarse_span", "coarse_drift"),
                       ("fine_span", "fine_drift")):
        try:
            drifts[name] = Drift.through(cold[part], nominal[part], hot[part], span)
        except PlantError as error:
            raise FitError(f"{part}: {error}") from None
    return LineFit(line.t0_ps, line.range_ps, line.coarse_ps, line.fine_ps, line.residual_ps, **drifts)


# TDC

def fit_tdc(figures):
    """Tap and capture offset from the counts at several periods.

    A count N at period T means N taps fit and N + 1 do not: T - (N + 1) tap < capture <= T - N tap.
    Where the bench also times the capture instant with its probes (tdc_offset_ps with
    tdc_offset_resolution_ps), that offset narrows what the counts allow and must agree with them.
    The TDC bench prints no offset when its probes disagree with its counts; then the capture
    offset is the middle of what every count allows, since the counts are what the controller reads.
    """
    tap = figure(figures, "tdc_tap_ps")
    if tap <= 0:
        raise FitError(f"TDC tap of {tap} ps")
    low, high = -math.inf, math.inf
    counts = []
    for name, value in figures.items():
        found = COUNT.match(name)
        if not found:
            continue
        if not (math.isfinite(value) and value == int(value) and 0 <= value <= TDC_TAPS):
            raise FitError(f"{name} is {value}")
        period = 1e6 / int(found[1])
        count = int(value)
        counts.append((period, count))
        if count < TDC_TAPS:
            low = max(low, period - (count + 1) * tap)
        if count > 0:
            high = min(high, period - count * tap)
    if len(counts) < 2:
        raise FitError(f"{len(counts)} TDC counts, at least 2 are needed")
    if not low < high:
        raise FitError(f"the TDC counts {sorted(counts)} disagree with a tap of {tap} ps")
    if "tdc_offset_resolution_ps" not in figures:
        return TdcFit(tap, (low + high) / 2, low, high)

    offset = figure(figures, "tdc_offset_ps")
    resolution = figure(figures, "tdc_offset_resolution_ps")
    if resolution < 0:
        raise FitError(f"TDC offset resolution of {resolution} ps")
    if not low - SLACK_PS <= offset <= high + SLACK_PS:
        raise FitError(f"the TDC's capture offset {offset} ps lies outside the {low:.1f} to {high:.1f} ps "
                       f"that its counts allow")
    low, high = max(low, offset - resolution / 2), min(high, offset + resolution / 2)
    return TdcFit(tap, min(max(offset, low), high), low, high)


# Detector and divider

def fit_detector(figures):
    try:
        return DetectorFit(figure(figures, "pd_offset_ps"), figure(figures, "pd_window_lo_ps"),
                           figure(figures, "pd_window_hi_ps"), figure(figures, "pd_latency_ps"))
    except PlantError as error:
        raise FitError(str(error)) from None


def divide_ratio(figures):
    ratio = figure(figures, "update_divide_ratio")
    if ratio != round(ratio):
        raise FitError(f"update divide ratio {ratio} is not a whole number")
    return int(round(ratio))
