"""Measurements on waveforms, shared by every bench: crossings, settled levels, thresholds."""
from __future__ import annotations

import numpy as np


def crossings(x: np.ndarray, y: np.ndarray, level: float, direction: str = "both") -> np.ndarray:
    """x where y crosses `level` (linear interpolation); direction 'rise', 'fall' or 'both'."""
    x, y = np.asarray(x, float), np.asarray(y, float) - level
    s = np.signbit(y)
    idx = np.nonzero(s[:-1] != s[1:])[0]
    if direction == "rise":
        idx = idx[s[idx] & ~s[idx + 1]]
    elif direction == "fall":
        idx = idx[~s[idx] & s[idx + 1]]
    elif direction != "both":
        raise ValueError(f"direction must be rise, fall or both, not {direction!r}")
    y0, y1 = y[idx], y[idx + 1]
    frac = np.where(y1 != y0, -y0 / np.where(y1 != y0, y1 - y0, 1), 0.0)
    return x[idx] + frac * (x[idx + 1] - x[idx])


def value_at(x: np.ndarray, y: np.ndarray, x0) -> np.ndarray:
    return np.interp(x0, x, y)


def transfer_thresholds(vin: np.ndarray, vout: np.ndarray, levels=(3.0, 2.0, 1.0, 0.0)) -> list[float]:
    """Input values at which an inverting staircase output passes the midpoints between
    consecutive levels, in the order the sweep meets them.  Used on DC sweeps and on
    triangle half-periods alike (vin monotonic over the slice)."""
    mids = [(a + b) / 2 for a, b in zip(levels[:-1], levels[1:])]
    found = []
    for m in mids:
        c = crossings(vin, vout, m)   # vin as the x axis, vout crossing the midpoint
        found.append(float(c[0]) if len(c) else float("nan"))
    return found


def settle_time(t: np.ndarray, y: np.ndarray, t_step: float, t_end: float, target: float, tol: float) -> float:
    """Time after t_step from which y stays within target +- tol until t_end (inf if never)."""
    sel = (t >= t_step) & (t <= t_end)
    ts, ys = t[sel], y[sel]
    if len(ts) == 0:
        return float("inf")
    bad = np.nonzero(np.abs(ys - target) > tol)[0]
    if len(bad) == 0:
        return 0.0
    if bad[-1] == len(ts) - 1:
        return float("inf")
    return float(ts[bad[-1] + 1] - t_step)


# ---------------------------------------------------------------- figures of the trigger
# Output midpoints between the levels 3,2,1,0 (times the supply scale) and which loop each
# belongs to: vout falling through 2.5 V is the bottom loop's rising threshold, and so on.
MIDPOINTS = {2.5: 3, 1.5: 2, 0.5: 1}


def dc_figures(vin_up, out_up, vin_down, out_down, scale: float = 1.0) -> dict:
    """Six thresholds, three loop widths and H2/mean(H1,H3) from a DC sweep up and down."""
    fig = {}
    for mid, k in MIDPOINTS.items():
        up = crossings(vin_up, out_up, mid * scale)
        down = crossings(vin_down, out_down, mid * scale)
        fig[f"threshold_rise_{k}"] = up[0] / scale if len(up) == 1 else float("nan")
        fig[f"threshold_fall_{k}"] = down[0] / scale if len(down) == 1 else float("nan")
        fig[f"loop_width_{k}"] = fig[f"threshold_rise_{k}"] - fig[f"threshold_fall_{k}"]
    fig["loop_ratio_2"] = fig["loop_width_2"] / ((fig["loop_width_1"] + fig["loop_width_3"]) / 2)
    return fig


def triangle_figures(t, vin, vout, period: float, periods: int, skip: int = 1, scale: float = 1.0,
                     reach: float = 0.1) -> dict:
    """From a triangle drive simulated a little beyond `periods` periods: the six dynamic
    thresholds (vin when vout passes a midpoint, averaged over periods skip..periods) and
    whether every half-period reached all four levels (within `reach` V), its six crossings
    in order."""
    events = []
    for mid in MIDPOINTS:
        for direction in ("fall", "rise"):
            for tc in crossings(t, vout, mid * scale, direction):
                if tc >= skip * period:
                    events.append((tc, mid, direction))
    events.sort()
    pattern = [(2.5, "fall"), (1.5, "fall"), (0.5, "fall"), (0.5, "rise"), (1.5, "rise"), (2.5, "rise")]
    # a late crossing of the previous period may fall after skip*period: start at the first
    # fall through 2.5 V, the start of a period's sequence
    first = next((i for i, e in enumerate(events) if e[1:] == pattern[0]), len(events))
    expected = 6 * (periods - skip)
    events = events[first:first + expected]
    ok = len(events) == expected and all((m, d) == pattern[i % 6] for i, (_, m, d) in enumerate(events))
    # the level vout must reach between one crossing and the next
    plateau = {(2.5, "fall"): 2, (1.5, "fall"): 1, (0.5, "fall"): 0, (0.5, "rise"): 1, (1.5, "rise"): 2, (2.5, "rise"): 3}
    for (ta, ma, da), (tb, _, _) in zip(events, events[1:]):
        w = (t >= ta) & (t <= tb)
        if not w.any() or np.min(np.abs(vout[w] - plateau[(ma, da)] * scale)) > reach:
            ok = False
    fig = {"triangle_levels_reached": 1.0 if ok else 0.0}
    for mid, k in MIDPOINTS.items():
        for direction, name in (("fall", "rise"), ("rise", "fall")):
            at = [ramp_value(t, vin, tc, name) for tc, m, d in events if m == mid and d == direction]
            fig[f"dyn_threshold_{name}_{k}"] = float(np.mean(at)) / scale if at else float("nan")
    return fig


def ramp_value(t: np.ndarray, vin: np.ndarray, tc: float, edge: str) -> float:
    """The input of a triangle at time tc on its rising (edge='rise') or falling ramp,
    continued past the turning point if tc lies beyond it.  A comparator slower than the
    time the ramp needs from its threshold to the turning point trips after the input has
    turned: vin(tc) then reads a value from the other ramp, while the dynamic threshold (the
    DC threshold plus slope x delay, what the hand analysis predicts) lies beyond the swing."""
    t, vin = np.asarray(t, float), np.asarray(vin, float)
    k = int(np.searchsorted(t, tc))
    dv = np.diff(vin[:max(k, 2)])
    turned = dv < 0 if edge == "rise" else dv > 0      # samples moving against the ramp
    if not turned[-1]:
        return float(np.interp(tc, t, vin))
    # last sample of the ramp before it turned, and its slope just before the turn
    run = np.nonzero(~turned)[0]
    if len(run) == 0:
        return float(np.interp(tc, t, vin))
    # the sample at the turn may already lie past it: fit the ramp on the samples before it
    j = run[-1]
    i0 = int(np.searchsorted(t, t[j] - (t[j] - t[0]) * 0.05))
    if j - i0 < 2:
        return float(np.interp(tc, t, vin))
    slope, icept = np.polyfit(t[i0:j + 1], vin[i0:j + 1], 1)
    return float(icept + slope * tc)


def staircase_steps(pwl_points: list[tuple[float, float]], hold: float) -> list[tuple[float, float, float]]:
    """(t_start, t_end, vin) of each step of a staircase given as the reference deck's PWL
    corner points, each value held until the next point; the last one for `hold`."""
    ends = [p[0] for p in pwl_points[1:]] + [pwl_points[-1][0] + hold]
    return [(t0, t1, v) for (t0, v), t1 in zip(pwl_points, ends)]


def staircase_figures(t, vout, steps, scale: float = 1.0, settle: float = 50e-9, full_scale: float = 3.0) -> dict:
    """Worst |vout - ideal| of each output level from `settle` after each step to the next
    step; ideal output of the inverting trigger = (full_scale - vin) * scale."""
    worst: dict[int, float] = {}
    for t0, t1, v in steps:
        level = int(round(full_scale - v))
        w = (t >= t0 + settle) & (t <= t1)
        err = float(np.max(np.abs(vout[w] - level * scale))) if w.any() else float("nan")
        worst[level] = max(worst.get(level, 0.0), err)
    return {f"level_error_{k}": e for k, e in worst.items()}
