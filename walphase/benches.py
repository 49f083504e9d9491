"""Command benches that signoff runs at each corner: model and loop."""

import math
import sys

from . import deck, loop
from . import model as phase_model

def stage_figures(corner):
    output = deck.run(corner, "stage", deck.compose(corner, "stage bench", deck.bench_body("stage")))
    found = deck.values(output)
    wanted = ["t0_ps", "t0_rise_ps", "range_unit_ps", "coarse_step_ps", "coarse_step_max_ps", "fine_step_ps",
              "fine_range_ps", "fine_cover_ratio", "stage_max_ps", "k_fine_per_coarse"]
    missing = [name for name in wanted if name not in found or not math.isfinite(found[name])]
    if missing:
        raise deck.SimulationError(f"the stage bench gave no {missing}")
    return found


def model(corner):
    return phase_model.bench(corner)


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in ("model", "loop", "loop-full"):
        print("usage: python3 -m walphase.benches model|loop|loop-full", file=sys.stderr)
        return 2
    if arguments[0] == "model":
        return deck.emit("model", lambda: model(deck.Corner()))
    if arguments[0] == "loop-full":
        return deck.emit("loop", lambda: loop.run_full(deck.Corner(), stage_figures(deck.Corner())))
    return deck.emit("loop", lambda: loop.run(deck.Corner()))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
