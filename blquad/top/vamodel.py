"""Verilog-A model of the block (blquad.va): characterise the transistor level, extract the
model parameters from its waveforms, write them into blquad.va, compile it with openvaf and
validate the model against the transistor level on the same benches.

  python -m blquad.top.vamodel generate     characterise the extracted block (tt, 27 C), rewrite blquad.va, validate
  python -m blquad.top.vamodel check        the committed blquad.va equals a fresh generation, and validates (CI)
  python -m blquad.top.vamodel validate     the committed blquad.va against the extracted block
  (--schematic: against the schematic netlists instead)

Characterisation:
- trigger core qst, ideal rails: qst dc.cir at supply scales 0.9/1.0/1.1 (the six DC
  thresholds and how they move with their loop's span); benches/va_tran.cir with 0-3 V
  triangles at 0.67, 2 and 6.7 MHz (trip dynamics) and the reference staircase into 100 fF
  and 1 pF (switch resistances, output capacitance, the trip of a 1 V step);
- block blquad: benches/va_enable.cir, the disabled operating point, then an enable pulse
  with a rail load step, the reference staircase's levels (100 ns each) and the 6.7 MHz
  triangle (rails, start-up, decay, output resistance, supply currents; levels from the
  block's own rails).
Validation runs the model on the same benches: thresholds and levels within 20 mV, times,
resistances and currents within 20 %."""
from __future__ import annotations

import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from .. import measure, pdk, sim
from ..qst import benches as qst_benches

HERE = Path(__file__).resolve().parent
VA = HERE / "blquad.va"
BENCHES = HERE / "benches"
TRAN, ENABLE = BENCHES / "va_tran.cir", BENCHES / "va_enable.cir"
REPORT = sim.BUILD / "vamodel" / "validation.txt"    # the last validation, for the datasheet
TOP_NETLIST = HERE / "blquad.spice"
OUT = sim.BUILD / "vamodel"

CORNER = pdk.Corner("tt", 27)
VDD3 = CORNER.rail("vdd3")
SPAN_SCALES = (0.9, 1.0, 1.1)
RAMP_FREQS = (0.67e6, 2e6, qst_benches.F_TRIANGLE)
LOADS = (100e-15, 1e-12)
C_LOAD = 100e-15             # the qst and blquad benches' load
TRIANGLE_PERIODS = 2         # the first period starts from the DC state; figures from the second
# Time step limit of the transients: with the qst triangle bench's (period/200) the dynamic
# thresholds land 10 mV (6.7 MHz) to 40 mV (0.67 MHz) from converged values; 0.2 ns is
# within 1 mV of 0.1 ns at every rate.  The block's enable bench (LDOs: slow) uses 0.5 ns,
# within 4 mV at 6.7 MHz.
T_MAX, T_MAX_BLOCK = 0.2e-9, 0.5e-9
# Enable pulse (s, A): up at T_ON, rails loaded from T_LOAD to T_UNLOAD with the LDO spec's held
# load (4 mA: the sub-ohm output resistance moves a rail by ~0.3 mV), from T_IN the reference
# staircase's levels held T_STEP each (shorter than its 0.25 us: the simulation of the block is
# the costly one), then a triangle at each of BLOCK_RAMPS, vin back to 0 for T_HOLD after each,
# and en down.  The first (the reference's 6.7 MHz) fits the rails' degeneration of the trips
# (extract_degeneration); the second is held out of every fit, to validate the model at a rate
# it was not fitted on.
BLOCK_RAMPS = (qst_benches.F_TRIANGLE, 2e6)
T_ON, T_LOAD, T_UNLOAD, I_LOAD = 20e-9, 500e-9, 650e-9, 4e-3
T_IN, T_STEP, T_HOLD = 800e-9, 100e-9, 100e-9
T_AVERAGE = 20e-9            # settled values: mean over this before the next event

TOL_V = 0.02                 # thresholds and levels
TOL_REL = 0.20               # times, resistances, currents
RELATIVE = ("delay_", "t1090_", "t50_", "t98_", "rout_", "i_")
UT = 1.380649e-23 * (CORNER.temp + 273.15) / 1.602176634e-19
DT = 10e-12                  # grid of the trip integral
DIGITS = 4                   # significant digits written into blquad.va
STALE_V, STALE_REL = 1e-3, 0.02   # committed against fresh: thresholds (V), everything else (relative)
VOLTS = ("vt", "deg")             # parameters in volts (thresholds, the rails' degeneration): STALE_V

LOOPS = (3, 2, 1)            # spec numbering: loop 3 is the bottom one (vss..vdd1), it trips first
DIRECTIONS = {"r": "rise", "f": "fall"}    # the input direction a threshold belongs to
RAILS = {"vdd2": "2", "vdd1": "1", "vout": "q"}   # start-up signal -> model suffix (q: trigger supply)


def loop_low(loop: int, scale: float = 1.0) -> float:
    """Low rail of a loop's span: loop 3 sits on vss, loop 2 on vdd1, loop 1 on vdd2."""
    return (3 - loop) * scale


def transition_of(frm: int, to: int) -> tuple[int, str, str]:
    """(loop, threshold direction, output switch) of a one-level output move: vout falls when
    the input rises; the switch of the new level drives it, sinking when vout falls."""
    loop = measure.MIDPOINTS[(frm + to) / 2]
    return loop, "r" if to < frm else "f", f"r{to}_{'snk' if to < frm else 'src'}"


# ------------------------------------------------------------------ the model's equations
def trip_rate(x, nvt, tw, ts):
    """Rate of the trip state (1/s) at overdrive x, as blquad.va's trip_rate()."""
    e = np.exp(np.minimum(-np.asarray(x, float) / nvt, 80))
    return (1 - e) / (tw * e + ts)


def degenerated(x, nvt, deg):
    """Overdrive left to the trip on the block's own rails, as blquad.va's degenerated(): the
    comparator's transition current, which grows with the overdrive up to its flip, moves the
    LDO rails (their impedance at ~100 MHz, not their sub-ohm DC value) against the input by
    up to `deg`.  Zero at and below the threshold (the DC thresholds stay), slope 1 - deg/nvt
    there (deg < nvt keeps it monotonic)."""
    x = np.asarray(x, float)
    return x - deg * (1 - np.exp(-np.maximum(x, 0) / nvt))


def trip_time(t_grid, x, n, tw, ts, q_trip, deg: float = 0.0) -> float:
    """First time the state, integrating trip_rate(x) from 0 and held at 0 from below, reaches
    q_trip (inf if it never does within the grid); deg: the rails' degeneration (block)."""
    r = trip_rate(degenerated(x, n * UT, deg), n * UT, tw, ts)
    s = np.concatenate(([0.0], np.cumsum(0.5 * (r[1:] + r[:-1]) * np.diff(t_grid))))
    q = s - np.minimum.accumulate(np.minimum(s, 0.0))
    k = int(np.argmax(q >= q_trip))
    if q[k] < q_trip:
        return math.inf
    if k == 0:
        return float(t_grid[0])
    return float(np.interp(q_trip, q[k - 1:k + 1], t_grid[k - 1:k + 1]))


def output_delay(r: float, c_load: float, c_out: float) -> float:
    """Flip of a loop to vout at the midpoint between levels: one RC through the new switch."""
    return math.log(2) * r * (c_load + c_out)


def start_times(t_d: float, tau: float, dq: float) -> tuple[float, float]:
    """(t50, t98) after en of a START state: its counter reaches 1 - dq in t_d * (1 - dq),
    then it rises as one time constant."""
    t0 = t_d * (1 - dq)
    return t0 + tau * math.log(2), t0 + tau * math.log(50)


# ------------------------------------------------------------------ blquad.va parameters
PARAM_RE = re.compile(r"^(\s*parameter real (\w+) = )([-+0-9.eE]+)", re.M)


def read_parameters(text: str) -> dict[str, float]:
    return {m.group(2): float(m.group(3)) for m in PARAM_RE.finditer(text)}


def write_parameters(text: str, values: dict[str, float]) -> str:
    missing = set(values) - set(read_parameters(text))
    if missing:
        raise KeyError(f"blquad.va has no parameter {sorted(missing)}")
    return PARAM_RE.sub(lambda m: m.group(1) + (f"{values[m.group(2)]:.{DIGITS}g}" if m.group(2) in values
                                                  else m.group(3)), text)


# ------------------------------------------------------------------ benches
@dataclass(frozen=True)
class Dut:
    """The block a bench runs: a transistor netlist, or the model wrapped in the same ports."""
    netlist: Path
    subckt: str                           # qst (trigger core) or blquad (the block)
    tag: str
    files: tuple = ()                     # extra (name, text) files, e.g. the .spiceinit loading the model
    options: str = ""                     # extra .options (e.g. "klu" on an extracted netlist)


TRIANGLE = "Vin vin 0 PWL(0 0 {0.5/f_tri} {vdd3_rail} {1/f_tri} 0) r=0\n"   # as the qst triangle bench


def triangle_windows() -> list[tuple[float, float, float]]:
    """(rate, start, end) of each triangle of the enable bench: TRIANGLE_PERIODS and a quarter
    of BLOCK_RAMPS in turn after the staircase, T_HOLD at 0 V between them."""
    out, t0 = [], block_staircase()[-1][1]
    for f in BLOCK_RAMPS:
        t1 = t0 + (TRIANGLE_PERIODS + 0.25) / f
        out.append((f, t0, t1))
        t0 = t1 + T_HOLD
    return out


def enable_times() -> dict[str, float]:
    """en falling and the end of the enable bench."""
    t_off = triangle_windows()[-1][2] + T_HOLD
    return {"t_off": t_off, "t_stop": t_off + 2 * T_HOLD}


def enable_stimulus() -> str:
    """vin of the enable bench: the block's staircase, then each triangle, back to 0 V after it."""
    corners = []
    for f, t0, t1 in triangle_windows():
        corners += [(t0 + k / (2 * f), VDD3 * (k % 2)) for k in range(2 * TRIANGLE_PERIODS + 1)]
        corners += [(t1, VDD3 / 2), (t1 + qst_benches.EDGE, 0.0)]
    stair = qst_benches.staircase_stimulus([(t0, v) for t0, _, v in block_staircase()])
    return stair.rstrip().rstrip(")") + "".join(f" {t:.6g} {v:g}" for t, v in corners) + ")\n"


def jobs(dut: Dut) -> dict[tuple, sim.Job]:
    """Every run on a DUT, keyed (bench, condition).  qst: the DC bench at each supply scale,
    va_tran.cir with the triangles and the staircase at each load; blquad: va_enable.cir."""
    qb = qst_benches
    files = dict(dut.files)
    if dut.subckt == "blquad":
        params = dict(t_on=T_ON, t_load=T_LOAD, t_unload=T_UNLOAD, i_load=I_LOAD, t_max=T_MAX_BLOCK)
        params.update(enable_times())
        return {("enable", 1): sim.Job(ENABLE, CORNER, dut.netlist, dut.subckt, dut.tag, params,
                                       files=dict(files, **{"stimulus.inc": enable_stimulus()}), options=dut.options)}
    out = {}
    for s in SPAN_SCALES:
        out[("dc", s)] = sim.Job(qb.BENCHES / "dc.cir", pdk.Corner(CORNER.process, CORNER.temp, s),
                                 dut.netlist, dut.subckt, dut.tag, dict(dc_step=qb.DC_STEP), files=dict(files),
                                 options=dut.options)
    for f in RAMP_FREQS:
        out[("triangle", f)] = sim.Job(TRAN, CORNER, dut.netlist, dut.subckt, f"{dut.tag}_{f / 1e6:g}MHz",
                                       dict(f_tri=f, t_stop=(TRIANGLE_PERIODS + 0.25) / f, cload=C_LOAD,
                                            t_max=T_MAX), files=dict(files, **{"stimulus.inc": TRIANGLE}),
                                       options=dut.options)
    points = qb.reference_staircase()
    t_stop = points[-1][0] + (points[1][0] - points[0][0])
    for c in LOADS:
        out[("staircase", c)] = sim.Job(TRAN, CORNER, dut.netlist, dut.subckt, f"{dut.tag}_{c * 1e15:g}fF",
                                        dict(t_stop=t_stop, cload=c, t_max=T_MAX),
                                        files=dict(files, **{"stimulus.inc": qb.staircase_stimulus(points)}),
                                        options=dut.options)
    return out


RAW_FILES = {"dc": ("dc_up.raw", "dc_down.raw"), "triangle": ("tran.raw",), "staircase": ("tran.raw",),
             "enable": ("enable_off.raw", "enable.raw")}


def simulate(*duts: Dut) -> dict[tuple, tuple]:
    """Run every bench of jobs(dut) for each DUT at once; waveforms (one per raw file of the
    bench) keyed like jobs()."""
    js = {k: j for d in duts for k, j in jobs(d).items()}
    folders = sim.run_all(list(js.values()))
    return {k: tuple(sim.read_raw(f / name) for name in RAW_FILES[k[0]]) for k, f in zip(js, folders)}


def compile_model(va: Path = VA, out: Path = OUT) -> Path:
    out.mkdir(parents=True, exist_ok=True)
    osdi = out / f"{va.stem}.osdi"
    p = subprocess.run(["openvaf", str(va), "-o", str(osdi)], capture_output=True, text=True)
    if p.returncode != 0:
        raise RuntimeError(f"openvaf failed on {va}:\n{p.stdout}{p.stderr}")
    return osdi


def model_dut(osdi: Path, subckt: str, overrides: dict | None = None, tag: str = "va_model") -> Dut:
    """The model in the ports of qst (core_only, en and vdd33 tied to vdd3: enabled, rails
    from the bench) or of blquad; the local .spiceinit is the kit's plus the model's osdi."""
    if subckt == "qst":
        ports = sim.subckt_ports(qst_benches.NETLIST, "qst")
        nodes, params = "vin vout vdd3 vdd3 vdd3 vdd2 vdd1 vss", {"core_only": 1}
    else:
        ports = re.search(r"^module blquad\((.*?)\);", VA.read_text(), re.M).group(1).replace(",", " ").split()
        nodes, params = " ".join(ports), {}
    params.update(overrides or {})
    text = (f"* the blquad Verilog-A model in the ports of {subckt}\n.subckt {subckt} {' '.join(ports)}\n"
            f"N1 {nodes} blquad_va\n.ends {subckt}\n"
            f".model blquad_va blquad {' '.join(f'{k}={v}' for k, v in params.items())}\n")
    OUT.mkdir(parents=True, exist_ok=True)
    wrapper = OUT / f"{tag}_{subckt}.spice"
    wrapper.write_text(text)
    spiceinit = pdk.spiceinit().read_text() + f"\nosdi '{osdi.resolve()}'\n"     # in place of the kit's
    return Dut(wrapper, subckt, tag, ((".spiceinit", spiceinit),))


def top_netlist() -> Path:
    """The block's schematic netlist: the committed one, else as its generator writes it."""
    if TOP_NETLIST.is_file():
        return TOP_NETLIST
    from . import netlist
    return netlist.write(folder=OUT)[0]


# ------------------------------------------------------------------ measurements
def output_events(t, vout, scale: float = 1.0) -> list[tuple[float, int, int]]:
    """(time, from level, to level) of every pass of vout through a midpoint between levels."""
    ev = []
    for mid in measure.MIDPOINTS:
        for tc in measure.crossings(t, vout, mid * scale, "fall"):
            ev.append((float(tc), round(mid + 0.5), round(mid - 0.5)))
        for tc in measure.crossings(t, vout, mid * scale, "rise"):
            ev.append((float(tc), round(mid - 0.5), round(mid + 0.5)))
    return sorted(ev)


def staircase_steps():
    """(start, end, vin) of each step of the reference staircase."""
    points = qst_benches.reference_staircase()
    return measure.staircase_steps(points, points[1][0] - points[0][0])


def block_staircase():
    """The reference staircase's levels from T_IN, each held T_STEP (the enable bench)."""
    points = qst_benches.reference_staircase()
    return measure.staircase_steps([(T_IN + i * T_STEP, v) for i, (_, v) in enumerate(points)], T_STEP)


def _first_crossing(t, y, level, falling, t_from, t_to=math.inf) -> float:
    c = measure.crossings(t, y, level, "fall" if falling else "rise")
    c = c[(c > t_from) & (c < t_to)]
    return float(c[0]) if len(c) else math.nan


def _mean(t, y, t0, t1) -> float:
    return float(np.mean(y[(t >= t0) & (t <= t1)]))


def staircase_figures(t, vout, steps=None) -> dict:
    """Each step's settled level (mean of its last quarter), and each output move's delay
    (mid-edge to the midpoint) and 10-90 % transition time, named by the levels it joins;
    steps as staircase_steps() (the default)."""
    steps = steps or staircase_steps()
    fig = {}
    for i, (t0, t1, v) in enumerate(steps):
        fig[f"level_step{i}"] = _mean(t, vout, t1 - (t1 - t0) / 4, t1)
    for (_, _, v_prev), (t0, t1, v) in zip(steps, steps[1:]):
        frm, to = round(3 - v_prev), round(3 - v)
        t_edge = t0 + qst_benches.EDGE / 2
        c10, c50, c90 = (_first_crossing(t, vout, frm + (to - frm) * f, to < frm, t_edge, t1) for f in (0.1, 0.5, 0.9))
        fig[f"delay_{frm}to{to}"] = c50 - t_edge
        fig[f"t1090_{frm}to{to}"] = c90 - c10
    return fig


def figures_core(waves: dict) -> dict:
    """The trigger core's compared figures, named with their bench condition."""
    fig = {}
    for s in SPAN_SCALES:
        up, dn = waves[("dc", s)]
        dc = measure.dc_figures(up["vin"], up["vout"], dn["vin"], dn["vout"], s)
        fig.update({f"{k}@{s:g}vdd": float(v) for k, v in dc.items() if k.startswith("threshold")})
    for f in RAMP_FREQS:
        (r,) = waves[("triangle", f)]
        tri = measure.triangle_figures(r["time"], r["vin"], r["vout"], 1 / f, TRIANGLE_PERIODS, 1)
        fig.update({f"{k}@{f / 1e6:g}MHz": float(v) for k, v in tri.items()})
    for c in LOADS:
        (r,) = waves[("staircase", c)]
        fig.update({f"{k}@{c * 1e15:g}fF": v for k, v in staircase_figures(r["time"], r["vout"]).items()})
    return fig


def figures_block(waves: dict) -> dict:
    """The block's compared figures from the enable bench: off state, start-up (t50, t98 from
    en), settled rails and supply currents, rail output resistance, the staircase and the
    6.7 MHz triangle enabled, decay after en falls (t50)."""
    off, r = waves[("enable", 1)]
    t = r["time"]
    times = enable_times()
    t_en, t_dis = T_ON + 0.5e-9, times["t_off"] + 0.5e-9
    fig = {f"off_{s}": float(off[s][0]) for s in RAILS}
    fig.update({f"i_{s}_off": -float(off[f"i({s})"][0]) for s in ("vdd33", "vdd3")})
    for s, final in settled(r).items():
        fig[f"on_{s}"] = final
        fig[f"t50_start_{s}"] = _first_crossing(t, r[s], final / 2, False, t_en) - t_en
        fig[f"t98_start_{s}"] = measure.settle_time(t, r[s], t_en, T_LOAD, final, 0.02 * final)
        fig[f"t50_stop_{s}"] = _first_crossing(t, r[s], final / 2, True, t_dis) - t_dis
    for s in ("vdd33", "vdd3"):
        fig[f"i_{s}_on"] = -_mean(t, r[f"i({s})"], T_LOAD - T_AVERAGE, T_LOAD)
    for s in ("vdd2", "vdd1"):
        fig[f"rout_{s}"] = (fig[f"on_{s}"] - _mean(t, r[s], T_UNLOAD - T_AVERAGE, T_UNLOAD)) / I_LOAD
    fig.update({f"{k}@on": v for k, v in staircase_figures(t, r["vout"], block_staircase()).items()})
    for f, t0, t1 in triangle_windows():
        w = (t >= t0) & (t <= t1)
        tri = measure.triangle_figures(t[w] - t0, r["vin"][w], r["vout"][w], 1 / f, TRIANGLE_PERIODS, 1)
        fig.update({f"{k}@on{f / 1e6:g}MHz": float(v) for k, v in tri.items()})
    return fig


def settled(r: dict) -> dict[str, float]:
    """Rails and output settled after start-up (vin = 0: vout at the trigger's supply)."""
    return {s: _mean(r["time"], r[s], T_LOAD - T_AVERAGE, T_LOAD) for s in RAILS}


def figures(waves: dict) -> dict:
    fig = {}
    if ("dc", 1.0) in waves:
        fig.update(figures_core(waves))
    if ("enable", 1) in waves:
        fig.update(figures_block(waves))
    return fig


# ------------------------------------------------------------------ extraction
def extract_thresholds(dc: dict) -> dict[str, float]:
    """vt = lo + a + b * span for each of the six thresholds, by a straight line through the
    DC thresholds at several supply scales {scale: (sweep up, sweep down)}."""
    scales = sorted(dc)
    figs = [measure.dc_figures(dc[s][0]["vin"], dc[s][0]["vout"], dc[s][1]["vin"], dc[s][1]["vout"], s)
            for s in scales]
    out = {}
    for k in LOOPS:
        for d, name in DIRECTIONS.items():
            offsets = [f[f"threshold_{name}_{k}"] * s - loop_low(k, s) for f, s in zip(figs, scales)]
            b, a = np.polyfit(scales, offsets, 1)       # the span of every loop equals the scale
            out[f"vt{d}{k}_a"], out[f"vt{d}{k}_b"] = float(a), float(b)
    return out


def extract_switches(loads: dict) -> dict[str, float]:
    """Switch resistances and output capacitance from 10-90 % times at several loads
    {c_load: (t, vout)}: t = ln(9) * R_switch * (c_load + cout), fitted in relative error."""
    data = []                                   # (switch, c_load, t1090)
    for c, (t, vout) in loads.items():
        for k, v in staircase_figures(t, vout).items():
            if k.startswith("t1090_"):
                frm, to = (int(x) for x in k[6:].split("to"))
                data.append((transition_of(frm, to)[2], c, v))
    names = sorted({d[0] for d in data})

    def residuals(p):
        r = dict(zip(names, np.exp(p[:-1])))
        cout = np.exp(p[-1])
        return [math.log(9) * r[s] * (c + cout) / t - 1 for s, c, t in data]

    fit = least_squares(residuals, [math.log(1e3)] * len(names) + [math.log(min(loads) / 10)])
    out = dict(zip(names, map(float, np.exp(fit.x[:-1]))))
    out["cout"] = float(np.exp(fit.x[-1]))
    return out


@dataclass
class TripEvent:
    """One measured output move, prepared for the trip fit."""
    t_grid: np.ndarray       # from the last time the overdrive turned positive
    vin: np.ndarray          # on t_grid
    t_meas: float            # measured vout midpoint crossing
    delay: float             # flip -> midpoint of the output (switch RC)
    weight: float            # 1 / (time error that reaches the tolerance)


def trip_events(t, vin, vout, vt: dict, switches: dict, c_load: float, step_edges=None) -> dict:
    """TripEvents of one waveform, by (loop, direction).  On a ramp an error counts through the
    input slope against TOL_V; after a step (step_edges given) against TOL_REL of the delay."""
    out: dict = {}
    last = {}                                   # previous move of each loop
    slope = np.gradient(vin, t)
    for tc, frm, to in output_events(t, vout):
        loop, d, switch = transition_of(frm, to)
        start = last.get(loop, t[0])
        last[loop] = tc
        x = (1.0 if d == "r" else -1.0) * (vin - vt[(loop, d)])
        w = (t >= start) & (t <= tc)
        up = np.nonzero((x[w][1:] > 0) & (x[w][:-1] <= 0))[0]
        t0 = t[w][up[-1]] if len(up) else start
        grid = np.arange(t0, min(t[-1], tc + 3 * (tc - t0) + 20e-9), DT)
        if step_edges is None:
            weight = abs(float(np.interp(tc, t, slope))) / TOL_V
        else:
            weight = 1 / (TOL_REL * (tc - max(e for e in step_edges if e < tc)))
        ev = TripEvent(grid, np.interp(grid, t, vin), tc, output_delay(switches[switch], c_load, switches["cout"]),
                       weight)
        out.setdefault((loop, d), []).append(ev)
    return out


def time_errors(events: list[TripEvent], vt: float, sign: float, q_trip: float, n, tw, ts, deg=0.0) -> list[float]:
    """Weighted (model - measured) output times of one threshold's events."""
    res = []
    for e in events:
        tt = trip_time(e.t_grid, sign * (e.vin - vt), n, tw, ts, q_trip, deg)
        res.append(((tt if tt < math.inf else e.t_grid[-1]) + e.delay - e.t_meas) * e.weight)
    return res


def fit_trip(events: list[TripEvent], vt: float, sign: float, q_trip: float) -> tuple[float, float, float]:
    """(n, tw, ts) of one threshold: least squares of the weighted time errors."""
    fit = least_squares(lambda p: time_errors(events, vt, sign, q_trip, *np.exp(p)), np.log([1.0, 1e-6, 2e-9]),
                        diff_step=1e-4)
    return tuple(float(v) for v in np.exp(fit.x))


def fit_degeneration(events: list[TripEvent], vt: float, sign: float, q_trip: float, n, tw, ts) -> float:
    """deg of one threshold with its trip dynamics (n, tw, ts) held, within +-0.9 n*UT (the
    degenerated overdrive stays monotonic)."""
    limit = 0.9 * n * UT
    fit = least_squares(lambda p: time_errors(events, vt, sign, q_trip, n, tw, ts, p[0]), [0.0],
                        bounds=([-limit], [limit]), diff_step=1e-2)
    return float(fit.x[0])


def extract_core(waves: dict, dq: float) -> dict[str, float]:
    """The trigger's parameters from the qst runs (keys as jobs())."""
    p = extract_thresholds({s: waves[("dc", s)] for s in SPAN_SCALES})
    loads = {c: (waves[("staircase", c)][0]["time"], waves[("staircase", c)][0]["vout"]) for c in LOADS}
    p.update(extract_switches(loads))
    vt = {(k, d): loop_low(k) + p[f"vt{d}{k}_a"] + p[f"vt{d}{k}_b"] for k in LOOPS for d in DIRECTIONS}
    edges = [t0 + qst_benches.EDGE / 2 for t0, _, _ in staircase_steps()]
    runs = [(waves[("triangle", f)][0], C_LOAD, None) for f in RAMP_FREQS]
    runs += [(waves[("staircase", c)][0], c, edges) for c in LOADS]
    events: dict = {}
    for r, c, e in runs:
        for key, evs in trip_events(r["time"], r["vin"], r["vout"], vt, p, c, e).items():
            events.setdefault(key, []).extend(evs)
    for (k, d), evs in sorted(events.items()):
        n, tw, ts = fit_trip(evs, vt[(k, d)], 1.0 if d == "r" else -1.0, 1 - dq)
        p[f"n{d}{k}"], p[f"tw{d}{k}"], p[f"ts{d}{k}"] = n, tw, ts
    return p


def extract_block_wire(fig: dict, switches: dict) -> float:
    """The block's output capacitance beyond the core's (its vout route from qst to the pin:
    ~57 fF in the extraction): from the block's own 10-90 % times through the core's switch
    resistances, t = ln(9) * R_switch * (C_LOAD + cout + cout_block), the median over the
    staircase's moves (va_enable.cir loads vout with C_LOAD too)."""
    extra = []
    for k, t in fig.items():
        if k.startswith("t1090_") and k.endswith("@on"):
            frm, to = (int(x) for x in k[6:-3].split("to"))
            r = switches[transition_of(frm, to)[2]]
            extra.append(t / (math.log(9) * r) - C_LOAD - switches["cout"])
    return float(max(np.median(extra), 0.0)) if extra else 0.0


def extract_degeneration(r: dict, p: dict, dq: float) -> dict[str, float]:
    """The rails' degeneration of each threshold (blquad.va's deg*) from the block's enable
    bench r: its staircase's moves and the first triangle's (BLOCK_RAMPS: the second is held
    out, for the validation), with the core's thresholds (at the
    block's settled rails), trip dynamics, switches and the block's output capacitance held.
    The trigger draws its transition current from the rail above into the rail below; on the
    LDO rails this moves them by 5-10 mV in the last ~5 ns before a flip (measured: the extracted
    core fed the block's rail waveforms played back, 6.7 MHz, trips ~13 mV later than on its
    settled rails, all of it from the last 8 ns), which a ramp feels and a 1 V step hardly does."""
    t = r["time"]
    _, t_tri, t_end = triangle_windows()[0]
    rails = settled(r)
    span = {3: (0.0, rails["vdd1"]), 2: (rails["vdd1"], rails["vdd2"]), 1: (rails["vdd2"], rails["vout"])}
    vt = {(k, d): lo + p[f"vt{d}{k}_a"] + p[f"vt{d}{k}_b"] * (hi - lo) for k, (lo, hi) in span.items() for d in DIRECTIONS}
    switches = dict(p, cout=p["cout"] + p["cout_block"])
    edges = [t0 + qst_benches.EDGE / 2 for t0, _, _ in block_staircase()]
    events: dict = {}
    for (t0, t1), e in (((T_IN, t_tri), edges), ((t_tri, t_end), None)):
        w = (t >= t0) & (t < t1)
        for key, evs in trip_events(t[w], r["vin"][w], r["vout"][w], vt, switches, C_LOAD, e).items():
            events.setdefault(key, []).extend(evs)
    return {f"deg{d}{k}": fit_degeneration(evs, vt[(k, d)], 1.0 if d == "r" else -1.0, 1 - dq,
                                           p[f"n{d}{k}"], p[f"tw{d}{k}"], p[f"ts{d}{k}"])
            for (k, d), evs in sorted(events.items())}


def extract_block(fig: dict, dq: float) -> dict[str, float]:
    """The enable and LDO parameters from the block's figures (figures_block): rail gains,
    output resistances, start-up delay and time constant from t50/t98, decay from t50, and
    the supply currents."""
    p = {f"gain{RAILS[s]}": fig[f"on_{s}"] / VDD3 for s in ("vdd2", "vdd1")}
    p.update({f"rout{RAILS[s]}": fig[f"rout_{s}"] for s in ("vdd2", "vdd1")})
    for s, k in RAILS.items():
        t50, t98 = fig[f"t50_start_{s}"], fig[f"t98_start_{s}"]
        tau = (t98 - t50) / math.log(25)
        p[f"tau{k}"] = tau
        p[f"td{k}"] = max(t50 - tau * math.log(2), 1e-12) / (1 - dq)
        p[f"toff{k}"] = fig[f"t50_stop_{s}"] / math.log(2)
    for s in ("vdd33", "vdd3"):
        for state in ("on", "off"):
            p[f"i{s[3:]}_{state}"] = fig[f"i_{s}_{state}"]
    return p


# ------------------------------------------------------------------ validation
def tolerance(name: str, reference: float) -> float:
    """Allowed |model - transistor|: 20 % on times, resistances and currents, 20 mV on
    thresholds and levels; flags (levels reached) must agree."""
    if name.startswith(RELATIVE):
        return TOL_REL * abs(reference)
    if name.startswith("triangle_levels_reached"):
        return 0.0
    return TOL_V


def compare(reference: dict, model: dict) -> list[tuple[str, float, float, float, bool]]:
    """(figure, transistor, model, tolerance, pass) for every figure of the reference."""
    rows = []
    for name, ref in reference.items():
        mod = model.get(name, math.nan)
        tol = tolerance(name, ref)
        ok = not (math.isnan(ref) or math.isnan(mod)) and abs(mod - ref) <= tol
        rows.append((name, ref, mod, tol, ok))
    return rows


def _unit(name: str) -> tuple[str, float]:
    if name.startswith(("delay_", "t1090_", "t50_", "t98_")):
        return "ns", 1e9
    if name.startswith("i_"):
        return "A", 1.0
    if name.startswith("rout_"):
        return "Ohm", 1.0
    return "V", 1.0


def table(rows) -> str:
    lines = [f"{'figure':34s} {'transistor':>11s} {'model':>11s} {'error':>11s} {'limit':>11s} unit  result"]
    for name, ref, mod, tol, ok in rows:
        unit, k = _unit(name)
        lines.append(f"{name:34s} {ref * k:11.5g} {mod * k:11.5g} {(mod - ref) * k:11.3g} {tol * k:11.3g} "
                     f"{unit:4s}  {'pass' if ok else 'FAIL'}")
    return "\n".join(lines)


def validate(reference: dict, subckts=("qst", "blquad"), va: Path = VA,
             overrides: dict | None = None) -> tuple[bool, str]:
    """Model (va, with .model parameter overrides) against transistor figures `reference`
    (figures() of the same benches) for the given DUT kinds; (all pass, table)."""
    osdi = compile_model(va)
    tag = "va_model" + "".join(f"_{k}{v:g}" for k, v in (overrides or {}).items())
    model = figures(simulate(*(model_dut(osdi, s, overrides, tag) for s in subckts)))
    rows = compare(reference, model)
    return all(r[4] for r in rows), table(rows)


# ------------------------------------------------------------------ flow
def schematic_duts() -> tuple[Dut, Dut]:
    return (Dut(qst_benches.NETLIST, "qst", "va_schematic"), Dut(top_netlist(), "blquad", "va_schematic"))


def extracted_duts() -> tuple[Dut, Dut]:
    """The extracted trigger and block (blquad.layout.pex.extract_all writes them)."""
    from ..layout import pex
    nets = (pex.PEX_DIR / "qst" / "qst_pex.spice", pex.PEX_DIR / "blquad" / "blquad_pex.spice")
    missing = [str(n) for n in nets if not n.is_file()]
    if missing:
        raise FileNotFoundError(f"no extracted netlist {', '.join(missing)}: run `make postlayout` "
                                "(or python -m blquad.layout.pex postlayout) first")
    return (Dut(nets[0], "qst", "va_extracted", options=pex.EXTRACTED_OPTIONS),
            Dut(nets[1], "blquad", "va_extracted", options=pex.EXTRACTED_OPTIONS))


def generate(waves: dict | None = None, va: Path = VA, duts=None) -> tuple[str, dict]:
    """Characterise the transistor level (the extracted block by default: the model stands
    for the silicon), extract, and return the new blquad.va text and the transistor figures
    (the validation reference)."""
    waves = waves or simulate(*(duts or extracted_duts()))
    text = va.read_text()
    dq = read_parameters(text)["dq"]
    fig = figures(waves)
    p = extract_core(waves, dq)
    p.update(extract_block(fig, dq))
    p["cout_block"] = extract_block_wire(fig, p)
    p.update(extract_degeneration(waves[("enable", 1)][1], p, dq))
    return write_parameters(text, p), fig


def stale(committed: str, fresh: str) -> list[str]:
    """Parameters of the committed text that a fresh generation moved beyond the extraction's
    repeatability, and any difference outside the values.  ngspice on another machine moves
    crossing times by picoseconds, which moves the fitted values by up to ~1 % (cout) and the
    thresholds by less than a millivolt; a change of the design moves them by more."""
    pa, pb = read_parameters(committed), read_parameters(fresh)
    bad = [k for k in pb if k not in pa or abs(pa[k] - pb[k]) > (STALE_V if k.startswith(VOLTS) else STALE_REL * abs(pb[k]))]
    if PARAM_RE.sub(r"\1", committed) != PARAM_RE.sub(r"\1", fresh):
        bad.append("(text outside the parameter values)")
    return bad


def datasheet_section(run: str, fig) -> str:
    """The Verilog-A model's last validation against the transistor level (REPORT)."""
    head = ["## Verilog-A model (`blquad/top/blquad.va`)", "",
            "Behavioural model with the block's pins: six thresholds with their span dependence, the "
            "weak-inversion trip dynamics, four levels through switch resistances, output capacitance, "
            "enable start-up and decay, LDO rails (gain, output resistance), supply currents, and the "
            "overdrive the trips lose on the block's own rails (the comparators' transition current "
            "moves the LDO rails by 5-10 mV in the last nanoseconds before a flip: a fast ramp trips "
            "later through the block than on ideal rails). Parameters from `python -m blquad.top.vamodel "
            "generate` (characterisation of the extracted netlists, tt 27 C); validated on the same "
            "benches: thresholds and levels within 20 mV, times, resistances and currents within 20 %. "
            f"The block's triangle at {BLOCK_RAMPS[1] / 1e6:g} MHz (rows `@on{BLOCK_RAMPS[1] / 1e6:g}MHz`) "
            "is in no fit: it shows the model at a rate it was not fitted on.", ""]
    if not REPORT.is_file():
        return "\n".join(head + ["Not validated in this build (`make views`).", ""])
    verdict, _, table_text = REPORT.read_text().partition("\n")
    return "\n".join(head + [f"Last validation: **{verdict}**.", "", "```", table_text.rstrip(), "```", ""])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m blquad.top.vamodel", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("step", choices=("generate", "check", "validate"))
    ap.add_argument("--schematic", action="store_true", help="characterise/validate against the schematic "
                    "instead of the extracted netlists")
    args = ap.parse_args(argv)
    try:
        duts = schematic_duts() if args.schematic else extracted_duts()
    except FileNotFoundError as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    text, reference = generate(duts=duts)
    if args.step == "generate":
        VA.write_text(text)
        print(f"wrote {VA}")
    bad = stale(VA.read_text(), text) if args.step == "check" else []
    ok, report = validate(reference)
    print(report)
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(f"{'all rows pass' if ok else 'FAILING rows'} ({'schematic' if args.schematic else 'extracted'} "
                      f"netlists)\n{report}\n")
    if bad:
        print(f"blquad.va differs from a fresh generation: {', '.join(bad)} (run generate)")
    return 0 if ok and not bad else 1


if __name__ == "__main__":
    sys.exit(main())
