import numpy as np
import pytest

from csar.model.scurve import ScurveError, fit


def draw(mean, sigma, count=8000, span=4.0, seed=7):
    rng = np.random.default_rng(seed)
    x = np.linspace(mean - span * sigma, mean + span * sigma, count)
    y = (x + rng.normal(0.0, sigma, count) > mean).astype(int)
    return x, y


def test_known_gaussian_within_five_percent():
    x, y = draw(0.3e-3, 0.25e-3)
    mean, sigma = fit(x, y)
    assert sigma == pytest.approx(0.25e-3, rel=0.05)
    assert mean == pytest.approx(0.3e-3, abs=0.05 * 0.25e-3)


def test_negative_offset():
    x, y = draw(-1.2e-3, 0.1e-3, seed=3)
    mean, sigma = fit(x, y)
    assert mean == pytest.approx(-1.2e-3, abs=0.02e-3)
    assert sigma == pytest.approx(0.1e-3, rel=0.05)


def test_swapped_sense_is_caught():
    x, y = draw(0.0, 0.25e-3)
    with pytest.raises(ScurveError, match="swapped"):
        fit(x, 1 - y)


def test_swapped_sense_without_noise_is_caught():
    x = np.linspace(-1, 1, 50)
    with pytest.raises(ScurveError, match="swapped"):
        fit(x, (x < 0).astype(int))


def test_no_crossing_fails():
    x = np.linspace(-1e-3, 1e-3, 200)
    with pytest.raises(ScurveError, match="no crossing"):
        fit(x, np.ones(200, dtype=int))
    with pytest.raises(ScurveError, match="no crossing"):
        fit(x, np.zeros(200, dtype=int))


def test_clean_step_resolves_no_noise():
    x = np.linspace(-1e-3, 1e-3, 200)
    with pytest.raises(ScurveError, match="no noise"):
        fit(x, (x > 0).astype(int))


def test_garbled_input_fails():
    x, y = draw(0.0, 1.0, count=100)
    with pytest.raises(ScurveError, match="0 or 1"):
        fit(x, np.where(y == 1, 0.6, 0.0))
    with pytest.raises(ScurveError, match="equal-length"):
        fit(x, y[:-1])
    with pytest.raises(ScurveError, match="at least 20"):
        fit(x[:19], y[:19])
    x[5] = np.nan
    with pytest.raises(ScurveError, match="not a number"):
        fit(x, y)
