"""Datasheet figures of the block (PNG, matplotlib Agg)."""
from __future__ import annotations

from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from .. import pdk, sim
from ..ldo.plots import _save


def _folder(bench: str, c: pdk.Corner, tag: str) -> Path:
    return sim.BUILD / "sim" / "blquad" / bench / c.name / tag


def enable_plot(tag: str, c: pdk.Corner) -> Path:
    fig, axes = plt.subplots(1, 2, figsize=(9, 3.5), sharey=True)
    for ax, case in zip(axes, ("a", "b")):
        r = sim.read_raw(_folder("startup", c, tag) / f"startup_{case}.raw")
        t = r["time"] * 1e9
        for k in ("en", "vdd2", "vdd1", "vout"):
            ax.plot(t, r[k], "--" if k == "en" else "-", lw=.8 if k == "en" else 1.2, label=k)
        ax.set_title(f"vin = {r['vin'][0]:.2f} V", fontsize=9)
        ax.set_xlabel("time (ns)")
        ax.grid(alpha=.3)
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=8)
    fig.suptitle(f"blquad: en rising to a valid output ({c.name}, 100 fF on vout)", fontsize=10)
    return _save(fig, f"blquad_enable_{tag}.png")


def rails_plot(bench: str, title: str, tag: str, c: pdk.Corner) -> Path:
    """vin and vout of a block transient (after start-up), with vdd2 and vdd1 below them."""
    r = sim.read_raw(_folder(bench, c, tag) / f"{bench}.raw")
    t = r["time"] * 1e9
    sel = t > 450
    fig, axes = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    axes[0].plot(t[sel], r["vin"][sel], label="vin")
    axes[0].plot(t[sel], r["vout"][sel], label="vout")
    axes[0].legend(fontsize=8)
    axes[0].set_ylabel("V")
    for ax, k in zip(axes[1:], ("vdd2", "vdd1")):
        ax.plot(t[sel], r[k][sel] * 1e3)
        ax.set_ylabel(f"{k} (mV)")
    for ax in axes:
        ax.grid(alpha=.3)
    axes[-1].set_xlabel("time (ns)")
    fig.suptitle(f"{title} ({c.name}, 100 fF on vout)", fontsize=10)
    return _save(fig, f"blquad_{bench}_rails_{tag}.png")


def draw(tag: str, c: pdk.Corner) -> list[Path]:
    return [enable_plot(tag, c), rails_plot("triangle", "blquad rails during the 6.7 MHz triangle", tag, c),
            rails_plot("staircase", "blquad staircase, rails", tag, c)]
