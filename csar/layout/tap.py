from . import layers as L

TIE = 300         # Activ and Metal1 width, held at 0.3 um to avoid wide-metal spacing
CNT_PITCH = 500
PSD_ENC = 30


def _contacts(length, margin):
    """Contact lower edges along a strip, margin (nm) kept clear at both ends."""
    room = length - 2 * margin
    if room < L.CNT:
        return []
    count = 1 + (room - L.CNT) // CNT_PITCH
    span = L.CNT + (count - 1) * CNT_PITCH
    start = margin + ((room - span) // 2) // L.GRID * L.GRID
    return [start + k * CNT_PITCH for k in range(count)]


def strip(canvas, kind, x0, y0, x1, y1, contacts=True, margin=None, nwell=False):
    """A tie over the box (x0, y0)-(x1, y1), with kind "p" for a substrate tie or "n" for a well tie."""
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
    elif nwell:  # nSD is derived, so an n-well tie needs only its NWell
        e = L.NW_ENC_NTIE
        canvas.rect(L.NWELL, x0 - e, y0 - e, x1 + e, y1 + e)

    # contact row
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
    strip(canvas, kind, x0, yc - TIE // 2, x1, yc + TIE // 2, nwell=nwell)


def ring(canvas, kind, x0, y0, x1, y1, nwell=False):
    """A closed tie ring whose outer edge is the box (x0, y0)-(x1, y1)."""
    strip(canvas, kind, x0, y0, x1, y0 + TIE, nwell=nwell)
    strip(canvas, kind, x0, y1 - TIE, x1, y1, nwell=nwell)
    # The side strips start their contacts past the rails to keep Cnt.b at the corners.
    keep = TIE + L.CNT_SP
    strip(canvas, kind, x0, y0, x0 + TIE, y1, margin=keep, nwell=nwell)
    strip(canvas, kind, x1 - TIE, y0, x1, y1, margin=keep, nwell=nwell)
