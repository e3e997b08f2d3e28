import os

import pytest
from liberty.parser import parse_liberty

from octick.block import BlockError
from octick.block.devices import cdl_instances
from octick.block.netlist import OUTPUT_PINS, compare, compare_cdl, read

from conftest import ROOT

CASES = ROOT / "tests/cases/block/netlist"


def netlists(tmp_path, old=None, new=None, synthesised=False):
    """The case pair, with one edit in the final netlist (or the synthesised one)."""
    synth, final = (CASES / "synth.v").read_text(), (CASES / "final.v").read_text()
    if old is not None:
        text = synth if synthesised else final
        assert old in text
        text = text.replace(old, new, 1)
        synth, final = (text, final) if synthesised else (synth, text)
    (tmp_path / "synth.v").write_text(synth)
    (tmp_path / "final.v").write_text(final)
    return read(tmp_path / "synth.v"), read(tmp_path / "final.v")


def test_clock_tree_only_is_accepted(tmp_path):
    assert compare(*netlists(tmp_path)) == []


# FAULTS THAT MUST BE FOUND
@pytest.mark.parametrize("old, new, found", [
    ("sg13g2_tiehi _1_", "sg13g2_tielo _1_", "_1_ is a sg13g2_tielo, synthesised as a sg13g2_tiehi"),
    ("oc_tspc_dffr_1 u_b (.D(r)", "oc_tspc_dffr_1 u_b (.D(d)", "u_b/D is on d, synthesised on r"),
    (".CLK(clknet_0_clk)", ".CLK(r)", "u_b/CLK is on r, which the clock tree does not drive"),
    ("clkbuf_1_0__f_clk (.A(clknet_0_clk)", "clkbuf_1_0__f_clk (.A(r)",
     "clock buffer clkbuf_1_0__f_clk is not fed from clk"),
    ("sg13g2_buf_1 clkload0", "sg13g2_buf_1 rebuffer0", "rebuffer0 (sg13g2_buf_1) is not in the synthesised"),
    ("sg13g2_buf_1 clkload0", "sg13g2_dlygate4sd3_1 clkload0", "clkload0 is a sg13g2_dlygate4sd3_1"),
    (" sg13g2_tiehi _1_ (.L_HI(d));\n", "", "_1_ (sg13g2_tiehi) is missing from the final netlist"),
    ("    q);", "    q, spare);", "ports differ"),
], ids=["resized", "rewired", "clock_pin_off_tree", "buffer_off_tree", "extra_buffer",
        "delay_cell_in_tree", "removed", "ports"])
def test_change_is_found(tmp_path, old, new, found):
    faults = compare(*netlists(tmp_path, old, new))
    assert any(found in fault for fault in faults), faults


def test_synthesised_clock_pin_on_data_net_is_found(tmp_path):
    # a clock pin the synthesis left on a data net may not move onto the tree
    synth, final = netlists(tmp_path, "    .CLK(clk),\n    .RESET_B(rst_n),\n    .Q(r)",
                            "    .CLK(d),\n    .RESET_B(rst_n),\n    .Q(r)", synthesised=True)
    assert "u_a/CLK is on clknet_1_0__leaf_clk, synthesised on d" in compare(synth, final)


# HOLD CELLS
HOLD = " sg13g2_dlygate4sd3_1 hold1 (.A(r),\n    .X(net1));\n"
SECOND = " sg13g2_buf_1 hold2 (.A(net1),\n    .X(net2));\n"


def held(tmp_path, *changes):
    """The case pair with hold1 between u_a/Q and u_b/D, and edits in the final netlist."""
    final = (CASES / "final.v").read_text()
    for old, new in ((" wire r;\n", " wire r;\n wire net1;\n"),
                     (" oc_tspc_dffr_1 u_a", HOLD + " oc_tspc_dffr_1 u_a"),
                     ("u_b (.D(r)", "u_b (.D(net1)"), *changes):
        assert old in final, old
        final = final.replace(old, new, 1)
    (tmp_path / "synth.v").write_text((CASES / "synth.v").read_text())
    (tmp_path / "final.v").write_text(final)
    return read(tmp_path / "synth.v"), read(tmp_path / "final.v")


def test_hold_cell_on_data_net_is_accepted(tmp_path):
    assert compare(*held(tmp_path)) == []


def test_chain_of_hold_cells_is_accepted(tmp_path):
    # a delay cell and a buffer in series, as two passes of the repair leave them
    assert compare(*held(tmp_path, (HOLD, HOLD + SECOND), ("u_b (.D(net1)", "u_b (.D(net2)"))) == []


@pytest.mark.parametrize("changes, found", [
    ([("sg13g2_dlygate4sd3_1 hold1", "sg13g2_inv_1 hold1")],
     "hold cell hold1 is a sg13g2_inv_1, not a kit delay cell or buffer"),
    ([("sg13g2_dlygate4sd3_1 hold1", "sg13g2_dlhq_1 hold1")],
     "hold cell hold1 is a sg13g2_dlhq_1, not a kit delay cell or buffer"),
    ([("hold1 (", "delay1 (")], "delay1 (sg13g2_dlygate4sd3_1) is not in the synthesised netlist"),
    ([("oc_tspc_dffr_1 u_b", "oc_tspc_dff_1 u_b")],
     "u_b is a oc_tspc_dff_1, synthesised as a oc_tspc_dffr_1"),
    ([("hold1 (.A(r)", "hold1 (.A(clknet_0_clk)"), ("u_b (.D(net1),\n    .CLK(clknet_0_clk)",
                                                    "u_b (.D(r),\n    .CLK(net1)")],
     "hold cell hold1 is on the clock net clknet_0_clk, not a data net"),
    ([(".X(net1)", ".X(d)")], "hold cell hold1 drives d, a net of the synthesised netlist"),
    ([(HOLD, HOLD + HOLD.replace("hold1", "hold2"))], "hold cells hold1 and hold2 both drive net1"),
    ([("hold1 (.A(r)", "hold1 (.A(net9)")],
     "hold cell hold1 is fed from net9, which the synthesised netlist does not hold"),
    ([(HOLD, HOLD + SECOND), ("hold1 (.A(r)", "hold1 (.A(net2)")],
     "hold cells hold1, hold2 form a loop"),
    ([(HOLD, HOLD + SECOND)], "hold cell hold2 drives net2, which nothing loads"),
    ([("hold1 (.A(r)", "hold1 (.A(d)")], "u_b/D is on net1, which delays d, synthesised on r"),
    ([(".Q(r)", ".Q(net1)")], "u_a/Q drives net1, a hold cell's net, where only loads may move"),
    ([(".X(net1));", ".X(net1),\n    .B(d));")], "hold cell hold1: pins ['A', 'B', 'X'] against"),
    ([("hold1 (.A(r),\n    .X(net1));", "hold1 (.A(r));")], "hold cell hold1: pins ['A'] against"),
], ids=["other_kind", "latch", "not_named_hold", "our_cell_swapped", "on_clock_tree",
        "drives_synthesised_net", "two_drivers", "fed_from_nowhere", "loop", "drives_nothing",
        "delays_another_net", "driver_moved", "extra_pin", "missing_pin"])
def test_hold_change_is_found(tmp_path, changes, found):
    faults = compare(*held(tmp_path, *changes))
    assert any(found in fault for fault in faults), faults


def test_output_pins_are_the_liberty_outputs():
    # the kit's and our Liberty name every output with one of OUTPUT_PINS and no input so
    libs = [os.path.join(os.environ["FLOW_HOME"], "platforms/ihp-sg13g2/lib",
                         "sg13g2_stdcell_typ_1p20V_25C.lib"),
            ROOT / "lib/oc_central_typ_1p20V_25C.lib"]
    outputs, others = set(), set()
    for path in libs:
        for cell in parse_liberty(open(path).read()).get_groups("cell"):
            for pin in cell.get_groups("pin"):
                name = str(pin.args[0]).strip('"')
                (outputs if str(pin["direction"]).strip('"') == "output" else others).add(name)
    assert outputs == OUTPUT_PINS
    assert not others & OUTPUT_PINS


# UNREADABLE INPUT
@pytest.mark.parametrize("old, new, message", [
    ("endmodule", "", "no module oc_syncgen"),
    ("sg13g2_tiehi _1_ (.L_HI(d));", "sg13g2_tiehi _1_ (.L_HI(d) .X(r));", "cannot read the connection"),
    ("sg13g2_tiehi _1_ (.L_HI(d));", "assign d = 1'b1;", "cannot read the statement"),
    ("sg13g2_tiehi _1_ (.L_HI(d));", "sg13g2_tiehi _1_ (.L_HI(d), .L_HI(r));", "connected twice"),
    ("sg13g2_tiehi _1_ (.L_HI(d));", "sg13g2_tiehi u_a (.L_HI(d));", "declared twice"),
], ids=["no_module", "garbled_pins", "assign", "pin_twice", "name_twice"])
def test_unreadable_netlist_fails(tmp_path, old, new, message):
    with pytest.raises(BlockError, match=message):
        netlists(tmp_path, old, new)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BlockError, match="missing"):
        read(tmp_path / "none.v")


# THE BLOCK'S CDL
def cdl_case(tmp_path, old=None, new=None):
    text = (CASES / "block.cdl").read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new, 1)
    (tmp_path / "block.cdl").write_text(text)
    return cdl_instances(tmp_path / "block.cdl")


def test_cdl_adds_only_fill(tmp_path):
    _, final = netlists(tmp_path)
    cdl = cdl_case(tmp_path)
    assert cdl["clkbuf_1_0__f_clk"] == "sg13g2_buf_1"
    assert compare_cdl(final, cdl) == []


@pytest.mark.parametrize("old, new, found", [
    ("XFILLER_0_8 VDD VSS sg13g2_fill_1", "Xspare VDD VSS sg13g2_inv_1", "spare (sg13g2_inv_1) is in the CDL only"),
    ("Xclkload0 _unconnected_0 clknet_1_0__leaf_clk VDD VSS sg13g2_buf_1\n", "", "clkload0 (sg13g2_buf_1) is missing"),
    ("rst_n q VDD VSS oc_tspc_dffr_1", "rst_n q VDD VSS oc_tspc_dff_1", "u_b (oc_tspc_dffr_1) is oc_tspc_dff_1"),
], ids=["extra_cell", "missing_cell", "other_master"])
def test_cdl_change_is_found(tmp_path, old, new, found):
    _, final = netlists(tmp_path)
    faults = compare_cdl(final, cdl_case(tmp_path, old, new))
    assert any(found in fault for fault in faults), faults


@pytest.mark.parametrize("old, new, message", [
    (".SUBCKT oc_syncgen", ".SUBCKT other", "no subcircuit oc_syncgen"),
    ("XFILLER_0_8 VDD VSS sg13g2_fill_1", "MFILLER VDD VSS VSS VSS sg13_lv_nmos", "holds devices"),
    ("XFILLER_0_8 VDD VSS sg13g2_fill_1", "XFILLER_0_8 VDD VSS sg13g2_fill_1 m=x", "not a whole number"),
    ("XFILLER_0_8 VDD", "XFILLER_0_0 VDD", "given twice"),
], ids=["no_top", "device_in_top", "garbled", "name_twice"])
def test_unreadable_cdl_fails(tmp_path, old, new, message):
    with pytest.raises(BlockError, match=message):
        cdl_case(tmp_path, old, new)


# THE BUILT BLOCK
def test_final_netlist_is_the_synthesised_one_with_its_clock_tree_and_hold_cells():
    # make block writes both; a missing file fails here
    synth = read(ROOT / "build/block/1_synth.v")
    final = read(ROOT / "build/block/6_final.v")
    assert compare(synth, final) == []
    added = sorted(set(final.instances) - set(synth.instances))
    assert added and all(name.startswith(("clkbuf_", "clkload", "hold")) for name in added)


def test_block_cdl_is_the_final_netlist_with_fill():
    final = read(ROOT / "build/block/6_final.v")
    assert compare_cdl(final, cdl_instances(ROOT / "build/block/oc_syncgen.cdl")) == []
