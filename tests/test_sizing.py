import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from csar import cli, devices, spec
from csar.netlist import comparator as topology
from csar.sizing import comparator
from csar.sizing.comparator import SizingError

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "sar8.toml"
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"


@pytest.fixture(scope="module")
def design():
    return spec.load(DESIGN)


@pytest.fixture(scope="module")
def sizing(design):
    return comparator.size(design)


@pytest.fixture(scope="module")
def sizes(sizing):
    return comparator.sizes_from(sizing)


def table_at(device, corner, length_um, column, vgs):
    table = devices.gm_id_table(device, corner)
    rows = np.isclose(table["l_um"], length_um)
    return float(np.interp(vgs, table["vgs"][rows], table[column][rows]))


def lowest_vgs(device, corner, length_um):
    table = devices.gm_id_table(device, corner)
    return float(table["vgs"][np.isclose(table["l_um"], length_um)].min())


def forecast(design, corner, trial, elements):
    vcm = design.input.vcms_v * corner.vdd_v / design.vdd_v
    return comparator.predict(corner, trial, elements, vcm, design.comparator.decision_input_mv * 1e-3)


def with_width(sizes, group, width_um):
    _, length, fingers = sizes[group]
    return dict(sizes, **{group: (width_um * 1e-6, length, fingers)})


def with_trim(sizes, elements, unit_um):
    core = {group: value for group, value in sizes.items() if not group.startswith("trim")}
    return dict(core, **topology.trim_sizes(elements, unit=unit_um * 1e-6))


def trim_unit_um(sizing):
    return sizing["sizes"]["trim_a0"]["w_um"] - sizing["sizes"]["trim_b"]["w_um"]


def sized_with(design, **changes):
    return comparator.size(dataclasses.replace(design, comparator=dataclasses.replace(design.comparator, **changes)))


# TARGETS

def test_noise_and_decision_meet_targets_at_the_slow_corner(design, sizing):
    slow = sizing["predictions"][design.comparator.corner]
    assert slow["noise_uv"] <= design.comparator.noise_target_uv
    assert slow["decision_ns"] <= comparator.DECISION_SHARE * design.comparator.decision_time_ns


def test_every_corner_within_limits(design, sizing):
    for prediction in sizing["predictions"].values():
        assert prediction["trim_step_mv"] <= comparator.TRIM_MARGIN * design.comparator.trim_step_mv
        assert prediction["trim_reach_mv"] >= comparator.TRIM_SIGMAS * prediction["offset_raw_sigma_mv"]
        assert prediction["reset_ns"] <= comparator.RESET_TIME_NS
        assert prediction["input_capacitance_ff"] <= design.comparator.input_capacitance_ff


def test_energy_terms_add_up(sizing):
    for prediction in sizing["predictions"].values():
        terms = prediction["energy_terms_pj"]
        assert list(terms) == ["first_stage", "trim", "latch", "clock"]
        assert sum(terms.values()) == pytest.approx(prediction["energy_per_decision_pj"], rel=1e-9)


# HAND VALUES AT THE SLOW CORNER

def test_pair_gm_id_follows_its_current(sizing):
    # the Vgs that carries the pair current per um gives back the predicted gm/Id
    slow = sizing["predictions"]["slow"]
    table = devices.gm_id_table(NMOS, "slow")
    rows = np.isclose(table["l_um"], 1.0)
    per_um = slow["pair_current_ua"] * 1e-6 / sizing["sizes"]["input"]["w_um"]
    vgs = np.interp(math.log(per_um), np.log(table["id_per_w"][rows]), table["vgs"][rows])
    assert slow["pair_gm_id"] == pytest.approx(np.interp(vgs, table["vgs"][rows], table["gm_id"][rows]), rel=1e-3)


def test_noise_at_one_point(sizing):
    # sqrt(4 k T gamma / (gm/Id C_f swing)), swing from 1.08 V down to Vth of the 0.13 um hold device
    slow = sizing["predictions"]["slow"]
    swing = 1.08 - devices.vth(NMOS, "slow", 0.13)
    node = slow["first_stage_node_ff"] * 1e-15
    expected = math.sqrt(4 * 1.380649e-23 * 398.15 * (2 / 3) / (slow["pair_gm_id"] * node * swing))
    assert slow["noise_uv"] == pytest.approx(expected * 1e6, rel=1e-3)


def test_trim_step_at_one_point(sizing):
    # A 5 nm unit of a 0.25 um trim capacitor swings from off (lowest Vgs) to on (Vgs = 1.08 V).
    # Swapping it between fn and fp unbalances the nodes by twice that, and the step per unit is
    # this share of C_f times Id/gm. trim1 is 4 units.
    slow = sizing["predictions"]["slow"]
    unit = 0.005 * (table_at(NMOS, "slow", 0.25, "cgg_per_w", 1.08)
                    - table_at(NMOS, "slow", 0.25, "cgg_per_w", lowest_vgs(NMOS, "slow", 0.25)))
    units = (sizing["sizes"]["trim_a1"]["w_um"] - sizing["sizes"]["trim_b"]["w_um"]) / 0.005
    assert units == pytest.approx(4)
    expected = 2 * unit / (slow["first_stage_node_ff"] * 1e-15) / slow["pair_gm_id"] * units
    assert slow["trim_step_mv"] == pytest.approx(expected * 1e3, rel=1e-3)


def test_input_capacitance_at_every_corner(sizing):
    # cgg per um of the 1 um pair at the lowest Vgs of the table, times the pair width, and the inp wiring
    width = sizing["sizes"]["input"]["w_um"]
    for name, prediction in sizing["predictions"].items():
        expected = table_at(NMOS, name, 1.0, "cgg_per_w", lowest_vgs(NMOS, name, 1.0)) * width
        assert prediction["input_capacitance_ff"] == pytest.approx(expected * 1e15 + 6.4, rel=1e-3)


def test_held_common_mode_gain(design, sizing):
    # C_p = largest input capacitance + 20 fF of switches, C1 = 32 units of 4.8 um x 4.8 um at typical
    held = max(prediction["input_capacitance_ff"] for prediction in sizing["predictions"].values()) + 20
    sampling = 32 * devices.cmim_capacitance(4.8, 4.8, "typical") * 1e15
    assert sizing["held_capacitance_ff"] == pytest.approx(held, rel=1e-9)
    assert sizing["held_cm_k"] == pytest.approx(held / (sampling + held), rel=1e-6)


def test_reset_time_at_one_point(sizing):
    # C_f charged through 1.08 V over the saturation current of the 0.13 um reset pMOS, over ln(1.08 V / 0.1 mV)
    slow = sizing["predictions"]["slow"]
    current = table_at(PMOS, "slow", 0.13, "id_per_w", 1.08) * sizing["sizes"]["reset"]["w_um"]
    expected = slow["first_stage_node_ff"] * 1e-15 * 1.08 / current * math.log(1.08 / 1e-4)
    assert slow["reset_ns"] == pytest.approx(expected * 1e9, rel=1e-3)


# SIZING RULES

def test_tail_is_the_narrowest_in_time(design, sizing, sizes):
    slow, elements = design.corner("slow"), sizing["trim_elements"]
    share = comparator.DECISION_SHARE * design.comparator.decision_time_ns
    width = sizes["tail1"][0] * 1e6
    narrower = with_width(sizes, "tail1", width - comparator.TAIL_STEP_UM)
    assert forecast(design, slow, sizes, elements)["decision_ns"] <= share
    assert forecast(design, slow, narrower, elements)["decision_ns"] > share


def test_pair_is_the_least_energy_choice(design, sizing, sizes):
    # the rule run again on the final sizes keeps the pair, and 2.5 mV of raw offset is reported as missed
    elements = sizing["trim_elements"]

    def predicted(corner, trial, count):
        return forecast(design, corner, trial, count)

    assert comparator._pair(design, sizes, elements, predicted)["input"] == sizes["input"]
    assert not sizing["raw_offset_target_met"]
    assert sizing["predictions"]["typical"]["offset_raw_sigma_mv"] > design.comparator.raw_offset_sigma_mv


def test_pair_keeps_the_raw_offset_within_its_slack(design, sizing):
    raw = sizing["predictions"]["typical"]["offset_raw_sigma_mv"]
    assert raw <= comparator.RAW_SLACK * design.comparator.raw_offset_sigma_mv


def test_reset_is_the_narrowest_that_fits(design, sizing, sizes):
    elements = sizing["trim_elements"]
    width = sizes["reset"][0] * 1e6
    narrower = with_width(sizes, "reset", width - comparator.RESET_STEP_UM)
    limit = comparator.RESET_TIME_NS * 1e-9
    assert max(comparator.reset_time(corner, sizes, elements) for corner in design.corners) <= limit
    assert max(comparator.reset_time(corner, narrower, elements) for corner in design.corners) > limit


def test_trim_unit_is_the_largest_within_the_step(design, sizing, sizes):
    elements = sizing["trim_elements"]
    assert elements == 9
    larger = with_trim(sizes, elements, trim_unit_um(sizing) + comparator.TRIM_UNIT_STEP_UM)
    steps = [forecast(design, corner, larger, elements)["trim_step_mv"] for corner in design.corners]
    assert max(steps) > comparator.TRIM_MARGIN * design.comparator.trim_step_mv


def test_one_element_fewer_falls_short(design, sizing, sizes):
    # with eight elements, even the largest unit within the step margin does not reach 4.5 sigma
    elements = sizing["trim_elements"] - 1
    limit = comparator.TRIM_MARGIN * design.comparator.trim_step_mv
    unit = comparator.TRIM_UNIT_STEP_UM
    while True:
        trial = [forecast(design, corner, with_trim(sizes, elements, unit + comparator.TRIM_UNIT_STEP_UM), elements)
                 for corner in design.corners]
        if max(prediction["trim_step_mv"] for prediction in trial) > limit:
            break
        unit += comparator.TRIM_UNIT_STEP_UM
    best = [forecast(design, corner, with_trim(sizes, elements, unit), elements) for corner in design.corners]
    assert not all(prediction["trim_reach_mv"] >= comparator.TRIM_SIGMAS * prediction["offset_raw_sigma_mv"]
                   for prediction in best)


# TARGETS THAT CANNOT BE MET

def test_decision_time_out_of_reach(design):
    with pytest.raises(SizingError, match=r"decides within 0\.7 ns"):
        sized_with(design, decision_time_ns=1.0)


def test_input_capacitance_below_prediction(design, sizing):
    largest = max(prediction["input_capacitance_ff"] for prediction in sizing["predictions"].values())
    with pytest.raises(SizingError, match="input_capacitance"):
        sized_with(design, input_capacitance_ff=largest - 0.05)


# WORST CORNER IN EITHER ORDER

def skew_predictions(monkeypatch, corner_name, **changes):
    """Scale or replace predicted figures at one corner; a callable is given the true value."""
    true_predict = comparator.predict

    def predict(corner, sizes, elements, vcm, decision_input_v):
        prediction = true_predict(corner, sizes, elements, vcm, decision_input_v)
        if corner.name == corner_name:
            for key, change in changes.items():
                prediction[key] = change(prediction[key])
        return prediction

    monkeypatch.setattr(comparator, "predict", predict)


@pytest.mark.parametrize("worst", ["slow", "fast"])
def test_trim_step_limited_at_its_worst_corner(design, monkeypatch, worst):
    skew_predictions(monkeypatch, worst, trim_step_mv=lambda value: 1.5 * value,
                     trim_reach_mv=lambda value: 1.5 * value)
    result = comparator.size(design)
    steps = {name: prediction["trim_step_mv"] for name, prediction in result["predictions"].items()}
    assert max(steps, key=steps.get) == worst
    assert steps[worst] <= comparator.TRIM_MARGIN * design.comparator.trim_step_mv


@pytest.mark.parametrize("worst", ["slow", "fast"])
def test_trim_reach_covers_its_worst_corner(design, monkeypatch, worst):
    skew_predictions(monkeypatch, worst, offset_raw_sigma_mv=lambda value: 2 * value)
    result = comparator.size(design)
    for prediction in result["predictions"].values():
        assert prediction["trim_reach_mv"] >= comparator.TRIM_SIGMAS * prediction["offset_raw_sigma_mv"]


@pytest.mark.parametrize("largest", ["slow", "fast"])
def test_held_capacitance_from_the_largest_input(design, monkeypatch, largest):
    made_up = {"typical": 12.0, "slow": 18.0, "fast": 18.0, largest: 30.0}
    true_predict = comparator.predict

    def predict(corner, *arguments):
        return dict(true_predict(corner, *arguments), input_capacitance_ff=made_up[corner.name])

    monkeypatch.setattr(comparator, "predict", predict)
    result = comparator.size(design)
    sampling = 32 * devices.cmim_capacitance(4.8, 4.8, "typical") * 1e15
    assert result["held_capacitance_ff"] == pytest.approx(50.0)
    assert result["held_cm_k"] == pytest.approx(50.0 / (sampling + 50.0))

    made_up[largest] = 40.5
    with pytest.raises(SizingError, match="input_capacitance"):
        comparator.size(design)


@pytest.mark.parametrize("worst", ["slow", "fast"])
def test_reset_sized_at_its_worst_corner(design, monkeypatch, worst):
    # 8 ns um at the worst corner needs 1.6 um for 5 ns, so 2.0 um on the 0.5 um grid
    drive_ns_um = {"typical": 2.0, "slow": 3.0, "fast": 3.0, worst: 8.0}

    def reset_time(corner, sizes, elements):
        return drive_ns_um[corner.name] / (sizes["reset"][0] * 1e6) * 1e-9

    monkeypatch.setattr(comparator, "reset_time", reset_time)
    assert comparator.size(design)["sizes"]["reset"]["w_um"] == 2.0


# COMMAND LINE

def test_netlist_needs_sizing(tmp_path, capsys):
    with pytest.raises(SystemExit, match="missing"):
        cli.main(["netlist", "--sizing", str(tmp_path / "none.json"), "--out", str(tmp_path / "c.spice")])
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{ not json")
    with pytest.raises(SystemExit, match="not valid JSON"):
        cli.main(["netlist", "--sizing", str(garbled), "--out", str(tmp_path / "c.spice")])


def test_size_names_a_bad_field(tmp_path, capsys):
    text = DESIGN.read_text()
    assert "raw_offset_sigma_mv = 2.5" in text
    path = tmp_path / "sar8.toml"
    path.write_text(text.replace("raw_offset_sigma_mv = 2.5", "raw_offset_sigma_mv = -2.5"))
    assert cli.main(["size", str(path), "--out", str(tmp_path / "sizing.json")]) == 2
    assert "comparator.raw_offset_sigma_mv" in capsys.readouterr().err


def test_committed_netlist_is_generated(tmp_path):
    out = tmp_path / "sizing.json"
    assert cli.main(["size", str(DESIGN), "--out", str(out)]) == 0
    assert cli.main(["netlist", "--sizing", str(out), "--out", str(tmp_path / "comparator.spice")]) == 0
    assert (tmp_path / "comparator.spice").read_text() == (ROOT / "cells" / "comparator.spice").read_text()
