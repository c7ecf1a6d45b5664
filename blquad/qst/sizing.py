"""Hand sizing of qst: an EKV model of the hv devices fitted to small ngspice runs, the
six-transistor Schmitt comparator solved with it, and the feedback widths that centre the
loops on the reference's thresholds.

Why EKV: on a 1 V span with Vtn ~ 0.63 V and |Vtp| ~ 0.65 V (Vtn+|Vtp| > span) every device
of a comparator sits in weak or moderate inversion when it trips, where square-law hand
formulas (VT+ = (VDD + x Vtn)/(1 + x)) do not hold.  The EKV interpolation covers both.

The comparator (hi/lo are its span's rails, bulks at the rails):
    P1 hi->ps (gate vin)   P2 ps->out (gate vin)   P3 ps->lo (gate out, feedback)
    N2 ns->lo (gate vin)   N1 out->ns (gate vin)   N3 hi->ns (gate out, feedback)
For each vin the internal nodes ps, ns follow from their KCL (monotonic, bisection) and the
output's KCL f(out) = I(P2) - I(N1) has one root (monostable) or three (bistable).  The
bistable range of vin is the loop: VT+ is its upper edge, VT- its lower edge."""
from __future__ import annotations

import dataclasses
import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import pdk

U = 1e-6
UT_300K = 0.025852
HERE = Path(__file__).resolve().parent
# Thresholds of the reference (thesis ch. 4 / conclusion), per span relative to its low rail.
REFERENCE_THRESHOLDS = {"rise_1": 2.67, "fall_1": 2.33, "rise_2": 1.63, "fall_2": 1.33, "rise_3": 0.64, "fall_3": 0.34}
SPAN_LOW = {1: 2.0, 2: 1.0, 3: 0.0}
TARGET_RISE = np.mean([REFERENCE_THRESHOLDS[f"rise_{k}"] - SPAN_LOW[k] for k in (1, 2, 3)])
TARGET_FALL = np.mean([REFERENCE_THRESHOLDS[f"fall_{k}"] - SPAN_LOW[k] for k in (1, 2, 3)])


@dataclass(frozen=True)
class QstSizes:
    """Every device size of qst, (w, l) in metres; tuples of two are (p, n) or (input, latch)."""
    p_stack: tuple = (2 * U, 0.4 * U)
    p_feedback: tuple = (8 * U, 0.4 * U)      # solved by size_feedback()
    n_stack: tuple = (2 * U, 0.45 * U)
    n_feedback: tuple = (2 * U, 0.45 * U)     # solved by size_feedback()
    span_inv1: tuple = ((2 * U, 0.4 * U), (1 * U, 0.45 * U))        # (p, n)
    span_inv2: tuple = ((4 * U, 0.4 * U), (2 * U, 0.45 * U))
    shift_n: tuple = ((4 * U, 0.45 * U), (0.3 * U, 0.4 * U))          # (input, latch)
    shift_p1: tuple = ((10 * U, 0.4 * U), (0.3 * U, 1.5 * U))
    shift_p2: tuple = ((4 * U, 0.4 * U), (0.3 * U, 0.6 * U))
    logic_p: tuple = (2 * U, 0.4 * U)
    logic_p2: tuple = (4 * U, 0.4 * U)
    logic_n: tuple = (1 * U, 0.45 * U)
    logic_n2: tuple = (2 * U, 0.45 * U)
    switch_p: tuple = (6 * U, 0.4 * U)
    switch_n: tuple = (3 * U, 0.45 * U)

    def scaled_feedback(self, factor: float) -> "QstSizes":
        """The same sizes with both feedback devices' widths times `factor` (fault studies)."""
        (wp, lp), (wn, ln) = self.p_feedback, self.n_feedback
        w = lambda x: max(round(x * factor / 0.01e-6) * 0.01e-6, pdk.W_FINGER_MIN)   # the kit's minimum
        return dataclasses.replace(self, p_feedback=(w(wp), lp), n_feedback=(w(wn), ln))


# ---------------------------------------------------------------- EKV model of the hv devices
@dataclass(frozen=True)
class Ekv:
    """I = Is W/L [F(vp - vs) - F(vp - vd)], F(u) = ln^2(1 + exp(u / 2UT)), vp = (vg - vt0)/n;
    voltages referred to the bulk (mirrored for PMOS)."""
    vt0: float
    n: float
    i_spec: float       # specific current per square (A)
    ut: float

    def current(self, w, l, vd, vg, vs, vb, polarity=+1):
        s = polarity
        vp = (s * (vg - vb) - self.vt0) / self.n
        f = lambda v: np.log1p(np.exp(np.clip((vp - s * (v - vb)) / (2 * self.ut), -80, 80))) ** 2
        return s * self.i_spec * (w / l) * (f(vs) - f(vd))


def fit_ekv(vgs: np.ndarray, vsb: np.ndarray, vds: np.ndarray, ids: np.ndarray, ut: float) -> Ekv:
    """Least squares on log(Id) over weak and moderate inversion (where the comparators trip):
    grid over (vt0, n), the specific current in closed form in log space."""
    keep = (ids > 1e-11) & (vgs < 1.2)
    vgs, vsb, vds, ids = vgs[keep], vsb[keep], vds[keep], ids[keep]
    best = None
    for n in np.linspace(1.05, 2.0, 96):
        for vt0 in np.linspace(0.3, 1.0, 141):
            m = Ekv(vt0, n, 1.0, ut)
            shape = m.current(1.0, 1.0, vsb + vds, vsb + vgs, vsb, 0.0)
            ok = shape > 0
            if ok.sum() < len(shape) * 0.9:
                continue
            lr = np.log(ids[ok]) - np.log(shape[ok])
            err = np.mean((lr - lr.mean()) ** 2)
            if best is None or err < best[0]:
                best = (err, vt0, n, float(np.exp(lr.mean())))
    _, vt0, n, i_spec = best
    return Ekv(vt0, n, i_spec, ut)


def characterise(corner: pdk.Corner, w=1 * U, l_n=0.45 * U, l_p=0.4 * U) -> dict:
    """Run the characterisation bench at a corner and fit one EKV model per device type."""
    return characterise_all([corner], w, l_n, l_p)[0]


def characterise_all(corners, w=1 * U, l_n=0.45 * U, l_p=0.4 * U) -> list[dict]:
    """The same at several corners, simulated in parallel."""
    from .. import sim
    bench = HERE / "benches" / "device_iv.cir"
    jobs = [sim.Job(bench, c, None, "qst", tag="char", params=dict(w_char=w, l_n=l_n, l_p=l_p)) for c in corners]
    return [fit_from_folder(d, c.temp, w, l_n, l_p) for c, d in zip(corners, sim.run_all(jobs))]


def fit_from_folder(d: Path, temp: float, w, l_n, l_p) -> dict:
    from ..sim import read_raw
    ut = UT_300K * (temp + 273.15) / 300.0
    models = {}
    for kind, pol, l in (("n", 1, l_n), ("p", -1, l_p)):
        cols = [[], [], [], []]
        for k in (0, 1):
            r = read_raw(d / f"iv_{kind}_{k}.raw")
            g, s = r["gn" if kind == "n" else "gp"], r["sn" if kind == "n" else "sp"]
            i = np.abs(r["i(vdn)" if kind == "n" else "i(vdp)"])
            cols[0].append(pol * (g - s)); cols[1].append(pol * s); cols[2].append(np.ones_like(g)); cols[3].append(i * l / w)
        models[kind] = fit_ekv(*(np.concatenate(c) for c in cols), ut)
    return models


# ---------------------------------------------------------------- the six-transistor comparator
def _bisect(fn, lo, hi, shape, iters=48):
    a, b = np.full(shape, lo, float), np.full(shape, hi, float)
    for _ in range(iters):
        m = (a + b) / 2
        pos = fn(m) > 0
        a, b = np.where(pos, m, a), np.where(pos, b, m)
    return (a + b) / 2


def comparator_currents(z: QstSizes, models: dict, vin, out, hi=1.0, lo=0.0):
    """Solve the internal nodes for arrays of (vin, out); return f = I(P2) - I(N1)."""
    n, p = models["n"], models["p"]
    (wps, lps), (wpf, lpf) = z.p_stack, z.p_feedback
    (wns, lns), (wnf, lnf) = z.n_stack, z.n_feedback
    vin, out = np.broadcast_arrays(np.asarray(vin, float), np.asarray(out, float))

    def ns_kcl(ns):    # current into ns: N1 (from out) + N3 (from hi) - N2 (to lo); falls as ns rises
        return (n.current(wns, lns, out, vin, ns, lo) + n.current(wnf, lnf, hi, out, ns, lo)
                - n.current(wns, lns, ns, vin, lo, lo))

    def ps_kcl(ps):    # current into ps: P1 (from hi) - P2 (to out) - P3 (to lo); falls as ps rises
        return (-p.current(wps, lps, ps, vin, hi, hi, -1) + p.current(wps, lps, out, vin, ps, hi, -1)
                + p.current(wpf, lpf, lo, out, ps, hi, -1))

    ns = _bisect(ns_kcl, lo, hi, vin.shape)
    ps = _bisect(ps_kcl, lo, hi, vin.shape)
    i_p2 = -p.current(wps, lps, out, vin, ps, hi, -1)
    i_n1 = n.current(wns, lns, out, vin, ns, lo)
    return i_p2 - i_n1


def thresholds(z: QstSizes, models: dict, span=1.0, n_vin=301, n_out=241) -> tuple[float, float]:
    """(VT+, VT-) relative to the span's low rail: edges of the vin range with three roots."""
    vin = np.linspace(0.0, span, n_vin)[:, None]
    out = np.linspace(0.0, span, n_out)[None, :]
    f = comparator_currents(z, models, vin, out, hi=span, lo=0.0)
    roots = (np.diff(np.sign(f), axis=1) != 0).sum(axis=1)
    bistable = np.nonzero(roots >= 3)[0]
    if len(bistable) == 0:
        return float("nan"), float("nan")
    return float(vin[bistable[-1], 0]), float(vin[bistable[0], 0])


def size_feedback(models: dict, base: QstSizes = QstSizes(), target=(TARGET_RISE, TARGET_FALL)) -> QstSizes:
    """Feedback widths that put VT+ and VT- on the targets.  VT+ is set mostly by N3 against
    N2 and VT- by P3 against P1, so a few rounds of one-dimensional secant steps on
    log(width) converge."""
    z = base
    for _ in range(6):
        for which, goal, idx in (("n_feedback", target[0], 0), ("p_feedback", target[1], 1)):
            w0, l0 = getattr(z, which)
            def err(logw):
                zz = dataclasses.replace(z, **{which: (float(np.exp(logw)), l0)})
                return thresholds(zz, models)[idx] - goal
            x0, x1 = np.log(w0), np.log(w0 * 1.5)
            e0, e1 = err(x0), err(x1)
            for _ in range(8):
                if abs(e1) < 1e-3 or e1 == e0 or np.isnan(e1):
                    break
                x0, x1, e0 = x1, x1 - e1 * (x1 - x0) / (e1 - e0), e1
                x1 = float(np.clip(x1, np.log(pdk.W_FINGER_MIN), np.log(40 * U)))
                e1 = err(x1)
            w = round(float(np.exp(x1)) / (0.01 * U)) * 0.01 * U   # 10 nm grid
            z = dataclasses.replace(z, **{which: (max(w, pdk.W_FINGER_MIN), l0)})
    return z


# ---------------------------------------------------------------- speed: the ramp's overshoot
def dynamic_shift(z: QstSizes, models: dict, slew: float, c_node: float, swing=0.5, side="n") -> float:
    """How far vin travels past the DC threshold before the output has moved by `swing`:
    the stack (two devices in series ~ one of length 2L) discharges c_node while vin ramps
    at `slew` V/s from the threshold:  integral_0^t I(VT + slew*t') dt' = c_node * swing."""
    vt_rise, vt_fall = thresholds(z, models)
    m = models[side]
    (w, l) = z.n_stack if side == "n" else z.p_stack
    over = np.linspace(0, 0.8, 801)
    if side == "n":
        i = m.current(w, 2 * l, swing, vt_rise + over, 0.0, 0.0)
    else:   # PMOS stack pulling the output up from lo towards hi as vin falls below VT-
        i = -m.current(w, 2 * l, 1.0 - swing, vt_fall - over, 1.0, 1.0, -1)
    charge = np.cumsum(i) * (over[1] - over[0]) / slew
    k = np.searchsorted(charge, c_node * swing)
    return float(over[min(k, len(over) - 1)])


def ramp_threshold(z: QstSizes, models: dict, slew: float, c_node: float, edge: str = "rise",
                   dt: float = 50e-12) -> float:
    """vin at which the comparator output passes mid-span while vin ramps at `slew`: the
    output node integrated in time (C dout/dt = I(P2) - I(N1)) with the internal nodes ps, ns
    quasi-static, starting on the stable branch 0.15 V before the DC threshold."""
    vt_rise, vt_fall = thresholds(z, models)
    if edge == "rise":
        vin, out, step = vt_rise - 0.15, 1.0, slew * dt
    else:
        vin, out, step = vt_fall + 0.15, 0.0, -slew * dt
    for _ in range(int(1.2 / abs(step))):
        i = float(comparator_currents(z, models, np.array([vin]), np.array([out]))[0])
        out = min(max(out + i * dt / c_node, 0.0), 1.0)
        if (edge == "rise" and out < 0.5) or (edge == "fall" and out > 0.5):
            return vin
        vin += step
    return float("nan")


def node_capacitance(z: QstSizes, load_gate_area: float) -> float:
    """Comparator output node: drains of P2 and N1, gates of P3 and N3, the next gate.
    Oxide 7.4 nm (n) / 6.9 nm (p) from the kit's PSP cards; junction ~0.3 fF per um of width
    (0.34 um diffusion, 0.86 fF/um2 bottom plus sidewall)."""
    cox_n, cox_p = 3.9 * 8.854e-12 / 7.43e-9, 3.9 * 8.854e-12 / 6.95e-9
    (wp, lp), (wpf, lpf) = z.p_stack, z.p_feedback
    (wn, ln), (wnf, lnf) = z.n_stack, z.n_feedback
    c_junction = 0.3e-15 / U * (wp + wn)
    c_gates = cox_p * wpf * lpf + cox_n * wnf * lnf + cox_n * load_gate_area
    return c_junction + c_gates


def load_models(path: Path) -> dict:
    d = json.loads(path.read_text())
    return {k: Ekv(**v) for k, v in d.items()}


def save_models(models: dict, path: Path) -> None:
    path.write_text(json.dumps({k: dataclasses.asdict(v) for k, v in models.items()}, indent=1))


COX_N, COX_P = 3.9 * 8.854e-12 / 7.43e-9, 3.9 * 8.854e-12 / 6.95e-9


def _gate(wl, cox) -> float:
    return cox * wl[0] * wl[1]


def chain_delay(z: QstSizes, models: dict, edge: str) -> float:
    """Delay from the comparator output to vout along the bottom loop's path, each stage
    C*dV/I with the EKV current of the driving device at its full gate drive: the span
    inverters and the shifter inputs have 1 V of drive, the 3 V logic 3 V.  `edge`: 'rise'
    (vin rising: x falls, x_b rises by the inverter's PMOS) or 'fall'."""
    n, p = models["n"], models["p"]
    (p1, n1), (p2, n2) = z.span_inv1, z.span_inv2
    w_in, _ = z.shift_n
    c_xb = _gate(p2, COX_P) + _gate(n2, COX_N) + _gate(w_in, COX_N)
    c_xc = _gate(w_in, COX_N)
    c_t = _gate(z.logic_p, COX_P) + _gate(z.logic_n, COX_N) + 2 * _gate(z.logic_p2, COX_P)
    c_g = _gate(z.switch_p, COX_P) + _gate(z.switch_n, COX_N)
    i_n = lambda wl, vgs: n.current(wl[0], wl[1], vgs / 2, vgs, 0.0, 0.0)
    i_p = lambda wl, vsg: -p.current(wl[0], wl[1], -vsg / 2, -vsg, 0.0, 0.0, -1)
    first = c_xb * 0.5 / (i_p(p1, 1.0) if edge == "rise" else i_n(n1, 1.0))
    second = c_xc * 0.5 / (i_n(n2, 1.0) if edge == "rise" else i_p(p2, 1.0))
    shifter = c_t * 1.5 / i_n(w_in, 1.0)
    logic = 2 * c_g * 1.5 / i_n(z.logic_n, 3.0)
    return float(first + second + shifter + logic)


def design(corner: pdk.Corner = pdk.Corner()) -> tuple[QstSizes, dict]:
    """The sizing the netlist is written from: fit the devices at the typical corner and
    solve the feedback widths for the reference's mean thresholds."""
    models = characterise(corner)
    return size_feedback(models), models
