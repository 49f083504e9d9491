"""The loop bench's own arithmetic: lock code, preset and figures from known waveforms."""

import numpy as np
import pytest

from walphase import deck, loop

STAGE = {"t0_rise_ps": 130.0, "range_unit_ps": 75.0, "coarse_step_ps": 19.0, "fine_step_ps": 0.8}


def test_lock_code_lands_on_an_eighth_of_the_period():
    range_code, coarse, fine = loop.lock_code(STAGE, 1 / 533e6)
    delay = (STAGE["t0_rise_ps"] + range_code * STAGE["range_unit_ps"] + coarse * STAGE["coarse_step_ps"]
             + fine * STAGE["fine_step_ps"])
    assert delay == pytest.approx(1e12 / 533e6 / 8, abs=0.5)
    assert 6 <= fine <= 29


def test_lock_code_for_a_longer_period_takes_a_higher_range():
    fast = loop.lock_code(STAGE, 1 / 533e6)
    slow = loop.lock_code(STAGE, 1 / 266e6)
    assert slow[0] > fast[0]


def test_no_lock_code_when_the_line_is_too_short():
    with pytest.raises(deck.SimulationError):
        loop.lock_code(STAGE, 1 / 100e6)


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


def square(time, edges, width, vdd, ramp=20e-12):
    """Pulses whose 50 % crossings fall exactly on the edges, with linear ramps."""
    corners, levels = [0.0], [0.0]
    for edge in edges:
        corners += [edge - ramp / 2, edge + ramp / 2, edge + width - ramp / 2, edge + width + ramp / 2]
        levels += [0.0, vdd, vdd, 0.0]
    return np.interp(time, corners, levels)


def synthetic_loop(tmp_path, offsets):
    period, vdd = 1 / 533e6, 1.2
    time = np.arange(0, 60 * period, 1e-12)
    reference = np.arange(40) * period + 1e-9
    output = reference + period + offsets
    uclk = reference[::4] + 50e-12
    columns = {
        "v(xdut.p0)": square(time, reference, period / 2, vdd),
        "v(xdut.p8)": square(time, output, period / 2, vdd),
        "v(uclk)": square(time, uclk, 2 * period, vdd),
        "v(lock)": np.where(time > 20 * period, vdd, 0.0),
        "v(err)": np.zeros_like(time),
        "v(win)": np.full_like(time, vdd),
        "v(clock)": square(time, output + 200e-12, period / 2, vdd),
        "v(strobe)": square(time, output + 200e-12 + period / 4 + 4e-12, period / 2, vdd),
        "v(vdd)": np.full_like(time, vdd),
        "i(vsupply)": np.full_like(time, -2e-3),
    }
    for index in range(5):
        columns[f"v(fine_bin{index})"] = np.zeros_like(time)
    waves = tmp_path / "waves.txt"
    names = ["time"] + loop.WATCHED
    table = np.column_stack([time] + [columns[name] for name in loop.WATCHED])
    np.savetxt(waves, table[::2], header=" ".join(names), comments="")
    return loop.figures(waves, period, vdd)


def test_figures_from_a_synthetic_locked_loop(tmp_path):
    found = synthetic_loop(tmp_path, np.where(np.arange(40) % 2 == 0, 3e-12, -5e-12))
    assert found["locked"] == 1.0
    assert found["line_delay_periods"] == pytest.approx(1.0, abs=0.01)
    assert found["phase_error_ps"] == pytest.approx(-1.0, abs=0.3)
    assert found["dither_pp_ps"] == pytest.approx(8.0, abs=0.3)
    assert found["strobe_shift_error_ps"] == pytest.approx(4.0, abs=0.3)
    assert found["power_mw"] == pytest.approx(2.4, rel=0.01)


def test_a_loop_that_never_settles_is_not_locked(tmp_path):
    found = synthetic_loop(tmp_path, np.where(np.arange(40) % 2 == 0, 30e-12, -30e-12))
    assert found["locked"] == 0.0
    assert "settling_cycle" not in found
    assert found["dither_pp_ps"] == pytest.approx(60.0, abs=0.3)
