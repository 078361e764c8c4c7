"""Symbolic loop: NTF and STF against the noise-folding paper's Table I."""

from fractions import Fraction

import pytest
import sympy

from polnyq.loop import diagram
from polnyq.loop.diagram import LoopError, Loop, Stage, z

w = z ** -1


def same(first, second):
    return sympy.simplify(first - second) == 0


def test_2dc1nyq_matches_table_i():
    loop = diagram.named("type2_2dc1nyq", (Fraction(2, 5), 1))
    ntf, stf = diagram.transfer(loop)
    denominator = 1 - w + sympy.Rational(2, 5) * w ** 2
    assert same(ntf, (1 - w) ** 2 * (1 + w) / denominator)
    assert same(stf, sympy.Rational(2, 5) * w ** 2 / denominator)

    # double zero at z = 1, one at z = -1
    numerator, _ = sympy.fraction(sympy.cancel(ntf))
    assert sympy.roots(sympy.Poly(numerator, z)) == {1: 2, -1: 1}


def test_4dc1nyq_matches_table_i():
    loop = diagram.named("type2_4dc1nyq", diagram.TABLE_I["type2_4dc1nyq"])
    ntf, stf = diagram.transfer(loop)
    R = sympy.Rational
    denominator = (1 - 3 * w + R(13, 4) * w ** 2 - R(752, 512) * w ** 3 + R(113, 512) * w ** 4)
    assert same(ntf, (1 - w) ** 4 * (1 + w) / denominator)
    assert same(stf, R(1, 512) * w ** 4 / denominator)


def test_table_i_mismatch_is_seen():
    loop = diagram.named("type2_2dc1nyq", (Fraction(2, 5), 1))
    ntf, _ = diagram.transfer(loop)
    wrong = (1 - w) ** 2 * (1 + w) / (1 - w + sympy.Rational(3, 5) * w ** 2)
    assert not same(ntf, wrong)


def test_conventional_loop():
    ntf, stf = diagram.transfer(diagram.conventional())
    assert same(ntf, (1 - w) ** 2)
    assert same(stf, w ** 2)


def test_spec_floats_read_exactly():
    loop = diagram.named("type2_2dc1nyq", [0.4, 1.0])
    assert loop.stages[0].gain == Fraction(2, 5)
    assert diagram.transfer(loop) == diagram.transfer(diagram.named("type2_2dc1nyq", (Fraction(2, 5), 1)))


def test_state_scaling_keeps_ntf_and_stf():
    loop = diagram.named("type2_2dc1nyq", [0.4, 1.0])
    scaled = diagram.built(loop, 0.2)
    assert scaled.stages[0].gain == scaled.stages[0].feedback == Fraction(1, 5)
    assert scaled.stages[1].gain == 2 and scaled.stages[1].feedback == 1
    for original, rescaled in zip(diagram.transfer(loop), diagram.transfer(scaled)):
        assert same(original, rescaled)


def test_last_state_is_not_scaled():
    loop = diagram.named("type2_2dc1nyq", [0.4, 1.0])
    with pytest.raises(LoopError, match="drives the quantizer"):
        diagram.scale_state(loop, 1, 2)
    with pytest.raises(LoopError, match="positive"):
        diagram.scale_state(loop, 0, -1)


def test_delay_free_loop_is_refused():
    # a non-delaying accumulator fed back without delay reaches the quantizer at once
    loop = Loop("delay_free", (Stage("accumulator", Fraction(1), Fraction(1), 0),))
    with pytest.raises(LoopError, match="delay-free"):
        diagram.transfer(loop)


def test_one_delay_makes_it_realisable():
    loop = Loop("delayed", (Stage("accumulator", Fraction(1), Fraction(1), 1),))
    ntf, _ = diagram.transfer(loop)
    assert same(ntf, 1 - w)


def test_resonator_without_its_delay_is_unstable():
    # Table I's loop without the digital delay can be realised, but near z = -1 the resonator's
    # feedback turns positive (section III-C) and an NTF pole leaves the unit circle
    loop = Loop("no_delay", (Stage("integrator", Fraction(2, 5), Fraction(2, 5)),
                             Stage("resonator", Fraction(1), Fraction(1), 0)))
    ntf, _ = diagram.transfer(loop)
    _, denominator = sympy.fraction(sympy.cancel(ntf))
    poles = sympy.Poly(denominator, z).nroots()
    assert max(abs(pole) for pole in poles) > 1.5

    table_i = diagram.named("type2_2dc1nyq", [0.4, 1.0])
    _, denominator = sympy.fraction(sympy.cancel(diagram.transfer(table_i)[0]))
    assert max(abs(pole) for pole in sympy.Poly(denominator, z).nroots()) < 0.64


def test_unknown_loop_name():
    with pytest.raises(LoopError, match="unknown loop 'type3_2dc1nyq'.*type2_2dc1nyq"):
        diagram.named("type3_2dc1nyq", [0.4, 1.0])


def test_missing_coefficient():
    with pytest.raises(LoopError, match="needs 2 coefficients.*got 1"):
        diagram.named("type2_2dc1nyq", [0.4])
    with pytest.raises(LoopError, match="needs 4 coefficients.*got 3"):
        diagram.named("type2_4dc1nyq", [1 / 16, 1 / 8, 1 / 4])
    with pytest.raises(LoopError, match="got 0"):
        diagram.named("type2_2dc1nyq", None)


def test_garbled_coefficient():
    with pytest.raises(LoopError, match="coefficient a1 must be a number"):
        diagram.named("type2_2dc1nyq", ["two fifths", 1.0])
    with pytest.raises(LoopError, match="must be a number"):
        diagram.named("type2_2dc1nyq", [True, 1.0])


def test_unknown_stage_kind():
    with pytest.raises(LoopError, match="unknown kind 'differentiator'"):
        Loop("x", (Stage("differentiator", Fraction(1), Fraction(1)),))


def test_polynomials_for_scipy():
    ntf, _ = diagram.transfer(diagram.named("type2_2dc1nyq", [0.4, 1.0]))
    numerator, denominator = diagram.polynomials(ntf)
    assert numerator == [1.0, -1.0, -1.0, 1.0]
    assert denominator == [1.0, -1.0, 0.4, 0.0]


def test_printed_form():
    ntf, stf = diagram.transfer(diagram.named("type2_2dc1nyq", [0.4, 1.0]))
    assert diagram.in_z_inverse(ntf) == ("(1 + z^-1) (1 - z^-1)^2", "1 - z^-1 + 2/5 z^-2")
    assert diagram.in_z_inverse(stf) == ("2/5 z^-2", "1 - z^-1 + 2/5 z^-2")
