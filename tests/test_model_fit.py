import math

import numpy as np
import pytest

from pictil import model_fit
from pictil.measure import MeasureError


def test_isotonic_pools_a_dip_and_keeps_a_rising_curve():
    assert np.allclose(model_fit.isotonic([1, 3, 2, 4]), [1, 2.5, 2.5, 4])
    assert np.allclose(model_fit.isotonic([1, 2, 3]), [1, 2, 3])
    with pytest.raises(MeasureError):
        model_fit.isotonic([1, float("nan")])
    with pytest.raises(MeasureError):
        model_fit.isotonic([])


def fit_with_band(volts, ghz):
    fit = model_fit.nominal()
    fit.bands[14] = (np.array(volts), np.array(ghz))
    return fit


def test_band_curve_is_monotone_and_flat_beyond_its_ends():
    fit = fit_with_band([0.3, 0.6, 0.9], [6.35, 6.40, 6.43])
    assert model_fit.frequency(fit, 14, 0.6) == pytest.approx(6.40)
    assert model_fit.frequency(fit, 14, 0.0) == pytest.approx(6.35)
    assert model_fit.frequency(fit, 14, 1.2) == pytest.approx(6.43)
    assert model_fit.gain(fit, 14, 1.0) == 0
    grid = np.linspace(0.3, 0.9, 61)
    values = [model_fit.frequency(fit, 14, v) for v in grid]
    assert np.all(np.diff(values) >= 0)


def test_band_gain_known_answer_and_sign():
    fit = model_fit.nominal()
    assert model_fit.gain(fit, 3, 0.6) == pytest.approx(200e6, rel=1e-6)
    rising = fit_with_band([0.0, 1.2], [6.3, 6.54])
    assert model_fit.gain(rising, 14, 0.5) == pytest.approx(200e6, rel=1e-6)


def test_vctrl_at_inverts_the_band_and_refuses_what_it_never_reaches():
    fit = model_fit.nominal()
    mid = model_fit.frequency(fit, 14, 0.6)
    assert model_fit.vctrl_at(fit, 14, mid + 0.02) == pytest.approx(0.7, abs=1e-4)
    assert model_fit.vctrl_at(fit, 14, mid - 0.04) == pytest.approx(0.4, abs=1e-4)
    assert model_fit.vctrl_at(fit, 14, mid + 0.5) is None


def test_band_table_is_dense_with_flat_ends():
    fit = fit_with_band([0.3, 0.6, 0.9], [6.35, 6.40, 6.43])
    volts, ghz = model_fit.table(fit, 14)
    assert volts[0] == pytest.approx(-0.7) and volts[-1] == pytest.approx(1.9)
    assert ghz[0] == ghz[1] and ghz[-1] == ghz[-2]
    assert np.max(np.diff(volts[1:-1])) <= model_fit.GRID + 1e-9


def test_complete_fills_between_and_beyond_measured_codes():
    filled = model_fit.complete({2: np.array([6.0]), 4: np.array([6.2])}, 8, "band")
    assert filled[3][0] == pytest.approx(6.1)
    assert filled[6][0] == pytest.approx(6.4)
    assert filled[0][0] == pytest.approx(5.8)
    with pytest.raises(MeasureError):
        model_fit.complete({}, 8, "band")
    with pytest.raises(MeasureError):
        model_fit.complete({3: np.array([6.0])}, 8, "band")


def test_complete_bands_moves_the_nearest_shape():
    bands = {code: (np.array([0.0, 1.2]), np.array([7.0 - 0.03 * code, 7.24 - 0.03 * code]))
             for code in (10, 12)}
    filled = model_fit.complete_bands(bands, 1.2)
    volts, ghz = filled[11]
    assert np.allclose(ghz, [7.0 - 0.33, 7.24 - 0.33])
    assert len(filled) == 32


def test_counts_known_answer():
    assert model_fit.counts(6.4, 256) == 256
    assert model_fit.counts(6.4 - 0.0001, 256) == 255
    assert model_fit.counts(6.4 + 0.0125, 512) == 513


def test_search_keeps_the_band_nearest_the_target():
    mids = {code: 6.95 - 0.034 * code for code in range(32)}
    reads, band = model_fit.search_reads(mids.get)
    assert [(read.band, read.cycles, read.value) for read in reads] == \
        [(16, 256, 512), (16, 256, 512), (16, 512, 512), (17, 512, 509)]
    assert band == 16
    shifted = {code: mid - 0.025 for code, mid in mids.items()}
    reads, band = model_fit.search_reads(shifted.get)
    assert [read.band for read in reads] == [16, 15, 15, 16]
    assert band == 15


def test_search_jumps_by_the_count_error_and_keeps_the_nearer_of_the_pair():
    # band 16 reads 8 units fast, a jump of three bands; band 19 is 2 MHz slow and band 18
    # 32 MHz fast, and the pair's nearer band is kept whichever side it lies on
    mids = {code: 6.5 - 0.034 * (code - 16) for code in range(32)}
    reads, band = model_fit.search_reads(mids.get)
    assert [read.band for read in reads] == [16, 19, 18, 19]
    assert [read.fast for read in reads] == [True, False, True, False]
    assert band == 19


def test_search_tie_keeps_the_fast_band():
    # band 16 reads 513 over 512 cycles and band 17 reads 511, then the pair comes the other
    # way round, slow band first
    mids = {16: 6.4 + 0.0125 * 1.5, 17: 6.4 - 0.0125 * 0.5}
    reads, band = model_fit.search_reads(lambda code: mids.get(code, 6.4 - 0.034 * (code - 16)))
    assert [(read.band, read.value) for read in reads][-2:] == [(16, 513), (17, 511)]
    assert band == 16
    mids = {16: 6.4 - 0.0125 * 0.5, 15: 6.4 + 0.0125 * 1.5}
    reads, band = model_fit.search_reads(lambda code: mids.get(code, 6.4 - 0.034 * (code - 16)))
    assert [(read.band, read.value) for read in reads][-2:] == [(15, 513), (16, 511)]
    assert band == 15


def test_search_keeps_the_last_band_after_five_long_reads():
    reads, band = model_fit.search_reads(lambda code: 6.5 - 0.002 * (code - 16))
    assert [read.band for read in reads] == [16, 19, 21, 22, 23, 24, 25]
    assert all(read.fast for read in reads)
    assert band == 25


def test_search_at_the_ends_of_the_bank():
    assert model_fit.search_band(lambda code: 9.0 - 0.01 * code) == 31
    assert model_fit.search_band(lambda code: 5.0 - 0.01 * code) == 0


def test_search_error_uses_the_larger_step():
    mids = {13: 6.45, 14: 6.41, 15: 6.38}
    assert model_fit.search_error_ghz(mids, 14) == pytest.approx(0.02 + 0.0125)
    with pytest.raises(MeasureError):
        model_fit.search_error_ghz({14: 6.41}, 14)


def test_calibration_tries_the_nearest_codes_after_the_pull():
    free = {code: 6.95 - 0.135 * code for code in range(8)}
    # 6.41 GHz: code 4 runs free at 6.41, so 37.5 MHz above its injected centre, and code 3
    # (6.545, 97.5 MHz above) is nearer than code 5 (6.275, 172.5 MHz below)
    assert model_fit.calibration_codes(free, 6.41) == [4, 3, 5]
    assert model_fit.calibration_codes(free, 6.41, pull_ghz=0.0) == [4, 3, 5]
    # at 6.46 GHz the pull turns the order: code 3 is 47.5 MHz away and code 4 87.5 MHz
    assert model_fit.calibration_codes(free, 6.46) == [3, 4, 2]
    assert model_fit.calibration_codes(free, 6.46, pull_ghz=0.0) == [4, 3, 5]
    # a tie goes to the lower code, whichever order the codes come in
    tied = {code: 7.0 - 0.125 * code for code in range(8)}
    assert model_fit.calibration_codes(tied, 6.5625, pull_ghz=0.0) == [3, 4, 2]
    backwards = dict(reversed(list(tied.items())))
    assert model_fit.calibration_codes(backwards, 6.5625, pull_ghz=0.0) == [3, 4, 2]


def test_calibration_refuses_a_missing_or_garbled_code():
    free = {code: 6.95 - 0.135 * code for code in range(8)}
    with pytest.raises(MeasureError):
        model_fit.calibration_codes({code: free[code] for code in range(7)}, 6.41)
    with pytest.raises(MeasureError):
        model_fit.calibration_codes({**free, 2: float("nan")}, 6.41)
    with pytest.raises(MeasureError):
        model_fit.calibration_codes(free, float("nan"))


def test_free_running_from_ranges_adds_the_pull_back():
    free = model_fit.free_from_ranges({0: (6.3, 6.5), 1: (6.1, 6.4)})
    assert free[0] == pytest.approx(6.4375) and free[1] == pytest.approx(6.2875)


def test_ilfd_pole_known_answer_and_edge():
    fit = model_fit.nominal()
    fit.ilfd[3] = (6.3, 6.5)
    assert model_fit.ilfd_pole(fit, 3, 6.4) == pytest.approx(math.pi * 0.1e9)
    assert model_fit.ilfd_pole(fit, 3, 6.46) == pytest.approx(math.pi * 0.1e9 * 0.8)
    assert model_fit.ilfd_pole(fit, 3, 6.34) == pytest.approx(math.pi * 0.1e9 * 0.8)
    with pytest.raises(MeasureError):
        model_fit.ilfd_pole(fit, 3, 6.55)


def test_pump_current_is_the_mean_of_up_and_down():
    fit = model_fit.nominal()
    fit.iup_ua[3] = 320.0
    fit.idn_ua[3] = 280.0
    assert model_fit.pump_current(fit, 3, 0.6) == pytest.approx(300e-6)
    assert model_fit.pump_current(fit, 3, 1.2) == pytest.approx(140e-6)
    assert model_fit.pump_current(fit, 0, 0.6) == pytest.approx(75e-6)


def test_complete_bands_from_one_band_uses_the_plans_step():
    filled = model_fit.complete_bands({14: (np.array([0.5, 0.7]), np.array([6.38, 6.42]))}, 1.2)
    assert filled[15][1] == pytest.approx([6.38 + model_fit.BAND_STEP, 6.42 + model_fit.BAND_STEP])
    assert model_fit.BAND_STEP == pytest.approx(-0.03387, abs=1e-5)
