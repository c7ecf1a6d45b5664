"""The block `blquad`: the trigger `qst` (instanced by name from its own generator), the two
LDOs, their reference and the enable logic.

Ports: vin vout en vdd33 vdd3 vdd2 vdd1 vss.  vdd33 feeds the LDOs; vdd3 is the trigger's top
rail (through the enable header) and the reference's input; vdd2/vdd1 are the LDO outputs,
brought out as pins.
"""
from __future__ import annotations

from dataclasses import dataclass, field, replace
from pathlib import Path

from ..ldo import netlist as ldo_netlist
from ..ldo.sizing import LDO_1V0, LDO_2V0, EnableSizes, LdoSizes, RefSizes
from ..netlist import Inst, Subckt, write_cdl, write_spice
from ..qst import netlist as qst_netlist
from ..qst.sizing import QstSizes

HERE = Path(__file__).resolve().parent
PORTS = ("vin", "vout", "en", "vdd33", "vdd3", "vdd2", "vdd1", "vss")


@dataclass(frozen=True)
class BlockSizes:
    qst: QstSizes = field(default_factory=QstSizes)
    ldo_2v0: LdoSizes = LDO_2V0
    ldo_1v0: LdoSizes = LDO_1V0
    ref: RefSizes = field(default_factory=RefSizes)
    enable: EnableSizes = field(default_factory=EnableSizes)


def undersized_pass(z: BlockSizes = BlockSizes(), factor: int = 10) -> BlockSizes:
    """Planted fault: both LDOs' pass devices drawn with 1/factor of their fingers (e.g. 8
    instead of 80 for the PMOS: a dropped digit in the finger count).  Replicas are separate
    devices and keep their size, so the class-AB bias still aims at the full quiescent
    current density x (pass width)/(replica width), which the small device no longer has."""
    def cut(s: LdoSizes) -> LdoSizes:
        return replace(s, pass_p=(s.pass_p[0] / factor, s.pass_p[1]), pass_n=(s.pass_n[0] / factor, s.pass_n[1]),
                       replica_ratio=max(1, round(s.replica_ratio / factor)))
    return replace(z, ldo_2v0=cut(z.ldo_2v0), ldo_1v0=cut(z.ldo_1v0))


def top() -> Subckt:
    X = Inst
    return Subckt("blquad", PORTS, (
        X("EN", "ldo_en", ("en", "en_i", "enb", "pgn", "vdd3q", "vout", "vdd33", "vdd3", "vss")),
        X("REF", "ldo_ref", ("vref2", "vref1", "enb", "vdd3", "vss")),
        X("L2", "ldo_2v0", ("vdd2", "vdd2", "vref2", "en_i", "enb", "pgn", "vdd33", "vss")),
        X("L1", "ldo_1v0", ("vdd1", "vdd1", "vref1", "en_i", "enb", "pgn", "vdd33", "vss")),
        X("Q", "qst", ("vin", "vout", "vdd3q", "vdd2", "vdd1", "vss")),
    ), doc="blquad: quaternary Schmitt trigger with its 2 V / 1 V source-sink LDOs, reference and enable")


def write(z: BlockSizes = BlockSizes(), folder: Path = HERE, stem: str = "blquad") -> tuple[Path, Path]:
    """blquad.spice / .cdl: the trigger's netlist as its own generator writes it, then the LDO
    cells and the block, each through the shared writers."""
    folder.mkdir(parents=True, exist_ok=True)
    parts = folder / f".{stem}_parts"
    parts.mkdir(exist_ok=True)
    qst_sp, qst_cdl = qst_netlist.write(z.qst, parts)
    cells = ldo_netlist.cells(z.ldo_2v0, z.ldo_1v0, z.ref, z.enable) + [top()]
    title = "blquad: quaternary Schmitt trigger with source/sink LDOs (IHP SG13G2 hv devices)"
    own_sp = write_spice(parts / "own.spice", title, cells)
    own_cdl = write_cdl(parts / "own.cdl", title, cells)
    sp, cdl = folder / f"{stem}.spice", folder / f"{stem}.cdl"
    sp.write_text(own_sp.read_text() + "\n* ---- qst, as written by blquad.qst.netlist ----\n" + qst_sp.read_text())
    cdl.write_text(own_cdl.read_text() + "\n* ---- qst, as written by blquad.qst.netlist ----\n" + qst_cdl.read_text())
    for f in parts.iterdir():
        f.unlink()
    parts.rmdir()
    return sp, cdl
