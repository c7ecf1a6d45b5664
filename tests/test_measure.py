import numpy as np
import pytest

from blquad import measure


def staircase_transfer(vin, th):
    """An ideal inverting 4-level output for thresholds th = (t3, t2, t1)."""
    return 3.0 - sum((vin > t).astype(float) for t in th)


def test_crossings_interpolate_and_keep_direction():
    x = np.linspace(0, 1, 11)
    y = np.where(x < 0.55, 0.0, 1.0)
    assert measure.crossings(x, y, 0.5, "rise") == pytest.approx([0.55])
    assert len(measure.crossings(x, y, 0.5, "fall")) == 0
    with pytest.raises(ValueError):
        measure.crossings(x, y, 0.5, "up")


def test_dc_figures_recover_known_thresholds():
    vin = np.linspace(0, 3, 3001)
    up = staircase_transfer(vin, (0.65, 1.65, 2.65))
    dn = staircase_transfer(vin, (0.33, 1.33, 2.33))
    f = measure.dc_figures(vin, up, vin[::-1], dn[::-1])
    assert f["threshold_rise_3"] == pytest.approx(0.65, abs=2e-3)
    assert f["threshold_fall_1"] == pytest.approx(2.33, abs=2e-3)
    assert f["loop_width_2"] == pytest.approx(0.32, abs=3e-3)
    assert f["loop_ratio_2"] == pytest.approx(1.0, abs=0.02)


def synthetic_triangle(delay, period=1 / 6.7e6, periods=3, rise=(0.65, 1.65, 2.65), fall=(0.33, 1.33, 2.33)):
    t = np.linspace(0, (periods + 0.25) * period, 40001)
    phase = (t % period) / period
    vin = np.where(phase < 0.5, 6 * phase, 6 * (1 - phase))
    state = np.zeros_like(t)     # number of loops tripped, with hysteresis, then delayed
    s = 0
    for i, v in enumerate(vin):
        while s < 3 and v > rise[s]:
            s += 1
        while s > 0 and v < fall[s - 1]:
            s -= 1
        state[i] = s
    vout = 3.0 - np.interp(t - delay, t, state, left=0)
    return t, vin, vout, period


def test_triangle_figures_see_the_delay_as_a_shift():
    t, vin, vout, T = synthetic_triangle(delay=2.5e-9)
    f = measure.triangle_figures(t, vin, vout, T, periods=3)
    assert f["triangle_levels_reached"] == 1.0
    slope = 3 / (T / 2)
    assert f["dyn_threshold_rise_3"] == pytest.approx(0.65 + slope * 2.5e-9, abs=0.01)
    assert f["dyn_threshold_fall_2"] == pytest.approx(1.33 - slope * 2.5e-9, abs=0.01)


def test_triangle_figures_fail_when_a_level_is_missed():
    # the top loop never trips: level 0 is never reached
    t, vin, vout, T = synthetic_triangle(delay=1e-9, rise=(0.65, 1.65, 3.5), fall=(0.33, 1.33, 2.33))
    assert measure.triangle_figures(t, vin, vout, T, periods=3)["triangle_levels_reached"] == 0.0


def test_staircase_figures_measure_the_worst_error_after_settling():
    steps = measure.staircase_steps([(0, 0.0), (250e-9, 1.0), (500e-9, 2.0)], 250e-9)
    t = np.linspace(0, 750e-9, 7501)
    vin = np.interp(t, [0, 250e-9, 251e-9, 500e-9, 501e-9, 750e-9], [0, 0, 1, 1, 2, 2])
    vout = 3 - vin
    vout[(t > 300e-9) & (t < 310e-9)] += 0.03          # a 30 mV bump on level 2 after settling
    vout[(t > 500e-9) & (t < 540e-9)] += 0.5           # inside the 50 ns settling window: ignored
    f = measure.staircase_figures(t, vout, steps)
    assert f["level_error_2"] == pytest.approx(0.03, abs=1e-6)
    assert f["level_error_1"] < 1e-9 and f["level_error_3"] < 1e-9


def test_triangle_threshold_past_the_turning_point_continues_the_ramp():
    # the bottom loop's falling trip comes 20 ns late, after the input has turned at 0 V:
    # the dynamic threshold is the falling ramp continued (below 0 V), not the rising input
    delay = 20e-9
    t, vin, vout, T = synthetic_triangle(delay=delay)
    f = measure.triangle_figures(t, vin, vout, T, periods=3)
    slope = 3 / (T / 2)
    assert f["dyn_threshold_fall_3"] == pytest.approx(0.33 - slope * delay, abs=0.02)
    assert f["dyn_threshold_fall_3"] < 0
    assert f["dyn_threshold_rise_1"] == pytest.approx(2.65 + slope * delay, abs=0.02)
