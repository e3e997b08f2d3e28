"""The layout generator refuses bad parameters with a clear message, drawing nothing."""
import re

import pytest

from octick.layout import LayoutError
from octick.layout.build import build
from octick.layout.params import load

from conftest import case_toml


def edit(project, old, new):
    """Change one line of the test cell's parameters; the old text must be there."""
    path = case_toml(project)
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new, 1))


def refused(project, pattern):
    """The build fails with a message matching pattern and leaves no output behind."""
    with pytest.raises(LayoutError, match=pattern):
        build("oc_case_inv", root=project)
    for out in ("build/gds/oc_case_inv.gds", "build/cells/oc_case_inv.mag", "build/lef/oc_case_inv.lef"):
        assert not (project / out).exists(), out


def test_case_loads(case_project):
    cell = load(case_toml(case_project))
    assert cell.width == 1.44 and len(cell.strips) == 2


@pytest.mark.parametrize("width", ["1.45", "1.43", "1.20", "0.0"])
def test_width_off_the_site_grid(case_project, width):
    # 1.45 and 1.43 are 0.01 um either side of three sites; 1.20 is two and a half.
    edit(case_project, "width = 1.44", f"width = {width}")
    refused(case_project, "CoreSite")


def test_width_on_the_grid_passes_the_check(case_project):
    edit(case_project, "width = 1.44", "width = 1.92")
    assert load(case_toml(case_project)).width == 1.92


def test_missing_parameter(case_project):
    edit(case_project, "width = 1.44\n", "")
    refused(case_project, re.escape("missing parameter 'width'"))


def test_missing_file(tmp_path):
    with pytest.raises(LayoutError, match="no such parameter file"):
        build("oc_case_inv", root=tmp_path)


def test_garbled_toml(case_project):
    edit(case_project, "width = 1.44", "width = = 1.44 [")
    refused(case_project, "not readable as TOML")


def test_wrong_kit(case_project):
    edit(case_project, 'kit = "ihp-sg13g2"', 'kit = "nokit"')
    refused(case_project, "kit 'nokit' is not drawn")


def test_unknown_device(case_project):
    edit(case_project, 'device = "sg13_lv_nmos"', 'device = "sg13_lv_nmoz"')
    refused(case_project, "unknown device 'sg13_lv_nmoz'")


def test_unknown_key(case_project):
    edit(case_project, "w = 0.60", "w = 0.60\nwidht = 0.6")
    refused(case_project, "unknown key")


def test_off_grid_coordinate(case_project):
    edit(case_project, "y = 0.50", "y = 0.502")
    refused(case_project, "off the 0.005 um grid")


def test_width_just_under_the_device_least(case_project):
    edit(case_project, "w = 0.60", "w = 0.145")
    refused(case_project, "under the least width 0.15")


def test_width_at_the_device_least(case_project):
    edit(case_project, "w = 0.60", "w = 0.15")
    assert load(case_toml(case_project)).strips[0].w == 0.15


def test_length_just_under_the_least(case_project):
    edit(case_project, "w = 0.60", "w = 0.60\nl = 0.125")
    refused(case_project, "under the least length 0.13")


def test_gate_token_garbled(case_project):
    edit(case_project, '"A@0.70", "Y"]\n\n[[strip]]', '"A0.70", "Y"]\n\n[[strip]]')
    refused(case_project, "is not a gate NET@x")


def test_open_end_terminal(case_project):
    edit(case_project, 'seq = ["VSS", "A@0.70", "Y"]', 'seq = ["VSS", "A@0.70", "~Y"]')
    refused(case_project, "must be contacted")


def test_missing_rail_pin(case_project):
    text = case_toml(case_project).read_text()
    start = text.index("[pins.VDD]")
    end = text.index("[pins.VSS]")
    case_toml(case_project).write_text(text[:start] + text[end:])
    refused(case_project, "rail VDD")


@pytest.mark.parametrize("gate_w", ["0.145", "0.605"])
def test_gate_width_outside_the_device_and_strip(case_project, gate_w):
    # just under the device's least width 0.15 um, and just over the strip's 0.60 um
    edit(case_project, 'seq = ["VSS", "A@0.70", "Y"]', f'seq = ["VSS", "A@0.70:w{gate_w}", "Y"]')
    refused(case_project, "width is not between 0.15 and w = 0.6")


def test_failed_build_removes_the_old_views(case_project):
    build("oc_case_inv", root=case_project)
    edit(case_project, "width = 1.44", "width = 1.45")
    refused(case_project, "CoreSite")


def test_command_line_exits_non_zero_with_the_reason():
    import subprocess
    import sys
    from conftest import ROOT
    done = subprocess.run([sys.executable, "-m", "octick.layout", "oc_missing_cell"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "oc_missing_cell" in done.stderr and "no such parameter file" in done.stderr


@pytest.mark.parametrize("old, new, message", [
    ('"A@0.70", "Y"]\n\n[[strip]]', '"A@0.7.0", "Y"]\n\n[[strip]]', "is not a gate NET@x"),
    ('seq = ["VSS", "A@0.70", "Y"]', 'seq = ["VSS(0.5.7:0.9)", "A@0.70", "Y"]', "is not a terminal"),
    ('[pins.A]\nrect', '[pins]\nA = 3\n[pins.B]\nrect', "pins must be tables"),
])
def test_garbled_tokens_and_tables(case_project, old, new, message):
    edit(case_project, old, new)
    refused(case_project, message)
