import pathlib

import pytest

from pictil import spice

ROOT = pathlib.Path(__file__).resolve().parents[1]
VDD = spice.CORNERS["tt"]["vdd"]


def run_deck(tmp_path, deck, params):
    run_dir = spice.prepare(tmp_path / "run", corner="tt")
    spice.write_deck(run_dir, ROOT / "benches" / deck, params)
    return spice.figures(spice.run(run_dir, deck, timeout=900))


def test_refbuf_rests_at_a_rail_with_the_input_removed(tmp_path):
    found = run_deck(tmp_path, "refbuf.sp", {"removed": 1})
    assert found["rest_toggles"] == 0
    assert min(found["rest_v"], VDD - found["rest_v"]) < 0.1 * VDD


def test_pfd_guard_holds_the_pump_without_reference(tmp_path):
    found = run_deck(tmp_path, "pfd.sp", {"case": 1})
    assert found["hold_v"] > 0.9 * VDD
    assert abs(found["icp_hold_ua"]) < 1.0
    # the same pump drives its full current before the guard acts
    assert abs(found["icp_open_ua"]) > 200
    assert 0 < found["hold_after_ns"] < 1.0


def test_pump_fit_run_reads_each_side_and_nothing_else(tmp_path):
    found = run_deck(tmp_path, "cp.sp", {"fit": 1, "code": 3})
    top = round(VDD * 1000)
    # the up source runs out of headroom at vdd and the down sink at 0 V
    assert found["fit_up_v0_ua"] > 200 and found[f"fit_up_v{top}_ua"] < 10
    assert found["fit_dn_v0_ua"] < 10 and found[f"fit_dn_v{top}_ua"] > 200
    assert found["fit_rpre_ohm"] > 0
    assert "ibias_ua" not in found


@pytest.mark.parametrize("vpp", [0.4, 1.2])
def test_refbuf_duty_at_both_ends_of_the_input_range(tmp_path, vpp):
    found = run_deck(tmp_path, "refbuf.sp", {"vpp": vpp})
    assert 45 <= found["duty_pct"] <= 55
