import os
import shutil
import subprocess
from pathlib import Path

import jinja2

from . import LayoutError
from .geometry import RAILS, shapes
from .params import ROW_H, SITE_W, load

ROOT = Path(__file__).resolve().parents[2]
TEMPLATES = ROOT / "layout" / "templates"
DONE = "OCTICK LAYOUT DONE"
USE = {"VDD": "power", "VSS": "ground"}

# Magic writes pSD only around each p-diffusion, and a gap under 0.31 um (pSD.b) to the pSD
# of an abutting kit cell fails. A band over the pmos half is added, as the kit draws it.
PSD_LAYER = (14, 0)
PSD_Y = (1.76, 3.60)
PSD_OVER = 0.07


def render(cell):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    nsites = round(cell.width / SITE_W)
    pins = [{"name": n, "rect": p["rect"], "dir": p["dir"], "use": USE.get(n, "signal")}
            for n, p in cell.pins.items()]
    for rail in RAILS:
        if rail not in cell.pins:
            raise LayoutError(f"{cell.source}: the rail {rail} has no [pins.{rail}]")
    return env.get_template("row.tcl.j2").render(
        name=cell.name, source=cell.source, width=round(cell.width, 3), height=ROW_H,
        nwell_y=1.75, tap_x=[round(0.16 + SITE_W * k, 3) for k in range(nsites)],
        shapes=shapes(cell), labels=[(n, x, y) for n, (x, y) in cell.labels.items()],
        pins=pins)


def magicrc():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise LayoutError("PDK_ROOT is not set: the kit's Magic set-up cannot be found")
    rc = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not rc.is_file():
        raise LayoutError(f"the kit's Magic set-up {rc} is missing")
    return rc


def run_magic(script, run_dir):
    # Magic can end a script on a Tcl error with no message and exit 0, so a run counts
    # only when the script's own last line was printed.
    if shutil.which("magic") is None:
        raise LayoutError("magic is not on PATH")
    log = run_dir / "magic.log"
    with open(log, "w") as f:
        proc = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()),
                               script.name], cwd=run_dir, stdout=f, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, timeout=600)
    lines = [ln for ln in log.read_text(errors="replace").splitlines() if ln.strip()]
    if proc.returncode != 0 or not lines or not lines[-1].startswith(DONE):
        tail = "\n".join(lines[-15:])
        raise LayoutError(f"Magic did not finish {script.name} (exit {proc.returncode}); "
                          f"see {log}:\n{tail}")
    m = [ln for ln in lines if ln.startswith("magic drc count = ")]
    return m[-1] if m else "magic drc count = not printed"


def finish_lef(text):
    """Magic's LEF with pins on Metal1 only, as the kit's are (Magic adds the GatPoly that a
    pin is joined to), and without NOWIREEXTENSIONATPIN, which LEF 5.6 made obsolete."""
    out, in_pin, skip = [], False, False
    for line in text.splitlines():
        s = line.strip()
        if s.startswith("NOWIREEXTENSIONATPIN"):
            continue
        if s.startswith("PIN "):
            in_pin = True
        elif in_pin and s.startswith("LAYER "):
            skip = s.split()[1] != "Metal1"
            if skip:
                continue
        elif in_pin and s == "END":
            skip = False
        elif in_pin and s.startswith("END "):
            in_pin = skip = False
        if not skip:
            out.append(line)
    return "\n".join(out) + "\n"


def add_psd_band(gds_in, gds_out, name, width):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds_in))
    top = ly.cell(name)
    if top is None:
        raise LayoutError(f"{gds_in} has no cell {name}")
    li = ly.layer(*PSD_LAYER)
    box = kdb.DBox(-PSD_OVER, PSD_Y[0], width + PSD_OVER, PSD_Y[1])
    top.shapes(li).insert(box.to_itype(ly.dbu))
    ly.write(str(gds_out))


def build(name, root=ROOT):
    root = Path(root)
    targets = [root / "build" / "cells" / f"{name}.mag", root / "build" / "gds" / f"{name}.gds",
               root / "build" / "lef" / f"{name}.lef"]

    # a failed build leaves no view, not even an old one
    for old in targets:
        old.unlink(missing_ok=True)

    cell = load(root / "cells" / name / f"{name}.toml")
    cell.source = f"cells/{name}/{name}.toml"
    run_dir = root / "build" / "run" / "layout" / name
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    script = run_dir / f"{name}.tcl"
    script.write_text(render(cell))
    drc = run_magic(script, run_dir)

    # finish the views, then move them into place together
    for ext in ("mag", "gds", "lef"):
        f = run_dir / f"{name}.{ext}"
        if not f.is_file() or f.stat().st_size == 0:
            raise LayoutError(f"Magic wrote no {f.name} in {run_dir}")
    add_psd_band(run_dir / f"{name}.gds", run_dir / f"{name}.final.gds", name, cell.width)
    lef = finish_lef((run_dir / f"{name}.lef").read_text())
    (run_dir / f"{name}.final.lef").write_text(lef)
    built = [run_dir / f"{name}.mag", run_dir / f"{name}.final.gds", run_dir / f"{name}.final.lef"]
    for src, dst in zip(built, targets):
        dst.parent.mkdir(parents=True, exist_ok=True)
        os.replace(src, dst)
    return drc
