"""Probit fit of comparator decisions against input."""

import argparse
import math
import sys

import numpy as np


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

    # scipy takes 0.4 s to import, which a bench run that fits nothing should not pay
    from scipy.optimize import minimize
    from scipy.special import log_ndtr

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


def fit_spread(cycles, span, trials=400, seed=0, centre=0.0):
    """Relative standard deviation of the sigma that fit() returns for an ideal comparator.

    Each trial is a ramp of cycles decisions over plus and minus span sigmas,
    its middle centre sigmas from the threshold, with Gaussian noise of
    sigma 1 on every decision. The bench sets its S-curve length from this."""
    if int(cycles) != cycles or cycles < 20:
        raise ScurveError(f"an S-curve of {cycles} decisions is too short to fit, at least 20 are needed")
    if not span > 0 or not math.isfinite(span):
        raise ScurveError(f"ramp half-width {span} sigmas must be positive")
    if int(trials) != trials or trials < 2:
        raise ScurveError(f"{trials} trials give no spread, at least 2 are needed")
    rng = np.random.default_rng(seed)
    x = np.linspace(-span, span, int(cycles)) + centre
    sigmas = [fit(x, (x + rng.normal(0.0, 1.0, x.size) > 0).astype(int))[1] for _ in range(int(trials))]
    return float(np.std(sigmas))


def main(argv=None):
    parser = argparse.ArgumentParser(description="spread of the fitted S-curve sigma of an ideal comparator")
    parser.add_argument("cycles", type=int)
    parser.add_argument("span", type=float, help="ramp half-width in sigmas")
    parser.add_argument("--centre", type=float, default=0.0, help="ramp middle less the threshold, in sigmas")
    parser.add_argument("--trials", type=int, default=400)
    parser.add_argument("--seed", type=int, default=0)
    args = parser.parse_args(argv)
    try:
        spread = fit_spread(args.cycles, args.span, args.trials, args.seed, args.centre)
    except ScurveError as error:
        print(f"scurve: {error}", file=sys.stderr)
        return 1
    print(f"cycles = {args.cycles}\nspan_sigma = {args.span:g}\ncentre_sigma = {args.centre:g}\n"
          f"trials = {args.trials}\nseed = {args.seed}\nsigma_spread_pct = {100 * spread:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
