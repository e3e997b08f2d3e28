import math
import os
import re
import sys
from pathlib import Path

# Case: (stored value, words for the printed line)
FLIP_FLOP = {
    "lo0": (0, "CLK parked low holding 0"),
    "lo1": (1, "CLK parked low holding 1"),
    "hi0": (0, "CLK parked high holding 0"),
    "hi1": (1, "CLK parked high holding 1"),
    "hi0d": (0, "CLK parked high holding 0, D raised"),
    "hi1d": (1, "CLK parked high holding 1, D dropped"),
}
CASES = {
    "dff": FLIP_FLOP,
    "dffr": FLIP_FLOP,
    "div2": {name: FLIP_FLOP[name] for name in ("lo0", "lo1", "hi0", "hi1")},
}
CRITERIA = {"node": "its holding node crossed VDD/2", "q": "Q left its rail by 10 % of VDD"}
RAIL = 0.1  # of VDD, for Q at the park and for its loss

NAMES = r"vdd_volts|park_ns|start_\w+|hold_\w+"
VALUE = re.compile(rf"^\s*({NAMES})\s*=\s*(\S+)", re.I)
FAILED = re.compile(rf"^\s*Error: measure\s+({NAMES})\s", re.I)


class LogError(Exception):
    pass


def read_log(text):
    """{name: value} of the bench's measures, None for each measure that found no crossing."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if match := FAILED.match(line):
            name, value = match[1].lower(), None
        elif match := VALUE.match(line):
            name = match[1].lower()
            try:
                value = float(match[2])
            except ValueError:
                raise LogError(f"line {number}: {name} = {match[2]!r} is not a number") from None
            if not math.isfinite(value):
                raise LogError(f"line {number}: {name} = {match[2]} is not finite")
        else:
            continue
        if name in found:
            raise LogError(f"line {number}: {name} is printed twice")
        found[name] = value
    if not found:
        raise LogError("it holds none of the bench's measures")
    return found


def number(found, name):
    if name not in found:
        raise LogError(f"it has no {name}")
    if found[name] is None:
        raise LogError(f"the measure {name} failed")
    return found[name]


def retention(found, cases):
    """The park in seconds, and (seconds, criterion) for each case. A case whose measures
    all failed held through the park, and its criterion is None."""
    vdd, park = number(found, "vdd_volts"), number(found, "park_ns") * 1e-9
    if vdd <= 0 or park <= 0:
        raise LogError(f"vdd_volts = {vdd:g} and park_ns = {park * 1e9:g} must be positive")
    held = {}
    for case, (stored, words) in cases.items():
        start = number(found, f"start_{case}")
        if abs(start - stored * vdd) > RAIL * vdd:
            raise LogError(f"{case} ({words}) has Q at {start:.4g} V two nanoseconds into "
                           f"the park, not within 10 % of VDD of its stored {stored}")
        times = {}
        for criterion in CRITERIA:
            name = f"hold_{case}_{criterion}"
            if name not in found:
                raise LogError(f"it has no {name}, measured or failed")
            if found[name] is not None:
                if not 0 < found[name] <= park * (1 + 1e-9):
                    raise LogError(f"{name} = {found[name]:g} s lies outside the park of {park:g} s")
                times[criterion] = found[name]
        if times:
            criterion = min(times, key=times.get)
            held[case] = (times[criterion], criterion)
        else:
            held[case] = (park, None)
    return park, held


def report(found, cases):
    """The printed lines: two figures, the case that set them, and a note on cases that
    never crossed."""
    park, held = retention(found, cases)
    case = min(held, key=lambda name: held[name][0])
    seconds, criterion = held[case]
    t_hold_ns = seconds * 1e9
    lines = [f"t_hold_ns = {t_hold_ns:.6g}", f"mhz = {1e3 / (2 * t_hold_ns):.6g}"]
    how = CRITERIA[criterion] if criterion else "nothing crossed within the park"
    lines.append(f"set by {case}, {cases[case][1]}: {how}")
    if never := [name for name in cases if held[name][1] is None]:
        lines.append(f"note: {', '.join(never)} did not cross within the park of {park * 1e9:.6g} ns, "
                     "so each counts as the park length, and 1/(2 park) bounds its fmin from above")
    return lines


def main(argv):
    if len(argv) != 2 or argv[1] not in CASES:
        print(f"usage: fmin.py {' | '.join(CASES)}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("fmin.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    log = Path(folder) / "run.log"
    try:
        if not log.is_file():
            raise LogError("the file is missing")
        lines = report(read_log(log.read_text(errors="replace")), CASES[argv[1]])
    except LogError as error:
        print(f"fmin.py: {log}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
