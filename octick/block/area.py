import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import BlockError
from .stat import Stat, parse

TOP = "oc_syncgen"
RTL = Path("block/rtl/oc_syncgen.v")
EQUIVALENTS = Path("block/kit_equivalents.v")
OUR_LIBS = (Path("lib/oc_central_typ_1p20V_25C.lib"),)
KIT_LIB_NAME = "platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
WORK = Path("build/block/area")

# DONT_USE_CELLS of the platform's config.mk
DONT_USE = ("sg13g2_lgcp_1", "sg13g2_sighold", "sg13g2_slgcp_1", "sg13g2_dfrbp_2")
TIE_HIGH = ("sg13g2_tiehi", "L_HI")
TIE_LOW = ("sg13g2_tielo", "L_LO")
YOSYS_SECONDS = 300

LIBERTY_CELL = re.compile(r'^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)', re.M)
MISSING_MODULE = re.compile(r"Module `\\?([^']+)' referenced in module `[^']+' in cell "
                            r"`[^']+' is not part of the design")

# Both syntheses run this script. Only the files read differ.
SCRIPT = """\
{reads}
synth -top {top} -flatten
abc -liberty {kit} {dont_use}
hilomap -singleton -hicell {tie_high} -locell {tie_low}
opt_clean -purge
tee -q -o {stat} stat {stat_libs}
check -assert -mapped
write_verilog -noattr {netlist}
"""

OUTPUTS = ("{}.ys", "{}.log", "{}_stat.txt", "{}.v")
SUMMARY = "area.md"


@dataclass
class Result:
    ours: Stat
    kit: Stat

    @property
    def ratio(self):
        return self.ours.area / self.kit.area


def kit_lib():
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise BlockError("FLOW_HOME is not set, so the kit's Liberty cannot be found")
    return Path(flow) / KIT_LIB_NAME


def work_dir():
    return Path(os.environ.get("SIGNOFF_DIR") or WORK)


def liberty_cells(path):
    cells = LIBERTY_CELL.findall(Path(path).read_text(errors="replace"))
    if not cells:
        raise BlockError(f"{path}: no cell groups, so it is not a Liberty file")
    return set(cells)


def quoted(path):
    return f'"{Path(path).resolve()}"'


def script(liberty, verilog, kit, stat, netlist):
    reads = [f"read_liberty -lib {quoted(lib)}" for lib in liberty]
    reads += [f"read_verilog {quoted(source)}" for source in verilog]
    return SCRIPT.format(
        reads="\n".join(reads), top=TOP, kit=quoted(kit),
        dont_use=" ".join(f"-dont_use {cell}" for cell in DONT_USE),
        tie_high=" ".join(TIE_HIGH), tie_low=" ".join(TIE_LOW), stat=stat,
        stat_libs=" ".join(f"-liberty {quoted(lib)}" for lib in liberty), netlist=netlist)


def yosys_errors(log):
    """The ERROR lines of a Yosys log, and the warnings of the check that failed."""
    lines = log.splitlines()
    errors = [line for line in lines if "ERROR:" in line]
    if any("check -assert" in line for line in errors):
        last = max((i for i, line in enumerate(lines) if "Executing CHECK pass" in line), default=0)
        errors = [line for line in lines[last:] if line.startswith("Warning:")] + errors
    return errors


def synthesise(name, liberty, verilog, kit, work, rtl, missing_in):
    """Run one synthesis in work and read its stat report."""
    stat = work / f"{name}_stat.txt"
    (work / f"{name}.ys").write_text(script(liberty, verilog, kit, stat.name, f"{name}.v"))
    try:
        done = subprocess.run(["yosys", "-q", "-l", f"{name}.log", "-s", f"{name}.ys"], cwd=work,
                              capture_output=True, text=True, timeout=YOSYS_SECONDS)
    except subprocess.TimeoutExpired:
        raise BlockError(f"{name}: Yosys did not finish in {YOSYS_SECONDS} s") from None
    if done.returncode != 0:
        log = work / f"{name}.log"
        errors = yosys_errors(log.read_text(errors="replace") if log.is_file() else "")
        errors = errors or done.stderr.strip().splitlines()[-3:] or ["no message"]
        for line in errors:
            if m := MISSING_MODULE.search(line):
                raise BlockError(f"{name}: {m[1]}, which {rtl} instantiates, is in {missing_in}")
        raise BlockError(f"{name}: Yosys failed (exit {done.returncode}, log {log}): "
                         + " | ".join(errors))
    if not stat.is_file():
        raise BlockError(f"{name}: Yosys wrote no {stat}")
    return parse(stat.read_text(errors="replace"), TOP, name=str(stat))


def check_inputs(paths):
    if shutil.which("yosys") is None:
        raise BlockError("yosys is not on PATH")
    for path in paths:
        if not Path(path).is_file():
            raise BlockError(f"{path}: missing")


def run(our_libs=OUR_LIBS, kit=None, rtl=RTL, equivalents=EQUIVALENTS, work=None):
    """Synthesise the RTL with our cells and with their kit equivalents, and compare the areas."""
    kit = Path(kit) if kit else kit_lib()
    our_libs = [Path(lib) for lib in our_libs]
    if not our_libs:
        raise BlockError("no Liberty file of our cells was given")
    check_inputs([rtl, equivalents, kit, *our_libs])

    # A cell in two Liberty files would leave its area to the order they are read in.
    kit_cells = liberty_cells(kit)
    seen = {cell: kit for cell in kit_cells}
    for lib in our_libs:
        for cell in sorted(liberty_cells(lib)):
            if cell in seen:
                raise BlockError(f"{cell} is in both {seen[cell]} and {lib}")
            seen[cell] = lib

    work = Path(work) if work else work_dir()
    work.mkdir(parents=True, exist_ok=True)
    for name in ("ours", "kit"):
        for pattern in OUTPUTS:
            (work / pattern.format(name)).unlink(missing_ok=True)
    (work / SUMMARY).unlink(missing_ok=True)

    named = ", ".join(str(lib) for lib in our_libs)
    ours = synthesise("ours", [kit, *our_libs], [rtl], kit, work, rtl,
                      f"none of the Liberty files ({kit}, {named})")
    kit_only = synthesise("kit", [kit], [equivalents, rtl], kit, work, rtl,
                          f"neither {equivalents} nor {kit}")
    if foreign := sorted(set(kit_only.cells) - kit_cells):
        raise BlockError(f"kit: the kit-only synthesis holds {', '.join(foreign)}, "
                         f"which {kit} does not define")
    result = Result(ours=ours, kit=kit_only)
    (work / SUMMARY).write_text(summary(result, rtl, named))
    return result


def summary(result, rtl, named):
    lines = [f"<!-- Generated by octick.block area from {rtl}, with {named}. -->",
             "",
             "| cell | ours | kit only |",
             "|---|---|---|"]
    for cell in sorted(set(result.ours.cells) | set(result.kit.cells)):
        counts = [str(stat.cells[cell][0]) if cell in stat.cells else "-"
                  for stat in (result.ours, result.kit)]
        lines.append(f"| {cell} | {counts[0]} | {counts[1]} |")
    totals = [sum(count for count, _ in stat.cells.values()) for stat in (result.ours, result.kit)]
    lines += [f"| instances | {totals[0]} | {totals[1]} |",
              f"| area (um2) | {result.ours.area:.4f} | {result.kit.area:.4f} |",
              "",
              f"The ratio is {result.ratio:.5f}.",
              ""]
    return "\n".join(lines)
