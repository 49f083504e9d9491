"""Port order of every block, as the levels above instantiate them."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

RANGE = [f"r{index}" for index in range(7)]
COARSE = [f"c{index}" for index in range(4)]
FINE = [f"f{index}" for index in range(5)]
CODES = RANGE + COARSE + FINE
SUPPLIES = ["vdd", "vss"]

PORTS = {
    "rdu": ["fi", "fo", "ri", "ro", "t", "tb"],
    "cdu": ["a", "enb"],
    "fine": ["in", "out"] + [f"fb{index}" for index in range(5)],
    "relatch": ["gb", "d", "q", "qb"],
    "clatch": ["g", "gb", "d", "qb"],
    "drv": ["in", "out"],
    "rx": ["pad", "en", "ck"],
    "pd": ["ref", "fb", "en", "h3", "h5", "early", "late", "win", "line_long", "line_short"],
    "div4": ["ck", "rst_n", "uclk"],
    "smux": [f"p{index}" for index in range(1, 9)] + [f"s{index}" for index in range(8)] + ["out"],
    "smux_branch": ["tap", "pe2", "pd4", "pe4", "pd6", "pe6", "s", "idle", "pb", "pd", "pe", "enb", "hold", "xset",
                    "xclear", "set_foot", "clear_foot"],
    "smux_out": [f"enb{index}" for index in range(8)] + ["idle", "out", "xset", "xclear", "set_foot", "clear_foot"],
    "obuf": ["in", "out", "en"],
    "tapbuf": ["x", "early", "a"],
    "load_window": ["ck", "rst_n", "load", "run", "en"],
    "lgate": ["ck", "run", "hold", "out"],
    "stage": ["in", "out", "tap"] + CODES + ["ld", "vdd_load"],
    "line": ["in"] + [f"p{index}" for index in range(1, 9)] + [f"t{index}" for index in range(1, 9)] + CODES
            + ["ld", "vdd_load"],
    "tdc": ["ck", "arm"] + [f"q{index}" for index in range(22)],
}


def subckt_ports(path, name):
    text = path.read_text().replace("\n+", " ")
    found = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", text)
    assert found, f"{path} has no .subckt {name}"
    return [word for word in found[1].split() if "=" not in word]


@pytest.mark.parametrize("name", sorted(PORTS))
def test_ports(name):
    leaf = ROOT / "build" / "netlist" / f"{name}.spice"
    path = leaf if (ROOT / "cells" / f"{name}.sch").exists() else ROOT / "spice" / f"{name}.spice"
    assert path.exists(), f"{path} is missing (make netlists)"
    assert subckt_ports(path, name) == PORTS[name] + SUPPLIES


TOP = (["pad", "rx_en", "rst_n", "pd_en", "arm"] + CODES + ["load", "line_run", "line_hold", "out_en"]
       + [f"s{index}" for index in range(8)]
       + ["uclk", "early", "late", "win", "line_long", "line_short"] + [f"q{index}" for index in range(22)]
       + [f"ph{index}" for index in range(1, 9)] + ["clock", "strobe"]
       + ["vdd_rx", "vdd_line", "vdd_load", "vdd_tdc", "vdd_pd", "vdd_out", "vdd_mux"])


def test_top_ports():
    assert subckt_ports(ROOT / "spice" / "walphase.spice", "walphase") == TOP + SUPPLIES


def test_top_ports_match_the_loop_bench():
    from walphase import loop

    assert subckt_ports(ROOT / "spice" / "walphase.spice", "walphase") == loop.PORTS
