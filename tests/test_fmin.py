import importlib.util
import os
import re
import subprocess
import sys
import tomllib

import pytest

from conftest import CASES, ROOT

SCRIPT = ROOT / "benches" / "fmin.py"
LOGS = CASES / "fmin"
PARK_NS = 1e7

# dff.txt and div2.txt are the measures from the logs of fmin_dff and fmin_div2 at ff and 125 C
DFF = (LOGS / "dff.txt").read_text()
DIV2 = (LOGS / "div2.txt").read_text()


def post(tmp_path, log, cell="dff"):
    """The exit code, the figures and the other printed lines of benches/fmin.py on the log."""
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    done = subprocess.run([sys.executable, str(SCRIPT), cell], cwd=ROOT, capture_output=True,
                          text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    lines = [line for line in done.stdout.splitlines() if " = " not in line]
    return done.returncode, figures, lines, done.stderr


def measured(log, name, seconds):
    """The log with the measure name set to seconds."""
    edited, count = re.subn(rf"(?m)^{name}( *=  )\S+", rf"{name}\g<1>{seconds:e}", log)
    assert count == 1, name
    return edited


def failed(log, name):
    """The log with the measure name failed as ngspice prints it."""
    edited, count = re.subn(rf"(?m)^{name} *=.*$",
                            f"Error: measure  {name}  trig(TARG) : out of interval", log)
    assert count == 1, name
    return edited


def dropped(log, *names):
    for name in names:
        log, count = re.subn(rf"(?m)^(Error: measure  )?{name}\b.*\n", "", log)
        assert count == 1, name
    return log


def ns(figures):
    return figures["t_hold_ns"], figures["mhz"]


# SHORTEST HOLD

def test_dff_run(tmp_path):
    code, figures, lines, _ = post(tmp_path, DFF)
    assert code == 0
    assert ns(figures) == pytest.approx((117.2997, 1e3 / (2 * 117.2997)), rel=1e-5)
    assert lines[0] == "set by hi1d, CLK parked high holding 1, D dropped: Q left its rail by 10 % of VDD"
    assert lines[1].startswith("note: lo0, hi0, hi1 did not cross within the park of 1e+07 ns")


@pytest.mark.parametrize("lo1, hi1d, case", [
    (100e-9, 117.2997e-9, "lo1"),
    (130e-9, 117.2997e-9, "hi1d"),
], ids=["earlier_case_shorter", "later_case_shorter"])
def test_shortest_case_either_order(tmp_path, lo1, hi1d, case):
    log = measured(measured(DFF, "hold_lo1_q", lo1), "hold_hi1d_q", hi1d)
    code, figures, lines, _ = post(tmp_path, log)
    assert code == 0
    assert figures["t_hold_ns"] == pytest.approx(min(lo1, hi1d) * 1e9, rel=1e-5)
    assert lines[0].startswith(f"set by {case},")


@pytest.mark.parametrize("node, q, how", [
    (110e-9, 117.2997e-9, "its holding node crossed VDD/2"),
    (121.0865e-9, 117.2997e-9, "Q left its rail by 10 % of VDD"),
], ids=["node_first", "q_first"])
def test_earlier_criterion_either_order(tmp_path, node, q, how):
    log = measured(measured(DFF, "hold_hi1d_node", node), "hold_hi1d_q", q)
    code, figures, lines, _ = post(tmp_path, log)
    assert code == 0
    assert figures["t_hold_ns"] == pytest.approx(min(node, q) * 1e9, rel=1e-5)
    assert lines[0].endswith(how)


def test_one_criterion_crossed(tmp_path):
    # Q moved less than 10 % of VDD while the node crossed
    code, figures, lines, _ = post(tmp_path, failed(DFF, "hold_hi1d_q"))
    assert code == 0
    assert figures["t_hold_ns"] == pytest.approx(121.0865, rel=1e-5)
    assert lines[0].endswith("its holding node crossed VDD/2")


# CASES THAT NEVER CROSSED

def test_div2_run_with_cases_that_never_crossed(tmp_path):
    code, figures, lines, _ = post(tmp_path, DIV2, "div2")
    assert code == 0
    assert figures["t_hold_ns"] == pytest.approx(561.3879, rel=1e-5)
    assert lines == ["set by hi0, CLK parked high holding 0: its holding node crossed VDD/2",
                     "note: lo0, hi1 did not cross within the park of 1e+07 ns, so each counts "
                     "as the park length, and 1/(2 park) bounds its fmin from above"]


def test_nothing_crossed_gives_the_park(tmp_path):
    log = DIV2
    for name in ("hold_lo1_node", "hold_lo1_q", "hold_hi0_node", "hold_hi0_q"):
        log = failed(log, name)
    code, figures, lines, _ = post(tmp_path, log, "div2")
    assert code == 0
    assert ns(figures) == pytest.approx((PARK_NS, 1e3 / (2 * PARK_NS)))
    assert lines[0] == "set by lo0, CLK parked low holding 0: nothing crossed within the park"
    assert lines[1].startswith("note: lo0, lo1, hi0, hi1 did not cross")


@pytest.mark.parametrize("seconds, passes", [(1e-2, True), (1.0001e-2, False), (0.0, False),
                                             (-1e-9, False)],
                         ids=["at_park", "past_park", "zero", "negative"])
def test_hold_within_the_park(tmp_path, seconds, passes):
    code, figures, _, error = post(tmp_path, measured(DFF, "hold_hi0d_q", seconds))
    assert (code == 0) == passes, error
    if not passes:
        assert "outside the park" in error


# STORED LEVEL AT THE PARK
# VDD is 1.32 V, so Q must lie within 0.132 V of its rail.

@pytest.mark.parametrize("name, volts, passes", [
    ("start_hi1d", 1.32 - 0.131, True),
    ("start_hi1d", 1.32 - 0.133, False),
    ("start_lo0", 0.131, True),
    ("start_lo0", 0.133, False),
    ("start_lo0", -0.133, False),
], ids=["one_inside", "one_past", "zero_inside", "zero_past", "zero_below"])
def test_stored_level(tmp_path, name, volts, passes):
    log = re.sub(rf"(?m)^({name} *=  )\S+", rf"\g<1>{volts:e}", DFF)
    code, _, _, error = post(tmp_path, log)
    assert (code == 0) == passes, error
    if not passes:
        assert "not within 10 % of VDD" in error


# MISSING AND GARBLED LOGS

@pytest.mark.parametrize("log, cell, message", [
    (dropped(DFF, "hold_hi0d_node", "hold_hi0d_q"), "dff", "no hold_hi0d_node"),
    (dropped(DFF, "hold_lo0_q"), "dff", "no hold_lo0_q"),
    (dropped(DFF, "start_hi1"), "dff", "no start_hi1"),
    (dropped(DFF, "vdd_volts"), "dff", "no vdd_volts"),
    (dropped(DFF, "park_ns"), "dff", "no park_ns"),
    (DIV2, "dff", "no start_hi0d"),
    (DFF.split("start_hi0 ")[0], "dff", "no hold_lo1_node"),
], ids=["case", "failed_measure", "start", "vdd", "park", "div2_log_for_dff", "cut_short"])
def test_missing_measure_fails(tmp_path, log, cell, message):
    code, figures, _, error = post(tmp_path, log, cell)
    assert code == 1 and not figures
    assert message in error


@pytest.mark.parametrize("log, message", [
    (DFF.replace("=  1.172997e-07", "=  1.17x997e-07"), "is not a number"),
    (DFF.replace("=  1.172997e-07", "=  nan"), "is not finite"),
    (DFF.replace("=  1.172997e-07", "= "), "is not a number"),
    (DFF + "hold_hi1d_q         =  1.1e-07\n", "printed twice"),
    (failed(DFF, "vdd_volts"), "vdd_volts failed"),
    ("", "holds none"),
    ("\nCircuit: * run at ff\n\nTotal analysis time (seconds) = 2.4\n", "holds none"),
], ids=["garbled", "nan", "blank", "twice", "failed_vdd", "empty", "no_measures"])
def test_garbled_log_fails(tmp_path, log, message):
    code, figures, _, error = post(tmp_path, log)
    assert code == 1 and not figures
    assert message in error


def test_no_log_fails(tmp_path):
    code, figures, _, error = post(tmp_path, None)
    assert code == 1 and not figures and "is missing" in error


def test_no_folder_or_cell_fails(tmp_path):
    (tmp_path / "run.log").write_text(DFF)
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(SCRIPT), "dff"], cwd=ROOT, capture_output=True,
                          text=True, env=env)
    assert done.returncode == 1 and "SIGNOFF_DIR is not set" in done.stderr
    code, figures, _, _ = post(tmp_path, DFF, "latch")
    assert code == 2 and not figures


# DECKS
# Each deck measures every case of the post script, with Q's threshold and direction from
# the stored value and the node's from its level when Q holds that value, and the bench
# lets every hold measure fail.
LEVEL = {"qb": lambda stored: 1 - stored, "x": lambda stored: stored, "pl": lambda stored: 1 - stored}
HOLD = re.compile(r"(?m)^\.meas tran hold_(\w+?)_(node|q) TRIG AT=\{tpark\} TARG v\(([\w.]+)\) "
                  r"VAL=\{([^}]*)\} TD=\{tpark\} (RISE|FALL)=1$")


def load_script():
    spec = importlib.util.spec_from_file_location("fmin", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("cell", ["dff", "dffr", "div2"])
def test_deck_measures_every_case(cell):
    cases = load_script().CASES[cell]
    deck = (ROOT / "benches" / f"fmin_{cell}.sp").read_text()
    found = {}
    for case, criterion, probe, threshold, direction in HOLD.findall(deck):
        found[f"hold_{case}_{criterion}"] = (case, criterion, probe.lower(), threshold, direction)
    assert {case for case, *_ in found.values()} == set(cases)
    assert len(found) == 2 * len(cases) == len(HOLD.findall(deck))

    for case, (stored, _) in cases.items():
        _, _, probe, threshold, direction = found[f"hold_{case}_q"]
        assert probe == f"q{case}"
        assert (threshold, direction) == (("0.9*vdd", "FALL") if stored else ("0.1*vdd", "RISE"))

        _, _, probe, threshold, direction = found[f"hold_{case}_node"]
        copy, node = probe.split(".")
        assert copy == f"x{case}" and threshold == "vdd/2"
        assert direction == ("FALL" if LEVEL[node](stored) else "RISE"), case
        assert re.search(rf"(?m)^\.meas tran start_{case} FIND v\(q{case}\) AT=\{{tcheck\}}$", deck)

    (bench,) = [entry for entry in tomllib.loads((ROOT / "signoff" / "central.toml").read_text())["bench"]
                if entry["name"] == f"fmin_{cell}"]
    assert set(bench["may_fail"]) == set(found)
    assert bench["post"] == f"python3 benches/fmin.py {cell}"
