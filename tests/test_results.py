import json
import pathlib
import re
import shutil

import pytest

from pictil import results
from pictil.results import ResultsError

CASES = pathlib.Path(__file__).resolve().parent / "cases/results"


def demo_table():
    return results.table(("demo",), build=CASES / "runs", signoff=CASES / "signoff")


def row_cells(text, start):
    line = next(line for line in text.splitlines() if line.startswith(f"| {start}"))
    return [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip("|"))]


def demo_copy(tmp_path):
    shutil.copytree(CASES / "runs", tmp_path / "runs")
    return tmp_path / "runs"


def test_corners_land_in_their_columns():
    cells = row_cells(demo_table(), "VCO range covered")
    assert cells[1] == "at least 6.55"
    assert cells[2:5] == ["6.944", "6.726", "7.165"]
    assert cells[7] == "bench.py vco"
    assert cells[8] == "schematic, core extracted"


# STATE

def test_a_passed_row_is_met():
    assert row_cells(demo_table(), "VCO range covered")[6] == "met"
    assert row_cells(demo_table(), "Loop bandwidth")[6] == "met"


def test_an_open_row_gives_its_pending_reason():
    cells = row_cells(demo_table(), "Reference spur")
    assert cells[6] == "open, -60.7 dBc at worst over three samples \\| one run"


def test_a_failed_row_without_a_pending_row_is_a_miss():
    # the pending row of another configuration with the same row name does not cover it
    assert row_cells(demo_table(), "Phase margin")[6] == "miss"


def test_a_row_without_values_shows_as_a_miss(tmp_path):
    runs = demo_copy(tmp_path)
    values = runs / "demo/spec/values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True)
                              if not line.startswith("phase_margin,")))
    cells = row_cells(results.table(("demo",), build=runs, signoff=CASES / "signoff"), "Phase margin")
    assert cells[2:7] == ["", "", "", "", "miss"]


def test_a_row_the_report_does_not_judge_fails(tmp_path):
    runs = demo_copy(tmp_path)
    path = runs / "demo/report.json"
    report = json.loads(path.read_text())
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"]
                                         if item["name"] != "cover_high"]
    path.write_text(json.dumps(report))
    with pytest.raises(ResultsError, match="cover_high"):
        results.table(("demo",), build=runs, signoff=CASES / "signoff")
    path.write_text("{")
    with pytest.raises(ResultsError):
        results.table(("demo",), build=runs, signoff=CASES / "signoff")


def test_pending_keys_cover_rows_by_pattern():
    pending = [("", "demo:spec:spur*", "by pattern"), ("", "d*:spec", "whole check"),
               ("", "demo:lvs", "another check"), ("", "core_fault", "no colon")]
    assert results.pending_reason(pending, "demo", "spur_mismatch") == "by pattern"
    assert results.pending_reason(pending, "demo", "bandwidth") == "whole check"
    assert results.pending_reason(pending[2:], "demo", "bandwidth") is None
    assert results.pending_reason(pending, "ilfd", "spur") is None


@pytest.mark.parametrize("line", ["demo:spec:spur\n", "demo:spec:spur   \n", "demo::spur  text\n",
                                  "demo:spec:spur:x  text\n"],
                         ids=["no text", "blank text", "empty check", "four parts"])
def test_a_garbled_pending_line_fails(tmp_path, line):
    signoff = tmp_path / "signoff"
    shutil.copytree(CASES / "signoff", signoff)
    (signoff / "pending").write_text(f"# SPUR BENCH\n{line}")
    with pytest.raises(ResultsError, match="pending:2"):
        results.table(("demo",), build=CASES / "runs", signoff=signoff)


def test_a_missing_pending_list_fails(tmp_path):
    signoff = tmp_path / "signoff"
    shutil.copytree(CASES / "signoff", signoff)
    (signoff / "pending").unlink()
    with pytest.raises(ResultsError, match="pending"):
        results.table(("demo",), build=CASES / "runs", signoff=signoff)


# SOURCE

def test_the_source_is_what_the_run_extracted(tmp_path):
    runs = demo_copy(tmp_path)
    (runs / "demo/netlists/core.spice").unlink()
    table = results.table(("demo",), build=runs, signoff=CASES / "signoff")
    assert row_cells(table, "VCO range covered")[8] == "schematic"
    shutil.rmtree(runs / "demo/netlists")
    with pytest.raises(ResultsError, match="netlists"):
        results.table(("demo",), build=runs, signoff=CASES / "signoff")


def test_a_bench_holding_a_drawn_cell_names_it():
    benches = {"ilfd": {"cell": ["vcobuf", "ilfd_core", "prescaler"]}, "vco": {"cell": "vco"}}
    row = {"name": "cover", "figure": "ilfd.cover_low_ghz"}
    assert results.source_of(row, benches, {"ilfd_core"}) == "schematic, ilfd_core extracted"
    assert results.source_of({"name": "reach", "figure": "vco.reach_low_mhz"}, benches,
                             {"ilfd_core"}) == "schematic"
    assert results.source_of({"name": "core", "figure": "ilfd_core.cover_margin_mhz",
                              "cell": "ilfd_core"}, {}, {"ilfd_core"}) == "extracted layout"


def test_model_rows_name_the_model():
    cells = row_cells(demo_table(), "Loop bandwidth")
    assert cells[1] == "2.8 to 5.2"
    assert cells[8] == "model"


def test_flow_rows_name_the_routed_layout():
    row = {"name": "setup_slack_slow", "figure": "flow.setup_slack_slow_ns"}
    benches = {"flow": {"command": "python3 python/pictil/flow_bench.py"}}
    assert results.source_of(row, benches) == "routed layout, extracted"
    assert results.run_of(row, benches) == "flow_bench.py"


def test_worst_sample_is_nearest_the_limit():
    cells = row_cells(demo_table(), "Reference spur")
    assert cells[5] == "-60.7 of 3"


def test_label_keeps_the_whole_description_and_escapes_bars():
    row = {"name": "stress", "unit": "V",
           "about": "Worst peak |VGS|, |VGD| or |VDS| of any device, vctrl 0 V to vdd; the core alone"}
    text = results.label(row)
    assert text == "Worst peak \\|VGS\\|, \\|VGD\\| or \\|VDS\\| of any device, vctrl 0 V to vdd (V)"
    line = f"| {text} | a |"
    assert len(line.replace("\\|", "").strip("|").split("|")) == 2


@pytest.mark.parametrize("numbers", [(3.0, 5.1), (5.1, 3.0)])
def test_worst_of_a_two_sided_row_in_both_orders(numbers):
    row = {"min": 2.8, "max": 5.2}
    assert results.worst(row, list(numbers)) == 5.1


@pytest.mark.parametrize("numbers", [(-60.7, -62.4), (-62.4, -60.7)])
def test_worst_of_a_max_row_in_both_orders(numbers):
    assert results.worst({"max": -40}, list(numbers)) == -60.7


def test_missing_values_fail(tmp_path):
    with pytest.raises(ResultsError):
        results.table(("demo",), build=tmp_path, signoff=CASES / "signoff")


def test_garbled_value_fails(tmp_path):
    spec = tmp_path / "demo/spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\ncover_high,tt,6.9x,GHz,s\n")
    with pytest.raises(ResultsError):
        results.table(("demo",), build=tmp_path, signoff=CASES / "signoff")


def test_header_without_values_fails(tmp_path):
    spec = tmp_path / "demo/spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row;where;value\n")
    with pytest.raises(ResultsError):
        results.table(("demo",), build=tmp_path, signoff=CASES / "signoff")


def test_the_block_names_its_run():
    text = results.block("CI run of commit 1234567", demo_table())
    assert text.splitlines()[0] == "Figures of the CI run of commit 1234567."
    assert text.splitlines()[2].startswith("| Figure | Limit |")


def test_readme_needs_its_markers(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# title\nno table here\n")
    with pytest.raises(ResultsError):
        results.rewrite(readme, "| a |")
    readme.write_text(f"# title\n{results.BEGIN}\nold\n{results.END}\nafter\n")
    results.rewrite(readme, "| new |")
    assert readme.read_text() == f"# title\n{results.BEGIN}\n| new |\n{results.END}\nafter\n"
