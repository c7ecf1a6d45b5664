"""Layer numbers and rule values for blquad's own layout generators, read from tech.yaml
(the one place they are written, each traced to the kit deck file it comes from)."""
from __future__ import annotations

import math
from functools import lru_cache
from pathlib import Path

import yaml

TECH_FILE = Path(__file__).with_name("tech.yaml")


@lru_cache(maxsize=1)
def tech() -> dict:
    return yaml.safe_load(TECH_FILE.read_text())


def rule(name: str) -> float:
    """A kit rule value by its kit name, e.g. rule('Cnt.a')."""
    try:
        return tech()["rules"][name]
    except KeyError:
        raise KeyError(f"rule {name!r} is not in {TECH_FILE.name}: copy it from the kit's DRC deck first") from None


def layer(name: str, purpose: str = "drawing") -> tuple[int, int]:
    """(layer, datatype) of a kit layer; purpose 'pin' or 'text' gives that datatype."""
    num, dt = tech()["layers"][name]
    return (num, dt) if purpose == "drawing" else (num, tech()["purpose_datatype"][purpose])


def snap_up(x: float) -> float:
    """Round a length up to the manufacturing grid (rules are minima)."""
    g = tech()["grid"]
    return round(math.ceil(round(x / g, 6)) * g, 6)


def snap_down(x: float) -> float:
    g = tech()["grid"]
    return round(math.floor(round(x / g, 6)) * g, 6)


def snap(x: float) -> float:
    g = tech()["grid"]
    return round(round(x / g) * g, 6)


def on_grid(x: float) -> bool:
    return abs(x - snap(x)) < 1e-9


GRID = tech()["grid"]
