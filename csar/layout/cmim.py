from dataclasses import dataclass

from . import layers as L

MODEL = "cap_cmim"
CAP_AREA = 1.5        # fF/um2, cap_carea of cornerCAP.lib at typical
CAP_EDGE = 0.04       # fF/um, CJSW of cmim_core

# DESIGN RULES (nm)
MIM_W = 1140          # MIM.a
MIM_SP = 600          # MIM.b
M5_ENC_MIM = 600      # MIM.c
MIM_ENC_VMIM = 360    # MIM.d
TM1_SP_MIM = 600      # MIM.e
MIM_AREA_MIN = 1.3    # MIM.f, um2
MIM_AREA_MAX = 5625   # MIM.g, um2
VMIM = 420            # TV1.a
VMIM_SP = 840         # the kit's Vmim spacing, twice TV1.b
TM1_ENC_VMIM = 420    # TV1.d
TM1_W = 1640          # TM1.a


@dataclass
class Terminal:
    plate: str      # "top" or "bottom"
    layer: tuple
    box: tuple      # x0, y0, x1, y1 in nm

    def centre(self):
        x0, y0, x1, y1 = self.box
        return (x0 + x1) // 2 // L.GRID * L.GRID, (y0 + y1) // 2 // L.GRID * L.GRID


def _nm(name, value):
    """A length in um as nm on the grid, or ValueError naming it."""
    try:
        nm = float(value) * 1000
    except (TypeError, ValueError):
        raise ValueError(f"{name} = {value!r} is no length in um") from None
    if not nm > 0:
        raise ValueError(f"{name} = {nm / 1000:g} um is not positive")
    drawn = round(nm)
    if abs(nm - drawn) > 1e-6 or drawn % L.GRID:
        raise ValueError(f"{name} = {nm / 1000:g} um is off the {L.GRID} nm grid")
    return drawn


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ValueError(f"{name} = {value!r} is not a positive integer")
    return value


def cut_offsets(length):
    """Lower edges of the Vmim cuts along a plate side of this length (nm), centred."""
    count = (length - 2 * MIM_ENC_VMIM + VMIM_SP) // (VMIM + VMIM_SP)
    span = count * VMIM + (count - 1) * VMIM_SP
    start = (length - span) // 2 // L.GRID * L.GRID
    return [start + k * (VMIM + VMIM_SP) for k in range(count)]


class Cmim:
    """rows x columns equal cap_cmim units of w x l um, all in parallel.

    In the cell's own frame the MIM of the lower left unit starts at (0, 0). The bottom plates
    are one Metal5 sheet and the top plates one TopMetal1 sheet over the Vmim cuts of every unit,
    with space um of MIM between neighbouring units."""

    def __init__(self, w, l, rows=1, columns=1, space=MIM_SP / 1000):
        self.w, self.l = _nm("w", w), _nm("l", l)
        self.rows, self.columns = _count("rows", rows), _count("columns", columns)
        self.space = _nm("space", space)
        for name, size in (("w", self.w), ("l", self.l)):
            if size < MIM_W:
                raise ValueError(f"{name} = {size / 1000:g} um is under the {MIM_W / 1000:g} um of MIM.a")
        area = self.w * self.l / 1e6
        if area < MIM_AREA_MIN:
            raise ValueError(f"w x l = {area:g} um2 is under the {MIM_AREA_MIN:g} um2 of MIM.f")
        if area > MIM_AREA_MAX:
            raise ValueError(f"w x l = {area:g} um2 is over the {MIM_AREA_MAX:g} um2 of MIM.g")
        if self.space < MIM_SP:
            raise ValueError(f"space = {self.space / 1000:g} um is under the {MIM_SP / 1000:g} um of MIM.b")
        self.pitch = (self.w + self.space, self.l + self.space)
        self.shapes = []
        self._draw()

    # GEOMETRY
    def _rect(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))

    def _draw(self):
        w, l = self.w, self.l
        px, py = self.pitch
        xs, ys = cut_offsets(w), cut_offsets(l)

        # units and their cuts
        self.units = []
        for row in range(self.rows):
            for column in range(self.columns):
                x0, y0 = column * px, row * py
                self._rect(L.MIM, x0, y0, x0 + w, y0 + l)
                self.units.append((x0, y0, x0 + w, y0 + l))
                for cy in ys:
                    for cx in xs:
                        self._rect(L.VMIM, x0 + cx, y0 + cy, x0 + cx + VMIM, y0 + cy + VMIM)
        mim = (0, 0, (self.columns - 1) * px + w, (self.rows - 1) * py + l)
        self.mim_box = mim

        # bottom plate
        e = M5_ENC_MIM
        plate = (mim[0] - e, mim[1] - e, mim[2] + e, mim[3] + e)
        self._rect(L.METAL5, *plate)

        # top plate
        # The TopMetal1 sheet also covers the gaps between units. Separate plates joined by
        # straps would leave notches under TM1.b.
        sheet = [xs[0] - TM1_ENC_VMIM, ys[0] - TM1_ENC_VMIM,
                 mim[2] - w + xs[-1] + VMIM + TM1_ENC_VMIM, mim[3] - l + ys[-1] + VMIM + TM1_ENC_VMIM]
        for low, high in ((0, 2), (1, 3)):
            grow = TM1_W - (sheet[high] - sheet[low])
            if grow > 0:
                half = -(-grow // (2 * L.GRID)) * L.GRID
                sheet[low], sheet[high] = sheet[low] - half, sheet[high] + half
        self._rect(L.TOPMETAL1, *sheet)

        # terminals
        self.top = Terminal("top", L.TOPMETAL1, tuple(sheet))
        self.bottom = Terminal("bottom", L.METAL5, (plate[0], plate[1], plate[2], mim[1]))
        self.plate = plate

    # FIGURES
    @property
    def count(self):
        return self.rows * self.columns

    def capacitance(self):
        """Typical capacitance in fF from the kit's area and edge coefficients."""
        w, l = self.w / 1000, self.l / 1000
        return self.count * (CAP_AREA * w * l + CAP_EDGE * 2 * (w + l))

    def instance(self, name, top, bottom):
        """The schematic line, with the units as m."""
        line = f"x{name} {top} {bottom} {MODEL} w={self.w / 1000:g}u l={self.l / 1000:g}u"
        return line + (f" m={self.count}" if self.count > 1 else "")

    # PLACEMENT
    def draw(self, canvas, place=None):
        for layer, box in self.shapes:
            canvas.rect(layer, *box, place=place)

    def terminals(self, place=None):
        """(top, bottom) in the placement's frame. The bottom one is the Metal5 below the MIM."""
        if place is None:
            return self.top, self.bottom
        return tuple(Terminal(t.plate, t.layer, place.box(*t.box)) for t in (self.top, self.bottom))

    def label(self, canvas, top, bottom, place=None):
        for terminal, text in zip(self.terminals(place), (top, bottom)):
            if text:
                canvas.label(terminal.layer, text, *terminal.centre())
