"""Runs of the loop model decks in a bench's folder, and the measurements on their waves."""

import dataclasses
import math
import shutil
import subprocess

import numpy as np

from pictil import measure, model_deck, model_fit, spice
from pictil.measure import MeasureError
from pictil.runner import FREF, ROOT, TARGET_GHZ
from pictil.spice import SimError

MODEL = ROOT / "model"
PERIOD = 1 / FREF
SETTLE_CYCLES = 200         # reference cycles of the settling run
COUNT_CYCLES = 40
RESIDUAL_CYCLES = 20


def prepare(bench, fit, title):
    """Put the model, its values and its compiled oscillator in the bench's folder."""
    if shutil.which("openvaf") is None:
        raise SimError("openvaf is not on PATH")
    shutil.copyfile(MODEL / "pictil_model.sp", bench.dir / "pictil_model.sp")
    model_deck.write(fit, bench.dir / "pictil_fit.sp", title)
    proc = subprocess.run(["openvaf", str(MODEL / "pictil_osc.va"), "-o",
                           str(bench.dir / "pictil_osc.osdi")], capture_output=True, text=True)
    if proc.returncode != 0:
        raise SimError(f"openvaf failed: {proc.stderr[-500:]}")


def run_deck(bench, deck, params, tag):
    """Run one model deck with its params; returns the figures it prints."""
    bench.runs += 1
    name = f"{tag}_{bench.runs}.sp"
    spice.write_deck(bench.dir, MODEL / deck, params, name)
    return spice.figures(spice.run(bench.dir, name))


def wave(bench, name):
    """A wrdata file with repeated time points dropped (a breakpoint can write one twice)."""
    data = bench.wave(name)
    keep = np.concatenate([np.diff(data[:, 0]) > 0, [True]])
    return data[keep]


# STEP RUNS

@dataclasses.dataclass
class StepRun:
    ref_edges: np.ndarray      # reference edges at the detector, s
    fb_edges: np.ndarray       # feedback edges at the detector, from the oscillator's crossings
    fb_digital: np.ndarray     # feedback edges as the detector took them
    osc_edges: np.ndarray      # rising crossings of the oscillator, one per model cycle
    errors: np.ndarray         # feedback less reference, one per reference cycle, s
    time: np.ndarray
    vctrl: np.ndarray


def locked_phase(fit, array, ghz):
    """Cosine and sine of the divider's locked phase at a VCO frequency, from Adler's equation;
    (1, 0) where the code does not lock there."""
    low, high = fit.ilfd[array]
    centre, half = (low + high) / 2, (high - low) / 2
    if half <= 0 or abs(centre - ghz) >= half:
        return 1.0, 0.0
    sine = (centre - ghz) / half
    return math.sqrt(1 - sine * sine), sine


def step_run(bench, fit, band, array, vctrl, fstart, step, cycles, icp=3, tmax=10e-12,
             foffset=0.0, tag="model_step"):
    """The model loop from vctrl and a start frequency with the reference leading by step."""
    cosine, sine = locked_phase(fit, array, fstart / 1e9)
    number = model_deck.number
    params = {"band": band, "array": array, "icp": icp, "vc0": number(vctrl),
              "fstart": number(fstart), "foffset": number(foffset), "step": number(step),
              "cycles": cycles, "tmax": number(tmax), "psi_cos": number(cosine),
              "psi_sin": number(sine)}
    found = run_deck(bench, "loop_step.sp", params, tag)
    if "tref0" not in found:
        raise SimError(f"{tag}: the deck printed no tref0; log in {bench.dir}")
    data = wave(bench, "loop_step.txt")
    t, osc, fb, vc = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    ref_edges = found["tref0"] + fit.refbuf_delay + PERIOD * np.arange(cycles)
    osc_edges = measure.crossings(t, osc, 0.0, "rise")
    fb_edges = osc_edges + fit.prescaler_delay
    fb_digital = measure.crossings(t, fb, 0.5, "rise")
    errors = cycle_errors(ref_edges, fb_edges)
    return StepRun(ref_edges, fb_edges, fb_digital, osc_edges, errors, t, vc)


def cycle_errors(ref_edges, fb_edges, period=PERIOD):
    """Feedback edge less reference edge for every reference cycle; fails where a reference
    edge has no feedback edge within half a period."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError("no reference or no feedback edges")
    errors = []
    for k, ref in enumerate(ref_edges):
        near = fb_edges[np.abs(fb_edges - ref) < period / 2]
        if near.size == 0:
            raise MeasureError(f"reference edge {k} has no feedback edge within half a period")
        errors.append(float(near[np.argmin(np.abs(near - ref))] - ref))
    return np.asarray(errors)


# SETTLING FIGURES

def settle_count_error(run, cycles=COUNT_CYCLES):
    """VCO cycles between the feedback edges that follow the reference edges that open and
    close the last `cycles` reference cycles, less 32 for each."""
    last = len(run.ref_edges) - 1
    first = last - cycles
    if first < 0:
        raise MeasureError(f"{len(run.ref_edges)} reference edges, {cycles + 1} needed")
    model_cycles = measure.count_error(run.osc_edges, run.ref_edges, run.fb_digital, first, last,
                                       ratio=1, period=PERIOD)
    return model_fit.RATIO * model_cycles


def settle_residual(errors, cycles=RESIDUAL_CYCLES):
    """Peak distance of the phase error from its final value over the last cycles."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles:
        raise MeasureError(f"{errors.size} phase errors, {cycles} needed")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("a phase error is not finite")
    tail = errors[-cycles:]
    return float(np.max(np.abs(tail - tail[-1])))


# PHASE-DOMAIN AC

def loop_gain(bench, fit, band, array, vctrl, icp=3, ghz=TARGET_GHZ, tag="phase_ac"):
    """Bandwidth (MHz) and phase margin (deg) of the linear loop at one vctrl of a band, with
    the divider locked at ghz."""
    number = model_deck.number
    params = {"icp": number(model_fit.pump_current(fit, icp, vctrl)), "r1": number(fit.r1),
              "c1": number(fit.c1), "c2": number(fit.c2),
              "kvco": number(model_fit.gain(fit, band, vctrl)),
              "ilfd_pole": number(model_fit.ilfd_pole(fit, array, ghz)),
              "tdelay": number(fit.dn_delay + fit.prescaler_delay)}
    found = run_deck(bench, "phase_ac.sp", params, tag)
    for key in ("bandwidth_mhz", "phase_margin_deg"):
        if key not in found:
            raise SimError(f"{tag}: no figure {key}; log in {bench.dir}")
    return found["bandwidth_mhz"], found["phase_margin_deg"]


# COLD START

def read_vcd(path):
    """Value changes of a VCD file: name to a list of (time in s, value) with values '0', '1',
    'x' or 'z'."""
    try:
        lines = open(path).read().split("\n")
    except OSError as exc:
        raise SimError(f"{path} was not written") from exc
    names, changes, scale, now, body = {}, {}, None, None, False
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == "$timescale":
            try:
                scale = float(words[1]) * units[words[2]]
            except (IndexError, KeyError, ValueError) as exc:
                raise MeasureError(f"unreadable timescale in {path}: {line}") from exc
        elif words[0] == "$var":
            if len(words) < 5:
                raise MeasureError(f"unreadable variable in {path}: {line}")
            names[words[3]] = words[4]
            changes[words[4]] = []
        elif words[0] == "$enddefinitions":
            body, now = True, 0
        elif body and words[0].startswith("#"):
            now = int(words[0][1:])
        elif body and words[0][0] in "01xz" and len(words[0]) > 1:
            if scale is None or words[0][1:] not in names:
                raise MeasureError(f"value change of an unknown node: {line}")
            changes[names[words[0][1:]]].append((now * scale, words[0][0]))
    if not body or scale is None or not names:
        raise MeasureError(f"{path} holds no VCD body")
    return changes


def rises(changes, name):
    """Times at which a node goes from anything else to 1."""
    if name not in changes:
        raise MeasureError(f"no node {name} in the record")
    out, last = [], None
    for time, value in changes[name]:
        if value == "1" and last != "1":
            out.append(time)
        last = value
    return np.asarray(out)


def value_at(changes, name, time):
    """Value of a node at a time: its last change at or before it, '0' or '1'."""
    if name not in changes:
        raise MeasureError(f"no node {name} in the record")
    value = None
    for moment, level in changes[name]:
        if moment > time:
            break
        value = level
    if value not in ("0", "1"):
        raise MeasureError(f"node {name} is {value} at {time:.6g} s")
    return value


def bus_at(changes, names, time):
    """Value of a bus at a time, from its bits, most significant first."""
    if not names:
        raise MeasureError("a bus needs one or more bits")
    return int("".join(value_at(changes, name, time) for name in names), 2)


def bus_changes(changes, names):
    """Every change of a bus's value, as (time, value), from its bits' changes."""
    times = sorted({moment for name in names for moment, _ in changes.get(name, [])})
    out = []
    for moment in times:
        try:
            value = bus_at(changes, names, moment)
        except MeasureError:
            continue
        if not out or out[-1][1] != value:
            out.append((moment, value))
    if not out:
        raise MeasureError(f"the bus {' '.join(names)} never holds a value")
    return out


def final_value(changes, name):
    if name not in changes or not changes[name]:
        raise MeasureError(f"no node {name} in the record")
    return changes[name][-1][1]


def settled_from(ref_edges, fb_edges, tolerance, final_cycles=40, period=PERIOD):
    """Time of the reference edge from which every later phase error stays within tolerance
    of its final value (the median of the last cycles), or None if the last one does not; a
    reference edge with no feedback edge within half a period breaks the run. Returns the
    time, the final value and the error of every cycle (nan where unpaired)."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size < final_cycles or fb_edges.size == 0:
        raise MeasureError(f"{ref_edges.size} reference edges, {final_cycles} needed")
    errors = np.full(ref_edges.size, np.nan)
    for k, ref in enumerate(ref_edges):
        near = fb_edges[np.abs(fb_edges - ref) < period / 2]
        if near.size:
            errors[k] = near[np.argmin(np.abs(near - ref))] - ref
    tail = errors[-final_cycles:]
    if np.any(np.isnan(tail)):
        raise MeasureError("the run ends with reference edges that have no feedback edge")
    final = float(np.median(tail))
    outside = np.isnan(errors) | (np.abs(errors - final) > tolerance)
    last = np.nonzero(outside)[0]
    first = 0 if last.size == 0 else int(last[-1]) + 1
    if first >= ref_edges.size:
        return None, final, errors
    return float(ref_edges[first]), final, errors


def read_raw(path, names):
    """Vectors of a binary ngspice rawfile of a transient: time, then each name asked for."""
    try:
        blob = open(path, "rb").read()
    except OSError as exc:
        raise SimError(f"{path} was not written") from exc
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path} is not a binary rawfile")
    header = blob[:marker].decode(errors="replace").splitlines()
    count = points = None
    variables = []
    for k, line in enumerate(header):
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            variables = [entry.split()[1].lower() for entry in header[k + 1:k + 1 + (count or 0)]]
    if not count or not points or len(variables) != count:
        raise MeasureError(f"{path} has an unreadable header")
    data = np.frombuffer(blob[marker + 8:], dtype="<f8")
    if data.size != count * points:
        raise MeasureError(f"{path} holds {data.size} values, not {count * points}")
    data = data.reshape(points, count)
    out = [np.abs(data[:, 0])]
    for name in names:
        if name.lower() not in variables:
            raise MeasureError(f"no vector {name} in {path}")
        out.append(data[:, variables.index(name.lower())])
    return out
