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


@pytest.mark.parametrize("args", [
    (6400, math.nan, 6420, 6480, 31),
    (6400, 6360, 6420, math.nan, 31),
    (6400, 6360, math.nan, 6480, 31),
    (math.nan, 6360, 6420, 6480, 31),
    (6400, 6360, 6420, 6480, math.inf),
])
def test_drift_reserve_of_a_non_finite_frequency_fails(args):
    # a NaN on either side, since min() passes over one that comes second
    with pytest.raises(MeasureError):
        measure.drift_reserve(*args)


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


@pytest.mark.parametrize("freq, start, stop", [
    (200e6, 10e-9, 14e-9),          # under two whole periods
    (200e6, -5e-9, 40e-9),          # starts before the waveform
    (200e6, 10e-9, 60e-9),          # ends after it
    (-200e6, 10e-9, 50e-9),
    (math.nan, 10e-9, 50e-9),
    (200e6, math.nan, 50e-9),
    (200e6, 10e-9, math.inf),
])
def test_tone_outside_its_waveform_or_with_a_garbled_window_fails(freq, start, stop):
    t = np.linspace(0, 50e-9, 20001)
    v = 2e-3 * np.sin(2 * math.pi * 200e6 * t)
    with pytest.raises(MeasureError):
        measure.tone(t, v, freq, start, stop)


def test_tone_of_a_garbled_waveform_fails():
    t = np.linspace(0, 50e-9, 20001)
    v = 2e-3 * np.sin(2 * math.pi * 200e6 * t)
    v[9000] = np.nan
    with pytest.raises(MeasureError):
        measure.tone(t, v, 200e6, 10e-9, 50e-9)
    with pytest.raises(MeasureError):
        measure.tone(t[::-1], v[::-1], 200e6, 10e-9, 50e-9)


def test_spur_of_known_ripple():
    # 1 mV at 200 MHz on 200 MHz/V: beta = 1e-3, sideband beta/2 = -66.0 dBc
    assert measure.spur_dbc(1e-3, 200e6, 200e6) == pytest.approx(20 * math.log10(5e-4))
    with pytest.raises(MeasureError):
        measure.spur_dbc(0.0, 200e6, 200e6)
    with pytest.raises(MeasureError):
        measure.spur_dbc(1e-3, -200e6, 200e6)


def square_current(t, edges, width, level):
    """level for width after each edge, else zero."""
    current = np.zeros_like(t)
    for edge in edges:
        current[(t >= edge) & (t < edge + width)] = level
    return current


def test_cycle_charges_of_known_pulses():
    t = np.linspace(0, 20e-9, 200001)
    current = square_current(t, [3e-9, 8e-9, 13e-9], 0.5e-9, 300e-6)
    charges = measure.cycle_charges(t, current, [3e-9, 8e-9, 13e-9], 1.5e-9, 3.5e-9)
    assert charges == pytest.approx([150e-15] * 3, rel=1e-3)


def test_cycle_charges_keep_the_sign():
    t = np.linspace(0, 10e-9, 100001)
    current = square_current(t, [3e-9], 0.2e-9, -300e-6)
    assert measure.cycle_charges(t, current, [3e-9], 1.5e-9, 3.5e-9)[0] == \
        pytest.approx(-60e-15, rel=1e-3)


def test_cycle_charges_need_the_whole_window():
    t = np.linspace(0, 10e-9, 1001)
    current = np.zeros_like(t)
    with pytest.raises(MeasureError):
        measure.cycle_charges(t, current, [9e-9], 1.5e-9, 3.5e-9)
    with pytest.raises(MeasureError):
        measure.cycle_charges(t, current, [], 1.5e-9, 3.5e-9)
    with pytest.raises(MeasureError):
        measure.cycle_charges(t, current, [float("nan")], 1.5e-9, 3.5e-9)
    with pytest.raises(MeasureError):
        measure.cycle_charges(t, current[:-1], [5e-9], 1.5e-9, 3.5e-9)


def test_charge_line_of_known_zero_and_gain():
    # 0.28 fC per ps (280 uA), zero charge at -4.1 ps
    skews = np.array([-1.2e-12, -0.9e-12, -4.3e-12, -3.8e-12])
    charges = 280e-6 * (skews + 4.1e-12)
    gain, zero = measure.charge_line(skews, charges)
    assert gain == pytest.approx(280e-6, rel=1e-6)
    assert zero == pytest.approx(-4.1e-12, abs=1e-16)


def test_charge_line_zero_on_the_positive_side():
    skews = np.array([2e-12, 6e-12])
    gain, zero = measure.charge_line(skews, 300e-6 * (skews - 5e-12))
    assert zero == pytest.approx(5e-12, abs=1e-16)
    assert gain == pytest.approx(300e-6, rel=1e-6)


def test_charge_line_fails_on_a_swapped_sign():
    skews = np.array([-2e-12, 2e-12])
    with pytest.raises(MeasureError):
        measure.charge_line(skews, -280e-6 * skews)


def test_charge_line_fails_on_garbled_points():
    with pytest.raises(MeasureError):
        measure.charge_line([1e-12], [1e-15])
    with pytest.raises(MeasureError):
        measure.charge_line([1e-12, 1e-12], [1e-15, 2e-15])
    with pytest.raises(MeasureError):
        measure.charge_line([1e-12, 2e-12], [1e-15])
    with pytest.raises(MeasureError):
        measure.charge_line([1e-12, float("nan")], [1e-15, 2e-15])


def edge_pair(coarse_first):
    """Two rising edges at 1 ns and 6 ns, one taken in a 10 ps step and one in a 2 ps step."""
    steps = (10e-12, 2e-12) if coarse_first else (2e-12, 10e-12)
    t = np.concatenate([np.arange(0, 1e-9, 50e-12), [1e-9 - steps[0] / 2, 1e-9 + steps[0] / 2],
                        np.arange(1.1e-9, 6e-9, 50e-12), [6e-9 - steps[1] / 2, 6e-9 + steps[1] / 2],
                        np.arange(6.1e-9, 9e-9, 50e-12)])
    v = np.where((t > 1e-9) & (t < 5e-9) | (t > 6e-9), 1.2, 0.0)
    return t, v


def test_largest_edge_step_in_both_orders():
    for coarse_first in (True, False):
        t, v = edge_pair(coarse_first)
        windows = [(0.5e-9, 1.5e-9), (5.5e-9, 6.5e-9)]
        assert measure.largest_edge_step(t, [v], 0.6, windows) == pytest.approx(10e-12)


def test_largest_edge_step_over_signals_in_both_orders():
    t, _ = edge_pair(True)
    early = np.where(t > 1e-9, 1.2, 0.0)
    late = np.where(t > 6e-9, 1.2, 0.0)
    windows = [(0.5e-9, 1.5e-9), (5.5e-9, 6.5e-9)]
    assert measure.largest_edge_step(t, [early, late], 0.6, windows) == pytest.approx(10e-12)
    assert measure.largest_edge_step(t, [late, early], 0.6, windows) == pytest.approx(10e-12)


def test_largest_edge_step_fails_without_an_edge():
    t, v = edge_pair(True)
    with pytest.raises(MeasureError):
        measure.largest_edge_step(t, [v], 0.6, [(2e-9, 3e-9)])
    with pytest.raises(MeasureError):
        measure.largest_edge_step(t, [v[:-2]], 0.6, [(0.5e-9, 1.5e-9)])
