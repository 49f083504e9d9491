"""Phase-domain model of walphase: block figures at the corner, then the controller RTL closing the loop."""

import dataclasses
import os
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cosim, deck, fit as fitting, jitter
from .plant import COARSE_CODES, FINE_CODES, RANGES, STAGES, Parameters, PlantError, check_code

BAND_MHZ = (266.0, 533.0)
DRIFT_C = 10.0
HOLD_CYCLES = 16
LOCK_LIMIT = 200
RELOCK_LIMIT = 64
DECKS_AT_ONCE = 4
# The four decks that the model and loop benches share at a corner; the stage's drift runs are the
# model's own
SHARED_DECKS = ("pd", "tdc", "stage", "div4")

DRIFT_CONTROL = """
.control
let half = vsup / 2
compose weights values 1 2 4 8 16 32

* code 0 from the DC point, then fine 31, coarse 4 and range 7, one period each;
* range 7 gets 3 ns because two stages at that code do not fit in half a 533 MHz
* period at slow
compose rcodes values 0 0 0 7
compose ccodes values 0 0 4 0
compose fcodes values 0 31 0 0
compose periods values 1.875e-9 1.875e-9 1.875e-9 3e-9
let npoints = length(rcodes)

* clock with 30 ps edges, starting high
let fall_at = vector(npoints)
let rise_at = vector(npoints)
let clock = vector(8 * npoints + 2)
let clock[0] = 0
let clock[1] = vsup
let edge_at = 50p
let j = 0
while j lt npoints
  let half_low = periods[j] / 2 - 30p
  let fall_at[j] = edge_at
  let rise_at[j] = edge_at + 30p + half_low
  let clock[8 * j + 2] = fall_at[j]
  let clock[8 * j + 3] = vsup
  let clock[8 * j + 4] = fall_at[j] + 30p
  let clock[8 * j + 5] = 0
  let clock[8 * j + 6] = rise_at[j]
  let clock[8 * j + 7] = 0
  let clock[8 * j + 8] = rise_at[j] + 30p
  let clock[8 * j + 9] = vsup
  let edge_at = rise_at[j] + 30p + half_low
  let j = j + 1
end
alter vclk pwl = clock

* code lines change a quarter period before the rising edge that loads them
let line = 0
while line lt 16
  let wave = vector(4 * npoints - 2)
  let j = 0
  while j lt npoints
    if line lt 7
      let bit = rcodes[j] gt line
    else
      if line lt 11
        let bit = ccodes[j] gt (line - 7)
      else
        let k = line - 11
        let bit = floor(fcodes[j] / weights[k]) - 2 * floor(fcodes[j] / weights[k + 1])
      end
    end
    if j eq 0
      let wave[1] = bit * vsup
    else
      let change = rise_at[j - 1] - periods[j - 1] / 4
      let wave[4 * j - 2] = change
      let wave[4 * j - 1] = wave[4 * j - 3]
      let wave[4 * j] = change + 20p
      let wave[4 * j + 1] = bit * vsup
    end
    let j = j + 1
  end
  if line lt 7
    let k = line
    set source = vr$&k
  else
    if line lt 11
      let k = line - 7
      set source = vc$&k
    else
      let k = line - 11
      set source = vf$&k
    end
  end
  alter $source pwl = wave
  let line = line + 1
end

let tstop = rise_at[npoints - 1] + 2500p
tran 2p $&tstop 0 10p

* rising edge of each point, input to output
let rise = vector(npoints)
let failed = 0
let j = 0
while j lt npoints
  let from = rise_at[j] - 10p
  let in_rise = -1
  let out_rise = -1
  meas tran in_rise when v(s1)=$&half rise=1 td=$&from > /dev/null
  meas tran out_rise when v(s2)=$&half rise=1 td=$&in_rise > /dev/null
  if in_rise le 0 or out_rise le in_rise
    echo "drift run: no edge at point $&j"
    let failed = failed + 1
  else
    let rise[j] = (out_rise - in_rise) * 1e12
  end
  let j = j + 1
end
if failed eq 0
  let t0 = rise[0]
  let fine_span = rise[1] - rise[0]
  let coarse_span = rise[2] - rise[0]
  let range_span = rise[3] - rise[0]
  echo "drift_t0_ps = $&t0"
  echo "drift_range_span_ps = $&range_span"
  echo "drift_coarse_span_ps = $&coarse_span"
  echo "drift_fine_span_ps = $&fine_span"
end
.endc
"""


# Block benches at the corner

def drift_deck(corner, offset):
    """The stage bench's circuit at the corner's temperature plus offset, timing four codes."""
    body = deck.bench_body("stage")
    circuit = []
    for line in body.split("\n"):
        if line.strip().lower().startswith(".control"):
            break
        circuit.append(line)
    else:
        raise deck.SimulationError("the stage bench has no .control block to replace")
    text = "\n".join(circuit) + DRIFT_CONTROL + f".temp {corner.temp + offset:g}\n"
    return deck.compose(corner, f"stage at {corner.temp + offset:g} C", text)


def block_decks(corner, drift=True):
    decks = {name: deck.compose(corner, f"{name} bench", deck.bench_body(name))
             for name in ("pd", "tdc", "stage", "div4")}
    if drift:
        for name, offset in (("drift_cold", -DRIFT_C), ("drift_nominal", 0.0), ("drift_hot", DRIFT_C)):
            decks[name] = drift_deck(corner, offset)
    return decks


def run_block(corner, name, text, niceness=0):
    """One block deck; the decks that the loop bench runs too are run once for both."""
    if name in SHARED_DECKS:
        return deck.run_shared(corner, name, text, niceness)
    return deck.run(corner, name, text, niceness)


def submit_blocks(pool, corner, drift=True, niceness=0):
    """Every block deck on the pool; the log of each by deck name, as futures."""
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    return {name: pool.submit(run_block, corner, name, text, niceness)
            for name, text in block_decks(corner, drift).items()}


def parameters_from(corner_name, figures):
    """Model parameters from the block figures, each part from its own bench."""
    try:
        line = fitting.fit_line(fitting.stage_points(figures["stage"]))
        if any(name.startswith("drift") for name in figures):
            line = fitting.with_drift(line, fitting.parts(figures["drift_cold"]),
                                      fitting.parts(figures["drift_nominal"]), fitting.parts(figures["drift_hot"]),
                                      DRIFT_C)
        return Parameters(
            corner=corner_name, line=line, tdc=fitting.fit_tdc(figures["tdc"]),
            detector=fitting.fit_detector(figures["pd"]), divide_ratio=fitting.divide_ratio(figures["div4"]),
            uclk_delay_ps=fitting.figure(figures["div4"], "uclk_delay_ps"),
            tap_delay_ps=fitting.figure(figures["pd"], "pd_tap_delay_ps"), sources=figures)
    except KeyError as missing:
        raise fitting.FitError(f"no figures from the {missing} bench") from None


# Codes and periods

def line_ps(parameters, code, offset=0.0):
    return parameters.line.line_ps(code, offset)


def with_line_offset(parameters, line_offset_ps):
    """The parameters with the line's delay moved by line_offset_ps at every code, through t0."""
    t0_ps = parameters.line.t0_ps + line_offset_ps / STAGES
    if not t0_ps > 0:
        raise PlantError(f"a line offset of {line_offset_ps:.1f} ps leaves t0 at {t0_ps:.1f} ps")
    return dataclasses.replace(parameters, line=dataclasses.replace(parameters.line, t0_ps=t0_ps))


def every_code():
    return [(r, c, f) for r in range(RANGES) for c in range(COARSE_CODES) for f in range(FINE_CODES)]


def nearest_code(parameters, delay_ps):
    """The code whose line delay lies nearest delay_ps, with its error."""
    return min(((abs(line_ps(parameters, code) - delay_ps), code) for code in every_code()))


def boundary_cases(parameters):
    """Periods either side of every TDC count boundary in the band, for the middle and both ends of
    the capture offset that the TDC counts allow: (period ps, capture ps)."""
    tdc = parameters.tdc
    shortest, longest = 1e6 / BAND_MHZ[1], 1e6 / BAND_MHZ[0]
    found = []
    for count in range(1, 23):
        for capture, sides in ((tdc.capture_low_ps, (1.0,)), (tdc.capture_ps, (-1.0, 1.0)),
                               (tdc.capture_high_ps, (-1.0,))):
            period = tdc.boundary_ps(count, capture)
            for side in sides:
                if shortest <= period + side <= longest:
                    found.append((period + side, capture))
    return found


def frequency_grid(step_mhz):
    count = int(round((BAND_MHZ[1] - BAND_MHZ[0]) / step_mhz))
    return [BAND_MHZ[0] + index * (BAND_MHZ[1] - BAND_MHZ[0]) / count for index in range(count + 1)]


def lock_cases(parameters):
    """From reset across the band and at every count boundary, and from presets: every code at both
    ends of the band, the codes nearest two periods, one and a half and half a period at every
    frequency of the grid, the worst first."""
    cases = []
    grid = frequency_grid(3.0)
    for multiple in (2.0, 1.5, 0.5):
        for frequency in grid:
            period = 1e6 / frequency
            error, code = nearest_code(parameters, multiple * period)
            if error < parameters.line.fine_ps[-1] * 8:
                cases.append({"kind": "lock", "frequency": frequency, "preset": list(code),
                              "name": f"{frequency:.1f} MHz preset {code} near {multiple:g} T"})
    for frequency in BAND_MHZ:
        for code in every_code():
            cases.append({"kind": "lock", "frequency": frequency, "preset": list(code),
                          "name": f"{frequency:.1f} MHz preset {code}"})
    for frequency in grid:
        cases.append({"kind": "lock", "frequency": frequency, "preset": None, "name": f"{frequency:.1f} MHz reset"})
    for period, capture in boundary_cases(parameters):
        cases.append({"kind": "lock", "frequency": 1e6 / period, "preset": None, "capture_ps": capture,
                      "name": f"{1e6 / period:.2f} MHz reset, capture {capture:.0f} ps"})
    return cases


# Jumps of the reference inside the band while locked, each followed by the jump back
JUMPS = ((266.0, 532.0), (266.5, 533.0), (300.0, 450.0), (355.0, 532.5), (266.0, 399.0), (532.0, 266.0),
         (533.0, 266.5), (450.0, 300.0), (400.0, 266.7))


def jump_cases():
    """Twice, one and a half times and half the frequency, and back, each at four instants
    of the update cycle."""
    return [{"kind": "jump", "frequency": start, "targets": [target, start], "offset": offset,
             "name": f"{start:g} to {target:g} MHz and back while locked, instant {offset} of 4"}
            for start, target in JUMPS for offset in range(4)]


def relock_cases(parameters):
    cases = []
    frequencies = [(frequency, None) for frequency in frequency_grid(6.0)]
    frequencies += [(1e6 / period, capture) for period, capture in boundary_cases(parameters)]
    for frequency, capture in frequencies:
        for drift in (DRIFT_C, -DRIFT_C):
            cases.append({"kind": "relock", "frequency": frequency, "drift": drift, "capture_ps": capture,
                          "name": f"{frequency:.2f} MHz standby {drift:+g} C"
                                  + (f", capture {capture:.0f} ps" if capture is not None else "")})
    return cases


def kept_cases(parameters):
    """Kept codes preset after a drift of either sign, either side of every count boundary."""
    return [{"kind": "kept", "frequency": 1e6 / period, "drift": drift, "capture_ps": capture,
             "name": f"{1e6 / period:.2f} MHz kept code preset after {drift:+g} C, capture {capture:.0f} ps"}
            for period, capture in boundary_cases(parameters) for drift in (DRIFT_C, -DRIFT_C)]


def kept_figures(results):
    """Kept codes that the check sent to a range search, and the slowest lock after a preset."""
    slowest = max((result.get("relock_cycles") or 3 * LOCK_LIMIT) if result.get("relocked") else 3 * LOCK_LIMIT
                  for result in results)
    return {"kept_cases": float(len(results)),
            "kept_rejected": float(sum(1 for result in results if result.get("rejected") or result.get("fault"))),
            "kept_lock_cycles": float(slowest)}


def range_cases():
    # 1 % outside each band edge
    below, above = round(BAND_MHZ[0] * 0.99, 2), round(BAND_MHZ[1] * 1.01, 2)
    cases = [{"kind": "range", "action": "reset", "frequency": frequency, "name": f"{frequency:g} MHz from reset"}
             for frequency in (150.0, 200.0, 250.0, below, above, 560.0, 600.0, 700.0, 1000.0)]
    cases += [{"kind": "range", "action": "stop", "frequency": frequency,
               "name": f"stopped after lock at {frequency:g} MHz"} for frequency in (266.0, 533.0)]
    cases += [{"kind": "range", "action": "jump", "frequency": start, "target": target,
               "name": f"{start:g} to {target:g} MHz while locked"}
              for start, target in ((400.0, 560.0), (400.0, 250.0), (400.0, below), (400.0, above), (533.0, 1000.0),
                                    (266.0, 150.0))]
    return cases


# Figures

def lock_figures(results, limit=LOCK_LIMIT):
    """wrong_period_locks, lock_cycles and the count of in-band cases that never locked. A case with
    no lock counts as lock_cycles of its whole run, so that it can never pass for a quick lock."""
    wrong = sum(1 for result in results if result.get("wrong_period") or result.get("fault"))
    slowest, unlocked = 0, 0
    for result in results:
        if result.get("locked") and result.get("lock_cycles") is not None:
            slowest = max(slowest, result["lock_cycles"])
        else:
            unlocked += 1
            slowest = max(slowest, 3 * limit)
    return {"wrong_period_locks": float(wrong), "lock_cases": float(len(results)), "lock_cycles": float(slowest),
            "lock_failures": float(unlocked)}


def relock_figures(results, limit=RELOCK_LIMIT):
    slowest, failed = 0, 0
    for result in results:
        if result.get("relocked") and result.get("relock_cycles") is not None and not result.get("wrong_period"):
            slowest = max(slowest, result["relock_cycles"])
        else:
            failed += 1
            slowest = max(slowest, 3 * limit)
    return {"relock_cycles": float(slowest), "relock_cases": float(len(results)), "relock_failures": float(failed)}


def range_figures(results):
    misses = sum(1 for result in results if result.get("miss", True) or result.get("fault"))
    return {"range_error_misses": float(misses), "range_error_cases": float(len(results))}


def worst_first(results, cases, key, count=5):
    """The names of the worst cases, for the log."""
    scored = sorted(zip(results, cases), key=lambda pair: key(pair[0]), reverse=True)
    return [f"{case['name']}: {result}" for result, case in scored[:count]]


def bench(corner):
    started = time.monotonic()
    before = os.times()
    # At slow the random jitter estimate, which takes the line's lock code from bench line_code,
    # runs from the start beside the block decks and the controller's cases.
    with ThreadPoolExecutor(DECKS_AT_ONCE) as pool, ThreadPoolExecutor(1) as side:
        estimate = side.submit(jitter.strobe_jitter, corner) if corner.name == "slow" else None
        logs = submit_blocks(pool, corner)
        parameters = parameters_from(corner.name, {name: deck.values(log.result()) for name, log in logs.items()})
        blocks_done = time.monotonic()
        figures, rtl_done = cases_figures(corner, parameters)
        if estimate is not None:
            figures |= estimate.result()
    return figures | record_figures(parameters, started, before, blocks_done, rtl_done)


def cases_figures(corner, parameters):
    """The stage's rows from its deck, and the controller's cases around the fitted model."""
    stage = parameters.sources["stage"]
    figures = {
        "stage_min_ps": fitting.figure(stage, "t0_ps"),
        "stage_max_ps": fitting.figure(stage, "stage_max_ps"),
        "fine_cover_ratio": fitting.figure(stage, "fine_cover_ratio"),
        "update_divide_ratio": float(parameters.divide_ratio),
    }

    locks, relocks, ranges = lock_cases(parameters) + jump_cases(), relock_cases(parameters), range_cases()
    kept = kept_cases(parameters)
    cases = locks + relocks + ranges + kept
    try:
        results = cosim.run(corner.folder / "model", parameters, cases)
    except cosim.CosimError as error:
        raise deck.SimulationError(str(error)) from None
    lock_results = results[:len(locks)]
    relock_results = results[len(locks):len(locks) + len(relocks)]
    range_results = results[len(locks) + len(relocks):len(locks) + len(relocks) + len(ranges)]
    kept_results = results[len(locks) + len(relocks) + len(ranges):]
    figures |= lock_figures(lock_results)
    jumps = [result for result, case in zip(lock_results, locks) if case["kind"] == "jump"]
    figures |= {"jump_cases": float(len(jumps)),
                "jump_wrong_updates": float(max(result.get("wrong_updates") or 0 for result in jumps)),
                "jump_relock_cycles": float(max(result.get("lock_cycles") or 3 * LOCK_LIMIT for result in jumps))}
    figures |= relock_figures(relock_results)
    figures |= range_figures(range_results)
    figures |= kept_figures(kept_results)
    rtl_done = time.monotonic()

    log = corner.folder / "model_cases.txt"
    with open(log, "w") as out:
        for result, case in zip(results, cases):
            out.write(f"{case['name']}: {result}\n")
    def badness(result):
        return bool(result.get("wrong_period")), not result.get("locked"), result.get("lock_cycles") or 0

    for line in worst_first(lock_results, locks, badness):
        print(f"model: {line}", file=sys.stderr)
    return figures, rtl_done


def record_figures(parameters, started, before, blocks_done, rtl_done):
    """The fitted parameters and run times, for the record."""
    figures = {
        "model_t0_ps": parameters.line.t0_ps,
        "model_range_unit_ps": parameters.line.range_ps[-1] / (RANGES - 1),
        "model_fine_range_ps": parameters.line.fine_ps[-1],
        "model_line_residual_ps": parameters.line.residual_ps,
        "model_tdc_capture_ps": parameters.tdc.capture_ps,
        "model_tdc_capture_spread_ps": (parameters.tdc.capture_high_ps - parameters.tdc.capture_low_ps) / 2,
        # 1 when the TDC bench's probes timed the capture offset, 0 when its counts alone placed it
        "model_tdc_probed": 1.0 if "tdc_offset_resolution_ps" in parameters.sources["tdc"] else 0.0,
        "model_drift_ppm_per_c": parameters.line.range_drift.linear * 1e6,
        "model_block_s": blocks_done - started,
        "model_rtl_s": rtl_done - blocks_done,
        # the wait for the random jitter estimate after the cases, at slow; its own time is rj_wall_s
        "model_jitter_s": time.monotonic() - rtl_done,
    }
    after = os.times()
    figures["model_cpu_s"] = (after.children_user + after.children_system + after.user + after.system
                              - before.children_user - before.children_system - before.user - before.system)
    return figures


# Runs for the loop bench

def scratch(folder):
    return Path(folder) if folder is not None else Path(tempfile.mkdtemp(prefix="walphase_model_"))


def settling_run(parameters, frequency, preset, folder=None):
    """The RTL from preset codes (range, coarse, fine) at frequency (Hz) through measure, check and
    maintain, until lock has held for 16 reference cycles. Returns locked, the lock time in reference
    cycles, the final code and the phase error at the line output (ps) of every reference cycle from
    the preset's start."""
    case = {"kind": "lock", "frequency": frequency / 1e6, "preset": list(check_code(preset)), "errors": True,
            "name": "settling"}
    (result,) = cosim.run(scratch(folder), parameters, [case], processes=1)
    if result.get("fault"):
        raise cosim.CosimError(f"settling run: {result['fault']}")
    return {"locked": bool(result["locked"]), "lock_cycles": result["lock_cycles"],
            "final_code": tuple(result["final_code"]), "errors_ps": result["errors"]}


def phase_step(parameters, frequency, start_code, cycles, folder=None):
    """The model at frequency (Hz) started locked at start_code, as the transistor short run starts
    with +locked; the phase error at the line output (ps) of each reference cycle."""
    if cycles < 1:
        raise PlantError(f"a phase step of {cycles} cycles")
    case = {"kind": "step", "frequency": frequency / 1e6, "start": list(check_code(start_code)),
            "cycles": int(cycles), "name": "phase step"}
    (result,) = cosim.run(scratch(folder), parameters, [case], processes=1)
    if result.get("fault"):
        raise cosim.CosimError(f"phase step: {result['fault']}")
    return result["errors"]


def tdc_count(parameters, period):
    """The model's TDC count of one period (s)."""
    return parameters.tdc.count(period * 1e12)


def static_phase_error(parameters, frequency, cycles=160, folder=None):
    """Mean phase error (ps) of the model at frequency (Hz) over the last 64 of `cycles` reference
    cycles, started locked at the code nearest one period."""
    errors = phase_step(parameters, frequency, one_period_code(parameters, frequency / 1e6), cycles, folder)
    if len(errors) < 64:
        raise cosim.CosimError(f"{len(errors)} phase errors from the model, 64 are needed")
    return sum(errors[-64:]) / 64


def one_period_code(parameters, frequency_mhz):
    """The code nearest one period, for tests and presets."""
    return nearest_code(parameters, 1e6 / frequency_mhz)[1]

