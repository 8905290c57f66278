import gdstk
import pytest

from csar.layout import bootstrap, layers
from csar.netlist import track_hold as topology

UNITS = 7
EDGES = {"vin": "left", "vout": "right", "g": "top", "vdd": "top", "vss": "bottom"}
METAL = {"vin": layers.METAL2, "vout": layers.METAL2, "g": layers.METAL2, "vdd": layers.METAL1, "vss": layers.METAL1}


# HELPERS

def _read(path):
    tops = gdstk.read_gds(str(path)).top_level()
    assert len(tops) == 1
    return tops[0]


def _layer(cell, key):
    return [p for p in cell.polygons if (p.layer, p.datatype) == key]


def _gates(cell):
    return gdstk.boolean(_layer(cell, layers.GATPOLY), _layer(cell, layers.ACTIV), "and", precision=1e-3)


# GENERATED CELL

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    path = tmp_path_factory.mktemp("layout") / "bootstrap.gds"
    size = bootstrap.write(None, UNITS, path)
    return _read(path), size


def test_top_cell_is_bootstrap(drawn):
    cell, _ = drawn
    assert cell.name == "bootstrap"


def test_outline_starts_at_the_origin(drawn):
    cell, (width, height) = drawn
    (x0, y0), (x1, y1) = cell.bounding_box()
    assert (x0, y0) == pytest.approx((0, 0), abs=1e-6)
    assert (x1, y1) == pytest.approx((width, height), abs=1e-6)
    assert width <= 30 and height <= 30


def test_each_port_is_labelled_on_its_metal_at_its_edge(drawn):
    cell, (width, height) = drawn
    ports = bootstrap.port_positions(None, UNITS)
    labels = {label.text: label for label in cell.labels}
    assert set(labels) == set(topology.BOOTSTRAP_PORTS) == set(ports)
    for port, edge in EDGES.items():
        label, metal = labels[port], METAL[port]
        assert (label.layer, label.texttype) == layers.TEXT_OF[metal], port
        assert ports[port].layer == metal
        shape = next((p for p in _layer(cell, metal) if p.contain(label.origin)), None)
        assert shape is not None, f"{port}'s label is off its metal"
        (x0, y0), (x1, y1) = shape.bounding_box()
        reach = {"left": x0, "right": x1 - width, "top": y1 - height, "bottom": y0}[edge]
        assert reach == pytest.approx(0, abs=1e-6), f"{port} does not reach the {edge} edge"
        x, y = ports[port].x / 1000, ports[port].y / 1000
        assert x0 - 1e-6 <= x <= x1 + 1e-6 and y0 - 1e-6 <= y <= y1 + 1e-6, f"{port}'s position is off its metal"


@pytest.mark.parametrize("units", [1, 3, UNITS, 8, {"boot": 16}])
def test_boot_capacitor_has_the_units_asked(units, tmp_path):
    bootstrap.write(None, units, tmp_path / "bootstrap.gds")
    cell = _read(tmp_path / "bootstrap.gds")
    count = units["boot"] if isinstance(units, dict) else units
    assert len(_layer(cell, layers.MIM)) == count
    assert len(_layer(cell, bootstrap.TOPVIA1)) == 1


def test_hv_devices_carry_thick_gate_oxide(drawn):
    cell, _ = drawn
    sizes = bootstrap.resolve()
    thick = sum(sizes[d[6]][2] for d in topology.BOOTSTRAP_DEVICES if d[1] in ("hn", "hp"))
    thin = sum(sizes[d[6]][2] for d in topology.BOOTSTRAP_DEVICES if d[1] in ("n", "p"))
    gates, oxide = _gates(cell), _layer(cell, layers.THICKGATEOX)
    assert thick and len(gdstk.boolean(gates, oxide, "and", precision=1e-3)) == thick
    assert len(gdstk.boolean(gates, oxide, "not", precision=1e-3)) == thin


def test_every_coordinate_is_on_the_grid(drawn):
    cell, _ = drawn
    grid = layers.GRID / 1000
    points = [point for polygon in cell.polygons for point in polygon.points]
    points += [label.origin for label in cell.labels]
    for x, y in points:
        assert round(x / grid, 6) % 1 == 0 and round(y / grid, 6) % 1 == 0, (x, y)


# BAD INPUT

def test_missing_size_group_is_named():
    sizes = dict(topology.BOOTSTRAP_SIZES)
    del sizes["pass"]
    with pytest.raises(ValueError, match="pass"):
        bootstrap.build(sizes, UNITS)


@pytest.mark.parametrize("units", [0, -2, 2.5, True, "7", {"boot": 0}, {}])
def test_bad_unit_count_is_named(units):
    with pytest.raises(ValueError, match="boot"):
        bootstrap.build(None, units)
