import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from csar import spec  # noqa: E402
from csar.bench import BenchError, run, write_spiceinit  # noqa: E402
from csar.check import stress  # noqa: E402
from csar.layout.cmim import CAP_AREA, CAP_EDGE  # noqa: E402
from csar.model import charge_sharing  # noqa: E402
from csar.netlist import dac as topology  # noqa: E402
from track_hold import at, corner_of, environment, read_columns  # noqa: E402

DESIGN = ROOT / "designs/sar8.toml"
SIZING = ROOT / "build/sar8/sizing.json"
EDGE = 100e-12
SETTLE_DELAYS = 2          # a connection is held this many step delays before its final read
DELTA = 0.1                # second round's preset, vp up and vn down by this much
PRESET_ON = 1.0            # S of the preset switch when closed
PRESET_OFF = 1e-12
FREQUENCY = 10e6           # of the .ac runs on vp and vn
# With every switch open the plates, the bus and b0 reach DC through junction leakage alone, and
# the .ac operating point does not converge. A shunt on every node, set after the transient, gives
# them a path; at 10 MHz it moves a node coupled by 1 fF by 0.2% of that coupling.
AC_SHUNT = 1e10
TIME_STEP = "10p"
# Steps of 2 ns keep every figure but the settling, whose tails they leave up to 7% short at slow,
# so the step is held to SETTLE_STEP from each connection to its early read.
MAX_STEP = "2n"
SETTLE_STEP = 1e-9
PRECHARGE = [f"step{s}" for s in range(topology.BUS_STEPS)] + [f"share{k}" for k in range(topology.SHARED - 1, 0, -1)]
TOP_SLOTS = topology.BUS_STEPS   # top falls after the bus steps, before the first share
SUPPLIES = ("vstep1", "vstep2", "vstep3", "vref")
PROBED = 7                 # the bit whose plate parasitics the .ac runs measure


# SIZING

def dac_entry(corner, path=SIZING):
    """csar's bank, timing and predictions at the corner, with C1 and the unit size."""
    try:
        sizing = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise BenchError(f"{path} is missing; run csar size first") from None
    except json.JSONDecodeError as error:
        raise BenchError(f"{path} is not JSON: {error}") from None
    try:
        entry = sizing["dac"]
        capacitors = sizing["capacitors"]
        found = {
            "bits": int(entry["bits"]),
            "units": [int(count) for count in entry["units"]],
            "slot": entry["timing"]["slot_ns"] * 1e-9,
            "gap": entry["timing"]["gap_ns"] * 1e-9,
            "delay": entry["timing"]["step_delay_ns"] * 1e-9,
            "c1": capacitors["predictions"][corner]["c1_ff"] * 1e-15,
            "unit_w_um": float(capacitors["unit_w_um"]),
            "unit_l_um": float(capacitors["unit_l_um"]),
            "csar": entry["predictions"][corner],
        }
        predictions = found["csar"]
        numbers = [predictions[key] for key in ("unit_ff", "load_ff", "held_node_ff", "energy_pj", "energy_bank_pj")]
        for key in ("charges_units", "moved_units", "top_ff", "bottom_ff", "settling_lsb"):
            numbers += list(predictions[key])
        if not all(math.isfinite(float(number)) for number in numbers):
            raise ValueError("a prediction is not finite")
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{path} lacks the dac sizing at {corner}: {error!r}") from None
    bits = found["bits"]
    for key, count in (("charges_units", bits), ("moved_units", bits), ("top_ff", bits), ("bottom_ff", bits),
                       ("settling_lsb", bits - 1)):
        if len(found["csar"][key]) != count:
            raise BenchError(f"{path} holds {len(found['csar'][key])} values of {key} at {corner}, not {count}")
    if found["units"] != topology.units(found["bits"]):
        raise BenchError(f"{path} holds units {found['units']}, the netlist builds {topology.units(found['bits'])}")
    if not found["slot"] > 2 * found["gap"] + 2 * EDGE or not found["delay"] > 0:
        raise BenchError(f"{path} holds a timing the bench cannot drive: {entry['timing']}")
    return found


# SCHEDULE

@dataclass(frozen=True)
class Connection:
    round: int         # 0 from Vd = 0, 1 from Vd = 2 DELTA
    bit: int
    release: float     # preset opens
    rise: float        # cp{bit} rises; the starting Vd is read here
    early: float       # the step delay ends
    final: float       # cp{bit} starts to fall


@dataclass(frozen=True)
class Schedule:
    controls: dict     # control port to its (rise, fall) pulses
    released: list     # (open, close) of the preset switches
    precharges: list   # (start, stop) of each precharge
    connections: list
    stop: float


def schedule(entry):
    """Two rounds of a precharge and one connection of each switched bit, in time order."""
    bits = entry["bits"]
    slot, gap, delay = entry["slot"], entry["gap"], entry["delay"]
    fixed = ("vdd", "vss", "vp", "vn") + SUPPLIES
    controls = {name: [] for name in topology.ports(bits) if name not in fixed}
    released, precharges, connections = [], [], []
    # pre, top and step0 are high from 0, so the transient starts from an empty bank and no floating plate
    time = 0.0
    for number in (0, 1):
        start = time
        controls["pre"].append((start, start + len(PRECHARGE) * slot))
        controls["top"].append((start, start + TOP_SLOTS * slot))
        for index, name in enumerate(PRECHARGE):
            rise = 0.0 if start == 0 and index == 0 else start + index * slot + gap
            controls[name].append((rise, start + (index + 1) * slot - gap))
        time = start + len(PRECHARGE) * slot + EDGE
        precharges.append((start, time))
        time += gap
        for bit in topology.switched(bits):
            rise = time + gap
            final = rise + SETTLE_DELAYS * delay
            controls[f"cp{bit}"].append((rise, final))
            released.append((time, final + EDGE + gap))
            connections.append(Connection(number, bit, time, rise, rise + delay, final))
            # the preset stays closed for one step delay between connections
            time = final + EDGE + gap + delay

    # step0 holds the bus at vss from the slot after step4 until the next step1, as the controller does
    starts = [start for start, _ in precharges]
    idle = [(start + TOP_SLOTS * slot + gap, following + slot - gap)
            for start, following in zip(starts, starts[1:] + [time + 2 * slot])]
    controls["step0"] = [controls["step0"][0]] + idle
    return Schedule(controls, released, precharges, connections, time)


def pwl(pulses, high, low=0.0):
    """A control with its pulses; one that rises at 0 starts high."""
    starts_high = bool(pulses) and pulses[0][0] <= 0
    points = [f"0 {high if starts_high else low:.6g}"]
    for rise, fall in pulses:
        if rise > 0:
            points.append(f"{rise:.12g} {low:.6g} {rise + EDGE:.12g} {high:.6g}")
        points.append(f"{fall:.12g} {high:.6g} {fall + EDGE:.12g} {low:.6g}")
    return "pwl(" + " ".join(points) + ")"


def level(first, second, change):
    return f"pwl(0 {first:.6g} {change:.12g} {first:.6g} {change + EDGE:.12g} {second:.6g})"


# DECK

def subckt_ports(netlist_text, bits):
    header = re.search(r"(?mi)^\.subckt\s+dac\s+(.*(?:\n\+.*)*)", netlist_text)
    if not header:
        raise BenchError("the netlist has no subcircuit dac")
    ports = [port.lower() for port in header.group(1).replace("\n+", " ").split() if "=" not in port]
    if sorted(ports) != sorted(topology.ports(bits)):
        raise BenchError(f"subcircuit dac has ports {' '.join(ports)}, expected {' '.join(topology.ports(bits))}")
    return ports


def saved(netlist_text, ports):
    """Vectors that the measurements and the stress check read: every device net, and the supplies' currents."""
    nets = {port: ("0" if port == "vss" else port) for port in ports}
    devices, _ = stress.flatten(netlist_text, "dac", "x1", nets)
    found = dict.fromkeys(["vp", "vn"] + list(SUPPLIES))
    found.update(dict.fromkeys(net for device in devices for net in device.nets if net is not None))
    return list(found) + [f"i({source})" for source in SUPPLIES + ("vsetp", "vsetn")]


def settling_corners(plan):
    """Times from each connection to its early read, SETTLE_STEP or less apart, the read among them."""
    found = []
    for connection in plan.connections:
        span = connection.early - connection.rise
        count = math.ceil(span / SETTLE_STEP - 1e-9)
        found += [connection.rise + span * index / count for index in range(1, count + 1)]
    return found


def deck(env, ports, entry, plan, vref, vectors):
    vdd = env["vdd"]
    vcm = vdd / 2
    load = entry["csar"]["load_ff"] * 1e-15
    change = plan.precharges[1][0]
    sources = [f"vcontrol_{name} {name} 0 dc 0 {pwl(pulses, vdd)}" for name, pulses in plan.controls.items()]
    nets = " ".join("0" if port == "vss" else port for port in ports)
    omega = 2 * math.pi * FREQUENCY
    settle = "pwl(0 0 " + " ".join(f"{corner:.12g} 0" for corner in settling_corners(plan)) + ")"
    return f"""* dac charges, settling, precharge energy and held-node capacitance
.include {env['header']}
.include {env['netlist']}
vdd vdd 0 {vdd:.6g}
vref vref 0 {vref:.6g}
vstep1 vstep1 0 {vref / 4:.6g}
vstep2 vstep2 0 {vref / 2:.6g}
vstep3 vstep3 0 {3 * vref / 4:.6g}
{chr(10).join(sources)}
vsetp setp 0 dc {vcm:.6g} ac 1 {level(vcm, vcm + DELTA, change)}
vsetn setn 0 dc {vcm:.6g} ac 0 {level(vcm, vcm - DELTA, change)}
vpreset preset 0 dc {vdd:.6g} {pwl(plan.released, 0.0, vdd)}
bpresetp setp vp i = v(setp, vp) * ({PRESET_OFF:g} + {PRESET_ON:g} * v(preset) / {vdd:.6g})
bpresetn setn vn i = v(setn, vn) * ({PRESET_OFF:g} + {PRESET_ON:g} * v(preset) / {vdd:.6g})
vsettle settle 0 {settle}
cloadp vp 0 {load:.6g}
cloadn vn 0 {load:.6g}
x1 {nets} dac
.control
set wr_singlescale
set wr_vecnames
save {" ".join(vectors)}
tran {TIME_STEP} {plan.stop:.12g} 0 {MAX_STEP}
wrdata transient.txt all
option rshunt={AC_SHUNT:g}
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let held_p = -imag(i(vsetp)) / {omega:.9g}
print held_p
alter vsetp acmag = 0
alter vsetn acmag = 1
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let held_n = -imag(i(vsetn)) / {omega:.9g}
print held_n
alter vsetp acmag = 1
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let common_open = -imag(i(vsetp) + i(vsetn)) / {omega:.9g}
print common_open
alter vcontrol_cp{PROBED} dc = {vdd:.6g}
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let common_probed = -imag(i(vsetp) + i(vsetn)) / {omega:.9g}
print common_probed
.endc
.end
"""


# MEASUREMENTS

AC_NAMES = ("held_p", "held_n", "common_open", "common_probed")


def ac_values(stdout):
    """Capacitances (F) that the .ac runs printed, each to ground from the driven held nodes."""
    found = {}
    for name in AC_NAMES:
        match = re.search(rf"(?mi)^{name}\s*=\s*(\S+)\s*$", stdout)
        if not match:
            raise BenchError(f"ngspice printed no {name}")
        try:
            value = float(match.group(1))
        except ValueError:
            raise BenchError(f"ngspice printed {name} = {match.group(1)!r}, not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"ngspice printed {name} = {value}")
        found[name] = value
    return found


def held_capacitances(values, load):
    """Open-switch capacitance that the cell puts on vp and on vn, and the plate parasitics of the probed bit."""
    vp = values["held_p"] - load
    vn = values["held_n"] - load
    plates = values["common_probed"] - values["common_open"]
    for name, value in (("vp", vp), ("vn", vn), (f"C{PROBED}'s plates", plates)):
        if not value > 0:
            raise BenchError(f"the .ac runs give {name} {value * 1e15:.4g} fF, no capacitance")
    return vp, vn, plates


def differential(columns, time):
    return at(columns, "vp", time) - at(columns, "vn", time)


def held_differentials(columns, plan):
    """{(round, bit): (start, early, final)} of Vd at each connection."""
    found = {}
    for connection in plan.connections:
        found[(connection.round, connection.bit)] = tuple(
            differential(columns, time) for time in (connection.rise, connection.early, connection.final))
    return found


def two_point(first, second, held):
    """Charge (C) that a bit brings and capacitance (F) that it adds across the held nodes.

    Each connection ends at Vd = (held start + q) / (held + C'), so two starts give both."""
    (start_a, final_a), (start_b, final_b) = first, second
    if start_b == start_a:
        raise BenchError("both connections of a bit start from the same Vd")
    share = (final_b - final_a) / (start_b - start_a)
    if not 0 < share < 1:
        raise BenchError(f"Vd moved {share:.4g} times its start between the two connections, not a share below 1")
    added = held * (1 / share - 1)
    charge = held * (final_a / share - start_a)
    if not charge > 0:
        raise BenchError(f"the connection brought {charge:.4g} C, no charge")
    return charge, added


def settling_lsb(early, final, held, added, lsb_charge):
    """Error left in Vd when the step delay ends, input-referred in LSB (lsb_charge is C_s times an LSB)."""
    return abs(early - final) * (held + added) / lsb_charge


def per_bit(readings, switched, held, load, lsb_charge):
    """Charge (C), added capacitance (F), weight moved onto the load from Vd = 0 (C) and settling (LSB), MSB first.

    readings holds (start, early, final) Vd of each (round, bit); round 0 starts from Vd = 0."""
    found = {"charge": [], "added": [], "weight": [], "settling": []}
    for bit in switched:
        if (0, bit) not in readings or (1, bit) not in readings:
            raise BenchError(f"bit {bit} lacks one of its two connections")
        first, second = readings[(0, bit)], readings[(1, bit)]
        charge, added = two_point((first[0], first[2]), (second[0], second[2]), held)
        found["charge"].append(charge)
        found["added"].append(added)
        found["weight"].append(load / 2 * (first[2] - first[0]))
        found["settling"].append(max(settling_lsb(reading[1], reading[2], held, added, lsb_charge)
                                     for reading in (first, second)))
    return found


def series(a, b):
    return a * b / (a + b)


def energy(columns, sources, start, stop):
    """Energy (J) that the sources deliver between start and stop, each current times its own voltage."""
    time = columns["time"]
    if not time[0] <= start < stop <= time[-1]:
        raise BenchError(f"the transient does not span {start:.6g} s to {stop:.6g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    total = 0.0
    for source, node in sources.items():
        current = columns.get(f"{source}#branch")
        if current is None:
            raise BenchError(f"the transient saved no current of {source}")
        if node not in columns:
            raise BenchError(f"the transient saved no {node}")
        # a source's branch current flows into its positive node, so the delivered power is -v i
        power = -np.interp(grid, time, columns[node]) * np.interp(grid, time, current)
        total += float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(grid)))
    return total


def thresholds(charges, added, c_s):
    return charge_sharing.thresholds(charges, c_s, 0.0, 0.0, added)


def endpoint_rms(levels):
    """rms distance of the transitions from the line through the first and the last."""
    levels = np.asarray(levels, dtype=float)
    line = np.linspace(levels[0], levels[-1], levels.size)
    return float(np.sqrt(np.mean((levels - line) ** 2)))


def weight_errors(charges):
    """Each bit's charge in LSB of the binary line through all of them, less its ideal weight."""
    count = len(charges)
    lsb = sum(charges) / (2**count - 1)
    if not lsb > 0:
        raise BenchError("the measured charges add up to no LSB")
    return [charge / lsb - 2 ** (count - 1 - position) for position, charge in enumerate(charges)]


def model_pct(csar, measured):
    if not math.isfinite(measured) or not math.isfinite(csar) or csar == 0:
        raise BenchError(f"model error of {measured} against csar's {csar} needs finite figures and a prediction")
    return abs(measured - csar) / abs(csar) * 100


def worst_model_pct(csar, measured):
    """Largest model error over the bits, and the position of its bit."""
    errors = [model_pct(c, m) for c, m in zip(csar, measured)]
    position = int(np.argmax(errors))
    return errors[position], position


def c7_hand(unit_w_um, unit_l_um, count):
    return count * (CAP_AREA * unit_w_um * unit_l_um + CAP_EDGE * 2 * (unit_w_um + unit_l_um)) * 1e-15


# MAIN

def emit(figures):
    """Print name = value lines, or refuse the lot if any value is not a finite number."""
    for name, value, form in figures:
        if not math.isfinite(value):
            raise BenchError(f"{name} came out as {value}, which is no measurement")
    for name, value, form in figures:
        print(f"{name} = {value:{form}}")


def main():
    env = environment()
    env["dir"].mkdir(parents=True, exist_ok=True)
    write_spiceinit(env["dir"])
    design = spec.load(DESIGN)
    corner = corner_of(design, env)
    entry = dac_entry(corner.name)
    csar = entry["csar"]
    bits = entry["bits"]
    if bits != design.bits:
        raise BenchError(f"the sizing holds a {bits}-bit bank, {DESIGN} a {design.bits}-bit converter")
    netlist_text = env["netlist"].read_text()
    ports = subckt_ports(netlist_text, bits)
    vref = design.vref_at(corner)
    unit = csar["unit_ff"] * 1e-15
    load = csar["load_ff"] * 1e-15
    c_s = entry["c1"] / 2
    lsb = 2 * vref / 2**bits
    switched = topology.switched(bits)

    plan = schedule(entry)
    stdout = run(env["dir"], "dac", deck(env, ports, entry, plan, vref, saved(netlist_text, ports)))
    columns = read_columns(env["dir"] / "transient.txt")
    figures = []

    # held nodes with every switch open, by .ac at the held common mode
    vp, vn, plates = held_capacitances(ac_values(stdout), load)
    held = series(load + vp, load + vn)
    figures += [("vp_ff", vp * 1e15, ".3f"), ("vn_ff", vn * 1e15, ".3f"),
                ("held_node_ff", max(vp, vn) * 1e15, ".3f"), ("held_node_csar_ff", csar["held_node_ff"], ".3f"),
                ("held_node_model_pct", model_pct(csar["held_node_ff"], max(vp, vn) * 1e15), ".1f")]

    # each bit from its two connections
    found = per_bit(held_differentials(columns, plan), switched, held, load, c_s * lsb)
    charges, added, weights, settling = (found[name] for name in ("charge", "added", "weight", "settling"))
    moved = [weight / (unit * vref) for weight in weights]
    for position, bit in enumerate(switched):
        csar_plates = (csar["top_ff"][position] + csar["bottom_ff"][position]) * 1e-15
        csar_added = entry["units"][position] * unit + csar_plates / 4
        figures += [(f"weight{bit}_units", moved[position], ".5f"),
                    (f"weight{bit}_csar_units", csar["moved_units"][position], ".5f"),
                    (f"charge{bit}_units", charges[position] / (unit * vref), ".5f"),
                    (f"charge{bit}_csar_units", csar["charges_units"][position], ".5f"),
                    (f"capacitance{bit}_ff", added[position] * 1e15, ".3f"),
                    (f"capacitance{bit}_csar_ff", csar_added * 1e15, ".3f")]
    worst, position = worst_model_pct(csar["moved_units"][:len(switched)], moved)
    figures += [("weight_model_pct", worst, ".2f"), ("weight_model_bit", switched[position], "d")]

    # linearity of a search with the measured charges and no comparator offset
    figures += [(f"weight_error{bit}_lsb", error, ".4f") for bit, error in zip(switched, weight_errors(charges))]
    levels = thresholds(charges, added, c_s)
    figures += [("dnl_weights_lsb", float(charge_sharing.worst_carry_dnl(levels)), ".4f"),
                ("inl_rms_mv", endpoint_rms(levels) * 1e3, ".4f")]

    for bit, error, predicted in zip(switched, settling, csar["settling_lsb"]):
        figures += [(f"settling{bit}_lsb", error, ".4g"), (f"settling{bit}_csar_lsb", predicted, ".4g")]
    figures += [("settling_lsb", max(settling), ".4g"), ("settling_csar_lsb", max(csar["settling_lsb"]), ".4g")]

    # first precharge, from an empty bank
    start, stop = plan.precharges[0]
    drawn = {source: energy(columns, {source: source}, start, stop) for source in SUPPLIES}
    total = sum(drawn.values()) * 1e12
    figures += [(f"energy_{source}_pj", value * 1e12, ".4f") for source, value in drawn.items()]
    figures += [("energy_pj", total, ".4f"), ("energy_csar_pj", csar["energy_pj"], ".4f"),
                ("energy_bank_pj", csar["energy_bank_pj"], ".4f"),
                ("energy_model_pct", model_pct(csar["energy_pj"], total), ".1f")]

    # C7 alone. At vcm = vref / 2 the plates' capacitance to ground adds a quarter of itself to
    # q_7 / vref and to C_7' alike, so the two cannot part it from C7; the .ac runs measure it
    # with cp7 closed and a quarter of it is taken from C_7'.
    position = switched.index(PROBED)
    hand = c7_hand(entry["unit_w_um"], entry["unit_l_um"], entry["units"][position])
    measured = added[position] - plates / 4
    figures += [(f"c{PROBED}_plates_ff", plates * 1e15, ".3f"),
                (f"c{PROBED}_charge_ff", (charges[position] / vref - plates / 4) * 1e15, ".3f"),
                (f"c{PROBED}_measured_ff", measured * 1e15, ".3f"), (f"c{PROBED}_hand_ff", hand * 1e15, ".3f"),
                (f"c{PROBED}_hand_pct", model_pct(hand, measured), ".2f")]

    nets = {port: ("0" if port == "vss" else port) for port in ports}
    result = stress.check(netlist_text, "dac", env["dir"] / "transient.txt", "x1", nets)
    figures += [("stress_excess_v", result.excess, ".4f"), ("stress_devices", result.devices, "d")]
    figures += [(f"stress_{kind}_excess_v", kind_worst.excess, ".4f") for kind, kind_worst in result.types.items()]
    emit(figures)
    print(f"stress_worst = {result.worst.device} {result.worst.pair} {result.worst.time:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, stress.StressError, spec.SpecError, OSError, ValueError) as error:
        print(f"dac bench: {error}", file=sys.stderr)
        sys.exit(1)
