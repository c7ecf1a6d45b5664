"""Over-the-cell router for blquad's analog cells: every net gets one horizontal trunk on
Metal4 and, from each of its terminals, a vertical column on Metal3 that rises from the
terminal through a via stack (Metal1/Metal2 ports get a Metal2 landing) and meets the
trunk with a Via3.  Nets are routed one at a time against everything already drawn (device
metal, straps, earlier nets), kept in a spatial index with the net each shape carries:
shapes of different nets keep the wide-line space, shapes of one net may touch.

It serves cells of a few tens of nets (the LDO cells); it does not rip up: a net that
finds no trunk height where all its columns fit raises NoRoom, and the caller spreads its
placement and tries again."""
from __future__ import annotations

import math
from collections import defaultdict
from dataclasses import dataclass, field

import gdstk

from . import devices as dv
from .tech import layer, rule, snap, snap_down, snap_up, tech

STEP = 0.05          # search step of column x and trunk y (um)
MAX_OPTIONS = 60     # column positions tried per terminal, nearest its port first


class NoRoom(RuntimeError):
    """A net found no trunk height where all its columns fit."""

    def __init__(self, msg: str, net: str | None = None):
        super().__init__(msg)
        self.net = net


def space(metal: str) -> float:
    """Space kept between shapes on a metal: the wide-line rule, so any width may meet any."""
    return {"Metal1": rule("M1.e"), "TopMetal1": rule("TM1.b")}.get(metal, rule("Mn.e"))


def _r(x: float) -> float:
    return round(x, 6)


def _gap(a: dv.Box, b: dv.Box) -> float:
    """Euclidean distance between two boxes (0 when they touch or overlap)."""
    dx = max(0.0, b[0] - a[2], a[0] - b[2])
    dy = max(0.0, b[1] - a[3], a[1] - b[3])
    return math.hypot(dx, dy) if dx and dy else dx + dy


# --------------------------------------------------------------------------- spatial index
class ShapeIndex:
    """Rectangles per metal with the net each carries (None: unknown, clashes with all)."""

    BIN = 4.0

    def __init__(self):
        self.bins: dict = defaultdict(list)

    def _keys(self, metal: str, b: dv.Box, grow: float = 0.0):
        i0, i1 = math.floor((b[0] - grow) / self.BIN), math.floor((b[2] + grow) / self.BIN)
        j0, j1 = math.floor((b[1] - grow) / self.BIN), math.floor((b[3] + grow) / self.BIN)
        return [(metal, i, j) for i in range(i0, i1 + 1) for j in range(j0, j1 + 1)]

    def copy(self) -> "ShapeIndex":
        c = ShapeIndex()
        c.bins = defaultdict(list, {k: list(v) for k, v in self.bins.items()})
        return c

    def add(self, metal: str, b: dv.Box, net: str | None) -> None:
        item = (tuple(b), net)
        for k in self._keys(metal, b):
            self.bins[k].append(item)

    def clash(self, metal: str, b: dv.Box, net: str | None) -> bool:
        """Would a shape `b` of `net` break the space to (or short) anything indexed?"""
        sp = space(metal)
        for k in self._keys(metal, b, sp):
            for other, n in self.bins.get(k, ()):
                g = _gap(b, other)
                if g <= 1e-9:
                    if n is None or n != net:
                        return True
                elif g < sp - 1e-9:
                    return True
        return False

    def touching(self, metal: str, b: dv.Box) -> list[tuple]:
        """(box, net) of every indexed shape on `metal` that touches or overlaps b."""
        out = {(o, n) for k in self._keys(metal, b) for o, n in self.bins.get(k, ()) if _gap(b, o) <= 1e-9}
        return sorted(out, key=lambda i: (i[0], str(i[1])))

    def nets_at(self, metal: str, b: dv.Box) -> set:
        return {n for k in self._keys(metal, b) for o, n in self.bins.get(k, ()) if _gap(b, o) <= 1e-9}

    def free_span(self, metal: str, x0: float, x1: float, y: float, net: str, lo: float, hi: float) -> tuple:
        """The y interval around y in which a vertical line x0..x1 of `net` keeps the space
        to everything else indexed (shapes of the net that it overlaps do not block)."""
        sp = space(metal)
        down, up = lo, hi
        for k in self._keys(metal, (x0, lo, x1, hi), sp):
            for o, n in self.bins.get(k, ()):
                if o[0] >= x1 + sp or o[2] <= x0 - sp:
                    continue
                if n is not None and n == net and o[0] < x1 and o[2] > x0:
                    continue
                if o[1] - sp >= y:
                    up = min(up, o[1] - sp)
                elif o[3] + sp <= y:
                    down = max(down, o[3] + sp)
                else:
                    return (y, y - 1.0)             # blocked at y itself
        return (down, up)


def index_cell(cell: gdstk.Cell, ports: list[dv.Port], nets: dict[str, str],
               metals=("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")) -> ShapeIndex:
    """Index every metal rectangle of a (flattened) cell; a rectangle touching a port whose
    name `nets` maps to a net carries that net, any other carries None."""
    idx = ShapeIndex()
    by_metal = defaultdict(list)
    for p in ports:
        if p.name in nets:
            by_metal[p.metal].append((p.box, nets[p.name]))
    for m in metals:
        num, dt = layer(m)
        for poly in cell.get_polygons(layer=num, datatype=dt):
            (x0, y0), (x1, y1) = poly.bounding_box()
            b = (_r(x0), _r(y0), _r(x1), _r(y1))
            owners = {n for pb, n in by_metal[m] if dv._gap(b, pb) <= 1e-9}
            idx.add(m, b, owners.pop() if len(owners) == 1 else None)
    return idx


# --------------------------------------------------------------------------- terminals
@dataclass
class Terminal:
    """One connection point of a net: a port's metal box; its column may stand anywhere
    its port metal can be stretched to (along the port's own band, up to `stretch` um)."""
    key: str
    net: str
    metal: str
    box: dv.Box
    stretch: float = 3.0

    @property
    def yc(self) -> float:
        return snap((self.box[1] + self.box[3]) / 2)


@dataclass
class Riser:
    """The shapes that lift a terminal to its column at x (all on the net)."""
    x: float
    shapes: list = field(default_factory=list)      # (metal, box)
    cuts: list = field(default_factory=list)        # (cut layer, box)


def _via_box(cut: str, x: float, y: float) -> dv.Box:
    h = dv.cut_rule(cut).size / 2
    return (_r(x - h), _r(y - h), _r(x + h), _r(y + h))


def _footprint(width: float) -> float:
    """Width of a column's via landing: one via with end caps, or the net width."""
    return max(width, snap_up(rule("V1.a") + 2 * max(rule("V1.c1"), rule("M2.c1"), rule("Vn.c1"))))


def _landing_h(fp: float) -> float:
    return snap_up(max(rule("Vn.a") + 2 * rule("Vn.c1"), dv.metal_min_area("Metal2") / fp))


def risers(t: Terminal, width: float, idx: ShapeIndex, x_lo: float, x_hi: float) -> list[Riser]:
    """Every way (nearest the port first) of lifting terminal t to a Metal3 column at x
    within [x_lo, x_hi] that clashes with nothing indexed."""
    fp = _footprint(width)
    h = fp / 2 if t.metal != "Metal4" else rule("Vn.a") / 2 + rule("Vn.c1")
    lo = max(x_lo + fp / 2, t.box[0] - t.stretch + h)
    hi = min(x_hi - fp / 2, t.box[2] + t.stretch - h)
    cx = (t.box[0] + t.box[2]) / 2
    xs = sorted((snap(lo + i * STEP) for i in range(int((hi - lo) / STEP + 1e-9) + 1)), key=lambda x: (abs(x - cx), x))
    out = []
    for x in xs:
        r = _riser_at(t, x, fp, idx)
        if r is not None:
            out.append(r)
            if len(out) >= MAX_OPTIONS:
                break
    return out


def _riser_at(t: Terminal, x: float, fp: float, idx: ShapeIndex) -> Riser | None:
    h, y = fp / 2, t.yc
    band = (min(t.box[0], _r(x - h)), t.box[1], max(t.box[2], _r(x + h)), t.box[3])
    if t.metal in ("Metal1", "Metal2", "Metal3"):
        if idx.clash(t.metal, band, t.net):
            return None
    r = Riser(x, [(t.metal, band)] if t.metal != "Metal4" else [])
    if t.metal == "Metal4":         # one Via3 under the port, its end caps inside it
        e = rule("Vn.a") / 2 + rule("Vn.c1")
        if not (t.box[0] + e <= x <= t.box[2] - e):
            return None
        r.cuts.append(("Via3", _via_box("Via3", x, y)))
        return r
    if t.metal == "Metal1":
        r.cuts.append(("Via1", _via_box("Via1", x, y)))
        lh = _landing_h(fp)
        top = _r(y + rule("V1.a") / 2 + rule("Vn.c"))
        for y0 in (_r(top - lh), _r(y - rule("V1.a") / 2 - rule("Vn.c"))):      # hanging down, or up
            land = (_r(x - h), y0, _r(x + h), _r(y0 + lh))
            if not idx.clash("Metal2", land, t.net):
                r.shapes.append(("Metal2", land))
                break
        else:
            return None
    if t.metal in ("Metal1", "Metal2"):
        r.cuts.append(("Via2", _via_box("Via2", x, y)))
    return r


def column_box(x: float, y0: float, y1: float, width: float) -> dv.Box:
    """The Metal3 column from a riser at y0 to a trunk at y1, with end caps over both vias
    (over the whole trunk, as wide as the column) and at least the minimum area."""
    cap = rule("Vn.a") / 2 + rule("Vn.c1")
    ends = sorted([(y0, cap), (y1, max(cap, width / 2))])
    lo, hi = ends[0][0] - ends[0][1], ends[1][0] + ends[1][1]
    short = max(0.0, dv.metal_min_area("Metal3") / width - (hi - lo)) / 2
    return (_r(x - width / 2), snap_down(lo - short), _r(x + width / 2), snap_up(hi + short))


def trunk_box(xs: list[float], y: float, width: float, reach: tuple = ()) -> dv.Box:
    """The Metal4 trunk over all its columns (and out to the x values in `reach`)."""
    ext = rule("Vn.a") / 2 + rule("Vn.c1")
    lo = min([x - width / 2 - ext for x in xs] + list(reach))
    hi = max([x + width / 2 + ext for x in xs] + list(reach))
    short = max(0.0, dv.metal_min_area("Metal4") / width - (hi - lo)) / 2
    return (snap_down(lo - short), _r(y - width / 2), snap_up(hi + short), _r(y + width / 2))


# --------------------------------------------------------------------------- router
@dataclass
class NetSpec:
    net: str
    terminals: list
    width: float
    reach: tuple = ()          # x values the trunk must reach (a pin at the cell edge)


class Router:
    """Routes nets one by one inside `bounds` (x0, y0, x1, y1) over an index of obstacles and
    draws them into a canvas."""

    def __init__(self, cv: dv.Canvas, idx: ShapeIndex, bounds: dv.Box):
        self.cv, self.idx, self.bounds = cv, idx, bounds
        self.trunks: dict[str, dv.Box] = {}

    def route(self, nets: list[NetSpec], first: list[str] = ()) -> None:
        """Nets in `first` first (in that order), then wide and many-terminal nets: they
        have the fewest ways through."""
        rank = {n: i for i, n in enumerate(first)}
        for spec in sorted(nets, key=lambda s: (rank.get(s.net, len(rank)), -s.width, -len(s.terminals), s.net)):
            self.route_net(spec)

    def route_net(self, spec: NetSpec) -> dv.Box:
        """One net: the risers of every terminal, then the trunk height nearest the
        terminals at which every terminal's column fits, and the trunk there."""
        x0, y0, x1, y1 = self.bounds
        options = {}
        ext = rule("Vn.a") / 2 + rule("Vn.c1")          # the column's end cap at the riser
        for t in spec.terminals:
            opts = []
            for r in risers(t, spec.width, self.idx, x0, x1):
                lo, hi = self.idx.free_span("Metal3", r.x - spec.width / 2, r.x + spec.width / 2, t.yc, spec.net, y0, y1)
                if lo + ext - 1e-9 <= t.yc <= hi - ext + 1e-9:
                    opts.append((r, lo, hi))                  # the free stretch of this column
            options[t.key] = opts
        empty = [k for k, o in options.items() if not o]
        if empty:
            raise NoRoom(f"net {spec.net}: no room for a via stack at {empty}", spec.net)
        ys = [t.yc for t in spec.terminals]
        pref = sorted(ys)[len(ys) // 2]
        lo, hi = y0 + spec.width / 2 + space("Metal4"), y1 - spec.width / 2 - space("Metal4")
        cands = sorted((snap(lo + i * STEP) for i in range(int((hi - lo) / STEP) + 1)),
                       key=lambda y: (self._detour(ys, y), abs(y - pref), y))
        for y in cands:
            picked = self._columns_at(spec, options, y)
            if picked is None:
                continue
            trunk = trunk_box([r.x for _, r in picked], y, spec.width, spec.reach)
            if self.idx.clash("Metal4", trunk, spec.net):
                continue
            self._draw(spec, picked, y, trunk)
            return trunk
        raise NoRoom(f"net {spec.net}: no trunk height where all {len(spec.terminals)} columns fit", spec.net)

    @staticmethod
    def _detour(ys: list[float], y: float) -> float:
        """Column length beyond the terminals' own span (a trunk outside it costs that)."""
        return round(max(0.0, min(ys) - y, y - max(ys)), 1)

    def _columns_at(self, spec: NetSpec, options: dict, y: float) -> list | None:
        """One riser per terminal whose column to height y clashes with nothing, nor with
        the columns already picked for this net; None if a terminal has none."""
        picked, placed = [], []
        for t in sorted(spec.terminals, key=lambda t: len(options[t.key])):     # the least free first
            for r, lo, hi in options[t.key]:
                col = column_box(r.x, t.yc, y, spec.width)
                if col[1] < lo - 1e-9 or col[3] > hi + 1e-9:
                    continue
                # columns and landings of one net keep apart too: overlapping ones would
                # merge their vias into odd shapes
                if any(_gap(col, c) < space("Metal3") for c in placed):
                    continue
                if any(_gap(s, c) < space(m) for m, s in r.shapes for _, p in picked
                       for mm, c in p.shapes if mm == m):
                    continue
                picked.append((t, r))
                placed.append(col)
                break
            else:
                return None
        return picked

    def _draw(self, spec: NetSpec, picked: list, y: float, trunk: dv.Box) -> None:
        for t, r in picked:
            if t.metal == "Metal4" and dv._gap(trunk, t.box) <= 1e-9:
                continue            # the trunk runs on the port itself: no column
            if t.metal == "Metal4" and self.idx.nets_at("Metal3", r.cuts[0][1]) == {spec.net}:
                r.cuts = []         # a strap of the net lies under the port: land on it
            for m, b in r.shapes:
                self.cv.rect(m, b)
                self.idx.add(m, b, spec.net)
            for cut, b in r.cuts:
                self.cv.rect(cut, b)
            col = column_box(r.x, t.yc, y, spec.width)
            self.cv.rect("Metal3", col)
            self.idx.add("Metal3", col, spec.net)
            # Via3 where the column crosses the trunk (both as wide as the net)
            cross = (_r(r.x - spec.width / 2), trunk[1], _r(r.x + spec.width / 2), trunk[3])
            dv.cut_array(self.cv, "Via3", dv.grow(cross, -rule("Vn.c")))
        self.cv.rect("Metal4", trunk)
        self.idx.add("Metal4", trunk, spec.net)
        self.trunks[spec.net] = trunk


def route_with_retries(cv: dv.Canvas, idx: ShapeIndex, bounds: dv.Box, nets: list[NetSpec],
                       tries: int = 12) -> tuple[gdstk.Cell, "Router", list[str]]:
    """Route into a copy of the cell; a net that finds no room goes first in the next try
    (no rip-up inside a try).  Returns the routed cell, its router and the order used."""
    first: list[str] = []
    for _ in range(tries):
        cell = cv.cell.copy(cv.cell.name)
        router = Router(dv.Canvas(cell), idx.copy(), bounds)
        try:
            router.route(nets, first)
            return cell, router, first
        except NoRoom as e:
            if e.net in first:
                first.remove(e.net)
            first.insert(0, e.net)
            last = e
    raise NoRoom(f"no routing after {tries} orders; last: {last}", last.net)


# --------------------------------------------------------------------------- spines (block level)
# Between abutted cells whose pins sit on their edges: every net of a channel gets one
# vertical spine, and each of its pins a horizontal stub from the pin to the spine (or the
# spine crosses the pin's own metal, where the cell leaves the spine's metal free above
# it).  Spines and stubs lie on different metals, so stubs cross other nets' spines freely;
# everything is checked against the same ShapeIndex as the cell router's.

@dataclass
class Tap:
    """A pin of a net on a cell edge: its metal and box (the port and, if the cell runs the
    net out to the edge, that run-out), and the stub metals to try, in order (each entry a
    tuple of metals drawn on top of each other: parallel conductors)."""
    key: str
    net: str
    metal: str
    box: dv.Box
    stubs: tuple = (("Metal4",),)


def _stack_between(a: str, b: str) -> list[str]:
    s = tech()["metal_stack"]
    i, j = sorted((s.index(a), s.index(b)))
    return s[i:j + 1]


def via_region(b: dv.Box, cut: str = "Via3") -> dv.Box | None:
    """Where the cuts go inside a box that both metals of the via cover.  Via2..Via4: the
    end-cap enclosure (Vn.c1) along each axis the box is wide enough for, the plain
    enclosure (Vn.c) across a narrower one (the end caps then lie along the other axis);
    TopVia1: its enclosures all round.  None when not even one cut fits."""
    if cut == "TopVia1":
        r = dv.cut_rule(cut)
        g = dv.grow(b, -max(r.enc_below, r.enc_above))
        ok = min(dv.width(g), dv.height(g)) >= r.size - 1e-9
        return tuple(snap_up(v) if k < 2 else snap_down(v) for k, v in enumerate(g)) if ok else None
    a, cap, enc = rule("Vn.a"), rule("Vn.c1"), rule("Vn.c")
    out = list(b)
    capped = False
    for lo, hi in ((0, 2), (1, 3)):
        size = b[hi] - b[lo]
        e = cap if size >= a + 2 * cap - 1e-9 else enc
        capped = capped or e == cap
        if size < a + 2 * e - 1e-9:
            return None
        out[lo], out[hi] = snap_up(b[lo] + e), snap_down(b[hi] - e)
    return tuple(out) if capped and out[2] - out[0] >= a - 1e-9 and out[3] - out[1] >= a - 1e-9 else None


def via_shapes(lower: str, upper: str, b: dv.Box, along_y: bool = True) -> tuple[list, list] | None:
    """Metals and cuts joining `lower` to `upper` over box b: each cut of the stack fills
    its via_region(b); a metal between the two is a landing on b, stretched (along y, or x)
    to its minimum area.  None if a cut does not fit."""
    metals = _stack_between(lower, upper)
    cuts = [(tech()["via_below"][m], via_region(b, tech()["via_below"][m])) for m in metals[1:]]
    if any(r is None for _, r in cuts):
        return None
    shapes = [(m, dv.with_min_area(b, m, along_x=not along_y)) for m in metals[1:-1]]
    return shapes, cuts


def cuts_clash(idx: ShapeIndex, cuts: list) -> bool:
    """Would these cut arrays come closer than the large-array cut space to cut arrays
    indexed (even of one net: two arrays in one place would merge into odd cuts) or to each
    other?  Repeats of one array count once."""
    mine = [(c, r) for i, (c, r) in enumerate(cuts) if (c, r) not in cuts[:i]]
    for i, (c, r) in enumerate(mine):
        sp = dv.cut_rule(c).space_big
        if idx.touching(c, dv.grow(r, sp)) or any(c == c2 and _gap(r, r2) < sp - 1e-9 for c2, r2 in mine[i + 1:]):
            return True
    return False


@dataclass
class Spine:
    net: str
    box: dv.Box
    metal: str
    shapes: list        # (metal, box) of the spine, stubs and landings
    cuts: list          # (cut, region)


class SpineRouter:
    """Spines of nets, one net at a time, at the first candidate x (and, at each x, the
    first of the spine metals offered) where the spine and all its stubs clash with nothing
    indexed."""

    def __init__(self, cv: dv.Canvas, idx: ShapeIndex, metal: str):
        self.cv, self.idx, self.metal = cv, idx, metal
        self.spines: dict[str, Spine] = {}

    def route(self, net: str, taps: list[Tap], width: float, xs, metals: tuple = (), name: str | None = None) -> Spine:
        """The spine of `net` (kept as spines[name or net]) on the first of `metals` (default:
        the router's metal) that fits at the first x of `xs` where any fits."""
        for x in xs:
            for m in metals or (self.metal,):
                s = self.try_at(net, taps, width, x, m)
                if s is not None:
                    self.draw(s)
                    self.spines[name or net] = s
                    return s
        raise NoRoom(f"net {net}: no spine position where all {len(taps)} pins reach it", net)

    def try_at(self, net: str, taps: list[Tap], width: float, x: float, metal: str | None = None) -> Spine | None:
        metal = metal or self.metal
        sx = (_r(x - width / 2), _r(x + width / 2))
        shapes, cuts, spans = [], [], []
        for t in taps:
            got = self._reach(t, sx, metal)
            if got is None:
                return None
            s, c, span = got
            shapes += s
            cuts += c
            spans.append(span)
        box = (sx[0], min(a for a, _ in spans), sx[1], max(b for _, b in spans))
        if self.idx.clash(metal, box, net) or cuts_clash(self.idx, cuts):
            return None
        return Spine(net, box, metal, shapes + [(metal, box)], cuts)

    def _reach(self, t: Tap, sx: tuple, metal: str) -> tuple | None:
        """Shapes joining tap t to a spine at x range sx, the first option that clashes with
        nothing; returns (shapes, cuts, (y0, y1) the spine must cover)."""
        b = t.box
        if sx[0] < b[2] and b[0] < sx[1]:                 # the spine crosses the pin's metal
            cross = (max(sx[0], b[0]), b[1], min(sx[1], b[2]), b[3])
            v = via_shapes(t.metal, metal, cross)
            if v is not None and not any(self.idx.clash(m, s, t.net) for m, s in v[0]):
                return v[0], v[1], (b[1], b[3])
        yc = (b[1] + b[3]) / 2
        wide = sx[1] - sx[0]
        # a stub as tall as the spine is wide (it carries the same current), or as its pin
        heights = sorted({max(dv.height(b), wide), dv.height(b)}, reverse=True)
        for metals in t.stubs:
            for h in heights:
                got = self._stub(t, metals, sx, yc, h, metal)
                if got is not None:
                    return got
        return None

    def _stub(self, t: Tap, metals: tuple, sx: tuple, yc: float, h: float, spine: str) -> tuple | None:
        b = t.box
        y0, y1 = snap_down(yc - h / 2), snap_up(yc + h / 2)
        overlap = min(dv.width(b), 1.0)                    # the stub's landing on the pin
        if sx[1] <= b[0]:
            stub = (sx[0], y0, _r(b[0] + overlap), y1)
            land = (b[0], b[1], _r(b[0] + overlap), b[3])
        elif sx[0] >= b[2]:
            stub = (_r(b[2] - overlap), y0, sx[1], y1)
            land = (_r(b[2] - overlap), b[1], b[2], b[3])
        else:
            return None                                   # the spine over part of the pin only
        stack = tech()["metal_stack"]
        metals = sorted(metals, key=stack.index)
        near = min(metals, key=lambda m: abs(stack.index(m) - stack.index(spine)))
        joins = [(t.metal, m, land, False) for m in metals if m != t.metal]       # pin to stub
        joins += [(a, c, (sx[0], y0, sx[1], y1), True) for a, c in zip(metals, metals[1:])]  # parallel stubs
        joins.append((near, spine, (sx[0], y0, sx[1], y1), True))                 # stub to spine
        shapes, cuts = [(m, stub) for m in metals], []
        for lo, hi, box, along_y in joins:
            v = via_shapes(lo, hi, box, along_y)
            if v is None:
                return None
            shapes += v[0]
            cuts += v[1]
        if any(self.idx.clash(m, s, t.net) for m, s in shapes):
            return None
        return shapes, cuts, (y0, y1)

    def draw(self, s: Spine) -> None:
        for m, b in s.shapes:
            self.cv.rect(m, b)
            self.idx.add(m, b, s.net)
        for cut, b in s.cuts:
            if (cut, b) in s.cuts[:s.cuts.index((cut, b))]:
                continue
            dv.cut_array(self.cv, cut, b)
            self.idx.add(cut, b, s.net)
