"""Datasheet figures of the LDOs (PNG, matplotlib Agg) from the stored waveforms."""
from __future__ import annotations

from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from .. import pdk, sim

PLOTS = sim.BUILD / "plots"
LDOS = ("ldo_2v0", "ldo_1v0")


def _save(fig, name: str) -> Path:
    PLOTS.mkdir(parents=True, exist_ok=True)
    p = PLOTS / name
    fig.tight_layout()
    fig.savefig(p, dpi=90)
    plt.close(fig)
    return p


def _folder(bench: str, name: str, c: pdk.Corner, tag: str) -> Path:
    return sim.BUILD / "sim" / name / bench / c.name / tag


def step_plot(tag: str, c: pdk.Corner, t_hold: float) -> Path:
    """The +-1 mA steps (source then sink) of both LDOs, 1 ns edges."""
    fig, axes = plt.subplots(2, 2, figsize=(8, 5), sharex=True)
    for col, name in enumerate(LDOS):
        r = sim.read_raw(_folder("step", name, c, tag) / "step.raw")
        t, v = r["time"], r["out"]
        for row, (k, label) in enumerate(((5, "source +1 mA"), (7, "sink -1 mA"))):
            t0 = k * t_hold
            sel = (t > t0 - 20e-9) & (t < t0 + 150e-9)
            ax = axes[row, col]
            ax.plot((t[sel] - t0) * 1e9, v[sel] * 1e3 - 1e3 * np.interp(t0 - 5e-9, t, v))
            ax.set_title(f"{name}: {label} at t=0", fontsize=9)
            ax.set_ylabel("deviation (mV)")
            ax.grid(alpha=.3)
    for ax in axes[1]:
        ax.set_xlabel("time (ns)")
    fig.suptitle(f"LDO load steps, 1 ns edges ({c.name})", fontsize=10)
    return _save(fig, f"ldo_load_steps_{tag}.png")


def bode_plot(tag: str, c: pdk.Corner) -> Path:
    from .benches import LOOP_LOADS, loop_margin, read_complex
    fig, axes = plt.subplots(2, 2, figsize=(8, 5), sharex=True)
    for col, name in enumerate(LDOS):
        for il in LOOP_LOADS:
            f, t = read_complex(_folder("static", name, c, tag) / f"loop_{il}.raw", "T")
            u, pm, _ = loop_margin(f, t)
            ph = np.degrees(np.unwrap(np.angle(t)))
            ph -= 360 * np.round(ph[0] / 360)
            axes[0, col].semilogx(f, 20 * np.log10(np.abs(t)), label=f"{il}A")
            axes[1, col].semilogx(f, ph, label=f"{il}A: PM {pm:.0f} deg @ {u / 1e6:.1f} MHz")
        axes[0, col].axhline(0, color="k", lw=.5)
        axes[1, col].axhline(-180, color="k", lw=.5)
        axes[0, col].set_title(f"{name} loop gain", fontsize=9)
        axes[0, col].set_ylabel("|T| (dB)")
        axes[1, col].set_ylabel("phase (deg)")
        axes[1, col].set_xlabel("frequency (Hz)")
        axes[1, col].legend(fontsize=6)
        for ax in axes[:, col]:
            ax.grid(alpha=.3)
    fig.suptitle(f"LDO loop gain at loads -1..+1 mA ({c.name})", fontsize=10)
    return _save(fig, f"ldo_bode_{tag}.png")


def startup_plot(tag: str, c: pdk.Corner) -> Path:
    fig, ax = plt.subplots(figsize=(6, 3.5))
    for name in LDOS:
        r = sim.read_raw(_folder("startup", name, c, tag) / "startup.raw")
        ax.plot(r["time"] * 1e9, r["out"], label=name)
    r = sim.read_raw(_folder("startup", LDOS[0], c, tag) / "startup.raw")
    ax.plot(r["time"] * 1e9, r["en"], "k--", lw=.7, label="en")
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("V")
    ax.set_title(f"LDO start-up from en, ideal reference ({c.name})", fontsize=10)
    ax.legend(fontsize=8)
    ax.grid(alpha=.3)
    return _save(fig, f"ldo_startup_{tag}.png")


def draw(tag: str, c: pdk.Corner, t_hold: float) -> list[Path]:
    return [step_plot(tag, c, t_hold), bode_plot(tag, c), startup_plot(tag, c)]
