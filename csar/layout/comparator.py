import sys
from pathlib import Path

from csar.netlist import comparator as netlist

from . import layers as L
from . import tap
from .mos import STRIP, Mos
from .route import Canvas, Place, pack_mirrored, snap, snap_down, via1, via2
from .trim import TrimCaps

PAIR_GROUP = "input"
SUPPLY = {"n": "vss", "p": "vdd"}
# Metal2 tracks and Metal3 spines stay 0.2 um wide and Metal1 at most 0.3 um, to avoid the
# wide-metal spacing rules.
TRACK = L.MN_W                                  # Metal2 track width
TRACK_PITCH = TRACK + L.MN_SP                   # 0.41 um
VIA_REACH = L.VIA // 2 + L.MN_END               # line end beyond a via centre
HALF_SEP = L.M1_SP + 70                         # between the two halves of a channel
HIGH_CLEAR = 150                                # row near edge to first high track centre
SPINE = L.MN_W
SPINE_PITCH = 420
TRACK_MIN = 800                                 # Metal2 area 0.144 um2 at 0.2 um wide
# device gaps in nm, by (left kind, right kind)
DEVICE_GAP = {("activ", "activ"): L.ACT_SP + 20, ("m1", "m1"): L.M1_SP + 20, ("poly", "poly"): L.GAT_SP + 20,
              ("poly", "activ"): L.GAT_ACT + 20, ("activ", "poly"): L.GAT_ACT + 20}
EDGE_GAP = {"m1": L.M1_SP + 20, "poly": L.GAT_ACT + 30, "activ": 250}   # rows to the inner tie edge

# Logic rows as (centre, mirror pairs, left end, right end). The ready gate, the tail switch and
# the clock inverter sit on the centre line, so that ready, clk and clkb stay short and lpb and
# lnb reach the ready gate from both sides alike. Mirror pairs go outwards from the centre with
# their gate contacts facing it, the hold and reset devices innermost to keep fn and fp short. A
# lone name is halved into a mirror pair, or joins the centre when its finger count is odd.
ROWS = {
    "nmos": ([("mrn1", "mrn2"), "mt1", "mcn"], [("m9", "m10"), ("m7", "m8"), ("mbpn", "mbnn"), ("mopn", "monn")], [], []),
    "pmos": ([("mrp1", "mrp2"), "mt2", "mcp"], [("m3", "m4"), ("m5", "m6"), ("mbpp", "mbnp"), ("mopp", "monp")], [], []),
}
PORTS_DOWN = {"inp", "inn"}            # bottom edge ports, the rest leave at the top
QUIET = {"fn", "fp", "lp", "ln", "clk"}   # nets whose Metal2 tracks keep empty lanes beside them
BALANCED = {"clk"}                     # nets without a mirror whose tracks stay symmetric
SIDES = [("fn", "fp"), ("lp", "ln"), ("lpb", "lnb"), ("outp", "outn"), ("inp", "inn")]
MIN_W = L.ACT_W                        # narrower fingers have no Activ
EDGE = -10**9                          # track start that the drawing moves to the left cell edge


# SIZES

def trim_elements(sizes=None):
    """Trim elements of a size table, as the netlist writer counts them."""
    given = sizes or {}
    if any(str(group).startswith("trim_a") for group in given):
        return netlist.elements_of(given)
    return netlist.elements_of(netlist.DEFAULT_SIZES)


def resolve(sizes=None):
    """Sizes merged over the defaults as {group: (w per finger, l, fingers)}, lengths in nm.

    A table with its own trim_a groups sets the number of trim elements, and the defaults of any
    other element come from netlist.trim_sizes() as in the netlist writer."""
    elements = trim_elements(sizes)
    merged = dict(netlist.DEFAULT_SIZES)
    if elements != netlist.elements_of(netlist.DEFAULT_SIZES):
        merged = {group: value for group, value in merged.items() if not group.startswith("trim_")}
        merged.update(netlist.trim_sizes(elements))
    merged.update(sizes or {})
    groups = {device[6] for device in netlist.devices(elements)}
    unknown = sorted(set(merged) - groups)
    if unknown:
        raise ValueError(f"unknown size group(s) {', '.join(unknown)}")
    out = {}
    for group in sorted(groups):
        value = merged.get(group)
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

        # snap to the grid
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


# DEVICES

def _devices(elements):
    return {d[0]: dict(zip(("name", "polarity", "d", "g", "s", "b", "group"), d)) for d in netlist.devices(elements)}


def _single(dev, sizes, both_ends=False):
    w, l, nf = sizes[dev["group"]]
    try:
        return Mos(dev["name"], dev["polarity"], w, l, [dev["g"]] * nf,
                   [dev["s"] if k % 2 == 0 else dev["d"] for k in range(nf + 1)], dev["g"],
                   rail_nets={SUPPLY[dev["polarity"]]}, both_ends=both_ends)
    except ValueError as error:
        raise ValueError(f"size group {dev['group']!r}: {error}") from None


def _two(a, b, sizes):
    """Two one-finger devices of one size in one Activ, in series (a.s == b.d) or on a common source."""
    wa, la, na = sizes[a["group"]]
    if (wa, la, na) != sizes[b["group"]] or na != 1 or a["polarity"] != b["polarity"]:
        return None
    rail = {SUPPLY[a["polarity"]]}
    if a["s"] == b["d"] and a["s"] not in rail:
        diffs, local = [a["d"], a["s"], b["s"]], a["s"]
    elif a["s"] == b["s"]:
        diffs, local = [a["d"], a["s"], b["d"]], None
    else:
        return None
    mos = Mos(f"{a['name']}+{b['name']}", a["polarity"], wa, la, [a["g"], b["g"]], diffs, a["g"], near_gate=b["g"],
              rail_nets=rail)
    if local:  # the series node stays inside
        mos.pins = [pin for pin in mos.pins if pin.net != local]
    return mos


def pair_counts(n):
    """Fingers of (first device, second device) in each row of an input pair with n fingers a side.

    From four fingers a side there are four rows in two couples. The upper row of a couple is the
    lower row with m1 and m2 swapped and turned by 180 degrees. Both devices then share a centroid
    and see the same wiring. Each couple gets an even share where it can, to keep as many m1 as
    m2 fingers in every row."""
    if n >= 4:
        half = n // 2
        per_couple = [half, n - half] if half % 2 == 0 or n % 2 else [half + 1, half - 1]
    elif n >= 2:
        per_couple = [n]
    else:
        return [(1, 1)]
    rows = []
    for m in per_couple:
        rows += [((m + 1) // 2, m // 2)] * 2
    return rows


def _units(first, second):
    """Two-finger units A and B along a row, ABBA repeated with the surplus in the middle."""
    common = min(first, second)
    base = ["ABBA"[i % 4] for i in range(2 * common)]
    extra = ["A" if first > second else "B"] * abs(first - second)
    middle = len(base) // 2
    return base[:middle] + extra + base[middle:]


def _pair_rows(sizes, devs):
    """The input pair as ([(Mos, mirrored)], dummy finger count), one Mos per row.

    Rows alternate between m1 first with the far side down, and m1 and m2 swapped, reversed and
    mirrored with the far side up. This keeps the inp gate contacts on the left and the inn gate
    contacts on the right in every row."""
    a, b = devs["m1"], devs["m2"]
    w, l, n = sizes[PAIR_GROUP]
    tail = a["s"]
    if b["s"] != tail:
        raise ValueError("the input pair has no common source")
    counts = pair_counts(n)
    kinds = {4: [0, 1, 0, 1], 2: [0, 1], 1: [0]}[len(counts)]
    rows = []
    for r, (many, few) in enumerate(counts):
        first, second = (a, b) if kinds[r] == 0 else (b, a)
        who = {"A": first, "B": second}
        # Odd fingers go to the row ends. The two couples use opposite ends so that the end
        # fingers of m1 and m2 meet the far and the near gate contacts alike.
        ends = [first if many % 2 else None, second if few % 2 else None]
        if r >= 2:
            ends.reverse()
        gates, diffs = [], [tail]
        if ends[0]:
            gates, diffs = [ends[0]["g"]], [ends[0]["d"], tail]

        # two-finger units
        for unit in _units(many // 2, few // 2):
            dev = who[unit]
            gates += [dev["g"], dev["g"]]
            diffs += [dev["d"], tail]
        if ends[1]:
            gates += [ends[1]["g"]]
            diffs += [ends[1]["d"]]

        # dummy at each end
        gates = [diffs[0]] + gates + [diffs[-1]]
        diffs = [diffs[0]] + diffs + [diffs[-1]]
        mirrored = kinds[r] == 1
        if mirrored:
            gates, diffs = gates[::-1], diffs[::-1]
        try:
            mos = Mos(f"pair{r}", "n", w, l, gates, diffs, first["g"], near_gate=second["g"],
                      dummies=(0, len(gates) - 1))
        except ValueError as error:
            raise ValueError(f"size group {PAIR_GROUP!r}: {error}") from None
        # Drains take the outer low tracks with the tail between them. The drain nearest the
        # row alternates between m1 and m2 within a couple.
        mos.low_order = [first["d"], tail, second["d"]]
        rows.append((mos, mirrored))
    return rows, 2 * len(counts)


def _copies(devs, names, sizes):
    """Parallel copies of one capacitor (d == s) as the fingers of one Mos on a shared diffusion."""
    first = devs[names[0]]
    for name in names[1:]:
        other = devs[name]
        if any(other[key] != first[key] for key in ("polarity", "d", "g", "s", "group")):
            raise ValueError(f"{name} is no copy of {names[0]}")
    if first["d"] != first["s"]:
        raise ValueError(f"{names[0]} is not a capacitor")
    w, l, nf = sizes[first["group"]]
    count = nf * len(names)
    try:
        return Mos("+".join(names), first["polarity"], w, l, [first["g"]] * count, [first["d"]] * (count + 1),
                   first["g"], rail_nets={SUPPLY[first["polarity"]]})
    except ValueError as error:
        raise ValueError(f"size group {first['group']!r}: {error}") from None


def _halves(dev, sizes):
    """Two mirror halves in parallel with half the fingers each, or None for an odd count."""
    w, l, nf = sizes[dev["group"]]
    if nf % 2:
        return None
    out = []
    for side in "ab":
        part = dict(dev, name=dev["name"] + side)
        out.append(_single(part, {dev["group"]: (w, l, nf // 2)}))
    return tuple(out)


# ROWS

class Row:
    """Devices side by side with their far Activ edges on y_far, far side down or up."""

    def __init__(self, name, items, far):
        self.name, self.items, self.far = name, items, far      # items are (Mos, x, mirrored)
        self.y_far = 0
        self.low_order = None
        self.near_top = max(m.near_top for m, _, _ in items)
        self.far_m1 = min(m.far_m1 for m, _, _ in items)
        self.far_poly = min(m.far_poly for m, _, _ in items)
        # rail centre to y_far
        self.clearance = max(L.M1_SP + 20 + tap.TIE // 2 - self.far_m1, 100 + tap.TIE // 2 - self.far_poly)

    def place(self, x, mirrored):
        return Place(dx=x, dy=self.y_far, sx=-1 if mirrored else 1, sy=1 if self.far == "down" else -1)

    def placed(self):
        return [(m, self.place(x, mirrored)) for m, x, mirrored in self.items]

    def pins(self):
        return [pin for m, place in self.placed() for pin in m.placed_pins(place)]

    def extents(self):
        found = {}
        for m, x, mirrored in self.items:
            for kind, (left, right) in m.extents(mirrored).items():
                lo, hi = found.get(kind, (left + x, right + x))
                found[kind] = (min(lo, left + x), max(hi, right + x))
        return found

    def near_edge(self):
        return self.y_far + (self.near_top if self.far == "down" else -self.near_top)

    def activ_span(self):
        """(lowest, highest) y of Activ in the row."""
        ws = [m.span_w for m, _, _ in self.items]
        return (self.y_far, self.y_far + max(ws)) if self.far == "down" else (self.y_far - max(ws), self.y_far)


def _right_of(prev, ext):
    """Smallest x that places a device with local extents ext right of the edges prev."""
    need = max(prev[k1] + gap - ext[k2][0] for (k1, k2), gap in DEVICE_GAP.items())
    return -snap_down(-need)


def _left_of(prev, ext):
    need = min(prev[k2] - gap - ext[k1][1] for (k1, k2), gap in DEVICE_GAP.items())
    return snap_down(need)


def _pack(centre, pairs, left_ends, right_ends):
    """A row as [(Mos, x, mirrored)].

    Centre devices go left to right about x = 0, then the (left, right) pairs outwards with the
    left one mirrored, then the end devices outwards from each end."""
    # centre group
    items, right = [], None
    for m in centre:
        ext = m.extents()
        x = 0 if right is None else _right_of(right, ext)
        items.append((m, x, False))
        right = {kind: r + x for kind, (_, r) in ext.items()}
    if items:
        lo = min(l + x for m, x, _ in items for l, _ in m.extents().values())
        hi = max(r + x for m, x, _ in items for _, r in m.extents().values())
        shift = snap_down(-(lo + hi) // 2)
        items = [(m, x + shift, f) for m, x, f in items]

    # The centre edges are made symmetric so that the mirrored halves clear both sides.
    edge = {kind: -(DEVICE_GAP[kind, kind] // 2) for kind in ("activ", "m1", "poly")}
    for m, x, _ in items:
        for kind, (l, r) in m.extents().items():
            edge[kind] = max(edge[kind], r + x, -(l + x))

    # mirror pairs
    for a, b in pairs:
        if a.extents(True) != {kind: (-r, -l) for kind, (l, r) in b.extents().items()}:
            raise ValueError(f"{a.name} and {b.name} differ, so the halves cannot mirror")
        ext = b.extents()
        x = _right_of(edge, ext)
        items.append((b, x, False))
        items.append((a, -x, True))
        edge = {kind: r + x for kind, (_, r) in ext.items()}

    # row ends
    left = {kind: -r for kind, r in edge.items()}
    for m in left_ends:
        ext = m.extents()
        x = _left_of(left, ext)
        items.append((m, x, False))
        left = {kind: l + x for kind, (l, _) in ext.items()}
    right = dict(edge)
    for m in right_ends:
        ext = m.extents()
        x = _right_of(right, ext)
        items.append((m, x, False))
        right = {kind: r + x for kind, (_, r) in ext.items()}
    return items


# COMPARATOR CELL

class Comparator:
    def __init__(self, sizes=None):
        self.sizes = resolve(sizes)
        self.elements = trim_elements(sizes)
        self.ports = netlist.ports(self.elements)
        devs = _devices(self.elements)
        self.devs = devs
        drawn = set()

        def one(name):
            drawn.add(name)
            return _single(devs[name], self.sizes)

        def two(a, b):
            both = _two(devs[a], devs[b], self.sizes)
            if both is None:
                return [one(a), one(b)]
            drawn.update((a, b))
            return [both]

        def group(entries, both_ends=False):
            out = []
            for entry in entries:
                if isinstance(entry, tuple):
                    out += two(*entry)
                else:
                    drawn.add(entry)
                    out.append(_single(devs[entry], self.sizes, both_ends))
            return out

        def row(name, far):
            centre, entries, left, right = ROWS[name]
            centre, mirrored = group(centre, both_ends=True), []
            for entry in entries:
                if isinstance(entry, tuple):
                    mirrored.append((one(entry[0]), one(entry[1])))
                    continue
                halves = _halves(devs[entry], self.sizes)
                drawn.add(entry)
                if halves:
                    mirrored.append(halves)
                else:
                    centre.append(_single(devs[entry], self.sizes, both_ends=True))
            return Row(name, _pack(centre, mirrored, group(left), group(right)), far)

        # input pair and logic rows
        pair, self.dummies = _pair_rows(self.sizes, devs)
        self.pair = [m for m, _ in pair]
        drawn.update({"m1", "m2"})
        n_row, p_row = row("nmos", "down"), row("pmos", "up")

        # The trim capacitors sit in one block right below the input pair, those of fn left and
        # those of fp right as mirror images. The copies of an element share one diffusion. The
        # drivers sit below the block, which keeps tb and tt off the latch and the input pair.
        trim, self.trim_caps = [], None
        if self.elements:
            ks = range(self.elements)

            def caps(prefix, k):
                copies = netlist.trim_copies(k, self.elements)
                names = [f"{prefix}{k}"] if copies == 1 else [f"{prefix}{k}{'ab'[c]}" for c in range(copies)]
                drawn.update(names)
                return _copies(devs, names, self.sizes)

            self.trim_caps = TrimCaps([(caps("mcan", k), caps("mcbn", k), caps("mcap", k), caps("mcbp", k)) for k in ks],
                                      SPINE_PITCH, SPINE // 2 + L.MN_SP + 100)
            cap_row = Row("trim_caps", [(self.trim_caps, 0, False)], "down")
            drive_p = Row("trim_p", _pack([m for k in ks for m in two(f"mti{k}", f"mui{k}")], [], [], []), "down")
            drive_n = Row("trim_n", _pack([m for k in ks for m in two(f"mtn{k}", f"mun{k}")], [], [], []), "up")
            trim = [[drive_p, drive_n], [cap_row]]
        missing = set(devs) - drawn
        if missing:
            raise ValueError(f"the floorplan has no place for {', '.join(sorted(missing))}")

        # pair rows and couples
        pair_rows = []
        for r, (m, mirrored) in enumerate(pair):
            half = snap_down(m.width // 2)
            pair_rows.append(Row(m.name, [(m, half if mirrored else -half, mirrored)], "down" if r % 2 == 0 else "up"))
            pair_rows[-1].low_order = m.low_order
        self.couples = trim + [pair_rows[i:i + 2] for i in range(0, len(pair_rows), 2)] + [[n_row, p_row]]
        self.rail_kinds = [("vdd", "n")] * bool(trim) + [("vss", "p")] * (len(self.couples) - bool(trim)) + [("vdd", "n")]
        self.rows = [row for couple in self.couples for row in couple]
        self.n_row, self.p_row, self.pair_rows = n_row, p_row, pair_rows
        self.trim_rows = [row for couple in trim for row in couple]
        self.trim_row = cap_row if trim else None
        self.sides = SIDES + [(f"tb{k}", f"tt{k}") for k in range(self.elements)]
        self.lone = set(netlist.trim_ports(self.elements))
        self._route_x()
        self._stack_y()

    # ROUTING
    def _route_x(self):
        # channel halves, one per row
        halves = []
        for couple in self.couples:
            halves.append(("lo", couple[0]))
            if len(couple) > 1:
                halves.append(("hi", couple[1]))
        self.halves = halves

        # pin x by net and half
        where = {}
        for index, (kind, row) in enumerate(halves):
            for pin in self._half_pins(index):
                where.setdefault(pin.net, {}).setdefault(index, []).append(pin.x)
        for net, found in where.items():
            if len(found) == 1 and len(next(iter(found.values()))) == 1 and net not in self.ports:
                raise ValueError(f"net {net} has one terminal only")

        # spines
        signal_ports = [p for p in self.ports if p not in SUPPLY.values()]
        self.spined = {net for net, found in where.items() if len(found) > 1 or net in signal_ports}
        for port in signal_ports:
            if port not in where:
                raise ValueError(f"port {port} reaches no channel")
        hulls = {net: [(min(xs), max(xs)) for xs in found.values()] for net, found in where.items()}

        def cost(net, xs):
            """Metal2 length of the net's tracks with spines at xs."""
            return sum(max(hi, *xs) - min(lo, *xs) for lo, hi in hulls[net])

        reach = max(abs(x) for found in where.values() for xs in found.values() for x in xs)
        slots = range(1, reach // SPINE_PITCH + 3)
        spine = {}

        # Spines whose halves do not overlap share a slot.
        def span(*nets):
            lows, highs = [], []
            for net in nets:
                lows.append(-1 if net in PORTS_DOWN else min(where[net]))
                highs.append(len(halves) if net in self.ports and net not in PORTS_DOWN | self.lone
                             | set(SUPPLY.values()) else max(where[net]))
            return min(lows), max(highs)

        used, crossing = {}, {}

        def free(k, extent, quiet=()):
            if k in crossing and extent[0] < crossing[k] <= extent[1]:
                return False
            if any(abs(k - q) <= 1 and not (extent[0] > b1 or b0 > extent[1]) for q, (b0, b1) in quiet):
                return False
            return all(b0 > extent[1] or extent[0] > b1 for b0, b1 in used.get(k, []))

        def take(k, extent):
            used.setdefault(k, []).append(extent)

        def pairs(sides, quiet=()):
            for a, b in (s for s in sides if s[0] in self.spined and s[1] in self.spined and s[0] not in spine):
                def both(k):
                    return min((cost(a, [-k * SPINE_PITCH]) + cost(b, [k * SPINE_PITCH]), -1),
                               (cost(a, [k * SPINE_PITCH]) + cost(b, [-k * SPINE_PITCH]), 1))
                extent = span(a, b)
                k = min((k for k in slots if free(k, extent, quiet)), key=lambda k: (both(k), k))
                take(k, extent)
                sign = both(k)[1]
                spine[a], spine[b] = [sign * k * SPINE_PITCH], [-sign * k * SPINE_PITCH]

        # The trim capacitors fix the spines of the tb and tt nets.
        if self.trim_caps is not None:
            top = next(index for index, (_, row) in enumerate(halves) if row.items[0][0] is self.trim_caps)
            for net, x in self.trim_caps.spine_x.items():
                extent = (min(where.get(net, {top: 0})), top)
                take(abs(x) // SPINE_PITCH, extent)
                spine[net] = [x]
                self.spined.add(net)
            self.caps_half = top

            # Spines that pass the capacitors keep off the gate stripes.
            for k in slots:
                x = k * SPINE_PITCH
                if any(x + SPINE // 2 + L.MN_SP > lo and x - SPINE // 2 - L.MN_SP < hi
                       for lo, hi in self.trim_caps.stripes):
                    crossing[k] = top

        # core mirror pairs, core nets that are their own mirror, then the trim array
        # Every other spine keeps a free slot beside the fn and fp spines.
        pairs(SIDES[:1])
        quiet = [(abs(spine[net][0]) // SPINE_PITCH, span(net)) for net in ("fn", "fp") if net in spine]
        pairs(SIDES[1:], quiet)
        trim_nets = {net for side in self.sides[len(SIDES):] for net in side} | self.lone
        # A net that is its own mirror takes one spine. The clock goes first and so takes the
        # centre slot, next to the tail switch and between the two reset pMOS.
        for net in sorted(self.spined - set(spine) - trim_nets, key=lambda n: (n != "clk", cost(n, [0]), n)):
            extent = span(net)
            options = [(cost(net, [sign * k * SPINE_PITCH]), k, sign) for k in slots if free(k, extent, quiet)
                       for sign in (1, -1)]
            if free(0, extent, quiet):
                options.append((cost(net, [0]), 0, 1))
            _, k, sign = min(options)
            take(k, extent)
            spine[net] = [sign * k * SPINE_PITCH]
        pairs(self.sides[len(SIDES):], quiet)

        # A trim input has one spine, which need not be symmetric.
        for net in sorted(self.spined & self.lone):
            extent = span(net)
            x = min(((cost(net, [sign * k * SPINE_PITCH]), sign * k * SPINE_PITCH) for k in slots
                     if free(k, extent, quiet) for sign in (-1, 1)))[1]
            take(abs(x) // SPINE_PITCH, extent)
            spine[net] = [x]
        self.spine = spine
        mirror = {x: y for a, b in self.sides for x, y in ((a, b), (b, a))}

        # A trim input leaves on its track in the lowest half it reaches, out to the left edge.
        self.port_half = {net: min(where[net]) for net in self.lone if net in where}

        # In each half, nets reached only by source/drain strips get low tracks over the row, and
        # nets with a gate get high tracks beyond it. A net with one spine is split into segments either side of it ("L", "R") so that a net and its
        # mirror can share tracks wherever they do not cross the centre line.
        self.tracks = []
        for index in range(len(halves)):
            pins = self._half_pins(index)
            row = halves[index][1]
            row_order = row.low_order
            gated = {pin.net for pin in pins if pin.gate}
            sets = {}
            for level in ("low", "high"):
                nets = [(net, xs) for net, xs in where_items(pins) if (net in gated) == (level == "high")]

                def lay_out(whole):
                    intervals = {}
                    for net, xs in nets:
                        spines = spine.get(net, [])
                        if (len(spines) == 1 and net in mirror and net not in whole
                                and not (level == "low" and row_order)):
                            parts = {"L": [x for x in xs if x <= spines[0]], "R": [x for x in xs if x > spines[0]]}
                            parts = {part: found + spines for part, found in parts.items() if found}
                        else:
                            parts = {"": xs + spines}
                        for part, found in parts.items():
                            x0, x1 = min(found) - VIA_REACH, max(found) + VIA_REACH
                            if net in BALANCED:
                                x0, x1 = min(x0, -x1), max(x1, -x0)
                            if x1 - x0 < TRACK_MIN:
                                grow = snap((TRACK_MIN - (x1 - x0)) / 2 + 2)
                                x0, x1 = x0 - grow, x1 + grow
                            if self.port_half.get(net) == index:
                                x0 = EDGE
                            intervals[net, part] = (x0, x1)
                    mirror_parts = {(net, part): (mirror[net], {"L": "R", "R": "L", "": ""}[part])
                                    for net, part in intervals if net in mirror}

                    # fixed low order in pair rows
                    if level == "low" and row_order:
                        if {net for net, _ in intervals} - set(row_order):
                            raise ValueError(f"{halves[index][1].name}: low nets beyond {row_order}")
                        return intervals, {(net, ""): row_order.index(net) for net, _ in intervals}, len(row_order)
                    found, count = _quiet_lanes(*pack_mirrored(intervals, mirror_parts, L.MN_SP), QUIET)
                    return intervals, found, count

                # A mirror pair whose inner parts would cross the centre line runs whole when that
                # saves a track.
                whole = set()
                best = lay_out(whole)
                for net, _ in nets:
                    if net in mirror and net < mirror[net] and net not in whole:
                        trial = lay_out(whole | {net, mirror[net]})
                        if trial[2] < best[2]:
                            whole |= {net, mirror[net]}
                            best = trial
                sets[level] = best
            self.tracks.append(sets)

    def _half_pins(self, index):
        kind, row = self.halves[index]
        return [p for p in row.pins() if p.side == ("up" if kind == "lo" else "down")]

    # VERTICAL STACK
    def _offsets(self, index):
        """Track centres of a half as distances from its row's far Activ edge, and how far the half reaches."""
        kind, row = self.halves[index]
        sets = self.tracks[index]
        low_start = max(m.strip_bottom for m, _, _ in row.items) + VIA_REACH
        low = [low_start + i * TRACK_PITCH for i in range(sets["low"][2])]
        high_start = max([row.near_top + HIGH_CLEAR] + [y + TRACK_PITCH for y in low[-1:]])
        high = [high_start + i * TRACK_PITCH for i in range(sets["high"][2])]
        reach = max([row.near_top] + [y + VIA_REACH for y in low + high])
        return {"low": low, "high": high}, reach

    def _stack_y(self):
        net, kind = self.rail_kinds[0]
        rails = [(net, kind, 0)]
        self.track_y = {}
        half = 0
        for c, couple in enumerate(self.couples):
            low = couple[0]
            low.y_far = rails[-1][2] + low.clearance
            offsets, reach_lo = self._offsets(half)
            self.track_y[half] = {level: [low.y_far + y for y in ys] for level, ys in offsets.items()}
            half += 1
            if len(couple) > 1:
                high = couple[1]
                offsets, reach_hi = self._offsets(half)
                high.y_far = low.y_far + reach_lo + HALF_SEP + reach_hi
                # An nMOS and a pMOS row keep NW.c and NW.d between their Activ.
                if low.items[0][0].polarity != high.items[0][0].polarity:
                    span_lo = max(m.span_w for m, _, _ in low.items)
                    span_hi = max(m.span_w for m, _, _ in high.items)
                    high.y_far = max(high.y_far, low.y_far + span_lo + L.NW_ENC_P + L.NW_SP_N + 20 + span_hi)
                self.track_y[half] = {level: [high.y_far - y for y in ys] for level, ys in offsets.items()}
                y = high.y_far + high.clearance
                half += 1
            else:
                y = low.y_far + reach_lo + L.M1_SP + 50 + tap.TIE // 2
            net, kind = self.rail_kinds[c + 1]
            rails.append((net, kind, y))
        self.rails = rails

    # DRAWING

    # Floorplan, bottom to top, with the default sizes:
    #
    #   vdd rail (n+ tie in an NWell)
    #   trim driver pMOS row, channel, nMOS row       trim inputs out to the left edge
    #   vss rail (p+ tie)
    #   trim capacitor block, fn left and fp right    p+ tie columns left and right
    #   vss rail
    #   input pair rows 0 and 1 with their channel    p+ tie columns left and right
    #   vss rail
    #   nMOS row, channel, pMOS row                   pMOS row in the NWell
    #   vdd rail, joined to the lower one at the right edge
    def draw(self):
        canvas = Canvas()
        # cell width with tie columns
        lo = min(min(ext[k][0] - EDGE_GAP[k] for k in EDGE_GAP) for ext in (r.extents() for r in self.rows))
        hi = max(max(ext[k][1] + EDGE_GAP[k] for k in EDGE_GAP) for ext in (r.extents() for r in self.rows))
        reach = max([-lo, hi] + [abs(x) + SPINE // 2 + L.MN_SP for xs in self.spine.values() for x in xs]
                    + [max(-a, b) + L.MN_SP for sets in self.tracks for intervals, _, _ in sets.values()
                       for a, b in intervals.values() if a != EDGE])
        half_w = snap(reach) + tap.TIE
        x0, x1 = -half_w, half_w

        # devices
        for row in self.rows:
            for m, place in row.placed():
                m.draw(canvas, place)

        # supply pins to their rail
        rail_of = {}
        for c, couple in enumerate(self.couples):
            for row in couple:
                rail_of[row.name] = self.rails[c][2] if row.far == "down" else self.rails[c + 1][2]
        for row in self.rows:
            going = "down" if row.far == "down" else "up"
            yc = rail_of[row.name]
            for pin in row.pins():
                if pin.side == going:
                    canvas.rect(L.METAL1, pin.x - STRIP // 2, pin.y, pin.x + STRIP // 2, yc)

        # rails and tie columns
        for net, kind, yc in self.rails:
            if kind == "n":
                tap.rail(canvas, "n", x0 + L.NW_ENC_NTIE, x1 - L.NW_ENC_NTIE, yc)
            else:
                tap.rail(canvas, "p", x0, x1, yc)
        for (_, kind_a, ya), (_, kind_b, yb) in zip(self.rails, self.rails[1:]):
            if kind_a == kind_b == "p":
                for left in (x0, x1 - tap.TIE):
                    tap.strip(canvas, "p", left, ya - tap.TIE // 2, left + tap.TIE, yb + tap.TIE // 2,
                              margin=tap.TIE + L.CNT_SP)

        # The two vdd rails sit in separate wells, so a Metal2 strap at the right edge joins them.
        # The rails' Metal1 runs out to the strap past their Activ. No track comes within MN_SP of
        # the edge column, and the trim inputs leave at the left edge.
        vdd_ys = [yc for net, kind, yc in self.rails if net == "vdd"]
        if len(vdd_ys) > 1:
            left = x1 - tap.TIE
            canvas.rect(L.METAL2, left, min(vdd_ys) - tap.TIE // 2, x1, max(vdd_ys) + tap.TIE // 2)
            for yc in vdd_ys:
                canvas.rect(L.METAL1, x1 - L.NW_ENC_NTIE, yc - tap.TIE // 2, x1, yc + tap.TIE // 2)
                via1(canvas, left + tap.TIE // 2, yc)

        # pMOS wells and implant
        edge = {"n": L.NW_ENC_NTIE, "p": tap.PSD_ENC}
        self.top = self.rails[-1][2] + tap.TIE // 2 + edge[self.rails[-1][1]]
        self.bottom = self.rails[0][2] - tap.TIE // 2 - edge[self.rails[0][1]]
        wells = []
        for row in self.rows:
            if row.items[0][0].polarity != "p":
                continue
            p_lo, p_hi = row.activ_span()
            if row.far == "down":
                wells.append((rail_of[row.name] - tap.TIE // 2 - L.NW_ENC_NTIE, p_hi + L.NW_ENC_P))
            else:
                wells.append((p_lo - L.NW_ENC_P, rail_of[row.name] + tap.TIE // 2 + L.NW_ENC_NTIE))
            canvas.rect(L.NWELL, x0, wells[-1][0], x1, wells[-1][1])
            ext = row.extents()["activ"]
            canvas.rect(L.PSD, ext[0] - L.PSD_GATE, p_lo - L.PSD_GATE, ext[1] + L.PSD_GATE, p_hi + L.PSD_GATE)
        for row in self.rows:
            if row.items[0][0].polarity == "n":
                n_lo, n_hi = row.activ_span()
                for well_lo, well_hi in wells:
                    if n_hi > well_lo - L.NW_SP_N and n_lo < well_hi + L.NW_SP_N:
                        raise AssertionError(f"the NWell comes too near the nMOS row {row.name}")

        # channels
        spine_ys, self.port_at = {}, {}
        for index in range(len(self.halves)):
            track_of = {}
            for level, (intervals, found, _) in self.tracks[index].items():
                ys = self.track_y[index][level]
                for (net, part), (a, b) in intervals.items():
                    y = track_of[net, part] = ys[found[net, part]]
                    if a == EDGE:
                        a = x0
                        self.port_at[net] = (L.METAL2, x0 + 100, y)
                    canvas.rect(L.METAL2, a, y - TRACK // 2, b, y + TRACK // 2)
                    for x in self.spine.get(net, []):
                        if a < x < b:
                            via2(canvas, x, y)
                    spine_ys.setdefault(net, []).append(y)

            # pins to their tracks
            for pin in self._half_pins(index):
                if (pin.net, "") in track_of:
                    y = track_of[pin.net, ""]
                else:
                    y = track_of[pin.net, "L" if pin.x <= self.spine[pin.net][0] else "R"]
                end = y + VIA_REACH if pin.side == "up" else y - VIA_REACH
                if (end - pin.y) * (1 if pin.side == "up" else -1) > 0:
                    canvas.rect(L.METAL1, pin.x - STRIP // 2, pin.y, pin.x + STRIP // 2, end)
                via1(canvas, pin.x, y)

        # trim capacitor tracks meet their spines
        if self.trim_caps is not None:
            row = self.halves[self.caps_half][1]
            for net, y in self.trim_caps.track_y.items():
                y = row.y_far + y
                via2(canvas, self.spine[net][0], y)
                spine_ys.setdefault(net, []).append(y)

        # spines and port labels
        for net, xs in self.spine.items():
            ys = spine_ys[net]
            for x in xs:
                a, b = min(ys) - VIA_REACH, max(ys) + VIA_REACH
                if net in self.ports and net not in self.lone:
                    if net in PORTS_DOWN:
                        a = self.bottom
                        self.port_at.setdefault(net, (L.METAL3, x, a + 100))
                    else:
                        b = self.top
                        self.port_at.setdefault(net, (L.METAL3, x, b - 100))
                canvas.rect(L.METAL3, x - SPINE // 2, a, x + SPINE // 2, b)

        # supply labels on the rails
        vss_y = next(y for net, kind, y in self.rails if net == "vss")
        self.port_at["vss"] = (L.METAL1, x0 + tap.TIE, vss_y)
        vdd_y = self.rails[-1][2]
        self.port_at["vdd"] = (L.METAL1, x0 + L.NW_ENC_NTIE + tap.TIE, vdd_y)
        for port in self.ports:
            metal, x, y = self.port_at[port]
            canvas.label(metal, port, x, y)
        self.x0, self.x1 = x0, x1
        return canvas

    def gate_fingers(self):
        """(device fingers, dummy fingers) drawn."""
        total = 0
        for row in self.rows:
            for m, _, _ in row.items:
                total += m.gate_count()[0]
        return total, self.dummies


def _quiet_lanes(found, count, nets):
    """Track assignment with an empty lane either side of every track that carries one of nets."""
    quiet = {track for key, track in found.items() if (key[0] if isinstance(key, tuple) else key) in nets}
    moved, lane, last_quiet = {}, 0, False
    for track in range(count):
        if moved and (track in quiet or last_quiet):
            lane += 1
        moved[track] = lane
        lane += 1
        last_quiet = track in quiet
    return {key: moved[track] for key, track in found.items()}, lane


def where_items(pins):
    found = {}
    for pin in pins:
        found.setdefault(pin.net, []).append(pin.x)
    return sorted(found.items())


def build(sizes=None):
    """(Comparator, Canvas) for these sizes, in the cell's own frame (lower left corner at 0, 0)."""
    comparator = Comparator(sizes)
    canvas = comparator.draw()
    x0, y0, x1, y1 = canvas.bbox()
    moved = Canvas()
    for layer, boxes in canvas.shapes.items():
        moved.shapes[layer] = [(a - x0, b - y0, c - x0, d - y0) for a, b, c, d in boxes]
    moved.labels = [(layer, text, x - x0, y - y0) for layer, text, x, y in canvas.labels]
    comparator.size_um = ((x1 - x0) / 1000, (y1 - y0) / 1000)
    return comparator, moved


def write(sizes, path):
    """Write top cell "comparator" to the GDS at path and return its (width, height) in um."""
    comparator, canvas = build(sizes)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    canvas.write(path, "comparator")
    return comparator.size_um


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m csar.layout.comparator OUT.gds", file=sys.stderr)
        return 2
    width, height = write(None, argv[0])
    print(f"{argv[0]}: comparator {width:.2f} x {height:.2f} um = {width * height:.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
