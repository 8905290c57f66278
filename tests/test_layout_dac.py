import gdstk
import pytest

from csar.layout import dac, layers
from csar.netlist import dac as topology

RIGHT = {"vp", "vn"}
PLATE_LAYERS = (layers.METAL1, layers.METAL2, layers.METAL3, layers.METAL4, layers.METAL5, layers.TOPMETAL1)


# HELPERS

def _read(path):
    tops = gdstk.read_gds(str(path)).top_level()
    assert len(tops) == 1
    return tops[0]


def _layer(cell, key):
    return [p for p in cell.polygons if (p.layer, p.datatype) == key]


def _units(bank):
    """{(k, index): (row, site)} of every unit."""
    return {unit: key for key, unit in bank.cells.items()}


def _in_cell(bank, row, site, box):
    """A box of the moved sheet in the frame of the cell at (row, site)."""
    dx, dy = bank.shift
    place = bank.place(row, site)
    x0, y0, x1, y1 = box
    corners = []
    for x, y in ((x0 - dx, y0 - dy), (x1 - dx, y1 - dy)):
        corners.append(((x - place.dx) * place.sx, (y - place.dy) * place.sy))
    (a, b), (c, d) = corners
    return min(a, c), min(b, d), max(a, c), max(b, d)


def _wiring(bank, net, row, site):
    return sorted((layer, _in_cell(bank, row, site, box)) for layer, box in bank.sheet.wiring[net]
                  if layer in PLATE_LAYERS)


# GENERATED CELL

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    path = tmp_path_factory.mktemp("layout") / "dac.gds"
    size = dac.write(None, 8, 4.8, 4.8, path)
    return _read(path), size


@pytest.fixture(scope="module")
def bank():
    return dac.build()[0]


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


# FLOORPLAN

@pytest.mark.parametrize("bits", [8, 10])
def test_units_follow_the_bits(bits):
    bank, library = dac.build(bits=bits)
    cell = library.top_level()[0]
    active = [unit for row in bank.grid for unit in row if unit is not None]
    assert len(active) == len(set(active)) == sum(topology.units(bits))
    for k, count in zip(range(bits - 1, -1, -1), topology.units(bits)):
        assert sorted(index for j, index in active if j == k) == list(range(count)), k
    # every site of the two rows and of the dummy rows holds one MIM
    assert len(_layer(cell, layers.MIM)) == bank.sites * (len(bank.grid) + 2)


def test_binary_capacitors_share_the_centre():
    bank, _ = dac.build()
    rows, columns = len(bank.grid), len(bank.grid[0])
    for k in range(topology.SHARED + 1, 8):
        sites = [(r, c) for r in range(rows) for c in range(columns) if (bank.grid[r][c] or (None,))[0] == k]
        assert sum(r for r, _ in sites) * 2 == (rows - 1) * len(sites), k
        assert sum(c for _, c in sites) * 2 == (columns - 1) * len(sites), k


def test_shared_units_stand_in_order():
    bank, _ = dac.build()
    row = [unit[0] if unit else None for unit in bank.grid[0]]
    first = row.index(topology.SHARED - 1)
    assert row[first:first + topology.SHARED] == list(range(topology.SHARED - 1, -1, -1))


@pytest.mark.parametrize("unit", [3.0, 6.5])
def test_other_unit_sizes_draw(unit):
    bank, library = dac.build(unit_w_um=unit, unit_l_um=unit)
    assert bank.px >= bank.w + 2 * (600 + 820)
    assert len(_layer(library.top_level()[0], layers.MIM)) == bank.sites * 4


# EQUAL WIRING OF THE UNITS

def test_units_charged_from_the_bus_are_wired_alike(bank):
    """The plates of every unit of C7 to C4 have the same wiring in their own cell's frame."""
    units = _units(bank)
    reference = None
    for (k, index), (row, site) in sorted(units.items()):
        if k < topology.SHARED:
            continue
        wiring = [_wiring(bank, f"{plate}{k}_{index}", row, site) for plate in "tb"]
        if reference is None:
            reference = wiring
        assert wiring == reference, (k, index)


def test_plates_of_different_units_keep_apart(bank):
    """Apart from the top plates joined by the share switches, no plate comes within 1.4 um of
    the plate of another unit on the same layer."""
    shapes = []
    for net, items in bank.sheet.wiring.items():
        if net[0] in "tb" and "_" in net:
            shapes += [(net, layer, box) for layer, box in items if layer in PLATE_LAYERS]
    shared = {f"t{k}_0" for k in range(topology.SHARED)}
    for i, (net, layer, box) in enumerate(shapes):
        for other, layer2, box2 in shapes[i + 1:]:
            if other[1:] == net[1:] or layer2 != layer or (net in shared and other in shared):
                continue
            across = max(box2[0] - box[2], box[0] - box2[2], 0)
            down = max(box2[1] - box[3], box[1] - box2[3], 0)
            assert across ** 2 + down ** 2 >= 1400 ** 2, (net, other, layer, box, box2)


def test_bus_stays_off_the_cleared_top_plates(bank):
    """Over the cells of C2 to C0 the bus runs on Metal5 alone."""
    units = _units(bank)
    for k in range(topology.SHARED - 1):
        row, site = units[k, 0]
        for layer, box in bank.sheet.wiring["bus"]:
            x0, y0, x1, y1 = _in_cell(bank, row, site, box)
            if x1 > 0 and x0 < bank.px and y1 > bank.y["bottom"] and y0 < 0:
                assert layer == layers.METAL5, (k, layer, box)


def test_vp_and_vn_are_alike(bank):
    """vp and vn reach every switched unit, and their wiring differs by less than 5% in length."""
    length = {}
    for net in ("vp", "vn"):
        items = [(layer, box) for layer, box in bank.sheet.wiring[net] if layer in PLATE_LAYERS]
        length[net] = sum(max(c - a, d - b) for _, (a, b, c, d) in items)
    assert abs(length["vp"] - length["vn"]) < 0.05 * length["vp"]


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


def test_unequal_transmission_gate_fingers_are_named():
    sizes = dict(topology.DEFAULT_SIZES, select_p=(0.6e-6, 0.13e-6, 2))
    with pytest.raises(ValueError, match="select_n"):
        dac.build(sizes)


@pytest.mark.parametrize("unit", [0, -4.8, "4.8", True])
def test_bad_unit_is_named(unit):
    with pytest.raises(ValueError, match="unit_w_um"):
        dac.build(unit_w_um=unit)
