import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from csar import devices, spec  # noqa: E402
from csar.model.scurve import ScurveError, fit  # noqa: E402
from csar.sizing.comparator import RESET_TIME_NS  # noqa: E402

DESIGN = Path(__file__).resolve().parent.parent / "designs/sar8.toml"
PERIOD = 20e-9  # offset search clock, its high phase twice the 10 ns decision target
RISE = 50e-12
NOISE_BAND = (30e6, 300e6)  # flat part of the input-referred density
INTEGRATION_BIAS = 0.7  # first-stage outputs held at this fraction of vdd for .noise
SEARCH_RANGE = 20e-3
SEARCH_STEPS = 13  # 5 uV resolution over the search range
SCURVE_CYCLES = 1000  # sigma to 5% (one standard deviation of the probit fit)
SCURVE_SPAN = 3.0  # ramp half-width in predicted sigmas
NOISE_STEPS = 8  # noise samples in one integration window; a boxcar window then sees 2% less sigma
RESET = RESET_TIME_NS * 1e-9  # low phase of clk, as the reset pMOS are sized for
MEMORY_RANGE = 2e-3
MEMORY_STEPS = 9  # 7.8 uV resolution
MEMORY_KICK = 5e-3  # input of the decision before the one searched
UNRESOLVED = 0.02  # share of S-curve decisions that may still be open at the strobe
START = 1.013e-9  # off the noise grid: coinciding breakpoints stall ngspice
DECISION_INPUT = 1e-3


class BenchError(RuntimeError):
    pass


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
    }


def write_spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    models = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    for model in models:
        if not (osdi / model).is_file():
            raise BenchError(f"missing model library {osdi / model}")
    lines = ["set num_threads=1", "set ngbehavior=hsa"] + [f"osdi '{osdi / model}'" for model in models]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def inner(netlist_text, net):
    """Hierarchical name of an inner net of x1, as the netlist spells it."""
    body = netlist_text.split(".subckt comparator", 1)
    if len(body) < 2:
        raise BenchError("netlist has no subcircuit comparator")
    if not re.search(rf"(?m)^[^*].*\s{net}(\s|$)", body[1].split(".ends", 1)[0]):
        raise BenchError(f"net {net} is not in the comparator netlist")
    return f"x1.{net}"


def run(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?im)^\s*error|simulation\(s\) aborted|timestep too small",
                                           result.stdout + result.stderr):
        raise BenchError(f"ngspice failed on {name}.sp, see {name}.out")
    return result.stdout


def value(text, name):
    match = re.search(rf"(?m)^\s*{name}\s*=\s*([-+0-9.eE]+)", text)
    if not match:
        raise BenchError(f"ngspice printed no {name}")
    return float(match.group(1))


def top(env, title):
    return (f"* {title}\n.include {env['header']}\n.include {env['netlist']}\n"
            "vdd vdd 0 {vdd}\nvss vss 0 0\nvcm cm 0 {vdd/2}\n"
            "x1 vdd vss clk inp inn outp outn ready comparator\n")


def differential(source_node):
    return (f"eip inp cm {source_node} 0 0.5\n"
            f"ein inn cm {source_node} 0 -0.5\n")


# .NOISE AT THE INTEGRATION BIAS

def noise_density(env, fn, fp):
    # inductors hold the first-stage outputs at their mid-integration level
    # for the operating point and open at the analysis frequencies
    deck = top(env, "comparator .noise at the integration bias") + f"""vclk clk 0 {{vdd}}
vip inp cm dc 0 ac 1
vin inn cm 0
lfn {fn} bfn 1e6
lfp {fp} bfp 1e6
vbn bfn 0 {{{INTEGRATION_BIAS}*vdd}}
vbp bfp 0 {{{INTEGRATION_BIAS}*vdd}}
.control
noise v({fp}, {fn}) vip dec 40 1e6 1e10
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


# OFFSET SEARCH AND DECISION TIME

def bisection(source, low, high, steps, stop, strobe, check=""):
    """Control lines that search the dc value of source for the threshold, leaving it between lo and hi."""
    # the transient stops past the strobe, because a measure at its last point can fall out of range
    return f"""let lo = {low}
let hi = {high}
let step = 0
while step < {steps}
  let mid = (lo + hi) / 2
  alter {source} dc = $&mid
  tran 5p {stop}
{check}  meas tran positive find v(outp) at={strobe}
  meas tran negative find v(outn) at={strobe}
  if positive > negative
    let hi = mid
  else
    let lo = mid
  end
  destroy
  let step = step + 1
end
"""


def offset_and_timing(env, fn, fp):
    high = PERIOD / 2
    strobe = START + 0.9 * high
    deck = top(env, "comparator offset search and decision time") + f"""vclk clk 0 pulse(0 {{vdd}} {START} {RISE} {RISE} {high - RISE} {PERIOD})
vd d 0 dc 0
{differential('d')}.control
{bisection("vd", -SEARCH_RANGE, SEARCH_RANGE, SEARCH_STEPS, START + high, strobe)}let offset = (lo + hi) / 2
print offset
let drive = offset + {DECISION_INPUT}
alter vd dc = $&drive
tran 5p {START + PERIOD}
meas tran tclk when v(clk)={env['vdd'] / 2} rise=1
meas tran tready when v(ready)={env['vdd'] / 2} rise=1
let decision = tready - tclk
print decision
wrdata integration.txt v({fn}) v({fp}) v(clk)
meas tran outp_high find v(outp) at={strobe}
meas tran supply_charge integ i(vdd) from={START} to={START + PERIOD}
let clock_power = -v(clk) * i(vclk)
meas tran clock_energy integ clock_power from={START} to={START + PERIOD}
let energy = -supply_charge * {env['vdd']} + clock_energy
print energy
.endc
.end
"""
    text = run(env["dir"], "offset", deck)
    offset = value(text, "offset")
    if abs(offset) > 0.95 * SEARCH_RANGE:
        raise BenchError(f"offset {offset} V is at the edge of the search range")
    if value(text, "outp_high") < env["vdd"] / 2:
        raise BenchError("outp stayed low with the positive input ahead: swapped output sense")
    env["energy"] = value(text, "energy")
    return offset, value(text, "decision")


def hold_threshold(env, netlist_text):
    """Threshold of the hold nMOS at this corner, from the kit's gm/Id tables."""
    design = spec.load(DESIGN)
    corners = [corner for corner in design.corners
               if abs(corner.vdd_v - env["vdd"]) < 1e-6 and abs(corner.temp_c - env["temp"]) < 1e-6]
    if len(corners) != 1:
        raise BenchError(f"{len(corners)} corners of {DESIGN} run at {env['vdd']} V and {env['temp']} C")
    body = netlist_text.split(".subckt comparator", 1)[-1].split(".ends", 1)[0]
    # dummy fingers tie every terminal to fn and are left out
    lengths = {float(length) for drain, source, length in
               re.findall(r"(?mi)^x\S*\s+(\S+)\s+fn\s+(\S+)\s+\S+\s+sg13_lv_nmos\b.*?\sl=([0-9.]+)u", body)
               if "fn" not in (drain.lower(), source.lower())}
    if len(lengths) != 1:
        raise BenchError(f"the nMOS gated by fn have {len(lengths)} lengths, expected one")
    return devices.vth("sg13_lv_nmos", corners[0].name, lengths.pop())


def integration_time(env, level):
    """Effective window over which white input noise reaches the decision.

    The pair current follows the fall rate of the first-stage outputs, so
    with gm proportional to current the window is (integral of i)^2 over
    (integral of i^2). It runs from the peak that the clock edge kicks the
    outputs to, until they fall to the threshold of the hold nMOS, which
    then release the latch.
    """
    data = np.loadtxt(env["dir"] / "integration.txt", ndmin=2)
    if data.shape[1] < 6 or data.shape[0] < 100:
        raise BenchError("integration.txt holds too few points")
    time = np.linspace(data[0, 0], data[-1, 0], 200001)
    common = np.interp(time, data[:, 0], (data[:, 1] + data[:, 3]) / 2)
    clock = np.interp(time, data[:, 0], data[:, 5])
    rising = np.flatnonzero(clock > env["vdd"] / 2)
    if rising.size == 0:
        raise BenchError("the clock never rose in the timing run")
    peak = rising[0] + int(np.argmax(common[rising[0]:]))
    released = np.flatnonzero(common[peak:] < level)
    if released.size == 0:
        raise BenchError(f"the first stage never fell to {level:.3f} V")
    end = peak + int(released[0])
    rate = np.diff(common[peak:end + 1]) / (time[1] - time[0])
    swing = common[peak] - common[end]
    return swing**2 / (np.sum(rate**2) * (time[1] - time[0]))


def evaluation_time(decision):
    # decisions near the threshold take longer than the 1 mV figure
    return math.ceil((1.5 * decision + 2e-9) * 1e10) * 1e-10


# MEMORY OF THE LAST DECISION

def memory(env, offset, decision):
    """Threshold shift of a decision that follows one at -5 mV, positive towards repeating it."""
    evaluate = evaluation_time(decision)
    period = evaluate + RESET
    switch = START + evaluate + RESET / 2
    strobe = START + period + 0.9 * evaluate
    kick = (f"  meas tran first find v(outn) at={START + 0.9 * evaluate}\n"
            f"  if first < {env['vdd'] / 2}\n    echo kick_lost\n  end\n")
    search = bisection("vstep", offset - MEMORY_RANGE, offset + MEMORY_RANGE, MEMORY_STEPS,
                       START + period + evaluate, strobe, kick)
    deck = top(env, "comparator memory of the last decision") + f"""vclk clk 0 pulse(0 {{vdd}} {START} {RISE} {RISE} {evaluate - RISE} {period})
vkick d step pwl(0 {-MEMORY_KICK} {switch} {-MEMORY_KICK} {switch + RISE} 0)
vstep step 0 dc 0
{differential('d')}.control
{search}let threshold = (lo + hi) / 2
print threshold
.endc
.end
"""
    text = run(env["dir"], "memory", deck)
    if "kick_lost" in text:
        raise BenchError("the -5 mV decision before the memory search did not go to outn")
    shift = value(text, "threshold") - offset
    if abs(shift) > 0.95 * MEMORY_RANGE:
        raise BenchError(f"memory {shift} V is at the edge of the search range")
    return shift


# TRANSIENT S-CURVE WITH INJECTED NOISE

def scurve(env, density, offset, sigma_guess, decision, integration):
    # a 10 ps grid keeps the noise breakpoints off the clock edges, which sit 13 ps past it
    step = math.floor(integration / NOISE_STEPS / 10e-12) * 10e-12
    if step <= 0:
        raise BenchError(f"integration time {integration} s is too short for the noise grid")
    evaluate = evaluation_time(decision)
    period = evaluate + RESET

    # trnoise does not repeat under a fixed seed, so the noise is trrandom: Gaussian values
    # of rms a, each held for h, with a one-sided density of 2 a^2 h
    amplitude = math.sqrt(density**2 / (2 * step))
    low = offset - SCURVE_SPAN * sigma_guess
    high = offset + SCURVE_SPAN * sigma_guess
    start = START
    stop = start + SCURVE_CYCLES * period
    deck = top(env, "comparator transient S-curve") + f"""vclk clk 0 pulse(0 {{vdd}} {start} {RISE} {RISE} {evaluate - RISE} {period})
vramp ramp 0 pwl(0 {low} {stop} {high})
vnoise d ramp dc 0 trrandom(2 {step} 0 {amplitude} 0)
{differential('d')}.save v(outp) v(outn) v(ready)
.control
tran {step} {stop}
wrdata scurve.txt v(outp) v(outn) v(ready)
.endc
.end
"""
    run(env["dir"], "scurve", deck)
    data = np.loadtxt(env["dir"] / "scurve.txt", ndmin=2)
    if data.shape[1] < 6:
        raise BenchError("scurve.txt lacks outn or ready")
    time = data[:, 0]
    edges = start + np.arange(SCURVE_CYCLES) * period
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


def main():
    env = environment()
    env["dir"].mkdir(parents=True, exist_ok=True)
    write_spiceinit(env["dir"])
    netlist_text = env["netlist"].read_text()
    fn = inner(netlist_text, "fn")
    fp = inner(netlist_text, "fp")

    offset, decision = offset_and_timing(env, fn, fp)
    print(f"offset_mv = {offset * 1e3:.5f}")
    if env["sample"]:
        return 0

    integration = integration_time(env, hold_threshold(env, netlist_text))
    density = noise_density(env, fn, fp)
    if integration <= 0:
        raise BenchError(f"integration time {integration} s is not positive")
    predicted = density / math.sqrt(2 * integration)
    print(f"noise_density_nv = {density * 1e9:.4f}")
    print(f"integration_ns = {integration * 1e9:.4f}")
    print(f"decision_ns = {decision * 1e9:.4f}")
    print(f"energy_pj = {env['energy'] * 1e12:.4f}")
    print(f"noise_predicted_uv = {predicted * 1e6:.3f}")
    print(f"memory_uv = {memory(env, offset, decision) * 1e6:.2f}")

    mean, sigma = scurve(env, density, offset, predicted, decision, integration)
    print(f"noise_uv = {sigma * 1e6:.3f}")
    print(f"scurve_offset_mv = {mean * 1e3:.5f}")
    print(f"noise_check_pct = {abs(sigma - predicted) / predicted * 100:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ScurveError, OSError, ValueError, devices.KitError, devices.TableError) as error:
        print(f"comparator bench: {error}", file=sys.stderr)
        sys.exit(1)
