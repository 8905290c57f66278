import numpy as np
import pytest

from csar.model import charge_sharing as model
from csar.sizing import budget

IDEAL_8 = [8, 4, 2, 1, 0.5, 0.25, 0.125]      # C7 .. C1 in C_u vref
C_S_8 = 16.0                                  # C1 / 2 in units


# TRANSITIONS

def test_ideal_bank_gives_equal_steps():
    levels = model.thresholds(IDEAL_8, C_S_8)
    assert levels.shape == (255,)
    lsb = 2 * C_S_8 / 256 / C_S_8 * 1.0
    # an LSB is vref / 128 here, the transitions run from -127 to +127 LSB
    np.testing.assert_allclose(levels / lsb, np.arange(-127, 128), atol=1e-9)
    assert np.max(np.abs(model.dnl(levels))) < 1e-9
    assert model.worst_carry_dnl(levels) < 1e-9


def test_sign_decision_sits_at_the_offset_times_the_held_capacitance():
    levels = model.thresholds(IDEAL_8, C_S_8, offset=0.01, c_p=4.0)
    assert levels[127] == pytest.approx(0.01 * (C_S_8 + 4.0) / C_S_8)


def test_msb_two_percent_widens_codes_127_and_128():
    # C7 is connected after the sign decision and is worth 64 LSB: 2% on it adds 1.28 LSB to
    # codes 127 and 128 and to the range, and moves no other carry but through the end-point LSB
    charges = list(IDEAL_8)
    charges[0] *= 1.02
    found = model.carry_dnl(model.thresholds(charges, C_S_8))
    lsb = (254 + 2 * 1.28) / 254
    assert found[127] == pytest.approx((1 + 1.28) / lsb - 1, abs=1e-9)
    assert found[128] == pytest.approx((1 + 1.28) / lsb - 1, abs=1e-9)
    for code in (31, 32, 63, 64, 95, 96, 159, 160, 191, 192, 223, 224):
        assert found[code] == pytest.approx(1 / lsb - 1, abs=1e-9)


def test_code_dependent_offset_matches_the_budget_formula():
    # codes 127 and 128 widen by V_os sum(C_k) / C_s, whatever C_p is
    units = [8, 4, 2, 1, 1, 1, 1]
    offset = 0.002
    levels = model.thresholds(IDEAL_8, C_S_8, offset=offset, c_p=3.0, capacitances=units)
    lsb = 1.0 / 128
    width = levels[128] - levels[127]
    assert (width - lsb) == pytest.approx(budget.code_dependent_offset(offset, C_S_8, sum(units)), rel=1e-9)


def test_samples_run_along_the_leading_axis():
    charges = np.array([IDEAL_8, [c * 1.01 for c in IDEAL_8]])
    levels = model.thresholds(charges, C_S_8, offset=np.array([0.0, 0.001]), capacitances=[8, 4, 2, 1, 1, 1, 1])
    assert levels.shape == (2, 255)
    np.testing.assert_allclose(levels[0], model.thresholds(IDEAL_8, C_S_8))


# CARRIES AND THE WORST

def test_carries_at_each_eighth():
    assert model.carries(8) == [32, 64, 96, 128, 160, 192, 224]
    assert model.carries(10) == [128, 256, 384, 512, 640, 768, 896]
    with pytest.raises(ValueError, match="at least 4"):
        model.carries(3)


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_carry_is_the_largest_magnitude_in_either_order(sign):
    levels = model.thresholds(IDEAL_8, C_S_8).copy()
    lsb = 1.0 / 128
    levels[63] += sign * 0.3 * lsb      # code 63 grows, code 64 shrinks, or the reverse
    levels[127] -= sign * 0.1 * lsb
    found = model.carry_dnl(levels)
    worst = model.worst_carry_dnl(levels)
    assert worst == pytest.approx(max(abs(value) for value in found.values()))
    assert worst == pytest.approx(0.3, abs=0.01)


def test_dnl_needs_a_whole_transfer():
    with pytest.raises(ValueError, match="2\\^bits - 1"):
        model.dnl(np.arange(254.0))
    with pytest.raises(ValueError, match="do not rise"):
        model.dnl(-np.arange(255.0))


@pytest.mark.parametrize("charges, c_s, says", [
    ([8, 4, float("nan")], 16.0, "finite"),
    ([], 16.0, "one charge"),
    ([8, 4, 2], 0.0, "c_s"),
])
def test_bad_inputs_are_named(charges, c_s, says):
    with pytest.raises(ValueError, match=says):
        model.thresholds(charges, c_s)


# BANK

def test_shared_charges_halve_down_from_c3():
    np.testing.assert_allclose(model.shared_charges([8, 4, 2, 1, 1, 1, 1, 1]), [8, 4, 2, 1, 0.5, 0.25, 0.125, 0.125])
    # a larger C2 takes more of C3's charge
    found = model.shared_charges([1, 1, 1.1, 1, 1])
    assert found[1] == pytest.approx(1 / 2.1)
    with pytest.raises(ValueError, match="C3 .. C0"):
        model.shared_charges([1, 1, 1])


def test_monte_carlo_repeats_and_grows_with_the_sigma():
    units = [8, 4, 2, 1, 1, 1, 1, 1]
    first = model.monte_carlo_carry_dnl(units, 0.005, C_S_8, 0.0, draws=500, seed=3)
    again = model.monte_carlo_carry_dnl(units, 0.005, C_S_8, 0.0, draws=500, seed=3)
    np.testing.assert_array_equal(first, again)
    wider = model.monte_carlo_carry_dnl(units, 0.01, C_S_8, 0.0, draws=500, seed=3)
    assert wider.mean() > 1.8 * first.mean()


def test_monte_carlo_against_the_plan_figure():
    # the plan's own Monte Carlo gives 0.40 LSB at mean plus 3 sigma for 0.5% units and no offset
    worst = model.monte_carlo_carry_dnl([8, 4, 2, 1, 1, 1, 1, 1], 0.005, C_S_8, 0.0, draws=4000, seed=1)
    assert worst.mean() + 3 * worst.std() == pytest.approx(0.40, abs=0.03)


def test_monte_carlo_refuses_a_negative_sigma():
    with pytest.raises(ValueError, match="negative"):
        model.monte_carlo_carry_dnl([8, 4, 2, 1, 1, 1, 1, 1], -0.01, C_S_8, 0.0)
