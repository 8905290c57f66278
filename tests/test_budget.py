import math
from pathlib import Path

import pytest

from csar import spec
from csar.sizing import budget

DESIGN = Path(__file__).resolve().parents[1] / "designs" / "sar8.toml"

PLAN_TABLE = {
    "sampling_ktc_mv": 0.12,
    "precharge_ktc_mv": 0.1,
    "comparator_noise_mv": 0.85,
    "switch_settling_mv": 1.0,
    "dac_weight_mv": 1.0,
    "code_offset_mv": 0.4,
}


@pytest.fixture
def design(tmp_path):
    root = tmp_path / "pdk"
    (root / "ihp-sg13g2").mkdir(parents=True)
    return spec.load(DESIGN, pdk_root=root)


# HAND VALUES

def test_total_error():
    assert budget.total_error_mv(7.5, 1.2, 0.5) == pytest.approx(3.62, abs=0.005)


def test_quantisation_noise():
    assert budget.quantisation_noise_mv(1.2, 8) == pytest.approx(2.71, abs=0.005)


def test_allowance_at_nominal_vref():
    assert budget.enob_allowance_mv(7.5, 1.2, 0.5, 8) == pytest.approx(2.40, abs=0.005)


def test_allowance_at_slow_corner_vref():
    assert budget.enob_allowance_mv(7.5, 1.08, 0.5, 8) == pytest.approx(2.16, abs=0.005)


def test_attenuation():
    assert budget.comparator_attenuation(16, 18, 0) == 2.125
    assert budget.comparator_attenuation(16, 18, 1.6) == pytest.approx(2.225)


def test_code_dependent_offset():
    assert budget.code_dependent_offset(1.0, 16, 18) == 1.125
    assert budget.code_dependent_offset(0.8, 16, 18) == pytest.approx(0.9)


def test_budget_total():
    assert budget.noise_budget_total_mv(PLAN_TABLE) == pytest.approx(1.70, abs=0.005)
    assert budget.noise_budget_total_mv(list(PLAN_TABLE.items())) == pytest.approx(1.70, abs=0.005)


# BUDGET AGAINST ALLOWANCE

def test_table_just_inside_allowance():
    table = dict(PLAN_TABLE, switch_settling_mv=1.660)
    assert budget.noise_budget_total_mv(table) == pytest.approx(2.1593, abs=1e-4)
    assert budget.noise_budget_fits(table, 2.16)


def test_table_just_outside_allowance():
    table = dict(PLAN_TABLE, switch_settling_mv=1.662)
    assert budget.noise_budget_total_mv(table) == pytest.approx(2.1608, abs=1e-4)
    assert not budget.noise_budget_fits(table, 2.16)


# FROM THE DESIGN FILE

def test_design_allowances(design):
    assert budget.corner_allowance_mv(design, "typical") == pytest.approx(2.40, abs=0.005)
    assert budget.corner_allowance_mv(design, "slow") == pytest.approx(2.16, abs=0.005)


def test_design_comparator_row(design):
    attenuation = budget.spec_attenuation(design)
    assert attenuation == 2.125
    comparator_mv = design.comparator.noise_limit_uv * 1e-3 * attenuation
    assert comparator_mv == pytest.approx(design.noise_budget.as_dict()["comparator_noise_mv"])


def test_design_code_dependent_offset(design):
    # C_s is half of 32 units and the switched weights are 8+4+2+1+1+1+1 = 18 units,
    # so 0.35 mV after calibration widens code 127 by 0.35 x 18 / 16 = 0.39375 mV.
    assert budget.spec_code_dependent_offset_mv(design) == pytest.approx(0.39375, rel=1e-9)
    assert budget.spec_code_dependent_offset_mv(design) <= design.noise_budget.as_dict()["code_offset_mv"]


def test_design_budget_fits(design):
    summary = budget.noise_budget_summary(design)
    assert summary["corner"] == "slow"
    assert summary["total_mv"] == pytest.approx(1.70, abs=0.005)
    assert summary["allowance_mv"] == pytest.approx(2.16, abs=0.005)
    assert summary["fits"]


# ARGUMENT LIMITS

ENOB_EDGE = 7.5 + 20 * math.log10(3.6155 / 2.7063) / 6.02


def test_enob_just_below_quantisation_edge():
    assert budget.enob_allowance_mv(ENOB_EDGE - 0.005, 1.2, 0.5, 8) > 0


@pytest.mark.parametrize("call, argument", [
    (lambda: budget.enob_allowance_mv(ENOB_EDGE + 0.005, 1.2, 0.5, 8), "enob"),
    (lambda: budget.enob_allowance_mv(8.01, 1.2, 0.0, 8), "enob"),
    (lambda: budget.enob_allowance_mv(0.0, 1.2, 0.5, 8), "enob"),
    (lambda: budget.enob_allowance_mv(7.5, 0.0, 0.5, 8), "vref"),
    (lambda: budget.enob_allowance_mv(7.5, -1.2, 0.5, 8), "vref"),
    (lambda: budget.enob_allowance_mv(7.5, float("nan"), 0.5, 8), "vref"),
    (lambda: budget.enob_allowance_mv(7.5, 1.2, -0.01, 8), "backoff_db"),
    (lambda: budget.enob_allowance_mv(7.5, 1.2, 0.5, 0), "bits"),
    (lambda: budget.enob_allowance_mv(7.5, 1.2, 0.5, 8.0), "bits"),
    (lambda: budget.quantisation_noise_mv(0.0, 8), "vref"),
    (lambda: budget.total_error_mv(-0.1, 1.2, 0.5), "enob"),
    (lambda: budget.comparator_attenuation(0.0, 18, 0), "c_s"),
    (lambda: budget.comparator_attenuation(16, 0.0, 0), "c_dac_sum"),
    (lambda: budget.comparator_attenuation(16, 18, -0.001), "c_p"),
    (lambda: budget.code_dependent_offset(-0.001, 16, 18), "v_os"),
    (lambda: budget.code_dependent_offset(0.8, 0.0, 18), "c_s"),
    (lambda: budget.code_dependent_offset(0.8, 16, 0.0), "c_dac_sum"),
    (lambda: budget.noise_budget_total_mv({}), "sources"),
    (lambda: budget.noise_budget_total_mv(dict(PLAN_TABLE, dac_weight_mv=0.0)),
     "sources[dac_weight_mv]"),
    (lambda: budget.noise_budget_total_mv(dict(PLAN_TABLE, dac_weight_mv=-1.0)),
     "sources[dac_weight_mv]"),
    (lambda: budget.noise_budget_total_mv(dict(PLAN_TABLE, dac_weight_mv="1.0")),
     "sources[dac_weight_mv]"),
    (lambda: budget.noise_budget_fits(PLAN_TABLE, 0.0), "allowance_mv"),
])
def test_argument_past_limit(call, argument):
    with pytest.raises(ValueError) as caught:
        call()
    assert str(caught.value).startswith(argument + " ")
