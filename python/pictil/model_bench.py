"""Model bench: block runs, fit, loop gain over the search error, and the settling run."""

import math
import sys

from pictil import model_blocks, model_fit, model_run
from pictil.measure import MeasureError

STEP = 200e-12
CENTRE_MHZ = 4.0            # the specification's bandwidth


def worst_bandwidth(values):
    """The bandwidth farthest from the specification's 4 MHz, the lower of two equally far."""
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError(f"no finite bandwidth to choose from: {values}")
    return max(sorted(values), key=lambda value: abs(value - CENTRE_MHZ))


def search_points(fit, band, mids, lock):
    """vctrl at the lock point and where the band meets its vmid frequency less and plus the
    search error; a band that never gets there is taken at its measured end."""
    error = model_fit.search_error_ghz(mids, band)
    points = {"lock": lock}
    for name, ghz in (("low", mids[band] - error), ("high", mids[band] + error)):
        vctrl = model_fit.vctrl_at(fit, band, ghz)
        if vctrl is None:
            volts = fit.bands[band][0]
            vctrl = float(min(volts) if name == "low" else max(volts))
            fit.notes.append(f"band {band} never reaches {ghz:.4f} GHz; taken at {vctrl} V")
        points[name] = vctrl
    return points, error


def run(bench):
    out = {}
    fit, band, array, lock, bands = model_blocks.corner_fit(bench)
    fit.notes.append(f"band {band} locks at vctrl {lock:.4f} V")
    model_run.prepare(bench, fit, f"Model values at {bench.corner}, from the model bench's runs")
    out["lock_band"], out["lock_array"], out["lock_vctrl_v"] = band, array, lock
    out["icp_ua"] = model_fit.pump_current(fit, 3, lock) * 1e6
    out["r1_kohm"], out["c1_pf"], out["c2_pf"] = fit.r1 / 1e3, fit.c1 * 1e12, fit.c2 * 1e12
    low, high = fit.ilfd[array]
    out["ilfd_low_ghz"], out["ilfd_high_ghz"] = low, high

    # loop gain at the lock point and at both ends of the search error
    points, error = search_points(fit, band, bands.mids, lock)
    out["search_error_mhz"] = error * 1000
    widths, margins = [], []
    for name, vctrl in points.items():
        width, margin = model_run.loop_gain(bench, fit, band, array, vctrl)
        out[f"kvco_{name}_mhz_per_v"] = model_fit.gain(fit, band, vctrl) / 1e6
        out[f"bandwidth_{name}_mhz"], out[f"phase_margin_{name}_deg"] = width, margin
        widths.append(width)
        margins.append(margin)
    out["bandwidth_mhz"] = worst_bandwidth(widths)
    out["phase_margin_deg"] = min(margins)

    # settling from a phase step at the lock point
    # A loop that loses a feedback edge has no settling figures, so their rows fail for want of
    # a value while the loop gain above is still printed.
    out["stress_v"] = bands.stress
    start = model_fit.frequency(fit, band, lock) * 1e9
    try:
        settle = model_run.step_run(bench, fit, band, array, lock, start, STEP,
                                    model_run.SETTLE_CYCLES, tag="model_settle")
    except MeasureError as exc:
        print(f"note: settling run: {exc}; no settling figure is printed", file=sys.stderr)
    else:
        out["settle_count_error"] = model_run.settle_count_error(settle)
        out["settle_residual_ps"] = model_run.settle_residual(settle.errors) * 1e12
        out["settle_final_ps"] = settle.errors[-1] * 1e12
        out["settle_peak_ps"] = float(abs(settle.errors).max()) * 1e12
    for note in fit.notes:
        print(f"note: {note}")
    return out
