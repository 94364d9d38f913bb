"""Split of the spur bench's static offset under mismatch, with one device group at a time."""

import argparse
import concurrent.futures
import csv
import pathlib
import re
import shutil
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from pictil import runner, spice, spur_bench  # noqa: E402
from pictil.measure import MeasureError  # noqa: E402
from pictil.spice import SimError  # noqa: E402
from pictil.vco_bench import lock_point  # noqa: E402

MISMATCH_LIBS = {
    "cornerMOSlv.lib": ("mos_{process}_mismatch", "sg13g2_moslv_mod_mismatch.lib"),
    "cornerMOShv.lib": ("mos_{process}_mismatch", "sg13g2_moshv_mod_mismatch.lib"),
    "cornerRES.lib": ("res_{res}_mismatch", "resistors_mod_mismatch.lib"),
    "cornerCAP.lib": ("cap_{cap}_mismatch", "capacitors_mod_mismatch.lib"),
    "cornerHBT.lib": ("hbt_{hbt}_mismatch", "sg13g2_hbt_mod_mismatch.lib"),
}
SWITCH = re.compile(r"\b(agauss|gauss)\(([^,()]+),\s*([^,]+?),\s*\(mm_ok != 1 \? 0 : 1\)\)")
INSIDE = ("pfd", "cp")

# DEVICE GROUPS
# Instance names in pfd and cp. Whatever no group names in those two cells is "other", and
# every other cell with the bench's own devices is "outside".
GROUPS = {
    "sources": {"cp": r"x(pu|nd)(c?\d?)$"},
    "replica": {"cp": r"x(m[np]c?\d?|ms[np]|crep)$"},
    "amplifier": {"cp": r"x(ant|an\d|apm\d|apt|ap\d|anm\d|amp\w*)$"},
    "drivers": {"cp": r"x(s[pn][vd]|h[ud][vd]|[pn][ud][vd]|f[ud][vd]|k[pn][ud][vd]|[pn]o[ud][vd]|"
                      r"hnor|hinv|drv\w*)$"},
    "flops": {"pfd": r"x([pn][ud](a\d?|q\d?|o|k\d)|[pn]r[12sd]|nr[12]|[pn]a[12]|cd|r\w*)$"},
    "outputs": {"pfd": r"x([pn][ud]([xbtc]|s\d)|out\w*)$"},
}
ORDER = ["all", "none", *GROUPS, "other", "outside"]


def switchable_libs(folder):
    """Copies of the kit's corner and mismatch libraries in which mm_ok=0 drops a device's
    deviation but still draws it.

    The kit skips the draw of a device with mm_ok=0, which shifts every later device onto
    another device's numbers. Here every device draws as in the kit, so each group keeps the
    deviations that it has in signoff's sample of the same seed."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    devices = set()
    for corner_lib, (_, module) in MISMATCH_LIBS.items():
        text = (spice.MODELS / module).read_text(encoding="latin-1")
        if text.count("(mm_ok != 1 ? 0 : 1)") != len(SWITCH.findall(text)):
            raise SimError(f"{module}: a mismatch switch of an unknown form")
        text = SWITCH.sub(lambda m: f"({m[2]} + (mm_ok != 1 ? 0 : 1)*({m[1]}({m[2]}, {m[3]}, 1)"
                                    f" - ({m[2]})))", text)
        (folder / module).write_text(text, encoding="latin-1")
        for block in re.split(r"(?im)^\.ends\b", text):
            found = re.search(r"(?im)^\.subckt\s+(\S+)", block)
            if found and "mm_ok" in block:
                devices.add(found[1].lower())

        lib = (spice.MODELS / corner_lib).read_text(encoding="latin-1")
        lib = re.sub(r"(?im)^(\s*\.include\s+)(\S+)",
                     lambda m: m[1] + str(folder / m[2] if m[2] == module else spice.MODELS / m[2]),
                     lib)
        (folder / corner_lib).write_text(lib, encoding="latin-1")
    return devices


def sample_header(folder, corner, seed):
    """Signoff's header of a mismatch sample, with the corner libraries from folder."""
    c = spice.CORNERS[corner]
    lines = [f"* {corner} sample {seed}"]
    for corner_lib, (section, _) in MISMATCH_LIBS.items():
        lines.append(f".lib {pathlib.Path(folder) / corner_lib} {section.format(**c)}")
    lines += [f".lib {spice.MODELS / 'cornerDIO.lib'} dio_{c['process']}",
              f".include {spice.MODELS / 'sg13g2_bondpad.lib'}",
              f".option seed={seed} ",
              f".temp {c['temp']:g}",
              f".param vdd={c['vdd']:g}"]
    return "\n".join(lines) + "\n"


def model_of(line):
    """Instance name and model of an instance line, or None."""
    body = re.split(r"[$;]", line, maxsplit=1)[0].split()
    if not body or not body[0].lower().startswith("x"):
        return None
    plain = [token for token in body[1:] if "=" not in token]
    if not plain:
        return None
    return body[0].lower(), plain[-1].lower()


def member(group, cell, name):
    """Whether instance name of cell belongs to group."""
    if group == "all":
        return True
    if group == "none":
        return False
    if cell not in INSIDE:
        return group == "outside"
    if group == "outside":
        return False
    if group == "other":
        return not any(member(other, cell, name) for other in GROUPS)
    pattern = GROUPS[group].get(cell)
    return bool(pattern and re.match(pattern, name))


def switch_lines(lines, cell, group, devices, stdcells):
    """Lines of one cell body (or a bench's top level, cell None) with the deviations of every
    device outside group turned off. A kit cell instance is renamed to a copy whose devices
    are all off."""
    out = []
    for line in lines:
        found = model_of(line)
        if found is None or member(group, cell, found[0]):
            out.append(line)
            continue
        name, model = found
        if model in devices:
            cut = re.search(r"[$;]", line)
            cut = cut.start() if cut else len(line)
            out.append(line[:cut].rstrip() + " mm_ok=0" + (" " + line[cut:] if cut < len(line) else ""))
        elif model in stdcells:
            out.append(re.sub(rf"\b{re.escape(model)}\b", model + "_mm0", line, count=1,
                              flags=re.I))
        else:
            out.append(line)
    return out


def switch_netlist(text, group, devices, stdcells):
    """A cells netlist with only group's deviations left on, and the kit cells' off copies."""
    out, cell = [], None
    for line in text.splitlines():
        head = re.match(r"(?i)\s*\.subckt\s+(\S+)", line)
        if head:
            cell = head[1].lower()
            out.append(line)
        elif re.match(r"(?i)\s*\.ends\b", line):
            cell = None
            out.append(line)
        elif cell is None or cell in stdcells:
            out.append(line)
        else:
            out += switch_lines([line], cell or "outside", group, devices, stdcells)
    for name, body in stdcells.items():
        copy = [re.sub(rf"(?i)^(\s*\.subckt\s+){name}\b", rf"\g<1>{name}_mm0", body[0])]
        copy += switch_lines(body[1:-1], "kit", "none", devices, {}) + [body[-1]]
        out += [""] + copy
    return "\n".join(out) + "\n"


def kit_cells(path=spice.STDCELLS):
    """Every kit standard cell as its lines, .subckt to .ends."""
    cells, body = {}, None
    for line in pathlib.Path(path).read_text().splitlines():
        head = re.match(r"(?i)\s*\.subckt\s+(\S+)", line)
        if head:
            body = [line]
            name = head[1].lower()
        elif body is not None:
            body.append(line)
            if re.match(r"(?i)\s*\.ends\b", line):
                cells[name] = body
                body = None
    return cells


def switch_benches(folder, group, devices):
    """Copies of the benches with the deviations of their own top-level devices off, unless
    group keeps the outside on."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for deck in runner.BENCHES.glob("*.sp"):
        lines = deck.read_text().splitlines()
        if group not in ("all", "outside"):
            lines = switch_lines(lines, None, "none", devices, {})
        (folder / deck.name).write_text("\n".join(lines) + "\n")
    return folder


def one_run(task):
    """One group at one seed: the spur bench's zero-charge search at the given lock point."""
    group, seed, corner, out, cells, devices, point = task
    folder = pathlib.Path(out) / group / f"sample_{seed}"
    shutil.rmtree(folder, ignore_errors=True)
    runner.BENCHES = switch_benches(folder / "benches", group, devices)
    bench = runner.Bench("spur", corner, folder)
    bench.header = sample_header(pathlib.Path(out) / "models", corner, seed)
    (bench.dir / "cells.spice").write_text(switch_netlist(cells, group, devices, kit_cells()))
    try:
        if point is None:
            band, vctrl, kvco = lock_point(bench)
        else:
            band, vctrl, kvco = point
        figures = spur_bench.zero_charge(bench, vctrl, kvco)
    except (SimError, MeasureError) as exc:
        return group, seed, {"error": str(exc)}
    figures["vctrl_v"] = vctrl
    return group, seed, figures


def nominal_point(corner, out, cells):
    """Lock band, vctrl and gain of the corner without mismatch, as the group runs take them."""
    bench = runner.Bench("spur", corner, pathlib.Path(out) / "nominal")
    (bench.dir / "cells.spice").write_text(cells)
    return lock_point(bench)


def spread(values):
    """Least, greatest and sample sigma of a list."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("a spread needs two or more finite values")
    return float(values.min()), float(values.max()), float(values.std(ddof=1))


def table(results, groups):
    """Rows of the split table: group, then least, greatest and sigma of the signed zero-charge
    skew in ps, and least and greatest charge gain over Icp."""
    rows = []
    for group in groups:
        runs = [figures for (name, _), figures in sorted(results.items()) if name == group]
        if len(runs) == 1 and "error" not in runs[0]:
            skew = runs[0]["lock_skew_ps"]
            gain = runs[0]["charge_gain_ratio"]
            rows.append([group, f"{skew:.2f}", f"{skew:.2f}", "", f"{gain:.3f}", f"{gain:.3f}"])
            continue
        if any("error" in figures for figures in runs):
            rows.append([group] + ["failed"] * 5)
            continue
        low, high, sigma = spread([figures["lock_skew_ps"] for figures in runs])
        gains = [figures["charge_gain_ratio"] for figures in runs]
        rows.append([group, f"{low:.2f}", f"{high:.2f}", f"{sigma:.2f}",
                     f"{min(gains):.3f}", f"{max(gains):.3f}"])
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", help="cells netlist that signoff wrote (default: circuits/)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("--groups", nargs="+", default=ORDER, choices=ORDER)
    parser.add_argument("--full", action="store_true",
                        help="group all also finds its own lock point, as signoff does")
    parser.add_argument("-j", "--jobs", type=int, default=1)
    parser.add_argument("--out", default=str(spice.ROOT / "build/split"))
    args = parser.parse_args(argv)
    args.out = str(pathlib.Path(args.out).resolve())

    cells = (pathlib.Path(args.netlist).read_text() if args.netlist else spice.leaf_cells())
    devices = switchable_libs(pathlib.Path(args.out) / "models")
    point = nominal_point(args.corner, args.out, cells)
    print(f"nominal lock point: band {point[0]}, vctrl {point[1]:.4f} V, "
          f"{point[2] / 1e6:.1f} MHz/V", flush=True)
    tasks = [(group, seed, args.corner, args.out, cells, devices,
              None if args.full and group == "all" else point)
             for group in args.groups for seed in range(1, args.samples + 1)
             if group != "none" or seed == 1]
    results = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        for group, seed, figures in pool.map(one_run, tasks):
            results[(group, seed)] = figures
            shown = figures.get("error") or (
                f"skew {figures['lock_skew_ps']:.3f} ps, gain {figures['charge_gain_ratio']:.4f}, "
                f"iup {figures['iup_ua']:.2f} uA, idn {figures['idn_ua']:.2f} uA, "
                f"spur {figures['spur_dbc']:.1f} dBc")
            print(f"{group} sample {seed}: {shown}", flush=True)

    with open(pathlib.Path(args.out) / "split.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        keys = ["lock_skew_ps", "charge_gain_ratio", "iup_ua", "idn_ua", "spur_dbc", "vctrl_v"]
        writer.writerow(["group", "seed"] + keys)
        for (group, seed), figures in sorted(results.items()):
            writer.writerow([group, seed] + [figures.get(key, "") for key in keys])
    print("group, least skew (ps), greatest skew (ps), sigma (ps), least gain, greatest gain")
    for row in table(results, args.groups):
        print(", ".join(row))
    return 1 if any("error" in figures for figures in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
