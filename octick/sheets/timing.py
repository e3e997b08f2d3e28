import re
from pathlib import Path
from statistics import mean

from octick.views import CORNERS, ViewsError, char
from octick.views.verilog import CHECK_ENTRY, DELAY_ENTRY, WIDTH_ENTRY

from . import SheetsError

PS = 1000.0   # per ns
FF = 1000.0   # per pF


class Entry:
    """One figure of the timing table, with its value at each corner."""

    def __init__(self, label, unit, digits=0):
        self.label = label
        self.unit = unit
        self.digits = digits
        self.values = []


def find(items, where, **match):
    found = [t for t in items if all(t[k] == v for k, v in match.items())]
    if len(found) != 1:
        said = ", ".join(f"{k} {v}" for k, v in match.items())
        raise SheetsError(f"{where}: {len(found)} entries with {said} where 1 is expected")
    return found[0]


def at(entry, key, index, where):
    if key not in entry:
        raise SheetsError(f"{where}: no {key}")
    values = entry[key]
    for i in index:
        values = values[i]
    return values


def load(char_dir, cell, corner):
    path = Path(char_dir) / corner / f"{cell}.json"
    try:
        return char.load(path, cell, corner), path
    except ViewsError as e:
        raise SheetsError(str(e)) from None


def figures(result, path, reset):
    """(label, unit, digits, value) of one cell at one corner, and the index points."""
    out = []
    arc = find(result["tables"], path, pin="Q", related_pin="CLK", timing_type="rising_edge")
    i, j = DELAY_ENTRY
    points = {"slew": arc["index_1"][i], "load": arc["index_2"][j]}
    out.append(("CLK to Q, Q rising", "ps", 0, PS * at(arc, "cell_rise", DELAY_ENTRY, path)))
    out.append(("CLK to Q, Q falling", "ps", 0, PS * at(arc, "cell_fall", DELAY_ENTRY, path)))
    if reset:
        clear = find(result["tables"], path, pin="Q", related_pin=reset, timing_type="clear")
        out.append((f"{reset} to Q, clear", "ps", 0,
                    PS * at(clear, "cell_fall", DELAY_ENTRY, path)))

    # CHECKS
    checks = result["constraints"]
    if "D" in result["inputs"]:
        for check, name in (("setup_rising", "setup"), ("hold_rising", "hold")):
            entry = find(checks, path, pin="D", related_pin="CLK", timing_type=check)
            points["check"] = (entry["index_1"][CHECK_ENTRY[0]], entry["index_2"][CHECK_ENTRY[1]])
            out.append((f"{name}, D rising", "ps", 0,
                        PS * at(entry, "rise_constraint", CHECK_ENTRY, path)))
            out.append((f"{name}, D falling", "ps", 0,
                        PS * at(entry, "fall_constraint", CHECK_ENTRY, path)))
    if reset:
        for check, name in (("recovery_rising", "recovery"), ("removal_rising", "removal")):
            entry = find(checks, path, pin=reset, related_pin="CLK", timing_type=check)
            out.append((f"{name}, {reset} rising", "ps", 0,
                        PS * at(entry, "rise_constraint", CHECK_ENTRY, path)))

    # CLOCK
    out.append(("minimum period", "ps", 0, PS * result["min_period"]["CLK"]))
    width = find(result["pulse_width"], path, pin="CLK")
    points["width"] = width["index_1"][WIDTH_ENTRY]
    out.append(("minimum pulse width, CLK high", "ps", 0,
                PS * at(width, "high", (WIDTH_ENTRY,), path)))
    out.append(("minimum pulse width, CLK low", "ps", 0,
                PS * at(width, "low", (WIDTH_ENTRY,), path)))
    if reset:
        width = find(result["pulse_width"], path, pin=reset)
        out.append((f"minimum pulse width, {reset} low", "ps", 0,
                    PS * at(width, "low", (WIDTH_ENTRY,), path)))

    # POWER
    for pin in result["inputs"]:
        cap = result["capacitance"][pin]
        out.append((f"capacitance of {pin}", "fF", 2, FF * mean((cap["rise"], cap["fall"]))))
    states = "the states"
    if all(re.match(r"!CLK(&|$)", s["when"]) for s in result["leakage"]):
        states = "the states with CLK low"
    out.append((f"leakage, mean over {states}", "pW", 0,
                mean(s["power"] for s in result["leakage"])))
    return out, points


def table(char_dir, cell, reset=None, corners=CORNERS):
    """The timing table of one cell over the corners, the index points of its entries and
    the clock's max_transition at each corner."""
    entries = None
    points = None
    transitions = []
    for corner in corners:
        result, path = load(char_dir, cell, corner)
        rows, here = figures(result, path, reset)
        if entries is None:
            entries = [Entry(label, unit, digits) for label, unit, digits, _ in rows]
            points = here
        if [e.label for e in entries] != [r[0] for r in rows]:
            raise SheetsError(f"{path}: its figures differ from those at {corners[0]}")
        if here != points:
            raise SheetsError(f"{path}: the table entries lie at {here}, and at {corners[0]} "
                              f"at {points}")
        for entry, row in zip(entries, rows):
            entry.values.append(row[3])
        transitions.append(result["max_transition"]["CLK"])
    return entries, points, transitions
