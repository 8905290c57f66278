import os
import random
import shutil
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "build" / "test_cases" / "latchup"
GENERATOR = ROOT / "tests" / "cases" / "make_latchup_cases.py"


# The cases are written afresh from their generator, never committed as GDS.
def _write_cases():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise RuntimeError("PYTHON_EXE is not set; it must name a Python that has the klayout module")
    subprocess.run([python, str(GENERATOR), "--output", str(CASES)], cwd=ROOT, check=True, capture_output=True,
                   timeout=120)


_write_cases()


# HELPERS

def klayout_python():
    path = os.environ.get("PYTHON_EXE")
    if not path:
        pytest.fail("PYTHON_EXE is not set; it must name a Python that has the klayout module")
    return path


def pdk_root():
    path = os.environ.get("PDK_ROOT")
    if not path:
        pytest.fail("PDK_ROOT is not set; the check reads the kit's layer-properties file from it")
    return Path(path)


def run(*args, env=None):
    command = [klayout_python(), "-m", "csar.check.latchup", *map(str, args)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120,
                          env=env if env is not None else os.environ.copy())


def figures(*args):
    completed = run(*args)
    assert completed.returncode == 0, completed.stderr
    return dict(line.split(" = ", 1) for line in completed.stdout.splitlines())


def failure(*args, env=None):
    completed = run(*args, env=env)
    assert completed.returncode == 1, completed.stdout + completed.stderr
    assert completed.stdout == ""
    lines = completed.stderr.strip().splitlines()
    assert len(lines) == 1, completed.stderr
    return lines[0]


def point(text):
    x, y = text.split()
    return float(x), float(y)


# DISTANCE

@pytest.mark.parametrize("case, distance, violations", [
    ("tie_19p9", "19.900", "0"),
    ("tie_20p0", "20.000", "0"),
    ("tie_20p1", "20.100", "1"),
])
def test_limit(case, distance, violations):
    result = figures(CASES / f"{case}.gds")
    assert result["latchup_areas"] == "1"
    assert result["latchup_max_um"] == distance
    assert result["latchup_area_1_um"] == distance
    assert result["latchup_violations"] == violations
    assert point(result["latchup_worst_at"])[0] == pytest.approx(float(distance), abs=5e-4)


def test_diagonal_is_euclidean():
    result = figures(CASES / "diagonal.gds")
    assert result["latchup_max_um"] == "20.000"
    assert point(result["latchup_worst_at"]) == (12.0, 16.0)


@pytest.mark.parametrize("case, distance, violations", [("ridge_20p0", "20.000", "0"), ("ridge_20p1", "20.100", "1")])
def test_farthest_point_between_ties(case, distance, violations):
    # The farthest point lies on the line halfway between the two ties, away from every corner.
    result = figures(CASES / f"{case}.gds")
    assert result["latchup_max_um"] == distance
    assert result["latchup_violations"] == violations
    assert point(result["latchup_worst_at"])[0] == pytest.approx(float(distance), abs=5e-4)


def test_tap_without_contact_is_no_tie():
    result = figures(CASES / "uncontacted.gds")
    assert result["latchup_max_um"] == "25.000"


def test_no_tie_at_all():
    result = figures(CASES / "no_tie.gds")
    assert result["latchup_areas"] == "1"
    assert result["latchup_max_um"] == "inf"
    assert result["latchup_violations"] == "1"


@pytest.mark.parametrize("cell, first, second, worst_x", [
    ("worst_first", "30.000", "25.000", -30.18),
    ("worst_last", "25.000", "30.000", 30.18),
])
def test_worst_of_two(cell, first, second, worst_x):
    result = figures(CASES / "pair.gds", "--cell", cell)
    assert result["latchup_cell"] == cell
    assert result["latchup_areas"] == "2"
    assert (result["latchup_area_1_um"], result["latchup_area_2_um"]) == (first, second)
    assert result["latchup_max_um"] == "30.000"
    assert result["latchup_violations"] == "2"
    assert point(result["latchup_worst_at"])[0] == pytest.approx(worst_x, abs=5e-4)


@pytest.mark.parametrize("case", ["in_nwell", "empty"])
def test_no_areas(case):
    result = figures(CASES / f"{case}.gds")
    assert result["latchup_areas"] == "0"
    assert result["latchup_max_um"] == "0.000"
    assert result["latchup_worst_at"] == "none"


def test_explicit_kit_map():
    layers = pdk_root() / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    assert figures(CASES / "tie_20p1.gds", "--layers", layers)["latchup_max_um"] == "20.100"


# ERRORS

def test_missing_gds(tmp_path):
    assert "not found" in failure(tmp_path / "missing.gds")


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    failure(path)


def test_truncated_gds(tmp_path):
    path = tmp_path / "truncated.gds"
    path.write_bytes((CASES / "pair.gds").read_bytes()[:200])
    failure(path)


def test_several_top_cells():
    assert "--cell" in failure(CASES / "pair.gds")


def test_unknown_cell():
    assert "nosuch" in failure(CASES / "tie_20p0.gds", "--cell", "nosuch")


def test_missing_map(tmp_path):
    assert "not found" in failure(CASES / "tie_20p0.gds", "--layers", tmp_path / "missing.lyp")


def test_garbled_map(tmp_path):
    path = tmp_path / "garbled.lyp"
    path.write_bytes(random.Random(11).randbytes(4096))
    failure(CASES / "tie_20p0.gds", "--layers", path)


def test_map_without_activ(tmp_path):
    path = tmp_path / "short.lyp"
    path.write_text("<?xml version=\"1.0\"?>\n<layer-properties>\n"
                    " <properties><name>pSD.drawing</name><source>14/0</source></properties>\n"
                    "</layer-properties>\n")
    assert "Activ.drawing" in failure(CASES / "tie_20p0.gds", "--layers", path)


def test_wrong_kit(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    assert "not found" in failure(CASES / "tie_20p0.gds", env=environment)


# CASE FILES

def test_generator_repeats_its_cases(tmp_path):
    subprocess.run([klayout_python(), str(GENERATOR), "--output", str(tmp_path)],
                   cwd=ROOT, check=True, capture_output=True, timeout=120)
    written = sorted(path.name for path in tmp_path.glob("*.gds"))
    assert written == sorted(path.name for path in CASES.glob("*.gds"))
    for name in written:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name


# KIT DECK

def deck_markers(report):
    root = ElementTree.parse(report).getroot()
    return sum(1 for item in root.iter("item") if item.findtext("category", "").strip("'") == "LU.b")


def test_kit_deck_agrees(tmp_path):
    # The kit's LU.b flags an N+ area only when no part of it comes within 20 um of a grown tap,
    # so the cases use 50 nm strips, where nearest and farthest point differ by less than the margin.
    klayout = shutil.which("klayout")
    if klayout is None:
        pytest.fail("klayout is not on PATH; the comparison runs the kit's DRC deck with it")
    deck = pdk_root() / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "ihp-sg13g2.drc"
    assert deck.is_file(), deck

    runs = {}
    for case in ("tie_20p1", "tie_19p9"):
        report = tmp_path / f"{case}.lyrdb"
        command = [klayout, "-b", "-r", str(deck), "-rd", f"input={CASES / f'{case}.gds'}",
                   "-rd", f"report={report}", "-rd", "tables=latchup", "-rd", "no_feol=true",
                   "-rd", "no_beol=true", "-rd", "no_offgrid=true", "-rd", "no_angle=true",
                   "-rd", "no_pin=true", "-rd", "no_forbidden=true", "-rd", "threads=1",
                   "-rd", "log=/dev/null"]
        runs[case] = (subprocess.Popen(command, cwd=tmp_path, stdout=subprocess.PIPE,
                                       stderr=subprocess.STDOUT, text=True), report)

    markers = {}
    for case, (process, report) in runs.items():
        output, _ = process.communicate(timeout=300)
        assert process.returncode == 0, output[-2000:]
        markers[case] = deck_markers(report)

    assert markers == {"tie_20p1": 1, "tie_19p9": 0}
    assert figures(CASES / "tie_20p1.gds")["latchup_violations"] == "1"
    assert figures(CASES / "tie_19p9.gds")["latchup_violations"] == "0"
