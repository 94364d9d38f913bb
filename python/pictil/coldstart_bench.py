"""Cold start bench: the fitted model with the logic through d_cosim, from power-on to lock."""

import dataclasses
import math
import shutil
import sys

import numpy as np

from pictil import measure, model_blocks, model_fit, model_run
from pictil.measure import MeasureError
from pictil.runner import BANDS, FREF, ROOT, SEARCH_COUNT_MHZ, TARGET_GHZ
from pictil.spice import SimError

CTRL_LIBRARY = ROOT / "build/ctrl/pictil_ctrl_model.so"
CTRL_DECK = ROOT / "model/ctrl/pictil_ctrl.sp"
RESET = 200e-9              # release of power-on reset
RELEASE_DELAY = 6e-12       # rst_n rises this long after RESET
PORT_PINS = 14              # rst_n, sel, write, addr and wdata
SHORT = 53e-6               # first run length, which holds a lock at 45.6 us for HELD
HELD = 5e-6                 # lock held to the end of a run before it counts
STOP = 62e-6
TOLERANCE = 10e-12
# The first run starts the resonator 0.44 pi before its minimum, where its output is not near a
# crossing. Started at its minimum, the first run closed within an eighth of a period of zero at
# ss and ff, which cost a third run.
START_ANGLE = 0.56 * math.pi
TMAX = 50e-12
REF_CROSSING = 0.5e-12    # the reference source crosses vdd/2 halfway up its 1 ps rise
PERIOD = 1 / FREF
REACHES = [(PERIOD / 4, "coldstart_b"), (PERIOD / 16, "coldstart_b_nearer"),
           (PERIOD / 32, "coldstart_b_nearest"), (PERIOD / 2 - PERIOD / 32, "coldstart_b_farthest")]
SCAN = 8                  # evenly spaced start angles, once every aimed run has missed
BAND_BITS = [f"band{bit}" for bit in range(4, -1, -1)]
ARRAY_BITS = [f"array{bit}" for bit in range(2, -1, -1)]
STATE_BITS = ["state2", "state1", "state0"]
BAND_SEARCH = 1             # the sequencer's state code
SHORT_READS = 2             # the first reads of a search, over 256 clk cycles
TOLERANCE_NOTE = ("search_sign_errors counts the band search reads whose judgement differs from "
                  "the sign of the band's error at mid vctrl in the model's own band table, where "
                  "that error exceeds one count of the read (25 MHz over 256 cycles, 12.5 MHz "
                  "over 512)")


def cold_run(bench, fit, phase, tag):
    """One power-on run; returns its lock figures. A run that has not held lock for HELD by
    SHORT is run again to STOP, so that a lock time beyond the limit is seen as such."""
    figures = cold_run_to(bench, fit, phase, SHORT, tag)
    if figures["lock_time_us"] > (SHORT - RESET - HELD) * 1e6:
        figures = cold_run_to(bench, fit, phase, STOP, tag + "_long")
    return figures


def cold_run_to(bench, fit, phase, stop, tag):
    model_run.run_deck(bench, "coldstart.sp", {"phase0": f"{phase:.6f}", "tstop": f"{stop:.3e}",
                                                "tmax": f"{TMAX:.3e}"}, tag)
    changes = model_run.read_vcd(bench.dir / "coldstart.vcd")
    raw = bench.dir / "coldstart.raw"
    t, osc = model_run.read_raw(raw, ["v(osc)"])
    raw.unlink()
    keep = np.concatenate([np.diff(t) > 0, [True]])
    fb_edges = measure.crossings(t[keep], osc[keep], 0.0, "rise") + fit.prescaler_delay
    first = PERIOD + REF_CROSSING + fit.refbuf_delay
    ref_edges = first + PERIOD * np.arange(int((stop - first) / PERIOD))
    settled, final, errors = model_run.settled_from(ref_edges, fb_edges, TOLERANCE)

    out = {"cal_fail": 1 if final_flag(changes, "cal_fail") else 0,
           "no_lock": 1 if final_flag(changes, "no_lock") else 0,
           "static_error_ps": final * 1e12}

    # band search, judged against the model's own bands
    reads = search_reads(changes)
    wrong = sign_errors(reads, band_mids(fit))
    print(f"note: {tag}: search reads (band/array code, judgement) "
          + ", ".join(f"{read.band}/{read.array} {'fast' if read.fast else 'slow'}"
                      for read in reads), file=sys.stderr)
    for read in wrong:
        print(f"note: {tag}: search read {read.index} on band {read.band}, array code "
              f"{read.array}, judged {'fast' if read.fast else 'slow'} at {read.time * 1e6:.3f} us",
              file=sys.stderr)
    out["search_reads"] = len(reads)
    out["search_sign_errors"] = len(wrong)
    out["searches"] = sum(1 for read in reads if read.index == 0)
    out["band_kept"] = model_run.bus_at(changes, BAND_BITS, stop)
    out["array_kept"] = model_run.bus_at(changes, ARRAY_BITS, stop)

    # phase error when the loop first closes, after the search
    opened = [time for time, value in changes["cp_hold"] if value == "0" and time > RESET]
    if opened:
        after = np.nonzero(ref_edges > opened[0])[0]
        if after.size:
            out["closure_error_ps"] = float(errors[after[0]]) * 1e12

    locks = model_run.rises(changes, "lock")
    if final_flag(changes, "lock") and settled is not None and locks.size:
        out["flag_time_us"] = (float(locks[-1]) - RESET) * 1e6
        out["settled_time_us"] = (settled - RESET) * 1e6
        out["lock_time_us"] = max(out["flag_time_us"], out["settled_time_us"])
    else:
        # not locked in the run, whose length is then the best figure it gives
        out["lock_time_us"] = (stop - RESET) * 1e6
    print(f"note: {tag}: start angle {phase:.4f}, "
          + ", ".join(f"{key} {value:.6g}" for key, value in out.items()), file=sys.stderr)
    return out


@dataclasses.dataclass
class SearchRead:
    time: float             # end of the read, s
    index: int              # read of its search, from 0
    band: int
    array: int
    fast: bool              # the logic's judgement: at or above 6.4 GHz


def search_reads(changes):
    """Every band search read of a run in order, from the probes of the logic: a read ends
    where read_done rises, and its index counts from the last entry into BAND_SEARCH."""
    entries = [time for time, state in model_run.bus_changes(changes, STATE_BITS)
               if state == BAND_SEARCH]
    reads = []
    for time in model_run.rises(changes, "read_done"):
        before = [entry for entry in entries if entry <= time]
        if not before:
            raise MeasureError(f"a search read ends at {time:.6g} s outside BAND_SEARCH")
        index = sum(1 for read in reads if read.time >= before[-1])
        reads.append(SearchRead(float(time), index, model_run.bus_at(changes, BAND_BITS, time),
                                model_run.bus_at(changes, ARRAY_BITS, time),
                                model_run.value_at(changes, "fast", time) == "1"))
    return reads


def read_tolerance_ghz(read):
    """One count of a read's window in VCO frequency."""
    cycles = model_fit.SEARCH_CYCLES if read.index < SHORT_READS else model_fit.BRACKET_CYCLES
    return SEARCH_COUNT_MHZ / 1000 * model_fit.BRACKET_CYCLES / cycles


def sign_errors(reads, mids, target=TARGET_GHZ):
    """Reads whose judgement differs from the sign of the band's true error at mid vctrl
    (mids, GHz by band), where that error exceeds one count of the read's window."""
    wrong = []
    for read in reads:
        if read.band not in mids or not math.isfinite(mids[read.band]):
            raise MeasureError(f"no finite mid-vctrl frequency for band {read.band}")
        error = mids[read.band] - target
        if abs(error) > read_tolerance_ghz(read) and (error > 0) != read.fast:
            wrong.append(read)
    return wrong


def band_mids(fit):
    """Every band's frequency at mid vctrl in the model's table, GHz."""
    return {band: model_fit.frequency(fit, band, fit.vdd / 2) for band in range(BANDS)}


def nearest_band(mids, target=TARGET_GHZ):
    """The band whose mid-vctrl frequency is nearest the target, the lower code of a tie."""
    if not mids or not all(math.isfinite(value) for value in mids.values()):
        raise MeasureError("no finite band frequencies to choose from")
    return min(sorted(mids), key=lambda band: abs(mids[band] - target))


def port_text(release, pins=PORT_PINS):
    """d_source file of the register port: reset held low until release, every other pin low."""
    idle = " ".join(["0s"] * (pins - 1))
    return f"0 0s {idle}\n{release + RELEASE_DELAY:.6e} 1s {idle}\n"


def final_flag(changes, name):
    return model_run.final_value(changes, name) == "1"


def run(bench):
    if not CTRL_LIBRARY.is_file() or not CTRL_DECK.is_file():
        raise SimError(f"{CTRL_LIBRARY} or {CTRL_DECK} is missing; run make model")
    fit, band, array, lock, bands = model_blocks.corner_fit(bench)
    model_run.prepare(bench, fit, f"Model values at {bench.corner}, from the cold start runs")
    shutil.copyfile(CTRL_LIBRARY, bench.dir / CTRL_LIBRARY.name)
    shutil.copyfile(CTRL_DECK, bench.dir / CTRL_DECK.name)
    (bench.dir / "port.txt").write_text(port_text(RESET))
    out = {"fit_band": band, "fit_array": array, "fit_vctrl_v": lock, "stress_v": bands.stress,
           "band_nearest": nearest_band(band_mids(fit))}

    made = []

    def run_at(phase, tag):
        figures = cold_run(bench, fit, phase, tag)
        made.append(figures)
        return figures

    runs = lead_and_lag(run_at)
    for name, figures in runs.items():
        for key, value in figures.items():
            out[f"{name}_{key}"] = value
    times = [runs["lead"]["lock_time_us"], runs["lag"]["lock_time_us"]]
    if not all(math.isfinite(time) for time in times):
        raise MeasureError(f"a cold start run gave no lock time: {times}")
    out["lock_time_us"] = max(times)

    # every run made is a search, kept for the lock time or not
    out["runs"] = len(made)
    out["search_reads"] = sum(figures["search_reads"] for figures in made)
    out["search_sign_errors"] = sum(figures["search_sign_errors"] for figures in made)
    print(f"note: {TOLERANCE_NOTE}")
    return out


def lead_and_lag(run_at):
    """The runs that closed the loop with the reference leading and lagging, from run_at(start
    angle, tag), which makes one power-on run and returns its figures."""
    # The start angle moves the search's count windows against the feedback edges as well, so
    # near a tie between two bands it can change the band kept or when it is kept, and a run on
    # another search path does not close where the angle says. A second run that misses its
    # side is aimed again from the first run, nearer zero, where the search more often takes
    # the first run's path, and then just short of half a period. Where two paths share the
    # circle, the other side can lie only near the angle at which the paths change, and the
    # first path reaches half a period there first. A run already made on the other side
    # serves as the second.
    start = START_ANGLE
    first = run_at(start, "coldstart_a")
    made = [first]
    if abs(first["closure_error_ps"]) * 1e-12 < PERIOD / 8:
        start = aim(start, first, sign(first))
        first = run_at(start, "coldstart_a_again")
        made.append(first)
    side = -sign(first)
    second = next((figures for figures in made if sign(figures) == side), None)
    for reach, tag in REACHES:
        if second is not None:
            break
        figures = run_at(aim(start, first, side, reach), tag)
        if sign(figures) == side:
            second = figures

    # Where every aimed run took a search path that closes on the first run's side, the start
    # angles around the circle are tried in turn, since each of them can take another path.
    for step in range(1, SCAN):
        if second is not None:
            break
        figures = run_at((start + 2 * math.pi * step / SCAN) % (2 * math.pi), f"coldstart_c{step}")
        if sign(figures) == side:
            second = figures
    if second is None:
        raise MeasureError("no run closed the loop with the reference on the other side")
    return {"lead": first, "lag": second} if sign(first) > 0 else {"lead": second, "lag": first}


def aim(phase, figures, side=None, reach=PERIOD / 4):
    """Resonator start angle that moves a run's error at closing to reach on the given side
    (the other side by default). A larger angle brings the feedback edges earlier."""
    side = -sign(figures) if side is None else side
    shift = side * reach - figures["closure_error_ps"] * 1e-12
    return (phase - 2 * math.pi * shift / PERIOD) % (2 * math.pi)


def sign(figures):
    """1 where the reference led the feedback clock when the loop closed, -1 where it lagged."""
    error = figures.get("closure_error_ps", float("nan"))
    if error != error:
        raise MeasureError("the loop never closed after the search")
    return 1 if error > 0 else -1
