import re
from dataclasses import dataclass, field
from pathlib import Path

from . import BlockError

# Clock-tree synthesis names its buffers clkbuf_* and the dummy loads that balance a leaf
# clkload*; it uses the platform's buffers only.
CLOCK_NAME = re.compile(r"^(clkbuf_|clkload)\w*$")
CLOCK_MASTER = re.compile(r"^sg13g2_buf_\d+$")
BUFFER_IN, BUFFER_OUT = "A", "X"
FILL_MASTER = re.compile(r"^sg13g2_(fill|decap)_\d+$")

# repair_timing -hold names its cells hold1, hold2 and so on, and may use only the kit's
# delay cells and buffers. It moves the short loads of a data net onto the cell's output
# and leaves the driver, so a pin that moved must be an input. The kit and our cells name
# their outputs as below (tests/test_block_netlist.py holds this to the Liberty).
HOLD_NAME = re.compile(r"^hold\d+$")
HOLD_MASTER = re.compile(r"^sg13g2_(dlygate\w+|buf_\d+)$")
OUTPUT_PINS = {"GCLK", "L_HI", "L_LO", "Q", "Q_N", "X", "Y", "Z"}

MODULE = re.compile(r"\bmodule\s+(\w+)\s*\((.*?)\);(.*?)\bendmodule\b", re.S)
DECLARATION = re.compile(r"^(input|output|inout|wire)\s+(?:\[\d+:\d+\]\s*)?[\w\s,\\\[\]]+$")
INSTANCE = re.compile(r"^(\w+)\s+(\\?\S+)\s*\((.*)\)$", re.S)
PIN = re.compile(r"^\.(\w+)\s*\(\s*([^()]*?)\s*\)$")


@dataclass
class Netlist:
    name: str
    ports: list
    instances: dict = field(default_factory=dict)   # name: (master, {pin: net})


def read(path, top="oc_syncgen"):
    """The instances of a flat structural netlist as OpenROAD's write_verilog writes it.
    A statement that is neither a declaration nor an instance fails."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: missing")
    text = re.sub(r"/\*.*?\*/", " ", path.read_text(errors="replace"), flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    modules = {m[1]: m for m in MODULE.finditer(text)}
    if top not in modules:
        raise BlockError(f"{path}: no module {top}")
    m = modules[top]
    netlist = Netlist(name=str(path), ports=[p.strip() for p in m[2].split(",") if p.strip()])
    for statement in (s.strip() for s in m[3].split(";")):
        if not statement or DECLARATION.match(statement):
            continue
        inst = INSTANCE.match(statement)
        if not inst:
            raise BlockError(f"{path}: cannot read the statement '{statement[:80]}'")
        master, name, body = inst[1], inst[2], inst[3]
        pins = {}
        for item in (p.strip() for p in body.split(",")):
            pin = PIN.match(item)
            if not pin:
                raise BlockError(f"{path}: instance {name}: cannot read the connection '{item}'")
            if pin[1] in pins:
                raise BlockError(f"{path}: instance {name}: pin {pin[1]} is connected twice")
            pins[pin[1]] = pin[2]
        if name in netlist.instances:
            raise BlockError(f"{path}: instance {name} is declared twice")
        netlist.instances[name] = (master, pins)
    if not netlist.instances:
        raise BlockError(f"{path}: module {top} holds no instance")
    return netlist


def clock_tree(final, clock):
    """The nets that the clock buffers of the final netlist drive from the clock port, and
    the buffers that reach none of them or are fed from elsewhere."""
    buffers = {n: pins for n, (master, pins) in final.instances.items()
               if CLOCK_NAME.match(n)}
    nets, strays = {clock}, []
    grown = True
    while grown:
        grown = False
        for name, pins in buffers.items():
            out = pins.get(BUFFER_OUT)
            if pins.get(BUFFER_IN) in nets and out and out not in nets:
                nets.add(out)
                grown = True
    for name, pins in sorted(buffers.items()):
        if pins.get(BUFFER_IN) not in nets:
            strays.append(name)
    return nets, strays


def nets_of(netlist):
    return set(netlist.ports) | {net for _, pins in netlist.instances.values()
                                 for net in pins.values()}


def hold_chains(synthesised, final, tree):
    """The nets that the hold cells of the final netlist drive, each with the synthesised
    data net that it delays, and the hold cells that are not such a chain."""
    cells = {name: pins for name, (master, pins) in final.instances.items()
             if name not in synthesised.instances and HOLD_NAME.match(name)}
    known = nets_of(synthesised)
    faults, driven = [], {}
    for name, pins in sorted(cells.items()):
        master = final.instances[name][0]
        if not HOLD_MASTER.match(master):
            faults.append(f"hold cell {name} is a {master}, not a kit delay cell or buffer")
        elif set(pins) != {BUFFER_IN, BUFFER_OUT}:
            faults.append(f"hold cell {name}: pins {sorted(pins)} against "
                          f"{sorted([BUFFER_IN, BUFFER_OUT])}")
        elif pins[BUFFER_OUT] in known | tree:
            faults.append(f"hold cell {name} drives {pins[BUFFER_OUT]}, a net of the "
                          "synthesised netlist or the clock tree")
        elif pins[BUFFER_OUT] in driven:
            faults.append(f"hold cells {driven[pins[BUFFER_OUT]]} and {name} both drive "
                          f"{pins[BUFFER_OUT]}")
        else:
            driven[pins[BUFFER_OUT]] = name

    roots = {}
    for net, name in sorted(driven.items()):
        chain, source = [name], cells[name][BUFFER_IN]
        while source in driven and driven[source] not in chain:
            chain.append(driven[source])
            source = cells[driven[source]][BUFFER_IN]
        if source in driven:
            loop = f"hold cells {', '.join(sorted(chain))} form a loop"
            if loop not in faults:
                faults.append(loop)
        elif source in tree:
            faults.append(f"hold cell {chain[-1]} is on the clock net {source}, not a data net")
        elif source not in known:
            faults.append(f"hold cell {chain[-1]} is fed from {source}, which the synthesised "
                          "netlist does not hold")
        else:
            roots[net] = source

    loaded = {net for name, (_, pins) in final.instances.items() for pin, net in pins.items()
              if name not in cells or pin != BUFFER_OUT}
    faults += [f"hold cell {name} drives {net}, which nothing loads"
               for net, name in sorted(driven.items()) if net not in loaded]
    return roots, faults


def compare(synthesised, final, clock="clk"):
    """Differences between the final netlist and the synthesised one, where the final one
    may add only clock buffers and hold cells, move clock pins onto the nets the clock
    tree drives, and move data loads onto the nets that hold cells drive from theirs."""
    faults = []
    if synthesised.ports != final.ports:
        faults.append(f"ports differ: {synthesised.ports} against {final.ports}")
    tree, strays = clock_tree(final, clock)
    faults += [f"clock buffer {name} is not fed from {clock} through the clock tree"
               for name in strays]
    held, hold_faults = hold_chains(synthesised, final, tree)
    faults += hold_faults

    for name, (master, pins) in sorted(final.instances.items()):
        if name in synthesised.instances or HOLD_NAME.match(name):
            continue
        if not CLOCK_NAME.match(name):
            faults.append(f"{name} ({master}) is not in the synthesised netlist")
        elif not CLOCK_MASTER.match(master):
            faults.append(f"clock buffer {name} is a {master}, not one of the platform's buffers")

    for name, (master, pins) in sorted(synthesised.instances.items()):
        if name not in final.instances:
            faults.append(f"{name} ({master}) is missing from the final netlist")
            continue
        final_master, final_pins = final.instances[name]
        if final_master != master:
            faults.append(f"{name} is a {final_master}, synthesised as a {master}")
        if set(final_pins) != set(pins):
            faults.append(f"{name}: pins {sorted(final_pins)} against {sorted(pins)}")
            continue
        for pin, net in sorted(pins.items()):
            now = final_pins[pin]
            if net == clock:
                if now not in tree:
                    faults.append(f"{name}/{pin} is on {now}, which the clock tree does not drive")
            elif now == net:
                continue
            elif now not in held:
                faults.append(f"{name}/{pin} is on {now}, synthesised on {net}")
            elif held[now] != net:
                faults.append(f"{name}/{pin} is on {now}, which delays {held[now]}, "
                              f"synthesised on {net}")
            elif pin in OUTPUT_PINS:
                faults.append(f"{name}/{pin} drives {now}, a hold cell's net, where only loads "
                              "may move")
    return faults


def compare_cdl(final, cdl):
    """Differences between the block's CDL and the final netlist, which lacks only fill."""
    faults = []
    for name, (master, _) in sorted(final.instances.items()):
        if cdl.get(name) != master:
            faults.append(f"{name} ({master}) is {cdl.get(name) or 'missing'} in the CDL")
    for name, master in sorted(cdl.items()):
        if name not in final.instances and not FILL_MASTER.match(master):
            faults.append(f"{name} ({master}) is in the CDL only and is no fill")
    return faults
