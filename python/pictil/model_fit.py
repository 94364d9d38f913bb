"""Loop model parameters: the values of one corner and the sums made from them."""

import dataclasses
import math

import numpy as np
from scipy.interpolate import PchipInterpolator

from pictil.measure import MeasureError
from pictil.runner import ARRAYS, BANDS, FREF, SEARCH_COUNT_MHZ

RATIO = 32                  # VCO cycles per model oscillator cycle while the ILFD is locked
NDIV = 32
SEARCH_CYCLES = 256         # clk cycles of the first two search reads
BRACKET_CYCLES = 512        # clk cycles of every later read, and the count unit of the logic
WALK_READS = 5              # 512-cycle reads before the search keeps the band read last
PULL_GHZ = -0.0375          # injected divider below its free-running frequency (logic's PULL)
CANDIDATES = 3              # array codes that calibration tries
CLK = FREF / 2
GRID = 0.05                 # V between the points of a band table
BAND_STEP = -(6.95 - 5.90) / (BANDS - 1)     # GHz per band code in the plan


@dataclasses.dataclass
class Fit:
    vdd: float
    bands: dict             # code: (volts, GHz) as measured
    ilfd: dict              # array code: (low, high) input lock edges in GHz
    free: dict              # array code: free-running frequency in GHz, doubled to the VCO's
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
    free = free_from_ranges(ilfd)
    levels = [75.0 * (code + 1) for code in range(8)]
    up_shape = (np.array([0.0, vdd - 0.1, vdd]), np.array([1.0, 1.0, 0.0]))
    dn_shape = (np.array([0.0, 0.1, vdd]), np.array([0.0, 1.0, 1.0]))
    return Fit(vdd=vdd, bands=bands, ilfd=ilfd, free=free, iup_ua=levels, idn_ua=list(levels),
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


@dataclasses.dataclass
class Read:
    band: int
    cycles: int             # clk cycles of the window
    value: int              # the count in 512-cycle units
    fast: bool


def search_reads(mid, start=16):
    """Reads of the sequencer's band search, from a function giving each band's vmid frequency
    in GHz, with every read counting the VCO itself. Returns the reads and the band kept.

    Two reads of 256 cycles, each moving the band by the count error over the nominal step, a
    third of 512 cycles, then a walk of one band at a time towards 6.4 GHz, each read over 512
    cycles, until the judgement turns. Of the last pair the band nearer 6.4 GHz is kept, and a
    tie keeps the fast band. Without a turn in five 512-cycle reads, or at the end of the bank,
    the band read last is kept."""
    band, reads, last = start, [], None
    while True:
        cycles = SEARCH_CYCLES if len(reads) < 2 else BRACKET_CYCLES
        value = counts(mid(band), cycles) * (BRACKET_CYCLES // cycles)
        read = Read(band, cycles, value, value >= BRACKET_CYCLES)
        reads.append(read)
        if len(reads) <= 2:
            band = secant_band(band, value)
        elif len(reads) > 3 and read.fast != last.fast:
            return reads, last.band if nearer_last(last, read) else read.band
        elif (band == BANDS - 1 if read.fast else band == 0) or len(reads) == 2 + WALK_READS:
            return reads, band
        else:
            band += 1 if read.fast else -1
        last = read


def secant_band(band, value):
    """Band of the next read after one of the first two: the count error over the nominal
    step of 2.5 units a band, as the logic rounds it (13/32 of a band a unit)."""
    jump = ((value - BRACKET_CYCLES) * 13 + 16) >> 5
    return min(max(band + min(max(jump, -31), 31), 0), BANDS - 1)


def nearer_last(last, read):
    """Whether the first read of a pair is the nearer 6.4 GHz, a tie going to the fast one."""
    miss_last = abs(last.value - BRACKET_CYCLES)
    miss_now = abs(read.value - BRACKET_CYCLES)
    return miss_last <= miss_now if last.fast else miss_last < miss_now


def search_band(mid):
    """The band the sequencer's search keeps, from each band's vmid frequency in GHz."""
    return search_reads(mid)[1]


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


def calibration_codes(free, vco_ghz, pull_ghz=PULL_GHZ, tries=CANDIDATES):
    """Array codes in the order calibration tries them: nearest first by the distance of each
    code's free-running frequency (GHz of VCO) plus the pull from the VCO's frequency at mid
    vctrl. A tie goes to the lower code, as in the logic's scan."""
    if sorted(free) != list(range(ARRAYS)):
        raise MeasureError(f"calibration needs the free-running frequency of all {ARRAYS} codes")
    values = [free[code] for code in range(ARRAYS)] + [vco_ghz]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise MeasureError("a free-running or VCO frequency is not finite")
    distance = {code: abs(free[code] + pull_ghz - vco_ghz) for code in range(ARRAYS)}
    return sorted(range(ARRAYS), key=lambda code: (distance[code], code))[:tries]


def free_from_ranges(ilfd, pull_ghz=PULL_GHZ):
    """Free-running frequency of every code where only its lock range is known: the range's
    middle less the pull."""
    return {code: (low + high) / 2 - pull_ghz for code, (low, high) in ilfd.items()}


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
