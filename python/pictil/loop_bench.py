"""Loop bench: the whole transistor loop started in lock, from a 200 ps phase step."""

import argparse
import json
import os
import pathlib
import resource
import sys
import time

import numpy as np

if __name__ == "__main__":
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from pictil import measure, spice, stress  # noqa: E402
from pictil import ilfd_bench, model_compare, model_fit  # noqa: E402
from pictil.measure import MeasureError  # noqa: E402
from pictil.runner import BENCHES, FREF, ROOT, TARGET_GHZ, Bench  # noqa: E402
from pictil.spice import SimError  # noqa: E402
from pictil.vco_bench import gain_at, lock_curve  # noqa: E402

RATIO = 32
PERIOD = 1 / FREF
TARGET = TARGET_GHZ * 1e9
CYCLES = 10
LONG_CYCLES = 40

# START
STEP = 200e-12               # feedback behind the reference at the first edge after the hold
RELEASE = 0.5e-9             # pump released this long before that edge
SETTLED = 1.5e-9             # VCO swing settled, held frequency counted from here
PRESET_STOP = 5e-9           # end of the held frequency window at the preset
HELD_STOP = 12.5e-9          # pump-held run, past the feedback edge of the step
KICK_WINDOW = (1.0e-9, 2.0e-9)
START_TOLERANCE = 1e6        # Hz
CORRECTIONS = 2
TAIL = 0.8e-9                # run beyond the last reference edge

DECK = "loop.sp"
RECORD = "loop_record.json"
STRESS_START = 1e-9          # after the preset tank's first kick
STRESS_PATHS = ("xdut.xvco", "xdut.xvcobuf", "xdut.xilfd")
STRESS_CELLS = ("vco", "vcobuf", "ilfd_core")


class LoopError(MeasureError):
    """A loop run whose start can't be brought into lock or whose edges can't be paired."""


# WAVEFORMS

def waves(bench):
    """time, VCO difference, ref, fb, vctrl and the filter's zero node of the last loop run."""
    data = bench.wave("loop.txt")
    if data.shape[1] < 10:
        raise SimError(f"loop.txt holds {data.shape[1]} columns, 10 expected")
    return {"t": data[:, 0], "vco": data[:, 1], "ref": data[:, 3], "fb": data[:, 5],
            "vctrl": data[:, 7], "zero": data[:, 9]}


def window_mean(t, v, start, stop):
    """Time average of v over [start, stop]."""
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"no points between {start:.3g} and {stop:.3g} s")
    return float(np.trapezoid(v[keep], t[keep]) / (t[keep][-1] - t[keep][0]))


def held_state(wave, start, stop):
    """VCO frequency, mean vctrl and mean vctrl less the zero node over a held window."""
    t = wave["t"]
    return {"freq_hz": measure.frequency(t, wave["vco"], 0.0, start, stop),
            "vctrl_v": window_mean(t, wave["vctrl"], start, stop),
            "kick_v": window_mean(t, wave["vctrl"] - wave["zero"], *KICK_WINDOW)}


def corrected(state, gain, kick):
    """vctrl that the gain says puts the held VCO at the target, and the .ic pair that gives it
    once the VCO's start has pulled vctrl up by kick."""
    vctrl = state["vctrl_v"] + (TARGET - state["freq_hz"]) / gain
    return {"vc0": vctrl - kick, "vz0": vctrl}


def secant_gain(first, second, kvco):
    """Gain between two held states, or kvco where they lie too close or the slope is far off."""
    span = second["vctrl_v"] - first["vctrl_v"]
    if abs(span) < 5e-3:
        return kvco
    gain = (second["freq_hz"] - first["freq_hz"]) / span
    return gain if 0.5 < gain / kvco < 2 else kvco


# START POINT

def vco_swing(bench, band, vctrl):
    return bench.figures("vco.sp", {"sweep": 0, "band": band, "vctrl": f"{vctrl:.4f}"},
                         ["amp_v"], "vco_swing")["amp_v"]


def held_run(bench, codes, ic, stop, window, tag):
    """Pump held from the start, reference at phase 0: VCO state over SETTLED to window, and
    the feedback and reference edges of the whole run."""
    params = dict(codes, vc0=f"{ic['vc0']:.5f}", vz0=f"{ic['vz0']:.5f}", refdelay=0,
                  refphase=0, hold="1u", tstop=f"{stop:.4e}")
    bench.figures(DECK, params, (), tag)
    wave = waves(bench)
    state = held_state(wave, SETTLED, window)
    t, half = wave["t"], bench.vdd / 2
    rises = measure.crossings(t, wave["ref"], half, "rise")
    falls = measure.crossings(t, wave["ref"], half, "fall", start=rises[0] if rises.size else None)
    state.update(fb=measure.crossings(t, wave["fb"], half, "rise").tolist(),
                 ref_rises=rises.tolist(), ref_falls=falls.tolist())
    return state


def moved_edges(edges, held_hz, target_hz, settled=SETTLED):
    """Feedback edges of a held run carried to another VCO frequency. Each edge after the
    swing settles keeps its count of VCO cycles from then."""
    ratio = held_hz / target_hz
    return [settled + (edge - settled) * ratio if edge > settled else edge for edge in edges]


def reference_start(rises, falls):
    """Start phase of the reference sine (degrees) that leaves refbuf nothing to settle, and
    the settled time of the first rising edge at that phase, from the first two rising and the
    two falling edges after them in a run at phase 0 that started at time 0.

    refbuf's input coupling acts as a high-pass filter. Started at phase 0, its offset moves
    the rising edges early by D0 exp(-t / tau) and the falling edges late by as much. A start
    phase of -omega D0 gives the filter the state it would have had, so the edges sit where
    they settle from the first one on."""
    if len(rises) < 2 or len(falls) < 2:
        raise LoopError(f"{len(rises)} rising and {len(falls)} falling reference edges, "
                        f"two of each needed")
    drift = rises[1] - rises[0] - PERIOD
    later = -(falls[1] - falls[0] - PERIOD)
    if abs(drift) < 0.5e-12:
        return 0.0, rises[0]
    root = later / drift
    if not 0 < root < 0.975:
        raise LoopError(f"refbuf edges drift by {drift * 1e12:.2f} ps, then "
                        f"{later * 1e12:.2f} ps half a cycle later, which does not settle")
    ratio = root ** 2
    tau = PERIOD / np.log(1 / ratio)
    remaining = drift / (1 - ratio)
    initial = remaining * np.exp(rises[0] / tau)
    omega = 2 * np.pi * FREF
    return float(-np.degrees(omega * initial)), float(rises[0] + remaining + initial)


def reference_delay(held, settled):
    """Delay of the reference sine and the time of the step: the second reference edge of the
    run, STEP ahead of a feedback edge of the held run at the same vctrl.

    The first reference edge clears whatever state the detector's flops came up in, so the
    step comes on the second. The feedback edge is taken from the held run itself where it
    reaches that far, because the divider's delay still moves by up to 8 ps a cycle in the
    first 10 ns, and is carried on in whole feedback periods beyond it."""
    edges = held["fb"][1:]
    if not edges:
        raise LoopError(f"{len(held['fb'])} feedback edges in the held run, two needed")
    fb = next((edge for edge in edges if edge - STEP - PERIOD >= settled), None)
    if fb is None:
        fb = edges[-1]
        while fb - STEP - PERIOD < settled:
            fb += RATIO / held["freq_hz"]
    edge = fb - STEP
    return (edge - settled) % PERIOD, edge


# CLOSED LOOP

def stress_deck(bench):
    """The loop deck in the run folder, also writing the nets of every device in the oscillator
    cells to loop.raw: its path and the devices."""
    text = (BENCHES / DECK).read_text()
    cells = [(bench.dir / name).read_text() for name in ("cells.spice", "pictil.spice")]
    devices = stress.find_devices(cells + [spice.STDCELLS.read_text()], text, STRESS_PATHS,
                                  STRESS_CELLS)
    saves = "\n".join(stress.save_lines(devices, dot=True)) + "\n"
    if text.count("\n.options") != 1 or text.count("\nrun\n") != 1:
        raise SimError(f"{DECK}: no single .options and run line to place the stress saves")
    text = text.replace("\n.options", "\n" + saves + ".options")
    text = text.replace("\nrun\n", "\nrun\nwrite loop.raw\n")
    path = (bench.dir / "loop_stress.sp").resolve()
    path.write_text(text)
    return path, devices


def closed_run(bench, codes, ic, phase, delay, edge, cycles):
    params = dict(codes, vc0=f"{ic['vc0']:.5f}", vz0=f"{ic['vz0']:.5f}",
                  refphase=f"{phase:.4f}", refdelay=f"{delay:.6e}", hold=f"{edge - RELEASE:.4e}",
                  tstop=f"{edge + cycles * PERIOD + TAIL:.4e}")
    deck, devices = stress_deck(bench)
    found = bench.figures(deck, params, ["power_mw"], "loop_run")
    # The run starts from preset node voltages without an operating point, and in its first
    # picosecond the tank kicks the parked low-band varactor's channel to -0.3 V. A supply that
    # ramps never gives that state, so stress is read from the first nanosecond on.
    peaks = stress.peaks(devices, stress.read_raw(bench.dir / "loop.raw"), start=STRESS_START)
    found["stress_v"] = peaks["worst"][0]
    return found, waves(bench)


def held_edges(wave, vdd):
    """Rising feedback edges of a run."""
    return measure.crossings(wave["t"], wave["fb"], vdd / 2, "rise").tolist()


def loop_edges(wave, vdd, hold, cycles):
    """Reference edges 0 to cycles after the hold, every feedback edge and every VCO edge."""
    t = wave["t"]
    ref = measure.crossings(t, wave["ref"], vdd / 2, "rise", start=hold)
    if ref.size < cycles + 1:
        raise LoopError(f"{ref.size} reference edges after the hold, {cycles + 1} needed")
    fb = measure.crossings(t, wave["fb"], vdd / 2, "rise")
    vco = measure.crossings(t, wave["vco"], 0.0, "rise")
    return ref[:cycles + 1], fb, vco


def cycle_errors(ref, fb):
    """Feedback edge less reference edge for every reference edge (positive: feedback lags).
    Each reference edge must have a feedback edge within half a period."""
    errors = []
    for edge in ref:
        near = fb[np.abs(fb - edge) < PERIOD / 2]
        if near.size == 0:
            raise LoopError(f"no feedback edge within half a period of {edge * 1e9:.3f} ns")
        errors.append(float(near[np.argmin(np.abs(near - edge))] - edge))
    return np.array(errors)


def vco_phase(vco, when):
    """VCO cycles from its first rising edge to the time `when`, with the fraction since the
    last edge."""
    index = np.searchsorted(vco, when, side="right") - 1
    if index < 0 or index + 1 >= vco.size:
        raise LoopError(f"VCO edges do not span {when * 1e9:.3f} ns")
    return index + (when - vco[index]) / (vco[index + 1] - vco[index])


def count_error(vco, ref, fb, cycles):
    """VCO cycles between the feedback edges after reference edges 0 and `cycles`, less RATIO
    for each reference cycle.

    The cycles are the difference of the VCO's phase at the two feedback edges. A feedback edge
    can fall within a picosecond of a VCO edge (at ff), and a plain count of the edges between
    the two then reads one high or low with the divider's jitter."""
    vco = np.asarray(vco, dtype=float)
    start = measure.following(fb, ref[0] - PERIOD / 2)
    stop = measure.following(fb, ref[cycles] - PERIOD / 2)
    counted = vco_phase(vco, stop) - vco_phase(vco, start)
    error = counted - cycles * RATIO
    if abs(error - round(error)) > 0.25:
        raise LoopError(f"{counted:.3f} VCO cycles between the feedback edges, so the divider's "
                        f"delay moved by more than a quarter cycle")
    return int(round(error))


def calibrated_array(bench, band, swing, vmid_ghz):
    """The array code that calibration keeps: the first, in its order of tries (nearest the
    VCO's frequency at vdd/2 by each code's free-running frequency), that holds the ILFD
    locked at 6.4 GHz with the real loads."""
    free = ilfd_bench.free_running(bench)
    for code in model_fit.calibration_codes(free, vmid_ghz):
        segments = [ilfd_bench.Segment(ilfd_bench.START_NS, TARGET / 1e9, TARGET / 1e9, code)]
        trace = ilfd_bench.simulate(bench, segments, swing, ilfd_bench.LOADS,
                                    ilfd_bench.FINE_STEP, "ilfd_point")
        if ilfd_bench.held(trace, ilfd_bench.ends(segments)[0]):
            return code
    raise MeasureError(f"no array code that calibration tries for band {band} locks the ILFD "
                       f"at {TARGET / 1e9} GHz")


def transistor_loop(bench, cycles=CYCLES):
    """The whole transistor loop from its held start: a record of the start and of the phase
    error at every reference edge, also written to the run folder."""
    band, curve, preset = lock_curve(bench)
    kvco = gain_at(curve, preset)
    vmid_ghz = float(np.interp(bench.vdd / 2, [v for v, _ in curve], [f for _, f in curve]))
    swing = vco_swing(bench, band, preset)
    array = calibrated_array(bench, band, swing, vmid_ghz)
    codes = {"band": band, "array": array}
    held = held_run(bench, codes, {"vc0": preset, "vz0": preset}, HELD_STOP, PRESET_STOP,
                    "loop_held")
    phase, settled = reference_start(held["ref_rises"], held["ref_falls"])

    # vctrl by the gain, checked in the held part of the closed run
    # The step is placed against the preset run's feedback edges, moved to the target
    # frequency. One correction has brought the start within tolerance at every corner, so a
    # second closed run is rare.
    state, kick, gain, fb = held, held["kick_v"], kvco, held["fb"]
    for correction in range(1, CORRECTIONS + 1):
        ic = corrected(state, gain, kick)
        moved = {"fb": moved_edges(fb, state["freq_hz"], TARGET), "freq_hz": TARGET}
        delay, edge = reference_delay(moved, settled)
        hold = edge - RELEASE
        found, wave = closed_run(bench, codes, ic, phase, delay, edge, cycles)
        start = held_state(wave, SETTLED, hold)
        if abs(start["freq_hz"] - TARGET) <= START_TOLERANCE:
            break
        print(f"note: held VCO {(start['freq_hz'] - TARGET) / 1e6:+.3f} MHz from the target "
              f"after correction {correction}", file=sys.stderr)
        gain = secant_gain(state, start, kvco)
        fb = [edge for edge in held_edges(wave, bench.vdd) if edge < hold]
        state, kick = start, kick + start["kick_v"]
    else:
        raise LoopError(f"the closed run starts {(start['freq_hz'] - TARGET) / 1e6:+.3f} MHz "
                        f"from {TARGET_GHZ} GHz after {CORRECTIONS} corrections")
    state = start

    ref, fb, vco = loop_edges(wave, bench.vdd, hold, cycles)
    errors = cycle_errors(ref, fb)
    record = {
        "corner": bench.corner, "vdd": bench.vdd, "temp": bench.temp, "cycles": cycles,
        "band": band, "array": array, "icp": 3, "kvco_hz_per_v": kvco, "vco_swing_v": swing,
        "preset_vctrl_v": preset, "held_freq_hz": held["freq_hz"],
        "vctrl_ic_v": ic["vc0"], "zero_ic_v": ic["vz0"], "corrections": correction,
        "start_vctrl_v": state["vctrl_v"], "start_freq_hz": state["freq_hz"],
        "start_error_mhz": (state["freq_hz"] - TARGET) / 1e6,
        "kick_v": kick, "hold_s": hold,
        "ref_phase_deg": phase, "ref_delay_s": delay, "step_s": float(errors[0]),
        "step_time_s": float(ref[0]), "period_s": PERIOD,
        "ref_edges_s": ref.tolist(), "phase_errors_s": errors.tolist(),
        "count_error": count_error(vco, ref, fb, cycles),
        "power_mw": found["power_mw"], "stress_v": found["stress_v"],
    }
    (bench.dir / RECORD).write_text(json.dumps(record, indent=1) + "\n")
    return record


def figures(record):
    errors = np.array(record["phase_errors_s"])
    out = {key: record[key] for key in ("count_error", "power_mw", "stress_v", "start_error_mhz",
                                         "band", "array", "corrections")}
    out["correction_sign"] = measure.correction_sign(errors)
    out["start_vctrl_v"] = record["start_vctrl_v"]
    out["step_ps"] = errors[0] * 1e12
    edges = np.array(record["ref_edges_s"])
    out["ref_drift_ps"] = (edges[-1] - edges[0] - (edges.size - 1) * record["period_s"]) * 1e12
    for cycle in sorted({10, record["cycles"]}):
        if cycle < errors.size:
            out[f"phase_error_{cycle}_ps"] = errors[cycle] * 1e12
    return out


def cpu_minutes():
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(u.ru_utime + u.ru_stime for u in used) / 60


def model_comparison(bench, record, decay=False):
    """The model from the transistor run's start and step over the same cycles: the peak
    difference as a share of the step and, where asked, the decay rates. The model's phase
    errors go into the record."""
    model = model_compare.model_errors(bench, record["band"], record["array"],
                                       record["start_vctrl_v"], record["start_freq_hz"] / 1e9,
                                       record["step_s"], record["cycles"] + 1,
                                       swing=record["vco_swing_v"])
    record["model_phase_errors_s"] = [float(error) for error in model]
    transistor = record["phase_errors_s"]
    out = {"model_error_pct": model_compare.error_pct(model, transistor, record["step_s"])}
    if decay:
        out["model_phase_error_10_ps"] = model[10] * 1e12
        out[f"model_phase_error_{record['cycles']}_ps"] = model[record["cycles"]] * 1e12
        out["transistor_decay_per_cycle"] = model_compare.decay_rate(transistor)
        out["model_decay_per_cycle"] = model_compare.decay_rate(model)
        out["decay_ratio"] = out["transistor_decay_per_cycle"] / out["model_decay_per_cycle"]
    return out


def run(bench):
    record = transistor_loop(bench, CYCLES)
    out = figures(record)
    out.update(model_comparison(bench, record))
    out["cpu_minutes"] = cpu_minutes()
    return out


def signoff_environment(folder, corner):
    """Point the bench at the header and netlist that signoff wrote for its loop bench."""
    folder = pathlib.Path(folder)
    for name in ("header.spice", "cells.spice"):
        if not (folder / name).is_file():
            raise SimError(f"{folder / name} does not exist; make loop CORNER={corner} writes it")
    os.environ.update(SIGNOFF_HEADER=str(folder / "header.spice"),
                      SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_CORNER=corner,
                      SIGNOFF_VDD=str(spice.CORNERS[corner]["vdd"]),
                      SIGNOFF_TEMP=str(spice.CORNERS[corner]["temp"]))
    os.environ.pop("SIGNOFF_DIR", None)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Transistor loop over a chosen number of "
                                                 "cycles, and the model from the same start")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cycles", type=int, default=LONG_CYCLES)
    parser.add_argument("--signoff", required=True,
                        help="folder of signoff's loop bench at the corner, with its header.spice "
                             "and cells.spice")
    parser.add_argument("--out", help="run folder (default build/loop_long/CORNER)")
    parser.add_argument("--record", help="compare the model with this transistor record "
                                         "instead of running the transistor loop")
    args = parser.parse_args(argv)
    started = time.time()
    try:
        if args.corner not in spice.CORNERS:
            raise SimError(f"unknown corner {args.corner}")
        signoff_environment(args.signoff, args.corner)
        bench = Bench("loop_long", None, args.out or ROOT / "build/loop_long" / args.corner)
        if args.record:
            record = json.loads(pathlib.Path(args.record).read_text())
        else:
            record = transistor_loop(bench, args.cycles)
        out = figures(record)
        try:
            out.update(model_comparison(bench, record, decay=True))
        finally:
            (bench.dir / RECORD).write_text(json.dumps(record, indent=1) + "\n")
    except (SimError, MeasureError, KeyError, ValueError, OSError) as exc:
        print(f"error: loop: {exc}", file=sys.stderr)
        return 1
    out["bench_runs"] = bench.runs
    out["bench_minutes"] = (time.time() - started) / 60
    out["cpu_minutes"] = cpu_minutes()
    for key, value in out.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
