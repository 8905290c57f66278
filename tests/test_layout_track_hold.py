import gdstk
import pytest

from csar.layout import layers
from csar.layout import track_hold
from csar.netlist import track_hold as netlist

EDGE_UM = 1.0
LEFT = {"vinp", "vinn", "vcm", "vdd", "vss"}
RIGHT = {"vp", "vn"}


# HELPERS

def _stand_in():
    """A bootstrap of 20 x 10 um with its ports only, so that these tests do not follow its layout."""
    cell = gdstk.Cell("bootstrap")
    for layer, box in ((layers.METAL1, (0, 9.7, 20, 10)), (layers.METAL1, (0, 0, 20, 0.3)),
                       (layers.METAL2, (0, 3.8, 1, 4.2)), (layers.METAL2, (19, 4.8, 20, 5.2)),
                       (layers.METAL2, (6, 9, 6.4, 10))):
        cell.add(gdstk.rectangle(box[:2], box[2:], layer=layer[0], datatype=layer[1]))
    for text, metal, x, y in (("vdd", layers.METAL1, 10, 9.85), ("vss", layers.METAL1, 10, 0.15),
                              ("vin", layers.METAL2, 0.1, 4.0), ("vout", layers.METAL2, 19.9, 5.0),
                              ("g", layers.METAL2, 6.2, 9.9)):
        key = layers.TEXT_OF[metal]
        cell.add(gdstk.Label(text, (x, y), layer=key[0], texttype=key[1]))
    return cell


def _write(path, units=None):
    track_hold.write(None, units, None, None, path, boot=_stand_in())
    library = gdstk.read_gds(str(path))
    return next(cell for cell in library.top_level())


def _on_metal(cell, label):
    key = (label.layer, label.texttype)
    metal = next(m for m, text in layers.TEXT_OF.items() if text == key)
    return any(p.contain(label.origin) for p in cell.polygons if (p.layer, p.datatype) == metal)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return _write(tmp_path_factory.mktemp("track_hold") / "track_hold.gds")


# CELL

def test_top_cell_is_track_hold(drawn):
    assert drawn.name == "track_hold"


def test_bootstrap_is_placed_twice_once_mirrored(drawn):
    refs = [ref for ref in drawn.references if ref.cell.name == "bootstrap"]
    assert len(refs) == 2
    assert sorted(ref.x_reflection for ref in refs) == [False, True]


def test_each_port_is_labelled_on_metal_at_its_edge(drawn):
    (x0, y0), (x1, y1) = drawn.bounding_box()
    found = {label.text: label for label in drawn.labels}
    for port in netlist.TRACK_HOLD_PORTS:
        assert port in found, f"no label {port}"
        label = found[port]
        assert _on_metal(drawn, label), f"{port}'s label is off its metal"
        x, y = label.origin
        gap = x - x0 if port in LEFT else x1 - x if port in RIGHT else y1 - y
        assert gap < EDGE_UM, f"{port} is {gap:.2f} um from its edge"


def test_coordinates_are_on_the_grid(drawn):
    grid = layers.GRID / 1000
    for polygon in drawn.polygons:
        for x, y in polygon.points:
            assert abs(x / grid - round(x / grid)) < 1e-6 and abs(y / grid - round(y / grid)) < 1e-6


# CAPACITORS

@pytest.mark.parametrize("units", [{"sampling": 32, "cm": 16}, {"sampling": 20, "cm": 5}])
def test_unit_counts_follow_the_units(units, tmp_path):
    cell = _write(tmp_path / "track_hold.gds", units)
    layout = track_hold.TrackHold(None, units, _stand_in())
    assert layout.c1.count == len(layout.c1.units()) == units["sampling"]
    assert layout.c3.count == len(layout.c3.units()) == units["cm"]
    mims = [p for p in cell.polygons if (p.layer, p.datatype) == layers.MIM]
    assert len(mims) == 2 * (units["sampling"] + units["cm"])


# SYMMETRY

def test_vp_and_vn_are_mirror_images():
    layout, _ = track_hold.build(None, None, _stand_in())
    centre = layout.centre_y
    wiring = layout.sheet.wiring
    mirrored = sorted((layer, (a, 2 * centre - d, c, 2 * centre - b)) for layer, (a, b, c, d) in wiring["vp"])
    assert mirrored == sorted(wiring["vn"])
    assert sum(max(c - a, d - b) for _, (a, b, c, d) in wiring["vp"]) > 0


# SIZES

def test_missing_size_group_is_named():
    sizes = dict(netlist.TRACK_HOLD_SIZES)
    del sizes["tg_n"]
    with pytest.raises(ValueError, match="tg_n"):
        track_hold.TrackHold(sizes, None, _stand_in())


@pytest.mark.parametrize("units, group", [({"sampling": 0, "cm": 16}, "sampling"), ({"sampling": 32}, "cm"),
                                          ({"sampling": 32, "cm": 2.5}, "cm")])
def test_bad_unit_count_is_named(units, group):
    with pytest.raises(ValueError, match=group):
        track_hold.TrackHold(None, units, _stand_in())


def test_bootstrap_port_off_its_metal_is_refused():
    boot = _stand_in()
    boot.labels[2].origin = (5.0, 4.0)
    with pytest.raises(ValueError, match="vin"):
        track_hold.TrackHold(None, None, boot)


# WITH THE BOOTSTRAP LAYOUT

def test_real_bootstrap_is_referenced(tmp_path):
    pytest.importorskip("csar.layout.bootstrap")
    path = tmp_path / "track_hold.gds"
    track_hold.write(None, None, None, None, path)
    top = gdstk.read_gds(str(path)).top_level()
    assert [cell.name for cell in top] == ["track_hold"]
    assert sum(ref.cell.name == "bootstrap" for ref in top[0].references) == 2
