import difflib
import math
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

SUPPORTED_KITS = ("ihp-sg13g2",)
CAPACITOR_DEVICES = ("cap_cmim",)
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = ("typ", "wcs", "bcs")

BITS_RANGE = (4, 14)
MAX_SAMPLE_RATE_SPS = 100e6
VDD_RANGE_V = (0.9, 1.5)
TEMP_RANGE_C = (-55.0, 175.0)
MAX_BACKOFF_DB = 6.0

# sizes that csar now derives, each with what replaces it
REMOVED = {
    "unit_capacitor": "csar sizes the unit from its kT/C, mismatch and rule bounds",
    "dac.weights_units": "csar builds the bank from bits",
    "dac.sampling_units": "csar sets C1 = C2 = 4 C_MSB",
    "dac.cm_units": "csar sizes C3 and C4 with the track-and-hold",
}

NOISE_SOURCES = (
    "sampling_ktc_mv",
    "precharge_ktc_mv",
    "comparator_noise_mv",
    "switch_settling_mv",
    "dac_weight_mv",
    "code_offset_mv",
)


class SpecError(ValueError):
    def __init__(self, file, field, detail):
        super().__init__(f"{file}: {field}: {detail}")
        self.file = file
        self.field = field
        self.detail = detail


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd_v: float
    temp_c: float
    res: str
    cap: str


@dataclass(frozen=True)
class InputRange:
    min_v: float
    max_v: float
    vcms_v: float
    full_scale_diff_v: float
    full_scale_cm_v: float


@dataclass(frozen=True)
class EnobTarget:
    target_bits: float
    backoff_db: float


@dataclass(frozen=True)
class Dac:
    corner: str
    dnl_lsb: float
    settling_lsb: float
    search_fraction: float
    precharge_fraction: float


@dataclass(frozen=True)
class Comparator:
    corner: str
    noise_target_uv: float
    noise_limit_uv: float
    raw_offset_sigma_mv: float
    calibrated_offset_mv: float
    trim_step_mv: float
    input_capacitance_ff: float
    held_switch_capacitance_ff: float
    decision_time_ns: float
    decision_input_mv: float
    energy_pj: float


@dataclass(frozen=True)
class TrackHold:
    corner: str
    pre_boost_ns: float
    settling_lsb: float
    boost_overdrive: float
    cm_error_mv: float


@dataclass(frozen=True)
class NoiseBudget:
    corner: str
    sources_mv: tuple  # (name, mV) pairs

    def as_dict(self):
        return dict(self.sources_mv)


@dataclass(frozen=True)
class Spec:
    path: str
    name: str
    kit: str
    kit_dir: Path
    bits: int
    sample_rate_sps: float
    vdd_v: float
    vref_v: float
    input: InputRange
    enob: EnobTarget
    dac: Dac
    comparator: Comparator
    track_hold: TrackHold
    noise_budget: NoiseBudget
    corners: tuple

    @property
    def track_time_ns(self):
        """clk is high for half a sample period."""
        return 0.5e9 / self.sample_rate_sps

    @property
    def hold_time_ns(self):
        """clk is low for the other half."""
        return 0.5e9 / self.sample_rate_sps

    @property
    def lsb_v(self):
        return 2 * self.input.full_scale_diff_v / 2**self.bits

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise KeyError(f"{self.path}: no corner named {name!r}")

    @property
    def typical(self):
        return next(corner for corner in self.corners if corner.process == "tt")

    def vref_at(self, corner):
        """vref follows vdd at every corner."""
        return self.vref_v * corner.vdd_v / self.vdd_v


def _bound_text(bound, name):
    return f"{name} ({bound:g})" if name else f"{bound:g}"


class _Table:
    def __init__(self, file, where, data, keys):
        self.file = file
        self.where = where
        self.data = data
        for key in data:
            if key not in keys:
                near = difflib.get_close_matches(key, keys, n=1, cutoff=0.6)
                if near:
                    detail = f"unknown field, did you mean {near[0]}?"
                else:
                    detail = f"unknown field, expected one of {', '.join(keys)}"
                raise SpecError(file, self.field(key), detail)

    def field(self, key):
        return f"{self.where}.{key}" if self.where else key

    def fail(self, key, detail):
        raise SpecError(self.file, self.field(key), detail)

    def get(self, key):
        if key not in self.data:
            self.fail(key, "missing field")
        return self.data[key]

    def within(self, key, value, low=None, high=None, low_open=False,
               high_open=False, low_name=None, high_name=None):
        too_low = low is not None and (value <= low if low_open else value < low)
        too_high = high is not None and (value >= high if high_open else value > high)
        if too_low or too_high:
            limits = []
            if low is not None:
                limits.append((">" if low_open else ">=") + " " + _bound_text(low, low_name))
            if high is not None:
                limits.append(("<" if high_open else "<=") + " " + _bound_text(high, high_name))
            self.fail(key, f"{value:g} is out of range, must be {' and '.join(limits)}")
        return value

    def number(self, key, **limits):
        value = self.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(key, f"must be a number, got {value!r}")
        if not math.isfinite(value):
            self.fail(key, f"must be finite, got {value!r}")
        return self.within(key, float(value), **limits)

    def integer(self, key, **limits):
        value = self.get(key)
        if isinstance(value, bool) or not isinstance(value, int):
            self.fail(key, f"must be an integer, got {value!r}")
        return self.within(key, value, **limits)

    def string(self, key, choices=None):
        value = self.get(key)
        if not isinstance(value, str) or not value:
            self.fail(key, f"must be a non-empty string, got {value!r}")
        if choices is not None and value not in choices:
            self.fail(key, f"{value!r} is not one of {', '.join(choices)}")
        return value

    def table(self, key, keys):
        value = self.get(key)
        if not isinstance(value, dict):
            self.fail(key, f"must be a table, got {value!r}")
        return _Table(self.file, self.field(key), value, keys)

    def array_of_tables(self, key, keys):
        value = self.get(key)
        if not isinstance(value, list) or not all(isinstance(item, dict) for item in value):
            self.fail(key, "must be an array of tables")
        return [_Table(self.file, f"{self.field(key)}[{index}]", item, keys)
                for index, item in enumerate(value)]


# READERS

def _corners(top):
    keys = ("name", "process", "vdd_v", "temp_c", "res", "cap")
    tables = top.array_of_tables("corner", keys)
    if not tables:
        top.fail("corner", "at least one corner is needed")

    corners = []
    for table in tables:
        corners.append(Corner(
            name=table.string("name"),
            process=table.string("process", PROCESSES),
            vdd_v=table.number("vdd_v", low=VDD_RANGE_V[0], high=VDD_RANGE_V[1]),
            temp_c=table.number("temp_c", low=TEMP_RANGE_C[0], high=TEMP_RANGE_C[1]),
            res=table.string("res", PASSIVE_CORNERS),
            cap=table.string("cap", PASSIVE_CORNERS),
        ))

    seen = set()
    for index, corner in enumerate(corners):
        if corner.name in seen:
            tables[index].fail("name", f"corner {corner.name!r} is defined twice")
        seen.add(corner.name)

    typical = [corner.name for corner in corners if corner.process == "tt"]
    if len(typical) != 1:
        top.fail("corner", f"exactly one corner must have process tt, found {len(typical)}")
    return tuple(corners)


def _corner_name(table, key, corners):
    name = table.string(key)
    names = [corner.name for corner in corners]
    if name not in names:
        table.fail(key, f"{name!r} is not a corner, expected one of {', '.join(names)}")
    return name


def _kit(top, pdk_root):
    kit = top.string("kit")
    if kit not in SUPPORTED_KITS:
        top.fail("kit", f"{kit!r} is not supported, expected {', '.join(SUPPORTED_KITS)}")
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        top.fail("kit", "PDK_ROOT is not set, so the kit folder cannot be found")
    kit_dir = Path(root) / kit
    if not kit_dir.is_dir():
        top.fail("kit", f"no folder {kit} under PDK_ROOT ({root})")
    return kit, kit_dir


def _input_range(top, vdd_v):
    keys = ("min_v", "max_v", "vcms_v", "full_scale_diff_v", "full_scale_cm_v")
    table = top.table("input", keys)
    max_v = table.number("max_v", low=0.0, high=vdd_v, low_open=True, high_name="vdd_v")
    min_v = table.number("min_v", low=0.0, high=max_v, high_open=True, high_name="input.max_v")
    inside = dict(low=min_v, high=max_v, low_open=True, high_open=True,
                  low_name="input.min_v", high_name="input.max_v")
    vcms_v = table.number("vcms_v", **inside)
    full_scale_cm_v = table.number("full_scale_cm_v", **inside)

    # both inputs stay in range at the full-scale peak
    headroom = 2 * min(full_scale_cm_v - min_v, max_v - full_scale_cm_v)
    full_scale_diff_v = table.number(
        "full_scale_diff_v", low=0.0, high=headroom, low_open=True,
        high_name="2 min(full_scale_cm_v - min_v, max_v - full_scale_cm_v)")
    return table, InputRange(min_v, max_v, vcms_v, full_scale_diff_v, full_scale_cm_v)


def _removed(file, data):
    for field, instead in REMOVED.items():
        table, _, key = field.rpartition(".")
        holder = data.get(table) if table else data
        if isinstance(holder, dict) and key in holder:
            raise SpecError(file, field, f"is no longer an input, {instead}")


def _dac(top, corners):
    keys = ("corner", "dnl_lsb", "settling_lsb", "search_fraction", "precharge_fraction")
    table = top.table("dac", keys)
    positive = dict(low=0.0, low_open=True)
    share = dict(low=0.0, high=1.0, low_open=True, high_open=True)
    return Dac(
        corner=_corner_name(table, "corner", corners),
        dnl_lsb=table.number("dnl_lsb", high=1.0, **positive),
        settling_lsb=table.number("settling_lsb", high=1.0, **positive),
        search_fraction=table.number("search_fraction", **share),
        precharge_fraction=table.number("precharge_fraction", **share),
    )


def _comparator(top, corners, sample_rate_sps, bits):
    keys = ("corner", "noise_target_uv", "noise_limit_uv", "raw_offset_sigma_mv", "calibrated_offset_mv",
            "trim_step_mv", "input_capacitance_ff", "held_switch_capacitance_ff",
            "decision_time_ns", "decision_input_mv", "energy_pj")
    table = top.table("comparator", keys)
    positive = dict(low=0.0, low_open=True)
    corner = _corner_name(table, "corner", corners)
    noise_limit_uv = table.number("noise_limit_uv", **positive)
    noise_target_uv = table.number("noise_target_uv", high=noise_limit_uv,
                                   high_name="comparator.noise_limit_uv", **positive)

    # The search runs while clk is low, so all decisions share half a sample period.
    decision_ceiling_ns = 0.5e9 / sample_rate_sps / bits
    decision_time_ns = table.number("decision_time_ns", high=decision_ceiling_ns,
                                    high_name="half a sample period over bits", **positive)

    return Comparator(
        corner=corner,
        noise_target_uv=noise_target_uv,
        noise_limit_uv=noise_limit_uv,
        raw_offset_sigma_mv=table.number("raw_offset_sigma_mv", **positive),
        calibrated_offset_mv=table.number("calibrated_offset_mv", **positive),
        trim_step_mv=table.number("trim_step_mv", **positive),
        input_capacitance_ff=table.number("input_capacitance_ff", **positive),
        held_switch_capacitance_ff=table.number("held_switch_capacitance_ff", low=0.0),
        decision_time_ns=decision_time_ns,
        decision_input_mv=table.number("decision_input_mv", **positive),
        energy_pj=table.number("energy_pj", **positive),
    )


def _track_hold(top, corners, track_time_ns):
    table = top.table("track_hold", ("corner", "pre_boost_ns", "settling_lsb", "boost_overdrive", "cm_error_mv"))
    positive = dict(low=0.0, low_open=True)
    return TrackHold(
        corner=_corner_name(table, "corner", corners),
        pre_boost_ns=table.number("pre_boost_ns", high=track_time_ns, high_open=True,
                                  high_name="half a sample period", **positive),
        settling_lsb=table.number("settling_lsb", high=1.0, **positive),
        boost_overdrive=table.number("boost_overdrive", high=1.0, high_open=True, **positive),
        cm_error_mv=table.number("cm_error_mv", **positive),
    )


def _noise_budget(top, corners):
    table = top.table("noise_budget", ("corner",) + NOISE_SOURCES)
    corner = _corner_name(table, "corner", corners)
    sources = tuple((key, table.number(key, low=0.0, low_open=True)) for key in NOISE_SOURCES)
    return NoiseBudget(corner, sources)


# LOAD

def load(path, pdk_root=None):
    """Read and check a converter specification, raising SpecError on any fault."""
    file = str(path)
    try:
        text = Path(path).read_bytes().decode("utf-8")
    except FileNotFoundError:
        raise SpecError(file, "file", "not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SpecError(file, "file", f"cannot be read: {error}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(file, "toml", str(error)) from None

    _removed(file, data)
    keys = ("name", "kit", "bits", "sample_rate_sps", "vdd_v", "vref_v", "input",
            "enob", "dac", "comparator", "track_hold", "noise_budget", "corner")
    top = _Table(file, "", data, keys)

    name = top.string("name")
    kit, kit_dir = _kit(top, pdk_root)
    bits = top.integer("bits", low=BITS_RANGE[0], high=BITS_RANGE[1])
    sample_rate_sps = top.number("sample_rate_sps", low=0.0, high=MAX_SAMPLE_RATE_SPS,
                                 low_open=True)
    vdd_v = top.number("vdd_v", low=VDD_RANGE_V[0], high=VDD_RANGE_V[1])
    vref_v = top.number("vref_v", low=0.0, high=vdd_v, low_open=True, high_name="vdd_v")
    corners = _corners(top)

    input_table, input_range = _input_range(top, vdd_v)

    enob_table = top.table("enob", ("target_bits", "backoff_db"))
    enob = EnobTarget(
        target_bits=enob_table.number("target_bits", low=0.0, high=bits, low_open=True,
                                      high_name="bits"),
        backoff_db=enob_table.number("backoff_db", low=0.0, high=MAX_BACKOFF_DB),
    )

    # C1 = 4 C_MSB, so C_s V_fs = 2 C_MSB vref gives a differential full scale of vref
    if not math.isclose(input_range.full_scale_diff_v, vref_v, rel_tol=1e-3):
        input_table.fail("full_scale_diff_v",
                         f"{input_range.full_scale_diff_v:g} V is not vref_v ({vref_v:g} V), "
                         f"which C1 = 4 C_MSB sets")
    dac = _dac(top, corners)

    comparator = _comparator(top, corners, sample_rate_sps, bits)
    track_hold = _track_hold(top, corners, 0.5e9 / sample_rate_sps)
    noise_budget = _noise_budget(top, corners)

    return Spec(
        path=file,
        name=name,
        kit=kit,
        kit_dir=kit_dir,
        bits=bits,
        sample_rate_sps=sample_rate_sps,
        vdd_v=vdd_v,
        vref_v=vref_v,
        input=input_range,
        enob=enob,
        dac=dac,
        comparator=comparator,
        track_hold=track_hold,
        noise_budget=noise_budget,
        corners=corners,
    )
