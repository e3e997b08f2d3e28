import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import jinja2

from . import CharError
from .cells import ROOT, subckt_ports
from .plan import RESOLUTION, RESOLUTION_SHARE, fmt

TEMPLATES = ROOT / "benches" / "char"
RESULT = re.compile(r"^RESULT (\S+) (\S+) (.*)$")

# ngspice lines that void a session, whatever it printed after them
FATAL = [
    re.compile(r"\bfailed\b", re.I),
    re.compile(r"^\s*error\b", re.I),
    re.compile(r"timestep too small", re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
    re.compile(r"no such (vector|variable)", re.I),
    re.compile(r"singular matrix", re.I),
    re.compile(r"out of interval", re.I),
]


def kit_spiceinit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharError("PDK_ROOT is not set; the IHP SG13G2 kit is looked for under it")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise CharError(f"{path} is missing; the IHP SG13G2 kit is incomplete")
    return path


def _env():
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    env.filters["fmt"] = fmt
    return env


def write(cell, corner, blocks, netlist, folder):
    """Writes one circuit deck per block and the session deck that runs them all."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_spiceinit(), folder / ".spiceinit")
    ports = " ".join(port.lower() for port in subckt_ports(netlist, cell.name))
    env = _env()
    decks = {}
    for block in blocks:
        circuit = folder / f"{block.name}.sp"
        circuit.write_text(env.get_template("circuit.sp.j2").render(
            cell=cell.name, block=block.name, corner=corner, netlist=os.path.relpath(netlist, folder),
            waves=[{"node": node} for node in block.waves], edges=block.edges,
            ports=ports, output=cell.output.lower(), state=cell.state))
        block.circuit = circuit.name
        decks[block.name] = circuit
    session = folder / "session.sp"
    session.write_text(env.get_template("session.sp.j2").render(
        cell=cell.name, corner=corner, blocks=blocks, resolution=RESOLUTION, share=RESOLUTION_SHARE))
    return session, decks


def run(session):
    """Runs the session deck in its own folder with one thread; returns the log's text."""
    folder = session.parent
    log = folder / "session.log"
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    if shutil.which("ngspice") is None:
        raise CharError("ngspice is not on PATH")
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", session.name], cwd=folder, env=env,
                                stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        raise CharError(f"{log}: ngspice exited with status {status}")
    return text


def parse(text, blocks, source="session.log"):
    """Every RESULT line as {(id, key): value}. A fatal line, a missing or doubled result,
    a value that is no number or a search whose bracket did not hold stops it."""
    for number, line in enumerate(text.splitlines(), 1):
        if any(pattern.search(line) for pattern in FATAL):
            raise CharError(f"{source}:{number}: {line.strip()}")
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = RESULT.match(line.strip())
        if not match:
            continue
        key = (match.group(1), match.group(2))
        try:
            value = float(match.group(3))
        except ValueError:
            raise CharError(f"{source}:{number}: {key[0]} {key[1]} is {match.group(3)!r}, not a number") from None
        if not math.isfinite(value):
            raise CharError(f"{source}:{number}: {key[0]} {key[1]} is {value}")
        if key in values:
            raise CharError(f"{source}:{number}: {key[0]} {key[1]} is printed twice")
        values[key] = value
    if ("session", "done") not in values:
        raise CharError(f"{source}: the session did not reach its end")
    for block in blocks:
        for item in block.runs:
            for key, _ in item.outputs:
                if (item.id, key) not in values:
                    raise CharError(f"{source}: {item.id} ({block.name}) printed no {key}")
        for item in block.searches:
            for key in [k for k, _ in item.outputs] + ["oklo", "okhi", "low", "value", "probes"]:
                if (item.id, key) not in values:
                    raise CharError(f"{source}: {item.id} ({block.name}) printed no {key}")
            if values[(item.id, "okhi")] != 1:
                raise CharError(f"{source}: {item.id} ({block.name}, {item.meta}) fails even at the "
                                f"longest {item.hi:.4g} s of its search")
            if values[(item.id, "oklo")] != 0:
                raise CharError(f"{source}: {item.id} ({block.name}, {item.meta}) works even at the "
                                f"shortest {item.lo:.4g} s of its search")
            # the ends come back as the session printed them, to nine digits
            low, high = values[(item.id, "low")], values[(item.id, "value")]
            ends = float(fmt(item.lo)), float(fmt(item.hi))
            if not ends[0] <= low < high <= ends[1] or high - low > resolution(low, high) * (1 + 1e-6):
                raise CharError(f"{source}: {item.id} ({block.name}, {item.meta}) ends between "
                                f"{low:.4g} and {high:.4g} s, not within its resolution")
    return values


def resolution(low, high):
    """The widest bracket a search may end with: 4 % of the boundary's size, or 1.9 ps
    where that is less or the bracket holds 0."""
    if low * high <= 0:
        return RESOLUTION
    return max(RESOLUTION, RESOLUTION_SHARE * min(abs(low), abs(high)))
