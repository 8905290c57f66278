import importlib.util
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from csar import devices
from csar.netlist.comparator import subcircuit

spec = importlib.util.spec_from_file_location("comparator_bench", Path("benches/comparator.py"))
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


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


def test_hold_threshold_follows_the_corner():
    typical = bench.hold_threshold({"vdd": 1.2, "temp": 27.0}, subcircuit())
    slow = bench.hold_threshold({"vdd": 1.08, "temp": 125.0}, subcircuit())
    assert typical == pytest.approx(devices.vth("sg13_lv_nmos", "typical", 0.5))
    assert slow == pytest.approx(devices.vth("sg13_lv_nmos", "slow", 0.5))
    assert typical != slow


def test_hold_threshold_needs_a_corner_and_a_hold_device():
    with pytest.raises(bench.BenchError, match="0 corners"):
        bench.hold_threshold({"vdd": 1.2, "temp": 85.0}, subcircuit())
    without_hold = "\n".join(line for line in subcircuit().splitlines() if not line.startswith("xm9 "))
    with pytest.raises(bench.BenchError, match="0 lengths"):
        bench.hold_threshold({"vdd": 1.2, "temp": 27.0}, without_hold)


def test_missing_environment_is_an_error(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.BenchError, match="SIGNOFF_NETLIST"):
        bench.environment()


def test_missing_inner_net_is_an_error():
    with pytest.raises(bench.BenchError, match="fq"):
        bench.inner(subcircuit(), "fq")
    with pytest.raises(bench.BenchError, match="no subcircuit"):
        bench.inner("* empty\n", "fn")


def test_known_offset_is_found_with_its_sign(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    # the core sees inp less 1 mV, so it flips at a differential input of +1 mV
    core = subcircuit().replace(".subckt comparator ", ".subckt comparator_core ").replace(
        ".ends comparator", ".ends comparator_core")
    wrapper = (".subckt comparator vdd vss clk inp inn outp outn ready\n"
               "vos inp shifted dc 1m\n"
               "xcore vdd vss clk shifted inn outp outn ready comparator_core\n"
               ".ends comparator\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(core + wrapper)
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    header = tmp_path / "header.spice"
    header.write_text(f".lib {models}/cornerMOSlv.lib mos_tt\n.temp 27\n.param vdd=1.2\n")
    env = {"dir": tmp_path, "header": header, "netlist": netlist, "vdd": 1.2, "temp": 27.0, "sample": False}
    bench.write_spiceinit(tmp_path)
    offset, decision = bench.offset_and_timing(env, "x1.xcore.fn", "x1.xcore.fp")
    assert offset == pytest.approx(1e-3, abs=0.02e-3)
    assert 0 < decision < 10e-9


def _schematic_env(folder, reset_width_um):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    netlist = folder / "cells.spice"
    netlist.write_text(re.sub(r"(xm[34] f[np] clk vdd vdd sg13_lv_pmos) w=\S+", rf"\1 w={reset_width_um}u",
                              subcircuit()))
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    header = folder / "header.spice"
    header.write_text(f".lib {models}/cornerMOSlv.lib mos_tt\n.temp 27\n.param vdd=1.2\n")
    bench.write_spiceinit(folder)
    return {"dir": folder, "header": header, "netlist": netlist, "vdd": 1.2, "temp": 27.0, "sample": False}


def test_reset_as_sized_leaves_no_memory(tmp_path):
    assert abs(bench.memory(_schematic_env(tmp_path, 2.5), 0.0, 3.5e-9)) < 10e-6


def test_narrow_reset_repeats_the_last_decision(tmp_path):
    # a 0.6 um reset pMOS leaves fn and fp apart after 5 ns, about 0.13 mV at typical
    assert bench.memory(_schematic_env(tmp_path, 0.6), 0.0, 3.5e-9) > 50e-6


def test_memory_past_the_search_range_is_an_error(tmp_path):
    with pytest.raises(bench.BenchError, match="edge of the search range"):
        bench.memory(_schematic_env(tmp_path, 0.3), 0.0, 3.5e-9)


def test_decision_time_and_energy_of_a_known_stub(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    # ready is clk delayed by 3 ns, outp follows the input sign, and 12 kohm loads vdd
    stub = """.subckt comparator vdd vss clk inp inn outp outn ready
tdelay clk vss ready vss z0=1meg td=3n
rend ready vss 1meg
boutp outp vss v = v(inp) > v(inn) ? v(vdd) : 0
boutn outn vss v = v(inp) > v(inn) ? 0 : v(vdd)
rload vdd vss 12k
rfn fn vss 1k
rfp fp vss 1k
.ends comparator
"""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(stub)
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    env = {"dir": tmp_path, "header": header, "netlist": netlist, "vdd": 1.2, "temp": 27.0, "sample": False}
    bench.write_spiceinit(tmp_path)
    offset, decision = bench.offset_and_timing(env, "x1.fn", "x1.fp")
    assert decision == pytest.approx(3e-9, rel=0.01)
    # 1.2 V^2 / 12 kohm over the 20 ns period, and 1.2 V^2 / 2 Mohm for the 10 ns that clk is high
    assert env["energy"] == pytest.approx(1.44 / 12e3 * 20e-9 + 1.44 / 2e6 * 10e-9, rel=0.02)


def _sampler(folder):
    # an instant comparator: the S-curve then sees the held noise values themselves
    stub = """.subckt comparator vdd vss clk inp inn outp outn ready
boutp outp vss v = v(inp) > v(inn) ? v(vdd) : 0
boutn outn vss v = v(inp) > v(inn) ? 0 : v(vdd)
bready ready vss v = v(vdd)
.ends comparator
"""
    (folder / "cells.spice").write_text(stub)
    (folder / "header.spice").write_text(".option seed=1\n.temp 27\n.param vdd=1.2\n")
    bench.write_spiceinit(folder)
    return {"dir": folder, "header": folder / "header.spice", "netlist": folder / "cells.spice", "vdd": 1.2,
            "temp": 27.0, "sample": False}


def test_scurve_of_an_instant_comparator_repeats_its_noise(tmp_path, monkeypatch):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    monkeypatch.setattr(bench, "SCURVE_CYCLES", 1000)
    # 80 ps steps of a 10 nV/rtHz density hold values of 10 nV / sqrt(2 x 80 ps) = 0.79 mV rms
    density, integration = 10e-9, 0.64e-9
    sigmas = []
    for run in ("first", "second"):
        folder = tmp_path / run
        folder.mkdir()
        mean, sigma = bench.scurve(_sampler(folder), density, 0.0, 0.8e-3, 1e-9, integration)
        assert abs(mean) < 0.2e-3
        sigmas.append(sigma)
    assert sigmas[0] == pytest.approx(0.79e-3, rel=0.15)
    assert sigmas[0] == sigmas[1]
