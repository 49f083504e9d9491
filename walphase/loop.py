"""The loop bench: a settling run in the model, then two short runs on transistors started in lock."""

import concurrent.futures
import re

import numpy as np

from . import deck, measure
from . import fit as fitting

RANGE_LINES = [f"r{index}" for index in range(7)]
COARSE_LINES = [f"c{index}" for index in range(4)]
FINE_LINES = [f"f{index}" for index in range(5)]
SELECT_LINES = [f"s{index}" for index in range(8)]
TDC_LINES = [f"q{index}" for index in range(22)]
PHASES = [f"ph{index}" for index in range(1, 9)]
CODE_BITS = ([f"range_bin{index}" for index in range(3)] + [f"coarse_bin{index}" for index in range(3)]
             + [f"fine_bin{index}" for index in range(5)])
STATE_BITS = [f"state{index}" for index in range(3)]

# Each block's supply port of the top level, fed by a source of its own in the loop deck
BLOCK_SUPPLIES = {"receiver": "vdd_rx", "line": "vdd_line", "load": "vdd_load", "tdc": "vdd_tdc",
                  "detector": "vdd_pd", "outputs": "vdd_out", "multiplexers": "vdd_mux", "rest": "vdd"}
SUPPLIES = [*BLOCK_SUPPLIES.values(), "vss"]
SUPPLY_CURRENTS = {block: f"i(vsupply_{block})" for block in BLOCK_SUPPLIES}


PORTS = (["pad", "rx_en", "rst_n", "pd_en", "arm"] + RANGE_LINES + COARSE_LINES + FINE_LINES
         + ["load", "line_run", "line_hold", "out_en"] + SELECT_LINES
         + ["uclk", "early", "late", "win", "line_long", "line_short"] + TDC_LINES + PHASES + ["clock", "strobe"]
         + SUPPLIES)

# Controller through d_cosim, ports in the order of benches/ctrl_cosim.sv
CONTROLLER_INPUTS = ["uclk", "rst_n", "early", "late", "win", "line_long", "line_short"] + TDC_LINES
CONTROLLER_OUTPUTS = (["arm"] + RANGE_LINES + COARSE_LINES + FINE_LINES + ["load", "line_run", "line_hold", "out_en"]
                      + SELECT_LINES
                      + ["rx_en", "pd_en", "lock", "err"]
                      + CODE_BITS + STATE_BITS)

REFERENCE_HZ = 533e6
# Fine steps per coarse step: the register's reset value, the same at every corner
K_FINE_PER_COARSE = 21
FINE_CODES = 32
OUTPUT_LOAD_FF = 50.0
TMAX_PS = 10.0

# Settling run (model) and the whole run on transistors start six fine steps short of lock
PRESET_OFFSET_STEPS = -6
SETTLED_CYCLES = 16
FULL_RESET_RELEASE_NS = 4.0
FULL_STOP_NS = 150.0

# Short runs on transistors, both started locked: the step run STEP_FINE_STEPS above the lock code
# with the timed recount due at its first update, the hold run at the lock code as in service
STEP_FINE_STEPS = 1
PROBE_CYCLES = 3
PROBE_ROOM_STEPS = 4
SHORT_CYCLES = 10
HOLD_WINDOW_CYCLES = 8
FIRST_EDGE_NS = 1.0

# In service a timed recount comes once in 64 updates of four reference cycles
RECOUNT_INTERVAL_CYCLES = 256

# Harmonic run: a short hold run at a fine-heavy lock code, where the stage's falling edge lags its
# rising edge most, in range 0 where the band reaches it
HARMONIC_FINE = 26
HARMONIC_CYCLES = 6
HARMONIC_WINDOW_CYCLES = 4
SHORTEST_PERIOD = 1 / 533e6

# The harmonic check's flops in the detector: tap 3's copy, inverted, sampled on ck2 (t0's fall), and
# tap 5's copy, inverted, sampled on rc (t0's rise). Both copies are low at their clock at one period.
HARMONIC_INPUTS = {"v(xdut.xpd.h3_d)": "v(xdut.xpd.ck2)", "v(xdut.xpd.h5_d)": "v(xdut.xpd.rc)"}

WATCHED = (["v(xdut.p0)", "v(xdut.p8)", "v(uclk)", "v(lock)", "v(err)", "v(win)", "v(arm)", "v(clock)", "v(strobe)",
            "v(vdd)", *SUPPLY_CURRENTS.values(), "v(line_long)", "v(line_short)",
            *HARMONIC_INPUTS, *HARMONIC_INPUTS.values()]
           + [f"v({name})" for name in CODE_BITS + TDC_LINES])


class Code(tuple):
    """Range, coarse and fine code, with its position in fine steps along the line."""

    def __new__(cls, range_code, coarse, fine):
        return super().__new__(cls, (int(range_code), int(coarse), int(fine)))

    def position(self, k_value=K_FINE_PER_COARSE):
        range_code, coarse, fine = self
        return k_value * (4 * range_code + coarse) + fine

    def shifted(self, steps):
        """The code `steps` fine steps along, fine kept within its range."""
        range_code, coarse, fine = self
        if not 0 <= fine + steps < FINE_CODES:
            raise deck.SimulationError(f"fine code {fine} has no room for a step of {steps}")
        return Code(range_code, coarse, fine + steps)


def lock_code(stage, period):
    """The code whose stage delay is nearest T/8, from the stage bench at this corner, with room
    on both sides for the preset and the phase step."""
    target = period * 1e12 / 8 - stage["t0_rise_ps"]
    unit, coarse_step, fine_step = stage["range_unit_ps"], stage["coarse_step_ps"], stage["fine_step_ps"]
    room_below = max(-PRESET_OFFSET_STEPS, 0)
    room_above = STEP_FINE_STEPS + 2
    best = None
    for range_code in range(8):
        for coarse in range(5):
            fine = round((target - range_code * unit - coarse * coarse_step) / fine_step)
            if room_below <= fine <= FINE_CODES - 1 - room_above:
                error = abs(range_code * unit + coarse * coarse_step + fine * fine_step - target)
                if best is None or error < best[0]:
                    best = (error, Code(range_code, coarse, fine))
    if best is None:
        raise deck.SimulationError(f"no code gives a stage delay of {period * 1e12 / 8:.1f} ps with room to dither")
    return best[1]


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def controller_lines(mode, code, vdd, recount=False):
    range_code, coarse, fine = code
    arguments = ["./ctrl_cosim.vvp", f"+{mode}", f"+range={range_code}", f"+coarse={coarse}", f"+fine={fine}"]
    if recount:
        arguments.append("+recount")
    quoted = " ".join(f'"{argument}"' for argument in arguments)
    return [
        "* controller: RTL in Icarus through d_cosim",
        f".model ctrl_rtl d_cosim simulation=\"ivlng\" sim_args=[{quoted}] delay=50p",
        "* One threshold: a band between in_low and in_high passes x, and Verilog takes 0, x, 1 as two edges",
        f".model to_logic adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=5p fall_delay=5p",
        f".model to_volts dac_bridge out_low=0 out_high={vdd:.4g} out_undef={vdd / 2:.4g} t_rise=30p t_fall=30p",
        f"abridge_in [{' '.join(CONTROLLER_INPUTS)}] [{' '.join(name + '_d' for name in CONTROLLER_INPUTS)}] to_logic",
        f"actrl [{' '.join(name + '_d' for name in CONTROLLER_INPUTS)}] "
        f"[{' '.join(name + '_d' for name in CONTROLLER_OUTPUTS)}] ctrl_rtl",
        f"abridge_out [{' '.join(name + '_d' for name in CONTROLLER_OUTPUTS)}] [{' '.join(CONTROLLER_OUTPUTS)}] to_volts",
    ]


def latch_low_node(stage, name):
    """The node of one stage's code latch that is low for a one: a range latch's own tb output in
    the stage, node s inside every other latch."""
    if name.removeprefix("xlatch").isdigit():
        return f"xdut.xline.xstage{stage}.tb{name.removeprefix('xlatch')}"
    return f"xdut.xline.xstage{stage}.{name}.s"


def latch_states(code):
    """Start every stage's code latches at the start code. At the DC point the taps are low, so the
    latches hold whatever ngspice found, and a first edge through range 7 would be overtaken by the
    second."""
    range_code, coarse, fine = code
    levels = {f"xlatch{unit}": range_code > unit for unit in range(7)}
    levels |= {f"xlatch_c{unit}": coarse > unit for unit in range(4)}
    levels |= {f"xlatch_f{bit}": bool((fine >> bit) & 1) for bit in range(5)}
    lines = []
    for stage in range(1, 9):
        for name, high in levels.items():
            lines.append(f".ic v({latch_low_node(stage, name)})={'0' if high else '{vdd}'}")
    return lines


def gate_states():
    """Start the line gate running: run latched high and hold low. A deck whose reference starts
    high finds the gate's latches closed at the DC point, holding whatever ngspice found."""
    return [".ic v(xdut.xlgate.xrun.qint)={vdd} v(xdut.xlgate.xrun.qint_b)=0",
            ".ic v(xdut.xlgate.xhold.qint)=0 v(xdut.xlgate.xhold.qint_b)={vdd}"]


def output_latch_states(netlist, opened, left_out=()):
    """Start the enable latches of every output buffer open or closed, less those of the
    instances left out. Whichever way the deck starts, one of the three latches is closed at the DC
    point and holds whatever ngspice found."""
    from .switch import output_states

    return [line for line in output_states(netlist, opened)
            if not any(f"v(xdut.{name}." in line for name in left_out)]


# Multiplexer selects at the start: the clock takes phase 8, the strobe the register block's
# reset select, phase 2
CLOCK_SELECT = 7
STROBE_RESET_SELECT = 1


def mux_states(selects=(("xmux_clock", CLOCK_SELECT), ("xmux_strobe", STROBE_RESET_SELECT))):
    """Start each multiplexer's enable latches at its select, for (instance, select) pairs. At the
    DC point every tap is low, and the latches hold whatever ngspice found, so a branch other than
    the selected one could start enabled, or none. A branch's node hold is low while its phase is
    taken."""
    return [f".ic v(xdut.{instance}.hold{branch})={'0' if branch == select else '{vdd}'}"
            for instance, select in selects for branch in range(8)]


def compose(corner, mode, code, period, stop_ns, waves, recount=False):
    half = period / 2
    if mode == "preset":
        reset = [f"vreset reset_source 0 pwl(0 0 {FULL_RESET_RELEASE_NS}n 0 {FULL_RESET_RELEASE_NS + 0.1}n {{vdd}})"]
    else:
        reset = ["vreset reset_source 0 {vdd}"]
    lines = [
        "* Each block's supply has a source of its own, for its current. One source with 0 V sense",
        "* sources in series left the operating point without convergence.",
        *[f"vsupply_{block} {port} 0 {{vdd}}" for block, port in BLOCK_SUPPLIES.items()],
        "",
        "* reference pad: 50 ohm source, 100 ps edges",
        f"vreference source 0 pulse(0 {{vdd}} {FIRST_EDGE_NS}n 100p 100p {half - 100e-12:.6g} {period:.6g})",
        "rreference source pad 50",
        "cpad pad 0 100f",
        "",
        "* host reset, through the host's driver impedance",
        *reset,
        "rreset reset_source rst_n 1k",
        "",
        f"xdut {' '.join(PORTS[:-1])} 0 walphase",
        "",
        "* pins of the PHY",
        *[f"cload_{name} {name} 0 {OUTPUT_LOAD_FF}f" for name in PHASES + ["clock", "strobe"]],
        "",
        *controller_lines(mode, code, corner.vdd, recount),
        "",
        *latch_states(code),
        *gate_states(),
        *mux_states(),
        *output_latch_states(corner.netlist.read_text(), opened=mode != "preset"),
        "",
        "* KLU factors this matrix thirty times faster than the default solver",
        ".option method=trap klu",
        ".control",
        "* The bridges would cut trtol to 1 for the whole deck. At 7, the step limit keeps edges within",
        "* 0.8 ps of a trtol 1 run in a 5-cycle hold run at tt, on 12 % fewer iterations.",
        "set xtrtol=7",
        f"tran 1p {stop_ns:.6g}n 0 {TMAX_PS}p",
        "rusage all",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {waves} {' '.join(WATCHED)}",
        ".endc",
    ]
    return deck.compose(corner, f"walphase closed loop, {mode} start", "\n".join(lines))


def link_controller(corner):
    deck.link_built(corner, "ctrl_cosim.vvp")


def run_decks(corner, decks):
    """Run named decks side by side, one ngspice thread each; returns each log and its analysis time
    as ngspice counts it, since the CPU time of the process would hold its neighbours' too."""
    def one(name):
        output = deck.run(corner, name, decks[name])
        found = re.search(r"Total analysis time \(seconds\)\s*=\s*([0-9.]+)", output)
        return output, float(found[1]) if found else float("nan")

    with concurrent.futures.ThreadPoolExecutor(len(decks)) as pool:
        futures = {name: pool.submit(one, name) for name in decks}
    return {name: future.result() for name, future in futures.items()}


# Figures of a short run

def code_positions(time, columns, vdd, k_value=K_FINE_PER_COARSE):
    """Code position in fine steps at each update edge, from the controller's binary code lines."""
    samples = {name: measure.logic_samples(time, columns["v(uclk)"], columns[f"v({name})"], vdd) for name in CODE_BITS}

    def number(prefix, width):
        return sum(samples[f"{prefix}{index}"].astype(int) << index for index in range(width))

    return k_value * (4 * number("range_bin", 3) + number("coarse_bin", 3)) + number("fine_bin", 5)


def correction_sign(positions, start_position):
    """Sign of the controller's first move away from the start position: +1 longer, -1 shorter."""
    positions = np.asarray(positions)
    moved = np.flatnonzero(positions != start_position)
    if moved.size == 0:
        raise measure.MeasurementError(f"the code never moved from position {start_position}")
    return int(np.sign(positions[moved[0]] - start_position))


def tdc_count(time, columns, vdd):
    """The count the controller read: taps set at the update edge at which it dropped arm."""
    uclk_edges = measure.crossings(time, columns["v(uclk)"], vdd / 2, "rise")
    uclk_edges = uclk_edges[(uclk_edges - 20e-12 >= time[0]) & (uclk_edges + 300e-12 <= time[-1])]
    before = measure.sample(time, columns["v(arm)"], uclk_edges - 20e-12) > vdd / 2
    after = measure.sample(time, columns["v(arm)"], uclk_edges + 300e-12) > vdd / 2
    reads = np.flatnonzero(before & ~after)
    if reads.size == 0:
        raise measure.MeasurementError("the TDC was never read: arm did not fall at an update edge")
    edge = uclk_edges[reads[0]] - 20e-12
    taps = [measure.sample(time, columns[f"v({name})"], np.array([edge]))[0] > vdd / 2 for name in TDC_LINES]
    count = int(sum(taps))
    if any(taps[count:]):
        raise measure.MeasurementError(f"TDC taps are not a thermometer code: {[int(tap) for tap in taps]}")
    return count


def settling_cycles(errors, final_error):
    """Reference cycles until the phase error has come half way from its first whole cycle (cycle 1)
    to its final mean, interpolated. Cycle 0 leaves the line from the DC point and is skipped."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 3 or not np.all(np.isfinite(errors)):
        raise measure.MeasurementError("too few phase errors to find the settling of a step")
    half = (errors[1] + final_error) / 2
    offsets = errors - half
    if offsets[1] == 0:
        raise measure.MeasurementError("the run starts without a phase step")
    crossed = np.flatnonzero(np.sign(offsets[2:]) != np.sign(offsets[1])) + 2
    if crossed.size == 0:
        raise measure.MeasurementError("the phase error never comes half way to its final mean")
    after = int(crossed[0])
    return after - 1 + offsets[after - 1] / (offsets[after - 1] - offsets[after])


def probe_error(waves, period, vdd, start):
    """Mean phase error (s) of the whole cycles of a probe run, before the controller moves the code."""
    time, columns = measure.read_waveforms(waves, WATCHED)
    entering, leaving = measure.line_edges(time, columns["v(xdut.p0)"], columns["v(xdut.p8)"], vdd / 2)
    errors = measure.phase_errors(entering, leaving, period)
    if errors.size < 2:
        raise measure.MeasurementError(f"the probe run left {errors.size} edges at the line output")
    positions = code_positions(time, columns, vdd)
    if np.any(positions != start.position()):
        raise measure.MeasurementError("the controller moved the code during the probe run")
    return float(np.mean(errors[1:]))


def in_window(time, columns, vdd):
    """The detector's window at every update edge after the first, whose decision comes from the DC point."""
    window = measure.logic_samples(time, columns["v(uclk)"], columns["v(win)"], vdd)
    return bool(window.size > 1 and window[1:].all())


def lock_held(time, columns, vdd):
    locked = measure.logic_samples(time, columns["v(uclk)"], columns["v(lock)"], vdd)
    flagged = measure.logic_samples(time, columns["v(uclk)"], columns["v(err)"], vdd)
    return bool(locked.size and locked.all() and not flagged.any())


def harmonic_figures(time, columns, vdd, start, stop, period):
    """The harmonic check at one period: updates after the first at which either flag was high (the
    first samples a line still filling, and the controller skips it), and its flops' margins at the
    clock edges in [start, stop].

    Tap 3's flop samples tap 3 inverted on t0's fall. At one period tap 3 rises T/8 before t0 falls,
    so the copy's last edge before the clock is that rise, and the one-period margin is the time from
    that edge to the clock. With the line at 1.5 periods of a reference of period P, tap 3 rises 9P/16
    after t0 and so lands P/16 + (T/8 - margin) after t0's fall at P/2, since the copy and the clock
    keep their skew and no falling edge of a tap enters. P is no shorter than the band's shortest
    period, which we take. Tap 5's copy is inverted and low at t0's rise, and rises with tap 5's fall
    after it: that time is tap 5's hold."""
    flags = (measure.logic_samples(time, columns["v(uclk)"], columns["v(line_long)"], vdd)
             | measure.logic_samples(time, columns["v(uclk)"], columns["v(line_short)"], vdd))[1:]
    found = {"harmonic_flags": float(flags.sum())}
    clocks, edges = {}, {}
    for name, clock_name in HARMONIC_INPUTS.items():
        clock = measure.crossings(time, columns[clock_name], vdd / 2, "rise")
        clock = clock[(clock >= start) & (clock <= stop)]
        if clock.size == 0:
            raise measure.MeasurementError(f"no edge of {clock_name} in the window")
        if np.any(measure.sample(time, columns[name], clock) > vdd / 2):
            return found | {"harmonic_one_period_ps": 0.0, "harmonic_long_ps": 0.0, "harmonic_tap5_hold_ps": 0.0}
        clocks[name] = clock
        edges[name] = np.sort(np.concatenate([measure.crossings(time, columns[name], vdd / 2, edge)
                                              for edge in ("rise", "fall")]))

    tap3, tap5 = edges["v(xdut.xpd.h3_d)"], edges["v(xdut.xpd.h5_d)"]
    clock3, clock5 = clocks["v(xdut.xpd.h3_d)"], clocks["v(xdut.xpd.h5_d)"]
    before = np.searchsorted(tap3, clock3) - 1
    after = np.searchsorted(tap5, clock5)
    if before.min() < 0 or after.max() >= tap5.size:
        raise measure.MeasurementError("a harmonic check clock edge without its tap edge")
    one_period = clock3 - tap3[before]
    long = SHORTEST_PERIOD / 16 + period / 8 - one_period
    return found | {"harmonic_one_period_ps": float(one_period.min()) * 1e12,
                    "harmonic_long_ps": float(long.min()) * 1e12,
                    "harmonic_tap5_hold_ps": float((tap5[after] - clock5).min()) * 1e12}


def harmonic_worst(*figures):
    """The least harmonic check margin of the runs' figures."""
    parts = ("harmonic_one_period_ps", "harmonic_long_ps", "harmonic_tap5_hold_ps")
    return min(found[part] for found in figures for part in parts)


def block_powers(time, columns, start, stop):
    """Power (mW) of each block's supply over the window."""
    return {block: measure.supply_power_mw(time, columns["v(vdd)"], columns[current], start, stop)
            for block, current in SUPPLY_CURRENTS.items()}


def tdc_energy_pj(time, columns):
    """Energy (pJ) of a whole run on the TDC's supply, which also feeds its arm buffer."""
    return measure.supply_energy_pj(time, columns["v(vdd)"], columns[SUPPLY_CURRENTS["tdc"]])


def recount_energy_pj(step, hold):
    """A recount's energy: the step run recounts at its first update and the hold run does not, and
    their reference and TDC are the same, so the TDC supply's energy over the same span of both
    differs by the recount alone."""
    if not np.allclose(step["span"], hold["span"], rtol=0, atol=1e-12):
        raise measure.MeasurementError(f"the step and hold runs span {step['span']} and {hold['span']} s")
    return measure.event_energy_pj(step["tdc_energy_pj"], hold["tdc_energy_pj"])


def step_run_figures(waves, period, vdd, start):
    time, columns = measure.read_waveforms(waves, WATCHED)
    entering, leaving = measure.line_edges(time, columns["v(xdut.p0)"], columns["v(xdut.p8)"], vdd / 2)
    positions = code_positions(time, columns, vdd)
    return {
        "errors": measure.phase_errors(entering, leaving, period),
        "count": tdc_count(time, columns, vdd),
        "sign": correction_sign(positions, start.position()),
        "held": lock_held(time, columns, vdd),
        "span": (time[0], time[-1]),
        "tdc_energy_pj": tdc_energy_pj(time, columns),
    }


def hold_run_figures(waves, period, vdd):
    time, columns = measure.read_waveforms(waves, WATCHED)
    entering, leaving = measure.line_edges(time, columns["v(xdut.p0)"], columns["v(xdut.p8)"], vdd / 2)
    if len(leaving) < HOLD_WINDOW_CYCLES + 1:
        raise measure.MeasurementError(f"only {len(leaving)} edges left the line")
    if columns["v(arm)"].max() > vdd / 2:
        raise measure.MeasurementError("the TDC was armed in the hold run, which starts with no recount due")
    start = entering[len(leaving) - HOLD_WINDOW_CYCLES]
    stop = entering[len(leaving) - 1] + period / 2
    clock = [measure.crossings(time, columns["v(clock)"], vdd / 2, edge) for edge in ("rise", "fall")]
    strobe = [measure.crossings(time, columns["v(strobe)"], vdd / 2, edge) for edge in ("rise", "fall")]
    duty = max(measure.duty_error(*clock, period, start, stop), measure.duty_error(*strobe, period, start, stop))
    blocks = block_powers(time, columns, start, stop)
    return {
        "held": lock_held(time, columns, vdd),
        "in_window": in_window(time, columns, vdd),
        "line_delay_periods": measure.line_delay_periods(entering, leaving, start, stop),
        "phase_error_ps": measure.static_phase_error(entering, leaving, start, stop) * 1e12,
        "dither_pp_ps": measure.dither_peak_to_peak(entering, leaving, start, stop) * 1e12,
        **{f"power_{block}_mw": value for block, value in blocks.items()},
        "power_hold_mw": sum(blocks.values()),
        "strobe_shift_error_ps": measure.strobe_shift_error(clock[0], strobe[0], period, start, stop) * 1e12,
        "duty_error_pct": duty * 100,
        "span": (time[0], time[-1]),
        "tdc_energy_pj": tdc_energy_pj(time, columns),
    } | harmonic_figures(time, columns, vdd, start, stop, period)


def harmonic_run_figures(waves, period, vdd):
    time, columns = measure.read_waveforms(waves, WATCHED)
    entering, leaving = measure.line_edges(time, columns["v(xdut.p0)"], columns["v(xdut.p8)"], vdd / 2)
    if len(leaving) < HARMONIC_WINDOW_CYCLES + 1:
        raise measure.MeasurementError(f"only {len(leaving)} edges left the line in the harmonic run")
    start = entering[len(leaving) - HARMONIC_WINDOW_CYCLES]
    stop = entering[len(leaving) - 1] + period / 2
    return {
        "held": lock_held(time, columns, vdd),
        "line_delay_periods": measure.line_delay_periods(entering, leaving, start, stop),
    } | harmonic_figures(time, columns, vdd, start, stop, period)


def harmonic_code(line, line_offset_ps):
    """The fine-heavy code for the harmonic run and the period (s) at which it is the lock code: the
    fitted line's delay there plus the offset that the probe found. It is the shortest such code
    whose reference lies in the band, which is in range 0 where range 0 reaches the band."""
    for range_code in range(8):
        for coarse in range(5):
            code = Code(range_code, coarse, HARMONIC_FINE)
            period = (line.line_ps(code) + line_offset_ps) * 1e-12
            if period >= SHORTEST_PERIOD:
                return code, period
    raise deck.SimulationError(f"no code with fine {HARMONIC_FINE} reaches a period of {SHORTEST_PERIOD * 1e12:.0f} ps")


def settling_error_pct(transistor_errors, model_errors, final_error, model_final_error):
    transistor = settling_cycles(transistor_errors, final_error)
    model_cycles = settling_cycles(model_errors, model_final_error)
    return 100 * abs(transistor - model_cycles) / model_cycles, transistor, model_cycles


def run(corner, frequency=REFERENCE_HZ):
    """Probe run on transistors at the model's lock code, settling run in the model corrected by the
    probe, then the step, hold and harmonic runs on transistors, side by side."""
    from . import model

    period = 1 / frequency
    stop_ns = FIRST_EDGE_NS + SHORT_CYCLES * period * 1e9
    link_controller(corner)

    # The probe needs the line alone, so it starts when the stage deck ends. The TDC, detector and
    # divider decks are needed only after it. The model bench at the corner runs the same four decks,
    # and each is run once for both.
    decks = model.block_decks(corner, drift=False)
    with concurrent.futures.ThreadPoolExecutor(len(decks)) as pool:
        blocks = {name: pool.submit(model.run_block, corner, name, text) for name, text in decks.items()}
        line = fitting.fit_line(fitting.stage_points(deck.values(blocks["stage"].result())))

        # The stage bench does not see the line's own loads and drive, so the line's delay at the
        # model's lock code comes from a short run of the whole deck. The lock code keeps the probe's
        # range and coarse code, whose error the probe has measured, and moves fine by that error
        # over the line step; the model's t0 moves to match.
        guess = model_lock_code(line, period, PROBE_ROOM_STEPS)
        probe_stop_ns = FIRST_EDGE_NS + PROBE_CYCLES * period * 1e9
        probe_logs = run_decks(corner, {"probe": compose(corner, "locked", guess, period, probe_stop_ns, "probe.txt")})
        figures = {name: deck.values(output.result()) for name, output in blocks.items()}

    fitted = model.parameters_from(corner.name, figures)
    probe_ps = probe_error(corner.folder / "probe.txt", period, corner.vdd, guess) * 1e12
    lock = probe_correction(line, guess, probe_ps)
    line_offset_ps = probe_ps - (line.line_ps(guess) - period * 1e12)
    parameters = model.with_line_offset(fitted, line_offset_ps)

    settling = model.settling_run(parameters, frequency, lock.shifted(PRESET_OFFSET_STEPS))
    start = lock.shifted(STEP_FINE_STEPS)
    harmonic_lock, harmonic_period = harmonic_code(line, line_offset_ps)
    harmonic_stop_ns = FIRST_EDGE_NS + HARMONIC_CYCLES * harmonic_period * 1e9
    logs = run_decks(corner, {
        "step": compose(corner, "locked", start, period, stop_ns, "step.txt", recount=True),
        "hold": compose(corner, "locked", lock, period, stop_ns, "hold.txt"),
        "harmonic": compose(corner, "locked", harmonic_lock, harmonic_period, harmonic_stop_ns, "harmonic.txt"),
    })
    logs |= probe_logs
    step = step_run_figures(corner.folder / "step.txt", period, corner.vdd, start)
    hold = hold_run_figures(corner.folder / "hold.txt", period, corner.vdd)
    harmonic = harmonic_run_figures(corner.folder / "harmonic.txt", harmonic_period, corner.vdd)

    # Power in service: the hold window, with one recount's energy spread over the cycles between
    # recounts
    recount_pj = recount_energy_pj(step, hold)
    power_mw = measure.average_power_mw(hold["power_hold_mw"], recount_pj, period, RECOUNT_INTERVAL_CYCLES)

    expected_count = model.tdc_count(parameters, period)
    model_errors = model.phase_step(parameters, frequency, start, SHORT_CYCLES)
    model_final = model.static_phase_error(parameters, frequency)
    error_pct, transistor_cycles, model_cycles = settling_error_pct(
        step["errors"] * 1e12, model_errors, hold["phase_error_ps"], model_final)

    right_count = step["count"] == expected_count
    right_sign = step["sign"] == -int(np.sign(STEP_FINE_STEPS))
    locked = (bool(settling["locked"]) and step["held"] and hold["held"] and hold["in_window"]
              and hold["harmonic_flags"] == 0 and right_count and right_sign)
    found = {key: value for key, value in hold.items() if key not in ("held", "in_window", "span", "tdc_energy_pj")}
    found |= {f"harmonic_run_{key.removeprefix('harmonic_')}": value for key, value in harmonic.items()
              if key.startswith("harmonic_")}
    found |= {
        "power_mw": power_mw,
        "recount_energy_pj": recount_pj,
        "harmonic_margin_worst_ps": harmonic_worst(hold, harmonic),
        "harmonic_run_lock_held": 1.0 if harmonic["held"] else 0.0,
        "harmonic_run_line_delay_periods": harmonic["line_delay_periods"],
        "harmonic_run_reference_mhz": 1e-6 / harmonic_period,
        "harmonic_run_range": float(harmonic_lock[0]), "harmonic_run_coarse": float(harmonic_lock[1]),
        "harmonic_run_fine": float(harmonic_lock[2]),
        "locked": 1.0 if locked else 0.0,
        "settling_error_pct": error_pct,
        "settling_run_locked": 1.0 if settling["locked"] else 0.0,
        "settling_run_lock_cycles": float(settling["lock_cycles"]),
        "step_run_lock_held": 1.0 if step["held"] else 0.0,
        "hold_run_lock_held": 1.0 if hold["held"] else 0.0,
        "hold_run_in_window": 1.0 if hold["in_window"] else 0.0,
        "step_run_tdc_count": float(step["count"]),
        "model_tdc_count": float(expected_count),
        "step_run_correction_sign": float(step["sign"]),
        "step_run_settling_cycles": transistor_cycles,
        "model_settling_cycles": model_cycles,
        "probe_run_phase_error_ps": probe_ps,
        "line_offset_ps": line_offset_ps,
        "lock_range": float(lock[0]), "lock_coarse": float(lock[1]), "lock_fine": float(lock[2]),
    }
    for name, (output, cpu) in logs.items():
        points = re.search(r"Transient timepoints\s*=\s*(\d+)", output)
        found[f"{name}_run_timepoints"] = float(points[1]) if points else float("nan")
        found[f"{name}_run_analysis_s"] = cpu
    return found


def model_lock_code(line, period, room=0):
    """The code whose delay in the fitted line lies nearest one period, with room on both sides of
    its fine code for the preset and the phase step, and `room` fine steps more."""
    from . import model

    room_below = max(-PRESET_OFFSET_STEPS, 0) + room
    room_above = STEP_FINE_STEPS + 2 + room
    best = None
    for code in model.every_code():
        if room_below <= code[2] <= FINE_CODES - 1 - room_above:
            error = abs(line.line_ps(code) - period * 1e12)
            if best is None or error < best[0]:
                best = (error, Code(*code))
    if best is None:
        raise deck.SimulationError("no code of the model has room to dither")
    return best[1]


def probe_correction(line, probed, error_ps):
    """The code whose line lies nearest one period, from a probe's phase error (ps, line long when
    positive) at the probed code: fine moves by the error over the fitted line's step there."""
    step_ps = line.line_ps(probed.shifted(1)) - line.line_ps(probed)
    if not step_ps > 0:
        raise deck.SimulationError(f"the model's line step at {tuple(probed)} is {step_ps:.2f} ps")
    return probed.shifted(-int(round(error_ps / step_ps)))


def full_run_figures(waves, period, vdd):
    time, columns = measure.read_waveforms(waves, WATCHED)
    entering, leaving = measure.line_edges(time, columns["v(xdut.p0)"], columns["v(xdut.p8)"], vdd / 2)
    if min(len(entering), len(leaving)) < SETTLED_CYCLES + 8:
        raise measure.MeasurementError(f"only {len(leaving)} cycles left the line")
    errors = measure.phase_errors(entering, leaving, period)
    try:
        settled = {"settling_cycle": float(measure.settling_cycle(errors, 20e-12, SETTLED_CYCLES))}
    except measure.MeasurementError:
        settled = {}
    start = entering[len(leaving) - SETTLED_CYCLES]
    stop = entering[len(leaving) - 1] + period / 2

    updates = measure.logic_samples(time, columns["v(uclk)"], columns["v(lock)"], vdd)
    in_window = measure.logic_samples(time, columns["v(uclk)"], columns["v(win)"], vdd)
    error_flag = measure.logic_samples(time, columns["v(uclk)"], columns["v(err)"], vdd)
    last_updates = SETTLED_CYCLES // 4
    locked = (bool(settled) and measure.last_samples_high(updates, last_updates)
              and measure.last_samples_high(in_window, last_updates) and not any(error_flag))

    clock = [measure.crossings(time, columns["v(clock)"], vdd / 2, edge) for edge in ("rise", "fall")]
    strobe = [measure.crossings(time, columns["v(strobe)"], vdd / 2, edge) for edge in ("rise", "fall")]
    duty = max(measure.duty_error(*clock, period, start, stop), measure.duty_error(*strobe, period, start, stop))
    return {
        "locked": 1.0 if locked else 0.0,
        "line_delay_periods": measure.line_delay_periods(entering, leaving, start, stop),
        "phase_error_ps": measure.static_phase_error(entering, leaving, start, stop) * 1e12,
        "dither_pp_ps": measure.dither_peak_to_peak(entering, leaving, start, stop) * 1e12,
        "power_mw": sum(block_powers(time, columns, start, stop).values()),
        "strobe_shift_error_ps": measure.strobe_shift_error(clock[0], strobe[0], period, start, stop) * 1e12,
        "duty_error_pct": duty * 100,
        "lock_updates": float(sum(updates)),
    } | settled


def run_full(corner, stage, frequency=REFERENCE_HZ):
    period = 1 / frequency
    preset = lock_code(stage, period).shifted(PRESET_OFFSET_STEPS)
    link_controller(corner)
    logs = run_decks(corner, {"full": compose(corner, "preset", preset, period, FULL_STOP_NS, "full.txt")})
    found = full_run_figures(corner.folder / "full.txt", period, corner.vdd)
    output, cpu = logs["full"]
    points = re.search(r"Transient timepoints\s*=\s*(\d+)", output)
    found["preset_range"], found["preset_coarse"], found["preset_fine"] = map(float, preset)
    found["full_run_timepoints"] = float(points[1]) if points else float("nan")
    found["full_run_analysis_s"] = cpu
    return found
