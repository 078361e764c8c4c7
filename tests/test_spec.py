"""Spec loader on the real spec and on edited copies of it."""

import re
from pathlib import Path

import pytest

from polnyq import plan
from polnyq.layout import rules
from polnyq.spec import KEYS, KIT_TEMPERATURE_C, SpecError, load

SPEC = Path(__file__).resolve().parents[1] / "specs" / "integrator.toml"
ENTRY = re.compile(r"\s*(\w+)\s*=")
HEADER = re.compile(r"\s*\[(\w+)\]")


def write_spec(directory, changes, source=SPEC):
    """Write a real spec into directory with lines replaced.

    changes maps "section.key" (or a bare key for the top level) to its new TOML value, or to None
    to drop the line. A key that is not in the file is added at the end of its table.
    """
    pending = dict(changes)
    lines = []

    def add_new(section):
        for key in [key for key in pending if key.rpartition(".")[0] == section]:
            value = pending.pop(key)
            if value is not None:
                lines.append(f"{key.rpartition('.')[2]} = {value}")

    section = ""    # top level
    for line in Path(source).read_text().splitlines():
        header = HEADER.match(line)
        entry = ENTRY.match(line)
        if header:
            add_new(section)
            section = header.group(1)
        elif entry and f"{section}.{entry.group(1)}".lstrip(".") in pending:
            value = pending.pop(f"{section}.{entry.group(1)}".lstrip("."))
            if value is not None:
                lines.append(f"{entry.group(1)} = {value}")
            continue
        lines.append(line)
    add_new(section)

    # tables that the spec does not have
    for section in sorted({key.rpartition(".")[0] for key in pending}):
        lines.append(f"[{section}]")
        add_new(section)

    path = directory / Path(source).name
    path.write_text("\n".join(lines) + "\n")
    return path


def rejected(path, key=None, loader=load):
    with pytest.raises(SpecError) as caught:
        loader(path)
    message = str(caught.value)
    assert str(path) in message
    if key is not None:
        assert re.search(rf"(?<![\w.]){re.escape(key)}(?![\w.])", message), message
    return message


def nm(value):
    return f'"{value} nm"'


# real spec

def test_real_spec_loads():
    spec = load(SPEC)
    assert spec.path == str(SPEC)
    assert spec.units == {"c1": 10, "c2": 10, "cfb": 50}
    assert spec.unit_w_um == spec.unit_l_um == 9.5
    assert spec.in_place_dummies == ()
    assert spec.band_edge == pytest.approx(spec.fs / (2 * spec.osr))
    assert (spec.noise_inband, spec.scatter_margin) == pytest.approx((25e-6, 0.1))
    assert spec.flicker_share == 0.2
    assert (spec.cl, spec.cp, spec.ccm, spec.ibias) == pytest.approx((1.5e-12, 1.2e-12, 0.3e-12, 10e-6))


def test_unchanged_copy_loads(tmp_path):
    assert load(write_spec(tmp_path, {})).units == load(SPEC).units


# one bad value each

BAD = [
    pytest.param({"capacitors.unit_w": '"9.5 V"'}, "capacitors.unit_w", id="unit_w-volts"),
    pytest.param({"modulator.fs": '"10 MV"'}, "modulator.fs", id="fs-volts"),
    pytest.param({"operating.temp_min": '"-40 mC"'}, "operating.temp_min", id="temp-with-prefix"),
    pytest.param({"capacitors.unit_w": '"9.5"'}, "capacitors.unit_w", id="unit_w-no-unit"),
    pytest.param({"capacitors.unit_l": "9.5"}, "capacitors.unit_l", id="unit_l-bare-number"),
    pytest.param({"modulator.vref": '"1"'}, "modulator.vref", id="vref-no-unit"),
    pytest.param({"capacitors.c1_units": "12.5"}, "capacitors.c1_units", id="c1-fraction"),
    pytest.param({"capacitors.c2_units": '"12"'}, "capacitors.c2_units", id="c2-string"),
    pytest.param({"capacitors.cfb_units": "true"}, "capacitors.cfb_units", id="cfb-boolean"),
    pytest.param({"capacitors.cfb_units": "59"}, "capacitors.cfb_units", id="cfb-odd"),
    pytest.param({"capacitors.c1_units": "11", "capacitors.c2_units": "11"}, "capacitors.c1_units",
                 id="c1-c2-odd"),
    pytest.param({"capacitors.c1_units": "0", "capacitors.c2_units": "0"}, "capacitors.c1_units",
                 id="c1-c2-zero"),
    pytest.param({"capacitors.c1_units": "14"}, "capacitors.c1_units", id="c1-not-c2"),
    pytest.param({"capacitors.unit_w": nm(rules.CAPM_1 - rules.GRID)}, "capacitors.unit_w",
                 id="unit_w-below-capm.1"),
    pytest.param({"capacitors.unit_l": nm(rules.CAPM_1 - rules.GRID)}, "capacitors.unit_l",
                 id="unit_l-below-capm.1"),
    pytest.param({"capacitors.unit_w": nm(rules.CAPM_6 + rules.GRID)}, "capacitors.unit_w",
                 id="unit_w-above-capm.6"),
    pytest.param({"capacitors.unit_l": nm(rules.CAPM_6 + rules.GRID)}, "capacitors.unit_l",
                 id="unit_l-above-capm.6"),
    pytest.param({"capacitors.unit_w": '"1e400 um"'}, "capacitors.unit_w", id="unit_w-overflow"),
    pytest.param({"capacitors.unit_h": '"9.5 um"'}, "capacitors.unit_h", id="unknown-key"),
    pytest.param({"layout.pitch": '"12 um"'}, "layout.pitch", id="unknown-table"),
    pytest.param({"version": "1"}, "version", id="unknown-top-level-number"),
    pytest.param({"title": '"integrator"'}, "title", id="unknown-top-level-string"),
    pytest.param({"capacitors.in_place_dummies": '[["c3p", 0]]'}, "capacitors.in_place_dummies",
                 id="dummy-unknown-capacitor"),
    pytest.param({"capacitors.in_place_dummies": '["c1p", 0]'}, "capacitors.in_place_dummies",
                 id="dummy-flat-list"),
    pytest.param({"capacitors.in_place_dummies": '[["c1p"]]'}, "capacitors.in_place_dummies",
                 id="dummy-no-index"),
    pytest.param({"capacitors.in_place_dummies": '[["c1p", 0, 1]]'}, "capacitors.in_place_dummies",
                 id="dummy-extra-field"),
    pytest.param({"capacitors.in_place_dummies": '[["c1p", "0"]]'}, "capacitors.in_place_dummies",
                 id="dummy-string-index"),
    pytest.param({"capacitors.in_place_dummies": '[["c1p", 1.0]]'}, "capacitors.in_place_dummies",
                 id="dummy-float-index"),
    pytest.param({"capacitors.in_place_dummies": '[["c1p", true]]'}, "capacitors.in_place_dummies",
                 id="dummy-boolean-index"),
    pytest.param({"capacitors.in_place_dummies": '[["c1p", 0], ["c1p", 0]]'}, "capacitors.in_place_dummies",
                 id="dummy-twice"),
    pytest.param({"capacitors.in_place_dummies": '"c1p"'}, "capacitors.in_place_dummies",
                 id="dummy-not-a-list"),
    pytest.param({"modulator.osr": "0"}, "modulator.osr", id="osr-zero"),
    pytest.param({"modulator.osr": "-32"}, "modulator.osr", id="osr-negative"),
    pytest.param({"noise.inband": '"-25 uV"'}, "noise.inband", id="inband-negative"),
    pytest.param({"noise.inband": '"0 uV"'}, "noise.inband", id="inband-zero"),
    pytest.param({"noise.inband": '"25 uA"'}, "noise.inband", id="inband-amperes"),
    pytest.param({"noise.inband": "25e-6"}, "noise.inband", id="inband-bare-number"),
    pytest.param({"noise.scatter_margin": "1.0"}, "noise.scatter_margin", id="margin-one"),
    pytest.param({"noise.scatter_margin": "-0.01"}, "noise.scatter_margin", id="margin-negative"),
    pytest.param({"noise.scatter_margin": '"10%"'}, "noise.scatter_margin", id="margin-string"),
    pytest.param({"noise.scatter_margin": None}, "noise.scatter_margin", id="margin-missing"),
    pytest.param({"noise.flicker_share": "1.0"}, "noise.flicker_share", id="flicker-share-one"),
    pytest.param({"noise.flicker_share": "-0.01"}, "noise.flicker_share", id="flicker-share-negative"),
    pytest.param({"noise.flicker_share": '"20%"'}, "noise.flicker_share", id="flicker-share-string"),
    pytest.param({"ota.cl": '"-1.5 pF"'}, "ota.cl", id="cl-negative"),
    pytest.param({"ota.cp": '"1.2 pV"'}, "ota.cp", id="cp-volts"),
    pytest.param({"ota.ccm": '"-0.3 pF"'}, "ota.ccm", id="ccm-negative"),
    pytest.param({"ota.ccm": None}, "ota.ccm", id="ccm-missing"),
    pytest.param({"ota.ibias": '"0 uA"'}, "ota.ibias", id="ibias-zero"),
    pytest.param({"ota.ibias": '"10 uV"'}, "ota.ibias", id="ibias-volts"),
    pytest.param({"ota.ibias": None}, "ota.ibias", id="ibias-missing"),
    pytest.param({"ota.gamma_nf": "2.0"}, "ota.gamma_nf", id="gamma-nf-retired"),
]


@pytest.mark.parametrize("changes, key", BAD)
def test_bad_value_names_file_and_key(tmp_path, changes, key):
    rejected(write_spec(tmp_path, changes), key)


@pytest.mark.parametrize("key", list(KEYS))
def test_missing_key(tmp_path, key):
    message = rejected(write_spec(tmp_path, {key: None}), key)
    assert "missing" in message


# sizes at the kit's limits

@pytest.mark.parametrize("key", ["unit_w", "unit_l"])
@pytest.mark.parametrize("size", [rules.CAPM_1, rules.CAPM_6])
def test_unit_size_at_the_capm_limit_loads(tmp_path, key, size):
    spec = load(write_spec(tmp_path, {f"capacitors.{key}": nm(size)}))
    assert getattr(spec, f"{key}_um") == size / 1000


@pytest.mark.parametrize("key", ["unit_w", "unit_l"])
@pytest.mark.parametrize("size", [rules.CAPM_1 - rules.GRID, rules.CAPM_6 + rules.GRID], ids=["capm.1", "capm.6"])
def test_unit_size_just_past_the_capm_limit(tmp_path, key, size):
    message = rejected(write_spec(tmp_path, {f"capacitors.{key}": nm(size)}), f"capacitors.{key}")
    assert f"= {size / 1000:g} um is" in message


# the kit's manufacturing grid

@pytest.mark.parametrize("key", ["capacitors.unit_w", "capacitors.unit_l"])
@pytest.mark.parametrize("size", ["9.502 um", "9.5001 um", "9503 nm", "9.5e-6 um"])
def test_unit_size_off_the_grid(tmp_path, key, size):
    message = rejected(write_spec(tmp_path, {key: f'"{size}"'}), key)
    assert f"{key} = {size} is not on the kit's {rules.GRID} nm grid" in message


@pytest.mark.parametrize("key", ["unit_w", "unit_l"])
@pytest.mark.parametrize("size, expected", [("9.5 um", 9.5), ("9.505 um", 9.505), ("9.495 um", 9.495),
                                            ("9.5e-6 m", 9.5), ("9505 nm", 9.505), ("0.0095 mm", 9.5)])
def test_unit_size_on_the_grid_loads(tmp_path, key, size, expected):
    spec = load(write_spec(tmp_path, {f"capacitors.{key}": f'"{size}"'}))
    assert getattr(spec, f"{key}_um") == expected


@pytest.mark.parametrize("key", ["capacitors.unit_w", "capacitors.unit_l"])
@pytest.mark.parametrize("text", ['"9.5.0 um"', '"nine um"', '"9.5 um um"', '""', "[9.5]"])
def test_garbled_unit_size(tmp_path, key, text):
    message = rejected(write_spec(tmp_path, {key: text}), key)
    assert "not on the kit's" not in message


# file level

def test_missing_file(tmp_path):
    message = rejected(tmp_path / "absent.toml")
    assert "no such spec file" in message


def test_garbled_toml_names_the_line(tmp_path):
    path = write_spec(tmp_path, {"modulator.fs": '"10 MHz'})
    line = next(number for number, text in enumerate(path.read_text().splitlines(), 1)
                if text.startswith("fs ="))
    message = rejected(path)
    assert "not valid TOML" in message and f"line {line}" in message


# in-place dummies

def test_in_place_dummies_load(tmp_path):
    path = write_spec(tmp_path, {"capacitors.in_place_dummies": '[["c1p", 0], ["cfbn", 59]]'})
    assert load(path).in_place_dummies == (("c1p", 0), ("cfbn", 59))


@pytest.mark.parametrize("index", [-1, None], ids=["negative", "past-end"])
def test_in_place_dummy_outside_its_capacitor(tmp_path, index):
    # the index range is checked by the plan, not by the loader
    if index is None:
        index = load(SPEC).units["c1"]
    path = write_spec(tmp_path, {"capacitors.in_place_dummies": f'[["c1p", {index}]]'})
    rejected(path, "capacitors.in_place_dummies", loader=plan.build)


# noise budget

@pytest.mark.parametrize("margin, accepted", [("0.999", True), ("1.0", False), ("0", True), ("-0.001", False)])
def test_scatter_margin_limits(tmp_path, margin, accepted):
    path = write_spec(tmp_path, {"noise.scatter_margin": margin})
    if accepted:
        assert load(path).scatter_margin == pytest.approx(float(margin))
    else:
        rejected(path, "noise.scatter_margin")


def test_no_flicker_share_loads(tmp_path):
    assert load(write_spec(tmp_path, {"noise.flicker_share": "0"})).flicker_share == 0


@pytest.mark.parametrize("key", ["ota.cl", "ota.cp"])
def test_zero_capacitance_loads(tmp_path, key):
    load(write_spec(tmp_path, {key: '"0 pF"'}))


# temperatures against the kit's characterised range

@pytest.mark.parametrize("key, value", [("operating.temp_min", KIT_TEMPERATURE_C[0] - 1),
                                        ("operating.temp_max", KIT_TEMPERATURE_C[1] + 1),
                                        ("operating.temp_max", 125)],
                         ids=["below", "above", "automotive"])
def test_temperature_outside_the_kit(tmp_path, key, value):
    changes = {key: f'"{value:g} C"'}
    if key == "operating.temp_min":
        changes["operating.temp_max"] = '"85 C"'
    message = rejected(write_spec(tmp_path, changes), key)
    assert "kit's characterised range" in message


def test_temperatures_at_the_kit_limits_load(tmp_path):
    low, high = KIT_TEMPERATURE_C
    spec = load(write_spec(tmp_path, {"operating.temp_min": f'"{low:g} C"', "operating.temp_max": f'"{high:g} C"'}))
    assert (spec.temp_min, spec.temp_max) == (low, high)
