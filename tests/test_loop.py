"""The loop bench's own arithmetic: lock code, start codes and figures from known waveforms."""

from pathlib import Path

import numpy as np
import pytest

from walphase import deck, loop, measure

STAGE = {"t0_rise_ps": 130.0, "range_unit_ps": 75.0, "coarse_step_ps": 19.0, "fine_step_ps": 0.8}
PERIOD = 1 / 533e6
VDD = 1.2


def test_lock_code_lands_on_an_eighth_of_the_period():
    code = loop.lock_code(STAGE, PERIOD)
    range_code, coarse, fine = code
    delay = (STAGE["t0_rise_ps"] + range_code * STAGE["range_unit_ps"] + coarse * STAGE["coarse_step_ps"]
             + fine * STAGE["fine_step_ps"])
    assert delay == pytest.approx(1e12 * PERIOD / 8, abs=0.5)
    assert -loop.PRESET_OFFSET_STEPS <= fine <= 31 - loop.STEP_FINE_STEPS


def test_lock_code_for_a_longer_period_takes_a_higher_range():
    assert loop.lock_code(STAGE, 1 / 266e6)[0] > loop.lock_code(STAGE, PERIOD)[0]


def test_no_lock_code_when_the_line_is_too_short():
    with pytest.raises(deck.SimulationError):
        loop.lock_code(STAGE, 1 / 100e6)


def test_code_position_and_shift():
    code = loop.Code(1, 2, 10)
    assert code.position(23) == 23 * 6 + 10
    assert code.shifted(3) == (1, 2, 13)
    assert code.shifted(-6) == (1, 2, 4)
    with pytest.raises(deck.SimulationError):
        code.shifted(22)


def test_bits_are_least_significant_first():
    assert loop.bits(6, 3) == [0, 1, 1]
    assert loop.bits(1, 5) == [1, 0, 0, 0, 0]


def test_values_reads_figures_and_refuses_an_empty_log():
    assert deck.values("t0_ps = 1.5e2\nnoise\nfine_step_ps=-0.8\n") == {"t0_ps": 150.0, "fine_step_ps": -0.8}
    with pytest.raises(deck.SimulationError):
        deck.values("Circuit: stage bench\nno figures here\n")


@pytest.mark.parametrize("line", ["Error: no such vector v(out)", "doAnalyses: TRAN:  Timestep too small",
                                  "simulation(s) aborted", "tdelay                failed!"])
def test_errors_in_a_log_are_found(line):
    assert deck.ERROR.search(f"Circuit: bench\n{line}\nt0_ps = 1\n")


def test_a_clean_log_has_no_error():
    assert not deck.ERROR.search("Circuit: bench\nWarning: vdd is large\nt0_ps = 1\nNo. of Data Rows : 10\n")


def test_latch_states_follow_the_code():
    lines = loop.latch_states(loop.Code(2, 1, 5))
    assert len(lines) == 8 * 16
    assert ".ic v(xdut.xline.xstage3.tb1)=0" in lines
    assert ".ic v(xdut.xline.xstage3.tb2)={vdd}" in lines
    assert ".ic v(xdut.xline.xstage8.xlatch_c0.s)=0" in lines
    assert ".ic v(xdut.xline.xstage8.xlatch_c1.s)={vdd}" in lines
    assert ".ic v(xdut.xline.xstage1.xlatch_f0.s)=0" in lines
    assert ".ic v(xdut.xline.xstage1.xlatch_f1.s)={vdd}" in lines
    assert ".ic v(xdut.xline.xstage1.xlatch_f2.s)=0" in lines


def test_output_latches_start_as_the_outputs_and_skip_what_is_left_out():
    root = Path(__file__).resolve().parent.parent
    netlist = (root / "spice" / "walphase.spice").read_text() + (root / "build" / "netlist" / "obuf.spice").read_text()
    opened = loop.output_latch_states(netlist, opened=True)
    closed = loop.output_latch_states(netlist, opened=False, left_out=["xobuf_clock", "xobuf_strobe"])
    assert len(opened) == 11 * 3 and len(closed) == 9 * 3
    assert ".ic v(xdut.xobuf_clock.xhigh.qint)={vdd} v(xdut.xobuf_clock.xhigh.qint_b)=0" in opened
    assert ".ic v(xdut.xobuf3.xhigh.qint)=0 v(xdut.xobuf3.xhigh.qint_b)={vdd}" in closed
    assert ".ic v(xdut.xdummy_obuf.xlow.qint)={vdd} v(xdut.xdummy_obuf.xlow.qint_b)=0" in closed
    assert not any("xobuf_strobe" in line for line in closed)


# Known waveforms

def square(time, edges, width, vdd, ramp=20e-12):
    """Pulses whose 50 % crossings fall exactly on the edges, with linear ramps."""
    corners, levels = [0.0], [0.0]
    for edge in edges:
        corners += [edge - ramp / 2, edge + ramp / 2, edge + width - ramp / 2, edge + width + ramp / 2]
        levels += [0.0, vdd, vdd, 0.0]
    return np.interp(time, corners, levels)


def level(time, changes, initial=0):
    """A logic line that takes each (instant, value) of `changes` in turn."""
    values = np.full_like(time, VDD * initial)
    for instant, value in changes:
        values[time >= instant] = VDD * value
    return values


# Each block's supply current (A) in the known runs, and the TDC's more while it is armed
BLOCK_CURRENTS = {"receiver": 0.1e-3, "line": 0.5e-3, "load": 0.3e-3, "tdc": 0.2e-3, "detector": 0.15e-3,
                  "outputs": 0.4e-3, "multiplexers": 0.25e-3, "rest": 0.1e-3}
ARMED_CURRENT = 1e-3


def short_run(tmp_path, offsets, positions, count=9, lock=True, high_time=None, strobe_extra=4e-12, tap3_late=0.0,
              tap5_late=0.0, armed=True, ck2_late=0.0):
    """A short run: line output edges at one period plus `offsets`, the code at each update from
    `positions`, and, when `armed`, the TDC armed at the first update and read at the second."""
    cycles = len(offsets)
    time = np.arange(0, (cycles + 2) * PERIOD, 1e-12)
    reference = np.arange(cycles + 1) * PERIOD + 1e-9
    output = reference[:cycles] + PERIOD + offsets
    uclk = reference[::4] + 50e-12
    high = PERIOD / 2 if high_time is None else high_time
    columns = {
        "v(xdut.p0)": square(time, reference, PERIOD / 2, VDD),
        "v(xdut.p8)": square(time, output, PERIOD / 2, VDD),
        "v(uclk)": square(time, uclk, 2 * PERIOD, VDD),
        "v(lock)": np.full_like(time, VDD if lock else 0.0),
        "v(err)": np.zeros_like(time),
        "v(win)": np.full_like(time, VDD),
        "v(arm)": level(time, [(uclk[0] + 100e-12, 1), (uclk[1] + 100e-12, 0)] if armed else []),
        "v(clock)": square(time, output + 200e-12, high, VDD),
        "v(strobe)": square(time, output + 200e-12 + PERIOD / 4 + strobe_extra, high, VDD),
        "v(vdd)": np.full_like(time, VDD),
        "v(line_long)": np.zeros_like(time),
        "v(line_short)": np.zeros_like(time),
        "v(xdut.xpd.rc)": square(time, reference, PERIOD / 2, VDD),
        "v(xdut.xpd.ck2)": square(time, reference + PERIOD / 2 + ck2_late, PERIOD / 2, VDD),
        "v(xdut.xpd.h3_d)": square(time, np.append(reference[0] - PERIOD / 8, reference + 7 * PERIOD / 8)
                                   + tap3_late, PERIOD / 2, VDD),
        "v(xdut.xpd.h5_d)": square(time, np.append(reference[0] - 7 * PERIOD / 8, reference + PERIOD / 8)
                                   + tap5_late, PERIOD / 2, VDD),
    }
    for block, current in BLOCK_CURRENTS.items():
        columns[loop.SUPPLY_CURRENTS[block]] = np.full_like(time, -current)
    columns[loop.SUPPLY_CURRENTS["tdc"]] -= ARMED_CURRENT * columns["v(arm)"] / VDD
    for index in range(22):
        columns[f"v(q{index})"] = level(time, [(uclk[0] + 1e-9, 1 if index < count else 0)])
    codes = [divmod(position, loop.K_FINE_PER_COARSE) for position in positions]
    changes = {name: [] for name in loop.CODE_BITS}
    for update, (coarse_total, fine) in enumerate(codes):
        instant = uclk[update] + 100e-12 if update else 0.0
        range_code, coarse = divmod(coarse_total, 4)
        for prefix, value, width in (("range_bin", range_code, 3), ("coarse_bin", coarse, 3), ("fine_bin", fine, 5)):
            for index in range(width):
                changes[f"{prefix}{index}"].append((instant, (value >> index) & 1))
    for name in loop.CODE_BITS:
        columns[f"v({name})"] = level(time, changes[name])
    waves = tmp_path / "waves.txt"
    names = ["time"] + loop.WATCHED
    table = np.column_stack([time] + [columns[name] for name in loop.WATCHED])
    np.savetxt(waves, table[::2], header=" ".join(names), comments="")
    return waves


def test_hold_figures_from_a_known_dither(tmp_path):
    offsets = np.where(np.arange(16) % 2 == 0, 3e-12, -5e-12)
    waves = short_run(tmp_path, offsets, [50] * 5, armed=False)
    found = loop.hold_run_figures(waves, PERIOD, VDD)
    assert found["held"]
    assert found["line_delay_periods"] == pytest.approx(1.0, abs=0.01)
    assert found["phase_error_ps"] == pytest.approx(-1.0, abs=0.3)
    assert found["dither_pp_ps"] == pytest.approx(8.0, abs=0.3)
    assert found["strobe_shift_error_ps"] == pytest.approx(4.0, abs=0.3)
    assert found["power_hold_mw"] == pytest.approx(2.4, rel=0.01)
    assert found["duty_error_pct"] == pytest.approx(0.0, abs=0.2)


def test_hold_figures_split_the_power_by_block(tmp_path):
    found = loop.hold_run_figures(short_run(tmp_path, np.zeros(16), [50] * 5, armed=False), PERIOD, VDD)
    for block, current in BLOCK_CURRENTS.items():
        assert found[f"power_{block}_mw"] == pytest.approx(VDD * current * 1e3, rel=1e-3)
    assert found["power_hold_mw"] == pytest.approx(VDD * sum(BLOCK_CURRENTS.values()) * 1e3, rel=1e-3)


def test_a_hold_run_that_recounts_fails(tmp_path):
    with pytest.raises(measure.MeasurementError, match="armed"):
        loop.hold_run_figures(short_run(tmp_path, np.zeros(16), [50] * 5), PERIOD, VDD)


def test_recount_energy_is_the_step_run_less_the_hold_run(tmp_path):
    (tmp_path / "step").mkdir()
    (tmp_path / "hold").mkdir()
    start = loop.Code(0, 2, 7).position()
    step = loop.step_run_figures(short_run(tmp_path / "step", np.zeros(16), [start, start - 1] + [start] * 3), PERIOD,
                                 VDD, loop.Code(0, 2, 7))
    hold = loop.hold_run_figures(short_run(tmp_path / "hold", np.zeros(16), [start] * 5, armed=False), PERIOD, VDD)
    # armed for one update, four periods
    assert loop.recount_energy_pj(step, hold) == pytest.approx(VDD * ARMED_CURRENT * 4 * PERIOD * 1e12, rel=0.01)
    with pytest.raises(measure.MeasurementError):
        loop.recount_energy_pj(hold, step)
    with pytest.raises(measure.MeasurementError, match="span"):
        loop.recount_energy_pj(step | {"span": (0.0, 1e-9)}, hold)


def test_harmonic_check_at_one_period(tmp_path):
    found = loop.hold_run_figures(short_run(tmp_path, np.zeros(16), [50] * 5, armed=False), PERIOD, VDD)
    assert found["harmonic_flags"] == 0
    assert found["harmonic_one_period_ps"] == pytest.approx(PERIOD / 8 * 1e12, abs=1.0)
    assert found["harmonic_tap5_hold_ps"] == pytest.approx(PERIOD / 8 * 1e12, abs=1.0)
    assert found["harmonic_long_ps"] == pytest.approx(loop.SHORTEST_PERIOD / 16 * 1e12, abs=1.0)


def test_harmonic_margins_follow_late_taps(tmp_path):
    waves = short_run(tmp_path, np.zeros(16), [50] * 5, tap3_late=100e-12, tap5_late=-40e-12, armed=False)
    found = loop.hold_run_figures(waves, PERIOD, VDD)
    assert found["harmonic_one_period_ps"] == pytest.approx(PERIOD / 8 * 1e12 - 100, abs=1.0)
    assert found["harmonic_long_ps"] == pytest.approx(loop.SHORTEST_PERIOD / 16 * 1e12 + 100, abs=1.0)
    assert found["harmonic_tap5_hold_ps"] == pytest.approx(PERIOD / 8 * 1e12 - 40, abs=1.0)


def test_tap3_margin_is_taken_on_ck2_and_tap5_hold_on_rc(tmp_path):
    waves = short_run(tmp_path, np.zeros(16), [50] * 5, ck2_late=30e-12, armed=False)
    found = loop.hold_run_figures(waves, PERIOD, VDD)
    assert found["harmonic_one_period_ps"] == pytest.approx(PERIOD / 8 * 1e12 + 30, abs=1.0)
    assert found["harmonic_long_ps"] == pytest.approx(loop.SHORTEST_PERIOD / 16 * 1e12 - 30, abs=1.0)
    assert found["harmonic_tap5_hold_ps"] == pytest.approx(PERIOD / 8 * 1e12, abs=1.0)


def test_harmonic_input_at_the_wrong_level_gives_no_margin(tmp_path):
    waves = short_run(tmp_path, np.zeros(16), [50] * 5, tap3_late=PERIOD / 4, armed=False)
    found = loop.hold_run_figures(waves, PERIOD, VDD)
    assert found["harmonic_one_period_ps"] == found["harmonic_long_ps"] == found["harmonic_tap5_hold_ps"] == 0.0


def test_harmonic_worst_takes_the_least_of_either_run():
    first = {"harmonic_one_period_ps": 150.0, "harmonic_long_ps": 130.0, "harmonic_tap5_hold_ps": 200.0}
    second = {"harmonic_one_period_ps": 90.0, "harmonic_long_ps": 300.0, "harmonic_tap5_hold_ps": 180.0}
    assert loop.harmonic_worst(first, second) == 90.0
    assert loop.harmonic_worst(second, first) == 90.0
    assert loop.harmonic_worst(first) == 130.0
    with pytest.raises(KeyError):
        loop.harmonic_worst({"harmonic_one_period_ps": 1.0})


def test_harmonic_run_figures(tmp_path):
    found = loop.harmonic_run_figures(short_run(tmp_path, np.zeros(8), [50] * 3, armed=False), PERIOD, VDD)
    assert found["held"]
    assert found["line_delay_periods"] == pytest.approx(1.0, abs=0.01)
    assert found["harmonic_one_period_ps"] == pytest.approx(PERIOD / 8 * 1e12, abs=1.0)


def test_hold_figures_see_a_long_high_time(tmp_path):
    offsets = np.zeros(16)
    waves = short_run(tmp_path, offsets, [50] * 5, high_time=0.56 * PERIOD, armed=False)
    assert loop.hold_run_figures(waves, PERIOD, VDD)["duty_error_pct"] == pytest.approx(6.0, abs=0.2)


def test_lock_dropped_in_a_hold_run_is_seen(tmp_path):
    waves = short_run(tmp_path, np.zeros(16), [50] * 5, lock=False, armed=False)
    assert not loop.hold_run_figures(waves, PERIOD, VDD)["held"]


def test_step_figures_read_count_sign_and_errors(tmp_path):
    offsets = np.repeat([21e-12, 14e-12, 7e-12, 0.0], 4)
    start = loop.Code(0, 2, 7).position()
    waves = short_run(tmp_path, offsets, [start, start - 1, start - 2, start - 3, start - 2], count=9)
    found = loop.step_run_figures(waves, PERIOD, VDD, loop.Code(0, 2, 7))
    assert found["count"] == 9
    assert found["sign"] == -1
    assert found["held"]
    assert np.allclose(found["errors"] * 1e12, offsets * 1e12, atol=0.3)


def test_a_correction_the_wrong_way_is_seen(tmp_path):
    start = loop.Code(0, 2, 7).position()
    waves = short_run(tmp_path, np.full(16, 21e-12), [start, start + 1, start + 2, start + 3, start + 4])
    assert loop.step_run_figures(waves, PERIOD, VDD, loop.Code(0, 2, 7))["sign"] == 1


def test_tdc_taps_that_are_no_thermometer_fail(tmp_path):
    waves = short_run(tmp_path, np.zeros(16), [50] * 5)
    time, columns = measure.read_waveforms(waves, loop.WATCHED)
    columns["v(q15)"] = np.full_like(time, VDD)
    with pytest.raises(measure.MeasurementError):
        loop.tdc_count(time, columns, VDD)


def test_a_tdc_that_is_never_read_fails(tmp_path):
    waves = short_run(tmp_path, np.zeros(16), [50] * 5)
    time, columns = measure.read_waveforms(waves, loop.WATCHED)
    columns["v(arm)"] = np.zeros_like(time)
    with pytest.raises(measure.MeasurementError):
        loop.tdc_count(time, columns, VDD)


def test_settling_cycles_interpolate_the_half_way_crossing():
    errors = np.array([30.0, 20.0, 20.0, 8.0, 8.0, 0.0])
    # half way from 20 to 0 is 10, crossed between cycles 2 and 3: 10 / 12 of the way
    assert loop.settling_cycles(errors, 0.0) == pytest.approx(2 + 10 / 12, abs=0.01)
    # a final mean of 4 puts half way at 12, crossed 8 / 12 of the way
    assert loop.settling_cycles(errors, 4.0) == pytest.approx(2 + 8 / 12, abs=0.01)


def test_settling_cycles_from_below():
    assert loop.settling_cycles(np.array([-5.0, -12.0, -12.0, -4.0, 4.0]), 0.0) == pytest.approx(2.75, abs=0.01)


def test_settling_cycles_skip_the_cycle_from_the_dc_point():
    assert loop.settling_cycles(np.array([-50.0, 20.0, 20.0, 8.0]), 0.0) == pytest.approx(2 + 10 / 12, abs=0.01)


def test_a_step_that_never_settles_fails():
    with pytest.raises(measure.MeasurementError):
        loop.settling_cycles(np.array([20.0, 18.0, 16.0, 15.0]), 0.0)
    with pytest.raises(measure.MeasurementError):
        loop.settling_cycles(np.array([20.0, 18.0]), 0.0)
    with pytest.raises(measure.MeasurementError):
        loop.settling_cycles(np.array([20.0, 18.0, np.nan, 0.0]), 0.0)


def test_settling_error_is_relative_to_the_model():
    transistor = np.array([0.0, 20.0, 20.0, 8.0, 8.0])
    model = np.array([0.0, 20.0, 20.0, 20.0, 8.0])
    error, transistor_cycles, model_cycles = loop.settling_error_pct(transistor, model, 0.0, 0.0)
    assert transistor_cycles == pytest.approx(2 + 10 / 12, abs=0.01)
    assert model_cycles == pytest.approx(3 + 10 / 12, abs=0.01)
    assert error == pytest.approx(100 / (3 + 10 / 12), abs=0.1)
    reverse, _, _ = loop.settling_error_pct(model, transistor, 0.0, 0.0)
    assert reverse == pytest.approx(100 / (2 + 10 / 12), abs=0.1)


def test_probe_error_is_the_mean_of_whole_cycles(tmp_path):
    errors = np.array([40.0, 12.0, 14.0, 13.0, 13.0, 13.0, 13.0, 13.0]) * 1e-12
    waves = short_run(tmp_path, errors, [loop.Code(0, 4, 20).position()] * 2)
    assert loop.probe_error(waves, PERIOD, VDD, loop.Code(0, 4, 20)) == pytest.approx(13e-12, abs=0.3e-12)


def test_a_probe_whose_code_moved_fails(tmp_path):
    waves = short_run(tmp_path, np.zeros(8), [loop.Code(0, 4, 20).position(), loop.Code(0, 4, 19).position()])
    with pytest.raises(measure.MeasurementError):
        loop.probe_error(waves, PERIOD, VDD, loop.Code(0, 4, 20))


class LinearLine:
    """A stand-in for the fitted line: 7 ps of line for every fine step of the position."""

    def __init__(self, step_ps=7.0):
        self.step_ps = step_ps

    def line_ps(self, code):
        return self.step_ps * loop.Code(*code).position()


def test_probe_correction_moves_fine_by_the_error_over_the_step():
    probed = loop.Code(2, 1, 12)
    assert loop.probe_correction(LinearLine(), probed, 15.0) == (2, 1, 10)
    assert loop.probe_correction(LinearLine(), probed, -24.0) == (2, 1, 15)
    assert loop.probe_correction(LinearLine(), probed, 3.0) == probed
    with pytest.raises(deck.SimulationError):
        loop.probe_correction(LinearLine(-7.0), probed, 3.0)


def test_model_lock_code_is_the_nearest_with_room_to_dither():
    line = LinearLine()
    code = loop.model_lock_code(line, PERIOD, room=4)
    assert abs(line.line_ps(code) - PERIOD * 1e12) <= 3.5
    assert 6 + 4 <= code[2] <= 31 - 3 - 4
    assert loop.model_lock_code(line, 2 * PERIOD, room=4).position() > code.position()
    with pytest.raises(deck.SimulationError):
        loop.model_lock_code(line, PERIOD, room=20)


class OffsetLine(LinearLine):
    def line_ps(self, code):
        return 1500.0 + super().line_ps(code)


def test_harmonic_code_keeps_the_reference_in_the_band():
    # 1682 ps at (0, 0, 26) and 147 ps more a coarse step: (0, 2, 26) is the first in the band
    assert loop.harmonic_code(OffsetLine(), 0.0) == ((0, 2, loop.HARMONIC_FINE), pytest.approx(1976e-12))
    # the probe's offset moves the line, and with it the code
    assert loop.harmonic_code(OffsetLine(), 60.0)[0] == (0, 1, loop.HARMONIC_FINE)
    # a line that range 0 cannot bring into the band takes the first range that can
    code, period = loop.harmonic_code(LinearLine(), 0.0)
    assert code == (2, 4, loop.HARMONIC_FINE) and period == pytest.approx(1946e-12)
    with pytest.raises(deck.SimulationError):
        loop.harmonic_code(LinearLine(step_ps=2.0), 0.0)
