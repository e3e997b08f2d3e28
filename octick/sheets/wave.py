import io
import math
import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import jinja2

from octick.characterise import CharError
from octick.characterise.cells import ROOT, subckt_ports
from octick.characterise.session import FATAL, kit_spiceinit

from . import SheetsError

TEMPLATES = ROOT / "benches" / "sheets"
TEMPLATE = "wave.sp.j2"

# STIMULUS
PERIOD = 2.5       # ns, 400 MHz
CYCLES = 8
FIRST_EDGE = 1.5   # ns
SLEW = 0.0966      # ns, 20 % to 80 %, the clk-to-Q entry of the Verilog models
RAMP = SLEW / 0.6  # ns, rail to rail
LOAD = 0.0234      # pF
STEP = 0.01        # ns
D_BITS = (1, 0, 1, 1, 0, 1, 1, 0)   # D before each rising edge
CLEAR_EDGE = 5     # RESET_B falls 0.4 ns after this edge and rises mid low phase

SHRINK_PERIOD = 10.0
SHRINK_HIGH = 2.5
SHRINK_PULSES = 3


@dataclass(frozen=True)
class Wave:
    sources: tuple          # (node, wave) of each input
    signals: tuple          # (vector, label) of each plotted trace
    stop: float             # ns
    initial: tuple = ()     # (inner node, value) for .ic
    resistor: bool = False  # rppd needs the kit's resistor models
    output: str = "q"
    summary: str = ""


def ns(value):
    return f"{round(value, 6):g}n"


def pwl(levels, times):
    """A rail-to-rail PWL with one ramp centred on each time, starting at levels[0]."""
    points = [("0", f"{{vdd*{levels[0]}}}")]
    for before, after, t in zip(levels, levels[1:], times):
        if before == after:
            continue
        points.append((ns(t - RAMP / 2), f"{{vdd*{before}}}"))
        points.append((ns(t + RAMP / 2), f"{{vdd*{after}}}"))
    return "PWL(" + " ".join(f"{t} {v}" for t, v in points) + ")"


def clock():
    return ("clk", f"PULSE(0 {{vdd}} {ns(FIRST_EDGE - RAMP / 2)} {ns(RAMP)} {ns(RAMP)} "
                   f"{ns(PERIOD / 2 - RAMP)} {ns(PERIOD)})")


def data():
    changes = [FIRST_EDGE + k * PERIOD - PERIOD / 2 for k in range(1, CYCLES)]
    return ("d", pwl(D_BITS, changes))


def reset():
    edge = FIRST_EDGE + CLEAR_EDGE * PERIOD
    release = FIRST_EDGE + PERIOD / 2
    return ("reset_b", pwl((0, 1, 0, 1), (release, edge + 0.4, edge + 0.75 * PERIOD)))


CLOCKED_STOP = FIRST_EDGE + CYCLES * PERIOD
WAVES = {
    "oc_tspc_dff_1": Wave(
        sources=(clock(), data()),
        signals=(("v(clk)", "CLK"), ("v(d)", "D"), ("v(q)", "Q")),
        stop=CLOCKED_STOP, initial=(("qb", "{vdd}"),),
        summary=f"{CYCLES} cycles of CLK at 400 MHz, with D changing in the low phase"),
    "oc_tspc_dffr_1": Wave(
        sources=(clock(), data(), reset()),
        signals=(("v(clk)", "CLK"), ("v(d)", "D"), ("v(reset_b)", "RESET_B"), ("v(q)", "Q")),
        stop=CLOCKED_STOP,
        summary=f"{CYCLES} cycles of CLK at 400 MHz, with D changing in the low phase. RESET_B "
                f"rises before the second rising edge of CLK and is pulsed low after edge "
                f"{CLEAR_EDGE + 1}"),
    "oc_tspc_div2_1": Wave(
        sources=(clock(),),
        signals=(("v(clk)", "CLK"), ("v(q)", "Q")),
        stop=CLOCKED_STOP, initial=(("qb", "{vdd}"),),
        summary=f"{CYCLES} cycles of CLK at 400 MHz, starting from QB at VDD"),
    "oc_pshrink_1": Wave(
        sources=(("a", f"PULSE(0 {{vdd}} {ns(1.0)} {ns(RAMP)} {ns(RAMP)} "
                       f"{ns(SHRINK_HIGH - RAMP)} {ns(SHRINK_PERIOD)})"),),
        signals=(("v(a)", "A"), ("v(xdut.rc)", "rc (inner)"), ("v(y)", "Y")),
        stop=1.0 + SHRINK_PULSES * SHRINK_PERIOD, resistor=True, output="y",
        summary=f"A high for {SHRINK_HIGH:g} ns every {SHRINK_PERIOD:g} ns"),
}


def _environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def deck(cell, corner, netlist, folder):
    """The deck's text, for a run in folder."""
    wave = WAVES[cell]
    try:
        ports = subckt_ports(netlist, cell)
    except CharError as e:
        raise SheetsError(str(e)) from None
    return _environment().get_template(TEMPLATE).render(
        cell=cell, corner=corner, resistor=wave.resistor,
        netlist=os.path.relpath(netlist, folder), ports=" ".join(p.lower() for p in ports),
        sources=[{"node": n, "wave": w} for n, w in wave.sources], output=wave.output,
        load=f"{LOAD * 1000:g}f", initial=wave.initial, step=ns(STEP), stop=ns(wave.stop),
        signals=[v for v, _ in wave.signals], data=f"{cell}.data")


def run(cell, corner, netlist, folder):
    """Writes the deck, runs ngspice in batch with one thread and returns the data file."""
    netlist, folder = Path(netlist), Path(folder)
    if not netlist.is_file():
        raise SheetsError(f"{netlist}: missing; `signoff extract` writes it")
    if shutil.which("ngspice") is None:
        raise SheetsError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        shutil.copy(kit_spiceinit(), folder / ".spiceinit")
    except CharError as e:
        raise SheetsError(str(e)) from None
    path = folder / f"{cell}.sp"
    path.write_text(deck(cell, corner, netlist, folder))
    out = folder / f"{cell}.data"
    out.unlink(missing_ok=True)
    log = folder / f"{cell}.log"
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(log, "w") as stream:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, stdout=stream,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    if status != 0:
        raise SheetsError(f"{log}: ngspice exited with status {status}")
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
        if any(pattern.search(line) for pattern in FATAL):
            raise SheetsError(f"{log}:{number}: {line.strip()}")
    if not out.is_file():
        raise SheetsError(f"{log}: ngspice wrote no {out.name}")
    return out


# DATA

def read(path, signals):
    """Time (ns) and each signal's trace from a wrdata file with one time column."""
    path = Path(path)
    if not path.is_file():
        raise SheetsError(f"{path}: missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise SheetsError(f"{path}: empty")
    header = lines[0].split()
    want = ["time"] + [v for v, _ in signals]
    if header != want:
        raise SheetsError(f"{path}:1: columns {' '.join(header)} where {' '.join(want)} "
                          f"are expected")
    columns = [[] for _ in want]
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(w) for w in words]
        except ValueError:
            values = []
        if len(values) != len(want) or not all(math.isfinite(v) for v in values):
            raise SheetsError(f"{path}:{number}: not {len(want)} numbers")
        for column, value in zip(columns, values):
            column.append(value)
    time = [t * 1e9 for t in columns[0]]
    if len(time) < 2:
        raise SheetsError(f"{path}: fewer than two time points")
    if any(b <= a for a, b in zip(time, time[1:])):
        raise SheetsError(f"{path}: time does not increase")
    return time, columns[1:]


# PLOT

def plot(time, traces, labels, vdd, comment, row_height=1.0, ticks=(0, 0.5, 1), mark=None):
    """Traces one above the other as SVG text, after an HTML comment line. mark is a time
    and a caption for a dashed line across every trace."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    style = {"svg.hashsalt": "octick", "svg.fonttype": "none", "font.size": 9,
             "font.family": "DejaVu Sans", "path.simplify": True}
    with matplotlib.rc_context(style):
        figure, axes = pyplot.subplots(len(labels), 1, sharex=True,
                                       figsize=(7.5, 0.9 + row_height * len(labels)))
        for ax, label, trace in zip(axes, labels, traces):
            ax.plot(time, trace, color="#1f4e99", linewidth=1.0)
            if mark:
                ax.axvline(mark[0], color="#999999", linewidth=0.8, linestyle="--")
            ax.set_ylabel(f"{label} (V)")
            ax.set_ylim(-0.12 * vdd, 1.12 * vdd)
            ax.set_yticks([t * vdd for t in ticks])
            ax.grid(True, color="#dddddd", linewidth=0.5)
        if mark:
            axes[0].annotate(mark[1], (mark[0], 1.12 * vdd), xytext=(3, -2),
                             textcoords="offset points", va="top", color="#666666",
                             bbox={"facecolor": "#ffffff", "edgecolor": "none", "pad": 0.5})
        axes[-1].set_xlabel("time (ns)")
        axes[-1].set_xlim(time[0], time[-1])
        figure.align_ylabels(axes)
        figure.tight_layout()
        buffer = io.StringIO()
        figure.savefig(buffer, format="svg", metadata={"Date": None})
        pyplot.close(figure)
    text = buffer.getvalue()
    if text.startswith("<?xml"):
        text = text.split("\n", 1)[1]
    return f"<!-- {comment} -->\n{text}"


def svg(path, cell, source, vdd):
    """The traces of a run's data file as SVG text, whose first line names the run."""
    signals = WAVES[cell].signals
    time, traces = read(path, signals)
    return plot(time, traces, [label for _, label in signals], vdd,
                f"Generated by python3 -m octick.sheets from {source}.")
