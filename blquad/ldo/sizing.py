"""Sizes of the capless source/sink LDO (one set per output rail), of the reference and of the
enable cell, and the hand analysis (numpy) that chose them: bias currents, pass-device size
from the worst-case load and dropout, loop gain, poles and zeros, phase margin, slew and
start-up, load-step deviation, offset and area.  `report()` prints the prediction next to
the simulated figures of a run (build/results/<run>/)."""
from __future__ import annotations

import json
import math
from dataclasses import dataclass, fields, replace

import numpy as np

U = 1e-6


@dataclass(frozen=True)
class LdoSizes:
    v_out: float = 2.0                       # nominal output (V) at supply scale 1
    # output stage: class-AB common-source pair
    pass_p: tuple = (600 * U, 0.4 * U)       # 60 fingers: the row beside it has room; a lower Vsg swing
                                             # for +1 mA outweighs the larger gate (-4 mV at ff/125 C)
    pass_n: tuple = (160 * U, 0.45 * U)
    header: tuple = (300 * U, 0.4 * U)       # power switch above pass_p (leakage stack); its R
                                             # adds I*R to the gate swing a source step needs.
                                             # 200 -> 300 um with sre_gp 10 -> 20 um: see sre_gp.
                                             # Not 400: its GIDL took the block's off current to
                                             # 1.035 nA at ff 27 C (limit 1 nA; 0.83 nA at 200 um)
    wide_finger: float = 10 * U              # finger width of the power row: half the row length
                                             # of 5 um fingers, for the area (replicas keep 5 um:
                                             # measured <1 % on the quiescent current)
    replica_ratio: int = 40                  # pass device : its replica in the class-AB bias stack
    ab_p: tuple = (10.4 * U, 1 * U)            # floating class-AB pair
    ab_n: tuple = (5.2 * U, 1 * U)
    ab_rep_p: tuple = (8 * U, 1 * U)         # replicas of the floating pair in the bias stacks
    ab_rep_n: tuple = (4 * U, 1 * U)
    # error amplifier: PMOS pair (weak inversion) folded into NMOS cascodes, PMOS mirror
    pair: tuple = (40 * U, 1 * U)
    tail: tuple = (22 * U, 2 * U)            # 11 units: its excess over a fold is the slew current
    fold: tuple = (14 * U, 4 * U)            # 7 units: branch = fold - tail/2 ~ 1.5 units
    casc: tuple = (4 * U, 2 * U)
    casc_bias: tuple = (2 * U, 2 * U)        # replica diode of casc at half its current
    casc_res: tuple = (0.5 * U, 115 * U)     # rppd under casc_bias: fold nodes ~0.25 V
    mirror: tuple = (8 * U, 2 * U)
    # slew boost: diode at each fold node and its k-times mirror into the pass gates
    sre_diode: tuple = (0.5 * U, 0.45 * U)
    sre_gn: tuple = (6 * U, 0.45 * U)        # MX1, gn down: holds the NMOS pass off while the rising
                                             # rail kicks gn up through CCN at start-up
    sre_out: tuple = (3 * U, 0.45 * U)       # MX2: sink side, into the PMOS mirror
    sre_gp: tuple = (20 * U, 0.45 * U)       # MX3, gp down: the source step.  The extracted cell
                                             # (~105 fF of wiring on gp, more on the fold nodes)
                                             # slowed the loop: ldo_1v0 +1 mA step 253 mV at
                                             # ff/125 C against 230 mV schematic.  Measured on the
                                             # extracted netlist at ff/125 C: boost x2 alone
                                             # -4 mV, header x2 alone -2 mV, both -11 mV (+6 uA
                                             # quiescent, +3 mV DC offset), boost x2 with header
                                             # x1.5 -9 mV, boost x3 -7 mV (+5 mV more offset);
                                             # pass 600 -> 800 um with both x2 -18 mV but +22 uA
                                             # and +490 um2 per LDO; +2.6 pF of decap only -9 mV
    sre_pmirror: tuple = (4 * U, 1 * U)
    sre_sense: tuple = (1 * U, 0.45 * U)     # power-good sense: 2 x the boost diode
    # bias: rppd from vdd33 into an NMOS diode of bias_ratio units, mirrored
    bias_res: tuple = (0.5 * U, 390 * U)     # rppd w, l: ~+0.02 %/K, so the bias is nearly flat
    bias_ratio: int = 3                      # the diode carries 3 unit currents (shorter resistor)
    bias_n: tuple = (2 * U, 4 * U)           # the unit NMOS (one unit current) of the NMOS mirrors
    bias_p: tuple = (2 * U, 2 * U)           # PMOS diode (unit of the PMOS mirrors): short, so pb is fast
    kick_n: tuple = (9 * U, 16 * U)          # cmim from en to nb (start-up); narrow for the MIM shelf
    kick_p: tuple = (8 * U, 8 * U)           # cmim from pb to enk (was to enb: see kick_inv_n)
    kick_inv_n: tuple = (2 * U, 0.45 * U)    # local inverter en -> enk driving kick_p.  From enb the
    kick_inv_p: tuple = (2 * U, 0.4 * U)     # kick came while en was still low, SPB still on, and
                                             # drained to vdd33: pb then crept down on the unit
                                             # current (~40 ns schematic, ~75 ns extracted dead time)
    kick_c: tuple = (6 * U, 6 * U)           # cmim from en to ncas
    rep_sink: tuple = (1 * U, 4 * U)         # NMOS sink / PMOS source of the replica stacks
    rep_src: tuple = (1 * U, 2 * U)
    # compensation: Miller cap from out to each pass gate with a nulling resistor
    cc: tuple = (40 * U, 25.6 * U)           # cmim w, l (each): 1.54 pF, two stacked fill the cell height
    rz: tuple = (2 * U, 4 * U)             # rppd w, l (each)
    # rail decoupling: NMOS gate capacitors and MIM on top
    decap_mos: tuple = (140 * U, 10 * U)     # total W, L: 4 strips x 7 stripes, what the floorplan
                                             # holds (L 10 um, the model's maximum, fits the same cell)
    decap_mim: tuple = (45 * U, 53 * U)      # cmim w, l: the rest of the MIM shelf
    decap_mim_count: int = 1
    # enable switches
    sgp: tuple = (5 * U, 0.4 * U)            # holds gp at vdd33 while disabled
    sgp_delay_res: tuple = (0.5 * U, 60 * U) # rppd + cmim: SGP opens ~5 ns after en
    sgp_delay_cap: tuple = (8 * U, 8 * U)
    switch: tuple = (1 * U, 0.45 * U)
    pulldown: tuple = (2 * U, 0.45 * U)


LDO_2V0 = LdoSizes(v_out=2.0)
LDO_1V0 = LdoSizes(v_out=1.0)


@dataclass(frozen=True)
class RefSizes:
    seg: tuple = (0.5 * U, 128 * U)          # rppd w, l of each of the three segments (~66 kOhm)
    switch_p: tuple = (10 * U, 0.4 * U)


@dataclass(frozen=True)
class EnableSizes:
    inv1_p: tuple = (2 * U, 0.4 * U)
    inv1_n: tuple = (1 * U, 0.45 * U)
    enb_p: tuple = (6 * U, 0.4 * U)          # the en -> enb inverter drives both LDOs' 200 um headers
    enb_n: tuple = (3 * U, 0.45 * U)         # (~0.7 pF) and the switches: block start-up 10-20 ns
                                             # sooner; at 2/1 and 4/2 um one corner's start-up stopped
                                             # in ngspice on enb (timestep too small), at 6/3 none
    inv2_p: tuple = (4 * U, 0.4 * U)
    inv2_n: tuple = (2 * U, 0.45 * U)
    header: tuple = (40 * U, 0.4 * U)        # vdd3 -> vdd3q, the trigger's 3 V supply
    pg_inv_n: tuple = (0.5 * U, 2 * U)       # weak: power-good switches near vdd33 - |Vtp|
    pg_cap: tuple = (5 * U, 6 * U)           # NMOS gate cap on pgn: ~30 ns before power-good.  6 -> 5 um:
                                             # the extracted pgn wire adds ~98 fF (Magic), which
                                             # stretched the delay to ~75 ns
    latch: tuple = (2 * U, 0.4 * U)
    switch_n: tuple = (1 * U, 0.45 * U)
    out_clamp: tuple = (2 * U, 0.45 * U)


# --------------------------------------------------------------------------- device model
# EKV fit (I = Ispec ln^2(1 + exp((Vgs - Vt) / (2 n UT))), Ispec = 2 n muCox UT^2 W/L) to the kit
# models at tt/27 C, Vds = 1 V, 10 nA..300 uA, hv devices W = 10 um, L = Lmin; rms error 2-3 %
# in log(I).  Used for hand figures only: the benches simulate the kit models.
UT = 0.02585
EKV = {"n": {"n": 1.25, "vt": 0.60, "kp": 161e-6}, "p": {"n": 1.37, "vt": 0.57, "kp": 42e-6}}
COX = 4.4e-15            # F/um2: hv gate, NMOS at Vgs = 1-2 V (simulated C(V), 100 um2 device)
AVT = {"n": 7e-3, "p": 4.5e-3}   # V*um: kit mismatch (sg13g2_moshv_mismatch.lib delvto_mm)
CMIM = 1.5e-15           # F/um2 (cornerCAP.lib cap_carea)
RSH = {"rhigh": 1360.0, "rppd": 260.0}


class SizingError(ValueError):
    """A size or operating point that cannot be right (negative, zero, outside the kit)."""


def _check_wl(name: str, wl) -> tuple[float, float]:
    w, l = wl
    if not (w > 0 and l > 0) or w > 1e-2 or l > 2e-3:
        raise SizingError(f"{name}: unphysical size W={w!r} m, L={l!r} m")
    return w, l


def ids(kind: str, vgs: float, wl) -> float:
    """Drain current (A) of an hv device in saturation (EKV, tt/27 C)."""
    w, l = _check_wl("device", wl)
    m = EKV[kind]
    ispec = 2 * m["n"] * m["kp"] * UT ** 2 * w / l
    return ispec * math.log1p(math.exp((vgs - m["vt"]) / (2 * m["n"] * UT))) ** 2


def vgs_for(kind: str, i: float, wl) -> float:
    """Gate-source voltage (V) that carries i (A) in saturation (inverse EKV)."""
    if not i > 0:
        raise SizingError(f"current must be positive, not {i!r}")
    w, l = _check_wl("device", wl)
    m = EKV[kind]
    ispec = 2 * m["n"] * m["kp"] * UT ** 2 * w / l
    return m["vt"] + 2 * m["n"] * UT * math.log(math.expm1(math.sqrt(i / ispec)))


def gm(kind: str, i: float, wl) -> float:
    """Transconductance (S) at current i: dI/dVgs of the EKV law."""
    w, l = _check_wl("device", wl)
    m = EKV[kind]
    ispec = 2 * m["n"] * m["kp"] * UT ** 2 * w / l
    q = math.sqrt(i / ispec)
    return 2 * i / (2 * m["n"] * UT) * (1 - math.exp(-q)) / q if q > 1e-9 else i / (m["n"] * UT)


def cgate(wl) -> float:
    w, l = _check_wl("device", wl)
    return COX * w * l * 1e12


def res(kind: str, wl) -> float:
    w, l = _check_wl("resistor", wl)
    weff = w - 0.04e-6 if kind == "rhigh" else w + 0.006e-6
    return RSH[kind] * l / weff


# --------------------------------------------------------------------------- the analysis
@dataclass
class Analysis:
    """Hand figures of one LDO (tt/27 C, nominal supply)."""
    i_bias: float          # A, resistor into the NMOS diode
    i_tail: float
    i_fold: float
    i_branch: float        # each folded branch, = chain current
    i_q_pass: float        # quiescent current of each pass device
    i_total: float         # from vdd33
    w_pass_p_min: float    # m: smallest PMOS that sources the held load within the dropout
    w_pass_n_min: float
    gm1: float
    gm_out: float
    c_load: float          # F: rail decoupling (MOS + MIM)
    c_gate_p: float
    cc: float              # each Miller cap
    a0_db: float
    ugf: float             # Hz
    p2: float              # Hz, output pole with the gate node split
    z_rhp: float           # Hz, right-half-plane zero without Rz
    z_lhp: float           # Hz, zero with Rz (negative: still RHP)
    phase_margin: float    # deg
    slew: float            # V/s, boost-limited rail slew at start-up
    t_start: float         # s, en to the rail within 2 %
    step_1ma: float        # V, peak deviation for a 1 mA source step
    sigma_offset: float    # V, input-referred offset (1 sigma, mismatch)
    area: float            # um2, devices drawn (decap under MIM counted once)


MIM_FIELDS = ("cc", "cc", "decap_mim", "kick_n", "kick_p", "kick_c", "sgp_delay_cap")
# kit temperature coefficients (resistors_mod.lib tc1) and the hv NMOS diode's Vgs drift at a
# few uA (simulated, tt): what decides how far the bias current moves from -40 to 125 C
RES_TC1 = {"rhigh": -2300e-6, "rppd": 170e-6}
DVGS_DT = -1.5e-3        # V/K


def bias_current(z: LdoSizes, vdd33: float = 3.3, kind: str = "rppd", dt: float = 0.0) -> tuple[float, float]:
    """Current in the bias resistor (vdd33 - Vgs across it, into the NMOS diode of
    bias_ratio units) and the unit current every mirror copies, at tt, dt kelvin from 27 C."""
    if z.bias_ratio < 1:
        raise SizingError(f"bias_ratio must be >= 1, not {z.bias_ratio}")
    r_b = res(kind, z.bias_res) * (1 + RES_TC1[kind] * dt)
    diode = (z.bias_n[0] * z.bias_ratio, z.bias_n[1])
    vgs_b = 1.0
    for _ in range(20):
        i_b = (vdd33 - vgs_b) / r_b
        vgs_b = vgs_for("n", i_b, diode) + DVGS_DT * dt
    return i_b, i_b / z.bias_ratio


def bias_spread(z: LdoSizes, kind: str) -> float:
    """Bias current at 125 C over that at -40 C with a `kind` resistor: every current of the
    LDO (slew, quiescent) follows it, so the step row binds at the cold end and the
    quiescent row at the hot end."""
    return bias_current(z, kind=kind, dt=98.0)[0] / bias_current(z, kind=kind, dt=-67.0)[0]


def header_resistance(z: LdoSizes, vdd33: float = 3.3) -> float:
    """On-resistance of the header SH (gate at 0 V, deep triode): 1 / (muCox W/L (Vsg - Vt))."""
    w, l = _check_wl("header", z.header)
    return 1 / (EKV["p"]["kp"] * w / l * (vdd33 - EKV["p"]["vt"]))


def source_step(z: LdoSizes, i_q: float, i_tail: float, i_fold: float, cc: float, c_gp: float,
                c_load: float, vdd33: float = 3.3, i_step: float = 1e-3, t_edge: float = 1e-9,
                t_end: float = 40e-9, dt: float = 5e-12) -> float:
    """Peak rail drop at a source step (i_step in t_edge), integrated in time.  The rail loses
    (load - extra pass current) on C_load; the PMOS gate follows the rail through the Miller
    divider Cc/(Cc + Cgp) and is pulled down by the amplifier (the tail steered by the error,
    tanh law of a weak-inversion pair, at most one fold current) and, once the pair's excess
    over a fold current has charged the fold node ~0.3 V, by the boost mirror (sre_gp /
    sre_diode times that excess); the PMOS pass current (EKV) sees the gate swing minus the
    header's I*R; the NMOS pass device turns off as its gate follows the rail."""
    k = cc / (cc + c_gp)
    r_sh = header_resistance(z, vdd33)
    vsg0 = vgs_for("p", i_q, z.pass_p)
    n_ut = 2 * EKV["p"]["n"] * UT
    gain_boost = z.sre_gp[0] / z.sre_diode[0]
    c_f1 = 1e-15 * z.pair[0] * 1e6 + cgate(z.fold) / 2 + cgate(z.sre_gp) + cgate(z.sre_diode)
    v = vg = q_f1 = 0.0
    i_p, peak = i_q, 0.0
    for t in np.arange(0.0, t_end, dt):
        load = i_step * min(t / t_edge, 1.0)
        x = math.tanh(-v / n_ut)
        i_m1 = i_tail / 2 * (1 + x)
        i_amp = min(i_tail * x, i_fold)
        excess = max(i_m1 - i_fold, 0.0)
        q_f1 = min(q_f1 + excess * dt, c_f1 * 0.3)
        i_boost = gain_boost * excess if q_f1 >= c_f1 * 0.3 else 0.0
        i_n = i_q * math.exp(min(k * v / (EKV["n"]["n"] * UT), 0.0))
        i_p = ids("p", vsg0 - vg - (i_p - i_q) * r_sh, z.pass_p)
        dv = (i_p - i_q + i_q - i_n - load) / c_load * dt
        vg += k * dv - (i_amp + i_boost) / (cc + c_gp) * dt
        v += dv
        peak = min(peak, v)
    return -peak


def analyse(z: LdoSizes, vdd33: float = 3.3, i_load_max: float = 4e-3, v_gate_min: float = 0.5) -> Analysis:
    for f in fields(z):
        v = getattr(z, f.name)
        if isinstance(v, tuple):
            _check_wl(f.name, v)
    if not 0 < z.v_out < vdd33 - 0.3:
        raise SizingError(f"v_out={z.v_out} V leaves no dropout below vdd33={vdd33} V")
    if z.replica_ratio < 1:
        raise SizingError(f"replica_ratio must be >= 1, not {z.replica_ratio}")
    i_b, i_u = bias_current(z, vdd33)
    i_p = i_u                                                   # MB1 (one unit): PMOS diode leg
    i_tail = i_p * z.tail[0] / z.bias_p[0]
    i_fold = i_u * z.fold[0] / z.bias_n[0]
    i_branch = i_fold - i_tail / 2
    if i_branch <= 0:
        raise SizingError("fold current below half the tail: the folded branches would starve")
    i_rep = i_u * z.rep_sink[0] / z.bias_n[0]
    # quiescent pass current: translinear loop, x ~1.3 for the pass device's larger Vds (DIBL)
    i_q = 1.3 * i_rep * z.replica_ratio
    i_total = i_b + i_p + i_tail + 2 * i_branch + i_p * z.rep_src[0] / z.bias_p[0] + i_rep + i_q + i_p
    # pass devices from the held load at ss/-40 C-like drive (Vt +0.15 V, muCox x0.7):
    # PMOS gate can go down to v_gate_min; NMOS gate up to vdd33 - v_gate_min
    drive_p, drive_n = vdd33 - v_gate_min - 0.15, vdd33 - v_gate_min - 0.15
    def w_min(kind, drive, l, vds):
        need = i_load_max * 1.5                                 # 50 % margin
        w = 1e-6
        while ids(kind, drive, (w, l)) * 0.7 < need or vds < 0.3:
            w *= 1.05
            if w > 1e-2:
                break
        return w
    w_p_min = w_min("p", drive_p, z.pass_p[1], vdd33 - z.v_out)
    w_n_min = w_min("n", drive_n, z.pass_n[1], z.v_out)
    # small signal
    gm1 = gm("p", i_tail / 2, z.pair)
    gm_out = gm("p", i_q, z.pass_p) + gm("n", i_q, z.pass_n)
    c_mos = COX * z.decap_mos[0] * z.decap_mos[1] * 1e12
    c_load = c_mos + CMIM * z.decap_mim[0] * z.decap_mim[1] * 1e12 * z.decap_mim_count
    cc = CMIM * z.cc[0] * z.cc[1] * 1e12
    c_gp = cgate(z.pass_p) + cgate(z.ab_p) + cgate(z.mirror)
    ro = lambda i, l: 1 / (i * 0.05 / (l * 1e6))                # V/I: ~5 %/V per um of L
    r1 = 1 / (1 / ro(i_branch, z.casc[1]) / 20 + 1 / ro(i_branch, z.mirror[1]))
    r_out = 1 / (1 / ro(i_q, z.pass_p[1]) + 1 / ro(i_q, z.pass_n[1]))
    a0 = gm1 * r1 * gm_out * r_out
    cc_tot = 2 * cc
    ugf = gm1 / (2 * math.pi * cc_tot)
    p2 = gm_out / (2 * math.pi * c_load) * cc / (cc + c_gp)
    rz = res("rppd", z.rz)
    z_rhp = gm_out / (2 * math.pi * cc)
    z_lhp = 1 / (2 * math.pi * cc * (1 / gm_out - rz)) if abs(1 / gm_out - rz) > 1e-9 else math.inf
    phase = 90 - math.degrees(math.atan(ugf / p2))
    phase += math.degrees(math.atan(ugf / abs(z_lhp))) * (1 if z_lhp < 0 else -1)
    # start-up: bias kick ~10 ns, then boost-limited slew, then ~3 loop time constants
    i_boost = (i_tail - i_fold) * z.sre_gp[0] / z.sre_diode[0]
    slew = max(i_boost, 1e-9) / cc_tot
    t_start = 10e-9 + z.v_out / slew + 3 / (2 * math.pi * ugf)
    step = source_step(z, i_q, i_tail, i_fold, cc, c_gp, c_load, vdd33)
    # offset: pair, fold sinks and mirror, each referred to the input through gm ratios
    s_pair = AVT["p"] / math.sqrt(z.pair[0] * z.pair[1] * 1e12) * math.sqrt(2)
    s_fold = AVT["n"] / math.sqrt(z.fold[0] * z.fold[1] * 1e12) * math.sqrt(2) * gm("n", i_fold, z.fold) / gm1
    s_mir = AVT["p"] / math.sqrt(z.mirror[0] * z.mirror[1] * 1e12) * math.sqrt(2) * gm("p", i_branch, z.mirror) / gm1
    sigma = math.sqrt(s_pair ** 2 + s_fold ** 2 + s_mir ** 2)
    # area: device gate areas x 3 (diffusions, spacing), resistors 2 x w x l (folded at
    # 0.68 um pitch), the MOS decoupling field 15 % over its gates, all of it x 1.5 for ties,
    # wells, guard ring and routing; the MIMs (Miller, kick, decap) sit on the top metals over
    # it and need 1.25x their own area (islands, spacing).  The drawn cell (5,984 um2) measured
    # 1.51x and 1.26x: both bounds bind, which is why the MIM plan was reshaped with the rows
    dev = sum(3 * v[0] * v[1] * 1e12 for f in fields(z) if isinstance(v := getattr(z, f.name), tuple)
              and f.name not in MIM_FIELDS + ("decap_mos",) and not f.name.endswith("_res"))
    res_area = sum(2 * getattr(z, k)[0] * getattr(z, k)[1] * 1e12 for k in ("bias_res", "casc_res", "rz",
                                                                              "sgp_delay_res"))
    mim = sum(getattr(z, k)[0] * getattr(z, k)[1] * 1e12 for k in MIM_FIELDS) \
        + z.decap_mim[0] * z.decap_mim[1] * 1e12 * (z.decap_mim_count - 1)
    drawn = 1.5 * (dev + res_area + z.decap_mos[0] * z.decap_mos[1] * 1e12 * 1.15)
    area = max(drawn, 1.25 * mim)
    return Analysis(i_b, i_tail, i_fold, i_branch, i_q, i_total, w_p_min, w_n_min, gm1, gm_out, c_load,
                    c_gp, cc, 20 * math.log10(a0), ugf, p2, z_rhp, z_lhp, phase, slew, t_start, step, sigma,
                    area)


def _simulated(run: str) -> dict:
    """Simulated figures of a run at tt/27 C, per LDO (from build/results/<run>/), with the
    3-sigma offset of its Monte Carlo samples when there are any."""
    from ..sim import BUILD
    out = {}
    for name in ("ldo_2v0", "ldo_1v0"):
        f = BUILD / "results" / run / f"{name}.ldo.tt_27C.json"
        if f.exists():
            out[name] = json.loads(f.read_text())["values"]
            mc = [json.loads(g.read_text())["values"].get("ldo_dc_offset")
                  for g in (BUILD / "results" / run).glob(f"{name}.ldo_mc.*.json")]
            mc = [x for x in mc if x is not None]
            if len(mc) > 2:
                out[name]["offset_3sigma"] = 3 * float(np.std(mc, ddof=1))
    return out


def report(run: str = "schematic") -> str:
    """Hand analysis of both LDOs, predicted next to simulated (tt/27 C) where a run exists."""
    sim = _simulated(run)
    rows = [("quiescent current (uA)", lambda a: a.i_total * 1e6, "ldo_quiescent", 1e6),
            ("phase margin at 0 load (deg)", lambda a: a.phase_margin, "ldo_phase_margin", 1),
            ("unity-gain frequency (MHz)", lambda a: a.ugf / 1e6, "ldo_ugf_min", 1e-6),
            ("start-up to 2 % (ns)", lambda a: a.t_start * 1e9, "ldo_startup", 1e9),
            ("1 mA source step (mV)", lambda a: a.step_1ma * 1e3, "ldo_step_src_1m", -1e3),
            ("offset, 3 sigma mismatch (mV)", lambda a: 3 * a.sigma_offset * 1e3, "offset_3sigma", 1e3)]
    lines = []
    for name, z in (("ldo_2v0", LDO_2V0), ("ldo_1v0", LDO_1V0)):
        a = analyse(z)
        lines += [f"== {name} (hand analysis, tt/27 C)",
                  f"bias {a.i_bias * 1e6:.2f} uA, tail {a.i_tail * 1e6:.1f} uA, fold {a.i_fold * 1e6:.1f} uA, "
                  f"branch {a.i_branch * 1e6:.1f} uA, pass quiescent {a.i_q_pass * 1e6:.0f} uA",
                  f"pass devices: PMOS {z.pass_p[0] * 1e6:.0f} um (>= {a.w_pass_p_min * 1e6:.0f} um for 4 mA at "
                  f"{3.3 - z.v_out:.1f} V dropout, slow corner), NMOS {z.pass_n[0] * 1e6:.0f} um (>= "
                  f"{a.w_pass_n_min * 1e6:.0f} um); chosen larger for gm_out and the step: "
                  f"gm_out {a.gm_out * 1e3:.2f} mS",
                  f"C_load {a.c_load * 1e12:.1f} pF, Cc 2 x {a.cc * 1e12:.2f} pF, C(gp) {a.c_gate_p * 1e12:.2f} pF",
                  f"A0 {a.a0_db:.0f} dB, UGF {a.ugf / 1e6:.1f} MHz, p2 {a.p2 / 1e6:.1f} MHz, "
                  f"RHP zero {a.z_rhp / 1e6:.0f} MHz -> with Rz {a.z_lhp / 1e6:.0f} MHz",
                  f"slew (boost) {a.slew / 1e6:.0f} V/us, area ~{a.area:.0f} um2",
                  f"{'figure':34s} {'predicted':>10s} {'simulated':>10s}"]
        for label, fn, key, scale in rows:
            s = sim.get(name, {}).get(key)
            lines.append(f"{label:34s} {fn(a):10.3g} {s * scale if s is not None else float('nan'):10.3g}")
    return "\n".join(lines)


if __name__ == "__main__":
    print(report())
