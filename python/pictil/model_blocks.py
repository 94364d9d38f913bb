"""Block runs at one corner that give the loop model its values."""

import math
import sys

import numpy as np
from scipy.optimize import least_squares

from pictil import ilfd_bench, measure, model_fit, stress, vco_bench
from pictil.measure import MeasureError
from pictil.runner import ARRAYS, TARGET_GHZ
from pictil.spice import SimError

ARRAY_STEP_GHZ = -4 * (6.95 - 5.90) / 31     # four bands of the plan per array code
# The probe locks a code at 6.4 GHz, which can lie within tens of MHz of either edge, so its
# ramps start 5 MHz out. The upward ramp runs to 6.75 GHz, because a ramp that ends locked
# leaves only a lower bound (code 2 at tt slips near 6.62 GHz on the extracted core).
PROBE_RAMPS_GHZ = ((0.005, 0.35), (0.005, 0.32))   # up and down: from and to, about 6.4 GHz


# PUMP

def pump(bench):
    """Up and down currents with the loop's bias: levels per icp code at vmid, shapes over
    vctrl, signed hold leakage and precharge resistance."""
    found = bench.figures("cp.sp", {"fit": 1, "code": 3}, ["fit_leak_na", "fit_rpre_ohm"],
                          "cp_fit")
    shapes = {}
    for side in ("up", "dn"):
        prefix = f"fit_{side}_v"
        points = sorted((int(key[len(prefix):-3]) / 1000, value) for key, value in found.items()
                        if key.startswith(prefix) and key.endswith("_ua"))
        if len(points) < 10:
            raise SimError(f"cp fit: only {len(points)} points of the {side} current were printed")
        shapes[side] = points
    return pump_values(shapes["up"], shapes["dn"], bench.vdd, found["fit_leak_na"],
                       found["fit_rpre_ohm"])


def pump_values(up, down, vdd, leak_na, rpre):
    """Levels and shapes from the code-3 sweeps. The other codes are scaled by (code + 1) / 4,
    as the binary sources are, since the loop runs at code 3 unless a register overrides it."""
    out = {}
    for side, points in (("up", up), ("dn", down)):
        volts = np.array([v for v, _ in points])
        amps = np.array([a for _, a in points])
        level = float(np.interp(vdd / 2, volts, amps))
        if not level > 0:
            raise MeasureError(f"no {side} current at vmid")
        out[f"i{side}_ua"] = [level * (code + 1) / 4 for code in range(8)]
        out[f"{side}_shape"] = (volts, amps / level)
    if not rpre > 0:
        raise MeasureError(f"precharge resistance {rpre} is not positive")
    out["leak_a"] = leak_na * 1e-9
    out["rpre"] = rpre
    return out


# DETECTOR AND DIVIDERS

def detector(bench):
    need = ["up_delay_ps", "dn_delay_ps", "up_width_ps", "dn_width_ps"]
    found = bench.figures("pfd.sp", {"case": 2, "tskew": 0}, need, "pfd_fit")
    values = {key[:-3]: found[key] * 1e-12 for key in need}
    for key, value in values.items():
        if not 1e-12 < value < 2e-9:
            raise MeasureError(f"pfd {key} of {value * 1e12:.1f} ps is out of range")
    return values


# stage nodes of the prescaler from its output back to its input, with the edge of each that
# moves the next stage
CHAIN = [("q4", "rise"), ("q3", "rise"), ("q2", "rise"), ("k1", "rise"), ("q1", "fall"),
         ("c1", "rise"), ("dp", "fall")]


def chain_delay(t, waves, levels, output, chain=CHAIN):
    """Delay from the input edge that started the last rising output edge, traced back one
    stage at a time to the latest edge of the stage before."""
    ends = measure.crossings(t, output, levels["out"], "rise")
    if ends.size == 0:
        raise MeasureError("the output never rises")
    moment = float(ends[-1])
    for name, edge in chain:
        earlier = measure.crossings(t, waves[name], levels[name], edge, stop=moment)
        if earlier.size == 0:
            raise MeasureError(f"no {edge} edge of {name} before {moment:.4g} s")
        moment = float(earlier[-1])
    return float(ends[-1] - moment)


def prescaler_delay(bench):
    bench.figures("prescaler.sp", {"sweep": 2}, (), "prescaler_fit")
    data = bench.wave("prescaler_chain.txt")
    if data.shape[1] != 9:
        raise SimError("prescaler chain record has the wrong number of columns")
    names = ["dp", "c1", "q1", "k1", "q2", "q3", "q4"]
    waves = {name: data[:, k + 1] for k, name in enumerate(names)}
    levels = {name: bench.vdd / 2 for name in names}
    levels["dp"] = bench.vdd
    levels["out"] = bench.vdd / 2
    return chain_delay(data[:, 0], waves, levels, data[:, 8])


def div2_delay(bench):
    return bench.figures("div2.sp", {}, ["delay_ps"], "div2_fit")["delay_ps"] * 1e-12


# FILTER

def filter_values(freqs, zre, zim):
    """R1, C1 and C2 of the filter as loaded, fitted to the impedance at vctrl."""
    freqs, zre, zim = (np.asarray(a, dtype=float) for a in (freqs, zre, zim))
    if freqs.size < 6 or freqs.shape != zre.shape or freqs.shape != zim.shape:
        raise MeasureError("the filter impedance needs six or more frequencies")
    if not np.all(np.isfinite(zre)) or not np.all(np.isfinite(zim)):
        raise MeasureError("the filter impedance holds a non-finite value")
    s = 2j * math.pi * freqs
    admittance = 1 / (zre + 1j * zim)

    def residual(p):
        r1, c1, c2 = p[0] * 1e4, p[1] * 1e-11, p[2] * 1e-12
        error = (s * c2 + s * c1 / (1 + s * r1 * c1) - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    solution = least_squares(residual, [1.4, 1.4, 0.7], bounds=([0.01] * 3, [100] * 3))
    worst = float(np.max(np.abs(residual(solution.x))))
    if not solution.success or worst > 0.1:
        raise MeasureError(f"the filter does not fit R1, C1 and C2 (worst error {worst:.2f})")
    r1, c1, c2 = solution.x
    return r1 * 1e4, c1 * 1e-11, c2 * 1e-12


def filter_at(bench, vctrl):
    bench.figures("model_lpf.sp", {"vc": f"{vctrl:.4f}"}, (), "lpf_fit")
    data = bench.wave("model_lpf.txt")
    return filter_values(data[:, 0], data[:, 1], data[:, 2])


# VCO

class Bands:
    """Band frequencies measured on demand at one corner, each run once."""

    def __init__(self, bench):
        self.bench = bench
        self.mids = {}
        self.swing = {}
        self.curves = {}
        self.stress = None

    def levels(self, band, volts, with_stress=False):
        """One run of a band through vctrl levels: the (vctrl, GHz) points and the waves."""
        deck, devices = vco_bench.stress_deck(self.bench) if with_stress else (None, None)
        waves, _ = vco_bench.run_levels(self.bench, [band], volts, "vco_model", None, deck)
        wave = waves[band]
        if with_stress:
            found = stress.peaks(devices, wave, start=vco_bench.LEAD + vco_bench.SETTLE)
            self.stress = found["worst"][0] if self.stress is None else \
                max(self.stress, found["worst"][0])
        return vco_bench.level_frequencies(wave, volts), wave

    def mid(self, band):
        """Frequency of a band at vdd/2 in GHz; its single-ended swing there is kept too."""
        if band not in self.mids:
            volts = [self.bench.vdd / 2]
            points, wave = self.levels(band, volts)
            self.mids[band] = points[0][1]
            self.swing[band] = swing(wave, vco_bench.windows(1)[0])
        return self.mids[band]

    def curve(self, band, volts=None):
        """The band from 0 V to vdd in 0.1 V steps, or at the given levels, with the device
        stress of the run."""
        if band not in self.curves:
            volts = vco_bench.curve_volts(self.bench.vdd) if volts is None else volts
            points, _ = self.levels(band, volts, with_stress=True)
            self.curves[band] = (np.array([v for v, _ in points]),
                                 np.array([f for _, f in points]))
        return self.curves[band]

    def table(self):
        """Every band code: measured curves as they are, bands known at vdd/2 alone with the
        shape of the nearest curve, the rest from both."""
        if not self.curves:
            raise MeasureError("no band was measured over vctrl")
        shifted = {}
        for band, mid in self.mids.items():
            if band in self.curves:
                continue
            nearest = min(self.curves, key=lambda k: (abs(k - band), k))
            volts, ghz = self.curves[nearest]
            offset = mid - float(np.interp(self.bench.vdd / 2, volts, ghz))
            shifted[band] = (volts, ghz + offset)
        return model_fit.complete_bands({**shifted, **self.curves}, self.bench.vdd)


def swing(wave, window):
    """Single-ended peak swing of the VCO output in a window, as the ilfd bench drives it."""
    time = np.asarray(wave["time"], dtype=float)
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 10:
        raise MeasureError("too few points in the swing window")
    values = np.asarray(wave["outp"], dtype=float)[inside]
    return float(values.max() - values.min()) / 2


# ILFD

class Divider:
    """Lock edges of the ILFD at one VCO swing, from the ilfd bench's ramp and decision runs."""

    def __init__(self, bench, swing):
        self.bench = bench
        self.swing = swing

    def edges(self, code, inside, precise=False):
        """Lower and upper lock edge (GHz of VCO) of a code, or None where it does not lock at
        inside. One run ramps out to both sides. precise closes each edge to 6.25 MHz by
        decision runs, and otherwise the ramps' own estimates are taken."""
        segments, ramps = ilfd_bench.probe_segments(code, inside, ramps_from=PROBE_RAMPS_GHZ)
        trace = ilfd_bench.simulate(self.bench, segments, self.swing, ilfd_bench.LOADS,
                                    ilfd_bench.COARSE_STEP, f"ilfd_probe{code}")
        stops = ilfd_bench.ends(segments)
        if not ilfd_bench.held(trace, stops[0]):
            return None
        searches = [ilfd_bench.ramp_search(trace, stops, ramps[1], code, -1, inside),
                    ilfd_bench.ramp_search(trace, stops, ramps[0], code, 1, inside)]
        if not precise:
            return tuple(first_estimate(search) for search in searches)

        # Each edge gets decision runs of its own, which start locked at inside. Where they
        # cannot close an edge, the ramp's estimate stands and a note says so.
        found = []
        for search in searches:
            try:
                found.append(float(ilfd_bench.decide(self.bench, [search], self.swing,
                                                     ilfd_bench.LOADS)[0]))
            except MeasureError as exc:
                print(f"note: array code {code}: {exc}; the ramp's estimate is taken",
                      file=sys.stderr)
                found.append(first_estimate(search))
        return found[0], found[1]

    def free_running(self):
        """Free-running frequency of every code, doubled to the VCO's, from one run."""
        return ilfd_bench.free_running(self.bench, ilfd_bench.LOADS)


def first_estimate(search):
    """Edge of a ramp: its fitted estimate, else halfway between the last locked and the
    first unlocked frequency, else the last locked one."""
    if search.estimate is not None:
        return float(search.estimate)
    if search.unlocked is not None:
        return float(search.locked + search.unlocked) / 2
    return float(search.locked)


def shifted_codes(centres, chosen, edges):
    """Lock ranges of every code from the measured one, moved by each code's free-running
    frequency, so that the others keep the measured width and its pull below the centre."""
    low, high = edges
    return {code: (low + centre - centres[chosen], high + centre - centres[chosen])
            for code, centre in centres.items()}


def ilfd_table(edges, step_ghz=ARRAY_STEP_GHZ):
    """Every array code's lock range. Codes that were not measured are filled linearly in code,
    or with one code measured, by moving its range by the plan's step per code."""
    if len(edges) == 1:
        (known, (low, high)), = edges.items()
        return {code: (low + step_ghz * (code - known), high + step_ghz * (code - known))
                for code in range(ARRAYS)}
    filled = model_fit.complete({code: np.array(pair) for code, pair in edges.items()},
                                ARRAYS, "array code")
    return {code: (float(pair[0]), float(pair[1])) for code, pair in filled.items()}


# THE FIT

def common(bench, fit, vctrl):
    """Pump, detector, dividers and filter, the last as loaded at vctrl."""
    for key, value in pump(bench).items():
        setattr(fit, key, value)
    for key, value in detector(bench).items():
        setattr(fit, key, value)
    fit.prescaler_delay = prescaler_delay(bench)
    fit.div2_delay = div2_delay(bench)
    fit.r1, fit.c1, fit.c2 = filter_at(bench, vctrl)
    return fit


def corner_fit(bench):
    """Every value the model takes at this corner, with the band that the search keeps, the
    array code that calibration keeps and the lock vctrl."""
    bands = Bands(bench)
    band = model_fit.search_band(bands.mid)
    for near in (band - 1, band, band + 1):
        if 0 <= near < 32:
            bands.mid(near)
    bands.curve(band)
    fit = model_fit.nominal(bench.vdd)
    fit.bands = bands.table()
    lock = model_fit.vctrl_at(fit, band, TARGET_GHZ)
    if lock is None:
        raise MeasureError(f"band {band} does not reach {TARGET_GHZ} GHz")

    # divider, nearest code first as calibration tries them
    divider = Divider(bench, bands.swing[band])
    free = divider.free_running()
    order = model_fit.calibration_codes(free, bands.mid(band))
    chosen = pair = None
    for code in order:
        pair = divider.edges(code, TARGET_GHZ)
        if pair is not None:
            chosen = code
            break
    if chosen is None:
        raise MeasureError(f"no array code that calibration tries for band {band} "
                           f"({', '.join(map(str, order))}) locks the ILFD at {TARGET_GHZ} GHz")
    fit.ilfd = shifted_codes(free, chosen, pair)
    fit.free = dict(free)
    return common(bench, fit, lock), band, chosen, lock, bands


def comparison_fit(bench, band, array, vctrl, swing=None):
    """What a run from a transistor loop's start needs: the band at vctrl and 0.1 V either
    side, the array code's lock range and the rest at this corner."""
    # The VCO runs of a folder reuse the start-up kick that its first run calibrated. The
    # comparison calibrates its own, so that its model is the same after the transistor
    # loop's runs as from a record in a fresh process (0.04 % of the step apart at tt).
    vco_bench._kicks.pop((str(bench.dir), bench.temp), None)
    bands = Bands(bench)
    bands.curve(band, [vctrl - 0.1, vctrl, vctrl + 0.1])
    fit = model_fit.nominal(bench.vdd)
    fit.bands = bands.table()
    if swing is None:
        bands.mid(band)
        swing = bands.swing[band]
    # The probe starts at 6.4 GHz, where the loop's start is checked and where calibration has
    # just seen the code acquire lock. The vco bench's frequency at the loop's vctrl can lie
    # 30 MHz from it, near a lock edge where the divider holds lock but does not acquire it.
    pair = Divider(bench, swing).edges(array, TARGET_GHZ)
    if pair is None:
        raise MeasureError(f"array code {array} does not lock at {TARGET_GHZ} GHz near band "
                           f"{band}")
    fit.ilfd = ilfd_table({array: pair})
    fit.free = model_fit.free_from_ranges(fit.ilfd)
    return common(bench, fit, vctrl)
