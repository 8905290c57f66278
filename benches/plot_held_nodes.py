import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.track_hold import BenchError, read_columns  # noqa: E402

WIDTH, HEIGHT, MARGIN = 720, 300, 50
POINTS = 1400  # two a pixel of the plot
TRACES = (("vinp", "#999999"), ("vp", "#1f77b4"), ("vn", "#d62728"), ("cm", "#2ca02c"))


def polyline(time, value, span, low, high, colour):
    x = MARGIN + (time - span[0]) / (span[1] - span[0]) * (WIDTH - 2 * MARGIN)
    y = HEIGHT - MARGIN - (value - low) / (high - low) * (HEIGHT - 2 * MARGIN)
    points = " ".join(f"{a:.1f},{b:.1f}" for a, b in zip(x, y))
    return f'<polyline fill="none" stroke="{colour}" stroke-width="1.2" points="{points}"/>'


def svg(columns, start, stop, title):
    time = columns["time"]
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 10:
        raise BenchError(f"the transient holds too few points between {start} and {stop} s")
    traces = {"vinp": columns["vinp"], "vp": columns["vp"], "vn": columns["vn"],
              "cm": (columns["vp"] + columns["vn"]) / 2}
    low = min(float(trace[keep].min()) for trace in traces.values()) - 0.05
    high = max(float(trace[keep].max()) for trace in traces.values()) + 0.05
    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" font-family="sans-serif" font-size="11">',
             f'<text x="{MARGIN}" y="20">{title}</text>',
             f'<rect x="{MARGIN}" y="{MARGIN}" width="{WIDTH - 2 * MARGIN}" height="{HEIGHT - 2 * MARGIN}" fill="none" stroke="#000"/>',
             f'<text x="5" y="{MARGIN + 4}">{high:.2f} V</text>',
             f'<text x="5" y="{HEIGHT - MARGIN}">{low:.2f} V</text>',
             f'<text x="{MARGIN}" y="{HEIGHT - 20}">{start * 1e6:g} us</text>',
             f'<text x="{WIDTH - MARGIN - 30}" y="{HEIGHT - 20}">{stop * 1e6:g} us</text>']
    grid = np.linspace(start, stop, POINTS)
    for index, (name, colour) in enumerate(TRACES):
        parts.append(polyline(grid, np.interp(grid, time, traces[name]), (start, stop), low, high, colour))
        parts.append(f'<text x="{MARGIN + 10 + 80 * index}" y="{MARGIN - 8}" fill="{colour}">{name}</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot VP, VN and their common mode from a track_hold transient")
    parser.add_argument("transient")
    parser.add_argument("out")
    parser.add_argument("--start", type=float, default=0.0)
    parser.add_argument("--stop", type=float, default=5e-6)
    parser.add_argument("--title", default="track_hold, single-ended samples")
    arguments = parser.parse_args(argv)
    try:
        text = svg(read_columns(arguments.transient), arguments.start, arguments.stop, arguments.title)
    except BenchError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
