import dataclasses

import numpy as np
import pytest

from blquad.qst import benches, netlist, sizing

U = 1e-6


def test_ekv_fit_recovers_its_own_parameters():
    true = sizing.Ekv(vt0=0.6, n=1.3, i_spec=2e-7, ut=0.0259)
    vgs = np.tile(np.linspace(0.2, 1.1, 46), 2)
    vsb = np.repeat([0.0, 0.5], 46)
    vds = np.ones_like(vgs)
    ids = true.current(1.0, 1.0, vsb + vds, vsb + vgs, vsb, 0.0)
    fit = sizing.fit_ekv(vgs, vsb, vds, ids, 0.0259)
    assert fit.vt0 == pytest.approx(0.6, abs=0.01)
    assert fit.n == pytest.approx(1.3, abs=0.02)


MODELS = {"n": sizing.Ekv(0.585, 1.23, 2.7e-7, 0.0259), "p": sizing.Ekv(0.57, 1.41, 9.1e-8, 0.0259)}


def test_comparator_has_a_loop_and_feedback_widens_it():
    z = sizing.QstSizes()
    vt_r, vt_f = sizing.thresholds(z, MODELS)
    assert 0.5 < vt_r < 0.8 and 0.2 < vt_f < 0.5 and vt_r - vt_f > 0.2
    weak = z.scaled_feedback(0.1)
    wr, wf = sizing.thresholds(weak, MODELS)
    assert (wr - wf) < (vt_r - vt_f) - 0.05


def test_size_feedback_reaches_the_targets():
    z = sizing.size_feedback(MODELS, sizing.QstSizes(p_feedback=(3 * U, 0.4 * U), n_feedback=(5 * U, 0.45 * U)),
                             target=(0.65, 0.34))
    vt_r, vt_f = sizing.thresholds(z, MODELS)
    assert vt_r == pytest.approx(0.65, abs=0.006) and vt_f == pytest.approx(0.34, abs=0.006)


def test_reference_staircase_is_read_from_the_copied_deck():
    pts = benches.reference_staircase()
    assert [v for _, v in pts] == [0, 1, 2, 3, 2, 1, 0]
    assert [round(t * 1e6, 2) for t, _ in pts] == [0, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5]


def test_fault_netlist_shrinks_only_the_middle_feedback(tmp_path):
    sp, _ = netlist.write(sizing.QstSizes(), tmp_path, fault="feedback_2")
    text = sp.read_text()
    assert "XC2 vin x2 vdd2 vdd1 p2 qst_schmitt_fault" in text and "XC1 vin x1 vdd3 vdd2 p1 qst_schmitt\n" in text
    with pytest.raises(ValueError, match="unknown qst fault"):
        netlist.cells(sizing.QstSizes(), fault="nonsense")


def test_netlist_has_only_kit_transistors_and_our_cells():
    for c in netlist.cells(sizing.QstSizes()):
        for item in c.items:
            line = item.spice()
            assert line[0] == "X"
            assert line.split()[-1] in netlist.library(sizing.QstSizes()) or "sg13_hv_" in line


def test_ekv_fit_follows_mobility_reduction_into_strong_inversion():
    true = sizing.Ekv(vt0=0.6, n=1.3, i_spec=2e-7, ut=0.0259, theta=0.3)
    vgs = np.tile(np.linspace(0.2, 1.8, 81), 2)
    vsb = np.repeat([0.0, 0.5], 81)
    vds = np.ones_like(vgs)
    ids = true.current(1.0, 1.0, vsb + vds, vsb + vgs, vsb, 0.0)
    fit = sizing.fit_ekv(vgs, vsb, vds, ids, 0.0259)
    plain = dataclasses.replace(fit, theta=0.0)
    at = lambda m, v: m.current(1.0, 1.0, 1.5, v, 0.0, 0.0)
    assert fit.theta > 0
    assert at(fit, 3.0) == pytest.approx(at(true, 3.0), rel=0.15)      # the 3 V logic and latches
    assert abs(at(plain, 3.0) / at(true, 3.0) - 1) > 0.3


def test_feedback_widths_are_drawable():
    for w in (29.39 * U, 21.3 * U, 4.58 * U, 0.2 * U):
        d = sizing.drawable_width(w)
        n = netlist.fingers(d)
        assert d / n <= 5 * U + 1e-12 and d >= 0.3 * U
        assert abs(d - w) <= max(0.05 * U * n, 0.3 * U - w)


def test_a_turning_input_delays_a_late_flip():
    z = sizing.QstSizes()
    c = sizing.node_capacitance(z, MODELS, sizing.bottom_load(z))
    free = sizing.ramp_threshold(z, MODELS, sizing.SLEW, c, "fall")
    assert sizing.ramp_threshold(z, MODELS, sizing.SLEW, c, "fall", turn=free - 0.02) == free   # turn after the flip
    late = sizing.ramp_threshold(z, MODELS, sizing.SLEW, c, "fall", turn=free + 0.05)
    assert late < free - 0.01            # the returning input drives the flip less and less
    assert sizing.ramp_threshold(z, MODELS, sizing.SLEW / 4, c, "fall") > free      # slower ramp, less overshoot


RAILS = {"vdd3": 1, "vss": 0}


def _conducts(cell, values: dict, rail: str) -> bool:
    """Switch level: is the cell's output y connected to the port `rail` through on devices?"""
    on = [m for m in cell.items if values.get(m.g) == (0 if m.kind == "sg13_hv_pmos" else 1)]
    reach, grew = {rail}, True
    while grew:
        grew = False
        for m in on:
            for a, b in ((m.d, m.s), (m.s, m.d)):
                if a in reach and b not in reach:
                    reach.add(b)
                    grew = True
    return "y" in reach


def _evaluate(cell, inst, nets: dict) -> int:
    """Logic value of a static CMOS cell's output y from its instance's input nets."""
    ports = dict(zip(cell.ports, inst.nodes))
    values = {p: (RAILS[n] if n in RAILS else nets[n]) for p, n in ports.items() if p != "y"}
    top = next(p for p, n in ports.items() if n == "vdd3")
    bottom = next(p for p, n in ports.items() if n == "vss")
    up, down = _conducts(cell, values, top), _conducts(cell, values, bottom)
    assert up != down, f"{inst.name}: contention or floating output for {values}"
    return int(up)


def test_decode_turns_on_exactly_the_switch_of_each_band():
    lib = netlist.library(sizing.QstSizes())
    q = lib["qst"]
    gates = [i for i in q.items if getattr(i, "cell", None) in ("qst_inv_logic", "qst_nand2", "qst_nor2")]
    switches = {m.name: m for m in q.items if m.name.startswith("SW")}
    level = {"SW3": 3, "SW2": 2, "SW1": 1, "SW0": 0}
    for band in range(4):                # vin near 0, 1, 2, 3 V: above `band` of the three loops
        nets = {f"t{k}": int(band >= 4 - k) for k in (1, 2, 3)}
        nets.update({f"t{k}b": 1 - nets[f"t{k}"] for k in (1, 2, 3)})
        pending = list(gates)
        while pending:                   # evaluate in dependency order
            out = lambda g: dict(zip(lib[g.cell].ports, g.nodes))["y"]
            ready = [g for g in pending
                     if all(n in nets or n in RAILS for p, n in zip(lib[g.cell].ports, g.nodes) if p != "y")]
            assert ready, "decode has a loop or an undriven input"
            for g in ready:
                nets[out(g)] = _evaluate(lib[g.cell], g, nets)
                pending.remove(g)
        on = [s for s, m in switches.items() if nets[m.g] == (0 if m.kind == "sg13_hv_pmos" else 1)]
        assert on == [next(s for s, v in level.items() if v == 3 - band)], (band, on)


def test_every_loop_has_one_edge_straight_from_its_comparator():
    q = netlist.library(sizing.QstSizes())["qst"]
    first = {1: "L1", 2: "L2A", 3: "L3"}
    for k, shifter in first.items():
        inst = next(i for i in q.items if i.name == shifter)
        # one of its two inputs is a node of comparator k itself (its output or inner node)
        assert set(inst.nodes[:2]) & {f"x{k}", f"p{k}"}, inst.nodes
