"""qst benches: which ngspice decks run at which corners, and what is measured from them.

Short form (CI): the CI corners, 2 triangle periods, 30 Monte Carlo samples.
Full form (release): every process x temperature x supply corner, 4 periods, 200 samples."""
from __future__ import annotations

import re
from dataclasses import replace
from pathlib import Path

import numpy as np

from .. import measure, pdk, sim, spec

HERE = Path(__file__).resolve().parent
BENCHES = HERE / "benches"
NETLIST = HERE / "qst.spice"
REFERENCE_DECK = HERE.parents[1] / "tests" / "fixtures" / "reference_deck.txt"
F_TRIANGLE = 6.7e6          # the reference paper's triangle
DC_STEP = 2e-3             # thresholds are interpolated between sweep points
EDGE = 1e-9                 # staircase edges
MC_SEED = 1000


def reference_staircase(deck: Path = REFERENCE_DECK) -> list[tuple[float, float]]:
    """(time, value) corner points of the reference deck's VIN PWL, with its .PARAM values."""
    text = deck.read_text()
    params = {k.upper(): v for k, v in re.findall(r"(\w+)=([\d.]+)V\b", text)}
    m = re.search(r"^VIN\s+\S+\s+\S+\s+PWL\((.*?)\)", text, re.M | re.I)
    if not m:
        raise ValueError(f"{deck}: no VIN PWL source found")
    words = [w for w in m.group(1).split() if w.upper() != "R"]
    points = []
    for tw, vw in zip(words[0::2], words[1::2]):
        t = float(tw.lower().replace("us", "")) * 1e-6
        points.append((t, float(params.get(vw.upper(), vw.rstrip("Vv")))))
    return points


def staircase_stimulus(points, edge: float = EDGE) -> str:
    """The reference points as steps (each value held, then a 1 ns edge to the next)."""
    pwl = [f"{points[0][0]:.4g} {points[0][1]:g}"]
    for (_, v_prev), (t, v) in zip(points, points[1:]):
        pwl += [f"{t:.6g} {v_prev:g}", f"{t + edge:.6g} {v:g}"]
    return f"Vin vin 0 PWL({' '.join(pwl)})\n"


ALL_BENCHES = ("dc", "triangle", "staircase")


def jobs(corners, netlist: Path = NETLIST, subckt: str = "qst", tag: str = "", short: bool = True,
         mc_samples: int = 30, params: dict | None = None, benches_only=ALL_BENCHES, options: str = "") -> list[sim.Job]:
    params = params or {}
    points = reference_staircase()
    hold = points[1][0] - points[0][0]
    t_stop = points[-1][0] + hold
    out = []
    for c in corners:
        out += [replace(j, options=options) for j in (
            sim.Job(BENCHES / "dc.cir", c, netlist, subckt, tag, dict(dc_step=DC_STEP, **params)),
            sim.Job(BENCHES / "triangle.cir", c, netlist, subckt, tag,
                    dict(f_tri=F_TRIANGLE, n_periods=2 if short else 4, **params)),
            sim.Job(BENCHES / "staircase.cir", c, netlist, subckt, tag, dict(t_stop=t_stop, **params),
                    files={"stimulus.inc": staircase_stimulus(points)}),
        ) if j.bench.stem in benches_only]
    for i, (seed0, n) in enumerate(sim.mc_chunks(mc_samples, MC_SEED)):
        out.append(sim.Job(BENCHES / "mc.cir", pdk.Corner("tt", 27, mismatch=True), netlist, subckt,
                           f"{tag}_{i}" if tag else str(i),
                           dict(dc_step=DC_STEP * 2, mc_runs=n, mc_seed0=seed0, **params), options=options))
    return out


def measure_job(job: sim.Job, folder: Path) -> list[tuple[str, dict]]:
    """(corner name, figures) measured from one finished job."""
    s = job.corner.supply
    bench = job.bench.stem
    if bench == "dc":
        up, dn = sim.read_raw(folder / "dc_up.raw"), sim.read_raw(folder / "dc_down.raw")
        return [(job.corner.name, measure.dc_figures(up["vin"], up["vout"], dn["vin"], dn["vout"], s))]
    if bench == "triangle":
        r = sim.read_raw(folder / "triangle.raw")
        fig = measure.triangle_figures(r["time"], r["vin"], r["vout"], 1 / F_TRIANGLE, job.params["n_periods"], 1, s)
        return [(job.corner.name, fig)]
    if bench == "staircase":
        r = sim.read_raw(folder / "staircase.raw")
        points = reference_staircase()
        steps = measure.staircase_steps(points, points[1][0] - points[0][0])
        return [(job.corner.name, measure.staircase_figures(r["time"], r["vout"], steps, s))]
    if bench == "mc":
        res = []
        for f in sorted(folder.glob("mc_up_*.raw")):
            seed = f.stem.split("_")[-1]
            up, dn = sim.read_raw(f), sim.read_raw(folder / f"mc_down_{seed}.raw")
            res.append((f"{job.corner.name}{seed}", measure.dc_figures(up["vin"], up["vout"], dn["vin"], dn["vout"], s)))
        return res
    raise ValueError(f"no measurement for bench {bench}")


def unmeasured_job(job: sim.Job) -> list[tuple[str, dict]]:
    """The figures of a run that did not finish: NaN for each of its rows (each sample of a
    Monte Carlo run: they come from the DC sweep)."""
    if job.bench.stem == "mc":
        seeds = range(job.params["mc_seed0"], job.params["mc_seed0"] + job.params["mc_runs"])
        return [(f"{job.corner.name}{s}", spec.unmeasured("qst", "dc")) for s in seeds]
    return [(job.corner.name, spec.unmeasured("qst", job.bench.stem))]


def run(corners=None, run_name: str = "schematic", netlist: Path = NETLIST, subckt: str = "qst",
        short: bool = True, mc_samples: int | None = None, tag: str = "",
        benches_only=ALL_BENCHES, options: str = "") -> list[tuple[str, str, dict]]:
    """Simulate, measure and store (spec.save) every qst bench; returns (bench, corner, figures).
    `options`: extra .options for the decks (e.g. "klu" on an extracted netlist)."""
    corners = corners or (pdk.CI_CORNERS if short else pdk.FULL_CORNERS)
    mc_samples = (30 if short else 200) if mc_samples is None else mc_samples
    js = jobs(corners, netlist, subckt, tag or run_name, short, mc_samples, benches_only=benches_only,
              options=options)
    failed = sim.run_tolerant(js)
    results = []
    for job in js:
        for corner, fig in (unmeasured_job(job) if job.folder in failed else measure_job(job, job.folder)):
            spec.save(run_name, "qst", job.bench.stem, corner, fig)
            results.append((job.bench.stem, corner, fig))
    return results
