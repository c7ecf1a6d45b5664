"""Parasitic extraction (R and C) of blquad's layout cells with Magic, post-layout
re-simulation of the same benches on the extracted netlists, and the schematic-vs-extracted
comparison for the datasheet.

  python -m blquad.layout.pex extract GDS CDL CELL OUT_DIR [--rnets vdd3,vss,...]
  python -m blquad.layout.pex postlayout [--form short|full] [--run NAME] [--cells qst,...]
  python -m blquad.layout.pex compare [--base schematic] [--run extracted]

What the extracted netlist holds (pex.tcl), and why:
- every net's capacitance (area, fringe and coupling, Magic's ihp-sg13g2 extraction rules),
  capacitors under C_MIN dropped;
- a resistor network (extresist) on each cell's power nets: the nets that carry the supply
  and load currents (the cell's floorplan lists them), resistors under R_MIN merged.  Signal
  nets stay lumped: their wires are ohms against kilo- to mega-ohm device impedances and
  femtofarads;
- the devices as drawn (W, L, AS/AD/PS/PD per finger); fingers that are in parallel on the
  same nodes merged into one device with M.  Measured on ldo_2v0 (load-step bench, tt 27 C):
  schematic 12 s; R and C on every net (3,202 R, 345 devices) 4 min 40 s; C on every net with
  merged fingers (107 devices) 21 s.  The simulation cost goes with the number of devices, and
  resistors on a net split its fingers;
- conductors connected to nothing (dummy poly fingers, resistor bodies between their heads)
  tied to ground through FLOAT_R, so the matrix is not singular at DC;
- the schematic's port names in the schematic's order (benches wire by name anyway).
The extraction checks that the total gate width per (model, L) equals the schematic's.
The kit's LVS (run by each layout's build) is the connectivity verdict.

Contributors: read DEVELOPING.md (the field's rules, registry rules) before changing anything."""
from __future__ import annotations

import argparse
import json
import math
import re
import shutil
import subprocess
import sys
import time
from collections import Counter, defaultdict
from dataclasses import asdict, dataclass, field
from pathlib import Path
from typing import Callable

import klayout.db as kdb

from .. import pdk, sim, spec
from .lef import GROUND, magicrc

PEX_TCL = Path(__file__).with_name("pex.tcl")
PEX_DIR = sim.BUILD / "pex"
R_MIN = 1.0                      # ohm: smaller resistors merged into their neighbours
C_MIN_FF = 0.01                  # fF: smaller capacitors dropped
FLOAT_R = 1e12                   # ohm: ties a conductor connected to nothing to ground


class PexError(RuntimeError):
    """Extraction could not be set up or run, or its netlist does not match the schematic."""


# --------------------------------------------------------------------------- extraction
def flatten_for_pex(gds: Path, cell: str, out: Path) -> Path:
    """`cell` flattened into a GDS of its own, with only its own labels (a child's labels
    would become ports of the flat cell)."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise PexError(f"no cell {cell!r} in {gds}")
    for child in top.called_cells():
        for li in layout.layer_indexes():
            shapes = layout.cell(child).shapes(li)
            for s in list(shapes.each(kdb.Shapes.STexts)):
                shapes.erase(s)
    top.flatten(-1, True)
    opts = kdb.SaveLayoutOptions()
    opts.add_cell(top.cell_index())
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out), opts)
    return out


def extract(gds: Path, cdl: Path, cell: str, out_dir: Path, rnets=()) -> Path:
    """An ngspice netlist `.subckt cell <schematic ports>` with the layout's devices and its
    parasitics (see the module's notes); `rnets` get a resistor network.  Fails when the ports
    or the gate widths differ from the schematic's."""
    gds, cdl, out_dir = Path(gds).resolve(), Path(cdl).resolve(), Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    netlist = out_dir / f"{cell}_pex.spice"
    netlist.unlink(missing_ok=True)
    for stale in out_dir.glob("*.ext"):
        stale.unlink()
    flat = flatten_for_pex(gds, cell, out_dir / f"{cell}_flat.gds")
    driver = out_dir / f"{cell}_pex.tcl"
    driver.write_text(f"set gds {{{flat}}}\nset cell {{{cell}}}\nset out {{{netlist}}}\n"
                      f"set rnets {{{' '.join(rnets)}}}\nset rmin {R_MIN}\nset cmin {C_MIN_FF}\n"
                      f"source {{{PEX_TCL}}}\n")
    t0 = time.time()
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(driver)],
                       capture_output=True, text=True, cwd=out_dir, timeout=1800)
    (out_dir / f"{cell}_magic.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or not netlist.is_file():
        raise PexError(f"Magic extracted nothing from {cell} (exit {p.returncode}); log tail:\n"
                       f"{(p.stdout + p.stderr)[-2500:]}")
    conform_ports(netlist, cell, sim.subckt_ports(cdl, cell))
    attach_ports(netlist, cell, out_dir)
    floating = tie_floating(netlist, cell)
    canonical_order(netlist, cell)
    check_gate_widths(netlist, cdl, cell)
    st = stats(netlist, cell)
    st.floating, st.rnets, st.seconds = floating, list(rnets), round(time.time() - t0, 1)
    (out_dir / f"{cell}_pex_stats.json").write_text(json.dumps(asdict(st), indent=1))
    return netlist


def conform_ports(netlist: Path, cell: str, ports: list[str]) -> None:
    """Rewrite the extracted .SUBCKT line with the schematic's port names, in its order,
    matched by name regardless of case; the substrate port, if any, goes last.  Benches wire
    by name, so the order only keeps both netlists alike to read."""
    text = netlist.read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*(?:\n\+.*)*", text, re.I | re.M)
    if not m:
        raise PexError(f"no .subckt {cell} in {netlist}")
    extracted = {p.casefold(): p for p in sim.subckt_ports(netlist, cell)}
    wanted = {p.casefold() for p in ports}
    missing = sorted(wanted - set(extracted))
    extra = sorted(set(extracted) - wanted)
    if missing or extra:
        raise PexError(f"{netlist.name}: ports of the extracted {cell} differ from the schematic's "
                       f"(missing {missing or 'none'}, extra {extra or 'none'}): check the layout's labels")
    order = [extracted[p.casefold()] for p in ports]
    netlist.write_text(text[:m.start()] + f".SUBCKT {cell} {' '.join(order)}" + text[m.end():])


PORT_R = 1e-3                    # ohm: a port attached to its net's resistor network
TIE_RESISTORS = ("Rfloat", "Rport_")   # names of attach_ports' and tie_floating's resistors: not the layout's


def attach_ports(netlist: Path, cell: str, ext_dir: Path) -> list[str]:
    """Magic's resistance extraction sometimes leaves a port out of its net's network (seen on
    ldo_2v0's vdd33: the network's nodes vdd33.* are all there, the port node vdd33 reaches none
    of them).  Attach each such port to the network node nearest its pin (from Magic's .ext and
    .res.ext files; the pin and the node lie within a few um on the same strap); returns them."""
    text = netlist.read_text()
    used = {w for line in text.splitlines()[1:] if line and line[0] in "RCXrcx" for w in line.split()[1:]}
    pins = {m.group(1): ((int(m.group(2)) + int(m.group(4))) / 2, (int(m.group(3)) + int(m.group(5))) / 2)
            for m in re.finditer(r'^port "([^"]+)" \d+ (-?\d+) (-?\d+) (-?\d+) (-?\d+)', 
                                 (ext_dir / f"{cell}.ext").read_text(), re.M)}
    res = ext_dir / f"{cell}.res.ext"
    nodes = [(m.group(1), float(m.group(2)), float(m.group(3))) for m in
             re.finditer(r'^rnode "([^"]+)" \S+ \S+ (-?[\d.]+) (-?[\d.]+)', res.read_text(), re.M)] if res.is_file() else []
    attached, ties = [], ""
    for port in sim.subckt_ports(netlist, cell):
        net_nodes = [(n, x, y) for n, x, y in nodes if n.startswith(port + ".")]
        if port in used or not net_nodes or port not in pins:
            continue
        px, py = pins[port]
        nearest = min(net_nodes, key=lambda n: (n[1] - px) ** 2 + (n[2] - py) ** 2)[0]
        ties += f"Rport_{port} {port} {nearest} {PORT_R:g}\n"
        attached.append(port)
    if ties:
        m = re.search(r"^\.ends\b", text, re.M | re.I)
        netlist.write_text(text[:m.start()] + ties + text[m.start():])
    return attached


def tie_floating(netlist: Path, cell: str) -> int:
    """Tie each node that only capacitors reach (a conductor connected to nothing: a dummy
    poly finger, a resistor body between its heads) to ground through FLOAT_R, so
    the matrix is not singular at DC; returns how many."""
    text = netlist.read_text()
    elements = subckt_bodies(netlist)[cell.lower()]
    ports = set(sim.subckt_ports(netlist, cell))
    wired, capacitive = set(ports), set()
    for words in elements:
        nodes = [w for w in words[1:] if "=" not in w]
        if words[0][0] in "cC":
            capacitive |= set(nodes[:2])
        else:
            wired |= set(nodes[:-1] if words[0][0] in "xX" else nodes[:2])
    floating = sorted(n for n in capacitive - wired if n.lower() not in ("0", "gnd"))
    # to the simulator's ground: a leaf cell may have no ground port of its own
    ties = "".join(f"Rfloat{k} {n} 0 {FLOAT_R:g}\n" for k, n in enumerate(floating))
    m = re.search(r"^\.ends\b", text, re.M | re.I)
    netlist.write_text(text[:m.start()] + ties + text[m.start():])
    return len(floating)


NETWORK_NODE = re.compile(r"^(?P<net>[^.\s]+)\.[nt]\d+$")     # Magic's <net>.t<k> / <net>.n<k>
WL_ROUNDS = 4                   # neighbourhood refinements that tell a network's nodes apart


def _network_signatures(edges: dict[str, list[tuple[str, str]]]) -> dict[str, str]:
    """A label per node from the resistor values around it, refined WL_ROUNDS times over its
    neighbours' labels: the same for a node whatever Magic numbered it."""
    import hashlib
    sig = {n: "" for n in edges}
    for _ in range(WL_ROUNDS):
        sig = {n: hashlib.sha1((sig[n] + "|" + ",".join(sorted(f"{v}:{sig[m]}" for m, v in edges[n])))
                               .encode()).hexdigest()[:16] for n in edges}
    return sig


def _canonical_names(elements: list[list[str]]) -> dict[str, str]:
    """Old -> new name of every resistor-network node: terminals (.t) numbered per net in the
    order the devices (whose order Magic keeps) reach them, inner nodes (.n) breadth-first from
    the named ones, neighbours taken by resistor value and network signature."""
    names: dict[str, str] = {}
    count: Counter = Counter()

    def name(node: str, kind: str) -> None:
        net = NETWORK_NODE.match(node).group("net")
        names[node] = f"{net}.{kind}{count[net, kind]}"
        count[net, kind] += 1

    for words in elements:
        if words[0][0] in "xX":
            for w in words[1:]:
                if "=" not in w and NETWORK_NODE.match(w) and w not in names:
                    name(w, "t")
    edges: dict[str, list[tuple[str, str]]] = defaultdict(list)
    for words in elements:
        if words[0][0] in "rR":
            a, b, value = words[1], words[2], words[3]
            edges[a].append((b, value))
            edges[b].append((a, value))
    sig = _network_signatures(edges)
    key = lambda n: names.get(n, n)
    queue = sorted((n for n in edges if not NETWORK_NODE.match(n) or n in names), key=key)
    while queue:
        node = queue.pop(0)
        fresh = sorted({m: (v, sig[m]) for m, v in edges[node] if NETWORK_NODE.match(m) and m not in names}.items(),
                       key=lambda mv: mv[1])
        for m, _ in fresh:
            name(m, "n")
            queue.append(m)
    stray = sorted({w for words in elements for w in words[1:3] if NETWORK_NODE.match(w) and w not in names},
                   key=lambda n: sig.get(n, ""))
    for node in stray:                           # reached by capacitors only
        name(node, "n")
    return names


def _canonical_value(word: str) -> str:
    """A capacitor to 4 digits: Magic's sums of coupling terms differ from run to run in the 6th."""
    return f"{spice_number(word) * 1e15:.4g}f"


def canonical_order(netlist: Path, cell: str) -> None:
    """The same layout always gives the same netlist.  Magic's extresist numbers the nodes of a
    resistor network in an order that changes from run to run (measured: three extractions of
    qst, three netlists with the same resistors in other places), and ngspice's Newton
    iteration at a marginal point depends on the matrix order (the extracted qst's DC sweep at
    ss/-40 C failed with one numbering and passed with another).  Network nodes are renamed
    (_canonical_names), parasitics sorted and numbered; devices keep Magic's order."""
    body = subckt_bodies(netlist)[cell.lower()]
    lines = re.sub(r"\n\+", " ", netlist.read_text()).splitlines()
    start = next(i for i, l in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}\b", l, re.I))
    end = next(i for i in range(start, len(lines)) if re.match(r"\.ends\b", lines[i], re.I))
    names = _canonical_names(body)
    rename = lambda words: [words[0]] + [names.get(w, w) for w in words[1:]]
    devices = [rename(w) for w in body if w[0][0] not in "rRcC"]
    ties = sorted((rename(w) for w in body if w[0].startswith(TIE_RESISTORS)), key=lambda w: w[0])

    def parasitics(kind: str, value) -> list[str]:
        found = [rename(w) for w in body if w[0][0] in kind and not w[0].startswith(TIE_RESISTORS)]
        rows = sorted((*sorted(w[1:3]), value(w[3])) for w in found)
        return [f"{kind[-1]}{k} {a} {b} {v}" for k, (a, b, v) in enumerate(rows)]

    out = (lines[:start + 1] + [" ".join(w) for w in devices] + parasitics("rR", str)
           + parasitics("cC", _canonical_value) + [" ".join(w) for w in ties] + lines[end:])
    netlist.write_text("\n".join(out) + "\n")


# --------------------------------------------------------------------------- netlist reading
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(word: str) -> float:
    m = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", word.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: {word!r}")
    return float(m.group(1)) * _SCALE.get(m.group(2) or "", 1.0)


def subckt_bodies(netlist: Path) -> dict[str, list[list[str]]]:
    """Subcircuit name (lower case) -> its element lines as word lists (continuations joined)."""
    text = re.sub(r"\n\+", " ", netlist.read_text())
    out, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = out.setdefault(words[1].lower(), [])
        elif head == ".ends":
            current = None
        elif current is not None and not head.startswith("."):
            current.append(words)
    return out


def gate_widths(netlist: Path, cell: str) -> Counter:
    """Total gate width (um) per (device model, L in um) under `cell`, hierarchy and m expanded;
    MOS as M (CDL) or X (kit subcircuit) elements."""
    bodies = subckt_bodies(netlist)
    total: Counter = Counter()

    def walk(name: str, mult: float) -> None:
        for words in bodies[name]:
            params = {k.lower(): v for k, v in (w.split("=", 1) for w in words if "=" in w)}
            m = mult * spice_number(params.get("m", "1"))
            nodes_and_model = [w for w in words[1:] if "=" not in w]
            model = nodes_and_model[-1].lower()
            if words[0][0] in "mMxX" and model.startswith("sg13_"):
                l_um = round(spice_number(params["l"]) * 1e6, 4)
                total[(model, l_um)] += spice_number(params["w"]) * 1e6 * m
            elif words[0][0] in "xX" and model in bodies:
                walk(model, m)

    if cell.lower() not in bodies:
        raise PexError(f"no .subckt {cell} in {netlist}")
    walk(cell.lower(), 1.0)
    return Counter({k: round(v, 4) for k, v in total.items()})


def check_gate_widths(extracted: Path, schematic: Path, cell: str) -> None:
    got, want = gate_widths(extracted, cell), gate_widths(schematic, cell)
    if got != want:
        diff = {k: (got.get(k, 0), want.get(k, 0)) for k in set(got) | set(want) if got.get(k) != want.get(k)}
        raise PexError(f"{extracted.name}: total gate width (um) per (model, L) differs from the schematic "
                       f"(extracted, schematic): {diff}")


def net_of(node: str) -> str:
    """Magic names a node of a resistor network <net>.<n|t><k>: the net is the part before the
    first dot."""
    return node.lstrip("\\").split(".")[0]


@dataclass
class PexStats:
    cell: str
    resistors: int
    capacitors: int
    nodes: int
    devices: int
    total_c: float                                    # F, every capacitor
    net_c: dict = field(default_factory=dict)         # net -> F to every other net (ground included)
    net_r: dict = field(default_factory=dict)         # net -> sum of its resistors (ohm)
    floating: int = 0                                 # floating conductors tied to ground (FLOAT_R)
    rnets: list = field(default_factory=list)         # nets with a resistor network
    seconds: float = 0.0


def stats(netlist: Path, cell: str) -> PexStats:
    elements = subckt_bodies(netlist)[cell.lower()]
    net_c, net_r, nodes = defaultdict(float), defaultdict(float), set()
    n_r = n_c = n_dev = 0
    total_c = 0.0
    for words in elements:
        kind = words[0][0].upper()
        if words[0].startswith(TIE_RESISTORS):
            continue
        if kind in "RC":
            a, b, value = words[1], words[2], spice_number(words[3])
            nodes |= {a, b}
            if kind == "R":
                n_r += 1
                net_r[net_of(a)] += value
            else:
                n_c += 1
                total_c += value
                if net_of(a) != net_of(b):
                    net_c[net_of(a)] += value
                    net_c[net_of(b)] += value
        elif kind == "X":
            n_dev += 1
    return PexStats(cell, n_r, n_c, len(nodes), n_dev, total_c, dict(net_c), dict(net_r))


# --------------------------------------------------------------------------- post-layout sign-off
# Every extracted simulation uses ngspice's KLU solver: on the extracted block's staircase it
# took 100 s against 163 s (sparse), with the same waveforms (vout within 8 uV, rails within
# 0.2 uV; every figure identical to 1 uV).
EXTRACTED_OPTIONS = "klu"


def resistive_nets(power_nets) -> list[str]:
    """The nets that get a resistor network: a cell's power nets (its floorplan lists them)
    except ground.  Ground stays lumped: on the block it is every guard ring and tap (7,589
    resistors, none carrying the trigger's or the LDOs' current except short straps) and made
    the block's staircase 1.9x slower (210 s against 111 s, KLU)."""
    return [n for n in power_nets if not GROUND.match(n)]


def _qst_nets() -> list[str]:
    from ..qst.layout import floorplan
    return resistive_nets(floorplan()["route"]["power_nets"])


def _ldo_nets() -> list[str]:
    from ..ldo.layout import floorplan
    return resistive_nets(floorplan()["cells"]["ldo"]["power_nets"])


def _block_nets() -> list[str]:
    from ..top.layout import floorplan
    return resistive_nets(floorplan()["power_nets"])


# cell -> (the cells extracted for it, their resistive nets); all come from the block's layout
CELLS = {"qst": (("qst",), _qst_nets), "ldo": (("ldo_2v0", "ldo_1v0"), _ldo_nets),
         "blquad": (("blquad",), _block_nets)}


def extracted_run(run: str = "schematic") -> str:
    """Name of the post-layout run that pairs with a schematic run."""
    return "extracted" if run == "schematic" else f"{run}_extracted"


def _joined(netlists: list[Path], out: Path) -> Path:
    """One netlist file holding several extracted subcircuits (the LDO benches include one)."""
    out.write_text("\n".join(n.read_text() for n in netlists))
    return out


def extract_all(cells=tuple(CELLS), layout_dir: Path | None = None) -> tuple[dict[str, Path], object]:
    """Draw the block (its LVS must match: an extraction of an unverified layout signs nothing
    off) and extract each requested cell from it; returns (cell -> netlist, the layout build)."""
    from ..top import layout as top_layout
    lay = top_layout.build(out_dir=layout_dir or PEX_DIR / "layout", checks={"lvs"}, png=False)
    if lay.lvs is None or not lay.lvs.matched:
        raise PexError(f"the kit's LVS does not match ({lay.lvs.lvsdb if lay.lvs else 'not run'}); "
                       "fix the layout before extraction")
    out = {}
    for name in cells:
        subcells, nets = CELLS[name]
        parts = [extract(lay.gds, lay.cdl, sub, PEX_DIR / sub, nets()) for sub in subcells]
        out[name] = parts[0] if len(parts) == 1 else _joined(parts, PEX_DIR / f"{name}_pex.spice")
    return out, lay


def schematic_run(run: str) -> str:
    """The schematic run an extracted run pairs with (extracted_run's inverse)."""
    return "schematic" if run == "extracted" else run.removesuffix("_extracted")


def clear_results(run: str, cells) -> None:
    """Drop the stored figures of `cells` (their subcircuits' result files) from `run`, and
    only those: a post-layout run of some cells keeps the others' figures in the table."""
    folder = sim.BUILD / "results" / run
    prefixes = tuple(f"{sub}." for c in cells for sub in CELLS[c][0])
    for f in folder.glob("*.json") if folder.is_dir() else ():
        if f.name.startswith(prefixes):
            f.unlink()


def postlayout(run: str = "extracted", short: bool = True, cells=tuple(CELLS), corners=None,
               mc: int | None = None, layout_dir: Path | None = None, benches_only=None) -> dict[str, Path]:
    """Extract every cell from the block's layout and run each cell's benches on its extracted
    netlist under `run` (CI corners and Monte Carlo by default)."""
    from ..ldo import benches as ldo_benches
    from ..qst import benches as qst_benches
    from ..top import benches as top_benches
    corners = corners or (pdk.CI_CORNERS if short else pdk.FULL_CORNERS)
    clear_results(run, cells)
    need = set(cells) | ({"qst"} if "blquad" in cells else set())    # the block's DC sweep runs on qst
    netlists, lay = extract_all(tuple(c for c in CELLS if c in need), layout_dir)
    for r in (run, schematic_run(run)):          # the area row belongs to both tables
        spec.save(r, "blquad", "layout", pdk.Corner().name, {"area": lay.area_um2})
    if "qst" in cells:
        qst_benches.run(corners, run_name=run, netlist=netlists["qst"], subckt="qst", short=short,
                        mc_samples=mc, options=EXTRACTED_OPTIONS,
                        **({"benches_only": benches_only} if benches_only else {}))
    if "ldo" in cells:
        ldo_benches.run(corners, run=run, short=short, mc=mc, plots=False,
                        variant=ldo_benches.Variant(run, netlist=netlists["ldo"], options=EXTRACTED_OPTIONS))
    if "blquad" in cells:
        top_benches.run(corners, run=run, short=short, mc=mc, plots=False,
                        variant=top_benches.Variant(run, netlist=netlists["blquad"], qst_netlist=netlists["qst"],
                                                    options=EXTRACTED_OPTIONS))
    return netlists


# --------------------------------------------------------------------------- comparison
@dataclass
class Shift:
    row: spec.Row
    base: spec.Verdict
    post: spec.Verdict
    by_corner: dict            # corner -> extracted - schematic

    @property
    def worst(self) -> float:
        vals = [v for v in self.by_corner.values() if not math.isnan(v)]
        return max(vals, key=abs) if vals else float("nan")


def compare(base: str = "schematic", run: str = "extracted") -> list[Shift]:
    """Every spec row measured in both runs: both verdicts and the per-corner shift."""
    a, b = spec.gather(base), spec.gather(run)
    out = []
    for row in spec.load_table():
        if row.id not in a or row.id not in b:
            continue
        va, vb = spec.judge(row, a[row.id]), spec.judge(row, b[row.id])
        base_at = dict(va.corners)
        shift = {c: v - base_at[c] for c, v in vb.corners if c in base_at}
        out.append(Shift(row, va, vb, shift))
    return out


def _mc_text(v: spec.Verdict) -> str:
    if len(v.mc) < 2:
        return "-"
    import numpy as np
    return f"{spec.fmt(float(np.mean(v.mc)))} / {spec.fmt(float(np.std(v.mc, ddof=1)))}"


def added_delay(s: Shift, shift: float) -> float:
    """A threshold shift on the triangle bench as a delay (s): the shift in the direction of
    the ramp over the ramp's slope (0 .. vdd3 in half a period)."""
    from ..qst import benches
    if s.row.bench != "triangle" or not ("rise" in s.row.id or "fall" in s.row.id):
        return float("nan")
    slope = 2 * pdk.RAILS["vdd3"] * benches.F_TRIANGLE
    return (shift if "rise" in s.row.id else -shift) / slope + 0.0     # + 0.0: no '-0' in the table


def comparison_markdown(shifts: list[Shift]) -> str:
    lines = ["| figure | unit | limit | schematic min / typ / max | extracted min / typ / max | shift typ | "
             "worst shift | added delay typ (ns) | MC mean / sd schematic | MC mean / sd extracted | extracted |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for s in shifts:
        typ_shift = s.post.stats()[1] - s.base.stats()[1]
        res = {True: "pass", False: "**FAIL**", None: "-"}[s.post.ok]
        lines.append(
            f"| {s.row.id} | {s.row.unit} | {s.row.limit_text()} | "
            f"{' / '.join(spec.fmt(x) for x in s.base.stats())} | {' / '.join(spec.fmt(x) for x in s.post.stats())} | "
            f"{spec.fmt(typ_shift)} | {spec.fmt(s.worst)} | {spec.fmt(added_delay(s, typ_shift) * 1e9)} | "
            f"{_mc_text(s.base)} | {_mc_text(s.post)} | {res} |")
    return "\n".join(lines)


def plot_shifts(shifts: list[Shift]):
    """Per-corner shift of the dynamic (transient bench) figures: what the parasitics cost."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    dyn = [s for s in shifts if s.row.bench in ("triangle", "staircase") and s.by_corner and s.row.unit == "V"]
    corners = sorted({c for s in dyn for c in s.by_corner})
    fig, ax = plt.subplots(figsize=(8, 3.6))
    width = 0.8 / max(1, len(corners))
    x = np.arange(len(dyn))
    for i, c in enumerate(corners):
        ax.bar(x + i * width, [1e3 * s.by_corner.get(c, float("nan")) for s in dyn], width, label=c)
    ax.set_xticks(x + width * (len(corners) - 1) / 2, [s.row.id.replace("dyn_threshold_", "") for s in dyn], fontsize=8)
    ax.set_ylabel("extracted - schematic (mV)")
    ax.axhline(0, color="k", lw=0.5)
    ax.legend(fontsize=7, ncol=len(corners))
    ax.grid(alpha=0.3)
    return fig


def _stats_markdown(cells) -> str:
    lines = []
    for name in [sub for c in cells for sub in CELLS[c][0]]:
        f = PEX_DIR / name / f"{name}_pex_stats.json"
        if not f.is_file():
            continue
        st = json.loads(f.read_text())
        by_c = sorted(st["net_c"].items(), key=lambda kv: -kv[1])
        ports = [(n, c) for n, c in by_c if not re.match(r"[aw]_\d", n)]
        inner = [c for n, c in by_c if re.match(r"[aw]_\d", n)]
        lines.append(f"- `{name}`: {st['devices']} devices (parallel fingers merged), {st['resistors']} R on "
                     f"{', '.join(st['rnets']) or 'no net'}, {st['capacitors']} C on {st['nodes']} nodes; "
                     f"{st['floating']} floating conductors tied to ground; total C {st['total_c'] * 1e15:.1f} fF; "
                     "port net C (fF): " + ", ".join(f"{n} {c * 1e15:.1f}" for n, c in ports)
                     + (f", largest internal net {inner[0] * 1e15:.1f}" if inner else "")
                     + f"; extraction {st['seconds']} s wall")
    return "\n".join(lines)


def datasheet_section(run: str, fig) -> str:
    """Markdown: extraction figures and the schematic-vs-extracted table of run `run`."""
    post = extracted_run(run)
    shifts = compare(run, post)
    head = ["## Post-layout (extracted R and C)", ""]
    if not shifts:
        return "\n".join(head + [f"Run `{post}` has no results: `python -m blquad.layout.pex postlayout` "
                                 "has not run with this datasheet.", ""])
    parts = head + [
        f"Layout flattened and extracted by Magic (C on every net, a resistor network on each cell's power "
        f"nets, resistors under {R_MIN:g} ohm merged, capacitors under {C_MIN_FF:g} fF dropped), the "
        f"same benches re-run on the extracted netlist (run `{post}`) against run `{run}`. "
        "min/typ/max over the corners both runs share; typ is tt 27 C; shift = extracted - schematic.",
        "", _stats_markdown(CELLS), "", comparison_markdown(shifts), ""]
    if any(s.row.bench in ("triangle", "staircase") and s.by_corner for s in shifts):
        parts += [fig("postlayout_shift", plot_shifts(shifts)), ""]
    return "\n".join(parts)


# --------------------------------------------------------------------------- command line
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m blquad.layout.pex")
    sub = ap.add_subparsers(dest="cmd", required=True)
    e = sub.add_parser("extract")
    for a in ("gds", "cdl", "cell", "out_dir"):
        e.add_argument(a)
    e.add_argument("--rnets", default="", help="comma-separated nets that get a resistor network")
    p = sub.add_parser("postlayout")
    p.add_argument("--form", choices=("short", "full"), default="short")
    p.add_argument("--run", default=None)
    p.add_argument("--cells", default=",".join(CELLS))
    c = sub.add_parser("compare")
    c.add_argument("--base", default="schematic")
    c.add_argument("--run", default=None)
    args = ap.parse_args(argv)
    try:
        if args.cmd == "extract":
            n = extract(Path(args.gds), Path(args.cdl), args.cell, Path(args.out_dir),
                        [x for x in args.rnets.split(",") if x])
            print(f"wrote {n}\n{n.with_name(f'{args.cell}_pex_stats.json').read_text()}")
        elif args.cmd == "postlayout":
            run = args.run or extracted_run("schematic" if args.form == "short" else "release")
            for name, n in postlayout(run, args.form == "short", args.cells.split(",")).items():
                print(f"{name}: {n}")
            print(f"judge the figures with `python -m blquad check --run {run}`")
        else:
            print(comparison_markdown(compare(args.base, args.run or extracted_run(args.base))))
    except (PexError, pdk.PdkError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
