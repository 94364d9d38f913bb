import math

import numpy as np
import pytest

from pictil import ilfd_bench as ilfd
from pictil import model_fit
from pictil.ilfd_bench import EdgeSearch, Segment, Trace
from pictil.measure import MeasureError

STEP = ilfd.EDGE_STEP_GHZ


def trace_of(times, phase, segments=None):
    segments = segments or [Segment(1e9 * times[-1] + 1, 6.4, 6.4, 3)]
    return Trace(np.asarray(times, float), np.asarray(phase, float), segments, {})


# DRIVE

def test_input_phase_of_a_step_and_a_ramp():
    segments = [Segment(10, 6.4, 6.4, 3), Segment(10, 6.4, 6.5, 3), Segment(5, 6.6, 6.6, 2)]
    ends = np.array([10e-9, 20e-9, 25e-9])
    assert ilfd.input_phase(segments, ends) == pytest.approx([64.0, 128.5, 161.5])
    assert ilfd.input_frequency(segments, np.array([5e-9, 15e-9, 22e-9])) == pytest.approx(
        [6.4, 6.45, 6.6])


def test_drive_switches_only_the_bits_that_change():
    text = ilfd.drive_text([Segment(10, 6.4, 6.4, 3), Segment(5, 6.4, 6.4, 2)], 0.4)
    bits = {line.split()[0]: line for line in text.splitlines() if line.startswith("vc")}
    assert bits["vc2"].count("{vdd*") == 1
    assert bits["vc1"].count("{vdd*") == 1
    assert "{vdd*1} 1.005000e-08 {vdd*0}" in bits["vc0"]
    assert "0.40000*sin" in text


def test_empty_or_zero_length_drive_fails():
    with pytest.raises(MeasureError):
        ilfd.boundaries([])
    with pytest.raises(MeasureError):
        ilfd.boundaries([Segment(0, 6.4, 6.4, 3)])


# PHASE

def divider(segments, out_freq, stop, steps=40):
    t = np.arange(0, stop, 1 / (out_freq * steps))
    return t, np.sin(2 * math.pi * out_freq * t + 0.3)


def test_phase_holds_at_half_the_input():
    segments = [Segment(20, 6.4, 6.4, 3)]
    t, v = divider(segments, 3.2e9, 20e-9)
    times, phase = ilfd.output_phase(t, v, segments)
    assert np.ptp(phase[5:]) < 1e-4


def test_phase_rises_when_the_output_falls_behind():
    segments = [Segment(20, 6.4, 6.4, 3)]
    t, v = divider(segments, 3.19e9, 20e-9)
    times, phase = ilfd.output_phase(t, v, segments)
    rate = np.polyfit(times, phase, 1)[0]
    assert rate == pytest.approx(0.01e9, rel=0.01)


def test_an_output_at_the_input_frequency_is_not_half():
    segments = [Segment(20, 6.4, 6.4, 3)]
    t, v = divider(segments, 6.4e9, 20e-9)
    times, phase = ilfd.output_phase(t, v, segments)
    assert abs(np.polyfit(times, phase, 1)[0]) > 1e9


def test_too_few_output_cycles_fail():
    segments = [Segment(2, 6.4, 6.4, 3)]
    t, v = divider(segments, 3.2e9, 2e-9)
    with pytest.raises(MeasureError):
        ilfd.output_phase(t, v, segments)


# DECISIONS

def test_ringing_is_held_and_outward_drift_is_not():
    t = np.arange(0, 20e-9, 0.3e-9)
    ringing = 0.004 * np.exp(-t / 20e-9) * np.sin(2 * math.pi * t / 10e-9)
    assert not ilfd.drifts(trace_of(t, ringing), 1, t[-1])
    assert not ilfd.drifts(trace_of(t, ringing), -1, t[-1])
    drift = 3e6 * t
    assert ilfd.drifts(trace_of(t, drift), 1, t[-1])
    assert not ilfd.drifts(trace_of(t, drift), -1, t[-1])
    assert ilfd.drifts(trace_of(t, -drift), -1, t[-1])


def test_slip_and_hold():
    t = np.arange(0, 20e-9, 0.3e-9)
    slip = np.where(t > 12e-9, 0.5, 0.0)
    trace = trace_of(t, slip)
    assert ilfd.slipped(trace, 0, 20e-9)
    assert not ilfd.slipped(trace, 0, 10e-9)
    assert ilfd.held(trace, 10e-9)
    assert not ilfd.held(trace, 14e-9)
    assert not ilfd.held(trace, 40e-9)


# RAMP

def saddle_node(edge, side, rate=0.01, a=5e9, pe=0.05):
    """Phase of an ideal divider under a ramp through its edge, dp/dt = (f - e)/2 + a (p - pe)^2
    at the upper edge and its mirror at the lower one."""
    start = edge - side * 0.1
    segments = [Segment(20 / rate * 0.01 + 20, start, start + side * 0.2, 3)]
    dt = 1e-12
    times, phase, p = [], [], pe - side * math.sqrt(0.1e9 / 2 / a)
    t = 0.0
    stop = segments[0].length * 1e-9
    while t < stop and abs(p) < 5:
        f = float(ilfd.input_frequency(segments, np.array([t]))[0]) * 1e9
        p += dt * side * ((side * (f - edge * 1e9)) / 2 + a * (side * (p - pe)) ** 2)
        if int(t / 3e-10) != int((t + dt) / 3e-10):
            times.append(t)
            phase.append(p)
        t += dt
    return trace_of(times, phase, segments), stop


@pytest.mark.parametrize("side", [1, -1])
def test_ramp_reads_the_edge_of_a_known_divider(side):
    trace, stop = saddle_node(6.5, side)
    slip, estimate = ilfd.ramp_edge(trace, 0, stop)
    assert side * (slip - 6.5) > 0
    assert estimate == pytest.approx(6.5, abs=0.002)


def test_ramp_without_slip_gives_no_edge():
    t = np.arange(0, 20e-9, 0.3e-9)
    trace = trace_of(t, 0.001 * t / 20e-9, [Segment(20, 6.4, 6.6, 3)])
    assert ilfd.ramp_edge(trace, 0, 20e-9) == (None, None)


# BRACKETS

def test_a_closed_bracket_gives_its_locked_end():
    search = EdgeSearch(3, 1, 6.4, 6.5, 6.5 + STEP * 0.9)
    assert search.plan() is None
    assert search.edge == 6.5
    search = EdgeSearch(3, -1, 6.4, 6.2, 6.2 - STEP * 0.9)
    assert search.plan() is None
    assert search.edge == 6.2


def test_plans_step_outward_from_the_locked_end():
    search = EdgeSearch(3, 1, 6.4, 6.45, 6.45 + 3 * STEP)
    assert search.plan() == pytest.approx([6.45 + STEP, 6.45 + 2 * STEP])
    search = EdgeSearch(3, -1, 6.4, 6.2, 6.1)
    points = search.plan()
    assert points == pytest.approx([6.175, 6.15, 6.125])
    search = EdgeSearch(3, 1, 6.3074, 6.3074, 6.3074 + 4.4 * STEP)
    assert search.plan() == pytest.approx([6.3074 + k * STEP for k in (1, 2, 3)])
    search = EdgeSearch(3, -1, 6.4, 6.4, 6.3, decided=True)
    assert search.plan() == pytest.approx([6.3 + 3 * STEP, 6.3 + 2 * STEP, 6.3 + STEP])
    search = EdgeSearch(3, -1, 6.4, 6.4, 6.1, estimate=6.2)
    assert search.plan() == pytest.approx([6.2 + 2 * STEP, 6.2 + STEP, 6.2, 6.2 - STEP])
    search = EdgeSearch(3, 1, 6.4, 6.4, 6.7, estimate=6.6)
    assert search.plan() == pytest.approx([6.6 - STEP, 6.6, 6.6 + STEP])


def test_an_edge_beyond_the_limit_is_the_limit():
    search = EdgeSearch(3, 1, 6.4, 6.79, None, limit=6.8)
    assert search.plan() == pytest.approx([6.79 + STEP, 6.8])
    search.locked = 6.8
    assert search.plan() is None
    assert search.edge == 6.8


def test_warp_moves_a_coarse_reading_up():
    assert ilfd.warp(6.4) > 6.4
    assert ilfd.warp(6.4) - 6.4 == pytest.approx(0.006, abs=0.001)
    assert ilfd.warp(None) is None


# VCO BANDS

class Table:
    """Stand-in for a bench whose vco deck gives a straight band table."""

    def __init__(self, top=7.0, step=-0.033):
        self.vdd, self.top, self.step, self.calls = 1.2, top, step, 0

    def figures(self, deck, params, need, tag):
        self.calls += 1
        band, vctrl = int(params["band"]), float(params["vctrl"])
        return {"freq_ghz": self.top + self.step * band + 0.1 * (vctrl - 0.6),
                "amp_v": 0.4 - 0.02 * band / 31 + 0.01 * vctrl}


@pytest.mark.parametrize("target", [6.4, 6.25, 6.55])
def test_nearest_band_of_a_known_table(target):
    bench = Table()
    band = ilfd.nearest_band(bench, {}, target)
    assert band == round((7.0 - target) / 0.033)
    assert bench.calls <= 5


def test_nearest_band_from_an_earlier_search_reuses_its_runs():
    bench, seen = Table(), {}
    ilfd.nearest_band(bench, seen, 6.25)
    first = bench.calls
    assert ilfd.nearest_band(bench, seen, 6.25) == round(0.75 / 0.033)
    assert bench.calls == first


def test_a_band_table_that_never_reaches_the_target_stops_at_its_end():
    assert ilfd.nearest_band(Table(top=9.0), {}, 6.4) == 31


# CALIBRATION CHOICE

CENTRES = {0: 6.80, 1: 6.62, 2: 6.45, 3: 6.28, 4: 6.11, 5: 5.95, 6: 5.80, 7: 5.66}


def test_calibration_order_of_known_codes():
    order = model_fit.calibration_codes
    assert order(CENTRES, 6.36) == [2, 3, 1]
    assert order(CENTRES, 6.31) == [3, 2, 4]
    assert order(CENTRES, 6.36, pull_ghz=0.0375) == [3, 2, 4]
    assert order(CENTRES, 6.31, pull_ghz=-0.075) == [2, 3, 1]
    assert order(CENTRES, 5.0) == [7, 6, 5]
    assert len(order(CENTRES, 6.4, tries=8)) == 8


def test_calibration_order_does_not_depend_on_the_order_given():
    backwards = dict(reversed(list(CENTRES.items())))
    for target in (6.31, 6.36, 6.52):
        assert (model_fit.calibration_codes(backwards, target) ==
                model_fit.calibration_codes(CENTRES, target))


def test_a_tie_goes_to_the_lower_code():
    centres = {code: 8.0 + code for code in range(8)}
    centres[4], centres[5] = 6.5, 7.0
    assert model_fit.calibration_codes(centres, 6.5, pull_ghz=-0.25)[:2] == [4, 5]
    flipped = dict(reversed(list(centres.items())))
    assert model_fit.calibration_codes(flipped, 6.5, pull_ghz=-0.25)[:2] == [4, 5]


@pytest.mark.parametrize("centres, target", [
    ({}, 6.4),
    ({code: CENTRES[code] for code in range(7)}, 6.4),
    ({**CENTRES, 1: float("nan")}, 6.4),
    ({**CENTRES, 1: None}, 6.4),
    (CENTRES, float("nan")),
])
def test_calibration_order_without_inputs_fails(centres, target):
    with pytest.raises(MeasureError):
        model_fit.calibration_codes(centres, target)


def test_calibration_keeps_the_first_code_that_locks():
    calls = []

    def locks(code):
        calls.append(code)
        return code != 2

    assert ilfd.calibration_code([2, 3, 1], locks) == (3, [2, 3])
    assert calls == [2, 3]
    assert ilfd.calibration_code([3, 2, 1], locks) == (3, [3])


def test_calibration_fails_when_no_code_locks():
    with pytest.raises(MeasureError):
        ilfd.calibration_code([2, 3, 1], lambda code: False)
    with pytest.raises(MeasureError):
        ilfd.calibration_code([], lambda code: True)


def test_band_margin_is_the_nearer_edge():
    assert ilfd.band_margin(6.20, 6.55, 6.30, 6.50) == pytest.approx(0.05)
    assert ilfd.band_margin(6.28, 6.60, 6.30, 6.50) == pytest.approx(0.02)
    assert ilfd.band_margin(6.35, 6.60, 6.30, 6.50) == pytest.approx(-0.05)
    assert ilfd.band_margin(6.20, 6.45, 6.30, 6.50) == pytest.approx(-0.05)


@pytest.mark.parametrize("values", [
    (None, 6.6, 6.3, 6.5),
    (6.2, float("nan"), 6.3, 6.5),
    (6.6, 6.2, 6.3, 6.5),
    (6.2, 6.6, 6.5, 6.3),
])
def test_band_margin_without_good_inputs_fails(values):
    with pytest.raises(MeasureError):
        ilfd.band_margin(*values)


class Stub:
    vdd = 1.2


def stub_run(monkeypatch, starting, edges):
    """Run the bench over stand-ins: lock band 6.33 to 6.49 GHz (6.41 at mid vctrl), the
    codes of CENTRES, codes in `starting` acquire lock at 6.4 GHz, and `edges` gives each
    code's lock range."""
    band = {0.0: 6.33, 0.6: 6.41, 1.2: 6.49}
    measured = []

    def searches(code):
        low = EdgeSearch(code, -1, 6.4, edges[code][0])
        high = EdgeSearch(code, 1, 6.4, edges[code][1])
        low.edge, high.edge = edges[code]
        return low, high

    def walk(bench, swing, centres, home, loads, runs):
        low, high = searches(home)
        return {1: ([high, searches(0)[1]], None, 0), -1: ([low, searches(7)[0]], None, 7)}

    def lock_edges(bench, code, swing, inside, loads, runs=None):
        measured.append(code)
        return edges[code]

    monkeypatch.setattr(ilfd, "lock_band", lambda bench: 13)
    monkeypatch.setattr(ilfd, "vco_point",
                        lambda bench, band_code, vctrl, seen: (band[round(vctrl, 1)], 0.4))
    def free_running(bench, loads, runs):
        runs.append({"stress_v": 1.1})
        return dict(CENTRES)

    monkeypatch.setattr(ilfd, "free_running", free_running)
    monkeypatch.setattr(ilfd, "acquires",
                        lambda bench, code, freq, swing, loads, runs: code in starting)
    monkeypatch.setattr(ilfd, "chain_walk", walk)
    monkeypatch.setattr(ilfd, "decide", lambda *args: None)
    monkeypatch.setattr(ilfd, "lock_edges", lock_edges)
    return ilfd.run(Stub()), measured


EDGES = {code: (centre - 0.18, centre + 0.12) for code, centre in CENTRES.items()}


def test_run_keeps_the_nearest_code_that_locks(monkeypatch):
    out, measured = stub_run(monkeypatch, {1, 2, 3}, EDGES)
    assert out["band_array"] == 2
    assert [out[f"band_candidate{rank}"] for rank in (1, 2, 3)] == [2, 3, 1]
    assert out["band_tries"] == 1
    assert out["band_lock_margin_mhz"] == pytest.approx(60.0)
    assert measured == []


def test_run_takes_no_better_neighbour(monkeypatch):
    out, measured = stub_run(monkeypatch, {1, 3}, EDGES)
    assert out["band_array"] == 3
    assert out["band_tries"] == 2
    assert measured == [3]
    assert (out["band_array_low_ghz"], out["band_array_high_ghz"]) == EDGES[3]
    assert out["band_lock_margin_mhz"] == pytest.approx(1000 * (6.40 - 6.49))
    assert out["cover_low_ghz"] == EDGES[7][0]
    assert out["cover_high_ghz"] == EDGES[0][1]
    assert out["stress_v"] == 1.1
