import gdstk
import pytest

from csar.layout import cmim, hvmos, layers
from csar.layout.cmim import Cmim
from csar.layout.hvmos import HvMos
from csar.layout.route import Canvas, Place


# HELPERS

def _boxes(device, layer):
    return [box for key, box in device.shapes if key == layer]


def _inside(inner, outer, margin=0):
    return (inner[0] - outer[0] >= margin and inner[1] - outer[1] >= margin
            and outer[2] - inner[2] >= margin and outer[3] - inner[3] >= margin)


def _overlap(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def _pmos(**changes):
    args = dict(name="mb", polarity="p", w=1000, l=400, gates=["g"], diffs=["s", "d"], far_gate="g", body="boost")
    args.update(changes)
    return HvMos(**args)


# MIM CAPACITOR

def test_unit_draws_its_layers_only():
    unit = Cmim(4, 4)
    assert {layer for layer, _ in unit.shapes} == {layers.MIM, layers.VMIM, layers.METAL5, layers.TOPMETAL1}
    assert _boxes(unit, layers.MIM) == [(0, 0, 4000, 4000)]
    assert len(_boxes(unit, layers.VMIM)) == 9


def test_cuts_sit_inside_the_mim_and_the_top_plate():
    unit = Cmim(4, 4)
    mim, = _boxes(unit, layers.MIM)
    sheet, = _boxes(unit, layers.TOPMETAL1)
    for cut in _boxes(unit, layers.VMIM):
        assert cut[2] - cut[0] == cut[3] - cut[1] == cmim.VMIM
        assert _inside(cut, mim, cmim.MIM_ENC_VMIM)
        assert _inside(cut, sheet, cmim.TM1_ENC_VMIM)


def test_bottom_plate_encloses_every_mim():
    array = Cmim(4, 4, 2, 3)
    plate, = _boxes(array, layers.METAL5)
    for mim in _boxes(array, layers.MIM):
        assert _inside(mim, plate, cmim.M5_ENC_MIM)


@pytest.mark.parametrize("rows, columns", [(1, 1), (1, 2), (2, 2), (4, 4), (4, 8)])
def test_array_unit_count(rows, columns, tmp_path):
    array = Cmim(4, 4, rows, columns)
    assert array.count == rows * columns
    assert len(array.units) == rows * columns

    # units stay separate MIM shapes in the GDS
    canvas = Canvas()
    array.draw(canvas)
    canvas.write(tmp_path / "array.gds", "array")
    cell = gdstk.read_gds(str(tmp_path / "array.gds")).top_level()[0]
    mims = [p for p in cell.polygons if (p.layer, p.datatype) == layers.MIM]
    assert len(mims) == rows * columns
    assert len([p for p in cell.polygons if (p.layer, p.datatype) == layers.TOPMETAL1]) == 1
    assert len([p for p in cell.polygons if (p.layer, p.datatype) == layers.METAL5]) == 1


def test_units_keep_the_mim_space():
    array = Cmim(4, 4, 2, 2)
    mims = sorted(_boxes(array, layers.MIM))
    assert mims[2][0] - mims[0][2] == cmim.MIM_SP
    assert mims[1][1] - mims[0][3] == cmim.MIM_SP


def test_terminals_are_on_their_plates():
    array = Cmim(4, 4, 2, 4)
    top, bottom = array.terminals()
    assert top.layer == layers.TOPMETAL1 and bottom.layer == layers.METAL5
    assert top.box == _boxes(array, layers.TOPMETAL1)[0]
    assert _inside(bottom.box, _boxes(array, layers.METAL5)[0])
    assert not any(_overlap(bottom.box, mim) for mim in _boxes(array, layers.MIM))


def test_terminals_follow_the_placement():
    array = Cmim(4, 4)
    place = Place(dx=10000, dy=-5000, sy=-1)
    top, bottom = array.terminals(place)
    assert top.box == place.box(*array.top.box)
    assert bottom.box == place.box(*array.bottom.box)


def test_labels_land_on_their_plates():
    array = Cmim(4, 4, 1, 2)
    canvas = Canvas()
    array.draw(canvas)
    array.label(canvas, "ctop", "cbot")
    found = {text: (layer, x, y) for layer, text, x, y in canvas.labels}
    assert found["ctop"][0] == layers.TOPMETAL1_TEXT
    assert found["cbot"][0] == layers.METAL5_TEXT
    for text, terminal in (("ctop", array.top), ("cbot", array.bottom)):
        _, x, y = found[text]
        x0, y0, x1, y1 = terminal.box
        assert x0 <= x <= x1 and y0 <= y <= y1


def test_narrow_unit_keeps_the_top_metal_width():
    unit = Cmim(1.14, 1.145)
    sheet, = _boxes(unit, layers.TOPMETAL1)
    assert min(sheet[2] - sheet[0], sheet[3] - sheet[1]) >= cmim.TM1_W


def test_capacitance_and_schematic_line():
    assert Cmim(4, 4).capacitance() == pytest.approx(24.64)
    assert Cmim(4, 4, 4, 8).capacitance() == pytest.approx(32 * 24.64)
    assert Cmim(4, 4, 4, 8).instance("c1", "top", "bot") == "xc1 top bot cap_cmim w=4u l=4u m=32"
    assert Cmim(4, 4).instance("c1", "top", "bot") == "xc1 top bot cap_cmim w=4u l=4u"


@pytest.mark.parametrize("w, l, rows, columns", [(4, 4, 1, 1), (4, 4, 4, 8), (1.145, 1.14, 3, 1), (7.005, 2.5, 2, 3)])
def test_cap_on_the_grid(w, l, rows, columns):
    array = Cmim(w, l, rows, columns)
    for _, box in array.shapes:
        assert all(value % layers.GRID == 0 for value in box)
    for terminal in array.terminals():
        assert all(value % layers.GRID == 0 for value in terminal.box + terminal.centre())


@pytest.mark.parametrize("args, message", [
    ((0, 4), "w = 0 um is not positive"),
    ((4, -4), "l = -4 um is not positive"),
    ((4.002, 4), "w = 4.002 um is off the 5 nm grid"),
    ((1.1, 4), "w = 1.1 um is under the 1.14 um of MIM.a"),
    ((1.14, 1.14), "MIM.f"),
    ((80, 80), "MIM.g"),
    ((4, 4, 0, 1), "rows = 0"),
    ((4, 4, 1, 2.5), "columns = 2.5"),
    ((4, 4, 1, 2, 0.5), "space = 0.5 um is under the 0.6 um of MIM.b"),
])
def test_bad_cap_size_is_named(args, message):
    with pytest.raises(ValueError, match=message):
        Cmim(*args)


# THICK-OXIDE MOS

def test_hv_pmos_layers():
    device = _pmos()
    found = {layer for layer, _ in device.shapes}
    assert {layers.ACTIV, layers.GATPOLY, layers.CONT, layers.METAL1, layers.PSD, layers.NWELL,
            layers.THICKGATEOX} <= found
    assert device.model == "sg13_hv_pmos"


def test_hv_pmos_enclosures():
    device = _pmos(w=2000, l=500, gates=["g", "g"], diffs=["s", "d", "s"])
    well, = _boxes(device, layers.NWELL)
    oxide, = _boxes(device, layers.THICKGATEOX)
    implant, = _boxes(device, layers.PSD)
    row = (0, 0, device.width, device.w)
    assert _inside(row, well, hvmos.NW_ENC_P_HV)
    assert _inside(row, implant, hvmos.PSD_GATE_HV)
    assert _inside(row, oxide, hvmos.TGO_ENC_GATE)
    assert _inside(device.tie_box, well, hvmos.NW_ENC_NTIE_HV)
    assert not _overlap(device.tie_box, implant)


def test_fingers_have_the_drawn_length():
    device = _pmos(gates=["g", "g"], diffs=["s", "d", "s"])
    fingers = [box for box in _boxes(device, layers.GATPOLY) if box[1] < 0 < device.w < box[3]]
    assert len(fingers) == 2
    assert all(box[2] - box[0] == 400 for box in fingers)
    assert device.instance("m1", "d", "g", "s") == "xm1 d g s boost sg13_hv_pmos w=2u l=0.4u ng=2"


def test_well_tie_is_on_its_own_net():
    device = _pmos(body="boost", diffs=["vdd", "out"], rail_nets={"vdd"})
    body = [pin for pin in device.pins if pin.net == "boost"]
    assert len(body) == 1 and body[0].side == "far"
    x0, y0, x1, y1 = device.tie_box
    assert body[0].y == y0 and x0 <= body[0].x <= x1
    tie_metal = [box for box in _boxes(device, layers.METAL1) if box == device.tie_box]
    assert tie_metal
    # the source strip stays off the tie
    source = device.strip_x[0]
    assert not any(box[0] <= source <= box[2] and box[1] < y1 + 1 and box[3] > y1 - 1 and box != device.tie_box
                   for box in _boxes(device, layers.METAL1))


def test_body_diffusions_reach_the_tie():
    device = _pmos(body="boost", gates=["g", "g"], diffs=["boost", "d", "boost"])
    y1 = device.tie_box[3]
    for cx in (device.strip_x[0], device.strip_x[2]):
        assert any(box[0] < cx < box[2] and box[1] <= y1 and box[3] >= device.strip_bottom
                   for box in _boxes(device, layers.METAL1))


def test_hv_nmos_has_no_well():
    device = HvMos("mn", "n", 1000, 450, ["g"], ["s", "d"], "g", body="vss")
    found = {layer for layer, _ in device.shapes}
    assert layers.NWELL not in found and layers.THICKGATEOX in found
    implant, = _boxes(device, layers.PSD)
    assert implant[3] <= -hvmos.PSD_GATE_HV


def test_tie_widens_the_extents():
    device = _pmos()
    plain = _pmos(tie=False)
    assert device.extents()["activ"][0] < plain.extents()["activ"][0] == 0
    assert device.extents(True)["m1"] == tuple(-x for x in reversed(device.extents()["m1"]))


@pytest.mark.parametrize("changes", [{}, {"w": 300}, {"l": 1000, "gates": ["g"] * 3, "diffs": ["s", "d", "s", "d"]},
                                     {"polarity": "n", "l": 450}])
def test_hv_mos_on_the_grid(changes):
    device = _pmos(**changes)
    for _, box in device.shapes:
        assert all(value % layers.GRID == 0 for value in box)
    for pin in device.pins:
        assert pin.x % layers.GRID == 0 and pin.y % layers.GRID == 0


@pytest.mark.parametrize("changes, message", [
    ({"w": 0}, "w = 0 nm"),
    ({"w": -1000}, "w = -1000 nm"),
    ({"l": 402}, "l = 402 nm is no positive length on the 5 nm grid"),
    ({"w": 250}, "0.25 um wide is under the 0.3 um of sg13_hv_pmos"),
    ({"l": 350}, "l = 0.35 um is under the 0.4 um of Gat.a4"),
    ({"polarity": "n", "l": 400}, "l = 0.4 um is under the 0.45 um of Gat.a3"),
    ({"w": 20000}, "20 um wide reaches beyond LU.a"),
    ({"polarity": "x"}, "polarity"),
])
def test_bad_hv_mos_size_is_named(changes, message):
    with pytest.raises(ValueError, match=message):
        _pmos(**changes)
