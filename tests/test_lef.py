"""LEF of qst (Magic): its pins are the netlist's ports with power/ground USE, each pin lies on
the metal under its label, SIZE is the prBoundary; the check refuses a LEF with a missing
pin, a wrong size, a pin off its metal or a wrong USE."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from blquad import sim
from blquad.layout import lef
from blquad.qst import layout as qlay
from blquad.qst.sizing import QstSizes

OUT = sim.BUILD / "lef_tests"


@pytest.fixture(scope="module")
def qst() -> tuple[Path, Path, Path]:
    gds, cdl, _ = qlay.write(QstSizes(), OUT)
    out = lef.write_lef(gds, "qst", OUT / "qst.lef", sim.subckt_ports(cdl, "qst"),
                        {"vin": "input", "vout": "output"})
    return out, gds, cdl


def test_real_lef_passes(qst):
    out, gds, cdl = qst
    assert lef.check_lef(out, gds, cdl, "qst") == []
    m = lef.read_lef(out)
    assert m.pins["vdd2"].use == "POWER" and m.pins["vss"].use == "GROUND"
    assert m.pins["vin"].direction == "INPUT" and m.pins["vout"].direction == "OUTPUT"


def _broken(qst, name: str, edit) -> list[str]:
    out, gds, cdl = qst
    bad = OUT / f"broken_{name}.lef"
    text = out.read_text()
    changed = edit(text)
    assert changed != text, f"the {name} edit changed nothing"
    bad.write_text(changed)
    return lef.check_lef(bad, gds, cdl, "qst")


def test_missing_pin_fails(qst):
    problems = _broken(qst, "pin", lambda t: re.sub(r"^\s*PIN vdd1\n.*?^\s*END vdd1\n", "", t, flags=re.M | re.S))
    assert any("missing ['vdd1']" in p for p in problems)


def test_wrong_size_fails(qst):
    problems = _broken(qst, "size", lambda t: re.sub(r"SIZE ([\d.]+) BY", lambda m: f"SIZE {float(m.group(1)) + 1:.3f} BY", t))
    assert any(p.startswith("SIZE") for p in problems)


def test_pin_off_its_metal_fails(qst):
    def widen(t):   # the first vout rectangle grows 1 um upwards, past its strap
        return re.sub(r"(PIN vout.*?RECT [\d.]+ [\d.]+ [\d.]+ )([\d.]+)",
                      lambda m: f"{m.group(1)}{float(m.group(2)) + 1:.3f}", t, count=1, flags=re.S)
    problems = _broken(qst, "metal", widen)
    assert any("vout" in p and "not on the metal" in p for p in problems)


def test_wrong_use_fails(qst):
    problems = _broken(qst, "use", lambda t: t.replace("USE GROUND", "USE SIGNAL", 1))
    assert any("vss" in p and "GROUND" in p for p in problems)
