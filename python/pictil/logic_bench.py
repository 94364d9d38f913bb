"""Logic bench: pictil_ctrl on the behavioural loop, with its phase sweep and reset test."""

import bisect
import concurrent.futures
import copy
import re
import shutil
import subprocess
import threading

from pictil import spice
from pictil.measure import MeasureError
from pictil.spice import SimError

ROOT = spice.ROOT
RTL = ROOT / "rtl/pictil_ctrl.sv"
TESTBENCHES = ROOT / "tests/logic"
DECK = ROOT / "benches/logic.sp"
LINKED = {
    "pictil_ctrl_model.so": ROOT / "build/ctrl/pictil_ctrl_model.so",
    "pictil_osc.osdi": ROOT / "build/model/pictil_osc.osdi",
    "pictil_ctrl.sp": ROOT / "model/ctrl/pictil_ctrl.sp",
    "pictil_model.sp": ROOT / "model/pictil_model.sp",
    "nominal.sp": ROOT / "model/nominal.sp",
}

# SEQUENCER (rtl/pictil_ctrl.sv)
STARTUP, BAND_SEARCH, ARRAY_CAL, LOCKING, LOCKED, FAIL, SURVEY = range(7)
CTRL, BAND, ARRAY, ICP, STATUS, START, COUNT, ID = range(8)
ID_CODE = 0x64
REF = 5e-9
LOCK_LIMIT = 60e-6               # the specification's power-on to lock
RESUME_LIMIT = 10e-6             # 200 closing and 512 counted cycles, with margin
LOSS_LIMIT = 400e-9              # 16 fbclk cycles and both synchronisers, with margin
SURVEY_TIME = 11.52e-6           # eight codes of 144 cycles
FIRST_READ = 2.88e-6             # settle 32 and count 256 on band 16
READ = 2.96e-6                   # pick 8, settle 32 and count 256

# PHASE SWEEP
SETUP_PS = ((390, 240), (240, 390))   # rising and falling data, in both orders
SWEEP_STEP_PS = 10
SWEEP_SPAN_PS = 10000
LOSS_CYCLES = (16, 24)                # fbclk cycles from the reference's stop to ref_lost

SCENARIO_PINS = ["rst_n", "ref_gate", "sel", "write", "addr2", "addr1", "addr0"] + \
    [f"wdata{bit}" for bit in range(7, -1, -1)]


# TRACE

class Trace:
    """Digital waveforms from an ngspice eprvcd file."""

    def __init__(self, text):
        codes, self.changes = {}, {}
        time, body = None, False
        for number, line in enumerate(text.splitlines(), 1):
            line = line.strip()
            if not line or line.startswith("$dumpvars") or line == "$end":
                continue
            match = re.match(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)\s+\$end$", line)
            if match:
                codes[match.group(1)] = match.group(2)
                self.changes[match.group(2)] = []
                continue
            if line.startswith("$enddefinitions"):
                body, time = True, 0.0
                continue
            if line.startswith("$"):
                continue
            if not body:
                raise MeasureError(f"trace line {number} before the definitions end: {line}")
            if line.startswith("#"):
                try:
                    time = int(line[1:]) * 1e-15
                except ValueError:
                    raise MeasureError(f"trace line {number}: bad time {line}") from None
                continue
            value, code = line[0], line[1:]
            if value not in "01xzXZ" or code not in codes:
                raise MeasureError(f"trace line {number}: cannot read {line}")
            events = self.changes[codes[code]]
            value = value.lower()
            if events and events[-1][0] == time:
                events[-1] = (time, value)
            elif not events or events[-1][1] != value:
                events.append((time, value))
        if not codes or not body:
            raise MeasureError("trace holds no signals")
        self.end = time
        self.times = {name: [t for t, _ in events] for name, events in self.changes.items()}

    def window(self, end):
        """The same trace, ending at end."""
        view = copy.copy(self)
        view.end = min(end, self.end)
        return view

    def at(self, name, time):
        if name not in self.changes:
            raise MeasureError(f"trace has no signal {name}")
        index = bisect.bisect_right(self.times[name], time) - 1
        return self.changes[name][index][1] if index >= 0 else "x"

    def word(self, prefix, width, time):
        """Value of the bus prefix<width-1>..prefix0, or None while any bit is unknown."""
        bits = [self.at(f"{prefix}{bit}", time) for bit in range(width - 1, -1, -1)]
        if any(bit not in "01" for bit in bits):
            return None
        return int("".join(bits), 2)

    def edges(self, name, value="1", start=0.0, stop=None):
        """Times at which name turns to value, from start to stop."""
        stop = self.end if stop is None else stop
        return [t for t, v in self.changes.get(name, []) if v == value and start <= t <= stop]

    def first(self, name, value, start=0.0):
        """First time from start at which name is value, or None."""
        if self.at(name, start) == value:
            return start
        found = self.edges(name, value, start)
        return found[0] if found else None

    def steady(self, name, value, start, stop):
        """True when name holds value from start to stop."""
        return self.at(name, start) == value and not [
            t for t, v in self.changes.get(name, []) if start < t <= stop and v != value]

    def bus_changes(self, prefix, width, start=0.0, stop=None):
        """(time, value) each time the bus settles on a new value."""
        stop = self.end if stop is None else stop
        names = [f"{prefix}{bit}" for bit in range(width)]
        times = sorted({t for name in names for t in self.times.get(name, []) if start < t <= stop})
        found, last = [], self.word(prefix, width, start)
        if last is not None:
            found.append((start, last))
        for t in times:
            value = self.word(prefix, width, t)
            if value is not None and value != last:
                found.append((t, value))
                last = value
        return found

    def register(self, address, time):
        """rdata while addr holds address, or None."""
        if self.word("addr", 3, time) != address:
            return None
        return self.word("rdata", 8, time)

    def states(self, start=0.0, stop=None):
        """(time, state) from the STATUS read back, taken while addr holds STATUS."""
        found = []
        for t, value in self.bus_changes("rdata", 8, start, stop):
            if self.word("addr", 3, t) == STATUS:
                state = value >> 5
                if not found or found[-1][1] != state:
                    found.append((t, state))
        return found

    def state(self, time):
        value = self.register(STATUS, time)
        return None if value is None else value >> 5


# SCENARIOS

class Scenario:
    """Timed values of the pins that the bench drives, as a d_source file."""

    def __init__(self, ref_delay=0.0):
        self.ref_delay = ref_delay
        self.events = {0.0: {"rst_n": 0, "ref_gate": 1, "sel": 0, "write": 0, "addr": STATUS,
                             "wdata": 0}}

    def slot(self, time):
        """The nearest reference falling edge, where no clk edge can be."""
        cycles = round((time - self.ref_delay - REF / 2) / REF)
        return max(self.ref_delay + REF / 2 + cycles * REF, REF / 2)

    def set(self, time, **pins):
        self.events.setdefault(time, {}).update(pins)

    def release(self, time):
        self.set(self.slot(time), rst_n=1)

    def reference(self, time, on):
        """Stop or restart the reference in the low half of its cycle."""
        cycles = round((time - self.ref_delay) / REF)
        self.set(self.ref_delay + cycles * REF + 0.75 * REF, ref_gate=int(on))

    def gap(self, time, clk_cycles):
        """Remove exactly 2 clk_cycles rising reference edges from near time. Returns the times
        at which the reference stops and comes back."""
        cycles = round((time - self.ref_delay) / REF)
        stop = self.ref_delay + cycles * REF + 0.75 * REF
        back = stop + 2 * clk_cycles * REF
        self.set(stop, ref_gate=0)
        self.set(back, ref_gate=1)
        return stop, back

    def write(self, time, address, value):
        """A write strobe over exactly one rising clk edge. Returns when the next may start."""
        start = self.slot(time)
        self.set(start, addr=address, wdata=value)
        self.set(start + REF, sel=1, write=1)
        self.set(start + 3 * REF, sel=0, write=0)
        self.set(start + 4 * REF, addr=STATUS)
        return start + 5 * REF

    def read(self, time, address):
        """Holds addr on address for 30 ns and returns a time at which rdata is settled."""
        start = self.slot(time)
        self.set(start, addr=address)
        self.set(start + 6 * REF, addr=STATUS)
        return start + 4 * REF

    def text(self):
        lines = ["* time " + " ".join(SCENARIO_PINS)]
        pins = {}
        for time in sorted(self.events):
            pins.update(self.events[time])
            values = [pins["rst_n"], pins["ref_gate"], pins["sel"], pins["write"]]
            values += [(pins["addr"] >> bit) & 1 for bit in (2, 1, 0)]
            values += [(pins["wdata"] >> bit) & 1 for bit in range(7, -1, -1)]
            lines.append(f"{time:.12e} " + " ".join(f"{value}s" for value in values))
        return "\n".join(lines) + "\n"


# RUNS

def link_models(run_dir):
    """Put the cosim library, the oscillator and the model includes in the run folder."""
    for name, source in LINKED.items():
        if not source.is_file():
            raise SimError(f"{source} is missing (make rtl model)")
        target = run_dir / name
        if target.is_symlink() or target.exists():
            target.unlink()
        target.symlink_to(source)


RUN_COUNT = threading.Lock()


def loop_run(bench, case):
    """Run one closed-loop case and return its trace."""
    run_dir = bench.dir / case["name"]
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(bench.dir / ".spiceinit", run_dir / ".spiceinit")
    link_models(run_dir)
    (run_dir / "scenario.txt").write_text(case["scenario"].text())
    params = {"tstop": f"{case['tstop']:.9g}"}
    params.update(case.get("params", {}))
    params["ref_delay"] = f"{case['scenario'].ref_delay:.9g}"
    spice.write_deck(run_dir, DECK, params, "logic.sp")
    (run_dir / "trace.vcd").unlink(missing_ok=True)
    with RUN_COUNT:
        bench.runs += 1
    spice.run(run_dir, "logic.sp")
    trace_file = run_dir / "trace.vcd"
    if not trace_file.is_file():
        raise SimError(f"{case['name']}: no trace written; log in {run_dir}")
    trace = Trace(trace_file.read_text())
    if trace.end < case["tstop"] - 100e-9:
        raise SimError(f"{case['name']}: the trace stops at {trace.end:.4g} s")
    trace.end = case["tstop"]
    return trace


def icarus(bench, testbench, tag, plusargs=(), text=False):
    """Compile the RTL with one testbench in Icarus, run it and return its figures (and its
    output when text is set)."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimError(f"{tool} is not on PATH")
    image = bench.dir / f"{tag}.vvp"
    log = bench.dir / f"{tag}.log"
    proc = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(RTL),
                           str(TESTBENCHES / testbench)], capture_output=True, text=True,
                          timeout=300)
    if proc.returncode != 0:
        log.write_text(proc.stdout + proc.stderr)
        raise SimError(f"{testbench} does not compile; log in {log}")
    bench.runs += 1
    proc = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True,
                          timeout=600)
    out = proc.stdout + proc.stderr
    log.write_text(out)
    if proc.returncode != 0 or re.search(r"^(error|fatal)", out, re.I | re.M):
        raise SimError(f"{testbench} failed; log in {log}")
    return (spice.figures(out), out) if text else spice.figures(out)


def need(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{where} printed no {', '.join(missing)}")
    return [found[name] for name in names]


# PHASE SWEEP AND RESET

def judge_sweep(found):
    """One sweep of the clk to fbclk phase: (ok, detail)."""
    step, span, trips, cycles = need(found, ["sweep_step_ps", "sweep_span_ps", "sweep_trips",
                                             "loss_cycles"], "the phase sweep")
    problems = []
    if step > SWEEP_STEP_PS or span < SWEEP_SPAN_PS:
        problems.append(f"swept {span:g} ps in {step:g} ps steps")
    if trips != 0:
        problems.append(f"ref_lost rose {trips:g} times with the reference present")
    if not LOSS_CYCLES[0] <= cycles <= LOSS_CYCLES[1]:
        problems.append(f"a stopped reference gave ref_lost after {cycles:g} fbclk cycles")
    return not problems, "; ".join(problems) or f"{span:g} ps in {step:g} ps steps, no trip"


def sweep_case(bench):
    results = []
    for rise, fall in SETUP_PS:
        found = icarus(bench, "tb_ref_loss_sweep.sv", f"sweep_{rise}_{fall}",
                       [f"+setup_rise={rise}", f"+setup_fall={fall}", f"+step_ps={SWEEP_STEP_PS}"])
        ok, detail = judge_sweep(found)
        results.append((ok, f"setup {rise}/{fall} ps: {detail}"))
    return ("ref_loss_phase_sweep", all(ok for ok, _ in results),
            " | ".join(detail for _, detail in results))


def case_lines(out, where):
    """The 'case NAME: pass|FAIL detail' lines of an Icarus run, checked against its counts."""
    found = [(match.group(1), match.group(2) == "pass", match.group(3).strip())
             for match in re.finditer(r"^case (\w+): (pass|FAIL)(.*)$", out, re.M)]
    cases, failures = need(spice.figures(out), ["cases", "failures"], where)
    if not found or len(found) != cases or sum(1 for _, ok, _ in found if not ok) != failures:
        raise MeasureError(f"{where} printed {len(found)} case lines for {cases:g} cases")
    return found


def ideal_loop_cases(bench):
    """Reference gaps of 1 to 32 clk cycles in every state, the long hold and the cases of the
    survey, the search and calibration, around the testbench's ideal loop and divider."""
    found = []
    for group in ("sweep", "sequence"):
        _, out = icarus(bench, "tb_pictil_ctrl.sv", f"ideal_{group}", [f"+group={group}"],
                        text=True)
        found += case_lines(out, f"the ideal-loop testbench, group {group}")
    return found


def reset_test(bench):
    found = icarus(bench, "tb_reset.sv", "reset")
    return int(need(found, ["reset_unknowns"], "the reset test")[0])


# CLOSED-LOOP CASES

def power_on(ref_delay=0.0, release=100e-9):
    scenario = Scenario(ref_delay)
    scenario.release(release)
    return scenario


def visited(trace, start=0.0, stop=None):
    return [state for _, state in trace.states(start, stop)]


def codes(trace, time):
    return trace.word("band", 5, time), trace.word("array", 3, time)


def loop_closing(trace):
    """Lead of the reference over the nearest feedback edge when calibration first closes the
    loop, in seconds (positive when the reference comes first), or None."""
    entered = [t for t, state in trace.states() if state == ARRAY_CAL]
    if not entered:
        return None
    closed = trace.edges("cp_hold", "0", entered[0])
    if not closed:
        return None
    ref_edges = trace.edges("ref_clk", "1", closed[0])
    if not ref_edges:
        return None
    fb_edges = trace.edges("fb", "1", ref_edges[0] - REF, ref_edges[0] + REF)
    if not fb_edges:
        return None
    nearest = min(fb_edges, key=lambda t: abs(t - ref_edges[0]))
    return nearest - ref_edges[0]


def judge_cold_start(trace, case):
    release = case["release"]
    locked = trace.first("lock", "1", release)
    problems = []
    if locked is None:
        return False, f"no lock by {trace.end * 1e6:.1f} us"
    if locked - release > LOCK_LIMIT:
        problems.append(f"lock {(locked - release) * 1e6:.2f} us after reset")
    if visited(trace, release) != [STARTUP, SURVEY, BAND_SEARCH, ARRAY_CAL, LOCKING, LOCKED]:
        problems.append(f"states {visited(trace, release)}")
    if not trace.steady("lock", "1", locked, trace.end):
        problems.append("lock lost again")
    for name in ("cal_fail", "no_lock"):
        if trace.edges(name, "1"):
            problems.append(f"{name} rose")
    for name in ("cp_hold", "vctrl_pre", "ref_lost"):
        if trace.at(name, trace.end) != "0":
            problems.append(f"{name} high in lock")
    lead = loop_closing(trace)
    if lead is None:
        problems.append("no loop closing found")
    elif (lead > 0) != case["leading"]:
        problems.append(f"reference {'led' if lead > 0 else 'lagged'} by {abs(lead) * 1e9:.2f} ns")
    band, array = codes(trace, trace.end)
    side = "no closing" if lead is None else f"{'leading' if lead > 0 else 'lagging'} " \
        f"{abs(lead) * 1e9:.2f} ns"
    return not problems, "; ".join(problems) or \
        f"lock {(locked - release) * 1e6:.2f} us, band {band}, array {array}, reference {side}"


def judge_cal_fail(trace, case):
    start = case.get("after", case["release"])
    failed = trace.first("cal_fail", "1", start)
    if failed is None:
        return False, f"no cal_fail by {trace.end * 1e6:.1f} us, states {visited(trace, start)}"
    problems = []
    calibrating = [t for t, state in trace.states(start) if state == ARRAY_CAL]
    tried = sorted({value for _, value in trace.bus_changes("array", 3, calibrating[0], failed)}) \
        if calibrating else []
    if len(tried) < 2:
        problems.append(f"array codes tried {tried}")
    if visited(trace, start)[-2:] != [ARRAY_CAL, FAIL]:
        problems.append(f"states {visited(trace, start)}")
    for name, value in (("cal_fail", "1"), ("cp_hold", "1"), ("lock", "0"), ("no_lock", "0")):
        if not trace.steady(name, value, failed + 1e-9, trace.end):
            problems.append(f"{name} not held at {value} in FAIL")
    if trace.edges("lock", "1", start):
        problems.append("lock rose")
    return not problems, "; ".join(problems) or \
        f"cal_fail {(failed - start) * 1e6:.2f} us after the search began, codes {tried} tried"


def shortfall(trace, state):
    """Mean shortfall of the VCO below 6.4 GHz while in state, from the feedback edges."""
    spans = trace.states()
    ratio = []
    for (start, value), (stop, _) in zip(spans, spans[1:] + [(trace.end, None)]):
        edges = trace.edges("fb", "1", start, stop)
        if value == state and len(edges) > 100:
            ratio.append((len(edges) - 1) / (edges[-1] - edges[0]) * REF)
    if not ratio:
        raise MeasureError("no feedback edges to measure the VCO by")
    return (1 - sum(ratio) / len(ratio)) * 6.4e9


def judge_no_lock(trace, case):
    release = case["release"]
    failed = trace.first("no_lock", "1", release)
    states = visited(trace, release)
    if failed is None:
        return False, f"no no_lock by {trace.end * 1e6:.1f} us, states {states}"
    problems = []
    searches = states.count(BAND_SEARCH)
    if searches != 3 or states[-1] != FAIL or states[-2] != LOCKING:
        problems.append(f"states {states}")
    for name, value in (("no_lock", "1"), ("cp_hold", "1"), ("lock", "0"), ("cal_fail", "0")):
        if not trace.steady(name, value, failed + 1e-9, trace.end):
            problems.append(f"{name} not held at {value} in FAIL")
    if trace.edges("lock", "1", release):
        problems.append("lock rose")
    short = shortfall(trace, LOCKING)
    return not problems, "; ".join(problems) or \
        f"no_lock {(failed - release) * 1e6:.1f} us after reset, after {searches} searches, " \
        f"VCO {short / 1e6:.1f} MHz short in LOCKING"


def judge_ref_lost_locked(trace, case):
    stop, back = case["stop"], case["back"]
    problems = []
    if trace.at("lock", stop) != "1":
        return False, "not locked when the reference stopped"
    before = codes(trace, stop)
    lost = trace.first("ref_lost", "1", stop)
    if lost is None or lost - stop > LOSS_LIMIT:
        problems.append("ref_lost late or missing")
    elif not trace.steady("cp_hold", "1", lost, back):
        problems.append("cp_hold not held through the loss")
    after = visited(trace, back)
    if not after or BAND_SEARCH in after or ARRAY_CAL in after or after[-1] != LOCKED or \
            LOCKING not in after:
        problems.append(f"states after the return {after}")
    relocked = trace.edges("lock", "1", back)
    if not relocked or relocked[-1] - back > RESUME_LIMIT:
        problems.append("no lock again within 10 us")
    moved = trace.bus_changes("band", 5, stop, trace.end)[1:] + \
        trace.bus_changes("array", 3, stop, trace.end)[1:]
    if moved or codes(trace, trace.end) != before:
        problems.append(f"codes moved from {before}")
    status = trace.register(STATUS, trace.end)
    if status is None or not status & 0x10:
        problems.append("sticky ref_lost bit clear")
    if trace.at("ref_lost", trace.end) != "0":
        problems.append("ref_lost still high")
    took = (relocked[-1] - back) * 1e6 if relocked else float("nan")
    return not problems, "; ".join(problems) or \
        f"locked again {took:.2f} us after the return on band {before[0]}, array {before[1]}"


def search_restart(trace, start):
    """Problems with a search that should begin afresh after start: a whole survey and the first
    read on band 16, then the band search."""
    surveys = [t for t, state in trace.states(start) if state == SURVEY]
    if not surveys:
        return ["no survey"]
    survey = surveys[0]
    problems = []
    if survey - start > 500e-9:
        problems.append(f"survey {(survey - start) * 1e6:.2f} us after {start * 1e6:.2f} us")
    held = survey + SURVEY_TIME + FIRST_READ - 100e-9
    moves = [(t, value) for t, value in trace.bus_changes("band", 5, survey, trace.end)
             if value != 16 and t < held]
    if trace.word("band", 5, survey + 50e-9) != 16 or moves:
        problems.append(f"band 16 not held through the survey and the first read, {moves[:2]}")
    if trace.end > survey + SURVEY_TIME + 100e-9 and \
            trace.state(survey + SURVEY_TIME + 100e-9) != BAND_SEARCH:
        problems.append("no search after the survey")
    return problems


def judge_ref_lost_search(trace, case):
    stop, back = case["stop"], case["back"]
    problems = []
    if trace.state(stop - 50e-9) != BAND_SEARCH:
        return False, "not in the band search when the reference stopped"
    band_before = trace.word("band", 5, stop)
    searching = [t for t, state in trace.states(0.0, stop) if state == BAND_SEARCH]
    if not searching or stop - searching[-1] < FIRST_READ:
        problems.append("loss fell in the first read")
    count_before = trace.register(COUNT, case["read_before"])
    count_after = trace.register(COUNT, case["read_after"])
    if count_before is None or count_after != count_before:
        problems.append(f"COUNT {count_before} before the loss and {count_after} after")
    if trace.first("ref_lost", "1", stop) is None:
        problems.append("no ref_lost")
    problems += search_restart(trace, back)
    if FAIL in visited(trace, back):
        problems.append("FAIL")
    return not problems, "; ".join(problems) or \
        f"survey and search restarted from band {band_before}, COUNT kept at {count_before}"


def judge_no_reference(trace, case):
    back = case["back"]
    problems = []
    held = {"ref_lost": "1", "cp_hold": "1", "en": "0", "vctrl_pre": "1", "lock": "0"}
    for name, value in held.items():
        if not trace.steady(name, value, 1e-9, back):
            problems.append(f"{name} left {value} before the reference came")
    if trace.word("band", 5, back) != 16:
        problems.append("band not 16 before the reference")
    cleared = trace.first("ref_lost", "0", back)
    if cleared is None or cleared - back > 2e-6:
        problems.append("ref_lost did not clear within 2 us of the reference")
    if trace.first("en", "1", back) is None:
        problems.append("en stayed low")
    if trace.state(trace.end) != BAND_SEARCH or SURVEY not in visited(trace, back):
        problems.append(f"states {visited(trace, back)} after the reference")
    took = (cleared - back) * 1e6 if cleared is not None else float("nan")
    return not problems, "; ".join(problems) or \
        f"ref_lost held until the reference came and cleared {took:.2f} us later"


def judge_frequency_jump(trace, case):
    jump = case["jump"]
    problems = []
    if trace.at("lock", jump) != "1":
        return False, "not locked at the jump"
    before = codes(trace, jump)
    dropped = trace.first("lock", "0", jump)
    if dropped is None or dropped - jump > RESUME_LIMIT:
        return False, "lock held through the jump"
    status = [trace.register(STATUS, t) for t, _ in trace.states(dropped)]
    if not any(value is not None and value & 0x02 for value in status):
        problems.append("sticky lol bit not set")
    after = visited(trace, dropped)
    if after != [SURVEY, BAND_SEARCH]:
        problems.append(f"states after the jump {after}")
    problems += search_restart(trace, dropped)
    for name in ("cp_hold", "vctrl_pre"):
        if trace.at(name, trace.end) != "1":
            problems.append(f"{name} low in the new search")
    return not problems, "; ".join(problems) or \
        f"lol {(dropped - jump) * 1e6:.2f} us after the jump, new survey and search from band " \
        f"{before[0]}"


def judge_manual(trace, case):
    written, band, array = case["written"], case["band"], case["array"]
    problems = []
    if visited(trace, written) != [STARTUP, LOCKING, LOCKED]:
        problems.append(f"states {visited(trace, written)}")
    for prefix, width, value in (("band", 5, band), ("array", 3, array), ("icp", 3, 5)):
        if any(v != value for _, v in trace.bus_changes(prefix, width, written, trace.end)):
            problems.append(f"{prefix} not held at {value}")
    expected = {CTRL: 0x0d, BAND: band, ARRAY: array, ICP: 5, ID: ID_CODE}
    for address, time in case["reads"].items():
        if trace.register(address, time) != expected[address]:
            problems.append(f"register {address} reads {trace.register(address, time)}")
    if trace.at("lock", trace.end) != "1":
        problems.append("no lock")
    return not problems, "; ".join(problems) or \
        f"locked on band {band}, array {array} at icp 5 with no search"


def sticky_lost(trace, time):
    """The sticky ref_lost bit of STATUS at time, or None where STATUS is not shown."""
    status = trace.register(STATUS, time)
    return None if status is None else bool(status & 0x10)


def gap_problems(trace, gap, want):
    """Problems with one gap: the state it fell in and the sticky bit after it."""
    stop, back, cycles = gap
    problems = []
    if trace.state(stop - 20e-9) != want:
        problems.append(f"{cycles} cycles: state {trace.state(stop - 20e-9)} at the gap")
    seen = sticky_lost(trace, back + 300e-9)
    if seen is None or seen != (cycles > 1):
        problems.append(f"{cycles} cycles: sticky ref_lost {seen}")
    return problems


def judge_gaps_search(trace, case):
    """Gaps in a search read after the first: one cycle keeps the search, longer ones restart it
    from the survey."""
    problems = []
    for gap in case["gaps"]:
        stop, back, cycles = gap
        problems += gap_problems(trace, gap, BAND_SEARCH)
        if cycles == 1:
            after = visited(trace, stop, back + 1e-6)
            if SURVEY in after or after[:1] != [BAND_SEARCH]:
                problems.append(f"{cycles} cycle: search not kept, states {after}")
            continue
        problems += [f"{cycles} cycles: {text}" for text in
                     search_restart(trace.window(back + SURVEY_TIME + 2 * READ), back)]
    return not problems, "; ".join(problems) or \
        f"gaps of {', '.join(str(gap[2]) for gap in case['gaps'])} clk cycles, each longer " \
        "than one restarted the survey and the search at band 16"


def judge_ref_lost_search_divided(trace, case):
    """A detector loss in a later search try, every band divided: COUNT kept, and a whole new
    search that ends on the lock band."""
    stop, back = case["stop"], case["back"]
    problems = []
    searching = [t for t, state in trace.states(0.0, stop) if state == BAND_SEARCH]
    if trace.state(stop - 20e-9) != BAND_SEARCH or stop - searching[-1] < FIRST_READ:
        return False, "not in a later search read when the reference stopped"
    count_before = trace.register(COUNT, case["read_before"])
    count_after = trace.register(COUNT, case["read_after"])
    if count_before is None or count_after != count_before:
        problems.append(f"COUNT {count_before} before the loss and {count_after} after")
    lost = trace.first("ref_lost", "1", stop)
    if lost is None or lost > back:
        problems.append("no ref_lost")
    problems += search_restart(trace.window(back + SURVEY_TIME + 2 * READ), back)
    calibrating = [t for t, state in trace.states(back) if state == ARRAY_CAL]
    chosen = trace.word("band", 5, calibrating[0] + 50e-9) if calibrating else None
    if chosen not in (16, 17):
        problems.append(f"search ended on band {chosen}")
    return not problems, "; ".join(problems) or \
        f"search restarted from band {trace.word('band', 5, stop)} with COUNT kept at " \
        f"{count_before} and ended on band {chosen}"


def judge_gaps_cal(trace, case):
    """A loss in calibration restarts the search, a one-cycle gap does not."""
    problems = []
    stop, back, cycles = case["loss"]
    problems += gap_problems(trace, case["loss"], ARRAY_CAL)
    problems += [f"{cycles} cycles: {text}" for text in
                 search_restart(trace.window(back + SURVEY_TIME + 2 * READ), back)]
    stop, back, cycles = case["tolerated"]
    problems += gap_problems(trace, case["tolerated"], ARRAY_CAL)
    after = visited(trace, stop)
    if SURVEY in after or BAND_SEARCH in after or LOCKING not in after:
        problems.append(f"{cycles} cycle: states after the gap {after}")
    return not problems, "; ".join(problems) or \
        f"{case['loss'][2]} cycles restarted the search, {case['tolerated'][2]} cycle kept the try"


def judge_gaps_resume(trace, case):
    """Gaps in LOCKING or LOCKED resume LOCKING on the same codes, never a search."""
    want = case["state"]
    gaps = case["gaps"]
    first, end = gaps[0][0], case["until"]
    problems = []
    before = codes(trace, first)
    after = visited(trace, first, end)
    if {SURVEY, BAND_SEARCH, ARRAY_CAL, FAIL} & set(after):
        problems.append(f"states {after}")
    moved = trace.bus_changes("band", 5, first, end)[1:] + \
        trace.bus_changes("array", 3, first, end)[1:]
    if moved:
        problems.append(f"codes moved from {before}")
    took = []
    for gap in gaps:
        stop, back, cycles = gap
        problems += gap_problems(trace, gap, want)
        if want == LOCKED:
            resumed = [t for t, state in trace.states(stop, back + 1e-6) if state == LOCKING]
            if not resumed:
                problems.append(f"{cycles} cycles: LOCKING not resumed")
            dropped = trace.first("lock", "0", stop)
            relocked = None if dropped is None else trace.first("lock", "1", dropped)
            if dropped is None or dropped - back > 1e-6:
                problems.append(f"{cycles} cycles: lock not dropped")
            elif relocked is None or relocked - back > RESUME_LIMIT:
                problems.append(f"{cycles} cycles: no lock within 10 us")
            else:
                took.append(relocked - back)
    relocked = trace.first("lock", "1", gaps[-1][1])
    if relocked is None or relocked - gaps[-1][1] > RESUME_LIMIT:
        problems.append("no lock within 10 us of the last gap")
    elif not took:
        took.append(relocked - gaps[-1][1])
    return not problems, "; ".join(problems) or \
        f"gaps of {', '.join(str(gap[2]) for gap in gaps)} clk cycles resumed LOCKING on band " \
        f"{before[0]}, array {before[1]}, lock again at most {max(took) * 1e6:.2f} us after " \
        "a return"


def judge_tolerated_locked(trace, case):
    """One-cycle gaps in LOCKED, two of them in one watch window: lock held."""
    gaps = case["gaps"]
    first, last = gaps[0][0], gaps[-1][1] + case["after"]
    problems = []
    if trace.at("lock", first) != "1":
        return False, "not locked at the first gap"
    if not trace.steady("lock", "1", first, last):
        problems.append("lock dropped")
    if visited(trace, first, last) != [LOCKED]:
        problems.append(f"states {visited(trace, first, last)}")
    if not trace.steady("ref_lost", "0", first, last):
        problems.append("ref_lost rose")
    if sticky_lost(trace, last) is not False:
        problems.append("sticky ref_lost set")
    locked = [t for t, state in trace.states(0.0, first) if state == LOCKED]
    spacing = ", ".join(f"{(stop - locked[-1]) * 1e6:.1f}" for stop, _, _ in gaps) \
        if locked else "?"
    return not problems, "; ".join(problems) or \
        f"lock held through one-cycle gaps {spacing} us after LOCKED began"


def judge_precharge_loss(trace, case):
    """Reference lost during the manual-mode precharge: lock with vctrl_pre low."""
    stop, back = case["stop"], case["back"]
    problems = []
    if trace.state(stop - 20e-9) != LOCKING or trace.at("vctrl_pre", stop) != "1":
        return False, "not in the LOCKING precharge when the reference stopped"
    relocked = trace.first("lock", "1", back)
    if relocked is None:
        return False, f"no lock after the return, states {visited(trace, back)}"
    if not trace.steady("vctrl_pre", "0", relocked, trace.end):
        problems.append("vctrl_pre high in lock")
    if trace.at("cp_hold", trace.end) != "0":
        problems.append("cp_hold high in lock")
    if {SURVEY, BAND_SEARCH} & set(visited(trace, stop)):
        problems.append("searched")
    cleared = trace.first("vctrl_pre", "0", back)
    return not problems, "; ".join(problems) or \
        f"vctrl_pre cleared {(cleared - back) * 1e6:.2f} us after the return, lock " \
        f"{(relocked - back) * 1e6:.2f} us after it"


def judge_near_miss(trace, case):
    """Best band a little short: a few locks at most, then no_lock in FAIL."""
    release = case["release"]
    failed = trace.first("no_lock", "1", release)
    states = visited(trace, release)
    rises = trace.edges("lock", "1", release)
    try:
        short = shortfall(trace, LOCKED)
    except MeasureError:
        short = shortfall(trace, LOCKING)
    problems = []
    if not 8e6 <= short <= 16e6:
        problems.append(f"VCO {short / 1e6:.1f} MHz short, outside 8 to 16 MHz")
    if failed is None:
        problems.append(f"no no_lock by {trace.end * 1e6:.1f} us after {len(rises)} locks")
        return False, "; ".join(problems)
    if len(rises) > 3 or states[-1] != FAIL:
        problems.append(f"lock rose {len(rises)} times, states {states}")
    for name, value in (("no_lock", "1"), ("cp_hold", "1"), ("lock", "0"), ("cal_fail", "0")):
        if not trace.steady(name, value, failed + 1e-9, trace.end):
            problems.append(f"{name} not held at {value} in FAIL")
    return not problems, "; ".join(problems) or \
        f"no_lock {(failed - release) * 1e6:.1f} us after reset after {len(rises)} locks, " \
        f"VCO {short / 1e6:.1f} MHz short"


def judge_cal_three(trace, case):
    """No code holds 6.4 GHz: three closed-loop tries, then cal_fail."""
    release = case["release"]
    failed = trace.first("cal_fail", "1", release)
    if failed is None:
        return False, f"no cal_fail by {trace.end * 1e6:.1f} us, states {visited(trace, release)}"
    calibrating = [t for t, state in trace.states(release) if state == ARRAY_CAL]
    if not calibrating:
        return False, "no calibration"
    start = calibrating[-1]
    tried = [value for time, value in trace.bus_changes("array", 3, start, failed) if time > start]
    closings = trace.edges("cp_hold", "0", start, failed)
    problems = []
    if len(set(tried)) != 3 or len(closings) != 3:
        problems.append(f"codes {tried} tried with {len(closings)} closings")
    if visited(trace, release)[-2:] != [ARRAY_CAL, FAIL]:
        problems.append(f"states {visited(trace, release)}")
    for name, value in (("cal_fail", "1"), ("cp_hold", "1"), ("lock", "0"), ("no_lock", "0")):
        if not trace.steady(name, value, failed + 1e-9, trace.end):
            problems.append(f"{name} not held at {value} in FAIL")
    if trace.edges("lock", "1", release):
        problems.append("lock rose")
    return not problems, "; ".join(problems) or \
        f"codes {tried} tried in closed loop, cal_fail {(failed - start) * 1e6:.2f} us after " \
        f"calibration began on band {trace.word('band', 5, start + 50e-9)}"


# CASE TABLE
# Times are from the reset release unless named otherwise. A cold start locks about 45.4 us
# after it, so the runs that need lock first reuse one cold start for several cases.

TMAX = "70e-12"                 # 71 steps in a cycle of the model oscillator
RELEASE = 100e-9
REF_DELAY_LEADING = 1.5e-9      # puts the reference ahead of feedback when calibration closes
REF_DELAY_LAGGING = 4.5e-9
REF_DELAY_GAPS = 3.5e-9
JUMP_HZ = -200e6                # beyond the reach left to the lock band
SHORT_HZ = -0.6825e9            # band 0 then settles about 21 MHz short of 6.4 GHz
SHORT_ILFD_HZ = -0.5e9          # the divider moved with the VCO, code 0 still divides 6.38 GHz
FAR_ILFD_HZ = 1e9               # every array code locks only far above the bands
MANUAL_BAND, MANUAL_ARRAY, MANUAL_ICP = 16, 4, 5
LOCKED_AT = 45.5e-6             # cold start lock, with margin


def leading_run():
    """Cold start, reference lost and returned in LOCKED, then a frequency jump."""
    scenario = power_on(REF_DELAY_LEADING, RELEASE)
    stop, back, jump = LOCKED_AT + 0.5e-6, LOCKED_AT + 1.0e-6, LOCKED_AT + 9.0e-6
    scenario.reference(stop, False)
    scenario.reference(back, True)
    cases = [
        ("cold_start_leading", judge_cold_start, {"leading": True, "until": stop}),
        ("ref_lost_locked", judge_ref_lost_locked, {"stop": stop, "back": back, "until": jump}),
        ("frequency_jump", judge_frequency_jump, {"jump": jump}),
    ]
    return {"name": "leading", "scenario": scenario, "tstop": jump + 18.5e-6, "cases": cases,
            "params": {"fjump": f"{JUMP_HZ:.6g}", "tjump": f"{jump:.9g}"}}


def lagging_run():
    """Cold start, then manual codes and the pump override."""
    scenario = power_on(REF_DELAY_LAGGING, RELEASE)
    start = LOCKED_AT + 0.3e-6
    for address, value in ((BAND, MANUAL_BAND), (ARRAY, MANUAL_ARRAY), (ICP, MANUAL_ICP)):
        start = scenario.write(start, address, value)
    written = scenario.write(start, CTRL, 0x0f) + 20e-9
    reads = {}
    time = written + 200e-9
    for address in (CTRL, BAND, ARRAY, ICP, ID):
        reads[address] = scenario.read(time, address)
        time += 50e-9
    cases = [
        ("cold_start_lagging", judge_cold_start, {"leading": False, "until": LOCKED_AT + 0.3e-6}),
        ("manual_codes", judge_manual, {"written": written, "band": MANUAL_BAND,
                                        "array": MANUAL_ARRAY, "reads": reads}),
    ]
    return {"name": "lagging", "scenario": scenario, "tstop": written + 9.0e-6, "cases": cases}


def no_reference_run():
    """No reference at power-on, a loss in the second search read, then an array that no code
    divides, which ends in cal_fail."""
    scenario = power_on(0.0, RELEASE)
    scenario.set(0.0, ref_gate=0)
    arrive = 3e-6
    scenario.reference(arrive, True)
    stop, back = arrive + 17.0e-6, arrive + 18.0e-6
    read_before = scenario.read(stop - 0.4e-6, COUNT)
    read_after = scenario.read(back + 1.0e-6, COUNT)
    scenario.reference(stop, False)
    scenario.reference(back, True)
    cases = [
        ("no_reference_at_power_on", judge_no_reference, {"back": arrive, "until": stop}),
        ("ref_lost_search", judge_ref_lost_search,
         {"stop": stop, "back": back, "read_before": read_before, "read_after": read_after,
          "until": back + SURVEY_TIME + 2 * READ + 1.0e-6}),
        ("array_cal_fail", judge_cal_fail, {"after": back}),
    ]
    return {"name": "no_reference", "scenario": scenario, "tstop": back + 55e-6, "cases": cases,
            "params": {"ilfd_shift": f"{FAR_ILFD_HZ:.6g}"}}


def no_lock_run():
    scenario = power_on(0.0, RELEASE)
    return {"name": "no_lock", "scenario": scenario, "tstop": 190e-6,
            "cases": [("vco_out_of_range", judge_no_lock, {})],
            "params": {"foffset": f"{SHORT_HZ:.6g}", "ilfd_shift": f"{SHORT_ILFD_HZ:.6g}"}}


# Times of the gaps run, from the cold start above. A short gap resumes about 4 clk cycles
# after it ends, and a detector loss about 12.
SEARCH_START = 12.924e-6        # after the survey
SEARCH_TIME = 16.88e-6          # four reads
CAL_TRY = 10.57e-6              # order, recount and one confirm
LOCK_TEST = 5.12e-6
CLOSING = 2.0e-6
SHORT_RESUME = 40e-9
LOSS_RESUME = 120e-9
WATCH = 81.92e-6                # 8192 clk cycles
SEARCH_GAPS = (2, 8, 24)
RESUME_GAPS = (2, 8, 24)
NEAR_HZ = -0.6728e9             # band 0 then settles about 12 MHz short of 6.4 GHz
NARROW_ILFD = 0.25              # each code divides 31 MHz either side of its centre


def gaps_run():
    """Reference gaps in the search, calibration, LOCKING and LOCKED, then a loss in the
    manual-mode precharge."""
    scenario = power_on(REF_DELAY_GAPS, RELEASE)
    cases = []

    def clear(time):
        """Clear the sticky bits just before a gap, so that each gap shows its own."""
        scenario.write(time - 300e-9, STATUS, 0x12)

    # search: one cycle in the first read, then losses in the second read of each new search
    start = SEARCH_START
    clear(start + 1.2e-6)
    gaps = [scenario.gap(start + 1.2e-6, 1) + (1,)]
    for cycles in SEARCH_GAPS:
        clear(start + FIRST_READ + 1.0e-6)
        stop, back = scenario.gap(start + FIRST_READ + 1.0e-6, cycles)
        gaps.append((stop, back, cycles))
        start = back + (SHORT_RESUME if cycles < 16 else LOSS_RESUME) + SURVEY_TIME
    cases.append(("gaps_band_search", judge_gaps_search,
                  {"gaps": gaps, "until": start + 2 * READ}))

    stop = start + FIRST_READ + 1.0e-6
    read_before = scenario.read(stop - 400e-9, COUNT)
    stop, back = scenario.gap(stop, 50)
    read_after = scenario.read(back + 3.0e-6, COUNT)    # after the lost read would have ended
    start = back + LOSS_RESUME + SURVEY_TIME
    calibrating = start + SEARCH_TIME
    cases.append(("ref_lost_search_divided", judge_ref_lost_search_divided,
                  {"stop": stop, "back": back, "read_before": read_before,
                   "read_after": read_after, "until": calibrating + 0.9e-6}))

    # calibration: a loss in the recount restarts the survey, one cycle does not
    clear(calibrating + 1.0e-6)
    loss = scenario.gap(calibrating + 1.0e-6, 2) + (2,)
    calibrating = loss[1] + SHORT_RESUME + SURVEY_TIME + SEARCH_TIME
    clear(calibrating + 1.0e-6)
    tolerated = scenario.gap(calibrating + 1.0e-6, 1) + (1,)
    locking = calibrating + CAL_TRY
    cases.append(("gaps_array_cal", judge_gaps_cal,
                  {"loss": loss, "tolerated": tolerated, "until": locking + 1e-6}))

    # LOCKING: one cycle, then losses 2.5 us after each resume
    clear(locking + 1.0e-6)
    gaps = [scenario.gap(locking + 1.0e-6, 1) + (1,)]
    resume = locking
    for cycles in RESUME_GAPS:
        clear(resume + 2.5e-6)
        stop, back = scenario.gap(resume + 2.5e-6, cycles)
        gaps.append((stop, back, cycles))
        resume = back + (SHORT_RESUME if cycles < 16 else LOSS_RESUME)
    locked = resume + CLOSING + LOCK_TEST
    cases.append(("gaps_locking", judge_gaps_resume,
                  {"state": LOCKING, "gaps": gaps, "until": locked + 1e-6}))

    # LOCKED: three one-cycle gaps across the first watch window's end
    clear(locked + 10e-6)
    gaps = [scenario.gap(locked + at, 1) + (1,) for at in (10e-6, WATCH + 2e-6, WATCH + 6e-6)]
    cases.append(("tolerated_gaps_locked", judge_tolerated_locked,
                  {"gaps": gaps, "after": 2e-6, "until": gaps[-1][1] + 2.1e-6}))

    # LOCKED: losses, each once lock has returned
    at = gaps[-1][1] + 2.5e-6
    gaps = []
    for cycles in RESUME_GAPS:
        clear(at)
        stop, back = scenario.gap(at, cycles)
        gaps.append((stop, back, cycles))
        at = back + (SHORT_RESUME if cycles < 16 else LOSS_RESUME) + CLOSING + LOCK_TEST + 1.5e-6
    cases.append(("gaps_locked", judge_gaps_resume,
                  {"state": LOCKED, "gaps": gaps, "until": at - 1.0e-6}))

    # manual codes, reference lost 0.1 us into the precharge
    written = scenario.write(at, CTRL, 0x07)
    stop = written + 1.28e-6 + 0.1e-6
    scenario.reference(stop, False)
    back = stop + 0.5e-6
    scenario.reference(back, True)
    cases.append(("ref_lost_precharge", judge_precharge_loss, {"stop": stop, "back": back}))
    return {"name": "gaps", "scenario": scenario, "cases": cases,
            "tstop": back + CLOSING + LOCK_TEST + 2.0e-6}


def near_miss_run():
    scenario = power_on(0.0, RELEASE)
    return {"name": "near_miss", "scenario": scenario, "tstop": 190e-6,
            "cases": [("vco_near_miss", judge_near_miss, {})],
            "params": {"foffset": f"{NEAR_HZ:.6g}", "ilfd_shift": f"{SHORT_ILFD_HZ:.6g}"}}


def cal_three_run():
    scenario = power_on(0.0, RELEASE)
    return {"name": "cal_three", "scenario": scenario, "tstop": 60e-6,
            "cases": [("array_cal_three_tries", judge_cal_three, {})],
            "params": {"ilfd_scale": f"{NARROW_ILFD:.6g}"}}


RUNS = [leading_run, lagging_run, no_reference_run, no_lock_run, gaps_run, near_miss_run,
        cal_three_run]
WORKERS = 2     # the gaps run and the two no-lock runs take most of the time


def loop_cases(bench, runs=None):
    cases = [make() for make in (runs or RUNS)]
    for run_case in cases:
        run_case.setdefault("params", {})["tmax"] = TMAX

    # the longest run first, so that the two workers end together
    order = sorted(cases, key=lambda run_case: -run_case["tstop"])
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = {run_case["name"]: pool.submit(loop_run, bench, run_case) for run_case in order}

    results = []
    for run_case in cases:
        trace = futures[run_case["name"]].result()
        for name, judge, facts in run_case["cases"]:
            facts = dict(facts, release=run_case["scenario"].slot(RELEASE))
            view = trace if "until" not in facts else trace.window(facts["until"])
            try:
                ok, detail = judge(view, facts)
            except MeasureError as exc:
                ok, detail = False, f"not judged: {exc}"
            results.append((name, ok, detail))
    return results


def run(bench):
    reset_unknowns = reset_test(bench)
    results = [sweep_case(bench)] + ideal_loop_cases(bench) + loop_cases(bench)
    for name, ok, detail in results:
        print(f"case {name}: {'pass' if ok else 'FAIL'} ({detail})")
    return {"failures": sum(1 for _, ok, _ in results if not ok), "cases": len(results),
            "reset_unknowns": reset_unknowns}
