"""Lock transient of the whole loop run, drawn from the waveforms it leaves in its folder."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import loop, measure  # noqa: E402


def lock_transient(folder, corner, vdd, frequency, output):
    time, columns = measure.read_waveforms(Path(folder) / "full.txt", loop.WATCHED)
    entering, leaving = measure.line_edges(time, columns["v(xdut.p0)"], columns["v(xdut.p8)"], vdd / 2)
    errors = measure.phase_errors(entering, leaving, 1 / frequency) * 1e12
    cycles = range(len(errors))
    fine = [sum(int(bit) << index for index, bit in enumerate(bits)) for bits in zip(
        *(measure.logic_samples(time, columns["v(uclk)"], columns[f"v(fine_bin{index})"], vdd) for index in range(5)))]
    lock = measure.logic_samples(time, columns["v(uclk)"], columns["v(lock)"], vdd)
    updates = measure.crossings(time, columns["v(uclk)"], vdd / 2, "rise")

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True, dpi=100)
    upper.plot(cycles, errors, ".-", linewidth=0.8, markersize=3)
    upper.axhspan(-17, 17, color="0.9", label="detector window")
    upper.set_ylim(-60, 30)
    upper.set_ylabel("p8 less one period (ps)")
    upper.legend(loc="lower right", fontsize=8)
    upper.set_title(f"walphase closed loop on transistors, {corner}, {frequency / 1e6:.0f} MHz (schematic)",
                    fontsize=9)
    period = 1 / frequency
    positions = [(update - entering[0]) / period for update in updates[:len(fine)]]
    lower.step(positions, fine, where="post", label="fine code")
    lower.step(positions, [24 + 4 * bit for bit in lock[:len(fine)]], where="post", label="lock (24 low, 28 high)")
    lower.set_ylabel("code")
    lower.set_xlabel("reference cycle")
    lower.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        print("usage: python3 -m walphase.plots LOOP_FOLDER CORNER VDD OUTPUT.png", file=sys.stderr)
        sys.exit(2)
    lock_transient(sys.argv[1], sys.argv[2], float(sys.argv[3]), 533e6, sys.argv[4])
