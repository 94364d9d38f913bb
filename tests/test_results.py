import pathlib

import pytest

from pictil import results
from pictil.results import ResultsError

CASES = pathlib.Path(__file__).resolve().parent / "cases/results"


def demo_table():
    return results.table(("demo",), build=CASES / "runs", signoff=CASES / "signoff")


def row_cells(text, start):
    line = next(line for line in text.splitlines() if line.startswith(f"| {start}"))
    return [cell.strip() for cell in line.strip("|").split("|")]


def test_corners_land_in_their_columns():
    cells = row_cells(demo_table(), "VCO range covered")
    assert cells[1] == "at least 6.55"
    assert cells[2:5] == ["6.944", "6.726", "7.165"]
    assert cells[6] == "bench.py vco"
    assert cells[7] == "schematic"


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
    assert cells[7] == "model"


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


def test_readme_needs_its_markers(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# title\nno table here\n")
    with pytest.raises(ResultsError):
        results.rewrite(readme, "| a |")
    readme.write_text(f"# title\n{results.BEGIN}\nold\n{results.END}\nafter\n")
    results.rewrite(readme, "| new |")
    assert readme.read_text() == f"# title\n{results.BEGIN}\n| new |\n{results.END}\nafter\n"
