from collections import Counter
from pathlib import Path

import numpy as np
import pytest

from walphase import deck, line, loop, measure

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "walphase.spice"
PS = 1e-12
NS = 1e-9
VDD = 1.2
PERIOD = 1 / line.REFERENCE_HZ


# The bench's top level

def instances(text):
    lines = [entry for entry in text.replace("\n+", " ").split("\n") if entry.strip().lower().startswith("x")]
    return {entry.split()[0].lower(): (line.nets(entry), entry.split()[-1] if "=" not in entry.split()[-1]
                                       else [word for word in entry.split() if "=" not in word][-1])
            for entry in lines}


def tap_loads(found, tap):
    """Gates on a tap as (cell, pin), less its driver (a kit cell's first pin is its output)."""
    return Counter((cell, pins.index(tap)) for pins, cell in found.values()
                   if tap in pins and cell != "line" and not (cell.startswith("sg13g2_") and pins[0] == tap))


def test_every_tap_carries_the_same_gates():
    text, _ = line.line_top(TOP)
    found = instances(text)
    stage = instances((ROOT / "spice" / "stage.spice").read_text())
    inside = tap_loads(stage, "tap")
    assert inside, "the stage holds no load on its tap"

    reference = tap_loads(found, "t0")
    for tap in range(1, 9):
        assert tap_loads(found, f"t{tap}") + inside == reference, f"t{tap} is loaded unlike t0"
    assert reference[("obuf", 0)] == 1 and reference[("cparasitic", 0)] == 1


def test_top_keeps_the_line_path_and_leaves_out_the_rest():
    text, ports = line.line_top(TOP)
    kept = set(instances(text))
    whole = set(instances(TOP.read_text()))
    assert not kept & set(line.LEFT_OUT)
    assert {"xrx", "xdrv", "xline", "xtap0", "xdiv"} <= kept
    assert {f"xobuf{index}" for index in range(1, 9)} <= kept
    assert {f"xbuf_{name}" for name in loop.RANGE_LINES + loop.COARSE_LINES + loop.FINE_LINES} <= kept
    wires_gone = {name for name in whole - kept - set(line.LEFT_OUT)}
    assert wires_gone == {f"xwire_{net}" for net in ["early", "late", "win", "arm"] + loop.TDC_LINES
                          + loop.SELECT_LINES}
    assert ports == ["pad", "rx_en", "rst_n"] + loop.RANGE_LINES + loop.COARSE_LINES + loop.FINE_LINES + ["load", "uclk"] \
        + loop.PHASES + ["vdd", "vss"]


def test_top_must_hold_what_it_leaves_out(tmp_path):
    renamed = tmp_path / "walphase.spice"
    renamed.write_text(TOP.read_text().replace("xtdc ", "xcounter "))
    with pytest.raises(deck.SimulationError, match="xtdc"):
        line.line_top(renamed)
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(deck.SimulationError, match="no .subckt walphase"):
        line.line_top(empty)


# The code search

def linear_line(step, lock_fine, code_base=(0, 4)):
    """A line whose delay error grows by `step` ps per fine code and crosses zero at `lock_fine`."""
    runs = []

    def measure_at(code, number):
        assert tuple(code[:2]) == code_base
        runs.append(code)
        return {"line_delay_error_ps": step * (code[2] - lock_fine)}

    return measure_at, runs


@pytest.mark.parametrize("lock_fine, nearest, most_runs", [(20.3, 20, 3), (19.7, 20, 3), (20.45, 20, 4), (20.55, 21, 4)])
def test_search_finds_the_nearest_code(lock_fine, nearest, most_runs):
    # the first correction uses a step 27 % too long, later ones the fitted step
    measure_at, runs = linear_line(6.0, lock_fine)
    best, measured, step = line.search(measure_at, loop.Code(0, 4, 14), 7.6)
    assert best == loop.Code(0, 4, nearest)
    assert len(runs) <= most_runs
    assert step == pytest.approx(6.0)


def test_search_stops_at_a_start_within_reach():
    measure_at, runs = linear_line(7.6, 17.2)
    best, _, step = line.search(measure_at, loop.Code(0, 4, 17), 7.6)
    assert best == loop.Code(0, 4, 17) and runs == [loop.Code(0, 4, 17)]
    assert step == 7.6


def test_search_runs_the_neighbour_near_half_a_step():
    measure_at, runs = linear_line(7.6, 17.45)
    best, _, _ = line.search(measure_at, loop.Code(0, 4, 17), 7.6)
    assert best == loop.Code(0, 4, 17) and runs == [loop.Code(0, 4, 17), loop.Code(0, 4, 18)]


def test_search_refuses_a_line_that_does_not_grow():
    measure_at, _ = linear_line(-6.0, 20.0)
    with pytest.raises(deck.SimulationError, match="does not grow"):
        line.search(measure_at, loop.Code(0, 4, 14), 7.6)


def test_search_stays_within_the_fine_range():
    measure_at, _ = linear_line(6.0, 40.0)
    with pytest.raises(deck.SimulationError, match="no room"):
        line.search(measure_at, loop.Code(0, 4, 14), 7.6)


def test_fitted_step():
    measured = {loop.Code(0, 4, 10): {"line_delay_error_ps": -30.0}, loop.Code(0, 4, 14): {"line_delay_error_ps": 0.4}}
    assert line.fitted_step(measured) == pytest.approx(7.6)
    assert line.fitted_step(dict(list(measured.items())[:1])) is None


# Waveforms of one run

def ramp_wave(time, rises, falls, start_high, ramp=30 * PS):
    wave = np.full_like(time, 1.0 if start_high else 0.0)
    for edge in rises:
        wave += np.clip((time - edge) / ramp + 0.5, 0.0, 1.0)
    for edge in falls:
        wave -= np.clip((time - edge) / ramp + 0.5, 0.0, 1.0)
    return VDD * wave


def write_run(path, t0_rise, line_error, spacings_ps, ph1_rises=2):
    """A run as the bench writes it: every net starts high, falls, then rises once, ph1 twice."""
    time = np.arange(0, 4.2 * NS, 2 * PS)
    t8_rise = t0_rise + PERIOD + line_error
    first = t0_rise + 0.37 * NS
    phase_rises = first + np.concatenate(([0.0], np.cumsum(spacings_ps))) * PS
    columns = {"v(xdut.t0)": ramp_wave(time, [t0_rise, t0_rise + PERIOD], [t0_rise - PERIOD / 2], True),
               "v(xdut.t8)": ramp_wave(time, [t8_rise], [t8_rise - PERIOD / 2], True)}
    for index, rise in enumerate(phase_rises):
        rises = [rise, rise + PERIOD][:ph1_rises] if index == 0 else [rise]
        columns[f"v(ph{index + 1})"] = ramp_wave(time, rises, [rise - PERIOD / 2] + [rise + PERIOD / 2][:len(rises) - 1],
                                                 True)
    header = " ".join(["time"] + list(columns))
    rows = np.column_stack([time] + list(columns.values()))
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.12g}" for value in row) for row in rows) + "\n")
    return list(columns)


def test_spacing_figures_known_answer(tmp_path):
    nominal = PERIOD / 8 / PS
    spacings = [nominal] * 7
    spacings[2] += 6.0  # p4 late by 6 ps and p5 by 2 ps
    spacings[3] -= 4.0
    path = tmp_path / "run.txt"
    watched = write_run(path, 1.3 * NS, -8.0 * PS, spacings)
    found = line.spacing_figures(path, watched, VDD, PERIOD)
    assert found["line_delay_error_ps"] == pytest.approx(-8.0, abs=0.01)
    worst = found["worst"]
    assert worst.error == pytest.approx(6 * PS, abs=0.01 * PS)
    assert worst.interval == 3 and worst.excursion > 0
    assert found["ph1_second_ns"] == pytest.approx((1.3 + 0.37) + PERIOD / NS, abs=1e-5)


def test_spacing_figures_need_the_wrap_and_every_net(tmp_path):
    path = tmp_path / "run.txt"
    watched = write_run(path, 1.3 * NS, 0.0, [PERIOD / 8 / PS] * 7, ph1_rises=1)
    with pytest.raises(measure.MeasurementError, match="ph1 rose 1 times"):
        line.spacing_figures(path, watched, VDD, PERIOD)
    watched = write_run(path, 1.3 * NS, 0.0, [PERIOD / 8 / PS] * 7)
    with pytest.raises(measure.MeasurementError, match="no column"):
        line.spacing_figures(path, watched + ["v(ph9)"], VDD, PERIOD)


def test_spacing_figures_need_a_line_that_starts_full(tmp_path):
    path = tmp_path / "run.txt"
    watched = write_run(path, 1.3 * NS, 0.0, [PERIOD / 8 / PS] * 7)
    text = path.read_text().split("\n")
    first = text[1].split()
    text[1] = " ".join(first[:1] + ["0"] + first[2:])
    path.write_text("\n".join(text))
    with pytest.raises(measure.MeasurementError, match=r"v\(xdut.t0\)'\] start low"):
        line.spacing_figures(path, watched, VDD, PERIOD)


# A DC point that source stepping misses

class FakeCorner:
    def __init__(self, folder):
        self.folder = folder
        self.vdd = VDD


def test_a_missed_dc_point_is_tried_again_with_gmin_stepping(tmp_path, monkeypatch):
    runs = []

    def run(corner, name, text):
        runs.append((name, "gminsteps=0" in text))
        if len(runs) == 1:
            (tmp_path / f"{name}.log").write_text("Error: The operating point could not be simulated successfully.\n")
            raise deck.SimulationError(f"{name}: Error")
        return ""

    monkeypatch.setattr(line, "compose", lambda corner, code, stop_ns, waves, gmin_stepping=False: (
        "gminsteps=0" if not gmin_stepping else "gmin", ["v(ph1)"]))
    monkeypatch.setattr(deck, "run", run)
    monkeypatch.setattr(line, "spacing_figures", lambda waves, watched, vdd, period: {"waves": waves.name})
    found = line.measure_code(FakeCorner(tmp_path), loop.Code(0, 4, 17), 2, 5.0)
    assert runs == [("line_2", True), ("line_2_gmin", False)]
    assert found["waves"] == "line_2_gmin.txt"


def test_any_other_failure_is_not_tried_again(tmp_path, monkeypatch):
    def run(corner, name, text):
        (tmp_path / f"{name}.log").write_text("Error: timestep too small\n")
        raise deck.SimulationError(f"{name}: Error")

    monkeypatch.setattr(line, "compose", lambda corner, code, stop_ns, waves, gmin_stepping=False: ("", []))
    monkeypatch.setattr(deck, "run", run)
    with pytest.raises(deck.SimulationError):
        line.measure_code(FakeCorner(tmp_path), loop.Code(0, 4, 17), 1, 5.0)
