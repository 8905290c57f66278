import math

import numpy as np

from csar import devices
from csar.netlist import dac as topology
from csar.sizing.comparator import RESET_TIME_NS, SizingError
from csar.sizing.track_hold import SWITCH_LENGTH_UM, drain_ff

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
STEP_UM = 0.05
NARROWEST_UM = 0.15
WIDEST_UM = 10.0
GAP_NS = 1.0                  # non-overlap between two phases of the precharge
SLOTS = 1 + 4 + 3             # clear, the four bus steps, the three shares
SEARCH_POINTS = 25            # channel voltages at which a transmission gate is looked up
P_OVER_N = 2                  # pMOS width of a transmission gate over its nMOS width
# Wiring of the drawn cell, from its rc extraction at typical (csar.layout.parasitics sums over the
# pieces of each net): vp, the bus, and for every unit its top and its bottom plate to fixed nets and
# the two plates to each other. The layout follows the sizes only a little, so the figures of the
# last drawing stand in; C7..C4 units carry these, the shared units up to 0.6 fF more on the top.
WIRE_FF = {"vp": 42.8, "bus": 46.8, "top_unit": 3.66, "bottom_unit": 3.81, "across_unit": 0.82}


# SWITCHES

def _grid(low, high):
    count = round((high - low) / STEP_UM)
    return [round(low + step * STEP_UM, 4) for step in range(count + 1)]


def conductance(kind, corner, width_um, vs):
    """S of a switch of this kind ("n", "p" or "tg", the tg's nMOS being width_um) with its channel at vs."""
    found = 0.0
    if kind in ("n", "tg"):
        found += devices.switch_conductance(NMOS, "rail", corner.name, SWITCH_LENGTH_UM, vs) * width_um
    if kind in ("p", "tg"):
        share = P_OVER_N if kind == "tg" else 1
        found += devices.switch_conductance(PMOS, "rail", corner.name, SWITCH_LENGTH_UM, vs) * width_um * share
    return found


def worst_conductance(kind, corner, width_um):
    """Least conductance of a switch over the whole supply range."""
    return min(conductance(kind, corner, width_um, vs) for vs in np.linspace(0.0, corner.vdd_v, SEARCH_POINTS))


def off_drain_ff(device, corner, width_um, length_um=SWITCH_LENGTH_UM):
    """Drain capacitance of a switch that is off, from the table's weakest row."""
    table = devices.gm_id_table(device, corner)
    rows = np.abs(table["l_um"] - length_um) < 1e-6
    weakest = float(table["gm_id"][rows].max())
    return devices.cdrain_per_w(device, corner, length_um, weakest) * width_um * 1e15


def tg_ff(corner, width_um):
    """An open transmission gate's drain, as the plates and held nodes carry it while the other bits settle."""
    return off_drain_ff(NMOS, corner.name, width_um) + off_drain_ff(PMOS, corner.name, P_OVER_N * width_um)


# TIMING

def timing(spec):
    """Phase lengths of the controller that the switches are sized for, in ns."""
    slot = spec.track_time_ns * spec.dac.precharge_fraction / SLOTS
    decision = spec.hold_time_ns * spec.dac.search_fraction / spec.bits
    delay = decision - spec.comparator.decision_time_ns - RESET_TIME_NS
    if delay <= 0:
        raise SizingError(f"{spec.bits} decisions in {spec.dac.search_fraction:g} of the hold phase leave "
                          f"{decision:.2f} ns each, no more than comparator.decision_time_ns and the "
                          f"{RESET_TIME_NS:g} ns reset; no time is left for the DAC to settle")
    if slot <= 2 * GAP_NS:
        raise SizingError(f"a precharge phase of {slot:.2f} ns leaves no time beside its {GAP_NS:g} ns gaps")
    return {"corner": spec.dac.corner, "slot_ns": slot, "gap_ns": GAP_NS, "decision_slot_ns": decision,
            "step_delay_ns": delay, "decision_ns": spec.comparator.decision_time_ns, "reset_ns": RESET_TIME_NS}


# CAPACITANCES

class Bank:
    """Capacitances of the bank at one corner, in farads, with the plates' parasitics."""

    def __init__(self, spec, corner, unit_um, sizes):
        self.corner = corner
        self.bits = spec.bits
        self.units = topology.units(spec.bits)
        self.unit = devices.cmim_capacitance(*unit_um, corner.name)
        self.index = list(range(spec.bits - 1, -1, -1))
        select = sizes["select_n"][0] * 1e6
        charge = sizes["charge_n"][0] * 1e6
        ground = sizes["ground"][0] * 1e6
        clear = sizes["clear"][0] * 1e6
        share = sizes["share"][0] * 1e6
        self.top, self.bottom, self.capacitance = [], [], []
        for k, count in zip(self.index, self.units):
            top = WIRE_FF["top_unit"] * count
            bottom = WIRE_FF["bottom_unit"] * count
            if k > 0:
                top += 2 * tg_ff(corner, select * count)
                bottom += 2 * tg_ff(corner, select * count)
            top += tg_ff(corner, charge * count) if k in topology.charged(spec.bits) else drain_ff(NMOS, corner.name, clear)
            top += drain_ff(NMOS, corner.name, share) * ((k < topology.SHARED) + (0 < k < topology.SHARED))
            bottom += drain_ff(NMOS, corner.name, ground * count)
            self.top.append(top * 1e-15)
            self.bottom.append(bottom * 1e-15)
            self.capacitance.append(count * (self.unit + WIRE_FF["across_unit"] * 1e-15))
        switched = sum(2 * tg_ff(corner, select * count) for k, count in zip(self.index, self.units) if k > 0)
        self.held = (switched + WIRE_FF["vp"]) * 1e-15
        buses = [tg_ff(corner, charge * count) for k, count in zip(self.index, self.units) if k in topology.charged(spec.bits)]
        bus_switches = sum(drain_ff(NMOS, corner.name, sizes[group][0] * 1e6) for group in ("bus_vss", "bus_step1", "bus_step2_n"))
        bus_switches += sum(drain_ff(PMOS, corner.name, sizes[group][0] * 1e6) for group in ("bus_step2_p", "bus_step3", "bus_vref"))
        self.bus = (sum(buses) + bus_switches + WIRE_FF["bus"]) * 1e-15

    def charges(self, vref, vcm):
        """Differential charge that each capacitor brings to the held nodes, in coulombs, MSB first.

        The top plate reaches vref (or its share of it below C3) and the bottom plate stays at 0, so
        a connection at a common mode vcm also moves (C_top (V_top - vcm) + C_bottom vcm) / 2 of
        charge through the plates' parasitics."""
        voltages = []
        level = vref
        shared = {}
        for position, k in enumerate(self.index):
            if k >= topology.SHARED - 1:
                shared[k] = vref
        for k in range(topology.SHARED - 1, 0, -1):
            upper, lower = self.index.index(k), self.index.index(k - 1)
            a = self.capacitance[upper] + self.top[upper]
            b = self.capacitance[lower] + self.top[lower]
            level = level * a / (a + b)
            shared[k], shared[k - 1] = level, level
        for position, k in enumerate(self.index):
            voltages.append(shared[k])
        return [c * v + (top * (v - vcm) + bottom * vcm) / 2
                for c, v, top, bottom in zip(self.capacitance, voltages, self.top, self.bottom)]

    def differential(self, position):
        """Capacitance that a connected capacitor adds across the held nodes."""
        return self.capacitance[position] + (self.top[position] + self.bottom[position]) / 4


# SETTLING

def select_settling(spec, corner, bank, width_um, c1, held, delay_ns):
    """Input-referred error (LSB) that each switched bit leaves when the step delay ends, MSB first.

    The capacitor starts up to twice its own weight away from the held differential (the MSB's
    vref against a full-scale input), and the two transmission gates in its path charge it in
    series with the held nodes, which carry C1 / 2, the bits connected before it and the parasitics."""
    found, taus = [], []
    connected = 0.0
    for position, (k, count) in enumerate(zip(bank.index, bank.units)):
        if k == 0:
            break
        own = bank.differential(position)
        across = c1 / 2 + held / 2 + connected
        series = own * across / (own + across)
        resistance = 2 / worst_conductance("tg", corner, width_um * count)
        tau = resistance * series
        weight = topology.weights(spec.bits)[position] * 8
        found.append(2 * weight * math.exp(-delay_ns * 1e-9 / tau))
        taus.append(tau * 1e9)
        connected += own
    return found, taus


STEPS = {"step0": ("n", "bus_vss", 0.0), "step1": ("n", "bus_step1", 0.25), "step2": ("tg", "bus_step2_n", 0.5),
         "step3": ("p", "bus_step3", 0.75), "step4": ("p", "bus_vref", 1.0)}   # kind, size group, end level over vref


def precharge_taus(spec, corner, bank, sizes):
    """Time constants (s) of each bus step, as (bus switch, plate switches), and of each share."""
    vref = spec.vref_at(corner)
    ground = 1 / devices.switch_conductance(NMOS, "rail", corner.name, SWITCH_LENGTH_UM, 0.0) / (sizes["ground"][0] * 1e6)
    charged = [position for position, k in enumerate(bank.index) if k in topology.charged(spec.bits)]
    load = sum(bank.capacitance[p] + bank.top[p] for p in charged) + bank.bus
    found = {}
    for name, (kind, group, level) in STEPS.items():
        bus = 1 / conductance(kind, corner, sizes[group][0] * 1e6, level * vref)
        plate = 1 / conductance("tg", corner, sizes["charge_n"][0] * 1e6, level * vref) + ground
        found[name] = (bus * load, plate * bank.unit)
    share = 1 / devices.switch_conductance(NMOS, "rail", corner.name, SWITCH_LENGTH_UM, vref / 2) / (sizes["share"][0] * 1e6)
    for k in range(topology.SHARED - 1, 0, -1):
        found[f"share{k}"] = (0.0, (share + 2 * ground) * bank.unit / 2)
    return found


def precharge_settling(spec, corner, bank, sizes, slot_ns):
    """Error left at the end of each bus step, in LSB of the MSB's charge, and of each share, in LSB."""
    window = (slot_ns - 2 * GAP_NS) * 1e-9
    units = topology.units(spec.bits)
    found = {}
    for name, (bus, plate) in precharge_taus(spec, corner, bank, sizes).items():
        scale = 2 * units[0] if name.startswith("step") else 2 ** (int(name[-1]) - 1)
        found[name] = scale * math.exp(-window / (bus + plate))
    return found


def allowed_tau(spec, name, slot_ns):
    """Longest time constant that leaves settling_lsb of a precharge phase's error."""
    units = topology.units(spec.bits)
    scale = 2 * units[0] if name.startswith("step") else 2 ** (int(name[-1]) - 1)
    return (slot_ns - 2 * GAP_NS) * 1e-9 / math.log(scale / spec.dac.settling_lsb)


# SIZE

def _narrowest(fits, what):
    for width in _grid(NARROWEST_UM, WIDEST_UM):
        if fits(width):
            return width
    raise SizingError(f"no {what} up to {WIDEST_UM:g} um settles in time")


def size(spec, capacitor_sizing, track_hold_sizing):
    """Switch widths of the bank, sized for settling at the DAC's corner, and its predictions."""
    target = spec.dac
    worst = spec.corner(target.corner)
    phases = timing(spec)
    unit_um = (capacitor_sizing["unit_w_um"], capacitor_sizing["unit_l_um"])
    sizes = dict(topology.DEFAULT_SIZES)

    def c1_at(corner):
        return capacitor_sizing["predictions"][corner.name]["c1_ff"] * 1e-15

    def held_at(corner):
        return track_hold_sizing["predictions"][corner.name]["held_parasitic_ff"] * 1e-15

    def with_width(groups, width, p_groups=()):
        trial = dict(sizes)
        for group in groups:
            w, l, fingers = trial[group]
            trial[group] = (width * 1e-6, l, fingers)
        for group in p_groups:
            w, l, fingers = trial[group]
            trial[group] = (P_OVER_N * width * 1e-6, l, fingers)
        return trial

    # cp and cn gates: every bit settles within the step delay
    def select_fits(width):
        trial = with_width(["select_n"], width, ["select_p"])
        bank = Bank(spec, worst, unit_um, trial)
        errors, _ = select_settling(spec, worst, bank, width, c1_at(worst), held_at(worst), phases["step_delay_ns"])
        return max(errors) <= target.settling_lsb

    width = _narrowest(select_fits, "cp and cn transmission gate unit")
    sizes = with_width(["select_n"], width, ["select_p"])

    # plate switches within half of each precharge phase's time constant, the bus switch in the rest
    def taus(trial):
        return precharge_taus(spec, worst, Bank(spec, worst, unit_um, trial), trial)

    def plates_fit(trial):
        return all(taus(trial)[name][1] <= allowed_tau(spec, name, phases["slot_ns"]) / 2 for name in STEPS)

    width = _narrowest(lambda w: plates_fit(with_width(["charge_n", "ground", "clear"], w, ["charge_p"])), "plate switch unit")
    sizes = with_width(["charge_n", "ground", "clear"], width, ["charge_p"])
    for step, (kind, group, _) in STEPS.items():
        groups, p_groups = [group], [group.replace("_n", "_p")] if kind == "tg" else []
        width = _narrowest(lambda w: sum(taus(with_width(groups, w, p_groups))[step])
                           <= allowed_tau(spec, step, phases["slot_ns"]), f"{step} switch")
        sizes = with_width(groups, width, p_groups)
    width = _narrowest(lambda w: all(sum(taus(with_width(["share"], w))[f"share{k}"])
                                     <= allowed_tau(spec, f"share{k}", phases["slot_ns"])
                                     for k in range(topology.SHARED - 1, 0, -1)), "share switch")
    sizes = with_width(["share"], width)

    predictions = {}
    for corner in spec.corners:
        bank = Bank(spec, corner, unit_um, sizes)
        vref = spec.vref_at(corner)
        vcm = spec.input.vcms_v * corner.vdd_v / spec.vdd_v
        unit = bank.unit
        load = c1_at(corner) + held_at(corner)
        across = (load + bank.held) / 2
        charges = bank.charges(vref, vcm)
        # charge that lands on the load alone, the load being half of the capacitance across the held nodes
        moved = [q * (load / 2) / (across + bank.differential(p)) for p, q in enumerate(charges)]
        charged = [p for p, k in enumerate(bank.index) if k in topology.charged(spec.bits)]
        stored = sum(bank.units[p] for p in charged) * unit
        drawn = sum(bank.capacitance[p] + bank.top[p] for p in charged) + bank.bus
        errors, taus = select_settling(spec, corner, bank, sizes["select_n"][0] * 1e6, c1_at(corner),
                                       held_at(corner), phases["step_delay_ns"])
        predictions[corner.name] = {
            "unit_ff": unit * 1e15,
            "load_ff": load * 1e15,
            "held_node_ff": bank.held * 1e15,
            "bus_ff": bank.bus * 1e15,
            "top_ff": [c * 1e15 for c in bank.top],
            "bottom_ff": [c * 1e15 for c in bank.bottom],
            "charges_units": [q / (unit * vref) for q in charges],
            "moved_units": [q / (unit * vref) for q in moved],
            "energy_pj": 5 / 8 * drawn * vref**2 * 1e12,
            "energy_bank_pj": 5 / 8 * stored * vref**2 * 1e12,
            "energy_one_step_pj": drawn * vref**2 * 1e12,
            "select_tau_ns": taus,
            "settling_lsb": errors,
            "precharge_settling_lsb": precharge_settling(spec, corner, bank, sizes, phases["slot_ns"]),
        }

    return {
        "bits": spec.bits,
        "unit_w_um": unit_um[0],
        "unit_l_um": unit_um[1],
        "units": topology.units(spec.bits),
        "sizes": {group: {"w_um": round(w * 1e6, 4), "l_um": round(l * 1e6, 4), "fingers": fingers}
                  for group, (w, l, fingers) in sizes.items()},
        "timing": phases,
        "predictions": predictions,
    }


def sizes_from(entry):
    return {group: (value["w_um"] * 1e-6, value["l_um"] * 1e-6, value["fingers"])
            for group, value in entry["sizes"].items()}
