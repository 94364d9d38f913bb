"""Run folders, corner facts and deck runs shared by the signoff benches."""

import os
import pathlib
import time

import numpy as np

from pictil import spice
from pictil.spice import SimError

ROOT = spice.ROOT
BENCHES = ROOT / "benches"
TARGET_GHZ = 6.4
FREF = 200e6
BANDS = 32
ARRAYS = 8
SEARCH_COUNT_MHZ = 12.5      # one count of the 512-cycle search tries
TEMP_ENDS = (-40.0, 125.0)


class Bench:
    """One corner's run folder, models and cells."""

    def __init__(self, mode, corner=None, out=None):
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if corner is None:
            if not header or not netlist:
                raise SimError("SIGNOFF_HEADER and SIGNOFF_NETLIST must both be set "
                               "(or give --corner for a run outside signoff)")
            for path in (header, netlist):
                if not pathlib.Path(path).is_file():
                    raise SimError(f"{path} does not exist")
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.corner = os.environ.get("SIGNOFF_CORNER", "corner")
            base = pathlib.Path(os.environ.get("SIGNOFF_DIR") or out or ".")
        else:
            if corner not in spice.CORNERS:
                raise SimError(f"unknown corner {corner}")
            self.vdd = spice.CORNERS[corner]["vdd"]
            self.temp = spice.CORNERS[corner]["temp"]
            self.corner = corner
            base = pathlib.Path(out or ROOT / "build/bench" / mode / corner)
        self.dir = spice.prepare(base / "work", header, netlist, corner or "tt")
        self.header = (self.dir / "header.spice").read_text()
        self.runs = 0
        self.started = time.time()

    def figures(self, deck, params=None, need=(), tag=None, header_temp=None):
        """Run a deck with its params and return its figures; every name in `need` must be there."""
        self.runs += 1
        name = f"{tag or pathlib.Path(deck).stem}_{self.runs}.sp"
        if header_temp is None:
            (self.dir / "header.spice").write_text(self.header)
        else:
            lines = [f".temp {header_temp}" if line.startswith(".temp") else line
                     for line in self.header.splitlines()]
            (self.dir / "header.spice").write_text("\n".join(lines) + "\n")
        spice.write_deck(self.dir, BENCHES / deck, params, name)
        found = spice.figures(spice.run(self.dir, name))
        missing = [key for key in need if key not in found]
        if missing:
            raise SimError(f"{name}: no figure {', '.join(missing)}; log in {self.dir}")
        return found

    def wave(self, name):
        """Columns of a wrdata file written by a deck: time, then one value per vector."""
        return read_wave(self.dir / name)


def read_wave(path):
    """A wrdata file as columns. ngspice can write a breakpoint's time more than once; the last
    row at that time stands. Time that falls back is an error."""
    if not path.is_file():
        raise SimError(f"{path} was not written")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < 10:
        raise SimError(f"{path} holds too few points")
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise SimError(f"{path}: time falls back")
    return data[np.append(steps > 0, True)]
