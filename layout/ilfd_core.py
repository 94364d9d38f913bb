"""Draws ilfd_core with its capacitor array, for the kit's DRC deck and signoff's LVS and extraction."""

import argparse
import json
import os
import pathlib
import subprocess
import sys

import gdstk

HERE = pathlib.Path(__file__).resolve().parent
GRID = 0.005

LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "extblock": (111, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0),
    "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
VIAS = ["via1", "via2", "via3", "via4", "topvia1"]

# SCHEMATIC SIZES
CORE_L, CORE_W = 0.13, 4.0
TAIL_L, TAIL_W = 0.5, 4.25
TAIL_FINGERS = 8
REFERENCE_W = 1.0
SWITCH = {0: (4, 3.75), 1: (6, 5.0), 2: (8, 7.5)}         # fingers, finger width
ARRAY_CAP = {0: 6.1, 1: 8.7, 2: 12.42}
FIXED_CAP = 9.6                             # each of two halves
INJECTION_CAP = 12.0
BIAS_RES = 20.0
PLATE_RES = 190.0

# Each plate resistor is four series pieces in a serpentine, so that a column of them is no
# taller than the array beside it. LVS adds series pieces back into one.
PLATE_PIECES = 4
COLUMN_X, PIECE_PITCH = 26.25, 0.9          # innermost piece of each column, and the pitch
SPINE_X = 24.6                              # vss spines between the array and the columns

# QUAD AND PAIR ORDER
# Left half of the core row, outside in. The right half is its mirror with p and n exchanged.
# One diffusion runs through all 14 fingers, so the pair and the quad are interdigitated, and
# every device's centroid lies within half a finger pitch of the axis.
CORE_DEVICES = "M1 M5 M2 M4 M6 M6 M3 M5 M5 M3 M6 M4 M6 M6"
CORE_DIFFUSIONS = "sp dp sp dn sn dn sn dp sp dp sn dn sn dn sn"
GATE_OF = {"M1": "gp", "M2": "gn", "M3": "gn", "M4": "gp", "M5": "gdn", "M6": "gdp"}
MIRROR = {"sp": "sn", "sn": "sp", "dp": "dn", "dn": "dp", "gp": "gp", "gn": "gn", "gdn": "gdp", "gdp": "gdn"}


def snap(value):
    return round(value / GRID) * GRID


class Cell:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))

    def box(self, layer, x, y, width, height):
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, metal, text, x, y):
        number = LAYER[metal][0]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=25))
        self.cell.add(gdstk.rectangle((snap(x) - 0.1, snap(y) - 0.1), (snap(x) + 0.1, snap(y) + 0.1),
                                      layer=number, datatype=2))

    def vias(self, layer, x, y, columns=1, rows=1):
        size, space = (0.42, 0.42) if layer == "topvia1" else (0.19, 0.22)
        for i in range(columns):
            for j in range(rows):
                self.box(layer, x + (i - (columns - 1) / 2) * (size + space),
                         y + (j - (rows - 1) / 2) * (size + space), size, size)

    def stack(self, x, y, low, high, columns=2, rows=1):
        """Vias from metal `low` up to metal `high` at one place, with a landing on each metal."""
        for level in range(METALS.index(low), METALS.index(high)):
            via = VIAS[level]
            if via == "topvia1":
                self.vias(via, x, y)
                self.box("m5", x, y, 0.62, 0.62)
                self.box("tm1", x, y, 1.64, 1.64)
                continue
            self.vias(via, x, y, columns, rows)
            width = max(columns * 0.41 - 0.22 + 0.1, 0.4)
            height = max(rows * 0.41 - 0.22 + 0.1, 0.4)
            for metal in METALS[level:level + 2]:
                self.box(metal, x, y, width, height)

    def place(self, device, x, y):
        self.cell.add(gdstk.Reference(device, (snap(x), snap(y))))


# MOS ROWS
def pitch(length):
    return length + 0.38


def mos_row(cell, x0, y0, length, width, diffusions, gates, bars):
    """Fingers along x from the diffusion at x0. Each diffusion strip runs to the bar of its net,
    up or down, and each gate has its own contact below the active area. bars: {net: y}."""
    step = pitch(length)
    centres = [x0 + i * step for i in range(len(diffusions))]
    cell.rect("activ", centres[0] - 0.15, y0, centres[-1] + 0.15, y0 + width)

    count = int((width - 0.14 + 0.18) / 0.34 + 1e-9)
    span = count * 0.16 + (count - 1) * 0.18
    first = snap(y0 + (width - span) / 2)
    for x, net in zip(centres, diffusions):
        for k in range(count):
            cell.box("cont", x, first + 0.08 + k * 0.34, 0.16, 0.16)
        bar = bars[net]
        if bar > y0:
            cell.rect("m1", x - 0.105, first - 0.05, x + 0.105, bar + 0.145)
        else:
            cell.rect("m1", x - 0.105, first + span + 0.05, x + 0.105, bar - 0.145)
        cell.box("via1", x, bar, 0.19, 0.19)

    pad = max(length, 0.30)
    for i, net in enumerate(gates):
        x = centres[i] + 0.19 + length / 2
        cell.rect("poly", x - length / 2, y0 - 0.47, x + length / 2, y0 + width + 0.18)
        cell.rect("poly", x - pad / 2, y0 - 0.47, x + pad / 2, y0 - 0.17)
        cell.box("cont", x, y0 - 0.32, 0.16, 0.16)
        cell.rect("m1", x - 0.105, min(y0 - 0.45, bars[net] - 0.145), x + 0.105, y0 - 0.19)
        cell.box("via1", x, bars[net], 0.19, 0.19)


def ring(cell, x0, y0, x1, y1, width=0.5):
    """Substrate tie around a box: active, p+ implant, contacts and metal 1. Returns its outline."""
    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    sides = [(outer[0], outer[1], x0, outer[3]), (x1, outer[1], outer[2], outer[3]),
             (x0, outer[1], x1, y0), (x0, y1, x1, outer[3])]
    for side in sides:
        cell.rect("activ", *side)
        cell.rect("m1", *side)
    implant = gdstk.boolean(
        gdstk.rectangle((snap(outer[0] - 0.1), snap(outer[1] - 0.1)), (snap(outer[2] + 0.1), snap(outer[3] + 0.1))),
        gdstk.rectangle((snap(x0 + 0.1), snap(y0 + 0.1)), (snap(x1 - 0.1), snap(y1 - 0.1))),
        "not", layer=LAYER["psd"][0], datatype=LAYER["psd"][1])
    cell.cell.add(*implant)

    # contacts along each side, clear of the corners
    for index, (a, b, c, d) in enumerate(sides):
        along = (d - b) if index < 2 else (c - a)
        start = (b if index < 2 else a) + 0.3
        count = int((along - 0.6 + 0.18) / 0.34)
        offset = start + (along - 0.6 - (count * 0.34 - 0.18)) / 2 + 0.08
        for k in range(count):
            if index < 2:
                cell.box("cont", (a + c) / 2, offset + k * 0.34, 0.16, 0.16)
            else:
                cell.box("cont", offset + k * 0.34, (b + d) / 2, 0.16, 0.16)
    return outer


def bar(cell, net_y, x0, x1, height):
    cell.rect("m2", x0, net_y - height / 2, x1, net_y + height / 2)


# KIT DEVICES
def kit_cells(folder):
    """Caps and resistors from the kit's own PCells, drawn by KLayout into one GDS."""
    wanted = [(f"cmim_{size:g}", "cmim", {"w": size * 1e-6, "l": size * 1e-6})
              for size in (INJECTION_CAP, FIXED_CAP, *ARRAY_CAP.values())]
    wanted += [(f"rppd_{length:g}", "rppd", {"w": 0.5e-6, "l": length * 1e-6, "b": 0})
               for length in (BIAS_RES, PLATE_RES / PLATE_PIECES)]
    python = os.environ.get("PYTHON_EXE")
    if not python:
        sys.exit("error: PYTHON_EXE must name the Python that holds the klayout module")
    path = folder / "ilfd_core_kit.gds"
    subprocess.run([python, str(HERE / "pcells.py"), json.dumps(wanted), str(path)], check=True)
    return {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}


# CORE ROW
def twist(cell, low, high, outer, height, rising):
    """Two bars that exchange heights at the axis, so that each half is the mirror of the other.
    The net on the `rising` side of the left half climbs over on metal 3; the other jogs on metal 2."""
    start, end = (low, high) if rising == "low" else (high, low)
    cell.rect("m2", -outer, start - height / 2, -0.35, start + height / 2)
    cell.rect("m2", 0.35, end - height / 2, outer, end + height / 2)
    cell.box("via2", -0.495, start, 0.19, 0.19)
    cell.box("via2", 0.495, end, 0.19, 0.19)
    cell.rect("m3", -0.695, start, -0.295, end)
    cell.rect("m3", -0.695, end - 0.2, 0.695, end + 0.2)
    cell.box("m3", -0.495, start, 0.4, 0.4)
    cell.box("m3", 0.495, end, 0.4, 0.4)

    cell.rect("m2", -outer, end - height / 2, 0.1, end + height / 2)
    cell.rect("m2", -0.1, start, 0.1, end)
    cell.rect("m2", -0.1, start - height / 2, outer, start + height / 2)


def core(cell):
    """Quad and pair in one row at y = 0, bars above for the diffusions and below for the gates.
    The bars of each differential pair exchange heights at the axis."""
    devices = CORE_DEVICES.split()
    left_diffusions = CORE_DIFFUSIONS.split()
    left_gates = [GATE_OF[name] for name in devices]
    right_diffusions = [MIRROR[net] for net in reversed(left_diffusions)]
    right_gates = [MIRROR[net] for net in reversed(left_gates)]
    step, width = pitch(CORE_L), CORE_W
    left = {"dp": width + 0.75, "dn": width + 1.65, "sp": width + 2.65, "sn": width + 3.75,
            "gp": -0.99, "gn": -2.29, "gdn": -3.79, "gdp": -4.49}
    right = {MIRROR[net]: y for net, y in left.items()}
    first = -0.5 - len(devices) * step
    mos_row(cell, first, 0.0, CORE_L, width, left_diffusions, left_gates, left)
    mos_row(cell, 0.5, 0.0, CORE_L, width, right_diffusions, right_gates, right)
    inner = -first + 0.9
    outline = ring(cell, -inner, left["gdp"] - 0.8, inner, left["sn"] + 1.0)

    outer = inner - 0.3
    twist(cell, left["dp"], left["dn"], outer, 0.6, "low")
    twist(cell, left["sp"], left["sn"], outer, 0.8, "low")
    twist(cell, left["gdp"], left["gdn"], outer, 0.38, "high")
    bar(cell, left["gp"], -outer, outer, 0.3)
    bar(cell, left["gn"], -outer, outer, 0.3)

    # drains out to the top metal columns, pair gates to the opposite drains, sources out as ports
    for side, drain, gate, source in ((-1, "dp", "gdp", "sp"), (1, "dn", "gdn", "sn")):
        x, heights = side * 12.0, left if side < 0 else right
        for net, height in ((drain, 0.6), (gate, 0.38), (source, 0.8)):
            cell.rect("m2", side * (outer - 0.3), heights[net] - height / 2, side * 12.6, heights[net] + height / 2)
        cell.rect("m3", x - 0.2, heights[gate], x + 0.2, heights[drain])
        cell.stack(x, heights[gate], "m2", "m3")
        cell.stack(x, heights[drain], "m2", "tm1")
        cell.label("m2", drain, side * 12.4, heights[drain])
        cell.label("m2", source, side * 12.4, heights[source])
    return left, outline


# TAIL MIRROR
def tail(cell, y0):
    """Tail fingers in two halves with the reference device between them."""
    step, width = pitch(TAIL_L), TAIL_W
    half = TAIL_FINGERS // 2
    halves = [("vss", "tail")[i % 2] for i in range(half + 1)]
    bars = {"vss": y0 + width + 0.85, "tail": y0 + width + 1.95, "ibias": y0 - 0.99}
    first = -1.5 - half * step
    mos_row(cell, first, y0, TAIL_L, width, halves, ["ibias"] * half, bars)
    mos_row(cell, -step / 2, y0, TAIL_L, REFERENCE_W, ["vss", "ibias"], ["ibias"], bars)
    mos_row(cell, 1.5, y0, TAIL_L, width, halves, ["ibias"] * half, bars)
    inner = -first + 0.9
    outline = ring(cell, -inner, y0 - 1.6, inner, bars["tail"] + 1.0)

    bar(cell, bars["vss"], -SPINE_X - 0.2, SPINE_X + 0.2, 0.8)
    bar(cell, bars["tail"], -inner + 0.3, inner + 1.5, 0.8)
    bar(cell, bars["ibias"], -inner - 1.5, inner - 0.3, 0.38)
    for side in (-1, 1):
        cell.vias("via1", side * (inner + 0.25), bars["vss"], 1, 2)
    cell.label("m2", "tail", inner + 1.3, bars["tail"])
    cell.label("m2", "ibias", -inner - 1.3, bars["ibias"])
    return bars, outline


# ARRAY SWITCH
def switch(cell, code, y_centre):
    fingers, width = SWITCH[code]
    step = pitch(0.13)
    diffusions = [("xa", "ya")[i % 2] for i in range(fingers + 1)]
    x0 = -fingers * step / 2
    y0 = snap(y_centre - width / 2 - 0.5)
    bars = {"xa": y0 + width + 0.75, "ya": y0 + width + 1.45, "gate": y0 - 0.99}
    mos_row(cell, x0, y0, 0.13, width, diffusions, ["gate"] * fingers, bars)
    outline = ring(cell, x0 - 0.75, y0 - 1.6, -x0 + 0.75, y0 + width + 2.25)
    bar(cell, bars["xa"], -10.35, -x0 + 0.3, 0.38)
    bar(cell, bars["ya"], x0 - 0.3, 10.35, 0.38)
    bar(cell, bars["gate"], x0 - 0.2, -x0 + 0.2, 0.38)
    return bars, outline


def build(folder):
    kit = kit_cells(folder)
    top = Cell("ilfd_core")
    library = gdstk.Library("ilfd_core", unit=1e-6, precision=1e-9)

    # CORE AND TAIL
    core_bars, core_ring = core(top)
    plate_top = core_ring[1] - 0.5
    plate_bottom = plate_top - 1.2 - INJECTION_CAP
    tail_y = plate_bottom - 0.3 - TAIL_W - 3.45
    tail_bars, tail_ring = tail(top, tail_y)

    # INJECTION COUPLING
    # inp couples to gp on the left, inn to gn on the right. The top plate is on the gate, so
    # that the bottom plate's load falls on the driven input; a tab of it reaches up past the
    # bottom plate to the gate bar. Each gate node has its bias resistor to vdd beside it.
    mim = INJECTION_CAP
    vdd_y = tail_ring[1] - 0.8
    landing = plate_top + 0.6
    for side, bottom_net, gate in ((-1, "inp", "gp"), (1, "inn", "gn")):
        x_left = 1.4 if side > 0 else -1.4 - mim
        top.place(kit[f"cmim_{mim:g}"], x_left, plate_bottom + 0.6)
        top.label("m5", bottom_net, x_left + mim / 2, plate_bottom + 0.6 + mim / 2)

        x = side * 6.0
        top.rect("tm1", x - 0.82, plate_top - 1.6, x + 0.82, landing)
        top.stack(x, landing, "m3", "tm1")
        top.rect("m3", x - 0.2, landing, x + 0.2, core_bars[gate])
        top.stack(x, core_bars[gate], "m2", "m3", 2, 1)

        # bias resistor, gate end at the top, vdd end joined below the tail
        x_res = side * 15.0
        y_res = plate_top - 0.3 - 0.28 - BIAS_RES
        top.place(kit[f"rppd_{BIAS_RES:g}"], x_res - 0.25, y_res)
        top.rect("m4", x, landing - 0.2, x_res + side * 0.2, landing + 0.2)
        top.rect("m4", x_res - 0.2, plate_top - 0.3, x_res + 0.2, landing + 0.2)
        top.stack(x_res, plate_top - 0.3, "m1", "m4", 1, 1)
        top.rect("m1", x_res - 0.23, vdd_y - 0.25, x_res + 0.23, y_res - 0.13)
        top.vias("via1", x_res, vdd_y)
    top.rect("m2", -15.3, vdd_y - 0.3, 15.3, vdd_y + 0.3)
    top.label("m2", "vdd", 0.0, vdd_y)

    # FIXED CAPACITOR
    # Two halves with opposite plates, so that dp and dn each carry one bottom plate. Each bottom
    # plate drops to the opposite drain bar of its own half of the core.
    fixed_bottom = core_ring[3] + 1.35
    for side in (-1, 1):
        x_left = 11.0 - FIXED_CAP if side > 0 else -11.0
        top.place(kit[f"cmim_{FIXED_CAP:g}"], x_left, fixed_bottom)
        top.rect("tm1", x_left - 0.04, fixed_bottom - 0.04, x_left + FIXED_CAP + 0.04, fixed_bottom + FIXED_CAP + 0.04)
        x, upper_drain = side * 5.0, core_bars["dn"]      # dn on the left, dp on the right
        top.rect("m5", x - 0.35, upper_drain, x + 0.35, fixed_bottom)
        top.stack(x, upper_drain, "m2", "m5")

    # ARRAY
    # Branch k: dp to xa through the left capacitor, the switch on the axis, ya to dn through the
    # right one. The largest branch sits nearest the core.
    centres, switch_bars, switch_rings = {}, {}, {}
    y = fixed_bottom + FIXED_CAP + 0.6 + 2.0
    for code in (2, 1, 0):
        size = ARRAY_CAP[code]
        top.place(kit[f"cmim_{size:g}"], -11.0 - size, y)
        top.place(kit[f"cmim_{size:g}"], 11.0, y)
        centres[code] = y + size / 2
        switch_bars[code], switch_rings[code] = switch(top, code, centres[code])
        y += size + 1.2 + 2.0
    for side in (-1, 1):
        top.rect("tm1", side * 10.96, core_bars["dp"] - 0.82, side * (11.0 + ARRAY_CAP[2] + 0.04), y - 2.0)
    column_top = y - 2.0 + 0.2

    # switch nodes to the plates
    for code, centre in centres.items():
        for side, y_bar in ((-1, switch_bars[code]["xa"]), (1, switch_bars[code]["ya"])):
            top.stack(side * 10.0, y_bar, "m2", "m5")
            top.rect("m5", side * 9.7, y_bar - 0.35, side * 10.5, y_bar + 0.35)

    # PLATE RESISTORS
    # A column on each side. Each resistor is a serpentine of four pieces with both ends at the
    # top: the plate end drops on metal 4 to its branch, the far end rises to the vss bar.
    length = PLATE_RES / PLATE_PIECES
    bottom = column_top - 0.28 - length
    head = {"low": bottom - 0.28, "high": bottom + length + 0.28}
    vss_y = column_top + 1.9
    for side in (-1, 1):
        # one implant and one block over the column, as a bent resistor has them
        near, far = side * COLUMN_X, side * (COLUMN_X + (3 * PLATE_PIECES - 1) * PIECE_PITCH)
        top.rect("psd", near - side * 0.43, bottom - 0.61, far + side * 0.43, bottom + length + 0.61)
        top.rect("extblock", near - side * 0.45, bottom - 0.61, far + side * 0.45, bottom + length + 0.61)
        for order, code in enumerate((2, 1, 0)):
            pieces = [side * (COLUMN_X + (PLATE_PIECES * order + k) * PIECE_PITCH) for k in range(PLATE_PIECES)]
            for x in pieces:
                top.place(kit[f"rppd_{length:g}"], x - 0.25, bottom)
            for (a, b), end in zip(zip(pieces, pieces[1:]), ("low", "high", "low")):
                top.rect("m1", min(a, b) - 0.23, head[end] - 0.15, max(a, b) + 0.23, head[end] + 0.15)
            top.rect("m1", pieces[-1] - 0.23, head["high"] - 0.15, pieces[-1] + 0.23, vss_y + 0.15)
            top.vias("via1", pieces[-1], vss_y)

            riser = pieces[0]
            top.stack(riser, head["high"], "m1", "m4", 1, 1)
            top.rect("m4", riser - 0.2, centres[code], riser + 0.2, head["high"])
            top.stack(riser, centres[code], "m4", "m5", 1, 1)
            plate_edge = side * (11.0 + ARRAY_CAP[code] + 0.6)
            top.rect("m5", plate_edge - side * 0.1, centres[code] - 0.35, riser + side * 0.3, centres[code] + 0.35)

    # VSS
    # The spines join the tail ring, the core ring and the bar over the array; a strip of metal 1
    # on the axis joins the switch rings to that bar.
    edge = COLUMN_X + (3 * PLATE_PIECES - 1) * PIECE_PITCH + 0.5
    top.rect("m2", -edge, vss_y - 0.3, edge, vss_y + 0.3)
    top.label("m2", "vss", -30.0, vss_y)
    for side in (-1, 1):
        x = side * SPINE_X
        top.rect("m3", x - 0.2, tail_bars["vss"], x + 0.2, vss_y)
        top.stack(x, tail_bars["vss"], "m2", "m3", 1, 2)
        top.stack(x, vss_y, "m2", "m3", 1, 1)
        ring_side = side * (core_ring[2] - 0.25)
        top.rect("m2", ring_side - side * 0.3, 0.1, x, 0.9)
        top.vias("via1", ring_side, 0.5, 1, 2)
        top.stack(x, 0.5, "m2", "m3", 1, 2)
    rings = [switch_rings[code] for code in (2, 1, 0)]
    for lower, upper in zip(rings, rings[1:]):
        top.rect("m1", -0.25, lower[3] - 0.1, 0.25, upper[1] + 0.1)
    top.rect("m1", -0.25, rings[-1][3] - 0.1, 0.25, vss_y + 0.15)
    top.vias("via1", 0.0, vss_y)

    # ARRAY CODES
    # Each switch gate rises on metal 3 near the axis to the top edge.
    for code, x in ((2, -1.0), (1, 0.0), (0, 1.0)):
        gate_y = switch_bars[code]["gate"]
        top.stack(x, gate_y, "m2", "m3", 1, 1)
        top.rect("m3", x - 0.2, gate_y, x + 0.2, vss_y + 1.0)
        top.label("m3", f"array{code}", x, vss_y + 0.8)

    library.add(top.cell, *kit.values())
    return library


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/ilfd_core.gds")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    build(out.parent).write_gds(str(out))


if __name__ == "__main__":
    main()
