import json

import pytest

from csar import devices, spec
from csar.netlist import track_hold as topology
from csar.sizing import capacitors, comparator, track_hold
from csar.sizing.comparator import SizingError

from test_spec import write_variant

C1, C3 = 788e-15, 394e-15


def caps(cp=0.0, ca=0.0, cb=0.0, c3=C3):
    return {"c1": C1, "c2": C1, "c3": c3, "c4": c3, "cp": cp, "ca": ca, "cb": cb}


@pytest.fixture(scope="module")
def design():
    return spec.load("designs/sar8.toml")


def size(design):
    return track_hold.size(design, comparator.size(design), capacitors.size(design))


@pytest.fixture(scope="module")
def sized(design):
    return size(design)


# HELD COMMON MODE

@pytest.mark.parametrize("vinp, vinn", [(0.0, 0.0), (1.2, 0.0), (0.9, 0.3), (0.3, 0.9), (0.8, 0.8)])
def test_equation_8_holds_without_parasitics(vinp, vinn):
    vp, vn, node = track_hold.held_nodes(vinp, vinn, 0.6, caps())
    assert node == pytest.approx(0.6 - vinp / 2 - vinn / 2, abs=1e-12)
    assert (vp + vn) / 2 == pytest.approx(0.6, abs=1e-12)
    assert vp - vn == pytest.approx(vinp - vinn, abs=1e-12)


def test_held_parasitic_attenuates_node_a_and_the_held_nodes():
    # by hand: V_X = V_A C3 / (C3 + C1 k) and VP = vinp + V_X (1 - k), k = cp / (C1 + cp)
    cp = 20e-15
    k = cp / (C1 + cp)
    node_hand = 0.6 * C3 / (C3 + C1 * k)
    vp, _, node = track_hold.held_nodes(0.0, 0.0, 0.6, caps(cp=cp))
    assert node == pytest.approx(node_hand, rel=1e-9)
    assert vp == pytest.approx(node_hand * (1 - k), rel=1e-9)
    assert track_hold.cm_error_mv(0.0, 0.0, 0.6, caps(cp=cp)) == pytest.approx((node_hand * (1 - k) - 0.6) * 1e3)


def test_larger_c3_takes_the_error_towards_its_floor():
    cp = 20e-15
    floor = -0.6 * cp / (C1 + cp) * 1e3
    small = track_hold.cm_error_mv(0.0, 0.0, 0.6, caps(cp=cp))
    large = track_hold.cm_error_mv(0.0, 0.0, 0.6, caps(cp=cp, c3=100 * C3))
    assert small < large < floor * 0.98
    assert large == pytest.approx(floor, rel=0.02)


def test_node_a_parasitic_keeps_part_of_vcms():
    # At V_A = 0, a parasitic on node A that held vcms in track leaves ca vcms / (C3 + C4 + ca) on the
    # joined node. With no parasitic on the top plates, C1 and C2 float and carry no share of it.
    ca = 10e-15
    _, _, node = track_hold.held_nodes(0.9, 0.3, 0.6, caps(ca=ca))
    assert node == pytest.approx(ca * 0.6 / (2 * C3 + ca), rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_is_the_largest_magnitude_in_either_order(order):
    pairs = [(0.0, 0.0), (0.6, 0.0), (1.2, 0.0)][::order]
    error, at = track_hold.worst_cm_error_mv(pairs, 0.6, caps(cp=20e-15))
    assert at == (0.0, 0.0)
    assert error < 0


# SIZES

def test_switch_meets_settling_and_distortion(design, sized):
    slow = sized["track_hold"]["predictions"]["slow"]
    assert slow["settling_tau_ns"] <= sized["track_hold"]["settling_tau_max_ns"]
    assert slow["distortion_mv"] <= 0.5 * design.noise_budget.as_dict()["switch_settling_mv"]
    # one step narrower would miss the distortion share
    narrower = sized["bootstrap"]["switch_um"] - track_hold.SWITCH_STEP_UM
    cp = track_hold.held_parasitic_ff(design.corner("slow"), track_hold.sizes_from(sized["track_hold"]), narrower,
                                      comparator.size(design)["predictions"]["slow"]["input_capacitance_ff"]) * 1e-15
    assert track_hold.distortion_mv(design, design.corner("slow"), narrower, slow["c1_ff"] * 1e-15, cp) > \
        0.5 * design.noise_budget.as_dict()["switch_settling_mv"]


def test_boot_capacitor_keeps_the_overdrive_at_every_corner(design, sized):
    for corner in design.corners:
        assert sized["track_hold"]["predictions"][corner.name]["boost_overdrive"] >= design.track_hold.boost_overdrive


def test_settling_error_is_far_below_a_quarter_lsb(sized):
    for prediction in sized["track_hold"]["predictions"].values():
        assert prediction["settling_error_lsb"] < 0.25


def test_sampled_noise_is_2kt_over_c(sized):
    typical = sized["track_hold"]["predictions"]["typical"]
    hand = (2 * 1.380649e-23 * 300.15 / ((typical["c1_ff"] + typical["held_parasitic_ff"]) * 1e-15)) ** 0.5 * 1e6
    assert typical["ktc_uv"] == pytest.approx(hand, rel=1e-6)


def test_faster_sample_rate_shortens_the_window_and_widens_the_switch(tmp_path, design, sized):
    fast = spec.load(write_variant(tmp_path, {"sample_rate_sps": 4e6, "comparator.decision_time_ns": 10.0}))
    result = size(fast)
    assert result["track_hold"]["settling_window_ns"] == pytest.approx(25.0)
    assert result["bootstrap"]["switch_um"] >= sized["bootstrap"]["switch_um"]


def test_window_too_short_for_any_switch_is_named(tmp_path):
    fast = spec.load(write_variant(tmp_path, {"sample_rate_sps": 4.9e6, "track_hold.pre_boost_ns": 102.0,
                                              "comparator.decision_time_ns": 10.0}))
    with pytest.raises(SizingError, match="settles within"):
        size(fast)


def test_unit_and_counts_come_from_the_capacitor_sizing(design):
    bank = dict(capacitors.size(design), unit_w_um=5.0, unit_l_um=5.0, sampling_units=20, cm_units=10)
    result = track_hold.size(design, comparator.size(design), bank)
    typical = result["track_hold"]["predictions"]["typical"]
    assert typical["c1_ff"] == pytest.approx(20 * devices.cmim_capacitance(5.0, 5.0, "typical") * 1e15)
    assert typical["c3_ff"] == pytest.approx(10 * devices.cmim_capacitance(5.0, 5.0, "typical") * 1e15)
    assert result["track_hold"]["unit_um"] == result["bootstrap"]["unit_um"] == [5.0, 5.0]
    text = topology.track_hold(track_hold.sizes_from(result["track_hold"]), result["track_hold"]["units"],
                               result["track_hold"]["unit_um"])
    assert text.count("cap_cmim w=5u l=5u") == 2 * 20 + 2 * 10


# NETLISTS

def test_bootstrap_has_its_thick_oxide_devices_and_repeated_units(sized):
    text = topology.bootstrap(track_hold.sizes_from(sized["bootstrap"]), sized["bootstrap"]["units"])
    assert "xmp1 b gb a a sg13_hv_pmos" in text
    assert "xmn2 b vdd x vss sg13_hv_nmos" in text
    assert text.count("cap_cmim") == sized["bootstrap"]["units"]["boot"]
    assert " m=" not in text


def test_track_hold_instances_two_switches_and_all_units(sized):
    text = topology.track_hold(track_hold.sizes_from(sized["track_hold"]), sized["track_hold"]["units"])
    assert text.count(" bootstrap\n") == 2
    assert text.count("cap_cmim") == 2 * 32 + 2 * 16
    assert text.splitlines()[0] == ".subckt track_hold " + " ".join(topology.TRACK_HOLD_PORTS)


@pytest.mark.parametrize("units", [{"boot": 0}, {"boot": 2.5}, {"boot": None}])
def test_bad_unit_count_is_named(units):
    with pytest.raises(ValueError, match="unit count boot"):
        topology.bootstrap(units=units)


def test_missing_size_group_is_named():
    sizes = dict(topology.BOOTSTRAP_SIZES)
    del sizes["switch"]
    with pytest.raises(ValueError, match="size group switch"):
        topology._devices(topology.BOOTSTRAP_DEVICES, sizes)


def test_sizing_file_round_trips(sized):
    again = json.loads(json.dumps(sized))
    assert track_hold.sizes_from(again["bootstrap"])["switch"][0] == pytest.approx(sized["bootstrap"]["switch_um"] * 1e-6)


def test_plates_are_joined_before_they_are_grounded_and_b_joins_a_after():
    gates = {name: gate for name, _, _, gate, _, _, _ in topology.TRACK_HOLD_DEVICES}
    assert gates["meqn"] == "share" and gates["meqp"] == "shareb"
    assert gates["mn3"] == gates["mn4"] == "ground"
    assert gates["m3n"] == "ground" and gates["m3p"] == "groundb"
    assert gates["mn5"] == "track"


def test_boosted_node_devices_are_thick_oxide():
    kinds = {name: kind for name, kind, *_ in topology.BOOTSTRAP_DEVICES}
    assert kinds["mp1"] == kinds["mp2"] == "hp"
    assert kinds["mn2"] == "hn"
