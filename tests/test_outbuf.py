import math
import pathlib

import numpy as np
import pytest

from pictil import outbuf_bench as outbuf
from pictil.measure import MeasureError


class Table:
    """Stand-in for a bench whose vco deck gives a straight band table."""

    def __init__(self):
        self.vdd, self.params = 1.2, []

    def figures(self, deck, params, need, tag):
        self.params.append(params)
        band = int(params["band"])
        return {"freq_ghz": 7.0 - 0.033 * band, "amp_v": 0.3 + 0.001 * band}


def test_vco_points_take_the_nearest_bands_and_their_swings():
    bench = Table()
    bands, swings = outbuf.vco_points(bench)
    assert bands == {6.4: 18, 6.25: 23, 6.55: 14}
    assert swings[6.25] == pytest.approx(0.323)
    assert swings[6.55] == pytest.approx(0.314)
    assert all("ivco" not in params for params in bench.params)


def test_segments_end_on_the_points_and_the_drive_runs_past():
    segments = outbuf.segments_for({6.4: 13, 6.25: 18, 6.55: 9})
    assert [segment.code for segment in segments] == [3, 4, 2]
    assert outbuf.point_ends(segments) == pytest.approx([8e-9, 11e-9, 14e-9])
    assert sum(segment.length for segment in segments) == pytest.approx(14 + outbuf.PAST_NS)


def test_amplitude_steps_at_each_segment_and_holds_after_the_last():
    segments = outbuf.segments_for({6.4: 13, 6.25: 18, 6.55: 9})
    text = outbuf.amplitude(segments, {6.4: 0.3, 6.25: 0.25, 6.55: 0.35})
    assert text.startswith("pwl(time, 0, 0.30000, 8.000000e-09, 0.30000, 8.050000e-09, 0.25000")
    assert text.endswith("1, 0.35000)")


def test_cycle_swings_and_average_of_a_sine():
    ghz = 6.4
    t = np.arange(0, 4e-9, 1e-12)
    v = 0.2 + 0.45 * np.sin(2 * math.pi * ghz * 1e9 * t)
    swings = outbuf.cycle_swings(t, v, ghz, 4e-9)
    assert len(swings) == outbuf.WINDOW_CYCLES
    assert swings == pytest.approx(0.9, rel=1e-3)
    assert outbuf.average(t, v, ghz, 4e-9) == pytest.approx(0.2, abs=1e-3)


def test_a_coarse_wave_gives_no_swing():
    t = np.arange(0, 4e-9, 50e-12)
    with pytest.raises(MeasureError):
        outbuf.cycle_swings(t, np.sin(t * 4e10), 6.4, 4e-9)


# WORST OF THE THREE POINTS

def driven_run(monkeypatch, points):
    """outbuf's run on a made-up driven run: at each point a differential sine of the given
    swing, common mode and supply current, held over its whole segment."""
    bands = {6.4: 18, 6.25: 23, 6.55: 14}
    segments = outbuf.segments_for(bands)
    starts = [0.0] + list(outbuf.point_ends(segments)[:-1])
    t = np.arange(0, outbuf.point_ends(segments)[-1] + 50e-12, 1e-12)
    waves = {name: np.zeros(t.size) for name in ("lo_p", "lo_n", "buf_p", "buf_n", "i(vlo)")}
    waves["time"] = t
    for ghz, start in zip(outbuf.POINTS_GHZ, starts):
        swing, common, supply_ma = points[ghz]
        inside = t >= start
        wave = swing / 4 * np.sin(2 * math.pi * ghz * 1e9 * t[inside])
        waves["lo_p"][inside] = common + wave
        waves["lo_n"][inside] = common - wave
        waves["buf_p"][inside], waves["buf_n"][inside] = 0.8 + wave / 2, 0.8 - wave / 2
        waves["i(vlo)"][inside] = -supply_ma * 1e-3

    monkeypatch.setattr(outbuf, "bias_currents",
                        lambda bench, first: {name: 50.0 for name in outbuf.BIAS_FEEDS})
    monkeypatch.setattr(outbuf, "vco_points",
                        lambda bench: (bands, {ghz: 0.3 for ghz in bands}))
    monkeypatch.setattr(outbuf, "simulate", lambda bench, segments, swing: ({}, waves, []))
    monkeypatch.setattr(outbuf.stress, "peaks", lambda devices, waves, start: {"worst": (1.1,)})
    bench = Table()
    return outbuf.run(bench)


@pytest.mark.parametrize("points, least, worst", [
    ({6.4: (1.2, 0.62, 6.1), 6.25: (0.9, 0.58, 6.3), 6.55: (1.05, 0.66, 6.7)}, 6.25, 6.55),
    ({6.4: (0.9, 0.66, 6.7), 6.25: (1.05, 0.58, 6.3), 6.55: (1.2, 0.62, 6.1)}, 6.4, 6.4),
])
def test_run_takes_the_least_swing_and_the_highest_supply_in_either_order(
        monkeypatch, points, least, worst):
    out = driven_run(monkeypatch, points)
    assert out["swing_min_vpp"] == pytest.approx(points[least][0], rel=1e-3)
    assert out["cm_min_v"] == pytest.approx(0.58, abs=1e-3)
    assert out["cm_max_v"] == pytest.approx(0.66, abs=1e-3)
    assert out["idd_max_ma"] == pytest.approx(points[worst][2], rel=1e-3)
    assert out["power_max_mw"] == pytest.approx(points[worst][2] * 1.2, rel=1e-3)
    assert out["buffer_6g25_vpp"] == pytest.approx(points[6.25][0] / 2, rel=1e-3)


@pytest.mark.parametrize("ghz", [6.4, 6.55])
@pytest.mark.parametrize("field", [0, 1, 2])
def test_run_with_a_non_finite_swing_common_mode_or_supply_fails(monkeypatch, ghz, field):
    points = {6.4: (1.2, 0.62, 6.1), 6.25: (0.9, 0.58, 6.3), 6.55: (1.05, 0.66, 6.7)}
    values = list(points[ghz])
    values[field] = math.nan
    points[ghz] = tuple(values)
    with pytest.raises(MeasureError):
        driven_run(monkeypatch, points)


class Folder:
    """Stand-in for a bench in a relative run folder, whose deck runs write nothing."""

    def __init__(self, path):
        self.dir, self.decks = path, []

    def figures(self, deck, params, need, tag):
        self.decks.append(deck)
        if not deck.is_absolute() or not deck.is_file():
            raise FileNotFoundError(deck)
        return {name: 50.0 for name in need}


def test_a_relative_run_folder_gives_an_absolute_deck(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "cells.spice").write_text(
        ".subckt outbuf inp inn lop lon ibias vdd vss\n"
        "xmtail tail ibias vss vss sg13_lv_nmos w=1u l=0.3u\n.ends\n")
    bench = Folder(pathlib.Path("run"))
    found = outbuf.bias_currents(bench, outbuf.segments_for({6.4: 13, 6.25: 18, 6.55: 9})[:1])
    assert found == {name: 50.0 for name in outbuf.BIAS_FEEDS}
    assert bench.decks == [tmp_path / "run" / "outbuf_driven.sp"]
