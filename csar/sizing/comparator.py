import functools
import math

import numpy as np

from csar import devices
from csar.netlist import comparator as topology

BOLTZMANN = 1.380649e-23
GAMMA = 2 / 3  # channel thermal noise factor
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"

PAIR_STEP_UM = 0.4  # pair width grid, two 0.2 um fingers
PAIR_WIDEST_UM = 12.0
PAIR_TIE = 0.01
RAW_SLACK = 1.5  # raw offset over its target that the trim may take on, to save energy
TAIL_STEP_UM = 0.05
MINIMUM_WIDTH_UM = 0.15
RESET_TIME_NS = 5.0  # low phase of clk that the controller leaves between decisions
RESET_RESIDUAL_V = 1e-4  # first-stage outputs this close to vdd when the next decision starts
RESET_STEP_UM = 0.5
TRIM_SIGMAS = 4.5  # trim reach on each side, in raw offset sigmas
TRIM_MARGIN = 0.8  # of the step limit, against the model's error
TRIM_UNIT_STEP_UM = 0.005
TRIM_BITS_MAX = 10
DECISION_SHARE = 0.7  # of the decision time target, against the model's error
SETTLE_PASSES = 5
# Wiring on each net of the drawn cell, from csar.layout.parasitics on its Magic extraction.
# The layout follows the sizes only a little, so the figures of the last drawing stand in.
WIRE_FF = {"inp": 6.4, "fn": 10.4, "tail": 2.2, "lp": 10.2, "ltail": 2.2, "lpb": 6.1, "outp": 1.2, "ready": 3.1,
           "clk": 12.4, "clkb": 6.5}


class SizingError(ValueError):
    pass


# TABLE LOOK-UPS

@functools.lru_cache(maxsize=None)
def _curve(device, corner, length_um):
    table = devices.gm_id_table(device, corner)
    rows = np.abs(table["l_um"] - length_um) < 1e-6
    if not rows.any():
        raise SizingError(f"length {length_um} um is not in the gm/Id table of {device}")
    return {column: values[rows] for column, values in table.items()}


def _row(device, corner, length_um, vgs, column):
    """Column of the gm/Id table at one of its lengths, interpolated in vgs."""
    curve = _curve(device, corner, round(length_um, 6))
    voltages = curve["vgs"]
    if not voltages[0] <= vgs <= voltages[-1]:
        raise SizingError(f"vgs = {vgs:.3f} V is outside the table of {device} at {corner}")
    values = curve[column]
    if column == "id_per_w":
        return float(np.exp(np.interp(vgs, voltages, np.log(values))))
    return float(np.interp(vgs, voltages, values))


def _lowest(device, corner, length_um):
    return float(_curve(device, corner, round(length_um, 6))["vgs"][0])


def _um(size):
    width, length, _ = size
    return width * 1e6, length * 1e6


def _gate(size, device, corner, vgs):
    width, length = _um(size)
    return _row(device, corner, length, vgs, "cgg_per_w") * width


def _drain(size, device, corner):
    width, length = _um(size)
    return _row(device, corner, length, 0.0 + 0.3, "cdrain_per_w") * width


def _saturation_current(size, device, corner, vgs):
    width, length = _um(size)
    return _row(device, corner, length, vgs, "id_per_w") * width


# OPERATING POINT OF THE FIRST STAGE

def first_stage_bias(corner, sizes, vcm):
    return _bias(corner, sizes["input"], sizes["tail1"], vcm)


@functools.lru_cache(maxsize=4096)
def _bias(corner, input_size, tail_size, vcm):
    """Tail node voltage, pair current per side and pair gm/Id while the first stage integrates.

    The clocked tail is in triode with its gate at vdd, and the pair sees its
    common source as a back bias. The tail node settles where the tail
    carries the current of both sides."""
    pair_width, pair_length = _um(input_size)
    tail_width, tail_length = _um(tail_size)
    body = devices.body_effect(NMOS, corner.name, pair_length)

    def pair_current(node):
        return _row(NMOS, corner.name, pair_length, vcm - node * (1 + body), "id_per_w") * pair_width

    def excess(node):
        return devices.triode_id_per_w(NMOS, corner.name, tail_length, node) * tail_width - 2 * pair_current(node)

    lowest = _lowest(NMOS, corner.name, pair_length)
    low, high = 1e-3, min((vcm - lowest - 1e-3) / (1 + body), corner.vdd_v / 2)
    if excess(low) >= 0 or excess(high) <= 0:
        raise SizingError(f"no tail node voltage balances the first stage at {corner.name}")
    for _ in range(40):
        middle = (low + high) / 2
        low, high = (middle, high) if excess(middle) < 0 else (low, middle)
    node = (low + high) / 2
    vgs = vcm - node * (1 + body)
    return {"tail_v": node, "current": pair_current(node), "vgs": vgs,
            "gm_id": _row(NMOS, corner.name, pair_length, vgs, "gm_id")}


# NODE CAPACITANCES

def trim_capacitance(corner, sizes, elements):
    """Capacitance of the trim array on one first-stage node, and the swing of one unit.

    An active capacitor (plates low) is inverted over the whole fall of its
    gate, an inactive one keeps only its overlap and depletion share. Half of
    the A and B capacitors are active on each side at the middle code."""
    vdd = corner.vdd_v
    base_width, length = _um(sizes["trim_b"])
    on = _row(NMOS, corner.name, length, vdd, "cgg_per_w")
    off = _row(NMOS, corner.name, length, _lowest(NMOS, corner.name, length), "cgg_per_w")
    total = 0.0
    for k in range(elements):
        wide, _ = _um(sizes[f"trim_a{k}"])
        total += topology.trim_copies(k, elements) * (wide + base_width) * (on + off) / 2
    return total, on - off


def node_capacitances(corner, sizes, elements):
    vdd = corner.vdd_v
    hold_vgs = (vdd + devices.vth(NMOS, corner.name, _um(sizes["hold"])[1])) / 2
    trim, _ = trim_capacitance(corner, sizes, elements)
    first = {
        "pair_drain": _drain(sizes["input"], NMOS, corner.name),
        "reset_drain": _drain(sizes["reset"], PMOS, corner.name),
        "hold_gate": _gate(sizes["hold"], NMOS, corner.name, hold_vgs),
        "trim": trim,
        "wiring": WIRE_FF["fn"] * 1e-15,
    }
    latch = (_drain(sizes["latch_n"], NMOS, corner.name) + _drain(sizes["latch_p"], PMOS, corner.name)
             + _drain(sizes["hold"], NMOS, corner.name)
             + _gate(sizes["latch_n"], NMOS, corner.name, vdd / 2) + _gate(sizes["latch_p"], PMOS, corner.name, vdd / 2)
             + _gate(sizes["buf_n"], NMOS, corner.name, vdd / 2) + _gate(sizes["buf_p"], PMOS, corner.name, vdd / 2)
             + WIRE_FF["lp"] * 1e-15)
    buffered = (_drain(sizes["buf_n"], NMOS, corner.name) + _drain(sizes["buf_p"], PMOS, corner.name)
                + _gate(sizes["out_n"], NMOS, corner.name, vdd / 2) + _gate(sizes["out_p"], PMOS, corner.name, vdd / 2)
                + _gate(sizes["ready_n"], NMOS, corner.name, vdd / 2) + _gate(sizes["ready_p"], PMOS, corner.name, vdd / 2)
                + WIRE_FF["lpb"] * 1e-15)
    output = (_drain(sizes["out_n"], NMOS, corner.name) + _drain(sizes["out_p"], PMOS, corner.name)
              + WIRE_FF["outp"] * 1e-15)
    ready = (2 * _drain(sizes["ready_p"], PMOS, corner.name) + _drain(sizes["ready_n"], NMOS, corner.name)
             + WIRE_FF["ready"] * 1e-15)
    clock = (_gate(sizes["tail1"], NMOS, corner.name, vdd) + 2 * _gate(sizes["reset"], PMOS, corner.name, vdd)
             + _gate(sizes["clkinv_n"], NMOS, corner.name, vdd) + _gate(sizes["clkinv_p"], PMOS, corner.name, vdd)
             + WIRE_FF["clk"] * 1e-15)
    inverted_clock = (_drain(sizes["clkinv_n"], NMOS, corner.name) + _drain(sizes["clkinv_p"], PMOS, corner.name)
                      + _gate(sizes["tail2"], PMOS, corner.name, vdd) + WIRE_FF["clkb"] * 1e-15)
    return {"first": first, "first_total": sum(first.values()), "latch": latch, "buffered": buffered,
            "output": output, "ready": ready, "clock": clock, "inverted_clock": inverted_clock}


def input_capacitance(corner, sizes, bias):
    """Capacitance of one input while the comparator resets, with its wiring.

    With the tail off, the common source floats up to the gate and the pair is
    off, so the gate sees its overlaps and depletion share, taken from the
    table at its lowest Vgs."""
    width, length = _um(sizes["input"])
    gate = _row(NMOS, corner.name, length, _lowest(NMOS, corner.name, length), "cgg_per_w") * width
    return gate + WIRE_FF["inp"] * 1e-15


def source_capacitance(corner, sizes, bias):
    """Common source of the pair: two thirds of each gate as in saturation, the source junctions and the tail drain."""
    width, length = _um(sizes["input"])
    gates = 2 * 2 / 3 * _row(NMOS, corner.name, length, bias["vgs"], "cgg_per_w") * width
    return (gates + 2 * _drain(sizes["input"], NMOS, corner.name) + _drain(sizes["tail1"], NMOS, corner.name)
            + WIRE_FF["tail"] * 1e-15)


# OFFSET

def raw_offset_sigma(corner, sizes, gain):
    """Pelgrom sigma of the pair, with the hold devices and the latch referred through the first-stage gain."""
    def pair(group, device):
        width, length = _um(sizes[group])
        return math.sqrt(2) * devices.pelgrom_avt(device) / math.sqrt(width * length)

    latch = math.sqrt(pair("hold", NMOS) ** 2 + pair("latch_n", NMOS) ** 2 + pair("latch_p", PMOS) ** 2)
    return math.sqrt(pair("input", NMOS) ** 2 + (latch / gain) ** 2)


# RESET

def reset_time(corner, sizes, elements):
    """Time for the reset pMOS to bring a first-stage output from ground to within the residual of vdd.

    The device is taken as a resistor of vdd over its saturation current, which
    overstates its triode resistance and leaves margin."""
    node = node_capacitances(corner, sizes, elements)["first_total"]
    current = _saturation_current(sizes["reset"], PMOS, corner.name, corner.vdd_v)
    return node * corner.vdd_v / current * math.log(corner.vdd_v / RESET_RESIDUAL_V)


# PREDICTIONS AT ONE CORNER

def predict(corner, sizes, elements, vcm, decision_input_v):
    vdd = corner.vdd_v
    kelvin = corner.temp_c + 273.15
    bias = first_stage_bias(corner, sizes, vcm)
    nodes = node_capacitances(corner, sizes, elements)
    first = nodes["first_total"]
    release = devices.vth(NMOS, corner.name, _um(sizes["hold"])[1])
    swing = vdd - release
    gain = bias["gm_id"] * swing

    # noise over the fall to the hold threshold
    noise = math.sqrt(4 * BOLTZMANN * kelvin * GAMMA / (bias["gm_id"] * first * swing))

    # trim: a unit of width moved between the sides shifts the threshold by its charge share times Id/gm
    _, unit_swing = trim_capacitance(corner, sizes, elements)
    unit = TRIM_UNIT_STEP_UM * unit_swing
    step_per_unit = 2 * unit / first / bias["gm_id"]
    base = _um(sizes["trim_b"])[0]
    units = [topology.trim_copies(k, elements) * (_um(sizes[f"trim_a{k}"])[0] - base) / TRIM_UNIT_STEP_UM
             for k in range(elements)]
    step = step_per_unit * units[1] if elements > 1 else step_per_unit * units[0]
    reach = step_per_unit * sum(units) / 2

    # The tail node floats up to about the input common mode in reset, so the tail first
    # discharges it with both first-stage outputs until they reach the hold threshold.
    source = source_capacitance(corner, sizes, bias)
    integration = (2 * first * swing + source * (vcm - bias["tail_v"])) / (2 * bias["current"])
    latch_width, latch_length = _um(sizes["latch_n"])
    p_width, p_length = _um(sizes["latch_p"])
    latch_gm = (_row(NMOS, corner.name, latch_length, vdd / 2, "gm_id")
                * _row(NMOS, corner.name, latch_length, vdd / 2, "id_per_w") * latch_width
                + _row(PMOS, corner.name, p_length, vdd / 2, "gm_id")
                * _row(PMOS, corner.name, p_length, vdd / 2, "id_per_w") * p_width)
    tau = nodes["latch"] / latch_gm
    start = gain * decision_input_v
    latch_tail = _saturation_current(sizes["tail2"], PMOS, corner.name, vdd)
    regeneration = nodes["latch"] * vdd / 2 / latch_tail + tau * math.log((vdd / 2) / start)
    buffer_delay = nodes["buffered"] * vdd / 2 / _saturation_current(sizes["buf_n"], NMOS, corner.name, vdd)
    ready_delay = nodes["ready"] * vdd / 2 / _saturation_current(sizes["ready_p"], PMOS, corner.name, vdd)
    decision = integration + regeneration + buffer_delay + ready_delay

    # energy from vdd and the clock driver, one decision that runs to the end and its reset
    crowbar = latch_tail * integration * vdd
    trim_share = nodes["first"]["trim"]
    energy = {
        "first_stage": 2 * (first - trim_share) * vdd**2 + source * vcm * vdd,
        "trim": 2 * trim_share * vdd**2,
        "latch": (nodes["latch"] + nodes["buffered"] + nodes["output"] + nodes["ready"]) * vdd**2 + crowbar,
        "clock": (nodes["clock"] + nodes["inverted_clock"]) * vdd**2,
    }

    return {
        "noise_uv": noise * 1e6,
        "offset_raw_sigma_mv": raw_offset_sigma(corner, sizes, gain) * 1e3,
        "trim_step_mv": step * 1e3,
        "trim_reach_mv": reach * 1e3,
        "input_capacitance_ff": input_capacitance(corner, sizes, bias) * 1e15,
        "decision_ns": decision * 1e9,
        "integration_ns": integration * 1e9,
        "regeneration_ns": regeneration * 1e9,
        "energy_per_decision_pj": sum(energy.values()) * 1e12,
        "energy_terms_pj": {name: term * 1e12 for name, term in energy.items()},
        "reset_ns": reset_time(corner, sizes, elements) * 1e9,
        "first_stage_gain": gain,
        "pair_gm_id": bias["gm_id"],
        "pair_current_ua": bias["current"] * 1e6,
        "tail_node_v": bias["tail_v"],
        "first_stage_node_ff": first * 1e15,
        "first_stage_terms_ff": {name: value * 1e15 for name, value in nodes["first"].items()},
        "latch_node_ff": nodes["latch"] * 1e15,
    }


# SIZING

def _with(sizes, group, width_um):
    _, length, fingers = sizes[group]
    return dict(sizes, **{group: (round(width_um, 4) * 1e-6, length, fingers)})


def _tail(spec, sizes, elements, forecast):
    """The narrowest tail that decides in time at the slow corner, for the highest gm/Id of the pair."""
    target = spec.comparator
    limit = DECISION_SHARE * target.decision_time_ns
    worst = spec.corner(target.corner)
    width = MINIMUM_WIDTH_UM
    while forecast(worst, _with(sizes, "tail1", width), elements)["decision_ns"] > limit:
        width = round(width + TAIL_STEP_UM, 4)
        if width > 10:
            raise SizingError(f"no tail up to 10 um decides within {limit:g} ns at {worst.name} "
                              f"({DECISION_SHARE:g} of comparator.decision_time_ns)")
    return _with(sizes, "tail1", width)


def _pair(spec, sizes, elements, forecast):
    """The pair that takes the least energy at typical once the trim is sized to its raw offset.

    A wider pair adds drain and common-source charge, a narrower one needs a
    longer trim array on fn and fp. The pair must meet the noise target at its
    corner and keep the raw offset within RAW_SLACK of its target, because the
    offset left after calibration at a shifted common mode grows with the raw
    offset. Within PAIR_TIE of the least energy, the wider pair is taken."""
    target = spec.comparator
    candidates = []
    width = PAIR_STEP_UM
    while width <= PAIR_WIDEST_UM:
        trial = _with(sizes, "input", width)
        try:
            count, trimmed = _trim(spec, trial, forecast)
        except SizingError:
            width = round(width + PAIR_STEP_UM, 4)
            continue
        forecasts = {corner.name: forecast(corner, trimmed, count) for corner in spec.corners}
        fits = (max(item["input_capacitance_ff"] for item in forecasts.values()) <= target.input_capacitance_ff
                and forecasts[target.corner]["noise_uv"] <= target.noise_target_uv
                and forecasts[spec.typical.name]["offset_raw_sigma_mv"] <= RAW_SLACK * target.raw_offset_sigma_mv)
        if fits:
            candidates.append((forecasts[spec.typical.name]["energy_per_decision_pj"], width))
        width = round(width + PAIR_STEP_UM, 4)
    if not candidates:
        raise SizingError(f"no input pair up to {PAIR_WIDEST_UM} um meets comparator.noise_target_uv, "
                          f"comparator.input_capacitance_ff and {RAW_SLACK:g} times comparator.raw_offset_sigma_mv "
                          f"with a trim array that reaches")
    least = min(energy for energy, _ in candidates)
    chosen = max(width for energy, width in candidates if energy <= least * (1 + PAIR_TIE))
    return _with(sizes, "input", chosen)


def _reset(spec, sizes, elements):
    """The narrowest reset pMOS, on its step, that resets at every corner in time."""
    width = RESET_STEP_UM
    sizes = _with(sizes, "reset", width)
    while max(reset_time(corner, sizes, elements) for corner in spec.corners) > RESET_TIME_NS * 1e-9:
        width = round(width + RESET_STEP_UM, 4)
        sizes = _with(sizes, "reset", width)
        if width > 20:
            raise SizingError(f"no reset pMOS up to 20 um resets the first stage in {RESET_TIME_NS} ns")
    return sizes


def _trim(spec, sizes, forecast):
    """Fewest elements, then the largest unit, with the step in margin and the reach over TRIM_SIGMAS."""
    target = spec.comparator
    core = {group: value for group, value in sizes.items() if not group.startswith("trim")}
    found = None
    for count in range(2, TRIM_BITS_MAX + 2):
        for unit_steps in range(1, 41):
            trial = dict(core, **topology.trim_sizes(count, unit=unit_steps * TRIM_UNIT_STEP_UM * 1e-6))
            forecasts = {corner.name: forecast(corner, trial, count) for corner in spec.corners}
            if max(item["trim_step_mv"] for item in forecasts.values()) > TRIM_MARGIN * target.trim_step_mv:
                break
            if all(item["trim_reach_mv"] >= TRIM_SIGMAS * item["offset_raw_sigma_mv"] for item in forecasts.values()):
                found = (count, trial)
        if found:
            return found
    raise SizingError(f"no trim array of up to {TRIM_BITS_MAX} bits reaches {TRIM_SIGMAS} raw sigmas "
                      f"with a step of at most {TRIM_MARGIN:g} of comparator.trim_step_mv")


def size(spec):
    """Sizes of the trimmed double-tail comparator and its predictions at each corner.

    The tail, the pair and the reset depend on the trim array through the
    first-stage node, and the trim on them, so the steps repeat until no size moves."""
    target = spec.comparator
    typical = spec.typical
    worst = spec.corner(target.corner)
    corner_vcm = {corner.name: spec.input.vcms_v * corner.vdd_v / spec.vdd_v for corner in spec.corners}

    def forecast(corner, trial, count):
        return predict(corner, trial, count, corner_vcm[corner.name], target.decision_input_mv * 1e-3)

    elements = topology.DEFAULT_TRIM_ELEMENTS
    sizes = dict(topology.CORE_SIZES, **topology.trim_sizes(elements))
    for _ in range(SETTLE_PASSES):
        before = (elements, dict(sizes))
        sizes = _tail(spec, sizes, elements, forecast)
        sizes = _pair(spec, sizes, elements, forecast)
        sizes = _reset(spec, sizes, elements)
        elements, sizes = _trim(spec, sizes, forecast)
        if (elements, sizes) == before:
            break
    else:
        raise SizingError(f"the sizes still moved after {SETTLE_PASSES} passes")
    forecasts = {corner.name: forecast(corner, sizes, elements) for corner in spec.corners}

    if forecasts[worst.name]["decision_ns"] >= target.decision_time_ns:
        raise SizingError(f"decision time {forecasts[worst.name]['decision_ns']:.2f} ns at {worst.name} "
                          f"is not below comparator.decision_time_ns ({target.decision_time_ns} ns)")
    largest_input = max(forecast["input_capacitance_ff"] for forecast in forecasts.values())
    if largest_input > target.input_capacitance_ff:
        raise SizingError(f"input capacitance {largest_input:.1f} fF exceeds comparator.input_capacitance_ff "
                          f"({target.input_capacitance_ff} fF)")
    held = largest_input + target.held_switch_capacitance_ff
    from csar.sizing import capacitors
    sampling = capacitors.sampling_ff(spec, typical.name)

    pair_width, pair_length = _um(sizes["input"])
    raw = forecasts[typical.name]["offset_raw_sigma_mv"]
    return {
        "raw_offset_target_met": raw <= target.raw_offset_sigma_mv,
        "sizes": {group: {"w_um": round(width * 1e6, 4), "l_um": round(length * 1e6, 4), "fingers": fingers}
                  for group, (width, length, fingers) in sizes.items()},
        "trim_elements": elements,
        "pair_area_um2": pair_width * pair_length,
        "held_capacitance_ff": held,
        "held_cm_k": held / (sampling + held),
        "predictions": forecasts,
    }


def sizes_from(sizing):
    """Size groups in metres, as the netlist and layout writers take them."""
    return {group: (entry["w_um"] * 1e-6, entry["l_um"] * 1e-6, entry["fingers"])
            for group, entry in sizing["sizes"].items()}
