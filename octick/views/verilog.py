import math
import re
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

from . import CELLS, TYPICAL, ViewsError, library_name

DELAY_ENTRY = (1, 1)
CHECK_ENTRY = (0, 0)
WIDTH_ENTRY = 0

# MODELS
# Each body is today's zero-delay model, and SPECIFY marks where the block goes.
MODELS = {
    "oc_tspc_dff_1": {
        "description": "TSPC D flip-flop model.",
        "clock_path": "(posedge CLK => (Q +: D))",
        "data": True,
        "reset": False,
        "body": """\
module oc_tspc_dff_1 (D, CLK, Q);

	output Q;
	input D, CLK;

	reg int_IQ;

	always @(posedge CLK)
		int_IQ <= D;

	buf (Q, int_IQ);

SPECIFY
endmodule
""",
    },
    "oc_tspc_dffr_1": {
        "description": "TSPC D flip-flop model with asynchronous active-low reset.",
        "clock_path": "(posedge CLK => (Q +: D))",
        "data": True,
        "reset": True,
        "body": """\
module oc_tspc_dffr_1 (D, CLK, RESET_B, Q);

	output Q;
	input D, CLK, RESET_B;

	reg int_IQ;

	always @(posedge CLK or negedge RESET_B)
		if (!RESET_B)
			int_IQ <= 1'b0;
		else
			int_IQ <= D;

	buf (Q, int_IQ);

SPECIFY
endmodule
""",
    },
    # Icarus 13 rejects an edge path with no data source, so the divider names ~Q as its own.
    "oc_tspc_div2_1": {
        "description": "TSPC divide-by-two model.",
        "clock_path": "(posedge CLK => (Q +: ~Q))",
        "data": False,
        "reset": False,
        "body": """\
module oc_tspc_div2_1 (CLK, Q);

	output Q;
	input CLK;

	reg int_IQ;

	// Power-up state must match signoff's start (QB = vdd in signoff/central.toml, so Q = 0).
	initial int_IQ = 1'b0;

	always @(posedge CLK)
		int_IQ <= ~int_IQ;

	buf (Q, int_IQ);

SPECIFY
endmodule
""",
    },
}

RESET_PATH = "(negedge RESET_B => (Q +: 1'b0))"


# LIBERTY

class Library:
    """The typical Liberty, read back for the values that the specify blocks take."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise ViewsError(f"{self.path}: missing")
        try:
            self.group = parse_liberty(self.path.read_text())
        except Exception as e:
            raise ViewsError(f"{self.path}: Liberty that cannot be read ({e})") from None

    def fail(self, where, message):
        raise ViewsError(f"{self.path}: {where}: {message}")

    def cell(self, name):
        cells = [g for g in self.group.get_groups("cell") if g.args and g.args[0] == name]
        if len(cells) != 1:
            self.fail(f"cell {name}", f"{len(cells)} cell groups where 1 is expected")
        return cells[0]

    def pin(self, cell, name):
        pins = [g for g in self.cell(cell).get_groups("pin") if g.args and g.args[0] == name]
        if len(pins) != 1:
            self.fail(f"{cell}/{name}", f"{len(pins)} pin groups where 1 is expected")
        return pins[0]

    def timing(self, cell, pin, related, timing_type):
        where = f"{cell}/{pin} {timing_type} to {related}"
        found = []
        for g in self.pin(cell, pin).get_groups("timing"):
            rel = g.get("related_pin")
            rel = rel.value if isinstance(rel, EscapedString) else rel
            if rel == related and str(g.get("timing_type")) == timing_type:
                found.append(g)
        if len(found) != 1:
            self.fail(where, f"{len(found)} timing groups where 1 is expected")
        return found[0], where

    def entry(self, cell, pin, related, timing_type, table, at):
        """The value at one entry of a table, and the index values it sits at."""
        group, where = self.timing(cell, pin, related, timing_type)
        where = f"{where} {table}"
        tables = group.get_groups(table)
        if len(tables) != 1:
            self.fail(where, f"{len(tables)} tables where 1 is expected")
        try:
            values = tables[0].get_array("values")
            indices = [tables[0].get_array(f"index_{k + 1}")[0] for k in range(len(at))]
        except Exception as e:
            self.fail(where, f"cannot be read ({e})")
        shape = (len(indices[0]), len(indices[1])) if len(at) == 2 else (1, len(indices[0]))
        if values.shape != shape:
            self.fail(where, f"values of shape {values.shape} where the indices give {shape}")
        row = values[at[0]] if len(at) == 2 else values[0]
        if any(not 0 <= a < n for a, n in zip(at, (len(i) for i in indices))):
            self.fail(where, f"has no entry {list(at)}")
        value = float(row[at[-1]])
        point = [float(indices[k][at[k]]) for k in range(len(at))]
        if not math.isfinite(value):
            self.fail(where, f"entry {list(at)} is {value}")
        return value, point


# SPECIFY

def ns(x):
    return f"{x:.3f}"


def specify(library, cell):
    """The specify lines and the comment lines that name each value's table entry."""
    model = MODELS[cell]
    lines, notes = [], []
    delay = DELAY_ENTRY
    rise, point = library.entry(cell, "Q", "CLK", "rising_edge", "cell_rise", delay)
    fall, _ = library.entry(cell, "Q", "CLK", "rising_edge", "cell_fall", delay)
    lines.append(f"{model['clock_path']} = ({ns(rise)}, {ns(fall)});")
    notes.append(f"The CLK to Q delays are cell_rise and cell_fall of the rising_edge arc at "
                 f"[{delay[0]}][{delay[1]}] (CLK transition {point[0]:g} ns, load "
                 f"{point[1]:g} pF).")
    if model["reset"]:
        fall, point = library.entry(cell, "Q", "RESET_B", "clear", "cell_fall", delay)
        lines.append(f"{RESET_PATH} = ({ns(fall)}, {ns(fall)});")
        notes.append(f"The RESET_B to Q delay is cell_fall of the clear arc at "
                     f"[{delay[0]}][{delay[1]}] (RESET_B transition {point[0]:g} ns, load "
                     f"{point[1]:g} pF).")

    at = CHECK_ENTRY
    if model["data"]:
        for edge, table in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
            setup, point = library.entry(cell, "D", "CLK", "setup_rising", table, at)
            hold, _ = library.entry(cell, "D", "CLK", "hold_rising", table, at)
            lines.append(f"$setuphold(posedge CLK, {edge} D, {ns(setup)}, {ns(hold)});")
        notes.append(f"Setup and hold are setup_rising and hold_rising of D at [{at[0]}][{at[1]}] "
                     f"(D transition {point[0]:g} ns, CLK transition {point[1]:g} ns), the "
                     f"rise_constraint for posedge D and the fall_constraint for negedge D.")
    if model["reset"]:
        recovery, point = library.entry(cell, "RESET_B", "CLK", "recovery_rising",
                                        "rise_constraint", at)
        removal, _ = library.entry(cell, "RESET_B", "CLK", "removal_rising", "rise_constraint", at)
        lines.append(f"$recrem(posedge RESET_B, posedge CLK, {ns(recovery)}, {ns(removal)});")
        notes.append(f"Recovery and removal are the rise_constraint of recovery_rising and "
                     f"removal_rising of RESET_B at [{at[0]}][{at[1]}] (RESET_B transition "
                     f"{point[0]:g} ns, CLK transition {point[1]:g} ns).")

    k = WIDTH_ENTRY
    high, point = library.entry(cell, "CLK", "CLK", "min_pulse_width", "rise_constraint", (k,))
    low, _ = library.entry(cell, "CLK", "CLK", "min_pulse_width", "fall_constraint", (k,))
    lines += [f"$width(posedge CLK, {ns(high)});", f"$width(negedge CLK, {ns(low)});"]
    widths = f"CLK transition {point[0]:g} ns"
    if model["reset"]:
        reset, point = library.entry(cell, "RESET_B", "RESET_B", "min_pulse_width",
                                     "fall_constraint", (k,))
        lines.append(f"$width(negedge RESET_B, {ns(reset)});")
        widths += f", RESET_B transition {point[0]:g} ns"
    notes.append(f"Pulse widths are min_pulse_width at [{k}] ({widths}), rise_constraint for a "
                 f"high pulse and fall_constraint for a low one.")
    return lines, notes


def model_text(library, cell, source):
    lines, notes = specify(library, cell)
    model = MODELS[cell]
    block = "\tspecify\n" + "".join(f"\t\t{line}\n" for line in lines) + "\tendspecify\n\n"
    header = [f"// Generated by octick.views from {source}."]
    header += wrap(notes)
    header.append(f"// {model['description']}")
    return ("\n".join(header) + "\n`timescale 1ns/1ps\n`celldefine\n"
            + model["body"].replace("SPECIFY\n", block) + "`endcelldefine\n")


def wrap(sentences, width=92):
    out = []
    for sentence in sentences:
        line = "//"
        for word in re.sub(r" (ns|pF)\b", "\x00\\1", sentence).split():
            word = word.replace("\x00", " ")
            if len(line) + 1 + len(word) > width and line != "//":
                out.append(line)
                line = "//"
            line += " " + word
        out.append(line)
    return out


def texts(lib_path, cells=CELLS):
    library = Library(lib_path)
    source = f"lib/{library_name(TYPICAL)}.lib"
    return {c: model_text(library, c, source) for c in cells}


def write(lib_path, out_dir, cells=CELLS):
    models = texts(lib_path, cells)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    paths = []
    for cell, text in models.items():
        path = out_dir / f"{cell}.v"
        path.write_text(text)
        paths.append(path)
    return paths


# CHECK

STATEMENT = re.compile(r"^(?P<path>\(.*\))\s*=\s*\((?P<rise>[^,()]+),(?P<fall>[^,()]+)\)$")
CHECK = re.compile(r"^\$(?P<task>setuphold|recrem|width)\s*\((?P<args>[^()]*)\)$")
LIMITS = {"setuphold": ("setup", "hold"), "recrem": ("recovery", "removal"), "width": ("width",)}


def specify_values(text, where):
    """Each value of a model's specify block, by a name for its path or check."""
    found = re.findall(r"^\s*specify\b(.*?)^\s*endspecify\b", text, re.S | re.M)
    if len(found) != 1:
        raise ViewsError(f"{where}: {len(found)} specify blocks where 1 is expected")
    values = {}
    for statement in found[0].split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        if m := STATEMENT.match(statement):
            pairs = [(f"{m['path']} rise", m["rise"]), (f"{m['path']} fall", m["fall"])]
        elif m := CHECK.match(statement):
            args = [a.strip() for a in m["args"].split(",")]
            names = LIMITS[m["task"]]
            events = len(args) - len(names)
            if events < 1:
                raise ViewsError(f"{where}: cannot read {statement!r}")
            label = f"${m['task']}({', '.join(args[:events])})"
            pairs = [(f"{label} {n}", v) for n, v in zip(names, args[events:])]
        else:
            raise ViewsError(f"{where}: cannot read {statement!r}")
        for name, value in pairs:
            try:
                number = float(value)
            except ValueError:
                raise ViewsError(f"{where}: {name} is {value.strip()!r}, not a number") from None
            if name in values:
                raise ViewsError(f"{where}: {name} is given twice")
            values[name] = number
    return values


def check(lib_path, committed_dir, cells=CELLS):
    """Rows (cell, check, committed value, Liberty value) where the committed models differ
    from the ones the Liberty gives. Only the one entry of each table that a model takes is
    compared, so a change elsewhere in a table goes unseen."""
    models = texts(lib_path, cells)
    rows = []
    for cell in cells:
        path = Path(committed_dir) / f"{cell}.v"
        if not path.is_file():
            raise ViewsError(f"{path}: missing")
        want = specify_values(models[cell], f"{cell} from {lib_path}")
        have = specify_values(path.read_text(), str(path))
        for name in list(want) + [n for n in have if n not in want]:
            committed = ns(have[name]) if name in have else "absent"
            written = ns(want[name]) if name in want else "absent"
            if committed != written:
                rows.append((cell, name, committed, written))
    return rows
