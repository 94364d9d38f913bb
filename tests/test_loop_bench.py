import json
import math
import os
import pathlib

import numpy as np
import pytest

from pictil import loop_bench, measure
from pictil.loop_bench import LoopError
from pictil.measure import MeasureError
from pictil.spice import SimError

CASES = pathlib.Path(__file__).resolve().parent / "cases"
PERIOD = 5e-9


def held_wave(freq, vctrl, zero, stop=6.5e-9):
    t = np.arange(0, stop, 1 / (freq * 60))
    return {"t": t, "vco": 0.8 * np.sin(2 * math.pi * freq * t),
            "vctrl": np.full(t.size, vctrl), "zero": np.full(t.size, zero)}


# HELD START

def test_held_state_of_known_wave():
    state = loop_bench.held_state(held_wave(6.389e9, 0.600, 0.590), 1.5e-9, 6.5e-9)
    assert state["freq_hz"] == pytest.approx(6.389e9, rel=2e-5)
    assert state["vctrl_v"] == pytest.approx(0.600)
    assert state["kick_v"] == pytest.approx(0.010)


def test_held_state_mean_follows_a_ramp():
    wave = held_wave(6.4e9, 0.0, 0.0)
    wave["vctrl"] = 0.5 + 1e6 * wave["t"]
    state = loop_bench.held_state(wave, 2e-9, 6e-9)
    assert state["vctrl_v"] == pytest.approx(0.5 + 4e-3, abs=1e-5)


def test_correction_moves_vctrl_by_the_gain_with_the_right_sign():
    low = {"freq_hz": 6.39e9, "vctrl_v": 0.60}
    high = {"freq_hz": 6.41e9, "vctrl_v": 0.60}
    up = loop_bench.corrected(low, 200e6, 0.01)
    down = loop_bench.corrected(high, 200e6, 0.01)
    assert up["vz0"] == pytest.approx(0.65)
    assert up["vc0"] == pytest.approx(0.64)
    assert down["vz0"] == pytest.approx(0.55)
    assert loop_bench.corrected(low, 400e6, 0.01)["vz0"] == pytest.approx(0.625)


def test_secant_gain_of_two_held_states_in_either_order():
    first = {"freq_hz": 6.3893e9, "vctrl_v": 0.598}
    second = {"freq_hz": 6.4019e9, "vctrl_v": 0.648}
    assert loop_bench.secant_gain(first, second, 200e6) == pytest.approx(252e6)
    assert loop_bench.secant_gain(second, first, 200e6) == pytest.approx(252e6)


def test_secant_gain_falls_back_to_kvco():
    first = {"freq_hz": 6.3893e9, "vctrl_v": 0.598}
    close = {"freq_hz": 6.3895e9, "vctrl_v": 0.600}
    wrong = {"freq_hz": 6.3793e9, "vctrl_v": 0.648}
    assert loop_bench.secant_gain(first, close, 200e6) == 200e6
    assert loop_bench.secant_gain(first, wrong, 200e6) == 200e6


def refbuf_edges(initial, tau=14e-9, settled=2.814e-9):
    """First two rising and falling edges of a reference started at phase 0 whose rising edges
    come early, and falling edges late, by initial x exp(-t / tau)."""
    rises = settled + PERIOD * np.arange(2)
    falls = rises + PERIOD / 2
    return ((rises - initial * np.exp(-rises / tau)).tolist(),
            (falls + initial * np.exp(-falls / tau)).tolist())


def test_reference_start_nulls_a_known_drift():
    phase, first = loop_bench.reference_start(*refbuf_edges(50e-12))
    assert phase == pytest.approx(-math.degrees(2 * math.pi * 200e6 * 50e-12), rel=0.01)
    assert first == pytest.approx(2.814e-9 + 50e-12, abs=0.3e-12)


def test_reference_start_sign_follows_the_drift():
    phase, first = loop_bench.reference_start(*refbuf_edges(-30e-12, tau=10e-9))
    assert phase == pytest.approx(2.16, abs=0.03)
    assert first == pytest.approx(2.814e-9 - 30e-12, abs=0.3e-12)


def test_reference_start_leaves_a_settled_reference_alone():
    assert loop_bench.reference_start(*refbuf_edges(0.0)) == (0.0, pytest.approx(2.814e-9))


def test_reference_start_and_delay_fail_on_missing_edges():
    with pytest.raises(LoopError):
        loop_bench.reference_start([2.8e-9], [5.3e-9, 10.28e-9])
    with pytest.raises(LoopError):
        loop_bench.reference_delay({"fb": [1.05e-9], "freq_hz": 6.4e9}, 2.8e-9)


def test_reference_start_fails_on_a_growing_drift():
    with pytest.raises(LoopError):
        loop_bench.reference_start([2.8e-9, 7.81e-9], [5.3e-9, 10.28e-9])


def test_reference_delay_puts_the_step_on_the_second_reference_edge():
    held = {"fb": [1.05e-9, 6.08e-9, 11.07e-9], "freq_hz": 6.4e9}
    delay, edge = loop_bench.reference_delay(held, 2.735e-9)
    assert edge == pytest.approx(11.07e-9 - 200e-12)
    assert delay == pytest.approx(3.135e-9)
    held = {"fb": [3.5e-9, 8.5e-9, 13.5e-9], "freq_hz": 6.4e9}
    delay, edge = loop_bench.reference_delay(held, 2.735e-9)
    assert edge == pytest.approx(8.3e-9)
    assert delay == pytest.approx(0.565e-9)


def test_reference_delay_carries_the_last_edge_at_the_held_frequency():
    fast = {"fb": [1.05e-9, 6.08e-9], "freq_hz": 6.4e9 * (1 + 1e-3)}
    _, edge = loop_bench.reference_delay(fast, 2.735e-9)
    assert edge == pytest.approx(6.08e-9 + 5e-9 / (1 + 1e-3) - 200e-12, abs=1e-14)


def test_moved_edges_keep_their_vco_cycles():
    settled = loop_bench.SETTLED
    slow, target = 6.39e9, 6.4e9
    edges = [1.0e-9] + [settled + cycles / slow for cycles in (32, 64, 96)]
    moved = loop_bench.moved_edges(edges, slow, target)
    assert moved[0] == 1.0e-9
    assert moved[1:] == pytest.approx([settled + cycles / target for cycles in (32, 64, 96)],
                                      abs=1e-16)
    back = loop_bench.moved_edges(moved, target, slow)
    assert back == pytest.approx(edges, abs=1e-16)
    # a slow held VCO puts its edges late, so they move earlier
    assert moved[3] < edges[3]


# PHASE ERRORS

def edges(skews, start=10.9e-9):
    ref = start + PERIOD * np.arange(len(skews))
    fb = np.concatenate(([1.05e-9, 6.08e-9], ref + np.asarray(skews)))
    return ref, fb


def test_cycle_errors_of_known_skews():
    ref, fb = edges([200e-12, 150e-12, -30e-12])
    assert loop_bench.cycle_errors(ref, fb) == pytest.approx([200e-12, 150e-12, -30e-12])


def test_cycle_errors_fail_on_a_missing_feedback_edge():
    ref, fb = edges([200e-12, 150e-12, 100e-12])
    with pytest.raises(LoopError):
        loop_bench.cycle_errors(ref, np.delete(fb, 3))


def counted_edges(skews, extra_from=None):
    """VCO edges at 6.4 GHz, reference edges from 10.9 ns, and a feedback edge every 32 VCO
    edges, each moved by its skew. From feedback edge extra_from on, the divider takes one VCO
    cycle more."""
    vco = np.arange(0, 70e-9, 1 / 6.4e9)
    ref = 10.9e-9 + PERIOD * np.arange(11)
    first = np.searchsorted(vco, ref[0] + 100e-12)
    index = first + 32 * np.arange(11)
    if extra_from is not None:
        index[extra_from:] += 1
    return vco, ref, vco[index] + np.asarray(skews)


def test_count_error_zero_with_feedback_on_a_vco_edge():
    skews = np.linspace(1.2e-12, -2.2e-12, 11)
    vco, ref, fb = counted_edges(skews)
    assert measure.count_error(vco, ref, fb, 0, 10) != 0
    assert loop_bench.count_error(vco, ref, fb, 10) == 0
    vco, ref, fb = counted_edges([-s for s in skews])
    assert loop_bench.count_error(vco, ref, fb, 10) == 0


def test_count_error_sees_an_extra_cycle():
    vco, ref, fb = counted_edges([20e-12] * 11, extra_from=5)
    assert loop_bench.count_error(vco, ref, fb, 10) == 1


def test_count_error_fails_without_vco_edges_past_the_window():
    vco, ref, fb = counted_edges([20e-12] * 11)
    with pytest.raises(LoopError):
        loop_bench.count_error(vco[vco < 40e-9], ref, fb, 10)


def test_figures_from_a_record_file():
    record = json.loads((CASES / "loop_record_tt.json").read_text())
    out = loop_bench.figures(record)
    assert out["correction_sign"] == 1
    assert out["count_error"] == 0
    assert out["step_ps"] == pytest.approx(201.3)
    assert out["phase_error_10_ps"] == pytest.approx(62.0)


def test_figures_see_a_growing_error():
    record = json.loads((CASES / "loop_record_tt.json").read_text())
    record["phase_errors_s"] = [e * (1 + k / 4) for k, e in enumerate(record["phase_errors_s"])]
    assert loop_bench.figures(record)["correction_sign"] == -1


def test_figures_fail_on_a_short_record():
    record = json.loads((CASES / "loop_record_tt.json").read_text())
    record["phase_errors_s"] = record["phase_errors_s"][:3]
    with pytest.raises(MeasureError):
        loop_bench.figures(record)


# WAVE FILE

class Folder:
    def __init__(self, path):
        self.dir = path

    def wave(self, name):
        return np.loadtxt(self.dir / name)


def test_wave_file_with_missing_columns_fails(tmp_path):
    (tmp_path / "loop.txt").write_text("\n".join(f"{k}e-12 0.1 {k}e-12 0.2" for k in range(20)))
    with pytest.raises(SimError):
        loop_bench.waves(Folder(tmp_path))


# SIGNOFF'S NETLIST

def test_long_run_takes_signoffs_header_and_netlist(tmp_path, monkeypatch):
    # set first, so that the test's end restores every one of them
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                 "SIGNOFF_CORNER", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, "/elsewhere")
    (tmp_path / "header.spice").write_text("* ss\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    loop_bench.signoff_environment(tmp_path, "ss")
    assert os.environ["SIGNOFF_NETLIST"] == str(tmp_path / "cells.spice")
    assert os.environ["SIGNOFF_HEADER"] == str(tmp_path / "header.spice")
    assert float(os.environ["SIGNOFF_VDD"]) == pytest.approx(1.14)
    assert float(os.environ["SIGNOFF_TEMP"]) == pytest.approx(125)
    assert "SIGNOFF_DIR" not in os.environ


def test_long_run_without_signoffs_netlist_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "header.spice").write_text("* tt\n")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert loop_bench.main(["--corner", "tt", "--signoff", str(tmp_path),
                            "--out", str(tmp_path / "run")]) == 1
    assert "cells.spice does not exist" in capsys.readouterr().err
