"""Bootstrapped switch and the common-mode adjusting track-and-hold: topology and ngspice subcircuits."""

BOOTSTRAP_PORTS = ["vdd", "vss", "g", "vin", "vout"]
TRACK_HOLD_PORTS = ["vdd", "vss", "vinp", "vinn", "vcm", "vp", "vn", "track", "boost", "share", "cal"]

MODELS = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos", "hn": "sg13_hv_nmos", "hp": "sg13_hv_pmos"}

# name, kind, drain, gate, source, bulk, size group
BOOTSTRAP_DEVICES = [
    # input buffer
    ("mi1n", "n", "gb", "g", "vss", "vss", "logic_n"),
    ("mi1p", "p", "gb", "g", "vdd", "vdd", "logic_p"),
    # gate pull-down, with the thick-oxide nMOS taking the boosted gate off the thin one
    ("mn1", "n", "x", "gb", "vss", "vss", "pulldown"),
    ("mn2", "hn", "b", "vdd", "x", "vss", "protect"),
    # boosted node to the switch gate, and the recharge of the boot capacitor
    ("mp1", "hp", "b", "gb", "a", "a", "pass"),
    ("mp2", "hp", "a", "b", "vdd", "a", "recharge"),
    # bottom plate of the boot capacitor, driven from the input
    ("mi2p", "p", "c", "gb", "vin", "vin", "logic_p"),
    ("mi2n", "n", "c", "gb", "vss", "vss", "logic_n"),
    ("mnc", "n", "vin", "b", "c", "vss", "plate"),
    # sampling switch
    ("mnb", "n", "vout", "b", "vin", "vss", "switch"),
]

# name, top plate, bottom plate, unit count group
BOOTSTRAP_CAPACITORS = [("cboot", "a", "c", "boot")]

# name, kind, drain, gate, source, bulk, size group
TRACK_HOLD_DEVICES = [
    # control inverters
    ("mtin", "n", "trackb", "track", "vss", "vss", "logic_n"),
    ("mtip", "p", "trackb", "track", "vdd", "vdd", "logic_p"),
    ("msin", "n", "shareb", "share", "vss", "vss", "logic_n"),
    ("msip", "p", "shareb", "share", "vdd", "vdd", "logic_p"),
    ("mcin", "n", "calb", "cal", "vss", "vss", "logic_n"),
    ("mcip", "p", "calb", "cal", "vdd", "vdd", "logic_p"),
    # pre = track and not boost and not cal, then its complement
    ("mrn1", "n", "pre", "trackb", "vss", "vss", "logic_n"),
    ("mrn2", "n", "pre", "boost", "vss", "vss", "logic_n"),
    ("mrn3", "n", "pre", "cal", "vss", "vss", "logic_n"),
    ("mrp1", "p", "rmid", "trackb", "vdd", "vdd", "nor_p"),
    ("mrp2", "p", "rtop", "boost", "rmid", "vdd", "nor_p"),
    ("mrp3", "p", "pre", "cal", "rtop", "vdd", "nor_p"),
    ("mrin", "n", "preb", "pre", "vss", "vss", "logic_n"),
    ("mrip", "p", "preb", "pre", "vdd", "vdd", "logic_p"),
    # held nodes brought to the inputs before the boost
    ("mgpn", "n", "vp", "pre", "vinp", "vss", "pre_n"),
    ("mgpp", "p", "vp", "preb", "vinp", "vdd", "pre_p"),
    ("mgnn", "n", "vn", "pre", "vinn", "vss", "pre_n"),
    ("mgnp", "p", "vn", "preb", "vinn", "vdd", "pre_p"),
    # TG1 and TG2: C3 and C4 to the inputs
    ("m1n", "n", "c3", "track", "vinp", "vss", "tg_n"),
    ("m1p", "p", "c3", "trackb", "vinp", "vdd", "tg_p"),
    ("m2n", "n", "c4", "track", "vinn", "vss", "tg_n"),
    ("m2p", "p", "c4", "trackb", "vinn", "vdd", "tg_p"),
    # TG4: node A to vcm
    ("m4n", "n", "a", "track", "vcm", "vss", "tg_n"),
    ("m4p", "p", "a", "trackb", "vcm", "vdd", "tg_p"),
    # TG3: node B to node A once the C3 and C4 plates are grounded, so that node A is held when B joins it
    ("m3n", "n", "b", "ground", "a", "vss", "tg_n"),
    ("m3p", "p", "b", "groundb", "a", "vdd", "tg_p"),
    # C3 and C4 plates joined first, then grounded: grounding them apart while node A floats
    # would drag the lower plate below ground by half the input difference
    ("meqn", "n", "c4", "share", "c3", "vss", "tg_n"),
    ("meqp", "p", "c4", "shareb", "c3", "vdd", "tg_p"),
    ("mdn", "n", "late", "share", "vss", "vss", "delay_n"),
    ("mdp", "p", "late", "share", "vdd", "vdd", "delay_p"),
    ("mdc", "p", "vdd", "late", "vdd", "vdd", "delay_c"),
    ("mgn1", "n", "ground", "shareb", "vss", "vss", "logic_n"),
    ("mgn2", "n", "ground", "late", "vss", "vss", "logic_n"),
    ("mgp1", "p", "gmid", "shareb", "vdd", "vdd", "nor_p"),
    ("mgp2", "p", "ground", "late", "gmid", "vdd", "nor_p"),
    ("mgin", "n", "groundb", "ground", "vss", "vss", "logic_n"),
    ("mgip", "p", "groundb", "ground", "vdd", "vdd", "logic_p"),
    # N3, N4 and N5
    ("mn3", "n", "c3", "ground", "vss", "vss", "ground"),
    ("mn4", "n", "c4", "ground", "vss", "vss", "ground"),
    ("mn5", "n", "b", "track", "vss", "vss", "ground_b"),
    # calibration switches
    ("mkpn", "n", "vp", "cal", "vcm", "vss", "cal_n"),
    ("mkpp", "p", "vp", "calb", "vcm", "vdd", "cal_p"),
    ("mknn", "n", "vn", "cal", "vcm", "vss", "cal_n"),
    ("mknp", "p", "vn", "calb", "vcm", "vdd", "cal_p"),
]

# name, top plate, bottom plate, unit count group
TRACK_HOLD_CAPACITORS = [
    ("c1", "vp", "b", "sampling"),
    ("c2", "vn", "b", "sampling"),
    ("c3", "a", "c3", "cm"),
    ("c4", "a", "c4", "cm"),
]

# instance, ports of the bootstrap in order
TRACK_HOLD_SWITCHES = [("xbp", ["vdd", "vss", "boost", "vinp", "vp"]),
                       ("xbn", ["vdd", "vss", "boost", "vinn", "vn"])]

# width, length (metres) and fingers of each size group; sizing replaces the switch and the boot capacitor
BOOTSTRAP_SIZES = {
    "logic_n": (0.5e-6, 0.13e-6, 1),
    "logic_p": (1e-6, 0.13e-6, 1),
    "pulldown": (0.5e-6, 0.13e-6, 1),
    "protect": (0.5e-6, 0.45e-6, 1),
    "pass": (0.5e-6, 0.45e-6, 1),
    "recharge": (0.5e-6, 0.45e-6, 1),
    "plate": (0.5e-6, 0.13e-6, 1),
    "switch": (1e-6, 0.13e-6, 1),
}
TRACK_HOLD_SIZES = {
    "logic_n": (0.5e-6, 0.13e-6, 1),
    "logic_p": (1e-6, 0.13e-6, 1),
    "nor_p": (1e-6, 0.13e-6, 1),
    "pre_n": (0.5e-6, 0.13e-6, 1),
    "pre_p": (1e-6, 0.13e-6, 1),
    "tg_n": (1e-6, 0.13e-6, 1),
    "tg_p": (2e-6, 0.13e-6, 1),
    "ground": (1e-6, 0.13e-6, 1),
    "ground_b": (2e-6, 0.13e-6, 1),
    "cal_n": (0.3e-6, 0.13e-6, 1),
    "cal_p": (0.6e-6, 0.13e-6, 1),
    "delay_n": (0.15e-6, 2e-6, 1),     # a few ns between joining and grounding the C3 and C4 plates
    "delay_p": (0.3e-6, 2e-6, 1),
    "delay_c": (2e-6, 2e-6, 1),
}
UNIT_W_UM = 4.0  # cap_cmim unit when no sizing gives one
UNIT_L_UM = 4.0
DEFAULT_UNITS = {"boot": 4, "sampling": 32, "cm": 16}


def _um(value):
    return f"{value * 1e6:.4g}u"


def _devices(devices, sizes):
    lines = []
    for name, kind, drain, gate, source, bulk, group in devices:
        if group not in sizes:
            raise ValueError(f"size group {group} is missing")
        width, length, fingers = sizes[group]
        if width <= 0 or length <= 0 or fingers < 1:
            raise ValueError(f"size group {group} is not positive: {sizes[group]}")
        lines.append(f"x{name} {drain} {gate} {source} {bulk} {MODELS[kind]} w={_um(width)} l={_um(length)} ng={fingers}")
    return lines


def unit_of(unit=None):
    """(width, length) of the cap_cmim unit in um."""
    width, length = (UNIT_W_UM, UNIT_L_UM) if unit is None else unit
    for name, value in (("unit width", width), ("unit length", length)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise ValueError(f"{name} must be a positive number of um, got {value!r}")
    return float(width), float(length)


def _capacitors(capacitors, units, unit=None):
    # a capacitor of n units is n unit instances, so that the layout's array and the netlist match device for device
    width, length = unit_of(unit)
    lines = []
    for name, top, bottom, group in capacitors:
        count = units.get(group)
        if not isinstance(count, int) or count < 1:
            raise ValueError(f"unit count {group} must be a positive integer, got {count!r}")
        for index in range(count):
            lines.append(f"x{name}_{index} {top} {bottom} cap_cmim w={width:g}u l={length:g}u")
    return lines


def bootstrap(sizes=None, units=None, unit=None):
    merged = {**BOOTSTRAP_SIZES, **(sizes or {})}
    counts = {**DEFAULT_UNITS, **(units or {})}
    lines = [f".subckt bootstrap {' '.join(BOOTSTRAP_PORTS)}"]
    lines += _devices(BOOTSTRAP_DEVICES, merged) + _capacitors(BOOTSTRAP_CAPACITORS, counts, unit)
    lines.append(".ends bootstrap")
    return "\n".join(lines) + "\n"


def track_hold(sizes=None, units=None, unit=None):
    merged = {**TRACK_HOLD_SIZES, **(sizes or {})}
    counts = {**DEFAULT_UNITS, **(units or {})}
    lines = [f".subckt track_hold {' '.join(TRACK_HOLD_PORTS)}"]
    lines += [f"{name} {' '.join(ports)} bootstrap" for name, ports in TRACK_HOLD_SWITCHES]
    lines += _devices(TRACK_HOLD_DEVICES, merged) + _capacitors(TRACK_HOLD_CAPACITORS, counts, unit)
    lines.append(".ends track_hold")
    return "\n".join(lines) + "\n"
