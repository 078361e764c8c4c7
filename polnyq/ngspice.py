"""ngspice in batch mode on one thread, and the kit's model library."""

import os
import shutil
import subprocess
from pathlib import Path

MODEL_LIB = "sky130A/libs.tech/combined/sky130.lib.spice"

# ngspice reads .spiceinit from the folder it starts in; OMP_NUM_THREADS does not change its thread count
SPICEINIT = "set num_threads=1\n"


def model_library(error):
    """Path of the kit's combined model library, which loads faster than libs.tech/ngspice's."""
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / MODEL_LIB).exists():
        raise error(f"no model library {MODEL_LIB} under PDK_ROOT={root!r}")
    return Path(root) / MODEL_LIB


def run(deck, folder, timeout, error):
    """Run the deck file in folder on one thread; the caller judges the exit code and the output."""
    if not shutil.which("ngspice"):
        raise error("ngspice is not on PATH")
    (Path(folder) / ".spiceinit").write_text(SPICEINIT)
    try:
        return subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder,
                              timeout=timeout)
    except subprocess.TimeoutExpired:
        raise error(f"ngspice did not finish {Path(deck).name} in {timeout:g} s") from None
