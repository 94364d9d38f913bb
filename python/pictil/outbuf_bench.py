"""outbuf bench: swing, common mode and supply of outbuf into the mixer load, from vcobuf."""

import math

import numpy as np

from pictil import ilfd_bench as ilfd
from pictil import model_fit, stress
from pictil.measure import MeasureError
from pictil.runner import BENCHES

DECK = "outbuf_load.sp"
POINTS_GHZ = (6.4, 6.25, 6.55)   # run order, the first one also settles the coupling
SETTLE_NS = 8.0
POINT_NS = 3.0
WINDOW_CYCLES = 12
SETTLE_PCT = 1.0
BIAS_FEEDS = ("vco", "buf", "ilfd", "out")
NOMINAL_UA = 50.0
TIME_STEP = 4e-12
# A run that ended on a whole number of maximum steps stopped at its last point at ss
# (time step too small). It ends half a step after the last window, and the drive runs
# on beyond it.
PAST_NS = 0.05


def label(ghz):
    return f"{ghz:.2f}".replace(".", "g")


def bias_currents(bench, segments):
    """Output currents of the bias cell at the operating point, in uA."""
    found, _, _ = simulate(bench, segments, 0.0, part=0)
    return {name: found[f"i{name}_ua"] for name in BIAS_FEEDS}


def vco_points(bench):
    """Band nearest each point at vctrl vdd/2, and its swing a side, from the vco deck, whose
    VCO the bias cell feeds."""
    seen, bands = {}, {}
    for ghz in POINTS_GHZ:
        bands[ghz] = ilfd.nearest_band(bench, seen, ghz)
    mid = round(bench.vdd / 2, 4)
    return bands, {ghz: seen[(band, mid)][1] for ghz, band in bands.items()}


def amplitude(segments, swings):
    """Drive amplitude as an expression of time, stepped to each point's swing in 50 ps where
    its segment starts."""
    edges = ilfd.boundaries(segments)
    values = [swings[segment.start] for segment in segments]
    points = [f"0, {values[0]:.5f}"]
    for edge, before, after in zip(edges[1:-1], values[:-1], values[1:]):
        points += [f"{edge:.6e}, {before:.5f}", f"{edge + 50e-12:.6e}, {after:.5f}"]
    points.append(f"1, {values[-1]:.5f}")
    return f"pwl(time, {', '.join(points)})"


def segments_for(bands):
    """One fixed-frequency segment a point, each with the array code mapped from its band.
    The last runs on past the end of the run."""
    lengths = [SETTLE_NS] + [POINT_NS] * (len(POINTS_GHZ) - 1)
    lengths[-1] += PAST_NS
    return [ilfd.Segment(length, ghz, ghz, model_fit.array_home(bands[ghz]))
            for length, ghz in zip(lengths, POINTS_GHZ)]


def point_ends(segments):
    """End of each point's segment in seconds, the last one being the end of the run."""
    ends = ilfd.ends(segments)
    ends[-1] -= PAST_NS * 1e-9
    return ends


def cycle_swings(times, values, ghz, end, cycles=WINDOW_CYCLES):
    """Peak-to-peak value of each of the last whole input cycles before `end`, oldest first."""
    period = 1 / (ghz * 1e9)
    swings = []
    for index in range(cycles, 0, -1):
        inside = (times > end - index * period) & (times <= end - (index - 1) * period)
        if np.count_nonzero(inside) < 8:
            raise MeasureError(f"fewer than eight points in a cycle at {ghz} GHz")
        swings.append(float(np.max(values[inside]) - np.min(values[inside])))
    return np.array(swings)


def average(times, values, ghz, end, cycles=WINDOW_CYCLES):
    """Mean over the last whole input cycles before `end`."""
    inside = times >= end - cycles / (ghz * 1e9)
    inside &= times <= end
    t, v = times[inside], values[inside]
    if t.size < 2 or not np.all(np.isfinite(v)):
        raise MeasureError(f"no finite mean over the last cycles at {ghz} GHz")
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def simulate(bench, segments, swing, part=1):
    """Run the deck under a drive: its figures, waveforms and outbuf's devices."""
    deck = (BENCHES / DECK).read_text()
    for mark in (ilfd.DRIVE_MARK, ilfd.STRESS_MARK):
        if mark not in deck:
            raise MeasureError(f"{DECK} has no '{mark.strip()}' line")
    deck = deck.replace(ilfd.DRIVE_MARK, ilfd.drive_text(segments, swing))
    devices = stress.find_devices([(bench.dir / "cells.spice").read_text()], deck,
                                  ("xout",), ("outbuf",))
    deck = deck.replace(ilfd.STRESS_MARK, "\n".join(stress.save_lines(devices)) + "\n")
    driven = (bench.dir / "outbuf_driven.sp").resolve()
    driven.write_text(deck)
    stop = point_ends(segments)[-1] + TIME_STEP / 2
    params = {"part": part, "tstop": f"{stop:.6e}", "tmax": f"{TIME_STEP:.3e}"}
    need = [f"i{name}_ua" for name in BIAS_FEEDS]
    found = bench.figures(driven, params, need, "outbuf" if part else "outbuf_bias")
    if not part:
        return found, None, devices
    return found, stress.read_raw(bench.dir / "outbuf.raw"), devices


def run(bench):
    out = {}

    # BIAS AND VCO SWING
    first = [ilfd.Segment(SETTLE_NS, POINTS_GHZ[0], POINTS_GHZ[0], 0)]
    bias = bias_currents(bench, first)
    for name in BIAS_FEEDS:
        if not 0.5 < bias[name] / NOMINAL_UA < 1.5:
            raise MeasureError(f"the bias cell gives {bias[name]:.2f} uA on ibias_{name}")
        out[f"bias_{name}_ua"] = bias[name]
    bands, drive = vco_points(bench)

    # DRIVEN RUN
    segments = segments_for(bands)
    _, waves, devices = simulate(bench, segments, amplitude(segments, drive))
    times = waves["time"]
    for name in ("lo_p", "lo_n", "buf_p", "buf_n", "i(vlo)"):
        if name not in waves:
            raise MeasureError(f"the run saved no {name}")
    diff = waves["lo_p"] - waves["lo_n"]
    common = (waves["lo_p"] + waves["lo_n"]) / 2
    supply = -waves["i(vlo)"]
    buffer = waves["buf_p"] - waves["buf_n"]

    # EACH POINT
    # The swing is the least of the window's cycles, and it must have settled: the two
    # halves of the window may differ by at most SETTLE_PCT.
    settle = 0.0
    for ghz, end, segment in zip(POINTS_GHZ, point_ends(segments), segments):
        name = label(ghz)
        swings = cycle_swings(times, diff, ghz, end)
        half = len(swings) // 2
        drift = 100 * abs(swings[half:].mean() / swings[:half].mean() - 1)
        if drift > SETTLE_PCT:
            raise MeasureError(f"the swing at {ghz} GHz still moves {drift:.2f} % across its "
                               "window")
        settle = max(settle, drift)
        out[f"swing_{name}_vpp"] = float(swings.min())
        out[f"cm_{name}_v"] = average(times, common, ghz, end)
        out[f"idd_{name}_ma"] = average(times, supply, ghz, end) * 1e3
        out[f"buffer_{name}_vpp"] = float(cycle_swings(times, buffer, ghz, end).min())
        out[f"band_{name}"] = bands[ghz]
        out[f"vco_{name}_v"] = drive[ghz]
        out[f"array_{name}"] = segment.code
    out["settle_pct"] = settle
    swings = [out[f"swing_{label(ghz)}_vpp"] for ghz in POINTS_GHZ]
    if not all(0 < value < 3 * bench.vdd and math.isfinite(value) for value in swings):
        raise MeasureError(f"swing out of range: {swings}")
    out["swing_min_vpp"] = min(swings)
    out["cm_min_v"] = min(out[f"cm_{label(ghz)}_v"] for ghz in POINTS_GHZ)
    out["cm_max_v"] = max(out[f"cm_{label(ghz)}_v"] for ghz in POINTS_GHZ)
    out["idd_max_ma"] = max(out[f"idd_{label(ghz)}_ma"] for ghz in POINTS_GHZ)
    out["power_max_mw"] = out["idd_max_ma"] * bench.vdd

    # STRESS
    out["stress_v"] = stress.peaks(devices, waves, start=ilfd.STRESS_SKIP)["worst"][0]
    return out
