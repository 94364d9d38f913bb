"""The model from a transistor loop's start, for the comparison of their step responses."""

import math

import numpy as np
from scipy.optimize import least_squares

from pictil import model_blocks, model_fit, model_run
from pictil.measure import MeasureError

STEP = 200e-12
CYCLES = 10
DECAY_SKIP = 2              # cycles left out of the decay fit, for the fast pole of C2
DECAY_POINTS = 12


def model_errors(bench, band, array, vctrl, start_ghz, step=STEP, cycles=CYCLES, swing=None):
    """Phase error in s (feedback less reference) for each of `cycles` reference cycles of the
    model fitted at the bench's corner, started at the transistor loop's codes, vctrl and
    pump-held frequency, with the reference leading by `step`. The band's fit is moved so that
    it runs at start_ghz at vctrl. swing is the VCO swing for the ILFD runs, measured here when
    it is not given."""
    fit = model_blocks.comparison_fit(bench, band, array, vctrl, swing)
    model_run.prepare(bench, fit, f"Model values at {bench.corner}, for the loop comparison")
    offset = (start_ghz - model_fit.frequency(fit, band, vctrl)) * 1e9
    run = model_run.step_run(bench, fit, band, array, vctrl, start_ghz * 1e9, step, cycles,
                             foffset=offset, tag="model_compare")
    return run.errors


def error_pct(model, transistor, step=STEP):
    """Peak distance between two step responses, cycle by cycle over the shorter one, as a
    share of the step."""
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    count = min(model.size, transistor.size)
    if count < 2 or step <= 0:
        raise MeasureError("two or more cycles of each response and a positive step are needed")
    if not np.all(np.isfinite(model[:count])) or not np.all(np.isfinite(transistor[:count])):
        raise MeasureError("a phase error is not finite")
    return float(100 * np.max(np.abs(model[:count] - transistor[:count])) / step)



def modes(sigma, square, cycles):
    """The two modes of a pair of closed-loop poles at -sigma +- sqrt(-square) per cycle,
    as a cosine and sine pair where square > 0 and a cosh and sinh pair where it is below."""
    n = np.arange(cycles, dtype=float)
    root = math.sqrt(abs(square))
    if root * max(cycles, 1) < 1e-6:
        first, second = np.ones_like(n), n
    elif square > 0:
        first, second = np.cos(root * n), np.sin(root * n) / root
    else:
        first, second = np.cosh(root * n), np.sinh(root * n) / root
    envelope = np.exp(-sigma * n)
    return np.column_stack([envelope * first, envelope * second, np.ones_like(n)])


def decay_rate(errors, skip=DECAY_SKIP):
    """Decay rate of a step response per reference cycle: sigma of the pair of closed-loop
    poles (-sigma +- sqrt(-square)) whose two modes and a constant fit the phase error best.

    sigma is the mean of the two poles' decay rates, zeta omega_n T for a loop with a zero,
    and it scales with the loop gain whether the poles are real or complex. The modes'
    amplitudes are solved for at each pole pair, so only the poles are searched. The first
    `skip` cycles are left out, because the pole of C2 dies away there."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size - skip < DECAY_POINTS:
        raise MeasureError(f"{errors.size} phase errors, {skip + DECAY_POINTS} or more needed "
                           f"for a decay rate")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("a phase error is not finite")
    used = errors[skip:]
    scale = float(np.max(np.abs(used - np.median(used))))
    if not scale > 0:
        raise MeasureError("the phase error holds no motion to fit a decay rate")
    used = used / scale

    def residual(poles):
        basis = modes(poles[0], poles[1], used.size)
        amplitudes, *_ = np.linalg.lstsq(basis, used, rcond=None)
        return basis @ amplitudes - used

    # coarse grid, then a local fit from its best point
    grid = [(sigma, square) for sigma in np.geomspace(0.005, 1.0, 40)
            for square in np.linspace(-0.25, 0.25, 41)]
    start = min(grid, key=lambda poles: float(np.sum(residual(poles) ** 2)))
    found = least_squares(residual, start, bounds=([1e-4, -1.0], [2.0, 1.0]))
    sigma, square = (float(value) for value in found.x)
    fitted = used + found.fun
    spread = float(np.sqrt(np.mean(found.fun ** 2)))
    if not found.success or spread > 0.1 * float(np.max(np.abs(fitted - fitted.mean()))):
        raise MeasureError(f"two closed-loop modes do not fit the phase error "
                           f"(rms misfit {spread * scale * 1e12:.2f} ps)")
    return sigma


def decay_ratio(transistor, model, skip=DECAY_SKIP):
    """Decay rate of the transistor loop over that of the model."""
    return decay_rate(transistor, skip) / decay_rate(model, skip)
