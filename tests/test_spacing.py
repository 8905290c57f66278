import json
import os
import re
import shutil
import subprocess
import xml.etree.ElementTree as ElementTree
from importlib import util
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "build" / "test_cases" / "spacing"
LIBRARY = CASES / "cases.gds"


# The cases are written afresh from their generator, never committed as GDS.
def _write_cases():
    loader = util.spec_from_file_location("make_spacing_cases", ROOT / "tests" / "cases" / "make_spacing_cases.py")
    module = util.module_from_spec(loader)
    loader.loader.exec_module(module)
    module.write_cases(CASES)


_write_cases()
KIT_TECH = Path("ihp-sg13g2/libs.tech/klayout/tech")

# cell: worst shortfall in um, rule of the worst pair, pairs measured
EXPECTED = {
    "m1_space_in": (-0.005, "M1.e", 1),
    "m1_space_past": (0.005, "M1.e", 1),
    "m1_width_at": (0.0, None, 0),
    "m1_width_past": (0.02, "M1.e", 1),
    "m1_run_at": (0.0, None, 0),
    "m1_run_past": (0.02, "M1.e", 1),
    "m2_space_in": (-0.005, "M2.e", 1),
    "m2_space_past": (0.005, "M2.e", 1),
    "m2_width_at": (0.0, None, 0),
    "m2_width_past": (0.02, "M2.e", 1),
    "m2_run_at": (0.0, None, 0),
    "m2_run_past": (0.02, "M2.e", 1),
    "m4_wide_space_in": (-0.01, "M4.f", 1),
    "m4_wide_space_past": (0.01, "M4.f", 1),
    "m4_wide_width_at": (-0.21, "M4.e", 1),
    "m4_wide_width_past": (0.15, "M4.f", 2),
    "m4_wide_run_at": (-0.21, "M4.e", 1),
    "m4_wide_run_past": (0.15, "M4.f", 2),
    "tm2_space_in": (-0.01, "TM2.bR", 1),
    "tm2_space_past": (0.01, "TM2.bR", 1),
    "tm2_width_at": (0.0, None, 0),
    "tm2_width_past": (1.0, "TM2.bR", 1),
    "tm2_run_at": (0.0, None, 0),
    "tm2_run_past": (1.0, "TM2.bR", 1),
    "tm2_inductor": (0.0, None, 0),
    "merged_line": (0.02, "M1.e", 1),
    "hierarchy": (0.005, "M2.e", 1),
    "empty": (0.0, None, 0),
}
LAYER_OF = {"M1": "Metal1", "M2": "Metal2", "M3": "Metal3", "M4": "Metal4", "M5": "Metal5", "TM2": "TopMetal2"}

# Runs main once per cell in a single interpreter, because starting the KLayout Python for
# every case would take most of the test time.
DRIVER = """
import contextlib, io, json, sys
from csar.check import spacing
reports = {}
for cell in sys.argv[2:]:
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        code = spacing.main([sys.argv[1], "--cell", cell])
    reports[cell] = [code, out.getvalue()]
print(json.dumps(reports))
"""


# HELPERS

def python_exe():
    path = os.environ.get("PYTHON_EXE")
    if not path:
        pytest.fail("PYTHON_EXE is not set, it must name a Python that can import klayout.db")
    return path


def kit_tech():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    return Path(root) / KIT_TECH


def run_python(arguments, **environment):
    env = dict(os.environ)
    for name, value in environment.items():
        if value is None:
            env.pop(name, None)
        else:
            env[name] = value
    return subprocess.run([python_exe(), *map(str, arguments)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def spacing(*arguments, **environment):
    return run_python(["-m", "csar.check.spacing", *arguments], **environment)


def figures(text):
    return dict(line.split(" = ", 1) for line in text.splitlines())


def completed(*arguments):
    done = spacing(*arguments)
    assert done.returncode == 0, done.stderr
    return figures(done.stdout)


def fails(*arguments, match, **environment):
    done = spacing(*arguments, **environment)
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.startswith("spacing: ") and done.stderr.count("\n") == 1
    assert match in done.stderr


def layer_lines(report):
    return {name: float(value) for name, value in report.items()
            if re.fullmatch(r"spacing_\w+_worst_um", name) and name != "spacing_worst_um"}


@pytest.fixture(scope="module")
def cases():
    cells = [*EXPECTED, "worst_first", "worst_last", "worst_layer", "every_layer"]
    done = run_python(["-c", DRIVER, LIBRARY, *cells])
    assert done.returncode == 0, done.stderr
    reports = {}
    for cell, (code, text) in json.loads(done.stdout).items():
        assert code == 0, cell
        reports[cell] = figures(text)
    return reports


# CASES

@pytest.mark.parametrize("cell", EXPECTED)
def test_case(cases, cell):
    worst, rule, pairs = EXPECTED[cell]
    report = cases[cell]
    assert float(report["spacing_worst_um"]) == pytest.approx(worst, abs=1e-6)
    assert int(report["spacing_pairs"]) == pairs
    if rule is None:
        assert report["spacing_worst_rule"] == "none"
        assert report["spacing_worst_layer"] == "none"
        assert report["spacing_worst_at"] == "none"
        assert layer_lines(report) == {}
    else:
        layer = LAYER_OF[rule.split(".")[0]]
        assert report["spacing_worst_rule"] == rule
        assert report["spacing_worst_layer"] == layer
        assert layer_lines(report) == {f"spacing_{layer.lower()}_worst_um": pytest.approx(worst, abs=1e-6)}


def test_location_is_the_middle_of_the_gap(cases):
    # wide line 0 to 0.5 um, neighbour from 0.715 um, both 3 um long
    assert cases["m1_space_past"]["spacing_worst_at"] == "0.6075 1.5000"


@pytest.mark.parametrize("cell, x", [("worst_first", 0.6), ("worst_last", 10.6)])
def test_larger_violation_wins_in_either_order(cases, cell, x):
    report = cases[cell]
    assert float(report["spacing_worst_um"]) == pytest.approx(0.02, abs=1e-6)
    assert int(report["spacing_pairs"]) == 2
    assert [float(value) for value in report["spacing_worst_at"].split()] == pytest.approx([x, 1.5])


def test_worst_over_layers(cases):
    report = cases["worst_layer"]
    assert float(report["spacing_worst_um"]) == pytest.approx(0.03, abs=1e-6)
    assert report["spacing_worst_layer"] == "Metal3"
    assert layer_lines(report) == {"spacing_metal1_worst_um": pytest.approx(0.01, abs=1e-6),
                                   "spacing_metal3_worst_um": pytest.approx(0.03, abs=1e-6)}


def test_every_layer_reported(cases):
    report = cases["every_layer"]
    assert report["spacing_worst_rule"] == "M5.e"
    assert int(report["spacing_pairs"]) == 6
    assert layer_lines(report) == pytest.approx({
        "spacing_metal1_worst_um": 0.005, "spacing_metal2_worst_um": 0.005, "spacing_metal3_worst_um": 0.01,
        "spacing_metal4_worst_um": 0.015, "spacing_metal5_worst_um": 0.02, "spacing_topmetal2_worst_um": 0.01})


def test_cases_match_their_script(tmp_path):
    spec = util.spec_from_file_location("make_spacing_cases", ROOT / "tests" / "cases" / "make_spacing_cases.py")
    module = util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.write_cases(tmp_path)

    def shapes(path):
        library = gdstk.read_gds(str(path))
        return {cell.name: sorted((polygon.layer, polygon.datatype, tuple(map(tuple, polygon.points.round(4).tolist())))
                                  for polygon in cell.get_polygons())
                for cell in library.cells}

    for name in ("cases.gds", "deck.gds"):
        assert shapes(tmp_path / name) == shapes(CASES / name), f"{name} differs between two runs of the generator"


# RULES

def test_rules_match_kit_values():
    done = run_python(["-c", "import json; from csar.check.spacing import RULES; "
                             "print(json.dumps([[r.name, r.width, r.run, r.space] for r in RULES]))"])
    assert done.returncode == 0, done.stderr
    rules = json.loads(done.stdout)
    kit = json.loads((kit_tech() / "drc" / "rule_decks" / "sg13g2_tech_default.json").read_text())["drc_rules"]
    for name, width, run, space in rules:
        key = re.sub(r"^M[2-5]\.", "Mn_", name).replace(".", "_")
        assert [width, run, space] == [kit[f"{key}_w"], kit[f"{key}_cr"], kit[key]], name
    assert len(rules) == 11


# COMMAND LINE

def test_single_top_cell_needs_no_option():
    report = completed(CASES / "deck.gds")
    assert int(report["spacing_pairs"]) == 2
    assert float(report["spacing_worst_um"]) == pytest.approx(0.005, abs=1e-6)


def test_kit_stream_map_gives_same_figures():
    assert completed(CASES / "deck.gds", "--layers", kit_tech() / "sg13g2.map") == completed(CASES / "deck.gds")


def test_missing_gds(tmp_path):
    fails(tmp_path / "absent.gds", match="no GDS file")


def test_garbled_gds():
    fails(CASES / "garbled.gds", match="cannot read")


def test_several_top_cells():
    fails(LIBRARY, match="top cells")


def test_unknown_cell():
    fails(LIBRARY, "--cell", "absent", match="no cell absent")


def test_missing_layer_map(tmp_path):
    fails(CASES / "deck.gds", "--layers", tmp_path / "absent.lyp", match="no layer map")


def test_garbled_layer_properties(tmp_path):
    cut = tmp_path / "cut.lyp"
    text = (kit_tech() / "sg13g2.lyp").read_text()
    cut.write_text(text[: len(text) // 3])
    fails(CASES / "deck.gds", "--layers", cut, match="not valid XML")


def test_garbled_stream_map(tmp_path):
    mangled = tmp_path / "mangled.map"
    text = (kit_tech() / "sg13g2.map").read_text()
    mangled.write_text(re.sub(r"(?m)^(Metal1\s+NET\S*\s+8\s+)0", r"\1x", text))
    fails(CASES / "deck.gds", "--layers", mangled, match="no drawing layer for Metal1")


def test_binary_layer_map(tmp_path):
    junk = tmp_path / "junk.map"
    junk.write_bytes(bytes(range(256)))
    fails(CASES / "deck.gds", "--layers", junk, match="layer map")


def test_no_kit(tmp_path):
    fails(CASES / "deck.gds", match="PDK_ROOT", PDK_ROOT=None)
    fails(CASES / "deck.gds", match="no layer map", PDK_ROOT=str(tmp_path / "nokit"))


# KIT DECK

def flagged(report):
    """Rule and edge-pair coordinates of every marker in a KLayout report database."""
    markers = []
    for item in ElementTree.parse(report).getroot().iter("item"):
        rule = item.findtext("category").strip("'")
        for value in item.iter("value"):
            numbers = [float(number) for number in re.findall(r"-?\d+(?:\.\d+)?", value.text.split(":", 1)[1])]
            markers.append((rule, numbers))
    return markers


def test_kit_deck_flags_the_same_pairs(tmp_path):
    klayout = shutil.which("klayout")
    assert klayout is not None, "no klayout binary on PATH to run the kit deck"
    report = tmp_path / "deck.lyrdb"
    options = {"input": CASES / "deck.gds", "report": report, "topcell": "deck", "tables": "metal1 metaln",
               "no_feol": "true", "no_beol": "true", "run_mode": "flat", "threads": 1, "log": "/dev/null"}
    command = [klayout, "-b", "-r", kit_tech() / "drc" / "ihp-sg13g2.drc"]
    for name, value in options.items():
        command += ["-rd", f"{name}={value}"]
    done = subprocess.run(list(map(str, command)), capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]

    found = flagged(report)
    assert sorted(rule for rule, _ in found) == ["M1.e", "M2.e"]
    markers = dict(found)
    ours = completed(CASES / "deck.gds")
    for rule, layer, space in (("M1.e", "metal1", 0.22), ("M2.e", "metal2", 0.24)):
        x0, y0, x1, y1, x2, y2, x3, y3 = markers[rule]
        assert x0 == x1 and x2 == x3
        assert space - abs(x0 - x2) == pytest.approx(float(ours[f"spacing_{layer}_worst_um"]), abs=1e-6)

    # Metal1 and Metal2 tie, and the first rule in order is reported
    x0, y0, x1, y1, x2, y2, x3, y3 = markers["M1.e"]
    centre = [(min(x0, x2) + max(x0, x2)) / 2, (min(y0, y1, y2, y3) + max(y0, y1, y2, y3)) / 2]
    assert [float(value) for value in ours["spacing_worst_at"].split()] == pytest.approx(centre)
