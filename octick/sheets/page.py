from dataclasses import dataclass
from pathlib import Path
from statistics import mean

from octick.views import CORNERS, TYPICAL, ViewsError, area
from octick.views.area import KIT_LEF_NAME

from . import SheetsError, timing, wave
from .values import row_of_figure

TEMPLATE = "benches/sheets/wave.sp.j2"
DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}
NOT_AVAILABLE = "not available"


@dataclass(frozen=True)
class Item:
    """One sign-off figure, named by its row or by the figure that its row judges."""
    title: str
    row: str | None = None
    figure: str | None = None
    worst: str | None = None    # "highest" or "lowest"


@dataclass(frozen=True)
class Sheet:
    cell: str
    title: str
    function: str
    pins: dict
    items: tuple
    reset: str | None = None
    characterised: bool = True
    loads: str = ""     # drivers and loads of the benches, under the sign-off figures


SHEETS = {
    "oc_tspc_dff_1": Sheet(
        cell="oc_tspc_dff_1",
        title="Positive-edge D flip-flop, TSPC",
        function="Q takes the value of D at each rising edge of CLK. The cell is a true "
                 "single-phase clock flip-flop of {transistors} transistors with no reset. Its inner "
                 "nodes are dynamic, so the clock must keep running above the lowest working "
                 "frequency given below.",
        pins={"D": "data", "CLK": "clock, rising edge", "Q": "data output",
              "VDD": "supply", "VSS": "ground"},
        loads="Bench glitch_dff loads Q with the D pin of one sg13g2_dfrbpq_1, bench slow_clk "
              "with 1 fF and bench energy_400 with one sg13g2_inv_1.",
        items=(Item("lowest working frequency", row="dff_fmin", worst="highest"),
               Item("energy per cycle at 400 MHz", figure="energy_400.dff_fj"),
               Item("held Q, largest excursion", row="dff_hold_glitch"),
               Item("held Q at the slowest CLK edge",
                    row="dff_hold_glitch_slow_clk", worst="highest"))),
    "oc_tspc_dffr_1": Sheet(
        cell="oc_tspc_dffr_1",
        title="Positive-edge D flip-flop with asynchronous active-low reset, TSPC",
        function="Q takes the value of D at each rising edge of CLK while RESET_B is high. "
                 "RESET_B low clears Q to 0 whatever CLK and D do, and Q takes D again at the "
                 "first rising edge of CLK after RESET_B has risen. A release must lie at least "
                 "the recovery time before a rising edge of CLK, or at least the removal time "
                 "after it. The cell has {transistors} transistors "
                 "and dynamic inner nodes, so the clock must keep running above the lowest "
                 "working frequency given below.",
        pins={"D": "data", "CLK": "clock, rising edge", "RESET_B": "reset, active low",
              "Q": "data output", "VDD": "supply", "VSS": "ground"},
        reset="RESET_B",
        loads="Bench glitch_dffr loads Q with the D pin of one sg13g2_dfrbpq_1, bench slow_clk "
              "with 1 fF and bench energy_400 with one sg13g2_inv_1.",
        items=(Item("lowest working frequency", row="dffr_fmin", worst="highest"),
               Item("energy per cycle at 400 MHz", figure="energy_400.dffr_fj"),
               Item("held Q, largest excursion", row="dffr_hold_glitch"),
               Item("held Q at the slowest CLK edge",
                    row="dffr_hold_glitch_slow_clk", worst="highest"))),
    "oc_tspc_div2_1": Sheet(
        cell="oc_tspc_div2_1",
        title="Divide-by-two, TSPC",
        function="Q toggles at each rising edge of CLK, so it runs at half the clock "
                 "frequency with a duty cycle of 50 %, whatever the clock's is. The cell is "
                 "oc_tspc_dff_1 with QB fed back as D, {transistors} transistors with no reset. Sign-off "
                 "and the Verilog model start it with QB at VDD, so that Q is 0 until the "
                 "first rising edge. Its inner nodes are dynamic, so the clock must keep "
                 "running above the lowest working frequency given below.",
        pins={"CLK": "clock, rising edge", "Q": "clock divided by two",
              "VDD": "supply", "VSS": "ground"},
        loads="Benches div2_fmax and div2_400 drive CLK from a sg13g2_inv_1 and load Q with the "
              "CLK pin of one sg13g2_dfrbpq_1. In div2_fmax a clock counts as divided when Q "
              "rises through VDD/2 four times in eight cycles and swings below 10 % and above "
              "90 % of VDD. Benches energy_400 and slow_clk load Q with one sg13g2_inv_1.",
        items=(Item("lowest working frequency", row="div2_fmin", worst="highest"),
               Item("highest dividing frequency", row="div2_fmax"),
               Item("energy per cycle at 400 MHz", figure="energy_400.div2_fj"),
               Item("wrong edges at 400 MHz", row="div2_toggle_400"),
               Item("wrong edges at the slowest CLK edge", row="div2_toggle_slow_clk"))),
    "oc_pshrink_1": Sheet(
        cell="oc_pshrink_1",
        title="Pulse shrinker",
        function="Y makes one pulse of width T_pw at each rising edge of A and none at a "
                 "falling edge, as long as A stays high for longer than T_pw. The cell "
                 "computes Y = A AND NOT A_d, where A_d is A delayed through {resistors} rppd segments "
                 "into a gate capacitance and squared by an inverter. Y is 0 in every static "
                 "input state. The Liberty gives the two arcs from A rising, and the pulse "
                 "width is judged by the bench pshrink.",
        pins={"A": "input, a pulse starts on its rising edge", "Y": "pulse output",
              "VDD": "supply", "VSS": "ground"},
        characterised=False,
        loads="Bench pshrink drives A from a sg13g2_buf_1 and loads Y with one sg13g2_inv_2. "
              "The lead grows with Y's load as the Liberty's arc from A to Y rising gives it. "
              "Bench energy_400 drives A from an ideal source and loads Y with one "
              "sg13g2_inv_1.",
        items=(Item("pulse width T_pw", row="pshrink_tpw"),
               Item("lead of Y's rising edge over A's", row="pshrink_lead"),
               Item("missing or extra pulses", row="pshrink_count"),
               Item("energy per cycle at 400 MHz", figure="energy_400.pshrink_fj"),
               Item("pulse width T_pw at -40 and 125 C", row="pshrink_tpw_temperature"),
               Item("pulse width T_pw over mismatch", row="pshrink_tpw_mismatch"))),
}


def shown(path):
    """A path as the page names it: relative to the working folder where it lies inside."""
    path = Path(path)
    try:
        return str(path.resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(path)


def number(value, digits=None):
    if digits is not None:
        return f"{value:.{digits}f}"
    return f"{value:.4g}"


# PORTS

def devices(cdl, cell):
    """How many transistors and how many rppd segments the cell's subcircuit holds."""
    transistors = resistors = 0
    inside = False
    for line in Path(cdl).read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].upper() == ".SUBCKT":
            inside = words[1] == cell
        elif words[:1] and words[0].upper() == ".ENDS":
            inside = False
        elif inside and words and words[0][0] in "Mm":
            transistors += 1
        elif inside and words and words[0][0] in "Xx" and "rppd" in words:
            resistors += 1
    return transistors, resistors


def ports(cdl, cell):
    """(pin, direction) in the order of the subcircuit, from .PININFO."""
    cdl = Path(cdl)
    if not cdl.is_file():
        raise SheetsError(f"{cdl}: missing")
    subckt, info = None, None
    for line_number, line in enumerate(cdl.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if len(words) >= 2 and words[0].upper() == ".SUBCKT" and words[1] == cell:
            subckt = words[2:]
        elif subckt is not None and info is None and words[:1] == ["*.PININFO"]:
            info = {}
            for word in words[1:]:
                pin, _, code = word.partition(":")
                if code not in DIRECTIONS:
                    raise SheetsError(f"{cdl}:{line_number}: {word!r} is not PIN:I, PIN:O or PIN:B")
                info[pin] = DIRECTIONS[code]
    if subckt is None:
        raise SheetsError(f"{cdl}: no .SUBCKT {cell}")
    if info is None:
        raise SheetsError(f"{cdl}: .SUBCKT {cell} has no *.PININFO line")
    if sorted(info) != sorted(subckt):
        raise SheetsError(f"{cdl}: *.PININFO names {' '.join(info)} and the .SUBCKT "
                          f"{' '.join(subckt)}")
    return [(pin, info[pin]) for pin in subckt]


def port_lines(sheet, cdl):
    pins = ports(cdl, sheet.cell)
    if sorted(p for p, _ in pins) != sorted(sheet.pins):
        raise SheetsError(f"{cdl}: pins {' '.join(p for p, _ in pins)}, where the datasheet "
                          f"describes {' '.join(sheet.pins)}")
    lines = ["| pin | direction | description |", "|---|---|---|"]
    lines += [f"| {pin} | {direction} | {sheet.pins[pin]} |" for pin, direction in pins]
    return lines, [p for p, _ in pins]


# AREA

def area_lines(cell, lef_dir, kit):
    try:
        row = area.rows(lef_dir, kit, cells=(cell,))[0]
    except ViewsError as e:
        raise SheetsError(str(e)) from None
    footprint = f"{row['sites']} sites, {row['width']:.2f} x {row['height']:.2f} um"
    return ["| size | area (um2) | nearest kit cell(s) | kit area (um2) | ratio |",
            "|---|---|---|---|---|",
            f"| {footprint} | {row['area']:.2f} | {area.kit_cells(row['kit'])} "
            f"| {row['kit_area']:.2f} | {row['ratio']:.2f} |"]


# TIMING

def timing_lines(sheet, char_dir):
    entries, points, transitions = timing.table(char_dir, sheet.cell, sheet.reset)
    lines = ["| figure | unit | " + " | ".join(CORNERS) + " |",
             "|---|---|" + "---|" * len(CORNERS)]
    for entry in entries:
        values = " | ".join(number(v, entry.digits) for v in entry.values)
        lines.append(f"| {entry.label} | {entry.unit} | {values} |")
    notes = [f"Delays are at a CLK transition of {points['slew']:g} ns and a load of "
             f"{points['load']:g} pF"]
    if "check" in points:
        notes[-1] += (f", and the checks at a transition of {points['check'][0]:g} ns on the "
                      f"checked pin and {points['check'][1]:g} ns on CLK")
    notes[-1] += ", the entries that the Verilog model takes."
    notes.append(f"Pulse widths are at a transition of {points['width']:g} ns. A capacitance "
                 f"is the mean of rise and fall, as in the Liberty.")
    if len(set(transitions)) == 1:
        clock = f"CLK has a max_transition of {transitions[0]:g} ns at every corner."
    else:
        said = ", ".join(f"{t:g} ns at {c}" for t, c in zip(transitions, CORNERS))
        clock = f"CLK has a max_transition of {said}."
    return lines, " ".join(notes), clock


# SIGN-OFF FIGURES

def worst_of(values, worst):
    if worst is None:
        return set()
    pick = max if worst == "highest" else min
    extreme = pick(v.value for v in values)
    return {id(v) for v in values if v.value == extreme}


def marked(value, worst_ids):
    text = number(value.value)
    return f"**{text}** (worst)" if id(value) in worst_ids else text


def grid(values, title, row, worst, path):
    """A table of a row given at several temperatures at each corner."""
    temps = sorted({v.temp for v in values})
    corners = [c for c in CORNERS if any(v.corner == c for v in values)]
    cells = {(v.corner, v.temp): v for v in values}
    for corner in corners:
        for temp in temps:
            if (corner, temp) not in cells:
                raise SheetsError(f"{path}: {row} has no line at {corner} temp={temp:g}, "
                                  f"though it has one at another corner")
    worst_ids = worst_of(values, worst)
    unit = values[0].unit
    lines = [f"{title[0].upper()}{title[1:]} ({unit}), row {row}, at each corner's process, "
             f"supply and models and at the temperatures given."
             + (f" The worst, the {worst}, is in bold." if worst else ""), "",
             "| corner | " + " | ".join(f"{t:g} C" for t in temps) + " |",
             "|---|" + "---|" * len(temps)]
    for corner in corners:
        lines.append(f"| {corner} | "
                     + " | ".join(marked(cells[(corner, t)], worst_ids) for t in temps) + " |")
    return lines


def samples(values, title, row):
    lines = [f"{title[0].upper()}{title[1:]} ({values[0].unit}), row {row}, over the "
             f"mismatch samples.", "",
             "| corner | samples | least | mean | greatest |", "|---|---|---|---|---|"]
    for corner in [c for c in CORNERS if any(v.corner == c for v in values)]:
        here = [v.value for v in values if v.corner == corner]
        lines.append(f"| {corner} | {len(here)} | {number(min(here))} | {number(mean(here))} "
                     f"| {number(max(here))} |")
    return lines


def signoff_lines(sheet, values, spec_rows, config, allow_missing):
    table = ["| figure | row | unit | " + " | ".join(CORNERS) + " |",
             "|---|---|---|" + "---|" * len(CORNERS)]
    extra = []
    absent = []
    for item in sheet.items:
        row = item.row
        if row is None:
            row = row_of_figure(spec_rows, item.figure, config)
            if row is None and not allow_missing:
                raise SheetsError(f"{config}: no [[spec]] row judges {item.figure}; "
                                  f"--allow-missing writes the page with the figure marked as "
                                  f"not available")
        found = values.row(row, allow_missing) if row is not None else None
        if found is None:
            name = row or item.figure
            absent.append(name)
            table.append(f"| {item.title} | {row or 'figure ' + item.figure} | | "
                         + " | ".join(NOT_AVAILABLE for _ in CORNERS) + " |")
            continue
        kind = found[0].kind
        if kind == "temp":
            extra += [""] + grid(found, item.title, row, item.worst, values.path)
        elif kind == "sample":
            extra += [""] + samples(found, item.title, row)
        else:
            worst_ids = worst_of(found, item.worst)
            by_corner = {v.corner: v for v in found}
            cells = [marked(by_corner[c], worst_ids) if c in by_corner else "not run"
                     for c in CORNERS]
            table.append(f"| {item.title} | {row} | {found[0].unit} | " + " | ".join(cells) + " |")
    lines = []
    if len(table) > 2:
        lines += table
    lines += extra
    if absent:
        names = absent[0] if len(absent) == 1 else f"{', '.join(absent[:-1])} and {absent[-1]}"
        lines += ["", f"The last run has no figure for {names}, so "
                      f"{'it is' if len(absent) == 1 else 'they are'} marked as not available."]
    while lines and not lines[0]:
        lines.pop(0)
    return lines


# PAGE

@dataclass
class Inputs:
    cdl: Path
    lef_dir: Path
    kit_lef: Path
    char_dir: Path
    values: object
    spec_rows: list
    config: Path
    gds: Path
    netlist: Path
    run: Path
    allow_missing: bool = False


def text(sheet, inputs):
    cell = sheet.cell
    sources = [shown(inputs.cdl), shown(Path(inputs.lef_dir) / f"{cell}.lef"),
               f"the kit's LEF ({KIT_LEF_NAME})"]
    if sheet.characterised:
        sources.append(f"{shown(inputs.char_dir)}/*/{cell}.json")
    sources += [shown(inputs.values.path), shown(inputs.config), shown(inputs.gds),
                f"an ngspice run on {shown(inputs.netlist)}"]
    head = (f"<!-- Generated by python3 -m octick.sheets from {', '.join(sources[:-1])} and "
            f"{sources[-1]}. -->")
    port_table, pins = port_lines(sheet, inputs.cdl)
    transistors, resistors = devices(inputs.cdl, cell)
    function = sheet.function.format(transistors=transistors, resistors=resistors)
    out = [head, f"# {cell}", "", f"{sheet.title}.", "", function]

    if sheet.characterised:
        timing_table, notes, clock = timing_lines(sheet, inputs.char_dir)
        out[-1] += f" {clock}"
    out += ["", "## Ports", ""] + port_table

    # WAVEFORM
    w = wave.WAVES[cell]
    out += ["", "## Waveform", "",
            f"![{cell} at {TYPICAL}]({cell}_wave.svg)", "",
            f"ngspice run `{shown(inputs.run)}/{cell}.sp` on {shown(inputs.netlist)} at "
            f"{TYPICAL}. `python3 -m octick.sheets` rendered the deck from `{TEMPLATE}`, ran "
            f"it and made the plot. The run applies {w.summary}. Inputs ramp from rail to rail "
            f"in {wave.RAMP:.3f} ns ({wave.SLEW:g} ns from 20 % to 80 %), and "
            f"{w.output.upper()} drives {wave.LOAD * 1000:g} fF."]

    if sheet.characterised:
        out += ["", "## Timing and power", "",
                f"From `make char` ({shown(inputs.char_dir)}/CORNER/{cell}.json), the values "
                f"that the Liberty holds. {notes} The definitions are in "
                f"docs/characterisation.md.", ""] + timing_table

    out += ["", "## Sign-off figures", "",
            f"From the benches of the last `signoff run {shown(inputs.config)}` on the "
            f"extracted layout ({shown(inputs.values.path)})."
            + (f" {sheet.loads}" if sheet.loads else ""), ""]
    out += signoff_lines(sheet, inputs.values, inputs.spec_rows, shown(inputs.config),
                         inputs.allow_missing)

    out += ["", "## Area", "",
            f"From {shown(Path(inputs.lef_dir) / f'{cell}.lef')} and the kit's LEF, as in "
            f"docs/area.md.", ""] + area_lines(cell, inputs.lef_dir, inputs.kit_lef)

    out += ["", "## Layout", "",
            f"![Layout of {cell}]({cell}_layout.svg)", "",
            f"The drawing layers of {shown(inputs.gds)}, as `python3 -m octick.layout {cell}` "
            f"wrote it, with the pins' labels. The dashed line is the cell boundary."]
    return "\n".join(out) + "\n", pins

