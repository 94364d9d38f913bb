"""Tuning-curve, lock-transient and phase-noise plots from the vco, loop and noise bench runs."""

import argparse
import json
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from pictil import noise, spice  # noqa: E402

ROOT = spice.ROOT


def latest(folder, pattern):
    paths = sorted(folder.glob(pattern), key=lambda p: int(re.findall(r"_(\d+)\.log$", p.name)[0]))
    if not paths:
        raise SystemExit(f"no {pattern} in {folder}: run the bench first")
    return paths


def read_table(path):
    if not path.is_file():
        raise SystemExit(f"no {path.name} in {path.parent}: run the vco bench first")
    data = np.genfromtxt(path, delimiter=",", names=True)
    if data.size == 0 or not np.all(np.isfinite(data.view((float, len(data.dtype.names))))):
        raise SystemExit(f"{path} is empty or garbled")
    return np.atleast_1d(data)


def tuning(corner, work, out):
    bands = read_table(work / "vco_bands.csv")
    curves = read_table(work / "vco_curves.csv")
    vdd = spice.CORNERS[corner]["vdd"]
    if len(bands) != 32:
        raise SystemExit(f"vco_bands.csv holds {len(bands)} bands, not 32")
    fig, ax = plt.subplots(figsize=(6, 4), dpi=90)
    for row in bands:
        ax.plot([0.3, vdd / 2, vdd - 0.3], [row["low_ghz"], row["mid_ghz"], row["high_ghz"]],
                color="tab:blue", lw=0.8)
    for code in np.unique(curves["band"]):
        points = curves[curves["band"] == code]
        lock_band = len(points) > 3
        ax.plot(points["vctrl_v"], points["freq_ghz"], color="tab:red" if lock_band else "tab:gray",
                lw=1.2 if lock_band else 0.8, ls="-" if lock_band else "--")
    ax.axhspan(6.25, 6.55, color="0.9", zorder=0)
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title(f"VCO bands, schematic, {corner} (bench.py vco --corner {corner})", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)


def lock(corner, work, out):
    record_path = work / "loop_record.json"
    if not record_path.is_file():
        raise SystemExit(f"no loop_record.json in {work}: run make loop-long first")
    record = json.loads(record_path.read_text())
    data = np.loadtxt(work / "loop.txt")
    t, vctrl, zero = data[:, 0], data[:, 7], data[:, 9]
    edges = np.array(record["ref_edges_s"])
    errors = np.array(record["phase_errors_s"])
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=90, sharex=True)
    top.plot(1e9 * edges, 1e12 * errors, "o-", ms=3)
    top.axhline(0, color="0.6", lw=0.8)
    top.set_ylabel("fb - ref (ps)")
    bottom.plot(1e9 * t, vctrl, lw=0.5, color="tab:blue", label="vctrl")
    bottom.plot(1e9 * t, zero, lw=1.2, color="tab:orange", label="filter zero node")
    bottom.axvline(1e9 * record["hold_s"], color="0.6", lw=0.8)
    bottom.legend(fontsize=7, loc="upper right")
    bottom.set_ylabel("volts")
    bottom.set_xlabel("time (ns)")
    top.set_title(f"Transistor loop, {record['cycles']} cycles from a "
                  f"{1e12 * record['step_s']:.0f} ps step, schematic, {corner}\n"
                  f"make loop-long CORNER={corner}", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)


NOISE_SOURCES = [("vco", "VCO"), ("pump", "pump, overlap only"), ("ref", "refbuf"),
                 ("lpf", "filter resistor"), ("bias", "bias"), ("divider", "ILFD and prescaler")]


def phase_noise(corner, work, out):
    path = work / "noise_budget.csv"
    if not path.is_file():
        raise SystemExit(f"no noise_budget.csv in {work}: run the noise bench first")
    data = read_table(path)
    offset = data["offset_hz"]
    total = 2 * 10 ** (data["total"] / 10)
    ps = 1e12 * noise.jitter(offset, total, 6.4e9)
    fig, ax = plt.subplots(figsize=(6, 4), dpi=90)
    for name, label in NOISE_SOURCES:
        ax.semilogx(offset, data[name], lw=1, label=label)
    ax.semilogx(offset, data["total"], color="k", lw=1.8, label=f"total, {ps:.2f} ps rms")
    ax.semilogx(offset, data["vco_free"], color="0.6", lw=0.8, ls="--", label="VCO free-running")
    ax.set_xlim(offset[0], offset[-1])
    ax.set_ylim(-190, -70)
    ax.grid(True, which="both", color="0.9", lw=0.5)
    ax.legend(fontsize=7, loc="upper right")
    ax.set_xlabel("offset from 6.4 GHz (Hz)")
    ax.set_ylabel("phase noise (dBc/Hz)")
    ax.set_title(f"Phase noise by source, estimate from schematic .noise, ISF and model loop, "
                 f"{corner}\nsignoff sim signoff/pictil.toml noise --corner {corner}", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vco", help="work folder of a vco bench run (default build/bench/vco/CORNER/work)")
    parser.add_argument("--loop", help="work folder of a loop-long run (default build/loop_long/CORNER/work)")
    parser.add_argument("--noise", help="work folder of a noise bench run "
                        "(default build/sim/noise/spec/noise/CORNER/work)")
    parser.add_argument("--out", default=str(ROOT / "doc/plots"))
    parser.add_argument("--only", choices=("tuning", "lock", "noise"), help="make one plot")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    vco = pathlib.Path(args.vco or ROOT / "build/bench/vco" / args.corner / "work")
    loop = pathlib.Path(args.loop or ROOT / "build/loop_long" / args.corner / "work")
    spectra = pathlib.Path(args.noise or ROOT / "build/sim/noise/spec/noise" / args.corner / "work")
    if args.only in (None, "tuning"):
        tuning(args.corner, vco, out / f"tuning_{args.corner}.png")
    if args.only in (None, "lock"):
        lock(args.corner, loop, out / f"lock_{args.corner}.png")
    if args.only in (None, "noise"):
        phase_noise(args.corner, spectra, out / f"phase_noise_{args.corner}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
