import argparse
import importlib.util
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from octick.characterise import CharError
from octick.characterise.cells import corners as limit_corners
from octick.sheets import SheetsError, layout as cell_layout, wave
from octick.sheets.page import NOT_AVAILABLE, number, shown
from octick.sheets.values import Values, config_files, row_of_figure, spec_rows
from octick.views import TYPICAL

from . import BlockError
from .area import RTL, TOP
from .flow import FILL
from .stat import Stat, parse as parse_stat

GENERATOR = "python3 -m octick.block page"
CONFIG = Path("signoff/syncgen.toml")
VALUES = Path("build/signoff/syncgen/spec/values.csv")
AREA_RUNS = Path("build/signoff/syncgen/spec/area")
GDS = Path("build/block/6_final.gds")

# The bench area prints the ratio to five decimals.
RATIO_TOLERANCE = 0.5e-5


# PORTS AND ROWS

PORTS = {
    "clk": "reference clock, f_ref = 400 MHz, rising edge",
    "rst_n": "reset, active low, asserted at once and released on a rising edge of clk",
    "s0": "synchronisation pulse for 0 degrees",
    "s1": "synchronisation pulse for 90 degrees",
    "s2": "synchronisation pulse for 180 degrees",
    "s3": "synchronisation pulse for 270 degrees",
    "s0n": "s0 inverted",
    "s1n": "s1 inverted",
    "s2n": "s2 inverted",
    "s3n": "s3 inverted",
}
SUPPLIES = {"VDD": "supply", "VSS": "ground"}
PORT = re.compile(r"\b(input|output|inout)\s+(?:wire\s+|reg\s+)?(\w+)")


@dataclass(frozen=True)
class Item:
    row: str
    title: str


ITEMS = (
    Item("sequence", "cycles out of Table 4.2"),
    Item("cycles", "cycles judged"),
    Item("tpw_shortest", "shortest T_pw of s0 to s3"),
    Item("tpw_longest", "longest T_pw of s0 to s3"),
    Item("tpw_longest_cold", "longest T_pw of s0 to s3, cold"),
    Item("spacing_shortest", "shortest phase spacing"),
    Item("spacing_longest", "longest phase spacing"),
    Item("complement_skew", "largest skew of an inverted copy"),
    Item("energy_stretch", "energy per synchronisation period"),
    Item("area_ratio", "cell area over the kit-only synthesis"),
    Item("area_ratio_stretch", "cell area over the kit-only synthesis"),
)


def rtl_ports(rtl):
    """(port, direction) in the order of the top module's port list."""
    rtl = Path(rtl)
    if not rtl.is_file():
        raise BlockError(f"{rtl}: missing")
    text = re.sub(r"//[^\n]*", "", rtl.read_text(errors="replace"))
    header = re.search(rf"\bmodule\s+{TOP}\s*\((.*?)\)\s*;", text, re.S)
    if not header:
        raise BlockError(f"{rtl}: no module {TOP} with a port list")
    found = PORT.findall(header[1])
    if not found:
        raise BlockError(f"{rtl}: module {TOP} declares no port in its port list")
    return [(name, direction) for direction, name in found]


def port_lines(rtl):
    found = rtl_ports(rtl)
    if sorted(p for p, _ in found) != sorted(PORTS):
        raise BlockError(f"{rtl}: ports {' '.join(p for p, _ in found)}, where the page "
                         f"describes {' '.join(PORTS)}")
    lines = ["| port | direction | function |", "|---|---|---|"]
    lines += [f"| {port} | {direction} | {PORTS[port]} |" for port, direction in found]
    lines += [f"| {port} | inout | {text} |" for port, text in SUPPLIES.items()]
    return lines


def block_corners(config, root="."):
    found = []
    for path, data in config_files(config, root).items():
        if data.get("corner"):
            found += limit_corners(path)
    if not found:
        raise BlockError(f"{config}: no [[corner]] in it or its includes")
    return found


def locked_rows(config, root="."):
    rows = {entry["name"]: entry for entry in spec_rows(config, root)}
    titled = [item.row for item in ITEMS]
    if untitled := [name for name in rows if name not in titled]:
        raise BlockError(f"{config}: row {', '.join(untitled)} has no line on the page")
    if unknown := [name for name in titled if name not in rows]:
        raise BlockError(f"{config}: no [[spec]] row {', '.join(unknown)}, which the page shows")
    return rows


# SIGN-OFF FIGURES

def limit(entry):
    low, high = entry.get("min"), entry.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif high is not None:
        text = f"at most {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    else:
        text = "none"
    return text + (" (stretch)" if entry.get("stretch") else "")


def judged_at(entry, corners, config):
    """Each (corner, temperature) at which the row holds, the temperature None at the
    corner's own."""
    names = [c.name for c in corners]
    named = entry.get("corners", names)
    if unknown := [c for c in named if c not in names]:
        raise BlockError(f"{config}: row {entry['name']} names corner {', '.join(unknown)}, "
                         f"which is not one of {', '.join(names)}")
    at = entry.get("at", {})
    if other := sorted(set(at) - {"temp"}):
        raise BlockError(f"{config}: row {entry['name']} is judged at {', '.join(other)}, "
                         f"which the page cannot show")
    temps = at.get("temp", [None])
    temps = temps if isinstance(temps, list) else [temps]
    return [(c, None if t is None else float(t)) for c in named for t in temps]


def row_cells(entry, values, corners, config, allow_missing):
    """The row's text at each corner, and whether the run lacks any of it."""
    name = entry["name"]
    points = judged_at(entry, corners, config)
    found = values.row(name, allow_missing) or []
    unit = entry.get("unit", "")
    by_point = {}
    for value in found:
        where = value.corner + ("" if value.temp is None else f" temp={value.temp:g}")
        if value.sample is not None:
            raise BlockError(f"{values.path}: {name} has mismatch samples, which the page "
                             f"cannot show")
        if (value.corner, value.temp) not in points:
            raise BlockError(f"{values.path}: {name} has a line at {where}, where "
                             f"{config} does not judge it")
        if value.unit != unit:
            raise BlockError(f"{values.path}: {name} is in {value.unit!r}, where {config} "
                             f"gives {unit!r}")
        by_point[(value.corner, value.temp)] = value
    absent = [p for p in points if p not in by_point]
    if absent and found and not allow_missing:
        said = ", ".join(c + ("" if t is None else f" temp={t:g}") for c, t in absent)
        raise BlockError(f"{values.path}: {name} has no line at {said}; --allow-missing "
                         f"writes the page with the figure marked as not available")
    cells = []
    for corner in corners:
        here = [p for p in points if p[0] == corner.name]
        if not here:
            cells.append("-")
            continue
        texts = []
        for point in here:
            text = number(by_point[point].value) if point in by_point else NOT_AVAILABLE
            texts.append(text if point[1] is None else f"{text} at {point[1]:g} C")
        cells.append("; ".join(texts))
    return cells, bool(absent)


def figure_lines(rows, values, corners, config, allow_missing):
    table = ["| figure | row | limit | unit | " + " | ".join(c.name for c in corners) + " |",
             "|---|---|---|---|" + "---|" * len(corners)]
    absent, fewer = [], []
    for item in ITEMS:
        entry = rows[item.row]
        cells, lacking = row_cells(entry, values, corners, config, allow_missing)
        if lacking:
            absent.append(item.row)
        if "corners" in entry or "at" in entry:
            fewer.append(entry)
        table.append(f"| {item.title} | {item.row} | {limit(entry)} | {entry.get('unit', '')} | "
                     + " | ".join(cells) + " |")
    notes = []
    for entry in fewer:
        points = judged_at(entry, corners, config)
        said = " and ".join(c + ("" if t is None else f" at {t:g} C") for c, t in points)
        reason = f", because {entry['reason']}" if entry.get("reason") else ""
        notes.append(f"The row {entry['name']} is judged at {said} alone{reason}.")
    notes.append("The other rows hold at each corner's own temperature, and a stretch row "
                 "gates nothing.")
    if absent:
        names = absent[0] if len(absent) == 1 else f"{', '.join(absent[:-1])} and {absent[-1]}"
        notes.append(f"The run has no figure for {names}, so "
                     f"{'it is' if len(absent) == 1 else 'they are'} marked as not available.")
    return table + ["", " ".join(notes)]


# AREA

@dataclass
class Areas:
    ours: Stat
    kit: Stat

    @property
    def ratio(self):
        return self.ours.area / self.kit.area


def read_areas(folder):
    stats = []
    for name in ("ours", "kit"):
        path = Path(folder) / f"{name}_stat.txt"
        if not path.is_file():
            raise BlockError(f"{path}: missing; the bench area of `signoff run {CONFIG}` "
                             f"leaves it")
        stats.append(parse_stat(path.read_text(errors="replace"), TOP, name=str(path)))
    return Areas(*stats)


def run_ratio(rows, values, typical, config, allow_missing):
    """The run's area ratio at the typical corner, or None where it lacks it and that is
    allowed."""
    row = row_of_figure(list(rows.values()), "area.ratio", config)
    if row is None:
        raise BlockError(f"{config}: no [[spec]] row judges area.ratio")
    found = values.row(row, allow_missing) or []
    here = [v for v in found if v.corner == typical and v.temp is None]
    if not here:
        if allow_missing:
            return row, None
        raise BlockError(f"{values.path}: {row} has no line at {typical}")
    return row, here[0].value


def hold_ratio(areas, ratio, where):
    if abs(areas.ratio - ratio) > RATIO_TOLERANCE:
        raise BlockError(f"the stat reports give a ratio of {areas.ratio:.6f}, and {where} "
                         f"{ratio}, so they are not from the same run")


def area_lines(areas, folder, row, ratio):
    lines = [f"From the bench area of the same run, which synthesises {RTL} with Yosys onto "
             f"the typical Liberty twice, once with our cells and once with "
             f"block/kit_equivalents.v in their place. The page reads the two stat reports "
             f"that the bench left in {shown(folder)}."]
    if ratio is None:
        lines[-1] += f" The run has no {row} figure, so the reports are not held to it."
    else:
        lines[-1] += (f" Their ratio equals the run's {row} figure to the five decimals "
                      f"that the bench prints.")
    lines += ["",
              "| synthesis | instances | cell area (um2) |",
              "|---|---|---|"]
    for title, stat in (("ours", areas.ours), ("kit only", areas.kit)):
        count = sum(n for n, _ in stat.cells.values())
        lines.append(f"| {title} | {count} | {stat.area:.2f} |")
    lines += ["", f"The ratio is {areas.ratio:.4f}, judged by the rows above. Each synthesis "
                  f"holds these instances, before the flow adds the clock tree, hold cells and "
                  f"fill (docs/block/flow.md).", "",
              "| cell | ours | kit only |", "|---|---|---|"]
    for cell in sorted(set(areas.ours.cells) | set(areas.kit.cells)):
        counts = [str(stat.cells[cell][0]) if cell in stat.cells else "-"
                  for stat in (areas.ours, areas.kit)]
        lines.append(f"| {cell} | {counts[0]} | {counts[1]} |")
    return lines


# WAVEFORM

# The plot is the bench syncgen's own run at the typical corner, so that it shows the
# waveforms that were signed off and no second simulation is made for the page.
BENCH_RUNS = Path("build/signoff/syncgen/spec/syncgen")
BENCH_DATA = "syncgen.dat"
TRACES = ("clk", "c1", "c0", "s0", "s1", "s2", "s3")   # names of the post script's waves


def bench_post():
    """The bench syncgen's post script, whose reader the page shares."""
    path = Path(__file__).resolve().parents[2] / "benches" / "syncgen.py"
    spec = importlib.util.spec_from_file_location("syncgen_post", path)
    post = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(post)
    return post


def bench_traces(path, vdd):
    """Time (ns), the traces of TRACES and the time rst_n rises, from the bench's data file."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: missing; `signoff run {CONFIG}` writes it")
    post = bench_post()
    try:
        waves = post.read_waves(path.read_text(errors="replace"))
    except post.BenchError as e:
        raise BlockError(f"{path.parent}: {e}") from None
    rises = post.crossings(waves.time, waves.v["rst_n"], vdd / 2, True)
    if len(rises) != 1:
        raise BlockError(f"{path}: rst_n rises {len(rises)} times, not once")
    return waves.time, [waves.v[name] for name in TRACES], rises[0]


def wave_svg(path, source, vdd):
    """The traces of the bench's data file as SVG text, whose first line names the run."""
    time, traces, release = bench_traces(path, vdd)
    return wave.plot(time, traces, list(TRACES), vdd,
                     f"Generated by {GENERATOR} from {source}.", row_height=0.8, ticks=(0, 1),
                     mark=(release, "rst_n rises"))


# LAYOUT PICTURE

ROUTING = (
    ("Metal1", (8, 0), "#2f7fd0", 0.45),
    ("Metal2", (10, 0), "#e08a1e", 0.5),
    ("Metal3", (30, 0), "#3cb043", 0.5),
    ("Metal4", (50, 0), "#8e44ad", 0.3),
    ("Metal5", (67, 0), "#b5651d", 0.25),
)
PIN_TEXTS = ((8, 25), (10, 25), (30, 25), (50, 25), (67, 25))
OUTLINES = (("ours", "our cells", "#d0312d", 0.18), ("kit", "kit cells", "#4d4d4d", 0.12),
            ("fill", "fill and decap", "#bbbbbb", 0.12))
SCALE = 16          # px per um
FONT = 0.9          # um
PIN_FONT = 0.7      # um, under the 0.84 um pitch of neighbouring pins
EDGE = 1.0          # um, a pin this close to a side is labelled outside it
MARGIN = 3.0        # um
LEGEND_WIDTH = 11.0  # um
LEGEND_STEP = 1.5   # um
LAYOUT_BYTES = 300_000


def kind_of(cell):
    if cell.startswith("oc_"):
        return "ours"
    return "fill" if FILL.match(cell) else "kit"


def short(cell):
    """The label of one of our cells: oc_tspc_dffr_1 is dffr."""
    return re.sub(r"_\d+$", "", cell.removeprefix("oc_").removeprefix("tspc_"))


def placed_cells(layout, top):
    """The boundary of every cell placed in the top cell, with the cell's name, and the die."""
    index = layout.find_layer(*cell_layout.BOUNDARY)
    if index is None:
        raise BlockError(f"no prBoundary {cell_layout.BOUNDARY} layer, so no cell outline")
    placed, die = [], []
    shapes = top.begin_shapes_rec(index)
    shapes.max_depth = 1
    while not shapes.at_end():
        polygon = shapes.shape().polygon.transformed(shapes.trans())
        if shapes.cell_index() == top.cell_index():
            die.append(polygon)
        else:
            placed.append((layout.cell(shapes.cell_index()).name, shapes.cell_index(), polygon))
        shapes.next()
    return placed, die


def routing(layout, top, number, placed):
    """The layer's shapes in the top cell and the via cells, the placed cells left out."""
    index = layout.find_layer(*number)
    if index is None:
        return kdb.Region()
    shapes = top.begin_shapes_rec(index)
    if placed:
        shapes.unselect_cells(sorted(placed))
    return kdb.Region(shapes).merged()


def pin_labels(layout, top, pins):
    found = {}
    for number in PIN_TEXTS:
        index = layout.find_layer(*number)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text_string in pins:
                found.setdefault(shape.text_string, set()).add((shape.text.x, shape.text.y))
    return found


def layout_svg(gds, pins, source):
    """Cell outlines, routing and top-level pin labels of the routed block as SVG text."""
    gds = Path(gds)
    if not gds.is_file():
        raise BlockError(f"{gds}: missing; `make block` writes it")
    try:
        layout, top = cell_layout.read(gds, TOP)
    except SheetsError as e:
        raise BlockError(str(e)) from None
    placed, die = placed_cells(layout, top)
    if not placed:
        raise BlockError(f"{gds}: {TOP} holds no placed cell with a prBoundary")
    indexes = {index for _, index, _ in placed}
    layers = [(name, colour, opacity, routing(layout, top, number, indexes))
              for name, number, colour, opacity in ROUTING]
    if all(region.is_empty() for *_, region in layers):
        raise BlockError(f"{gds}: {TOP} has no routing on {', '.join(n for n, *_ in ROUTING)}")
    found = pin_labels(layout, top, pins)
    if missing := [p for p in pins if p not in found]:
        raise BlockError(f"{gds}: {TOP} has no top-level label for pin {', '.join(missing)}")

    frame = cell_layout.Frame(layout, top, MARGIN, LEGEND_WIDTH)
    unit, box, margin, y, path = frame.unit, frame.box, frame.margin, frame.y, frame.path
    font = round(FONT * unit)
    thin = unit // 20
    lines = frame.head(f"Generated by {GENERATOR} from {source}.", SCALE, font)

    # CELL OUTLINES
    style = {kind: (colour, opacity) for kind, _, colour, opacity in OUTLINES}
    kinds = set()
    for kind, *_ in OUTLINES:
        here = sorted((path(p) for cell, _, p in placed if kind_of(cell) == kind))
        if here:
            kinds.add(kind)
            colour, opacity = style[kind]
            lines.append(f'<path id="{kind}" d="{" ".join(here)}" fill="{colour}" '
                         f'fill-opacity="{opacity}" stroke="{colour}" stroke-width="{thin}"/>')

    # ROUTING
    for name, colour, opacity, region in layers:
        data = " ".join(path(p) for p in sorted(region.each(), key=str))
        if data:
            lines.append(f'<path id="{name}" d="{data}" fill="{colour}" fill-opacity="{opacity}" '
                         f'stroke="{colour}" stroke-width="{thin}"/>')
    for polygon in sorted(die, key=str):
        lines.append(f'<path id="die" d="{path(polygon)}" fill="none" stroke="#000000" '
                     f'stroke-width="{unit // 10}" stroke-dasharray="{unit // 2} {unit // 4}"/>')

    # LABELS OF OUR CELLS AND PINS
    halo = f'stroke="#ffffff" stroke-width="{unit // 6}" paint-order="stroke"'
    ours = sorted((p.bbox().center().x, p.bbox().center().y, short(cell))
                  for cell, _, p in placed if kind_of(cell) == "ours")
    for x, ly, label in ours:
        lines.append(f'<text x="{x}" y="{y(ly) + font // 3}" text-anchor="middle" '
                     f'fill="#8b1a17" {halo}>{label}</text>')
    dot = unit // 4
    edge = round(EDGE * unit)
    pin_font = round(PIN_FONT * unit)
    for pin in pins:
        for x, ly in sorted(found[pin]):
            lines.append(f'<circle cx="{x}" cy="{y(ly)}" r="{dot}" fill="#000000"/>')
            if ly >= box.top - edge or ly <= box.bottom + edge:
                up = ly >= box.top - edge
                tx, ty = x + pin_font // 3, y(ly) + (-2 if up else 2) * dot
                place = (f'x="{tx}" y="{ty}" text-anchor="{"start" if up else "end"}" '
                         f'transform="rotate(-90 {tx} {ty})"')
            elif x <= box.left + edge or x >= box.right - edge:
                right = x >= box.right - edge
                place = (f'x="{x + (2 if right else -2) * dot}" y="{y(ly) + pin_font // 3}" '
                         f'text-anchor="{"start" if right else "end"}"')
            else:
                place = f'x="{x}" y="{y(ly) - dot * 2}" text-anchor="middle"'
            lines.append(f'<text {place} font-size="{pin_font}" font-weight="bold" {halo}>'
                         f'{pin}</text>')

    # LEGEND
    step = round(LEGEND_STEP * unit)
    swatch = round(0.8 * step)
    x0 = box.right + 2 * margin
    entries = [(title, colour, opacity, None) for kind, title, colour, opacity in OUTLINES
               if kind in kinds]
    entries += [(name, colour, opacity, None) for name, colour, opacity, region in layers
                if not region.is_empty()]
    if die:
        entries.append(("die", None, None, f'stroke-dasharray="{unit // 2} {unit // 4}"'))
    for k, (name, colour, opacity, dash) in enumerate(entries):
        row = y(box.top) + k * step
        if colour is None:
            lines.append(f'<rect x="{x0}" y="{row}" width="{swatch}" height="{swatch}" '
                         f'fill="none" stroke="#000000" stroke-width="{unit // 10}" {dash}/>')
        else:
            lines.append(f'<rect x="{x0}" y="{row}" width="{swatch}" height="{swatch}" '
                         f'fill="{colour}" fill-opacity="{opacity}" stroke="{colour}" '
                         f'stroke-width="{thin}"/>')
        lines.append(f'<text x="{x0 + swatch + dot * 2}" y="{row + swatch}">{name}</text>')
    lines.append("</svg>")
    text = "\n".join(lines) + "\n"
    if len(text.encode()) > LAYOUT_BYTES:
        raise BlockError(f"the layout picture takes {len(text.encode())} bytes, over the "
                         f"{LAYOUT_BYTES} that a committed figure may take")
    return text


# PAGE

@dataclass
class Inputs:
    rtl: Path
    values: Values
    rows: dict
    corners: list
    config: Path
    area: Path
    gds: Path
    waves: Path
    allow_missing: bool = False


def typical_of(corners):
    found = [c for c in corners if c.name == TYPICAL]
    if not found:
        raise BlockError(f"the block's corners have no {TYPICAL}")
    return found[0]


def text(inputs):
    config = shown(inputs.config)
    typical = typical_of(inputs.corners)
    areas = read_areas(inputs.area)
    row, ratio = run_ratio(inputs.rows, inputs.values, typical.name, config,
                           inputs.allow_missing)
    if ratio is not None:
        hold_ratio(areas, ratio, f"{shown(inputs.values.path)} gives {row} =")

    sources = [shown(inputs.rtl), shown(inputs.values.path), config,
               f"the stat reports in {shown(inputs.area)}", shown(inputs.gds),
               shown(inputs.waves)]
    out = [f"<!-- Generated by {GENERATOR} from {', '.join(sources[:-1])} and {sources[-1]}. -->",
           f"# {TOP}", "",
           "Power-clock synchronisation generator.", "",
           "The block makes the four synchronisation pulses of a four-phase adiabatic test "
           "block from a reference clock of 400 MHz, on the scheme of the adiabatic-logic "
           "monograph (Sect. 4.4.1, Fig. 4.7, Table 4.2). A 2-bit counter steps through the "
           "four states of Table 4.2, one each reference cycle, and in state i the output s_i "
           "makes one pulse of T_pw. Each s_i therefore runs at f_sync = 100 MHz, 2.5 ns after "
           "the one before it, and s0n to s3n are their inverted copies. While rst_n is low, s0 "
           "to s3 stay low and s0n to s3n high.",
           "", "## Ports", ""] + port_lines(inputs.rtl)

    out += ["", "## Structure", "",
            f"The block is {shown(inputs.rtl)}, synthesised onto our cells and the kit's.", "",
            "- Counter. c0 is an oc_tspc_div2_1, and c1 an oc_tspc_dff_1 whose D is c1 XOR c0 "
            "(sg13g2_xor2_1). Neither has a reset, so the counter starts in whatever state it "
            "powers up in and steps through Table 4.2 from there. A logic simulation must "
            "therefore set the counter's state, as block/tb/tb_oc_syncgen.v does. "
            "oc_tspc_dff_1's model has no initial state, so c1 otherwise stays unknown, and "
            "s0 to s3 stay low and s0n to s3n high instead of showing X, because "
            "oc_pshrink_1's model reads an unknown A as 0.",
            "- Release synchroniser. rst_n clears two oc_tspc_dffr_1 in series at once, and "
            "their output rises on the second rising edge of clk after rst_n rises, so the one-hot "
            "registers never see a release inside their recovery and removal window.",
            "- Registered one-hot outputs. Four oc_tspc_dffr_1, cleared by the synchronised "
            "reset, load the decode of the counter's next state, so o_i is high while the "
            "counter holds state i (o0 in 00, o1 in 01 and so on). The decoder's hazards stay "
            "inside the registers.",
            "- Shrinkers. Four oc_pshrink_1 turn each rising edge of o_i into one pulse of T_pw "
            "on s_i.",
            "- Inverted copies. Synthesis adds four kit inverters for s0n to s3n."]

    _, _, release = bench_traces(inputs.waves, typical.vdd)
    out += ["", "## Waveform", "",
            f"![{TOP} at {typical.name}]({TOP}_wave.svg)", "",
            f"The bench syncgen at {typical.name} in the last `signoff run {config}`, on the "
            f"extracted layout ({shown(inputs.waves)}). clk comes through two kit inverters at "
            f"400 MHz, and rst_n is low from the start and rises at {release:.2f} ns (the dashed "
            f"line). Each of s0 to s3 and s0n to s3n drives a sg13g2_inv_4. c1 and c0 are probed "
            f"inside the block by their net names, and the counter starts from the state that "
            f"the operating point gives."]

    out += ["", "## Sign-off figures", "",
            f"From the benches of the last `signoff run {config}` on the extracted layout "
            f"({shown(inputs.values.path)}), with the limits of its locked rows.", ""]
    out += figure_lines(inputs.rows, inputs.values, inputs.corners, config, inputs.allow_missing)

    out += ["", "## Area", ""] + area_lines(areas, inputs.area, row, ratio)

    out += ["", "## Layout", "",
            f"![Layout of {TOP}]({TOP}_layout.svg)", "",
            f"The routed block in {shown(inputs.gds)}, as `make block` wrote it. Each placed "
            f"cell is drawn as its outline, ours labelled by cell, with the routing on Metal1 to "
            f"Metal5 and the block's pin labels. The cells' own layers and the via cuts are "
            f"left out, and the dashed line is the die."]
    return "\n".join(out) + "\n"


def parse(argv):
    p = argparse.ArgumentParser(prog=GENERATOR,
                                description=f"The page of the block {TOP} with its waveform and "
                                            f"layout figures.")
    p.add_argument("--out", default="build", help="writes OUT/docs/block")
    p.add_argument("--allow-missing", action="store_true",
                   help="mark a figure that the sign-off run lacks as not available instead "
                        "of failing")
    p.add_argument("--values", default=str(VALUES), help="the last sign-off run's figures")
    p.add_argument("--config", default=str(CONFIG),
                   help="the sign-off configuration whose rows judge the figures")
    p.add_argument("--area", help="the bench area's folder of that run (default "
                                  f"{AREA_RUNS}/{TYPICAL})")
    p.add_argument("--rtl", default=str(RTL))
    p.add_argument("--gds", default=str(GDS), help="the routed block")
    p.add_argument("--waves", help="the bench syncgen's data file at the typical corner "
                                   f"(default {BENCH_RUNS}/{TYPICAL}/{BENCH_DATA})")
    return p.parse_args(argv)


def main(argv):
    args = parse(argv)
    out = Path(args.out)
    folder = out / "docs" / "block"
    try:
        corners = block_corners(args.config)
        typical = typical_of(corners)
        inputs = Inputs(
            rtl=Path(args.rtl), values=Values(args.values), rows=locked_rows(args.config),
            corners=corners, config=Path(args.config),
            area=Path(args.area) if args.area else AREA_RUNS / TYPICAL, gds=Path(args.gds),
            waves=Path(args.waves) if args.waves else BENCH_RUNS / typical.name / BENCH_DATA,
            allow_missing=args.allow_missing)

        page = text(inputs)
        drawing = layout_svg(inputs.gds, list(PORTS) + list(SUPPLIES), shown(inputs.gds))
        plot = wave_svg(inputs.waves, f"the bench syncgen's run {shown(inputs.waves)}",
                        typical.vdd)
    except (BlockError, SheetsError, CharError) as e:
        print(f"{GENERATOR}: {e}", file=sys.stderr)
        return 1

    folder.mkdir(parents=True, exist_ok=True)
    for name, content in ((f"{TOP}.md", page), (f"{TOP}_layout.svg", drawing),
                          (f"{TOP}_wave.svg", plot)):
        (folder / name).write_text(content)
        print(f"{GENERATOR}: wrote {folder / name}")
    return 0
