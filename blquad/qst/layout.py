"""Layout of the quaternary Schmitt trigger core `qst`, drawn from its netlist.

The layout is a pure function of netlist.library(z) and floorplan.yaml: every device size
comes from the netlist's Mos objects, so a new sizing regenerates a matching layout.

Leaf cells (one per netlist subcircuit, same names, so the kit's LVS compares the
hierarchy) are drawn like standard cells on one vertical plan (`Template`): a ptap rail (the
NMOS bulk net), the NMOS row, an ntap rail (the PMOS bulk net) at the foot of an NWell band,
the PMOS row in that band.  The ptap rail and the NWell band run edge to edge, so abutted
leaves continue each other's rail and well; a leaf carries its own ties, so its bulk nets
are its own ports (it is LVS-clean on its own).  Routing is over the leaf: each device
terminal rises through a via stack to a vertical Metal3 column, each net runs on one
horizontal Metal4 track, the tracks packed against the ptap rail, so that the Metal4 over
the PMOS row stays free for the top level.

Wells are drawn a level up, per group: consecutive leaves of a row whose NMOS share one
bulk net and whose PMOS share one NWell net.  NMOS on vss sit in the substrate; the others
get one isolated p-well for the whole group (nBuLay under it, an NWell ring on the PMOS
bulk net that closes on the leaves' NWell band).  Groups keep the kit's well spacings from
each other (NW.b1, NBL.c, NBL.d, NBL.e) or share their ring when their nets agree.

Top cell `qst`: one row of groups (or two, the second mirrored so that the NWell bands face
each other and merge where their nets agree).  qst's ports are Metal4 tracks across the
whole width; the power ports (wide, for the 1 mA peaks of the output switches) run at the
heights of `rail_plan`, on the switch block's own power tracks.  The other top-level nets
run over the cells: a vertical Metal5 column from each leaf port track to one horizontal
Metal4 track per net, in the Metal4 the leaves leave free.  A substrate guard ring (vss)
goes around everything; the cell area is the prBoundary rectangle."""
from __future__ import annotations

import dataclasses
import math
import sys
import time
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import gdstk
import yaml

from .. import pdk
from ..layout import devices as dv, route, verify
from ..layout.tech import layer, rule, snap, snap_down, snap_up, tech
from ..netlist import Inst, Mos, Subckt
from . import netlist
from .sizing import QstSizes

HERE = Path(__file__).resolve().parent
FLOORPLAN_FILE = HERE / "floorplan.yaml"
OUT_DIR = Path(__file__).resolve().parents[2] / "build" / "layout" / "qst"
FAULTS = ("mis_size", "short", "open", "spacing")

# The kit's DRC deck generates nBuLay under every NWell wider than about 3 um, 1.0 um inside
# its edges (ihp-sg13g2.drc: nwell sized -1.495 um then +0.495 um); NBL.c and NBL.d also
# apply to that buried layer.
GEN_NBL_INSET = 1.0


@lru_cache(maxsize=1)
def floorplan() -> dict:
    return yaml.safe_load(FLOORPLAN_FILE.read_text())


class NoRoom(RuntimeError):
    """The routing columns or tracks do not fit: the caller widens the cell and retries."""


# --------------------------------------------------------------------------- rule-derived sizes
def _via_endcap() -> float:
    return max(rule("V1.c1"), rule("M2.c1"), rule("Vn.c1"))


def _pad_w() -> float:
    """Width of a via landing that needs end caps along x (one via plus two end caps)."""
    return rule("V1.a") + 2 * _via_endcap()


WIDE_LINE = 0.39      # Mn.e applies to lines wider than this (kit rule text, beol Mn.e)


def _space(w1: float, w2: float) -> float:
    """Metal space between two parallel lines (the wide-line rule when either is wide)."""
    return max(rule("Mn.e") if max(w1, w2) > WIDE_LINE else rule("Mn.b"), rule("M1.b"))


def _side_enclosure() -> float:
    """Enclosure of a via by a signal-width line on its long sides (the line's margin over
    the via; only Vn.c = 0.005 is required)."""
    return snap_down((floorplan()["route"]["width"] - rule("Vn.a")) / 2)


def _stack(lo: str, hi: str) -> list[str]:
    s = tech()["metal_stack"]
    return s[s.index(lo):s.index(hi) + 1]


def apart(a: str, b: str) -> bool:
    """Are nets a and b to be kept `route.apart.distance` apart (floorplan)?  The comparator
    input and output: their coupling drives the ramp into the output against every flip."""
    return a != b and {a, b} in [set(p) for p in floorplan()["route"].get("apart", {}).get("nets", [])]


def apart_distance() -> float:
    return floorplan()["route"]["apart"]["distance"]


def _clearance(n1: str, w1: float, n2: str, w2: float) -> float:
    """Space between parallel lines of two nets: the metal rule, more between nets kept apart."""
    return max(_space(w1, w2), apart_distance() if apart(n1, n2) else 0.0)


# --------------------------------------------------------------------------- router
@dataclass
class Terminal:
    """One connection point of a net: a port metal box and where its column may stand."""
    key: str
    net: str
    metal: str
    box: dv.Box
    spans: list                  # intervals (x0, x1) the column's footprint must stay in
    width: float
    x: float | None = None
    owner: object = None         # top level: the instance the port belongs to

    @property
    def landing(self) -> bool:
        """Device/tap ports (Metal1/2) need a via landing with end caps along x."""
        return self.metal in ("Metal1", "Metal2")

    @property
    def footprint(self) -> float:
        return max(self.width, _pad_w()) if self.landing else self.width

    @property
    def yc(self) -> float:
        return dv._r((self.box[1] + self.box[3]) / 2)

    @property
    def via_h(self) -> float:
        """Height of the via row at the port: one via on a device bus, the track less its
        enclosures on a Metal4 port track."""
        return rule("V1.a") if self.landing else dv._r(dv.height(self.box) - 2 * _side_enclosure())


def assign_columns(terms: list[Terminal]) -> None:
    """x of every column, leftmost first in order of the spans' right ends (earliest
    deadline first); columns of different nets keep the metal space from each other.  A
    terminal first tries the x of a column its net already has (one above the other, the
    two columns are one line: an inverter's gates, the switches' drains)."""
    placed: list[Terminal] = []

    def free(t: Terminal, x: float, keep: bool = False) -> list[Terminal]:
        gap = lambda p: _clearance(p.net, p.width, t.net, t.width) if keep else _space(p.width, t.width)
        return [p for p in placed if (p.net != t.net or p.width != t.width or abs(p.x - x) > 1e-9)
                and abs(p.x - x) < (p.footprint + t.footprint) / 2 + gap(p) - 1e-9]

    def inside(t: Terminal, x: float) -> bool:
        return any(lo + t.footprint / 2 <= x + 1e-9 and x + t.footprint / 2 <= hi + 1e-9 for lo, hi in t.spans)

    def joins(t: Terminal, x: float) -> bool:
        """The riser shapes of t at x and of the net's terminals already there either touch
        or keep the metal space (they would otherwise make a notch of one net)."""
        t.x = x
        mine = riser_shapes(t, "Metal3")
        return all(m != n or route._gap(a, b) <= 1e-9 or route._gap(a, b) >= _space(0, 0) - 1e-9
                   for p in placed if p.net == t.net and p.x == x for n, b in riser_shapes(p, "Metal3")
                   for m, a in mine)
    for t in sorted(terms, key=lambda t: (max(s[1] for s in t.spans), t.key)):
        shared = [p.x for p in placed if p.net == t.net and p.width == t.width and inside(t, p.x)
                  and not free(t, p.x) and joins(t, p.x)]
        if shared:
            t.x = shared[0]
            placed.append(t)
            continue
        # first clear of the nets kept apart from t's, else at the metal space
        x = next((x for keep in (True, False) for x in [_first_free(t, free, keep)] if x is not None), None)
        if x is None:
            raise NoRoom(f"no column for {t.key} ({t.net}) in {t.spans}")
        t.x = x
        placed.append(t)


def _first_free(t: Terminal, free, keep: bool) -> float | None:
    """Leftmost x in t's spans where `free` finds no column in the way (keep: the apart
    distance from the nets kept apart from t's)."""
    half = t.footprint / 2
    for lo, hi in sorted(t.spans):
        x = snap_up(lo + half)
        while x + half <= hi + 1e-9:
            hit = free(t, x, keep)
            if not hit:
                return x
            x = snap_up(max(p.x + (p.footprint + t.footprint) / 2
                            + (_clearance(p.net, p.width, t.net, t.width) if keep else _space(p.width, t.width))
                            for p in hit))
    return None


@dataclass
class Track:
    net: str
    x0: float
    x1: float
    width: float
    y: float | None = None

    def box(self) -> dv.Box:
        return (self.x0, dv._r(self.y - self.width / 2), self.x1, dv._r(self.y + self.width / 2))


def assign_tracks(tracks: list[Track], candidates) -> None:
    """y of every track: the first candidate (in the order given per track) where it keeps
    the metal space (the apart distance, for nets kept apart) from every track it overlaps
    along x."""
    placed: list[Track] = []
    for t in tracks:
        for y in candidates(t):
            if all(p.x1 + _space(p.width, t.width) <= t.x0 or t.x1 + _space(p.width, t.width) <= p.x0
                   or abs(p.y - y) >= (p.width + t.width) / 2 + _clearance(p.net, p.width, t.net, t.width) - 1e-9
                   for p in placed):
                t.y = y
                placed.append(t)
                break
        else:
            raise NoRoom(f"no track for net {t.net}")


def _grid(lo: float, hi: float, step: float = 0.05) -> list[float]:
    n = math.floor((hi - lo) / step + 1e-9)
    return [snap(lo + i * step) for i in range(n + 1)]


def riser_landings(t: Terminal, vmetal: str) -> list[tuple[str, dv.Box]]:
    """The landings between the vias of a riser from the port up to the column metal at
    (t.x, port centre): each hangs below the via row and meets its metal's minimum area."""
    half = t.footprint / 2
    x0, x1 = dv._r(t.x - half), dv._r(t.x + half)
    metals = _stack(t.metal, vmetal)
    out = []
    for hi in metals[1:-1]:
        y0, y1 = _landing_y(t.yc, x1 - x0, hi)
        out.append((hi, (x0, y0, x1, y1)))
    return out


def riser_shapes(t: Terminal, vmetal: str) -> list[tuple[str, dv.Box]]:
    """The metal of a riser at t.x below the column metal: the port metal stretched to the
    landing (device and tap ports) and the landings."""
    half = t.footprint / 2
    out = []
    if t.landing:
        out.append((t.metal, (min(t.box[0], dv._r(t.x - half)), t.box[1], max(t.box[2], dv._r(t.x + half)), t.box[3])))
    return out + riser_landings(t, vmetal)


def draw_riser(cv: dv.Canvas, t: Terminal, vmetal: str) -> None:
    """From the port up to the column metal at (t.x, port centre): the port metal stretched
    to the landing, the landings and the vias."""
    half = t.footprint / 2
    x0, x1 = dv._r(t.x - half), dv._r(t.x + half)
    if t.landing:
        cv.rect(t.metal, (min(t.box[0], x0), t.box[1], max(t.box[2], x1), t.box[3]))
        vx = half - _via_endcap()
    else:
        vx = t.width / 2 - _side_enclosure()
    vh = t.via_h
    region = (dv._r(t.x - vx), dv._r(t.yc - vh / 2), dv._r(t.x + vx), dv._r(t.yc + vh / 2))
    for hi in _stack(t.metal, vmetal)[1:]:
        dv.cut_array(cv, tech()["via_below"][hi], region)
    for metal, b in riser_landings(t, vmetal):
        cv.rect(metal, b)


def column_box(t: Terminal, track: Track, vmetal: str) -> dv.Box:
    """The column of terminal t (at t.x) from its port's via row to the track, with end caps
    beyond both via rows and at least the metal's minimum area."""
    w, ext = t.width, _via_endcap()
    y_lo = min(t.yc - t.via_h / 2 - ext, track.y - track.width / 2 - ext)
    y_hi = max(t.yc + t.via_h / 2 + ext, track.y + track.width / 2 + ext)
    short = snap_up(max(0.0, dv.metal_min_area(vmetal) / w - (y_hi - y_lo)) / 2)
    return (dv._r(t.x - w / 2), snap_down(y_lo - short), dv._r(t.x + w / 2), snap_up(y_hi + short))


def draw_net(cv: dv.Canvas, terms: list[Terminal], track: Track, vmetal: str, hmetal: str,
             skip: set = frozenset()) -> None:
    """Risers, columns and the track of one net; terminals whose key is in `skip` are left
    unconnected (the planted open)."""
    for t in terms:
        if t.key in skip:
            continue
        draw_riser(cv, t, vmetal)
        cv.rect(vmetal, column_box(t, track, vmetal))
        w, e = t.width, _side_enclosure()        # vias inside the crossing of column and track
        upper = max(vmetal, hmetal, key=tech()["metal_stack"].index)
        dv.cut_array(cv, tech()["via_below"][upper],
                     (dv._r(t.x - w / 2 + e), dv._r(track.y - track.width / 2 + e),
                      dv._r(t.x + w / 2 - e), dv._r(track.y + track.width / 2 - e)))
    cv.rect(hmetal, track.box())


def track_for(net: str, terms: list[Terminal], width: float, full: tuple | None = None) -> Track:
    """A track spanning the net's columns (and `full`, for ports reached from outside)."""
    ext = _via_endcap()
    xs = [(t.x - t.width / 2 - ext, t.x + t.width / 2 + ext) for t in terms]
    if full:
        xs.append(full)
    x0, x1 = snap_down(min(a for a, _ in xs)), snap_up(max(b for _, b in xs))
    short = snap_up(max(0.0, dv.metal_min_area("Metal4") / width - (x1 - x0)) / 2)
    return Track(net, dv._r(x0 - short), dv._r(x1 + short), width)


def _landing_y(yc: float, footprint: float, metal: str) -> tuple[float, float]:
    """y extent of an intermediate via landing: from just above the via row (one via high,
    centred on yc) down until it meets the metal's minimum area."""
    top = dv._r(yc + rule("V1.a") / 2 + rule("Mn.c"))
    h = snap_up(max(rule("V1.a") + 2 * rule("Mn.c"), dv.metal_min_area(metal) / footprint))
    return dv._r(top - h), top


# --------------------------------------------------------------------------- shapes of a device
def _boxes(cell: gdstk.Cell, name: str) -> list[dv.Box]:
    num, dt = layer(name)
    out = []
    for p in cell.get_polygons(layer=num, datatype=dt):
        (a, b), (c, d) = p.bounding_box()
        out.append((dv._r(a), dv._r(b), dv._r(c), dv._r(d)))
    return out


CORE_LAYERS = ("Activ", "GatPoly", "Metal1", "Metal2")


def _core(dev: dv.Device) -> dv.Box:
    """Extent of a device's Activ, poly and metals (wells and implants left out)."""
    return dv.union(*(b for n in CORE_LAYERS for b in _boxes(dev.cell, n)))


def _reach(dev: dv.Device, names, below: bool) -> float:
    """How far the device's shapes on `names` reach below its Activ bottom (y = 0), or
    above y = 0."""
    bs = [b for n in names for b in _boxes(dev.cell, n)]
    return max(-b[1] for b in bs) if below else max(b[3] for b in bs)


def _free_spans(slot: tuple, blocks: list[tuple], space: float) -> list[tuple]:
    """Parts of the interval `slot` at least `space` away from every blocked interval."""
    spans = [slot]
    for b0, b1 in blocks:
        nxt = []
        for s0, s1 in spans:
            if b1 + space <= s0 or s1 <= b0 - space:
                nxt.append((s0, s1))
                continue
            if b0 - space > s0:
                nxt.append((s0, dv._r(b0 - space)))
            if b1 + space < s1:
                nxt.append((dv._r(b1 + space), s1))
        spans = nxt
    return [s for s in spans if s[1] > s[0]]


def _overlaps_y(b: dv.Box, y0: float, y1: float) -> bool:
    return b[1] < y1 and y0 < b[3]


def _touches(a: dv.Box, b: dv.Box) -> bool:
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


# --------------------------------------------------------------------------- leaf template
@dataclass(frozen=True)
class Template:
    """The vertical plan every leaf shares, NMOS Activ bottoms at y = 0: abutted leaves
    continue each other's ptap rail and NWell band, and one comparator cell serves every
    row and orientation."""
    ptap: float          # Activ bottom of the ptap rail (NMOS bulk) below the NMOS row
    ntap: float          # Activ bottom of the ntap rail (PMOS bulk) above the NMOS row
    p_row: float         # Activ bottom of the PMOS row
    top: float           # top edge of the leaves: NWell band and routing end here

    @property
    def bottom(self) -> float:
        """Bottom edge of the leaves: the ptap rail's pSD."""
        return dv._r(self.ptap - rule("pSD.c1"))

    @property
    def nwell(self) -> float:
        """Bottom of the NWell band around the ntap rail and the PMOS row."""
        return dv._r(self.ntap - rule("NW.e1"))


def template(nmos: list[dv.Device], pmos: list[dv.Device]) -> Template:
    """The tightest plan for these devices.  Below the NMOS: the ptap rail's pSD keeps
    pSD.j1 from the gates, its Metal1 M1.e from the source buses, its Activ Gat.d from the
    poly ends.  Above: the NWell band NW.d1 from the NMOS Activ, with the ntap rail NW.e1
    inside it, clear of the gate pads (M1.e) and poly (Gat.d); then the PMOS row as
    _pmos_row_y places it; the top clears the PMOS shapes by Mn.b and their Activ by NW.c1."""
    inset = rule("Cnt.c") - rule("M1.c1")              # a rail's Activ beyond its Metal1
    tw = dv._tap_width()
    below = max(max(_reach(d, ("GatPoly",), True) + rule("Gat.d"),
                    _reach(d, ("Metal1",), True) + rule("M1.e") - inset,
                    rule("pSD.j1") + rule("pSD.c1")) for d in nmos)
    ptap = dv._r(-snap_up(below) - tw)
    ntap = snap_up(max(max(_reach(d, ("Activ",), False) + rule("NW.d1") + rule("NW.e1"),
                           _reach(d, ("Metal1",), False) + rule("M1.e") - inset,
                           _reach(d, ("GatPoly",), False) + rule("Gat.d")) for d in nmos))
    p_row = _pmos_row_y((0.0, dv._r(ntap + inset), 0.0, dv._r(ntap + tw - inset)), pmos)
    top = snap_up(max(max(p_row + _reach(d, CORE_LAYERS, False) + rule("Mn.b"),
                          p_row + _reach(d, ("Activ",), False) + rule("NW.c1")) for d in pmos))
    return Template(ptap, ntap, p_row, top)


def rail_plan(tpl: Template) -> dict[str, float]:
    """Heights (leaf coordinates) of qst's power rails, the Metal4 tracks of the power nets
    across the whole width: from the top of the leaves down, a wide track each.  The switch
    block pins its own tracks of these nets there (the rails run on them); every other leaf
    packs its tracks against its ptap rail, far below."""
    fp = floorplan()["route"]
    w = fp["power_width"]
    top = tpl.top - rule("Mn.b") - w / 2
    return {net: snap_down(top - k * (w + _space(w, w))) for k, net in enumerate(fp["power_nets"])}


def rail_floor(tpl: Template) -> float:
    """Highest a leaf's own Metal4 may reach: below qst's rails (they run over every leaf)."""
    w = floorplan()["route"]["power_width"]
    return dv._r(min(rail_plan(tpl).values()) - w / 2 - _space(w, 0))


def _pmos_row_y(ntap_m1: dv.Box, pmos: list[dv.Device]) -> float:
    """Activ bottom of the PMOS row above the ntap rail: the pSD around the gates (pSD.i1)
    keeps pSD.d1 from the ntap Activ, the source buses keep M1.e from its Metal1."""
    inset = rule("Cnt.c") - rule("M1.c1")              # rail Activ beyond its Metal1
    ntap_top = ntap_m1[3] + inset
    s_depth = max(-d.ports["S"].box[1] for d in pmos)  # source bus below Activ
    return snap_up(ntap_top + max(rule("pSD.i1") + rule("pSD.d1"), rule("Act.b"), s_depth - inset + rule("M1.e")))


def _mos_um(m: Mos) -> tuple:
    return m.kind, round(m.w * 1e6, 4), round(m.l * 1e6, 4), m.ng


def _device(m: Mos, plan: dict) -> dv.Device:
    return dv.mos(*_mos_um(m), gate_side="top", dummies=m.name in set(plan.get("dummies", [])))


def library_template(subs: list[Subckt]) -> Template:
    """The template of every device of the leaves (as the floorplan draws them)."""
    plans = floorplan()["leaf"]
    devs = [(m.kind, _device(m, plans.get(s.name, {}))) for s in subs for m in s.items if isinstance(m, Mos)]
    return template([d for k, d in devs if k == dv.NMOS], [d for k, d in devs if k == dv.PMOS])


# --------------------------------------------------------------------------- leaf cells
@dataclass
class Leaf:
    device: dv.Device                      # ports: the Metal4 track of every port net
    outline: dv.Box                        # rails, NWell band and routing: neighbours abut here
    p_bulk: str                            # the NWell (ntap rail) net
    n_bulk: str                            # the p-well (ptap rail) net


def _single(nets: set, what: str, cell: str) -> str:
    if len(nets) != 1:
        raise ValueError(f"{cell}: {what} bulks {sorted(nets)}: a leaf holds one NWell and one p-well net")
    return next(iter(nets))


GAP_STEP = 0.25      # um: the device gap grows by this when a leaf's columns do not fit


def leaf(sub: Subckt, tpl: Template, wide_nets: frozenset = frozenset()) -> Leaf:
    """Layout of a subcircuit of Mos items; retried with wider device gaps until it routes."""
    plan = floorplan()["leaf"].get(sub.name, {})
    gap = floorplan()["route"]["device_gap"]
    for _ in range(24):
        try:
            return _draw_leaf(sub, plan, gap, wide_nets, tpl)
        except NoRoom:
            gap = dv._r(gap + GAP_STEP)     # room for more columns
    raise NoRoom(f"{sub.name}: does not route even with {gap} um between devices")


def _row(items: list[Mos], order: list[str]) -> list[Mos]:
    rank = {n: i for i, n in enumerate(order)}
    return sorted(items, key=lambda m: rank.get(m.name, len(rank) + items.index(m)))


def _draw_leaf(sub: Subckt, plan: dict, gap: float, wide_nets: frozenset, tpl: Template) -> Leaf:
    mos_items = [i for i in sub.items if isinstance(i, Mos)]
    if len(mos_items) != len(sub.items):
        raise ValueError(f"{sub.name}: a leaf holds transistors only")
    rows = {k: _row([m for m in mos_items if m.kind == k], plan.get(key, []))
            for k, key in ((dv.PMOS, "p"), (dv.NMOS, "n"))}
    p_bulk = _single({m.b for m in rows[dv.PMOS]}, "PMOS", sub.name)
    n_bulk = _single({m.b for m in rows[dv.NMOS]}, "NMOS", sub.name)
    devs = {m.name: _device(m, plan) for m in mos_items}
    cores = {n: _core(d) for n, d in devs.items()}
    xpos = _row_x(rows, cores, gap)
    ypos = {m.name: (tpl.p_row if m.kind == dv.PMOS else 0.0) for m in mos_items}
    placed_core = {n: dv.shift(cores[n], xpos[n], ypos[n]) for n in devs}
    # the outline holds the device cores gap/2 apart from it, and the PMOS NWells (NW.c1
    # around their Activ): well spaces to the neighbours count from the outline
    nwells = [dv.shift(b, xpos[m.name], ypos[m.name]) for m in rows[dv.PMOS] for b in _boxes(devs[m.name].cell, "NWell")]
    all_x = dv.union(*placed_core.values())
    x0 = snap_down(min([all_x[0] - gap / 2] + [b[0] for b in nwells]))
    x1 = snap_up(max([all_x[2] + gap / 2] + [b[2] for b in nwells]))
    outline = (x0, tpl.bottom, x1, tpl.top)

    cell = gdstk.Cell(sub.name)
    cv = dv.Canvas(cell)
    ports = {m.name: dv.place(cell, devs[m.name], xpos[m.name], ypos[m.name]) for m in mos_items}
    # the ptap rail runs edge to edge (abutted leaves continue it); the ntap rail stops
    # NW.e1 inside, so that the band's NWell ends at the outline (well spaces count from it)
    e = rule("NW.e1")
    rails = {dv.NMOS: (n_bulk, dv.draw_tap_rail(cv, "ptap", x0, x1, tpl.ptap)),
             dv.PMOS: (p_bulk, dv.draw_tap_rail(cv, "ntap", dv._r(x0 + e), dv._r(x1 - e), tpl.ntap))}
    cv.rect("NWell", (x0, tpl.nwell, x1, tpl.top))
    cv.rect("ThickGateOx", outline)
    _bridge_implant(cv, [dv.shift(b, xpos[m.name], ypos[m.name]) for m in rows[dv.PMOS] for b in _boxes(devs[m.name].cell, "pSD")])

    width_of = lambda net: floorplan()["route"]["power_width" if net in wide_nets else "width"]
    # columns stay inside the outline by half a metal space plus the end cap their tracks
    # reach beyond them: the neighbour's columns and tracks keep Mn.b
    inset = rule("Mn.b") / 2 + _via_endcap()
    lim = (dv._r(x0 + inset), dv._r(x1 - inset))
    metal = {n: [dv.shift(b, xpos[m.name], ypos[m.name]) for m in mos_items for b in _boxes(devs[m.name].cell, n)]
             for n in ("Metal1", "Metal2")}
    terms = []
    for m in mos_items:
        slot = (max(dv._r(placed_core[m.name][0] - gap / 2 + rule("Mn.b") / 2), lim[0]),
                min(dv._r(placed_core[m.name][2] + gap / 2 - rule("Mn.b") / 2), lim[1]))
        rail, rail_port = rails[m.kind]
        for pin, net in (("S", m.s), ("G", m.g), ("D", m.d)):
            p = ports[m.name][pin]
            if pin == "S" and net == rail and net not in wide_nets:
                # a source on its row's bulk net drops straight onto the rail below it
                cv.rect("Metal1", (p.box[0], rail_port.box[1], p.box[2], p.box[3]))
                continue
            terms.append(Terminal(f"{m.name}.{pin}", net, p.metal, p.box, _pin_spans(p, lim, slot, metal), width_of(net)))
    # the bulk nets reach their tracks from the rails (anywhere along them), on a signal-wide
    # column: a rail carries the ties and the sources dropped on it (gate currents); the
    # switch block's power sources are not dropped, they have wide columns of their own
    for kind, (net, port) in rails.items():
        terms.append(Terminal(f"rail.{net}", net, "Metal1", port.box, _pin_spans(port, lim, lim, metal),
                              floorplan()["route"]["width"]))

    device = dv.Device(cell)
    pinned = {n: y for n, y in rail_plan(tpl).items() if n in wide_nets}
    device.ports = _route_leaf(cv, terms, sub.ports, outline, width_of, pinned, {p_bulk, n_bulk} | set(wide_nets),
                               None if pinned else rail_floor(tpl))
    missing = set(sub.ports) - set(device.ports)
    if missing:
        raise ValueError(f"{sub.name}: ports {sorted(missing)} reach no device")
    return Leaf(device, outline, p_bulk, n_bulk)


def _bridge_implant(cv: dv.Canvas, boxes: list[dv.Box]) -> None:
    """Neighbouring PMOS in a row whose pSD lie closer than pSD.b (tight device gaps) get
    their implant joined over the gap: the deck would merge them anyway, and nothing but
    field oxide lies between two devices of a row."""
    boxes = sorted(boxes)
    for a, b in zip(boxes, boxes[1:]):
        gap = dv._r(b[0] - a[2])
        y0, y1 = max(a[1], b[1]), min(a[3], b[3])
        if 0 < gap < rule("pSD.b") and y0 < y1:
            cv.rect("pSD", (a[2], y0, b[0], y1))


def _row_x(rows: dict, cores: dict, gap: float) -> dict:
    """x of each device: cores `gap` apart, both rows centred on x = 0."""
    xpos = {}
    for row in rows.values():
        cursor = snap_down(-(sum(dv.width(cores[m.name]) for m in row) + gap * (len(row) - 1)) / 2)
        for m in row:
            xpos[m.name] = dv._r(cursor - cores[m.name][0])
            cursor = dv._r(cursor + dv.width(cores[m.name]) + gap)
    return xpos


def _route_leaf(cv: dv.Canvas, terms: list[Terminal], ports: tuple, outline: dv.Box, width_of,
                pinned: dict, full_nets: set = frozenset(), ceiling: float | None = None) -> dict:
    """Columns (Metal3) and tracks (Metal4) over the cell; a port net's track spans the
    whole cell (reached from the top level anywhere), kept Mn.b inside the outline so that
    abutted cells' tracks keep 2 Mn.b.  The tracks pack against the ptap rail side: the
    Metal4 over the PMOS row stays free for the top level; a net in `pinned` has its track
    at that height (one of qst's rails).  Returns the port tracks as pins."""
    assign_columns(terms)
    by_net: dict[str, list[Terminal]] = {}
    for t in terms:
        by_net.setdefault(t.net, []).append(t)
    edge = rule("Mn.b")
    full = (dv._r(outline[0] + edge), dv._r(outline[2] - edge))
    tracks = {n: track_for(n, ts, width_of(n), full if n in full_nets else None) for n, ts in by_net.items()}
    ceiling = dv._r(outline[3] - edge) if ceiling is None else ceiling

    def heights(t: Track) -> list[float]:
        # nearest the net's terminals first (the shortest columns: least C on the net),
        # then low: the Metal4 between the leaves' tracks and the rails is the top level's
        if t.net in pinned:
            return [pinned[t.net]]
        ys = [u.yc for u in by_net[t.net]]
        grid = _grid(outline[1] + edge + t.width / 2, ceiling - t.width / 2)
        return sorted(grid, key=lambda y: (round(sum(abs(v - y) for v in ys), 1), y))
    assign_tracks(sorted(tracks.values(), key=lambda t: (t.net not in pinned, -(t.x1 - t.x0), -t.width, t.net)), heights)
    pins = {}
    for net, t in tracks.items():
        draw_net(cv, by_net[net], t, "Metal3", "Metal4")
        if net in ports:
            pins[net] = dv.pin(cv, "Metal4", net, t.box())
    return pins


def _pin_spans(p: dv.Port, cell_x: tuple, slot: tuple, metal: dict) -> list[tuple]:
    """Where a port's column may stand: in its slot, on the free stretch of the port's own
    band that holds the port (the port metal is stretched to the column), and for a Metal1
    port with its Metal2 landing clear of every device's Metal2 (the drain buses of the
    row below reach up to the rail between the rows)."""
    yc = (p.box[1] + p.box[3]) / 2
    sp = _space(0, 0)
    others = [b for b in metal[p.metal] if not _touches(b, p.box)]
    band = [(b[0], b[2]) for b in others if _overlaps_y(b, p.box[1] - sp, p.box[3] + sp)]
    spans = [s for s in _free_spans(slot, band, sp) if s[0] <= p.box[2] and p.box[0] <= s[1]]
    if p.metal == "Metal1":
        y0, y1 = _landing_y(yc, _pad_w(), "Metal2")
        m2 = _free_spans(cell_x, [(b[0], b[2]) for b in metal["Metal2"] if _overlaps_y(b, y0 - sp, y1 + sp)], sp)
        spans = [(max(a0, b0), min(a1, b1)) for a0, a1 in spans for b0, b1 in m2 if max(a0, b0) < min(a1, b1)]
    return spans


# --------------------------------------------------------------------------- groups of leaves
@dataclass
class Placed:
    name: str                    # instance name
    leaf: Leaf
    nets: dict                   # leaf port -> qst net
    x: float = 0.0               # origin in its group's cell

    def net(self, port: str) -> str:
        return self.nets.get(port, port)


@dataclass
class Group:
    """Consecutive leaves of a row whose NMOS share one bulk net and whose PMOS one NWell
    net: one p-well (the substrate, or one isolated p-well around them all) and one NWell
    band.  Its cell holds the leaves, abutted, and the isolated p-well's nBuLay and ring."""
    members: list
    n_net: str
    p_net: str
    iso: bool
    cell: gdstk.Cell | None = None
    box: dv.Box | None = None    # extent of the leaves and wells, in the group's cell
    x: float = 0.0               # the cell's origin in qst
    y: float = 0.0
    mirror: bool = False         # flipped about x: the NWell band at the bottom

    def to_qst(self, b: dv.Box) -> dv.Box:
        if self.mirror:
            b = (b[0], -b[3], b[2], -b[1])
        return tuple(dv._r(v) for v in dv.shift(b, self.x, self.y))

    @property
    def extent(self) -> dv.Box:
        return self.to_qst(self.box)

    def reference(self) -> gdstk.Reference:
        return gdstk.Reference(self.cell, (self.x, self.y), x_reflection=self.mirror)


def groups(row: list[Placed], substrate: str) -> list[Group]:
    out: list[Group] = []
    for p in row:
        key = (p.net(p.leaf.n_bulk), p.net(p.leaf.p_bulk))
        if out and (out[-1].n_net, out[-1].p_net) == key:
            out[-1].members.append(p)
        else:
            out.append(Group([p], *key, iso=key[0] != substrate))
    return out


def iso_ring_width() -> float:
    """How far an isolated p-well's nBuLay reaches beyond its outermost Activ (the leaves'
    ptap rails): NW.f1 to the ring, the ring NWell over nBuLay nmosi.d wide, and nmosi.b."""
    return snap_up(max(rule("NW.f1") + max(rule("nmosi.d"), rule("NW.a")), rule("nmosi.b")))


def draw_group(g: Group, tpl: Template) -> None:
    """The group's cell: its leaves abutted from x = 0, and for an isolated p-well the nBuLay
    under it all and the NWell ring on its bottom and sides, closed at the top by the
    leaves' NWell band (continued over the ring)."""
    g.cell = gdstk.Cell(f"qst_group_{g.members[0].name}_{g.members[-1].name}")
    x = 0.0
    for p in g.members:
        p.x = dv._r(x - p.leaf.outline[0])
        g.cell.add(gdstk.Reference(p.leaf.device.cell, (p.x, 0)))
        x = dv._r(x + dv.width(p.leaf.outline))
    g.box = (0.0, tpl.bottom, x, tpl.top)
    if not g.iso:
        return
    cv = dv.Canvas(g.cell)
    e, f1 = iso_ring_width(), rule("NW.f1")
    g.box = (-e, dv._r(tpl.ptap - e), dv._r(x + e), tpl.top)
    cv.rect("nBuLay", g.box)
    cv.rect("NWell", (-e, g.box[1], -f1, tpl.top))
    cv.rect("NWell", (dv._r(x + f1), g.box[1], g.box[2], tpl.top))
    cv.rect("NWell", (-e, g.box[1], g.box[2], dv._r(tpl.ptap - f1)))
    cv.rect("NWell", (-e, tpl.nwell, g.box[2], tpl.top))


def well_space(a: Group, b: Group, facing: bool = False) -> tuple[float, str]:
    """Space between the well extents of two neighbouring groups and the rule that sets it:
    side by side in a row, or (facing) NWell band to NWell band across two rows, where the
    NMOS lie far apart.  One NWell net: the wells abut and merge (isolated p-wells then
    share their ring), except that a substrate group's NMOS and ptaps keep NBL.e/NBL.f
    from the other's nBuLay.  Different nets: NW.b1 between NWells, NBL.d from an nBuLay to
    an NWell, NBL.c between nBuLays (also the ones the deck generates under wide NWells)."""
    if a.p_net == b.p_net:
        if a.iso != b.iso and not facing:
            return max(rule("NBL.e"), rule("NBL.f"), rule("NW.f1")), "NBL.e"
        if a.iso and b.iso and not facing:
            # the two rings overlap into one wall, NW.a wide and NW.f1 from both p-wells' ties
            return dv._r(2 * rule("NW.f1") + max(rule("NW.a"), rule("nmosi.d")) - 2 * iso_ring_width()), "NW.a"
        return 0.0, "abut"
    if a.iso and b.iso:
        return rule("NBL.c"), "NBL.c"
    if a.iso or b.iso:
        return max(rule("NBL.d"), rule("NBL.c") - GEN_NBL_INSET), "NBL.d"
    return max(rule("NW.b1"), rule("NBL.c") - 2 * GEN_NBL_INSET), "NW.b1"


def place_rows(rows: list[list[Group]], mirrors: list[bool], tpl: Template, cut: tuple | None) -> tuple | None:
    """x of every group (rows left-aligned, neighbours well_space apart) and y of every row:
    a second row mirrored, its NWell band facing the first row's, as close as the facing
    groups' well spaces allow.  A spacing fault `cut` = (rule, um) narrows the first gap
    set by that rule; returns the two groups around it."""
    if mirrors not in ([False], [False, True]):
        raise ValueError("the floorplan has one row, or two with the second mirrored (NWell bands facing)")
    cut_pair = None
    for row in rows:
        x = 0.0
        for a, b in zip([None] + row, row):
            if a is not None:
                gap, why = well_space(a, b)
                if cut and cut_pair is None and why == cut[0]:
                    gap, cut_pair = dv._r(gap - cut[1]), (a, b)
                x = dv._r(x + gap)
            b.x = dv._r(x - b.box[0])
            x = dv._r(b.x + b.box[2])
    if cut and cut_pair is None:
        raise ValueError(f"no gap between groups is set by {cut[0]}: the spacing fault cannot be planted")
    second = rows[1] if len(rows) > 1 else []
    between = 0.0
    for a in rows[0]:
        for b in second:
            need, _ = well_space(a, b, facing=True)
            dx = max(b.x + b.box[0] - a.x - a.box[2], a.x + a.box[0] - b.x - b.box[2])
            if dx < need - 1e-9:
                between = max(between, need)
    for g in second:
        g.mirror, g.y = True, dv._r(2 * tpl.top + between)
    return cut_pair


def guard_inner(all_groups: list[Group]) -> dv.Box:
    """Where the substrate guard ring's Activ starts: around all groups, NW.f1 (and NBL.f)
    from their NWells and nBuLays, or from the ptap rails of substrate groups whose rail
    side faces it, pSD.b between the two pSDs (the leaf's edge is its rail's pSD; the
    guard's lies pSD.c1 outside its Activ)."""
    u = dv.union(*(g.extent for g in all_groups))
    well = max(rule("NW.f1"), rule("NBL.f"))
    rail = max(rule("pSD.b") + rule("pSD.c1"), rule("Act.b"))

    def need(g: Group, side: int) -> float:
        rail_side = 3 if g.mirror else 1
        return rail if side == rail_side and not g.iso else well
    m = [max(need(g, k) - abs(g.extent[k] - u[k]) for g in all_groups) for k in range(4)]
    return (snap_down(u[0] - m[0]), snap_down(u[1] - m[1]), snap_up(u[2] + m[2]), snap_up(u[3] + m[3]))


def switch_block(z_lib: dict) -> Subckt:
    """qst's own transistors (the output switches) as one block for the layout."""
    q = z_lib["qst"]
    items = tuple(i for i in q.items if isinstance(i, Mos))
    nets = []
    for m in items:
        for n in (m.d, m.g, m.s, m.b):
            if n not in nets:
                nets.append(n)
    return Subckt(floorplan()["switch_block"], tuple(nets), items)


# --------------------------------------------------------------------------- top-level routing
def route_top(by_net: dict[str, list[Terminal]], widths: dict, full: dict, fixed: dict, idx: route.ShapeIndex,
              y_range: tuple, tries: int = 12, kept: list = ()) -> dict[str, Track]:
    """A Metal4 track per net and a Metal5 column per terminal, net by net (qst's ports
    first, across the whole width, the rails at their `fixed` heights; then the wide, then
    the many-terminal nets) against everything indexed; a net that finds no room goes
    first in the next try (no rip-up inside a try).  `kept`: (net, metal, box) of the
    leaves' port tracks of nets kept apart from others; the routed shapes join them."""
    first: list[str] = []
    for _ in range(tries):
        rank = {n: i for i, n in enumerate(first)}
        order = sorted(by_net, key=lambda n: (rank.get(n, len(rank)), n not in full, -widths[n], -len(by_net[n]), n))
        trial = idx.copy()
        shapes = [list(s) for s in kept]
        try:
            tracks = {net: _route_top_net(net, by_net[net], widths[net], full.get(net), fixed.get(net), trial, y_range,
                                          shapes)
                      for net in order}
        except NoRoom as e:
            first = [e.args[1]] + [n for n in first if n != e.args[1]]
            last = e
            continue
        idx.bins = trial.bins
        return tracks
    raise NoRoom(f"qst's top level does not route after {tries} orders; last: {last.args[0]}")


def _route_top_net(net: str, terms: list[Terminal], w: float, full: tuple | None, fixed: float | None,
                   idx: route.ShapeIndex, y_range: tuple, kept: list | None = None) -> Track:
    """The track height nearest the terminals (least column beyond their span first) at
    which the track and every column fit; columns as near the terminals' median x as
    their ports allow (short tracks).  A terminal the track runs on needs no column."""
    ys = sorted(t.yc for t in terms)
    mid = ys[len(ys) // 2]
    cands = [fixed] if fixed is not None else sorted(
        _grid(snap_up(y_range[0] + w / 2), y_range[1] - w / 2),
        key=lambda y: (round(max(0.0, ys[0] - y, y - ys[-1]), 1), abs(y - mid), y))
    centres = sorted((s[0] + s[1]) / 2 for t in terms for s in t.spans)
    target = centres[len(centres) // 2]
    kept = [] if kept is None else kept
    far = [(m, b) for n, m, b in kept if apart(n, net)]
    near = lambda metal, box: any(m == metal and route._gap(box, b) < apart_distance() - 1e-9 for m, b in far)
    for y in cands:
        if full and (idx.clash("Metal4", (full[0], dv._r(y - w / 2), full[1], dv._r(y + w / 2)), net)
                     or near("Metal4", (full[0], dv._r(y - w / 2), full[1], dv._r(y + w / 2)))):
            continue
        probe = Track(net, full[0], full[1], w, y) if full else Track(net, 0.0, 0.0, w, y)
        rising = [t for t in terms if not (full and on_track(t, probe))]
        shapes: list[tuple[str, dv.Box]] = []
        for t in sorted(rising, key=lambda t: sum(s[1] - s[0] for s in t.spans)):
            got = _column_at(t, probe, target, idx, [b for m, b in shapes if m == "Metal5"], near)
            if got is None:
                break
            shapes += got
        else:
            track = track_for(net, rising, w, full)
            track.y = y
            if idx.clash("Metal4", track.box(), net) or near("Metal4", track.box()):
                continue
            for m, b in shapes + [("Metal4", track.box())]:
                idx.add(m, b, net)
                kept.append((net, m, b))
            return track
    raise NoRoom(f"no track height for net {net} where all its {len(terms)} columns fit", net)


def on_track(t: Terminal, track: Track) -> bool:
    """Does the track run on the terminal's own Metal4 (a switch-block rail under qst's)?"""
    b = track.box()
    return t.metal == "Metal4" and b[1] <= t.box[1] + 1e-9 and t.box[3] <= b[3] + 1e-9 and t.box[0] < b[2] and b[0] < t.box[2]


def _column_at(t: Terminal, probe: Track, target: float, idx: route.ShapeIndex, mine: list,
               near=lambda metal, box: False) -> list | None:
    """The first x (nearest `target`) where t's Metal5 column to the probe track, and its
    riser's landings, clash with nothing indexed nor with the net's other columns, and stay
    clear of the nets kept apart from t's (`near`); sets t.x and returns the shapes, or None."""
    half = t.footprint / 2
    xs = [x for s0, s1 in t.spans for x in _grid(snap_up(s0 + half), s1 - half)]
    for x in sorted(xs, key=lambda x: (abs(x - target), x)):
        t.x = x
        col = column_box(t, probe, "Metal5")
        shapes = [("Metal5", col)] + riser_landings(t, "Metal5")
        if any(idx.clash(m, b, t.net) or near(m, b) for m, b in shapes):
            continue
        if any(route._gap(col, c) < route.space("Metal5") for c in mine):
            continue
        return shapes
    return None


# --------------------------------------------------------------------------- top cell
@dataclass
class QstLayout:
    library: gdstk.Library
    top: gdstk.Cell
    boundary: dv.Box
    fault_window: gdstk.Cell | None = None      # the DRC fault's neighbourhood
    rows: list = field(default_factory=list)    # per row: (instance, cell, outline box in qst)
    metal5: float = 0.0                         # share of the area Metal5 covers


def layout(z: QstSizes = QstSizes(), fault: str | None = None) -> QstLayout:
    """The qst layout (optionally with one planted fault, see floorplan.yaml `faults`)."""
    if fault not in (None, *FAULTS):
        raise ValueError(f"fault is one of {FAULTS}")
    fp = floorplan()
    q, rows, tpl = _instances(z, fault)
    grouped = [groups(row, fp["substrate"]) for row in rows]
    for g in (g for row in grouped for g in row):
        draw_group(g, tpl)
    spacing = fp["faults"]["spacing"]
    cut_pair = place_rows(grouped, [r.get("mirror", False) for r in fp["rows"]], tpl,
                          (spacing["rule"], spacing["cut"]) if fault == "spacing" else None)
    all_groups = [g for row in grouped for g in row]

    top = gdstk.Cell("qst")
    cv = dv.Canvas(top)
    for g in all_groups:
        top.add(g.reference())
    g_outer, g_ports = dv.draw_tap_ring(cv, "ptap", guard_inner(all_groups), "GUARD")

    terms = _top_terminals(grouped, fp)
    power = set(fp["route"]["power_nets"])
    # qst's rails run on the switch block's power tracks, pinned at the rail plan's heights
    rails = {t.net: t.yc for t in terms if t.owner is not None and t.owner.name == fp["switch_block"]
             and t.net in power and t.net in q.ports}
    idx = route.ShapeIndex()
    kept = []           # the leaves' port tracks of nets kept apart, in qst
    for g in all_groups:
        for p in g.members:
            ports = {pt.box: p.nets[name] for name, pt in p.leaf.device.ports.items()}
            kept += [(net, "Metal4", g.to_qst(dv.shift(b, p.x, 0))) for b, net in ports.items()
                     if any(apart(net, other) for other in q.ports + tuple(by_net_names(grouped)))]
            for metal in ("Metal2", "Metal3", "Metal4"):      # what the guard's riser and the tracks meet
                for b in _boxes(p.leaf.device.cell, metal):
                    # a pinned rail track carries its net: qst's rail runs on it
                    net = ports.get(b) if metal == "Metal4" else None
                    idx.add(metal, g.to_qst(dv.shift(b, p.x, 0)), net if net in rails else None)
    gb = g_ports["GUARD_b"].box
    terms.append(Terminal("guard", fp["substrate"], "Metal1", gb, [(gb[0], gb[2])], fp["route"]["width"]))
    by_net: dict[str, list[Terminal]] = {}
    for t in terms:
        by_net.setdefault(t.net, []).append(t)
    widths = {n: fp["route"]["power_width" if n in power else "width"] for n in by_net}
    full = {n: (g_outer[0], g_outer[2]) for n in q.ports}
    tracks = route_top(by_net, widths, full, rails, idx, (g_outer[1], g_outer[3]), kept=kept)

    o = fp["faults"]["open"]
    skip = {f"{o['inst']}:{o['pin']}"} if fault == "open" else set()
    for net, ts in by_net.items():
        draw_net(cv, [t for t in ts if not (net in full and on_track(t, tracks[net]))], tracks[net], "Metal5", "Metal4", skip)
        if net in q.ports:
            dv.pin(cv, "Metal4", net, tracks[net].box())
    if fault == "short":
        _bridge(cv, [tracks[n] for n in fp["faults"]["short"]], idx)

    boundary = dv.grow(g_outer, max(rule("TGO.a"), rule("pSD.c1")))
    cv.rect("ThickGateOx", boundary)           # one oxide over all: no TGO.e gaps between cells
    cv.rect("prBoundary", boundary)
    dx, dy = -boundary[0], -boundary[1]        # prBoundary's lower left corner to the origin
    dv.translate(top, dx, dy)
    for g in all_groups:
        g.x, g.y = dv._r(g.x + dx), dv._r(g.y + dy)
    boundary = tuple(dv._r(v) for v in dv.shift(boundary, dx, dy))
    window = _window(cut_pair) if cut_pair else None
    placed_rows = [[(p.name, p.leaf.device.cell.name, g.to_qst(dv.shift(p.leaf.outline, p.x, 0)))
                    for g in row for p in g.members] for row in grouped]
    m5 = sum(dv.width(b) * dv.height(b) for b in _boxes(top, "Metal5"))
    return QstLayout(dv.library([top] + ([window] if window else [])), top, boundary, window, placed_rows,
                     m5 / (dv.width(boundary) * dv.height(boundary)))


def by_net_names(grouped: list[list[Group]]) -> set:
    """Every qst net a leaf port reaches."""
    return {n for row in grouped for g in row for p in g.members for n in p.nets.values()}


def _instances(z: QstSizes, fault: str | None) -> tuple[Subckt, list[list[Placed]], Template]:
    """qst's netlist, its leaf instances in floorplan rows (not yet placed) and the leaves'
    template."""
    fp = floorplan()
    lib = netlist.library(z)
    if fault == "mis_size":
        lib = _mis_sized(lib, fp["faults"]["mis_size"])
    q = lib["qst"]
    sw = switch_block(lib)
    subs = {name: sub for name, sub in lib.items() if name != "qst"}
    tpl = library_template(list(subs.values()) + [sw])
    leaves = {name: leaf(sub, tpl) for name, sub in subs.items()}
    leaves[sw.name] = leaf(sw, tpl, frozenset(fp["route"]["power_nets"]))
    insts = {i.name: Placed(i.name, leaves[i.cell], dict(zip(lib[i.cell].ports, i.nodes)))
             for i in q.items if isinstance(i, Inst)}
    insts[sw.name] = Placed(sw.name, leaves[sw.name], {n: n for n in sw.ports})
    rows = [[insts[n] for n in row["insts"]] for row in fp["rows"]]
    if sorted(p.name for r in rows for p in r) != sorted(insts):
        raise ValueError("floorplan rows must list every instance of qst and the switch block once")
    return q, rows, tpl


def _top_terminals(grouped: list[list[Group]], fp: dict) -> list[Terminal]:
    """A terminal per leaf port: its Metal4 track (in qst), key 'inst:port'.  The leaves of
    a group continue each other's ptap rail edge to edge, so their NMOS-bulk ports are
    joined already: only the group's widest leaf reaches that net from the top level (and
    the switch block, whose vss port carries SW0's current)."""
    w_sig, w_pow = fp["route"]["width"], fp["route"]["power_width"]
    power = set(fp["route"]["power_nets"])
    terms = []
    for g in (g for row in grouped for g in row):
        # the widest leaf: its rail track leaves its column the most room
        rail_owner = max(g.members, key=lambda p: dv.width(p.leaf.outline))
        for p in g.members:
            for port, pt in p.leaf.device.ports.items():
                net = p.nets[port]
                w = w_pow if (p.name == fp["switch_block"] and net in power) else w_sig
                if port == p.leaf.n_bulk and p is not rail_owner and w == w_sig:
                    continue
                b = g.to_qst(dv.shift(pt.box, p.x, 0))
                t = Terminal(f"{p.name}:{port}", net, "Metal4", b,
                             [(dv._r(b[0] + _via_endcap()), dv._r(b[2] - _via_endcap()))], w)
                t.owner = p
                terms.append(t)
    return terms


def _bridge(cv: dv.Canvas, pair: list[Track], idx: route.ShapeIndex) -> None:
    """The planted short: a Metal5 strap from one track to the other (a Via4 on each) where
    both run and Metal5 is free, so that it joins these two nets only."""
    a, b = pair
    w = floorplan()["route"]["width"]
    reach = _via_endcap() + w / 2
    for x in _grid(snap_up(max(a.x0, b.x0) + reach), min(a.x1, b.x1) - reach):
        strap = Terminal("short", a.net, "Metal4", a.box(), [], w, x=x)
        if not idx.clash("Metal5", column_box(strap, b, "Metal5"), None):
            draw_net(cv, [strap], b, "Metal5", "Metal4")
            return
    raise ValueError(f"tracks {a.net} and {b.net} share no stretch with Metal5 free between them")


def _window(pair: tuple) -> gdstk.Cell:
    """The DRC fault's neighbourhood: the two groups around the narrowed well gap, under one
    oxide as in qst."""
    cell = gdstk.Cell("qst_fault_window")
    for g in pair:
        cell.add(g.reference())
    ext = dv.union(*(g.extent for g in pair))
    dv.Canvas(cell).rect("ThickGateOx", dv.grow(ext, rule("TGO.a")))
    return cell


def _mis_sized(lib: dict, spec: dict) -> dict:
    """The library with one device drawn at `factor` times its width (never below the
    narrowest finger the device generator draws: one contact)."""
    sub = lib[spec["cell"]]
    items = []
    for m in sub.items:
        if isinstance(m, Mos) and m.name == spec["device"]:
            w = max(m.w * spec["factor"], pdk.W_FINGER_MIN)
            m = dataclasses.replace(m, w=round(w / 5e-9) * 5e-9, ng=1)
        items.append(m)
    return {**lib, spec["cell"]: dataclasses.replace(sub, items=tuple(items))}


# --------------------------------------------------------------------------- build and check
@dataclass
class Result:
    gds: Path
    cdl: Path
    area_um2: float
    drc: verify.DrcResult | None
    lvs: verify.LvsResult | None
    seconds: float
    paths: dict = field(default_factory=dict)


def write(z: QstSizes, out_dir: Path, fault: str | None = None) -> tuple[Path, Path, QstLayout]:
    """GDS of the layout (with `fault`) and the schematic CDL, always of the clean netlist
    (stem-named, so cases written side by side do not share files)."""
    out_dir.mkdir(parents=True, exist_ok=True)
    lay = layout(z, fault)
    stem = "qst" if fault is None else f"qst_{fault}"
    gds = out_dir / f"{stem}.gds"
    lay.library.write_gds(str(gds))
    _, cdl = netlist.write(z, out_dir, stem=f"{stem}_schematic")
    return gds, cdl, lay


# which check must catch each planted fault (the clean layout gets both)
CAUGHT_BY = {"mis_size": "lvs", "short": "lvs", "open": "lvs", "spacing": "drc"}


def build(z: QstSizes = QstSizes(), out_dir: Path = OUT_DIR, fault: str | None = None,
          png: bool | None = None, checks: set | None = None) -> Result:
    """Write the GDS, run the kit's DRC (full deck with antenna, density off) and LVS,
    render a PNG and write a short report.  A planted fault gets only the check that must
    catch it; the DRC fault is checked on its window cell (the two instances around it)."""
    t0 = time.time()
    out_dir = Path(out_dir).resolve()
    gds, cdl, lay = write(z, out_dir, fault)
    name = gds.stem
    if checks is None:
        checks = {"drc", "lvs"} if fault is None else {CAUGHT_BY[fault]}
    d = l = None
    if "drc" in checks:
        cell = lay.fault_window.name if fault == "spacing" else "qst"
        d = verify.run_drc(gds, cell, out_dir / f"drc_{name}")
    if "lvs" in checks:
        l = verify.run_lvs(gds, cdl, "qst", out_dir / f"lvs_{name}")
    paths = {"gds": gds, "cdl": cdl}
    if png if png is not None else fault is None:
        paths["png"] = verify.render_png(gds, "qst", out_dir / f"{name}.png")
    area = dv.width(lay.boundary) * dv.height(lay.boundary)
    res = Result(gds, cdl, round(area, 1), d, l, time.time() - t0, paths)
    paths["report"] = write_report(res, out_dir / f"{name}_report.txt", fault, lay)
    return res


def write_report(res: Result, path: Path, fault: str | None, lay: QstLayout) -> Path:
    """Area, floorplan, DRC markers per rule and the LVS verdict (with the verdict a planted
    fault must give)."""
    b = lay.boundary
    lines = [f"qst layout{'' if fault is None else f' with planted fault {fault!r}'}: {res.gds.name}",
             f"prBoundary {dv.width(b):.2f} x {dv.height(b):.2f} um = {res.area_um2:.1f} um2",
             f"Metal5 (the top-level columns) covers {100 * lay.metal5:.1f} % of it; nothing above Metal5",
             f"build + checks: {res.seconds:.1f} s", "floorplan (rows bottom to top; instance cell @ x0,y0 w x h um):"]
    for r, row in enumerate(lay.rows):
        lines.append(f"  row {r}: " + "; ".join(f"{i} {c} @ {o[0]:.1f},{o[1]:.1f} {dv.width(o):.1f}x{dv.height(o):.1f}"
                                                for i, c, o in row))
    if res.drc is not None:
        counts = ", ".join(f"{k} {v}" for k, v in sorted(res.drc.counts.items())) or "none"
        lines.append(f"DRC markers per rule ({res.drc.report.parent.name}): {counts}")
    path.parent.mkdir(parents=True, exist_ok=True)
    lvs = {"qst": res.lvs} if res.lvs else {}
    expected = {"qst": False} if fault in ("mis_size", "short", "open") else {"qst": True}
    verify.write_report(path, res.drc, lvs, expected if fault else None)
    path.write_text("\n".join(lines) + "\n" + path.read_text())
    return path


if __name__ == "__main__":          # python -m blquad.qst.layout [out_dir]
    out = verify.out_dir_arg(sys.argv[1:], OUT_DIR, "blquad.qst.layout")
    r = build(out_dir=out)
    print(r.paths["report"].read_text(), end="")
    sys.exit(0 if (r.drc.clean and r.lvs.matched) else 1)
