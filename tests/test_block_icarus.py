import re
import shutil
import subprocess
from dataclasses import dataclass

import pytest

from conftest import CASES, ROOT
from test_kit_equivalents import kit_models

BENCH = ROOT / "block" / "tb" / "tb_oc_syncgen.v"
OUR_MODELS = ROOT / "verilog"
NETLISTS = {"synthesised": ROOT / "build/block/1_synth.v", "routed": ROOT / "build/block/6_final.v"}
CASE = CASES / "block" / "icarus" / "oc_syncgen_synth.v"
STARTS = ("00", "01", "10", "11")

# rst_n is held for 4 cycles, and the two-flop release adds 2 before the first pulse
QUIET_CYCLES = 6
PULSE_CYCLES = 32

SUMMARY = re.compile(r"summary start=([01]{2}) quiet=(\d+) pulsed=(\d+) errors=(\d+)")


class BenchError(Exception):
    pass


@dataclass
class Summary:
    start: str
    quiet: int
    pulsed: int
    errors: int


# READING A RUN

def read_summary(text):
    lines = [line for line in text.splitlines() if line.startswith("summary")]
    if len(lines) != 1:
        raise BenchError(f"the testbench printed {len(lines)} summary lines, not one")
    match = SUMMARY.fullmatch(lines[0].strip())
    if not match:
        raise BenchError(f"garbled summary line: {lines[0]!r}")
    start, quiet, pulsed, errors = match.groups()
    return Summary(start, int(quiet), int(pulsed), int(errors))


def verdict(text, start):
    """The testbench's errors and what its summary lacks; empty for a pass."""
    summary = read_summary(text)
    problems = [line for line in text.splitlines() if line.startswith("error")]
    if summary.start != start:
        problems.append(f"the run started from {summary.start}, not {start}")
    if summary.quiet < QUIET_CYCLES:
        problems.append(f"{summary.quiet} cycles judged in reset, fewer than {QUIET_CYCLES}")
    if summary.pulsed < PULSE_CYCLES:
        problems.append(f"{summary.pulsed} cycles judged after the release, fewer than "
                        f"{PULSE_CYCLES}")
    if summary.errors:
        problems.append(f"the testbench counted {summary.errors} errors")
    return problems


# RUNNING THE TESTBENCH

def simulate(netlist, start, folder, models=None):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    if not netlist.is_file():
        pytest.fail(f"{netlist}: missing; make block writes it")
    models = models or sorted(OUR_MODELS.glob("*.v"))
    sources = [BENCH, netlist, *models, *kit_models()]
    build = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", "sim", *map(str, sources)],
                           cwd=folder, capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stderr[-4000:]
    run = subprocess.run(["vvp", "-n", "sim", f"+start={start}"], cwd=folder,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    return run.stdout


@pytest.mark.parametrize("start", STARTS)
@pytest.mark.parametrize("netlist", NETLISTS)
def test_block_follows_table_4_2(netlist, start, tmp_path):
    problems = verdict(simulate(NETLISTS[netlist], start, tmp_path), start)
    assert not problems, "\n".join(problems)


# THE SUMMARY LINE

GOOD = "summary start=01 quiet=6 pulsed=32 errors=0\n"


def test_summary_at_the_cycle_counts_passes():
    assert verdict("vvp: started\n" + GOOD, "01") == []


@pytest.mark.parametrize("text, message", [
    ("", "0 summary lines"),
    (GOOD + GOOD, "2 summary lines"),
    (GOOD.replace("pulsed=32", "pulsed=3x"), "garbled"),
    (GOOD.replace(" errors=0", ""), "garbled"),
    (GOOD.replace("start=01", "start=1"), "garbled"),
], ids=["missing", "twice", "garbled", "cut", "start_garbled"])
def test_unreadable_summary_fails(text, message):
    with pytest.raises(BenchError, match=message):
        verdict(text, "01")


@pytest.mark.parametrize("text, problem", [
    (GOOD.replace("pulsed=32", "pulsed=31"), "31 cycles judged after the release"),
    (GOOD.replace("quiet=6", "quiet=5"), "5 cycles judged in reset"),
    (GOOD.replace("errors=0", "errors=1"), "counted 1 errors"),
    ("error cycle 9 state 01: s1 rose 0 times, Table 4.2 wants 1\n" + GOOD, "Table 4.2 wants 1"),
    (GOOD.replace("start=01", "start=10"), "started from 10, not 01"),
], ids=["short_run", "short_reset", "errors", "error_line", "other_start"])
def test_summary_short_of_a_pass_fails(text, problem):
    assert any(problem in line for line in verdict(text, "01"))


# THE TESTBENCH ON EDITED NETLISTS

def edited(folder, *changes):
    text = CASE.read_text()
    for old, new in changes:
        assert old in text, old
        text = text.replace(old, new)
    path = folder / "oc_syncgen.v"
    path.write_text(text)
    return path


def test_case_netlist_passes(tmp_path):
    assert verdict(simulate(edited(tmp_path), "00", tmp_path), "00") == []


@pytest.mark.parametrize("changes, found", [
    ([("u_o1 (.D(_01_)", "u_o1 (.D(_02_)"), ("u_o2 (.D(_02_)", "u_o2 (.D(_01_)")],
     ["state 01: s1 rose 0 times, Table 4.2 wants 1", "state 01: s2 rose 1 times, Table 4.2 wants 0"]),
    ([("u_s3 (.A(o3)", "u_s3 (.A(o0)")],
     ["state 00: s3 rose 1 times, Table 4.2 wants 0", "state 11: s3 rose 0 times, Table 4.2 wants 1"]),
    ([("_14_ (.Y(s1n),\n    .A(s1))", "_14_ (.Y(s1n),\n    .A(s2))")],
     ["state 10: s1n is 0", "state 01: s1n fell 0 times and s1 rose 1 times"]),
    ([(".RESET_B(rst_sync_n)", ".RESET_B(rst_n)")], ["rose 1 times, reset wants 0"]),
    ([("u_c1 (.D(_04_)", "u_c1 (.D(c0)")], ["state 11: (c1, c0) is 01, Table 4.2 wants 11"]),
    ([("u_c1 (.D(_04_)", "u_c1 (.D(open)")], ["(c1, c0) is x"]),
    ([("_06_ (.Y(s0n),\n    .A(s0))", "_06_ (.Y(s0n),\n    .A(open))")], ["x or z on s"]),
], ids=["one_hot_inputs_swapped", "shrinker_on_wrong_register", "s1n_from_s2",
        "one_hot_reset_unsynchronised", "counter_without_xor", "counter_unknown",
        "inverter_floating"])
def test_wrong_netlist_fails(tmp_path, changes, found):
    output = simulate(edited(tmp_path, *changes), "00", tmp_path)
    problems = verdict(output, "00")
    for phrase in found:
        assert any(phrase in line for line in problems), (phrase, output)


# The width must be the model's WIDTH within 2 ps: the shrinker's delay is moved while WIDTH
# keeps its value.
@pytest.mark.parametrize("shift, passes", [(0.001, True), (-0.001, True), (0.003, False),
                                           (-0.003, False)])
def test_pulse_width_tolerance(tmp_path, shift, passes):
    model = (OUR_MODELS / "oc_pshrink_1.v").read_text()
    assert model.count("LEAD + WIDTH)") == 2
    (tmp_path / "oc_pshrink_1.v").write_text(
        model.replace("LEAD + WIDTH)", f"LEAD + WIDTH + ({shift}))"))
    models = [tmp_path / "oc_pshrink_1.v", *sorted(OUR_MODELS.glob("oc_tspc_*.v"))]
    problems = verdict(simulate(edited(tmp_path), "00", tmp_path, models), "00")
    if passes:
        assert problems == []
    else:
        assert any("pulse is" in line and "the model's WIDTH is" in line for line in problems)
