"""LDO benches: write the netlist, run the ngspice control scripts in benches/ at each corner
(and a fixed-seed mismatch Monte Carlo), measure the waveforms, store the spec rows and
draw the datasheet plots.

Entry point: `run(corners, run='schematic', short=True)`.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .. import pdk, sim, spec
from ..measure import crossings
from . import netlist
from .sizing import LDO_1V0, LDO_2V0, LdoSizes

BENCHES = Path(__file__).resolve().parent / "benches"
LDOS = ("ldo_2v0", "ldo_1v0")
LOOP_LOADS = ("-1m", "-0.5m", "0", "0.5m", "1m")          # names used by static.cir
STEP_LEVELS = (100e-6, 0.0, -100e-6, 0.0, 1e-3, 0.0, -1e-3, 0.0)   # step.cir, after the first hold
T_HOLD = {True: 300e-9, False: 600e-9}                    # step hold time: short / full form
MC_SAMPLES = {True: 30, False: 200}
MC_SEED0 = 1


class MeasureError(ValueError):
    """A waveform does not hold what a measurement needs (e.g. no unity-gain crossing)."""


# --------------------------------------------------------------------------- measurements
def loop_margin(f: np.ndarray, t: np.ndarray) -> tuple[float, float, float]:
    """Unity-gain frequency, phase margin (deg) and low-frequency gain (dB) of a loop gain T(f)
    whose phase starts near 0 deg (negative feedback already accounted for).  The first
    downward crossing of |T| = 1 is used."""
    f, t = np.asarray(f, float), np.asarray(t, complex)
    if f.ndim != 1 or len(f) != len(t) or len(f) < 3:
        raise MeasureError("loop gain needs matching frequency and complex gain vectors (>= 3 points)")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("frequencies must increase")
    mag = 20 * np.log10(np.abs(t))
    ph = np.degrees(np.unwrap(np.angle(t)))
    ph -= 360 * np.round(ph[0] / 360)
    idx = np.nonzero((mag[:-1] > 0) & (mag[1:] <= 0))[0]
    if mag[0] <= 0 or len(idx) == 0:
        raise MeasureError("loop gain never crosses 0 dB downward in the swept range")
    k = idx[0]
    frac = mag[k] / (mag[k] - mag[k + 1])
    lf = np.log10(f[k]) + frac * (np.log10(f[k + 1]) - np.log10(f[k]))
    phase = ph[k] + frac * (ph[k + 1] - ph[k])
    return float(10 ** lf), float(180 + phase), float(mag[0])


def step_deviation(t: np.ndarray, v: np.ndarray, t_hold: float, levels=STEP_LEVELS) -> list[float]:
    """Signed peak deviation of v after each load step, from the value just before it.  Step k
    (k = 1, 2, ...) happens at k * t_hold and its window ends at the next step."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    out = []
    for k in range(1, len(levels) + 1):
        t0, t1 = k * t_hold, (k + 1) * t_hold
        if t1 > t[-1] * (1 + 1e-9):
            raise MeasureError(f"waveform ends at {t[-1]:.3g} s, before step window {k} ends ({t1:.3g} s)")
        base = float(np.interp(t0 - 0.02 * t_hold, t, v))
        sel = (t >= t0) & (t <= t1)
        dv = v[sel] - base
        out.append(float(dv[np.argmax(np.abs(dv))]))
    return out


def settle_after(t: np.ndarray, v: np.ndarray, t0: float, target: float, tol: float) -> float:
    """Time from t0 until v enters target +- tol for good (inf if it never does)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    sel = t >= t0
    ts, vs = t[sel], v[sel]
    if len(ts) == 0:
        raise MeasureError(f"waveform ends before t0={t0:.3g} s")
    bad = np.nonzero(np.abs(vs - target) > tol)[0]
    if len(bad) == 0:
        return 0.0
    if bad[-1] == len(ts) - 1:
        return math.inf
    k = bad[-1]   # interpolate the entry between the last bad sample and the next one
    e0, e1 = abs(vs[k] - target) - tol, abs(vs[k + 1] - target) - tol
    frac = e0 / (e0 - e1) if e0 != e1 else 1.0
    return float(ts[k] + frac * (ts[k + 1] - ts[k]) - t0)


def gain_at(f: np.ndarray, h: np.ndarray, f0: float) -> float:
    """|h| at f0 (log-frequency interpolation), e.g. the supply-to-output gain."""
    f = np.asarray(f, float)
    if not f[0] <= f0 <= f[-1]:
        raise MeasureError(f"{f0:g} Hz outside the swept {f[0]:g}-{f[-1]:g} Hz")
    return float(np.interp(np.log10(f0), np.log10(f), np.abs(np.asarray(h))))


def held_error(i: np.ndarray, v: np.ndarray, v_ideal: float, loads=(-4e-3, 4e-3)) -> float:
    """Worst |v - v_ideal| at the given held load currents of a DC load sweep."""
    i, v = np.asarray(i, float), np.asarray(v, float)
    order = np.argsort(i)
    i, v = i[order], v[order]
    for il in loads:
        if not i[0] - 1e-12 <= il <= i[-1] + 1e-12:
            raise MeasureError(f"load {il:g} A outside the sweep {i[0]:g}..{i[-1]:g} A")
    return float(max(abs(np.interp(il, i, v) - v_ideal) for il in loads))


def psrr_db(f: np.ndarray, h: np.ndarray, f0: float) -> float:
    """Supply rejection in dB (positive = attenuation) at f0 from the supply-to-output gain."""
    g = gain_at(f, h, f0)
    if g <= 0:
        raise MeasureError("supply-to-output gain is zero")
    return float(-20 * np.log10(g))


def load_regulation(i: np.ndarray, v: np.ndarray, span: float = 1e-3) -> float:
    """Output change per load current (V/A) between -span and +span of a DC load sweep."""
    i, v = np.asarray(i, float), np.asarray(v, float)
    order = np.argsort(i)
    i, v = i[order], v[order]
    if not (i[0] <= -span and i[-1] >= span):
        raise MeasureError(f"sweep {i[0]:g}..{i[-1]:g} A does not cover +-{span:g} A")
    return float((np.interp(span, i, v) - np.interp(-span, i, v)) / (2 * span))


# --------------------------------------------------------------------------- running
def read_complex(path: Path, name: str) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and one complex vector of an ngspice AC raw file."""
    from spicelib import RawRead
    raw = RawRead(str(path), verbose=False)
    names = {n.lower(): n for n in raw.get_trace_names()}
    f = np.abs(np.asarray(raw.get_trace(names["frequency"]).get_wave(0)))
    return f, np.asarray(raw.get_trace(names[name.lower()]).get_wave(0), complex)


@dataclass(frozen=True)
class Variant:
    """A netlist to simulate: the design itself or a planted fault."""
    tag: str = "schematic"
    z2: LdoSizes = LDO_2V0
    z1: LdoSizes = LDO_1V0
    netlist: Path | None = None      # a netlist holding both LDOs (e.g. extracted) instead of z2/z1's
    options: str = ""                # extra .options for the decks (e.g. "klu" on an extracted netlist)

    def sizes(self, name: str) -> LdoSizes:
        return {"ldo_2v0": self.z2, "ldo_1v0": self.z1}[name]


def write_netlist(v: Variant) -> Path:
    if v.netlist is not None:
        return v.netlist
    d = sim.BUILD / "netlists"
    d.mkdir(parents=True, exist_ok=True)
    sp, _ = netlist.write(d, f"ldo_{v.tag}", z2=v.z2, z1=v.z1)
    return sp


def _params(z: LdoSizes, c: pdk.Corner, short: bool) -> dict:
    return {"vref_dc": z.v_out * c.supply, "t_hold": T_HOLD[short], "t_en": 50e-9, "t_window": 400e-9,
            "i_static": 0.0}


def jobs(corners, v: Variant, short: bool = True, mc: int = 0) -> list[sim.Job]:
    sp = write_netlist(v)
    out = []
    for name in LDOS:
        z = v.sizes(name)
        for c in corners:
            for b in ("static", "step", "startup"):
                out.append(sim.Job(BENCHES / f"{b}.cir", c, sp, name, tag=v.tag, params=_params(z, c, short),
                                   options=v.options))
        c = pdk.Corner("tt", 27, mismatch=True)
        for k, (seed0, m) in enumerate(sim.mc_chunks(mc, MC_SEED0)):
            p = dict(_params(z, c, short), mc_seed0=seed0, mc_samples=m)
            for b in ("static_mc",) + (() if short else ("step_mc",)):
                out.append(sim.Job(BENCHES / f"{b}.cir", c, sp, name, tag=f"{v.tag}_{k}", params=p, options=v.options))
    return out


def measure_static(folder: Path, v_ideal: float) -> dict:
    op = sim.read_raw(folder / "static_op.raw")
    ld = sim.read_raw(folder / "static_load.raw")
    i, vo = ld["i(i-sweep)"], ld["out"]
    margins, ugfs = [], []
    for il in LOOP_LOADS:
        f, t = read_complex(folder / f"loop_{il}.raw", "T")
        u, pm, _ = loop_margin(f, t)
        margins.append(pm)
        ugfs.append(u)
    f, h = read_complex(folder / "psrr.raw", "v(out)")
    off = sim.read_raw(folder / "static_off.raw")
    return {
        "ldo_dc_error": abs(float(op["out"][0]) - v_ideal),
        "ldo_dc_offset": float(op["out"][0]) - v_ideal,
        "ldo_held_error_4ma": held_error(i, vo, v_ideal),
        "ldo_phase_margin": min(margins),
        "ldo_ugf_min": min(ugfs),
        "ldo_load_regulation": load_regulation(i, vo),
        "ldo_quiescent": -float(op["i(vdd33)"][0]),
        "ldo_off_current": abs(float(off["i(vdd33)"][0])),
        "ldo_psrr_1k": psrr_db(f, h, 1e3),
        "ldo_psrr_1m": psrr_db(f, h, 1e6),
    }


def measure_step(folder: Path, t_hold: float) -> dict:
    r = sim.read_raw(folder / "step.raw")
    dv = step_deviation(r["time"], r["out"], t_hold)
    return {"ldo_step_deviation": max(abs(x) for x in dv[4:]),
            "ldo_step_100u": max(abs(x) for x in dv[:4]),
            "ldo_step_src_1m": dv[4], "ldo_step_sink_1m": dv[6]}


def measure_startup(folder: Path, v_ideal: float, t_en: float) -> dict:
    """Time from en to the rail within 2 %, and the supply current at the end of the window:
    a rail within 2 % can still hide both pass devices on together (seen: ~7 mA)."""
    r = sim.read_raw(folder / "startup.raw")
    return {"ldo_startup": settle_after(r["time"], r["out"], t_en, v_ideal, 0.02 * v_ideal),
            "ldo_startup_current": -float(r["i(vdd33)"][-1])}


def measure_mc(folder: Path, v_ideal: float, seeds, step_folder: Path | None = None) -> dict[int, dict]:
    out = {}
    for s in seeds:
        _, v0, vsink, vsrc = np.loadtxt(folder / f"mc_{s}_dc.txt")
        pms = [loop_margin(*read_complex(folder / f"mc_{s}_loop_{il}.raw", "T"))[1] for il in ("-1m", "0", "1m")]
        out[s] = {"ldo_dc_error": abs(v0 - v_ideal), "ldo_dc_offset": v0 - v_ideal,
                  "ldo_held_error_4ma": max(abs(vsink - v_ideal), abs(vsrc - v_ideal)),
                  "ldo_phase_margin": min(pms)}
        if step_folder is not None:
            r = sim.read_raw(step_folder / f"mc_{s}_step.raw")
            dv = step_deviation(r["time"], r["out"], T_HOLD[False], levels=(1e-3, 0.0, -1e-3, 0.0))
            out[s]["ldo_step_deviation"] = max(abs(x) for x in dv)
    return out


def _folder(bench: str, name: str, c: pdk.Corner, tag: str) -> Path:
    return sim.Job(BENCHES / f"{bench}.cir", c, Path("."), name, tag=tag).folder


def run(corners=None, run: str = "schematic", short: bool = True, mc: int | None = None,
        variant: Variant = Variant(), plots: bool = True, simulate: bool = True) -> list:
    """Simulate both LDOs at every corner (and the Monte Carlo), store the spec figures under
    build/results/<run>/ and the plots under build/plots/; returns the verdicts of the ldo rows.
    simulate=False measures the waveforms of an earlier run again."""
    if variant == Variant():        # the design itself: its waveforms under the run's name, so
        variant = Variant(run)      # runs of different netlists or people never share a folder
    corners = list(corners or pdk.CI_CORNERS)
    n_mc = MC_SAMPLES[short] if mc is None else mc
    js = jobs(corners, variant, short, n_mc)
    failed = sim.run_tolerant(js) if simulate else set()
    for name in LDOS:
        z = variant.sizes(name)
        for c in corners:
            v_ideal, p = z.v_out * c.supply, _params(z, c, short)
            folders = {b: _folder(b, name, c, variant.tag) for b in ("static", "step", "startup")}
            if failed & set(folders.values()):
                spec.save(run, name, "ldo", c.name, spec.unmeasured("ldo"))
                continue
            vals = measure_static(folders["static"], v_ideal)
            vals.update(measure_step(folders["step"], p["t_hold"]))
            vals.update(measure_startup(folders["startup"], v_ideal, p["t_en"]))
            spec.save(run, name, "ldo", c.name, vals)
        for j in js:
            if j.subckt != name or j.bench.stem != "static_mc":
                continue
            step_dir = None if short else _folder("step_mc", name, j.corner, j.tag)
            seeds = range(j.params["mc_seed0"], j.params["mc_seed0"] + j.params["mc_samples"])
            measured = ({s: spec.unmeasured("ldo") for s in seeds} if {j.folder, step_dir} & failed
                        else measure_mc(j.folder, z.v_out, seeds, step_dir))
            for s, vals in measured.items():
                spec.save(run, name, "ldo_mc", f"{j.corner.name}{s}", vals)
    if plots:
        from . import plots as ldo_plots
        ldo_plots.draw(variant.tag, corners[0], T_HOLD[short])
    return spec.check(run, only_blocks=["ldo"])


# --------------------------------------------------------------------------- datasheet
EXTRA_FIGURES = (("ldo_step_100u", "peak deviation, +-100 uA step", "V"), ("ldo_step_src_1m", "1 mA source step", "V"),
                 ("ldo_step_sink_1m", "1 mA sink step", "V"), ("ldo_psrr_1k", "PSRR at 1 kHz", "dB"),
                 ("ldo_psrr_1m", "PSRR at 1 MHz", "dB"), ("ldo_load_regulation", "load regulation +-1 mA", "V/A"),
                 ("ldo_quiescent", "quiescent current", "A"), ("ldo_off_current", "off current (en low)", "A"),
                 ("ldo_startup", "start-up from en to 2 %", "s"),
                 ("ldo_startup_current", "supply current at the end of the start-up window", "A"), ("ldo_ugf_min", "unity-gain frequency (min over load)", "Hz"))


def figures_table(run: str) -> str:
    """Figures the LDO benches measure besides the spec rows (min/typ/max over the run's corners)."""
    measured = spec.gather(run)
    lines = ["| figure | unit | min | typ | max |", "|---|---|---|---|---|"]
    for key, text, unit in EXTRA_FIGURES:
        vals = [(c, v) for c, v in measured.get(key, []) if "_mc" not in c]
        if not vals:
            continue
        xs = [v for _, v in vals]
        typ = next((v for c, v in vals if c == "tt_27C"), math.nan)
        lines.append(f"| {text} | {unit} | {spec.fmt(min(xs))} | {spec.fmt(typ)} | {spec.fmt(max(xs))} |")
    return "\n".join(lines)


def design_sections(titles: tuple) -> list[str]:
    """The sections of DESIGN.md whose headings start with one of `titles` (the decisions a
    datasheet reader needs; the rest are the designer's notes), one heading level down."""
    parts = Path(__file__).with_name("DESIGN.md").read_text().split("\n## ")[1:]
    return ["### " + p.rstrip() + "\n" for p in parts if p.startswith(titles)]


def datasheet_section(run: str, fig) -> str:
    """The LDO section of the datasheet: architecture, extra figures, plots, hand analysis."""
    from . import sizing
    from ..datasheet import plot_links
    pics = plot_links(run, [("ldo_load_steps", "Load steps +-100 uA and +-1 mA (1 ns edges), source and sink"),
                            ("ldo_bode", "Loop gain (broken loop at fb) and phase margin, load -1..+1 mA"),
                            ("ldo_startup", "Start-up from en")], pdk.Corner().name)
    design = "\n".join(design_sections(("LDO architecture", "Reference", "Enable")) +
                       ["Design notes (area rework, planted fault, layout plan): blquad/ldo/DESIGN.md.", ""])
    return "\n".join([
        "## LDOs (`ldo_2v0`, `ldo_1v0`), reference and enable", "",
        "Two capless LDOs from one generator (blquad/ldo/netlist.py), 2.0 V and 1.0 V from vdd33 = 3.3 V; "
        "both source and sink current. Figures measured by the LDO benches (ideal vref, 100 fF-free rail: "
        "the rail carries only the LDO's own on-chip capacitance):", "",
        figures_table(run), "", *pics, "",
        "### Hand analysis (blquad/ldo/sizing.py), predicted against simulated at tt/27 C", "",
        "```", sizing.report(run), "```", "", design])
