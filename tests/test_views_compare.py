import copy
import functools
import io
import subprocess
import sys

import pytest
from liberty.parser import parse_liberty
from liberty.types import EscapedString

from conftest import ROOT
from octick.views import compare
from octick.views.__main__ import parse

LIB = ROOT / "lib" / "oc_central_typ_1p20V_25C.lib"
KINDS = list(compare.KINDS)
TABLE_KINDS = {"cell delay": ("cell_rise", "cell_fall"),
               "transition": ("rise_transition", "fall_transition"),
               "internal power": ("rise_power", "fall_power")}


@functools.cache
def committed():
    return parse_liberty(LIB.read_text())


def library():
    return copy.deepcopy(committed())


def save(group, path):
    path.write_text(str(group) + "\n")
    return path


def run(*paths):
    out = io.StringIO()
    code = compare.run([str(p) for p in paths], out)
    return code, out.getvalue()


def lines(text):
    """Each kind's line, and the line after it where that one names the worst entry."""
    found = {}
    rows = text.splitlines()
    for k, row in enumerate(rows):
        for kind in KINDS:
            if row.startswith(f"  {kind:<16} ") and kind not in found:
                found[kind] = row
                if k + 1 < len(rows) and "worst against its tolerance" in rows[k + 1]:
                    found[kind] += "\n" + rows[k + 1]
    return found


def both(tmp_path, old, new):
    return run(save(old, tmp_path / "old.lib"), save(new, tmp_path / "new.lib"))


# EDITS

def cell(group, name):
    return group.get_group("cell", name)


def pin(group, cell_name, name):
    return cell(group, cell_name).get_group("pin", name)


def timing(group, cell_name, pin_name, timing_type):
    found = [g for g in pin(group, cell_name, pin_name).get_groups("timing")
             if g["timing_type"] == timing_type]
    assert len(found) == 1
    return found[0]


def table(group, cell_name, pin_name, timing_type, name):
    return timing(group, cell_name, pin_name, timing_type).get_group(name)


def power(group, cell_name, pin_name, when):
    found = [g for g in pin(group, cell_name, pin_name).get_groups("internal_power")
             if "when" in g and g["when"].value == when]
    assert len(found) == 1
    return found[0]


def put(group, at, value):
    """Set one entry of a table's values to the text given."""
    rows = group.get_attributes("values")[0]
    i, j = at if len(at) == 2 else (0, at[0])
    words = rows[i].value.split(", ")
    words[j] = value
    rows[i] = EscapedString(", ".join(words))


def leakage(group, cell_name, when, value):
    for g in cell(group, cell_name).get_groups("leakage_power"):
        if g["when"].value == when:
            g["value"] = value
            return
    raise AssertionError(when)


def hold(group, which="rise_constraint"):
    return table(group, "oc_tspc_dff_1", "D", "hold_rising", which)


def delay(group):
    return table(group, "oc_tspc_dff_1", "Q", "rising_edge", "cell_rise")


# AGREEMENT

def test_committed_against_itself():
    code, text = run(LIB, LIB)
    rows = text.splitlines()
    assert code == 0, text
    assert rows[0] == compare.HEADER
    assert rows[1] == f"old {LIB}, new {LIB}"
    assert rows[-1] == "octick.views compare: PASS, every kind of 1 pair within tolerance"
    found = lines(text)
    assert list(found) == KINDS
    for kind, row in found.items():
        assert row.endswith("PASS") and ("+0.000 ps" in row or "+0.000 %" in row), row
    assert len(rows) == 2 + len(KINDS) + 1


def test_every_table_entry_is_counted():
    group = library()
    counts = dict.fromkeys(KINDS, 0)
    for c in group.get_groups("cell"):
        for p in c.get_groups("pin"):
            for g in p.get_groups("timing") + p.get_groups("internal_power"):
                for t in g.groups:
                    size = t.get_array("values").size
                    kinds = [k for k, names in TABLE_KINDS.items() if t.group_name in names]
                    counts[kinds[0] if kinds else g["timing_type"]] += size
            for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
                counts["pin capacitance"] += name in p
            counts["minimum_period"] += "min_period" in p
        counts["leakage"] += len(c.get_groups("leakage_power")) + 1
    code, text = run(LIB, LIB)
    found = lines(text)
    for kind, count in counts.items():
        if kind != compare.OTHER:
            assert f"({count} entries)" in found[kind] or f"({count} entry)" in found[kind], \
                (kind, count, found[kind])


def test_copy_written_by_the_parser_agrees(tmp_path):
    code, text = run(LIB, save(library(), tmp_path / "copy.lib"))
    assert code == 0, text


def test_order_of_groups_is_not_compared(tmp_path):
    new = library()
    cells = [g for g in new.groups if g.group_name == "cell"]
    others = [g for g in new.groups if g.group_name != "cell"]
    new.groups = others + cells[::-1]
    code, text = run(LIB, save(new, tmp_path / "new.lib"))
    assert code == 0, text


# LARGEST DIFFERENCE

@pytest.mark.parametrize("largest_first", [True, False])
def test_largest_time_difference_in_either_order(tmp_path, largest_first):
    old, new = library(), library()
    first = (hold(old), hold(new), (0, 0),
             "oc_tspc_dff_1/D hold_rising from CLK rise_constraint [0][0]")
    last = (table(old, "oc_tspc_dffr_1", "D", "hold_rising", "fall_constraint"),
            table(new, "oc_tspc_dffr_1", "D", "hold_rising", "fall_constraint"), (2, 2),
            "oc_tspc_dffr_1/D hold_rising from CLK fall_constraint [2][2]")
    moves = ("0.5015", "0.501") if largest_first else ("0.501", "0.5015")
    for (before, after, at, _), moved in zip((first, last), moves):
        put(before, at, "0.5")
        put(after, at, moved)
    code, text = both(tmp_path, old, new)
    where = first[3] if largest_first else last[3]
    row = lines(text)["hold_rising"]
    assert code == 0, text
    assert "+1.500 ps" in row and where in row and "old 0.5 new 0.5015" in row, row


@pytest.mark.parametrize("largest_first", [True, False])
def test_largest_relative_difference_in_either_order(tmp_path, largest_first):
    old, new = library(), library()
    # the larger change in pW is the smaller one in per cent
    changes = [("100", "102"), ("1000", "1010")]
    if not largest_first:
        changes.reverse()
    for when, (before, after) in zip(("!CLK&!D&!Q", "!CLK&D&Q"), changes):
        leakage(old, "oc_tspc_dff_1", when, float(before))
        leakage(new, "oc_tspc_dff_1", when, float(after))
    code, text = both(tmp_path, old, new)
    row = lines(text)["leakage"]
    when = "!CLK&!D&!Q" if largest_first else "!CLK&D&Q"
    assert code == 0, text
    assert "+2.000 %" in row and f"leakage_power when {when} value" in row, row


@pytest.mark.parametrize("larger_first", [True, False])
def test_failing_entry_smaller_than_the_largest(tmp_path, larger_first):
    old, new = library(), library()
    # 10 ps on 1 ns is inside 5 %, and 3 ps and 2.5 ps on 10 ps are past 2 ps
    second, third = ("0.013", "0.0125") if larger_first else ("0.0125", "0.013")
    edits = [((0, 0), "1", "1.01"), ((1, 1), "0.01", second), ((2, 2), "0.01", third)]
    for at, before, after in edits:
        put(delay(old), at, before)
        put(delay(new), at, after)
    code, text = both(tmp_path, old, new)
    first, worst = lines(text)["cell delay"].split("\n")
    at = "[1][1]" if larger_first else "[2][2]"
    assert code == 1, text
    assert "+10.000 ps" in first and "cell_rise [0][0]" in first, first
    assert first.endswith("FAIL, 2 outside"), first
    assert "+3.000 ps" in worst and f"cell_rise {at}" in worst, worst


# TOLERANCES

@pytest.mark.parametrize("old_value, new_value, code", [
    ("0.01", "0.0121", 1),    # 2.1 ps, where 5 % is 0.5 ps
    ("0.01", "0.012", 0),
    ("0.01", "0.0119", 0),
    ("0.01", "0.0079", 1),
    ("1", "1.0501", 1),       # 50.1 ps
    ("1", "1.05", 0),
    ("1", "1.0499", 0),
    ("-0.5", "-0.5251", 1),
    ("-0.5", "-0.5249", 0),
    ("0", "0.002", 0),
    ("0", "0.0021", 1),
])
def test_time_tolerance(tmp_path, old_value, new_value, code):
    old, new = library(), library()
    put(hold(old, "fall_constraint"), (1, 2), old_value)
    put(hold(new, "fall_constraint"), (1, 2), new_value)
    found, text = both(tmp_path, old, new)
    row = lines(text)["hold_rising"]
    assert found == code, text
    assert row.endswith("PASS" if code == 0 else "FAIL, 1 outside"), row
    assert "worst against its tolerance" not in row, row
    assert "[1][2] (1.263, 0.3294)" in row and f"old {old_value} new {new_value}" in row, row


@pytest.mark.parametrize("kind, edit", [
    ("internal power", lambda g, v: put(power(g, "oc_tspc_dff_1", "CLK", "D&Q")
                                        .get_group("rise_power"), (3,), v)),
    ("pin capacitance", lambda g, v: pin(g, "oc_tspc_dffr_1", "RESET_B")
     .__setitem__("fall_capacitance", float(v))),
    ("leakage", lambda g, v: leakage(g, "oc_pshrink_1", "A", float(v))),
])
@pytest.mark.parametrize("old_value, new_value, code", [
    ("0.002", "0.0021001", 1),
    ("0.002", "0.0021", 0),
    ("0.002", "0.0020999", 0),
    ("0.002", "0.0018999", 1),
    ("-0.002", "-0.0021001", 1),
    ("-0.002", "-0.0020999", 0),
])
def test_relative_tolerance(tmp_path, kind, edit, old_value, new_value, code):
    old, new = library(), library()
    edit(old, old_value)
    edit(new, new_value)
    found, text = both(tmp_path, old, new)
    row = lines(text)[kind]
    assert found == code, text
    assert row.endswith("PASS" if code == 0 else "FAIL, 1 outside"), row


@pytest.mark.parametrize("new_value, code, shown", [("0", 0, "+0.000 %"),
                                                    ("1e-09", 1, "from 0")])
def test_power_from_zero(tmp_path, new_value, code, shown):
    old, new = library(), library()
    put(power(old, "oc_tspc_div2_1", "CLK", "Q").get_group("fall_power"), (2,), "0")
    put(power(new, "oc_tspc_div2_1", "CLK", "Q").get_group("fall_power"), (2,), new_value)
    found, text = both(tmp_path, old, new)
    row = lines(text)["internal power"]
    assert found == code, text
    if code:
        assert shown in row and "oc_tspc_div2_1/CLK internal_power when Q fall_power [2]" in row
    else:
        assert shown in row and row.endswith("PASS"), row


def test_other_number_must_be_equal(tmp_path):
    new = library()
    pin(new, "oc_tspc_dff_1", "CLK")["max_transition"] = 0.3295
    code, text = run(LIB, save(new, tmp_path / "new.lib"))
    row = lines(text)[compare.OTHER]
    assert code == 1, text
    assert "oc_tspc_dff_1/CLK max_transition  old 0.3294 new 0.3295" in row, row
    assert row.endswith("FAIL, 1 outside") and text.splitlines()[-1] == \
        "octick.views compare: FAIL, 1 kind outside tolerance"


def test_minimum_period(tmp_path):
    old, new = library(), library()
    pin(old, "oc_tspc_div2_1", "CLK")["min_period"] = 0.2
    pin(new, "oc_tspc_div2_1", "CLK")["min_period"] = 0.2101
    code, text = both(tmp_path, old, new)
    row = lines(text)["minimum_period"]
    assert code == 1, text
    assert "+10.100 ps  oc_tspc_div2_1/CLK min_period" in row and row.endswith("FAIL, 1 outside")


def test_min_pulse_width_low(tmp_path):
    old, new = library(), library()
    for group, value in ((old, "1"), (new, "1.0501")):
        put(table(group, "oc_tspc_dffr_1", "RESET_B", "min_pulse_width", "fall_constraint"),
            (1,), value)
    code, text = both(tmp_path, old, new)
    row = lines(text)["min_pulse_width"]
    assert code == 1, text
    assert "+50.100 ps  oc_tspc_dffr_1/RESET_B min_pulse_width from RESET_B fall_constraint " \
           "[1] (0.51636)  old 1 new 1.0501" in row and row.endswith("FAIL, 1 outside"), row


# ABSENT AND ONE-SIDED KINDS

def test_kind_absent_from_both(tmp_path):
    old, new = library(), library()
    for group in (old, new):
        group.groups = [g for g in group.groups if g.args != ["oc_tspc_dffr_1"]]
    code, text = both(tmp_path, old, new)
    found = lines(text)
    assert code == 0, text
    for kind in ("recovery_rising", "removal_rising"):
        assert found[kind] == f"  {kind:<16} absent from both files"
    assert "PASS" in found["setup_rising"]


def test_kind_in_one_file_only(tmp_path):
    new = library()
    reset = pin(new, "oc_tspc_dffr_1", "RESET_B")
    reset.groups = [g for g in reset.groups if g.get("timing_type") != "removal_rising"]
    code, text = run(LIB, save(new, tmp_path / "new.lib"))
    assert code == 2, text
    assert lines(text)["removal_rising"] == f"  {'removal_rising':<16} in the old file only  FAIL"
    assert "  structure: oc_tspc_dffr_1/RESET_B removal_rising from CLK: present in the old " \
           "file only" in text.splitlines()


# STRUCTURE

def drop_cell(group):
    group.groups = [g for g in group.groups if g.args != ["oc_tspc_div2_1"]]


def drop_hold(group):
    d = pin(group, "oc_tspc_dff_1", "D")
    d.groups = [g for g in d.groups if g.get("timing_type") != "hold_rising"]


def drop_table(group):
    t = timing(group, "oc_tspc_dffr_1", "D", "setup_rising")
    t.groups = [g for g in t.groups if g.group_name != "fall_constraint"]


def change_when(group):
    power(group, "oc_tspc_dff_1", "CLK", "D&Q")["when"] = EscapedString("Q&D")


def change_index(group):
    hold(group)["index_2"] = [EscapedString("0.0186, 0.174, 0.35")]


def drop_pin(group):
    c = cell(group, "oc_pshrink_1")
    c.groups = [g for g in c.groups if g.args != ["A"]]


def drop_min_period(group):
    clk = pin(group, "oc_tspc_dffr_1", "CLK")
    clk.attributes = [a for a in clk.attributes if a.name != "min_period"]


def change_function(group):
    pin(group, "oc_tspc_div2_1", "Q")["function"] = EscapedString("IQN")


@pytest.mark.parametrize("edit, words", [
    (drop_cell, "oc_tspc_div2_1: present in the {} file only"),
    (drop_hold, "oc_tspc_dff_1/D hold_rising from CLK: present in the {} file only"),
    (drop_table, "oc_tspc_dffr_1/D setup_rising from CLK fall_constraint: present in the {} "
                 "file only"),
    (change_when, "oc_tspc_dff_1/CLK internal_power when D&Q: present in the {} file only"),
    (change_index, "oc_tspc_dff_1/D hold_rising from CLK rise_constraint index_2: "),
    (drop_pin, "oc_pshrink_1/A: present in the {} file only"),
    (drop_min_period, "oc_tspc_dffr_1/CLK min_period: a number in the {} file only"),
    (change_function, "oc_tspc_div2_1/Q function: "),
])
@pytest.mark.parametrize("edited", ["old", "new"])
def test_structure_differs(tmp_path, edit, words, edited):
    group = library()
    edit(group)
    path = save(group, tmp_path / "edited.lib")
    paths = (path, LIB) if edited == "old" else (LIB, path)
    code, text = run(*paths)
    structure = [r for r in text.splitlines() if r.startswith("  structure: ")]
    assert code == 2, text
    assert text.splitlines()[-1] == ("octick.views compare: FAIL, 1 pair missing, unreadable "
                                     "or of another structure"), text
    untouched = "new" if edited == "old" else "old"
    if "{}" in words:
        assert f"  structure: {words.format(untouched)}" in structure, text
    else:
        assert any(r.startswith(f"  structure: {words}") for r in structure), text
    # a missing cell is one line, not one for each of its entries
    if edit is drop_cell:
        assert len(structure) == 1, structure


def test_index_change_leaves_the_entries_uncompared(tmp_path):
    new = library()
    change_index(new)
    put(hold(new), (0, 0), "9")
    code, text = run(LIB, save(new, tmp_path / "new.lib"))
    assert code == 2, text
    assert "+0.000 ps" in lines(text)["hold_rising"]
    assert "index_2: (0.0186, 0.174, 0.3294) in the old file, (0.0186, 0.174, 0.35) in the " \
           "new" in text


def test_other_corner_is_another_structure(tmp_path):
    code, text = run(LIB, ROOT / "lib" / "oc_central_slow_1p08V_125C.lib")
    assert code == 2, text
    assert "  structure: library name: oc_central_typ_1p20V_25C in the old file, " \
           "oc_central_slow_1p08V_125C in the new" in text


# FILES

@pytest.mark.parametrize("which", [0, 1])
def test_missing_file(tmp_path, which):
    paths = [LIB, LIB]
    paths[which] = tmp_path / "none.lib"
    code, text = run(*paths)
    assert code == 2, text
    assert f"  error: {tmp_path / 'none.lib'}: missing" in text.splitlines()
    assert "PASS" not in text


def garble_cut(text):
    return text[:len(text) // 2]


def garble_word(text):
    return text.replace('"0.0880676, ', '"0.0880676x, ', 1)


def garble_row(text):
    return text.replace('"0.0880676, ', '"', 1)


def garble_gap(text):
    return text.replace('"0.0880676, ', '", ', 1)


def garble_twice(text):
    return text.replace("cell_rise (TIMING_DELAY_5x7) {", 'cell_rise (TIMING_DELAY_5x7) {\n'
                        '          values ("0.1");', 1)


def garble_table(text):
    return text.replace("cell_rise (TIMING_DELAY_5x7) {",
                        "ocv_sigma_cell_rise (TIMING_DELAY_5x7) {", 1)


def garble_nan(text):
    return text.replace('"0.0880676, ', '"nan, ', 1)


def garble_brace(text):
    return text.replace("cell (oc_tspc_dffr_1) {", "cell (oc_tspc_dffr_1)", 1)


def garble_unit(text):
    return text.replace('time_unit : "1ns";', 'time_unit : "1ps";', 1)


def garble_empty(text):
    return ""


@pytest.mark.parametrize("garble, words", [
    (garble_cut, "not Liberty"),
    (garble_word, "'0.0880676x' is not a number"),
    (garble_row, "values of 4 rows of 6, 7, 7, 7 where the indices give 4 of 7"),
    (garble_gap, "'' is not a number"),
    (garble_nan, "nan is not a finite number"),
    (garble_twice, "2 values where 1 is expected"),
    (garble_table, "no tolerance is known for ocv_sigma_cell_rise tables"),
    (garble_brace, "not Liberty"),
    (garble_unit, "time_unit 1ps where 1ns is expected"),
    (garble_empty, "not Liberty"),
])
@pytest.mark.parametrize("which", [0, 1])
def test_garbled_file(tmp_path, garble, words, which):
    source = LIB.read_text()
    assert garble is garble_empty or garble(source) != source
    path = tmp_path / "garbled.lib"
    path.write_text(garble(source))
    paths = [LIB, LIB]
    paths[which] = path
    code, text = run(*paths)
    errors = [r for r in text.splitlines() if r.startswith("  error: ")]
    assert code == 2, text
    assert len(errors) == 1 and errors[0].startswith(f"  error: {path}: ") and words in errors[0], \
        text
    assert text.splitlines()[-1].startswith("octick.views compare: FAIL"), text


# PAIRS AND COMMAND LINE

def test_pairs(tmp_path):
    new = library()
    put(hold(new), (0, 0), "0.2")
    moved = save(new, tmp_path / "moved.lib")
    code, text = run(LIB, LIB, LIB, moved)
    assert code == 1, text
    assert text.count("\nold ") == 2
    assert text.splitlines()[-1] == "octick.views compare: FAIL, 1 kind outside tolerance"

    code, text = run(LIB, moved, tmp_path / "none.lib", LIB)
    assert code == 2, text
    assert text.splitlines()[-1] == ("octick.views compare: FAIL, 1 kind outside tolerance and "
                                     "1 pair missing, unreadable or of another structure")


@pytest.mark.parametrize("files", [[], ["a.lib"], ["a.lib", "b.lib", "c.lib"]])
def test_files_not_in_pairs(files, capsys):
    code, text = run(*files)
    assert code == 2 and "expected pairs of Liberty files" in text
    with pytest.raises(SystemExit) as e:
        parse(["compare", *files])
    assert e.value.code == 2 and "compare takes pairs of Liberty files" in capsys.readouterr().err


def test_files_go_with_compare_only(capsys):
    with pytest.raises(SystemExit) as e:
        parse(["liberty", "a.lib", "b.lib"])
    assert e.value.code == 2 and "files are given to compare only" in capsys.readouterr().err


def test_command_line(tmp_path):
    new = library()
    put(hold(new), (0, 0), "0.2")
    moved = save(new, tmp_path / "moved.lib")

    def views(*args):
        return subprocess.run([sys.executable, "-m", "octick.views", *map(str, args)],
                              cwd=ROOT, capture_output=True, text=True, timeout=120)

    same = views("compare", LIB, LIB)
    assert same.returncode == 0, same.stdout + same.stderr
    assert same.stdout.splitlines()[-1].endswith("PASS, every kind of 1 pair within tolerance")
    apart = views("compare", LIB, moved)
    assert apart.returncode == 1, apart.stdout + apart.stderr
    assert apart.stdout.splitlines()[-1].endswith("FAIL, 1 kind outside tolerance")
