import importlib.util
from pathlib import Path

import gdstk
import pytest

loader = importlib.util.spec_from_file_location("layout_checks", Path("benches/layout_checks.py"))
bench = importlib.util.module_from_spec(loader)
loader.loader.exec_module(bench)


def test_ports_of_an_extracted_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* extracted\n.subckt bootstrap vdd vss g\n+ vin vout\nX0 a b c d sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    assert bench.netlist_ports(path, "bootstrap") == {"vdd", "vss", "g", "vin", "vout"}
    with pytest.raises(bench.CheckError, match="no subcircuit track_hold"):
        bench.netlist_ports(path, "track_hold")
    with pytest.raises(bench.CheckError, match="cannot read"):
        bench.netlist_ports(tmp_path / "none.spice", "bootstrap")


def test_labels_of_the_top_cell(tmp_path):
    library = gdstk.Library()
    cell = library.new_cell("bootstrap")
    cell.add(gdstk.Label("VIN", (0, 0), layer=10, texttype=25), gdstk.Label("vout", (1, 0), layer=10, texttype=25))
    path = tmp_path / "bootstrap.gds"
    library.write_gds(str(path))
    assert bench.layout_labels(path, "bootstrap") == {"vin", "vout"}
    with pytest.raises(bench.CheckError, match="no top cell comparator"):
        bench.layout_labels(path, "comparator")


@pytest.mark.parametrize("argv", [[], ["nocell"], ["comparator", "bootstrap"]])
def test_one_known_cell_is_needed(argv):
    with pytest.raises(bench.CheckError, match="give one cell"):
        bench.main(argv)


def test_run_without_the_extraction_is_an_error(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(bench.CheckError, match="SIGNOFF_NETLIST"):
        bench.main(["bootstrap"])
