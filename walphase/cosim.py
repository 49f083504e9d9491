"""Build the controller for Icarus and run model cases on it through cocotb, several simulators at once."""

import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "walphase_ctrl"
PROCESSES = 4


class CosimError(RuntimeError):
    pass


def controller_sources():
    """The controller RTL, every module of rtl/."""
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.stem == TOP for path in sources):
        raise CosimError(f"rtl/{TOP}.sv is missing")
    return sources


def importable(*folders):
    """The runner hands the simulator this process's sys.path as PYTHONPATH, whatever extra_env says."""
    for folder in reversed([str(ROOT), *map(str, folders)]):
        if folder not in sys.path:
            sys.path.insert(0, folder)


def runner():
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise CosimError(f"cocotb is not installed ({error}); pip install -r requirements.txt") from None
    return get_runner("icarus")


def build(folder):
    sources = controller_sources()
    folder = Path(folder)
    log = folder / "build.log"
    try:
        runner().build(sources=sources, hdl_toplevel=TOP, build_args=["-g2012"], build_dir=folder,
                       timescale=("1ns", "1ps"), always=True, log_file=log)
    except SystemExit as error:
        raise CosimError(f"Icarus could not build {TOP} (see {log}): {error}") from None
    except Exception as error:
        raise CosimError(f"Icarus could not build {TOP} (see {log}): {error}") from None


def run_chunk(build_folder, folder, parameters, cases, module):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    job, results = folder / "cases.json", folder / "results.json"
    job.write_text(json.dumps({"parameters": parameters.to_dict(), "cases": cases}))
    if results.exists():
        results.unlink()
    environment = {"WALPHASE_CASES": str(job), "WALPHASE_RESULTS": str(results), "COCOTB_LOG_LEVEL": "WARNING"}
    try:
        runner().test(test_module=module, hdl_toplevel=TOP, hdl_toplevel_lang="verilog", build_dir=build_folder,
                      test_dir=folder,
                      extra_env=environment, log_file=folder / "sim.log", results_xml=str(folder / "results.xml"))
    except SystemExit as error:
        raise CosimError(f"the simulation in {folder} stopped: {error}") from None
    if not results.is_file():
        raise CosimError(f"the simulation in {folder} left no results (see {folder / 'sim.log'})")
    found = json.loads(results.read_text())
    if len(found) != len(cases):
        raise CosimError(f"{len(found)} results for {len(cases)} cases in {folder}")
    return found


def run(folder, parameters, cases, processes=PROCESSES, module="walphase.scenarios"):
    """Every case, split over up to `processes` simulators; results in the order of the cases."""
    if not cases:
        raise CosimError("no cases to run")
    importable()
    folder = Path(folder)
    build_folder = folder / "build"
    build_folder.mkdir(parents=True, exist_ok=True)
    build(build_folder)
    count = min(processes, len(cases))
    # Deal the cases round robin, so that every simulator gets its share of the slow ones
    chunks = [cases[index::count] for index in range(count)]
    with ThreadPoolExecutor(count) as pool:
        jobs = [pool.submit(run_chunk, build_folder, folder / f"run{index}", parameters, chunk, module)
                for index, chunk in enumerate(chunks)]
        parts = [job.result() for job in jobs]
    results = [None] * len(cases)
    for index, part in enumerate(parts):
        results[index::count] = part
    return results
