from pathlib import Path
from statistics import mean

from liberty.types import Attribute, EscapedString, Group

from . import CORNERS, LIBERTY_CELLS, library_name
from .char import load_corner
from .lef import area_text, size

MIN_CAPACITANCE = 0.001

# TEMPLATES
# kind: (group, name prefix, variables)
TEMPLATES = {
    "delay": ("lu_table_template", "TIMING_DELAY",
              ("input_net_transition", "total_output_net_capacitance")),
    "power": ("power_lut_template", "POWER",
              ("input_transition_time", "total_output_net_capacitance")),
    "constraint": ("lu_table_template", "CONSTRAINT",
                   ("constrained_pin_transition", "related_pin_transition")),
    "mpw": ("lu_table_template", "mpw_CONSTRAINT", ("constrained_pin_transition",)),
    "passive": ("power_lut_template", "passive_POWER", ("input_transition_time",)),
}


def number(x):
    return f"{x:.6g}"


def vector(values):
    return '"' + ", ".join(number(v) for v in values) + '"'


def quoted(text):
    return EscapedString(text)


class Templates:
    """Table templates named by kind and shape, in the order first used. Index vectors of
    equal shape but other values get a numbered name (CONSTRAINT_4x4_2)."""

    def __init__(self):
        self.names = {}
        self.groups = []

    def name(self, kind, *indices):
        key = (kind,) + tuple(tuple(i) for i in indices)
        if key not in self.names:
            group, prefix, variables = TEMPLATES[kind]
            shape = "x".join(str(len(i)) for i in indices)
            if len(indices) == 1:
                shape += "x1"
            base = f"{prefix}_{shape}"
            taken = sum(1 for n in self.names.values() if n == base or n.startswith(base + "_"))
            name = base if taken == 0 else f"{base}_{taken + 1}"
            self.names[key] = name
            attributes = [Attribute(f"variable_{k + 1}", v) for k, v in enumerate(variables)]
            attributes += [Attribute(f"index_{k + 1}", [vector(i)]) for k, i in enumerate(indices)]
            self.groups.append(Group(group, [name], attributes))
        return self.names[key]

    def table(self, group_name, kind, values, *indices):
        attributes = [Attribute(f"index_{k + 1}", [vector(i)]) for k, i in enumerate(indices)]
        rows = values if len(indices) == 2 else [values]
        attributes.append(Attribute("values", [quoted(", ".join(number(v) for v in r))
                                               for r in rows]))
        return Group(group_name, [self.name(kind, *indices)], attributes)


# CELL

def output_pin(pin, result, templates):
    attributes = [Attribute("direction", quoted("output"))]
    if result["outputs"][pin] is not None:
        attributes.append(Attribute("function", quoted(result["outputs"][pin])))
    attributes += [Attribute("min_capacitance", number(MIN_CAPACITANCE)),
                  Attribute("max_capacitance", number(result["max_capacitance"][pin]))]
    groups = []
    arcs = [t for t in result["tables"] if t["pin"] == pin]
    for arc in arcs:
        index = (arc["index_1"], arc["index_2"])
        tables = [templates.table(key, "delay", arc[key], *index)
                  for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
                  if key in arc]
        groups.append(Group("timing", [], [
            Attribute("related_pin", quoted(arc["related_pin"])),
            Attribute("timing_sense", arc["timing_sense"]),
            Attribute("timing_type", arc["timing_type"])], tables))
    for arc in arcs:
        index = (arc["index_1"], arc["index_2"])
        tables = [templates.table(f"{edge}_power", "power", arc[f"{edge}_energy"], *index)
                  for edge in ("rise", "fall") if f"{edge}_energy" in arc]
        if tables:
            groups.append(Group("internal_power", [],
                                [Attribute("related_pin", quoted(arc["related_pin"]))], tables))
    return Group("pin", [pin], attributes, groups)


def input_pin(pin, result, templates):
    attributes = []
    if pin == result["clock"]:
        attributes.append(Attribute("clock", "true"))
    attributes.append(Attribute("direction", quoted("input")))
    if result["ff"] and result["ff"]["next_state"] == pin:
        attributes.append(Attribute("nextstate_type", quoted("data")))
    cap = result["capacitance"][pin]
    attributes += [Attribute("max_transition", number(result["max_transition"][pin])),
                   Attribute("capacitance", number(mean((cap["rise"], cap["fall"])))),
                   Attribute("rise_capacitance", number(cap["rise"])),
                   Attribute("fall_capacitance", number(cap["fall"]))]
    if pin in result["min_period"]:
        attributes.append(Attribute("min_period", number(result["min_period"][pin])))

    groups = []
    for check in result["constraints"]:
        if check["pin"] != pin:
            continue
        index = (check["index_1"], check["index_2"])
        tables = [templates.table(key, "constraint", check[key], *index)
                  for key in ("rise_constraint", "fall_constraint") if key in check]
        groups.append(Group("timing", [], [
            Attribute("related_pin", quoted(check["related_pin"])),
            Attribute("timing_type", check["timing_type"])], tables))
    for width in result["pulse_width"]:
        if width["pin"] != pin:
            continue
        tables = [templates.table(key, "mpw", width[level], width["index_1"])
                  for key, level in (("rise_constraint", "high"), ("fall_constraint", "low"))
                  if level in width]
        groups.append(Group("timing", [], [
            Attribute("related_pin", quoted(pin)),
            Attribute("timing_type", "min_pulse_width")], tables))
    for energy in result["pin_energy"]:
        if energy["pin"] != pin:
            continue
        when = [Attribute("when", quoted(energy["when"]))] if energy["when"] else []
        tables = [templates.table(f"{edge}_power", "passive", energy[edge], energy["index_1"])
                  for edge in ("rise", "fall")]
        groups.append(Group("internal_power", [], when, tables))
    return Group("pin", [pin], attributes, groups)


def cell_group(name, result, lef_dir, templates):
    width, height = size(Path(lef_dir) / f"{name}.lef", name)
    leakage = [Group("leakage_power", [], [Attribute("value", number(s["power"])),
                                          Attribute("when", quoted(s["when"]))])
               for s in result["leakage"]]
    pins = [output_pin(p, result, templates) for p in result["outputs"]]
    pins += [input_pin(p, result, templates) for p in result["inputs"]]
    ff = result["ff"]
    if ff:
        pins.append(Group("ff", ["IQ", "IQN"], [Attribute(k, quoted(ff[k])) for k in
                                                ("clear", "preset", "clocked_on", "next_state")
                                                if k in ff]))
    attributes = [Attribute("area", area_text(width, height)),
                  Attribute("cell_leakage_power",
                            number(mean(s["power"] for s in result["leakage"])))]
    return Group("cell", [name], attributes, leakage + pins)


# LIBRARY

PULSE_NOTE = """\
/* {cell} gives one pulse on {output} at each rising edge of {input}. Both of its arcs start
   at {input} rising. The combinational_rise arc is the lead to {output} rising, and the
   combinational_fall arc is the lead plus the pulse, to {output} falling. {input} falling
   after the pulse moves nothing, so no arc starts there. If {input} falls before the pulse
   ends, {output} falls with it, which these arcs do not model. {output} is 0 in every
   static input state and has no function, because STA takes an output whose function is 0
   as a constant and times nothing through it. The pulse width that the specification
   holds is judged by the bench pshrink, not by these tables. The cell has leakage but no
   internal_power, so the energy of its pulse and of its RC node's recharge is left out. */"""


def header(corner, results, cells):
    lines = [f"/* Generated by octick.views from build/char/{corner}/*.json. */",
             "/* Inputs are straight ramps. Transitions are taken from 20 % to 80 % of VDD and",
             "   delays from 50 % to 50 %. */"]
    for name in cells:
        result = results[name]
        if result["kind"] == "pulse":
            (pin,) = result["inputs"]
            (output,) = result["outputs"]
            lines.append(PULSE_NOTE.format(cell=name, input=pin, output=output))
    return "\n".join(lines)


def library(corner, results, lef_dir, cells=LIBERTY_CELLS):
    first = results[cells[0]]
    name = library_name(corner)
    templates = Templates()
    cell_groups = [cell_group(c, results[c], lef_dir, templates) for c in cells]
    attributes = [
        Attribute("delay_model", "table_lookup"),
        Attribute("capacitive_load_unit", [1, "pf"]),
        Attribute("current_unit", quoted("1uA")),
        Attribute("leakage_power_unit", quoted("1pW")),
        Attribute("pulling_resistance_unit", quoted("1kohm")),
        Attribute("time_unit", quoted("1ns")),
        Attribute("voltage_unit", quoted("1V")),
        Attribute("input_threshold_pct_fall", 50),
        Attribute("input_threshold_pct_rise", 50),
        Attribute("nom_process", 1),
        Attribute("nom_temperature", number(first["temp"])),
        Attribute("nom_voltage", number(first["vdd"])),
        Attribute("output_threshold_pct_fall", 50),
        Attribute("output_threshold_pct_rise", 50),
        Attribute("slew_derate_from_library", 1),
        Attribute("slew_lower_threshold_pct_fall", 20),
        Attribute("slew_lower_threshold_pct_rise", 20),
        Attribute("slew_upper_threshold_pct_fall", 80),
        Attribute("slew_upper_threshold_pct_rise", 80),
        Attribute("default_operating_conditions", name),
    ]
    conditions = Group("operating_conditions", [name], [
        Attribute("process", 1),
        Attribute("temperature", number(first["temp"])),
        Attribute("voltage", number(first["vdd"]))])
    return Group("library", [name], attributes, [conditions] + templates.groups + cell_groups)


def liberty_text(corner, char_dir, lef_dir, cells=LIBERTY_CELLS):
    results = load_corner(char_dir, corner, cells)
    text = str(library(corner, results, lef_dir, cells))
    return header(corner, results, cells) + "\n" + text + "\n"


def write(char_dir, lef_dir, out_dir, corners=CORNERS, cells=LIBERTY_CELLS):
    """build/lib/oc_central_CORNER.lib for each corner. Every corner is read and checked
    before any file is written."""
    texts = {c: liberty_text(c, char_dir, lef_dir, cells) for c in corners}
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    paths = []
    for corner, text in texts.items():
        path = out_dir / f"{library_name(corner)}.lib"
        path.write_text(text)
        paths.append(path)
    return paths

