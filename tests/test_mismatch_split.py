import math

import pytest

from pictil import mismatch_split as split
from pictil import spice
from pictil.measure import MeasureError
from pictil.spice import SimError

DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}
KIT = {"sg13g2_inv_1": [".subckt sg13g2_inv_1 Y A VDD VSS",
                        "XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1",
                        "XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1",
                        ".ends"]}

NETLIST = """\
.subckt cp up dn ibias vdd vss
xpu pus pbias vdd vdd sg13_lv_pmos w=96u l=1u ng=16      $ always-on unit
xpud nud up hud vdd sg13_lv_pmos w=6u l=0.13u ng=2
xmn0 rmn ibias vss vss sg13_lv_nmos w=48u l=2u ng=8
xrpq vdd prb vss rppd w=1u l=30.8u b=0
xhinv holdx holdn vdd vss sg13g2_inv_1
xcw_pus pus vss cparasitic c=6f
.ends cp
.subckt bias en ibias vdd vss
xpa vbe core_gate vdd vdd sg13_lv_pmos w=36u l=4u ng=4    ; large area for matching
.ends bias
"""


def device_lines(text, cell):
    lines, inside = {}, False
    for line in text.splitlines():
        if line.lower().startswith(f".subckt {cell} "):
            inside = True
        elif line.lower().startswith(".ends"):
            inside = False
        elif inside and line.lower().startswith("x"):
            lines[line.split()[0]] = line
    return lines


# MISMATCH LIBRARIES

def test_switch_keeps_the_draw_and_scales_the_deviation():
    line = "+ w='agauss(w, sg13g2_lv_nmos_dw_mm, (mm_ok != 1 ? 0 : 1))'"
    out = split.SWITCH.sub(lambda m: f"({m[2]} + (mm_ok != 1 ? 0 : 1)*({m[1]}({m[2]}, {m[3]}, 1)"
                                     f" - ({m[2]})))", line)
    assert out == ("+ w='(w + (mm_ok != 1 ? 0 : 1)*(agauss(w, sg13g2_lv_nmos_dw_mm, 1) - (w)))'")


def test_libraries_of_the_kit_are_rewritten_whole(tmp_path):
    devices = split.switchable_libs(tmp_path)
    assert {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"} <= devices
    assert "cparasitic" not in devices
    text = (tmp_path / "sg13g2_moslv_mod_mismatch.lib").read_text(encoding="latin-1")
    assert "agauss(0, sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12), 1)" in text
    assert ", (mm_ok != 1 ? 0 : 1))" not in text
    corner = (tmp_path / "cornerMOSlv.lib").read_text(encoding="latin-1")
    assert f".include {tmp_path / 'sg13g2_moslv_mod_mismatch.lib'}" in corner
    assert f".include {spice.MODELS / 'sg13g2_moslv_mismatch.lib'}" in corner


def test_a_switch_of_another_form_fails(tmp_path, monkeypatch):
    models = tmp_path / "kit"
    models.mkdir()
    for corner_lib, (_, module) in split.MISMATCH_LIBS.items():
        (models / module).write_text(".param x='agauss(max(1, 2), 0.1, (mm_ok != 1 ? 0 : 1))'\n")
        (models / corner_lib).write_text(f".include {module}\n")
    monkeypatch.setattr(spice, "MODELS", models)
    with pytest.raises(SimError):
        split.switchable_libs(tmp_path / "out")


def test_sample_header_names_the_seed_and_the_copies(tmp_path):
    header = split.sample_header(tmp_path, "tt", 7)
    assert ".option seed=7 " in header
    assert f".lib {tmp_path / 'cornerMOSlv.lib'} mos_tt_mismatch" in header
    assert f".lib {tmp_path / 'cornerRES.lib'} res_typ_mismatch" in header
    assert ".param vdd=1.2" in header


# GROUPS

def test_groups_take_their_own_devices_only():
    assert split.member("sources", "cp", "xpu")
    assert split.member("sources", "cp", "xnd2")
    assert not split.member("sources", "cp", "xpud")
    assert split.member("drivers", "cp", "xpud")
    assert split.member("replica", "cp", "xmn0")
    assert split.member("replica", "cp", "xmpc2")
    assert not split.member("replica", "cp", "xbnm1")
    assert split.member("other", "cp", "xbnm1")
    assert not split.member("other", "cp", "xpu")
    assert split.member("outside", "bias", "xpa")
    assert not split.member("outside", "cp", "xbnm1")
    assert split.member("flops", "pfd", "xna1")
    assert split.member("flops", "pfd", "xcd")
    assert not split.member("flops", "pfd", "xnux")
    assert split.member("outputs", "pfd", "xnux")
    assert split.member("all", "pfd", "xpua1")
    assert not split.member("none", "pfd", "xpua1")


def test_netlist_keeps_only_the_group_on():
    text = split.switch_netlist(NETLIST, "sources", DEVICES, KIT)
    cp = device_lines(text, "cp")
    assert "mm_ok" not in cp["xpu"]
    assert cp["xpu"].endswith("$ always-on unit")
    assert cp["xpud"].endswith(" mm_ok=0")
    assert "mm_ok=0" in cp["xrpq"]
    assert "sg13g2_inv_1_mm0" in cp["xhinv"]
    assert "mm_ok" not in cp["xcw_pus"]
    bias = device_lines(text, "bias")
    assert bias["xpa"].index("mm_ok=0") < bias["xpa"].index(";")
    copy = device_lines(text, "sg13g2_inv_1_mm0")
    assert all(line.endswith(" mm_ok=0") for line in copy.values()) and len(copy) == 2


def test_outside_group_leaves_pump_off_and_bias_on():
    text = split.switch_netlist(NETLIST, "outside", DEVICES, KIT)
    assert "mm_ok" not in device_lines(text, "bias")["xpa"]
    assert device_lines(text, "cp")["xpu"].count("mm_ok=0") == 1


# TABLE

def test_spread_of_known_values():
    low, high, sigma = split.spread([1.0, 3.0, 2.0, 6.0])
    assert (low, high) == (1.0, 6.0)
    assert sigma == pytest.approx(2.1602, abs=1e-4)


@pytest.mark.parametrize("values", [[1.0], [1.0, math.nan], []])
def test_spread_of_too_few_or_missing_values_fails(values):
    with pytest.raises(MeasureError):
        split.spread(values)


def test_table_gives_signed_extremes_in_both_orders():
    runs = {("flops", 1): {"lock_skew_ps": -4.0, "charge_gain_ratio": 1.1},
            ("flops", 2): {"lock_skew_ps": 2.0, "charge_gain_ratio": 0.9}}
    swapped = {("flops", 1): runs[("flops", 2)], ("flops", 2): runs[("flops", 1)]}
    for results in (runs, swapped):
        assert split.table(results, ["flops"]) == [["flops", "-4.00", "2.00", "4.24", "0.900",
                                                    "1.100"]]


def test_table_marks_a_failed_run():
    results = {("replica", 1): {"lock_skew_ps": 1.0, "charge_gain_ratio": 1.0},
               ("replica", 2): {"error": "ngspice failed"}}
    assert split.table(results, ["replica"])[0][1:] == ["failed"] * 5
