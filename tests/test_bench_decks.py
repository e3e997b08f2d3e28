import re
import subprocess
import tomllib

import pytest
from liberty.parser import parse_liberty

from conftest import CASES, ROOT, ValuesError, read_values

ngspice = pytest.mark.ngspice

CONFIG = CASES / "standin.toml"
TYP, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"
GUARD_S = 900  # crash guard only, a run takes 10 to 20 s

# Figure to values.csv row
ROWS = {
    "crossings": "standin_crossings",
    "silent": "standin_silent",
    "errors": "div2_toggle_400",
    "volts_hold0": "standin_volts_hold0",
    "volts_hold1": "standin_volts_hold1",
    "volts": "dff_hold_glitch",
    "s0min": "standin_s0min",
    "f1max": "standin_f1max",
}


class SimError(ValuesError):
    pass


def simulate(bench, standin, folder, names, corner=TYP, misses=False, rows=ROWS):
    folder.mkdir(parents=True, exist_ok=True)
    cdl = folder / "standin.cdl"
    cdl.write_text(standin + "\n")
    out = folder / "signoff"

    # no mismatch samples, which the pulse shrinker's locked rows would otherwise run
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench, "--schematic",
               "--corner", corner, "--samples", "0", "-j", "1", "-D", f"standin={cdl}",
               "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, errors="replace",
                          stdin=subprocess.DEVNULL, timeout=GUARD_S)
    log = f"$ {' '.join(command)}\n{done.stdout}{done.stderr}"

    # signoff sim exits 1 when a row misses its limit, so a case past a locked limit
    # expects 1. Any other exit code fails the case with the command's output.
    expected = 1 if misses else 0
    if done.returncode != expected:
        raise SimError(f"signoff sim exited {done.returncode}, not {expected}\n{log}")

    values = out / "spec" / "values.csv"
    if not values.is_file():
        raise SimError(f"signoff sim left no {values}\n{log}")
    wanted = [rows[name] for name in names]
    try:
        found = read_values(values.read_text(), wanted, corner)
    except ValuesError as error:
        raise SimError(f"{error}\n{log}") from None
    return {name: found[rows[name]] for name in names}


CSV = ("row,where,value,unit,netlist\n"
       "div2_toggle_400,typ_1p20V_25C,2.0,wrong output edges in 32 reference cycles,schematic\n"
       "standin_crossings,typ_1p20V_25C,34.0,crossings,schematic\n"
       'dff_hold_glitch,typ_1p20V_25C,0.121,"V, largest excursion of Q from its rail",schematic\n')


def test_reader_reads_rows():
    rows = ["div2_toggle_400", "standin_crossings", "dff_hold_glitch"]
    assert read_values(CSV, rows, TYP) == {
        "div2_toggle_400": 2.0, "standin_crossings": 34.0, "dff_hold_glitch": 0.121}


@pytest.mark.parametrize("text, rows, corner, message", [
    (CSV, ["standin_silent"], TYP, "no standin_silent"),
    (CSV, ["div2_toggle_400"], SLOW, "no div2_toggle_400 at slow"),
    (CSV.replace(",34.0,", ",34.0Warning,"), ["standin_crossings"], TYP, "not a number"),
    (CSV.replace(",34.0,", ",nan,"), ["standin_crossings"], TYP, "not a number"),
    (CSV.replace(",34.0,crossings,schematic", ""), ["standin_crossings"], TYP, "not a number"),
    (CSV + CSV.split("\n", 1)[1], ["div2_toggle_400"], TYP, "twice"),
    ("", ["div2_toggle_400"], TYP, "columns"),
], ids=["missing_row", "other_corner", "garbled", "nan", "short_line", "twice", "empty"])
def test_reader_refuses(text, rows, corner, message):
    with pytest.raises(ValuesError, match=message):
        read_values(text, rows, corner)


@pytest.mark.parametrize("code, misses, message", [
    (1, False, "exited 1, not 0"),
    (0, True, "exited 0, not 1"),
    (2, True, "exited 2, not 1"),
    (0, False, "left no"),
])
def test_sim_failure_raises_with_output(tmp_path, monkeypatch, code, misses, message):
    def fake_run(command, **options):
        return subprocess.CompletedProcess(command, code, "sim output\n", "")
    monkeypatch.setattr(subprocess, "run", fake_run)
    with pytest.raises(SimError, match=message) as raised:
        simulate("div2_400", "", tmp_path, ["errors"], misses=misses)
    assert "sim output" in str(raised.value)


# DIV2_400
# Q toggles 0.1 ns after each rising CLK at the inverter's output (0.55 ns + k * 2.5 ns,
# k = 0 to 34). The judged window holds toggles 2 to 33, 16 rising and 16 falling edges.
PER, T0, RAMP = 2.5, 0.65, 0.02  # ns

DIV2_PORTS = ".subckt oc_tspc_div2_1 CLK Q VDD VSS\nVQ Q VSS PWL({})\n.ends"
DIV2 = ["crossings", "silent", "errors"]


def div2(toggles, hi=1.2, runts=()):
    # Q ramps (20 ps) to its other level at each toggle time (ns). A runt (start ns, peak V)
    # is a 0.2 ns pulse up from a low Q and back.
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


PERFECT = [rising(k) for k in range(35)]


@ngspice
@pytest.mark.parametrize("toggles, runts, counts", [
    (PERFECT, (), (32, 0, 0)),
    # pulse to 0.9 V while Q is low
    (PERFECT, [(rising(21) + 0.9, 0.9)], (34, 0, 2)),
    # toggle 20 missing
    ([t for k, t in enumerate(PERFECT) if k != 20], (), (31, 1, 1)),
    # extra toggle on a falling CLK
    (sorted(PERFECT + [rising(20) + PER / 2]), (), (33, 0, 1)),
    # toggle on every CLK edge
    ([T0 + PER / 2 * j for j in range(69)], (), (64, 0, 32)),
    # The missing toggle 12 and the extra one after toggle 28 leave 16 rising and 16
    # falling edges, which a count of the balance of edges would not see.
    (sorted([t for k, t in enumerate(PERFECT) if k != 12] + [rising(28) + PER / 2]), (),
     (32, 1, 2)),
], ids=["perfect", "runt", "missing_toggle", "extra_edge", "twice_too_fast",
        "missing_and_extra"])
def test_div2_errors(tmp_path, toggles, runts, counts):
    got = simulate("div2_400", div2(toggles, runts=runts), tmp_path, DIV2, misses=counts[2] > 0)
    assert got == dict(zip(DIV2, counts))


@ngspice
def test_div2_chatter_past_256_edges(tmp_path):
    # A 3.4 GHz Q at its peak when the window opens crosses 544 times in it. The first
    # crossing comes 74 ps in, before counting starts at the first clear (100 ps), so 543
    # are counted. 8-bit counters would have wrapped.
    standin = (".subckt oc_tspc_div2_1 CLK Q VDD VSS\n"
               "BQ Q VSS V = 0.6 + 0.6*cos(2*pi*3.4g*(time-4.875n))\n.ends")
    got = simulate("div2_400", standin, tmp_path, DIV2, misses=True)
    assert got == {"crossings": 543, "silent": 0, "errors": 511}


@ngspice
def test_div2_q_stuck_at_0(tmp_path):
    # Every cycle is silent and both counters are still read, so errors = 0 - 32 + 2 * 32.
    got = simulate("div2_400", div2([]), tmp_path, DIV2, misses=True)
    assert got == {"crossings": 0, "silent": 32, "errors": 32}


# GLITCH_DFF
# A copy of the stand-in tells which clock it has from CLK 30 to 70 ps into a rising edge
# (cycle k rises at 1.0 + 2.5 k ns). The slow ramp is then at 0.19 to 0.45 V while the
# inverter's output has not moved yet. Each bump spans at least three 10 ps time points,
# so MAX and MIN read it exactly.
HOLD0, HOLD1 = 4, 14  # cycles inside the holding-0 and holding-1 windows
GLITCH = ["volts_hold0", "volts_hold1", "volts"]
LIMIT = 0.12  # V, dff_hold_glitch


def dff(bumps=(), captures=True):
    # Q captures 1 at cycle 11. A bump (copy, cycle, V) adds V to Q for 40 ps.
    q = "v(VDD,VSS)*(time > 28.6n ? 1 : 0)" if captures else "0"
    for copy, k, volts in bumps:
        t = 1.0 + 2.5 * k
        q += f"\n+ + (time > {t + 0.03:g}n && time < {t + 0.07:g}n && " \
             f"v(CLK) {'>' if copy == 'slow' else '<'} 0.1 ? {volts} : 0)"
    return f".subckt oc_tspc_dff_1 D CLK Q VDD VSS\nBQ Q VSS V = {q}\n.ends"


@ngspice
@pytest.mark.parametrize("bumps, hold0, hold1", [
    # A smaller bump in the other copy of each window gives every max() of the deck unequal
    # values, in both orders over the two cases.
    ([("slow", HOLD0, 0.20), ("fast", HOLD0, 0.05), ("slow", HOLD1, -0.15), ("fast", HOLD1, -0.10)],
     0.20, 0.15),
    ([("slow", HOLD0, 0.10), ("fast", HOLD0, 0.15), ("slow", HOLD1, -0.03), ("fast", HOLD1, -0.20)],
     0.15, 0.20),
], ids=["slow0_0.20_fast1_0.10", "slow0_0.10_fast1_0.20"])
def test_glitch_largest_of_copies_and_windows(tmp_path, bumps, hold0, hold1):
    got = simulate("glitch_dff", dff(bumps), tmp_path, GLITCH, misses=True)
    assert got == pytest.approx({"volts_hold0": hold0, "volts_hold1": hold1, "volts": 0.20}, abs=1e-3)


@ngspice
@pytest.mark.parametrize("size, over", [(0.121, True), (0.119, False)])
def test_glitch_either_side_of_the_limit(tmp_path, size, over):
    got = simulate("glitch_dff", dff([("slow", HOLD0, size)]), tmp_path, ["volts"], misses=over)
    assert got["volts"] == pytest.approx(size, abs=1e-4) and (got["volts"] > LIMIT) == over


@ngspice
def test_glitch_beyond_the_rails(tmp_path):
    # Q at -0.05 V holding 0 (slow) and at 1.25 V holding 1 (fast)
    bumps = [("slow", HOLD0, -0.05), ("fast", HOLD1, 0.05)]
    got = simulate("glitch_dff", dff(bumps), tmp_path, ["s0min", "f1max", *GLITCH])
    assert got == pytest.approx({"s0min": -0.05, "f1max": 1.25, "volts_hold0": 0.05,
                                 "volts_hold1": 0.05, "volts": 0.05}, abs=1e-3)


@ngspice
def test_glitch_no_capture_reads_vdd_of_the_corner(tmp_path):
    # Run at the slow corner, because the deck's vdd in its measures must be the corner's
    # 1.08 V and not the deck's own 1.2 V.
    got = simulate("glitch_dff", dff(captures=False), tmp_path, GLITCH, corner=SLOW, misses=True)
    assert got == pytest.approx({"volts_hold0": 0.0, "volts_hold1": 1.08, "volts": 1.08}, abs=1e-3)


# PSHRINK
# Input k rises at the kit buffer's output about 1.05 + 10 k ns. The stand-in's Y pulse k
# starts 0.15 ns after the source edge, with 20 ps ramps, so its width at VDD/2 is exactly
# the one given. Quiet windows run from 2.2 ns after each source edge to 0.1 ns before
# the next.
PSHRINK_ROWS = {
    "tpw_ns": "pshrink_tpw", "lead_ns": "pshrink_lead", "pulse_errors": "pshrink_count",
    "tpw_min_ns": "standin_tpw_min", "tpw_max_ns": "standin_tpw_max",
    "crossings": "standin_pshrink_crossings", "stray": "standin_pshrink_stray",
}
PSHRINK = ["tpw_ns", "tpw_min_ns", "tpw_max_ns", "pulse_errors"]


def pshrink(widths, start=0.15, bumps=()):
    # A width of None leaves that pulse out. start is one for all pulses or one a pulse.
    # A bump (ns, V) is a 0.3 ns plateau.
    starts = start if isinstance(start, list) else [start] * len(widths)
    pulses = [(1.0 + 10 * k + s, w, 1.2) for k, (w, s) in enumerate(zip(widths, starts))
              if w is not None]
    pulses += [(t, 0.3, volts) for t, volts in bumps]
    corners = [(0.0, 0.0)]
    for t, w, level in sorted(pulses):
        corners += [(t - 0.01, 0.0), (t + 0.01, level), (t + w - 0.01, level), (t + w + 0.01, 0.0)]
    text = " ".join(f"{t:.4f}n {v:g}" for t, v in corners)

    # rc is held at VDD for the bench's recovery probes
    return f".subckt oc_pshrink_1 A Y VDD VSS\nVY Y VSS PWL({text})\nRRC rc VDD 1k\n.ends"


def shrink(folder, standin, names=PSHRINK, misses=False):
    return simulate("pshrink", standin, folder, names, misses=misses, rows=PSHRINK_ROWS)


@ngspice
def test_pshrink_exact_widths_and_lead(tmp_path):
    got = shrink(tmp_path, pshrink([1.25] * 8), PSHRINK + ["lead_ns"])
    assert got["tpw_ns"] == pytest.approx(1.25, abs=1e-3)
    assert got["pulse_errors"] == 0

    # 0.15 ns from the source, less the kit buffer's delay
    assert 0.05 < got["lead_ns"] < 0.15


# The width farther from 1.25 ns is judged, whether it is the narrowest or the widest.
@ngspice
@pytest.mark.parametrize("narrow, wide, judged", [(1.10, 1.45, 1.45), (1.05, 1.40, 1.05)],
                         ids=["wide_farther", "narrow_farther"])
def test_pshrink_judges_the_width_farther_from_nominal(tmp_path, narrow, wide, judged):
    widths = [1.25, 1.25, narrow, 1.25, 1.25, wide, 1.25, 1.25]
    got = shrink(tmp_path, pshrink(widths))
    assert got == pytest.approx({"tpw_ns": judged, "tpw_min_ns": narrow, "tpw_max_ns": wide,
                                 "pulse_errors": 0}, abs=1e-3)


# The largest lead is judged, in either order of the two late pulses.
@ngspice
@pytest.mark.parametrize("third, sixth", [(0.35, 0.25), (0.25, 0.35)],
                         ids=["third_latest", "sixth_latest"])
def test_pshrink_judges_the_largest_lead(tmp_path, third, sixth):
    starts = [0.15, 0.15, third, 0.15, 0.15, sixth, 0.15, 0.15]
    nominal = shrink(tmp_path / "nominal", pshrink([1.25] * 8), ["lead_ns"])["lead_ns"]
    got = shrink(tmp_path / "late", pshrink([1.25] * 8, start=starts), ["lead_ns"], misses=True)
    assert got["lead_ns"] == pytest.approx(nominal + 0.20, abs=1e-3)


@ngspice
@pytest.mark.parametrize("widths, bumps, errors", [
    ([1.25] * 4 + [None] + [1.25] * 3, (), 1),
    # an extra pulse in a quiet window is one crossing too many and one stray window
    ([1.25] * 8, [(36.0, 1.2)], 2),
    # 10 % of VDD is 0.12 V
    ([1.25] * 8, [(36.0, 0.13)], 1),
    ([1.25] * 8, [(36.0, 0.11)], 0),
], ids=["missing", "extra", "bump_0.13", "bump_0.11"])
def test_pshrink_counts_pulses(tmp_path, widths, bumps, errors):
    got = shrink(tmp_path, pshrink(widths, bumps=bumps), ["pulse_errors"], misses=errors > 0)
    assert got["pulse_errors"] == errors


@ngspice
def test_pshrink_pulse_on_the_falling_edge(tmp_path):
    # the swap fault's output: 1.0 ns pulses 0.1 ns after the input falls
    got = shrink(tmp_path, pshrink([1.0] * 8, start=2.6), ["lead_ns", "pulse_errors", "stray"],
                 misses=True)
    assert 2.5 < got["lead_ns"] < 2.6
    assert got["pulse_errors"] == 8 and got["stray"] == 8


# RESET_DFFR
# The stand-in's Q follows the Verilog model: each change (ns) of the model's Q, 50 ps after
# the CLK edge or RESET_B fall that makes it. Its low and high levels move the 23
# checkpoints (8 high, 15 low) either side of their 10 % limits.
RESET_ROWS = {"errors": "standin_reset_errors", "errors_high": "standin_reset_errors_high",
              "errors_low": "standin_reset_errors_low"}
Q_CHANGES = [1.05, 3.9, 13.05, 13.9, 17.05, 19.6, 21.05, 23.6, 29.05, 33.05, 37.05, 38.5,
             41.05, 43.6, 45.05]


def dffr(low=0.0, high=1.2):
    corners, level = [(0.0, low)], low
    for t in Q_CHANGES:
        level = high if level == low else low
        corners += [(t - 0.01, corners[-1][1]), (t + 0.01, level)]
    text = " ".join(f"{t:.4f}n {v:g}" for t, v in corners)
    return f".subckt oc_tspc_dffr_1 D CLK RESET_B Q VDD VSS\nVQ Q VSS PWL({text})\n.ends"


@ngspice
@pytest.mark.parametrize("low, high, errors_low, errors_high", [
    (0.0, 1.2, 0, 0),
    (0.11, 1.2, 0, 0),
    (0.13, 1.2, 15, 0),
    (0.0, 1.09, 0, 0),
    (0.0, 1.07, 0, 8),
], ids=["model", "low_0.11", "low_0.13", "high_1.09", "high_1.07"])
def test_reset_checkpoints(tmp_path, low, high, errors_low, errors_high):
    got = simulate("reset_dffr", dffr(low, high), tmp_path, list(RESET_ROWS), rows=RESET_ROWS)
    assert got == {"errors": errors_low + errors_high, "errors_low": errors_low,
                   "errors_high": errors_high}


# DIV2_FMAX
# The deck clocks one divider through the list in bursts of 12 cycles, 0.2 ns apart. The
# ideal divider below (XSPICE toggle flip-flop) starts Q's ramp 50 ps after CLK. At 3.2 GHz
# its Q peaks at 1.099 V with a 0.35 ns ramp and at 1.068 V with a 0.36 ns ramp, either side
# of 90 % of VDD (1.08 V). A Q that follows the clock makes 8 rises in the window, not 4.
FMAX_ROWS = {"ghz": "div2_fmax", "ok5": "standin_fmax_ok5", "rises5": "standin_fmax_rises5",
             "qmax5": "standin_fmax_qmax5", "ok4": "standin_fmax_ok4",
             "rises4": "standin_fmax_rises4", "ok8": "standin_fmax_ok8"}
PERIODS_NS = [1 / 1.2, 1 / 1.6, 1 / 2.0, 1 / 2.4, 1 / 3.2, 1 / 4.0, 1 / 4.8, 1 / 5.6]


def burst(k):
    """Start and end (ns) of the burst of clock k, counted from 1."""
    start = 0.2 + sum(12 * per + 0.2 for per in PERIODS_NS[:k - 1])
    return start, start + 12 * PERIODS_NS[k - 1]
IDEAL_DIVIDER = """.subckt oc_tspc_div2_1 CLK Q VDD VSS
AIN [CLK] [dclk] adc
AT one dclk null null dq dqn tff
ADAC [dq] [Q] dac
AONE one high
.model high d_pullup
.model adc adc_bridge(in_low=0.599 in_high=0.601 rise_delay=1p fall_delay=1p)
.model tff d_tff(clk_delay=50p rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high=1.2 t_rise={ramp} t_fall={ramp})
.ends"""
FOLLOWER = """.subckt oc_tspc_div2_1 CLK Q VDD VSS
EQ Q VSS CLK VSS 1
.ends"""


@ngspice
@pytest.mark.parametrize("ramp, ghz, qmax5", [("0.35n", 3.2, 1.099), ("0.36n", 2.4, 1.068)],
                         ids=["peak_over_90_percent", "peak_under_90_percent"])
def test_fmax_stops_where_q_no_longer_swings(tmp_path, ramp, ghz, qmax5):
    got = simulate("div2_fmax", IDEAL_DIVIDER.format(ramp=ramp), tmp_path, list(FMAX_ROWS),
                   rows=FMAX_ROWS)
    assert got.pop("qmax5") == pytest.approx(qmax5, abs=2e-3)
    assert got == {"ghz": ghz, "ok4": 1, "rises4": 4, "ok5": int(ghz > 2.4), "rises5": 4, "ok8": 0}


@ngspice
def test_fmax_of_a_q_that_follows_the_clock(tmp_path):
    got = simulate("div2_fmax", FOLLOWER, tmp_path, list(FMAX_ROWS), misses=True, rows=FMAX_ROWS)
    got.pop("qmax5")
    assert got == {"ghz": 0, "ok4": 0, "rises4": 8, "ok5": 0, "rises5": 8, "ok8": 0}


@ngspice
def test_fmax_stops_at_the_first_failing_clock(tmp_path):
    # Q follows the clock in the 2.4 GHz burst only and switches over between windows.
    start, end = burst(4)
    standin = IDEAL_DIVIDER.format(ramp="20p").replace("ADAC [dq] [Q] dac", "ADAC [dq] [qd] dac")
    standin = standin.replace(".ends", f"BQ Q VSS V = (time > {start - 0.1:.4f}n && time < "
                                       f"{end + 0.1:.4f}n) ? v(CLK) : v(qd)\n.ends")
    got = simulate("div2_fmax", standin, tmp_path, list(FMAX_ROWS), rows=FMAX_ROWS)
    got.pop("qmax5")
    assert got == {"ghz": 2.0, "ok4": 0, "rises4": 8, "ok5": 1, "rises5": 4, "ok8": 1}


# ENERGY_400
# Each stand-in is a 1 Mohm resistor across its supply, which draws VDD^2 / R * 2.5 ns =
# 3.6 fJ a cycle at typ and 1.08^2 / 1e6 * 2.5 ns = 2.916 fJ at slow.
ENERGY_ROWS = {"dff": "standin_energy_dff", "dffr": "standin_energy_dffr",
               "div2": "standin_energy_div2", "pshrink": "standin_energy_pshrink"}
RESISTORS = "\n".join(f".subckt {name} {ports}\nR1 VDD VSS 1meg\n.ends" for name, ports in (
    ("oc_tspc_dff_1", "D CLK Q VDD VSS"), ("oc_tspc_dffr_1", "D CLK RESET_B Q VDD VSS"),
    ("oc_tspc_div2_1", "CLK Q VDD VSS"), ("oc_pshrink_1", "A Y VDD VSS")))


@ngspice
@pytest.mark.parametrize("corner, fj", [(TYP, 3.6), (SLOW, 2.916)])
def test_energy_per_cycle_of_a_resistor(tmp_path, corner, fj):
    got = simulate("energy_400", RESISTORS, tmp_path, list(ENERGY_ROWS), corner=corner,
                   rows=ENERGY_ROWS)
    assert got == pytest.approx({cell: fj for cell in ENERGY_ROWS}, rel=1e-3)


# SLOW_CLK
# The deck's clock rises 50 % to 50 % at T0 + ramp / 2 + k * PER, ramp = tclk / 0.6. The
# divider stand-in toggles 0.1 ns after each of these, and the flip-flop stand-ins take 1 at
# edge 17. A bump (edge, V) adds V to Q for 40 ps from 30 ps after the edge.
SLOW_DECK = ROOT / "benches" / "slow_clk.sp"
SLOW_ROWS = {"div2_errors": "standin_slow_div2_errors",
             "dff_volts_hold0": "standin_slow_dff_hold0", "dff_volts_hold1": "standin_slow_dff_hold1",
             "dff_volts": "standin_slow_dff_volts", "dffr_volts_hold0": "standin_slow_dffr_hold0",
             "dffr_volts_hold1": "standin_slow_dffr_hold1", "dffr_volts": "standin_slow_dffr_volts"}
SLOW_HOLD0, SLOW_HOLD1 = 5, 25
SLOW_TCLK = float(re.search(r"^\.param tclk=([0-9.]+)n$", SLOW_DECK.read_text(), re.M).group(1))


def slow_edge(k):
    return 0.5 + SLOW_TCLK / 0.6 / 2 + 2.5 * k


def slow_flop(header, bumps=(), captures=True):
    q = f"v(VDD,VSS)*(time > {slow_edge(17) + 0.1:.4f}n ? 1 : 0)" if captures else "0"
    for k, volts in bumps:
        t = slow_edge(k)
        q += f"\n+ + (time > {t + 0.03:.4f}n && time < {t + 0.07:.4f}n ? {volts} : 0)"
    return f"{header}\nBQ Q VSS V = {q}\n.ends"


def slow_standin(divides=True, dff=(), dffr=(), dff_captures=True):
    toggles = [slow_edge(k) + 0.1 for k in range(35)] if divides else []
    return "\n".join([
        div2(toggles),
        slow_flop(".subckt oc_tspc_dff_1 D CLK Q VDD VSS", dff, dff_captures),
        slow_flop(".subckt oc_tspc_dffr_1 D CLK RESET_B Q VDD VSS", dffr)])


def slow_limit(row):
    config = tomllib.loads((ROOT / "signoff" / "central.toml").read_text())
    (spec,) = [s for s in config["spec"] if s["name"] == row]
    return spec["max"]


@ngspice
def test_slow_clk_largest_window_either_side_of_the_limit(tmp_path):
    # dff: the holding-0 window is larger and just past the limit; dffr: the holding-1
    # window is larger and just inside it
    standin = slow_standin(dff=[(SLOW_HOLD0, 0.121), (SLOW_HOLD1, -0.05)],
                           dffr=[(SLOW_HOLD0, 0.03), (SLOW_HOLD1, -0.119)])
    got = simulate("slow_clk", standin, tmp_path, list(SLOW_ROWS), rows=SLOW_ROWS)
    assert got == pytest.approx({"div2_errors": 0, "dff_volts_hold0": 0.121, "dff_volts_hold1": 0.05,
                                 "dff_volts": 0.121, "dffr_volts_hold0": 0.03,
                                 "dffr_volts_hold1": 0.119, "dffr_volts": 0.119}, abs=1e-4)
    assert got["dff_volts"] > slow_limit("dff_hold_glitch_slow_clk")
    assert got["dffr_volts"] < slow_limit("dffr_hold_glitch_slow_clk")


@ngspice
def test_slow_clk_stuck_divider_and_no_capture(tmp_path):
    got = simulate("slow_clk", slow_standin(divides=False, dff_captures=False), tmp_path,
                   list(SLOW_ROWS), rows=SLOW_ROWS)
    assert got == pytest.approx({"div2_errors": 32, "dff_volts_hold0": 0, "dff_volts_hold1": 1.2,
                                 "dff_volts": 1.2, "dffr_volts_hold0": 0, "dffr_volts_hold1": 0,
                                 "dffr_volts": 0}, abs=1e-4)


def test_slow_clk_runs_at_the_liberty_max_transition():
    found = {}
    for lib in sorted((ROOT / "lib").glob("oc_central_*.lib")):
        library = parse_liberty(lib.read_text())
        for cell in ("oc_tspc_dff_1", "oc_tspc_dffr_1", "oc_tspc_div2_1"):
            clk = library.get_group("cell", cell).get_group("pin", "CLK")
            found[lib.name, cell] = float(clk["max_transition"])
    assert len(found) == 9 and set(found.values()) == {SLOW_TCLK}, found
