import argparse
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# Keep this module to klayout.db and the standard library, because the KLayout Python that runs
# it need not carry numpy or gdstk.

KIT_LAYERS = Path("ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2")

# The figure is the shortfall, the required space less the measured space, in um. Above zero the
# rule is broken, and at zero or below it is met with that margin. Every facing pair of a wide
# edge and another edge of the same layer closer than WINDOW times the rule space is measured,
# and the largest shortfall over these pairs is reported. A cell without such a pair reports
# spacing_pairs = 0 and spacing_worst_um = 0.
WINDOW = 2.0


class SpacingError(Exception):
    pass


@dataclass(frozen=True)
class Rule:
    name: str          # as in the kit deck
    layer: str
    width: float       # a line wider than this is wide, um
    run: float         # parallel run must exceed this, um
    space: float       # um


# RULES

# Metal1 follows the kit deck, with a 1 um run condition on M1.e and a 10 um class in M1.f.
# TM2.bR is a recommended rule, and the deck leaves inductors (IND) out of its wide lines.
RULES = (
    Rule("M1.e", "Metal1", 0.30, 1.0, 0.22),
    Rule("M1.f", "Metal1", 10.0, 10.0, 0.60),
    *(rule
      for number in range(2, 6)
      for rule in (Rule(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
                   Rule(f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.60))),
    Rule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
)
EXCLUDED = {"TopMetal2": "IND"}


@dataclass(frozen=True)
class Pair:
    rule: Rule
    space: float       # measured, um
    x: float           # centre of the edge pair, um
    y: float

    @property
    def shortfall(self):
        return round(self.rule.space - self.space, 6)


@dataclass(frozen=True)
class Result:
    cell: str
    pairs: tuple       # in rule order

    def worst(self, layer=None):
        chosen = None
        for pair in self.pairs:
            if layer is not None and pair.rule.layer != layer:
                continue
            if chosen is None or pair.shortfall > chosen.shortfall:
                chosen = pair
        return chosen

    @property
    def shortfall(self):
        worst = self.worst()
        return worst.shortfall if worst else 0.0


# LAYER MAP

def read_layers(path):
    """Drawing layer and datatype of each metal, from a KLayout .lyp or an EDI stream .map."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise SpacingError(f"no layer map {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SpacingError(f"cannot read layer map {path}: {error}") from None

    layers = properties_layers(text, path) if text.lstrip().startswith("<") else stream_layers(text)
    missing = [name for name in METALS if name not in layers]
    if missing:
        raise SpacingError(f"layer map {path} has no drawing layer for {', '.join(missing)}")
    return layers


def properties_layers(text, path):
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise SpacingError(f"layer map {path} is not valid XML: {error}") from None
    layers = {}
    for entry in root.iter("properties"):
        name = re.fullmatch(r"\s*(\w+)\.drawing\s*", entry.findtext("name") or "")
        source = re.match(r"\s*(\d+)/(\d+)", entry.findtext("source") or "")
        if name and source:
            layers.setdefault(name.group(1), (int(source.group(1)), int(source.group(2))))
    return layers


def stream_layers(text):
    layers = {}
    for line in text.splitlines():
        fields = line.split("#")[0].split()
        if len(fields) != 4 or "NET" not in fields[1].split(","):
            continue
        if fields[2].isdigit() and fields[3].isdigit():
            layers.setdefault(fields[0], (int(fields[2]), int(fields[3])))
    return layers


# LAYOUT

def read_cell(gds, cell_name=None):
    if not Path(gds).is_file():
        raise SpacingError(f"no GDS file {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        message = str(error).splitlines()[0] if str(error) else "unreadable"
        raise SpacingError(f"cannot read {gds}: {message}") from None

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise SpacingError(f"no cell {cell_name} in {gds}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise SpacingError(f"{gds} holds no cell")
    if len(tops) > 1:
        raise SpacingError(f"{gds} has {len(tops)} top cells, choose one with --cell")
    return layout, tops[0]


def flat_region(layout, cell, source):
    index = layout.find_layer(db.LayerInfo(*source))
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


# CHECK

def check(layout, cell, layers):
    dbu = layout.dbu

    def units(length):
        return int(round(length / dbu))

    regions = {name: flat_region(layout, cell, layers[name]) for name in METALS}
    excluded = {name: flat_region(layout, cell, layers[other])
                for name, other in EXCLUDED.items() if other in layers}

    pairs = []
    for rule in RULES:
        metal = regions[rule.layer]
        if metal.is_empty():
            continue
        body = metal - excluded[rule.layer] if rule.layer in excluded else metal

        # Open by half the width, as the kit deck does, so a line of exactly the rule width
        # vanishes and only wider parts remain.
        half = units(rule.width / 2)
        wide = body.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # The kit asks for a projection of at least run + 1 nm, that is a run longer than the rule.
        found = metal.separation_check(wide, units(WINDOW * rule.space),
                                       min_projection=units(rule.run) + units(0.001))
        for edge_pair in found.each():
            box = edge_pair.bbox()
            pairs.append(Pair(rule, round(edge_pair.distance() * dbu, 6),
                              round((box.left + box.right) / 2 * dbu, 6),
                              round((box.bottom + box.top) / 2 * dbu, 6)))
    return Result(cell.name, tuple(pairs))


def run(gds, cell_name=None, layer_map=None):
    if layer_map is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise SpacingError("PDK_ROOT is not set and no --layers map was given")
        layer_map = Path(root) / KIT_LAYERS
    layers = read_layers(layer_map)
    layout, cell = read_cell(gds, cell_name)
    return check(layout, cell, layers)


# REPORT

def report(result):
    worst = result.worst()
    lines = [f"spacing_worst_um = {result.shortfall:.4f}"]
    if worst is None:
        lines += ["spacing_worst_layer = none", "spacing_worst_rule = none", "spacing_worst_at = none"]
    else:
        lines += [f"spacing_worst_layer = {worst.rule.layer}",
                  f"spacing_worst_rule = {worst.rule.name}",
                  f"spacing_worst_at = {worst.x:.4f} {worst.y:.4f}"]
    lines.append(f"spacing_pairs = {len(result.pairs)}")
    for layer in METALS:
        layer_worst = result.worst(layer)
        if layer_worst is not None:
            lines.append(f"spacing_{layer.lower()}_worst_um = {layer_worst.shortfall:.4f}")
    return "\n".join(lines)


# COMMAND LINE

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise SpacingError(message)


def main(argv=None):
    parser = Parser(prog="python -m csar.check.spacing",
                    description="Space beside wide metal lines against the SG13G2 wide-line rules.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check, needed when the file has several top cells")
    parser.add_argument("--layers", help="layer map, .lyp or EDI .map (default: the kit's sg13g2.lyp)")
    try:
        arguments = parser.parse_args(argv)
        result = run(arguments.gds, arguments.cell, arguments.layers)
    except SpacingError as error:
        print(f"spacing: {error}", file=sys.stderr)
        return 1
    print(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
