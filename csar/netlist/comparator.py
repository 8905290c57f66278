"""Double-tail latch comparator: topology and ngspice subcircuit."""

PORTS = ["vdd", "vss", "clk", "inp", "inn", "outp", "outn", "ready"]

# name, polarity, drain, gate, source, bulk, size group
DEVICES = [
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
DEFAULT_SIZES = {
    "tail1": (1.5e-6, 0.5e-6, 1),
    "input": (48e-6, 2e-6, 24),
    "reset": (1e-6, 0.13e-6, 1),
    "tail2": (1e-6, 0.13e-6, 1),  # limits the crowbar current while the hold devices are on
    "latch_p": (8e-6, 0.5e-6, 2),
    "latch_n": (16e-6, 0.5e-6, 4),
    "hold": (16e-6, 0.5e-6, 4),
    "clkinv_p": (2e-6, 0.13e-6, 1),
    "clkinv_n": (1e-6, 0.13e-6, 1),
    "buf_p": (0.6e-6, 0.13e-6, 1),
    "buf_n": (0.3e-6, 0.13e-6, 1),
    "out_p": (1e-6, 0.13e-6, 1),
    "out_n": (0.5e-6, 0.13e-6, 1),
    "ready_p": (1e-6, 0.13e-6, 1),
    "ready_n": (1e-6, 0.13e-6, 1),
}


def _um(value):
    return f"{value * 1e6:.4g}u"


def subcircuit(sizes=None):
    sizes = dict(DEFAULT_SIZES, **(sizes or {}))
    lines = [f".subckt comparator {' '.join(PORTS)}"]
    for name, polarity, drain, gate, source, bulk, group in DEVICES:
        width, length, fingers = sizes[group]
        lines.append(
            f"x{name} {drain} {gate} {source} {bulk} {MODELS[polarity]} "
            f"w={_um(width)} l={_um(length)} ng={fingers}"
        )
    lines.append(".ends comparator")
    return "\n".join(lines) + "\n"
