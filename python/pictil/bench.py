"""PICTIL benches for signoff: one mode for each bench of signoff/pictil.toml."""

import argparse
import importlib
import pathlib
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from pictil.measure import MeasureError  # noqa: E402
from pictil.runner import Bench  # noqa: E402
from pictil.spice import SimError  # noqa: E402

MODES = {
    "vco": "pictil.vco_bench",
    "ilfd": "pictil.ilfd_bench",
    "ilfd_core": "pictil.ilfd_core_bench",
    "spur": "pictil.spur_bench",
    "loop": "pictil.loop_bench",
    "logic": "pictil.logic_bench",
    "model": "pictil.model_bench",
    "coldstart": "pictil.coldstart_bench",
    "noise": "pictil.noise_bench",
    "outbuf": "pictil.outbuf_bench",
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("mode", choices=sorted(MODES))
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--out", help="run folder outside signoff")
    args = parser.parse_args(argv)
    try:
        bench = Bench(args.mode, args.corner, args.out)
        figures = importlib.import_module(MODES[args.mode]).run(bench)
    except (SimError, MeasureError, KeyError, ValueError) as exc:
        print(f"error: {args.mode}: {exc}", file=sys.stderr)
        return 1
    figures["bench_runs"] = bench.runs
    figures["bench_minutes"] = (time.time() - bench.started) / 60
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
