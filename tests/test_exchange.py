"""Edge displacement during an exchange, from synthetic line waveforms with known delays."""

import numpy as np
import pytest

from walphase import exchange, measure
from test_loop import square


def write(tmp_path, delays, vdd=1.2):
    period = exchange.PERIOD
    entering = 1e-9 + period * np.arange(len(delays))
    time = np.arange(0, entering[-1] + 3 * period, 1e-12)
    table = np.column_stack([time, square(time, entering, period / 2, vdd),
                             square(time, entering + np.array(delays), period / 2, vdd)])
    path = tmp_path / "exchange.txt"
    np.savetxt(path, table[::3], header="time v(p0) v(p8)", comments="")
    return path, entering


def delays_with(before, after, bump):
    """Steady delays that step at every switch, and one edge in flight at the first switch moved by bump."""
    cycles = 24
    entering = 1e-9 + exchange.PERIOD * np.arange(cycles)
    delays = np.full(cycles, before)
    for index, switch in enumerate(exchange.SWITCHES):
        delays[entering >= switch] = after if index % 2 == 0 else before
    flight = np.nonzero(entering < exchange.SWITCHES[0])[0][-1]
    delays[flight] += bump
    return delays


@pytest.mark.parametrize("bump", [25e-12, -25e-12])
def test_a_displaced_edge_is_found_in_both_directions(tmp_path, bump):
    path, _ = write(tmp_path, delays_with(1.876e-9, 1.870e-9, bump))
    found = exchange.figures(path, 1.2)
    assert found["exchange_step_ps"] == pytest.approx(-6.0, abs=0.3)
    # measured from the nearer steady delay: the new one lies 6 ps below the old
    assert found["exchange_displacement_ps"] == pytest.approx(25.0 if bump > 0 else 25.0 - 6.0, abs=0.5)


def test_a_clean_exchange_shows_no_displacement(tmp_path):
    path, _ = write(tmp_path, delays_with(1.876e-9, 1.882e-9, 0.0))
    found = exchange.figures(path, 1.2)
    assert found["exchange_step_ps"] == pytest.approx(6.0, abs=0.3)
    assert found["exchange_displacement_ps"] == pytest.approx(0.0, abs=0.3)


def test_a_run_without_steady_edges_fails(tmp_path):
    path, _ = write(tmp_path, [1.876e-9] * 6)
    with pytest.raises(measure.MeasurementError):
        exchange.figures(path, 1.2)
