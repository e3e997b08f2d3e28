import os
import re

import pytest

from conftest import CASES, ROOT
from octick.block import BlockError, area, devices
from octick.block.__main__ import main
from octick.block.stat import parse
from octick.views.lef import read_sizes

TOP = "oc_syncgen"
OUR_LIB = ROOT / "lib" / "oc_central_typ_1p20V_25C.lib"
PSHRINK_LIB = CASES / "block" / "oc_pshrink_1_typ.lib"
STAT = (CASES / "block" / "stat_kit.txt").read_text()
BLOCK_CDL = ROOT / "build" / "block" / "oc_syncgen.cdl"
OUR_CELLS = ("oc_tspc_div2_1", "oc_tspc_dff_1", "oc_tspc_dffr_1", "oc_pshrink_1")

# cells that stand in for ours in the kit-only synthesis, for the whole block
EQUIVALENT_CELLS = {"sg13g2_dfrbp_1": 1, "sg13g2_dfrbpq_1": 7, "sg13g2_dlygate4sd3_1": 16,
                    "sg13g2_nor2b_1": 4}


def our_libs():
    return [OUR_LIB]


def lib_args(libs):
    return [arg for lib in libs for arg in ("--lib", str(lib))]


def printed(text):
    """The name = number lines of a run, which must be all it prints."""
    found = {}
    for line in text.splitlines():
        m = re.fullmatch(r"(\w+) = (\S+)", line)
        assert m, f"not a figure line: {line!r}"
        found[m[1]] = float(m[2])
    return found


# STAT REPORT

def test_parse_case():
    stat = parse(STAT, TOP)
    assert stat.area == 771.12
    assert sum(count for count, _ in stat.cells.values()) == 38
    assert stat.cells["sg13g2_dfrbpq_1"] == (7, 342.922)
    assert stat.cells["sg13g2_dlygate4sd3_1"] == (16, 261.274)
    assert set(stat.cells) == {"sg13g2_and2_1", "sg13g2_dfrbp_1", "sg13g2_dfrbpq_1",
                               "sg13g2_dlygate4sd3_1", "sg13g2_inv_1", "sg13g2_nor2_1",
                               "sg13g2_nor2b_1", "sg13g2_tiehi", "sg13g2_xor2_1"}


def cut(text, before):
    assert before in text, before
    return text[:text.index(before)]


def swap(old, new):
    assert old in STAT, old
    return STAT.replace(old, new, 1)


SECOND_MODULE = """
=== oc_tspc_dff_1 ===

        +----------Local Count, excluding submodules.
        |        +-Local Area, excluding submodules.
        |        |
        1   48.989 cells
        1   48.989   sg13g2_dfrbpq_1

   Chip area for module '\\oc_tspc_dff_1': 48.988800
"""


@pytest.mark.parametrize("text, message", [
    ("", "no module section"),
    (cut(STAT, "=== oc_syncgen"), "no module section"),
    (cut(STAT, "   Chip area"), "no chip area line"),
    (cut(STAT, "        4   21.773"), "adds up to 25 cells, not the 38 stated"),
    (cut(STAT, "       38   771.12 cells"), "no cells row"),
    (swap("       16  261.274", "       1G  261.274"), "'1G' is not a number"),
    (swap("342.922", "342,922"), "'342,922' is not a number"),
    (swap("        1    9.072   sg13g2_and2_1", "        1   sg13g2_and2_1"),
     r"stat:17: cannot read '1\s+sg13g2_and2_1'"),
    (swap("771.120000", "771.12.0"), "'771.12.0' is not a number"),
    (swap("342.922", "inf"), "'inf' is not a usable number"),
    (swap("        1    7.258   sg13g2_tiehi", "        1        -   sg13g2_tiehi"),
     "no Liberty area for sg13g2_tiehi"),
    (swap("\n   Chip area", "\n   Area for cell type \\sg13g2_tiehi is unknown!\n\n   Chip area"),
     "no Liberty area for sg13g2_tiehi"),
    (swap("sg13g2_xor2_1", "$_XOR_"), r"unmapped cells \$_XOR_"),
    (STAT + SECOND_MODULE, "reports oc_syncgen, oc_tspc_dff_1, not the flattened module"),
    (swap("        |        +-Local Area, excluding submodules.\n", ""), "no area column"),
    (swap("   Chip area", "   Total area"), "stat:27: cannot read \"Total area"),
    (swap("sg13g2_nor2_1\n", "sg13g2_inv_1\n"), "sg13g2_inv_1 is listed twice"),
], ids=["empty", "header_only", "no_chip_area", "table_cut", "no_cells_row", "garbled_count",
        "garbled_area", "row_missing_a_column", "garbled_chip_area", "infinite_area",
        "unknown_area", "unknown_area_line", "unmapped", "not_flattened", "no_area_column",
        "unknown_line", "cell_twice"])
def test_parse_refuses(text, message):
    with pytest.raises(BlockError, match=message):
        parse(text, TOP)


def test_parse_refuses_another_top():
    with pytest.raises(BlockError, match="reports oc_syncgen, not the flattened module oc_other"):
        parse(STAT, "oc_other")


# The nine rows add up to 771.122 against a chip area of 771.12, and rounding to three
# decimals allows 0.0045 um2.
def test_area_sum_just_inside_rounding():
    assert parse(swap("9.072", "9.074"), TOP).area == 771.12


def test_area_sum_just_past_rounding():
    with pytest.raises(BlockError, match="add up to 771.1250 um2, not the chip area 771.1200"):
        parse(swap("9.072", "9.075"), TOP)


# THE COMMAND ON THE BLOCK

@pytest.fixture(autouse=True)
def outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)


# The sign-off run's area bench, which ran the command on the routed, extracted block: its
# folder keeps the extracted netlist it was given (cells.spice), the printed figures
# (command.log) and the command's own outputs.
AREA_RUN = ROOT / "build" / "signoff" / "syncgen" / "spec" / "area" / "typ_1p20V_25C"


def signoff_run(name):
    path = AREA_RUN / name
    assert path.is_file(), f"{path} is missing: `make signoff` runs the block's area bench"
    return path


@pytest.fixture(scope="module")
def block_netlist():
    """The routed block extracted by signoff, as its area bench received it."""
    return signoff_run("cells.spice")


def layout_args(netlist):
    return ["--netlist", str(netlist), "--cdl", str(BLOCK_CDL)]


@pytest.fixture(scope="module")
def run():
    return AREA_RUN, printed(signoff_run("command.log").read_text())


def counts(out, name):
    return {cell: count for cell, (count, _) in
            parse((out / f"{name}_stat.txt").read_text(), TOP).cells.items()}


def lef_areas():
    flow = os.environ.get("FLOW_HOME")
    assert flow, "FLOW_HOME is not set"
    sizes = read_sizes(os.path.join(flow, "platforms", "ihp-sg13g2", "lef", "sg13g2_stdcell.lef"))
    for cell in OUR_CELLS:
        sizes.update(read_sizes(ROOT / "lef" / f"{cell}.lef"))
    return {cell: width * height for cell, (width, height) in sizes.items()}


def test_prints_five_figures(run):
    _, figures = run
    assert list(figures) == ["ours_um2", "kit_um2", "ratio", "devices_layout",
                             "devices_synthesis"]
    assert figures["devices_layout"] == figures["devices_synthesis"] > 0


def test_areas_against_lef_sizes(run):
    # Each cell that Yosys reports, counted at the SIZE of its LEF macro.
    out, figures = run
    sizes = lef_areas()
    ours = sum(count * sizes[cell] for cell, count in counts(out, "ours").items())
    kit = sum(count * sizes[cell] for cell, count in counts(out, "kit").items())
    assert figures["ours_um2"] == pytest.approx(ours, rel=1e-4)
    assert figures["kit_um2"] == pytest.approx(kit, rel=1e-4)
    assert figures["ratio"] == pytest.approx(ours / kit, rel=1e-4)


def test_the_syntheses_differ_by_the_equivalents_alone(run):
    out, _ = run
    ours, kit = counts(out, "ours"), counts(out, "kit")
    assert {cell: ours[cell] for cell in OUR_CELLS} == \
        {"oc_tspc_div2_1": 1, "oc_tspc_dff_1": 1, "oc_tspc_dffr_1": 6, "oc_pshrink_1": 4}
    shared = {cell: count for cell, count in ours.items() if cell not in OUR_CELLS}
    for cell, count in EQUIVALENT_CELLS.items():
        kit[cell] -= count
    assert {cell: count for cell, count in kit.items() if count} == shared
    # one tie cell holds both the synchroniser's D and the kit flip-flops' RESET_B high
    assert shared["sg13g2_tiehi"] == 1


def test_logs_and_summary_in_the_working_folder(run):
    out, _ = run
    for name in ("ours.log", "kit.log", "ours_stat.txt", "kit_stat.txt", "area.md"):
        assert (out / name).is_file(), name
    assert (out / "area.md").read_text().startswith("<!-- Generated by octick.block area")


def test_dont_use_is_the_platform_list():
    text = open(os.path.join(os.environ["FLOW_HOME"], "platforms", "ihp-sg13g2",
                             "config.mk")).read()
    block = re.search(r"^export DONT_USE_CELLS \+= \\\n((?:.*\\\n)*.*)$", text, re.M)
    assert block, "no DONT_USE_CELLS in the platform's config.mk"
    assert tuple(block[1].replace("\\", " ").split()) == area.DONT_USE


# FAILURES

# These runs fail in the synthesis, before the layout is compared, so the small case serves
# as their layout.
def fails(argv, capsys, message, layout=("--netlist", str(CASES / "block" / "case_layout.spice"),
                                          "--cdl", str(CASES / "block" / "case_block.cdl"))):
    assert main(["area", *argv, *layout]) == 1
    err = capsys.readouterr()
    assert err.out == ""
    assert re.search(message, err.err), err.err


@pytest.fixture
def at_root(monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    return tmp_path


def test_missing_liberty(at_root, capsys):
    fails(["--lib", str(at_root / "nothing.lib"), "--out", str(at_root)], capsys,
          r"nothing\.lib: missing")


def test_missing_kit_liberty(at_root, capsys):
    fails([*lib_args(our_libs()), "--kit-lib", str(at_root / "kit.lib"), "--out", str(at_root)],
          capsys, r"kit\.lib: missing")


def test_missing_rtl(at_root, capsys):
    fails([*lib_args(our_libs()), "--rtl", str(at_root / "oc_syncgen.v"), "--out", str(at_root)],
          capsys, r"oc_syncgen\.v: missing")


def test_missing_equivalents(at_root, capsys):
    fails([*lib_args(our_libs()), "--equivalents", str(at_root / "kit.v"), "--out", str(at_root)],
          capsys, r"kit\.v: missing")


def without_cell(text, cell):
    """A Liberty text with one cell group cut out."""
    m = re.search(rf"^\s*cell\s*\(\s*\"?{cell}\"?\s*\)\s*\{{", text, re.M)
    if not m:
        return text
    depth, end = 0, m.end() - 1
    for end in range(m.end() - 1, len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            break
    return text[:m.start()] + text[end + 1:]


def test_missing_shrinker_liberty(at_root, capsys):
    lib = at_root / "oc_central_typ_1p20V_25C.lib"
    lib.write_text(without_cell(OUR_LIB.read_text(), "oc_pshrink_1"))
    fails(["--lib", str(lib), "--out", str(at_root / "work")], capsys,
          r"ours: oc_pshrink_1, which block/rtl/oc_syncgen\.v instantiates, is in none of the "
          r"Liberty files")


def test_missing_flip_flop_liberty(at_root, capsys):
    fails(["--lib", str(PSHRINK_LIB), "--out", str(at_root)], capsys,
          r"ours: oc_tspc_\w+, which .* is in none of the Liberty files")


def test_missing_equivalent_module(at_root, capsys):
    text = (ROOT / "block" / "kit_equivalents.v").read_text()
    path = at_root / "kit_equivalents.v"
    path.write_text(text[:text.index("// PULSE SHRINKER")])
    fails([*lib_args(our_libs()), "--equivalents", str(path), "--out", str(at_root / "work")],
          capsys, r"kit: oc_pshrink_1, which .* is in neither .*kit_equivalents\.v nor")


def test_blackbox_equivalent(at_root, capsys):
    text = (ROOT / "block" / "kit_equivalents.v").read_text()
    path = at_root / "kit_equivalents.v"
    path.write_text(text[:text.index("// PULSE SHRINKER")]
                    + "(* blackbox *)\nmodule oc_pshrink_1 (input wire A, output wire Y);\n"
                      "endmodule\n")
    fails([*lib_args(our_libs()), "--equivalents", str(path), "--out", str(at_root / "work")],
          capsys, r"kit_stat\.txt: no Liberty area for oc_pshrink_1")


def test_cell_in_two_liberty_files(at_root, capsys):
    fails([*lib_args(our_libs()), "--lib", str(OUR_LIB), "--out", str(at_root)], capsys,
          r"oc_pshrink_1 is in both")


def test_not_a_liberty_file(at_root, capsys):
    lib = at_root / "empty.lib"
    lib.write_text("library (empty) {\n}\n")
    fails([*lib_args(our_libs()), "--lib", str(lib), "--out", str(at_root / "work")], capsys,
          r"empty\.lib: no cell groups")


def test_yosys_error(at_root, capsys):
    rtl = at_root / "oc_syncgen.v"
    rtl.write_text((ROOT / "block" / "rtl" / "oc_syncgen.v").read_text().replace(
        "wire c0, c1;", "wire c0 c1;"))
    fails([*lib_args(our_libs()), "--rtl", str(rtl), "--out", str(at_root / "work")], capsys,
          r"ours: Yosys failed \(exit 1, log .*ours\.log\): .*oc_syncgen\.v:15: ERROR: "
          r"syntax error")


def test_failed_run_leaves_no_old_report(at_root, capsys):
    # the reports of the sign-off run stand in for those of an earlier run
    work = at_root / "work"
    work.mkdir()
    for name in ("ours_stat.txt", "kit_stat.txt", "area.md"):
        (work / name).write_bytes(signoff_run(name).read_bytes())
    fails(["--lib", str(PSHRINK_LIB), "--out", str(work)], capsys, "none of the Liberty files")
    assert not (work / "ours_stat.txt").exists() and not (work / "kit_stat.txt").exists()
    assert not (work / "area.md").exists()


def test_yosys_not_on_path(at_root, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(at_root))
    fails([*lib_args(our_libs()), "--out", str(at_root)], capsys, "yosys is not on PATH")


def test_flow_home_unset(at_root, capsys, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    fails([*lib_args(our_libs()), "--out", str(at_root)], capsys, "FLOW_HOME is not set")


# DEVICES OF THE CASE BLOCK

CASE_TOP = "oc_case_block"
CASE_CDL = CASES / "block" / "case_block.cdl"
CASE_LAYOUT = CASES / "block" / "case_layout.spice"
CASE_SYNTHESIS = {"sg13g2_inv_1": 1, "oc_tspc_dff_1": 1, "oc_pshrink_1": 1}

# By hand from the CDLs, each finger a device (nmos + pmos): sg13g2_inv_1 1 + 1,
# oc_tspc_dff_1 6 + 5, oc_pshrink_1 15 + 10 (nmos ng=2, 5, 5 and three singles, pmos ng=5 and
# five singles) with 10 rppd, the clock buffer sg13g2_buf_1 2 + 2, sg13g2_decap_8 2 + 2 (ng=2)
# and sg13g2_fill_1 none.
CASE_DEVICES = {"sg13_lv_nmos": 26, "sg13_lv_pmos": 20, "rppd": 10}


@pytest.fixture(scope="module")
def library():
    return devices.Library()


def compare(library, netlist=CASE_LAYOUT, cdl=CASE_CDL, synthesis=CASE_SYNTHESIS):
    return devices.compare(CASE_TOP, synthesis, netlist, cdl, library)


def edited(tmp_path, source, old, new, count=1):
    text = source.read_text()
    assert text.count(old) >= count, old
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, count))
    return path


def test_case_layout_devices(library):
    circuits = devices.read_file(CASE_LAYOUT)
    assert devices.devices(circuits[CASE_TOP], circuits, library, "case") == CASE_DEVICES
    assert circuits[CASE_TOP].parasitics == 13


def test_case_agrees(library):
    found = compare(library)
    assert found.layout == found.synthesis == CASE_DEVICES


def test_case_missing_transistor(library):
    with pytest.raises(BlockError, match=r"sg13_lv_nmos: 25 in the layout \(.*"
                       r"case_missing_transistor\.spice\), 26 from the synthesis .*; "
                       r"55 devices against 56"):
        compare(library, netlist=CASES / "block" / "case_missing_transistor.spice")


def test_case_extra_clock_buffer(library):
    with pytest.raises(BlockError, match=r"sg13_lv_nmos: 28 in the layout \(.*"
                       r"case_extra_clock_buffer\.spice\), 26 from the synthesis .*; "
                       r"60 devices against 56"):
        compare(library, netlist=CASES / "block" / "case_extra_clock_buffer.spice")


def test_case_garbled_line(library):
    with pytest.raises(BlockError, match=r"case_garbled\.spice:20: cannot read the parameter "
                                         r"'ps='"):
        compare(library, netlist=CASES / "block" / "case_garbled.spice")


RPPD = "X129 net_26_96_32_89 xu_s0_rc VDD rppd l=1.8u w=0.5u\n"
PMOS = "X42 s0n s0 VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u " \
       "l=0.13u pre_layout=0\n"


# The first model by name is named, whichever way each count is off.
@pytest.mark.parametrize("old, new, message", [
    (RPPD, PMOS, "rppd: 9 in the layout"),
    (PMOS, RPPD, "rppd: 11 in the layout"),
    (PMOS, "", "sg13_lv_pmos: 19 in the layout"),
    (PMOS, PMOS + PMOS, "sg13_lv_pmos: 21 in the layout"),
], ids=["rppd_fewer_pmos_more", "rppd_more_pmos_fewer", "pmos_fewer", "pmos_more"])
def test_first_difference_named(library, tmp_path, old, new, message):
    with pytest.raises(BlockError, match=message):
        compare(library, netlist=edited(tmp_path, CASE_LAYOUT, old, new))


def test_multiple_devices_counted(library, tmp_path):
    # m=2 and ng=3 make one pmos line six devices, five more than the CDL gives.
    path = edited(tmp_path, CASE_LAYOUT, PMOS, PMOS.replace("pre_layout=0", "m=2 ng=3"))
    with pytest.raises(BlockError, match="sg13_lv_pmos: 25 in the layout"):
        compare(library, netlist=path)


def test_synthesis_has_a_cell_the_cdl_lacks(library):
    with pytest.raises(BlockError, match=r"sg13g2_inv_1: 2 in the synthesis, 1 in .*case_block"
                                         r"\.cdl less its clock buffers, hold cells and fill"):
        compare(library, synthesis={**CASE_SYNTHESIS, "sg13g2_inv_1": 2})


def test_cdl_has_a_cell_the_synthesis_lacks(library):
    synthesis = {cell: count for cell, count in CASE_SYNTHESIS.items() if cell != "oc_tspc_dff_1"}
    with pytest.raises(BlockError, match=r"oc_tspc_dff_1: 0 in the synthesis, 1 in "):
        compare(library, synthesis=synthesis)


def test_clock_load_is_added_by_the_flow(library, tmp_path):
    cdl = edited(tmp_path, CASE_CDL, "Xclkbuf_1_0__f_clk", "Xclkload0")
    assert compare(library, cdl=cdl).layout == CASE_DEVICES


def test_buffer_not_named_as_clock_tree(library, tmp_path):
    cdl = edited(tmp_path, CASE_CDL, "Xclkbuf_1_0__f_clk", "X_07_")
    with pytest.raises(BlockError, match="sg13g2_buf_1: 0 in the synthesis, 1 in "):
        compare(library, cdl=cdl)


# HOLD CELLS OF THE CASE BLOCK

# sg13g2_dlygate4sd3_1 is 4 nmos and 4 pmos in the kit's CDL.
HOLD_CDL = "Xhold1 c1 c1_late VDD VSS sg13g2_dlygate4sd3_1\n"
HOLD_LAYOUT = "".join(
    f"Xh{i}{kind[0]} xhold1_n{i + 1} xhold1_n{i} {rail} {rail} sg13_lv_{kind} w=0.42u l=0.5u "
    f"pre_layout=0\n" for i in range(4) for kind, rail in (("nmos", "VSS"), ("pmos", "VDD")))
FILL_LINE = "X5 VSS VDD VSS VSS sg13_lv_nmos"


def with_hold(tmp_path, cdl_line=HOLD_CDL, layout_lines=HOLD_LAYOUT):
    cdl = edited(tmp_path, CASE_CDL, "XFILLER_0_0", cdl_line + "XFILLER_0_0")
    netlist = edited(tmp_path, CASE_LAYOUT, FILL_LINE, layout_lines + FILL_LINE)
    return cdl, netlist


def test_hold_cell_is_added_by_the_flow(library, tmp_path):
    cdl, netlist = with_hold(tmp_path)
    found = compare(library, netlist=netlist, cdl=cdl)
    assert found.layout == found.synthesis == {**CASE_DEVICES, "sg13_lv_nmos": 30,
                                               "sg13_lv_pmos": 24}


def test_hold_cell_one_device_short(library, tmp_path):
    cdl, netlist = with_hold(tmp_path, layout_lines="".join(HOLD_LAYOUT.splitlines(True)[1:]))
    with pytest.raises(BlockError, match=r"sg13_lv_nmos: 29 in the layout .*, 30 from the "
                                         r"synthesis with the clock buffers, hold cells and fill"):
        compare(library, netlist=netlist, cdl=cdl)


def test_hold_cell_missing_from_the_cdl(library, tmp_path):
    _, netlist = with_hold(tmp_path)
    with pytest.raises(BlockError, match=r"sg13_lv_nmos: 30 in the layout .*, 26 from the "):
        compare(library, netlist=netlist)


@pytest.mark.parametrize("old, new, message", [
    ("sg13g2_dlygate4sd3_1", "sg13g2_inv_1",
     r"sg13g2_inv_1: 1 in the synthesis, 2 in .* less its clock buffers, hold cells and fill"),
    ("Xhold1", "X_07_", "sg13g2_dlygate4sd3_1: 0 in the synthesis, 1 in "),
    ("dlygate4sd3_1", "dlygate4sd9_1",
     r"sg13g2_dlygate4sd9_1, the master of hold1 in .*, is neither in the kit's CDL"),
    ("\n", " m=x\n", "m=x is not a whole number"),
], ids=["hold_name_on_another_kind", "delay_cell_not_named_as_hold", "master_without_cdl",
        "garbled"])
def test_hold_cell_refused(library, tmp_path, old, new, message):
    cdl, netlist = with_hold(tmp_path, HOLD_CDL.replace(old, new))
    with pytest.raises(BlockError, match=message):
        compare(library, netlist=netlist, cdl=cdl)


def test_fill_without_cdl(library, tmp_path):
    cdl = edited(tmp_path, CASE_CDL, "sg13g2_fill_1", "sg13g2_fill_9")
    with pytest.raises(BlockError, match=r"sg13g2_fill_9, the master of FILLER_0_7 in .*, is "
                                         r"neither in the kit's CDL nor in cells/sg13g2_fill_9/"):
        compare(library, cdl=cdl)


def test_synthesised_cell_without_cdl(library, tmp_path):
    cdl = edited(tmp_path, CASE_CDL, "sg13g2_inv_1", "oc_nothing_1")
    with pytest.raises(BlockError, match="oc_nothing_1, a cell of the synthesis, is neither"):
        compare(library, cdl=cdl, synthesis={"oc_nothing_1": 1, "oc_tspc_dff_1": 1,
                                             "oc_pshrink_1": 1})


def test_cdl_top_with_a_device(library, tmp_path):
    cdl = edited(tmp_path, CASE_CDL, "XFILLER_0_7", "MN0 s0 s0n VSS VSS sg13_lv_nmos m=1 w=1u "
                                                 "l=130n ng=1\nXFILLER_0_7")
    with pytest.raises(BlockError, match="oc_case_block holds devices of its own"):
        compare(library, cdl=cdl)


def test_layout_of_another_block(library, tmp_path):
    cdl = edited(tmp_path, CASE_CDL, CASE_TOP, "oc_syncgen", count=2)
    with pytest.raises(BlockError, match=r"case_layout\.spice: no \.subckt oc_syncgen"):
        devices.compare("oc_syncgen", CASE_SYNTHESIS, CASE_LAYOUT, cdl, library)


def test_missing_layout(library, tmp_path):
    with pytest.raises(BlockError, match=r"layout\.spice: missing"):
        compare(library, netlist=tmp_path / "layout.spice")


# NETLIST READER

def count(text, library=None):
    circuits = devices.read(text, "net")
    return devices.devices(circuits["top"], circuits, library or {}, "net")


def test_fingers_and_multiples():
    assert count(".subckt top a b\nMN0 a b VSS VSS sg13_lv_nmos m=1 w=1u l=130n ng=2\n"
                 "XR1 a b VDD rppd w=0.5u l=1.8u m=3\n"
                 "X1 a b c d sg13_lv_pmos M=2 NG=3\n.ends\n") == \
        {"sg13_lv_nmos": 2, "rppd": 3, "sg13_lv_pmos": 6}


def test_instances_through_the_file_and_the_library(library):
    text = (".subckt inner a\nX1 a a VSS VSS sg13_lv_nmos\n.ends inner\n"
            ".subckt top a\nX1 a inner\nX2 a inner m=2\nX3 a VDD VSS sg13g2_inv_1\n.ends\n.end\n")
    assert count(text, library) == {"sg13_lv_nmos": 4, "sg13_lv_pmos": 1}


def test_parasitics_are_not_devices():
    circuits = devices.read(".subckt top a\nCw0 a VSS 1.2e-16\nR1 a a__1 12.5\n"
                            "Rfloat0 a 0 1e15\nC1 a VSS 3f\n.ends\n", "net")
    assert circuits["top"].parasitics == 4
    assert count(".subckt top a\nCw0 a VSS 1.2e-16\n.ends\n") == {}


@pytest.mark.parametrize("text, message", [
    ("", "net: no .subckt"),
    ("* nothing\n", "net: no .subckt"),
    (".subckt top a\nX1 a b sg13_lv_nmos\n", "net: .subckt top has no .ends, so the file is cut"),
    (".subckt top a\n.ends other\n", "net:2: .ends other closes .subckt top"),
    (".ends\n", "net:1: .ends outside any .subckt"),
    (".subckt top a\n.subckt inner b\n", "net:2: .subckt inside .subckt top"),
    (".subckt top a\n.ends\n.subckt top a\n.ends\n", "net:3: .subckt top is defined twice"),
    (".subckt\n", "net:1: .subckt without a name"),
    ("X1 a b sg13_lv_nmos\n", "net:1: X1 stands outside any .subckt"),
    ("+ a b\n", "net:1: a continuation with no line before it"),
    (".subckt top a\n.include other.spice\n.ends\n", "net:2: cannot read '.include other"),
    (".subckt top a\nV1 a 0 1.2\n.ends\n", "net:2: V1 is neither a device nor an instance"),
    (".subckt top a\nMN0 a b VSS sg13_lv_nmos w=1u\n.ends\n", "net:2: MN0 has 3 nodes, where "
                                                              "it needs 4"),
    (".subckt top a\nX1 sg13_lv_nmos\n.ends\n", "net:2: X1 has 0 nodes, where it needs 1"),
    (".subckt top a\nX1 a b c d sg13_lv_nmos w=1u l\n.ends\n", "net:2: 'l' stands after"),
    (".subckt top a\nX1 a b c d sg13_lv_nmos w= l=1u\n.ends\n", "cannot read the parameter 'w='"),
    (".subckt top a\nX1 a b c d sg13_lv_nmos =1u\n.ends\n", "cannot read the parameter '=1u'"),
    (".subckt top a\nX1 a b c d sg13_lv_nmos m=0\n.ends\n", "m=0 is not a whole number"),
    (".subckt top a\nX1 a b c d sg13_lv_nmos ng=2.5\n.ends\n", "ng=2.5 is not a whole number"),
    (".subckt top a\nX1 a b c d sg13_lv_nmos nf=2\n.ends\n", "nf= is not counted"),
    (".subckt top a\nMN0 a b c d 1.5\n.ends\n", "net:2: MN0 has no model"),
    (".subckt top a\nR1 a b 1k m=2\n.ends\n", "net:2: a parasitic R1 with parameters"),
    (".subckt top a\n.ends\n.end\n.subckt b a\n", "net:4: '.subckt b a' follows .end"),
], ids=["empty", "comment_only", "no_ends", "ends_other", "ends_alone", "nested", "twice",
        "unnamed", "outside", "continuation_first", "dot_card", "source", "mos_three_nodes",
        "x_no_nodes", "positional_after_parameter", "empty_value", "empty_key", "m_zero",
        "ng_fraction", "nf", "no_model", "parasitic_with_parameters", "after_end"])
def test_read_refuses(text, message):
    with pytest.raises(BlockError, match=re.escape(message)):
        devices.read(text, "net")


def test_subcircuit_holding_itself():
    circuits = devices.read(".subckt top a\nX1 a top\n.ends\n", "net")
    with pytest.raises(BlockError, match="net: top holds itself"):
        devices.devices(circuits["top"], circuits, {}, "net")


def test_continuation_lines_joined():
    assert count(".subckt top a\n* note\nMN0 a b\n+ VSS VSS\n+ sg13_lv_nmos ng=2\n.ends\n") == \
        {"sg13_lv_nmos": 2}


# NETLIST AND KIT CDL OPTIONS

def test_no_netlist_fails(at_root, capsys):
    fails([*lib_args(our_libs()), "--out", str(at_root)], capsys,
          r"no layout netlist: \$SIGNOFF_NETLIST is not set, so pass --netlist", layout=())


def test_netlist_differs_from_signoff_netlist(at_root, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "block" / "case_garbled.spice"))
    fails([*lib_args(our_libs()), "--out", str(at_root)], capsys,
          r"--netlist .*case_layout\.spice differs from \$SIGNOFF_NETLIST")


def test_signoff_netlist_read(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASE_LAYOUT))
    assert devices.netlist_path(None) == CASE_LAYOUT
    assert devices.netlist_path(str(CASE_LAYOUT)) == CASE_LAYOUT


def test_missing_netlist_file(at_root, capsys):
    fails([*lib_args(our_libs()), "--out", str(at_root)], capsys, r"nothing\.spice: missing",
          layout=("--netlist", str(at_root / "nothing.spice")))


def test_missing_cdl_file(at_root, capsys):
    fails([*lib_args(our_libs()), "--out", str(at_root)], capsys, r"nothing\.cdl: missing",
          layout=("--netlist", str(CASE_LAYOUT), "--cdl", str(at_root / "nothing.cdl")))


def test_pdk_root_unset(at_root, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    fails([*lib_args(our_libs()), "--out", str(at_root)], capsys, "PDK_ROOT is not set")


def test_missing_kit_cdl(at_root, capsys):
    fails([*lib_args(our_libs()), "--kit-cdl", str(at_root / "kit.cdl"), "--out", str(at_root)],
          capsys, r"kit\.cdl: missing")


# THE BLOCK'S OWN LAYOUT

def test_block_layout_less_one_device(at_root, capsys, block_netlist):
    text = block_netlist.read_text()
    line = re.search(r"(?m)^X\S* .* sg13_lv_pmos .*\n", text)[0]
    pmos = len(re.findall(r"(?m)^X\S* .* sg13_lv_pmos ", text))
    netlist = at_root / "oc_syncgen.spice"
    netlist.write_text(text.replace(line, "", 1))
    fails([*lib_args(our_libs()), "--out", str(at_root / "work")], capsys,
          rf"sg13_lv_pmos: {pmos - 1} in the layout .*, {pmos} from the synthesis with the clock "
          r"buffers, hold cells and fill of .*oc_syncgen\.cdl", layout=layout_args(netlist))


def test_block_cdl_less_its_hold_cells(at_root, capsys, block_netlist):
    # the layout then holds the hold cells' devices beyond the synthesis, clock tree and fill
    lines = BLOCK_CDL.read_text().splitlines(keepends=True)
    holds = [line for line in lines if re.match(r"Xhold\d+ ", line)]
    assert holds, f"{BLOCK_CDL} holds no hold cell"
    cdl = at_root / "oc_syncgen.cdl"
    cdl.write_text("".join(line for line in lines if line not in holds))
    fails([*lib_args(our_libs()), "--out", str(at_root / "work")], capsys,
          r"sg13_lv_nmos: \d+ in the layout .*, \d+ from the synthesis with the clock buffers, "
          r"hold cells and fill", layout=("--netlist", str(block_netlist), "--cdl", str(cdl)))


def test_block_layout_is_not_the_case(at_root, capsys):
    fails([*lib_args(our_libs()), "--out", str(at_root / "work")], capsys,
          r"case_block\.cdl: no \.subckt oc_syncgen")
