import json
import math
import sys
from collections.abc import Mapping
from pathlib import Path
from typing import NamedTuple

import gdstk

from csar.netlist import track_hold as topology

from . import cmim
from . import layers as L
from . import tap
from .cmim import Cmim
from .hvmos import TGO_SP_ACT, HvMos
from .mos import MARGIN, STRIP, Mos, Pin
from .route import Canvas, Place, snap, snap_down, via1, via2

CELL = "bootstrap"
UNIT_GROUP = "boot"
COLUMNS = 4                             # cap_cmim units in a row of the boot capacitor, or more to keep it square
WIDEST_FINGER = 5000                    # nm, wider devices are folded
TOPVIA1 = (125, 0)

# Rows from left to right. The nMOS row faces the vss rail and the pMOS row the vdd rail, with
# one Metal2 channel between them.
N_ROW = ["mi1n", "mn1", "mn2", "mi2n", "mnc", "mnb"]
P_ROW = ["mi1p", "mp2", "mp1", "mi2p"]

# WIRES (nm)
TRACK = L.MN_W
TRACK_PITCH = TRACK + L.MN_SP
VIA_REACH = L.VIA // 2 + L.MN_END       # line end beyond a via centre
TRACK_MIN = 800                         # Metal2 area at 0.2 um wide
PAD = 390                               # Metal3 and Metal4 landing pads, kept out of the wide-metal rules
RAIL = 330                              # Metal1 supply rails
ROW_CLEAR = 200                         # row near edge to the nearest track centre
STACK_STEP = 2 * TRACK_PITCH            # last pin of a plate net to its via2
STACK_CLEAR = PAD // 2 + L.MN_SP + TRACK // 2 + 100   # a's Metal3 pad to the c drop
COLUMN_CLEAR = STRIP + L.M1_SP + 20     # pins of the two rows nearer than this share a column
COLUMN_TRACKS = 2                       # tracks between the pMOS and the nMOS pin of one column
SLIDE = [0] + [sign * step for step in range(1, 13) for sign in (1, -1)]   # pMOS row offsets, half pitches

# Spacing between neighbours in a row, by (left kind, right kind). The oxide is the ThickGateOx
# of an hv device and thin is the Activ of a thin-oxide one.
ROW_SPACE = {("activ", "activ"): L.ACT_SP + 20, ("m1", "m1"): L.M1_SP + 20, ("poly", "poly"): L.GAT_SP + 20,
             ("poly", "activ"): L.GAT_ACT + 20, ("activ", "poly"): L.GAT_ACT + 20, ("psd", "psd"): L.PSD_W + 20,
             ("oxide", "thin"): TGO_SP_ACT + 20, ("thin", "oxide"): TGO_SP_ACT + 20}
WELL_SPACE = 1800 + 20                  # NW.b1, wells on different nets
OXIDE_SPACE = 860 + 20                  # TGO.e

# From the nMOS row up to the pMOS row: NW.d1 and pSD.j1 from the nMOS Activ, TGO.b and TGO.e.
ACROSS = {("activ", "well"): 620 + 20, ("activ", "psd"): 400 + 20, ("oxide", "thin"): TGO_SP_ACT + 20,
          ("thin", "oxide"): TGO_SP_ACT + 20, ("oxide", "oxide"): OXIDE_SPACE}
KINDS = {L.ACTIV: "activ", L.METAL1: "m1", L.GATPOLY: "poly", L.PSD: "psd", L.THICKGATEOX: "oxide", L.NWELL: "well"}

# TOP PLATE (nm)
ISLAND = cmim.VMIM + 2 * 100            # Metal5 under the TopVia1 of the top plate (TV1.c)
ISLAND_GAP = 300                        # island to the bottom plate
TAB = cmim.TM1_W                        # TopMetal1 from the sheet out to the island
TAB_REACH = cmim.VMIM // 2 + cmim.TM1_ENC_VMIM


class ChannelError(ValueError):
    pass


class Port(NamedTuple):
    x: int          # nm
    y: int
    layer: tuple


# SIZES

def resolve(sizes=None):
    """{group: (w per finger, l, fingers)} in nm from a table in metres. Every group of the schematic is needed."""
    given = dict(topology.BOOTSTRAP_SIZES if sizes is None else sizes)
    groups = sorted({device[6] for device in topology.BOOTSTRAP_DEVICES})
    unknown = sorted(set(given) - set(groups))
    if unknown:
        raise ValueError(f"unknown size group(s) {', '.join(unknown)}")
    out = {}
    for group in groups:
        if group not in given:
            raise ValueError(f"size group {group!r} is missing")
        try:
            w, l, fingers = given[group]
        except (TypeError, ValueError):
            raise ValueError(f"size group {group!r}: expected (w, l, fingers), got {given[group]!r}") from None
        if not _number(fingers) or int(fingers) != fingers or fingers < 1:
            raise ValueError(f"size group {group!r}: fingers {fingers!r} is not a positive integer")
        if not (_number(w) and _number(l) and w > 0 and l > 0):
            raise ValueError(f"size group {group!r}: w {w!r} and l {l!r} must be positive lengths in metres")

        # A finger wider than WIDEST_FINGER is folded into more fingers of the same total width,
        # which LVS merges back. This keeps the rows short and every n+ Activ within LU.b of the
        # vss tie, since the sizing may ask for a 20 um switch in one finger.
        fingers = max(int(fingers), -(-round(w * 1e9) // WIDEST_FINGER))
        w_nm, l_nm = w / fingers * 1e9, l * 1e9
        out[group] = (snap(w_nm), snap(l_nm), fingers)
        for what, exact, drawn in (("width per finger", w_nm, out[group][0]), ("length", l_nm, out[group][1])):
            if abs(drawn - exact) > 0.005 * exact:
                raise ValueError(f"size group {group!r}: {what} {exact / 1000:g} um is off the {L.GRID} nm grid")
    return out


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def unit_count(units=None):
    """The boot capacitor's units from a count, or from a table such as {"boot": 8}."""
    if units is None:
        units = topology.DEFAULT_UNITS
    count = units.get(UNIT_GROUP) if isinstance(units, Mapping) else units
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError(f"unit count {UNIT_GROUP!r} must be a positive integer, got {count!r}")
    return count


# DEVICES

class _Into:
    """Lets tap.strip draw into a device's own shape list."""

    def __init__(self, device):
        self.device = device

    def rect(self, layer, x0, y0, x1, y1):
        self.device._rect(layer, x0, y0, x1, y1)


class WellMos(Mos):
    """A thin-oxide pMOS row in an NWell of its own, tied on the far side to the net body.

    As in HvMos, the tie runs under the whole row below the far gate bar and the diffusions on
    the body net are joined to it on Metal1."""

    def __init__(self, name, w, l, gates, diffs, far_gate, body):
        self.body = body
        super().__init__(name, "p", w, l, gates, diffs, far_gate)

    def _implant(self):
        aw, top = self.width, self.span_w

        # body tie below the far gate bar
        low_m1 = min(y0 for layer, (x0, y0, x1, y1) in self.shapes if layer == L.METAL1)
        low_poly = min(y0 for layer, (x0, y0, x1, y1) in self.shapes if layer == L.GATPOLY)
        y1 = min(low_m1 - L.M1_SP, low_poly - L.GAT_ACT) - MARGIN
        y0 = y1 - tap.TIE
        x0, x1 = min(self.m1_left, self.poly_left, 0), max(self.m1_right, self.poly_right, aw)
        tap.strip(_Into(self), "n", x0, y0, x1, y1)
        self.tie_box = (x0, y0, x1, y1)
        self.pins.append(Pin(self.body, snap_down((x0 + x1) // 2), y0, "far", f"{self.name}.b"))
        for cx, net in zip(self.strip_x, self.diffs):
            if net == self.body:
                self._rect(L.METAL1, cx - STRIP // 2, y1, cx + STRIP // 2, self.strip_bottom)

        # implant and well
        self._rect(L.PSD, -L.PSD_GATE, -L.PSD_GATE, aw + L.PSD_GATE, top + L.PSD_GATE)
        grow_p, grow_tie = L.NW_ENC_P, L.NW_ENC_NTIE
        self._rect(L.NWELL, min(-grow_p, x0 - grow_tie), y0 - grow_tie, max(aw + grow_p, x1 + grow_tie), top + grow_p)


def _devices(sizes):
    """Each transistor of the schematic as a row of its own, by name."""
    rows = {row[0]: row for row in topology.BOOTSTRAP_DEVICES}
    placed = set(N_ROW) | set(P_ROW)
    if set(rows) != placed:
        raise ValueError(f"the floorplan and the schematic differ in {', '.join(sorted(set(rows) ^ placed))}")

    # A thin pMOS beside an hv pMOS on the same body shares that well and its tie.
    shared = set()
    for left, right in zip(P_ROW, P_ROW[1:]):
        for thin, thick in ((left, right), (right, left)):
            if rows[thin][1] == "p" and rows[thick][1] == "hp" and rows[thin][5] == rows[thick][5]:
                shared.add(thin)
    out = {}
    for name, kind, drain, gate, source, bulk, group in rows.values():
        w, l, fingers = sizes[group]
        gates = [gate] * fingers
        diffs = [source if k % 2 == 0 else drain for k in range(fingers + 1)]
        try:
            if kind in ("hn", "hp"):
                device = HvMos(name, kind[1], w, l, gates, diffs, gate, body=bulk, tie=kind == "hp",
                               rail_nets={"vss"} if kind == "hn" else ())
            elif kind == "p" and name not in shared:
                device = WellMos(name, w, l, gates, diffs, gate, body=bulk)
            else:
                device = Mos(name, kind, w, l, gates, diffs, gate, rail_nets={"vss"} if kind == "n" else ())
        except ValueError as error:
            raise ValueError(f"size group {group!r}: {error}") from None
        device.bulk = bulk
        device.thick = kind in ("hn", "hp")
        out[name] = device
    return out


def _reach(device):
    """{kind: (left, right)} of the device's shapes in its own frame."""
    found = {}
    for layer, (x0, _, x1, _) in device.shapes:
        kinds = [KINDS.get(layer)]
        if layer == L.ACTIV and not device.thick:
            kinds.append("thin")
        for kind in kinds:
            if kind:
                lo, hi = found.get(kind, (x0, x1))
                found[kind] = (min(lo, x0), max(hi, x1))
    return found


def _heights(device, sy):
    """{kind: (low, high)} of the device's shapes, placed with its far Activ edge at y = 0."""
    found = {}
    for layer, (_, y0, _, y1) in device.shapes:
        kinds = [KINDS.get(layer)]
        if layer == L.ACTIV and not device.thick:
            kinds.append("thin")
        low, high = sorted((sy * y0, sy * y1))
        for kind in kinds:
            if kind:
                lo, hi = found.get(kind, (low, high))
                found[kind] = (min(lo, low), max(hi, high))
    return found


def _pack(devices):
    """x of each device, left to right, the first at 0.

    Wells on one net merge, and so does the oxide of two hv devices side by side."""
    xs, right, wells = [], {}, {}
    for device in devices:
        reach = _reach(device)
        need = [0]
        if xs:
            need += [right[a] + space - reach[b][0] for (a, b), space in ROW_SPACE.items() if a in right and b in reach]
            if "well" in reach:
                need += [edge + WELL_SPACE - reach["well"][0] for net, edge in wells.items() if net != device.bulk]
        x = -snap_down(-max(need))
        xs.append(x)
        for kind, (_, hi) in reach.items():
            if kind == "well":
                wells[device.bulk] = max(wells.get(device.bulk, hi + x), hi + x)
            else:
                right[kind] = max(right.get(kind, hi + x), hi + x)
    return xs


def _span(devices, xs):
    return (min(x + lo for device, x in zip(devices, xs) for lo, _ in _reach(device).values()),
            max(x + hi for device, x in zip(devices, xs) for _, hi in _reach(device).values()))


# CAPACITOR

class BootCapacitor(Cmim):
    """count cap_cmim units in rows, the spare places of the top row left empty.

    The plates are those of the full frame, so the top plate also covers the empty places."""

    def __init__(self, count, unit=None):
        self.wanted = count
        columns = min(count, max(COLUMNS, math.isqrt(count - 1) + 1))
        super().__init__(*topology.unit_of(unit), -(-count // columns), columns)

    def _draw(self):
        super()._draw()
        spare = self.units[self.wanted:]
        self.shapes = [(layer, box) for layer, box in self.shapes
                       if layer not in (L.MIM, L.VMIM) or not any(_within(box, unit) for unit in spare)]
        self.units = self.units[:self.wanted]

    @property
    def count(self):
        return len(self.units)


def _within(box, outer):
    return outer[0] <= box[0] and outer[1] <= box[1] and box[2] <= outer[2] and box[3] <= outer[3]


def _square(canvas, layer, x, y, size):
    h = size // 2
    canvas.rect(layer, x - h, y - h, x - h + size, y - h + size)


# CHANNEL

def _assign_tracks(spans, above):
    """Track of each net, 0 at the bottom, and the track count.

    spans maps a net to its (left, right) on Metal2. above maps a net to {net: n}, nets that must
    lie at least n tracks below it. Tracks fill from the top down by the left edge rule, and a net
    goes on once every net it must stay under is on."""
    under = {net: {} for net in spans}
    for upper, lowers in above.items():
        for lower, apart in lowers.items():
            under[lower][upper] = max(apart, under[lower].get(upper, 0))
    placed, track = {}, 0
    while len(placed) < len(spans):
        ready = [net for net in spans if net not in placed
                 and all(upper in placed and placed[upper] + apart <= track for upper, apart in under[net].items())]
        waiting = [net for net in spans if net not in placed]
        if all(any(upper not in placed for upper in under[net]) for net in waiting):
            raise ChannelError(f"the channel constraints form a cycle among {', '.join(sorted(waiting))}")
        used = []
        for net in sorted(ready, key=lambda n: (spans[n][0], n)):
            a, b = spans[net]
            if all(b + L.MN_SP <= c or d + L.MN_SP <= a for c, d in used):
                used.append((a, b))
                placed[net] = track
        track += 1
    top = max(placed.values())
    return {net: top - t for net, t in placed.items()}, top + 1


# CELL

class Bootstrap:
    """The bootstrapped switch as drawn, lower left corner at (0, 0), boot capacitor over the rows.

    ports maps each port to a Port: vin at the left edge and vout at the right edge on Metal2, g
    at the top edge on Metal2, vss and vdd at the left end of the Metal1 rails along the bottom
    and the top edge. Each point is on the centre line of its wire."""

    def __init__(self, sizes=None, units=None, unit=None):
        self.sizes = resolve(sizes)
        self.units = unit_count(units)
        self.devices = _devices(self.sizes)
        self.capacitor = BootCapacitor(self.units, unit)
        self.canvas = Canvas()
        self.ports = {}
        self.n_row = [self.devices[name] for name in N_ROW]
        self.p_row = [self.devices[name] for name in P_ROW]

        # A pMOS and an nMOS pin can block each other's column both ways. The pMOS row then
        # slides sideways in half-pitch steps until the channel routes.
        for step in SLIDE:
            try:
                self.slide = step * TRACK_PITCH // 2
                self._floorplan(self.slide)
                self._channel()
                break
            except ChannelError:
                if step == SLIDE[-1]:
                    raise
        self._stack()
        self._draw()

    # FLOORPLAN
    def _floorplan(self, slide):
        n_x, p_x = _pack(self.n_row), _pack(self.p_row)
        n_span, p_span = _span(self.n_row, n_x), _span(self.p_row, p_x)
        n_x = [x - snap_down((n_span[0] + n_span[1]) // 2) for x in n_x]
        p_x = [x - snap_down((p_span[0] + p_span[1]) // 2) + slide for x in p_x]
        left = min(_span(self.n_row, n_x)[0], _span(self.p_row, p_x)[0])
        right = max(_span(self.n_row, n_x)[1], _span(self.p_row, p_x)[1])

        # width, with the top plate's island right of the bottom plate
        plate = self.capacitor.plate
        plate_w, self.plate_h = plate[2] - plate[0], plate[3] - plate[1]
        inner = max(plate_w, right - left + 2 * L.MN_SP)
        self.plate_x = snap_down((inner - plate_w) // 2)
        self.island_x = self.plate_x + plate_w + ISLAND_GAP + ISLAND // 2
        self.width = -snap_down(-max(inner, self.island_x + TAB_REACH))
        shift = snap_down((inner - right + left) // 2) - left
        self.n_x, self.p_x = [x + shift for x in n_x], [x + shift for x in p_x]

        # nMOS row above the vss rail
        self.y_n = 0
        for device in self.n_row:
            low = _heights(device, 1)
            self.y_n = max(self.y_n, RAIL + L.M1_SP_WIDE + 20 - low["m1"][0], RAIL + L.GAT_ACT + 20 - low["poly"][0],
                           RAIL + TGO_SP_ACT + 20 - low.get("oxide", (0, 0))[0])

    @staticmethod
    def _places(xs, y_far, sy):
        return [Place(dx=x, dy=y_far, sy=sy) for x in xs]

    # CHANNEL
    def _channel(self):
        n_pins = [pin for d, place in zip(self.n_row, self._places(self.n_x, self.y_n, 1))
                  for pin in d.placed_pins(place)]
        p_pins = [pin for d, place in zip(self.p_row, self._places(self.p_x, 0, -1))
                  for pin in d.placed_pins(place)]
        up = [pin for pin in n_pins if pin.side == "up"]
        down = [pin for pin in p_pins if pin.side == "down" and not pin.what.endswith(".b")]
        where = {}
        for pin in up + down:
            where.setdefault(pin.net, []).append(pin.x)

        # plate stacks past the last pin
        self.stack_x = {"a": max(where["a"]) + STACK_STEP}
        x = max(where["c"]) + STACK_STEP
        while abs(x - self.stack_x["a"]) < STACK_CLEAR:
            x += TRACK_PITCH
        self.stack_x["c"] = x
        for net, x in self.stack_x.items():
            where[net].append(x)

        # spans
        spans = {}
        for net, xs in where.items():
            a, b = min(xs) - VIA_REACH, max(xs) + VIA_REACH
            if b - a < TRACK_MIN:
                grow = -snap_down(-(TRACK_MIN - (b - a)) // 2)
                a, b = a - grow, b + grow
            spans[net] = (a, b)
        spans["vin"] = (0, spans["vin"][1])
        spans["vout"] = (spans["vout"][0], self.width)

        # pins sharing a column
        above = {}
        for high in down:
            for low in up:
                if high.net != low.net and abs(high.x - low.x) < COLUMN_CLEAR:
                    above.setdefault(high.net, {})[low.net] = COLUMN_TRACKS

        # g rises to the top edge on Metal2 from its pMOS gate pin
        self.g_x = next(pin.x for pin in down if pin.net == "g")
        for net, (a, b) in spans.items():
            if net != "g" and a - L.MN_SP - TRACK // 2 < self.g_x < b + L.MN_SP + TRACK // 2:
                above.setdefault("g", {})[net] = 1

        # Nets that only the pMOS row reaches run on tracks of their own right under it. The
        # c stack drops on Metal3 past every track under c, so the a stack stays above it.
        upper = {net for net in spans if net != "g" and all(pin.net != net for pin in up)
                 and not spans[net][0] - L.MN_SP - TRACK // 2 < self.g_x < spans[net][1] + L.MN_SP + TRACK // 2}
        if "a" not in upper:
            above.setdefault("a", {})["c"] = 1
        self.upper_of, self.upper = _assign_tracks({net: spans[net] for net in upper}, {}) if upper else ({}, 0)
        self.upper_gap = max([1] + [n for net in upper for low, n in above.get(net, {}).items() if low not in upper])
        self.track_of, self.tracks = _assign_tracks({net: span for net, span in spans.items() if net not in upper},
                                                   {net: {low: n for low, n in lows.items() if low not in upper}
                                                    for net, lows in above.items() if net not in upper})
        self.spans, self.n_pins = spans, n_pins

    # HEIGHTS
    def _stack(self):
        n_near = self.y_n + max(d.near_top for d in self.n_row)
        first = n_near + ROW_CLEAR
        self.track_y = {net: first + t * TRACK_PITCH for net, t in self.track_of.items()}
        last = first + (self.tracks - 1) * TRACK_PITCH
        if self.upper:
            last += (self.upper_gap + self.upper - 1) * TRACK_PITCH

        # pMOS far edge, lowest first
        p_near = max(d.near_top for d in self.p_row)
        y_p = last + ROW_CLEAR + p_near
        n_high = {}
        for device, x in zip(self.n_row, self.n_x):
            for kind, (_, high) in _heights(device, 1).items():
                n_high[kind] = max(n_high.get(kind, high + self.y_n), high + self.y_n)
        for device in self.p_row:
            for kind, (low, _) in _heights(device, -1).items():
                for (below, here), space in ACROSS.items():
                    if here == kind and below in n_high:
                        y_p = max(y_p, n_high[below] + space - low)

        # vdd rail on the top edge, over the wells
        reach = max(max(high for _, high in _heights(d, -1).values()) for d in self.p_row)
        ties = max(_heights(d, -1)["m1"][1] for d in self.p_row)
        top = max(reach, ties + L.M1_SP_WIDE + 20 + RAIL)
        self.height = -snap_down(-max(y_p + top, self.plate_h))
        self.y_p = self.height - top
        highest = self.y_p - p_near - ROW_CLEAR
        self.track_y.update({net: highest - (self.upper - 1 - t) * TRACK_PITCH for net, t in self.upper_of.items()})

    # DRAWING
    def _draw(self):
        canvas, width, height = self.canvas, self.width, self.height
        n_place = self._places(self.n_x, self.y_n, 1)
        p_place = self._places(self.p_x, self.y_p, -1)
        p_pins = [pin for d, place in zip(self.p_row, p_place) for pin in d.placed_pins(place)]

        # devices
        for device, place in list(zip(self.n_row, n_place)) + list(zip(self.p_row, p_place)):
            device.draw(canvas, place)

        # wells and oxide shared by neighbours
        for row, places in ((self.n_row, n_place), (self.p_row, p_place)):
            for (left, at_left), (right, at_right) in zip(zip(row, places), zip(row[1:], places[1:])):
                layers = [L.THICKGATEOX] * (left.thick and right.thick)
                layers += [L.NWELL] * (left.polarity == right.polarity == "p" and left.bulk == right.bulk)
                for layer in layers:
                    boxes = [place.box(*box) for device, place in ((left, at_left), (right, at_right))
                             for key, box in device.shapes if key == layer]
                    canvas.rect(layer, min(b[0] for b in boxes), min(b[1] for b in boxes),
                                max(b[2] for b in boxes), max(b[3] for b in boxes))

        # rails
        tap.strip(canvas, "p", tap.PSD_ENC, tap.PSD_ENC, width - tap.PSD_ENC, RAIL)
        canvas.rect(L.METAL1, 0, 0, width, RAIL)
        canvas.rect(L.METAL1, 0, height - RAIL, width, height)
        for pin in self.n_pins:
            if pin.side == "down":
                canvas.rect(L.METAL1, pin.x - STRIP // 2, RAIL, pin.x + STRIP // 2, pin.y)
        for pin in p_pins:
            if pin.side == "up" and pin.net == "vdd":
                canvas.rect(L.METAL1, pin.x - STRIP // 2, pin.y, pin.x + STRIP // 2, height - RAIL)

        # channel
        for net, (a, b) in self.spans.items():
            y = self.track_y[net]
            canvas.rect(L.METAL2, a, y - TRACK // 2, b, y + TRACK // 2)
        entering = [pin for pin in self.n_pins if pin.side == "up"]
        entering += [pin for pin in p_pins if pin.side == "down" and not pin.what.endswith(".b")]
        for pin in entering:
            y = self.track_y[pin.net]
            end = y + VIA_REACH if pin.side == "up" else y - VIA_REACH
            canvas.rect(L.METAL1, pin.x - STRIP // 2, pin.y, pin.x + STRIP // 2, end)

        # Pins of one net that meet from both rows in one column share a cut, and a Metal1
        # bridge fills the gap between their strips.
        for net, y in self.track_y.items():
            xs = sorted(pin.x for pin in entering if pin.net == net)
            last = None
            for x in xs:
                if last is not None and x - last < COLUMN_CLEAR:
                    canvas.rect(L.METAL1, last, y - VIA_REACH, x, y + VIA_REACH)
                    continue
                via1(canvas, x, y)
                last = x
        canvas.rect(L.METAL2, self.g_x - TRACK // 2, self.track_y["g"], self.g_x + TRACK // 2, height)

        self._draw_capacitor()

        # ports
        for text, metal, label, port in (
                ("vss", L.METAL1, (100, RAIL // 2), (0, RAIL // 2)),
                ("vdd", L.METAL1, (100, height - RAIL // 2), (0, height - RAIL // 2)),
                ("vin", L.METAL2, (100, self.track_y["vin"]), (0, self.track_y["vin"])),
                ("vout", L.METAL2, (width - 100, self.track_y["vout"]), (width, self.track_y["vout"])),
                ("g", L.METAL2, (self.g_x, height - 100), (self.g_x, height))):
            canvas.label(metal, text, *label)
            self.ports[text] = Port(*port, metal)

    def _draw_capacitor(self):
        canvas, cap = self.canvas, self.capacitor
        place = Place(dx=self.plate_x - cap.plate[0], dy=-cap.plate[1])
        cap.draw(canvas, place)
        top, bottom = cap.terminals(place)

        # c down to the bottom plate
        x, y = self.stack_x["c"], self.track_y["c"]
        low = (bottom.box[1] + bottom.box[3]) // 2 // L.GRID * L.GRID
        inside = min(max(x, bottom.box[0] + PAD), bottom.box[2] - PAD)
        via2(canvas, x, y)
        canvas.rect(L.METAL3, x - TRACK // 2, low - VIA_REACH, x + TRACK // 2, y + VIA_REACH)
        for layer, size in ((L.VIA3, L.VIA), (L.METAL4, PAD)):
            _square(canvas, layer, x, low, size)
        canvas.rect(L.METAL4, min(x, inside), low - TRACK // 2, max(x, inside), low + TRACK // 2)
        for layer, size in ((L.METAL4, PAD), (L.VIA4, L.VIA)):
            _square(canvas, layer, inside, low, size)

        # a out to the top plate
        x, y = self.stack_x["a"], self.track_y["a"]
        sheet = top.box
        island_y = min(max(y, sheet[1] + TAB // 2), sheet[3] - TAB // 2)
        via2(canvas, x, y)
        for layer, size in ((L.METAL3, PAD), (L.VIA3, L.VIA), (L.METAL4, PAD)):
            _square(canvas, layer, x, y, size)
        canvas.rect(L.METAL4, x, y - TRACK // 2, self.island_x + TRACK // 2, y + TRACK // 2)
        canvas.rect(L.METAL4, self.island_x - TRACK // 2, min(y, island_y) - TRACK // 2,
                    self.island_x + TRACK // 2, max(y, island_y) + TRACK // 2)
        for layer, size in ((L.METAL4, PAD), (L.VIA4, L.VIA), (L.METAL5, ISLAND), (TOPVIA1, cmim.VMIM)):
            _square(canvas, layer, self.island_x, island_y, size)
        canvas.rect(L.TOPMETAL1, sheet[2] - TAB, island_y - TAB // 2, self.island_x + TAB_REACH, island_y + TAB // 2)

    # OUTPUT
    def cell(self):
        return self.canvas.gds_cell(CELL)


def draw(sizes=None, units=None, unit=None):
    return Bootstrap(sizes, units, unit)


def build(sizes=None, units=None, unit=None):
    """The gdstk cell "bootstrap", lower left corner at the origin."""
    return draw(sizes, units, unit).cell()


def port_positions(sizes=None, units=None, unit=None):
    """{port: Port(x, y, layer)} in nm for the cell that build() gives with these sizes and units."""
    return dict(draw(sizes, units, unit).ports)


def write(sizes, units, path, unit=None):
    """Write top cell "bootstrap" to the GDS at path and return its (width, height) in um."""
    drawn = draw(sizes, units, unit)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(drawn.cell())
    library.write_gds(str(path))
    return drawn.width / 1000, drawn.height / 1000


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print("usage: python3 -m csar.layout.bootstrap OUT.gds [SIZING.json]", file=sys.stderr)
        return 2
    sizes, units, unit = None, None, None
    if len(argv) == 2:
        from csar.sizing.track_hold import sizes_from

        entry = json.loads(Path(argv[1]).read_text())["bootstrap"]
        sizes, units, unit = sizes_from(entry), entry["units"], entry["unit_um"]
    width, height = write(sizes, units, argv[0], unit)
    print(f"{argv[0]}: bootstrap {width:.2f} x {height:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
