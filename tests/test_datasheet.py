import hashlib
import json
import pathlib
import shutil
import subprocess

import pytest

from pictil import datasheet
from pictil.datasheet import DatasheetError
from pictil.results import ResultsError

CASES = pathlib.Path(__file__).resolve().parent / "cases/datasheet"


def demo_table(build=CASES / "runs"):
    return datasheet.specification(build, CASES / "signoff", "demo run", configs=("demo",))


def table_rows(text):
    """Cells of every list-table row in a text, header rows included."""
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     -"):
            rows[-1].append(line[7:])
    return rows


def row_of(text, start):
    return next(row for row in table_rows(text) if row[0].startswith(start))


def demo_copy(tmp_path):
    shutil.copytree(CASES / "runs", tmp_path / "runs")
    return tmp_path / "runs"


# SPECIFICATION TABLE

def test_corners_land_in_their_columns():
    row = row_of(demo_table(), "VCO range covered")
    assert row == ["VCO range covered, upper end (GHz)", "at least 6.55", "6.944", "6.726", "7.165", "",
                   "bench.py vco", "schematic, core extracted", "met"]


def test_a_mismatch_row_gives_its_worst_sample_and_its_pending_state():
    row = row_of(demo_table(), "Reference spur under mismatch")
    assert row[2:6] == ["in samples", "not run", "not run", "-60.7 of 3"]
    assert row[8] == "not met, pending"


def test_a_stretch_row_takes_its_state_from_the_report_notes():
    row = row_of(demo_table(), "Reference spur at typical")
    assert row[1] == "at most -45 (stretch)"
    assert row[2:5] == ["-68.7", "not run", "not run"]
    assert row[8] == "stretch, met on the schematic"


def test_rows_of_the_limits_come_before_the_project_rows():
    text = demo_table()
    assert text.index("Specification rows, configuration demo") < text.index("Loop bandwidth")
    assert text.index("Loop bandwidth") < text.index("Project rows, configuration demo")
    assert text.index("Project rows, configuration demo") < text.index("Core lock margin")
    assert "demo run" in text.split("\n")[0]


def test_a_drawn_cell_extracted_in_the_run_is_named():
    assert row_of(demo_table(), "Core lock margin")[2:] == [
        "120", "35.5", "210", "", "bench.py core", "extracted layout", "met"]
    assert row_of(demo_table(), "Loop bandwidth")[7] == "model"


def test_a_run_without_the_extraction_is_the_schematic(tmp_path):
    runs = demo_copy(tmp_path)
    (runs / "demo/netlists/core.spice").unlink()
    with pytest.raises(DatasheetError, match="netlist column"):
        demo_table(runs)
    values = runs / "demo/spec/values.csv"
    values.write_text(values.read_text().replace(",layout", ",schematic"))
    assert row_of(demo_table(runs), "Core lock margin")[7] == "schematic"


def test_a_missing_row_fails(tmp_path):
    runs = demo_copy(tmp_path)
    values = runs / "demo/spec/values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True)
                              if not line.startswith("bandwidth,")))
    with pytest.raises(DatasheetError, match="bandwidth"):
        demo_table(runs)


@pytest.mark.parametrize("old, new, error, match", [
    ("cover_high,ss,6.726,GHz,schematic\n", "", DatasheetError, "ss"),
    ("spur_mismatch,tt sample 3,-66.0,dBc,schematic\n", "", DatasheetError, "2 samples"),
    ("6.944", "6.94x", ResultsError, None),
], ids=["missing corner", "missing sample", "unparsed value"])
def test_a_damaged_values_file_fails(tmp_path, old, new, error, match):
    runs = demo_copy(tmp_path)
    values = runs / "demo/spec/values.csv"
    text = values.read_text()
    assert old in text
    values.write_text(text.replace(old, new))
    with pytest.raises(error, match=match):
        demo_table(runs)


def test_a_missing_folder_fails(tmp_path):
    with pytest.raises(DatasheetError, match="does not exist"):
        demo_table(tmp_path)


def test_a_row_missing_from_the_report_fails(tmp_path):
    runs = demo_copy(tmp_path)
    path = runs / "demo/report.json"
    report = json.loads(path.read_text())
    report["checks"]["spec"]["items"] = report["checks"]["spec"]["items"][1:]
    path.write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match="cover_high"):
        demo_table(runs)
    path.write_text("{")
    with pytest.raises(ResultsError, match="no spec check"):
        demo_table(runs)


# RUN NAME

def test_the_run_is_named_by_a_commit_that_holds_its_inputs(tmp_path):
    def git(*words):
        return subprocess.run(["git", "-C", str(tmp_path), "-c", "user.name=pictil",
                               "-c", "user.email=pictil@localhost", *words],
                              capture_output=True, check=True, text=True).stdout.strip()

    git("init", "-q")
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits/vco.spice").write_text(".subckt vco a b\n.ends vco\n")
    git("add", "circuits/vco.spice")
    git("commit", "-q", "-m", "vco")
    digest = hashlib.sha256(b".subckt vco a b\n.ends vco\n").hexdigest()
    build = tmp_path / "build/signoff"
    for config, inputs in (("pictil", {"circuits/vco.spice": digest}), ("ilfd", {})):
        (build / config).mkdir(parents=True)
        (build / config / "report.json").write_text(json.dumps(
            {"checks": {"spec": {"items": []}}, "inputs": inputs}))
    assert datasheet.run_name(build) == f"signoff run of commit {git('rev-parse', '--short', 'HEAD')}"
    (tmp_path / "circuits/vco.spice").write_text(".subckt vco a b c\n.ends vco\n")
    git("commit", "-q", "-a", "-m", "vco with a third pin")
    with pytest.raises(ResultsError, match="differs"):
        datasheet.run_name(build)


# POWER

def power_tree(build, vco_ma=2.5, drop=None):
    """A run folder with the figures that the power table reads, at every corner."""
    spec = build / "pictil/spec"
    files = {}
    for corner, total in (("tt", 18.0), ("ss", 14.0), ("ff", 22.0)):
        files[f"loop/{corner}/command.log"] = f"count_error = 0\npower_mw = {total}\n"
        files[f"loop/{corner}/work/vco_swing_3.log"] = "idd_ma = 9.0\n"
        files[f"loop/{corner}/work/vco_swing_12.log"] = (f"i_supply = -2e-3 from= 1.6e-09\n"
                                                         f"idd_ma = {vco_ma}\n")
        files[f"loop/{corner}/work/ilfd_point_4.log"] = "core_idd_ma = 2.0\n"
        files[f"loop/{corner}/work/div2_fit_9.log"] = "idd_ma = 0.005\n"
        files[f"outbuf/{corner}/command.log"] = "idd_6g40_ma = 7.0\npower_max_mw = 8.5\n"
    files["flow/tt/command.log"] = "power_mw = 1.6\n"
    for name, text in files.items():
        if name != drop:
            (spec / name).parent.mkdir(parents=True, exist_ok=True)
            (spec / name).write_text(text)
    (build / "pictil/report.json").write_text(json.dumps(
        {"checks": {"spec": {"items": []}}, "figures": {"total_power_mw": 19.6}}))
    return build


def test_power_by_block_from_the_printed_currents(tmp_path):
    text = datasheet.power(power_tree(tmp_path))
    assert row_of(text, "vco")[1:4] == ["3", "2.85", "3.15"]
    assert row_of(text, "ilfd_core")[1:4] == ["2.4", "2.28", "2.52"]
    assert row_of(text, "outbuf")[1:4] == ["8.4", "7.98", "8.82"]
    # 18 - 3 - 2.4 - 0.006 - 8.4 at tt
    assert row_of(text, "refbuf, pfd")[1] == "4.19"
    assert row_of(text, "Analog blocks")[1:4] == ["18", "14", "22"]
    assert row_of(text, "pictil_ctrl")[1:4] == ["1.6", "not run", "not run"]
    assert row_of(text, "IP")[1] == "19.6"


@pytest.mark.parametrize("drop", ["loop/ss/work/ilfd_point_4.log", "outbuf/ff/command.log",
                                  "flow/tt/command.log", "loop/tt/command.log"])
def test_power_fails_on_a_missing_log(tmp_path, drop):
    with pytest.raises(DatasheetError):
        datasheet.power(power_tree(tmp_path, drop=drop))


def test_power_fails_on_an_unprinted_figure(tmp_path):
    build = power_tree(tmp_path)
    (build / "pictil/spec/loop/ff/work/div2_fit_9.log").write_text("idd_ma = -\n")
    with pytest.raises(DatasheetError, match="idd_ma"):
        datasheet.power(build)


def test_power_fails_on_a_current_out_of_range(tmp_path):
    with pytest.raises(DatasheetError, match="mW"):
        datasheet.power(power_tree(tmp_path, vco_ma=-2.5))


# OPEN ITEMS AND THE DATASHEET

def test_open_items_keep_their_groups_and_figures():
    rows = table_rows(datasheet.open_items(CASES / "signoff"))
    assert rows[1:] == [["``core_fault``", "Parts not built",
                         "the fault of a missing contact in the core is not written"],
                        ["``demo:spec:spur_mismatch``", "Spur bench",
                         "-60.7 dBc at worst over the three samples"]]


def test_open_items_follow_the_pending_list_when_written(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text((CASES / "signoff/pending").read_text())
    assert len(table_rows(datasheet.open_items(tmp_path))) == 3
    pending.write_text("# SPUR BENCH\ndemo:spec:spur_mismatch    -58.2 dBc over ten samples\n")
    assert table_rows(datasheet.open_items(tmp_path))[1:] == [
        ["``demo:spec:spur_mismatch``", "Spur bench", "-58.2 dBc over ten samples"]]


def test_open_items_name_the_commit_of_the_pending_list(tmp_path):
    def git(*words):
        return subprocess.run(["git", "-C", str(tmp_path), "-c", "user.name=pictil",
                               "-c", "user.email=pictil@localhost", *words],
                              capture_output=True, check=True, text=True).stdout.strip()

    git("init", "-q")
    (tmp_path / "pending").write_text("# SPUR BENCH\ndemo:spec:spur    -60.7 dBc\n")
    git("add", "pending")
    git("commit", "-q", "-m", "pending")
    commit = git("rev-parse", "--short", "HEAD")
    assert f"(last changed in commit {commit})" in datasheet.open_items(tmp_path).replace("\n", " ")
    (tmp_path / "pending").write_text("# SPUR BENCH\ndemo:spec:spur    -58.0 dBc\n")
    assert f"(edited after commit {commit})" in datasheet.open_items(tmp_path).replace("\n", " ")


def test_only_the_open_items_are_rewritten_without_a_run(tmp_path):
    path = tmp_path / "datasheet.rst"
    spec, items = datasheet.markers("specification"), datasheet.markers("open items")
    path.write_text(f"{spec[0]}\n\nrun table\n\n{spec[1]}\n\n{items[0]}\n\nstale items\n\n{items[1]}\n")
    assert datasheet.main(["--open-items", "--datasheet", str(path)]) == 0
    text = path.read_text()
    assert "run table" in text and "stale items" not in text
    assert "from the pending list of signoff" in text


def test_a_pending_row_without_text_fails(tmp_path):
    (tmp_path / "pending").write_text("# PARTS NOT BUILT\ncore_fault\n")
    with pytest.raises(ResultsError, match="pending:2"):
        datasheet.open_items(tmp_path)
    with pytest.raises(ResultsError):
        datasheet.open_items(tmp_path / "nowhere")


def test_the_datasheet_needs_its_markers(tmp_path):
    path = tmp_path / "datasheet.rst"
    begin, end = datasheet.markers("power")
    path.write_text("Power\n=====\n\nno table here\n")
    with pytest.raises(DatasheetError):
        datasheet.rewrite(path, {"power": "new"})
    path.write_text(f"Power\n=====\n\n{begin}\n\nold\n\n{end}\n\nAfter.\n")
    datasheet.rewrite(path, {"power": "new"})
    assert path.read_text() == f"Power\n=====\n\n{begin}\n\nnew\n\n{end}\n\nAfter.\n"
