import pytest

from octick.layout import LayoutError
from octick.layout.geometry import M1_SPACE, pad_distance, shapes
from octick.layout.params import load

from conftest import ROOT, case_toml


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


@pytest.mark.parametrize("name", PRODUCT)
def test_product_cells_keep_the_rule(name):
    assert shapes(load(ROOT / "cells" / name / f"{name}.toml"))


def edit_pad(project, right):
    path = case_toml(project)
    text = path.read_text()
    assert text.count("0.43, 1.775]") == 2
    path.write_text(text.replace("0.43, 1.775]", f"{right}, 1.775]"))


def test_case_pin_one_step_inside(case_project):
    # A's pad ends 0.425 um short of Y's column at x = 0.94
    edit_pad(case_project, "0.515")
    assert shapes(load(case_toml(case_project)))


@pytest.mark.parametrize("order", ["A first", "Y first"])
def test_case_pin_one_step_past(case_project, order):
    # 0.42 um short of Y: the pads can sit on neighbouring tracks at one height
    edit_pad(case_project, "0.52")
    path = case_toml(case_project)
    if order == "Y first":
        text = path.read_text()
        start, end = text.index("[pins.A]"), text.index("[pins.Y]")
        stop = text.index("[pins.VDD]")
        path.write_text(text[:start] + text[end:stop] + text[start:end] + text[stop:])
    with pytest.raises(LayoutError, match=r"pins A and Y can come 0\.130 um apart"):
        shapes(load(path))
