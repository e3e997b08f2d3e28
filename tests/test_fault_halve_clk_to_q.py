import shutil
import subprocess
import sys

from conftest import ROOT

TYPICAL = "typ_1p20V_25C"
PATCH = ROOT / "tests" / "faults" / "halve_clk_to_q.patch"


def _views(cwd, *args):
    return subprocess.run([sys.executable, "-m", "octick.views", *args], cwd=cwd,
                          capture_output=True, text=True)


def test_committed_models_agree_with_the_committed_liberty():
    run = _views(ROOT, "verilog", "--check", "verilog", "--lib", f"lib/oc_central_{TYPICAL}.lib")
    assert run.returncode == 0, run.stdout + run.stderr


def test_specify_check_sees_the_halved_entry(tmp_path):
    # The fault's patch is applied to a copy of the writer, which writes the typical Liberty
    # from this build's results; the committed models must then disagree with it.
    char = ROOT / "build" / "char"
    assert (char / TYPICAL / "oc_tspc_dff_1.json").is_file(), f"{char} is empty: run `make char` first"
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "octick", copy / "octick", ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "central.limits.toml", copy / "signoff")
    patch = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr

    out = tmp_path / "out"
    run = _views(copy, "liberty", "--corner", TYPICAL, "--char", str(char), "--lef", str(ROOT / "lef"),
                 "--out", str(out))
    assert run.returncode == 0, run.stdout + run.stderr
    run = _views(copy, "verilog", "--check", str(ROOT / "verilog"),
                 "--lib", str(out / "lib" / f"oc_central_{TYPICAL}.lib"))
    assert run.returncode == 1, run.stdout + run.stderr
    differences = [line for line in run.stdout.splitlines() if line.startswith("oc_tspc_")]
    assert len(differences) == 1 and differences[0].startswith("oc_tspc_dff_1:"), run.stdout
