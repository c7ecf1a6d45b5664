"""Netlist writing shared by every block: MOS devices and subcircuits written through
spicelib's editor, and the CDL view (M-prefix) that the kit's LVS reads.

Contributors: read DEVELOPING.md (the field's rules, registry rules) before changing anything."""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from spicelib import SpiceEditor
from spicelib.editor.spice_components import SpiceComponent

from . import pdk


@dataclass(frozen=True)
class Mos:
    """One hv transistor. w is the total width, split over `ng` gate fingers."""
    name: str
    d: str
    g: str
    s: str
    b: str
    kind: str          # pdk.NMOS or pdk.PMOS
    w: float           # metres
    l: float
    ng: int = 1

    def __post_init__(self):
        if self.kind not in (pdk.NMOS, pdk.PMOS):
            raise pdk.PdkError(f"{self.name}: unknown device {self.kind!r}")
        if not pdk.L_MIN[self.kind] - 1e-12 <= self.l <= pdk.L_MAX:
            raise pdk.PdkError(f"{self.name}: L={self.l * 1e6:.3g} um outside {self.kind}'s "
                               f"{pdk.L_MIN[self.kind] * 1e6:g}-{pdk.L_MAX * 1e6:g} um")
        wf = self.w / self.ng if self.ng >= 1 else 0
        if self.ng < 1 or not pdk.W_FINGER_MIN - 1e-12 <= wf <= pdk.W_FINGER_MAX + 1e-12:
            raise pdk.PdkError(f"{self.name}: W/finger={wf * 1e6:.3g} um (W={self.w * 1e6:.3g} um, ng={self.ng}) "
                               f"outside {pdk.W_FINGER_MIN * 1e6:g}-{pdk.W_FINGER_MAX * 1e6:g} um")

    def params(self) -> str:
        return f"w={um(self.w)} l={um(self.l)} ng={self.ng} m=1"

    def spice(self) -> str:
        return f"X{self.name} {self.d} {self.g} {self.s} {self.b} {self.kind} {self.params()}"

    def cdl(self) -> str:
        return f"M{self.name} {self.d} {self.g} {self.s} {self.b} {self.kind} W={um(self.w)} L={um(self.l)} ng={self.ng} m=1"


def um(x: float) -> str:
    """A length in metres written in um, snapped to the 5 nm grid."""
    return f"{round(x * 1e6 / 0.005) * 0.005:.3f}".rstrip("0").rstrip(".") + "u"


def fingers(w: float, w_finger_max: float = 5e-6, grid: float = 5e-9) -> int:
    """Fewest fingers so no finger is wider than w_finger_max (layout keeps devices compact)
    and each finger's width lies on the manufacturing grid, which a layout can draw (14 um
    takes 4 fingers of 3.5 um, not 3 of 4.667 um)."""
    n = max(1, math.ceil(w / w_finger_max - 1e-9))
    steps = round(w / grid)
    while steps % n:
        n += 1
    return n


# Kit passives: poly resistors (3-terminal subcircuits in resistors_mod.lib) and the MIM
# capacitor (cap_cmim in capacitors_mod.lib); both reached through pdk.Corner.spice().
RES_SHEET = {"rhigh": 1360.0, "rppd": 260.0}       # ohm/square, typical (cornerRES.lib)
RES_W_MIN = 0.5e-6                                  # narrowest poly resistor the models describe
CMIM_DENSITY = 1.5e-15                              # F per um2 (cornerCAP.lib cap_carea), typical
CMIM_SIDE_MIN, CMIM_SIDE_MAX = 1.14e-6, 75e-6


@dataclass(frozen=True)
class Res:
    """A kit poly resistor, straight (no bends): value ~ sheet * l / w."""
    name: str
    a: str
    b: str
    bn: str            # substrate terminal
    kind: str          # "rhigh" or "rppd"
    w: float
    l: float

    def __post_init__(self):
        if self.kind not in RES_SHEET:
            raise pdk.PdkError(f"{self.name}: unknown resistor {self.kind!r}: choose one of {', '.join(RES_SHEET)}")
        if self.w < RES_W_MIN - 1e-12 or self.l < RES_W_MIN - 1e-12:
            raise pdk.PdkError(f"{self.name}: {self.kind} w={self.w * 1e6:.3g} um, l={self.l * 1e6:.3g} um: "
                               f"both must be >= {RES_W_MIN * 1e6:g} um")

    @property
    def ohms(self) -> float:
        return RES_SHEET[self.kind] * self.l / self.w

    def spice(self) -> str:
        return f"X{self.name} {self.a} {self.b} {self.bn} {self.kind} w={um(self.w)} l={um(self.l)} b=0 m=1"

    def cdl(self) -> str:
        return f"R{self.name} {self.a} {self.b} {self.bn} {self.kind} w={um(self.w)} l={um(self.l)} b=0 m=1"


@dataclass(frozen=True)
class Cap:
    """A kit MIM capacitor (plus = top plate), one rectangle."""
    name: str
    plus: str
    minus: str
    w: float
    l: float

    def __post_init__(self):
        for side in (self.w, self.l):
            if not CMIM_SIDE_MIN - 1e-12 <= side <= CMIM_SIDE_MAX + 1e-12:
                raise pdk.PdkError(f"{self.name}: cmim side {side * 1e6:.3g} um outside "
                                   f"{CMIM_SIDE_MIN * 1e6:g}-{CMIM_SIDE_MAX * 1e6:g} um")

    @property
    def farads(self) -> float:
        return CMIM_DENSITY * self.w * self.l * 1e12

    def spice(self) -> str:
        return f"X{self.name} {self.plus} {self.minus} cap_cmim w={um(self.w)} l={um(self.l)}"

    def cdl(self) -> str:
        return f"C{self.name} {self.plus} {self.minus} cap_cmim w={um(self.w)} l={um(self.l)} m=1"


@dataclass(frozen=True)
class Inst:
    """An instance of one of our own subcircuits."""
    name: str
    cell: str
    nodes: tuple

    def spice(self) -> str:
        return f"X{self.name} {' '.join(self.nodes)} {self.cell}"


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    items: tuple      # Mos, Res, Cap and Inst
    doc: str = ""

    def transistors(self, library: dict) -> int:
        return sum(1 if isinstance(i, Mos) else library[i.cell].transistors(library) if isinstance(i, Inst) else 0
                   for i in self.items)


def write_spice(path: Path, title: str, cells: list[Subckt]) -> Path:
    """Write subcircuits through spicelib's editor (one .subckt per cell, leaves first)."""
    skeleton = [f"* {title}", "* generated by blquad from its sizing; do not edit by hand"]
    for c in cells:
        if c.doc:
            skeleton += [f"* {line}" for line in c.doc.splitlines()]
        skeleton += [f".subckt {c.name} {' '.join(c.ports)}", f".ends {c.name}"]
    path.write_text("\n".join(skeleton + [".end"]) + "\n")
    editor = SpiceEditor(path)
    for c in cells:
        sub = editor.get_subcircuit_named(c.name)
        for item in c.items:
            comp = SpiceComponent(netlist=sub, obj=item.spice() + "\n")
            comp.reset_attributes()
            sub.netlist.insert(len(sub.netlist) - 1, comp)   # before .ends
    editor.save_netlist(path)
    text = re.sub(r"\n\.end\s*$", "\n", path.read_text())
    path.write_text(text)
    return path


def write_cdl(path: Path, title: str, cells: list[Subckt]) -> Path:
    """The same cells as CDL: M-prefix devices, X-prefix instances of our own cells."""
    out = [f"* {title} (CDL for LVS)"]
    for c in cells:
        out.append(f".SUBCKT {c.name} {' '.join(c.ports)}")
        out += [i.spice() if isinstance(i, Inst) else i.cdl() for i in c.items]
        out.append(f".ENDS {c.name}")
    path.write_text("\n".join(out) + "\n")
    return path


def flatten(library: dict, top: str, rebulk=None) -> Subckt:
    """One flat subcircuit of `top` with hierarchical device names; `rebulk(mos)` may return a
    new bulk net for a device (design studies such as substrate-tied NMOS bulks)."""
    cell = library[top]
    devices = []

    def walk(c: Subckt, prefix: str, nets: dict):
        for item in c.items:
            if isinstance(item, Mos):
                m = item
                net = lambda n: nets.get(n, f"{prefix}{n}")
                b = rebulk(m) if rebulk else None
                devices.append(Mos(f"{prefix}{m.name}".replace(".", "_"), net(m.d), net(m.g), net(m.s),
                                   b if b is not None else net(m.b), m.kind, m.w, m.l, m.ng))
            else:
                sub = library[item.cell]
                inner = {p: (nets.get(n, f"{prefix}{n}")) for p, n in zip(sub.ports, item.nodes)}
                walk(sub, f"{prefix}{item.name}.", inner)

    walk(cell, "", {p: p for p in cell.ports})
    return Subckt(top, cell.ports, tuple(devices), doc=f"{top}, flattened")
