"""Loop model parameters: the values of one corner and the sums made from them."""

import dataclasses
import math

import numpy as np
from scipy.interpolate import PchipInterpolator

from pictil.measure import MeasureError
from pictil.runner import ARRAYS, BANDS, FREF, SEARCH_COUNT_MHZ

RATIO = 32                  # VCO cycles per model oscillator cycle while the ILFD is locked
NDIV = 32
SEARCH_CYCLES = 256         # clk cycles of the first five search tries
BRACKET_CYCLES = 512        # clk cycles of the two bracket tries
CLK = FREF / 2
GRID = 0.05                 # V between the points of a band table
BAND_STEP = -(6.95 - 5.90) / (BANDS - 1)     # GHz per band code in the plan


@dataclasses.dataclass
class Fit:
    vdd: float
    bands: dict             # code: (volts, GHz) as measured
    ilfd: dict              # array code: (low, high) input lock edges in GHz
    iup_ua: list            # up current of each icp code at vmid
    idn_ua: list
    up_shape: tuple         # (volts, current / current at vmid)
    dn_shape: tuple
    leak_a: float           # into vctrl, pump held
    rpre: float
    r1: float
    c1: float
    c2: float
    up_delay: float         # reference edge to up, s
    dn_delay: float
    up_width: float         # shortest up pulse, s
    dn_width: float
    prescaler_delay: float
    div2_delay: float
    refbuf_delay: float
    pump_edge: float = 20e-12
    notes: list = dataclasses.field(default_factory=list)


def nominal(vdd=1.2):
    """The plan's values: bands 6.95 down to 5.90 GHz at vmid, 200 MHz/V, 75 uA per icp step.
    The pump's sources fade out over the last 0.1 V before the rail they drive towards."""
    volts = np.array([0.0, vdd])
    bands = {}
    for code in range(BANDS):
        mid = 6.95 + BAND_STEP * code
        bands[code] = (volts, mid + 0.2 * (volts - vdd / 2))
    ilfd = {}
    for code in range(ARRAYS):
        centre = 6.95 + BAND_STEP * (4 * code + 1.5)
        ilfd[code] = (centre - 0.125, centre + 0.125)
    levels = [75.0 * (code + 1) for code in range(8)]
    up_shape = (np.array([0.0, vdd - 0.1, vdd]), np.array([1.0, 1.0, 0.0]))
    dn_shape = (np.array([0.0, 0.1, vdd]), np.array([0.0, 1.0, 1.0]))
    return Fit(vdd=vdd, bands=bands, ilfd=ilfd, iup_ua=levels, idn_ua=list(levels),
               up_shape=up_shape, dn_shape=dn_shape, leak_a=0.0, rpre=2e3, r1=14.2e3, c1=14e-12,
               c2=0.7e-12, up_delay=100e-12, dn_delay=100e-12, up_width=150e-12,
               dn_width=150e-12, prescaler_delay=200e-12, div2_delay=100e-12,
               refbuf_delay=100e-12)


# BAND CURVES

def isotonic(values):
    """Least-squares non-decreasing fit by pooling adjacent violators."""
    values = [float(v) for v in values]
    if not values or not all(math.isfinite(v) for v in values):
        raise MeasureError("a curve holds no points or a non-finite value")
    blocks = []
    for value in values:
        blocks.append([value, 1])
        while len(blocks) > 1 and blocks[-2][0] > blocks[-1][0]:
            mean, size = blocks.pop()
            blocks[-1] = [(blocks[-1][0] * blocks[-1][1] + mean * size) / (blocks[-1][1] + size),
                          blocks[-1][1] + size]
    out = []
    for mean, size in blocks:
        out += [mean] * size
    return np.array(out)


def curve(volts, ghz):
    """Monotone interpolant of one band through its points, flat beyond its ends."""
    volts = np.asarray(volts, dtype=float)
    ghz = np.asarray(ghz, dtype=float)
    if volts.ndim != 1 or volts.shape != ghz.shape or volts.size < 2:
        raise MeasureError("a band needs two or more (vctrl, frequency) points")
    order = np.argsort(volts)
    volts, ghz = volts[order], isotonic(ghz[order])
    if np.any(np.diff(volts) <= 0):
        raise MeasureError("a band repeats a vctrl point")
    return PchipInterpolator(volts, ghz, extrapolate=False), volts[0], volts[-1]


def frequency(fit, band, vctrl):
    """Fitted frequency of a band in GHz."""
    interp, low, high = curve(*fit.bands[band])
    return float(interp(min(max(vctrl, low), high)))


def gain(fit, band, vctrl):
    """Fitted KVCO of a band in Hz/V, zero beyond the measured ends."""
    interp, low, high = curve(*fit.bands[band])
    if not low <= vctrl <= high:
        return 0.0
    return 1e9 * float(interp.derivative()(vctrl))


def vctrl_at(fit, band, ghz):
    """vctrl at which a band reaches a frequency, or None where it never does."""
    interp, low, high = curve(*fit.bands[band])
    grid = np.linspace(low, high, 2001)
    values = interp(grid)
    if not values[0] <= ghz <= values[-1]:
        return None
    index = int(np.searchsorted(values, ghz))
    if index == 0:
        return float(grid[0])
    v0, v1, f0, f1 = grid[index - 1], grid[index], values[index - 1], values[index]
    return float(v0 + (ghz - f0) * (v1 - v0) / (f1 - f0)) if f1 > f0 else float(v0)


def table(fit, band):
    """Dense (vctrl, GHz) points of a band for a PWL source, held flat 1 V beyond each end."""
    interp, low, high = curve(*fit.bands[band])
    points = max(2, int(round((high - low) / GRID)) + 1)
    grid = np.linspace(low, high, points)
    values = interp(grid)
    volts = np.concatenate([[low - 1.0], grid, [high + 1.0]])
    ghz = np.concatenate([[values[0]], values, [values[-1]]])
    return volts, ghz


def complete(measured, codes, what):
    """Fill the codes that were not measured, linearly in code from the two nearest measured
    codes; each entry is an array of numbers. Used for bands and array codes that no search
    reaches."""
    known = sorted(measured)
    if not known:
        raise MeasureError(f"no {what} was measured")
    out = {}
    for code in range(codes):
        if code in measured:
            out[code] = measured[code]
            continue
        if len(known) == 1:
            raise MeasureError(f"{what} {code} was not measured and only one was")
        pair = sorted(known, key=lambda k: (abs(k - code), k))[:2]
        low, high = min(pair), max(pair)
        share = (code - low) / (high - low)
        out[code] = (1 - share) * np.asarray(measured[low], float) + \
            share * np.asarray(measured[high], float)
    return out


def complete_bands(bands, vdd):
    """Every band code from the measured ones. An unmeasured band takes the shape of the
    nearest measured band, moved to a vmid frequency interpolated in code, or with one band
    measured, moved by the plan's step per code."""
    if len(bands) == 1:
        (known, (volts, ghz)), = bands.items()
        volts, ghz = np.asarray(volts, float), np.asarray(ghz, float)
        return {code: (volts, ghz + BAND_STEP * (code - known)) for code in range(BANDS)}
    mids = {}
    for code, points in bands.items():
        interp, low, high = curve(*points)
        mids[code] = np.array([float(interp(min(max(vdd / 2, low), high)))])
    filled = complete(mids, BANDS, "band")
    out = {}
    for code in range(BANDS):
        if code in bands:
            out[code] = bands[code]
            continue
        nearest = min(bands, key=lambda k: (abs(k - code), k))
        volts, ghz = bands[nearest]
        out[code] = (np.asarray(volts, float),
                     np.asarray(ghz, float) + float(filled[code][0] - mids[nearest][0]))
    return out


# BAND SEARCH

def counts(ghz, cycles):
    """fbclk cycles (VCO/64) counted over a window of clk cycles."""
    return math.floor(ghz * 1e9 / 64 * cycles / CLK)


def search_band(mid):
    """The band the sequencer's search keeps, from a function giving each band's vmid frequency
    in GHz: five tries of 256 cycles from band 16, where a fast band keeps its bit, then the
    fast band of the bracket and the next one over 512 cycles, a tie keeping the fast band."""
    sar = 0
    band = 16
    for attempt in range(5):
        if counts(mid(band), SEARCH_CYCLES) >= SEARCH_CYCLES:
            sar = band
        if attempt < 4:
            band = sar | (16 >> (attempt + 1))
    fast = 30 if sar == 31 else sar
    miss_fast = abs(counts(mid(fast), BRACKET_CYCLES) - BRACKET_CYCLES)
    miss_slow = abs(counts(mid(fast + 1), BRACKET_CYCLES) - BRACKET_CYCLES)
    return fast if miss_fast <= miss_slow else fast + 1


def search_error_ghz(mids, band):
    """Worst distance of the kept band's vmid frequency from the target: half the larger step
    to a neighbour plus one count of the 512-cycle tries."""
    steps = [abs(mids[b] - mids[band]) for b in (band - 1, band + 1) if b in mids]
    if not steps:
        raise MeasureError(f"no neighbour of band {band} was measured")
    return max(steps) / 2 + SEARCH_COUNT_MHZ / 1000


# ILFD

def array_home(band, offset=0):
    return min(max(band // 4 + offset, 0), ARRAYS - 1)


def calibration_codes(band, offset=0):
    """Array codes in the order calibration tries them: one below the mapped code (a higher
    lock range), the mapped code, one above."""
    home = array_home(band, offset)
    return [code for code in (home - 1, home, home + 1) if 0 <= code < ARRAYS]


def ilfd_pole(fit, code, ghz):
    """Pole of the locked divider's phase response in rad/s, from Adler's equation: pi times
    the lock half-width (input frequency) times the cosine of the locked phase."""
    low, high = fit.ilfd[code]
    centre, half = (low + high) / 2, (high - low) / 2
    if half <= 0 or abs(centre - ghz) >= half:
        raise MeasureError(f"array code {code} does not lock at {ghz:.4f} GHz")
    sine = (centre - ghz) / half
    return math.pi * half * 1e9 * math.sqrt(1 - sine * sine)


# PUMP

def pump_current(fit, code, vctrl):
    """Mean of the up and down currents of an icp code at vctrl, in A."""
    up = fit.iup_ua[code] * float(np.interp(vctrl, *fit.up_shape))
    down = fit.idn_ua[code] * float(np.interp(vctrl, *fit.dn_shape))
    return 0.5e-6 * (up + down)
