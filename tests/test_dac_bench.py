import importlib.util
import json
import math
import os
import tomllib
from pathlib import Path

import numpy as np
import pytest

from csar.bench import run, write_spiceinit
from csar.model import charge_sharing
from csar.netlist import dac as topology

loader = importlib.util.spec_from_file_location("dac_bench", Path("benches/dac.py"))
bench = importlib.util.module_from_spec(loader)
loader.loader.exec_module(bench)

BITS = 8
SWITCHED = topology.switched(BITS)
LIMITS = {row["figure"].split(".", 1)[1]: row["max"]
          for row in tomllib.loads(Path("signoff/sar8.toml").read_text())["spec"] if row["figure"].startswith("dac.")}
JUST = [(0.98, True), (1.02, False)]    # a figure this many times its row's limit, and whether the row holds
TIMING = {"slot_ns": 50.0, "gap_ns": 1.0, "step_delay_ns": 22.5}


def sizing():
    """A sizing file with the fields that the bench reads, at typical only."""
    prediction = {
        "unit_ff": 35.3, "load_ff": 1150.0, "held_node_ff": 24.0, "energy_pj": 0.55, "energy_bank_pj": 0.51,
        "charges_units": [8.2, 4.1, 2.05, 1.02, 0.51, 0.26, 0.13, 0.13],
        "moved_units": [5.5, 3.3, 1.8, 0.96, 0.48, 0.24, 0.12, 0.12],
        "top_ff": [13.3, 6.7, 3.3, 1.7, 2.0, 1.7, 1.7, 0.8], "bottom_ff": [13.5, 6.8, 3.4, 1.7, 1.7, 1.7, 1.7, 0.9],
        "settling_lsb": [1e-6] * 7,
    }
    return {"dac": {"bits": BITS, "units": topology.units(BITS), "timing": dict(TIMING),
                    "predictions": {"typical": prediction}},
            "capacitors": {"unit_w_um": 4.8, "unit_l_um": 4.8, "predictions": {"typical": {"c1_ff": 1130.5}}}}


@pytest.fixture
def entry(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing()))
    return bench.dac_entry("typical", path)


# SIZING

def test_entry_reads_timing_in_seconds(entry):
    assert entry["delay"] == pytest.approx(22.5e-9)
    assert entry["c1"] == pytest.approx(1130.5e-15)


@pytest.mark.parametrize("drop, match", [(("dac",), "'dac'"), (("dac", "timing", "gap_ns"), "gap_ns"),
                                         (("dac", "predictions", "typical", "moved_units"), "moved_units"),
                                         (("capacitors", "predictions"), "predictions")])
def test_missing_sizing_entry_is_named(tmp_path, drop, match):
    data = sizing()
    parent = data
    for key in drop[:-1]:
        parent = parent[key]
    del parent[drop[-1]]
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    with pytest.raises(bench.BenchError, match=match):
        bench.dac_entry("typical", path)


def test_missing_or_garbled_sizing_file_is_an_error(tmp_path):
    with pytest.raises(bench.BenchError, match="run csar size"):
        bench.dac_entry("typical", tmp_path / "none.json")
    path = tmp_path / "sizing.json"
    path.write_text("{")
    with pytest.raises(bench.BenchError, match="not JSON"):
        bench.dac_entry("typical", path)
    path.write_text(json.dumps(sizing()))
    with pytest.raises(bench.BenchError, match="slow"):
        bench.dac_entry("slow", path)


def test_short_prediction_list_is_refused(tmp_path):
    data = sizing()
    data["dac"]["predictions"]["typical"]["settling_lsb"] = [1e-6] * 6
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    with pytest.raises(bench.BenchError, match="6 values of settling_lsb"):
        bench.dac_entry("typical", path)


def test_sizing_of_another_bank_is_refused(tmp_path):
    data = sizing()
    data["dac"]["units"] = [4, 4, 2, 1, 1, 1, 1, 1]
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    with pytest.raises(bench.BenchError, match="units"):
        bench.dac_entry("typical", path)


# SCHEDULE

def test_precharge_phases_follow_in_order_with_gaps(entry):
    plan = bench.schedule(entry)
    gap = entry["gap"]
    for round, (start, stop) in enumerate(plan.precharges):
        # step0 ends in the precharge's first slot, coming from the bus's idle time before it
        first = next(pulse for pulse in plan.controls["step0"] if start <= pulse[1] <= start + entry["slot"])
        pulses = [first] + [plan.controls[name][round] for name in bench.PRECHARGE[1:]]
        for (_, fall), (rise, _) in zip(pulses, pulses[1:]):
            assert rise - (fall + bench.EDGE) >= 2 * gap - bench.EDGE - 1e-15
        pre, top = plan.controls["pre"][round], plan.controls["top"][round]
        assert pre[0] <= pulses[1][0] and pulses[-1][1] + bench.EDGE <= pre[1]
        assert plan.controls["step4"][round][1] + bench.EDGE < top[1] < plan.controls["share3"][round][0]
        assert (start, stop) == (pre[0], pre[1] + bench.EDGE)


def test_bus_is_grounded_between_precharges(entry):
    plan = bench.schedule(entry)
    slot, gap = entry["slot"], entry["gap"]
    (first, _), (second, _) = plan.precharges
    idle = plan.controls["step0"][1:]
    assert idle[0] == pytest.approx((first + bench.TOP_SLOTS * slot + gap, second + slot - gap))
    assert idle[1][0] == pytest.approx(second + bench.TOP_SLOTS * slot + gap)
    assert idle[1][1] > plan.stop
    for name in ("step1", "step2", "step3", "step4"):
        for rise, fall in plan.controls[name]:
            assert all(fall + bench.EDGE < low or high + bench.EDGE < rise for low, high in idle)


def test_first_precharge_starts_from_an_empty_bank(entry):
    plan = bench.schedule(entry)
    for name in ("pre", "top", "step0"):
        assert bench.pwl(plan.controls[name], 1.2).startswith("pwl(0 1.2 ")
    assert bench.pwl(plan.controls["step1"], 1.2).startswith("pwl(0 0 ")


def test_each_bit_is_connected_once_a_round_with_the_preset_open(entry):
    plan = bench.schedule(entry)
    assert [(c.round, c.bit) for c in plan.connections] == [(r, b) for r in (0, 1) for b in SWITCHED]
    for connection, (opened, closed) in zip(plan.connections, plan.released):
        assert plan.precharges[connection.round][1] < connection.release == opened < connection.rise
        assert connection.early - connection.rise == pytest.approx(entry["delay"])
        assert connection.final - connection.rise == pytest.approx(bench.SETTLE_DELAYS * entry["delay"])
        assert (connection.rise, connection.final) in plan.controls[f"cp{connection.bit}"]
        assert closed > connection.final + bench.EDGE
    assert all(not plan.controls[f"cn{bit}"] for bit in SWITCHED)
    assert plan.stop > plan.connections[-1].final


def test_time_step_is_held_from_each_connection_to_its_early_read(entry):
    plan = bench.schedule(entry)
    corners = np.array(bench.settling_corners(plan))
    assert np.all(np.diff(corners) > 0)
    for connection in plan.connections:
        inside = corners[(corners > connection.rise) & (corners <= connection.early)]
        assert inside[-1] == pytest.approx(connection.early, abs=1e-18)
        assert np.max(np.diff(np.concatenate([[connection.rise], inside]))) <= bench.SETTLE_STEP * (1 + 1e-9)
    assert corners.size == len(plan.connections) * math.ceil(entry["delay"] / bench.SETTLE_STEP)


def test_deck_instantiates_the_ports_in_the_subckt_order(entry):
    ports = topology.ports(BITS)
    shuffled = ports[1:] + ports[:1]
    text = f".subckt dac {' '.join(shuffled[:10])}\n+ {' '.join(shuffled[10:])}\n.ends\n"
    assert bench.subckt_ports(text, BITS) == shuffled
    env = {"vdd": 1.2, "header": "h.spice", "netlist": "n.spice"}
    deck = bench.deck(env, shuffled, entry, bench.schedule(entry), 1.2, ["vp", "vn"])
    line = next(line for line in deck.splitlines() if line.startswith("x1 "))
    assert line.split()[1:-1] == ["0" if port == "vss" else port for port in shuffled]


def test_subckt_with_other_ports_is_refused():
    with pytest.raises(bench.BenchError, match="expected"):
        bench.subckt_ports(".subckt dac vdd vss vp vn\n.ends\n", BITS)
    with pytest.raises(bench.BenchError, match="no subcircuit dac"):
        bench.subckt_ports(".subckt track_hold a b\n.ends\n", BITS)


# HELD NODES

def test_ac_values_are_read_from_the_log():
    log = "held_p = 1.16e-12\nheld_n = 1.17e-12\ncommon_open = 2.33e-12\ncommon_probed = 2.35e-12\n"
    values = bench.ac_values(log)
    vp, vn, plates = bench.held_capacitances(values, 1.15e-12)
    assert (vp, vn, plates) == pytest.approx((10e-15, 20e-15, 20e-15))


GARBLED_AC = "held_p = 1e-12\nheld_n = x\ncommon_open = 1\ncommon_probed = 1\n"


@pytest.mark.parametrize("log, match", [("held_p = 1e-12\n", "no held_n"), (GARBLED_AC, "not a number")])
def test_missing_or_garbled_ac_value_is_an_error(log, match):
    with pytest.raises(bench.BenchError, match=match):
        bench.ac_values(log)


def test_held_node_below_the_load_is_no_capacitance():
    values = {"held_p": 1.15e-12, "held_n": 1.16e-12, "common_open": 2.3e-12, "common_probed": 2.31e-12}
    with pytest.raises(bench.BenchError, match="vp"):
        bench.held_capacitances(values, 1.15e-12)


# CHARGES

def connection(held, charge, added, start):
    return start, (held * start + charge) / (held + added)


def test_two_point_recovers_charge_and_added_capacitance():
    held, charge, added = 0.58e-12, 0.35e-12, 0.29e-12
    found = bench.two_point(connection(held, charge, added, 0.0), connection(held, charge, added, 0.2), held)
    assert found == pytest.approx((charge, added))


@pytest.mark.parametrize("second, match", [((0.0, 0.5), "same Vd"), ((0.2, 0.9), "share below 1")])
def test_two_point_refuses_readings_that_fit_no_bank(second, match):
    with pytest.raises(bench.BenchError, match=match):
        bench.two_point((0.0, 0.4), second, 0.58e-12)


def readings(held, charges, added, late=0.0, round=0):
    """(start, early, final) of every connection; one bit's early reading is off by late volts."""
    found = {}
    for index, (bit, charge, capacitance) in enumerate(zip(SWITCHED, charges, added)):
        for r, start in enumerate((0.0, 0.2)):
            final = (held * start + charge) / (held + capacitance)
            early = final + (late if (index == 0 and r == round) else 0.0)
            found[(r, bit)] = (start, early, final)
    return found


IDEAL_CHARGES = [2.0 ** (6 - position) * 35e-15 * 1.2 for position in range(7)]
IDEAL_ADDED = [count * 35e-15 for count in topology.units(BITS)[:7]]


def test_per_bit_weight_is_the_charge_on_the_load():
    held, load = 0.58e-12, 1.15e-12
    found = bench.per_bit(readings(held, IDEAL_CHARGES, IDEAL_ADDED), SWITCHED, held, load, 1.0)
    final = IDEAL_CHARGES[0] / (held + IDEAL_ADDED[0])
    assert found["weight"][0] == pytest.approx(load / 2 * final)
    assert found["charge"] == pytest.approx(IDEAL_CHARGES)


def test_per_bit_needs_both_connections():
    held = 0.58e-12
    found = readings(held, IDEAL_CHARGES, IDEAL_ADDED)
    del found[(1, 3)]
    with pytest.raises(bench.BenchError, match="bit 3"):
        bench.per_bit(found, SWITCHED, held, 1.15e-12, 1.0)


@pytest.mark.parametrize("round", [0, 1])
def test_settling_takes_the_worse_round_either_way(round):
    held, c_s, lsb = 0.58e-12, 0.565e-12, 2 * 1.2 / 256
    late = 1e-3
    found = bench.per_bit(readings(held, IDEAL_CHARGES, IDEAL_ADDED, late, round), SWITCHED, held, 1.15e-12, c_s * lsb)
    assert found["settling"][0] == pytest.approx(late * (held + found["added"][0]) / (c_s * lsb))
    assert found["settling"][1] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("factor, passes", JUST)
def test_settling_just_past_its_limit(factor, passes):
    held, added, c_s, lsb = 0.58e-12, 0.29e-12, 0.565e-12, 2 * 1.2 / 256
    limit = LIMITS["settling_lsb"]
    error = factor * limit * c_s * lsb / (held + added)
    assert (bench.settling_lsb(0.4 + error, 0.4, held, added, c_s * lsb) <= limit) is passes


# LINEARITY

def test_binary_charges_have_no_weight_error_after_a_gain_error():
    assert bench.weight_errors([0.97 * charge for charge in IDEAL_CHARGES]) == pytest.approx([0.0] * 7, abs=1e-12)
    errors = bench.weight_errors(IDEAL_CHARGES[:1] + [1.01 * charge for charge in IDEAL_CHARGES[1:]])
    assert errors[0] < 0 < errors[1]


def test_ideal_charges_give_no_dnl_and_no_inl():
    levels = bench.thresholds(IDEAL_CHARGES, IDEAL_ADDED, 16 * 35e-15)
    assert float(charge_sharing.worst_carry_dnl(levels)) == pytest.approx(0.0, abs=1e-9)
    assert bench.endpoint_rms(levels) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("factor, passes", JUST)
def test_msb_error_just_past_the_dnl_limit(factor, passes):
    # an MSB error of e LSB widens the code above the middle carry by e, less e / 255 for the end-point LSB
    limit = LIMITS["dnl_weights_lsb"]
    charges = [IDEAL_CHARGES[0] + factor * limit * IDEAL_CHARGES[-1]] + IDEAL_CHARGES[1:]
    levels = bench.thresholds(charges, IDEAL_ADDED, 16 * 35e-15)
    assert (float(charge_sharing.worst_carry_dnl(levels)) <= limit) is passes


@pytest.mark.parametrize("factor, passes", JUST)
def test_inl_just_past_its_limit(factor, passes):
    # every inner transition off the line by the same amount, alternately up and down
    limit = LIMITS["inl_rms_mv"]
    levels = np.linspace(-1.2, 1.2, 255)
    levels[1:-1] += factor * limit * 1e-3 * np.where(np.arange(1, 254) % 2, 1, -1)
    assert (bench.endpoint_rms(levels) * 1e3 <= limit) is passes


# MODEL ERRORS

def test_rows_judge_the_figures_that_the_bench_prints():
    assert set(LIMITS) == {"weight_model_pct", "dnl_weights_lsb", "inl_rms_mv", "settling_lsb", "energy_model_pct",
                           "held_node_model_pct", "held_node_ff", "c7_hand_pct", "stress_excess_v"}


@pytest.mark.parametrize("figure", ["weight_model_pct", "energy_model_pct", "held_node_model_pct", "c7_hand_pct"])
@pytest.mark.parametrize("factor, passes", JUST)
@pytest.mark.parametrize("side", [1, -1])
def test_model_error_just_past_its_limit(figure, factor, passes, side):
    limit = LIMITS[figure]
    assert (bench.model_pct(100.0, 100.0 + side * factor * limit) <= limit) is passes


@pytest.mark.parametrize("csar", [0.0, float("nan")])
def test_model_error_needs_a_prediction(csar):
    with pytest.raises(bench.BenchError, match="model error"):
        bench.model_pct(csar, 1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_model_error_in_either_order(order):
    csar, measured = [5.5, 3.3, 1.8][::order], [5.4, 3.0, 1.79][::order]
    worst, position = bench.worst_model_pct(csar, measured)
    assert worst == pytest.approx(100 * 0.3 / 3.3)
    assert position == 1


def test_c7_hand_figure_uses_the_kit_coefficients():
    assert bench.c7_hand(4.8, 4.8, 8) == pytest.approx(8 * (1.5 * 23.04 + 0.04 * 19.2) * 1e-15)


def test_emit_refuses_a_figure_that_is_not_finite(capsys):
    with pytest.raises(bench.BenchError, match="inl_rms_mv"):
        bench.emit([("energy_pj", 0.5, ".4f"), ("inl_rms_mv", math.nan, ".4f")])
    assert capsys.readouterr().out == ""


# WAVEFORMS

def columns_of(time, **nets):
    return {"time": np.asarray(time), **{name: np.asarray(value) for name, value in nets.items()}}


def test_energy_of_a_known_pulse():
    time = np.array([0.0, 1e-9, 1.001e-9, 2e-9, 2.001e-9, 3e-9])
    current = np.array([0.0, 0.0, -1e-3, -1e-3, 0.0, 0.0])
    columns = columns_of(time, vref=np.full(6, 1.2), **{"vref#branch": current})
    assert bench.energy(columns, {"vref": "vref"}, 0.0, 3e-9) == pytest.approx(1.2e-12, rel=2e-3)
    assert bench.energy(columns, {"vref": "vref"}, 1.5e-9, 3e-9) == pytest.approx(0.6e-12, rel=2e-3)


@pytest.mark.parametrize("columns, window, match", [
    (columns_of([0, 1e-9], vref=[1.2, 1.2]), (0.0, 1e-9), "no current of vref"),
    (columns_of([0, 1e-9], **{"vref#branch": [0.0, 0.0]}), (0.0, 1e-9), "saved no vref"),
    (columns_of([0, 1e-9], vref=[1.2, 1.2], **{"vref#branch": [0.0, 0.0]}), (0.0, 2e-9), "does not span"),
])
def test_energy_needs_its_columns_and_window(columns, window, match):
    with pytest.raises(bench.BenchError, match=match):
        bench.energy(columns, {"vref": "vref"}, *window)


def test_held_differential_needs_both_held_nodes(entry):
    plan = bench.schedule(entry)
    columns = columns_of([0.0, plan.stop], vp=[0.6, 0.6])
    with pytest.raises(bench.BenchError, match="saved no vn"):
        bench.held_differentials(columns, plan)


@pytest.mark.parametrize("text, match", [("time vp vn\n0 0.6 0.6\n1e-9 0.6 x\n2e-9 0.6 0.6\n", "not a number"),
                                         ("time vp vn\n0 0.6 0.6\n1e-9 0.6\n2e-9 0.6 0.6\n", "unequal")])
def test_wrdata_with_a_bad_line_is_an_error(tmp_path, text, match):
    path = tmp_path / "transient.txt"
    path.write_text(text)
    with pytest.raises(bench.BenchError, match=match):
        bench.read_columns(path)


def test_saved_vectors_cover_every_device_net():
    text = Path("cells/dac.spice").read_text()
    vectors = bench.saved(text, topology.ports(BITS))
    assert {"vp", "vn", "x1.t7_0", "x1.b0_0", "x1.bus", "x1.cp7b", "i(vref)", "i(vstep3)"} <= set(vectors)
    assert "vss" not in vectors and "0" not in vectors


# HAND CHECK

HAND_DECK = """* 1 pF charged in one step and in four
.lib {models}/cornerMOSlv.lib mos_tt
.temp 27
vdd vdd 0 1.2
vone one 0 1.2
vlevel1 level1 0 0.3
vlevel2 level2 0 0.6
vlevel3 level3 0 0.9
vlevel4 level4 0 1.2
vclear clear 0 pwl(0 1.2 5n 1.2 5.1n 0)
vg0 g0 0 pwl(0 0 10n 0 10.1n 1.2 125n 1.2 125.1n 0)
vg0b g0b 0 pwl(0 1.2 10n 1.2 10.1n 0 125n 0 125.1n 1.2)
{steps}xc0 a clear 0 0 sg13_lv_nmos w=2u l=0.13u
xc1 b clear 0 0 sg13_lv_nmos w=2u l=0.13u
xn0 a g0 one 0 sg13_lv_nmos w=2u l=0.13u
xp0 a g0b one vdd sg13_lv_pmos w=4u l=0.13u
xn1 b g1 level1 0 sg13_lv_nmos w=2u l=0.13u
xn2 b g2 level2 0 sg13_lv_nmos w=2u l=0.13u
xp2 b g2b level2 vdd sg13_lv_pmos w=4u l=0.13u
xp3 b g3b level3 vdd sg13_lv_pmos w=4u l=0.13u
xp4 b g4b level4 vdd sg13_lv_pmos w=4u l=0.13u
ca a 0 1p
cb b 0 1p
.control
set wr_singlescale
set wr_vecnames
save one level1 level2 level3 level4 a b i(vone) i(vlevel1) i(vlevel2) i(vlevel3) i(vlevel4)
tran 10p 130n 0 0.5n
wrdata charge.txt all
.endc
.end
"""


def step_sources():
    lines = []
    for step in range(1, 5):
        rise, fall = 10e-9 + (step - 1) * 30e-9, 10e-9 + (step - 1) * 30e-9 + 25e-9
        high = f"pwl(0 0 {rise:g} 0 {rise + 1e-10:g} 1.2 {fall:g} 1.2 {fall + 1e-10:g} 0)"
        low = f"pwl(0 1.2 {rise:g} 1.2 {rise + 1e-10:g} 0 {fall:g} 0 {fall + 1e-10:g} 1.2)"
        lines += [f"vg{step} g{step} 0 {high}", f"vg{step}b g{step}b 0 {low}"]
    return "\n".join(lines) + "\n"


def test_charging_energy_in_one_and_in_four_steps_by_hand(tmp_path):
    models = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/ngspice/models"
    write_spiceinit(tmp_path)
    run(tmp_path, "charge", HAND_DECK.format(models=models, steps=step_sources()))
    columns = bench.read_columns(tmp_path / "charge.txt")
    assert bench.at(columns, "a", 124e-9) == pytest.approx(1.2, abs=1e-3)
    assert bench.at(columns, "b", 124e-9) == pytest.approx(1.2, abs=1e-3)
    one = bench.energy(columns, {"vone": "one"}, 0.0, 130e-9)
    four = bench.energy(columns, {f"vlevel{step}": f"level{step}" for step in range(1, 5)}, 0.0, 130e-9)
    assert one == pytest.approx(1.44e-12, rel=0.05)
    assert four == pytest.approx(0.90e-12, rel=0.05)
