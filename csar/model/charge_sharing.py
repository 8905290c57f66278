import numpy as np


def _bits_of(count):
    bits = int(round(np.log2(count + 1)))
    if 2**bits - 1 != count:
        raise ValueError(f"{count} transitions are not 2^bits - 1")
    return bits


def thresholds(charges, c_s, offset=0.0, c_p=0.0, capacitances=None):
    """Input levels of the 2^bits - 1 code transitions of a charge-sharing search, lowest first.

    charges are the differential charges of the switched capacitors, MSB first (bits - 1 of them),
    c_s the differential sampling capacitance and offset the comparator's input offset. Decision j
    compares (c_s vin + sum of the charges of the j - 1 bits before it, each added for a 0 and taken
    away for a 1) with offset times the capacitance on the held nodes at that time, which is
    c_s + c_p + the capacitances already connected. Arrays in, arrays out: a leading axis of
    charges, offset and capacitances runs over samples."""
    charges = np.asarray(charges, dtype=float)
    if charges.ndim not in (1, 2) or charges.shape[-1] < 1:
        raise ValueError("charges must hold one charge a switched bit, MSB first")
    if not np.all(np.isfinite(charges)):
        raise ValueError("charges must be finite")
    if not c_s > 0:
        raise ValueError(f"c_s must be positive, got {c_s!r}")
    bits = charges.shape[-1] + 1
    caps = np.zeros_like(charges) if capacitances is None else np.broadcast_to(
        np.asarray(capacitances, dtype=float), charges.shape)
    offset = np.asarray(offset, dtype=float)

    found = []
    for transition in range(1, 2**bits):
        # the two codes first differ at the lowest set bit of the upper one
        position = bits - ((transition & -transition).bit_length() - 1)
        prefix = transition >> (bits - position + 1)
        signs = np.array([-1.0 if (prefix >> (position - 2 - i)) & 1 else 1.0 for i in range(position - 1)])
        held = c_s + c_p + caps[..., :position - 1].sum(axis=-1)
        added = (signs * charges[..., :position - 1]).sum(axis=-1)
        found.append((offset * held - added) / c_s)
    return np.stack(found, axis=-1)


def carries(bits):
    """Upper codes of the major carries, at each eighth of the range (32, 64, .. 224 at 8 bits)."""
    if bits < 4:
        raise ValueError(f"bits must be at least 4, got {bits!r}")
    step = 2 ** (bits - 3)
    return [step * m for m in range(1, 8)]


def dnl(levels):
    """DNL of codes 1 .. 2^bits - 2, in LSB of the end-point line; index c - 1 holds code c."""
    levels = np.asarray(levels, dtype=float)
    _bits_of(levels.shape[-1])
    widths = np.diff(levels, axis=-1)
    lsb = (levels[..., -1] - levels[..., 0]) / widths.shape[-1]
    if np.any(lsb <= 0):
        raise ValueError("the transitions do not rise from the first to the last")
    return widths / lsb[..., None] - 1


def carry_dnl(levels):
    """{code: DNL} of the codes on both sides of every major carry."""
    levels = np.asarray(levels, dtype=float)
    bits = _bits_of(levels.shape[-1])
    values = dnl(levels)
    return {code: values[..., code - 1] for carry in carries(bits) for code in (carry - 1, carry)}


def worst_carry_dnl(levels):
    """Largest DNL magnitude over the major-carry codes."""
    return np.max(np.abs(np.stack(list(carry_dnl(levels).values()), axis=-1)), axis=-1)


# THE BANK

def shared_charges(units, voltage=1.0):
    """Charges of C_{bits-1} .. C0 after the precharge, from the capacitance of each, MSB first.

    Every capacitor down to C3 is charged to voltage, then C3 shares with C2, C2 with C1 and C1
    with C0. The last four entries of units are C3 .. C0. Arrays in, arrays out."""
    units = np.asarray(units, dtype=float)
    if units.shape[-1] < 4:
        raise ValueError("the bank needs C3 .. C0 at least")
    charges = units * voltage
    level = np.full(units.shape[:-1], float(voltage))
    for upper in range(-4, -1):
        a, b = units[..., upper], units[..., upper + 1]
        level = level * a / (a + b)
        charges[..., upper] = a * level
        charges[..., upper + 1] = b * level
    return charges


def monte_carlo_carry_dnl(units, sigma, c_s, offset_sigma, c_p=0.0, draws=2000, seed=1):
    """Worst carry DNL of each draw, with every unit of every capacitor drawn at relative sigma and
    a comparator offset drawn at offset_sigma.

    units holds the unit count of C_{bits-1} .. C0, c_s and c_p are in units and offset_sigma is in
    vref at the comparator input, so that the charges are in units times vref."""
    units = [int(count) for count in units]
    if any(count < 1 for count in units):
        raise ValueError("every capacitor needs a unit at least")
    if not sigma >= 0 or not offset_sigma >= 0:
        raise ValueError("sigmas must not be negative")
    generator = np.random.default_rng(seed)
    capacitance = np.stack([generator.normal(1.0, sigma, (draws, count)).sum(axis=1) for count in units], axis=1)
    charges = shared_charges(capacitance)
    offsets = generator.normal(0.0, offset_sigma, draws)
    levels = thresholds(charges[:, :-1], c_s, offsets, c_p, capacitance[:, :-1])
    return worst_carry_dnl(levels)
