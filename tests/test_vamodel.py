"""The Verilog-A model (blquad/top/blquad.va, blquad/top/vamodel.py): parameter extraction on
synthetic waveforms with known answers, compilation, the committed model against a fresh
generation, the validation against the schematic, and a wrong model that the validation
must reject."""
import math
import shutil

import numpy as np
import pytest

from blquad.qst import benches as qst_benches
from blquad.top import vamodel as vm

DQ = vm.read_parameters(vm.VA.read_text())["dq"]


# ------------------------------------------------------------------ synthetic waveforms
def transfer(vin, thresholds):
    """Ideal inverting four-level transfer for thresholds (loop 3, loop 2, loop 1)."""
    return 3.0 - sum((vin > t).astype(float) for t in thresholds)


def test_thresholds_and_their_span_dependence_are_recovered():
    a, b = {"r": 0.01, "f": 0.08}, {"r": 0.64, "f": 0.25}
    dc = {}
    for s in vm.SPAN_SCALES:
        vin = np.linspace(0, 3 * s, 3001)
        th = {d: [vm.loop_low(k, s) + a[d] + b[d] * s for k in vm.LOOPS] for d in "rf"}
        up = {"vin": vin, "vout": transfer(vin, th["r"]) * s}
        down = {"vin": vin[::-1], "vout": transfer(vin[::-1], th["f"]) * s}
        dc[s] = (up, down)
    p = vm.extract_thresholds(dc)
    for k in vm.LOOPS:
        for d in "rf":
            assert p[f"vt{d}{k}_a"] == pytest.approx(a[d], abs=3e-3)
            assert p[f"vt{d}{k}_b"] == pytest.approx(b[d], abs=3e-3)


def staircase_output(r: dict, cout: float, c_load: float, delay: float = 3e-9):
    """vout of the reference staircase: each move starts `delay` after its edge and settles
    exponentially through the new level's switch into c_load + cout."""
    t = np.arange(0, 1.75e-6, 5e-12)
    vout = np.full_like(t, 3.0)
    steps = vm.staircase_steps()
    for (_, _, v_prev), (t0, _, v) in zip(steps, steps[1:]):
        frm, to = 3 - v_prev, 3 - v
        tau = r[vm.transition_of(round(frm), round(to))[2]] * (c_load + cout)
        start = t0 + qst_benches.EDGE / 2 + delay
        w = t >= start
        vout[w] = to + (frm - to) * np.exp(-(t[w] - start) / tau)
    return t, vout


def test_switch_resistances_and_output_capacitance_are_recovered():
    r = {"r3_src": 900.0, "r2_src": 2000.0, "r2_snk": 1250.0, "r1_src": 750.0, "r1_snk": 1050.0, "r0_snk": 600.0}
    cout = 40e-15
    p = vm.extract_switches({c: staircase_output(r, cout, c) for c in vm.LOADS})
    for name, value in r.items():
        assert p[name] == pytest.approx(value, rel=0.02)
    assert p["cout"] == pytest.approx(cout, rel=0.05)


def synthetic_trip_events(n, tw, ts, vt, delay, deg=0.0):
    """Ramps at three rates and two steps, their output times made by the model's own trip
    integral (the fit must find n, tw, ts, or deg, back)."""
    events = []
    for slope in (4e6, 12e6, 40e6):                       # V/s
        grid = np.arange(0, 0.5 / slope, vm.DT)
        vin = vt + slope * grid
        t_meas = vm.trip_time(grid, vin - vt, n, tw, ts, 1 - DQ, deg) + delay
        events.append(vm.TripEvent(grid, vin, t_meas, delay, slope / vm.TOL_V))
    for overdrive in (0.3, 0.5):
        grid = np.arange(0, 50e-9, vm.DT)
        vin = np.full_like(grid, vt + overdrive)
        t_meas = vm.trip_time(grid, vin - vt, n, tw, ts, 1 - DQ, deg) + delay
        events.append(vm.TripEvent(grid, vin, t_meas, delay, 1 / (vm.TOL_REL * t_meas)))
    return events


def test_trip_dynamics_are_recovered():
    n, tw, ts, vt = 2.5, 60e-9, 3e-9, 0.65
    found = vm.fit_trip(synthetic_trip_events(n, tw, ts, vt, 0.2e-9), vt, 1.0, 1 - DQ)
    assert found == pytest.approx((n, tw, ts), rel=0.05)


def test_rail_degeneration_is_recovered_and_leaves_the_dc_threshold():
    n, tw, ts, vt, deg = 2.5, 60e-9, 3e-9, 0.65, 0.02
    x = np.linspace(-0.2, 0.5, 701)
    y = vm.degenerated(x, n * vm.UT, deg)
    assert np.all(y[x <= 0] == x[x <= 0]) and np.all(np.diff(y) > 0)
    events = synthetic_trip_events(n, tw, ts, vt, 0.2e-9, deg)
    assert vm.fit_degeneration(events, vt, 1.0, 1 - DQ, n, tw, ts) == pytest.approx(deg, rel=0.05)
    # the same events without degeneration come out earlier: the fit is not a constant
    assert vm.fit_degeneration(synthetic_trip_events(n, tw, ts, vt, 0.2e-9), vt, 1.0, 1 - DQ, n, tw, ts) \
        == pytest.approx(0.0, abs=1e-3)


def test_trip_waits_below_threshold_and_is_later_on_a_faster_ramp():
    grid = np.arange(0, 200e-9, vm.DT)
    assert vm.trip_time(grid, np.full_like(grid, -0.01), 2.5, 60e-9, 3e-9, 1 - DQ) == math.inf
    slow, fast = (vm.trip_time(grid, s * grid, 2.5, 60e-9, 3e-9, 1 - DQ) * s for s in (4e6, 40e6))
    assert fast > slow                                    # overdrive at the trip grows with the rate


def test_enable_parameters_are_recovered_from_their_figures():
    fig = {"on_vdd2": 1.99, "on_vdd1": 0.995, "rout_vdd2": 0.2, "rout_vdd1": 0.25,
           "i_vdd33_on": 230e-6, "i_vdd3_on": 15e-6, "i_vdd33_off": 40e-12, "i_vdd3_off": 8e-12}
    known = {"2": (18e-9, 17e-9, 33e-9), "1": (5e-9, 40e-9, 27e-9), "q": (19e-9, 9e-9, 10e-9)}
    for s, k in vm.RAILS.items():
        t_d, tau, t_off = known[k]
        fig[f"t50_start_{s}"], fig[f"t98_start_{s}"] = vm.start_times(t_d, tau, DQ)
        fig[f"t50_stop_{s}"] = t_off * math.log(2)
    p = vm.extract_block(fig, DQ)
    assert p["gain2"] == pytest.approx(1.99 / vm.VDD3) and p["rout1"] == 0.25 and p["i33_off"] == 40e-12
    for k, (t_d, tau, t_off) in known.items():
        assert (p[f"td{k}"], p[f"tau{k}"], p[f"toff{k}"]) == pytest.approx((t_d, tau, t_off), rel=1e-6)


def test_parameters_round_trip_and_stale_values_are_found():
    text = vm.VA.read_text()
    fresh = vm.write_parameters(text, {"vtr3_b": 0.6601234, "cout": 3.759e-14})
    assert vm.read_parameters(fresh)["vtr3_b"] == 0.6601
    assert vm.stale(fresh, vm.write_parameters(text, {"vtr3_b": 0.6605, "cout": 3.79e-14})) == []
    assert vm.stale(fresh, vm.write_parameters(text, {"vtr3_b": 0.6615, "cout": 3.9e-14})) == ["vtr3_b", "cout"]
    assert vm.stale(fresh, fresh.replace("module blquad", "module other")) != []
    with pytest.raises(KeyError):
        vm.write_parameters(text, {"no_such_parameter": 1.0})


# ------------------------------------------------------------------ with openvaf and ngspice
def test_model_compiles(tmp_path):
    assert shutil.which("openvaf"), "openvaf not on PATH"
    assert vm.compile_model(vm.VA, tmp_path).stat().st_size > 0


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    """The model characterised on the schematic (trigger core and block), written to a
    temporary blquad.va: the committed one is characterised on the extracted block, and the
    flow (`make views`) checks it against that."""
    waves = vm.simulate(*vm.schematic_duts())
    text, reference = vm.generate(waves)
    va = tmp_path_factory.mktemp("va") / "blquad.va"
    va.write_text(text)
    return va, reference


def test_a_fresh_model_matches_what_it_was_characterised_on(schematic):
    va, reference = schematic
    ok, report = vm.validate(reference, va=va)
    print(report)
    assert ok, report


def test_validation_rejects_a_wrong_threshold(schematic):
    """The bottom loop's rising threshold 50 mV high: its DC and dynamic thresholds must fail."""
    va, reference = schematic
    b = vm.read_parameters(va.read_text())["vtr3_b"]
    ok, report = vm.validate(reference, subckts=("qst",), va=va, overrides={"vtr3_b": b + 0.05})
    failing = [line.split()[0] for line in report.splitlines() if line.endswith("FAIL")]
    assert not ok and "threshold_rise_3@1vdd" in failing and "dyn_threshold_rise_3@6.7MHz" in failing
