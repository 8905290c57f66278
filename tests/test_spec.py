import json
import tomllib
from pathlib import Path

import pytest

from csar import spec
from csar.spec import SpecError

DESIGN = Path(__file__).resolve().parents[1] / "designs" / "sar8.toml"
DELETE = object()


# MODIFIED COPIES OF THE DESIGN FILE

def _toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, list):
        return "[" + ", ".join(_toml_value(item) for item in value) + "]"
    raise TypeError(f"cannot write {value!r} as TOML")


def _is_tables(value):
    return isinstance(value, list) and value and all(isinstance(item, dict) for item in value)


def _dump(data):
    def pairs(table):
        return [f"{key} = {_toml_value(value)}" for key, value in table.items()]

    lines = pairs({key: value for key, value in data.items()
                   if not isinstance(value, dict) and not _is_tables(value)})
    for key, value in data.items():
        if isinstance(value, dict):
            lines += ["", f"[{key}]"] + pairs(value)
    for key, value in data.items():
        if _is_tables(value):
            for item in value:
                lines += ["", f"[[{key}]]"] + pairs(item)
    return "\n".join(lines) + "\n"


def _parent(data, dotted):
    *parents, last = dotted.split(".")
    node = data
    for part in parents:
        if part.endswith("]"):
            name, index = part[:-1].split("[")
            node = node[name][int(index)]
        else:
            node = node[part]
    return node, last


def write_variant(tmp_path, changes=None, renames=None):
    data = tomllib.loads(DESIGN.read_text())
    for dotted, value in (changes or {}).items():
        node, key = _parent(data, dotted)
        if value is DELETE:
            del node[key]
        else:
            node[key] = value
    for dotted, new_key in (renames or {}).items():
        node, key = _parent(data, dotted)
        node[new_key] = node.pop(key)
    path = tmp_path / "sar8.toml"
    path.write_text(_dump(data))
    return path


@pytest.fixture
def pdk_root(tmp_path):
    root = tmp_path / "pdk"
    (root / "ihp-sg13g2").mkdir(parents=True)
    return root


def expect_error(path, pdk_root, field):
    with pytest.raises(SpecError) as caught:
        spec.load(path, pdk_root=pdk_root)
    assert caught.value.field == field
    assert str(caught.value).startswith(f"{path}: {field}: ")
    return str(caught.value)


# COMMITTED DESIGN

def test_committed_design_loads():
    design = spec.load(DESIGN)
    assert design.kit == "ihp-sg13g2"
    assert design.bits == 8
    assert design.sample_rate_sps == 1e6
    assert design.vref_v == design.vdd_v == 1.2
    assert design.dac.dnl_lsb == 0.35
    assert design.dac.settling_lsb == 0.25
    assert design.hold_time_ns == 500.0
    assert [corner.name for corner in design.corners] == ["typical", "slow", "fast"]
    assert design.typical.name == "typical"
    assert design.vref_at(design.corner("slow")) == pytest.approx(1.08)
    assert design.noise_budget.as_dict()["comparator_noise_mv"] == 0.85
    assert design.comparator.raw_offset_sigma_mv == 2.5
    assert design.comparator.calibrated_offset_mv == 0.35
    assert design.comparator.held_switch_capacitance_ff == 20


def test_copy_loads_clean(tmp_path, pdk_root):
    design = spec.load(write_variant(tmp_path), pdk_root=pdk_root)
    assert design.comparator.trim_step_mv == 0.25
    assert design.comparator.energy_pj == 0.25
    assert design.kit_dir == pdk_root / "ihp-sg13g2"


# RANGE LIMITS

PAST_LIMITS = [
    ("name", ""),
    ("bits", 3),
    ("bits", 15),
    ("bits", 8.0),
    ("sample_rate_sps", 0.0),
    ("sample_rate_sps", 100.01e6),
    ("sample_rate_sps", "1e6"),
    ("vdd_v", 0.899),
    ("vdd_v", 1.501),
    ("vref_v", 0.0),
    ("vref_v", 1.2001),
    ("input.max_v", 0.0),
    ("input.max_v", 1.2001),
    ("input.min_v", -0.001),
    ("input.min_v", 1.2),
    ("input.vcms_v", 0.0),
    ("input.vcms_v", 1.2),
    ("input.full_scale_cm_v", 0.0),
    ("input.full_scale_cm_v", 1.2),
    ("input.full_scale_diff_v", 0.0),
    ("input.full_scale_diff_v", 1.2001),
    ("enob.target_bits", 0.0),
    ("enob.target_bits", 8.01),
    ("enob.backoff_db", -0.01),
    ("enob.backoff_db", 6.01),
    ("dac.corner", "nocorner"),
    ("dac.dnl_lsb", 0.0),
    ("dac.dnl_lsb", 1.01),
    ("dac.settling_lsb", 0.0),
    ("dac.settling_lsb", 1.01),
    ("dac.search_fraction", 0.0),
    ("dac.search_fraction", 1.0),
    ("dac.precharge_fraction", 0.0),
    ("dac.precharge_fraction", 1.0),
    ("comparator.corner", "nocorner"),
    ("comparator.noise_limit_uv", 0.0),
    ("comparator.noise_target_uv", 0.0),
    ("comparator.noise_target_uv", 400.01),
    ("comparator.decision_time_ns", 0.0),
    ("comparator.decision_time_ns", 62.51),
    ("comparator.decision_input_mv", 0.0),
    ("track_hold.corner", "nocorner"),
    ("track_hold.pre_boost_ns", 0.0),
    ("track_hold.pre_boost_ns", 500.0),
    ("track_hold.settling_lsb", 0.0),
    ("track_hold.settling_lsb", 1.01),
    ("track_hold.boost_overdrive", 0.0),
    ("track_hold.boost_overdrive", 1.0),
    ("track_hold.cm_error_mv", 0.0),
    ("noise_budget.corner", "nocorner"),
    ("noise_budget.sampling_ktc_mv", 0.0),
    ("noise_budget.precharge_ktc_mv", 0.0),
    ("noise_budget.comparator_noise_mv", 0.0),
    ("noise_budget.switch_settling_mv", 0.0),
    ("noise_budget.dac_weight_mv", 0.0),
    ("noise_budget.code_offset_mv", -0.1),
    ("corner[1].name", ""),
    ("corner[1].process", "xx"),
    ("corner[1].vdd_v", 0.899),
    ("corner[1].vdd_v", 1.501),
    ("corner[1].temp_c", -55.1),
    ("corner[1].temp_c", 175.1),
    ("corner[1].res", "xx"),
    ("corner[1].cap", "xx"),
]


@pytest.mark.parametrize("field, value", PAST_LIMITS)
def test_value_past_limit(tmp_path, pdk_root, field, value):
    expect_error(write_variant(tmp_path, {field: value}), pdk_root, field)


# COMPARATOR TARGETS

POSITIVE_TARGETS = ["raw_offset_sigma_mv", "calibrated_offset_mv", "trim_step_mv",
                    "input_capacitance_ff", "energy_pj"]
NEW_TARGETS = POSITIVE_TARGETS + ["held_switch_capacitance_ff"]


@pytest.mark.parametrize("key", NEW_TARGETS)
def test_comparator_target_missing(tmp_path, pdk_root, key):
    path = write_variant(tmp_path, {f"comparator.{key}": DELETE})
    assert "missing" in expect_error(path, pdk_root, f"comparator.{key}")


@pytest.mark.parametrize("value", [0.0, -0.1])
@pytest.mark.parametrize("key", POSITIVE_TARGETS)
def test_comparator_target_not_positive(tmp_path, pdk_root, key, value):
    path = write_variant(tmp_path, {f"comparator.{key}": value})
    assert "> 0" in expect_error(path, pdk_root, f"comparator.{key}")


@pytest.mark.parametrize("value", ["2.5", True, [2.5]])
@pytest.mark.parametrize("key", NEW_TARGETS)
def test_comparator_target_not_a_number(tmp_path, pdk_root, key, value):
    path = write_variant(tmp_path, {f"comparator.{key}": value})
    assert "must be a number" in expect_error(path, pdk_root, f"comparator.{key}")


def test_held_switch_capacitance_may_be_zero(tmp_path, pdk_root):
    path = write_variant(tmp_path, {"comparator.held_switch_capacitance_ff": 0})
    assert spec.load(path, pdk_root=pdk_root).comparator.held_switch_capacitance_ff == 0.0

    path = write_variant(tmp_path, {"comparator.held_switch_capacitance_ff": -0.01})
    assert ">= 0" in expect_error(path, pdk_root, "comparator.held_switch_capacitance_ff")


@pytest.mark.parametrize("old_key", ["offset_sigma_mv", "conversion_energy_pj"])
def test_retired_comparator_key(tmp_path, pdk_root, old_key):
    path = write_variant(tmp_path, {f"comparator.{old_key}": 1.0})
    assert "unknown field" in expect_error(path, pdk_root, f"comparator.{old_key}")


def test_non_finite_value(tmp_path, pdk_root):
    path = write_variant(tmp_path, {"vdd_v": float("nan")})
    assert "finite" in expect_error(path, pdk_root, "vdd_v")


@pytest.mark.parametrize("field, value, says", [
    ("unit_capacitor", {"device": "cap_cmim", "width_um": 4.0, "length_um": 4.0}, "unit"),
    ("dac.weights_units", [8, 4, 2, 1, 1, 1, 1, 1], "bits"),
    ("dac.sampling_units", 32, "C1 = C2 = 4 C_MSB"),
    ("dac.cm_units", 16, "C3 and C4"),
])
def test_removed_size_is_named(tmp_path, pdk_root, field, value, says):
    # each of these was an input before csar sized the bank
    message = expect_error(write_variant(tmp_path, {field: value}), pdk_root, field)
    assert "no longer an input" in message and says in message


@pytest.mark.parametrize("key", ["corner", "dnl_lsb", "settling_lsb", "search_fraction", "precharge_fraction"])
def test_dac_target_missing(tmp_path, pdk_root, key):
    path = write_variant(tmp_path, {f"dac.{key}": DELETE})
    assert "missing" in expect_error(path, pdk_root, f"dac.{key}")


@pytest.mark.parametrize("full_scale_cm_v", [0.5, 0.7])
def test_full_scale_headroom_either_side(tmp_path, pdk_root, full_scale_cm_v):
    path = write_variant(tmp_path, {"input.full_scale_cm_v": full_scale_cm_v})
    expect_error(path, pdk_root, "input.full_scale_diff_v")


@pytest.mark.parametrize("full_scale", [1.19, 1.1])
def test_full_scale_must_be_vref(tmp_path, pdk_root, full_scale):
    path = write_variant(tmp_path, {"input.full_scale_diff_v": full_scale})
    assert "C1 = 4 C_MSB" in expect_error(path, pdk_root, "input.full_scale_diff_v")


# CORNER LIST

def test_no_corners(tmp_path, pdk_root):
    expect_error(write_variant(tmp_path, {"corner": []}), pdk_root, "corner")


def test_duplicate_corner_name(tmp_path, pdk_root):
    path = write_variant(tmp_path, {"corner[2].name": "slow"})
    assert "twice" in expect_error(path, pdk_root, "corner[2].name")


def test_two_typical_corners(tmp_path, pdk_root):
    path = write_variant(tmp_path, {"corner[1].process": "tt"})
    assert "found 2" in expect_error(path, pdk_root, "corner")


def test_no_typical_corner(tmp_path, pdk_root):
    path = write_variant(tmp_path, {"corner[0].process": "ss"})
    assert "found 0" in expect_error(path, pdk_root, "corner")


# KIT

def test_unknown_kit(tmp_path, pdk_root):
    (pdk_root / "nokit").mkdir()
    path = write_variant(tmp_path, {"kit": "nokit"})
    assert "not supported" in expect_error(path, pdk_root, "kit")


def test_kit_folder_missing(tmp_path):
    empty_root = tmp_path / "empty"
    empty_root.mkdir()
    assert "no folder" in expect_error(write_variant(tmp_path), empty_root, "kit")


def test_pdk_root_unset(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert "PDK_ROOT" in expect_error(write_variant(tmp_path), None, "kit")


def test_pdk_root_from_environment(tmp_path, pdk_root, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(pdk_root))
    assert spec.load(write_variant(tmp_path)).kit_dir == pdk_root / "ihp-sg13g2"


# FILE AND FIELD FAULTS

def test_missing_file(tmp_path, pdk_root):
    assert "not found" in expect_error(tmp_path / "absent.toml", pdk_root, "file")


def test_garbled_toml(tmp_path, pdk_root):
    path = tmp_path / "sar8.toml"
    path.write_text(DESIGN.read_text().replace("bits = 8", "bits = = 8"))
    assert "line" in expect_error(path, pdk_root, "toml")


def test_missing_field(tmp_path, pdk_root):
    path = write_variant(tmp_path, {"comparator.decision_input_mv": DELETE})
    assert "missing" in expect_error(path, pdk_root, "comparator.decision_input_mv")


def test_missing_table(tmp_path, pdk_root):
    path = write_variant(tmp_path, {"noise_budget": DELETE})
    assert "missing" in expect_error(path, pdk_root, "noise_budget")


def test_scalar_in_place_of_table(tmp_path, pdk_root):
    path = write_variant(tmp_path, {"comparator": 5})
    assert "table" in expect_error(path, pdk_root, "comparator")


@pytest.mark.parametrize("key, typo", [
    ("raw_offset_sigma_mv", "raw_ofset_sigma_mv"),
    ("calibrated_offset_mv", "calibrated_offset_uv"),
    ("trim_step_mv", "trim_steps_mv"),
    ("input_capacitance_ff", "input_capacitance_pf"),
    ("held_switch_capacitance_ff", "held_switch_cap_ff"),
    ("energy_pj", "energy_fj"),
])
def test_misspelt_field(tmp_path, pdk_root, key, typo):
    path = write_variant(tmp_path, renames={f"comparator.{key}": typo})
    assert f"did you mean {key}?" in expect_error(path, pdk_root, f"comparator.{typo}")


def test_misspelt_top_level_field(tmp_path, pdk_root):
    path = write_variant(tmp_path, renames={"vref_v": "vref"})
    assert "did you mean vref_v" in expect_error(path, pdk_root, "vref")


def test_misspelt_corner_field(tmp_path, pdk_root):
    path = write_variant(tmp_path, renames={"corner[2].temp_c": "temp"})
    assert "did you mean temp_c" in expect_error(path, pdk_root, "corner[2].temp")


@pytest.mark.parametrize("key", ["corner", "pre_boost_ns", "settling_lsb", "boost_overdrive", "cm_error_mv"])
def test_track_hold_target_missing(tmp_path, pdk_root, key):
    path = write_variant(tmp_path, {f"track_hold.{key}": DELETE})
    assert "missing" in expect_error(path, pdk_root, f"track_hold.{key}")


def test_track_time_and_lsb(pdk_root):
    design = spec.load("designs/sar8.toml", pdk_root=pdk_root)
    assert design.track_time_ns == pytest.approx(500.0)
    assert design.lsb_v == pytest.approx(2.4 / 256)
    assert design.track_hold.pre_boost_ns == 100
