import json
import math
from pathlib import Path

from . import ViewsError

DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
ENERGY_TABLES = ("rise_energy", "fall_energy")
TRANSITION_TABLES = ("rise_transition", "fall_transition")
ARC_TYPES = ("rising_edge", "falling_edge", "clear", "preset")
SENSES = ("positive_unate", "negative_unate", "non_unate")
CHECK_TYPES = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising")
FF_KEYS = ("clocked_on", "next_state", "clear", "preset")

# A result of kind "pulse" has no clock and no ff, its outputs have no function, and each
# output has exactly these two arcs from the input rising.
PULSE = "pulse"
PULSE_ARCS = {"combinational_rise": ("positive_unate", ("cell_rise", "rise_transition")),
              "combinational_fall": ("negative_unate", ("cell_fall", "fall_transition"))}


class Result:
    """One cell's characterisation at one corner, checked against docs/characterisation.md."""

    def __init__(self, path, data, cell, corner):
        self.path = Path(path)
        self.cell = cell
        self.corner = corner
        self.data = data

    def fail(self, where, message):
        raise ViewsError(f"{self.path}: {where}: {message}")

    def get(self, node, key, where):
        if not isinstance(node, dict):
            self.fail(where, f"expected an object, found {type(node).__name__}")
        if key not in node:
            self.fail(where, f"missing key {key!r}")
        return node[key]

    def text(self, value, where):
        if not isinstance(value, str) or not value.strip():
            self.fail(where, f"expected a name, found {value!r}")
        return value

    def number(self, value, where, least=None):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(where, f"expected a number, found {value!r}")
        if not math.isfinite(value):
            self.fail(where, f"{value} is not a finite number")
        if least is not None and value < least:
            self.fail(where, f"{value} is below {least}")
        return float(value)

    def positive(self, value, where):
        value = self.number(value, where)
        if value <= 0:
            self.fail(where, f"{value} must be above 0")
        return value

    def listed(self, value, where):
        if not isinstance(value, list):
            self.fail(where, f"expected a list, found {type(value).__name__}")
        return value

    def index(self, node, key, where):
        values = self.listed(self.get(node, key, where), f"{where}.{key}")
        if not values:
            self.fail(f"{where}.{key}", "the index is empty")
        out = [self.positive(v, f"{where}.{key}[{i}]") for i, v in enumerate(values)]
        if any(b <= a for a, b in zip(out, out[1:])):
            self.fail(f"{where}.{key}", f"{out} does not increase")
        return out

    def row(self, value, length, where, least=None):
        values = self.listed(value, where)
        if len(values) != length:
            self.fail(where, f"{len(values)} values where the index has {length}")
        return [self.number(v, f"{where}[{i}]", least) for i, v in enumerate(values)]

    def table(self, value, rows, cols, where, least=None):
        values = self.listed(value, where)
        if len(values) != rows:
            self.fail(where, f"{len(values)} rows where index_1 has {rows}")
        return [self.row(r, cols, f"{where}[{i}]", least) for i, r in enumerate(values)]

    def pin(self, node, key, where, pins):
        name = self.text(self.get(node, key, where), f"{where}.{key}")
        if name not in pins:
            self.fail(f"{where}.{key}", f"{name} is not one of {', '.join(pins)}")
        return name

    def once(self, seen, key, where):
        if key in seen:
            self.fail(where, f"{' '.join(str(k) for k in key)} is given twice")
        seen.add(key)


def load(path, cell, corner):
    """The checked result of one cell at one corner, with every number a float."""
    path = Path(path)
    if not path.is_file():
        raise ViewsError(f"{path}: missing, so {cell} has no result at {corner}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise ViewsError(f"{path}: not valid JSON ({e})") from None
    except UnicodeDecodeError as e:
        raise ViewsError(f"{path}: not text ({e})") from None
    r = Result(path, data, cell, corner)
    if not isinstance(data, dict):
        r.fail("top level", f"expected an object, found {type(data).__name__}")
    out = {}

    # NAMES
    name = r.text(r.get(data, "cell", "top level"), "cell")
    if name != cell:
        r.fail("cell", f"{name} where {cell} is expected")
    info = r.get(data, "corner", "top level")
    if r.text(r.get(info, "name", "corner"), "corner.name") != corner:
        r.fail("corner.name", f"{info['name']} where {corner} is expected")
    out["vdd"] = r.positive(r.get(info, "vdd", "corner"), "corner.vdd")
    out["temp"] = r.number(r.get(info, "temp", "corner"), "corner.temp")
    out["kind"] = "clocked"
    if "kind" in data:
        if data["kind"] != PULSE:
            r.fail("kind", f"{data['kind']!r} is not {PULSE!r}, the only kind a result names")
        out["kind"] = PULSE
    pulse = out["kind"] == PULSE

    # PINS
    inputs = r.listed(r.get(data, "inputs", "top level"), "inputs")
    if not inputs:
        r.fail("inputs", "no input pin")
    inputs = [r.text(p, f"inputs[{i}]") for i, p in enumerate(inputs)]
    if len(set(inputs)) != len(inputs):
        r.fail("inputs", f"{inputs} names a pin twice")
    out["inputs"] = inputs
    outputs = r.get(data, "outputs", "top level")
    if not isinstance(outputs, dict) or not outputs:
        r.fail("outputs", f"expected an object of output pins, found {outputs!r}")
    if pulse:
        for key in ("clock", "ff"):
            if r.get(data, key, "top level") is not None:
                r.fail(key, f"a result of kind pulse has none, found {data[key]!r}")
        for p, f in outputs.items():
            if f is not None:
                r.fail(f"outputs.{r.text(p, 'outputs')}",
                       f"a pulse output has no function, found {f!r}")
        out["clock"] = out["ff"] = None
        out["outputs"] = {r.text(p, "outputs"): None for p in outputs}
    else:
        out["clock"] = r.pin(data, "clock", "top level", inputs)
        out["outputs"] = {r.text(p, "outputs"): r.text(f, f"outputs.{p}")
                          for p, f in outputs.items()}
    if set(out["outputs"]) & set(inputs):
        r.fail("outputs", "a pin is both an input and an output")
    if not pulse:
        ff = r.get(data, "ff", "top level")
        if not isinstance(ff, dict):
            r.fail("ff", f"expected an object, found {ff!r}")
        for key in ("clocked_on", "next_state"):
            r.get(ff, key, "ff")
        for key in ff:
            if key not in FF_KEYS:
                r.fail("ff", f"unknown key {key!r}")
        out["ff"] = {k: r.text(v, f"ff.{k}") for k, v in ff.items()}
    outputs = list(out["outputs"])

    # PER PIN
    out["capacitance"] = {}
    caps = r.get(data, "capacitance", "top level")
    for p in inputs:
        entry = r.get(caps, p, "capacitance")
        out["capacitance"][p] = {e: r.positive(r.get(entry, e, f"capacitance.{p}"),
                                               f"capacitance.{p}.{e}") for e in ("rise", "fall")}
    out["max_transition"] = {}
    limits = r.get(data, "max_transition", "top level")
    for p in inputs:
        out["max_transition"][p] = r.positive(r.get(limits, p, "max_transition"),
                                              f"max_transition.{p}")
    out["max_capacitance"] = {}
    limits = r.get(data, "max_capacitance", "top level")
    for p in outputs:
        out["max_capacitance"][p] = r.positive(r.get(limits, p, "max_capacitance"),
                                               f"max_capacitance.{p}")
    for key, pins in (("capacitance", inputs), ("max_transition", inputs),
                      ("max_capacitance", outputs)):
        if extra := sorted(set(data[key]) - set(pins)):
            r.fail(key, f"{', '.join(extra)} is not a pin of the cell")

    # ARCS
    out["tables"] = []
    seen = set()
    for i, arc in enumerate(r.listed(r.get(data, "tables", "top level"), "tables")):
        where = f"tables[{i}]"
        entry = {"pin": r.pin(arc, "pin", where, outputs),
                 "related_pin": r.pin(arc, "related_pin", where, inputs),
                 "timing_type": r.text(r.get(arc, "timing_type", where), f"{where}.timing_type"),
                 "timing_sense": r.text(r.get(arc, "timing_sense", where),
                                        f"{where}.timing_sense"),
                 "index_1": r.index(arc, "index_1", where),
                 "index_2": r.index(arc, "index_2", where)}
        types = tuple(PULSE_ARCS) if pulse else ARC_TYPES
        if entry["timing_type"] not in types:
            r.fail(f"{where}.timing_type", f"{entry['timing_type']} is not one of "
                                           f"{', '.join(types)}")
        if entry["timing_sense"] not in SENSES:
            r.fail(f"{where}.timing_sense", f"{entry['timing_sense']} is not one of "
                                            f"{', '.join(SENSES)}")
        r.once(seen, (entry["pin"], entry["related_pin"], entry["timing_type"]), where)
        shape = (len(entry["index_1"]), len(entry["index_2"]))
        for key in DELAY_TABLES + ENERGY_TABLES:
            if key in arc:
                least = 0.0 if key in TRANSITION_TABLES else None
                entry[key] = r.table(arc[key], *shape, f"{where}.{key}", least)
        if not any(k in entry for k in DELAY_TABLES):
            r.fail(where, f"none of {', '.join(DELAY_TABLES)}")
        if pulse:
            sense, keys = PULSE_ARCS[entry["timing_type"]]
            if entry["timing_sense"] != sense:
                r.fail(f"{where}.timing_sense", f"{entry['timing_sense']} where a "
                                                f"{entry['timing_type']} arc is {sense}")
            given = [k for k in DELAY_TABLES + ENERGY_TABLES if k in entry]
            if given != list(keys):
                r.fail(where, f"{', '.join(given)} where a {entry['timing_type']} arc has "
                              f"{' and '.join(keys)}")
        out["tables"].append(entry)
    for p in outputs:
        if not any(t["pin"] == p for t in out["tables"]):
            r.fail("tables", f"no arc to {p}")
        if pulse:
            for timing_type in PULSE_ARCS:
                if not any(t["pin"] == p and t["timing_type"] == timing_type
                           for t in out["tables"]):
                    r.fail("tables", f"no {timing_type} arc to {p}")

    # CHECKS
    out["constraints"] = []
    seen = set()
    for i, check in enumerate(r.listed(r.get(data, "constraints", "top level"), "constraints")):
        where = f"constraints[{i}]"
        entry = {"pin": r.pin(check, "pin", where, inputs),
                 "related_pin": r.pin(check, "related_pin", where, inputs),
                 "timing_type": r.text(r.get(check, "timing_type", where),
                                       f"{where}.timing_type"),
                 "index_1": r.index(check, "index_1", where),
                 "index_2": r.index(check, "index_2", where)}
        if entry["timing_type"] not in CHECK_TYPES:
            r.fail(f"{where}.timing_type", f"{entry['timing_type']} is not one of "
                                           f"{', '.join(CHECK_TYPES)}")
        r.once(seen, (entry["pin"], entry["related_pin"], entry["timing_type"]), where)
        shape = (len(entry["index_1"]), len(entry["index_2"]))
        for key in ("rise_constraint", "fall_constraint"):
            if key in check:
                entry[key] = r.table(check[key], *shape, f"{where}.{key}")
        if not any(k in entry for k in ("rise_constraint", "fall_constraint")):
            r.fail(where, "neither rise_constraint nor fall_constraint")
        out["constraints"].append(entry)

    out["pulse_width"] = []
    seen = set()
    for i, width in enumerate(r.listed(r.get(data, "pulse_width", "top level"), "pulse_width")):
        where = f"pulse_width[{i}]"
        entry = {"pin": r.pin(width, "pin", where, inputs),
                 "index_1": r.index(width, "index_1", where)}
        r.once(seen, (entry["pin"],), where)
        for key in ("high", "low"):
            if key in width:
                entry[key] = r.row(width[key], len(entry["index_1"]), f"{where}.{key}", 0.0)
        if not any(k in entry for k in ("high", "low")):
            r.fail(where, "neither high nor low")
        out["pulse_width"].append(entry)

    if pulse:
        for key in ("constraints", "pulse_width"):
            if out[key]:
                r.fail(key, "a result of kind pulse has none")
    elif not any(w["pin"] == out["clock"] for w in out["pulse_width"]):
        r.fail("pulse_width", f"no entry for the clock {out['clock']}")

    out["min_period"] = {}
    periods = r.get(data, "min_period", "top level")
    if pulse and periods != {}:
        r.fail("min_period", f"a result of kind pulse has none, found {periods!r}")
    if not pulse:
        r.get(periods, out["clock"], "min_period")
    for p, entry in periods.items():
        if p not in inputs:
            r.fail("min_period", f"{p} is not one of {', '.join(inputs)}")
        out["min_period"][p] = r.positive(r.get(entry, "value", f"min_period.{p}"),
                                          f"min_period.{p}.value")

    # POWER
    out["leakage"] = []
    seen = set()
    states = r.listed(r.get(data, "leakage", "top level"), "leakage")
    if not states:
        r.fail("leakage", "no state")
    for i, state in enumerate(states):
        where = f"leakage[{i}]"
        when = r.text(r.get(state, "when", where), f"{where}.when")
        r.once(seen, (when,), where)
        out["leakage"].append({"when": when,
                               "power": r.number(r.get(state, "power", where), f"{where}.power")})

    out["pin_energy"] = []
    seen = set()
    for i, energy in enumerate(r.listed(r.get(data, "pin_energy", "top level"), "pin_energy")):
        where = f"pin_energy[{i}]"
        entry = {"pin": r.pin(energy, "pin", where, inputs)}
        when = r.get(energy, "when", where)
        entry["when"] = None if when is None else r.text(when, f"{where}.when")
        r.once(seen, (entry["pin"], entry["when"] or "always"), where)
        entry["index_1"] = r.index(energy, "index_1", where)
        for key in ("rise", "fall"):
            entry[key] = r.row(r.get(energy, key, where), len(entry["index_1"]),
                               f"{where}.{key}")
        out["pin_energy"].append(entry)
    return out


def load_corner(char_dir, corner, cells):
    """Every cell's checked result at one corner, and the corner's supply and temperature,
    which the cells must share."""
    results = {c: load(Path(char_dir) / corner / f"{c}.json", c, corner) for c in cells}
    first = cells[0]
    for c in cells[1:]:
        for key in ("vdd", "temp"):
            if results[c][key] != results[first][key]:
                path = Path(char_dir) / corner / f"{c}.json"
                raise ViewsError(f"{path}: corner.{key}: {results[c][key]} where "
                                 f"{first} has {results[first][key]}")
    return results
