"""Logic bench: build walphase_ctrl in Icarus, run the closed-loop cases and print the figures."""

import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT))

from walphase import cosim  # noqa: E402

CORNERS = ROOT / "tests" / "cases" / "logic" / "corners.json"

# The transistor loop's wrapper, started each way the loop decks start it
WRAPPER_TOP = "cosim_wrapper_top"
WRAPPER_STARTS = {
    "reset": [],
    "preset": ["+preset", "+range=1", "+coarse=0", "+fine=20"],
    "locked": ["+locked", "+range=1", "+coarse=0", "+fine=26"],
    "recount": ["+locked", "+recount", "+range=1", "+coarse=0", "+fine=26"],
}


class BenchError(RuntimeError):
    pass


def simulate(module, folder, build, top=cosim.TOP, plusargs=()):
    """One simulator on one test module; returns the summary that the module wrote."""
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.json"
    if results.exists():
        results.unlink()
    try:
        cosim.runner().test(test_module=module, hdl_toplevel=top, hdl_toplevel_lang="verilog", build_dir=build,
                            test_dir=folder, plusargs=list(plusargs),
                            extra_env={"LOGIC_CORNERS": str(CORNERS), "LOGIC_RESULTS": str(results),
                                       "COCOTB_LOG_LEVEL": "WARNING"},
                            log_file=folder / "sim.log", results_xml=str(folder / "results.xml"))
    except SystemExit as error:
        raise BenchError(f"{module} stopped: {error}") from None
    if not results.is_file():
        raise BenchError(f"{module} left no results, the simulation stopped early (see {folder / 'sim.log'})")
    return json.loads(results.read_text())


def wrapper(folder):
    """Build the wrapper of the transistor runs and run its four starts one after another."""
    build = folder / "build"
    sources = [ROOT / "benches" / "ctrl_cosim.sv", HERE / f"{WRAPPER_TOP}.sv", *cosim.controller_sources()]
    try:
        cosim.runner().build(sources=sources, hdl_toplevel=WRAPPER_TOP, build_args=["-g2012"], build_dir=build,
                             timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
    except (SystemExit, Exception) as error:
        raise BenchError(f"Icarus could not build {WRAPPER_TOP} (see {folder / 'build.log'}): {error}") from None
    return [simulate("wrapper_cases", folder / start, build, WRAPPER_TOP, plusargs)
            for start, plusargs in WRAPPER_STARTS.items()]


def main():
    folder = ROOT / "build" / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    cosim.importable(HERE)
    try:
        cosim.build(folder / "build")
        # Three simulators at most: the two case modules side by side, and the wrapper's runs in turn
        with ThreadPoolExecutor(3) as pool:
            jobs = [pool.submit(simulate, "logic_cases", folder, folder / "build"),
                    pool.submit(simulate, "controller_cases", folder / "controller", folder / "build"),
                    pool.submit(wrapper, folder / "wrapper")]
            parts = [jobs[0].result(), jobs[1].result(), *jobs[2].result()]
    except (cosim.CosimError, BenchError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    cases = [case for part in parts for case in part["results"]]
    for case in cases:
        verdict = "PASS" if case["ok"] else "MISS" if case["listed"] else "FAIL"
        print(f"{verdict} {case['name']}: {case['reason']}")
    print(f"failures = {sum(1 for case in cases if not case['ok'] and not case['listed'])}")
    print(f"listed_misses = {sum(1 for case in cases if case['listed'])}")
    print(f"cases = {len(cases)}")
    print(f"calibration_fail_cases = {sum(part['calibration_fail_cases'] for part in parts)}")
    print(f"unknown_outputs = {sum(part['unknown_outputs'] for part in parts)}")
    print(f"reset_output_bits = {max(part['reset_output_bits'] for part in parts)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
