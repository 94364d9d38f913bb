"""Cold start bench: the fitted model with the logic through d_cosim, from power-on to lock."""

import math
import shutil
import sys

import numpy as np

from pictil import measure, model_blocks, model_run
from pictil.measure import MeasureError
from pictil.runner import FREF, ROOT
from pictil.spice import SimError

CTRL_LIBRARY = ROOT / "build/ctrl/pictil_ctrl_model.so"
CTRL_DECK = ROOT / "model/ctrl/pictil_ctrl.sp"
RESET = 200e-9              # release of power-on reset
RELEASE_DELAY = 6e-12       # rst_n rises this long after RESET
PORT_PINS = 14              # rst_n, sel, write, addr and wdata
SHORT = 43e-6               # first run length, which holds a lock at 36.6 us for HELD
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
           (PERIOD / 32, "coldstart_b_nearest")]
SCAN = 8                  # evenly spaced start angles, once every aimed run has missed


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


def port_text(release, pins=PORT_PINS):
    """d_source file of the register port: reset held low until release, every other pin low."""
    idle = " ".join(["0s"] * (pins - 1))
    return f"0 0s {idle}\n{release + RELEASE_DELAY:.6e} 1s {idle}\n"


def final_flag(changes, name):
    return model_run.final_value(changes, name) == "1"


def run(bench):
    if not CTRL_LIBRARY.is_file() or not CTRL_DECK.is_file():
        raise SimError(f"{CTRL_LIBRARY} or {CTRL_DECK} is missing; run make model")
    fit, band, array, lock, bands = model_blocks.corner_fit(bench, search_codes=True)
    model_run.prepare(bench, fit, f"Model values at {bench.corner}, from the cold start runs")
    shutil.copyfile(CTRL_LIBRARY, bench.dir / CTRL_LIBRARY.name)
    shutil.copyfile(CTRL_DECK, bench.dir / CTRL_DECK.name)
    (bench.dir / "port.txt").write_text(port_text(RESET))
    out = {"fit_band": band, "fit_array": array, "fit_vctrl_v": lock, "stress_v": bands.stress}

    runs = lead_and_lag(lambda phase, tag: cold_run(bench, fit, phase, tag))
    for name, figures in runs.items():
        for key, value in figures.items():
            out[f"{name}_{key}"] = value
    times = [runs["lead"]["lock_time_us"], runs["lag"]["lock_time_us"]]
    if not all(math.isfinite(time) for time in times):
        raise MeasureError(f"a cold start run gave no lock time: {times}")
    out["lock_time_us"] = max(times)
    return out


def lead_and_lag(run_at):
    """The runs that closed the loop with the reference leading and lagging, from run_at(start
    angle, tag), which makes one power-on run and returns its figures."""
    # The start angle moves the search's count windows against the feedback edges as well, so
    # near a tie between two bands it can change the band kept or when it is kept, and a run on
    # another search path does not close where the angle says. A second run that misses its
    # side is aimed again from the first run, nearer zero, where the search more often takes
    # the first run's path. A run already made on the other side serves as the second.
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
