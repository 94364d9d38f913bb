import math

import numpy as np
import pytest

from pictil import measure
from pictil.measure import MeasureError


def sine(freq, stop, steps_per_cycle=50, phase=0.0, amplitude=1.0, offset=0.0):
    t = np.arange(0, stop, 1 / (freq * steps_per_cycle))
    return t, offset + amplitude * np.sin(2 * math.pi * freq * t + phase)


# EDGES

def test_frequency_of_known_sine():
    t, v = sine(6.4e9, 10e-9)
    assert measure.frequency(t, v, 0.0) == pytest.approx(6.4e9, rel=1e-4)


def test_frequency_is_not_off_by_two():
    t, v = sine(3.2e9, 10e-9)
    assert measure.frequency(t, v, 0.0) == pytest.approx(3.2e9, rel=1e-4)


def test_rise_and_fall_are_not_swapped():
    t = np.array([0, 1, 2, 3, 4.0])
    v = np.array([0, 1, 1, 0, 0.0])
    assert measure.crossings(t, v, 0.5, "rise") == pytest.approx([0.5])
    assert measure.crossings(t, v, 0.5, "fall") == pytest.approx([2.5])


def test_duty_of_known_pulse():
    t = np.linspace(0, 10, 10001)
    v = ((t % 1.0) < 0.3).astype(float)
    assert measure.duty(t, v, 0.5) == pytest.approx(0.3, abs=2e-3)


def test_too_few_crossings_fail():
    t, v = sine(1e9, 2e-9)
    with pytest.raises(MeasureError):
        measure.frequency(t, v, 0.0)


def test_garbled_waveforms_fail():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1], [0, 1, 2], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 2], [0, float("nan"), 0], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 2], [0, 1, 0], 0.5, edge="up")


# COUNTS

def loop_edges(slip=0, vco_period=1 / 6.4e9, skew=0.3e-9):
    vco = np.arange(0, 260e-9, vco_period)
    fb = vco[31::32] + 20e-12
    if slip:
        # one VCO cycle swallowed by the divider after the 20th feedback edge
        fb = np.concatenate([fb[:20], vco[31 + 20 * 32 + slip::32][: fb.size - 20] + 20e-12])
    ref = fb[1:] - skew
    return vco, ref, fb


def test_count_error_zero_in_lock():
    vco, ref, fb = loop_edges()
    assert measure.count_error(vco, ref, fb) == 0


def test_count_error_sees_one_slipped_cycle():
    vco, ref, fb = loop_edges(slip=1)
    assert measure.count_error(vco, ref, fb) == 1


def test_count_error_is_independent_of_alignment():
    for skew in (0.01e-9, 0.1e-9, 2.4e-9, 4.9e-9):
        vco, ref, fb = loop_edges(skew=skew)
        assert measure.count_error(vco, ref, fb) == 0


def test_count_error_with_feedback_just_ahead_of_reference():
    vco, ref, fb = loop_edges(skew=-3e-12)
    assert measure.count_error(vco, ref, fb) == 0
    # ahead at the first edge and behind at the last: still no slip
    ref = ref.copy()
    ref[40:] += 6e-12
    assert measure.count_error(vco, ref, fb) == 0


def test_count_error_needs_enough_edges():
    vco, ref, fb = loop_edges()
    with pytest.raises(MeasureError):
        measure.count_error(vco, ref[:30], fb)
    with pytest.raises(MeasureError):
        measure.count_error(vco[: vco.size // 2], ref, fb)


def test_phase_error_sign():
    ref = np.arange(10) * 5e-9
    assert measure.phase_errors(ref, ref + 200e-12, 5e-9)[0] == pytest.approx(200e-12)
    assert measure.phase_errors(ref, ref - 200e-12, 5e-9)[0] == pytest.approx(-200e-12)


def test_correction_sign_both_ways():
    shrinking = 200e-12 * 0.8 ** np.arange(10)
    growing = 200e-12 * 1.2 ** np.arange(10)
    assert measure.correction_sign(shrinking) == 1
    assert measure.correction_sign(growing) == -1
    assert measure.correction_sign(-shrinking) == 1
    with pytest.raises(MeasureError):
        measure.correction_sign(shrinking[:3])
    with pytest.raises(MeasureError):
        measure.correction_sign(np.zeros(10))


# SPANS AND BANDS

def test_two_disjoint_ranges_leave_a_gap():
    ranges = [(6.20, 6.38), (6.42, 6.60)]
    assert measure.covered_span(ranges, 6.4) is None
    assert measure.covered_span(ranges, 6.3) == (6.20, 6.38)
    assert measure.covered_span(list(reversed(ranges)), 6.5) == (6.42, 6.60)


def test_overlapping_ranges_join():
    assert measure.covered_span([(6.3, 6.5), (6.1, 6.35), (6.48, 6.7)], 6.4) == (6.1, 6.7)


def test_garbled_ranges_fail():
    with pytest.raises(MeasureError):
        measure.merge([(6.5, 6.3)])
    with pytest.raises(MeasureError):
        measure.merge([(6.3, float("inf"))])


def bands_of(mids, low, high):
    return [(m - low, m, m + high) for m in mids]


def test_overlap_of_known_bands():
    bands = bands_of([6.2, 6.1, 6.0], 0.06, 0.07)
    assert measure.overlap_steps(bands) == pytest.approx(0.3, rel=1e-6)


def test_overlap_picks_the_worst_pair_in_either_order():
    bands = [(6.24, 6.3, 6.37), (6.04, 6.1, 6.17), (5.94, 6.0, 6.07)]
    worst = (6.17 - 6.24) / 0.2
    assert measure.overlap_steps(bands) == pytest.approx(worst)
    assert measure.overlap_steps(list(reversed(bands))) == pytest.approx(worst)


def test_overlap_of_a_band_out_of_order_is_negative():
    # bit 4 at half weight: code 16 lands seven steps above code 15
    mids = [7.0 - 0.03 * code for code in range(16)]
    mids += [7.0 - 0.03 * (code - 8) for code in range(16, 32)]
    bands = bands_of(mids, 0.05, 0.05)
    assert measure.overlap_steps(bands) < -6


def test_reach_picks_the_worst_band_in_either_order():
    bands = [(6.0, 6.05, 6.12), (6.08, 6.1, 6.2)]
    assert measure.reach(bands) == pytest.approx((0.02, 0.07))
    assert measure.reach(list(reversed(bands))) == pytest.approx((0.02, 0.07))


def test_non_monotone_band_fails():
    with pytest.raises(MeasureError):
        measure.reach([(6.1, 6.0, 6.2), (6.2, 6.3, 6.4)])
    with pytest.raises(MeasureError):
        measure.overlap_steps([(6.0, 6.1, 6.2)])


def test_lock_ranges_from_sweep():
    points = [(5.9, 0), (6.0, 1), (6.1, 1), (6.2, 0), (6.3, 1), (6.4, 1), (6.5, 1), (6.6, 0)]
    assert measure.lock_ranges(points) == [(6.0, 6.1), (6.3, 6.5)]
    assert measure.lock_ranges(list(reversed(points))) == [(6.0, 6.1), (6.3, 6.5)]
    with pytest.raises(MeasureError):
        measure.lock_ranges([])


def test_drift_reserve():
    # band reaches 60 MHz each side, search error 31 MHz, curve moves up 20 MHz
    assert measure.drift_reserve(6400, 6360, 6420, 6480, 31) == pytest.approx(9)
    assert measure.drift_reserve(6400, 6320, 6380, 6440, 31) == pytest.approx(9)
    assert measure.drift_reserve(6400, 6340, 6400, 6460, 31) == pytest.approx(29)


# SPUR

def test_tone_of_known_ripple_with_drift():
    t = np.linspace(0, 50e-9, 20001)
    v = 0.6 + 1e5 * t + 2e-3 * np.sin(2 * math.pi * 200e6 * t + 0.4)
    assert measure.tone(t, v, 200e6, 10e-9, 50e-9) == pytest.approx(2e-3, rel=1e-2)


def test_tone_is_not_off_by_two():
    t = np.linspace(0, 50e-9, 20001)
    v = 1e-3 * np.sin(2 * math.pi * 400e6 * t)
    assert measure.tone(t, v, 200e6, 10e-9, 50e-9) < 1e-5
    assert measure.tone(t, v, 400e6, 10e-9, 50e-9) == pytest.approx(1e-3, rel=1e-2)


def test_spur_of_known_ripple():
    # 1 mV at 200 MHz on 200 MHz/V: beta = 1e-3, sideband beta/2 = -66.0 dBc
    assert measure.spur_dbc(1e-3, 200e6, 200e6) == pytest.approx(20 * math.log10(5e-4))
    with pytest.raises(MeasureError):
        measure.spur_dbc(0.0, 200e6, 200e6)
    with pytest.raises(MeasureError):
        measure.spur_dbc(1e-3, -200e6, 200e6)


def test_bracket_and_bisect_a_step_with_a_flat_part():
    # flat near zero, then the pump's slope: the shape the spur search meets
    def charge(skew):
        return -4.0 if skew < 20e-12 else 0.3e12 * (skew - 24e-12)
    low, high = measure.bracket_zero(charge, 0.0, 25e-12, 200e-12)
    assert charge(low) < 0 < charge(high)
    assert measure.bisect_zero(charge, low, high, 0.1e-12) == pytest.approx(24e-12, abs=0.1e-12)


def test_bracket_finds_a_root_on_the_negative_side():
    low, high = measure.bracket_zero(lambda x: x + 60e-12, 0.0, 25e-12, 200e-12)
    assert low <= -60e-12 <= high


def test_bracket_and_bisect_fail_without_a_sign_change():
    with pytest.raises(MeasureError):
        measure.bracket_zero(lambda x: 1.0, 0.0, 25e-12, 100e-12)
    with pytest.raises(MeasureError):
        measure.bisect_zero(lambda x: 1.0, 0.0, 1.0, 1e-3)
