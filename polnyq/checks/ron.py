"""On-resistance of a switch cell's netlist over the signal window, at ss and vdd_min, against its limit."""

import math
import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

from polnyq import ngspice
from polnyq.sizing import switches

PROCESS = "ss"
DELTA_V = 1e-3
TIMEOUT_S = 120
PORTS = ("a", "b", "on", "onb", "vdd", "vss")


class OnResistanceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    ohm: float
    volts: float
    temp_c: float


def window(low, high, step=switches.STEP_V):
    count = math.floor((high - low) / step + 1e-9)
    if count < 0:
        raise OnResistanceError(f"the window {low:g} to {high:g} V is empty")
    return tuple(round(low + index * step, 6) for index in range(count + 1))


def deck(library, netlist, cell, vdd, temp_c, volts):
    """Both ends of the switch at each window voltage, held DELTA_V apart, gates fully on."""
    step = (volts[-1] - volts[0]) / (len(volts) - 1) if len(volts) > 1 else switches.STEP_V
    return "\n".join([
        f"* on-resistance of {cell} at {temp_c:g} C",
        f".lib {library} {PROCESS}",
        f".option temp={temp_c:g}",
        f".include {Path(netlist).resolve()}",
        f"vdd vdd 0 {vdd:g}",
        "vss vss 0 0",
        f"von on 0 {vdd:g}",
        "vonb onb 0 0",
        f"vin mid 0 {volts[0]:g}",
        f"vplus a mid {DELTA_V / 2:g}",
        f"vminus mid b {DELTA_V / 2:g}",
        f"x1 {' '.join(PORTS)} {cell}",
        ".control",
        f"dc vin {volts[0]:g} {volts[-1] + step / 2:g} {step:g}",
        "set wr_singlescale",
        "wrdata ron.txt i(vplus)",
        ".endc", ".end", ""])


def read(text, temp_c, volts):
    """Points of one sweep; the current must flow from a to b at every point."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or not all(re.fullmatch(switches.NUMBER, field) for field in fields):
            raise OnResistanceError(f"sweep at {temp_c:g} C, line {number}: {line.strip()!r} is not two numbers")
        rows.append((float(fields[0]), float(fields[1])))
    if len(rows) != len(volts):
        raise OnResistanceError(f"sweep at {temp_c:g} C has {len(rows)} points, expected {len(volts)}")
    found = []
    for (v, current), expected in zip(rows, volts):
        if abs(v - expected) > 1e-6:
            raise OnResistanceError(f"sweep at {temp_c:g} C: point at {v:g} V, expected {expected:g} V")
        # ngspice counts a source's current from its + node through the source, so -i(vplus) leaves a
        if not (math.isfinite(current) and -current > 0):
            raise OnResistanceError(f"sweep at {temp_c:g} C: {-current:g} A from a to b at {v:g} V")
        found.append(Point(DELTA_V / -current, v, temp_c))
    return found


def sweep(netlist, cell, vdd, temp_c, volts):
    if not Path(netlist).is_file():
        raise OnResistanceError(f"no netlist {netlist}")
    if not re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s", Path(netlist).read_text()):
        raise OnResistanceError(f"{netlist} holds no subcircuit {cell}")
    library = ngspice.model_library(OnResistanceError)
    with tempfile.TemporaryDirectory(prefix="polnyq_ron_") as folder:
        (Path(folder) / "deck.cir").write_text(deck(library, netlist, cell, vdd, temp_c, volts))
        done = ngspice.run("deck.cir", folder, TIMEOUT_S, OnResistanceError)
        path = Path(folder) / "ron.txt"
        if done.returncode != 0 or not path.exists():
            output = (done.stdout + done.stderr).strip().splitlines()
            raise OnResistanceError(f"ngspice failed on {cell} at {temp_c:g} C (exit {done.returncode}):\n"
                                    + "\n".join(output[-6:]))
        return read(path.read_text(), temp_c, volts)


def worst(points):
    """The point of most on-resistance; the first found keeps a tie."""
    if not points:
        raise OnResistanceError("no on-resistance points to judge")
    best = points[0]
    for point in points[1:]:
        if point.ohm > best.ohm:
            best = point
    return best


def measure(netlist, cell, vdd, temps, low, high):
    volts = window(low, high)
    points = []
    for temp_c in temps:
        points += sweep(netlist, cell, vdd, temp_c, volts)
    return worst(points)


def judge(point, limit_ohm):
    """Pass when the worst on-resistance holds the limit; an unusable limit fails."""
    if not (isinstance(limit_ohm, (int, float)) and math.isfinite(limit_ohm) and limit_ohm > 0):
        raise OnResistanceError(f"limit {limit_ohm!r} ohm is not a positive number")
    return point.ohm <= limit_ohm
