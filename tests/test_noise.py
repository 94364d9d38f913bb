import math
import pathlib

import numpy as np
import pytest

from pictil import noise
from pictil.noise import NoiseError

CASES = pathlib.Path(__file__).parent / "cases"


# INTEGRAL

def test_flat_spectrum_integrates_to_its_level_times_the_band():
    freq = np.logspace(3, 9, 25)
    psd = np.full(freq.size, 1e-14)
    assert noise.integrate(freq, psd) == pytest.approx(1e-14 * (100e6 - 10e3), rel=1e-9)


def test_one_over_f_squared_spectrum_gives_the_closed_form_jitter():
    # 100 / f^2 rad^2/Hz is -103 dBc/Hz at 1 MHz
    freq = np.logspace(3, 9, 7)
    psd = 100 / freq ** 2
    variance = 100 * (1 / 10e3 - 1 / 100e6)
    assert noise.integrate(freq, psd) == pytest.approx(variance, rel=1e-9)
    carrier = 6.4e9
    assert noise.jitter(freq, psd, carrier) == pytest.approx(
        math.sqrt(variance) / (2 * math.pi * carrier), rel=1e-9)
    assert float(noise.dbc(100 / 1e12)) == pytest.approx(-103.01, abs=0.01)


def test_a_spectrum_short_of_the_band_or_negative_fails():
    freq = np.logspace(5, 9, 5)
    with pytest.raises(NoiseError):
        noise.integrate(freq, np.ones(5))
    freq = np.logspace(3, 9, 5)
    with pytest.raises(NoiseError):
        noise.integrate(freq, np.array([1.0, 1.0, -1.0, 1.0, 1.0]))
    with pytest.raises(NoiseError):
        noise.integrate(freq, np.array([1.0, 1.0, np.nan, 1.0, 1.0]))


# LOOP SHAPING

def second_order():
    """The model's loop with the second capacitor, the sampling delay and the ILFD's pole
    taken out of reach, so that it is the textbook second-order loop."""
    loop = noise.Loop(icp=300e-6, r1=12e3, c1=16e-12, c2=1e-30, kvco=200e6, ilfd_pole=1e18,
                      ndiv=32, fref=1e18)
    natural = math.sqrt(loop.icp * 2 * math.pi * loop.kvco / (2 * math.pi * loop.ndiv * loop.c1))
    damping = loop.r1 * loop.c1 * natural / 2
    return loop, natural, damping


@pytest.mark.parametrize("ratio", [0.01, 0.1, 1.0, 10.0, 100.0])
def test_second_order_loop_shapes_vco_high_pass_and_reference_low_pass(ratio):
    loop, natural, damping = second_order()
    freq = ratio * natural / (2 * math.pi)
    s = 2j * math.pi * freq
    denominator = s ** 2 + 2 * damping * natural * s + natural ** 2
    shaping = loop.shaping(np.array([freq]))
    assert shaping["vco"][0] == pytest.approx(abs(s ** 2 / denominator) ** 2, rel=1e-6)
    expected = abs(loop.ndiv * (2 * damping * natural * s + natural ** 2) / denominator) ** 2
    assert shaping["input"][0] == pytest.approx(expected, rel=1e-6)


def test_second_order_loop_limits():
    loop, natural, _ = second_order()
    low, high = natural / (2 * math.pi) / 1000, natural / (2 * math.pi) * 1000
    shaping = loop.shaping(np.array([low, high]))
    assert shaping["input"][0] == pytest.approx(loop.ndiv ** 2, rel=1e-3)
    assert shaping["input"][1] < 1e-2 * loop.ndiv ** 2
    assert shaping["vco"][0] < 1e-10
    assert shaping["vco"][1] == pytest.approx(1.0, rel=1e-3)


# NGSPICE RESULTS

def test_noise_result_reads_totals_devices_and_cells():
    spectrum = noise.read_noise(CASES / "noise_small.raw")
    assert spectrum.freq == pytest.approx([1e3, 1e6, 1e9])
    assert spectrum.total[0] == pytest.approx(26e-24, rel=1e-6)
    assert sorted(spectrum.devices) == ["n.xcp.xm1.nsg13_lv_nmos", "n.xlpf.xr1.nr1", "rsrc"]
    assert spectrum.cell("xcp") == pytest.approx([9e-24, 4e-24, 1e-24], rel=1e-6)
    assert spectrum.cell("xlpf", "xr1") == pytest.approx([16e-24] * 3, rel=1e-6)
    assert spectrum.gain(1e6) == pytest.approx(10, rel=1e-6)
    with pytest.raises(NoiseError):
        spectrum.cell("xvco")


def test_missing_or_garbled_noise_result_fails():
    with pytest.raises(NoiseError):
        noise.read_noise(CASES / "no_such_noise.raw")
    with pytest.raises(NoiseError):
        noise.read_noise(CASES / "noise_garbled.raw")


@pytest.mark.parametrize("change", [
    ("Plotname: Noise Spectral Density Curves", "Plotname: constants"),
    ("\t4.00000000e-12\n\t4.00000000e-12\n\t1.00000000e-12\n\t5.09901951e-12",
     "\t4.00000000e-12\n\t4.00000000e-12\n\t1.00000000e-12\n\tnan"),
    ("\t3.00000000e-12\n", "\t-3.00000000e-12\n"),
    ("\t1.00000000e-12\n\t5.09901951e-12", "\t1.00000000e-12\n\t9.09901951e-12"),
    ("No. Points: 3", "No. Points: 4"),
])
def test_changed_noise_result_fails_and_never_reads_as_zero(tmp_path, change):
    text = (CASES / "noise_small.raw").read_text()
    assert change[0] in text
    path = tmp_path / "changed.raw"
    path.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(NoiseError):
        noise.read_noise(path)


# EDGES AND THE OSCILLATOR

def test_white_noise_folds_into_the_sampled_edges():
    freq = np.logspace(3, 10, 71)
    level, slope, rate = 1e-16, 1e9, 200e6
    phase = noise.edge_phase(freq, np.full(freq.size, level), slope, rate, np.array([1e6]))
    # |f - k rate| stays inside 10 GHz for k = -49 to 50
    expected = (2 * math.pi * rate / slope) ** 2 * 100 * level
    assert phase[0] == pytest.approx(expected, rel=0.02)


def test_sinusoidal_sensitivity_gives_the_tank_formula():
    charge, current, carrier = 1e-13, 1e-22, 6.4e9
    grid = np.arange(24) / 24
    source = noise.Source("tank", np.sin(2 * math.pi * grid) / charge, np.array([1e3, 1e11]),
                          np.full((24, 2), current))
    at = np.array([1e6])
    found = noise.oscillator_noise([source], carrier, at)["tank"]
    assert found[0] == pytest.approx(
        noise.tank_free_running(current, charge, 1.0, at)[0], rel=1e-9)


def test_kick_shifts_recover_the_sensitivity_and_settling():
    period, cycles, ratio, charge = 156e-12, 6, 0.6, 5e-15
    frequency = 1 / period
    edges = period * np.arange(200)
    kicks = edges[10] + period * (cycles + 0.25) * np.arange(8) + 0.3 * period
    shifts = 1e-3 * np.cos(2 * math.pi * np.arange(8) / 8)
    delays = np.zeros(edges.size)
    for kick, shift in zip(kicks, shifts):
        after = edges > kick
        steps = np.cumsum(after) - 1
        # a jump of half the shift, the rest approached geometrically
        delays += np.where(after, -shift / (2 * math.pi * frequency)
                           * (1 - 0.5 * ratio ** steps), 0.0)
    phases, values, found = noise.kick_shifts(edges, delays, kicks, charge, frequency)
    assert found == pytest.approx(ratio, rel=1e-6)
    assert values == pytest.approx(shifts / charge, abs=1e-6 * 1e-3 / charge)
    assert phases == pytest.approx((0.3 + 0.25 * np.arange(8)) % 1, abs=1e-9)


def test_overlap_window_keeps_its_share_of_white_noise_and_its_square_of_slow_noise():
    duty, rate = 0.05, 200e6
    freq = np.logspace(3, 11, 81)
    white = noise.gated(freq, np.full(freq.size, 1e-22), duty, rate, np.array([1e6]))
    assert white[0] == pytest.approx(duty * 1e-22, rel=0.02)
    slow = np.where(freq < 10e6, 1e-22, 1e-40)
    assert noise.gated(freq, slow, duty, rate, np.array([1e6]))[0] == pytest.approx(
        duty ** 2 * 1e-22, rel=0.01)
