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
    assert model_fit.search_band(mids.get) == 16
    shifted = {code: mid - 0.011 for code, mid in mids.items()}
    assert model_fit.search_band(shifted.get) == 16
    shifted = {code: mid - 0.025 for code, mid in mids.items()}
    assert model_fit.search_band(shifted.get) == 15


def test_search_tie_keeps_the_fast_band():
    # band 9 reads 512 counts over 512 cycles plus a 12.5 MHz count, band 10 one count under
    mids = {code: 6.4 + 0.0125 * 1.5 - 0.025 * (code - 9) for code in range(32)}
    assert model_fit.search_band(mids.get) == 9


def test_search_at_the_ends_of_the_bank():
    assert model_fit.search_band(lambda code: 9.0 - 0.01 * code) == 31
    assert model_fit.search_band(lambda code: 5.0 - 0.01 * code) == 0


def test_search_error_uses_the_larger_step():
    mids = {13: 6.45, 14: 6.41, 15: 6.38}
    assert model_fit.search_error_ghz(mids, 14) == pytest.approx(0.02 + 0.0125)
    with pytest.raises(MeasureError):
        model_fit.search_error_ghz({14: 6.41}, 14)


def test_calibration_order_below_then_home_then_above():
    assert model_fit.calibration_codes(13) == [2, 3, 4]
    assert model_fit.calibration_codes(2) == [0, 1]
    assert model_fit.calibration_codes(31) == [6, 7]
    assert model_fit.calibration_codes(13, offset=-1) == [1, 2, 3]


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
