import argparse
from pathlib import Path

import gdstk

# Drawing layers of the kit's sg13g2.lyp
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)
IND = (27, 0)

HERE = Path(__file__).resolve().parent


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def line_pair(cell, layer, width, length, gap, neighbour_width, run=None, x=0.0, y=0.0):
    """A line of the given width with a neighbour to its right, centred along it."""
    run = length if run is None else run
    box(cell, layer, x, y, x + width, y + length)
    left = x + width + gap
    # Round the offset to 10 nm, so an odd run such as 1.001 um keeps both ends on the 1 nm grid
    # and does not lose its last nanometre when written.
    bottom = y + round((length - run) / 2, 2)
    box(cell, layer, left, bottom, left + neighbour_width, bottom + run)


# CASES

def metal1_cases(library):
    for name, gap in (("m1_space_in", 0.225), ("m1_space_past", 0.215)):
        line_pair(library.new_cell(name), METAL1, 0.5, 3.0, gap, 0.2)
    for name, width in (("m1_width_at", 0.30), ("m1_width_past", 0.301)):
        line_pair(library.new_cell(name), METAL1, width, 3.0, 0.2, 0.2)
    for name, run in (("m1_run_at", 1.0), ("m1_run_past", 1.001)):
        line_pair(library.new_cell(name), METAL1, 0.5, 3.0, 0.2, 0.2, run)


def metal2_cases(library):
    for name, gap in (("m2_space_in", 0.245), ("m2_space_past", 0.235)):
        line_pair(library.new_cell(name), METAL2, 0.6, 3.0, gap, 0.2)
    for name, width in (("m2_width_at", 0.39), ("m2_width_past", 0.391)):
        line_pair(library.new_cell(name), METAL2, width, 3.0, 0.22, 0.2)
    for name, run in (("m2_run_at", 1.0), ("m2_run_past", 1.001)):
        line_pair(library.new_cell(name), METAL2, 0.6, 3.0, 0.22, 0.2, run)


def metal4_wide_cases(library):
    for name, gap in (("m4_wide_space_in", 0.61), ("m4_wide_space_past", 0.59)):
        line_pair(library.new_cell(name), METAL4, 12.0, 14.0, gap, 0.3)
    for name, width in (("m4_wide_width_at", 10.0), ("m4_wide_width_past", 10.001)):
        line_pair(library.new_cell(name), METAL4, width, 14.0, 0.45, 0.3)
    for name, run in (("m4_wide_run_at", 10.0), ("m4_wide_run_past", 10.001)):
        line_pair(library.new_cell(name), METAL4, 12.0, 14.0, 0.45, 0.3, run)


def topmetal2_cases(library):
    for name, gap in (("tm2_space_in", 5.01), ("tm2_space_past", 4.99)):
        line_pair(library.new_cell(name), TOPMETAL2, 8.0, 60.0, gap, 3.0)
    for name, width in (("tm2_width_at", 5.0), ("tm2_width_past", 5.001)):
        line_pair(library.new_cell(name), TOPMETAL2, width, 60.0, 4.0, 3.0)
    for name, run in (("tm2_run_at", 50.0), ("tm2_run_past", 50.001)):
        line_pair(library.new_cell(name), TOPMETAL2, 8.0, 60.0, 4.0, 3.0, run)

    inductor = library.new_cell("tm2_inductor")
    line_pair(inductor, TOPMETAL2, 8.0, 60.0, 4.99, 3.0)
    box(inductor, IND, -1.0, -1.0, 9.0, 61.0)


def worst_cases(library):
    # shortfall 0.02 first and 0.01 last, then the reverse
    first = library.new_cell("worst_first")
    line_pair(first, METAL1, 0.5, 3.0, 0.20, 0.2)
    line_pair(first, METAL1, 0.5, 3.0, 0.21, 0.2, x=10.0)
    last = library.new_cell("worst_last")
    line_pair(last, METAL1, 0.5, 3.0, 0.21, 0.2)
    line_pair(last, METAL1, 0.5, 3.0, 0.20, 0.2, x=10.0)

    layers = library.new_cell("worst_layer")
    line_pair(layers, METAL3, 0.6, 3.0, 0.21, 0.2)
    line_pair(layers, METAL1, 0.5, 3.0, 0.21, 0.2, x=10.0)

    every = library.new_cell("every_layer")
    for index, (layer, width, gap) in enumerate(((METAL1, 0.5, 0.215), (METAL2, 0.6, 0.235),
                                                 (METAL3, 0.6, 0.23), (METAL4, 0.6, 0.225),
                                                 (METAL5, 0.6, 0.22))):
        line_pair(every, layer, width, 3.0, gap, 0.2, x=5.0 * index)
    line_pair(every, TOPMETAL2, 8.0, 60.0, 4.99, 3.0, x=40.0)


def structure_cases(library):
    library.new_cell("empty")

    # two narrow strips that only form a wide line once merged
    merged = library.new_cell("merged_line")
    box(merged, METAL1, 0.0, 0.0, 0.2, 3.0)
    box(merged, METAL1, 0.2, 0.0, 0.4, 3.0)
    box(merged, METAL1, 0.6, 0.0, 0.8, 3.0)

    line = library.new_cell("hierarchy_line")
    box(line, METAL2, 0.0, 0.0, 0.6, 3.0)
    top = library.new_cell("hierarchy")
    top.add(gdstk.Reference(line, (5.0, 5.0)))
    box(top, METAL2, 5.835, 5.0, 6.035, 8.0)


def deck_library():
    """The just-past Metal1 and Metal2 cases under one top cell, for the kit deck."""
    library = gdstk.Library()
    metal1 = library.new_cell("deck_metal1")
    line_pair(metal1, METAL1, 0.5, 3.0, 0.215, 0.2)
    metal2 = library.new_cell("deck_metal2")
    line_pair(metal2, METAL2, 0.6, 3.0, 0.235, 0.2)
    top = library.new_cell("deck")
    top.add(gdstk.Reference(metal1, (0.0, 0.0)), gdstk.Reference(metal2, (10.0, 0.0)))
    return library


def write_cases(out):
    out.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library()
    for build in (metal1_cases, metal2_cases, metal4_wide_cases, topmetal2_cases, worst_cases, structure_cases):
        build(library)
    library.write_gds(out / "cases.gds")

    deck = out / "deck.gds"
    deck_library().write_gds(deck)

    # Cut a valid file short, so the reader fails inside a record.
    data = deck.read_bytes()
    (out / "garbled.gds").write_bytes(data[: len(data) // 2])


def main():
    parser = argparse.ArgumentParser(description="Write the GDS cases of the wide-line spacing check.")
    parser.add_argument("--out", type=Path, default=HERE.parents[1] / "build" / "test_cases" / "spacing")
    write_cases(parser.parse_args().out)


if __name__ == "__main__":
    main()
