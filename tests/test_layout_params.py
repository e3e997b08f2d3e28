import re

import pytest

from octick.layout import LayoutError
from octick.layout.build import build
from octick.layout.params import load

from conftest import case_toml, edit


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


def test_missing_file(tmp_path):
    with pytest.raises(LayoutError, match="no such parameter file"):
        build("oc_case_inv", root=tmp_path)


def test_width_at_the_device_least(case_project):
    edit(case_project, "w = 0.60", "w = 0.15")
    assert load(case_toml(case_project)).strips[0].w == 0.15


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


# Each case changes one line of the test cell's parameters; the build must stop with the
# message and leave no view. Limits are tried one grid step (0.005 um) past them.
@pytest.mark.parametrize("old, new, message", [
    ("width = 1.44\n", "", re.escape("missing parameter 'width'")),
    ("width = 1.44", "width = = 1.44 [", "not readable as TOML"),
    ('kit = "ihp-sg13g2"', 'kit = "nokit"', "kit 'nokit' is not drawn"),
    ('device = "sg13_lv_nmos"', 'device = "sg13_lv_nmoz"', "unknown device 'sg13_lv_nmoz'"),
    ("w = 0.60", "w = 0.60\nwidht = 0.6", "unknown key"),
    ("y = 0.50", "y = 0.502", "off the 0.005 um grid"),
    ("w = 0.60", "w = 0.145", "under the least width 0.15"),
    ("w = 0.60", "w = 0.60\nl = 0.125", "under the least length 0.13"),
    ('"A@0.70", "Y"]\n\n[[strip]]', '"A0.70", "Y"]\n\n[[strip]]', "is not a gate NET@x"),
    ('"A@0.70", "Y"]\n\n[[strip]]', '"A@0.7.0", "Y"]\n\n[[strip]]', "is not a gate NET@x"),
    ('seq = ["VSS", "A@0.70", "Y"]', 'seq = ["VSS(0.5.7:0.9)", "A@0.70", "Y"]', "is not a terminal"),
    ('seq = ["VSS", "A@0.70", "Y"]', 'seq = ["VSS", "A@0.70", "~Y"]', "must be contacted"),
    ("[pins.A]\nrect", "[pins]\nA = 3\n[pins.B]\nrect", "pins must be tables"),
], ids=["missing_parameter", "garbled_toml", "nokit", "unknown_device", "unknown_key",
        "off_grid", "w_under_least", "l_under_least", "gate_no_at", "gate_two_dots",
        "terminal_two_dots", "open_end_terminal", "pins_not_tables"])
def test_refused(case_project, old, new, message):
    edit(case_project, old, new)
    refused(case_project, message)
