import json
import os
import pathlib
import re
import shutil
import subprocess

import pytest

from pictil import records, results
from pictil.results import CONFIGS, CORNERS, ResultsError

ROOT = pathlib.Path(__file__).resolve().parents[1]
SIGNOFF = ROOT / "signoff"

# least swing of each corner at 6.25, 6.4 and 6.55 GHz
SWINGS = {"tt": (1.79, 1.75, 1.68), "ss": (0.91, 0.88, 0.8361), "ff": (2.40, 2.35, 2.42)}
LOOP = {"tt": (13, 3, 35.1), "ss": (7, 1, 56.7), "ff": (21, 5, 25.1)}


# FAKE RUN

def inside(row):
    """A value that meets the row's limits."""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return (low + high) / 2
    if low is not None:
        return low + 1
    return high - 1 if high is not None else 1.0


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def fake_run(build):
    """A signoff run folder for every configuration, made up for the tests, whose rows all pass."""
    for config in CONFIGS:
        rows, _ = results.load_rows(SIGNOFF / f"{config}.toml")
        layout = results.layout_cells(SIGNOFF / f"{config}.toml")
        lines, items, notes = ["row,where,value,unit,netlist"], [], []
        for name, row in rows.items():
            places = ([f"tt sample {index}" for index in range(1, row["samples"] + 1)]
                      if row.get("samples") else row.get("corners", list(CORNERS)))
            for where in places:
                value = inside(row)
                if row["figure"] == "outbuf.swing_min_vpp":
                    value = min(SWINGS[where])
                kind = "layout" if row.get("cell") in layout else "schematic"
                lines.append(f"{name},{where},{value:.6g},{row.get('unit', '')},{kind}")
            if row.get("stretch"):
                notes.append(f"stretch row {name}, met on the schematic: {inside(row):g} at tt")
            else:
                items.append({"name": name, "status": "pass", "text": "met"})
        folder = build / config
        write(folder / "spec/values.csv", "\n".join(lines) + "\n")
        write(folder / "netlists/ilfd_core.spice", ".subckt ilfd_core a b\n.ends ilfd_core\n")
        write(folder / "report.json", json.dumps({
            "verdict": "PASS", "figures": {"total_power_mw": 19.6}, "inputs": {},
            "checks": {"spec": {"status": "pass", "items": items, "notes": notes}}}))

    spec = build / "pictil/spec"
    for corner in CORNERS:
        outbuf = {"bias_out_ua": 50.0, "power_max_mw": 8.1, "stress_v": 1.1, "bench_minutes": 1.05,
                  "idd_6g40_ma": 6.8}
        for (_, tag), swing, band in zip(records.POINTS, SWINGS[corner], (18, 13, 9)):
            outbuf.update({f"swing_{tag}_vpp": swing, f"cm_{tag}_v": 0.66, f"idd_{tag}_ma": 6.8,
                           f"vco_{tag}_v": 0.36, f"buffer_{tag}_vpp": 0.89, f"band_{tag}": band,
                           f"array_{tag}": band // 4})
        write(spec / f"outbuf/{corner}/command.log",
              "".join(f"{name} = {value:.6g}\n" for name, value in outbuf.items()))
        band, array, error = LOOP[corner]
        stress = inside(next(row for row in results.load_rows(SIGNOFF / "pictil.toml")[0].values()
                             if row["figure"] == "loop.stress_v"))
        write(spec / f"loop/{corner}/work/loop_record.json", json.dumps({
            "band": band, "array": array, "step_s": 199.7e-12, "power_mw": 17.8,
            "start_error_mhz": 0.3, "corrections": 1, "count_error": inside({"min": 0, "max": 0}),
            "stress_v": stress, "phase_errors_s": [199.7e-12] + [60e-12] * 9 + [error * 1e-12]}))
        write(spec / f"loop/{corner}/command.log", "power_mw = 17.8\ncpu_minutes = 9.3\n")
        write(spec / f"loop/{corner}/work/vco_swing_1.log", "idd_ma = 2.5\n")
        write(spec / f"loop/{corner}/work/ilfd_point_1.log", "core_idd_ma = 2.0\n")
        write(spec / f"loop/{corner}/work/div2_fit_1.log", "idd_ma = 0.005\n")
    write(spec / "flow/tt/command.log", "power_mw = 1.6\n")
    return build


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    return fake_run(tmp_path_factory.mktemp("records") / "build")


def table_rows(text):
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     -"):
            rows[-1].append(line[7:])
    return rows


def copy_run(run, tmp_path):
    return pathlib.Path(shutil.copytree(run, tmp_path / "build"))


# OUTPUT BUFFER

def test_outbuf_table_known_answer(run):
    text = records.outbuf_table(run, SIGNOFF, "test run")
    assert "from the test run, the outbuf bench at each corner" in text.replace("\n", " ")
    assert "the schematic with the extracted ilfd_core" in text.replace("\n", " ")
    lines = {line[:32].strip(): line[32:].split() for line in text.splitlines()}
    assert lines["Swing at 6.55 GHz (Vpp)"] == ["1.680", "0.836", "2.420"]
    assert lines["Swing at 6.25 GHz (Vpp)"] == ["1.790", "0.910", "2.400"]
    assert lines["Bands for 6.25, 6.4, 6.55 GHz"] == ["18,", "13,", "9"] * 3
    assert lines["Bench minutes"] == ["1.05"] * 3
    # 0.8361 / 0.8 is 4.5 % above, at ss and 6.55 GHz (ff's least is at 6.4 GHz)
    assert "The least swing is 0.836 Vpp, at ss and 6.55 GHz, 4.5 % above the limit of 0.8 Vpp." \
        in text.replace("\n", " ")
    assert "Every outbuf row is met in that run." in text.replace("\n", " ")


def test_outbuf_logs_of_another_run_fail(tmp_path, run):
    build = copy_run(run, tmp_path)
    log = build / "pictil/spec/outbuf/ss/command.log"
    log.write_text(log.read_text().replace("swing_6g55_vpp = 0.8361", "swing_6g55_vpp = 0.771"))
    with pytest.raises(ResultsError, match="not of this run"):
        records.outbuf_table(build, SIGNOFF, "test run")


@pytest.mark.parametrize("old, new", [("stress_v = 1.1\n", ""), ("stress_v = 1.1", "stress_v = nan"),
                                      ("cm_6g40_v = 0.66", "cm_6g40_v = 0.6.6")],
                         ids=["missing", "nan", "garbled"])
def test_a_damaged_outbuf_log_fails(tmp_path, run, old, new):
    build = copy_run(run, tmp_path)
    log = build / "pictil/spec/outbuf/ff/command.log"
    assert old in log.read_text()
    log.write_text(log.read_text().replace(old, new))
    with pytest.raises(ResultsError, match="prints no"):
        records.outbuf_table(build, SIGNOFF, "test run")


def test_the_least_swing_names_its_corner_and_run(run):
    text = records.least_swing(run, SIGNOFF, "test run").replace("\n", " ")
    assert "at least 0.836 Vpp differential" in text
    assert "the least at ss, in the test run" in text


# TEN-CYCLE LOOP

def test_ten_cycle_table_known_answer(run):
    text = records.ten_cycle_table(run, SIGNOFF, "test run")
    rows = table_rows(text)
    assert rows[0][:4] == ["Corner", "count_error", "correction_sign", "Band, array"]
    assert [row[0] for row in rows[1:]] == list(CORNERS)
    assert rows[2][3:6] == ["7, 1", "199.7", "56.7"]
    assert rows[3][3] == "21, 5"
    assert rows[1][11] == "9.3"
    assert "from the test run, the loop bench" in text.replace("\n", " ")


def test_a_loop_record_of_another_run_fails(tmp_path, run):
    build = copy_run(run, tmp_path)
    path = build / "pictil/spec/loop/tt/work/loop_record.json"
    record = json.loads(path.read_text())
    record["stress_v"] += 0.1
    path.write_text(json.dumps(record))
    with pytest.raises(ResultsError, match="not of this run"):
        records.ten_cycle_table(build, SIGNOFF, "test run")


@pytest.mark.parametrize("damage", ["missing", "short", "nan", "garbled"])
def test_a_damaged_loop_record_fails(tmp_path, run, damage):
    build = copy_run(run, tmp_path)
    path = build / "pictil/spec/loop/ss/work/loop_record.json"
    record = json.loads(path.read_text())
    if damage == "missing":
        path.unlink()
    elif damage == "short":
        record["phase_errors_s"] = record["phase_errors_s"][:10]
        path.write_text(json.dumps(record))
    elif damage == "nan":
        record["power_mw"] = float("nan")
        path.write_text(json.dumps(record))
    else:
        path.write_text(path.read_text()[:40])
    with pytest.raises(ResultsError):
        records.ten_cycle_table(build, SIGNOFF, "test run")


# WRITING

def test_a_block_needs_its_markers(tmp_path):
    path = tmp_path / "note.rst"
    begin, end = records.rst_markers("ten-cycle table")
    path.write_text("Title\n=====\n\nno table\n")
    with pytest.raises(ResultsError):
        records.replace_block(path, begin, end, "new")
    path.write_text(f"Title\n=====\n\n{begin}\nold\n{end}\n\nAfter.\n")
    records.replace_block(path, begin, end, "\nnew\n")
    assert path.read_text() == f"Title\n=====\n\n{begin}\n\nnew\n\n{end}\n\nAfter.\n"


def test_make_records_writes_every_block_from_the_run(tmp_path, run):
    root = tmp_path / "root"
    for name in ("README.md", "doc/datasheet.rst", "doc/outbuf.rst", "doc/runs.rst"):
        write(root / name, (ROOT / name).read_text())
    before = {name: (root / name).read_text() for name in ("doc/runs.rst", "doc/outbuf.rst")}
    environment = {key: value for key, value in os.environ.items() if not key.startswith("MAKE")}
    done = subprocess.run(["make", "--no-print-directory", "records", "RUN=made-up test run",
                           f"SIGNOFF_BUILD={run}", f"RECORDS_ROOT={root}"],
                          cwd=ROOT, capture_output=True, text=True, env=environment)
    assert done.returncode == 0, done.stderr

    readme = (root / "README.md").read_text()
    assert "Figures of the made-up test run." in readme
    assert re.search(r"\| Least differential peak-to-peak swing .* \| 1\.68 \| 0\.8361 \| 2\.35 \|"
                     r" +\| met \|", readme)
    assert "0.836 Vpp differential" in readme
    assert "the least at ss, in the made-up test run" in " ".join(readme.split())
    datasheet = (root / "doc/datasheet.rst").read_text()
    assert "from the made-up test run" in datasheet
    outbuf = (root / "doc/outbuf.rst").read_text()
    assert "e8edfa6" not in outbuf.split("What was not run")[0].split("Results")[1]
    assert outbuf.count("made-up test run") == 1
    runs = (root / "doc/runs.rst").read_text()
    assert "made-up test run" in runs
    # the rest of each note is left as it was
    for name, text in (("doc/runs.rst", runs), ("doc/outbuf.rst", outbuf)):
        begin, end = records.rst_markers("ten-cycle table" if "runs" in name
                                         else "outbuf results table")
        assert text.split(begin)[0] == before[name].split(begin)[0]
        assert text.split(end)[1] == before[name].split(end)[1]


def test_make_records_fails_on_a_missing_run(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("MAKE")}
    done = subprocess.run(["make", "--no-print-directory", "records", "RUN=test",
                           f"SIGNOFF_BUILD={tmp_path}", f"RECORDS_ROOT={tmp_path}"],
                          cwd=ROOT, capture_output=True, text=True, env=environment)
    assert done.returncode != 0


# NOISE AT SS AND FF

def noise_folder(folder, corner, total, extracted=True):
    log = folder / f"spec/noise/{corner}/command.log"
    write(log, f"jitter_estimate_ps = {total}\npump_ps = 0.248\npump_fraction_ps = 0.721\n"
               "ref_ps = 0.166\nvco_pn_1mhz_dbc = -111.5\npump_overlap_ps = 327.4\nbench_minutes = 5.2\n")
    write(folder / "netlists/vco.schematic.spice", ".subckt vco a\n.ends vco\n")
    if extracted:
        write(folder / "netlists/ilfd_core.spice", ".subckt ilfd_core a\n.ends ilfd_core\n")
    return folder


def test_noise_corners_known_answer(tmp_path):
    folders = [noise_folder(tmp_path / "noise_ss", "ss", 0.321),
               noise_folder(tmp_path / "noise_ff", "ff", 0.199)]
    text = records.noise_corners(folders, "local runs of commit 1234567")
    rows = table_rows(text)
    assert rows[0][:2] == ["Corner", "Total (ps)"]
    assert [row[:2] for row in rows[1:]] == [["ss", "0.321"], ["ff", "0.199"]]
    assert rows[1][5:7] == ["-111.5", "327.4"]
    words = " ".join(text.split())
    assert "from the local runs of commit 1234567" in words
    assert "from the schematic with the extracted ilfd_core" in words


def test_noise_corners_of_unlike_runs_fail(tmp_path):
    folders = [noise_folder(tmp_path / "noise_ss", "ss", 0.321),
               noise_folder(tmp_path / "noise_ff", "ff", 0.199, extracted=False)]
    with pytest.raises(ResultsError, match="different netlists"):
        records.noise_corners(folders, "runs")
    log = noise_folder(tmp_path / "noise_ff", "ff", "nan") / "spec/noise/ff/command.log"
    with pytest.raises(ResultsError, match="jitter_estimate_ps"):
        records.noise_corners(folders, "runs")
    write(log.parent.parent / "tt/command.log", "")
    with pytest.raises(ResultsError, match="one corner"):
        records.noise_corners(folders, "runs")
