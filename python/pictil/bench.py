"""PICTIL benches for signoff: vco, ilfd, spur and loop."""

import argparse
import math
import os
import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from pictil import measure, spice  # noqa: E402
from pictil.measure import MeasureError  # noqa: E402
from pictil.spice import SimError  # noqa: E402

ROOT = spice.ROOT
BENCHES = ROOT / "benches"
TARGET_GHZ = 6.4
FREF = 200e6
BANDS = 32
ARRAYS = 8
ILFD_STEP_GHZ = 0.05       # grid of the ILFD bench's sweep
SEARCH_COUNT_MHZ = 12.5      # one count of the 512-cycle search tries
TEMP_ENDS = (-40.0, 125.0)


class Bench:
    """One corner's run folder, models and cells."""

    def __init__(self, mode, corner=None, out=None):
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if corner is None:
            if not header or not netlist:
                raise SimError("SIGNOFF_HEADER and SIGNOFF_NETLIST must both be set "
                               "(or give --corner for a run outside signoff)")
            for path in (header, netlist):
                if not pathlib.Path(path).is_file():
                    raise SimError(f"{path} does not exist")
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.corner = os.environ.get("SIGNOFF_CORNER", "corner")
            base = pathlib.Path(os.environ.get("SIGNOFF_DIR") or out or ".")
        else:
            if corner not in spice.CORNERS:
                raise SimError(f"unknown corner {corner}")
            self.vdd = spice.CORNERS[corner]["vdd"]
            self.temp = spice.CORNERS[corner]["temp"]
            self.corner = corner
            base = pathlib.Path(out or ROOT / "build/bench" / mode / corner)
        self.dir = spice.prepare(base / "work", header, netlist, corner or "tt")
        self.header = (self.dir / "header.spice").read_text()
        self.runs = 0
        self.started = time.time()

    def figures(self, deck, params=None, need=(), tag=None, header_temp=None):
        """Run a deck with its params and return its figures; every name in `need` must be there."""
        self.runs += 1
        name = f"{tag or pathlib.Path(deck).stem}_{self.runs}.sp"
        if header_temp is None:
            (self.dir / "header.spice").write_text(self.header)
        else:
            lines = [f".temp {header_temp}" if line.startswith(".temp") else line
                     for line in self.header.splitlines()]
            (self.dir / "header.spice").write_text("\n".join(lines) + "\n")
        spice.write_deck(self.dir, BENCHES / deck, params, name)
        found = spice.figures(spice.run(self.dir, name))
        missing = [key for key in need if key not in found]
        if missing:
            raise SimError(f"{name}: no figure {', '.join(missing)}; log in {self.dir}")
        return found

    def wave(self, name):
        """Columns of a wrdata file written by a deck: time, then one value per vector."""
        path = self.dir / name
        if not path.is_file():
            raise SimError(f"{path} was not written")
        data = np.loadtxt(path)
        if data.ndim != 2 or data.shape[0] < 10:
            raise SimError(f"{path} holds too few points")
        return data


# VCO

def vco_sweep(bench, temp=None):
    """All bands at vctrl 0.3 V, vdd/2 and vdd - 0.3 V: list of (low, mid, high) in GHz, by code."""
    need = [f"freq_b{b}_{p}" for b in range(BANDS) for p in ("lo", "mid", "hi")]
    found = bench.figures("vco.sp", {"sweep": 1}, need, "vco_sweep", temp)
    return [(found[f"freq_b{b}_lo"], found[f"freq_b{b}_mid"], found[f"freq_b{b}_hi"])
            for b in range(BANDS)]


def nearest_band(bands):
    return min(range(len(bands)), key=lambda b: abs(bands[b][1] - TARGET_GHZ))


def vco_band(bench, band, temp=None):
    """One band at vctrl 0.3 V, vdd/2 and vdd - 0.3 V: (low, mid, high) in GHz."""
    need = [f"freq_b{band}_{p}" for p in ("lo", "mid", "hi")]
    found = bench.figures("vco.sp", {"sweep": 3, "near": band}, need, "vco_band", temp)
    return tuple(found[key] for key in need)


def vco_curves(bench, band, width):
    """Bands band - width to band + width from 0 V to vdd in 0.1 V steps."""
    return bench.figures("vco.sp", {"sweep": 2, "near": band, "width": width}, (), "vco_curve")


def vco_curve(bench, band, found=None):
    """Frequency of one band from 0 V to vdd in 0.1 V steps: list of (vctrl, GHz)."""
    found = found if found is not None else vco_curves(bench, band, 0)
    prefix = f"freq_b{band}_v"
    curve = sorted((int(key[len(prefix):]) / 1000, value) for key, value in found.items()
                   if key.startswith(prefix))
    if len(curve) < 5:
        raise SimError(f"band {band}: only {len(curve)} points of its curve were printed")
    return curve


def search_error(bands, band):
    """Worst distance of the chosen band from the target after the search: half the local step
    plus one count of the 512-cycle tries."""
    steps = [abs(bands[b][1] - bands[band][1]) for b in (band - 1, band + 1) if 0 <= b < len(bands)]
    return max(steps) / 2 + SEARCH_COUNT_MHZ / 1000


def mode_vco(bench):
    out = {}
    bands = vco_sweep(bench)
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

    # bands near lock, 0 V to vdd
    band = nearest_band(bands)
    out["lock_band"] = band
    curves = vco_curves(bench, band, 1)
    for near in (band - 1, band + 1):
        if 0 <= near < BANDS:
            points = vco_curve(bench, near, curves)
            out[f"band{near}_span_mhz"] = 1000 * (points[-1][1] - points[0][1])
    curve = vco_curve(bench, band, curves)
    volts = np.array([v for v, _ in curve])
    freqs = np.array([f for _, f in curve])
    if np.any(np.diff(freqs) < 0):
        print(f"note: band {band} is not monotone from 0 V to vdd", file=sys.stderr)
    out["lock_band_min_ghz"], out["lock_band_max_ghz"] = float(freqs.min()), float(freqs.max())
    mid = bench.vdd / 2
    slope = np.gradient(freqs, volts)
    out["kvco_mhz_per_v"] = 1000 * float(np.interp(mid, volts, slope))

    # band chosen here, locked at the other temperature end
    error = search_error(bands, band)
    reserve = math.inf
    for other in TEMP_ENDS:
        if abs(other - bench.temp) < 1:
            continue
        there = vco_band(bench, band, other)
        reserve = min(reserve, measure.drift_reserve(bands[band][1], *there, error))
        out[f"drift_mhz_at_{'cold' if other < 0 else 'hot'}"] = 1000 * (there[1] - bands[band][1])
    out["drift_reserve_mhz"] = 1000 * reserve
    return out


def find_vctrl(bench, band, target=TARGET_GHZ):
    """vctrl that puts one band at the target, by its 0 V to vdd curve, and the gain there."""
    curve = vco_curve(bench, band)
    volts = np.array([v for v, _ in curve])
    freqs = np.array([f for _, f in curve])
    if not freqs.min() <= target <= freqs.max():
        raise MeasureError(f"band {band} spans {freqs.min():.4f} to {freqs.max():.4f} GHz, "
                           f"not {target} GHz")
    order = np.argsort(freqs)
    vctrl = float(np.interp(target, freqs[order], volts[order]))
    kvco = 1e9 * float(np.interp(vctrl, volts, np.gradient(freqs, volts)))
    return vctrl, kvco


def lock_band(bench):
    """Band whose mid frequency is nearest the target, by a binary search on mid frequencies."""
    low, high = 0, BANDS - 1
    seen = {}

    def mid_of(code):
        if code not in seen:
            found = bench.figures("vco.sp", {"sweep": 0, "band": code, "vctrl": bench.vdd / 2},
                                  ["freq_ghz"], "vco_point")
            seen[code] = found["freq_ghz"]
        return seen[code]

    # frequency falls with the code
    while high - low > 1:
        code = (low + high) // 2
        if mid_of(code) > TARGET_GHZ:
            low = code
        else:
            high = code
    return min((low, high), key=lambda c: abs(mid_of(c) - TARGET_GHZ))


# ILFD

def mode_ilfd(bench):
    out = {}
    band = lock_band(bench)
    swing = bench.figures("vco.sp", {"sweep": 0, "band": band, "vctrl": bench.vdd / 2},
                          ["amp_v"], "vco_swing")["amp_v"]
    out["vco_swing_v"] = swing
    found = bench.figures("ilfd.sp", {"sweep": 1, "vin": swing}, (), "ilfd_sweep")
    per_code = {code: [] for code in range(ARRAYS)}
    for key, value in found.items():
        if key.startswith("lock_a"):
            code, freq = key[len("lock_a"):].split("_f")
            per_code[int(code)].append((int(freq) / 1000, value > 0.5))
    ranges = []
    for code, points in per_code.items():
        if len(points) < 5:
            raise SimError(f"array code {code}: only {len(points)} sweep points were printed")
        code_ranges = measure.lock_ranges(points)
        ranges += code_ranges
        spans = [hi - lo for lo, hi in code_ranges]
        out[f"lock_a{code}_width_mhz"] = 1000 * max(spans) if spans else 0.0
    span = measure.covered_span(ranges, TARGET_GHZ)
    if span is None:
        print(f"note: no array code locks at {TARGET_GHZ} GHz, so the covered span is empty",
              file=sys.stderr)
        span = (TARGET_GHZ, TARGET_GHZ)
    out["cover_low_ghz"], out["cover_high_ghz"] = span

    # the band nearest the target, 0 V to vdd, must sit inside one code's lock range
    curve = vco_curve(bench, band)
    fmin = min(f for _, f in curve)
    fmax = max(f for _, f in curve)
    out["lock_band"], out["lock_band_min_ghz"], out["lock_band_max_ghz"] = band, fmin, fmax
    margin = -math.inf
    for code, points in per_code.items():
        for lo, hi in measure.lock_ranges(points):
            if hi < fmin or lo > fmax:
                continue
            lo = refine_edge(bench, code, swing, lo, lo - ILFD_STEP_GHZ)
            hi = refine_edge(bench, code, swing, hi, hi + ILFD_STEP_GHZ)
            margin = max(margin, min(fmin - lo, hi - fmax))
    out["band_lock_margin_mhz"] = 1000 * margin
    return out



def refine_edge(bench, code, swing, inside, outside, steps=3):
    """Move a lock edge found on the sweep's grid outward by bisection, to 1/8 of a grid step."""
    for _ in range(steps):
        middle = (inside + outside) / 2
        found = bench.figures("ilfd.sp", {"sweep": 0, "array": code, "fin": f"{middle:.5f}e9",
                                          "vin": f"{swing:.4f}"}, ["locked"], "ilfd_edge")
        if found["locked"] > 0.5:
            inside = middle
        else:
            outside = middle
    return inside


# SPUR

def mode_spur(bench):
    """The pump drives the filter and the VCO's varactor load. The lock point is the
    reference-to-feedback skew at which the pump's net charge per cycle is zero, and the
    ripple there is turned into the spur with the VCO gain measured at the same corner."""
    out = {}
    band = lock_band(bench)
    vctrl, kvco = find_vctrl(bench, band)
    out["lock_band"], out["vctrl_v"], out["kvco_mhz_per_v"] = band, vctrl, kvco / 1e6
    runs = {}

    def charge(skew):
        skew = round(skew, 15)
        if skew not in runs:
            runs[skew] = bench.figures("spur.sp", {"tskew": f"{skew:.4e}", "vc0": f"{vctrl:.4f}",
                                                   "withvco": 0}, ["qnet_fc", "ripple_mv"], "spur")
        return runs[skew]["qnet_fc"]

    low, high = measure.bracket_zero(charge, 0.0, 25e-12, 250e-12)
    measure.bisect_zero(charge, low, high, 0.5e-12)
    skew = min(runs, key=lambda key: abs(runs[key]["qnet_fc"]))
    ripple = runs[skew]["ripple_mv"] / 1000
    out["offset_ps"] = skew * 1e12
    out["qnet_fc"] = runs[skew]["qnet_fc"]
    out["ripple_mv"] = ripple * 1000
    out["spur_dbc"] = measure.spur_dbc(ripple, kvco, FREF)
    return out


# LOOP

HOLD = 10e-9
STEP = 200e-12
CYCLES = 40


def lock_array(bench, swing):
    """Array code for the loop: the first, from the middle out, that locks 6.3 to 6.5 GHz,
    else the first that locks at 6.4 GHz."""
    fallback = None
    for code in (3, 2, 4, 1, 5, 0, 6, 7):
        locked = []
        for fin in (TARGET_GHZ, TARGET_GHZ - 0.1, TARGET_GHZ + 0.1):
            found = bench.figures("ilfd.sp", {"sweep": 0, "array": code, "fin": f"{fin}e9",
                                              "vin": f"{swing:.4f}"}, ["locked"], "ilfd_point")
            locked.append(found["locked"] > 0.5)
            if not locked[-1]:
                break
        if all(locked) and len(locked) == 3:
            return code
        if locked[0] and fallback is None:
            fallback = code
    if fallback is None:
        raise MeasureError(f"no array code locks the ILFD at {TARGET_GHZ} GHz")
    return fallback


def mode_loop(bench):
    out = {}
    band = lock_band(bench)
    vctrl, _ = find_vctrl(bench, band)
    swing = bench.figures("vco.sp", {"sweep": 0, "band": band, "vctrl": f"{vctrl:.4f}"},
                          ["amp_v"], "vco_swing")["amp_v"]
    array = lock_array(bench, swing)
    out["lock_band"], out["lock_array"], out["preset_vctrl_v"] = band, array, vctrl
    params = {"band": band, "array": array, "vc0": f"{vctrl:.4f}", "refdelay": 0, "tstop": "16n"}

    # pump held: VCO start frequency and where the feedback edges fall
    bench.figures("loop.sp", params, (), "loop_hold")
    data = bench.wave("loop.txt")
    t, vco, ref, fb = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    half = bench.vdd / 2
    out["start_freq_ghz"] = measure.frequency(t, vco, 0.0, start=HOLD / 2, stop=HOLD) / 1e9
    period = 1 / FREF
    fb_next = measure.following(measure.crossings(t, fb, half, "rise"), HOLD + STEP + 50e-12)
    ref_edges = measure.crossings(t, ref, half, "rise")
    ref_next = measure.following(ref_edges, HOLD - period)
    # the reference only moves later, so its first edge after the hold can be set exactly
    delay = (fb_next - STEP - ref_next) % period
    params.update(refdelay=f"{delay:.6e}", tstop=f"{HOLD + (CYCLES + 2) * period:.4e}")

    # closed loop from the step
    started = time.time()
    found = bench.figures("loop.sp", params, ["power_mw"], "loop_run")
    out["loop_run_minutes"] = (time.time() - started) / 60
    data = bench.wave("loop.txt")
    t, vco, ref, fb = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    vco_edges = measure.crossings(t, vco, 0.0, "rise")
    ref_edges = measure.crossings(t, ref, half, "rise", start=HOLD)
    fb_edges = measure.crossings(t, fb, half, "rise")
    out["count_error"] = measure.count_error(vco_edges, ref_edges, fb_edges, 0, CYCLES)
    errors = measure.phase_errors(ref_edges, fb_edges, period)
    out["step_ps"] = errors[0] * 1e12
    out["correction_sign"] = measure.correction_sign(errors)
    out["final_error_ps"] = errors[-1] * 1e12
    out["power_mw"] = found["power_mw"]
    return out


MODES = {"vco": mode_vco, "ilfd": mode_ilfd, "spur": mode_spur, "loop": mode_loop}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("mode", choices=sorted(MODES))
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--out", help="run folder outside signoff")
    args = parser.parse_args(argv)
    try:
        bench = Bench(args.mode, args.corner, args.out)
        figures = MODES[args.mode](bench)
    except (SimError, MeasureError, KeyError, ValueError) as exc:
        print(f"error: {args.mode}: {exc}", file=sys.stderr)
        return 1
    figures["bench_runs"] = bench.runs
    figures["bench_minutes"] = (time.time() - bench.started) / 60
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
