import numpy as np
import pytest

from pictil import measure, spice, vco_bench
from pictil.measure import MeasureError
from pictil.spice import SimError


def stepped_waves(freqs, step=3e-12, swing=0.4, timing=vco_bench.LEVELS):
    """Tank waveforms that hold each frequency and swing over its level of a run."""
    count = len(freqs)
    stop = timing.lead + count * timing.dwell
    t = np.arange(0, stop + step, step)
    level = np.clip(np.floor((t - timing.lead) / timing.dwell), 0, count - 1).astype(int)
    phase = 2 * np.pi * np.cumsum(np.asarray(freqs)[level]) * step
    amp = np.broadcast_to(np.asarray(swing, dtype=float), (count,))[level]
    return {"time": t, "outp": 1.2 + amp * np.sin(phase), "outn": 1.2 - amp * np.sin(phase)}


class FakeBench:
    vdd = 1.2
    temp = 27.0


# LEVELS

def test_staircase_of_even_and_clamped_levels():
    assert vco_bench.staircase([0.3, 0.6, 0.9]) == {"vfirst": "0.3", "vstep": "0.3", "vlast": "0.9",
                                                    "levels": 3}
    found = vco_bench.staircase(vco_bench.curve_volts(1.14))
    assert (found["vstep"], found["vlast"], found["levels"]) == ("0.1", "1.14", 13)
    assert vco_bench.staircase([0.57])["levels"] == 1


def test_uneven_or_falling_levels_fail():
    for volts in ([0.3, 0.6, 1.0, 1.2], [0.9, 0.6, 0.3], [], [0.3, 0.3], [0.0, 0.1, 0.35]):
        with pytest.raises(MeasureError):
            vco_bench.staircase(volts)


def test_curve_ends_at_the_supply():
    assert vco_bench.curve_volts(1.2) == pytest.approx([0.1 * k for k in range(13)])
    assert vco_bench.curve_volts(1.14)[-2:] == pytest.approx([1.1, 1.14])
    assert vco_bench.curve_volts(1.26)[-2:] == pytest.approx([1.2, 1.26])


def test_level_frequencies_of_known_steps():
    freqs = [6.30e9, 6.35e9, 6.45e9]
    found = vco_bench.level_frequencies(stepped_waves(freqs), [0.3, 0.6, 0.9])
    assert [v for v, _ in found] == [0.3, 0.6, 0.9]
    assert [f for _, f in found] == pytest.approx([6.30, 6.35, 6.45], abs=2e-4)


def test_level_order_is_kept():
    found = vco_bench.level_frequencies(stepped_waves([6.45e9, 6.30e9]), [0.0, 1.2])
    assert [f for _, f in found] == pytest.approx([6.45, 6.30], abs=2e-4)


def test_quick_levels_hold_their_own_windows():
    quick = vco_bench.QUICK
    waves = stepped_waves([6.30e9, 6.35e9, 6.45e9], timing=quick)
    found = vco_bench.level_frequencies(waves, [0.3, 0.6, 0.9], quick)
    assert [f for _, f in found] == pytest.approx([6.30, 6.35, 6.45], abs=2e-4)
    starts = [start for start, _ in vco_bench.windows(3, quick)]
    assert starts == pytest.approx([0.65e-9, 1.55e-9, 2.45e-9])


def test_a_first_level_shorter_than_the_kick_reading_fails():
    short = vco_bench.Timing(lead=0.2e-9, dwell=0.8e-9, settle=0.3e-9)
    with pytest.raises(MeasureError):
        vco_bench.run_levels(FakeBench(), [3], [0.3, 0.6], "vco_sweep", timing=short)


def test_short_or_incomplete_run_fails():
    waves = stepped_waves([6.3e9, 6.4e9])
    with pytest.raises(SimError):
        vco_bench.level_frequencies(waves, [0.3, 0.6, 0.9])
    del waves["outn"]
    with pytest.raises(SimError):
        vco_bench.level_frequencies(waves, [0.3, 0.6])
    flat = stepped_waves([6.3e9, 6.4e9], swing=0.0)
    with pytest.raises(MeasureError):
        vco_bench.level_frequencies(flat, [0.3, 0.6])


# GAIN

def line(slope_ghz, start=6.3):
    return [(v, start + slope_ghz * v) for v in vco_bench.curve_volts(1.2)]


def test_vctrl_and_gain_on_a_straight_curve():
    vctrl, gain = vco_bench.find_vctrl(None, 14, 6.4, curve=line(0.2))
    assert vctrl == pytest.approx(0.5)
    assert gain == pytest.approx(200e6)


def test_target_outside_or_falling_curve_fails():
    with pytest.raises(MeasureError):
        vco_bench.vctrl_at(line(0.05), 6.4)
    with pytest.raises(MeasureError):
        vco_bench.vctrl_at(line(-0.2, 6.5), 6.4)


def test_gain_window_of_a_curved_band():
    rising = [(v, 6.4 + 0.2 * (v - 0.6) + 0.1 * (v - 0.6) ** 2) for v in vco_bench.curve_volts(1.2)]
    low, high, least, most = vco_bench.gain_window(rising, 6.4, 0.02)
    assert (low, high) == pytest.approx((0.4944, 0.6955), abs=1e-3)
    assert least == pytest.approx(1e9 * (0.2 + 0.2 * (low - 0.6)), rel=0.01)
    assert most == pytest.approx(1e9 * (0.2 + 0.2 * (high - 0.6)), rel=0.01)
    falling = [(v, 6.4 + 0.2 * (v - 0.6) - 0.1 * (v - 0.6) ** 2) for v in vco_bench.curve_volts(1.2)]
    low, high, least, most = vco_bench.gain_window(falling, 6.4, 0.02)
    assert least == pytest.approx(1e9 * (0.2 - 0.2 * (high - 0.6)), rel=0.01)
    assert most == pytest.approx(1e9 * (0.2 - 0.2 * (low - 0.6)), rel=0.01)


def test_search_error_takes_the_wider_step():
    bands = [(0, 6.50, 0), (0, 6.46, 0), (0, 6.40, 0)]
    assert vco_bench.search_error(bands, 1) == pytest.approx(0.03 + 0.0125)


# SEARCH

def tries(offset):
    """Tries of a binary search over bands at 6.9 GHz less 33 MHz a code."""
    freq = {b: 6.9 - 0.033 * b + offset for b in range(32)}
    found, low, high = {}, 0, 31
    while high - low > 1:
        code = (low + high) // 2
        found[code] = freq[code]
        low, high = (code, high) if freq[code] > 6.4 else (low, code)
    for code in (low, high):
        found[code] = freq[code]
    return found


def test_search_keeps_the_nearer_end_of_the_bracket():
    found = tries(0.0)
    assert len(found) <= 7
    assert vco_bench.search_result(found) == 15
    assert vco_bench.search_result(tries(0.02)) == 16


def test_search_with_a_missing_try_fails():
    found = tries(0.0)
    del found[15]
    with pytest.raises(SimError):
        vco_bench.search_result(found)
    found = tries(0.0)
    del found[16]
    with pytest.raises(SimError):
        vco_bench.search_result(found)


def test_lock_point_from_levels_near_the_middle(monkeypatch):
    runs = []

    def band_curve(bench, band, volts=None, temp=None):
        runs.append(volts)
        volts = volts or vco_bench.curve_volts(1.2)
        return [(v, 6.3 + 0.2 * v) for v in volts]

    monkeypatch.setattr(vco_bench, "lock_band", lambda bench: 14)
    monkeypatch.setattr(vco_bench, "band_curve", band_curve)
    band, vctrl, gain = vco_bench.lock_point(FakeBench())
    assert (band, vctrl, gain) == (14, pytest.approx(0.5), pytest.approx(200e6))
    assert runs[0] == pytest.approx([0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9])
    assert len(runs) == 1


# STRESS DECK

class FolderBench(FakeBench):
    def __init__(self, folder):
        self.dir = folder


def test_stress_deck_saves_every_device_net(tmp_path):
    (tmp_path / "cells.spice").write_text(spice.leaf_cells())
    path, devices = vco_bench.stress_deck(FolderBench(tmp_path))
    text = path.read_text()
    names = {d.name for d in devices}
    assert {"xvco.xcore_p", "xvco.xvar_hp", "xbuf.xm1", "xilfd.xm5"} <= names
    assert all(d.name.split(".")[0] in vco_bench.STRESS_PATHS for d in devices)
    saves = text[:text.index("\n.control\n")]
    for net in ("v(xvco.tail)", "v(xilfd.gp)", "v(outp)", "v(vctrl)"):
        assert net in saves
    assert text.count("\n.control\n") == 1


# ENABLE

def enable_waves(off_tau=0.5e-9, on_delay=3e-9, on_tau=1e-9, freq_step=20e6, freq_tau=3e-9,
                 fall=4e-9, rise=24e-9, stop=74e-9, step=3e-12, amp=0.7, off_ua=1.5, floor=0.0):
    """An enable run with known envelopes: the swing decays from the fall with off_tau, starts
    on_delay after the rise and grows with on_tau, while the frequency starts freq_step high at
    the rise and relaxes with freq_tau. vcobuf gives 0.7 of the tank, and while off a 3.3 GHz
    residual of floor times its on swing."""
    t = np.arange(0, stop + step / 2, step)
    envelope = np.full(t.size, amp)
    after_fall = t > fall
    envelope[after_fall] = amp * np.exp(-(t[after_fall] - fall) / off_tau)
    after_rise = t > rise
    envelope[after_rise] = 0.0
    grown = t > rise + on_delay
    envelope[grown] = amp * (1 - np.exp(-(t[grown] - rise - on_delay) / on_tau))
    freq = np.full(t.size, 6.4e9)
    freq[after_rise] += freq_step * np.exp(-(t[after_rise] - rise) / freq_tau)
    tank = envelope * np.sin(2 * np.pi * np.cumsum(freq) * step)
    enable = np.interp(t, [fall - 50e-12, fall + 50e-12, rise - 50e-12, rise + 50e-12],
                       [1.2, 0.0, 0.0, 1.2])
    current = np.where((t > fall) & (t < rise), off_ua * 1e-6, 2.8e-3)
    current = current + 5e-6 * np.sin(2 * np.pi * 3.2e9 * t)
    residual = np.where((t > fall) & (t < rise), floor * 0.7 * amp, 0.0)
    buffer = 0.7 * tank + residual * np.sin(2 * np.pi * 3.3e9 * t)
    return {"time": t, "outp": 1.2 + tank / 2, "outn": 1.2 - tank / 2,
            "buf_p": 0.9 + buffer / 2, "buf_n": 0.9 - buffer / 2,
            "vco_en": enable, "i(vsup)": -current}


def test_enable_times_of_known_envelopes():
    found = vco_bench.enable_times(enable_waves(), 1.2)
    assert found["off_ns"] == pytest.approx(0.5 * np.log(100), abs=0.1)
    # the frequency, averaged over 8 cycles and placed at their end, settles last
    assert 9.0 <= found["on_ns"] <= 9.8
    assert found["off_current_ua"] == pytest.approx(1.5, abs=0.3)
    assert found["off_floor_pct"] < 1e-3


def test_enable_floor_of_the_free_running_divider():
    found = vco_bench.enable_times(enable_waves(floor=0.005), 1.2)
    assert found["off_floor_pct"] == pytest.approx(0.5, abs=0.01)
    # the residual adds to or takes from the decaying swing, so the envelope falls to between
    # 1.5 % and 0.5 % of the swing
    assert 0.5 * np.log(100 / 1.5) <= found["off_ns"] <= 0.5 * np.log(100 / 0.5)
    with pytest.raises(MeasureError):
        vco_bench.enable_times(enable_waves(floor=0.015), 1.2)


def test_enable_on_time_takes_the_later_of_amplitude_and_frequency():
    slow_amplitude = vco_bench.enable_times(enable_waves(on_tau=2.5e-9, freq_tau=1e-9), 1.2)
    assert slow_amplitude["on_ns"] == pytest.approx(3 + 2.5 * np.log(50), abs=0.3)
    slow_frequency = vco_bench.enable_times(enable_waves(on_tau=0.5e-9, freq_tau=4e-9), 1.2)
    assert slow_frequency["on_ns"] == pytest.approx(4 * np.log(20 * 1.17), abs=0.4)


def test_enable_off_time_follows_the_decay():
    slow = vco_bench.enable_times(enable_waves(off_tau=1e-9), 1.2)
    assert slow["off_ns"] == pytest.approx(np.log(100), abs=0.1)


def test_enable_run_that_does_not_settle_fails():
    with pytest.raises(MeasureError):
        vco_bench.enable_times(enable_waves(off_tau=4e-9), 1.2)
    with pytest.raises(MeasureError):
        vco_bench.enable_times(enable_waves(on_tau=15e-9), 1.2)


def test_garbled_enable_run_fails():
    waves = enable_waves()
    waves["outp"][5000] = np.nan
    with pytest.raises(MeasureError):
        vco_bench.enable_times(waves, 1.2)
    waves = enable_waves()
    waves["vco_en"] = np.full(waves["time"].size, 1.2)
    with pytest.raises(MeasureError):
        vco_bench.enable_times(waves, 1.2)
    waves = enable_waves()
    del waves["buf_n"]
    with pytest.raises(SimError):
        vco_bench.enable_times(waves, 1.2)


def test_quiet_after_takes_the_last_burst():
    t = np.linspace(0, 10, 10001)
    v = np.where(((t > 2) & (t < 3)) | ((t > 6) & (t < 6.5)), 1.0, 0.001)
    assert measure.quiet_after(t, v, 1.0, 10.0, 0.01, 1.0) == pytest.approx(5.5, abs=2e-3)
    v = np.where(((t > 2) & (t < 2.5)) | ((t > 6) & (t < 7)), 1.0, 0.001)
    assert measure.quiet_after(t, v, 1.0, 10.0, 0.01, 1.0) == pytest.approx(6.0, abs=2e-3)
    assert measure.quiet_after(t, v, 7.5, 10.0, 0.01, 1.0) == 0.0
    with pytest.raises(MeasureError):
        measure.quiet_after(t, v, 1.0, 7.5, 0.01, 1.0)
    with pytest.raises(MeasureError):
        measure.quiet_after(t, v, 1.0, 10.0, float("nan"), 1.0)


def test_average_of_known_waves():
    t = np.linspace(0, 4, 4001)
    assert measure.average(t, 3 * t, 1.0, 3.0) == pytest.approx(6.0)
    assert measure.average(t, 2 + np.sin(2 * np.pi * t), 0.5, 3.5) == pytest.approx(2.0, abs=1e-5)
    with pytest.raises(MeasureError):
        measure.average(t, 3 * t, 3.0, 5.0)
    with pytest.raises(MeasureError):
        measure.average(t, np.where(t > 2, np.nan, 1.0), 1.0, 3.0)
