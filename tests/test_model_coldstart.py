import math
import types

import numpy as np
import pytest

from pictil import coldstart_bench, model_blocks, model_fit, model_run
from pictil.measure import MeasureError


def test_sign_of_the_closure_error():
    assert coldstart_bench.sign({"closure_error_ps": 120.0}) == 1
    assert coldstart_bench.sign({"closure_error_ps": -3.0}) == -1
    with pytest.raises(MeasureError):
        coldstart_bench.sign({})
    with pytest.raises(MeasureError):
        coldstart_bench.sign({"closure_error_ps": float("nan")})


@pytest.mark.parametrize("first, expect_long", [(45.6, False), (48.2, True), (52.8, True)])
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


def test_two_paths_that_lag_everywhere_but_near_their_change():
    # The ss case: the first path runs from about 0.5 to 3.7 rad and the second over the rest
    # of the circle, and only angles just below 3.7 rad close with the reference leading.
    def error_at(phase):
        if 0.5 <= phase < 3.7:
            return -1099.4 - (phase - coldstart_bench.START_ANGLE) * SLOPE_PS
        return -253.0 - (phase - 4.1155) * SLOPE_PS

    run_at, tags = closure_runs(error_at)
    runs = coldstart_bench.lead_and_lag(run_at)
    assert tags == ["coldstart_a", "coldstart_b", "coldstart_b_nearer", "coldstart_b_nearest",
                    "coldstart_b_farthest"]
    assert runs["lag"]["closure_error_ps"] == pytest.approx(-1099.4)
    assert runs["lead"]["closure_error_ps"] == pytest.approx(65.2, abs=0.5)


def test_no_run_on_the_other_side_fails():
    run_at, tags = closure_runs(lambda phase: 800.0 + 100.0 * math.sin(phase))
    with pytest.raises(MeasureError):
        coldstart_bench.lead_and_lag(run_at)
    assert len(tags) == 5 + coldstart_bench.SCAN - 1


def test_a_scan_finds_the_other_side_where_every_aimed_run_missed():
    # Only start angles within 0.3 rad of 3 pi / 2 take the path that closes lagging, and none
    # of the aimed runs falls there.
    def error_at(phase):
        if abs(phase - 3 * math.pi / 2) < 0.3:
            return -700.0
        return 1400.0 + 300.0 * math.cos(phase)

    run_at, tags = closure_runs(error_at)
    runs = coldstart_bench.lead_and_lag(run_at)
    assert tags[:5] == ["coldstart_a", "coldstart_b", "coldstart_b_nearer", "coldstart_b_nearest",
                        "coldstart_b_farthest"]
    assert tags[5:] == [f"coldstart_c{step}" for step in range(1, len(tags) - 4)]
    assert runs["lag"]["closure_error_ps"] == pytest.approx(-700.0)
    assert runs["lead"]["closure_error_ps"] > 1000


def cold_start(monkeypatch, tmp_path, lead_us, lag_us, wrong=(0, 0, 0)):
    """The bench's run with its fit and three power-on runs made up, the first two kept as
    lead and lag; wrong gives each run's search sign errors."""
    for name in ("CTRL_LIBRARY", "CTRL_DECK"):
        path = tmp_path / name.lower()
        path.write_text("")
        monkeypatch.setattr(coldstart_bench, name, path)
    bands = types.SimpleNamespace(stress=1.21)
    monkeypatch.setattr(model_blocks, "corner_fit",
                        lambda bench: (model_fit.nominal(), 14, 3, 0.61, bands))
    monkeypatch.setattr(model_run, "prepare", lambda bench, fit, title: None)
    made = [{"closure_error_ps": 1229.1, "lock_time_us": lead_us},
            {"closure_error_ps": -1250.0, "lock_time_us": lag_us},
            {"closure_error_ps": 1500.0, "lock_time_us": 45.7}]
    for figures, errors in zip(made, wrong):
        figures.update(search_reads=5, search_sign_errors=errors)
    queue = list(made)
    monkeypatch.setattr(coldstart_bench, "cold_run", lambda bench, fit, phase, tag: queue.pop(0))

    def lead_and_lag(run_at):
        lead, lag, _ = (run_at(0.0, tag) for tag in ("a", "b", "c"))
        return {"lead": lead, "lag": lag}

    monkeypatch.setattr(coldstart_bench, "lead_and_lag", lead_and_lag)
    work = tmp_path / "work"
    work.mkdir()
    return coldstart_bench.run(types.SimpleNamespace(dir=work, corner="tt"))


@pytest.mark.parametrize("lead_us, lag_us", [(45.6, 50.5), (50.5, 45.6)])
def test_lock_time_is_the_later_run_in_either_order(monkeypatch, tmp_path, lead_us, lag_us):
    out = cold_start(monkeypatch, tmp_path, lead_us, lag_us)
    assert out["lock_time_us"] == 50.5
    assert out["lead_lock_time_us"] == lead_us and out["lag_lock_time_us"] == lag_us
    assert (out["fit_band"], out["fit_array"], out["stress_v"]) == (14, 3, 1.21)
    # the nominal bands are 6.95 GHz down in steps of 33.9 MHz, so band 16 is 8.1 MHz high
    assert out["band_nearest"] == 16


def test_sign_errors_of_every_run_made_are_summed(monkeypatch, tmp_path):
    out = cold_start(monkeypatch, tmp_path, 45.6, 45.6, wrong=(0, 1, 2))
    assert (out["runs"], out["search_reads"], out["search_sign_errors"]) == (3, 15, 3)
    assert (out["lead_search_sign_errors"], out["lag_search_sign_errors"]) == (0, 1)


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
    changes.update(search_changes([(15e-6, 20, 3, "0"), (18e-6, 17, 3, "1")]))
    t = np.linspace(0, coldstart_bench.SHORT, 200001)
    osc = np.sin(2 * math.pi * coldstart_bench.FREF * t + 0.3)
    monkeypatch.setattr(model_run, "run_deck", lambda bench, deck, params, tag: {})
    monkeypatch.setattr(model_run, "read_vcd", lambda path: changes)
    monkeypatch.setattr(model_run, "read_raw", lambda path, names: (t, osc))
    monkeypatch.setattr(model_run, "settled_from", lambda ref, fb, tolerance: (
        reset + settled_us * 1e-6, 0.0, np.full(ref.size, 1e-12)))
    (tmp_path / "coldstart.raw").write_text("")
    fit = model_fit.nominal()
    fit.prescaler_delay, fit.refbuf_delay = 60e-12, 40e-12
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
    # band 20 (6.272 GHz) judged slow is right, band 17 (6.374 GHz) judged fast is wrong
    assert (out["search_reads"], out["search_sign_errors"], out["searches"]) == (2, 1, 1)
    assert (out["band_kept"], out["array_kept"]) == (17, 3)


def bits(names, value):
    return {name: "1" if value >> (len(names) - 1 - k) & 1 else "0"
            for k, name in enumerate(names)}


def search_changes(reads, entries=(1e-6,), state_end=40e-6):
    """Probe and code changes of a run: BAND_SEARCH from each entry, and each read (end time,
    band, array code, fast) a 10 ns read_done pulse with the codes and fast set before it."""
    changes = {name: [(0.0, "0")] for name in coldstart_bench.BAND_BITS +
               coldstart_bench.ARRAY_BITS + coldstart_bench.STATE_BITS + ["read_done", "fast"]}
    for entry in entries:
        for name, value in bits(coldstart_bench.STATE_BITS, 6).items():
            changes[name].append((entry - 0.5e-6, value))
        for name, value in bits(coldstart_bench.STATE_BITS, 1).items():
            changes[name].append((entry, value))
    for time, band, array, fast in reads:
        for name, value in {**bits(coldstart_bench.BAND_BITS, band),
                            **bits(coldstart_bench.ARRAY_BITS, array)}.items():
            changes[name].append((time - 1e-6, value))
        changes["fast"].append((time, fast))
        changes["read_done"] += [(time, "1"), (time + 10e-9, "0")]
    for name, value in bits(coldstart_bench.STATE_BITS, 2).items():
        changes[name].append((state_end, value))
    for name in changes:
        changes[name].sort(key=lambda change: change[0])
    return changes


def test_search_reads_are_indexed_within_each_search():
    changes = search_changes([(3e-6, 16, 3, "1"), (6e-6, 19, 4, "0"), (12e-6, 18, 4, "1"),
                              (23e-6, 16, 2, "0"), (26e-6, 15, 2, "1")], entries=(1e-6, 20e-6))
    reads = coldstart_bench.search_reads(changes)
    assert [(read.index, read.band, read.array, read.fast) for read in reads] == [
        (0, 16, 3, True), (1, 19, 4, False), (2, 18, 4, True), (0, 16, 2, False),
        (1, 15, 2, True)]
    assert reads[2].time == pytest.approx(12e-6)


def test_search_reads_fail_without_the_probes():
    changes = search_changes([(3e-6, 16, 3, "1")])
    del changes["read_done"]
    with pytest.raises(MeasureError):
        coldstart_bench.search_reads(changes)
    changes = search_changes([(3e-6, 16, 3, "1")])
    del changes["state1"]
    with pytest.raises(MeasureError):
        coldstart_bench.search_reads(changes)
    # a read before any BAND_SEARCH
    with pytest.raises(MeasureError):
        coldstart_bench.search_reads(search_changes([(3e-6, 16, 3, "1")], entries=(5e-6,)))


def read(index, band, fast):
    return coldstart_bench.SearchRead(1e-6 * (index + 1), index, band, 3, fast)


def test_a_sign_error_needs_more_than_one_count_of_its_read():
    mids = {10: 6.4 + 0.020, 11: 6.4 - 0.030, 12: 6.4 + 0.013, 13: 6.4 - 0.012}
    # 20 MHz high read over 256 cycles (25 MHz a count) may fall either way, over 512 it may not
    assert coldstart_bench.sign_errors([read(0, 10, False), read(1, 10, False)], mids) == []
    assert coldstart_bench.sign_errors([read(2, 10, False)], mids) == [read(2, 10, False)]
    assert coldstart_bench.sign_errors([read(2, 10, True)], mids) == []
    # 30 MHz low judged fast is wrong over either window, and right judged slow
    wrong = coldstart_bench.sign_errors([read(0, 11, True), read(3, 11, True)], mids)
    assert [item.index for item in wrong] == [0, 3]
    assert coldstart_bench.sign_errors([read(0, 11, False)], mids) == []
    # one count of a 512-cycle read is 12.5 MHz
    assert len(coldstart_bench.sign_errors([read(2, 12, False)], mids)) == 1
    assert coldstart_bench.sign_errors([read(2, 13, True)], mids) == []


def test_sign_errors_fail_on_a_missing_or_garbled_band():
    with pytest.raises(MeasureError):
        coldstart_bench.sign_errors([read(0, 9, True)], {10: 6.42})
    with pytest.raises(MeasureError):
        coldstart_bench.sign_errors([read(0, 10, True)], {10: float("nan")})


def test_nearest_band_known_answer_both_orders_and_garbled():
    mids = {13: 6.45, 14: 6.41, 15: 6.38}
    assert coldstart_bench.nearest_band(mids) == 14
    assert coldstart_bench.nearest_band(dict(reversed(list(mids.items())))) == 14
    tied = {4: 6.625, 5: 6.375}
    assert coldstart_bench.nearest_band(tied, target=6.5) == 4
    assert coldstart_bench.nearest_band(dict(reversed(list(tied.items()))), target=6.5) == 4
    with pytest.raises(MeasureError):
        coldstart_bench.nearest_band({})
    with pytest.raises(MeasureError):
        coldstart_bench.nearest_band({3: float("nan"), 4: 6.4})
