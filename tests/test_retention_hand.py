import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass

import pytest

from conftest import CASES, ROOT, ValuesError, read_values
from octick.characterise.session import kit_spiceinit

HAND = CASES / "retention"
VALUES = ROOT / "build" / "signoff" / "central" / "spec" / "values.csv"
WHERE = "fast_1p32V_m40C temp=125"
VDD = 1.32  # V, ff
FACTOR = 1.5
GUARD_S = 300  # crash guard only, a run takes about a second


class HandError(Exception):
    pass


# HAND MODEL
# A floating node takes C dV / I to move by dV, so with I from a DC sweep of the node held at
# each level the time is C times the integral of dV / I. The current at the stored level alone
# is not enough, because DIBL lowers an off device's current as its drain-source voltage
# falls. The divider's X takes in 5.4 nA at 0 V and 2.2 nA at VDD/2, and the stored level
# alone gave half the bench's time.
#
# The divider's X with CLK high moves from its stored 0 to VDD/2. In the flip-flops with CLK
# high and D dropped, X holds a 1 while PL, which gates X's pull-down, floats up from 0. PL
# first climbs back from the dip that D's fall couples into it, then to the level v at which
# X loses VDD/2 within C_X (VDD/2) / I_X(v), and also makes up what X's fall couples back at
# v. I_X is taken at X's stored level, since that part is short. The least total over v is
# the estimate.

def climb(c_node, table, start, stop):
    """C times the integral of dV / I from start to stop, with I piecewise linear in V between
    the sweep's points [(V, I)]."""
    points = sorted(table)
    if c_node <= 0:
        raise HandError(f"C = {c_node:g} F must be positive")
    if not points or start < points[0][0] or stop > points[-1][0] or start > stop:
        raise HandError(f"{start:g} to {stop:g} V lies outside the sweep")
    if min(current for _, current in points) <= 0:
        raise HandError("the sweep holds a current that does not move the node toward its loss")
    seconds = 0.0
    for (v0, i0), (v1, i1) in zip(points, points[1:]):
        low, high = max(v0, start), min(v1, stop)
        if high <= low:
            continue

        def at(v):
            return i0 + (i1 - i0) * (v - v0) / (v1 - v0)

        seconds += (high - low) * (1 / at(low) + 1 / at(high)) / 2
    return c_node * seconds


def current_at(table, level):
    return min(table, key=lambda point: abs(point[0] - level))[1]


def chain_time(c_gate, dip, back, gate_table, c_node, swing, node_table):
    """The least time over the gate levels v of node_table, [(v, I_X at v)], and the v that
    gives it. dip and back are the couplings into the gate node in volts."""
    if not node_table:
        raise HandError("the leakage sweep is empty")
    times = []
    for level, i_node in node_table:
        if level < 0:
            continue
        if i_node <= 0:
            raise HandError(f"X draws {i_node:g} A with PL at {level:g} V, so it would not fall")
        gate = climb(c_gate, gate_table, -dip, level) + c_gate * back / current_at(gate_table, level)
        times.append((gate + c_node * swing / i_node, level))
    if not times:
        raise HandError("the leakage sweep holds no gate level of 0 V or more")
    return min(times)


def within(bench, hand, factor=FACTOR):
    return hand / factor <= bench <= hand * factor


# EXTRACTED NETLIST

def subckt_body(text, cell):
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\s[^\n]*\n(.*?)^\.ends", text)
    if not match:
        raise HandError(f"the netlist has no subcircuit {cell}")
    return match[1]


def wiring(body, node, other=None):
    """The capacitors of the body on node, or between node and other. One must be found."""
    total, found = 0.0, 0
    for line in body.splitlines():
        parts = line.split()
        if not parts or parts[0][0].lower() != "c":
            continue
        if len(parts) < 4:
            raise HandError(f"capacitor line {line!r} has no value")
        ends = {parts[1].lower(), parts[2].lower()}
        if node in ends and (other is None or other in ends):
            try:
                total += float(parts[3])
            except ValueError:
                raise HandError(f"capacitor line {line!r} has no number for its value") from None
            found += 1
    if not found:
        raise HandError(f"no capacitor lies on {node}" + (f" and {other}" if other else ""))
    return total


def without_capacitors(body):
    return "\n".join(line for line in body.splitlines()
                     if not line.split() or line.split()[0][0].lower() != "c")


# NGSPICE

def simulate(folder, deck, devices):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_spiceinit(), folder / ".spiceinit")
    (folder / "devices.spice").write_text(devices + "\n")
    (folder / "run.sp").write_text((HAND / deck).read_text().replace("DEVICES", "devices.spice"))
    env = {**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          errors="replace", env=env, stdin=subprocess.DEVNULL, timeout=GUARD_S)
    log = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"(?im)^\s*error\b|simulation\(s\) aborted", log):
        raise HandError(f"ngspice failed on {deck}:\n{log[-3000:]}")
    return results(log, deck)


def results(log, deck):
    found = {}
    for name, value in re.findall(r"(?m)^RESULT (\w+) (\S+)\s*$", log):
        try:
            found[name] = float(value)
        except ValueError:
            raise HandError(f"{deck} printed {name} = {value!r}") from None
    if found.get("done") != 1:
        raise HandError(f"{deck} did not reach its end:\n{log[-3000:]}")
    return found


def sweep_table(path, vectors):
    """[(V, one value a vector...)] from wrdata of vectors over one sweep."""
    rows = []
    for line in path.read_text().splitlines():
        try:
            numbers = [float(word) for word in line.split()]
        except ValueError:
            raise HandError(f"{path.name}: {line!r} holds a word that is no number") from None
        if len(numbers) != 2 * vectors or len(set(numbers[0::2])) != 1:
            raise HandError(f"{path.name}: {line!r} is not a row of the sweep")
        rows.append((numbers[0], *numbers[1::2]))
    if not rows:
        raise HandError(f"{path.name} is empty")
    return rows


# BENCH FIGURE

def bench_hold_ns(row):
    if not VALUES.is_file():
        raise HandError(f"{VALUES} is missing: run `signoff run signoff/central.toml` first")
    mhz = read_values(VALUES.read_text(), [row], WHERE, "layout")[row]
    if mhz <= 0:
        raise HandError(f"{row} is {mhz:g} MHz at {WHERE}")
    return 1e3 / (2 * mhz)


# CELLS

@dataclass
class Cell:
    name: str
    row: str
    decks: str
    chain: bool


CELLS = [
    Cell("oc_tspc_dff_1", "dff_fmin", "dff", True),
    Cell("oc_tspc_dffr_1", "dffr_fmin", "dffr", True),
    Cell("oc_tspc_div2_1", "div2_fmin", "div2", False),
]


def hand_ns(cell, folder):
    """The estimate in ns, and its terms for the message."""
    netlist = ROOT / "build" / "extracted" / f"{cell.name}.spice"
    if not netlist.is_file():
        raise HandError(f"{netlist} is missing: run `make extract` first")
    body = subckt_body(netlist.read_text(), cell.name)
    caps = simulate(folder / "cap", f"{cell.decks}_cap.sp", without_capacitors(body))
    simulate(folder / "leak", f"{cell.decks}_leak.sp", body)
    c_node = caps["c_node"] + wiring(body, "x")
    if not cell.chain:
        table = [(v, i_node) for v, i_node in sweep_table(folder / "leak" / "leak.txt", 1)]
        seconds = climb(c_node, table, 0.0, VDD / 2)
        return seconds * 1e9, (f"C_X {c_node * 1e15:.3f} fF, I_X {current_at(table, 0) * 1e9:.3f} "
                               f"nA at 0 V and {current_at(table, VDD / 2) * 1e9:.3f} nA at VDD/2")

    table = sweep_table(folder / "leak" / "leak.txt", 2)
    c_gate = caps["c_gate"] + wiring(body, "pl")
    dip = VDD * (caps["c_gate_d"] + wiring(body, "pl", "d")) / c_gate
    back = VDD / 2 * (caps["c_gate_node"] + wiring(body, "pl", "x")) / c_gate
    gate_table = [(v, i_gate) for v, _, i_gate in table]
    seconds, level = chain_time(c_gate, dip, back, gate_table, c_node, VDD / 2,
                                [(v, i_node) for v, i_node, _ in table])
    return seconds * 1e9, (f"C_PL {c_gate * 1e15:.3f} fF, dip {dip:.3f} V, back {back:.3f} V, "
                           f"I_PL {current_at(gate_table, 0) * 1e9:.3f} nA at 0 V, "
                           f"C_X {c_node * 1e15:.3f} fF, PL level {level:.3f} V")


@pytest.mark.ngspice
@pytest.mark.parametrize("cell", CELLS, ids=[cell.name for cell in CELLS])
def test_retention_against_hand_calculation(tmp_path, cell):
    bench = bench_hold_ns(cell.row)
    hand, terms = hand_ns(cell, tmp_path)
    assert within(bench, hand), f"bench {bench:.4g} ns, hand {hand:.4g} ns ({terms})"


# THE CHECK'S OWN CASES

@pytest.mark.parametrize("bench, hand, holds", [
    (149, 100, True), (151, 100, False), (100, 149, True), (100, 151, False),
], ids=["bench_1.49x", "bench_1.51x", "hand_1.49x", "hand_1.51x"])
def test_factor_either_way(bench, hand, holds):
    assert within(bench, hand) == holds


@pytest.mark.parametrize("table", [
    [(0.0, 2e-9), (0.5, 1e-9), (1.0, 1e-9)],
    [(1.0, 1e-9), (0.5, 1e-9), (0.0, 2e-9)],
], ids=["rising", "falling"])
def test_climb_integrates_dv_over_i(table):
    # 1 fF. The current falls from 2 nA at 0 V to 1 nA at 0.5 V, so 0 to 0.5 V takes
    # 0.5 V (1/2 + 1/1) / 2 per nA = 375 ns, and 0.5 to 1 V at 1 nA takes 500 ns.
    assert climb(1e-15, table, 0.0, 0.5) == pytest.approx(1e-15 * 0.5 * 0.75 / 1e-9)
    assert climb(1e-15, table, 0.5, 1.0) == pytest.approx(500e-9)
    assert climb(1e-15, table, 0.25, 0.75) == pytest.approx(1e-15 * 0.25 * (1 / 1.5 + 1) / 2 / 1e-9 + 250e-9)


@pytest.mark.parametrize("node_table", [
    [(0.1, 1e-9), (0.2, 1e-8)],
    [(0.2, 1e-8), (0.1, 1e-9)],
], ids=["rising", "falling"])
def test_chain_takes_the_least_total(node_table):
    # 1 fF, a gate current of 1 nA and no coupling: 100 + 660 ns at 0.1 V, 200 + 66 ns at 0.2 V
    gate = [(-0.3, 1e-9), (0.66, 1e-9)]
    seconds, level = chain_time(1e-15, 0.0, 0.0, gate, 1e-15, VDD / 2, node_table)
    assert level == 0.2 and seconds == pytest.approx(266e-9)


def test_chain_counts_dip_and_back():
    # The gate climbs 0.132 V more from the dip, and 0.132 V more for the back coupling
    gate = [(-0.3, 1e-9), (0.66, 1e-9)]
    seconds, _ = chain_time(1e-15, 0.132, 0.132, gate, 1e-15, VDD / 2, [(0.1, 1e-8)])
    assert seconds == pytest.approx((0.1 + 0.132 + 0.132) * 1e-6 + 66e-9)


GATE = [(-0.3, 1e-9), (0.66, 1e-9)]


@pytest.mark.parametrize("call, message", [
    (lambda: climb(1e-15, [(0.0, 1e-9), (0.66, 0.0)], 0.0, 0.66), "does not move"),
    (lambda: climb(1e-15, [(0.0, 1e-9), (0.66, -1e-9)], 0.0, 0.66), "does not move"),
    (lambda: climb(1e-15, [(0.0, 1e-9), (0.65, 1e-9)], 0.0, 0.66), "outside the sweep"),
    (lambda: climb(0.0, [(0.0, 1e-9), (0.66, 1e-9)], 0.0, 0.66), "must be positive"),
    (lambda: chain_time(1e-15, 0.31, 0.0, GATE, 1e-15, 0.66, [(0.1, 1e-8)]), "outside the sweep"),
    (lambda: chain_time(1e-15, 0.0, 0.0, GATE, 1e-15, 0.66, []), "empty"),
    (lambda: chain_time(1e-15, 0.0, 0.0, GATE, 1e-15, 0.66, [(-0.1, 1e-8)]), "no gate level"),
    (lambda: chain_time(1e-15, 0.0, 0.0, GATE, 1e-15, 0.66, [(0.1, -1e-9)]), "would not fall"),
], ids=["no_current", "current_away", "past_the_sweep", "no_capacitance", "dip_past_the_sweep",
        "empty_sweep", "only_negative_levels", "node_current_away"])
def test_model_refuses(call, message):
    with pytest.raises(HandError, match=message):
        call()


BODY = "X0 x pl n2 VSS sg13_lv_nmos w=0.3u l=0.13u\nCw0 pl x 1.2e-16\nCw1 VDD x 2e-16\nCw2 D pl 5e-17\n"


def test_wiring_sums_the_node():
    assert wiring(BODY, "x") == pytest.approx(3.2e-16)
    assert wiring(BODY, "pl", "x") == pytest.approx(1.2e-16)
    assert wiring(BODY, "pl", "d") == pytest.approx(5e-17)
    assert "Cw" not in without_capacitors(BODY)


@pytest.mark.parametrize("body, node, message", [
    (BODY, "qb", "no capacitor"),
    (BODY.replace("VDD x 2e-16", "VDD x 2e-16f"), "x", "no number"),
    (BODY.replace(" 5e-17", ""), "pl", "no value"),
], ids=["missing_node", "garbled_value", "short_line"])
def test_wiring_refuses(body, node, message):
    with pytest.raises(HandError, match=message):
        wiring(body, node)


def test_subckt_missing():
    with pytest.raises(HandError, match="no subcircuit"):
        subckt_body(".subckt other A B\n.ends\n", "oc_tspc_dff_1")


@pytest.mark.parametrize("log, message", [
    ("RESULT c_node 1e-15\n", "did not reach"),
    ("RESULT c_node 1.0e-15x\nRESULT done 1\n", "printed c_node"),
    ("", "did not reach"),
], ids=["no_end", "garbled", "empty"])
def test_results_refuse(log, message):
    with pytest.raises(HandError, match=message):
        results(log, "deck.sp")


def test_sweep_table_reads_two_vectors(tmp_path):
    path = tmp_path / "leak.txt"
    path.write_text(" -3.000000e-01  1.0e-09 -3.000000e-01  6.0e-09\n 0.0  2.0e-09  0.0  5.0e-09\n")
    assert sweep_table(path, 2) == [(-0.3, 1e-9, 6e-9), (0.0, 2e-9, 5e-9)]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" 0.0 1e-9 0.0 5e-9\n 0.005 1e-9 0.01 5e-9\n", "not a row"),
    (" 0.0 1e-9 0.0\n", "not a row"),
    (" 0.0 1e-9 0.0 5e-9x\n", "no number"),
], ids=["empty", "two_sweeps", "short_row", "garbled"])
def test_sweep_table_refuses(tmp_path, text, message):
    path = tmp_path / "leak.txt"
    path.write_text(text)
    with pytest.raises(HandError, match=message):
        sweep_table(path, 2)


def test_bench_figure_missing(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "VALUES", tmp_path / "values.csv")
    with pytest.raises(HandError, match="is missing"):
        bench_hold_ns("dff_fmin")
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n"
                                         f"dff_fmin,{WHERE},4.26,MHz,layout\n"
                                         f"dffr_fmin,{WHERE},4.26,MHz,schematic\n")
    assert bench_hold_ns("dff_fmin") == pytest.approx(1e3 / 8.52)
    with pytest.raises(ValuesError, match="no dffr_fmin at fast_1p32V_m40C temp=125 on the layout"):
        bench_hold_ns("dffr_fmin")
    with pytest.raises(ValuesError, match="no div2_fmin"):
        bench_hold_ns("div2_fmin")
