"""Layout of the block `blquad`: the five sub-cells, each drawn by its own generator from the
current netlist (qst by blquad.qst.layout, the LDO cells by blquad.ldo.layout), instanced
under their subcircuit names so that the kit's LVS compares the hierarchy, and joined by
the routing of top()'s nets.

Floorplan (floorplan.yaml): rows of abutted cells; each of the floorplan's arrangements is
assembled and the smallest that routes is kept.  Every sub-cell has its pins on its edges
(qst: Metal4 rail tracks across its width, reached at either end), so the block routes in
two channels, one per edge (layout/route.py SpineRouter):

- left: every net a vertical spine beside the cells, on Metal3 or Metal5 (two layers of
  spines over one channel; vdd33's wide spine on TopMetal1 above them), each pin a Metal4
  stub to it (Metal5 across a cell that leaves Metal5 free);
- right: Metal5 spines standing over the cells' right ends where Metal5 is free, joining
  the LDOs' out/vss straps to qst's rail tracks; the LDO outputs and vss run on their own
  Metal3+Metal4 straps to the block pins.

The LDOs' feedback pins (fb, on their left edge) reach the rail at qst's left end of its
rail track, while the current enters at its right end: the LDO regulates the rail where
the trigger draws it.  The block has no devices of its own: every sub-cell carries its own
vss substrate guard ring and taps within the latch-up distance (LU.a/LU.b, checked by the
block DRC), so the block adds none.  The prBoundary is the block's area; its lower left
corner is the origin.
"""
from __future__ import annotations

import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import gdstk
import yaml

from ..layout import devices as dv, route, verify
from ..layout.tech import layer, snap, snap_down, snap_up, tech
from ..ldo import layout as ldo_layout, netlist as ldo_netlist
from ..netlist import Inst
from ..qst import layout as qst_layout, netlist as qst_netlist
from . import netlist
from .netlist import BlockSizes

HERE = Path(__file__).resolve().parent
FLOORPLAN_FILE = HERE / "floorplan.yaml"
OUT_DIR = Path(__file__).resolve().parents[2] / "build" / "layout" / "top"
FAULTS = ("short",)
STEP = 0.05           # search step of spine x and pin y (um)
SEARCH = 60.0         # how far beyond the cells a spine may stand (um)


@lru_cache(maxsize=1)
def floorplan() -> dict:
    return yaml.safe_load(FLOORPLAN_FILE.read_text())


# --------------------------------------------------------------------------- sub-cells
@dataclass
class Sub:
    """A sub-cell as its generator drew it: origin at its prBoundary's lower left corner."""
    cell: gdstk.Cell
    size: tuple                  # prBoundary width, height
    pins: dict                   # port name -> dv.Port (cell coordinates)


def cell_pins(cell: gdstk.Cell) -> dict[str, dv.Port]:
    """The pins of a cell as the kit's LVS sees them: each text label and the pin shape of
    its layer under it."""
    metals = {layer(m, "text"): m for m in tech()["metal_stack"]}
    pins = {}
    for lb in cell.labels:
        m = metals.get((lb.layer, lb.texttype))
        if m is None:
            continue
        num, dt = layer(m, "pin")
        for p in cell.get_polygons(layer=num, datatype=dt, depth=0):
            (x0, y0), (x1, y1) = p.bounding_box()
            if x0 <= lb.origin[0] <= x1 and y0 <= lb.origin[1] <= y1:
                pins[lb.text] = dv.Port(lb.text, m, tuple(dv._r(v) for v in (x0, y0, x1, y1)))
                break
        else:
            raise ValueError(f"{cell.name}: label {lb.text} lies on no {m} pin shape")
    return pins


def subcells(z: BlockSizes) -> dict[str, Sub]:
    """Every sub-cell drawn from the current netlist of its block."""
    q = qst_layout.layout(z.qst)
    subs = {"qst": Sub(q.top, (dv.width(q.boundary), dv.height(q.boundary)), cell_pins(q.top))}
    lib = {c.name: c for c in ldo_netlist.cells(z.ldo_2v0, z.ldo_1v0, z.ref, z.enable)}
    for name in ldo_layout.CELLS:
        c = ldo_layout.layout(name, lib)
        subs[name] = Sub(c.cell, (dv.width(c.boundary), dv.height(c.boundary)), cell_pins(c.cell))
    return subs


# --------------------------------------------------------------------------- placement
@dataclass
class Placed:
    name: str
    sub: Sub
    nets: dict                   # sub-cell port -> block net
    x: float = 0.0
    y: float = 0.0
    mirror: bool = False         # flipped about x (its top edge at the bottom)

    def to_block(self, b: dv.Box) -> dv.Box:
        h = self.sub.size[1]
        if self.mirror:
            b = (b[0], h - b[3], b[2], h - b[1])
        return tuple(dv._r(v) for v in dv.shift(b, self.x, self.y))

    @property
    def boundary(self) -> dv.Box:
        return self.to_block((0, 0, *self.sub.size))

    def reference(self) -> gdstk.Reference:
        oy = self.y + self.sub.size[1] if self.mirror else self.y
        return gdstk.Reference(self.sub.cell, (self.x, dv._r(oy)), x_reflection=self.mirror)


def place(subs: dict[str, Sub], z: BlockSizes, rows: list[list[str]]) -> list[Placed]:
    """The instances of top() in `rows` (bottom to top, left to right), abutted, the lowest
    row at y = 0 and every row's left edge at x = 0.  A row is bottom-aligned, or top-aligned
    if it holds a mirrored instance: a smaller cell beside a mirrored LDO then keeps clear of
    the LDO's pins, which lie near its bottom."""
    fp = floorplan()
    insts = {i.name: i for i in netlist.top().items if isinstance(i, Inst)}
    cells = {c.name: c for c in ldo_netlist.cells(z.ldo_2v0, z.ldo_1v0, z.ref, z.enable)}
    cells["qst"] = qst_netlist.library(z.qst)["qst"]
    ports = {name: cells[name].ports for name in subs}
    named = [n for row in rows for n in row]
    if sorted(named) != sorted(insts):
        raise ValueError(f"floorplan rows {named} must list every instance of blquad once: {sorted(insts)}")
    mirrored = set(fp.get("mirror", ()))
    placed, y = [], 0.0
    for row in rows:
        x, height = 0.0, max(subs[insts[n].cell].size[1] for n in row)
        for n in row:
            i = insts[n]
            sub = subs[i.cell]
            y0 = dv._r(y + height - sub.size[1]) if mirrored & set(row) else y
            p = Placed(n, sub, dict(zip(ports[i.cell], i.nodes)), x, y0, n in mirrored)
            missing = set(p.nets) - set(p.sub.pins)
            if missing:
                raise ValueError(f"{n} ({i.cell}): ports {sorted(missing)} have no pin in its layout")
            placed.append(p)
            x = dv._r(x + sub.size[0])
        y = dv._r(y + height)
    return placed


# --------------------------------------------------------------------------- taps
def obstacles(top: gdstk.Cell, placed: list[Placed]) -> route.ShapeIndex:
    """Every metal shape of the placed sub-cells; those touching a pin carry its block net,
    and so does the metal just below a pin drawn as its twin (a strap pin: Metal3+Metal4)."""
    flat = top.copy("blquad_flat")
    flat.flatten()
    stack = tech()["metal_stack"]
    below = {m: set(_boxes(flat, m)) for m in stack}
    ports, nets = [], {}
    for p in placed:
        for port, net in p.nets.items():
            pin = p.sub.pins[port]
            key = f"{p.name}.{port}"
            box = p.to_block(pin.box)
            ports.append(dv.Port(key, pin.metal, box))
            nets[key] = net
            under = stack[stack.index(pin.metal) - 1]
            if any(b[1] == box[1] and b[3] == box[3] and b[0] <= box[0] and box[2] <= b[2] for b in below[under]):
                ports.append(dv.Port(f"{key}.twin", under, box))
                nets[f"{key}.twin"] = net
    return route.index_cell(flat, ports, nets, tuple(stack))


def _boxes(cell: gdstk.Cell, metal: str) -> list[dv.Box]:
    num, dt = layer(metal)
    return [tuple(dv._r(v) for v in (*p.bounding_box()[0], *p.bounding_box()[1]))
            for p in cell.get_polygons(layer=num, datatype=dt)]


def taps(placed: list[Placed], idx: route.ShapeIndex) -> dict[str, dict[str, list[route.Tap]]]:
    """channel side -> net -> its pins there.  A pin on a cell's left (right) edge faces
    the left (right) channel; a track across a cell (qst's rails) may be reached at
    either end and joins a channel only where its net has other pins or a block pin."""
    fp = floorplan()
    out: dict = {"left": {}, "right": {}}
    both = []
    for p in placed:
        w = p.sub.size[0]
        for port, net in p.nets.items():
            pin = p.sub.pins[port]
            box = run_out(idx, pin.metal, p.to_block(pin.box), net)
            sides = [s for s, on in (("left", pin.box[0] < w / 2), ("right", pin.box[2] > w / 2)) if on]
            stubs = {s: tuple(tuple(m) for m in fp["channels"][s]["stubs"]) for s in sides}
            made = [(s, route.Tap(f"{p.name}.{port}", net, pin.metal, box, stubs[s])) for s in sides]
            (both if len(made) == 2 else []).extend(made)
            if len(made) == 1:
                out[made[0][0]].setdefault(net, []).append(made[0][1])
    pin_side = {n: v for n, v in fp["pins"].items() if isinstance(v, str)}
    for s, t in both:
        if out[s].get(t.net) or pin_side.get(t.net) == s:
            out[s].setdefault(t.net, []).append(t)
    return out


def run_out(idx: route.ShapeIndex, metal: str, b: dv.Box, net: str) -> dv.Box:
    """The pin box, lengthened along the metal of its net that continues it at its height
    (an LDO's strap run-out, a trunk): a spine may land anywhere on it."""
    out = b
    for o, n in idx.touching(metal, b):
        if n == net and abs(o[1] - b[1]) < 1e-6 and abs(o[3] - b[3]) < 1e-6:
            out = dv.union(out, o)
    return out


# --------------------------------------------------------------------------- routing
def width_of(side: str, net: str) -> float:
    fp = floorplan()
    return fp["widths"][side].get(net, fp["signal_width"])


def spine_jobs(side: str, nets: dict) -> list[tuple]:
    """(spine name, net, pins, width, metals) of every spine of a channel: one per net
    with two or more pins there, less the pins that the floorplan's `branches` give a spine
    of their own (to another pin of the net, named 'net<pin')."""
    fp = floorplan()
    ch = fp["channels"][side]
    branches = fp.get("branches", {}).get(side, {})
    jobs = []
    for net, ts in nets.items():
        br = branches.get(net)
        own = set(br["pins"]) if br else set()
        main = [t for t in ts if t.key not in own]
        if len(main) > 1:
            metals = tuple(fp.get("spine_metals", {}).get(side, {}).get(net, ch["metals"]))
            jobs.append((net, net, main, width_of(side, net), metals))
        for key in sorted(own):
            pins = [t for t in ts if t.key in (key, br["to"])]
            if len(pins) != 2:
                raise ValueError(f"branch {net}: {key} -> {br['to']}: pins not found on the {side} side")
            jobs.append((f"{net}<{key}", net, pins, fp["signal_width"], tuple(ch["metals"])))
    return jobs


def route_channels(top: gdstk.Cell, idx: route.ShapeIndex, by_side: dict, cells: dv.Box,
                   tries: int = 12) -> tuple[gdstk.Cell, route.ShapeIndex, dict]:
    """Every spine of both channels, each at the position nearest the cells where it fits;
    spines in the order of their lowest pin (the left-edge order of channel routing),
    except that one which found no room goes first in the next try (no rip-up inside a
    try).  Returns the routed copy of the cell, its index and side -> spine name -> Spine."""
    fp = floorplan()
    first: list = []
    for _ in range(tries):
        cell, index, out = top.copy(top.name), idx.copy(), {}
        try:
            for side, nets in by_side.items():
                ch = fp["channels"][side]
                router = route.SpineRouter(dv.Canvas(cell), index, ch["metals"][0])
                rank = {n: i for i, n in enumerate(first)}
                jobs = spine_jobs(side, nets)
                for name, net, pins, w, metals in sorted(jobs, key=lambda j: (rank.get(j[0], len(rank)), -j[3], min(t.box[1] for t in j[2]), j[0])):
                    try:
                        router.route(net, pins, w, _positions(side, cells, ch["reach"], w), metals, name)
                    except route.NoRoom as e:
                        raise route.NoRoom(str(e), name) from None
                out[side] = router.spines
            return cell, index, out
        except route.NoRoom as e:
            if e.net in first:
                first.remove(e.net)
            first.insert(0, e.net)
            last = e
    raise route.NoRoom(f"no channel routing after {tries} orders; last: {last}", last.net)


def _positions(side: str, cells: dv.Box, reach: float, w: float):
    """Spine centres to try, from `reach` um inside the cells outwards."""
    n = int((reach + SEARCH) / STEP)
    if side == "left":
        start = snap_down(cells[0] + reach - w / 2)
        return (dv._r(start - i * STEP) for i in range(n))
    start = snap_up(cells[2] - reach + w / 2)
    return (dv._r(start + i * STEP) for i in range(n))


def block_pins(cv: dv.Canvas, idx: route.ShapeIndex, by_side: dict, spines: dict, edge: dict) -> dict:
    """The eight block pins on the prBoundary's left/right edge x = edge[side]."""
    fp = floorplan()
    pins = {}
    for net, spec in fp["pins"].items():
        if isinstance(spec, dict):
            key = spec["at"]
            side, tap = next((s, t) for s, ns in by_side.items() for t in ns.get(net, ()) if t.key == key)
            shapes = _run_to_edge(tap, edge[side], side, idx)
        elif net in spines[spec]:
            side = spec
            shapes = _spine_to_edge(net, spines[spec][net], width_of(spec, net), edge[spec], spec, idx)
        else:
            side = spec
            ts = by_side[spec].get(net, [])
            if len(ts) != 1:
                raise ValueError(f"pin {net}: no spine and {len(ts)} pins on the {spec} side")
            shapes = _run_to_edge(ts[0], edge[spec], spec, idx)
        for m, b, cut in shapes:
            if cut:
                dv.cut_array(cv, m, b)
                idx.add(m, b, net)
            else:
                cv.rect(m, b)
                idx.add(m, b, net)
        run = next(b for m, b, cut in shapes if m == fp["pin_metal"] and not cut and (b[0] == edge[side] or b[2] == edge[side]))
        pl = fp["pin_length"]
        box = (run[0], run[1], dv._r(run[0] + pl), run[3]) if side == "left" else (dv._r(run[2] - pl), run[1], run[2], run[3])
        pins[net] = dv.pin(cv, fp["pin_metal"], net, box)
    return pins


def _run_to_edge(t: route.Tap, x_edge: float, side: str, idx: route.ShapeIndex) -> list:
    """A tap's stub metals continued at its height to the block edge (every metal, so the
    pin's net keeps its parallel conductors)."""
    b = t.box
    for metals in t.stubs:
        if floorplan()["pin_metal"] not in metals:
            continue
        run = (x_edge, b[1], b[0], b[3]) if side == "left" else (b[2], b[1], x_edge, b[3])
        if dv.width(run) <= 0:              # the pin's own metal lies on the edge already
            return [(floorplan()["pin_metal"], b, False)]
        shapes = [(m, run, False) for m in metals]
        if not any(idx.clash(m, r, t.net) for m, r, _ in shapes):
            return shapes
    raise route.NoRoom(f"pin {t.net}: no free run from {t.key} to the block edge", t.net)


def _spine_to_edge(net: str, s: route.Spine, w: float, x_edge: float, side: str, idx: route.ShapeIndex) -> list:
    """A stub on the pin metal from the spine to the block edge, at the height along the
    spine nearest its middle where it clashes with nothing."""
    fp = floorplan()
    metal, spine_metal = fp["pin_metal"], s.metal
    h = max(w, fp["signal_width"])
    y0, y1 = s.box[1] + h / 2, s.box[3] - h / 2
    mid = (y0 + y1) / 2
    ys = sorted((snap(y0 + i * STEP) for i in range(int((y1 - y0) / STEP) + 1)), key=lambda y: (abs(y - mid), y))
    for y in ys:
        lo, hi = snap_down(y - h / 2), snap_up(y + h / 2)
        run = (x_edge, lo, s.box[2], hi) if side == "left" else (s.box[0], lo, x_edge, hi)
        v = route.via_shapes(metal, spine_metal, (s.box[0], lo, s.box[2], hi))
        if v is None:
            continue
        shapes = [(metal, run)] + v[0]
        if not any(idx.clash(m, b, net) for m, b in shapes) and not route.cuts_clash(idx, v[1]):
            return [(m, b, False) for m, b in shapes] + [(c, b, True) for c, b in v[1]]
    raise route.NoRoom(f"pin {net}: no free height on its spine for a run to the block edge", net)


def plant_short(cv: dv.Canvas, spines: dict) -> tuple[str, str]:
    """The planted fault: two neighbouring spines of the left channel bridged on their
    metal, at a height where no other spine runs between them (the short joins exactly
    these two nets); returns the nets."""
    w = floorplan()["signal_width"]
    sp = spines["left"]
    for a, b in ((sp[m], sp[n]) for m in sorted(sp) for n in sorted(sp) if m < n):
        if a.metal != b.metal or a.net == b.net:
            continue
        left, right = sorted((a.box, b.box))
        lo, hi = max(a.box[1], b.box[1]) + w, min(a.box[3], b.box[3]) - w
        others = [s.box for s in sp.values() if s.metal == a.metal and s not in (a, b)]
        for y in (snap(lo + i * STEP) for i in range(int(max(0.0, hi - lo) / STEP) + 1)):
            bridge = (left[2], dv._r(y - w / 2), right[0], dv._r(y + w / 2))
            if dv.width(bridge) > 0 and all(route._gap(bridge, o) >= route.space(a.metal) for o in others):
                cv.rect(a.metal, bridge)
                return a.net, b.net
    raise ValueError("no two spines face each other with nothing between: no place for the planted short")


# --------------------------------------------------------------------------- the block
@dataclass
class BlockLayout:
    library: gdstk.Library
    top: gdstk.Cell
    boundary: dv.Box
    placed: list
    pins: dict
    spines: dict                 # side -> spine name -> route.Spine
    shorted: tuple | None = None  # the nets the planted short joins
    rows: list = field(default_factory=list)     # the arrangement used
    tried: dict = field(default_factory=dict)    # every arrangement: its area, or why not

    @property
    def area(self) -> float:
        return dv.width(self.boundary) * dv.height(self.boundary)

    def sub_areas(self) -> dict[str, float]:
        return {p.name: p.sub.size[0] * p.sub.size[1] for p in self.placed}


def layout(z: BlockSizes = BlockSizes(), fault: str | None = None) -> BlockLayout:
    """The block layout (optionally with the planted fault): every arrangement of the
    floorplan assembled, the smallest one that routes kept."""
    if fault not in (None, *FAULTS):
        raise ValueError(f"fault is one of {FAULTS}")
    subs = subcells(z)
    best, tried = None, {}
    for rows in floorplan()["arrangements"]:
        try:
            lay = assemble(subs, z, rows, fault)
        except route.NoRoom as e:
            tried[str(rows)] = f"does not route ({e})"
            continue
        tried[str(rows)] = f"{lay.area:.1f} um2"
        if best is None or lay.area < best.area - 1e-6:
            best = lay
    if best is None:
        raise route.NoRoom("no arrangement routes: " + "; ".join(f"{k}: {v}" for k, v in tried.items()))
    best.tried = tried
    return best


def assemble(subs: dict[str, Sub], z: BlockSizes, rows: list[list[str]], fault: str | None) -> BlockLayout:
    """The block with its instances in `rows`: channels, pins, prBoundary (lower left
    corner at the origin)."""
    placed = place(subs, z, rows)
    top = gdstk.Cell("blquad")
    for p in placed:
        top.add(p.reference())
    cells = dv.union(*(p.boundary for p in placed))
    idx = obstacles(top, placed)
    by_side = taps(placed, idx)
    top, idx, spines = route_channels(top, idx, by_side, cells)
    cv = dv.Canvas(top)
    edge = {"left": min([cells[0]] + [s.box[0] for s in spines["left"].values()]),
            "right": max([cells[2]] + [s.box[2] for s in spines["right"].values()])}
    pins = block_pins(cv, idx, by_side, spines, edge)
    shorted = plant_short(cv, spines) if fault == "short" else None
    boundary = (edge["left"], cells[1], edge["right"], cells[3])
    cv.rect("prBoundary", boundary)
    dx, dy = -boundary[0], -boundary[1]
    dv.translate(top, dx, dy)
    for p in placed:
        p.x, p.y = dv._r(p.x + dx), dv._r(p.y + dy)
    pins = {n: pn.moved(dx, dy) for n, pn in pins.items()}
    b = tuple(dv._r(v) for v in dv.shift(boundary, dx, dy))
    return BlockLayout(dv.library([top]), top, b, placed, pins, spines, shorted, rows)


# --------------------------------------------------------------------------- build and check
@dataclass
class Result:
    gds: Path
    cdl: Path
    area_um2: float
    overhead_um2: float
    drc: verify.DrcResult | None
    lvs: verify.LvsResult | None
    seconds: dict = field(default_factory=dict)      # drawing, drc, lvs
    paths: dict = field(default_factory=dict)
    layout: BlockLayout | None = None

    @property
    def clean(self) -> bool:
        return self.drc is not None and self.drc.clean and self.lvs is not None and self.lvs.matched


def build(out_dir: Path = OUT_DIR, fault: str | None = None, checks: set | None = None,
          png: bool | None = None, z: BlockSizes = BlockSizes()) -> Result:
    """Write the GDS and the schematic CDL, run the kit's DRC (full deck, density off) and
    LVS side by side (the two cores CI has), render a PNG and write a short report.  The
    planted fault gets LVS only (the check that must catch it).  The DRC runs as one job
    (--mp=1): its extra-rules deck is one job that takes most of the time, and more jobs
    did not finish sooner (measured: --mp=2 97.0 s, --mp=1 98.5 s)."""
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    stem = "blquad" if fault is None else f"blquad_{fault}"
    t0 = time.time()
    lay = layout(z, fault)
    gds = out_dir / f"{stem}.gds"
    lay.library.write_gds(str(gds))
    _, cdl = netlist.write(z, out_dir, stem=f"{stem}_schematic")
    seconds = {"drawing": time.time() - t0}
    checks = checks if checks is not None else ({"drc", "lvs"} if fault is None else {"lvs"})
    jobs = {"drc": lambda: verify.run_drc(gds, "blquad", out_dir / f"drc_{stem}", mp=1),
            "lvs": lambda: verify.run_lvs(gds, cdl, "blquad", out_dir / f"lvs_{stem}")}
    with ThreadPoolExecutor(2) as ex:
        running = {k: ex.submit(jobs[k]) for k in sorted(checks)}
        done = {k: f.result() for k, f in running.items()}
    d, l = done.get("drc"), done.get("lvs")
    seconds.update({k: r.seconds for k, r in done.items()})
    paths = {"gds": gds, "cdl": cdl}
    if png if png is not None else fault is None:
        paths["png"] = verify.render_png(gds, "blquad", out_dir / f"{stem}.png")
    overhead = lay.area - sum(lay.sub_areas().values())
    res = Result(gds, cdl, round(lay.area, 1), round(overhead, 1), d, l, seconds, paths, lay)
    paths["report"] = write_report(res, lay, out_dir / f"{stem}_report.txt", fault)
    return res


def write_report(res: Result, lay: BlockLayout, path: Path, fault: str | None) -> Path:
    b = lay.boundary
    lines = [f"blquad layout{'' if fault is None else f' with planted fault {fault!r}'}: {res.gds.name}",
             f"prBoundary {dv.width(b):.2f} x {dv.height(b):.2f} um = {res.area_um2:.1f} um2",
             f"sub-cells {sum(lay.sub_areas().values()):.1f} um2, assembly overhead {res.overhead_um2:.1f} um2 "
             f"({100 * res.overhead_um2 / res.area_um2:.1f} %)",
             "arrangements (rows bottom to top): " + "; ".join(f"{k} {v}" for k, v in lay.tried.items()),
             f"kept {lay.rows}; instances (cell @ x0,y0 w x h um):"]
    for p in lay.placed:
        o = p.boundary
        lines.append(f"  {p.name} {p.sub.cell.name}{' mirrored' if p.mirror else ''} @ {o[0]:.2f},{o[1]:.2f} "
                     f"{dv.width(o):.2f} x {dv.height(o):.2f} = {dv.width(o) * dv.height(o):.1f} um2")
    for side, spines in lay.spines.items():
        lines.append(f"{side} spines: " + ", ".join(
            f"{n} {s.metal} {dv.width(s.box):.2f} x {dv.height(s.box):.1f}" for n, s in sorted(spines.items())))
    if lay.shorted:
        lines.append(f"planted short: spines of {lay.shorted[0]} and {lay.shorted[1]} bridged")
    lines.append("pins: " + ", ".join(f"{n} {p.metal} @ ({p.center[0]:.2f}, {p.center[1]:.2f})" for n, p in lay.pins.items()))
    lines.append("times: " + ", ".join(f"{k} {v:.1f} s" for k, v in res.seconds.items()))
    if res.drc is not None:
        counts = ", ".join(f"{k} {v}" for k, v in sorted(res.drc.counts.items())) or "none"
        lines.append(f"DRC markers per rule ({res.drc.report.parent.name}): {counts}")
    lvs = {"blquad": res.lvs} if res.lvs else {}
    expected = {"blquad": fault is None} if fault else None
    verify.write_report(path, res.drc, lvs, expected)
    path.write_text("\n".join(lines) + "\n" + path.read_text())
    return path


if __name__ == "__main__":          # python -m blquad.top.layout [out_dir]
    out = verify.out_dir_arg(sys.argv[1:], OUT_DIR, "blquad.top.layout")
    r = build(out_dir=out)
    print(r.paths["report"].read_text(), end="")
    sys.exit(0 if r.clean else 1)


# --------------------------------------------------------------------------- datasheet
REPORTS = {"qst": ("qst", "qst"), "ldo_2v0": ("ldo", "ldo_2v0"), "ldo_1v0": ("ldo", "ldo_1v0"),
           "ldo_ref": ("ldo", "ldo_ref"), "ldo_en": ("ldo", "ldo_en"), "blquad": ("top", "blquad")}


def _verdicts(report: Path) -> tuple[str, str]:
    """(DRC, LVS) lines of a layout report written by a build, '-' where absent."""
    if not report.is_file():
        return "not run", "not run"
    text = report.read_text()
    drc = re.search(r"^DRC \(kit deck.*?: ([\d.]+ s, \d+ markers)", text, re.M)
    lvs = re.search(r"^LVS \w+: (\w+)", text, re.M)
    return (drc.group(1) if drc else "not run"), (lvs.group(1) if lvs else "not run")


def datasheet_section(run: str, fig) -> str:
    """Layout: the block's floorplan picture, area per cell, the kit's DRC and LVS verdicts
    (from the reports `make layout` writes under build/layout)."""
    import shutil
    from ..datasheet import OUT
    lay = layout()
    png = OUT_DIR / "blquad.png"
    rows = ["| cell | area (um2) | DRC (kit deck, density off) | LVS (kit deck) |", "|---|---|---|---|"]
    areas = {p.sub.cell.name: p.sub.size[0] * p.sub.size[1] for p in lay.placed}
    areas["blquad"] = lay.area
    for cell, (folder, stem) in REPORTS.items():
        drc, lvs = _verdicts(OUT_DIR.parent / folder / f"{stem}_report.txt")
        rows.append(f"| {cell} | {areas.get(cell, float('nan')):.0f} | {drc} | {lvs} |")
    over = lay.area - sum(lay.sub_areas().values())
    parts = ["## Layout", "",
             f"The block is {dv.width(lay.boundary):.2f} x {dv.height(lay.boundary):.2f} um = "
             f"**{lay.area:.0f} um2** (prBoundary); sub-cells {sum(lay.sub_areas().values()):.0f} um2, "
             f"assembly {over:.0f} um2. Rows bottom to top: {lay.rows}. Every layout is drawn by this "
             "project with gdstk (blquad/layout/devices.py and each block's layout.py); pins are Metal4 "
             "labels at the boundary, as the netlist's ports.", "", *rows, ""]
    if png.is_file():
        OUT.mkdir(exist_ok=True)
        shutil.copy(png, OUT / "layout_blquad.png")
        parts += ["![layout](layout_blquad.png)", ""]
    return "\n".join(parts)
