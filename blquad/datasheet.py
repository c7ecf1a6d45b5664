"""The datasheet: written from the spec table, the stored measurements and the waveforms of
the last run.  Markdown with PNG figures in datasheet/ (small, committed)."""
from __future__ import annotations

import importlib
import math
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import pdk, sim, spec, unmet

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "datasheet"
DPI = 80


def _fig(name: str, fig) -> str:
    OUT.mkdir(exist_ok=True)
    fig.tight_layout()
    fig.savefig(OUT / f"{name}.png", dpi=DPI)
    plt.close(fig)
    return f"![{name}]({name}.png)"


def plot_links(run: str, plots: list[tuple[str, str]], note: str) -> list[str]:
    """Markdown for the benches' plots of a run (build/plots/<stem>_<run>.png, copied into
    the datasheet's folder as <stem>.png); `note` follows each title (corner, load)."""
    import shutil
    from .ldo.plots import PLOTS
    OUT.mkdir(exist_ok=True)
    out = []
    for stem, title in plots:
        src = PLOTS / f"{stem}_{run}.png"
        if src.exists():
            shutil.copy(src, OUT / f"{stem}.png")
            out.append(f"{title} ({note}):\n\n![{stem}]({stem}.png)")
    return out


def _run_folder(bench: str, corner: str, run: str, block: str = "qst") -> Path:
    return sim.BUILD / "sim" / block / bench / corner / run


def spec_table(verdicts: list[spec.Verdict], extracted: list[spec.Verdict] | None = None) -> str:
    """The specification table: brief's figure, limit, schematic min/typ/max (and MC), and the
    extracted min/typ/max and verdict where a post-layout run exists."""
    post = {v.row.id: v for v in extracted or []}
    rows = ["| figure | unit | brief (reference) | limit | schematic min / typ / max | MC mean / sigma | result | "
            "extracted min / typ / max | extracted MC mean / sigma | extracted result |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    verdict = lambda v: {True: "pass", False: "**FAIL**", None: "not run" if v.row.bench else "later milestone"}[v.ok]
    mc = lambda v: (f"{spec.fmt(float(np.mean(v.mc)))} / {spec.fmt(float(np.std(v.mc, ddof=1)))}"
                    if len(v.mc) > 1 else "-")
    for v in verdicts:
        r = v.row
        e = post.get(r.id)
        ext = (" / ".join(spec.fmt(x) for x in e.stats()), mc(e), verdict(e)) if e and e.ok is not None else ("-", "-", "-")
        rows.append(f"| {r.id}: {r.figure} | {r.unit} | {spec.fmt(r.reference)} | {r.limit_text()} | "
                    f"{' / '.join(spec.fmt(x) for x in v.stats())} | {mc(v)} | {verdict(v)} | {' | '.join(ext)} |")
    return "\n".join(rows)


def coverage_note(run: str, verdicts: list[spec.Verdict]) -> str:
    """Which corners the table below measured, and what the committed full-form report says of
    the rest: the operating conditions above are the release set, not all of them are met."""
    corners = sorted({c.removesuffix("@blquad") for v in verdicts for c, _ in v.corners})
    text = (f"**Coverage.** The table below measured run `{run}` at {len(corners)} corners "
            f"({', '.join(corners)}).")
    release = unmet.release_failures()
    if not release:
        return text + " The full form (`make release`) has not been run."
    said = "; ".join(f"run `{r}`: {len(f)} failing row(s) ({', '.join(f) or 'none'})" for r, f in release.items())
    data = unmet.load()
    missing = [f"{rid} ({r})" for r, f in release.items() for rid in f if rid not in unmet.listed(data, r)]
    return (text + " The full form over the operating conditions above (`make release`, report "
            f"`datasheet/release.txt`) says: {said}. "
            + (f"Not on the list of unmet figures: {', '.join(missing)}." if missing
               else "Each of them is on the list of unmet figures below."))


def levels_reached_text(run: str, verdicts: list[spec.Verdict]) -> str:
    """What the triangle bench measured of the four levels, per corner of this run."""
    v = next((v for v in verdicts if v.row.id == "triangle_levels_reached"), None)
    if v is None or not v.corners:
        return "The triangle bench did not run."
    missed = [c for c, x in v.corners if x != 1]
    return (f"All four levels were reached on every half-period at {len(v.corners) - len(missed)} of "
            f"{len(v.corners)} corners of run `{run}`" + (f"; missed at {', '.join(missed)}." if missed else "."))


def plot_transfer(run: str) -> str:
    d = _run_folder("dc", "tt_27C", run)
    if not (d / "dc_up.raw").exists():
        return "(no DC run)"
    up, dn = sim.read_raw(d / "dc_up.raw"), sim.read_raw(d / "dc_down.raw")
    fig, ax = plt.subplots(figsize=(7, 4.2))
    ax.plot(up["vin"], up["vout"], label="vin rising")
    ax.plot(dn["vin"], dn["vout"], "--", label="vin falling")
    ax.set_xlabel("vin (V)"); ax.set_ylabel("vout (V)"); ax.grid(alpha=.4); ax.legend()
    ax.set_title("qst DC transfer, tt 27 C, 100 fF")
    return _fig("transfer", fig)


def plot_wave(run: str, bench: str, title: str) -> str:
    d = _run_folder(bench, "tt_27C", run)
    f = d / f"{bench}.raw"
    if not f.exists():
        return f"(no {bench} run)"
    r = sim.read_raw(f)
    fig, ax = plt.subplots(figsize=(8, 3.6))
    ax.plot(r["time"] * 1e9, r["vin"], label="vin")
    ax.plot(r["time"] * 1e9, r["vout"], label="vout")
    ax.set_xlabel("time (ns)"); ax.set_ylabel("V"); ax.grid(alpha=.4); ax.legend(loc="upper right")
    ax.set_title(title)
    return _fig(bench, fig)


def plot_mc(run: str) -> str:
    measured = spec.gather(run)
    ids = [f"threshold_{d}_{k}" for k in (1, 2, 3) for d in ("rise", "fall")] + [f"loop_width_{k}" for k in (1, 2, 3)]
    if not any("_mc" in c for c, _ in measured.get(ids[0], [])):
        return "(no Monte Carlo run)"
    fig, axes = plt.subplots(3, 3, figsize=(9, 7))
    for ax, rid in zip(axes.flat, ids):
        vals = [v for c, v in measured[rid] if "_mc" in c]
        ax.hist(vals, bins=12, color="tab:blue", alpha=.8)
        ax.set_title(f"{rid}\nmean {np.mean(vals):.3f} sd {1e3 * np.std(vals, ddof=1):.1f} mV", fontsize=8)
        ax.tick_params(labelsize=7)
    return _fig("montecarlo", fig)


def netlist_listing() -> str:
    from .qst import netlist, sizing
    z = sizing.QstSizes()
    lib = netlist.library(z)
    lines = [f"Transistor count of qst: **{netlist.transistor_count(z)}** (the reference: 34; this design adds",
             "the level translation and decode the reference's mux lacks, see feasibility notes).", "",
             "| subcircuit | ports | devices |", "|---|---|---|"]
    for c in lib.values():
        lines.append(f"| {c.name} | {' '.join(c.ports)} | {c.transistors(lib)} transistors |")
    return "\n".join(lines)


def views_section() -> str:
    """The views a user integrates, what each holds and how to load it; the LEF's pins as the
    committed LEF states them."""
    from .layout import lef
    top = ROOT / "blquad" / "top"
    macro = lef.read_lef(top / "blquad.lef")
    pins = [f"| {p.name} | {p.direction.lower()} | {p.use.lower()} | {r[0]} | "
            f"{r[1]:.3f}, {r[2]:.3f} .. {r[3]:.3f}, {r[4]:.3f} |" for p in macro.pins.values() for r in p.rects[:1]]
    return "\n".join([
        "## Views and how to use them", "",
        "| view | file | use |", "|---|---|---|",
        "| schematic netlist | `blquad/top/blquad.spice` | `.include` it with the kit's hv models "
        "(`.lib cornerMOShv.lib mos_tt`, the kit's `.spiceinit` beside the deck) and instance "
        "`Xq vin vout en vdd33 vdd3 vdd2 vdd1 vss blquad` |",
        "| LVS netlist | `blquad/top/blquad.cdl` | M-prefix devices, what the kit's KLayout LVS compares |",
        "| abstract | `blquad/top/blquad.lef` | LEF 5.7 macro for placement and routing: "
        f"{macro.size[0]:g} x {macro.size[1]:g} um, pins on Metal4 at the boundary, the rest obstruction |",
        "| behavioural model | `blquad/top/blquad.va` | `openvaf blquad.va` gives `blquad.osdi`; `osdi "
        "'/abs/path/blquad.osdi'` in `.spiceinit`, `N1 vin vout en vdd33 vdd3 vdd2 vdd1 vss bq` with "
        "`.model bq blquad` (`core_only=1`: the trigger alone on ideal rails) |",
        "| layout | `make layout` -> `build/layout/top/blquad.gds` | built, not committed |", "",
        "LEF pins (first rectangle of each):", "",
        "| pin | direction | use | layer | rectangle (um) |", "|---|---|---|---|---|", *pins, ""])


def section_hooks(run: str) -> list[str]:
    """Sections other blocks contribute (each module may define datasheet_section(run))."""
    out = []
    for mod in ("blquad.top.benches", "blquad.ldo.benches", "blquad.top.layout", "blquad.layout.pex",
                "blquad.top.vamodel"):
        try:
            m = importlib.import_module(mod)
        except ImportError:
            continue
        if hasattr(m, "datasheet_section"):
            out.append(m.datasheet_section(run, _fig))
    return out


def write(run: str = "schematic") -> Path:
    from .layout.pex import extracted_run
    from .qst import report
    verdicts = spec.check(run)
    post = [v for v in spec.check(extracted_run(run))]
    parts = [
        "# blquad — quaternary CMOS Schmitt trigger with on-chip 2 V / 1 V rails",
        "",
        "IHP SG13G2, thick-oxide devices only (sg13_hv_nmos / sg13_hv_pmos). Inverting four-level "
        "Schmitt trigger: input 0, 1, 2, 3 V gives output 3, 2, 1, 0 V, with three hysteresis loops. "
        "Generated by `make` from the spec table (blquad/spec.yaml) and the benches of run "
        f"`{run}`; every figure below was measured by that run.",
        "",
        "## Pins",
        "",
        "| pin | direction | description |", "|---|---|---|",
        "| vin | in | input, 0 ... vdd3 |",
        "| vout | out | four-level output vdd3 x (3, 2, 1, 0)/3, inverting; held at 0 V while en is low |",
        "| en | in | enable, 3.3 V logic (vdd33 domain) |",
        "| vdd33 | supply | 3.3 V: both LDOs and the enable logic |",
        "| vdd3 | supply | 3.0 V: the trigger's top rail (through the enable header) and the reference's input |",
        "| vdd2 | rail out | 2.0 V = 2/3 vdd3 from ldo_2v0 (sources and sinks); for monitoring and decoupling |",
        "| vdd1 | rail out | 1.0 V = 1/3 vdd3 from ldo_1v0 (sources and sinks); for monitoring and decoupling |",
        "| vss | ground | 0 V |",
        "",
        "## Operating conditions",
        "",
        "| condition | min | typ | max |", "|---|---|---|---|",
        f"| vdd33 | {3.3 * min(pdk.SUPPLY_SCALE):.3g} V | 3.3 V | {3.3 * max(pdk.SUPPLY_SCALE):.3g} V |",
        f"| vdd3 | {3.0 * min(pdk.SUPPLY_SCALE):.3g} V | 3.0 V | {3.0 * max(pdk.SUPPLY_SCALE):.3g} V |",
        f"| temperature | {min(pdk.TEMPS_C)} C | 27 C | {max(pdk.TEMPS_C)} C |",
        "| process | ss, sf, fs, ff | tt | |",
        "| load on vout | | 100 fF | |",
        "",
        f"Load 100 fF on vout in every bench. Corners in CI: {', '.join(c.name for c in pdk.CI_CORNERS)}; "
        "release: every process (tt ss ff sf fs) x -40/27/125 C x rails 0.95/1.00/1.05. Monte Carlo: "
        "`mos_tt_mismatch`, fixed seeds; trigger and LDOs 30 samples (CI) / 200 (release), the block "
        "as stated in its section; MC rows are judged at mean +- 3 sigma unless marked per sample. "
        "At a supply scale s != 1 thresholds and levels are divided by s (they are set by the rails). "
        "The table's min/max cover every corner of the run; typ is tt 27 C.",
        "", coverage_note(run, verdicts),
        "",
        "## Specification",
        "",
        spec_table(verdicts, post),
        "",
        "## Unmet figures",
        "",
        "The list `blquad/unmet.yaml` (printed by `make unmet`, last in CI): every row that fails in a run, "
        "its worst figure there and how many attempts are recorded; what each attempt tried and measured, "
        "and the analysis so far, are in the list.",
        "",
        unmet.markdown(unmet.load()),
        "",
        "## Transfer curve",
        "", plot_transfer(run), "",
        "## Waveforms",
        "", plot_wave(run, "staircase", "Reference staircase 0,1,2,3,2,1,0 V (0.25 us steps), tt 27 C"), "",
        plot_wave(run, "triangle", "0-3 V triangle at 6.7 MHz, tt 27 C"), "",
        "## Monte Carlo (mismatch)",
        "", plot_mc(run), "",
        "## Design decisions",
        "",
        "**Architecture.** Three identical six-transistor Schmitt comparators on the 3-2, 2-1 and 1-0 V "
        "spans (one sizing: each sees its own rails as bulks). The reference's 4:1 pass-transistor mux "
        "cannot work on these devices (a comparator's decision swings 1 V, too little to turn a pass "
        "device on and off); here each decision is translated to 0-3 V logic by cascode-voltage-switch "
        "level shifters, decoded by a NAND/NOR pair that selects one of four switches (PMOS to vdd3 and "
        "vdd2, NMOS to vdd1 and vss) drives vout, each with at least 2 V of gate drive. For speed "
        "each comparator drives its first level shifter directly, and a skewed "
        "span inverter on the shifter's other input: a rising input leaves the comparator at its output, "
        "a falling one first at its inner node ps (P1 winning over the feedback P3), nanoseconds earlier, "
        "so each shifter reads the node that moves first for the edge it carries (blquad/qst/netlist.py).",
        "",
        "**Bulks.** NMOS bulks sit in isolated p-wells (nBuLay under an n-well ring) at each span's low rail, "
        "PMOS n-wells at its high rail. Measured with the same sizes and every NMOS bulk on the substrate:",
        "", report.bulk_study(), "",
        "**Speed.** On a 1 V span every comparator trips in weak inversion (threshold voltages per "
        "corner in the hand-analysis table below), where the output device conducts nA; on the 40 mV/ns ramp of the 6.7 MHz triangle the "
        "input travels past the DC threshold before the output moves (hand analysis below; the "
        f"measured 6.7 MHz thresholds are in the table). {levels_reached_text(run, verdicts)}",
        "",
        "## Hand analysis against simulation",
        "", report.sizing_report(run), "",
        "## Netlist",
        "", netlist_listing(), "",
    ]
    parts += section_hooks(run) + [views_section()]
    OUT.mkdir(exist_ok=True)
    path = OUT / "datasheet.md"
    path.write_text("\n".join(parts) + "\n")
    return path
