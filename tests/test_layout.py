import math
import subprocess
import sys

import gdstk
import pytest

from csar.layout import comparator, layers
from csar.netlist import comparator as netlist

# wide-line limits, um
METALS = {layers.METAL1: 0.3, layers.METAL2: 0.39, layers.METAL3: 0.39, layers.METAL4: 0.39, layers.METAL5: 0.39}


# HELPERS

def _read(path):
    library = gdstk.read_gds(str(path))
    tops = library.top_level()
    assert len(tops) == 1
    return tops[0]


def _layer(cell, key):
    return [p for p in cell.polygons if (p.layer, p.datatype) == key]


def _sizes(**changes):
    sizes = dict(netlist.DEFAULT_SIZES)
    sizes.update(changes)
    return sizes


# GENERATED CELL

@pytest.fixture(scope="module")
def default(tmp_path_factory):
    path = tmp_path_factory.mktemp("layout") / "comparator.gds"
    comparator.write(None, path)
    return _read(path)


def test_top_cell_is_comparator(default):
    assert default.name == "comparator"


def test_each_port_is_labelled_on_its_metal(default):
    by_text = {}
    for label in default.labels:
        by_text.setdefault(label.text, []).append(label)
    for port in netlist.ports():
        found = by_text.get(port, [])
        assert found, f"no label {port}"
        for label in found:
            key = (label.layer, label.texttype)
            assert key in layers.LABEL_LAYERS, f"{port} is labelled on {key}"
            metal = next(m for m, text in layers.TEXT_OF.items() if text == key)
            assert any(p.contain(label.origin) for p in _layer(default, metal)), f"{port}'s label is off its metal"


def test_ports_sit_at_the_edges(default):
    (x0, y0), (x1, y1) = default.bounding_box()
    for label in default.labels:
        x, y = label.origin
        assert min(x - x0, x1 - x, y - y0, y1 - y) < 1.0, f"{label.text} is {x:.2f}, {y:.2f} inside the cell"


def test_gate_fingers_match_the_devices(default):
    poly, activ = _layer(default, layers.GATPOLY), _layer(default, layers.ACTIV)
    gates = gdstk.boolean(poly, activ, "and", precision=1e-3)
    sizes = comparator.resolve(None)
    fingers = sum(sizes[device[6]][2] for device in netlist.devices())
    drawn = comparator.Comparator(None)
    assert drawn.gate_fingers() == (fingers, drawn.dummies)
    assert drawn.dummies == 2 * len(drawn.pair_rows)
    assert len(gates) == fingers + drawn.dummies


# SIZES

@pytest.mark.parametrize("fingers", [1, 2, 3, 5, 9, 14, 30])
def test_any_input_finger_count_keeps_the_halves_equal(fingers):
    w, l, _ = netlist.DEFAULT_SIZES["input"]
    drawn = comparator.Comparator({"input": (2e-6 * fingers, l, fingers)})
    count = {"inp": 0, "inn": 0}
    for row in drawn.pair_rows:
        mos = row.items[0][0]
        for k, gate in enumerate(mos.gates):
            if k not in mos.dummies:
                count[gate] += 1
    assert count == {"inp": fingers, "inn": fingers}


def test_larger_input_pair_gives_wider_rows(tmp_path):
    w, l, n = netlist.DEFAULT_SIZES["input"]
    base = comparator.write(None, tmp_path / "base.gds")
    more = comparator.write({"input": (2 * w, l, 2 * n)}, tmp_path / "more.gds")
    longer = comparator.write({"input": (w, 1.5 * l, n)}, tmp_path / "longer.gds")
    assert more[0] >= base[0] and longer[0] >= base[0]
    assert _read(tmp_path / "more.gds").bounding_box()[1][0] == pytest.approx(more[0])

    def span(sizes):
        rows = comparator.Comparator(sizes).pair_rows
        return sum(row.extents()["activ"][1] - row.extents()["activ"][0] for row in rows)

    assert span({"input": (2 * w, l, 2 * n)}) > span(None)
    assert span({"input": (w, 1.5 * l, n)}) > span(None)


def test_default_area_is_compact():
    width, height = comparator.build(None)[0].size_um
    assert width * height < 2000


def test_ready_and_clock_nets_stay_on_the_centre_line():
    drawn = comparator.Comparator(None)
    for row, names in ((drawn.n_row, {"mrn1+mrn2", "mt1", "mcn"}), (drawn.p_row, {"mrp1+mrp2", "mt2", "mcp"})):
        inner = sorted(row.items, key=lambda item: abs(item[1]))[:len(names)]
        assert {m.name for m, _, _ in inner} == names
    assert drawn.spine["clk"] == [0]
    assert all(len(drawn.spine[net]) == 1 for net in ("ready", "clkb"))
    logic = [index for index, (_, row) in enumerate(drawn.halves) if row in (drawn.n_row, drawn.p_row)]
    for index in logic:
        for intervals, _, _ in drawn.tracks[index].values():
            for (net, _), (x0, x1) in intervals.items():
                if net in ("ready", "clkb"):
                    assert x1 - x0 < 8000, f"{net} runs {x1 - x0} nm in {drawn.halves[index][1].name}"


def test_missing_size_group_is_named():
    with pytest.raises(ValueError, match="hold"):
        comparator.write({"hold": None}, "/nonexistent/never.gds")


def test_group_missing_from_defaults_is_named(monkeypatch):
    monkeypatch.setattr(netlist, "DEFAULT_SIZES", {k: v for k, v in netlist.DEFAULT_SIZES.items() if k != "buf_p"})
    with pytest.raises(ValueError, match="buf_p"):
        comparator.resolve(None)


@pytest.mark.parametrize("width", [0.0, -1e-6])
def test_non_positive_width_is_named(width):
    with pytest.raises(ValueError, match="latch_n"):
        comparator.resolve({"latch_n": (width, 0.5e-6, 1)})


def test_unknown_group_and_off_grid_size_are_refused():
    with pytest.raises(ValueError, match="latch_x"):
        comparator.resolve({"latch_x": (1e-6, 0.5e-6, 1)})
    with pytest.raises(ValueError, match="reset"):
        comparator.resolve({"reset": (1e-6, 0.1337e-6, 1)})


# DESIGN RULES

def test_no_metal_is_wide(default):
    # As in the DRC deck, a line is wide when something survives shrinking it by half the limit.
    for metal, limit in METALS.items():
        shapes = _layer(default, metal)
        if shapes:
            assert not gdstk.offset(shapes, -(limit / 2 + 0.0005), join="miter", precision=1e-4, use_union=True), metal


# point to polygon distance, 0 inside
def _distance(point, polygon):
    x, y = point
    best = math.inf
    points = polygon.points
    for (ax, ay), (bx, by) in zip(points, list(points[1:]) + [points[0]]):
        dx, dy = bx - ax, by - ay
        t = max(0.0, min(1.0, ((x - ax) * dx + (y - ay) * dy) / (dx * dx + dy * dy)))
        best = min(best, math.hypot(ax + t * dx - x, ay + t * dy - y))
    return 0.0 if polygon.contain(point) else best


def test_every_n_plus_area_is_near_a_substrate_tie(default):
    activ, psd, nwell = (_layer(default, key) for key in (layers.ACTIV, layers.PSD, layers.NWELL))
    outside = gdstk.boolean(activ, nwell, "not", precision=1e-3)
    n_plus = gdstk.boolean(outside, psd, "not", precision=1e-3)
    ties = gdstk.boolean(outside, psd, "and", precision=1e-3)
    assert n_plus and ties
    for area in n_plus:
        for corner in area.points:
            assert min(_distance(corner, tie) for tie in ties) <= layers.LU_DIST / 1000


def test_pmos_sit_in_an_nwell_with_a_well_tie(default):
    activ, poly, psd, nwell = (_layer(default, key) for key in (layers.ACTIV, layers.GATPOLY, layers.PSD, layers.NWELL))
    p_gates = gdstk.boolean(gdstk.boolean(activ, poly, "and", precision=1e-3), psd, "and", precision=1e-3)
    p_fingers = sum(netlist.DEFAULT_SIZES[d[6]][2] for d in netlist.devices() if d[1] == "p")
    assert len(p_gates) == p_fingers
    assert not gdstk.boolean(p_gates, nwell, "not", precision=1e-3)
    well_ties = gdstk.boolean(gdstk.boolean(activ, psd, "not", precision=1e-3), nwell, "and", precision=1e-3)
    assert well_ties
    assert not gdstk.boolean(well_ties, poly, "and", precision=1e-3)


# COMMAND LINE

def test_command_line_writes_the_default(tmp_path):
    out = tmp_path / "cli.gds"
    done = subprocess.run([sys.executable, "-m", "csar.layout.comparator", str(out)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert _read(out).name == "comparator"
    assert "um2" in done.stdout


# DEVICES AND TIES

@pytest.mark.parametrize("polarity, w, l, nf", [("n", 300, 130, 1), ("p", 2000, 500, 4), ("n", 1000, 3000, 3),
                                                ("n", 150, 130, 1), ("p", 200, 130, 2)])
def test_a_lone_device_has_its_fingers_contacts_and_pins(polarity, w, l, nf):
    from csar.layout.mos import Mos
    from csar.layout.route import Canvas, Place

    supply = {"n": "vss", "p": "vdd"}[polarity]
    device = Mos("m", polarity, w, l, ["g"] * nf, [supply if k % 2 == 0 else "d" for k in range(nf + 1)], "g",
                 rail_nets={supply})
    canvas = Canvas()
    device.draw(canvas, Place())
    gates = gdstk.boolean([gdstk.rectangle(b[:2], b[2:]) for b in canvas.shapes[layers.GATPOLY]],
                          [gdstk.rectangle(b[:2], b[2:]) for b in canvas.shapes[layers.ACTIV]], "and")
    assert len(gates) == nf
    assert all(abs(gate.area() - w * l) < 1 for gate in gates)
    assert {pin.net for pin in device.pins} == {supply, "d", "g"}
    assert (layers.PSD in canvas.shapes) == (polarity == "p")
    cuts = canvas.shapes[layers.CONT]
    assert all(x1 - x0 == y1 - y0 == layers.CNT for x0, y0, x1, y1 in cuts)
    for i, a in enumerate(cuts):
        for b in cuts[i + 1:]:
            assert max(b[0] - a[2], a[0] - b[2], b[1] - a[3], a[1] - b[3]) >= layers.CNT_SP


def test_a_tie_ring_keeps_its_contacts_apart():
    from csar.layout import tap
    from csar.layout.route import Canvas

    canvas = Canvas()
    tap.ring(canvas, "p", 0, 0, 10000, 6000)
    cuts = canvas.shapes[layers.CONT]
    assert len(cuts) > 20
    for i, a in enumerate(cuts):
        for b in cuts[i + 1:]:
            assert max(b[0] - a[2], a[0] - b[2], b[1] - a[3], a[1] - b[3]) >= layers.CNT_SP


# TRIM ARRAY

def _trim_sizes(elements):
    sizes = {group: value for group, value in netlist.DEFAULT_SIZES.items() if not group.startswith("trim_")}
    sizes.update(netlist.trim_sizes(elements))
    return sizes


def test_trim_ports_are_labelled_on_metal_at_the_left_edge(default):
    (x0, _), _ = default.bounding_box()
    labels = {label.text: label for label in default.labels}
    for port in netlist.trim_ports(netlist.DEFAULT_TRIM_ELEMENTS):
        label = labels[port]
        metal = next(m for m, text in layers.TEXT_OF.items() if text == (label.layer, label.texttype))
        assert any(p.contain(label.origin) for p in _layer(default, metal)), port
        assert label.origin[0] - x0 < 0.5, f"{port} is not at the left edge"


def test_fn_and_fp_carry_the_same_trim_gate_area():
    caps = comparator.Comparator(None).trim_caps
    assert caps.gate_area("fn") == caps.gate_area("fp") > 0
    for fn_a, fn_b, fp_a, fp_b in caps.rows:
        for left, right in ((fn_a, fp_a), (fn_b, fp_b)):
            assert (left.w, left.l, len(left.gates)) == (right.w, right.l, len(right.gates))
            assert left.gates[0] == "fn" and right.gates[0] == "fp"


def _gates_in_band(cell, y0, y1):
    band = gdstk.rectangle((-1000, y0 / 1000), (1000, y1 / 1000))
    poly, activ = _layer(cell, layers.GATPOLY), _layer(cell, layers.ACTIV)
    return gdstk.boolean(gdstk.boolean(poly, activ, "and", precision=1e-3), band, "and", precision=1e-3)


def test_trim_gate_area_is_drawn_the_same_on_both_halves(default):
    drawn = comparator.Comparator(None)
    drawn.draw()
    shift = -drawn.x0 / 1000
    y0, y1 = (y - drawn.bottom for y in drawn.trim_row.activ_span())
    gates = _gates_in_band(default, y0, y1)
    left = sum(g.area() for g in gates if g.bounding_box()[1][0] <= shift)
    right = sum(g.area() for g in gates if g.bounding_box()[0][0] >= shift)
    assert left == pytest.approx(right, abs=1e-6) and left > 0


def test_top_trim_element_is_two_equal_copies(default):
    elements = netlist.DEFAULT_TRIM_ELEMENTS
    top = elements - 1
    names = {device[0] for device in netlist.devices(elements)}
    assert {f"mcan{top}a", f"mcan{top}b", f"mcap{top}a", f"mcap{top}b"} <= names
    drawn = comparator.Comparator(None)
    drawn.draw()
    caps = drawn.trim_caps
    row = caps.rows[-1]
    assert all(len(mos.gates) == 2 for mos in row)

    # both copies drawn, with the gate area of one copy each
    w, l, _ = comparator.resolve(None)[f"trim_a{top}"]
    b, _, _ = comparator.resolve(None)["trim_b"]
    y0 = drawn.trim_row.y_far + caps.row_y[-1] - drawn.bottom
    gates = _gates_in_band(default, y0, y0 + max(w, b))
    shift = -drawn.x0 / 1000
    wide = [g for g in gates if g.area() == pytest.approx(w * l / 1e6, abs=1e-6)]
    assert len(wide) == 4
    assert sum(1 for g in wide if g.bounding_box()[1][0] <= shift) == 2


def test_missing_trim_group_is_named(monkeypatch):
    with pytest.raises(ValueError, match="trim_n3"):
        comparator.resolve({"trim_n3": None})
    monkeypatch.setattr(netlist, "DEFAULT_SIZES", {k: v for k, v in netlist.DEFAULT_SIZES.items() if k != "trim_b"})
    with pytest.raises(ValueError, match="trim_b"):
        comparator.resolve(None)


def test_narrow_and_bad_trim_sizes_are_named():
    with pytest.raises(ValueError, match="trim_p2"):
        comparator.resolve({"trim_p2": (0.1e-6, 0.13e-6, 1)})
    with pytest.raises(ValueError, match="trim_a5"):
        comparator.resolve(dict(_trim_sizes(9), trim_a5=(-1e-6, 0.25e-6, 1)))


@pytest.mark.parametrize("elements", [1, 4, 12])
def test_other_trim_counts_draw(elements, tmp_path):
    sizes = _trim_sizes(elements)
    comparator.write(sizes, tmp_path / "trim.gds")
    cell = _read(tmp_path / "trim.gds")
    texts = {label.text for label in cell.labels}
    assert texts == set(netlist.ports(elements))
    gates = gdstk.boolean(_layer(cell, layers.GATPOLY), _layer(cell, layers.ACTIV), "and", precision=1e-3)
    drawn = comparator.Comparator(sizes)
    fingers = sum(comparator.resolve(sizes)[device[6]][2] for device in netlist.devices(elements))
    assert len(gates) == fingers + drawn.dummies


def test_sizes_that_move_still_draw(tmp_path):
    # widths land on a 10 nm grid, as sizing writes them
    sizes = {group: (round(w * 1.3, 8), l, n) for group, (w, l, n) in netlist.DEFAULT_SIZES.items()}
    sizes["buf_n"] = netlist.DEFAULT_SIZES["buf_n"]
    width, height = comparator.write(sizes, tmp_path / "moved.gds")
    assert width * height > 0


# EXTRACTED CAPACITANCE

def test_net_capacitance_sums_every_capacitor_on_the_net(tmp_path):
    from csar.layout import parasitics

    text = "\n".join([
        "* comparator, extracted by Magic",
        ".subckt comparator vdd vss",
        "X0 fn inp tail vss sg13_lv_nmos w=1u l=1u",
        "Cw0 fn vss 1.5e-15",
        "Cw1 tb0 fn 0.25f",
        "Cw2 fn",
        "+ fp 500a",
        "Cw3 fp vss 2e-15",
        "Cw4 fn fn 1e-15",
        ".ends comparator",
    ])
    assert parasitics.net_capacitance(text, "fn") == pytest.approx({"vss": 1.5e-15, "tb0": 0.25e-15, "fp": 0.5e-15})
    assert parasitics.total_fF(text, "fn") == pytest.approx(2.25)
    assert parasitics.total_fF(text, "fp") == pytest.approx(2.5)
    path = tmp_path / "extracted.spice"
    path.write_text(text)
    assert parasitics.report(path, ["fn"]).split() == ["fn", "2.25", "fF"]
