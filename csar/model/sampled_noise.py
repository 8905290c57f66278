import argparse
import math
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23  # J/K
ZERO_CELSIUS = 273.15  # K
DENSITY_COLUMNS = ("onoise_spectrum", "inoise_spectrum")
TOP_DECADE_LIMIT = 0.01  # share of the integral allowed in the last decade
ROLL_OFF = 0.03  # density at the top of a band cut below a floor, against its low-frequency value


class SampledNoiseError(ValueError):
    pass


def read_spectrum(path, column=None):
    """Frequencies, densities and file line numbers of a wrdata noise file.

    The file is written by wrdata with wr_singlescale and wr_vecnames set. The
    density column is onoise_spectrum or inoise_spectrum, whichever the header
    holds, or column when it is given.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SampledNoiseError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SampledNoiseError(f"{path}: cannot be read as text ({error})") from None
    rows = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not rows:
        raise SampledNoiseError(f"{path}: the file is empty")

    # HEADER
    number, names = rows[0]
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise SampledNoiseError(f"{path}:{number}: no header, the first line holds numbers "
                                "(set wr_vecnames before wrdata)")
    if "frequency" not in names:
        raise SampledNoiseError(f"{path}:{number}: the header has no frequency column")
    if column is None:
        found = [name for name in names if name in DENSITY_COLUMNS]
        if not found:
            raise SampledNoiseError(f"{path}:{number}: the header has no onoise_spectrum or inoise_spectrum column")
        if len(found) > 1:
            raise SampledNoiseError(f"{path}:{number}: the header has both {found[0]} and {found[1]}, "
                                    "so the density column must be named")
        column = found[0]
    elif column not in names:
        raise SampledNoiseError(f"{path}:{number}: the header has no {column} column")
    frequency_index = names.index("frequency")
    density_index = names.index(column)

    # DATA ROWS
    frequencies, densities, numbers = [], [], []
    for number, fields in rows[1:]:
        if len(fields) != len(names):
            raise SampledNoiseError(f"{path}:{number}: expected {len(names)} fields, found {len(fields)}")
        values = []
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise SampledNoiseError(f"{path}:{number}: {field!r} is not a finite number")
            values.append(value)
        frequency, density = values[frequency_index], values[density_index]
        if density < 0:
            raise SampledNoiseError(f"{path}:{number}: negative density {density:g}")
        if not frequencies and frequency <= 0:
            raise SampledNoiseError(f"{path}:{number}: the sweep starts at {frequency:g} Hz, it must start above 0")
        if frequencies and frequency <= frequencies[-1]:
            raise SampledNoiseError(f"{path}:{number}: frequency {frequency:g} Hz does not rise "
                                    f"above {frequencies[-1]:g} Hz")
        frequencies.append(frequency)
        densities.append(density)
        numbers.append(number)
    if len(frequencies) < 2:
        raise SampledNoiseError(f"{path}: {len(frequencies)} data rows, at least 2 are needed")
    return np.array(frequencies), np.array(densities), numbers


def integrate(path, column=None):
    """Rms noise in V of a wrdata noise file, sqrt of the integral of S^2 df.

    A sweep whose top decade holds more than 1% of the integral is refused,
    because it stops before the density has rolled off.
    """
    frequency, density, numbers = read_spectrum(path, column)

    # Trapezoid in ln f on f * S^2. It follows the log-spaced points of a dec
    # sweep and is exact for a 1/f density, where a trapezoid in f is not.
    log_frequency = np.log(frequency)
    integrand = frequency * density**2
    steps = 0.5 * (integrand[1:] + integrand[:-1]) * np.diff(log_frequency)
    cumulative = np.concatenate(([0.0], np.cumsum(steps)))
    total = cumulative[-1]
    if total <= 0:
        raise SampledNoiseError(f"{path}: the density is zero at every point")

    # TOP DECADE
    decade_start = log_frequency[-1] - math.log(10)
    share = (total - np.interp(decade_start, log_frequency, cumulative)) / total
    if share > TOP_DECADE_LIMIT:
        first = numbers[int(np.searchsorted(log_frequency, decade_start))]
        raise SampledNoiseError(f"{path}:{first}: the top decade below {frequency[-1]:g} Hz holds "
                                f"{100 * share:.2g}% of the noise, over {100 * TOP_DECADE_LIMIT:g}%, "
                                "so the sweep stops too early")
    return math.sqrt(total)


def integrate_below(path, top_hz, column=None, roll_off=ROLL_OFF):
    """Rms noise in V up to top_hz, and the share of it in the decade below top_hz.

    For a network whose density has a flat floor above its sampling pole, such
    as an rc extraction, where each wire piece adds the noise of its resistance
    over a few fF. The density at top_hz must have fallen to roll_off of its
    value at the lowest frequency, so that the sampling pole lies inside the band."""
    frequency, density, numbers = read_spectrum(path, column)
    if not frequency[0] < top_hz <= frequency[-1]:
        raise SampledNoiseError(f"{path}: top_hz {top_hz:g} Hz is outside the sweep "
                                f"({frequency[0]:g} to {frequency[-1]:g} Hz)")
    log_frequency = np.log(frequency)
    log_top = math.log(top_hz)
    grid = np.concatenate((log_frequency[log_frequency < log_top], [log_top]))
    values = np.interp(grid, log_frequency, frequency * density**2)
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))))
    total = cumulative[-1]
    if total <= 0:
        raise SampledNoiseError(f"{path}: the density is zero at every point")
    at_top = float(np.interp(log_top, log_frequency, density))
    if at_top > roll_off * density[0]:
        first = numbers[int(np.searchsorted(log_frequency, log_top))]
        raise SampledNoiseError(f"{path}:{first}: the density at {top_hz:g} Hz is {at_top / density[0]:.3g} of its "
                                f"low-frequency value, over {roll_off:g}, so the band ends before the sampling pole")
    share = (total - np.interp(log_top - math.log(10), grid, cumulative)) / total
    return math.sqrt(total), float(share)


def ktc_rms(capacitance_f, temperature_c):
    """Sampled noise on a capacitor in V rms, sqrt(k T / C)."""
    kelvin = temperature_c + ZERO_CELSIUS
    if not capacitance_f > 0:
        raise SampledNoiseError(f"capacitance {capacitance_f} F must be positive")
    if not kelvin > 0:
        raise SampledNoiseError(f"temperature {temperature_c} C is below absolute zero")
    return math.sqrt(BOLTZMANN * kelvin / capacitance_f)


def trnoise_amplitude(rms_v, time_constant_s, steps_per_time_constant=20):
    """NA in V and NT in s of trnoise(NA NT 0 0) that gives rms_v behind a one-pole RC.

    White noise of one-sided density S gives sqrt(S / (4 R C)) behind the RC,
    and trnoise has S = 2 NA^2 NT well below 1 / NT. With NT = R C / steps this
    gives NA = rms_v * sqrt(2 * steps). Note that ngspice interpolates between
    noise steps, so the rms comes out about 1% low at 20 steps.
    """
    if not rms_v > 0 or not time_constant_s > 0:
        raise SampledNoiseError(f"rms {rms_v} V and time constant {time_constant_s} s must be positive")
    if not steps_per_time_constant >= 5:
        raise SampledNoiseError(f"{steps_per_time_constant} noise steps per time constant are too few, "
                                "at least 5 are needed")
    step = time_constant_s / steps_per_time_constant
    return rms_v * math.sqrt(2 * time_constant_s / step), step


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m csar.model.sampled_noise",
                                     description="rms noise of an ngspice noise spectrum written by wrdata")
    parser.add_argument("file")
    parser.add_argument("--column", help="density column, when the file holds both onoise and inoise")
    args = parser.parse_args(argv)
    try:
        rms = integrate(args.file, args.column)
    except SampledNoiseError as error:
        print(f"sampled_noise: {error}", file=sys.stderr)
        return 1
    print(f"noise_rms_uv = {1e6 * rms:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
