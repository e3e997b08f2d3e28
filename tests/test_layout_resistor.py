import pytest

from octick.layout import LayoutError
from octick.layout.build import build
from octick.layout.geometry import resistor_shapes
from octick.layout.params import Resistor, load

from conftest import case_toml, edit

CASE = "oc_case_res"


# A vertical segment of a probe cell that passed the kit's DRC and signoff's lvs
# (0.5 x 2.08 um body, contact 0.20 um from the SalBlock).
def test_vertical_segment_shapes():
    got = resistor_shapes(Resistor("rppd", 1.80, 0.85, 0.50, 2.08, "v"))
    assert got == [
        ("pres", 1.80, 0.85, 2.30, 2.93),
        ("poly", 1.80, 0.42, 2.30, 0.85),
        ("pc", 1.87, 0.49, 2.23, 0.65),
        ("metal1", 1.82, 0.44, 2.28, 0.70),
        ("poly", 1.80, 2.93, 2.30, 3.36),
        ("pc", 1.87, 3.13, 2.23, 3.29),
        ("metal1", 1.82, 3.08, 2.28, 3.34),
    ]


def test_horizontal_segment_turns_the_same_shapes():
    got = resistor_shapes(Resistor("rppd", 0.77, 0.55, 0.50, 1.30, "h"))
    assert ("pres", 0.77, 0.55, 2.07, 1.05) in got
    assert ("pc", 0.41, 0.62, 0.57, 0.98) in got
    assert ("pc", 2.27, 0.62, 2.43, 0.98) in got


def test_case_loads(case_project):
    (r,) = load(case_toml(case_project, CASE)).resistors
    assert (r.w, r.l, r.dir) == (0.50, 1.30, "h")


# Rppd.a and Rppd.e: 0.50 um passes, one grid step under it is refused.
@pytest.mark.parametrize("old, new, message", [
    ("w = 0.50", "w = 0.495", "under the least width 0.5"),
    ("l = 1.30", "l = 0.495", "under the least length 0.5"),
    ('device = "rppd"', 'device = "nores"', "unknown resistor 'nores'"),
    ('dir = "h"', 'dir = "d"', "is not v or h"),
    ("at = [0.77, 0.55]\n", "", "missing parameter 'at'"),
    ("at = [0.77, 0.55]", "at = [0.77]", "at must be"),
    ("[[resistor]]", "resistor = 3\n[[strip_]]", "unknown key"),
    ("l = 1.30", "l = 1.3.0", "not readable as TOML"),
], ids=["w_under_least", "l_under_least", "unknown_device", "bad_dir", "no_at", "short_at",
        "garbled_table", "garbled_toml"])
def test_refused(case_project, old, new, message):
    edit(case_project, old, new, CASE)
    with pytest.raises(LayoutError, match=message):
        build(CASE, root=case_project)
    assert not (case_project / f"build/gds/{CASE}.gds").exists()


def test_least_width_and_length_pass(case_project):
    edit(case_project, "l = 1.30", "l = 0.50", CASE)
    (r,) = load(case_toml(case_project, CASE)).resistors
    assert (r.w, r.l) == (0.50, 0.50)


def region(gds, layer):
    """A layer's shapes in um; the layout is kept with them, because a region read through
    a shape iterator is empty once its layout is gone."""
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    return kdb.Region(top.begin_shapes_rec(layout.layer(*layer))), layout


def test_extblock_encloses_body_and_heads(case_project):
    build(CASE, root=case_project)
    gds = case_project / f"build/gds/{CASE}.gds"
    block, layout = region(gds, (111, 0))
    assert block.count() == 1

    # heads from x 0.34 to 2.50 across the 0.55 to 1.05 body, grown by 0.18 (Rppd.d)
    box = block.bbox().to_dtype(layout.dbu)
    assert [round(v, 3) for v in (box.left, box.bottom, box.right, box.top)] == \
        [0.16, 0.37, 2.68, 1.23]


def test_cell_without_resistor_has_no_extblock(case_project):
    build("oc_case_inv", root=case_project)
    block, _ = region(case_project / "build/gds/oc_case_inv.gds", (111, 0))
    assert block.is_empty()
