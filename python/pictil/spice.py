"""Run folders and ngspice runs for the block decks."""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
KIT = "ihp-sg13g2"
STDCELLS_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MODELS_DIR = "libs.tech/ngspice/models"

# Corners of the locked limits, and the crossings run outside CI
CORNERS = {
    "tt": dict(process="tt", vdd=1.2, temp=27, res="typ", cap="typ", hbt="typ"),
    "ss": dict(process="ss", vdd=1.14, temp=125, res="wcs", cap="wcs", hbt="wcs"),
    "ff": dict(process="ff", vdd=1.26, temp=-40, res="bcs", cap="bcs", hbt="bcs"),
    "ss_cold": dict(process="ss", vdd=1.14, temp=-40, res="wcs", cap="wcs", hbt="wcs"),
    "ff_hot_low": dict(process="ff", vdd=1.14, temp=125, res="bcs", cap="bcs", hbt="bcs"),
    "tt_wcs": dict(process="tt", vdd=1.2, temp=27, res="wcs", cap="wcs", hbt="wcs"),
    "tt_bcs": dict(process="tt", vdd=1.2, temp=27, res="bcs", cap="bcs", hbt="bcs"),
    "ss_bcs": dict(process="ss", vdd=1.14, temp=125, res="bcs", cap="bcs", hbt="bcs"),
    "ff_wcs": dict(process="ff", vdd=1.26, temp=-40, res="wcs", cap="wcs", hbt="wcs"),
}

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class SimError(RuntimeError):
    pass


# KIT

def kit_path(relative=""):
    """A path inside the kit, which PDK_ROOT must hold."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimError(f"PDK_ROOT is not set; it must name the folder that holds {KIT}")
    kit = pathlib.Path(root) / KIT
    if not kit.is_dir():
        raise SimError(f"PDK_ROOT ({root}) does not hold {KIT}")
    return kit / relative if relative else kit


def __getattr__(name):
    # STDCELLS and MODELS are looked up when used, so that code which runs no deck needs no kit.
    if name == "STDCELLS":
        return kit_path(STDCELLS_SPICE)
    if name == "MODELS":
        return kit_path(MODELS_DIR)
    raise AttributeError(f"module {__name__} has no attribute {name}")


def corner_header(name):
    """Model and corner lines for a standalone run, in the form signoff writes."""
    c = CORNERS[name]
    dio = {"tt": "tt", "ss": "ss", "ff": "ff"}[c["process"]]
    models = kit_path(MODELS_DIR)
    lines = [
        f"* {name}",
        f".lib {models}/cornerMOSlv.lib mos_{c['process']}",
        f".lib {models}/cornerMOShv.lib mos_{c['process']}",
        f".lib {models}/cornerRES.lib res_{c['res']}",
        f".lib {models}/cornerCAP.lib cap_{c['cap']}",
        f".lib {models}/cornerHBT.lib hbt_{c['hbt']}",
        f".lib {models}/cornerDIO.lib dio_{dio}",
        ".option seed=1",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def leaf_cells():
    """Every leaf cell of circuits/, as one netlist (coils and the top level stay apart)."""
    parts = []
    for path in sorted((ROOT / "circuits").glob("*.spice")):
        if path.stem in ("coils", "pictil"):
            continue
        parts.append(path.read_text())
    return "\n".join(parts)


def prepare(run_dir, header=None, netlist=None, corner="tt"):
    """Lay out a run folder: header.spice, cells.spice, coils, top level, kit cells, .spiceinit."""
    run_dir = pathlib.Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    if header:
        shutil.copyfile(header, run_dir / "header.spice")
    else:
        (run_dir / "header.spice").write_text(corner_header(corner))
    if netlist:
        shutil.copyfile(netlist, run_dir / "cells.spice")
    else:
        (run_dir / "cells.spice").write_text(leaf_cells())
    for name in ("coils", "pictil"):
        src = ROOT / "circuits" / f"{name}.spice"
        if src.exists():
            shutil.copyfile(src, run_dir / f"{name}.spice")
    (run_dir / "stdcells.spice").write_text(f".include {kit_path(STDCELLS_SPICE)}\n")
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    init += [f"osdi {kit_path('libs.tech/ngspice/osdi')}/{name}" for name in OSDI]
    (run_dir / ".spiceinit").write_text("\n".join(init) + "\n")
    return run_dir


def write_deck(run_dir, deck, params=None, name=None):
    """Copy a deck into the run folder, overriding its top-level .param lines."""
    text = pathlib.Path(deck).read_text()
    for key, value in (params or {}).items():
        pattern = re.compile(rf"^\.param\s+{re.escape(key)}\s*=.*$", re.M | re.I)
        if not pattern.search(text):
            raise SimError(f"{deck}: no '.param {key} =' line to set")
        text = pattern.sub(f".param {key} = {value}", text)
    target = pathlib.Path(run_dir) / (name or pathlib.Path(deck).name)
    target.write_text(text)
    return target


def run(run_dir, deck_name, timeout=3600):
    """Run ngspice in batch mode in the run folder and return its output."""
    run_dir = pathlib.Path(run_dir)
    if shutil.which("ngspice") is None:
        raise SimError("ngspice is not on PATH")
    log = run_dir / (pathlib.Path(deck_name).stem + ".log")
    try:
        proc = subprocess.run(["ngspice", "-b", deck_name], cwd=run_dir, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SimError(f"{deck_name}: ngspice ran past {timeout} s") from exc
    out = proc.stdout + proc.stderr
    log.write_text(out)
    bad = [line for line in out.splitlines()
           if re.search(r"\berror\b|no such|aborted|singular matrix|timestep too small|"
                        r"could not find|unknown subckt|failed", line, re.I)
           and "warning" not in line.lower()]
    if proc.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit code {proc.returncode}"
        raise SimError(f"{deck_name}: ngspice failed ({detail}); log in {log}")
    return out


def figures(text):
    """The 'name = number' lines of a run's output."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return found


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="Run one block deck standalone at a corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--out", help="run folder (default build/run/DECK/CORNER)")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE")
    parser.add_argument("--cells", help="netlist of the cells in place of circuits/ "
                        "(such as one with an extracted cell)")
    args = parser.parse_args(argv)
    deck = pathlib.Path(args.deck)
    out = pathlib.Path(args.out or ROOT / "build/run" / deck.stem / args.corner)
    if args.cells and not pathlib.Path(args.cells).is_file():
        print(f"error: {args.cells} does not exist", file=sys.stderr)
        return 1
    prepare(out, netlist=args.cells, corner=args.corner)
    params = dict(item.split("=", 1) for item in args.param)
    write_deck(out, deck, params)
    try:
        text = run(out, deck.name)
    except SimError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    for key, value in figures(text).items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
