"""Block layout `blquad`: the five sub-cells instanced under their subcircuit names, the block
pins on the prBoundary, the clean block passing the kit's full DRC (density off) and LVS
against the block's CDL, and the planted short caught by LVS.  One clean build and one
faulty build are shared by the tests."""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gdstk
import pytest

from blquad.layout import devices as dv
from blquad.layout.tech import layer
from blquad.top import layout as tlay, netlist

OUT = Path(__file__).resolve().parents[1] / "build" / "layout" / "top_tests"


@pytest.fixture(scope="module")
def results() -> dict:
    jobs = {"clean": lambda: tlay.build(out_dir=OUT),
            "short": lambda: tlay.build(out_dir=OUT, fault="short")}
    with ThreadPoolExecutor(2) as ex:
        futures = {k: ex.submit(fn) for k, fn in jobs.items()}
        return {k: f.result() for k, f in futures.items()}


@pytest.fixture(scope="module")
def written(results) -> gdstk.Cell:
    lib = gdstk.read_gds(str(results["clean"].paths["gds"]))
    return next(c for c in lib.top_level() if c.name == "blquad")


def _boundary(cell: gdstk.Cell) -> dv.Box:
    num, dt = layer("prBoundary")
    (b,) = cell.get_polygons(layer=num, datatype=dt, depth=0)
    (x0, y0), (x1, y1) = b.bounding_box()
    return (x0, y0, x1, y1)


# --------------------------------------------------------------------------- the GDS
def test_instances_are_the_netlist_subcircuits(written):
    cells = sorted(r.cell.name for r in written.references)
    expect = sorted(i.cell for i in netlist.top().items)
    assert cells == expect


def test_block_pins_lie_on_the_boundary_with_the_port_names(written):
    x0, _, x1, _ = _boundary(written)
    pins = tlay.cell_pins(written)
    assert sorted(pins) == sorted(netlist.PORTS)
    for name, p in pins.items():
        assert p.metal == tlay.floorplan()["pin_metal"], name
        assert abs(p.box[0] - x0) < 1e-6 or abs(p.box[2] - x1) < 1e-6, f"{name} pin {p.box} is not on the boundary"


def test_area_is_the_prboundary_and_overhead_is_what_remains(results, written):
    r = results["clean"]
    b = _boundary(written)
    assert r.area_um2 == pytest.approx(dv.width(b) * dv.height(b), abs=0.1)
    lay_cells = {ref.cell.name: ref.cell for ref in written.references}
    subs = 0.0
    for ref in written.references:
        sb = _boundary(lay_cells[ref.cell.name])
        subs += dv.width(sb) * dv.height(sb)
    assert r.overhead_um2 == pytest.approx(r.area_um2 - subs, abs=0.5)
    assert r.overhead_um2 > 0


def test_ldo_currents_run_on_wide_or_parallel_metal(results, written):
    """The 4 mA paths: the right vss spine and vdd33's spine at least 4 um wide; the LDO
    outputs and vss reach their block pins on Metal3 and Metal4 (the LDO's strap, continued)."""
    lay = results["clean"].layout
    assert dv.width(lay.spines["right"]["vss"].box) >= 4.0 - 1e-6
    assert dv.width(lay.spines["left"]["vdd33"].box) >= 4.0 - 1e-6
    flat = written.copy("flat")
    flat.flatten()
    for net in ("vdd2", "vdd1", "vss"):
        pin = lay.pins[net].box
        for metal in ("Metal3", "Metal4"):
            num, dt = layer(metal)
            covered = [p for p in flat.get_polygons(layer=num, datatype=dt)
                       if p.bounding_box()[0][0] <= pin[0] + 1e-6 and p.bounding_box()[1][0] >= pin[2] - 1e-6
                       and p.bounding_box()[0][1] <= pin[1] + 1e-6 and p.bounding_box()[1][1] >= pin[3] - 1e-6]
            assert covered, f"{net}: no {metal} under its pin"
        assert dv.height(pin) * 2 >= 4.0, f"{net}: {dv.height(pin)} um of Metal3 + Metal4"


# --------------------------------------------------------------------------- kit DRC / LVS
def test_clean_block_is_drc_clean(results):
    r = results["clean"]
    assert r.drc.clean, f"DRC markers: {dict(r.drc.counts)}"


def test_clean_block_matches_its_schematic(results):
    r = results["clean"]
    assert r.lvs.matched, "\n".join(r.lvs.mismatches)
    assert r.paths["png"].is_file() and r.paths["report"].is_file()


def test_planted_short_is_caught_by_lvs(results):
    r = results["short"]
    assert r.drc is None
    assert not r.lvs.matched
