"""Lock range of the array codes about the mapped code of the lock band, against that band."""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from pictil import ilfd_bench, model_fit  # noqa: E402
from pictil.measure import MeasureError  # noqa: E402
from pictil.runner import ARRAYS, Bench  # noqa: E402
from pictil.spice import SimError  # noqa: E402
from pictil.vco_bench import lock_band  # noqa: E402


def band_points(bench, band):
    """Frequency (GHz) of the band at vctrl 0 V, vdd/2 and vdd, and the least swing (V)."""
    seen = {}
    points = [ilfd_bench.vco_point(bench, band, vctrl, seen)
              for vctrl in (0.0, bench.vdd / 2, bench.vdd)]
    return [freq for freq, _ in points], min(amp for _, amp in points)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="schematic run at this corner (else signoff's netlist)")
    parser.add_argument("--out", help="run folder")
    parser.add_argument("--band", type=int, help="lock band (else the VCO deck's search)")
    parser.add_argument("--codes", help="comma-separated array codes (else mapped -2 to +1)")
    args = parser.parse_args(argv)
    try:
        bench = Bench("ilfd_codes", args.corner, args.out)
        band = lock_band(bench) if args.band is None else args.band
        (low, mid, high), swing = band_points(bench, band)
        home = model_fit.array_home(band)
        codes = ([int(code) for code in args.codes.split(",")] if args.codes else
                 [code for code in range(home - 2, home + 2) if 0 <= code < ARRAYS])
        print(f"band = {band}")
        print(f"band_low_ghz = {low:.5f}")
        print(f"band_mid_ghz = {mid:.5f}")
        print(f"band_high_ghz = {high:.5f}")
        print(f"swing_v = {swing:.5f}")
        print(f"home = {home}")
        centres = ilfd_bench.free_running(bench)
        for code in range(ARRAYS):
            print(f"free{code}_ghz = {centres[code]:.5f}")
        sys.stdout.flush()

        for code in codes:
            started = ilfd_bench.acquires(bench, code, mid, swing)
            inside = mid if started else centres[code]
            edges = ilfd_bench.lock_edges(bench, code, swing, inside)
            below, above = low - edges[0], edges[1] - high
            print(f"code{code}_starts_at_mid = {int(started)}")
            print(f"code{code}_low_ghz = {edges[0]:.5f}")
            print(f"code{code}_high_ghz = {edges[1]:.5f}")
            print(f"code{code}_margin_mhz = {1000 * min(below, above):.1f}")
            print(f"code{code}_below_mhz = {1000 * below:.1f}")
            print(f"code{code}_above_mhz = {1000 * above:.1f}")
            sys.stdout.flush()
    except (SimError, MeasureError) as exc:
        print(f"error: ilfd_codes: {exc}", file=sys.stderr)
        return 1
    print(f"bench_runs = {bench.runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
