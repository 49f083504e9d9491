"""The switch bench: the top level at 533 MHz while its codes make the controller's largest moves."""

import os
import re
import sys
from typing import NamedTuple

import numpy as np

from . import benches, deck, loop, measure
from .loop import Code

PERIOD = 1 / loop.REFERENCE_HZ
FIRST_EDGE_NS = 1.0
# 50 steps a cycle would do for a frequency; edges take their own steps below this
TMAX_PS = 20.0

# Controller settings after reset (rtl/ctrl.sv): K, climb_step = min(K / 2, 12),
# ramp_step = K - K / 4, and the range overlap that a range carry corrects by
K = loop.K_FINE_PER_COARSE
CLIMB_STEP = min(K // 2, 12)
RAMP_STEP = K - K // 4
RANGE_OVERLAP = 1
FINE_TOP = loop.FINE_CODES - 1

# The host reset is let go a cycle and a half before the reference edge at which a run wants
# its first update, because div4 raises uclk on the second ck edge after the release.
RESET_LEAD_CYCLES = 1.5
UPDATE_CYCLES = 4

# Outputs of the first two reference edges are left out, because the line starts from its
# DC point, where the open sources of the fine loads sit near vdd.
SETTLE_EDGES = 2
TAIL_CYCLES = 3.5

OUTPUTS = loop.PHASES + ["clock", "strobe"]
WATCHED = ["v(pad)", "v(uclk)", "v(xdut.p0)", "v(xdut.p8)"] + [f"v({name})" for name in OUTPUTS]
SELECT_START = 1  # p2
RUN_NUMBERS = {"glitch": 1, "exchange": 2}


# The controller's moves (move() and ramp() of rtl/ctrl.sv). Its largest, with K = 21:
#   exchange at a fine end: coarse +1 with fine -K, and coarse -1 with fine +K
#   ramp down: one coarse step an update with fine kept, across a range boundary as
#     (r, 0, f) to (r - 1, 3, f), or RAMP_STEP fine steps within a coarse step
#   carry into the range code at coarse 4: range +1, coarse 1, fine + size + 1 - K, and back
#     by the ramp at once (range -1, coarse 4) or by a borrow at coarse 0 (range -1, coarse 3)
#   lengthening: a climb of CLIMB_STEP fine steps, a range step up where coarse is at 4; a ramp
#     up to a target goes at once, but only in acquisition, from below the count's start code
#   strobe select: any phase to any other at any instant, from the host's clock domain

def move(code, up, size, carry=True):
    """A step of `size` fine steps; a fine end is exchanged for a coarse step, and a coarse end
    for a range step that lands on coarse 1 or 3 with fine corrected by the range overlap."""
    range_code, coarse, fine = code
    fine = fine + size if up else fine - size
    if fine > FINE_TOP:
        if carry and coarse < 4:
            coarse, fine = coarse + 1, fine - K
        elif carry and range_code < 7:
            range_code, coarse, fine = range_code + 1, 1, fine + RANGE_OVERLAP - K
        else:
            fine = FINE_TOP
    elif fine < 0:
        if carry and coarse > 0:
            coarse, fine = coarse - 1, fine + K
        elif carry and range_code > 0:
            range_code, coarse, fine = range_code - 1, 3, fine - RANGE_OVERLAP + K
        else:
            fine = 0
    return Code(range_code, coarse, fine)


def ramp(code, target, fine_step=RAMP_STEP):
    """Next code toward a target: up at once, down by one coarse step or `fine_step` fine steps."""
    index, target_index = 4 * code[0] + code[1], 4 * target[0] + target[1]
    reach = fine_step if code[0] == target[0] else 0
    if index > target_index + 1 or (index == target_index + 1 and code[2] > target[2]):
        if code[1] != 0:
            return Code(code[0], code[1] - 1, code[2])
        return Code(code[0] - 1, 3, code[2])
    if index == target_index and code[2] > target[2] + reach:
        lower = code[2] - fine_step
        return Code(code[0], code[1], target[2] if lower < target[2] else lower)
    return Code(*target)


# Moves of the two runs

class Event(NamedTuple):
    edge: int  # reference edge at which the move is made
    name: str


class Run(NamedTuple):
    name: str
    codes: list  # one per update, the first from the start
    selects: list  # (reference edge, select), the first at edge 0
    events: list
    first_update: int  # reference edge
    stop_edge: float

    def update_edge(self, update):
        return self.first_update + (update - 1) * UPDATE_CYCLES


def stage_delay_ps(stage, code):
    range_code, coarse, fine = code
    return (stage["t0_rise_ps"] + range_code * stage["range_unit_ps"] + coarse * stage["coarse_step_ps"]
            + fine * stage["fine_step_ps"])


def nearest(stage, codes, target_ps):
    codes = list(codes)
    if not codes:
        raise deck.SimulationError("no code fits the move")
    return min(codes, key=lambda code: abs(stage_delay_ps(stage, code) - target_ps))


def exchange_run(stage, lock):
    """An exchange and its return at the code nearest the lock code where fine has K steps to
    give: coarse +1 with fine -K, and back."""
    start = nearest(stage, (Code(r, c, f) for r in range(8) for c in range(4) for f in range(K, FINE_TOP + 1)),
                    stage_delay_ps(stage, lock))
    exchanged = Code(start[0], start[1] + 1, start[2] - K)
    first = 4
    events = [Event(first, f"exchange to {exchanged}"), Event(first + UPDATE_CYCLES, f"exchange back to {start}")]
    return Run("exchange", [start, exchanged, start], [(0, SELECT_START)], events, first,
               first + UPDATE_CYCLES + TAIL_CYCLES)


def glitch_run(stage, lock):
    """A climb of CLIMB_STEP fine steps (the largest lengthening step), the ramp back, and the
    ramp's largest shortening step, with the strobe select moving between updates. The climb
    starts from the code nearest the lock code at which it carries into the next range, if that
    lies within a coarse step of it; otherwise the loop never steps its range at 533 MHz, and
    the climb starts at the lock code."""
    target = stage_delay_ps(stage, lock)
    start = nearest(stage, (Code(r, 4, f) for r in range(7) for f in range(loop.FINE_CODES - CLIMB_STEP,
                                                                         FINE_TOP + 1)), target)
    if abs(stage_delay_ps(stage, start) - target) > stage["coarse_step_ps"]:
        start = Code(*lock)
    climbed = move(start, True, CLIMB_STEP)
    back = ramp(climbed, start)
    if back != start:
        raise deck.SimulationError(f"a ramp back from {climbed} gives {back}, not {start}")
    crossing = "across the range boundary " if climbed[0] != start[0] else ""

    # The larger of the ramp's two shortening steps: one coarse step, or RAMP_STEP fine steps
    # at the bottom of the fine code, where they are largest.
    coarse_ps = stage["coarse_step_max_ps"]
    fine_ps = RAMP_STEP * stage["fine_step_first_ps"]
    if coarse_ps >= fine_ps:
        shorter = ramp(start, Code(0, 0, 0))
    else:
        shorter = ramp(start, Code(start[0], start[1], 0))
    if shorter[:2] != start[:2]:
        shortening = f"ramp one coarse step down to {shorter}"
    else:
        shortening = f"ramp {start[2] - shorter[2]} fine steps down to {shorter}"

    # Each select change comes two cycles before an update, a quarter period after p2 rises
    first = 4
    edges = [first + update * UPDATE_CYCLES for update in range(3)]
    events = [Event(edges[0], f"climb of {CLIMB_STEP} fine steps to {climbed}"),
              Event(edges[1], f"ramp back {crossing}to {back}"),
              Event(edges[2], shortening)]
    selects = [(0, SELECT_START)]
    for edge, (select, name) in zip(edges, [(2, "select p2 to p3 while p2 is high"), (1, "select p3 back to p2"),
                                            (5, "select p2 to p6 while p2 is high")]):
        selects.append((edge - UPDATE_CYCLES // 2, select))
        events.append(Event(edge - UPDATE_CYCLES // 2, name))
    events.sort()
    return Run("glitch", [start, climbed, back, shorter], selects, events, first, edges[-1] + TAIL_CYCLES)


# Deck

def player_lines(run, vdd):
    inputs = ["uclk", "ph2"]
    outputs = loop.RANGE_LINES + loop.COARSE_LINES + loop.FINE_LINES + loop.SELECT_LINES + ["rx_en", "pd_en", "arm"]
    arguments = ["./switch_codes.vvp", f"+run={RUN_NUMBERS[run.name]}", f"+select_delay={round(PERIOD / 4 * 1e12)}"]
    quoted = " ".join(f'"{argument}"' for argument in arguments)
    return [
        "* code player in place of the controller's code flops, through d_cosim",
        f".model player d_cosim simulation=\"ivlng\" sim_args=[{quoted}] delay=50p",
        f".model to_logic adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=5p fall_delay=5p",
        f".model to_volts dac_bridge out_low=0 out_high={vdd:.4g} out_undef={vdd / 2:.4g} t_rise=30p t_fall=30p",
        f"abridge_in [{' '.join(inputs)}] [{' '.join(name + '_d' for name in inputs)}] to_logic",
        f"aplayer [{' '.join(name + '_d' for name in inputs)}] [{' '.join(name + '_d' for name in outputs)}] player",
        f"abridge_out [{' '.join(name + '_d' for name in outputs)}] [{' '.join(outputs)}] to_volts",
    ]


def select_states(select):
    """Start both multiplexers' enable latches at their selects; a latch's node hold is low when
    its phase is taken."""
    lines = []
    for mux, chosen in (("xmux_clock", 7), ("xmux_strobe", select)):
        for line in range(8):
            lines.append(f".ic v(xdut.{mux}.hold{line})={'0' if line == chosen else '{vdd}'}")
    return lines


def compose(corner, run):
    half = PERIOD / 2
    release = FIRST_EDGE_NS + (run.first_update - RESET_LEAD_CYCLES) * PERIOD * 1e9
    stop_ns = FIRST_EDGE_NS + run.stop_edge * PERIOD * 1e9
    lines = [
        "vsupply vdd 0 {vdd}",
        "",
        "* reference pad: 50 ohm source, 100 ps edges",
        f"vreference source 0 pulse(0 {{vdd}} {FIRST_EDGE_NS}n 100p 100p {half - 100e-12:.6g} {PERIOD:.6g})",
        "rreference source pad 50",
        "cpad pad 0 100f",
        "",
        "* host reset through the host's driver impedance",
        f"vreset reset_source 0 pwl(0 0 {release:.4f}n 0 {release + 0.1:.4f}n {{vdd}})",
        "rreset reset_source rst_n 1k",
        "",
        f"xdut {' '.join(loop.PORTS[:-2])} vdd 0 walphase",
        "",
        "* pins of the PHY",
        *[f"cload_{name} {name} 0 {loop.OUTPUT_LOAD_FF}f" for name in OUTPUTS],
        "",
        *player_lines(run, corner.vdd),
        "",
        *loop.latch_states(run.codes[0]),
        *select_states(run.selects[0][1]),
        "",
        "* Plain Newton does not find this DC point, so it goes straight to gmin stepping",
        ".option method=trap klu noopiter",
        ".control",
        f"tran 1p {stop_ns:.6g}n 0 {TMAX_PS}p",
        "rusage all",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {run.name}.txt {' '.join(WATCHED)}",
        ".endc",
    ]
    return deck.compose(corner, f"walphase switch bench, {run.name} run", "\n".join(lines))


def write_lists(corner, run):
    """The player's lists: codes as {range, coarse, fine}, selects as {phase edge, select}.
    Phase edge n of p2 belongs to reference edge n - 1."""
    codes = [f"{(r << 8) | (c << 5) | f:03x}" for r, c, f in run.codes]
    selects = [f"{((edge + 1 if edge else 0) << 4) | select:03x}" for edge, select in run.selects]
    (corner.folder / f"codes{RUN_NUMBERS[run.name]}.hex").write_text("\n".join(codes) + "\n")
    (corner.folder / f"selects{RUN_NUMBERS[run.name]}.hex").write_text("\n".join(selects) + "\n")


def link_player(corner):
    deck.link_built(corner, "switch_codes.vvp")


# Figures

def reference_edges(time, columns, vdd):
    return [measure.crossings(time, columns["v(pad)"], vdd / 2, edge) for edge in ("rise", "fall")]


def check_updates(time, columns, vdd, run):
    """uclk must rise where the moves were planned, or the codes moved elsewhere in the cycle."""
    rises = measure.crossings(time, columns["v(uclk)"], vdd / 2, "rise")
    pad = reference_edges(time, columns, vdd)[0]
    planned = [run.update_edge(update) for update in range(1, len(run.codes))]
    found = [rises[(rises > pad[edge]) & (rises < pad[edge] + PERIOD / 2)] for edge in planned]
    if any(edges.size != 1 for edges in found):
        raise measure.MeasurementError(f"{run.name} run: uclk does not rise just after reference edges {planned}")


def glitch_figures(path, vdd, run):
    time, columns = measure.read_waveforms(path, WATCHED)
    check_updates(time, columns, vdd, run)
    pad = reference_edges(time, columns, vdd)[0]
    start = pad[SETTLE_EDGES]
    narrowest = {name: measure.narrowest_pulse(time, columns[f"v({name})"], vdd / 2, start)
                 for name in OUTPUTS}
    return narrowest, pad


def event_before(run, pad, instant):
    """The last move or select change made before an instant, or None."""
    made = [event for event in run.events if pad[event.edge] < instant]
    return made[-1] if made else None


def exchange_figures(path, vdd, run):
    time, columns = measure.read_waveforms(path, WATCHED)
    check_updates(time, columns, vdd, run)
    rises, falls = reference_edges(time, columns, vdd)
    spreads = {}
    for name, phase in (("clock", "ph8"), ("strobe", loop.PHASES[SELECT_START])):
        # The line starts empty, so rising edge n of the phase that a multiplexer takes belongs
        # to reference edge n, and the multiplexer's own edges of that cycle follow it.
        start = measure.crossings(time, columns[f"v({phase})"], vdd / 2, "rise")[SETTLE_EDGES]
        for edge, references in (("rise", rises), ("fall", falls)):
            outputs = measure.crossings(time, columns[f"v({name})"], vdd / 2, edge)
            delays = measure.edge_delays(references, outputs, PERIOD, start)
            spreads[f"{name}_{edge}"] = (measure.peak_to_peak(delays), delays.size, float(np.mean(delays)))
    start = rises[SETTLE_EDGES]
    narrowest = {name: measure.narrowest_pulse(time, columns[f"v({name})"], vdd / 2, start) for name in OUTPUTS}
    return spreads, narrowest, rises


def children_cpu_s():
    times = os.times()
    return times.children_user + times.children_system


def log_figure(output, label):
    found = re.search(rf"{label}\s*=\s*([\d.]+)", output)
    return float(found[1]) if found else float("nan")


def run(corner):
    started = children_cpu_s()
    stage = benches.stage_figures(corner)
    stage_cpu = children_cpu_s() - started
    lock = loop.lock_code(stage, PERIOD)
    runs = [glitch_run(stage, lock), exchange_run(stage, lock)]

    link_player(corner)
    for each in runs:
        write_lists(corner, each)
    logs = loop.run_decks(corner, {each.name: compose(corner, each) for each in runs})
    glitch, exchange = runs

    narrowest, pad = glitch_figures(corner.folder / "glitch.txt", corner.vdd, glitch)
    spreads, exchange_narrowest, exchange_pad = exchange_figures(corner.folder / "exchange.txt", corner.vdd,
                                                                 exchange)

    # Narrowest pulse over both runs, and the move that made it
    worst_name, worst_run, worst_pulse, worst_pad = None, None, None, None
    for name in OUTPUTS:
        for each, found, edges in ((glitch, narrowest, pad), (exchange, exchange_narrowest, exchange_pad)):
            if worst_pulse is None or found[name].width < worst_pulse.width:
                worst_name, worst_run, worst_pulse, worst_pad = name, each, found[name], edges
    cause = event_before(worst_run, worst_pad, worst_pulse.start + worst_pulse.width)

    figures = {
        "min_pulse_ps": worst_pulse.width * 1e12,
        "exchange_pp_ps": max(spread for spread, _, _ in spreads.values()) * 1e12,
        "min_pulse_output": float(OUTPUTS.index(worst_name) + 1),
        "min_pulse_high": 1.0 if worst_pulse.high else 0.0,
        "min_pulse_at_ns": worst_pulse.start * 1e9,
        "min_pulse_move": float(worst_run.events.index(cause) + 1) if cause else 0.0,
        "min_pulse_exchange_run": 1.0 if worst_run is exchange else 0.0,
    }
    for name in OUTPUTS:
        figures[f"glitch_{name}_min_ps"] = narrowest[name].width * 1e12
        figures[f"exchange_{name}_min_ps"] = exchange_narrowest[name].width * 1e12
    for key, (spread, count, mean) in spreads.items():
        figures[f"exchange_{key}_pp_ps"] = spread * 1e12
        figures[f"exchange_{key}_edges"] = float(count)
        figures[f"exchange_{key}_delay_ps"] = mean * 1e12
    for label, code in (("lock", lock), ("glitch_start", glitch.codes[0]), ("exchange_start", exchange.codes[0])):
        figures[f"{label}_range"], figures[f"{label}_coarse"], figures[f"{label}_fine"] = map(float, code)
    # Two runs side by side share the children's CPU count, so each run gives its own
    # ngspice time, and the bench its total.
    for name, (output, _) in logs.items():
        figures[f"{name}_run_timepoints"] = log_figure(output, "Transient timepoints")
        figures[f"{name}_run_elapsed_s"] = log_figure(output, r"Total elapsed time \(seconds\)")
    figures["stage_bench_cpu_s"] = stage_cpu
    figures["cpu_s"] = children_cpu_s() - started

    # The moves in words, for the log
    for each in runs:
        print(f"{each.name} run from {each.codes[0]}:", file=sys.stderr)
        for number, event in enumerate(each.events, 1):
            print(f"  move {number} at reference edge {event.edge}: {event.name}", file=sys.stderr)
    where = f"after move {worst_run.events.index(cause) + 1} of the {worst_run.name} run ({cause.name})" if cause \
        else f"in the {worst_run.name} run before any move"
    print(f"narrowest pulse: {worst_pulse.width * 1e12:.1f} ps {'high' if worst_pulse.high else 'low'} "
          f"at {worst_name}, {where}", file=sys.stderr)
    return figures


def main():
    return deck.emit("switch", lambda: run(deck.Corner()))


if __name__ == "__main__":
    sys.exit(main())
