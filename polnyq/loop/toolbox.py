"""The loop model against pydsm, the Python port of Schreier's Delta-Sigma Toolbox."""

import contextlib
import math
import os
import statistics
import time
from dataclasses import dataclass

import numpy as np
import sympy

from polnyq.loop import diagram, spectrum
from polnyq.loop.study import HALF_SCALE, leading_agreement
from polnyq.loop.diagram import LoopError, z
from polnyq.loop.simulate import simulate

SECOND_OSRS = (32, 64, 128)
BENCH_RUNS = 5


def _pydsm_simulator():
    try:
        from pydsm.delsig import simulateDSM
    except ImportError as error:
        raise LoopError(f"pydsm cannot be imported ({error}); it comes with the test extra, "
                        f"pip install -e '.[test]'") from None
    return simulateDSM


# NTF in the Toolbox's forms

def zpk(expression):
    """(zeros, poles, k) of a rational function of z, from exact roots.

    The Toolbox realises an NTF given this way with NTF(inf) = 1 and takes no gain, so any
    other k is refused rather than dropped."""
    try:
        expression = sympy.sympify(expression, locals={"z": z})
    except (sympy.SympifyError, TypeError, SyntaxError):
        raise LoopError(f"{expression!r} cannot be read as a rational function of z") from None
    numerator, denominator = sympy.fraction(sympy.cancel(sympy.together(expression)))
    if numerator.free_symbols - {z} or denominator.free_symbols - {z}:
        raise LoopError(f"{expression} is not a rational function of z alone")
    top, bottom = sympy.Poly(numerator, z), sympy.Poly(denominator, z)
    if top.degree() != bottom.degree():
        raise LoopError(f"the NTF {expression} has {top.degree()} zeros and {bottom.degree()} "
                        f"poles; the Toolbox needs as many of each")
    if not all(value.is_rational for value in top.coeffs() + bottom.coeffs()):
        raise LoopError(f"the NTF {expression} has coefficients that are not exact fractions")
    gain = top.LC() / bottom.LC()
    if gain != 1:
        raise LoopError(f"the NTF {expression} tends to {gain} at z = infinity; the Toolbox "
                        f"takes only NTFs that tend to 1")

    def roots(poly):
        return np.array([complex(root.evalf(30)) for root in poly.all_roots()], dtype=complex)

    return roots(top), roots(bottom), 1.0


def ntf_zpk(loop):
    ntf, _ = diagram.transfer(loop)
    return zpk(ntf)


def evaluate(expression, points):
    """A rational function of z at complex points, from its factored form, so that the value
    next to a zero is not lost to cancellation."""
    function = sympy.lambdify(z, sympy.factor(expression), "numpy")
    points = np.asarray(points, dtype=complex)
    return np.broadcast_to(np.asarray(function(points), dtype=complex), points.shape).copy()


def abcd(loop):
    """The Toolbox's ABCD matrix of the same block diagram, one input and one quantizer.

    States are each integrator's output, each resonator's output and its previous value, then
    the quantizer's past outputs that the delayed feedbacks need. The quantizer reads the last
    stage's output, so D is zero and the STF is the diagram's own."""
    offsets, count = [], 0
    for stage in loop.stages:
        if stage.kind not in ("integrator", "resonator"):
            raise LoopError(f"loop {loop.name}: the ABCD form holds delaying integrators and "
                            f"resonators only, not a {stage.kind}")
        offsets.append(count)
        count += 2 if stage.kind == "resonator" else 1
    past = count
    delays = max(stage.delay for stage in loop.stages)
    order = count + delays
    matrix = np.zeros((order + 1, order + 2))
    a, b, c = matrix[:order, :order], matrix[:order, order:], matrix[order:, :order]

    for index, (stage, row) in enumerate(zip(loop.stages, offsets)):
        if stage.kind == "integrator":
            a[row, row] += 1.0
        else:
            a[row, row + 1] += 1.0
            a[row + 1, row] = 1.0
        if index == 0:
            b[row, 0] += float(stage.gain)
        else:
            a[row, offsets[index - 1]] += float(stage.gain)
        if stage.delay == 0:
            b[row, 1] -= float(stage.feedback)
        else:
            a[row, past + stage.delay - 1] -= float(stage.feedback)

    # quantizer output history
    for step in range(delays):
        if step == 0:
            b[past, 1] = 1.0
        else:
            a[past + step, past + step - 1] = 1.0

    c[0, offsets[-1]] = 1.0
    return matrix


def simulate_dsm(form, u):
    """Single-bit run of pydsm's simulateDSM on an NTF in zpk form or an ABCD matrix; the
    output is +1 or -1, as polnyq's y in units of Vref."""
    simulator = _pydsm_simulator()
    u = np.ascontiguousarray(u, dtype=np.float64)
    v = np.asarray(simulator(u, form, nlev=2)[0], dtype=np.float64).ravel()
    if v.shape != u.shape:
        raise LoopError(f"simulateDSM gave {v.size} samples for {u.size}")
    return v


# second simulation of the SQNR table

@dataclass(frozen=True)
class SecondRow:
    label: str
    osr: int
    polnyq: float
    pydsm: float

    @property
    def difference(self):
        return self.pydsm - self.polnyq


@dataclass(frozen=True)
class Agreement:
    label: str
    samples: int
    ntf_form: int           # leading samples equal with simulateDSM on the NTF
    abcd_form: int          # the same with simulateDSM on the ABCD matrix of the diagram


def second_simulation(loops, setup, osrs=SECOND_OSRS, amplitude=HALF_SCALE):
    """SQNR of the conventional and the built loop at delta 0 from polnyq and from
    simulateDSM on the same input, and how long their bitstreams agree."""
    u = setup.sine(amplitude)
    rows, agreements = [], []
    for label, loop in (("conventional", loops.conventional), ("type II", loops.built)):
        ours = simulate(loop, u, 1, 0.0, record=False).y
        from_ntf = simulate_dsm(ntf_zpk(loop), u)
        from_abcd = simulate_dsm(abcd(loop), u)
        ours_power, theirs_power = setup.spectrum(ours), setup.spectrum(from_ntf)
        for osr in osrs:
            rows.append(SecondRow(label, osr,
                                  spectrum.sqnr_db(ours_power, setup.bin, setup.points, osr),
                                  spectrum.sqnr_db(theirs_power, setup.bin, setup.points, osr)))
        agreements.append(Agreement(label, u.size, leading_agreement(ours, from_ntf),
                                    leading_agreement(ours, from_abcd)))
    return rows, agreements


# speed side by side

def median_rate(samples, seconds):
    """Median samples per second over timed runs."""
    if not seconds:
        raise LoopError("no timed run")
    for value in seconds:
        if (isinstance(value, bool) or not isinstance(value, (int, float))
                or not math.isfinite(value) or value <= 0):
            raise LoopError(f"a run time of {value!r} s is not a positive duration")
    return samples / statistics.median(seconds)


@dataclass(frozen=True)
class Speed:
    core: int
    cores: int
    runs: int
    samples: int
    polnyq: float
    ntf_form: float
    abcd_form: float
    same_bitstream: bool


@contextlib.contextmanager
def one_core():
    """This process on the lowest core it may use, so that both simulators share it; the
    old affinity comes back afterwards, because child processes would inherit the pin."""
    before = os.sched_getaffinity(0)
    core = min(before)
    os.sched_setaffinity(0, {core})
    try:
        yield core
    finally:
        os.sched_setaffinity(0, before)


def bench(loop, u, runs=BENCH_RUNS):
    """polnyq's simulator against simulateDSM on the same loop and input, interleaved run by
    run on one core, after a warm-up of each."""
    if isinstance(runs, bool) or not isinstance(runs, int) or runs < 1:
        raise LoopError(f"bench runs must be a whole number of at least 1, not {runs!r}")
    u = np.ascontiguousarray(u, dtype=np.float64)
    ntf_form, abcd_form = ntf_zpk(loop), abcd(loop)
    timings = {"polnyq": [], "ntf": [], "abcd": []}
    same = True
    with one_core() as core:
        simulate(loop, u[:1024], 1, 0.0, record=False)
        simulate_dsm(ntf_form, u[:1024])
        for _ in range(runs):
            start = time.perf_counter()
            ours = simulate(loop, u, 1, 0.0, record=False).y
            timings["polnyq"].append(time.perf_counter() - start)

            start = time.perf_counter()
            simulate_dsm(ntf_form, u)
            timings["ntf"].append(time.perf_counter() - start)

            start = time.perf_counter()
            theirs = simulate_dsm(abcd_form, u)
            timings["abcd"].append(time.perf_counter() - start)
            same = same and bool(np.array_equal(ours, theirs))

    return Speed(core, os.cpu_count() or 0, runs, u.size,
                 median_rate(u.size, timings["polnyq"]), median_rate(u.size, timings["ntf"]),
                 median_rate(u.size, timings["abcd"]), same)
