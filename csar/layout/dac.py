import itertools
import math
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
from .mos import GATE_X, STRIP, Mos, contact_rows
from .route import Canvas, Place, snap, snap_down

CELL = "dac"
TOPVIA1 = (125, 0)
MIN_W = L.ACT_W

# UNIT CELL (nm)
ENC = cmim.M5_ENC_MIM                          # Metal5 plate beyond the MIM
ISLAND = cmim.VMIM + 2 * 100                   # Metal5 under a TopVia1 (TV1.c)
WIDE_SP = 300                                  # beside a plate wider than 0.39 um (Mn.e is 0.24)
TAB = cmim.TM1_W                               # TopMetal1 from the top plate out to its TopVia1
TAB_REACH = cmim.VMIM // 2 + cmim.TM1_ENC_VMIM
SHIELD = L.MN_W                                # Metal5 vss line between two plates
GAP = 2 * WIDE_SP + SHIELD                     # plate to plate between the rows of dummies
VMIM_Y = cmim.MIM_ENC_VMIM + cmim.VMIM // 2     # the one Vmim of a unit, from the MIM's edge
WALL_TM1 = cmim.TM1_W                          # TopMetal1 vss wall between two units
TM1_SP = 1640                                  # TM1.b

# ROUTING (nm)
# Metal2 to Metal4 lines stay 0.2 um wide, to keep clear of the wide-metal spacings.
TRACK = L.MN_W
TRACK_PITCH = TRACK + L.MN_SP                  # 0.41 um
LINE = L.MN_W
SLOT = 420                                     # Metal3 lines side by side
VIA_REACH = L.VIA // 2 + L.MN_END              # line end beyond a via centre
TRACK_MIN = 800                                # Metal2 area 0.16 um2 at 0.2 um wide
PAD = 380                                      # Metal landing pad at a via stack
DEVICE_GAP = {("activ", "activ"): L.ACT_SP + 20, ("m1", "m1"): L.M1_SP + 20, ("poly", "poly"): L.GAT_SP + 20,
              ("poly", "activ"): L.GAT_ACT + 20, ("activ", "poly"): L.GAT_ACT + 20}
SUPPLY = {"n": "vss", "p": "vdd"}

# FINGERS OF THE UNIT SWITCHES (nm)
END = L.ACT_CNT + L.CNT // 2                   # strip centre to the end of its Activ
CONTACT_W = 2 * L.ACT_CNT + L.CNT              # Activ pad of a narrow finger at its contact
NARROW_CUT = L.GAT_ACT + L.ACT_CNT             # contact to gate beside such a pad
GATE_PAD = L.CNT + 2 * L.POLY_CNT              # GatPoly around a gate contact
HEAD_CUT = (L.POLY_CNT, L.POLY_CNT + L.CNT)    # contact in its pad
HEAD_M1 = (L.POLY_CNT - L.M1_END, L.POLY_CNT + L.CNT + L.M1_END)
STRIP_END = 20                                 # a strip's Metal1 stops this short of the Activ's head side

# Rows of a unit cell, from its MIM down. The gate rows of the nMOS lie between the substrate tie
# and the nMOS, those of the pMOS between the pMOS and the well tie. In the channel vp and vn
# run at its two edges, each a track away from the join of its plate, and the bus in the middle,
# a track away from either join.
N_GATES = ["pre", "top", "share", "cp", "cn"]
P_GATES = ["cnb", "cpb", "topb"]
CHANNEL = ["vp", "jog", "t", "gap_t", "bus", "gap_b", "b", "gap", "vn"]
CONNECTORS = 7                                 # gate lines that leave one cell, at most
SLEEVE = L.MN_W + L.MN_SP                      # riser of the top plate to the vss lines beside it
BALLAST = 900                                  # C0's extra line of its top plate, beside vss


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
    # the pMOS strips of a transmission gate are those of its nMOS, carried on
    for pair in (("select_n", "select_p"), ("charge_n", "charge_p")):
        if out[pair[0]][2] != out[pair[1]][2]:
            raise ValueError(f"size groups {pair[0]!r} and {pair[1]!r} need the same number of fingers")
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
    """(k, index) of the unit at every site of row A (upper) and row B (lower), None for a dummy.

    C3 to C0 stand side by side in the middle of row A, in that order, so that each reaches the
    share switch of the next, and C4 stands in the middle of row B. Every other capacitor has
    its units in pairs at sites opposite each other through the centre, so that its centroid is
    the centre; the smaller capacitors take the pairs nearest the centre."""
    counts = dict(zip(range(bits - 1, -1, -1), netlist.units(bits)))
    pairs = [k for k in sorted(counts) if k > netlist.SHARED for _ in range(counts[k] // 2)]
    columns = len(pairs) + netlist.SHARED
    grid = [[None] * columns for _ in range(2)]
    first = (columns - netlist.SHARED) // 2
    for offset, k in enumerate(range(netlist.SHARED - 1, -1, -1)):
        grid[0][first + offset] = (k, 0)
    grid[1][columns - 1 - first - 1] = (netlist.SHARED, 0)
    centre = (columns - 1) / 2
    free = sorted((c for c in range(columns) if grid[0][c] is None), key=lambda c: (abs(c - centre), c))
    used = defaultdict(int)
    for k, c in zip(pairs, free):
        for row, column in ((0, c), (1, columns - 1 - c)):
            grid[row][column] = (k, used[k])
            used[k] += 1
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


class Painter:
    """Drawing in a frame of its own, placed on the sheet."""

    def __init__(self, sheet, place=None):
        self.sheet, self.place = sheet, place or Place()

    def rect(self, layer, x0, y0, x1, y1, net=None):
        self.sheet.rect(layer, x0, y0, x1, y1, place=self.place, net=net)

    def cut(self, layer, x, y, net=None):
        size = cmim.VMIM if layer == TOPVIA1 else L.VIA
        h = size // 2
        self.rect(layer, x - h, y - h, x - h + size, y - h + size, net=net)

    def square(self, layer, x, y, size, net=None):
        h = size // 2
        self.rect(layer, x - h, y - h, x + h, y + h, net=net)

    def vline(self, layer, x, y0, y1, net=None, width=LINE):
        self.rect(layer, x - width // 2, min(y0, y1), x + width // 2, max(y0, y1), net=net)

    def hline(self, layer, y, x0, x1, net=None, width=TRACK):
        self.rect(layer, min(x0, x1), y - width // 2, max(x0, x1), y + width // 2, net=net)

    def stack(self, x, y, low, high, net=None, pad=True):
        """Vias from Metal low up to Metal high at (x, y), with pads on the metals between, or
        short vertical lines where pad is false."""
        cuts = {1: L.VIA1, 2: L.VIA2, 3: L.VIA3, 4: L.VIA4}
        metals = {2: L.METAL2, 3: L.METAL3, 4: L.METAL4}
        for level in range(low, high):
            self.cut(cuts[level], x, y, net=net)
            if level > low and pad:
                self.square(metals[level], x, y, PAD, net=net)
            elif level > low:
                self.vline(metals[level], x, y - TRACK_MIN // 2 + 40, y + TRACK_MIN // 2 - 40, net=net)


def cut(canvas, layer, x, y, net=None):
    Painter(canvas).cut(layer, x, y, net)


def vline(canvas, layer, x, y0, y1, net=None, width=LINE):
    Painter(canvas).vline(layer, x, y0, y1, net, width)


def hline(canvas, layer, y, x0, x1, net=None, width=TRACK):
    Painter(canvas).hline(layer, y, x0, x1, net, width)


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


# SWITCHES OF ONE UNIT

@dataclass
class Part:
    """A device of a unit cell. gates and diffs hold the role of each finger and diffusion, first
    the place of its leftmost strip on the cell's strip grid."""
    name: str
    polarity: str
    group: str
    gates: list
    diffs: list
    first: int


def _repeat(a, b, fingers):
    """Diffusions of a device of this many fingers between nets a and b, a on the left."""
    return [a if k % 2 == 0 else b for k in range(fingers + 1)]


def parts(kind, sizes):
    """Devices of a cell of this kind, and its number of strips: "msb" for a unit charged from
    the bus, "lsb" for C2 and C1, which are cleared and share their top plates, and "last" for
    C0, which is never switched and keeps the strips of the others. The share switch of C2 to C0
    stands at the cell's left edge and joins its top plate to that of the cell on its left
    ("link"), whose join so stays short and away from the bottom plate."""
    found, strip = [], 0

    def add(name, polarity, group, gates, diffs, under=False):
        nonlocal strip
        found.append(Part(name, polarity, group, gates, diffs, strip))
        if not under:
            strip += len(diffs)

    if kind != "msb":
        f = sizes["share"][2]
        add("share", "n", "share", ["share"] * f, _repeat("link", "t", f))
    f = sizes["ground"][2]
    add("ground", "n", "ground", ["pre"] * f, _repeat("vss", "b", f))
    f = sizes["select_n"][2]
    if kind == "last":
        strip += 4 * f + 1
    else:
        add("select_p", "p", "select_p", ["cnb", "cpb"] * 2 * f, ["b", "vp", "t", "vn"] * f + ["b"], under=True)
        add("select_n", "n", "select_n", ["cn", "cp"] * 2 * f, ["b", "vp", "t", "vn"] * f + ["b"])
    if kind == "msb":
        f = sizes["charge_n"][2]
        add("charge_p", "p", "charge_p", ["topb"] * f, _repeat("t", "bus", f), under=True)
        add("charge_n", "n", "charge_n", ["top"] * f, _repeat("t", "bus", f))
    else:
        f = sizes["clear"][2]
        add("clear", "n", "clear", ["top"] * f, _repeat("t", "vss", f))
    return found, strip


def strip_pitch(sizes):
    """Strip to strip, the same in every device of a cell so that nMOS and pMOS strips line up."""
    pitch = GATE_PAD + L.GAT_SP
    for group in ("select_n", "select_p", "charge_n", "charge_p", "ground", "clear", "share"):
        w, l, _ = sizes[group]
        cut_to_gate = NARROW_CUT if w < CONTACT_W else L.CNT_ACT_POLY
        pitch = max(pitch, l + 2 * cut_to_gate + L.CNT)
    return -snap_down(-pitch, 10)


def head_gap(pitch):
    """Activ to the GatPoly pad of a gate contact. The contact's Metal1 must clear the strips'
    Metal1, half a pitch to the side, which ends STRIP_END short of the Activ."""
    side = pitch // 2 - STRIP
    clear = L.M1_SP + 5
    rise = math.sqrt(clear ** 2 - side ** 2) if side < clear else 0
    need = rise - STRIP_END - HEAD_M1[0]
    return max(L.GAT_ACT, L.CNT_POLY_ACT - HEAD_CUT[0], -snap_down(-need, 10))


class Fingers:
    """A device of a cell drawn finger by finger: every gate has a contact of its own at its head,
    and every diffusion a Metal1 strip that leaves on the other side.

    In its own frame the Activ spans y from 0 to w with the heads above; fy maps that frame's y
    to the cell's."""

    def __init__(self, part, sizes, pitch, head, x0):
        self.part = part
        self.w, self.l, _ = sizes[part.group]
        self.head = head
        self.strips = [x0 + (part.first + k) * pitch for k in range(len(part.diffs))]
        self.gates = [x + pitch // 2 for x in self.strips[:-1]]
        self.narrow = self.w < CONTACT_W
        self.cuts = [self.w - CONTACT_W + L.ACT_CNT] if self.narrow else contact_rows(self.w)
        self.strip_top = self.cuts[-1] + L.CNT + L.M1_END
        self.pad = self.w + head

    def draw(self, paint, fy, nets):
        def rect(layer, x0, y0, x1, y1, net=None):
            paint.rect(layer, x0, fy(y0), x1, fy(y1), net=net)

        w = self.w
        rect(L.ACTIV, self.strips[0] - END, 0, self.strips[-1] + END, w)
        for x in self.strips:
            if self.narrow:
                rect(L.ACTIV, x - CONTACT_W // 2, w - CONTACT_W, x + CONTACT_W // 2, w)
            for y in self.cuts:
                rect(L.CONT, x - L.CNT // 2, y, x + L.CNT // 2, y + L.CNT)
        for x, role in zip(self.gates, self.part.gates):
            g0 = snap_down(x - self.l / 2)
            rect(L.GATPOLY, g0, -L.GAT_EXT, g0 + self.l, self.pad + GATE_PAD)
            rect(L.GATPOLY, x - GATE_PAD // 2, self.pad, x + GATE_PAD // 2, self.pad + GATE_PAD)
            rect(L.CONT, x - L.CNT // 2, self.pad + HEAD_CUT[0], x + L.CNT // 2, self.pad + HEAD_CUT[1])
            rect(L.METAL1, x - STRIP // 2, self.pad + HEAD_M1[0], x + STRIP // 2, self.pad + HEAD_M1[1], net=nets[role])


# THE BANK

class Bank:
    """Two rows of unit cells, the gate lines between them, and the logic at the left edge.

    A unit cell is one MIM unit with its own switches under it, and it is drawn the same for
    every unit: row A hangs from its MIM row, and row B is row A turned by half a turn, so that
    the gate lines of both run between the rows. A vss wall of every metal stands between two
    cells and a Metal5 vss line between their plates, so no plate sees another. C3 to C0 add
    their share switches and the joins of their top plates. A ring of dummy units closes the
    array; vp and vn leave at the right edge."""

    def __init__(self, sizes=None, bits=8, unit_w_um=4.8, unit_l_um=4.8):
        self.bits = bits
        self.sizes = resolve(sizes)
        self.w, self.l = unit_nm("unit_w_um", unit_w_um), unit_nm("unit_l_um", unit_l_um)
        self.grid = placement(bits)
        self.columns = len(self.grid[0])
        self.sites = self.columns + 2
        self.pitch = strip_pitch(self.sizes)
        self.head = head_gap(self.pitch)
        self.kinds = {kind: parts(kind, self.sizes) for kind in ("msb", "lsb", "last")}
        self._across()
        # The logic stands between the ties of a row. Where its channel is short of rows, the
        # rows of the cells grow between the gate rows of the pMOS and the well tie, where no
        # plate is wired.
        for self.stretch in range(0, 40 * TRACK_PITCH, TRACK_PITCH):
            self._down()
            self._logic()
            try:
                for block in self.blocks:
                    block.route()
            except ValueError as error:
                if "no row left" not in str(error):
                    raise
                continue
            break
        else:
            raise ValueError("the logic does not fit between the ties of a row")
        self._tracks()
        self._ports()

    def kind(self, k):
        if k in netlist.charged(self.bits):
            return "msb"
        return "last" if k == 0 else "lsb"

    def x_site(self, site):
        """Left edge of a site column; the end dummies stand at 0 and sites - 1."""
        return site * self.px

    # FLOORPLAN ACROSS
    def _across(self):
        """Site pitch, the strips of each kind of cell and the x of its lines.

        The gate lines of row A take every other slot, and those of row B, turned, fall between
        them, so that the gate lines of the two rows never meet between the rows."""
        strips = max(count for _, count in self.kinds.values())
        margin = STRIP // 2 + L.M1_SP + 20 + STRIP // 2
        spread = 2 * CONNECTORS - 1
        # the TopMetal1 wall keeps MIM.e to the MIMs either side and TM1.b to the top plate's strip
        beside = cmim.TM1_SP_MIM + WALL_TM1 // 2
        reach = WALL_TM1 // 2 + TM1_SP + TAB // 2
        site = max(self.w + 2 * beside, (strips - 1) * self.pitch + 2 * margin, (spread + 1) * SLOT + 2 * SLOT,
                   2 * reach)
        self.px = -snap_down(-site, 20)
        self.mx = snap_down((self.px - self.w) // 2)
        self.first_strip = {kind: snap_down((self.px - (count - 1) * self.pitch) // 2, 10)
                            for kind, (_, count) in self.kinds.items()}
        x0 = snap_down((self.px - spread * SLOT) // 2)
        self.slots = [x0 + k * SLOT for k in range(spread)]
        self.fingers = {kind: [Fingers(part, self.sizes, self.pitch, self.head, self.first_strip[kind])
                               for part in devices] for kind, (devices, _) in self.kinds.items()}

        # the top plate's TopVia1 on a strip of the top plate of a unit charged from the bus
        t_strips = [x for f in self.fingers["msb"] for x, role in zip(f.strips, f.part.diffs) if role == "t"]
        inside = [x for x in t_strips if reach <= x <= self.px - reach] or [snap_down(self.px // 2, 10)]
        self.t_x = min(inside, key=lambda x: (abs(x - self.px // 2), x))
        self.risers, self.connectors = {}, {}
        for kind in self.kinds:
            self.risers[kind], self.connectors[kind] = self._lines(kind)

    def _lines(self, kind):
        """Risers of the two plates, each over a strip of its own plate, and the slot of every gate
        line. A gate line of the nMOS runs down over the strips of the channel: pre must stay off
        both plates, top and share off the top plate, and cp and cn must see both plates alike, or
        their edges would leave charge on the plates that does not scale with the units."""
        fingers = self.fingers[kind]
        strips = [(x, role) for f in fingers if f.part.polarity == "n" for x, role in zip(f.strips, f.part.diffs)]
        # a strip that runs on to its pMOS runs past a gate line for the whole channel, one of an
        # nMOS alone only down to its row
        across = {x for f in fingers if f.part.polarity == "p" for x in f.strips}
        heads = defaultdict(list)
        for f in fingers:
            for x, role in zip(f.gates, f.part.gates):
                heads[f.part.polarity, role].append(x)
        nets = sorted(heads, key=lambda key: (key[0], key[1]))
        gates = self.slots[0::2]

        def near(slot, roles, risers):
            # strips couple strongly within a few hundred nm, the risers on Metal4 far wider;
            # the top plate's riser is walled in by vss and counts a third
            found = 0.0
            for x, role in strips:
                d = abs(x - slot)
                if role in roles:
                    found += (1.0 if x in across else 0.3) * (1.0 if d < 150 else 0.5 if d < 250 else 0.2 if d < 350 else 0.0)
            for x, weight in risers:
                d = abs(x - slot)
                found += weight * (1.0 if d < 450 else 0.6 if d < 900 else 0.3 if d < 1500 else 0.0)
            return found

        def cost(key, slot, t_riser, b_riser):
            polarity, role = key
            mean = sum(heads[key]) / len(heads[key])
            found = abs(slot - mean) / 1e4
            if polarity == "p":
                return found
            top = near(slot, ("t", "link"), [(t_riser, 0.3)])
            bottom = near(slot, ("b",), [(b_riser, 1.0)])
            if role == "pre":
                return found + 10 * (top + bottom)
            if role == "top":
                # top falls as the cleared top plates are left open: its line must not cross their
                # join in the channel
                span = [x for x, r in strips if r == "t"] + [t_riser]
                crossing = min(span) - SLOT < slot < max(span) + SLOT
                return found + 10 * top + 10 * crossing
            if role == "share":
                return found + 10 * top
            return found + abs(top - bottom)

        best = None
        t_options = [x for x, role in strips if role == "t"]
        b_options = [x for x, role in strips if role == "b"]
        for t_riser in t_options:
            for b_riser in b_options:
                # the bottom plate's riser keeps clear of the vss beside the top plate's and of its
                # jog from the TopVia1
                jog = (min(t_riser, self.t_x) - PAD, max(t_riser, self.t_x) + PAD)
                if abs(b_riser - t_riser) < 2 * SLEEVE or jog[0] < b_riser < jog[1]:
                    continue
                free_n = [x for x in gates if min(abs(x - t_riser), abs(x - b_riser)) >= SLOT - 10]
                for chosen in itertools.permutations(gates, len(nets)):
                    if any(key[0] == "n" and x not in free_n for key, x in zip(nets, chosen)):
                        continue
                    total = sum(cost(key, x, t_riser, b_riser) for key, x in zip(nets, chosen))
                    total += (abs(t_riser - self.t_x) + abs(b_riser - self.t_x)) / 1e5
                    if best is None or total < best[0]:
                        best = (total, (t_riser, b_riser), dict(zip((key[1] for key in nets), chosen)))
        if best is None:
            raise ValueError(f"no slots for the gate lines of a {kind} cell")
        return best[1], best[2]

    # FLOORPLAN DOWN
    def _down(self):
        """Heights in a cell's own frame, y = 0 at the bottom of its MIM and the switches below,
        and the rows, the zone of the gate lines and the dummy rows in the cell's."""
        s = self.sizes
        head_top = self.head + HEAD_M1[1]
        n_w = max([s[g][0] for g in ("select_n", "charge_n", "ground", "clear", "share")] + [CONTACT_W])
        p_w = max([s[g][0] for g in ("select_p", "charge_p")] + [CONTACT_W])
        y = {"b_via": -ENC // 2, "island": -(ENC + WIDE_SP + ISLAND // 2)}
        y["shield"] = -(ENC + L.MN_SP + 40 + PAD // 2)
        y["ptie"] = y["island"] - TAB_REACH - 300
        top = y["ptie"] - tap.TIE // 2 - L.M1_SP - 40 - VIA_REACH
        for k, name in enumerate(N_GATES):
            y["gate_" + name] = top - k * TRACK_PITCH
        self.n_head = y["gate_" + N_GATES[-1]] - VIA_REACH - 100 - head_top
        for k, name in enumerate(CHANNEL):
            y[name] = self.n_head - n_w - 250 - k * TRACK_PITCH
        self.p_head = y[CHANNEL[-1]] - 250 - p_w
        for k, name in enumerate(P_GATES):
            y["gate_" + name] = self.p_head - head_top - 100 - VIA_REACH - k * TRACK_PITCH
        y["ntie"] = y["gate_" + P_GATES[-1]] - VIA_REACH - L.M1_SP - 20 - tap.TIE // 2 - self.stretch
        y["well"] = (y["ntie"] - tap.TIE // 2 - L.NW_ENC_NTIE, self.p_head + p_w + L.NW_ENC_P)
        y["psd"] = (self.p_head - L.PSD_GATE, self.p_head + p_w + L.PSD_GATE)
        y["bottom"] = y["well"][0] - 300
        self.y = y

        # row B at its MIM's top edge y_b, row A above it at its MIM's bottom edge y_a; the gate
        # lines of the two logic blocks take the two ends of the zone, a row apart
        count = 6 + 4 * len(netlist.switched(self.bits))
        self.zone = (-(-count // 2) + 2) * TRACK_PITCH + 2 * 300
        self.y_b = 0
        self.y_a = self.y_b - 2 * y["bottom"] + self.zone
        self.zone_top = self.y_a + y["bottom"]
        self.zone_bottom = self.y_b - y["bottom"]

        # dummy rows, MIM bottom edges
        self.y_top = self.y_a + self.l + 2 * ENC + GAP
        self.y_bottom = self.y_b - 2 * self.l - 2 * ENC - GAP

    def _tracks(self):
        """Gate lines between the rows, alternately on Metal2 and Metal4: those of the block over
        them at the top, those of the block under them at the bottom. The lines that switch in
        the precharge have lines of the search beside them and over or under them, as a line
        between two that switch the other way would be kicked past the rails."""
        busy = ["pre", "top", "topb"] + [f"share{k}" for k in range(netlist.SHARED - 1, 0, -1)]
        quiet = []
        for k in netlist.switched(self.bits):
            quiet += [f"cp{k}", f"cp{k}b", f"cn{k}", f"cn{k}b"]
        self.track_y = {"m2": {}, "m4": {}}
        row0 = 0
        for block in self.blocks:
            mine = [net for net in busy + quiet if net in block.x_line]
            rows = -(-len(mine) // 2)
            slots = {}
            for index, net in enumerate(net for net in busy if net in mine):
                layer, row = index % 2, (index // 2) * 3 + index % 2
                while (row, layer) in slots or row >= rows:
                    row = (row + 1) % rows
                slots[row, layer] = net
            free = [(row, layer) for row in range(rows) for layer in (0, 1) if (row, layer) not in slots]
            for key, net in zip(free, [net for net in quiet if net in mine]):
                slots[key] = net
            for (row, layer), net in slots.items():
                self.track_y["m2" if layer == 0 else "m4"][net] = (self.zone_top - 300 - TRACK_PITCH // 2
                                                                  - (row0 + row) * TRACK_PITCH)
            row0 += rows + 1

    def place(self, row, site):
        """Placement of the cell of row 0 (A) or 1 (B) at a site column."""
        x = self.x_site(site)
        if row == 0:
            return Place(dx=x, dy=self.y_a)
        return Place(dx=x + self.px, dy=self.y_b, sx=-1, sy=-1)

    def frame(self, row, y):
        """The bank's y of y in the frame of the cells of row 0 (A) or 1 (B)."""
        return self.y_a + y if row == 0 else self.y_b - y

    def at(self, row, name):
        return self.frame(row, self.y[name])

    # LOGIC AND PORTS
    def _logic(self):
        """The inverters and the bus switches in two blocks at the left edge, under and over the
        gate lines, with the cells shared out so that the two are about as wide. The bus switches
        stay in the block under them, on row B's ties."""
        cells = logic_cells(self.sizes, self.bits)
        x1 = self.x_site(0) - 1500
        split = {0: [], 1: [cell for cell in cells if "bus" in cell[1] or cell[1][0].startswith("step")]}
        width = {row: x1 - Logic(self, x1, split[row], row).x0 if split[row] else 0 for row in (0, 1)}
        for cell in cells:
            if cell in split[1]:
                continue
            row = min(width, key=lambda r: (width[r], r))
            split[row].append(cell)
            width[row] = x1 - Logic(self, x1, split[row], row).x0
        self.blocks = [Logic(self, x1, split[row], row) for row in (0, 1)]
        self.x0 = min(block.x0 for block in self.blocks)
        for block in self.blocks:
            block.x0 = self.x0
        self.x_line = {net: x for block in self.blocks for net, x in block.x_line.items()}

    def _ports(self):
        inputs = [p for p in netlist.ports(self.bits) if p not in ("vdd", "vss", "vp", "vn")]
        for block in self.blocks:
            y = block.vss_y - tap.TIE // 2 - 600
            block.port_y = {}
            for net in inputs:
                if net in block.x_line:
                    block.port_y[net] = y
                    y -= TRACK_PITCH

    # NETS OF A UNIT
    def nets(self, k, index):
        unit = f"{k}_{index}"
        found = {"t": f"t{unit}", "b": f"b{unit}", "link": f"t{k + 1}_0", "cp": f"cp{k}", "cn": f"cn{k}",
                 "cpb": f"cp{k}b", "cnb": f"cn{k}b", "share": f"share{k + 1}"}
        for net in ("vp", "vn", "vss", "bus", "top", "topb", "pre"):
            found[net] = net
        return found

    # DRAWING
    def draw(self):
        sheet = Sheet()
        self.connections = []              # (net, x, y) where a gate line leaves its cell's gate row
        self.t_ends = {}                   # (row, site): x span of the cell's top plate join
        self.link_ends = {}                # (row, site): x of the strip that the left cell's top plate reaches
        self.cells = {}
        for row in range(2):
            for column, unit in enumerate(self.grid[row]):
                if unit is not None:
                    self._cell(sheet, row, column + 1, *unit)
        self._links(sheet)
        self._dummies(sheet)
        self._walls(sheet)
        self._rows(sheet)
        self._zone(sheet)
        self._joins(sheet)
        for block in self.blocks:
            block.draw(sheet)
        self.labels(sheet)
        return sheet

    def _cell(self, sheet, row, site, k, index):
        """One unit: its MIM, its switches and the wiring of its plates."""
        kind = self.kind(k)
        nets = self.nets(k, index)
        paint = Painter(sheet, self.place(row, site))
        y = self.y
        t, b = nets["t"], nets["b"]
        self.cells[row, site] = (k, index)

        # capacitor and the risers of its plates, on Metal4 over strips of their own plates and
        # clear of the gate lines on Metal3
        self._unit(paint, t, b)
        t_x, b_x = self.risers[kind]
        paint.cut(L.VIA4, self.t_x, y["island"], net=t)
        paint.hline(L.METAL4, y["island"], min(t_x, self.t_x) - PAD // 2, max(t_x, self.t_x) + PAD // 2, net=t,
                    width=PAD)
        paint.vline(L.METAL4, t_x, y["island"], y["t"] - VIA_REACH, net=t)
        paint.stack(t_x, y["t"], 2, 4, net=t, pad=False)
        # vss beside the top plate's riser makes up the Metal5 of the bottom plate, which sees far
        # more of vss, and shields the riser from the gate lines
        for side in (-1, 1):
            x = t_x + side * SLEEVE
            paint.vline(L.METAL4, x, y["ptie"] + VIA_REACH, y["t"] + VIA_REACH + L.MN_SP, net="vss")
            paint.stack(x, y["ptie"], 1, 4, net="vss")
        paint.cut(L.VIA4, b_x, y["b_via"], net=b)
        paint.square(L.METAL4, b_x, y["b_via"], PAD, net=b)
        paint.vline(L.METAL4, b_x, y["b_via"], y["b"] - VIA_REACH, net=b)
        paint.stack(b_x, y["b"], 2, 4, net=b, pad=False)

        # switches, their strips to the channel and their heads to the gate rows
        joins, heads = defaultdict(list), defaultdict(list)
        under = {}
        for fingers in self.fingers[kind]:
            if fingers.part.polarity == "p":
                for x in fingers.strips:
                    under[x] = self.p_head + fingers.w - fingers.strip_top
        for fingers in self.fingers[kind]:
            part = fingers.part
            if part.polarity == "n":
                base, sign = self.n_head - fingers.w, 1
            else:
                base, sign = self.p_head + fingers.w, -1

            def fy(v, base=base, sign=sign):
                return base + sign * v

            fingers.draw(paint, fy, nets)
            if part.polarity == "n":
                for x, role in zip(fingers.strips, part.diffs):
                    row_y = y[{"link": "t", "vss": "jog"}.get(role, role)]
                    low = under.get(x, row_y - (STRIP // 2 if role == "vss" else VIA_REACH))
                    paint.vline(L.METAL1, x, fy(fingers.strip_top), low, net=nets[role], width=STRIP)
                    if role != "vss":
                        paint.cut(L.VIA1, x, row_y, net=nets[role])
                    joins[role].append(x)
            for x, role in zip(fingers.gates, part.gates):
                gate_y = y["gate_" + role]
                paint.vline(L.METAL1, x, fy(fingers.pad + HEAD_M1[0]), gate_y + sign * VIA_REACH, net=nets[role],
                            width=STRIP)
                paint.cut(L.VIA1, x, gate_y, net=nets[role])
                heads[role].append(x)

        # The ground and clear switches reach vss at the walls, on Metal1 where no strip stands
        # between, so that no vss line runs beside vp. Otherwise their strips join on Metal2 under
        # the top plate's join, where only cells charged from the bus have the bus.
        every = sorted(x for f in self.fingers[kind] if f.part.polarity == "n" for x in f.strips)
        for fingers in self.fingers[kind]:
            xs = [x for x, role in zip(fingers.strips, fingers.part.diffs) if role == "vss"]
            if not xs:
                continue
            wall = 0 if xs[0] < self.px // 2 else self.px
            near = min(xs, key=lambda x: abs(x - wall))
            if len(xs) == 1 and near in (every[0], every[-1]):
                paint.hline(L.METAL1, y["jog"], wall, near, width=STRIP)
                continue
            far = max(xs, key=lambda x: abs(x - wall))
            paint.hline(L.METAL2, y["gap_t"], wall - VIA_REACH if wall == 0 else wall + VIA_REACH,
                        far + (VIA_REACH if wall == 0 else -VIA_REACH), net="vss")
            for x in xs:
                paint.vline(L.METAL1, x, y["jog"], y["gap_t"] - VIA_REACH, net="vss", width=STRIP)
                paint.cut(L.VIA1, x, y["gap_t"], net="vss")
            paint.cut(L.VIA1, wall, y["gap_t"], net="vss")
            paint.cut(L.VIA2, wall, y["gap_t"], net="vss")

        # gate rows, each from its heads to its gate line
        for role, xs in heads.items():
            x = self.connectors[kind][role]
            gate_y = y["gate_" + role]
            a, c = _segment(min(xs + [x]), max(xs + [x]))
            paint.hline(L.METAL2, gate_y, a, c, net=nets[role])
            paint.cut(L.VIA2, x, gate_y, net=nets[role])
            self.connections.append((nets[role], *paint.place.point(x, gate_y)))

        # plate joins in the channel
        joins["t"].append(t_x)
        joins["b"].append(b_x)
        for role in ("t", "b"):
            a, c = _segment(min(joins[role]), max(joins[role]))
            paint.hline(L.METAL2, y[role], a, c, net=nets[role])
            if role == "t":
                self.t_ends[row, site] = sorted(paint.place.point(x, 0)[0] for x in (a, c))
        if joins["link"]:
            self.link_ends[row, site] = paint.place.point(min(joins["link"]), 0)[0]
        if kind == "last":
            self._ballast(paint, t, t_x)

    def _ballast(self, paint, t, t_x):
        """C0 has no switches to vp and vn, and its top plate would hold less than C1's, which
        then keeps more than half of what they share. Lines of the top plate beside vss, where the
        bus would run in a cell charged from it, make up the difference."""
        y = self.y
        for name in ("gap_t", "bus"):
            paint.hline(L.METAL2, y[name], -VIA_REACH, self.px + VIA_REACH, net="vss")
            for x in (0, self.px):
                paint.cut(L.VIA1, x, y[name], net="vss")
                paint.cut(L.VIA2, x, y[name], net="vss")
        paint.hline(L.METAL2, y["gap_b"], t_x - BALLAST + VIA_REACH, t_x + VIA_REACH, net=t)
        paint.vline(L.METAL3, t_x, y["t"], y["gap_b"] - VIA_REACH, net=t)
        paint.cut(L.VIA2, t_x, y["gap_b"], net=t)

    def _unit(self, paint, t=None, b=None):
        """A MIM unit in a cell's frame: one Vmim near the edge over the switches, and a strip of
        TopMetal1 from it down to a TopVia1 beside the bottom plate."""
        y = self.y["island"]
        x0, x1 = self.mx, self.mx + self.w
        paint.rect(L.MIM, x0, 0, x1, self.l)
        paint.square(L.VMIM, self.t_x, VMIM_Y, cmim.VMIM)
        paint.rect(L.METAL5, x0 - ENC, -ENC, x1 + ENC, self.l + ENC, net=b)
        paint.rect(L.TOPMETAL1, self.t_x - TAB // 2, y - TAB_REACH, self.t_x + TAB // 2,
                   VMIM_Y + cmim.VMIM // 2 + cmim.TM1_ENC_VMIM, net=t)
        paint.cut(TOPVIA1, self.t_x, y, net=t)
        paint.square(L.METAL5, self.t_x, y, ISLAND, net=t)
        if t is None:
            paint.rect(L.METAL5, self.t_x - ISLAND // 2, y, self.t_x + ISLAND // 2, -ENC + 10)

    def _links(self, sheet):
        """Each of C3 to C1 reaches the share switch in the cell on its right."""
        for (row, site), x in self.link_ends.items():
            left = self.t_ends[row, site - 1]
            k, _ = self.cells[row, site - 1]
            hline(sheet, L.METAL2, self.at(row, "t"), left[0], x + VIA_REACH, net=f"t{k}_0")

    def _dummies(self, sheet):
        """Dummy units on vss: the ring round the array and the free sites of the rows, their Metal5
        joined wherever two meet. The outer rows turn their ties outwards."""
        plates = set()
        for site in range(self.sites):
            for level in range(4):
                row = level - 1
                if row in (0, 1) and 0 < site < self.sites - 1 and self.grid[row][site - 1] is not None:
                    continue
                plates.add((site, level))
                if row in (0, 1):
                    place = self.place(row, site)
                elif level == 0:
                    place = Place(dx=self.x_site(site) + self.px, dy=self.y_top + self.l, sx=-1, sy=-1)
                else:
                    place = Place(dx=self.x_site(site), dy=self.y_bottom)
                self._unit(Painter(sheet, place))

        # Metal5 across every gap between two dummies
        bottoms = {0: self.y_top, 1: self.y_a, 2: self.y_b - self.l, 3: self.y_bottom}
        for site, level in plates:
            x0 = self.x_site(site) + self.mx - ENC
            y0 = bottoms[level] - ENC
            if (site + 1, level) in plates:
                sheet.rect(L.METAL5, x0 + self.w + 2 * ENC - 10, y0, x0 + self.px + 10, y0 + self.l + 2 * ENC)
            if level in (0, 2) and (site, level + 1) in plates:
                low = bottoms[level + 1] + self.l + ENC
                sheet.rect(L.METAL5, x0, low - 10, x0 + self.w + 2 * ENC, y0 + 10)

    def _walls(self, sheet):
        """A vss wall at every edge between two sites of rows A and B: TopMetal1 and Metal5 between
        the units, Metal4, Metal3 and Metal1 between the switches, joined at the substrate tie."""
        y = self.y
        for row in range(2):
            for site in range(1, self.sites):
                paint = Painter(sheet, self.place(row, site))
                x = 0 if row == 0 else self.px
                paint.vline(L.METAL5, x, y["shield"] - PAD // 2, self.l + ENC + GAP + 10, width=SHIELD)
                paint.square(L.METAL5, x, self.l // 2, ISLAND)
                paint.cut(TOPVIA1, x, self.l // 2)
                paint.vline(L.TOPMETAL1, x, y["island"] - TAB_REACH - 300, self.l + cmim.TM1_SP_MIM + 400,
                            width=WALL_TM1)
                paint.square(L.METAL5, x, y["shield"], PAD)
                paint.stack(x, y["shield"], 3, 5)
                paint.vline(L.METAL3, x, y["shield"] + VIA_REACH, self.p_head)
                paint.vline(L.METAL4, x, y["shield"], self.p_head)
                paint.vline(L.METAL1, x, y["ptie"], self.p_head, width=STRIP)
                paint.stack(x, y["ptie"], 1, 3)

    def _rows(self, sheet):
        """Ties, wells and the lines along each row."""
        edge = self.x_site(self.sites - 1)
        self.join_x = {"vp": edge + SLOT + LINE, "vn": edge + self.px - SLOT - LINE}
        left, right = self.x_site(0) + self.px // 2, self.x_site(self.sites - 1) + self.px // 2
        first, last = self.x_site(1), self.x_site(self.sites - 1)
        for row in range(2):
            start = self.x0
            tap.rail(sheet, "p", start + tap.PSD_ENC, right, self.at(row, "ptie"))
            tap.rail(sheet, "n", start + L.NW_ENC_NTIE, right, self.at(row, "ntie"))
            for name, inset in (("ptie", tap.PSD_ENC), ("ntie", L.NW_ENC_NTIE)):
                yy = self.at(row, name)
                sheet.rect(L.METAL1, start, yy - tap.TIE // 2, start + inset, yy + tap.TIE // 2)
            # Metal2 over the well tie keeps the gate lines between the rows off vn, which runs
            # nearest to them
            yy = self.at(row, "ntie")
            hline(sheet, L.METAL2, yy, left, right, net="vdd")
            for site in range(1, self.sites - 1):
                cut(sheet, L.VIA1, self.x_site(site) + self.px // 2, yy, net="vdd")
            wells = sorted(self.frame(row, v) for v in self.y["well"])
            sheet.rect(L.NWELL, start, wells[0], right + L.NW_ENC_NTIE, wells[1])
            psd = sorted(self.frame(row, v) for v in self.y["psd"])
            sheet.rect(L.PSD, first, psd[0], last, psd[1])
            self._bus(sheet, row, left - VIA_REACH, last)
            for net in ("vp", "vn"):
                hline(sheet, L.METAL2, self.at(row, net), first - SLOT, self.join_x[net] + VIA_REACH, net=net)

    def _bus(self, sheet, row, start, end):
        """The bus along a row. Over the cells of C2 to C0 it rises to Metal5: the bus falls to vss
        after their top plates are cleared and left open, and a top plate that it kicked would no
        longer share its charge in halves."""
        sites = [site for site in range(1, self.sites - 1)
                 if self.grid[row][site - 1] is not None and self.kind(self.grid[row][site - 1][0]) != "msb"]
        y = self.at(row, "bus")
        if not sites:
            hline(sheet, L.METAL2, y, start, end, net="bus")
            return
        odd = [x for x in self.slots[1::2] if min(abs(x - r) for r in self.risers["msb"]) >= SLOT]
        low = self.place(row, min(sites) - 1).point(max(odd) if row == 0 else min(odd), 0)[0]
        high = self.place(row, max(sites) + 1).point(min(odd) if row == 0 else max(odd), 0)[0]
        low, high = min(low, high), max(low, high)
        strips = [x for x, role in zip(self.fingers["msb"][-1].strips, self.fingers["msb"][-1].part.diffs)
                  if role == "bus"]
        reach = max(self.place(row, min(sites) - 1).point(x, 0)[0] for x in strips)
        hline(sheet, L.METAL2, y, start, max(low, reach) + VIA_REACH, net="bus")
        hline(sheet, L.METAL2, y, high - VIA_REACH, end, net="bus")
        hline(sheet, L.METAL5, y, low - VIA_REACH, high + VIA_REACH, net="bus")
        for x in (low, high):
            Painter(sheet).stack(x, y, 2, 5, net="bus", pad=False)

    def _zone(self, sheet):
        """Gate lines from the cells' gate rows to their tracks between the rows."""
        ends = defaultdict(int)
        for net, x, y in self.connections:
            layer = "m2" if net in self.track_y["m2"] else "m4"
            track = self.track_y[layer][net]
            vline(sheet, L.METAL3, x, y - VIA_REACH if y < track else y + VIA_REACH,
                  track + VIA_REACH if y < track else track - VIA_REACH, net=net)
            cut(sheet, L.VIA2 if layer == "m2" else L.VIA3, x, track, net=net)
            ends[net] = max(ends[net], x)
        for layer, metal in (("m2", L.METAL2), ("m4", L.METAL4)):
            for net, y in self.track_y[layer].items():
                hline(sheet, metal, y, self.x_line[net] - VIA_REACH, ends[net] + VIA_REACH, net=net)

    def _joins(self, sheet):
        """Rows A and B joined at their ends: vss, vdd and the bus at the left end, vp and vn at the
        right, where they leave."""
        x = self.x_site(0) + self.px // 2 + 300
        for net, names in (("vss", ("ptie",)), ("vdd", ("ntie",)), ("bus", ("bus",))):
            ys = [self.at(row, name) for row in range(2) for name in names]
            vline(sheet, L.METAL3, x, min(ys) - VIA_REACH, max(ys) + VIA_REACH, net=net)
            for row in range(2):
                for name in names:
                    yy = self.at(row, name)
                    if name in ("ptie", "ntie"):
                        Painter(sheet).stack(x, yy, 1, 3, net=net)
                    else:
                        cut(sheet, L.VIA2, x, yy, net=net)
            self.join_x[net] = x
            x += SLOT
        # the bus goes on to the logic on Metal4, level with row B's
        self.bus_y = self.at(1, "bus")
        cut(sheet, L.VIA3, self.join_x["bus"], self.bus_y, net="bus")
        hline(sheet, L.METAL4, self.bus_y, self.x_line["bus"] - VIA_REACH, self.join_x["bus"] + VIA_REACH,
              net="bus")

        # vp and vn down to row B and out at the right edge, the two lines far apart
        self.x_right = self.x_site(self.sites)
        middle = snap_down((self.zone_top + self.zone_bottom) // 2, 10)
        apart = snap_down((self.zone_top - self.zone_bottom) // 4, 10)
        self.port_y = {"vp": middle + apart, "vn": middle - apart}
        for net in ("vp", "vn"):
            x = self.join_x[net]
            ys = [self.at(row, net) for row in range(2)]
            vline(sheet, L.METAL3, x, min(ys) - VIA_REACH, max(ys) + VIA_REACH, net=net)
            for yy in ys + [self.port_y[net]]:
                cut(sheet, L.VIA2, x, yy, net=net)
            hline(sheet, L.METAL2, self.port_y[net], x - VIA_REACH, self.x_right, net=net)

    def labels(self, sheet):
        for block in self.blocks:
            for net, (metal, x, y) in block.ports().items():
                sheet.label(metal, net, x, y)
        sheet.label(L.METAL1, "vdd", self.x0 + 100, self.at(1, "ntie"))
        sheet.label(L.METAL1, "vss", self.x0 + 100, self.at(1, "ptie"))
        for net in ("vp", "vn"):
            sheet.label(L.METAL2, net, self.x_right - 100, self.port_y[net])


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


class Flipped:
    """A sheet seen upside down about y = axis, for the logic block over the gate lines."""

    def __init__(self, sheet, axis):
        self.sheet, self.axis = sheet, axis

    def rect(self, layer, x0, y0, x1, y1, place=None, net=None):
        if place is not None:
            x0, y0, x1, y1 = place.box(x0, y0, x1, y1)
        self.sheet.rect(layer, x0, 2 * self.axis - y1, x1, 2 * self.axis - y0, net=net)


def _mos(name, kind, group, sizes, gates, diffs, gate, rails):
    w, l, _ = sizes[group]
    try:
        return Mos(name, kind, w, l, gates, diffs, gate, rail_nets=rails)
    except ValueError as error:
        raise ValueError(f"size group {group!r}: {error}") from None


def logic_cells(sizes, bits):
    """Cells of the logic, each (devices, nets of its lines): an inverter stands under the lines
    of its input and output, a bus switch under those of its gate and supply."""
    switched = netlist.switched(bits)

    def inverter(item, polarity):
        group = "logic_n" if polarity == "n" else "logic_p"
        supply, f = SUPPLY[polarity], sizes[group][2]
        return _mos(f"{item.name}{polarity}", polarity, group, sizes, [item.source] * f,
                    _repeat(supply, item.target, f), item.source, {supply})

    cells = [([], ["pre", "bus"] + [f"share{k}" for k in range(netlist.SHARED - 1, 0, -1)])]
    for item in ([Inverter(f"mip{k}", f"cp{k}", f"cp{k}b") for k in switched]
                 + [Inverter(f"min{k}", f"cn{k}", f"cn{k}b") for k in switched] + [Inverter("mitop", "top", "topb")]):
        cells.append(([(inverter(item, polarity), True) for polarity in "np"], [item.source, item.target]))
    for step, switches in STEPS.items():
        devices = []
        if step in STEP_INVERTERS:
            devices += [(inverter(STEP_INVERTERS[step], polarity), False) for polarity in "np"]
        nets = [step]
        for name, kind, group, gate, source in switches:
            f = sizes[group][2]
            devices.append((_mos(name, kind, group, sizes, [gate] * f, _repeat(source, "bus", f), gate,
                                 {"vss"} & {source}), False))
            if source != "vss" and source not in nets:
                nets.append(source)
        cells.append((devices, nets))
    return cells


class Logic:
    """A block at the left edge on the ties of one row: its nMOS row stands on the substrate tie
    and its pMOS row hangs from the well tie, with a channel between them. The block of row A,
    over the gate lines, is drawn in a frame turned upside down about axis, so that in its own
    frame it stands as the block of row B does.

    Every control has a Metal3 line from its port, a Metal2 row on the far side of the block,
    through the channel and on to its gate line between the rows."""

    def __init__(self, bank, x1, cells, row):
        self.bank = bank
        self.axis = None if row == 1 else (bank.zone_top + bank.zone_bottom) // 2
        self.vss_y, self.vdd_y = self.frame(bank.at(row, "ptie")), self.frame(bank.at(row, "ntie"))
        self.rows = {"n": [], "p": []}
        self.x_line = {}

        # cells from the array out, each under its own lines
        edge = x1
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
        self.x1 = x1

        # rows: the nMOS over the substrate tie, the pMOS under the well tie, the channel between
        logic_n, logic_p = self.devices("n"), self.devices("p")
        self.y_n = self.vss_y + tap.TIE // 2 + max(max(L.M1_SP + 20 - m.far_m1, 100 - m.far_poly) for m in logic_n)
        self.y_p = self.vdd_y - tap.TIE // 2 - max(max(L.M1_SP + 20 - m.far_m1, 100 - m.far_poly) for m in logic_p)
        low = self.y_n + max(m.near_top for m in logic_n) + 150
        high = self.y_p - max(m.near_top for m in logic_p) - 150
        self.channel = list(range(low, high + 1, TRACK_PITCH))

    def frame(self, y):
        return y if self.axis is None else 2 * self.axis - y

    def devices(self, polarity):
        return [m for m, _, _ in self.rows[polarity]]

    def place(self, polarity, x, mirrored):
        if polarity == "n":
            return Place(dx=x, dy=self.y_n, sx=-1 if mirrored else 1)
        return Place(dx=x, dy=self.y_p, sx=-1 if mirrored else 1, sy=-1)

    # ROUTING
    def route(self):
        """Channel rows of the block. Nets of nMOS pins alone take the lowest rows and nets of pMOS
        pins alone the highest, so that no strip of one row meets a strip of the other."""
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
        rows = list(range(len(self.channel)))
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
                    if other.net not in self.segments:
                        continue
                    there = self.segments[other.net][0]
                    n_row, p_row = (row, there) if pin.side == "up" else (there, row)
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
        if any(hi > self.bank.x_site(0) - L.MN_SP for row, lo, hi in self.segments.values()):
            raise ValueError("the logic channel reaches into the array")

    # DRAWING
    def draw(self, sheet):
        b = self.bank
        if self.axis is not None:
            sheet = Flipped(sheet, self.axis)
        for polarity, row in self.rows.items():
            for m, x, mirrored in row:
                m.draw(sheet, self.place(polarity, x, mirrored))
        for pin in self.pins:
            if pin.net in SUPPLY.values():
                rail = self.vss_y if pin.net == "vss" else self.vdd_y
                sheet.rect(L.METAL1, pin.x - STRIP // 2, min(pin.y, rail), pin.x + STRIP // 2, max(pin.y, rail))
                continue
            y = self.channel[self.segments[pin.net][0]]
            end = y + VIA_REACH if pin.side == "up" else y - VIA_REACH
            sheet.rect(L.METAL1, pin.x - STRIP // 2, min(pin.y, end), pin.x + STRIP // 2, max(pin.y, end), net=pin.net)
            cut(sheet, L.VIA1, pin.x, y, net=pin.net)
        for net, (row, lo, hi) in self.segments.items():
            hline(sheet, L.METAL2, self.channel[row], lo, hi, net=net)

        # well and implant of the pMOS row, which meet row B's well
        span = max(m.span_w for m in self.devices("p"))
        sheet.rect(L.NWELL, self.x0, self.y_p - span - L.NW_ENC_P, self.x1, self.vdd_y + tap.TIE // 2 + L.NW_ENC_NTIE)
        xs = [place.box(0, 0, m.width, 0) for m, x, mirrored in self.rows["p"]
              for place in [self.place("p", x, mirrored)]]
        sheet.rect(L.PSD, min(box[0] for box in xs) - L.PSD_GATE, self.y_p - span - L.PSD_GATE,
                   max(box[2] for box in xs) + L.PSD_GATE, self.y_p + L.PSD_GATE)

        # lines between the channel, the ports and the gate lines between the rows
        reach = defaultdict(list)
        for net, (row, lo, hi) in self.segments.items():
            if net in self.x_line:
                reach[net].append(self.channel[row])
                cut(sheet, L.VIA2, self.x_line[net], self.channel[row], net=net)
        for layer in ("m2", "m4"):
            for net, y in b.track_y[layer].items():
                if net in self.x_line:
                    y = self.frame(y)
                    reach[net].append(y)
                    cut(sheet, L.VIA2 if layer == "m2" else L.VIA3, self.x_line[net], y, net=net)
        if "bus" in self.x_line:
            y = self.frame(b.bus_y)
            reach["bus"].append(y)
            cut(sheet, L.VIA3, self.x_line["bus"], y, net="bus")
        for net, y in self.port_y.items():
            reach[net].append(y)
            cut(sheet, L.VIA2, self.x_line[net], y, net=net)
            hline(sheet, L.METAL2, y, self.x0, self.x_line[net] + VIA_REACH, net=net)
        for net, ys in reach.items():
            vline(sheet, L.METAL3, self.x_line[net], min(ys) - VIA_REACH, max(ys) + VIA_REACH, net=net)

    def ports(self):
        """{port: (metal, x, y)} of the ports that the block labels, in the bank's frame."""
        return {net: (L.METAL2, self.x0 + 100, self.frame(y)) for net, y in self.port_y.items()}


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
