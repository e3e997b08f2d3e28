"""The bench decks' measurements, run with stand-in cells whose true figure is known.

Each ngspice test runs a committed deck of benches/ with the kit's tt models, its
sg13g2_inv_1 and sg13g2_dfrbpq_1 (the decks' clock buffer and loads), and a stand-in for
the Octick cell whose Q is an ideal source. The tests marked ngspice take about 8 s each.
"""
import pytest

from benchrun import DeckError, figures, run

ngspice = pytest.mark.ngspice

# --- the parser -----------------------------------------------------------------------

GOOD = "rises               =  1.600000e+01\nvolts_hold0         =  2.00000e-01\n" \
       "s0max               =  2.000000e-01 at=  1.106975e-08\n"


def test_parser_reads_values():
    assert figures(GOOD, ["rises", "volts_hold0", "s0max"]) == {
        "rises": 16.0, "volts_hold0": 0.2, "s0max": 0.2}


@pytest.mark.parametrize("text, names, message", [
    (GOOD, ["errors"], "not printed"),                                     # a missing line
    (GOOD + "errors              =  1.0Warning: x\n", ["errors"], "no number"),  # garbled
    (GOOD + "errors              =  nan\n", ["errors"], "no number"),
    (GOOD + "s1max               =   failed\n", ["rises"], "s1max failed"),  # failed measure
    ("Error: unknown subckt: xdut q oc_x\n" + GOOD, ["rises"], "ngspice"),
    (GOOD + "run simulation interrupted\n", ["rises"], "ngspice"),         # the count limit
])
def test_parser_refuses(text, names, message):
    with pytest.raises(DeckError, match=message):
        figures(text, names)


# --- div2_400: oc_tspc_div2_1 at 400 MHz ----------------------------------------------
# The deck's CLK (an sg13g2_inv_1 output) rises about 0.55 ns + k * 2.5 ns; the stand-in's
# Q toggles 0.1 ns after, at 0.65 ns + k * 2.5 ns, k = 0..38. The window [14.875, 94.875] ns
# holds the toggles k = 6..37: 16 rising and 16 falling edges.
PER, T0, RAMP = 2.5, 0.65, 0.02  # ns

DIV2_PORTS = ".subckt oc_tspc_div2_1 CLK Q VDD VSS\nVQ Q VSS PWL({})\n.ends"


def div2(toggles, hi=1.2, runts=()):
    """Stand-in divider: Q starts at 0 and ramps (20 ps) to the other level at each toggle
    time (ns); a runt (start ns, peak V, width ns) leaves a low Q and comes back."""
    steps = [(t, None) for t in toggles] + [s for t, v, w in runts for s in ((t, v), (t + w, 0.0))]
    level, corners = 0.0, [(0.0, 0.0)]
    for t, to in sorted(steps):
        to = (hi if level == 0.0 else 0.0) if to is None else to
        corners += [(t, corners[-1][1]), (t + RAMP, to)]
        level = to if to in (0.0, hi) else level
    return DIV2_PORTS.format(" ".join(f"{t:.4f}n {v:g}" for t, v in corners))


def rising(k):
    return T0 + PER * k


PERFECT = [rising(k) for k in range(39)]
NAMES = ["rises", "falls", "errors"]


@ngspice
@pytest.mark.parametrize("case, toggles, runts, errors", [
    ("perfect", PERFECT, (), 0),
    # One pulse to 0.9 V and back while Q is low (after toggle 21): two extra edges.
    ("runt", PERFECT, [(rising(21) + 0.9, 0.9, 0.2)], 2),
    # Toggle 20 missing: the 31 toggles left in the window alternate from the same first
    # edge, so one count is 16 and the other 15, and |16-16| + |15-16| = 1.
    ("missing", [t for k, t in enumerate(PERFECT) if k != 20], (), 1),
    # One extra toggle on a falling CLK: 33 alternating edges, 17 and 16, errors = 1. This
    # is the case just past the spec's max of 0.
    ("extra_edge", sorted(PERFECT + [rising(20) + PER / 2]), (), 1),
    ("stuck_0", [], (), 32),
    # A toggle at each CLK edge, rising and falling: 32 of each, |32-16| * 2 = 32.
    ("twice_too_fast", [T0 + PER / 2 * j for j in range(77)], (), 32),
])
def test_div2_errors(tmp_path, case, toggles, runts, errors):
    got = run("div2_400.sp", div2(toggles, runts=runts), tmp_path, NAMES)
    assert got["errors"] == errors, got


@ngspice
def test_div2_q_short_of_half_vdd_counts_every_edge_missing(tmp_path):
    # Q toggles in time but swings only to 0.55 V, short of VDD/2 = 0.6 V: the counters see
    # no edge and both FIND measures still read them, so no measure fails: errors = 32.
    got = run("div2_400.sp", div2(PERFECT, hi=0.55), tmp_path, NAMES)
    assert got == {"rises": 0, "falls": 0, "errors": 32}


@ngspice
def test_div2_threshold_follows_the_corner_vdd(tmp_path):
    # signoff's `.param vdd=1.08` (slow corner) comes after the deck's own 1.2; a runt to
    # 0.57 V crosses 1.08 / 2 = 0.54 V but not 0.6 V, so 2 shows that the corner's vdd won.
    standin = div2(PERFECT, hi=1.08, runts=[(rising(21) + 0.9, 0.57, 0.2)])
    assert run("div2_400.sp", standin, tmp_path, NAMES, vdd=1.08)["errors"] == 2


@ngspice
@pytest.mark.xfail(strict=True, reason="div2_400 counts the balance of edges, not wrong edges: "
                   "a missing toggle and a later extra one leave 16 rising and 16 falling, errors = 0")
def test_div2_missing_and_extra_toggle(tmp_path):
    # Toggle 12 missing and one extra on a falling CLK after toggle 28: two wrong edges.
    toggles = sorted([t for k, t in enumerate(PERFECT) if k != 12] + [rising(28) + PER / 2])
    assert run("div2_400.sp", div2(toggles), tmp_path, NAMES)["errors"] >= 1


# --- glitch_dff: held Q of oc_tspc_dff_1 ----------------------------------------------
# Both copies are the same subcircuit; a copy knows which it is from its CLK 30..70 ps into
# a rising edge (cycle k rises at 1.0 + 2.5 k ns): the slow ramp (187.5 ps 0-100 %) is then
# at 0.19..0.45 V, while the inverter-driven clock has not yet moved (its input starts to
# fall at 1.06875 ns). A bump (copy, cycle, V) adds V to Q for those 40 ps: at least three
# time points at the deck's 10 ps TMAX, so MAX and MIN read it exactly.
# Q is 0 until cycle 11 (28.5 ns) captures D = 1, then VDD: Q follows D at each rising CLK.
HOLD0, HOLD1 = 4, 14  # cycles inside the holding-0 and holding-1 windows
GLITCH = ["volts_hold0", "volts_hold1", "volts"]


def dff(bumps=(), captures=True):
    q = "v(VDD,VSS)*(time > 28.6n ? 1 : 0)" if captures else "0"
    for copy, k, volts in bumps:
        t = 1.0 + 2.5 * k
        q += f"\n+ + (time > {t + 0.03:g}n && time < {t + 0.07:g}n && " \
             f"v(CLK) {'>' if copy == 'slow' else '<'} 0.1 ? {volts} : 0)"
    return f".subckt oc_tspc_dff_1 D CLK Q VDD VSS\nBQ Q VSS V = {q}\n.ends"


@ngspice
@pytest.mark.parametrize("bumps, hold0, hold1", [
    # 0.20 V in the slow copy holding 0, 0.10 V in the fast copy holding 1, and the sizes
    # swapped. A smaller bump in the other copy of each window makes every max() of the
    # deck (slow/fast in each window, hold-0/hold-1) see unequal values in both orders.
    ([("slow", HOLD0, 0.20), ("fast", HOLD0, 0.05), ("slow", HOLD1, -0.15), ("fast", HOLD1, -0.10)],
     0.20, 0.15),
    ([("slow", HOLD0, 0.10), ("fast", HOLD0, 0.15), ("slow", HOLD1, -0.03), ("fast", HOLD1, -0.20)],
     0.15, 0.20),
], ids=["slow0_0.20_fast1_0.10", "slow0_0.10_fast1_0.20"])
def test_glitch_largest_of_copies_and_windows(tmp_path, bumps, hold0, hold1):
    got = run("glitch_dff.sp", dff(bumps), tmp_path, GLITCH)
    assert got == pytest.approx({"volts_hold0": hold0, "volts_hold1": hold1, "volts": 0.20}, abs=1e-3)


@ngspice
@pytest.mark.parametrize("size, over", [(0.121, True), (0.119, False)])
def test_glitch_either_side_of_the_limit(tmp_path, size, over):
    # spec dff_hold_glitch: max 0.12 V.
    volts = run("glitch_dff.sp", dff([("slow", HOLD0, size)]), tmp_path, ["volts"])["volts"]
    assert volts == pytest.approx(size, abs=1e-4) and (volts > 0.12) == over


@ngspice
def test_glitch_beyond_the_rails(tmp_path):
    # Q at -0.05 V while holding 0 (slow) and at 1.25 V while holding 1 (fast): 0.05 V each.
    bumps = [("slow", HOLD0, -0.05), ("fast", HOLD1, 0.05)]
    got = run("glitch_dff.sp", dff(bumps), tmp_path, ["s0min", "f1max", *GLITCH])
    assert got == pytest.approx({"s0min": -0.05, "f1max": 1.25, "volts_hold0": 0.05,
                                 "volts_hold1": 0.05, "volts": 0.05}, abs=1e-3)


@ngspice
def test_glitch_no_capture_reads_vdd_of_the_corner(tmp_path):
    # Q stuck at 0 is VDD away from its rail while holding 1. Run at the slow corner's
    # 1.08 V: the deck's `vdd` in its .meas expressions is signoff's, not the deck's 1.2.
    got = run("glitch_dff.sp", dff(captures=False), tmp_path, GLITCH, vdd=1.08)
    assert got == pytest.approx({"volts_hold0": 0.0, "volts_hold1": 1.08, "volts": 1.08}, abs=1e-3)


# --- a run that fails fails the test --------------------------------------------------

@ngspice
def test_ngspice_error_voids_the_run(tmp_path):
    # A stand-in with a port too few: ngspice refuses the netlist.
    standin = ".subckt oc_tspc_div2_1 CLK Q VDD\nVQ Q 0 0\n.ends"
    with pytest.raises(DeckError, match="ngspice"):
        run("div2_400.sp", standin, tmp_path, NAMES)


@ngspice
def test_count_limit_voids_the_run(tmp_path):
    # Stopped after 300 time points, ngspice still prints every measure (windows past the
    # stop read 0); the pause must void the run.
    with pytest.raises(DeckError, match="interrupted|pause"):
        run("glitch_dff.sp", dff(), tmp_path, GLITCH, max_points=300)
