"""Transmission-gate switches of the integrator and its CMFB, sized from on-resistance sweeps of one finger."""

import concurrent.futures
import math
import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

from polnyq import ngspice
from polnyq.layout import rules
from polnyq.sizing.ota import DUMP_TAU_S, FINGER_UM, R_SWITCH_MAX
from polnyq.sizing.trace import Equation, Input, Result

LENGTH_UM = 0.5
PROCESS = "ss"
STEP_V = 0.05
MAX_FINGERS = 40
TIMEOUT_S = 120
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# The CMFB's capacitor must follow its refresh source through two switches in this share of a phase.
CMFB_SETTLE_SHARE = 0.25
CMFB_SETTLE = 5e-4

EQUATIONS = {
    "switch_window": Equation("switch_window", "v from min(vcmx - 2 cm_tol, vcm - vref/2 - cm_tol) to vcm + vref/2 + cm_tol"),
    "switch_finger": Equation("switch_finger", "r_f(v, T) = 1/gds of one 10 um finger, drain = source = v, ss, vdd_min"),
    "tgate": Equation("tgate", "R_on(v, T) = 1 / (N_n / r_n(v, T) + N_p / r_p(v, T))"),
    "tgate_fingers": Equation("tgate_fingers", "fewest N_n + N_p with max R_on over the window and T_min, 27 C, "
                                               "T_max <= R_max"),
    "dump_switch": Equation("dump_switch", "R_max = min(300 ohm, 0.41 ns / Cs)"),
    "sample_switch": Equation("sample_switch", "R_max = 300 ohm"),
    "cmfb_switch": Equation("cmfb_switch", "R_max = share T_phase / (2 C_cm ln(1 / 0.0005)), T_phase = 1 / fs"),
}


class SwitchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Sweep:
    temp_c: float
    volts: tuple
    nfet_ohm: tuple
    pfet_ohm: tuple


@dataclass(frozen=True)
class Gate:
    name: str
    limit_ohm: float
    nfet: int
    pfet: int
    worst_ohm: float
    worst_v: float
    worst_temp_c: float
    mid_ohm: float

    def record(self):
        return {"nfet_fingers": self.nfet, "pfet_fingers": self.pfet, "finger_w_um": FINGER_UM,
                "l_um": LENGTH_UM, "limit_ohm": round(self.limit_ohm, 1), "worst_ohm": round(self.worst_ohm, 1),
                "worst_v": round(self.worst_v, 3), "worst_temp_c": self.worst_temp_c,
                "mid_rail_ohm": round(self.mid_ohm, 1)}


def window(spec, vcmx):
    low = min(vcmx - 2 * spec.cm_tolerance, spec.vcm - spec.vref / 2 - spec.cm_tolerance)
    high = spec.vcm + spec.vref / 2 + spec.cm_tolerance
    count = math.floor((high - low) / STEP_V + 1e-9)
    return tuple(round(low + index * STEP_V, 6) for index in range(count + 1))


def deck(library, vdd, temp_c, volts):
    probes = [f"@m.x{side}.m{model}[gds]" for side, model in (("n", NFET), ("p", PFET))]
    return "\n".join([
        f"* on-resistance of one {FINGER_UM:g} um finger of each 3.3 V device",
        f".lib {library} {PROCESS}",
        f".option temp={temp_c:g}",
        f"vdd vdd 0 {vdd:g}",
        f"vin in 0 {volts[0]:g}",
        f"xn in vdd in 0 {NFET} w={FINGER_UM:g} l={LENGTH_UM:g}",
        f"xp in 0 in vdd {PFET} w={FINGER_UM:g} l={LENGTH_UM:g}",
        ".control",
        "save " + " ".join(probes),
        f"dc vin {volts[0]:g} {volts[-1] + STEP_V / 2:g} {STEP_V:g}",
        "set wr_singlescale",
        "wrdata gds.txt " + " ".join(probes),
        ".endc", ".end", ""])


def read_sweep(text, temp_c, volts):
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 or not all(re.fullmatch(NUMBER, field) for field in fields):
            raise SwitchError(f"gds sweep at {temp_c:g} C, line {number}: {line.strip()!r} is not three numbers")
        rows.append(tuple(float(field) for field in fields))
    if len(rows) != len(volts):
        raise SwitchError(f"gds sweep at {temp_c:g} C has {len(rows)} points, expected {len(volts)}")
    for (v, gn, gp), expected in zip(rows, volts):
        if abs(v - expected) > 1e-6:
            raise SwitchError(f"gds sweep at {temp_c:g} C: point at {v:g} V, expected {expected:g} V")
        if not (gn > 0 and gp > 0 and math.isfinite(gn) and math.isfinite(gp)):
            raise SwitchError(f"gds sweep at {temp_c:g} C: gds of {gn:g} and {gp:g} S at {v:g} V")
    return Sweep(temp_c, tuple(volts), tuple(1 / row[1] for row in rows), tuple(1 / row[2] for row in rows))


def run_sweep(library, vdd, temp_c, volts):
    with tempfile.TemporaryDirectory(prefix="polnyq_switch_") as folder:
        (Path(folder) / "deck.cir").write_text(deck(library, vdd, temp_c, volts))
        done = ngspice.run("deck.cir", folder, TIMEOUT_S, SwitchError)
        output = done.stdout + done.stderr
        path = Path(folder) / "gds.txt"
        if done.returncode != 0 or not path.exists():
            raise SwitchError(f"ngspice failed on the switch sweep at {temp_c:g} C (exit {done.returncode}):\n"
                              + "\n".join(output.strip().splitlines()[-6:]))
        return read_sweep(path.read_text(), temp_c, volts)


def sweeps(spec, vcmx):
    volts = window(spec, vcmx)
    library = ngspice.model_library(SwitchError)
    temps = sorted({spec.temp_min, 27.0, spec.temp_max})
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(run_sweep, library, spec.vdd_min, temp, volts) for temp in temps]
        return tuple(run.result() for run in runs)


def on_resistance(sweep, nfet, pfet):
    return [1 / (nfet / rn + pfet / rp) for rn, rp in zip(sweep.nfet_ohm, sweep.pfet_ohm)]


def worst(found, nfet, pfet):
    """Largest on-resistance over the window and the temperatures, with where it lies."""
    best = None
    for sweep in found:
        for volts, ohm in zip(sweep.volts, on_resistance(sweep, nfet, pfet)):
            if best is None or ohm > best[0]:
                best = (ohm, volts, sweep.temp_c)
    return best


def mid_rail(found, nfet, pfet, vdd):
    """Largest on-resistance at vdd/2 over the temperatures, the point that the specification names."""
    values = []
    for sweep in found:
        index = min(range(len(sweep.volts)), key=lambda k: abs(sweep.volts[k] - vdd / 2))
        if abs(sweep.volts[index] - vdd / 2) > STEP_V / 2:
            raise SwitchError(f"the window {sweep.volts[0]:g} to {sweep.volts[-1]:g} V misses mid-rail")
        values.append(on_resistance(sweep, nfet, pfet)[index])
    return max(values)


def fingers(found, limit, name, vdd):
    """Fewest fingers in all that hold the limit; more conductance breaks a tie."""
    choice = None
    for total in range(2, 2 * MAX_FINGERS + 1):
        for nfet in range(1, min(total, MAX_FINGERS + 1)):
            pfet = total - nfet
            if pfet > MAX_FINGERS:
                continue
            ohm, volts, temp = worst(found, nfet, pfet)
            if ohm <= limit and (choice is None or ohm < choice.worst_ohm):
                choice = Gate(name, limit, nfet, pfet, ohm, volts, temp, mid_rail(found, nfet, pfet, vdd))
        if choice is not None:
            return choice
    raise SwitchError(f"switch {name}: no gate of up to {MAX_FINGERS} fingers a device holds {limit:g} ohm")


@dataclass(frozen=True)
class SwitchSizing:
    gates: dict
    sweeps: tuple
    results: tuple

    def record(self):
        return {name: gate.record() for name, gate in self.gates.items()}


def limits(spec, cs, ccm):
    phase = 1 / spec.fs
    return {
        "dump": (min(R_SWITCH_MAX, DUMP_TAU_S / cs), "dump_switch", (Input("Cs", cs, "F"),)),
        "sample": (R_SWITCH_MAX, "sample_switch", ()),
        "cmfb": (CMFB_SETTLE_SHARE * phase / (2 * ccm * math.log(1 / CMFB_SETTLE)), "cmfb_switch",
                 (Input("C_cm", ccm, "F"), Input("T_phase", phase, "s"))),
    }


def size(spec, vcmx, cs, ccm, found=None):
    """Gates for the dump path, the sampling side and the CMFB from sweeps at ss, vdd_min, over temperature."""
    found = found or sweeps(spec, vcmx)
    gates, results = {}, []
    volts = found[0].volts
    results.append(Result("window", "switch signal window", volts[-1] - volts[0], "V", EQUATIONS["switch_window"],
                          (Input("from", volts[0], "V"), Input("to", volts[-1], "V"))))
    for name, (limit, equation, inputs) in limits(spec, cs, ccm).items():
        results.append(Result(f"r_max_{name}", f"{name} switch, most on-resistance", limit, "ohm",
                              EQUATIONS[equation], inputs))
        gate = fingers(found, limit, name, spec.vdd_min)
        gates[name] = gate
        for kind, count in (("nfet", gate.nfet), ("pfet", gate.pfet)):
            results.append(Result(f"{kind}_{name}", f"{name} switch, {kind} fingers", count, "",
                                  EQUATIONS["tgate_fingers"], (Input("W_f", FINGER_UM * 1e-6, "m"),
                                                                Input("L", LENGTH_UM * 1e-6, "m"))))
        results.append(Result(f"r_on_{name}", f"{name} switch, worst on-resistance ({gate.worst_v:g} V, "
                                              f"{gate.worst_temp_c:g} C)", gate.worst_ohm, "ohm",
                              EQUATIONS["tgate"], (Input("N_n", gate.nfet), Input("N_p", gate.pfet))))
        results.append(Result(f"r_mid_{name}", f"{name} switch at mid-rail, worst over T", gate.mid_ohm, "ohm",
                              EQUATIONS["tgate"], (Input("v", spec.vdd_min / 2, "V"),)))
    if rules.grid_nm(LENGTH_UM) is None:
        raise SwitchError(f"switch length {LENGTH_UM} um is off the kit's grid")
    return SwitchSizing(gates=gates, sweeps=tuple(found), results=tuple(results))
