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


class ListedMiss(AssertionError):
    """A case that fails and stays in, listed in signoff/pending."""


BOUNDARY_FIGURES = (
    "boundary_cases",
    "boundary_no_lock",
    "boundary_rejected",
    "boundary_slow_relocks",
    "boundary_worst_relock_cycles",
)


@pytest.mark.xfail(
    raises=ListedMiss,
    strict=False,
    reason="listed miss relock_boundaries in signoff/pending: the kept-code check rejects "
    "correct codes near a count boundary (design review S5), and a 10 C drift can need "
    "more than 64 reference cycles even from accepted codes",
)
def test_relock_at_count_boundaries():
    result, output = run_make("rtl-boundary", ("iverilog", "vvp"))
    assert result.returncode == 0, output[-3000:]
    figures = {}
    for name in BOUNDARY_FIGURES:
        found = re.search(rf"^{name} = (\d+)$", output, re.MULTILINE)
        if not found:
            pytest.fail(f"no line '{name} = number', so the bench did not finish:\n{output[-3000:]}")
        figures[name] = int(found.group(1))
    if figures["boundary_cases"] < 3 * 2 * 268 or figures["boundary_no_lock"]:
        pytest.fail(f"the bench did not run every case from a lock: {figures}")
    if figures["boundary_rejected"] or figures["boundary_slow_relocks"]:
        first = re.search(r"^first_slow_relock: (.*)$", output, re.MULTILINE)
        raise ListedMiss(f"{figures}; first: {first.group(1) if first else 'not printed'}")
