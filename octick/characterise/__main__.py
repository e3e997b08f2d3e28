import argparse
import json
import os
import sys
from multiprocessing import Pool
from pathlib import Path

from . import CharError
from . import plan as plans
from .cells import (CELLS, CLOCK_SLEWS, LOADS, PULSE_LOADS, PULSE_SLEWS, ROOT, SHRINKERS, SLEWS,
                    WIDTH_CLOCK_SLEWS, WIDTH_SLEWS, corners)
from .results import Results
from .session import parse, run, write

CAPACITANCE_SLEW = 0.0966   # ns, the edge over which pin capacitance is taken
PERIOD_SLEW = CLOCK_SLEWS[0]


def blocks_of(cell, corner):
    blocks = {"delay": plans.clock_to_q(cell, corner, CLOCK_SLEWS)}
    if cell.reset:
        blocks["clear"] = plans.clear_to_q(cell, corner, SLEWS)
    if cell.data:
        blocks["setup"] = plans.setup_hold(cell, corner, "setup")
        blocks["hold"] = plans.setup_hold(cell, corner, "hold")
    if cell.reset:
        blocks["recovery"] = plans.recovery_removal(cell, corner, "recovery")
        blocks["removal"] = plans.recovery_removal(cell, corner, "removal")
    blocks["width_clk"] = plans.pulse_width(cell, corner, cell.clock, WIDTH_CLOCK_SLEWS)
    if cell.reset:
        blocks["width_reset"] = plans.pulse_width(cell, corner, cell.reset, WIDTH_SLEWS)
    blocks["period"] = plans.min_period(cell, corner, PERIOD_SLEW)
    for pin in cell.inputs:
        blocks[f"pin_{pin}"] = plans.pin_runs(cell, corner, pin)
    blocks["leakage"] = plans.leakage(cell, corner)
    return blocks


def simulate(cell, corner, blocks, netlist, folder):
    session, decks = write(cell, corner, list(blocks.values()), netlist, folder)
    text = run(session)
    values = parse(text, list(blocks.values()), source=os.path.relpath(folder / "session.log", ROOT))
    return Results(cell, corner, values, decks), session, decks


def characterise(name, corner, netlists, out):
    if name in SHRINKERS:
        return characterise_shrinker(name, corner, netlists, out)
    cell = CELLS[name]
    netlist = netlists / f"{name}.spice"
    folder = out / corner.name / name
    blocks = blocks_of(cell, corner)
    results, session, decks = simulate(cell, corner, blocks, netlist, folder)

    data = {
        "cell": name,
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
        "netlist": os.path.relpath(netlist, ROOT),
        "inputs": list(cell.inputs),
        "clock": cell.clock,
        "outputs": {cell.output: "IQ"},
        "ff": cell.ff,
        "max_transition": {pin: max(cell.slews(pin)) for pin in cell.inputs},
        "max_capacitance": {cell.output: max(LOADS)},
        "capacitance": {},
        "tables": [results.clock_to_q(blocks["delay"], CLOCK_SLEWS)],
        "constraints": [],
        "pulse_width": [results.pulse_width(blocks["width_clk"], cell.clock, WIDTH_CLOCK_SLEWS)],
        "min_period": {cell.clock: results.min_period(blocks["period"])},
        "leakage": results.leakage(blocks["leakage"]),
        "pin_energy": [],
    }
    if cell.reset:
        data["tables"].append(results.clear_to_q(blocks["clear"]))
        data["pulse_width"].append(results.pulse_width(blocks["width_reset"], cell.reset, WIDTH_SLEWS))
    if cell.data:
        both = {1: "rise_constraint", 0: "fall_constraint"}
        data["constraints"] += [results.constraint(blocks["setup"], cell.data, "setup_rising", both),
                                results.constraint(blocks["hold"], cell.data, "hold_rising", both)]
    if cell.reset:
        rise = {1: "rise_constraint"}
        data["constraints"] += [results.constraint(blocks["recovery"], cell.reset, "recovery_rising", rise),
                                results.constraint(blocks["removal"], cell.reset, "removal_rising", rise)]
    for pin in cell.inputs:
        capacitance, energies = results.pin(blocks[f"pin_{pin}"], pin, cell.slews(pin), CAPACITANCE_SLEW)
        data["capacitance"][pin] = capacitance
        data["pin_energy"] += energies
    return save(data, decks, session, out / corner.name / f"{name}.json")


def characterise_shrinker(name, corner, netlists, out):
    """Results of kind "pulse": no clock or ff, an output with no function, and two arcs
    from the input rising."""
    cell = SHRINKERS[name]
    (pin,) = cell.inputs
    netlist = netlists / f"{name}.spice"
    blocks = {"pulse": plans.pulse_arcs(cell, corner, PULSE_SLEWS, PULSE_LOADS),
              f"pin_{pin}": plans.pulse_pin(cell, corner, CAPACITANCE_SLEW),
              "leakage": plans.pulse_leakage(cell, corner)}
    results, session, decks = simulate(cell, corner, blocks, netlist, out / corner.name / name)

    data = {
        "cell": name,
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
        "netlist": os.path.relpath(netlist, ROOT),
        "kind": "pulse",
        "inputs": [pin],
        "clock": None,
        "outputs": {cell.output: None},
        "ff": None,
        "max_transition": {pin: max(PULSE_SLEWS)},
        "max_capacitance": {cell.output: max(PULSE_LOADS)},
        "capacitance": {pin: results.capacitance(blocks[f"pin_{pin}"])},
        "tables": results.pulse(blocks["pulse"]),
        "constraints": [],
        "pulse_width": [],
        "min_period": {},
        "leakage": results.leakage(blocks["leakage"]),
        "pin_energy": [],
    }
    return save(data, decks, session, out / corner.name / f"{name}.json")


def save(data, decks, session, path):
    data["decks"] = {block: os.path.relpath(deck, ROOT) for block, deck in decks.items()}
    data["session"] = os.path.relpath(session, ROOT)
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


def _job(args):
    name, corner, netlists, out = args
    try:
        return name, corner.name, str(characterise(name, corner, netlists, out)), None
    except CharError as e:
        return name, corner.name, None, str(e)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m octick.characterise")
    parser.add_argument("cells", nargs="*", help="default: every characterised cell")
    parser.add_argument("--corner", action="append", help="default: every corner of signoff/central.limits.toml")
    parser.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--netlists", type=Path, default=ROOT / "build" / "extracted")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "char")
    args = parser.parse_args(argv)

    unknown = [name for name in args.cells if name not in CELLS and name not in SHRINKERS]
    if unknown:
        print(f"octick.characterise: no characterisation for {', '.join(unknown)}", file=sys.stderr)
        return 2
    try:
        chosen = corners()
    except CharError as e:
        print(f"octick.characterise: {e}", file=sys.stderr)
        return 1
    if args.corner:
        missing = set(args.corner) - {c.name for c in chosen}
        if missing:
            print(f"octick.characterise: no corner {', '.join(sorted(missing))}", file=sys.stderr)
            return 2
        chosen = [c for c in chosen if c.name in args.corner]

    names = args.cells or [*CELLS, *SHRINKERS]
    jobs = [(name, corner, args.netlists, args.out) for corner in chosen for name in names]
    failures = 0
    with Pool(max(1, min(args.jobs, len(jobs)))) as pool:
        for name, corner, path, error in pool.imap_unordered(_job, jobs):
            if error:
                failures += 1
                print(f"octick.characterise: {name} at {corner}: {error}", file=sys.stderr)
            else:
                print(f"octick.characterise: {name} at {corner}: wrote {os.path.relpath(path, ROOT)}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
