"""LDO measurement and hand-analysis code on synthetic data with known answers, and bad input."""
import math

import numpy as np
import pytest

from blquad import netlist, pdk
from blquad.ldo import benches as B
from blquad.ldo import netlist as N
from blquad.ldo import sizing as S


def two_pole_loop(f, a0, p1, p2):
    s = 2j * np.pi * f
    return a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def test_loop_margin_of_a_two_pole_loop():
    f = np.logspace(2, 10, 4001)
    a0, p1, p2 = 1e4, 1e3, 20e6
    ugf, pm, a0_db = B.loop_margin(f, two_pole_loop(f, a0, p1, p2))
    # |T(ugf)| = 1 solved exactly for the two-pole loop
    w = np.logspace(6, 8, 200001)
    mag = a0 / np.sqrt((1 + (w / p1) ** 2) * (1 + (w / p2) ** 2))
    u_exact = w[np.argmin(abs(mag - 1))]
    assert ugf == pytest.approx(u_exact, rel=2e-3)
    assert pm == pytest.approx(180 - math.degrees(math.atan(u_exact / p1) + math.atan(u_exact / p2)), abs=0.2)
    assert a0_db == pytest.approx(80 - 10 * math.log10(1 + (f[0] / p1) ** 2), abs=1e-3)


def test_loop_margin_rejects_loops_without_a_crossing():
    f = np.logspace(2, 6, 50)
    with pytest.raises(B.MeasureError):
        B.loop_margin(f, 0.5 * np.ones_like(f, complex))          # never above 0 dB
    with pytest.raises(B.MeasureError):
        B.loop_margin(f[::-1], two_pole_loop(f[::-1], 1e3, 1e3, 1e5))   # decreasing frequencies


def test_step_deviation_finds_signed_peaks():
    th = 100e-9
    t = np.linspace(0, 9 * th, 90001)
    v = np.full_like(t, 2.0)
    dips = [-0.02, 0.01, 0.03, -0.01, -0.2, 0.12, 0.15, -0.1]
    for k, d in enumerate(dips, start=1):             # a 5 ns triangle-shaped excursion per step
        v += d * np.clip(1 - abs(t - (k * th + 5e-9)) / 5e-9, 0, None)
    got = B.step_deviation(t, v, th)
    assert got == pytest.approx(dips, abs=1e-4)
    with pytest.raises(B.MeasureError):
        B.step_deviation(t[: len(t) // 2], v[: len(t) // 2], th)     # waveform too short


def test_settle_after_interpolates_the_entry_into_the_band():
    t = np.linspace(0, 100e-9, 1001)
    v = 1.0 - np.exp(-t / 10e-9)                      # reaches 0.98 at 10 ns * ln 50
    assert B.settle_after(t, v, 0.0, 1.0, 0.02) == pytest.approx(10e-9 * math.log(50), rel=2e-3)
    assert B.settle_after(t, np.zeros_like(t), 0.0, 1.0, 0.02) == math.inf
    with pytest.raises(B.MeasureError):
        B.settle_after(t, v, 1.0, 1.0, 0.02)


def test_dc_figures_on_a_linear_load_line():
    i = np.linspace(-4e-3, 4e-3, 81)
    v = 1.0 + 0.002 - 5.0 * i                           # 2 mV offset, 5 ohm output resistance
    assert B.held_error(i, v, 1.0) == pytest.approx(0.022)
    assert B.load_regulation(i, v) == pytest.approx(-5.0)
    with pytest.raises(B.MeasureError):
        B.held_error(i / 10, v, 1.0)                    # sweep does not reach +-4 mA
    f = np.logspace(2, 9, 71)
    h = 10 ** (-60 / 20) * (1 + 1j * f / 1e5)           # -60 dB, rising above 100 kHz
    assert B.psrr_db(f, h, 1e3) == pytest.approx(60, abs=0.01)
    assert B.psrr_db(f, h, 1e6) == pytest.approx(40, abs=0.1)
    with pytest.raises(B.MeasureError):
        B.gain_at(f, h, 1e10)


def test_ekv_inverse_and_gm():
    wl = (10e-6, 1e-6)
    for i in (1e-7, 1e-5, 1e-3):
        assert S.ids("p", S.vgs_for("p", i, wl), wl) == pytest.approx(i, rel=1e-9)
    i = 1e-5
    dv = 1e-6
    numeric = (S.ids("n", S.vgs_for("n", i, wl) + dv, wl) - i) / dv
    assert S.gm("n", i, wl) == pytest.approx(numeric, rel=1e-3)


def test_analysis_of_the_design_is_consistent():
    for z in (S.LDO_2V0, S.LDO_1V0):
        a = S.analyse(z)
        assert a.i_branch > 0 and a.i_q_pass > 0
        assert z.pass_p[0] >= a.w_pass_p_min and z.pass_n[0] >= a.w_pass_n_min
        assert 30 < a.phase_margin < 90
        assert a.ugf < a.p2                     # dominant-pole loop


def test_bad_sizes_are_refused():
    with pytest.raises(S.SizingError):
        S.analyse(S.LdoSizes(pass_p=(-400e-6, 0.4e-6)))
    with pytest.raises(S.SizingError):
        S.analyse(S.LdoSizes(v_out=3.2))
    with pytest.raises(S.SizingError):
        S.vgs_for("n", 0.0, (1e-6, 1e-6))
    with pytest.raises(pdk.PdkError):
        netlist.Res("R", "a", "b", "vss", "rhigh", 0.2e-6, 10e-6)       # narrower than the kit allows
    with pytest.raises(pdk.PdkError):
        netlist.Res("R", "a", "b", "vss", "rpoly", 1e-6, 10e-6)         # no such resistor
    with pytest.raises(pdk.PdkError):
        netlist.Cap("C", "a", "b", 100e-6, 10e-6)                       # MIM side too long
    with pytest.raises(pdk.PdkError):
        N.ldo("ldo_x", S.LdoSizes(pair=(40e-6, 0.1e-6)))                 # L below the hv minimum


def test_one_generator_two_instances():
    a, b = N.ldo("ldo_2v0", S.LDO_2V0), N.ldo("ldo_1v0", S.LDO_1V0)
    assert a.ports == b.ports == N.LDO_PORTS
    assert [i.name for i in a.items] == [i.name for i in b.items]
    wide = {"SH", "MPP", "MNP", "MB0"}      # drawn in wide fingers (LdoSizes.wide_finger)
    for cell in N.cells():
        for item in cell.items:
            if isinstance(item, netlist.Mos):
                ldo = cell.name in ("ldo_2v0", "ldo_1v0")
                limit = S.LDO_2V0.wide_finger if ldo and item.name in wide else 5e-6
                assert item.w / item.ng <= limit + 1e-12, f"{cell.name}.{item.name} finger wider than {limit}"
                assert abs(item.w / N.GRID - round(item.w / N.GRID)) < 1e-6, f"{cell.name}.{item.name} off grid"


def test_replicas_follow_the_pass_devices():
    """The class-AB replicas are 1/replica_ratio of the pass devices, on the grid, so the
    quiescent current is the replica current times the ratio."""
    z = S.LDO_1V0
    items = {i.name: i for i in N.ldo("ldo_1v0", z).items}
    for rep, full in (("MRP1", "MPP"), ("MRN1", "MNP")):
        assert items[rep].w * z.replica_ratio == pytest.approx(items[full].w, rel=2e-3)


def test_bias_is_nearly_flat_with_rppd():
    """The bias resistor kind decides the current spread from -40 to 125 C (hand model with the
    kit's tc1): rppd keeps it within ~10 %, rhigh would move it by more than 50 %."""
    z = S.LDO_2V0
    assert S.bias_spread(z, "rppd") < 1.1
    assert S.bias_spread(z, "rhigh") > 1.5
    items = {i.name: i for i in N.ldo("ldo_2v0", z).items}
    assert items["RB"].kind == "rppd" and items["RCB"].kind == "rppd"


def test_step_model_follows_its_levers():
    """The time-stepped source-step model: less decoupling, a weaker header or less pass
    current each make the predicted deviation larger."""
    base = S.analyse(S.LDO_1V0).step_1ma
    U = 1e-6
    import dataclasses as dc
    assert S.analyse(dc.replace(S.LDO_1V0, decap_mos=(70 * U, 9.3 * U))).step_1ma > base
    assert S.analyse(dc.replace(S.LDO_1V0, header=(100 * U, 0.4 * U))).step_1ma > base
    assert S.analyse(dc.replace(S.LDO_1V0, replica_ratio=18)).step_1ma > base
    assert 0.1 < base < 0.4


def test_unknown_corner_is_refused():
    with pytest.raises(pdk.PdkError):
        pdk.corner("xx_27C")
    with pytest.raises(pdk.PdkError):
        pdk.Corner("tt", 200)
