"""Binary capacitor bank with its precharge bus, stepwise precharge and LSB sharing: topology and ngspice subcircuit."""

SHARED = 4        # C3..C0 are single units, C3 charged from the bus and halved into C2, C1 and C0 in turn
BUS_STEPS = 5     # step0 grounds the bus, step1..step4 take it to vstep1, vstep2, vstep3 and vref

MODELS = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}

# width, length (metres) and fingers of each size group; every capacitor unit has its own plate
# switches of these sizes, so that the channel charge and the junctions follow the weights
DEFAULT_SIZES = {
    "select_n": (0.15e-6, 0.13e-6, 1),   # cp and cn transmission gates
    "select_p": (0.3e-6, 0.13e-6, 1),
    "charge_n": (0.15e-6, 0.13e-6, 1),   # top plate to the bus
    "charge_p": (0.3e-6, 0.13e-6, 1),
    "ground": (0.15e-6, 0.13e-6, 1),     # bottom plate to vss
    "clear": (0.15e-6, 0.13e-6, 1),      # top plate of C2..C0 to vss
    "share": (0.15e-6, 0.13e-6, 1),
    "bus_vss": (0.3e-6, 0.13e-6, 1),
    "bus_step1": (0.3e-6, 0.13e-6, 1),
    "bus_step2_n": (0.6e-6, 0.13e-6, 1),
    "bus_step2_p": (1.2e-6, 0.13e-6, 1),
    "bus_step3": (0.6e-6, 0.13e-6, 1),
    "bus_vref": (0.6e-6, 0.13e-6, 1),
    "logic_n": (0.3e-6, 0.13e-6, 1),
    "logic_p": (0.6e-6, 0.13e-6, 1),
}


# BANK

def units(bits):
    """Units of C_{bits-1} .. C0, MSB first: binary down to C4 at one unit, then the four shared units."""
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < SHARED:
        raise ValueError(f"bits must be an integer of at least {SHARED}, got {bits!r}")
    return [2 ** (k - SHARED) if k >= SHARED else 1 for k in range(bits - 1, -1, -1)]


def weights(bits):
    """Charge of each capacitor at the end of the precharge, in units of C_u vref, MSB first."""
    found = []
    for k, count in zip(range(bits - 1, -1, -1), units(bits)):
        if k >= SHARED:
            found.append(float(count))
        else:
            # C3 gives half of its charge to C2, C2 half of what it got to C1, and C1 to C0
            found.append(2.0 ** (max(k, 1) - SHARED))
    return found


def charged(bits):
    """Indices of the capacitors precharged from the bus."""
    return [k for k in range(bits - 1, -1, -1) if k >= SHARED - 1]


def switched(bits):
    """Indices of the capacitors that cp and cn put across the held nodes; C0 is never switched."""
    return list(range(bits - 1, 0, -1))


def ports(bits):
    controls = ["pre", "top"] + [f"step{s}" for s in range(BUS_STEPS)] + [f"share{k}" for k in range(SHARED - 1, 0, -1)]
    select = [f"cp{k}" for k in switched(bits)] + [f"cn{k}" for k in switched(bits)]
    return ["vdd", "vss", "vref", "vstep1", "vstep2", "vstep3", "vp", "vn"] + controls + select


# DEVICES

def _inverter(name, output, node):
    return [(f"{name}n", "n", output, node, "vss", "vss", "logic_n"),
            (f"{name}p", "p", output, node, "vdd", "vdd", "logic_p")]


def _gate(name, a, b, gate, gateb, group):
    """A transmission gate between a and b, on while gate is high."""
    return [(f"{name}n", "n", a, gate, b, "vss", f"{group}_n"),
            (f"{name}p", "p", a, gateb, b, "vdd", f"{group}_p")]


def plates(bits):
    """(k, index, top, bottom) of every capacitor unit, MSB first. Each unit has plate nets of its own."""
    return [(k, index, f"t{k}_{index}", f"b{k}_{index}")
            for k, count in zip(range(bits - 1, -1, -1), units(bits)) for index in range(count)]


def devices(bits):
    """(name, kind, drain, gate, source, bulk, size group) of every transistor."""
    found = []

    # precharge bus
    found += [("mb0", "n", "bus", "step0", "vss", "vss", "bus_vss"),
              ("mb1", "n", "bus", "step1", "vstep1", "vss", "bus_step1"),
              ("mb2n", "n", "bus", "step2", "vstep2", "vss", "bus_step2_n"),
              ("mb2p", "p", "bus", "step2b", "vstep2", "vdd", "bus_step2_p"),
              ("mb3", "p", "bus", "step3b", "vstep3", "vdd", "bus_step3"),
              ("mb4", "p", "bus", "step4b", "vref", "vdd", "bus_vref")]
    for step in (2, 3, 4):
        found += _inverter(f"mis{step}", f"step{step}b", f"step{step}")
    found += _inverter("mitop", "topb", "top")
    for k in switched(bits):
        found += _inverter(f"mip{k}", f"cp{k}b", f"cp{k}")
        found += _inverter(f"min{k}", f"cn{k}b", f"cn{k}")

    # plates during the precharge
    for k, index, t, b in plates(bits):
        unit = f"{k}_{index}"
        if k in charged(bits):
            found += _gate(f"mct{unit}", t, "bus", "top", "topb", "charge")
        else:
            found.append((f"mzt{unit}", "n", t, "top", "vss", "vss", "clear"))
        found.append((f"mgb{unit}", "n", b, "pre", "vss", "vss", "ground"))

    # LSB sharing, top plates only while the bottom plates are still grounded
    for k in range(SHARED - 1, 0, -1):
        found.append((f"msh{k}", "n", f"t{k}_0", f"share{k}", f"t{k - 1}_0", "vss", "share"))

    # cp: top to vp, bottom to vn; cn: top to vn, bottom to vp
    for k, index, t, b in plates(bits):
        if k not in switched(bits):
            continue
        unit = f"{k}_{index}"
        found += _gate(f"mpt{unit}", t, "vp", f"cp{k}", f"cp{k}b", "select")
        found += _gate(f"mpb{unit}", b, "vn", f"cp{k}", f"cp{k}b", "select")
        found += _gate(f"mnt{unit}", t, "vn", f"cn{k}", f"cn{k}b", "select")
        found += _gate(f"mnb{unit}", b, "vp", f"cn{k}", f"cn{k}b", "select")
    return found


def capacitors(bits):
    """(name, top plate, bottom plate) of every unit of C_{bits-1} .. C0."""
    return [(f"c{k}_{index}", t, b) for k, index, t, b in plates(bits)]


# SUBCIRCUIT

def _um(value):
    return f"{value * 1e6:.4g}u"


def subcircuit(bits, unit_w_um, unit_l_um, sizes=None):
    merged = {**DEFAULT_SIZES, **(sizes or {})}
    unknown = sorted(set(merged) - set(DEFAULT_SIZES))
    if unknown:
        raise ValueError(f"unknown size group(s) {', '.join(unknown)}")
    for name, value in (("unit_w_um", unit_w_um), ("unit_l_um", unit_l_um)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise ValueError(f"{name} must be a positive number, got {value!r}")
    lines = [f".subckt dac {' '.join(ports(bits))}"]
    for name, kind, drain, gate, source, bulk, group in devices(bits):
        width, length, fingers = merged[group]
        if width <= 0 or length <= 0 or fingers < 1:
            raise ValueError(f"size group {group} is not positive: {merged[group]}")
        lines.append(f"x{name} {drain} {gate} {source} {bulk} {MODELS[kind]} "
                     f"w={_um(width)} l={_um(length)} ng={fingers}")
    for name, top, bottom in capacitors(bits):
        lines.append(f"x{name} {top} {bottom} cap_cmim w={unit_w_um:g}u l={unit_l_um:g}u")
    lines.append(".ends dac")
    return "\n".join(lines) + "\n"
