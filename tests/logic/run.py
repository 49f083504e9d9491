"""Logic bench: build walphase_ctrl in Icarus, run the closed-loop cases and print the figures."""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from walphase import cosim  # noqa: E402

CORNERS = ROOT / "tests" / "cases" / "logic" / "corners.json"


def main():
    folder = ROOT / "build" / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.json"
    if results.exists():
        results.unlink()
    cosim.importable(ROOT / "tests" / "logic")
    try:
        cosim.build(folder / "build")
        cosim.runner().test(test_module="logic_cases", hdl_toplevel=cosim.TOP, hdl_toplevel_lang="verilog",
                            build_dir=folder / "build", test_dir=folder,
                            extra_env={"LOGIC_CORNERS": str(CORNERS), "LOGIC_RESULTS": str(results),
                                       "COCOTB_LOG_LEVEL": "WARNING"},
                            log_file=folder / "sim.log", results_xml=str(folder / "results.xml"))
    except (cosim.CosimError, SystemExit) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    if not results.is_file():
        print(f"logic bench failed: no results, the simulation stopped early (see {folder / 'sim.log'})",
              file=sys.stderr)
        return 1

    summary = json.loads(results.read_text())
    cases = summary["results"]
    for case in cases:
        verdict = "PASS" if case["ok"] else "MISS" if case["listed"] else "FAIL"
        print(f"{verdict} {case['name']}: {case['reason']}")
    print(f"failures = {sum(1 for case in cases if not case['ok'] and not case['listed'])}")
    print(f"listed_misses = {sum(1 for case in cases if case['listed'])}")
    print(f"cases = {len(cases)}")
    print(f"calibration_fail_cases = {summary['calibration_fail_cases']}")
    print(f"unknown_outputs = {summary['unknown_outputs']}")
    print(f"reset_output_bits = {summary['reset_output_bits']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
