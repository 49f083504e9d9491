"""The closed loop on transistors: walphase with the controller RTL through d_cosim."""

import os
import re

from . import deck, measure

RANGE_LINES = [f"r{index}" for index in range(7)]
COARSE_LINES = [f"c{index}" for index in range(4)]
FINE_LINES = [f"f{index}" for index in range(31)]
SELECT_LINES = [f"s{index}" for index in range(8)]
TDC_LINES = [f"q{index}" for index in range(22)]
PHASES = [f"ph{index}" for index in range(1, 9)]

PORTS = (["pad", "rx_en", "rst_n", "pd_en", "arm"] + RANGE_LINES + COARSE_LINES + FINE_LINES + SELECT_LINES
         + ["uclk", "early", "late", "win"] + TDC_LINES + PHASES + ["clock", "strobe", "vdd", "vss"])

# Fine steps per coarse step: the register's reset value, the same at every corner
K_FINE_PER_COARSE = 23
PRESET_OFFSET_STEPS = -6
RESET_RELEASE_NS = 4.0
SETTLED_CYCLES = 16
STOP_NS = 150.0
TMAX_PS = 10.0
OUTPUT_LOAD_FF = 50.0

WATCHED = ["v(xdut.p0)", "v(xdut.p8)", "v(uclk)", "v(lock)", "v(err)", "v(win)", "v(clock)", "v(strobe)",
           "v(vdd)", "i(vsupply)"] + [f"v(fine_bin{index})" for index in range(5)]


def lock_code(stage, period):
    """The code whose stage delay is nearest T/8, from the stage bench at this corner."""
    target = period * 1e12 / 8 - stage["t0_rise_ps"]
    unit, coarse_step, fine_step = stage["range_unit_ps"], stage["coarse_step_ps"], stage["fine_step_ps"]
    best = None
    for range_code in range(8):
        for coarse in range(5):
            fine = round((target - range_code * unit - coarse * coarse_step) / fine_step)
            if -PRESET_OFFSET_STEPS <= fine <= 29:
                error = abs(range_code * unit + coarse * coarse_step + fine * fine_step - target)
                if best is None or error < best[0]:
                    best = (error, range_code, coarse, fine)
    if best is None:
        raise deck.SimulationError(f"no code gives a stage delay of {period * 1e12 / 8:.1f} ps with room to dither")
    return best[1:]


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def controller_lines(preset, k_value, vdd):
    range_code, coarse, fine = preset
    lines = [
        "* controller: RTL in Icarus through d_cosim",
        '.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["./ctrl_cosim.vvp"] delay=50p',
        "* One threshold: a band between in_low and in_high passes x, and Verilog takes 0, x, 1 as two edges",
        f".model to_logic adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=5p fall_delay=5p",
        f".model to_volts dac_bridge out_low=0 out_high={vdd:.4g} out_undef={vdd / 2:.4g} t_rise=30p t_fall=30p",
        ".model tie_high d_pullup",
        ".model tie_low d_pulldown",
    ]
    sensed = ["uclk", "rst_n", "early", "late", "win"] + TDC_LINES
    lines.append(f"abridge_in [{' '.join(sensed)}] [{' '.join(name + '_d' for name in sensed)}] to_logic")
    constants = {}
    for name, value, width in (("preset_range", range_code, 3), ("preset_coarse", coarse, 3),
                               ("preset_fine", fine, 5), ("k", k_value, 5)):
        for index, bit in enumerate(bits(value, width)):
            constants[f"{name}{index}_d"] = bit
    constants["preset_en_d"] = 1
    for node, bit in constants.items():
        lines.append(f"atie_{node} {node} {'tie_high' if bit else 'tie_low'}")
    inputs = ([name + "_d" for name in sensed] + ["preset_en_d"] + [f"preset_range{i}_d" for i in range(3)]
              + [f"preset_coarse{i}_d" for i in range(3)] + [f"preset_fine{i}_d" for i in range(5)]
              + [f"k{i}_d" for i in range(5)])
    outputs = (["arm"] + RANGE_LINES + COARSE_LINES + FINE_LINES + [f"range_bin{i}" for i in range(3)]
               + [f"coarse_bin{i}" for i in range(3)] + [f"fine_bin{i}" for i in range(5)]
               + ["lock", "err"] + [f"state{i}" for i in range(3)] + SELECT_LINES + ["rx_en", "pd_en"])
    lines.append(f"actrl [{' '.join(inputs)}] [{' '.join(name + '_d' for name in outputs)}] ctrl_rtl")
    lines.append(f"abridge_out [{' '.join(name + '_d' for name in outputs)}] [{' '.join(outputs)}] to_volts")
    return lines


def latch_states(range_code):
    """Start every stage's range latch at the preset code: a DC point with the taps low leaves the
    slaves in any state, and a first edge through range 7 would be overtaken by the second."""
    lines = []
    for stage in range(1, 9):
        for unit in range(7):
            level = "0" if range_code > unit else "{vdd}"
            lines.append(f".ic v(xdut.xline.xstage{stage}.xlatch{unit}.s)={level}")
    return lines


def compose(corner, preset, period):
    half = period / 2
    lines = [
        "* supply, sensed for power",
        "vsupply vdd 0 {vdd}",
        "",
        "* reference pad: 50 ohm source, 100 ps edges",
        f"vreference source 0 pulse(0 {{vdd}} 1n 100p 100p {half - 100e-12:.6g} {period:.6g})",
        "rreference source pad 50",
        "cpad pad 0 100f",
        "",
        "* host reset, through the host's driver impedance",
        f"vreset reset_source 0 pwl(0 0 {RESET_RELEASE_NS}n 0 {RESET_RELEASE_NS + 0.1}n {{vdd}})",
        "rreset reset_source rst_n 1k",
        "",
        f"xdut {' '.join(PORTS[:-2])} vdd 0 walphase",
        "",
        "* pins of the PHY",
        *[f"cload_{name} {name} 0 {OUTPUT_LOAD_FF}f" for name in PHASES + ["clock", "strobe"]],
        "",
        *controller_lines(preset, K_FINE_PER_COARSE, corner.vdd),
        "",
        *latch_states(preset[0]),
        "",
        "* KLU factors this matrix thirty times faster than the default solver",
        ".option method=trap klu",
        ".control",
        f"tran 1p {STOP_NS}n 0 {TMAX_PS}p",
        "rusage all",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata waves.txt {' '.join(WATCHED)}",
        ".endc",
    ]
    return deck.compose(corner, "walphase closed loop", "\n".join(lines))


def link_controller(corner):
    """ngspice lowers the case of sim_args, so the compiled RTL is linked in under a lower-case name."""
    built = deck.ROOT / "build" / "rtl" / "ctrl_cosim.vvp"
    if not built.is_file():
        raise deck.SimulationError(f"{built} is missing: run make")
    link = corner.folder / "ctrl_cosim.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(built)


def figures(waves, period, vdd):
    time, columns = measure.read_waveforms(waves, WATCHED)
    line_input, line_output = measure.line_edges(time, columns["v(xdut.p0)"], columns["v(xdut.p8)"], vdd / 2)
    delays_needed = min(len(line_input), len(line_output))
    if delays_needed < SETTLED_CYCLES + 8:
        raise measure.MeasurementError(f"only {delays_needed} cycles left the line")
    errors = measure.phase_errors(line_input, line_output, period)
    try:
        settled = {"settling_cycle": float(measure.settling_cycle(errors, 20e-12, SETTLED_CYCLES))}
    except measure.MeasurementError:
        settled = {}
    window_start = line_input[len(line_output) - SETTLED_CYCLES]
    window_stop = line_input[len(line_output) - 1] + period / 2

    updates = measure.logic_samples(time, columns["v(uclk)"], columns["v(lock)"], vdd)
    in_window = measure.logic_samples(time, columns["v(uclk)"], columns["v(win)"], vdd)
    error_flag = measure.logic_samples(time, columns["v(uclk)"], columns["v(err)"], vdd)
    last_updates = SETTLED_CYCLES // 4
    locked = (bool(settled) and measure.last_samples_high(updates, last_updates)
              and measure.last_samples_high(in_window, last_updates) and not any(error_flag))

    clock_edges = measure.crossings(time, columns["v(clock)"], vdd / 2, "rise")
    strobe_edges = measure.crossings(time, columns["v(strobe)"], vdd / 2, "rise")
    return {
        "locked": 1.0 if locked else 0.0,
        "line_delay_periods": measure.line_delay_periods(line_input, line_output, window_start, window_stop),
        "phase_error_ps": measure.static_phase_error(line_input, line_output, window_start, window_stop) * 1e12,
        "dither_pp_ps": measure.dither_peak_to_peak(line_input, line_output, window_start, window_stop) * 1e12,
        "power_mw": measure.supply_power_mw(time, columns["v(vdd)"], columns["i(vsupply)"], window_start, window_stop),
        "strobe_shift_error_ps": measure.strobe_shift_error(clock_edges, strobe_edges, period, window_start,
                                                            window_stop) * 1e12,
        "lock_updates": float(sum(updates)),
    } | settled


def run(corner, stage, frequency):
    period = 1 / frequency
    locked_code = lock_code(stage, period)
    preset = (locked_code[0], locked_code[1], locked_code[2] + PRESET_OFFSET_STEPS)
    link_controller(corner)
    before = os.times()
    output = deck.run(corner, "loop", compose(corner, preset, period))
    after = os.times()
    found = figures(corner.folder / "waves.txt", period, corner.vdd)
    timepoints = re.search(r"Transient timepoints\s*=\s*(\d+)", output)
    found["preset_range"], found["preset_coarse"], found["preset_fine"] = map(float, preset)
    found["loop_timepoints"] = float(timepoints[1]) if timepoints else float("nan")
    found["loop_cpu_s"] = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    return found
