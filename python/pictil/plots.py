"""Tuning-curve, lock-transient, phase-noise and cold-start plots from the vco, loop, noise and
coldstart bench runs."""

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

from pictil import model_run, noise, spice  # noqa: E402
from pictil.measure import MeasureError  # noqa: E402
from pictil.spice import SimError  # noqa: E402

ROOT = spice.ROOT


def save(fig, out):
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)
    return fig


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


def tuning(corner, work, out, run):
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
    ax.set_title(f"VCO bands, schematic, {corner}\nbench.py vco --corner {corner}, {run}", fontsize=9)
    return save(fig, out)


def lock(corner, work, out, run):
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
                  f"make loop-long CORNER={corner}, {run}", fontsize=9)
    return save(fig, out)


NOISE_SOURCES = [("vco", "VCO"), ("pump", "pump, overlap only"), ("ref", "refbuf"),
                 ("lpf", "filter resistor"), ("bias", "bias"), ("divider", "ILFD and prescaler")]


def phase_noise(corner, work, out, run):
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
                 f"{corner}\nbench.py noise --corner {corner}, {run}", fontsize=9)
    return save(fig, out)


COLD_NODES = ("ref_clk", "fb", "lock", "cp_hold", "band4", "band3", "band2", "band1", "band0",
              "array2", "array1", "array0")
STATE_NODES = ("state2", "state1", "state0")
STATE_NAMES = {0: "start", 6: "survey", 1: "search", 2: "calibration", 3: "locking", 4: "locked",
               5: "fail"}
FEEDBACK_RATIO = 32        # VCO cycles a feedback cycle
AVERAGED = 16              # feedback cycles in each point of the frequency trace


def code_steps(changes, bits):
    """A code from its bits, most significant first: change times and the code from each on."""
    levels, steps, codes = dict.fromkeys(bits, "0"), [], []
    for time, bit, value in sorted((time, bit, value) for bit in bits for time, value in changes[bit]):
        if value not in "01":
            raise SystemExit(f"{bit} is {value} at {time * 1e6:.3f} us")
        levels[bit] = value
        if not steps or steps[-1] != time:
            steps.append(time)
            codes.append(0)
        codes[-1] = int("".join(levels[name] for name in bits), 2)
    return np.array(steps), np.array(codes)


def read_coldstart(work):
    """The logic's record of a coldstart bench run: edges, codes and flags, with times from the
    release of power-on reset, and the tag of the run that wrote it."""
    work = pathlib.Path(work)
    try:
        changes = model_run.read_vcd(work / "coldstart.vcd")
        release = float((work / "port.txt").read_text().splitlines()[1].split()[0])
    except (SimError, MeasureError, OSError, IndexError, ValueError) as exc:
        raise SystemExit(f"{work} holds no readable coldstart.vcd and port.txt: {exc}") from exc
    missing = [name for name in COLD_NODES if name not in changes]
    if missing:
        raise SystemExit(f"coldstart.vcd in {work} lacks {', '.join(missing)}")
    tag = re.sub(r"_\d+\.log$", "", latest(work, "coldstart_*.log")[-1].name)
    ref = model_run.rises(changes, "ref_clk") - release
    fb = model_run.rises(changes, "fb") - release
    if len(ref) < 2 or len(fb) <= AVERAGED:
        raise SystemExit(f"coldstart.vcd in {work} holds too few reference or feedback edges")
    closed = [time - release for time, value in changes["cp_hold"] if value == "0" and time > release]
    locks = model_run.rises(changes, "lock") - release
    locked = locks.size and model_run.final_value(changes, "lock") == "1"
    band_steps, bands = code_steps(changes, COLD_NODES[4:9])
    array_steps, arrays = code_steps(changes, COLD_NODES[9:])
    state_steps, states = code_steps(changes, STATE_NODES) if all(
        name in changes for name in STATE_NODES) else (np.array([]), np.array([]))
    return {"tag": tag, "ref": ref, "fb": fb, "band": (band_steps - release, bands),
            "array": (array_steps - release, arrays), "state": (state_steps - release, states),
            "closed": closed[0] if closed else None,
            "lock": float(locks[-1]) if locked else None}


def state_marks(steps, states):
    """The first time after reset of each new state of the sequencer, with its name."""
    marks = []
    for time, state in zip(steps, states):
        name = STATE_NAMES.get(int(state))
        if time >= 0 and name and (not marks or marks[-1][1] != name):
            marks.append((max(float(time), 0.0), name))
    return marks


def feedback_ghz(fb):
    """32 times the feedback rate, over groups of AVERAGED cycles: (middle times, GHz)."""
    count = (len(fb) - 1) // AVERAGED
    starts, ends = fb[:count * AVERAGED:AVERAGED], fb[AVERAGED:count * AVERAGED + 1:AVERAGED]
    return (starts + ends) / 2, FEEDBACK_RATIO * AVERAGED / (ends - starts) / 1e9


def phase_errors(ref, fb, start):
    """Each feedback edge after start less its nearest reference edge."""
    edges = fb[fb > start]
    index = np.clip(np.searchsorted(ref, edges), 1, len(ref) - 1)
    before, after = ref[index - 1], ref[index]
    nearest = np.where(edges - before < after - edges, before, after)
    return edges, edges - nearest


def coldstart(corner, work, out, run):
    record = read_coldstart(work)
    fig, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 5.6), dpi=90, sharex=True,
                                              gridspec_kw={"height_ratios": [3, 2, 2]})
    times, ghz = feedback_ghz(record["fb"])
    top.plot(1e6 * times, ghz, lw=0.8, color="tab:blue")
    top.axhline(6.4, color="0.6", lw=0.8, ls="--")
    top.set_ylabel("32 x fb rate (GHz)")

    end = record["fb"][-1]
    # band in the upper half of the panel, array in the lower
    for name, colour, axis, limits, ticks in (
            ("band", "tab:red", middle, (-34, 33), [0, 8, 16, 24, 31]),
            ("array", "tab:green", middle.twinx(), (-0.5, 15), [0, 2, 4, 6])):
        steps, codes = record[name]
        axis.step(1e6 * np.append(steps, end), np.append(codes, codes[-1]), where="post",
                  color=colour, lw=1.1)
        axis.set_ylim(*limits)
        axis.set_yticks(ticks)
        axis.set_ylabel(name, color=colour)

    if record["closed"] is not None:
        edges, errors = phase_errors(record["ref"], record["fb"], record["closed"])
        bottom.plot(1e6 * edges, 1e9 * errors, lw=0.6, color="tab:purple")
    bottom.axhline(0, color="0.6", lw=0.8)
    bottom.set_ylabel("fb - ref (ns)")
    bottom.set_xlabel("time from the release of power-on reset (us)")

    # phases of the start, from the logic's state where the run recorded it
    marks = state_marks(*record["state"])
    if not marks:
        marks = [(0.0, "band search"), (record["closed"], "calibration, locking"),
                 (record["lock"], "locked")]
        marks = [(time, words) for time, words in marks if time is not None]
    for (time, words), (after, _) in zip(marks, marks[1:] + [(end, "")]):
        top.text(1e6 * (time + after) / 2, 0.04, words, transform=top.get_xaxis_transform(),
                 ha="center", fontsize=7, color="0.3")
        for axis in (top, middle, bottom):
            if time > 0:
                axis.axvline(1e6 * time, color="0.4", lw=0.8, ls=":")
    lock = f"lock at {1e6 * record['lock']:.2f} us" if record["lock"] is not None else "no lock"
    top.set_title(f"Cold start, model with the logic through d_cosim, {corner}, run {record['tag']}, "
                  f"{lock}\nbench.py coldstart --corner {corner}, {run}", fontsize=9)
    return save(fig, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vco", help="work folder of a vco bench run (default build/bench/vco/CORNER/work)")
    parser.add_argument("--loop", help="work folder of a loop-long run (default build/loop_long/CORNER/work)")
    parser.add_argument("--noise", help="work folder of a noise bench run "
                        "(default build/sim/noise/spec/noise/CORNER/work)")
    parser.add_argument("--coldstart", help="work folder of a coldstart bench run "
                        "(default build/signoff/pictil/spec/coldstart/CORNER/work)")
    parser.add_argument("--run", help="the signoff run of the vco, noise and coldstart folders, for "
                        "example 'clean-clone CI run of commit c3c409e', named in their titles")
    parser.add_argument("--lock-run", help="the make loop-long run of the loop folder, for example "
                        "'run on the tree of commit 655f770', named in its title")
    parser.add_argument("--out", default=str(ROOT / "doc/plots"))
    parser.add_argument("--only", choices=("tuning", "lock", "noise", "coldstart"),
                        help="make one plot")
    args = parser.parse_args(argv)
    if args.only != "lock" and not args.run:
        parser.error("name the signoff run with --run")
    if args.only in (None, "lock") and not args.lock_run:
        parser.error("name the loop-long run with --lock-run")
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    vco = pathlib.Path(args.vco or ROOT / "build/bench/vco" / args.corner / "work")
    loop = pathlib.Path(args.loop or ROOT / "build/loop_long" / args.corner / "work")
    spectra = pathlib.Path(args.noise or ROOT / "build/sim/noise/spec/noise" / args.corner / "work")
    cold = pathlib.Path(args.coldstart
                        or ROOT / "build/signoff/pictil/spec/coldstart" / args.corner / "work")
    if args.only in (None, "tuning"):
        tuning(args.corner, vco, out / f"tuning_{args.corner}.png", args.run)
    if args.only in (None, "lock"):
        lock(args.corner, loop, out / f"lock_{args.corner}.png", args.lock_run)
    if args.only in (None, "noise"):
        phase_noise(args.corner, spectra, out / f"phase_noise_{args.corner}.png", args.run)
    if args.only in (None, "coldstart"):
        coldstart(args.corner, cold, out / f"coldstart_{args.corner}.png", args.run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
