"""Layout of the LDO cells (ldo_2v0, ldo_1v0, ldo_ref, ldo_en), drawn from their netlist.

Every cell is a pure function of netlist.cells() and floorplan.yaml: device sizes come from
the netlist's items, so a new sizing regenerates a matching layout.  One generator draws all
four cells; ldo_2v0 and ldo_1v0 share one floorplan entry (one netlist generator, one layout
generator).  A cell is:

- bands of blocks of rows of parts (layout/rows.py): MOS devices, matched pairs
  (interdigitated ABBA with dummies), strapped power devices, folded resistors, the NMOS
  gate-capacitor array; a tie strip beside every MOS group;
- for the LDOs, bottom to top: a column of folded resistors and small switches beside the
  gate-capacitor array (with its gate strip on Metal4); the analog rows; the power row
  (header SH, pass devices MPP and MNP, pull-down SOUT) with its gates facing down towards
  the rows it is driven from.
  Its sources and drains rise to Metal3+Metal4 straps (devices.mos_strapped), joined device
  to device, and run out to the cell edge as the pins vdd33 (left), out and vss (right);
- the MIM capacitors stacked over everything (Metal5/TopMetal1), in the shelves of the
  floorplan; each plate reaches a Metal4 pad (bottom plate: a Via4 under it; top plate: a
  TopMetal1 stub to a Metal5 island beside it), the caps on `out` share bridged top plates
  (neighbouring columns bridged over their outlines);
- a substrate guard ring (ring_net), one ThickGateOx over the cell (open over the poly
  resistors), the prBoundary;
- every other connection routed over the cell (layout/route.py: a Metal3 column from each
  terminal to one Metal4 trunk per net); a port's trunk runs out to the cell edge on the
  floorplan's pin side, where its pin lies (Metal4).
"""
from __future__ import annotations

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import gdstk
import yaml

from ..layout import devices as dv, route, rows as rw, verify
from ..layout.tech import rule, snap_down, snap_up
from ..netlist import Cap, Mos, Res, Subckt, write_cdl
from . import netlist

HERE = Path(__file__).resolve().parent
FLOORPLAN_FILE = HERE / "floorplan.yaml"
OUT_DIR = Path(__file__).resolve().parents[2] / "build" / "layout" / "ldo"
CELLS = ("ldo_2v0", "ldo_1v0", "ldo_ref", "ldo_en")


@lru_cache(maxsize=1)
def floorplan() -> dict:
    return yaml.safe_load(FLOORPLAN_FILE.read_text())


def plan_of(name: str) -> dict:
    """The floorplan entry of a cell; the LDOs share one (same generator, same layout)."""
    cells = floorplan()["cells"]
    return cells[name] if name in cells else cells[floorplan()["ldo_plan_of"][name]]


# --------------------------------------------------------------------------- parts
def bands_of(plan: dict) -> list[list[list[list[str]]]]:
    """The cell's bands (bottom to top) of blocks (left to right) of rows (bottom to top);
    a plan with plain `rows` is one band of one block."""
    return plan.get("bands") or [[plan["rows"]]]


def make_parts(sub: Subckt, plan: dict) -> dict[str, rw.Part]:
    """One part per floorplan entry; every MOS and resistor of the netlist must be placed
    exactly once (MIM capacitors are placed by the MIM plan)."""
    items = {i.name: i for i in sub.items}
    parts, used = {}, []
    for name in (n for band in bands_of(plan) for block in band for row in block for n in row):
        names = name.split("/")
        unknown = [n for n in names if n not in items]
        if unknown:
            raise ValueError(f"{sub.name}: floorplan names {unknown}, which the netlist does not have")
        used += names
        it = items[names[0]]
        if len(names) == 2:
            parts[name] = rw.pair_part(it, items[names[1]])
        elif name in plan.get("gate_caps", {}):
            parts[name] = rw.gate_cap_part(it, plan["gate_caps"][name])
        elif isinstance(it, Mos):
            strapped = name in plan.get("strapped", ())
            parts[name] = rw.mos_part(it, name in plan.get("dummies", ()), strapped,
                                      plan.get("strap_gate_side", "top") if strapped else "top")
        elif isinstance(it, Res):
            parts[name] = rw.res_part(it, plan.get("segments", {}).get(name, 1))
        else:
            raise ValueError(f"{sub.name}: {name} ({type(it).__name__}) cannot sit in a row")
    caps = {i.name for i in sub.items if isinstance(i, Cap)}
    missing = [i.name for i in sub.items if i.name not in used and i.name not in caps]
    twice = sorted({n for n in used if used.count(n) > 1})
    if missing or twice:
        raise ValueError(f"{sub.name}: floorplan misses {missing} / places twice {twice}")
    return parts


def place(sub: Subckt, plan: dict) -> tuple[list[rw.Row], dict[str, rw.Part]]:
    """Parts in rows, rows stacked in blocks, blocks side by side in bands, bands stacked."""
    fp = floorplan()["route"]
    parts = make_parts(sub, plan)
    gap, row_gap = fp["device_gap"], plan.get("row_gap", fp["row_gap"])
    bands = []
    for band in bands_of(plan):
        blocks = []
        for block in band:
            rows = [rw.build_row([parts[n] for n in row], gap) for row in block]
            rw.stack(rows, [0.0] + [row_gap] * (len(rows) - 1))
            blocks.append(rows)
        bands.append(rw.band(blocks, gap))
    rw.stack(bands, [0.0] + [plan.get("band_gap", row_gap)] * (len(bands) - 1))
    return bands, parts


# --------------------------------------------------------------------------- cell
@dataclass
class CellLayout:
    cell: gdstk.Cell
    boundary: dv.Box
    pins: dict = field(default_factory=dict)        # net -> Port
    notes: list = field(default_factory=list)


def draw_cell(sub: Subckt, plan: dict) -> CellLayout:
    """The layout of one cell: parts, strap joins, guard ring, MIM capacitors, routing, pins."""
    fp = floorplan()["route"]
    bands, parts = place(sub, plan)
    cell = gdstk.Cell(sub.name)
    cv = dv.Canvas(cell)
    for r in bands:
        for p in r.all_parts():
            cell.add(gdstk.Reference(p.device.cell, (p.x, p.y)))
        for s in r.shapes:
            cv.rect("NWell" if s[0] == "NWellNet" else s[0], s[1])
    strapped = [p for p in parts.values() if "SB" in p.device.ports]
    for r in bands:
        join_straps(cv, [p for p in sorted(r.parts, key=lambda p: p.x) if p in strapped])
    body = dv.union(*(r.bbox() for r in bands))
    boundary = dv.grow(body, fp["ring_margin"] + dv._tap_width() + max(rule("TGO.a"), rule("pSD.c1")))
    terms, pins = strap_pins(cv, parts, plan, boundary)
    mims = place_mims(cv, sub, plan, boundary)
    skip = set(plan.get("strap_pins", {})) and {p.name for p in strapped}
    return finish(sub, plan, cv, bands, body, terms, pins, mims, skip)


def join_straps(cv: dv.Canvas, row: list[rw.Part]) -> None:
    """Join the Metal3/Metal4 straps of neighbouring strapped devices that share a net:
    straight across the gap where the straps overlap in height, else through a vertical bar
    in the gap (Mn.e away from both devices' other straps)."""
    sp = rule("Mn.e")
    for a, b in zip(row, row[1:]):
        pa, pb = a.ports(), b.ports()
        for ra in ("S", "D"):
            for rb in ("S", "D"):
                if a.nets[ra] != b.nets[rb]:
                    continue
                A, B = pa[ra].box, pb[rb].box
                y0, y1 = max(A[1], B[1]), min(A[3], B[3])
                if y1 - y0 >= dv.metal_min_width("Metal3") + 2 * rule("Vn.c1"):
                    shapes = [(A[2], y0, B[0], y1)]
                else:
                    bar = (dv._r(A[2] + sp), min(A[1], B[1]), dv._r(B[0] - sp), max(A[3], B[3]))
                    if dv.width(bar) < dv.metal_min_width("Metal3"):
                        raise ValueError(f"{a.name}|{b.name}: no room for the {a.nets[ra]} strap jog")
                    shapes = [bar, (A[2], A[1], bar[2], A[3]), (bar[0], B[1], B[0], B[3])]
                for box in shapes:
                    for m in ("Metal3", "Metal4"):
                        cv.rect(m, box)


def strap_pins(cv: dv.Canvas, parts: dict, plan: dict, boundary: dv.Box) -> tuple[list, dict]:
    """Power pins on a strapped device's strap, run out to the cell edge on Metal3+Metal4:
    plan strap_pins = {net: [part, S|D, left|right]}.  Returns the run-outs as router
    terminals (the rest of the net joins them there) and the pins."""
    pl = floorplan()["route"]["pin_length"]
    terms, pins = [], {}
    for net, (name, role, side) in plan.get("strap_pins", {}).items():
        p = parts[name]
        if p.nets[role] != net:
            raise ValueError(f"strap pin {net}: {name}.{role} is on {p.nets[role]}")
        b = p.ports()[role].box
        run = (boundary[0], b[1], b[0], b[3]) if side == "left" else (b[2], b[1], boundary[2], b[3])
        for m in ("Metal3", "Metal4"):
            cv.rect(m, run)
        pin_box = (run[0], run[1], dv._r(run[0] + pl), run[3]) if side == "left" else (dv._r(run[2] - pl), run[1], run[2], run[3])
        pins[net] = dv.pin(cv, "Metal4", net, pin_box)
        terms.append(route.Terminal(f"{net}.pin", net, "Metal4", run, 0.0))
    return terms, pins


def _stack_on_line(cv: dv.Canvas, b: dv.Box) -> None:
    """Via1..Via3 over a Metal1 line no wider than a contact strap: end caps along the line,
    the side enclosures (V1.c) across it."""
    side = snap_down((min(dv.width(b), dv.height(b)) - rule("V1.a")) / 2)
    cap = max(rule("V1.c1"), rule("Vn.c1"))
    region = dv.grow(b, -side, -cap) if dv.width(b) < dv.height(b) else dv.grow(b, -cap, -side)
    for m in ("Metal2", "Metal3"):
        cv.rect(m, b)
    for cut in ("Via1", "Via2", "Via3"):
        dv.cut_array(cv, cut, region)


def ring_net() -> str:
    """The net of the substrate guard ring (and of every NMOS bulk)."""
    return floorplan()["route"]["ring_net"]


def tie_runs_to_ring(cv: dv.Canvas, terms: list, ring: dict) -> list:
    """A ground strap run out to the cell edge crosses the guard ring: a via stack there
    joins them (the ring then carries the net to everything else on it); returns the
    terminals still to route."""
    rest = []
    for t in terms:
        if t.net != ring_net():
            rest.append(t)
            continue
        for side in ring.values():
            b = side.box
            x = (max(t.box[0], b[0]), max(t.box[1], b[1]), min(t.box[2], b[2]), min(t.box[3], b[3]))
            if x[2] > x[0] and x[3] > x[1]:
                _stack_on_line(cv, x)
    return rest


# --------------------------------------------------------------------------- MIM capacitors
MIM_EDGE = 0.3           # plates keep this far inside the prBoundary


def _island() -> tuple[float, float]:
    """Metal5 island (one TopVia1 with its Metal5 enclosure) and the TopMetal1 over it."""
    m5 = snap_up(rule("TV1.a") + 2 * rule("TV1.c"))
    return m5, snap_up(max(rule("TM1.a"), rule("TV1.a") + 2 * rule("TV1.d")))


@dataclass
class MimPlan:
    """The MIM capacitors over the cell, in shelves (floorplan `mims`, bottom to top).  Each
    cap's top plate (PLUS, TopMetal1) leaves through a stub to a Metal5 island beside its
    plate, its bottom plate (MINUS, Metal5) through a Via4 under the plate; both land on a
    Metal4 pad that the router treats as a terminal.  Caps of the `mim_group` net sit side by
    side with their top plates bridged on TopMetal1 and share one island."""
    placed: list = field(default_factory=list)       # (Cap, plate box, top plate box, island?)

    def terminals(self, cv: dv.Canvas, idx: route.ShapeIndex, terms: list, rows: list) -> list:
        out = []
        for cap, plate, top, island in self.placed:
            if island:
                out.append(self._island(cv, idx, cap, plate, top))
            out.append(self._bottom(cv, idx, cap, plate, terms))
        return out

    def _island(self, cv, idx, cap, plate, top) -> route.Terminal:
        net = cap.plus
        m5, tm = _island()
        x0 = dv._r(plate[2] + rule("Mn.e"))
        mid = snap_down((top[1] + top[3]) / 2)
        for dy in sorted(set(snap_down(d) for d in _steps(-(dv.height(top) - tm) / 2, (dv.height(top) - tm) / 2)), key=abs):
            pad = (x0, dv._r(mid + dy - m5 / 2), dv._r(x0 + m5), dv._r(mid + dy + m5 / 2))
            if not idx.clash("Metal4", pad, net):
                break
        else:
            raise route.NoRoom(f"no free Metal4 beside the plate for the {net} island")
        cv.rect("Metal4", pad)
        cv.rect("Metal5", pad)
        idx.add("Metal4", pad, net)
        dv.cut_array(cv, "Via4", dv.grow(pad, -rule("Vn.c1")))
        dv.cut_array(cv, "TopVia1", dv.grow(pad, -rule("TV1.c")))
        t = dv.grow(pad, (tm - m5) / 2)
        cv.rect("TopMetal1", t)
        cv.rect("TopMetal1", (top[2], t[1], t[0], t[3]))          # the stub from the top plate
        return route.Terminal(f"{cap.name}.PLUS", net, "Metal4", pad, 0.0)

    def _bottom(self, cv, idx, cap, plate, terms) -> route.Terminal:
        """A Via4 under the plate onto a Metal4 pad, where Metal4 is free, nearest the net's
        other terminals."""
        m5 = _island()[0]
        others = [t for t in terms if t.net == cap.minus] or terms
        cx = sum((t.box[0] + t.box[2]) / 2 for t in others) / len(others)
        cy = sum((t.box[1] + t.box[3]) / 2 for t in others) / len(others)
        inner = dv.grow(plate, -rule("MIM.c") - m5)
        spots = [(x, y) for x in _steps(inner[0], inner[2], 0.5) for y in _steps(inner[1], inner[3], 0.5)]
        for x, y in sorted(spots, key=lambda q: (abs(q[0] - cx) + abs(q[1] - cy), q)):
            pad = (snap_down(x), snap_down(y), snap_down(x + m5), snap_down(y + m5))
            if not idx.clash("Metal4", dv.grow(pad, rule("Mn.e")), cap.minus) and not idx.clash("Metal3", pad, cap.minus):
                cv.rect("Metal4", pad)
                idx.add("Metal4", pad, cap.minus)
                dv.cut_array(cv, "Via4", dv.grow(pad, -rule("Vn.c1")))
                return route.Terminal(f"{cap.name}.MINUS", cap.minus, "Metal4", pad, 0.0)
        raise route.NoRoom(f"{cap.name}: no free Metal4 under its plate for {cap.minus}")


def _steps(lo: float, hi: float, step: float = 0.05) -> list[float]:
    n = int((hi - lo) / step + 1e-9)
    return [dv._r(lo + i * step) for i in range(n + 1)]


def place_mims(cv: dv.Canvas, sub: Subckt, plan: dict, boundary: dv.Box) -> MimPlan | None:
    """Draw the MIM caps from the lower left corner of the cell: shelves bottom to top, in a
    shelf columns left to right (a column: one cap, or a list of caps stacked bottom to top).
    Caps on the `mim_group` net follow each other with bridged top plates and one island
    after the last; every other cap has its own island on its right."""
    if "mims" not in plan:
        return None
    caps = {c.name: c for c in sub.items if isinstance(c, Cap)}
    columns = [[e] if isinstance(e, str) else list(e) for shelf in plan["mims"] for e in shelf]
    shelved = [n for col in columns for n in col]
    if sorted(shelved) != sorted(caps):
        raise ValueError(f"{sub.name}: MIM plan {sorted(shelved)} != netlist caps {sorted(caps)}")
    group = plan.get("mim_group")
    in_group = [n for n in shelved if caps[n].plus == group]
    m5, tm = _island()
    island_w = rule("Mn.e") + m5 + (tm - m5) / 2             # beyond the plate: space, island, TM1 overhang
    gap_group = snap_up(rule("Mn.e") + 0.06)                 # plates of one group: Metal5 space, tops bridged
    gap = snap_up(rule("TM1.b") + 0.06)                      # TopMetal1 of different nets (plates, islands)
    out = MimPlan()
    tops: dict[str, dv.Box] = {}
    neighbours: list[tuple[list, list]] = []                 # grouped columns side by side
    y = dv._r(boundary[1] + MIM_EDGE)
    for shelf in plan["mims"]:
        x = dv._r(boundary[0] + MIM_EDGE)
        height = 0.0
        prev_group = False
        prev_col: list = []
        for entry in shelf:
            col = [entry] if isinstance(entry, str) else list(entry)
            grouped = all(caps[n].plus == group for n in col)
            if x > boundary[0] + MIM_EDGE:
                x = dv._r(x + (gap_group if grouped and prev_group else gap))
            cy, right = y, x
            for i, name in enumerate(col):
                c = caps[name]
                g = c.plus == group
                if i:
                    cy = dv._r(cy + (gap_group if g and caps[col[i - 1]].plus == group else gap))
                dev = dv.mim_cap(round(c.w * 1e6, 4), round(c.l * 1e6, 4))
                ports = dv.place(cv.cell, dev, dv._r(x + rule("MIM.c")), dv._r(cy + rule("MIM.c")))
                plate, top = ports["MINUS"].box, ports["PLUS"].box
                island = not g or name == in_group[-1]
                out.placed.append((c, plate, top, island))
                tops[name] = top
                cy = plate[3]
                right = max(right, dv._r(plate[2] + (island_w if island else 0.0)))
            height = max(height, cy - y)
            x = right
            if grouped and prev_group:
                neighbours.append((prev_col, col))
            prev_group, prev_col = grouped, col
        if x > boundary[2] - MIM_EDGE + 1e-9:
            raise ValueError(f"{sub.name}: MIM shelf {shelf} needs {x - boundary[0] + MIM_EDGE:.1f} um, "
                             f"the cell is {dv.width(boundary):.1f} um wide")
        y = dv._r(y + height + gap)
    if y - gap > boundary[3] - MIM_EDGE + 1e-9:
        raise ValueError(f"{sub.name}: MIM shelves need {y - gap - boundary[1] + MIM_EDGE:.1f} um, "
                         f"the cell is {dv.height(boundary):.1f} um high")
    for a, b in zip(in_group, in_group[1:]):
        _bridge(cv, tops[a], tops[b])
    # a cap beside a stacked column faces every cap of it: bridge the two columns' outlines,
    # so the TopMetal1 also fills the corner where the column's own bridge meets this one
    for left, right_col in neighbours:
        _bridge(cv, dv.union(*(tops[n] for n in left)), dv.union(*(tops[n] for n in right_col)))
    return out


def _bridge(cv: dv.Canvas, a: dv.Box, b: dv.Box) -> None:
    """TopMetal1 across the gap between two neighbouring top plates, over their common span."""
    if min(a[3], b[3]) - max(a[1], b[1]) >= rule("TM1.a"):          # side by side
        l, r = (a, b) if a[0] < b[0] else (b, a)
        cv.rect("TopMetal1", (l[2], max(a[1], b[1]), r[0], min(a[3], b[3])))
    elif min(a[2], b[2]) - max(a[0], b[0]) >= rule("TM1.a"):        # one above the other
        lo, hi = (a, b) if a[1] < b[1] else (b, a)
        cv.rect("TopMetal1", (max(a[0], b[0]), lo[3], min(a[2], b[2]), hi[1]))
    else:
        raise ValueError(f"top plates {a} and {b} are not neighbours: no straight TopMetal1 bridge")


def finish(sub: Subckt, plan: dict, cv: dv.Canvas, rows: list[rw.Row], body: dv.Box,
           extra_terms: list, pins: dict, mims: "MimPlan | None" = None, skip_straps: set = frozenset()) -> CellLayout:
    """Guard ring around `body`, the ThickGateOx, the prBoundary, the routing of every net
    and the signal pins (Metal4, trunk ends at the pin side); the cell moves so that its
    lower left corner is the origin."""
    fp = floorplan()["route"]
    g_outer, g_ports = dv.draw_tap_ring(cv, "ptap", dv.grow(body, fp["ring_margin"]), "GUARD")
    boundary = dv.grow(g_outer, max(rule("TGO.a"), rule("pSD.c1")))
    draw_oxide(cv, boundary, [h for r in rows for h in r.resistor_holes()])
    cv.rect("prBoundary", boundary)

    sides = {s: g_ports[f"GUARD_{s}"] for s in "lrbt"}
    terms = tie_runs_to_ring(cv, extra_terms, sides) + [route.Terminal("guard.b", ring_net(), "Metal1", sides["b"].box)]
    for r in rows:
        for p in r.all_parts():
            terms += part_terminals(p, p.name in skip_straps)
    flat = cv.cell.copy(cv.cell.name + "_flat")
    flat.flatten()
    known = [(f"{p.name}.{k}", port, p.nets[k]) for r in rows for p in r.all_parts()
             for k, port in p.ports().items() if k in p.nets] + [(t.key, dv.Port(t.key, t.metal, t.box), t.net) for t in terms]
    idx = route.index_cell(flat, [dv.Port(k, port.metal, port.box) for k, port, _ in known], {k: n for k, _, n in known})
    if mims is not None:
        terms += mims.terminals(cv, idx, terms, rows)
    by_net: dict[str, list] = {}
    for t in terms:
        by_net.setdefault(t.net, []).append(t)
    missing = set(sub.ports) - set(by_net) - set(pins)
    if missing:
        raise ValueError(f"{sub.name}: ports {sorted(missing)} reach no part")
    edge = boundary[0] if plan["pin_side"] == "left" else boundary[2]
    specs = []
    for net, ts in by_net.items():
        pin_here = net in sub.ports and net not in pins
        if len(ts) < 2 and not pin_here:
            continue
        w = fp["power_width"] if net in plan.get("power_nets", ()) else fp["width"]
        specs.append(route.NetSpec(net, ts, w, (edge,) if pin_here else ()))
    cell, router, order = route.route_with_retries(cv, idx, boundary, specs, plan.get("route_tries", 12))
    cv = dv.Canvas(cell)
    pl = fp["pin_length"]
    for net in sub.ports:
        if net in pins:
            continue
        t = router.trunks[net]
        b = (t[0], t[1], dv._r(t[0] + pl), t[3]) if plan["pin_side"] == "left" else (dv._r(t[2] - pl), t[1], t[2], t[3])
        pins[net] = dv.pin(cv, "Metal4", net, b)
    _move(cv.cell, -boundary[0], -boundary[1])
    b = dv.shift(boundary, -boundary[0], -boundary[1])
    pins = {n: p.moved(-boundary[0], -boundary[1]) for n, p in pins.items()}
    notes = [f"routing: {len(specs)} nets" + (f", routed first after retries: {order}" if order else "")]
    return CellLayout(cv.cell, tuple(dv._r(v) for v in b), pins, notes)


def draw_oxide(cv: dv.Canvas, boundary: dv.Box, holes: list[dv.Box]) -> None:
    """One ThickGateOx over the whole cell (no TGO.e gaps between neighbours), open over the
    poly resistors, which the kit's LVS does not extract under it."""
    num, dt = dv.layer("ThickGateOx")
    # close the gaps between neighbouring holes: oxide narrower than TGO.f would be left there
    half = rule("TGO.f") / 2
    grown = gdstk.offset([gdstk.rectangle(h[:2], h[2:]) for h in holes], half, join="miter", use_union=True)
    closed = gdstk.offset(grown, -half, join="miter")
    oxide = gdstk.boolean(gdstk.rectangle(boundary[:2], boundary[2:]), closed, "not", layer=num, datatype=dt)
    cv.cell.add(*oxide)


# port names that duplicate another port of the same part (not routed twice)
_DUPLICATE_PORTS = ("S3", "D3", "SB", "G1")


def part_terminals(p: rw.Part, skip_straps: bool = False) -> list[route.Terminal]:
    """Router terminals of a part: every port on a net, except duplicates, sources already
    dropped onto their tie strip, the inner nodes of a folded resistor, and (skip_straps)
    the straps of a power device whose nets leave through strap pins and joins."""
    if p.joined:
        return []
    out = []
    for k, port in p.ports().items():
        net = p.nets.get(k)
        if net is None or k in _DUPLICATE_PORTS or net.startswith(f"{p.name}."):
            continue
        if k == "S" and port.metal == "Metal1" and net == p.bulk:
            continue
        if skip_straps and k in ("S", "D"):
            continue
        stretch = 0.0 if port.metal == "Metal4" else 3.0
        out.append(route.Terminal(f"{p.name}.{k}", net, port.metal, port.box, stretch))
    return out


def _move(cell: gdstk.Cell, dx: float, dy: float) -> None:
    for p in cell.polygons:
        p.translate(dx, dy)
    for r in cell.references:
        r.origin = (dv._r(r.origin[0] + dx), dv._r(r.origin[1] + dy))
    for lb in cell.labels:
        lb.origin = (dv._r(lb.origin[0] + dx), dv._r(lb.origin[1] + dy))


def layout(name: str, lib: dict | None = None) -> CellLayout:
    """The layout of one of the four cells, from the netlist library `lib` (default sizes)."""
    lib = lib or {c.name: c for c in netlist.cells()}
    return draw_cell(lib[name], plan_of(name))


# --------------------------------------------------------------------------- build and check
@dataclass
class Result:
    cell: str
    gds: Path
    area_um2: float
    drc: verify.DrcResult | None
    lvs: verify.LvsResult | None
    seconds: float                   # drawing plus the kit's checks (run time of each)
    report: Path | None = None
    draw_seconds: float = 0.0

    @property
    def clean(self) -> bool:
        return (self.drc is None or self.drc.clean) and (self.lvs is None or self.lvs.matched)


def kit_check(kind: str, gds: Path, cell: str, run_dir: Path, cdl: Path | None = None):
    """The kit's DRC ('drc') or LVS ('lvs', against `cdl`) of one cell.  Seen once: klayout
    exiting with SIGSEGV after the maximal deck had written its database; a crash is no
    verdict, so a run that did not finish is repeated once."""
    for attempt in (1, 2):
        try:
            return verify.run_drc(gds, cell, run_dir) if kind == "drc" else verify.run_lvs(gds, cdl, cell, run_dir)
        except verify.VerificationError:
            if attempt == 2:
                raise


def build(names=CELLS, out_dir: Path = OUT_DIR, lib: dict | None = None, checks: dict | None = None,
          png: bool = True, jobs: int = 2) -> dict[str, Result]:
    """GDS per cell, the schematic CDL, the kit's DRC (full deck, density off) and LVS, a PNG
    and a short report per cell.  `checks`: cell -> the checks to run ({'drc', 'lvs'} each
    by default); the kit runs go `jobs` at a time."""
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    lib = lib or {c.name: c for c in netlist.cells()}
    checks = checks if checks is not None else {n: {"drc", "lvs"} for n in names}
    cdl = write_cdl(out_dir / "ldo_schematic.cdl", "ldo cells: schematic for LVS", list(lib.values()))
    drawn = {}
    for name in names:
        t0 = time.time()
        lay = layout(name, lib)
        gds = out_dir / f"{name}.gds"
        dv.library([lay.cell]).write_gds(str(gds))
        if png:
            verify.render_png(gds, name, out_dir / f"{name}.png")
        drawn[name] = (lay, gds, time.time() - t0)

    def run(job):
        name, kind = job
        t0 = time.time()
        r = kit_check(kind, drawn[name][1], name, out_dir / f"{kind}_{name}", cdl)
        return job, r, time.time() - t0
    jobs_list = [(n, k) for n in names for k in sorted(checks.get(n, ()))]
    done = {}
    with ThreadPoolExecutor(jobs) as ex:
        for job, r, dt in ex.map(run, jobs_list):
            done[job] = (r, dt)
    results = {}
    for name in names:
        lay, gds, t_draw = drawn[name]
        d, l = done.get((name, "drc"), (None, 0.0)), done.get((name, "lvs"), (None, 0.0))
        area = dv.width(lay.boundary) * dv.height(lay.boundary)
        res = Result(name, gds, round(area, 1), d[0], l[0], round(t_draw + d[1] + l[1], 1))
        res.draw_seconds = round(t_draw, 1)
        res.report = write_report(res, lay, out_dir / f"{name}_report.txt")
        results[name] = res
    return results


def write_report(res: Result, lay: CellLayout, path: Path) -> Path:
    b = lay.boundary
    head = [f"{res.cell} layout: {res.gds.name}",
            f"prBoundary {dv.width(b):.2f} x {dv.height(b):.2f} um = {res.area_um2:.1f} um2",
            f"drawing {res.draw_seconds:.1f} s; drawing + checks {res.seconds:.1f} s",
            "pins (Metal4, on the cell edge): " + ", ".join(f"{n} @ ({p.center[0]:.2f}, {p.center[1]:.2f})"
                                                          for n, p in lay.pins.items())] + lay.notes
    verify.write_report(path, res.drc, {res.cell: res.lvs} if res.lvs else {})
    path.write_text("\n".join(head) + "\n" + path.read_text())
    return path


if __name__ == "__main__":          # python -m blquad.ldo.layout [out_dir]
    out = verify.out_dir_arg(sys.argv[1:], OUT_DIR, "blquad.ldo.layout")
    rs = build(out_dir=out)
    for r in rs.values():
        print(r.report.read_text(), end="")
    sys.exit(0 if all(r.clean for r in rs.values()) else 1)
