import pathlib
import shutil

import numpy as np
import pytest
from scipy import signal

from pictil import model_compare, model_fit, model_run
from pictil.measure import MeasureError
from pictil.runner import Bench
from pictil.spice import SimError

PERIOD = 5e-9
needs_tools = pytest.mark.skipif(shutil.which("ngspice") is None or shutil.which("openvaf") is None,
                                 reason="needs ngspice and openvaf")


def synthetic_run(errors, slip_at=None):
    """Reference edges every period, feedback edges offset by errors, one model cycle per
    feedback edge; slip_at inserts one extra model cycle."""
    errors = np.asarray(errors, dtype=float)
    ref = 1e-9 + PERIOD * np.arange(errors.size)
    fb = ref + errors
    osc = np.concatenate([[fb[0] - PERIOD], fb - 0.2e-9, [fb[-1] + PERIOD]])
    if slip_at is not None:
        osc = np.sort(np.append(osc, fb[slip_at] + 1e-9))
    return model_run.StepRun(ref, fb, fb, osc, errors, ref, ref)


def test_cycle_errors_sign_and_value():
    ref = 1e-9 + PERIOD * np.arange(5)
    late = model_run.cycle_errors(ref, ref + 30e-12)
    early = model_run.cycle_errors(ref, ref - 20e-12)
    assert np.allclose(late, 30e-12) and np.allclose(early, -20e-12)


def test_cycle_errors_fail_on_a_missing_edge():
    ref = 1e-9 + PERIOD * np.arange(5)
    with pytest.raises(MeasureError):
        model_run.cycle_errors(ref, np.delete(ref, 2) + 10e-12)
    with pytest.raises(MeasureError):
        model_run.cycle_errors(ref, [])


def test_settle_residual_known_answer_both_orders():
    tail = np.concatenate([np.full(30, 50e-12), np.linspace(8e-12, 0, 20)])
    assert model_run.settle_residual(tail) == pytest.approx(8e-12)
    assert model_run.settle_residual(-tail) == pytest.approx(8e-12)
    rising = np.concatenate([np.zeros(30), np.linspace(0, 3e-12, 20)])
    assert model_run.settle_residual(rising) == pytest.approx(3e-12)


def test_settle_residual_fails_on_short_or_garbled_input():
    with pytest.raises(MeasureError):
        model_run.settle_residual(np.zeros(10))
    with pytest.raises(MeasureError):
        model_run.settle_residual(np.append(np.zeros(30), np.nan))


def test_settle_count_error_zero_and_one_slip():
    clean = synthetic_run(np.full(60, 2e-12))
    assert model_run.settle_count_error(clean) == 0
    slipped = synthetic_run(np.full(60, 2e-12), slip_at=45)
    assert model_run.settle_count_error(slipped) == model_fit.RATIO
    early = synthetic_run(np.full(60, -3e-12))
    assert model_run.settle_count_error(early) == 0


def test_settle_count_error_needs_41_edges():
    with pytest.raises(MeasureError):
        model_run.settle_count_error(synthetic_run(np.zeros(40)))


def test_locked_phase_known_answer():
    fit = model_fit.nominal()
    fit.ilfd[3] = (6.3, 6.5)
    assert model_run.locked_phase(fit, 3, 6.46) == pytest.approx((0.8, -0.6))
    assert model_run.locked_phase(fit, 3, 6.6) == (1.0, 0.0)


@needs_tools
def test_phase_domain_loop_at_the_plans_values(tmp_path):
    bench = Bench("model", "tt", tmp_path)
    fit = model_fit.nominal()
    fit.ilfd = {code: (5.0, 8.0) for code in range(8)}
    fit.dn_delay = fit.prescaler_delay = 0.0
    band = 14
    vctrl = model_fit.vctrl_at(fit, band, 6.4)
    bandwidth, margin = model_run.loop_gain(bench, fit, band, 3, vctrl)
    assert bandwidth == pytest.approx(4.0, abs=0.02)
    # the divider's Adler pole at 1.5 GHz half-width costs about 0.15 degrees
    assert margin == pytest.approx(61.55, abs=0.2)


@needs_tools
def test_nominal_model_settles_from_a_phase_step(tmp_path):
    bench = Bench("model", "tt", tmp_path)
    fit = model_fit.nominal()
    model_run.prepare(bench, fit, "nominal")
    band = 14
    vctrl = model_fit.vctrl_at(fit, band, 6.4)
    run = model_run.step_run(bench, fit, band, 3, vctrl, 6.4e9, 200e-12, 60)
    errors = run.errors * 1e12
    assert errors[0] == pytest.approx(200, abs=3)
    assert -36 < errors.min() < -26
    assert model_run.settle_count_error(run) == 0
    # the detector takes the feedback edges within a few ps of the resonator's crossings
    late = run.fb_digital[-30:] - run.fb_edges[-30:]
    assert np.all(np.abs(late) < 4e-12)


def test_error_pct_known_answer_and_both_orders():
    model = np.array([200, 150, 90, 40]) * 1e-12
    transistor = np.array([200, 140, 100, 30, 0]) * 1e-12
    assert model_compare.error_pct(model, transistor) == pytest.approx(5.0)
    assert model_compare.error_pct(transistor, model) == pytest.approx(5.0)
    assert model_compare.error_pct(model, -transistor) == pytest.approx(200.0)


def test_error_pct_fails_on_short_or_garbled_input():
    with pytest.raises(MeasureError):
        model_compare.error_pct([200e-12], [200e-12, 100e-12])
    with pytest.raises(MeasureError):
        model_compare.error_pct([200e-12, np.nan], [200e-12, 100e-12])


@needs_tools
def test_model_errors_start_from_the_given_frequency(tmp_path, monkeypatch):
    bench = Bench("model", "tt", tmp_path)
    fit = model_fit.nominal()
    fit.ilfd = {code: (6.2, 6.6) for code in range(8)}
    monkeypatch.setattr(model_compare.model_blocks, "comparison_fit", lambda *args: fit)
    vctrl = model_fit.vctrl_at(fit, 14, 6.4)
    steady = model_compare.model_errors(bench, 14, 3, vctrl, 6.4)
    fast = model_compare.model_errors(bench, 14, 3, vctrl, 6.41)
    assert len(steady) == 10
    assert steady[0] == pytest.approx(200e-12, abs=3e-12)
    # 10 MHz fast moves the feedback edge 7.8 ps earlier each cycle before the loop acts
    assert fast[1] - steady[1] == pytest.approx(-7.8e-12, abs=1.5e-12)


CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_read_vcd_times_and_values():
    changes = model_run.read_vcd(CASES / "model_coldstart.vcd")
    assert model_run.rises(changes, "ref_clk") == pytest.approx([5e-9, 10e-9, 15e-9])
    assert model_run.rises(changes, "fb") == pytest.approx([5.02e-9, 10.01e-9, 15e-9])
    assert model_run.rises(changes, "lock") == pytest.approx([13e-9])
    assert model_run.final_value(changes, "cp_hold") == "0"
    with pytest.raises(MeasureError):
        model_run.rises(changes, "no_lock")


def test_read_vcd_fails_on_missing_or_garbled_files(tmp_path):
    with pytest.raises(SimError):
        model_run.read_vcd(tmp_path / "none.vcd")
    garbled = tmp_path / "garbled.vcd"
    garbled.write_text("$timescale 1 fs $end\n$var wire 1 ! a $end\n$enddefinitions $end\n1?\n")
    with pytest.raises(MeasureError):
        model_run.read_vcd(garbled)
    empty = tmp_path / "empty.vcd"
    empty.write_text("$timescale 1 fs $end\n")
    with pytest.raises(MeasureError):
        model_run.read_vcd(empty)


def test_bus_value_at_a_time_and_its_changes():
    changes = {"b1": [(0.0, "0"), (2e-9, "1"), (5e-9, "1")],
               "b0": [(0.0, "1"), (2e-9, "0"), (4e-9, "1")]}
    assert model_run.value_at(changes, "b0", 3e-9) == "0"
    assert model_run.value_at(changes, "b0", 4e-9) == "1"
    assert model_run.bus_at(changes, ["b1", "b0"], 1e-9) == 1
    assert model_run.bus_at(changes, ["b1", "b0"], 3e-9) == 2
    assert model_run.bus_at(changes, ["b0", "b1"], 3e-9) == 1
    assert model_run.bus_changes(changes, ["b1", "b0"]) == [(0.0, 1), (2e-9, 2), (4e-9, 3)]


def test_bus_fails_on_a_missing_or_unknown_bit():
    changes = {"b1": [(0.0, "x"), (2e-9, "1")], "b0": [(1e-9, "0")]}
    with pytest.raises(MeasureError):
        model_run.value_at(changes, "b2", 3e-9)
    with pytest.raises(MeasureError):
        model_run.bus_at(changes, ["b1", "b0"], 1e-9)
    with pytest.raises(MeasureError):
        model_run.value_at(changes, "b0", 0.5e-9)
    assert model_run.bus_changes(changes, ["b1", "b0"]) == [(2e-9, 2)]
    with pytest.raises(MeasureError):
        model_run.bus_changes(changes, ["b1", "b2"])
    with pytest.raises(MeasureError):
        model_run.bus_at(changes, [], 1e-9)


def test_settled_from_known_answer_and_sign():
    ref = 1e-9 + PERIOD * np.arange(100)
    errors = np.full(100, 3e-12)
    errors[:30] = 40e-12
    errors[30:50] = -15e-12
    errors[47] = -6e-12
    settled, final, found = model_run.settled_from(ref, ref + errors, 10e-12)
    assert settled == pytest.approx(ref[50])
    assert final == pytest.approx(3e-12)
    assert found[0] == pytest.approx(40e-12)
    late = errors.copy()
    late[90] = 20e-12
    assert model_run.settled_from(ref, ref + late, 10e-12)[0] == pytest.approx(ref[91])


def test_settled_from_never_or_unpaired():
    ref = 1e-9 + PERIOD * np.arange(60)
    wandering = 1e-12 * np.where(np.arange(60) % 2 == 0, 12.0, -12.0)
    assert model_run.settled_from(ref, ref + wandering, 10e-12)[0] is None
    settled, _, _ = model_run.settled_from(ref, np.delete(ref, 5) + 2e-12, 10e-12)
    assert settled == pytest.approx(ref[6])
    with pytest.raises(MeasureError):
        model_run.settled_from(ref, np.delete(ref, 59), 10e-12)


def loop_response(zeta, natural, cycles=41, step=200e-12, offset=0.0):
    """Phase error of a type-II loop with a zero after a phase step, sampled once a cycle:
    poles at -zeta natural +- natural sqrt(zeta^2 - 1) per cycle."""
    n = np.arange(cycles)
    sigma = zeta * natural
    if zeta < 1:
        turn = natural * np.sqrt(1 - zeta ** 2)
        shape = np.exp(-sigma * n) * (np.cos(turn * n) - sigma / turn * np.sin(turn * n))
    else:
        split = natural * np.sqrt(zeta ** 2 - 1)
        fast, slow = sigma + split, sigma - split
        shape = (fast * np.exp(-fast * n) - slow * np.exp(-slow * n)) / (fast - slow)
    return step * shape + offset


@pytest.mark.parametrize("zeta, natural", [(0.7, 0.1), (1.5, 0.08), (0.9, 0.13)])
def test_decay_rate_known_answer(zeta, natural):
    errors = loop_response(zeta, natural, offset=2e-12)
    assert model_compare.decay_rate(errors) == pytest.approx(zeta * natural, rel=1e-3)


def test_decay_rate_through_detector_jitter():
    noise = np.random.default_rng(7).normal(0, 1.5e-12, 41)
    errors = loop_response(0.7, 0.1) + noise
    assert model_compare.decay_rate(errors) == pytest.approx(0.07, rel=0.1)


def test_decay_ratio_both_orders():
    model = loop_response(0.7, 0.1)
    transistor = loop_response(0.7, 0.13)
    assert model_compare.decay_ratio(transistor, model) == pytest.approx(1.3, rel=1e-3)
    assert model_compare.decay_ratio(model, transistor) == pytest.approx(1 / 1.3, rel=1e-3)


def test_decay_rate_fails_on_short_flat_or_garbled_input():
    with pytest.raises(MeasureError):
        model_compare.decay_rate(loop_response(0.7, 0.1, cycles=12))
    with pytest.raises(MeasureError):
        model_compare.decay_rate(np.full(41, 5e-12))
    garbled = loop_response(0.7, 0.1)
    garbled[20] = np.nan
    with pytest.raises(MeasureError):
        model_compare.decay_rate(garbled)
    with pytest.raises(MeasureError):
        model_compare.decay_rate(np.random.default_rng(3).normal(0, 50e-12, 41))


def filter_loop_response(icp=302e-6, r1=12.43e3, c1=16.13e-12, c2=0.535e-12, kvco=233e6,
                         cycles=41, step=200e-12):
    """Phase error after a step of the linear loop with the built filter, from scipy's own
    impulse response of 1 / (s (1 + G))."""
    gain = icp * kvco / 32
    series = c1 * c2 / (c1 + c2)
    open_num = gain * np.array([r1 * c1, 1.0])
    open_den = (c1 + c2) * np.array([r1 * series, 1.0, 0.0, 0.0])
    system = signal.lti(open_den, np.polymul(np.polyadd(open_den, open_num), [1.0, 0.0]))
    _, shape = signal.impulse(system, T=PERIOD * np.arange(cycles))
    return step * shape


def test_decay_rate_of_the_built_filter_known_answer_and_both_orders():
    # half of Icp KVCO R1 C1 / ((C1 + C2) N) per reference cycle
    expected = 302e-6 * 233e6 * 12.43e3 * 16.13 / 16.665 / 32 / 2 * PERIOD
    model = filter_loop_response()
    assert model_compare.decay_rate(model) == pytest.approx(expected, rel=1e-3)
    transistor = filter_loop_response(icp=1.3 * 302e-6)
    assert model_compare.decay_ratio(transistor, model) == pytest.approx(1.3, rel=1e-3)
    assert model_compare.decay_ratio(model, transistor) == pytest.approx(1 / 1.3, rel=1e-3)
    # the zero's capacitor alone barely moves it
    wider = filter_loop_response(c1=1.3 * 16.13e-12)
    assert model_compare.decay_ratio(wider, model) == pytest.approx(1.0, abs=0.02)
