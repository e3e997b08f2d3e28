"""Run a bench deck of benches/ in ngspice with a stand-in for its Octick cell, and read
the `name = value` lines it prints.

The deck is laid out as signoff lays out a bench run: the kit's models, temperature, seed and
`.param vdd` first, the cells, the deck's own lines, then `.param vdd` again, so that the
corner's vdd wins over the deck's own `.param vdd=1.2` (the last .param wins). The deck's
text is used as committed; nothing in it is replaced.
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

# Count limit: ngspice pauses the transient after this many accepted time points (`stop
# after`), and the pause voids the run. With the stand-ins the decks take 5 645 (glitch_dff,
# 50.55 ns) and 10 664 (div2_400, 96.125 ns) at their 10 ps TMAX (ngspice's `.option acct`),
# so 40 000 stops only a run gone wrong.
MAX_POINTS = 40000
# Crash guard only, not a limit on the simulation: a run takes 6 to 10 s.
GUARD_S = 300

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_FAILED = re.compile(r"^\s*(\w+)\s*=\s*failed\b|^\s*\.?meas\w*\s+\w+\s+(\w+).*failed!", re.I | re.M)
# ngspice 45 gives a MAX or MIN whose window lies past the run's end as 0 `at= 0`, not as
# failed; no window of these decks holds t = 0, so such a line means the measure found nothing.
_AT_ZERO = re.compile(rf"^\s*(\w+)\s*=\s*{NUMBER}\s+at\s*=\s*[-+]?0*\.?0*(?:e[-+]?\d+)?\s*$", re.I | re.M)
_ERROR = re.compile(r"^\s*(error|fatal)\b|aborted|interrupted|pause requested|timestep too small"
                    r"|undefined parameter|no such vector|unable to open|can't evaluate"
                    r"|too (few|many) parameters|no simulations run", re.I | re.M)


class DeckError(Exception):
    """The run is void: ngspice failed, a measure found nothing, or a figure is unreadable."""


def _refuse_errors(text):
    if bad := _ERROR.search(text):
        line = text[text.rfind("\n", 0, bad.start()) + 1:].split("\n")[0]
        raise DeckError(f"ngspice: {line.strip()}")


def figures(text, names):
    """{name: float} for each of names, from ngspice's output. Raises DeckError on any
    error line, any failed measure, a name never printed or a value that is no number."""
    _refuse_errors(text)
    if failed := _FAILED.search(text):
        raise DeckError(f"the measure {failed[1] or failed[2]} failed")
    if empty := _AT_ZERO.search(text):
        raise DeckError(f"the measure {empty[1]} found nothing (read at t = 0)")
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
    if lines[-1].strip().lower() != ".end":
        raise DeckError(f"benches/{bench} does not end with .end")
    return "\n".join([
        lines[0],
        f".lib {kit(MOS_LIB)} mos_tt",
        f".temp {temp}",
        ".option seed=1",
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
    _refuse_errors(done.stderr)
    if done.returncode != 0:
        raise DeckError(f"ngspice exit code {done.returncode}; see {folder / 'ngspice.log'}")
    return figures(done.stdout, names)
