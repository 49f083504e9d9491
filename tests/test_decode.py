"""The controller's TDC decode table against the stage and TDC bench figures (design review V1)."""

import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Stage bench, rising edge (t0, range unit, largest coarse step, fine step, longest path), and
# TDC bench (tap, capture offset and its resolution), in ps, schematic with estimated wire loads.
# The fine range is 31 fine steps.
CORNERS = {
    "slow": dict(t0=193.3, unit=102.7, coarse=26.16, fine=1.127, longest=1053.8,
                 tap=392.68, offset=122.3, resolution=14.4),
    "tt": dict(t0=138.1, unit=74.3, coarse=19.78, fine=0.849, longest=765.4,
               tap=285.00, offset=84.4, resolution=15.5),
    "fast": dict(t0=100.5, unit=55.3, coarse=14.67, fine=0.671, longest=568.4,
                 tap=210.69, offset=58.0, resolution=9.4),
}
BAND_PS = (1e6 / 533, 1e6 / 266)
# The band that kept codes are built for: wider than the monitor's reset thresholds (264.8 and
# 535.9 MHz), so the windows also hold for thresholds that firmware moves out by up to 3 %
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
# The detector reads early once the line is more than one and a half periods long
HALF_CROSSING = 1.5


def read_table():
    text = (ROOT / "rtl" / "ctrl.sv").read_text()
    rows = {}
    for count, range_code, coarse, low, high in re.findall(
            r"5'd(\d+):\s+return \{3'd(\d), 3'd(\d), 8'd(\d+), 8'd(\d+)\};", text):
        rows[int(count)] = ((int(range_code), int(coarse)), int(low) / 16, int(high) / 16)
    limits = {}
    for name in ("TABLE_END_COUNT", "LOW_END_COUNT", "FIRST_REACH_COUNT"):
        found = re.search(rf"{name} = 5'd(\d+);", text)
        if not found:
            pytest.fail(f"no {name} in rtl/ctrl.sv")
        limits[name] = int(found.group(1))
    if not rows:
        pytest.fail("no decode table in rtl/ctrl.sv")
    return rows, limits["TABLE_END_COUNT"], limits["LOW_END_COUNT"], limits["FIRST_REACH_COUNT"]


def near_start():
    found = re.search(r"NEAR_START = 6'd(\d+);", (ROOT / "rtl" / "ctrl.sv").read_text())
    if not found:
        pytest.fail("no NEAR_START in rtl/ctrl.sv")
    return int(found.group(1))


def bin_ps(corner, count):
    """Reference periods that give this count, widened by the offset's resolution."""
    slack = corner["resolution"] / 2
    return (count * corner["tap"] + corner["offset"] - slack,
            (count + 1) * corner["tap"] + corner["offset"] + slack)


def start_position(corner, start):
    """Where a start code (range, coarse) lies above code 0, in range units, taking every
    coarse step as the largest one."""
    range_code, coarse = start
    return range_code + coarse * corner["coarse"] / corner["unit"]


def highest_start(count):
    """The highest start code that lies MARGIN + ALLOWANCE below an eighth of the count's
    shortest period at every corner, (0, 0) when none does."""
    best = (0, 0)
    for range_code in range(8):
        for coarse in range(4):
            if all(start_position(corner, (range_code, coarse))
                   <= (bin_ps(corner, count)[0] / 8 - corner["t0"]) / corner["unit"] - MARGIN - ALLOWANCE
                   for corner in CORNERS.values()):
                best = max(best, (range_code, coarse))
    return best


def build_table():
    """The decode the RTL must hold: {count: ((range, coarse), low, high)} with the window in
    sixteenths, the table end, the low end and the first count within the line's reach."""
    end = 0
    while all(bin_ps(corner, end)[1] / 8 <= corner["longest"] for corner in CORNERS.values()):
        end += 1
    reach = 0
    while not all(bin_ps(corner, reach)[0] >= 8 * corner["t0"] for corner in CORNERS.values()):
        reach += 1
    low_end = 0
    while not all(8 * (corner["t0"] + (MARGIN + ALLOWANCE) * corner["unit"])
                  <= HALF_CROSSING * bin_ps(corner, low_end)[0] for corner in CORNERS.values()):
        low_end += 1
    rows = {}
    for count in range(end):
        start = highest_start(count)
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
            rows[count] = (start, max(low16, 0), high16)
        else:
            rows[count] = (start, 1, 0)
    return rows, end, low_end, reach


def rtl_rows(rows):
    return "\n".join(f"      5'd{count}:{' ' if count < 10 else ''} return {{3'd{r}, 3'd{c}, 8'd{low}, 8'd{high}}};"
                     for count, ((r, c), low, high) in sorted(rows.items()))


def test_table_is_built_from_the_figures():
    rows, end, low_end, reach = read_table()
    built, built_end, built_low_end, built_reach = build_table()
    expected = {count: (start, low / 16, high / 16) for count, (start, low, high) in built.items()}
    assert (rows, end, low_end, reach) == (expected, built_end, built_low_end, built_reach), rtl_rows(built)


def margins():
    """How far below an eighth of the shortest period of each count its start code lies, in
    range units, at each corner."""
    rows, end, _, _ = read_table()
    found = {}
    for count in range(end):
        for name, corner in CORNERS.items():
            low, _ = bin_ps(corner, count)
            found[count, name] = (low / 8 - corner["t0"]) / corner["unit"] - start_position(corner, rows[count][0])
    return found


def test_table_is_complete_and_monotonic():
    rows, end, _, _ = read_table()
    assert sorted(rows) == list(range(end))
    starts = [rows[count][0] for count in range(end)]
    assert starts == sorted(starts)
    assert all(0 <= coarse <= 3 for _, coarse in starts)


def test_start_below_one_period():
    rows, end, _, _ = read_table()
    for (count, name), margin in margins().items():
        if rows[count][0] != (0, 0):
            assert margin >= MARGIN + ALLOWANCE, (count, name, margin)


def test_band_counts_inside_the_table():
    _, end, low_end, reach = read_table()
    assert low_end <= reach
    for name, corner in CORNERS.items():
        for period in (MONITOR_BAND_PS[0] - corner["resolution"] / 2, *BAND_PS):
            count = math.floor((period - corner["offset"]) / corner["tap"])
            assert reach <= count < end, (name, period, count)


def test_low_end_only_above_the_band():
    """Every count below the low end needs a period shorter than the monitor's band by more
    than a tap at every corner."""
    _, _, low_end, _ = read_table()
    for name, corner in CORNERS.items():
        _, high = bin_ps(corner, low_end - 1)
        assert high + corner["tap"] < MONITOR_BAND_PS[0], (name, high)


def test_low_end_keeps_range_zero_below_the_half_crossing():
    """From the low end on the bottom of range 0 lies below one and a half periods at every
    corner, and one count lower it does not at some corner."""
    _, _, low_end, _ = read_table()

    def clear(count, corner):
        return 8 * (corner["t0"] + (MARGIN + ALLOWANCE) * corner["unit"]) <= HALF_CROSSING * bin_ps(corner, count)[0]

    assert all(clear(low_end, corner) for corner in CORNERS.values())
    assert not all(clear(low_end - 1, corner) for corner in CORNERS.values())


def test_target_within_reach():
    _, end, _, _ = read_table()
    for name, corner in CORNERS.items():
        _, high = bin_ps(corner, end - 1)
        assert high / 8 <= corner["longest"], (name, high)


def test_counts_below_reach_mean_a_reference_faster_than_the_line():
    _, _, _, reach = read_table()
    for name, corner in CORNERS.items():
        low, _ = bin_ps(corner, reach)
        assert low >= 8 * corner["t0"], (name, low)


def test_windows_hold_drifted_codes_and_stay_clear_of_two_periods():
    rows, end, _, _ = read_table()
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
    """A start code one coarse step higher at any count fails the margin rule at some corner."""
    rows, end, _, _ = read_table()
    shifted = {}
    for count in range(end):
        range_code, coarse = rows[count][0]
        if (range_code, coarse) != (7, 3):
            shifted[count] = (range_code, coarse + 1) if coarse < 3 else (range_code + 1, 0)
    failing = [
        count for count, start in shifted.items()
        if any((bin_ps(corner, count)[0] / 8 - corner["t0"]) / corner["unit"] - start_position(corner, start)
               < MARGIN + ALLOWANCE for corner in CORNERS.values())
    ]
    assert failing == sorted(shifted)


def near_start_clear(count, start, coarse_steps, corner):
    """Whether every code up to coarse_steps coarse steps above the start, fine at its top,
    lies MARGIN + ALLOWANCE below one and a half of the count's shortest period."""
    highest = start_position(corner, start) + (coarse_steps * corner["coarse"] + 31 * corner["fine"]) / corner["unit"]
    limit = (HALF_CROSSING * bin_ps(corner, count)[0] / 8 - corner["t0"]) / corner["unit"] - MARGIN - ALLOWANCE
    return highest <= limit


def test_codes_near_the_start_lie_below_the_half_crossing():
    """An early on a code within NEAR_START coarse steps of the start means one period is
    above it, at every count from the first within reach and at every corner; one coarse
    step more fails at some count and corner."""
    rows, end, _, reach = read_table()
    steps = near_start()
    for count in range(reach, end):
        for name, corner in CORNERS.items():
            assert near_start_clear(count, rows[count][0], steps, corner), (count, name)
    assert not all(near_start_clear(count, rows[count][0], steps + 1, corner)
                   for count in range(reach, end) for corner in CORNERS.values())
