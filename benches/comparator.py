import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from csar import devices, spec  # noqa: E402
from csar.bench import BenchError, run, write_spiceinit  # noqa: E402
from csar.model.noise_source import waveform as noise_waveform  # noqa: E402,F401
from csar.model.scurve import ScurveError, fit  # noqa: E402
from csar.sizing.comparator import RESET_TIME_NS, TRIM_SIGMAS  # noqa: E402

DESIGN = ROOT / "designs/sar8.toml"
SIZING = ROOT / "build/sar8/sizing.json"
RISE = 50e-12
START = 0.213e-9  # first clock edge, set off the 10 ps grid of an earlier trrandom source and kept
RESET = RESET_TIME_NS * 1e-9  # low phase of clk, as the reset pMOS are sized for
SEARCH_HIGH = 16e-9  # clk high time until the decision time is known, past 7.7 ns at slow
ENERGY_HIGH = 30e-9  # clk high time of the energy run
MAX_STEP = "200p"  # larger steps damp the latch regeneration near balance and leave it undecided
NOISE_BAND = (30e6, 300e6)  # flat part of the input-referred density
INTEGRATION_BIAS = 0.7  # first-stage outputs held at this fraction of vdd for .noise
NOISE_STEPS = 8  # noise values in one integration window; a boxcar window then sees 3% less sigma
SHORTEST_NOISE_STEP = 10e-12
DECISION_INPUT = 1e-3
RAW_RANGE, RAW_STEPS = 24e-3, 9  # 94 uV resolution
CAL_RANGE, CAL_STEPS = 0.75e-3, 7  # 12 uV
REACH_RANGE, REACH_STEPS = 48e-3, 6  # 1.5 mV
STEP_RANGE, STEP_STEPS = 0.5e-3, 7  # 8 uV, about the two codes of the MSB transition
MEMORY_RANGE, MEMORY_STEPS = 1e-3, 8  # 7.8 uV
MEMORY_KICK = 5e-3  # input of the decision before the one searched
MAJORITY = 31  # comparisons for each of the last bits of the trim search
MAJORITY_BITS = 3
DECIDE_EACH, DECIDE_MEDIAN = "each", "median"  # how the search settles a bit that the majority decides
SCURVE_CYCLES = 600  # fitted sigma spread 6.8%, 8.5% at 450 over 3 sigmas (python -m csar.model.scurve)
LONG_SCURVE_CYCLES = 1000
LONG_CM_FRACTIONS = (-0.45, -0.3, -0.15, 0.1)  # of k, beside -0.6 and +0.2, in the long form only
SCURVE_SPAN = 2.5  # ramp half-width in predicted sigmas, about the threshold of a following decision
UNRESOLVED = 0.02  # share of search or S-curve decisions that may still be open at the strobe


# ENVIRONMENT

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}")
    return {
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "sample": bool(os.environ.get("SIGNOFF_SEED")),
        "seed": _seed(os.environ.get("SIGNOFF_SEED", "")),
        "decisions": 0,
    }


def _seed(text):
    if not text:
        return 1
    try:
        return abs(int(text))
    except ValueError:
        raise BenchError(f"SIGNOFF_SEED {text!r} is not an integer") from None


def corner_name(env, process=None):
    """Corner of the design whose tables and predictions the run uses.

    A crossing run (signoff/crossings.toml) has a supply and temperature of
    its own, and takes the design corner of its process."""
    design = spec.load(DESIGN)
    process = process if process is not None else os.environ.get("SIGNOFF_PROCESS", "")
    corners = [corner for corner in design.corners
               if abs(corner.vdd_v - env["vdd"]) < 1e-6 and abs(corner.temp_c - env["temp"]) < 1e-6
               and process in ("", corner.process)]
    if len(corners) == 1:
        return corners[0].name
    same = [corner for corner in design.corners if corner.process == process]
    if len(corners) == 0 and len(same) == 1:
        print(f"comparator bench: {env['vdd']} V and {env['temp']} C is no design corner; "
              f"csar's figures are those of {same[0].name}", file=sys.stderr)
        return same[0].name
    raise BenchError(f"{len(corners)} corners of {DESIGN} run at {env['vdd']} V and {env['temp']} C, "
                     f"and {len(same)} have process {process!r}")


def _body(netlist_text):
    parts = re.split(r"(?mi)^\.subckt\s+comparator\b", netlist_text, maxsplit=1)
    if len(parts) < 2:
        raise BenchError("netlist has no subcircuit comparator")
    return parts[1].split(".ends", 1)[0]


def trim_elements(netlist_text):
    """Number of trim ports trim0, trim1, ... on the comparator subcircuit."""
    header = " ".join(re.split(r"\n(?!\+)", _body(netlist_text), maxsplit=1)[0].replace("\n+", " ").split())
    found = sorted(int(number) for number in re.findall(r"\btrim(\d+)\b", header))
    if not found:
        raise BenchError("the comparator subcircuit has no trim ports")
    if found != list(range(len(found))):
        raise BenchError(f"trim ports {found} are not numbered from 0 without a gap")
    return len(found)


def inner(netlist_text, net):
    """Hierarchical name of an inner net of x1, as the netlist spells it."""
    if not re.search(rf"(?m)^[^*].*\s{net}(\s|$)", _body(netlist_text)):
        raise BenchError(f"net {net} is not in the comparator netlist")
    return f"x1.{net}"


def hold_threshold(env, netlist_text, corner):
    """Threshold of the hold nMOS (gated by fn, pulling a latch node) at this corner."""
    body = _body(netlist_text)
    # the trim capacitors have fn on their gate too, with drain and source tied; dummies tie everything to fn
    lengths = {float(length) for drain, source, length in
               re.findall(r"(?mi)^x\S*\s+(\S+)\s+fn\s+(\S+)\s+\S+\s+sg13_lv_nmos\b.*?\sl=([0-9.]+)u", body)
               if "fn" not in (drain.lower(), source.lower()) and drain.lower() != source.lower()}
    if len(lengths) != 1:
        raise BenchError(f"the nMOS gated by fn have {len(lengths)} lengths, expected one")
    return devices.vth("sg13_lv_nmos", corner, lengths.pop())


def predictions(corner, path=SIZING):
    """csar's predictions for this corner, and the held common-mode factor k."""
    if not Path(path).is_file():
        raise BenchError(f"{path} is missing; run make sizing")
    try:
        sizing = json.loads(Path(path).read_text())["comparator"]
        found = dict(sizing["predictions"][corner])
        found["held_cm_k"] = float(sizing["held_cm_k"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{path} lacks the comparator predictions at {corner}: {error}") from None
    return found


# NGSPICE

def value(text, name):
    match = re.search(rf"(?m)^\s*(?:\w+\.)?{name}\s*=\s*([-+0-9.eE]+)", text)
    if not match:
        raise BenchError(f"ngspice printed no {name}")
    return float(match.group(1))


def levels(code, elements, vdd, half=True):
    """Trim port voltages for a code of the bits trim1 and up, with trim0 for the half step."""
    if not 0 <= code < 2 ** (elements - 1):
        raise BenchError(f"trim code {code} is outside 0 to {2 ** (elements - 1) - 1}")
    return [vdd if half else 0.0] + [vdd if code >> (k - 1) & 1 else 0.0 for k in range(1, elements)]


def top(env, title, elements, trims, cm_shift=0.0):
    sources = "".join(f"vtrim{k} trim{k} 0 dc {level:g}\n" for k, level in enumerate(trims))
    ports = " ".join(f"trim{k}" for k in range(elements))
    return (f"* {title}\n.include {env['header']}\n.include {env['netlist']}\n"
            f"vdd vdd 0 {{vdd}}\nvss vss 0 0\nvcm cm 0 {{vdd/2+{cm_shift:g}}}\n{sources}"
            f"x1 vdd vss clk inp inn outp outn ready {ports} comparator\n")


def differential(source_node):
    return (f"eip inp cm {source_node} 0 0.5\n"
            f"ein inn cm {source_node} 0 -0.5\n")


def clock(high, period, start=START):
    return f"vclk clk 0 pulse(0 {{vdd}} {start} {RISE} {RISE} {high - RISE} {period})\n"


def last_point(index=""):
    return (f"let last = length(time) - 1\nlet p{index} = v(outp)[last]\nlet n{index} = v(outn)[last]\n"
            f"let r{index} = v(ready)[last]\n")


def bisection(source, low, high, steps, strobe, result, check=""):
    """Control lines that search the dc value of source for the threshold and let result be the midpoint.

    Each transient runs to the strobe, and the outputs are read at its last point."""
    return f"""let lo = {low}
let hi = {high}
let step = 0
while step < {steps}
  let mid = (lo + hi) / 2
  alter {source} dc = $&mid
  tran {MAX_STEP} {strobe}
{check}  let last = length(time) - 1
  let positive = v(outp)[last]
  let negative = v(outn)[last]
  if positive > negative
    let hi = mid
  else
    let lo = mid
  end
  destroy
  let step = step + 1
end
let {result} = (lo + hi) / 2
print {result}
"""


def evaluation_time(decision):
    # decisions near the threshold take longer than the 1 mV figure
    return math.ceil(round((1.5 * decision + 2e-9) * 1e10, 6)) * 1e-10


def _edge_checked(found, limit, what):
    if abs(found) > 0.95 * limit:
        raise BenchError(f"{what} {found * 1e3:.4f} mV is at the edge of its search range")
    return found


# RAW OFFSET AND TIMING AT THE MIDDLE CODE

def timing_lines(env, stop, energy_from, high_until, energy_to):
    # A clock driver draws the charge that it puts on clk from vdd, and returns none of it
    # when clk falls, so the clock takes vdd times the charge of its rise and high phase.
    return f"""tran {MAX_STEP} {stop}
meas tran tclk when v(clk)={env['vdd'] / 2} rise=1
meas tran tready when v(ready)={env['vdd'] / 2} rise=1
let decision = tready - tclk
print decision
wrdata integration.txt v(x1.fn) v(x1.fp) v(clk)
meas tran supply_charge integ i(vdd) from={energy_from} to={energy_to}
meas tran clock_charge integ i(vclk) from={energy_from} to={high_until}
let clock_energy = -clock_charge * {env['vdd']}
let energy = -supply_charge * {env['vdd']} + clock_energy
print energy
print clock_energy
"""


def timing(env, elements, trims, drive, name):
    """Decision time and energy of one decision at a dc input, in a deck of its own.

    clk stays high until every node has settled, as in a decision that the
    controller leaves running, and the energy counts the decision and its reset."""
    period = ENERGY_HIGH + RESET
    deck = top(env, "comparator decision time and energy", elements, trims) + f"""{clock(ENERGY_HIGH, period)}vd d 0 dc {drive:.6g}
{differential('d')}.control
{timing_lines(env, START + period, START, START + ENERGY_HIGH, START + period)}.endc
.end
"""
    text = run(env["dir"], name, deck)
    env["decisions"] += 1
    return value(text, "decision"), value(text, "energy")


def raw_offset(env, elements, middle):
    """Offset at the middle code, then the decision time and the first-stage fall at 1 mV past it.

    Both run in one deck, the timing run with the clock of timing()."""
    strobe = START + 0.9 * SEARCH_HIGH
    period = ENERGY_HIGH + RESET
    trims = levels(middle, elements, env["vdd"])
    deck = top(env, "comparator raw offset", elements, trims) + f"""{clock(SEARCH_HIGH, SEARCH_HIGH + RESET)}vd d 0 dc 0
{differential('d')}.control
{bisection("vd", -RAW_RANGE, RAW_RANGE, RAW_STEPS, strobe, "offset")}let drive = offset + {DECISION_INPUT:g}
alter vd dc = $&drive
alter @vclk[pulse] = [ 0 {env['vdd']:g} {START:g} {RISE:g} {RISE:g} {ENERGY_HIGH - RISE:g} {period:g} ]
{timing_lines(env, START + period, START, START + ENERGY_HIGH, START + period)}.endc
.end
"""
    text = run(env["dir"], "raw", deck)
    env["decisions"] += RAW_STEPS + 1
    offset = _edge_checked(value(text, "offset"), RAW_RANGE, "raw offset")
    return offset, value(text, "decision")


def integration_time(env, level):
    """Effective window over which white input noise reaches the decision.

    The pair current follows the fall rate of the first-stage outputs, so
    with gm proportional to current the window is (integral of i)^2 over
    (integral of i^2). It runs from the peak that the clock edge kicks the
    outputs to, until they fall to the threshold of the hold nMOS, which
    then release the latch.
    """
    data = np.loadtxt(env["dir"] / "integration.txt", ndmin=2)
    if data.shape[1] < 6 or data.shape[0] < 20:
        raise BenchError("integration.txt holds too few points")
    time = np.linspace(data[0, 0], data[-1, 0], 200001)
    common = np.interp(time, data[:, 0], (data[:, 1] + data[:, 3]) / 2)
    clock_wave = np.interp(time, data[:, 0], data[:, 5])
    rising = np.flatnonzero(clock_wave > env["vdd"] / 2)
    if rising.size == 0:
        raise BenchError("the clock never rose in the timing run")
    peak = rising[0] + int(np.argmax(common[rising[0]:]))
    released = np.flatnonzero(common[peak:] < level)
    if released.size == 0:
        raise BenchError(f"the first stage never fell to {level:.3f} V")
    end = peak + int(released[0])
    rate = np.diff(common[peak:end + 1]) / (time[1] - time[0])
    swing = common[peak] - common[end]
    window = swing**2 / (np.sum(rate**2) * (time[1] - time[0]))
    if not window > 0:
        raise BenchError(f"integration window {window} s is not positive")
    return window


# .NOISE AT THE INTEGRATION BIAS

def noise_density(env, elements, middle):
    # inductors hold the first-stage outputs at their mid-integration level
    # for the operating point and open at the analysis frequencies
    deck = top(env, "comparator .noise at the integration bias", elements,
               levels(middle, elements, env["vdd"])) + f"""vclk clk 0 {{vdd}}
vip inp cm dc 0 ac 1
vin inn cm 0
lfn x1.fn bfn 1e6
lfp x1.fp bfp 1e6
vbn bfn 0 {{{INTEGRATION_BIAS}*vdd}}
vbp bfp 0 {{{INTEGRATION_BIAS}*vdd}}
.control
noise v(x1.fp, x1.fn) vip dec 40 1e6 1e10
setplot noise1
wrdata density.txt inoise_spectrum
.endc
.end
"""
    run(env["dir"], "noise", deck)
    data = np.loadtxt(env["dir"] / "density.txt", ndmin=2)
    if data.shape[0] < 10:
        raise BenchError("density.txt holds too few points")
    band = (data[:, 0] >= NOISE_BAND[0]) & (data[:, 0] <= NOISE_BAND[1])
    density = float(np.median(data[band, 1]))
    if not math.isfinite(density) or density <= 0:
        raise BenchError(f"input-referred density {density} is not positive")
    return density


def noise_source(density, integration):
    """Spacing and rms of the Gaussian values of a white noise waveform of the given one-sided density.

    Values of rms a every h, joined by straight lines, have a one-sided
    density of 2 a^2 h at low frequencies, as held steps do, and fall off as
    sinc^4 rather than sinc^2 above them."""
    step = integration / NOISE_STEPS
    if step < SHORTEST_NOISE_STEP:
        raise BenchError(f"integration time {integration} s is too short for the noise grid")
    return step, math.sqrt(density**2 / (2 * step))


# TRIM SEARCH

def decision_noise(sigma, count, seed):
    """One Gaussian input value per decision, reproducible from the seed.

    The trim search takes the comparator's noise as one value held over each
    decision, with the sigma that .noise and the integration window give."""
    return np.random.default_rng(seed).normal(0.0, sigma, count)


def search_noise(sigma, count, seed, decide=DECIDE_EACH):
    """Noise values of the decisions that settle one bit: every draw, or the median draw alone.

    Every decision starts from the same operating point, so the comparator's
    answer rises with its input. More than half of the draws then win exactly
    when the median draw wins, and one decision at the median settles the
    majority as all of them do."""
    draws = decision_noise(sigma, count, seed)
    if decide == DECIDE_EACH:
        return draws
    if decide == DECIDE_MEDIAN:
        if count % 2 == 0:
            raise BenchError(f"a majority of {count} comparisons can tie, so no median settles it")
        return np.sort(draws)[count // 2:count // 2 + 1]
    raise BenchError(f"search decides by {decide!r}, expected {DECIDE_EACH} or {DECIDE_MEDIAN}")


def search_script(elements, vdd, evaluate, sigma, seed, majority=MAJORITY, majority_bits=MAJORITY_BITS,
                  decide=DECIDE_EACH):
    """Control lines of the binary trim search, from the top bit down, with trim0 low.

    A bit stays set when outp wins, because outp at zero input means the
    threshold is still below zero and a set bit raises it. The top bits take
    one decision each and the last ones the majority of several, run one by
    one or settled by the median draw (search_noise). Every decision starts
    from the reset operating point, as one a clock period does in the
    converter. Decisions still open at the strobe count against the bit and
    are printed as unresolved."""
    bits = list(range(elements - 1, 0, -1))
    strobe = START + 0.9 * evaluate
    lines = ["let unresolved = 0", f"let vdd_half = {vdd / 2:g}"]
    for index, bit in enumerate(bits):
        count = majority if index >= len(bits) - majority_bits else 1
        noises = search_noise(sigma, count, seed * 1000 + bit, decide if count > 1 else DECIDE_EACH)
        needed = count // 2 if len(noises) == count else 0
        lines += [f"alter vtrim{bit} dc = {vdd:g}", "let wins = 0"]
        for noise in noises:
            lines += [f"alter vnoise dc = {noise:.6g}", f"tran {MAX_STEP} {strobe:.6g}"]
            lines += last_point().strip().split("\n")
            lines += ["if p > n", "  let wins = wins + 1", "end",
                      "if r < vdd_half", "  let unresolved = unresolved + 1", "end", "destroy"]
        lines += [f"if wins > {needed}", f"  let bit{bit} = 1", "else", f"  let bit{bit} = 0",
                  f"  alter vtrim{bit} dc = 0", "end", f"print bit{bit}"]
    lines.append("print unresolved")
    return "\n".join(lines) + "\n"


def search_deck_top(env, elements, evaluate):
    """Circuit of the search: the noise source in series with vd, which the calibration runs alter."""
    return top(env, "comparator trim search", elements, [0.0] * elements) + (
        f"{clock(evaluate, evaluate + RESET)}vnoise d e dc 0\nvd e 0 dc 0\n{differential('d')}")


def search_code(env, text, elements, majority=MAJORITY, majority_bits=MAJORITY_BITS, decide=DECIDE_EACH):
    """Code that a search printed, with its decisions counted and its open decisions checked."""
    searched = list(range(elements - 1, 0, -1))
    per_majority = majority if decide == DECIDE_EACH else 1
    env["decisions"] += sum(per_majority if index >= len(searched) - majority_bits else 1
                            for index in range(len(searched)))
    code = 0
    for bit in searched:
        found = value(text, f"bit{bit}")
        if found not in (0.0, 1.0):
            raise BenchError(f"the search printed bit{bit} = {found}")
        code |= int(found) << (bit - 1)
    # a median decision that is open stands for at least one open decision of the full majority
    unresolved = value(text, "unresolved")
    if unresolved > UNRESOLVED * majority * majority_bits:
        raise BenchError(f"{unresolved:g} search decisions were still open at the strobe")
    return code


def trim_search(env, elements, sigma, evaluate, seed, majority=MAJORITY, majority_bits=MAJORITY_BITS,
                decide=DECIDE_EACH):
    """Code of the bits trim1 and up that the search settles on, with its noise source on."""
    deck = search_deck_top(env, elements, evaluate) + f""".control
{search_script(elements, env['vdd'], evaluate, sigma, seed, majority, majority_bits, decide)}.endc
.end
"""
    text = run(env["dir"], "search" if decide == DECIDE_EACH else f"search_{decide}", deck)
    return search_code(env, text, elements, majority, majority_bits, decide)


def differing_bits(first, second):
    """Number of trim bits in which two codes differ."""
    if first < 0 or second < 0:
        raise BenchError(f"trim codes {first} and {second} must not be negative")
    return bin(first ^ second).count("1")


# CALIBRATED OFFSET, TRIM REACH AND MSB STEP

def bench_form():
    form = os.environ.get("CSAR_BENCH_FORM", "short")
    if form not in ("short", "long"):
        raise BenchError(f"CSAR_BENCH_FORM is {form!r}, expected short or long")
    return form


def calibration_lines(env, elements, k_factor, evaluate, corner_run, raw=0.0, extra_shifts=()):
    """Control lines that set trim0 and search the thresholds at the code in place, and their decisions."""
    vdd = env["vdd"]
    strobe = START + 0.9 * evaluate
    low_shift, high_shift = -0.6 * k_factor, 0.2 * k_factor
    full = 2 ** (elements - 1) - 1
    middle = 2 ** (elements - 2)

    def set_code(levels_now):
        return "".join(f"alter vtrim{k} dc = {level:g}\n" for k, level in enumerate(levels_now))

    lines = f"alter vtrim0 dc = {vdd:g}\n"
    lines += bisection("vd", -CAL_RANGE, CAL_RANGE, CAL_STEPS, strobe, "cal")
    lines += f"alter vcm dc = {vdd / 2 + low_shift:g}\n"
    lines += bisection("vd", -CAL_RANGE, CAL_RANGE, CAL_STEPS, strobe, "cal_low")
    lines += f"alter vcm dc = {vdd / 2 + high_shift:g}\n"
    lines += bisection("vd", -CAL_RANGE, CAL_RANGE, CAL_STEPS, strobe, "cal_high")
    for index, shift in enumerate(extra_shifts):
        lines += f"alter vcm dc = {vdd / 2 + shift:g}\n"
        lines += bisection("vd", -CAL_RANGE, CAL_RANGE, CAL_STEPS, strobe, f"cal_cm{index}")
    lines += f"alter vcm dc = {vdd / 2:g}\n"
    lines += set_code(levels(0, elements, vdd, half=False))
    lines += bisection("vd", -REACH_RANGE, REACH_RANGE, REACH_STEPS, strobe, "reach_low")
    lines += set_code(levels(full, elements, vdd, half=True))
    lines += bisection("vd", -REACH_RANGE, REACH_RANGE, REACH_STEPS, strobe, "reach_high")
    decisions = (3 + len(extra_shifts)) * CAL_STEPS + 2 * REACH_STEPS
    if corner_run:
        # the largest element against all the others; the search starts from the raw offset
        below = levels(middle - 1, elements, vdd)
        lines += set_code(below)
        lines += bisection("vd", raw - STEP_RANGE * 2, raw + STEP_RANGE * 2, STEP_STEPS + 1, strobe, "below_msb")
        lines += set_code(levels(middle, elements, vdd))
        lines += bisection("vd", "below_msb - " + str(STEP_RANGE), "below_msb + " + str(STEP_RANGE),
                           STEP_STEPS, strobe, "at_msb")
        decisions += 2 * STEP_STEPS + 1
    return lines, decisions


def calibration_found(env, text, elements, code, corner_run, raw=0.0, extra_shifts=()):
    """Thresholds that the calibration lines printed, and on a corner run the timing at the searched code."""
    vdd = env["vdd"]
    found = {
        "cal": _edge_checked(value(text, "cal"), CAL_RANGE, "calibrated offset"),
        "cal_low": _edge_checked(value(text, "cal_low"), CAL_RANGE, "calibrated offset at the low common mode"),
        "cal_high": _edge_checked(value(text, "cal_high"), CAL_RANGE, "calibrated offset at the high common mode"),
        "reach_low": _edge_checked(value(text, "reach_low"), REACH_RANGE, "threshold at the lowest code"),
        "reach_high": _edge_checked(value(text, "reach_high"), REACH_RANGE, "threshold at the highest code"),
    }
    for index, _ in enumerate(extra_shifts):
        found[f"cal_cm{index}"] = _edge_checked(value(text, f"cal_cm{index}"), CAL_RANGE, "calibrated offset")
    if corner_run:
        found["below_msb"] = value(text, "below_msb")
        if abs(found["below_msb"] - raw) > 0.95 * 2 * STEP_RANGE:
            raise BenchError("the threshold below the MSB is at the edge of its search range")
        found["msb_step"] = _edge_checked(value(text, "at_msb") - found["below_msb"], STEP_RANGE, "MSB step")
        found["decision"], found["energy"] = timing(env, elements, levels(code, elements, vdd),
                                                    found["cal"] + DECISION_INPUT, "timing")
    return found


def calibrated(env, elements, code, k_factor, evaluate, corner_run, raw=0.0, extra_shifts=()):
    """Thresholds at the searched code: at VcmS and at both ends of the held common mode, the reach
    of the trim at the lowest and highest codes, and on a corner run the MSB step and the timing."""
    lines, decisions = calibration_lines(env, elements, k_factor, evaluate, corner_run, raw, extra_shifts)
    deck = top(env, "comparator calibrated offset", elements, levels(code, elements, env["vdd"])) + (
        f"{clock(evaluate, evaluate + RESET)}vd d 0 dc 0\n{differential('d')}.control\n{lines}.endc\n.end\n")
    text = run(env["dir"], "calibrated", deck)
    env["decisions"] += decisions
    return calibration_found(env, text, elements, code, corner_run, raw, extra_shifts)


def search_and_calibrate(env, elements, sigma, seed, decide, k_factor, evaluate, corner_run, raw=0.0,
                         extra_shifts=()):
    """The trim search and then calibrated() at the code that it settles on, in one deck.

    The search leaves the trim sources at its code with trim0 low, and the
    calibration sets trim0 and searches with vd, the noise source at zero."""
    lines, decisions = calibration_lines(env, elements, k_factor, evaluate, corner_run, raw, extra_shifts)
    deck = search_deck_top(env, elements, evaluate) + f""".control
{search_script(elements, env['vdd'], evaluate, sigma, seed, decide=decide)}alter vnoise dc = 0
{lines}.endc
.end
"""
    text = run(env["dir"], "search_calibrated" if decide == DECIDE_EACH else f"search_{decide}_calibrated", deck)
    code = search_code(env, text, elements, decide=decide)
    env["decisions"] += decisions
    return code, calibration_found(env, text, elements, code, corner_run, raw, extra_shifts)


def trim_margin(reach_low, reach_high, resolution=2 * REACH_RANGE / 2**REACH_STEPS):
    """How far past zero the trim can move the threshold on its weaker side, less half the search resolution."""
    if reach_high <= reach_low:
        raise BenchError(f"the threshold at the highest code ({reach_high * 1e3:.3f} mV) is not above "
                         f"the one at the lowest ({reach_low * 1e3:.3f} mV)")
    return min(reach_high, -reach_low) - resolution / 2


def sigma_margin(raw, reach_low, reach_high, sigma, resolution=2 * REACH_RANGE / 2**REACH_STEPS):
    """Reach of the trim on its weaker side from the raw offset, less TRIM_SIGMAS predicted sigmas."""
    if reach_high <= reach_low:
        raise BenchError("the trim reach is empty")
    if not sigma > 0:
        raise BenchError(f"predicted raw offset sigma {sigma} is not positive")
    return min(reach_high - raw, raw - reach_low) - resolution / 2 - TRIM_SIGMAS * sigma


# MEMORY OF THE LAST DECISION

def memory(env, elements, code, offset, evaluate, kick):
    """Threshold shift of a decision that follows one at the given kick, positive towards repeating it."""
    period = evaluate + RESET
    switch = START + evaluate + RESET / 2
    strobe = START + period + 0.9 * evaluate
    first = "outn" if kick < 0 else "outp"
    check = (f"  meas tran first find v({first}) at={START + 0.9 * evaluate}\n"
             f"  if first < {env['vdd'] / 2}\n    echo kick_lost\n  end\n")
    search = bisection("vstep", offset - MEMORY_RANGE, offset + MEMORY_RANGE, MEMORY_STEPS,
                       strobe, "threshold", check)
    deck = top(env, "comparator memory of the last decision", elements,
               levels(code, elements, env["vdd"])) + f"""{clock(evaluate, period)}vkick d step pwl(0 {kick} {switch} {kick} {switch + RISE} 0)
vstep step 0 dc 0
{differential('d')}.control
{search}.endc
.end
"""
    name = "memory_after_high" if kick > 0 else "memory_after_low"
    text = run(env["dir"], name, deck)
    env["decisions"] += 2 * MEMORY_STEPS
    if "kick_lost" in text:
        raise BenchError(f"the {kick * 1e3:+g} mV decision before the memory search did not go to {first}")
    shift = value(text, "threshold") - offset
    if abs(shift) > 0.95 * MEMORY_RANGE:
        raise BenchError(f"memory {shift} V is at the edge of the search range")
    # a threshold that moves away from the last decision's side makes it more likely to repeat
    return -shift if kick > 0 else shift


def split_memory(after_low, after_high):
    """The part of the two shifts that follows the last decision, and the part that does not.

    Each shift is taken towards repeating the last decision. A decision that
    follows another sees the tail nodes where a 5 ns reset leaves them, not
    where a long reset does, which moves the threshold the same way after
    either decision. That common part is the clocking shift, and only the
    rest is memory."""
    return (after_low + after_high) / 2, (after_low - after_high) / 2


def following_shift(after_low, after_high):
    """Threshold shift of a decision that follows another, against the trimmed threshold, the larger one.

    The two figures are taken towards repeating the last decision, so the
    shift after a low decision is after_low and after a high one -after_high.
    On a tie the shift after the low decision is given."""
    shifts = (after_low, -after_high)
    return max(shifts, key=abs)


# INPUT CAPACITANCE

def input_capacitance(env, elements, code):
    """Capacitance of one input in reset, driven with the other (common mode) and against it held."""
    results = {}
    for mode, other in (("cm", 1), ("dm", 0)):
        deck = top(env, f"comparator input capacitance, {mode}", elements,
                   levels(code, elements, env["vdd"])) + f"""vclk clk 0 0
vip inp cm dc 0 ac 1
vin inn cm dc 0 ac {other}
.control
ac lin 1 1e6 1e6
let cin = imag(-i(vip)) / (2 * 3.141592653589793 * 1e6)
print cin
.endc
.end
"""
        results[mode] = value(run(env["dir"], f"capacitance_{mode}", deck), "cin")
        if not results[mode] > 0:
            raise BenchError(f"input capacitance ({mode}) {results[mode]} F is not positive")
    return results


# TRANSIENT S-CURVE WITH INJECTED NOISE

def scurve(env, elements, code, density, offset, sigma_guess, evaluate, integration, cycles=SCURVE_CYCLES):
    """Gaussian fit of decisions over a slow ramp of inputs, with white noise of the .noise density.

    The decisions follow each other on the bench clock, and the noise is a
    waveform of Gaussian values from the run's seed (noise_waveform)."""
    step, amplitude = noise_source(density, integration)
    period = evaluate + RESET
    low = offset - SCURVE_SPAN * sigma_guess
    high = offset + SCURVE_SPAN * sigma_guess
    stop = START + cycles * period
    deck = top(env, "comparator transient S-curve", elements, levels(code, elements, env["vdd"])) + f"""{clock(evaluate, period)}vramp ramp 0 pwl(0 {low:.6g} {stop:.6g} {high:.6g})
{noise_waveform(step, amplitude, stop + period, env['seed'])}{differential('d')}.save v(outp) v(outn) v(ready)
.control
tran {step:.4g} {stop:.6g}
wrdata scurve.txt v(outp) v(outn) v(ready)
.endc
.end
"""
    run(env["dir"], "scurve", deck)
    env["decisions"] += cycles
    data = np.loadtxt(env["dir"] / "scurve.txt", ndmin=2)
    if data.shape[1] < 6:
        raise BenchError("scurve.txt lacks outn or ready")
    time = data[:, 0]
    edges = START + np.arange(cycles) * period
    strobes = edges + 0.9 * evaluate
    if strobes[-1] > time[-1]:
        raise BenchError("S-curve transient ended before its last strobe")
    inputs = low + (high - low) * edges / stop
    positive = np.interp(strobes, time, data[:, 1])
    negative = np.interp(strobes, time, data[:, 3])
    ready = np.interp(strobes, time, data[:, 5])
    open_share = float(np.mean(ready < env["vdd"] / 2))
    if open_share > UNRESOLVED:
        raise BenchError(f"{open_share:.1%} of the S-curve decisions were still open at the strobe")
    return fit(inputs, (positive > negative).astype(int))


def model_error_pct(predicted, measured):
    if not measured > 0 or not predicted > 0:
        raise BenchError(f"model error of {predicted} against {measured} needs two positive figures")
    return abs(predicted - measured) / measured * 100


# MAIN

def main():
    env = environment()
    env["dir"].mkdir(parents=True, exist_ok=True)
    write_spiceinit(env["dir"])
    netlist_text = env["netlist"].read_text()
    elements = trim_elements(netlist_text)
    inner(netlist_text, "fn")
    inner(netlist_text, "fp")
    corner = corner_name(env)
    csar = predictions(corner)
    middle = 2 ** (elements - 2)

    raw, decision_raw = raw_offset(env, elements, middle)
    evaluate = evaluation_time(decision_raw)
    integration = integration_time(env, hold_threshold(env, netlist_text, corner))
    density = noise_density(env, elements, middle)
    predicted = density / math.sqrt(2 * integration)
    long_form = bench_form() == "long"
    shifts = [fraction * csar["held_cm_k"] for fraction in LONG_CM_FRACTIONS] if long_form else []
    # the short form checks the median rule against the full majority at typical only
    full_majority = long_form or (not env["sample"] and corner == "typical")
    code, found = search_and_calibrate(env, elements, predicted, env["seed"],
                                       DECIDE_EACH if full_majority else DECIDE_MEDIAN,
                                       csar["held_cm_k"], evaluate, not env["sample"], raw, shifts)
    median_differs = None
    if full_majority:
        median = trim_search(env, elements, predicted, evaluate, env["seed"], decide=DECIDE_MEDIAN)
        median_differs = differing_bits(code, median)

    print(f"offset_raw_mv = {raw * 1e3:.5f}")
    print(f"trim_code = {code}")
    if median_differs is not None:
        print(f"search_median_differs = {median_differs}")
    print(f"offset_mv = {found['cal'] * 1e3:.5f}")
    print(f"cal_offset_abs_mv = {abs(found['cal']) * 1e3:.5f}")
    print(f"cal_offset_low_mv = {found['cal_low'] * 1e3:.5f}")
    print(f"cal_offset_high_mv = {found['cal_high'] * 1e3:.5f}")
    print(f"cal_offset_low_abs_mv = {abs(found['cal_low']) * 1e3:.5f}")
    print(f"cal_offset_high_abs_mv = {abs(found['cal_high']) * 1e3:.5f}")
    print(f"held_cm_low_mv = {-0.6 * csar['held_cm_k'] * 1e3:.3f}")
    print(f"held_cm_high_mv = {0.2 * csar['held_cm_k'] * 1e3:.3f}")
    for index, shift in enumerate(shifts):
        print(f"cal_offset_cm{index}_mv = {found[f'cal_cm{index}'] * 1e3:.5f}")
        print(f"held_cm{index}_mv = {shift * 1e3:.3f}")
    print(f"trim_low_mv = {found['reach_low'] * 1e3:.3f}")
    print(f"trim_high_mv = {found['reach_high'] * 1e3:.3f}")
    print(f"trim_margin_mv = {trim_margin(found['reach_low'], found['reach_high']) * 1e3:.3f}")
    if env["sample"]:
        print(f"decisions = {env['decisions']}")
        return 0

    sigma = csar["offset_raw_sigma_mv"] * 1e-3
    print(f"trim_sigma_margin_mv = {sigma_margin(raw, found['reach_low'], found['reach_high'], sigma) * 1e3:.3f}")
    print(f"trim_step_mv = {found['msb_step'] * 1e3:.4f}")
    print(f"trim_step_csar_mv = {csar['trim_step_mv']:.4f}")
    print(f"trim_reach_csar_mv = {csar['trim_reach_mv']:.3f}")
    print(f"offset_raw_sigma_csar_mv = {csar['offset_raw_sigma_mv']:.3f}")

    decision, energy = found["decision"], found["energy"]
    print(f"decision_ns = {decision * 1e9:.4f}")
    print(f"decision_csar_ns = {csar['decision_ns']:.4f}")
    print(f"decision_model_pct = {model_error_pct(csar['decision_ns'], decision * 1e9):.1f}")
    print(f"energy_pj = {energy * 1e12:.4f}")
    print(f"energy_csar_pj = {csar['energy_per_decision_pj']:.4f}")
    print(f"energy_model_pct = {model_error_pct(csar['energy_per_decision_pj'], energy * 1e12):.1f}")

    capacitance = input_capacitance(env, elements, code)
    print(f"input_capacitance_cm_ff = {capacitance['cm'] * 1e15:.3f}")
    print(f"input_capacitance_dm_ff = {capacitance['dm'] * 1e15:.3f}")
    largest = max(capacitance.values())
    print(f"input_capacitance_ff = {largest * 1e15:.3f}")
    print(f"input_capacitance_csar_ff = {csar['input_capacitance_ff']:.3f}")
    print(f"input_capacitance_model_pct = {model_error_pct(csar['input_capacitance_ff'], largest * 1e15):.1f}")

    after_low = memory(env, elements, code, found["cal"], evaluate, -MEMORY_KICK)
    after_high = memory(env, elements, code, found["cal"], evaluate, MEMORY_KICK)
    remembered, clocking = split_memory(after_low, after_high)
    print(f"memory_after_low_uv = {after_low * 1e6:.2f}")
    print(f"memory_after_high_uv = {after_high * 1e6:.2f}")
    print(f"memory_uv = {remembered * 1e6:.2f}")
    print(f"clocking_shift_uv = {clocking * 1e6:.2f}")
    print(f"cal_offset_following_uv = {following_shift(after_low, after_high) * 1e6:.2f}")

    print(f"noise_density_nv = {density * 1e9:.4f}")
    print(f"integration_ns = {integration * 1e9:.4f}")
    print(f"noise_predicted_uv = {predicted * 1e6:.3f}")
    cycles = LONG_SCURVE_CYCLES if long_form else SCURVE_CYCLES
    # decisions on the bench clock sit at the threshold of a following decision, not at the trimmed one
    mean, sigma_noise = scurve(env, elements, code, density, found["cal"] + clocking, predicted, evaluate,
                               integration, cycles)
    print(f"noise_uv = {sigma_noise * 1e6:.3f}")
    print(f"scurve_offset_mv = {mean * 1e3:.5f}")
    print(f"noise_check_pct = {abs(sigma_noise - predicted) / predicted * 100:.2f}")
    print(f"noise_csar_uv = {csar['noise_uv']:.3f}")
    print(f"noise_model_pct = {model_error_pct(csar['noise_uv'], sigma_noise * 1e6):.1f}")
    print(f"decisions = {env['decisions']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ScurveError, OSError, ValueError, devices.KitError, devices.TableError) as error:
        print(f"comparator bench: {error}", file=sys.stderr)
        sys.exit(1)
