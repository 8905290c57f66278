import dataclasses
import tomllib
from pathlib import Path

import pytest

from csar import devices, spec
from csar.sizing import capacitors
from csar.sizing.comparator import SizingError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KT_SLOW = 1.380649e-23 * 398.15


@pytest.fixture(scope="module")
def design():
    return spec.load(ROOT / "designs" / "sar8.toml")


@pytest.fixture(scope="module")
def ten_bit():
    return spec.load(CASES / "sar10.toml")


@pytest.fixture(scope="module")
def sized(design):
    return capacitors.size(design)


# CASES

@pytest.mark.parametrize("case, changed", [("sar10.toml", {"name": "sar10", "bits": 10}),
                                           ("sar8_2msps.toml", {"name": "sar8_2msps", "sample_rate_sps": 2e6})])
def test_cases_differ_from_the_design_only_where_named(case, changed):
    base = tomllib.loads((ROOT / "designs" / "sar8.toml").read_text())
    other = tomllib.loads((CASES / case).read_text())
    assert other == dict(base, **changed)


# BANK

def test_c1_is_four_msb_capacitors():
    assert capacitors.sampling_units(8) == 32
    assert capacitors.sampling_units(10) == 128
    assert capacitors.held_units(8) == 16
    assert capacitors.switched_units(8) == 18


# BOUNDS

def test_ktc_needs_by_hand(design):
    needs = capacitors.ktc_needs(design)
    # 2kT / (32 (0.12 mV)^2) and kT 18 / (16^2 (0.1 mV)^2) at 398 K
    assert needs["sampling"] == pytest.approx(2 * KT_SLOW / (32 * 0.12e-3**2), rel=1e-12)
    assert needs["sampling"] == pytest.approx(23.86e-15, rel=1e-3)
    assert needs["precharge"] == pytest.approx(38.65e-15, rel=1e-3)


def test_eight_bits_bind_on_the_precharge_ktc(sized):
    assert sized["binding"] == "ktc"
    assert (sized["unit_w_um"], sized["unit_l_um"]) == (4.8, 4.8)
    assert sized["bounds"]["mismatch"]["side_um"] == 2.35
    assert sized["bounds"]["rule"]["side_um"] == 1.15
    slow = sized["predictions"]["slow"]
    assert slow["precharge_ktc_mv"] <= 0.1
    assert slow["sampling_ktc_mv"] <= 0.12


def test_ten_bits_bind_on_mismatch(ten_bit):
    sized = capacitors.size(ten_bit)
    assert sized["binding"] == "mismatch"
    assert sized["unit_w_um"] == 5.4
    assert sized["bounds"]["ktc"]["side_um"] == 2.3
    assert sized["sampling_units"] == 128
    assert sized["carry_dnl_lsb"] <= ten_bit.dac.dnl_lsb


def test_each_bound_is_the_smallest_that_holds(design):
    need = max(capacitors.ktc_needs(design).values())
    assert devices.cmim_capacitance(4.8, 4.8, "slow") >= need > devices.cmim_capacitance(4.75, 4.75, "slow")
    assert capacitors.carry_dnl(design, 2.35) <= 0.35 < capacitors.carry_dnl(design, 2.3)
    assert capacitors.rule_bound() == 1.15
    assert 1.1 * 1.1 < capacitors.MIM_MIN_AREA_UM2


@pytest.mark.parametrize("larger", ["ktc", "mismatch"])
def test_the_largest_bound_binds_in_either_order(design, monkeypatch, larger):
    sides = {"ktc": 3.0, "mismatch": 2.0, larger: 4.0}
    monkeypatch.setattr(capacitors, "ktc_bound", lambda spec: sides["ktc"])
    monkeypatch.setattr(capacitors, "mismatch_bound", lambda spec: sides["mismatch"])
    sized = capacitors.size(design)
    assert sized["binding"] == larger
    assert sized["unit_w_um"] == 4.0


def test_a_dnl_target_out_of_reach_is_named(design):
    tight = dataclasses.replace(design, dac=dataclasses.replace(design.dac, dnl_lsb=0.001))
    with pytest.raises(SizingError, match="mismatch bound"):
        capacitors.mismatch_bound(tight)


def test_offset_enters_the_mismatch_bound(design):
    loose = dataclasses.replace(design, comparator=dataclasses.replace(design.comparator, calibrated_offset_mv=3.0))
    assert capacitors.carry_dnl(loose, 2.35) > capacitors.carry_dnl(design, 2.35) + 0.1
