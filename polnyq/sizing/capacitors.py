"""Sampling capacitors from kT/C at the hottest temperature, feedback capacitors from the built a1."""

import math
from dataclasses import dataclass

from scipy.optimize import brentq

from polnyq.layout.rules import mim_capacitance
from polnyq.sizing.trace import Equation, Input, Result

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

EQUATIONS = {equation.name: equation for equation in (
    Equation("kelvin", "T = temp_max + 273.15 K"),
    Equation("white_target", "v_white = sqrt(v_inband^2 - v_flicker^2) / (1 + scatter_margin)"),
    Equation("cs_from_white", "Cs is the smallest root of white_noise(Cs) = v_white with CFB = Cs / a1_built"),
    Equation("mim_unit", "C_unit = 2 fF/um^2 (W + 0.15 um)(L + 0.15 um)"),
    Equation("whole_units", "n_Cs = ceil(Cs / C_unit)"),
    Equation("even_units", "n_C1 = n_C2 = 2 ceil(n_Cs / 2)"),
    Equation("feedback_units", "n_CFB = 2 round(n_C1 / (2 a1_built))"),
    Equation("built", "C = n C_unit"),
    Equation("coefficient", "a1 = n_C1 / n_CFB"),
    Equation("beta", "beta = CFB / (CFB + Cs + Cp)"),
    Equation("cl_eff", "CL_eff = CL + C_cm + CFB (1 - beta)"),
    Equation("white_noise", "v_white = sqrt((4 k T / Cs) (1 + gamma_nf beta Cs / (2 CL_eff)) / OSR)"),
    Equation("ktc", "v_ktc = sqrt(k T / Cs)"),
    Equation("inband", "v_band = sqrt(v_white^2 + v_flicker^2)"),
    Equation("noise_factor_limit", "gamma_nf_max = (v_white^2 OSR Cs / (4 k T) - 1) 2 CL_eff / (beta Cs)"),
)}

# Cs search range, in F
SEARCH_LOW = 1e-15
SEARCH_HIGH = 1e-8
SEARCH_POINTS = 600


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Sizing:
    results: tuple
    units: dict
    spec_units: dict
    capacitance: dict

    def result(self, name):
        for result in self.results:
            if result.name == name:
                return result
        raise KeyError(name)

    def value(self, name):
        return self.result(name).value


def kelvin(celsius):
    return celsius + ZERO_CELSIUS


def network(cs, cfb, cp, cl):
    """Feedback factor and effective load of one side in the integration phase."""
    beta = cfb / (cfb + cs + cp)
    return beta, cl + cfb * (1 - beta)


def load(spec):
    """Capacitance on each output besides CFB: the next stage and the CMFB."""
    return spec.cl + spec.ccm


def white_noise(cs, cfb, temperature_k, spec, gamma_nf):
    """In-band white noise, input-referred and differential, in V rms."""
    beta, cl_eff = network(cs, cfb, spec.cp, load(spec))
    power = (4 * BOLTZMANN * temperature_k / cs) * (1 + gamma_nf * beta * cs / (2 * cl_eff)) / spec.osr
    return math.sqrt(power)


def noise_factor_limit(cs, cfb, temperature_k, spec, target):
    """The largest gamma n_f at which Cs and CFB still hold the white target."""
    beta, cl_eff = network(cs, cfb, spec.cp, load(spec))
    headroom = target ** 2 * spec.osr * cs / (4 * BOLTZMANN * temperature_k) - 1
    return headroom * 2 * cl_eff / (beta * cs)


def sampling_capacitance(spec, temperature_k, gamma_nf, target):
    """Smallest Cs whose white noise meets the target, with CFB = Cs / a1_built."""
    def excess(cs):
        return white_noise(cs, cs / spec.a1_built, temperature_k, spec, gamma_nf) / target - 1

    # first crossing on a log grid, then a root in that interval
    previous = SEARCH_LOW
    if excess(previous) <= 0:
        raise SizingError(f"{spec.path}: a Cs of {SEARCH_LOW:g} F already meets the white target; "
                          "the noise budget is not credible")
    for step in range(1, SEARCH_POINTS + 1):
        cs = SEARCH_LOW * (SEARCH_HIGH / SEARCH_LOW) ** (step / SEARCH_POINTS)
        if excess(cs) <= 0:
            return brentq(lambda ratio: excess(ratio * previous), 1.0, cs / previous, xtol=1e-12,
                          rtol=1e-12) * previous
        previous = cs
    raise SizingError(f"{spec.path}: no Cs up to {SEARCH_HIGH:g} F meets the white target of "
                      f"{target * 1e6:g} uV with gamma_nf = {gamma_nf:g}")


def whole_units(capacitance, unit):
    """Fewest whole units that reach the capacitance; a hair over a whole count is not another unit."""
    count = capacitance / unit
    nearest = round(count)
    if abs(count - nearest) <= 1e-9 * max(nearest, 1):
        return max(int(nearest), 1)
    return max(math.ceil(count), 1)


def even_units(count):
    return 2 * math.ceil(count / 2)


def feedback_units(sampling_units, a1):
    count = 2 * round(sampling_units / (2 * a1))
    if count < 2:
        raise SizingError(f"a1_built = {a1:g} leaves CFB under two units for {sampling_units} units of Cs")
    return count


def size(spec, gamma_nf, v_flicker):
    """Cs and CFB for the white target that the in-band row leaves beside the OTA's flicker."""
    temperature = kelvin(spec.temp_max)
    unit = mim_capacitance(spec.unit_w_um, spec.unit_l_um)
    results = []

    def add(name, quantity, value, unit_text, equation, *inputs):
        results.append(Result(name, quantity, value, unit_text, EQUATIONS[equation], tuple(inputs)))
        return value

    # budget
    add("temperature", "T, hottest", temperature, "K", "kelvin", Input("temp_max", spec.temp_max, "C"))
    if not v_flicker < spec.noise_inband:
        raise SizingError(f"{spec.path}: the OTA's flicker noise of {v_flicker * 1e6:.3g} uV leaves nothing "
                          f"of noise.inband = {spec.noise_inband * 1e6:g} uV")
    target = add("v_white_target", "white target", white_target(spec.noise_inband, v_flicker, spec.scatter_margin),
                 "V", "white_target", Input("v_inband", spec.noise_inband, "V"), Input("v_flicker", v_flicker, "V"),
                 Input("scatter_margin", spec.scatter_margin))

    # sampling capacitor
    cs = add("cs", "Cs for the white target", sampling_capacitance(spec, temperature, gamma_nf, target), "F",
             "cs_from_white", Input("v_white", target, "V"), Input("T", temperature, "K"), Input("OSR", spec.osr),
             Input("gamma_nf", gamma_nf), Input("CL", spec.cl, "F"), Input("C_cm", spec.ccm, "F"),
             Input("Cp", spec.cp, "F"), Input("a1_built", spec.a1_built))
    add("c_unit", "MIM unit", unit, "F", "mim_unit", Input("W", spec.unit_w_um * 1e-6, "m"),
        Input("L", spec.unit_l_um * 1e-6, "m"))
    whole = add("cs_units", "Cs units, whole", whole_units(cs, unit), "", "whole_units", Input("Cs", cs, "F"),
                Input("C_unit", unit, "F"))
    c1_units = add("c1_units", "C1 and C2 units", even_units(whole), "", "even_units", Input("n_Cs", whole))
    cfb_units = add("cfb_units", "CFB units", feedback_units(c1_units, spec.a1_built), "", "feedback_units",
                    Input("n_C1", c1_units), Input("a1_built", spec.a1_built))

    # as built from the sized counts, then from the spec's counts
    built = {}
    for label, counts in (("sized", {"c1": c1_units, "cfb": cfb_units}), ("spec", spec.units)):
        suffix = "" if label == "sized" else "_spec"
        tag = "sized" if label == "sized" else "spec's"
        sampling = add(f"cs_built{suffix}", f"Cs, {tag} {counts['c1']} units", counts["c1"] * unit, "F", "built",
                       Input("n", counts["c1"]), Input("C_unit", unit, "F"))
        feedback = add(f"cfb_built{suffix}", f"CFB, {tag} {counts['cfb']} units", counts["cfb"] * unit, "F",
                       "built", Input("n", counts["cfb"]), Input("C_unit", unit, "F"))
        add(f"a1{suffix}", f"a1, {tag} counts", counts["c1"] / counts["cfb"], "", "coefficient",
            Input("n_C1", counts["c1"]), Input("n_CFB", counts["cfb"]))
        beta, cl_eff = network(sampling, feedback, spec.cp, load(spec))
        add(f"beta{suffix}", f"beta, {tag} counts", beta, "", "beta", Input("CFB", feedback, "F"),
            Input("Cs", sampling, "F"), Input("Cp", spec.cp, "F"))
        add(f"cl_eff{suffix}", f"CL_eff, {tag} counts", cl_eff, "F", "cl_eff", Input("CL", spec.cl, "F"),
            Input("C_cm", spec.ccm, "F"), Input("CFB", feedback, "F"), Input("beta", beta))
        white = add(f"v_white{suffix}", f"white noise, {tag} counts",
                    white_noise(sampling, feedback, temperature, spec, gamma_nf), "V", "white_noise",
                    Input("T", temperature, "K"), Input("Cs", sampling, "F"), Input("OSR", spec.osr),
                    Input("gamma_nf", gamma_nf), Input("beta", beta), Input("CL_eff", cl_eff, "F"))
        add(f"v_ktc{suffix}", f"kT/C of one Cs, {tag} counts", math.sqrt(BOLTZMANN * temperature / sampling), "V",
            "ktc", Input("T", temperature, "K"), Input("Cs", sampling, "F"))
        add(f"v_band{suffix}", f"in-band noise, {tag} counts", math.hypot(white, v_flicker), "V", "inband",
            Input("v_white", white, "V"), Input("v_flicker", v_flicker, "V"))
        add(f"gamma_nf_max{suffix}", f"largest gamma_nf, {tag} counts",
            noise_factor_limit(sampling, feedback, temperature, spec, target), "", "noise_factor_limit",
            Input("v_white", target, "V"), Input("OSR", spec.osr), Input("Cs", sampling, "F"),
            Input("T", temperature, "K"), Input("CL_eff", cl_eff, "F"), Input("beta", beta))
        built[label] = {"cs": sampling, "cfb": feedback}

    units = {"c1": c1_units, "c2": c1_units, "cfb": cfb_units}
    return Sizing(results=tuple(results), units=units, spec_units=dict(spec.units), capacitance=built)


def white_target(inband, flicker, margin):
    """White part left by the in-band row, the flicker and the margin for the bench's scatter."""
    return math.sqrt(inband ** 2 - flicker ** 2) / (1 + margin)


def mismatches(sizing):
    """Unit counts where the spec differs from the sizing, as text."""
    found = []
    for name, sized in sizing.units.items():
        written = sizing.spec_units[name]
        if written != sized:
            found.append(f"capacitors.{name}_units: the spec has {written}, the sizing gives {sized}")
    return found
