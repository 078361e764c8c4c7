"""SQNR against OSR, the linear-model check, state swings, stable amplitude and the bench."""

import math
import time
from dataclasses import dataclass

import numpy as np

from polnyq.loop import diagram, spectrum
from polnyq.loop.diagram import LoopError
from polnyq.loop.simulate import mismatch, simulate, simulate_ensemble

POINTS = 2 ** 18
RECORDS = 16
SETTLE = 4096
HALF_SCALE = 0.5
TABLE_OSRS = (16, 32, 64, 128, 256)
FOLDING_OSRS = (16, 32, 64, 128, 256, 512, 1024, 2048)
FOLDING_BITS = (1, 3, 5)
LINEAR_OSRS = (32, 256)
DELTA = 0.001

# stable amplitude: bisection from half scale to Vref
OVERLOAD_DROP_DB = 6.0
BISECTION_STEPS = 10

# state swings: sines spread over the band, each a whole number of periods
STATE_FREQUENCY_FRACTIONS = (1 / 64, 1 / 8, 1 / 2, 1)

BENCH_SAMPLES = 2 ** 20
BENCH_MEMBERS = 64
BENCH_SEED = 3
BENCH_SIGMA = 0.001


@dataclass(frozen=True)
class Setup:
    """Record lengths and the test sine's bin, shared by every SQNR of one study."""

    points: int
    records: int
    settle: int
    bin: int

    def sine(self, amplitude):
        return spectrum.sine(amplitude, self.bin, self.points, self.records, self.settle)

    def spectrum(self, y):
        return spectrum.power_spectrum(y, self.points, self.records, self.settle)


def whole(value, what, least=1):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < least:
        raise LoopError(f"{what} must be a whole number of at least {least}, not {value!r}")
    return int(value)


def setup(osrs, points=POINTS, records=RECORDS, settle=SETTLE):
    points = whole(points, "points")
    records = whole(records, "records")
    settle = whole(settle, "settling samples", least=0)
    if not osrs:
        raise LoopError("no OSR given")
    for osr in osrs:
        spectrum.band_bins(points, osr)
    return Setup(points, records, settle, spectrum.signal_bin(points, max(osrs)))


@dataclass(frozen=True)
class Loops:
    conventional: diagram.Loop
    table: diagram.Loop        # the spec's loop with its coefficients as given
    built: diagram.Loop        # the same loop with the first state scaled to a1_built


def from_spec(spec):
    table = diagram.named(spec.loop, spec.coefficients)
    return Loops(diagram.conventional(), table, diagram.built(table, spec.a1_built))


def sqnr_curve(loop, osrs, study, bits=1, delta=0.0, amplitude=HALF_SCALE):
    run = simulate(loop, study.sine(amplitude), bits, delta, record=False)
    power = study.spectrum(run.y)
    return [spectrum.sqnr_db(power, study.bin, study.points, osr) for osr in osrs]


@dataclass(frozen=True)
class FoldingRow:
    osr: int
    conventional: float
    conventional_delta: float
    modified: float
    modified_delta: float

    @property
    def conventional_loss(self):
        return self.conventional - self.conventional_delta

    @property
    def modified_loss(self):
        return self.modified - self.modified_delta


def folding_table(loops, study, osrs=TABLE_OSRS, delta=DELTA, bits=1):
    """SQNR of the conventional and the modified loop at delta 0 and at `delta`."""
    delta = mismatch(delta)
    columns = [sqnr_curve(loop, osrs, study, bits, d)
               for loop in (loops.conventional, loops.built) for d in (0.0, delta)]
    return [FoldingRow(osr, *values) for osr, values in zip(osrs, zip(*columns))]


def linear_model(loop, osr, bits, delta, amplitude, frequency):
    """Predicted SQNR from equation (2) for the shaped noise and equation (9) for the folded
    noise, with white quantization noise of Delta^2 / 12. Returns dB for the shaped noise
    alone, the folded noise alone and both."""
    ntf, stf = diagram.transfer(loop)
    ntf_top, ntf_bottom = diagram.polynomials(ntf)
    stf_top, stf_bottom = diagram.polynomials(stf)
    noise = spectrum.quantizer_noise_power(bits)
    shaped = noise * spectrum.band_gain(ntf_top, ntf_bottom, osr)
    folded = delta ** 2 * noise * spectrum.band_gain(ntf_top, ntf_bottom, osr, folded=True)
    gain = abs(spectrum.response(stf_top, stf_bottom, 2 * math.pi * frequency))
    signal_power = (amplitude * gain) ** 2 / 2

    def db(power):
        return 10 * math.log10(signal_power / power) if power > 0 else math.inf

    return {"shaped": db(shaped), "folded": db(folded), "total": db(shaped + folded)}


@dataclass(frozen=True)
class Comparison:
    label: str
    osr: int
    simulated: float
    predicted: float

    @property
    def error(self):
        return self.simulated - self.predicted


def linear_comparison(loops, study, osrs=LINEAR_OSRS, bits=5, delta=DELTA):
    delta = mismatch(delta)
    frequency = study.bin / study.points
    rows = []
    for label, loop in (("conventional", loops.conventional), ("modified", loops.built)):
        simulated = sqnr_curve(loop, osrs, study, bits, delta)
        for osr, value in zip(osrs, simulated):
            predicted = linear_model(loop, osr, bits, delta, HALF_SCALE, frequency)["total"]
            rows.append(Comparison(label, osr, value, predicted))
    return rows


@dataclass(frozen=True)
class StateSwing:
    state: int
    peak: float          # V differential
    percentile: float    # 99.9th percentile of |x|, V differential


def swing(states):
    """Peak and 99.9th percentile of |x| of each column of a (samples, stages) array."""
    states = np.asarray(states, dtype=np.float64)
    if states.ndim != 2 or states.shape[0] == 0:
        raise LoopError("state swings need a (samples, stages) array with at least one sample")
    if not np.all(np.isfinite(states)):
        raise LoopError("a state is not finite; the loop has run away")
    magnitude = np.abs(states)
    return magnitude.max(axis=0), np.percentile(magnitude, 99.9, axis=0)


def state_swings(loop, amplitude, vref, osr, points=POINTS, settle=SETTLE, delta=0.0,
                 fractions=STATE_FREQUENCY_FRACTIONS):
    """Peak and 99.9th percentile of |x| for each state, the largest over sines spread from
    near DC to the band edge of `osr`."""
    edge = spectrum.band_bins(points, osr)
    peaks = np.zeros(len(loop.stages))
    percentiles = np.zeros(len(loop.stages))
    for fraction in fractions:
        bin_ = max(1, int(round(edge * fraction)))
        run = simulate(loop, spectrum.sine(amplitude, bin_, points, 1, settle), 1, delta)
        peak, percentile = swing(run.states[settle:])
        peaks = np.maximum(peaks, peak)
        percentiles = np.maximum(percentiles, percentile)
    return [StateSwing(i + 1, float(p) * vref, float(q) * vref)
            for i, (p, q) in enumerate(zip(peaks, percentiles))]


def overload_drop(sqnr, reference, amplitude, reference_amplitude=HALF_SCALE):
    """How far SQNR falls under the reference SQNR moved along 20 log10(amplitude)."""
    if not math.isfinite(sqnr):
        return math.inf
    return reference + 20 * math.log10(amplitude / reference_amplitude) - sqnr


def bisect(stable, low, high, steps=BISECTION_STEPS):
    """Largest amplitude between low and high for which stable(amplitude) holds, after a
    fixed number of halvings; low must be stable. Returns (amplitude, [(amplitude, ok)])."""
    steps = whole(steps, "bisection steps")
    trail = [(low, stable(low))]
    if not trail[0][1]:
        raise LoopError(f"the loop is not stable at {low:g} of Vref, where the search starts")
    top = stable(high)
    trail.append((high, top))
    if top:
        return high, trail
    for _ in range(steps):
        middle = 0.5 * (low + high)
        ok = stable(middle)
        trail.append((middle, ok))
        if ok:
            low = middle
        else:
            high = middle
    return low, trail


def stable_amplitude(loop, osr, study, delta=0.0, drop_db=OVERLOAD_DROP_DB, steps=BISECTION_STEPS,
                     high=1.0):
    """Largest input amplitude (of Vref) whose in-band SQNR at `osr` stays within drop_db of
    the half-scale SQNR moved along the amplitude, by bisection from half scale to `high`."""
    spectrum.band_bins(study.points, osr)

    def sqnr_at(amplitude):
        run = simulate(loop, study.sine(amplitude), 1, delta, record=False)
        if not np.all(np.isfinite(run.peaks)):
            return -math.inf
        return spectrum.sqnr_db(study.spectrum(run.y), study.bin, study.points, osr)

    reference = sqnr_at(HALF_SCALE)

    def stable(amplitude):
        return overload_drop(sqnr_at(amplitude), reference, amplitude) <= drop_db

    return bisect(stable, HALF_SCALE, high, steps)


def leading_agreement(first, second):
    """Samples of two bitstreams that agree from the start."""
    first, second = np.asarray(first), np.asarray(second)
    if first.shape != second.shape:
        raise LoopError(f"bitstreams of {first.size} and {second.size} samples")
    differ = np.flatnonzero(first != second)
    return int(differ[0]) if differ.size else int(first.size)


def same_bitstream(first, second, amplitude, study, delta=0.0, bits=1):
    """Index of the first sample where two loops' outputs differ, or None."""
    u = study.sine(amplitude)
    one = simulate(first, u, bits, delta, record=False).y
    two = simulate(second, u, bits, delta, record=False).y
    agreed = leading_agreement(one, two)
    return None if agreed == one.size else agreed


def bench_input(samples):
    """The bench's half-scale sine, repeated to `samples`."""
    samples = whole(samples, "bench samples")
    return np.resize(spectrum.sine(HALF_SCALE, 31, POINTS, 1, 0), samples)


def bench(loop, samples=BENCH_SAMPLES, members=BENCH_MEMBERS, seed=BENCH_SEED, sigma=BENCH_SIGMA):
    """Samples per second of one single-bit run and of an ensemble of deltas, after a
    warm-up run that compiles the kernels."""
    members = whole(members, "ensemble members")
    u = bench_input(samples)
    deltas = np.random.default_rng(seed).normal(0.0, sigma, members)
    simulate(loop, u[:1024], 1, DELTA, record=False)
    simulate_ensemble(loop, u[:1024], deltas[:1])

    start = time.perf_counter()
    simulate(loop, u, 1, DELTA, record=False)
    single = samples / (time.perf_counter() - start)

    start = time.perf_counter()
    simulate_ensemble(loop, u, deltas)
    ensemble = samples * members / (time.perf_counter() - start)
    return single, ensemble
