"""Behavioural simulation of a loop with an ideal quantizer and DAC, in units of Vref."""

import math
from dataclasses import dataclass

import numba
import numpy as np

from polnyq.loop.diagram import LoopError

INTEGRATOR, RESONATOR = 0, 1
MAX_BITS = 8


@numba.njit(cache=True, nogil=True)
def _run(u, kinds, gains, feedbacks, delays, levels, delta, codes, states, record):
    stages = kinds.shape[0]
    step = 2.0 / (levels - 1)
    x_last = np.zeros(stages)
    x_before = np.zeros(stages)
    peaks = np.zeros(stages)
    for n in range(u.shape[0]):
        u_last = u[n - 1] if n > 0 else 0.0
        # last stage first, so that x_last of the stage before still holds sample n - 1
        for i in range(stages - 1, -1, -1):
            k = n - 1 - delays[i]
            y_delayed = -1.0 + step * codes[k] if k >= 0 else 0.0
            source = u_last if i == 0 else x_last[i - 1]
            term = gains[i] * source - feedbacks[i] * y_delayed
            # path mismatch of the first integrator, equation (3) of the noise-folding paper
            if i == 0:
                term = (1.0 + delta if n % 2 == 0 else 1.0 - delta) * term
            base = x_before[i] if kinds[i] == RESONATOR else x_last[i]
            x_before[i] = x_last[i]
            x_last[i] = base + term
            magnitude = abs(x_last[i])
            if magnitude > peaks[i]:
                peaks[i] = magnitude
            if record:
                states[n, i] = x_last[i]
        code = math.floor((x_last[stages - 1] + 1.0) / step + 0.5)
        if code < 0:
            code = 0
        elif code > levels - 1:
            code = levels - 1
        codes[n] = code
    return peaks


@numba.njit(cache=True, nogil=True)
def _run_ensemble(u, kinds, gains, feedbacks, delays, levels, deltas, codes, peaks):
    # members side by side in the inner loop, so that the compiler can vectorise across them;
    # codes are (samples, members) for the same reason
    members = deltas.shape[0]
    stages = kinds.shape[0]
    step = 2.0 / (levels - 1)
    x_last = np.zeros((stages, members))
    x_before = np.zeros((stages, members))
    up = 1.0 + deltas
    down = 1.0 - deltas
    for n in range(u.shape[0]):
        u_last = u[n - 1] if n > 0 else 0.0
        # last stage first, so that x_last of the stage before still holds sample n - 1
        for i in range(stages - 1, -1, -1):
            k = n - 1 - delays[i]
            gain = gains[i]
            feedback = feedbacks[i]
            resonator = kinds[i] == RESONATOR
            for m in range(members):
                y_delayed = -1.0 + step * codes[k, m] if k >= 0 else 0.0
                source = u_last if i == 0 else x_last[i - 1, m]
                term = gain * source - feedback * y_delayed
                if i == 0:
                    term = (up[m] if n % 2 == 0 else down[m]) * term
                base = x_before[i, m] if resonator else x_last[i, m]
                x_before[i, m] = x_last[i, m]
                x_last[i, m] = base + term
                magnitude = abs(x_last[i, m])
                if magnitude > peaks[m, i]:
                    peaks[m, i] = magnitude
        for m in range(members):
            code = math.floor((x_last[stages - 1, m] + 1.0) / step + 0.5)
            if code < 0:
                code = 0
            elif code > levels - 1:
                code = levels - 1
            codes[n, m] = code


@dataclass
class Run:
    y: np.ndarray            # DAC output, units of Vref
    states: np.ndarray       # (samples, stages), or None when not recorded
    peaks: np.ndarray        # largest |state| of each stage


def number(value, what):
    """A float from a number or a string such as '0.1%'."""
    if isinstance(value, bool):
        raise LoopError(f"{what} must be a number, not {value!r}")
    if isinstance(value, str):
        text = value.strip()
        scale = 1.0
        if text.endswith("%"):
            text, scale = text[:-1], 0.01
        try:
            result = float(text) * scale
        except ValueError:
            raise LoopError(f"{what} must be a number such as 0.001 or 0.1%, not {value!r}") from None
    elif isinstance(value, (int, float, np.integer, np.floating)):
        result = float(value)
    else:
        raise LoopError(f"{what} must be a number, not {value!r}")
    if not math.isfinite(result):
        raise LoopError(f"{what} must be finite, not {value!r}")
    return result


def mismatch(value):
    delta = number(value, "delta")
    if not abs(delta) < 1:
        raise LoopError(f"delta = {delta} is not a path mismatch; |delta| must stay under 1")
    return delta


def _arrays(loop):
    kinds, gains, feedbacks, delays = [], [], [], []
    for index, stage in enumerate(loop.stages, 1):
        if stage.kind == "integrator":
            kinds.append(INTEGRATOR)
        elif stage.kind == "resonator":
            kinds.append(RESONATOR)
        else:
            raise LoopError(f"loop {loop.name}: stage {index} is a {stage.kind}; the simulator runs "
                            f"delaying integrators and resonators only")
        gains.append(float(stage.gain))
        feedbacks.append(float(stage.feedback))
        delays.append(stage.delay)
    return (np.array(kinds, dtype=np.int64), np.array(gains), np.array(feedbacks),
            np.array(delays, dtype=np.int64))


def _levels(bits):
    if isinstance(bits, bool) or not isinstance(bits, (int, np.integer)) or not 1 <= bits <= MAX_BITS:
        raise LoopError(f"quantizer bits must be a whole number from 1 to {MAX_BITS}, not {bits!r}")
    return 2 ** int(bits)


def _input(u):
    u = np.ascontiguousarray(u, dtype=np.float64)
    if u.ndim != 1 or u.size == 0:
        raise LoopError("the input must be a non-empty 1-D sequence")
    if not np.all(np.isfinite(u)):
        raise LoopError("the input holds a value that is not finite")
    return u


def simulate(loop, u, bits=1, delta=0.0, record=True):
    """Run the loop on input u (units of Vref) and return the DAC output and the states."""
    kinds, gains, feedbacks, delays = _arrays(loop)
    levels = _levels(bits)
    u = _input(u)
    codes = np.zeros(u.size, dtype=np.int64)
    states = np.zeros((u.size, kinds.size) if record else (1, 1))
    peaks = _run(u, kinds, gains, feedbacks, delays, levels, mismatch(delta), codes, states, record)
    y = -1.0 + codes * (2.0 / (levels - 1))
    return Run(y=y, states=states if record else None, peaks=peaks)


def simulate_ensemble(loop, u, deltas, bits=1):
    """Run one loop for every delta on the same input; returns (codes, peaks).

    Codes are quantizer levels 0 to 2^bits - 1 (y = -1 + code * 2 / (2^bits - 1)), kept as
    bytes so that 64 members of 2^20 samples fit in 64 MB."""
    kinds, gains, feedbacks, delays = _arrays(loop)
    levels = _levels(bits)
    u = _input(u)
    deltas = np.array([mismatch(d) for d in deltas], dtype=np.float64)
    if deltas.size == 0:
        raise LoopError("the ensemble needs at least one delta")
    codes = np.zeros((u.size, deltas.size), dtype=np.uint8)
    peaks = np.zeros((deltas.size, kinds.size))
    _run_ensemble(u, kinds, gains, feedbacks, delays, levels, deltas, codes, peaks)
    return codes.T, peaks


def levels_to_y(codes, bits):
    return -1.0 + codes.astype(np.float64) * (2.0 / (2 ** bits - 1))
