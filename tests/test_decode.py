"""The controller's TDC decode table against the stage and TDC bench figures (design review V1)."""

import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Stage bench, rising edge (t0, range unit, largest coarse step, fine step, longest path), and
# TDC bench (tap, capture offset and its resolution), in ps, schematic with estimated wire loads
CORNERS = {
    "slow": dict(t0=193.3, unit=102.7, coarse=26.16, fine=1.127, longest=1053.8,
                 tap=392.68, offset=122.3, resolution=14.4),
    "tt": dict(t0=138.1, unit=74.3, coarse=19.78, fine=0.849, longest=765.4,
               tap=285.00, offset=84.4, resolution=15.5),
    "fast": dict(t0=100.5, unit=55.3, coarse=14.67, fine=0.671, longest=568.4,
                 tap=210.69, offset=58.0, resolution=9.4),
}
BAND_PS = (1e6 / 533, 1e6 / 266)
# The monitor's thresholds lie 3 % outside the band
MONITOR_BAND_PS = (1e6 / 549, 1e6 / 258)
DRIFT = 0.015
MARGIN = 1 / 8
# Room for the stage figures to move with the latched codes, on top of the margin
ALLOWANCE = 0.1
# A code's nominal position against the line's: coarse steps a little over a quarter unit
POSITION_ERROR = 0.08
WINDOW_MARGIN = 1 / 16
# Before lock a walk covers at most the fine range and one carry
WALK = 0.6


def read_table():
    text = (ROOT / "rtl" / "ctrl.sv").read_text()
    rows = {}
    for count, range_code, low, high in re.findall(
            r"5'd(\d+):\s+return \{3'd(\d), 8'd(\d+), 8'd(\d+)\};", text):
        rows[int(count)] = (int(range_code), int(low) / 16, int(high) / 16)
    end = re.search(r"TABLE_END_COUNT = 5'd(\d+);", text)
    reach = re.search(r"FIRST_REACH_COUNT = 5'd(\d+);", text)
    if not rows or not end or not reach:
        pytest.fail("no decode table, TABLE_END_COUNT or FIRST_REACH_COUNT in rtl/ctrl.sv")
    return rows, int(end.group(1)), int(reach.group(1))


def bin_ps(corner, count):
    """Reference periods that give this count, widened by the offset's resolution."""
    slack = corner["resolution"] / 2
    return (count * corner["tap"] + corner["offset"] - slack,
            (count + 1) * corner["tap"] + corner["offset"] + slack)


def build_table():
    """The decode the RTL must hold: {count: (range, low, high)} in sixteenths, the table end
    and the first count within the line's reach."""
    end = 0
    while all(bin_ps(corner, end)[1] / 8 <= corner["longest"] for corner in CORNERS.values()):
        end += 1
    reach = 0
    while not all(bin_ps(corner, reach)[0] >= 8 * corner["t0"] for corner in CORNERS.values()):
        reach += 1
    rows = {}
    for count in range(end):
        range_code = min(
            math.floor((bin_ps(corner, count)[0] / 8 - corner["t0"]) / corner["unit"] - MARGIN - ALLOWANCE)
            for corner in CORNERS.values())
        range_code = min(max(range_code, 0), 7)
        kept = []
        for corner in CORNERS.values():
            low, high = bin_ps(corner, count)
            low = max(low, MONITOR_BAND_PS[0] / (1 + DRIFT))
            high = min(high, MONITOR_BAND_PS[1] / (1 - DRIFT))
            if low < high:
                kept.append(((low / 8 * (1 - DRIFT) - corner["t0"]) / corner["unit"],
                             (high / 8 * (1 + DRIFT) - corner["t0"]) / corner["unit"]))
        if kept:
            low16 = math.floor((min(k[0] for k in kept) - POSITION_ERROR - WINDOW_MARGIN) * 16)
            high16 = math.ceil((max(k[1] for k in kept) + POSITION_ERROR + WINDOW_MARGIN) * 16)
            rows[count] = (range_code, max(low16, 0), high16)
        else:
            rows[count] = (range_code, 1, 0)
    return rows, end, reach


def rtl_rows(rows):
    return "\n".join(f"      5'd{count}:{' ' if count < 10 else ''} return {{3'd{r}, 8'd{low}, 8'd{high}}};"
                     for count, (r, low, high) in sorted(rows.items()))


def test_table_is_built_from_the_figures():
    rows, end, reach = read_table()
    built, built_end, built_reach = build_table()
    expected = {count: (r, low / 16, high / 16) for count, (r, low, high) in built.items()}
    assert (rows, end, reach) == (expected, built_end, built_reach), rtl_rows(built)


def margins():
    rows, end, _ = read_table()
    found = {}
    for count in range(end):
        range_code = rows[count][0]
        for name, corner in CORNERS.items():
            low, _ = bin_ps(corner, count)
            found[count, name] = (low / 8 - corner["t0"]) / corner["unit"] - range_code
    return found


def test_table_is_complete_and_monotonic():
    rows, end, _ = read_table()
    assert sorted(rows) == list(range(end))
    ranges = [rows[count][0] for count in range(end)]
    assert ranges == sorted(ranges)


def test_bottom_of_range_below_one_period():
    rows, end, _ = read_table()
    for (count, name), margin in margins().items():
        if rows[count][0] > 0:
            assert margin >= MARGIN + ALLOWANCE, (count, name, margin)


def test_band_counts_inside_the_table():
    _, end, reach = read_table()
    for name, corner in CORNERS.items():
        for period in BAND_PS:
            count = math.floor((period - corner["offset"]) / corner["tap"])
            assert reach <= count < end, (name, period, count)


def test_target_within_reach():
    _, end, _ = read_table()
    for name, corner in CORNERS.items():
        _, high = bin_ps(corner, end - 1)
        assert high / 8 <= corner["longest"], (name, high)


def test_counts_below_reach_mean_a_reference_faster_than_the_line():
    _, _, reach = read_table()
    for name, corner in CORNERS.items():
        low, _ = bin_ps(corner, reach)
        assert low >= 8 * corner["t0"], (name, low)


def test_windows_hold_drifted_codes_and_stay_clear_of_two_periods():
    rows, end, _ = read_table()
    for count in range(end):
        _, low_bound, high_bound = rows[count]
        for name, corner in CORNERS.items():
            low, high = bin_ps(corner, count)
            twice = (2 * low / 8 - corner["t0"]) / corner["unit"]
            if low_bound <= high_bound:
                assert twice - high_bound >= WALK + MARGIN, (count, name)
            low = max(low, MONITOR_BAND_PS[0] / (1 + DRIFT))
            high = min(high, MONITOR_BAND_PS[1] / (1 - DRIFT))
            if low >= high:
                continue
            kept_low = (low / 8 * (1 - DRIFT) - corner["t0"]) / corner["unit"] - POSITION_ERROR
            kept_high = (high / 8 * (1 + DRIFT) - corner["t0"]) / corner["unit"] + POSITION_ERROR
            assert low_bound <= kept_low and kept_high <= high_bound, (count, name)


def test_margins_catch_a_shifted_table():
    """A table one range higher at any count fails the margin rule at some corner."""
    rows, end, _ = read_table()
    shifted = {count: rows[count][0] + 1 for count in range(end) if rows[count][0] < 7}
    failing = [
        count for count, range_code in shifted.items()
        if any((bin_ps(corner, count)[0] / 8 - corner["t0"]) / corner["unit"] - range_code
               < MARGIN + ALLOWANCE for corner in CORNERS.values())
    ]
    assert failing == sorted(shifted)
