"""Writes a corner's model values as the include that model/pictil_model.sp reads."""

import argparse
import pathlib
import sys

import numpy as np

from pictil import model_fit
from pictil.measure import MeasureError
from pictil.runner import ARRAYS, BANDS, ROOT

NOMINAL = ROOT / "model/nominal.sp"


# Six significant digits keep the decks' text the same when a fitted value moves in its last
# bits, as one CPU's floating-point kernels can move it against another's. The settling run
# turns any change of its deck into another residual.
DIGITS = 6


def number(value):
    return f"{value:.{DIGITS}g}"


def pwl(control, xs, ys):
    pairs = ", ".join(f"{number(x)}, {number(y)}" for x, y in zip(xs, ys))
    return f"pwl({control}, {pairs})"


def flat_ends(xs, ys):
    """Points held flat 1 V beyond each end, since a B-source pwl extrapolates its end slopes."""
    xs, ys = np.asarray(xs, float), np.asarray(ys, float)
    return (np.concatenate([[xs[0] - 1.0], xs, [xs[-1] + 1.0]]),
            np.concatenate([[ys[0]], ys, [ys[-1]]]))


def band_tree(leaves, low, high):
    """Nested choice on the band code between the leaf expressions of bands low to high - 1."""
    if high - low == 1:
        return leaves[low]
    middle = (low + high) // 2
    return (f"(v(band) < {middle - 0.5} ? {band_tree(leaves, low, middle)} : "
            f"{band_tree(leaves, middle, high)})")


def common_shape(tables, tolerance=1e-9):
    """Offsets (GHz) of every band from band 0 where all bands share its vctrl points and
    differ from it by a constant, else None."""
    volts, first = tables[0]
    offsets = []
    for band in range(len(tables)):
        points, ghz = tables[band]
        if points.shape != volts.shape or np.any(np.abs(points - volts) > tolerance):
            return None
        difference = ghz - first
        if np.any(np.abs(difference - difference[0]) > tolerance):
            return None
        offsets.append(float(difference[0]))
    return offsets


def band_source(fit):
    """Expression of the VCO frequency in GHz over band and vctrl.

    Bands that share one shape are written as that shape plus a choice of constants. A choice
    between 32 tables took about a fifth of the CPU time of a cold start run."""
    tables = {band: model_fit.table(fit, band) for band in range(BANDS)}
    offsets = common_shape(tables)
    if offsets is None:
        leaves = {band: pwl("v(vctrl)", *tables[band]) for band in range(BANDS)}
        return band_tree(leaves, 0, BANDS)
    leaves = {band: number(offset) for band, offset in enumerate(offsets)}
    return f"{pwl('v(vctrl)', *tables[0])} + {band_tree(leaves, 0, BANDS)}"


def wrap(text, width=100):
    """Split a long expression at its spaces into SPICE continuation lines."""
    lines, line = [], ""
    for word in text.split(" "):
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+ " + word
        else:
            line = f"{line} {word}" if line else word
    return "\n".join(lines + [line])


def render(fit, title):
    """Text of the include for one set of values."""
    if sorted(fit.bands) != list(range(BANDS)) or sorted(fit.ilfd) != list(range(ARRAYS)) or \
            sorted(fit.free) != list(range(ARRAYS)):
        raise MeasureError("the model needs every band and every array code")
    if len(fit.iup_ua) != 8 or len(fit.idn_ua) != 8:
        raise MeasureError("the model needs the pump current of every icp code")
    params = {
        "fit_vdd": fit.vdd, "fit_ratio": model_fit.RATIO,
        "fit_r1": fit.r1, "fit_c1": fit.c1, "fit_c2": fit.c2,
        "fit_leak": fit.leak_a, "fit_rpre": fit.rpre, "fit_pump_edge": fit.pump_edge,
        "fit_up_delay": fit.up_delay, "fit_dn_delay": fit.dn_delay,
        "fit_up_width": fit.up_width, "fit_dn_width": fit.dn_width,
        "fit_prescaler_delay": fit.prescaler_delay, "fit_div2_delay": fit.div2_delay,
        "fit_refbuf_delay": fit.refbuf_delay,
    }
    codes = np.arange(ARRAYS)
    lows = np.array([fit.ilfd[code][0] for code in codes])
    highs = np.array([fit.ilfd[code][1] for code in codes])
    free = np.array([fit.free[code] for code in codes])
    icp = np.arange(8)
    lines = [f"* {title}", ""]
    lines += [f".param {key} = {number(value)}" for key, value in params.items()]
    lines += ["", ".subckt pictil_fit vctrl band array icp fband center half free iup idn", ""]
    lines += ["* VCO BANDS (GHz)", wrap(f"bfband fband 0 v = {band_source(fit)}"), ""]
    lines += ["* ILFD LOCK RANGE (GHz of VCO)",
              wrap(f"bcenter center 0 v = {pwl('v(array)', codes, (lows + highs) / 2)}"),
              wrap(f"bhalf half 0 v = {pwl('v(array)', codes, (highs - lows) / 2)}"), "",
              "* ILFD FREE RUNNING (GHz of VCO)",
              wrap(f"bfree free 0 v = {pwl('v(array)', codes, free)}"), ""]
    lines += ["* PUMP (uA)",
              wrap(f"biup iup 0 v = {pwl('v(icp)', icp, fit.iup_ua)} * "
                   f"{pwl('v(vctrl)', *flat_ends(*fit.up_shape))}"),
              wrap(f"bidn idn 0 v = {pwl('v(icp)', icp, fit.idn_ua)} * "
                   f"{pwl('v(vctrl)', *flat_ends(*fit.dn_shape))}"), ""]
    lines += [".ends pictil_fit", ""]
    return "\n".join(lines)


def write(fit, path, title):
    path = pathlib.Path(path)
    path.write_text(render(fit, title))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the model's nominal include")
    parser.add_argument("--out", default=str(NOMINAL))
    args = parser.parse_args(argv)
    write(model_fit.nominal(), args.out,
          "Nominal model values, written by python/pictil/model_deck.py; do not edit.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
