"""The one place for process-kit facts: where the kit lies, its corners, temperatures and
supplies.  Everything that simulates or verifies reads them from here.

Contributors: read DEVELOPING.md (the field's rules, registry rules) before changing anything."""
from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"
# Model validity range of the hv devices (kit's sg13g2_moshv_parm.lib header), in metres.
L_MIN = {NMOS: 0.45e-6, PMOS: 0.40e-6}
L_MAX = 10e-6
W_FINGER_MIN, W_FINGER_MAX = 0.30e-6, 10e-6

PROCESS = ("tt", "ss", "ff", "sf", "fs")
TEMPS_C = (-40, 27, 125)
SUPPLY_SCALE = (0.95, 1.0, 1.05)
# Nominal rails of the block (V): the trigger's spans and the LDO input.
RAILS = {"vdd3": 3.0, "vdd2": 2.0, "vdd1": 1.0, "vdd33": 3.3}


class PdkError(RuntimeError):
    """The kit is missing or a corner/size is outside what the kit supports."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PdkError("PDK_ROOT is not set: export PDK_ROOT=/path/holding/ihp-sg13g2 (e.g. /opt/pdk)")
    kit = Path(root) / KIT
    if not (kit / "libs.tech" / "ngspice" / "models" / "cornerMOShv.lib").is_file():
        raise PdkError(f"{KIT} not found under PDK_ROOT={root}: expected {kit}/libs.tech/ngspice/models/cornerMOShv.lib")
    return kit


def ngspice_models() -> Path:
    return pdk_root() / "libs.tech" / "ngspice" / "models"


def spiceinit() -> Path:
    return pdk_root() / "libs.tech" / "ngspice" / ".spiceinit"


def klayout_tech() -> Path:
    return pdk_root() / "libs.tech" / "klayout" / "tech"


@dataclass(frozen=True)
class Corner:
    """A simulation condition: process corner, temperature, supply scale, optional mismatch."""
    process: str = "tt"
    temp: float = 27
    supply: float = 1.0
    mismatch: bool = False

    def __post_init__(self):
        if self.process not in PROCESS:
            raise PdkError(f"unknown process corner {self.process!r}: choose one of {', '.join(PROCESS)}")
        if not -55 <= self.temp <= 150:
            raise PdkError(f"temperature {self.temp} C is outside the models' range (-55..150 C)")
        if not 0.8 <= self.supply <= 1.2:
            raise PdkError(f"supply scale {self.supply} is not a credible supply tolerance (0.8..1.2)")

    @property
    def name(self) -> str:
        t = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        s = "" if self.supply == 1.0 else f"_v{self.supply:g}"
        return f"{self.process}_{t}C{s}" + ("_mc" if self.mismatch else "")

    def spice(self) -> str:
        """Model library lines and temperature for an ngspice deck."""
        mos = f"mos_{self.process}" + ("_mismatch" if self.mismatch else "")
        res = "res_typ_mismatch" if self.mismatch else {"tt": "res_typ", "ss": "res_wcs", "ff": "res_bcs"}.get(self.process, "res_typ")
        cap = "cap_typ_mismatch" if self.mismatch else {"tt": "cap_typ", "ss": "cap_wcs", "ff": "cap_bcs"}.get(self.process, "cap_typ")
        return (f".lib cornerMOShv.lib {mos}\n.lib cornerRES.lib {res}\n.lib cornerCAP.lib {cap}\n"
                f".temp {self.temp:g}\n")

    def rail(self, name: str) -> float:
        return RAILS[name] * self.supply


def corner(name: str) -> Corner:
    """Parse a corner name such as 'tt', 'ss_m40C', 'ff_125C', 'tt_27C_v0.95'."""
    parts = name.split("_")
    proc = parts[0]
    temp, supply, mc = 27.0, 1.0, False
    for p in parts[1:]:
        if p.endswith("C"):
            t = p[:-1]
            temp = -float(t[1:]) if t.startswith("m") else float(t)
        elif p.startswith("v"):
            supply = float(p[1:])
        elif p == "mc":
            mc = True
        else:
            raise PdkError(f"cannot read corner name {name!r} (expected e.g. tt, ss_m40C, ff_125C_v1.05)")
    return Corner(proc, temp, supply, mc)


# Corner sets: CI runs the short set; the release (full) form every process x temperature x supply.
CI_CORNERS = [Corner("tt", 27), Corner("ss", -40), Corner("ff", 125), Corner("sf", 27), Corner("fs", 27)]
FULL_CORNERS = [Corner(p, t, s) for p in PROCESS for t in TEMPS_C for s in SUPPLY_SCALE]
