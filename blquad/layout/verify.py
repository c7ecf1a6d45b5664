"""Glue to the kit's own KLayout DRC and LVS decks: run them, read their result databases,
write a short text report.  The decks run with the kit's Python ($PYTHON_EXE) from their
own folders; the result databases are read here with the klayout Python module.

DRC: the full deck (main tables + extra rules) with antenna, density off (density applies to
a finished tile).  LVS: deep mode; its exit code is 0 even on a mismatch, so the verdict is
read from the .lvsdb cross-reference."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import time
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as krdb

from .. import pdk


class VerificationError(RuntimeError):
    """The kit's DRC/LVS could not run or wrote no result."""


def kit_python() -> str:
    exe = os.environ.get("PYTHON_EXE")
    if not exe:
        raise VerificationError("PYTHON_EXE is not set: export PYTHON_EXE=/path/to/python "
                                "(the Python that runs the kit's run_drc.py/run_lvs.py)")
    if not (Path(exe).is_file() and os.access(exe, os.X_OK)):
        raise VerificationError(f"PYTHON_EXE={exe} is not an executable file")
    if not shutil.which("klayout"):
        raise VerificationError("klayout is not on PATH: the kit's run_drc.py/run_lvs.py call `klayout -b`")
    return exe


def deck_dir(kind: str) -> Path:
    d = pdk.klayout_tech() / kind
    script = d / f"run_{kind}.py"
    if not script.is_file():
        raise VerificationError(f"kit {kind.upper()} runner not found: {script}")
    return d


def _run(kind: str, args: list[str], run_dir: Path, timeout: float) -> subprocess.CompletedProcess:
    run_dir.mkdir(parents=True, exist_ok=True)
    d = deck_dir(kind)
    cmd = [kit_python(), str(d / f"run_{kind}.py"), *args, f"--run_dir={run_dir}"]
    proc = subprocess.run(cmd, cwd=d, capture_output=True, text=True, timeout=timeout)
    (run_dir / f"{kind}_stdout.txt").write_text(proc.stdout + proc.stderr)
    return proc


# --------------------------------------------------------------------------- DRC
@dataclass
class DrcResult:
    report: Path
    seconds: float
    counts: Counter                                  # rule -> markers (whole layout)
    by_cell: dict = field(default_factory=dict)      # top-level instance's cell -> Counter

    @property
    def clean(self) -> bool:
        return not self.counts


def run_drc(gds: Path, topcell: str, run_dir: Path, antenna: bool = True, mp: int = 1,
            timeout: float = 900) -> DrcResult:
    """The kit's full DRC deck on `topcell` (density off), markers counted per rule and per
    child cell of the top (see count_markers)."""
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)       # stale databases would be read as this run's
    args = [f"--path={gds}", f"--topcell={topcell}", "--no_density", f"--mp={mp}"]
    t0 = time.time()
    proc = _run("drc", args + (["--antenna"] if antenna else []), run_dir, timeout)
    seconds = time.time() - t0
    dbs = sorted(run_dir.glob("*_full.lyrdb")) or sorted(run_dir.glob("*.lyrdb"))
    if proc.returncode not in (0, 1) or len(dbs) != 1:
        raise VerificationError(f"kit DRC failed (exit {proc.returncode}, databases {dbs}); "
                                f"log tail:\n{(proc.stdout + proc.stderr)[-2000:]}")
    total, by_cell = count_markers(dbs[0], gds, topcell)
    if (proc.returncode == 0) != (not total):
        raise VerificationError(f"kit DRC exit {proc.returncode} disagrees with {sum(total.values())} markers in {dbs[0]}")
    return DrcResult(dbs[0], seconds, total, by_cell)


def count_markers(lyrdb: Path, gds: Path, topcell: str) -> tuple[Counter, dict]:
    """Markers per rule, and per child cell of `topcell`: a marker found inside a subcell
    counts for every child that uses it; a marker at top level counts for the child whose
    bounding box holds it (or for the top itself)."""
    db = krdb.ReportDatabase("drc")
    db.load(str(lyrdb))
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(topcell)
    children = {}
    for inst in top.each_inst():
        c = layout.cell(inst.cell_index)
        used = {layout.cell(i).name for i in c.called_cells()} | {c.name}
        children[c.name] = (inst.dbbox(), used)
    total, by_cell = Counter(), defaultdict(Counter)
    for item in db.each_item():
        rule = db.category_by_id(item.category_id()).name()
        cell = db.cell_by_id(item.cell_id()).name()
        total[rule] += 1
        if cell != topcell:
            owners = [n for n, (_, used) in children.items() if cell in used] or [cell]
        else:
            owners = [n for n, (bb, _) in children.items() if any(bb.contains(p) for p in _marker_points(item))] or [topcell]
        for n in owners:
            by_cell[n][rule] += 1
    return total, dict(by_cell)


def _marker_points(item) -> list:
    pts = []
    for v in item.each_value():
        for getter in ("polygon", "box", "edge_pair", "edge", "path"):
            if getattr(v, f"is_{getter}")():
                g = getattr(v, getter)()
                pts.append(g.bbox().center())
                break
    return pts


# --------------------------------------------------------------------------- LVS
@dataclass
class LvsResult:
    matched: bool
    lvsdb: Path
    seconds: float
    mismatches: list[str]          # human-readable: nets/devices/pins that do not pair
    extracted: Path


def run_lvs(gds: Path, cdl: Path, topcell: str, run_dir: Path, timeout: float = 600) -> LvsResult:
    """The kit's LVS (deep mode) of `topcell` against the CDL; verdict from the .lvsdb."""
    gds, cdl, run_dir = Path(gds).resolve(), Path(cdl).resolve(), Path(run_dir).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    t0 = time.time()
    proc = _run("lvs", [f"--layout={gds}", f"--netlist={cdl}", f"--topcell={topcell}", "--run_mode=deep"],
                run_dir, timeout)
    seconds = time.time() - t0
    lvsdb = run_dir / f"{gds.name.split('.')[0]}.lvsdb"
    if proc.returncode != 0 or not lvsdb.is_file():
        raise VerificationError(f"kit LVS failed (exit {proc.returncode}, {lvsdb} missing?); "
                                f"log tail:\n{(proc.stdout + proc.stderr)[-2000:]}")
    xref_ok, mismatches = read_lvsdb(lvsdb)
    # the deck also fails on top-level port names (flag_missing_ports), which the
    # cross-reference alone does not show: both must agree on a match
    log_ok = "Congratulations! Netlists match" in proc.stdout + proc.stderr
    return LvsResult(xref_ok and log_ok, lvsdb, seconds, mismatches, lvsdb.with_name(lvsdb.stem + "_extracted.cir"))


def read_lvsdb(lvsdb: Path) -> tuple[bool, list[str]]:
    """(matched, the circuits/nets/devices/pins left unpaired or mismatching, with device
    parameters, and the compare errors the database keeps)."""
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    ok = (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning)
    out, matched = [], True
    for cp in xref.each_circuit_pair():
        if cp.status() not in ok:
            matched = False
            out.append(f"circuit {(cp.first() or cp.second()).name}: {_status(cp.status())}")
        for kind, pairs in (("net", xref.each_net_pair(cp)), ("device", xref.each_device_pair(cp)),
                            ("pin", xref.each_pin_pair(cp))):
            for p in pairs:
                if kind == "device" and p.status() == kdb.NetlistCrossReference.MatchWithWarning:
                    # paired by topology, parameters (W/L) differ: the circuit's status says no match
                    out.append(f"  device parameters differ: layout={_describe(p.first())} schematic={_describe(p.second())}")
                    continue
                if p.status() in ok:
                    continue
                matched = False
                # a net present on both sides only follows from the unpaired items: skip it
                if kind != "net" or p.first() is None or p.second() is None:
                    out.append(f"  {kind} layout={_describe(p.first())} schematic={_describe(p.second())}")
    # compare messages kept in the database (e.g. "Port mismatch 'A' vs. 'B'")
    for sev, msg in re.findall(r"M\((E|W)\s+B\('((?:[^'\\]|\\.)*)'\)", lvsdb.read_text()):
        matched = matched and sev != "E"
        out.append(f"  {'error' if sev == 'E' else 'warning'}: {msg}")
    return matched, out


def _describe(obj) -> str:
    """Name of a net/pin, or a device with its class and parameters."""
    if obj is None:
        return "-"
    if isinstance(obj, kdb.Device):
        cls = obj.device_class()
        params = " ".join(f"{d.name}={obj.parameter(d.name):.4g}" for d in cls.parameter_definitions()
                          if d.is_primary and obj.parameter(d.name))
        return f"{obj.expanded_name()}({cls.name} {params})"
    name = obj.expanded_name() if hasattr(obj, "expanded_name") else obj.name
    return (name() if callable(name) else name) or "?"


def _status(s) -> str:
    S = kdb.NetlistCrossReference
    return {S.Match: "match", S.MatchWithWarning: "warning", S.Mismatch: "mismatch",
            S.NoMatch: "no match", S.Skipped: "skipped", S.None_: "none"}.get(s, str(s))


# --------------------------------------------------------------------------- report
def write_report(path: Path, drc: DrcResult | None, lvs: dict[str, LvsResult],
                 expected: dict[str, bool] | None = None) -> Path:
    """A short per-cell text report: DRC markers per rule, LVS verdicts (and the verdict
    expected, for deliberately broken cases)."""
    lines = []
    if drc is not None:
        lines += [f"DRC (kit deck, full, density off) {drc.report.name}: {drc.seconds:.1f} s, "
                  f"{sum(drc.counts.values())} markers"]
        for cell in sorted(drc.by_cell):
            c = drc.by_cell[cell]
            lines.append(f"  {cell}: " + ", ".join(f"{r} {n}" for r, n in sorted(c.items())))
        lines.append("  every other top-level cell: 0 markers")
    word = {True: "MATCH", False: "MISMATCH"}
    for cell, r in lvs.items():
        exp = f", expected {word[expected[cell]]}" if expected and cell in expected else ""
        lines.append(f"LVS {cell}: {word[r.matched]}{exp} ({r.seconds:.1f} s)")
        lines += [f"  {m}" for m in r.mismatches]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def render_png(gds: Path, cell: str, png: Path, size: int = 800) -> Path:
    """A modest PNG of a cell with the kit's layer colours (sg13g2.lyp), all levels shown."""
    import klayout.lay as klay
    view = klay.LayoutView()
    view.load_layout(str(gds))
    lyp = pdk.klayout_tech() / "sg13g2.lyp"
    if lyp.is_file():
        view.load_layer_props(str(lyp))
    cv = view.active_cellview()
    cv.cell_name = cell
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), size, size)
    return png


def out_dir_arg(argv: list[str], default: Path, module: str) -> Path:
    """The optional output folder of a layout main; an option-like argument is a mistake,
    not a folder to create."""
    if len(argv) > 1 or (argv and argv[0].startswith("-")):
        raise SystemExit(f"usage: python -m {module} [out_dir]  (builds the GDS, runs the kit's DRC and LVS; "
                         f"default out_dir {default})")
    return Path(argv[0]) if argv else default
