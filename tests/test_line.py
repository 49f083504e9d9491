import tomllib
from collections import Counter
from pathlib import Path

import numpy as np
import pytest

from walphase import deck, line, loop, measure

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "walphase.spice"
CASES = ROOT / "tests" / "cases" / "line"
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


def test_the_replica_tap_copies_the_pulse_input():
    stage = instances((ROOT / "spice" / "stage.spice").read_text())
    replica = instances(TOP.read_text())
    inside = tap_loads(stage, "tap_b")
    assert inside[("sg13g2_inv_4", 1)] == 1
    assert tap_loads(replica, "dummy_tap_b") == inside
    assert tap_loads(replica, "t0_early") == tap_loads(stage, "tap_early")


def test_top_keeps_the_line_path_and_leaves_out_the_rest():
    text, ports = line.line_top(TOP)
    kept = set(instances(text))
    whole = set(instances(TOP.read_text()))
    assert not kept & set(line.LEFT_OUT)
    assert {"xrx", "xlgate", "xdrv", "xline", "xtap0", "xdiv"} <= kept
    assert {f"xobuf{index}" for index in range(1, 9)} <= kept
    assert {f"xbuf_{name}" for name in loop.RANGE_LINES + loop.COARSE_LINES + loop.FINE_LINES} <= kept
    wires_gone = {name for name in whole - kept - set(line.LEFT_OUT)}
    assert wires_gone == {f"xwire_{net}" for net in ["early", "late", "win", "line_long", "line_short", "arm"] + loop.TDC_LINES
                          + loop.SELECT_LINES}
    assert ports == ["pad", "rx_en", "rst_n"] + loop.RANGE_LINES + loop.COARSE_LINES + loop.FINE_LINES \
        + ["load", "line_run", "line_hold", "out_en", "uclk"] \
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


# Spacing against the line's own delay

def edges_from(errors_ps, delay_ps, first_ps=400.0):
    edges = [first_ps]
    for error in errors_ps[:7]:
        edges.append(edges[-1] + delay_ps / 8 + error)
    return np.array(edges) * PS


def test_spacings_divide_the_own_delay():
    delay = PERIOD + 24 * PS
    errors = line.spacing_errors(edges_from([0] * 8, delay / PS), delay)
    assert np.abs(errors).max() < 1e-6 * PS


@pytest.mark.parametrize("errors_ps, interval, excursion_ps", [
    ([5, 0, 0, -7, 0, 0, 0, 2], 4, -7),
    ([-7, 0, 0, 5, 0, 0, 0, 2], 1, -7),
    ([3, 0, 0, 0, 0, -1, 0, -2], 1, 3),
    ([0, 1, 0, 0, 0, 0, 2, -3], 8, -3),
    ([0, -1, 0, 0, 0, 0, -2, 3], 8, 3),
])
def test_worst_spacing_in_either_order(errors_ps, interval, excursion_ps):
    delay = PERIOD - 12 * PS
    errors = line.spacing_errors(edges_from(errors_ps, delay / PS), delay)
    assert errors / PS == pytest.approx(errors_ps, abs=1e-6)
    worst = line.worst_spacing(errors)
    assert worst.interval == interval
    assert worst.excursion == pytest.approx(excursion_ps * PS, abs=1e-6 * PS)
    assert worst.error == pytest.approx(abs(excursion_ps) * PS, abs=1e-6 * PS)


def test_spacing_errors_refuse_what_is_not_one_edge_a_phase():
    edges = edges_from([0] * 8, PERIOD / PS)
    with pytest.raises(measure.MeasurementError, match="8 phases"):
        line.spacing_errors(edges[:7], PERIOD)
    with pytest.raises(measure.MeasurementError, match="8 phases"):
        line.spacing_errors(np.append(edges[:7], np.nan), PERIOD)
    with pytest.raises(measure.MeasurementError, match="not a delay"):
        line.spacing_errors(edges, -PERIOD)
    with pytest.raises(measure.MeasurementError, match="out of order"):
        line.spacing_errors(edges[[0, 1, 3, 2, 4, 5, 6, 7]], PERIOD)
    with pytest.raises(measure.MeasurementError, match="out of order"):
        line.spacing_errors(edges, PERIOD / 2)


# Waveforms of one run (tests/cases/line, written by make_cases.py there)

WATCHED = ["v(xdut.t0)", "v(xdut.t8)"] + [f"v({name})" for name in loop.PHASES]
SOURCE_RISE_NS = 0.1 + PERIOD / 2 / NS


def test_known_run():
    # line 16 ps long, ph2 to ph3 6 ps long, ph3 to ph4 4 ps short, the wrap 2 ps short
    found = line.spacing_figures(CASES / "skewed.txt", WATCHED, VDD, PERIOD)
    assert found["line_delay_error_ps"] == pytest.approx(16.0, abs=1e-3)
    assert found["spacing"].interval == 2
    assert found["spacing"].excursion / PS == pytest.approx(6.0, abs=1e-3)
    ph8_ns = 1.65 + 7 * (PERIOD / NS + 0.016) / 8 + 0.002
    assert found["arrival_ns"] == pytest.approx(ph8_ns - SOURCE_RISE_NS - PERIOD / NS - 0.016, abs=1e-6)


def test_known_run_worst_at_the_wrap():
    # line 10 ps short; five spacings 2 ps long and one 1 ps long, so the wrap is 11 ps short
    found = line.spacing_figures(CASES / "wrap.txt", WATCHED, VDD, PERIOD)
    assert found["line_delay_error_ps"] == pytest.approx(-10.0, abs=1e-3)
    assert found["spacing"].interval == 8
    assert found["spacing"].excursion / PS == pytest.approx(-11.0, abs=1e-3)


@pytest.mark.parametrize("case, watched, fault", [
    ("garbled.txt", WATCHED, "not a number"),
    ("no_ph5.txt", WATCHED, r"no column \['v\(ph5\)'\]"),
    ("absent.txt", WATCHED, "no such file"),
    ("starts_low.txt", WATCHED, r"\['v\(ph3\)'\] start low"),
    ("skewed.txt", ["v(xdut.t0)", "v(xdut.t8)"] + [f"v({name})" for name in loop.PHASES[:7]], "does not watch"),
])
def test_broken_runs_fail(case, watched, fault):
    with pytest.raises(measure.MeasurementError, match=fault):
        line.spacing_figures(CASES / case, watched, VDD, PERIOD)


def test_a_run_that_ends_before_t8_rises_bounds_the_line():
    with pytest.raises(line.RunTooShort, match=r"at least \+50.0 ps off one period"):
        line.spacing_figures(CASES / "t8_late.txt", WATCHED, VDD, PERIOD)


def test_a_run_that_ends_before_ph8_rises_fails():
    with pytest.raises(line.RunTooShort, match="ph8 has not risen"):
        line.spacing_figures(CASES / "ph8_late.txt", WATCHED, VDD, PERIOD)


# The lock code table

class FakeCorner:
    def __init__(self, folder, name="tt"):
        self.folder = folder
        self.name = name
        self.vdd = VDD
        self.header = folder / "header.spice"
        self.header.write_text(".lib cornerMOSlv.lib mos_tt\n")


def fake_run(monkeypatch, error_ps=None, raised=None):
    stops = []

    def measure_code(corner, code, name, stop_s):
        stops.append(stop_s)
        if raised:
            raise raised
        spacing = line.Spacing(7 * PS, -7 * PS, 5)
        return {"line_delay_error_ps": error_ps, "spacing": spacing, "arrival_ns": 0.5, "cpu_s": 30.0, "analysis_s": 20.0}

    monkeypatch.setattr(line, "measure_code", measure_code)
    return stops


@pytest.mark.parametrize("error_ps", [-line.STALE_PS + 0.5, line.STALE_PS - 0.5])
def test_a_sample_within_the_bound_passes(tmp_path, monkeypatch, error_ps):
    stops = fake_run(monkeypatch, error_ps)
    figures = line.run(FakeCorner(tmp_path))
    code, arrival_ns = line.LOCK_CODES["tt"]
    assert figures["spacing_error_ps"] == pytest.approx(7.0) and figures["spacing_excursion_ps"] == pytest.approx(-7.0)
    assert figures["worst_interval"] == 5 and figures["line_delay_error_ps"] == error_ps
    assert (figures["lock_range"], figures["lock_coarse"], figures["lock_fine"]) == tuple(code)
    assert figures["cpu_s"] == 30.0
    # the run lasts until ph8 of a line at the bound has risen
    assert stops[0] > SOURCE_RISE_NS * NS + PERIOD + line.STALE_PS * PS + arrival_ns * NS


@pytest.mark.parametrize("error_ps", [-line.STALE_PS - 0.5, line.STALE_PS + 0.5])
def test_a_stale_table_fails(tmp_path, monkeypatch, error_ps):
    fake_run(monkeypatch, error_ps)
    with pytest.raises(line.StaleTable, match="renew LOCK_CODES"):
        line.run(FakeCorner(tmp_path))


def test_a_line_too_long_for_the_run_is_a_stale_table(tmp_path, monkeypatch):
    fake_run(monkeypatch, raised=line.RunTooShort("t8 has not risen"))
    with pytest.raises(line.StaleTable, match="t8 has not risen.*renew LOCK_CODES"):
        line.run(FakeCorner(tmp_path))


def test_a_corner_not_in_the_table_fails(tmp_path, monkeypatch):
    fake_run(monkeypatch, 0.0)
    with pytest.raises(line.StaleTable, match="no code for corner slow_cold"):
        line.run(FakeCorner(tmp_path, "slow_cold"))


def test_the_bench_exits_non_zero_on_a_stale_table(tmp_path, monkeypatch, capsys):
    fake_run(monkeypatch, line.STALE_PS + 10)
    monkeypatch.setattr(deck, "Corner", lambda: FakeCorner(tmp_path))
    assert line.main([]) == 1
    assert "renew LOCK_CODES" in capsys.readouterr().err


def test_the_table_holds_every_corner_of_the_rows():
    limits = tomllib.loads((ROOT / "signoff" / "walphase.limits.toml").read_text())
    assert {corner["name"] for corner in limits["corner"]} <= set(line.LOCK_CODES)
    for code, arrival_ns in line.LOCK_CODES.values():
        assert 0 <= code[2] < loop.FINE_CODES and 0.2 < arrival_ns < 1.5


def test_the_code_search_refuses_a_mismatch_sample(tmp_path):
    corner = FakeCorner(tmp_path)
    corner.header.write_text(".lib cornerMOSlv.lib mos_tt_mismatch\n")
    with pytest.raises(deck.SimulationError, match="nominal"):
        line.find_code(corner)


def test_table_line():
    assert line.table_line("slow", loop.Code(0, 1, 12), 0.7712) == '    "slow": (loop.Code(0, 1, 12), 0.772),'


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


# A DC point that gmin stepping misses

ANALYSIS_LOG = "Total analysis time (seconds) = 21.5\n"


def test_a_missed_dc_point_is_tried_again_with_source_stepping(tmp_path, monkeypatch):
    runs = []

    def run(corner, name, text):
        runs.append((name, "gminsteps=0" in text))
        if len(runs) == 1:
            (tmp_path / f"{name}.log").write_text("Error: The operating point could not be simulated successfully.\n")
            raise deck.SimulationError(f"{name}: Error")
        return ANALYSIS_LOG

    monkeypatch.setattr(line, "compose", lambda corner, code, stop_s, waves, source_stepping=False: (
        "gminsteps=0" if source_stepping else "gmin", ["v(ph1)"]))
    monkeypatch.setattr(deck, "run", run)
    monkeypatch.setattr(line, "spacing_figures", lambda waves, watched, vdd, period: {"waves": waves.name})
    found = line.measure_code(FakeCorner(tmp_path), loop.Code(0, 4, 17), "line", 3.5 * NS)
    assert runs == [("line", False), ("line_source", True)]
    assert found["waves"] == "line_source.txt" and found["analysis_s"] == 21.5


def test_any_other_failure_is_not_tried_again(tmp_path, monkeypatch):
    def run(corner, name, text):
        (tmp_path / f"{name}.log").write_text("Error: timestep too small\n")
        raise deck.SimulationError(f"{name}: Error")

    monkeypatch.setattr(line, "compose", lambda corner, code, stop_s, waves, source_stepping=False: ("", []))
    monkeypatch.setattr(deck, "run", run)
    with pytest.raises(deck.SimulationError, match="line: Error"):
        line.measure_code(FakeCorner(tmp_path), loop.Code(0, 4, 17), "line", 3.5 * NS)


def test_a_log_without_its_analysis_time_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(line, "compose", lambda corner, code, stop_s, waves, source_stepping=False: ("", []))
    monkeypatch.setattr(deck, "run", lambda corner, name, text: "Total iterations = 2012\n")
    with pytest.raises(deck.SimulationError, match="no analysis time"):
        line.measure_code(FakeCorner(tmp_path), loop.Code(0, 4, 17), "line", 3.5 * NS)
