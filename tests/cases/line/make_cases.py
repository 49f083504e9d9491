"""Write the line bench's test waveforms: python3 tests/cases/line/make_cases.py"""

from pathlib import Path

HERE = Path(__file__).resolve().parent
VDD = 1.2
PERIOD_PS = 1e12 / 533e6
RAMP_PS = 30.0
NETS = ["v(xdut.t0)", "v(xdut.t8)"] + [f"v(ph{index})" for index in range(1, 9)]


def net(rise_ps, fall_ps):
    """Corners (ps, V) of a net that starts high, falls at fall_ps and rises at rise_ps (50 % points)."""
    half = RAMP_PS / 2
    return [(0.0, VDD), (fall_ps - half, VDD), (fall_ps + half, 0.0), (rise_ps - half, 0.0), (rise_ps + half, VDD)]


def level(corners, time):
    for (start, low), (stop, high) in zip(corners, corners[1:]):
        if start <= time <= stop:
            return low if stop == start else low + (high - low) * (time - start) / (stop - start)
    return corners[-1][1]


def run(t0_ps, delay_ps, ph1_ps, errors_ps, stop_ps):
    """Nets of one run: t0 and t8 one line delay apart, the phases spaced delay / 8 plus each error.
    Every fall is half a period before an evenly spaced rise, so falls taken for rises give no error."""
    phases = [ph1_ps]
    for error in errors_ps[:7]:
        phases.append(phases[-1] + delay_ps / 8 + error)
    even = [ph1_ps + index * delay_ps / 8 for index in range(8)]
    nets = {"v(xdut.t0)": net(t0_ps, t0_ps - PERIOD_PS / 2),
            "v(xdut.t8)": net(t0_ps + delay_ps, t0_ps + delay_ps - PERIOD_PS / 2)}
    for index, (rise, fall) in enumerate(zip(phases, even), 1):
        nets[f"v(ph{index})"] = net(rise, fall - PERIOD_PS / 2)
    times = sorted({time for corners in nets.values() for time, _ in corners if time < stop_ps} | {stop_ps})
    return {name: [(time, level(corners, time)) for time in times] for name, corners in nets.items()}


def write(name, nets, columns=NETS):
    times = [time for time, _ in nets[columns[0]]]
    rows = [" time " + " ".join(columns)]
    for row, time in enumerate(times):
        rows.append(" ".join([f" {time * 1e-12:.12e}"] + [f"{nets[column][row][1]:.12e}" for column in columns]))
    (HERE / name).write_text("\n".join(rows) + "\n")


def main():
    skewed = run(1200.0, PERIOD_PS + 16.0, 1650.0, [0, 6, -4, 0, 0, 0, 0, -2], 4000.0)
    write("skewed.txt", skewed)
    write("wrap.txt", run(1200.0, PERIOD_PS - 10.0, 1650.0, [2, 2, 2, 2, 2, 1, 0, -11], 4000.0))
    write("no_ph5.txt", skewed, [name for name in NETS if name != "v(ph5)"])

    # t8 rises at 3092.2 ps, ph8 at 3307.6 ps
    write("ph8_late.txt", run(1200.0, PERIOD_PS + 16.0, 1650.0, [0, 6, -4, 0, 0, 0, 0, -2], 3200.0))
    write("t8_late.txt", run(1200.0, PERIOD_PS + 80.0, 1650.0, [0] * 8, 1200.0 + PERIOD_PS + 50.0))

    starts_low = run(1200.0, PERIOD_PS, 1650.0, [0] * 8, 4000.0)
    starts_low["v(ph3)"][0] = (0.0, 0.0)
    write("starts_low.txt", starts_low)

    text = (HERE / "skewed.txt").read_text().split("\n")
    fields = text[5].split()
    fields[4] = "1.2e-0x"
    text[5] = " " + " ".join(fields)
    (HERE / "garbled.txt").write_text("\n".join(text))


if __name__ == "__main__":
    main()
