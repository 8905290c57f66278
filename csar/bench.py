import os
import re
import subprocess
from pathlib import Path

OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class BenchError(RuntimeError):
    pass


def write_spiceinit(folder):
    """A .spiceinit that loads the kit's compiled models and keeps ngspice on one thread."""
    osdi = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    for model in OSDI_MODELS:
        if not (osdi / model).is_file():
            raise BenchError(f"missing model library {osdi / model}")
    lines = ["set num_threads=1", "set ngbehavior=hsa"] + [f"osdi '{osdi / model}'" for model in OSDI_MODELS]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(folder, name, deck):
    """Run a deck in folder with ngspice, keep its output beside it, and refuse a run that reports an error."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?im)^\s*error|simulation\(s\) aborted|timestep too small",
                                           result.stdout + result.stderr):
        raise BenchError(f"ngspice failed on {name}.sp, see {name}.out")
    return result.stdout
