"""VCO bench: band coverage, overlap, reach, drift reserve, gain and device stress."""

import dataclasses
import math
import sys

import numpy as np

from pictil import measure, spice, stress
from pictil.measure import MeasureError
from pictil.runner import BANDS, BENCHES, SEARCH_COUNT_MHZ, TARGET_GHZ, TEMP_ENDS
from pictil.spice import SimError

# LEVEL TIMING
# Every band starts from its operating point with a kick, holds the first level for LEAD
# and each level for DWELL. The first SETTLE of a level is left out of its window.
LEAD = 0.8e-9
DWELL = 0.95e-9
SETTLE = 0.4e-9
LEAST_PERIODS = 2
SEARCH_LEAD = 0.5e-9      # a search try counts two periods after this


@dataclasses.dataclass(frozen=True)
class Timing:
    """Lead, dwell and settling time of a level run, in seconds."""
    lead: float = LEAD
    dwell: float = DWELL
    settle: float = SETTLE


LEVELS = Timing()
# The bench's own runs keep 0.55 ns windows, three periods of the lowest band at ss. The kick
# leaves the swing flat, so the first level needs little lead, but it must still span the
# deck's 0.8 to 1.1 ns swing reading.
QUICK = Timing(lead=0.3e-9, dwell=0.9e-9, settle=0.35e-9)

# ENABLE RUN
# vco_en falls at ENABLE_FALL, is low for ENABLE_OFF and high for ENABLE_ON. The logic counts
# 160 ns after the fall and 320 ns after the rise, so both spans only need to show the
# settling and a quiet stretch after it.
ENABLE_FALL = 4e-9
ENABLE_OFF = 10e-9
ENABLE_ON = 50e-9
OFF_SHARE = 0.01
OFF_HOLD = 5e-9
ON_AMPLITUDE_SHARE = 0.02
ON_FREQUENCY_BAND = 1e6
ON_WINDOW = 10e-9
ON_PERIODS = 8
ON_SWING_SPAN = 2e-9      # the swing before the fall that the off limit is a share of
OFF_CURRENT_SPAN = 5e-9
NOISE_KICKS = (1e-7,)       # A for 100 ps, a tenth of the thermal-noise stand-in

CURVE_STEP = 0.1
KICK_A = 0.02              # start-up kick before calibration
STRESS_PATHS = ("xvco", "xbuf", "xilfd")
STRESS_CELLS = ("vco", "vcobuf", "ilfd_core")


# LEVEL RUNS

_kicks = {}                # calibrated kick by run folder and temperature


def staircase(volts):
    """Deck parameters for a rising list of vctrl levels: evenly spaced, and the last may
    fall short of the step (0 V to vdd in 0.1 V steps ends at vdd)."""
    volts = [float(v) for v in volts]
    if not volts:
        raise MeasureError("no vctrl levels")
    if any(b <= a for a, b in zip(volts[:-1], volts[1:])):
        raise MeasureError(f"vctrl levels must rise: {volts}")
    step = volts[1] - volts[0] if len(volts) > 1 else 0.0
    for k, value in enumerate(volts[:-1]):
        if abs(value - (volts[0] + k * step)) > 1e-6:
            raise MeasureError(f"vctrl levels are not evenly spaced: {volts}")
    if len(volts) > 1 and volts[-1] > volts[0] + (len(volts) - 1) * step + 1e-6:
        raise MeasureError(f"the last vctrl level lies beyond the step: {volts}")
    return {"vfirst": f"{volts[0]:.6g}", "vstep": f"{step:.6g}", "vlast": f"{volts[-1]:.6g}",
            "levels": len(volts)}


def kick_params(bench, temp=None):
    """Start-up kick of the run folder at this temperature, or a calibration run."""
    key = (str(bench.dir), bench.temp if temp is None else temp)
    return {"kick": f"{_kicks.get(key, KICK_A):.5g}", "calibrate": int(key not in _kicks)}


def keep_kick(bench, temp, found):
    if not 0.1 * KICK_A < found["kick_a"] < 10 * KICK_A:
        raise SimError(f"start-up kick calibrated to {found['kick_a']:.3g} A")
    _kicks[(str(bench.dir), bench.temp if temp is None else temp)] = found["kick_a"]


def run_levels(bench, bands, volts, tag, temp=None, deck=None, timing=LEVELS):
    """One transient a band through the vctrl levels: ({band: waveforms}, name of the deck
    run). A deck from stress_deck keeps its own .save lines."""
    bands = sorted(set(int(b) for b in bands))
    if not bands or bands[0] < 0 or bands[-1] >= BANDS:
        raise MeasureError(f"bands must lie in 0 to {BANDS - 1}: {bands}")
    if timing.lead + timing.dwell < 1.1e-9 - 1e-15:
        raise MeasureError("the first level must outlast the 1.1 ns swing reading of the kick")
    params = staircase(volts)
    params.update(sweep=1, bands=sum(1 << b for b in bands), lead=f"{timing.lead:.4g}",
                  dwell=f"{timing.dwell:.4g}", stress=int(deck is not None))
    params.update(kick_params(bench, temp))
    found = bench.figures(str(deck or "vco.sp"), params,
                          [f"wrote_b{b}" for b in bands] + ["kick_a"], tag, temp)
    keep_kick(bench, temp, found)
    name = f"{tag}_{bench.runs}"
    waves = {}
    for band in bands:
        path = bench.dir / f"vco_b{band}.raw"
        waves[band] = stress.read_raw(path)
        path.rename(bench.dir / f"{name}_b{band}.raw")
    return waves, f"{name}.sp"


def windows(count, timing=LEVELS):
    """Measuring window of each level, after its settling time."""
    return [(timing.lead + k * timing.dwell + timing.settle, timing.lead + (k + 1) * timing.dwell)
            for k in range(count)]


def level_frequencies(waves, volts, timing=LEVELS):
    """Frequency in GHz at each level of one band's run: list of (vctrl, GHz)."""
    missing = [name for name in ("time", "outp", "outn") if name not in waves]
    if missing:
        raise SimError(f"the run wrote no {', '.join(missing)}")
    t = waves["time"]
    diff = waves["outp"] - waves["outn"]
    points = []
    for value, (start, stop) in zip(volts, windows(len(volts), timing)):
        if t[-1] < stop - 1e-15:
            raise SimError(f"the run ends at {t[-1]:.4g} s, before the window of {value} V")
        freq = measure.frequency(t, diff, 0.0, start, stop, LEAST_PERIODS)
        points.append((float(value), freq / 1e9))
    return points


def curve_volts(vdd):
    """0 V to vdd in CURVE_STEP steps, ending at vdd."""
    count = int(math.floor(vdd / CURVE_STEP + 1e-6)) + 1
    volts = [round(k * CURVE_STEP, 6) for k in range(count)]
    if volts[-1] < vdd - 1e-6:
        volts.append(vdd)
    return volts


def table_volts(vdd):
    return [0.3, vdd / 2, vdd - 0.3]


# FREQUENCIES

def band_frequencies(bench, bands, vctrl, temp=None):
    """Frequency of each band at one vctrl: {band: GHz}."""
    waves, _ = run_levels(bench, bands, [vctrl], "vco_point", temp)
    return {band: level_frequencies(w, [vctrl])[0][1] for band, w in waves.items()}


def band_curve(bench, band, volts=None, temp=None):
    """Frequency of one band over vctrl, 0 V to vdd in 0.1 V steps unless volts are given:
    list of (vctrl, GHz)."""
    volts = curve_volts(bench.vdd) if volts is None else sorted(volts)
    waves, _ = run_levels(bench, [band], volts, "vco_curve", temp)
    return level_frequencies(waves[band], volts)


def vco_sweep(bench, temp=None, bands=range(BANDS), timing=LEVELS):
    """Bands at vctrl 0.3 V, vdd/2 and vdd - 0.3 V: list of (low, mid, high) in GHz, by code."""
    volts = table_volts(bench.vdd)
    waves, _ = run_levels(bench, bands, volts, "vco_sweep", temp, timing=timing)
    return [tuple(f for _, f in level_frequencies(waves[b], volts, timing))
            for b in sorted(waves)]


def vco_band(bench, band, temp=None, timing=LEVELS):
    """One band at vctrl 0.3 V, vdd/2 and vdd - 0.3 V: (low, mid, high) in GHz."""
    return vco_sweep(bench, temp, [band], timing)[0]


def vco_curve(bench, band):
    """Frequency of one band from 0 V to vdd in 0.1 V steps: list of (vctrl, GHz)."""
    return band_curve(bench, band)


def nearest_band(bands):
    return min(range(len(bands)), key=lambda b: abs(bands[b][1] - TARGET_GHZ))


def lock_band(bench):
    """Band whose vdd/2 frequency is nearest the target, by the deck's binary search, which
    tries bands as the band search of the logic does (frequency falls with the code)."""
    params = staircase([bench.vdd / 2])
    params.update(sweep=2, lead=f"{SEARCH_LEAD:.4g}", dwell="0.6n", target=TARGET_GHZ)
    params.update(kick_params(bench))
    found = bench.figures("vco.sp", params, ["kick_a"], "vco_search")
    keep_kick(bench, None, found)
    tried = {int(key[len("try_b"):]): value for key, value in found.items()
             if key.startswith("try_b")}
    return search_result(tried)


def search_result(tried):
    """Band of a binary search from its tries {band: GHz}: the nearer end of the last
    bracket. Every band that the search needs must have been tried."""
    low, high = 0, BANDS - 1
    while high - low > 1:
        code = (low + high) // 2
        if code not in tried:
            raise SimError(f"the search did not try band {code}")
        if tried[code] > TARGET_GHZ:
            low = code
        else:
            high = code
    for code in (low, high):
        if code not in tried:
            raise SimError(f"the search did not try band {code}")
    return min((low, high), key=lambda c: abs(tried[c] - TARGET_GHZ))


# ENABLE

def enable_edges(waves, vdd):
    """Fall and rise of vco_en at vdd/2 in an enable run: exactly one of each, in that order."""
    falls = measure.crossings(waves["time"], waves["vco_en"], vdd / 2, "fall")
    rises = measure.crossings(waves["time"], waves["vco_en"], vdd / 2, "rise")
    if falls.size != 1 or rises.size != 1 or rises[0] <= falls[0]:
        raise MeasureError(f"vco_en must fall once and then rise once, not {falls.size} falls "
                           f"and {rises.size} rises")
    return float(falls[0]), float(rises[0])


def enable_times(waves, vdd):
    """off_ns, on_ns, off_floor_pct and off_current_ua of one enable run.

    off_ns ends when vcobuf's differential output stays below OFF_SHARE of its swing before the
    fall, and off_floor_pct is what the free-running divider leaves there before the rise.
    on_ns ends when the tank's amplitude and frequency stay near the run's settled end.
    The supply current is the mean over OFF_CURRENT_SPAN before the rise, which holds many
    cycles of the free-running divider's ripple."""
    missing = [name for name in ("time", "outp", "outn", "buf_p", "buf_n", "vco_en", "i(vsup)")
               if name not in waves]
    if missing:
        raise SimError(f"the enable run wrote no {', '.join(missing)}")
    t = waves["time"]
    fall, rise = enable_edges(waves, vdd)
    buffer = waves["buf_p"] - waves["buf_n"]
    tank = waves["outp"] - waves["outn"]
    on_swing = measure.swing(t, buffer, fall - ON_SWING_SPAN, fall)
    off = measure.quiet_after(t, buffer, fall, rise, OFF_SHARE * on_swing, OFF_HOLD)
    floor = measure.swing(t, buffer, rise - OFF_HOLD, rise - 0.2e-9) / on_swing
    on = measure.settle_to_end(t, tank, rise, t[-1], ON_WINDOW, ON_AMPLITUDE_SHARE,
                               ON_FREQUENCY_BAND, ON_PERIODS)
    current = -measure.average(t, waves["i(vsup)"], rise - OFF_CURRENT_SPAN, rise - 0.2e-9)
    return {"off_ns": 1e9 * off, "on_ns": 1e9 * on, "off_floor_pct": 100 * floor,
            "off_current_ua": 1e6 * current}


def enable_run(bench, band, noise):
    """One enable run on a band at vctrl vdd/2, with the given noise stand-in (A for 100 ps)."""
    key = (str(bench.dir), bench.temp)
    params = {"sweep": 3, "band": band, "vctrl": f"{bench.vdd / 2:.6g}",
              "kick": f"{_kicks.get(key, KICK_A):.5g}", "noise": f"{noise:.4g}",
              "fall": f"{ENABLE_FALL:.4g}", "off": f"{ENABLE_OFF:.4g}", "on": f"{ENABLE_ON:.4g}"}
    bench.figures("vco.sp", params, ["wrote_enable"], "vco_enable")
    path = bench.dir / "vco_enable.raw"
    waves = stress.read_raw(path)
    path.rename(bench.dir / f"vco_enable_{bench.runs}.raw")
    return enable_times(waves, bench.vdd)


# GAIN

def slopes(curve):
    """Gain along a curve in Hz/V, by central differences: arrays (vctrl, GHz, Hz/V)."""
    volts = np.array([v for v, _ in curve])
    freqs = np.array([f for _, f in curve])
    if volts.size < 3 or np.any(np.diff(volts) <= 0):
        raise MeasureError("a gain needs three or more rising vctrl points")
    return volts, freqs, 1e9 * np.gradient(freqs, volts)


def vctrl_at(curve, target):
    """vctrl at which a monotone curve reaches target GHz."""
    volts, freqs, _ = slopes(curve)
    if np.any(np.diff(freqs) <= 0):
        raise MeasureError("the curve is not monotone, so vctrl is not unique")
    if not freqs[0] <= target <= freqs[-1]:
        raise MeasureError(f"the curve spans {freqs[0]:.4f} to {freqs[-1]:.4f} GHz, "
                           f"not {target:.4f} GHz")
    return float(np.interp(target, freqs, volts))


def gain_at(curve, vctrl):
    volts, _, gain = slopes(curve)
    return float(np.interp(vctrl, volts, gain))


def find_vctrl(bench, band, target=TARGET_GHZ, curve=None):
    """vctrl that puts one band at the target, by its 0 V to vdd curve, and the gain there
    in Hz/V."""
    curve = curve if curve is not None else vco_curve(bench, band)
    vctrl = vctrl_at(curve, target)
    return vctrl, gain_at(curve, vctrl)


def lock_point(bench):
    """Band of the search, vctrl at the target and gain there in Hz/V, from 0.1 V levels
    within 0.3 V of vdd/2; the whole curve is run only when the target lies outside."""
    band, curve, vctrl = lock_curve(bench)
    return band, vctrl, gain_at(curve, vctrl)


def lock_curve(bench):
    """Band of the search, its curve about vdd/2 and vctrl at the target."""
    band = lock_band(bench)
    middle = round(bench.vdd / 2 / CURVE_STEP) * CURVE_STEP
    volts = [round(middle + CURVE_STEP * k, 6) for k in range(-3, 4)]
    curve = band_curve(bench, band, volts)
    try:
        vctrl = vctrl_at(curve, TARGET_GHZ)
    except MeasureError:
        curve = band_curve(bench, band)
        vctrl = vctrl_at(curve, TARGET_GHZ)
    return band, curve, vctrl


def search_error(bands, band):
    """Worst distance of the chosen band from the target after the search: half the local step
    plus one count of the 512-cycle tries."""
    steps = [abs(bands[b][1] - bands[band][1]) for b in (band - 1, band + 1) if 0 <= b < len(bands)]
    return max(steps) / 2 + SEARCH_COUNT_MHZ / 1000


def gain_window(curve, middle, error):
    """vctrl span over which the lock band sits within error of its vdd/2 frequency, and the
    least and greatest gain in Hz/V over that span. Ends beyond the curve are held at it."""
    volts, freqs, gain = slopes(curve)
    ends = []
    for target in (middle - error, middle + error):
        if freqs[0] <= target <= freqs[-1]:
            ends.append(vctrl_at(curve, target))
        else:
            print(f"note: the lock band does not reach {target:.4f} GHz from 0 V to vdd",
                  file=sys.stderr)
            ends.append(float(volts[0] if target < freqs[0] else volts[-1]))
    low, high = ends
    inside = [v for v in volts if low < v < high]
    values = [float(np.interp(v, volts, gain)) for v in [low, high] + inside]
    return low, high, min(values), max(values)


# STRESS

def stress_deck(bench):
    """The vco deck with .save lines for the nets of every MOS device in vco, vcobuf and
    ilfd_core, written into the run folder: (path, devices)."""
    base = (BENCHES / "vco.sp").read_text()
    texts = [(bench.dir / "cells.spice").read_text(), spice.STDCELLS.read_text()]
    devices = stress.find_devices(texts, base, STRESS_PATHS, STRESS_CELLS)
    lines = stress.save_lines(devices, dot=True) + [".save v(outp) v(outn) v(vctrl)"]
    if "\n.control\n" not in base:
        raise SimError("the vco deck has no .control block")
    path = (bench.dir / "vco_stress_deck.sp").resolve()
    path.write_text(base.replace("\n.control\n", "\n" + "\n".join(lines) + "\n.control\n", 1))
    return path, devices


# BENCH

def write_table(path, header, rows):
    lines = [",".join(header)] + [",".join(f"{value:.6g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def run(bench):
    out = {}
    bands = vco_sweep(bench, timing=QUICK)
    span = measure.covered_span([(low, high) for low, _, high in bands], TARGET_GHZ)
    if span is None:
        print(f"note: no band reaches {TARGET_GHZ} GHz, so the covered span is empty", file=sys.stderr)
        span = (TARGET_GHZ, TARGET_GHZ)
    out["cover_low_ghz"], out["cover_high_ghz"] = span
    out["overlap_steps"] = measure.overlap_steps(bands)
    low, high = measure.reach(bands)
    out["reach_low_mhz"], out["reach_high_mhz"] = 1000 * low, 1000 * high
    for code in (0, BANDS // 2, BANDS - 1):
        out[f"band{code}_mid_ghz"] = bands[code][1]

    # lock band and extreme bands, 0 V to vdd, with device stress
    band = nearest_band(bands)
    out["lock_band"] = band
    write_table(bench.dir / "vco_bands.csv", ["band", "low_ghz", "mid_ghz", "high_ghz"],
                [(code,) + tuple(row) for code, row in enumerate(bands)])
    volts = curve_volts(bench.vdd)
    coarse = [0.0, bench.vdd / 2, bench.vdd]
    near = [b for b in (band - 1, band + 1) if 0 <= b < BANDS]
    deck, devices = stress_deck(bench)
    curves, worst = {}, None
    for codes, levels, tag in (([band], volts, "vco_stress"),
                               ({0, BANDS - 1, *near}, coarse, "vco_ends")):
        waves, _ = run_levels(bench, codes, levels, tag, deck=deck, timing=QUICK)
        for code, wave in waves.items():
            curves[code] = level_frequencies(wave, levels, QUICK)
            found = stress.peaks(devices, wave, start=QUICK.lead + QUICK.settle)
            out[f"stress_b{code}_v"] = found["worst"][0]
            if worst is None or found["worst"][0] > worst[0]:
                worst = found["worst"] + (code,)
            for path, cell in zip(STRESS_PATHS, STRESS_CELLS):
                inside = [d for d in devices if d.name.startswith(path + ".")]
                value = stress.peaks(inside, wave, start=QUICK.lead + QUICK.settle)["worst"][0]
                out[f"stress_{cell}_v"] = max(out.get(f"stress_{cell}_v", 0.0), value)
    out["stress_v"] = worst[0]
    print(f"note: worst stress {worst[0]:.3f} V ({worst[2]}) on {worst[1]} in band {worst[3]}",
          file=sys.stderr)
    for code in near:
        out[f"band{code}_span_mhz"] = 1000 * (curves[code][-1][1] - curves[code][0][1])
    write_table(bench.dir / "vco_curves.csv", ["band", "vctrl_v", "freq_ghz"],
                [(code, v, f) for code, points in sorted(curves.items()) for v, f in points])
    curve = curves[band]

    # lock band gain
    freqs = np.array([f for _, f in curve])
    if np.any(np.diff(freqs) < 0):
        print(f"note: band {band} is not monotone from 0 V to vdd", file=sys.stderr)
    out["lock_band_min_ghz"], out["lock_band_max_ghz"] = float(freqs.min()), float(freqs.max())
    out["kvco_vmid_mhz_per_v"] = gain_at(curve, bench.vdd / 2) / 1e6
    lock_vctrl = vctrl_at(curve, TARGET_GHZ)
    out["lock_vctrl_v"] = lock_vctrl
    out["kvco_mhz_per_v"] = gain_at(curve, lock_vctrl) / 1e6
    error = search_error(bands, band)
    low, high, least, most = gain_window(curve, bands[band][1], error)
    out["window_low_v"], out["window_high_v"] = low, high
    out["kvco_min_mhz_per_v"], out["kvco_max_mhz_per_v"] = least / 1e6, most / 1e6

    # enable
    # The kick is a tenth of the tank's thermal noise charge, so that the restart is not
    # shortened by it. The free-running divider's pull on the tank seeds the restart first: runs
    # at 1 uA and 0.1 uA gave the same on_ns within 1 ps at tt, ss and ff (commit 146e174).
    for noise in NOISE_KICKS:
        found = enable_run(bench, band, noise)
        name = f"{round(noise * 1e9)}na"
        for key, value in found.items():
            out[f"{key}_kick_{name}"] = value
            out[key] = max(out.get(key, -math.inf), value)

    # band chosen here, locked at the other temperature end
    reserve = math.inf
    for other in TEMP_ENDS:
        if abs(other - bench.temp) < 1:
            continue
        there = vco_band(bench, band, other, QUICK)
        reserve = min(reserve, measure.drift_reserve(bands[band][1], *there, error))
        out[f"drift_mhz_at_{'cold' if other < 0 else 'hot'}"] = 1000 * (there[1] - bands[band][1])
    out["drift_reserve_mhz"] = 1000 * reserve
    return out
