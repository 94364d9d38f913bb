import math
import pathlib

import numpy as np
import pytest

from pictil import measure, noise, noise_bench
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


def test_sensitivity_sorts_kicks_and_wraps_the_cycle():
    sensitivity = noise.sensitivity([0.6, 0.1, 0.85, 0.35], [-1.0, 2.0, 0.0, 1.0])
    assert sensitivity.phases == pytest.approx([0.1, 0.35, 0.6, 0.85])
    assert sensitivity.values == pytest.approx([2.0, 1.0, -1.0, 0.0])
    assert sensitivity.at(np.array([0.225, 0.475, 1.35])) == pytest.approx([1.5, 0.0, 1.0])
    # halfway from the last kick (0.85) to the first one of the next cycle (1.1)
    assert sensitivity.at(np.array([0.975, -0.025])) == pytest.approx([1.0, 1.0])


@pytest.mark.parametrize("phases, values", [
    ([0.1, 0.35, 0.6], [2.0, 1.0, -1.0]),
    ([0.1, 0.35, 0.6, 0.85], [2.0, np.nan, -1.0, 0.0]),
    ([0.1, np.nan, 0.6, 0.85], [2.0, 1.0, -1.0, 0.0]),
    ([0.1, 0.35, 0.6, 0.85], [2.0, 1.0, -1.0]),
])
def test_too_few_unequal_or_non_finite_kicks_fail(phases, values):
    with pytest.raises(NoiseError):
        noise.sensitivity(phases, values)


# LOCKED DIVIDER AND BUDGET

def test_injection_lock_leaves_a_high_pass_at_its_pole():
    pole = 2 * math.pi * 1e6
    at = np.array([1e4, 1e6, 1e8])
    free = np.array([4e-10, 4e-14, 4e-18])
    locked = noise.injection_locked(free, at, pole)
    assert locked[0] == pytest.approx(4e-10 * 1e-4, rel=1e-3)
    assert locked[1] == pytest.approx(2e-14, rel=1e-9)
    assert locked[2] == pytest.approx(4e-18, rel=1e-3)


def test_budget_adds_sources_in_power():
    at = noise.offsets()
    width = noise.BAND[1] - noise.BAND[0]
    carrier = 6.4e9
    spectra = {"pump": np.full(at.size, 9e-16), "vco": np.full(at.size, 16e-16)}
    shares, total = noise.budget(at, spectra, carrier)
    scale = math.sqrt(width) / (2 * math.pi * carrier)
    assert shares["pump"] == pytest.approx(3e-8 * scale, rel=1e-9)
    assert shares["vco"] == pytest.approx(4e-8 * scale, rel=1e-9)
    assert total == pytest.approx(5e-8 * scale, rel=1e-9)


def test_budget_of_a_garbled_or_empty_source_fails():
    at = noise.offsets()
    psd = np.full(at.size, 1e-15)
    psd[7] = np.nan
    with pytest.raises(NoiseError):
        noise.budget(at, {"pump": np.full(at.size, 1e-15), "vco": psd}, 6.4e9)
    with pytest.raises(NoiseError):
        noise.budget(at, {}, 6.4e9)


# NOISE BENCH

VCO_HZ = 6.4e9


def test_pushing_is_the_phase_ramp_after_the_tail_step():
    period = 1 / VCO_HZ
    edges = period * np.arange(200)
    start = edges[60] + period / 3
    rate, current = 2e-4, 1e-6
    # a 0.3 ps jump that settles within the cycles left out, then a steady lag
    cycles = np.maximum((edges - start) / period, 0.0)
    delays = np.where(edges > start, rate * (edges - start) + 3e-13 * (1 - 0.3 ** cycles), 0.0)
    expected = -2 * math.pi / period * rate / current
    assert noise_bench.pushing(edges, delays, start, current, period) == pytest.approx(
        expected, rel=1e-3)
    assert noise_bench.pushing(edges, delays, start, -current, period) == pytest.approx(
        -expected, rel=1e-3)


def test_pushing_fails_short_or_garbled():
    period = 1 / VCO_HZ
    edges = period * np.arange(200)
    delays = 1e-4 * edges
    with pytest.raises(NoiseError):
        noise_bench.pushing(edges, delays, edges[-15], 1e-6, period)
    with pytest.raises(NoiseError):
        noise_bench.pushing(edges, delays, edges[60], 0.0, period)
    delays[150] = np.nan
    with pytest.raises(NoiseError):
        noise_bench.pushing(edges, delays, edges[60], 1e-6, period)


def sensitivity_run(cycles=30):
    """Columns of the sensitivity run's wave file for a clean oscillator: time, both
    differential outputs, then outp, outn, tail and the ILFD output."""
    t = np.arange(0, cycles / VCO_HZ, 1 / (VCO_HZ * 400))
    phase = 2 * math.pi * VCO_HZ * t
    outp, outn = 0.9 + 0.35 * np.sin(phase), 0.9 - 0.35 * np.sin(phase)
    tail = 0.2 + 0.05 * np.cos(2 * phase)
    ilfd = 0.6 * np.sin(phase / 2)
    data = np.column_stack([t, outp - outn, outp - outn, outp, outn, tail, ilfd])
    return data, measure.crossings(t, data[:, 1], 0.0, "rise")


def test_cycle_reads_frequency_amplitudes_and_points():
    data, edges = sensitivity_run()
    frequency, amplitude, ilfd, levels = noise_bench.cycle(data, edges)
    assert frequency == pytest.approx(VCO_HZ, rel=1e-6)
    assert amplitude == pytest.approx(0.7, rel=1e-4)
    assert ilfd == pytest.approx(0.6, rel=1e-4)
    quarter = noise_bench.POINTS // 4
    assert levels["outp"][[0, quarter, 2 * quarter]] == pytest.approx([0.9, 1.25, 0.9], abs=1e-4)
    assert levels["outn"][quarter] == pytest.approx(0.55, abs=1e-4)
    assert levels["tail"][[0, quarter]] == pytest.approx([0.25, 0.15], abs=1e-4)


def test_cycle_fails_short_or_garbled():
    data, edges = sensitivity_run()
    with pytest.raises(NoiseError):
        noise_bench.cycle(data, edges[:21])
    data[np.searchsorted(data[:, 0], edges[-5]), 6] = np.nan
    with pytest.raises(NoiseError):
        noise_bench.cycle(data, edges)


def test_edge_rms_of_white_noise():
    freq = np.logspace(3, 9, 13)
    psd = np.full(freq.size, 4e-16)
    expected = math.sqrt(4e-16 * (1e9 - 1e3)) / 2e9
    assert noise_bench.edge_rms(freq, psd, 2e9) == pytest.approx(expected, rel=1e-9)
    for slope in (0.0, -2e9, np.nan):
        with pytest.raises(NoiseError):
            noise_bench.edge_rms(freq, psd, slope)
    psd[4] = np.nan
    with pytest.raises(NoiseError):
        noise_bench.edge_rms(freq, psd, 2e9)


class Detector:
    """Stand-in for a bench whose detector deck prints one overlap."""

    def __init__(self, overlap_ps):
        self.overlap_ps, self.calls = overlap_ps, []

    def figures(self, deck, params, need, tag):
        self.calls.append((deck, params, need))
        return {"overlap_ps": self.overlap_ps}


def test_detector_overlap_in_seconds_at_zero_skew():
    bench = Detector(41.5)
    assert noise_bench.detector_overlap(bench) == pytest.approx(41.5e-12)
    assert bench.calls == [("pfd.sp", {"case": 2, "tskew": 0}, ["overlap_ps"])]


@pytest.mark.parametrize("overlap_ps", [0.0, -41.5, 2500.0, np.nan])
def test_detector_overlap_out_of_the_half_period_fails(overlap_ps):
    with pytest.raises(NoiseError):
        noise_bench.detector_overlap(Detector(overlap_ps))
