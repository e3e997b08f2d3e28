import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import LayoutError

# KIT (um)
KIT = "ihp-sg13g2"
SITE_W = 0.48          # CoreSite
ROW_H = 3.78           # CoreSite
GRID = 0.005

# Magic diffusion and contact types, least length and width
DEVICES = {
    "sg13_lv_nmos": {"diff": "ndiff", "cont": "ndc", "lmin": 0.13, "wmin": 0.15},
    "sg13_lv_pmos": {"diff": "pdiff", "cont": "pdc", "lmin": 0.13, "wmin": 0.15},
}

# Magic type of the body, least width (Rppd.a) and body length (Rppd.e)
RESISTORS = {
    "rppd": {"body": "pres", "wmin": 0.50, "lmin": 0.50},
}

# TOKENS
# A gate is NET@x (x its left edge), or NET@x:w0.2 for one narrower than its strip.
# A terminal is NET (contacted), ~NET (series junction, no contact), NET(y0:y1) (contact
# from y0 to y1 only) or NET:g0.25 (end contact 0.25 um from its gate, not the least).
NUM = r"\d+(?:\.\d+)?"
GATE_TOKEN = re.compile(rf"^(?P<net>[A-Za-z_][A-Za-z0-9_]*)@(?P<x>{NUM})(:w(?P<w>{NUM}))?$")
TERM_TOKEN = re.compile(
    rf"^(?P<open>~)?(?P<net>[A-Za-z_][A-Za-z0-9_]*)?(\((?P<y0>{NUM}):(?P<y1>{NUM})\))?"
    rf"(:g(?P<gap>{NUM}))?$")


@dataclass
class Gate:
    net: str
    x: float          # left edge
    w: float


@dataclass
class Terminal:
    net: str
    contacted: bool
    span: tuple | None = None   # contact (y0, y1), None for the whole width
    gap: float | None = None    # end contact to gate, None for Cnt.f


@dataclass
class Strip:
    device: str
    y: float          # diffusion's lower edge
    w: float
    l: float
    terms: list
    gates: list


@dataclass
class Resistor:
    device: str
    x: float          # body's lower left corner
    y: float
    w: float
    l: float          # body length, along dir
    dir: str          # "v" or "h"


@dataclass
class Cell:
    name: str
    width: float
    strips: list
    resistors: list = field(default_factory=list)
    poly: list = field(default_factory=list)
    pc: list = field(default_factory=list)
    m1: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    labels: dict = field(default_factory=dict)
    source: str = ""


def _fail(path, msg):
    raise LayoutError(f"{path}: {msg}")


def _num(path, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        _fail(path, f"{key} must be a number in um, not {value!r}")
    if abs(round(value / GRID) * GRID - value) > 1e-9:
        _fail(path, f"{key} = {value} is off the {GRID} um grid")
    return float(value)


def _rect(path, key, value):
    if not isinstance(value, list) or len(value) != 4:
        _fail(path, f"{key} must be [x1, y1, x2, y2] in um, not {value!r}")
    x1, y1, x2, y2 = (_num(path, key, v) for v in value)
    if not (x1 < x2 and y1 < y2):
        _fail(path, f"{key} = {value} is empty or inverted")
    return (x1, y1, x2, y2)


def _need(path, table, key, where):
    if key not in table:
        _fail(path, f"missing parameter '{key}' in {where}")
    return table[key]


def _known(path, table, keys, where):
    extra = sorted(set(table) - set(keys))
    if extra:
        _fail(path, f"unknown key(s) {', '.join(extra)} in {where}")


def _tables(path, data, key, required):
    tables = _need(path, data, key, "the file") if required else data.get(key, [])
    if not isinstance(tables, list) or not all(isinstance(t, dict) for t in tables):
        _fail(path, f"{key} must be an array of tables, [[{key}]]")
    return tables


def _device(path, t, kinds, word, where, l_optional=False):
    """The device name, its table of least sizes, and w and l held to them. An optional l
    defaults to the least."""
    device = _need(path, t, "device", where)
    if device not in kinds:
        _fail(path, f"{where}: unknown {word} '{device}' (known: {', '.join(kinds)})")
    kind = kinds[device]
    w = _num(path, f"{where} w", _need(path, t, "w", where))
    l = t.get("l", kind["lmin"]) if l_optional else _need(path, t, "l", where)
    l = _num(path, f"{where} l", l)
    if w < kind["wmin"] - 1e-9:
        _fail(path, f"{where}: w = {w} um is under the least width {kind['wmin']} um of {device}")
    if l < kind["lmin"] - 1e-9:
        _fail(path, f"{where}: l = {l} um is under the least length {kind['lmin']} um of {device}")
    return device, kind, w, l


def _strip(path, i, t):
    where = f"[[strip]] {i + 1}"
    _known(path, t, ("device", "y", "w", "l", "seq"), where)
    device, dev, w, l = _device(path, t, DEVICES, "device", where, l_optional=True)
    y = _num(path, f"{where} y", _need(path, t, "y", where))
    seq = _need(path, t, "seq", where)
    if not isinstance(seq, list) or len(seq) < 3 or len(seq) % 2 == 0:
        _fail(path, f"{where}: seq must alternate terminal, gate, ..., terminal")
    terms, gates = [], []
    for k, tok in enumerate(seq):
        if not isinstance(tok, str):
            _fail(path, f"{where}: seq item {tok!r} is not a string")
        if k % 2:
            m = GATE_TOKEN.match(tok)
            if not m:
                _fail(path, f"{where}: '{tok}' is not a gate NET@x")
            gw = w if m["w"] is None else _num(path, f"{where} gate {tok}", float(m["w"]))
            if gw < dev["wmin"] - 1e-9 or gw > w + 1e-9:
                _fail(path, f"{where}: gate '{tok}' width is not between {dev['wmin']} and w = {w} um")
            gates.append(Gate(m["net"], _num(path, f"{where} gate {tok}", float(m["x"])), gw))
        else:
            m = TERM_TOKEN.match(tok)
            if not m or not (m["net"] or m["open"]):
                _fail(path, f"{where}: '{tok}' is not a terminal NET, NET(y0:y1) or ~NET")
            contacted = not m["open"]
            if not contacted and k in (0, len(seq) - 1):
                _fail(path, f"{where}: the end terminal '{tok}' must be contacted")
            span = None
            if m["y0"] is not None:
                span = (_num(path, f"{where} {tok}", float(m["y0"])),
                        _num(path, f"{where} {tok}", float(m["y1"])))
            gap = None
            if m["gap"] is not None:
                if k not in (0, len(seq) - 1):
                    _fail(path, f"{where}: '{tok}': only an end terminal takes :g")
                gap = _num(path, f"{where} {tok}", float(m["gap"]))
            terms.append(Terminal(m["net"] or "", contacted, span, gap))
    return Strip(device, y, w, l, terms, gates)


def _resistor(path, i, t):
    where = f"[[resistor]] {i + 1}"
    _known(path, t, ("device", "at", "w", "l", "dir"), where)
    device, _, w, l = _device(path, t, RESISTORS, "resistor", where)
    at = _need(path, t, "at", where)
    if not isinstance(at, list) or len(at) != 2:
        _fail(path, f"{where}: at must be [x, y] in um, the body's lower left corner")
    x, y = (_num(path, f"{where} at", v) for v in at)
    direction = _need(path, t, "dir", where)
    if direction not in ("v", "h"):
        _fail(path, f"{where}: dir '{direction}' is not v or h")
    return Resistor(device, x, y, w, l, direction)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such parameter file")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as e:
        raise LayoutError(f"{path}: not readable as TOML: {e}") from None
    _known(path, data, ("kit", "cell", "width", "strip", "resistor", "wiring", "pins", "labels"),
           "the file")
    kit = _need(path, data, "kit", "the file")
    if kit != KIT:
        _fail(path, f"kit '{kit}' is not drawn by this generator (it draws {KIT})")
    name = _need(path, data, "cell", "the file")
    if name != path.stem:
        _fail(path, f"cell = '{name}' differs from the file's name")
    width = _num(path, "width", _need(path, data, "width", "the file"))
    sites = width / SITE_W
    if width <= 0 or abs(sites - round(sites)) > 1e-6:
        _fail(path, f"width = {width} um is not a multiple of the {SITE_W} um CoreSite")
    strips = [_strip(path, i, t) for i, t in enumerate(_tables(path, data, "strip", True))]
    cell = Cell(name=name, width=width, strips=strips, source=str(path))
    cell.resistors = [_resistor(path, i, t)
                      for i, t in enumerate(_tables(path, data, "resistor", False))]
    wiring = data.get("wiring", {})
    if not isinstance(wiring, dict):
        _fail(path, "wiring must be a table, [wiring]")
    _known(path, wiring, ("poly", "pc", "m1"), "[wiring]")
    cell.poly = [_rect(path, "poly", r) for r in wiring.get("poly", [])]
    cell.m1 = [_rect(path, "m1", r) for r in wiring.get("m1", [])]
    for p in wiring.get("pc", []):
        if not isinstance(p, list) or len(p) != 2:
            _fail(path, f"pc must be [x, y] centres in um, not {p!r}")
        cell.pc.append(tuple(_num(path, "pc", v) for v in p))
    pins = _need(path, data, "pins", "the file")
    if not isinstance(pins, dict) or not all(isinstance(p, dict) for p in pins.values()):
        _fail(path, "pins must be tables, [pins.NAME]")
    for pname, pin in pins.items():
        where = f"[pins.{pname}]"
        _known(path, pin, ("rect", "dir"), where)
        rect = _rect(path, where + " rect", _need(path, pin, "rect", where))
        direction = _need(path, pin, "dir", where)
        if direction not in ("input", "output", "inout"):
            _fail(path, f"{where}: dir '{direction}' is not input, output or inout")
        cell.pins[pname] = {"rect": rect, "dir": direction}
    for lname, at in data.get("labels", {}).items():
        if not isinstance(at, list) or len(at) != 2:
            _fail(path, f"labels.{lname} must be [x, y] in um")
        cell.labels[lname] = tuple(_num(path, f"labels.{lname}", v) for v in at)
    return cell
