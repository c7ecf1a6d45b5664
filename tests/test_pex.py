"""Parasitic extraction (blquad.layout.pex, Magic): a small cell gets R (on the nets asked for)
and C and the schematic's ports, its extracted devices take the kit's mismatch, wrong ports or
lost devices are refused, and the post-layout path runs on qst (one corner, one bench: the
CI-corner sign-off runs in the flow, `python -m blquad.layout.pex postlayout`)."""
from __future__ import annotations

import math
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from blquad import measure, pdk, sim, spec
from blquad.layout import pex
from blquad.qst import layout as qlay
from blquad.qst.sizing import QstSizes

OUT = sim.BUILD / "pex_tests"
CASES = Path(__file__).with_name("cases")
SMALL = "qst_inv_logic"          # a leaf of the qst layout: two devices, ports a y hi lo


RUN = "pex_test"
TT = pdk.Corner("tt", 27)


@pytest.fixture(scope="module", autouse=True)
def qst_postlayout():
    """Started first and run beside the small-cell tests (Magic and ngspice are processes:
    the two CI cores share the work)."""
    with ThreadPoolExecutor(1) as ex:
        yield ex.submit(pex.postlayout, RUN, cells=("qst",), corners=[TT], mc=0,
                        layout_dir=OUT / "postlayout", benches_only=("triangle",))


@pytest.fixture(scope="module")
def qst_layout() -> tuple[Path, Path]:
    gds, cdl, _ = qlay.write(QstSizes(), OUT / "layout")
    return gds, cdl


@pytest.fixture(scope="module")
def small(qst_layout) -> Path:
    gds, cdl = qst_layout
    return pex.extract(gds, cdl, SMALL, OUT / SMALL, rnets=["y"])


def test_small_cell_has_r_c_and_the_schematic_ports(small, qst_layout):
    ports = sim.subckt_ports(qst_layout[1], SMALL)
    assert sim.subckt_ports(small, SMALL) == ports
    st = pex.stats(small, SMALL)
    assert st.net_r.get("y", 0) > 0 and st.capacitors > 0 and st.devices == 2
    assert set(pex.net_of(n) for n in st.net_r) == {"y"}, "resistors only on the net asked for"
    assert all(st.net_c.get(p, 0) > 0.1e-15 for p in ports), st.net_c


def _switching_points(netlist: Path, mismatch: bool) -> list[float]:
    job = sim.Job(CASES / "inverter_mc.cir", pdk.Corner("tt", 27, mismatch=mismatch), netlist, SMALL,
                  tag="pex_test")
    folder = sim.run(job)
    out = []
    for seed in (1, 2):
        r = sim.read_raw(folder / f"mc_{seed}.raw")
        out.append(float(measure.crossings(r["a"], r["y"], 1.5)[0]))
    return out


def test_mismatch_library_moves_the_extracted_devices(small):
    a, b = _switching_points(small, mismatch=True)
    assert abs(a - b) > 1e-4, "mos_tt_mismatch left the extracted devices unchanged"
    c, d = _switching_points(small, mismatch=False)
    assert abs(c - d) < 1e-9 and 0.5 < c < 2.5


def _copy(netlist: Path, name: str) -> Path:
    dst = OUT / "broken" / name
    dst.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(netlist, dst)
    return dst


def test_a_port_missing_from_the_layout_is_refused(small, qst_layout):
    ports = sim.subckt_ports(qst_layout[1], SMALL)
    with pytest.raises(pex.PexError, match="missing"):
        pex.conform_ports(_copy(small, "ports.spice"), SMALL, ports + ["en"])


def test_a_lost_device_is_refused(small, qst_layout):
    broken = _copy(small, "device.spice")
    text = broken.read_text()
    first = next(l for l in text.splitlines() if l.startswith("X"))
    broken.write_text(text.replace(first, "* " + first, 1))
    with pytest.raises(pex.PexError, match="gate width"):
        pex.check_gate_widths(broken, qst_layout[1], SMALL)


def test_postlayout_path_runs_on_qst(qst_postlayout):
    netlists = qst_postlayout.result()
    assert sim.subckt_ports(netlists["qst"], "qst") == ["vin", "vout", "vdd3", "vdd2", "vdd1", "vss"]
    st = pex.stats(netlists["qst"], "qst")
    assert st.resistors > 50 and st.capacitors > 500 and st.devices > 0
    assert all(st.net_r.get(n, 0) > 0 for n in pex._qst_nets()), st.net_r
    measured = spec.gather(RUN)
    dyn = [r.id for r in spec.load_table() if r.block == "qst" and r.bench == "triangle"]
    assert dyn and all(not math.isnan(dict(measured[i])[TT.name]) for i in dyn)


def test_floating_conductors_are_tied_and_a_lost_port_is_attached(tmp_path):
    """Magic's quirks, on a hand-written netlist: a node only capacitors reach gets a tie to
    ground; a port its resistor network left out is attached to the nearest network node."""
    net = tmp_path / "c_pex.spice"
    net.write_text(".subckt c a vdd vss\n"
                   "X0 a a vdd.t0 vdd.t0 sg13_hv_pmos w=1u l=0.4u\n"
                   "R0 vdd.t0 vdd.n1 2.5\n"
                   "C0 a fl# 1f\nC1 fl# vss 2f\n.ends\n")
    (tmp_path / "c.ext").write_text('port "vdd" 1 0 100 20 120 m4\nport "a" 0 500 0 520 20 m1\n')
    (tmp_path / "c.res.ext").write_text('rnode "vdd.t0" 0 1 400 400 0\nrnode "vdd.n1" 0 1 10 110 0\n')
    assert pex.attach_ports(net, "c", tmp_path) == ["vdd"]
    assert pex.tie_floating(net, "c") == 1
    lines = net.read_text().splitlines()
    assert "Rport_vdd vdd vdd.n1 0.001" in lines                    # the node nearest the pin
    assert "Rfloat0 fl# 0 1e+12" in lines
    assert pex.tie_floating(net, "c") == 0                          # tied once, not again


def test_a_partial_run_keeps_the_other_cells_figures(tmp_path, monkeypatch):
    monkeypatch.setattr(pex.sim, "BUILD", tmp_path)
    folder = tmp_path / "results" / "x"
    folder.mkdir(parents=True)
    names = ["qst.dc.tt_27C.json", "ldo_2v0.ldo.tt_27C.json", "ldo_1v0.ldo_mc.tt_27C_mc1.json", "blquad.block.tt_27C.json"]
    for n in names:
        (folder / n).write_text("{}")
    pex.clear_results("x", ["ldo"])
    assert sorted(f.name for f in folder.iterdir()) == ["blquad.block.tt_27C.json", "qst.dc.tt_27C.json"]


def test_canonical_order_gives_one_netlist_for_any_numbering(tmp_path):
    """Magic numbers a resistor network's nodes differently from run to run: the same network
    under two numberings (and another element order) comes out as one text, connectivity kept."""
    def write(name: str, t: dict, n: dict, swap: bool) -> Path:
        rs = [f"R0 vdd.{t['a']} vdd.{n['x']} 2.5", f"R1 vdd.{n['x']} vdd.{n['y']} 1.5",
              f"R2 vdd.{n['y']} vdd.{t['b']} 3.5", f"R3 vdd vdd.{n['y']} 0.5"]
        cs = [f"C0 vdd.{n['x']} vss 1.000001f", f"C1 a vdd.{t['b']} 2f"]
        body = (rs[::-1] + cs[::-1]) if swap else (rs + cs)
        f = tmp_path / name
        f.write_text("* header\n.subckt c a vdd vss\n"
                     f"X0 a a vdd.{t['a']} vdd.{t['a']} sg13_hv_pmos w=1u l=0.4u\n"
                     f"X1 a a vdd.{t['b']} vss sg13_hv_nmos w=1u l=0.45u\n" + "\n".join(body)
                     + "\nRfloat0 a 0 1e+12\n.ends\n")
        return f
    one = write("one.spice", {"a": "t0", "b": "t1"}, {"x": "n0", "y": "n1"}, swap=False)
    two = write("two.spice", {"a": "t7", "b": "t3"}, {"x": "n5", "y": "n2"}, swap=True)
    for f in (one, two):
        pex.canonical_order(f, "c")
    assert one.read_text() == two.read_text()
    lines = one.read_text().splitlines()
    assert "X0 a a vdd.t0 vdd.t0 sg13_hv_pmos w=1u l=0.4u" in lines and "Rfloat0 a 0 1e+12" in lines
    r = {tuple(sorted(l.split()[1:3])): l.split()[3] for l in lines if l.startswith("R") and not l.startswith("Rfloat")}
    # inner nodes named breadth-first from the port: y (0.5 ohm from vdd) first, then x
    assert r == {("vdd", "vdd.n0"): "0.5", ("vdd.n0", "vdd.t1"): "3.5", ("vdd.n0", "vdd.n1"): "1.5",
                 ("vdd.n1", "vdd.t0"): "2.5"}
    before = one.read_text()
    pex.canonical_order(one, "c")
    assert one.read_text() == before                               # idempotent
