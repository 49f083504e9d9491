"""Known answers for the model's plant: line delay, latching per stage, detector, TDC, drift."""

import math

import pytest

from walphase.plant import STAGES, DetectorFit, Drift, Line, LineFit, PlantError, TdcFit

FIT = LineFit(100.0, tuple(80.0 * r for r in range(8)), tuple(20.0 * c for c in range(5)),
              tuple(1.0 * f for f in range(32)))
DETECTOR = DetectorFit(offset_ps=-2.0, window_low_ps=-15.0, window_high_ps=18.0, latency_ps=500.0)


def run_line(line, period, edges, changes=()):
    """Launch edges one period apart, changing the code at the given times, and carry them out."""
    pending = sorted(changes)
    for index in range(edges):
        time = index * period
        while pending and pending[0][0] <= time:
            line.advance(pending[0][0])
            line.set_code(*pending.pop(0))
        line.launch(index, time, period)
        line.advance(time)
    line.advance(math.inf)
    return dict(line.phase_errors())


def test_stage_delay_adds_the_parts():
    assert FIT.stage_ps((0, 0, 0)) == 100.0
    assert FIT.stage_ps((2, 3, 7)) == 100.0 + 160.0 + 60.0 + 7.0
    assert FIT.line_ps((1, 0, 0)) == STAGES * 180.0


def test_phase_error_is_line_delay_less_the_period():
    long_line = run_line(Line(FIT, (2, 1, 10)), 1800.0, 6)
    assert long_line[5] == pytest.approx(STAGES * 290.0 - 1800.0)
    short_line = run_line(Line(FIT, (1, 1, 10)), 1800.0, 6)
    assert short_line[5] == pytest.approx(STAGES * 210.0 - 1800.0)
    assert short_line[5] < 0 < long_line[5]


def test_each_stage_takes_a_new_code_on_its_own_tap_edge():
    # The code rises by one fine step while edge 2 is inside stage 4. Edge 2 passes with the codes
    # latched on edge 1's taps, all old. Its own taps latch the new code in stages 4 to 7, so edge 3
    # sees it in four stages and edge 4 in all eight.
    period = 2000.0
    stage = FIT.stage_ps((1, 0, 0))
    change = 2 * period + 4.5 * stage
    line = Line(FIT, (1, 0, 0))
    errors = run_line(line, period, 5, [(change, (1, 0, 1))])
    base = STAGES * stage - period
    assert errors[2] == pytest.approx(base)
    assert errors[3] == pytest.approx(base + 4 * 1.0)
    assert errors[4] == pytest.approx(base + STAGES * 1.0)


def test_stopped_move_loads_every_stage_on_the_held_edge():
    # Edges 0 and 1 run at (2, 0, 0), the line drains, and the code drops to (0, 0, 0). The held
    # edge enters mid-period with every stage still at the old code and loads the new one as it
    # leaves each stage, so edge 6, the first after the restart, sees the new code in all eight.
    period = 2000.0
    line = Line(FIT, (2, 0, 0))
    for index in (0, 1):
        line.launch(index, index * period, period)
    line.advance(4 * period)
    line.set_code(4 * period, (0, 0, 0))
    line.launch(4, 4.5 * period, period, held=True)
    line.advance(6 * period)
    line.launch(6, 6 * period, period)
    line.advance(math.inf)
    held = line.done[2]
    assert held.held and held.times[-1] - held.times[0] == pytest.approx(STAGES * FIT.stage_ps((2, 0, 0)))
    errors = dict(line.phase_errors())
    assert sorted(errors) == [0, 1, 6]
    assert errors[6] == pytest.approx(STAGES * FIT.stage_ps((0, 0, 0)) - period)


def test_code_history_must_run_forward():
    line = Line(FIT)
    line.set_code(100.0, (0, 0, 1))
    with pytest.raises(PlantError):
        line.set_code(50.0, (0, 0, 2))


@pytest.mark.parametrize("code", [(8, 0, 0), (0, 5, 0), (0, 0, 32), (-1, 0, 0)])
def test_codes_outside_the_line_are_refused(code):
    with pytest.raises(PlantError):
        Line(FIT, code)


def test_detector_reads_late_only_above_its_offset():
    assert DETECTOR.decide(5.0) == (False, True, True)
    assert DETECTOR.decide(-5.0) == (True, False, True)
    assert DETECTOR.decide(-1.0) == (False, True, True)
    assert DETECTOR.decide(-3.0) == (True, False, True)


def test_detector_window_is_asymmetric_as_fitted():
    assert DETECTOR.decide(17.0)[2] and not DETECTOR.decide(-17.0)[2]
    assert not DETECTOR.decide(30.0)[2] and not DETECTOR.decide(-30.0)[2]


def test_missing_feedback_edge_reads_late_outside_the_window():
    assert DETECTOR.decide(None) == (False, True, False)


def test_detector_fit_refuses_an_offset_outside_its_window():
    with pytest.raises(PlantError):
        DetectorFit(offset_ps=20.0, window_low_ps=-15.0, window_high_ps=18.0, latency_ps=500.0)


def test_output_near_takes_the_nearest_edge_within_half_a_period():
    period = 1000.0
    line = Line(LineFit(100.0, tuple(80.0 * r for r in range(8)), (0.0, 1.0, 2.0, 3.0, 4.0),
                        tuple(0.1 * f for f in range(32))), (1, 0, 0))
    run_line(line, period, 4)
    # each edge leaves 1440 ps after it entered: 440 ps after the next reference edge
    assert line.output_near(2000.0, period) == pytest.approx(440.0)
    # seen from 2600 ps, the edge at 2440 is nearer than the one at 3440
    assert line.output_near(2600.0, period) == pytest.approx(-160.0)
    # an edge 560 ps away is more than half a period off
    assert line.output_near(4000.0, period) == pytest.approx(440.0)
    assert line.output_near(9000.0, period) is None


def test_tdc_counts_whole_taps_after_the_capture_offset():
    tdc = TdcFit(tap_ps=300.0, capture_ps=100.0, capture_low_ps=50.0, capture_high_ps=150.0)
    assert tdc.count(1950.0) == 6
    assert tdc.count(2050.0) == 6
    assert tdc.count(1850.0) == 5
    assert tdc.count(1950.0, scale=2.0) == 2
    assert tdc.count(1e6) == 22
    assert tdc.count(50.0) == 0
    assert tdc.boundary_ps(6) == 1900.0


def test_tdc_refuses_a_capture_outside_its_bounds():
    with pytest.raises(PlantError):
        TdcFit(tap_ps=300.0, capture_ps=200.0, capture_low_ps=50.0, capture_high_ps=150.0)


def test_drift_through_three_points_is_exact():
    drift = Drift.through(cold=98.0, nominal=100.0, hot=103.0)
    assert drift.scale(10.0) == pytest.approx(1.03)
    assert drift.scale(-10.0) == pytest.approx(0.98)
    assert drift.scale(0.0) == 1.0
    assert drift.linear == pytest.approx(0.0025)


def test_drift_refuses_a_missing_value():
    with pytest.raises(PlantError):
        Drift.through(cold=float("nan"), nominal=100.0, hot=103.0)


def test_line_fit_refuses_a_short_table():
    with pytest.raises(PlantError):
        LineFit(100.0, (0.0, 80.0), FIT.coarse_ps, FIT.fine_ps)


def test_dead_fine_stage_leaves_coarse_and_range():
    dead = FIT.with_dead_fine()
    assert dead.stage_ps((2, 3, 31)) == FIT.stage_ps((2, 3, 0))
    assert dead.stage_ps((2, 3, 0)) == 100.0 + 160.0 + 60.0
    assert FIT.stage_ps((2, 3, 31)) == 100.0 + 160.0 + 60.0 + 31.0


def test_gap_lengthens_only_the_ranges_above():
    gapped = FIT.with_gap(1, 60.0)
    assert gapped.stage_ps((1, 4, 31)) == FIT.stage_ps((1, 4, 31))
    assert gapped.stage_ps((2, 0, 0)) == FIT.stage_ps((2, 0, 0)) + 60.0
    assert gapped.stage_ps((7, 0, 0)) == FIT.stage_ps((7, 0, 0)) + 60.0
    # range 1 reaches 291 ps, 31 ps past the bottom of range 2, which the gap takes to 29 ps above it
    assert gapped.stage_ps((2, 0, 0)) - gapped.stage_ps((1, 4, 31)) == pytest.approx(29.0)


@pytest.mark.parametrize("below, gap", [(7, 60.0), (-1, 60.0), (1, 0.0), (1, float("nan"))])
def test_gap_refuses_what_the_line_cannot_have(below, gap):
    with pytest.raises(PlantError):
        FIT.with_gap(below, gap)


def test_fine_scale_moves_fine_alone():
    scaled = FIT.with_fine_scale(0.5)
    assert scaled.stage_ps((3, 2, 20)) == FIT.stage_ps((3, 2, 0)) + 10.0
    assert scaled.coarse_ps == FIT.coarse_ps and scaled.range_ps == FIT.range_ps
    with pytest.raises(PlantError):
        FIT.with_fine_scale(0.0)


@pytest.mark.parametrize("period, tap3, tap5", [(800.0, False, True), (533.3, True, True), (400.0, True, False),
                                                (1600.0, False, False)])
def test_tap_levels_at_the_reference_edge_tell_the_line_in_periods(period, tap3, tap5):
    # code 0 gives a line of 800 ps: one, one and a half, two and half a period
    line = Line(FIT, (0, 0, 0))
    for index in range(12):
        line.launch(index, index * period, period)
        line.advance(index * period)
    now = 11 * period
    assert (line.tap_high(3, now), line.tap_high(5, now)) == (tap3, tap5)
