"""Known answers for the strobe jitter estimate."""

import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from walphase import jitter
from walphase.jitter import JitterError
from walphase.measure import MeasurementError

CASES = Path(__file__).parent / "cases" / "jitter"
PS = 1e-12
FC = 1e-15
VDD = 1.2
OBSERVERS = {"rise": {0: ("t0", "rise"), 1: ("xnext.ret", "rise"), 2: ("ph2", "rise"), 3: ("strobe", "rise")},
             "fall": {2: ("ph6", "rise"), 3: ("strobe", "fall")}}
RISING = ("t0", "xnext.ret", "ph2", "strobe")


# Integration over the band

def test_flicker_band_is_log_of_its_ends():
    weight_squared = 1e-26
    expected = math.sqrt(weight_squared * math.log(266.5e6 / 10e3))
    assert jitter.band_jitter(weight_squared, 0.0) == pytest.approx(expected, rel=1e-12)
    assert jitter.band_jitter(weight_squared, 0.0) == pytest.approx(0.31923e-12, rel=1e-4)


def test_white_variance_fills_the_band_to_half_the_reference():
    variance = 1e-24
    assert jitter.band_jitter(0.0, variance) == pytest.approx(1e-12 * math.sqrt(1 - 10e3 / 266.5e6), rel=1e-12)
    assert jitter.band_jitter(0.0, variance, low=266.5e6 / 2) == pytest.approx(1e-12 * math.sqrt(0.5), rel=1e-12)


def test_flicker_and_white_add_in_power():
    flicker = jitter.band_jitter(1e-26, 0.0)
    white = jitter.band_jitter(0.0, 1e-24)
    assert jitter.band_jitter(1e-26, 1e-24) == pytest.approx(math.hypot(flicker, white), rel=1e-12)


@pytest.mark.parametrize("low, high", [(0.0, 1e6), (1e6, 1e4), (10e3, 300e6)])
def test_band_outside_the_edge_rate_fails(low, high):
    with pytest.raises(MeasurementError):
        jitter.band_jitter(1e-26, 1e-24, low=low, high=high)


def test_negative_variance_fails():
    with pytest.raises(MeasurementError):
        jitter.band_jitter(0.0, -1e-24)


# Sensitivity times device noise

WINDOW = 200 * PS
SENSITIVITY = 2 * PS / FC


def flat(value):
    return np.array([0.0, WINDOW]), np.array([value, value])


NONE = (np.array([]), np.array([]))


def test_white_noise_on_a_flat_sensitivity():
    white = 1e-24
    variance, weight = jitter.device_jitter(NONE, flat(SENSITIVITY), [0.0, WINDOW], [0.0, 0.0], [white, white], [1, 1])
    assert variance == pytest.approx(0.5 * SENSITIVITY ** 2 * white * WINDOW, rel=1e-9)
    assert weight == 0.0


def test_flicker_weight_on_a_flat_sensitivity():
    flicker = 1e-14
    variance, weight = jitter.device_jitter(NONE, flat(SENSITIVITY), [0.0, WINDOW], [flicker, flicker], [0.0, 0.0], [1, 1])
    assert weight == pytest.approx(SENSITIVITY * math.sqrt(flicker) * WINDOW, rel=1e-9)
    assert weight == pytest.approx(4e-14, rel=1e-9)
    assert variance == 0.0


def test_noise_from_source_to_drain_moves_the_edge_the_other_way():
    arguments = ([0.0, WINDOW], [1e-14, 1e-14], [1e-24, 1e-24], [1, 1])
    forward = jitter.device_jitter(NONE, flat(SENSITIVITY), *arguments)
    backward = jitter.device_jitter(flat(SENSITIVITY), NONE, *arguments)
    assert backward[0] == pytest.approx(forward[0], rel=1e-12)
    assert backward[1] == pytest.approx(-forward[1], rel=1e-12)


def test_only_the_difference_of_the_channel_ends_counts():
    arguments = ([0.0, WINDOW], [1e-14, 1e-14], [1e-24, 1e-24], [1, 1])
    variance, weight = jitter.device_jitter(flat(3 * SENSITIVITY), flat(4 * SENSITIVITY), *arguments)
    single = jitter.device_jitter(NONE, flat(SENSITIVITY), *arguments)
    assert variance == pytest.approx(single[0], rel=1e-9)
    assert weight == pytest.approx(single[1], rel=1e-9)


def test_flicker_of_a_current_that_reverses_cancels():
    instants = np.linspace(0.0, WINDOW, 4)
    variance, weight = jitter.device_jitter(NONE, flat(SENSITIVITY), instants, np.full(4, 1e-14), np.full(4, 1e-24),
                                            [1, 1, -1, -1])
    assert abs(weight) < 1e-6 * SENSITIVITY * 1e-7 * WINDOW
    assert variance == pytest.approx(0.5 * SENSITIVITY ** 2 * 1e-24 * WINDOW, rel=1e-9)


def test_white_noise_on_a_triangular_sensitivity():
    triangle = (np.array([0.0, WINDOW / 2, WINDOW]), np.array([0.0, SENSITIVITY, 0.0]))
    variance, _ = jitter.device_jitter(NONE, triangle, [0.0, WINDOW], [0.0, 0.0], [1e-24, 1e-24], [1, 1])
    assert variance == pytest.approx(0.5 * 1e-24 * SENSITIVITY ** 2 * WINDOW / 3, rel=1e-3)


def test_bias_instants_out_of_order_fail():
    with pytest.raises(MeasurementError):
        jitter.device_jitter(NONE, flat(SENSITIVITY), [WINDOW, 0.0], [0.0, 0.0], [1e-24, 1e-24], [1, 1])


# Sensitivity from synthetic kick responses

CYCLES = jitter.SETTLE_CYCLES + 5
FIRST = jitter.SETTLE_CYCLES + 1
BASE = {"t0": 300 * PS, "xnext.ret": 600 * PS, "ph2": 900 * PS, "ph6": 900 * PS, "strobe": 1100 * PS}


def trapezoid(time, rises, falls, ramp=40 * PS):
    wave = np.zeros_like(time)
    for edge in rises:
        wave += np.clip((time - edge) / ramp + 0.5, 0.0, 1.0)
    for edge in falls:
        wave -= np.clip((time - edge) / ramp + 0.5, 0.0, 1.0)
    return VDD * wave


def write_kick_waves(path, shifts):
    """Pad and observers over CYCLES cycles; shifts[(edge, observer)][cycle] moves one edge (s).

    An observer's own edge follows the pad edge that it observes, and its other edge comes half a
    period after that, unmoved.
    """
    time = np.arange(0.0, jitter.cycle_start(CYCLES) + 1.5 * jitter.PERIOD, 1 * PS)
    pad = {"rise": jitter.cycle_start(np.arange(CYCLES + 1)) + 50 * PS}
    pad["fall"] = pad["rise"] + jitter.PERIOD / 2
    columns = {"v(pad)": trapezoid(time, pad["rise"], pad["fall"], ramp=100 * PS)}
    for net in BASE:
        own, unmoved = {}, {}
        for edge in jitter.EDGES:
            for observer, polarity in OBSERVERS[edge].values():
                if observer == net:
                    moved = np.array([shifts.get((edge, net), {}).get(cycle, 0.0) for cycle in range(CYCLES + 1)])
                    unmoved[polarity] = pad[edge] + BASE[net]
                    own[polarity] = unmoved[polarity] + moved
        for polarity, other in (("rise", "fall"), ("fall", "rise")):
            if polarity not in own:
                own[polarity] = unmoved[other] + jitter.PERIOD / 2
        columns[f"v({net})"] = trapezoid(time, own["rise"], own["fall"])
    table = np.column_stack([time] + list(columns.values()))
    np.savetxt(path, table, header="time " + " ".join(columns), comments="", fmt="%.9e")
    return path


def kick(edge, cycle, charge, observers):
    return jitter.Kick(None, edge, 0.0, charge, observers, (0,), cycle=cycle)


def add(shifts, edge, observers, cycle, value):
    for observer in observers:
        shifts.setdefault((edge, observer), {})
        shifts[(edge, observer)][cycle] = shifts[(edge, observer)].get(cycle, 0.0) + value


def test_kick_sensitivities_from_observer_differences(tmp_path):
    shifts = {}
    # first kicked cycle, rising edge: segment 0 (+2 ps for 1 fC), segment 1 (-1 ps for 0.5 fC), segment 3 (+0.75 ps for -0.25 fC)
    add(shifts, "rise", RISING, FIRST, 2 * PS)
    add(shifts, "rise", RISING[1:], FIRST, -1 * PS)
    add(shifts, "rise", RISING[3:], FIRST, 0.75 * PS)
    # the next cycle, rising edge: a boundary kick of segment 0 read at the next stage (-1 ps for 2 fC),
    # which moves t0 otherwise
    add(shifts, "rise", RISING[:1], FIRST + 1, 0.3 * PS)
    add(shifts, "rise", RISING[1:], FIRST + 1, -1 * PS)
    # the next cycle, strobe's fall: segment 3 read against ph6 (-1.2 ps for 2 fC), ph6 moved 0.3 ps
    add(shifts, "fall", ("ph6",), FIRST + 1, 0.3 * PS)
    add(shifts, "fall", ("strobe",), FIRST + 1, -0.9 * PS)
    waves = write_kick_waves(tmp_path / "kicks.txt", shifts)

    kicks = [kick("rise", FIRST, 1 * FC, ("t0", None)),
             kick("rise", FIRST, 0.5 * FC, ("xnext.ret", "t0")),
             kick("rise", FIRST, -0.25 * FC, ("strobe", "ph2")),
             kick("rise", FIRST + 1, 2 * FC, ("xnext.ret", None)),
             kick("fall", FIRST + 1, 2 * FC, ("strobe", "ph6")),
             kick("fall", FIRST, 1 * FC, ("strobe", "ph6"))]
    found = jitter.sensitivities(kicks, jitter.observed_shifts(waves, OBSERVERS, CYCLES, VDD))
    expected = [2e3, -2e3, -3e3, -0.5e3, -0.6e3, 0.0]
    for each, value in zip(found, expected):
        assert each.sensitivity == pytest.approx(value, abs=1e-3 * 1e3)


def test_a_shift_on_the_falling_edge_leaves_the_rising_edge(tmp_path):
    shifts = {}
    add(shifts, "fall", ("strobe",), FIRST, 3 * PS)
    waves = write_kick_waves(tmp_path / "kicks.txt", shifts)
    observed = jitter.observed_shifts(waves, OBSERVERS, CYCLES, VDD)
    assert observed[("fall", "strobe")][FIRST] == pytest.approx(3 * PS, abs=1e-15)
    assert observed[("rise", "strobe")][FIRST] == pytest.approx(0.0, abs=1e-15)
    assert observed[("fall", "ph6")][FIRST] == pytest.approx(0.0, abs=1e-15)


def test_the_made_tap_is_timed_by_its_rise(tmp_path):
    shifts = {}
    add(shifts, "fall", ("ph6",), FIRST, 2 * PS)
    waves = write_kick_waves(tmp_path / "kicks.txt", shifts)
    observed = jitter.observed_shifts(waves, OBSERVERS, CYCLES, VDD)
    assert observed[("fall", "ph6")][FIRST] == pytest.approx(2 * PS, abs=1e-15)
    assert observed[("fall", "strobe")][FIRST] == pytest.approx(0.0, abs=1e-15)


def test_quiet_cycles_that_disagree_fail(tmp_path):
    shifts = {}
    add(shifts, "rise", RISING[3:], CYCLES - 1, 0.5 * PS)
    waves = write_kick_waves(tmp_path / "kicks.txt", shifts)
    with pytest.raises(MeasurementError, match="quiet"):
        jitter.observed_shifts(waves, OBSERVERS, CYCLES, VDD)


def test_a_kick_beyond_an_eighth_of_a_period_fails(tmp_path):
    shifts = {}
    add(shifts, "rise", RISING, FIRST, 300 * PS)
    waves = write_kick_waves(tmp_path / "kicks.txt", shifts)
    with pytest.raises(MeasurementError):
        jitter.observed_shifts(waves, OBSERVERS, CYCLES, VDD)


def test_missing_or_garbled_kick_waves_fail(tmp_path):
    with pytest.raises(MeasurementError):
        jitter.observed_shifts(tmp_path / "none.txt", OBSERVERS, CYCLES, VDD)
    with pytest.raises(MeasurementError):
        jitter.observed_shifts(CASES / "kicks_garbled.txt", OBSERVERS, CYCLES, VDD)


def test_kick_waves_without_an_observer_fail(tmp_path):
    waves = write_kick_waves(tmp_path / "kicks.txt", {})
    with pytest.raises(MeasurementError):
        jitter.observed_shifts(waves, {**OBSERVERS, "fall": {**OBSERVERS["fall"], 1: ("p9", "rise")}}, CYCLES, VDD)


def test_twin_kicks_give_their_mean():
    node = SimpleNamespace(net="x")
    plan = SimpleNamespace(node_of={"x": node})
    kicks = {("x", "rise"): [jitter.Kick(node, "rise", 1 * PS, 1 * FC, (), (), sensitivity=2.0),
                             jitter.Kick(node, "rise", 2 * PS, 1 * FC, (), (), sensitivity=4.0),
                             jitter.Kick(node, "rise", 2 * PS, -1 * FC, (), (), sensitivity=6.0)]}
    for twin, expected in (("mean", [2.0, 5.0]), ("forward", [2.0, 4.0]), ("reversed", [2.0, 6.0])):
        instants, values = jitter.gamma(kicks, "x", "rise", plan, twin)
        assert list(instants) == [1 * PS, 2 * PS]
        assert list(values) == expected
    assert jitter.gamma(kicks, "y", "rise", plan)[0].size == 0


# Kick schedule

def node(net, segment, boundary=False, floats=False, dead_end=False, edges=("rise",)):
    return jitter.Node(net, "block", segment, [net], 1 * FC, floats, dead_end, boundary,
                       {edge: (0.0, 100 * PS) for edge in edges})


def plan_of(nodes, every=True):
    """A plan whose nodes take three kicks each, floating ones too unless every is False."""
    def kicked(each, edge):
        return edge in each.windows if every else jitter.Plan.kicked(None, each, edge)
    return SimpleNamespace(path=SimpleNamespace(observers=OBSERVERS), nodes=nodes, kicked=kicked,
                           instants=lambda each, edge: np.linspace(*each.windows[edge], 3))


def test_schedule_keeps_segments_apart():
    nodes = [node("a", 0), node("p0", 0, boundary=True), node("b", 1), node("s", 1, floats=True, dead_end=True),
             node("p2", 1, boundary=True), node("c", 2), node("d", 3, floats=True, edges=jitter.EDGES),
             node("e", 3, edges=("fall",))]
    plan = plan_of(nodes)
    rows = jitter.schedule(plan)
    placed = [each for row in rows for each in row]
    assert len(placed) == len(jitter.kicks_of(plan, "rise")) + len(jitter.kicks_of(plan, "fall"))
    for index, row in enumerate(rows):
        for edge in jitter.EDGES:
            used = [segment for each in row if each.edge == edge for segment in each.segments]
            assert len(used) == len(set(used))
        for each in row:
            if each.node.floats:
                later = row if each.edge == "rise" else (rows[index + 1] if index + 1 < len(rows) else [])
                other = "fall" if each.edge == "rise" else "rise"
                assert not [kick for kick in later if kick.edge == other and each.node.segment in kick.segments]
    boundary = [each for each in placed if each.node.net == "p2"]
    assert all(each.segments == (1, 2) and each.observers == ("ph2", "t0") for each in boundary)
    assert all(each.observers == ("xnext.ret", None) for each in placed if each.node.net == "p0")
    for edge, reference in (("rise", "ph2"), ("fall", "ph6")):
        assert all(each.observers == ("strobe", reference) for each in placed if each.node.net == "d" and each.edge == edge)
    assert {each.edge for each in placed if each.node.net == "e"} == {"fall"}
    assert {each.edge for each in placed if each.node.net == "a"} == {"rise"}


@pytest.mark.parametrize("rows, floats, apart", [(3, False, 4), (3, True, 8), (5, False, 8), (7, False, 8), (2, True, 4)])
def test_the_quiet_cycles_stand_a_multiple_of_the_divider_apart(rows, floats, apart, monkeypatch):
    monkeypatch.setattr(jitter, "KICKS_LEAST", 1)
    nodes = [node("e", 3, floats=floats, edges=("fall",))]
    plan = SimpleNamespace(path=SimpleNamespace(observers=OBSERVERS), nodes=nodes, kicked=lambda each, edge: edge in each.windows,
                           instants=lambda each, edge: np.linspace(*each.windows[edge], rows))
    kicks, cycles = jitter.kick_run(plan)
    assert len(kicks) == rows
    assert [each.cycle for each in kicks] == list(range(jitter.SETTLE_CYCLES + 1, jitter.SETTLE_CYCLES + 1 + rows))
    assert cycles - 1 - jitter.SETTLE_CYCLES == apart
    assert apart % jitter.DIVIDER_CYCLES == 0


def test_a_run_of_too_many_or_too_few_kicks_fails():
    many = [node(f"n{index}", 3) for index in range(jitter.KICKS_MOST // 3 + 1)]
    with pytest.raises(JitterError, match="kicks"):
        jitter.kick_run(plan_of(many))
    with pytest.raises(JitterError, match="kicks"):
        jitter.kick_run(plan_of(many[:2]))


def test_floating_nodes_and_dead_ends_take_no_kick():
    nodes = [node("a", 0), node("s", 1, floats=True, dead_end=True), node("d", 3, floats=True), node("o", 1, dead_end=True)]
    plan = plan_of(nodes, every=False)
    assert {each.node.net for each in jitter.kicks_of(plan, "rise")} == {"a"}


def test_one_twin_on_the_largest_node_of_each_line_segment():
    nodes = [node("a", 0), node("b", 0), node("c", 1), node("p2", 1, boundary=True), node("d", 3)]
    nodes[1].charge = 2 * FC
    plan = plan_of(nodes)
    assert jitter.twinned(plan, "rise") == {"b", "c"}
    assert jitter.twinned(plan, "fall") == set()
    reversed_ = [each.node.net for each in jitter.kicks_of(plan, "rise") if each.charge < 0]
    assert sorted(reversed_) == ["b", "c"]


def test_a_single_kick_stands_for_its_window():
    window = (100 * PS, 300 * PS)
    each = SimpleNamespace(net="x", windows={"rise": window})
    plan = SimpleNamespace(node_of={"x": each})
    kicks = {("x", "rise"): [jitter.Kick(each, "rise", 200 * PS, 1 * FC, (), (), sensitivity=3.0),
                             jitter.Kick(each, "rise", 200 * PS, -1 * FC, (), (), sensitivity=5.0)]}
    instants, values = jitter.gamma(kicks, "x", "rise", plan)
    assert list(instants) == [100 * PS, 200 * PS, 300 * PS]
    assert list(values) == [0.0, 4.0, 0.0]
    flat = jitter.gamma(kicks, "x", "rise", plan, shape="flat")
    assert list(flat[0]) == list(window)
    assert list(flat[1]) == [4.0, 4.0]
    arguments = ([0.0, 400 * PS], [1e-14, 1e-14], [1e-24, 1e-24], [1, 1])
    variance, weight = jitter.device_jitter(NONE, (instants, values), *arguments, points=4001)
    assert variance == pytest.approx(0.5 * 16.0 * 1e-24 * 200 * PS / 3, rel=1e-2)
    assert weight == pytest.approx(4.0 * 1e-7 * 200 * PS / 2, rel=1e-2)
    variance, weight = jitter.device_jitter(NONE, flat, *arguments, points=4001)
    assert variance == pytest.approx(0.5 * 16.0 * 1e-24 * 200 * PS, rel=1e-2)
    assert weight == pytest.approx(4.0 * 1e-7 * 200 * PS, rel=1e-2)


def test_a_line_node_kicked_on_the_strobe_fall_fails():
    with pytest.raises(JitterError, match="observers"):
        jitter.kicks_of(plan_of([node("b", 1, edges=("fall",))]), "fall")


# Device noise

def test_noise_fit_separates_flicker_and_white():
    frequencies = jitter.NOISE_FREQUENCIES
    flicker, white = jitter.fit_noise(frequencies, np.sqrt(1e-20 / frequencies + 1e-24))
    assert flicker == pytest.approx(1e-20, rel=1e-6)
    assert white == pytest.approx(1e-24, rel=1e-6)


def test_noise_rising_at_the_top_counts_as_white():
    frequencies = jitter.NOISE_FREQUENCIES
    spectrum = 1e-20 / frequencies + 1e-24 + 1e-24 * (frequencies / 1e9) ** 2
    flicker, white = jitter.fit_noise(frequencies, np.sqrt(spectrum))
    assert flicker == pytest.approx(1e-20, rel=1e-6)
    assert white == pytest.approx(2e-24, rel=1e-6)


def test_noise_of_another_shape_fails():
    frequencies = jitter.NOISE_FREQUENCIES
    spectrum = 1e-24 * np.array([1.0, 1.0, 5.0, 1.0, 1.0, 1.0])
    with pytest.raises(MeasurementError):
        jitter.fit_noise(frequencies, np.sqrt(spectrum))


def test_noise_of_two_copies_from_a_raw_file():
    found = jitter.device_noise(CASES / "noise_two_copies.txt", 2)
    assert found[1][0] == pytest.approx(1e-20, rel=1e-6)
    assert found[1][1] == pytest.approx(1e-24, rel=1e-6)
    assert found[2][0] == pytest.approx(0.0, abs=1e-30)
    assert found[2][1] == pytest.approx(4e-24, rel=1e-6)


def test_a_copy_missing_from_the_raw_file_fails():
    with pytest.raises(MeasurementError, match="copies"):
        jitter.device_noise(CASES / "noise_two_copies.txt", 3)


@pytest.mark.parametrize("name", ["noise_garbled.txt", "noise_truncated.txt", "none.txt", "two_cells.spice"])
def test_garbled_or_missing_raw_file_fails(name):
    with pytest.raises((MeasurementError, JitterError)):
        jitter.device_noise(CASES / name, 2)


# Netlist and codes

def test_flatten_names_nets_as_ngspice_does():
    netlist = jitter.Netlist((CASES / "two_cells.spice").read_text())
    instance = jitter.parse_element("xpair in out vdd 0 pair")
    devices, capacitors = netlist.flatten([instance], lambda name: "rx")
    assert [device.name for device in devices] == ["xpair.x1.xmn", "xpair.x1.xmp", "xpair.x2.xmn", "xpair.x2.xmp"]
    first = devices[0]
    assert (first.drain, first.gate, first.source, first.bulk) == ("xpair.mid", "in", "0", "0")
    assert devices[1].size() == pytest.approx((2e-6, 0.13e-6))
    assert devices[3].terminals == ("out", "xpair.mid", "vdd", "vdd")
    assert sorted(capacitors) == sorted([("xpair.mid", "0", 0.5e-15), ("out", "0", 0.5e-15), ("xpair.mid", "0", 2e-15)])


def stage_netlist(fine_lines):
    ports = ["in", "out", "tap"] + [f"r{index}" for index in range(7)] + [f"c{index}" for index in range(4)]
    ports += [f"f{index}" for index in range(fine_lines)] + ["vdd", "vss"]
    return jitter.Netlist(f".subckt stage {' '.join(ports)}\n.ends\n")


def ties(text):
    return text.split("xstage ")[1].split("\n")[0].split()[:-1]


def test_thermometer_codes_tie_the_lines():
    words = ties(jitter.code_lines(stage_netlist(31), (0, 1, 14)))
    assert words[:3] == ["in", "out", "tap"]
    assert words[3:10] == ["vss"] * 7
    assert words[10:14] == ["vdd", "vss", "vss", "vss"]
    assert words[14:45] == ["vdd"] * 14 + ["vss"] * 17
    assert "xunit0 in fwd ret1 ret vss vdd vdd vss rdu" in jitter.code_lines(stage_netlist(31), (0, 1, 14))


def test_binary_fine_code_ties_its_bits():
    text = jitter.code_lines(stage_netlist(5), (1, 2, 13))
    words = ties(text)
    assert words[3:10] == ["vdd"] + ["vss"] * 6
    assert words[10:14] == ["vdd", "vdd", "vss", "vss"]
    assert words[14:19] == ["vdd", "vss", "vdd", "vdd", "vss"]
    assert "xunit0 in fwd ret1 ret vdd vss vdd vss rdu" in text
    assert "xunit1 fwd fwd1 vdd ret1 vss vdd vdd vss rdu" in text


@pytest.mark.parametrize("fine_lines, fine", [(5, 32), (31, 32), (31, -1)])
def test_a_fine_code_beyond_the_lines_fails(fine_lines, fine):
    with pytest.raises(JitterError):
        jitter.code_lines(stage_netlist(fine_lines), (0, 0, fine))


def test_an_unknown_stage_port_fails():
    with pytest.raises(JitterError):
        jitter.code_lines(jitter.Netlist(".subckt stage in out tap sel vdd vss\n.ends\n"), (0, 0, 0))


def test_a_missing_netlist_fails(tmp_path):
    corner = SimpleNamespace(netlist=tmp_path / "none.spice")
    with pytest.raises(JitterError):
        jitter.StrobePath.build(corner, (0, 1, 14))


# Worse edge

def totals(rise, fall):
    found = {(block, edge): [0.0, 0.0] for edge in jitter.EDGES for block in jitter.INSTANCES_ON_PATH[edge]}
    found[("smux", "rise")] = [0.0, rise]
    found[("obuf", "fall")] = [0.0, fall]
    return found


@pytest.mark.parametrize("rise, fall", [(4e-25, 1e-24), (1e-24, 4e-25)])
def test_the_worse_edge_is_reported_in_either_order(rise, fall):
    found = jitter.figures(totals(rise, fall))
    assert found["rj_strobe_ps"] == pytest.approx(max(found["rj_strobe_rise_ps"], found["rj_strobe_fall_ps"]))
    assert found["rj_strobe_ps"] == pytest.approx(1.0, rel=1e-4)
    worse = "smux" if rise > fall else "obuf"
    assert found[f"rj_{worse}_ps"] == pytest.approx(1.0, rel=1e-4)
    assert found["rj_thermal_ps"] == pytest.approx(1.0, rel=1e-4)
    assert found["rj_flicker_ps"] == 0.0


def test_an_inverting_observer_fails(tmp_path):
    waves = write_kick_waves(tmp_path / "kicks.txt", {})
    time, columns = jitter.measure.read_waveforms(waves)
    columns["v(ph2)"] = VDD - columns["v(ph2)"]
    np.savetxt(waves, np.column_stack([time] + list(columns.values())), header="time " + " ".join(columns),
               comments="", fmt="%.9e")
    with pytest.raises(MeasurementError, match="order"):
        jitter.observed_shifts(waves, OBSERVERS, CYCLES, VDD)


# Blocks on each strobe edge

def measured(values):
    found = {(block, edge): [0.0, 0.0] for block in jitter.SEGMENTS for edge in jitter.EDGES}
    found.update(values)
    return found


def test_stages_count_twice_on_the_rise_and_six_times_on_the_fall():
    found = jitter.on_path(measured({("stage", "rise"): [1.0, 3.0], ("stage", "fall"): [100.0, 100.0]}))
    assert found[("stage", "rise")] == [2.0, 6.0]
    assert found[("stage", "fall")] == [6.0, 18.0]


@pytest.mark.parametrize("block", ["rx", "drv", "tap"])
def test_line_blocks_carry_both_strobe_edges_on_their_rise(block):
    found = jitter.on_path(measured({(block, "rise"): [2.0, 5.0], (block, "fall"): [7.0, 11.0]}))
    assert found[(block, "rise")] == [2.0, 5.0]
    assert found[(block, "fall")] == [2.0, 5.0]


@pytest.mark.parametrize("block", ["smux", "obuf"])
def test_output_blocks_count_on_their_own_edge(block):
    found = jitter.on_path(measured({(block, "rise"): [2.0, 5.0], (block, "fall"): [7.0, 11.0]}))
    assert found[(block, "rise")] == [2.0, 5.0]
    assert found[(block, "fall")] == [7.0, 11.0]


# Made taps

def tap_waves(errors=None):
    """t2 and the made taps as a locked line places them, one of them moved by errors[net] (s)."""
    time = np.arange(0.0, jitter.cycle_start(7), 1 * PS)
    first = {"t2": jitter.cycle_start(1) + 300 * PS}
    for net, eighths in jitter.MADE_TAPS.items():
        first[net] = first["t2"] + eighths * jitter.PERIOD / 8 + (errors or {}).get(net, 0.0)
    rises = {net: start + jitter.PERIOD * np.arange(5) for net, start in first.items()}
    columns = {net: trapezoid(time, edges, edges + jitter.PERIOD / 2) for net, edges in rises.items()}
    return SimpleNamespace(time=time, columns=columns)


def test_made_taps_in_place_pass():
    jitter.check_taps(tap_waves(), jitter.cycle_start(2), VDD)


@pytest.mark.parametrize("net, error", [("t6", 20 * PS), ("t1", -20 * PS), ("t4", jitter.PERIOD / 4)])
def test_a_made_tap_out_of_place_fails(net, error):
    with pytest.raises(JitterError, match=net):
        jitter.check_taps(tap_waves({net: error}), jitter.cycle_start(2), VDD)


def test_a_rising_crossing_skips_a_fall():
    time = np.arange(0.0, 1e-9, 1 * PS)
    values = trapezoid(time, [600 * PS], [200 * PS]) + VDD
    assert jitter.crossing_after(time, values, VDD / 2, 0.0) == pytest.approx(200 * PS, abs=1 * PS)
    assert jitter.crossing_after(time, values, VDD / 2, 0.0, rising=True) == pytest.approx(600 * PS, abs=1 * PS)
    assert jitter.crossing_after(time, values, VDD / 2, 700 * PS, rising=True) is None
