import math
import types

import numpy as np
import pytest

from pictil import coldstart_bench, model_blocks, model_run
from pictil.measure import MeasureError


def test_sign_of_the_closure_error():
    assert coldstart_bench.sign({"closure_error_ps": 120.0}) == 1
    assert coldstart_bench.sign({"closure_error_ps": -3.0}) == -1
    with pytest.raises(MeasureError):
        coldstart_bench.sign({})
    with pytest.raises(MeasureError):
        coldstart_bench.sign({"closure_error_ps": float("nan")})


@pytest.mark.parametrize("first, expect_long", [(36.6, False), (41.9, True), (46.8, True)])
def test_a_late_or_missing_lock_is_run_to_the_end(monkeypatch, first, expect_long):
    stops = []

    def fake(bench, fit, refdelay, stop, tag):
        stops.append(stop)
        return {"lock_time_us": first if stop == coldstart_bench.SHORT else 61.8}

    monkeypatch.setattr(coldstart_bench, "cold_run_to", fake)
    figures = coldstart_bench.cold_run(None, None, 0.0, "run")
    assert (coldstart_bench.STOP in stops) == expect_long
    assert figures["lock_time_us"] == (61.8 if expect_long else first)


def test_aim_moves_the_closure_error_across():
    period = coldstart_bench.PERIOD
    leading = {"closure_error_ps": 1000.0}
    phase = coldstart_bench.aim(math.pi, leading)
    # the edges must come 2.25 ns earlier, a larger angle by 2 pi x 2.25 / 5
    assert phase == pytest.approx((math.pi + 2 * math.pi * 2.25e-9 / period) % (2 * math.pi))
    lagging = {"closure_error_ps": -400.0}
    phase = coldstart_bench.aim(math.pi, lagging)
    assert phase == pytest.approx((math.pi - 2 * math.pi * 1.65e-9 / period) % (2 * math.pi))
    same_side = coldstart_bench.aim(math.pi, lagging, side=-1)
    assert same_side == pytest.approx((math.pi - 2 * math.pi * -0.85e-9 / period) % (2 * math.pi))


def test_port_file_releases_reset_alone():
    lines = coldstart_bench.port_text(200e-9).splitlines()
    assert len(lines) == 2
    first, second = (line.split() for line in lines)
    assert float(first[0]) == 0 and first[1:] == ["0s"] * 14
    assert float(second[0]) == pytest.approx(200.006e-9)
    assert second[1:] == ["1s"] + ["0s"] * 13


def closure_runs(error_at):
    """A fake power-on run from a closure error in ps per start angle, and the tags it ran."""
    tags = []

    def run_at(phase, tag):
        tags.append(tag)
        error = (error_at(phase) + 2500.0) % 5000.0 - 2500.0
        return {"closure_error_ps": error, "lock_time_us": 36.6}

    return run_at, tags


SLOPE_PS = 5000.0 / (2 * math.pi)      # closure error per radian of start angle


def test_one_search_path_takes_two_runs():
    run_at, tags = closure_runs(lambda phase: 1378.7 - (phase - math.pi / 2) * SLOPE_PS)
    runs = coldstart_bench.lead_and_lag(run_at)
    assert tags == ["coldstart_a", "coldstart_b"]
    assert runs["lead"]["closure_error_ps"] == pytest.approx(1229.1, abs=1.0)
    assert runs["lag"]["closure_error_ps"] == pytest.approx(-1250.0, abs=0.5)


def test_another_search_path_is_aimed_nearer_zero():
    # The search keeps another band from an angle of 3.9 up, where every run leads.
    def error_at(phase):
        if phase >= 3.9:
            return 1303.7 - (phase - 3 * math.pi / 2) * SLOPE_PS
        return 1378.7 - (phase - math.pi / 2) * SLOPE_PS

    run_at, tags = closure_runs(error_at)
    runs = coldstart_bench.lead_and_lag(run_at)
    assert tags == ["coldstart_a", "coldstart_b", "coldstart_b_nearer"]
    assert runs["lag"]["closure_error_ps"] == pytest.approx(-312.5, abs=0.5)
    assert runs["lead"]["closure_error_ps"] > 1000


def test_a_rerun_on_the_other_side_keeps_the_first_run():
    # The first run closes near zero, and its rerun takes another path across zero.
    def error_at(phase):
        if phase < 1.2:
            return -860.3 - (phase - 0.7378) * SLOPE_PS
        return 437.1 - (phase - coldstart_bench.START_ANGLE) * SLOPE_PS

    run_at, tags = closure_runs(error_at)
    runs = coldstart_bench.lead_and_lag(run_at)
    assert tags == ["coldstart_a", "coldstart_a_again"]
    assert runs["lead"]["closure_error_ps"] == pytest.approx(437.1)
    assert runs["lag"]["closure_error_ps"] == pytest.approx(-860.3, abs=1.0)


def test_no_run_on_the_other_side_fails():
    run_at, tags = closure_runs(lambda phase: 800.0 + 100.0 * math.sin(phase))
    with pytest.raises(MeasureError):
        coldstart_bench.lead_and_lag(run_at)
    assert len(tags) == 4 + coldstart_bench.SCAN - 1


def test_a_scan_finds_the_other_side_where_every_aimed_run_missed():
    # Only start angles within 0.3 rad of 3 pi / 2 take the path that closes lagging, and none
    # of the aimed runs falls there.
    def error_at(phase):
        if abs(phase - 3 * math.pi / 2) < 0.3:
            return -700.0
        return 1400.0 + 300.0 * math.cos(phase)

    run_at, tags = closure_runs(error_at)
    runs = coldstart_bench.lead_and_lag(run_at)
    assert tags[:4] == ["coldstart_a", "coldstart_b", "coldstart_b_nearer", "coldstart_b_nearest"]
    assert tags[4:] == [f"coldstart_c{step}" for step in range(1, len(tags) - 3)]
    assert runs["lag"]["closure_error_ps"] == pytest.approx(-700.0)
    assert runs["lead"]["closure_error_ps"] > 1000


def cold_start(monkeypatch, tmp_path, lead_us, lag_us):
    """The bench's run with its fit and its two power-on runs made up."""
    for name in ("CTRL_LIBRARY", "CTRL_DECK"):
        path = tmp_path / name.lower()
        path.write_text("")
        monkeypatch.setattr(coldstart_bench, name, path)
    bands = types.SimpleNamespace(stress=1.21)
    monkeypatch.setattr(model_blocks, "corner_fit",
                        lambda bench, search_codes: (None, 14, 3, 0.61, bands))
    monkeypatch.setattr(model_run, "prepare", lambda bench, fit, title: None)
    runs = {"lead": {"closure_error_ps": 1229.1, "lock_time_us": lead_us},
            "lag": {"closure_error_ps": -1250.0, "lock_time_us": lag_us}}
    monkeypatch.setattr(coldstart_bench, "lead_and_lag", lambda run_at: runs)
    work = tmp_path / "work"
    work.mkdir()
    return coldstart_bench.run(types.SimpleNamespace(dir=work, corner="tt"))


@pytest.mark.parametrize("lead_us, lag_us", [(36.6, 41.9), (41.9, 36.6)])
def test_lock_time_is_the_later_run_in_either_order(monkeypatch, tmp_path, lead_us, lag_us):
    out = cold_start(monkeypatch, tmp_path, lead_us, lag_us)
    assert out["lock_time_us"] == 41.9
    assert out["lead_lock_time_us"] == lead_us and out["lag_lock_time_us"] == lag_us
    assert (out["fit_band"], out["fit_array"], out["stress_v"]) == (14, 3, 1.21)


@pytest.mark.parametrize("lead_us, lag_us", [(math.nan, 36.6), (36.6, math.nan)])
def test_a_non_finite_lock_time_fails(monkeypatch, tmp_path, lead_us, lag_us):
    with pytest.raises(MeasureError):
        cold_start(monkeypatch, tmp_path, lead_us, lag_us)


def power_on_run(monkeypatch, tmp_path, flag_us, settled_us):
    """One short power-on run whose lock flag rises and whose phase settles at the given
    times after reset."""
    reset = coldstart_bench.RESET
    changes = {"cal_fail": [(0.0, "0")], "no_lock": [(0.0, "0")],
               "cp_hold": [(0.0, "1"), (20e-6, "0")],
               "lock": [(0.0, "0"), (reset + flag_us * 1e-6, "1")]}
    t = np.linspace(0, coldstart_bench.SHORT, 200001)
    osc = np.sin(2 * math.pi * coldstart_bench.FREF * t + 0.3)
    monkeypatch.setattr(model_run, "run_deck", lambda bench, deck, params, tag: {})
    monkeypatch.setattr(model_run, "read_vcd", lambda path: changes)
    monkeypatch.setattr(model_run, "read_raw", lambda path, names: (t, osc))
    monkeypatch.setattr(model_run, "settled_from", lambda ref, fb, tolerance: (
        reset + settled_us * 1e-6, 0.0, np.full(ref.size, 1e-12)))
    (tmp_path / "coldstart.raw").write_text("")
    fit = types.SimpleNamespace(prescaler_delay=60e-12, refbuf_delay=40e-12)
    return coldstart_bench.cold_run_to(types.SimpleNamespace(dir=tmp_path), fit, 0.0,
                                       coldstart_bench.SHORT, "run")


@pytest.mark.parametrize("flag_us, settled_us", [(30.2, 33.4), (33.4, 30.2)])
def test_one_run_locks_at_the_later_of_flag_and_settling(monkeypatch, tmp_path, flag_us,
                                                         settled_us):
    out = power_on_run(monkeypatch, tmp_path, flag_us, settled_us)
    assert out["flag_time_us"] == pytest.approx(flag_us)
    assert out["settled_time_us"] == pytest.approx(settled_us)
    assert out["lock_time_us"] == pytest.approx(33.4)
    assert out["closure_error_ps"] == pytest.approx(1.0)
