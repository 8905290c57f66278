from collections import defaultdict

import gdstk

from . import layers as L


# GRID

def snap(value, grid=L.GRID):
    return int(round(value / grid)) * grid


def snap_down(value, grid=L.GRID):
    return (int(value) // grid) * grid


# PLACEMENT AND CANVAS

class Place:
    """A mirror and a shift, x' = sx * x + dx and y' = sy * y + dy."""

    def __init__(self, dx=0, dy=0, sx=1, sy=1):
        self.dx, self.dy, self.sx, self.sy = dx, dy, sx, sy

    def point(self, x, y):
        return self.sx * x + self.dx, self.sy * y + self.dy

    def box(self, x0, y0, x1, y1):
        ax, ay = self.point(x0, y0)
        bx, by = self.point(x1, y1)
        return min(ax, bx), min(ay, by), max(ax, bx), max(ay, by)


class Canvas:
    """Rectangles and labels by layer, in nm."""

    def __init__(self):
        self.shapes = defaultdict(list)
        self.labels = []

    def rect(self, layer, x0, y0, x1, y1, place=None):
        if place is not None:
            x0, y0, x1, y1 = place.box(x0, y0, x1, y1)
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        for value in (x0, y0, x1, y1):
            if value % L.GRID:
                raise AssertionError(f"off the {L.GRID} nm grid: {value} on {layer}")
        if x1 > x0 and y1 > y0:
            self.shapes[layer].append((x0, y0, x1, y1))

    def label(self, metal, text, x, y):
        self.labels.append((L.TEXT_OF[metal], text, x, y))

    def bbox(self, layers=None):
        boxes = [b for layer, items in self.shapes.items() if layers is None or layer in layers for b in items]
        return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))

    def gds_cell(self, name):
        cell = gdstk.Cell(name)
        # Every layer except the cuts is merged. Cuts stay single squares because the
        # cut rules (Cnt.a, V1.a) fix their size.
        cuts = {L.CONT, L.VIA1, L.VIA2, L.VIA3, L.VIA4}
        for (layer, datatype), boxes in sorted(self.shapes.items()):
            polygons = [gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer, datatype=datatype)
                        for x0, y0, x1, y1 in boxes]
            if (layer, datatype) not in cuts:
                polygons = gdstk.boolean(polygons, [], "or", precision=1e-3, layer=layer, datatype=datatype)
            cell.add(*polygons)

        # labels, nm to um
        for (layer, texttype), text, x, y in self.labels:
            cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer, texttype=texttype))
        return cell

    def write(self, path, name):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.gds_cell(name))
        library.write_gds(str(path))


# VIAS

def via1(canvas, x, y):
    """A Via1 cut centred at (x, y). The caller draws the metals around it."""
    h = L.VIA // 2
    canvas.rect(L.VIA1, x - h, y - h, x - h + L.VIA, y - h + L.VIA)


def via2(canvas, x, y):
    h = L.VIA // 2
    canvas.rect(L.VIA2, x - h, y - h, x - h + L.VIA, y - h + L.VIA)


# CHANNEL TRACKS

def pack_mirrored(intervals, mirror, space):
    """First-fit track assignment, leftmost first, that keeps the layout symmetric about x = 0.

    A key is a net or a (net, part) tuple, and mirror maps a key to its mirror key. A key shares
    a track with its mirror when the two do not overlap, and a key without a mirror must be
    symmetric itself. Parts of one net may overlap. Returns ({key: track}, track count)."""
    # mirror pairs sharing a track
    items, done = [], set()
    for net in sorted(intervals):
        if net in done:
            continue
        mate = mirror.get(net)
        done.add(net)
        if mate in intervals and mate not in done:
            done.add(mate)
            (a0, a1), (b0, b1) = intervals[net], intervals[mate]
            if a1 + space <= b0 or b1 + space <= a0:
                items.append([net, mate])
                continue
            items += [[net], [mate]]
        else:
            items.append([net])
    items.sort(key=lambda item: (min(intervals[n][0] for n in item), item))

    # first fit
    tracks, found = [], {}
    for item in items:
        for index, used in enumerate(tracks):
            if all(owner == _net(n) or b1 + space <= intervals[n][0] or intervals[n][1] + space <= b0
                   for n in item for owner, (b0, b1) in used):
                break
        else:
            index = len(tracks)
            tracks.append([])
        tracks[index] += [(_net(n), intervals[n]) for n in item]
        for n in item:
            found[n] = index
    return found, len(tracks)


def _net(key):
    return key[0] if isinstance(key, tuple) else key
