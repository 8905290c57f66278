import re
import sys
from collections import defaultdict
from pathlib import Path

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkgt])?", re.IGNORECASE)
DEFAULT_NETS = ("fn", "fp", "lp", "ln", "clk", "clkb", "tail")


def value(text):
    """A SPICE number in farads or whatever unit it carries ("2.2f", "1.5e-15")."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def _lines(text):
    """Netlist lines with "+" continuations joined and comments dropped."""
    out = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and out:
            out[-1] += " " + stripped[1:]
        else:
            out.append(stripped)
    return out


def capacitors(text):
    """Every two-terminal capacitor card as (first net, second net, farads)."""
    found = []
    for line in _lines(text):
        if not line[0] in "cC":
            continue
        fields = line.split()
        found.append((fields[1], fields[2], value(fields[3])))
    return found


def net_capacitance(text, net):
    """{other net: farads} of every capacitor that touches net, self-loops left out."""
    found = defaultdict(float)
    for a, b, farads in capacitors(text):
        if a == b:
            continue
        if a == net:
            found[b] += farads
        elif b == net:
            found[a] += farads
    return dict(found)


def total_fF(text, net):
    return sum(net_capacitance(text, net).values()) * 1e15


def report(path, nets=DEFAULT_NETS, detail=False):
    text = Path(path).read_text()
    rows = []
    for net in nets:
        parts = net_capacitance(text, net)
        rows.append(f"{net:8s} {sum(parts.values()) * 1e15:8.2f} fF")
        if detail:
            for other, farads in sorted(parts.items(), key=lambda item: -item[1]):
                rows.append(f"    {other:8s} {farads * 1e15:8.3f}")
    return "\n".join(rows)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    detail = "-v" in argv
    argv = [a for a in argv if a != "-v"]
    if not argv:
        print("usage: python3 -m csar.layout.parasitics EXTRACTED.spice [-v] [NET ...]", file=sys.stderr)
        return 2
    print(report(argv[0], argv[1:] or DEFAULT_NETS, detail))
    return 0


if __name__ == "__main__":
    sys.exit(main())
