import argparse
import math
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from csar.devices import CORNERS, DEVICES, GMID_COLUMNS, GMID_TABLE, Kit, KitError

WIDTH_UM = 10.0
LENGTHS_UM = (0.13, 0.25, 0.5, 1.0, 2.0)
VGS_STEP = 0.02
QUANTITIES = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth", "cjd")


def instance(device, length):
    return f"x{device[-4]}{round(length * 1000)}"


def probe(device, length, quantity):
    name = instance(device, length)
    return f"@n.{name}.n{device}[{quantity}]"


def deck(corner):
    """ngspice deck of every device and length at one corner, Vgs swept from 0 to vdd."""
    vdd = corner.vdd
    lines = [
        f"gm/Id sweep of sg13_lv devices at the {corner.name} corner, written by csar.data.make_gmid",
        f".lib cornerMOSlv.lib {corner.mos}",
        f".temp {corner.temperature:g}",
        "",
        "* BIAS",
        f"vdd vdd 0 {vdd:g}",
        f"vmid mid 0 {vdd / 2:g}",
        "vg g 0 0",
        "egp gp 0 vdd g 1",
        "",
        "* DEVICES",
    ]
    for length in LENGTHS_UM:
        lines.append(f"{instance('sg13_lv_nmos', length)} mid g 0 0 sg13_lv_nmos w={WIDTH_UM:g}u l={length:g}u")
        lines.append(f"{instance('sg13_lv_pmos', length)} mid gp vdd vdd sg13_lv_pmos w={WIDTH_UM:g}u l={length:g}u")

    vectors = ["v(g)"] + [probe(device, length, quantity)
                          for device in DEVICES for length in LENGTHS_UM for quantity in QUANTITIES]
    return "\n".join(lines + sweep_control(vectors, f"dc vg 0 {vdd + VGS_STEP / 2:g} {VGS_STEP:g}"))


def sweep_control(vectors, sweep):
    """Control lines that run one dc sweep on one thread and write the vectors to sweep.dat."""
    return ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
            "save " + " ".join(vectors), sweep, "wrdata sweep.dat " + " ".join(vectors), ".endc", ".end", ""]


def run_corner(kit, corner, folder):
    return run_deck(kit, deck(corner), folder)


def run_deck(kit, text, folder):
    """Run an ngspice deck that writes sweep.dat in folder and return its columns."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    (folder / "sweep.sp").write_text(text)
    (folder / "sweep.dat").unlink(missing_ok=True)

    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice is not on the PATH")
    environment = dict(os.environ, PDK=kit.name, PDK_ROOT=str(kit.path.parent), OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice, "-b", "sweep.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / "sweep.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode} for {folder / 'sweep.sp'}, see sweep.log")
    for line in (result.stdout + result.stderr).splitlines():
        if "error" in line.lower():
            raise RuntimeError(f"ngspice reported {line.strip()!r} for {folder / 'sweep.sp'}")
    return read_sweep(folder / "sweep.dat")


def read_sweep(path):
    """Columns of a wrdata file by vector name."""
    if not path.is_file():
        raise RuntimeError(f"ngspice wrote no {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise RuntimeError(f"{path} is empty")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise RuntimeError(f"line {number} of {path} has {len(fields)} fields, expected {len(names)}")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise RuntimeError(f"field {name} on line {number} of {path} is {field!r}")
            columns[name].append(value)
    return columns


def rows_of(corner, device, length, columns, source):
    def column(quantity):
        name = probe(device, length, quantity)
        if name not in columns:
            raise RuntimeError(f"vector {name} is missing from {source}")
        return columns[name]

    current, gm, gds, cgg, cgs_overlap, cgd_overlap, threshold, junction = (column(quantity) for quantity in QUANTITIES)
    if "v(g)" not in columns:
        raise RuntimeError(f"vector v(g) is missing from {source}")
    vgs = columns["v(g)"]

    # Rows below the gm/Id peak are dropped, because leakage there bends gm/Id down again and
    # the lookup from gm/Id to Vgs would have two answers.
    ratio = [gm[index] / current[index] if current[index] > 0 else -math.inf for index in range(len(vgs))]
    peak = max(range(len(vgs)), key=lambda index: ratio[index])
    rows = []
    for index in range(peak, len(vgs)):
        if current[index] <= 0 or gm[index] <= 0 or gds[index] <= 0:
            raise RuntimeError(f"{device} at {corner.name}, l = {length} um, has Id, gm or gds "
                               f"not above zero at Vgs {vgs[index]:.4g} V in {source}")
        rows.append([
            corner.name, device, f"{length:g}", f"{vgs[index]:.4g}",
            f"{current[index] / WIDTH_UM:.5g}",
            f"{ratio[index]:.6g}",
            f"{gm[index] / gds[index]:.5g}",
            f"{(cgg[index] + cgs_overlap[index] + cgd_overlap[index]) / WIDTH_UM:.5g}",
            f"{abs(threshold[index]):.5g}",
            f"{(junction[index] + cgd_overlap[index]) / WIDTH_UM:.5g}",
        ])

    if len(rows) < 2:
        raise RuntimeError(f"gm/Id of {device} at {corner.name}, l = {length} um, peaks at the last Vgs in {source}")
    for earlier, later in zip(rows, rows[1:]):
        if not float(later[5]) < float(earlier[5]):
            raise RuntimeError(f"gm/Id of {device} at {corner.name}, l = {length} um, "
                               f"does not fall from Vgs {earlier[3]} to {later[3]} V in {source}")
    return rows


def generate(argv, name, description, default_output, rows_of_corner, header, columns):
    """Command line of the table generators: rows_of_corner(kit, corner, folder) at every corner, one CSV."""
    parser = argparse.ArgumentParser(prog=f"python3 -m csar.data.{name}", description=description)
    parser.add_argument("--kit", default="ihp-sg13g2")
    parser.add_argument("--workdir", type=Path, help="run folder, a new temporary folder when omitted")
    parser.add_argument("--output", type=Path, default=default_output)
    arguments = parser.parse_args(argv)

    try:
        kit = Kit(arguments.kit)
    except KitError as error:
        parser.exit(1, f"{name}: {error}\n")
    workdir = arguments.workdir or Path(tempfile.mkdtemp(prefix=name.removeprefix("make_") + "_"))

    rows = []
    for corner in CORNERS.values():
        rows += rows_of_corner(kit, corner, workdir / corner.name)

    text = "\n".join([header(arguments.kit), ",".join(columns)] + [",".join(row) for row in rows]) + "\n"
    arguments.output.write_text(text)
    print(f"wrote {len(rows)} rows, {len(text)} bytes to {arguments.output} (run folder {workdir})")


def main(argv=None):
    def corner_rows(kit, corner, folder):
        columns = run_corner(kit, corner, folder)
        return [row for device in DEVICES for length in LENGTHS_UM
                for row in rows_of(corner, device, length, columns, folder / "sweep.dat")]

    def header(kit):
        return (f"# generated by python3 -m csar.data.make_gmid from ngspice sweeps of {kit}, "
                f"W = {WIDTH_UM:g} um, Vds = vdd/2, Vsb = 0, pMOS as magnitudes; do not edit")

    generate(argv, "make_gmid", "Write the gm/Id table of the sg13_lv devices from ngspice sweeps.", GMID_TABLE,
             corner_rows, header, GMID_COLUMNS)


if __name__ == "__main__":
    sys.exit(main())
