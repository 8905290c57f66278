import argparse
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from csar.check.latchup import default_layer_file, read_layers  # noqa: E402

OUTPUT = Path(__file__).resolve().parents[2] / "build" / "test_cases" / "latchup"
DBU = 0.001
STRIP = 0.05    # N+ strip width, narrow so that the kit's deck sees nearly the same distance
TIE_WIDTH = 0.36


class Writer:
    def __init__(self, layers):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.index = {key: self.layout.layer(*layer) for key, layer in layers.items()}

    def cell(self, name):
        return self.layout.create_cell(name)

    def box(self, cell, key, left, bottom, right, top):
        cell.shapes(self.index[key]).insert(db.DBox(left, bottom, right, top))

    def tie(self, cell, left, bottom, right, top, contact=True):
        self.box(cell, "activ", left, bottom, right, top)
        self.box(cell, "psd", left - 0.03, bottom - 0.03, right + 0.03, top + 0.03)
        if contact:
            x, y = 0.5 * (left + right), 0.5 * (bottom + top)
            self.box(cell, "cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def nplus(self, cell, left, bottom, right, top):
        self.box(cell, "activ", left, bottom, right, top)

    def save(self, path):
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        self.layout.write(str(path), options)


# SINGLE TIE

def single_tie(layers, name, distance):
    """A tall tie left of an N+ strip whose far edge is the given distance from the tie."""
    writer = Writer(layers)
    cell = writer.cell(name)
    writer.tie(cell, -TIE_WIDTH, -2.0, 0.0, 2.0)
    writer.nplus(cell, distance - STRIP, -1.0, distance, 1.0)
    return writer


def pair(layers):
    """Two top cells, each with violations at 25 and 30 um placed in opposite orders."""
    writer = Writer(layers)
    strip = writer.cell("nplus_strip")
    writer.nplus(strip, 0.0, -1.0, STRIP, 1.0)
    half = 0.5 * TIE_WIDTH

    for name, left_distance, right_distance in (("worst_first", 30.0, 25.0), ("worst_last", 25.0, 30.0)):
        top = writer.cell(name)
        writer.tie(top, -half, -2.0, half, 2.0)
        placements = [db.DCplxTrans(1.0, 0.0, False, -half - left_distance, 0.0),
                      db.DCplxTrans(1.0, 0.0, True, half + right_distance - STRIP, 0.0)]
        for placement in placements:
            top.insert(db.DCellInstArray(strip.cell_index(), placement))
    return writer


def in_nwell(layers):
    writer = Writer(layers)
    cell = writer.cell("in_nwell")
    writer.tie(cell, -TIE_WIDTH, -2.0, 0.0, 2.0)
    writer.nplus(cell, 30.0 - STRIP, -1.0, 30.0, 1.0)
    writer.box(cell, "nwell", 29.0, -1.5, 30.5, 1.5)
    return writer


def empty(layers):
    writer = Writer(layers)
    writer.cell("empty")
    return writer


def diagonal(layers):
    """The far corner of the N+ square is (12, 16) from the tie corner, 20 um exactly."""
    writer = Writer(layers)
    cell = writer.cell("diagonal")
    writer.tie(cell, -TIE_WIDTH, -TIE_WIDTH, 0.0, 0.0)
    writer.nplus(cell, 11.9, 15.9, 12.0, 16.0)
    return writer


def ridge(layers, name, gap):
    """A wide N+ area between two ties, farthest from both along its middle, not at a corner."""
    writer = Writer(layers)
    cell = writer.cell(name)
    writer.tie(cell, -TIE_WIDTH, -2.0, 0.0, 2.0)
    writer.tie(cell, gap, -2.0, gap + TIE_WIDTH, 2.0)
    writer.nplus(cell, 0.5, -1.0, gap - 0.5, 1.0)
    return writer


def uncontacted(layers):
    """A tap without Cont at 19.9 um does not count, so the contacted tap at 25 um sets the distance."""
    writer = Writer(layers)
    cell = writer.cell("uncontacted")
    writer.nplus(cell, 0.0, -1.0, STRIP, 1.0)
    writer.tie(cell, STRIP - 19.9 - TIE_WIDTH, -2.0, STRIP - 19.9, 2.0, contact=False)
    writer.tie(cell, 25.0, -2.0, 25.0 + TIE_WIDTH, 2.0)
    return writer


def no_tie(layers):
    writer = Writer(layers)
    cell = writer.cell("no_tie")
    writer.nplus(cell, 0.0, -1.0, STRIP, 1.0)
    return writer


def cases(layers):
    return {
        "tie_19p9": single_tie(layers, "tie_19p9", 19.9),
        "tie_20p0": single_tie(layers, "tie_20p0", 20.0),
        "tie_20p1": single_tie(layers, "tie_20p1", 20.1),
        "pair": pair(layers),
        "in_nwell": in_nwell(layers),
        "empty": empty(layers),
        "diagonal": diagonal(layers),
        "ridge_20p0": ridge(layers, "ridge_20p0", 40.0),
        "ridge_20p1": ridge(layers, "ridge_20p1", 40.2),
        "uncontacted": uncontacted(layers),
        "no_tie": no_tie(layers),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the GDS cases of the LU.b check")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--layers", type=Path, default=None)
    args = parser.parse_args(argv)

    layers = read_layers(args.layers or default_layer_file())
    args.output.mkdir(parents=True, exist_ok=True)
    for name, writer in cases(layers).items():
        writer.save(args.output / f"{name}.gds")


if __name__ == "__main__":
    main()
