"""Loop block diagrams and their NTF and STF in sympy."""

from dataclasses import dataclass, replace
from fractions import Fraction

import sympy

z = sympy.Symbol("z")

# transfer function of each block kind, in z
KINDS = {
    "integrator": z**-1 / (1 - z**-1),
    "resonator": z**-1 / (1 - z**-2),
    "accumulator": 1 / (1 - z**-1),
}


class LoopError(ValueError):
    pass


@dataclass(frozen=True)
class Stage:
    """One block of the chain. Its input is gain * (previous state) - feedback * z^-delay * y."""

    kind: str
    gain: Fraction
    feedback: Fraction
    delay: int = 0


@dataclass(frozen=True)
class Loop:
    name: str
    stages: tuple

    def __post_init__(self):
        if not self.stages:
            raise LoopError(f"loop {self.name}: no stages")
        for index, stage in enumerate(self.stages, 1):
            if stage.kind not in KINDS:
                raise LoopError(f"loop {self.name}: stage {index} has unknown kind {stage.kind!r}, "
                                f"expected one of {', '.join(KINDS)}")
            if not isinstance(stage.delay, int) or stage.delay < 0:
                raise LoopError(f"loop {self.name}: stage {index} feedback delay must be a whole "
                                f"number of samples, not {stage.delay!r}")


def exact(value, what):
    """A coefficient as an exact fraction; floats are read through their shortest repr (0.4 -> 2/5)."""
    if isinstance(value, bool) or not isinstance(value, (int, float, Fraction, str)):
        raise LoopError(f"{what} must be a number, not {value!r}")
    try:
        result = Fraction(repr(value)) if isinstance(value, float) else Fraction(value)
    except (ValueError, ZeroDivisionError):
        raise LoopError(f"{what} must be a number, not {value!r}") from None
    return result


# named loops

def conventional(coefficients=(Fraction(1, 2), 2)):
    """Two delaying integrators with feedback to both; (1/2, 2) gives NTF = (1 - z^-1)^2."""
    a1, a2 = (exact(c, f"conventional coefficient a{i}") for i, c in enumerate(coefficients, 1))
    return Loop("conventional", (Stage("integrator", a1, a1), Stage("integrator", a2, a2)))


def type2(coefficients, name=None):
    """Type II modified loop: delaying integrators, then a resonator whose feedback passes z^-1."""
    values = [exact(c, f"coefficient a{i}") for i, c in enumerate(coefficients, 1)]
    if len(values) < 1:
        raise LoopError("a type II loop needs at least the resonator's coefficient")
    stages = [Stage("integrator", a, a) for a in values[:-1]]
    stages.append(Stage("resonator", values[-1], values[-1], delay=1))
    return Loop(name or f"type2_{len(values)}dc1nyq", tuple(stages))


NAMED = {
    "conventional": (2, conventional),
    "type2_2dc1nyq": (2, lambda a: type2(a, "type2_2dc1nyq")),
    "type2_4dc1nyq": (4, lambda a: type2(a, "type2_4dc1nyq")),
}

TABLE_I = {
    "type2_2dc1nyq": (Fraction(2, 5), Fraction(1)),
    "type2_4dc1nyq": (Fraction(1, 16), Fraction(1, 8), Fraction(1, 4), Fraction(1)),
}


def named(name, coefficients):
    if name not in NAMED:
        raise LoopError(f"unknown loop {name!r}, expected one of {', '.join(NAMED)}")
    count, build = NAMED[name]
    if coefficients is None or len(coefficients) != count:
        given = 0 if coefficients is None else len(coefficients)
        raise LoopError(f"loop {name} needs {count} coefficients (a1 to a{count}), got {given}")
    return build(coefficients)


def scale_state(loop, index, factor):
    """Scale state `index` (0-based) by `factor`: its input weights times factor, the next
    stage's weight on it divided by factor. The quantizer input is left alone, so the
    bitstream does not change."""
    factor = exact(factor, "state scale")
    if factor <= 0:
        raise LoopError(f"state scale must be positive, not {factor}")
    if not 0 <= index < len(loop.stages) - 1:
        raise LoopError(f"loop {loop.name}: only states 1 to {len(loop.stages) - 1} can be scaled, "
                        f"the last one drives the quantizer")
    stages = list(loop.stages)
    stages[index] = replace(stages[index], gain=stages[index].gain * factor,
                            feedback=stages[index].feedback * factor)
    stages[index + 1] = replace(stages[index + 1], gain=stages[index + 1].gain / factor)
    return Loop(loop.name, tuple(stages))


def built(loop, a1_built):
    """The loop as built: the first state rescaled so that its input weight is a1_built."""
    a1 = loop.stages[0].gain
    return scale_state(loop, 0, exact(a1_built, "a1_built") / a1)


# symbolic analysis

def loop_filter(loop):
    """(A, B) with quantizer input V = A U - B Y."""
    to_input, from_output = sympy.Integer(1), sympy.Integer(0)
    for stage in loop.stages:
        block = KINDS[stage.kind]
        gain = sympy.Rational(stage.gain.numerator, stage.gain.denominator)
        feedback = sympy.Rational(stage.feedback.numerator, stage.feedback.denominator)
        to_input = block * gain * to_input
        from_output = block * (gain * from_output + feedback * z**-stage.delay)
    return sympy.cancel(to_input), sympy.cancel(from_output)


def transfer(loop):
    """(NTF, STF) as rational functions of z, with a check that the loop can be realised."""
    to_input, from_output = loop_filter(loop)
    at_infinity = sympy.limit(from_output, z, sympy.oo)
    if at_infinity != 0:
        raise LoopError(f"loop {loop.name} cannot be realised: y reaches the quantizer input "
                        f"through a delay-free path (loop gain {at_infinity} at z = infinity)")
    ntf = sympy.cancel(1 / (1 + from_output))
    stf = sympy.cancel(to_input / (1 + from_output))
    return ntf, stf


def polynomials(expression):
    """Numerator and denominator coefficients in powers of z^-1, as floats, for scipy.signal."""
    numerator, denominator = sympy.fraction(sympy.cancel(sympy.together(expression)))
    top = sympy.Poly(numerator, z)
    bottom = sympy.Poly(denominator, z)
    degree = max(top.degree(), bottom.degree())

    def descending(poly):
        coefficients = [0.0] * (degree + 1)
        for (power,), value in poly.terms():
            coefficients[degree - power] = float(value)
        return coefficients

    top_c, bottom_c = descending(top), descending(bottom)
    scale = bottom_c[0]
    return [c / scale for c in top_c], [c / scale for c in bottom_c]


def _terms(poly_in_w):
    """'1 - z^-1 + 2/5 z^-2' from a polynomial in w = z^-1."""
    text = ""
    for power in range(poly_in_w.degree() + 1):
        value = poly_in_w.coeff_monomial(sympy.Symbol("w") ** power)
        if value == 0:
            continue
        magnitude = abs(value)
        factor = "" if magnitude == 1 and power else f"{magnitude}" + (" " if power else "")
        term = factor + ("" if power == 0 else "z^-1" if power == 1 else f"z^-{power}")
        if not text:
            text = ("-" if value < 0 else "") + term
        else:
            text += (" - " if value < 0 else " + ") + term
    return text or "0"


def in_z_inverse(expression):
    """Numerator (factored) and denominator of a rational function of z, in powers of z^-1."""
    w = sympy.Symbol("w")
    numerator, denominator = sympy.fraction(sympy.cancel(expression.subs(z, 1 / w)))
    lead = sympy.Poly(denominator, w).eval(0)
    numerator = sympy.expand(numerator / lead)
    denominator = sympy.Poly(sympy.expand(denominator / lead), w)
    factors = []
    constant, parts = sympy.factor_list(numerator, w)
    for base, power in parts:
        if base == w:
            factors.append("z^-1" if power == 1 else f"z^-{power}")
            continue
        inner = _terms(sympy.Poly(base * sympy.sign(sympy.Poly(base, w).eval(0) or 1), w))
        if sympy.Poly(base, w).eval(0) < 0:
            constant *= (-1) ** power
        factors.append(f"({inner})" + (f"^{power}" if power > 1 else ""))
    prefix = "" if constant == 1 else "-" if constant == -1 else f"{constant} "
    return prefix + " ".join(factors), _terms(denominator)
