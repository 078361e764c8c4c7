"""Event-driven lock model of the PLL against the linear loop, its criterion and its bad input."""

import dataclasses

import numpy as np
import pytest

from polnyq.sizing import lock
from polnyq.sizing.lock import Loop, judge, linear, nearest, simulate

# A third-order filter at 14 uA that crosses over at 496 kHz with 68 degrees of continuous
# margin, 59 after the PFD's sampling delay (the sizing's design point of 500 kHz and 60 degrees).
LOOP = Loop(fref=10e6, divider=16, icp=14e-6, reset_delay=1e-9, c1=47.1e-12, c2=0.62e-12,
            c3=0.31e-12, r1=36.2e3, r3=102e3, vco=((0.5, 60e6), (2.5, 260e6)), vdd=3.3)
RECORD = 24e-6
PERIOD = 100e-9
LIMIT = 0.02 * PERIOD


def skewed(capacitance, resistance):
    return dataclasses.replace(LOOP, c1=LOOP.c1 * capacitance, c2=LOOP.c2 * capacitance,
                               c3=LOOP.c3 * capacitance, r1=LOOP.r1 * resistance,
                               r3=LOOP.r3 * resistance)


def edges(count):
    return np.arange(1, count + 1) * PERIOD


# pull-in against the linear loop

@pytest.mark.parametrize("offset", [0.1, -0.1])
def test_small_start_matches_linear(offset):
    start = LOOP.lock_voltage + offset
    events = simulate(LOOP, RECORD, start)
    model = linear(LOOP, RECORD, start)
    assert events.locked and model.locked
    assert abs(events.lock_time - model.lock_time) <= 0.2 * model.lock_time, \
        f"event-driven {events.lock_time * 1e6:.2f} us, linear {model.lock_time * 1e6:.2f} us"


def test_lock_from_zero():
    result = simulate(LOOP, RECORD)
    assert result.locked and result.lock_time < RECORD, f"lock time {result.lock_time * 1e6:.2f} us"
    assert not result.out_of_range
    last = result.divided[-21:]
    frequency = 20 / (last[-1] - last[0])
    assert abs(frequency - LOOP.fref) <= 0.02 * LOOP.fref, f"divided clock at {frequency:.6g} Hz"
    assert abs(result.vctl[-1] - LOOP.lock_voltage) < 0.01


def test_step_halved():
    coarse = simulate(LOOP, RECORD)
    fine = simulate(LOOP, RECORD, step=lock.STEP / 2)
    assert abs(fine.lock_time - coarse.lock_time) <= 0.01 * coarse.lock_time
    assert np.abs(fine.vctl - coarse.vctl).max() <= 0.01 * LOOP.lock_voltage


@pytest.mark.parametrize("start", [0.0, 1.5, 3.3])
def test_reversed_pump_never_locks(start):
    result = simulate(dataclasses.replace(LOOP, icp=-LOOP.icp), RECORD, start)
    assert not result.locked
    assert result.lock_time == RECORD
    assert -0.01 < result.vctl_min and result.vctl_max < LOOP.vdd + 0.01


def test_short_record():
    start = LOOP.lock_voltage
    short = simulate(LOOP, 2.0e-6, start)
    assert short.reference.size == 19
    assert not short.locked and short.lock_time == 2.0e-6
    enough = simulate(LOOP, 2.05e-6, start)
    assert enough.reference.size == 20
    assert enough.locked and enough.lock_time == pytest.approx(PERIOD)


@pytest.mark.parametrize("start, outside", [(-0.49, False), (-0.51, True), (3.79, False), (3.81, True)])
def test_table_range(start, outside):
    assert simulate(LOOP, 3e-6, start).out_of_range is outside
    assert linear(LOOP, 3e-6, start).out_of_range is outside


# criterion

@pytest.mark.parametrize("sign", [1, -1])
def test_error_at_tolerance(sign):
    inside = np.full(25, sign * LIMIT * (1 - 1e-9))
    assert judge(inside, edges(25), PERIOD, 2.6e-6) == (True, pytest.approx(PERIOD))
    past = inside.copy()
    past[-1] = sign * LIMIT * (1 + 1e-9)
    assert judge(past, edges(25), PERIOD, 2.6e-6) == (False, 2.6e-6)


def test_nineteen_cycles_are_not_lock():
    errors = np.r_[np.full(10, 5e-9), np.zeros(19)]
    assert judge(errors, edges(29), PERIOD, 3e-6) == (False, 3e-6)


def test_final_run_starts_lock():
    errors = np.r_[np.zeros(15), 3e-9, np.zeros(20)]
    locked, lock_time = judge(errors, edges(36), PERIOD, 3.7e-6)
    assert locked and lock_time == pytest.approx(17 * PERIOD)


def test_missing_figures_are_not_lock():
    errors = np.r_[np.zeros(20), np.nan]
    assert judge(errors, edges(21), PERIOD, 2.2e-6) == (False, 2.2e-6)
    assert judge([], [], PERIOD, 1e-6) == (False, 1e-6)
    with pytest.raises(ValueError, match="errors"):
        judge(np.zeros(20), edges(21), PERIOD, 2.2e-6)


@pytest.mark.parametrize("divided, error", [((99e-9, 102e-9), -1e-9), ((98e-9, 101e-9), 1e-9)])
def test_nearest_edge(divided, error):
    assert nearest([100e-9], divided)[0] == pytest.approx(error)
    assert nearest([100e-9, 300e-9], [250e-9]) == pytest.approx([150e-9, -50e-9])
    assert nearest([100e-9], []) == np.inf


# bad input

@pytest.mark.parametrize("field, value", [
    ("c1", -47.1e-12), ("c3", 0.0), ("r1", "36k"), ("divider", 0), ("divider", 16.0),
    ("icp", float("nan")), ("reset_delay", 100e-9),
    ("vco", ((0.5, 60e6), (2.5, 60e6))), ("vco", ((0.5, 260e6), (2.5, 60e6))),
    ("vco", ((0.5, 60e6), (0.5, 260e6))), ("vco", ((2.5, 60e6), (0.5, 260e6))),
    ("vco", (0.5, 60e6)), ("vco", ((0.5, 0.0), (2.5, 260e6))),
])
def test_garbled_loop(field, value):
    with pytest.raises(ValueError, match=field):
        dataclasses.replace(LOOP, **{field: value})


def test_single_divider_accepted():
    assert dataclasses.replace(LOOP, divider=1).divider == 1


@pytest.mark.parametrize("duration", [0.0, -1e-6, float("inf"), 1.0])
def test_bad_duration(duration):
    with pytest.raises(ValueError, match="duration"):
        simulate(LOOP, duration)
    with pytest.raises(ValueError, match="duration"):
        linear(LOOP, duration, 1.5)


@pytest.mark.parametrize("name, value", [("tolerance", 0.0), ("tolerance", 0.5), ("hold", 0),
                                         ("phase0", float("nan"))])
def test_bad_run(name, value):
    with pytest.raises(ValueError, match=name):
        simulate(LOOP, RECORD, **{name: value})


def test_linear_needs_lock_on_table():
    flat = dataclasses.replace(LOOP, vco=((0.5, 170e6), (2.5, 260e6)))
    with pytest.raises(ValueError, match="vco"):
        linear(flat, RECORD, 1.0)
