"""ILFD core bench: the core's locked span behind the VCO buffer's output resistance."""

import re
import sys

from pictil import ilfd_bench as ilfd
from pictil import measure
from pictil.measure import MeasureError
from pictil.runner import ROOT, TARGET_GHZ

COVER_GHZ = (6.25, 6.55)
AROUND = ("vco", "vcobuf", "outbuf", "prescaler", "bias")   # cells besides the core
TEST_OHM = 400.0           # differential test load on the buffer
PROBE_OHM = 293.1          # nominal resistance of the deck's rppd probe, 2 um by 2 um
BUFFER_NS = 6.0
WINDOW_NS = 3.0


def complete_cells(bench):
    """Add to the run folder's netlist the schematics of the cells around the core that it
    lacks. A configuration of the core alone supplies the core only."""
    path = bench.dir / "cells.spice"
    text = path.read_text()
    defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}
    extra = [(ROOT / "circuits" / f"{cell}.spice").read_text()
             for cell in AROUND if cell not in defined]
    if extra:
        path.write_text(text + "\n" + "\n".join(extra))


def least_vco_swing(bench, seen):
    """Least VCO swing over the bands nearest 6.25 and 6.55 GHz, the ends of the range that
    the loop can use, at vctrl 0 V, vdd/2 and vdd."""
    for target in COVER_GHZ:
        band = ilfd.nearest_band(bench, seen, target)
        for vctrl in (0.0, bench.vdd):
            ilfd.vco_point(bench, band, vctrl, seen)
    return min(amp for _, amp in seen.values())


def buffer_output(bench, swing):
    """Differential output amplitude of vcobuf with outbuf on it, driven at the VCO swing,
    and its differential output resistance from the drop under a kit test resistor.
    Returns (amplitude V, resistance ohm, output level V, kit resistor scale)."""
    found = {}
    for rtest in (0.0, TEST_OHM):
        params = {"part": 0, "vin": f"{swing:.5f}", "rtest": rtest,
                  "tstop": f"{BUFFER_NS * 1e-9:.3e}", "kres": 1}
        if rtest:
            params["kres"] = f"{found[0.0][2]:.5f}"
        figures = bench.figures("ilfd_core.sp", params, ["probe_ohm", "level_v"], "buffer")
        data = bench.wave("buffer.txt")
        stop = BUFFER_NS * 1e-9
        amp = measure.tone(data[:, 0], data[:, 1], 6.4e9, stop - WINDOW_NS * 1e-9, stop)
        found[rtest] = (amp, figures["level_v"], figures["probe_ohm"] / PROBE_OHM)
    (open_amp, level, scale), (loaded_amp, _, _) = found[0.0], found[TEST_OHM]
    if not 0 < loaded_amp < open_amp:
        raise MeasureError(f"buffer swing {open_amp:.4f} V unloaded, {loaded_amp:.4f} V loaded")
    return open_amp, TEST_OHM * (open_amp / loaded_amp - 1), level, scale


def cover_margin(low, high):
    """Least distance in MHz by which a span (GHz) reaches beyond the cover range."""
    return 1000 * min(COVER_GHZ[0] - low, high - COVER_GHZ[1])


def run(bench):
    out, runs, seen = {}, [], {}
    complete_cells(bench)

    # BUFFER AT THE LEAST VCO SWING
    swing = least_vco_swing(bench, seen)
    amp, resistance, level, scale = buffer_output(bench, swing)
    out["vco_swing_v"], out["buffer_amp_v"], out["buffer_ohm"] = swing, amp, resistance
    source = ilfd.Source("ilfd_core.sp", {"part": 1, "rsrc": f"{resistance / 2:.2f}",
                                          "kres": f"{scale:.5f}"}, f"{level:.5f}",
                         ("xilfd",), ("ilfd_core",))

    # CORE ALONE ACROSS THE ARRAY
    centres = ilfd.free_running(bench, runs=runs, source=source)
    home = min(centres, key=lambda code: abs(centres[code] + ilfd.PULL_GHZ - TARGET_GHZ))
    walk = ilfd.chain_walk(bench, amp / 2, centres, home, runs=runs, source=source,
                           home_ramps=False)
    span = {}
    searches = [walk[side][0][-1] for side in (-1, 1) if walk[side][1] is None]
    ilfd.decide(bench, searches, amp / 2, runs=runs, source=source)
    for side in (1, -1):
        found, broken, end_code = walk[side]
        if broken is None:
            span[side] = found[-1].edge
            continue
        print(f"note: array codes {broken[0]} and {broken[1]} did not both hold at their "
              "midpoint, so the span ends at the first", file=sys.stderr)
        edges = ilfd.lock_edges(bench, end_code, amp / 2, centres[end_code], runs=runs,
                                source=source)
        span[side] = edges[1] if side > 0 else edges[0]
    if not span[-1] <= TARGET_GHZ <= span[1]:
        print(f"note: the walked span does not hold {TARGET_GHZ} GHz", file=sys.stderr)
    out["low_ghz"], out["high_ghz"] = span[-1], span[1]
    out["cover_margin_mhz"] = cover_margin(span[-1], span[1])
    out["stress_v"] = max(found["stress_v"] for found in runs)
    return out
