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
