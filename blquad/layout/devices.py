"""Device generators for IHP SG13G2 thick-oxide layouts, drawn with gdstk.

Each public generator is a pure function of its parameters that returns a `Device`: a gdstk
cell plus named `Port`s (metal name and box, in um, cell coordinates) that a router
connects to.  Layer numbers and rule values come from tech.yaml (through tech.py) only.
Nothing here is copied from the kit's PCells: the shapes follow from the rules.

Generators are cached: equal parameters give the same cell object (one GDS cell per
name), so callers must not add shapes to a returned cell; draw in a parent instead.

Orientation conventions: MOS fingers are vertical (gate length along x); resistor bodies run
along x; rings are drawn around a keep-out box given by the caller."""
from __future__ import annotations

import math
from functools import cache
from dataclasses import dataclass, field

import gdstk

from .tech import layer, on_grid, rule, snap_down, snap_up, tech

Box = tuple[float, float, float, float]          # x0, y0, x1, y1 in um

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"


# --------------------------------------------------------------------------- geometry
def grow(b: Box, dx: float, dy: float | None = None) -> Box:
    dy = dx if dy is None else dy
    return (b[0] - dx, b[1] - dy, b[2] + dx, b[3] + dy)


def shift(b: Box, dx: float, dy: float) -> Box:
    return (b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy)


def union(*boxes: Box) -> Box:
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def width(b: Box) -> float:
    return b[2] - b[0]


def height(b: Box) -> float:
    return b[3] - b[1]


def _r(x: float) -> float:
    return round(x, 6)


@dataclass(frozen=True)
class Port:
    name: str
    metal: str        # layer name of the metal the port is on
    box: Box

    @property
    def center(self) -> tuple[float, float]:
        return (_r((self.box[0] + self.box[2]) / 2), _r((self.box[1] + self.box[3]) / 2))

    def moved(self, dx: float, dy: float) -> "Port":
        return Port(self.name, self.metal, tuple(_r(v) for v in shift(self.box, dx, dy)))


@dataclass
class Device:
    """A generated cell with its connection points."""
    cell: gdstk.Cell
    ports: dict[str, Port] = field(default_factory=dict)

    def bbox(self) -> Box:
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return (_r(x0), _r(y0), _r(x1), _r(y1))


class Canvas:
    """Draws rectangles into a cell, optionally mirrored about y=0 (gate at the bottom)."""

    def __init__(self, cell: gdstk.Cell, mirror_y: bool = False):
        self.cell, self.mirror_y = cell, mirror_y

    def map(self, b: Box) -> Box:
        b = tuple(_r(v) for v in b)
        return (b[0], -b[3], b[2], -b[1]) if self.mirror_y else b

    def rect(self, name: str, b: Box, purpose: str = "drawing") -> Box:
        b = self.map(b)
        if not all(on_grid(v) for v in b):
            raise ValueError(f"{self.cell.name}: {name} box {b} is off the {tech()['grid']} um grid")
        if b[2] <= b[0] or b[3] <= b[1]:
            raise ValueError(f"{self.cell.name}: empty {name} box {b}")
        num, dt = layer(name, purpose)
        self.cell.add(gdstk.rectangle(b[:2], b[2:], layer=num, datatype=dt))
        return self.map(b)     # back in the drawing frame (the mirror is its own inverse)

    def port(self, name: str, metal: str, b: Box) -> Port:
        return Port(name, metal, self.map(b))


# --------------------------------------------------------------------------- cuts and vias
@dataclass(frozen=True)
class CutRule:
    size: float
    space: float
    space_big: float        # space required in one direction of a large array
    big_after: int          # arrays with more than this many rows AND columns are large
    enc_below: float        # enclosure by the conductor below (end-cap value, all sides)
    enc_above: float


def cut_rule(cut: str) -> CutRule:
    if cut == "Cont":
        return CutRule(rule("Cnt.a"), rule("Cnt.b"), rule("Cnt.b1"), 4, rule("Cnt.c"), rule("M1.c1"))
    if cut == "Via1":
        return CutRule(rule("V1.a"), rule("V1.b"), rule("V1.b1"), 3, max(rule("V1.c"), rule("V1.c1")),
                       max(rule("Mn.c"), rule("M2.c1")))
    if cut in ("Via2", "Via3", "Via4"):
        return CutRule(rule("Vn.a"), rule("Vn.b"), rule("Vn.b1"), 3, max(rule("Vn.c"), rule("Vn.c1")),
                       max(rule("Mn.c"), rule("M2.c1")))
    if cut == "TopVia1":
        return CutRule(rule("TV1.a"), rule("TV1.b"), rule("TV1.b"), 10**9, rule("TV1.c"), rule("TV1.d"))
    raise KeyError(f"no cut rule for {cut!r}")


def _fit(lo: float, hi: float, size: float, space: float) -> list[float]:
    """Left edges of as many cuts as fit in [lo, hi], centred, on grid."""
    n = math.floor((hi - lo + space) / (size + space) + 1e-9)
    if n < 1:
        raise ValueError(f"no {size} um cut fits in {hi - lo:.3f} um")
    used = n * size + (n - 1) * space
    start = _r(lo + snap_down((hi - lo - used) / 2))
    return [_r(start + i * (size + space)) for i in range(n)]


def cut_array(cv: Canvas, cut: str, region: Box) -> list[Box]:
    """Cuts filling `region` (already shrunk by the enclosures); large arrays get the wider space."""
    r = cut_rule(cut)
    xs = _fit(region[0], region[2], r.size, r.space)
    ys = _fit(region[1], region[3], r.size, r.space)
    if len(xs) > r.big_after and len(ys) > r.big_after:
        xs = _fit(region[0], region[2], r.size, r.space_big)
    boxes = [(x, y, _r(x + r.size), _r(y + r.size)) for x in xs for y in ys]
    for b in boxes:
        cv.rect(cut, b)
    return boxes


def metal_min_width(metal: str) -> float:
    return {"Metal1": rule("M1.a"), "TopMetal1": rule("TM1.a")}.get(metal, rule("Mn.a"))


def metal_min_area(metal: str) -> float:
    return {"Metal1": rule("M1.d"), "TopMetal1": 0.0}.get(metal, rule("Mn.d"))


def with_min_area(b: Box, metal: str, along_x: bool = True) -> Box:
    """Stretch a pad symmetrically along one axis until it meets the metal's minimum area."""
    area = metal_min_area(metal)
    if width(b) * height(b) >= area - 1e-9:
        return b
    if along_x:
        extra = snap_up((area / height(b) - width(b)) / 2)
        return (b[0] - extra, b[1], b[2] + extra, b[3])
    extra = snap_up((area / width(b) - height(b)) / 2)
    return (b[0], b[1] - extra, b[2], b[3] + extra)


def via(cv: Canvas, lower: str, upper: str, b: Box) -> list[Box]:
    """Via array between two adjacent metals filling box `b`; both metals are drawn over `b`."""
    stack = tech()["metal_stack"]
    if stack.index(upper) != stack.index(lower) + 1:
        raise ValueError(f"{lower} and {upper} are not adjacent metals")
    cut = tech()["via_below"][upper]
    r = cut_rule(cut)
    for m in (lower, upper):
        if min(width(b), height(b)) < metal_min_width(m) - 1e-9:
            raise ValueError(f"via box {b} narrower than the {m} minimum width")
        cv.rect(m, b)
    return cut_array(cv, cut, grow(b, -max(r.enc_below, r.enc_above)))


def via_stack(cv: Canvas, bottom: str, top: str, b: Box) -> None:
    """Vias from `bottom` up to `top` metal, all filling box `b`."""
    stack = tech()["metal_stack"]
    for lo, hi in zip(stack[stack.index(bottom):stack.index(top)], stack[stack.index(bottom) + 1:stack.index(top) + 1]):
        via(cv, lo, hi, b)


def wire(cv: Canvas, metal: str, points: list[tuple[float, float]], w: float) -> list[Box]:
    """A Manhattan wire of width w through `points`; segments overlap by w/2 at corners."""
    if w < metal_min_width(metal) - 1e-9:
        raise ValueError(f"{metal} wire {w} um is below the minimum width {metal_min_width(metal)} um")
    h = w / 2
    boxes = []
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise ValueError(f"wire segment {(x0, y0)}->{(x1, y1)} is not Manhattan")
        boxes.append(cv.rect(metal, (min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)))
    return boxes


def pin(cv: Canvas, metal: str, net: str, b: Box) -> Port:
    """Net label (text purpose, read by the kit LVS) at the centre of b, and a pin shape on b."""
    cv.rect(metal, b, "pin")
    num, dt = layer(metal, "text")
    m = cv.map(b)
    cv.cell.add(gdstk.Label(net, ((m[0] + m[2]) / 2, (m[1] + m[3]) / 2), layer=num, texttype=dt))
    return Port(net, metal, m)


# --------------------------------------------------------------------------- MOS
def _name(prefix: str, **params) -> str:
    def fmt(v):
        return f"{v:g}".replace(".", "p").replace("-", "m") if isinstance(v, float) else str(v)
    return prefix + "".join(f"_{k}{fmt(v)}" for k, v in params.items())


@dataclass(frozen=True)
class Fingers:
    """Where the gate fingers and the source/drain contact columns of a MOS lie (um): the
    Activ runs from x=0 to `length`, y=0 to `wf`; column k sits left of finger k."""
    kind: str
    wf: float
    l: float
    ng: int
    gate_x: tuple
    col_x: tuple
    length: float


def fingers(kind: str, w: float, l: float, ng: int) -> Fingers:
    """Finger geometry of a hv MOS of total width w over ng fingers, checked against the
    kit's minimum L, the grid and the one-contact finger width."""
    if kind not in (NMOS, PMOS):
        raise ValueError(f"unknown MOS kind {kind!r}")
    l_min = rule("Gat.a3") if kind == NMOS else rule("Gat.a4")
    wf = _r(w / ng)
    a, cc, cf = rule("Cnt.a"), rule("Cnt.c"), rule("Cnt.f")
    if l < l_min - 1e-9 or not on_grid(l):
        raise ValueError(f"{kind}: L={l} um must be >= {l_min} um and on grid")
    if not on_grid(wf) or abs(wf * ng - w) > 1e-6:
        raise ValueError(f"{kind}: W/ng = {w}/{ng} um is not on the {tech()['grid']} um grid")
    if wf < a + 2 * cc - 1e-9:
        raise ValueError(f"{kind}: finger width {wf} um below {a + 2 * cc} um (one contact)")
    sd_end = _sd_end()
    gate_x = tuple(_r(sd_end + i * (l + _sd_mid())) for i in range(ng))
    col_x = (cc,) + tuple(_r(gx + l + cf) for gx in gate_x)
    return Fingers(kind, wf, l, ng, gate_x, col_x, _r(2 * sd_end + ng * l + (ng - 1) * _sd_mid()))


def _sd_end() -> float:
    """Outer source/drain extension: one contact with its spaces (or Act.c)."""
    return max(rule("Cnt.c") + rule("Cnt.a") + rule("Cnt.f"), rule("Act.c"))


def _sd_mid() -> float:
    """Diffusion between two fingers: one contact and its space to both gates."""
    return 2 * rule("Cnt.f") + rule("Cnt.a")


def _strap_w() -> float:
    return rule("Cnt.a") + 2 * rule("M1.c1")


def _contact_columns(cv: Canvas, f: Fingers, y0: float = 0.0) -> list[Box]:
    """Contacts of every source/drain column over the Activ band y0..y0+wf; returns the
    Metal1 strap box over each column (not drawn)."""
    a, cc, m1e = rule("Cnt.a"), rule("Cnt.c"), rule("M1.c1")
    straps = []
    for x in f.col_x:
        cuts = [cv.rect("Cont", (x, y, _r(x + a), _r(y + a)))
                for y in _fit(_r(y0 + cc), _r(y0 + f.wf - cc), a, rule("Cnt.b"))]
        straps.append((_r(x - m1e), _r(cuts[0][1] - m1e), _r(x + a + m1e), _r(cuts[-1][3] + m1e)))
    return straps


def _gate_bar(cv: Canvas, x0: float, x1: float, y: float) -> Box:
    """A contacted poly bar x0..x1 starting at height y; returns its Metal1 pad (drawn)."""
    bar = (x0, y, x1, _r(y + rule("Cnt.a") + 2 * rule("Cnt.d")))
    cv.rect("GatPoly", bar)
    cuts = cut_array(cv, "Cont", grow(bar, -rule("Cnt.d")))
    return cv.rect("Metal1", with_min_area(grow(union(*cuts), rule("M1.c1")), "Metal1"))


def _bar_gap() -> float:
    """Activ to the gate bar: the poly end cap, or the contact-on-poly space to Activ."""
    return max(rule("Gat.c"), rule("Cnt.e") - rule("Cnt.d"))


def _mos_wells(cv: Canvas, f: Fingers, y0: float = 0.0, y1: float | None = None) -> None:
    """ThickGateOx, and for a PMOS its pSD (pSD.i1 around the gates) and NWell (NW.c1),
    around the Activ band(s) from y0 to y1."""
    act = (0, y0, f.length, f.wf if y1 is None else y1)
    cv.rect("ThickGateOx", grow(act, max(rule("TGO.a"), rule("TGO.c"))))
    if f.kind == PMOS:
        cv.rect("pSD", grow(act, max(rule("pSD.c"), rule("pSD.i1") - _sd_end()), max(rule("pSD.c"), rule("pSD.i1"))))
        cv.rect("NWell", grow(act, rule("NW.c1")))


def _dummy_fingers(cv: Canvas, f: Fingers, y0: float, y1: float) -> None:
    """Poly fingers of the same L beside both ends of the Activ (Gat.d away): the end
    fingers then see the same neighbourhood as the inner ones."""
    for x in (-rule("Gat.d") - f.l, f.length + rule("Gat.d")):
        cv.rect("GatPoly", (_r(x), y0, _r(x + f.l), y1))


def _via_on_strap(cv: Canvas, cut: str, strap: Box, top: bool) -> Box:
    """One via at the top (or bottom) end of a vertical strap; returns the via box."""
    r = cut_rule(cut)
    vx = _r(strap[0] + snap_down((width(strap) - r.size) / 2))
    vy = _r(strap[3] - r.enc_below - r.size) if top else _r(strap[1] + r.enc_below)
    return cv.rect(cut, (vx, vy, _r(vx + r.size), _r(vy + r.size)))


def _via_column(cv: Canvas, cut: str, strap: Box, y0: float, y1: float) -> list[Box]:
    """A column of vias centred on a vertical strap between y0 and y1 (end caps inside)."""
    r = cut_rule(cut)
    vx = _r(strap[0] + snap_down((width(strap) - r.size) / 2))
    e = max(r.enc_below, r.enc_above)
    return [cv.rect(cut, (vx, y, _r(vx + r.size), _r(y + r.size))) for y in _fit(_r(y0 + e), _r(y1 - e), r.size, r.space)]


@cache
def _active_and_gates(cv: Canvas, f, l: float) -> tuple[float, Box]:
    """Activ of a finger array and its gate fingers, joined by a poly bar beyond Activ and
    contacted there (never over Activ); returns (bar y, the bar's Metal1)."""
    cv.rect("Activ", (0, 0, f.length, f.wf))
    bar_y = _r(f.wf + _bar_gap())
    for gx in f.gate_x:
        cv.rect("GatPoly", (gx, -rule("Gat.c"), _r(gx + l), bar_y))
    return bar_y, _gate_bar(cv, f.gate_x[0], _r(f.gate_x[-1] + l), bar_y)


@cache
def mos(kind: str, w: float, l: float, ng: int = 1, gate_side: str = "top", dummies: bool = False) -> Device:
    """hv MOS with `ng` fingers of W/ng each (um), shared source/drain diffusions.

    Source columns (the even ones, outermost included) join on a Metal1 bus on the side away
    from the gate contacts; drain columns go up through Via1 to a Metal2 bus beyond the gate
    contact row; the gate fingers join in a poly bar contacted outside Activ (Metal1).
    Ports: S (Metal1), D (Metal2), G (Metal1).  Bulk: a tap the caller places (ptap near an
    NMOS, an ntap inside a PMOS's NWell, which the caller overlaps with this one)."""
    f = fingers(kind, w, l, ng)
    if gate_side not in ("top", "bottom"):
        raise ValueError("gate_side is 'top' or 'bottom'")
    cell = gdstk.Cell(_name("nmos" if kind == NMOS else "pmos", w=float(w), l=float(l), ng=ng,
                            g=gate_side[0], d=int(dummies)))
    cv = Canvas(cell, mirror_y=gate_side == "bottom")
    wf, strap = f.wf, _strap_w()
    bar_y, g_m1 = _active_and_gates(cv, f, l)
    if dummies:
        _dummy_fingers(cv, f, -rule("Gat.c"), _r(wf + rule("Gat.c")))

    straps = _contact_columns(cv, f)
    # a drain strap carries a Via1 and meets the Metal1 minimum area: lengthen it downwards
    v1 = cut_rule("Via1")
    d_len = snap_up(max(rule("M1.d") / strap, v1.size + 2 * v1.enc_below))
    drains = [(s[0], min(s[1], _r(s[3] - d_len)), s[2], s[3]) for s in straps[1::2]]
    s_bus_top = _r(min(d[1] for d in drains) - rule("M1.e"))
    s_bus = (straps[0][0], _r(s_bus_top - strap), straps[0::2][-1][2], s_bus_top)
    for s in straps[0::2]:
        cv.rect("Metal1", (s[0], s_bus[1], s[2], s[3]))
    cv.rect("Metal1", s_bus)

    d_bus0 = _r(g_m1[3] + rule("Mn.b"))
    d_bus = (drains[0][0], d_bus0, drains[-1][2], _r(d_bus0 + strap))
    for d in drains:
        cv.rect("Metal1", d)
        v = _via_on_strap(cv, "Via1", d, top=True)
        cv.rect("Metal2", (d[0], _r(v[1] - v1.enc_above), d[2], d_bus[3]))
    cv.rect("Metal2", with_min_area(d_bus, "Metal2"))
    _mos_wells(cv, f)
    return Device(cell, {"S": cv.port("S", "Metal1", s_bus), "D": cv.port("D", "Metal2", d_bus),
                         "G": cv.port("G", "Metal1", g_m1)})


PAIR_PATTERN = "ABBA"      # finger owners, repeated: common centroid along the row


@cache
def mos_pair(kind: str, w: float, l: float, ng: int, shared_gate: bool, dummies: bool = True) -> Device:
    """Two matched MOS A and B (each w/l um over ng fingers, ng even) interdigitated as
    ABBA ABBA ... (common centroid) with a common source and dummy fingers at both ends.
    Diffusions alternate drain, source, drain, ...: every drain lies between two fingers of
    one device, every source between an A and a B finger.

    shared_gate: one poly bar on top joins all fingers (port G); A's drains rise on Metal2 to
    a bus above it (DA), B's drop on Metal2 to a bus below the Metal1 source bus (DB, S).
    Otherwise A's fingers join a bar on top (GA) and B's a bar below (GB); the drains leave
    as above, beyond their gate bars, and the sources meet on a Metal2 bus across the middle
    of the Activ (S, Metal2)."""
    if ng % 2:
        raise ValueError(f"mos_pair: ng={ng} must be even (pattern {PAIR_PATTERN})")
    f = fingers(kind, 2 * w, l, 2 * ng)
    owner = (PAIR_PATTERN * ng)[:2 * ng]
    cell = gdstk.Cell(_name("pair" + ("n" if kind == NMOS else "p"), w=float(w), l=float(l), ng=ng, sg=int(shared_gate)))
    cv = Canvas(cell)
    wf, strap, a = f.wf, _strap_w(), rule("Cnt.a")
    v1 = cut_rule("Via1")
    cv.rect("Activ", (0, 0, f.length, wf))
    straps = _contact_columns(cv, f)
    # drain diffusion k (even) lies right of finger k-1 and left of finger k: one owner
    drain_of = {k: owner[max(k - 1, 0)] for k in range(0, 2 * ng + 1, 2)}
    gap = _bar_gap()
    ports = {}
    if shared_gate:
        bar_y = _r(wf + gap)
        for gx in f.gate_x:
            cv.rect("GatPoly", (gx, -rule("Gat.c"), _r(gx + l), bar_y))
        g = _gate_bar(cv, f.gate_x[0], _r(f.gate_x[-1] + l), bar_y)
        ports["G"] = g
        top_of_gates, bottom_of_gates = g[3], None
    else:
        # a bar on one side must clear the other device's finger ends by the poly space
        far = _r(rule("Gat.c") + rule("Gat.b"))
        bar_h = a + 2 * rule("Cnt.d")
        for gx, o in zip(f.gate_x, owner):
            y0 = -rule("Gat.c") if o == "A" else _r(-far - bar_h)
            y1 = _r(wf + far + bar_h) if o == "A" else _r(wf + rule("Gat.c"))
            cv.rect("GatPoly", (gx, y0, _r(gx + l), y1))
        a_x = [gx for gx, o in zip(f.gate_x, owner) if o == "A"]
        b_x = [gx for gx, o in zip(f.gate_x, owner) if o == "B"]
        ports["GA"] = _gate_bar(cv, a_x[0], _r(a_x[-1] + l), _r(wf + far))
        ports["GB"] = _gate_bar(cv, b_x[0], _r(b_x[-1] + l), _r(-far - bar_h))
        top_of_gates, bottom_of_gates = ports["GA"][3], ports["GB"][1]
    if dummies:
        _dummy_fingers(cv, f, -rule("Gat.c"), _r(wf + rule("Gat.c")))

    s_straps = straps[1::2]
    for st in straps:
        cv.rect("Metal1", st)
    # drains: A up to a bus above the top gate bar, B down to a bus below everything else
    dA = [straps[k] for k, o in drain_of.items() if o == "A"]
    dB = [straps[k] for k, o in drain_of.items() if o == "B"]
    bus_a0 = _r(top_of_gates + rule("Mn.b"))
    ports["DA"] = (dA[0][0], bus_a0, dA[-1][2], _r(bus_a0 + strap))
    for d in dA:
        v = _via_on_strap(cv, "Via1", d, top=True)
        cv.rect("Metal2", (d[0], _r(v[1] - v1.enc_above), d[2], ports["DA"][3]))
    if shared_gate:
        s_top = _r(min(st[1] for st in straps) - rule("M1.e"))
        s_bus = (s_straps[0][0], _r(s_top - strap), s_straps[-1][2], s_top)
        for st in s_straps:
            cv.rect("Metal1", (st[0], s_bus[1], st[2], st[3]))
        ports["S"] = cv.rect("Metal1", s_bus)
        below = s_bus[1]
    else:
        mid = _r(snap_down(wf / 2 - strap / 2))
        cap = _r(v1.enc_above - (strap - v1.size) / 2)      # M2 end cap beyond the end vias
        s_bus = (_r(s_straps[0][0] - cap), mid, _r(s_straps[-1][2] + cap), _r(mid + strap))
        for st in s_straps:
            vy = _r(mid + snap_down((strap - v1.size) / 2))
            vx = _r(st[0] + snap_down((strap - v1.size) / 2))
            cv.rect("Via1", (vx, vy, _r(vx + v1.size), _r(vy + v1.size)))
        ports["S"] = cv.rect("Metal2", s_bus)
        below = bottom_of_gates
    bus_b1 = _r(below - (0 if shared_gate else rule("Mn.b")))
    ports["DB"] = (dB[0][0], _r(bus_b1 - strap), dB[-1][2], bus_b1)
    for d in dB:
        v = _via_on_strap(cv, "Via1", d, top=False)
        cv.rect("Metal2", (d[0], ports["DB"][1], d[2], _r(v[3] + v1.enc_above)))
    for k in ("DA", "DB"):
        ports[k] = cv.rect("Metal2", with_min_area(ports[k], "Metal2"))
    if not shared_gate:
        m2 = [b for b in _layer_boxes(cell, "Metal2") if b != ports["S"]]
        if any(_gap(b, ports["S"]) < rule("Mn.b") - 1e-9 for b in m2):
            raise ValueError(f"mos_pair: finger width {wf} um leaves no room for the source bus between the drain vias")
    _mos_wells(cv, f)
    return Device(cell, {k: Port(k, "Metal2" if k in ("DA", "DB") or (k == "S" and not shared_gate) else "Metal1", b)
                         for k, b in ports.items()})


def _layer_boxes(cell: gdstk.Cell, name: str) -> list[Box]:
    num, dt = layer(name)
    out = []
    for p in cell.get_polygons(layer=num, datatype=dt):
        (x0, y0), (x1, y1) = p.bounding_box()
        out.append((_r(x0), _r(y0), _r(x1), _r(y1)))
    return out


def _gap(a: Box, b: Box) -> float:
    """Euclidean distance between two boxes (0 when they touch or overlap)."""
    dx = max(0.0, b[0] - a[2], a[0] - b[2])
    dy = max(0.0, b[1] - a[3], a[1] - b[3])
    return math.hypot(dx, dy)


@cache
def mos_strapped(kind: str, w: float, l: float, ng: int, gate_side: str = "top") -> Device:
    """A power MOS (pass device, header): like mos(), but every drain column rises through
    Via1..Via3 to a wide Metal3 + Metal4 strap over the half of the Activ next to the gate,
    every source column to one over the half next to the source bus, so the device current
    runs on two stacked wide straps
    (each strap about wf/2 wide) instead of one contact-wide bus.  The source columns also
    meet on a Metal1 bus below the Activ, where the caller drops them onto the bulk tap.
    Ports: D, S (Metal4 straps), D3, S3 (the Metal3 straps under them), G (Metal1 gate bar on
    top), SB (Metal1 source bus).  gate_side='bottom' mirrors it all about the Activ's
    centre line: the gate bar below, the source bus above."""
    f = fingers(kind, w, l, ng)
    if gate_side not in ("top", "bottom"):
        raise ValueError("gate_side is 'top' or 'bottom'")
    cell = gdstk.Cell(_name("strap" + ("n" if kind == NMOS else "p"), w=float(w), l=float(l), ng=ng, g=gate_side[0]))
    cv = Canvas(cell, mirror_y=gate_side == "bottom")
    wf, strap = f.wf, _strap_w()
    bar_y, g = _active_and_gates(cv, f, l)
    straps = _contact_columns(cv, f)
    s_top = _r(min(st[1] for st in straps) - rule("M1.e"))
    s_bus = cv.rect("Metal1", (straps[0][0], _r(s_top - strap), straps[-1][2], s_top))
    # the drain strap stops short of the Activ edge on the gate's side, so that a via stack
    # on the gate bar (its Metal3 end cap) keeps Mn.e from it
    riser_top = _r(g[1] + (g[3] - g[1]) / 2 - cut_rule("Via2").size / 2 - rule("Vn.c1"))
    d_top = min(wf, snap_down(riser_top - rule("Mn.e")))
    half = snap_down((d_top - rule("Mn.e")) / 2)
    bands = {"S": (0.0, half), "D": (_r(d_top - half), d_top)}   # drain next to the gate, source next to its bus
    if half < cut_rule("Via2").size + 2 * cut_rule("Via2").enc_below - 1e-9:
        raise ValueError(f"mos_strapped: finger width {wf} um too narrow for two via straps")
    for k, st in enumerate(straps):
        role = "S" if k % 2 == 0 else "D"
        cv.rect("Metal1", (st[0], s_bus[1], st[2], st[3]) if role == "S" else st)
        y0, y1 = bands[role]
        piece = (st[0], y0, st[2], y1)
        cv.rect("Metal2", with_min_area(piece, "Metal2", along_x=False))
        _via_column(cv, "Via1", piece, max(y0, st[1]), min(y1, st[3]))
        _via_column(cv, "Via2", piece, y0, y1)
    ports = {"G": cv.port("G", "Metal1", g), "SB": cv.port("SB", "Metal1", s_bus)}
    for role, (y0, y1) in bands.items():
        box = (0.0, y0, f.length, y1)
        for m in ("Metal3", "Metal4"):
            cv.rect(m, box)
        cut_array(cv, "Via3", grow(box, -cut_rule("Via3").enc_below))
        ports[role] = cv.port(role, "Metal4", box)
        ports[role + "3"] = cv.port(role + "3", "Metal3", box)
    _mos_wells(cv, f)
    if gate_side == "bottom":           # back to Activ from y = 0 up
        for poly in cell.polygons:
            poly.translate(0, wf)
        ports = {k: p.moved(0, wf) for k, p in ports.items()}
    return Device(cell, ports)


@cache
def gate_cap(w: float, l: float, cols: int, rows: int, strip_h: float = 1.0) -> Device:
    """An NMOS gate capacitor (source, drain and bulk on one net) of cols x rows fingers of
    w/(cols*rows) um each: `rows` Activ strips under `cols` poly stripes that run across all
    of them (the gaps are field oxide, so every crossing is one finger).  Every diffusion
    column's Metal1 runs down to a ptap strip below; the stripes are contacted above the top
    strip and joined by a Metal1 bus, doubled on Metal2 and fed up to a Metal4 strip
    `strip_h` um high over it.  Ports: G (the Metal4 strip), G1 (the Metal1 bus), B (the tap's
    Metal1)."""
    ng = cols * rows
    f = fingers(NMOS, w, l, ng)
    f = Fingers(NMOS, f.wf, l, cols, f.gate_x[:cols], f.col_x[:cols + 1],
                _r(2 * _sd_end() + cols * l + (cols - 1) * _sd_mid()))
    cell = gdstk.Cell(_name("gatecap", w=float(w), l=float(l), c=cols, r=rows))
    cv = Canvas(cell)
    pitch = _r(f.wf + max(rule("Act.b"), rule("Gat.b1")))   # a stripe's gates in two strips are Gat.b1 apart
    top = _r((rows - 1) * pitch + f.wf)
    straps = []
    for j in range(rows):
        cv.rect("Activ", (0, _r(j * pitch), f.length, _r(j * pitch + f.wf)))
        straps.append(_contact_columns(cv, f, _r(j * pitch)))
    # the tap below: pSD keeps pSD.j1 from the gates, its Activ Gat.d from the poly ends
    t_top = -snap_up(max(rule("pSD.j1") + rule("pSD.c1"), rule("Gat.c") + rule("Gat.d"), rule("Act.b")))
    tap_act = (0, _r(t_top - _tap_width()), f.length, t_top)
    cv.rect("Activ", tap_act)
    cv.rect("pSD", grow(tap_act, rule("pSD.c1")))
    t_m1 = cv.rect("Metal1", grow(union(*cut_array(cv, "Cont", grow(tap_act, -rule("Cnt.c")))), rule("M1.c1")))
    # gate contacts: a row on each stripe above the top strip, clear of the column tops by M1.e
    col_top = max(s[3] for s in straps[-1])
    cut_y = _r(max(top + rule("Cnt.e"), col_top + rule("M1.e") + rule("M1.c1")))
    g_m1 = (0.0, _r(cut_y - rule("M1.c1")), f.length,
            _r(cut_y + max(rule("Cnt.a") + rule("M1.c1"), cut_rule("Via1").size + 2 * cut_rule("Via1").enc_below - rule("M1.c1"))))
    for gx in f.gate_x:
        cv.rect("GatPoly", (gx, -rule("Gat.c"), _r(gx + l), _r(cut_y + rule("Cnt.a") + rule("Cnt.d"))))
        cut_array(cv, "Cont", (_r(gx + rule("Cnt.d")), cut_y, _r(gx + l - rule("Cnt.d")), _r(cut_y + rule("Cnt.a"))))
    cv.rect("Metal1", g_m1)
    for k in range(cols + 1):
        x0, x1 = straps[0][k][0], straps[0][k][2]
        cv.rect("Metal1", (x0, t_m1[1], x1, straps[-1][k][3]))
    # the gate bus carries the capacitor's current: Metal2 over it, and a Metal4 strip above
    # fed through a Via2/Via3 stack on every stripe
    cv.rect("Metal2", g_m1)
    cut_array(cv, "Via1", grow(g_m1, -cut_rule("Via1").enc_below))
    strip = (0.0, g_m1[1], f.length, _r(g_m1[1] + strip_h))
    cv.rect("Metal4", strip)
    for gx in f.gate_x:
        c = _r(gx + l / 2)
        pad = (_r(c - 0.3), g_m1[1], _r(c + 0.3), g_m1[3])
        cv.rect("Metal3", with_min_area(pad, "Metal3", along_x=True))
        for cut in ("Via2", "Via3"):
            cut_array(cv, cut, grow(pad, -cut_rule(cut).enc_below))
    cv.rect("ThickGateOx", grow((0, tap_act[1], f.length, top), max(rule("TGO.a"), rule("TGO.c"))))
    return Device(cell, {"G": Port("G", "Metal4", strip), "G1": Port("G1", "Metal1", g_m1), "B": Port("B", "Metal1", t_m1)})


def mos_from_netlist(m) -> Device:
    """Layout of a blquad.netlist.Mos (metres) with its fingers."""
    return mos(m.kind, round(m.w * 1e6, 4), round(m.l * 1e6, 4), m.ng)


# --------------------------------------------------------------------------- taps
TAP_KINDS = ("ptap", "ntap")


def _tap_width() -> float:
    return rule("Cnt.a") + 2 * rule("Cnt.c")


@cache
def tap(kind: str, length: float, vertical: bool = False, tgo: bool = True) -> Device:
    """A tie strip: ptap (Activ + pSD, outside NWell) or ntap (Activ in its own NWell, no pSD),
    one contact row along its length, Metal1 on top.  tgo=True puts it in ThickGateOx, as
    beside the hv devices (then NW.e1/NW.f1 = 0.62 um apply).  Port T (Metal1)."""
    if kind not in TAP_KINDS:
        raise ValueError(f"tap kind is one of {TAP_KINDS}")
    tw = _tap_width()
    min_len = max(rule("Act.d") / tw, rule("pSD.k") / (tw + 2 * rule("pSD.c1")), tw) if kind == "ptap" else tw
    length = max(snap_up(length), snap_up(min_len))
    cell = gdstk.Cell(_name(kind, len=float(length), v=int(vertical), tgo=int(tgo)))
    cv = Canvas(cell)
    act = (0, 0, length, tw) if not vertical else (0, 0, tw, length)
    cv.rect("Activ", act)
    cuts = cut_array(cv, "Cont", grow(act, -rule("Cnt.c")))
    m1 = with_min_area(grow(union(*cuts), rule("M1.c1")), "Metal1", along_x=not vertical)
    cv.rect("Metal1", m1)
    if kind == "ptap":
        cv.rect("pSD", grow(act, rule("pSD.c1")))
    else:                                  # the hv enclosure also serves outside ThickGateOx
        cv.rect("NWell", grow(act, rule("NW.e1")))
    if tgo:
        cv.rect("ThickGateOx", grow(act, max(rule("TGO.a"), snap_up((rule("TGO.f") - tw) / 2))))
    return Device(cell, {"T": cv.port("T", "Metal1", m1)})


def draw_tap_rail(cv: Canvas, kind: str, x0: float, x1: float, y: float) -> Port:
    """A tie rail along x from x0 to x1 (Activ bottom at y) that continues a rail abutted
    at either end: Activ and Metal1 run to both ends (they merge with the neighbour's), the
    contacts stay Cnt.b/2 inside them (Cnt.b to the neighbour's).  ptap: pSD around it;
    ntap: NWell around it (NW.e1).  Returns the Metal1 as port T."""
    if kind not in TAP_KINDS:
        raise ValueError(f"tap kind is one of {TAP_KINDS}")
    tw, cc = _tap_width(), rule("Cnt.c")
    act = cv.rect("Activ", (x0, y, x1, _r(y + tw)))
    end = snap_up(max(cc, rule("Cnt.b") / 2))
    cut_array(cv, "Cont", (_r(x0 + end), _r(y + cc), _r(x1 - end), _r(y + tw - cc)))
    inset = cc - rule("M1.c1")
    m1 = cv.rect("Metal1", (x0, _r(y + inset), x1, _r(y + tw - inset)))
    if kind == "ptap":
        cv.rect("pSD", grow(act, rule("pSD.c1")))
    else:
        cv.rect("NWell", grow(act, rule("NW.e1")))
    return Port("T", "Metal1", m1)


def _ring_sides(outer: Box, w: float) -> dict[str, Box]:
    x0, y0, x1, y1 = outer
    return {"b": (x0, y0, x1, _r(y0 + w)), "t": (x0, _r(y1 - w), x1, y1),
            "l": (x0, _r(y0 + w), _r(x0 + w), _r(y1 - w)), "r": (_r(x1 - w), _r(y0 + w), x1, _r(y1 - w))}


def draw_tap_ring(cv: Canvas, kind: str, inner: Box, net: str = "T") -> tuple[Box, dict[str, Port]]:
    """A closed tie ring whose Activ starts at box `inner`; returns its Activ outer box and
    the Metal1 sides as ports net_b, net_t, net_l, net_r (net_b also as `net`)."""
    tw, cc, a, m1e = _tap_width(), rule("Cnt.c"), rule("Cnt.a"), rule("M1.c1")
    outer = grow(inner, tw)
    sides = _ring_sides(outer, tw)
    for b in sides.values():
        cv.rect("Activ", b)
    # contacts: full rows on bottom/top; the columns keep Cnt.b from the row contacts
    for s in "bt":
        cut_array(cv, "Cont", grow(sides[s], -cc))
    for s in "lr":
        x0, y0, x1, y1 = sides[s]
        cut_array(cv, "Cont", (_r(x0 + cc), _r(y0 - tw + cc + a + rule("Cnt.b")),
                               _r(x1 - cc), _r(y1 + tw - cc - a - rule("Cnt.b"))))
    inset = cc - m1e                             # Metal1 ring: Activ ring inset to the end caps
    m1 = _ring_sides(grow(outer, -inset), tw - 2 * inset)
    for b in m1.values():
        cv.rect("Metal1", b)
    if kind == "ptap":
        e = rule("pSD.c1")
        for b in _ring_sides(grow(outer, e), tw + 2 * e).values():
            cv.rect("pSD", b)
    ports = {f"{net}_{s}": cv.port(f"{net}_{s}", "Metal1", b) for s, b in m1.items()}
    ports[net] = ports[f"{net}_b"]
    return outer, ports


@cache
def tap_ring(kind: str, inner_w: float, inner_h: float, well: str = "fill", tgo: bool = True) -> Device:
    """A guard ring of ties around a keep-out box (0, 0, inner_w, inner_h): what goes inside
    must keep its own rule distance to the ring (e.g. NW.f1 from an NWell to a ptap ring).
    ntap rings: well='fill' makes one NWell over ring and inside (a PMOS well), 'ring' only
    an NWell ring.  tgo=True covers ring and inside with ThickGateOx (hv devices merge in).
    Ports T, T_b, T_t, T_l, T_r (Metal1)."""
    if kind not in TAP_KINDS or well not in ("fill", "ring"):
        raise ValueError("kind is ptap/ntap and well is fill/ring")
    inner_w, inner_h = snap_up(inner_w), snap_up(inner_h)
    cell = gdstk.Cell(_name(f"{kind}ring", w=float(inner_w), h=float(inner_h), well=well, tgo=int(tgo)))
    cv = Canvas(cell)
    outer, ports = draw_tap_ring(cv, kind, (0, 0, inner_w, inner_h))
    if kind == "ntap":
        e = rule("NW.e1")
        if well == "fill":
            cv.rect("NWell", grow(outer, e))
        else:
            for b in _ring_sides(grow(outer, e), _tap_width() + 2 * e).values():
                cv.rect("NWell", b)
    if tgo:
        cv.rect("ThickGateOx", grow(outer, rule("TGO.a")))
    return Device(cell, ports)


@cache
def iso_pwell(inner_w: float, inner_h: float) -> Device:
    """An isolated p-well for NMOS whose bulk is not ground: nBuLay under an NWell ring (tied
    by an ntap ring, net RING) around a p-well hole; a ptap ring inside ties the hole (net ISO).
    The LVS deck makes iso_pwell = nBuLay AND NWell holes, a net of its own.  Devices go in
    the keep-out box (0, 0, inner_w, inner_h); the ptap ring sits NW.f1 outside it so an NWell
    edge inside the box is also allowed.  Ports ISO*, RING* (Metal1 sides)."""
    inner_w, inner_h = snap_up(inner_w), snap_up(inner_h)
    cell = gdstk.Cell(_name("isopwell", w=float(inner_w), h=float(inner_h)))
    cv = Canvas(cell)
    tw = _tap_width()
    p_outer, p_ports = draw_tap_ring(cv, "ptap", grow((0, 0, inner_w, inner_h), rule("NW.f1")), "ISO")
    # NWell ring: its inner edge NW.f1 from the ptap ring (and NW.d1 from any N+ inside);
    # the ntap ring inside it is NW.e1 from both its edges
    nw_inner = grow(p_outer, max(rule("NW.f1"), rule("NW.d1"), rule("nmosi.c")))
    n_outer, n_ports = draw_tap_ring(cv, "ntap", grow(nw_inner, rule("NW.e1")), "RING")
    nw_outer = grow(n_outer, rule("NW.e1"))
    ring_w = width(nw_outer) / 2 - width(nw_inner) / 2
    for b in _ring_sides(nw_outer, _r(ring_w)).values():
        cv.rect("NWell", b)
    nbl = nw_outer
    if nbl[2] - p_outer[2] < rule("nmosi.b") - 1e-9 or ring_w < rule("nmosi.d") - 1e-9:
        raise AssertionError("iso p-well geometry breaks nmosi.b/nmosi.d")   # cannot happen with kit values
    cv.rect("nBuLay", nbl)
    cv.rect("ThickGateOx", nw_outer)
    return Device(cell, {**p_ports, **n_ports})


# --------------------------------------------------------------------------- passives
def _res_rules(kind: str) -> dict:
    """The rule values of one poly resistor kind (rppd or rhigh) that shape its drawing."""
    if kind not in ("rppd", "rhigh"):
        raise ValueError("kind is rppd or rhigh")
    if kind == "rppd":
        return {"w_min": rule("Rppd.a"), "l_min": rule("Rppd.e"), "sal_cont": rule("Rppd.c"),
                "implant": rule("Rppd.b"), "ext": rule("Rppd.d")}
    return {"w_min": rule("Rhi.a"), "l_min": rule("Rhi.f"), "sal_cont": rule("Rhi.d"),
            "implant": rule("Rhi.c"), "ext": rule("Rhi.e")}


def _res_head() -> tuple[float, float]:
    """Poly head beyond each end of a resistor body (its contact column), and its pad width."""
    a, cd = rule("Cnt.a"), rule("Cnt.d")
    return a + cd, a + 2 * rule("M1.c1")


def _res_segment(cv: Canvas, kind: str, w: float, l: float, y: float) -> tuple[Box, Box]:
    """One resistor body (0..l along x, y..y+w) with its contact heads and their Metal1 pads
    (returned: left, right); the implant, SalBlock and EXTBlock layers are the caller's."""
    r = _res_rules(kind)
    a, cd, m1e = rule("Cnt.a"), rule("Cnt.d"), rule("M1.c1")
    head = r["sal_cont"] + a + cd
    cv.rect("GatPoly", (-head, y, _r(l + head), _r(y + w)))
    cv.rect("PolyRes", (0, y, l, _r(y + w)))
    pads = []
    for x in (-r["sal_cont"] - a, l + r["sal_cont"]):
        cuts = [cv.rect("Cont", (_r(x), yy, _r(x + a), _r(yy + a)))
                for yy in _fit(_r(y + cd), _r(y + w - cd), a, rule("Cnt.b"))]
        pad = with_min_area(grow(union(*cuts), m1e), "Metal1", along_x=False)
        pads.append(cv.rect("Metal1", pad))
    return pads[0], pads[1]


def _res_implants(cv: Canvas, kind: str, l: float, y0: float, y1: float) -> None:
    """SalBlock over the bodies (Rppd.c/Rhi.d fix its x edges), pSD (+ nSD for rhigh, Rhi.b)
    and EXTBlock around the poly, over all the segments between y0 and y1."""
    r = _res_rules(kind)
    head = r["sal_cont"] + rule("Cnt.a") + rule("Cnt.d")
    poly = (-head, y0, _r(l + head), y1)
    cv.rect("SalBlock", (0, _r(y0 - rule("Sal.c")), l, _r(y1 + rule("Sal.c"))))
    cv.rect("pSD", grow(poly, r["implant"]))
    if kind == "rhigh":
        cv.rect("nSD", grow(poly, r["implant"]))          # identical to pSD (Rhi.b)
    cv.rect("EXTBlock", grow(poly, r["ext"]))


def _check_res(kind: str, w: float, l: float) -> None:
    r = _res_rules(kind)
    if w < r["w_min"] - 1e-9 or l < r["l_min"] - 1e-9 or not (on_grid(w) and on_grid(l)):
        raise ValueError(f"{kind}: w={w} um >= {r['w_min']}, l={l} um >= {r['l_min']}, both on grid")


@cache
def poly_resistor(w: float, l: float, kind: str = "rppd") -> Device:
    """rppd (pSD) or rhigh (pSD + nSD) poly resistor, body w x l um along x, contact heads
    at both ends.  The LVS deck takes the body as PolyRes AND EXTBlock AND pSD AND SalBlock
    (plus nSD for rhigh): W is the body edge shared with the heads, L the SalBlock length.
    Its third terminal is the substrate under it.  Ports A (left), B (right), Metal1."""
    _check_res(kind, w, l)
    cell = gdstk.Cell(_name(kind, w=float(w), l=float(l)))
    cv = Canvas(cell)
    a, b = _res_segment(cv, kind, w, l, 0.0)
    _res_implants(cv, kind, l, 0.0, w)
    return Device(cell, {"A": cv.port("A", "Metal1", a), "B": cv.port("B", "Metal1", b)})


def res_string_pitch(w: float) -> float:
    """Pitch of the segments of a resistor string: body width plus the poly space, or the
    Metal1 space between the pads of neighbouring heads if that is larger."""
    pad = with_min_area((0, 0, _res_head()[1], snap_up(w - 2 * rule("Cnt.d") + 2 * rule("M1.c1"))), "Metal1", along_x=False)
    return snap_up(max(w + rule("Gat.b"), height(pad) + rule("M1.b"), w + rule("Cnt.b")))


@cache
def resistor_string(w: float, l_seg: float, n: int, kind: str = "rppd") -> Device:
    """n equal poly resistor segments (w x l_seg um, along x) stacked in y and joined in
    series at alternate ends by Metal1: a long resistor folded into a compact block.  The
    kit's LVS extracts one resistor per segment and merges a series chain whose inner nodes
    carry nothing else (res combiner, on by default) into one of the summed length.
    Ports N0..Nn: the node before segment 0, between segments, after the last (Metal1)."""
    _check_res(kind, w, l_seg)
    if n < 1:
        raise ValueError("a resistor string has at least one segment")
    cell = gdstk.Cell(_name(f"{kind}str", w=float(w), l=float(l_seg), n=n))
    cv = Canvas(cell)
    p = res_string_pitch(w)
    pads = [_res_segment(cv, kind, w, l_seg, _r(i * p)) for i in range(n)]
    _res_implants(cv, kind, l_seg, 0.0, _r((n - 1) * p + w))
    # node k sits at the left end of segment k for even k (the string snakes right, left, ...)
    ends = [pads[0][0]]
    for i in range(n):
        out = pads[i][1] if i % 2 == 0 else pads[i][0]
        if i + 1 < n:
            nxt = pads[i + 1][1] if i % 2 == 0 else pads[i + 1][0]
            cv.rect("Metal1", union(out, nxt))
        ends.append(out)
    return Device(cell, {f"N{k}": cv.port(f"N{k}", "Metal1", b) for k, b in enumerate(ends)})


@cache
def mim_cap(w: float, l: float) -> Device:
    """cmim MIM capacitor w x l um: Metal5 bottom plate (MINUS, MIM.c around the MIM),
    TopVia1 array on the MIM (MIM.d inside), TopMetal1 top plate (PLUS)."""
    if min(w, l) < rule("MIM.a") - 1e-9 or not rule("MIM.f") <= w * l <= rule("MIM.g") or not (on_grid(w) and on_grid(l)):
        raise ValueError(f"cmim {w} x {l} um outside MIM.a/MIM.f/MIM.g or off grid")
    cell = gdstk.Cell(_name("cmim", w=float(w), l=float(l)))
    cv = Canvas(cell)
    mim = (0, 0, w, l)
    cv.rect("MIM", mim)
    bottom = cv.rect("Metal5", grow(mim, rule("MIM.c")))
    vias = cut_array(cv, "TopVia1", grow(mim, -rule("MIM.d")))
    top = grow(union(*vias), rule("TV1.d"))
    short = max(0.0, snap_up((rule("TM1.a") - min(width(top), height(top))) / 2))
    top = cv.rect("TopMetal1", grow(top, short if width(top) < rule("TM1.a") else 0,
                                    short if height(top) < rule("TM1.a") else 0))
    return Device(cell, {"PLUS": Port("PLUS", "TopMetal1", top), "MINUS": Port("MINUS", "Metal5", bottom)})


# --------------------------------------------------------------------------- placement
def place(parent: gdstk.Cell, dev: Device, x: float, y: float, prefix: str = "") -> dict[str, Port]:
    """Instance `dev` in `parent` at (x, y); returns its ports in parent coordinates."""
    if not (on_grid(x) and on_grid(y)):
        raise ValueError(f"placement ({x}, {y}) off grid")
    parent.add(gdstk.Reference(dev.cell, (x, y)))
    return {prefix + k: p.moved(x, y) for k, p in dev.ports.items()}


def translate(cell: gdstk.Cell, dx: float, dy: float) -> None:
    """Move everything drawn in a cell (polygons, references, labels) by (dx, dy)."""
    for p in cell.polygons:
        p.translate(dx, dy)
    for r in cell.references:
        r.origin = (_r(r.origin[0] + dx), _r(r.origin[1] + dy))
    for lb in cell.labels:
        lb.origin = (_r(lb.origin[0] + dx), _r(lb.origin[1] + dy))


def library(cells: list[gdstk.Cell], name: str = "blquad") -> gdstk.Library:
    """A GDS library with the given top cells and everything they reference (each once)."""
    lib = gdstk.Library(name, unit=1e-6, precision=1e-9)
    seen = {}
    for top in cells:
        for c in [top] + top.dependencies(True):
            if c.name in seen and seen[c.name] is not c:
                raise ValueError(f"two different cells named {c.name}")
            seen[c.name] = c
    lib.add(*seen.values())
    return lib
