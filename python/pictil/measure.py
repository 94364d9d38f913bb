"""Measurements on simulated waveforms and sweep results."""

import math

import numpy as np


class MeasureError(ValueError):
    """A waveform or table that can't give the figure asked for."""


def _arrays(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more points")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise MeasureError("waveform holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must rise strictly")
    return t, v


# EDGES

def crossings(t, v, level, edge="rise", start=None, stop=None):
    """Times where v crosses level, linearly interpolated."""
    t, v = _arrays(t, v)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    above = v > level
    if edge == "rise":
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    if start is not None:
        times = times[times >= start]
    if stop is not None:
        times = times[times <= stop]
    return times


def frequency(t, v, level, start=None, stop=None, least=10):
    """Mean frequency from rising crossings in a window, over at least `least` periods."""
    times = crossings(t, v, level, "rise", start, stop)
    if times.size < least + 1:
        raise MeasureError(f"only {times.size} rising crossings of {level} in the window")
    return (times.size - 1) / (times[-1] - times[0])


def duty(t, v, level, start=None, stop=None):
    """Share of each period spent above level, from whole periods in the window."""
    rises = crossings(t, v, level, "rise", start, stop)
    falls = crossings(t, v, level, "fall", start, stop)
    if rises.size < 3:
        raise MeasureError("fewer than three rising crossings in the window")
    high = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise MeasureError("a period without exactly one falling crossing")
        high.append((inside[0] - first) / (second - first))
    return float(np.mean(high))


# SETTLING

def swing(t, v, start, stop):
    """Half the peak-to-peak of v inside [start, stop]."""
    t, v = _arrays(t, v)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points from {start:.4g} to {stop:.4g} s")
    return float(np.ptp(v[inside]) / 2)


def average(t, v, start, stop):
    """Time average of v over [start, stop], by the trapezoid rule on the simulator's points."""
    t, v = _arrays(t, v)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    grid = np.concatenate([[start], t[(t > start) & (t < stop)], [stop]])
    values = np.interp(grid, t, v)
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2) / (stop - start))


def quiet_after(t, v, start, stop, limit, hold):
    """Time from start after which |v| stays below limit up to stop.

    The quiet span must last at least hold, or v has not settled inside the window and
    there is no figure."""
    t, v = _arrays(t, v)
    if not (math.isfinite(limit) and limit > 0 and hold > 0):
        raise MeasureError(f"limit {limit} and hold {hold} must be positive")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    inside = (t >= start) & (t <= stop)
    loud = np.nonzero(inside & (np.abs(v) >= limit))[0]
    settled = start
    if loud.size:
        last = loud[-1]
        if last + 1 == t.size:
            raise MeasureError(f"|v| is at or above {limit:.3g} at the end of the waveform")
        high, low = abs(v[last]), abs(v[last + 1])
        settled = t[last + 1]
        if low < limit:
            settled = t[last] + (high - limit) / (high - low) * (t[last + 1] - t[last])
    if stop - settled < hold:
        raise MeasureError(f"|v| is still at or above {limit:.3g} within {hold:.3g} s of the "
                           f"window's end")
    return float(settled - start)


def cycle_track(t, v, start, stop, periods):
    """Each whole cycle of v between rising zero crossings in [start, stop]: arrays of its end
    time, its half peak-to-peak, and the mean frequency of the `periods` cycles that end with
    it (NaN for the first periods - 1 cycles)."""
    t, v = _arrays(t, v)
    if periods < 1:
        raise MeasureError("a frequency needs one or more periods")
    rises = crossings(t, v, 0.0, "rise", start, stop)
    if rises.size < periods + 1:
        raise MeasureError(f"only {rises.size} rising crossings from {start:.4g} to {stop:.4g} s")
    ends = rises[1:]
    index = np.searchsorted(t, rises)
    amplitude = np.array([np.ptp(v[first:last + 1]) / 2
                          for first, last in zip(index[:-1], index[1:])])
    freq = np.full(ends.size, np.nan)
    freq[periods - 1:] = periods / (rises[periods:] - rises[:-periods])
    return ends, amplitude, freq


def settle_to_end(t, v, start, stop, window, amplitude_share, frequency_band, periods=8):
    """Time from start until the amplitude of each cycle stays within amplitude_share of, and
    the frequency over `periods` cycles within frequency_band (Hz) of, their means over the
    final window before stop.

    A cycle is placed at its end, and the first periods - 1 cycles, which have no frequency yet,
    count as unsettled. A cycle outside the bands inside the final window means the run has
    not settled and there is no figure."""
    if not (amplitude_share > 0 and frequency_band > 0 and 0 < window < stop - start):
        raise MeasureError("the bands and the final window must be positive and fit the run")
    ends, amplitude, freq = cycle_track(t, v, start, stop, periods)
    final = ends >= stop - window
    if np.count_nonzero(final & np.isfinite(freq)) < periods:
        raise MeasureError(f"fewer than {periods} cycles in the final window")
    amplitude_end = float(np.mean(amplitude[final]))
    freq_end = float(np.mean(freq[final]))
    known = np.isfinite(freq)
    outside = ~known | (np.abs(amplitude - amplitude_end) > amplitude_share * amplitude_end)
    outside[known] |= np.abs(freq[known] - freq_end) > frequency_band
    if np.any(outside & final):
        raise MeasureError("the oscillation is not settled in the final window")
    if not np.any(outside):
        return float(ends[0] - start)
    return float(ends[np.nonzero(outside)[0][-1]] - start)


# COUNTS BETWEEN FEEDBACK EDGES

def following(edges, after):
    """The first of edges at or after the time `after`."""
    edges = np.asarray(edges, dtype=float)
    later = edges[edges >= after]
    if later.size == 0:
        raise MeasureError(f"no edge follows {after:.4g} s")
    return float(later[0])


def count_error(vco_edges, ref_edges, fb_edges, first=0, last=40, ratio=32, period=5e-9):
    """VCO cycles between the feedback edges that follow reference edges `first` and `last`,
    less (last - first) x ratio.

    In lock a feedback edge can fall a few picoseconds ahead of its reference edge, so the edge
    that follows a reference edge is taken as the first one after that edge less half a period.
    Otherwise an undershoot through zero phase error would read as 32 slipped cycles."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    vco_edges = np.asarray(vco_edges, dtype=float)
    if ref_edges.size <= last:
        raise MeasureError(f"{ref_edges.size} reference edges, {last + 1} needed")
    start = following(fb_edges, ref_edges[first] - period / 2)
    stop = following(fb_edges, ref_edges[last] - period / 2)
    if vco_edges.size == 0 or vco_edges[0] > start or vco_edges[-1] < stop:
        raise MeasureError("VCO edges do not span the counting window")
    cycles = np.count_nonzero((vco_edges > start) & (vco_edges <= stop))
    return int(cycles - (last - first) * ratio)


def phase_errors(ref_edges, fb_edges, period):
    """Feedback edge time less the nearest reference edge, for each reference edge that has a
    feedback edge within half a period (positive: feedback lags)."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    errors = []
    for ref in np.asarray(ref_edges, dtype=float):
        near = fb_edges[np.abs(fb_edges - ref) < period / 2]
        if near.size:
            errors.append(float(near[np.argmin(np.abs(near - ref))] - ref))
    if not errors:
        raise MeasureError("no feedback edge lies within half a period of a reference edge")
    return np.asarray(errors)


def correction_sign(errors, cycles=5):
    """1 when the phase error shrinks over the first cycles after the step, -1 when it grows.
    The error must start off zero, or there is nothing to correct."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles + 1:
        raise MeasureError(f"{errors.size} phase errors, {cycles + 1} needed")
    if errors[0] == 0:
        raise MeasureError("the first phase error is zero")
    return 1 if abs(errors[cycles]) < abs(errors[0]) else -1


# SPANS AND BANDS

def merge(ranges):
    """Union of closed ranges, as sorted disjoint (low, high) pairs."""
    clean = []
    for low, high in ranges:
        if not (math.isfinite(low) and math.isfinite(high)):
            raise MeasureError("a range has a non-finite end")
        if high < low:
            raise MeasureError(f"range ({low}, {high}) runs backwards")
        clean.append((float(low), float(high)))
    clean.sort()
    merged = []
    for low, high in clean:
        if merged and low <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], high))
        else:
            merged.append((low, high))
    return merged


def covered_span(ranges, target):
    """Ends of the contiguous span of the union that holds target, or None if none does."""
    for low, high in merge(ranges):
        if low <= target <= high:
            return low, high
    return None


def band_table(bands):
    """Check a table of bands: each (low, mid, high) frequency, low <= mid <= high."""
    rows = [tuple(float(x) for x in band) for band in bands]
    if len(rows) < 2:
        raise MeasureError("fewer than two bands")
    for code, (low, mid, high) in enumerate(rows):
        if not all(math.isfinite(x) for x in (low, mid, high)):
            raise MeasureError(f"band {code} has a non-finite frequency")
        if not low <= mid <= high:
            raise MeasureError(f"band {code} is not monotone in vctrl: {low}, {mid}, {high}")
    return rows


def overlap_steps(bands):
    """Least overlap of bands adjacent in code, in steps of their mid frequencies.

    Bands come in code order; the bank's direction is taken from the first and last mid
    frequency. A pair that is out of that order has no overlap to speak of, and counts as
    minus the distance it is out of order, in mean steps."""
    rows = band_table(bands)
    direction = 1 if rows[0][1] > rows[-1][1] else -1
    mean_step = abs(rows[0][1] - rows[-1][1]) / (len(rows) - 1)
    if mean_step == 0:
        raise MeasureError("first and last band share a mid frequency")
    least = math.inf
    for first, second in zip(rows[:-1], rows[1:]):
        upper, lower = (first, second) if direction > 0 else (second, first)
        step = upper[1] - lower[1]
        if step > 0:
            least = min(least, (lower[2] - upper[0]) / step)
        else:
            least = min(least, step / mean_step)
    return least


def reach(bands):
    """Least reach below and above the mid frequency over all bands."""
    rows = band_table(bands)
    return min(mid - low for low, mid, _ in rows), min(high - mid for _, mid, high in rows)


def lock_ranges(points):
    """Contiguous locked input ranges from (frequency, locked) sweep points; the ends are the
    outermost locked points."""
    points = sorted((float(f), bool(ok)) for f, ok in points)
    if not points:
        raise MeasureError("no sweep points")
    ranges, start, last = [], None, None
    for freq, ok in points:
        if ok and start is None:
            start = freq
        if not ok and start is not None:
            ranges.append((start, last))
            start = None
        last = freq
    if start is not None:
        ranges.append((start, last))
    return ranges


def drift_reserve(mid_here, low_there, mid_there, high_there, error):
    """Reserve left when a band chosen here, at worst `error` from the target on either side,
    must still reach the target there, after its curve has moved by mid_there - mid_here."""
    values = (mid_here, low_there, mid_there, high_there, error)
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"a band frequency or the search error is not finite: {values}")
    drift = mid_there - mid_here
    below = (mid_there - low_there) - (error + drift)
    above = (high_there - mid_there) - (error - drift)
    return min(below, above)


# SPUR

def tone(t, v, freq, start, stop):
    """Amplitude of the component of v at freq over whole periods in [start, stop], after a
    straight-line fit is removed."""
    t, v = _arrays(t, v)
    if not (freq > 0 and all(math.isfinite(x) for x in (freq, start, stop))):
        raise MeasureError(f"no tone at {freq} Hz from {start} to {stop} s")
    periods = math.floor((stop - start) * freq + 1e-9)
    if periods < 2:
        raise MeasureError("fewer than two whole periods in the window")
    stop = start + periods / freq
    grid = np.linspace(start, stop, 64 * periods, endpoint=False)
    if grid[0] < t[0] or stop > t[-1]:
        raise MeasureError("window lies outside the waveform")
    samples = np.interp(grid, t, v)
    samples = samples - np.polyval(np.polyfit(grid, samples, 1), grid)
    phase = 2 * math.pi * freq * grid
    real = 2 * np.mean(samples * np.cos(phase))
    imag = 2 * np.mean(samples * np.sin(phase))
    return math.hypot(real, imag)


def spur_dbc(ripple, kvco, fref):
    """Sideband of a sinusoidal control ripple (V) on a VCO of gain kvco (Hz/V), narrowband FM."""
    if ripple < 0 or kvco <= 0 or fref <= 0:
        raise MeasureError("ripple, gain and reference must be positive")
    if ripple == 0:
        raise MeasureError("zero ripple gives no spur figure")
    return 20 * math.log10(kvco * ripple / (2 * fref))


def cycle_charges(t, current, edges, before, after):
    """Charge carried by current over [edge - before, edge + after] about each edge, by the
    trapezoid rule on the simulator's own time points."""
    t, current = _arrays(t, current)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0 or not np.all(np.isfinite(edges)):
        raise MeasureError("edges must be a non-empty list of finite times")
    if before < 0 or after <= 0:
        raise MeasureError("the window must reach past each edge")
    starts, stops = edges - before, edges + after
    if starts.min() < t[0] or stops.max() > t[-1]:
        raise MeasureError("a cycle's window lies outside the waveform")
    total = np.concatenate([[0.0], np.cumsum(np.diff(t) * (current[1:] + current[:-1]) / 2)])
    return np.interp(stops, t, total) - np.interp(starts, t, total)


def charge_line(skews, charges):
    """Gain and zero of the least-squares line charge = gain x (skew - zero).

    Skew is the feedback edge less the reference edge, so a later feedback edge must pump
    more charge up; a gain that is not positive means a swapped edge or sign and fails."""
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if skews.ndim != 1 or skews.shape != charges.shape or skews.size < 2:
        raise MeasureError("skews and charges must be equal lists of two or more")
    if not np.all(np.isfinite(skews)) or not np.all(np.isfinite(charges)):
        raise MeasureError("a skew or charge is not finite")
    if np.ptp(skews) == 0:
        raise MeasureError("all points share one skew")
    gain, offset = np.polyfit(skews, charges, 1)
    if gain <= 0:
        raise MeasureError(f"net charge does not rise with skew (gain {gain:.3g})")
    return float(gain), float(-offset / gain)


def largest_edge_step(t, signals, level, windows):
    """Longest time step in which any of the signals crosses level, either way, inside any
    of the (start, stop) windows."""
    t = np.asarray(t, dtype=float)
    steps = []
    for v in signals:
        t, v = _arrays(t, v)
        above = v > level
        index = np.nonzero(above[:-1] != above[1:])[0]
        for start, stop in windows:
            inside = index[(t[index] >= start) & (t[index + 1] <= stop)]
            steps.extend(t[inside + 1] - t[inside])
    if not steps:
        raise MeasureError("no edge falls inside the windows")
    return float(max(steps))
