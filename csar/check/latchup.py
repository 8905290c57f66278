import argparse
import heapq
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

LIMIT_UM = 20.0  # LU.b

# Layer names as the kit's layer-properties file spells them
LAYER_NAMES = {
    "activ": "Activ.drawing",
    "psd": "pSD.drawing",
    "nsd_block": "nSD.block",
    "nwell": "NWell.drawing",
    "pwell_block": "PWell.block",
    "digisub": "DigiSub.drawing",
    "cont": "Cont.drawing",
}

GDS_HEADER = b"\x00\x06\x00\x02"
TOLERANCE = 0.01    # dbu, on the largest distance of an area
SMALLEST = 0.001    # dbu, pieces below this are not split further
MAX_PIECES = 200000


class LatchupError(Exception):
    pass


@dataclass(frozen=True)
class Area:
    distance: float     # um, math.inf when the cell has no tie
    x: float            # um, a point of the area at that distance
    y: float
    box: tuple          # left, bottom, right, top in um


@dataclass(frozen=True)
class Result:
    cell: str
    areas: tuple        # Area, sorted by position

    @property
    def worst(self):
        return max(self.areas, key=lambda area: area.distance, default=None)

    @property
    def violations(self):
        return sum(1 for area in self.areas if area.distance > LIMIT_UM + 0.0005)


def default_layer_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LatchupError("PDK_ROOT is not set and no --layers file was given")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


# LAYER MAP

def read_layers(path):
    """Layer and datatype of every layer in LAYER_NAMES, from a KLayout .lyp file."""
    path = Path(path)
    if not path.is_file():
        raise LatchupError(f"layer map {path} not found")
    try:
        root = ElementTree.parse(path).getroot()
    except (ElementTree.ParseError, UnicodeDecodeError, ValueError) as error:
        raise LatchupError(f"layer map {path} is not a layer-properties file ({error})") from None
    if root.tag != "layer-properties":
        raise LatchupError(f"layer map {path} is not a layer-properties file (root <{root.tag}>)")

    found = {}
    for entry in root.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = (entry.findtext("source") or "").strip()
        match = re.match(r"(\d+)/(\d+)", source)
        if name and match and name not in found:
            found[name] = (int(match.group(1)), int(match.group(2)))

    missing = [name for name in LAYER_NAMES.values() if name not in found]
    if missing:
        raise LatchupError(f"layer map {path} lacks {', '.join(missing)}")
    return {key: found[name] for key, name in LAYER_NAMES.items()}


# LAYOUT

def read_layout(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise LatchupError(f"GDS {path} not found")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise LatchupError(f"{path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        message = str(error).splitlines()[0] if str(error) else "read error"
        raise LatchupError(f"cannot read {path}: {message}") from None

    if cell_name is not None:
        if not layout.has_cell(cell_name):
            raise LatchupError(f"{path} has no cell {cell_name}")
        return layout, layout.cell(cell_name)
    tops = layout.top_cells()
    if not tops:
        raise LatchupError(f"{path} holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise LatchupError(f"{path} has several top cells ({names}), choose one with --cell")
    return layout, tops[0]


def flat_region(layout, cell, layer):
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def derive(layout, cell, layers):
    """N+ areas outside the wells and the contacted substrate ties, as the kit's deck derives them."""
    drawn = {key: flat_region(layout, cell, layer) for key, layer in layers.items()}

    # The deck cuts a 1 nm ring along the DigiSub outline out of the p-well.
    step = max(1, round(0.001 / layout.dbu))
    digisub_gap = drawn["digisub"] - drawn["digisub"].sized(-step)
    not_pwell = drawn["nwell"] + drawn["pwell_block"] + digisub_gap

    nactiv = drawn["activ"] - (drawn["psd"] + drawn["nsd_block"])
    pactiv = drawn["activ"] & drawn["psd"]
    nplus = (nactiv - not_pwell).merged()
    ties = (pactiv - not_pwell).merged().overlapping(drawn["cont"])
    return nplus, ties


# GEOMETRY

def segment_distance(px, py, segment):
    ax, ay, bx, by = segment
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    if length == 0.0:
        return math.hypot(px - ax, py - ay)
    t = ((px - ax) * dx + (py - ay) * dy) / length
    if t <= 0.0:
        return math.hypot(px - ax, py - ay)
    if t >= 1.0:
        return math.hypot(px - bx, py - by)
    return abs((px - ax) * dy - (py - ay) * dx) / math.sqrt(length)


def _orientation(ax, ay, bx, by, cx, cy):
    value = (bx - ax) * (cy - ay) - (by - ay) * (cx - ax)
    return (value > 0) - (value < 0)


def segments_cross(first, second):
    """True for a proper crossing. Touching ends are left to the end-point distances."""
    ax, ay, bx, by = first
    cx, cy, dx, dy = second
    return (_orientation(ax, ay, bx, by, cx, cy) * _orientation(ax, ay, bx, by, dx, dy) < 0
            and _orientation(cx, cy, dx, dy, ax, ay) * _orientation(cx, cy, dx, dy, bx, by) < 0)


def piece_distance(points, segment):
    """Smallest distance between a convex piece and a segment outside its interior."""
    best = math.inf
    count = len(points)
    for index in range(count):
        x0, y0 = points[index]
        x1, y1 = points[(index + 1) % count]
        edge = (x0, y0, x1, y1)
        if segments_cross(edge, segment):
            return 0.0
        best = min(best, segment_distance(x0, y0, segment),
                   segment_distance(segment[0], segment[1], edge),
                   segment_distance(segment[2], segment[3], edge))
    return best


def clip(points, axis, value, keep_below):
    """Sutherland-Hodgman clip of a convex piece against an axis-parallel line."""
    def inside(point):
        return point[axis] <= value if keep_below else point[axis] >= value

    result = []
    count = len(points)
    for index in range(count):
        current = points[index]
        following = points[(index + 1) % count]
        if inside(current):
            result.append(current)
        if inside(current) != inside(following):
            t = (value - current[axis]) / (following[axis] - current[axis])
            cut = (current[0] + t * (following[0] - current[0]),
                   current[1] + t * (following[1] - current[1]))
            cut = tuple(value if k == axis else cut[k] for k in range(2))
            result.append(cut)
    return result


def nearest(px, py, segments):
    return min(segment_distance(px, py, segment) for segment in segments)


def _projection(point, direction, segment):
    """Projection parameter on the segment as a linear function of the edge parameter."""
    ax, ay, bx, by = segment
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    if length == 0.0:
        return None
    offset = ((point[0] - ax) * dx + (point[1] - ay) * dy) / length
    slope = (direction[0] * dx + direction[1] * dy) / length
    return offset, slope


def pair_candidates(start, end, first, second):
    """Points of an edge where two segments are at equal distance, with the breakpoints between."""
    direction = (end[0] - start[0], end[1] - start[1])
    breaks = {0.0, 1.0}
    for segment in (first, second):
        line = _projection(start, direction, segment)
        if line is None or line[1] == 0.0:
            continue
        for level in (0.0, 1.0):
            t = (level - line[0]) / line[1]
            if 0.0 < t < 1.0:
                breaks.add(t)
    breaks = sorted(breaks)

    def difference(t):
        x = start[0] + t * direction[0]
        y = start[1] + t * direction[1]
        return segment_distance(x, y, first) ** 2 - segment_distance(x, y, second) ** 2

    # Between breakpoints both squared distances are quadratics in t, so three samples fix their
    # difference exactly.
    roots = list(breaks)
    for low, high in zip(breaks, breaks[1:]):
        if high - low <= 0.0:
            continue
        middle = 0.5 * (low + high)
        g0, g1, g2 = difference(low), difference(middle), difference(high)
        h = 0.5 * (high - low)
        a = (g0 - 2.0 * g1 + g2) / (2.0 * h * h)
        b = (g2 - g0) / (2.0 * h)
        c = g1
        scale = max(abs(g0), abs(g1), abs(g2), 1.0)
        if abs(a) * h * h <= 1e-12 * scale:
            offsets = (-c / b,) if abs(b) * h > 1e-12 * scale else ()
        else:
            discriminant = b * b - 4.0 * a * c
            if discriminant < 0.0:
                continue
            q = -0.5 * (b + math.copysign(math.sqrt(discriminant), b))
            offsets = (q / a, c / q) if q != 0.0 else (-b / (2.0 * a),)
        roots += [middle + offset for offset in offsets if -h <= offset <= h]
    return [(start[0] + t * direction[0], start[1] + t * direction[1]) for t in roots]


def piece_maximum(points, segments):
    """Exact largest distance over a convex piece when at most two segments compete in it."""
    candidates = list(points)
    if len(segments) == 2:
        count = len(points)
        for index in range(count):
            candidates += pair_candidates(points[index], points[(index + 1) % count], *segments)
    return max(((nearest(x, y, segments), (x, y)) for x, y in candidates), key=lambda item: item[0])


# SEARCH

class TieIndex:
    """Tie edges in dbu, binned on a square grid."""

    def __init__(self, ties, bin_size):
        self.bin = bin_size
        self.segments = []
        self.grid = {}
        for polygon in ties.each():
            for edge in polygon.each_edge():
                segment = (float(edge.p1.x), float(edge.p1.y), float(edge.p2.x), float(edge.p2.y))
                number = len(self.segments)
                self.segments.append(segment)
                for key in self._keys(min(segment[0], segment[2]), min(segment[1], segment[3]),
                                      max(segment[0], segment[2]), max(segment[1], segment[3])):
                    self.grid.setdefault(key, []).append(number)

    def _keys(self, left, bottom, right, top):
        for i in range(math.floor(left / self.bin), math.floor(right / self.bin) + 1):
            for j in range(math.floor(bottom / self.bin), math.floor(top / self.bin) + 1):
                yield i, j

    def within(self, left, bottom, right, top):
        numbers = set()
        for key in self._keys(left, bottom, right, top):
            numbers.update(self.grid.get(key, ()))
        return [self.segments[number] for number in sorted(numbers)]


def area_distance(polygon, index, span):
    """Largest distance from any point of an N+ polygon to the nearest tie edge, in dbu."""
    box = polygon.bbox()
    vertices = [(float(point.x), float(point.y)) for point in polygon.each_point_hull()]
    if not index.segments:
        return math.inf, vertices[0]

    # Any single tie edge bounds the distance over the polygon, because the distance to a
    # segment is convex and so peaks at a hull vertex.
    reach = index.bin
    found = []
    while not found:
        if reach > span:
            found = index.segments
            break
        found = index.within(box.left - reach, box.bottom - reach, box.right + reach, box.top + reach)
        reach *= 2
    bound = min(max(segment_distance(x, y, segment) for x, y in vertices) for segment in found)
    candidates = index.within(box.left - bound, box.bottom - bound, box.right + bound, box.top + bound)

    best, where = -1.0, vertices[0]
    queue = []
    counter = 0

    def push(points, parents):
        nonlocal best, where, counter
        upper = min(max(segment_distance(x, y, segment) for x, y in points) for segment in parents)
        active = [segment for segment in parents if piece_distance(points, segment) <= upper + 1e-9]
        if len(active) <= 2:
            value, point = piece_maximum(points, active)
            if value > best:
                best, where = value, point
            return
        for x, y in points:
            value = nearest(x, y, active)
            if value > best:
                best, where = value, (x, y)
        if upper > best + TOLERANCE:
            counter += 1
            heapq.heappush(queue, (-upper, counter, points, active))

    for piece in polygon.decompose_convex():
        push([(float(point.x), float(point.y)) for point in piece.each_point()], candidates)

    while queue:
        upper, _, points, active = heapq.heappop(queue)
        if -upper <= best + TOLERANCE:
            break
        if counter > MAX_PIECES:
            raise LatchupError(f"distance search did not settle near {where[0]:.0f} {where[1]:.0f} dbu")
        xs = [x for x, _ in points]
        ys = [y for _, y in points]
        width, height = max(xs) - min(xs), max(ys) - min(ys)
        if max(width, height) < SMALLEST:
            continue
        axis = 0 if width >= height else 1
        middle = 0.5 * (min(xs) + max(xs)) if axis == 0 else 0.5 * (min(ys) + max(ys))
        for keep_below in (True, False):
            half = clip(points, axis, middle, keep_below)
            if len(half) >= 3:
                push(half, active)
    return best, where


def check(gds, cell_name=None, layer_file=None):
    layers = read_layers(layer_file if layer_file is not None else default_layer_file())
    layout, cell = read_layout(gds, cell_name)
    nplus, ties = derive(layout, cell, layers)

    dbu = layout.dbu
    bin_size = max(1, round(LIMIT_UM / dbu))
    index = TieIndex(ties, bin_size)
    extent = ties.bbox() + nplus.bbox()
    span = max(extent.width(), extent.height())

    areas = []
    for polygon in nplus.each():
        distance, (x, y) = area_distance(polygon, index, span)
        box = polygon.bbox()
        areas.append(Area(distance * dbu, x * dbu, y * dbu,
                          (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)))
    areas.sort(key=lambda area: (area.box[0], area.box[1], area.box[2], area.box[3]))
    return Result(cell.name, tuple(areas))


# REPORT

def _number(value):
    return "inf" if math.isinf(value) else f"{value:.3f}"


def report(result):
    lines = [f"latchup_cell = {result.cell}"]
    for number, area in enumerate(result.areas, 1):
        lines.append(f"latchup_area_{number}_um = {_number(area.distance)}")
        lines.append(f"latchup_area_{number}_at = {area.x:.3f} {area.y:.3f}")
    worst = result.worst
    lines.append(f"latchup_limit_um = {LIMIT_UM:.3f}")
    lines.append(f"latchup_areas = {len(result.areas)}")
    lines.append(f"latchup_violations = {result.violations}")
    lines.append(f"latchup_max_um = {_number(worst.distance) if worst else '0.000'}")
    lines.append(f"latchup_worst_at = {f'{worst.x:.3f} {worst.y:.3f}' if worst else 'none'}")
    return "\n".join(lines)


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise LatchupError(message)


def main(argv=None):
    parser = Parser(prog="python -m csar.check.latchup",
                                     description="LU.b: distance from N+ outside the wells to a substrate tie")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--layers", help="KLayout layer-properties file (default: the kit's sg13g2.lyp)")
    try:
        args = parser.parse_args(argv)
        result = check(args.gds, args.cell, args.layers)
    except LatchupError as error:
        print(f"latchup: {error}", file=sys.stderr)
        return 1
    print(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
