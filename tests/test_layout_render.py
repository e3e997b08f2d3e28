import os

from octick.layout.build import render
from octick.layout.params import load

from conftest import CASES, ROOT


def rendered():
    cwd = os.getcwd()
    os.chdir(ROOT)
    try:
        cell = load("tests/cases/cells/oc_case_inv/oc_case_inv.toml")
        return render(cell)
    finally:
        os.chdir(cwd)


def test_render_is_repeatable():
    assert rendered() == rendered()


def test_render_matches_the_committed_case():
    assert rendered() == (CASES / "oc_case_inv.tcl").read_text()


def test_script_ends_with_its_own_last_line():
    lines = [ln for ln in rendered().splitlines() if ln.strip()]
    assert lines[-2] == 'puts "OCTICK LAYOUT DONE oc_case_inv"'
