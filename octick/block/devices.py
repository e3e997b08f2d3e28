import os
import re
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from . import BlockError
from .netlist import CLOCK_NAME, FILL_MASTER, HOLD_MASTER, HOLD_NAME

KIT_CDL_NAME = "ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
CELLS = Path("cells")
BLOCK_CDL = Path("build/block/oc_syncgen.cdl")

# nodes before the model, by the element's first letter
NODES = {"x": (1, None), "m": (4, 4), "d": (2, 2), "q": (3, 4), "r": (2, 2), "c": (2, 2)}
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|mil|[tgkmunpfa])?", re.I)
COUNT = re.compile(r"[1-9]\d*")


@dataclass
class Use:
    """An X line: an instance of a subcircuit, or a device whose model is a subcircuit."""
    name: str
    master: str
    count: int


@dataclass
class Subcircuit:
    name: str
    devices: Counter = field(default_factory=Counter)   # model: devices, m and ng applied
    uses: list = field(default_factory=list)
    parasitics: int = 0                                  # R and C lines with a value


@dataclass
class Devices:
    layout: Counter
    synthesis: Counter


# READING

def logical_lines(text, name):
    """(line number, line) with continuations joined and comments and blank lines left out."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise BlockError(f"{name}:{number}: a continuation with no line before it")
            joined[-1][1] += " " + line[1:]
            continue
        joined.append([number, line])
    return joined


def multiple(params, where):
    # The extraction writes each finger and each multiple as a device of its own.
    if "nf" in params:
        raise BlockError(f"{where}: nf= is not counted, because the kit's devices give "
                         f"fingers as ng=")
    count = 1
    for key in ("m", "ng"):
        value = params.get(key, "1")
        if not COUNT.fullmatch(value):
            raise BlockError(f"{where}: {key}={value} is not a whole number of devices")
        count *= int(value)
    return count


def element(circuit, words, where):
    kind = words[0][0].lower()
    if kind not in NODES:
        raise BlockError(f"{where}: {words[0]} is neither a device nor an instance")
    positional, params = [], {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise BlockError(f"{where}: cannot read the parameter {word!r}")
            params[key.lower()] = value
        elif params:
            raise BlockError(f"{where}: {word!r} stands after the parameters")
        else:
            positional.append(word)
    least, most = NODES[kind]
    nodes = len(positional) - 1
    if nodes < least or most is not None and nodes > most:
        raise BlockError(f"{where}: {words[0]} has {nodes} nodes, where it needs "
                         + (f"{least} to {most}" if most != least else str(least)))
    model = positional[-1]
    if kind in "rc" and NUMBER.fullmatch(model):
        if params:
            raise BlockError(f"{where}: a parasitic {words[0]} with parameters")
        circuit.parasitics += 1
        return
    if NUMBER.fullmatch(model):
        raise BlockError(f"{where}: {words[0]} has no model")
    count = multiple(params, where)
    if kind == "x":
        circuit.uses.append(Use(words[0], model, count))
    else:
        circuit.devices[model] += count


def read(text, name):
    """The subcircuits of a SPICE or CDL netlist. A line that is not understood fails."""
    circuits = {}
    current = None
    ended = False
    for number, line in logical_lines(text, name):
        where = f"{name}:{number}"
        words = line.split()
        head = words[0].lower()
        if ended:
            raise BlockError(f"{where}: {line!r} follows .end")
        if head == ".subckt":
            if current is not None:
                raise BlockError(f"{where}: .subckt inside .subckt {current.name}")
            if len(words) < 2:
                raise BlockError(f"{where}: .subckt without a name")
            if words[1] in circuits:
                raise BlockError(f"{where}: .subckt {words[1]} is defined twice")
            current = circuits[words[1]] = Subcircuit(words[1])
        elif head == ".ends":
            if current is None:
                raise BlockError(f"{where}: .ends outside any .subckt")
            if len(words) > 1 and words[1] != current.name:
                raise BlockError(f"{where}: .ends {words[1]} closes .subckt {current.name}")
            current = None
        elif head == ".end" and current is None:
            ended = True
        elif head.startswith("."):
            raise BlockError(f"{where}: cannot read {line!r}")
        elif current is None:
            raise BlockError(f"{where}: {words[0]} stands outside any .subckt")
        else:
            element(current, words, where)
    if current is not None:
        raise BlockError(f"{name}: .subckt {current.name} has no .ends, so the file is cut short")
    if not circuits:
        raise BlockError(f"{name}: no .subckt")
    return circuits


def read_file(path):
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: missing")
    return read(path.read_text(errors="replace"), str(path))


def cdl_instances(path, top="oc_syncgen"):
    """Instance names and masters of the top subcircuit of a CDL file."""
    circuit = read_file(path).get(top)
    if circuit is None or not circuit.uses:
        raise BlockError(f"{path}: no subcircuit {top} with instances")
    if circuit.devices:
        raise BlockError(f"{path}: {top} holds devices ({', '.join(sorted(circuit.devices))}), "
                         "where only cell instances are expected")
    instances = {}
    for use in circuit.uses:
        name = use.name[1:]
        if name in instances:
            raise BlockError(f"{path}: instance {name} is given twice")
        instances[name] = use.master
    return instances


# MASTERS

def kit_cdl():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BlockError("PDK_ROOT is not set, so the kit's CDL cannot be found")
    return Path(root) / KIT_CDL_NAME


class Library:
    """The kit's CDL and, for any other cell, cells/NAME/NAME.cdl."""

    def __init__(self, kit=None, cells=CELLS):
        self.kit = read_file(kit or kit_cdl())
        self.cells = Path(cells)
        self.own = {}

    def get(self, name):
        if name in self.kit:
            return self.kit[name]
        if name not in self.own:
            path = self.cells / name / f"{name}.cdl"
            found = None
            if re.fullmatch(r"\w+", name) and path.is_file():
                found = read_file(path).get(name)
                if found is None:
                    raise BlockError(f"{path}: no .subckt {name}")
            self.own[name] = found
        return self.own[name]

    def cell(self, name, why):
        if (found := self.get(name)) is None:
            raise BlockError(f"{name}, {why}, is neither in the kit's CDL nor in "
                             f"{self.cells / name / (name + '.cdl')}")
        return found


# COUNTING

def devices(circuit, circuits, library, name):
    """Devices by model in circuit, each instance expanded through circuits (the subcircuits
    of the same file) and then through the library. An X line whose master is defined in
    neither is a device of that model."""
    done = {}

    def walk(circuit, path):
        if id(circuit) in done:
            return done[id(circuit)]
        if circuit.name in path:
            raise BlockError(f"{name}: {' in '.join(reversed(path))} holds itself")
        total = Counter(circuit.devices)
        for use in circuit.uses:
            master = circuits.get(use.master) or library.get(use.master)
            if master is None:
                total[use.master] += use.count
                continue
            for model, count in walk(master, (*path, circuit.name)).items():
                total[model] += count * use.count
        done[id(circuit)] = total
        return total

    return walk(circuit, ())


def instance_name(use):
    return use.name[1:] if use.name[:1] in "xX" else use.name


def split_block(circuit, name):
    """The synthesised cells of the block's CDL by master, and the instances the flow added:
    clock buffers, hold cells and fill."""
    if circuit.devices:
        raise BlockError(f"{name}: {circuit.name} holds devices of its own "
                         f"({', '.join(sorted(circuit.devices))}), not only cell instances")
    kept, added = Counter(), []
    for use in circuit.uses:
        name = instance_name(use)
        if (CLOCK_NAME.match(name) or FILL_MASTER.match(use.master)
                or HOLD_NAME.match(name) and HOLD_MASTER.match(use.master)):
            added.append(use)
        else:
            kept[use.master] += use.count
    return kept, added


def first_difference(first, second):
    for key in sorted(set(first) | set(second)):
        if first[key] != second[key]:
            return key
    return None


def compare(top, synthesis, netlist, cdl, library):
    """Hold the synthesis's cells to the block's CDL and its devices to the layout's.

    synthesis maps each cell type of the synthesised netlist to its count."""
    block = read_file(cdl)
    if top not in block:
        raise BlockError(f"{cdl}: no .subckt {top}")
    kept, added = split_block(block[top], str(cdl))
    synthesis = Counter({cell: count for cell, count in synthesis.items() if count})
    if cell := first_difference(synthesis, kept):
        raise BlockError(f"{cell}: {synthesis[cell]} in the synthesis, {kept[cell]} in {cdl} "
                         f"less its clock buffers, hold cells and fill")

    expected = Counter()
    for cell, count in synthesis.items():
        found = devices(library.cell(cell, "a cell of the synthesis"), {}, library, cell)
        for model, each in found.items():
            expected[model] += count * each
    for use in added:
        master = library.cell(use.master, f"the master of {instance_name(use)} in {cdl}")
        for model, each in devices(master, {}, library, use.master).items():
            expected[model] += use.count * each

    circuits = read_file(netlist)
    if top not in circuits:
        raise BlockError(f"{netlist}: no .subckt {top}")
    layout = devices(circuits[top], circuits, library, str(netlist))
    if model := first_difference(layout, expected):
        raise BlockError(f"{model}: {layout[model]} in the layout ({netlist}), {expected[model]} "
                         f"from the synthesis with the clock buffers, hold cells and fill of "
                         f"{cdl}; {sum(layout.values())} devices against {sum(expected.values())}")
    return Devices(layout=layout, synthesis=expected)


def netlist_path(option):
    """The layout's netlist: $SIGNOFF_NETLIST under signoff, else --netlist."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if option and given and Path(option).resolve() != Path(given).resolve():
        raise BlockError(f"--netlist {option} differs from $SIGNOFF_NETLIST ({given})")
    if not (option or given):
        raise BlockError("no layout netlist: $SIGNOFF_NETLIST is not set, so pass --netlist "
                         "(and --cdl, the block's CDL)")
    return Path(option or given)
