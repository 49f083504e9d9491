"""The switch bench's moves and lists, against the controller's own arithmetic."""

import types

import pytest

from walphase import deck, switch
from walphase.loop import Code

# Stage figures of the stage bench at tt and slow, as far as the runs use them
TT = {"t0_rise_ps": 138.16, "range_unit_ps": 76.519, "coarse_step_ps": 19.62, "fine_step_ps": 0.77374,
      "coarse_step_max_ps": 19.819, "fine_step_first_ps": 0.785}
SLOW = {"t0_rise_ps": 193.42, "range_unit_ps": 104.86, "coarse_step_ps": 25.887, "fine_step_ps": 1.0339,
        "coarse_step_max_ps": 26.289, "fine_step_first_ps": 1.022}


def test_controller_settings_after_reset():
    assert (switch.K, switch.CLIMB_STEP, switch.RAMP_STEP) == (21, 10, 16)


@pytest.mark.parametrize("code, up, size, moved", [
    ((1, 2, 10), True, 1, (1, 2, 11)),
    ((1, 2, 31), True, 1, (1, 3, 11)),        # exchange at the top of fine
    ((1, 3, 0), False, 1, (1, 2, 20)),       # and at the bottom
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


@pytest.mark.parametrize("code, target, stepped", [
    ((1, 2, 10), (0, 0, 0), (1, 1, 10)),     # one coarse step, fine kept
    ((1, 0, 10), (0, 0, 0), (0, 3, 10)),     # across the range boundary
    ((0, 1, 0), (1, 2, 5), (1, 2, 5)),       # up at once
    ((1, 2, 30), (1, 2, 0), (1, 2, 14)),     # ramp_step fine steps
    ((1, 2, 10), (1, 2, 0), (1, 2, 0)),      # fine step past the target stops there
    ((1, 1, 15), (0, 4, 23), (0, 4, 23)),    # less than a coarse step away: at once
])
def test_ramp_as_the_controller_makes_it(code, target, stepped):
    assert switch.ramp(Code(*code), Code(*target)) == stepped


def test_exchange_run_swaps_k_fine_steps_for_a_coarse_step():
    run = switch.exchange_run(TT, Code(0, 4, 23))
    start, exchanged, back = run.codes
    assert start == (1, 0, 26) and back == start
    assert exchanged == (start[0], start[1] + 1, start[2] - switch.K)
    assert [event.edge for event in run.events] == [run.update_edge(1), run.update_edge(2)]
    assert run.selects == [(0, switch.SELECT_START)]


def test_glitch_run_at_tt_steps_the_range():
    run = switch.glitch_run(TT, Code(0, 4, 23))
    assert run.codes == [(0, 4, 23), (1, 1, 13), (0, 4, 23), (0, 3, 23)]
    assert [select for _, select in run.selects] == [1, 2, 1, 5]
    # every select change comes between two updates, and nothing happens after the stop
    updates = [run.update_edge(update) for update in range(1, len(run.codes))]
    assert all(edge not in updates for edge, _ in run.selects[1:])
    assert max(event.edge for event in run.events) < run.stop_edge


def test_glitch_run_keeps_to_the_lock_code_far_from_a_range_carry():
    # at slow, 533 MHz locks at coarse 1 of range 0, three coarse steps below any range carry
    run = switch.glitch_run(SLOW, Code(0, 1, 15))
    assert run.codes == [(0, 1, 15), (0, 1, 25), (0, 1, 15), (0, 0, 15)]


def test_lists_for_the_player(tmp_path):
    corner = types.SimpleNamespace(folder=tmp_path)
    run = switch.glitch_run(TT, Code(0, 4, 23))
    switch.write_lists(corner, run)
    number = switch.RUN_NUMBERS["glitch"]
    assert (tmp_path / f"codes{number}.hex").read_text().split() == ["097", "12d", "097", "077"]
    # p2 edge n + 1 belongs to reference edge n
    assert (tmp_path / f"selects{number}.hex").read_text().split() == ["001", "032", "071", "0b5"]


def test_no_code_fits_fails():
    with pytest.raises(deck.SimulationError):
        switch.nearest(TT, [], 100.0)
