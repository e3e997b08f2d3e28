import math

from . import LayoutError
from .params import DEVICES, GRID, RESISTORS, ROW_H

# KIT LAYOUT RULES (um)
CONT = 0.16          # Cnt.a
CONT_GATE = 0.11     # Cnt.f
CONT_ACT = 0.07      # Cnt.c
M1_END = 0.05        # M1.c1
GATE_EXT = 0.18      # Gat.c
POLY_SPACE = 0.18    # Gat.b
PC_POLY = 0.07       # Cnt.d
RAIL_HALF = 0.22     # half the 0.44 um rail
STEP = 0.07          # Gat.d
CONT_DIFF = CONT + 2 * CONT_ACT
M1_SPACE = 0.18      # M1.b, measured euclidean
RES_CONT = 0.20      # Rppd.c, SalBlock to contact, least and greatest

# PIN ACCESS
# The router lands Via1 on a signal pin wherever a Metal2 track crosses it, and a cell can
# sit at any offset to those tracks. Two pads of different pins on neighbouring tracks must
# keep M1.b in either orientation, because pin access checks each pad alone.
VIA1_PAD = (0.29, 0.21)   # Metal1 of Via1_XX and Via1_YX, sg13g2_tech.lef
M2_PITCH = 0.42           # Metal2 tracks of the ihp-sg13g2 platform
RAILS = ("VDD", "VSS")

# Fill and decap cells are placed beside a cell after routing, so the router never sees
# their Metal1. A pad must end half of M1.b inside the cell's left and right sides.
SIDE_KEEP = M1_SPACE / 2


def _r(v):
    return round(round(v / GRID) * GRID, 3)


def rect(layer, x1, y1, x2, y2):
    return (layer, _r(x1), _r(y1), _r(x2), _r(y2))


def strip_shapes(cell, i, s):
    """A gate narrower than its strip sits on the strip's rail side. A contacted terminal is
    as tall as its widest gate and steps down to a narrower gate STEP away from it."""
    dev = DEVICES[s.device]
    where = f"{cell.source}: [[strip]] {i + 1}"
    nmos = s.device.endswith("nmos")

    def span(h):
        return (s.y, s.y + h) if nmos else (s.y + s.w - h, s.y + s.w)

    out = []
    gates = s.gates
    n = len(gates)
    for a, b in zip(gates, gates[1:]):
        if b.x <= a.x:
            raise LayoutError(f"{where}: gates must go left to right ({a.x} then {b.x})")

    # TERMINALS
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

        # margins to the contact, and diffusion steps
        h = max([g.w for g in near] + [CONT_DIFF])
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

        # supply contacts strapped to their rail
        m_lo, m_hi = y0 - M1_END, y1 + M1_END
        if t.net == "VSS":
            m_lo = RAIL_HALF - 0.01
        elif t.net == "VDD":
            m_hi = ROW_H - RAIL_HALF + 0.01
        out.append(rect("metal1", cx0, m_lo, cx0 + CONT, m_hi))

    # GATES
    for g in gates:
        g_lo, g_hi = span(g.w)
        out.append(rect(dev["diff"], g.x - STEP, g_lo, g.x + s.l + STEP, g_hi))
        out.append(rect("poly", g.x, g_lo - GATE_EXT, g.x + s.l, g_hi + GATE_EXT))
    return out


def pc_shapes(x, y):
    h = CONT / 2
    return [rect("poly", x - h - PC_POLY, y - h - PC_POLY, x + h + PC_POLY, y + h + PC_POLY),
            rect("pc", x - h, y - h, x + h, y + h),
            rect("metal1", x - h - M1_END, y - h - M1_END, x + h + M1_END, y + h + M1_END)]


def resistor_shapes(r):
    """Body, and at each end a GatPoly head with one contact and its Metal1. Magic writes
    the SalBlock and pSD around the body; the EXTBlock is added to its GDS by build."""
    head = RES_CONT + CONT + PC_POLY
    body = RESISTORS[r.device]["body"]

    # drawn along x, then turned for a vertical body
    def place(layer, u1, v1, u2, v2):
        if r.dir == "h":
            return rect(layer, r.x + u1, r.y + v1, r.x + u2, r.y + v2)
        return rect(layer, r.x + v1, r.y + u1, r.x + v2, r.y + u2)

    out = [place(body, 0, 0, r.l, r.w)]
    for near, far in ((0, -head), (r.l, r.l + head)):
        step = 1 if far > near else -1
        c0 = near + step * RES_CONT
        c1 = c0 + step * CONT
        out += [place("poly", min(near, far), 0, max(near, far), r.w),
                place("pc", min(c0, c1), PC_POLY, max(c0, c1), r.w - PC_POLY),
                place("metal1", min(c0, c1) - M1_END, PC_POLY - M1_END, max(c0, c1) + M1_END,
                      r.w - PC_POLY + M1_END)]
    return out


def _joined(a, b):
    """Two rectangles that overlap or share an edge of some length."""
    dx = min(a[2], b[2]) - max(a[0], b[0])
    dy = min(a[3], b[3]) - max(a[1], b[1])
    return dx >= -1e-9 and dy >= -1e-9 and (dx > 1e-9 or dy > 1e-9)


def pin_metal(pin, metal):
    """The Metal1 rectangles joined to a pin's rectangle, the pin itself included."""
    found, todo = [pin], [pin]
    rest = list(metal)
    while todo:
        r = todo.pop()
        near = [m for m in rest if _joined(r, m)]
        rest = [m for m in rest if m not in near]
        found += near
        todo += near
    return found


def pad_distance(a, b):
    """Least Metal1 distance between Via1 pads centred anywhere on rectangles a and b,
    on Metal2 tracks M2_PITCH apart, in either orientation; 0 where they can touch."""
    lo = max(0.0, b[0] - a[2], a[0] - b[2])
    hi = max(b[2] - a[0], a[2] - b[0])
    tracks = math.ceil(round(lo / M2_PITCH, 9)) * M2_PITCH
    if tracks > hi + 1e-9:
        return None
    dy = max(0.0, b[1] - a[3], a[1] - b[3])
    least = None
    long, short = VIA1_PAD
    for wa, ha in ((long, short), (short, long)):
        for wb, hb in ((long, short), (short, long)):
            gx = max(0.0, tracks - (wa + wb) / 2)
            gy = max(0.0, dy - (ha + hb) / 2)
            d = round((gx * gx + gy * gy) ** 0.5, 6)
            least = d if least is None else min(least, d)
    return least


def side_distance(r, width):
    """The least distance from a Via1 pad centred anywhere on rectangle r to the nearer side
    of a cell of that width, and that side. It is negative past the side. A centre can sit
    on r's edge, and the wide pad reaches further in x, so it decides."""
    half = max(VIA1_PAD) / 2
    left, right = r[0] - half, width - r[2] - half
    return (round(left, 6), "left") if left <= right else (round(right, 6), "right")


def signal_metal(cell, out):
    metal = [s[1:] for s in out if s[0] == "metal1"]
    return {name: pin_metal(p["rect"], metal)
            for name, p in cell.pins.items() if name not in RAILS}


def check_pin_sides(cell, out):
    for name, metal in sorted(signal_metal(cell, out).items()):
        d, side = min(side_distance(r, cell.width) for r in metal)
        if d < SIDE_KEEP - 1e-9:
            reach = f"end {d:.3f} um inside" if d >= 0 else f"reach {-d:.3f} um past"
            raise LayoutError(
                f"{cell.source}: a Via1 pad on pin {name} of {cell.name} can {reach} its "
                f"{side} side, where it must end {SIDE_KEEP} um inside (half of M1.b)")


def check_pin_access(cell, out):
    signal = signal_metal(cell, out)
    names = sorted(signal)
    for i, first in enumerate(names):
        for second in names[i + 1:]:
            for a in signal[first]:
                for b in signal[second]:
                    d = pad_distance(a, b)
                    if d is not None and d < M1_SPACE - 1e-9:
                        raise LayoutError(
                            f"{cell.source}: Via1 pads on pins {first} and {second} can come "
                            f"{d:.3f} um apart on neighbouring Metal2 tracks, under the "
                            f"{M1_SPACE} um Metal1 spacing (M1.b)")


def shapes(cell):
    """Every rectangle but the row's, in paint order: diffusion and gates first, so that
    Magic makes transistors, then contacts and metal."""
    out = []
    for i, s in enumerate(cell.strips):
        out += strip_shapes(cell, i, s)
    for r in cell.resistors:
        out += resistor_shapes(r)
    out += [rect("poly", *r) for r in cell.poly]
    for x, y in cell.pc:
        out += pc_shapes(x, y)
    out += [rect("metal1", *r) for r in cell.m1]
    order = {"ndiff": 0, "pdiff": 0, "poly": 1, "pres": 1, "ndc": 2, "pdc": 2, "pc": 2,
             "metal1": 3}
    for layer, x1, y1, x2, y2 in out:
        if x1 < -0.3 or x2 > cell.width + 0.3 or y1 < -0.3 or y2 > ROW_H + 0.3:
            raise LayoutError(f"{cell.source}: a {layer} shape lies outside the cell")
    check_pin_access(cell, out)
    check_pin_sides(cell, out)
    return sorted(out, key=lambda s: order[s[0]])
