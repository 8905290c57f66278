import math

import numpy as np

from csar import devices
from csar.netlist import track_hold as topology
from csar.sizing.comparator import BOLTZMANN, SizingError

SWITCH_STEP_UM = 0.1
SWITCH_WIDEST_UM = 20.0
SWITCH_LENGTH_UM = 0.13
BOOT_LOAD_MARGIN = 1.3  # on the boot node's load, against the hv devices and the wiring that csar does not model
BOOT_UNITS_MAX = 32
DISTORTION_SHARE = 0.5  # of the switch budget left to the switch's own distortion
INPUT_FREQUENCY_FS = 0.49  # near-Nyquist test tone, as a fraction of the sample rate
HV_JUNCTION_FF_PER_UM = 1.0  # drain junction of an sg13_hv device, estimated
HV_GATE_FF_PER_UM2 = 5.0  # thick-oxide gate, estimated
WELL_FF = 4.0  # n-wells of P1 and P2 on node A, to the substrate
# Wiring to fixed nets in the hold, from the rc extraction of track_hold drawn with 4.8 um units: vp to
# vss, vinp and vcm, and nodes a and b to vss. Their couplings to each other (vp to b 9.7 fF, a to b
# 12.7 fF) are not in the charge model. boot: nodes a and b of the extracted bootstrap (4.7 and 6.8 fF).
WIRE_FF = {"vp": 5.0, "a": 7.3, "b": 16.9, "boot": 11.5}
CHARGE_POINTS = 13  # inputs at which the held common mode is solved over a range


# DEVICE ESTIMATES

def _strong(device, corner, length):
    """gm/Id of the table's strongest row, where a switch that is on sits."""
    table = devices.gm_id_table(device, corner)
    rows = np.abs(table["l_um"] - length) < 1e-6
    return float(table["gm_id"][rows].min())


def gate_ff(device, corner, width_um, length_um=SWITCH_LENGTH_UM):
    return devices.cgg_per_w(device, corner, length_um, _strong(device, corner, length_um)) * width_um * 1e15


def drain_ff(device, corner, width_um, length_um=SWITCH_LENGTH_UM):
    return devices.cdrain_per_w(device, corner, length_um, _strong(device, corner, length_um)) * width_um * 1e15


def _um(size):
    return size[0] * 1e6, size[1] * 1e6


# HELD COMMON MODE

def held_nodes(vinp, vinn, vcms, caps):
    """VP, VN and node A after the charge sharing of the hold phase, from the charge on every node.

    caps holds c1 .. c4 and the parasitics cp (VP and VN each), ca and cb (nodes A and B) in farads.
    In track VP and VN sit at the inputs, node B at ground and node A at vcms, with the input-side
    plates of C3 and C4 at the inputs. In hold those plates are grounded, B joins A and the top
    plates float, so three charges are kept: on VP, on VN and on the joined A and B."""
    c1, c2, c3, c4 = caps["c1"], caps["c2"], caps["c3"], caps["c4"]
    cp, ca, cb = caps["cp"], caps["ca"], caps["cb"]
    matrix = np.array([
        [c1 + cp, 0.0, -c1],
        [0.0, c2 + cp, -c2],
        [-c1, -c2, c1 + c2 + c3 + c4 + ca + cb],
    ])
    charge = np.array([
        (c1 + cp) * vinp,
        (c2 + cp) * vinn,
        -c1 * vinp - c2 * vinn + c3 * (vcms - vinp) + c4 * (vcms - vinn) + ca * vcms,
    ])
    vp, vn, node = np.linalg.solve(matrix, charge)
    return float(vp), float(vn), float(node)


def cm_error_mv(vinp, vinn, vcms, caps):
    vp, vn, _ = held_nodes(vinp, vinn, vcms, caps)
    return ((vp + vn) / 2 - vcms) * 1e3


def held_gain(vcms, caps, swing=0.1):
    """Held differential over input differential. The parasitics move both held nodes alike, so it is one
    unless C1 and C2 or their parasitics differ."""
    vp_high, vn_high, _ = held_nodes(vcms + swing / 2, vcms - swing / 2, vcms, caps)
    vp_low, vn_low, _ = held_nodes(vcms - swing / 2, vcms + swing / 2, vcms, caps)
    return ((vp_high - vn_high) - (vp_low - vn_low)) / (2 * swing)


def worst_cm_error_mv(pairs, vcms, caps):
    """Held common-mode error of largest magnitude over (vinp, vinn) pairs, and the pair that gives it."""
    errors = [(cm_error_mv(vinp, vinn, vcms, caps), (vinp, vinn)) for vinp, vinn in pairs]
    return max(errors, key=lambda item: abs(item[0]))


def input_ranges(spec, corner):
    """Input pairs of the single-ended and full-scale differential ranges at a corner's vref."""
    vref = spec.vref_at(corner)
    vcm = spec.input.full_scale_cm_v * corner.vdd_v / spec.vdd_v
    steps = np.linspace(0.0, 1.0, CHARGE_POINTS)
    single = [(vref * step, 0.0) for step in steps]
    half = spec.input.full_scale_diff_v * vref / spec.vref_v / 2
    differential = [(vcm + half * (2 * step - 1), vcm - half * (2 * step - 1)) for step in steps]
    return single, differential


# PARASITICS

def held_parasitic_ff(corner, sizes, switch_um, comparator_ff):
    """Capacitance to ground on VP: the comparator, the sampling switch, the pre-boost and calibration gates."""
    name = corner.name
    pre_n, pre_p = _um(sizes["pre_n"]), _um(sizes["pre_p"])
    cal_n, cal_p = _um(sizes["cal_n"]), _um(sizes["cal_p"])
    return (comparator_ff + drain_ff("sg13_lv_nmos", name, switch_um)
            + drain_ff("sg13_lv_nmos", name, pre_n[0]) + drain_ff("sg13_lv_pmos", name, pre_p[0])
            + drain_ff("sg13_lv_nmos", name, cal_n[0]) + drain_ff("sg13_lv_pmos", name, cal_p[0])
            + WIRE_FF["vp"])


def node_parasitics_ff(corner, sizes):
    """Capacitance to ground on nodes A and B from the switches that meet there."""
    name = corner.name
    tg_n, tg_p = _um(sizes["tg_n"])[0], _um(sizes["tg_p"])[0]
    ground_b = _um(sizes["ground_b"])[0]
    a = 2 * (drain_ff("sg13_lv_nmos", name, tg_n) + drain_ff("sg13_lv_pmos", name, tg_p)) + WIRE_FF["a"]
    b = (drain_ff("sg13_lv_nmos", name, tg_n) + drain_ff("sg13_lv_pmos", name, tg_p)
         + drain_ff("sg13_lv_nmos", name, ground_b) + WIRE_FF["b"])
    return a, b


def boot_load_ff(corner, boot_sizes, switch_um):
    """Capacitance that the boot capacitor shares its charge with when the switch turns on."""
    name = corner.name
    plate = _um(boot_sizes["plate"])[0]
    recharge_w, recharge_l = _um(boot_sizes["recharge"])
    pass_w = _um(boot_sizes["pass"])[0]
    protect = _um(boot_sizes["protect"])[0]
    gates = (gate_ff("sg13_lv_nmos", name, switch_um) + gate_ff("sg13_lv_nmos", name, plate)
             + HV_GATE_FF_PER_UM2 * recharge_w * recharge_l)
    junctions = HV_JUNCTION_FF_PER_UM * (2 * pass_w + protect + 2 * recharge_w)
    return gates + junctions + WELL_FF + WIRE_FF["boot"]


# SWITCH

def on_resistance(corner, width_um, vs, drive="boost90"):
    return 1.0 / (devices.switch_conductance("sg13_lv_nmos", drive, corner.name, SWITCH_LENGTH_UM, vs) * width_um)


def ground_resistance(corner, sizes):
    width = _um(sizes["ground_b"])[0]
    return 1.0 / (devices.switch_conductance("sg13_lv_nmos", "rail", corner.name, SWITCH_LENGTH_UM, 0.0) * width)


def settling_tau(corner, width_um, sizes, c1, cp):
    """Time constant of a held node behind the switch at the top of the input range, with N5 in its loop."""
    return on_resistance(corner, width_um, corner.vdd_v) * (c1 + cp) + ground_resistance(corner, sizes) * 2 * c1


def distortion_mv(spec, corner, width_um, c1, cp):
    """Amplitude of the tracking error that follows the switch's resistance over a full-scale tone.

    A fixed resistance only delays the tone. Its change over the input range gives an error of
    2 pi f A (tau_high - tau_low), with A the swing of one held node."""
    frequency = INPUT_FREQUENCY_FS * spec.sample_rate_sps
    swing = spec.input.full_scale_diff_v * spec.vref_at(corner) / spec.vref_v / 2
    low = on_resistance(corner, width_um, 0.0)
    high = on_resistance(corner, width_um, corner.vdd_v)
    return 2 * math.pi * frequency * swing * (high - low) * (c1 + cp) * 1e3


def _width_steps():
    count = round(SWITCH_WIDEST_UM / SWITCH_STEP_UM)
    return [round(SWITCH_STEP_UM * step, 4) for step in range(5, count + 1)]


# SIZE

def size(spec, comparator_sizing, capacitor_sizing):
    """Sizes of the track-and-hold and its bootstrapped switch, and their predictions at each corner."""
    target = spec.track_hold
    worst = spec.corner(target.corner)
    unit_w, unit_l = capacitor_sizing["unit_w_um"], capacitor_sizing["unit_l_um"]
    sampling_units, cm_units = capacitor_sizing["sampling_units"], capacitor_sizing["cm_units"]
    sizes = dict(topology.TRACK_HOLD_SIZES)
    boot_sizes = dict(topology.BOOTSTRAP_SIZES)

    def capacitors(corner):
        unit = devices.cmim_capacitance(unit_w, unit_l, corner.name)
        return unit, sampling_units * unit, cm_units * unit

    def comparator_ff(corner):
        return comparator_sizing["predictions"][corner.name]["input_capacitance_ff"]

    # switch: settling of a full-scale step after the pre-boost phase, and its own distortion
    window = (spec.track_time_ns - target.pre_boost_ns) * 1e-9
    step_v = spec.vref_at(worst)
    allowed = target.settling_lsb * spec.lsb_v * spec.vref_at(worst) / spec.vref_v
    tau_max = window / math.log(step_v / allowed)
    budget = spec.noise_budget.as_dict()["switch_settling_mv"] * DISTORTION_SHARE
    _, c1, _ = capacitors(worst)
    for width in _width_steps():
        cp = held_parasitic_ff(worst, sizes, width, comparator_ff(worst)) * 1e-15
        if settling_tau(worst, width, sizes, c1, cp) <= tau_max and distortion_mv(spec, worst, width, c1, cp) <= budget:
            switch_um = width
            break
    else:
        raise SizingError(f"no switch up to {SWITCH_WIDEST_UM:g} um settles within {tau_max * 1e9:.1f} ns "
                          f"and keeps its distortion within {budget:g} mV at {worst.name}")
    boot_sizes["switch"] = (switch_um * 1e-6, SWITCH_LENGTH_UM * 1e-6, 1)

    # boot capacitor: overdrive after sharing with the switch gate and the boost node, at every corner
    for units in range(1, BOOT_UNITS_MAX + 1):
        if all(units * capacitors(corner)[0] * 1e15
               / (units * capacitors(corner)[0] * 1e15 + BOOT_LOAD_MARGIN * boot_load_ff(corner, boot_sizes, switch_um))
               >= target.boost_overdrive for corner in spec.corners):
            boot_units = units
            break
    else:
        raise SizingError(f"{BOOT_UNITS_MAX} boot units do not keep {target.boost_overdrive:g} of vdd on the switch gate")

    predictions = {}
    for corner in spec.corners:
        unit, c1, c3 = capacitors(corner)
        cp = held_parasitic_ff(corner, sizes, switch_um, comparator_ff(corner)) * 1e-15
        ca, cb = (value * 1e-15 for value in node_parasitics_ff(corner, sizes))
        caps = {"c1": c1, "c2": c1, "c3": c3, "c4": c3, "cp": cp, "ca": ca, "cb": cb}
        vcms = spec.input.vcms_v * corner.vdd_v / spec.vdd_v
        errors = cm_errors(spec, corner, caps)
        tau = settling_tau(corner, switch_um, sizes, c1, cp)
        boot = boot_units * unit * 1e15
        load = boot_load_ff(corner, boot_sizes, switch_um)
        lsb = spec.lsb_v * spec.vref_at(corner) / spec.vref_v
        predictions[corner.name] = {
            "unit_ff": unit * 1e15,
            "c1_ff": c1 * 1e15,
            "c3_ff": c3 * 1e15,
            "held_parasitic_ff": cp * 1e15,
            "node_a_ff": ca * 1e15,
            "node_b_ff": cb * 1e15,
            "cm_k": cp / (c1 + cp),
            **errors,
            "held_gain": held_gain(vcms, caps),
            "on_resistance_ohm": {f"{vs:g}": on_resistance(corner, switch_um, vs)
                                  for vs in (0.0, corner.vdd_v / 2, corner.vdd_v)},
            "settling_tau_ns": tau * 1e9,
            "settling_error_lsb": spec.vref_at(corner) * math.exp(-window / tau) / lsb,
            "distortion_mv": distortion_mv(spec, corner, switch_um, c1, cp),
            "ktc_uv": math.sqrt(2 * BOLTZMANN * (corner.temp_c + 273.15) / (c1 + cp)) * 1e6,
            "boot_ff": boot,
            "boot_load_ff": load,
            "boost_overdrive": boot / (boot + load),
        }

    def table(entries):
        return {group: {"w_um": round(w * 1e6, 4), "l_um": round(l * 1e6, 4), "fingers": fingers}
                for group, (w, l, fingers) in entries.items()}

    return {
        "track_hold": {"sizes": table(sizes), "units": {"sampling": sampling_units, "cm": cm_units},
                       "unit_um": [unit_w, unit_l],
                       "settling_tau_max_ns": tau_max * 1e9, "settling_window_ns": window * 1e9,
                       "cm_error_target_mv": target.cm_error_mv,
                       "cm_error_target_met": all(abs(p["cm_error_single_mv"]) <= target.cm_error_mv
                                                  for p in predictions.values()),
                       "predictions": predictions},
        "bootstrap": {"sizes": table(boot_sizes), "units": {"boot": boot_units}, "unit_um": [unit_w, unit_l],
                      "switch_um": switch_um},
    }


def cm_errors(spec, corner, caps):
    """Held common-mode errors at the worst single-ended and differential inputs and in the case at VcmS + 0.2 V."""
    vcms = spec.input.vcms_v * corner.vdd_v / spec.vdd_v
    single, differential = input_ranges(spec, corner)
    single_error, single_at = worst_cm_error_mv(single, vcms, caps)
    differential_error, _ = worst_cm_error_mv(differential, vcms, caps)
    vcm_high = vcms + 0.2
    amplitude = min(vcm_high, corner.vdd_v - vcm_high) * 0.9
    return {"cm_error_single_mv": single_error, "cm_error_single_at_v": single_at[0],
            "cm_error_differential_mv": differential_error,
            "cm_error_high_cm_mv": cm_error_mv(vcm_high + amplitude / 2, vcm_high - amplitude / 2, vcms, caps)}


def in_core(spec, entry, dac_entry):
    """The held common-mode errors with the DAC's capacitance on VP and VN as well, as in sar8_core."""
    found = {}
    for corner in spec.corners:
        own = entry["predictions"][corner.name]
        extra = dac_entry["predictions"][corner.name]["held_node_ff"]
        caps = {"c1": own["c1_ff"], "c2": own["c1_ff"], "c3": own["c3_ff"], "c4": own["c3_ff"],
                "cp": own["held_parasitic_ff"] + extra, "ca": own["node_a_ff"], "cb": own["node_b_ff"]}
        caps = {name: value * 1e-15 for name, value in caps.items()}
        found[corner.name] = dict(cm_errors(spec, corner, caps), held_parasitic_ff=caps["cp"] * 1e15, dac_ff=extra)
    return found


def sizes_from(entry):
    return {group: (value["w_um"] * 1e-6, value["l_um"] * 1e-6, value["fingers"])
            for group, value in entry["sizes"].items()}
