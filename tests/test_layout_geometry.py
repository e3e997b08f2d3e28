"""Gate spacing limits of the strip geometry, just either side of each limit."""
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


@pytest.mark.parametrize("x, ok", [(1.01, True), (1.005, False)])
def test_contacted_gap(x, ok):
    # Cnt.a + 2 * Cnt.f = 0.38 um between gates with a contact between: the first gate
    # ends at 0.63 um, so 1.01 is the least place for the second.
    s = strip(Terminal("n1", True), x)
    if ok:
        assert shapes(cell_with(s))
    else:
        with pytest.raises(LayoutError, match="under 0.38"):
            shapes(cell_with(s))


@pytest.mark.parametrize("x, ok", [(0.81, True), (0.805, False)])
def test_series_gap(x, ok):
    # Gat.b = 0.18 um between series gates.
    s = strip(Terminal("n1", False), x)
    if ok:
        assert shapes(cell_with(s))
    else:
        with pytest.raises(LayoutError, match="under 0.18"):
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
