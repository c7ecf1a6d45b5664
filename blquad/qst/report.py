"""Hand analysis beside simulation, per corner: the short report the sizing is judged by."""
from __future__ import annotations

import math
from concurrent.futures import ProcessPoolExecutor

from .. import pdk, spec
from . import sizing

U = 1e-6


def _predict(args):
    z, models = args
    vt_r, vt_f = sizing.thresholds(z, models, n_vin=601)
    return (vt_r, vt_f) + sizing.bottom_dynamic_thresholds(z, models)


def sizing_report(run: str = "schematic", corners=None, z: sizing.QstSizes | None = None) -> str:
    corners = corners or pdk.CI_CORNERS
    z = z or sizing.QstSizes()
    models = sizing.characterise_all(corners)
    with ProcessPoolExecutor() as pool:
        predicted = list(pool.map(_predict, [(z, m) for m in models]))
    measured = spec.gather(run)
    sim_of = lambda row, c: next((v for cc, v in measured.get(row, []) if cc == c.name), math.nan)
    lines = ["| corner | Vtn0 / Vtp0 (EKV) | n_n / n_p | VT3+ hand / sim | VT3- hand / sim | dyn VT3+ hand / sim | dyn VT3- hand / sim |",
             "|---|---|---|---|---|---|---|"]
    for c, m, (vr, vf, dr, df) in zip(corners, models, predicted):
        lines.append(f"| {c.name} | {m['n'].vt0:.3f} / {m['p'].vt0:.3f} | {m['n'].n:.2f} / {m['p'].n:.2f} "
                     f"| {vr:.3f} / {sim_of('threshold_rise_3', c):.3f} | {vf:.3f} / {sim_of('threshold_fall_3', c):.3f} "
                     f"| {dr:.3f} / {sim_of('dyn_threshold_rise_3', c):.3f} | {df:.3f} / {sim_of('dyn_threshold_fall_3', c):.3f} |")
    wl = lambda d: f"{d[0]/U:g}/{d[1]/U:g}"
    head = (f"Comparator sizes (W/L um): P1 {wl(z.p_rail)}, P2 {wl(z.p_out)}, P3 (feedback) {wl(z.p_feedback)}, "
            f"N1 {wl(z.n_out)}, N2 {wl(z.n_rail)}, N3 (feedback) {wl(z.n_feedback)}; feedback widths solved for "
            f"VT+ = {sizing.DESIGN_RISE:.3f} V and VT- = {sizing.DESIGN_FALL:.3f} V above each span's low rail "
            f"(the reference's mean loop, {sizing.TARGET_RISE:.3f} / {sizing.TARGET_FALL:.3f} V, with VT- "
            f"{1e3 * (sizing.DESIGN_FALL - sizing.TARGET_FALL):.0f} mV inside it, see sizing.py).  "
            f"Hand: EKV fitted per corner to ngspice Id(Vgs); dynamic: output node integrated while vin "
            f"ramps at {sizing.SLEW/1e6:.0f} V/us (turning at 0 V on the falling side) until it is "
            f"{100 * sizing.CHAIN_START:.0f} % across its span, plus the chain to the output switch.")
    return head + "\n\n" + "\n".join(lines) + "\n"


def bulk_study(corners=("tt", "ss_m40C", "ff_125C"), mc_samples: int = 10) -> str:
    """Why the NMOS bulks sit in isolated p-wells at each span's low rail: the same design with
    every NMOS bulk on the substrate (vss), DC thresholds and a small mismatch run, measured."""
    from .. import netlist as nl, sim
    from . import benches, netlist
    z = sizing.QstSizes()
    lib = netlist.library(z)
    folder = spec.BUILD / "studies" / "substrate_bulk"
    folder.mkdir(parents=True, exist_ok=True)
    flat = nl.flatten(lib, "qst", rebulk=lambda m: "vss" if m.kind == pdk.NMOS else None)
    path = nl.write_spice(folder / "qst_substrate.spice", "qst with substrate-tied NMOS bulks (study)", [flat])
    cs = [pdk.corner(c) for c in corners]
    rows = {}
    for name, net in (("isolated p-wells (design)", benches.NETLIST), ("substrate bulks (study)", path)):
        run = "study_" + ("well" if net == benches.NETLIST else "substrate")
        res = benches.run(cs, run, netlist=net, mc_samples=mc_samples, benches_only=("dc",), tag=run)
        rows[name] = res
    lines = ["| bulks | corner | VT1+ | VT1- | VT2+ | VT2- | VT3+ | VT3- |", "|---|---|---|---|---|---|---|---|"]
    for name, res in rows.items():
        for bench, corner, f in res:
            if "_mc" in corner:
                continue
            vals = " | ".join(f"{f[f'threshold_{d}_{k}']:.3f}" for k in (1, 2, 3) for d in ("rise", "fall"))
            lines.append(f"| {name} | {corner} | {vals} |")
        mc = [f for _, c, f in res if "_mc" in c]
        if mc:
            import numpy as np
            sd = max(np.nanstd([f[f"threshold_{d}_{k}"] for f in mc], ddof=1) for k in (1, 2, 3) for d in ("rise", "fall"))
            lines.append(f"| {name} | MC {len(mc)} samples: worst threshold sigma | {1e3 * sd:.1f} mV | | | | | |")
    design, study = ({c: f for _, c, f in res if "_mc" not in c} for res in rows.values())
    moves = [abs(study[c][f"threshold_{d}_{k}"] - design[c][f"threshold_{d}_{k}"])
             for c in design if c in study for k in (1, 2) for d in ("rise", "fall")]
    lines += ["", f"Substrate bulks move the upper loops' thresholds by {1e3 * min(moves):.0f}-"
                  f"{1e3 * max(moves):.0f} mV (body effect), against a +-50 mV window; the isolated wells "
                  "cost area (an n-well ring over nBuLay around each well: blquad/layout/devices.py)."]
    return "\n".join(lines) + "\n"
