import math

import numpy as np


def waveform(step, amplitude, stop, seed, name="bnoise d ramp"):
    """A B-source line that adds the noise waveform to its reference node, through stop.

    A B-source sets no breakpoints, so the solver keeps the steps that the
    circuit needs; an independent source would break the time at every value
    and cost three times as many points."""
    count = math.ceil(stop / step) + 2
    values = np.random.default_rng(seed).normal(0.0, amplitude, count)
    pairs = [f"{index * step:.9g}, {level:.6g}" for index, level in enumerate(values)]
    lines = [f"{name} v = pwl(time,"]
    for first in range(0, count, 8):
        chunk = ", ".join(pairs[first:first + 8])
        lines.append(f"+ {chunk}{',' if first + 8 < count else ''}")
    lines.append("+ )")
    return "\n".join(lines) + "\n"
