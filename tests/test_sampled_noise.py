import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from csar.model import sampled_noise
from csar.model.sampled_noise import SampledNoiseError, integrate, ktc_rms, trnoise_amplitude

TEMPERATURE = 27.0
HEADER = " frequency       onoise_spectrum"
FREQUENCIES = np.logspace(0, 10, 501)  # dec 50 from 1 Hz to 10 GHz
CORNER = 1e6
FLOOR = 10e-9  # V/sqrt(Hz)


def run_ngspice(folder, deck):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]


def rc_noise(folder, resistance, capacitance, stop=1e13):
    run_ngspice(folder, f"""plain RC noise
.temp {TEMPERATURE}
vsrc in 0 dc 0 ac 1
r1 in out {resistance}
c1 out 0 {capacitance}
.noise v(out) vsrc dec 50 1 {stop}
.control
set wr_singlescale
set wr_vecnames
run
setplot noise1
wrdata onoise.txt onoise_spectrum
.endc
.end
""")
    return integrate(folder / "onoise.txt")


def spectrum_lines(frequencies=FREQUENCIES, densities=None, header=HEADER):
    if densities is None:
        densities = FLOOR / np.sqrt(1 + (frequencies / CORNER) ** 2)
    return [header] + [f" {frequency:.8e}  {density:.8e} " for frequency, density in zip(frequencies, densities)]


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


# KT/C BY HAND

def test_ktc_of_one_picofarad_at_300_k():
    assert ktc_rms(1e-12, 300 - 273.15) == pytest.approx(64.36e-6, rel=1e-3)


# PLAIN RC IN NGSPICE

def test_rc_integral_is_ktc(tmp_path):
    assert rc_noise(tmp_path, 10e3, 1e-12) == pytest.approx(ktc_rms(1e-12, TEMPERATURE), rel=0.02)


def test_rc_integral_does_not_depend_on_r(tmp_path):
    assert rc_noise(tmp_path / "high", 100e3, 1e-12) == pytest.approx(rc_noise(tmp_path / "low", 10e3, 1e-12), rel=0.02)


def test_quarter_capacitance_doubles_the_rms(tmp_path):
    ratio = rc_noise(tmp_path / "quarter", 10e3, 0.25e-12) / rc_noise(tmp_path / "full", 10e3, 1e-12)
    assert ratio == pytest.approx(2.0, rel=0.02)


def test_rc_sweep_that_stops_at_the_corner_is_refused(tmp_path):
    with pytest.raises(SampledNoiseError, match="stops too early"):
        rc_noise(tmp_path, 10e3, 1e-12, stop=1e8)


# HAND-WRITTEN SPECTRA

def test_flat_band(tmp_path):
    # a brick wall at 1 MHz, with zero density for two decades above it
    band = np.logspace(3, 6, 151)
    frequencies = np.concatenate((band, [1.000001e6], np.logspace(6.02, 8, 100)))
    densities = np.concatenate((np.full(151, FLOOR), np.zeros(101)))
    rms = integrate(write(tmp_path / "flat.txt", spectrum_lines(frequencies, densities)))
    assert rms == pytest.approx(FLOOR * math.sqrt(1e6 - 1e3), rel=1e-3)


def test_one_pole(tmp_path):
    rms = integrate(write(tmp_path / "pole.txt", spectrum_lines()))
    hand = FLOOR * math.sqrt(CORNER * (math.atan(FREQUENCIES[-1] / CORNER) - math.atan(FREQUENCIES[0] / CORNER)))
    assert rms == pytest.approx(hand, rel=1e-3)


def test_inoise_and_a_named_column(tmp_path):
    lines = spectrum_lines(header=" frequency       inoise_spectrum")
    assert integrate(write(tmp_path / "input.txt", lines)) == integrate(write(tmp_path / "output.txt", spectrum_lines()))

    # inoise at twice the onoise density, as behind a gain of one half
    both = [" frequency  onoise_spectrum  inoise_spectrum"]
    both += [f"{line}  {2 * float(line.split()[1]):.8e}" for line in spectrum_lines()[1:]]
    path = write(tmp_path / "both.txt", both)
    with pytest.raises(SampledNoiseError, match="must be named"):
        integrate(path)
    assert integrate(path, "inoise_spectrum") == pytest.approx(2 * integrate(path, "onoise_spectrum"))


def replaced(index, text):
    def edit(lines):
        lines[index] = text
        return lines
    return edit


# every row index below is also its line number less one
ROW = f" {FREQUENCIES[5]:.8e}"
REFUSED = {
    "empty": (lambda lines: [], None, "empty"),
    "blank": (lambda lines: ["", "   "], None, "empty"),
    "no header": (lambda lines: lines[1:], 1, "no header"),
    "no frequency": (replaced(0, " time  onoise_spectrum"), 1, "no frequency column"),
    "no density": (replaced(0, " frequency  v(out)"), 1, "no onoise_spectrum"),
    "extra field": (replaced(6, ROW + " 1e-8 2e-8"), 7, "2 fields, found 3"),
    "missing field": (replaced(6, ROW), 7, "2 fields, found 1"),
    "garbled": (replaced(6, ROW + " 1.0e-8x"), 7, "not a finite number"),
    "nan": (replaced(6, ROW + " nan"), 7, "not a finite number"),
    "infinite": (replaced(6, ROW + " inf"), 7, "not a finite number"),
    "negative": (replaced(6, ROW + " -1e-9"), 7, "negative density"),
    "falling": (replaced(6, f" {0.99 * FREQUENCIES[4]:.8e} 1e-8"), 7, "does not rise"),
    "repeated": (replaced(6, f" {FREQUENCIES[4]:.8e} 1e-8"), 7, "does not rise"),
    "zero frequency": (replaced(1, " 0.0 1e-8"), 2, "start above 0"),
    "one row": (lambda lines: lines[:2], None, "at least 2"),
    "silent": (lambda lines: [lines[0]] + [line.split()[0] + " 0.0" for line in lines[1:]], None, "zero at every"),
    # ends at 10 MHz, ten times the corner, so the top decade starts on the row of 1 MHz
    "stops early": (lambda lines: lines[:352], 302, "stops too early"),
}


@pytest.mark.parametrize("case", REFUSED)
def test_refused_file(tmp_path, case):
    edit, line, match = REFUSED[case]
    path = write(tmp_path / "spectrum.txt", edit(spectrum_lines()))
    with pytest.raises(SampledNoiseError, match=match) as caught:
        integrate(path)
    assert str(caught.value).startswith(f"{path}:{line}: " if line else f"{path}: ")


def test_missing_file(tmp_path):
    with pytest.raises(SampledNoiseError, match="no such file"):
        integrate(tmp_path / "absent.txt")


# COMMAND LINE

def command(*arguments):
    return subprocess.run([sys.executable, "-m", "csar.model.sampled_noise", *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


def test_command_line(tmp_path):
    path = write(tmp_path / "pole.txt", spectrum_lines())
    result = command(path)
    assert result.returncode == 0
    name, value = result.stdout.split(" = ")
    assert name == "noise_rms_uv"
    assert float(value) == pytest.approx(1e6 * integrate(path), rel=1e-4)

    result = command(write(tmp_path / "short.txt", spectrum_lines()[:352]))
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.count("\n") == 1
    assert "stops too early" in result.stderr


# TRNOISE SOURCE

def test_trnoise_amplitude_by_hand():
    amplitude, step = trnoise_amplitude(64e-6, 10e-9)
    assert step == pytest.approx(0.5e-9)
    assert amplitude == pytest.approx(64e-6 * math.sqrt(40))


def test_trnoise_through_the_rc_gives_the_target(tmp_path):
    resistance, capacitance = 10e3, 1e-12
    time_constant = resistance * capacitance
    target = ktc_rms(capacitance, TEMPERATURE)
    amplitude, step = trnoise_amplitude(target, time_constant)

    # With ngspice-45 the trnoise draw still changes from run to run despite the
    # seed, so the 10% bound must also hold the scatter of about 1% between runs.
    run_ngspice(tmp_path, f"""trnoise through a plain RC
.options seed=1
vnoise in 0 dc 0 trnoise({amplitude:.6e} {step:.6e} 0 0)
r1 in out {resistance}
c1 out 0 {capacitance}
.tran {step:.6e} {3000 * time_constant:.6e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata tran.txt v(out)
.endc
.end
""")

    data = np.loadtxt(tmp_path / "tran.txt", skiprows=1)
    settled = data[:, 0] >= 10 * time_constant
    time, voltage = data[settled, 0], data[settled, 1]
    rms = math.sqrt(np.trapezoid(voltage**2, time) / (time[-1] - time[0]))
    assert rms == pytest.approx(target, rel=0.10)


# BAND BELOW A FLOOR

def write_pole_with_floor(path, floor):
    frequency = np.logspace(0, 12, 241)
    density = np.sqrt((1e-8 / np.sqrt(1 + (frequency / 1e8) ** 2)) ** 2 + floor**2)
    np.savetxt(path, np.column_stack([frequency, density]), header="frequency onoise_spectrum", comments="")


def test_band_below_a_floor_integrates_the_pole(tmp_path):
    # a one-pole density of 10 nV/rtHz at 100 MHz holds (1e-8)^2 x pi/2 x 1e8 V^2 in all
    path = tmp_path / "density.txt"
    write_pole_with_floor(path, 4e-11)
    rms, share = sampled_noise.integrate_below(path, 1e11)
    hand = math.sqrt(1e-16 * 1e8 * math.atan(1e11 / 1e8) + (4e-11) ** 2 * 1e11)
    assert rms == pytest.approx(hand, rel=0.01)
    assert 0 < share < 0.05
    with pytest.raises(SampledNoiseError):
        sampled_noise.integrate(path)


def test_band_that_ends_before_the_pole_is_refused(tmp_path):
    path = tmp_path / "density.txt"
    write_pole_with_floor(path, 0.0)
    with pytest.raises(SampledNoiseError, match="before the sampling pole"):
        sampled_noise.integrate_below(path, 1e9)
    with pytest.raises(SampledNoiseError, match="outside the sweep"):
        sampled_noise.integrate_below(path, 1e13)
