"""Random jitter estimate at the strobe output, from device noise at the edges' bias points and charge kicks."""

import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import deck, loop, measure

REFERENCE_HZ = 533e6
PERIOD = 1 / REFERENCE_HZ
LOW_HZ = 10e3
START = 0.5e-9
# The timing run reads t2 in its third cycle, and the reference run takes its windows and bias
# points from its third and fourth: a few tenths of a picosecond of settling left there moves no
# window. The kick run counts more settling cycles, since its quiet cycles must agree to 0.1 ps:
# at slow the strobe's fall still moves 0.03 ps from the fourth cycle to the twentieth and 0.014 ps
# from the eighth.
TIMING_SETTLE = 2
REFERENCE_SETTLE = 2
SETTLE_CYCLES = 8
# The divider on ck moves every edge of the path by a few hundredths of a picosecond in a pattern
# of four cycles, so the kick run's quiet cycles stand a multiple of four cycles apart.
DIVIDER_CYCLES = 4
TMAX = "5p"

# One kick run of 20 to 50 kicks (its cost is about 12 s of CPU a cycle at slow)
KICKS_LEAST, KICKS_MOST = 20, 50
# Noise bias points over each node's window
BIAS_POINTS = 7
KICK_WIDTH = 4e-12
KICK_VOLTS = 0.03
# Smaller kicks drown in the run's own edge noise of about 0.02 ps.
KICK_LEAST = 0.1e-15
# A net held by a weak driver keeps a kick for a while before it moves, so windows open early.
BEFORE = 0.25
TRAIL = 0.1
SWITCHING_FRACTION = 0.25
FULL_SWING = 0.8
OFF_VOLTS = 0.2
QUIET_TOLERANCE = 0.1e-12
PHASE_TOLERANCE = 10e-12
KICK_TOLERANCE = 0.1
NOISE_FREQUENCIES = np.array([1e4, 1e5, 1e6, 1e7, 1e8, 1e9])
NOISE_FIT_TOLERANCE = 0.1

TRANSISTORS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
CAPACITORS = ("cparasitic", "capacitor")
RAILS = ("0", "vdd")
EDGES = ("rise", "fall")

# blocks of the strobe path, by instance in the path bench
BLOCKS = {"xrx": "rx", "xdrv": "drv", "xstage": "stage", "xmux_strobe": "smux", "xobuf_strobe": "obuf"}
TAP_INSTANCE = "xstage.xstage.xtap"
LINE_BLOCKS = ("rx", "drv", "stage", "tap")
# With the strobe on p2, t2 rising sets the strobe and t6 rising resets it, so the reference's
# rising edge carries both: through stages 1 and 2 to the strobe's rise, through stages 1 to 6
# to its fall. The bench holds one stage and one tap, measured on the pad's rising edge.
INSTANCES_ON_PATH = {"rise": {"rx": 1, "drv": 1, "stage": 2, "tap": 1, "smux": 1, "obuf": 1},
                     "fall": {"rx": 1, "drv": 1, "stage": 6, "tap": 1, "smux": 1, "obuf": 1}}
# the bench edge that carries each block to each strobe edge
CARRIED_BY = {edge: {block: "rise" if block in LINE_BLOCKS else edge for block in INSTANCES_ON_PATH[edge]}
              for edge in EDGES}
# segments of the path, read at t0, the next stage's first unit, ph2 (the made t6 on the fall) and the strobe pin
SEGMENTS = {"rx": 0, "drv": 0, "stage": 1, "tap": 2, "smux": 3, "obuf": 3}
# Where each edge enters the path in the bench: the pad's rise, and the rise of the made tap t6.
ENTRIES = {"rise": "pad", "fall": "t6"}
MADE_TAPS = {f"t{index}": (index - 2) % 8 for index in (1, 3, 4, 5, 6, 7, 8)}

SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class JitterError(deck.SimulationError):
    pass


def si_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise JitterError(f"not a number: {text!r}")
    return float(match[1]) * SI.get(match[2] or "", 1.0)


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise JitterError(f"{path}: no such file")
    return path.read_text(errors="replace")


# Netlist

@dataclass
class Instance:
    name: str
    nodes: list
    cell: str
    parameters: list


@dataclass
class Device:
    name: str
    kind: str
    cell: str
    parameters: list
    drain: str
    gate: str
    source: str
    bulk: str
    block: str

    @property
    def terminals(self):
        return (self.drain, self.gate, self.source, self.bulk)

    def size(self):
        values = dict(item.split("=", 1) for item in self.parameters)
        return si_value(values.get("w", "1u")), si_value(values.get("l", "0.13u"))


def parse_element(line):
    """A subckt instance or a capacitor of a SPICE line, or None."""
    words = re.sub(r"\s*=\s*", "=", line.lower()).split()
    if not words:
        return None
    if words[0].startswith("x"):
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) < 2:
            raise JitterError(f"instance {words[0]} names no subckt")
        return Instance(words[0], plain[:-1], plain[-1], [word for word in words[1:] if "=" in word])
    if words[0].startswith("c") and len(words) >= 4:
        return Instance(words[0], words[1:3], "capacitor", [f"c={words[3]}"])
    return None


def spice_lines(text):
    lines = []
    for raw in text.split("\n"):
        line = raw.split(";")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


class Netlist:
    """Subckt definitions of SPICE text; the first definition of a name wins, as in ngspice."""

    def __init__(self, text):
        self.cells = {}
        current = None
        for line in spice_lines(text):
            words = line.lower().split()
            if words[0] == ".subckt":
                current = None
                if words[1] not in self.cells:
                    current = self.cells[words[1]] = ([word for word in words[2:] if "=" not in word], [])
            elif words[0].startswith(".ends"):
                current = None
            elif current is not None:
                element = parse_element(line)
                if element:
                    current[1].append(element)

    def ports(self, cell):
        if cell not in self.cells:
            raise JitterError(f"the netlist has no subckt {cell}")
        return self.cells[cell][0]

    def flatten(self, instances, block_of):
        """Every transistor and capacitor under the given top-level instances, nets named as ngspice names them."""
        devices, capacitors = [], []

        def walk(instance, prefix, rename, block):
            path = f"{prefix}.{instance.name}" if prefix else instance.name
            nodes = [rename(node) for node in instance.nodes]
            if instance.cell in TRANSISTORS:
                if len(nodes) != 4:
                    raise JitterError(f"{path}: a transistor has four nodes, not {len(nodes)}")
                devices.append(Device(path, TRANSISTORS[instance.cell], instance.cell, instance.parameters, *nodes, block))
            elif instance.cell in CAPACITORS:
                values = dict(item.split("=", 1) for item in instance.parameters)
                capacitors.append((nodes[0], nodes[1], si_value(values.get("c", "0"))))
            elif instance.cell in self.cells:
                ports, body = self.cells[instance.cell]
                if len(ports) != len(nodes):
                    raise JitterError(f"{path}: {len(nodes)} nodes for the {len(ports)} ports of {instance.cell}")
                mapping = dict(zip(ports, nodes))
                for inner in body:
                    walk(inner, path, lambda node: mapping.get(node, "0" if node == "0" else f"{path}.{node}"), block)

        for instance in instances:
            walk(instance, "", lambda node: node, block_of(instance.name))
        return devices, capacitors


# Path bench

def code_lines(netlist, code):
    """Subckts path_stage and next_input at a lock code (range, coarse, fine)."""
    range_code, coarse, fine = code
    ports = netlist.ports("stage")
    fine_lines = [port for port in ports if re.fullmatch(r"f\d+", port)]
    binary = len(fine_lines) < 31
    if fine < 0 or (fine >= 2 ** len(fine_lines) if binary else fine > len(fine_lines)):
        raise JitterError(f"fine code {fine} does not fit the stage's {len(fine_lines)} fine lines")
    ties = []
    for port in ports:
        line = re.fullmatch(r"([rcf])(\d+)", port)
        if port in ("in", "out", "tap", "vdd", "vss"):
            ties.append(port)
        elif port in ("ld", "vdd_load"):
            ties.append("vdd")
        elif line and line[1] == "r":
            ties.append("vdd" if int(line[2]) < range_code else "vss")
        elif line and line[1] == "c":
            ties.append("vdd" if int(line[2]) < coarse else "vss")
        elif line:
            on = (fine >> int(line[2])) & 1 if binary else int(line[2]) < fine
            ties.append("vdd" if on else "vss")
        else:
            raise JitterError(f"stage port {port} is neither a signal, a supply nor a code line")
    def enables(unit):
        return "vdd vss" if range_code > unit else "vss vdd"

    return "\n".join([
        "",
        "* stage at the lock code",
        ".subckt path_stage in out tap vdd vss",
        f"xstage {' '.join(ties)} stage",
        ".ends path_stage",
        "",
        "* the next stage's first range unit at the same code, loaded by the second unit and the",
        "* fine stage's input",
        ".subckt next_input in vdd vss",
        f"xunit0 in fwd ret1 ret {enables(0)} vdd vss rdu",
        f"xunit1 fwd fwd1 vdd ret1 {enables(1)} vdd vss rdu",
        "xfine_input ret vss cparasitic c=10f",
        ".ends next_input",
        "",
    ])


@dataclass
class StrobePath:
    corner: object
    code: tuple
    body: str
    devices: list
    everything: list
    wires: dict
    lag: float = 0.0

    @classmethod
    def build(cls, corner, code):
        text = read_text(corner.netlist)
        codes = code_lines(Netlist(text), code)
        body = deck.bench_body("jitter_path") + codes
        top, inside = [], False
        for line in spice_lines(body):
            word = line.split()[0].lower()
            if word in (".subckt", ".ends"):
                inside = word == ".subckt"
            elif not inside:
                element = parse_element(line)
                if element:
                    top.append(element)
        everything, capacitors = Netlist(text + codes).flatten(top, lambda name: BLOCKS.get(name, "load"))
        for device in everything:
            if device.name.startswith(TAP_INSTANCE + "."):
                device.block = "tap"
        devices = [device for device in everything if device.block != "load"]
        missing = sorted(set(SEGMENTS) - {device.block for device in devices})
        if missing:
            raise JitterError(f"the path bench holds no transistors of {missing}")
        wires = {}
        for first, second, value in capacitors:
            for net in (first, second):
                wires[net] = wires.get(net, 0.0) + value
        return cls(corner, tuple(code), body, devices, everything, wires)

    @property
    def observers(self):
        """Observer of each segment on each edge, as (net, the net's own edge)."""
        # Every observer of the rising edge must follow the pad's polarity. Two gates after the
        # stage output, the next stage's units turn the edge back below range 2 and pass it on above.
        following = "xnext.fwd1" if self.code[0] > 1 else "xnext.ret"
        return {"rise": {0: ("t0", "rise"), 1: (following, "rise"), 2: ("ph2", "rise"), 3: ("strobe", "rise")},
                "fall": {2: ("t6", "rise"), 3: ("strobe", "fall")}}

    def observer_nets(self):
        return sorted({net for edge in EDGES for net, _ in self.observers[edge].values()})

    def compose(self, title, lines):
        timing = [f".param period={PERIOD:.9g}", f".param start={START:.9g}", f".param lag={self.lag:.9g}"]
        return deck.compose(self.corner, title, self.body + "\n".join(lines + timing))

    def nets(self):
        return sorted({net for device in self.devices for net in device.terminals if net not in RAILS})


# Reference run

def cycle_start(cycle):
    return START + cycle * PERIOD


class Waveforms:
    def __init__(self, path, names, vdd):
        self.vdd = vdd
        self.time, columns = measure.read_waveforms(path, [f"v({name})" for name in names])
        self.columns = {name: columns[f"v({name})"] for name in names}

    def at(self, net, times):
        times = np.asarray(times, dtype=float)
        if net in RAILS:
            return np.full_like(times, 0.0 if net == "0" else self.vdd)
        return np.interp(times, self.time, self.columns[net])

    def span(self, net, start, stop):
        values = self.columns[net][(self.time >= start) & (self.time <= stop)]
        return values.min(), values.max()


def rises_after(waves, net, after, vdd):
    found = crossing_after(waves.time, waves.columns[net], vdd / 2, after, rising=True)
    if found is None:
        raise JitterError(f"{net} does not rise after {after * 1e9:.3f} ns")
    return found


def tap_lag(path):
    """Lag (s) of the made taps that puts t6's rise half a period after t2's, from a short run with none."""
    path.lag = 0.0
    nets = ["pad", "t2", "t6"]
    lines = [".option klu", ".control", f"tran 1p {cycle_start(TIMING_SETTLE + 1):.6g} 0 {TMAX}",
             "set wr_singlescale", "set wr_vecnames", "wrdata jitter_timing.txt " + " ".join(f"v({net})" for net in nets),
             ".endc"]
    deck.run(path.corner, "jitter_timing", path.compose("random jitter estimate: strobe path, tap timing", lines))
    waves = Waveforms(path.corner.folder / "jitter_timing.txt", nets, path.corner.vdd)
    t2 = rises_after(waves, "t2", cycle_start(TIMING_SETTLE - 1), path.corner.vdd)
    t6 = rises_after(waves, "t6", t2, path.corner.vdd)
    return (t2 + PERIOD / 2 - t6) % PERIOD


def check_taps(reference, start, vdd):
    """Every made tap must rise its multiple of period/8 after t2, as in a locked line."""
    t2 = rises_after(reference, "t2", start, vdd)
    for net, eighths in MADE_TAPS.items():
        error = rises_after(reference, net, t2 + eighths * PERIOD / 8 - PERIOD / 16, vdd) - t2 - eighths * PERIOD / 8
        if abs(error) > PHASE_TOLERANCE:
            raise JitterError(f"{net} rises {error * 1e12:.1f} ps away from its place after t2")


def reference_run(path):
    nets = ["pad"] + [net for net in path.nets() if net != "pad"]
    nets += [net for net in path.observer_nets() + list(MADE_TAPS) if net not in nets]
    lines = [".option klu", ".control", f"tran 1p {cycle_start(REFERENCE_SETTLE + 2):.6g} 0 {TMAX}",
             "set wr_singlescale", "set wr_vecnames", "wrdata jitter_reference.txt " + " ".join(f"v({net})" for net in nets),
             ".endc"]
    deck.run(path.corner, "jitter_reference", path.compose("random jitter estimate: strobe path, reference run", lines))
    return Waveforms(path.corner.folder / "jitter_reference.txt", nets, path.corner.vdd)


# Nodes and their windows

@dataclass
class Node:
    net: str
    block: str
    segment: int
    members: list
    charge: float
    floats: bool
    dead_end: bool
    boundary: bool = False
    windows: dict = field(default_factory=dict)


def crossing_after(time, values, level, after, rising=None):
    """First time after `after` at which `values` crosses `level`, either way unless rising is set, or None."""
    start = np.searchsorted(time, after)
    above = values[start:] > level
    flips = np.flatnonzero(above[1:] != above[:-1])
    if rising is not None:
        flips = flips[above[flips + 1] == rising]
    if flips.size == 0:
        return None
    index = start + flips[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def level_time(time, values, level, around, direction, forward):
    """The nearest sample beyond `level` in `direction`, searching from `around` forward or back."""
    index = np.searchsorted(time, around)
    signal = direction * (values - level)
    if forward:
        ahead = np.flatnonzero(signal[index:] >= 0)
        return time[min(index + ahead[0], time.size - 1)] if ahead.size else time[-1]
    behind = np.flatnonzero(signal[:index] <= 0)
    return time[behind[-1]] if behind.size else time[0]


class Plan:
    """The nodes of the strobe path, the devices that put noise on them, and when each edge passes them."""

    def __init__(self, path, reference):
        self.path = path
        self.reference = reference
        self.vdd = path.corner.vdd
        self.start, self.stop = cycle_start(REFERENCE_SETTLE), cycle_start(REFERENCE_SETTLE + 2)
        self.swing = {net: reference.span(net, self.start, self.stop) for net in reference.columns}
        self.devices = [device for device in path.devices if not self.off(device)]
        self.nodes = self.find_nodes()
        self.node_of = {member: node for node in self.nodes for member in node.members}
        self.pad = {edge: crossing_after(reference.time, reference.columns["pad"], self.vdd / 2,
                                         self.start + (0 if edge == "rise" else PERIOD / 2)) for edge in EDGES}
        check_taps(reference, self.start, self.vdd)
        self.entry = {edge: rises_after(reference, ENTRIES[edge], self.pad[edge] - PERIOD / 8, self.vdd)
                      for edge in EDGES}
        for edge in EDGES:
            self.place(edge)
            measured = {node.block for node in self.nodes if edge in node.windows}
            missing = sorted({block for blocks in CARRIED_BY.values() for block, carrier in blocks.items()
                              if carrier == edge} - measured)
            if missing:
                raise JitterError(f"the {edge} edge from {ENTRIES[edge]} passes no node of {missing}")

    def off(self, device):
        time = self.reference.time[self.reference.time >= self.start]
        gate, drain, source = (self.reference.at(net, time) for net in (device.gate, device.drain, device.source))
        drive = gate - np.minimum(drain, source) if device.kind == "n" else np.maximum(drain, source) - gate
        # A stack node between two off devices can be coupled beyond the rails, so a gate held at
        # its off rail also marks the device off.
        held = gate.max() < OFF_VOLTS if device.kind == "n" else gate.min() > self.vdd - OFF_VOLTS
        return held or drive.max() < OFF_VOLTS

    def switching(self, net):
        if net in RAILS:
            return False
        low, high = self.swing[net]
        return high - low > SWITCHING_FRACTION * self.vdd

    def find_nodes(self):
        touching = {}
        for device in self.devices:
            for net, other in ((device.drain, device.source), (device.source, device.drain)):
                touching.setdefault(net, []).append((device, other))
        self.touching = touching

        # Walk back from the strobe pin through switching nets: a net depends on the gates of the
        # devices whose channel touches it, and on the far end of those channels.
        cone, queue = {"strobe"}, ["strobe"]
        while queue:
            net = queue.pop()
            for device, other in touching.get(net, []):
                for before in (device.gate, other):
                    if self.switching(before) and before not in cone:
                        cone.add(before)
                        queue.append(before)
        self.cone = cone & set(touching)
        quiet = {other for net in self.cone for _, other in touching[net] if other not in RAILS and other not in self.cone}

        # A full-swing net with more than one device on it and a channel to a rail is driven through
        # the edge. Stack nodes (some swing nearly rail to rail, as the multiplexer's set stack does)
        # and the open sources of switched loads follow the driven nets beside them, and those
        # without a static device to a rail float between edges, keeping a kick for the next edge.
        self.driven = {net for net in self.cone if len(touching[net]) > 1
                       and any(other in RAILS for _, other in touching[net])
                       and self.swing[net][1] - self.swing[net][0] > FULL_SWING * self.vdd}

        def anchored(net):
            return any(other in RAILS and not self.switching(device.gate) for device, other in touching[net])

        # nets with the same waveform and the same devices share one node
        groups = []
        for net in sorted(self.cone | quiet):
            signature = sorted((device.cell, tuple(device.parameters), device.drain == net,
                                other if other in self.cone or other in RAILS else "")
                               for device, other in touching[net])
            for members, known in groups:
                if known == signature and np.max(np.abs(self.reference.columns[members[0]]
                                                        - self.reference.columns[net])) < 1e-3:
                    members.append(net)
                    break
            else:
                groups.append(([net], signature))

        nodes = []
        for members, _ in groups:
            net = members[0]
            block = min((device.block for device, _ in touching[net]), key=SEGMENTS.get)
            nodes.append(Node(net, block, SEGMENTS[block], members, max(KICK_VOLTS * self.capacitance(net), KICK_LEAST),
                              floats=net not in self.driven and not anchored(net), dead_end=len(touching[net]) == 1))
        for node in nodes:
            node.boundary = any(device.gate == node.net and SEGMENTS[device.block] == node.segment + 1
                                for device in self.devices if device.drain in self.cone or device.source in self.cone)
        return nodes

    def capacitance(self, net):
        """A rough capacitance of a net from its gates, junctions and wires, to size its kicks."""
        total = self.path.wires.get(net, 0.0)
        for device in self.path.everything:
            width, length = (value * 1e6 for value in device.size())
            if device.gate == net:
                total += width * (12 * length + 0.6) * 1e-15
            total += width * 0.8e-15 * ((device.drain == net) + (device.source == net))
        return total

    def place(self, edge):
        """Window of every node that one edge passes, from the start of its drivers' swing to the end of its loads'."""
        time = self.reference.time
        entry = ENTRIES[edge]

        def with_stack(net):
            return [net] + [other for _, other in self.touching[net] if other not in self.driven and other not in RAILS]

        # Middle crossings of the driven nets, walking forward from the entry. Nets that only wiggle
        # as their neighbours switch say nothing about when the edge passes. Nets that the walk does
        # not reach switch on the other edge or close a multiplexer window, and take no kicks here.
        moments = {entry: self.entry[edge]}
        pending = set(self.driven) - {entry}
        before = {net: {device.gate for inner in with_stack(net) for device, _ in self.touching[inner]}
                  & (self.driven | {entry}) for net in pending}
        slack = min(100e-12, PERIOD / 8)
        while pending:
            ready = [net for net in pending if before[net] & set(moments)]
            if not ready:
                break
            for net in ready:
                earliest = min(moments[other] for other in before[net] & set(moments))
                low, high = self.swing[net]
                moments[net] = crossing_after(time, self.reference.columns[net], (low + high) / 2, earliest - slack)
                if moments[net] is None:
                    raise JitterError(f"{net} does not switch on the {edge} edge")
            pending -= set(ready)
        if "strobe" not in moments:
            raise JitterError(f"the {edge} edge from {entry} does not reach the strobe")

        # 10 % to 90 % of each driven net's own swing
        own = {}
        for net in moments:
            values = self.reference.columns[net]
            low, high = self.swing[net]
            direction = 1 if np.interp(moments[net] + 1e-12, time, values) > (low + high) / 2 else -1
            own[net] = (level_time(time, values, low + (0.5 - 0.4 * direction) * (high - low), moments[net], direction, False),
                        level_time(time, values, low + (0.5 + 0.4 * direction) * (high - low), moments[net], direction, True))

        def driven_beside(net):
            return [net] if net in self.driven else [other for _, other in self.touching.get(net, []) if other in self.driven]

        windows = {}
        for net in set(moments) - {entry}:
            drivers = [device.gate for inner in with_stack(net) for device, _ in self.touching[inner] if device.gate in own]
            loads = [load for device in self.devices if device.gate == net
                     for channel in (device.drain, device.source) if channel in self.cone
                     for load in driven_beside(channel) if load in own]
            windows[net] = (min([own[net][0]] + [own[driver][0] for driver in drivers]),
                            max([own[net][1]] + [own[load][1] for load in loads]))
        for node in self.nodes:
            # the driven nets beside the node, else beside its stack, else those driving its gates
            beside = [windows[net] for net in driven_beside(node.net) if net in windows]
            if not beside:
                beside = [windows[net] for inner in with_stack(node.net) for net in driven_beside(inner)
                          if net in windows]
            if not beside:
                beside = [windows[device.gate] for inner in with_stack(node.net)
                          for device, _ in self.touching[inner] if device.gate in windows]
            if not beside:
                continue
            first, last = min(window[0] for window in beside), max(window[1] for window in beside)
            first, last = first - BEFORE * (last - first), last + TRAIL * (last - first)
            # Charge put on after the strobe has crossed its middle cannot move that crossing, so a
            # window ends there, and a node whose window opens later takes no kick on this edge.
            if first < moments["strobe"]:
                node.windows[edge] = (first, min(last, moments["strobe"]))

    def kicked(self, node, edge):
        """Whether a node takes a kick on an edge. Floating nodes and dead ends (stack nodes, the open
        sources of switched loads, the multiplexer's feet) follow the driven nets beside them and are
        not kicked: their sensitivity counts as zero, as a rail's, so of a stack of two devices the
        one between the driven net and the stack node counts in full and the other not at all."""
        return edge in node.windows and not node.floats and not node.dead_end

    def instants(self, node, edge):
        """One kick, in the middle of the window (see gamma for the window it stands for)."""
        return np.array([sum(node.windows[edge]) / 2])

    def biases(self):
        """Each device with a channel end on a kicked node, and the instants of each edge at which to take
        its noise: BIAS_POINTS over each such node's window."""
        found = []
        for edge in EDGES:
            for device in self.devices:
                nodes = [self.node_of[net] for net in (device.drain, device.source)
                         if net in self.node_of and self.kicked(self.node_of[net], edge)]
                if nodes:
                    instants = np.unique(np.concatenate([np.linspace(*node.windows[edge], BIAS_POINTS) for node in nodes]))
                    found.append((device, edge, instants))
        return found


# Charge kicks

@dataclass
class Kick:
    node: Node
    edge: str
    instant: float
    charge: float
    observers: tuple
    segments: tuple
    cycle: int = -1
    sensitivity: float = math.nan

    @property
    def offset(self):
        return self.instant - cycle_start(REFERENCE_SETTLE)


def twinned(plan, edge):
    """The nodes that take a reversed twin of their kick on an edge: on the strobe's rise, the largest
    node of each line segment, where the multiplexer's segment leaves rows free."""
    if edge != "rise":
        return set()
    chosen = {}
    for node in plan.nodes:
        if node.segment < 3 and not node.boundary and plan.kicked(node, edge):
            if node.segment not in chosen or node.charge > chosen[node.segment].charge:
                chosen[node.segment] = node
    return {node.net for node in chosen.values()}


def kicks_of(plan, edge):
    """Every kick of one edge: each kicked node at its instants, and a few nodes again reversed.

    A kick in segment s shows at observer s less observer s - 1. A kick on the last net of a
    segment changes the shape of the edge that enters the next segment, so it is read one
    observer further on, and the next segment stays quiet.
    """
    observers = plan.path.observers[edge]
    twins_on = twinned(plan, edge)
    kicks = []
    for node in plan.nodes:
        if not plan.kicked(node, edge):
            continue
        instants = list(plan.instants(node, edge))
        twins = [(instants[len(instants) // 2], -1)] if node.net in twins_on else []
        last = node.segment + 1 if node.boundary else node.segment
        if last not in observers or (node.segment > 0 and node.segment - 1 not in observers):
            raise JitterError(f"{node.net} in segment {node.segment} has no observers on the {edge} edge")
        read = (observers[last][0], observers[node.segment - 1][0] if node.segment > 0 else None)
        for instant, sign in [(instant, 1) for instant in instants] + twins:
            kicks.append(Kick(node, edge, instant, sign * node.charge, read, tuple(range(node.segment, last + 1))))
    # boundary kicks first, then the crowded segments
    return sorted(kicks, key=lambda kick: (-len(kick.segments), [1, 3, 0, 2].index(kick.node.segment)))


def schedule(plan):
    """Rows of kicks, one row a cycle, with at most one kick a segment on each edge.

    A kick on a floating node keeps part of its charge for the next edge, so its segment stays
    quiet on that edge.
    """
    pending = {edge: kicks_of(plan, edge) for edge in EDGES}
    rows, carried = [], {}
    while pending["rise"] or pending["fall"]:
        row = {"rise": dict(carried), "fall": {}}
        carried = {}
        for edge in EDGES:
            taken = row[edge]
            for kick in list(pending[edge]):
                if any(segment in taken for segment in kick.segments):
                    continue
                if kick.node.floats:
                    after = row["fall"] if edge == "rise" else carried
                    if kick.node.segment in after:
                        continue
                    after[kick.node.segment] = None
                taken.update(dict.fromkeys(kick.segments))
                taken[kick.segments[0]] = kick
                pending[edge].remove(kick)
        rows.append([kick for edge in EDGES for kick in row[edge].values() if kick is not None])
    return rows


def kick_run(plan):
    """All rows in one run: it settles SETTLE_CYCLES cycles, runs a quiet cycle, its rows and a last quiet
    cycle a multiple of DIVIDER_CYCLES after the first. Returns the kicks and the run's cycle count."""
    rows = schedule(plan)
    kicks = [kick for row in rows for kick in row]
    if not KICKS_LEAST <= len(kicks) <= KICKS_MOST:
        raise JitterError(f"{len(kicks)} kicks in the run, {KICKS_LEAST} to {KICKS_MOST} wanted")
    for index, row in enumerate(rows):
        for kick in row:
            kick.cycle = SETTLE_CYCLES + 1 + index
    # A floating node kicked on the last fall would carry its charge into the quiet cycle, so the
    # run then waits one more cycle.
    spare = bool(rows) and any(kick.node.floats and kick.edge == "fall" for kick in rows[-1])
    apart = len(rows) + 1 + spare
    apart += -apart % DIVIDER_CYCLES
    return kicks, SETTLE_CYCLES + apart + 1


def kick_lines(path, kicks, cycles, waves):
    """Triangular current pulses, one source for each kicked net, then the run and the observers."""
    pulses = {}
    for kick in kicks:
        pulses.setdefault(kick.node.net, []).append((cycle_start(kick.cycle) + kick.offset, 2 * kick.charge / KICK_WIDTH))
    lines = ["", "* charge kicks"]
    for index, (net, points) in enumerate(sorted(pulses.items())):
        corners = ["0 0"]
        for middle, peak in sorted(points):
            corners += [f"{middle - KICK_WIDTH / 2:.6e} 0", f"{middle:.6e} {peak:.6e}", f"{middle + KICK_WIDTH / 2:.6e} 0"]
        lines.append(f"ikick{index} 0 {net} pwl({' '.join(corners)})")
    lines += ["", ".option klu", ".control", f"tran 1p {cycle_start(cycles) + 0.6 * PERIOD:.6g} 0 {TMAX}",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {waves} v(pad) " + " ".join(f"v({net})" for net in path.observer_nets()), ".endc"]
    return lines


def observed_shifts(waves, observers, cycles, vdd):
    """Shift (s) of each observer's edge in each cycle from its mean over the deck's two quiet cycles.

    observers gives for each edge the observer of each segment as (net, the net's own edge). Each
    edge is timed from the pad's edge of the same name, and the made taps keep the pad's timing.
    """
    nets = sorted({net for edge in EDGES for net, _ in observers[edge].values()})
    time, columns = measure.read_waveforms(waves, ["v(pad)"] + [f"v({net})" for net in nets])
    quiet = [SETTLE_CYCLES, cycles - 1]
    latencies = {}
    for edge in EDGES:
        pad = measure.crossings(time, columns["v(pad)"], vdd / 2, edge)
        if pad.size < cycles:
            raise measure.MeasurementError(f"{waves}: {pad.size} {edge} edges at the pad, {cycles} expected")
        pad = pad[:cycles]
        for net, polarity in observers[edge].values():
            edges = measure.crossings(time, columns[f"v({net})"], vdd / 2, polarity)
            following = np.searchsorted(edges, pad)
            if np.any(following[SETTLE_CYCLES:] >= edges.size):
                raise measure.MeasurementError(f"{waves}: {net} lost a {polarity} edge")
            latencies[(edge, net)] = edges[np.minimum(following, edges.size - 1)] - pad

    # An observer of the wrong polarity pairs each pad edge with a later edge, about half a period
    # late, so it falls out of the path's order.
    for edge in EDGES:
        order = [latencies[(edge, observers[edge][segment][0])][quiet].mean() for segment in sorted(observers[edge])]
        if np.any(np.diff(order) <= 0):
            raise measure.MeasurementError(f"{waves}: the observers' {edge} edges come out of order, one inverts")

    shifts = {}
    for (edge, observer), latency in latencies.items():
        spread = np.ptp(latency[quiet])
        if spread > QUIET_TOLERANCE:
            raise measure.MeasurementError(
                f"{waves}: {observer}'s {edge} edges in the quiet cycles differ by {spread * 1e12:.3f} ps")
        shifts[(edge, observer)] = latency - latency[quiet].mean()
        if np.any(np.abs(shifts[(edge, observer)][SETTLE_CYCLES:]) > PERIOD / 8):
            raise measure.MeasurementError(f"{waves}: a kick moved {observer}'s {edge} edge by over T/8")
    return shifts


def sensitivities(kicks, shifts):
    """Edge shift per injected charge (s/C) of each kick, from its observers' shifts."""
    for kick in kicks:
        plus, minus = kick.observers
        shift = shifts[(kick.edge, plus)][kick.cycle] - (shifts[(kick.edge, minus)][kick.cycle] if minus else 0.0)
        kick.sensitivity = shift / kick.charge
    return kicks


def gamma(kicks, net, edge, plan, twin="mean", shape="triangle"):
    """Sensitivity (s/C) of the strobe edge to charge on a net, at its kick instants.

    Where a reversed kick shares an instant with a forward one, twin takes their mean (which
    cancels the kicks' second-order error), the forward or the reversed one. A single kick in the
    middle of the node's window stands for the window: as the peak of a triangle that falls to
    zero at the window's ends, or with shape "flat" over the whole window, which bounds it.
    """
    node = plan.node_of.get(net)
    if node is None:
        return np.array([]), np.array([])
    values = {}
    for kick in kicks.get((node.net, edge), []):
        values.setdefault(kick.instant, {})[kick.charge > 0] = kick.sensitivity
    chosen = []
    for instant in sorted(values):
        pair = values[instant]
        if len(pair) == 2 and twin == "mean":
            chosen.append((pair[True] + pair[False]) / 2)
        else:
            chosen.append(pair[False] if len(pair) == 2 and twin == "reversed" else pair[True])
    if len(chosen) == 1:
        first, last = node.windows[edge]
        if shape == "flat":
            return np.array([first, last]), np.array(chosen * 2)
        return np.array([first, sorted(values)[0], last]), np.array([0.0, chosen[0], 0.0])
    return np.array(sorted(values)), np.array(chosen)


def write_sensitivities(path, plan, kicks):
    rows = ["net edge after_pad_ps charge_fc sensitivity_ps_per_fc"]
    for kick in sorted(kicks, key=lambda kick: (kick.node.net, kick.edge, kick.instant, kick.charge)):
        rows.append(f"{kick.node.net} {kick.edge} {(kick.instant - plan.pad[kick.edge]) * 1e12:.1f} "
                    f"{kick.charge * 1e15:.4f} {kick.sensitivity * 1e-3:.4f}")
    Path(path).write_text("\n".join(rows) + "\n")


# Device noise at the bias points

@dataclass
class Bias:
    device: Device
    edge: str
    instant: float
    copy: int
    sign: float


def noise_lines(plan, biases_of):
    """One held copy of a transistor for each distinct bias, and the bias of every device and instant.

    Each copy's drain current is summed into node drains by a current-controlled source of unit
    gain, and every other terminal is held, so a copy's noise reaches the output alone.
    """
    copies, biases, lines = {}, [], ["", "* held transistors"]
    for device, edge, instants in biases_of:
        voltages = [plan.reference.at(net, instants) for net in device.terminals]
        for index, instant in enumerate(instants):
            levels = tuple(round(float(values[index]), 4) for values in voltages)
            key = (device.cell, tuple(device.parameters), levels)
            if key not in copies:
                copy = copies[key] = len(copies) + 1
                nodes = []
                for terminal, net, level in zip("dgsb", device.terminals, levels):
                    if net in RAILS and terminal != "d":
                        nodes.append(net)
                    else:
                        nodes.append(f"{terminal}{copy}")
                        lines.append(f"v{terminal}{copy} {terminal}{copy} 0 dc {level}")
                lines.append(f"xc{copy} {' '.join(nodes)} {device.cell} {' '.join(device.parameters)}")
                lines.append(f"hsum{copy} sum{copy} sum{copy - 1} vd{copy} 1")
            biases.append(Bias(device, edge, float(instant), copies[key], float(np.sign(levels[0] - levels[2]))))
    lines = [line.replace(" sum0 ", " 0 ") for line in lines] + [f"vdrains drains sum{len(copies)} dc 0"]
    return lines, biases, len(copies)


def read_raw(path):
    """Vectors of an ngspice ASCII raw file, by lower-case name."""
    text = read_text(path)
    try:
        head, values = text.split("\nValues:\n", 1)
        count = int(re.search(r"^No\. Variables:\s*(\d+)", head, re.M)[1])
        points = int(re.search(r"^No\. Points:\s*(\d+)", head, re.M)[1])
        names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+", head.split("\nVariables:\n", 1)[1], re.M)
    except (ValueError, TypeError, IndexError):
        raise measure.MeasurementError(f"{path}: not an ngspice ASCII raw file") from None
    if len(names) != count:
        raise measure.MeasurementError(f"{path}: {len(names)} variables listed, {count} announced")
    numbers = values.split()
    if len(numbers) != points * (count + 1):
        raise measure.MeasurementError(f"{path}: {len(numbers)} numbers for {points} points of {count} variables")
    try:
        table = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise measure.MeasurementError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise measure.MeasurementError(f"{path}: a value is NaN or inf")
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def fit_noise(frequencies, density):
    """Flicker coefficient (A^2) and white level (A^2/Hz) of a noise current density in A/sqrt(Hz).

    The spectrum is fitted as flicker / f + white + rising (f / top)^2. Induced gate noise makes
    the rising part, and we count it in full as white, so the white level errs high below the
    top frequency.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    spectrum = np.asarray(density, dtype=float) ** 2
    if spectrum.shape != frequencies.shape or spectrum.size < 4:
        raise measure.MeasurementError(f"{spectrum.size} noise points for {frequencies.size} frequencies, 4 at least")
    if np.any(spectrum <= 0):
        return 0.0, 0.0
    shape = np.column_stack([1 / frequencies, np.ones_like(frequencies), (frequencies / frequencies.max()) ** 2])
    coefficients, *_ = np.linalg.lstsq(shape / spectrum[:, None], np.ones_like(spectrum), rcond=None)
    coefficients = np.maximum(coefficients, 0.0)
    misfit = np.max(np.abs(shape @ coefficients / spectrum - 1))
    if misfit > NOISE_FIT_TOLERANCE:
        raise measure.MeasurementError(f"a noise density departs from flicker, white and rising parts by {misfit:.0%}")
    return float(coefficients[0]), float(coefficients[1] + coefficients[2])


def device_noise(path, copies):
    """Flicker and white coefficients of each held copy, from the noise deck's spectra."""
    vectors = read_raw(path)
    if "frequency" not in vectors:
        raise measure.MeasurementError(f"{path}: no frequency vector")
    frequencies = vectors["frequency"]
    if frequencies.shape != NOISE_FREQUENCIES.shape or not np.allclose(frequencies, NOISE_FREQUENCIES, rtol=1e-6):
        raise measure.MeasurementError(f"{path}: frequencies {frequencies} are not the deck's")
    found = {}
    for name, values in vectors.items():
        match = re.fullmatch(r"onoise_n\.xc(\d+)\.nsg13_lv_[np]mos", name)
        if match:
            found[int(match[1])] = fit_noise(frequencies, values)
    missing = sorted(set(range(1, copies + 1)) - set(found))
    if missing:
        raise measure.MeasurementError(f"{path}: no noise of copies {missing[:5]}")
    return found


# Edge jitter

def device_jitter(drain, source, bias_instants, flicker, white, signs, points=400):
    """Edge-time variance (s^2) from a device's white noise, and its flicker weight (s).

    drain and source are the (instants, sensitivity) of the channel's ends, zero outside their
    instants. Noise current from drain to source moves the edge by (source - drain) sensitivity
    times its charge. White noise of one-sided density white then gives half the integral of that
    weight squared times white. Flicker, correlated over the edge and following the sign of the
    channel current, gives the integral of the weight times its signed square root, and an
    edge-time spectrum of weight^2 / f.
    """
    bias_instants = np.asarray(bias_instants, dtype=float)
    if bias_instants.size < 2 or np.any(np.diff(bias_instants) <= 0):
        raise measure.MeasurementError("a device needs two or more bias instants in increasing order")
    grid = np.linspace(bias_instants[0], bias_instants[-1], points)

    def along(ends):
        instants, values = ends
        return np.interp(grid, instants, values, left=0.0, right=0.0) if len(instants) > 1 else np.zeros_like(grid)

    weight = along(source) - along(drain)
    white = np.interp(grid, bias_instants, white)
    amplitude = np.interp(grid, bias_instants, np.asarray(signs) * np.sqrt(flicker))
    return 0.5 * np.trapezoid(weight ** 2 * white, grid), np.trapezoid(weight * amplitude, grid)


def band_jitter(flicker_weight_squared, white_variance, low=LOW_HZ, high=REFERENCE_HZ / 2, rate=REFERENCE_HZ):
    """RMS edge jitter (s) from low to high of a flicker spectrum weight^2 / f and a white variance,
    the latter spread evenly from 0 to half the edge rate."""
    if not 0 < low < high <= rate / 2:
        raise measure.MeasurementError(f"the band {low:g} to {high:g} Hz is not inside 0 to {rate / 2:g} Hz")
    if flicker_weight_squared < 0 or white_variance < 0:
        raise measure.MeasurementError("a variance is negative")
    return math.sqrt(flicker_weight_squared * math.log(high / low) + white_variance * (high - low) / (rate / 2))


def combine(plan, kicks, biases, noise, twin="mean", shape="triangle"):
    """Flicker weight squared (s^2) and white variance (s^2) of each block and strobe edge."""
    by_node = {}
    for kick in kicks:
        by_node.setdefault((kick.node.net, kick.edge), []).append(kick)
    by_device = {}
    for bias in biases:
        by_device.setdefault((bias.device.name, bias.edge), []).append(bias)
    measured = {(block, edge): [0.0, 0.0] for block in SEGMENTS for edge in EDGES}
    for (_, edge), points in by_device.items():
        device = points[0].device
        points.sort(key=lambda bias: bias.instant)
        variance, weight = device_jitter(gamma(by_node, device.drain, edge, plan, twin, shape),
                                         gamma(by_node, device.source, edge, plan, twin, shape),
                                         [bias.instant for bias in points],
                                         np.array([noise[bias.copy][0] for bias in points]),
                                         np.array([noise[bias.copy][1] for bias in points]),
                                         np.array([bias.sign for bias in points]))
        measured[(device.block, edge)][0] += weight ** 2
        measured[(device.block, edge)][1] += variance
    return on_path(measured)


def on_path(measured):
    """Each block's part of each strobe edge: its bench figures on the edge that carries it, once for
    every time it stands on that edge's path."""
    return {(block, edge): [count * value for value in measured[(block, CARRIED_BY[edge][block])]]
            for edge in EDGES for block, count in INSTANCES_ON_PATH[edge].items()}


def figures(totals):
    """The strobe's jitter on its worse edge, both edges, and the worse edge's parts by block and kind."""
    edges = {}
    for edge in EDGES:
        flicker = sum(totals[(block, edge)][0] for block in INSTANCES_ON_PATH[edge])
        white = sum(totals[(block, edge)][1] for block in INSTANCES_ON_PATH[edge])
        edges[edge] = (band_jitter(flicker, white), band_jitter(flicker, 0.0), band_jitter(0.0, white))
    worst = max(EDGES, key=lambda edge: edges[edge][0])
    found = {"rj_strobe_ps": edges[worst][0] * 1e12,
             "rj_strobe_rise_ps": edges["rise"][0] * 1e12,
             "rj_strobe_fall_ps": edges["fall"][0] * 1e12,
             "rj_flicker_ps": edges[worst][1] * 1e12,
             "rj_thermal_ps": edges[worst][2] * 1e12}
    for block in INSTANCES_ON_PATH[worst]:
        flicker, white = totals[(block, worst)]
        found[f"rj_{block}_ps"] = band_jitter(flicker, white) * 1e12
        found[f"rj_{block}_flicker_fs2"] = flicker * 1e30
        found[f"rj_{block}_white_fs2_per_hz"] = white / (REFERENCE_HZ / 2) * 1e30
    return found


def strobe_jitter(corner, code=None):
    """Random jitter estimate at the strobe output at a corner, with its parts by block.

    code is the line's lock code at 533 MHz; by default the whole line's lock code at the corner
    from bench line_code, which the line and switch benches take too (line.LOCK_CODES), so the
    estimate needs no other deck first. Four runs in a chain: the tap timing (three cycles), the
    reference (four), then the device noise beside one kick run of 20 to 50 kicks.
    """
    before, started = os.times(), time.monotonic()
    if code is None:
        from .line import LOCK_CODES, RENEW
        if corner.name not in LOCK_CODES:
            raise JitterError(f"no lock code for corner {corner.name}: {RENEW}")
        code = LOCK_CODES[corner.name][0]
    path = StrobePath.build(corner, code)
    path.lag = tap_lag(path)
    plan = Plan(path, reference_run(path))
    lines, biases, copies = noise_lines(plan, plan.biases())
    kicks, cycles = kick_run(plan)

    def run_noise():
        deck.run(corner, "jitter_noise", deck.compose(corner, "random jitter estimate: strobe path device noise",
                                                      deck.bench_body("jitter_noise") + "\n".join(lines)))
        return device_noise(corner.folder / "noise_spectra.raw", copies)

    def run_kicks():
        waves = "jitter_kicks.txt"
        deck.run(corner, "jitter_kicks",
                 path.compose("random jitter estimate: strobe path with charge kicks", kick_lines(path, kicks, cycles, waves)))
        return sensitivities(kicks, observed_shifts(corner.folder / waves, path.observers, cycles, corner.vdd))

    with ThreadPoolExecutor(2) as pool:
        noise, kicked = pool.submit(run_noise), pool.submit(run_kicks)
        noise, kicked = noise.result(), kicked.result()
    write_sensitivities(corner.folder / "jitter_sensitivities.txt", plan, kicked)

    # The figure must barely move when the reversed kicks stand in for their forward twins, or
    # the forward ones for the mean, or the kicks are not small enough.
    found = figures(combine(plan, kicked, biases, noise))
    spread = max(abs(figures(combine(plan, kicked, biases, noise, twin))["rj_strobe_ps"] / found["rj_strobe_ps"] - 1)
                 for twin in ("forward", "reversed"))
    if spread > KICK_TOLERANCE:
        raise measure.MeasurementError(f"the estimate moves by {spread:.0%} between forward and reversed kicks")
    # the same kicks with each one's sensitivity held over its whole window, a bound on the estimate
    bound = figures(combine(plan, kicked, biases, noise, shape="flat"))["rj_strobe_ps"]

    after = os.times()
    return found | {"rj_strobe_flat_bound_ps": bound, "rj_kicks": float(len(kicked)), "rj_kick_cycles": float(cycles), "rj_kick_spread": spread,
                    "rj_lag_ps": path.lag * 1e12, "rj_range": float(path.code[0]), "rj_coarse": float(path.code[1]), "rj_fine": float(path.code[2]),
                    "rj_cpu_s": (after.children_user + after.children_system)
                    - (before.children_user + before.children_system),
                    "rj_wall_s": time.monotonic() - started}


def main():
    return deck.emit("jitter", lambda: strobe_jitter(deck.Corner()))


if __name__ == "__main__":
    sys.exit(main())
