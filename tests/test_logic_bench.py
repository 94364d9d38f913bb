import pathlib

import pytest

from pictil import logic_bench as lb
from pictil.measure import MeasureError

CASES = pathlib.Path(__file__).resolve().parent / "cases"
NS = 1e-9
US = 1e-6


def vcd(signals, end):
    """VCD text from {name: [(time, value), ...]}, times in seconds."""
    names = sorted(signals)
    codes = {name: f"s{index}" for index, name in enumerate(names)}
    lines = ["$timescale 1 fs $end"]
    lines += [f"$var wire 1 {codes[name]} {name} $end" for name in names]
    lines += ["$enddefinitions $end"]
    events = sorted((round(t * 1e15), name, value) for name in names for t, value in signals[name])
    events.append((round(end * 1e15), names[0], signals[names[0]][-1][1]))
    last = None
    for femto, name, value in events:
        if femto != last:
            lines.append(f"#{femto}")
            last = femto
        lines.append(f"{value}{codes[name]}")
    return "\n".join(lines) + "\n"


def bus(prefix, width, changes):
    return {f"{prefix}{bit}": [(t, str((value >> bit) & 1)) for t, value in changes]
            for bit in range(width)}


def clock(start, stop, period, offset=0.0):
    found, t, level = [], start + offset, "1"
    while t < stop:
        found.append((t, level))
        level = "0" if level == "1" else "1"
        t += period / 2
    return found


def cold_start(lead=-1 * NS, lock_lost=False, survey=True):
    """A synthetic cold start: states through STATUS, lock, and edges round the first closing."""
    states = [(0.0, lb.STARTUP), (1.3 * US, lb.SURVEY if survey else lb.STARTUP),
              (12.82 * US, lb.BAND_SEARCH),
              (29.7 * US, lb.ARRAY_CAL), (40.27 * US, lb.LOCKING), (45.4 * US, lb.LOCKED)]
    closing = 35.71 * US
    signals = {}
    signals.update(bus("rdata", 8, [(t, state << 5) for t, state in states]))
    signals.update(bus("addr", 3, [(0.0, lb.STATUS)]))
    signals.update(bus("band", 5, [(0.0, 16), (15.7 * US, 17), (29.7 * US, 17)]))
    signals.update(bus("array", 3, [(0.0, 3), (1.3 * US, 0), (12.82 * US, 3), (15.7 * US, 4)]))
    lock = [(0.0, "0"), (45.4 * US, "1")] + ([(45.8 * US, "0")] if lock_lost else [])
    signals.update({
        "lock": lock, "cal_fail": [(0.0, "0")], "no_lock": [(0.0, "0")],
        "cp_hold": [(0.0, "1"), (closing, "0")], "vctrl_pre": [(0.0, "1"), (closing, "0")],
        "ref_lost": [(0.0, "1"), (0.2 * US, "0")],
        "ref_clk": clock(closing - 20 * NS, closing + 20 * NS, 5 * NS, 2.6 * NS),
        "fb": clock(closing - 20 * NS, closing + 20 * NS, 5 * NS, 2.6 * NS + lead),
    })
    return lb.Trace(vcd(signals, 47 * US))


# TRACE

def test_trace_reads_values_buses_and_registers():
    trace = lb.Trace((CASES / "logic_trace.vcd").read_text())
    assert trace.at("lock", 0.5 * NS) == "x"
    assert trace.at("lock", 1.5 * NS) == "0"
    assert trace.first("lock", "1") == pytest.approx(4 * NS)
    assert trace.word("addr", 3, 3.55 * NS) == lb.ARRAY
    assert trace.register(lb.ARRAY, 3.55 * NS) == 0x41
    assert trace.register(lb.STATUS, 3.55 * NS) is None
    assert trace.word("rdata", 8, 1 * NS) == 0


def test_trace_states_only_while_status_is_read():
    trace = lb.Trace((CASES / "logic_trace.vcd").read_text())
    assert [(round(t / NS, 3), state) for t, state in trace.states()] == \
        [(0.0, 0), (2.0, 1), (3.0, 2), (4.0, 4)]


def test_trace_window_and_steady():
    trace = lb.Trace((CASES / "logic_trace.vcd").read_text())
    early = trace.window(3.5 * NS)
    assert early.end == pytest.approx(3.5 * NS)
    assert early.first("lock", "1") is None
    assert trace.steady("lock", "0", 1.5 * NS, 3.9 * NS)
    assert not trace.steady("lock", "0", 1.5 * NS, 4.1 * NS)


@pytest.mark.parametrize("text", [
    (CASES / "logic_garbled.vcd").read_text(),
    "",
    "$timescale 1 fs $end\n$var wire 1 ! lock $end\n#100\n1!\n",
    "$var wire 1 ! lock $end\n$enddefinitions $end\n#1x0\n1!\n",
    "$var wire 1 ! lock $end\n$enddefinitions $end\n#100\n1?\n",
])
def test_garbled_or_empty_trace_fails(text):
    with pytest.raises(MeasureError):
        lb.Trace(text)


def test_missing_signal_fails():
    trace = lb.Trace((CASES / "logic_trace.vcd").read_text())
    with pytest.raises(MeasureError):
        trace.at("cal_fail", 1 * NS)


# SCENARIO

def test_scenario_keeps_pins_off_clock_edges():
    scenario = lb.Scenario(ref_delay=1.5 * NS)
    scenario.release(100 * NS)
    end = scenario.write(1 * US, lb.CTRL, 0x0f)
    times = [t for t in scenario.events if t > 0]
    for t in times:
        phase = (t - 1.5 * NS) % (5 * NS)
        assert min(phase, 5 * NS - phase) > 1 * NS
    lines = scenario.text().splitlines()
    assert lines[0].split()[1:] == ["time"] + lb.SCENARIO_PINS
    strobe = [line for line in lines[1:] if line.split()[3:5] == ["1s", "1s"]]
    assert len(strobe) == 1 and strobe[0].split()[5:] == ["0s"] * 7 + ["1s"] * 4
    start = float(strobe[0].split()[0])
    stop = min(t for t, pins in scenario.events.items() if pins.get("sel") == 0 and t > start)
    rising = [t for t in (1.5 * NS + k * 5 * NS for k in range(400)) if start < t < stop]
    assert len(rising) == 2
    assert end > max(times)


def test_scenario_stops_reference_in_its_low_half():
    scenario = lb.Scenario(ref_delay=0.0)
    scenario.reference(10.2 * NS, False)
    (stop,) = [t for t, pins in scenario.events.items() if pins.get("ref_gate") == 0]
    assert (stop % (5 * NS)) == pytest.approx(3.75 * NS)


# PHASE SWEEP

def test_sweep_passes_a_clean_sweep():
    ok, _ = lb.judge_sweep({"sweep_step_ps": 10, "sweep_span_ps": 10000, "sweep_trips": 0,
                            "loss_cycles": 17})
    assert ok


@pytest.mark.parametrize("change", [
    {"sweep_trips": 1}, {"sweep_step_ps": 20}, {"sweep_span_ps": 5000},
    {"loss_cycles": -1}, {"loss_cycles": 8}, {"loss_cycles": 40},
])
def test_sweep_fails_a_trip_a_coarse_sweep_or_a_dead_detector(change):
    found = {"sweep_step_ps": 10, "sweep_span_ps": 10000, "sweep_trips": 0, "loss_cycles": 17}
    found.update(change)
    ok, _ = lb.judge_sweep(found)
    assert not ok


def test_sweep_without_a_figure_fails():
    with pytest.raises(MeasureError):
        lb.judge_sweep({"sweep_step_ps": 10, "sweep_span_ps": 10000, "loss_cycles": 17})


# CLOSED-LOOP JUDGES

def test_cold_start_passes_and_names_the_side():
    ok, detail = lb.judge_cold_start(cold_start(-1 * NS), {"release": 0.0, "leading": False})
    assert ok, detail
    assert "lagging 1.00 ns" in detail
    ok, detail = lb.judge_cold_start(cold_start(+1 * NS), {"release": 0.0, "leading": True})
    assert ok, detail
    assert "leading 1.00 ns" in detail


def test_cold_start_fails_on_the_wrong_side_or_a_lost_lock():
    assert not lb.judge_cold_start(cold_start(+1 * NS), {"release": 0.0, "leading": False})[0]
    assert not lb.judge_cold_start(cold_start(-1 * NS), {"release": 0.0, "leading": True})[0]
    lost = cold_start(-1 * NS, lock_lost=True)
    assert not lb.judge_cold_start(lost, {"release": 0.0, "leading": False})[0]


def test_cold_start_fails_past_the_lock_limit():
    ok, detail = lb.judge_cold_start(cold_start(-1 * NS), {"release": -20 * US, "leading": False})
    assert not ok
    assert "lock" in detail


def test_cold_start_fails_without_the_survey():
    ok, detail = lb.judge_cold_start(cold_start(-1 * NS, survey=False),
                                     {"release": 0.0, "leading": False})
    assert not ok
    assert "states" in detail


def test_shortfall_from_feedback_edges():
    fb = 199.5e6
    edges = [(k / fb, "1" if k % 2 == 0 else "0") for k in range(0, 2000)]
    signals = {"fb": [(t / 2, v) for t, v in edges]}
    signals.update(bus("rdata", 8, [(0.0, lb.LOCKING << 5), (4 * US, lb.FAIL << 5)]))
    signals.update(bus("addr", 3, [(0.0, lb.STATUS)]))
    trace = lb.Trace(vcd(signals, 5 * US))
    assert lb.shortfall(trace, lb.LOCKING) == pytest.approx(16e6, rel=0.02)
    with pytest.raises(MeasureError):
        lb.shortfall(trace, lb.LOCKED)


def search_trace(move, count_after, survey=True):
    """A search from 0 that loses its reference at 6 us and starts its survey at 7.1 us. The band
    leaves 16 at move."""
    again = lb.SURVEY if survey else lb.BAND_SEARCH
    signals = {}
    signals.update(bus("rdata", 8, [(0.0, lb.BAND_SEARCH << 5), (5.6 * US, 38),
                                    (5.7 * US, lb.BAND_SEARCH << 5), (7.1 * US, again << 5),
                                    (8.0 * US, count_after), (8.1 * US, again << 5),
                                    (18.62 * US, lb.BAND_SEARCH << 5)]))
    signals.update(bus("addr", 3, [(0.0, lb.STATUS), (5.6 * US, lb.COUNT), (5.7 * US, lb.STATUS),
                                   (8.0 * US, lb.COUNT), (8.1 * US, lb.STATUS)]))
    signals.update(bus("band", 5, [(0.0, 16), (3.0 * US, 24), (7.1 * US, 16), (move, 20)]))
    signals["ref_lost"] = [(0.0, "0"), (6.2 * US, "1"), (7.05 * US, "0")]
    return lb.Trace(vcd(signals, 23 * US))


SEARCH_FACTS = {"stop": 6 * US, "back": 7 * US, "read_before": 5.65 * US,
                "read_after": 8.05 * US}


def test_search_loss_passes_a_fresh_survey_and_search():
    ok, detail = lb.judge_ref_lost_search(search_trace(21.6 * US, 38), SEARCH_FACTS)
    assert ok, detail


@pytest.mark.parametrize("move, count_after, survey", [
    (12.0 * US, 38, True), (21.6 * US, 41, True), (21.6 * US, 38, False)])
def test_search_loss_fails_a_short_first_read_a_counted_window_or_no_survey(move, count_after,
                                                                           survey):
    ok, _ = lb.judge_ref_lost_search(search_trace(move, count_after, survey), SEARCH_FACTS)
    assert not ok


def jump_trace(lol_bit):
    """Locked on band 16, a jump at 1 us, lock dropped at 2 us and a new survey and search."""
    status = [(0.0, (lb.LOCKED << 5) | 0x01), (2 * US, (lb.SURVEY << 5) | lol_bit),
              (13.52 * US, (lb.BAND_SEARCH << 5) | lol_bit)]
    signals = {}
    signals.update(bus("rdata", 8, status))
    signals.update(bus("addr", 3, [(0.0, lb.STATUS)]))
    signals.update(bus("band", 5, [(0.0, 16), (16.5 * US, 24)]))
    signals.update(bus("array", 3, [(0.0, 4)]))
    signals["lock"] = [(0.0, "1"), (2 * US, "0")]
    signals["cp_hold"] = [(0.0, "0"), (2 * US, "1")]
    signals["vctrl_pre"] = [(0.0, "0"), (2 * US, "1")]
    return lb.Trace(vcd(signals, 17 * US))


def test_frequency_jump_needs_the_sticky_lol_bit():
    ok, detail = lb.judge_frequency_jump(jump_trace(0x02), {"jump": 1 * US})
    assert ok, detail
    ok, detail = lb.judge_frequency_jump(jump_trace(0x00), {"jump": 1 * US})
    assert not ok
    assert "lol" in detail


# REPAIR CASES

def test_gap_removes_whole_clk_cycles_in_the_low_half():
    scenario = lb.Scenario(ref_delay=1.5 * NS)
    stop, back = scenario.gap(10 * US, 3)
    assert back - stop == pytest.approx(6 * 5 * NS)
    assert ((stop - 1.5 * NS) % (5 * NS)) == pytest.approx(3.75 * NS)
    assert scenario.events[stop]["ref_gate"] == 0 and scenario.events[back]["ref_gate"] == 1


def test_case_lines_read_and_count():
    out = "case a_b: pass (x)\ncase c: FAIL 2: searched\ncases = 2\nfailures = 1\n"
    assert lb.case_lines(out, "tb") == [("a_b", True, "(x)"), ("c", False, "2: searched")]
    for bad in ("case a: pass\ncases = 2\nfailures = 0\n", "case a: pass\ncases = 1\n",
                "case a: pass\ncases = 1\nfailures = 1\n"):
        with pytest.raises(MeasureError):
            lb.case_lines(bad, "tb")


def locked_trace(lock, sticky=0x00, state_after=None):
    """LOCKED from 1 us, one-cycle gaps at 2, 5 and 6 us."""
    status = [(0.0, lb.LOCKING << 5), (1 * US, (lb.LOCKED << 5) | 0x01 | sticky)]
    if state_after is not None:
        status.append((5.2 * US, (state_after << 5) | sticky))
    signals = {}
    signals.update(bus("rdata", 8, status))
    signals.update(bus("addr", 3, [(0.0, lb.STATUS)]))
    signals["lock"] = lock
    signals["ref_lost"] = [(0.0, "0")]
    return lb.Trace(vcd(signals, 8 * US))


def test_tolerated_gaps_need_lock_held_and_no_sticky_loss():
    gaps = [(t * US, t * US + 10 * NS, 1) for t in (2, 5, 6)]
    facts = {"gaps": gaps, "after": 1 * US}
    ok, detail = lb.judge_tolerated_locked(locked_trace([(0.0, "0"), (1 * US, "1")]), facts)
    assert ok, detail
    assert "1.0, 4.0, 5.0 us" in detail
    dropped = locked_trace([(0.0, "0"), (1 * US, "1"), (5.2 * US, "0")], state_after=lb.LOCKING)
    assert not lb.judge_tolerated_locked(dropped, facts)[0]
    sticky = locked_trace([(0.0, "0"), (1 * US, "1")], sticky=0x10)
    assert not lb.judge_tolerated_locked(sticky, facts)[0]


def precharge_trace(pre_after_lock):
    status = [(0.0, lb.STARTUP << 5), (1 * US, lb.LOCKING << 5), (4 * US, (lb.LOCKED << 5) | 0x11)]
    signals = {}
    signals.update(bus("rdata", 8, status))
    signals.update(bus("addr", 3, [(0.0, lb.STATUS)]))
    signals["vctrl_pre"] = [(0.0, "1")] + ([] if pre_after_lock else [(2.1 * US, "0")])
    signals["lock"] = [(0.0, "0"), (4 * US, "1")]
    signals["cp_hold"] = [(0.0, "1"), (2.1 * US, "0")]
    return lb.Trace(vcd(signals, 5 * US))


def test_precharge_loss_fails_a_precharge_left_on():
    facts = {"stop": 1.1 * US, "back": 2.0 * US}
    ok, detail = lb.judge_precharge_loss(precharge_trace(False), facts)
    assert ok, detail
    ok, detail = lb.judge_precharge_loss(precharge_trace(True), facts)
    assert not ok
    assert "vctrl_pre" in detail


def near_miss_trace(fb, locks, no_lock_at):
    """LOCKED at a feedback rate fb between lock edges, no_lock at no_lock_at or never."""
    signals = {"fb": [(k / fb / 2, "1" if k % 2 == 0 else "0") for k in range(4000)]}
    status = [(0.0, lb.LOCKED << 5)]
    if no_lock_at is not None:
        status.append((no_lock_at, (lb.FAIL << 5) | 0x08))
    signals.update(bus("rdata", 8, status))
    signals.update(bus("addr", 3, [(0.0, lb.STATUS)]))
    lock = [(0.0, "0")]
    for k in range(locks):
        lock += [((2 * k + 1) * US, "1"), ((2 * k + 2) * US, "0")]
    signals["lock"] = lock
    signals["no_lock"] = [(0.0, "0")] + ([(no_lock_at, "1")] if no_lock_at else [])
    signals["cp_hold"] = [(0.0, "0")] + ([(no_lock_at, "1")] if no_lock_at else [])
    signals["cal_fail"] = [(0.0, "0")]
    return lb.Trace(vcd(signals, 10 * US))


def test_near_miss_needs_no_lock_and_a_near_vco():
    fb = 200e6 * (1 - 12e6 / 6.4e9)
    ok, detail = lb.judge_near_miss(near_miss_trace(fb, 3, 8 * US), {"release": 0.0})
    assert ok, detail
    assert "12.0 MHz short" in detail
    assert not lb.judge_near_miss(near_miss_trace(fb, 4, 9.5 * US), {"release": 0.0})[0]
    assert not lb.judge_near_miss(near_miss_trace(fb, 3, None), {"release": 0.0})[0]
    far = 200e6 * (1 - 24e6 / 6.4e9)
    assert not lb.judge_near_miss(near_miss_trace(far, 3, 8 * US), {"release": 0.0})[0]
