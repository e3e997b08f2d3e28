import pytest

from octick.block import BlockError
from octick.block.flow import Corner, corners, page, parse

from conftest import ROOT

CASE = (ROOT / "tests/cases/block/report.txt").read_text()


def edited(old, new):
    assert old in CASE
    return CASE.replace(old, new, 1)


def test_report_is_read():
    figures, instances = parse(CASE, "case")
    assert figures["hold_slack_ns"] == 0.0159
    assert figures["hold_path"] == "u_rst0/CLK->u_rst1/D"
    assert instances["FILLER_0_0"] == ("sg13g2_decap_8", 12.7008)


@pytest.mark.parametrize("old, new, message", [
    ("oc_report done 1\n", "", "did not finish"),
    ("oc_report hold_slack_ns 0.0159\n", "", "missing hold_slack_ns"),
    ("oc_report hold_path u_rst0/CLK->u_rst1/D\n", "", "missing hold_path"),
    ("hold_slack_ns 0.0159", "hold_slack_ns 0.0l59", "not a number"),
    ("hold_slack_ns 0.0159", "hold_slack_ns INF", "no path was timed"),
    ("hold_slack_ns 0.0159", "hold_slack_ns nan", "no path was timed"),
    ("oc_report core_width_um 34.080\n", "oc_report core_width_um 34.080\noc_report core_width_um 34.5\n",
     "given twice"),
    ("oc_report instance _06_ sg13g2_inv_1 5.4432", "oc_report instance _06_ sg13g2_inv_1", "cannot read"),
    ("oc_report instance _06_ sg13g2_inv_1 5.4432", "oc_report no_liberty _06_ sg13g2_inv_1",
     "has no Liberty cell"),
    ("oc_report die_width_um", "oc_report die_wide_um", "unknown figure"),
], ids=["no_end", "no_hold", "no_hold_path", "not_a_number", "inf", "nan", "twice", "short_instance",
        "no_liberty", "unknown"])
def test_garbled_report_fails(old, new, message):
    with pytest.raises(BlockError, match=message):
        parse(edited(old, new), "case")


def corner(name, text=CASE):
    figures, instances = parse(text, name)
    return Corner(name=name, figures=figures, instances=instances)


def test_page_sums_cells_by_hand():
    text = page([corner("typ"), corner("fast", edited("hold_slack_ns 0.0159", "hold_slack_ns -0.0040"))])
    # div2 + inv + clock buffer, fill left out, over 34.08 x 30.24 um
    placed = 18.1440 + 5.4432 + 7.2576
    assert f"| cell area, fill left out | {placed:.1f} um2 |" in text
    assert f"| utilisation | {100 * placed / (34.08 * 30.24):.1f} % |" in text
    assert "| sg13g2_buf_1 | clock tree | 1 | 7.26 |" in text
    assert "| sg13g2_decap_8 | fill | 1 | 12.70 |" in text
    # each corner keeps its own slack, in the order given
    rows = [line for line in text.splitlines() if line.startswith(("| typ ", "| fast "))]
    assert rows[0].startswith("| typ | 2.002 |") and "| 0.016 |" in rows[0]
    assert rows[1].startswith("| fast | 2.002 |") and "| -0.004 |" in rows[1]


def test_corners_reading_other_databases_fail():
    other = corner("fast", edited("oc_report instance _06_ sg13g2_inv_1 5.4432\n", ""))
    with pytest.raises(BlockError, match="different databases"):
        page([corner("typ"), other])


def test_corners_come_from_the_locked_limits(tmp_path):
    assert corners() == ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]
    (tmp_path / "limits.toml").write_text('kind = "analog"\n')
    with pytest.raises(BlockError, match="no named"):
        corners(tmp_path / "limits.toml")
    (tmp_path / "limits.toml").write_text('kind = "analog\n')
    with pytest.raises(BlockError):
        corners(tmp_path / "limits.toml")

