"""Double-tail latch comparator with a capacitive offset trim: topology and ngspice subcircuit."""

import re

CORE_PORTS = ["vdd", "vss", "clk", "inp", "inn", "outp", "outn", "ready"]

# name, polarity, drain, gate, source, bulk, size group
CORE_DEVICES = [
    # first stage
    ("mt1", "n", "tail", "clk", "vss", "vss", "tail1"),
    ("m1", "n", "fn", "inp", "tail", "vss", "input"),
    ("m2", "n", "fp", "inn", "tail", "vss", "input"),
    ("m3", "p", "fn", "clk", "vdd", "vdd", "reset"),
    ("m4", "p", "fp", "clk", "vdd", "vdd", "reset"),
    # latch
    ("mt2", "p", "ltail", "clkb", "vdd", "vdd", "tail2"),
    ("m5", "p", "lp", "ln", "ltail", "vdd", "latch_p"),
    ("m6", "p", "ln", "lp", "ltail", "vdd", "latch_p"),
    ("m7", "n", "lp", "ln", "vss", "vss", "latch_n"),
    ("m8", "n", "ln", "lp", "vss", "vss", "latch_n"),
    ("m9", "n", "lp", "fn", "vss", "vss", "hold"),
    ("m10", "n", "ln", "fp", "vss", "vss", "hold"),
    # clock inverter
    ("mcp", "p", "clkb", "clk", "vdd", "vdd", "clkinv_p"),
    ("mcn", "n", "clkb", "clk", "vss", "vss", "clkinv_n"),
    # latch buffers, equal load on lp and ln
    ("mbpp", "p", "lpb", "lp", "vdd", "vdd", "buf_p"),
    ("mbpn", "n", "lpb", "lp", "vss", "vss", "buf_n"),
    ("mbnp", "p", "lnb", "ln", "vdd", "vdd", "buf_p"),
    ("mbnn", "n", "lnb", "ln", "vss", "vss", "buf_n"),
    # outputs
    ("mopp", "p", "outp", "lpb", "vdd", "vdd", "out_p"),
    ("mopn", "n", "outp", "lpb", "vss", "vss", "out_n"),
    ("monp", "p", "outn", "lnb", "vdd", "vdd", "out_p"),
    ("monn", "n", "outn", "lnb", "vss", "vss", "out_n"),
    # ready = lp or ln, as a NAND of the buffered nodes
    ("mrp1", "p", "ready", "lpb", "vdd", "vdd", "ready_p"),
    ("mrp2", "p", "ready", "lnb", "vdd", "vdd", "ready_p"),
    ("mrn1", "n", "ready", "lpb", "rmid", "vss", "ready_n"),
    ("mrn2", "n", "rmid", "lnb", "vss", "vss", "ready_n"),
]

MODELS = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}

# width, length, fingers of each size group (metres); sizing replaces these
CORE_SIZES = {
    "tail1": (0.3e-6, 0.5e-6, 1),
    "input": (6.4e-6, 1e-6, 2),
    "reset": (1e-6, 0.13e-6, 1),
    "tail2": (0.3e-6, 1e-6, 1),    # limits the crowbar current while the hold devices are on
    "latch_p": (1e-6, 0.25e-6, 1),
    "latch_n": (1e-6, 0.25e-6, 1),
    "hold": (2e-6, 0.13e-6, 1),
    "clkinv_p": (0.5e-6, 0.13e-6, 1),
    "clkinv_n": (0.3e-6, 0.13e-6, 1),
    "buf_p": (0.3e-6, 0.13e-6, 1),
    "buf_n": (0.15e-6, 0.13e-6, 1),
    "out_p": (0.5e-6, 0.13e-6, 1),
    "out_n": (0.3e-6, 0.13e-6, 1),
    "ready_p": (0.5e-6, 0.13e-6, 1),
    "ready_n": (0.5e-6, 0.13e-6, 1),
}

DEFAULT_TRIM_ELEMENTS = 9          # trim0, the half step, and an 8-bit code
TRIM_BASE = (0.2e-6, 0.25e-6)       # width and length of the B capacitor of every element
TRIM_UNIT = 0.01e-6                 # width added to A for trim0, doubling for each bit above it
TRIM_DRIVE = 0.5                    # driver nMOS width over the capacitor width on its node
TRIM_DRIVE_MIN = 1e-6               # a weak driver lets its plates bounce as fn falls, which shrinks small elements


def trim_ports(elements):
    return [f"trim{k}" for k in range(elements)]


def ports(elements=DEFAULT_TRIM_ELEMENTS):
    return CORE_PORTS + trim_ports(elements)


def trim_copies(k, elements):
    """The top element is two copies of the capacitors of the one below it, so that the largest
    step of the code compares equal devices and not a wide one with many narrow ones."""
    return 2 if elements > 2 and k == elements - 1 else 1


def trim_devices(elements):
    """Element k swaps a capacitor A_k and a smaller B between fn and fp.

    A high trim bit puts the channel of A_k on fn and that of B on fp, with the
    other two capacitors off, so fn falls more slowly and the threshold rises.
    Both plates of each capacitor sit on an inverter output of its own, so that
    the two sides see drivers of equal strength."""
    found = []
    for k in range(elements):
        low, high = f"tb{k}", f"tt{k}"
        found += [
            (f"mti{k}", "p", low, f"trim{k}", "vdd", "vdd", f"trim_p{k}"),
            (f"mtn{k}", "n", low, f"trim{k}", "vss", "vss", f"trim_n{k}"),
            (f"mui{k}", "p", high, low, "vdd", "vdd", f"trim_p{k}"),
            (f"mun{k}", "n", high, low, "vss", "vss", f"trim_n{k}"),
        ]
        copies = trim_copies(k, elements)
        for copy in range(copies):
            suffix = f"{k}" if copies == 1 else f"{k}{'ab'[copy]}"
            found += [
                (f"mcan{suffix}", "n", low, "fn", low, "vss", f"trim_a{k}"),
                (f"mcap{suffix}", "n", high, "fp", high, "vss", f"trim_a{k}"),
                (f"mcbn{suffix}", "n", high, "fn", high, "vss", "trim_b"),
                (f"mcbp{suffix}", "n", low, "fp", low, "vss", "trim_b"),
            ]
    return found


def devices(elements=DEFAULT_TRIM_ELEMENTS):
    return CORE_DEVICES + trim_devices(elements)


def trim_sizes(elements, base=TRIM_BASE, unit=TRIM_UNIT, drive=TRIM_DRIVE):
    """Size groups of the trim array, with drivers in proportion to the capacitance on their node."""
    width, length = base
    sizes = {"trim_b": (width, length, 1)}
    for k in range(elements):
        copies = trim_copies(k, elements)
        wide = round(width + unit * 2**k / copies, 9)
        sizes[f"trim_a{k}"] = (wide, length, 1)
        nmos = max(TRIM_DRIVE_MIN, round(drive * copies * (wide + width), 8))
        sizes[f"trim_n{k}"] = (nmos, 0.13e-6, 1)
        sizes[f"trim_p{k}"] = (round(2 * nmos, 8), 0.13e-6, 1)
    return sizes


DEFAULT_SIZES = {**CORE_SIZES, **trim_sizes(DEFAULT_TRIM_ELEMENTS)}


def elements_of(sizes):
    """Number of trim elements that a size table describes."""
    found = sorted(int(match.group(1)) for group in sizes if (match := re.fullmatch(r"trim_a(\d+)", group)))
    if found != list(range(len(found))):
        raise ValueError(f"trim groups {found} are not numbered from 0 without a gap")
    return len(found)


def _um(value):
    return f"{value * 1e6:.4g}u"


def subcircuit(sizes=None):
    given = dict(sizes or {})
    elements = elements_of(given) if any(group.startswith("trim_a") for group in given) else DEFAULT_TRIM_ELEMENTS
    merged = {**CORE_SIZES, **trim_sizes(elements), **given}
    lines = [f".subckt comparator {' '.join(ports(elements))}"]
    for name, polarity, drain, gate, source, bulk, group in devices(elements):
        if group not in merged:
            raise ValueError(f"size group {group} is missing")
        width, length, fingers = merged[group]
        lines.append(
            f"x{name} {drain} {gate} {source} {bulk} {MODELS[polarity]} "
            f"w={_um(width)} l={_um(length)} ng={fingers}"
        )
    lines.append(".ends comparator")
    return "\n".join(lines) + "\n"
