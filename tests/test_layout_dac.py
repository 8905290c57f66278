import gdstk
import pytest

from csar.layout import dac, layers
from csar.netlist import dac as topology

RIGHT = {"vp", "vn"}


# HELPERS

def _read(path):
    tops = gdstk.read_gds(str(path)).top_level()
    assert len(tops) == 1
    return tops[0]


def _layer(cell, key):
    return [p for p in cell.polygons if (p.layer, p.datatype) == key]


# GENERATED CELL

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    path = tmp_path_factory.mktemp("layout") / "dac.gds"
    size = dac.write(None, 8, 4.8, 4.8, path)
    return _read(path), size


def test_top_cell_is_dac(drawn):
    cell, (width, height) = drawn
    assert cell.name == "dac"
    (x0, y0), (x1, y1) = cell.bounding_box()
    assert (x0, y0) == pytest.approx((0, 0), abs=1e-6)
    assert (x1, y1) == pytest.approx((width, height), abs=1e-6)


def test_each_port_is_labelled_on_metal_at_its_edge(drawn):
    cell, (width, _) = drawn
    labels = {label.text: label for label in cell.labels}
    assert set(labels) == set(topology.ports(8))
    metals = {text: metal for metal, text in layers.TEXT_OF.items()}
    for port, label in labels.items():
        metal = metals[label.layer, label.texttype]
        shape = next((p for p in _layer(cell, metal) if p.contain(label.origin)), None)
        assert shape is not None, f"{port}'s label is off its metal"
        (x0, _), (x1, _) = shape.bounding_box()
        reach = x1 - width if port in RIGHT else x0
        assert reach == pytest.approx(0, abs=1e-6), f"{port} does not reach its edge"


def test_every_coordinate_is_on_the_grid(drawn):
    cell, _ = drawn
    grid = layers.GRID / 1000
    points = [point for polygon in cell.polygons for point in polygon.points]
    points += [label.origin for label in cell.labels]
    for x, y in points:
        assert abs(x / grid - round(x / grid)) < 1e-6 and abs(y / grid - round(y / grid)) < 1e-6, (x, y)


@pytest.mark.parametrize("bits", [8, 10])
def test_units_follow_the_bits(bits, tmp_path):
    bank, library = dac.build(bits=bits)
    cell = library.top_level()[0]
    active = [k for row in bank.grid for k in row if k is not None]
    assert len(active) == sum(topology.units(bits))
    for k, count in zip(range(bits - 1, -1, -1), topology.units(bits)):
        assert active.count(k) == count, k
    assert len(_layer(cell, layers.MIM)) == bank.sites * (len(bank.grid) + 2)


def test_binary_capacitors_share_the_centre():
    bank, _ = dac.build()
    rows, columns = len(bank.grid), len(bank.grid[0])
    for k in range(topology.SHARED + 1, 8):
        sites = [(r, c) for r in range(rows) for c in range(columns) if bank.grid[r][c] == k]
        assert sum(r for r, _ in sites) * 2 == (rows - 1) * len(sites), k
        assert sum(c for _, c in sites) * 2 == (columns - 1) * len(sites), k


def test_vp_and_vn_are_mirror_images():
    bank, _ = dac.build()
    wiring = bank.sheet.wiring

    # the two lines along the band have the same extent
    lines = {net: [box for layer, box in wiring[net] if layer == layers.METAL2 and box[2] - box[0] > 20000]
             for net in ("vp", "vn")}
    assert [(a, c) for a, _, c, _ in lines["vp"]] == [(a, c) for a, _, c, _ in lines["vn"]]

    # in every transmission gate, the vn strips mirror the vp strips about the centre of the chain
    for route in bank.routes:
        for polarity in "np":
            strips = {net: sorted(x for n, x, _, _, kind, pol in route["pins"] if n == net and pol == polarity)
                      for net in ("vp", "vn")}
            if not strips["vp"]:
                continue
            ends = [x for n, x, _, _, kind, pol in route["pins"]
                    if pol == polarity and n == f"t{route['slice'].k}" and kind == "diff"]
            ends = [x for x in ends if min(strips["vp"] + strips["vn"]) - 1000 < x < max(strips["vp"] + strips["vn"]) + 1000]
            centre = min(ends) + max(ends)
            assert sorted(centre - x for x in strips["vp"]) == strips["vn"], (route["slice"].k, polarity)


# BAD INPUT

def test_missing_size_group_is_named():
    sizes = dict(topology.DEFAULT_SIZES)
    del sizes["share"]
    with pytest.raises(ValueError, match="share"):
        dac.build(sizes)


def test_unknown_size_group_is_named():
    sizes = dict(topology.DEFAULT_SIZES, selector=(1e-6, 0.13e-6, 1))
    with pytest.raises(ValueError, match="selector"):
        dac.build(sizes)


@pytest.mark.parametrize("size", [(0, 0.13e-6, 1), (1e-6, -0.13e-6, 1), (1e-6, 0.13e-6, 0), (1e-6, 0.13e-6), "1u"])
def test_bad_size_is_named(size):
    with pytest.raises(ValueError, match="ground"):
        dac.build(dict(topology.DEFAULT_SIZES, ground=size))


@pytest.mark.parametrize("unit", [0, -4.8, "4.8", True])
def test_bad_unit_is_named(unit):
    with pytest.raises(ValueError, match="unit_w_um"):
        dac.build(unit_w_um=unit)
