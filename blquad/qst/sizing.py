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
COX_N, COX_P = 3.9 * 8.854e-12 / 7.43e-9, 3.9 * 8.854e-12 / 6.95e-9     # F/m2, the kit's oxides
HERE = Path(__file__).resolve().parent
# Thresholds of the reference (thesis ch. 4 / conclusion), per span relative to its low rail.
REFERENCE_THRESHOLDS = {"rise_1": 2.67, "fall_1": 2.33, "rise_2": 1.63, "fall_2": 1.33, "rise_3": 0.64, "fall_3": 0.34}
SPAN_LOW = {1: 2.0, 2: 1.0, 3: 0.0}
TARGET_RISE = np.mean([REFERENCE_THRESHOLDS[f"rise_{k}"] - SPAN_LOW[k] for k in (1, 2, 3)])
TARGET_FALL = np.mean([REFERENCE_THRESHOLDS[f"fall_{k}"] - SPAN_LOW[k] for k in (1, 2, 3)])
# The design targets.  VT+ is the reference's mean.  VT- sits 12 mV inside the reference's
# loop: the falling input is the slow side at 6.7 MHz (PMOS pull-up, |Vtp| 0.70 V and slope
# factor 1.40 at ss/-40 C against 0.70 V / 1.21 for the NMOS), and the bottom loop's input
# turns at 0 V only 0.33 V past VT-.  A comparator still undecided there stalls: its output
# stops near 0.7 V once P2's drive (ps - vin) collapses on the returning input, too low for
# any next stage.  Measured at ss/-40 C (this sizing, schematic): with VT- at 0.340 V the
# bottom loop's 6.7 MHz threshold fell to -0.32 V (limit -0.29 V), at 0.345 V it is -0.18 V.
# The DC limits (reference +-50 mV) still hold over the full corner set, but the fall
# thresholds now reach 0.376 V above their rails at sf/125 C/-5 % (limit 0.38 V for the top
# and middle loops; 0.361 V with VT- at the reference mean).  VT+ has no room either way:
# over the same set it spans 0.626..0.677 V against 0.62..0.68 V.
DESIGN_RISE = float(TARGET_RISE)
DESIGN_FALL = round(float(TARGET_FALL) + 0.012, 3)


@dataclass(frozen=True)
class QstSizes:
    """Every device size of qst, (w, l) in metres; tuples of two are (p, n) or (input, latch).

    Comparator stack: a falling input flips the comparator in two steps: the rail-side P1
    first wins against the feedback P3 and raises the inner node ps, then the output-side P2
    charges the output (a rising input: N2 against N3, then N1).  Sized for the extracted
    layout, where the output carries 17-23 fF of wiring besides the gates it drives.  The
    NMOS side is the one the extracted 6.7 MHz triangle needs widened: N1 6 um, N2 12 um
    (2 and 8 um before); the old sizes stalled the bottom comparator at ss/-40 C (its output
    stopped near 0.88 V after the input had turned at 0 V).  The PMOS side stays at
    P1 7 um / P2 4 um: a wider P side (10/8 um) needs a ~33 um P3 and a comparator wider
    than the row allows, and in the extracted cell it gained nothing the limits need.
    Measured on the extracted qst at tt, ss/-40 C, ff/125 C, sf, fs: the six 6.7 MHz
    thresholds keep >= 69 mV from their limits (middle loop falling, 0.769 V against
    0.70 V; the bottom loop falling reaches 9 mV against -290 mV).  The gate-drain overlap of P2/N1 (0.17/0.39 fF/um) couples the ramp into the
    output against the flip (ramp_threshold models it), ~30 nA at 40 mV/ns for these widths:
    small beside the uA the output swing needs."""
    p_rail: tuple = (7 * U, 0.4 * U)          # P1
    p_out: tuple = (4 * U, 0.4 * U)           # P2
    p_feedback: tuple = (9.8 * U, 0.4 * U)    # P3, solved by size_feedback()
    n_out: tuple = (6 * U, 0.45 * U)          # N1
    n_rail: tuple = (12 * U, 0.45 * U)        # N2
    n_feedback: tuple = (12.24 * U, 0.45 * U) # N3, solved by size_feedback()
    # Span inverters x -> xb, one per comparator, skewed towards the edge that goes through
    # them (the other edge reaches the shifter straight from the comparator output): the top
    # shifter has PMOS inputs (x falling = vin rising is direct), so its inverter's NMOS
    # serves the falling-input edge, the top loop's slowest (x1 rising, x1b falling into the
    # 16 um PB: 4 um, 1.4 ns -> ~0.8 ns at ss/-40 C); the middle and bottom shifters have
    # NMOS inputs (x rising = vin falling is direct), so their inverter's PMOS serves the
    # rising one.
    span_inv1: tuple = ((1 * U, 0.4 * U), (4 * U, 0.45 * U))        # (p, n), span 1
    span_inv2: tuple = ((4 * U, 0.4 * U), (0.5 * U, 0.45 * U))      # (p, n), spans 2 and 3
    # bottom 0-1 V -> 0-3 V: NMOS inputs with 1 V of drive (or less: a flip after the input
    # has turned at 0 V leaves the comparator output near 0.9 V at ss/-40 C) against a long,
    # weak PMOS latch.  The falling input's edge (x3 rising) pulls t3 down straight through
    # NB, against the latch PMOS PA: 6 um and L 1.5 um let NB win at a lower x3 (measured:
    # 4 um / L 1 um left 25 mV of margin on fall_3, 6 um / 1.5 um 72 mV, 8 um loaded x3 too
    # much); the latch's own flip (t3 rising) serves the rising edge, which has room.
    shift_n: tuple = ((6 * U, 0.45 * U), (0.3 * U, 0.5 * U))          # (input, latch)
    # middle first step 1-2 V -> 1-3 V: NMOS inputs on vdd1 with 1 V of drive against a
    # latch with at most 2 V; a minimum latch keeps its own flip (u2 rising) short
    shift_n2: tuple = ((4 * U, 0.45 * U), (0.3 * U, 0.4 * U))
    # top loop, 2-3 V -> 0-3 V in one step: PMOS inputs with 1 V of drive against an NMOS
    # latch on vss with 3 V.  (input, latch NA on q = t1, latch NB on qb = t1b): vin rising
    # raises t1 straight through PA (the decode reads t1: no latch flip on that edge); vin
    # falling raises t1b through PB and NA's flip then pulls t1 down, so NA is the stronger
    # latch device (L 1.5 um) and NB, which PB must overcome first, the weaker (L 5 um).
    # Measured at ss/-40 C against the two-step shifter (2-3 -> 1-3 -> 0-3 V, two latch flips
    # per edge): rise_1 +100 mV, fall_1 +60 mV of margin.  Symmetric latches at L 3 um: fall_1
    # 40 mV worse; PA/PB narrower than 16 um leave NA too weak to flip fast.
    shift_p1: tuple = ((16 * U, 0.4 * U), (0.3 * U, 2 * U), (0.3 * U, 4 * U))
    # second step of the middle loop (1-3 V -> 0-3 V): PMOS inputs with 2 V of drive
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
    """I = Is W/L [F(vp - vs) - F(vp - vd)] / (1 + theta max(vp - vs, 0)),
    F(u) = ln^2(1 + exp(u / 2UT)), vp = (vg - vt0)/n; voltages referred to the bulk (mirrored
    for PMOS).  theta: mobility reduction, which only the 3 V logic and latches reach."""
    vt0: float
    n: float
    i_spec: float       # specific current per square (A)
    ut: float
    theta: float = 0.0  # 1/V

    def current(self, w, l, vd, vg, vs, vb, polarity=+1):
        s = polarity
        vp = (s * (vg - vb) - self.vt0) / self.n
        f = lambda v: np.log1p(np.exp(np.clip((vp - s * (v - vb)) / (2 * self.ut), -80, 80))) ** 2
        degrade = 1 + self.theta * np.maximum(vp - s * (vs - vb), 0.0)
        return s * self.i_spec * (w / l) * (f(vs) - f(vd)) / degrade


def fit_ekv(vgs: np.ndarray, vsb: np.ndarray, vds: np.ndarray, ids: np.ndarray, ut: float) -> Ekv:
    """Least squares on log(Id) over weak and moderate inversion (where the comparators trip):
    grid over (vt0, n), the specific current in closed form in log space; then theta from the
    strong-inversion points (vgs 1.2 V and up), where the plain EKV overstates the current."""
    strong = (vgs >= 1.2) & (ids > 0)
    strong_pts = vgs[strong], vsb[strong], vds[strong], ids[strong]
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
    return Ekv(vt0, n, i_spec, ut, _fit_theta(Ekv(vt0, n, i_spec, ut), *strong_pts))


def _fit_theta(m: Ekv, vgs, vsb, vds, ids) -> float:
    """I_ekv / I - 1 = theta (vp - vs): least squares through the origin."""
    if len(ids) == 0:
        return 0.0
    plain = m.current(1.0, 1.0, vsb + vds, vsb + vgs, vsb, 0.0)
    u = (vsb + vgs - m.vt0) / m.n - vsb
    excess = plain / ids - 1
    return float(max(np.sum(u * excess) / np.sum(u * u), 0.0))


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
    (wp1, lp1), (wp2, lp2), (wpf, lpf) = z.p_rail, z.p_out, z.p_feedback
    (wn2, ln2), (wn1, ln1), (wnf, lnf) = z.n_rail, z.n_out, z.n_feedback
    vin, out = np.broadcast_arrays(np.asarray(vin, float), np.asarray(out, float))

    def ns_kcl(ns):    # current into ns: N1 (from out) + N3 (from hi) - N2 (to lo); falls as ns rises
        return (n.current(wn1, ln1, out, vin, ns, lo) + n.current(wnf, lnf, hi, out, ns, lo)
                - n.current(wn2, ln2, ns, vin, lo, lo))

    def ps_kcl(ps):    # current into ps: P1 (from hi) - P2 (to out) - P3 (to lo); falls as ps rises
        return (-p.current(wp1, lp1, ps, vin, hi, hi, -1) + p.current(wp2, lp2, out, vin, ps, hi, -1)
                + p.current(wpf, lpf, lo, out, ps, hi, -1))

    ns = _bisect(ns_kcl, lo, hi, vin.shape)
    ps = _bisect(ps_kcl, lo, hi, vin.shape)
    i_p2 = -p.current(wp2, lp2, out, vin, ps, hi, -1)
    i_n1 = n.current(wn1, ln1, out, vin, ns, lo)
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


def drawable_width(w: float, finger_max: float = 5 * U, step: float = 0.01 * U) -> float:
    """w snapped so that it splits into equal fingers of at most finger_max on a 10 nm grid
    (the layout draws fingers; 29.39 um would not split into fingers <= 5 um)."""
    n = max(1, int(np.ceil(w / finger_max - 1e-9)))
    return max(round(w / (n * step)) * n * step, pdk.W_FINGER_MIN)


def size_feedback(models: dict, base: QstSizes = QstSizes(), target=(DESIGN_RISE, DESIGN_FALL)) -> QstSizes:
    """Feedback widths that put VT+ and VT- on the targets.  VT+ is set mostly by N3 against
    N2 and VT- by P3 against P1, so a few rounds of one-dimensional secant steps on
    log(width) converge."""
    z = base
    for _ in range(6):
        before = z
        for which, goal, idx in (("n_feedback", target[0], 0), ("p_feedback", target[1], 1)):
            w0, l0 = getattr(z, which)
            def err(logw):
                zz = dataclasses.replace(z, **{which: (float(np.exp(logw)), l0)})
                return thresholds(zz, models, n_vin=601)[idx] - goal
            x0 = np.log(w0)
            e0 = err(x0)
            if abs(e0) < 1e-3:
                continue
            x1 = np.log(w0 * 1.5)
            e1 = err(x1)
            for _ in range(8):
                if abs(e1) < 1e-3 or e1 == e0 or np.isnan(e1):
                    break
                x0, x1, e0 = x1, x1 - e1 * (x1 - x0) / (e1 - e0), e1
                x1 = float(np.clip(x1, np.log(pdk.W_FINGER_MIN), np.log(40 * U)))
                e1 = err(x1)
            z = dataclasses.replace(z, **{which: (drawable_width(float(np.exp(x1))), l0)})
        if z == before:
            break
    return z


# ---------------------------------------------------------------- speed: the ramp's overshoot
# gate-drain overlap of an off hv device per metre of width, measured with ngspice at tt
# (10 um devices, gate ramped at 1 V/ns): NMOS 0.39 fF/um, PMOS 0.17 fF/um
C_OVERLAP = {"n": 0.39e-15 / U, "p": 0.17e-15 / U}


def ramp_threshold(z: QstSizes, models: dict, slew: float, c_node: float, edge: str = "rise",
                   dt: float = 50e-12, turn: float | None = None, level: float = 0.5) -> float:
    """The dynamic threshold as the bench reads it: vin when the comparator output passes
    `level` (relative to its span, travelling away from its old state), the ramp continued
    past a turning point (DC threshold + slew x time).

    The output node is integrated in time, C dout/dt = I(P2) - I(N1) + C_ov dvin/dt, with
    the internal nodes ps, ns quasi-static, from the stable branch 0.15 V before the DC
    threshold.  C_ov: the output-side devices' gate-drain overlap, through which the ramp
    drags the output away from the flip.  `turn`: where the triangle turns back (relative to
    the span's low rail), when it lies within reach: the bottom comparator's falling input
    turns at 0 V, the top one's rising input at its high rail; after the turn the input
    drives the flip less and less, which is why a late comparator gets later still."""
    vt_rise, vt_fall = thresholds(z, models)
    sign, vt, out = (+1, vt_rise, 1.0) if edge == "rise" else (-1, vt_fall, 0.0)
    c_ov = C_OVERLAP["p"] * z.p_out[0] + C_OVERLAP["n"] * z.n_out[0]
    line = vt - sign * 0.15                        # the ramp, continued
    for _ in range(int(1.6 / (slew * dt))):
        turned = turn is not None and sign * (line - turn) > 0
        vin = 2 * turn - line if turned else line
        dvin = -sign * slew if turned else sign * slew
        i = float(comparator_currents(z, models, np.array([vin]), np.array([out]))[0])
        out = min(max(out + (i + c_ov * dvin) * dt / c_node, -0.3), 1.3)
        if (edge == "rise" and out < 1 - level) or (edge == "fall" and out > level):
            return line
        line += sign * slew * dt
    return float("nan")


def weak_gate(w: float, l: float, kind: str, n: float) -> float:
    """Gate capacitance of a device in weak inversion: the depletion share of the oxide,
    Cox W L (1 - 1/n), plus its two overlaps.  The output node's feedback devices and the
    NMOS it drives are in weak inversion while the output crosses its span (P3 sees
    Vsg = ps - out with ps itself low, N3 likewise), so the full Cox W L would overstate
    the node by about half."""
    cox = COX_P if kind == "p" else COX_N
    return cox * w * l * (1 - 1 / n) + 2 * C_OVERLAP[kind] * w


def node_capacitance(z: QstSizes, models: dict, load: tuple) -> float:
    """Comparator output node: drains of P2 and N1 (junction ~0.3 fF per um of width: 0.34 um
    diffusion, 0.86 fF/um2 bottom plus sidewall), the gates of P3 and N3 and of the NMOS it
    drives in weak inversion, the PMOS it drives (source at the rail: inverted) with its full
    oxide.  `load`: ((w, l) of the driven PMOS, [(w, l) of each driven NMOS])."""
    (wp, _), (wn, _) = z.p_out, z.n_out
    (wpf, lpf), (wnf, lnf) = z.p_feedback, z.n_feedback
    (wlp, llp), nmos = load
    c_junction = 0.3e-15 / U * (wp + wn)
    c_feedback = weak_gate(wpf, lpf, "p", models["p"].n) + weak_gate(wnf, lnf, "n", models["n"].n)
    c_load = COX_P * wlp * llp + sum(weak_gate(w, l, "n", models["n"].n) for w, l in nmos)
    return c_junction + c_feedback + c_load


def bottom_load(z: QstSizes) -> tuple:
    """What the bottom comparator's output drives: its span inverter and the shifter input."""
    p_inv, n_inv = z.span_inv2
    return p_inv, [n_inv, z.shift_n[0]]


def load_models(path: Path) -> dict:
    d = json.loads(path.read_text())
    return {k: Ekv(**v) for k, v in d.items()}


def save_models(models: dict, path: Path) -> None:
    path.write_text(json.dumps({k: dataclasses.asdict(v) for k, v in models.items()}, indent=1))


def _gate(wl, cox) -> float:
    return cox * wl[0] * wl[1]


def chain_delay(z: QstSizes, models: dict, edge: str) -> float:
    """Delay from the bottom comparator's output to the output switch, each stage C dV / I
    with the EKV current of the driving device at its full gate drive (1 V from the span,
    3 V in the logic), a ratioed stage with the difference of its two devices' currents.
    'fall' (vin falling, x3 rising): x3 drives the shifter's NMOS input directly, which pulls
    t3 down against the weak latch PMOS; two logic inverters turn SW3 on.  'rise' (x3
    falling): the span inverter's PMOS raises x3b, the other input pulls t3b down against
    its latch PMOS, the latch PMOS raises t3, the NAND turns SW2 on."""
    n, p = models["n"], models["p"]
    i_n = lambda wl, vgs: n.current(wl[0], wl[1], vgs / 2, vgs, 0.0, 0.0)
    i_p = lambda wl, vsg: -p.current(wl[0], wl[1], -vsg / 2, -vsg, 0.0, 0.0, -1)
    w_in, w_latch = z.shift_n
    junction = lambda w: 0.3e-15 / U * w
    c_t3 = (_gate(z.logic_p, COX_P) + _gate(z.logic_n, COX_N) + _gate(z.logic_p, COX_P) + _gate(z.logic_n2, COX_N)
            + _gate(w_latch, COX_P) + junction(w_in[0] + w_latch[0]))
    c_t3b = _gate(w_latch, COX_P) + junction(w_in[0] + w_latch[0])
    c_inv = _gate(z.logic_p, COX_P) + _gate(z.logic_n, COX_N)
    c_sw = _gate(z.switch_p, COX_P)
    if edge == "fall":
        shifter = c_t3 * 1.5 / (i_n(w_in, 1.0) - i_p(w_latch, 3.0))
        logic = c_inv * 1.5 / i_p(z.logic_p, 3.0) + c_sw * 1.5 / i_n(z.logic_n, 3.0)
        return float(shifter + logic)
    p3, _ = z.span_inv2
    inverter = _gate(w_in, COX_N) * 0.5 / i_p(p3, 1.0)
    shifter = c_t3b * 1.5 / (i_n(w_in, 1.0) - i_p(w_latch, 3.0)) + c_t3 * 1.5 / i_p(w_latch, 3.0)
    logic = c_sw * 1.5 / (i_n(z.logic_n2, 3.0) / 2)
    return float(inverter + shifter + logic)


SLEW = 3.0 / (0.5 / 6.7e6)      # the reference's 0-3 V triangle at 6.7 MHz, V/s
# The chain starts when the comparator output has gone 80 % of its span: the stage it drives
# (an NMOS or PMOS with Vt ~0.6-0.7 V on a 1 V span) conducts properly only from there, and
# at ss/-40 C a late flip spends nanoseconds between mid-span and that level.
CHAIN_START = 0.8


def bottom_dynamic_thresholds(z: QstSizes, models: dict, slew: float = SLEW) -> tuple[float, float]:
    """(rise, fall) thresholds of the bottom loop at the triangle, as the bench reads them:
    the comparator (ramp_threshold; a falling input turns at 0 V) plus slew x chain_delay."""
    c_node = node_capacitance(z, models, bottom_load(z))
    rise = ramp_threshold(z, models, slew, c_node, "rise", level=CHAIN_START)
    fall = ramp_threshold(z, models, slew, c_node, "fall", turn=0.0, level=CHAIN_START)
    return rise + slew * chain_delay(z, models, "rise"), fall - slew * chain_delay(z, models, "fall")


def design(corner: pdk.Corner = pdk.Corner()) -> tuple[QstSizes, dict]:
    """The sizing the netlist is written from: fit the devices at the typical corner and
    solve the feedback widths for the design thresholds (DESIGN_RISE, DESIGN_FALL)."""
    models = characterise(corner)
    return size_feedback(models), models
