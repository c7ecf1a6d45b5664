"""Block benches of blquad: start-up from en to a valid output, off current (27 C and 125 C,
vin at 0 and 3 V), quiescent current, rail droop at the output transitions of the staircase
and of the 6.7 MHz triangle.  Entry point: `run(corners, run='schematic', short=True)`.

Everything is judged against ideal values derived from vdd3 (the reference divides vdd3):
vdd2 = 2/3 vdd3, vdd1 = 1/3 vdd3, output levels vdd3 * (3, 2, 1, 0) / 3.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .. import measure, pdk, sim, spec
from ..ldo.benches import MC_SEED0, MeasureError, settle_after
from ..qst import benches as qst_benches
from . import netlist

BENCHES = Path(__file__).resolve().parent / "benches"
T_EN = 100e-9              # en rises here in startup.cir
# startup.cir runs this long after en; its last 50 ns give the quiescent current.  After the
# rails settle the supply current still decays from mA (the class-AB stages' bias settling):
# extracted, ff/125 C, it was 480 uA at 400 ns against ~460 uA settled (the schematic 458 uA),
# which read as 506 uA of "quiescent" current.  600 ns leaves it settled at every CI corner.
T_WINDOW = 600e-9
T_SETTLE = 500e-9          # stimulus starts here in staircase/triangle (start-up and the
                           # trigger's delayed strong supply switch are over by then)
T_STEP = 250e-9            # staircase: the reference's 0.25 us per level
F_TRI = 6.7e6              # triangle: the reference's 6.7 MHz
RAIL_TOL = 0.02            # start-up: rails within 2 % ...
OUT_TOL = 0.020            # ... and the output within 20 mV of its ideal level
OFF_TEMPS = (27, 125)
# Block Monte Carlo samples (one start-up + staircase each): short form (CI) / full form
# (release).  The trigger's and the LDOs' own Monte Carlo runs hold 30 / 200 samples; the
# block adds their interaction (start-up, droop, levels).  5 in CI: a sample costs ~40 CPU-s
# schematic and ~100 CPU-s extracted (measured), and CI runs both on 2 cores within 60 min;
# the block's spread is small (measured with 10 samples, schematic: start-up sigma 9 ns,
# rail droop sigma 0.4 mV, quiescent current sigma 16 uA).
MC_SAMPLES = {True: 5, False: 200}
# Figures the block shares with the trigger's rows (thresholds, levels) are stored under this
# corner suffix, so the table's min/max cover both the ideal rails and the LDO rails.
ON_RAILS = "@blquad"


@dataclass(frozen=True)
class Variant:
    tag: str = "schematic"
    sizes: netlist.BlockSizes = netlist.BlockSizes()
    netlist: Path | None = None          # the block's netlist (e.g. extracted) instead of sizes'
    qst_netlist: Path | None = None      # the trigger's own (for its DC sweep on the LDO rails)
    options: str = ""                    # extra .options for the decks (e.g. "klu" on an extracted netlist)


FAULT = Variant("fault_pass_div10", netlist.undersized_pass())   # see netlist.undersized_pass
def fault_text() -> str:
    """The planted fault in words, with the finger counts the two netlists draw."""
    from ..ldo import netlist as ldo_netlist
    def pass_fingers(sizes: netlist.BlockSizes) -> dict:
        cell = ldo_netlist.ldo("ldo_2v0", sizes.ldo_2v0)
        return {m.name: m.ng for m in cell.items if m.name in ("MPP", "MNP")}
    good, bad = pass_fingers(netlist.BlockSizes()), pass_fingers(FAULT.sizes)
    return (f"both LDOs' pass devices drawn with a tenth of their width (PMOS {bad['MPP']} fingers instead of "
            f"{good['MPP']}, NMOS {bad['MNP']} instead of {good['MNP']}: a dropped digit in the finger count), "
            "replicas and compensation unchanged")


def ideal(c: pdk.Corner) -> dict:
    v3 = c.rail("vdd3")
    return {"vdd2": 2 * v3 / 3, "vdd1": v3 / 3, "step": v3 / 3}


def out_level(vin: float, c: pdk.Corner) -> float:
    """Ideal output for a static input well inside a band (in 0,1,2,3 -> out 3,2,1,0 steps)."""
    s = ideal(c)["step"]
    band = int(np.clip(np.floor(vin / s + 0.5), 0, 3))
    return (3 - band) * s


# --------------------------------------------------------------------------- measurements
def startup_time(t, en, rails: dict, targets: dict, vout, vout_ideal: float) -> float:
    """From en crossing half its swing until every rail is within RAIL_TOL of its target and
    vout within OUT_TOL of its ideal level, for good."""
    t = np.asarray(t, float)
    en = np.asarray(en, float)
    k = np.nonzero(en > 0.5 * en.max())[0]
    if len(k) == 0:
        raise MeasureError("en never rises")
    t_en = t[k[0]]
    times = [settle_after(t, rails[n], t_en, targets[n], RAIL_TOL * targets[n]) for n in rails]
    times.append(settle_after(t, vout, t_en, vout_ideal, OUT_TOL))
    return float(max(times))


def transitions_droop(t, rail, edges, t_before: float = 20e-9) -> float:
    """Largest |rail - its value just before the edge| from each edge to the next one."""
    t, rail = np.asarray(t, float), np.asarray(rail, float)
    worst = 0.0
    ends = list(edges[1:]) + [t[-1]]
    for e0, e1 in zip(edges, ends):
        pre = (t >= e0 - t_before) & (t < e0)
        win = (t >= e0) & (t <= e1)
        if not pre.any() or not win.any():
            raise MeasureError(f"no samples around the edge at {e0:.3g} s")
        base = float(np.mean(rail[pre]))
        worst = max(worst, float(np.max(np.abs(rail[win] - base))))
    return worst


def steady_droop(t, rail, t0: float) -> float:
    """Largest |rail - its median| after t0 (continuous input such as the triangle)."""
    t, rail = np.asarray(t, float), np.asarray(rail, float)
    sel = t >= t0
    if not sel.any():
        raise MeasureError(f"waveform ends before {t0:.3g} s")
    return float(np.max(np.abs(rail[sel] - np.median(rail[sel]))))


def level_errors(t, vout, edges, levels, delay: float = 50e-9) -> list[float]:
    """Worst |vout - level| from `delay` after each edge to the next edge."""
    t, vout = np.asarray(t, float), np.asarray(vout, float)
    ends = list(edges[1:]) + [t[-1]]
    out = []
    for e0, e1, lv in zip(edges, ends, levels):
        sel = (t >= e0 + delay) & (t < e1) if e1 < t[-1] else (t >= e0 + delay)
        if not sel.any():
            raise MeasureError(f"no samples {delay:.3g} s after the edge at {e0:.3g} s")
        out.append(float(np.max(np.abs(vout[sel] - lv))))
    return out


# --------------------------------------------------------------------------- running
def write_netlist(v: Variant) -> Path:
    if v.netlist is not None:
        return v.netlist
    sp, _ = netlist.write(v.sizes, sim.BUILD / "netlists", f"blquad_{v.tag}")
    return sp


def _params(c: pdk.Corner) -> dict:
    s = ideal(c)["step"]
    return {"t_en": T_EN, "t_window": T_WINDOW, "vin_a": 1.0 * s, "vin_b": 2.0 * s,
            "t_step": T_STEP, "t_settle": T_SETTLE, "f_tri": F_TRI, "n_periods": 2}


def jobs(corners, v: Variant, benches=("startup", "off", "staircase", "triangle")) -> list[sim.Job]:
    sp = write_netlist(v)
    return [sim.Job(BENCHES / f"{b}.cir", c, sp, "blquad", tag=v.tag, params=_params(c), options=v.options)
            for c in corners for b in benches]


def _folder(bench: str, c: pdk.Corner, tag: str) -> Path:
    return sim.BUILD / "sim" / "blquad" / bench / c.name / tag


def measure_startup(c: pdk.Corner, tag: str) -> dict:
    p, tg = _params(c), ideal(c)
    times, iq = [], []
    for case, vin in (("a", p["vin_a"]), ("b", p["vin_b"])):
        r = sim.read_raw(_folder("startup", c, tag) / f"startup_{case}.raw")
        t = r["time"]
        times.append(startup_time(t, r["en"], {"vdd2": r["vdd2"], "vdd1": r["vdd1"]}, tg, r["vout"],
                                  out_level(vin, c)))
        last = t >= t[-1] - 50e-9
        iq.append(-float(np.mean(r["i(vdd33)"][last] + r["i(vdd3)"][last])))
    return {"startup_time": max(times), "quiescent_current": max(iq)}


# The inputs drive only gates: a DC current through them means the operating point is not
# a solution (measured: a failed op at ss 27 C reported 14 uA from vdd33 and 0.6 uA into en)
GATE_CURRENT_MAX = 10e-12


def off_current(r: dict, where: str) -> float:
    """Supply current (vdd33 + vdd3) of one disabled operating point, refused when the
    ideal sources on the gate-only inputs carry current (a non-converged point)."""
    for src in ("i(vin)", "i(ven)"):
        if abs(float(r[src][0])) > GATE_CURRENT_MAX:
            raise MeasureError(f"{where}: {src} = {float(r[src][0]):.3g} A into gates only: "
                               "the operating point did not converge")
    return abs(float(r["i(vdd33)"][0])) + abs(float(r["i(vdd3)"][0]))


def measure_off(c: pdk.Corner, tag: str) -> dict[str, float]:
    out = {}
    for temp in OFF_TEMPS:
        raws = [_folder("off", c, tag) / f"off_{temp}_vin{v}.raw" for v in (0, 3)]
        out[temp] = max(off_current(sim.read_raw(f), str(f)) for f in raws)
    return out


STAIRCASE_OUT = (2, 1, 0, 1, 2, 3)        # output level (in steps) for in = 1,2,3,2,1,0 steps


def staircase_figures(t, vout, vdd2, vdd1, step: float) -> dict:
    """Droop of each rail at the staircase's transitions and the worst error of each output
    level (level_error_k, k = 3..0 in steps of vdd3/3) 50 ns after each edge; the level 3 is
    also checked before the first edge (the settled start-up state)."""
    edges = [T_SETTLE + k * T_STEP for k in range(len(STAIRCASE_OUT))]
    errs = level_errors(t, vout, [T_SETTLE - T_STEP] + edges, [3 * step] + [k * step for k in STAIRCASE_OUT])
    fig = {"rail_droop_2v": transitions_droop(t, vdd2, edges), "rail_droop_1v": transitions_droop(t, vdd1, edges)}
    for k, e in zip((3,) + STAIRCASE_OUT, errs):
        fig[f"level_error_{k}"] = max(fig.get(f"level_error_{k}", 0.0), e)
    return fig


def measure_staircase(c: pdk.Corner, tag: str) -> dict:
    r = sim.read_raw(_folder("staircase", c, tag) / "staircase.raw")
    return staircase_figures(r["time"], r["vout"], r["vdd2"], r["vdd1"], ideal(c)["step"])


def measure_triangle(c: pdk.Corner, tag: str) -> dict:
    """Rail droop during the 6.7 MHz triangle and the trigger's dynamic figures on the LDO
    rails (the same measurement as qst's triangle bench, from the triangle's start)."""
    r = sim.read_raw(_folder("triangle", c, tag) / "triangle.raw")
    t = r["time"]
    t0 = T_SETTLE + 0.25 / F_TRI          # after the first, slow-starting quarter period
    fig = {"rail_droop_2v": steady_droop(t, r["vdd2"], t0), "rail_droop_1v": steady_droop(t, r["vdd1"], t0)}
    sel = t >= T_SETTLE
    fig.update(measure.triangle_figures(t[sel] - T_SETTLE, r["vin"][sel], r["vout"][sel], 1 / F_TRI,
                                        _params(c)["n_periods"], 1, c.supply))
    return fig


def settled_rails(c: pdk.Corner, tag: str) -> dict:
    """vdd2 and vdd1 as the block's LDOs hold them, static input, after start-up (mean of the
    last 50 ns of both start-up runs)."""
    vals = {"vdd2": [], "vdd1": []}
    for case in ("a", "b"):
        r = sim.read_raw(_folder("startup", c, tag) / f"startup_{case}.raw")
        last = r["time"] >= r["time"][-1] - 50e-9
        for k in vals:
            vals[k].append(float(np.mean(r[k][last])))
    return {k: float(np.mean(v)) for k, v in vals.items()}


def dc_on_rails_job(c: pdk.Corner, v: "Variant", dut: Path) -> sim.Job:
    """The trigger's DC sweep (qst's dc.cir) on the rails the block's LDOs deliver.  The whole
    block has no DC solution through the enable latch and the regenerative trip at once (ngspice
    fails at the first trip); at DC the trigger draws < 1 nA away from its thresholds and tens
    of uA at most near one, which the LDOs' measured load regulation turns into < 1 mV, so
    their settled outputs stand for them."""
    rails = settled_rails(c, v.tag)
    return sim.Job(qst_benches.BENCHES / "dc.cir", c, v.qst_netlist or dut, "qst", tag=f"{v.tag}_on_ldo_rails",
                   options=v.options,
                   params={"dc_step": qst_benches.DC_STEP, "vdd2_rail": rails["vdd2"], "vdd1_rail": rails["vdd1"]})


def measure_dc_on_rails(job: sim.Job) -> dict:
    up, dn = sim.read_raw(job.folder / "dc_up.raw"), sim.read_raw(job.folder / "dc_down.raw")
    return measure.dc_figures(up["vin"], up["vout"], dn["vin"], dn["vout"], job.corner.supply)


DROOP = ("rail_droop_2v", "rail_droop_1v")


def _run_tolerant(js: list[sim.Job]) -> set:
    """(bench, corner) of the runs ngspice could not finish (e.g. a faulted, oscillating
    block): their figures come out NaN and fail the check instead of stopping the others."""
    failed = sim.run_tolerant(js)
    return {(j.bench.stem, j.corner.name) for j in js if j.folder in failed}


def _worst(*xs: float) -> float:
    """Largest value, NaN (an unmeasurable run) if any is NaN."""
    return math.nan if any(math.isnan(x) for x in xs) else max(xs)


def _measured(fn, c, tag, failed: set, keys) -> dict:
    bench = fn.__name__.removeprefix("measure_")
    if (bench, c.name) in failed:
        return {k: math.nan for k in keys}
    try:
        return fn(c, tag)
    except (MeasureError, FileNotFoundError):
        return {k: math.nan for k in keys}


def measure_mc(folder: Path, c: pdk.Corner, seeds) -> dict[int, dict]:
    """Figures of each Monte Carlo sample of mc.cir (start-up with vin at one step, quiescent
    current before the staircase, droop at the staircase's transitions)."""
    tg, s = ideal(c), ideal(c)["step"]
    edges = [T_SETTLE + k * T_STEP for k in range(6)]
    out = {}
    for seed in seeds:
        r = sim.read_raw(folder / f"mc_{seed}.raw")
        t = r["time"]
        pre = (t > T_SETTLE - 50e-9) & (t < T_SETTLE)
        st = t < T_SETTLE                # start-up: from en to the first staircase edge
        out[seed] = {
            "startup_time": startup_time(t[st], r["en"][st], {"vdd2": r["vdd2"][st], "vdd1": r["vdd1"][st]}, tg,
                                         r["vout"][st], 2 * s),
            "quiescent_current": -float(np.mean(r["i(vdd33)"][pre] + r["i(vdd3)"][pre])),
            "rail_droop_2v": transitions_droop(t, r["vdd2"], edges),
            "rail_droop_1v": transitions_droop(t, r["vdd1"], edges)}
        errs = level_errors(t, r["vout"], edges, [k * s for k in MC_OUT])
        for k in set(MC_OUT):
            out[seed][f"level_error_{k}"] = max(e for e, lv in zip(errs, MC_OUT) if lv == k)
    return out


MC_OUT = (1, 0, 1, 2, 3, 2)          # mc.cir's output levels (in steps) after each edge


def mc_jobs(n: int, v: Variant, dut: Path) -> list[sim.Job]:
    """The block Monte Carlo split into runs of consecutive seeds (sim.mc_chunks)."""
    c = pdk.Corner("tt", 27, mismatch=True)
    return [sim.Job(BENCHES / "mc.cir", c, dut, "blquad", tag=f"{v.tag}_{k}", options=v.options,
                    params=dict(_params(c), mc_seed0=seed0, mc_samples=m))
            for k, (seed0, m) in enumerate(sim.mc_chunks(n, MC_SEED0))]


def _save_shared(run: str, c: pdk.Corner, bench: str, vals: dict) -> None:
    """Figures of rows the block shares with the trigger, under the ON_RAILS corner suffix."""
    spec.save(run, "blquad", bench, c.name + ON_RAILS, vals)


def run(corners=None, run: str = "schematic", short: bool = True, variant: Variant = Variant(),
        plots: bool = True, mc: int | None = None) -> list:
    """Simulate the block at every corner (start-up, off, staircase, triangle, then the
    trigger's DC sweep on the rails the LDOs settled at) and the block Monte Carlo; store the
    spec figures and plots; returns the verdicts of the rows the block measures."""
    if variant == Variant():        # the design itself: its waveforms under the run's name, so
        variant = Variant(run)      # runs of different netlists or people never share a folder
    corners = list(corners or pdk.CI_CORNERS)
    n_mc = MC_SAMPLES[short] if mc is None else mc
    js = jobs(corners, variant)
    mcs = mc_jobs(n_mc, variant, js[0].dut) if n_mc else []
    failed = _run_tolerant(js + mcs)
    dcs = {c.name: dc_on_rails_job(c, variant, js[0].dut) for c in corners if ("startup", c.name) not in failed}
    failed |= _run_tolerant(list(dcs.values()))
    for j in mcs:
        if (j.bench.stem, j.corner.name) in failed:
            continue
        seeds = range(j.params["mc_seed0"], j.params["mc_seed0"] + j.params["mc_samples"])
        for seed, vals in measure_mc(j.folder, j.corner, seeds).items():
            spec.save(run, "blquad", "block_mc", f"{j.corner.name}{seed}", vals)
    levels = tuple(f"level_error_{k}" for k in range(4))
    dyn = ("triangle_levels_reached",) + tuple(f"dyn_threshold_{e}_{k}" for e in ("rise", "fall") for k in (1, 2, 3))
    for c in corners:
        vals = _measured(measure_startup, c, variant.tag, failed, ("startup_time", "quiescent_current"))
        st = _measured(measure_staircase, c, variant.tag, failed, DROOP + levels)
        tri = _measured(measure_triangle, c, variant.tag, failed, DROOP + dyn)
        vals.update({k: _worst(st[k], tri[k]) for k in DROOP})
        spec.save(run, "blquad", "block", c.name, vals)
        _save_shared(run, c, "staircase", {k: st.get(k, math.nan) for k in levels})
        _save_shared(run, c, "triangle", {k: tri.get(k, math.nan) for k in dyn})
        dc = dcs.get(c.name)
        try:
            fig = measure_dc_on_rails(dc) if dc and ("dc", c.name) not in failed else {}
        except (MeasureError, FileNotFoundError):
            fig = {}
        _save_shared(run, c, "dc_on_ldo_rails", {k: fig.get(k, math.nan) for k in DC_ROWS})
        try:
            off = measure_off(c, variant.tag) if ("off", c.name) not in failed else {}
        except (MeasureError, FileNotFoundError):
            off = {}
        for temp in OFF_TEMPS:
            spec.save(run, "blquad", "off", replace(c, temp=temp).name,
                      {f"off_current_{temp}c": off.get(temp, math.nan)})
    if plots and not failed:
        from . import plots as top_plots
        top_plots.draw(variant.tag, corners[0])
    return [v for v in spec.check(run) if v.ok is not None]


DC_ROWS = tuple(f"{f}_{k}" for k in (1, 2, 3) for f in ("threshold_rise", "threshold_fall", "loop_width")) + ("loop_ratio_2",)


def fault(corners=None, run_name: str = "fault_pass_div10") -> list:
    """Plant the undersized pass devices (netlist.undersized_pass), simulate the block and
    return the verdicts of its rows (the caller tells which failures the fault caused)."""
    import shutil
    shutil.rmtree(sim.BUILD / "results" / run_name, ignore_errors=True)
    return run(corners or [pdk.Corner()], run=run_name, variant=FAULT, plots=False)


def datasheet_section(run: str, fig) -> str:
    """The block section of the datasheet: pins, enable behaviour, plots of start-up and rails."""
    from ..datasheet import plot_links
    pics = plot_links(run, [("blquad_enable", "en rising to a valid output (vin at one and two steps)"),
                            ("blquad_staircase_rails", "Reference staircase through the LDO rails"),
                            ("blquad_triangle_rails", "6.7 MHz triangle: output and rails")],
                      f"{pdk.Corner().name}, 100 fF on vout")
    return "\n".join([
        "## The block `blquad` (trigger + LDOs + reference + enable)", "",
        "Thresholds, levels and dynamic thresholds of the trigger are measured twice: on ideal rails (qst "
        "benches) and through the block's own LDO rails (block benches; corner names with "
        f"`{ON_RAILS}` in the results); the table's min/max cover both. The DC thresholds on the LDO rails "
        "come from the trigger's DC sweep on the rails the LDOs settled at in the block's start-up bench "
        "(the whole block has no DC solution through the enable latch and the trip at once).", "",
        f"Block Monte Carlo: {MC_SAMPLES[True]} samples in CI, {MC_SAMPLES[False]} in the release run "
        "(start-up, quiescent current, droop and levels per sample).", "",
        *pics])
