import math

from csar import devices
from csar.netlist.comparator import DEFAULT_SIZES

BOLTZMANN = 1.380649e-23
GAMMA = 2 / 3  # channel thermal noise factor in saturation

PAIR_LENGTH_UM = 2.0
PAIR_FINGER_UM = 2.0
PAIR_GM_ID = 9.0  # moderate inversion: noise and offset per area against speed
PAIR_OFFSET_SHARE = 0.45  # of the offset variance; the latch and its hold devices take the rest
TAIL_LENGTH_UM = 0.5
MINIMUM_WIDTH_UM = 0.3
RESET_TIME_NS = 5.0  # low phase of clk that the controller leaves between decisions
RESET_RESIDUAL_V = 1e-4  # first-stage outputs this close to vdd when the next decision starts
RESET_STEP_UM = 0.5


def _stage_two_sigma(sizes, avt_n, avt_p):
    """Offset of the latch and its hold devices, at the latch input."""
    def pair(group, avt):
        width, length, _ = sizes[group]
        return math.sqrt(2) * avt / math.sqrt(width * 1e6 * length * 1e6)

    return math.sqrt(pair("hold", avt_n) ** 2 + pair("latch_n", avt_n) ** 2 + pair("latch_p", avt_p) ** 2)


def _node_capacitance(corner, sizes, drains, gates):
    total = 0.0
    for group, device in drains:
        width, length, _ = sizes[group]
        total += devices.cdrain_per_w(device, corner, _table_length(length), 10.0) * width * 1e6
    for group, device in gates:
        width, length, _ = sizes[group]
        total += devices.cgg_per_w(device, corner, _table_length(length), 10.0) * width * 1e6
    return total


def _at_vgs(device, corner, length_um, vgs):
    """Table row nearest to vgs at one length, as a dict of its columns."""
    table = devices.gm_id_table(device, corner)
    rows = [index for index, value in enumerate(table["l_um"]) if abs(value - length_um) < 1e-6]
    if not rows:
        raise ValueError(f"length {length_um} um is not in the gm/Id table of {device}")
    best = min(rows, key=lambda index: abs(table["vgs"][index] - vgs))
    return {column: float(values[best]) for column, values in table.items()}


def _table_length(length):
    lengths = (0.13, 0.25, 0.5, 1.0, 2.0)
    return min(lengths, key=lambda candidate: abs(candidate - length * 1e6))


def _reset_time(corner, sizes):
    """Time for the reset pMOS to bring a first-stage output from ground to within the residual of vdd.

    The device is taken as a resistor of vdd over its saturation current, which
    overstates its triode resistance and leaves margin."""
    width, length, fingers = sizes["reset"]
    node = _node_capacitance(corner.name, sizes,
                             drains=[("input", "sg13_lv_nmos"), ("reset", "sg13_lv_pmos")],
                             gates=[("hold", "sg13_lv_nmos")])
    current = _at_vgs("sg13_lv_pmos", corner.name, _table_length(length), corner.vdd_v)["id_per_w"] * width * 1e6
    return node * corner.vdd_v / current * math.log(corner.vdd_v / RESET_RESIDUAL_V)


def _reset_size(spec, sizes):
    """Narrowest reset pMOS, on a half-micron step, that resets at every corner within the reset time."""
    width, length, fingers = sizes["reset"]
    trial = dict(sizes)
    while True:
        trial["reset"] = (width, length, fingers)
        if max(_reset_time(corner, trial) for corner in spec.corners) <= RESET_TIME_NS * 1e-9:
            return trial["reset"]
        width = round(width + RESET_STEP_UM * 1e-6, 9)
        if width > 20e-6:
            raise ValueError(f"no reset pMOS up to 20 um resets the first stage in {RESET_TIME_NS} ns")


def size(spec):
    """Sizes of the double-tail comparator and its predictions at each corner."""
    target = spec.comparator
    avt_n = devices.pelgrom_avt("sg13_lv_nmos")
    avt_p = devices.pelgrom_avt("sg13_lv_pmos")
    sizes = dict(DEFAULT_SIZES)

    # INPUT PAIR FROM PELGROM
    sigma_pair = target.offset_sigma_mv * 1e-3 * math.sqrt(PAIR_OFFSET_SHARE)
    area_um2 = 2 * avt_n**2 / sigma_pair**2
    fingers = math.ceil(area_um2 / PAIR_LENGTH_UM / PAIR_FINGER_UM)
    fingers += fingers % 2
    pair_width_um = fingers * PAIR_FINGER_UM
    sizes["input"] = (pair_width_um * 1e-6, PAIR_LENGTH_UM * 1e-6, fingers)

    # TAIL CARRIES THE PAIR CURRENT AT THE CHOSEN GM/ID
    typical = spec.typical.name
    pair_current = devices.id_per_w("sg13_lv_nmos", typical, PAIR_LENGTH_UM, PAIR_GM_ID) * pair_width_um
    tail_density = _at_vgs("sg13_lv_nmos", typical, TAIL_LENGTH_UM, spec.typical.vdd_v)["id_per_w"]
    tail_width_um = max(MINIMUM_WIDTH_UM, round(2 * pair_current / tail_density, 2))
    sizes["tail1"] = (tail_width_um * 1e-6, TAIL_LENGTH_UM * 1e-6, 1)

    sizes["reset"] = _reset_size(spec, sizes)

    pair_sigma = math.sqrt(2) * avt_n / math.sqrt(pair_width_um * PAIR_LENGTH_UM)
    predictions = {}
    for corner in spec.corners:
        vdd = corner.vdd_v
        kelvin = corner.temp_c + 273.15
        swing = vdd / 2

        # first-stage output node and latch node
        first = _node_capacitance(corner.name, sizes,
                                  drains=[("input", "sg13_lv_nmos"), ("reset", "sg13_lv_pmos")],
                                  gates=[("hold", "sg13_lv_nmos")])
        latch = _node_capacitance(corner.name, sizes,
                                  drains=[("latch_n", "sg13_lv_nmos"), ("latch_p", "sg13_lv_pmos"),
                                          ("hold", "sg13_lv_nmos")],
                                  gates=[("latch_n", "sg13_lv_nmos"), ("latch_p", "sg13_lv_pmos"),
                                         ("buf_n", "sg13_lv_nmos"), ("buf_p", "sg13_lv_pmos")])

        # integration: each side discharges its node by vdd/2 at half the tail current
        gm_id = PAIR_GM_ID
        current = devices.id_per_w("sg13_lv_nmos", corner.name, PAIR_LENGTH_UM, gm_id) * pair_width_um
        integration = first * swing / current
        noise = math.sqrt(4 * BOLTZMANN * kelvin * GAMMA / (gm_id * first * swing))
        gain = gm_id * swing

        # regeneration from the first-stage imbalance to half the supply
        latch_width, latch_length, _ = sizes["latch_n"]
        # the cross-coupled pair regenerates from vdd/2 gate bias
        latch_row = _at_vgs("sg13_lv_nmos", corner.name, _table_length(latch_length), swing)
        latch_gm = latch_row["gm_id"] * latch_row["id_per_w"] * latch_width * 1e6
        tau = latch / latch_gm
        start = gain * target.decision_input_mv * 1e-3
        decision = integration + tau * math.log(swing / start)

        offset = math.sqrt(pair_sigma**2 + (_stage_two_sigma(sizes, avt_n, avt_p) / gain) ** 2)
        # the pair's common source falls to ground at the end of each decision and is
        # recharged through the pair in reset, from vdd, to the input less a threshold
        input_capacitance = devices.cgg_per_w("sg13_lv_nmos", corner.name, PAIR_LENGTH_UM, gm_id) * pair_width_um
        source = 2 * input_capacitance + devices.cdrain_per_w("sg13_lv_nmos", corner.name, PAIR_LENGTH_UM,
                                                               gm_id) * 2 * pair_width_um
        source_swing = max(0.0, swing - devices.vth("sg13_lv_nmos", corner.name, PAIR_LENGTH_UM))
        energy = vdd**2 * 2 * (first + latch) + vdd * source * source_swing

        predictions[corner.name] = {
            "noise_uv": noise * 1e6,
            "reset_ns": _reset_time(corner, sizes) * 1e9,
            "offset_sigma_mv": offset * 1e3,
            "integration_ns": integration * 1e9,
            "decision_ns": decision * 1e9,
            "first_stage_gain": gain,
            "first_stage_node_ff": first * 1e15,
            "latch_node_ff": latch * 1e15,
            "energy_per_decision_pj": energy * 1e12,
            "input_capacitance_ff": input_capacitance * 1e15,
        }

    return {
        "sizes": {group: {"w_um": round(width * 1e6, 4), "l_um": round(length * 1e6, 4), "fingers": fingers}
                  for group, (width, length, fingers) in sizes.items()},
        "pair_area_um2": pair_width_um * PAIR_LENGTH_UM,
        "predictions": predictions,
    }


def sizes_from(sizing):
    """Size groups in metres, as the netlist and layout writers take them."""
    return {group: (entry["w_um"] * 1e-6, entry["l_um"] * 1e-6, entry["fingers"])
            for group, entry in sizing["sizes"].items()}
