import ast
import csv
import functools
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

DEFAULT_KIT = "ihp-sg13g2"
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
GMID_TABLE = Path(__file__).parent / "data" / "gmid_sg13_lv.csv"
GMID_COLUMNS = ("corner", "device", "l_um", "vgs", "id_per_w", "gm_id", "gm_gds", "cgg_per_w", "vth", "cdrain_per_w")
TRIODE_TABLE = Path(__file__).parent / "data" / "triode_sg13_lv.csv"
BODY_TABLE = Path(__file__).parent / "data" / "body_sg13_lv.csv"
BODY_COLUMNS = ("corner", "device", "l_um", "vsb", "vth", "vth_body")


class KitError(Exception):
    """A kit, kit file or entry in it is missing or cannot be read."""


class TableError(Exception):
    """A committed device table is missing or garbled."""


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str          # section of cornerMOSlv.lib
    vdd: float
    temperature: float
    cap: str          # section of cornerCAP.lib
    liberty: str      # sg13g2_stdcell timing library


CORNERS = {
    "typical": Corner("typical", "mos_tt", 1.2, 27.0, "cap_typ", "sg13g2_stdcell_typ_1p20V_25C.lib"),
    "slow": Corner("slow", "mos_ss", 1.08, 125.0, "cap_wcs", "sg13g2_stdcell_slow_1p08V_125C.lib"),
    "fast": Corner("fast", "mos_ff", 1.32, -40.0, "cap_bcs", "sg13g2_stdcell_fast_1p32V_m40C.lib"),
}


def corner_of(name):
    if name not in CORNERS:
        raise KitError(f"unknown corner {name!r}, expected one of {', '.join(CORNERS)}")
    return CORNERS[name]


def _check_device(device, where):
    if device not in DEVICES:
        raise KitError(f"unknown device {device!r} for {where}, expected one of {', '.join(DEVICES)}")


# KIT

class Kit:
    """An installed PDK below $PDK_ROOT (or below root when given)."""

    def __init__(self, name=DEFAULT_KIT, root=None):
        if root is None:
            root = os.environ.get("PDK_ROOT")
            if not root:
                raise KitError(f"PDK_ROOT is not set, so kit {name} cannot be found")
        self.name = name
        self.path = Path(root) / name
        if not self.path.is_dir():
            raise KitError(f"kit {name} not found: {self.path} is not a folder")

    def __repr__(self):
        return f"Kit({self.name!r}, root={str(self.path.parent)!r})"

    @property
    def models(self):
        return self.path / "libs.tech" / "ngspice" / "models"

    def _file(self, path, what):
        if not path.is_file():
            raise KitError(f"{what} {path.name} is missing: {path}")
        return path

    def model_file(self, name):
        return self._file(self.models / name, "model file")

    def spiceinit(self):
        return self._file(self.path / "libs.tech" / "ngspice" / ".spiceinit", "ngspice start-up file")

    def liberty_file(self, corner):
        corner = corner_of(corner)
        return self._file(self.path / "libs.ref" / "sg13g2_stdcell" / "lib" / corner.liberty, "Liberty file")


def _kit(kit):
    return kit if isinstance(kit, Kit) else Kit(kit)


def _read(path):
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"cannot read {path}: {error}") from error


def _file_key(path):
    status = path.stat()
    return str(path), status.st_mtime_ns, status.st_size


# SPICE MODEL FILES

def _spice_lines(text):
    """Logical lines of a SPICE file, continuations joined and comment lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _block(lines, start, end, what, path):
    """Lines between a line matching start and the next line matching end."""
    begin = None
    for index, line in enumerate(lines):
        if begin is None and re.match(start, line, re.I):
            begin = index + 1
        elif begin is not None and re.match(end, line, re.I):
            return lines[begin:index]
    raise KitError(f"{what} is missing or not closed in {path}")


_ARITHMETIC = (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Constant, ast.Name, ast.Load,
               ast.Add, ast.Sub, ast.Mult, ast.Div, ast.Pow, ast.USub, ast.UAdd)
_SUFFIXES = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_SPICE_NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*(?:e[+-]?\d+)?|\.\d+(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*(?![\w.])", re.I)


def _python_number(match):
    value = float(match.group(1))
    if match.group(2):
        value *= _SUFFIXES[match.group(2).lower()]
    return repr(value)


def _evaluate(expression, names, field, path, depth=0):
    """Value of a plain arithmetic SPICE expression such as 0.9*1.5E-15, with .param names resolved."""
    text = _SPICE_NUMBER.sub(_python_number, expression.strip().strip("'{}").strip())
    try:
        tree = ast.parse(text, mode="eval")
        values = {}
        for node in ast.walk(tree):
            if not isinstance(node, _ARITHMETIC):
                raise ValueError(f"unsupported term {type(node).__name__}")
            if isinstance(node, ast.Name):
                if node.id.lower() not in names:
                    raise ValueError(f"unknown parameter {node.id}")
                if depth > 20:
                    raise ValueError(f"parameter {node.id} refers to itself")
                values[node.id] = _evaluate(names[node.id.lower()], names, node.id, path, depth + 1)
        return float(eval(compile(tree, "<spice>", "eval"), {"__builtins__": {}}, values))
    except (SyntaxError, ValueError, TypeError, ZeroDivisionError, OverflowError) as error:
        raise KitError(f"cannot evaluate {field} = {expression!r} in {path}: {error}") from error


def _params(lines):
    """Expressions of every .param of the given lines by lower-case name."""
    expressions = {}
    for line in lines:
        if re.match(r"\.param\b", line, re.I):
            for name, expression in re.findall(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|[^\s=]+)", line[6:]):
                expressions[name.lower()] = expression
    return expressions


@functools.lru_cache(maxsize=None)
def _cmim_model(key):
    path = Path(key[0])
    lines = _spice_lines(_read(path))

    model = next((line for line in lines if re.match(r"\.model\s+cmim_core\s+c\b", line, re.I)), None)
    if model is None:
        raise KitError(f"model cmim_core is missing from {path}")
    values = dict((name.lower(), value) for name, value in re.findall(r"(\w+)\s*=\s*([^\s()]+)", model))
    for field in ("cj", "cjsw"):
        if field not in values:
            raise KitError(f"field {field.upper()} of model cmim_core is missing from {path}")

    body = _block(lines, r"\.subckt\s+cap_cmim\b", r"\.ends\b", "subcircuit cap_cmim", path)
    parameters = _params(body)
    if "sf" not in parameters:
        raise KitError(f"parameter sf of cap_cmim is missing from {path}")
    scale = _evaluate(parameters["sf"], parameters, "sf", path)
    # Only the form l=l/sf w=w/sf is understood, which gives the geometry in units of sf.
    instances = [line for line in body if re.search(r"\bcmim_core\b", line, re.I)]
    if not instances or not all(re.search(r"\sl\s*=\s*l/sf\s", line, re.I) and re.search(r"\sw\s*=\s*w/sf\s", line, re.I)
                                for line in instances):
        raise KitError(f"cmim_core instance of cap_cmim does not take l=l/sf w=w/sf in {path}")
    return values, scale


@functools.lru_cache(maxsize=None)
def _cap_corner(key, section):
    path = Path(key[0])
    lines = _spice_lines(_read(path))
    body = _block(lines, rf"\.lib\s+{section}\s*$", rf"\.endl(\s+{section})?\s*$", f"section {section}", path)
    return _params(body)


def cmim_capacitance(w_um, l_um, corner="typical", kit=DEFAULT_KIT):
    """Capacitance of one cap_cmim in farads, area and fringe, at the corner's temperature."""
    if not w_um > 0:
        raise ValueError(f"w_um must be positive, got {w_um}")
    if not l_um > 0:
        raise ValueError(f"l_um must be positive, got {l_um}")
    corner = corner_of(corner)
    kit = _kit(kit)
    model_path = kit.model_file("capacitors_mod.lib")
    corner_path = kit.model_file("cornerCAP.lib")

    fields, scale = _cmim_model(_file_key(model_path))
    corner_params = _cap_corner(_file_key(corner_path), corner.cap)
    cj = fields["cj"]
    if cj.lower() in corner_params:
        area = _evaluate(corner_params[cj.lower()], corner_params, f"{cj} of section {corner.cap}", corner_path)
    else:
        area = _evaluate(cj, {}, "CJ of cmim_core", model_path)
    fringe = _evaluate(fields["cjsw"], {}, "CJSW of cmim_core", model_path)
    tc1 = _evaluate(fields.get("tc1", "0"), {}, "TC1", model_path)
    tc2 = _evaluate(fields.get("tc2", "0"), {}, "TC2", model_path)
    tnom = _evaluate(fields.get("tnom", "27"), {}, "TNOM", model_path)

    width = w_um * 1e-6 / scale
    length = l_um * 1e-6 / scale
    delta = corner.temperature - tnom
    return (area * width * length + 2 * fringe * (width + length)) * (1 + tc1 * delta + tc2 * delta**2)


_AGAUSS_MM = r"agauss\(\s*([^,]+?)\s*,\s*([^,]+?)\s*,\s*\(\s*mm_ok\s*!=\s*1\s*\?\s*0\s*:\s*1\s*\)\s*\)"


@functools.lru_cache(maxsize=None)
def _cmim_mismatch(key):
    path = Path(key[0])
    body = _block(_spice_lines(_read(path)), r"\.subckt\s+cap_cmim\b", r"\.ends\b", "subcircuit cap_cmim", path)
    text = " ".join(body)
    match = re.search(rf"cap_carea_mm\s*=\s*'{_AGAUSS_MM}'", text, re.I)
    if match is None:
        raise KitError(f"parameter cap_carea_mm of cap_cmim is missing or not an agauss in {path}")
    # The deviation is divided by the square root of the area in um2, so the coefficient is in um.
    scales = re.findall(r"scale='([^']*)'", text.replace(" ", ""), re.I)
    if not scales or any(scale.lower() != "(1+(cap_carea_mm-1)/sqrt(l*w*1e12))" for scale in scales):
        raise KitError(f"scale of cmim_core in cap_cmim is not (1+(cap_carea_mm-1)/sqrt(l*w*1e12)) in {path}")
    nominal = _evaluate(match.group(1), {}, "cap_carea_mm nominal", path)
    deviation = _evaluate(match.group(2), {}, "cap_carea_mm deviation", path)
    return deviation / nominal


def cmim_mismatch_sigma(w_um, l_um, kit=DEFAULT_KIT):
    """Relative mismatch sigma of one cap_cmim about its nominal value."""
    if not w_um > 0:
        raise ValueError(f"w_um must be positive, got {w_um}")
    if not l_um > 0:
        raise ValueError(f"l_um must be positive, got {l_um}")
    path = _kit(kit).model_file("capacitors_mod_mismatch.lib")
    return _cmim_mismatch(_file_key(path)) / math.sqrt(w_um * l_um)


@functools.lru_cache(maxsize=None)
def _mos_mismatch(parameter_key, usage_key, device, field):
    path = Path(parameter_key[0])
    usage = Path(usage_key[0])
    name = f"{device.replace('sg13_', 'sg13g2_')}_{field}_mm"

    parameters = _params(_spice_lines(_read(path)))
    if name not in parameters:
        raise KitError(f"parameter {name} is missing from {path}")
    value = _evaluate(parameters[name], parameters, name, path)

    # The kit divides the coefficient by sqrt(m*l*w*1e12), the gate area in um2, so it is per um.
    text = _read(usage).replace(" ", "")
    uses = [use for use in re.findall(rf"{field}='agauss\(([^']*)\)'", text, re.I) if name in use.lower()]
    if not uses or not all(re.match(rf"[01],{name}/sqrt\(m\*l\*w\*1e12\),", use, re.I) for use in uses):
        raise KitError(f"{field} of {device} does not use {name}/sqrt(m*l*w*1e12) in {usage}")
    return value


def pelgrom_avt(device, kit=DEFAULT_KIT):
    """Threshold mismatch coefficient in V um of one device, sigma(Vth) = A_VT / sqrt(W L).

    The difference of a matched pair has sqrt(2) times this sigma.
    """
    _check_device(device, "pelgrom_avt")
    kit = _kit(kit)
    return _mos_mismatch(_file_key(kit.model_file("sg13g2_moslv_mismatch.lib")),
                         _file_key(kit.model_file("sg13g2_moslv_mod_mismatch.lib")), device, "delvto")


def pelgrom_abeta(device, kit=DEFAULT_KIT):
    """Current factor mismatch coefficient as a fraction times um, sigma(dbeta/beta) = A_beta / sqrt(W L)."""
    _check_device(device, "pelgrom_abeta")
    kit = _kit(kit)
    return _mos_mismatch(_file_key(kit.model_file("sg13g2_moslv_mismatch.lib")),
                         _file_key(kit.model_file("sg13g2_moslv_mod_mismatch.lib")), device, "factuo")


# LIBERTY

@dataclass
class _Group:
    kind: str
    args: list
    attributes: dict
    groups: list

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


_TOKEN = re.compile(r'(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([(){}:;,])|([^\s(){}:;,"]+)|(\S)', re.S)
_UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class _LibertySyntax(Exception):
    def __init__(self, message, position):
        super().__init__(message)
        self.position = position


def _tokens(text, start):
    for match in _TOKEN.finditer(text, start):
        if match.group(1):
            continue
        if match.group(5):
            raise _LibertySyntax(f"unexpected character {match.group(5)!r}", match.start())
        yield (match.group(2) or match.group(3) or match.group(4)), match.start()
    yield None, len(text)


def _parse_group(tokens, kind, args):
    group = _Group(kind, args, {}, [])
    while True:
        word, position = next(tokens)
        if word == "}":
            return group
        if word is None:
            raise _LibertySyntax(f"group {kind} ({', '.join(args)}) is not closed", position)
        if word in "(){}:;,":
            raise _LibertySyntax(f"unexpected {word!r} in group {kind}", position)
        mark, position = next(tokens)
        if mark == ":":
            value = []
            while True:
                item, position = next(tokens)
                if item == ";":
                    break
                if item is None or item in "{}:":
                    raise _LibertySyntax(f"attribute {word} is not ended by ';'", position)
                value.append(item)
            group.attributes[word] = " ".join(value).strip('"')
        elif mark == "(":
            values = []
            while True:
                item, position = next(tokens)
                if item == ")":
                    break
                if item is None or item in "{};":
                    raise _LibertySyntax(f"arguments of {word} are not closed", position)
                if item != ",":
                    values.append(item.strip('"').replace("\\", ""))
            after, position = next(tokens)
            if after == "{":
                group.groups.append(_parse_group(tokens, word, values))
            elif after == ";":
                group.attributes.setdefault(word, values)
            else:
                raise _LibertySyntax(f"{word} (...) is followed by {after!r}", position)
        else:
            raise _LibertySyntax(f"{word} is followed by {mark!r}", position)


@functools.lru_cache(maxsize=8)
def _liberty_text(key):
    return re.sub(r"\\([ \t\r]*\n)", r" \1", _read(Path(key[0])))


def _header_field(header, pattern, field, path):
    match = re.search(pattern, header)
    if match is None:
        raise KitError(f"field {field} is missing or garbled in the header of {path}")
    return match


@functools.lru_cache(maxsize=8)
def _liberty_header(key):
    path = Path(key[0])
    text = _liberty_text(key)
    first_cell = re.search(r"\bcell\s*\(", text)
    header = text[: first_cell.start() if first_cell else len(text)]

    capacitance = _header_field(header, r"capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*([fpnum]?)f\s*\)",
                                "capacitive_load_unit", path)
    voltage = _header_field(header, r'voltage_unit\s*:\s*"?([0-9.]+)\s*([m]?)V"?\s*;', "voltage_unit", path)
    time = _header_field(header, r'time_unit\s*:\s*"?([0-9.]+)\s*([fpnum]?)s"?\s*;', "time_unit", path)
    nominal = _header_field(header, r"nom_voltage\s*:\s*([0-9.eE+-]+)\s*;", "nom_voltage", path)
    return {
        "capacitance": float(capacitance.group(1)) * _UNITS[capacitance.group(2)],
        "voltage": float(voltage.group(1)) * _UNITS[voltage.group(2)],
        "time": float(time.group(1)) * _UNITS[time.group(2)],
        "vdd": float(nominal.group(1)) * float(voltage.group(1)) * _UNITS[voltage.group(2)],
    }


@functools.lru_cache(maxsize=64)
def _liberty_cell(key, cell):
    path = Path(key[0])
    text = _liberty_text(key)
    start = re.search(rf'\bcell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text)
    if start is None:
        raise KitError(f"cell {cell} is not in {path}")
    tokens = _tokens(text, start.end())
    try:
        return _parse_group(tokens, "cell", [cell])
    except _LibertySyntax as error:
        line = text.count("\n", 0, error.position) + 1
        raise KitError(f"cell {cell} is garbled at line {line} of {path}: {error}") from error


def _number(text, field, path):
    try:
        return float(text)
    except ValueError:
        raise KitError(f"{field} has the value {text!r}, not a number, in {path}") from None


def _power_at(table, slew, time_unit, field, path):
    """Value of a one-dimensional internal_power table at an input slew in seconds."""
    values = [_number(item, f"{field} values", path)
              for row in table.attributes.get("values", []) for item in row.split(",") if item.strip()]
    if table.args[:1] == ["scalar"]:
        if len(values) != 1:
            raise KitError(f"{field} is scalar but has {len(values)} values in {path}")
        return values[0]
    index = [_number(item, f"{field} index_1", path)
             for row in table.attributes.get("index_1", []) for item in row.split(",") if item.strip()]
    if not index:
        raise KitError(f"{field} has no index_1 in {path}")
    if len(values) != len(index):
        raise KitError(f"{field} has {len(values)} values for {len(index)} slews in {path}")
    position = slew / time_unit
    if math.isclose(position, index[0], rel_tol=1e-9) or math.isclose(position, index[-1], rel_tol=1e-9):
        position = min(max(position, index[0]), index[-1])
    if not index[0] <= position <= index[-1]:
        raise ValueError(f"slew = {slew:g} s is outside {index[0] * time_unit:g} to {index[-1] * time_unit:g} s "
                         f"of {field} in {path}")
    return float(np.interp(position, index, values))


def clock_energy(cell, corner="typical", slew=18.6e-12, kit=DEFAULT_KIT):
    """Energy in joules drawn by one clock cycle of a register whose output does not change.

    This is rise plus fall of the clock pin's internal_power group without a when condition,
    plus the pin capacitance times vdd squared. Output switching is in the output pins' groups.
    The default slew of 18.6 ps is the first point of the tables. It gives 35.8 fJ for
    sg13g2_dfrbp_1 at typical, and the figure there moves by at most 2% up to a 0.33 ns slew.
    At the fast corner it grows by 9% at 0.33 ns, so a slow clock net needs its own slew.
    """
    path = _kit(kit).liberty_file(corner)
    key = _file_key(path)
    units = _liberty_header(key)
    group = _liberty_cell(key, cell)

    clocks = [pin for pin in group.children("pin") if pin.attributes.get("clock") == "true"]
    if len(clocks) != 1:
        raise KitError(f"cell {cell} has {len(clocks)} clock pins in {path}, expected one")
    pin = clocks[0]
    name = f"{cell}/{pin.args[0]}"
    if "capacitance" not in pin.attributes:
        raise KitError(f"field capacitance of pin {name} is missing from {path}")
    capacitance = _number(pin.attributes["capacitance"], f"capacitance of {name}", path)

    defaults = [power for power in pin.children("internal_power") if "when" not in power.attributes]
    if len(defaults) != 1:
        raise KitError(f"pin {name} has {len(defaults)} internal_power groups without when in {path}, expected one")
    energy = 0.0
    for edge in ("rise_power", "fall_power"):
        tables = defaults[0].children(edge)
        if len(tables) != 1:
            raise KitError(f"field {edge} of the internal_power of {name} is missing from {path}")
        energy += _power_at(tables[0], slew, units["time"], f"{edge} of {name}", path)

    # Liberty gives internal power as energy per transition in capacitance unit times voltage unit squared.
    energy_unit = units["capacitance"] * units["voltage"] ** 2
    return energy * energy_unit + capacitance * units["capacitance"] * units["vdd"] ** 2


# DEVICE TABLES

def _table_rows(path, what):
    """Header and numbered data rows of a committed CSV table, comment lines skipped."""
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"cannot read the {what} {path}: {error}") from error
    numbered = [(number, next(csv.reader([line]))) for number, line in enumerate(lines, start=1)
                if line.strip() and not line.startswith("#")]
    if not numbered:
        return (), []
    return tuple(numbered[0][1]), numbered[1:]


def _row_values(row, columns, number, path, zero=()):
    """Corner, device and numbers of one data row. Numbers must be above zero, or at least zero for fields in zero."""
    if len(row) != len(columns):
        raise TableError(f"line {number} of {path} has {len(row)} fields, expected {len(columns)}")
    corner, device = row[0], row[1]
    if corner not in CORNERS:
        raise TableError(f"field corner on line {number} of {path} is {corner!r}")
    if device not in DEVICES:
        raise TableError(f"field device on line {number} of {path} is {device!r}")
    values = []
    for field, text in zip(columns[2:], row[2:]):
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or value < 0 or (value == 0 and field not in zero):
            raise TableError(f"field {field} on line {number} of {path} is {text!r}")
        values.append(value)
    return corner, device, values


def _frozen(columns):
    for column in columns.values():
        column.setflags(write=False)
    return columns


def _table_file(path, what):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{what} is missing: {path}")
    return path


def _length_weights(lengths, l, what, device, corner):
    """Indices into the sorted lengths and their weights, logarithmic in l between neighbours."""
    if not lengths[0] <= l <= lengths[-1]:
        raise ValueError(f"l = {l} um is outside the {what} of {device} at {corner} ({lengths[0]} to {lengths[-1]} um)")
    upper = int(np.searchsorted(lengths, l))
    if math.isclose(lengths[upper], l, rel_tol=1e-9):
        return [(upper, 1.0)]
    short, long = lengths[upper - 1], lengths[upper]
    weight = math.log(l / short) / math.log(long / short)
    return [(upper - 1, 1.0 - weight), (upper, weight)]


# GM/ID TABLE

@functools.lru_cache(maxsize=4)
def _load_table(key):
    path = Path(key[0])
    header, rows = _table_rows(path, "gm/Id table")
    if header != GMID_COLUMNS:
        raise TableError(f"header of {path} is not {','.join(GMID_COLUMNS)}")

    data = {}
    for number, row in rows:
        corner, device, values = _row_values(row, GMID_COLUMNS, number, path, zero=("vgs",))
        data.setdefault((corner, device), []).append(values)

    tables = {}
    for (corner, device), values in data.items():
        array = np.array(values)
        array = array[np.lexsort((array[:, 1], array[:, 0]))]
        columns = {name: array[:, index] for index, name in enumerate(GMID_COLUMNS[2:])}
        for length in np.unique(columns["l_um"]):
            rows = columns["l_um"] == length
            if rows.sum() < 2 or np.any(np.diff(columns["vgs"][rows]) <= 0) or np.any(np.diff(columns["gm_id"][rows]) >= 0):
                raise TableError(f"gm_id of {device} at {corner}, l = {length:g} um, does not fall "
                                 f"strictly with vgs in {path}")
        tables[corner, device] = _frozen(columns)
    return tables


def gm_id_table(device, corner, path=GMID_TABLE):
    """Columns l_um, vgs, id_per_w, gm_id, gm_gds, cgg_per_w, vth and cdrain_per_w, sorted by length and Vgs.

    Vds is vdd/2 and Vsb is 0. The pMOS values are magnitudes. cgg_per_w includes both overlaps.
    """
    _check_device(device, "gm_id_table")
    corner_of(corner)
    path = _table_file(path, "gm/Id table")
    tables = _load_table(_file_key(path))
    if (corner, device) not in tables:
        raise TableError(f"no rows for {device} at corner {corner} in {path}")
    return dict(tables[corner, device])


def _curves(device, corner, l, path):
    table = gm_id_table(device, corner, path)
    lengths = np.unique(table["l_um"])
    return table, [(lengths[index], weight) for index, weight in _length_weights(lengths, l, "table", device, corner)]


def _lookup(device, corner, l, gm_id, column, logarithmic, path):
    table, chosen = _curves(device, corner, l, path)
    result = 0.0
    for length, weight in chosen:
        rows = table["l_um"] == length
        curve = table["gm_id"][rows][::-1]
        if not curve[0] <= gm_id <= curve[-1]:
            raise ValueError(f"gm_id = {gm_id} /V is outside the table of {device} at {corner}, "
                             f"l = {length} um ({curve[0]:.3g} to {curve[-1]:.3g} /V)")
        value = np.interp(gm_id, curve, table[column][rows][::-1])
        result += weight * (math.log(value) if logarithmic else value)
    return math.exp(result) if logarithmic else result


def id_per_w(device, corner, l, gm_id, path=GMID_TABLE):
    """Drain current per width in A/um at length l (um) and the given gm/Id (1/V)."""
    return _lookup(device, corner, l, gm_id, "id_per_w", True, path)


def vgs_for(device, corner, l, gm_id, path=GMID_TABLE):
    """Gate-source voltage magnitude in V at length l (um) and the given gm/Id (1/V)."""
    return _lookup(device, corner, l, gm_id, "vgs", False, path)


def cgg_per_w(device, corner, l, gm_id, path=GMID_TABLE):
    """Gate capacitance per width in F/um, overlaps included, at length l (um) and gm/Id (1/V)."""
    return _lookup(device, corner, l, gm_id, "cgg_per_w", True, path)


def gm_gds(device, corner, l, gm_id, path=GMID_TABLE):
    """Intrinsic gain gm/gds at length l (um) and gm/Id (1/V)."""
    return _lookup(device, corner, l, gm_id, "gm_gds", True, path)


def cdrain_per_w(device, corner, l, gm_id, path=GMID_TABLE):
    """Drain junction and gate-drain overlap capacitance per um of width, in F/um, at Vds = vdd/2."""
    return _lookup(device, corner, l, gm_id, "cdrain_per_w", True, path)


def vth(device, corner, l, path=GMID_TABLE):
    """Threshold voltage magnitude in V reported by the model at length l (um)."""
    table, chosen = _curves(device, corner, l, path)
    return sum(weight * float(table["vth"][table["l_um"] == length][0]) for length, weight in chosen)


# TRIODE TABLE

_TRIODE_LENGTH = re.compile(r"id_per_w_l(\d+(?:\.\d+)?)")


def triode_columns(lengths):
    """Header of the triode table, one current column for every length in um."""
    return ("corner", "device", "vds") + tuple(f"id_per_w_l{length:g}" for length in lengths)


@functools.lru_cache(maxsize=4)
def _load_triode(key):
    path = Path(key[0])
    header, rows = _table_rows(path, "triode table")
    matches = [_TRIODE_LENGTH.fullmatch(name) for name in header[3:]]
    lengths = [float(match.group(1)) for match in matches if match]
    if (header[:3] != ("corner", "device", "vds") or len(lengths) < 2 or not all(matches)
            or any(later <= earlier for earlier, later in zip(lengths, lengths[1:]))):
        raise TableError(f"header of {path} is not corner,device,vds followed by id_per_w_l<length> "
                         f"columns in rising length")

    columns = triode_columns(lengths)
    data = {}
    for number, row in rows:
        corner, device, values = _row_values(row, columns, number, path, zero=columns[2:])
        data.setdefault((corner, device), []).append(values)

    tables = {}
    for (corner, device), values in data.items():
        array = np.array(values)
        array = array[np.argsort(array[:, 0], kind="stable")]
        vds, current = array[:, 0], array[:, 1:]
        if len(vds) < 2 or np.any(np.diff(vds) <= 0):
            raise TableError(f"vds of {device} at {corner} does not rise strictly in {path}")
        for index, length in enumerate(lengths):
            if np.any(np.diff(current[:, index]) <= 0):
                raise TableError(f"id_per_w of {device} at {corner}, l = {length:g} um, does not rise "
                                 f"strictly with vds in {path}")
        tables[corner, device] = _frozen({"l_um": np.array(lengths), "vds": vds, "id_per_w": current})
    return tables


def triode_table(device, corner, path=TRIODE_TABLE):
    """Arrays l_um, vds and id_per_w (one row per vds, one column per length) at |Vgs| = vdd and Vsb = 0.

    The pMOS values are magnitudes.
    """
    _check_device(device, "triode_table")
    corner_of(corner)
    path = _table_file(path, "triode table")
    tables = _load_triode(_file_key(path))
    if (corner, device) not in tables:
        raise TableError(f"no rows for {device} at corner {corner} in {path}")
    return dict(tables[corner, device])


def triode_id_per_w(device, corner, l, vds, path=TRIODE_TABLE):
    """Drain current per width in A/um with the gate at the corner's vdd, at length l (um) and |Vds| = vds (V)."""
    table = triode_table(device, corner, path)
    chosen = _length_weights(table["l_um"], l, "triode table", device, corner)
    low, high = table["vds"][0], table["vds"][-1]
    if not low <= vds <= high:
        raise ValueError(f"vds = {vds} V is outside the triode table of {device} at {corner} ({low:g} to {high:g} V)")

    # The current is blended geometrically between lengths, as id_per_w does, and is exactly zero at Vds = 0.
    result = 1.0
    for index, weight in chosen:
        result *= float(np.interp(vds, table["vds"], table["id_per_w"][:, index])) ** weight
    return result


# BODY EFFECT TABLE

@functools.lru_cache(maxsize=4)
def _load_body(key):
    path = Path(key[0])
    header, rows = _table_rows(path, "body-effect table")
    if header != BODY_COLUMNS:
        raise TableError(f"header of {path} is not {','.join(BODY_COLUMNS)}")

    data = {}
    for number, row in rows:
        corner, device, values = _row_values(row, BODY_COLUMNS, number, path)
        if values[3] <= values[2]:
            raise TableError(f"field vth_body on line {number} of {path} is not above vth")
        data.setdefault((corner, device), []).append(values)

    tables = {}
    for (corner, device), values in data.items():
        array = np.array(values)
        array = array[np.argsort(array[:, 0], kind="stable")]
        if np.any(np.diff(array[:, 0]) <= 0):
            raise TableError(f"l_um of {device} at {corner} appears twice in {path}")
        tables[corner, device] = _frozen({name: array[:, index] for index, name in enumerate(BODY_COLUMNS[2:])})
    return tables


def body_table(device, corner, path=BODY_TABLE):
    """Columns l_um, vsb, vth and vth_body, sorted by length, at |Vgs| = |Vds| = vdd/2.

    vth_body is the threshold at |Vsb| = vsb. The pMOS values are magnitudes.
    """
    _check_device(device, "body_table")
    corner_of(corner)
    path = _table_file(path, "body-effect table")
    tables = _load_body(_file_key(path))
    if (corner, device) not in tables:
        raise TableError(f"no rows for {device} at corner {corner} in {path}")
    return dict(tables[corner, device])


def body_effect(device, corner, l, path=BODY_TABLE):
    """Rise of the threshold magnitude per volt of |Vsb|, from Vsb = 0 to vdd/4, at length l (um)."""
    table = body_table(device, corner, path)
    slope = (table["vth_body"] - table["vth"]) / table["vsb"]
    return sum(weight * float(slope[index]) for index, weight in _length_weights(table["l_um"], l, "body-effect table",
                                                                                  device, corner))


# SWITCH TABLE

SWITCH_TABLE = Path(__file__).parent / "data" / "switch_sg13_lv.csv"
SWITCH_COLUMNS = ("corner", "device", "drive", "l_um", "vs", "g_per_w")
SWITCH_DRIVES = ("boost90", "boost100", "rail")  # gate at vs + 0.9 vdd, at vs + vdd, or at the far rail
SWITCH_LENGTHS_UM = (0.13, 0.25, 0.5)


@functools.lru_cache(maxsize=4)
def _load_switch(key):
    path = Path(key[0])
    header, rows = _table_rows(path, "switch table")
    if header != SWITCH_COLUMNS:
        raise TableError(f"header of {path} is not {','.join(SWITCH_COLUMNS)}")
    data = {}
    for number, row in rows:
        if len(row) != len(SWITCH_COLUMNS):
            raise TableError(f"line {number} of {path} has {len(row)} fields, expected {len(SWITCH_COLUMNS)}")
        if row[2] not in SWITCH_DRIVES:
            raise TableError(f"field drive on line {number} of {path} is {row[2]!r}")
        shuffled = [row[0], row[1], row[3], row[4], row[5]]
        corner, device, (length, vs, conductance) = _row_values(shuffled, ("corner", "device", "l_um", "vs", "g_per_w"),
                                                                 number, path, zero=("vs", "g_per_w"))
        data.setdefault((corner, device, row[2], length), []).append((vs, conductance))

    tables = {}
    for key_of, values in data.items():
        array = np.array(sorted(values))
        if len(array) < 2 or np.any(np.diff(array[:, 0]) <= 0):
            raise TableError(f"vs of {key_of[1]} ({key_of[2]}) at {key_of[0]}, l = {key_of[3]:g} um, "
                             f"does not rise strictly in {path}")
        tables[key_of] = array
    return tables


def switch_conductance(device, drive, corner, l, vs, path=SWITCH_TABLE):
    """Channel conductance per um of width (S/um) of an on switch whose channel sits at vs (V).

    drive boost90 and boost100 hold the gate 0.9 vdd or vdd above vs, and rail holds an nMOS gate
    at vdd or a pMOS gate at 0, the bulk at the near rail."""
    _check_device(device, "switch_conductance")
    if drive not in SWITCH_DRIVES:
        raise ValueError(f"switch drive {drive!r} is not one of {', '.join(SWITCH_DRIVES)}")
    corner_of(corner)
    path = _table_file(path, "switch table")
    tables = _load_switch(_file_key(path))
    lengths = sorted({length for (c, d, r, length) in tables if (c, d, r) == (corner, device, drive)})
    if not lengths:
        raise TableError(f"no rows for {device} ({drive}) at corner {corner} in {path}")
    chosen = _length_weights(np.array(lengths), l, "switch table", device, corner)
    result = 1.0
    for index, weight in chosen:
        array = tables[corner, device, drive, lengths[index]]
        if not array[0, 0] <= vs <= array[-1, 0]:
            raise ValueError(f"vs = {vs} V is outside the switch table of {device} at {corner} "
                             f"({array[0, 0]:g} to {array[-1, 0]:g} V)")
        result *= max(float(np.interp(vs, array[:, 0], array[:, 1])), 1e-30) ** weight
    return result
