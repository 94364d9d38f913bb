"""ILFD bench: locked span of the array, the lock band's margin and device stress."""

import dataclasses
import math
import pathlib
import sys

import numpy as np

from pictil import measure, model_fit, stress
from pictil.measure import MeasureError
from pictil.runner import ARRAYS, BANDS, BENCHES, TARGET_GHZ
from pictil.vco_bench import lock_band

LOADS = 1                  # outbuf and prescaler as cells, not copies of their inputs
EDGE_STEP_GHZ = 0.00625    # final bracket of every lock edge
FINE_STEP = 6e-12          # time step of the decisions
COARSE_STEP = 8e-12        # time step of ramps, walks and the free-running survey
START_NS = 14.0            # start-up at a frequency well inside the lock range (12 ns at ss)
RELOCK_NS = 12.0           # relock after a jump to a frequency well inside the lock range
APPROACH_GHZ_PER_NS = 0.0015  # ramp onto each decision frequency, slow enough to hold lock
                              # up to the edge (a faster one leaves it up to 10 MHz early)
DWELL_NS = 10.0            # one fixed-frequency decision near an edge
CHECK_NS = 6.0             # one fixed-frequency check far from any edge
SWITCH_NS = 10.0           # a check after a change of code, which must acquire lock anew
                           # (within 6 ns at ss and ff, ahead of the hold window)
WINDOW_NS = 4.0            # end of a check that must hold still
HOLD_CYCLES = 0.02         # phase spread in that window
DRIFT_NS = 8.0             # end of a decision over which the phase drift is fitted
DRIFT_RATE = 2e6           # outward drift (cycles/s) of a divider 4 MHz beyond its edge
SLIP_CYCLES = 0.2          # excursion that counts as a slip (a slip is half an output cycle)
RAMP_GHZ_PER_NS = 0.01
FAST_GHZ_PER_NS = 0.02     # ramps between checks, far from any edge
RAMP_UP_GHZ = (0.04, 0.22)     # upward probe ramp, from and to, above the free-running input
RAMP_DOWN_GHZ = (0.06, 0.32)   # the same below it, where the injection pulls the range further
PULL_GHZ = -0.045          # middle of a lock range less the free-running input (-35 MHz at ss,
                           # -55 MHz at tt)
ACQUIRE_GHZ = 0.02         # a code that takes over above another one does so this much higher,
                           # clear of its own lower edge, where it holds lock but barely acquires
BAND_STEP_GHZ = -0.033     # VCO frequency change from one band code to the next, at tt
FIT_GHZ = 0.03             # input range before the slip used by the edge fit
FIT_RATE = 0.05e9          # phase rate (cycles/s) that ends the fit window
FIT_BIAS_GHZ = {1: 0.00175, -1: 0.026}   # added outward to the fit, upper and lower (the upper
                                         # fit lands one to two steps beyond the edge)
FIRST_STEPS = {1: (-1, 0, 1), -1: (-2, -1, 0, 1)}   # first decisions about a fitted edge, in
                                                   # steps outward (a lower edge has lain from
                                                   # two steps inside to one beyond)
SETTLE_GHZ = 0.0125        # decisions start this far inside their first frequency
RELOCK_GHZ = 0.05          # after locking this much further inside, clear of the band near the
                           # lower edge where the divider holds lock but does not acquire it
MAX_RUNS = 6               # decision runs for a set of edges
DRIVE_MARK = "* PROGRAMMED DRIVE\n"
STRESS_MARK = "* STRESS NODES\n"
STRESS_SKIP = 5e-9         # the start-up kick is left out of the stress peaks


# DRIVE

@dataclasses.dataclass
class Segment:
    """A stretch of the drive: input frequency from `start` to `stop` GHz over `length` ns
    (a ramp where they differ, a phase-continuous step from the last segment), and one code."""
    length: float
    start: float
    stop: float
    code: int


def boundaries(segments):
    """Start time of every segment and the end of the last, in seconds."""
    lengths = [seg.length for seg in segments]
    if not lengths or min(lengths) <= 0:
        raise MeasureError("a drive needs segments of positive length")
    return np.concatenate([[0.0], np.cumsum(lengths)]) * 1e-9


def input_phase(segments, t):
    """Phase of the input in cycles at times t (s): the integral of the segments' frequency."""
    edges = boundaries(segments)
    t = np.asarray(t, dtype=float)
    phase = np.zeros_like(t)
    for seg, begin, end in zip(segments, edges[:-1], edges[1:]):
        tau = np.clip(t - begin, 0.0, end - begin)
        slope = (seg.stop - seg.start) * 1e9 / (end - begin)
        phase += seg.start * 1e9 * tau + 0.5 * slope * tau ** 2
    return phase


def input_frequency(segments, t):
    """Input frequency in GHz at times t (s)."""
    edges = boundaries(segments)
    t = np.asarray(t, dtype=float)
    index = np.clip(np.searchsorted(edges, t, side="right") - 1, 0, len(segments) - 1)
    begin, end = edges[index], edges[index + 1]
    start = np.array([seg.start for seg in segments])[index]
    stop = np.array([seg.stop for seg in segments])[index]
    return start + (stop - start) * (t - begin) / (end - begin)


def drive_text(segments, vin, level="{vdd}"):
    """ngspice lines for the tank sources and the array bits of a drive, about `level`. The
    amplitude `vin` is in volts, or an expression of time."""
    edges = boundaries(segments)
    if not isinstance(vin, str):
        vin = f"{vin:.5f}"
    terms = [f"seg({begin:.6e}, {end:.6e}, {seg.start * 1e9:.7e}, {seg.stop * 1e9:.7e})"
             for seg, begin, end in zip(segments, edges[:-1], edges[1:])]
    phase = "\n+ + ".join(terms)
    lines = [".func seg(ts, te, fa, fb) = {fa*min(max(time-ts,0),te-ts)"
             " + 0.5*(fb-fa)/(te-ts)*min(max(time-ts,0),te-ts)^2}",
             f"btp tankp_s 0 v = {level} + {vin}*sin(6.283185307179586*(",
             f"+ {phase}))",
             f"btn tankn_s 0 v = {level} - {vin}*sin(6.283185307179586*(",
             f"+ {phase}))"]
    for bit in (2, 1, 0):
        levels = [(code >> bit) & 1 for code in (seg.code for seg in segments)]
        points = [f"0 {{vdd*{levels[0]}}}"]
        for begin, before, after in zip(edges[1:-1], levels[:-1], levels[1:]):
            if after != before:
                points.append(f"{begin:.6e} {{vdd*{before}}} {begin + 50e-12:.6e} {{vdd*{after}}}")
        lines.append(f"vc{bit} array{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines) + "\n"


# PHASE OF THE OUTPUT

@dataclasses.dataclass
class Trace:
    """Rising crossings of the differential output and its phase against half the input
    phase, in output cycles. The phase rises when the output falls behind."""
    times: np.ndarray
    phase: np.ndarray
    segments: list
    figures: dict

    def span(self, begin, end):
        inside = (self.times >= begin) & (self.times <= end)
        return self.times[inside], self.phase[inside]


def output_phase(t, v, segments):
    """Crossing times and phase of a differential output under a drive."""
    times = measure.crossings(t, v, 0.0, "rise")
    if times.size < 10:
        raise MeasureError(f"only {times.size} output cycles in the run")
    phase = input_phase(segments, times) / 2 - np.arange(times.size)
    return times, phase


def slipped(trace, begin, end, limit=SLIP_CYCLES):
    """True when the phase moves more than `limit` cycles from its value at `begin` (s)
    before `end`."""
    times, phase = trace.span(begin, end)
    if phase.size < 3:
        return True
    return bool(np.max(np.abs(phase - phase[0])) > limit)


def ramp_edge(trace, begin, end):
    """Lock edge crossed by the ramp between begin and end (s): (slip GHz, fitted edge GHz).

    The slip is where the phase starts to run away. It lies beyond the static edge, since the
    divider follows the ramp late. Near the edge the phase obeys the saddle-node form
    dp/dt = f/2 + a p^2 + b p + d, so a least-squares fit over the locked stretch before the
    slip gives the edge where its two fixed points meet, f = b^2/(2a) - 2d. Either is None
    when the ramp does not slip, and the fit is None when it has too few points or lands
    outside the ramp."""
    times, phase = trace.span(begin + 2e-9, end)
    if phase.size < 10:
        raise MeasureError("a ramp holds fewer than ten output cycles")
    freq = input_frequency(trace.segments, times) * 1e9
    rate = np.gradient(phase, times)
    direction = 1.0 if freq[-1] > freq[0] else -1.0
    away = direction * (phase - phase[0]) > SLIP_CYCLES
    if not away.any():
        return None, None
    gone = int(np.argmax(away))
    fast = np.nonzero(direction * rate[:gone + 1] > FIT_RATE)[0]
    stop = int(fast[0]) if fast.size else gone
    slip = float(freq[stop]) / 1e9
    fit = direction * (freq - freq[stop]) > -FIT_GHZ * 1e9
    fit[stop + 1:] = False
    if fit.sum() < 8:
        return slip, None
    x = phase[fit]
    rows = np.vstack([x ** 2, x, np.ones_like(x)]).T
    (a, b, d), *_ = np.linalg.lstsq(rows, rate[fit] - freq[fit] / 2, rcond=None)
    if a == 0:
        return slip, None
    edge = (b * b / (2 * a) - 2 * d) / 1e9
    first = freq[0] / 1e9
    if direction * a <= 0 or not 0 < direction * (edge - first) < (
            direction * (slip - first) + EDGE_STEP_GHZ):
        return slip, None
    return slip, edge


def warp(freq, coarse=COARSE_STEP, fine=FINE_STEP):
    """Move a frequency read at the coarse time step to the fine one. Trapezoidal integration
    lowers a resonance by the factor atan(x)/x, x = pi f h, at the output's 3.2 GHz."""
    def factor(step):
        x = math.pi * TARGET_GHZ / 2 * 1e9 * step
        return math.atan(x) / x
    return None if freq is None else freq * factor(fine) / factor(coarse)


@dataclasses.dataclass
class Source:
    """Deck that a drive runs in, its own parameters, the level the drive swings about, and
    the instances and cells whose devices the stress figure covers."""
    deck: str = "ilfd.sp"
    params: dict = dataclasses.field(default_factory=lambda: {"drive": 1})
    level: str = "{vdd}"
    paths: tuple = ("xbuf", "xilfd")
    cells: tuple = ("vcobuf", "ilfd_core")


def simulate(bench, segments, swing, loads=LOADS, step=FINE_STEP, tag="ilfd", runs=None,
             source=None):
    """Run the ilfd deck (or that of `source`) under a drive and return its output phase.
    Each run's figures are added to `runs` when it is a list."""
    source = source or Source()
    deck = (BENCHES / source.deck).read_text()
    for mark in (DRIVE_MARK, STRESS_MARK):
        if mark not in deck:
            raise MeasureError(f"{source.deck} has no '{mark.strip()}' line")
    deck = deck.replace(DRIVE_MARK, drive_text(segments, swing, source.level))
    devices = stress.find_devices([(bench.dir / "cells.spice").read_text()], deck,
                                  source.paths, source.cells)
    deck = deck.replace(STRESS_MARK, "\n".join(stress.save_lines(devices)) + "\n")
    driven = (bench.dir / f"{pathlib.Path(source.deck).stem}_driven.sp").resolve()
    driven.write_text(deck)
    stop = boundaries(segments)[-1]
    params = dict(source.params, tstop=f"{stop:.6e}", tmax=f"{step:.3e}")
    if source.deck == "ilfd.sp":
        params.update(vin=f"{swing:.5f}", loads=loads)
    found = bench.figures(driven, params, ["core_idd_ma"], tag)
    waves = stress.read_raw(bench.dir / "ilfd.raw")
    found["stress_v"] = stress.peaks(devices, waves, start=STRESS_SKIP)["worst"][0]
    if runs is not None:
        runs.append(found)
    data = bench.wave("ilfd.txt")
    times, phase = output_phase(data[:, 0], data[:, 1], segments)
    return Trace(times, phase, segments, found)


def ends(segments):
    """End time of every segment in seconds."""
    return boundaries(segments)[1:]


# LOCK EDGES

@dataclasses.dataclass
class EdgeSearch:
    """Bracket of one lock edge (side +1 upper, -1 lower) of one array code, in GHz.

    inside locks from a cold start and every run begins there. locked is the outermost
    frequency known to lock and unlocked the innermost known not to. An edge beyond limit
    is reported as limit."""
    code: int
    side: int
    inside: float
    locked: float
    unlocked: float = None
    estimate: float = None
    limit: float = None
    edge: float = None
    decided: bool = False      # unlocked comes from a decision, not from a ramp's slip
    far: bool = False          # relock at inside, after a closer relock failed

    def plan(self):
        """Decision frequencies for the next run, outward, or None once the edge is known."""
        side, locked, unlocked = self.side, self.locked, self.unlocked
        if self.limit is not None and side * (locked - self.limit) >= -1e-9:
            self.edge = self.limit
        if unlocked is not None and side * (unlocked - locked) <= EDGE_STEP_GHZ + 1e-9:
            self.edge = locked
        if self.edge is not None:
            return None
        width = None if unlocked is None else side * (unlocked - locked)
        if self.estimate is not None:
            points = [self.estimate + side * k * EDGE_STEP_GHZ for k in FIRST_STEPS[side]]
            self.estimate = None
        elif width is None:
            points = [locked + side * k * EDGE_STEP_GHZ for k in (1, 2, 4)]
        elif width <= 6 * EDGE_STEP_GHZ:
            # Whole steps here, since quarters of a bracket a little over four steps wide
            # leave brackets a little over one step, which take a run more.
            points = [locked + side * k * EDGE_STEP_GHZ for k in (1, 2, 3)]
        elif self.decided:
            points = [unlocked - side * k * EDGE_STEP_GHZ for k in (3, 2, 1)]
        else:
            points = [locked + side * width * k / 4 for k in (1, 2, 3)]
        points = [p for p in points if side * (p - locked) > 1e-9
                  and (unlocked is None or side * (unlocked - p) > 1e-9)]
        if self.limit is not None:
            within = [p for p in points if side * (p - self.limit) < 0]
            if len(within) < len(points) or not within:
                within.append(self.limit)
            points = within
        return points or [locked + side * EDGE_STEP_GHZ / 2]

    def start(self, first):
        """Frequency SETTLE_GHZ inside the first decision, never inside `inside`."""
        start = first - self.side * SETTLE_GHZ
        return self.inside if self.side * (start - self.inside) < 0 else start

    def relock(self, first):
        """Frequency at which a run locks ahead of the first decision."""
        relock = self.start(first) - self.side * RELOCK_GHZ
        return self.inside if self.far or self.side * (relock - self.inside) < 0 else relock


def decide(bench, searches, swing, loads=LOADS, runs=None, source=None):
    """Close the brackets of several edges by runs of fixed-frequency decisions.

    A run visits every open edge in turn: it locks well inside the first decision
    frequency, moves to SETTLE_GHZ inside it, then ramps slowly onto each frequency and
    dwells there. A decision locks when the phase neither
    slips nor still moves at the end of the dwell. The first that fails ends that edge's
    reading, since the divider then slips."""
    for _ in range(MAX_RUNS):
        plans = [(search, search.plan()) for search in searches]
        plans = [(search, points) for search, points in plans if points]
        if not plans:
            return [search.edge for search in searches]
        segments, marks = [], []
        for search, points in plans:
            inside, start = search.relock(points[0]), search.start(points[0])
            segments.append(Segment(RELOCK_NS if segments else START_NS, inside, inside,
                                    search.code))
            entry = len(segments) - 1
            if abs(start - inside) > 1e-9:
                segments.append(Segment(abs(start - inside) / FAST_GHZ_PER_NS, inside, start,
                                        search.code))
            before, spans = start, []
            for point in points:
                rate = APPROACH_GHZ_PER_NS * (2 if before == start else 1)
                segments.append(Segment(abs(point - before) / rate, before, point, search.code))
                segments.append(Segment(DWELL_NS, point, point, search.code))
                spans.append(len(segments) - 1)
                before = point
            marks.append((entry, spans))
        trace = simulate(bench, segments, swing, loads, FINE_STEP, "ilfd_edge", runs, source)
        stops = ends(segments)
        for (search, points), (entry, spans) in zip(plans, marks):
            if not held(trace, stops[entry]):
                if search.far or abs(segments[entry].start - search.inside) < 1e-9:
                    raise MeasureError(f"array code {search.code} does not lock at "
                                       f"{segments[entry].start:.4f} GHz")
                search.far = True
                continue
            for point, index in zip(points, spans):
                begin, end = stops[index - 2], stops[index]
                if slipped(trace, begin, end) or drifts(trace, search.side, end):
                    search.unlocked, search.decided = point, True
                    break
                search.locked = point
    raise MeasureError("lock edges not bracketed within "
                       f"{MAX_RUNS} decision runs: " + ", ".join(
                           f"code {s.code} side {s.side:+d} [{s.locked:.4f}, {s.unlocked}]"
                           for s in searches if s.edge is None))


def drifts(trace, side, end, window=DRIFT_NS, limit=DRIFT_RATE):
    """True when the phase runs outward faster than `limit` (cycles/s) over the window that
    ends at `end` (s). The fit spans most of a period of the phase ringing near an edge,
    which a spread test would read as a drift."""
    times, phase = trace.span(end - window * 1e-9, end)
    if phase.size < 3:
        return True
    slope = np.polyfit(times - times[0], phase, 1)[0]
    return bool(side * slope > limit)


def held(trace, end, window=WINDOW_NS, limit=HOLD_CYCLES):
    """True when the phase stays within `limit` cycles over the window that ends at `end` (s)."""
    _, phase = trace.span(end - window * 1e-9, end)
    return phase.size >= 3 and float(phase.max() - phase.min()) < limit


def probe_segments(code, centre, limits=(None, None), ramps_from=(RAMP_UP_GHZ, RAMP_DOWN_GHZ)):
    """Start at centre, ramp up until the phase slips, relock at centre and ramp down. Each
    ramp runs from and to the distances of ramps_from above and below centre."""
    segments, ramps = [Segment(START_NS, centre, centre, code)], []
    for side, (near, far), limit in ((1, ramps_from[0], limits[1]),
                                     (-1, ramps_from[1], limits[0])):
        first, last = centre + side * near, centre + side * far
        if limit is not None:
            first = centre + side * min(near, max(side * (limit - centre), 0.0) / 2)
            if side * (last - limit) > 0:
                last = limit
        if len(segments) > 1:
            segments.append(Segment(RELOCK_NS, centre, centre, code))
        segments.append(Segment(abs(last - first) / RAMP_GHZ_PER_NS, first, last, code))
        ramps.append(len(segments) - 1)
        if limit is not None and abs(last - limit) < 1e-9:
            segments.append(Segment(CHECK_NS, limit, limit, code))
    return segments, ramps


def ramp_search(trace, stops, index, code, side, inside, limit=None):
    """EdgeSearch seeded by the ramp that ends segment `index`."""
    slip, estimate = ramp_edge(trace, stops[index - 1], stops[index])
    slip, estimate = warp(slip), warp(estimate)
    if estimate is not None:
        estimate += side * FIT_BIAS_GHZ[side]
    search = EdgeSearch(code, side, inside, inside, slip, estimate, limit)
    if slip is None:
        last = trace.segments[index].stop
        reached = limit is not None and abs(last - limit) < 1e-9
        if reached and index + 1 < len(stops) and held(trace, stops[index + 1]):
            search.locked = limit
        else:
            search.locked = last - side * RAMP_GHZ_PER_NS * START_NS
    elif estimate is None:
        search.estimate = slip - side * 4 * EDGE_STEP_GHZ
    return search


def lock_edges(bench, code, swing, inside=None, loads=LOADS, limits=(None, None), runs=None,
               source=None):
    """Lower and upper lock edge of one array code in GHz, to EDGE_STEP_GHZ or better.

    inside is an input frequency at which the code locks (its free-running frequency doubled
    when not given). One run ramps the input from there to each side until the phase slips,
    which bounds each edge and gives a first estimate, and decision runs then close both
    brackets together. An edge beyond one of the limits (low, high GHz) is reported as that
    limit."""
    if inside is None:
        inside = free_running(bench, loads, runs, source)[code]
    segments, ramps = probe_segments(code, inside, limits)
    trace = simulate(bench, segments, swing, loads, COARSE_STEP, f"ilfd_probe{code}", runs,
                     source)
    stops = ends(segments)
    if not held(trace, stops[0]):
        raise MeasureError(f"array code {code} does not lock at {inside:.4f} GHz")
    high = ramp_search(trace, stops, ramps[0], code, 1, inside, limits[1])
    low = ramp_search(trace, stops, ramps[1], code, -1, inside, limits[0])
    return tuple(decide(bench, [low, high], swing, loads, runs, source))


def free_running(bench, loads=LOADS, runs=None, source=None):
    """Free-running output frequency of every array code, doubled to the input (GHz), from one
    run with no input swing."""
    segments = [Segment(START_NS, TARGET_GHZ, TARGET_GHZ, 0)]
    segments += [Segment(3.0, TARGET_GHZ, TARGET_GHZ, code) for code in range(1, ARRAYS)]
    trace = simulate(bench, segments, 0.0, loads, COARSE_STEP, "ilfd_free", runs, source)
    centres = {}
    for code, end in enumerate(ends(segments)):
        times, _ = trace.span(end - 2e-9, end)
        if times.size < 4:
            raise MeasureError(f"array code {code} does not oscillate without input")
        centres[code] = warp(2 * (times.size - 1) / (times[-1] - times[0]) / 1e9)
    return centres


def lock_array(bench, swing, loads=LOADS):
    """Array code for the loop: the first, from the middle out, that locks 6.3 to 6.5 GHz,
    else the first that locks at 6.4 GHz. Each code gets one run that starts at 6.4 GHz and
    ramps to 6.5 GHz and then to 6.3 GHz, holding at each."""
    fallback = None
    points = (TARGET_GHZ, TARGET_GHZ + 0.1, TARGET_GHZ - 0.1)
    for code in (3, 2, 4, 1, 5, 0, 6, 7):
        segments = [Segment(START_NS, points[0], points[0], code)]
        for before, point in zip(points[:-1], points[1:]):
            segments.append(Segment(abs(point - before) / FAST_GHZ_PER_NS * 2, before,
                                    point, code))
            segments.append(Segment(CHECK_NS, point, point, code))
        trace = simulate(bench, segments, swing, loads, FINE_STEP, "ilfd_point")
        stops = ends(segments)
        locked = [held(trace, stops[0])]
        locked += [held(trace, stops[index]) and not slipped(trace, stops[index - 2], stops[index])
                   for index in (2, 4)]
        if all(locked):
            return code
        if locked[0] and fallback is None:
            fallback = code
    if fallback is None:
        raise MeasureError(f"no array code locks the ILFD at {TARGET_GHZ} GHz")
    return fallback


# CALIBRATION CHOICE

def acquires(bench, code, freq, swing, loads=LOADS, runs=None, source=None):
    """True when the code acquires lock from a start at freq (GHz)."""
    segments = [Segment(START_NS, freq, freq, code)]
    trace = simulate(bench, segments, swing, loads, FINE_STEP, f"ilfd_start{code}", runs, source)
    return held(trace, ends(segments)[0])


def calibration_code(order, locks):
    """First code of `order` for which locks(code) is true, and the codes tried up to it."""
    tried = []
    for code in order:
        tried.append(code)
        if locks(code):
            return code, tried
    raise MeasureError(f"no array code of {', '.join(map(str, order))} acquires lock at "
                       f"{TARGET_GHZ} GHz, so calibration would fail")


# LOCKED SPAN OF THE ARRAY

def chain_walk(bench, swing, centres, home, loads=LOADS, runs=None, source=None,
               home_ramps=True):
    """Walk the array from `home` to code 0 and to the last code in one run.

    Each way starts with home at its free-running input and ramps home out through its own
    edge. It then relocks at home's free-running input, ramps to where the ranges of home
    and the next code should overlap most (the midpoint of their free-running inputs, less
    the pull) and passes along the array: the current code reaches each such point without
    a slip, and then the next code holds there, which shows that the two ranges overlap.
    The last code ramps out through its edge. Without home_ramps the walk leaves home's own
    edges out. Returns, each way, the edge searches of home and of the last
    code, the first pair that failed to overlap (or None) and the code the span ends at."""
    last = ARRAYS - 1
    segments = [Segment(START_NS, centres[home], centres[home], home)]
    marks = {}

    def ramp(code, side, begin):
        near, far = RAMP_UP_GHZ if side > 0 else RAMP_DOWN_GHZ
        first, end = centres[code] + side * near, centres[code] + side * far
        if abs(begin - first) > 1e-9:
            segments.append(Segment(abs(first - begin) / FAST_GHZ_PER_NS, begin, first, code))
        segments.append(Segment(abs(end - first) / RAMP_GHZ_PER_NS, first, end, code))
        return len(segments) - 1

    for side in (1, -1):
        step = -side
        if side < 0 and home_ramps:
            segments.append(Segment(RELOCK_NS, centres[home], centres[home], home))
        if home_ramps:
            marks[(home, side)] = ramp(home, side, centres[home])
        checks, code, where = [], home, None
        while 0 <= code + step <= last:
            middle = (centres[code] + centres[code + step]) / 2 + PULL_GHZ
            if side > 0:
                middle += ACQUIRE_GHZ
            if where is None:
                # Lock at home's own free-running input and ramp over, since near its
                # lower edge home holds lock but does not acquire it.
                last_segment = segments[-1]
                if last_segment.code != home or last_segment.stop != centres[home]:
                    segments.append(Segment(RELOCK_NS, centres[home], centres[home], home))
                where = centres[home]
            segments.append(Segment(abs(middle - where) / FAST_GHZ_PER_NS, where, middle, code))
            checks.append((code, len(segments) - 1))
            segments.append(Segment(SWITCH_NS, middle, middle, code + step))
            checks.append((code + step, len(segments) - 1))
            code, where = code + step, middle
        if code != home or not home_ramps:
            if where is None:
                segments.append(Segment(RELOCK_NS, centres[home], centres[home], home))
                where = centres[home]
            marks[(code, side)] = ramp(code, side, where)
        marks[("checks", side)] = checks

    trace = simulate(bench, segments, swing, loads, COARSE_STEP, "ilfd_walk", runs, source)
    stops = ends(segments)
    if not held(trace, stops[0]):
        raise MeasureError(f"array code {home} does not lock at {centres[home]:.4f} GHz")
    found = {}
    for side in (1, -1):
        broken = None
        for (code, index), (after, after_index) in zip(marks[("checks", side)][::2],
                                                         marks[("checks", side)][1::2]):
            if trace.segments[index].start == trace.segments[index].stop:
                arrived = held(trace, stops[index])
            else:
                arrived = not slipped(trace, stops[index - 1], stops[index])
            if not (arrived and held(trace, stops[after_index])):
                broken = (code, after)
                break
        end_code = 0 if side > 0 else last
        if broken is not None:
            end_code = broken[0]
        searches = []
        if home_ramps:
            searches.append(ramp_search(trace, stops, marks[(home, side)], home, side,
                                        centres[home]))
        if (end_code != home or not home_ramps) and (end_code, side) in marks and broken is None:
            searches.append(ramp_search(trace, stops, marks[(end_code, side)], end_code, side,
                                        centres[end_code]))
        found[side] = (searches, broken, end_code)
    return found


def vco_point(bench, band, vctrl, seen, extra=None):
    """Frequency (GHz) and swing (V) of one VCO band at one vctrl, from the vco deck with
    its other parameters in `extra`."""
    key = (band, round(vctrl, 4))
    if key not in seen:
        params = dict(extra or {}, sweep=0, band=band, vctrl=f"{vctrl:.4f}")
        found = bench.figures("vco.sp", params, ["freq_ghz", "amp_v"], "vco_point")
        seen[key] = (found["freq_ghz"], found["amp_v"])
    return seen[key]


def nearest_band(bench, seen, target=TARGET_GHZ, extra=None):
    """Band whose frequency at vctrl vdd/2 is nearest the target, by a secant search from the
    nearest band already run (else the middle code). Frequency falls with the code."""
    mid = round(bench.vdd / 2, 4)
    known = {band: seen[(band, vctrl)][0] for band, vctrl in seen if vctrl == mid}
    band = min(known, key=lambda b: abs(known[b] - target)) if known else BANDS // 2
    slope = BAND_STEP_GHZ
    for _ in range(BANDS):
        freq = vco_point(bench, band, mid, seen, extra)[0]
        other = band + (1 if freq > target else -1)
        if not 0 <= other < BANDS:
            return band
        if (other, mid) in seen:
            near = seen[(other, mid)][0]
            if (freq - target) * (near - target) <= 0:
                return min((band, other), key=lambda b: abs(seen[(b, mid)][0] - target))
        guess = band + round((target - freq) / slope)
        if guess == band or (guess, mid) in seen:
            guess = other
        guess = min(max(guess, 0), BANDS - 1)
        if guess != band:
            slope = (vco_point(bench, guess, mid, seen, extra)[0] - freq) / (guess - band) or slope
        band = guess
    raise MeasureError(f"no VCO band brackets {target} GHz")


def band_margin(low, high, fmin, fmax):
    """Least distance (GHz) from a code's lock edges out to the band's ends, negative where
    the band reaches past an edge."""
    values = (low, high, fmin, fmax)
    if any(value is None or not math.isfinite(value) for value in values):
        raise MeasureError("band margin needs finite lock edges and band ends")
    if low > high or fmin > fmax:
        raise MeasureError("band margin needs edges and band ends in rising order")
    return min(fmin - low, high - fmax)


def run(bench):
    out, runs, seen = {}, [], {}

    # VCO BAND NEAREST THE TARGET
    band = lock_band(bench)
    points = [vco_point(bench, band, vctrl, seen) for vctrl in (0.0, bench.vdd / 2, bench.vdd)]
    freqs = [f for f, _ in points]
    swing = min(amp for _, amp in points)
    fmin, fmax = min(freqs), max(freqs)
    out["lock_band"], out["lock_band_min_ghz"], out["lock_band_max_ghz"] = band, fmin, fmax
    out["vco_swing_v"] = swing

    # CALIBRATION'S CODE
    # The logic orders the codes by counts of 25 to 50 MHz resolution, and we order them by the
    # exact frequencies of the free-running run and the lock band at mid vctrl instead.
    centres = free_running(bench, LOADS, runs)
    order = model_fit.calibration_codes(centres, freqs[1])
    kept, tried = calibration_code(
        order, lambda code: acquires(bench, code, TARGET_GHZ, swing, LOADS, runs))
    print(f"note: calibration order {', '.join(map(str, order))}, tried "
          f"{', '.join(map(str, tried))}, kept {kept}", file=sys.stderr)
    for rank, code in enumerate(order, 1):
        out[f"band_candidate{rank}"] = code
    out["band_tries"] = len(tried)

    # ARRAY WALK FROM THE CODE FOR THE LOCK BAND
    middle = (fmin + fmax) / 2
    home = min(centres, key=lambda code: abs(centres[code] + PULL_GHZ - middle))
    walk = chain_walk(bench, swing, centres, home, LOADS, runs)
    band_searches = [walk[-1][0][0], walk[1][0][0]]
    span_searches = [walk[side][0][-1] for side in (-1, 1)]
    unique = []
    for search in band_searches + span_searches:
        if not any(search is other for other in unique):
            unique.append(search)
    decide(bench, unique, swing, LOADS, runs)

    # LOCK BAND MARGIN
    if kept == home:
        low, high = band_searches[0].edge, band_searches[1].edge
    else:
        low, high = lock_edges(bench, kept, swing, centres[kept], LOADS, runs=runs)
    out["band_array"], out["band_array_low_ghz"], out["band_array_high_ghz"] = kept, low, high
    out["band_lock_margin_mhz"] = 1000 * band_margin(low, high, fmin, fmax)

    # COVERED SPAN
    span = {}
    for side in (1, -1):
        _, broken, end_code = walk[side]
        if broken is None:
            span[side] = walk[side][0][-1].edge
            continue
        print(f"note: array codes {broken[0]} and {broken[1]} did not both hold at their "
              "midpoint, so the span ends at the first", file=sys.stderr)
        edges = lock_edges(bench, end_code, swing, centres[end_code], LOADS, runs=runs)
        span[side] = edges[1] if side > 0 else edges[0]
    if not span[-1] <= TARGET_GHZ <= span[1]:
        print(f"note: the walked span does not hold {TARGET_GHZ} GHz", file=sys.stderr)
    out["cover_low_ghz"], out["cover_high_ghz"] = span[-1], span[1]
    out["stress_v"] = max(found["stress_v"] for found in runs)
    return out


def compare_loads(argv=None):
    """Lock edges of one array code with outbuf and the prescaler as cells and as copies of
    their inputs, at one corner."""
    import argparse
    from pictil.runner import Bench
    parser = argparse.ArgumentParser(description=compare_loads.__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out")
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--swing", type=float, required=True, help="VCO swing, V")
    args = parser.parse_args(argv)
    bench = Bench("ilfd_loads", args.corner, args.out)
    edges = {loads: lock_edges(bench, args.code, args.swing, loads=loads) for loads in (1, 0)}
    for loads, (low, high) in edges.items():
        print(f"loads{loads}_low_ghz = {low:.5f}")
        print(f"loads{loads}_high_ghz = {high:.5f}")
    print(f"low_shift_mhz = {1000 * (edges[0][0] - edges[1][0]):.2f}")
    print(f"high_shift_mhz = {1000 * (edges[0][1] - edges[1][1]):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(compare_loads())
