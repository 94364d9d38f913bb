import pathlib
import shutil

import numpy as np
import pytest

from pictil import plots

CASES = pathlib.Path(__file__).resolve().parent / "cases/coldstart"


def case_copy(tmp_path):
    shutil.copytree(CASES, tmp_path / "work")
    return tmp_path / "work"


def test_cold_start_record_known_answer():
    record = plots.read_coldstart(CASES)
    assert record["tag"] == "coldstart_b"
    assert record["closed"] == pytest.approx(100e-9)
    assert record["lock"] == pytest.approx(150e-9)
    steps, codes = record["band"]
    assert list(codes) == [0, 16, 13]
    assert steps == pytest.approx([-200.006e-9, -199.906e-9, 50e-9])
    assert list(record["array"][1]) == [0, 4, 3]
    assert record["ref"][0] == pytest.approx(5e-9 - 6e-12)


def test_feedback_rate_and_phase_error_known_answer():
    record = plots.read_coldstart(CASES)
    times, ghz = plots.feedback_ghz(record["fb"])
    assert len(ghz) == 2
    assert ghz == pytest.approx([6.4, 6.4])
    edges, errors = plots.phase_errors(record["ref"], record["fb"], record["closed"])
    assert len(edges) == 21
    assert errors == pytest.approx(np.full(21, 20e-12), abs=1e-15)


@pytest.mark.parametrize("lag", [1.2e-9, -0.7e-9])
def test_phase_error_takes_the_nearest_reference_edge_either_side(lag):
    ref = 5e-9 * np.arange(1, 6)
    edges, errors = plots.phase_errors(ref, ref + lag, 0.0)
    assert errors == pytest.approx(np.full(5, lag))


def test_a_code_keeps_its_last_value_of_each_bit():
    changes = {"b1": [(0.0, "0"), (2.0, "1"), (5.0, "0")], "b0": [(0.0, "1"), (2.0, "0")]}
    steps, codes = plots.code_steps(changes, ("b1", "b0"))
    assert list(steps) == [0.0, 2.0, 5.0]
    assert list(codes) == [1, 2, 0]
    changes["b0"].append((6.0, "x"))
    with pytest.raises(SystemExit):
        plots.code_steps(changes, ("b1", "b0"))


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(SystemExit):
        plots.read_coldstart(tmp_path)
    work = case_copy(tmp_path)
    (work / "port.txt").unlink()
    with pytest.raises(SystemExit):
        plots.read_coldstart(work)


def test_a_garbled_record_fails(tmp_path):
    work = case_copy(tmp_path)
    vcd = work / "coldstart.vcd"
    text = vcd.read_text()
    vcd.write_text(text.replace("$var wire 1 # lock $end\n", ""))
    with pytest.raises(SystemExit):
        plots.read_coldstart(work)
    vcd.write_text(text.split("$enddefinitions")[0])
    with pytest.raises(SystemExit):
        plots.read_coldstart(work)
    vcd.write_text(text)
    (work / "port.txt").write_text("0 0s\n")
    with pytest.raises(SystemExit):
        plots.read_coldstart(work)


def test_a_record_without_its_log_fails(tmp_path):
    work = case_copy(tmp_path)
    for log in work.glob("coldstart_*.log"):
        log.unlink()
    with pytest.raises(SystemExit):
        plots.read_coldstart(work)


def test_the_plot_is_written_small(tmp_path):
    out = tmp_path / "coldstart_tt.png"
    plots.coldstart("tt", CASES, out, "test case")
    assert 0 < out.stat().st_size < 100_000
