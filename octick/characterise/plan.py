import math
from dataclasses import dataclass, field

from . import CharError
from .cells import CONSTRAINED_SLEWS, CONSTRAINT_CLOCK_SLEWS, LOADS

NS = 1e-9
PS = 1e-12
PF = 1e-12

SHARP = 0.0186 * NS / 0.6       # ramp of an input that is not being measured
CONSTRAINT_LOAD = 0.001 * PF
PUSHOUT = 1.1                   # a stored value counts once clk-to-Q is within 10 % of nominal

# A search stops once its bracket is narrower than 4 % of the boundary or 1.9 ps, which
# keeps it inside the arcs check's 5 % or 2 ps of the boundary.
RESOLUTION = 1.9 * PS
RESOLUTION_SHARE = 0.04
# A latch left near its balance point by an edge close to a boundary can flip back more
# than 1 ns later (a hold of oc_tspc_dff_1 at typ moved by 9 ps between 0.5 and 2.5 ns), so
# Q is watched this long after the last input edge.
WATCH = 2.5 * NS
TMAX = 10 * PS
SEARCH_TMAX = 20 * PS
LEAKAGE_TMAX = 50 * PS
LEAKAGE_START = 20 * NS
LEAKAGE_STOP = 40 * NS
PERIOD_EDGES = 8


def ramp(slew_ns):
    """A straight ramp whose 20 % to 80 % time is the transition."""
    return slew_ns * NS / 0.6


def settle(load):
    """Time for Q to settle after an edge at this load."""
    return 0.3 * NS + 25e3 * load


def delay_tmax(load):
    """Step limit of a delay run: Q's edges slow down with its load, so the step may grow."""
    return min(50 * PS, TMAX * (1 + load / (0.039 * PF)))


def fmt(value):
    return f"{value:.9g}"


# STIMULUS

class Wave:
    def __init__(self, pin, start, slope=SHARP):
        self.pin = pin
        self.node = pin.lower()
        self.start = start
        self.ramp = slope
        self.edges = []

    def edge(self, t, level, mult=0.0):
        self.edges.append((t, level, mult))
        return self


@dataclass
class Run:
    id: str
    params: list
    tstop: float
    measures: list
    outputs: list
    tmax: float = TMAX
    meta: dict = field(default_factory=dict)


@dataclass
class Search:
    """Finds the boundary of `shift` between lo (fails) and hi (works).

    Every run of the search is its stimulus moved earlier by `lead`, so that its first
    input edge starts where it does at the bracket's earliest end. The session computes
    lead from `starts`, the start of each input edge as (time, multiplier of shift), and
    ends the run at tstop + stop_shift * shift - lead."""
    id: str
    params: list
    tstop: float
    lo: float
    hi: float
    criterion: list
    ok: str
    nominal: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    tmax: float = TMAX
    meta: dict = field(default_factory=dict)
    times: list = field(default_factory=list)     # (variable, time at lead 0) for the criterion
    starts: list = field(default_factory=list)
    stop_shift: float = 0.0

    @property
    def steps(self):
        return max(1, math.ceil(math.log2((self.hi - self.lo) / RESOLUTION)))

    @property
    def earliest(self):
        return min(self.first(self.lo), self.first(self.hi))

    def first(self, shift):
        return min(t + m * shift for t, m in self.starts)


@dataclass
class Block:
    name: str
    waves: list
    runs: list = field(default_factory=list)
    searches: list = field(default_factory=list)
    edges: int = 1


class Planner:
    """Turns stimuli into the parameters of one block's circuit."""

    def __init__(self, cell, corner, block):
        self.cell = cell
        self.corner = corner
        self.vdd = corner.vdd
        self.half = corner.vdd / 2
        self.block = Block(block, [pin.lower() for pin in cell.inputs])

    def waves(self, **start):
        missing = set(self.cell.inputs) - set(start)
        if missing:
            raise CharError(f"{self.block.name}: no start level for {sorted(missing)}")
        return {pin: Wave(pin, level) for pin, level in start.items()}

    def _params(self, waves, tstop, shifts, q0, load):
        for wave in waves.values():
            for shift in shifts:
                for t, _, mult in wave.edges:
                    if t + mult * shift - wave.ramp / 2 <= 0:
                        raise CharError(f"{self.block.name}: a {wave.pin} edge starts before 0 at shift {shift:.3g} s")
        params = [("shift", fmt(0.0)), ("lead", fmt(0.0)), ("cload", fmt(load)), ("qb0", "0" if q0 else "1")]
        for wave in waves.values():
            params += [(f"{wave.node}_r", fmt(wave.ramp)), (f"{wave.node}_v0", str(wave.start))]
            level = wave.start
            edges = list(wave.edges)
            pad = max([tstop] + [t + abs(m) * max(map(abs, shifts)) for t, _, m in edges]) + NS
            while len(edges) < 64 and len(edges) < self.block.edges:
                edges.append((pad, edges[-1][1] if edges else level, 0.0))
                pad += NS
            for k, (t, level, mult) in enumerate(edges, 1):
                params += [(f"{wave.node}_t{k}", fmt(t)), (f"{wave.node}_m{k}", fmt(mult)),
                           (f"{wave.node}_v{k}", str(level))]
        return params

    def run(self, name, waves, tstop, measures, outputs, q0, load=CONSTRAINT_LOAD, tmax=TMAX, **meta):
        run_id = f"{self.block.name}{len(self.block.runs)}"
        run = Run(run_id, None, tstop, [line.format(id=run_id) for line in measures],
                  [(key, f"{run_id}_{key}") for key in outputs], tmax, dict(meta, name=name))
        run.stimulus = (waves, (0.0,), q0, load)
        self.block.runs.append(run)

    def search(self, waves, tstop, lo, hi, criterion, ok, q0, nominal=(), outputs=(),
               load=CONSTRAINT_LOAD, tmax=SEARCH_TMAX, times=(), stop_shift=0.0, **meta):
        """times names each absolute time that the criterion reads, as (name, time at lead
        0, a number or a variable of the nominal run); a criterion line reads it as
        ${id}_at_NAME."""
        if not lo < hi:
            raise CharError(f"{self.block.name}: empty search bracket {lo:.3g} to {hi:.3g} s")
        search_id = f"{self.block.name}{len(self.block.searches)}s"

        def fill(line):
            return line.format(id=search_id, shift=f"${search_id}_shift")

        search = Search(search_id, None, tstop, lo, hi, [fill(line) for line in criterion], fill(ok),
                        [fill(line) for line in nominal],
                        [(key, f"{search_id}_{key}") for key in outputs], tmax=tmax, meta=meta,
                        times=[(name, fill(when) if isinstance(when, str) else fmt(when))
                               for name, when in times],
                        starts=[(t - wave.ramp / 2, m) for wave in waves.values() for t, _, m in wave.edges],
                        stop_shift=stop_shift)
        if not search.starts:
            raise CharError(f"{self.block.name}: a search with no input edge")
        search.stimulus = (waves, (lo, hi), q0, load)
        self.block.searches.append(search)

    def done(self):
        items = self.block.runs + self.block.searches
        for item in items:
            waves = item.stimulus[0]
            self.block.edges = max(self.block.edges, *(len(w.edges) for w in waves.values()))
        for item in items:
            waves, shifts, q0, load = item.stimulus
            item.params = self._params(waves, item.tstop, shifts, q0, load)
            del item.stimulus
        return self.block

    # MEASURES

    def delay(self, name, trig, trig_dir, targ, targ_dir, td):
        h = fmt(self.half)
        return (f"meas tran {{id}}_{name} trig v({trig}) val={h} td={fmt(td)} {trig_dir}=1 "
                f"targ v({targ}) val={h} td={fmt(td)} {targ_dir}=1")

    def transition(self, name, node, direction, td):
        low, high = fmt(0.2 * self.vdd), fmt(0.8 * self.vdd)
        first, second = (low, high) if direction == "rise" else (high, low)
        return (f"meas tran {{id}}_{name} trig v({node}) val={first} td={fmt(td)} {direction}=1 "
                f"targ v({node}) val={second} td={fmt(td)} {direction}=1")

    def integ(self, name, source, start, stop):
        return f"meas tran {{id}}_{name} integ i({source}) from={fmt(start)} to={fmt(stop)}"

    def average(self, name, source, start, stop):
        return f"meas tran {{id}}_{name} avg i({source}) from={fmt(start)} to={fmt(stop)}"

    def find(self, name, node, at):
        return f"meas tran {{id}}_{name} find v({node}) at={at if isinstance(at, str) else fmt(at)}"

    def extreme(self, name, kind, node, start, stop):
        return f"meas tran {{id}}_{name} {kind} v({node}) from={fmt(start)} to={fmt(stop)}"

    def near(self, vector, level):
        """1 where the vector lies within 10 % of VDD of the rail `level`."""
        if level:
            return f"({vector} gt {fmt(0.9 * self.vdd)})"
        return f"({vector} lt {fmt(0.1 * self.vdd)})"


def resting(cell, data):
    """Start levels: CLK low, RESET_B released and D at `data`."""
    start = {cell.clock: 0}
    if cell.data:
        start[cell.data] = data
    if cell.reset:
        start[cell.reset] = 1
    return start


# BLOCKS

def clock_to_q(cell, corner, slews, loads=LOADS):
    """After one clock cycle that stores 0, Q rises at the second rising clock edge and
    falls at the third."""
    plan = Planner(cell, corner, "delay")
    clock = cell.clock.lower()
    q = cell.output.lower()
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            r = ramp(slew)
            half = 0.3 * NS + 2 * r + settle(load * PF)
            t1 = 0.1 * NS + r
            t2 = t1 + 2 * half
            t3 = t2 + 2 * half
            stop = t3 + half
            waves = plan.waves(**resting(cell, 0))
            waves[cell.clock].ramp = r
            waves[cell.clock].edge(t1, 1).edge(t1 + half, 0).edge(t2, 1).edge(t2 + half, 0).edge(t3, 1)
            if cell.data:
                waves[cell.data].edge(t1 + 1.5 * half, 1).edge(t2 + 1.5 * half, 0)
            quiet = (stop - 0.1 * half, stop)
            rise_window = (t1 + 1.75 * half, t2 + half - r / 2)
            fall_window = (t2 + 1.75 * half, stop)
            plan.run(
                "clock_to_q", waves, stop,
                [plan.delay("cell_rise", clock, "rise", q, "rise", t2 - r / 2),
                 plan.transition("rise_transition", q, "rise", t2 - r / 2),
                 plan.delay("cell_fall", clock, "rise", q, "fall", t3 - r / 2),
                 plan.transition("fall_transition", q, "fall", t3 - r / 2),
                 plan.integ("rise_charge", "vdd", *rise_window),
                 plan.find("rise_start", q, rise_window[0]),
                 plan.find("rise_end", q, rise_window[1]),
                 plan.integ("fall_charge", "vdd", *fall_window),
                 plan.average("quiet_current", "vdd", *quiet)],
                ["cell_rise", "rise_transition", "cell_fall", "fall_transition",
                 "rise_charge", "rise_start", "rise_end", "fall_charge", "quiet_current"],
                # the divider's first edge takes Q from 1 to 0
                q0=1 if cell.toggles else 0, load=load * PF, tmax=delay_tmax(load * PF), i=i, j=j,
                rise_window=rise_window[1] - rise_window[0],
                fall_window=fall_window[1] - fall_window[0])
    return plan.done()


def clear_to_q(cell, corner, slews, loads=LOADS):
    """Q falls as RESET_B falls, from every clock and data level."""
    plan = Planner(cell, corner, "clear")
    reset = cell.reset.lower()
    q = cell.output.lower()
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            for clock_level in (0, 1):
                for data_level in (0, 1):
                    r = ramp(slew)
                    half = 0.3 * NS + 2 * r + settle(load * PF)
                    t0 = 0.2 * NS
                    t1 = t0 + NS + r / 2
                    stop = t1 + half
                    waves = plan.waves(**{cell.clock: 0, cell.data: 1, cell.reset: 1})
                    waves[cell.clock].edge(t0, 1)
                    if not clock_level:
                        waves[cell.clock].edge(t0 + 0.4 * NS, 0)
                    if not data_level:
                        waves[cell.data].edge(t0 + 0.6 * NS, 0)
                    waves[cell.reset].ramp = r
                    waves[cell.reset].edge(t1, 0)
                    window = (t1 - r / 2 - 0.05 * NS, stop)
                    quiet = (t1 - r / 2 - 0.15 * NS, t1 - r / 2 - 0.05 * NS)
                    plan.run(
                        "clear", waves, stop,
                        [plan.delay("cell_fall", reset, "fall", q, "fall", 0.0),
                         plan.transition("fall_transition", q, "fall", 0.0),
                         plan.integ("fall_charge", "vdd", *window),
                         plan.average("quiet_current", "vdd", *quiet)],
                        ["cell_fall", "fall_transition", "fall_charge", "quiet_current"],
                        q0=1, load=load * PF, tmax=delay_tmax(load * PF), i=i, j=j,
                        clock=clock_level, data=data_level,
                        fall_window=window[1] - window[0])
    return plan.done()


def _nominal(plan, cell, level, tc):
    """Clk-to-Q and the time Q is within 10 % of VDD of `level`, at the long end of a search,
    kept as times at lead 0."""
    direction = "rise" if level else "fall"
    settled = fmt((0.9 if level else 0.1) * plan.vdd)
    return [plan.delay("d0", cell.clock.lower(), "rise", cell.output.lower(), direction, 0.0),
            f"meas tran {{id}}_t90 when v({cell.output.lower()})={settled} {direction}=1",
            f"let {{id}}_tcv = {fmt(tc)} + {PUSHOUT} * {{id}}_d0",
            'set {id}_tc = "$&{id}_tcv"',
            f"let {{id}}_twv = {{id}}_t90 + ${{id}}_lead + {PUSHOUT - 1:.3g} * {{id}}_d0",
            'set {id}_tw = "$&{id}_twv"']


def _capture(plan, cell, level, stop):
    """Criterion: Q passes VDD/2 towards `level` by 1.1 times the nominal clk-to-Q, and from
    the nominal settling time plus the same slack to the end it stays within 10 % of VDD
    of it."""
    q = cell.output.lower()
    criterion = [plan.find("qc", q, "${id}_at_tc"),
                 f"meas tran {{id}}_qw {'min' if level else 'max'} v({q}) from=${{id}}_at_tw to=${{id}}_at_stop"]
    if level:
        ok = f"({{id}}_qc gt {fmt(plan.half)}) * {plan.near('{id}_qw', 1)}"
    else:
        ok = f"({{id}}_qc lt {fmt(plan.half)}) * {plan.near('{id}_qw', 0)}"
    times = [("tc", "${id}_tc"), ("tw", "${id}_tw"), ("stop", stop)]
    return criterion, ok, times


def setup_hold(cell, corner, kind, slews=CONSTRAINED_SLEWS, clock_slews=CONSTRAINT_CLOCK_SLEWS):
    """setup: D changes `shift` before the clock edge and must be stored.
    hold: D changes `shift` after it and must not disturb the stored old value."""
    plan = Planner(cell, corner, kind)
    for i, slew in enumerate(slews):
        for j, clock_slew in enumerate(clock_slews):
            for new in (1, 0):
                rd, rc = ramp(slew), ramp(clock_slew)
                waves = plan.waves(**resting(cell, 1 - new))
                waves[cell.data].ramp = rd
                waves[cell.clock].ramp = rc
                if kind == "setup":
                    lo = -(0.3 * NS + 0.25 * rd + 0.5 * rc)
                    hi = 0.3 * NS + 0.3 * rd + 0.5 * rc
                    tc = 0.1 * NS + hi + rd / 2 + rc / 2
                    waves[cell.data].edge(tc, new, -1.0)
                    waves[cell.clock].edge(tc, 1)
                    stop = tc + rc / 2 + WATCH
                    nominal = _nominal(plan, cell, new, tc)
                    criterion, ok, times = _capture(plan, cell, new, stop)
                    plan.search(waves, stop, lo, hi, criterion, ok, q0=1 - new, nominal=nominal,
                                outputs=["d0"], times=times, i=i, j=j, new=new)
                else:
                    # The edge stores the old D over a Q that held the other level. From a Q
                    # that already held the old level, Q's staying within 10 % of VDD of it
                    # gave a shorter hold at all 108 grid points of the flip-flops' three
                    # corners (make char, 2026-12-20), so that search is not run.
                    lo = -(0.3 * NS + 0.3 * rd + 0.5 * rc)
                    hi = 0.3 * NS + 0.25 * rd + 0.5 * rc
                    tc = 0.1 * NS + rc / 2 + (-lo) + rd / 2
                    waves[cell.data].edge(tc, new, 1.0)
                    waves[cell.clock].edge(tc, 1)
                    stop = tc + hi + rd / 2 + WATCH
                    old = 1 - new
                    nominal = _nominal(plan, cell, old, tc)
                    criterion, ok, times = _capture(plan, cell, old, stop)
                    plan.search(waves, stop, lo, hi, criterion, ok, q0=new, nominal=nominal,
                                outputs=["d0"], times=times, i=i, j=j, new=new)
    return plan.done()


def recovery_removal(cell, corner, kind, slews=CONSTRAINED_SLEWS, clock_slews=CONSTRAINT_CLOCK_SLEWS):
    """recovery: RESET_B rises `shift` before the clock edge, which must then store D = 1.
    removal: RESET_B rises `shift` after it, and Q must stay 0."""
    plan = Planner(cell, corner, kind)
    q = cell.output.lower()
    for i, slew in enumerate(slews):
        for j, clock_slew in enumerate(clock_slews):
            rr, rc = ramp(slew), ramp(clock_slew)
            waves = plan.waves(**{cell.clock: 0, cell.data: 1, cell.reset: 0})
            waves[cell.reset].ramp = rr
            waves[cell.clock].ramp = rc
            if kind == "recovery":
                lo = -(0.3 * NS + 0.25 * rr + 0.5 * rc)
                hi = 0.3 * NS + 0.3 * rr + 0.5 * rc
                tc = 0.1 * NS + hi + rr / 2 + rc / 2
                waves[cell.reset].edge(tc, 1, -1.0)
                waves[cell.clock].edge(tc, 1)
                stop = tc + rc / 2 + WATCH
                nominal = _nominal(plan, cell, 1, tc)
                criterion, ok, times = _capture(plan, cell, 1, stop)
                plan.search(waves, stop, lo, hi, criterion, ok, q0=0, nominal=nominal,
                            outputs=["d0"], times=times, i=i, j=j)
            else:
                lo = -(0.3 * NS + 0.3 * rr + 0.5 * rc)
                hi = 0.3 * NS + 0.25 * rr + 0.5 * rc
                tc = 0.1 * NS + rc / 2 + (-lo) + rr / 2
                waves[cell.reset].edge(tc, 1, 1.0)
                stop = tc + hi + rr / 2 + WATCH
                waves[cell.clock].edge(tc, 1)
                criterion = ["meas tran {id}_qx max v(" + q + ") from=${id}_at_start to=${id}_at_stop"]
                plan.search(waves, stop, lo, hi, criterion, plan.near("{id}_qx", 0), q0=0,
                            times=[("start", tc - rc / 2), ("stop", stop)], i=i, j=j)
    return plan.done()


def pulse_width(cell, corner, pin, slews):
    """The shortest pulse on `pin` that still leaves Q at the right level, from each start."""
    plan = Planner(cell, corner, f"width_{pin.lower()}")
    q = cell.output.lower()
    for i, slew in enumerate(slews):
        r = ramp(slew)
        lo, hi = PS, 0.6 * NS + r
        if pin == cell.reset:
            for clock_level in (0, 1):
                waves = plan.waves(**{cell.clock: 0, cell.data: 1, cell.reset: 1})
                t0 = 0.1 * NS + SHARP
                waves[cell.clock].edge(t0, 1)
                if not clock_level:
                    waves[cell.clock].edge(t0 + 0.3 * NS, 0)
                t1 = t0 + 0.6 * NS + r / 2
                waves[pin].ramp = r
                waves[pin].edge(t1, 0).edge(t1, 1, 1.0)
                stop = t1 + hi + r / 2 + WATCH
                criterion = [plan.find("qe", q, "${id}_at_end")]
                plan.search(waves, stop, lo, hi, criterion, plan.near("{id}_qe", 0), q0=1,
                            times=[("end", stop - 10 * PS)], i=i, side="low", clock=clock_level)
            continue
        for side in ("high", "low"):
            for new in (1, 0):
                old = new if side == "high" else 1 - new
                q0 = 1 - new
                if cell.toggles:
                    # the pulse's rising edge toggles Q; for the low pulse an earlier edge does
                    q0 = 1 - new if side == "high" else new
                waves = plan.waves(**resting(cell, old))
                waves[cell.clock].ramp = r
                if side == "high":
                    t1 = 0.1 * NS + r
                    waves[cell.clock].edge(t1, 1).edge(t1, 0, 1.0)
                else:
                    t0 = 0.1 * NS + r
                    waves[cell.clock].edge(t0, 1)
                    if cell.data:
                        waves[cell.data].edge(t0 + 0.3 * NS, new)
                    t1 = t0 + 0.6 * NS + r
                    waves[cell.clock].edge(t1, 0).edge(t1, 1, 1.0)
                stop = t1 + hi + r / 2 + WATCH
                criterion = [plan.find("qe", q, "${id}_at_end")]
                plan.search(waves, stop, lo, hi, criterion, plan.near("{id}_qe", new), q0=q0,
                            times=[("end", stop - 10 * PS)],
                            i=i, side=side, new=new)
    return plan.done()


def min_period(cell, corner, slew):
    """The shortest clock period at which Q still follows D (a flip-flop fed alternating
    data) or divides, over eight edges."""
    plan = Planner(cell, corner, "period")
    q = cell.output.lower()
    r = ramp(slew)
    waves = plan.waves(**resting(cell, 1))
    waves[cell.clock].ramp = r
    t0 = 0.1 * NS + r
    for k in range(PERIOD_EDGES):
        waves[cell.clock].edge(t0, 1, k).edge(t0, 0, k + 0.5)
        if cell.data and k < PERIOD_EDGES - 1:
            waves[cell.data].edge(t0, k % 2, k + 0.75)
    lo = 10 * PS
    hi = 3 * NS
    criterion, ok = [], []
    for k in range(PERIOD_EDGES):
        criterion += [f"let {{id}}_t{k} = {fmt(t0)} + {k + 0.95} * {{shift}}",
                      plan.find(f"q{k}", q, f"$&{{id}}_t{k}")]
        ok.append(plan.near(f"{{id}}_q{k}", (k + 1) % 2 if cell.toggles else 1 - k % 2))
    # each run ends at its eighth period, which the last sample precedes
    plan.search(waves, t0, lo, hi, criterion, " * ".join(ok), q0=0, stop_shift=PERIOD_EDGES)
    return plan.done()


def pin_runs(cell, corner, pin):
    """Charge and supply energy of each edge of one input, in states where Q holds."""
    plan = Planner(cell, corner, f"pin_{pin.lower()}")
    node = pin.lower()
    for i, slew in enumerate(cell.slews(pin)):
        r = ramp(slew)
        half = 0.6 * NS + 2 * r
        for state in pin_states(cell, pin):
            start = {p: state.get(p, 0) for p in cell.inputs}
            start[pin] = 1 if pin == cell.reset else 0
            q0 = state["Q"]
            waves = plan.waves(**start)
            waves[pin].ramp = r
            t1 = 0.1 * NS + r
            if pin == cell.clock and state.get("changes"):
                # In this state the rising edge changes Q, which the Q arc is charged with,
                # so only the falling edge is measured. The state is reached by a rising
                # edge that holds Q and a D edge after the hold time.
                if cell.toggles:
                    q0 = 1 - q0
                else:
                    waves[cell.data].start = q0
                    waves[cell.data].edge(t1 + 0.3 * NS, state[cell.data])
            if pin != cell.clock and state.get(cell.clock):
                waves[cell.clock].edge(t1, 1)
                t1 += 0.3 * NS + r
            first, second = (0, 1) if pin == cell.reset else (1, 0)
            t2 = t1 + half
            waves[pin].edge(t1, first).edge(t2, second)
            stop = t2 + half
            edges = {"rise": t1, "fall": t2} if first else {"fall": t1, "rise": t2}
            measures, outputs = [], []
            for direction, t in edges.items():
                measures += [plan.integ(f"{direction}_input", f"v{node}", t - r / 2 - 5 * PS, t + r / 2 + 0.2 * NS),
                             plan.integ(f"{direction}_charge", "vdd", t - r / 2 - 0.05 * NS,
                                        t + half - r / 2 - 0.05 * NS)]
                outputs += [f"{direction}_input", f"{direction}_charge"]
            measures.append(plan.average("quiet_current", "vdd", stop - 0.1 * half, stop))
            outputs.append("quiet_current")
            plan.run("pin", waves, stop, measures, outputs, q0=q0, i=i, when=state["when"],
                     changes=bool(state.get("changes")), window=half)
    return plan.done()


def pin_states(cell, pin):
    """Side states for an input's energy, with the Liberty `when` of each."""
    states = []
    if pin == cell.clock:
        if cell.toggles:
            for q in (0, 1):
                states.append({"Q": q, "changes": True, "when": "Q" if q else "!Q"})
            return states
        for d in (0, 1):
            for q in (0, 1):
                state = {cell.data: d, "Q": q, "changes": d != q}
                if cell.reset:
                    state[cell.reset] = 1
                state["when"] = _when(cell, state, (cell.data, cell.reset))
                states.append(state)
        if cell.reset:
            states.append({cell.data: 0, cell.reset: 0, "Q": 0, "when": f"!{cell.reset}"})
        return states
    if pin == cell.data:
        for clock_level in (0, 1):
            state = {cell.clock: clock_level, "Q": 0}
            if cell.reset:
                state[cell.reset] = 1
            state["when"] = cell.clock if clock_level else f"!{cell.clock}"
            states.append(state)
        return states
    return [{cell.clock: 0, cell.data: 0, "Q": 0, "when": f"!{cell.clock}&!{cell.data}&!Q"}]


def _when(cell, state, pins):
    terms = []
    for pin in [p for p in pins if p] + ["Q"]:
        terms.append(pin if state[pin] else f"!{pin}")
    return "&".join(terms)


def leakage(cell, corner):
    """Mean power from every source with the clock low and the other inputs held, 20 ns to
    40 ns after the state is set."""
    plan = Planner(cell, corner, "leakage")
    for state in leakage_states(cell):
        q = state["Q"]
        waves = plan.waves(**resting(cell, q))
        t0 = 0.1 * NS + SHARP
        if cell.data and state[cell.data] != q:
            waves[cell.data].edge(t0 + 0.3 * NS, state[cell.data])
        if cell.reset and not state[cell.reset]:
            waves[cell.reset].edge(t0 + 0.5 * NS, 0)
        start, stop = t0 + LEAKAGE_START, t0 + LEAKAGE_STOP
        levels = {"vdd": 1, **{f"v{pin.lower()}": state[pin] for pin in cell.inputs}}
        plan.run("leakage", waves, stop, [plan.average(source, source, start, stop) for source in levels],
                 list(levels), q0=q, tmax=LEAKAGE_TMAX, when=state["when"], levels=levels)
    return plan.done()


def leakage_states(cell):
    """States with the clock low. With the clock high, a node that the rising edge lifted
    above VDD returns its charge to VDD for microseconds (X of oc_tspc_dff_1 at 1.35 V 5 ns
    after the edge and 1.26 V after 2 us at typ), which no static leakage describes."""
    pins = [p for p in (cell.data, cell.reset) if p]
    states = []
    for bits in range(2 ** (len(pins) + 1)):
        state = {pin: (bits >> k) & 1 for k, pin in enumerate(pins)}
        state[cell.clock] = 0
        state["Q"] = (bits >> len(pins)) & 1
        if cell.reset and not state[cell.reset] and state["Q"]:
            continue
        state["when"] = _when(cell, state, [cell.clock] + pins)
        states.append(state)
    return states


# PULSE SHRINKER

# A falls this long after the end of its rising ramp, once the pulse is over at every corner,
# slew and load of the grid (A rising to Y falling takes at most about 2.4 ns).
PULSE_HOLD = 3.0 * NS
PULSE_WATCH = 0.5 * NS


def _single_pulse(plan, pin, slew):
    """A rises once from a DC low, so the RC node starts fully recovered, and falls again
    after the pulse."""
    r = ramp(slew)
    t1 = 0.1 * NS + r
    t2 = t1 + r + PULSE_HOLD
    waves = plan.waves(**{pin: 0})
    waves[pin].ramp = r
    waves[pin].edge(t1, 1).edge(t2, 0)
    return waves, r, t1, t2, t2 + r / 2 + PULSE_WATCH


def pulse_arcs(cell, corner, slews, loads):
    """Y rises and falls after A rises. Y's highest level in the pulse, and its highest level
    from just before A falls to the end, are kept to check the pulse and the quiet edge."""
    plan = Planner(cell, corner, "pulse")
    (pin,) = cell.inputs
    a, y = pin.lower(), cell.output.lower()
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            waves, r, t1, t2, stop = _single_pulse(plan, pin, slew)
            start = t1 - r / 2
            plan.run(
                "pulse", waves, stop,
                [plan.delay("cell_rise", a, "rise", y, "rise", start),
                 plan.transition("rise_transition", y, "rise", start),
                 plan.delay("cell_fall", a, "rise", y, "fall", start),
                 plan.transition("fall_transition", y, "fall", start),
                 plan.extreme("peak", "max", y, start, t2 - r / 2),
                 plan.extreme("quiet", "max", y, t2 - r / 2 - 0.1 * NS, stop)],
                ["cell_rise", "rise_transition", "cell_fall", "fall_transition", "peak", "quiet"],
                q0=0, load=load * PF, tmax=delay_tmax(load * PF), i=i, j=j)
    return plan.done()


def pulse_pin(cell, corner, slew):
    """Charge drawn from A's source over its rising edge and over its falling edge after
    the pulse."""
    (pin,) = cell.inputs
    node = pin.lower()
    plan = Planner(cell, corner, f"pin_{node}")
    waves, r, t1, t2, stop = _single_pulse(plan, pin, slew)
    measures = [plan.integ(f"{direction}_input", f"v{node}", t - r / 2 - 5 * PS, t + r / 2 + 0.2 * NS)
                for direction, t in (("rise", t1), ("fall", t2))]
    plan.run("pin", waves, stop, measures, ["rise_input", "fall_input"], q0=0)
    return plan.done()


def pulse_leakage(cell, corner):
    """Mean power from every source with the input held low and held high from the DC
    operating point on. The cell has no dynamic node, and after an edge its supply current
    takes hundreds of ns to settle (1.4 nA 20 ns to 40 ns after A rises at typ, 0.70 nA
    300 ns to 400 ns after it and 0.68 nA at DC)."""
    (pin,) = cell.inputs
    plan = Planner(cell, corner, "leakage")
    for level in (0, 1):
        waves = plan.waves(**{pin: level})
        start, stop = LEAKAGE_START, LEAKAGE_STOP
        levels = {"vdd": 1, f"v{pin.lower()}": level}
        plan.run("leakage", waves, stop, [plan.average(source, source, start, stop) for source in levels],
                 list(levels), q0=0, tmax=LEAKAGE_TMAX, when=pin if level else f"!{pin}", levels=levels)
    return plan.done()
