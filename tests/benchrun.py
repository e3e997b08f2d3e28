"""Run a bench deck of benches/ in ngspice with a stand-in for its Octick cell, and read
the `name = value` lines it prints.

The deck is laid out as signoff lays it out (signoff/spice.py, bench.py): the kit's models,
the temperature and `.param vdd` first, then the deck's own lines, then `.param vdd` again,
since the last .param wins. The deck's text is used as committed; nothing in it is replaced.
"""
import os
import re
import shutil
import subprocess
from pathlib import Path

from conftest import ROOT

KIT = "ihp-sg13g2"
MOS_LIB = "libs.tech/ngspice/models/cornerMOSlv.lib"
STDCELL = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SPICEINIT = "libs.tech/ngspice/.spiceinit"

# Count limit: ngspice pauses the transient after this many time points (`stop after`),
# and a paused run is refused below. The decks need about 5 600 (glitch_dff, 50.55 ns) and
# 10 700 (div2_400, 96.125 ns) at their 10 ps TMAX, so 40 000 stops only a run gone wrong.
MAX_POINTS = 40000
# Crash guard only: a run takes about 8 s.
GUARD_S = 300

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_FAILED = re.compile(r"^\s*(\w+)\s*=\s*failed\b|^\s*\.?meas\w*\s+\w+\s+(\w+).*failed!", re.I | re.M)
_ERROR = re.compile(r"^\s*(error|fatal)\b|aborted|interrupted|pause requested|timestep too small"
                    r"|undefined parameter|no such vector|unable to open|can't evaluate"
                    r"|too (few|many) parameters|no simulations run", re.I | re.M)


class DeckError(Exception):
    """The run is void: ngspice failed, a measure found nothing, or a figure is unreadable."""


def figures(text, names):
    """{name: float} for each of names, from ngspice's output. Raises DeckError on any
    error line, any failed measure, a name never printed or a value that is no number."""
    if bad := _ERROR.search(text):
        raise DeckError(f"ngspice: {bad.string[bad.start():].splitlines()[0].strip()}")
    if failed := _FAILED.search(text):
        raise DeckError(f"the measure {failed[1] or failed[2]} failed")
    found = {}
    for name in names:
        lines = re.findall(rf"(?im)^\s*{name}\s*=(.*)$", text)
        if not lines:
            raise DeckError(f"{name} is not printed")
        for line in lines:
            # A measure prints `name = value`, perhaps with `at= time` after it.
            if not re.fullmatch(rf"\s*({NUMBER})(\s+\w+\s*=\s*{NUMBER})*\s*", line):
                raise DeckError(f"{name} = {line.strip()} is no number")
        found[name] = float(re.match(rf"\s*({NUMBER})", lines[-1])[1])
    return found


def kit(path):
    return Path(os.environ["PDK_ROOT"]) / KIT / path


def deck(bench, standin, vdd=1.2, temp=25, max_points=MAX_POINTS):
    """The runnable deck: the bench's committed text around the kit, the stand-in and the
    corner's vdd, as signoff builds it."""
    lines = (ROOT / "benches" / bench).read_text().rstrip("\n").split("\n")
    assert lines[-1].strip().lower() == ".end", f"{bench} does not end with .end"
    return "\n".join([
        lines[0],
        f".lib {kit(MOS_LIB)} mos_tt",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".include {kit(STDCELL)}",
        standin.rstrip("\n"),
        *lines[1:-1],
        f".param vdd={vdd}",
        # Only a breakpoint: batch mode still runs the deck's own .tran, once.
        ".control", f"stop after {max_points}", ".endc",
        ".end", ""])


def run(bench, standin, folder, names, vdd=1.2, max_points=MAX_POINTS):
    """Run the bench with the stand-in in folder; return {name: value} of the names."""
    if shutil.which("ngspice") is None:
        raise DeckError("ngspice is not on PATH")
    folder = Path(folder)
    (folder / "deck.sp").write_text(deck(bench, standin, vdd, max_points=max_points))
    init = kit(SPICEINIT).read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    # stdout and stderr apart, so that a message cannot land inside a printed number.
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True,
                          text=True, errors="replace", stdin=subprocess.DEVNULL, timeout=GUARD_S)
    (folder / "ngspice.log").write_text(done.stdout + "\n--- stderr\n" + done.stderr)
    if bad := _ERROR.search(done.stderr):
        raise DeckError(f"ngspice: {bad.string[bad.start():].splitlines()[0].strip()}")
    if done.returncode != 0:
        raise DeckError(f"ngspice exit code {done.returncode}; see {folder / 'ngspice.log'}")
    return figures(done.stdout, names)
