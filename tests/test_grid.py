"""The kit's manufacturing grid on the sizes of the plan record."""

import dataclasses
import math
from pathlib import Path

import pytest

from polnyq import plan, spec
from polnyq.layout import rules

SPEC = Path(__file__).resolve().parents[1] / "specs" / "integrator.toml"
WHERE = "ota device m1p"


def device(**sizes):
    record = {"name": "m1p", "role": "pair", "kind": "pfet_g5v0d10v5", "fingers": 8, "w_um": 80.0, "l_um": 0.5}
    record.update(sizes)
    return record


# grid test

@pytest.mark.parametrize("size_um, size_nm", [(9.5, 9500), (9.505, 9505), (9.5e-6 * 1e6, 9500), (0.5, 500),
                                              (40, 40000), (0, 0), (-0.005, -5)])
def test_on_the_grid(size_um, size_nm):
    assert rules.grid_nm(size_um) == size_nm


@pytest.mark.parametrize("size_um", [9.502, 9.5001, 9.5 + 1e-9, 0.503, 0.0001, 1e-13])
def test_off_the_grid(size_um):
    assert rules.grid_nm(size_um) is None


@pytest.mark.parametrize("size_um", [None, "9.5", True, math.nan, math.inf, -math.inf, [9.5]])
def test_not_a_size(size_um):
    assert rules.grid_nm(size_um) is None


# device records

@pytest.mark.parametrize("length_um", [0.5, 0.505, 0.495, 4.0])
def test_device_on_the_grid(length_um):
    record = device(l_um=length_um)
    assert plan.on_grid(WHERE, record) is record


@pytest.mark.parametrize("key, value", [("l_um", 0.503), ("l_um", 0.5001), ("w_um", 80.002)])
def test_device_off_the_grid(key, value):
    with pytest.raises(ValueError) as caught:
        plan.on_grid(WHERE, device(**{key: value}))
    assert str(caught.value) == f"{WHERE}: {key} = {value!r} is not on the kit's {rules.GRID} nm grid"


@pytest.mark.parametrize("value", [None, "0.5 um", True, math.nan, math.inf], ids=["none", "text", "boolean",
                                                                                  "nan", "infinite"])
def test_device_garbled_length(value):
    with pytest.raises(ValueError, match=f"^{WHERE}: l_um = .* is not on the kit's"):
        plan.on_grid(WHERE, device(l_um=value))


@pytest.mark.parametrize("key", ["w_um", "l_um"])
def test_device_missing_size(key):
    record = device()
    del record[key]
    with pytest.raises(ValueError, match=f"^{WHERE}: no {key}$"):
        plan.on_grid(WHERE, record)


# MIM unit

def test_mim_unit_off_the_grid():
    with pytest.raises(ValueError, match=r"^caparray unit: w_um = 9\.502 is not on the kit's 5 nm grid$"):
        plan.on_grid("caparray unit", {"w_um": 9.502, "l_um": 9.5, "c_ff": 189.0})


def test_caparray_record_refuses_an_off_grid_unit():
    loaded = spec.load(SPEC)
    assert plan.build_caparray(loaded)["unit"]["w_um"] == 9.5
    with pytest.raises(ValueError, match=r"^caparray unit: l_um = 9\.502 is not"):
        plan.build_caparray(dataclasses.replace(loaded, unit_l_um=9.502))
