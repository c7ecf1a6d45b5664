"""qst layout: the clean layout passes the kit's full DRC (density off) and LVS against the
schematic CDL and fits its area budget; a resized netlist regenerates a matching layout;
each planted fault is caught by the check that must catch it (LVS for a mis-sized device,
a short and an open, DRC for a well spacing cut below its rule); the two-row floorplan
still places and routes."""
from __future__ import annotations

import dataclasses
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from blquad.qst import layout as qlay, netlist
from blquad.qst.sizing import QstSizes

OUT = Path(__file__).resolve().parents[1] / "build" / "layout" / "qst_tests"
U = 1e-6
# a different sizing (feedback, switches, a latch): the layout must follow it
RESIZED = dataclasses.replace(QstSizes(), p_feedback=(12 * U, 0.4 * U), switch_n=(5 * U, 0.45 * U),
                              shift_n=((6 * U, 0.45 * U), (0.5 * U, 0.5 * U)))


@pytest.fixture(scope="module")
def results() -> dict:
    jobs = {"clean": lambda: qlay.build(out_dir=OUT / "clean"),
            "resized": lambda: qlay.build(RESIZED, OUT / "resized", png=False, checks={"lvs"})}
    jobs.update({f: (lambda f=f: qlay.build(out_dir=OUT / "faults", fault=f)) for f in qlay.FAULTS})
    with ThreadPoolExecutor(2) as ex:      # the clean DRC on one core, the other checks on the other
        futures = {k: ex.submit(fn) for k, fn in jobs.items()}
        return {k: f.result() for k, f in futures.items()}


# --------------------------------------------------------------------------- no kit needed
def test_leaf_cells_carry_the_netlist_names_and_comparators_are_one_cell():
    lay = qlay.layout()
    names = {c.name for c in lay.library.cells}
    subckts = set(netlist.library(QstSizes())) - {"qst"}
    assert subckts <= names
    comparators = [r for row in lay.rows for r in row if r[0] in ("C1", "C2", "C3")]
    assert {c for _, c, _ in comparators} == {"qst_schmitt"}
    assert len({(round(o[2] - o[0], 3), round(o[3] - o[1], 3)) for _, _, o in comparators}) == 1


def test_layout_follows_the_sizes():
    a, b = qlay.layout(), qlay.layout(RESIZED)
    cell = lambda lay, n: next(c for c in lay.library.cells if c.name == n)
    # the shift_n latch and the switches change
    assert cell(a, "qst_shift_n").bounding_box() != cell(b, "qst_shift_n").bounding_box()
    width = lambda lay, n: (lambda bb: bb[1][0] - bb[0][0])(cell(lay, n).bounding_box())
    assert width(a, "qst_sw") != width(b, "qst_sw") or cell(a, "qst_sw").bounding_box() != cell(b, "qst_sw").bounding_box()


def test_area_fits_the_budget():
    lay = qlay.layout()
    area = (lay.boundary[2] - lay.boundary[0]) * (lay.boundary[3] - lay.boundary[1])
    assert area <= qlay.floorplan()["area_budget"], f"qst is {area:.0f} um2"


def test_two_rows_face_with_their_nwell_bands(monkeypatch):
    fp = dict(qlay.floorplan())
    row = fp["rows"][0]["insts"]
    half = len(row) // 2
    fp["rows"] = [{"insts": row[:half]}, {"insts": row[half:], "mirror": True}]
    monkeypatch.setattr(qlay, "floorplan", lambda: fp)
    lay = qlay.layout()
    (low, high) = [[o for _, _, o in r] for r in lay.rows]
    assert max(o[3] for o in low) <= min(o[1] for o in high)       # row 1 above row 0
    assert lay.boundary[3] > 1.8 * max(o[3] - o[1] for o in low)   # two rows tall


def test_every_fault_is_a_different_layout():
    clean = qlay.layout()
    for f in qlay.FAULTS:
        faulty = qlay.layout(fault=f)
        assert faulty.library.cells, f
        shapes = lambda lay: sorted((c.name, len(c.polygons), len(c.references)) for c in lay.library.cells)
        assert shapes(faulty) != shapes(clean) or faulty.boundary != clean.boundary, f"fault {f} changed nothing"


# --------------------------------------------------------------------------- kit DRC / LVS
def test_clean_layout_is_drc_clean(results):
    r = results["clean"]
    assert r.drc.clean, f"DRC markers: {dict(r.drc.counts)}"


def test_clean_layout_matches_the_schematic(results):
    r = results["clean"]
    assert r.lvs.matched, "\n".join(r.lvs.mismatches)
    assert r.area_um2 > 0 and r.paths["png"].is_file() and r.paths["report"].is_file()


def test_resized_layout_matches_its_schematic(results):
    r = results["resized"]
    assert r.lvs.matched, "\n".join(r.lvs.mismatches)


def test_mis_sized_device_is_caught_by_lvs(results):
    r = results["mis_size"]
    assert not r.lvs.matched
    spec = qlay.floorplan()["faults"]["mis_size"]
    assert any("parameters differ" in m and f"schematic={spec['device']}(" in m for m in r.lvs.mismatches), r.lvs.mismatches


@pytest.mark.parametrize("fault", ["short", "open"])
def test_short_and_open_are_caught_by_lvs(results, fault):
    r = results[fault]
    assert not r.lvs.matched, f"LVS missed the planted {fault}"
    assert any(m.strip().startswith("circuit qst:") for m in r.lvs.mismatches), r.lvs.mismatches


def test_spacing_cut_is_caught_by_drc(results):
    r = results["spacing"]
    rule = qlay.floorplan()["faults"]["spacing"]["rule"]
    assert r.drc.counts.get(rule, 0) >= 1, f"DRC missed the {rule} cut: {dict(r.drc.counts)}"
