import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

LIMITS = {"sg13_lv_nmos": 1.32, "sg13_lv_pmos": 1.32, "sg13_hv_nmos": 3.63, "sg13_hv_pmos": 3.63}

# The off levels are our own choice and sit below the kit's thresholds, about 0.6 V for the hv
# devices and 0.39 to 0.42 V for the lv devices at minimum length. Long sg13_lv_nmos devices have
# thresholds down to 0.16 V in the gm/Id table, so they can count as off while weakly on, which
# only adds Vgb checks.
OFF_LEVELS = {"sg13_lv_nmos": 0.3, "sg13_lv_pmos": 0.3, "sg13_hv_nmos": 0.5, "sg13_hv_pmos": 0.5}

PAIRS = ("vgs", "vgd", "vds", "vgb")
TERMINALS = ("drain", "gate", "source", "bulk")
GROUND = ("0", "gnd")


class StressError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nets: tuple        # drain, gate, source, bulk as waveform names, None for ground
    line: int


@dataclass(frozen=True)
class Worst:
    device: str
    model: str
    pair: str
    time: float
    value: float       # signed, in volts
    excess: float      # |value| less the limit of the model


@dataclass(frozen=True)
class Result:
    worst: Worst
    types: dict        # model to its Worst, in netlist order
    devices: int
    ignored: tuple     # instances of subckts that the netlist does not define

    @property
    def excess(self):
        return self.worst.excess


# NETLIST

@dataclass
class Subckt:
    name: str
    ports: list
    line: int
    elements: list = field(default_factory=list)


@dataclass(frozen=True)
class Element:
    name: str
    target: str        # model or subckt name
    nets: tuple
    line: int
    device: bool


@dataclass(frozen=True)
class Port:
    name: str          # top port that the caller gave no bench net


TOKEN = re.compile(r"""(?:\{[^}]*\}|'[^']*'|"[^"]*"|[^\s{'"])+""")


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s[$;]|\s//", " " + line, maxsplit=1)[0].strip()
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError(f"netlist line {number}: a continuation line with nothing before it")
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([number, line])
    return lines


def tokens_of(line):
    return TOKEN.findall(re.sub(r"\s*=\s*", "=", line))


def parse_element(tokens, number):
    name = tokens[0].lower()
    models = [index for index, token in enumerate(tokens) if token.lower() in LIMITS]
    if models:
        model = tokens[models[0]].lower()
        if (models != [5] or any("=" in token for token in tokens[1:5])
                or not all("=" in token for token in tokens[6:])):
            raise StressError(f"netlist line {number}: cannot read {tokens[0]} as a {model} device, "
                              f"expected X<name> d g s b {model} followed by parameters")
        return Element(name, model, tuple(token.lower() for token in tokens[1:5]), number, True)

    positional = [token.lower() for token in tokens[1:] if "=" not in token]
    if not positional:
        return None
    return Element(name, positional[-1], tuple(positional[:-1]), number, False)


def parse(text):
    """Subckts of a netlist by lowercase name, and its .global nets."""
    subckts = {}
    nets = set()
    current = None
    control = False
    for number, line in logical_lines(text):
        tokens = tokens_of(line)
        head = tokens[0].lower()
        if control or head == ".control":
            control = head != ".endc"
            continue
        if head == ".subckt":
            if current is not None:
                raise StressError(f"netlist line {number}: .subckt inside subckt {current.name}")
            if len(tokens) < 2:
                raise StressError(f"netlist line {number}: .subckt without a name")
            name = tokens[1].lower()
            if name in subckts:
                raise StressError(f"netlist line {number}: subckt {name} is defined twice")
            ports = []
            for token in tokens[2:]:
                if token.lower() == "params:" or "=" in token:
                    break
                ports.append(token.lower())
            current = Subckt(name, ports, number)
            subckts[name] = current
        elif head == ".ends":
            if current is None:
                raise StressError(f"netlist line {number}: .ends outside a subckt")
            if len(tokens) > 1 and tokens[1].lower() != current.name:
                raise StressError(f"netlist line {number}: .ends {tokens[1]} closes subckt {current.name}")
            current = None
        elif head == ".global":
            nets.update(token.lower() for token in tokens[1:])
        elif head.startswith("x"):
            element = parse_element(tokens, number)
            if current is None:
                continue
            if element is None:
                raise StressError(f"netlist line {number}: {tokens[0]} names no subckt")
            current.elements.append(element)
        elif not head.startswith(".") and any(token.lower() in LIMITS for token in tokens):
            raise StressError(f"netlist line {number}: {tokens[0]} uses a MOS model but is not an X line")
    if current is not None:
        raise StressError(f"netlist line {current.line}: subckt {current.name} has no .ends")
    return subckts, nets


def join(*parts):
    return ".".join(part for part in parts if part)


def flatten(text, top, instance, ports):
    """MOS devices of subckt top in netlist order, named as ngspice names them below instance."""
    subckts, global_nets = parse(text)
    top = top.lower()
    if top not in subckts:
        raise StressError(f"the netlist defines no subckt {top}")
    given = {port.lower(): net.lower() for port, net in ports.items()}
    unknown = sorted(set(given) - set(subckts[top].ports))
    if unknown:
        raise StressError(f"subckt {top} has no port {', '.join(unknown)}")
    mapping = {port: (None if net in GROUND else net) for port, net in given.items()}
    mapping.update({port: Port(port) for port in subckts[top].ports if port not in given})

    devices, ignored = [], []

    def resolve(net, path, nets):
        if net in GROUND:
            return None
        if net in nets:
            return nets[net]
        if net in global_nets:
            return net
        return join(path, net)

    def walk(subckt, path, nets, stack):
        for element in subckt.elements:
            name = join(path, element.name)
            resolved = tuple(resolve(net, path, nets) for net in element.nets)
            if element.device:
                for terminal, net in zip(TERMINALS, resolved):
                    if isinstance(net, Port):
                        raise StressError(f"{name} has its {terminal} on port {net.name} of {top}, "
                                          f"which was given no bench net")
                devices.append(Device(name, element.target, resolved, element.line))
            elif element.target in subckts:
                child = subckts[element.target]
                if element.target in stack:
                    raise StressError(f"netlist line {element.line}: subckt {element.target} instances itself")
                if len(resolved) != len(child.ports):
                    raise StressError(f"netlist line {element.line}: {element.name} connects {len(resolved)} "
                                      f"nets to subckt {child.name}, which has {len(child.ports)} ports")
                walk(child, name, dict(zip(child.ports, resolved)), stack + (child.name,))
            else:
                ignored.append(name)

    walk(subckts[top], instance.lower(), mapping, (top,))
    return devices, tuple(ignored)


# WAVEFORMS

def read_waveforms(path):
    """Time and voltage columns of an ngspice wrdata file, by lowercase net name."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise StressError(f"cannot read waveforms {path}: {error.strerror or error}") from None
    if not text.strip():
        raise StressError(f"waveforms {path} are empty")

    lines = text.splitlines()
    names = lines[0].split()
    if not names or names[0].lower() != "time":
        raise StressError(f"{path}, line 1: the header does not begin with time")

    rows, numbers = [], []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise StressError(f"{path}, line {number}: {len(fields)} fields where the header has {len(names)}")
        rows.append(fields)
        numbers.append(number)
    if not rows:
        raise StressError(f"{path} holds a header but no time points")

    # Convert in one go for speed, and go row by row only to name a bad field.
    try:
        data = np.array(rows, dtype=float)
        clean = bool(np.all(np.isfinite(data)))
    except ValueError:
        clean = False
    if not clean:
        for fields, number in zip(rows, numbers):
            for name, value in zip(names, fields):
                try:
                    finite = math.isfinite(float(value))
                except ValueError:
                    finite = False
                if not finite:
                    raise StressError(f"{path}, line {number}: {name} is {value!r}, not a number")
        data = np.array([[float(value) for value in fields] for fields in rows])

    time = data[:, 0]
    falling = np.flatnonzero(np.diff(time) < 0)
    if falling.size:
        number = numbers[falling[0] + 1]
        raise StressError(f"{path}, line {number}: time falls from {time[falling[0]]:.6g} to {time[falling[0] + 1]:.6g}")

    # ngspice writes the time scale again for wrdata all, and a net can appear both as v(net) and net
    columns = {}
    for index, name in enumerate(names[1:], start=1):
        name = name.lower()
        match = re.fullmatch(r"v\((.+)\)", name)
        net = match.group(1) if match else name
        if net != "time":
            columns.setdefault(net, data[:, index])
    return time, columns


# CHECK

def table(defaults, given, what):
    merged = dict(defaults)
    for model, value in (given or {}).items():
        model = model.lower()
        if model not in defaults:
            raise StressError(f"{what} for unknown device type {model}, expected one of {', '.join(defaults)}")
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise StressError(f"{what} {value!r} for {model} is not a number") from None
        if not (value > 0 and math.isfinite(value)):
            raise StressError(f"{what} {value:g} V for {model} must be positive")
        merged[model] = value
    return merged


def device_worst(device, time, volts, limit, off_level):
    drain, gate, source, bulk = volts
    signed = np.vstack([gate - source, gate - drain, drain - source, gate - bulk])
    excess = np.abs(signed) - limit

    # Vgb counts only where neither end of the channel is inverted
    off = (np.abs(signed[0]) < off_level) & (np.abs(signed[1]) < off_level)
    excess[3, ~off] = -np.inf

    # argmax returns the first maximum, which gives the earliest time and then the first pair
    index = int(np.argmax(excess.max(axis=0)))
    pair = int(np.argmax(excess[:, index]))
    return Worst(device.name, device.model, PAIRS[pair], float(time[index]),
                 float(signed[pair, index]), float(excess[pair, index]))


def pick(worsts):
    best = None
    for worst in worsts:
        if best is None or worst.excess > best.excess:
            best = worst
    return best


def check(netlist_text, top, waveform_path, instance, ports, limits=None, off_levels=None):
    limits = table(LIMITS, limits, "limit")
    off_levels = table(OFF_LEVELS, off_levels, "off level")
    devices, ignored = flatten(netlist_text, top, instance, ports)
    if not devices:
        raise StressError(f"subckt {top} holds no sg13 MOS devices")
    time, columns = read_waveforms(waveform_path)

    zero = np.zeros_like(time)
    worsts = []
    for device in devices:
        volts = []
        for terminal, net in zip(TERMINALS, device.nets):
            if net is None:
                volts.append(zero)
            elif net in columns:
                volts.append(columns[net])
            else:
                raise StressError(f"{device.name} has its {terminal} on net {net}, "
                                  f"which has no column in {waveform_path}")
        worsts.append(device_worst(device, time, volts, limits[device.model], off_levels[device.model]))

    models = dict.fromkeys(device.model for device in devices)
    types = {model: pick(worst for worst in worsts if worst.model == model) for model in models}
    return Result(pick(worsts), types, len(devices), ignored)


# COMMAND LINE

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise StressError(message)


def assignments(items, option):
    found = {}
    for item in items:
        key, equals, value = item.partition("=")
        if not equals or not key or not value:
            raise StressError(f"{option} {item!r} is not of the form NAME=VALUE")
        found[key] = value
    return found


def report(result):
    def where(worst):
        return f"{worst.device} {worst.pair} {worst.time:.6g}"

    lines = [
        f"stress_devices = {result.devices}",
        f"stress_excess_v = {result.excess:.4g}",
        f"stress_worst = {where(result.worst)}",
        f"stress_worst_v = {result.worst.value:.4g}",
    ]
    for model, worst in result.types.items():
        lines.append(f"stress_{model}_excess_v = {worst.excess:.4g}")
        lines.append(f"stress_{model}_worst = {where(worst)}")
    return "\n".join(lines)


def main(argv=None):
    parser = Parser(prog="python -m csar.check.stress",
                    description="Terminal voltages of the sg13 MOS devices in a transient against their limits.")
    parser.add_argument("netlist")
    parser.add_argument("waveforms", help="wrdata file written with wr_singlescale and wr_vecnames")
    parser.add_argument("--top", required=True, help="subckt to check")
    parser.add_argument("--instance", required=True, help="instance of the top subckt in the testbench")
    parser.add_argument("--port", action="append", default=[], metavar="PORT=NET",
                        help="testbench net on a port of the top subckt")
    parser.add_argument("--limit", action="append", default=[], metavar="TYPE=VOLTS")
    parser.add_argument("--off-level", action="append", default=[], metavar="TYPE=VOLTS")
    try:
        arguments = parser.parse_args(argv)
        ports = assignments(arguments.port, "--port")
        limits = assignments(arguments.limit, "--limit")
        off_levels = assignments(arguments.off_level, "--off-level")
        try:
            text = Path(arguments.netlist).read_text()
        except OSError as error:
            raise StressError(f"cannot read netlist {arguments.netlist}: {error.strerror or error}") from None
        result = check(text, arguments.top, arguments.waveforms, arguments.instance, ports, limits, off_levels)
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
