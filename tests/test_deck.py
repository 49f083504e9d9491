"""The block decks that the model and loop benches share at a corner: run once, copied for the other."""

import threading
import time

import pytest

from walphase import deck


class FakeCorner:
    def __init__(self, spec, bench):
        self.name = "tt"
        self.vdd = 1.2
        self.folder = spec / bench / "tt"
        self.folder.mkdir(parents=True)
        self.header = self.folder / "header.spice"
        self.header.write_text("* tt\n.temp 27\n")
        self.netlist = self.folder / "cells.spice"
        self.netlist.write_text(f"* The cells of bench {bench}\n.subckt a x\n.ends\n")


def test_a_deck_asked_for_by_two_benches_runs_once(tmp_path, monkeypatch):
    runs = []

    def fake_run(corner, name, text, niceness=0):
        runs.append(corner.folder)
        time.sleep(0.2)
        return "t0_ps = 136.3\n"

    monkeypatch.setattr(deck, "run", fake_run)
    model, loop = FakeCorner(tmp_path, "model"), FakeCorner(tmp_path, "loop")
    outputs = {}

    def ask(corner):
        text = deck.compose(corner, "stage bench", "R1 a 0 1k")
        outputs[corner.folder] = deck.run_shared(corner, "stage", text)

    threads = [threading.Thread(target=ask, args=(corner,)) for corner in (model, loop)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(runs) == 1
    assert all(deck.values(output) == {"t0_ps": 136.3} for output in outputs.values())
    other = loop if runs[0] == model.folder else model
    copied = (other.folder / "stage.log").read_text()
    assert copied.startswith(f"* a copy of {runs[0] / 'stage.log'}")


def test_another_deck_or_corner_is_not_shared(tmp_path, monkeypatch):
    runs = []
    monkeypatch.setattr(deck, "run", lambda corner, name, text, niceness=0: runs.append(name) or "x = 1\n")
    model, loop = FakeCorner(tmp_path, "model"), FakeCorner(tmp_path, "loop")
    loop.header.write_text("* slow\n.temp 125\n")
    deck.run_shared(model, "stage", deck.compose(model, "stage bench", "R1 a 0 1k"))
    deck.run_shared(loop, "stage", deck.compose(loop, "stage bench", "R1 a 0 1k"))
    deck.run_shared(loop, "stage", deck.compose(loop, "stage bench", "R1 a 0 2k"))
    assert runs == ["stage"] * 3


def test_a_failed_run_leaves_the_deck_to_the_next_bench(tmp_path, monkeypatch):
    calls = []

    def flaky(corner, name, text, niceness=0):
        calls.append(corner.folder)
        if len(calls) == 1:
            raise deck.SimulationError("timestep too small")
        return "x = 2\n"

    monkeypatch.setattr(deck, "run", flaky)
    model, loop = FakeCorner(tmp_path, "model"), FakeCorner(tmp_path, "loop")
    with pytest.raises(deck.SimulationError):
        deck.run_shared(model, "tdc", deck.compose(model, "tdc bench", "R1 a 0 1k"))
    assert deck.run_shared(loop, "tdc", deck.compose(loop, "tdc bench", "R1 a 0 1k")) == "x = 2\n"
    assert calls == [model.folder, loop.folder]
