"""LDO cell layouts: the four cells pass the kit's full DRC (density off) and match their
schematic in the kit's LVS; a resized netlist regenerates a matching layout; LVS rejects a
schematic with a wrong device size; structure checks (pins on the edge, matched pairs
interdigitated, power straps wide enough) need no kit.

ldo_1v0 is the same generator as ldo_2v0 and, with today's sizes, the same drawing: a test
proves the two cells' geometry identical, so DRC runs on ldo_2v0 only (LVS on both)."""
from __future__ import annotations

import dataclasses
from functools import lru_cache
from pathlib import Path

import gdstk
import pytest

from blquad.layout import devices as dv
from blquad.ldo import layout as lay, netlist
from blquad.ldo.sizing import LDO_2V0

OUT = Path(__file__).resolve().parents[1] / "build" / "layout" / "ldo_tests"
U = 1e-6
# a different sizing: wider input pair (10 fingers), smaller NMOS pass device (24 fingers)
RESIZED = dataclasses.replace(LDO_2V0, pair=(48 * U, 1 * U), pass_n=(120 * U, 0.45 * U))


def _lib(**sizes) -> dict:
    return {c.name: c for c in netlist.cells(**sizes)}


@lru_cache(maxsize=None)
def drawn(name: str, resized: bool = False) -> lay.CellLayout:
    """Each layout drawn once for the tests that need no kit (drawing an LDO takes seconds)."""
    return lay.layout(name, _lib(z2=RESIZED) if resized else None)


@pytest.fixture(scope="module")
def built() -> dict:
    checks = {"ldo_2v0": {"drc", "lvs"}, "ldo_1v0": {"lvs"}, "ldo_ref": {"drc", "lvs"}, "ldo_en": {"drc", "lvs"}}
    return lay.build(out_dir=OUT / "clean", checks=checks)


@pytest.fixture(scope="module")
def resized() -> lay.Result:
    return lay.build(["ldo_2v0"], OUT / "resized", _lib(z2=RESIZED), {"ldo_2v0": {"lvs"}}, png=False)["ldo_2v0"]


# --------------------------------------------------------------------------- no kit needed
def _shapes(cell: gdstk.Cell) -> list:
    flat = cell.copy(cell.name + "_f")
    flat.flatten()
    return sorted((p.layer, p.datatype, tuple(map(tuple, p.points.round(4).tolist()))) for p in flat.polygons)


def test_ldo_1v0_is_ldo_2v0_drawn_again():
    a, b = drawn("ldo_2v0"), drawn("ldo_1v0")
    assert a.boundary == b.boundary
    assert _shapes(a.cell) == _shapes(b.cell)


@pytest.mark.parametrize("name", lay.CELLS)
def test_pins_are_the_ports_on_the_cell_edge(name):
    cl = drawn(name)
    sub = _lib()[name]
    assert set(cl.pins) == set(sub.ports)
    w = cl.boundary[2]
    for net, p in cl.pins.items():
        assert p.metal in ("Metal3", "Metal4", "Metal5"), net
        assert p.box[0] == 0.0 or p.box[2] == w, f"{net} pin {p.box} is not on the cell edge (0..{w})"


def test_matched_pairs_are_interdigitated():
    cl = drawn("ldo_2v0")
    pairs = sorted(c.name for c in cl.cell.dependencies(True) if c.name.startswith(("pairp", "pairn")))
    # M1/M2 (separate gates), MF1/MF2 and MP3/MP4 (shared gates), each ABBA with dummies
    assert pairs == ["pairn_w14_l4_ng4_sg1", "pairp_w40_l1_ng8_sg0", "pairp_w8_l2_ng2_sg1"], pairs


def test_pass_device_straps_carry_4_mA():
    """Header and pass devices: source and drain each on Metal3 + Metal4 straps of at least
    4 um of metal together (kit guide ~1 mA/um, 4 mA peak)."""
    plan = lay.plan_of("ldo_2v0")
    items = {i.name: i for i in _lib()["ldo_2v0"].items}
    for name in ("SH", "MPP", "MNP"):
        m = items[name]
        d = dv.mos_strapped(m.kind, round(m.w / U, 4), round(m.l / U, 4), m.ng, plan["strap_gate_side"])
        for role in ("S", "D"):
            assert 2 * dv.height(d.ports[role].box) >= 4.0, f"{name}.{role}: {d.ports[role].box}"


def test_ldo_fits_its_share_of_the_block():
    """The block (trigger ~2,000 um2, two LDOs, reference and enable ~950 um2, assembly and
    routing ~3,700 um2) must fit 20,000 um2: each LDO gets at most 6,400 um2 of prBoundary
    (6,204 drawn after the post-layout rework of the source step)."""
    b = drawn("ldo_2v0").boundary
    assert dv.width(b) * dv.height(b) <= 6400.0


def test_layout_follows_a_changed_size():
    a, b = drawn("ldo_2v0"), drawn("ldo_2v0", resized=True)
    cells = lambda c: {x.name for x in c.cell.dependencies(True)}
    assert any(n.startswith("pairp_w48") for n in cells(b)) and not any(n.startswith("pairp_w48") for n in cells(a))
    assert "strapn_w120_l0p45_ng12_gb" in cells(b)


# --------------------------------------------------------------------------- kit DRC / LVS
@pytest.mark.parametrize("name", ["ldo_2v0", "ldo_ref", "ldo_en"])
def test_cell_is_drc_clean(built, name):
    r = built[name]
    assert r.drc.clean, f"{name} DRC markers: {dict(r.drc.counts)}"


@pytest.mark.parametrize("name", lay.CELLS)
def test_cell_matches_its_schematic(built, name):
    r = built[name]
    assert r.lvs.matched, "\n".join(r.lvs.mismatches)
    assert r.report.is_file() and r.area_um2 > 0


def test_resized_layout_matches_its_schematic(resized):
    assert resized.lvs.matched, "\n".join(resized.lvs.mismatches)


def test_lvs_rejects_a_wrong_device_size(built):
    """The clean ldo_en layout against a schematic with the header SQ 10 % narrower."""
    lib = _lib()
    en = lib["ldo_en"]
    items = tuple(dataclasses.replace(i, w=i.w * 0.9) if i.name == "SQ" else i for i in en.items)
    cdl = netlist.write_cdl(OUT / "wrong_sq.cdl", "ldo_en with SQ 10 % narrower", [dataclasses.replace(en, items=items)])
    r = lay.kit_check("lvs", built["ldo_en"].gds, "ldo_en", OUT / "lvs_wrong_sq", cdl)
    assert not r.matched
    assert any("parameters differ" in m and "SQ" in m for m in r.mismatches), r.mismatches
