import dataclasses
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from csar import spec  # noqa: E402
from csar.bench import BenchError, run, write_spiceinit  # noqa: E402
from csar.check import stress  # noqa: E402
from csar.model import noise_source, sampled_noise  # noqa: E402

DESIGN = ROOT / "designs/sar8.toml"
SIZING = ROOT / "build/sar8/sizing.json"
COMPARATOR = ROOT / "cells/comparator.spice"
PERIOD = 1e-6
EDGE = 200e-12
BOOST_DELAY = 100e-9       # pre-boost phase, as track_hold.pre_boost_ns
SAMPLE = 500e-9            # track falls: bottom-plate sampling on node B
BOOST_FALL = 501e-9        # then the switches
SHARE_RISE = 505e-9        # then node B joins node A
SHARE_FALL = 990e-9
READ = 600e-9              # held nodes read here, 95 ns into the hold
SETTLE_READ = SAMPLE - 1e-9
MAX_STEP = "2n"
HIGH_CM_SHIFT = 0.2        # the reduced-amplitude case at VcmS + 0.2 V
HIGH_CM_FILL = 0.9         # of the largest amplitude that keeps both inputs in range there
NOISE_SWEEP_HZ = 1e12
NOISE_TOP_HZ = 1e11          # far above the sampling pole and below the floor of the wire pieces
TRANSIENT_TAUS = 1500        # length of the noise transient, in time constants
TRANSIENT_SKIP = 10
TRANSIENT_SEED = 1
VTP_SLOW_COLD = 0.57         # |Vtp| at ss and -40 C, where the boot plate's pMOS alone would stop driving
PORTS = ["vdd", "vss", "vinp", "vinn", "vcm", "vp", "vn", "track", "boost", "share", "cal"]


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
    }


def corner_of(design, env, process=None):
    """Design corner of the run; a crossing takes the one of its process, at its own supply and temperature."""
    process = process if process is not None else os.environ.get("SIGNOFF_PROCESS", "")
    corners = [corner for corner in design.corners
               if abs(corner.vdd_v - env["vdd"]) < 1e-6 and abs(corner.temp_c - env["temp"]) < 1e-6
               and process in ("", corner.process)]
    if len(corners) == 1:
        return corners[0]
    same = [corner for corner in design.corners if corner.process == process]
    if len(corners) == 0 and len(same) == 1:
        print(f"track_hold bench: {env['vdd']} V and {env['temp']} C is no design corner; "
              f"csar's figures are those of {same[0].name}", file=sys.stderr)
        return dataclasses.replace(same[0], vdd_v=env["vdd"], temp_c=env["temp"])
    raise BenchError(f"{len(corners)} corners of {DESIGN} run at {env['vdd']} V and {env['temp']} C, "
                     f"and {len(same)} have process {process!r}")


def predictions(corner, path=SIZING):
    try:
        sizing = json.loads(Path(path).read_text())
        return sizing["track_hold"]["predictions"][corner]
    except FileNotFoundError:
        raise BenchError(f"{path} is missing; run csar size first") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise BenchError(f"{path} lacks the track_hold predictions at {corner}: {error}") from None


# INPUT CASES

def cases(design, corner):
    """(kind, vinp, vinn) of every sample in the run, in the order they are taken.

    Single-ended samples alternate between the ends of the range, so every
    track phase that follows one starts with the held nodes far from the
    input, in both directions."""
    vref = design.vref_at(corner)
    vdd = corner.vdd_v
    vcms = design.input.vcms_v * vdd / design.vdd_v
    half = design.input.full_scale_diff_v * vref / design.vref_v / 2
    single = [("single", vref * level, 0.0) for level in (0.0, 1.0, 0.25, 0.75, 0.5)]
    differential = [("differential", vcms + half * (2 * level - 1), vcms - half * (2 * level - 1))
                    for level in (0.0, 1.0, 0.25, 0.75, 0.5)]
    high = vcms + HIGH_CM_SHIFT
    amplitude = HIGH_CM_FILL * 2 * min(high, vdd - high)
    shifted = [("high_cm", high + amplitude / 2 * sign, high - amplitude / 2 * sign) for sign in (-1, 1, 0)]
    return single + differential + shifted


def pwl(values, start=0.0):
    """A source that takes each value from the start of its cycle."""
    points = [f"0 {values[0]:.6g}"]
    for index, value in enumerate(values[1:], start=1):
        edge = start + index * PERIOD
        points.append(f"{edge:.9g} {values[index - 1]:.6g} {edge + EDGE:.9g} {value:.6g}")
    return "pwl(" + " ".join(points) + ")"


def phase(count, rise, fall):
    points = ["0 0"]
    for index in range(count):
        base = index * PERIOD
        points.append(f"{base + rise:.9g} 0 {base + rise + EDGE:.9g} {{vdd}} {base + fall:.9g} {{vdd}} "
                      f"{base + fall + EDGE:.9g} 0")
    return "pwl(" + " ".join(points) + ")"


def deck(env, samples, comparator_text, trims):
    """Transient of every case in turn, with the comparator in reset on VP and VN."""
    count = len(samples)
    vdd = env["vdd"]
    stop = count * PERIOD
    trim_nets = " ".join(["vdd" if level else "0" for level in trims])
    return f"""* track-and-hold transfer, common mode and settling
.include {env['header']}
.include {env['netlist']}
{comparator_text}vdd vdd 0 {{vdd}}
vcm vcm 0 {{vdd/2}}
vinp vinp 0 {pwl([vinp for _, vinp, _ in samples])}
vinn vinn 0 {pwl([vinn for _, _, vinn in samples])}
vtrack track 0 {phase(count, 5e-9, SAMPLE)}
vboost boost 0 {phase(count, 5e-9 + BOOST_DELAY, BOOST_FALL)}
vshare share 0 {phase(count, SHARE_RISE, SHARE_FALL)}
vcal cal 0 0
x1 vdd 0 vinp vinn vcm vp vn track boost share cal track_hold
xload vdd 0 0 vp vn lp ln ready {trim_nets} comparator
.control
set wr_singlescale
set wr_vecnames
save all
tran 1n {stop:.9g} 0 {MAX_STEP}
wrdata transient.txt all
.endc
.end
"""


# SAMPLED NOISE

def boosted_gate(netlist_text, switch):
    """Name of a bootstrap's switch-gate net under x1, hierarchical in a schematic, flat in an extraction."""
    if re.search(rf"(?mi)^{switch}\s", netlist_text):
        return f"x1.{switch}.b"
    flat = f"{switch}_b"
    if not re.search(rf"(?i)\s{flat}\s", netlist_text):
        raise BenchError(f"the netlist has neither an instance {switch} nor a net {flat}")
    return f"x1.{flat}"


def noise_deck(env, netlist_text, comparator_text, trims, overdrive):
    """.noise of the held differential while tracking, inputs at VcmS, the switch gates held at their boost."""
    vdd = env["vdd"]
    trim_nets = " ".join(["vdd" if level else "0" for level in trims])
    gates = "".join(f"vgate{index} {boosted_gate(netlist_text, switch)} 0 {vdd / 2 + overdrive * vdd:.6g}\n"
                    for index, switch in enumerate(("xbp", "xbn")))
    return f"""* track-and-hold sampled noise
.include {env['header']}
.include {env['netlist']}
{comparator_text}vdd vdd 0 {{vdd}}
vcm vcm 0 {{vdd/2}}
vinp vinp 0 dc {{vdd/2}} ac 1
vinn vinn 0 {{vdd/2}}
vtrack track 0 {{vdd}}
vboost boost 0 {{vdd}}
vshare share 0 0
vcal cal 0 0
{gates}x1 vdd 0 vinp vinn vcm vp vn track boost share cal track_hold
xload vdd 0 0 vp vn lp ln ready {trim_nets} comparator
.control
set wr_singlescale
set wr_vecnames
noise v(vp, vn) vinp dec 20 1 {NOISE_SWEEP_HZ:g}
setplot noise1
wrdata density.txt onoise_spectrum
.endc
.end
"""


def transient_noise_deck(amplitude, step, tau, seconds):
    """The sized noise source through one pole of the switch's time constant.

    The source is the seeded waveform of the comparator's S-curve, Gaussian values joined by straight
    lines as trnoise makes them, because trnoise does not repeat between runs on this ngspice."""
    return f"""* transient noise sized from the sampled-noise integral
{noise_source.waveform(step, amplitude, seconds + step, TRANSIENT_SEED, name="bnoise n 0")}r1 n out 1k
c1 out 0 {tau / 1e3:.6g}
.control
set wr_singlescale
set wr_vecnames
tran {step:.6g} {seconds:.6g} 0 {step:.6g}
linearize v(out)
wrdata transient_noise.txt v(out)
.endc
.end
"""


def rms_after(path, skip):
    columns = read_columns(path)
    time, value = columns["time"], columns.get("out")
    if value is None:
        raise BenchError(f"{path} has no v(out)")
    kept = value[time > skip]
    if kept.size < 100:
        raise BenchError(f"{path} holds too few points after {skip} s")
    return float(np.sqrt(np.mean(kept**2)))


# FIGURES

def read_columns(path):
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise BenchError(f"{path} holds no waveform")
    names = [name.lower() for name in lines[0]]
    if any(len(fields) != len(names) for fields in lines[1:]):
        raise BenchError(f"{path} has rows of unequal length")
    try:
        data = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError:
        raise BenchError(f"{path} holds a field that is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise BenchError(f"{path} has rows of unequal length")
    columns = {}
    for index, name in enumerate(names):
        key = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        columns.setdefault(key, data[:, index])
    if "time" not in columns:
        raise BenchError(f"{path} has no time column")
    return columns


def at(columns, net, time):
    if net not in columns:
        raise BenchError(f"the transient saved no {net}")
    return float(np.interp(time, columns["time"], columns[net]))


def measure(columns, samples, vcms, lsb):
    """Held nodes, common-mode error and end-of-track error of every sample."""
    found = []
    for index, (kind, vinp, vinn) in enumerate(samples):
        base = index * PERIOD
        vp, vn = at(columns, "vp", base + READ), at(columns, "vn", base + READ)
        settle = max(abs(at(columns, "vp", base + SETTLE_READ) - at(columns, "vinp", base + SETTLE_READ)),
                     abs(at(columns, "vn", base + SETTLE_READ) - at(columns, "vinn", base + SETTLE_READ)))
        found.append({"kind": kind, "vinp": vinp, "vinn": vinn, "vp": vp, "vn": vn,
                      "cm_error_mv": ((vp + vn) / 2 - vcms) * 1e3, "settle_lsb": settle / lsb})
    return found


def worst(found, kind, field="cm_error_mv"):
    """Entry of a kind whose field has the largest magnitude; the first one on a tie."""
    chosen = [entry for entry in found if entry["kind"] == kind]
    if not chosen:
        raise BenchError(f"no {kind} samples were measured")
    best = chosen[0]
    for entry in chosen[1:]:
        if abs(entry[field]) > abs(best[field]):
            best = entry
    return best


def transfer(found):
    """Gain and offset of the held differential against the input differential, and the largest residual."""
    chosen = [entry for entry in found if entry["kind"] == "differential"]
    if len(chosen) < 3:
        raise BenchError("the transfer needs three differential samples or more")
    x = np.array([entry["vinp"] - entry["vinn"] for entry in chosen])
    y = np.array([entry["vp"] - entry["vn"] for entry in chosen])
    gain, offset = np.polyfit(x, y, 1)
    residual = float(np.max(np.abs(y - (gain * x + offset))))
    return float(gain), float(offset), residual


def boost_levels(columns, samples, vdd):
    """(vinp, gate less input over vdd) of the positive switch just before each sample is taken."""
    gate = next((name for name in ("x1.xbp.b", "x1.xbp_b") if name in columns), None)
    if gate is None:
        raise BenchError("the transient saved no switch gate of xbp")
    found = []
    for index, (_, vinp, _) in enumerate(samples):
        time = index * PERIOD + SETTLE_READ
        found.append((vinp, (at(columns, gate, time) - at(columns, "vinp", time)) / vdd))
    return found


def model_error_pct(predicted, measured):
    if measured == 0 or not math.isfinite(predicted) or not math.isfinite(measured):
        raise BenchError(f"model error of {predicted} against {measured} needs a finite, non-zero measurement")
    return abs(predicted - measured) / abs(measured) * 100


def comparator_load(netlist_text):
    """The comparator subcircuit for the load, unless the cell netlist brings one; and its trim port count."""
    if re.search(r"(?mi)^\.subckt\s+comparator\b", netlist_text):
        text = netlist_text
        own = ""
    else:
        if not COMPARATOR.is_file():
            raise BenchError(f"{COMPARATOR} is missing")
        text = COMPARATOR.read_text()
        own = f".include {COMPARATOR}\n"
    header = re.search(r"(?mi)^\.subckt\s+comparator\s+(.*(?:\n\+.*)*)", text)
    if not header:
        raise BenchError("the comparator netlist has no subcircuit comparator")
    ports = header.group(1).replace("\n+", " ").split()
    return own, sum(1 for port in ports if re.fullmatch(r"trim\d+", port))


def main():
    env = environment()
    env["dir"].mkdir(parents=True, exist_ok=True)
    write_spiceinit(env["dir"])
    design = spec.load(DESIGN)
    corner = corner_of(design, env)
    csar = predictions(corner.name)
    netlist_text = env["netlist"].read_text()
    if not re.search(r"(?mi)^\.subckt\s+track_hold\b", netlist_text):
        raise BenchError(f"{env['netlist']} has no subcircuit track_hold")
    include, elements = comparator_load(netlist_text)
    # the load sits at its middle trim code, the top element high, as after a search that found no offset
    trims = [index == elements - 1 for index in range(elements)]

    samples = cases(design, corner)
    # a slow, cold crossing adds the input at |Vtp| (design review, finding 9)
    if corner.process == "ss" and env["temp"] < 0:
        samples.append(("vtp", VTP_SLOW_COLD, 0.0))
    run(env["dir"], "transient", deck(env, samples, include, trims))
    columns = read_columns(env["dir"] / "transient.txt")
    vcms = env["vdd"] / 2
    lsb = design.lsb_v * design.vref_at(corner) / design.vref_v
    found = measure(columns, samples, vcms, lsb)

    single = worst(found, "single")
    differential = worst(found, "differential")
    high = worst(found, "high_cm")
    settle = max(found, key=lambda entry: entry["settle_lsb"])
    gain, offset, residual = transfer(found)

    print(f"cm_error_single_mv = {abs(single['cm_error_mv']):.3f}")
    print(f"cm_error_single_signed_mv = {single['cm_error_mv']:.3f}")
    print(f"cm_error_single_at_v = {single['vinp']:.3f}")
    print(f"cm_error_single_csar_mv = {csar['cm_error_single_mv']:.3f}")
    print(f"cm_model_pct = {model_error_pct(csar['cm_error_single_mv'], single['cm_error_mv']):.1f}")
    print(f"cm_error_differential_mv = {abs(differential['cm_error_mv']):.3f}")
    print(f"cm_error_differential_signed_mv = {differential['cm_error_mv']:.3f}")
    print(f"cm_error_differential_csar_mv = {csar['cm_error_differential_mv']:.3f}")
    print(f"cm_error_high_cm_mv = {high['cm_error_mv']:.3f}")
    print(f"cm_error_high_cm_csar_mv = {csar['cm_error_high_cm_mv']:.3f}")
    print(f"settling_lsb = {settle['settle_lsb']:.4f}")
    print(f"settling_at_vinp_v = {settle['vinp']:.3f}")
    print(f"settling_csar_lsb = {csar['settling_error_lsb']:.3g}")
    print(f"held_gain = {gain:.5f}")
    print(f"held_gain_csar = {csar['held_gain']:.5f}")
    print(f"held_offset_mv = {offset * 1e3:.3f}")
    print(f"held_residual_lsb = {residual / lsb:.4f}")

    # boosted switch gate above its input, late in track, against csar's charge sharing
    overdrive = boost_levels(columns, samples, env["vdd"])
    low, high = min(overdrive, key=lambda item: item[1]), max(overdrive, key=lambda item: item[1])
    print(f"boost_overdrive_min = {low[1]:.4f}")
    print(f"boost_overdrive_min_at_v = {low[0]:.3f}")
    print(f"boost_overdrive_max = {high[1]:.4f}")
    print(f"boost_overdrive_csar = {csar['boost_overdrive']:.4f}")
    low_input = [entry for entry in found if entry["kind"] == "vtp"]
    if low_input:
        index = samples.index(("vtp", VTP_SLOW_COLD, 0.0))
        print(f"vtp_settling_lsb = {low_input[0]['settle_lsb']:.4f}")
        print(f"vtp_boost_overdrive = {overdrive[index][1]:.4f}")

    # sampled noise, and a seeded noise source sized from it
    run(env["dir"], "noise", noise_deck(env, netlist_text, include, trims, csar["boost_overdrive"]))
    noise, top_share = sampled_noise.integrate_below(env["dir"] / "density.txt", NOISE_TOP_HZ)
    print(f"sampled_noise_uv = {noise * 1e6:.3f}")
    print(f"sampled_noise_top_decade_pct = {top_share * 100:.2f}")
    # csar's 2kT/C holds at its corner's temperature; a crossing has its own
    ktc_uv = csar["ktc_uv"] * math.sqrt((env["temp"] + 273.15) / (design.corner(corner.name).temp_c + 273.15))
    print(f"sampled_noise_csar_uv = {ktc_uv:.3f}")
    print(f"sampled_noise_model_pct = {model_error_pct(ktc_uv, noise * 1e6):.1f}")
    tau = csar["settling_tau_ns"] * 1e-9
    amplitude, step = sampled_noise.trnoise_amplitude(noise, tau)
    run(env["dir"], "transient_noise", transient_noise_deck(amplitude, step, tau, TRANSIENT_TAUS * tau))
    transient = rms_after(env["dir"] / "transient_noise.txt", TRANSIENT_SKIP * tau)
    print(f"transient_noise_uv = {transient * 1e6:.3f}")
    print(f"transient_noise_check_pct = {model_error_pct(noise, transient):.1f}")

    ports = {port: ("0" if port == "vss" else port) for port in PORTS}
    result = stress.check(netlist_text, "track_hold", env["dir"] / "transient.txt", "x1", ports)
    print(f"stress_excess_v = {result.excess:.4f}")
    print(f"stress_devices = {result.devices}")
    print(f"stress_worst = {result.worst.device} {result.worst.pair} {result.worst.time:.4g}")
    for kind, entry in result.types.items():
        print(f"stress_{kind}_excess_v = {entry.excess:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, stress.StressError, spec.SpecError, OSError, ValueError) as error:
        print(f"track_hold bench: {error}", file=sys.stderr)
        sys.exit(1)
