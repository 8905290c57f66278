import importlib.util
import json
import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from csar import devices
from csar.netlist.comparator import subcircuit

spec = importlib.util.spec_from_file_location("comparator_bench", Path("benches/comparator.py"))
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

STEP = 0.25e-3  # trim step of the stub
ELEMENTS = 9
MIDDLE = 2 ** (ELEMENTS - 2)
EVALUATE = 2e-9
READY_DELAY = 0.5e-9
CLOCK_LOAD = 20e3  # clk into the matched delay line
SUPPLY_LOAD = 12e3
CM_GAIN = 2e-3  # threshold shift per volt of input common mode
K_FACTOR = 0.25
REACH_RESOLUTION = 2 * bench.REACH_RANGE / 2**bench.REACH_STEPS
CAL_RESOLUTION = 2 * bench.CAL_RANGE / 2**bench.CAL_STEPS


# TRIM PORTS AND LEVELS

def test_trim_ports_of_the_real_netlist():
    assert bench.trim_elements(subcircuit()) == ELEMENTS


def test_trim_ports_on_continuation_lines():
    netlist = (".subckt comparator vdd vss clk inp inn outp outn ready trim0\n"
               "+ trim1 trim2\nr1 vdd vss 1k\n.ends comparator\n")
    assert bench.trim_elements(netlist) == 3


def test_netlist_without_trim_ports_is_an_error():
    netlist = ".subckt comparator vdd vss clk inp inn outp outn ready\nr1 trim0 vss 1k\n.ends comparator\n"
    with pytest.raises(bench.BenchError, match="no trim ports"):
        bench.trim_elements(netlist)
    with pytest.raises(bench.BenchError, match="no subcircuit"):
        bench.trim_elements("* empty\n")


@pytest.mark.parametrize("ports", ["trim0 trim1 trim3", "trim1 trim2 trim3"])
def test_trim_ports_with_a_gap_are_an_error(ports):
    netlist = f".subckt comparator vdd vss clk inp inn outp outn ready {ports}\n.ends comparator\n"
    with pytest.raises(bench.BenchError, match="without a gap"):
        bench.trim_elements(netlist)


def test_levels_of_a_code():
    assert bench.levels(5, 4, 1.2) == [1.2, 1.2, 0.0, 1.2]
    assert bench.levels(5, 4, 1.2, half=False) == [0.0, 1.2, 0.0, 1.2]
    assert bench.levels(0, ELEMENTS, 1.2, half=False) == [0.0] * ELEMENTS
    assert bench.levels(255, ELEMENTS, 1.2) == [1.2] * ELEMENTS


@pytest.mark.parametrize("code", [-1, 256])
def test_code_out_of_range_is_an_error(code):
    with pytest.raises(bench.BenchError, match="outside 0 to 255"):
        bench.levels(code, ELEMENTS, 1.2)


# MARGINS AND MODEL ERROR

def test_trim_margin_takes_the_weaker_side():
    half = REACH_RESOLUTION / 2
    assert bench.trim_margin(-8e-3, 10e-3) == pytest.approx(8e-3 - half)
    assert bench.trim_margin(-10e-3, 8e-3) == pytest.approx(8e-3 - half)


def test_trim_margin_short_of_zero_is_negative():
    assert bench.trim_margin(-10e-3, -1e-6) < 0
    assert bench.trim_margin(1e-6, 10e-3) < 0
    # reaches past zero, but by less than the half resolution that the search can be off
    assert bench.trim_margin(-10e-3, 0.7e-3, resolution=1.5e-3) == pytest.approx(-0.05e-3)


@pytest.mark.parametrize("low, high", [(5e-3, 5e-3), (5e-3, -5e-3)])
def test_trim_margin_needs_high_above_low(low, high):
    with pytest.raises(bench.BenchError, match="not above"):
        bench.trim_margin(low, high)


def test_sigma_margin_takes_the_weaker_side():
    sigma = 2e-3
    for raw in (1e-3, -1e-3):
        # 11 mV from the raw offset to the nearer end in both cases
        expected = 11e-3 - REACH_RESOLUTION / 2 - bench.TRIM_SIGMAS * sigma
        assert bench.sigma_margin(raw, -12e-3, 12e-3, sigma) == pytest.approx(expected)


def test_sigma_margin_just_short():
    resolution = 1.5e-3
    sigma = (12e-3 - resolution / 2 + 1e-6) / bench.TRIM_SIGMAS
    margin = bench.sigma_margin(0.0, -12e-3, 12e-3, sigma, resolution)
    assert margin == pytest.approx(-1e-6, abs=1e-12)
    assert bench.sigma_margin(0.0, -12e-3, 12e-3, sigma - 2e-6 / bench.TRIM_SIGMAS, resolution) > 0


def test_sigma_margin_errors():
    with pytest.raises(bench.BenchError, match="empty"):
        bench.sigma_margin(0.0, 5e-3, 5e-3, 1e-3)
    for sigma in (0.0, -1e-3, float("nan")):
        with pytest.raises(bench.BenchError, match="not positive"):
            bench.sigma_margin(0.0, -5e-3, 5e-3, sigma)


def test_split_memory_of_a_pure_memory_and_a_pure_clocking_shift():
    # a memory m moves the threshold down after a high decision and up after a low one, and
    # memory() reports both as +m; a clocking shift c moves it up after either
    memory, clocking = 3e-6, 1e-6
    after_low = memory + clocking
    after_high = memory - clocking
    assert bench.split_memory(after_low, after_high) == pytest.approx((memory, clocking))
    assert bench.split_memory(after_high, after_low) == pytest.approx((memory, -clocking))
    assert bench.split_memory(2e-6, 2e-6) == pytest.approx((2e-6, 0.0))
    assert bench.split_memory(2e-6, -2e-6) == pytest.approx((0.0, 2e-6))


def test_model_error_in_both_directions():
    assert bench.model_error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert bench.model_error_pct(90.0, 100.0) == pytest.approx(10.0)


@pytest.mark.parametrize("predicted, measured", [(1.0, 0.0), (0.0, 1.0), (1.0, -1e-18), (float("nan"), 1.0)])
def test_model_error_needs_two_positive_figures(predicted, measured):
    with pytest.raises(bench.BenchError, match="two positive"):
        bench.model_error_pct(predicted, measured)


# TIMING AND NOISE FIGURES

@pytest.mark.parametrize("decision, window", [(0.5e-9, 2.8e-9), (1.01e-9, 3.6e-9), (1.25e-9, 3.9e-9),
                                              (2e-9, 5.0e-9)])
def test_evaluation_time_rounds_up_to_100_ps(decision, window):
    assert bench.evaluation_time(decision) == pytest.approx(window, abs=1e-15)


def test_noise_source_keeps_the_density():
    for integration in (0.64e-9, 1e-9, 2.3e-9):
        step, amplitude = bench.noise_source(10e-9, integration)
        assert step == pytest.approx(integration / bench.NOISE_STEPS)
        assert 2 * amplitude**2 * step == pytest.approx((10e-9) ** 2)


def test_noise_source_at_the_shortest_window():
    assert bench.noise_source(10e-9, 81e-12)[0] == pytest.approx(81e-12 / 8)
    with pytest.raises(bench.BenchError, match="too short"):
        bench.noise_source(10e-9, 79e-12)


def pwl_points(line_text):
    body = line_text.split("pwl(time,", 1)[1].rsplit(")", 1)[0]
    numbers = [float(item) for item in body.replace("+", " ").replace(",", " ").split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_noise_waveform_has_the_density_of_its_source():
    # a second calculation: the periodogram of the waveform sampled finely, against the density
    density = 10e-9
    step, amplitude = bench.noise_source(density, 1.6e-9)
    times, values = pwl_points(bench.noise_waveform(step, amplitude, 20000 * step, 4))
    assert np.allclose(np.diff(times), step, rtol=1e-6)
    fine = np.arange(0, times[-1], step / 8)
    wave = np.interp(fine, times, values)
    spectrum = np.abs(np.fft.rfft(wave))**2 * 2 * (step / 8) / len(fine)  # one-sided, V^2/Hz
    frequency = np.fft.rfftfreq(len(fine), step / 8)
    low = (frequency > 0) & (frequency < 0.1 / step)
    assert np.sqrt(np.mean(spectrum[low])) == pytest.approx(density, rel=0.05)


def test_noise_waveform_repeats_for_one_seed_and_covers_the_run():
    first = bench.noise_waveform(0.2e-9, 1e-3, 50e-9, 7)
    assert first == bench.noise_waveform(0.2e-9, 1e-3, 50e-9, 7)
    assert first != bench.noise_waveform(0.2e-9, 1e-3, 50e-9, 8)
    times, values = pwl_points(first)
    assert times[0] == 0 and times[-1] >= 50e-9
    assert first.startswith("bnoise d ramp v = pwl(time,")


def test_decision_noise_repeats_for_one_seed():
    first = bench.decision_noise(1e-4, 31, 1008)
    assert np.array_equal(first, bench.decision_noise(1e-4, 31, 1008))
    assert not np.array_equal(first, bench.decision_noise(1e-4, 31, 1007))


@pytest.mark.parametrize("count", [1, 31])
def test_decision_noise_count(count):
    assert len(bench.decision_noise(1e-4, count, 5)) == count


def test_decision_noise_sigma():
    values = bench.decision_noise(1e-4, 20000, 3)
    assert abs(values.mean()) < 3e-6
    assert values.std() == pytest.approx(1e-4, rel=0.03)


def test_search_holds_one_noise_value_over_each_decision():
    lines = bench.search_script(ELEMENTS, 1.2, EVALUATE, 1e-4, 2).splitlines()
    noise = []
    for index, line in enumerate(lines):
        if line.startswith("tran "):
            assert lines[index - 1].startswith("alter vnoise dc = ")
            noise.append(float(lines[index - 1].split("=")[1]))
    bits = range(ELEMENTS - 1, 0, -1)
    counts = [bench.MAJORITY if bit <= bench.MAJORITY_BITS else 1 for bit in bits]
    assert len(noise) == sum(counts) == ELEMENTS - 1 - bench.MAJORITY_BITS + bench.MAJORITY_BITS * bench.MAJORITY
    expected = np.concatenate([bench.decision_noise(1e-4, count, 2 * 1000 + bit) for bit, count in zip(bits, counts)])
    assert np.allclose(noise, expected, rtol=1e-5, atol=0)


def test_median_search_takes_the_median_draw():
    draws = bench.decision_noise(1e-4, 31, 2 * 1000 + 1)
    assert bench.search_noise(1e-4, 31, 2 * 1000 + 1, "median") == pytest.approx([np.median(draws)])
    lines = bench.search_script(ELEMENTS, 1.2, EVALUATE, 1e-4, 2, decide="median").splitlines()
    assert sum(line.startswith("tran ") for line in lines) == ELEMENTS - 1
    # every bit, the majority ones too, is set by its one decision
    assert lines.count("if wins > 0") == ELEMENTS - 1


def test_median_of_an_even_count_is_an_error():
    with pytest.raises(bench.BenchError, match="tie"):
        bench.search_noise(1e-4, 30, 5, "median")


def test_unknown_search_rule_is_an_error():
    with pytest.raises(bench.BenchError, match="'vote'"):
        bench.search_noise(1e-4, 31, 5, "vote")


@pytest.mark.parametrize("first, second, count", [(0b1010, 0b1010, 0), (0b1010, 0b1000, 1), (0b1000, 0b1010, 1),
                                                  (0, 255, 8)])
def test_differing_bits(first, second, count):
    assert bench.differing_bits(first, second) == count


def test_differing_bits_of_a_negative_code_is_an_error():
    with pytest.raises(bench.BenchError, match="negative"):
        bench.differing_bits(-1, 3)


# INTEGRATION WINDOW

def write_waveform(folder, time, common, clock):
    data = np.column_stack([time, common, time, common, time, clock])
    np.savetxt(folder / "integration.txt", data)


@pytest.mark.parametrize("level, window", [(0.6, 1e-9), (0.3, 1.5e-9)])
def test_linear_fall_is_its_own_window(tmp_path, level, window):
    time = np.linspace(0, 4e-9, 4001)
    clock = np.where(time > 0.5e-9, 1.2, 0.0)
    common = np.clip(1.2 - (time - 1e-9) * 0.6e9, 0, 1.2)
    write_waveform(tmp_path, time, common, clock)
    # from 1.2 V down to the level at 0.6 V/ns
    assert bench.integration_time({"dir": tmp_path, "vdd": 1.2}, level) == pytest.approx(window, rel=0.01)


def test_uneven_fall_shortens_the_window(tmp_path):
    time = np.linspace(0, 4e-9, 4001)
    clock = np.where(time > 0.5e-9, 1.2, 0.0)
    # 0.5 V in the first 0.1 ns, then 0.1 V over 0.9 ns
    common = np.interp(time, [0, 1e-9, 1.1e-9, 2e-9, 4e-9], [1.2, 1.2, 0.7, 0.6, 0.0])
    write_waveform(tmp_path, time, common, clock)
    # (0.6)^2 / (5^2 * 0.1 + (1/9)^2 * 0.9) in V and ns
    expected = 0.36 / (25 * 0.1 + 0.9 / 81) * 1e-9
    assert bench.integration_time({"dir": tmp_path, "vdd": 1.2}, 0.6) == pytest.approx(expected, rel=0.02)


def test_no_fall_is_an_error(tmp_path):
    time = np.linspace(0, 4e-9, 4001)
    write_waveform(tmp_path, time, np.full_like(time, 1.2), np.where(time > 1e-9, 1.2, 0.0))
    with pytest.raises(bench.BenchError, match="never fell"):
        bench.integration_time({"dir": tmp_path, "vdd": 1.2}, 0.25)


def test_short_waveform_is_an_error(tmp_path):
    time = np.linspace(0, 4e-9, 10)
    write_waveform(tmp_path, time, np.full_like(time, 1.2), np.full_like(time, 1.2))
    with pytest.raises(bench.BenchError, match="too few points"):
        bench.integration_time({"dir": tmp_path, "vdd": 1.2}, 0.25)


# HOLD THRESHOLD AND CORNERS

def test_hold_threshold_is_that_of_the_hold_nmos():
    for corner in ("typical", "slow"):
        assert bench.hold_threshold({}, subcircuit(), corner) == pytest.approx(
            devices.vth("sg13_lv_nmos", corner, 0.13))
    # the trim capacitors are 0.25 um long, so picking them would show
    assert devices.vth("sg13_lv_nmos", "typical", 0.13) != pytest.approx(
        devices.vth("sg13_lv_nmos", "typical", 0.25), abs=1e-3)


def test_hold_threshold_ignores_the_trim_capacitors():
    without_hold = "\n".join(line for line in subcircuit().splitlines() if not line.startswith("xm9 "))
    with pytest.raises(bench.BenchError, match="0 lengths"):
        bench.hold_threshold({}, without_hold, "typical")


def test_hold_nmos_of_two_lengths_is_an_error():
    uneven = subcircuit().replace("xm9 ", "xm9b lp fn vss vss sg13_lv_nmos w=2u l=0.15u ng=1\nxm9 ")
    with pytest.raises(bench.BenchError, match="2 lengths"):
        bench.hold_threshold({}, uneven, "typical")


def test_corner_of_the_supply_and_temperature():
    assert bench.corner_name({"vdd": 1.2, "temp": 27.0}) == "typical"
    assert bench.corner_name({"vdd": 1.08, "temp": 125.0}) == "slow"
    with pytest.raises(bench.BenchError, match="0 corners"):
        bench.corner_name({"vdd": 1.2, "temp": 85.0})


def test_missing_inner_net_is_an_error():
    with pytest.raises(bench.BenchError, match="fq"):
        bench.inner(subcircuit(), "fq")
    with pytest.raises(bench.BenchError, match="no subcircuit"):
        bench.inner("* empty\n", "fn")


# SIZING PREDICTIONS

def write_sizing(folder, text):
    path = folder / "sizing.json"
    path.write_text(text)
    return path


def test_predictions_of_a_corner(tmp_path):
    sizing = {"comparator": {"held_cm_k": 0.3, "predictions": {"typical": {"noise_uv": 250.0}}}}
    found = bench.predictions("typical", write_sizing(tmp_path, json.dumps(sizing)))
    assert found == {"noise_uv": 250.0, "held_cm_k": 0.3}


def test_missing_sizing_is_an_error(tmp_path):
    with pytest.raises(bench.BenchError, match="missing"):
        bench.predictions("typical", tmp_path / "sizing.json")


@pytest.mark.parametrize("text", [
    '{"comparator": {"held_cm_k": 0.3, "predictions": {"typical": {}}',
    '{"comparator": {"held_cm_k": 0.3, "predictions": {"typical": {}}}}',
    '{"comparator": {"held_cm_k": "high", "predictions": {"slow": {}}}}',
    '{"comparator": {"predictions": {"slow": {}}}}',
    '[]',
])
def test_garbled_sizing_is_an_error(tmp_path, text):
    with pytest.raises(bench.BenchError, match="lacks the comparator predictions at slow"):
        bench.predictions("slow", write_sizing(tmp_path, text))


# ENVIRONMENT

SIGNOFF = {"SIGNOFF_DIR": "run", "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
           "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "125"}


def test_environment_of_a_sample(monkeypatch):
    for name, text in SIGNOFF.items():
        monkeypatch.setenv(name, text)
    monkeypatch.setenv("SIGNOFF_SEED", "17")
    env = bench.environment()
    assert (env["vdd"], env["temp"], env["sample"], env["seed"]) == (1.08, 125.0, True, 17)
    monkeypatch.delenv("SIGNOFF_SEED")
    env = bench.environment()
    assert (env["sample"], env["seed"]) == (False, 1)


@pytest.mark.parametrize("name", sorted(SIGNOFF))
def test_missing_environment_is_an_error(monkeypatch, name):
    for other, text in SIGNOFF.items():
        monkeypatch.setenv(other, text)
    monkeypatch.delenv(name)
    with pytest.raises(bench.BenchError, match=name):
        bench.environment()


@pytest.mark.parametrize("text", ["seven", "1.5", "0x10"])
def test_garbled_seed_is_an_error(monkeypatch, text):
    for name, value in SIGNOFF.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_SEED", text)
    with pytest.raises(bench.BenchError, match="SIGNOFF_SEED"):
        bench.environment()


def test_seed_text():
    assert bench._seed("") == 1
    assert bench._seed("23") == 23
    assert bench._seed("-23") == 23


# BEHAVIOURAL STUB

def threshold(raw, code, half=True, cm_shift=0.0):
    """Threshold of the stub: raw at the middle code with trim0 high."""
    return raw + STEP * (code + 0.5 * half - MIDDLE - 0.5) + CM_GAIN * cm_shift


def stub(raw, memory=0.0):
    weights = " + ".join(f"{2 ** (k - 1) if k else 0.5:g} * v(trim{k})" for k in range(ELEMENTS))
    ports = " ".join(f"trim{k}" for k in range(ELEMENTS))
    return f""".subckt comparator vdd vss clk inp inn outp outn ready {ports}
btrim trimmed vss v = {STEP:g} * (({weights}) / v(vdd) - {MIDDLE + 0.5:g})
bthreshold threshold vss v = {raw:g} + v(trimmed) + {CM_GAIN:g} * ((v(inp) + v(inn)) / 2 - v(vdd) / 2)
+ - {memory:g} * v(last) / v(vdd)
boutp outp vss v = v(clk) > v(vdd) / 2 && v(inp) - v(inn) > v(threshold) ? v(vdd) : 0
boutn outn vss v = v(clk) > v(vdd) / 2 && v(inp) - v(inn) <= v(threshold) ? v(vdd) : 0
* ready is clk through an RC of READY_DELAY to half swing; rclk loads the clock
rclk clk vss {CLOCK_LOAD:g}
bcopy copy vss v = v(clk)
rdelay copy slow 1k
cdelay slow vss {READY_DELAY / math.log(2) / 1e3:g}
bready ready vss v = v(vdd) / (1 + exp((v(vdd) / 2 - v(slow)) / 0.005))
rload vdd vss {SUPPLY_LOAD:g}
rfn fn vss 1k
rfp fp vss 1k
* last decision, tracked in 0.1 ns while clk is high and held in reset
blast vss last i = v(clk) > v(vdd) / 2 ? (v(outp) - v(outn) - v(last)) / 100 : 0
clast last vss 1p
rlast last vss 1e12
.ends comparator
"""


def stub_env(folder, netlist, header=".temp 27\n.param vdd=1.2\n"):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(netlist)
    (folder / "header.spice").write_text(header)
    bench.write_spiceinit(folder)
    return {"dir": folder, "header": folder / "header.spice", "netlist": folder / "cells.spice", "vdd": 1.2,
            "temp": 27.0, "sample": False, "seed": 1, "decisions": 0}


# TRIM SEARCH AND CALIBRATED OFFSET

@pytest.mark.parametrize("raw", [6.3e-3, -9.4e-3])
def test_search_trims_a_known_offset(tmp_path, raw):
    env = stub_env(tmp_path, stub(raw))
    code = bench.trim_search(env, ELEMENTS, 0.3 * STEP, EVALUATE, 1)
    residual = threshold(raw, code)
    assert abs(residual) < STEP
    assert env["decisions"] == ELEMENTS - 1 + bench.MAJORITY_BITS * (bench.MAJORITY - 1)

    found = bench.calibrated(env, ELEMENTS, code, K_FACTOR, EVALUATE, False)
    assert found["cal"] == pytest.approx(residual, abs=CAL_RESOLUTION)
    assert found["cal_low"] == pytest.approx(threshold(raw, code, cm_shift=-0.6 * K_FACTOR), abs=CAL_RESOLUTION)
    assert found["cal_high"] == pytest.approx(threshold(raw, code, cm_shift=0.2 * K_FACTOR), abs=CAL_RESOLUTION)
    assert found["cal_low"] - found["cal"] == pytest.approx(-0.6 * K_FACTOR * CM_GAIN, abs=CAL_RESOLUTION)
    assert found["cal_high"] - found["cal"] == pytest.approx(0.2 * K_FACTOR * CM_GAIN, abs=CAL_RESOLUTION)
    assert found["reach_low"] == pytest.approx(threshold(raw, 0, half=False), abs=REACH_RESOLUTION / 2)
    assert found["reach_high"] == pytest.approx(threshold(raw, 2 ** (ELEMENTS - 1) - 1), abs=REACH_RESOLUTION / 2)


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_median_search_lands_on_the_code_of_the_full_majority(tmp_path, seed):
    # noise of two steps rms makes the last bits a close vote
    raw = 6.3e-3
    env = stub_env(tmp_path, stub(raw))
    each = bench.trim_search(env, ELEMENTS, 2 * STEP, EVALUATE, seed)
    median = bench.trim_search(env, ELEMENTS, 2 * STEP, EVALUATE, seed, decide="median")
    assert median == each
    assert env["decisions"] == 2 * (ELEMENTS - 1) + bench.MAJORITY_BITS * (bench.MAJORITY - 1)
    assert (tmp_path / "search.sp").is_file() and (tmp_path / "search_median.sp").is_file()


@pytest.mark.parametrize("decide", ["each", "median"])
def test_search_and_calibration_in_one_deck_repeat_them_apart(tmp_path, decide):
    raw = -4.13e-3  # off the bisection grid at every common mode, so no threshold ties a midpoint
    apart = stub_env(tmp_path / "apart", stub(raw))
    code = bench.trim_search(apart, ELEMENTS, 0.3 * STEP, EVALUATE, 1, decide=decide)
    found = bench.calibrated(apart, ELEMENTS, code, K_FACTOR, EVALUATE, False)
    together = stub_env(tmp_path / "together", stub(raw))
    code_together, found_together = bench.search_and_calibrate(together, ELEMENTS, 0.3 * STEP, 1, decide,
                                                               K_FACTOR, EVALUATE, False)
    assert code_together == code
    assert found_together == pytest.approx(found)
    assert together["decisions"] == apart["decisions"]


# TIMING, ENERGY AND MEMORY

def test_decision_time_energy_and_msb_step_of_a_known_stub(tmp_path):
    raw = 2.1e-3
    env = stub_env(tmp_path, stub(raw))
    offset, decision = bench.raw_offset(env, ELEMENTS, MIDDLE)
    assert offset == pytest.approx(raw, abs=2 * bench.RAW_RANGE / 2**bench.RAW_STEPS)
    # the stub's ready edge is an RC exponential, read between points up to MAX_STEP apart
    assert decision == pytest.approx(READY_DELAY, rel=0.05)

    code = MIDDLE - 8
    found = bench.calibrated(env, ELEMENTS, code, K_FACTOR, EVALUATE, True, offset)
    assert found["msb_step"] == pytest.approx(STEP, abs=2 * bench.STEP_RANGE / 2**bench.STEP_STEPS)
    assert found["decision"] == pytest.approx(READY_DELAY, rel=0.05)
    # The supply load draws over the whole period. The clock load draws over the rise, at vdd/2 on
    # average, and over the high phase, and the bench takes both charges at vdd.
    vdd = env["vdd"]
    supply = vdd**2 / SUPPLY_LOAD * (bench.ENERGY_HIGH + bench.RESET)
    clock = vdd**2 / CLOCK_LOAD * (bench.ENERGY_HIGH - bench.RISE / 2)
    assert found["energy"] == pytest.approx(supply + clock, rel=0.01)


def test_stub_without_memory_reads_none(tmp_path):
    raw = 1.3e-3
    code = MIDDLE - 5
    env = stub_env(tmp_path, stub(raw))
    resolution = 2 * bench.MEMORY_RANGE / 2**bench.MEMORY_STEPS
    after_low = bench.memory(env, ELEMENTS, code, threshold(raw, code), EVALUATE, -bench.MEMORY_KICK)
    after_high = bench.memory(env, ELEMENTS, code, threshold(raw, code), EVALUATE, bench.MEMORY_KICK)
    for shift in (after_low, after_high) + bench.split_memory(after_low, after_high):
        assert abs(shift) <= resolution


def test_memory_and_clocking_shift_of_a_known_stub(tmp_path):
    # the stub lowers its threshold by 50 uV after a high decision and raises it after a low one,
    # and the offset handed to memory() is 20 uV below the threshold, as a clocking shift would be
    raw, remembered, clocking = 1.3e-3, 50e-6, 20e-6
    code = MIDDLE - 5
    env = stub_env(tmp_path, stub(raw, remembered))
    resolution = 2 * bench.MEMORY_RANGE / 2**bench.MEMORY_STEPS
    offset = threshold(raw, code) - clocking
    after_low = bench.memory(env, ELEMENTS, code, offset, EVALUATE, -bench.MEMORY_KICK)
    after_high = bench.memory(env, ELEMENTS, code, offset, EVALUATE, bench.MEMORY_KICK)
    assert after_low == pytest.approx(remembered + clocking, abs=resolution)
    assert after_high == pytest.approx(remembered - clocking, abs=resolution)
    assert bench.split_memory(after_low, after_high) == pytest.approx((remembered, clocking), abs=resolution)


# S-CURVE

def instant_stub():
    ports = " ".join(f"trim{k}" for k in range(ELEMENTS))
    return f""".subckt comparator vdd vss clk inp inn outp outn ready {ports}
boutp outp vss v = v(inp) > v(inn) ? v(vdd) : 0
boutn outn vss v = v(inp) > v(inn) ? 0 : v(vdd)
bready ready vss v = v(clk)
.ends comparator
"""


def test_scurve_of_an_instant_comparator_repeats_its_noise(tmp_path):
    # Values 80 ps apart for a 10 nV/rtHz density have 10 nV / sqrt(2 x 80 ps) = 0.79 mV rms. The
    # strobes fall 0.9125 of the way from one value to the next (1.113 ns past zero, then every
    # 6 ns), where the straight line between them has sqrt(0.0875^2 + 0.9125^2) of that rms.
    density, integration = 10e-9, 0.64e-9
    sigmas = []
    for run, seed in (("first", 1), ("second", 1), ("other", 2)):
        env = stub_env(tmp_path / run, instant_stub())
        env["seed"] = seed
        mean, sigma = bench.scurve(env, ELEMENTS, MIDDLE, density, 0.0, 0.8e-3, 1e-9, integration, 300)
        assert abs(mean) < 0.2e-3
        sigmas.append(sigma)
    assert sigmas[0] == pytest.approx(0.79e-3 * math.hypot(0.0875, 0.9125), rel=0.15)
    assert sigmas[0] == sigmas[1]
    assert sigmas[0] != sigmas[2]


# SHIFT OF A FOLLOWING DECISION

@pytest.mark.parametrize("after_low, after_high, expected", [
    (20e-6, 30e-6, -30e-6),     # after a high decision the threshold falls by 30 uV
    (30e-6, 20e-6, 30e-6),      # the same sizes in the other order
    (-168e-6, 168e-6, -168e-6),  # a pure clocking shift moves both the same way
    (51e-6, 0.0, 51e-6),        # just past the 50 uV row
])
def test_following_shift_picks_the_larger(after_low, after_high, expected):
    assert bench.following_shift(after_low, after_high) == pytest.approx(expected)


def test_following_shift_tie_gives_the_low_side():
    assert bench.following_shift(40e-6, 40e-6) == pytest.approx(40e-6)


@pytest.mark.parametrize("vdd, temp, process, name", [(1.08, -40.0, "ss", "slow"), (1.08, 125.0, "ff", "fast"),
                                                      (1.32, -40.0, "ss", "slow"), (1.08, 125.0, "ss", "slow")])
def test_crossing_takes_the_design_corner_of_its_process(vdd, temp, process, name):
    assert bench.corner_name({"vdd": vdd, "temp": temp}, process) == name


def test_crossing_of_an_unknown_process_is_an_error():
    with pytest.raises(bench.BenchError, match="process 'xx'"):
        bench.corner_name({"vdd": 1.08, "temp": -40.0}, "xx")
