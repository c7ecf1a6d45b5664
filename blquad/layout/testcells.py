"""One small test cell per generator, with the schematic (blquad.netlist cells) it must
match in LVS, and a few deliberately broken variants that DRC/LVS must reject.

`build(dir)` writes one GDS (all cells placed apart under one top, for one DRC run) and one
CDL per LVS case; the tests and `python -m blquad.layout.testcells [out]` use it."""
from __future__ import annotations

import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import gdstk

from .. import netlist
from ..netlist import Cap, Mos, Res, Subckt
from . import devices as dv, verify
from .tech import layer, rule, snap_up

TOP = "blquad_layout_tests"
SPACING = 30.0          # um between test cells: beyond every interaction distance (LU 20 um)


@dataclass
class TestCell:
    cell: gdstk.Cell
    schematic: Subckt | None = None      # None: DRC only
    must_match: bool = True              # False: LVS must report a mismatch
    drc_clean: bool = True               # False: DRC must report markers (planted error)
    in_top: bool = True                  # False: LVS-only variant, not under the DRC top cell


def _label_all(cv: dv.Canvas, ports: dict[str, dv.Port], names: dict[str, str]) -> None:
    for key, net in names.items():
        p = ports[key]
        dv.pin(cv, p.metal, net, p.box)


def _tgo_over(cv: dv.Canvas, *boxes: dv.Box) -> None:
    """One ThickGateOx over neighbouring hv parts (their own TGOs would leave TGO.e gaps)."""
    cv.rect("ThickGateOx", dv.union(*boxes))


def _mos_with_tap(name: str, kind: str, w: float, l: float, ng: int, gate_side: str = "top",
                  dummies: bool = False) -> gdstk.Cell:
    """A MOS and a tie strip beyond its source bus (ptap for NMOS, ntap in the same NWell for
    PMOS: the two NWells overlap), labelled D G S B."""
    cell = gdstk.Cell(name)
    cv = dv.Canvas(cell)
    m = dv.mos(kind, w, l, ng, gate_side=gate_side, dummies=dummies)
    ports = dv.place(cell, m, 0, 0)
    tie = dv.tap("ptap" if kind == dv.NMOS else "ntap", dv.width(m.bbox()))
    gap = rule("M1.e") + 0.3            # Metal1 bus to tie Metal1, with room for the pSD rules
    if gate_side == "top":              # source bus at the bottom
        ty = dv.snap_down(ports["S"].box[1] - gap - tie.ports["T"].box[3])
    else:
        ty = snap_up(ports["S"].box[3] + gap - tie.ports["T"].box[1])
    tports = dv.place(cell, tie, dv.snap_down(m.bbox()[0]), ty)
    _tgo_over(cv, m.bbox(), dv.shift(tie.bbox(), dv.snap_down(m.bbox()[0]), ty))
    _label_all(cv, {**ports, **tports}, {"D": "D", "G": "G", "S": "S", "T": "B"})
    return cell


def mos_cell(kind: str = dv.NMOS, w: float = 2.0, l: float = 0.45, ng: int = 2, gate_side: str = "top",
             dummies: bool = False) -> TestCell:
    """A MOS with its tie strip; the name carries the parameters."""
    name = dv._name("tc_" + ("nmos" if kind == dv.NMOS else "pmos"), w=float(w), l=float(l), ng=ng,
                    g=gate_side[0], d=int(dummies))
    sch = Subckt(name, ("D", "G", "S", "B"), (Mos("M1", "D", "G", "S", "B", kind, w * 1e-6, l * 1e-6, ng),))
    return TestCell(_mos_with_tap(name, kind, w, l, ng, gate_side, dummies), sch)


MOS_VARIANTS = [  # (kind, W, L, ng, gate side, dummies): minimum finger, odd/even ng, long L, wide
    (dv.NMOS, 2.0, 0.45, 2, "top", False), (dv.NMOS, 2.0, 0.45, 2, "bottom", False),
    (dv.NMOS, 0.3, 0.45, 1, "top", False), (dv.NMOS, 3.0, 1.0, 3, "top", True),
    (dv.NMOS, 20.0, 0.45, 4, "bottom", False),
    (dv.PMOS, 2.0, 0.40, 2, "top", False), (dv.PMOS, 0.6, 0.40, 1, "bottom", True),
    (dv.PMOS, 10.0, 0.5, 4, "top", False),
]


def wrong_size_cell(w: float = 2.0, l: float = 0.45) -> TestCell:
    """The first NMOS test layout against a schematic of another W or L: LVS must fail."""
    good = mos_cell(*MOS_VARIANTS[0])
    sch = Subckt(good.cell.name, good.schematic.ports, (Mos("M1", "D", "G", "S", "B", dv.NMOS, w * 1e-6, l * 1e-6, 2),))
    return TestCell(good.cell, sch, must_match=False)


def nmos_pair_cell(name: str, gate_wire: bool = True, drain_short: bool = False) -> TestCell:
    """Two NMOS side by side, sources and gates wired, one ptap ring around both.
    gate_wire=False leaves the second gate open; drain_short=True ties D1 to D2."""
    cell = gdstk.Cell(name)
    cv = dv.Canvas(cell)
    m = dv.mos(dv.NMOS, 1.0, 0.45, 1)
    pitch = snap_up(dv.width(m.bbox()) + 1.0)
    p1 = dv.place(cell, m, 0, 0, "1")
    p2 = dv.place(cell, m, pitch, 0, "2")
    w1 = rule("M1.a") + 0.1
    for key, needed in (("S", True), ("G", gate_wire)):
        if needed:
            a, b = p1[f"1{key}"].center, p2[f"2{key}"].center
            dv.wire(cv, "Metal1", [a, (b[0], a[1])], w1)
    if drain_short:
        a, b = p1["1D"].center, p2["2D"].center
        dv.wire(cv, "Metal2", [a, (b[0], a[1])], rule("Mn.a") + 0.06)
    body = dv.union(m.bbox(), dv.shift(m.bbox(), pitch, 0))
    ring = dv.tap_ring("ptap", snap_up(dv.width(body) + 2 * rule("NW.f1")), snap_up(dv.height(body) + 2 * rule("NW.f1")))
    rx, ry = dv.snap_down(body[0] - rule("NW.f1")), dv.snap_down(body[1] - rule("NW.f1"))
    rp = dv.place(cell, ring, rx, ry)
    _label_all(cv, {**p1, **p2, **rp}, {"1D": "D1", "2D": "D2", "1G": "G", "1S": "S", "T": "B"})
    sch = Subckt(name, ("D1", "D2", "G", "S", "B"),
                 (Mos("N1", "D1", "G", "S", "B", dv.NMOS, 1e-6, 0.45e-6), Mos("N2", "D2", "G", "S", "B", dv.NMOS, 1e-6, 0.45e-6)))
    return TestCell(cell, sch, must_match=gate_wire and not drain_short)


def ring_cell(kind: str) -> TestCell:
    """A tie ring around a MOS: ptap ring around an NMOS, ntap ring (filled NWell) around a PMOS."""
    name = f"tc_{kind}ring"
    mkind = dv.NMOS if kind == "ptap" else dv.PMOS
    cell = gdstk.Cell(name)
    cv = dv.Canvas(cell)
    m = dv.mos(mkind, 2.0, 0.45, 2)
    gap = rule("NW.f1") if kind == "ptap" else 0.3
    bb = m.bbox()
    ring = dv.tap_ring(kind, snap_up(dv.width(bb) + 2 * gap), snap_up(dv.height(bb) + 2 * gap))
    mp = dv.place(cell, m, 0, 0)
    rp = dv.place(cell, ring, dv.snap_down(bb[0] - gap), dv.snap_down(bb[1] - gap))
    _label_all(cv, {**mp, **rp}, {"D": "D", "G": "G", "S": "S", "T": "B"})
    sch = Subckt(name, ("D", "G", "S", "B"), (Mos("M1", "D", "G", "S", "B", mkind, 2e-6, 0.45e-6, 2),))
    return TestCell(cell, sch)


def iso_cell(bulk_net: str = "VISO", nbulay: bool = True) -> TestCell:
    """An NMOS in an isolated p-well, its drain wired to the NWell ring (VRING) so that the
    ring net carries a device terminal, and a substrate ring (SUB) around it all.  LVS then
    tells the iso p-well (VISO, the bulk), the ring and the substrate apart: a short of any
    two merges labelled nets.  bulk_net='VRING' gives a schematic that must not match;
    nbulay=False removes the buried layer, which must merge VISO into SUB (LVS-only)."""
    name = "tc_isonmos" + ("" if nbulay else "_nonbl")
    cell = gdstk.Cell(name)
    cv = dv.Canvas(cell)
    m = dv.mos(dv.NMOS, 2.0, 0.45, 2)
    bb = m.bbox()
    iso = dv.iso_pwell(snap_up(dv.width(bb)), snap_up(dv.height(bb)))
    if not nbulay:
        iso = dv.Device(iso.cell.copy(iso.cell.name + "_nonbl"), iso.ports)
        iso.cell.filter([layer("nBuLay")])
    mp = dv.place(cell, m, 0, 0)
    ip = dv.place(cell, iso, dv.snap_down(bb[0]), dv.snap_down(bb[1]))
    # drain (Metal2) up to the top side of the ntap ring, Via1 onto its Metal1
    d, ring = mp["D"].center, ip["RING_t"].center
    v = rule("V1.a") + 2 * rule("V1.c1")
    dv.wire(cv, "Metal2", [d, (d[0], ring[1])], rule("Mn.a") + 0.06)
    dv.via(cv, "Metal1", "Metal2", dv.grow((d[0], ring[1], d[0], ring[1]), v / 2))
    ib = dv.shift(iso.bbox(), dv.snap_down(bb[0]), dv.snap_down(bb[1]))
    gap = max(rule("NW.f1"), rule("NBL.f"))
    sub = dv.tap_ring("ptap", snap_up(dv.width(ib) + 2 * gap), snap_up(dv.height(ib) + 2 * gap))
    sp = dv.place(cell, sub, dv.snap_down(ib[0] - gap), dv.snap_down(ib[1] - gap), "sub")
    _label_all(cv, {**mp, **ip, **sp}, {"G": "G", "S": "S", "ISO": "VISO", "RING": "VRING", "subT": "SUB"})
    sch = Subckt(name, ("G", "S", "VISO", "VRING", "SUB"), (Mos("N1", "VRING", "G", "S", bulk_net, dv.NMOS, 2e-6, 0.45e-6, 2),))
    return TestCell(cell, sch, must_match=bulk_net == "VISO" and nbulay, in_top=nbulay)


def tap_cell(kind: str) -> TestCell:
    name = f"tc_{kind}"
    cell = gdstk.Cell(name)
    tp = dv.place(cell, dv.tap(kind, 3.0), 0, 0)
    dv.pin(dv.Canvas(cell), "Metal1", "T", tp["T"].box)
    return TestCell(cell)


def resistor_cell(kind: str, w=1.0, l=5.0) -> TestCell:
    """A poly resistor with a substrate tie for its third terminal (SUB)."""
    name = f"tc_{kind}"
    cell = gdstk.Cell(name)
    cv = dv.Canvas(cell)
    r = dv.poly_resistor(w, l, kind)
    rp = dv.place(cell, r, 0, 0)
    tie = dv.tap("ptap", 3.0, tgo=False)
    bb = r.bbox()
    tp = dv.place(cell, tie, 0, snap_up(bb[3] + 1.0))
    _label_all(cv, {**rp, **tp}, {"A": "A", "B": "B", "T": "SUB"})
    sch = Subckt(name, ("A", "B", "SUB"), (Res("R1", "A", "B", "SUB", kind, w * 1e-6, l * 1e-6),))
    return TestCell(cell, sch)


def wrong_res_cell() -> TestCell:
    good = resistor_cell("rppd")
    sch = Subckt(good.cell.name, good.schematic.ports, (Res("R1", "A", "B", "SUB", "rppd", 1e-6, 6e-6),))
    return TestCell(good.cell, sch, must_match=False)


def mim_cell(w=5.0, l=4.0) -> TestCell:
    name = "tc_cmim"
    cell = gdstk.Cell(name)
    cv = dv.Canvas(cell)
    cp = dv.place(cell, dv.mim_cap(w, l), 0, 0)
    dv.pin(cv, "TopMetal1", "PLUS", cp["PLUS"].box)
    # bottom-plate label on the Metal5 rim outside the MIM
    mb = cp["MINUS"].box
    dv.pin(cv, "Metal5", "MINUS", (mb[0], mb[1], mb[2], mb[1] + rule("MIM.c")))
    sch = Subckt(name, ("PLUS", "MINUS"), (Cap("C1", "PLUS", "MINUS", w * 1e-6, l * 1e-6),))
    return TestCell(cell, sch)


def wrong_mim_cell() -> TestCell:
    good = mim_cell()
    sch = Subckt(good.cell.name, good.schematic.ports, (Cap("C1", "PLUS", "MINUS", 6e-6, 4e-6),))
    return TestCell(good.cell, sch, must_match=False)


def routing_cell() -> TestCell:
    """Wires and via stacks: Metal1 to Metal3, Metal1 to TopMetal1."""
    cell = gdstk.Cell("tc_routing")
    cv = dv.Canvas(cell)
    dv.wire(cv, "Metal1", [(0, 0), (4, 0), (4, 3)], 0.3)
    dv.via_stack(cv, "Metal1", "Metal3", (3.7, 2.7, 4.3, 3.3))
    dv.wire(cv, "Metal3", [(4, 3), (8, 3)], 0.3)
    dv.via_stack(cv, "Metal1", "TopMetal1", (10, 0, 12, 2))
    dv.wire(cv, "TopMetal1", [(11, 1), (11, 8)], 1.64)
    for m in ("Metal1", "Metal3"):
        dv.pin(cv, m, f"N_{m}", (0, -0.15, 0.5, 0.15) if m == "Metal1" else (7.5, 2.85, 8.0, 3.15))
    return TestCell(cell)


def planted_spacing_cell() -> TestCell:
    """Two Metal1 bars 0.10 um apart (M1.b is 0.18 um): DRC must flag it."""
    cell = gdstk.Cell("tc_planted_m1b")
    cv = dv.Canvas(cell)
    cv.rect("Metal1", (0, 0, 2, 0.3))
    cv.rect("Metal1", (0, 0.4, 2, 0.7))
    return TestCell(cell, drc_clean=False)


def _with_tap(name: str, dev: dv.Device, kind: str, labels: dict[str, str]) -> gdstk.Cell:
    """A generated device above a tie strip of its bulk (ptap for NMOS, ntap for PMOS, one
    NWell over both), one ThickGateOx over all, ports labelled as `labels` says (port -> net;
    'T' is the tie)."""
    cell = gdstk.Cell(name)
    cv = dv.Canvas(cell)
    ports = dv.place(cell, dev, 0, 0)
    core = dv.union(*(b for n in ("Activ", "GatPoly", "Metal1", "Metal2", "pSD") for b in dv._layer_boxes(dev.cell, n)))
    tie = dv.tap("ptap" if kind == dv.NMOS else "ntap", dv.width(core))
    ty = dv.snap_down(core[1] - rule("M1.e") - 0.3 - tie.ports["T"].box[3])
    tports = dv.place(cell, tie, dv.snap_down(core[0]), ty)
    tb = dv.shift(tie.bbox(), dv.snap_down(core[0]), ty)
    _tgo_over(cv, dev.bbox(), tb)
    if kind == dv.PMOS:
        nw = dv._layer_boxes(dev.cell, "NWell") + dv._layer_boxes(tie.cell, "NWell")
        cv.rect("NWell", dv.union(*nw[:-1], dv.shift(nw[-1], dv.snap_down(core[0]), ty)))
    _label_all(cv, {**ports, **tports}, labels)
    return cell


def pair_cell(kind: str, w: float, l: float, ng: int, shared_gate: bool) -> TestCell:
    """An interdigitated pair over its tie; schematic: two devices with a common source."""
    d = dv.mos_pair(kind, w, l, ng, shared_gate)
    name = "tc_" + d.cell.name
    gates = {"G": "G"} if shared_gate else {"GA": "GA", "GB": "GB"}
    cell = _with_tap(name, d, kind, {"DA": "DA", "DB": "DB", "S": "S", "T": "B", **gates})
    ga, gb = ("G", "G") if shared_gate else ("GA", "GB")
    sch = Subckt(name, ("DA", "DB", "S", "B") + tuple(gates.values()),
                 (Mos("MA", "DA", ga, "S", "B", kind, w * 1e-6, l * 1e-6, ng), Mos("MB", "DB", gb, "S", "B", kind, w * 1e-6, l * 1e-6, ng)))
    return TestCell(cell, sch)


def strapped_cell(kind: str = dv.PMOS, w: float = 10.0, l: float = 0.4, ng: int = 4, gate_side: str = "top") -> TestCell:
    d = dv.mos_strapped(kind, w, l, ng, gate_side)
    name = "tc_" + d.cell.name
    cell = _with_tap(name, d, kind, {"D": "D", "S": "S", "G": "G", "T": "B"})
    sch = Subckt(name, ("D", "G", "S", "B"), (Mos("M1", "D", "G", "S", "B", kind, w * 1e-6, l * 1e-6, ng),))
    return TestCell(cell, sch)


def gate_cap_cell(w: float = 8.0, l: float = 2.0, cols: int = 2, rows: int = 2) -> TestCell:
    d = dv.gate_cap(w, l, cols, rows)
    name = "tc_" + d.cell.name
    cell = gdstk.Cell(name)
    cv = dv.Canvas(cell)
    ports = dv.place(cell, d, 0, 0)
    _label_all(cv, ports, {"G": "G", "B": "B"})
    sch = Subckt(name, ("G", "B"), (Mos("C1", "B", "G", "B", "B", dv.NMOS, w * 1e-6, l * 1e-6, cols * rows),))
    return TestCell(cell, sch)


def resistor_string_cell(kind: str = "rhigh", w: float = 0.5, l_seg: float = 4.0, n: int = 3) -> TestCell:
    """A folded resistor string; the schematic is ONE resistor of the summed length."""
    d = dv.resistor_string(w, l_seg, n, kind)
    name = "tc_" + d.cell.name
    cell = gdstk.Cell(name)
    cv = dv.Canvas(cell)
    rp = dv.place(cell, d, 0, 0)
    tp = dv.place(cell, dv.tap("ptap", 3.0, tgo=False), 0, snap_up(d.bbox()[3] + 1.0))
    _label_all(cv, {**rp, **tp}, {"N0": "A", f"N{n}": "B", "T": "SUB"})
    sch = Subckt(name, ("A", "B", "SUB"), (Res("R1", "A", "B", "SUB", kind, w * 1e-6, n * l_seg * 1e-6),))
    return TestCell(cell, sch)


def all_cells() -> dict[str, TestCell]:
    """The cells under the DRC top: every generator's test cell and the planted error."""
    cells = [mos_cell(*v) for v in MOS_VARIANTS] + [
        ring_cell("ptap"), ring_cell("ntap"), iso_cell(), tap_cell("ptap"), tap_cell("ntap"),
        resistor_cell("rppd"), resistor_cell("rhigh"), mim_cell(), routing_cell(), nmos_pair_cell("tc_nmos_pair"),
        pair_cell(dv.PMOS, 8.0, 1.0, 2, False), pair_cell(dv.NMOS, 4.0, 2.0, 2, True), strapped_cell(),
        strapped_cell(dv.NMOS, 4.0, 0.45, 2, "bottom"), gate_cap_cell(), resistor_string_cell(), resistor_string_cell("rppd", 0.5, 3.0, 4),
        nmos_pair_cell("tc_nmos_pair_open", gate_wire=False), nmos_pair_cell("tc_nmos_pair_short", drain_short=True),
        planted_spacing_cell()]
    return {c.cell.name: c for c in cells}


def lvs_cases() -> dict[str, TestCell]:
    """LVS case name -> test cell + schematic (cases share layouts when only the schematic differs)."""
    cases = {n: c for n, c in all_cells().items() if c.schematic is not None}
    cases.update({"wrong_w": wrong_size_cell(w=2.5), "wrong_l": wrong_size_cell(l=0.5),
                  "iso_wrong_bulk": iso_cell(bulk_net="VRING"), "iso_without_nbulay": iso_cell(nbulay=False),
                  "wrong_res_l": wrong_res_cell(), "wrong_mim_w": wrong_mim_cell()})
    return cases


def build(out: Path) -> tuple[Path, dict[str, TestCell]]:
    """Write the GDS (DRC cells under TOP, SPACING apart; LVS-only variants as further top
    cells) and one CDL per LVS case."""
    out.mkdir(parents=True, exist_ok=True)
    top = gdstk.Cell(TOP)
    x = 0.0
    for c in all_cells().values():
        (x0, y0), (x1, _) = c.cell.bounding_box()
        top.add(gdstk.Reference(c.cell, (snap_up(x - x0), snap_up(-y0))))
        x = snap_up(x + (x1 - x0) + SPACING)
    cases = lvs_cases()
    extra = {c.cell.name: c.cell for c in cases.values() if not c.in_top}
    gds = out / "layout_tests.gds"
    dv.library([top, *extra.values()]).write_gds(str(gds))
    for name, c in cases.items():
        netlist.write_cdl(out / f"{name}.cdl", f"blquad layout test {name}", [c.schematic])
    return gds, cases


def check(out: Path, jobs: int = 2) -> tuple[verify.DrcResult, dict[str, verify.LvsResult], dict[str, TestCell]]:
    """Build, then one kit DRC run on the top and one kit LVS run per case, `jobs` at a
    time (the DRC alongside the LVS runs); writes out/report.txt."""
    gds, cases = build(out)

    def lvs(name: str) -> verify.LvsResult:
        return verify.run_lvs(gds, out / f"{name}.cdl", cases[name].cell.name, out / "lvs" / name)

    with ThreadPoolExecutor(jobs) as ex:
        drc = ex.submit(verify.run_drc, gds, TOP, out / "drc")
        lvs_results = dict(zip(cases, ex.map(lvs, cases)))
        drc_result = drc.result()
    verify.write_report(out / "report.txt", drc_result, lvs_results,
                        {n: c.must_match for n, c in cases.items()})
    return drc_result, lvs_results, cases


if __name__ == "__main__":       # python -m blquad.layout.testcells [out_dir]
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/tests").resolve()
    check(out)
    print((out / "report.txt").read_text(), end="")
    for name in ("tc_nmos_w2_l0p45_ng2_gt_d0", "tc_pmos_w2_l0p4_ng2_gt_d0", "tc_isonmos", "tc_rppd", "tc_cmim"):
        verify.render_png(out / "layout_tests.gds", name, out / "png" / f"{name}.png")
