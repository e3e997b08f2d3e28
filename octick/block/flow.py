import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import BlockError
from .netlist import CLOCK_NAME, HOLD_MASTER, HOLD_NAME

BUILT = Path("build/block")
WORK = BUILT / "orfs"
RESULTS = WORK / "results/ihp-sg13g2/oc_syncgen/base"
CONFIG = Path("block/flow/config.mk")
EXPORT_TCL = Path("block/flow/export.tcl")
FLOW_LOG = Path("build/log/block-flow.log")
FINAL = ("odb", "gds", "v", "sdc", "spef")
CELLS = Path("cells")
KIT_CDL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
REPORT_TCL = Path("block/flow/report.tcl")
LIMITS = Path("signoff/syncgen.limits.toml")
OUT = Path("build/docs/block/flow.md")
KIT_LIB = "platforms/ihp-sg13g2/lib/sg13g2_stdcell_{}.lib"
OUR_LIB = "lib/oc_central_{}.lib"
OPENROAD_SECONDS = 300

FILL = re.compile(r"^sg13g2_(fill|decap)_\d+$")
MARGIN = re.compile(r"^export\s+HOLD_SLACK_MARGIN\s*=\s*(\S+)\s*$", re.M)
LINE = re.compile(r"^oc_report (\S+(?: \S+)?) (.+)$")
FIGURES = ("setup_slack_ns", "hold_slack_ns", "core_width_um", "core_height_um",
           "die_width_um", "die_height_um")
PATHS = ("setup_path", "hold_path")


# PLACE AND ROUTE

def tool(name):
    if shutil.which(name) is None:
        raise BlockError(f"{name} is not on PATH")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BlockError(f"{name} is not set")
    return Path(value)


def openroad_export(log, **env):
    """One run of export.tcl, which must print its last line."""
    done = subprocess.run(["openroad", "-no_init", "-exit", str(EXPORT_TCL)],
                          env=dict(os.environ, **env), capture_output=True, text=True,
                          timeout=OPENROAD_SECONDS)
    with open(log, "a") as f:
        f.write(done.stdout + done.stderr)
    if done.returncode != 0 or "OCTICK EXPORT DONE" not in done.stdout:
        raise BlockError(f"OpenROAD did not finish {EXPORT_TCL} (exit {done.returncode}); "
                         f"see {log}")


def place_and_route(synth_only=False, built=BUILT, log=FLOW_LOG):
    """Run the flow from an empty folder, and write build/block/1_synth.v and, unless
    synth_only, the final database, GDS, netlist, constraints, parasitics and the CDL."""
    flow, pdk = environment("FLOW_HOME"), environment("PDK_ROOT")
    for name in ("make", "openroad", "yosys"):
        tool(name)
    masters = [pdk / KIT_CDL] + sorted(CELLS.glob("*/*.cdl"))
    for path in [CONFIG, EXPORT_TCL, *masters]:
        if not path.is_file():
            raise BlockError(f"{path}: missing")

    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    log.parent.mkdir(parents=True, exist_ok=True)
    built.mkdir(parents=True, exist_ok=True)
    outputs = [built / "1_synth.v"]
    if not synth_only:
        outputs += [built / f"6_final.{ext}" for ext in FINAL] + [built / "oc_syncgen.cdl"]
    for path in outputs:
        path.unlink(missing_ok=True)

    command = ["make", "-f", str(flow / "Makefile"), f"DESIGN_CONFIG={CONFIG.resolve()}",
               f"WORK_HOME={WORK.resolve()}", f"NUM_CORES={len(os.sched_getaffinity(0))}"]
    if synth_only:
        command.append("synth")
    # The flow's Makefile must run its steps in order, so a `make -j` above it passes on no
    # job slots.
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    with open(log, "w") as f:
        done = subprocess.run(command, cwd=WORK, stdout=f, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=env)
    if done.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-20:])
        raise BlockError(f"the flow failed (exit {done.returncode}); see {log}:\n{tail}")

    openroad_export(log, OC_ODB=str(RESULTS / "1_synth.odb"), OC_VERILOG=str(built / "1_synth.v"))
    if not synth_only:
        for ext in FINAL:
            shutil.copy(RESULTS / f"6_final.{ext}", built / f"6_final.{ext}")
        cdl = built / "oc_syncgen.cdl"
        openroad_export(log, OC_ODB=str(built / "6_final.odb"), OC_CDL=str(cdl),
                        OC_MASTERS=" ".join(str(m) for m in masters))
        # the CDL carries our cells' subcircuits, which LVS reads from it
        with open(cdl, "a") as f:
            for master in masters[1:]:
                f.write("\n" + master.read_text())
    missing = [str(p) for p in outputs if not p.is_file()]
    if missing:
        raise BlockError(f"the flow wrote no {', '.join(missing)}; see {log}")
    return outputs


# REPORT

@dataclass
class Corner:
    name: str
    figures: dict
    instances: dict    # name: (master, area in um2)


def corners(limits=LIMITS):
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise BlockError(f"{limits}: {e}") from None
    names = [c.get("name") for c in data.get("corner", [])]
    if not names or not all(names):
        raise BlockError(f"{limits}: no named [[corner]]")
    return names


def parse(text, source):
    """The figures and instances of one report.tcl run; every one must be there once."""
    figures, instances, done = {}, {}, False
    for line in text.splitlines():
        m = LINE.match(line.strip())
        if not m:
            continue
        key, value = m[1], m[2].strip()
        if key == "done":
            done = True
        elif key.startswith("no_liberty "):
            raise BlockError(f"{source}: {key.split(' ', 1)[1]} ({value}) has no Liberty cell, "
                             "so its timing is not known")
        elif key in PATHS:
            if key in figures:
                raise BlockError(f"{source}: {key} is given twice")
            figures[key] = value
        elif key.startswith("instance "):
            name = key.split(" ", 1)[1]
            parts = value.split()
            if len(parts) != 2 or name in instances:
                raise BlockError(f"{source}: cannot read the instance line '{line.strip()}'")
            instances[name] = (parts[0], number(parts[1], source, key))
        elif key in FIGURES:
            if key in figures:
                raise BlockError(f"{source}: {key} is given twice")
            figures[key] = number(value, source, key)
        else:
            raise BlockError(f"{source}: unknown figure '{key}'")
    missing = [f for f in FIGURES + PATHS if f not in figures]
    if not done or missing:
        raise BlockError(f"{source}: the report did not finish"
                         + (f"; missing {', '.join(missing)}" if missing else ""))
    if not instances:
        raise BlockError(f"{source}: no instance")
    return figures, instances


def number(text, source, key):
    try:
        value = float(text)
    except ValueError:
        raise BlockError(f"{source}: {key} is '{text}', not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise BlockError(f"{source}: {key} is {value}, so no path was timed")
    return value


def run_corner(name, built=BUILT):
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise BlockError("FLOW_HOME is not set, so the kit's Liberty cannot be found")
    if shutil.which("openroad") is None:
        raise BlockError("openroad is not on PATH")
    libs = [Path(flow) / KIT_LIB.format(name), Path(OUR_LIB.format(name))]
    inputs = {"OC_ODB": built / "6_final.odb", "OC_SDC": built / "6_final.sdc",
              "OC_SPEF": built / "6_final.spef"}
    for path in [*libs, *inputs.values(), REPORT_TCL]:
        if not Path(path).is_file():
            raise BlockError(f"{path}: missing")
    env = dict(os.environ, OC_LIBS=" ".join(str(lib) for lib in libs),
               **{key: str(path) for key, path in inputs.items()})
    log = built / f"report_{name}.log"
    try:
        done = subprocess.run(["openroad", "-no_init", "-exit", str(REPORT_TCL)], env=env,
                              capture_output=True, text=True, timeout=OPENROAD_SECONDS)
    except subprocess.TimeoutExpired:
        raise BlockError(f"{name}: OpenROAD did not finish in {OPENROAD_SECONDS} s") from None
    log.write_text(done.stdout + done.stderr)
    errors = [ln for ln in (done.stdout + done.stderr).splitlines()
              if re.match(r"^(\[ERROR|Error:|\[WARNING STA-)", ln)]
    if done.returncode != 0 or errors:
        raise BlockError(f"{name}: OpenROAD failed (exit {done.returncode}, log {log}): "
                         + " | ".join(errors[:5]))
    figures, instances = parse(done.stdout, str(log))
    return Corner(name=name, figures=figures, instances=instances)


def kind(name, master):
    if FILL.match(master):
        return "fill"
    if CLOCK_NAME.match(name):
        return "clock tree"
    if HOLD_NAME.match(name) and HOLD_MASTER.match(master):
        return "hold repair"
    return "ours" if master.startswith("oc_") else "kit"


def hold_margin(config=CONFIG):
    """HOLD_SLACK_MARGIN of the flow's configuration, in ns."""
    try:
        found = MARGIN.findall(Path(config).read_text())
    except OSError as e:
        raise BlockError(f"{config}: {e}") from None
    if len(found) != 1:
        raise BlockError(f"{config}: HOLD_SLACK_MARGIN is set {len(found)} times, not once")
    value = number(found[0], str(config), "HOLD_SLACK_MARGIN")
    if value <= 0:
        raise BlockError(f"{config}: HOLD_SLACK_MARGIN is {found[0]}, which repairs no hold")
    return value


def misses(results):
    """Each corner whose setup or hold slack is negative."""
    found = []
    for r in results:
        for check in ("setup", "hold"):
            slack = r.figures[f"{check}_slack_ns"]
            if slack < 0:
                found.append(f"{r.name}: {check} slack {slack:.4f} ns on "
                             f"{r.figures[f'{check}_path']}")
    return found


def page(results, margin):
    """The report page, from the corners' runs of one database."""
    first = results[0]
    for other in results[1:]:
        if other.instances != first.instances:
            raise BlockError(f"the runs at {first.name} and {other.name} read different databases")
    f = first.figures
    core = f["core_width_um"] * f["core_height_um"]
    cells = {}   # (master, kind): (count, area)
    for name, (master, area) in first.instances.items():
        key = (master, kind(name, master))
        cells[key] = (cells.get(key, (0, area))[0] + 1, area)
    placed = sum(count * area for (_, group), (count, area) in cells.items() if group != "fill")

    lines = [
        "<!-- Generated by octick.block report from build/block (make block); "
        "signoff's rebuilt check holds it to each new run. -->",
        "",
        "# oc_syncgen after place and route",
        "",
        "These are the figures of `make block`, which places and routes `block/rtl/oc_syncgen.v` "
        "with OpenROAD-flow-scripts on the ihp-sg13g2 platform (OR_SEED 1), using the committed "
        "LEF and Liberty of our cells and the flow settings in `block/flow/`. The netlist is "
        "kept as synthesised, so only clock-tree buffers, hold cells and fill are added. After "
        "global routing, `block/flow/repair_hold.tcl` puts kit buffers on each path whose hold "
        f"slack at any corner is short of {margin * 1000:.0f} ps.",
        "",
        "| figure | value |",
        "|---|---|",
        f"| die | {f['die_width_um']:.2f} x {f['die_height_um']:.2f} um |",
        f"| core | {f['core_width_um']:.2f} x {f['core_height_um']:.2f} um, {core:.1f} um2 |",
        f"| cell area, fill left out | {placed:.1f} um2 |",
        f"| utilisation | {100 * placed / core:.1f} % |",
        "",
        "## Instances",
        "",
        "| cell | kind | count | area (um2) |",
        "|---|---|---|---|",
    ]
    order = {"ours": 0, "kit": 1, "clock tree": 2, "hold repair": 3, "fill": 4}
    for (master, group), (count, area) in sorted(cells.items(),
                                                 key=lambda c: (order[c[0][1]], c[0][0])):
        lines.append(f"| {master} | {group} | {count} | {count * area:.2f} |")
    lines += [
        "",
        "## Timing",
        "",
        "OpenSTA reads the final database with the kit's Liberty and ours at each corner, the "
        "constraints of `block/flow/constraint.sdc` (2.5 ns clock, 50 ps uncertainty) and the "
        "parasitics that OpenRCX extracted. The platform has one rules file for OpenRCX, so "
        "every corner takes the same typical parasitics. Recovery and removal of the reset are "
        "among the setup and hold checks.",
        "",
        "| corner | setup slack (ns) | worst setup path | hold slack (ns) | worst hold path |",
        "|---|---|---|---|---|",
    ]
    for r in results:
        g = r.figures
        lines.append(f"| {r.name} | {g['setup_slack_ns']:.3f} | {g['setup_path']} | "
                     f"{g['hold_slack_ns']:.3f} | {g['hold_path']} |")
    return "\n".join(lines) + "\n"


def report(out=OUT, built=BUILT, limits=LIMITS, config=CONFIG):
    margin = hold_margin(config)
    results = [run_corner(name, built) for name in corners(limits)]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(page(results, margin))
    return results
