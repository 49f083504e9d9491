"""The line bench: spacing of the eight phases at the 533 MHz lock code, one rising edge through the line."""

import math
import os
import re
import sys
from typing import NamedTuple

import numpy as np

from . import deck, loop, measure

REFERENCE_HZ = 533e6
# A 12.5 ps step limit moves the nominal spacing error by 0.06 ps from a 10 ps one, on 15 % fewer
# iterations (15 ps moved it by 0.6 ps at fast). The line comes out up to 8 ps longer, so the lock
# codes are found at the same limit.
TMAX_PS = 12.5
OUTPUT_LOAD_FF = 50.0
FIRST_FALL_PS = 100.0

# Blocks of the top level that the bench leaves out. What stays of them are the gates on the nets
# that they share with the line, copied as walphase.spice itself copies them onto t0 (the
# multiplexer inputs) and onto t1 to t7 (the detector's input buffers), so every tap from t0 to t8
# carries the same gates. Their control buffers go with them.
LEFT_OUT = ["xtdc", "xpd", "xmux_clock", "xmux_strobe", "xobuf_clock", "xobuf_strobe", "xtie_high", "xtie_low",
            "xbuf_arm", "xbuf_pd_en"] + [f"xbuf_s{index}" for index in range(8)]

# Lock code of the nominal design at each corner, and the time (ns) from the rising edge at the
# reference source to its arrival at ph8, less the line delay. Both come from bench line_code.
LOCK_CODES = {
    "tt": (loop.Code(0, 4, 10), 0.641),
    "slow": (loop.Code(0, 1, 5), 0.892),
    "fast": (loop.Code(2, 0, 17), 0.474),
}
RENEW = ("renew LOCK_CODES in walphase/line.py from bench line_code of benches/design.toml "
         "(python3 -m walphase.line code) at each corner")

# A sample whose line delay is further than this from one period fails, since the table must be
# stale. Mismatch moves the line by about 12 ps rms at a fixed code, so this is five sigma, and
# three coarse steps of a stage.
STALE_PS = 60.0
SETTLE_PS = 30.0

# Code search on the nominal design
SEARCH_STEP_PS = 7.6
SEARCH_REACH_PS = 400.0
SEARCH_ARRIVAL_NS = 1.2
ACCEPT_STEPS = 0.4
MOST_RUNS = 5

ANALYSIS = re.compile(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)")


class StaleTable(deck.SimulationError):
    pass


class RunTooShort(measure.MeasurementError):
    pass


class Spacing(NamedTuple):
    error: float  # largest |spacing - D/8| (s)
    excursion: float  # the same spacing - D/8, signed (s)
    interval: int  # 1 for ph1 to ph2 up to 7 for ph7 to ph8, and 8 for the wrap


def copies():
    lines = ["* TDC input: its reference buffer", "xtdc_ck tdc_ckb ck vdd vss sg13g2_buf_2", "",
             "* detector inputs on t0 and t8"]
    for tap in ("t0", "t8"):
        lines += [f"xpd_in_{tap} pd_r_{tap} {tap} vdd vss sg13g2_buf_1",
                  f"xpd_clk_{tap} pd_c_{tap} {tap} vdd vss sg13g2_buf_1"]
    lines += ["", "* clock and strobe multiplexer inputs on t1 to t8"]
    for tap in range(1, 9):
        for mux in ("clock", "strobe"):
            lines += [f"x{mux}_in{tap} {mux}_b{tap} t{tap} vdd vss sg13g2_inv_1",
                      f"x{mux}_d{tap} {mux}_d{tap} {mux}_b{tap} vdd vss sg13g2_inv_2",
                      f"x{mux}_wire{tap} {mux}_b{tap} vss cparasitic c=2f"]
    return lines


def nets(line):
    words = [word for word in line.split()[1:] if "=" not in word]
    return words[:-1]


def cut_top(path, bench, left_out, copied):
    """The top level in the netlist at `path` as the subcircuit walphase_BENCH, less the instances
    left_out, with the lines `copied` in their place, the wire estimates of nets that only those
    blocks used taken out, and the ports that go nowhere."""
    text = path.read_text().replace("\n+", " ")
    found = re.search(r"(?ims)^\.subckt\s+walphase\s+(.*?)$(.*?)^\.ends", text)
    if not found:
        raise deck.SimulationError(f"{path} has no .subckt walphase")
    ports, body = found[1].split(), found[2].split("\n")

    # These decks have one supply, so every block's supply port is tied to vdd.
    tied = set(loop.SUPPLIES) - {"vdd", "vss"}
    body = [line if line.startswith("*") else " ".join("vdd" if word in tied else word for word in line.split())
            for line in body]
    ports = [port for port in ports if port not in tied]

    def name(line):
        return line.split()[0].lower() if line.split() else ""

    missing = set(left_out) - {name(line) for line in body}
    if missing:
        raise deck.SimulationError(f"{path} no longer holds {sorted(missing)}; the {bench} bench must follow it")
    kept = [line for line in body if name(line) not in left_out]
    blocks = [line for line in kept if name(line).startswith("x") and "cparasitic" not in line.lower()]
    used = {net for line in blocks + copied if name(line).startswith("x") for net in nets(line)}

    # A wire estimate on a net that no block drives any more would float at the DC point.
    kept = [line for line in kept if "cparasitic" not in line.lower() or nets(line)[0] in used]
    ports = [port for port in ports if port in used]
    subckt = f"walphase_{bench}"
    return "\n".join([f".subckt {subckt} " + " ".join(ports), *kept, *copied, f".ends {subckt}"]), ports


def line_top(path):
    """The top level as the subcircuit walphase_line, less LEFT_OUT, with their copies."""
    return cut_top(path, "line", LEFT_OUT, copies())


def source_rise(period):
    """Time (s) at which the reference source's first rising edge crosses half the supply."""
    return FIRST_FALL_PS * 1e-12 + period / 2


def compose(corner, code, stop_s, waves, source_stepping=False):
    period = 1 / REFERENCE_HZ
    half = period / 2
    subckt, ports = line_top(corner.netlist)
    range_code, coarse, fine = code
    levels = {f"r{index}": range_code > index for index in range(7)}
    levels |= {f"c{index}": coarse > index for index in range(4)}
    levels |= {f"f{index}": bool((fine >> index) & 1) for index in range(5)}
    levels |= {"rx_en": True, "rst_n": True, "load": False, "line_run": True, "line_hold": False, "out_en": True}
    watched = ["v(xdut.t0)", "v(xdut.t8)"] + [f"v({name})" for name in loop.PHASES]
    lines = [
        subckt,
        "",
        "vsupply vdd 0 {vdd}",
        "",
        "* reference pad: 50 ohm source, 100 ps edges",
        f"vreference source 0 pulse({{vdd}} 0 {FIRST_FALL_PS / 2:g}p 100p 100p {half - 100e-12:.6g} {period:.6g})",
        "rreference source pad 50",
        "cpad pad 0 100f",
        "",
        "* static codes and controls into the top level's kit buffers",
        *[f"v{name} {name} 0 {'{vdd}' if high else '0'}" for name, high in levels.items()],
        "",
        f"xdut {' '.join(ports[:-2])} vdd 0 walphase_line",
        "",
        "* pins of the PHY",
        *[f"cload_{name} {name} 0 {OUTPUT_LOAD_FF:g}f" for name in loop.PHASES],
        "",
        *loop.latch_states(code),
        *loop.gate_states(),
        *loop.output_latch_states(corner.netlist.read_text(), opened=True, left_out=LEFT_OUT),
        "",
        "* The first rising edge after a DC point with the line low is 1.5 ps a stage slow at tt,",
        "* because the sources of the fine loads sit at vdd and not near vdd - Vt as after a real",
        "* half period. So the reference starts high, with the receiver's enable latch set, and the",
        "* first rising edge follows a real low half period as every later one does.",
        ".ic v(xdut.xrx.s)={vdd}",
        "",
        "* Gmin stepping first, and source stepping where it misses",
        ".option method=trap klu noopiter" + (" gminsteps=0" if source_stepping else ""),
        ".control",
        f"tran 1p {stop_s * 1e9:.6g}n 0 {TMAX_PS:g}p",
        "rusage all",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {waves} {' '.join(watched)}",
        ".endc",
    ]
    return deck.compose(corner, f"walphase line, code {range_code} {coarse} {fine}", "\n".join(lines)), watched


# Spacing against the line's own delay

def spacing_errors(phase_edges, delay):
    """The spacings ph1 to ph2 up to ph7 to ph8, and the wrap from ph8 to ph1 + delay, each less
    delay / 8 (s). The loop trims the line as a whole, so the spacings divide its own delay."""
    edges = np.asarray(phase_edges, dtype=float)
    if edges.shape != (8,) or not np.all(np.isfinite(edges)):
        raise measure.MeasurementError(f"one rising edge at each of the 8 phases is needed, not {edges.tolist()}")
    if not (math.isfinite(delay) and delay > 0):
        raise measure.MeasurementError(f"line delay {delay!r} s is not a delay")
    spacings = np.append(np.diff(edges), edges[0] + delay - edges[-1])
    if np.any(spacings <= 0):
        raise measure.MeasurementError(f"phase edges out of order for a line delay of {delay:.6g} s: "
                                       f"spacings {spacings.tolist()}")
    return spacings - delay / 8


def worst_spacing(errors):
    index = int(np.argmax(np.abs(errors)))
    return Spacing(abs(float(errors[index])), float(errors[index]), index + 1)


def first_rise(time, columns, name, level):
    """The first rising edge (s) of a net that starts high, or None where it fell and has not risen
    again by the end of the record."""
    values = columns[name]
    if not values.min() < level:
        raise measure.MeasurementError(f"{name} never falls, so the run holds no edge through the line")
    try:
        return float(measure.crossings(time, values, level, "rise")[0])
    except measure.MeasurementError:
        return None


def spacing_figures(waves, watched, vdd, period):
    """Line delay of the first rising edge from t0 to t8, where the detector compares, and the
    spacing of its eight phases against that delay."""
    unwatched = [name for name in ["v(xdut.t0)", "v(xdut.t8)"] + [f"v({name})" for name in loop.PHASES]
                 if name not in watched]
    if unwatched:
        raise measure.MeasurementError(f"the run does not watch {unwatched}")
    time, columns = measure.read_waveforms(waves, watched)
    level = vdd / 2
    low = [name for name in watched if columns[name][0] < level]
    if low:
        raise measure.MeasurementError(f"{low} start low, so the first edge does not follow a real half period")

    entering = first_rise(time, columns, "v(xdut.t0)", level)
    if entering is None:
        raise measure.MeasurementError("t0 has not risen by the end of the run")
    leaving = first_rise(time, columns, "v(xdut.t8)", level)
    if leaving is None:
        shortest = time[-1] - entering
        raise RunTooShort(f"t8 has not risen {shortest * 1e12:.1f} ps after t0, so the line delay is at least "
                          f"{(shortest - period) * 1e12:+.1f} ps off one period")
    delay = leaving - entering

    phases = []
    for name in loop.PHASES:
        edge = first_rise(time, columns, f"v({name})", level)
        if edge is None:
            raise RunTooShort(f"{name} has not risen by the end of the run at {time[-1] * 1e9:.4g} ns, "
                              f"{(time[-1] - source_rise(period) - delay) * 1e9:.3f} ns after the source "
                              "edge less the line delay")
        phases.append(edge)

    errors = spacing_errors(phases, delay)
    return {"line_delay_error_ps": (delay - period) * 1e12, "spacing": worst_spacing(errors),
            "arrival_ns": (phases[-1] - source_rise(period) - delay) * 1e9}


def measure_code(corner, code, name, stop_s):
    text, watched = compose(corner, code, stop_s, f"{name}.txt")
    before = os.times()
    try:
        output = deck.run(corner, name, text)
    except deck.SimulationError:
        # Source stepping missed the DC point of 2 of 20 samples at tt after 2,700 to 2,800
        # iterations, where gmin stepping found it in about 500, as many as source stepping takes
        # where it succeeds. So gmin stepping goes first, and source stepping is the second try.
        if "operating point could not be simulated" not in (corner.folder / f"{name}.log").read_text():
            raise
        name = f"{name}_source"
        text, watched = compose(corner, code, stop_s, f"{name}.txt", source_stepping=True)
        output = deck.run(corner, name, text)
    after = os.times()
    cpu = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    analysis = ANALYSIS.search(output)
    if not analysis:
        raise deck.SimulationError(f"{name}.log holds no analysis time")
    found = spacing_figures(corner.folder / f"{name}.txt", watched, corner.vdd, 1 / REFERENCE_HZ)
    return found | {"cpu_s": cpu, "analysis_s": float(analysis[1])}


# The bench: one run at the table's code

def run(corner):
    period = 1 / REFERENCE_HZ
    if corner.name not in LOCK_CODES:
        raise StaleTable(f"LOCK_CODES holds no code for corner {corner.name}: {RENEW}")
    code, arrival_ns = LOCK_CODES[corner.name]
    stop = source_rise(period) + period + (STALE_PS + SETTLE_PS) * 1e-12 + arrival_ns * 1e-9
    try:
        found = measure_code(corner, code, "line", stop)
    except RunTooShort as error:
        raise StaleTable(f"{error}; the table's code {tuple(code)} or arrival {arrival_ns} ns no longer fits: {RENEW}")
    error = found["line_delay_error_ps"]
    if abs(error) > STALE_PS:
        raise StaleTable(f"the line delay at the table's code {tuple(code)} is {error:+.1f} ps off one period, "
                         f"beyond the {STALE_PS:g} ps that mismatch can explain: {RENEW}")

    worst = found["spacing"]
    return {
        "spacing_error_ps": worst.error * 1e12,
        "spacing_excursion_ps": worst.excursion * 1e12,
        "worst_interval": float(worst.interval),
        "line_delay_error_ps": error,
        "lock_range": float(code[0]), "lock_coarse": float(code[1]), "lock_fine": float(code[2]),
        "cpu_s": found["cpu_s"],
        "analysis_s": found["analysis_s"],
    }


# The nominal lock code, at design time

def fitted_step(measured):
    """Line step per fine code (ps) from the runs so far, or None after one run."""
    if len(measured) < 2:
        return None
    fines = np.array([code[2] for code in measured], dtype=float)
    errors = np.array([found["line_delay_error_ps"] for found in measured.values()])
    step = np.polyfit(fines, errors, 1)[0]
    if step <= 0:
        raise deck.SimulationError(f"the line delay does not grow with the fine code: {dict(zip(fines, errors))}")
    return float(step)


def search(measure_at, start, step):
    """The code whose line delay is nearest one period, and what was measured on the way.

    The first run is at `start`, the next one `error / step` fine codes away, with the step fitted
    to the runs so far. A code is taken once its error is within ACCEPT_STEPS of a step, so that
    its neighbour must be further off, or once the neighbour towards one period has been run.
    """
    measured = {}
    code = start
    while True:
        if len(measured) == MOST_RUNS:
            raise deck.SimulationError(f"no code came within half a line step of one period in {MOST_RUNS} runs")
        measured[code] = measure_at(code, len(measured) + 1)
        step = fitted_step(measured) or step
        best = min(measured, key=lambda chosen: abs(measured[chosen]["line_delay_error_ps"]))
        error = measured[best]["line_delay_error_ps"]
        toward = best.shifted(-1 if error > 0 else 1)
        if abs(error) <= ACCEPT_STEPS * step or toward in measured:
            return best, measured, step
        jump = -round(error / step)
        code = best.shifted(jump) if jump and best.shifted(jump) not in measured else toward


def table_line(corner_name, code, arrival_ns):
    return f'    "{corner_name}": (loop.Code({code[0]}, {code[1]}, {code[2]}), {math.ceil(arrival_ns * 1000) / 1000:.3f}),'


def find_code(corner):
    if "mismatch" in corner.header.read_text().lower():
        raise deck.SimulationError("the lock code table is the nominal design's: run line_code with --samples 0")
    period = 1 / REFERENCE_HZ
    start = LOCK_CODES.get(corner.name, LOCK_CODES["tt"])[0]
    stop = source_rise(period) + period + SEARCH_REACH_PS * 1e-12 + SEARCH_ARRIVAL_NS * 1e-9
    best, measured, step = search(lambda code, number: measure_code(corner, code, f"line_code_{number}", stop),
                                  start, SEARCH_STEP_PS)
    found = measured[best]
    figures = {
        "lock_range": float(best[0]), "lock_coarse": float(best[1]), "lock_fine": float(best[2]),
        "line_delay_error_ps": found["line_delay_error_ps"],
        "spacing_error_ps": found["spacing"].error * 1e12,
        "worst_interval": float(found["spacing"].interval),
        "arrival_ns": found["arrival_ns"],
        "runs": float(len(measured)),
        "cpu_s": sum(run["cpu_s"] for run in measured.values()),
    }
    if len(measured) > 1:
        figures["line_step_ps"] = step
    return figures, table_line(corner.name, best, found["arrival_ns"])


def main(arguments):
    if not arguments:
        return deck.emit("line", lambda: run(deck.Corner()))
    if arguments == ["code"]:
        table = []

        def compute():
            figures, line = find_code(deck.Corner())
            table.append(line)
            return figures

        status = deck.emit("line_code", compute)
        for line in table:
            print(f"LOCK_CODES entry: {line.strip()}")
        return status
    print("usage: python3 -m walphase.line [code]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
