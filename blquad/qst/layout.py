"""Layout of the quaternary Schmitt trigger core `qst`, drawn from its netlist.

The layout is a pure function of netlist.library(z) and floorplan.yaml: every device size
comes from the netlist's Mos objects, so a new sizing regenerates a matching layout.

Leaf cells (one per netlist subcircuit, same names, so the kit's LVS compares the
hierarchy): an NMOS row inside an isolated p-well (devices.iso_pwell: ptap ring = the NMOS
bulk net, NWell/ntap ring = the PMOS bulk net) and a PMOS row above it in an NWell that
merges with that ring.  Every leaf is self-contained (its wells, taps and ThickGateOx are
its own), so one cell serves every potential it is instanced at, and neighbours whose
NWell nets agree abut.  Routing is over the cell: each device terminal rises through a via
stack to a vertical Metal3 column, each net runs on one horizontal Metal4 track.

Top cell `qst`: two rows of leaf instances with routing channels below, between and above
them; vertical Metal5 columns from the leaves' Metal4 port tracks to horizontal Metal4
tracks in the channels; wide tracks for the 1 mA-peak nets; a substrate guard ring (vss)
around everything; the cell area is the prBoundary rectangle."""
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
from ..layout import devices as dv, verify
from ..layout.tech import layer, rule, snap, snap_down, snap_up, tech
from ..netlist import Inst, Mos, Subckt
from . import netlist
from .sizing import QstSizes

HERE = Path(__file__).resolve().parent
FLOORPLAN_FILE = HERE / "floorplan.yaml"
OUT_DIR = Path(__file__).resolve().parents[2] / "build" / "layout" / "qst"
FAULTS = ("mis_size", "short", "open", "spacing")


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
    row: int = 0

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
    deadline first); columns of all nets keep the metal space from each other."""
    placed: list[Terminal] = []
    for t in sorted(terms, key=lambda t: (max(s[1] for s in t.spans), t.key)):
        half = t.footprint / 2
        for lo, hi in sorted(t.spans):
            x = snap_up(lo + half)
            while x + half <= hi + 1e-9:
                hit = [p for p in placed if abs(p.x - x) < (p.footprint + t.footprint) / 2 + _space(p.width, t.width) - 1e-9]
                if not hit:
                    break
                x = snap_up(max(p.x + (p.footprint + t.footprint) / 2 + _space(p.width, t.width) for p in hit))
            if x + half <= hi + 1e-9:
                t.x = x
                placed.append(t)
                break
        else:
            raise NoRoom(f"no column for {t.key} ({t.net}) in {t.spans}")


@dataclass
class Track:
    net: str
    x0: float
    x1: float
    width: float
    y: float | None = None
    channel: int = 0             # top level: which routing channel

    def box(self) -> dv.Box:
        return (self.x0, dv._r(self.y - self.width / 2), self.x1, dv._r(self.y + self.width / 2))


def assign_tracks(tracks: list[Track], candidates) -> None:
    """y of every track: the first candidate (in the order given per track) where it keeps
    the metal space from every track it overlaps along x."""
    placed: list[Track] = []
    for t in tracks:
        for y in candidates(t):
            if all(p.x1 + _space(p.width, t.width) <= t.x0 or t.x1 + _space(p.width, t.width) <= p.x0
                   or abs(p.y - y) >= (p.width + t.width) / 2 + _space(p.width, t.width) - 1e-9 for p in placed):
                t.y = y
                placed.append(t)
                break
        else:
            raise NoRoom(f"no track for net {t.net}")


def _grid(lo: float, hi: float, step: float = 0.05) -> list[float]:
    n = math.floor((hi - lo) / step + 1e-9)
    return [snap(lo + i * step) for i in range(n + 1)]


def draw_riser(cv: dv.Canvas, t: Terminal, vmetal: str) -> None:
    """From the port up to the column metal at (t.x, port centre): the port metal stretched
    to the landing, vias, and intermediate landings that meet the minimum area."""
    half = t.footprint / 2
    x0, x1 = dv._r(t.x - half), dv._r(t.x + half)
    if t.landing:
        cv.rect(t.metal, (min(t.box[0], x0), t.box[1], max(t.box[2], x1), t.box[3]))
        vx = half - _via_endcap()
    else:
        vx = t.width / 2 - _side_enclosure()
    vh = t.via_h
    region = (dv._r(t.x - vx), dv._r(t.yc - vh / 2), dv._r(t.x + vx), dv._r(t.yc + vh / 2))
    metals = _stack(t.metal, vmetal)
    for lo, hi in zip(metals, metals[1:]):
        dv.cut_array(cv, tech()["via_below"][hi], region)
        if hi != vmetal:            # a landing between two vias: hangs below the via row
            y0, y1 = _landing_y(t.yc, x1 - x0, hi)
            cv.rect(hi, (x0, y0, x1, y1))


def draw_net(cv: dv.Canvas, terms: list[Terminal], track: Track, vmetal: str, hmetal: str,
             skip: set = frozenset()) -> None:
    """Risers, columns and the track of one net; terminals whose key is in `skip` are left
    unconnected (the planted open)."""
    for t in terms:
        if t.key in skip:
            continue
        draw_riser(cv, t, vmetal)
        w, ext = t.width, _via_endcap()
        y_lo = min(t.yc - t.via_h / 2 - ext, track.y - track.width / 2 - ext)
        y_hi = max(t.yc + t.via_h / 2 + ext, track.y + track.width / 2 + ext)
        short = snap_up(max(0.0, dv.metal_min_area(vmetal) / w - (y_hi - y_lo)) / 2)
        cv.rect(vmetal, (dv._r(t.x - w / 2), snap_down(y_lo - short), dv._r(t.x + w / 2), snap_up(y_hi + short)))
        e = _side_enclosure()        # vias inside the crossing of column and track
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


# --------------------------------------------------------------------------- shapes of a device
def _boxes(cell: gdstk.Cell, name: str) -> list[dv.Box]:
    num, dt = layer(name)
    out = []
    for p in cell.get_polygons(layer=num, datatype=dt):
        (a, b), (c, d) = p.bounding_box()
        out.append((dv._r(a), dv._r(b), dv._r(c), dv._r(d)))
    return out


def _core(dev: dv.Device) -> dv.Box:
    """Extent of a device's Activ, poly and metals (wells and implants left out)."""
    return dv.union(*(b for n in ("Activ", "GatPoly", "Metal1", "Metal2") for b in _boxes(dev.cell, n)))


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


# --------------------------------------------------------------------------- leaf cells
@dataclass
class Leaf:
    device: dv.Device                      # ports: the Metal4 track of every port net
    outline: dv.Box                        # NWell/nBuLay extent: neighbours abut here
    p_bulk: str                            # the NWell (ring) net
    n_bulk: str                            # the iso p-well net


def _mos_um(m: Mos) -> tuple:
    return m.kind, round(m.w * 1e6, 4), round(m.l * 1e6, 4), m.ng


def _single(nets: set, what: str, cell: str) -> str:
    if len(nets) != 1:
        raise ValueError(f"{cell}: {what} bulks {sorted(nets)}: a leaf holds one NWell and one iso p-well net")
    return next(iter(nets))


def leaf(sub: Subckt, wide_nets: frozenset = frozenset()) -> Leaf:
    """Layout of a subcircuit of Mos items; retried with wider device gaps until it routes."""
    plan = floorplan()["leaf"].get(sub.name, {})
    gap = floorplan()["route"]["device_gap"]
    for _ in range(12):
        try:
            return _draw_leaf(sub, plan, gap, wide_nets)
        except NoRoom:
            gap = dv._r(gap + 0.5)          # room for one more column
    raise NoRoom(f"{sub.name}: does not route even with {gap} um between devices")


def _row(items: list[Mos], order: list[str]) -> list[Mos]:
    rank = {n: i for i, n in enumerate(order)}
    return sorted(items, key=lambda m: rank.get(m.name, len(rank) + items.index(m)))


def _draw_leaf(sub: Subckt, plan: dict, gap: float, wide_nets: frozenset) -> Leaf:
    mos_items = [i for i in sub.items if isinstance(i, Mos)]
    if len(mos_items) != len(sub.items):
        raise ValueError(f"{sub.name}: a leaf holds transistors only")
    rows = {k: _row([m for m in mos_items if m.kind == k], plan.get(key, []))
            for k, key in ((dv.PMOS, "p"), (dv.NMOS, "n"))}
    p_bulk = _single({m.b for m in rows[dv.PMOS]}, "PMOS", sub.name)
    n_bulk = _single({m.b for m in rows[dv.NMOS]}, "NMOS", sub.name)
    dummies = set(plan.get("dummies", []))
    devs = {m.name: dv.mos(*_mos_um(m), gate_side="top", dummies=m.name in dummies) for m in mos_items}
    cores = {n: _core(d) for n, d in devs.items()}
    xpos = _row_x(rows, cores, gap)

    cell = gdstk.Cell(sub.name)
    cv = dv.Canvas(cell)
    # the NMOS row (Activ bottoms at y = 0) fills the iso p-well's keep-out box, which
    # spans both rows and the half gap the end devices' columns may use
    core0 = {n: dv.shift(cores[n], xpos[n], 0) for n in devs}
    n_core = dv.union(*(core0[m.name] for m in rows[dv.NMOS]))
    all_x = dv.union(*core0.values())
    inner = (snap_down(all_x[0] - gap / 2), snap_down(n_core[1]), snap_up(all_x[2] + gap / 2), snap_up(n_core[3]))
    iso = dv.iso_pwell(dv.width(inner), dv.height(inner))
    ring = dv.place(cell, iso, inner[0], inner[1])
    y_p = _pmos_row_y(ring["RING_t"].box, [devs[m.name] for m in rows[dv.PMOS]])
    ypos = {m.name: (y_p if m.kind == dv.PMOS else 0.0) for m in mos_items}
    ports = {m.name: dv.place(cell, devs[m.name], xpos[m.name], ypos[m.name]) for m in mos_items}
    placed_core = {n: dv.shift(cores[n], xpos[n], ypos[n]) for n in devs}

    # the PMOS NWell: from the ring's ntap side (it merges with the ring, one net) up over
    # the row; one ThickGateOx over the whole cell (no TGO.e gaps inside)
    iso_box = dv.shift(iso.bbox(), inner[0], inner[1])
    p_activ_top = max(y_p + _mos_um(m)[1] / m.ng for m in rows[dv.PMOS])
    nwell = cv.rect("NWell", (iso_box[0], ring["RING_t"].box[1], iso_box[2], snap_up(p_activ_top + rule("NW.c1"))))
    top = max(nwell[3], max(placed_core[m.name][3] for m in rows[dv.PMOS]) + rule("Mn.b"))
    outline = (iso_box[0], iso_box[1], iso_box[2], snap_up(top))
    cv.rect("ThickGateOx", outline)

    width_of = lambda net: floorplan()["route"]["power_width" if net in wide_nets else "width"]
    terms = []
    rails = {dv.NMOS: (n_bulk, ring["ISO_b"]), dv.PMOS: (p_bulk, ring["RING_t"])}
    for m in mos_items:
        slot = (max(dv._r(placed_core[m.name][0] - gap / 2 + rule("Mn.b") / 2), inner[0]),
                min(dv._r(placed_core[m.name][2] + gap / 2 - rule("Mn.b") / 2), inner[2]))
        metal = {n: [dv.shift(b, xpos[m.name], ypos[m.name]) for b in _boxes(devs[m.name].cell, n)]
                 for n in ("Metal1", "Metal2")}
        rail, rail_port = rails[m.kind]
        for pin, net in (("S", m.s), ("G", m.g), ("D", m.d)):
            p = ports[m.name][pin]
            if pin == "S" and net == rail and net not in wide_nets:
                # a source on its row's bulk rail drops straight onto the ring's Metal1
                cv.rect("Metal1", (p.box[0], rail_port.box[1], p.box[2], p.box[3]))
                continue
            terms.append(Terminal(f"{m.name}.{pin}", net, p.metal, p.box, _pin_spans(p, slot, metal), width_of(net)))
    # the rails reach their tracks from the ring sides between the rows (anywhere along them)
    for net, side in ((n_bulk, "ISO_t"), (p_bulk, "RING_t")):
        b = ring[side].box
        terms.append(Terminal(f"ring.{side}", net, "Metal1", b, [(b[0], b[2])], width_of(net)))

    device = dv.Device(cell)
    device.ports = _route_leaf(cv, terms, sub.ports, outline, width_of)
    missing = set(sub.ports) - set(device.ports)
    if missing:
        raise ValueError(f"{sub.name}: ports {sorted(missing)} reach no device")
    return Leaf(device, outline, p_bulk, n_bulk)


def _row_x(rows: dict, cores: dict, gap: float) -> dict:
    """x of each device: cores `gap` apart, both rows centred on x = 0."""
    xpos = {}
    for row in rows.values():
        cursor = snap_down(-(sum(dv.width(cores[m.name]) for m in row) + gap * (len(row) - 1)) / 2)
        for m in row:
            xpos[m.name] = dv._r(cursor - cores[m.name][0])
            cursor = dv._r(cursor + dv.width(cores[m.name]) + gap)
    return xpos


def _pmos_row_y(ring_ntap_m1: dv.Box, pmos: list[dv.Device]) -> float:
    """Activ bottom of the PMOS row above the ring's ntap side: the pSD around the gates
    (pSD.i1) keeps pSD.d1 from the ntap Activ, the source buses keep M1.e from its Metal1."""
    inset = rule("Cnt.c") - rule("M1.c1")              # ring Activ beyond its Metal1
    ntap_top = ring_ntap_m1[3] + inset
    s_depth = max(-d.ports["S"].box[1] for d in pmos)  # source bus below Activ
    return snap_up(ntap_top + max(rule("pSD.i1") + rule("pSD.d1"), rule("Act.b"), s_depth - inset + rule("M1.e")))


def _route_leaf(cv: dv.Canvas, terms: list[Terminal], ports: tuple, outline: dv.Box, width_of) -> dict:
    """Columns (Metal3) and tracks (Metal4) over the cell; a port net's track spans the
    whole cell (reached from the top level anywhere), kept Mn.b inside the outline so that
    abutted cells' tracks keep 2 Mn.b; returns the port tracks as pins."""
    assign_columns(terms)
    by_net: dict[str, list[Terminal]] = {}
    for t in terms:
        by_net.setdefault(t.net, []).append(t)
    edge = rule("Mn.b")
    full = (dv._r(outline[0] + edge), dv._r(outline[2] - edge))
    tracks = {n: track_for(n, ts, width_of(n), full if n in ports else None) for n, ts in by_net.items()}

    def candidates(t: Track):           # nearest to the mean height of the net's terminals
        pref = sum(x.yc for x in by_net[t.net]) / len(by_net[t.net])
        ys = _grid(outline[1] + edge + t.width / 2, outline[3] - edge - t.width / 2)
        return sorted(ys, key=lambda y: (abs(y - pref), y))
    assign_tracks(sorted(tracks.values(), key=lambda t: (-(t.x1 - t.x0), -t.width, t.net)), candidates)
    pins = {}
    for net, t in tracks.items():
        draw_net(cv, by_net[net], t, "Metal3", "Metal4")
        if net in ports:
            pins[net] = dv.pin(cv, "Metal4", net, t.box())
    return pins


def _landing_y(yc: float, footprint: float, metal: str) -> tuple[float, float]:
    """y extent of an intermediate via landing: from just above the via row (one via high,
    centred on yc) down until it meets the metal's minimum area."""
    top = dv._r(yc + rule("V1.a") / 2 + rule("Mn.c"))
    h = snap_up(max(rule("V1.a") + 2 * rule("Mn.c"), dv.metal_min_area(metal) / footprint))
    return dv._r(top - h), top


def _pin_spans(p: dv.Port, slot: tuple, metal: dict) -> list[tuple]:
    """Where a device port's column may stand: in the device's slot, on the free stretch of
    the port's own band that holds the port (the port metal is stretched to the column),
    and for a Metal1 port with its Metal2 landing clear of the device's drain straps."""
    yc = (p.box[1] + p.box[3]) / 2
    sp = _space(0, 0)
    others = [b for b in metal[p.metal] if not _touches(b, p.box)]
    band = [(b[0], b[2]) for b in others if _overlaps_y(b, p.box[1] - sp, p.box[3] + sp)]
    spans = [s for s in _free_spans(slot, band, sp) if s[0] <= p.box[2] and p.box[0] <= s[1]]
    if p.metal == "Metal1":
        y0, y1 = _landing_y(yc, _pad_w(), "Metal2")
        m2 = _free_spans(slot, [(b[0], b[2]) for b in metal["Metal2"] if _overlaps_y(b, y0 - sp, y1 + sp)], sp)
        spans = [(max(a0, b0), min(a1, b1)) for a0, a1 in spans for b0, b1 in m2 if max(a0, b0) < min(a1, b1)]
    return spans


def _touches(a: dv.Box, b: dv.Box) -> bool:
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


# --------------------------------------------------------------------------- top cell
@dataclass
class Placed:
    name: str                    # instance name
    leaf: Leaf
    nets: dict                   # leaf port -> qst net
    x: float = 0.0
    y: float = 0.0

    @property
    def well_net(self) -> str:
        return self.nets.get(self.leaf.p_bulk, self.leaf.p_bulk)


def _well_gap(a: Placed, b: Placed) -> float:
    """Neighbours in a row abut when their NWell/nBuLay nets agree; otherwise the wells of
    different nets keep NBL.c (nBuLay to nBuLay), which also covers NW.b1 and NBL.d."""
    return 0.0 if a.well_net == b.well_net else max(rule("NBL.c"), rule("NW.b1"), rule("NBL.d"))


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


@dataclass
class QstLayout:
    library: gdstk.Library
    top: gdstk.Cell
    boundary: dv.Box
    fault_window: gdstk.Cell | None = None      # the DRC fault's neighbourhood
    rows: list = field(default_factory=list)    # per row: (instance, cell, outline box in qst)


def layout(z: QstSizes = QstSizes(), fault: str | None = None) -> QstLayout:
    """The qst layout (optionally with one planted fault, see floorplan.yaml `faults`)."""
    if fault not in (None, *FAULTS):
        raise ValueError(f"fault is one of {FAULTS}")
    fp = floorplan()
    q, rows = _instances(z, fault)
    cut_pair = _place_x(rows, fp["faults"]["spacing"]["cut"] if fault == "spacing" else 0.0)
    width = max(r[-1].x + r[-1].leaf.outline[2] for r in rows)
    margin = fp["route"]["ring_margin"]
    full = (dv._r(margin), dv._r(width - margin))       # qst's port tracks: the whole width

    terms = _top_terminals(rows, fp)
    # the substrate guard ring (vss) joins by one column from its bottom side, which runs
    # under the whole width; its y is known once the rows are stacked
    guard = Terminal("guard", "vss", "Metal1", (full[0], 0, full[1], 0), [full], fp["route"]["width"])
    assign_columns(terms + [guard])
    by_net: dict[str, list[Terminal]] = {}
    for t in terms + [guard]:
        by_net.setdefault(t.net, []).append(t)
    tracks, heights = _channel_tracks(by_net, q.ports, full)
    base, height = _stack_rows(rows, heights)
    for t in terms:
        t.box = dv.shift(t.box, 0, t.owner.y)
    for net, tr in tracks.items():
        tr.y = dv._r(tr.y + base[tr.channel])

    top = gdstk.Cell("qst")
    cv = dv.Canvas(top)
    for p in (p for row in rows for p in row):
        dv.place(top, p.leaf.device, p.x, p.y)
    g_outer, g_ports = dv.draw_tap_ring(cv, "ptap", (-margin, -margin, dv._r(width + margin), dv._r(height + margin)), "GUARD")
    guard.box = g_ports["GUARD_b"].box

    o = fp["faults"]["open"]
    skip = {f"{o['inst']}:{o['pin']}"} if fault == "open" else set()
    for net, ts in by_net.items():
        draw_net(cv, ts, tracks[net], "Metal5", "Metal4", skip)
        if net in q.ports:
            dv.pin(cv, "Metal4", net, tracks[net].box())
    if fault == "short":
        _bridge(cv, [tracks[n] for n in fp["faults"]["short"]])

    boundary = dv.grow(g_outer, max(rule("TGO.a"), rule("pSD.c1")))
    cv.rect("ThickGateOx", boundary)           # one oxide over all: no TGO.e gaps between cells
    cv.rect("prBoundary", boundary)
    dx, dy = -boundary[0], -boundary[1]        # prBoundary's lower left corner to the origin
    _move(top, dx, dy)
    boundary = tuple(dv._r(v) for v in dv.shift(boundary, dx, dy))
    window = _window(cut_pair) if cut_pair else None
    placed_rows = [[(p.name, p.leaf.device.cell.name, dv.shift(p.leaf.outline, p.x + dx, p.y + dy))
                    for p in row] for row in rows]
    return QstLayout(dv.library([top] + ([window] if window else [])), top, boundary, window, placed_rows)


def _instances(z: QstSizes, fault: str | None) -> tuple[Subckt, list[list[Placed]]]:
    """qst's netlist and its leaf instances in floorplan rows (not yet placed)."""
    fp = floorplan()
    lib = netlist.library(z)
    if fault == "mis_size":
        lib = _mis_sized(lib, fp["faults"]["mis_size"])
    q = lib["qst"]
    sw = switch_block(lib)
    leaves = {name: leaf(sub) for name, sub in lib.items() if name != "qst"}
    leaves[sw.name] = leaf(sw, frozenset(fp["route"]["power_nets"]))
    insts = {i.name: Placed(i.name, leaves[i.cell], dict(zip(lib[i.cell].ports, i.nodes)))
             for i in q.items if isinstance(i, Inst)}
    insts[sw.name] = Placed(sw.name, leaves[sw.name], {n: n for n in sw.ports})
    rows = [[insts[n] for n in row] for row in fp["rows"]]
    if sorted(p.name for r in rows for p in r) != sorted(insts):
        raise ValueError("floorplan rows must list every instance of qst and the switch block once")
    return q, rows


def _place_x(rows: list[list[Placed]], cut: float) -> tuple | None:
    """x of every instance: rows left-aligned, neighbours abut or keep the well gap.  A
    spacing fault (`cut` > 0) narrows the first well gap; returns that pair."""
    cut_pair = None
    for row in rows:
        x = 0.0
        for a, b in zip([None] + row, row):
            if a is not None:
                g = _well_gap(a, b)
                if g and cut and cut_pair is None:
                    g, cut_pair = dv._r(g - cut), (a, b)
                x = dv._r(x + g)
            b.x = dv._r(x - b.leaf.outline[0])
            x = dv._r(x + dv.width(b.leaf.outline))
    return cut_pair


def _top_terminals(rows: list[list[Placed]], fp: dict) -> list[Terminal]:
    """A terminal per leaf port (its Metal4 track, key 'inst:port', y still in the leaf)."""
    w_sig, w_pow = fp["route"]["width"], fp["route"]["power_width"]
    power = set(fp["route"]["power_nets"])
    terms = []
    for r, row in enumerate(rows):
        for p in row:
            for port, pt in p.leaf.device.ports.items():
                net = p.nets[port]
                w = w_pow if (p.name == fp["switch_block"] and net in power) else w_sig
                b = dv.shift(pt.box, p.x, 0)
                t = Terminal(f"{p.name}:{port}", net, "Metal4", b,
                             [(dv._r(b[0] + _via_endcap()), dv._r(b[2] - _via_endcap()))], w)
                t.owner, t.row = p, r
                terms.append(t)
    return terms


def _channel_tracks(by_net: dict, ports: tuple, full: tuple) -> tuple[dict, dict]:
    """One Metal4 track per net in a channel (0 below row 0, 1 between the rows, 2 above
    row 1): between the rows when the net has pins in both, else beside its row.  y is
    relative to the channel's base; returns the tracks and each channel's height."""
    fp = floorplan()["route"]
    tracks = {}
    for net, ts in by_net.items():
        rows = {t.row for t in ts}
        w = fp["power_width"] if net in fp["power_nets"] else fp["width"]
        tr = track_for(net, ts, w, full if net in ports else None)
        tr.channel = 1 if len(rows) > 1 else (0 if rows == {0} else 2)
        tracks[net] = tr
    heights = {}
    for c in (0, 1, 2):
        mine = sorted((t for t in tracks.values() if t.channel == c), key=lambda t: (-t.width, -(t.x1 - t.x0), t.net))
        assign_tracks(mine, lambda t: (dv._r(t.width / 2 + 0.05 * i) for i in range(4000)))
        heights[c] = max((t.y + t.width / 2 for t in mine), default=0.0)
    return tracks, heights


def _stack_rows(rows: list[list[Placed]], heights: dict) -> tuple[dict, float]:
    """y of the rows on top of the channels (each with the metal space to the cells; the
    middle one at least the well gap); returns the channels' bases and qst's height."""
    sp = rule("Mn.b")
    base = {0: sp}
    y = snap_up(heights[0] + 2 * sp)
    tops = []
    for r, row in enumerate(rows):
        y_row = dv._r(y - min(p.leaf.outline[1] for p in row))
        for p in row:
            p.y = y_row
        tops.append(max(y_row + p.leaf.outline[3] for p in row))
        base[r + 1] = snap_up(tops[-1] + sp)
        gap = heights[r + 1] + 2 * sp
        if r == 0:
            gap = max(gap, rule("NBL.c"), rule("NBL.d"), rule("NW.b1"))
        y = snap_up(tops[-1] + gap)
    return base, y


def _move(cell: gdstk.Cell, dx: float, dy: float) -> None:
    for p in cell.polygons:
        p.translate(dx, dy)
    for r in cell.references:
        r.origin = (dv._r(r.origin[0] + dx), dv._r(r.origin[1] + dy))
    for lb in cell.labels:
        lb.origin = (dv._r(lb.origin[0] + dx), dv._r(lb.origin[1] + dy))


def _bridge(cv: dv.Canvas, pair: list[Track]) -> None:
    """The planted short: a Metal4 strap across two tracks where both run."""
    a, b = pair
    x = snap_up(max(a.x0, b.x0) + 0.2)
    if x + 0.3 > min(a.x1, b.x1):
        raise ValueError(f"tracks {a.net} and {b.net} do not overlap along x")
    cv.rect("Metal4", (x, min(a.y, b.y), dv._r(x + 0.3), max(a.y, b.y)))


def _window(pair: tuple) -> gdstk.Cell:
    """The DRC fault's neighbourhood: the two leaf instances around the cut well gap."""
    cell = gdstk.Cell("qst_fault_window")
    for p in pair:
        cell.add(gdstk.Reference(p.leaf.device.cell, (p.x, 0)))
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
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else OUT_DIR
    r = build(out_dir=out)
    print(r.paths["report"].read_text(), end="")
    sys.exit(0 if (r.drc.clean and r.lvs.matched) else 1)
