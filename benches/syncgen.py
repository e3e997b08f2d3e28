import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

SIGNALS = ("vdd", "clk", "rst_n", "c0", "c1", "s0", "s1", "s2", "s3", "s0n", "s1n", "s2n", "s3n",
           "i_vdd")
COLUMNS = ("v(vdd)", "v(clk)", "v(rst_n)", "v(xdut.c0)", "v(xdut.c1)", "v(s0)", "v(s1)", "v(s2)",
           "v(s3)", "v(s0n)", "v(s1n)", "v(s2n)", "v(s3n)", "i(vdd)")
PER_NS = 2.5                # reference period
PULSE = 0.1                 # of VDD: any excursion above it is a pulse
FIRST_WITHIN = 4            # reference edges after the release by which s pulses must start
SETTLE = 4                  # judged cycles before the energy window opens
STATE_AT_NS = 0.2           # state sampled this long before each rising clk edge

class BenchError(Exception):
    pass


@dataclass
class Waves:
    time: list
    v: dict = field(default_factory=dict)


# READING

def read_waves(text):
    """The columns that wrdata writes with one time scale and a header of vector names."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise BenchError("syncgen.dat is empty")
    header = [name.lower() for name in lines[0]]
    if header[1:] != list(COLUMNS):
        raise BenchError(f"syncgen.dat has the columns {' '.join(lines[0])}, not time "
                         f"{' '.join(COLUMNS)}")
    waves = Waves(time=[])
    columns = [[] for _ in COLUMNS]
    last = -math.inf
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(header):
            raise BenchError(f"syncgen.dat line {number} has {len(words)} values, not {len(header)}")
        try:
            values = [float(w) for w in words]
        except ValueError:
            raise BenchError(f"syncgen.dat line {number} is not all numbers") from None
        if not all(math.isfinite(v) for v in values) or values[0] < last:
            raise BenchError(f"syncgen.dat line {number}: a value is not finite or time runs back")
        last = values[0]
        waves.time.append(values[0] * 1e9)
        for column, value in zip(columns, values[1:]):
            column.append(value)
    if len(waves.time) < 2:
        raise BenchError("syncgen.dat holds fewer than two time points")
    waves.v = dict(zip(SIGNALS, columns))
    return waves


def supply(waves):
    """VDD, which the deck's source holds constant."""
    vdd = waves.v["vdd"]
    if min(vdd) <= 0 or max(vdd) - min(vdd) > 1e-6 * max(vdd):
        raise BenchError(f"v(vdd) runs from {min(vdd):g} to {max(vdd):g} V, not one positive level")
    return vdd[0]


# EDGES

def crossings(time, values, level, rising):
    """Times (ns) at which the wave crosses level in one sense, interpolated."""
    found = []
    for k in range(1, len(time)):
        a, b = values[k - 1], values[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            found.append(time[k - 1] + (level - a) * (time[k] - time[k - 1]) / (b - a))
    return found


def value_at(time, values, t):
    if not time[0] <= t <= time[-1]:
        raise BenchError(f"no waveform at {t:.3f} ns")
    lo, hi = 0, len(time) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        lo, hi = (mid, hi) if time[mid] <= t else (lo, mid)
    if time[hi] == time[lo]:
        return values[hi]
    return values[lo] + (values[hi] - values[lo]) * (t - time[lo]) / (time[hi] - time[lo])


@dataclass
class Pulse:
    start: float        # 10 % of VDD, rising
    rise: float | None  # VDD/2, rising
    fall: float | None  # VDD/2, falling

    @property
    def whole(self):
        return self.rise is not None and self.fall is not None


def pulses(time, values, vdd):
    """Every excursion above 10 % of VDD, with its VDD/2 edges where it has exactly one of
    each. A wave that starts or ends above 10 % of VDD is left out at that end."""
    low, half = PULSE * vdd, vdd / 2
    starts = crossings(time, values, low, True)
    ends = crossings(time, values, low, False)
    ups = crossings(time, values, half, True)
    downs = crossings(time, values, half, False)
    found = []
    for start in starts:
        end = next((t for t in ends if t > start), None)
        if end is None:
            end = math.inf
        up = [t for t in ups if start <= t <= end]
        down = [t for t in downs if start <= t <= end]
        whole = len(up) == 1 and len(down) == 1 and end != math.inf
        found.append(Pulse(start, up[0] if whole else None, down[0] if whole else None))
    return found


# JUDGEMENT

def next_state(c1, c0):
    """Table 4.2: (c1, c0) steps 00, 01, 10, 11."""
    return (c1 ^ c0, 1 - c0)


@dataclass
class Verdict:
    errors: list
    cycles: int
    widths: list
    spacings: list
    skews: list
    energy_fj: float | None
    release_ps: float   # after the last rising clk edge at the block's pin


def judge(waves, vdd):
    t, v = waves.time, waves.v
    half = vdd / 2
    edges = crossings(t, v["clk"], half, True)
    release = crossings(t, v["rst_n"], half, True)
    if len(release) != 1:
        raise BenchError(f"rst_n rises {len(release)} times at the block, not once")
    release = release[0]
    before = [e for e in edges if e <= release]
    if not before:
        raise BenchError(f"rst_n rises at {release:.3f} ns, before the first clk edge")
    release_ps = (release - before[-1]) * 1e3
    # each cycle runs from one rising clk edge to the next
    cycles = [(a, b) for a, b in zip(edges, edges[1:])]
    if not cycles:
        raise BenchError("clk has fewer than two rising edges")
    for a, b in cycles:
        if abs(b - a - PER_NS) > 0.05:
            raise BenchError(f"clk period {b - a:.3f} ns at {a:.3f} ns is not {PER_NS} ns")

    found = {i: pulses(t, v[f"s{i}"], vdd) for i in range(4)}
    errors = []

    def state(cycle):
        at = cycle[1] - STATE_AT_NS
        bits = []
        for name in ("c1", "c0"):
            level = value_at(t, v[name], at)
            if PULSE * vdd < level < (1 - PULSE) * vdd:
                errors.append(f"{name} is {level:.3f} V at {at:.3f} ns, off its rails")
            bits.append(int(level > half))
        return tuple(bits)

    def in_cycle(pulse, cycle):
        return cycle[0] <= pulse.start < cycle[1]

    # Before the first pulse, every s_i stays low. The first must come within FIRST_WITHIN
    # edges of the release, and from its cycle on each cycle holds exactly its state's.
    after = [k for k, c in enumerate(cycles) if c[0] > release]
    if not after:
        raise BenchError("no whole reference cycle follows the release")
    every = sorted((p.start, i) for i, ps in found.items() for p in ps)
    first = next(((s, i) for s, i in every if s > release), None)
    for s, i in every:
        if s <= release:
            errors.append(f"s{i} pulses at {s:.3f} ns, while rst_n is low")
    if first is None:
        raise BenchError("no s_i pulses after the release")
    start = next((k for k in after if in_cycle(Pulse(first[0], None, None), cycles[k])), None)
    if start is None or start - after[0] >= FIRST_WITHIN:
        errors.append(f"the first pulse, s{first[1]} at {first[0]:.3f} ns, comes later than "
                      f"{FIRST_WITHIN} rising edges after the release")
        return Verdict(errors, 0, [], [], [], None, release_ps)

    judged = cycles[start:]
    states = [state(c) for c in judged]
    widths, spacings, skews = [], [], []
    last_rise = None
    for k, (cycle, now) in enumerate(zip(judged, states)):
        if k and now != next_state(*states[k - 1]):
            errors.append(f"cycle at {cycle[0]:.3f} ns: (c1, c0) = {now}, Table 4.2 gives "
                          f"{next_state(*states[k - 1])} after {states[k - 1]}")
        expected = 2 * now[0] + now[1]
        for i in range(4):
            here = [p for p in found[i] if in_cycle(p, cycle)]
            if i != expected and here:
                errors.append(f"cycle at {cycle[0]:.3f} ns: s{i} pulses in state {now}")
            if i == expected and len(here) != 1:
                errors.append(f"cycle at {cycle[0]:.3f} ns: s{i} pulses {len(here)} times in "
                              f"state {now}")
            for p in here:
                if not p.whole:
                    errors.append(f"s{i} at {p.start:.3f} ns is no whole pulse")
                    continue
                widths.append(p.fall - p.rise)
                skews += skew(t, v[f"s{i}n"], p, half)
                if i == expected and last_rise is not None and k:
                    spacings.append(p.rise - last_rise)
        mine = [p for p in found[expected] if in_cycle(p, cycle) and p.whole]
        last_rise = mine[0].rise if len(mine) == 1 else None

    return Verdict(errors, len(judged), widths, spacings, skews,
                   energy(t, v["i_vdd"], vdd, judged[SETTLE:]), release_ps)


def skew(t, inverted, pulse, half):
    """Times between each VDD/2 edge of a pulse and the nearest opposite edge of its copy."""
    out = []
    for edge, rising in ((pulse.rise, False), (pulse.fall, True)):
        near = [c for c in crossings(t, inverted, half, rising) if abs(c - edge) < PER_NS / 2]
        if not near:
            raise BenchError(f"the inverted copy has no edge within {PER_NS / 2} ns of {edge:.3f} ns")
        out.append(min(abs(c - edge) for c in near))
    return out


def energy(t, current, vdd, cycles):
    """Energy from the block's supply per 10 ns synchronisation period, over the whole
    periods that the settled cycles hold."""
    periods = len(cycles) // 4
    if periods < 1:
        return None
    start, end = cycles[0][0], cycles[4 * periods - 1][1]
    charge = 0.0
    for k in range(1, len(t)):
        a, b = max(t[k - 1], start), min(t[k], end)
        if b <= a:
            continue
        ia = value_at(t, current, a)
        ib = value_at(t, current, b)
        charge += (ia + ib) / 2 * (b - a) * 1e-9
    # the source's current runs into its positive node while it delivers power
    return -charge * vdd / periods * 1e15


def report(verdict):
    lines = [f"sequence_errors = {len(verdict.errors)}", f"cycles = {verdict.cycles}",
             f"release_ps = {verdict.release_ps:.6g}"]
    if verdict.widths:
        lines += [f"tpw_min_ns = {min(verdict.widths):.6g}", f"tpw_max_ns = {max(verdict.widths):.6g}"]
    if verdict.spacings:
        lines += [f"spacing_min_ns = {min(verdict.spacings):.6g}",
                  f"spacing_max_ns = {max(verdict.spacings):.6g}"]
    if verdict.skews:
        lines.append(f"complement_skew_ns = {max(verdict.skews):.6g}")
    if verdict.energy_fj is not None:
        lines.append(f"energy_fj = {verdict.energy_fj:.6g}")
    # signoff takes a line that starts with "error" as a failed run, so each sequence error
    # is printed as a note and counted in sequence_errors
    lines += [f"note: {e}" for e in verdict.errors[:20]]
    return lines


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("syncgen.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = Path(folder)
    try:
        data = folder / "syncgen.dat"
        if not data.is_file():
            raise BenchError(f"{data} is missing")
        waves = read_waves(data.read_text(errors="replace"))
        lines = report(judge(waves, supply(waves)))
    except BenchError as error:
        print(f"syncgen.py: {folder}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
