
import pytest

from pictil import tables
from pictil.tables import TableError


def write_synthetic(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "nmos_tt.csv").write_text(text)


@pytest.fixture
def table_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "TABLES", tmp_path)
    return tmp_path


def synthetic_rows():
    # gm/ID falls by one per 10 mV and the current rises by 1 uA/um, with a peak in weak inversion
    rows = ["# generated", "l_um,vgs,id_per_um,gm_id,gds_per_id,ft_ghz,cgg_ff_per_um"]
    for length in (0.13, 0.5):
        scale = 1.0 if length == 0.13 else 0.5
        rows.append(f"{length},0.20,0.1,18,0.5,1,1.0")
        for step in range(11):
            vgs = 0.30 + 0.01 * step
            rows.append(f"{length},{vgs:.2f},{scale * (1 + step)},{20 - step},0.5,{10 * scale},1.0")
    return "\n".join(rows) + "\n"


def test_lookup_known_answer(table_folder):
    write_synthetic(table_folder, synthetic_rows())
    result = tables.lookup_device("nmos", "tt", gmid=15.5, length=0.13)
    assert result["vgs"] == pytest.approx(0.345)
    assert result["id_per_um"] == pytest.approx(5.5)


def test_lookup_interpolates_length(table_folder):
    write_synthetic(table_folder, synthetic_rows())
    middle = (0.13 + 0.5) / 2
    result = tables.lookup_device("nmos", "tt", gmid=15.0, length=middle)
    assert result["id_per_um"] == pytest.approx((6.0 + 3.0) / 2)
    assert result["ft_ghz"] == pytest.approx(7.5)


def test_lookup_outside_range_fails(table_folder):
    write_synthetic(table_folder, synthetic_rows())
    with pytest.raises(TableError):
        tables.lookup_device("nmos", "tt", gmid=25, length=0.13)
    with pytest.raises(TableError):
        tables.lookup_device("nmos", "tt", gmid=15, length=2.0)


def test_missing_table_fails(table_folder):
    with pytest.raises(TableError, match="missing"):
        tables.lookup_device("nmos", "tt", gmid=12, length=0.13)
    assert tables.main(["lookup", "pmos", "--gmid", "12"]) == 1


def test_garbled_table_fails(table_folder):
    write_synthetic(table_folder, "# generated\nl_um,vgs,id_per_um\n0.13,0.5,abc\n")
    with pytest.raises(TableError, match="not numeric"):
        tables.read_table("nmos", "tt")


def test_ragged_simulation_output_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("v-sweep gm\n0.1 1e-6\n0.2\n")
    with pytest.raises(TableError):
        tables.read_columns(path)


def test_operating_point_matches_finite_differences(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "WORK", tmp_path)
    monkeypatch.setattr(tables, "_prepared", set())
    errors = tables.check_point("nmos", "tt")
    assert all(abs(error) < tables.FINITE_DIFFERENCE_TOLERANCE for error in errors.values())
