import pytest

from octick.layout import LayoutError
from octick.layout.geometry import shapes
from octick.layout.params import Cell, Gate, Strip, Terminal


def strip(mid, second_gate_x):
    return Strip("sg13_lv_nmos", 0.5, 0.6, 0.13,
                 [Terminal("VSS", True), mid, Terminal("Y", True)],
                 [Gate("A", 0.5, 0.6), Gate("B", second_gate_x, 0.6)])


def cell_with(s):
    return Cell("oc_case", 2.4, [s], source="case")


# The first gate ends at 0.63 um. With a contact between, Cnt.a + 2 * Cnt.f = 0.38 um
# makes 1.01 um the least place for the second gate; in series, Gat.b = 0.18 um makes it
# 0.81 um. Each limit is tried on it and 0.005 um (one grid step) short of it.
@pytest.mark.parametrize("contacted, x, ok", [
    (True, 1.01, True), (True, 1.005, False), (False, 0.81, True), (False, 0.805, False)])
def test_gap_between_gates(contacted, x, ok):
    s = strip(Terminal("n1", contacted), x)
    if ok:
        assert shapes(cell_with(s))
    else:
        with pytest.raises(LayoutError, match="under 0.38" if contacted else "under 0.18"):
            shapes(cell_with(s))


def test_narrow_gate_steps_its_contact_out():
    # A 0.20 um gate beside a 0.30 um contact region: the diffusion steps 0.07 um (Gat.d)
    # from the gate and the contact sits a further 0.07 um (Cnt.c) on, 0.14 um from it.
    s = Strip("sg13_lv_nmos", 0.5, 0.6, 0.13,
              [Terminal("VSS", True), Terminal("Y", True)], [Gate("A", 0.5, 0.2)])
    conts = [r for r in shapes(cell_with(s)) if r[0] == "ndc"]
    assert conts[0][3] == 0.36 and conts[1][1] == 0.77


def test_series_gates_of_unequal_width_are_refused():
    s = Strip("sg13_lv_nmos", 0.5, 0.6, 0.13,
              [Terminal("VSS", True), Terminal("n1", False), Terminal("Y", True)],
              [Gate("A", 0.5, 0.6), Gate("B", 0.81, 0.4)])
    with pytest.raises(LayoutError, match="differ in width"):
        shapes(cell_with(s))


def test_contact_centred_between_gates():
    s = strip(Terminal("n1", True), 1.01)
    conts = [r for r in shapes(cell_with(s)) if r[0] == "ndc"]
    # the middle contact sits 0.11 um from each gate
    assert (conts[1][1], conts[1][3]) == (0.74, 0.9)


def test_supply_contact_strapped_to_its_rail():
    s = strip(Terminal("n1", True), 1.01)
    m1 = [r for r in shapes(cell_with(s)) if r[0] == "metal1"]
    # the VSS contact's Metal1 reaches into the 0.44 um rail (top at 0.22 um)
    assert min(r[2] for r in m1) <= 0.22
