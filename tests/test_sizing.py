import dataclasses
import json

import pytest

from csar import cli, spec
from csar.sizing import comparator


@pytest.fixture(scope="module")
def design():
    return spec.load("designs/sar8.toml")


@pytest.fixture(scope="module")
def sizing(design):
    return comparator.size(design)


def test_offset_prediction_meets_target_at_typical(design, sizing):
    # mismatch samples run at the typical corner
    assert sizing["predictions"][design.typical.name]["offset_sigma_mv"] <= design.comparator.offset_sigma_mv


def test_noise_and_decision_meet_targets_at_the_slow_corner(design, sizing):
    slow = sizing["predictions"][design.comparator.corner]
    assert slow["noise_uv"] <= design.comparator.noise_target_uv
    assert slow["decision_ns"] < design.comparator.decision_time_ns


def test_pair_area_follows_pelgrom(sizing):
    # 2 A_VT^2 / (0.45 sigma^2) with A_VT = 3.9 mV um and sigma = 0.8 mV, to whole finger pairs
    assert sizing["pair_area_um2"] == pytest.approx(105.6, abs=8)
    pair = sizing["sizes"]["input"]
    assert pair["fingers"] % 2 == 0
    assert pair["w_um"] * pair["l_um"] == pytest.approx(sizing["pair_area_um2"])


def test_tighter_offset_gives_larger_pair(design, sizing):
    tighter = dataclasses.replace(design, comparator=dataclasses.replace(design.comparator, offset_sigma_mv=0.4))
    assert comparator.size(tighter)["pair_area_um2"] > 3.5 * sizing["pair_area_um2"]


def test_noise_prediction_at_one_point(design, sizing):
    # sqrt(4 k T gamma / (gm/Id C swing)) with the first-stage node from the table
    slow = sizing["predictions"]["slow"]
    kelvin = 125 + 273.15
    node = slow["first_stage_node_ff"] * 1e-15
    expected = (4 * 1.380649e-23 * kelvin * (2 / 3) / (9 * node * 0.54)) ** 0.5
    assert slow["noise_uv"] == pytest.approx(expected * 1e6, rel=1e-6)


def test_netlist_needs_sizing(tmp_path, capsys):
    with pytest.raises(SystemExit, match="missing"):
        cli.main(["netlist", "--sizing", str(tmp_path / "none.json"), "--out", str(tmp_path / "c.spice")])
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{ not json")
    with pytest.raises(SystemExit, match="not valid JSON"):
        cli.main(["netlist", "--sizing", str(garbled), "--out", str(tmp_path / "c.spice")])


def test_size_names_a_bad_field(tmp_path, capsys):
    text = open("designs/sar8.toml").read().replace("offset_sigma_mv = 0.8", "offset_sigma_mv = -0.8")
    path = tmp_path / "sar8.toml"
    path.write_text(text)
    assert cli.main(["size", str(path), "--out", str(tmp_path / "sizing.json")]) == 2
    assert "comparator.offset_sigma_mv" in capsys.readouterr().err


def test_committed_netlist_is_generated(tmp_path):
    out = tmp_path / "sizing.json"
    assert cli.main(["size", "designs/sar8.toml", "--out", str(out)]) == 0
    assert cli.main(["netlist", "--sizing", str(out), "--out", str(tmp_path / "comparator.spice")]) == 0
    assert (tmp_path / "comparator.spice").read_text() == open("cells/comparator.spice").read()
    assert json.loads(out.read_text())["comparator"]["sizes"]["input"]["fingers"] == 28


def test_reset_time_at_one_point(design, sizing):
    # slow: 114 fF charged through 1.08 V / (94 uA/um x 2.5 um), over ln(1.08 V / 0.1 mV) time constants
    slow = sizing["predictions"][design.comparator.corner]
    assert sizing["sizes"]["reset"]["w_um"] == 2.5
    expected = slow["first_stage_node_ff"] * 1e-15 * 1.08 / (94e-6 * 2.5) * 9.287
    assert slow["reset_ns"] == pytest.approx(expected * 1e9, rel=0.02)
    assert slow["reset_ns"] == pytest.approx(4.88, abs=0.1)


def test_reset_is_the_narrowest_that_fits(design, sizing):
    sizes = comparator.sizes_from(sizing)
    width, length, fingers = sizes["reset"]
    narrower = dict(sizes, reset=(width - comparator.RESET_STEP_UM * 1e-6, length, fingers))
    slow = next(corner for corner in design.corners if corner.name == design.comparator.corner)
    assert comparator._reset_time(slow, sizes) <= comparator.RESET_TIME_NS * 1e-9
    assert comparator._reset_time(slow, narrower) > comparator.RESET_TIME_NS * 1e-9
