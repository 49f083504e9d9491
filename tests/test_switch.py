"""The switch bench: its moves against the controller's arithmetic, its schedule, its deck and its
measurements."""

from collections import Counter
from pathlib import Path

import numpy as np
import pytest

from walphase import deck, line, loop, measure, switch
from walphase.loop import Code

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "switch"
TOP = ROOT / "spice" / "walphase.spice"
PS = 1e-12
NS = 1e-9
VDD = 1.2
PERIOD = switch.PERIOD

TT = switch.corner_figures("tt")
SLOW = switch.corner_figures("slow")
FAST = switch.corner_figures("fast")


# The controller's arithmetic

def test_controller_settings_after_reset():
    assert (switch.K, switch.CLIMB_STEP) == (21, 10)


@pytest.mark.parametrize("code, up, size, moved", [
    ((1, 2, 10), True, 1, (1, 2, 11)),
    ((1, 2, 31), True, 1, (1, 3, 11)),        # exchange at the top of fine
    ((1, 3, 0), False, 1, (1, 2, 20)),       # and at the bottom
    ((0, 4, 31), True, 1, (1, 1, 12)),       # range carry while locked
    ((0, 4, 23), True, 10, (1, 1, 13)),      # climb carried into the next range
    ((1, 0, 2), False, 6, (0, 3, 16)),       # borrow from the range below
    ((7, 4, 31), True, 1, (7, 4, 31)),       # top of the line
    ((0, 0, 0), False, 1, (0, 0, 0)),        # bottom of the line
])
def test_move_as_the_controller_makes_it(code, up, size, moved):
    assert switch.move(Code(*code), up, size) == moved


def test_move_without_carry_stops_at_the_fine_end():
    assert switch.move(Code(1, 2, 30), True, 4, carry=False) == (1, 2, 31)
    assert switch.move(Code(1, 2, 2), False, 4, carry=False) == (1, 2, 0)


@pytest.mark.parametrize("code, target, running", [
    ((0, 1, 9), (0, 4, 0), True),            # lengthening, at once
    ((0, 1, 19), (0, 1, 9), True),           # one climb down
    ((0, 1, 20), (0, 1, 9), False),          # one fine step more than a climb
    ((0, 2, 0), (0, 1, 20), False),          # a coarse index down stops, however short
    ((0, 1, 5), (0, 2, 20), True),           # a coarse index up
    ((1, 0, 0), (0, 1, 9), False),           # a range down
    ((0, 4, 0), (0, 1, 9), False),           # three coarse steps down
    ((1, 0, 0), (0, 4, 14), True),           # the same coarse index, fine up
])
def test_gentle_as_the_controller_judges_it(code, target, running):
    assert switch.gentle(Code(*code), Code(*target)) == running
    stopped, after = switch.approach(Code(*code), Code(*target))
    assert stopped != running and after == (target if running else code)


# Codes near lock

def test_exchange_swaps_k_fine_steps_for_a_coarse_step():
    for figures in (TT, SLOW, FAST):
        plans = switch.exchange_plans(figures)
        start = plans[0].code
        assert start[2] >= switch.K and start[1] < 4
        assert {tuple(each.code) for plan in plans for each in plan.moves} == {
            (start[0], start[1] + 1, start[2] - switch.K), tuple(start)}
    assert switch.exchange_start(TT) == (0, 3, 31)


def test_carry_runs_where_the_loop_carries_at_533_mhz():
    carries = switch.carry_plans(TT)
    assert carries[0].code == (0, 4, 31)
    assert {tuple(each.code) for plan in carries for each in plan.moves} == {(1, 1, 12), (0, 4, 31)}
    assert switch.carry_plans(FAST)[0].code == (1, 4, 31)
    # at slow, 533 MHz locks at coarse 1 of range 0, three coarse steps below any range carry
    assert switch.carry_start(SLOW) is None and switch.carry_plans(SLOW) == []


def test_glitch_moves_at_tt_step_the_range():
    plan = switch.glitch_plan(TT)
    codes = [each.code for index, each in enumerate(plan.moves) if switch.is_code_move(plan, index)]
    assert plan.code == (0, 4, 22)
    assert plan.moves[0].edge == 4 and switch.ramp_plans(TT)[0].moves[0].edge == 3
    # climb across the boundary, turn 15 fine steps back across it, climb again
    assert codes == [(1, 1, 12), (0, 4, 17), (0, 4, 27)]
    assert [each.select for each in plan.moves] == [1, 2, 2, 1, 1, 5]
    assert all(each.run and not each.hold and each.open for each in plan.moves) and plan.open


def test_glitch_moves_keep_to_the_lock_code_far_from_a_range_carry():
    plan = switch.glitch_plan(SLOW)
    assert plan.code == SLOW.lock
    assert [each.code for each in plan.moves][::2] == [(0, 1, 15), (0, 1, 0), (0, 1, 10)]


def test_ramp_at_slow_is_a_stopped_move_with_the_outputs_closed():
    plan = switch.ramp_plan("ramp_range", SLOW, Code(1, 0, 0))
    assert not plan.open and plan.kind == "ramp"
    steps = [(each.edge, tuple(each.code), each.run, each.hold, each.open) for each in plan.moves]
    assert steps == [(3, (1, 0, 0), False, False, False), (11, (0, 1, 5), False, False, False),
                     (15, (0, 1, 5), False, True, False), (23, (0, 1, 5), True, False, False),
                     (27, (0, 1, 5), True, False, True)]
    assert plan.stop_edge == pytest.approx(27 + switch.RAMP_INSTANT + switch.OPEN_CYCLES)
    assert switch.OPEN_CYCLES == 4
    changes = switch.changes(plan)
    # the load toggles once, with the codes, while the line is stopped
    assert [at for net, at, _ in changes if net == "load"] == [switch.move_time(11, switch.RAMP_INSTANT)]
    assert [(net, level) for net, _, level in changes if net in ("line_run", "line_hold", "out_en")] == [
        ("line_run", False), ("line_hold", True), ("line_run", True), ("line_hold", False), ("out_en", True)]
    assert switch.stops(plan) == {1: switch.move_time(3, switch.RAMP_INSTANT)}


def test_one_stopped_ramp_deck_from_the_longest_start(monkeypatch):
    # at slow both starts lie above the lock code, so only the range start runs
    assert [plan.name for plan in switch.ramp_plans(SLOW)] == ["ramp_range"]
    assert [plan.name for plan in switch.ramp_plans(TT)] == ["ramp_range", "ramp_coarse"]

    # a start below the lock code goes at once and keeps its deck
    monkeypatch.setattr(switch, "RAMP_STARTS", {"ramp_low": Code(0, 0, 0), "ramp_range": Code(1, 0, 0),
                                                "ramp_coarse": Code(0, 4, 0)})
    plans = switch.ramp_plans(SLOW)
    assert [plan.name for plan in plans] == ["ramp_low", "ramp_range"]
    assert [plan.moves[0].run for plan in plans] == [True, False]


def test_ramp_at_tt_and_fast_goes_at_once():
    for figures in (TT, FAST):
        plans = switch.ramp_plans(figures)
        assert [plan.code for plan in plans] == [(1, 0, 0), (0, 4, 0)]
        for plan in plans:
            assert [(tuple(each.code), each.run, each.open) for each in plan.moves] == [
                (tuple(figures.lock), True, False), (tuple(figures.lock), True, True)]
            assert switch.stops(plan) == {0: None}


def test_select_changes_come_between_updates_while_p2_is_high():
    plan = switch.glitch_plan(TT)
    updates = [each.edge for index, each in enumerate(plan.moves) if switch.is_code_move(plan, index)]
    selects = [each for index, each in enumerate(plan.moves) if not switch.is_code_move(plan, index)]
    assert [each.edge for each in selects] == [edge + 2 for edge in updates]
    # p2 rises a quarter period after ph1's arrival, and is high for half a period
    p2 = TT.ph1_arrival_ns * NS / PERIOD + 1 / 8
    assert all(0.1 < (each.instant - p2) % 1 < 0.4 for each in selects)
    assert max(switch.move_time(each.edge, each.instant) for each in plan.moves) < switch.move_time(plan.stop_edge, 0)


def test_unknown_corner_fails():
    with pytest.raises(deck.SimulationError, match="slow_cold"):
        switch.corner_figures("slow_cold")


def test_no_code_fits_fails():
    with pytest.raises(deck.SimulationError):
        switch.nearest(TT, [], 100.0)


# Instants

def test_eight_instants_span_one_period():
    instants = switch.sweep_instants()
    assert len(instants) == 8
    assert instants[0] == 0 and np.allclose(np.diff(instants), 1 / 8) and instants[-1] < 1


@pytest.mark.parametrize("plans", [switch.exchange_plans(TT), switch.carry_plans(FAST)])
def test_one_code_change_at_every_instant_each_way_at_alternate_ones(plans):
    start = plans[0].code
    made = Counter()
    for plan in plans:
        times = [switch.move_time(each.edge, each.instant) for each in plan.moves]
        gaps = np.diff(times) / PERIOD
        # an update and an eighth between changes: never two in one update
        assert np.allclose(gaps, switch.UPDATE_CYCLES + 1 / 8)
        assert plan.moves[0].edge == switch.FIRST_MOVE_EDGE
        assert plan.moves[-1].code == start
        assert plan.stop_edge == pytest.approx(plan.moves[-1].edge + 7 / 8 + 2.5)
        made.update((each.instant, each.code == start) for each in plan.moves)
    instants = switch.sweep_instants()
    assert made == Counter({(instant, index % 2 == 1): 1 for index, instant in enumerate(instants)})


def test_a_sweep_deck_with_an_odd_count_of_instants_fails():
    with pytest.raises(deck.SimulationError, match="even"):
        switch.sweep("exchange1", "exchange", Code(1, 0, 21), Code(1, 1, 0), [0, 1 / 8, 2 / 8])


# Deck

def test_load_toggles_with_every_code_move_and_only_then():
    plan = switch.glitch_plan(TT)
    changes = switch.changes(plan)
    toggles = [at for net, at, _ in changes if net == "load"]
    code_moves = [switch.move_time(each.edge, each.instant) for index, each in enumerate(plan.moves)
                  if switch.is_code_move(plan, index)]
    assert toggles == code_moves
    assert [level for net, _, level in changes if net == "load"] == [True, False, True]
    # the climb from (0, 4, 22) to (1, 1, 12): r0 rises, c1 to c3 fall, fine bits 1, 3 and 4 move
    first = {net for net, at, _ in changes if at == code_moves[0] and net != "load"}
    assert first == {"r0", "c1", "c2", "c3", "f1", "f3", "f4"}


def test_pwl_edges_and_static_levels():
    assert switch.pwl(True, []) == "{vdd}"
    text = switch.pwl(False, [(2 * NS, True), (5 * NS, False)])
    assert text == "pwl(0.000000n 0 2.000000n 0 2.030000n {vdd} 5.000000n {vdd} 5.030000n 0)"


def instances(text):
    found = {}
    for entry in text.replace("\n+", " ").split("\n"):
        words = entry.split()
        if words and words[0].lower().startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            found[words[0].lower()] = (nets[:-1], nets[-1])
    return found


def tap_loads(found, tap):
    """Gates on a tap as (cell, pin), less its driver (a kit cell's first pin is its output)."""
    return Counter((cell, pins.index(tap)) for pins, cell in found.values()
                   if tap in pins and cell != "line" and not (cell.startswith("sg13g2_") and pins[0] == tap))


def test_top_keeps_what_the_outputs_see_and_copies_the_rest():
    text, ports = switch.switch_top(TOP)
    kept = instances(text)
    assert not set(kept) & set(switch.LEFT_OUT)
    assert {"xrx", "xdrv", "xline", "xtap0", "xdiv", "xload_window", "xbuf_load", "xbuf_ld", "xmux_clock",
            "xmux_strobe", "xobuf_clock", "xobuf_strobe"} <= set(kept)
    assert {f"xbuf_{net}" for net in switch.CODE_LINES + loop.SELECT_LINES} <= set(kept)
    assert {name for name in instances(TOP.read_text()) if name.startswith("xwire_")} - set(kept) == {
        f"xwire_{net}" for net in ["early", "late", "win", "line_long", "line_short", "arm"] + loop.TDC_LINES}
    assert ports == (["pad", "rx_en", "rst_n", "pd_en"] + switch.CODE_LINES + ["load", "line_run", "line_hold", "out_en"]
                     + loop.SELECT_LINES + ["uclk"] + loop.PHASES + ["clock", "strobe", "vdd", "vss"])
    # the copies are the line bench's for the TDC and the detector
    assert switch.copies() == line.copies()[:len(switch.copies())]


def test_every_tap_carries_the_same_gates():
    text, _ = switch.switch_top(TOP)
    found = instances(text)
    stage = instances((ROOT / "spice" / "stage.spice").read_text())
    inside = tap_loads(stage, "tap")
    reference = tap_loads(found, "t0")
    for tap in range(1, 9):
        loads = tap_loads(found, f"t{tap}") + inside
        # the multiplexers' inputs on t1 to t8 stand where t0 has their copies
        copied = Counter({("sg13g2_inv_1", 1): 2})
        assert loads - Counter({("smux", tap - 1): 2}) == reference - copied, f"t{tap} is loaded unlike t0"


def test_top_must_hold_what_it_leaves_out(tmp_path):
    renamed = tmp_path / "walphase.spice"
    renamed.write_text(TOP.read_text().replace("xtdc ", "xcounter "))
    with pytest.raises(deck.SimulationError, match="xtdc"):
        switch.switch_top(renamed)


def test_select_latches_are_read_from_the_multiplexer():
    netlist = (CASES / "smux_holds.spice").read_text()
    lines = switch.select_states(netlist, [("xmux_clock", 7), ("xmux_strobe", 1)])
    assert len(lines) == 16
    assert ".ic v(xdut.xmux_strobe.hold1)=0" in lines and ".ic v(xdut.xmux_strobe.hold2)={vdd}" in lines
    assert ".ic v(xdut.xmux_clock.hold7)=0" in lines and ".ic v(xdut.xmux_clock.hold1)={vdd}" in lines
    with pytest.raises(deck.SimulationError, match="hold0 to hold7"):
        switch.select_states(netlist.replace("hold3", "keep3"), [("xmux_strobe", 1)])
    with pytest.raises(deck.SimulationError, match="no .subckt smux"):
        switch.select_states("* nothing\n", [("xmux_strobe", 1)])


def test_output_latches_start_open_or_closed():
    netlist = TOP.read_text() + "\n" + (ROOT / "build" / "netlist" / "obuf.spice").read_text()
    closed = switch.output_states(netlist, False)
    opened = switch.output_states(netlist, True)
    assert len(closed) == len(opened) == 11 * 3
    assert ".ic v(xdut.xobuf8.xlow.qint)=0 v(xdut.xobuf8.xlow.qint_b)={vdd}" in closed
    assert ".ic v(xdut.xobuf8.xlow.qint)={vdd} v(xdut.xobuf8.xlow.qint_b)=0" in opened
    # the dummy on t0 has en tied high
    assert ".ic v(xdut.xdummy_obuf.xcatch.qint)={vdd} v(xdut.xdummy_obuf.xcatch.qint_b)=0" in closed
    with pytest.raises(deck.SimulationError, match="xlow"):
        switch.output_states(netlist.replace("xlow ", "xpass "), True)


def test_latches_are_read_before_the_next_code_move():
    plan = switch.exchange_plans(TT)[0]
    reads = switch.reads(plan)
    assert len(reads) == len(plan.moves)
    times = [switch.move_time(each.edge, each.instant) for each in plan.moves]
    for (at, code), after, each in zip(reads, times[1:] + [switch.move_time(plan.stop_edge, 0)], plan.moves):
        assert at == pytest.approx(after - switch.READ_BEFORE_PS * PS) and code == each.code


# Measurements

def ramp_wave(time, start, width, low, high):
    return low + (high - low) * np.clip((time - start) / width, 0.0, 1.0)


GRID = np.arange(0, 4001) * 1 * PS


@pytest.mark.parametrize("low, high", [(0.0, VDD), (VDD, 0.0)])
def test_settled_at_either_edge(low, high):
    wave = ramp_wave(GRID, 1 * NS, 100 * PS, low, high)
    # 0.1 vdd of band is reached 90 ps into a 100 ps ramp
    assert switch.settled_at(GRID, wave, high, 0.1 * VDD, 0.5 * NS, 3 * NS) == pytest.approx(1.09 * NS, abs=0.01 * PS)


def test_settled_at_takes_the_last_excursion():
    wave = ramp_wave(GRID, 1 * NS, 100 * PS, 0.0, VDD)
    wave[(GRID > 1.5 * NS) & (GRID < 1.6 * NS)] = 0.5 * VDD
    assert switch.settled_at(GRID, wave, VDD, 0.1 * VDD, 0.5 * NS, 3 * NS) == pytest.approx(1.6 * NS, abs=1 * PS)


def test_settled_at_fails_without_a_move_or_a_settling():
    wave = ramp_wave(GRID, 1 * NS, 100 * PS, 0.0, VDD)
    with pytest.raises(measure.MeasurementError, match="stays within"):
        switch.settled_at(GRID, wave, VDD, 0.1 * VDD, 2 * NS, 3 * NS)
    with pytest.raises(measure.MeasurementError, match="has not settled"):
        switch.settled_at(GRID, wave, VDD, 0.1 * VDD, 0.5 * NS, 1.05 * NS)


@pytest.mark.parametrize("low, high", [(0.0, VDD), (VDD, 0.0)])
def test_left_at_either_edge(low, high):
    wave = ramp_wave(GRID, 2 * NS, 100 * PS, low, high)
    assert switch.left_at(GRID, wave, low, 0.1 * VDD, 1 * NS, 3 * NS) == pytest.approx(2.01 * NS, abs=0.01 * PS)


def test_left_at_fails_when_already_away_or_never_leaving():
    wave = ramp_wave(GRID, 2 * NS, 100 * PS, 0.0, VDD)
    with pytest.raises(measure.MeasurementError, match="already away"):
        switch.left_at(GRID, wave, 0.0, 0.1 * VDD, 2.5 * NS, 3 * NS)
    with pytest.raises(measure.MeasurementError, match="stays within"):
        switch.left_at(GRID, wave, 0.0, 0.1 * VDD, 0.1 * NS, 1.9 * NS)


def window_plan():
    """From (1, 0, 21) to (1, 1, 0) and back, one update apart: c0 and fine bits 0, 2 and 4 move."""
    start, exchanged = Code(1, 0, 21), Code(1, 1, 0)
    moves = [switch.Move(3, 0.0, exchanged, 1, "exchange"), switch.Move(7, 0.0, start, 1, "back")]
    return switch.Plan("test", start, 1, moves, 11.0, "exchange")


def window_columns(plan, slow_line, opened_after, high_for):
    """Code lines with 50 ps edges, one of them with 100 ps edges, and an ld pulse after each move."""
    time = np.arange(0, int(round(switch.move_time(plan.stop_edge, 0) / PS)) + 1) * PS
    columns = {f"v(xdut.{net}_line)": np.zeros_like(time) for net in switch.CODE_LINES}
    levels = switch.levels(plan.code, plan.select)
    for net in switch.CODE_LINES:
        wave = np.full_like(time, VDD if levels[net] else 0.0)
        before = levels[net]
        for each in plan.moves:
            after = switch.levels(each.code, each.select)[net]
            if after != before:
                at = switch.move_time(each.edge, each.instant)
                width = 100 * PS if net == slow_line else 50 * PS
                wave = np.where(time >= at, ramp_wave(time, at, width, VDD if before else 0.0, VDD if after else 0.0),
                                wave)
            before = after
        columns[f"v(xdut.{net}_line)"] = wave
    ld = np.zeros_like(time)
    for each in plan.moves:
        at = switch.move_time(each.edge, each.instant) + opened_after
        ld += ramp_wave(time, at - 15 * PS, 30 * PS, 0.0, VDD) - ramp_wave(time, at + high_for - 15 * PS, 30 * PS,
                                                                            0.0, VDD)
    columns["v(xdut.ld_line)"] = ld
    return time, columns


@pytest.mark.parametrize("slow_line", ["c0", "f4"])
def test_load_window_margins(slow_line):
    plan = window_plan()
    opened_after, high_for = 600 * PS, 2 * PERIOD
    time, columns = window_columns(plan, slow_line, opened_after, high_for)
    windows = switch.load_windows(time, columns, VDD, plan)
    first, second = [switch.move_time(each.edge, each.instant) for each in plan.moves]
    # the slowest line sets the settling, 90 ps into its 100 ps edge, whichever it is
    assert windows[0].settled == pytest.approx(first + 90 * PS, abs=0.1 * PS)
    assert windows[0].opened == pytest.approx(first + opened_after, abs=0.1 * PS)
    assert windows[0].closed - windows[0].opened == pytest.approx(high_for, abs=0.1 * PS)
    # the first line to leave sets the next move, 5 ps into a 50 ps edge
    assert windows[0].next_move == pytest.approx(second + 5 * PS, abs=0.1 * PS)
    assert windows[1].next_move is None


def test_load_window_must_open_once_for_each_move():
    plan = window_plan()
    time, columns = window_columns(plan, "c0", 600 * PS, 2 * PERIOD)
    extra = columns["v(xdut.ld_line)"].copy()
    late = (time > switch.move_time(plan.stop_edge, 0) - 0.5 * NS) & (time < switch.move_time(plan.stop_edge, 0) - 0.3 * NS)
    extra[late] = VDD
    with pytest.raises(measure.MeasurementError, match="ld rose 3"):
        switch.load_windows(time, columns | {"v(xdut.ld_line)": extra}, VDD, plan)
    before = window_plan()._replace(moves=[each._replace(edge=each.edge + 1) for each in plan.moves])
    with pytest.raises(measure.MeasurementError, match="does not open after"):
        switch.load_windows(time, columns, VDD, before)


def test_state_delays_take_the_transits_between_windows():
    entering = np.arange(12) * PERIOD
    delays = np.full(12, 1880 * PS)
    delays[5:] = 1900 * PS
    delays[4] = 1820 * PS  # the transit in flight when ld opens
    leaving = entering + delays
    window = switch.Window(settled=0.0, opened=4.5 * PERIOD, closed=6.5 * PERIOD, next_move=None)
    states = switch.state_delays(entering, leaving, [window], 20 * PERIOD)
    # the start state from the third edge, up to ld opening; the moved state once it has closed
    assert states[0] == pytest.approx(1880 * PS)
    assert states[1] == pytest.approx(1900 * PS)
    closed_late = window._replace(closed=11.5 * PERIOD)
    assert switch.state_delays(entering, leaving, [closed_late], 12 * PERIOD)[1] is None


def read_values(plan, wrong=None):
    """The latch reads that a deck's log would give, with one latch flipped at `wrong` (read,
    stage, latch)."""
    values = {}
    for number, (_, code) in enumerate(switch.reads(plan), 1):
        wanted = switch.levels(code, plan.select)
        bits = {f"xlatch{unit}": wanted[f"r{unit}"] for unit in range(7)}
        bits |= {f"xlatch_c{unit}": wanted[f"c{unit}"] for unit in range(4)}
        bits |= {f"xlatch_f{bit}": wanted[f"f{bit}"] for bit in range(5)}
        for stage in range(1, 9):
            for latch, bit in bits.items():
                if (number, stage, latch) == wrong:
                    bit = not bit
                values[switch.read_name(number, stage, latch)] = 0.0 if bit else VDD
    return values


def test_every_stage_must_hold_each_code():
    plan = window_plan()
    assert switch.check_landed(read_values(plan), plan, VDD) == 2
    with pytest.raises(measure.MeasurementError, match=r"\(1, 1, 0\) did not land, stage 6 holds \['c0'\]"):
        switch.check_landed(read_values(plan, (1, 6, "xlatch_c0")), plan, VDD)
    with pytest.raises(measure.MeasurementError, match=r"\(1, 0, 21\) did not land, stage 8 holds \['f4'\]"):
        switch.check_landed(read_values(plan, (2, 8, "xlatch_f4")), plan, VDD)
    missing = read_values(plan)
    del missing[switch.read_name(2, 3, "xlatch5")]
    with pytest.raises(KeyError):
        switch.check_landed(missing, plan, VDD)


def test_latch_reads_from_a_log():
    plan = window_plan()._replace(moves=window_plan().moves[:1], stop_edge=7.0)
    values = deck.values((CASES / "reads.log").read_text())
    assert switch.check_landed(values, plan, VDD) == 1
    garbled = deck.values((CASES / "reads_stage4_c0.log").read_text())
    with pytest.raises(measure.MeasurementError, match=r"stage 4 holds \['c0'\]"):
        switch.check_landed(garbled, plan, VDD)


def phase_columns(select_after, change_at, strobe_delay=300 * PS, stop=12 * PERIOD):
    """Eight phases T/8 apart, and a strobe that follows p2 and, from two periods after a select
    change, the phase `select_after`."""
    time = np.arange(0, int(round(stop / PS)) + 1) * PS
    columns = {}
    for index, name in enumerate(loop.PHASES):
        rises = np.arange(1, 12) * PERIOD + index * PERIOD / 8
        columns[f"v({name})"] = sum(ramp_wave(time, rise - 15 * PS, 30 * PS, 0.0, VDD)
                                    - ramp_wave(time, rise + PERIOD / 2 - 15 * PS, 30 * PS, 0.0, VDD)
                                    for rise in rises)
    rises = []
    for cycle in range(1, 12):
        select = 1 if cycle * PERIOD < change_at + PERIOD else select_after
        rises.append(cycle * PERIOD + select * PERIOD / 8 + strobe_delay)
    columns["v(strobe)"] = sum(ramp_wave(time, rise - 15 * PS, 30 * PS, 0.0, VDD)
                               - ramp_wave(time, rise + PERIOD / 2 - 15 * PS, 30 * PS, 0.0, VDD) for rise in rises)
    return time, columns


def select_plan(at):
    """A change from p2 to p6 at `at`, in periods from the phases' first cycle."""
    instant = at - switch.FIRST_EDGE_NS * NS / PERIOD - 4
    return switch.Plan("select", Code(0, 1, 12), 1, [switch.Move(4, instant, Code(0, 1, 12), 5, "to p6")], 11.0,
                       "glitch")


def test_select_change_while_p2_is_high():
    # p2 is high from 0.125 to 0.625 of each period
    plan = select_plan(4.3)
    time, columns = phase_columns(5, 4.3 * PERIOD)
    switch.select_checks(time, columns, VDD, plan)
    time, stuck = phase_columns(1, 4.3 * PERIOD)
    with pytest.raises(measure.MeasurementError, match="follows its phase"):
        switch.select_checks(time, stuck, VDD, plan)
    with pytest.raises(measure.MeasurementError, match="while ph2 was low"):
        switch.select_checks(time, columns, VDD, select_plan(4.8))


def test_narrowest_pulse_over_every_deck():
    glitch, exchange = switch.glitch_plan(TT), switch.exchange_plans(TT)[0]
    narrow = {name: measure.Pulse(900 * PS, True, 10 * NS) for name in switch.OUTPUTS}
    for first, second in ((700, 800), (800, 700)):
        found = {"glitch": {"narrowest": narrow | {"ph7": measure.Pulse(first * PS, True, 12 * NS)}},
                 "exchange1": {"narrowest": narrow | {"clock": measure.Pulse(second * PS, False, 9 * NS)}}}
        plan, name, pulse = switch.narrowest(found, [glitch, exchange])
        assert pulse.width == 700 * PS
        assert (plan.name, name) == (("glitch", "ph7") if first < second else ("exchange1", "clock"))


def test_move_before_an_instant():
    plan = window_plan()
    first, second = [switch.move_time(each.edge, each.instant) for each in plan.moves]
    assert switch.move_before(plan, first - 1 * PS) is None
    assert switch.move_before(plan, first + 1 * PS) == 0
    assert switch.move_before(plan, second + 1 * PS) == 1


@pytest.mark.parametrize("errors, worst", [((3, -12), -12), ((-12, 3), -12), ((12, -3), 12)])
def test_tables_checked_against_every_deck(errors, worst):
    plans = [switch.glitch_plan(TT), switch.exchange_plans(TT)[0]]
    found = {plan.name: {"lock_error": error * PS} for plan, error in zip(plans, errors)}
    assert switch.check_tables(found, plans, TT) == pytest.approx(worst * PS)
    stale = {plan.name: {"lock_error": 40 * PS} for plan in plans}
    with pytest.raises(measure.MeasurementError, match="lock code has moved"):
        switch.check_tables(stale, plans, TT)
    # a ramp deck starts far from lock and gives no lock error
    ramps = switch.ramp_plans(TT)
    assert switch.check_tables(found, plans + ramps, TT) == pytest.approx(worst * PS)


# Stopped moves and closed outputs

def square(time, edges, width):
    """High for `width` from each edge, with 30 ps edges."""
    wave = np.zeros_like(time)
    for at in edges:
        wave += ramp_wave(time, at, 30 * PS, 0.0, VDD) - ramp_wave(time, at + width, 30 * PS, 0.0, VDD)
    return wave


def stopped_columns(plan, held_edges=1, stray=None, leak=None):
    """t0 running until the stop, drained, `held_edges` edges while hold is high, running again
    after the restart; ld open from the stop to a period after the restart; the outputs low until
    two periods after they open."""
    times = [switch.move_time(each.edge, each.instant) for each in plan.moves]
    stop, codes, hold, restart, opened = times
    time = np.arange(0, int(round(switch.move_time(plan.stop_edge, 0) / PS)) + 1) * PS
    running = [switch.FIRST_EDGE_NS * NS + index * PERIOD for index in range(60)]
    entries = [edge for edge in running if edge < stop or edge > restart + PERIOD]
    entries += [hold + 0.5 * PERIOD + index * PERIOD / 4 for index in range(held_edges)]
    entries += [stray] if stray else []
    columns = {"v(pad)": square(time, running, PERIOD / 2),
               "v(xdut.t0)": square(time, sorted(entries), PERIOD / 8)}
    levels = switch.levels(plan.code, plan.select)
    after = switch.levels(plan.moves[1].code, 0)
    for net in switch.CODE_LINES:
        columns[f"v(xdut.{net}_line)"] = ramp_wave(time, codes, 50 * PS, VDD if levels[net] else 0.0,
                                                   VDD if after[net] else 0.0)
    columns["v(xdut.ld_line)"] = square(time, [stop + 300 * PS], restart + PERIOD - stop)
    pulses = [edge for edge in running if edge > opened + 2 * PERIOD] + ([leak] if leak else [])
    for name in switch.OUTPUTS:
        columns[f"v({name})"] = square(time, sorted(pulses), PERIOD / 2)
    return time, columns


def test_stopped_move_drains_and_holds_one_edge():
    plan = switch.ramp_plan("ramp_range", SLOW, Code(1, 0, 0))
    time, columns = stopped_columns(plan)
    assert switch.stopped_line(time, columns, VDD, plan) == 1
    windows = switch.load_windows(time, columns, VDD, plan)
    codes, hold = switch.move_time(11, switch.RAMP_INSTANT), switch.move_time(15, switch.RAMP_INSTANT)
    assert len(windows) == 1
    assert windows[0].entered == pytest.approx(hold + 0.5 * PERIOD + 15 * PS, abs=1 * PS)
    assert windows[0].settled == pytest.approx(codes + 45 * PS, abs=1 * PS)
    switch.closed_outputs(time, columns, VDD, plan)


@pytest.mark.parametrize("held_edges, stray, match", [(2, None, "2 edges enter"), (0, None, "0 edges enter"),
                                                      (1, 20 * NS, "enters the stopped line")])
def test_stopped_move_with_a_stray_or_missing_edge_fails(held_edges, stray, match):
    plan = switch.ramp_plan("ramp_range", SLOW, Code(1, 0, 0))
    time, columns = stopped_columns(plan, held_edges, stray)
    with pytest.raises(measure.MeasurementError, match=match):
        switch.stopped_line(time, columns, VDD, plan)
        switch.load_windows(time, columns, VDD, plan)


def test_an_output_that_leaks_while_closed_fails():
    plan = switch.ramp_plan("ramp_range", SLOW, Code(1, 0, 0))
    time, columns = stopped_columns(plan, leak=20 * NS)
    with pytest.raises(measure.MeasurementError, match="while out_en is low"):
        switch.closed_outputs(time, columns, VDD, plan)
    time, columns = stopped_columns(plan)
    for name in switch.OUTPUTS:
        columns[f"v({name})"] = np.zeros_like(time)
    with pytest.raises(measure.MeasurementError, match="no rise crossing"):
        switch.closed_outputs(time, columns, VDD, plan)
