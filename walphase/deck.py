"""ngspice decks for the command benches, built on the corner that signoff hands over."""

import fcntl
import hashlib
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|undefined parameter|too (few|many) parameters|could not find|"
                   r"^\s*\S+\s+failed!?\s*$|measure .* failed", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


class SimulationError(RuntimeError):
    pass


class Corner:
    """The corner and files that signoff passes to a command bench through the environment."""

    def __init__(self, environment=os.environ):
        try:
            self.name = environment["SIGNOFF_CORNER"]
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.temp = float(environment["SIGNOFF_TEMP"])
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
            self.folder = Path(environment["SIGNOFF_DIR"])
        except KeyError as missing:
            raise SimulationError(f"signoff did not set {missing}; run this through a signoff bench") from None
        for path in (self.header, self.netlist, self.folder):
            if not path.exists():
                raise SimulationError(f"{path} does not exist")


def bench_body(name):
    """A bench deck less its title and .end, with project includes made absolute."""
    path = ROOT / "benches" / f"{name}.sp"
    lines = path.read_text().split("\n")[1:]
    body = []
    for line in lines:
        include = re.match(r"""(\.inc\w*)\s+['"]?([^'"\s]+)['"]?\s*$""", line, re.I)
        if include and not os.path.isabs(include[2]):
            line = f'{include[1]} "{(path.parent / include[2]).resolve()}"'
        if line.strip().lower() != ".end":
            body.append(line)
    return "\n".join(body)


def compose(corner, title, body):
    # The corner's vdd comes last because the last .param wins over a deck's default.
    return "\n".join([f"* {title}", f'.include "{corner.header}"', f'.include "{corner.netlist}"', body,
                      f".param vdd={corner.vdd}", ".end", ""])


def run(corner, name, text, niceness=0):
    """Run one deck in the bench's folder and return its log; any ngspice error raises. A niceness
    above 0 lets other runs go first."""
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    deck.write_text(text)
    command = ["ngspice", "-b", deck.name]
    if niceness:
        command = ["nice", "-n", str(niceness)] + command
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=corner.folder, stdout=out, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    found = ERROR.search(output)
    if done.returncode != 0 or found:
        cause = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise SimulationError(f"{name} at {corner.name}: {cause} (see {log})")
    return output


def shared_key(corner, name, text):
    """What a deck's run depends on: its text less the lines that include the run folder's own header
    and cells, the header, and the cells less their comment lines, which name the bench."""
    digest = hashlib.sha256(corner.header.read_bytes())
    for line in corner.netlist.read_text().splitlines():
        if not line.startswith("*"):
            digest.update(line.encode() + b"\n")
    own = {f'.include "{corner.header}"', f'.include "{corner.netlist}"'}
    for line in text.splitlines():
        if line.strip() not in own:
            digest.update(line.encode() + b"\n")
    return f"{name}-{digest.hexdigest()[:24]}"


def run_shared(corner, name, text, niceness=0):
    """Run a block deck once for all the command benches of one sign-off run at a corner.

    The model and loop benches fit the model to the same block decks at a corner. The first bench to
    ask for a deck runs it in its own folder while the other waits, then takes a copy of its log,
    headed by the folder it came from. The store lies in the sign-off run's spec folder, which
    signoff empties at every run, so no run reads another run's decks. A run that fails leaves
    nothing in the store, and the bench that waited runs the deck itself."""
    store = corner.folder.parent.parent / "shared_decks"
    store.mkdir(exist_ok=True)
    key = shared_key(corner, name, text)
    kept = store / f"{key}.log"
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if kept.exists():
            output = kept.read_text(errors="replace")
            source = (store / f"{key}.from").read_text().strip()
            (corner.folder / f"{name}.sp").write_text(text)
            (corner.folder / f"{name}.log").write_text(f"* a copy of {source}, the same deck run for another bench\n"
                                                       + output)
            return output
        output = run(corner, name, text, niceness)
        (store / f"{key}.from").write_text(str(corner.folder / f"{name}.log") + "\n")
        written = store / f"{key}.part"
        written.write_text(output)
        written.replace(kept)
        return output


def values(output):
    """Every 'name = number' line of a log, the last of each name."""
    found = {name.lower(): float(number) for name, number in VALUE.findall(output)}
    if not found:
        raise SimulationError("the log holds no figure")
    return found


def emit(name, compute):
    """Print a bench's figures as signoff reads them, or say why there are none and fail."""
    try:
        figures = compute()
    except (SimulationError, ValueError, KeyError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


def link_built(corner, name):
    """Link a compiled model from build/rtl into the run folder. ngspice lowers the case of
    sim_args, so d_cosim finds it there under a plain lower-case name."""
    built = ROOT / "build" / "rtl" / name
    if not built.is_file():
        raise SimulationError(f"{built} is missing: run make")
    link = corner.folder / name
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(built)
