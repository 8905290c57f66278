import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import gdstk

from csar.netlist import dac as netlist

from . import cmim
from . import layers as L
from . import tap
from .cmim import Cmim
from .mos import GATE_X, STRIP, Mos
from .mos import PAD as MOS_PAD
from .route import Canvas, Place, snap, snap_down

CELL = "dac"
TOPVIA1 = (125, 0)
MIN_W = L.ACT_W

# UNIT SITE (nm)
ENC = cmim.M5_ENC_MIM                          # Metal5 plate beyond the MIM
ISLAND = cmim.VMIM + 2 * 100                   # Metal5 under a TopVia1 (TV1.c)
WIDE_SP = 300                                  # beside a plate wider than 0.39 um (Mn.e is 0.24)
TAB = cmim.TM1_W                               # TopMetal1 from the top plate out to its TopVia1
TAB_REACH = cmim.VMIM // 2 + cmim.TM1_ENC_VMIM
TM1_SP = 1640                                  # TM1.b
GAP_Y = 1200                                   # plate to plate above and below a unit
ROWS = 3                                       # active rows of units

# ROUTING (nm)
# Metal2 to Metal4 lines stay 0.2 um wide, to keep clear of the wide-metal spacings.
TRACK = L.MN_W
TRACK_PITCH = TRACK + L.MN_SP                  # 0.41 um
LINE = L.MN_W
SLOT = 420                                     # Metal3 lines of one column
CLEAR = 2 * SLOT                               # a plate's Metal3 line to the lines of other nets
VIA_REACH = L.VIA // 2 + L.MN_END              # line end beyond a via centre
TRACK_MIN = 800                                # Metal2 area 0.16 um2 at 0.2 um wide
PAD = 380                                      # Metal landing pad at a via stack
DEVICE_GAP = {("activ", "activ"): L.ACT_SP + 20, ("m1", "m1"): L.M1_SP + 20, ("poly", "poly"): L.GAT_SP + 20,
              ("poly", "activ"): L.GAT_ACT + 20, ("activ", "poly"): L.GAT_ACT + 20}
SUPPLY = {"n": "vss", "p": "vdd"}

# Rows of the channel between the switch nMOS and pMOS, from the nMOS up. Only vp, vn and the
# near gate contacts of the transmission gates use it; every other pin leaves its row on the far
# side, under the nMOS and over the pMOS, on rows of its own. Every nMOS pin lands on a row under
# every pMOS pin, so that strips of the two rows never meet, as their finger pitches differ. vp
# and vn run the length of the band with empty rows between them, and the pMOS reach them on
# short Metal3 drops. vss, the bus and the precharge gates, which hold still while the bits are
# connected, run along the far sides; only the cp and cn gates and the shares go up to the gate
# lines on Metal3.
CHANNEL = ["gate_n", "gate_n2", "vn", "space_1", "space_2", "vp", "apart", "drop_vp", "drop_vn",
           "gate_p", "gate_p2"]
FAR_N = ["t_n", "space_5", "b_n", "link", "vss", "bus_n", "pre", "top", "gate_f", "gate_f2"]
FAR_P = ["t_p", "space_6", "b_p", "bus_p", "topb", "gate_pf", "gate_pf2"]
DROPS = {"vp": "drop_vp", "vn": "drop_vn"}
LONG = {"vp", "vn", "vss", "pre", "top", "topb"}        # tracks the length of the band
PLATE_ROWS = {("t", "up"): "t_p", ("b", "up"): "b_p", ("t", "down"): "t_n", ("b", "down"): "b_n"}
GATE_ROWS = {("n", "near"): ["gate_n", "gate_n2"], ("n", "far"): ["gate_f", "gate_f2"],
             ("p", "near"): ["gate_p", "gate_p2"], ("p", "far"): ["gate_pf", "gate_pf2"]}

# SIZES

def resolve(sizes=None):
    """Sizes as {group: (w per finger, l, fingers)} in nm. None takes the netlist's defaults."""
    given = netlist.DEFAULT_SIZES if sizes is None else sizes
    if not isinstance(given, dict):
        raise ValueError(f"sizes must be a table of size groups, got {given!r}")
    groups = sorted(netlist.DEFAULT_SIZES)
    unknown = sorted(set(given) - set(groups), key=str)
    if unknown:
        raise ValueError(f"unknown size group(s) {', '.join(map(str, unknown))}")
    out = {}
    for group in groups:
        value = given.get(group)
        if value is None:
            raise ValueError(f"size group {group!r} is missing")
        try:
            w, l, fingers = value
        except (TypeError, ValueError):
            raise ValueError(f"size group {group!r}: expected (w, l, fingers), got {value!r}") from None
        for what, number in (("width", w), ("length", l)):
            if isinstance(number, bool) or not isinstance(number, (int, float)) or not number > 0:
                raise ValueError(f"size group {group!r}: {what} {number!r} is not a positive length in metres")
        if isinstance(fingers, bool) or not isinstance(fingers, (int, float)) or int(fingers) != fingers or fingers < 1:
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
        if out[group][1] < L.GAT_MIN_L:
            raise ValueError(f"size group {group!r}: l = {out[group][1] / 1000:g} um is under 0.13 um")
    return out


def unit_nm(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise ValueError(f"{name} must be a positive number of um, got {value!r}")
    try:
        Cmim(value, value)
    except ValueError as error:
        raise ValueError(f"{name}: {error}") from None
    return snap(value * 1000)


# FLOORPLAN OF THE UNITS

def placement(bits):
    """Capacitor index of every active site, top row first, None for a dummy.

    Two sites opposite each other through the centre of the array hold one pair of units of a
    binary capacitor, so every such capacitor has its centroid at the centre and, over its
    pairs, one row of depth under the switch band for each unit. C0 to C4 sit in the middle
    row, which has that depth itself. The smaller capacitors take the pairs nearest the centre."""
    counts = dict(zip(range(bits - 1, -1, -1), netlist.units(bits)))
    pairs = {k: counts[k] // 2 for k in counts if k > netlist.SHARED}
    singles = [k for k in counts if k <= netlist.SHARED]
    middle = ROWS // 2
    columns = len(singles)
    while True:
        grid = _fill(columns, pairs, singles, middle)
        if grid:
            return grid
        columns += 1


def _fill(columns, pairs, singles, middle):
    grid = [[None] * columns for _ in range(ROWS)]
    centre = ((ROWS - 1) / 2, (columns - 1) / 2)

    def distance(site):
        return abs(site[0] - centre[0]) + abs(site[1] - centre[1])

    # C0 to C4 left to right about the centre, as their switches stand in the band
    block = sorted(sorted(range(columns), key=lambda c: (abs(c - centre[1]), c))[:len(singles)])
    for c, k in zip(block, sorted(singles)):
        grid[middle][c] = k
    orbits = [((r, c), (ROWS - 1 - r, columns - 1 - c)) for r in range(middle) for c in range(columns)]
    orbits += [((middle, c), (middle, columns - 1 - c)) for c in range(columns)
               if c < columns - 1 - c and grid[middle][c] is None and grid[middle][columns - 1 - c] is None]
    orbits.sort(key=lambda orbit: (distance(orbit[0]), orbit))
    wanted = [k for k in sorted(pairs, key=lambda k: (pairs[k], k)) for _ in range(pairs[k])]
    if len(wanted) > len(orbits):
        return None
    for k, orbit in zip(wanted, orbits):
        for r, c in orbit:
            grid[r][c] = k
    return grid


# CANVAS

class Sheet(Canvas):
    """A canvas that also keeps the wiring of each net, for the symmetry checks."""

    def __init__(self):
        super().__init__()
        self.wiring = defaultdict(list)

    def rect(self, layer, x0, y0, x1, y1, place=None, net=None):
        if place is not None:
            x0, y0, x1, y1 = place.box(x0, y0, x1, y1)
        super().rect(layer, x0, y0, x1, y1)
        if net:
            self.wiring[net].append((layer, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))


def cut(canvas, layer, x, y, net=None):
    size = cmim.VMIM if layer == TOPVIA1 else L.VIA
    h = size // 2
    canvas.rect(layer, x - h, y - h, x - h + size, y - h + size, net=net)


def square(canvas, layer, x, y, size, net=None):
    h = size // 2
    canvas.rect(layer, x - h, y - h, x + h, y + h, net=net)


def vline(canvas, layer, x, y0, y1, net=None, width=LINE):
    canvas.rect(layer, x - width // 2, min(y0, y1), x + width // 2, max(y0, y1), net=net)


def hline(canvas, layer, y, x0, x1, net=None, width=TRACK):
    canvas.rect(layer, min(x0, x1), y - width // 2, max(x0, x1), y + width // 2, net=net)


# SWITCHES OF ONE CAPACITOR

def _repeat(a, b, fingers):
    """Diffusions of a device of this many fingers between nets a and b, a on the left."""
    return [a if k % 2 == 0 else b for k in range(fingers + 1)]


def _right_of(edge, ext):
    need = max(edge[k1] + gap - ext[k2][0] for (k1, k2), gap in DEVICE_GAP.items())
    return -snap_down(-need)


def _row(devices):
    """(Mos, x) of devices packed left to right, the leftmost shape of the first at x = 0."""
    out, edge = [], None
    for m in devices:
        ext = m.extents()
        x = -min(lo for lo, _ in ext.values()) if edge is None else _right_of(edge, ext)
        out.append((m, x))
        edge = {kind: hi + x for kind, (_, hi) in ext.items()}
    return out


@dataclass
class Slice:
    """The switches of one capacitor, with one finger of each device for every unit."""
    k: int
    n: list                 # (Mos, x from the slice's left end)
    p: list
    x: int = 0              # left end in the cell

    @property
    def width(self):
        return max(x + max(hi for _, hi in m.extents().values()) for m, x in self.n + self.p)


def capacitor_switches(k, count, sizes, bits):
    """The switches of capacitor k. Strips of vp and vn leave each row on the channel side and
    all others on the far side."""
    t, b = f"t{k}", f"b{k}"
    outward = {t, b, f"t{k + 1}", "vss", "bus"}
    n, p = [], []

    def device(name, polarity, group, gates, diffs, far, near=None):
        try:
            return Mos(name, polarity, sizes[group][0], sizes[group][1], gates, diffs, far, near_gate=near,
                       rail_nets=outward)
        except ValueError as error:
            raise ValueError(f"size group {group!r}: {error}") from None

    # transmission gates, t vp b vn t for every finger
    if k in netlist.switched(bits):
        f = sizes["select_n"][2] * count
        n.append(device(f"select_n{k}", "n", "select_n", [f"cp{k}", f"cn{k}"] * 2 * f,
                        [t, "vp", b, "vn"] * f + [t], f"cp{k}", f"cn{k}"))
        f = sizes["select_p"][2] * count
        p.append(device(f"select_p{k}", "p", "select_p", [f"cp{k}b", f"cn{k}b"] * 2 * f,
                        [t, "vp", b, "vn"] * f + [t], f"cp{k}b", f"cn{k}b"))

    # precharge, ground and share
    if k in netlist.charged(bits):
        f = sizes["charge_n"][2] * count
        n.append(device(f"charge_n{k}", "n", "charge_n", ["top"] * f, _repeat(t, "bus", f), "top"))
        f = sizes["charge_p"][2] * count
        p.append(device(f"charge_p{k}", "p", "charge_p", ["topb"] * f, _repeat(t, "bus", f), "topb"))
    else:
        f = sizes["clear"][2]
        n.append(device(f"clear{k}", "n", "clear", ["top"] * f, _repeat(t, "vss", f), "top"))
    f = sizes["ground"][2] * count
    n.append(device(f"ground{k}", "n", "ground", ["pre"] * f, _repeat(b, "vss", f), "pre"))
    if k < netlist.SHARED - 1:
        f = sizes["share"][2]
        n.append(device(f"share{k + 1}", "n", "share", [f"share{k + 1}"] * f, _repeat(t, f"t{k + 1}", f),
                        f"share{k + 1}"))
    return Slice(k, _row(n), _row(p))


def slice_order(bits):
    """Capacitors along the band: the largest at the two ends, C0 to C4 in the middle, each
    next smaller binary one beside them."""
    binary = sorted((k for k in range(bits) if k > netlist.SHARED), reverse=True)
    left, right = binary[0::2], binary[1::2]
    middle = [k for k in range(min(bits, netlist.SHARED + 1))]
    return left + middle + right[::-1]


# ROUTING

@dataclass
class Vertical:
    """A Metal3 line: its net, x, lower end and upper end, each ("m2", y), ("m4", y) or (None, y)."""
    net: str
    x: int
    low: tuple
    high: tuple
    middle: tuple = ()      # further Metal2 rows that it lands on


def _segment(a, b, toward=0):
    """A Metal2 piece through x = a and b, at least TRACK_MIN long, grown away from toward."""
    lo, hi = min(a, b) - VIA_REACH, max(a, b) + VIA_REACH
    short = TRACK_MIN - (hi - lo)
    if short > 0:
        grow = -snap_down(-short, 10)
        if toward < 0:
            hi += grow
        elif toward > 0:
            lo -= grow
        else:
            lo, hi = lo - grow // 2, hi + grow - grow // 2
    return lo, hi


class Bank:
    """The floorplan: the array of units at the bottom and the switch band over it.

    The band holds one slice of switches for each capacitor, the nMOS row facing the array, the
    channel with vp and vn, then the pMOS row and the gate lines along the top edge.
    Every unit has its own two Metal3 lines up to the collector lines of its capacitor under the
    band, one for its top plate and one for its bottom plate. A block at the left edge holds the
    inverters, the bus switches and the ports of the controls; vp and vn leave at the right edge."""

    def __init__(self, sizes=None, bits=8, unit_w_um=4.8, unit_l_um=4.8):
        self.bits = bits
        self.counts = dict(zip(range(bits - 1, -1, -1), netlist.units(bits)))
        self.sizes = resolve(sizes)
        self.w, self.l = unit_nm("unit_w_um", unit_w_um), unit_nm("unit_l_um", unit_l_um)
        self.unit = Cmim(self.w / 1000, self.l / 1000)
        self.grid = placement(bits)
        self.columns = len(self.grid[0])
        self.slices = [capacitor_switches(k, self.counts[k], self.sizes, bits) for k in slice_order(bits)]
        self._pitch()
        self.logic = Logic(self, min(self.band_x0, -self.array_half) - 1500)
        self._heights()
        self._units()
        self._routes()
        self.logic.route()
        self._ports()

    # FLOORPLAN
    def _pitch(self):
        sheet = self.unit.top.box
        site = self.w + ENC + WIDE_SP + ISLAND // 2 + TAB_REACH + TM1_SP - sheet[0]
        site = max(site, self.w + 2 * ENC + WIDE_SP + ISLAND + WIDE_SP)
        self.px = -snap_down(-site, 20)
        self.py = -snap_down(-(self.l + 2 * ENC + GAP_Y), 10)
        self.sites = self.columns + 2
        self.array_half = self.sites * self.px // 2

        # slices side by side, each as near the lines of its units as the order allows: a
        # single over its column, a binary capacitor at the end of its columns on its side
        gap = DEVICE_GAP["poly", "poly"] + 300
        order = [s.k for s in self.slices]
        middle = [k for k in order if k <= netlist.SHARED]
        wanted = []
        for s in self.slices:
            xs = [self.x_of(c + 1) for row in self.grid for c, cap in enumerate(row) if cap == s.k]
            if s.k in middle:
                wanted.append((min(xs) + max(xs)) // 2 - s.width // 2)
            elif order.index(s.k) < order.index(middle[0]):
                wanted.append(min(xs))
            else:
                wanted.append(max(xs) - s.width)
        for s, x in zip(self.slices, _packed(wanted, [s.width + gap for s in self.slices])):
            s.x = snap_down(x, 10)
        self.band_x0 = self.slices[0].x
        self.band_x1 = self.slices[-1].x + self.slices[-1].width
        self.x_right = max(self.band_x1, self.array_half) + 1000

    def x_of(self, site):
        """Centre of a site column, the end dummies at 0 and sites - 1."""
        return (2 * site - (self.sites - 1)) * self.px // 2

    def _heights(self):
        n_devices = [m for s in self.slices for m, _ in s.n]
        p_devices = [m for s in self.slices for m, _ in s.p]
        logic_n = self.logic.devices("n")
        logic_p = self.logic.devices("p")

        # array, its vss rail, the collector lines: a capacitor's two one over the other on
        # Metal2 and Metal4, the capacitors an empty row apart
        self.mim_y = [s * self.py for s in range(ROWS + 2)]
        self.array_top = self.mim_y[-1] + self.l + ENC
        self.y_ring = self.array_top + 400 + tap.TIE // 2
        caps = sorted(self.counts, reverse=True)
        first = self.y_ring + tap.TIE // 2 + L.MN_SP + PAD // 2 + 200
        self.collector_y = {k: first + 2 * j * TRACK_PITCH for j, k in enumerate(caps)}

        # rows under the nMOS, whose far side faces down
        n_top_far = max(max(-m.far_m1, -m.far_poly) for m in n_devices + logic_n)
        low = max(self.collector_y.values()) + 2 * TRACK_PITCH
        self.y_n = low + (len(FAR_N) - 1) * TRACK_PITCH + VIA_REACH + 100 + n_top_far
        self.row_y = {}
        for k, name in enumerate(FAR_N):
            self.row_y[name] = self.y_n - n_top_far - 100 - VIA_REACH - k * TRACK_PITCH

        # channel, pMOS with its far side up, rows over it
        n_top = self.y_n + max(m.near_top for m in n_devices + logic_n)
        self.channel = list(CHANNEL)
        for k, name in enumerate(self.channel):
            self.row_y[name] = n_top + 150 + k * TRACK_PITCH
        self.y_p = self.row_y[self.channel[-1]] + max(m.near_top for m in p_devices + logic_p) + 150
        far_p = max(max(-m.far_m1, -m.far_poly) for m in p_devices)
        for k, name in enumerate(FAR_P):
            self.row_y[name] = self.y_p + far_p + 100 + VIA_REACH + k * TRACK_PITCH
        reach = [self.row_y[FAR_P[-1]] + VIA_REACH + L.M1_SP + 20]
        reach += [self.y_p - m.far_m1 + L.M1_SP + 20 for m in logic_p] + [self.y_p - m.far_poly + 100 for m in logic_p]
        self.y_vdd = max(reach) + tap.TIE // 2
        span_p = max(m.span_w for m in p_devices + logic_p)
        self.well = (self.y_p - span_p - L.NW_ENC_P, self.y_vdd + tap.TIE // 2 + L.NW_ENC_NTIE)
        self.y_vss = self.well[1] + L.NW_SP_PTIE + 20 + tap.TIE // 2
        self.gate_y0 = self.y_vss + PAD // 2 + L.MN_SP + TRACK // 2 + 100
        # The block at the left edge has its nMOS row lower, on a vss rail level with the band's vss
        # line, so that its channel is taller than the band's.
        self.logic_vss = self.row_y["vss"]
        self.logic_n = self.logic_vss + tap.TIE // 2 + max(max(L.M1_SP + 20 - m.far_m1, 100 - m.far_poly)
                                                          for m in logic_n)
        low = self.logic_n + max(m.near_top for m in logic_n) + 150
        high = self.y_p - max(m.near_top for m in logic_p) - 150
        self.logic_rows = list(range(low, high + 1, TRACK_PITCH))

        # gate lines of the band
        m2, m4 = set(), set()
        for s in self.slices:
            for m, _ in s.n:
                m2 |= {m.far_gate, m.near_gate} - {None} - LONG
            for m, _ in s.p:
                m4 |= {m.far_gate, m.near_gate} - {None} - LONG
        self.tracks = {"m2": sorted(m2, key=_gate_order), "m4": sorted(m4, key=_gate_order)}
        self.track_y = {layer: {net: self.gate_y0 + k * TRACK_PITCH for k, net in enumerate(nets)}
                        for layer, nets in self.tracks.items()}

    # UNITS AND THEIR LINES
    def _units(self):
        """Each unit's site and the x of its two lines, and the extent of every collector line.

        A unit's top and bottom lines run side by side, one pair for each row of the column, the
        pairs spread across the column, so that a line couples to its own plate's partner more
        than to the lines of other capacitors."""
        self.unit_sites = []
        spans = defaultdict(list)
        pair = 2 * SLOT
        inside = self.w + 2 * ENC - 2 * 150
        step = max(pair + SLOT, snap_down((inside - pair) // max(ROWS - 1, 1), 10))
        first = snap_down((step * (ROWS - 1) + pair) // 2, 10)
        for r, row in enumerate(self.grid):
            for c, k in enumerate(row):
                if k is None:
                    continue
                x = self.x_of(c + 1)
                t_x = x + first - r * step
                self.unit_sites.append((k, r, c, t_x, t_x - pair))
                spans["t", k].append(t_x)
                spans["b", k].append(t_x - pair)
        self.spans = spans

    # SLICES
    def pins(self, s):
        """Pins of a slice: (net, x, y, side, kind, polarity) with side up or down in the cell and
        kind one of "diff", "near" (near gate contact) or "far" (far gate contact, which leaves on
        the far side)."""
        out = []
        for devices, place_of in ((s.n, lambda dx: Place(dx=s.x + dx, dy=self.y_n)),
                                  (s.p, lambda dx: Place(dx=s.x + dx, dy=self.y_p, sy=-1))):
            for m, dx in devices:
                place = place_of(dx)
                far_pad = m.fb_hi - MOS_PAD + L.POLY_CNT - L.M1_END
                for pin in m.pins:
                    kind = "diff" if not pin.gate else "far" if pin.what.endswith(".g") else "near"
                    y, side = (far_pad, "far") if kind == "far" else (pin.y, pin.side)
                    x, y = place.point(pin.x, y)
                    going = (1 if side == "near" else -1) * place.sy
                    out.append((pin.net, x, y, "up" if going > 0 else "down", kind, m.polarity))
        return out

    def _routes(self):
        """Metal3 lines of every slice, and the rows of its channel."""
        lines = [x for _, _, _, t_x, b_x in self.unit_sites for x in (t_x, b_x)]
        self.routes = []
        band = []                       # Metal3 lines of the slices placed so far
        jogs = defaultdict(list)        # Metal2 pieces on the gate rows so far
        for index, s in enumerate(self.slices):
            k = s.k
            t, b = f"t{k}", f"b{k}"
            pins = self.pins(s)
            route = {"slice": s, "rows": defaultdict(list), "pins": pins, "row": {}}

            # rows of every pin
            families = {}
            for net, px, py, side, kind, polarity in pins:
                if net in (t, b):
                    row = PLATE_ROWS[net[0], side]
                elif net == f"t{k + 1}":
                    row = "link"
                elif net in DROPS:
                    row = net if side == "up" else DROPS[net]
                elif net == "bus":
                    row = "bus_n" if side == "down" else "bus_p"
                elif net in LONG:
                    row = net
                else:
                    row = None
                    families[net, px, side] = GATE_ROWS[polarity, kind]
                route["row"][net, px, side] = row

            # pMOS strips of vp and vn drop to their lines on the nMOS side
            taken = list(band)
            for net, px, py, side, kind, polarity in pins:
                if net in DROPS and side == "down":
                    taken.append(Vertical(net, px, ("m2", self.row_y[net]), ("m2", self.row_y[DROPS[net]])))
                    route["rows"][DROPS[net]].append((net, [px]))

            # the collector lines come up to the rows of the plates under the nMOS and over the
            # pMOS, b at the left end of the slice and t at the right, far from each other
            ends = [px for n, px, py, side, kind, polarity in pins if n in (t, b)]
            span = (s.x, s.x + s.width)
            for net, layer, end in ((b, "m4", min(ends)), (t, "m2", max(ends))):
                x = self._free(end, taken, lines, span)
                upper, lower = PLATE_ROWS[net[0], "up"], PLATE_ROWS[net[0], "down"]
                taken.append(Vertical(net, x, (layer, self.collector_y[k]), ("m2", self.row_y[upper]),
                                      (self.row_y[lower],)))
                self.spans[net[0], k].append(x)
                for side, row in (("down", lower), ("up", upper)):
                    found = [px for n, px, py, s_, kind, polarity in pins if n == net and s_ == side]
                    route["rows"][row].append((net, found + [x]))

            # gate lines up to the gate lines of the band, nearest their pins
            for (net, px, side), rows in sorted(families.items(), key=lambda item: item[0][1]):
                layer = "m2" if rows[0] in GATE_ROWS["n", "near"] + GATE_ROWS["n", "far"] else "m4"
                x, row, piece = self._slot(px, taken, jogs, rows, span)
                taken.append(Vertical(net, x, ("m2", self.row_y[row]), (layer, self.track_y[layer][net])))
                jogs[row].append(piece)
                route["rows"][row].append((net, list(piece)))
                route["row"][net, px, side] = row
            route["verticals"] = [v for v in taken if v not in band]
            band += route["verticals"]

            # share switch: its far side reaches the left t strip of the next slice
            share = f"t{k + 1}"
            ends = [px for net, px, py, side, kind, polarity in pins if net == share]
            if ends:
                following = self.pins(self.slices[index + 1])
                strip = min(px for net, px, py, side, kind, polarity in following if net == share and side == "down")
                route["link"] = (min(ends), strip)
            self.routes.append(route)

    def _free(self, x, taken, lines, span):
        """x of a collector's Metal3 line near x within span, clear of the units' lines and well
        clear of the lines of other nets taken in the band."""
        others = [(other, SLOT) for other in lines] + [(v.x, CLEAR) for v in taken]
        candidates = {x} | {other + sign * room for other, room in others for sign in (-1, 1)}
        for c in sorted(candidates, key=lambda c: (abs(c - x), c)):
            if span[0] <= c <= span[1] and all(abs(c - other) >= room for other, room in others):
                return c
        raise ValueError(f"no room for a collector line near x = {x / 1000:g} um")

    def _slot(self, pin_x, taken, jogs, rows, span):
        """(x, row, Metal2 piece) of a line near pin_x within span, clear of the lines taken and
        of the rows' jogs."""
        def room(other):
            return CLEAR if _plate(other.net) else SLOT

        candidates = {pin_x} | {other.x + sign * room(other) for other in taken for sign in (-1, 1)}
        for x in sorted(candidates, key=lambda x: (abs(x - pin_x), x)):
            if not span[0] <= x <= span[1] or any(abs(x - other.x) < room(other) for other in taken):
                continue
            for toward in (x - pin_x or 1, -(x - pin_x) or -1):
                lo, hi = _segment(pin_x, x, toward)
                for row in rows:
                    if not any(lo < b + L.MN_SP and a < hi + L.MN_SP for a, b in jogs[row]):
                        return x, row, (lo, hi)
        raise ValueError(f"no room for a Metal3 line near x = {pin_x / 1000:g} um in the {rows[0]} row")

    def _ports(self):
        inputs = [p for p in netlist.ports(self.bits) if p not in ("vdd", "vss", "vp", "vn")]
        y = min(self.logic_vss - tap.TIE // 2, min(self.row_y[name] for name in FAR_N)) - 600
        self.logic.port_y = {}
        for net in inputs:
            while abs(y - self.y_ring) < PAD // 2 + L.MN_SP + TRACK // 2:
                y -= TRACK_PITCH
            self.logic.port_y[net] = y
            y -= TRACK_PITCH

    # DRAWING
    def draw(self):
        sheet = Sheet()
        self._array(sheet)
        self._collectors(sheet)
        for route in self.routes:
            self._slice(sheet, route)
        self._band(sheet)
        self.logic.draw(sheet)
        self.labels(sheet)
        return sheet

    def _unit(self, sheet, mx0, my0, k=None, t_x=None, b_x=None):
        """A unit of capacitor k with its two lines, or a dummy on vss."""
        place = Place(dx=mx0, dy=my0)
        t, b = (f"t{k}", f"b{k}") if k is not None else ("vss", "vss")
        self.unit.draw(sheet, place)
        box = place.box(*self.unit.top.box)
        xi, yc = mx0 + self.w + ENC + WIDE_SP + ISLAND // 2, my0 + snap_down(self.l // 2)
        sheet.rect(L.TOPMETAL1, box[2] - TAB, yc - TAB // 2, xi + TAB_REACH, yc + TAB // 2, net=t)
        cut(sheet, TOPVIA1, xi, yc, net=t)
        if k is None:
            # the dummy's top plate lands on its own bottom plate
            sheet.rect(L.METAL5, mx0 + self.w + ENC - 10, yc - ISLAND // 2, xi + ISLAND // 2, yc + ISLAND // 2)
            return
        square(sheet, L.METAL5, xi, yc, ISLAND, net=t)
        cut(sheet, L.VIA4, xi, yc, net=t)
        square(sheet, L.METAL4, xi, yc, PAD, net=t)
        hline(sheet, L.METAL4, yc, t_x - VIA_REACH, xi, net=t)
        cut(sheet, L.VIA3, t_x, yc, net=t)
        top = self.collector_y[k]
        vline(sheet, L.METAL3, t_x, yc - VIA_REACH, top + VIA_REACH, net=t)
        cut(sheet, L.VIA2, t_x, top, net=t)
        yb = my0 + self.l + ENC // 2
        cut(sheet, L.VIA4, b_x, yb, net=b)
        square(sheet, L.METAL4, b_x, yb, PAD, net=b)
        cut(sheet, L.VIA3, b_x, yb, net=b)
        vline(sheet, L.METAL3, b_x, yb - VIA_REACH, top + VIA_REACH, net=b)
        cut(sheet, L.VIA3, b_x, top, net=b)

    def _array(self, sheet):
        """Units, dummies and the Metal5 that joins the dummies to each other and to vss."""
        lines = {(r, c): (t_x, b_x) for k, r, c, t_x, b_x in self.unit_sites}
        dummy = set()
        for site in range(self.sites):
            for level in range(ROWS + 2):
                r, c = ROWS - level, site - 1
                active = 0 < level <= ROWS and 0 <= c < self.columns and self.grid[r][c] is not None
                mx0, my0 = self.x_of(site) - snap_down(self.w // 2), self.mim_y[level]
                if active:
                    self._unit(sheet, mx0, my0, self.grid[r][c], *lines[r, c])
                else:
                    self._unit(sheet, mx0, my0)
                    dummy.add((site, level))

        # dummy plates joined across every gap between two dummies
        plate_w, plate_h = self.w + 2 * ENC, self.l + 2 * ENC
        for site, level in dummy:
            x0 = self.x_of(site) - snap_down(self.w // 2) - ENC
            y0 = self.mim_y[level] - ENC
            if (site + 1, level) in dummy:
                sheet.rect(L.METAL5, x0 + plate_w - 10, y0, x0 + self.px + 10, y0 + plate_h)
            if (site, level + 1) in dummy:
                sheet.rect(L.METAL5, x0, y0 + plate_h - 10, x0 + plate_w, y0 + self.py + 10)

        # the ring reaches the vss rail over it at both top corners
        tap.rail(sheet, "p", -self.array_half, self.array_half, self.y_ring)
        for site, side in ((0, -1), (self.sites - 1, 1)):
            x = self.x_of(site) + side * (snap_down(self.w // 2) + ENC // 2)
            y = self.array_top - ENC // 2
            for layer in (L.VIA4, L.VIA3, L.VIA2, L.VIA1):
                cut(sheet, layer, x, y)
            for layer in (L.METAL4, L.METAL3, L.METAL2):
                square(sheet, layer, x, y, PAD)
            vline(sheet, L.METAL1, x, y - PAD // 2, self.y_ring, width=tap.TIE)

    def _collectors(self, sheet):
        for (plate, k), xs in self.spans.items():
            metal = L.METAL2 if plate == "t" else L.METAL4
            a, b = _segment(min(xs), max(xs))
            hline(sheet, metal, self.collector_y[k], a, b, net=f"{plate}{k}")

    def _slice(self, sheet, route):
        s = route["slice"]
        k = s.k
        for m, dx in s.n:
            m.draw(sheet, Place(dx=s.x + dx, dy=self.y_n))
        for m, dx in s.p:
            m.draw(sheet, Place(dx=s.x + dx, dy=self.y_p, sy=-1))

        # pins to their rows; vp and vn of the nMOS land on their own lines
        vias = defaultdict(list)
        for net, px, py, side, kind, polarity in route["pins"]:
            row = route["row"][net, px, side]
            y = self.row_y[row]
            end = y + VIA_REACH if y > py else y - VIA_REACH
            sheet.rect(L.METAL1, px - STRIP // 2, min(py, end), px + STRIP // 2, max(py, end), net=net)
            # an nMOS and a pMOS strip that meet on one row share their via
            near = [other for other in vias[row, net] if abs(px - other) < L.VIA + L.VIA_SP]
            if near:
                hline(sheet, L.METAL1, y, px, near[0], net=net, width=STRIP)
            else:
                cut(sheet, L.VIA1, px, y, net=net)
                vias[row, net].append(px)

        # rows: joins and jogs
        for row, items in route["rows"].items():
            for net, xs in items:
                a, b = xs if row.startswith("gate") else _segment(min(xs), max(xs))
                hline(sheet, L.METAL2, self.row_y[row], a, b, net=net)

        # share switch: its far side reaches the left t strip of the next slice
        if "link" in route:
            end, strip = route["link"]
            net, y = f"t{k + 1}", self.row_y["link"]
            a, b = _segment(end, strip)
            hline(sheet, L.METAL2, y, a, b, net=net)
            vline(sheet, L.METAL1, strip, y - VIA_REACH, self.row_y["t_n"], net=net, width=STRIP)
            cut(sheet, L.VIA1, strip, y, net=net)

        # Metal3 lines
        for v in route["verticals"]:
            (low_kind, low), (high_kind, high) = v.low, v.high
            vline(sheet, L.METAL3, v.x, low - VIA_REACH, high + VIA_REACH, net=v.net)
            for y in v.middle:
                cut(sheet, L.VIA2, v.x, y, net=v.net)
            for kind, y in (v.low, v.high):
                if kind == "m2":
                    cut(sheet, L.VIA2, v.x, y, net=v.net)
                elif kind == "m4":
                    cut(sheet, L.VIA3, v.x, y, net=v.net)
            if high_kind is None:
                cut(sheet, L.VIA2, v.x, high, net=v.net)
                square(sheet, L.METAL2, v.x, high, PAD, net=v.net)
                cut(sheet, L.VIA1, v.x, high, net=v.net)

    def _band(self, sheet):
        """Lines along the band: vp and vn, the bus, the gate lines, rails and wells."""
        left, lines = self.logic.x0, self.logic.x_line
        for net in ("vp", "vn"):
            hline(sheet, L.METAL2, self.row_y[net], self.band_x0, self.x_right, net=net)
        ends = defaultdict(list)
        for route in self.routes:
            for net, px, py, side, kind, polarity in route["pins"]:
                if net in LONG - {"vp", "vn"}:
                    ends[net].append(px)
        for net in ("pre", "top", "topb"):
            hline(sheet, L.METAL2, self.row_y[net], lines[net] - VIA_REACH, max(ends[net]) + VIA_REACH, net=net)

        # vss along the channel, tied to the rails at the left end and at the right edge
        left_x, right_x = self.logic.vss_x, self.x_right - tap.TIE
        hline(sheet, L.METAL2, self.row_y["vss"], left_x - VIA_REACH, right_x + VIA_REACH, net="vss")
        vline(sheet, L.METAL3, left_x, self.row_y["vss"] - VIA_REACH, self.y_vss + VIA_REACH)
        for x in (left_x, right_x):
            cut(sheet, L.VIA2, x, self.row_y["vss"])
        cut(sheet, L.VIA1, left_x, self.row_y["vss"])
        cut(sheet, L.VIA2, left_x, self.y_vss)
        square(sheet, L.METAL2, left_x, self.y_vss, PAD)
        cut(sheet, L.VIA1, left_x, self.y_vss)
        for row, polarity in (("bus_n", "n"), ("bus_p", "p")):
            bus = [px for route in self.routes for net, px, py, side, kind, pol in route["pins"]
                   if net == "bus" and pol == polarity]
            hline(sheet, L.METAL2, self.row_y[row], lines["bus"] - VIA_REACH, max(bus) + VIA_REACH, net="bus")
        ends = defaultdict(int)
        for route in self.routes:
            for v in route["verticals"]:
                ends[v.net] = max(ends[v.net], v.x)
        for layer, metal in (("m2", L.METAL2), ("m4", L.METAL4)):
            for net, y in self.track_y[layer].items():
                hline(sheet, metal, y, lines[net] - VIA_REACH, ends[net] + VIA_REACH, net=net)
        tap.rail(sheet, "p", left + tap.PSD_ENC, self.x_right - tap.PSD_ENC, self.y_vss)
        tap.rail(sheet, "n", left + L.NW_ENC_NTIE, self.x_right - L.NW_ENC_NTIE, self.y_vdd)
        for y, inset in ((self.y_vss, tap.PSD_ENC), (self.y_vdd, L.NW_ENC_NTIE)):
            sheet.rect(L.METAL1, left, y - tap.TIE // 2, left + inset, y + tap.TIE // 2)
        sheet.rect(L.NWELL, left, self.well[0], self.x_right, self.well[1])

        # vss rails joined at the right edge
        x = self.x_right - tap.TIE
        vline(sheet, L.METAL3, x, self.y_ring - VIA_REACH, self.y_vss + VIA_REACH)
        tap.rail(sheet, "p", self.array_half, self.x_right - tap.PSD_ENC, self.y_ring)
        for y in (self.y_ring, self.y_vss):
            cut(sheet, L.VIA1, x, y)
            cut(sheet, L.VIA2, x, y)
            square(sheet, L.METAL2, x, y, PAD)

    def labels(self, sheet):
        for net, (metal, x, y) in self.logic.ports().items():
            sheet.label(metal, net, x, y)
        sheet.label(L.METAL1, "vdd", self.logic.x0 + 100, self.y_vdd)
        sheet.label(L.METAL1, "vss", self.logic.x0 + 100, self.y_vss)
        for net in ("vp", "vn"):
            sheet.label(L.METAL2, net, self.x_right - 100, self.row_y[net])


# INVERTERS AND BUS SWITCHES

@dataclass
class Inverter:
    name: str
    source: str
    target: str


STEPS = {"step0": [("mb0", "n", "bus_vss", "step0", "vss")],
         "step1": [("mb1", "n", "bus_step1", "step1", "vstep1")],
         "step2": [("mb2n", "n", "bus_step2_n", "step2", "vstep2"), ("mb2p", "p", "bus_step2_p", "step2b", "vstep2")],
         "step3": [("mb3", "p", "bus_step3", "step3b", "vstep3")],
         "step4": [("mb4", "p", "bus_vref", "step4b", "vref")]}
STEP_INVERTERS = {"step2": Inverter("mis2", "step2", "step2b"), "step3": Inverter("mis3", "step3", "step3b"),
                  "step4": Inverter("mis4", "step4", "step4b")}


class Logic:
    """The block at the left edge, its rows level with those of the band.

    Its nMOS row stands over a vss rail of its own and its pMOS row shares the band's vdd rail,
    with the channel rows of the band between them. Every control has a Metal3 line from its
    port, a Metal2 stub at the left edge under the block, up to the channel and, for the gates
    of the band, on to the gate lines over it. Each inverter sits under the lines of its input
    and output, and each bus switch under those of its gate and supply."""

    def __init__(self, bank, x0):
        self.bank = bank
        s, bits = bank.sizes, bank.bits
        switched = netlist.switched(bits)
        self.rows = {"n": [], "p": []}
        self.x_line = {}
        cells = [([], ["pre", "bus"] + [f"share{k}" for k in range(netlist.SHARED - 1, 0, -1)])]
        for inverter in ([Inverter(f"mip{k}", f"cp{k}", f"cp{k}b") for k in switched]
                         + [Inverter(f"min{k}", f"cn{k}", f"cn{k}b") for k in switched] + [Inverter("mitop", "top", "topb")]):
            cells.append(([(self._inverter(inverter, polarity), True) for polarity in "np"], [inverter.source, inverter.target]))
        for step, switches in STEPS.items():
            devices = []
            if step in STEP_INVERTERS:
                devices += [(self._inverter(STEP_INVERTERS[step], polarity), False) for polarity in "np"]
            nets = [step]
            for name, kind, group, gate, source in switches:
                w, l, f = s[group]
                try:
                    devices.append((Mos(name, kind, w, l, [gate] * f, _repeat(source, "bus", f), gate,
                                        rail_nets={"vss"} & {source}), False))
                except ValueError as error:
                    raise ValueError(f"size group {group!r}: {error}") from None
                if source != "vss" and source not in nets:
                    nets.append(source)
            cells.append((devices, nets))

        # cells from the band out, each under its own lines
        edge = x0
        gap = DEVICE_GAP["poly", "poly"] + 100
        for devices, nets in cells:
            for k, net in enumerate(nets):
                self.x_line[net] = edge - k * SLOT
            left = edge - (len(nets) - 1) * SLOT - SLOT
            mirrored = [d for d in devices if d[1]]
            if mirrored:
                # an inverter's gate contact lies under its input line
                for m, _ in devices:
                    x = self.x_line[nets[0]] - GATE_X
                    self.rows[m.polarity].append((m, x, True))
                    left = min(left, x - max(hi for _, hi in m.extents().values()) - gap)
            else:
                # The step inverter's two devices stand one over the other, the nMOS switches out
                # from them and the pMOS switches out from those, so that no strip of one row
                # meets a strip of the other on another net.
                right = edge + SLOT
                pair = [m for m, _ in devices if m.name.startswith("mis")]
                if pair:
                    x = snap_down(min(right - max(hi for _, hi in m.extents().values()) for m in pair))
                    for m in pair:
                        self.rows[m.polarity].append((m, x, False))
                    right = x + min(lo for m in pair for lo, _ in m.extents().values()) - gap
                for polarity in "np":
                    for m, _ in [d for d in devices if d[0].polarity == polarity and d[0] not in pair]:
                        ext = m.extents()
                        x = snap_down(right - max(hi for _, hi in ext.values()))
                        self.rows[polarity].append((m, x, False))
                        right = x + min(lo for lo, _ in ext.values()) - gap
                left = min(left, right)
            edge = snap_down(left - SLOT, 10)
        self.x0 = min(min(self.x_line.values()), min(x + min(lo for lo, _ in m.extents().values())
                                                    for row in self.rows.values() for m, x, _ in row)) - 1500

    def _inverter(self, inverter, polarity):
        group = "logic_n" if polarity == "n" else "logic_p"
        w, l, f = self.bank.sizes[group]
        supply = SUPPLY[polarity]
        try:
            return Mos(f"{inverter.name}{polarity}", polarity, w, l, [inverter.source] * f,
                       _repeat(supply, inverter.target, f), inverter.source, rail_nets={supply})
        except ValueError as error:
            raise ValueError(f"size group {group!r}: {error}") from None

    def devices(self, polarity):
        return [m for m, _, _ in self.rows[polarity]]

    def place(self, polarity, x, mirrored):
        b = self.bank
        if polarity == "n":
            return Place(dx=x, dy=b.logic_n, sx=-1 if mirrored else 1)
        return Place(dx=x, dy=b.y_p, sx=-1 if mirrored else 1, sy=-1)

    # ROUTING
    def route(self):
        """Channel rows of the block. Nets of nMOS pins alone take the lowest rows and nets of pMOS
        pins alone the highest, so that no strip of one row meets a strip of the other."""
        b = self.bank
        self.pins = []
        for polarity, row in self.rows.items():
            for m, x, mirrored in row:
                for pin in m.placed_pins(self.place(polarity, x, mirrored)):
                    self.pins.append(pin)
        xs, sides = defaultdict(list), defaultdict(set)
        for pin in self.pins:
            if pin.net not in SUPPLY.values():
                xs[pin.net].append(pin.x)
                sides[pin.net].add(pin.side)
        for net in xs:
            if net in self.x_line:
                xs[net].append(self.x_line[net])
        intervals = {net: _segment(min(v), max(v)) for net, v in xs.items()}
        rows = list(range(len(b.logic_rows)))
        index = {row: row for row in rows}
        used = {row: [] for row in rows}
        self.segments = {}

        def fits(net, row):
            # strips of an nMOS and a pMOS pin nearby must stay two rows apart, or meet on one
            for pin in self.pins:
                if pin.net != net:
                    continue
                for other in self.pins:
                    if other.side == pin.side or abs(other.x - pin.x) >= STRIP + L.M1_SP:
                        continue
                    if other.net in self.segments:
                        there = index[self.segments[other.net][0]]
                    else:
                        continue
                    n_row, p_row = (index[row], there) if pin.side == "up" else (there, index[row])
                    if not (other.net == net and n_row == p_row) and p_row - n_row < 2:
                        return False
            return True

        order = sorted(intervals, key=lambda net: (0 if sides[net] == {"up"} else 1 if len(sides[net]) > 1 else 2,
                                                   intervals[net], net))
        for net in order:
            lo, hi = intervals[net]
            tries = rows[::-1] if sides[net] == {"down"} else rows
            for row in tries:
                if all(hi + L.MN_SP <= a or c + L.MN_SP <= lo for a, c in used[row]) and fits(net, row):
                    used[row].append((lo, hi))
                    self.segments[net] = (row, lo, hi)
                    break
            else:
                raise ValueError(f"the logic channel has no row left for {net}")
        edge = min(b.band_x0, -b.array_half) - L.MN_SP - TRACK
        if any(hi > edge for row, lo, hi in self.segments.values()):
            raise ValueError("the logic channel reaches into the band")
        self.vss_x = min(b.band_x0, -b.array_half) - 750

    def row_of(self, pin):
        return self.segments[pin.net][0]

    # DRAWING
    def draw(self, sheet):
        b = self.bank
        for polarity, row in self.rows.items():
            for m, x, mirrored in row:
                m.draw(sheet, self.place(polarity, x, mirrored))
        for pin in self.pins:
            if pin.net in SUPPLY.values():
                rail = b.logic_vss if pin.net == "vss" else b.y_vdd
                sheet.rect(L.METAL1, pin.x - STRIP // 2, min(pin.y, rail), pin.x + STRIP // 2, max(pin.y, rail))
                continue
            y = b.logic_rows[self.row_of(pin)]
            end = y + VIA_REACH if pin.side == "up" else y - VIA_REACH
            sheet.rect(L.METAL1, pin.x - STRIP // 2, min(pin.y, end), pin.x + STRIP // 2, max(pin.y, end), net=pin.net)
            cut(sheet, L.VIA1, pin.x, y, net=pin.net)
        for net, (row, lo, hi) in self.segments.items():
            hline(sheet, L.METAL2, b.logic_rows[row], lo, hi, net=net)

        # well of the pMOS row, vss rail, joined to the band's at the left edge
        span = max(m.span_w for m in self.devices("p"))
        sheet.rect(L.NWELL, self.x0, b.y_p - span - L.NW_ENC_P, min(b.band_x0, -b.array_half) - 500, b.well[1])
        xs = [place.box(0, 0, m.width, 0) for m, x, mirrored in self.rows["p"]
              for place in [self.place("p", x, mirrored)]]
        sheet.rect(L.PSD, min(box[0] for box in xs) - L.PSD_GATE, b.y_p - span - L.PSD_GATE,
                   max(box[2] for box in xs) + L.PSD_GATE, b.y_p + L.PSD_GATE)
        tap.rail(sheet, "p", self.x0 + tap.PSD_ENC, self.vss_x + tap.TIE, b.logic_vss)
        tap.rail(sheet, "p", self.x0 + tap.PSD_ENC, -b.array_half, b.y_ring)
        x = self.x0 + tap.TIE
        vline(sheet, L.METAL3, x, b.y_ring - VIA_REACH, b.y_vss + VIA_REACH)
        for y in (b.y_ring, b.logic_vss, b.y_vss):
            cut(sheet, L.VIA1, x, y)
            cut(sheet, L.VIA2, x, y)
            square(sheet, L.METAL2, x, y, PAD)

        # lines between the gate lines of the band, the channel and the ports
        reach = defaultdict(list)
        for net, (row, lo, hi) in self.segments.items():
            if net in self.x_line:
                reach[net].append(b.logic_rows[row])
        for layer in ("m2", "m4"):
            for net, y in b.track_y[layer].items():
                reach[net].append(y)
                cut(sheet, L.VIA2 if layer == "m2" else L.VIA3, self.x_line[net], y, net=net)
        for net, rows in (("pre", ("pre",)), ("top", ("top",)), ("topb", ("topb",)), ("bus", ("bus_n", "bus_p"))):
            for row in rows:
                reach[net].append(b.row_y[row])
                cut(sheet, L.VIA2, self.x_line[net], b.row_y[row], net=net)
        for net, y in self.port_y.items():
            reach[net].append(y)
            cut(sheet, L.VIA2, self.x_line[net], y, net=net)
            hline(sheet, L.METAL2, y, self.x0, self.x_line[net] + VIA_REACH, net=net)
        for net, ys in reach.items():
            if len(ys) > 1:
                vline(sheet, L.METAL3, self.x_line[net], min(ys) - VIA_REACH, max(ys) + VIA_REACH, net=net)
                for row, lo, hi in [self.segments[net]] if net in self.segments else []:
                    cut(sheet, L.VIA2, self.x_line[net], b.logic_rows[row], net=net)

    def ports(self):
        """{port: (metal, x, y)} of the ports that the block labels."""
        return {net: (L.METAL2, self.x0 + 100, y) for net, y in self.port_y.items()}


def _packed(wanted, widths):
    """Left ends nearest to wanted, in order, each at least its width from the next (least squares)."""
    offsets = [sum(widths[:i]) for i in range(len(wanted))]
    targets = [w - o for w, o in zip(wanted, offsets)]
    blocks = []                                  # [mean, count]
    for value in targets:
        blocks.append([value, 1])
        while len(blocks) > 1 and blocks[-2][0] > blocks[-1][0]:
            (a, n), (b, m) = blocks[-2], blocks[-1]
            blocks[-2:] = [[(a * n + b * m) / (n + m), n + m]]
    out = []
    for mean, count in blocks:
        out += [mean] * count
    return [round(z + o) for z, o in zip(out, offsets)]


def _plate(net):
    return len(net) > 1 and net[0] in "tb" and net[1:].isdigit()


def _gate_order(net):
    """Gate lines from the plate switches out to the transmission gates, MSB last."""
    for order, prefix in enumerate(("pre", "top", "share", "cp", "cn")):
        if net.startswith(prefix):
            digits = "".join(ch for ch in net if ch.isdigit())
            return order, int(digits) if digits else 0, net
    return 9, 0, net


# OUTPUT

def build(sizes=None, bits=8, unit_w_um=4.8, unit_l_um=4.8):
    """(Bank, gdstk.Library) with the top cell "dac", lower left corner at the origin."""
    bank = Bank(sizes, bits, unit_w_um, unit_l_um)
    sheet = bank.draw()
    x0, y0, x1, y1 = sheet.bbox()
    moved = Sheet()
    for layer, boxes in sheet.shapes.items():
        moved.shapes[layer] = [(a - x0, b - y0, c - x0, d - y0) for a, b, c, d in boxes]
    moved.labels = [(layer, text, x - x0, y - y0) for layer, text, x, y in sheet.labels]
    for net, items in sheet.wiring.items():
        moved.wiring[net] = [(layer, (a - x0, b - y0, c - x0, d - y0)) for layer, (a, b, c, d) in items]
    bank.sheet, bank.shift = moved, (-x0, -y0)
    bank.size_um = ((x1 - x0) / 1000, (y1 - y0) / 1000)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(moved.gds_cell(CELL))
    return bank, library


def write(sizes, bits, unit_w_um, unit_l_um, path):
    """Write top cell "dac" to the GDS at path and return its (width, height) in um."""
    bank, library = build(sizes, bits, unit_w_um, unit_l_um)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return bank.size_um


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print("usage: python3 -m csar.layout.dac OUT.gds [BITS]", file=sys.stderr)
        return 2
    bits = int(argv[1]) if len(argv) == 2 else 8
    width, height = write(None, bits, 4.8, 4.8, argv[0])
    print(f"{argv[0]}: dac {width:.2f} x {height:.2f} um = {width * height:.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
