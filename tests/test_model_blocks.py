import math
import types

import numpy as np
import pytest

from pictil import ilfd_bench, model_bench, model_blocks, model_fit, vco_bench
from pictil.measure import MeasureError


def square(t, edges, start_high=False):
    """A 0/1 wave that toggles at each of the given times, with 1 ps ramps."""
    level = np.full(t.shape, 1.0 if start_high else 0.0)
    for edge in sorted(edges):
        ramp = np.clip((t - edge) / 1e-12 + 0.5, 0, 1)
        level = level + (1 - 2 * level) * ramp
    return level


def test_chain_delay_sums_the_hops():
    t = np.arange(0, 20e-9, 0.5e-12)
    period = 1 / 3.2e9
    # the input falls through 1.0 at (k + 0.5) periods and each stage adds its own delay
    dp = 1.0 + 0.4 * np.sin(2 * math.pi * t / period)
    c1_rise = (np.arange(60) + 0.5) * period + 60e-12
    q1 = c1_rise + 40e-12                      # toggles at every c1 rise, first edge falling
    k1 = q1 + 20e-12                           # q1 inverted, so it rises at even edges
    q2 = k1[0::2] + 50e-12
    q3 = q2[0::2] + 50e-12
    q4 = q3[0::2] + 50e-12
    out = q4[0::2] + 70e-12
    waves = {"dp": dp,
             "c1": square(t, np.concatenate([c1_rise, c1_rise + period / 2])),
             "q1": square(t, q1, start_high=True),
             "k1": square(t, k1),
             "q2": square(t, q2),
             "q3": square(t, q3),
             "q4": square(t, q4)}
    levels = {name: 0.5 for name in waves}
    levels["dp"] = 1.0
    levels["out"] = 0.5
    delay = model_blocks.chain_delay(t, waves, levels, square(t, out))
    assert delay == pytest.approx(60e-12 + 40e-12 + 20e-12 + 3 * 50e-12 + 70e-12, abs=1e-12)


def test_chain_delay_fails_without_edges():
    t = np.arange(0, 1e-9, 1e-12)
    flat = np.zeros_like(t)
    waves = {name: flat for name in ("dp", "c1", "q1", "k1", "q2", "q3", "q4")}
    levels = {name: 0.5 for name in waves}
    levels["out"] = 0.5
    with pytest.raises(MeasureError):
        model_blocks.chain_delay(t, waves, levels, flat)
    with pytest.raises(MeasureError):
        model_blocks.chain_delay(t, waves, levels, square(t, [0.5e-9]))


def impedance(freqs, r1, c1, c2):
    s = 2j * math.pi * np.asarray(freqs)
    z = 1 / (s * c2 + s * c1 / (1 + s * r1 * c1))
    return z.real, z.imag


def test_filter_values_known_answer():
    freqs = np.logspace(4, 9, 51)
    r1, c1, c2 = model_blocks.filter_values(freqs, *impedance(freqs, 15.2e3, 13.1e-12, 0.66e-12))
    assert r1 == pytest.approx(15.2e3, rel=1e-3)
    assert c1 == pytest.approx(13.1e-12, rel=1e-3)
    assert c2 == pytest.approx(0.66e-12, rel=1e-3)
    doubled = model_blocks.filter_values(freqs, *impedance(freqs, 15.2e3, 13.1e-12, 1.32e-12))
    assert doubled[2] == pytest.approx(1.32e-12, rel=1e-3)


def test_filter_values_fail_on_garbled_input():
    freqs = np.logspace(4, 9, 51)
    zre, zim = impedance(freqs, 14e3, 14e-12, 0.7e-12)
    with pytest.raises(MeasureError):
        model_blocks.filter_values(freqs[:4], zre[:4], zim[:4])
    zre = zre.copy()
    zre[10] = np.nan
    with pytest.raises(MeasureError):
        model_blocks.filter_values(freqs, zre, zim)
    with pytest.raises(MeasureError):
        model_blocks.filter_values(freqs, np.full(51, 1e3), np.zeros(51))


def test_pump_values_levels_shapes_and_scaling():
    volts = np.linspace(0, 1.2, 25)
    up = [(v, 310.0 if v < 1.1 else 100.0) for v in volts]
    down = [(v, 290.0 if v > 0.1 else 50.0) for v in volts]
    values = model_blocks.pump_values(up, down, 1.2, 0.5, 51e3)
    assert values["iup_ua"][3] == pytest.approx(310)
    assert values["idn_ua"][3] == pytest.approx(290)
    assert values["iup_ua"][0] == pytest.approx(77.5)
    assert values["iup_ua"][7] == pytest.approx(620)
    assert values["up_shape"][1][-1] == pytest.approx(100 / 310)
    assert values["leak_a"] == pytest.approx(0.5e-9)
    with pytest.raises(MeasureError):
        model_blocks.pump_values(up, [(v, 0.0) for v in volts], 1.2, 0.0, 51e3)
    with pytest.raises(MeasureError):
        model_blocks.pump_values(up, down, 1.2, 0.0, -1.0)


def test_ilfd_table_from_one_and_from_two_codes():
    one = model_blocks.ilfd_table({3: (6.2, 6.5)}, step_ghz=-0.15)
    assert one[4] == pytest.approx((6.05, 6.35))
    assert one[0] == pytest.approx((6.65, 6.95))
    two = model_blocks.ilfd_table({3: (6.2, 6.5), 5: (5.9, 6.1)})
    assert two[4] == pytest.approx((6.05, 6.3))
    assert two[7] == pytest.approx((5.6, 5.7))


def test_worst_bandwidth_both_orders():
    assert model_bench.worst_bandwidth([4.2, 3.1, 4.6]) == 3.1
    assert model_bench.worst_bandwidth([3.1, 4.2, 5.0]) == 5.0
    assert model_bench.worst_bandwidth([5.0, 3.1]) == 5.0
    with pytest.raises(ValueError):
        model_bench.worst_bandwidth([])


def test_search_points_span_the_search_error():
    fit = model_fit.nominal()
    mid = model_fit.frequency(fit, 14, 0.6)
    mids = {13: mid + 0.034, 14: mid, 15: mid - 0.032}
    points, error = model_bench.search_points(fit, 14, mids, 0.5)
    assert error == pytest.approx(0.017 + 0.0125)
    assert points["lock"] == 0.5
    assert points["low"] == pytest.approx(0.6 - error / 0.2, abs=1e-4)
    assert points["high"] == pytest.approx(0.6 + error / 0.2, abs=1e-4)


def test_search_points_stop_at_the_measured_end():
    fit = model_fit.nominal()
    fit.bands[14] = (np.array([0.3, 0.9]), np.array([6.38, 6.40]))
    points, _ = model_bench.search_points(fit, 14, {13: 6.45, 14: 6.39, 15: 6.35}, 0.6)
    assert points["low"] == 0.3 and points["high"] == 0.9
    assert fit.notes


def test_first_estimate_prefers_the_fit_then_the_bracket():
    search = ilfd_bench.EdgeSearch(3, 1, 6.4, 6.5, unlocked=6.56, estimate=6.52)
    assert model_blocks.first_estimate(search) == pytest.approx(6.52)
    search = ilfd_bench.EdgeSearch(3, -1, 6.4, 6.2, unlocked=6.16)
    assert model_blocks.first_estimate(search) == pytest.approx(6.18)
    search = ilfd_bench.EdgeSearch(3, 1, 6.4, 6.45)
    assert model_blocks.first_estimate(search) == pytest.approx(6.45)


def test_shifted_codes_keep_the_measured_width_and_pull():
    centres = {2: 6.62, 3: 6.45, 4: 6.30}
    codes = model_blocks.shifted_codes(centres, 3, (6.20, 6.52))
    assert codes[3] == pytest.approx((6.20, 6.52))
    assert codes[2] == pytest.approx((6.37, 6.69))
    assert codes[4] == pytest.approx((6.05, 6.37))


def test_comparison_calibrates_its_own_vco_kick(tmp_path, monkeypatch):
    # a kick left by the transistor loop's VCO runs in the same folder
    bench = types.SimpleNamespace(dir=tmp_path, temp=27.0, vdd=1.2)
    monkeypatch.setitem(vco_bench._kicks, (str(tmp_path), 27.0), 0.018)
    seen = []

    def curve(self, band, volts=None):
        seen.append(vco_bench.kick_params(bench)["calibrate"])
        raise MeasureError("stop after the first VCO run")

    monkeypatch.setattr(model_blocks.Bands, "curve", curve)
    with pytest.raises(MeasureError):
        model_blocks.comparison_fit(bench, 13, 2, 0.6, 0.3)
    assert seen == [1]
