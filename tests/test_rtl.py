"""Controller testbench and synthesis, run through make."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SUMMARY = re.compile(r"^cases = (\d+) failures = (\d+)$", re.MULTILINE)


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


def test_controller_bench():
    result, output = run_make("rtl-test", ("iverilog", "vvp"))
    failed = [line for line in output.splitlines() if line.startswith("FAIL")]
    assert not failed, "\n".join(failed)
    summary = SUMMARY.search(output)
    assert summary, f"no summary line, so the testbench did not finish:\n{output[-3000:]}"
    cases, failures = (int(value) for value in summary.groups())
    assert failures == 0
    assert cases >= 8
    assert result.returncode == 0, output[-3000:]


def test_controller_synthesis():
    result, output = run_make("synth", ("yosys",))
    assert result.returncode == 0, output[-3000:]
    cells = re.search(r"^\s+(\d+)\s+cells$", output, re.MULTILINE)
    assert cells, f"no cell count in the synthesis report:\n{output[-3000:]}"
    assert int(cells.group(1)) > 0
