"""Edge displacement of the line while an exchange lands mid-flight (post script of bench exchange)."""

import os
import sys
from pathlib import Path

import numpy as np

from . import deck, measure

PERIOD = 1.876e-9
FIRST = 1e-9 + 6.1 * PERIOD
SWITCHES = [FIRST + offset * PERIOD for offset in (0.0, 3.25, 6.5, 9.75)]


def figures(path, vdd):
    time, columns = measure.read_waveforms(path, ["v(p0)", "v(p8)"])
    entering, leaving = measure.line_edges(time, columns["v(p0)"], columns["v(p8)"], vdd / 2)
    delays = measure.line_delays(entering, leaving)
    entering = entering[:len(delays)]

    # Edges that enter a period after a switch and leave before the next are steady
    bounds = [0.0] + SWITCHES + [np.inf]
    steady = {0: [], 1: []}
    for segment in range(len(bounds) - 1):
        inside = (entering > bounds[segment] + PERIOD) & (entering + delays < bounds[segment + 1])
        steady[segment % 2].extend(delays[inside])
    if min(len(values) for values in steady.values()) < 2:
        raise measure.MeasurementError("too few steady edges on one side of the exchange")
    before, after = np.mean(steady[0]), np.mean(steady[1])

    moving = np.zeros(len(delays), dtype=bool)
    for switch in SWITCHES:
        moving |= (entering < switch) & (entering + delays > switch - PERIOD)
    if not moving.any():
        raise measure.MeasurementError("no edge was in the line at a switch")
    displacement = np.minimum(np.abs(delays - before), np.abs(delays - after))
    return {"exchange_step_ps": (after - before) * 1e12,
            "exchange_displacement_ps": displacement[moving].max() * 1e12,
            "exchange_edges": float(moving.sum())}


def main():
    return deck.emit("exchange", lambda: figures(Path(os.environ["SIGNOFF_DIR"]) / "exchange.txt",
                                                 float(os.environ["SIGNOFF_VDD"])))


if __name__ == "__main__":
    sys.exit(main())
