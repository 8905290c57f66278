import importlib.util
from pathlib import Path

import numpy as np
import pytest

from csar import spec

loader = importlib.util.spec_from_file_location("track_hold_bench", Path("benches/track_hold.py"))
bench = importlib.util.module_from_spec(loader)
loader.loader.exec_module(bench)


@pytest.fixture(scope="module")
def design():
    return spec.load("designs/sar8.toml")


def test_cases_keep_every_input_in_range(design):
    for corner in design.corners:
        for kind, vinp, vinn in bench.cases(design, corner):
            assert -1e-12 <= vinp <= corner.vdd_v + 1e-12 and -1e-12 <= vinn <= corner.vdd_v + 1e-12, (kind, vinp, vinn)


def test_single_ended_cases_alternate_between_the_ends(design):
    single = [vinp for kind, vinp, _ in bench.cases(design, design.corner("fast")) if kind == "single"]
    assert single[:2] == [0.0, pytest.approx(1.32)]


def test_high_cm_case_sits_at_vcms_plus_0_2(design):
    high = [(vinp, vinn) for kind, vinp, vinn in bench.cases(design, design.typical) if kind == "high_cm"]
    assert all((vinp + vinn) / 2 == pytest.approx(0.8) for vinp, vinn in high)
    assert max(vinp for vinp, _ in high) <= 1.2


def entry(kind, error, vinp=0.0, vinn=0.0, vp=0.0, vn=0.0):
    return {"kind": kind, "cm_error_mv": error, "vinp": vinp, "vinn": vinn, "vp": vp, "vn": vn, "settle_lsb": 0.0}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_largest_magnitude_in_either_order(order):
    found = [entry("single", -20.0), entry("single", 15.0), entry("differential", 30.0)][::order]
    assert bench.worst(found, "single")["cm_error_mv"] == -20.0


def test_worst_of_a_missing_kind_is_an_error():
    with pytest.raises(bench.BenchError, match="no high_cm"):
        bench.worst([entry("single", 1.0)], "high_cm")


def test_transfer_of_a_known_line():
    found = [entry("differential", 0.0, vinp=0.6 + d / 2, vinn=0.6 - d / 2, vp=0.6 + 0.99 * d / 2 + 0.001,
                   vn=0.6 - 0.99 * d / 2) for d in (-1.2, -0.6, 0.0, 0.6, 1.2)]
    gain, offset, residual = bench.transfer(found)
    assert gain == pytest.approx(0.99)
    assert offset == pytest.approx(0.001)
    assert residual < 1e-9


def test_measure_reads_the_held_nodes_at_the_read_time():
    time = np.linspace(0, 2e-6, 2001)
    columns = {"time": time, "vp": np.where(time > 0.55e-6, 0.58, 0.0), "vn": np.where(time > 0.55e-6, 0.58, 0.0),
               "vinp": np.zeros_like(time), "vinn": np.zeros_like(time)}
    found = bench.measure(columns, [("single", 0.0, 0.0)], 0.6, 2.4 / 256)
    assert found[0]["cm_error_mv"] == pytest.approx(-20.0)
    assert found[0]["settle_lsb"] == pytest.approx(0.0)


@pytest.mark.parametrize("measured", [0.0, float("nan")])
def test_model_error_needs_a_measurement(measured):
    with pytest.raises(bench.BenchError, match="model error"):
        bench.model_error_pct(-40.0, measured)


def test_model_error_of_a_known_pair():
    assert bench.model_error_pct(-48.0, -24.0) == pytest.approx(100.0)


@pytest.mark.parametrize("text, match", [("", "no waveform"), ("time v(vp)\n0 1\n1 x\n2 3\n", "not a number"),
                                         ("a b\n0 1\n1 2\n2 3\n", "no time"), ("time v(vp)\n0 1\n1\n2 3\n", "unequal")])
def test_garbled_waveform_is_an_error(tmp_path, text, match):
    path = tmp_path / "transient.txt"
    path.write_text(text)
    with pytest.raises(bench.BenchError, match=match):
        bench.read_columns(path)


def test_missing_waveform_is_an_error(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.read_columns(tmp_path / "none.txt")


def test_comparator_load_counts_trim_ports():
    include, elements = bench.comparator_load(".subckt track_hold a b\n.ends\n")
    assert include.startswith(".include ") and elements == 9
    own = ".subckt comparator vdd vss clk inp inn outp outn ready trim0\n+ trim1\n.ends\n"
    assert bench.comparator_load(own) == ("", 2)


def test_missing_environment_is_named(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.BenchError, match="SIGNOFF_DIR"):
        bench.environment()


def test_boosted_gate_in_a_schematic_and_in_a_flat_extraction():
    assert bench.boosted_gate("xbp vdd vss boost vinp vp bootstrap\n", "xbp") == "x1.xbp.b"
    assert bench.boosted_gate("X3 vp xbp_b vinp vss sg13_lv_nmos w=1u l=0.13u\n", "xbp") == "x1.xbp_b"
    with pytest.raises(bench.BenchError, match="neither"):
        bench.boosted_gate("X3 vp b vinp vss sg13_lv_nmos\n", "xbp")


def test_rms_after_skips_the_start(tmp_path):
    path = tmp_path / "transient_noise.txt"
    time = np.linspace(0, 1e-6, 1001)
    value = np.where(time > 1e-7, np.where(np.arange(time.size) % 2, 1e-4, -1e-4), 5.0)
    np.savetxt(path, np.column_stack([time, value]), header="time v(out)", comments="")
    assert bench.rms_after(path, 2e-7) == pytest.approx(1e-4)
    with pytest.raises(bench.BenchError, match="too few"):
        bench.rms_after(path, 0.99e-6)


def test_transient_noise_deck_repeats():
    assert bench.transient_noise_deck(1e-4, 1e-10, 2e-9, 2e-8) == bench.transient_noise_deck(1e-4, 1e-10, 2e-9, 2e-8)


# CROSSINGS

@pytest.mark.parametrize("vdd, temp, process, name", [(1.08, -40.0, "ss", "slow"), (1.08, 125.0, "ff", "fast"),
                                                      (1.2, 27.0, "ff", "fast"), (1.2, 27.0, "tt", "typical")])
def test_crossing_takes_the_design_corner_of_its_process(design, vdd, temp, process, name):
    corner = bench.corner_of(design, {"vdd": vdd, "temp": temp}, process)
    assert corner.name == name
    assert (corner.vdd_v, corner.temp_c) == (vdd, temp)


def test_crossing_of_an_unknown_process_is_an_error(design):
    with pytest.raises(bench.BenchError, match="process 'xx'"):
        bench.corner_of(design, {"vdd": 1.08, "temp": -40.0}, "xx")
