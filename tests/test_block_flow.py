import pytest

from octick.block import BlockError
from octick.block.flow import Corner, corners, hold_margin, kind, misses, page, parse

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
    text = page([corner("typ"),
                 corner("fast", edited("hold_slack_ns 0.0159", "hold_slack_ns -0.0040"))], 0.02)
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
        page([corner("typ"), other], 0.02)


def test_corners_come_from_the_locked_limits(tmp_path):
    assert corners() == ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]
    (tmp_path / "limits.toml").write_text('kind = "analog"\n')
    with pytest.raises(BlockError, match="no named"):
        corners(tmp_path / "limits.toml")
    (tmp_path / "limits.toml").write_text('kind = "analog\n')
    with pytest.raises(BlockError):
        corners(tmp_path / "limits.toml")



# HOLD REPAIR
HOLD_CELL = "oc_report instance hold1 sg13g2_dlygate4sd3_1 16.3296\n"
HOLD_BUFFER = "oc_report instance hold2 sg13g2_buf_1 7.2576\n"


def test_page_lists_hold_cells_as_their_own_kind():
    # hold2 is of the clock buffers' master, and is listed apart from them
    text = page([corner("typ", edited("oc_report done 1\n",
                                      HOLD_CELL + HOLD_BUFFER + "oc_report done 1\n"))], 0.02)
    rows = [line for line in text.splitlines() if line.startswith("| sg13g2_")]
    assert rows[-4:] == ["| sg13g2_buf_1 | clock tree | 1 | 7.26 |",
                         "| sg13g2_buf_1 | hold repair | 1 | 7.26 |",
                         "| sg13g2_dlygate4sd3_1 | hold repair | 1 | 16.33 |",
                         "| sg13g2_decap_8 | fill | 1 | 12.70 |"]
    placed = 18.1440 + 5.4432 + 7.2576 + 16.3296 + 7.2576
    assert f"| cell area, fill left out | {placed:.1f} um2 |" in text
    assert "short of 20 ps" in text


@pytest.mark.parametrize("name, master, found", [
    ("hold1", "sg13g2_dlygate4sd3_1", "hold repair"),
    ("hold12", "sg13g2_buf_2", "hold repair"),
    ("hold1", "sg13g2_inv_1", "kit"),
    ("hold1", "oc_tspc_dff_1", "ours"),
    ("_07_", "sg13g2_dlygate4sd3_1", "kit"),
    ("holdx", "sg13g2_buf_1", "kit"),
], ids=["delay_cell", "buffer", "other_kit_cell", "our_cell", "not_named_hold", "name_garbled"])
def test_kind_of_hold_cells(name, master, found):
    assert kind(name, master) == found


def test_hold_margin_of_the_flow():
    assert hold_margin() == 0.02


@pytest.mark.parametrize("text, message", [
    ("export CORNERS = typ\n", "set 0 times"),
    ("export HOLD_SLACK_MARGIN = 0.020\nexport HOLD_SLACK_MARGIN = 0.030\n", "set 2 times"),
    ("export HOLD_SLACK_MARGIN = 20ps\n", "'20ps', not a number"),
    ("export HOLD_SLACK_MARGIN = 0\n", "repairs no hold"),
    ("export HOLD_SLACK_MARGIN = -0.001\n", "repairs no hold"),
], ids=["unset", "twice", "garbled", "zero", "negative"])
def test_unusable_hold_margin_fails(tmp_path, text, message):
    (tmp_path / "config.mk").write_text(text)
    with pytest.raises(BlockError, match=message):
        hold_margin(tmp_path / "config.mk")


def test_missing_config_fails(tmp_path):
    with pytest.raises(BlockError, match="config.mk"):
        hold_margin(tmp_path / "config.mk")


# A slack of 0 is met, and 0.1 ps under it is not.
@pytest.mark.parametrize("old, new, found", [
    ("hold_slack_ns 0.0159", "hold_slack_ns 0.0000", []),
    ("hold_slack_ns 0.0159", "hold_slack_ns -0.0001",
     ["fast: hold slack -0.0001 ns on u_rst0/CLK->u_rst1/D"]),
    ("setup_slack_ns 2.0022", "setup_slack_ns -0.0001",
     ["fast: setup slack -0.0001 ns on u_c0/CLK->u_o2/D"]),
], ids=["hold_zero", "hold_just_negative", "setup_just_negative"])
def test_misses(old, new, found):
    assert misses([corner("typ"), corner("fast", edited(old, new))]) == found


def test_built_block_meets_setup_and_hold():
    # python3 -m octick.block report leaves each corner's log beside the database
    results = [corner(name, (ROOT / f"build/block/report_{name}.log").read_text())
               for name in corners()]
    assert misses(results) == []
