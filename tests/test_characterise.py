import json
import os
import re
import shutil
import subprocess

import pytest

from octick.characterise import CharError
from octick.characterise import plan as plans
from octick.characterise.__main__ import main
from octick.characterise.cells import CELLS, SHRINKERS, Cell, Corner, corners, subckt_ports
from octick.characterise.plan import NS, PS, Block, Run, Search, ramp
from octick.characterise.results import Results, energy, worst
from octick.characterise.session import kit_spiceinit, parse, resolution, run, write

from conftest import CASES, ROOT

CHAR = CASES / "char"
TYP = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)


# LOG PARSING

def _blocks():
    block = Block("delay", ["clk"])
    block.runs.append(Run("delay0", [], 1e-9, [], [("cell_rise", "delay0_cell_rise")]))
    block.searches.append(Search("setup0s", [], 1e-9, -1e-10, 1e-10, [], "1", outputs=[("d0", "setup0s_d0")]))
    return [block]


GOOD = """Circuit: oc_tspc_dff_1 delay at typ_1p20V_25C
RESULT delay0 cell_rise 8.29886E-11
RESULT setup0s d0 1.00788E-10
RESULT setup0s oklo 0
RESULT setup0s okhi 1
RESULT setup0s low 2.69E-11
RESULT setup0s value 2.87612E-11
RESULT setup0s probes 9
RESULT session done 1
"""


def test_parse_reads_every_result():
    values = parse(GOOD, _blocks())
    assert values[("delay0", "cell_rise")] == pytest.approx(8.29886e-11)
    assert values[("setup0s", "value")] == pytest.approx(2.87612e-11)


@pytest.mark.parametrize("low, resolved", [(2.405e-10, True), (2.395e-10, False)])
def test_a_bracket_of_four_percent_is_resolved(low, resolved):
    # 4 % of 240 ps is 9.6 ps: a bracket of 9.5 ps up to 250 ps ends the search, and one of
    # 10.5 ps does not
    blocks = _blocks()
    blocks[0].searches[0].hi = 3e-10
    text = GOOD.replace("low 2.69E-11", f"low {low}").replace("value 2.87612E-11", "value 2.5E-10")
    if resolved:
        assert parse(text, blocks)[("setup0s", "low")] == pytest.approx(low)
    else:
        with pytest.raises(CharError, match="not within its resolution"):
            parse(text, blocks)


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("RESULT delay0 cell_rise 8.29886E-11\n", ""), "printed no cell_rise"),
    (GOOD.replace("8.29886E-11", "8.29886E-11x"), "not a number"),
    (GOOD.replace("8.29886E-11", "nan"), "is nan"),
    (GOOD + "RESULT delay0 cell_rise 1e-10\n", "printed twice"),
    (GOOD.replace("RESULT session done 1\n", ""), "did not reach its end"),
    (GOOD.replace("oklo 0", "oklo 1"), "works even at the shortest"),
    (GOOD.replace("okhi 1", "okhi 0"), "fails even at the longest"),
    (GOOD.replace("RESULT setup0s low 2.69E-11\n", ""), "printed no low"),
    (GOOD.replace("RESULT setup0s probes 9\n", ""), "printed no probes"),
    # 1.9 ps is the widest bracket at this boundary, and this one is 1.9612 ps
    (GOOD.replace("low 2.69E-11", "low 2.68E-11"), "not within its resolution"),
    (GOOD.replace("low 2.69E-11", "low 2.9E-11"), "not within its resolution"),
    (GOOD.replace("low 2.69E-11", "low -1.1E-10"), "not within its resolution"),
    (" meas tran delay0_cell_rise trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1 failed!\n" + GOOD,
     "failed"),
    ("Error: &setup0s_tc: no such variable.\n" + GOOD, "no such variable"),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n" + GOOD, "Timestep too small"),
    ("", "did not reach its end"),
])
def test_parse_refuses(text, message):
    with pytest.raises(CharError, match=re.escape(message)):
        parse(text, _blocks())


# WORST OF SIDE STATES

def test_worst_takes_the_largest_in_either_order():
    assert worst([1.0, 2.0], "x") == 2.0
    assert worst([2.0, 1.0], "x") == 2.0
    with pytest.raises(CharError, match="no side state"):
        worst([], "x")


def _results(block, values):
    return Results(CELLS["oc_tspc_dffr_1"], TYP, values, {})


@pytest.mark.parametrize("first, second", [(1e-10, 3e-10), (3e-10, 1e-10)])
def test_pulse_width_is_the_longer_of_two_starts(first, second):
    block = Block("width_clk", ["clk"])
    block.searches = [Search("w0s", [], 0, 0, 1, [], "1", meta={"i": 0, "side": "high", "new": 1}),
                      Search("w1s", [], 0, 0, 1, [], "1", meta={"i": 0, "side": "high", "new": 0})]
    values = {("w0s", "value"): first, ("w1s", "value"): second}
    entry = _results(block, values).pulse_width(block, "CLK", [0.0186])
    assert entry["high"] == [pytest.approx(0.3)]
    assert "low" not in entry


@pytest.mark.parametrize("slow", [0, 1, 2, 3])
def test_clear_delay_is_the_slowest_side_state(slow):
    block = Block("clear", ["reset_b"])
    values = {}
    for state in range(4):
        run_id = f"clear{state}"
        block.runs.append(Run(run_id, [], 0, [], [], meta={"i": 0, "j": 0, "fall_window": 1e-9}))
        values.update({(run_id, "cell_fall"): 2e-10 if state == slow else 1e-10,
                       (run_id, "fall_transition"): 6e-11 if state == 3 - slow else 5e-11,
                       (run_id, "fall_charge"): -1e-15, (run_id, "quiet_current"): 0.0})
    entry = _results(block, values).clear_to_q(block, slews=[0.0186], loads=[0.001])
    assert entry["cell_fall"] == [[pytest.approx(0.2)]]
    assert entry["fall_transition"] == [[pytest.approx(0.06)]]


@pytest.mark.parametrize("first, second", [(-5e-11, 4e-11), (4e-11, -5e-11)])
def test_hold_is_the_longer_of_two_starts(first, second, monkeypatch):
    monkeypatch.setattr("octick.characterise.results.CONSTRAINED_SLEWS", [0.0186])
    monkeypatch.setattr("octick.characterise.results.CONSTRAINT_CLOCK_SLEWS", [0.0186])
    block = Block("hold", ["d", "clk"])
    block.searches = [Search("h0s", [], 0, 0, 1, [], "1", meta={"i": 0, "j": 0, "new": 1}),
                      Search("h1s", [], 0, 0, 1, [], "1", meta={"i": 0, "j": 0, "new": 1})]
    values = {("h0s", "value"): first, ("h1s", "value"): second}
    entry = _results(block, values).constraint(block, "D", "hold_rising", {1: "rise_constraint"})
    assert entry["rise_constraint"] == [[pytest.approx(0.04)]]


def test_a_grid_point_without_a_run_is_refused():
    block = Block("clear", ["reset_b"])
    block.runs.append(Run("clear0", [], 0, [], [], meta={"i": 0, "j": 0, "fall_window": 1e-9}))
    values = {("clear0", "cell_fall"): 1e-10, ("clear0", "fall_transition"): 5e-11,
              ("clear0", "fall_charge"): -1e-15, ("clear0", "quiet_current"): 0.0}
    with pytest.raises(CharError, match="no result"):
        _results(block, values).clear_to_q(block, slews=[0.0186], loads=[0.001, 0.0234])


def test_energy_by_hand():
    # 3.2 fC from a 1.2 V supply, 1 pA of leakage over 2 ns, a 1 fF load charged to 1.2 V
    charge, leakage, window, vdd, load = -3.2e-15, -1e-12, 2e-9, 1.2, 1e-15
    by_hand = 3.84e-15 - 2.4e-21 - 1.44e-15
    assert energy(charge, leakage, window, vdd, load * vdd) == pytest.approx(by_hand, rel=1e-9)


# PLANS AND INPUTS

def test_an_edge_before_time_zero_is_refused():
    planner = plans.Planner(CELLS["oc_tspc_dff_1"], TYP, "bad")
    waves = planner.waves(D=0, CLK=0)
    waves["CLK"].edge(1 * PS, 1)
    planner.run("bad", waves, 1e-9, [], [], q0=0)
    with pytest.raises(CharError, match="starts before 0"):
        planner.done()


def test_a_missing_start_level_is_refused():
    planner = plans.Planner(CELLS["oc_tspc_dffr_1"], TYP, "bad")
    with pytest.raises(CharError, match="RESET_B"):
        planner.waves(D=0, CLK=0)


def test_corners_of_the_locked_limits():
    names = [corner.name for corner in corners()]
    assert names == ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]
    assert corners()[1].res == "wcs"


@pytest.mark.parametrize("text, message", [
    ("kind = 'cells'\n[[corner]]\nname = 'typ'\n", "lacks"),
    ("kind = 'cells'\n[[corner\n", "Expected"),
    ("kind = 'cells'\n", "no \\[\\[corner\\]\\]"),
])
def test_corners_refuse_a_bad_limits_file(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(CharError, match=message):
        corners(path)


def test_ports_need_the_extracted_netlist(tmp_path):
    with pytest.raises(CharError, match="signoff extract"):
        subckt_ports(tmp_path / "missing.spice", "oc_tspc_dff_1")
    netlist = tmp_path / "x.spice"
    netlist.write_text(".subckt other A Y\n.ends\n")
    with pytest.raises(CharError, match="no .subckt oc_tspc_dff_1"):
        subckt_ports(netlist, "oc_tspc_dff_1")


# SEARCHES ON STAND-INS WITH KNOWN BOUNDARIES

DELAY_D = Cell(name="oc_case_delay_d", inputs=("D", "CLK"), data="D", ff={})
DELAY_CLK = Cell(name="oc_case_delay_clk", inputs=("CLK",), ff={})
FLOP = Cell(name="oc_case_flop", inputs=("D", "CLK"), data="D", ff={})
TAU_D = 1.0 * NS
TAU_FLOP = 0.2 * NS
TAU_CLK = 2.9 * NS


def within(found, boundary):
    """A search ends on the working side of its boundary, no farther than its resolution;
    the stand-ins' own edges take up to 1 ps more."""
    return boundary - 1 * PS <= found <= boundary + resolution(boundary, boundary) + 1 * PS


def _search(cell, block, tmp_path):
    session, _ = write(cell, TYP, [block], CHAR / "oc_case_delay.spice", tmp_path / block.name)
    values = parse(run(session), [block])
    return {search.id: values[(search.id, "value")] for search in block.searches}


@pytest.mark.ngspice
def test_setup_search_finds_the_pushout_boundary(tmp_path):
    # Q is D delayed by TAU_D, so clk-to-Q is TAU_D - shift and the nominal one is taken at
    # the bracket's top: the 10 % pushout is crossed at shift = 1.1 hi - 0.1 TAU_D
    block = plans.setup_hold(DELAY_D, TYP, "setup", slews=[0.0186], clock_slews=[0.0186])
    found = _search(DELAY_D, block, tmp_path)
    for search in block.searches:
        boundary = 1.1 * search.hi - 0.1 * TAU_D
        assert within(found[search.id], boundary), search.meta


@pytest.mark.ngspice
def test_hold_search_finds_the_sampling_boundary(tmp_path):
    # The ideal flip-flop samples D TAU_FLOP after the clock edge, so the edge still stores
    # the old D when D's ramp stays within 10 % of VDD of it until then
    block = plans.setup_hold(FLOP, TYP, "hold", slews=[0.0186], clock_slews=[0.0186])
    found = _search(FLOP, block, tmp_path)
    boundary = TAU_FLOP + 0.4 * ramp(0.0186)
    for search in block.searches:
        assert within(found[search.id], boundary), search.meta


def _hold_block(lo=None, hi=None):
    """The stand-in flip-flop's hold search for D rising, with its bracket's ends moved
    after the stimulus is planned."""
    block = plans.setup_hold(FLOP, TYP, "hold", slews=[0.0186], clock_slews=[0.0186])
    block.searches = [s for s in block.searches if s.meta["new"] == 1]
    (search,) = block.searches
    search.lo = search.lo if lo is None else lo
    search.hi = search.hi if hi is None else hi
    return block, search


HOLD_BOUNDARY = TAU_FLOP + 0.4 * ramp(0.0186)


@pytest.mark.ngspice
@pytest.mark.parametrize("end", ["lo", "hi"])
def test_search_finds_a_boundary_at_either_end(tmp_path, end):
    # 1.5 ps inside the bracket, past the stand-in's own 1 ps: from the low end no run fails
    # until the short end itself, and from the high end every run fails but the long end
    if end == "lo":
        block, search = _hold_block(lo=HOLD_BOUNDARY - 1.5 * PS)
    else:
        block, search = _hold_block(hi=HOLD_BOUNDARY + 1.5 * PS)
    session, _ = write(FLOP, TYP, [block], CHAR / "oc_case_delay.spice", tmp_path / block.name)
    values = parse(run(session), [block])
    assert within(values[(search.id, "value")], HOLD_BOUNDARY)
    if end == "hi":
        assert values[(search.id, "value")] == pytest.approx(search.hi)


@pytest.mark.ngspice
@pytest.mark.parametrize("end, message", [("lo", "works even at the shortest"),
                                          ("hi", "fails even at the longest")])
def test_search_refuses_a_bracket_that_does_not_hold(tmp_path, end, message):
    # the boundary 2 ps outside the bracket, past the stand-in's own 1 ps
    if end == "lo":
        block, search = _hold_block(lo=HOLD_BOUNDARY + 2 * PS)
    else:
        block, search = _hold_block(hi=HOLD_BOUNDARY - 2 * PS)
    session, _ = write(FLOP, TYP, [block], CHAR / "oc_case_delay.spice", tmp_path / block.name)
    with pytest.raises(CharError, match=message):
        parse(run(session), [block])


def test_a_search_starts_each_run_at_its_earliest_edge():
    # setup: D leads the clock edge by shift, so D starts first for a positive shift and
    # the clock for a negative one; either is moved to where D starts at the long end
    block = plans.setup_hold(DELAY_D, TYP, "setup", slews=[0.0186], clock_slews=[0.0186])
    search = block.searches[0]
    r = ramp(0.0186)
    clock = [t for t, m in search.starts if m == 0][0]
    assert search.earliest == pytest.approx(clock - search.hi)
    assert search.first(search.hi) - search.earliest == 0
    assert search.first(-1e-10) - search.earliest == pytest.approx(search.hi)
    assert search.first(5e-11) - search.earliest == pytest.approx(search.hi - 5e-11)
    assert clock == pytest.approx(0.1 * NS + search.hi + r / 2)


def test_the_period_search_ends_each_run_at_its_eighth_period():
    block = plans.min_period(CELLS["oc_tspc_div2_1"], TYP, 0.0186)
    (search,) = block.searches
    t0 = 0.1 * NS + ramp(0.0186)
    assert search.tstop + search.stop_shift * 4e-10 == pytest.approx(t0 + 8 * 4e-10)
    assert search.first(search.lo) == search.first(search.hi) == search.earliest


@pytest.mark.ngspice
def test_pulse_width_search_finds_the_ten_percent_boundary(tmp_path):
    # Q is CLK delayed by TAU_CLK and must still be within 10 % of VDD at the last check
    block = plans.pulse_width(DELAY_CLK, TYP, "CLK", [0.174])
    block.searches = [s for s in block.searches if s.meta["side"] == "high" and s.meta["new"] == 1]
    found = _search(DELAY_CLK, block, tmp_path)
    r = ramp(0.174)
    (search,) = block.searches
    boundary = search.hi + 0.9 * r + plans.WATCH - 10 * PS - TAU_CLK
    assert within(found[search.id], boundary)


# A KNOWN MISS

# The low-pulse search of oc_tspc_div2_1 at ff with a 0.6408 ns clock transition ends near
# 0.41 ns, yet single runs fail at 0.474, 0.50 and 0.55 ns and work again from 0.575 ns: the
# criterion is not monotonic there. That edge is past CLK's max_transition of 0.3294 ns,
# and no check looks for such a gap inside it. The row project:char:div2_low_pulse_ff of
# signoff/pending holds it open.
@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, reason="project:char:div2_low_pulse_ff in signoff/pending")
def test_div2_low_pulse_above_its_liberty_width_divides(tmp_path):
    netlist = ROOT / "build" / "extracted" / "oc_tspc_div2_1.spice"
    assert netlist.is_file(), f"{netlist} is missing: run `make char` first"
    fast = [corner for corner in corners() if corner.process == "ff"][0]
    block = plans.pulse_width(CELLS["oc_tspc_div2_1"], fast, "CLK", [0.0186, 0.6408])
    block.searches = [s for s in block.searches if s.meta == {"i": 1, "side": "low", "new": 1}]
    (search,) = block.searches
    search.lo, search.hi = 0.41 * NS, 0.50 * NS
    session, _ = write(CELLS["oc_tspc_div2_1"], fast, [block], netlist, tmp_path / "width")
    parse(run(session), [block])


# A SECOND SIMULATION

@pytest.mark.ngspice
def test_clk_to_q_against_a_1ps_run(tmp_path):
    # The typical oc_tspc_dff_1 entry at CLK transition 0.0966 ns and 0.0234 pF against a
    # deck written apart from the templates, at 1 ps steps
    result = ROOT / "build" / "char" / "typ_1p20V_25C" / "oc_tspc_dff_1.json"
    assert result.is_file(), f"{result} is missing: run `make char` first"
    data = json.loads(result.read_text())
    (arc,) = [t for t in data["tables"] if t["related_pin"] == "CLK"]
    i, j = arc["index_1"].index(0.0966), arc["index_2"].index(0.0234)

    deck = tmp_path / "run.sp"
    text = (CHAR / "clk_to_q_1ps.sp").read_text()
    netlist = ROOT / "build" / "extracted" / "oc_tspc_dff_1.spice"
    deck.write_text(text.replace("../../../build/extracted/oc_tspc_dff_1.spice", str(netlist)))
    shutil.copy(kit_spiceinit(), tmp_path / ".spiceinit")
    out = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                         env={**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    figures = {}
    for name in ("cell_rise", "cell_fall"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", out.stdout, re.M)
        assert match, f"the 1 ps run printed no {name}:\n{out.stdout[-2000:]}"
        figures[name] = float(match.group(1)) / NS
    assert arc["cell_rise"][i][j] == pytest.approx(figures["cell_rise"], rel=0.02)
    assert arc["cell_fall"][i][j] == pytest.approx(figures["cell_fall"], rel=0.02)


def _second_run(tmp_path, case, **values):
    text = (CHAR / case).read_text()
    for key, value in values.items():
        text = text.replace(key, value)
    deck = tmp_path / "run.sp"
    deck.write_text(text)
    shutil.copy(kit_spiceinit(), tmp_path / ".spiceinit")
    out = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                         env={**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    figures = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", out.stdout, re.M))
    return {key: float(value) for key, value in figures.items() if key.isidentifier()}, out.stdout


def _result(cell):
    path = ROOT / "build" / "char" / "typ_1p20V_25C" / f"{cell}.json"
    assert path.is_file(), f"{path} is missing: run `make char` first"
    return json.loads(path.read_text())


@pytest.mark.ngspice
@pytest.mark.parametrize("factor, divides", [(1.1, True), (0.9, False)])
def test_min_period_against_a_second_run(tmp_path, factor, divides):
    # oc_tspc_div2_1 divides at 1.1 times its minimum period and not at 0.9 times it
    period = _result("oc_tspc_div2_1")["min_period"]["CLK"]["value"] * factor
    netlist = str(ROOT / "build" / "extracted" / "oc_tspc_div2_1.spice")
    figures, log = _second_run(tmp_path, "div2_period.sp", NETLIST=netlist, PERIOD=f"{period:.6g}n")
    samples = [figures.get(f"q{k}") for k in range(1, 9)]
    assert None not in samples, log[-2000:]
    right = all((q > 1.08) if k % 2 else (q < 0.12) for k, q in zip(range(2, 10), samples))
    assert right == divides, samples


@pytest.mark.ngspice
def test_leakage_against_a_second_run(tmp_path):
    # the state !CLK&!D&!Q of oc_tspc_dff_1, from DC inputs and a later, longer window
    (entry,) = [s for s in _result("oc_tspc_dff_1")["leakage"] if s["when"] == "!CLK&!D&!Q"]
    netlist = str(ROOT / "build" / "extracted" / "oc_tspc_dff_1.spice")
    figures, log = _second_run(tmp_path, "dff_leakage.sp", NETLIST=netlist)
    assert "current" in figures, log[-2000:]
    second = -1.2 * figures["current"] / 1e-12
    assert second / 1.5 <= entry["power"] <= second * 1.5, (entry["power"], second)


# PULSE SHRINKER

SHRINKER = SHRINKERS["oc_pshrink_1"]
PULSE_KEYS = ["cell_rise", "rise_transition", "cell_fall", "fall_transition", "peak", "quiet"]
PULSE_LOG = """Circuit: oc_pshrink_1 pulse at typ_1p20V_25C
RESULT pulse0 cell_rise 2.08871E-10
RESULT pulse0 rise_transition 2.11012E-10
RESULT pulse0 cell_fall 1.35626E-09
RESULT pulse0 fall_transition 1.19314E-10
RESULT pulse0 peak 1.19057
RESULT pulse0 quiet 0.0256299
RESULT session done 1
"""


def _pulse_block():
    return plans.pulse_arcs(SHRINKER, TYP, [0.0186], [0.0234])


def test_pulse_results_read_from_a_log():
    block = _pulse_block()
    assert [key for key, _ in block.runs[0].outputs] == PULSE_KEYS
    rise, fall = Results(SHRINKER, TYP, parse(PULSE_LOG, [block]), {}).pulse(block, [0.0186], [0.0234])
    assert (rise["timing_type"], rise["timing_sense"]) == ("combinational_rise", "positive_unate")
    assert (fall["timing_type"], fall["timing_sense"]) == ("combinational_fall", "negative_unate")
    assert rise["pin"] == fall["pin"] == "Y" and rise["related_pin"] == fall["related_pin"] == "A"
    assert rise["cell_rise"] == [[pytest.approx(0.208871)]]
    assert rise["rise_transition"] == [[pytest.approx(0.211012)]]
    assert fall["cell_fall"] == [[pytest.approx(1.35626)]]
    assert fall["fall_transition"] == [[pytest.approx(0.119314)]]
    assert "cell_fall" not in rise and "cell_rise" not in fall


@pytest.mark.parametrize("text, message", [
    (PULSE_LOG.replace("RESULT pulse0 cell_fall 1.35626E-09\n", ""), "printed no cell_fall"),
    (PULSE_LOG.replace("RESULT pulse0 quiet 0.0256299\n", ""), "printed no quiet"),
    (PULSE_LOG.replace("1.35626E-09", "1.35626E-09ns"), "not a number"),
    (PULSE_LOG.replace("peak 1.19057", "peak -"), "not a number"),
    (PULSE_LOG + "RESULT pulse0 cell_rise 2.1E-10\n", "printed twice"),
    (" meas tran pulse0_cell_rise trig v(a) val=0.6 rise=1 targ v(y) val=0.6 rise=1 failed!\n"
     + PULSE_LOG, "failed"),
])
def test_pulse_parse_refuses(text, message):
    with pytest.raises(CharError, match=re.escape(message)):
        parse(text, [_pulse_block()])


def _pulse(peak, quiet):
    block = _pulse_block()
    values = parse(PULSE_LOG, [block])
    values[("pulse0", "peak")] = peak
    values[("pulse0", "quiet")] = quiet
    return Results(SHRINKER, TYP, values, {}).pulse(block, [0.0186], [0.0234])


def test_pulse_peak_limit():
    _pulse(0.9 * 1.2 + 1e-4, 0.0)
    with pytest.raises(CharError, match="short of 90 % of VDD"):
        _pulse(0.9 * 1.2 - 1e-4, 0.0)


def test_pulse_quiet_limit():
    _pulse(1.2, 0.1 * 1.2 - 1e-4)
    with pytest.raises(CharError, match="above 10 % of VDD"):
        _pulse(1.2, 0.1 * 1.2 + 1e-4)


def test_pulse_grid_point_without_a_run_is_refused():
    block = _pulse_block()
    values = parse(PULSE_LOG, [block])
    with pytest.raises(CharError, match="no result"):
        Results(SHRINKER, TYP, values, {}).pulse(block, [0.0186], [0.0234, 0.033])


def test_pulse_input_capacitance():
    block = plans.pulse_pin(SHRINKER, TYP, 0.0966)
    values = {("pin_a0", "rise_input"): -6.0e-15, ("pin_a0", "fall_input"): 5.4e-15}
    capacitance = Results(SHRINKER, TYP, values, {}).capacitance(block)
    assert capacitance["rise"] == pytest.approx(0.005) and capacitance["fall"] == pytest.approx(0.0045)


def test_pulse_stimulus_falls_after_the_pulse():
    # A rises from a DC low and falls PULSE_HOLD after its rising ramp ends; Y is watched
    # to the end of A's falling ramp and beyond
    (run,) = _pulse_block().runs
    params = dict(run.params)
    r = ramp(0.0186)
    rise, fall = float(params["a_t1"]), float(params["a_t2"])
    assert params["a_v0"] == "0" and params["a_v1"] == "1" and params["a_v2"] == "0"
    assert fall - r / 2 == pytest.approx(rise + r / 2 + plans.PULSE_HOLD)
    assert run.tstop == pytest.approx(fall + r / 2 + plans.PULSE_WATCH)


def test_pulse_decks_set_no_internal_node(tmp_path):
    # the shrinker's decks set no node by .ic, and a clocked cell's still set qb
    netlist = tmp_path / "oc_pshrink_1.spice"
    netlist.write_text(".subckt oc_pshrink_1 A Y VDD VSS\n.ends\n")
    _, decks = write(SHRINKER, TYP, [_pulse_block()], netlist, tmp_path / "shrinker")
    text = decks["pulse"].read_text()
    assert ".ic" not in text and "XDUT a y vdd vss oc_pshrink_1" in text
    block = plans.min_period(DELAY_CLK, TYP, 0.0186)
    _, decks = write(DELAY_CLK, TYP, [block], CHAR / "oc_case_delay.spice", tmp_path / "clocked")
    assert ".ic v(xdut.qb)={vdd*qb0}" in decks["period"].read_text().splitlines()


def test_shrinker_is_characterised_by_name(tmp_path, capsys):
    assert main(["oc_pshrink_1", "--corner", "nokit", "--out", str(tmp_path)]) == 2
    assert "no corner nokit" in capsys.readouterr().err
    assert main(["oc_pshrink_2", "--out", str(tmp_path)]) == 2
    assert "no characterisation for oc_pshrink_2" in capsys.readouterr().err


@pytest.mark.ngspice
def test_pulse_against_a_1ps_run(tmp_path):
    # The typical entry at A transition 0.0966 ns and 0.0234 pF against a deck written apart
    # from the templates, with 12 ns of recovery before the edge instead of a DC start
    data = _result("oc_pshrink_1")
    rise, fall = data["tables"]
    i, j = rise["index_1"].index(0.0966), rise["index_2"].index(0.0234)
    netlist = str(ROOT / "build" / "extracted" / "oc_pshrink_1.spice")
    figures, log = _second_run(tmp_path, "pshrink_lead.sp", NETLIST=netlist)
    assert {"lead", "pulse_end", "rise_charge"} <= set(figures), log[-2000:]
    assert rise["cell_rise"][i][j] == pytest.approx(figures["lead"] / NS, rel=0.02)
    assert fall["cell_fall"][i][j] == pytest.approx(figures["pulse_end"] / NS, rel=0.02)
    capacitance = abs(figures["rise_charge"]) / 1.2 / 1e-12
    assert data["capacitance"]["A"]["rise"] == pytest.approx(capacitance, rel=0.05)


@pytest.mark.ngspice
@pytest.mark.parametrize("level, when", [(0, "!A"), (1, "A")])
def test_pulse_leakage_against_a_second_run(tmp_path, level, when):
    (entry,) = [s for s in _result("oc_pshrink_1")["leakage"] if s["when"] == when]
    netlist = str(ROOT / "build" / "extracted" / "oc_pshrink_1.spice")
    figures, log = _second_run(tmp_path, "pshrink_leakage.sp", NETLIST=netlist, LEVEL=str(level))
    assert {"supply", "input"} <= set(figures), log[-2000:]
    second = -1.2 * (figures["supply"] + level * figures["input"]) / 1e-12
    assert second / 1.5 <= entry["power"] <= second * 1.5, (entry["power"], second)
