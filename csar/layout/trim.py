from . import layers as L
from .mos import PAD, STRIP, Pin
from .route import via1

TRACK = L.MN_W
TRACK_PITCH = TRACK + L.MN_SP
VIA_REACH = L.VIA // 2 + L.MN_END
CENTRE_HALF = 600          # fn column edge to the centre line, keeps fn and fp apart
COLUMN_GAP = 300           # Activ between the A and B columns
BAR = 200                  # GatPoly bar height
BAR_GAP = L.GAT_ACT + 20   # bar below an island with more than one finger


class TrimCaps:
    """The trim capacitors as two mirrored blocks, fn left of the centre line and fp right.

    Each element takes one row with its A capacitor in the inner column and its B capacitor in
    the outer one. The gates of a column are one vertical GatPoly stripe, so fn and fp have no
    metal inside the block beyond the contact at the top. The tb and tt nets cross the stripes at
    right angles on Metal2, one track each per row, and leave on Metal3 spines beyond the outer
    columns."""

    polarity = "n"

    def __init__(self, rows, spine_pitch, spine_clear):
        # rows are (fn A, fn B, fp A, fp B) islands from the top row down, each a Mos
        self.name = "trim_caps"
        self.rows = rows
        for fn_a, fn_b, fp_a, fp_b in rows:
            for left, right in ((fn_a, fp_a), (fn_b, fp_b)):
                if (left.w, left.l, len(left.gates)) != (right.w, right.l, len(right.gates)):
                    raise ValueError(f"{left.name} and {right.name} differ, so the halves cannot mirror")
            if fp_a.diffs[0] != fn_b.diffs[0] or fp_b.diffs[0] != fn_a.diffs[0]:
                raise ValueError(f"{fn_a.name}: each trim net must meet fn and fp once")
        for column in (0, 1):
            if len({row[column].l for row in rows}) != 1:
                raise ValueError("the trim capacitors of one column differ in length")
        self.shapes, self.pins, self.tracks, self.vias = [], [], [], []
        self.spine_x = {}
        self._draw(spine_pitch, spine_clear)

    # GEOMETRY
    def _rect(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))

    @staticmethod
    def _strip_top(mos):
        return max(y1 for layer, (x0, y0, x1, y1) in mos.shapes if layer == L.METAL1 and x0 >= 0)

    def _draw(self, spine_pitch, spine_clear):
        rows = self.rows

        # column stripes, x of the left poly edge of finger 0
        def reach(column):
            return (max(row[column].gate_x[0] for row in rows),
                    max(row[column].width - row[column].gate_x[0] for row in rows))

        left_a, right_a = reach(0)
        left_b, right_b = reach(1)
        stripe_a = -CENTRE_HALF - right_a
        stripe_b = stripe_a - left_a - COLUMN_GAP - right_b
        stripes = (stripe_a, stripe_b)
        length = (rows[0][0].l, rows[0][1].l)
        left = []       # fn side shapes, mirrored at the end

        def rect(layer, x0, y0, x1, y1):
            left.append((layer, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))

        # rows from the bottom up
        y0, below = 0, None
        placed = []
        for row in reversed(rows):
            islands = row[:2]
            bottoms = [m.strip_bottom for m in islands]
            extra = any(len(m.gates) > 1 for m in islands)
            if below is not None:
                act_top, strip_top, extra_below = below
                need = [act_top + L.ACT_SP + 20, strip_top + L.M1_SP + 20 - min(bottoms)]
                if extra:
                    need.append(act_top + max(L.GAT_ACT, L.GAT_EXT + L.GAT_SP) + 20 + BAR + BAR_GAP)
                if extra_below:
                    need.append(act_top + L.GAT_EXT + L.GAT_ACT + 20)
                y0 = max(need)
            y_low = y0 + max(bottoms) + VIA_REACH
            y_high = y_low + TRACK_PITCH
            strip_top = max([y_high + VIA_REACH] + [y0 + self._strip_top(m) for m in islands])
            for m, stripe in zip(islands, stripes):
                x = stripe - m.gate_x[0]
                for layer, (a, b, c, d) in m.shapes:
                    if layer == L.ACTIV or (layer == L.CONT and b >= 0) or (layer == L.METAL1 and a >= 0):
                        rect(layer, x + a, y0 + b, x + c, y0 + d)
                for sx in m.strip_x:
                    rect(L.METAL1, x + sx - STRIP // 2, y0 + m.strip_bottom, x + sx + STRIP // 2, strip_top)
                # further fingers join the stripe through a bar under the island
                for gx in m.gate_x[1:]:
                    rect(L.GATPOLY, x + gx, y0 - BAR_GAP - BAR, x + gx + m.l, y0 + m.span_w + L.GAT_EXT)
                if len(m.gates) > 1:
                    rect(L.GATPOLY, stripe, y0 - BAR_GAP - BAR, x + m.gate_x[-1] + m.l, y0 - BAR_GAP)
            act_top = y0 + max(m.span_w for m in islands)
            placed.append((row, y0, y_low, y_high))
            below = (act_top, strip_top, extra)
        placed.reverse()

        # top bar and the gate contact
        act_top, strip_top, extra_top = below
        bar_lo = max(act_top + L.GAT_ACT + 30, strip_top + L.M1_SP, act_top + (L.GAT_EXT + L.GAT_SP if extra_top else 0))
        bottom = min([-L.GAT_EXT] + [-BAR_GAP - BAR for m in rows[-1][:2] if len(m.gates) > 1])
        for stripe, l in zip(stripes, length):
            rect(L.GATPOLY, stripe, bottom, stripe + l, bar_lo + BAR)
        rect(L.GATPOLY, stripe_b, bar_lo, stripe_a + length[0], bar_lo + BAR)
        centre = stripe_a + length[0] // 2
        rect(L.GATPOLY, centre - PAD // 2, bar_lo, centre + PAD // 2, bar_lo + PAD)
        rect(L.CONT, centre - L.CNT // 2, bar_lo + L.POLY_CNT, centre + L.CNT // 2, bar_lo + L.POLY_CNT + L.CNT)
        pin_y = bar_lo + L.POLY_CNT + L.CNT + L.M1_END
        rect(L.METAL1, centre - STRIP // 2, bar_lo + L.POLY_CNT - L.M1_END, centre + STRIP // 2, pin_y)

        # both halves
        for layer, box in left:
            self.shapes.append((layer, box))
            self.shapes.append((layer, (-box[2], box[1], -box[0], box[3])))
        fn, fp = rows[0][0].gates[0], rows[0][2].gates[0]
        self.pins = [Pin(fn, centre, pin_y, "near", "trim_caps.gfn", True),
                     Pin(fp, -centre, pin_y, "near", "trim_caps.gfp", True)]

        # Metal2 tracks and their spines, the A net of fn to the right and the B net of fn to the left
        outer = stripe_b - left_b
        first = -(-(-outer + spine_clear) // spine_pitch)
        for index, (row, y0, y_low, y_high) in enumerate(placed):
            fn_a, fn_b = row[0], row[1]
            x_a = stripe_a - fn_a.gate_x[0]
            x_b = stripe_b - fn_b.gate_x[0]
            strips_a = [x_a + sx for sx in fn_a.strip_x]
            strips_b = [x_b + sx for sx in fn_b.strip_x]
            spine = (first + index) * spine_pitch
            net_a, net_b = fn_a.diffs[0], fn_b.diffs[0]
            self.spine_x[net_a], self.spine_x[net_b] = spine, -spine
            self.tracks.append((net_a, min(strips_a) - VIA_REACH, spine + VIA_REACH, y_low))
            self.tracks.append((net_b, -spine - VIA_REACH, -min(strips_a) + VIA_REACH, y_high))
            self.vias += [(x, y_low) for x in strips_a] + [(-x, y_low) for x in strips_b]
            self.vias += [(x, y_high) for x in strips_b] + [(-x, y_high) for x in strips_a]
        self.track_y = {net: y for net, _, _, y in self.tracks}
        self.row_y = [y0 for _, y0, _, _ in placed]

        self.stripes = [(lo, hi) for stripe, l in zip(stripes, length) for lo, hi in ((stripe, stripe + l), (-stripe - l, -stripe))]

        # reach
        self.near_top = max(box[3] for _, box in self.shapes)
        self.far_m1 = min(box[1] for layer, box in self.shapes if layer == L.METAL1)
        self.far_poly = min(box[1] for layer, box in self.shapes if layer == L.GATPOLY)
        self.span_w = act_top
        self.strip_bottom = 0
        self.width = 2 * -outer

    # PLACEMENT
    def extents(self, mirror_x=False):
        found = {}
        for kind, layer in (("activ", L.ACTIV), ("m1", L.METAL1), ("poly", L.GATPOLY)):
            boxes = [box for lay, box in self.shapes if lay == layer]
            found[kind] = (min(b[0] for b in boxes), max(b[2] for b in boxes))
        return found

    def draw(self, canvas, place):
        for layer, box in self.shapes:
            canvas.rect(layer, *box, place=place)
        for net, x0, x1, y in self.tracks:
            canvas.rect(L.METAL2, x0, y - TRACK // 2, x1, y + TRACK // 2, place=place)
        for x, y in self.vias:
            px, py = place.point(x, y)
            via1(canvas, px, py)

    def placed_pins(self, place):
        out = []
        for pin in self.pins:
            x, y = place.point(pin.x, pin.y)
            going = (1 if pin.side == "near" else -1) * place.sy
            out.append(Pin(pin.net, x, y, "up" if going > 0 else "down", pin.what, pin.gate))
        return out

    def gate_count(self):
        return sum(len(m.gates) for row in self.rows for m in row), 0

    def gate_area(self, net):
        return sum(m.w * m.l * len(m.gates) for row in self.rows for m in row if m.gates[0] == net)
