from . import CharError
from .cells import CONSTRAINED_SLEWS, CONSTRAINT_CLOCK_SLEWS, LOADS, PULSE_LOADS, PULSE_SLEWS, SLEWS
from .plan import NS, PF

PJ = 1e-12
PW = 1e-12


def _grid(rows, cols):
    return [[None] * cols for _ in range(rows)]


def _filled(table, name):
    for row in table:
        if any(value is None for value in row):
            raise CharError(f"{name}: a grid point has no result")
    return table


def worst(candidates, name):
    """The largest of values measured in several side states (the slowest, the longest)."""
    if not candidates:
        raise CharError(f"{name}: no side state was measured")
    return max(candidates)


def energy(charge, quiet_current, window, vdd, load_charge=0.0):
    """Energy from VDD over a window, less leakage and the load's C * VDD^2, in J."""
    return -vdd * charge + vdd * quiet_current * window - load_charge * vdd


class Results:
    def __init__(self, cell, corner, values, decks):
        self.cell = cell
        self.corner = corner
        self.vdd = corner.vdd
        self.values = values
        self.decks = decks

    def value(self, item, key):
        return self.values[(item.id, key)]

    # ARCS

    def clock_to_q(self, block, slews, loads=LOADS):
        tables = {key: _grid(len(slews), len(loads)) for key in (
            "cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_energy", "fall_energy")}
        for run in block.runs:
            i, j = run.meta["i"], run.meta["j"]
            load = loads[j] * PF
            quiet = self.value(run, "quiet_current")
            for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                tables[key][i][j] = self.value(run, key) / NS
            # the load takes C * VDD * (its own swing), which is not quite VDD at the largest loads
            swing = self.value(run, "rise_end") - self.value(run, "rise_start")
            tables["rise_energy"][i][j] = energy(self.value(run, "rise_charge"), quiet,
                                                 run.meta["rise_window"], self.vdd, load * swing) / PJ
            tables["fall_energy"][i][j] = energy(self.value(run, "fall_charge"), quiet,
                                                 run.meta["fall_window"], self.vdd) / PJ
        entry = {"pin": self.cell.output, "related_pin": self.cell.clock, "timing_type": "rising_edge",
                 "timing_sense": "non_unate", "index_1": list(slews), "index_2": list(loads)}
        entry.update({key: _filled(table, f"{self.cell.name} {key}") for key, table in tables.items()})
        entry["deck"] = block.name
        return entry

    def clear_to_q(self, block, slews=SLEWS, loads=LOADS):
        found = {}
        for run in block.runs:
            point = (run.meta["i"], run.meta["j"])
            found.setdefault(point, []).append(run)
        tables = {key: _grid(len(slews), len(loads)) for key in ("cell_fall", "fall_transition", "fall_energy")}
        for (i, j), runs in found.items():
            name = f"{self.cell.name} clear at {slews[i]} ns, {loads[j]} pF"
            tables["cell_fall"][i][j] = worst([self.value(r, "cell_fall") for r in runs], name) / NS
            tables["fall_transition"][i][j] = worst([self.value(r, "fall_transition") for r in runs], name) / NS
            tables["fall_energy"][i][j] = worst(
                [energy(self.value(r, "fall_charge"), self.value(r, "quiet_current"),
                        r.meta["fall_window"], self.vdd) for r in runs], name) / PJ
        entry = {"pin": self.cell.output, "related_pin": self.cell.reset, "timing_type": "clear",
                 "timing_sense": "positive_unate", "index_1": list(slews), "index_2": list(loads)}
        entry.update({key: _filled(table, f"{self.cell.name} {key}") for key, table in tables.items()})
        entry["deck"] = block.name
        return entry

    # CONSTRAINTS

    def constraint(self, block, pin, timing_type, directions):
        found = {}
        for search in block.searches:
            point = (directions[search.meta.get("new", 1)], search.meta["i"], search.meta["j"])
            found.setdefault(point, []).append(self.value(search, "value"))
        tables = {key: _grid(len(CONSTRAINED_SLEWS), len(CONSTRAINT_CLOCK_SLEWS)) for key in directions.values()}
        for (key, i, j), values in found.items():
            tables[key][i][j] = worst(values, f"{self.cell.name} {timing_type} at {i}, {j}") / NS
        entry = {"pin": pin, "related_pin": self.cell.clock, "timing_type": timing_type,
                 "index_1": list(CONSTRAINED_SLEWS), "index_2": list(CONSTRAINT_CLOCK_SLEWS)}
        entry.update({key: _filled(table, f"{self.cell.name} {timing_type}") for key, table in tables.items()})
        entry["deck"] = block.name
        return entry

    def pulse_width(self, block, pin, slews):
        found = {}
        for search in block.searches:
            found.setdefault((search.meta["side"], search.meta["i"]), []).append(self.value(search, "value"))
        entry = {"pin": pin, "index_1": list(slews)}
        for side in ("high", "low"):
            if any(key[0] == side for key in found):
                entry[side] = [worst(found.get((side, i), []), f"{self.cell.name} {pin} {side} pulse "
                                     f"at {slew} ns") / NS for i, slew in enumerate(slews)]
        entry["deck"] = block.name
        return entry

    def min_period(self, block):
        (search,) = block.searches
        return {"value": self.value(search, "value") / NS, "deck": block.name}

    # PULSE SHRINKER

    def pulse(self, block, slews=PULSE_SLEWS, loads=PULSE_LOADS):
        """Two arcs from A rising: Y rising, and Y falling at the end of the pulse. A point
        whose pulse stops short of 90 % of VDD, or whose Y is above 10 % of VDD after the
        pulse or as A falls, is refused."""
        keys = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
        tables = {key: _grid(len(slews), len(loads)) for key in keys}
        for run in block.runs:
            i, j = run.meta["i"], run.meta["j"]
            where = f"{self.cell.name} at {slews[i]} ns, {loads[j]} pF"
            peak, quiet = self.value(run, "peak"), self.value(run, "quiet")
            if peak < 0.9 * self.vdd:
                raise CharError(f"{where}: {self.cell.output} reaches {peak:.4g} V in its pulse, "
                                f"short of 90 % of VDD")
            if quiet > 0.1 * self.vdd:
                raise CharError(f"{where}: {self.cell.output} reaches {quiet:.4g} V after its pulse "
                                f"or as {self.cell.inputs[0]} falls, above 10 % of VDD")
            for key in keys:
                tables[key][i][j] = self.value(run, key) / NS
        arcs = []
        for edge, timing_type, sense in (("rise", "combinational_rise", "positive_unate"),
                                         ("fall", "combinational_fall", "negative_unate")):
            entry = {"pin": self.cell.output, "related_pin": self.cell.inputs[0],
                     "timing_type": timing_type, "timing_sense": sense,
                     "index_1": list(slews), "index_2": list(loads)}
            for key in (f"cell_{edge}", f"{edge}_transition"):
                entry[key] = _filled(tables[key], f"{self.cell.name} {key}")
            entry["deck"] = block.name
            arcs.append(entry)
        return arcs

    def capacitance(self, block):
        (run,) = block.runs
        return {"rise": abs(self.value(run, "rise_input")) / self.vdd / PF,
                "fall": abs(self.value(run, "fall_input")) / self.vdd / PF, "deck": block.name}

    # PINS, ENERGY, LEAKAGE

    def pin(self, block, pin, slews, capacitance_slew):
        rise_caps, fall_caps, energies = [], [], {}
        for run in block.runs:
            i = run.meta["i"]
            quiet = self.value(run, "quiet_current")
            if slews[i] == capacitance_slew:
                rise_caps.append(abs(self.value(run, "rise_input")) / self.vdd / PF)
                fall_caps.append(abs(self.value(run, "fall_input")) / self.vdd / PF)
            row = energies.setdefault(run.meta["when"], {"rise": [None] * len(slews), "fall": [None] * len(slews)})
            for direction in ("rise", "fall"):
                if direction == "rise" and run.meta["changes"]:
                    row["rise"][i] = 0.0
                    continue
                row[direction][i] = energy(self.value(run, f"{direction}_charge"), quiet,
                                           run.meta["window"], self.vdd) / PJ
        if not rise_caps:
            raise CharError(f"{self.cell.name} {pin}: no run at {capacitance_slew} ns for its capacitance")
        entries = []
        for when, row in energies.items():
            for direction in ("rise", "fall"):
                if None in row[direction]:
                    raise CharError(f"{self.cell.name} {pin} when {when}: a slew has no {direction} energy")
            entries.append({"pin": pin, "when": when, "index_1": list(slews),
                            "rise": row["rise"], "fall": row["fall"], "deck": block.name})
        capacitance = {"rise": sum(rise_caps) / len(rise_caps), "fall": sum(fall_caps) / len(fall_caps),
                       "deck": block.name}
        return capacitance, entries

    def leakage(self, block):
        entries = []
        for run in block.runs:
            # a source's current flows from + to - inside it, so a source that delivers power reads negative
            power = -sum(self.vdd * level * self.value(run, source) for source, level in run.meta["levels"].items())
            entries.append({"when": run.meta["when"], "power": power / PW, "deck": block.name})
        return entries
