"""Behavioural simulator and SQNR measurement, each against a second calculation."""

import math

import numpy as np
import pytest
from scipy import signal

from polnyq.loop import diagram, spectrum, study
from polnyq.loop.diagram import LoopError
from polnyq.loop.simulate import levels_to_y, mismatch, simulate, simulate_ensemble

TYPE2 = diagram.named("type2_2dc1nyq", [0.4, 1.0])
BUILT = diagram.built(TYPE2, 0.2)
CONVENTIONAL = diagram.conventional()


def tone(amplitude=0.5, samples=20000, bin_=37, points=4096):
    return spectrum.sine(amplitude, bin_, points, 1, samples - points)


# simulator against the sympy transfer functions

@pytest.mark.parametrize("loop", [TYPE2, BUILT, CONVENTIONAL,
                                  diagram.named("type2_4dc1nyq", diagram.TABLE_I["type2_4dc1nyq"])],
                         ids=lambda loop: loop.name + str(loop.stages[0].gain))
def test_output_is_stf_u_plus_ntf_e(loop):
    u = tone(0.3)
    run = simulate(loop, u, bits=5)
    error = run.y - run.states[:, -1]
    ntf, stf = diagram.transfer(loop)
    linear = (signal.lfilter(*diagram.polynomials(stf), u)
              + signal.lfilter(*diagram.polynomials(ntf), error))
    assert np.max(np.abs(linear - run.y)) < 1e-9


def test_mismatch_follows_equation_3():
    u = tone(0.4, 2000)
    delta = 0.01
    run = simulate(BUILT, u, bits=1, delta=delta)
    a1 = float(BUILT.stages[0].gain)
    n = np.arange(1, u.size)
    expected = a1 * (1 + (-1.0) ** n * delta) * (u[n - 1] - run.y[n - 1])
    assert np.allclose(np.diff(run.states[:, 0]), expected, rtol=0, atol=1e-12)
    # first sample: x1(0) = x1(-1) + a1 (1 + delta) (u(-1) - d(-1)) with both zero
    assert run.states[0, 0] == 0.0


def test_quantizer_levels():
    u = tone(0.9)
    assert set(np.unique(simulate(TYPE2, u, bits=1).y)) == {-1.0, 1.0}
    levels = np.unique(simulate(CONVENTIONAL, u, bits=3).y)
    grid = np.linspace(-1, 1, 8)
    assert levels.size > 4
    assert np.all(np.isclose(levels[:, None], grid[None, :], rtol=0, atol=1e-12).any(axis=1))


def test_scaled_loop_gives_the_same_bitstream():
    setup = study.setup((32,), points=2 ** 14, records=2)
    for delta in (0.0, 0.001):
        assert study.same_bitstream(TYPE2, BUILT, 0.7, setup, delta) is None
    # a scaling that changes the NTF does not
    other = diagram.named("type2_2dc1nyq", [0.2, 1.0])
    assert study.same_bitstream(TYPE2, other, 0.7, setup) is not None


def test_ensemble_equals_single_runs():
    u = tone(0.6, 5000)
    deltas = [0.0, 0.002, -0.001]
    codes, peaks = simulate_ensemble(BUILT, u, deltas, bits=3)
    for member, delta in enumerate(deltas):
        run = simulate(BUILT, u, 3, delta)
        assert np.array_equal(levels_to_y(codes[member], 3), run.y)
        assert np.array_equal(peaks[member], run.peaks)


@pytest.mark.parametrize("text, value", [("0.001", 0.001), ("0.1%", 0.001), (" -0.2 % ", -0.002),
                                         (0, 0.0), (1e-3, 0.001)])
def test_delta_forms(text, value):
    assert mismatch(text) == pytest.approx(value)


@pytest.mark.parametrize("text, message", [("abc", "must be a number"), ("%", "must be a number"),
                                           (None, "must be a number"), (True, "must be a number"),
                                           ("nan", "finite"), (math.inf, "finite"),
                                           (1.0, "under 1"), ("-100%", "under 1")])
def test_bad_delta(text, message):
    with pytest.raises(LoopError, match=message):
        mismatch(text)
    with pytest.raises(LoopError, match=message):
        simulate(BUILT, tone(0.5, 100, 3, 64), delta=text)


def test_just_under_unit_delta_runs():
    simulate(BUILT, tone(0.5, 100, 3, 64), delta=0.999)


@pytest.mark.parametrize("bits", [0, 9, 2.0, "1"])
def test_bad_bits(bits):
    with pytest.raises(LoopError, match="quantizer bits"):
        simulate(BUILT, tone(0.5, 100, 3, 64), bits=bits)


def test_bad_input_sequence():
    with pytest.raises(LoopError, match="not finite"):
        simulate(BUILT, [0.0, math.nan])
    with pytest.raises(LoopError, match="non-empty 1-D"):
        simulate(BUILT, [])


def test_accumulator_is_not_simulated():
    loop = diagram.Loop("x", (diagram.Stage("accumulator", 1, 1, 1),))
    with pytest.raises(LoopError, match="delaying integrators and resonators only"):
        simulate(loop, [0.0, 0.1])


# SQNR measurement against a hand calculation

def test_sqnr_of_sine_in_white_noise():
    # white noise of variance s^2 puts s^2 / OSR in band; A^2/2 over that is the SQNR
    points, records, osr, amplitude, sigma = 2 ** 14, 16, 8, 0.5, 1e-3
    bin_ = spectrum.signal_bin(points, osr)
    rng = np.random.default_rng(7)
    y = spectrum.sine(amplitude, bin_, points, records) + rng.normal(0, sigma, points * records)
    power = spectrum.power_spectrum(y, points, records)
    expected = 10 * math.log10(amplitude ** 2 / 2 / (sigma ** 2 / osr))
    assert spectrum.sqnr_db(power, bin_, points, osr) == pytest.approx(expected, abs=0.3)
    # twice the noise, 6 dB less
    y2 = spectrum.sine(amplitude, bin_, points, records) + rng.normal(0, 2 * sigma, points * records)
    power2 = spectrum.power_spectrum(y2, points, records)
    assert spectrum.sqnr_db(power2, bin_, points, osr) == pytest.approx(expected - 6.02, abs=0.3)


def test_band_bins_limit():
    assert spectrum.band_bins(2 ** 16, 4096) == 8
    with pytest.raises(LoopError, match="OSR 8192 leaves 4 in-band bins.*at least 8"):
        spectrum.band_bins(2 ** 16, 8192)
    with pytest.raises(LoopError, match="leaves 7 in-band bins"):
        spectrum.band_bins(2 ** 16 - 2 ** 12 * 2, 4096)   # 57344 / 8192 = 7
    with pytest.raises(LoopError, match="whole number"):
        spectrum.band_bins(2 ** 16, "32")


def test_signal_bin_sits_inside_the_narrowest_band():
    assert spectrum.signal_bin(2 ** 18, 2048) == 31
    assert spectrum.signal_bin(2 ** 16, 4096) == 3
    power = np.ones(2 ** 15 + 1)
    spectrum.inband(power, 3, 2 ** 16, 4096)
    with pytest.raises(LoopError, match="not inside"):
        spectrum.inband(power, 2, 2 ** 16, 4096)
    with pytest.raises(LoopError, match="not inside"):
        spectrum.inband(power, 8, 2 ** 16, 4096)


def test_signal_bins_refilled_from_neighbours():
    # flat noise of 1 per bin and a signal of 100 in bins 4 to 6: noise is 1 per band bin
    power = np.ones(1025)
    power[4:7] = [30.0, 40.0, 30.0]
    signal_power, noise_power = spectrum.inband(power, 5, 2048, 16)
    assert signal_power == 100.0
    assert noise_power == 64.0


def test_short_record_fails():
    with pytest.raises(LoopError, match="fewer than"):
        spectrum.power_spectrum(np.zeros(100), 64, 2, 0)


# linear model against closed forms

@pytest.mark.parametrize("osr", [4, 32, 256])
def test_band_gain_of_second_order_ntf(osr):
    # |1 - e^-jw|^4 = 6 - 8 cos w + 2 cos 2w; folded |1 + e^-jw|^4 = 6 + 8 cos w + 2 cos 2w
    width = math.pi / osr
    shaped = (6 * width - 8 * math.sin(width) + math.sin(2 * width)) / math.pi
    folded = (6 * width + 8 * math.sin(width) + math.sin(2 * width)) / math.pi
    numerator, denominator = [1.0, -2.0, 1.0], [1.0, 0.0, 0.0]
    assert spectrum.band_gain(numerator, denominator, osr) == pytest.approx(shaped, rel=1e-6)
    assert spectrum.band_gain(numerator, denominator, osr, folded=True) == pytest.approx(folded, rel=1e-6)


def test_quantizer_noise_power():
    assert spectrum.quantizer_noise_power(1) == pytest.approx(4 / 12)
    assert spectrum.quantizer_noise_power(5) == pytest.approx((2 / 31) ** 2 / 12)
