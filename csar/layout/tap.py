"""Substrate ties (p+ in the p-substrate), n-well ties (n+ in an NWell) and guard rings.

A tie is an Activ strip TIE wide with one row of contacts along it and Metal1 over it, TIE
wide too (at the 0.3 um limit, so no wide-metal spacing applies). A substrate tie gets pSD
around its Activ; an n-well tie gets none (nSD is derived) and its NWell is the caller's, or
drawn here with nwell=True.
"""

from . import layers as L

TIE = 300
CNT_PITCH = 500
PSD_ENC = 30


def _contacts(length, margin):
    """Offsets of contact lower edges along a strip of this length, with margin (nm) kept at both ends."""
    room = length - 2 * margin
    if room < L.CNT:
        return []
    count = 1 + (room - L.CNT) // CNT_PITCH
    span = L.CNT + (count - 1) * CNT_PITCH
    start = margin + ((room - span) // 2) // L.GRID * L.GRID
    return [start + k * CNT_PITCH for k in range(count)]


def strip(canvas, kind, x0, y0, x1, y1, contacts=True, margin=None, nwell=False):
    """A tie over the box (x0, y0)-(x1, y1), TIE wide across. kind: 'p' substrate tie or 'n' well tie."""
    if kind not in ("p", "n"):
        raise ValueError(f"tie kind {kind!r}")
    horizontal = (x1 - x0) >= (y1 - y0)
    across = (y1 - y0) if horizontal else (x1 - x0)
    if across != TIE:
        raise ValueError(f"a tie is {TIE} nm across, not {across}")
    canvas.rect(L.ACTIV, x0, y0, x1, y1)
    canvas.rect(L.METAL1, x0, y0, x1, y1)
    if kind == "p":
        canvas.rect(L.PSD, x0 - PSD_ENC, y0 - PSD_ENC, x1 + PSD_ENC, y1 + PSD_ENC)
    elif nwell:
        e = L.NW_ENC_NTIE
        canvas.rect(L.NWELL, x0 - e, y0 - e, x1 + e, y1 + e)
    if not contacts:
        return
    margin = L.ACT_CNT if margin is None else margin
    off = (TIE - L.CNT) // 2
    if horizontal:
        for x in _contacts(x1 - x0, margin):
            canvas.rect(L.CONT, x0 + x, y0 + off, x0 + x + L.CNT, y0 + off + L.CNT)
    else:
        for y in _contacts(y1 - y0, margin):
            canvas.rect(L.CONT, x0 + off, y0 + y, x0 + off + L.CNT, y0 + y + L.CNT)


def rail(canvas, kind, x0, x1, yc, nwell=False):
    """A horizontal tie centred on yc from x0 to x1, and its Metal1 rail."""
    strip(canvas, kind, x0, yc - TIE // 2, x1, yc + TIE // 2, nwell=nwell)


def ring(canvas, kind, x0, y0, x1, y1, nwell=False):
    """A closed tie ring whose outer edge is the box (x0, y0)-(x1, y1)."""
    strip(canvas, kind, x0, y0, x1, y0 + TIE, nwell=nwell)
    strip(canvas, kind, x0, y1 - TIE, x1, y1, nwell=nwell)
    # the sides leave the corners to the rails, so no contacts crowd there
    keep = TIE + L.CNT_SP
    strip(canvas, kind, x0, y0, x0 + TIE, y1, margin=keep, nwell=nwell)
    strip(canvas, kind, x1 - TIE, y0, x1, y1, margin=keep, nwell=nwell)
