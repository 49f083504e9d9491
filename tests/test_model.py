"""Known answers for the model's lock detection, its figures and its cases."""

import shutil

import pytest

from walphase import model
from walphase.harness import Update
from walphase.plant import DetectorFit, LineFit, Parameters, TdcFit
from walphase.scenarios import HOLD_CYCLES, Watch

LINE = LineFit(138.0, tuple(74.0 * r for r in range(8)), tuple(19.6 * c for c in range(5)),
               tuple(26.3 * f / 31 for f in range(32)))
PARAMETERS = Parameters("tt", LINE, TdcFit(285.0, 110.0, 54.4, 166.2), DetectorFit(-0.5, -16.5, 17.5, 516.0),
                        4, 271.0, 184.0)


class FakeLoop:
    def __init__(self):
        self.update_hooks = []
        self.updates = []

    def feed(self, cycle, lock, periods, err=0):
        update = Update(cycle, cycle * 1000.0, (1, 1, 1), lock, err, periods)
        self.updates.append(update)
        for hook in self.update_hooks:
            hook(update)


def test_watch_times_lock_from_its_start_and_holds_after_sixteen_cycles():
    loop = FakeLoop()
    watch = Watch(loop, start=10)
    for cycle in range(10, 60, 4):
        loop.feed(cycle, lock=int(cycle >= 30), periods=1.0)
        if cycle < 30 + HOLD_CYCLES:
            assert not watch.held
    assert watch.held
    assert watch.cycles_to_lock() == 20
    assert not watch.wrong and not watch.ended_wrong()


def test_watch_counts_a_lock_that_rises_at_two_periods():
    loop = FakeLoop()
    watch = Watch(loop, start=0)
    for cycle in range(0, 80, 4):
        loop.feed(cycle, lock=int(cycle >= 20), periods=2.01)
    assert len(watch.wrong) == 1
    assert not watch.held
    assert watch.ended_wrong()


def test_watch_restarts_the_hold_when_lock_drops():
    loop = FakeLoop()
    watch = Watch(loop, start=0)
    for cycle, lock in zip(range(0, 100, 4), [0, 1, 1, 0, 1, 1, 1, 1, 1, 1, 1] + [1] * 14):
        loop.feed(cycle, lock=lock, periods=0.999)
    assert watch.cycles_to_lock() == 16
    assert watch.held


def test_watch_does_not_count_lock_kept_through_a_change_as_a_rise():
    loop = FakeLoop()
    watch = Watch(loop, start=0)
    loop.feed(0, lock=1, periods=1.0)
    for cycle in range(4, 40, 4):
        loop.feed(cycle, lock=1, periods=2.0)
    assert not watch.wrong and watch.wrong_updates == 9
    for cycle in range(40, 80, 4):
        loop.feed(cycle, lock=int(cycle >= 48), periods=1.0)
    assert watch.held and not watch.ended_wrong()


def test_lock_figures_take_the_slowest_lock_in_either_order():
    fast = {"locked": True, "lock_cycles": 90, "wrong_period": 0}
    slow = {"locked": True, "lock_cycles": 150, "wrong_period": 0}
    for results in ([fast, slow], [slow, fast]):
        figures = model.lock_figures(results)
        assert figures["lock_cycles"] == 150
        assert figures["wrong_period_locks"] == 0
        assert figures["lock_cases"] == 2


def test_a_case_that_never_locks_cannot_pass_for_a_quick_lock():
    figures = model.lock_figures([{"locked": True, "lock_cycles": 90}, {"locked": False, "lock_cycles": None}])
    assert figures["lock_cycles"] > model.LOCK_LIMIT
    assert figures["lock_failures"] == 1


def test_wrong_period_and_crashed_cases_both_count():
    figures = model.lock_figures([{"locked": True, "lock_cycles": 90, "wrong_period": 1},
                                  {"fault": "ValueError: x"}, {"locked": True, "lock_cycles": 80}])
    assert figures["wrong_period_locks"] == 2


def test_relock_figures_take_the_slowest_in_either_order():
    quick = {"relocked": True, "relock_cycles": 40}
    slow = {"relocked": True, "relock_cycles": 70}
    for results in ([quick, slow], [slow, quick]):
        assert model.relock_figures(results)["relock_cycles"] == 70
    assert model.relock_figures([quick, {"relocked": False}])["relock_cycles"] > model.RELOCK_LIMIT


def test_range_figures_count_a_result_without_a_verdict_as_a_miss():
    figures = model.range_figures([{"miss": False}, {"miss": True}, {"fault": "crash"}])
    assert figures == {"range_error_misses": 2.0, "range_error_cases": 3.0}


def test_boundary_cases_straddle_every_count_step_in_the_band():
    found = model.boundary_cases(PARAMETERS)
    periods = [period for period, _ in found]
    assert all(1e6 / 533 <= period <= 1e6 / 266 for period in periods)
    # counts 7 to 12 step inside the band at a 285 ps tap and a 110 ps capture
    middle = [period for period, capture in found if capture == 110.0]
    assert len(middle) == 2 * 6
    for period in middle:
        assert abs((period - 110.0) / 285.0 - round((period - 110.0) / 285.0)) < 0.01
    # the shortest period of a count with the earliest capture, the longest with the latest
    tdc = PARAMETERS.tdc
    for period, capture in found:
        if capture == 54.4:
            assert tdc.count(period - 2.0, capture_ps=capture) == tdc.count(period, capture_ps=capture) - 1
        elif capture == 166.2:
            assert tdc.count(period + 2.0, capture_ps=capture) == tdc.count(period, capture_ps=capture) + 1
    assert {capture for _, capture in found} == {54.4, 110.0, 166.2}


def test_lock_cases_hold_every_preset_at_both_band_ends():
    cases = model.lock_cases(PARAMETERS)
    for frequency in model.BAND_MHZ:
        presets = {tuple(case["preset"]) for case in cases if case["frequency"] == frequency
                   and case["preset"] is not None}
        assert len(presets) == 8 * 5 * 32
    assert len(cases) >= 51
    assert "near 2 T" in cases[0]["name"]
    assert "near 0.5 T" in [case["name"] for case in cases if case["preset"] is not None][-2 * 1280 - 1]


def test_nearest_code_lands_within_a_fine_step():
    error, code = model.nearest_code(PARAMETERS, 1e6 / 533)
    assert error <= 8 * LINE.fine_ps[1]
    assert LINE.line_ps(code) == pytest.approx(1e6 / 533, abs=8 * LINE.fine_ps[1])


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")
def test_settling_run_locks_at_one_period(tmp_path):
    preset = model.one_period_code(PARAMETERS, 533.0)
    preset = (preset[0], preset[1], max(preset[2] - 6, 0))
    result = model.settling_run(PARAMETERS, 533e6, preset, folder=tmp_path)
    assert result["locked"]
    assert result["lock_cycles"] < 200
    assert abs(result["errors_ps"][-1]) < 20
    assert result["errors_ps"][0] < -20


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")
def test_phase_step_from_a_long_code_walks_back(tmp_path):
    locked = model.one_period_code(PARAMETERS, 533.0)
    start = (locked[0], locked[1], locked[2] + 6)
    errors = model.phase_step(PARAMETERS, 533e6, start, 40, folder=tmp_path)
    assert len(errors) >= 38
    assert errors[0] == pytest.approx(LINE.line_ps(start) - 1e6 / 533, abs=0.5)
    assert errors[0] > 20 and abs(errors[-1]) < abs(errors[0])


def test_tdc_count_takes_the_period_in_seconds():
    assert model.tdc_count(PARAMETERS, 1 / 533e6) == 6
    assert model.tdc_count(PARAMETERS, 1 / 266e6) == 12


def test_parameters_without_stage_figures_say_so():
    with pytest.raises(ValueError):
        PARAMETERS.stage


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")
def test_static_phase_error_lies_within_a_line_step_of_the_offset(tmp_path):
    error = model.static_phase_error(PARAMETERS, 533e6, folder=tmp_path)
    line_step = 8 * LINE.fine_ps[1]
    assert abs(error - PARAMETERS.detector.offset_ps) <= line_step


def test_parameters_without_drift_runs_keep_the_delay_over_temperature():
    stage = {"t0_rise_ps": 138.0, "fine_step_first_ps": 0.93, "fine_step_last_ps": 0.78, "fine_range_ps": 26.3,
             "coarse_range_ps": 78.4, "range_overlap_ps": -5.2, "range_unit_ps": 74.3, "stage_max_ps": 765.4}
    figures = {"stage": stage,
               "tdc": {"tdc_tap_ps": 285.0, "tdc_count_266": 12, "tdc_count_533": 6, "tdc_offset_ps": 84.4,
                       "tdc_offset_resolution_ps": 15.5},
               "pd": {"pd_offset_ps": -0.5, "pd_window_lo_ps": -16.5, "pd_window_hi_ps": 17.5,
                      "pd_latency_ps": 516.0, "pd_tap_delay_ps": 184.0},
               "div4": {"update_divide_ratio": 4, "uclk_delay_ps": 271.0}}
    parameters = model.parameters_from("tt", figures)
    assert parameters.line.stage_ps((1, 2, 3), 10.0) == parameters.line.stage_ps((1, 2, 3))
    assert parameters.stage is stage
    unprobed = figures | {"tdc": {"tdc_tap_ps": 285.0, "tdc_count_266": 12, "tdc_count_533": 6}}
    # without the probes' offset the counts alone place the capture, in the middle of what they allow
    counted = model.parameters_from("tt", unprobed).tdc
    assert counted.capture_ps == (counted.capture_low_ps + counted.capture_high_ps) / 2
    partial = figures | {"drift_cold": {"drift_t0_ps": 137.0}}
    with pytest.raises(ValueError):
        model.parameters_from("tt", partial)
    del figures["div4"]
    with pytest.raises(ValueError):
        model.parameters_from("tt", figures)


@pytest.mark.parametrize("code", [(8, 0, 0), (0, 5, 0), (0, 0, 32)])
def test_runs_refuse_a_code_outside_the_line(code, tmp_path):
    with pytest.raises(ValueError):
        model.settling_run(PARAMETERS, 533e6, code, folder=tmp_path)
    with pytest.raises(ValueError):
        model.phase_step(PARAMETERS, 533e6, code, 10, folder=tmp_path)
