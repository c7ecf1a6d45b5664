"""Rows of generated devices for an analog cell, drawn from netlist items, and the spacing
that stacks them: the shared placement of blquad's LDO cells (ldo/layout.py).

A row holds parts (a MOS, an interdigitated pair, a strapped power MOS, a resistor
string, a gate capacitor) side by side with their Activ bottoms at y = 0.  Consecutive MOS
parts of one Activ type and one bulk net form a group with a tie strip below it (ptap in
the substrate, ntap in the group's one NWell); a source on the group's bulk net drops onto
the strip's Metal1.  Parts, groups and rows keep the kit's spacing from each other as the
rule table RULES says, applied to the extents of each class of shape along the axis of
stacking (conservative: the other axis is ignored)."""
from __future__ import annotations

from dataclasses import dataclass, field

from ..netlist import Mos, Res
from . import devices as dv
from .tech import rule, snap_down, snap_up

Box = dv.Box


# --------------------------------------------------------------------------- shape classes
def _rules() -> list[tuple[str, str, float]]:
    """(class, class, space) pairs: Activ by doping and well (Nact: NMOS, Ntap: NWell tie,
    Pact: PMOS, Ptap: substrate tie), poly, metals, implants and wells."""
    act = ("Nact", "Ntap", "Pact", "Ptap")
    out = [(a, b, rule("Act.b")) for i, a in enumerate(act) for b in act[i:]]
    out += [("GatPoly", "GatPoly", rule("Gat.b1"))] + [("GatPoly", a, rule("Gat.d")) for a in act]
    out += [("Metal1", "Metal1", rule("M1.e"))] + [(m, m, rule("Mn.e")) for m in ("Metal2", "Metal3", "Metal4")]
    out += [("pSD", "Nact", rule("pSD.j1")), ("pSD", "Ntap", rule("pSD.d1")), ("pSD", "pSD", rule("pSD.b")),
            ("NWell", "Nact", rule("NW.d1")), ("NWell", "Ptap", rule("NW.f1")),
            # poly resistors (class Res: their EXTBlock, which lies Rppd.d/Rhi.e around the poly
            # like their pSD): implant space, the hv-gate space of pSD, SalBlock to other poly
            # and room for the hole they need in the ThickGateOx (the LVS deck ignores a poly
            # resistor under it): TGO.f between the hole and the MOS's oxide
            ("Res", "Res", max(rule("pSD.b"), rule("Sal.b")))] + [("Res", a, RES_HOLE + rule("TGO.f")) for a in act] + [
            ("Res", "GatPoly", RES_HOLE + rule("TGO.f")), ("Res", "NWell", RES_HOLE + rule("TGO.f"))]
    return out


RES_HOLE = 0.2       # ThickGateOx keeps this far from a resistor's EXTBlock


def nwell_space(a: str, b: str) -> float:
    """NWells of one net merge or keep NW.b; of different nets NW.b1."""
    return rule("NW.b") if a == b else rule("NW.b1")


@dataclass
class Extents:
    """Boxes of every shape class (one box per class and part: its bounding box)."""
    boxes: dict = field(default_factory=dict)

    def add(self, cls: str, b: Box) -> None:
        self.boxes.setdefault(cls, []).append(b)

    def merged(self, other: "Extents") -> "Extents":
        e = Extents({c: list(bs) for c, bs in self.boxes.items()})
        for c, bs in other.boxes.items():
            for b in bs:
                e.add(c, b)
        return e


def min_shift(lower: Extents, upper: Extents, axis: int) -> float:
    """Smallest shift of `upper` along `axis` (0: x, 1: y) that keeps every rule from
    `lower`, for boxes whose extents along the other axis come closer than the rule."""
    o = 1 - axis
    need = -1e9

    def check(bs_a, bs_b, s):
        nonlocal need
        for a in bs_a:
            for b in bs_b:
                if b[o] < a[o + 2] + s and a[o] < b[o + 2] + s:
                    need = max(need, a[axis + 2] + s - b[axis])
    for a, b, s in _rules():
        for x, y in ((a, b), (b, a)) if a != b else ((a, b),):
            for ca, bs_a in lower.boxes.items():
                if _base(ca) == x:
                    for cb, bs_b in upper.boxes.items():
                        if _base(cb) == y:
                            check(bs_a, bs_b, s)
    for ca, bs_a in lower.boxes.items():
        for cb, bs_b in upper.boxes.items():
            if ca.startswith("NWell:") and cb.startswith("NWell:"):
                check(bs_a, bs_b, nwell_space(ca, cb))
    return need


def _base(cls: str) -> str:
    return cls.split(":")[0]


# --------------------------------------------------------------------------- parts
@dataclass
class Part:
    """A generated device and the nets of its ports; x, y place its origin in the row."""
    name: str
    device: dv.Device
    nets: dict
    activ: str | None = None          # 'N' or 'P' for MOS parts and ties, None for passives
    bulk: str | None = None
    tie: bool = False
    joined: bool = False              # a tie already joined to its net through a part's straps
    tied: bool = False                # the part carries its own tie (gate capacitor)
    tie_above: bool = False           # its source bus (and so its tie) lies above the Activ
    well: str | None = None           # NWell net (PMOS)
    x: float = 0.0
    y: float = 0.0

    def boxes(self, layer_name: str) -> list[Box]:
        return [dv.shift(b, self.x, self.y) for b in dv._layer_boxes(self.device.cell, layer_name)]

    def ports(self) -> dict[str, dv.Port]:
        return {k: p.moved(self.x, self.y) for k, p in self.device.ports.items()}

    def extents(self) -> Extents:
        e = Extents()
        act = {"N": "Ntap" if self.tie else "Nact", "P": "Ptap" if self.tie else "Pact"}.get(self.activ, "Nact")
        classes = [("Activ", act), ("Metal1", "Metal1"), ("Metal2", "Metal2"), ("Metal3", "Metal3"),
                   ("Metal4", "Metal4"), ("NWell", f"NWell:{self.well}"), ("EXTBlock", "Res"), ("SalBlock", "Res")]
        if self.activ:          # a resistor's poly and implant: its EXTBlock (class Res) covers them
            classes += [("GatPoly", "GatPoly"), ("pSD", "pSD")]
        by_cls: dict[str, list] = {}
        for name, cls in classes:
            by_cls.setdefault(cls, []).extend(self.boxes(name))
        for cls, bs in by_cls.items():
            if bs:
                e.add(cls, dv.union(*bs))
        return e


def mos_part(m: Mos, dummies: bool = False, strapped: bool = False, gate_side: str = "top") -> Part:
    """A MOS; strapped: a power device (devices.mos_strapped), its gate on `gate_side`."""
    w, l = round(m.w * 1e6, 4), round(m.l * 1e6, 4)
    if strapped:
        dev = dv.mos_strapped(m.kind, w, l, m.ng, gate_side)
        nets = {"S": m.s, "S3": m.s, "SB": m.s, "D": m.d, "D3": m.d, "G": m.g}
    else:
        dev = dv.mos(m.kind, w, l, m.ng, dummies=dummies)
        nets = {"S": m.s, "D": m.d, "G": m.g}
    p = m.kind == dv.PMOS
    return Part(m.name, dev, nets, activ="P" if p else "N", bulk=m.b, well=m.b if p else None,
                tie_above=strapped and gate_side == "bottom")


def pair_part(a: Mos, b: Mos) -> Part:
    """Two matched devices with a common source, interdigitated (devices.mos_pair)."""
    if (a.kind, a.w, a.l, a.ng, a.s, a.b) != (b.kind, b.w, b.l, b.ng, b.s, b.b):
        raise ValueError(f"{a.name}/{b.name}: a matched pair needs one kind, size, source and bulk")
    shared = a.g == b.g
    dev = dv.mos_pair(a.kind, round(a.w * 1e6, 4), round(a.l * 1e6, 4), a.ng, shared)
    nets = {"S": a.s, "DA": a.d, "DB": b.d, **({"G": a.g} if shared else {"GA": a.g, "GB": b.g})}
    p = a.kind == dv.PMOS
    return Part(f"{a.name}/{b.name}", dev, nets, activ="P" if p else "N", bulk=a.b, well=a.b if p else None)


def gate_cap_part(m: Mos, strips: int) -> Part:
    """An NMOS gate capacitor (source, drain, bulk on one net) as an array of `strips`
    Activ strips under ng/strips poly stripes (devices.gate_cap); it has its own tie."""
    if m.kind != dv.NMOS or len({m.s, m.d, m.b}) != 1 or m.ng % strips:
        raise ValueError(f"{m.name}: a gate capacitor is an NMOS with S = D = B and ng divisible by {strips}")
    dev = dv.gate_cap(round(m.w * 1e6, 4), round(m.l * 1e6, 4), m.ng // strips, strips)
    return Part(m.name, dev, {"G": m.g, "B": m.b}, activ="N", bulk=m.b, tied=True)


def res_part(r: Res, segments: int = 1) -> Part:
    """A resistor folded into `segments` equal series segments (devices.resistor_string)."""
    l = round(r.l * 1e6 / segments, 4)
    if abs(l * segments - r.l * 1e6) > 1e-6 or abs(l / 0.005 - round(l / 0.005)) > 1e-6:
        raise ValueError(f"{r.name}: {r.l * 1e6:g} um does not split into {segments} segments on the grid")
    dev = dv.resistor_string(round(r.w * 1e6, 4), l, segments, r.kind)
    nets = {f"N{k}": f"{r.name}.{k}" for k in range(1, segments)}
    nets.update({"N0": r.a, f"N{segments}": r.b})
    return Part(r.name, dev, nets)


# --------------------------------------------------------------------------- rows
@dataclass
class Row:
    parts: list
    taps: list = field(default_factory=list)        # Parts: tie strips
    shapes: list = field(default_factory=list)      # (layer, box): well fills, source drops
    y: float = 0.0

    def all_parts(self) -> list[Part]:
        return self.parts + self.taps

    def extents(self) -> Extents:
        e = Extents()
        for p in self.all_parts():
            e = e.merged(p.extents())
        for s in self.shapes:
            if s[0] == "Metal1":
                e.add("Metal1", s[1])
            elif s[0] == "NWellNet":
                e.add(f"NWell:{s[2]}", s[1])
        return e

    def resistor_holes(self) -> list[Box]:
        """Boxes the ThickGateOx must leave open: one around each resistor."""
        return [dv.grow(dv.union(*p.boxes("EXTBlock")), RES_HOLE) for p in self.parts if p.boxes("EXTBlock")]

    def bbox(self) -> Box:
        return dv.union(*(dv.shift(p.device.bbox(), p.x, p.y) for p in self.all_parts()))


def groups(parts: list[Part]) -> list[list[Part]]:
    """Consecutive parts of one Activ type and bulk net (consecutive passives: one group)."""
    out = []
    for p in parts:
        if out and out[-1][0].activ == p.activ and out[-1][0].bulk == p.bulk:
            out[-1].append(p)
        else:
            out.append([p])
    return out


def build_row(parts: list[Part], gap: float, x0: float = 0.0) -> Row:
    """Parts left to right, their cores `gap` apart (or the rule distance, if larger), and a
    tie strip below every MOS group; returns the row with y = 0 at the Activ bottoms."""
    row = Row(list(parts))
    prev = None
    for p in parts:
        p.x, p.y = 0.0, 0.0
        lo, _ = _core_x(p)
        if prev is None:
            p.x = snap_down(x0 - lo)
        else:
            need = min_shift(prev.extents(), p.extents(), 0)
            p.x = snap_up(max(need, prev.x + _core_x(prev)[1] + gap - lo))
        prev = p
    for g in groups(parts):
        if g[0].activ and not all(p.tied for p in g):
            _tie(row, g)
    return row


def _core_x(p: Part) -> tuple[float, float]:
    """x extent of a part's Activ, poly and first two metals (device coordinates)."""
    bs = [b for n in ("Activ", "GatPoly", "Metal1", "Metal2") for b in dv._layer_boxes(p.device.cell, n)]
    return min(b[0] for b in bs), max(b[2] for b in bs)


def _tie(row: Row, g: list[Part]) -> None:
    """The tie strip beside a group (ptap for NMOS, ntap in one NWell for PMOS) on its
    source-bus side (below, or above for parts with their gate below), each source on the
    bulk net dropped onto it on Metal1, and the group's NWell."""
    kind = "ptap" if g[0].activ == "N" else "ntap"
    up = g[0].tie_above
    sign = 1 if up else -1                      # distances measured away from the Activ
    core = dv.union(*(b for p in g for n in ("Activ", "GatPoly", "Metal1", "Metal2") for b in p.boxes(n)))

    def edge(name: str) -> float:               # outermost edge of a layer on the tie's side
        bs = [b for p in g for b in p.boxes(name)]
        if not bs:
            return -1e9
        return max(sign * (b[3] if up else b[1]) for b in bs)
    inset = rule("Cnt.c") - rule("M1.c1")       # tie Activ beyond its Metal1
    need = [edge("GatPoly") + rule("Gat.d"), edge("Metal1") + rule("M1.e") - inset]
    if kind == "ptap":
        need.append(edge("Activ") + rule("pSD.j1") + rule("pSD.c1"))
    else:
        need += [edge("pSD") + rule("pSD.d1"), edge("Activ") + rule("Act.b")]
    near = snap_up(max(need))                   # the tie Activ's edge nearest the group
    strip = dv.tap(kind, dv.width(core))
    t = Part(f"tap:{g[0].name}", strip, {"T": g[0].bulk}, activ="P" if kind == "ptap" else "N", bulk=g[0].bulk,
             well=g[0].bulk if kind == "ntap" else None, tie=True)
    act = (strip.ports["T"].box[1] - inset, strip.ports["T"].box[3] + inset)
    t.x = snap_down(core[0])
    t.y = dv._r(near - act[0]) if up else dv._r(-near - act[1])
    row.taps.append(t)
    rail = t.ports()["T"].box
    for p in g:
        for k, port in p.ports().items():
            if p.nets.get(k) == g[0].bulk and port.metal == "Metal1" and k in ("S", "SB"):
                b = port.box
                row.shapes.append(("Metal1", (b[0], b[1], b[2], rail[3]) if up else (b[0], rail[1], b[2], b[3])))
                # a strapped source reaches the net on its own straps: the strip needs no route
                t.joined = t.joined or k == "SB"
    if kind == "ntap":
        wells = [b for p in g + [t] for b in p.boxes("NWell")]
        row.shapes.append(("NWellNet", dv.union(*wells), g[0].bulk))


def stack(rows: list[Row], gaps: list[float] | None = None) -> None:
    """y of each row: the first at 0, every next one the rule distance (plus its gap) above
    all the rows below it."""
    below = None
    for i, r in enumerate(rows):
        y = 0.0
        if below is not None:
            y = snap_up(max(min_shift(below, r.extents(), 1), rows[i - 1].y) + (gaps[i] if gaps else 0.0))
        r.y = y
        for p in r.all_parts():
            p.y = round(p.y + y, 6)
        r.shapes = [(s[0], dv.shift(s[1], 0, y), *s[2:]) for s in r.shapes]
        below = r.extents() if below is None else below.merged(r.extents())


def shift_row(r: Row, dx: float, dy: float = 0.0) -> None:
    for p in r.all_parts():
        p.x, p.y = round(p.x + dx, 6), round(p.y + dy, 6)
    r.shapes = [(s[0], dv.shift(s[1], dx, dy), *s[2:]) for s in r.shapes]


def merge(rows: list[Row]) -> Row:
    """One row of everything in `rows` (as placed): a band of blocks stacks as one row."""
    return Row([p for r in rows for p in r.parts], [t for r in rows for t in r.taps],
               [s for r in rows for s in r.shapes])


def band(blocks: list[list[Row]], gap: float) -> Row:
    """Blocks (each rows already stacked) side by side, `gap` apart (or the rule distance),
    merged into one row for stacking."""
    placed: list[Row] = []
    for rows in blocks:
        block = merge(rows)
        if placed:
            left = merge(placed)
            need = min_shift(left.extents(), block.extents(), 0)
            edge = max(b[2] for b in _cores(left)) + gap - min(b[0] for b in _cores(block))
            shift_row(block, snap_up(max(need, edge)))
        placed.append(block)
    return merge(placed)


def _cores(r: Row) -> list[Box]:
    return [b for p in r.all_parts() for n in ("Activ", "GatPoly", "Metal1", "Metal2", "EXTBlock") for b in p.boxes(n)]
