"""Controller RTL through make: the transistor loop's Icarus build and synthesis."""

import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def run_make(target, tools):
    missing = [tool for tool in ("make", *tools) if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"not installed: {', '.join(missing)}")
    result = subprocess.run(
        ["make", "--no-print-directory", target],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=1800,
    )
    return result, result.stdout + result.stderr


def test_controller_synthesis():
    result, output = run_make("synth", ("yosys",))
    assert result.returncode == 0, output[-3000:]
    cells = re.search(r"^\s+(\d+)\s+cells$", output, re.MULTILINE)
    assert cells, f"no cell count in the synthesis report:\n{output[-3000:]}"
    assert int(cells.group(1)) > 0


def test_cosim_wrapper_builds():
    """The wrapper that the transistor loop decks run through d_cosim builds alone in Icarus."""
    build = ROOT / "build" / "rtl" / "ctrl_cosim.vvp"
    build.unlink(missing_ok=True)
    result, output = run_make("rtl", ("iverilog",))
    assert result.returncode == 0, output[-3000:]
    assert build.is_file(), output[-3000:]
    assert not re.search(r"warning|error", output, re.IGNORECASE), output[-3000:]


def test_detector_inputs_registered():
    """early, late and win each drive one flop's D pin and nothing else (design review V3)."""
    result, output = run_make("synth", ("yosys",))
    assert result.returncode == 0, output[-3000:]
    modules = json.loads((ROOT / "build" / "rtl" / "walphase_ctrl.json").read_text())["modules"]
    top = modules["walphase_ctrl"]

    def direction(cell_type, pin):
        return modules[cell_type]["ports"][pin]["direction"]

    for port in ("early", "late", "win"):
        bits = top["ports"][port]["bits"]
        assert len(bits) == 1
        sinks = [
            (cell["type"], pin)
            for cell in top["cells"].values()
            for pin, connected in cell["connections"].items()
            if direction(cell["type"], pin) == "input" and bits[0] in connected
        ]
        assert len(sinks) == 1, (port, sinks)
        cell_type, pin = sinks[0]
        assert cell_type.startswith("sg13g2_df") and pin == "D", (port, sinks)
