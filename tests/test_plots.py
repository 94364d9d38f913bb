import importlib.util
import json
import pathlib
import shutil

import gdstk
import numpy as np
import pytest

from pictil import plots

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/coldstart"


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


# RUN IN EVERY TITLE

def tuning_case(work):
    work.mkdir(parents=True, exist_ok=True)
    bands = ["band,low_ghz,mid_ghz,high_ghz"]
    bands += [f"{band},{5.9 + 0.033 * band:.4f},{5.95 + 0.033 * band:.4f},{6.0 + 0.033 * band:.4f}"
              for band in range(32)]
    (work / "vco_bands.csv").write_text("\n".join(bands) + "\n")
    curves = ["band,vctrl_v,freq_ghz"] + [f"13,{0.1 * step:.1f},{6.33 + 0.02 * step:.3f}"
                                          for step in range(12)]
    (work / "vco_curves.csv").write_text("\n".join(curves) + "\n")
    return work


def lock_case(work):
    work.mkdir(parents=True, exist_ok=True)
    edges = [11e-9 + 5e-9 * cycle for cycle in range(11)]
    (work / "loop_record.json").write_text(json.dumps({
        "cycles": 10, "step_s": 200e-12, "hold_s": 10.5e-9, "ref_edges_s": edges,
        "phase_errors_s": [200e-12 * 0.8 ** cycle for cycle in range(11)]}))
    times = np.linspace(0, 65e-9, 200)
    columns = np.zeros((times.size, 10))
    columns[:, 0], columns[:, 7], columns[:, 9] = times, 0.6, 0.61
    np.savetxt(work / "loop.txt", columns)
    return work


def noise_case(work):
    work.mkdir(parents=True, exist_ok=True)
    lines = ["offset_hz,total,vco,pump,ref,lpf,bias,divider,vco_free"]
    for offset in np.logspace(4, 8, 17):
        level = -110 - 20 * max(0.0, np.log10(offset / 1e6))
        lines.append(f"{offset:.6g}," + ",".join(f"{level - shift:.2f}"
                                                   for shift in (0, 8, 3, 5, 12, 14, 15, -2)))
    (work / "noise_budget.csv").write_text("\n".join(lines) + "\n")
    return work


def test_every_plot_names_its_run(tmp_path):
    titles = {
        "tuning": plots.tuning("tt", tuning_case(tmp_path / "vco"), tmp_path / "t.png",
                               "CI run of commit 1234567"),
        "lock": plots.lock("tt", lock_case(tmp_path / "loop"), tmp_path / "l.png",
                           "run on the tree of commit 7654321"),
        "noise": plots.phase_noise("tt", noise_case(tmp_path / "noise"), tmp_path / "n.png",
                                   "CI run of commit 1234567"),
        "coldstart": plots.coldstart("tt", CASES, tmp_path / "c.png", "CI run of commit 1234567"),
    }
    for name, figure in titles.items():
        title = figure.axes[0].get_title()
        assert ("7654321" if name == "lock" else "1234567") in title, name
        assert "--corner tt" in title or "CORNER=tt" in title, name


@pytest.mark.parametrize("words", [["--only", "tuning"], ["--only", "lock", "--run", "CI run"],
                                   ["--run", "CI run"]],
                         ids=["no run", "no loop-long run", "all without the loop-long run"])
def test_a_plot_without_its_run_is_refused(tmp_path, words):
    with pytest.raises(SystemExit):
        plots.main(["--out", str(tmp_path), *words])
    assert not list(tmp_path.glob("*.png"))


def test_the_layout_plot_names_its_run(tmp_path):
    spec = importlib.util.spec_from_file_location("layout_plot", ROOT / "layout/plot.py")
    layout_plot = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(layout_plot)
    library = gdstk.Library()
    cell = library.new_cell("demo")
    cell.add(gdstk.rectangle((0, 0), (10, 4), layer=1, datatype=0))
    cell.add(gdstk.Label("inp", (5, 2), layer=8, texttype=25))
    library.write_gds(tmp_path / "demo.gds")
    figure = layout_plot.plot(tmp_path / "demo.gds", "demo", tmp_path / "demo.png",
                              "make layout at commit 1234567")
    assert "make layout at commit 1234567" in figure.axes[0].get_title()
    assert "10.0 um by 4.0 um" in figure.axes[0].get_title()


def test_state_marks_name_each_new_state_once():
    steps = np.array([-1e-6, 0.0, 1.3e-6, 12.8e-6, 12.9e-6, 30e-6])
    states = np.array([0, 0, 6, 1, 1, 2])
    assert plots.state_marks(steps, states) == [(0.0, "start"), (1.3e-6, "survey"),
                                                (12.8e-6, "search"), (30e-6, "calibration")]
    assert plots.state_marks(np.array([]), np.array([])) == []
