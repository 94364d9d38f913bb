import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl/pictil_ctrl.sv"
BENCHES = ROOT / "tests/logic"
FAULT = ROOT / "tests/faults/array_cal_no_count.patch"


def icarus(tmp_path, testbench, rtl=RTL, plusargs=()):
    image = tmp_path / "image.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(rtl), str(BENCHES / testbench)],
                   check=True, capture_output=True, text=True, timeout=300)
    proc = subprocess.run(["vvp", "-n", str(image), *plusargs], check=True, capture_output=True,
                          text=True, timeout=300)
    return proc.stdout


def figure(text, name):
    match = re.search(rf"^{name} = (-?\d+)$", text, re.M)
    assert match, f"no {name} in the output"
    return int(match.group(1))


def changed(tmp_path, old, new):
    text = RTL.read_text()
    assert text.count(old) == 1
    copy = tmp_path / "pictil_ctrl.sv"
    copy.write_text(text.replace(old, new))
    return copy


def test_lint_is_clean():
    proc = subprocess.run(["verilator", "--lint-only", "-Wall", str(RTL)], capture_output=True,
                          text=True, timeout=120)
    assert proc.returncode == 0, proc.stderr


def test_reset_leaves_no_unknown_output(tmp_path):
    assert figure(icarus(tmp_path, "tb_reset.sv"), "reset_unknowns") == 0


def test_reset_test_sees_an_unreset_output(tmp_path):
    rtl = changed(tmp_path, "      quiet       <= '0;\n      ref_lost    <= 1'b1;\n",
                  "      quiet       <= '0;\n")
    assert figure(icarus(tmp_path, "tb_reset.sv", rtl), "reset_unknowns") > 0


def test_sweep_trips_a_toggle_on_every_clk_edge(tmp_path):
    rtl = changed(tmp_path, "if (toggle_phase == 2'd3) ref_toggle <= ~ref_toggle;",
                  "ref_toggle <= ~ref_toggle;")
    trips = [figure(icarus(tmp_path, "tb_ref_loss_sweep.sv", rtl,
                           [f"+setup_rise={rise}", f"+setup_fall={fall}"]), "sweep_trips")
             for rise, fall in ((390, 240), (240, 390))]
    assert all(trip > 0 for trip in trips)
    equal = icarus(tmp_path, "tb_ref_loss_sweep.sv", rtl, ["+setup_rise=300", "+setup_fall=300"])
    assert figure(equal, "sweep_trips") == 0


def test_sweep_holds_with_the_fourth_cycle_toggle(tmp_path):
    for rise, fall in ((390, 240), (240, 390)):
        out = icarus(tmp_path, "tb_ref_loss_sweep.sv", RTL,
                     [f"+setup_rise={rise}", f"+setup_fall={fall}"])
        assert figure(out, "sweep_trips") == 0
        assert figure(out, "sweep_span_ps") >= 10000
        assert 16 <= figure(out, "loss_cycles") <= 24


def test_loop_cases_pass_and_the_calibration_fault_is_seen(tmp_path):
    out = icarus(tmp_path, "tb_pictil_ctrl.sv")
    assert figure(out, "failures") == 0, out
    assert figure(out, "cases") == 25

    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(RTL, copy / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=copy, check=True, timeout=60)
    out = icarus(tmp_path, "tb_pictil_ctrl.sv", copy / "rtl/pictil_ctrl.sv")
    assert {"array_cal_fail", "cal_fail_no_code"} <= failed_cases(out), out


def failed_cases(text):
    return set(re.findall(r"^case (\w+): FAIL", text, re.M))


def test_gap_cases_see_a_gap_taken_as_lock_error(tmp_path):
    rtl = changed(tmp_path, "assign gap = delta >= 5'd3;", "assign gap = 1'b0;")
    out = icarus(tmp_path, "tb_pictil_ctrl.sv", rtl, ["+group=sweep"])
    assert {"gap_sweep_band_search", "gap_sweep_array_cal", "gap_sweep_locking",
            "gap_sweep_locked"} <= failed_cases(out), out


def test_hold_case_sees_a_count_cleared_by_any_lock(tmp_path):
    rtl = changed(tmp_path, "if (hold_done) restarts_next = '0;", "restarts_next = '0;")
    out = icarus(tmp_path, "tb_pictil_ctrl.sv", rtl, ["+group=sweep"])
    assert "restart_count_hold" in failed_cases(out), out
    out = icarus(tmp_path, "tb_pictil_ctrl.sv", rtl, ["+group=repairs"])
    assert "vco_near_miss" in failed_cases(out), out


def test_precharge_case_sees_the_precharge_left_on(tmp_path):
    rtl = changed(tmp_path,
                  "          hold_next      = 1'b0;\n          precharge_next = 1'b0;\n"
                  "        end else begin",
                  "          hold_next      = 1'b0;\n        end else begin")
    out = icarus(tmp_path, "tb_pictil_ctrl.sv", rtl, ["+group=repairs"])
    assert failed_cases(out) == {"ref_lost_precharge"}, out


def test_search_loss_case_sees_a_loss_that_is_ignored(tmp_path):
    rtl = changed(tmp_path,
                  "    end else if ((lost || gap) && state != STARTUP && state != FAIL) begin",
                  "    end else if ((lost || gap) && state != STARTUP && state != FAIL && "
                  "state != BAND_SEARCH) begin")
    out = icarus(tmp_path, "tb_pictil_ctrl.sv", rtl, ["+group=repairs"])
    assert "ref_lost_search_divided" in failed_cases(out), out


def test_stuck_case_sees_a_watch_window_too_short(tmp_path):
    rtl = changed(tmp_path, "localparam int WATCH_CYCLES     = 8192;",
                  "localparam int WATCH_CYCLES     = 1024;")
    out = icarus(tmp_path, "tb_pictil_ctrl.sv", rtl, ["+group=sweep"])
    assert "stuck_short_locked" in failed_cases(out), out


def test_unlocked_search_case_sees_every_read_on_the_first_code(tmp_path):
    picking = "                array_seq_next = picked;\n                step_next      = SETTLE;"
    rtl = changed(tmp_path, picking, "                step_next      = SETTLE;")
    out = icarus(tmp_path, "tb_pictil_ctrl.sv", rtl, ["+group=sequence"])
    assert "search_code_unlocked" in failed_cases(out), out


def test_unlocked_search_case_counts_sign_errors(tmp_path):
    out = icarus(tmp_path, "tb_pictil_ctrl.sv", RTL, ["+group=sequence", "+ilfd_move=80e6"])
    match = re.search(r"^case search_code_unlocked: FAIL .* (\d+) sign errors", out, re.M)
    assert match and int(match.group(1)) >= 1, out


def test_calibration_case_sees_the_lower_code_tried_first(tmp_path):
    rtl = changed(tmp_path, "swap_next    = recount_distance < recount;",
                  "swap_next    = candidate[1] < candidate[0];")
    out = icarus(tmp_path, "tb_pictil_ctrl.sv", rtl, ["+group=sequence"])
    assert "cal_keeps_nearest" in failed_cases(out), out


def test_survey_loss_case_sees_a_survey_that_is_not_run_again(tmp_path):
    resume = "        if (state == LOCKING || state == LOCKED) begin\n"
    rtl = changed(tmp_path, resume + "          state_next     = LOCKING;",
                  resume.replace("LOCKED)", "LOCKED || state == SURVEY)") +
                  "          state_next     = LOCKING;")
    out = icarus(tmp_path, "tb_pictil_ctrl.sv", rtl, ["+group=sequence"])
    assert "survey_reference_lost" in failed_cases(out), out


def test_manual_loss_case_sees_the_vco_left_off(tmp_path):
    rtl = changed(tmp_path, "        state_next  = LOCKING;\n        vco_on_next = 1'b1;\n",
                  "        state_next  = LOCKING;\n")
    out = icarus(tmp_path, "tb_pictil_ctrl.sv", rtl, ["+group=sequence"])
    assert failed_cases(out) == {"manual_survey_loss"}, out
