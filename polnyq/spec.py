"""Reading and checking a modulator spec."""

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from polnyq.layout import rules

PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "µ": 1e-6, "m": 1e-3, "": 1.0,
          "k": 1e3, "M": 1e6, "G": 1e9}
QUANTITY = re.compile(r"^\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*([fpnuµmkMG]?)(Hz|V|C|m|F|s|A)\s*$")

# key: (section, unit) where unit None means a plain number
KEYS = {
    "modulator.loop": str,
    "modulator.coefficients": list,
    "modulator.a1_built": float,
    "modulator.fs": "Hz",
    "modulator.master_clock": "Hz",
    "modulator.osr": int,
    "modulator.band_low": "Hz",
    "modulator.vref": "V",
    "modulator.full_scale": float,
    "operating.vdd_min": "V",
    "operating.vdd_max": "V",
    "operating.temp_min": "C",
    "operating.temp_max": "C",
    "operating.vcm": "V",
    "operating.cm_tolerance": "V",
    "capacitors.unit_w": "m",
    "capacitors.unit_l": "m",
    "capacitors.c1_units": int,
    "capacitors.c2_units": int,
    "capacitors.cfb_units": int,
    "capacitors.in_place_dummies": list,
    "noise.inband": "V",
    "noise.scatter_margin": float,
    "noise.flicker_share": float,
    "ota.cl": "F",
    "ota.cp": "F",
    "ota.ccm": "F",
    "ota.ibias": "A",
}

CAPACITORS = ("c1", "c2", "cfb")

# The kit documents no temperature range for its SPICE models. Its own characterised corners, the
# Liberty views of its cell libraries, run from -40 C (ff_n40C, ss_n40C) to 100 C (ss_100C, ff_100C).
KIT_TEMPERATURE_C = (-40.0, 100.0)


class SpecError(ValueError):
    pass


def quantity(text, unit, key, path):
    """'10 MHz' -> 1e7 for unit 'Hz'; temperatures stay in degrees C."""
    if not isinstance(text, str):
        raise SpecError(f"{path}: {key} must be a quantity with its unit, such as '1 {unit}', not {text!r}")
    match = QUANTITY.match(text)
    if not match:
        raise SpecError(f"{path}: {key} = {text!r} is not a number with a unit")
    number, prefix, found = match.groups()
    if found != unit or (unit == "C" and prefix):
        raise SpecError(f"{path}: {key} = {text!r} has the wrong unit, expected {unit}")
    return float(number) * PREFIX[prefix]


def length(text, key, path):
    """'9.5 um' -> 9500, in whole nm on the kit's grid."""
    size = rules.grid_nm(quantity(text, "m", key, path) * 1e6)
    if size is None:
        raise SpecError(f"{path}: {key} = {text.strip()} is not on the kit's {rules.GRID} nm grid")
    return size


@dataclass(frozen=True)
class Spec:
    path: str
    loop: str
    coefficients: tuple
    a1_built: float
    fs: float
    master_clock: float
    osr: int
    band_low: float
    vref: float
    full_scale: float
    vdd_min: float
    vdd_max: float
    temp_min: float
    temp_max: float
    vcm: float
    cm_tolerance: float
    unit_w_um: float
    unit_l_um: float
    units: dict
    in_place_dummies: tuple
    noise_inband: float
    scatter_margin: float
    flicker_share: float
    cl: float
    cp: float
    ccm: float
    ibias: float

    @property
    def band_edge(self):
        return self.fs / (2 * self.osr)


def read_toml(path, error=SpecError, what="spec file"):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise error(f"{path}: no such {what}") from None
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: not valid TOML ({problem})") from None


def read_values(path, keys):
    """Every key of a spec file in its unit: lengths in whole nm, other quantities in SI units."""
    path = Path(path)
    data = read_toml(path)

    values = {}
    for key, kind in keys.items():
        section, name = key.split(".")
        if name not in data.get(section, {}):
            raise SpecError(f"{path}: missing key {key}")
        raw = data[section][name]
        if kind == "m":
            values[name] = length(raw, key, path)
        elif isinstance(kind, str):
            values[name] = quantity(raw, kind, key, path)
        elif kind is int:
            if isinstance(raw, bool) or not isinstance(raw, int):
                raise SpecError(f"{path}: {key} must be a whole number, not {raw!r}")
            values[name] = raw
        elif kind is float:
            if isinstance(raw, bool) or not isinstance(raw, (int, float)):
                raise SpecError(f"{path}: {key} must be a number, not {raw!r}")
            values[name] = float(raw)
        elif not isinstance(raw, kind):
            raise SpecError(f"{path}: {key} must be a {kind.__name__}, not {raw!r}")
        else:
            values[name] = raw
    for section, table in data.items():
        if not isinstance(table, dict):
            raise SpecError(f"{path}: unknown key {section}")
        for name in table:
            if f"{section}.{name}" not in keys:
                raise SpecError(f"{path}: unknown key {section}.{name}")
    return values


def load(path):
    path = Path(path)
    values = read_values(path, KEYS)

    # ranges
    def positive(key, value):
        if not value > 0 or not math.isfinite(value):
            raise SpecError(f"{path}: {key} must be positive, not {value}")

    for key in ("fs", "master_clock", "osr", "vref", "full_scale", "a1_built"):
        positive(f"modulator.{key}", values[key])
    if values["vdd_min"] > values["vdd_max"]:
        raise SpecError(f"{path}: operating.vdd_min is above operating.vdd_max")
    if values["temp_min"] > values["temp_max"]:
        raise SpecError(f"{path}: operating.temp_min is above operating.temp_max")
    low, high = KIT_TEMPERATURE_C
    for key in ("temp_min", "temp_max"):
        if not low <= values[key] <= high:
            raise SpecError(f"{path}: operating.{key} = {values[key]:g} C is outside the kit's "
                            f"characterised range of {low:g} C to {high:g} C")
    if not all(isinstance(c, (int, float)) and not isinstance(c, bool) for c in values["coefficients"]):
        raise SpecError(f"{path}: modulator.coefficients must be numbers")

    # noise budget
    if not values["inband"] > 0:
        raise SpecError(f"{path}: noise.inband must be a positive noise target, not {values['inband'] * 1e6:g} uV")
    share = values["flicker_share"]
    if not 0 <= share < 1:
        raise SpecError(f"{path}: noise.flicker_share is a fraction of the in-band noise power "
                        f"from 0 up to but not including 1, not {share:g}")
    margin = values["scatter_margin"]
    if not 0 <= margin < 1:
        raise SpecError(f"{path}: noise.scatter_margin is a share of the white noise from 0 up to but "
                        f"not including 1, not {margin:g}")
    for key, scale, unit in (("cl", 1e12, " pF"), ("cp", 1e12, " pF"), ("ccm", 1e12, " pF")):
        if not values[key] >= 0 or not math.isfinite(values[key]):
            raise SpecError(f"{path}: ota.{key} must not be negative, not {values[key] * scale:g}{unit}")
    if not values["ibias"] > 0:
        raise SpecError(f"{path}: ota.ibias must be a positive current, not {values['ibias'] * 1e6:g} uA")

    units = {}
    for name in CAPACITORS:
        count = values[f"{name}_units"]
        if count < 2 or count % 2:
            raise SpecError(f"{path}: capacitors.{name}_units must be even and at least 2 "
                            f"for a common-centroid array, not {count}")
        units[name] = count
    if units["c1"] != units["c2"]:
        raise SpecError(f"{path}: capacitors.c1_units and c2_units must be equal in double sampling")

    for name in ("unit_w", "unit_l"):
        size = values[name]
        if size < rules.CAPM_1:
            raise SpecError(f"{path}: capacitors.{name} = {size / 1000:g} um is below the kit's minimum "
                            f"capm width of {rules.CAPM_1 / 1000:g} um (capm.1)")
        if size > rules.CAPM_6:
            raise SpecError(f"{path}: capacitors.{name} = {size / 1000:g} um is above the largest capm side "
                            f"of {rules.CAPM_6 / 1000:g} um (capm.6)")

    dummies = []
    for entry in values["in_place_dummies"]:
        if (not isinstance(entry, list) or len(entry) != 2 or entry[0] not in
                [f"{c}{s}" for c in CAPACITORS for s in "pn"] or not isinstance(entry[1], int)
                or isinstance(entry[1], bool)):
            raise SpecError(f"{path}: capacitors.in_place_dummies entries are [name, index] "
                            f"with name such as 'c1p', not {entry!r}")
        if (entry[0], entry[1]) in dummies:
            raise SpecError(f"{path}: capacitors.in_place_dummies names {entry!r} twice")
        dummies.append((entry[0], entry[1]))

    return Spec(path=str(path), loop=values["loop"], coefficients=tuple(values["coefficients"]),
                a1_built=values["a1_built"], fs=values["fs"], master_clock=values["master_clock"],
                osr=values["osr"], band_low=values["band_low"], vref=values["vref"],
                full_scale=values["full_scale"], vdd_min=values["vdd_min"], vdd_max=values["vdd_max"],
                temp_min=values["temp_min"], temp_max=values["temp_max"], vcm=values["vcm"],
                cm_tolerance=values["cm_tolerance"],
                unit_w_um=values["unit_w"] / 1000, unit_l_um=values["unit_l"] / 1000, units=units,
                in_place_dummies=tuple(dummies),
                noise_inband=values["inband"], scatter_margin=values["scatter_margin"],
                flicker_share=values["flicker_share"], cl=values["cl"], cp=values["cp"],
                ccm=values["ccm"], ibias=values["ibias"])


# PLL

PLL_KEYS = {
    "reference.frequency": "Hz",
    "reference.divider": int,
    "vco.control_low": "V",
    "vco.control_high": "V",
    "vco.frequency_low": "Hz",
    "vco.frequency_high": "Hz",
    "loop.crossover": "Hz",
    "loop.phase_margin": float,
    "loop.third_pole": float,
    "loop.c3_ratio": float,
    "loop.reset_delay": "s",
    "corners.crossover_min": "Hz",
    "corners.crossover_max": "Hz",
    "corners.margin_min": float,
    "pump.start": "A",
    "pump.step": "A",
    "pump.floor": "A",
    "pump.headroom": "V",
    "filter.capacitance_max": "F",
    "filter.c1_unit": "m",
    "filter.c2_unit": "m",
    "filter.c3_unit": "m",
    "filter.resistor_width": "m",
    "filter.resistor_max_length": "m",
    "operating.vdd_min": "V",
    "operating.vdd_max": "V",
    "lock.tolerance": float,
    "lock.hold": int,
    "lock.record": "s",
}

# widths of sky130_fd_pr__res_xhigh_po that the kit draws
XHIGH_PO_WIDTHS_UM = (0.35, 0.69, 1.41, 2.85, 5.73)


@dataclass(frozen=True)
class PllSpec:
    path: str
    fref: float
    divider: int
    vco: tuple
    crossover: float
    phase_margin: float
    third_pole: float
    c3_ratio: float
    reset_delay: float
    crossover_min: float
    crossover_max: float
    margin_min: float
    pump_start: float
    pump_step: float
    pump_floor: float
    headroom: float
    capacitance_max: float
    units_um: dict
    resistor_width_um: float
    resistor_max_length_um: float
    vdd_min: float
    vdd_max: float
    tolerance: float
    hold: int
    record: float

    @property
    def fout(self):
        return self.fref * self.divider

    @property
    def kvco(self):
        """VCO gain in Hz/V over the table's linear part."""
        (v_low, f_low), (v_high, f_high) = self.vco
        return (f_high - f_low) / (v_high - v_low)

    @property
    def vctl_lock(self):
        (v_low, f_low), _ = self.vco
        return v_low + (self.fout - f_low) / self.kvco


def load_pll(path):
    path = Path(path)
    values = read_values(path, PLL_KEYS)

    def positive(key):
        value = values[key.split(".")[1]]
        if not value > 0 or not math.isfinite(value):
            raise SpecError(f"{path}: {key} must be positive, not {value:g}")

    for key in ("reference.frequency", "reference.divider", "vco.frequency_low", "loop.crossover",
                "loop.phase_margin", "loop.third_pole", "loop.reset_delay", "corners.crossover_min",
                "corners.margin_min", "pump.start", "pump.step", "pump.floor", "pump.headroom",
                "filter.capacitance_max", "operating.vdd_min", "lock.tolerance", "lock.hold", "lock.record"):
        positive(key)
    if not values["c3_ratio"] > 0 or not math.isfinite(values["c3_ratio"]):
        raise SpecError(f"{path}: loop.c3_ratio must be positive, since the filter has its third pole, "
                        f"not {values['c3_ratio']:g}")
    if not values["control_low"] < values["control_high"]:
        raise SpecError(f"{path}: vco.control_low must be below vco.control_high")
    if not values["frequency_low"] < values["frequency_high"]:
        raise SpecError(f"{path}: vco.frequency_low must be below vco.frequency_high")
    fout = values["frequency"] * values["divider"]
    if not values["frequency_low"] < fout < values["frequency_high"]:
        raise SpecError(f"{path}: the output of {fout / 1e6:g} MHz lies outside the VCO's range of "
                        f"{values['frequency_low'] / 1e6:g} to {values['frequency_high'] / 1e6:g} MHz")
    if not values["phase_margin"] < 90:
        raise SpecError(f"{path}: loop.phase_margin must be under 90 degrees, not {values['phase_margin']:g}")
    if not values["crossover_min"] <= values["crossover"] <= values["crossover_max"]:
        raise SpecError(f"{path}: loop.crossover must lie from corners.crossover_min to corners.crossover_max")
    if values["margin_min"] > values["phase_margin"]:
        raise SpecError(f"{path}: corners.margin_min is above loop.phase_margin")
    if values["floor"] > values["start"]:
        raise SpecError(f"{path}: pump.floor is above pump.start")
    if values["vdd_min"] > values["vdd_max"]:
        raise SpecError(f"{path}: operating.vdd_min is above operating.vdd_max")
    if not 0 < values["tolerance"] < 0.5:
        raise SpecError(f"{path}: lock.tolerance is a share of the reference period under 0.5, "
                        f"not {values['tolerance']:g}")

    units = {}
    for name in ("c1", "c2", "c3"):
        size = values[f"{name}_unit"]
        if not rules.CAPM_1 <= size <= rules.CAPM_6:
            raise SpecError(f"{path}: filter.{name}_unit = {size / 1000:g} um lies outside the kit's capm sides "
                            f"of {rules.CAPM_1 / 1000:g} um (capm.1) to {rules.CAPM_6 / 1000:g} um (capm.6)")
        units[name] = size / 1000
    width = values["resistor_width"] / 1000
    if width not in XHIGH_PO_WIDTHS_UM:
        raise SpecError(f"{path}: filter.resistor_width = {width:g} um is not a width of the kit's "
                        f"sky130_fd_pr__res_xhigh_po ({', '.join(f'{w:g}' for w in XHIGH_PO_WIDTHS_UM)} um)")
    if not values["resistor_max_length"] > 0:
        raise SpecError(f"{path}: filter.resistor_max_length must be positive")

    window = (values["headroom"], values["vdd_min"] - values["headroom"])
    vctl = values["control_low"] + (fout - values["frequency_low"]) * (values["control_high"] - values["control_low"]) \
        / (values["frequency_high"] - values["frequency_low"])
    if not window[0] <= vctl <= window[1]:
        raise SpecError(f"{path}: the lock point of {vctl:.3g} V lies outside the pump's output window of "
                        f"{window[0]:g} V to {window[1]:g} V at operating.vdd_min")

    return PllSpec(path=str(path), fref=values["frequency"], divider=values["divider"],
                   vco=((values["control_low"], values["frequency_low"]),
                        (values["control_high"], values["frequency_high"])),
                   crossover=values["crossover"], phase_margin=values["phase_margin"],
                   third_pole=values["third_pole"], c3_ratio=values["c3_ratio"], reset_delay=values["reset_delay"],
                   crossover_min=values["crossover_min"], crossover_max=values["crossover_max"],
                   margin_min=values["margin_min"], pump_start=values["start"], pump_step=values["step"],
                   pump_floor=values["floor"], headroom=values["headroom"],
                   capacitance_max=values["capacitance_max"], units_um=units, resistor_width_um=width,
                   resistor_max_length_um=values["resistor_max_length"] / 1000, vdd_min=values["vdd_min"],
                   vdd_max=values["vdd_max"], tolerance=values["tolerance"], hold=values["hold"],
                   record=values["record"])
