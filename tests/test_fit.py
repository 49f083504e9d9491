"""Known answers for the fits of the model to the block benches."""

import math
from pathlib import Path

import pytest

from walphase import deck, fit

CASES = Path(__file__).resolve().parent / "cases" / "model"


def points(name):
    rows = []
    for line in (CASES / name).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            range_code, coarse, fine, delay = line.split()
            rows.append((int(range_code), int(coarse), int(fine), float(delay)))
    return rows


def figures(name):
    return deck.values((CASES / name).read_text())


def law(range_code, coarse, fine):
    return 140.0 + 75.0 * range_code + 2.0 * range_code ** 2 + 20.0 * coarse + 0.9 * fine - 0.002 * fine ** 2


def test_line_fit_recovers_the_law_at_the_points():
    line = fit.fit_line(points("stage_points.txt"))
    assert line.t0_ps == pytest.approx(140.0)
    assert line.range_ps[5] == pytest.approx(law(5, 0, 0) - 140.0)
    assert line.coarse_ps[4] == pytest.approx(80.0)
    assert line.fine_ps[16] == pytest.approx(law(0, 0, 16) - 140.0)
    assert line.residual_ps == pytest.approx(0.0, abs=1e-9)


def test_line_fit_fills_codes_between_the_points():
    line = fit.fit_line(points("stage_points.txt"))
    # range 4 and 6 lie between measured neighbours, linearly
    assert line.range_ps[4] == pytest.approx((law(3, 0, 0) + law(5, 0, 0)) / 2 - 140.0)
    assert line.coarse_ps[3] == pytest.approx(60.0)
    # fine codes between points within 0.05 ps of the law, and rising
    for code in range(32):
        assert line.fine_ps[code] == pytest.approx(law(0, 0, code) - 140.0, abs=0.05)
    assert all(later > earlier for earlier, later in zip(line.fine_ps, line.fine_ps[1:]))


def test_line_fit_reports_a_coupling_between_parts_as_residual():
    rows = [row if row[:3] != (7, 4, 31) else (7, 4, 31, row[3] + 3.0) for row in points("stage_points.txt")]
    line = fit.fit_line(rows)
    assert line.residual_ps == pytest.approx(3.0)
    assert line.t0_ps == pytest.approx(140.0)


def test_line_fit_needs_the_ends_of_every_code():
    rows = [row for row in points("stage_points.txt") if row[:3] != (7, 0, 0)]
    with pytest.raises(fit.FitError):
        fit.fit_line(rows)


def test_line_fit_refuses_a_garbled_point():
    rows = points("stage_points.txt")
    rows[3] = (rows[3][0], rows[3][1], rows[3][2], math.nan)
    with pytest.raises(fit.FitError):
        fit.fit_line(rows)


def test_line_fit_refuses_a_fine_delay_that_falls():
    rows = [row if row[:3] != (0, 0, 16) else (0, 0, 16, 146.0) for row in points("stage_points.txt")]
    with pytest.raises(fit.FitError):
        fit.fit_line(rows)


def test_summary_figures_give_the_exact_points():
    rebuilt = dict(((r, c, f), delay) for r, c, f, delay in fit.stage_points(figures("stage_summary.txt")))
    assert rebuilt[(0, 0, 0)] == 138.0
    assert rebuilt[(0, 0, 1)] == pytest.approx(138.93)
    assert rebuilt[(0, 0, 30)] == pytest.approx(138.0 + 26.3 - 0.78)
    assert rebuilt[(0, 4, 0)] == pytest.approx(216.4)
    assert rebuilt[(1, 0, 0)] == pytest.approx(211.2)
    assert rebuilt[(7, 0, 0)] == pytest.approx(138.0 + 7 * 74.3)
    line = fit.fit_line(list((*code, delay) for code, delay in rebuilt.items()))
    assert line.line_ps((7, 4, 31)) / 8 == pytest.approx(765.4, abs=line.residual_ps + 1e-9)


def test_named_points_join_the_summary_and_replace_it_at_the_same_code():
    found = figures("stage_summary.txt") | {"rise_r0_c0_f16_ps": 150.0, "rise_r0_c0_f0_ps": 138.5}
    rebuilt = {tuple(point[:3]): point[3] for point in fit.stage_points(found)}
    assert rebuilt[(0, 0, 16)] == 150.0
    assert rebuilt[(0, 0, 0)] == 138.5
    assert rebuilt[(7, 0, 0)] == pytest.approx(138.0 + 7 * 74.3)
    assert len(rebuilt) == 9


def test_named_points_alone_serve_without_a_summary():
    named = {f"rise_r{r}_c{c}_f{f}_ps": delay for r, c, f, delay in points("stage_points.txt")}
    assert fit.stage_points(named) == sorted(points("stage_points.txt"))


def test_a_garbled_named_point_fails():
    with pytest.raises(fit.FitError):
        fit.stage_points(figures("stage_summary.txt") | {"rise_r0_c0_f16_ps": math.inf})


def test_summary_without_a_figure_fails():
    found = figures("stage_summary.txt")
    del found["range_overlap_ps"]
    with pytest.raises(fit.FitError):
        fit.stage_points(found)


def test_tdc_capture_is_the_middle_of_what_the_counts_allow():
    tdc = fit.fit_tdc(figures("tdc_counts.txt"))
    # 266 MHz, 12 taps: 54.4 < capture <= 339.4; 533 MHz, 6 taps: -118.8 < capture <= 166.2
    assert tdc.capture_low_ps == pytest.approx(1e6 / 266 - 13 * 285)
    assert tdc.capture_high_ps == pytest.approx(1e6 / 533 - 6 * 285)
    assert tdc.capture_ps == pytest.approx((54.398 + 166.173) / 2, abs=0.01)
    for megahertz, count in ((266, 12), (400, 8), (533, 6)):
        assert tdc.count(1e6 / megahertz) == count


def test_tdc_capture_timed_by_probes_is_taken_within_the_counts():
    tdc = fit.fit_tdc(figures("tdc_probed.txt"))
    assert tdc.capture_ps == 120.0
    assert (tdc.capture_low_ps, tdc.capture_high_ps) == (110.0, 130.0)
    assert tdc.count(1e6 / 533) == 6


def test_tdc_capture_timed_by_probes_outside_the_counts_fails():
    with pytest.raises(fit.FitError):
        fit.fit_tdc(figures("tdc_probed_disagree.txt"))


def test_tdc_counts_that_disagree_fail():
    with pytest.raises(fit.FitError):
        fit.fit_tdc(figures("tdc_disagree.txt"))


def test_tdc_needs_two_counts():
    found = figures("tdc_counts.txt")
    del found["tdc_count_266"], found["tdc_count_400"]
    with pytest.raises(fit.FitError):
        fit.fit_tdc(found)


def test_detector_fit_reads_its_figures():
    detector = fit.fit_detector(figures("pd_sweep.txt"))
    assert (detector.offset_ps, detector.window_low_ps, detector.window_high_ps) == (-0.5, -16.5, 17.5)
    assert detector.latency_ps == 516.5


def test_detector_log_without_figures_fails():
    with pytest.raises(deck.SimulationError):
        fit.fit_detector(figures("pd_garbled.txt"))
    with pytest.raises(fit.FitError):
        fit.fit_detector({"pd_offset_ps": -0.5})


def test_drift_runs_give_each_part_its_own_law():
    nominal = {"drift_t0_ps": 138.0, "drift_range_span_ps": 520.0, "drift_coarse_span_ps": 78.0,
               "drift_fine_span_ps": 26.0}
    hot = {name: value * 1.02 for name, value in nominal.items()} | {"drift_fine_span_ps": 26.0 * 1.01}
    cold = {name: value * 0.98 for name, value in nominal.items()} | {"drift_fine_span_ps": 26.0 * 0.99}
    line = fit.with_drift(fit.fit_line(points("stage_points.txt")), fit.parts(cold), fit.parts(nominal),
                          fit.parts(hot))
    assert line.range_drift.scale(10.0) == pytest.approx(1.02)
    assert line.fine_drift.scale(-10.0) == pytest.approx(0.99)
    assert line.stage_ps((0, 0, 0), 10.0) == pytest.approx(140.0 * 1.02)
    with pytest.raises(fit.FitError):
        fit.parts({name: value for name, value in nominal.items() if name != "drift_t0_ps"})


def test_tdc_without_probes_takes_the_middle_of_its_counts():
    counted = fit.fit_tdc(figures("tdc_counts.txt"))
    assert counted.capture_ps == (counted.capture_low_ps + counted.capture_high_ps) / 2
    probed = fit.fit_tdc(figures("tdc_probed.txt"))
    assert counted.capture_low_ps <= probed.capture_ps <= counted.capture_high_ps
