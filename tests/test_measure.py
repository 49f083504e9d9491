from pathlib import Path

import numpy as np
import pytest

from walphase import measure
from walphase.measure import MeasurementError

CASES = Path(__file__).parent / "cases" / "measure"
PS = 1e-12
NS = 1e-9
VDD = 1.2
RAMP = 40 * PS
PERIOD = 1875 * PS  # 533 MHz


def square(time, rises, falls, ramp=RAMP):
    """Trapezoid wave from 0 to VDD whose half-swing points are the given edges."""
    wave = np.zeros_like(time)
    for edge in rises:
        wave += np.clip((time - edge) / ramp + 0.5, 0.0, 1.0)
    for edge in falls:
        wave -= np.clip((time - edge) / ramp + 0.5, 0.0, 1.0)
    return VDD * wave


def clock(time, rises, period):
    rises = np.asarray(rises)
    return square(time, rises, rises + period / 2)


def grid(stop, step=1 * PS):
    return np.arange(int(round(stop / step)) + 1) * step


# Reading waveforms

def test_read_hand_written_file():
    time, columns = measure.read_waveforms(CASES / "line_three_cycles.txt")
    assert list(columns) == ["v(in)", "v(p8)"]
    assert time.size == 27
    assert time[1] == time[2] == 80 * PS
    assert time[-1] == pytest.approx(7 * NS, abs=1e-18)
    assert columns["v(in)"][3] == 1.2
    assert columns["v(p8)"][7] == 1.2


def test_read_selected_columns():
    _, columns = measure.read_waveforms(CASES / "line_three_cycles.txt", ["v(p8)"])
    assert list(columns) == ["v(p8)"]


@pytest.mark.parametrize("name, message", [
    ("absent.txt", "no such file"),
    ("empty.txt", "empty file"),
    ("no_header.txt", "no header"),
    ("garbled_row.txt", ":3: 2 fields"),
    ("not_a_number.txt", ":3: '6.0000000x0e-01' is not a number"),
    ("nan_value.txt", ":3: v(p8) is nan"),
    ("time_backwards.txt", ":4: time goes backwards"),
    ("one_row.txt", "1 data rows"),
    ("time_per_vector.txt", "wr_singlescale"),
])
def test_read_rejects_bad_file(name, message):
    with pytest.raises(MeasurementError, match=message.replace("(", r"\(").replace(")", r"\)")):
        measure.read_waveforms(CASES / name)


def test_read_rejects_missing_column():
    with pytest.raises(MeasurementError, match="no column"):
        measure.read_waveforms(CASES / "line_three_cycles.txt", ["v(in)", "v(p1)"])


def test_read_rejects_infinity(tmp_path):
    path = tmp_path / "inf.txt"
    path.write_text(" time v(in)\n 0 0\n 1e-10 inf\n 2e-10 0\n")
    with pytest.raises(MeasurementError, match=r":3: v\(in\) is inf"):
        measure.read_waveforms(path)


# Crossings

def test_crossings_rise_and_fall():
    time = grid(6 * NS)
    rises = np.array([500.0, 2375.0, 4250.0]) * PS
    falls = np.array([1400.0, 3300.0, 5100.0]) * PS
    wave = square(time, rises, falls)

    assert measure.crossings(time, wave, VDD / 2, "rise") == pytest.approx(rises, abs=1e-16)
    assert measure.crossings(time, wave, VDD / 2, "fall") == pytest.approx(falls, abs=1e-16)

    # a quarter-swing level is reached 10 ps early on a rise, 10 ps late on a fall
    assert measure.crossings(time, wave, VDD / 4, "rise") == pytest.approx(rises - 10 * PS, abs=1e-16)
    assert measure.crossings(time, wave, VDD / 4, "fall") == pytest.approx(falls + 10 * PS, abs=1e-16)


def test_crossings_at_repeated_time():
    time = np.array([0.0, 1.0, 1.0, 2.0, 3.0]) * NS
    wave = np.array([0.0, 0.0, 0.4, 1.2, 1.2])
    assert measure.crossings(time, wave, 0.6, "rise") == pytest.approx([1.25 * NS], abs=1e-18)


def test_noisy_edges_give_one_crossing_each():
    rng = np.random.default_rng(5)
    time = grid(20 * NS)
    rises = (300 + 2000 * np.arange(10)) * PS
    wave = square(time, rises, rises + 1000 * PS, ramp=200 * PS)
    noisy = wave + rng.normal(0.0, 0.015, time.size)

    # without hysteresis the noise makes extra edges, so the case is a real one
    assert measure.crossings(time, noisy, VDD / 2, "rise", hysteresis=0).size > rises.size

    found = measure.crossings(time, noisy, VDD / 2, "rise")
    assert found.size == rises.size
    assert np.max(np.abs(found - rises)) < 10 * PS


def test_crossings_need_an_edge():
    time = grid(2 * NS)
    with pytest.raises(MeasurementError, match="no rise crossing"):
        measure.crossings(time, np.zeros_like(time), VDD / 2, "rise")
    with pytest.raises(MeasurementError, match="no rise crossing"):
        measure.crossings(time, 0.4 * square(time, [500 * PS], []), VDD / 2, "rise")

    # a signal that only falls has no rising edge
    falling = VDD - square(time, [500 * PS], [])
    with pytest.raises(MeasurementError, match="no rise crossing"):
        measure.crossings(time, falling, VDD / 2, "rise")
    with pytest.raises(MeasurementError, match="edge must be"):
        measure.crossings(time, falling, VDD / 2, "up")


# Line delay and phase

def line_waves(delays, input_count, stop):
    time = grid(stop)
    inputs = 100 * PS + PERIOD * np.arange(input_count)
    outputs = inputs[:len(delays)] + np.asarray(delays)
    return time, clock(time, inputs, PERIOD), clock(time, outputs, PERIOD)


def test_line_delays_known_answer():
    delays = np.array([1875.0, 1881.5, 1869.2]) * PS
    time, line_input, line_output = line_waves(delays, 4, 7 * NS)
    inputs, outputs = measure.line_edges(time, line_input, line_output, VDD / 2)
    assert inputs.size == 4 and outputs.size == 3

    assert measure.line_delays(inputs, outputs) == pytest.approx(delays, abs=1e-15)
    assert measure.mean_period(inputs) == pytest.approx(PERIOD, abs=1e-15)
    assert measure.line_delay_periods(inputs, outputs) == pytest.approx(5625.7 / 3 / 1875, abs=1e-9)
    assert measure.static_phase_error(inputs, outputs) == pytest.approx(0.7 / 3 * PS, abs=1e-15)
    assert measure.dither_peak_to_peak(inputs, outputs) == pytest.approx(12.3 * PS, abs=1e-15)
    assert measure.phase_errors(inputs, outputs, PERIOD) == pytest.approx(
        np.array([0.0, 6.5, -5.8]) * PS, abs=1e-15)


def test_line_delay_window():
    delays = np.array([1875.0, 1881.5, 1869.2]) * PS
    time, line_input, line_output = line_waves(delays, 4, 7 * NS)
    inputs, outputs = measure.line_edges(time, line_input, line_output, VDD / 2)
    start, stop = 1 * NS, 4 * NS  # second and third cycles
    assert measure.static_phase_error(inputs, outputs, start, stop) == pytest.approx(0.35 * PS, abs=1e-15)
    assert measure.dither_peak_to_peak(inputs, outputs, start, stop) == pytest.approx(12.3 * PS, abs=1e-15)
    with pytest.raises(MeasurementError, match="no line delay"):
        measure.static_phase_error(inputs, outputs, 6 * NS, 7 * NS)


@pytest.mark.parametrize("periods", [1, 2])
def test_line_holding_whole_periods(periods):
    time, line_input, line_output = line_waves([periods * PERIOD] * 3, 6, 11 * NS)
    inputs, outputs = measure.line_edges(time, line_input, line_output, VDD / 2)
    assert measure.line_delay_periods(inputs, outputs) == pytest.approx(periods, abs=1e-9)


def test_phase_error_sign():
    inputs = np.array([0.0, 1875.0, 3750.0]) * PS
    assert measure.static_phase_error(inputs, inputs[:2] + 1880 * PS) == pytest.approx(5 * PS, abs=1e-15)
    assert measure.static_phase_error(inputs, inputs[:2] + 1870 * PS) == pytest.approx(-5 * PS, abs=1e-15)


def test_output_before_input_is_an_error():
    inputs = np.array([1.0, 2.0, 3.0]) * NS
    with pytest.raises(MeasurementError, match="not after the first input edge"):
        measure.line_delays(inputs, np.array([0.5, 1.5]) * NS)
    with pytest.raises(MeasurementError, match="4 output edges for 3 input edges"):
        measure.line_delays(inputs, np.array([1.5, 2.5, 3.5, 4.5]) * NS)


def test_line_must_start_empty():
    time = grid(6 * NS)
    line_input = clock(time, [500 * PS, 2375 * PS], PERIOD)
    line_output = VDD - clock(time, [300 * PS, 2175 * PS], PERIOD)
    with pytest.raises(MeasurementError, match="before the first input edge"):
        measure.line_edges(time, line_input, line_output, VDD / 2)
    with pytest.raises(MeasurementError, match="input starts high"):
        measure.line_edges(time, VDD - line_input, line_input, VDD / 2)


def test_line_from_file():
    time, columns = measure.read_waveforms(CASES / "line_three_cycles.txt", ["v(in)", "v(p8)"])
    inputs, outputs = measure.line_edges(time, columns["v(in)"], columns["v(p8)"], VDD / 2)
    assert inputs == pytest.approx(np.array([100.0, 2100.0, 4100.0]) * PS, abs=1e-16)
    assert measure.line_delays(inputs, outputs) == pytest.approx(
        np.array([1875.0, 1881.5, 1869.2]) * PS, abs=1e-16)
    assert measure.mean_period(inputs) == pytest.approx(2000 * PS, abs=1e-16)
    assert measure.static_phase_error(inputs, outputs) == pytest.approx(
        (5625.7 / 3 - 2000) * PS, abs=1e-16)


def test_settling_cycle():
    errors = np.array([40, -30, 20, 9, -12, 8, -5, 3, 2, -1, 4, 1]) * PS
    assert measure.settling_cycle(errors, 10 * PS, 7) == 5
    assert measure.settling_cycle(errors, 50 * PS, 12) == 0
    with pytest.raises(MeasurementError, match="fewer than 8"):
        measure.settling_cycle(errors, 10 * PS, 8)
    with pytest.raises(MeasurementError, match="never settles"):
        measure.settling_cycle(np.append(errors, 15 * PS), 10 * PS, 1)


# Strobe shift

@pytest.mark.parametrize("offset", [7.0, -7.0])
def test_strobe_quarter_shift(offset):
    time = grid(17 * NS)
    clocks = 200 * PS + PERIOD * np.arange(8)
    strobes = clocks + PERIOD / 4 + offset * PS
    clock_edges = measure.crossings(time, clock(time, clocks, PERIOD), VDD / 2, "rise")
    strobe_edges = measure.crossings(time, clock(time, strobes, PERIOD), VDD / 2, "rise")

    shifts = measure.strobe_shifts(clock_edges, strobe_edges, PERIOD)
    assert shifts == pytest.approx(np.full(8, PERIOD / 4 + offset * PS), abs=1e-15)
    assert measure.strobe_shift_error(clock_edges, strobe_edges) == pytest.approx(offset * PS, abs=1e-15)
    assert measure.strobe_shift_error(clock_edges, strobe_edges, PERIOD) == pytest.approx(offset * PS, abs=1e-15)


def test_strobe_missing_edge_is_an_error():
    clocks = 200 * PS + PERIOD * np.arange(6)
    strobes = np.delete(clocks + PERIOD / 4, 3)
    with pytest.raises(MeasurementError, match="no strobe edge"):
        measure.strobe_shift_error(clocks, strobes, PERIOD)

    # the window can leave out a clock edge whose strobe fell off the record
    assert measure.strobe_shift_error(clocks, strobes[:3], PERIOD, stop=clocks[3]) == pytest.approx(0.0, abs=1e-15)


# Phase spacing

def phase_edges(spacings_ps, cycles=4):
    """Edges of p1..p8 from the seven inner spacings; the wrap closes the period."""
    spacings = np.asarray(spacings_ps) * PS
    first = 100 * PS + PERIOD * np.arange(cycles)
    offsets = np.concatenate(([0.0], np.cumsum(spacings)))
    return [first + offset for offset in offsets]


NOMINAL = 1875 / 8


@pytest.mark.parametrize("spacings, name, excursion", [
    ([NOMINAL, NOMINAL + 9, NOMINAL, NOMINAL, NOMINAL - 12, NOMINAL, NOMINAL], "p6-p5", -12),
    ([NOMINAL, NOMINAL - 12, NOMINAL, NOMINAL, NOMINAL + 9, NOMINAL, NOMINAL], "p3-p2", -12),
    ([NOMINAL, NOMINAL + 12, NOMINAL, NOMINAL, NOMINAL - 9, NOMINAL, NOMINAL], "p3-p2", 12),
    ([NOMINAL, NOMINAL - 9, NOMINAL, NOMINAL, NOMINAL + 12, NOMINAL, NOMINAL], "p6-p5", 12),
    ([NOMINAL + 4, NOMINAL, NOMINAL + 6, NOMINAL, NOMINAL, NOMINAL, NOMINAL], "p1-p8", -10),
])
def test_worst_spacing(spacings, name, excursion):
    worst = measure.worst_spacing(phase_edges(spacings), PERIOD)
    assert worst.error == pytest.approx(abs(excursion) * PS, abs=1e-15)
    assert worst.excursion == pytest.approx(excursion * PS, abs=1e-15)
    assert worst.name == name
    assert worst.interval == (8 if name == "p1-p8" else int(name[4]))

    # the period taken from p1 is the same
    assert measure.worst_spacing(phase_edges(spacings)).error == pytest.approx(worst.error, abs=1e-15)


def test_worst_spacing_finds_its_cycle():
    phases = phase_edges([NOMINAL] * 7, cycles=5)
    phases[4] = phases[4].copy()
    phases[4][2] += 12 * PS
    worst = measure.worst_spacing(phases, PERIOD)
    assert (worst.name, worst.cycle) == ("p5-p4", 2)
    assert worst.error == pytest.approx(12 * PS, abs=1e-15)


def closed_cycle(spacings_ps, first=100 * PS):
    """One cycle of p1..p8 and the next edge at p1, one period after the first."""
    phases = [np.array([edges[0]]) for edges in phase_edges(spacings_ps, cycles=1)]
    phases = [phase + first - 100 * PS for phase in phases]
    phases[0] = np.append(phases[0], phases[0][0] + PERIOD)
    return phases


@pytest.mark.parametrize("late, early", [(3, 5), (5, 3)])
def test_worst_spacing_of_one_closed_cycle(late, early):
    # p(late+1) comes 11 ps late and p(early+1) 4 ps early: the spacings around each edge move
    # by that much, and the wrap takes what is left of the period
    spacings = [NOMINAL] * 7
    spacings[late - 1] += 11
    spacings[late] -= 11
    spacings[early - 1] -= 4
    spacings[early] += 4
    worst = measure.worst_spacing(closed_cycle(spacings), PERIOD)
    assert worst.error == pytest.approx(11 * PS, abs=1e-15)
    assert worst.interval in (late, late + 1)
    assert worst.cycle == 0


def test_worst_spacing_wrap_of_a_short_line():
    # A line 9 ps short of one period puts every inner spacing near T/8 and the 9 ps in the wrap.
    spacings = [NOMINAL - 9 / 8] * 7
    phases = closed_cycle(spacings)
    phases[7] = phases[7] - 9 / 8 * PS
    worst = measure.worst_spacing(phases, PERIOD)
    assert (worst.name, worst.interval) == ("p1-p8", 8)
    assert worst.excursion == pytest.approx(9 * PS, abs=1e-15)

    # the same edges with the period taken from the two edges of p1
    assert measure.worst_spacing(phases).excursion == pytest.approx(9 * PS, abs=1e-15)


def test_worst_spacing_closed_wrap_counts_in_the_last_cycle():
    phases = phase_edges([NOMINAL] * 7, cycles=3)
    phases[0] = np.append(phases[0], phases[0][-1] + PERIOD - 13 * PS)
    worst = measure.worst_spacing(phases, PERIOD)
    assert (worst.name, worst.cycle) == ("p1-p8", 2)
    assert worst.excursion == pytest.approx(-13 * PS, abs=1e-15)


def test_worst_spacing_rejects_unclosed_lists():
    phases = closed_cycle([NOMINAL] * 7)
    with pytest.raises(MeasurementError, match="no wrap spacing"):
        measure.worst_spacing([phases[0][:1]] + phases[1:], PERIOD)
    with pytest.raises(MeasurementError, match="differ in length"):
        measure.worst_spacing([np.append(phases[0], phases[0][-1] + PERIOD)] + phases[1:], PERIOD)
    with pytest.raises(MeasurementError, match="no p5 edges"):
        measure.worst_spacing(phases[:4] + [np.array([])] + phases[5:], PERIOD)


def test_worst_spacing_rejects_bad_lists():
    phases = phase_edges([NOMINAL] * 7)
    with pytest.raises(MeasurementError, match="7 phase edge lists"):
        measure.worst_spacing(phases[:7], PERIOD)
    with pytest.raises(MeasurementError, match="differ in length"):
        measure.worst_spacing(phases[:7] + [phases[7][:-1]], PERIOD)
    with pytest.raises(MeasurementError, match="not aligned"):
        measure.worst_spacing([phases[0][1:]] + [edges[:-1] for edges in phases[1:]], PERIOD)


# Supply power

def test_supply_power_constant():
    time = np.linspace(0.0, 10 * NS, 101)
    power = measure.supply_power_mw(time, np.full_like(time, 1.2), np.full_like(time, -2.5e-3))
    assert power == pytest.approx(3.0, abs=1e-12)


def test_supply_power_weights_time_not_samples():
    # 1 mA on a coarse grid, then 3 mA on a fine one from a breakpoint at 1 ns
    coarse = np.linspace(0.0, 1 * NS, 11)
    fine = np.linspace(1 * NS, 2 * NS, 1001)
    time = np.concatenate((coarse, fine))
    current = np.concatenate((np.full(11, -1e-3), np.full(1001, -3e-3)))
    voltage = np.full_like(time, 1.2)

    assert measure.supply_power_mw(time, voltage, current) == pytest.approx(2.4, abs=1e-12)
    assert measure.supply_power_mw(time, voltage, current, 0.5 * NS) == pytest.approx(2.8, abs=1e-12)


def test_supply_power_window_inside_a_step():
    time = np.array([0.0, 1.0, 2.0]) * NS
    current = np.array([-1e-3, -2e-3, -3e-3])
    power = measure.supply_power_mw(time, np.full(3, 1.2), current, 0.3 * NS, 0.7 * NS)
    assert power == pytest.approx(1.2 * 1.5, abs=1e-12)


def test_supply_power_rejects_wrong_sign_and_window():
    time = np.linspace(0.0, 10 * NS, 101)
    voltage = np.full_like(time, 1.2)
    with pytest.raises(MeasurementError, match="negative"):
        measure.supply_power_mw(time, voltage, np.full_like(time, 2.5e-3))
    with pytest.raises(MeasurementError, match="not inside the record"):
        measure.supply_power_mw(time, voltage, np.full_like(time, -2.5e-3), 5 * NS, 12 * NS)


def test_supply_energy_over_a_window():
    time = np.array([0.0, 1.0, 2.0]) * NS
    current = np.array([-1e-3, -2e-3, -3e-3])
    # 1.2 V at 1.5 to 2.5 mA: 2.4 mW over 1 ns
    assert measure.supply_energy_pj(time, np.full(3, 1.2), current, 0.5 * NS, 1.5 * NS) == pytest.approx(2.4)
    with pytest.raises(MeasurementError, match="negative"):
        measure.supply_energy_pj(time, np.full(3, 1.2), -current)


def test_event_energy_is_the_difference_of_two_windows():
    assert measure.event_energy_pj(36.5, 12.0) == pytest.approx(24.5)
    with pytest.raises(MeasurementError, match="less"):
        measure.event_energy_pj(12.0, 36.5)
    for garbled in (float("nan"), -3.0):
        with pytest.raises(MeasurementError):
            measure.event_energy_pj(garbled, 12.0)
        with pytest.raises(MeasurementError):
            measure.event_energy_pj(36.5, garbled)


def test_average_power_spreads_an_event_over_its_interval():
    # 40 pJ over 256 periods of 2 ns is 78.125 uW
    assert measure.average_power_mw(5.0, 40.0, 2e-9, 256) == pytest.approx(5.078125)
    assert measure.average_power_mw(5.0, 0.0, 2e-9, 256) == pytest.approx(5.0)
    for window, event, period, cycles in ((5.0, 40.0, 0.0, 256), (5.0, 40.0, 2e-9, 0), (float("nan"), 40.0, 2e-9, 256),
                                          (5.0, -1.0, 2e-9, 256)):
        with pytest.raises(MeasurementError):
            measure.average_power_mw(window, event, period, cycles)


# Sampled logic

def test_logic_samples():
    time = grid(40 * NS, 10 * PS)
    update = clock(time, (2 + 4 * np.arange(10)) * NS, 4 * NS)
    lock = square(time, [21 * NS], [])
    samples = measure.logic_samples(time, update, lock, VDD)
    assert samples.tolist() == [False] * 5 + [True] * 5
    assert measure.last_samples_high(samples, 5)
    assert not measure.last_samples_high(samples, 6)
    with pytest.raises(MeasurementError, match="10 samples, 11 are needed"):
        measure.last_samples_high(samples, 11)


# Duty cycle and sampling

def test_duty_error_of_known_pulses():
    period = 2e-9
    rises = np.arange(6) * period
    falls = rises + np.array([1.0, 1.0, 1.1, 1.0, 0.94, 1.0]) * 1e-9
    assert measure.duty_error(rises, falls, period) == pytest.approx(0.05, abs=1e-9)
    assert measure.duty_error(rises, falls, period, start=3.5 * period) == pytest.approx(0.03, abs=1e-9)


def test_duty_error_takes_the_worst_in_either_order():
    period = 2e-9
    rises = np.arange(4) * period
    long_first = rises + np.array([1.2, 0.9, 1.0, 1.0]) * 1e-9
    short_first = rises + np.array([0.9, 1.2, 1.0, 1.0]) * 1e-9
    assert measure.duty_error(rises, long_first, period) == pytest.approx(0.1)
    assert measure.duty_error(rises, short_first, period) == pytest.approx(0.1)


def test_duty_error_needs_a_fall_after_every_rise():
    with pytest.raises(measure.MeasurementError):
        measure.duty_error(np.array([0.0, 2e-9]), np.array([1e-9]), 2e-9)
    with pytest.raises(measure.MeasurementError):
        measure.duty_error(np.array([0.0]), np.array([3e-9]), 2e-9)


def test_sample_interpolates_and_refuses_outside_instants():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 1.0, 3.0])
    assert measure.sample(time, values, [0.5, 1.5]) == pytest.approx([0.5, 2.0])
    with pytest.raises(measure.MeasurementError):
        measure.sample(time, values, [2.5])


# Pulses and edge delays

def clock_with_runt(time, runt_start, runt_width, high):
    """A 533 MHz clock with one extra pulse of the given width cut into a half period."""
    rises = 200 * PS + PERIOD * np.arange(5)
    falls = rises + PERIOD / 2
    if high:
        rises, falls = np.append(rises, runt_start), np.append(falls, runt_start + runt_width)
    else:
        falls, rises = np.append(falls, runt_start), np.append(rises, runt_start + runt_width)
    return square(time, np.sort(rises), np.sort(falls))


def test_narrowest_pulse_finds_a_runt():
    time = grid(10 * NS)
    # a 300 ps high pulse in the low half of the second cycle
    wave = clock_with_runt(time, 200 * PS + 1.75 * PERIOD - 150 * PS, 300 * PS, high=True)
    found = measure.narrowest_pulse(time, wave, VDD / 2)
    assert found.width == pytest.approx(300 * PS, abs=0.5 * PS)
    assert found.high
    assert found.start == pytest.approx(200 * PS + 1.75 * PERIOD - 150 * PS, abs=0.5 * PS)


def test_narrowest_pulse_finds_a_low_runt():
    time = grid(10 * NS)
    wave = clock_with_runt(time, 200 * PS + 2.2 * PERIOD, 120 * PS, high=False)
    found = measure.narrowest_pulse(time, wave, VDD / 2)
    assert found.width == pytest.approx(120 * PS, abs=0.5 * PS)
    assert not found.high


@pytest.mark.parametrize("first, second", [(700, 800), (800, 700)])
def test_narrowest_pulse_in_either_order(first, second):
    time = grid(8 * NS)
    rises = np.array([500.0, 2500.0, 4500.0, 6500.0]) * PS
    falls = rises + np.array([first, 1000.0, second, 1000.0]) * PS
    found = measure.narrowest_pulse(time, square(time, rises, falls), VDD / 2)
    assert found.width == pytest.approx(700 * PS, abs=0.5 * PS)
    assert found.start == pytest.approx(rises[0] if first < second else rises[2], abs=0.5 * PS)


def test_pulses_keep_to_the_window():
    time = grid(8 * NS)
    rises = np.array([500.0, 2500.0, 4500.0, 6500.0]) * PS
    falls = rises + np.array([300.0, 1000.0, 1000.0, 1000.0]) * PS
    wave = square(time, rises, falls)
    found = measure.pulses(time, wave, VDD / 2, start=1 * NS)
    assert len(found) == 5
    assert found[0].width == pytest.approx(1000 * PS, abs=0.5 * PS)
    assert not found[1].high and found[1].width == pytest.approx(1000 * PS, abs=0.5 * PS)


def test_pulses_need_edges():
    time = grid(4 * NS)
    with pytest.raises(MeasurementError, match="no rise crossing"):
        measure.narrowest_pulse(time, np.zeros_like(time), VDD / 2)
    with pytest.raises(MeasurementError, match="no whole pulse"):
        measure.narrowest_pulse(time, square(time, [500 * PS], [2500 * PS]), VDD / 2, start=1 * NS)
    wave = square(time, [500 * PS], [2500 * PS])
    wave[100] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        measure.narrowest_pulse(time, wave, VDD / 2)
    with pytest.raises(MeasurementError, match="differ in shape"):
        measure.narrowest_pulse(time, wave[:-1], VDD / 2)


def test_edge_delays_known_answer():
    references = 1 * NS + PERIOD * np.arange(8)
    delays = np.full(8, 2300 * PS)
    delays[3:5] += 20 * PS
    delays[5] -= 7 * PS
    found = measure.edge_delays(references, references + delays, PERIOD)
    assert found == pytest.approx(delays - PERIOD, abs=1e-16)
    assert measure.peak_to_peak(found) == pytest.approx(27 * PS, abs=1e-16)

    # the window takes output edges by their own time
    later = measure.edge_delays(references, references + delays, PERIOD, start=references[5] + delays[5])
    assert later.size == 3
    assert measure.peak_to_peak(later) == pytest.approx(7 * PS, abs=1e-16)


def test_edge_delays_stay_together_across_a_period():
    references = 1 * NS + PERIOD * np.arange(6)
    # delays either side of two whole periods, so the last edge before an output alternates
    delays = 2 * PERIOD + np.array([-5.0, 4.0, -6.0, 3.0, 0.0, -1.0]) * PS
    found = measure.edge_delays(references, references + delays, PERIOD)
    assert measure.peak_to_peak(found) == pytest.approx(10 * PS, abs=1e-15)


def test_edge_delays_refuse_bad_edges():
    references = 1 * NS + PERIOD * np.arange(4)
    with pytest.raises(MeasurementError, match="before every reference"):
        measure.edge_delays(references, references - 100 * PS, PERIOD)
    with pytest.raises(MeasurementError, match="no output edges"):
        measure.edge_delays(references, [], PERIOD)
    with pytest.raises(MeasurementError, match="not in increasing order"):
        measure.edge_delays(references, references[::-1] + 2 * NS, PERIOD)
    with pytest.raises(MeasurementError, match="no output edge in the window"):
        measure.edge_delays(references, references + 2 * NS, PERIOD, start=20 * NS)
    with pytest.raises(MeasurementError, match="at least 2"):
        measure.peak_to_peak([1.0])
    with pytest.raises(MeasurementError, match="NaN"):
        measure.peak_to_peak([1.0, np.nan])
