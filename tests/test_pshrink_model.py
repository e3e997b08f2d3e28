import re
import shutil
import subprocess

import pytest

from conftest import ROOT, ValuesError, read_values

MODEL = ROOT / "verilog" / "oc_pshrink_1.v"
VALUES = ROOT / "build" / "signoff" / "central" / "spec" / "values.csv"
TYP = "typ_1p20V_25C"
ROWS = {"LEAD": "pshrink_lead", "WIDTH": "pshrink_tpw"}
TOLERANCE_NS = 0.0005   # the model keeps three decimals


class ModelError(Exception):
    pass


# READERS

def model_times(text):
    """LEAD and WIDTH of the one-shot model, in ns."""
    found = {}
    for name in ROWS:
        hits = re.findall(rf"^\s*parameter\s+real\s+{name}\s*=\s*([^;]*);", text, re.M)
        if len(hits) != 1:
            raise ModelError(f"the model sets {name} {len(hits)} times, not once")
        try:
            found[name] = float(hits[0])
        except ValueError:
            raise ModelError(f"{name} = {hits[0]!r} in the model is not a number") from None
    return found


def run_figures(text):
    """Typical figures of the layout's run, by model parameter."""
    found = read_values(text, list(ROWS.values()), TYP, netlist="layout")
    return {name: found[row] for name, row in ROWS.items()}


# THE COMMITTED MODEL AGAINST THE LAST SIGN-OFF RUN

def test_model_times_are_the_typical_run():
    # needs `make signoff` first, as `make test` runs it
    if not VALUES.is_file():
        pytest.fail(f"{VALUES.relative_to(ROOT)} is missing: run signoff first")
    model = model_times(MODEL.read_text())
    run = run_figures(VALUES.read_text())
    for name in ROWS:
        assert model[name] == pytest.approx(run[name], abs=TOLERANCE_NS), name


def test_model_names_its_run():
    head = "\n".join(MODEL.read_text().splitlines()[:6])
    assert "signoff run signoff/central.toml" in head and TYP in head


# READER CASES

GOOD = "\tparameter real LEAD = 0.061;\n\tparameter real WIDTH = 1.262;\n"
CSV_HEAD = "row,where,value,unit,netlist\n"


def test_reader_takes_both_times():
    assert model_times(GOOD) == {"LEAD": 0.061, "WIDTH": 1.262}


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("1.262", "1.2.62"), "not a number"),
    (GOOD.replace("\tparameter real WIDTH = 1.262;\n", ""), "WIDTH 0 times"),
    (GOOD + "\tparameter real LEAD = 0.07;\n", "LEAD 2 times"),
    ("", "LEAD 0 times"),
], ids=["garbled", "missing", "twice", "empty"])
def test_reader_refuses(text, message):
    with pytest.raises(ModelError, match=message):
        model_times(text)


def test_figures_read_from_the_layout_row_only():
    text = (CSV_HEAD + f"pshrink_tpw,{TYP},1.0,ns,schematic\n" + f"pshrink_tpw,{TYP},1.262,ns,layout\n"
            + f"pshrink_lead,{TYP},0.061,ns,layout\n" + "pshrink_tpw,slow_1p08V_125C,1.4,ns,layout\n")
    assert run_figures(text) == {"WIDTH": 1.262, "LEAD": 0.061}


def test_figures_refused_without_the_layout_row():
    text = CSV_HEAD + f"pshrink_tpw,{TYP},1.262,ns,layout\npshrink_lead,{TYP},0.061,ns,schematic\n"
    with pytest.raises(ValuesError, match="no pshrink_lead at typ_1p20V_25C on the layout"):
        run_figures(text)


# THE MODEL IN ICARUS

BENCH = """`timescale 1ns/1ps
module bench;
	reg a = 0;
	wire y;
	oc_pshrink_1 #(.LEAD(0.1), .WIDTH(1.25)) dut (.A(a), .Y(y));
	initial begin
		$monitor("%0.3f %b", $realtime, y);
		#1 a = 1;
		#2.5 a = 0;
		#7.5 a = 1;
		#0.5 a = 0;
		#10 $finish;
	end
endmodule
"""


def test_model_pulses_in_icarus(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    (tmp_path / "bench.v").write_text(BENCH)
    subprocess.run(["iverilog", "-o", str(tmp_path / "sim"), str(tmp_path / "bench.v"), str(MODEL)],
                   check=True)
    done = subprocess.run(["vvp", "-n", str(tmp_path / "sim")], capture_output=True, text=True,
                          check=True)
    edges = [tuple(line.split()) for line in done.stdout.splitlines() if line[:1].isdigit()]

    # a 2.5 ns input gives 1.25 ns, a 0.5 ns input is passed whole
    assert edges == [("0.000", "0"), ("1.100", "1"), ("2.350", "0"), ("11.100", "1"),
                     ("11.600", "0")]
