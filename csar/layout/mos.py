from dataclasses import dataclass

from . import layers as L
from .route import snap_down

CONTACT_W = 2 * L.ACT_CNT + L.CNT                      # 0.30 um, the narrowest Activ around a contact
END_DIFF = L.ACT_CNT + L.CNT + L.CNT_ACT_POLY          # 0.34 um outer source/drain
MID_DIFF = 2 * L.CNT_ACT_POLY + L.CNT                  # 0.38 um between two fingers
# A finger narrower than a contact gets a 0.3 um Activ pad at each contact (a dogbone). The pad
# keeps Gat.d to the gate's end cap, which moves the contact 0.03 um further from the gate.
NARROW_CUT = L.GAT_ACT + L.ACT_CNT                     # contact to gate in a dogbone
STRIP = 210                                            # Metal1 strip, wide enough for a Via1
STRIP_ENC = (STRIP - L.CNT) // 2
STRIP_MIN = 450                                        # 0.21 x 0.45 > 0.09 um2 (M1.d)
PAD = L.CNT + 2 * L.POLY_CNT                           # 0.30 um GatPoly pad around one contact
MARGIN = 20                                            # kept beyond the tightest spacings
GATE_X = STRIP // 2 + L.M1_SP + MARGIN - (L.ACT_CNT + L.CNT // 2 - STRIP // 2)   # gate contact centre left of the Activ
DUMMY_PAD_TOP = -L.GAT_ACT                             # a dummy's GatPoly pad below the Activ
DUMMY_PLATE = (-350, -50)                              # y of the Metal1 plate that ties a dummy


@dataclass
class Pin:
    net: str
    x: int          # centre of the leaving Metal1
    y: int          # Metal1 end, where the router continues
    side: str       # "near" (+y) or "far" (-y), in the device's own frame
    what: str       # e.g. "m1.d1" or "m1.g"
    gate: bool = False  # gate contact, not a source/drain strip


def contact_rows(length):
    """Bottom edges of a centred contact column along an Activ of this length (nm)."""
    count = max(1, (length - 2 * L.ACT_CNT + L.CNT_SP) // (L.CNT + L.CNT_SP))
    span = count * L.CNT + (count - 1) * L.CNT_SP
    start = snap_down((length - span) // 2)
    if start < L.ACT_CNT:
        raise ValueError(f"an Activ of {length} nm holds no contact")
    return [start + k * (L.CNT + L.CNT_SP) for k in range(count)]


class Mos:
    """One row of fingers. gates holds the net of each finger and diffs the net of each diffusion.

    In the device's own frame the Activ spans x from 0 to width and y from 0 to w. The near side
    (+y) faces the routing channel and the far side (-y) faces the supply rail and its ties. The
    far gate bar is contacted at its left end. The optional near bar, for a second gate net in
    interdigitated rows, is contacted at its right end."""

    def __init__(self, name, polarity, w, l, gates, diffs, far_gate, near_gate=None, dummies=(), rail_nets=(),
                 both_ends=False):
        if polarity not in ("n", "p"):
            raise ValueError(f"{name}: polarity {polarity!r}")
        if len(diffs) != len(gates) + 1:
            raise ValueError(f"{name}: {len(gates)} gates need {len(gates) + 1} diffusions")
        if w < L.ACT_W:
            raise ValueError(f"{name}: a finger {w / 1000:g} um wide is under 0.15 um")
        if l < L.GAT_MIN_L:
            raise ValueError(f"{name}: l = {l / 1000:g} um is under 0.13 um")
        self.name, self.polarity, self.w, self.l = name, polarity, w, l
        self.gates, self.diffs, self.dummies = list(gates), list(diffs), set(dummies)
        self.far_gate, self.near_gate = far_gate, near_gate
        if both_ends and near_gate is not None:
            raise ValueError(f"{name}: a far bar contacted at both ends leaves no room for a near bar")
        self.both_ends = both_ends
        nf = len(gates)
        for k in self.dummies:
            if k not in (0, nf - 1) or not (gates[k] == diffs[k] == diffs[k + 1]):
                raise ValueError(f"{name}: dummy {k} must be an end finger with its gate on the net of both sides")
        for k, net in enumerate(gates):
            if k not in self.dummies and net not in (far_gate, near_gate):
                raise ValueError(f"{name}: finger {k} on {net} has no gate bar")
        self.shapes, self.pins = [], []
        self._draw(rail_nets)

    # GEOMETRY
    def _rect(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))

    def _draw(self, rail_nets):
        w, l, nf = self.w, self.l, len(self.gates)
        narrow = w < CONTACT_W
        self.span_w = max(w, CONTACT_W)
        end_diff, mid_diff = END_DIFF, MID_DIFF
        if narrow:
            end_diff, mid_diff = L.ACT_CNT + L.CNT + NARROW_CUT, 2 * NARROW_CUT + L.CNT
        self.gate_x = [end_diff + k * (l + mid_diff) for k in range(nf)]
        self.width = 2 * end_diff + nf * l + (nf - 1) * mid_diff
        aw = self.width
        centres = [L.ACT_CNT + L.CNT // 2] + [gx + l + mid_diff // 2 for gx in self.gate_x[:-1]] + [aw - L.ACT_CNT - L.CNT // 2]
        self.strip_x = centres

        self._rect(L.ACTIV, 0, 0, aw, w)
        if narrow:
            for cx in centres:
                self._rect(L.ACTIV, cx - CONTACT_W // 2, 0, cx + CONTACT_W // 2, CONTACT_W)
        rows = contact_rows(self.span_w)
        top, bottom = rows[-1] + L.CNT + L.M1_END, rows[0] - L.M1_END
        top = max(top, bottom + STRIP_MIN)  # Metal1 area (M1.d) of a narrow finger's strip
        self.strip_bottom = bottom

        # dummy ties and bar heights
        tied = {0} if 0 in self.dummies else set()
        tied |= {nf} if nf - 1 in self.dummies else set()
        near_dummy = {k for d in self.dummies for k in (d, d + 1)}
        fb_hi = -L.GAT_EXT
        if self.near_gate is not None:
            fb_hi = -(L.GAT_EXT + L.GAT_SP)
        if self.dummies:
            fb_hi = DUMMY_PAD_TOP - PAD - L.GAT_SP
        nb_lo = max(w + L.GAT_EXT + L.GAT_SP, CONTACT_W + L.GAT_ACT)  # far fingers end GAT_EXT above the Activ
        self.fb_hi, self.nb_lo = fb_hi, nb_lo

        # contacts and strips
        for k, (cx, net) in enumerate(zip(centres, self.diffs)):
            for y in rows:
                self._rect(L.CONT, cx - L.CNT // 2, y, cx + L.CNT // 2, y + L.CNT)
            y0 = DUMMY_PLATE[1] - 50 if k in near_dummy else bottom
            self._rect(L.METAL1, cx - STRIP // 2, y0, cx + STRIP // 2, top)
            if k in tied:
                continue
            side = "far" if net in rail_nets else "near"  # supply strips leave towards the rail
            self.pins.append(Pin(net, cx, top if side == "near" else y0, side, f"{self.name}.{'s' if k % 2 == 0 else 'd'}{k}"))

        # fingers
        far_right = max((gx + l for k, gx in enumerate(self.gate_x) if self.gates[k] == self.far_gate and k not in self.dummies), default=None)
        near_left = min((gx for k, gx in enumerate(self.gate_x) if self.gates[k] == self.near_gate and k not in self.dummies), default=None)
        for k, gx in enumerate(self.gate_x):
            if k in self.dummies:
                # A dummy's gate is tied by a Metal1 plate on the far side to the diffusions on
                # both sides, which carry the same net, so LVS drops the dummy.
                self._rect(L.GATPOLY, gx, DUMMY_PAD_TOP - PAD, gx + l, w + L.GAT_EXT)
                px = gx - snap_down(max(0, PAD - l) // 2)
                pw = max(PAD, l)
                self._rect(L.GATPOLY, px, DUMMY_PAD_TOP - PAD, px + pw, DUMMY_PAD_TOP)
                cx = px + snap_down((pw - L.CNT) // 2)
                cy = DUMMY_PAD_TOP - L.POLY_CNT - L.CNT
                self._rect(L.CONT, cx, cy, cx + L.CNT, cy + L.CNT)
                left, right = centres[k] - STRIP // 2, centres[k + 1] + STRIP // 2
                self._rect(L.METAL1, left, DUMMY_PLATE[0], right, DUMMY_PLATE[1])
            elif self.gates[k] == self.far_gate:
                self._rect(L.GATPOLY, gx, fb_hi - PAD, gx + l, w + L.GAT_EXT)
            else:
                self._rect(L.GATPOLY, gx, -L.GAT_EXT, gx + l, nb_lo + PAD)

        # far gate bar
        self.m1_left, self.poly_left = -GATE_X - STRIP // 2, -GATE_X - PAD // 2
        self.m1_right, self.poly_right = centres[-1] + STRIP // 2, self.gate_x[-1] + l
        if self.far_gate is not None and far_right is not None:
            self._rect(L.GATPOLY, -GATE_X - PAD // 2, fb_hi - PAD, far_right, fb_hi)
            cy = fb_hi - PAD + L.POLY_CNT
            self._rect(L.CONT, -GATE_X - L.CNT // 2, cy, -GATE_X + L.CNT // 2, cy + L.CNT)
            self._rect(L.METAL1, -GATE_X - STRIP // 2, cy - L.M1_END, -GATE_X + STRIP // 2, cy + L.CNT + L.M1_END)
            self.pins.append(Pin(self.far_gate, -GATE_X, cy + L.CNT + L.M1_END, "near", f"{self.name}.g", True))
            if self.both_ends:  # second contact for a device on the centre line
                gx = aw + GATE_X
                self._rect(L.GATPOLY, far_right, fb_hi - PAD, gx + PAD // 2, fb_hi)
                self._rect(L.CONT, gx - L.CNT // 2, cy, gx + L.CNT // 2, cy + L.CNT)
                self._rect(L.METAL1, gx - STRIP // 2, cy - L.M1_END, gx + STRIP // 2, cy + L.CNT + L.M1_END)
                self.pins.append(Pin(self.far_gate, gx, cy + L.CNT + L.M1_END, "near", f"{self.name}.g1", True))
                self.m1_right, self.poly_right = gx + STRIP // 2, gx + PAD // 2

        # near gate bar
        if self.near_gate is not None and near_left is not None:
            gx = aw + GATE_X
            self._rect(L.GATPOLY, near_left, nb_lo, gx + PAD // 2, nb_lo + PAD)
            cy = nb_lo + L.POLY_CNT
            self._rect(L.CONT, gx - L.CNT // 2, cy, gx + L.CNT // 2, cy + L.CNT)
            self._rect(L.METAL1, gx - STRIP // 2, cy - L.M1_END, gx + STRIP // 2, cy + L.CNT + L.M1_END)
            self.pins.append(Pin(self.near_gate, gx, cy + L.CNT + L.M1_END, "near", f"{self.name}.g2", True))
            self.m1_right, self.poly_right = gx + STRIP // 2, gx + PAD // 2

        # near reach before routing
        self.near_top = max(y1 for layer, (x0, y0, x1, y1) in self.shapes)

        # pMOS implant and well
        self._implant()

        # far reach
        far_m1 = [y0 for layer, (x0, y0, x1, y1) in self.shapes if layer == L.METAL1]
        far_poly = [y0 for layer, (x0, y0, x1, y1) in self.shapes if layer == L.GATPOLY]
        self.far_m1, self.far_poly = min(far_m1), min(far_poly)

    def _implant(self):
        """PSD and NWell of a pMOS, drawn once the fingers and gate bars stand. HvMos draws its own."""
        aw = self.width
        if self.polarity == "p":
            self._rect(L.PSD, -L.PSD_GATE, -L.PSD_GATE, aw + L.PSD_GATE, self.span_w + L.PSD_GATE)
            self._rect(L.NWELL, -L.NW_ENC_P, -L.NW_ENC_P, aw + L.NW_ENC_P, self.span_w + L.NW_ENC_P)

    # PLACEMENT
    def extents(self, mirror_x=False):
        """Left and right reach of Activ, Metal1 and GatPoly relative to the placement x."""
        found = {"activ": (0, self.width), "m1": (self.m1_left, self.m1_right), "poly": (self.poly_left, self.poly_right)}
        if mirror_x:
            found = {kind: (-right, -left) for kind, (left, right) in found.items()}
        return found

    def draw(self, canvas, place):
        for layer, box in self.shapes:
            canvas.rect(layer, *box, place=place)

    def placed_pins(self, place):
        """Pins in the placement's frame, with side "up" or "down"."""
        out = []
        for pin in self.pins:
            x, y = place.point(pin.x, pin.y)
            going = (1 if pin.side == "near" else -1) * place.sy
            out.append(Pin(pin.net, x, y, "up" if going > 0 else "down", pin.what, pin.gate))
        return out

    def gate_count(self):
        return len(self.gates) - len(self.dummies), len(self.dummies)
