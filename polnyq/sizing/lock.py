"""Lock of the charge-pump PLL: an event-driven model with the PFD, pump, filter and VCO table, and
the continuous linear loop for comparison, both judged by the lock bench's criterion."""

import math
import numbers
from dataclasses import dataclass

import numba
import numpy as np
from scipy.linalg import expm

# The filter is integrated exactly between events, so the sub-step only sets how finely the VCO
# phase, the divided edges and the pump's rail limits are resolved. Halving it moves the lock
# time and the control voltage by far less than 1% (tests/test_lock_model.py).
STEP = 0.25e-9
TRACE_STEP = 1e-9
MAX_STEPS = 50_000_000

# the VCO table's range around the supply
RANGE_MARGIN = 0.5

CAPACITORS = ("c1", "c2", "c3")
RESISTORS = ("r1", "r3")


@dataclass(frozen=True)
class Loop:
    fref: float
    divider: int
    icp: float
    reset_delay: float
    c1: float
    c2: float
    c3: float
    r1: float
    r3: float
    vco: tuple
    vdd: float

    def __post_init__(self):
        for name in ("fref", "icp", "reset_delay", "vdd") + CAPACITORS + RESISTORS:
            _finite(name, getattr(self, name))
        if self.fref <= 0:
            raise ValueError(f"loop: fref = {self.fref:g} Hz must be positive")
        if isinstance(self.divider, bool) or not isinstance(self.divider, numbers.Integral) \
                or self.divider < 1:
            raise ValueError(f"loop: divider = {self.divider!r} must be a whole number of at least 1")
        if self.icp == 0:
            raise ValueError("loop: icp = 0 A pumps nothing")
        if not 0 <= self.reset_delay < 1 / self.fref:
            raise ValueError(f"loop: reset_delay = {self.reset_delay:g} s must lie within one "
                             f"reference period")
        for name in CAPACITORS + RESISTORS:
            if getattr(self, name) <= 0:
                raise ValueError(f"loop: {name} = {getattr(self, name):g} must be positive")
        if self.vdd <= 0:
            raise ValueError(f"loop: vdd = {self.vdd:g} V must be positive")
        self._check_vco()

    def _check_vco(self):
        try:
            (v_low, f_low), (v_high, f_high) = self.vco
        except (TypeError, ValueError):
            raise ValueError(f"loop: vco = {self.vco!r} must be ((v_low, f_low), (v_high, f_high))")
        for name, value in (("v_low", v_low), ("f_low", f_low), ("v_high", v_high), ("f_high", f_high)):
            _finite(f"vco {name}", value)
        if v_high <= v_low:
            raise ValueError(f"loop: vco v_high = {v_high:g} V must lie above v_low = {v_low:g} V")
        if f_low <= 0:
            raise ValueError(f"loop: vco f_low = {f_low:g} Hz must be positive")
        if f_high <= f_low:
            raise ValueError(f"loop: vco f_high = {f_high:g} Hz must lie above f_low = {f_low:g} Hz")

    @property
    def period(self):
        return 1 / self.fref

    @property
    def slope(self):
        """VCO gain in Hz/V over the table's linear part."""
        (v_low, f_low), (v_high, f_high) = self.vco
        return (f_high - f_low) / (v_high - v_low)

    @property
    def lock_voltage(self):
        (v_low, f_low), _ = self.vco
        return v_low + (self.divider * self.fref - f_low) / self.slope


@dataclass(frozen=True)
class Result:
    locked: bool
    lock_time: float
    reference: np.ndarray
    divided: np.ndarray
    errors: np.ndarray
    time: np.ndarray
    vctl: np.ndarray
    vctl_max: float
    vctl_min: float
    out_of_range: bool


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"loop: {name} = {value!r} is not a finite number")


def _check_run(loop, duration, vctl0, tolerance, hold, step):
    if not isinstance(loop, Loop):
        raise ValueError(f"loop: {loop!r} is not a Loop")
    for name, value in (("duration", duration), ("vctl0", vctl0), ("tolerance", tolerance),
                        ("step", step)):
        _finite(name, value)
    if duration <= 0:
        raise ValueError(f"loop: duration = {duration:g} s must be positive")
    if step <= 0:
        raise ValueError(f"loop: step = {step:g} s must be positive")
    if duration / step > MAX_STEPS:
        raise ValueError(f"loop: duration = {duration:g} s takes more than {MAX_STEPS} steps of "
                         f"{step:g} s")
    if not 0 < tolerance < 0.5:
        raise ValueError(f"loop: tolerance = {tolerance:g} must lie between 0 and 0.5 of a period")
    if isinstance(hold, bool) or not isinstance(hold, numbers.Integral) or hold < 1:
        raise ValueError(f"loop: hold = {hold!r} must be a whole number of at least 1 cycle")


def reference_edges(loop, duration):
    """Reference edges whose half-period either side lies inside the record."""
    count = math.floor((duration - loop.period / 2) * loop.fref * (1 + 1e-12))
    return np.arange(1, max(count, 0) + 1) * loop.period


def nearest(reference, divided):
    """Signed distance from each reference edge to its nearest divided edge, inf without one."""
    reference = np.asarray(reference, dtype=float)
    divided = np.asarray(divided, dtype=float)
    if divided.size == 0:
        return np.full(reference.shape, math.inf)
    after = np.clip(np.searchsorted(divided, reference), 1, divided.size - 1) \
        if divided.size > 1 else np.zeros(reference.shape, dtype=int)
    before = np.maximum(after - 1, 0)
    early = divided[before] - reference
    late = divided[after] - reference
    return np.where(np.abs(early) <= np.abs(late), early, late)


def judge(errors, reference, period, duration, tolerance=0.02, hold=20):
    """Locked and lock time from the per-cycle errors, as the lock bench counts them.

    A cycle is locked when its error is within tolerance x period. The lock time is the reference
    edge that starts the final unbroken run of locked cycles, which must reach the end of the record
    and hold at least `hold` cycles. Otherwise the loop is not locked and the lock time is the
    record's length.
    """
    errors = np.asarray(errors, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if errors.ndim != 1 or errors.shape != reference.shape:
        raise ValueError(f"lock criterion: errors {errors.shape} and reference edges "
                         f"{reference.shape} must be one value a cycle")
    for name, value in (("period", period), ("duration", duration), ("tolerance", tolerance)):
        _finite(name, value)
    if period <= 0 or duration <= 0:
        raise ValueError("lock criterion: period and duration must be positive")
    if not 0 < tolerance < 0.5:
        raise ValueError(f"lock criterion: tolerance = {tolerance:g} must lie between 0 and 0.5")
    if isinstance(hold, bool) or not isinstance(hold, numbers.Integral) or hold < 1:
        raise ValueError(f"lock criterion: hold = {hold!r} must be a whole number of at least 1")

    # NaN compares false, so a cycle without a figure is never locked
    inside = np.abs(errors) <= tolerance * period
    broken = np.flatnonzero(~inside)
    start = broken[-1] + 1 if broken.size else 0
    if errors.size - start < hold:
        return False, float(duration)
    return True, float(reference[start])


def _modes(loop):
    """Eigen-decomposition of the filter, x' = A x + b i with x = (v_c1, v_cp, v_ctl).

    A = C^-1 G with C diagonal and G symmetric, so C^(1/2) A C^(-1/2) is symmetric and its modes
    are real. One eigenvalue is zero because no resistor goes to ground.
    """
    g1, g3 = 1 / loop.r1, 1 / loop.r3
    conductance = np.array([[-g1, g1, 0.0], [g1, -g1 - g3, g3], [0.0, g3, -g3]])
    root = np.sqrt(np.array([loop.c1, loop.c2, loop.c3]))
    symmetric = conductance / np.outer(root, root)
    rates, vectors = np.linalg.eigh(symmetric)
    to_nodes = vectors / root[:, None]
    to_modes = vectors.T * root[None, :]
    drive = to_modes @ np.array([0.0, 1 / loop.c2, 0.0])
    return rates, np.ascontiguousarray(to_nodes), np.ascontiguousarray(to_modes), drive


@numba.njit(cache=True, nogil=True)
def _factors(rate, h):
    """(e^(rate h), (e^(rate h) - 1) / rate, (e^(rate h) - 1 - rate h) / rate^2)."""
    x = rate * h
    if abs(x) < 1e-4:
        return 1.0 + x + x * x / 2, h * (1.0 + x / 2 + x * x / 6), h * h * (0.5 + x / 6 + x * x / 24)
    growth = math.exp(x)
    return growth, math.expm1(x) / rate, h * h * (math.expm1(x) - x) / (x * x)


@numba.njit(cache=True, nogil=True)
def _advance(state, current, h, rates, to_nodes, to_modes, drive, end):
    """Exact step of the filter with a constant pump current; returns the integral of v_ctl."""
    integral = 0.0
    modes = np.empty(3)
    for i in range(3):
        z = to_modes[i, 0] * state[0] + to_modes[i, 1] * state[1] + to_modes[i, 2] * state[2]
        growth, first, second = _factors(rates[i], h)
        modes[i] = growth * z + first * drive[i] * current
        integral += to_nodes[2, i] * (first * z + second * drive[i] * current)
    for j in range(3):
        end[j] = to_nodes[j, 0] * modes[0] + to_nodes[j, 1] * modes[1] + to_nodes[j, 2] * modes[2]
    return integral


@numba.njit(cache=True, nogil=True)
def _run(rates, to_nodes, to_modes, drive, icp, vdd, period, reset_delay, divider,
         v_low, f_low, v_high, f_high, vctl0, cycles0, duration, step, trace_step,
         divided, trace):
    slope = (f_high - f_low) / (v_high - v_low)
    state = np.full(3, vctl0)
    end_state = np.empty(3)
    t = 0.0
    theta = cycles0
    boundary = (math.floor(cycles0 / divider) + 1.0) * divider
    up = False
    down = False
    reset_at = math.inf
    cycle = 1
    next_reference = period
    count = 0
    trace[0] = vctl0
    sample = 1
    vmax = vctl0
    vmin = vctl0

    while t < duration:
        stop = min(t + step, next_reference, reset_at, duration)
        h = stop - t

        # pump, held off at the rails of its own node
        current = 0.0
        if up and not down:
            current = icp
        elif down and not up:
            current = -icp
        if (current > 0.0 and state[1] >= vdd) or (current < 0.0 and state[1] <= 0.0):
            current = 0.0

        integral = _advance(state, current, h, rates, to_nodes, to_modes, drive, end_state)

        # VCO cycles over the step, exact on the table's linear part
        a = state[2]
        b = end_state[2]
        if v_low <= a <= v_high and v_low <= b <= v_high:
            cycles = f_low * h + slope * (integral - v_low * h)
        elif a <= v_low and b <= v_low:
            cycles = f_low * h
        elif a >= v_high and b >= v_high:
            cycles = f_high * h
        else:
            fa = min(max(f_low + slope * (a - v_low), f_low), f_high)
            fb = min(max(f_low + slope * (b - v_low), f_low), f_high)
            cycles = 0.5 * (fa + fb) * h

        # divided edge: interpolate inside the step, then end the step there
        edge = theta + cycles >= boundary
        if edge:
            h *= (boundary - theta) / cycles
            stop = t + h
            _advance(state, current, h, rates, to_nodes, to_modes, drive, end_state)
            theta = boundary
            boundary += divider
        else:
            theta += cycles

        while sample < trace.size and sample * trace_step <= stop:
            share = (sample * trace_step - t) / h if h > 0.0 else 1.0
            trace[sample] = state[2] + (end_state[2] - state[2]) * share
            sample += 1

        state[0] = end_state[0]
        state[1] = end_state[1]
        state[2] = end_state[2]
        t = stop
        vmax = max(vmax, state[2])
        vmin = min(vmin, state[2])

        # PFD: reset, then the divided edge, then the reference edge
        if t >= reset_at:
            up = False
            down = False
            reset_at = math.inf
        if edge:
            if count < divided.size:
                divided[count] = t
            count += 1
            down = True
        if t >= next_reference:
            up = True
            cycle += 1
            next_reference = cycle * period
        if up and down and reset_at == math.inf:
            reset_at = t + reset_delay

    # the last sample can fall a rounding error past the record
    while sample < trace.size:
        trace[sample] = state[2]
        sample += 1
    return count, vmax, vmin


def _outside(loop, vmax, vmin):
    return bool(vmin < -RANGE_MARGIN or vmax > loop.vdd + RANGE_MARGIN)


def simulate(loop, duration, vctl0=0.0, phase0=0.0, tolerance=0.02, hold=20, *, step=STEP):
    """Event-driven lock from every capacitor at vctl0 and the divided clock at phase0 (radians).

    With phase0 = 0 the first divided edge comes one divided period after the start, as the first
    reference edge does, so a start at the lock voltage begins without a phase error.
    """
    _check_run(loop, duration, vctl0, tolerance, hold, step)
    _finite("phase0", phase0)
    (v_low, f_low), (v_high, f_high) = loop.vco
    rates, to_nodes, to_modes, drive = _modes(loop)
    room = int(duration * max(f_low, f_high) / loop.divider) + 2
    divided = np.empty(room)
    samples = int(math.floor(duration / TRACE_STEP * (1 + 1e-12))) + 1
    trace = np.empty(samples)
    cycles0 = loop.divider * phase0 / (2 * math.pi)
    count, vmax, vmin = _run(rates, to_nodes, to_modes, drive, float(loop.icp), float(loop.vdd),
                             loop.period, float(loop.reset_delay), float(loop.divider),
                             float(v_low), float(f_low), float(v_high), float(f_high), float(vctl0),
                             cycles0, float(duration), float(step), TRACE_STEP, divided, trace)
    if count > room:
        raise RuntimeError(f"lock model: {count} divided edges overran room for {room}")
    divided = divided[:count]

    reference = reference_edges(loop, duration)
    errors = nearest(reference, divided)
    locked, lock_time = judge(errors, reference, loop.period, duration, tolerance, hold)
    return Result(locked=locked, lock_time=lock_time, reference=reference, divided=divided,
                  errors=errors, time=np.arange(samples) * TRACE_STEP, vctl=trace,
                  vctl_max=float(vmax), vctl_min=float(vmin), out_of_range=_outside(loop, vmax, vmin))


def linear_system(loop):
    """Closed loop x' = A x with x = (v_c1, v_cp, v_ctl, phase error), voltages from the lock point.

    The phase error is the reference's phase less the divided clock's, in radians, so a lagging
    divided clock gives a positive error and pushes charge into the filter.
    """
    g1, g3 = 1 / loop.r1, 1 / loop.r3
    gain = 2 * math.pi * loop.slope
    matrix = np.zeros((4, 4))
    matrix[0, :2] = [-g1 / loop.c1, g1 / loop.c1]
    matrix[1, :4] = [g1 / loop.c2, -(g1 + g3) / loop.c2, g3 / loop.c2, loop.icp / (2 * math.pi * loop.c2)]
    matrix[2, 1:3] = [g3 / loop.c3, -g3 / loop.c3]
    matrix[3, 2] = -gain / loop.divider
    return matrix


def linear(loop, duration, vctl0, tolerance=0.02, hold=20):
    """The continuous linear loop from vctl0 with no phase error, judged like simulate().

    Only the table's linear part is modelled, so the lock frequency must lie on it. A start
    outside it is accepted and extrapolated, as the callers choose.
    """
    _check_run(loop, duration, vctl0, tolerance, hold, TRACE_STEP)
    (v_low, f_low), (v_high, f_high) = loop.vco
    if not f_low < loop.divider * loop.fref < f_high:
        raise ValueError(f"loop: vco: N fref = {loop.divider * loop.fref:g} Hz lies outside the "
                         f"table's linear part")
    matrix = linear_system(loop)
    offset = vctl0 - loop.lock_voltage
    start = np.array([offset, offset, offset, 0.0])

    # phase error at every reference edge
    reference = reference_edges(loop, duration)
    per_cycle = expm(matrix * loop.period)
    phases = np.empty(reference.size)
    state = start.copy()
    for k in range(reference.size):
        state = per_cycle @ state
        phases[k] = state[3]
    errors = phases / (2 * math.pi * loop.fref)

    # control voltage every trace step
    samples = int(math.floor(duration / TRACE_STEP * (1 + 1e-12))) + 1
    per_sample = expm(matrix * TRACE_STEP)
    trace = np.empty(samples)
    state = start.copy()
    for k in range(samples):
        trace[k] = state[2]
        state = per_sample @ state
    trace += loop.lock_voltage

    locked, lock_time = judge(errors, reference, loop.period, duration, tolerance, hold)
    vmax, vmin = float(trace.max()), float(trace.min())
    return Result(locked=locked, lock_time=lock_time, reference=reference, divided=reference + errors,
                  errors=errors, time=np.arange(samples) * TRACE_STEP, vctl=trace, vctl_max=vmax,
                  vctl_min=vmin, out_of_range=_outside(loop, vmax, vmin))
