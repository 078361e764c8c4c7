"""Pump current and third-order passive loop filter of the charge-pump PLL."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, fsolve

from polnyq import passives
from polnyq.sizing.trace import Equation, Input, Result

GRID_UM = 0.005
SHORTEST_RESISTOR_UM = 1.0
SWEEP_HZ = (1e3, 1e9)

EQUATIONS = {
    "kvco": Equation("VCO gain", "Kvco = (f_high - f_low) / (v_high - v_low)"),
    "vctl": Equation("lock point", "vctl = v_low + (N fref - f_low) / Kvco"),
    "loss": Equation("sampling loss", "phi_s = wc T_ref / 2, wc = 2 pi fc"),
    "target": Equation("continuous margin", "PM_c = PM + phi_s"),
    "b": Equation("second-order ratio", "b = C1 / C2 = 2 sin(PM_c) / (1 - sin(PM_c))"),
    "total2": Equation("second-order total", "C_total = Icp Kvco sqrt(b + 1) / (N wc^2)"),
    "tau3": Equation("third pole", "R3 C3 = 1 / (k3 wc)"),
    "solve": Equation("third-order solve",
                      "|L(j wc)| = 1, 180 + arg L(j wc) = PM_c, d arg L / d w = 0 at wc, "
                      "L = Icp/(2 pi) Z(s) 2 pi Kvco / (s N), C3 = r3 C2"),
    "search": Equation("pump search", "largest Icp = start - k step >= floor with C1 + C2 + C3 <= C_max"),
    "units": Equation("MIM units", "n = round(C / C_unit), C_unit of a side s square at tt"),
    "length": Equation("resistor length", "l: R(w, l) = R on the 5 nm grid, at tt"),
}


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Filter:
    c1: float
    c2: float
    c3: float
    r1: float
    r3: float

    @property
    def total(self):
        return self.c1 + self.c2 + self.c3


@dataclass(frozen=True)
class Figures:
    crossover: float
    margin: float
    sampled: float


@dataclass(frozen=True)
class Design:
    icp: float
    ideal: Filter
    units: dict
    lengths_um: dict
    nominal: Filter
    candidates: tuple
    results: tuple


def impedance(s, values):
    """Transimpedance from the pump current to vctl."""
    admittance = s * values.c1 / (1 + s * values.r1 * values.c1) + s * values.c2
    if values.c3 > 0:
        admittance = admittance + s * values.c3 / (1 + s * values.r3 * values.c3)
        return 1 / (admittance * (1 + s * values.r3 * values.c3))
    return 1 / admittance


def loop_gain(frequency, icp, kvco, divider, values):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return icp / (2 * math.pi) * impedance(s, values) * 2 * math.pi * kvco / (s * divider)


def figures(icp, kvco, divider, fref, values):
    """Crossover, continuous margin and sampled margin (continuous less wc T_ref / 2)."""
    grid = np.logspace(math.log10(SWEEP_HZ[0]), math.log10(SWEEP_HZ[1]), 601)
    magnitude = np.log(np.abs(loop_gain(grid, icp, kvco, divider, values)))
    crossings = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if len(crossings) != 1 or magnitude[0] <= 0:
        raise SizingError(f"the loop gain crosses unity {len(crossings)} times from "
                          f"{SWEEP_HZ[0]:g} Hz to {SWEEP_HZ[1]:g} Hz")
    low, high = grid[crossings[0]], grid[crossings[0] + 1]
    crossover = brentq(lambda f: math.log(abs(loop_gain(f, icp, kvco, divider, values))), low, high, xtol=1e-6)
    margin = 180 + math.degrees(np.angle(loop_gain(crossover, icp, kvco, divider, values)))
    sampled = margin - math.degrees(math.pi * crossover / fref)
    return Figures(crossover, margin, sampled)


def continuous_target(spec):
    wc = 2 * math.pi * spec.crossover
    return spec.phase_margin + math.degrees(wc / (2 * spec.fref))


def second_order(spec, icp):
    """Plan's second-order filter at the continuous target: C1, C2 and R1."""
    wc = 2 * math.pi * spec.crossover
    angle = math.radians(continuous_target(spec))
    b = 2 * math.sin(angle) / (1 - math.sin(angle))
    total = icp * spec.kvco * math.sqrt(b + 1) / (spec.divider * wc ** 2)
    c1 = total * b / (b + 1)
    return b, total, Filter(c1=c1, c2=total / (b + 1), c3=0.0, r1=math.sqrt(b + 1) / (wc * c1), r3=0.0)


def solve(spec, icp):
    """Third-order filter, C3 included, with the phase peak at the crossover."""
    wc = 2 * math.pi * spec.crossover
    target = continuous_target(spec)
    tau3 = 1 / (spec.third_pole * wc)
    _, _, start = second_order(spec, icp)

    def filter_of(x):
        c1, c2, r1 = (float(value) for value in np.exp(x))
        c3 = spec.c3_ratio * c2
        return Filter(c1=c1, c2=c2, c3=c3, r1=r1, r3=tau3 / c3 if c3 > 0 else 0.0)

    def phase(values, omega):
        return math.degrees(np.angle(loop_gain(omega / (2 * math.pi), icp, spec.kvco, spec.divider, values)))

    def equations(x):
        values = filter_of(x)
        gain = loop_gain(spec.crossover, icp, spec.kvco, spec.divider, values)
        step = 1e-4
        slope = (phase(values, wc * (1 + step)) - phase(values, wc * (1 - step))) / (2 * step)
        return [math.log(abs(gain)), (180 + math.degrees(np.angle(gain)) - target) / 10, slope / 10]

    x, _, status, message = fsolve(equations, np.log([start.c1, start.c2, start.r1]), xtol=1e-12,
                                   full_output=True)
    residual = max(abs(value) for value in equations(x))
    if status != 1 or residual > 1e-7:
        raise SizingError(f"the third-order filter at {icp * 1e6:g} uA has no solution ({message.strip()})")
    return filter_of(x)


def resistor_length(table, width_um, resistance):
    """Length on the grid that gives this resistance at tt; R is linear in l at a fixed width."""
    short, long = passives.LENGTHS_UM
    r_short = passives.resistance(table, "tt", width_um, short)
    r_long = passives.resistance(table, "tt", width_um, long)
    length = short + (resistance - r_short) * (long - short) / (r_long - r_short)
    return round(length / GRID_UM) * GRID_UM


def realise(spec, table, ideal):
    """Whole MIM units and grid lengths, and the problems that keep them from being drawn."""
    units, problems = {}, []
    for name in ("c1", "c2", "c3"):
        value = getattr(ideal, name)
        unit = passives.capacitance(table, "tt", spec.units_um[name])
        units[name] = max(1, round(value / unit))
        if value < unit:
            problems.append(f"{name.upper()} needs {value * 1e15:.1f} fF, under one {spec.units_um[name]:g} um "
                            f"MIM unit of {unit * 1e15:.1f} fF")
    lengths = {}
    for name in ("r1", "r3"):
        value = getattr(ideal, name)
        lengths[name] = resistor_length(table, spec.resistor_width_um, value)
        if lengths[name] > spec.resistor_max_length_um:
            problems.append(f"{name.upper()} of {value / 1e3:.1f} kohm needs {lengths[name]:.1f} um of "
                            f"{spec.resistor_width_um:g} um xhigh_po, over filter.resistor_max_length of "
                            f"{spec.resistor_max_length_um:g} um")
        elif lengths[name] < SHORTEST_RESISTOR_UM:
            problems.append(f"{name.upper()} of {value:.0f} ohm needs {lengths[name]:.3f} um of xhigh_po, "
                            f"under {SHORTEST_RESISTOR_UM:g} um")
    return units, lengths, problems


def at_corner(spec, table, units, lengths, corner):
    """Filter values of the drawn devices at a corner's R and C skew and temperature."""
    values = {name: count * passives.capacitance(table, corner, spec.units_um[name]) for name, count in units.items()}
    for name, length in lengths.items():
        values[name] = passives.resistance(table, corner, spec.resistor_width_um, length)
    return Filter(**values)


def size(spec, table):
    """The largest pump current whose drawn filter fits the capacitance budget."""
    candidates = []
    steps = int(math.floor((spec.pump_start - spec.pump_floor) / spec.pump_step + 1e-9))
    for k in range(steps + 1):
        icp = spec.pump_start - k * spec.pump_step
        ideal = solve(spec, icp)
        units, lengths, problems = realise(spec, table, ideal)
        total = sum(count * passives.capacitance(table, "tt", spec.units_um[name]) for name, count in units.items())
        candidates.append((icp, total))
        if total <= spec.capacitance_max * (1 + 1e-9):
            if problems:
                raise SizingError(f"at {icp * 1e6:g} uA, the largest pump current within "
                                  f"{spec.capacitance_max * 1e12:g} pF: " + "; ".join(problems))
            nominal = at_corner(spec, table, units, lengths, "tt")
            return Design(icp=icp, ideal=ideal, units=units, lengths_um=lengths, nominal=nominal,
                          candidates=tuple(candidates), results=tuple(trace(spec, table, icp, ideal, units, lengths,
                                                                             nominal)))
    raise SizingError(f"no pump current from {spec.pump_start * 1e6:g} uA down to the floor of "
                      f"{spec.pump_floor * 1e6:g} uA keeps the filter within {spec.capacitance_max * 1e12:g} pF: "
                      f"at {candidates[-1][0] * 1e6:g} uA it holds {candidates[-1][1] * 1e12:.2f} pF")


def trace(spec, table, icp, ideal, units, lengths, nominal):
    wc = 2 * math.pi * spec.crossover
    loss = math.degrees(wc / (2 * spec.fref))
    b, total, _ = second_order(spec, icp)
    (v_low, f_low), (v_high, f_high) = spec.vco
    results = [
        Result("Kvco", "VCO gain", spec.kvco, "Hz/V", EQUATIONS["kvco"],
               (Input("f_high", f_high, "Hz"), Input("f_low", f_low, "Hz"), Input("v_high", v_high, "V"),
                Input("v_low", v_low, "V"))),
        Result("vctl", "lock point", spec.vctl_lock, "V", EQUATIONS["vctl"],
               (Input("N", spec.divider), Input("fref", spec.fref, "Hz"), Input("Kvco", spec.kvco, "Hz/V"))),
        Result("phi_s", "sampling loss", loss, "deg", EQUATIONS["loss"],
               (Input("fc", spec.crossover, "Hz"), Input("T_ref", 1 / spec.fref, "s"))),
        Result("PM_c", "continuous margin", continuous_target(spec), "deg", EQUATIONS["target"],
               (Input("PM", spec.phase_margin, "deg"), Input("phi_s", loss, "deg"))),
        Result("Icp", "pump current", icp, "A", EQUATIONS["search"],
               (Input("start", spec.pump_start, "A"), Input("step", spec.pump_step, "A"),
                Input("C_max", spec.capacitance_max, "F"))),
        Result("b", "second-order C1/C2", b, "", EQUATIONS["b"], (Input("PM_c", continuous_target(spec), "deg"),)),
        Result("C_total2", "second-order total", total, "F", EQUATIONS["total2"],
               (Input("Icp", icp, "A"), Input("Kvco", spec.kvco, "Hz/V"), Input("N", spec.divider),
                Input("wc", wc, "rad/s"))),
        Result("tau3", "R3 C3", 1 / (spec.third_pole * wc), "s", EQUATIONS["tau3"],
               (Input("k3", spec.third_pole), Input("wc", wc, "rad/s"))),
    ]
    for name, unit in (("c1", "F"), ("c2", "F"), ("c3", "F"), ("r1", "ohm"), ("r3", "ohm")):
        results.append(Result(f"{name.upper()}_ideal", f"{name.upper()} solved", getattr(ideal, name), unit,
                              EQUATIONS["solve"], (Input("Icp", icp, "A"), Input("PM_c", continuous_target(spec), "deg"),
                                                   Input("r3", spec.c3_ratio))))
    for name in ("c1", "c2", "c3"):
        side = spec.units_um[name]
        results.append(Result(f"n_{name}", f"{name.upper()} units", units[name], "", EQUATIONS["units"],
                              (Input(name.upper(), getattr(ideal, name), "F"), Input("s", side * 1e-6, "m"),
                               Input("C_unit", passives.capacitance(table, "tt", side), "F"))))
        results.append(Result(name.upper(), f"{name.upper()} drawn", getattr(nominal, name), "F", EQUATIONS["units"],
                              (Input("n", units[name]), Input("s", side * 1e-6, "m"))))
    for name in ("r1", "r3"):
        results.append(Result(f"l_{name}", f"{name.upper()} length", lengths[name] * 1e-6, "m", EQUATIONS["length"],
                              (Input(name.upper(), getattr(ideal, name), "ohm"),
                               Input("w", spec.resistor_width_um * 1e-6, "m"))))
        results.append(Result(name.upper(), f"{name.upper()} drawn", getattr(nominal, name), "ohm",
                              EQUATIONS["length"], (Input("l", lengths[name] * 1e-6, "m"),)))
    results.append(Result("C_total", "filter capacitance", nominal.total, "F", EQUATIONS["units"],
                          (Input("C_max", spec.capacitance_max, "F"),)))
    return results


def corner_figures(spec, table, design, corners):
    """Crossover and both margins of the drawn filter at every corner."""
    rows = []
    for corner in corners:
        values = at_corner(spec, table, design.units, design.lengths_um, corner)
        rows.append((corner, values, figures(design.icp, spec.kvco, spec.divider, spec.fref, values)))
    return rows


def misses(spec, rows):
    found = []
    for corner, _, result in rows:
        if not spec.crossover_min <= result.crossover <= spec.crossover_max:
            found.append(f"crossover of {result.crossover / 1e3:.1f} kHz at {corner} lies outside "
                         f"{spec.crossover_min / 1e3:g} to {spec.crossover_max / 1e3:g} kHz")
        if result.sampled < spec.margin_min:
            found.append(f"sampled margin of {result.sampled:.1f} degrees at {corner} is under "
                         f"{spec.margin_min:g} degrees")
    return found

