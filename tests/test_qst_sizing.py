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
    assert "XC2 vin x2 vdd2 vdd1 qst_schmitt_fault" in text and "XC1 vin x1 vdd3 vdd2 qst_schmitt\n" in text
    with pytest.raises(ValueError, match="unknown qst fault"):
        netlist.cells(sizing.QstSizes(), fault="nonsense")


def test_netlist_has_only_kit_transistors_and_our_cells():
    for c in netlist.cells(sizing.QstSizes()):
        for item in c.items:
            line = item.spice()
            assert line[0] == "X"
            assert line.split()[-1] in netlist.library(sizing.QstSizes()) or "sg13_hv_" in line
