import pytest

from octick.layout import LayoutError
from octick.layout.geometry import M1_SPACE, pad_distance, shapes, side_distance
from octick.layout.params import load

from conftest import ROOT, case_toml, edit

CASE = "oc_case_inv"


def conflict(a, b):
    d = pad_distance(a, b)
    return d is not None and d < M1_SPACE - 1e-9


# PAD DISTANCE AT EACH LIMIT
# Two wide pads (0.29 x 0.21 um) on neighbouring tracks leave 0.13 um in x, so the pins
# must be 0.3345 um apart in y. Pins side by side reach neighbouring tracks once their
# nearest points are 0.42 um apart or their farthest are. Pins one above the other can
# share a track, where two tall pads need 0.47 um.
@pytest.mark.parametrize("a, b, clash", [
    ((0, 0, 0.26, 0.35), (0.54, 0.685, 0.80, 0.945), False),
    ((0, 0, 0.26, 0.35), (0.54, 0.680, 0.80, 0.940), True),
    ((0, 0, 0.26, 0.35), (0.685, 0, 0.945, 0.35), False),
    ((0, 0, 0.26, 0.35), (0.680, 0, 0.940, 0.35), True),
    ((0, 0, 0.10, 0.35), (0.25, 0, 0.415, 0.35), False),
    ((0, 0, 0.10, 0.35), (0.25, 0, 0.420, 0.35), True),
    ((0, 0, 0.26, 0.26), (0, 0.73, 0.26, 0.99), False),
    ((0, 0, 0.26, 0.26), (0, 0.725, 0.26, 0.985), True),
], ids=["stagger_0.335", "stagger_0.330", "near_0.425", "near_0.420", "far_0.415",
        "far_0.420", "stacked_0.470", "stacked_0.465"])
def test_pad_limits(a, b, clash):
    assert conflict(a, b) == clash
    assert pad_distance(a, b) == pad_distance(b, a)


def test_least_of_the_orientations():
    # Pins at one height on neighbouring tracks leave 0.13 um between two wide pads, the
    # least of the four orientation pairs (0.17 um wide beside tall, 0.21 um tall beside tall).
    assert pad_distance((0, 0, 0.2, 0.2), (0.62, 0, 0.82, 0.2)) == 0.13


# CELLS
PRODUCT = sorted(path.name for path in (ROOT / "cells").iterdir() if path.is_dir())


def test_every_central_cell_is_a_product_cell():
    assert {"oc_tspc_dff_1", "oc_tspc_dffr_1", "oc_tspc_div2_1", "oc_pshrink_1"} <= set(PRODUCT)


# shapes() holds every cell to the pad spacing and the pad sides alike
@pytest.mark.parametrize("name", PRODUCT)
def test_product_cells_keep_the_rules(name):
    assert shapes(load(ROOT / "cells" / name / f"{name}.toml"))


def edit_pad(project, right):
    path = case_toml(project, CASE)
    text = path.read_text()
    assert text.count("0.495, 1.775]") == 2
    path.write_text(text.replace("0.495, 1.775]", f"{right}, 1.775]"))


def test_case_pin_one_step_inside(case_project):
    # A's pad ends 0.425 um short of Y's column at x = 0.94
    edit_pad(case_project, "0.515")
    assert shapes(load(case_toml(case_project, CASE)))


@pytest.mark.parametrize("order", ["A first", "Y first"])
def test_case_pin_one_step_past(case_project, order):
    # 0.42 um short of Y: the pads can sit on neighbouring tracks at one height
    edit_pad(case_project, "0.52")
    path = case_toml(case_project, CASE)
    if order == "Y first":
        text = path.read_text()
        start, end = text.index("[pins.A]"), text.index("[pins.Y]")
        stop = text.index("[pins.VDD]")
        path.write_text(text[:start] + text[end:stop] + text[start:end] + text[stop:])
    with pytest.raises(LayoutError, match=r"pins A and Y can come 0\.130 um apart"):
        shapes(load(path))


# PADS AND THE CELL'S SIDES
# A pad centred on a shape's edge reaches half its width past it, 0.145 um for the wide pad
# and 0.105 um for the tall one, so the wide pad decides. In a cell 4.80 um wide a pin's
# Metal1 must lie between x = 0.235 and 4.565 um. At 0.195 and 4.605 um the tall pad alone
# would end exactly 0.09 um inside.
@pytest.mark.parametrize("r, d, side", [
    ((0.240, 1.0, 0.50, 1.3), 0.095, "left"),
    ((0.235, 1.0, 0.50, 1.3), 0.090, "left"),
    ((0.230, 1.0, 0.50, 1.3), 0.085, "left"),
    ((0.195, 1.0, 0.50, 1.3), 0.050, "left"),
    ((4.30, 1.0, 4.560, 1.3), 0.095, "right"),
    ((4.30, 1.0, 4.565, 1.3), 0.090, "right"),
    ((4.30, 1.0, 4.570, 1.3), 0.085, "right"),
    ((4.30, 1.0, 4.605, 1.3), 0.050, "right"),
    ((4.30, 1.0, 4.900, 1.3), -0.245, "right"),
], ids=["left_0.240", "left_0.235", "left_0.230", "left_tall_pad_limit", "right_4.560",
        "right_4.565", "right_4.570", "right_tall_pad_limit", "right_past_the_side"])
def test_side_limits(r, d, side):
    assert side_distance(r, 4.80) == (d, side)


@pytest.mark.parametrize("r, side", [
    ((0.30, 1.0, 4.55, 1.3), "right"), ((0.25, 1.0, 4.50, 1.3), "left")])
def test_nearer_side_decides(r, side):
    assert side_distance(r, 4.80) == (0.105, side)


def move_a(project, left):
    # A's pad and contact, 0.26 um wide, with their left edge at x = left
    edit(project, "[0.365, 1.60]", f"[{left + 0.13:.3f}, 1.60]", CASE)
    path = case_toml(project, CASE)
    text = path.read_text()
    assert text.count("0.235, 1.425, 0.495, 1.775]") == 2
    path.write_text(text.replace("0.235, 1.425, 0.495, 1.775]",
                                 f"{left:.3f}, 1.425, {left + 0.26:.3f}, 1.775]"))


@pytest.mark.parametrize("left", [0.24, 0.235])
def test_case_pin_inside_the_left_side(case_project, left):
    move_a(case_project, left)
    assert shapes(load(case_toml(case_project, CASE)))


def test_case_pin_one_step_past_the_left_side(case_project):
    move_a(case_project, 0.23)
    with pytest.raises(LayoutError, match=r"pin A of oc_case_inv can end 0\.085 um inside "
                                          r"its left side, where it must end 0\.09 um inside"):
        shapes(load(case_toml(case_project, CASE)))


def stub_on_y(project, right, first):
    # a Metal1 stub joined to Y's column (x = 0.94 to 1.10), ahead of or after the column
    stub = f"[1.00, 2.50, {right}, 2.66]"
    if first:
        edit(project, "m1 = [", f"m1 = [{stub}, ", CASE)
    else:
        edit(project, "1.775]]\n", f"1.775], {stub}]\n", CASE)


@pytest.mark.parametrize("first", [True, False], ids=["stub_first", "stub_last"])
@pytest.mark.parametrize("right", ["1.20", "1.205"])
def test_case_joined_metal_inside_the_right_side(case_project, right, first):
    stub_on_y(case_project, right, first)
    assert shapes(load(case_toml(case_project, CASE)))


@pytest.mark.parametrize("first", [True, False], ids=["stub_first", "stub_last"])
@pytest.mark.parametrize("right, message", [
    ("1.21", r"can end 0\.085 um inside its right side"),
    ("1.44", r"can reach 0\.145 um past its right side"),
])
def test_case_joined_metal_past_the_right_side(case_project, right, message, first):
    stub_on_y(case_project, right, first)
    with pytest.raises(LayoutError, match=rf"pin Y of oc_case_inv {message}"):
        shapes(load(case_toml(case_project, CASE)))

