"""Probit fit of comparator decisions against input."""

import numpy as np
from scipy.optimize import minimize
from scipy.special import log_ndtr


class ScurveError(ValueError):
    pass


def fit(inputs, decisions):
    """Maximum-likelihood Gaussian S-curve.

    Returns (mean, sigma) in the unit of inputs. decisions are 0 or 1, with 1
    meaning the positive output won. A curve that falls with rising input is a
    swapped input sense and is refused, as is a run with no crossing.
    """
    x = np.asarray(inputs, dtype=float)
    y = np.asarray(decisions, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise ScurveError("inputs and decisions must be equal-length lists")
    if len(x) < 20:
        raise ScurveError(f"only {len(x)} decisions, at least 20 are needed")
    if not np.all(np.isfinite(x)):
        raise ScurveError("inputs hold a value that is not a number")
    if not np.all((y == 0) | (y == 1)):
        raise ScurveError("decisions must be 0 or 1")
    ones = int(y.sum())
    if ones == 0 or ones == len(y):
        raise ScurveError(f"no crossing: all {len(y)} decisions are {int(y[0])}")

    # a ramp with a single step separates perfectly, so the sigma is unresolved
    order = np.argsort(x, kind="stable")
    ordered = y[order]
    if np.all(np.diff(ordered) >= 0):
        raise ScurveError("decisions switch once and never mix: no noise was resolved")
    if np.all(np.diff(ordered) <= 0):
        raise ScurveError("decisions fall with rising input: swapped input sense")

    scale = float(np.std(x)) or 1.0
    centre = float(np.mean(x))
    u = (x - centre) / scale

    def cost(params):
        z = params[0] + params[1] * u
        return -(np.sum(y * log_ndtr(z)) + np.sum((1 - y) * log_ndtr(-z)))

    # slope of either sign, so that a falling curve shows as a negative slope
    best = None
    for start_slope in (5.0, 1.0, -1.0, -5.0):
        result = minimize(cost, [0.0, start_slope], method="Nelder-Mead",
                          options={"xatol": 1e-9, "fatol": 1e-10, "maxiter": 8000})
        if best is None or result.fun < best.fun:
            best = result
    if not best.success:
        raise ScurveError(f"fit did not converge: {best.message}")

    offset, slope = best.x
    if slope <= 0:
        raise ScurveError("decisions fall with rising input: swapped input sense")
    return centre - offset / slope * scale, scale / slope
