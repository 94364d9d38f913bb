"""Spur bench: detector and pump at the zero-charge skew, ripple turned into the spur by the VCO gain."""

import numpy as np

from pictil import measure
from pictil.measure import MeasureError
from pictil.runner import FREF
from pictil.vco_bench import lock_point

HOLD = 10            # cycles held while the reference buffer's coupling settles
SEEK = 2             # pump cycles at the skew asked for before the two that place the next
SETTLE = 5           # pump cycles at the skew off the zero before its measured cycles
APPROACH = 4         # pump cycles at the estimated zero before its measured cycles
COUNT = 2            # measured cycles at each skew, an even count for div2's two states
EXTRA = 3            # further moves to the zero within a run while the last cycles miss it
OFFSET = 3e-12       # distance of the second skew from the zero
TRIES = 3            # runs allowed for the last cycles to land on the zero
MISS = 1e-12         # largest distance of the last cycles from the zero
BEFORE = 1.5e-9      # charge window about each reference edge
AFTER = 3.5e-9
EDGES = (-0.3e-9, 1.6e-9)


def charge_run(bench, vctrl, centre):
    """One run of the deck from the skew centre: for the skew a little off the zero and for
    each estimate of the zero that the deck moved to, the real skews and net charges of the
    measured cycles and the ripple over them, and the pump currents."""
    params = {"vc0": f"{vctrl:.4f}", "skew": f"{centre:.4e}", "offset": OFFSET, "hold": HOLD,
              "seek": SEEK, "settle": SETTLE, "approach": APPROACH, "count": COUNT,
              "extra": EXTRA, "miss": MISS, "before": BEFORE, "after": AFTER}
    found = bench.figures("spur.sp", params, ["iup_ua", "idn_ua", "cycle_1", "cycle_2"], "spur")
    data = bench.wave("spur.txt")
    if data.shape[1] != 12:
        raise MeasureError(f"spur.txt has {data.shape[1]} columns, 12 expected")
    t = data[:, 0]
    ref, fb, up, dn, vctrl_wave, current = data[:, 1::2].T
    period = 1 / FREF
    half = bench.vdd / 2
    refs = measure.crossings(t, ref, half, "rise")
    fbs = measure.crossings(t, fb, half, "rise")

    segments = []
    firsts = []
    while f"cycle_{len(firsts) + 1}" in found:
        firsts.append(found[f"cycle_{len(firsts) + 1}"])
    if len(firsts) > 2 + EXTRA:
        raise MeasureError(f"the deck measured {len(firsts)} skews, at most {2 + EXTRA} expected")
    for first in (int(round(cycle)) for cycle in firsts):
        edges = []
        for cycle in range(first, first + COUNT):
            begin = cycle * period
            inside = refs[(refs >= begin) & (refs < begin + period)]
            if inside.size != 1:
                raise MeasureError(f"cycle {cycle} has {inside.size} reference edges")
            edges.append(inside[0])
        edges = np.array(edges)
        skews = measure.phase_errors(edges, fbs, period)
        if skews.size != edges.size:
            raise MeasureError("a measured cycle has no feedback edge")
        segments.append({
            "skews": skews,
            "charges": measure.cycle_charges(t, current, edges, BEFORE, AFTER),
            "ripple": measure.tone(t, vctrl_wave, FREF, edges[0] - BEFORE,
                                   edges[0] - BEFORE + COUNT * period),
            "windows": [(edge + EDGES[0], edge + EDGES[1]) for edge in edges],
        })
    windows = [window for segment in segments for window in segment["windows"]]
    return {
        "segments": segments,
        "iup": found["iup_ua"] * 1e-6,
        "idn": found["idn_ua"] * 1e-6,
        "step": measure.largest_edge_step(t, (ref, fb, up, dn), half, windows),
    }


def run(bench):
    """The pump drives the filter and the VCO's varactor load at the lock vctrl, and the ripple
    at the zero-charge skew is turned into the spur with the VCO gain measured at the same
    corner."""
    out = {}
    band, vctrl, kvco = lock_point(bench)
    out["lock_band"], out["vctrl_v"], out["kvco_mhz_per_v"] = band, vctrl, kvco / 1e6
    out.update(zero_charge(bench, vctrl, kvco))
    return out


def zero_charge(bench, vctrl, kvco):
    """The lock point is the real reference-to-feedback skew at which the pump's net charge per
    cycle is zero. The pump's charge gain is the slope of a line through the measured cycles
    of all the deck's skews, and the zero lies that slope's way from the last skew, which must
    be within MISS of it."""
    out = {}

    # zero-charge skew, a new run about the last zero only when the deck's own moves ran out
    centre = 0.0
    for tries in range(1, TRIES + 1):
        result = charge_run(bench, vctrl, centre)
        segments = result["segments"]
        skews = np.concatenate([segment["skews"] for segment in segments])
        charges = np.concatenate([segment["charges"] for segment in segments])
        gain, _ = measure.charge_line(skews, charges)

        # the zero is taken from the last skew, so a bend of the line further out moves it little
        check = segments[-1]
        miss = abs(np.mean(check["charges"])) / gain
        zero = np.mean(check["skews"]) - np.mean(check["charges"]) / gain
        if miss <= MISS:
            break
        centre = zero
    else:
        raise MeasureError(f"the last cycles missed the zero-charge skew by {miss * 1e12:.2f} ps "
                           f"after {TRIES} runs")

    out["charge_runs"] = tries
    out["charge_skews"] = len(segments)
    out["lock_skew_ps"] = zero * 1e12
    out["static_offset_ps"] = abs(zero) * 1e12
    out["check_miss_ps"] = miss * 1e12
    out["qnet_fc"] = float(np.mean(check["charges"])) * 1e15
    out["charge_gain_fc_per_ps"] = gain * 1e3
    icp = (result["iup"] + result["idn"]) / 2
    out["icp_ua"] = icp * 1e6
    out["iup_ua"], out["idn_ua"] = result["iup"] * 1e6, result["idn"] * 1e6
    out["charge_gain_ratio"] = gain / icp
    out["edge_step_ps"] = result["step"] * 1e12
    out["ripple_mv"] = check["ripple"] * 1e3
    out["spur_dbc"] = measure.spur_dbc(check["ripple"], kvco, FREF)
    return out
