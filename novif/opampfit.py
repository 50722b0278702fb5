# Op-amp fit for the model

import math

import numpy as np
from scipy.optimize import least_squares

from novif import measure
from novif.measure import MeasureError

# frequency at which the output resistance is read, the filter's f0
ROUT_HZ = 5e6

# highest frequency of the fit; above it the cascode and mirror poles take over
FIT_UNTIL_HZ = 6e8

# worst rms misfit of log(A), about 0.9 dB or 6 degrees, that still counts as a fit
FIT_LIMIT = 0.1

NAMES = ("a0", "fu", "fz", "fp2", "qp2", "fdp", "fdz")

# starting points of the bias-node doublet and of the zero (in GBW), which the fit does not find from one start
DOUBLET_STARTS_HZ = (1e6, 3e6, 1e7)
ZERO_STARTS = (0.3, 1.0)


def gain(parameters, frequency):
    """A(s) of the Verilog-A model's op-amp, before its output resistance."""
    a0, fu, fz, fp2, qp2, fdp, fdz = (parameters[name] for name in NAMES)
    s = 2j * math.pi * np.asarray(frequency, float)
    w = 2 * math.pi
    pair = 1 + s / (qp2 * w * fp2) + (s / (w * fp2)) ** 2
    return a0 * (1 + s / (w * fz)) * (1 + s / (w * fdz)) / ((1 + s * a0 / (w * fu)) * (1 + s / (w * fdp)) * pair)


def pair_poles(fp2, qp2):
    """Magnitudes of the second pole and the Rz pole, equal when the pair is complex."""
    if qp2 <= 0.5:
        root = math.sqrt(1 - 4 * qp2 ** 2)
        return fp2 * (1 - root) / (2 * qp2), fp2 * (1 + root) / (2 * qp2)
    return fp2, fp2


def load_impedance(frequency, resistance, capacitance):
    return 1 / (1 / resistance + 2j * math.pi * np.asarray(frequency, float) * capacitance)


def output_resistance(frequency, measured, load):
    """The op-amp's own output resistance at ROUT_HZ, from its output impedance with the load in parallel."""
    own = 1 / (1 / measured - 1 / load)
    index = int(np.argmin(np.abs(np.log(frequency / ROUT_HZ))))
    if abs(math.log(frequency[index] / ROUT_HZ)) > 0.2:
        raise MeasureError(f"output impedance sweep has no point near {ROUT_HZ / 1e6:g} MHz")
    resistance = float(own[index].real)
    if not resistance > 0:
        raise MeasureError(f"output resistance {resistance:.4g} Ohm at {ROUT_HZ / 1e6:g} MHz is not positive")
    return resistance


def fit(frequency, measured, load, rout):
    """A0, GBW (A0 times the first pole), zero, pole pair and doublet of a loaded open-loop response.

    The model drives the load through rout, so the fit divides it out the same way.
    """
    frequency = np.asarray(frequency, float)
    keep = frequency <= FIT_UNTIL_HZ
    if keep.sum() < 20:
        raise MeasureError(f"{keep.sum()} points below {FIT_UNTIL_HZ / 1e6:g} MHz, at least 20 needed")
    frequency, measured, load = frequency[keep], measured[keep], load[keep]
    division = load / (load + rout)

    # start from the plan's zero at 1.0 GBW and a pair of real poles at 2.5 and 8 GBW
    a0 = abs(measured[0] / division[0])
    middle = int(np.argmin(np.abs(np.log(frequency / ROUT_HZ))))
    fu = abs(measured[middle] / division[middle]) * frequency[middle]

    def misfit(logs):
        parameters = dict(zip(NAMES, np.exp(logs)))
        error = np.log(gain(parameters, frequency) * division / measured)
        return np.concatenate([error.real, error.imag])

    # keep the best of the starts
    solution = None
    for zero in ZERO_STARTS:
        for doublet in DOUBLET_STARTS_HZ:
            start = np.log([a0, fu, zero * fu, math.sqrt(20) * fu, math.sqrt(20) / 10.5, doublet, 1.05 * doublet])
            found = least_squares(misfit, start, max_nfev=4000)
            if found.success and (solution is None or found.cost < solution.cost):
                solution = found
    rms = float(np.sqrt(np.mean(solution.fun ** 2))) if solution is not None else math.inf
    if rms > FIT_LIMIT:
        raise MeasureError(f"the op-amp response does not fit its model (rms misfit {rms:.3f})")
    parameters = dict(zip(NAMES, (float(value) for value in np.exp(solution.x))))
    parameters["rout"] = float(rout)
    parameters["rms"] = rms
    return parameters


def unity_crossing(frequency, measured):
    """Frequency of the first fall of |A| through 1."""
    level = np.log(np.abs(measured))
    below = np.nonzero((level[:-1] >= 0) & (level[1:] < 0))[0]
    if not len(below):
        raise MeasureError("the open-loop gain never falls through 0 dB")
    index = below[0]
    ratio = level[index] / (level[index] - level[index + 1])
    return float(math.exp(math.log(frequency[index]) + ratio * math.log(frequency[index + 1] / frequency[index])))


def read(gain_path, impedance_path, resistance, capacitance):
    """The fit from the two tables of the op-amp bench, with its load."""
    header, data = measure.read_table(gain_path, until=FIT_UNTIL_HZ, min_rows=20)
    frequency = data[:, 0]
    measured = measure.column(header, data, "v(out)", gain_path)
    if not np.iscomplexobj(measured):
        raise MeasureError(f"{gain_path}: v(out) is not complex")
    header, data = measure.read_table(impedance_path, until=FIT_UNTIL_HZ, min_rows=20)
    if data.shape[0] != len(frequency) or np.any(data[:, 0] != frequency):
        raise MeasureError(f"{impedance_path}: not the frequencies of {gain_path}")
    impedance = measure.column(header, data, "v(out)", impedance_path)
    if not np.iscomplexobj(impedance):
        raise MeasureError(f"{impedance_path}: v(out) is not complex")

    load = load_impedance(frequency, resistance, capacitance)
    rout = output_resistance(frequency, impedance, load)
    try:
        parameters = fit(frequency, measured, load, rout)
    except MeasureError as error:
        raise MeasureError(f"{gain_path}: {error}") from None
    parameters["fu0db"] = unity_crossing(frequency, measured)
    return parameters
