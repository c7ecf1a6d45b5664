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


@cache
def mos(kind: str, w: float, l: float, ng: int = 1, gate_side: str = "top", dummies: bool = False) -> Device:
    """hv MOS with `ng` fingers of W/ng each (um), shared source/drain diffusions.

    Source columns (the even ones, outermost included) join on a Metal1 bus on the side away
    from the gate contacts; drain columns go up through Via1 to a Metal2 bus beyond the gate
    contact row; the gate fingers join in a poly bar contacted outside Activ (Metal1).
    Ports: S (Metal1), D (Metal2), G (Metal1).  Bulk: a tap the caller places (ptap near an
    NMOS, an ntap inside a PMOS's NWell, which the caller overlaps with this one)."""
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
    if gate_side not in ("top", "bottom"):
        raise ValueError("gate_side is 'top' or 'bottom'")
    cell = gdstk.Cell(_name("nmos" if kind == NMOS else "pmos", w=float(w), l=float(l), ng=ng,
                            g=gate_side[0], d=int(dummies)))
    cv = Canvas(cell, mirror_y=gate_side == "bottom")
    m1e = rule("M1.c1")
    strap = a + 2 * m1e                          # Metal1 over one contact column
    sd_end = max(cc + a + cf, rule("Act.c"))     # outer source/drain extension
    sd_mid = 2 * cf + a                          # diffusion between two fingers
    gate_x = [_r(sd_end + i * (l + sd_mid)) for i in range(ng)]
    activ = cv.rect("Activ", (0, 0, _r(2 * sd_end + ng * l + (ng - 1) * sd_mid), wf))
    col_x = [cc] + [_r(gx + l + cf) for gx in gate_x]

    # gate: fingers joined by a poly bar beyond Activ, contacted there (never over Activ)
    bar_gap = max(rule("Gat.c"), rule("Cnt.e") - rule("Cnt.d"))
    bar = (gate_x[0], _r(wf + bar_gap), _r(gate_x[-1] + l), _r(wf + bar_gap + a + 2 * rule("Cnt.d")))
    for gx in gate_x:
        cv.rect("GatPoly", (gx, -rule("Gat.c"), _r(gx + l), bar[1]))
    cv.rect("GatPoly", bar)
    g_cuts = cut_array(cv, "Cont", grow(bar, -rule("Cnt.d")))
    g_m1 = with_min_area(grow(union(*g_cuts), m1e), "Metal1")
    cv.rect("Metal1", g_m1)
    if dummies:
        for x in (-rule("Gat.d") - l, activ[2] + rule("Gat.d")):
            cv.rect("GatPoly", (_r(x), -rule("Gat.c"), _r(x + l), _r(wf + rule("Gat.c"))))

    # source/drain contact columns
    straps = []
    for x in col_x:
        cuts = [cv.rect("Cont", (x, y, _r(x + a), _r(y + a))) for y in _fit(cc, wf - cc, a, rule("Cnt.b"))]
        straps.append((_r(x - m1e), _r(cuts[0][1] - m1e), _r(x + a + m1e), _r(cuts[-1][3] + m1e)))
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
        vx = _r(d[0] + snap_down((strap - v1.size) / 2))
        vy = _r(d[3] - v1.enc_below - v1.size)
        cv.rect("Via1", (vx, vy, _r(vx + v1.size), _r(vy + v1.size)))
        cv.rect("Metal2", (d[0], _r(vy - v1.enc_above), d[2], d_bus[3]))
    cv.rect("Metal2", with_min_area(d_bus, "Metal2"))

    # implants and wells
    tgo = max(rule("TGO.a"), rule("TGO.c"))
    act = (0, 0, activ[2], wf)
    cv.rect("ThickGateOx", grow(act, tgo))
    if kind == PMOS:
        cv.rect("pSD", grow(act, max(rule("pSD.c"), rule("pSD.i1") - sd_end), max(rule("pSD.c"), rule("pSD.i1"))))
        cv.rect("NWell", grow(act, rule("NW.c1")))
    return Device(cell, {"S": cv.port("S", "Metal1", s_bus), "D": cv.port("D", "Metal2", d_bus),
                         "G": cv.port("G", "Metal1", g_m1)})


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
@cache
def poly_resistor(w: float, l: float, kind: str = "rppd") -> Device:
    """rppd (pSD) or rhigh (pSD + nSD) poly resistor, body w x l um along x, contact heads
    at both ends.  The LVS deck takes the body as PolyRes AND EXTBlock AND pSD AND SalBlock
    (plus nSD for rhigh): W is the body edge shared with the heads, L the SalBlock length.
    Its third terminal is the substrate under it.  Ports A (left), B (right), Metal1."""
    if kind not in ("rppd", "rhigh"):
        raise ValueError("kind is rppd or rhigh")
    r = "Rppd" if kind == "rppd" else "Rhi"
    w_min, l_min = rule(f"{r}.a"), rule("Rppd.e" if kind == "rppd" else "Rhi.f")
    if w < w_min - 1e-9 or l < l_min - 1e-9 or not (on_grid(w) and on_grid(l)):
        raise ValueError(f"{kind}: w={w} um >= {w_min}, l={l} um >= {l_min}, both on grid")
    cell = gdstk.Cell(_name(kind, w=float(w), l=float(l)))
    cv = Canvas(cell)
    a, cd, m1e = rule("Cnt.a"), rule("Cnt.d"), rule("M1.c1")
    sal_cont = rule(f"{r}.c" if kind == "rppd" else "Rhi.d")   # exact SalBlock-to-Cont distance
    head = sal_cont + a + cd
    poly = (-head, 0, l + head, w)
    cv.rect("GatPoly", poly)
    cv.rect("PolyRes", (0, 0, l, w))
    cv.rect("SalBlock", (0, -rule("Sal.c"), l, w + rule("Sal.c")))
    enc = rule(f"{r}.b") if kind == "rppd" else rule("Rhi.c")
    cv.rect("pSD", grow(poly, enc))
    if kind == "rhigh":
        cv.rect("nSD", grow(poly, enc))               # identical to pSD (Rhi.b)
    cv.rect("EXTBlock", grow(poly, rule(f"{r}.d" if kind == "rppd" else "Rhi.e")))
    ports = {}
    for name, x in (("A", -sal_cont - a), ("B", l + sal_cont)):
        cuts = [cv.rect("Cont", (x, y, _r(x + a), _r(y + a))) for y in _fit(cd, w - cd, a, rule("Cnt.b"))]
        pad = grow(union(*cuts), m1e)
        pad = with_min_area(pad, "Metal1", along_x=False)
        cv.rect("Metal1", pad)
        ports[name] = cv.port(name, "Metal1", pad)
    return Device(cell, ports)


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
