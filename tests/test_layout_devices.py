"""Layout foundation: tech data against the kit, every generator's test cell through the
kit's own DRC (one run) and LVS (one run per case), and checks that the checks bite:
a planted spacing error, an open, a short, wrong W/L/bulk and a missing nBuLay must fail."""
from __future__ import annotations

import json
import re
import struct
from pathlib import Path

import pytest

from blquad import pdk
from blquad.layout import devices as dv, testcells, verify
from blquad.layout.tech import layer, tech

OUT = Path(__file__).resolve().parents[1] / "build" / "layout" / "tests"
CASES = testcells.lvs_cases()


@pytest.fixture(scope="module")
def checked():
    return testcells.check(OUT)


# --------------------------------------------------------------------------- tech data
def _kit_rule_values() -> dict[str, float]:
    """Rule values as the kit's DRC decks state them: the json the decks read, the values in
    the extra-rules deck's texts, and the '# Rule X: ... is V' lines of the table decks."""
    tech_dir = pdk.klayout_tech()
    values = {}
    rules_json = json.loads((tech_dir.parent / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json").read_text())
    for k, v in rules_json["drc_rules"].items():
        if isinstance(v, (int, float)):
            values[k] = float(v)
    decks = tech_dir / "drc" / "rule_decks"
    for m in re.finditer(r'output\("([^"]+)",\s*"[^"]*=\s*([0-9.]+)"\)', (decks / "sg13g2_maximal.drc").read_text()):
        values.setdefault(m.group(1), float(m.group(2)))
    for f in decks.rglob("*.drc"):
        for m in re.finditer(r"# Rule ([\w.]+)\s*:.*?(?:is|=)\s*([0-9.]+)\s*(?:um|µm)", f.read_text()):
            values.setdefault(m.group(1), float(m.group(2)))
    return values


def test_rule_values_are_the_kits():
    kit = _kit_rule_values()
    missing, wrong = [], []
    for name, ours in tech()["rules"].items():
        keys = [name, name.replace(".", "_"), name.replace(".", "_").replace("MIM_", "Mim_")]
        found = [kit[k] for k in keys if k in kit]
        if not found:
            missing.append(name)
        elif any(abs(v - ours) > 1e-9 for v in found):
            wrong.append((name, ours, found))
    assert not missing, f"rules not found in the kit decks: {missing}"
    assert not wrong, f"rules differing from the kit decks: {wrong}"


def test_layers_are_the_kits():
    text = (pdk.klayout_tech() / "lvs" / "rule_decks" / "layers_definitions.lvs").read_text()
    kit = {m.group(1): (int(m.group(3)), int(m.group(4)))
           for m in re.finditer(r"^(\w+?)_(drw)\s*=\s*(?:get_polygons|labels)\((\d+),\s*(\d+)\)", text, re.M)}
    for name in tech()["layers"]:
        assert kit.get(name.lower()) == layer(name), f"{name}: ours {layer(name)}, kit {kit.get(name.lower())}"
    texts = dict(re.findall(r"^metal1_(text|pin)\s*=\s*(?:get_polygons|labels)\(8,\s*(\d+)\)", text, re.M))
    assert layer("Metal1", "text")[1] == int(texts["text"]) and layer("Metal1", "pin")[1] == int(texts["pin"])


# --------------------------------------------------------------------------- DRC
def test_every_test_cell_is_drc_clean(checked):
    drc, _, _ = checked
    dirty = {n: dict(drc.by_cell.get(n, {})) for n, c in testcells.all_cells().items() if c.drc_clean and n in drc.by_cell}
    assert not dirty, f"DRC markers in test cells: {dirty}"
    assert testcells.TOP not in drc.by_cell, f"markers outside every test cell: {drc.by_cell.get(testcells.TOP)}"


def test_planted_spacing_error_is_caught(checked):
    drc, _, _ = checked
    assert dict(drc.by_cell.get("tc_planted_m1b", {})) == {"M1.b": 1}
    assert drc.counts["M1.b"] == 1 and not drc.clean


# --------------------------------------------------------------------------- LVS
@pytest.mark.parametrize("case", list(CASES))
def test_lvs_verdict(checked, case):
    _, lvs, cases = checked
    r = lvs[case]
    if cases[case].must_match:
        assert r.matched, f"{case} should match: {r.mismatches}"
    else:
        assert not r.matched, f"{case} is broken on purpose but LVS reported a match"
        assert r.mismatches, f"{case}: mismatch reported without any detail"


def test_iso_nmos_bulk_is_the_iso_well(checked):
    _, lvs, _ = checked
    text = lvs["tc_isonmos"].extracted.read_text()
    devices = re.findall(r"^M\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_hv_nmos", text, re.M)
    assert len(devices) == 1, text
    d, _, s, b = devices[0]
    assert b == "VISO" and "VRING" in (d, s), f"bulk {b}, drain/source {d}/{s}"


# --------------------------------------------------------------------------- generators
@pytest.mark.parametrize("call", [
    lambda: dv.mos(dv.NMOS, 1.0, 0.40),            # L below Gat.a3
    lambda: dv.mos(dv.PMOS, 1.0, 0.35),            # L below Gat.a4
    lambda: dv.mos(dv.NMOS, 1.0, 0.45, ng=3),      # W/ng off the 5 nm grid
    lambda: dv.mos(dv.NMOS, 0.2, 0.45),            # finger narrower than one contact
    lambda: dv.poly_resistor(0.4, 2.0),            # below Rppd.a
    lambda: dv.mim_cap(1.0, 5.0),                  # below MIM.a
    lambda: dv.tap("xtap", 2.0),
])
def test_generators_reject_what_the_rules_forbid(call):
    with pytest.raises(ValueError):
        call()


def test_mos_ports_and_fingers():
    m = dv.mos(dv.NMOS, 4.0, 0.5, ng=4)
    assert set(m.ports) == {"S", "D", "G"}
    assert (m.ports["S"].metal, m.ports["D"].metal, m.ports["G"].metal) == ("Metal1", "Metal2", "Metal1")
    gates = [p for p in m.cell.polygons if (p.layer, p.datatype) == layer("GatPoly")]
    assert len(gates) == 4 + 1                           # fingers + joining bar
    assert dv.mos(dv.NMOS, 4.0, 0.5, ng=4) is m          # cached: one cell per parameter set
    bottom = dv.mos(dv.NMOS, 4.0, 0.5, ng=4, gate_side="bottom")
    assert bottom.ports["G"].box[3] < 0 < m.ports["G"].box[1]


def test_png_is_modest(checked):
    png = verify.render_png(OUT / "layout_tests.gds", "tc_isonmos", OUT / "png" / "tc_isonmos.png", size=600)
    head = png.read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", head[16:24]) == (600, 600)
    assert png.stat().st_size < 300_000


def test_missing_kit_python_is_a_clear_error(monkeypatch):
    monkeypatch.delenv("PYTHON_EXE", raising=False)
    with pytest.raises(verify.VerificationError, match="PYTHON_EXE is not set"):
        verify.kit_python()
    monkeypatch.setenv("PYTHON_EXE", "/nonexistent/python")
    with pytest.raises(verify.VerificationError, match="not an executable"):
        verify.kit_python()
