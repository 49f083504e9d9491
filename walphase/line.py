"""The line bench: spacing of the eight phases at the code that the loop holds at 533 MHz."""

import os
import re
import sys

import numpy as np

from . import deck, loop, measure

REFERENCE_HZ = 533e6
TMAX_PS = 10.0
OUTPUT_LOAD_FF = 50.0

# Blocks of the top level that the bench leaves out. What stays of them are the gates on the nets
# that they share with the line, copied as walphase.spice itself copies them onto t0 (the
# multiplexer inputs) and onto t1 to t7 (the detector's input buffers), so every tap from t0 to t8
# carries the same gates. Their control buffers go with them.
LEFT_OUT = ["xtdc", "xpd", "xmux_clock", "xmux_strobe", "xobuf_clock", "xobuf_strobe", "xtie_high", "xtie_low",
            "xbuf_arm", "xbuf_pd_en"] + [f"xbuf_s{index}" for index in range(8)]

# The search starts from the lock code of this bench's nominal run at the corner, with the line
# step per fine code seen there (ps). loop.lock_code() on the stage bench's figures lands ten fine
# codes short at tt, which costs two more runs. The last figure is the time from the second rising
# edge at the pad to its arrival at ph1 (ns), which ends the first run.
START = {
    "tt": (loop.Code(0, 4, 17), 7.6, 0.8),
    "slow": (loop.Code(0, 1, 12), 10.1, 1.0),
    "fast": (loop.Code(2, 1, 8), 6.2, 0.68),
}
FIRST_FALL_PS = 100.0
ACCEPT_STEPS = 0.4
MOST_RUNS = 4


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
                      f"x{mux}_w{tap} {mux}_w{tap} {mux}_b{tap} vdd vss sg13g2_inv_1"]
    return lines


def nets(line):
    words = [word for word in line.split()[1:] if "=" not in word]
    return words[:-1]


def line_top(path):
    """The top level in the netlist at `path` as the subcircuit walphase_line, less LEFT_OUT, the
    wire estimates of nets that only those blocks used, and the ports that lead nowhere."""
    text = path.read_text().replace("\n+", " ")
    found = re.search(r"(?ims)^\.subckt\s+walphase\s+(.*?)$(.*?)^\.ends", text)
    if not found:
        raise deck.SimulationError(f"{path} has no .subckt walphase")
    ports, body = found[1].split(), found[2].split("\n")

    def name(line):
        return line.split()[0].lower() if line.split() else ""

    missing = set(LEFT_OUT) - {name(line) for line in body}
    if missing:
        raise deck.SimulationError(f"{path} no longer holds {sorted(missing)}; the line bench must follow it")
    kept = [line for line in body if name(line) not in LEFT_OUT]
    blocks = [line for line in kept if name(line).startswith("x") and "cparasitic" not in line.lower()]
    used = {net for line in blocks + copies() if name(line).startswith("x") for net in nets(line)}

    # A wire estimate on a net that no block drives any more would float at the DC point.
    kept = [line for line in kept if "cparasitic" not in line.lower() or nets(line)[0] in used]
    ports = [port for port in ports if port in used]
    return "\n".join([".subckt walphase_line " + " ".join(ports), *kept, *copies(), ".ends walphase_line"]), ports


def compose(corner, code, stop_ns, waves, gmin_stepping=False):
    period = 1 / REFERENCE_HZ
    half = period / 2
    subckt, ports = line_top(corner.netlist)
    range_code, coarse, fine = code
    levels = {f"r{index}": range_code > index for index in range(7)}
    levels |= {f"c{index}": coarse > index for index in range(4)}
    levels |= {f"f{index}": bool((fine >> index) & 1) for index in range(5)}
    levels |= {"rx_en": True, "rst_n": True, "load": False}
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
        "",
        "* The first rising edge after a DC point with the line low is 1.5 ps a stage slow at tt,",
        "* because the sources of the fine loads sit at vdd and not near vdd - Vt as after a real",
        "* half period. So the reference starts high, with the receiver's enable latch set, and the",
        "* first rising edge follows a real low half period as every later one does.",
        ".ic v(xdut.xrx.s)={vdd}",
        "",
        "* Source stepping finds the DC point in a third of the iterations of gmin stepping.",
        ".option method=trap klu noopiter" + ("" if gmin_stepping else " gminsteps=0"),
        ".control",
        f"tran 1p {stop_ns:.6g}n 0 {TMAX_PS:g}p",
        "rusage all",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {waves} {' '.join(watched)}",
        ".endc",
    ]
    return deck.compose(corner, f"walphase line, code {range_code} {coarse} {fine}", "\n".join(lines)), watched


def spacing_figures(waves, watched, vdd, period):
    """Line delay of the first rising edge from t0 to t8, and the spacing of its phases, the wrap
    closed by the next edge at ph1."""
    time, columns = measure.read_waveforms(waves, watched)
    level = vdd / 2
    low = [name for name in watched if columns[name][0] < level]
    if low:
        raise measure.MeasurementError(f"{low} start low, so the first edge does not follow a real half period")
    entering = measure.crossings(time, columns["v(xdut.t0)"], level, "rise")
    leaving = measure.crossings(time, columns["v(xdut.t8)"], level, "rise")
    delay = measure.line_delays(entering, leaving)[0]

    phases = [measure.crossings(time, columns[f"v({name})"], level, "rise") for name in loop.PHASES]
    if phases[0].size < 2:
        raise measure.MeasurementError(f"ph1 rose {phases[0].size} times, the wrap needs 2")
    worst = measure.worst_spacing([phases[0][:2]] + [edges[:1] for edges in phases[1:]], period)
    return {"line_delay_error_ps": (delay - period) * 1e12, "worst": worst, "ph1_second_ns": phases[0][1] * 1e9}


def measure_code(corner, code, number, stop_ns):
    name = f"line_{number}"
    text, watched = compose(corner, code, stop_ns, f"{name}.txt")
    before = os.times()
    try:
        deck.run(corner, name, text)
    except deck.SimulationError:
        # Where source stepping alone misses the DC point (fast sample 16 did), gmin stepping goes first
        # in a second try.
        if "operating point could not be simulated" not in (corner.folder / f"{name}.log").read_text():
            raise
        name = f"line_{number}_gmin"
        text, watched = compose(corner, code, stop_ns, f"{name}.txt", gmin_stepping=True)
        deck.run(corner, name, text)
    after = os.times()
    cpu = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    found = spacing_figures(corner.folder / f"{name}.txt", watched, corner.vdd, 1 / REFERENCE_HZ)
    return found | {"cpu_s": cpu}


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


def run(corner):
    period = 1 / REFERENCE_HZ
    start, step, lead_ns = START.get(corner.name, (START["tt"][0], START["tt"][1], 1.2))
    stop_ns = (FIRST_FALL_PS * 1e-12 + 1.5 * period) * 1e9 + lead_ns
    stops = []

    def measure_at(code, number):
        found = measure_code(corner, code, number, stops[-1] if stops else stop_ns)
        # The second edge at ph1 moves by an eighth of the line's change, so later runs stop just after it.
        stops.append(found["ph1_second_ns"] + 0.05)
        return found

    best, measured, step = search(measure_at, start, step)
    found = measured[best]
    worst = found["worst"]
    figures = {
        "spacing_error_ps": worst.error * 1e12,
        "spacing_excursion_ps": worst.excursion * 1e12,
        "worst_interval": float(worst.interval),
        "line_delay_error_ps": found["line_delay_error_ps"],
        "lock_range": float(best[0]), "lock_coarse": float(best[1]), "lock_fine": float(best[2]),
        "runs": float(len(measured)),
        "cpu_s": sum(run["cpu_s"] for run in measured.values()),
    }
    if len(measured) > 1:
        figures["line_step_ps"] = step
    return figures


def main(arguments):
    if arguments:
        print("usage: python3 -m walphase.line", file=sys.stderr)
        return 2
    return deck.emit("line", lambda: run(deck.Corner()))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
