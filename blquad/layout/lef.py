"""LEF abstract of a layout cell, written by Magic (lef.tcl) and checked against the layout
and the netlist it stands for.

  python -m blquad.layout.lef GDS CELL OUT.lef NETLIST [--input vin,...] [--output vout,...]

Pins come from the layout's top-level labels (USE POWER for vdd*, GROUND for vss*, SIGNAL
otherwise), SIZE from the prBoundary, everything else is an obstruction (Magic `-hide`).
check_lef() reads the LEF back: its pins must be the subcircuit's ports, each pin rectangle
must lie on the metal that carries the pin's label in the GDS, SIZE/ORIGIN must be the
prBoundary's.

Contributors: read DEVELOPING.md (the field's rules, registry rules) before changing anything."""
from __future__ import annotations

import argparse
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .. import pdk, sim
from .tech import layer, tech

LEF_TCL = Path(__file__).with_name("lef.tcl")
POWER = re.compile(r"vdd\w*$", re.I)
GROUND = re.compile(r"vss\w*$", re.I)
TOLERANCE = 0.001        # um: LEF coordinates are written to 1 nm


class LefError(RuntimeError):
    pass


def pin_use(name: str) -> str:
    return "power" if POWER.match(name) else "ground" if GROUND.match(name) else "signal"


def magicrc() -> Path:
    rc = pdk.pdk_root() / "libs.tech" / "magic" / f"{pdk.KIT}.magicrc"
    if not rc.is_file():
        raise LefError(f"the kit's Magic set-up is missing: {rc}")
    return rc


def write_lef(gds: Path, cell: str, out: Path, ports: list[str], directions: dict | None = None) -> Path:
    """Magic writes the LEF of `cell`; `ports` are the pins (layout labels), `directions`
    maps a signal pin to input/output (default inout)."""
    directions = directions or {}
    gds, out = Path(gds).resolve(), Path(out).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    pins = " ".join(f"{p} {pin_use(p)} {directions.get(p, 'inout')}" for p in ports)
    # Magic's driver and log go to the build tree: `out` may be a committed view's folder
    work = sim.BUILD / "lef" / cell
    work.mkdir(parents=True, exist_ok=True)
    driver = work / f"{cell}.tcl"
    driver.write_text(f"set gds {{{gds}}}\nset cell {{{cell}}}\nset out {{{out}}}\nset pins {{{pins}}}\n"
                      f"source {{{LEF_TCL}}}\n")
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(driver)],
                       capture_output=True, text=True, cwd=work, timeout=300)
    log = p.stdout + p.stderr
    (work / f"{cell}.log").write_text(log)
    errors = [l for l in log.splitlines() if l.startswith("LEF-ERROR")]
    if errors or not out.is_file():
        raise LefError(f"Magic wrote no LEF for {cell}: {'; '.join(errors) or log[-1500:]}")
    return out


# --------------------------------------------------------------------------- reading back
@dataclass
class Pin:
    name: str
    use: str = ""
    direction: str = ""
    rects: list = field(default_factory=list)       # (layer, x0, y0, x1, y1) in um


@dataclass
class Macro:
    name: str
    size: tuple = (float("nan"), float("nan"))
    origin: tuple = (0.0, 0.0)
    pins: dict = field(default_factory=dict)


def read_lef(lef: Path) -> Macro:
    """The first MACRO of a LEF file: SIZE, ORIGIN, and each PIN's USE, DIRECTION, RECTs."""
    text = Path(lef).read_text()
    m = re.search(r"^\s*MACRO\s+(\S+)(.*?)^\s*END\s+\1\b", text, re.M | re.S)
    if not m:
        raise LefError(f"{lef}: no MACRO ... END block")
    macro = Macro(m.group(1))
    body = m.group(2)
    if s := re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body, re.M):
        macro.size = (float(s.group(1)), float(s.group(2)))
    if o := re.search(r"^\s*ORIGIN\s+([-\d.]+)\s+([-\d.]+)\s*;", body, re.M):
        macro.origin = (float(o.group(1)), float(o.group(2)))
    for pm in re.finditer(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\b", body, re.M | re.S):
        pin = Pin(pm.group(1))
        if u := re.search(r"\bUSE\s+(\w+)", pm.group(2)):
            pin.use = u.group(1).upper()
        if d := re.search(r"\bDIRECTION\s+(\w+)", pm.group(2)):
            pin.direction = d.group(1).upper()
        current = None
        for kind, args in re.findall(r"\b(LAYER|RECT)\s+([^;]*);", pm.group(2)):
            if kind == "LAYER":
                current = args.split()[0]
            elif current:
                pin.rects.append((current, *map(float, args.split()[:4])))
        macro.pins[pin.name] = pin
    return macro


def _labels(layout: kdb.Layout, top: kdb.Cell) -> dict[str, list[tuple[int, kdb.Point]]]:
    """Top-level labels: name -> [(layer number, position in dbu)]."""
    out: dict = {}
    for li in layout.layer_indexes():
        for s in top.shapes(li).each(kdb.Shapes.STexts):
            out.setdefault(s.text.string, []).append((layout.get_info(li).layer, s.text.trans.disp))
    return out


def _metal_name(number: int) -> str | None:
    return next((n for n, (num, _) in tech()["layers"].items() if num == number), None)


def check_lef(lef: Path, gds: Path, netlist: Path, subckt: str) -> list[str]:
    """Problems of a LEF against its layout and its netlist (empty when it is right)."""
    macro = read_lef(lef)
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(subckt)
    if top is None:
        return [f"no cell {subckt} in {gds}"]
    dbu = layout.dbu
    problems = []
    if macro.name != subckt:
        problems.append(f"MACRO {macro.name} is not {subckt}")

    ports = {p.casefold() for p in sim.subckt_ports(netlist, subckt)}
    pins = {p.casefold(): p for p in macro.pins}
    if set(pins) != ports:
        problems.append(f"pins {sorted(pins)} are not the ports of {subckt} {sorted(ports)} "
                        f"(missing {sorted(ports - set(pins)) or 'none'}, extra {sorted(set(pins) - ports) or 'none'})")

    boundary = kdb.Region(top.begin_shapes_rec(layout.layer(*layer("prBoundary")))).bbox()
    if boundary.empty():
        problems.append(f"{subckt} has no prBoundary")
    else:
        b = boundary.to_dtype(dbu)
        want = {"SIZE": (b.width(), b.height()), "ORIGIN": (-b.left, -b.bottom)}
        for what, got in (("SIZE", macro.size), ("ORIGIN", macro.origin)):
            if any(not abs(g - w) <= TOLERANCE for g, w in zip(got, want[what])):
                problems.append(f"{what} {got[0]:g} {got[1]:g} is not the prBoundary's {want[what][0]:g} {want[what][1]:g}")

    labels = _labels(layout, top)
    metals: dict[str, kdb.Region] = {}
    for pin in macro.pins.values():
        want_use = pin_use(pin.name).upper()
        if pin.use != want_use:
            problems.append(f"pin {pin.name}: USE {pin.use or 'missing'}, expected {want_use}")
        if not pin.rects:
            problems.append(f"pin {pin.name}: no shape")
        for lay, *xy in pin.rects:
            if lay not in tech()["layers"]:
                problems.append(f"pin {pin.name}: layer {lay} is not a kit layer")
                continue
            if lay not in metals:
                metals[lay] = kdb.Region(top.begin_shapes_rec(layout.layer(*layer(lay)))).merged()
            on = [pos for num, pos in labels.get(pin.name, []) if _metal_name(num) == lay]
            holding = kdb.Region()
            for pos in on:
                holding += metals[lay].interacting(kdb.Region(kdb.Box(pos.x - 1, pos.y - 1, pos.x + 1, pos.y + 1)))
            rect = kdb.Region(kdb.DBox(*xy).to_itype(dbu))
            if not on:
                problems.append(f"pin {pin.name}: no label {pin.name} on {lay} in {gds.name}")
            elif not (rect - holding).is_empty():
                problems.append(f"pin {pin.name}: RECT {' '.join(f'{v:g}' for v in xy)} on {lay} is not on the "
                                f"metal under its label")
    return problems


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m blquad.layout.lef")
    ap.add_argument("gds")
    ap.add_argument("cell")
    ap.add_argument("out")
    ap.add_argument("netlist", help="netlist holding .subckt CELL (its ports are the pins)")
    ap.add_argument("--input", default="")
    ap.add_argument("--output", default="")
    a = ap.parse_args(argv)
    directions = {p: "input" for p in filter(None, a.input.split(","))}
    directions.update({p: "output" for p in filter(None, a.output.split(","))})
    try:
        ports = sim.subckt_ports(Path(a.netlist), a.cell)
        lef = write_lef(Path(a.gds), a.cell, Path(a.out), ports, directions)
    except (LefError, sim.SimError, pdk.PdkError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    problems = check_lef(lef, Path(a.gds), Path(a.netlist), a.cell)
    print(f"wrote {lef}")
    print("\n".join(f"  {p}" for p in problems) or "  LEF pins, shapes and size agree with the layout and netlist")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
