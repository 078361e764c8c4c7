"""The PLL's sign-off corners with their R and C skews, and the kit's model files for each."""

from dataclasses import dataclass
from pathlib import Path

from polnyq import ngspice
from polnyq.spec import read_toml

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "pll.limits.toml"
MODELS = "sky130A/libs.tech/combined/continuous"
SKEWS = {None: "nom", "high": "high", "low": "low"}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class PassiveError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str | None = None
    cap: str | None = None


def corners(path=LIMITS):
    """Sign-off corners of a limits file, in its order."""
    path = Path(path)
    data = read_toml(path, PassiveError, "limits file")
    found = {}
    for number, entry in enumerate(data.get("corner", []), 1):
        try:
            corner = Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res"), entry.get("cap"))
        except (KeyError, TypeError, ValueError):
            raise PassiveError(f"{path}: corner entry {number} needs name, process, vdd and temp") from None
        if corner.process not in PROCESSES:
            raise PassiveError(f"{path}: corner {corner.name} has unknown process {corner.process!r}")
        for kind in ("res", "cap"):
            if getattr(corner, kind) not in SKEWS:
                raise PassiveError(f"{path}: corner {corner.name} has {kind} = {getattr(corner, kind)!r}, "
                                   f"not high or low")
        found[corner.name] = corner
    if not found:
        raise PassiveError(f"{path}: no [[corner]] entries")
    return found


def header(corner):
    """Model lines for a corner, with the process, resistor and capacitor skews taken apart as signoff does."""
    library = ngspice.model_library(PassiveError)
    folder = library.parent / "continuous"
    if not folder.is_dir():
        raise PassiveError(f"no {MODELS} beside {library}")
    lines = [f"* {corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, "
             f"res {SKEWS[corner.res]}, cap {SKEWS[corner.cap]}"]
    lines += [f".param {name}={value}" for name, value in
              (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1),
               ("mismatch_factor", 1))]
    files = [f"parameters_fet_{corner.process}.spice", f"parameters_res_{SKEWS[corner.res]}.spice",
             f"parameters_cap_{SKEWS[corner.cap]}.spice", "models_global.spice", "models_fet.spice",
             "models_resistors.spice", "models_capacitors.spice"]
    for name in files:
        if not (folder / name).is_file():
            raise PassiveError(f"no model file {folder / name}")
        lines.append(f".include {folder / name}")
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return lines
