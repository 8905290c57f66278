from . import layers as L
from . import tap
from .mos import MARGIN, STRIP, Mos, Pin

MODELS = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}

# DESIGN RULES (nm)
HV_MIN_L = {"n": 450, "p": 400}   # Gat.a3, Gat.a4
HV_MIN_W = 300                    # the kit's nmosHV_minW and pmosHV_minW
TGO_ENC_ACT = 270                 # TGO.a
TGO_ENC_GATE = 340                # TGO.c
TGO_SP_ACT = 270                  # TGO.b, to thin-oxide Activ
TGO_SP_GATE = 340                 # TGO.d, to thin-oxide gates
PSD_GATE_HV = 400                 # pSD.i1 enclosure of a PFET gate, pSD.j1 space to an NFET gate
NW_ENC_P_HV = 620                 # NW.c1
NW_ENC_NTIE_HV = 620              # NW.e1
NW_SP_N_HV = 620                  # NW.d1, NW.f1
NW_SP_OTHER = 1800                # NW.b1, PWell between wells on different nets


class _Collect:
    """Lets tap.strip draw into a device's own shape list."""

    def __init__(self, device):
        self.device = device

    def rect(self, layer, x0, y0, x1, y1):
        self.device._rect(layer, x0, y0, x1, y1)


class HvMos(Mos):
    """A thick-oxide row of fingers with its body tie on the far side, on the net body.

    The frame and the gate bars are those of Mos. The tie runs under the whole row, below the
    far gate bar, and diffusions on the body net are joined to it on Metal1. A pMOS sits in an
    NWell of its own, so body can be any net, such as a boosted node. The ThickGateOx covers the
    well, or for an nMOS the row and its tie."""

    def __init__(self, name, polarity, w, l, gates, diffs, far_gate, body, near_gate=None, dummies=(), rail_nets=(),
                 both_ends=False, tie=True):
        if polarity not in MODELS:
            raise ValueError(f"{name}: polarity {polarity!r}")
        for what, value in (("w", w), ("l", l)):
            if not isinstance(value, int) or value <= 0 or value % L.GRID:
                raise ValueError(f"{name}: {what} = {value!r} nm is no positive length on the {L.GRID} nm grid")
        if w < HV_MIN_W:
            raise ValueError(f"{name}: a finger {w / 1000:g} um wide is under the {HV_MIN_W / 1000:g} um of {MODELS[polarity]}")
        if l < HV_MIN_L[polarity]:
            rule = "Gat.a4" if polarity == "p" else "Gat.a3"
            raise ValueError(f"{name}: l = {l / 1000:g} um is under the {HV_MIN_L[polarity] / 1000:g} um of {rule}")
        self.model, self.body, self.tie = MODELS[polarity], body, tie
        super().__init__(name, polarity, w, l, gates, diffs, far_gate, near_gate=near_gate, dummies=dummies,
                         rail_nets=rail_nets, both_ends=both_ends)

    def _implant(self):
        aw, top = self.width, self.span_w
        boxes = [(0, 0, aw, top)]

        # body tie below the far gate bar
        self.tie_box = None
        if self.tie:
            low_m1 = min(y0 for layer, (x0, y0, x1, y1) in self.shapes if layer == L.METAL1)
            low_poly = min(y0 for layer, (x0, y0, x1, y1) in self.shapes if layer == L.GATPOLY)
            y1 = min(low_m1 - L.M1_SP, low_poly - L.GAT_ACT) - MARGIN
            if self.polarity == "n":
                y1 = min(y1, -PSD_GATE_HV - tap.PSD_ENC)
            y0 = y1 - tap.TIE
            x0, x1 = min(self.m1_left, self.poly_left, 0), max(self.m1_right, self.poly_right, aw)
            tap.strip(_Collect(self), "n" if self.polarity == "p" else "p", x0, y0, x1, y1)
            if top - y0 > L.LU_DIST:
                rule = "LU.a" if self.polarity == "p" else "LU.b"
                raise ValueError(f"{self.name}: a finger {self.w / 1000:g} um wide reaches beyond {rule} from its tie")
            self.tie_box = (x0, y0, x1, y1)
            boxes.append(self.tie_box)
            self.pins.append(Pin(self.body, (x0 + x1) // 2 // L.GRID * L.GRID, y0, "far", f"{self.name}.b"))

            # body diffusions down to the tie
            for cx, net in zip(self.strip_x, self.diffs):
                if net == self.body:
                    self._rect(L.METAL1, cx - STRIP // 2, y1, cx + STRIP // 2, self.strip_bottom)

        # implant, well and thick oxide
        row, ties = boxes[0], boxes[1:]
        if self.polarity == "p":
            self._rect(L.PSD, *_grow(row, PSD_GATE_HV))
            oxide = _hull([_grow(row, NW_ENC_P_HV)] + [_grow(box, NW_ENC_NTIE_HV) for box in ties])
            self._rect(L.NWELL, *oxide)
        else:
            # The gate's ends lie on the Activ edges, so TGO.c sets the oxide above and below the row.
            oxide = _hull([_grow(row, TGO_ENC_ACT, TGO_ENC_GATE)] + [_grow(box, TGO_ENC_ACT) for box in ties])
        self._rect(L.THICKGATEOX, *oxide)
        self.oxide_box = oxide
        self.well_box = oxide if self.polarity == "p" else None

    # PLACEMENT
    def extents(self, mirror_x=False):
        found = super().extents()
        if self.tie_box is not None:
            x0, _, x1, _ = self.tie_box
            found = {kind: (min(left, x0), max(right, x1)) if kind in ("activ", "m1") else (left, right)
                     for kind, (left, right) in found.items()}
        if mirror_x:
            found = {kind: (-right, -left) for kind, (left, right) in found.items()}
        return found

    def instance(self, name, d, g, s, b=None):
        """The schematic line of one transistor of this row, all its fingers on one gate net."""
        count = len(self.gates) - len(self.dummies)
        return (f"x{name} {d} {g} {s} {b or self.body} {self.model} w={self.w * count / 1000:g}u "
                f"l={self.l / 1000:g}u ng={count}")


def _grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy


def _hull(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))
