"""The switch bench: short decks of the top level at 533 MHz in which the codes make the
controller's largest moves, a range carry and the seamless exchange, at eight instants of the period."""

import concurrent.futures
import os
import re
import sys
from typing import NamedTuple

import numpy as np

from . import deck, line, loop, measure
from .loop import Code

PERIOD = 1 / loop.REFERENCE_HZ
FIRST_EDGE_NS = 1.0

# A deck of three updates at tt with a 20 ps step limit gave the clock's and strobe's delay
# spreads within 2 ps and every narrowest pulse within 7 ps of a 10 ps limit, on 45 % fewer
# time points, and a line 18 ps longer in all. A limit of 30 or 40 ps saved no time point.
TMAX_PS = 20.0
# The ramp decks hold the line stopped or the outputs closed for most of their cycles, where the
# limit alone sets the step (107 points a cycle at slow with 20 ps). Their figures are whole
# pulses at the opening, edge counts and latch reads, so they run at 40 ps, and their lock code is
# held to the tables by the glitch deck, which starts there.
RAMP_TMAX_PS = 40.0
OUTPUTS = loop.PHASES + ["clock", "strobe"]
CODE_LINES = loop.RANGE_LINES + loop.COARSE_LINES + loop.FINE_LINES

# Controller settings after reset (rtl/ctrl.sv): K, climb_step = min(K / 2, 12), and the range
# overlap that a range carry corrects by
K = loop.K_FINE_PER_COARSE
CLIMB_STEP = min(K // 2, 12)
RANGE_OVERLAP = 1
FINE_TOP = loop.FINE_CODES - 1

# Controller outputs as its flops drive them
FLOP_EDGE_PS = 30.0
FLOP_OHMS = 100.0

# Moves
UPDATE_CYCLES = 4
INSTANTS = 8
# One deck for each kind of sweep: with one change an instant a sweep is 33 cycles, and a second
# deck would add its own first cycles, tail and DC point (about 7.5 cycles) for a shorter wall time that CI,
# with every core busy, does not get; glitch, exchange and carry then make eight decks in all.
SWEEP_DECKS = 1
# The first move of a glitch or sweep deck comes at reference edge 4, so that a transit from the
# third edge on clears the line before ld opens at its start code, up to a range carry's start about
# 150 ps above one period. A ramp deck needs a transit at its end only, and moves at edge 3.
FIRST_MOVE_EDGE = 4
RAMP_FIRST_EDGE = 3
TAIL_CYCLES = 4.0
# A sweep deck ends two and a half cycles after its last move, once ld has closed and the
# stages' latches are read. Cut from four cycles on the slow run's waveforms, its narrowest pulse
# and spreads did not move, and ld fell 1.16 ns before the end.
SWEEP_TAIL_CYCLES = 2.5
GLITCH_INSTANTS = (0, 3 / 8, 6 / 8)

# A stopped move in updates from the one that stops the line: the codes move at the second, hold
# rises at the third, and the line restarts at the fifth. The ramp decks open the outputs one
# update after the restart and hold them open for OPEN_CYCLES, of which the output buffers' three
# latches take up to two.
STOP_CODES = 2
STOP_HOLD = 3
STOP_RESTART = 5
OPEN_CYCLES = 4
# The line gate's latches and the output buffers' latches retime these controls, so the instant
# of a ramp deck's moves only decides which reference edge takes them.
RAMP_INSTANT = 1 / 4
RAMP_STARTS = {"ramp_range": Code(1, 0, 0), "ramp_coarse": Code(0, 4, 0)}
SELECT_START = loop.STROBE_RESET_SELECT  # p2
CLOCK_SELECT = loop.CLOCK_SELECT  # p8, tied in the top level

# Outputs of the first two reference edges are left out, because the line starts from its DC
# point, where the open sources of the fine loads sit near vdd.
SETTLE_EDGES = 2

# A move has landed once every stage's latches hold its code. They are read this long before
# the next move, and at the end of the deck.
READ_BEFORE_PS = 50.0

# A code line has settled once it is within this share of the supply from its rail.
SETTLE_BAND = 0.1

# The switch bench starts once the model benches free their places in the sign-off run and sets
# the end of CI, so its decks run at the same priority as the others.
NICENESS = 0
JOBS_VARIABLE = "WALPHASE_SWITCH_JOBS"

# The moves are placed near the lock code at each corner, the code whose line delay in these
# decks lies nearest one period. On the line with the drawn stage's wiring, line_code gives
# (0, 4, 10) at tt, (0, 1, 5) at slow and (2, 0, 20) at fast, four fine steps shorter than on the
# line before. These decks take its codes at tt and slow and four fine steps less at fast, where
# they found its code about four fine steps long before (27 to 33 ps at (2, 1, 8), where
# line_code then gave (2, 1, 7)). The stage figures (ps) are the range unit, coarse step and fine
# step of the stage bench, and the arrival (ns) runs from a rising edge at the pad to ph1, less
# whole periods (at slow from these decks, at tt and fast moved with the line bench's arrival).
# The fast row's stage figures come from the stage bench of the CI run on commit 1b4cf9f: with
# the earlier ones (58.96, 14.40 and 0.722 ps) the carry deck's start code (1, 4, 31) came out
# 23.7 ps longer than they gave, over the 23.1 ps that the check allows.
CORNERS = {
    "tt": (Code(0, 4, 10), 77.98, 19.66, 0.914, 0.83),
    "slow": (Code(0, 1, 5), 107.09, 25.95, 1.233, 1.14),
    "fast": (Code(2, 0, 16), 58.93, 14.50, 0.751, 0.70),
}

# A deck whose start code's line delay is further than this from what the tables predict
# fails: the lock code has moved, and the tables must follow it.
STALE_LINE_STEPS = 4


class Figures(NamedTuple):
    lock: Code
    range_unit_ps: float
    coarse_step_ps: float
    fine_step_ps: float
    ph1_arrival_ns: float  # from a rising edge at the pad to its arrival at ph1, less whole periods


def corner_figures(name):
    if name not in CORNERS:
        raise deck.SimulationError(f"the switch bench has no codes for corner {name}; add it to its tables")
    return Figures(*CORNERS[name])


def stage_delay_ps(figures, code):
    """A code's stage delay (ps) above code (0, 0, 0)."""
    range_code, coarse, fine = code
    return range_code * figures.range_unit_ps + coarse * figures.coarse_step_ps + fine * figures.fine_step_ps


def line_offset_ps(figures, code):
    """The line delay of a code less that of the lock code, from the stage figures."""
    return 8 * (stage_delay_ps(figures, code) - stage_delay_ps(figures, figures.lock))


# The controller's moves (move(), gentle() and approach() of rtl/ctrl.sv). Its largest, with K = 21:
#   exchange at a fine end: coarse +1 with fine -K, and coarse -1 with fine +K
#   carry into the range code at coarse 4: range +1, coarse 1, fine + size + 1 - K, and back
#     by a borrow at coarse 0 (range -1, coarse 3)
#   on the running line: a climb of CLIMB_STEP fine steps (a range step up where coarse is at 4),
#     and a turn back to half a climb below the code judged, 1.5 climbs down
#   any move that shortens the line by more than a climb: stopped, straight to its target
#   lengthening to a target (a range set, a preset): at once on the running line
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


def coarse_index(code):
    return 4 * code[0] + code[1]


def gentle(code, target, climb=CLIMB_STEP):
    """Whether a move lengthens the line or shortens it by at most a climb, so that the controller
    makes it on the running line."""
    index, target_index = coarse_index(code), coarse_index(target)
    reach = target[2] + climb
    if target_index > index + 1:
        return True
    if target_index == index + 1:
        return reach + K >= code[2]
    if target_index == index:
        return reach >= code[2]
    return False


def approach(code, target):
    """(stopped, code after this update): the target at once, or the code kept while a stopped
    move takes over."""
    return (False, Code(*target)) if gentle(code, target) else (True, Code(*code))


def nearest(figures, codes, target_ps):
    codes = list(codes)
    if not codes:
        raise deck.SimulationError("no code fits the move")
    return min(codes, key=lambda code: abs(stage_delay_ps(figures, code) - target_ps))


# Plans

class Move(NamedTuple):
    edge: int  # reference edge, counted from the first
    instant: float  # in periods after that edge starts at the reference source
    code: Code  # after the move; a select change keeps the code
    select: int  # strobe select after the move
    name: str
    run: bool = True  # line_run after the move
    hold: bool = False  # line_hold
    open: bool = True  # out_en


class Plan(NamedTuple):
    name: str
    code: Code
    select: int
    moves: list
    stop_edge: float
    kind: str  # glitch, exchange, carry or ramp
    open: bool = True  # out_en at the start


def move_time(edge, instant):
    return FIRST_EDGE_NS * 1e-9 + (edge + instant) * PERIOD


def is_code_move(plan, index):
    before = plan.moves[index - 1].code if index else plan.code
    return plan.moves[index].code != before


def sweep_instants(count=INSTANTS):
    return [index / count for index in range(count)]


def sweep(name, kind, start, moved, instants, first_edge=FIRST_MOVE_EDGE):
    """One code change at each instant in turn, one update and the step between instants apart:
    the move at the first instant, its way back at the next, and so on, so the eight instants of
    a kind's two decks take the move at 0, 2/8, 4/8, 6/8 and the way back at 1/8, 3/8, 5/8, 7/8.
    load_window opens ld at the same point of the reference cycle whatever the instant, so the
    instant sets only which edge opens it and how long the lines have settled by then, and one
    change at each instant covers both; it takes half the cycles of a move and its way back at
    every instant. An even number of instants a deck ends it at its start code."""
    if len(instants) % 2:
        raise deck.SimulationError(f"a sweep deck needs an even number of instants, not {len(instants)}")
    moves = []
    edge = first_edge
    for index, instant in enumerate(instants):
        if index % 2 == 0:
            moves.append(Move(edge, instant, moved, SELECT_START, f"{kind} to {tuple(moved)}"))
        else:
            moves.append(Move(edge, instant, start, SELECT_START, f"{kind} back to {tuple(start)}"))
        edge += UPDATE_CYCLES
    last = moves[-1]
    return Plan(name, start, SELECT_START, moves, last.edge + last.instant + SWEEP_TAIL_CYCLES, kind)


def split(instants, parts=SWEEP_DECKS):
    size = -(-len(instants) // parts)
    return [instants[index:index + size] for index in range(0, len(instants), size)]


def exchange_start(figures):
    """The code nearest the lock code at which fine has K steps to give and coarse one to take."""
    codes = (Code(r, c, f) for r in range(8) for c in range(4) for f in range(K, FINE_TOP + 1))
    return nearest(figures, codes, stage_delay_ps(figures, figures.lock))


def carry_start(figures):
    """The code nearest the lock code from which one fine step up carries into the next range,
    or None where that lies more than a coarse step from it: the loop then never carries its
    range at 533 MHz at this corner."""
    codes = [Code(r, 4, FINE_TOP) for r in range(7)]
    start = nearest(figures, codes, stage_delay_ps(figures, figures.lock))
    if abs(stage_delay_ps(figures, start) - stage_delay_ps(figures, figures.lock)) > figures.coarse_step_ps:
        return None
    return start


def exchange_plans(figures):
    start = exchange_start(figures)
    exchanged = Code(start[0], start[1] + 1, start[2] - K)
    return [sweep(f"exchange{number}", "exchange", start, exchanged, instants)
            for number, instants in enumerate(split(sweep_instants()), 1)]


def carry_plans(figures):
    start = carry_start(figures)
    if start is None:
        return []
    carried = move(start, True, 1)
    if carried[0] != start[0] + 1:
        raise deck.SimulationError(f"one step up from {tuple(start)} gives {tuple(carried)}, not a range carry")
    return [sweep(f"carry{number}", "carry", start, carried, instants)
            for number, instants in enumerate(split(sweep_instants()), 1)]


def p2_high_instant(figures):
    """The middle of p2's high time, in periods after a reference edge."""
    return (figures.ph1_arrival_ns * 1e-9 / PERIOD + 1 / 8 + 1 / 4) % 1


def glitch_plan(figures):
    """A climb of CLIMB_STEP fine steps (the largest lengthening step), the turn back to half a
    climb below the code climbed from (the largest shortening step on the running line), and a
    climb from there, with the strobe select moving between updates. The first climb starts from
    the code nearest the lock code at which it carries into the next range, if that lies within a
    coarse step of it; otherwise the loop never steps its range at 533 MHz, and the climb starts
    at the lock code."""
    lock = figures.lock
    target = stage_delay_ps(figures, lock)
    start = nearest(figures, (Code(r, 4, f) for r in range(7) for f in range(loop.FINE_CODES - CLIMB_STEP,
                                                                             FINE_TOP + 1)), target)
    if abs(stage_delay_ps(figures, start) - target) > figures.coarse_step_ps:
        start = lock
    climbed = move(start, True, CLIMB_STEP)
    turned = move(start, False, CLIMB_STEP // 2)
    again = move(turned, True, CLIMB_STEP)
    crossing = "across the range boundary " if climbed[0] != start[0] else ""

    # Each select change comes between two updates, in the middle of p2's high time
    edges = [FIRST_MOVE_EDGE + update * UPDATE_CYCLES for update in range(3)]
    select_instant = p2_high_instant(figures)
    moves = []
    select = SELECT_START
    steps = zip(edges, GLITCH_INSTANTS, [climbed, turned, again],
                [f"climb of {CLIMB_STEP} fine steps {crossing}to {tuple(climbed)}",
                 f"turn of {CLIMB_STEP + CLIMB_STEP // 2} fine steps down to {tuple(turned)}",
                 f"climb of {CLIMB_STEP} fine steps to {tuple(again)}"],
                [(2, "select p2 to p3 while p2 is high"), (1, "select p3 back to p2"),
                 (5, "select p2 to p6 while p2 is high")])
    for edge, instant, code, name, (new_select, select_name) in steps:
        moves.append(Move(edge, instant, code, select, name))
        select = new_select
        moves.append(Move(edge + UPDATE_CYCLES // 2, select_instant, code, select, select_name))
    last = moves[-1]
    return Plan("glitch", start, SELECT_START, moves, last.edge + last.instant + TAIL_CYCLES, "glitch")


def stopped_moves(edge, code, target):
    """A stopped move as the controller makes it, from the update that stops the line."""
    at = [edge + updates * UPDATE_CYCLES for updates in (0, STOP_CODES, STOP_HOLD, STOP_RESTART)]
    closed = dict(select=SELECT_START, open=False)
    return [Move(at[0], RAMP_INSTANT, code, name=f"line stopped at {tuple(code)}", run=False, **closed),
            Move(at[1], RAMP_INSTANT, target, name=f"codes to {tuple(target)}", run=False, **closed),
            Move(at[2], RAMP_INSTANT, target, name="hold: one edge loads every stage", run=False, hold=True,
                 **closed),
            Move(at[3], RAMP_INSTANT, target, name="line restarted", **closed)]


def ramp_plan(name, figures, start):
    """The controller's way from a start code to the lock code with the outputs closed, a stopped
    move where it shortens the line by more than a climb and a move at once otherwise, then the
    outputs opened at the lock code."""
    stopped, _ = approach(start, figures.lock)
    edge = RAMP_FIRST_EDGE
    if stopped:
        moves = stopped_moves(edge, start, figures.lock)
        edge += STOP_RESTART * UPDATE_CYCLES
    else:
        moves = [Move(edge, RAMP_INSTANT, figures.lock, SELECT_START, f"at once to {tuple(figures.lock)}",
                      open=False)]
    edge += UPDATE_CYCLES
    moves.append(Move(edge, RAMP_INSTANT, figures.lock, SELECT_START, "outputs opened"))
    return Plan(name, start, SELECT_START, moves, edge + RAMP_INSTANT + OPEN_CYCLES, "ramp", open=False)


def ramp_plans(figures):
    """A ramp deck for each start, but one stopped move at most: it goes straight to its target from
    a drained line whatever its start, so the first start, the longest line, stands for the rest."""
    found = []
    for name, start in RAMP_STARTS.items():
        stopped, _ = approach(start, figures.lock)
        if stopped and any(plan.moves[0].run is False for plan in found):
            continue
        found.append(ramp_plan(name, figures, start))
    return found


def plans(figures):
    return [glitch_plan(figures)] + exchange_plans(figures) + carry_plans(figures) + ramp_plans(figures)


# Deck

LEFT_OUT = ["xtdc", "xpd", "xbuf_arm"]


def copies():
    """What the TDC and the detector put on the nets that they share with the rest."""
    lines = ["* TDC input: its reference buffer", "xtdc_ck tdc_ckb ck vdd vss sg13g2_buf_2", "",
             "* detector inputs on t0 and t8"]
    for tap in ("t0", "t8"):
        lines += [f"xpd_in_{tap} pd_r_{tap} {tap} vdd vss sg13g2_buf_1",
                  f"xpd_clk_{tap} pd_c_{tap} {tap} vdd vss sg13g2_buf_1"]
    return lines


def switch_top(path):
    """The top level as the subcircuit walphase_switch, less LEFT_OUT, with their copies."""
    return line.cut_top(path, "switch", LEFT_OUT, copies())


def subcircuit(text, name):
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text.replace("\n+", " "))
    if not found:
        raise deck.SimulationError(f"the netlist has no .subckt {name}")
    return found[1].split(), found[2]


def select_states(netlist, selects):
    """.ic lines that start each multiplexer's enable latches at its select, as (instance,
    select) pairs. A branch's node hold is low while its phase is taken. The node names are
    read from the multiplexer's own subcircuit, so a redesign that renames them fails here."""
    _, body = subcircuit(netlist, "smux")
    holds = sorted({int(number) for number in re.findall(r"\bhold(\d+)\b", body)})
    if holds != list(range(8)):
        raise deck.SimulationError(f"smux holds latch nodes {holds}, not hold0 to hold7; the switch bench must follow it")
    return loop.mux_states(selects)


OUTPUT_LATCHES = ("xcatch", "xhigh", "xlow")


def output_states(netlist, opened):
    """.ic lines that start every output buffer's enable latches open or closed. At the DC point
    the taps are low, and the latch open only while its input is high holds whatever ngspice
    found. A buffer whose en is tied to vdd starts open. The latch names are read from obuf's own
    subcircuit, so a redesign that renames them fails here."""
    _, body = subcircuit(netlist, "obuf")
    found = set(re.findall(r"(?im)^\s*(x\w+)\s", body))
    if not set(OUTPUT_LATCHES) <= {name.lower() for name in found}:
        raise deck.SimulationError(f"obuf holds no latches {list(OUTPUT_LATCHES)}; the switch bench must follow it")
    _, top = subcircuit(netlist, "walphase")
    lines = []
    for words in (line.split() for line in top.split("\n")):
        if len(words) < 6 or words[-1].lower() != "obuf":
            continue
        high = opened or words[3].startswith("vdd")
        for latch in OUTPUT_LATCHES:
            node = f"xdut.{words[0].lower()}.{latch}"
            lines.append(f".ic v({node}.qint)={'{vdd}' if high else '0'} v({node}.qint_b)={'0' if high else '{vdd}'}")
    if not lines:
        raise deck.SimulationError("the top level holds no obuf")
    return lines


def levels(code, select, run=True, hold=False, opened=True):
    range_code, coarse, fine = code
    found = {f"r{index}": range_code > index for index in range(7)}
    found |= {f"c{index}": coarse > index for index in range(4)}
    found |= {f"f{index}": bool((fine >> index) & 1) for index in range(5)}
    found |= {f"s{index}": index == select for index in range(8)}
    found |= {"line_run": run, "line_hold": hold, "out_en": opened}
    return found


def move_levels(each):
    return levels(each.code, each.select, each.run, each.hold, each.open)


def changes(plan):
    """Every change of a controller output as (net, time, new level), the load toggle with
    each code move."""
    found = []
    now = levels(plan.code, plan.select, opened=plan.open)
    load = False
    for index, each in enumerate(plan.moves):
        at = move_time(each.edge, each.instant)
        after = move_levels(each)
        found += [(net, at, after[net]) for net in after if after[net] != now[net]]
        if is_code_move(plan, index):
            load = not load
            found.append(("load", at, load))
        now = after
    return found


def pwl(start, steps):
    if not steps:
        return "{vdd}" if start else "0"
    points = [(0.0, start)]
    for at, level in steps:
        points += [(at, points[-1][1]), (at + FLOP_EDGE_PS * 1e-12, level)]
    return "pwl(" + " ".join(f"{at * 1e9:.6f}n {'{vdd}' if level else '0'}" for at, level in points) + ")"


def source_lines(plan):
    start = levels(plan.code, plan.select, opened=plan.open) | {"load": False, "rx_en": True, "pd_en": True}
    steps = {net: [] for net in start}
    for net, at, level in changes(plan):
        steps[net].append((at, level))
    lines = []
    for net in start:
        lines += [f"v{net} {net}_flop 0 {pwl(start[net], steps[net])}", f"r{net} {net}_flop {net} {FLOP_OHMS:g}"]

    # The host reset, let go before the first reference edge
    release = FIRST_EDGE_NS * 1e-9 / 2
    lines += [f"vrst_n rst_n_flop 0 {pwl(False, [(release, True)])}", f"rrst_n rst_n_flop rst_n {FLOP_OHMS:g}"]
    return lines


def latch_node(stage, latch):
    return f"v({loop.latch_low_node(stage, latch)})"


LATCHES = ([f"xlatch{unit}" for unit in range(7)] + [f"xlatch_c{unit}" for unit in range(4)]
           + [f"xlatch_f{bit}" for bit in range(5)])


def reads(plan):
    """The instants at which the stages' latches are read, each with the code they must hold."""
    found = []
    for index, each in enumerate(plan.moves):
        if not is_code_move(plan, index):
            continue
        later = [move_time(other.edge, other.instant) for other in plan.moves[index + 1:]
                 if other.code != each.code]
        until = later[0] if later else move_time(plan.stop_edge, 0)
        found.append((until - READ_BEFORE_PS * 1e-12, each.code))
    return found


def read_name(number, stage, latch):
    return f"read{number}_{stage}_{latch.removeprefix('xlatch').lstrip('_')}"


def watched():
    return (["v(pad)", "v(xdut.t0)", "v(xdut.t8)", "v(xdut.ld_line)"]
            + [f"v(xdut.{net}_line)" for net in CODE_LINES] + [f"v({name})" for name in OUTPUTS])


def compose(corner, plan, top=None, source_stepping=False):
    subckt, ports = top or switch_top(corner.netlist)
    netlist = corner.netlist.read_text()
    stop_ns = move_time(plan.stop_edge, 0) * 1e9
    half = PERIOD / 2
    measures = []
    for number, (at, _) in enumerate(reads(plan), 1):
        for stage in range(1, 9):
            measures += [f"meas tran {read_name(number, stage, latch)} find {latch_node(stage, latch)} at={at:.6e}"
                         for latch in LATCHES]
    lines = [
        subckt,
        "",
        "vsupply vdd 0 {vdd}",
        "",
        "* reference pad: 50 ohm source, 100 ps edges",
        f"vreference source 0 pulse(0 {{vdd}} {FIRST_EDGE_NS}n 100p 100p {half - 100e-12:.6g} {PERIOD:.6g})",
        "rreference source pad 50",
        "cpad pad 0 100f",
        "",
        "* controller outputs: its flops' edges through their output resistance into the top level's kit buffers",
        *source_lines(plan),
        "",
        f"xdut {' '.join(ports[:-2])} vdd 0 walphase_switch",
        "",
        "* pins of the PHY",
        *[f"cload_{name} {name} 0 {loop.OUTPUT_LOAD_FF:g}f" for name in OUTPUTS],
        "",
        *loop.latch_states(plan.code),
        *select_states(netlist, [("xmux_clock", CLOCK_SELECT), ("xmux_strobe", plan.select)]),
        *loop.gate_states(),
        *output_states(netlist, plan.open),
        "",
        "* The receiver's enable passes a master-slave latch on the pad's edges, and would let the",
        "* first reference edge by. It starts on, as after a real reset.",
        ".ic v(xdut.xrx.m)=0 v(xdut.xrx.s)={vdd}",
        "",
        "* Gmin stepping first, and source stepping where it misses",
        ".option method=trap klu noopiter" + (" gminsteps=0" if source_stepping else ""),
        ".control",
        f"tran 1p {stop_ns:.6g}n 0 {RAMP_TMAX_PS if plan.kind == 'ramp' else TMAX_PS:g}p",
        "rusage all",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {plan.name}.txt {' '.join(watched())}",
        *measures,
        ".endc",
    ]
    return deck.compose(corner, f"walphase switch bench, {plan.name} deck", "\n".join(lines))


def run_deck(corner, plan, top):
    # Source stepping gave up on the top level with the gated outputs after about 250 s at slow,
    # where gmin stepping found the operating point in about 90 s, so gmin stepping goes first.
    try:
        return deck.run(corner, plan.name, compose(corner, plan, top), NICENESS)
    except deck.SimulationError:
        if "operating point could not be simulated" not in (corner.folder / f"{plan.name}.log").read_text():
            raise
        return deck.run(corner, plan.name, compose(corner, plan, top, source_stepping=True), NICENESS)


def run_decks(corner, planned, top):
    """Run the decks side by side, one ngspice thread each, and return each log by name."""
    jobs = int(os.environ.get(JOBS_VARIABLE, len(planned)))
    with concurrent.futures.ThreadPoolExecutor(max(1, min(jobs, len(planned)))) as pool:
        futures = {plan.name: pool.submit(run_deck, corner, plan, top) for plan in planned}
    return {name: future.result() for name, future in futures.items()}


# Measurements

def settled_at(time, values, final, band, start, stop):
    """The last instant in [start, stop] at which `values` is further than `band` from `final`,
    interpolated to the band's edge."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    inside = np.flatnonzero((time >= start) & (time <= stop))
    if inside.size < 2:
        raise measure.MeasurementError(f"no samples from {start:.6g} to {stop:.6g} s")
    away = inside[np.abs(values[inside] - final) > band]
    if away.size == 0:
        raise measure.MeasurementError(f"the signal stays within {band:g} of {final:g} from {start:.6g} s on")
    last = away[-1]
    if last == inside[-1]:
        raise measure.MeasurementError(f"the signal has not settled to {final:g} by {stop:.6g} s")
    edge = final + np.sign(values[last] - final) * band
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def left_at(time, values, level, band, start, stop):
    """The first instant in [start, stop] at which `values` is further than `band` from `level`,
    interpolated to the band's edge."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    inside = np.flatnonzero((time >= start) & (time <= stop))
    if inside.size < 2:
        raise measure.MeasurementError(f"no samples from {start:.6g} to {stop:.6g} s")
    away = inside[np.abs(values[inside] - level) > band]
    if away.size == 0:
        raise measure.MeasurementError(f"the signal stays within {band:g} of {level:g} from {start:.6g} to {stop:.6g} s")
    first = away[0]
    if first == inside[0]:
        raise measure.MeasurementError(f"the signal is already away from {level:g} at {start:.6g} s")
    edge = level + np.sign(values[first] - level) * band
    fraction = (edge - values[first - 1]) / (values[first] - values[first - 1])
    return float(time[first - 1] + fraction * (time[first] - time[first - 1]))


def held_code(values, number, stage, vdd):
    """The code that one stage's latches held at read `number`; each latch's read node is low for a one."""
    bits = {latch: values[read_name(number, stage, latch)] < vdd / 2 for latch in LATCHES}
    found = {f"r{unit}": bits[f"xlatch{unit}"] for unit in range(7)}
    found |= {f"c{unit}": bits[f"xlatch_c{unit}"] for unit in range(4)}
    found |= {f"f{bit}": bits[f"xlatch_f{bit}"] for bit in range(5)}
    return found


def check_landed(values, plan, vdd):
    """Every stage must hold each move's code by the next move; the moves that landed."""
    landed = 0
    for number, (at, code) in enumerate(reads(plan), 1):
        wanted = {net: level for net, level in levels(code, plan.select).items() if net in CODE_LINES}
        for stage in range(1, 9):
            held = held_code(values, number, stage, vdd)
            wrong = sorted(net for net in wanted if held[net] != wanted[net])
            if wrong:
                raise measure.MeasurementError(
                    f"{plan.name} deck: code {tuple(code)} did not land, stage {stage} holds {wrong} wrong "
                    f"at {at * 1e9:.3f} ns")
        landed += 1
    return landed


def code_moves(plan):
    return [(index, each) for index, each in enumerate(plan.moves) if is_code_move(plan, index)]


def moving_lines(before, after):
    old, new = levels(before, 0), levels(after, 0)
    return [net for net in CODE_LINES if old[net] != new[net]]


class Window(NamedTuple):
    settled: float  # last code line within the band of its new level (s)
    opened: float  # ld rises (s)
    closed: float  # ld falls (s)
    next_move: float  # first code line leaves its level for the next move, or None (s)
    entered: float = None  # the held edge enters the line, for a stopped move (s)


def stops(plan):
    """For each code move, the instant at which the line was stopped for it, or None where the
    line runs."""
    found = {}
    stopped = None
    for index, each in enumerate(plan.moves):
        at = move_time(each.edge, each.instant)
        if not each.run and stopped is None:
            stopped = at
        elif each.run:
            stopped = None
        if is_code_move(plan, index):
            found[index] = stopped
    return found


def load_windows(time, columns, vdd, plan):
    """The load window of each code move, against the code lines at the stages' latch inputs. On
    the running line ld must open after the move, once the lines have settled. For a stopped move
    ld opens with the stop, and the lines must settle before the held edge enters the line."""
    level, band = vdd / 2, SETTLE_BAND * vdd
    rises = measure.crossings(time, columns["v(xdut.ld_line)"], level, "rise")
    falls = measure.crossings(time, columns["v(xdut.ld_line)"], level, "fall")
    moves = code_moves(plan)
    if rises.size != len(moves) or falls.size != len(moves):
        raise measure.MeasurementError(f"{plan.name} deck: ld rose {rises.size} and fell {falls.size} times "
                                       f"for {len(moves)} code moves")
    stopped = stops(plan)
    if any(since is not None for since in stopped.values()):
        entries = measure.crossings(time, columns["v(xdut.t0)"], level, "rise")
    windows = []
    before = plan.code
    starts = [move_time(each.edge, each.instant) for _, each in moves]
    for number, (index, each) in enumerate(moves):
        at = starts[number]
        since = stopped[index]
        if not (since if since is not None else at) < rises[number] < falls[number]:
            raise measure.MeasurementError(f"{plan.name} deck: ld does not open after the move at {at * 1e9:.3f} ns")
        entered = None
        if since is not None:
            if rises[number] > at:
                raise measure.MeasurementError(f"{plan.name} deck: ld opens after the stopped move at {at * 1e9:.3f} ns")
            held = entries[(entries > at) & (entries < falls[number])]
            if held.size == 0:
                raise measure.MeasurementError(f"{plan.name} deck: no edge enters the line while ld is open after "
                                               f"the stopped move at {at * 1e9:.3f} ns")
            entered = float(held[0])
        lines = moving_lines(before, each.code)
        wanted = levels(each.code, 0)
        settled = max(settled_at(time, columns[f"v(xdut.{net}_line)"], vdd if wanted[net] else 0.0, band, at,
                                 entered if since is not None else rises[number]) for net in lines)
        following = None
        if number + 1 < len(moves):
            later = moves[number + 1][1]
            then = starts[number + 1]
            following = min(left_at(time, columns[f"v(xdut.{net}_line)"], vdd if wanted[net] else 0.0, band,
                                    then - PERIOD / 8, then + PERIOD)
                            for net in moving_lines(each.code, later.code))
        windows.append(Window(settled, float(rises[number]), float(falls[number]), following, entered))
        before = each.code
    return windows


def stopped_line(time, columns, vdd, plan):
    """A stopped move must drain the line and put exactly one edge into it: from the update after
    the stop until hold rises no edge enters, and from then until the restart exactly one."""
    level = vdd / 2
    entries = measure.crossings(time, columns["v(xdut.t0)"], level, "rise")
    checked = 0
    for index, each in enumerate(plan.moves):
        if each.run or (index and not plan.moves[index - 1].run):
            continue
        later = [move_time(other.edge, other.instant) for other in plan.moves[index + 1:]]
        hold = next((move_time(other.edge, other.instant) for other in plan.moves[index + 1:] if other.hold), None)
        restart = next((move_time(other.edge, other.instant) for other in plan.moves[index + 1:] if other.run), None)
        if hold is None or restart is None or not later:
            raise measure.MeasurementError(f"{plan.name} deck: the stop at move {index + 1} has no hold or restart")
        drained = move_time(each.edge, each.instant) + UPDATE_CYCLES * PERIOD
        stray = entries[(entries > drained) & (entries < hold)]
        if stray.size:
            raise measure.MeasurementError(f"{plan.name} deck: an edge enters the stopped line at {stray[0] * 1e9:.3f} ns")
        held = entries[(entries > hold) & (entries < restart)]
        if held.size != 1:
            raise measure.MeasurementError(f"{plan.name} deck: {held.size} edges enter the line while it is held")
        checked += 1
    return checked


def closed_outputs(time, columns, vdd, plan):
    """While out_en is low, from the third reference edge until two periods after the outputs
    open, no output may leave its low level; after that every output must pass pulses."""
    opening = [move_time(each.edge, each.instant) for each in plan.moves if each.open]
    if plan.open or not opening:
        return
    start = measure.crossings(time, columns["v(pad)"], vdd / 2, "rise")[SETTLE_EDGES]
    for name in OUTPUTS:
        values = np.asarray(columns[f"v({name})"], dtype=float)
        closed = (np.asarray(time) >= start) & (np.asarray(time) <= opening[0])
        if values[closed].max() > vdd / 2:
            raise measure.MeasurementError(f"{plan.name} deck: {name} passes an edge while out_en is low")
        rises = measure.crossings(time, values, vdd / 2, "rise")
        if np.count_nonzero(rises > opening[0]) < OPEN_CYCLES - 3:
            raise measure.MeasurementError(f"{plan.name} deck: {name} passes {np.count_nonzero(rises > opening[0])} "
                                           f"rising edges after out_en opens")


def state_delays(entering, leaving, windows, stop):
    """Line delay of each code state, the start code's and each move's, or None where no transit
    fits: the mean over the transits that enter the line once ld has closed on the state and
    leave it before ld opens again. ld opens every stage whose tap is high at once, so a transit
    still in the line then may meet the next code."""
    delays = measure.line_delays(entering, leaving)
    entering, leaving = entering[:delays.size], leaving[:delays.size]
    begins = [entering[SETTLE_EDGES]] + [window.closed for window in windows]
    ends = [window.opened for window in windows] + [stop]
    found = []
    for begin, end in zip(begins, ends):
        chosen = (entering >= begin) & (leaving <= end)
        found.append(float(np.mean(delays[chosen])) if chosen.any() else None)
    return found


def move_before(plan, instant):
    """The index of the last move made before an instant, or None."""
    made = [index for index, each in enumerate(plan.moves) if move_time(each.edge, each.instant) < instant]
    return made[-1] if made else None


def select_checks(time, columns, vdd, plan):
    """Every select change must come while the old phase is high, and the strobe must follow the
    new phase two periods later with the multiplexer's delay of the old one."""
    level = vdd / 2
    strobe = measure.crossings(time, columns["v(strobe)"], level, "rise")
    phases = {index: measure.crossings(time, columns[f"v({name})"], level, "rise")
              for index, name in enumerate(loop.PHASES)}

    def delay(select, edge):
        before = phases[select][phases[select] < edge]
        if before.size == 0:
            raise measure.MeasurementError(f"no rising edge of {loop.PHASES[select]} before the strobe's at {edge:.6g} s")
        return edge - before[-1]

    select = plan.select
    for each in plan.moves:
        if each.select == select:
            continue
        at = move_time(each.edge, each.instant)
        if measure.sample(time, columns[f"v({loop.PHASES[select]})"], [at])[0] < level:
            raise measure.MeasurementError(f"{plan.name} deck: {each.name} came while {loop.PHASES[select]} was low")
        old = delay(select, strobe[strobe < at][-1])
        later = strobe[strobe > at + 2 * PERIOD]
        if later.size == 0:
            raise measure.MeasurementError(f"{plan.name} deck: no strobe edge after {each.name}")
        new = delay(each.select, later[0])
        if abs(new - old) > PERIOD / 16:
            raise measure.MeasurementError(f"{plan.name} deck: after {each.name} the strobe follows its phase "
                                           f"{new * 1e12:.0f} ps late against {old * 1e12:.0f} ps before")
        select = each.select


def deck_figures(path, values, plan, figures, vdd):
    time, columns = measure.read_waveforms(path, watched())
    level = vdd / 2
    rises = measure.crossings(time, columns["v(pad)"], level, "rise")
    falls = measure.crossings(time, columns["v(pad)"], level, "fall")
    start = rises[SETTLE_EDGES]
    found = {"landed": check_landed(values, plan, vdd)}

    windows = load_windows(time, columns, vdd, plan)
    found["windows"] = windows
    entering, leaving = measure.line_edges(time, columns["v(xdut.t0)"], columns["v(xdut.t8)"], level)
    states = state_delays(entering, leaving, windows, time[-1])
    found["states"] = states

    # A ramp deck stops a long line before a transit fits at its start code, so it must show one
    # at its end, the lock code
    if plan.kind == "ramp":
        if states[-1] is None:
            raise measure.MeasurementError(f"{plan.name} deck: no transit of the line at the lock code")
    elif states[0] is None:
        raise measure.MeasurementError(f"{plan.name} deck: no transit of the line at the start code")
    else:
        found["lock_error"] = states[0] - PERIOD - line_offset_ps(figures, plan.code) * 1e-12

    found["narrowest"] = {name: measure.narrowest_pulse(time, columns[f"v({name})"], level, start)
                          for name in OUTPUTS}
    if plan.kind == "glitch":
        select_checks(time, columns, vdd, plan)
    elif plan.kind == "ramp":
        closed_outputs(time, columns, vdd, plan)
        found["stops"] = stopped_line(time, columns, vdd, plan)
    else:
        spreads = {}
        for name, phase in (("clock", loop.PHASES[CLOCK_SELECT]), ("strobe", loop.PHASES[plan.select])):
            begin = measure.crossings(time, columns[f"v({phase})"], level, "rise")[SETTLE_EDGES]
            for edge, references in (("rise", rises), ("fall", falls)):
                outputs = measure.crossings(time, columns[f"v({name})"], level, edge)
                delays = measure.edge_delays(references, outputs, PERIOD, begin)
                spreads[f"{name}_{edge}"] = measure.peak_to_peak(delays)
        found["spreads"] = spreads
    return found


def log_figure(output, label):
    found = re.search(rf"{label}\s*=\s*([\d.]+)", output)
    if not found:
        raise deck.SimulationError(f"the log gives no {label}")
    return float(found[1])


def children_cpu_s():
    times = os.times()
    return times.children_user + times.children_system


def check_tables(found, planned, figures):
    """Every deck's start code against the lock code of the tables, the ramp decks' far codes
    left out; a line too far from what they give means the lock code has moved. Returns the worst
    error (s)."""
    limit = STALE_LINE_STEPS * 8 * figures.fine_step_ps * 1e-12
    worst = 0.0
    for plan in (each for each in planned if each.kind != "ramp"):
        error = found[plan.name]["lock_error"]
        if abs(error) > limit:
            raise measure.MeasurementError(
                f"{plan.name} deck: the line at {tuple(plan.code)} is {error * 1e12:+.1f} ps off what the tables "
                f"give for lock code {tuple(figures.lock)}; the lock code has moved, so the tables must follow it")
        worst = max(worst, error, key=abs)
    return worst


def narrowest(found, planned):
    """The narrowest pulse over every deck and output, as (plan, output, pulse)."""
    return min(((plan, name, pulse) for plan in planned for name, pulse in found[plan.name]["narrowest"].items()),
               key=lambda entry: entry[2].width)


def run(corner):
    started = children_cpu_s()
    figures = corner_figures(corner.name)
    planned = plans(figures)
    top = switch_top(corner.netlist)
    logs = run_decks(corner, planned, top)
    found = {plan.name: deck_figures(corner.folder / f"{plan.name}.txt", deck.values(logs[plan.name]), plan, figures,
                                     corner.vdd)
             for plan in planned}
    lock_error = check_tables(found, planned, figures)

    plan, name, pulse = narrowest(found, planned)
    cause = move_before(plan, pulse.start + pulse.width)
    swept = [each for each in planned if each.kind in ("exchange", "carry")]
    kinds = sorted({each.kind for each in swept})
    spreads = {kind: max(max(found[each.name]["spreads"].values()) for each in swept if each.kind == kind)
               for kind in kinds}
    instants = {kind: len({move.instant for each in swept if each.kind == kind for move in each.moves})
                for kind in ("exchange", "carry")}
    windows = [window for each in planned for window in found[each.name]["windows"]]
    results = {
        "min_pulse_ps": pulse.width * 1e12,
        "exchange_pp_ps": max(spreads.values()) * 1e12,
        "code_instants": float(min(count for count in instants.values() if count)),
        "moves": float(sum(len(each.moves) for each in planned)),
        "min_pulse_output": float(OUTPUTS.index(name) + 1),
        "min_pulse_high": 1.0 if pulse.high else 0.0,
        "min_pulse_deck": float(planned.index(plan) + 1),
        "min_pulse_move": float(cause + 1) if cause is not None else 0.0,
    }
    for kind, spread in spreads.items():
        results[f"{kind}_moves_pp_ps"] = spread * 1e12
    for kind, count in instants.items():
        results[f"{kind}_instants"] = float(count)
    running = [window for window in windows if window.entered is None]
    held = [window for window in windows if window.entered is not None]
    results["settled_to_ld_ps"] = min(window.opened - window.settled for window in running) * 1e12
    if held:
        results["stopped_settled_to_edge_ps"] = min(window.entered - window.settled for window in held) * 1e12
    results["stopped_moves"] = float(sum(found[each.name].get("stops", 0) for each in planned))
    results["ld_to_next_move_ps"] = min(window.next_move - window.closed for window in windows
                                        if window.next_move is not None) * 1e12
    results["ld_high_min_ps"] = min(window.closed - window.opened for window in windows) * 1e12
    results["ld_high_max_ps"] = max(window.closed - window.opened for window in windows) * 1e12
    results["lock_error_ps"] = lock_error * 1e12
    for each in planned:
        deck_found = found[each.name]
        output, narrowest_there = min(deck_found["narrowest"].items(), key=lambda entry: entry[1].width)
        results[f"{each.name}_min_pulse_ps"] = narrowest_there.width * 1e12
        results[f"{each.name}_min_pulse_output"] = float(OUTPUTS.index(output) + 1)
        results[f"{each.name}_min_pulse_high"] = 1.0 if narrowest_there.high else 0.0
        for key, spread in deck_found.get("spreads", {}).items():
            results[f"{each.name}_{key}_pp_ps"] = spread * 1e12
        states = deck_found["states"]
        steps = [after - before for before, after in zip(states, states[1:]) if None not in (before, after)]
        if steps:
            results[f"{each.name}_line_step_ps"] = max(steps, key=abs) * 1e12
        results[f"{each.name}_timepoints"] = log_figure(logs[each.name], "Transient timepoints")
        results[f"{each.name}_analysis_s"] = log_figure(logs[each.name], r"Total analysis time \(seconds\)")
    results["lock_range"], results["lock_coarse"], results["lock_fine"] = map(float, figures.lock)
    results["cpu_s"] = children_cpu_s() - started

    # The moves in words, for the log
    if not instants["carry"]:
        print("no range carry lies within a coarse step of the lock code, so the loop never carries its range "
              "at 533 MHz at this corner and no carry deck runs", file=sys.stderr)
    for each in planned:
        output, narrowest_there = min(found[each.name]["narrowest"].items(), key=lambda entry: entry[1].width)
        print(f"{each.name} deck from {tuple(each.code)}, narrowest pulse {narrowest_there.width * 1e12:.1f} ps "
              f"{'high' if narrowest_there.high else 'low'} at {output}:", file=sys.stderr)
        for number, step in enumerate(each.moves, 1):
            print(f"  move {number} at reference edge {step.edge} + {step.instant:.3f} T: {step.name}",
                  file=sys.stderr)
        states = ", ".join("-" if delay is None else f"{delay * 1e12:.1f}" for delay in found[each.name]["states"])
        print(f"  line delay of each code state (ps): {states}", file=sys.stderr)
    where = f"after move {cause + 1} ({plan.moves[cause].name})" if cause is not None else "before any move"
    print(f"narrowest pulse: {pulse.width * 1e12:.1f} ps {'high' if pulse.high else 'low'} at {name}, "
          f"{plan.name} deck, {where}", file=sys.stderr)
    return results


def main(arguments):
    if arguments:
        print("usage: python3 -m walphase.switch", file=sys.stderr)
        return 2
    return deck.emit("switch", lambda: run(deck.Corner()))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
