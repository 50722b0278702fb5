# Pole Q from an AC response

import math

import numpy as np

from novif import measure
from novif.measure import MeasureError

# The pair is found by a rational fit of the complex response, not by ngspice's .pz. On the compiled biquad
# model, .pz returned one pair repeated ten times at exactly 100 Mrad/s, which is no pole of the circuit, so
# it cannot be trusted here. A fit of the AC table needs nothing from the simulator beyond the sweep.

# fit settings
SPAN = 2.0
MOST_EXTRA_POLES = 3
ITERATIONS = 30
TOLERANCE = 1e-4
MIN_POINTS = 20


def pair(frequency, response, centre=None, span=SPAN, source="response"):
    """Natural frequency (Hz), signed Q and pole of the complex pair nearest the centre frequency.

    The fit covers centre / span to centre * span, centre being the peak of the response unless given.
    Q is |p| / (-2 Re p), so a pair in the right half-plane gives a negative Q.
    """
    frequency = np.asarray(frequency, float)
    response = np.asarray(response)
    if frequency.shape != response.shape or frequency.ndim != 1:
        raise MeasureError(f"{source}: {frequency.size} frequencies against {response.size} responses")
    if not np.iscomplexobj(response) or not np.any(response.imag):
        raise MeasureError(f"{source}: the response has no imaginary part, so no phase to fit")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise MeasureError(f"{source}: holds nan or inf")
    if len(frequency) < MIN_POINTS or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{source}: {len(frequency)} points, at least {MIN_POINTS} of rising positive frequency needed")

    # band around the centre
    if centre is None:
        centre = float(frequency[np.argmax(np.abs(response))])
    low, high = centre / span, centre * span
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasureError(f"{source}: the sweep {frequency[0] / 1e6:.4g} to {frequency[-1] / 1e6:.4g} MHz "
                           f"does not cover {low / 1e6:.4g} to {high / 1e6:.4g} MHz")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < MIN_POINTS:
        raise MeasureError(f"{source}: {np.count_nonzero(inside)} points between {low / 1e6:.4g} and "
                           f"{high / 1e6:.4g} MHz, at least {MIN_POINTS} needed")
    s = 1j * frequency[inside] / centre
    measured = response[inside]

    # lowest order that matches
    # Extra real poles stand in for the op-amps' own poles far above the band. Orders beyond the lowest
    # that matches would only add pole-zero pairs that cancel and can land anywhere, near f0 included.
    error = None
    for extra in range(MOST_EXTRA_POLES + 1):
        poles, error = _fit(s, measured, 2 + extra)
        if error < TOLERANCE:
            break
    else:
        raise MeasureError(f"{source}: no rational fit with up to {MOST_EXTRA_POLES} extra poles matches the "
                           f"response (relative error {error:.2g}, {TOLERANCE:g} needed)")

    # pair nearest the centre
    upper = poles[poles.imag > 1e-6]
    if not len(upper):
        raise MeasureError(f"{source}: the fit holds no complex pole pair")
    pole = upper[np.argmin(np.abs(upper - 1j))] * 2 * math.pi * centre
    return abs(pole) / (2 * math.pi), abs(pole) / (-2 * pole.real), pole


def _fit(s, measured, order):
    """Poles (in units of the centre) and relative error of a fit N/D with both of the given order.

    Sanathanan-Koerner iterations: each solves N(s) - H D(s) = 0 in the least-squares sense, weighted by
    the last D, with D(0) = 1 and real coefficients.
    """
    powers = s[:, None] ** np.arange(order + 1)
    weight = np.ones(len(s))
    for _ in range(ITERATIONS):
        # real coefficients, from stacked real and imaginary rows
        matrix = np.hstack([powers, -measured[:, None] * powers[:, 1:]]) * weight[:, None]
        target = measured * weight
        matrix = np.vstack([matrix.real, matrix.imag])
        scale = np.linalg.norm(matrix, axis=0)
        solution = np.linalg.lstsq(matrix / scale, np.concatenate([target.real, target.imag]), rcond=None)[0] / scale
        numerator = solution[:order + 1]
        denominator = np.concatenate([[1.0], solution[order + 1:]])
        previous = weight
        weight = 1 / np.abs(powers @ denominator)
        if np.allclose(weight, previous, rtol=1e-12, atol=0):
            break

    fitted = (powers @ numerator) / (powers @ denominator)
    error = float(np.linalg.norm(fitted - measured) / np.linalg.norm(measured))
    return np.roots(denominator[::-1]), error


def read(path, vector="v(out)", centre=None, span=SPAN):
    """f0, signed Q and pole of a wrdata AC table, with every error naming the file."""
    header, data = measure.read_table(path)
    return pair(data[:, 0], measure.column(header, data, vector, path), centre, span, str(path))
