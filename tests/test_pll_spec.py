"""PLL spec loader on the real spec and on edited copies of it."""

from pathlib import Path

import pytest

from polnyq import cli
from polnyq.spec import PLL_KEYS, SpecError, load_pll
from test_spec import rejected, write_spec

SPEC = Path(__file__).resolve().parents[1] / "specs" / "pll.toml"


def pll_copy(directory, changes):
    return write_spec(directory, changes, source=SPEC)


def test_real_spec_loads():
    spec = load_pll(SPEC)
    assert spec.fout == pytest.approx(160e6)
    assert spec.kvco == pytest.approx(100e6)
    assert spec.vctl_lock == pytest.approx(1.5)
    assert spec.capacitance_max == pytest.approx(50e-12)


@pytest.mark.parametrize("key", sorted(PLL_KEYS))
def test_missing_key(tmp_path, key):
    rejected(pll_copy(tmp_path, {key: None}), key, loader=load_pll)


@pytest.mark.parametrize("key, value", [
    ("reference.frequency", '"10 MV"'), ("reference.frequency", "10e6"), ("reference.divider", "16.0"),
    ("vco.control_low", '"0.5"'), ("loop.phase_margin", '"60 deg"'), ("pump.start", '"100 uF"'),
    ("filter.c1_unit", '"20.001 um"'), ("lock.hold", "true"), ("lock.record", '"24 us us"')])
def test_garbled_value_names_file_and_key(tmp_path, key, value):
    rejected(pll_copy(tmp_path, {key: value}), key, loader=load_pll)


def test_unknown_key(tmp_path):
    rejected(pll_copy(tmp_path, {"pump.current": '"10 uA"'}), "pump.current", loader=load_pll)


def test_repeated_key_is_not_valid_toml(tmp_path):
    path = pll_copy(tmp_path, {})
    path.write_text(path.read_text().replace('step = "1 uA"', 'step = "1 uA"\nstep = "2 uA"'))
    message = rejected(path, loader=load_pll)
    assert "not valid TOML" in message


def test_missing_file(tmp_path):
    rejected(tmp_path / "nothing.toml", loader=load_pll)


@pytest.mark.parametrize("changes, key", [
    ({"filter.resistor_width": '"0.5 um"'}, "filter.resistor_width"),
    ({"filter.c3_unit": '"0.995 um"'}, "filter.c3_unit"),
    ({"filter.c1_unit": '"40.005 um"'}, "filter.c1_unit"),
    ({"loop.c3_ratio": "-0.01"}, "loop.c3_ratio"),
    ({"loop.c3_ratio": "0.0"}, "loop.c3_ratio"),
    ({"pump.floor": '"101 uA"'}, "pump.floor"),
    ({"loop.phase_margin": "90.0"}, "loop.phase_margin"),
    ({"corners.crossover_min": '"501 kHz"'}, "loop.crossover"),
    ({"corners.margin_min": "60.5"}, "corners.margin_min"),
    ({"lock.tolerance": "0.5"}, "lock.tolerance"),
    ({"vco.frequency_high": '"160 MHz"'}, None),
])
def test_out_of_range_values(tmp_path, changes, key):
    rejected(pll_copy(tmp_path, changes), key, loader=load_pll)


@pytest.mark.parametrize("changes", [
    {"filter.c3_unit": '"1 um"'}, {"filter.c1_unit": '"40 um"'}, {"filter.resistor_width": '"0.35 um"'},
    {"lock.tolerance": "0.49"}, {"corners.margin_min": "60.0"}])
def test_values_at_their_limits_load(tmp_path, changes):
    load_pll(pll_copy(tmp_path, changes))


def test_lock_point_outside_the_pump_window(tmp_path):
    # 160 MHz at 2.45 V against a window that ends at 3.0 - 0.6 V
    path = pll_copy(tmp_path, {"vco.frequency_low": '"62.5 MHz"', "vco.frequency_high": '"162.5 MHz"'})
    message = rejected(path, loader=load_pll)
    assert "window" in message


@pytest.mark.parametrize("changes", [{"loop.crossover": None}, {"loop.crossover": '"500 kHz Hz"'}])
def test_command_exits_2_naming_file_and_key(tmp_path, capsys, changes):
    path = pll_copy(tmp_path, changes)
    assert cli.main(["pll", str(path)]) == 2
    error = capsys.readouterr().err
    assert str(path) in error and "loop.crossover" in error
