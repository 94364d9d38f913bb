import math

import pytest

from pictil import coldstart_bench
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
    assert len(tags) == 4
