"""Block measurements on synthetic waveforms with known answers, the ideal levels, and the
planted fault's netlist."""
import math

import numpy as np
import pytest

from blquad import pdk
from blquad.ldo.benches import MeasureError
from blquad.top import benches as T
from blquad.top import netlist as N


def test_ideal_levels_follow_vdd3():
    c = pdk.Corner("tt", 27, 1.05)
    assert T.ideal(c)["vdd2"] == pytest.approx(2.1)
    assert [T.out_level(v, pdk.Corner()) for v in (0.0, 1.0, 2.0, 3.0)] == [3.0, 2.0, 1.0, 0.0]


def test_startup_time_waits_for_every_rail_and_the_output():
    t = np.linspace(0, 500e-9, 5001)
    en = np.where(t > 100e-9, 3.3, 0.0)
    ramp = lambda t0, tau: np.where(t > t0, 1 - np.exp(-(t - t0) / tau), 0.0)
    rails = {"vdd2": 2.0 * ramp(100e-9, 20e-9), "vdd1": 1.0 * ramp(100e-9, 30e-9)}
    vout = 2.0 * ramp(150e-9, 10e-9)
    got = T.startup_time(t, en, rails, {"vdd2": 2.0, "vdd1": 1.0}, vout, 2.0)
    expect = max(20e-9 * math.log(50), 30e-9 * math.log(50), 50e-9 + 10e-9 * math.log(2.0 / 0.02))
    assert got == pytest.approx(expect, rel=3e-3)
    with pytest.raises(MeasureError):
        T.startup_time(t, np.zeros_like(t) - 1, rails, {"vdd2": 2.0, "vdd1": 1.0}, vout, 2.0)


def test_droop_per_transition_and_steady():
    t = np.linspace(0, 1e-6, 100001)
    rail = np.full_like(t, 2.0)
    rail[t > 600e-9] += 0.005                          # a slow 5 mV shift between edges ...
    dip = lambda t0, a: a * np.clip(1 - abs(t - t0 - 3e-9) / 3e-9, 0, None)
    rail += dip(300e-9, -0.03) + dip(700e-9, 0.02)      # ... and two droops
    assert T.transitions_droop(t, rail, [300e-9, 700e-9]) == pytest.approx(0.03, abs=2e-4)
    assert T.steady_droop(t, rail, 100e-9) == pytest.approx(0.03, abs=2e-4)
    with pytest.raises(MeasureError):
        T.transitions_droop(t, rail, [0.0])
    with pytest.raises(MeasureError):
        T.steady_droop(t, rail, 2e-6)


def test_level_errors_skip_the_transition():
    t = np.linspace(0, 1e-6, 10001)
    vout = np.where(t < 500e-9, 2.0, 1.0) + np.where((t > 500e-9) & (t < 530e-9), 0.5, 0.0)
    errs = T.level_errors(t, vout + 0.004, [0.0, 500e-9], [2.0, 1.0])
    assert errs == pytest.approx([0.004, 0.004], abs=1e-9)


def test_planted_fault_cuts_the_pass_devices_only():
    good, bad = N.BlockSizes(), N.undersized_pass()
    for name in ("ldo_2v0", "ldo_1v0"):
        g, b = getattr(good, name), getattr(bad, name)
        assert b.pass_p[0] == pytest.approx(g.pass_p[0] / 10)
        assert b.pass_n[0] == pytest.approx(g.pass_n[0] / 10)
        assert b.pass_p[0] / b.replica_ratio == pytest.approx(g.pass_p[0] / g.replica_ratio, rel=0.25)
        assert (b.cc, b.decap_mos, b.pair) == (g.cc, g.decap_mos, g.pair)


def test_block_ports_and_instances():
    top = N.top()
    assert top.ports == ("vin", "vout", "en", "vdd33", "vdd3", "vdd2", "vdd1", "vss")
    assert sorted(i.cell for i in top.items) == ["ldo_1v0", "ldo_2v0", "ldo_en", "ldo_ref", "qst"]


# The planted undersized pass device (top.benches.fault) is `make faults`' gate: CI runs it there,
# so no test here repeats that minute of simulation.


def test_off_current_refuses_a_point_with_current_into_gates():
    point = lambda ien: {"i(vdd33)": np.array([-2e-10]), "i(vdd3)": np.array([-1e-11]),
                         "i(vin)": np.array([0.0]), "i(ven)": np.array([ien])}
    assert T.off_current(point(0.0), "ok") == pytest.approx(2.1e-10)
    with pytest.raises(MeasureError, match="did not converge"):
        T.off_current(point(6e-7), "failed op")
