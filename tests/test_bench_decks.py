"""The bench decks' measurements, run with stand-in cells whose true figure is known.

Each ngspice test runs a committed deck of benches/ with the kit's tt models, its
sg13g2_inv_1 and sg13g2_dfrbpq_1 (the decks' clock buffer and loads), and a stand-in for
the Octick cell whose Q is an ideal source. Each test marked ngspice takes 5 to 12 s.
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
    (GOOD + "s1max               =  0.000000e+00 at=  0.000000e+00\n", ["rises"], "s1max found nothing"),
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
    """Stand-in divider: from 0, Q ramps (20 ps) to its other level at each toggle time
    (ns); a runt (start ns, peak V) is a 0.2 ns pulse that leaves a low Q and comes back."""
    steps, level = [], 0.0
    for t in sorted(toggles):
        level = hi - level
        steps.append((t, level))
    steps += [step for t, peak in runts for step in ((t, peak), (t + 0.2, 0.0))]
    corners = [(0.0, 0.0)]
    for t, v in sorted(steps):
        corners += [(t, corners[-1][1]), (t + RAMP, v)]
    return DIV2_PORTS.format(" ".join(f"{t:.4f}n {v:g}" for t, v in corners))


def rising(k):
    return T0 + PER * k


PERFECT = [rising(k) for k in range(39)]
NAMES = ["crossings", "silent", "errors"]


@ngspice
@pytest.mark.parametrize("toggles, runts, counts", [
    (PERFECT, (), (32, 0, 0)),
    # One pulse to 0.9 V and back while Q is low (after toggle 21): two extra edges.
    (PERFECT, [(rising(21) + 0.9, 0.9)], (34, 0, 2)),
    # Toggle 20 missing: its cycle is silent, every other cycle has its one crossing.
    ([t for k, t in enumerate(PERFECT) if k != 20], (), (31, 1, 1)),
    # One extra toggle on a falling CLK: its cycle crosses twice. The case just past the
    # spec's max of 0 (it needs errors >= 1).
    (sorted(PERFECT + [rising(20) + PER / 2]), (), (33, 0, 1)),
    # A toggle at each CLK edge, rising and falling: two crossings in each cycle.
    ([T0 + PER / 2 * j for j in range(77)], (), (64, 0, 32)),
    # Toggle 12 missing and one extra on a falling CLK after toggle 28: two wrong edges that
    # leave 16 rising and 16 falling ones, which a count of the balance of edges missed.
    (sorted([t for k, t in enumerate(PERFECT) if k != 12] + [rising(28) + PER / 2]), (),
     (32, 1, 2)),
], ids=["perfect", "runt", "missing_toggle", "extra_edge", "twice_too_fast",
        "missing_and_extra"])
def test_div2_errors(tmp_path, toggles, runts, counts):
    got = run("div2_400.sp", div2(toggles, runts=runts), tmp_path, NAMES)
    assert got == dict(zip(NAMES, counts))


@ngspice
def test_div2_chatter_past_256_edges(tmp_path):
    # A 3.4 GHz Q: 272 whole periods in the 80 ns window, at its peak when the window
    # opens, so 544 crossings in it; the first comes 74 ps in, before the counting starts
    # (100 ps in, at the first clear), which leaves 543 counted, none silent, 511 wrong
    # edges. 8-bit counters would have wrapped here.
    standin = (".subckt oc_tspc_div2_1 CLK Q VDD VSS\n"
               "BQ Q VSS V = 0.6 + 0.6*cos(2*pi*3.4g*(time-14.875n))\n.ends")
    assert run("div2_400.sp", standin, tmp_path, NAMES) == {
        "crossings": 543, "silent": 0, "errors": 511}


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
def test_div2_q_stuck_at_0_reads_32_no_measure_fails(tmp_path):
    # Q stuck at 0 never crosses VDD/2: every cycle is silent, both FIND measures still read
    # their counters, so no measure fails and errors = 0 - 32 + 2 * 32 = 32. The adc_bridge
    # turns any Q short of VDD/2 (a swing to 0.55 V, say) into the same digital 0.
    got = run("div2_400.sp", div2([]), tmp_path, NAMES)
    assert got == {"crossings": 0, "silent": 32, "errors": 32}


@ngspice
def test_ngspice_error_voids_the_run(tmp_path):
    # A stand-in with a port too few: ngspice refuses the netlist.
    standin = ".subckt oc_tspc_div2_1 CLK Q VDD\nVQ Q 0 0\n.ends"
    with pytest.raises(DeckError, match="Too many parameters for subcircuit"):
        run("div2_400.sp", standin, tmp_path, NAMES)


@ngspice
def test_count_limit_voids_the_run(tmp_path):
    # Stopped after 300 time points, ngspice still prints every measure (windows past the
    # stop read 0); the pause must void the run.
    with pytest.raises(DeckError, match="interrupted|pause"):
        run("glitch_dff.sp", dff(), tmp_path, GLITCH, max_points=300)
