import numpy as np
import pytest

from csar.model import scurve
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


# SPREAD OF THE FIT

def test_spread_halves_with_four_times_the_decisions():
    short = scurve.fit_spread(200, 2.5, trials=80, seed=1)
    long = scurve.fit_spread(800, 2.5, trials=80, seed=1)
    # 1/sqrt(N): a factor of 2, within the scatter of 80 trials
    assert short / long == pytest.approx(2.0, rel=0.25)
    assert 0.05 < short < 0.2


@pytest.mark.parametrize("cycles, span, trials, match", [(19, 2.5, 10, "too short"), (20.5, 2.5, 10, "too short"),
                                                          (100, 0.0, 10, "positive"), (100, float("nan"), 10, "positive"),
                                                          (100, 2.5, 1, "no spread")])
def test_spread_of_bad_input_is_an_error(cycles, span, trials, match):
    with pytest.raises(ScurveError, match=match):
        scurve.fit_spread(cycles, span, trials)


def test_spread_command_prints_its_figure(capsys):
    assert scurve.main(["100", "2.5", "--trials", "20"]) == 0
    assert "sigma_spread_pct = " in capsys.readouterr().out
    assert scurve.main(["10", "2.5"]) == 1
    assert "too short" in capsys.readouterr().err
