"""The model from a transistor loop's start, for the comparison of their step responses."""

import numpy as np
from scipy import signal
from scipy.optimize import least_squares

from pictil import model_blocks, model_fit, model_run
from pictil.measure import MeasureError

STEP = 200e-12
CYCLES = 10
DECAY_POINTS = 20          # past the zero crossing, about cycle 15 at tt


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


# DECAY RATE

def transition(matrix, terms=16):
    """exp(matrix) by scaling and squaring a Taylor series. scipy's expm calls LAPACK, whose
    threads cost about 100 times the sum on a 3 x 3 matrix of a busy machine."""
    squarings = max(0, int(np.ceil(np.log2(max(np.abs(matrix).sum(axis=1).max(), 1e-300)))) + 1)
    scaled = matrix / 2.0 ** squarings
    term = np.eye(len(matrix))
    total = term.copy()
    for k in range(1, terms):
        term = term @ scaled / k
        total = total + term
    for _ in range(squarings):
        total = total @ total
    return total


def step_shape(rate, square, pole, cycles):
    """Phase error of a type-II loop with one pole above its zero after a unit phase step, once
    a reference cycle: E(s) = (1 + pole s) / (pole s^3 + s^2 + 2 rate s + square), time in
    reference cycles. rate is half the proportional gain (K R1 C1 / (C1 + C2) / 2), square the
    integral gain (K / (C1 + C2)) and pole R1 C1 C2 / (C1 + C2)."""
    a, b, c, _ = signal.tf2ss([pole, 1.0, 0.0], [pole, 1.0, 2.0 * rate, square])
    turn = transition(a)
    state = b[:, 0]
    shape = np.empty(cycles)
    for n in range(cycles):
        shape[n] = float(c[0] @ state)
        state = turn @ state
    return shape


def decay_rate(errors):
    """Decay rate of a step response per reference cycle: half the proportional gain of the
    type-II loop whose step response, scaled and offset, fits the phase error best.

    For a loop without the pole it is the real part of the closed-loop poles, zeta omega_n T,
    and it scales with Icp KVCO R1, so with the bandwidth, whether the poles are real or
    complex. The scale and offset are solved for at each set of gains, so only the gains and
    the pole are searched."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < DECAY_POINTS:
        raise MeasureError(f"{errors.size} phase errors, {DECAY_POINTS} or more needed for a "
                           f"decay rate")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("a phase error is not finite")
    scale = float(np.max(np.abs(errors - np.median(errors))))
    if not scale > 0:
        raise MeasureError("the phase error holds no motion to fit a decay rate")
    used = errors / scale

    def residual(gains):
        shape = step_shape(*gains, used.size)
        basis = np.column_stack([shape, np.ones_like(shape)])
        amplitudes, *_ = np.linalg.lstsq(basis, used, rcond=None)
        return basis @ amplitudes - used

    # coarse grid over the gains, then a local fit from its best point
    grid = [(rate, square, 1.0) for rate in np.geomspace(0.005, 1.0, 16)
            for square in np.geomspace(1e-4, 1.0, 16)]
    start = min(grid, key=lambda gains: float(np.sum(residual(gains) ** 2)))
    found = least_squares(residual, start, bounds=([1e-4, 1e-6, 0.0], [5.0, 5.0, 20.0]))
    spread = float(np.sqrt(np.mean(found.fun ** 2)))
    fitted = used + found.fun
    if not found.success or spread > 0.05 * float(np.ptp(fitted)):
        raise MeasureError(f"no type-II loop response fits the phase error (rms misfit "
                           f"{spread * scale * 1e12:.2f} ps)")
    return float(found.x[0])


def decay_ratio(transistor, model):
    """Decay rate of the transistor loop over that of the model."""
    return decay_rate(transistor) / decay_rate(model)
