import json
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from csar.netlist import track_hold as netlist

from . import layers as L
from . import tap
from .cmim import M5_ENC_MIM, TM1_W, Cmim
from .mos import STRIP, Mos
from .route import Canvas, Place, snap, snap_down

TOPVIA1 = (125, 0)
METALS = [L.METAL1, L.METAL2, L.METAL3, L.METAL4, L.METAL5, L.TOPMETAL1]
CUTS = [L.VIA1, L.VIA2, L.VIA3, L.VIA4, TOPVIA1]
SUPPLY = {"n": "vss", "p": "vdd"}
MIN_W = L.ACT_W

# ROUTING (nm)
# Metal2 tracks and Metal3 lines stay 0.2 um wide, to keep clear of the wide-metal spacings.
TRACK = L.MN_W
TRACK_PITCH = TRACK + L.MN_SP                   # 0.41 um
LINE = L.MN_W
LINE_PITCH = 420
VIA_REACH = L.VIA // 2 + L.MN_END               # line end beyond a via centre
TRACK_MIN = 800                                 # Metal2 area 0.16 um2 at 0.2 um wide
HALF_SEP = L.M1_SP + 70                         # between the two halves of a channel
PAD = 380                                       # Metal1 to Metal4 pad at a via stack
ISLAND = 620                                    # Metal5 under a TopVia1 (TV1.c)
TV1 = 420                                       # TV1.a
TV1_TM1 = 420                                   # TV1.d
TAB = TM1_W                                     # TopMetal1 tab across
WIDE_SP = 300                                   # beside a plate wider than 0.39 um (Mn.e is 0.24)
TM1_SP = 1640                                   # TM1.b
TM1_MIM_SP = 600                                # MIM.e
STRAP = 200                                     # Metal1 strap to a bootstrap rail

# FLOORPLAN (nm)
EDGE = 600                                      # left edge to the first bundle line
# The bundle lines and the corridor tracks run long and side by side, so each keeps an empty
# lane on either side to cut the coupling between control lines and into the inputs.
BUNDLE_PITCH = 2 * LINE_PITCH
CORRIDOR_PITCH = 2 * TRACK_PITCH
QUIET = {"vp", "a", "b"}                        # lines that keep an empty lane on either side
BUNDLE_CLEAR = 800                              # last bundle line to the bootstrap
BOOT_CLEAR = 800                                # bootstrap to the vp stack
STRIP_GAP = 1000                                # centre strip to the bootstrap
CORRIDOR_CLEAR = 1000                           # bootstrap and plate tops to the first corridor track
RAIL_CLEAR = 600                                # last corridor track to the vss rail centre
G_RISE = 400                                    # bootstrap top to the via on the g stub
BLOCK_GAP = 1000
ROOM = 2000                                     # Metal3 lines may stand this far beyond a block's devices
PLATE_GAP = 1900                                # MIM to MIM between plates on other nets (M5.f 0.6 um)
COLUMNS = 8

DEVICE_GAP = {("activ", "activ"): L.ACT_SP + 20, ("m1", "m1"): L.M1_SP + 20, ("poly", "poly"): L.GAT_SP + 20,
              ("poly", "activ"): L.GAT_ACT + 20, ("activ", "poly"): L.GAT_ACT + 20}

DEVICES = {d[0]: dict(zip(("name", "kind", "d", "g", "s", "b", "group"), d)) for d in netlist.TRACK_HOLD_DEVICES}
UNIT_GROUPS = sorted({c[3] for c in netlist.TRACK_HOLD_CAPACITORS})

# Rails of the cell, the nets that the capacitors and the bootstraps fix, and the renaming that
# draws the upper half's side blocks again, mirrored, below the centre line.
SUPPLIES = {"vdd", "vss"}
FIXED = {"vp", "vn", "a", "b", "c3", "c4"}
SIDE_N = {"vp": "vn", "vinp": "vinn"}
PLATE_N = {"c3": "c4", "vinp": "vinn"}
INPUTS = [p for p in netlist.TRACK_HOLD_PORTS if p not in SUPPLIES | FIXED | {"vinp", "vinn", "vcm"}]
LEFT_PORTS = ["vcm", "vinp", "vinn"]


# SIZES

def resolve(sizes=None):
    """Sizes as {group: (w per finger, l, fingers)} in nm. None takes the netlist's defaults."""
    given = netlist.TRACK_HOLD_SIZES if sizes is None else sizes
    groups = sorted({dev["group"] for dev in DEVICES.values()})
    unknown = sorted(set(given) - set(groups))
    if unknown:
        raise ValueError(f"unknown size group(s) {', '.join(unknown)}")
    out = {}
    for group in groups:
        value = given.get(group)
        if value is None:
            raise ValueError(f"size group {group!r} is missing")
        try:
            w, l, fingers = value
        except (TypeError, ValueError):
            raise ValueError(f"size group {group!r}: expected (w, l, fingers), got {value!r}") from None
        if not w > 0:
            raise ValueError(f"size group {group!r}: width {w!r} is not positive")
        if not l > 0:
            raise ValueError(f"size group {group!r}: length {l!r} is not positive")
        if int(fingers) != fingers or fingers < 1:
            raise ValueError(f"size group {group!r}: fingers {fingers!r} is not a positive integer")
        fingers = int(fingers)
        w_nm, l_nm = w / fingers * 1e9, l * 1e9
        out[group] = (snap(w_nm), snap(l_nm), fingers)
        for what, exact, drawn in (("width per finger", w_nm, out[group][0]), ("length", l_nm, out[group][1])):
            if abs(drawn - exact) > 0.005 * exact:
                raise ValueError(f"size group {group!r}: {what} {exact / 1000:g} um is off the {L.GRID} nm grid "
                                 f"by more than 0.5%")
        if out[group][0] < MIN_W:
            raise ValueError(f"size group {group!r}: {out[group][0] / 1000:g} um a finger is under 0.15 um")
    return out


def unit_counts(units=None):
    """Units of each capacitor group. None takes the netlist's defaults."""
    given = netlist.DEFAULT_UNITS if units is None else units
    out = {}
    for group in UNIT_GROUPS:
        value = given.get(group)
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise ValueError(f"unit count {group!r} must be a positive integer, got {value!r}")
        out[group] = value
    return out


# CANVAS

class Sheet(Canvas):
    """A canvas that also keeps the routing of each net, for the symmetry checks."""

    def __init__(self):
        super().__init__()
        self.wiring = defaultdict(list)

    def rect(self, layer, x0, y0, x1, y1, place=None, net=None):
        if place is not None:
            x0, y0, x1, y1 = place.box(x0, y0, x1, y1)
        super().rect(layer, x0, y0, x1, y1)
        if net:
            self.wiring[net].append((layer, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))


class Moved:
    """Draws into a sheet with y' = sy * y + dy and the nets renamed."""

    def __init__(self, sheet, sy=1, dy=0, names=None):
        self.sheet, self.sy, self.dy, self.names = sheet, sy, dy, names or {}

    def y(self, y):
        return self.sy * y + self.dy

    def local(self, y):
        return (y - self.dy) * self.sy

    def rect(self, layer, x0, y0, x1, y1, place=None, net=None):
        if place is not None:
            x0, y0, x1, y1 = place.box(x0, y0, x1, y1)
        self.sheet.rect(layer, x0, self.y(y0), x1, self.y(y1), net=self.names.get(net, net))

    def label(self, metal, text, x, y):
        self.sheet.label(metal, self.names.get(text, text), x, self.y(y))


def cut(canvas, layer, x, y, net=None):
    size = TV1 if layer == TOPVIA1 else L.VIA
    h = size // 2
    canvas.rect(layer, x - h, y - h, x - h + size, y - h + size, net=net)


def square(canvas, layer, x, y, size, net=None):
    h = size // 2
    canvas.rect(layer, x - h, y - h, x + h, y + h, net=net)


# BOOTSTRAP PORTS

@dataclass
class Port:
    net: str
    layer: tuple
    x: int          # label, nm
    y: int
    polygon: object


def _nm(value):
    return int(round(value * 1000))


def boot_ports(cell):
    """The labelled ports of the bootstrap cell and the metal under each label."""
    found = {}
    for label in cell.get_labels():
        key = (label.layer, label.texttype)
        metal = next((m for m, text in L.TEXT_OF.items() if text == key), None)
        if metal is None or label.text not in netlist.BOOTSTRAP_PORTS or label.text in found:
            continue
        x, y = label.origin
        for polygon in cell.get_polygons(layer=metal[0], datatype=metal[1]):
            (a, b), (c, d) = polygon.bounding_box()
            if a - 1e-3 <= x <= c + 1e-3 and b - 1e-3 <= y <= d + 1e-3 and (
                    polygon.contain((x, y)) or any(polygon.contain((x + dx, y + dy))
                                                   for dx in (-2e-3, 2e-3) for dy in (-2e-3, 2e-3))):
                found[label.text] = Port(label.text, metal, _nm(x), _nm(y), polygon)
                break
    missing = [port for port in netlist.BOOTSTRAP_PORTS if port not in found]
    if missing:
        raise ValueError(f"the bootstrap cell has no labelled metal for {', '.join(missing)}")
    return found


def _covered(polygon, box):
    """True when the box (nm) lies inside the polygon (um)."""
    x0, y0, x1, y1 = (v / 1000 for v in box)
    rest = gdstk.boolean(gdstk.rectangle((x0, y0), (x1, y1)), polygon, "not", precision=1e-4)
    return sum(abs(p.area()) for p in rest) < 1e-6


def layer_extent(cell, layer):
    boxes = [p.bounding_box() for p in cell.get_polygons(layer=layer[0], datatype=layer[1])]
    if not boxes:
        return None
    return (_nm(min(b[0][0] for b in boxes)), _nm(min(b[0][1] for b in boxes)),
            _nm(max(b[1][0] for b in boxes)), _nm(max(b[1][1] for b in boxes)))


def bootstrap_cell(boot_sizes=None, boot_units=None, unit=None):
    """The bootstrap cell from csar.layout.bootstrap."""
    try:
        from . import bootstrap
    except ImportError:
        raise ValueError("csar.layout.bootstrap is missing: pass the bootstrap cell as boot") from None
    made = bootstrap.build(boot_sizes, boot_units, unit)
    if isinstance(made, gdstk.Cell):
        return made
    cell = next((item for item in made if isinstance(item, gdstk.Cell)), None)
    if cell is None:
        raise ValueError("csar.layout.bootstrap.build gave no gdstk cell")
    return cell


# DEVICES AND BLOCKS

def _mos(name, sizes):
    dev = DEVICES[name]
    w, l, nf = sizes[dev["group"]]
    d, g, s = dev["d"], dev["g"], dev["s"]
    try:
        return Mos(name, dev["kind"], w, l, [g] * nf, [s if k % 2 == 0 else d for k in range(nf + 1)], g,
                   rail_nets={SUPPLY[dev["kind"]]})
    except ValueError as error:
        raise ValueError(f"size group {dev['group']!r}: {error}") from None


def _terminals(dev):
    return {dev["d"], dev["g"], dev["s"]}


def _twin(name, names):
    """The device that is name with its nets renamed, of the same kind and size group."""
    dev = DEVICES[name]
    d, g, s = (names.get(dev[key], dev[key]) for key in ("d", "g", "s"))
    for other in DEVICES.values():
        if (other["kind"], other["group"], other["g"]) == (dev["kind"], dev["group"], g) and {other["d"], other["s"]} == {d, s}:
            return other["name"]
    raise ValueError(f"{name} has no twin on {', '.join(sorted(set(names.values())))}")


def partition():
    """Device names of each block as (nMOS row, pMOS row), in the netlist's order.

    The side block holds the devices on vp, drawn again mirrored for vn, and the plate block
    those on c3 alone, drawn again mirrored for c4. The right block holds the rest on the
    capacitor nodes and the logic block everything else."""
    side = [n for n, d in DEVICES.items() if "vp" in _terminals(d)]
    plate = [n for n, d in DEVICES.items() if _terminals(d) & FIXED == {"c3"}]
    twins = {_twin(n, SIDE_N) for n in side} | {_twin(n, PLATE_N) for n in plate}
    right = [n for n, d in DEVICES.items() if n not in twins and n not in side and _terminals(d) & FIXED]
    logic = [n for n in DEVICES if n not in twins and n not in side and n not in right]

    def rows(names):
        return ([n for n in names if DEVICES[n]["kind"] == "n"], [n for n in names if DEVICES[n]["kind"] == "p"])

    return {"logic": rows(logic), "side": rows(side), "right": rows(right), "plate": rows(plate)}


def _right_of(edge, ext):
    need = max(edge[k1] + gap - ext[k2][0] for (k1, k2), gap in DEVICE_GAP.items())
    return -snap_down(-need)


def pack(intervals, space=L.MN_SP):
    """Left-edge track assignment of {key: (x0, x1)}: ({key: track}, track count)."""
    ends, found = [], {}
    for key, (a, b) in sorted(intervals.items(), key=lambda item: (item[1][0], item[1][1], str(item[0]))):
        for index, end in enumerate(ends):
            if end + space <= a:
                ends[index] = b
                found[key] = index
                break
        else:
            found[key] = len(ends)
            ends.append(b)
    return found, len(ends)


def _interval(xs):
    a, b = min(xs) - VIA_REACH, max(xs) + VIA_REACH
    if b - a < TRACK_MIN:
        grow = snap((TRACK_MIN - (b - a)) / 2 + 2)
        a, b = a - grow, b + grow
    return a, b


@dataclass
class Line:
    """A vertical Metal3 line of one net, through every y in ys."""
    net: str
    x: int
    ys: set = field(default_factory=set)


class Block:
    """An nMOS row and a pMOS row with a channel between them: Metal2 tracks over each row and
    Metal3 lines that join the two halves and leave the block."""

    def __init__(self, name, sizes, rows):
        self.name = name
        self.rows = {"n": [_mos(n, sizes) for n in rows[0]], "p": [_mos(n, sizes) for n in rows[1]]}
        self.x = {}
        self.lines = {}

    def nets(self):
        return {pin.net for row in self.rows.values() for m in row for pin in m.pins}

    def place(self, x0):
        for row in self.rows.values():
            edge = None
            for m in row:
                ext = m.extents()
                x = x0 - min(lo for lo, _ in ext.values()) if edge is None else _right_of(edge, ext)
                self.x[m.name] = x
                edge = {kind: r + x for kind, (_, r) in ext.items()}

    def device_span(self):
        los, his = [], []
        for row in self.rows.values():
            for m in row:
                for lo, hi in m.extents().values():
                    los.append(lo + self.x[m.name])
                    his.append(hi + self.x[m.name])
        return min(los), max(his)

    def width(self):
        self.place(0)
        lo, hi = self.device_span()
        return hi - lo

    def placed(self, kind, y):
        sy = 1 if kind == "n" else -1
        return [(m, Place(dx=self.x[m.name], dy=y, sy=sy)) for m in self.rows[kind]]

    def channel_pins(self, kind, y=0):
        going = "up" if kind == "n" else "down"
        return [pin for m, place in self.placed(kind, y) for pin in m.placed_pins(place) if pin.side == going]

    def route_x(self, leaving, fixed, reserved, ends=None):
        """Metal3 lines and Metal2 tracks. leaving holds the nets that leave the block, fixed the
        lines whose x is given, reserved the lines of other nets nearby as {x: net}, and ends the
        nets whose tracks run on to a line outside the block as {net: x}."""
        self.ends = dict(ends or {})
        where = {kind: defaultdict(list) for kind in self.rows}
        for kind in self.rows:
            for pin in self.channel_pins(kind):
                where[kind][pin.net].append(pin.x)
        both = set(where["n"]) & set(where["p"])
        self.leaving = set(leaving) & self.nets()
        need = sorted((both | self.leaving) - set(self.ends))
        lo, hi = self.device_span()
        taken = dict(reserved)
        for net in need:
            if net in fixed:
                self.lines[net] = Line(net, fixed[net])
                taken[fixed[net]] = net
        for net in need:
            if net in fixed:
                continue
            xs = sorted(where["n"].get(net, []) + where["p"].get(net, []))
            prefer = snap(xs[len(xs) // 2]) if xs else snap((lo + hi) / 2)
            for step in range(200):
                x = prefer + (step + 1) // 2 * 105 * (1 if step % 2 else -1)
                if not lo - ROOM <= x <= hi + ROOM:
                    continue
                if all(abs(x - other) >= (2 if owner in QUIET else 1) * LINE_PITCH or (owner == net and x == other)
                       for other, owner in taken.items()):
                    break
            else:
                raise ValueError(f"block {self.name}: no room for the Metal3 line of {net}")
            self.lines[net] = Line(net, x)
            taken[x] = net

        # tracks of each half
        self.tracks = {}
        for kind in self.rows:
            intervals = {}
            for net, xs in where[kind].items():
                extra = [self.lines[net].x] if net in self.lines else []
                extra += [self.ends[net]] if net in self.ends else []
                intervals[net] = _interval(xs + extra)
            found, count = pack(intervals)
            self.tracks[kind] = (intervals, found, count)

    def span(self):
        lo, hi = self.device_span()
        for intervals, _, _ in self.tracks.values():
            for a, b in intervals.values():
                lo, hi = min(lo, a), max(hi, b)
        for line in self.lines.values():
            lo, hi = min(lo, line.x - LINE // 2), max(hi, line.x + LINE // 2)
        for x in self.ends.values():
            lo, hi = min(lo, x - VIA_REACH), max(hi, x + VIA_REACH)
        return lo, hi

    # DRAWING
    def track_ys(self, kind, y_row, low_start):
        intervals, found, count = self.tracks[kind]
        sign = 1 if kind == "n" else -1
        return {net: y_row + sign * (low_start + found[net] * TRACK_PITCH) for net in intervals}

    def draw(self, canvas, rows_y, rails_y, low_start):
        """Devices, supply straps, stubs and tracks. Sets the track y of each net on its line and
        keeps the track ends on outer lines as (net, x, y)."""
        self.end_vias = []
        for kind in ("n", "p"):
            y_row, y_rail = rows_y[kind], rails_y[kind]
            for m, place in self.placed(kind, y_row):
                m.draw(canvas, place)
            ys = self.track_ys(kind, y_row, low_start[kind])
            intervals = self.tracks[kind][0]
            for net, y in ys.items():
                a, b = intervals[net]
                canvas.rect(L.METAL2, a, y - TRACK // 2, b, y + TRACK // 2, net=net)
                if net in self.lines:
                    self.lines[net].ys.add(y)
                if net in self.ends:
                    cut(canvas, L.VIA2, self.ends[net], y, net=net)
                    self.end_vias.append((net, self.ends[net], y))
            going = "up" if kind == "n" else "down"
            for m, place in self.placed(kind, y_row):
                for pin in m.placed_pins(place):
                    if pin.side != going:
                        canvas.rect(L.METAL1, pin.x - STRIP // 2, pin.y, pin.x + STRIP // 2, y_rail)
                        continue
                    y = ys[pin.net]
                    end = y + VIA_REACH if going == "up" else y - VIA_REACH
                    if (end - pin.y) * (1 if going == "up" else -1) > 0:
                        canvas.rect(L.METAL1, pin.x - STRIP // 2, pin.y, pin.x + STRIP // 2, end, net=pin.net)
                    cut(canvas, L.VIA1, pin.x, y, net=pin.net)


# CAPACITORS

class Capacitor:
    """Units of one capacitor in rows of COLUMNS, the first row's MIM bottom at y0 and x0."""

    def __init__(self, units, x0, y0, unit=None):
        width, length = netlist.unit_of(unit)
        self.unit_l = _nm(length)
        full, rest = divmod(units, COLUMNS)
        self.parts = []
        if full:
            array = Cmim(width, length, rows=full, columns=COLUMNS)
            self.parts.append((array, Place(dx=x0, dy=y0)))
        if rest and full:
            array = Cmim(width, length, rows=1, columns=rest)
            self.parts.append((array, Place(dx=x0, dy=y0 + full * array.pitch[1])))
        if not full:
            self.parts.append((Cmim(width, length, rows=1, columns=rest), Place(dx=x0, dy=y0)))
        self.count = units
        self.pitch = self.parts[0][0].pitch
        self.rows = full + (1 if rest else 0)
        mims = [place.box(*array.mim_box) for array, place in self.parts]
        self.mim = (min(b[0] for b in mims), min(b[1] for b in mims), max(b[2] for b in mims), max(b[3] for b in mims))
        self.plate = (self.mim[0] - M5_ENC_MIM, self.mim[1] - M5_ENC_MIM, self.mim[2] + M5_ENC_MIM, self.mim[3] + M5_ENC_MIM)
        self.sheets = [place.box(*array.top.box) for array, place in self.parts]

    def plate_right(self, y):
        """Right edge of the bottom plate at height y."""
        found = [place.box(*array.plate)[2] for array, place in self.parts
                 if place.box(*array.plate)[1] <= y <= place.box(*array.plate)[3]]
        return max(found)

    def row_centre(self, row):
        return self.mim[1] + row * self.pitch[1] + self.unit_l // 2

    def draw(self, canvas):
        for array, place in self.parts:
            array.draw(canvas, place)
        # A partial row's top plate is joined to the full rows below across the gap.
        if len(self.sheets) == 2:
            low, high = self.sheets
            canvas.rect(L.TOPMETAL1, high[0], low[3] - 10, high[2], high[1] + 10)

    def units(self):
        return [place.box(*unit) for array, place in self.parts for unit in array.units]


# TRACK AND HOLD

@dataclass
class Rows:
    """Heights in a band's own frame: vss rail, nMOS row, pMOS row, vdd rail, well and first tracks."""
    y_r0: int
    y_n: int
    y_p: int
    y_r1: int
    y_top: int
    well_lo: int
    low_start: dict


def stack_rows(blocks, y_r0):
    """Rows of blocks that share their rails, the vss rail centred on y_r0."""
    n_devices = [m for b in blocks for m in b.rows["n"]]
    p_devices = [m for b in blocks for m in b.rows["p"]]

    def clearance(devices):
        return max(max(L.M1_SP + 20 + tap.TIE // 2 - m.far_m1, 100 + tap.TIE // 2 - m.far_poly) for m in devices)

    low_start = {"n": max(m.strip_bottom for m in n_devices) + VIA_REACH,
                 "p": max(m.strip_bottom for m in p_devices) + VIA_REACH}
    y_n = y_r0 + clearance(n_devices)
    span_n = max(m.span_w for m in n_devices)
    span_p = max(m.span_w for m in p_devices)
    gap = span_n + L.NW_ENC_P + L.NW_SP_N + 20 + span_p
    for block in blocks:
        reach = {}
        for kind, devices in block.rows.items():
            tracks = block.tracks[kind][2]
            near = max(m.near_top for m in devices)
            reach[kind] = max(near, low_start[kind] + (tracks - 1) * TRACK_PITCH + VIA_REACH)
        gap = max(gap, reach["n"] + HALF_SEP + reach["p"])
    y_p = y_n + gap
    y_r1 = y_p + clearance(p_devices)
    return Rows(y_r0, y_n, y_p, y_r1, y_r1 + tap.TIE // 2 + L.NW_ENC_NTIE, y_p - span_p - L.NW_ENC_P, low_start)


class TrackHold:
    """The floorplan, upper half first, about the centre line y = 0.

    The vp and vn gates sit in a strip on the centre line, mirrored, with the vdd rail on the
    line. The bootstraps sit over and under it, C1 and C2 right of them next to the line with
    C3 and C4 outside, and the logic in a band along the top edge. A bundle of Metal3 lines at
    the left edge carries the inputs, the supplies and the controls between the bands."""

    def __init__(self, sizes=None, units=None, boot=None, unit=None):
        self.sizes = resolve(sizes)
        self.units = unit_counts(units)
        self.unit = netlist.unit_of(unit)
        if boot is None:
            raise ValueError("no bootstrap cell")
        self.boot = boot
        self.ports = boot_ports(boot)
        (bx0, by0), (bx1, by1) = boot.bounding_box()
        self.boot_box = (_nm(bx0), _nm(by0), _nm(bx1), _nm(by1))
        self.blocks = {name: Block(name, self.sizes, rows) for name, rows in partition().items()}
        self.logic, self.side, self.right, self.plate = (self.blocks[n] for n in ("logic", "side", "right", "plate"))
        self.band_blocks = {"top": [("logic", {}), ("right", {})], "bottom": [("plate", PLATE_N)]}
        missing = [net for net in INPUTS if net not in self.logic.nets()]
        if missing:
            raise ValueError(f"no logic device takes {', '.join(missing)}")
        self._floorplan()
        self._route()
        self.bands_rows = stack_rows([self.logic, self.right, self.plate], self.y_r0)

    # FLOORPLAN
    def _floorplan(self):
        bx0, by0, bx1, by1 = self.boot_box
        bw, bh = bx1 - bx0, by1 - by0

        # bundle: left edge inputs, supplies, then what the strip and the lower band take from the logic
        lower = {SIDE_N.get(n, n) for n in self.side.nets()} | {PLATE_N.get(n, n) for n in self.plate.nets()}
        lower |= self.side.nets()
        extra = sorted(lower - SUPPLIES - FIXED - set(LEFT_PORTS) - {"boost"})
        # vinp runs above the centre line and vinn below it, in one column, so that the strip's
        # input tracks are mirror images too
        self.bundle = ["vcm", "vss", "vdd", "vinp", "boost"] + [net for net in extra if net != "vinn"]
        self.bundle_x = {net: EDGE + k * BUNDLE_PITCH for k, net in enumerate(self.bundle)}
        self.bundle_x["vinn"] = self.bundle_x["vinp"]

        # vp stack beside the bootstrap, clear of its metals
        self.boot_x = max(self.bundle_x.values()) + LINE // 2 + BUNDLE_CLEAR
        self.boot_right = self.boot_x + bw
        need = [self.boot_right + BOOT_CLEAR]
        for layer, reach in ((L.TOPMETAL1, TM1_SP + TV1 // 2 + TV1_TM1), (L.MIM, TM1_MIM_SP + TV1 // 2 + TV1_TM1),
                             (L.METAL5, WIDE_SP + ISLAND // 2), (L.METAL4, WIDE_SP + PAD // 2),
                             (L.METAL3, WIDE_SP + LINE // 2), (L.METAL2, WIDE_SP + PAD // 2)):
            extent = layer_extent(self.boot, layer)
            if extent:
                need.append(extent[2] - bx0 + self.boot_x + reach)
        self.x_stack = -snap_down(-max(need), 10)

        # strip on the centre line, its tracks running out to the bundle
        self.side.place(snap(self.x_stack + 300 - self.side.width()))
        outer = self.side.nets() - SUPPLIES - {"vp"}
        missing = sorted(outer - set(self.bundle_x))
        if missing:
            raise ValueError(f"the strip takes {', '.join(missing)}, which the bundle lacks")
        ends = {net: self.bundle_x[net] for net in outer}
        self.side.route_x({"vp"}, {"vp": self.x_stack}, {}, ends)
        self.strip_rows = stack_rows([self.side], 0)
        self.strip = Moved(None, -1, self.strip_rows.y_r1)     # the upper strip's frame
        self.strip_x1 = snap(self.side.span()[1] + 500, 10)
        if self.side.device_span()[0] < max(self.bundle_x.values()) + LINE:
            raise ValueError("the strip's devices reach into the bundle")

        # bootstraps over and under the strip
        strip_top = self.strip_rows.y_r1 + tap.TIE // 2 + tap.PSD_ENC
        self.boot_y = strip_top + STRIP_GAP
        self.port_at = {port: (p.x - bx0 + self.boot_x, p.y - by0 + self.boot_y) for port, p in self.ports.items()}
        self.boot_top = self.boot_y + bh

        # capacitors, C1 next to the centre line and C3 outside it
        plate_x0 = self.x_stack + ISLAND // 2 + WIDE_SP
        self.mim_x0 = plate_x0 + M5_ENC_MIM
        self.c1 = Capacitor(self.units["sampling"], self.mim_x0, PLATE_GAP // 2, self.unit)
        self.c3 = Capacitor(self.units["cm"], self.mim_x0, self.c1.mim[3] + PLATE_GAP, self.unit)
        plate_x1 = max(self.c1.plate[2], self.c3.plate[2])
        self.cap_top = self.c3.plate[3]

        # right column: c3 (c4 below), a, b, then c4 up to the upper band
        self.x_c = plate_x1 + 400
        self.x_a = self.x_c + LINE_PITCH
        self.x_b = self.x_a + LINE_PITCH
        self.x_d = self.x_b + LINE_PITCH
        self.x0 = 0

        # vp tab on the C1 row that adds least to the line from the strip to the bootstrap output
        vout_y = self.port_at["vout"][1]
        strip_vp = [self.strip.y(y) for y in self._strip_track_ys("vp")]

        def length(row):
            ys = strip_vp + [vout_y, self.c1.row_centre(row)]
            return max(ys) - min(ys), abs(self.c1.row_centre(row) - vout_y)

        self.y_tab = self.c1.row_centre(min(range(self.c1.rows), key=length))
        self.y_a = self.c3.row_centre(0)
        self.y_c3 = self.c3.plate[3] - ISLAND // 2
        self.targets = {"top": {"c3": (self.x_c, self.y_c3), "a": (self.x_a, self.y_a), "b": (self.x_b, 0),
                                "c4": (self.x_d, -self.y_c3)},
                        "bottom": {"c3": (self.x_c, self.y_c3)}}

        # logic over the bootstrap, right block over the right column
        self.logic.place(max(self.bundle_x.values()) + BLOCK_GAP)
        self.right.place(max(snap(self.x_d + 300 - self.right.width()), self.logic.device_span()[1] + BLOCK_GAP))
        self.plate.place(snap(self.x_c + 300 - self.plate.width()))

    def _strip_track_ys(self, net):
        rows = self.strip_rows
        found = []
        for kind, y_row in (("n", rows.y_n), ("p", rows.y_p)):
            if net in self.side.tracks[kind][0]:
                found.append(self.side.track_ys(kind, y_row, rows.low_start[kind])[net])
        return found

    # ROUTING
    def _route(self):
        g_x = self.port_at["g"][0]

        # nets that leave a block
        used = defaultdict(set)
        for band, items in self.band_blocks.items():
            for name, names in items:
                for net in self.blocks[name].nets():
                    used[names.get(net, net)].add((band, name))
        special = set(netlist.TRACK_HOLD_PORTS) | FIXED | set(self.bundle)

        def leaving(name, names):
            return {net for net in self.blocks[name].nets() - SUPPLIES
                    if names.get(net, net) in special or len(used[names.get(net, net)]) > 1}

        top = self.targets["top"]
        reserved = {x: net for net, (x, _) in top.items()} | {g_x: "boost"}
        for name in ("right", "logic"):
            block = self.blocks[name]
            fixed = {net: x for net, (x, _) in top.items() if net in block.nets()}
            block.route_x(leaving(name, {}), fixed, reserved)
        self.plate.route_x(leaving("plate", PLATE_N), {"c3": self.x_c}, {self.x_c: "c3", g_x: "boost"})

        # blocks keep apart, and off the bundle
        if self.logic.span()[1] + L.MN_SP > self.right.span()[0]:
            raise ValueError("blocks logic and right overlap")
        if min(b.span()[0] for b in (self.logic, self.right, self.plate)) < max(self.bundle_x.values()) + LINE:
            raise ValueError("a block reaches into the bundle")
        self.x1 = snap(max([self.x_d + ISLAND // 2 + 500] + [b.span()[1] + 500 for b in self.blocks.values()]), 10)

        # corridors, joining every line that a band's blocks, the bundle and g bring down
        self.bands = {}
        for band, items in self.band_blocks.items():
            members = defaultdict(set)
            for name, names in items:
                block = self.blocks[name]
                for net in block.leaving:
                    members[names.get(net, net)].add(("block", name, block.lines[net].x))
            for net, x in self.bundle_x.items():
                if net not in SUPPLIES:
                    members[net].add(("bundle", net, x))
            members["boost"].add(("g", band, g_x))
            corridor = {net: sorted(x for _, _, x in found) for net, found in members.items()
                        if len({(kind, name) for kind, name, _ in found}) > 1}
            fixed = set(self.targets[band]) if band == "top" else {"c4"}
            lone = sorted({names.get(net, net) for name, names in items for net in self.blocks[name].leaving}
                          - set(corridor) - fixed - set(INPUTS))
            if lone:
                raise ValueError(f"{band} band: {', '.join(lone)} reach no other block")
            intervals = {net: _interval(xs) for net, xs in corridor.items()}
            found, count = pack(intervals)
            self.bands[band] = {"intervals": intervals, "track": found, "count": count}

        count = max(band["count"] for band in self.bands.values())
        self.y_base = max(self.boot_top, self.cap_top) + CORRIDOR_CLEAR
        self.corridor_y = [self.y_base + k * CORRIDOR_PITCH for k in range(count)]
        self.y_r0 = (self.corridor_y[-1] if count else self.y_base) + RAIL_CLEAR

    # DRAWING
    def draw(self):
        sheet = Sheet()
        flipped = Moved(sheet, -1, 0, {"vp": "vn", "vinp": "vinn", "c3": "c4"})

        # capacitors, their tabs and stacks, upper half and its mirror
        for canvas in (sheet, flipped):
            self.c1.draw(canvas)
            self.c3.draw(canvas)
            self._cap_taps(canvas)

        # b joins both plates across the centre line
        plate = self.c1.plate
        sheet.rect(L.METAL5, plate[0], -plate[1] - 10, plate[2], plate[1] + 10)
        sheet.rect(L.METAL5, plate[2] - WIDE_SP, -ISLAND // 2, self.x_b + ISLAND // 2, ISLAND // 2, net="b")
        self._cuts_to_m3(sheet, self.x_b, 0, L.METAL5, "b")
        if "c4" in self.right.lines:
            self._cuts_to_m3(sheet, self.x_d, -self.y_c3, L.METAL5, "c4")

        # strip, bands, bundle and the bootstrap ports
        self.bundle_ys = defaultdict(set)
        for sy, names, tab in ((-1, {}, self.y_tab), (1, SIDE_N, -self.y_tab)):
            canvas = Moved(sheet, sy, -sy * self.strip_rows.y_r1, names)
            self._draw_rows(canvas, [("side", names)], self.strip_rows, self.strip_x1, {"vp": tab})
        self._draw_band(Moved(sheet), "top")
        self._draw_band(flipped, "bottom")
        self._line(sheet, "a", self.x_a, {self.y_a, -self.y_a}, None)
        self._draw_bundle(sheet)
        self._draw_boot_links(sheet)
        self.labels(sheet)
        return sheet

    def _cuts_to_m3(self, canvas, x, y, top, net):
        """Via3 and Via4 (and TopVia1) from a Metal3 line end up to the metal top."""
        for level in range(2, METALS.index(top)):
            cut(canvas, CUTS[level], x, y, net=net)
        square(canvas, L.METAL4, x, y, PAD, net=net)
        if top == L.TOPMETAL1:
            square(canvas, L.METAL5, x, y, ISLAND, net=net)

    def _cap_taps(self, canvas):
        c1, c3 = self.c1, self.c3

        # vp: tab to the left over its stack, and out to the right edge
        y = self.y_tab
        canvas.rect(L.TOPMETAL1, self.x_stack - TV1 // 2 - TV1_TM1, y - TAB // 2, c1.sheets[0][0] + 500, y + TAB // 2,
                    net="vp")
        self._cuts_to_m3(canvas, self.x_stack, y, L.TOPMETAL1, "vp")
        right = max(s[2] for s in c1.sheets if s[1] <= y <= s[3])
        canvas.rect(L.TOPMETAL1, right - 500, y - TAB // 2, self.x1, y + TAB // 2, net="vp")

        # a: tab from the C3 top plate to its stack
        y = self.y_a
        right = max(s[2] for s in c3.sheets if s[1] <= y <= s[3])
        canvas.rect(L.TOPMETAL1, right - 500, y - TAB // 2, self.x_a + TV1 // 2 + TV1_TM1, y + TAB // 2, net="a")
        self._cuts_to_m3(canvas, self.x_a, y, L.TOPMETAL1, "a")

        # c3: Metal5 tab from the bottom plate's outer edge, on to c4's line beyond the column
        y = self.y_c3
        canvas.rect(L.METAL5, c3.plate_right(y) - WIDE_SP, y - ISLAND // 2, self.x_d + ISLAND // 2, y + ISLAND // 2,
                    net="c3")
        self._cuts_to_m3(canvas, self.x_c, y, L.METAL5, "c3")

    def _draw_rows(self, canvas, items, rows, x1, targets, corridor_y=None, band=None):
        """Rails, well, implant and blocks of one band in its own frame, with their Metal3 lines.
        targets holds the absolute y that a fixed line reaches."""
        x0 = self.x0
        tap.rail(canvas, "p", x0, x1, rows.y_r0)
        tap.rail(canvas, "n", x0 + L.NW_ENC_NTIE, x1 - L.NW_ENC_NTIE, rows.y_r1)
        canvas.rect(L.NWELL, x0, rows.well_lo, x1, rows.y_top)
        for name, _ in items:
            block = self.blocks[name]
            lo = min(block.x[m.name] + m.extents()["activ"][0] for m in block.rows["p"])
            hi = max(block.x[m.name] + m.extents()["activ"][1] for m in block.rows["p"])
            span_p = max(m.span_w for m in block.rows["p"])
            canvas.rect(L.PSD, lo - L.PSD_GATE, rows.y_p - span_p - L.PSD_GATE, hi + L.PSD_GATE, rows.y_p + L.PSD_GATE)

        corridor_y = corridor_y or {}
        for name, names in items:
            block = self.blocks[name]
            named = Renamed(canvas, names)
            for line in block.lines.values():
                line.ys = set()
            block.draw(named, {"n": rows.y_n, "p": rows.y_p}, {"n": rows.y_r0, "p": rows.y_r1}, rows.low_start)
            for net, x, y in block.end_vias:
                self.bundle_ys[names.get(net, net)].add(canvas.y(y))
            for net, line in block.lines.items():
                outer = names.get(net, net)
                vias = set(line.ys)
                if outer in corridor_y:
                    vias.add(corridor_y[outer])
                ys = set(vias)
                if net in targets:
                    ys.add(canvas.local(targets[net]))
                top = rows.y_top if band == "top" and name == "logic" and net in INPUTS else None
                self._line(named, net, line.x, ys, top)
                for y in vias:
                    cut(named, L.VIA2, line.x, y, net=net)

    def _draw_band(self, canvas, band):
        info = self.bands[band]
        corridor_y = {net: self.corridor_y[track] for net, track in info["track"].items()}
        targets = {net: canvas.y(y) for net, (_, y) in self.targets[band].items()}
        self._draw_rows(canvas, self.band_blocks[band], self.bands_rows, self.x1, targets, corridor_y, band)

        # corridor tracks
        for net, (a, b) in info["intervals"].items():
            y = corridor_y[net]
            canvas.rect(L.METAL2, a, y - TRACK // 2, b, y + TRACK // 2, net=net)

        # g of the bootstrap up to the boost track
        g_x, g_y = self.port_at["g"]
        g_y = min(g_y, self.boot_top - TRACK // 2)
        y_via = self.boot_top + G_RISE
        canvas.rect(L.METAL2, g_x - TRACK // 2, g_y, g_x + TRACK // 2, y_via + VIA_REACH, net="boost")
        cut(canvas, L.VIA2, g_x, y_via, net="boost")
        cut(canvas, L.VIA2, g_x, corridor_y["boost"], net="boost")
        self._line(canvas, "boost", g_x, {y_via, corridor_y["boost"]}, None)

        # bundle lines meet the corridor
        for net, x in self.bundle_x.items():
            if net in corridor_y:
                y = corridor_y[net]
                cut(canvas, L.VIA2, x, y, net=net)
                self.bundle_ys[net].add(canvas.y(y))

    def _line(self, canvas, net, x, ys, top):
        lo = min(ys) - VIA_REACH
        hi = top if top is not None else max(ys) + VIA_REACH
        canvas.rect(L.METAL3, x - LINE // 2, lo, x + LINE // 2, hi, net=net)

    def _draw_bundle(self, sheet):
        ys = self.bundle_ys

        # supplies to the band, strip and bootstrap rails
        strip_vss = self.strip_rows.y_r1 - self.strip_rows.y_r0
        for net, rails in (("vss", (self.bands_rows.y_r0, strip_vss, self.port_at["vss"][1])),
                           ("vdd", (self.bands_rows.y_r1, self.port_at["vdd"][1]))):
            x = self.bundle_x[net]
            for y in [r * sign for r in rails for sign in (1, -1)] + ([0] if net == "vdd" else []):
                cut(sheet, L.VIA1, x, y)
                cut(sheet, L.VIA2, x, y)
                square(sheet, L.METAL2, x, y, PAD)
                square(sheet, L.METAL1, x, y, tap.TIE)
                ys[net].add(y)

        # inputs
        vin_y = self.port_at["vin"][1]
        for net, sign in (("vinp", 1), ("vinn", -1)):
            cut(sheet, L.VIA2, self.bundle_x[net], sign * vin_y, net=net)
            ys[net].add(sign * vin_y)
        x = self.bundle_x["vcm"]
        sheet.rect(L.METAL2, self.x0, -TRACK // 2, x + VIA_REACH, TRACK // 2, net="vcm")
        cut(sheet, L.VIA2, x, 0, net="vcm")
        ys["vcm"].add(0)

        # Metal2 at the bundle keeps clear of the input wires
        pads = [y for net in SUPPLIES for y in ys[net]]
        for y in (vin_y, -vin_y):
            if any(abs(y - pad) < PAD // 2 + L.MN_SP + TRACK // 2 for pad in pads):
                raise ValueError(f"a supply via in the bundle comes too near the input wire at y = {y / 1000:g} um")

        if min(ys["vinp"]) - max(ys["vinn"]) < 2 * VIA_REACH + L.MN_SP:
            raise ValueError("the vinp and vinn lines of the bundle meet")
        for net, x in self.bundle_x.items():
            if ys.get(net):
                self._line(sheet, net, x, ys[net], None)

    def _draw_boot_links(self, sheet):
        left = self.boot_x
        for sign in (1, -1):
            # input from the left edge
            x, y = self.port_at["vin"]
            x = max(x, left + TRACK // 2)
            self._check("vin", (left, y - TRACK // 2, x, y + TRACK // 2))
            sheet.rect(L.METAL2, self.x0, sign * y - TRACK // 2, x, sign * y + TRACK // 2,
                       net="vinp" if sign > 0 else "vinn")

            # output to the vp stack
            x, y = self.port_at["vout"]
            x = min(x, self.boot_right - TRACK // 2)
            self._check("vout", (x, y - TRACK // 2, self.boot_right, y + TRACK // 2))
            net = "vp" if sign > 0 else "vn"
            sheet.rect(L.METAL2, x, sign * y - TRACK // 2, self.x_stack + VIA_REACH, sign * y + TRACK // 2, net=net)
            cut(sheet, L.VIA2, self.x_stack, sign * y, net=net)
            self._line(sheet, net, self.x_stack, {sign * y, sign * self.y_tab}, None)

            # g stub, drawn with the bands
            x, y = self.port_at["g"]
            self._check("g", (x - TRACK // 2, min(y, self.boot_top - TRACK // 2), x + TRACK // 2, self.boot_top))

            # supply rails from the bundle
            for net in ("vdd", "vss"):
                x, y = self.port_at[net]
                self._check(net, (left, y - STRAP // 2, left + STRAP, y + STRAP // 2))
                sheet.rect(L.METAL1, self.bundle_x[net], sign * y - STRAP // 2, left + STRAP, sign * y + STRAP // 2)

    def _check(self, port, box):
        """A link drawn inside the bootstrap must lie on the port's own metal."""
        bx0, by0, _, _ = self.boot_box
        local = (box[0] - self.boot_x + bx0, box[1] - self.boot_y + by0, box[2] - self.boot_x + bx0, box[3] - self.boot_y + by0)
        if not _covered(self.ports[port].polygon, local):
            raise ValueError(f"the bootstrap's {port} metal does not cover {local} nm")

    def labels(self, sheet):
        y = self.port_at["vin"][1]
        rows = self.bands_rows
        sheet.label(L.METAL2, "vinp", self.x0 + 100, y)
        sheet.label(L.METAL2, "vinn", self.x0 + 100, -y)
        sheet.label(L.METAL2, "vcm", self.x0 + 100, 0)
        sheet.label(L.TOPMETAL1, "vp", self.x1 - 100, self.y_tab)
        sheet.label(L.TOPMETAL1, "vn", self.x1 - 100, -self.y_tab)
        sheet.label(L.METAL1, "vdd", self.x0 + L.NW_ENC_NTIE + 100, rows.y_r1)
        sheet.label(L.METAL1, "vss", self.x0 + 100, rows.y_r0)
        for net in INPUTS:
            sheet.label(L.METAL3, net, self.logic.lines[net].x, rows.y_top - 100)


class Renamed:
    """Passes drawing on with the nets renamed."""

    def __init__(self, canvas, names):
        self.canvas, self.names = canvas, names

    def rect(self, layer, x0, y0, x1, y1, place=None, net=None):
        self.canvas.rect(layer, x0, y0, x1, y1, place=place, net=self.names.get(net, net))


# OUTPUT

def build(sizes=None, units=None, boot=None, unit=None):
    """(TrackHold, gdstk.Library) with the top cell "track_hold" at the origin and the bootstrap cell
    referenced twice, the lower copy mirrored."""
    layout = TrackHold(sizes, units, boot, unit)
    sheet = layout.draw()
    x0, y0, x1, y1 = sheet.bbox()
    moved = Sheet()
    for layer, boxes in sheet.shapes.items():
        moved.shapes[layer] = [(a - x0, b - y0, c - x0, d - y0) for a, b, c, d in boxes]
    moved.labels = [(layer, text, x - x0, y - y0) for layer, text, x, y in sheet.labels]
    for net, items in sheet.wiring.items():
        moved.wiring[net] = [(layer, (a - x0, b - y0, c - x0, d - y0)) for layer, (a, b, c, d) in items]
    layout.sheet, layout.shift = moved, (-x0, -y0)
    layout.centre_y = -y0
    layout.size_um = ((x1 - x0) / 1000, (y1 - y0) / 1000)

    top = moved.gds_cell("track_hold")
    bx0, by0, _, _ = layout.boot_box
    ox = layout.boot_x - bx0 - x0
    top.add(gdstk.Reference(boot, (ox / 1000, (layout.boot_y - by0 - y0) / 1000)))
    top.add(gdstk.Reference(boot, (ox / 1000, (by0 - layout.boot_y - y0) / 1000), x_reflection=True))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    return layout, library


def write(sizes, units, boot_sizes, boot_units, path, boot=None, unit=None):
    """Write top cell "track_hold" to the GDS at path and return its (width, height) in um. The
    bootstrap cell comes from csar.layout.bootstrap unless boot gives one."""
    if boot is None:
        boot = bootstrap_cell(boot_sizes, boot_units, unit)
    layout, library = build(sizes, units, boot, unit)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return layout.size_um


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print("usage: python3 -m csar.layout.track_hold OUT.gds [SIZING.json]", file=sys.stderr)
        return 2
    sizes = units = boot_sizes = boot_units = unit = None
    if len(argv) == 2:
        from csar.sizing.track_hold import sizes_from
        found = json.loads(Path(argv[1]).read_text())
        sizes, units = sizes_from(found["track_hold"]), found["track_hold"]["units"]
        boot_sizes, boot_units = sizes_from(found["bootstrap"]), found["bootstrap"]["units"]
        unit = found["track_hold"]["unit_um"]
    width, height = write(sizes, units, boot_sizes, boot_units, argv[0], unit=unit)
    print(f"{argv[0]}: track_hold {width:.2f} x {height:.2f} um = {width * height:.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
