import dataclasses
import re
from pathlib import Path

import pytest

from csar import cli, devices, spec
from csar.netlist import dac as topology
from csar.sizing import dac
from csar.sizing.comparator import SizingError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def design():
    return spec.load(ROOT / "designs" / "sar8.toml")


@pytest.fixture(scope="module")
def sized(design):
    return cli.sizing_of(design)


@pytest.fixture(scope="module")
def faster():
    return cli.sizing_of(spec.load(CASES / "sar8_2msps.toml"))


# BANK

def test_bank_of_eight_and_ten_bits():
    assert topology.units(8) == [8, 4, 2, 1, 1, 1, 1, 1]
    assert topology.weights(8) == [8, 4, 2, 1, 0.5, 0.25, 0.125, 0.125]
    assert topology.units(10) == [32, 16, 8, 4, 2, 1, 1, 1, 1, 1]
    assert topology.charged(8) == [7, 6, 5, 4, 3]
    assert topology.switched(8) == [7, 6, 5, 4, 3, 2, 1]
    with pytest.raises(ValueError, match="at least 4"):
        topology.units(3)


def test_subcircuit_devices(sized):
    entry = sized["dac"]
    text = topology.subcircuit(8, 4.8, 4.8, dac.sizes_from(entry))
    lines = text.splitlines()
    assert lines[0] == ".subckt dac " + " ".join(topology.ports(8))
    assert text.count("cap_cmim w=4.8u l=4.8u") == 19
    assert " m=" not in text
    # each unit of a switched capacitor has its own four transmission gates, C0 has none
    for k, count in zip(range(7, 0, -1), [8, 4, 2, 1, 1, 1, 1]):
        gates = [line for line in lines if re.match(rf"xm[pn][tb]{k}_\d+[np] ", line)]
        assert len(gates) == 8 * count
    assert not any(re.match(r"xm[pn][tb]0_", line) for line in lines)
    assert "xmpt7_5n t7_5 cp7 vp vss sg13_lv_nmos w=0.15u l=0.13u ng=1" in lines
    assert "xmgb4_0 b4_0 pre vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1" in lines
    assert "xmsh1 t1_0 share1 t0_0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1" in lines


@pytest.mark.parametrize("sizes, says", [({"select": (1e-6, 0.13e-6, 1)}, "unknown size group"),
                                         ({"share": (0.0, 0.13e-6, 1)}, "size group share")])
def test_bad_sizes_are_named(sizes, says):
    with pytest.raises(ValueError, match=says):
        topology.subcircuit(8, 4.8, 4.8, sizes)


@pytest.mark.parametrize("width", [0, -1.0, "4.8", None])
def test_bad_unit_is_named(width):
    with pytest.raises(ValueError, match="unit_w_um"):
        topology.subcircuit(8, width, 4.8)


# TIMING

def test_timing_at_one_megasample(design):
    phases = dac.timing(design)
    assert phases["slot_ns"] == pytest.approx(500 * 0.8 / 8)
    assert phases["step_delay_ns"] == pytest.approx(500 * 0.6 / 8 - 10 - 5)


def test_no_time_for_the_dac_is_named(design):
    rushed = dataclasses.replace(design, sample_rate_sps=4e6)
    with pytest.raises(SizingError, match="no time is left for the DAC"):
        dac.timing(rushed)


# SWITCHES

def test_every_bit_settles_at_the_slow_corner(design, sized):
    slow = sized["dac"]["predictions"][design.dac.corner]
    assert max(slow["settling_lsb"]) <= design.dac.settling_lsb
    assert max(slow["precharge_settling_lsb"].values()) <= design.dac.settling_lsb


def test_two_megasamples_widen_the_dac_and_sampling_switches(sized, faster):
    assert faster["dac"]["sizes"]["select_n"]["w_um"] > sized["dac"]["sizes"]["select_n"]["w_um"]
    assert faster["bootstrap"]["switch_um"] > sized["bootstrap"]["switch_um"]
    assert faster["dac"]["timing"]["step_delay_ns"] == pytest.approx(250 * 0.6 / 8 - 15)


def test_select_gate_is_the_narrowest_that_settles(faster):
    design = spec.load(CASES / "sar8_2msps.toml")
    worst = design.corner(design.dac.corner)
    entry = faster["dac"]
    width = entry["sizes"]["select_n"]["w_um"]
    c1 = faster["capacitors"]["predictions"][worst.name]["c1_ff"] * 1e-15
    held = faster["track_hold"]["predictions"][worst.name]["held_parasitic_ff"] * 1e-15

    def worst_error(w):
        sizes = dict(dac.sizes_from(entry), select_n=(w * 1e-6, 0.13e-6, 1), select_p=(2 * w * 1e-6, 0.13e-6, 1))
        bank = dac.Bank(design, worst, (4.8, 4.8), sizes)
        errors, _ = dac.select_settling(design, worst, bank, w, c1, held, entry["timing"]["step_delay_ns"])
        return max(errors)

    assert worst_error(width) <= design.dac.settling_lsb < worst_error(round(width - dac.STEP_UM, 4))


def test_ten_bits_size_without_error():
    sized = cli.sizing_of(spec.load(CASES / "sar10.toml"))
    assert sized["dac"]["bits"] == 10
    assert sized["dac"]["units"][0] == 32
    assert len(sized["dac"]["predictions"]["typical"]["charges_units"]) == 10


# PREDICTIONS

def test_bank_energy_by_hand(sized):
    # 5/8 of 16 units at vref^2, the stepwise figure of four equal steps
    unit = devices.cmim_capacitance(4.8, 4.8, "typical")
    assert sized["dac"]["predictions"]["typical"]["energy_bank_pj"] == pytest.approx(5 / 8 * 16 * unit * 1.44e12)
    assert sized["dac"]["predictions"]["typical"]["energy_pj"] > sized["dac"]["predictions"]["typical"]["energy_bank_pj"]


def test_held_node_by_hand(design, sized):
    # cp puts a top and cn a bottom of each switched capacitor on vp: 2 x 18 unit gates
    typical = design.typical
    gates = 2 * sum(dac.tg_ff(typical, 0.15 * count) for count in [8, 4, 2, 1, 1, 1, 1])
    assert sized["dac"]["predictions"]["typical"]["held_node_ff"] == pytest.approx(gates + dac.WIRE_FF["vp"])


def test_charges_without_parasitics_are_binary(design, sized, monkeypatch):
    monkeypatch.setattr(dac, "WIRE_FF", {key: 0.0 for key in dac.WIRE_FF})
    monkeypatch.setattr(dac, "tg_ff", lambda corner, width: 0.0)
    monkeypatch.setattr(dac, "drain_ff", lambda device, corner, width: 0.0)
    bank = dac.Bank(design, design.typical, (4.8, 4.8), dac.sizes_from(sized["dac"]))
    charges = [q / (bank.unit * 1.2) for q in bank.charges(1.2, 0.6)]
    assert charges == pytest.approx(topology.weights(8), rel=1e-12)


def test_unequal_plate_parasitics_kick_every_bit_alike(design, sized):
    bank = dac.Bank(design, design.typical, (4.8, 4.8), dac.sizes_from(sized["dac"]))
    bank.top = [0.0] * 8
    bank.bottom = [1e-15] * 8
    found = bank.charges(1.2, 0.6)
    ideal = [bank.unit * 1.2 * w for w in topology.weights(8)]
    # a bottom plate at 0 V against a held common mode of 0.6 V adds 0.3 fC to each bit
    assert [f - i for f, i in zip(found, ideal)] == pytest.approx([0.3e-15] * 8, rel=1e-9)
