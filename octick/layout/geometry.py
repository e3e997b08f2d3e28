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
GATE_EXT = 0.18      # Gat.c: gate poly past the diffusion
POLY_SPACE = 0.18    # Gat.b: poly spacing
PC_POLY = 0.07       # Cnt.d: poly enclosure of a poly contact
RAIL_HALF = 0.22     # half the 0.44 um Metal1 rail inside the cell (kit rails)
STEP = 0.07          # Gat.d: a wider diffusion beside a narrower gate steps out 0.07 um
                     # from the gate, so the gate's poly end keeps its distance to it
CONT_DIFF = CONT + 2 * CONT_ACT   # least diffusion height around a contact


def _r(v):
    """Snap to the 0.005 um manufacturing grid."""
    return round(round(v / 0.005) * 0.005, 3)


def rect(layer, x1, y1, x2, y2):
    return (layer, _r(x1), _r(y1), _r(x2), _r(y2))


def strip_shapes(cell, i, s):
    """Diffusion, gates, contacts and their Metal1 of one strip; supply terminals are
    strapped to their rail. A gate narrower than the strip sits on the strip's rail side
    (nmos at the bottom, pmos at the top); a contacted terminal is as tall as its widest
    gate and at least a contact's height, and steps down to a narrower gate STEP from it,
    its contact a further Cnt.c beyond the step."""
    dev = DEVICES[s.device]
    where = f"{cell.source}: [[strip]] {i + 1}"
    nmos = s.device.endswith("nmos")

    def span(h):
        """y range of a diffusion h high on the rail side of the strip."""
        return (s.y, s.y + h) if nmos else (s.y + s.w - h, s.y + s.w)

    out = []
    gates = s.gates
    n = len(gates)
    for a, b in zip(gates, gates[1:]):
        if b.x <= a.x:
            raise LayoutError(f"{where}: gates must go left to right ({a.x} then {b.x})")
    for k, t in enumerate(s.terms):
        near = [g for g in (gates[k - 1] if k > 0 else None, gates[k] if k < n else None) if g]
        if not t.contacted:
            if len({g.w for g in near}) > 1:
                raise LayoutError(f"{where}: series gates {near[0].net} and {near[1].net} "
                                  "differ in width")
            lo, hi = near[0].x + s.l, near[1].x
            if hi - lo < POLY_SPACE - 1e-9:
                raise LayoutError(f"{where}: gap of {hi - lo:.3f} um before gate {k + 1} "
                                  f"is under {POLY_SPACE:.2f} um")
            y_lo, y_hi = span(near[0].w)
            out.append(rect(dev["diff"], lo, y_lo, hi, y_hi))
            continue
        h = max([g.w for g in near] + [CONT_DIFF])
        # margin from each neighbouring gate to the contact, and the diffusion's step
        ml = mr = CONT_GATE
        sl = sr = 0.0
        if k > 0 and gates[k - 1].w < h - 1e-9:
            ml, sl = STEP + CONT_ACT, STEP
        if k < n and gates[k].w < h - 1e-9:
            mr, sr = STEP + CONT_ACT, STEP
        if k == 0:
            gap = t.gap if t.gap is not None else mr
            if gap < mr - 1e-9:
                raise LayoutError(f"{where}: the first contact is under {mr} um from its gate")
            hi = gates[0].x
            cx0 = hi - gap - CONT
            lo = cx0 - CONT_ACT
        elif k == n:
            gap = t.gap if t.gap is not None else ml
            if gap < ml - 1e-9:
                raise LayoutError(f"{where}: the last contact is under {ml} um from its gate")
            lo = gates[-1].x + s.l
            cx0 = lo + gap
            hi = cx0 + CONT + CONT_ACT
        else:
            lo, hi = gates[k - 1].x + s.l, gates[k].x
            need = ml + CONT + mr
            if hi - lo < need - 1e-9:
                raise LayoutError(f"{where}: gap of {hi - lo:.3f} um before gate {k + 1} "
                                  f"is under {need:.2f} um")
            cx0 = lo + ml + (hi - lo - need) / 2
        y_lo, y_hi = span(h)
        out.append(rect(dev["diff"], lo + sl, y_lo, hi - sr, y_hi))
        y0, y1 = t.span if t.span else (y_lo + CONT_ACT, y_hi - CONT_ACT)
        if y0 < y_lo + CONT_ACT - 1e-9 or y1 > y_hi - CONT_ACT + 1e-9 or y1 - y0 < CONT - 1e-9:
            raise LayoutError(f"{where}: contact span {t.span} does not fit the diffusion")
        out.append(rect(dev["cont"], cx0, y0, cx0 + CONT, y1))
        m_lo, m_hi = y0 - M1_END, y1 + M1_END
        if t.net == "VSS":
            m_lo = RAIL_HALF - 0.01
        elif t.net == "VDD":
            m_hi = ROW_H - RAIL_HALF + 0.01
        out.append(rect("metal1", cx0, m_lo, cx0 + CONT, m_hi))
    for g in gates:
        g_lo, g_hi = span(g.w)
        out.append(rect(dev["diff"], g.x - STEP, g_lo, g.x + s.l + STEP, g_hi))
        out.append(rect("poly", g.x, g_lo - GATE_EXT, g.x + s.l, g_hi + GATE_EXT))
    return out


def pc_shapes(x, y):
    """A poly contact centred on (x, y): the cut, its poly pad and its Metal1 pad."""
    h = CONT / 2
    return [rect("poly", x - h - PC_POLY, y - h - PC_POLY, x + h + PC_POLY, y + h + PC_POLY),
            rect("pc", x - h, y - h, x + h, y + h),
            rect("metal1", x - h - M1_END, y - h - M1_END, x + h + M1_END, y + h + M1_END)]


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
    order = {"ndiff": 0, "pdiff": 0, "poly": 1, "ndc": 2, "pdc": 2, "pc": 2, "metal1": 3}
    for layer, x1, y1, x2, y2 in out:
        if x1 < -0.3 or x2 > cell.width + 0.3 or y1 < -0.3 or y2 > ROW_H + 0.3:
            raise LayoutError(f"{cell.source}: a {layer} shape lies outside the cell")
    return sorted(out, key=lambda s: order[s[0]])
