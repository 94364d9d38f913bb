"""Noise budget: ngspice .noise spectra, the VCO's impulse sensitivity and the loop model turned
into phase-noise and jitter estimates."""

import dataclasses
import math
import pathlib

import numpy as np
from scipy.optimize import brentq

from pictil.measure import MeasureError

BOLTZMANN = 1.380649e-23
BAND = (10e3, 100e6)        # integration band of the jitter figure, Hz


class NoiseError(MeasureError):
    pass


# NGSPICE RESULTS

@dataclasses.dataclass
class Spectrum:
    """One .noise run: one-sided output PSD (unit^2/Hz), input-referred PSD and each
    device's share of the output."""
    freq: np.ndarray
    total: np.ndarray
    inputs: np.ndarray
    devices: dict

    def cell(self, *path, exclude=()):
        """Summed output PSD of the devices inside an instance path (xcp, or xvco and
        xcore_p), less those inside any of the excluded paths."""
        def inside(name, prefix):
            parts = name.split(".")
            return len(parts) > len(prefix) + 1 and tuple(parts[1:len(prefix) + 1]) == prefix
        names = [name for name in self.devices if inside(name, path)
                 and not any(inside(name, path + (other,)) for other in exclude)]
        if not names:
            raise NoiseError(f"no noisy device in {'.'.join(path)} in the .noise result")
        return sum(self.devices[name] for name in names)

    def gain(self, freq):
        """Magnitude of the transfer from the input source to the output at one frequency."""
        return math.sqrt(loglog(self.freq, self.total, freq) / loglog(self.freq, self.inputs, freq))


def read_noise(path):
    """The spectral density plot of an ASCII ngspice raw file written after a .noise run. A file
    that is missing, holds another plot, is cut short or holds a value that is not a finite,
    non-negative number fails."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} was not written")
    lines = path.read_text(errors="replace").splitlines()
    header, names, values = {}, [], None
    position = 0
    while position < len(lines):
        line = lines[position]
        position += 1
        key, _, rest = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(header.get("no. variables", "0"))
            for line in lines[position:position + count]:
                fields = line.split("\t")
                if len(fields) < 3:
                    raise NoiseError(f"{path}: garbled variable line '{line}'")
                names.append(fields[2].strip().lower())
            position += count
        elif key == "values":
            values = " ".join(lines[position:]).split()
            break
        elif key:
            header[key] = rest.strip()
    if "noise spectral density" not in header.get("plotname", "").lower():
        raise NoiseError(f"{path}: not a .noise spectrum (plot '{header.get('plotname')}')")
    if "complex" in header.get("flags", "").lower() or values is None:
        raise NoiseError(f"{path}: no real values")
    try:
        count, points = int(header["no. variables"]), int(header["no. points"])
    except (KeyError, ValueError) as exc:
        raise NoiseError(f"{path}: no variable or point count") from exc
    if len(names) != count or points < 2:
        raise NoiseError(f"{path}: {len(names)} variables listed, {count} announced")
    if len(values) != points * (count + 1):
        raise NoiseError(f"{path}: {len(values)} numbers, {points * (count + 1)} expected")
    try:
        table = np.array(values, dtype=float).reshape(points, count + 1)
    except ValueError as exc:
        raise NoiseError(f"{path}: a value is not a number") from exc
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise NoiseError(f"{path}: the points are out of order")
    table = table[:, 1:]
    if not np.all(np.isfinite(table)) or np.any(table < 0):
        bad = sorted({names[k] for k in np.argwhere(~(table >= 0))[:, 1]})
        raise NoiseError(f"{path}: negative or non-finite noise in {', '.join(bad[:5])}")
    columns = {}
    for k, name in enumerate(names):
        columns.setdefault(name, table[:, k])
    for need in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if need not in columns:
            raise NoiseError(f"{path}: no {need}")
    freq = columns["frequency"]
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise NoiseError(f"{path}: the frequencies do not rise")
    return Spectrum(freq, columns["onoise_spectrum"] ** 2, columns["inoise_spectrum"] ** 2,
                    device_shares(columns, columns["onoise_spectrum"] ** 2, path))


def device_shares(columns, total, path):
    """Output PSD of each device. ngspice lists every device and then each of its generators
    as the device's name followed by an underscore, so a name that extends another is a
    generator. The devices must add up to the total."""
    names = {name[len("onoise_"):] for name in columns
             if name.startswith("onoise_") and name != "onoise_spectrum"}
    devices = {}
    for name in names:
        generator = any(name[:k] in names for k, char in enumerate(name) if char == "_")
        if not generator:
            devices[name] = columns["onoise_" + name] ** 2
    if not devices:
        raise NoiseError(f"{path}: no device contributions (run .noise with a summary count)")
    added = sum(devices.values())
    if np.any(np.abs(added - total) > 1e-3 * total + 1e-60):
        raise NoiseError(f"{path}: the device contributions do not add up to the total")
    return devices


# SPECTRA

def loglog(freq, psd, at):
    """PSD at the given frequencies, interpolated on log-log axes inside the data and zero
    outside it."""
    freq, psd = np.asarray(freq, float), np.asarray(psd, float)
    at = np.asarray(at, float)
    floor = 1e-300
    values = np.exp(np.interp(np.log(np.maximum(at, floor)), np.log(freq),
                              np.log(np.maximum(psd, floor))))
    values = np.where((at >= freq[0] * (1 - 1e-9)) & (at <= freq[-1] * (1 + 1e-9)), values, 0.0)
    values = np.where(values <= floor * 10, 0.0, values)
    return values if values.ndim else float(values)


def integrate(freq, psd, band=BAND):
    """Integral of a one-sided PSD over a band, each interval taken as a power law between its
    end points, so that flat, 1/f and 1/f^2 spectra integrate exactly."""
    freq, psd = np.asarray(freq, float), np.asarray(psd, float)
    if freq.shape != psd.shape or freq.size < 2:
        raise NoiseError("a spectrum needs two or more points")
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise NoiseError("a spectrum holds a negative or non-finite value")
    low, high = band
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise NoiseError(f"the spectrum spans {freq[0]:.3g} to {freq[-1]:.3g} Hz, "
                         f"not the band {low:.3g} to {high:.3g} Hz")
    inside = (freq > low) & (freq < high)
    grid = np.concatenate([[low], freq[inside], [high]])
    values = loglog(freq, psd, grid) if np.all(psd > 0) else np.interp(grid, freq, psd)
    total = 0.0
    for fa, fb, sa, sb in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        if sa <= 0 or sb <= 0:
            total += 0.5 * (sa + sb) * (fb - fa)
            continue
        slope = math.log(sb / sa) / math.log(fb / fa)
        if abs(slope + 1) < 1e-9:
            total += sa * fa * math.log(fb / fa)
        else:
            total += sa * fa / (slope + 1) * ((fb / fa) ** (slope + 1) - 1)
    return total


def jitter(freq, psd, carrier, band=BAND):
    """rms jitter in seconds of a carrier from its one-sided phase PSD (rad^2/Hz)."""
    return math.sqrt(integrate(freq, psd, band)) / (2 * math.pi * carrier)


def dbc(psd):
    """Single-sideband phase noise in dBc/Hz from a one-sided phase PSD."""
    return 10 * np.log10(np.asarray(psd, float) / 2)


def offsets(band=BAND, per_decade=40):
    decades = math.log10(band[1] / band[0])
    return np.logspace(math.log10(band[0]), math.log10(band[1]),
                       int(round(decades * per_decade)) + 1)


# LOOP

@dataclasses.dataclass
class Loop:
    """The linear phase-domain loop of the model: pump, filter, VCO, the ILFD's Adler pole,
    the divider and the detector's sampling delay (first-order Pade)."""
    icp: float                  # A
    r1: float
    c1: float
    c2: float
    kvco: float                 # Hz/V
    ilfd_pole: float            # rad/s
    tdelay: float = 0.0         # s, beyond half a reference period
    ndiv: int = 32
    fref: float = 200e6

    def impedance(self, freq):
        s = 2j * math.pi * np.asarray(freq, float)
        return 1 / (s * self.c2 + s * self.c1 / (1 + s * self.r1 * self.c1))

    def vco(self, freq):
        """VCO phase per volt of vctrl."""
        return 2 * math.pi * self.kvco / (2j * math.pi * np.asarray(freq, float))

    def forward(self, freq):
        """VCO phase per radian of phase error at the detector."""
        s = 2j * math.pi * np.asarray(freq, float)
        lag = (0.5 / self.fref + self.tdelay) / 2
        pade = 2 / (1 + s * lag) - 1
        return pade * self.icp / (2 * math.pi) * self.impedance(freq) * self.vco(freq)

    def feedback(self, freq):
        s = 2j * math.pi * np.asarray(freq, float)
        return self.ilfd_pole / (s + self.ilfd_pole) / self.ndiv

    def gain(self, freq):
        return self.forward(freq) * self.feedback(freq)

    def bandwidth(self):
        """Unity-gain frequency of the open loop in Hz."""
        def level(log_freq):
            return math.log(abs(self.gain(10 ** log_freq)))
        if level(3) < 0 or level(10) > 0:
            raise NoiseError("the open loop does not cross unity between 1 kHz and 10 GHz")
        return 10 ** brentq(level, 3, 10, xtol=1e-9)

    def phase_margin(self):
        return 180 + math.degrees(np.angle(self.gain(self.bandwidth())))

    def shaping(self, freq):
        """Power transfers to the VCO's output phase: 'input' from a phase at the detector
        (reference or feedback, rad^2 of 200 MHz), 'current' from a current into vctrl (A^2),
        'voltage' from an open-circuit voltage at vctrl (V^2) and 'vco' from the VCO's own
        phase."""
        closed = 1 / (1 + self.gain(freq))
        return {"input": np.abs(self.forward(freq) * closed) ** 2,
                "current": np.abs(self.impedance(freq) * self.vco(freq) * closed) ** 2,
                "voltage": np.abs(self.vco(freq) * closed) ** 2,
                "vco": np.abs(closed) ** 2}


# EDGES

def edge_phase(freq, psd, slope, rate, at):
    """One-sided phase PSD (rad^2/Hz of the clock at `rate`) of edges that sample a voltage
    noise of one-sided PSD `psd` once a period, through a crossing of `slope` V/s. Noise above
    half the rate folds down as the sampling aliases it."""
    at = np.asarray(at, float)
    if not slope > 0:
        raise NoiseError(f"edge slope {slope} is not positive")
    if np.any(at >= rate / 2 * (1 + 1e-9)):
        raise NoiseError("edge noise is asked above half the sampling rate")
    count = int(np.asarray(freq)[-1] / rate) + 1
    folded = np.zeros_like(at)
    for k in range(-count, count + 1):
        folded += loglog(freq, psd, np.abs(at - k * rate))
    return (2 * math.pi * rate / slope) ** 2 * folded


def gated(freq, psd, duty, rate, at):
    """PSD at offsets `at` of a stationary noise let through a rectangular window of the given
    duty once a period. White noise keeps the share `duty` of its PSD, and noise much slower
    than the period keeps duty squared."""
    count = int(np.asarray(freq)[-1] / rate) + 1
    total = np.zeros_like(np.asarray(at, float))
    for k in range(-count, count + 1):
        total += (duty * np.sinc(k * duty)) ** 2 * loglog(freq, psd, np.abs(at - k * rate))
    return total


# VCO

@dataclasses.dataclass
class Sensitivity:
    """Phase shift per unit charge (rad/C) against the phase in the cycle (0 to 1, from the
    rising crossing of outp - outn)."""
    phases: np.ndarray
    values: np.ndarray

    def at(self, phases):
        return np.interp(np.mod(phases, 1.0), self.phases, self.values, period=1.0)


def settled(delays, ratio):
    """Settled value of a geometric approach, from its last point and last step."""
    return delays[-1] + (delays[-1] - delays[-2]) * ratio / (1 - ratio)


def kick_shifts(ref_edges, delays, kick_times, charge, frequency, width=2e-12):
    """Phase in the cycle and sensitivity (rad/C) of each kick, in time order, and the
    settling ratio. ref_edges are the unkicked copy's rising crossings, delays the kicked
    copy's crossings less those (positive for a lag), kick_times the kick centres. The phase
    after a kick relaxes geometrically, at a ratio per cycle taken as the median over the
    kicks, and its settled value less the one before the kick gives the kick's shift."""
    ref_edges, delays = np.asarray(ref_edges, float), np.asarray(delays, float)
    kicks = np.asarray(kick_times, float)
    if ref_edges.shape != delays.shape or kicks.size < 2 or np.any(np.diff(kicks) <= 0):
        raise NoiseError("kick record: edges and delays differ in length, or the kicks are "
                         "too few or out of order")
    ends = np.concatenate([kicks[1:] - width, [np.inf]])
    segments = []
    for start, stop in zip(kicks + width, ends):
        inside = delays[(ref_edges > start) & (ref_edges < stop)]
        if inside.size < 4:
            raise NoiseError(f"fewer than four crossings after the kick at {start:.4g} s")
        segments.append(inside)
    ratios = [(segment[-1] - segment[-2]) / (segment[-2] - segment[-3])
              for segment in segments if segment[-2] != segment[-3]]
    ratio = float(np.clip(np.median(ratios), 0.0, 0.9)) if ratios else 0.0
    early = delays[ref_edges < kicks[0] - width]
    if early.size == 0:
        raise NoiseError("no crossing before the first kick")
    previous = early[-1]
    phases, values = [], []
    for kick, segment in zip(kicks, segments):
        final = settled(segment, ratio)
        values.append(-2 * math.pi * frequency * (final - previous) / charge)
        before = ref_edges[ref_edges <= kick]
        if before.size == 0:
            raise NoiseError(f"no reference crossing before the kick at {kick:.4g} s")
        phases.append(((kick - before[-1]) * frequency) % 1.0)
        previous = final
    return np.asarray(phases), np.asarray(values), ratio


def sensitivity(phases, values):
    """A Sensitivity from kicks in any order."""
    phases, values = np.asarray(phases, float), np.asarray(values, float)
    finite = np.all(np.isfinite(phases)) and np.all(np.isfinite(values))
    if phases.shape != values.shape or phases.size < 4 or not finite:
        raise NoiseError("a sensitivity needs four or more kicks, each a finite phase and value")
    order = np.argsort(phases)
    return Sensitivity(phases[order], values[order])


@dataclasses.dataclass
class Source:
    """One noise current of the oscillator: its sensitivity (rad/C) at each point of the cycle
    and its one-sided PSD (A^2/Hz) at each point (rows) and frequency (columns)."""
    name: str
    sensitivity: np.ndarray
    freq: np.ndarray
    psd: np.ndarray


def oscillator_noise(sources, carrier, at):
    """Free-running phase PSD (rad^2/Hz) at offsets `at`, by source. The white part of each
    source (its PSD at the carrier) is weighted by the mean of the squared sensitivity, and the
    rest (flicker) by the square of the mean of the sensitivity times its amplitude."""
    at = np.asarray(at, float)
    out = {}
    for source in sources:
        psd = np.atleast_2d(np.asarray(source.psd, float))
        weight = np.asarray(source.sensitivity, float)
        if psd.shape[0] != weight.size:
            raise NoiseError(f"{source.name}: {psd.shape[0]} points of noise, {weight.size} "
                             "of sensitivity")
        white = np.array([loglog(source.freq, row, carrier) for row in psd])
        if np.any(white <= 0):
            raise NoiseError(f"{source.name}: no noise at the carrier")
        slow = np.array([np.maximum(loglog(source.freq, row, at) - level, 0.0)
                         for row, level in zip(psd, white)])
        upconverted = np.mean(weight[:, None] * np.sqrt(slow), axis=0) ** 2
        out[source.name] = (np.mean(weight ** 2 * white) + upconverted) / (2 * math.pi * at) ** 2
    return out


def injection_locked(free, at, pole):
    """Phase PSD of a locked divider's own noise: its free-running PSD through the high-pass
    left by the lock, whose pole is `pole` rad/s."""
    at = np.asarray(at, float)
    corner = pole / (2 * math.pi)
    return free * at ** 2 / (at ** 2 + corner ** 2)


def tank_free_running(current_psd, capacitance, amplitude, at, isf_rms=1 / math.sqrt(2)):
    """Free-running phase PSD of an LC tank driven by a white noise current, for a sensitivity
    of the given rms normalised to the tank's peak charge."""
    charge = capacitance * amplitude
    return isf_rms ** 2 * current_psd / (charge ** 2 * (2 * math.pi * np.asarray(at, float)) ** 2)


# BUDGET

def budget(at, spectra, carrier, band=BAND):
    """rms jitter (s) of each source's output phase PSD and of their sum."""
    shares = {name: jitter(at, psd, carrier, band) for name, psd in spectra.items()}
    total = jitter(at, sum(spectra.values()), carrier, band)
    return shares, total
