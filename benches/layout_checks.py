import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("comparator", "bootstrap", "track_hold", "dac")
CHECKS = {"latchup": ("latchup_max_um", "latchup_areas"), "spacing": ("spacing_worst_um", "spacing_pairs")}


class CheckError(RuntimeError):
    pass


def klayout_python():
    """A Python with the klayout module: $PYTHON_EXE, else python3 from the PATH."""
    candidate = os.environ.get("PYTHON_EXE") or shutil.which("python3")
    if not candidate:
        raise CheckError("neither PYTHON_EXE nor python3 names a Python")
    probe = subprocess.run([candidate, "-c", "import klayout.db"], capture_output=True, text=True)
    if probe.returncode != 0:
        raise CheckError(f"{candidate} has no klayout module")
    return candidate


def run_check(python, check, gds):
    result = subprocess.run([python, "-m", f"csar.check.{check}", str(gds)], cwd=ROOT, capture_output=True,
                            text=True, env=dict(os.environ, PYTHONPATH=str(ROOT)))
    if result.returncode != 0:
        raise CheckError(f"{check} on {gds}: {(result.stderr or result.stdout).strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in CHECKS[check] if name not in figures]
    if missing:
        raise CheckError(f"{check} on {gds} printed no {', '.join(missing)}")
    return figures


def netlist_ports(path, cell):
    """Ports of the cell's subcircuit in the netlist that signoff extracted from the layout."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    match = re.search(rf"(?mi)^\.subckt\s+{cell}\s+(.*(?:\n\+.*)*)", text)
    if not match:
        raise CheckError(f"{path} has no subcircuit {cell}")
    return {port.lower() for port in match.group(1).replace("\n+", " ").split() if "=" not in port}


def layout_labels(gds, cell):
    import gdstk

    library = gdstk.read_gds(str(gds))
    top = [each for each in library.top_level() if each.name == cell]
    if not top:
        raise CheckError(f"{gds} has no top cell {cell}")
    return {label.text.lower() for label in top[0].labels}


def main(argv=None):
    argv = list(argv or [])
    if len(argv) != 1 or argv[0] not in CELLS:
        raise CheckError(f"give one cell of {', '.join(CELLS)}, got {argv}")
    cell = argv[0]
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise CheckError("environment lacks SIGNOFF_NETLIST, the extraction of the layout")
    gds = ROOT / "build/gds" / f"{cell}.gds"
    if not gds.is_file():
        raise CheckError(f"{gds} is missing; run make layouts")

    # the GDS checked here must be the layout that this run extracted
    ports, labels = netlist_ports(netlist, cell), layout_labels(gds, cell)
    if not ports <= labels:
        raise CheckError(f"ports {sorted(ports - labels)} of the extracted {cell} are not labelled in {gds}")

    python = klayout_python()
    for check, names in CHECKS.items():
        figures = run_check(python, check, gds)
        for name in names:
            print(f"{name} = {figures[name]:g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except CheckError as error:
        print(f"layout checks: {error}", file=sys.stderr)
        sys.exit(1)
