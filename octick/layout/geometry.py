"""Turn a checked Cell into the rectangles Magic paints, in um.

The distances are the kit's layout rules (SG13G2 design rules, as the kit's KLayout deck
names them); the row's rails, taps and well are drawn by the row template itself.
"""
from . import LayoutError
from .params import DEVICES, ROW_H

CONT = 0.16          # Cnt.a: contact size
CONT_GATE = 0.11     # Cnt.f: diffusion contact to gate
CONT_ACT = 0.07      # Cnt.c: diffusion enclosure of a contact
M1_END = 0.05        # M1.c1: Metal1 end-cap enclosure of a contact
ACT_EXT = 0.23       # Act.c: diffusion past a gate with no contact
GATE_EXT = 0.18      # Gat.c: gate poly past the diffusion
POLY_SPACE = 0.18    # Gat.b: poly spacing
PC_POLY = 0.07       # Cnt.d: poly enclosure of a poly contact
RAIL_HALF = 0.22     # half the 0.44 um Metal1 rail inside the cell (kit rails)

CONTACT_GAP = CONT + 2 * CONT_GATE   # least gap between two gates with a contact between
END_CONTACTED = CONT_GATE + CONT + CONT_ACT


def _r(v):
    """Snap to the 0.005 um manufacturing grid."""
    return round(round(v / 0.005) * 0.005, 3)


def rect(layer, x1, y1, x2, y2):
    return (layer, _r(x1), _r(y1), _r(x2), _r(y2))


def strip_shapes(cell, i, s):
    """Diffusion, gates, contacts and their Metal1 of one strip; supply terminals are
    strapped to their rail."""
    dev = DEVICES[s.device]
    where = f"{cell.source}: [[strip]] {i + 1}"
    out = []
    xs = [g.x for g in s.gates]
    for a, b in zip(xs, xs[1:]):
        if b <= a:
            raise LayoutError(f"{where}: gates must go left to right ({a} then {b})")
    gl = s.terms[0].gap if s.terms[0].gap is not None else CONT_GATE
    gr = s.terms[-1].gap if s.terms[-1].gap is not None else CONT_GATE
    if min(gl, gr) < CONT_GATE - 1e-9:
        raise LayoutError(f"{where}: an end contact is under {CONT_GATE} um from its gate")
    left = xs[0] - gl - CONT - CONT_ACT
    right = xs[-1] + s.l + gr + CONT + CONT_ACT
    out.append(rect(dev["diff"], left, s.y, right, s.y + s.w))
    for g in s.gates:
        out.append(rect("poly", g.x, s.y - GATE_EXT, g.x + s.l, s.y + s.w + GATE_EXT))
    for k, t in enumerate(s.terms):
        lo = left if k == 0 else xs[k - 1] + s.l
        hi = right if k == len(xs) else xs[k]
        gap = hi - lo
        if k not in (0, len(xs)):
            need = CONTACT_GAP if t.contacted else POLY_SPACE
            if gap < need - 1e-9:
                raise LayoutError(
                    f"{where}: gap of {gap:.3f} um before gate {k + 1} is under {need:.2f} um")
        if not t.contacted:
            continue
        if k == 0:
            cx0 = left + CONT_ACT
        elif k == len(xs):
            cx0 = right - CONT_ACT - CONT
        else:
            cx0 = lo + (gap - CONT) / 2
        y0, y1 = t.span if t.span else (s.y + CONT_ACT, s.y + s.w - CONT_ACT)
        if y0 < s.y + CONT_ACT - 1e-9 or y1 > s.y + s.w - CONT_ACT + 1e-9 or y1 - y0 < CONT - 1e-9:
            raise LayoutError(f"{where}: contact span {t.span} does not fit the diffusion")
        out.append(rect(dev["cont"], cx0, y0, cx0 + CONT, y1))
        m_lo, m_hi = y0 - M1_END, y1 + M1_END
        if t.net == "VSS":
            m_lo = RAIL_HALF - 0.01
        elif t.net == "VDD":
            m_hi = ROW_H - RAIL_HALF + 0.01
        out.append(rect("metal1", cx0, m_lo, cx0 + CONT, m_hi))
    return out


def pc_shapes(x, y):
    """A poly contact centred on (x, y): the cut, its poly pad and its Metal1 pad."""
    h = CONT / 2
    return [rect("poly", x - h - PC_POLY, y - h - PC_POLY, x + h + PC_POLY, y + h + PC_POLY),
            rect("pc", x - h, y - h, x + h, y + h),
            rect("metal1", x - h - M1_END, y - h - M1_END, x + h + M1_END, y + h + M1_END)]


VIA1 = 0.20          # Magic draws via1 as V1.a (0.19 um) with M2.c (0.005 um) a side
VIA1_M_END = 0.05    # V1.c1 and M2.c1: Metal1 and Metal2 end-cap enclosure of Via1


def via1_shapes(x, y):
    """A Via1 centred on (x, y) with Metal1 and Metal2 pads that close it on every side."""
    h = VIA1 / 2
    e = h + VIA1_M_END
    return [rect("metal1", x - e, y - e, x + e, y + e),
            rect("metal2", x - e, y - e, x + e, y + e),
            rect("via1", x - h, y - h, x + h, y + h)]


def shapes(cell):
    """All rectangles of a cell but its row (rails, taps, well), in paint order:
    diffusion and gates first, so that Magic makes transistors, then contacts and metal."""
    out = []
    for i, s in enumerate(cell.strips):
        out += strip_shapes(cell, i, s)
    out += [rect("poly", *r) for r in cell.poly]
    for x, y in cell.pc:
        out += pc_shapes(x, y)
    out += [rect("metal1", *r) for r in cell.m1]
    for x, y in cell.via1:
        out += via1_shapes(x, y)
    out += [rect("metal2", *r) for r in cell.m2]
    order = {"ndiff": 0, "pdiff": 0, "poly": 1, "ndc": 2, "pdc": 2, "pc": 2, "metal1": 3,
             "metal2": 4, "via1": 5}
    for layer, x1, y1, x2, y2 in out:
        if x1 < -0.3 or x2 > cell.width + 0.3 or y1 < -0.3 or y2 > ROW_H + 0.3:
            raise LayoutError(f"{cell.source}: a {layer} shape lies outside the cell")
    return sorted(out, key=lambda s: order[s[0]])
