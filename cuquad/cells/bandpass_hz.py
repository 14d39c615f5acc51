"""The band-pass AZI biquad's H(z), derived with sympy from its charge equations, against the
Improved AZI paper's equation 5 (the report row `bandpass.coefficients` of spec/cuquad.toml).

The circuit (the Improved AZI paper, sections Improved AZI circuit and Band-pass filter design;
its Fig. 3 is not in the text copy, so this is a reading of its equations 1-4, written in the
project's phases `az` and `int` of cuquad.clock, az first in every period):

- Each stage (an OTA), per side: its input capacitor from the stage's input to node x (the OTA's
  input); Ci from node y to the stage's output; switch x-y closed while the stage integrates.
  While the stage auto-zeroes, switch x-output is closed and the OTA's reset switches hold the
  output at VCM: x and the output sit at VCM, y floats and Ci keeps its charge.
- Stage 1 integrates in `int`, auto-zeroes in `az`: C1 from the filter's input (a continuous
  source) to x1, Ci1 from y1 to its output, Cf from stage 2's output to x1 crossed between the
  two sides (negative feedback: the other plate sees -V(o2)).
- Stage 2 integrates in `az`, auto-zeroes in `int`: C2 from stage 1's output to x2, Ci2 from y2
  to its output, Cc across x2 and its output (unswitched: both its plates sit at VCM in every
  auto-zero, so it is discharged each period).
- The filter's output is stage 2's output at the end of its integrating window.
- Optionally a parasitic Cp from each x node to ground, and OTAs of finite DC gain A: while a
  stage integrates V(x) = -V(out)/A (ideal: V(x) = 0); while it auto-zeroes x is at VCM.

Voltages are small-signal, from VCM. The derivation writes, for every node of every stage and
both phases, one equation at the end of the phase's window of period n (`charge_equations`):
  integrating phase: x (charge of the island x+y now = its charge at the end of the phase
  before), y (the switch: V(y) = V(x)), out (the OTA: V(x) = 0, or A V(x) + V(out) = 0);
  auto-zero phase: x (V(x) = 0), y (charge of the floating y now = at the end of the phase
  before), out (V(out) = 0).
The phase before `int` of period n is `az` of period n; the phase before `az` of period n is
`int` of period n-1: either way half a clock period earlier. Each sampled voltage is then
z-transformed at its own sampling instant (the end of its phase's window), so a value taken at
the end of the phase before carries z^-1/2 (the symbol W here); the continuous input sampled at
either phase has the one transform X. The linear system is solved for the output over X.

With ideal OTAs the result has the form of the paper's equation 5,
    H(z) = g (z^-1 - z^-1/2) / (1 - a1 z^-1 + a2 z^-2),
g = C1 C2 / (Ci1 (Ci2 + Cc)), a1 = (2 Ci2 + Cc)/(Ci2 + Cc) - Cf C2 / (Ci1 (Ci2 + Cc)),
a2 = Ci2 / (Ci2 + Cc). The published three numbers are read from the table's row
`bandpass.coefficients` (its `published` entry), never written here; `coefficient_report` sets
each against the derived value, with their ratio, and edits neither side.

`python -m cuquad.cells.bandpass_hz` prints the equations, H(z), the comparison, f0 and Q of the
derived pole pair, and the finite-gain table.
"""

from __future__ import annotations

import argparse
import cmath
import math
import sys
from dataclasses import dataclass
from decimal import Decimal
from fractions import Fraction
from functools import lru_cache
from pathlib import Path
from typing import Any, Mapping, Sequence

import sympy as sp  # type: ignore[import-untyped]
from sympy.polys.matrices import DomainMatrix  # type: ignore[import-untyped]

from cuquad.clock import AZ, INT, PHASES
from cuquad.spec.table import DEFAULT_TABLE, SpecError, Table, load_table

ROW_ID = "bandpass.coefficients"
CAP_NAMES = ("C1", "C2", "Ci1", "Ci2", "Cc", "Cf")
CP_NAME = "Cp"
# pF: the capacitor set of the Improved AZI paper, section Band-pass filter design
PAPER_CAPS: Mapping[str, float] = {"C1": 0.5, "C2": 2.31, "Ci1": 1.95, "Ci2": 2.15, "Cc": 0.3, "Cf": 1.92}
FINITE_GAINS = (25.0, 30.0, 100.0, 300.0, 1000.0)

# The form of the paper's equation 5 (its signs and delays; its three numbers are the table's):
#   H(z) = g (z^-1 - z^-1/2) / (1 - a1 z^-1 + a2 z^-2)
# numerator: delay in clock periods -> the sign multiplying g; denominator: delay -> the sign
# multiplying a1 (delay 1) and a2 (delay 2); the constant term is 1.
COEFFICIENTS = ("g", "a1", "a2")
PAPER_NUMERATOR_FORM: Mapping[Fraction, int] = {Fraction(1): +1, Fraction(1, 2): -1}
PAPER_DENOMINATOR_FORM: Mapping[Fraction, tuple[str, int]] = {Fraction(1): ("a1", -1), Fraction(2): ("a2", +1)}

# sympy symbols
W = sp.Symbol("W")  # z^-1/2: half a clock period's delay
Z = sp.Symbol("z")
X = sp.Symbol("X")  # the input's transform
N = sp.Symbol("n", integer=True)  # the period index
GAIN = sp.Symbol("A", positive=True)  # the OTAs' DC gain
CP = sp.Symbol(CP_NAME, nonnegative=True)  # parasitic capacitance at each x node
CAPS: Mapping[str, Any] = {name: sp.Symbol(name, positive=True) for name in CAP_NAMES}
SYMBOLS: Mapping[str, Any] = {**CAPS, CP_NAME: CP}

GROUND = "0"
INPUT = "in"


class CoefficientError(ValueError):
    """The derivation or the comparison cannot be made: a missing or garbled `published` entry,
    a circuit whose H(z) is not a biquad of the expected kind, poles outside the unit circle."""


# ---------------------------------------------------------------- the circuit


@dataclass(frozen=True)
class Cap:
    """A capacitor (symbol `name`) from node `a` (on a stage's x or y side) to node `b`;
    `crossed`: joined to the other side of the differential circuit, so its far plate sees
    -V(b)."""

    name: str
    a: str
    b: str
    crossed: bool = False


@dataclass(frozen=True)
class Stage:
    """An AZI stage: OTA input x, integrating node y, output `out`; it integrates in
    `integrates_in` and auto-zeroes in the other phase."""

    name: str
    integrates_in: str
    x: str
    y: str
    out: str

    @property
    def resets_in(self) -> str:
        return other_phase(self.integrates_in)


@dataclass(frozen=True)
class Circuit:
    """Stages, capacitors and the stage whose output is the filter's output."""

    stages: tuple[Stage, ...]
    caps: tuple[Cap, ...]
    output: str

    def stage(self, name: str) -> Stage:
        for s in self.stages:
            if s.name == name:
                return s
        raise CoefficientError(f"no stage {name!r}")

    @property
    def output_phase(self) -> str:
        """The output is read at the end of its stage's integrating window."""
        return self.stage(self.output).integrates_in


def other_phase(phase: str) -> str:
    if phase not in PHASES:
        raise CoefficientError(f"phase {phase!r} is not one of {PHASES}")
    return INT if phase == AZ else AZ


def previous(phase: str) -> tuple[str, int]:
    """The phase before `phase` and its period offset: az comes first in every period, so the
    phase before int of period n is az of period n, and the phase before az of period n is int
    of period n-1."""
    other_phase(phase)  # an unknown phase raises
    return (AZ, 0) if phase == INT else (INT, -1)


def offset(phase: str) -> Fraction:
    """When the phase's window ends within a period, in periods from the az window's end."""
    other_phase(phase)  # an unknown phase raises
    return Fraction(0) if phase == AZ else Fraction(1, 2)


def bandpass(stage1_integrates_in: str = INT, stage2_integrates_in: str = AZ, parasitic: bool = True) -> Circuit:
    """The band-pass biquad as read above (stage 1 integrating in int, stage 2 in az). Other
    phase assignments give the variants the tests set apart; `parasitic` adds Cp at each x."""
    s1 = Stage("1", stage1_integrates_in, "x1", "y1", "o1")
    s2 = Stage("2", stage2_integrates_in, "x2", "y2", "o2")
    caps = [Cap("C1", "x1", INPUT), Cap("Ci1", "y1", "o1"), Cap("Cf", "x1", "o2", crossed=True),
            Cap("C2", "x2", "o1"), Cap("Ci2", "y2", "o2"), Cap("Cc", "x2", "o2")]
    if parasitic:
        caps += [Cap(CP_NAME, "x1", GROUND), Cap(CP_NAME, "x2", GROUND)]
    return Circuit((s1, s2), tuple(caps), output="2")


# ---------------------------------------------------------------- charge equations


def voltage(node: str, phase: str, k: int = 0) -> Any:
    """The voltage of `node` at the end of `phase`'s window of period n + k (a sympy function of
    the period index; ground is 0; the input is the source sampled at that instant)."""
    if node == GROUND:
        return sp.Integer(0)
    return sp.Function(f"V_{node}_{phase}")(N + k)


def node_charge(c: Circuit, node: str, phase: str, k: int = 0) -> Any:
    """The charge on the plates at `node` at the end of `phase` of period n + k."""
    q = sp.Integer(0)
    for cap in c.caps:
        if node not in (cap.a, cap.b):
            continue
        far = cap.b if node == cap.a else cap.a
        sign = -1 if cap.crossed else 1
        q += SYMBOLS[cap.name] * (voltage(node, phase, k) - sign * voltage(far, phase, k))
    return q


@dataclass(frozen=True)
class ChargeEquation:
    """One equation of node `node` at the end of `phase` of period n: `law` is "charge" (charge
    conservation since the end of the phase before), "switch" (V(y) = V(x)), "ota" (the OTA's
    input against its output) or "reset" (held at VCM). `eq` is lhs - rhs (= 0), in the time
    domain (functions of n)."""

    stage: str
    node: str
    phase: str
    law: str
    eq: Any

    def __str__(self) -> str:
        return f"{self.node} @ {self.phase} ({self.law}): {sp.sstr(self.eq)} = 0"


def charge_equations(c: Circuit, finite_gain: bool) -> list[ChargeEquation]:
    """One equation per node (x, y, out of each stage) per phase, at the end of the phase's
    window of period n."""
    out: list[ChargeEquation] = []
    for s in c.stages:
        for phase in PHASES:
            before, k = previous(phase)
            if phase == s.integrates_in:
                island_now = node_charge(c, s.x, phase) + node_charge(c, s.y, phase)
                island_before = node_charge(c, s.x, before, k) + node_charge(c, s.y, before, k)
                ota = (GAIN * voltage(s.x, phase) + voltage(s.out, phase)) if finite_gain else voltage(s.x, phase)
                out += [ChargeEquation(s.name, s.x, phase, "charge", island_now - island_before),
                        ChargeEquation(s.name, s.y, phase, "switch", voltage(s.y, phase) - voltage(s.x, phase)),
                        ChargeEquation(s.name, s.out, phase, "ota", ota)]
            else:
                out += [ChargeEquation(s.name, s.x, phase, "reset", voltage(s.x, phase)),
                        ChargeEquation(s.name, s.y, phase, "charge",
                                       node_charge(c, s.y, phase) - node_charge(c, s.y, before, k)),
                        ChargeEquation(s.name, s.out, phase, "reset", voltage(s.out, phase))]
    return out


def _transform_symbol(node: str, phase: str) -> Any:
    return X if node == INPUT else sp.Symbol(f"{node}_{phase}")


def z_transform(eq: Any, phase: str) -> Any:
    """The z-transform of an equation written at the end of `phase` of period n: every sample
    V_node_q(n + k) becomes its transform (taken at its own sampling instant) times W^d, d the
    half periods it lies before the equation's instant. The input has one transform, X."""
    subs: dict[Any, Any] = {}
    for app in eq.atoms(sp.core.function.AppliedUndef):
        name = str(app.func)
        if not name.startswith("V_"):
            raise CoefficientError(f"{name}: not a node voltage")
        node, q = name[2:].rsplit("_", 1)
        k = sp.expand(app.args[0] - N)
        if not k.is_integer:
            raise CoefficientError(f"{app}: not a whole period offset")
        delay = 2 * (offset(phase) - (int(k) + offset(q)))
        if delay.denominator != 1 or delay < 0:
            raise CoefficientError(f"{app} in an equation at the end of {phase}: delay {delay} half periods")
        subs[app] = _transform_symbol(node, q) * W ** int(delay)
    return sp.expand(eq.xreplace(subs))


@dataclass(frozen=True)
class Derivation:
    """H(W) = V(out)/X with W = z^-1/2, as numerator and denominator coefficient maps (power of
    W -> expression), normalised so the denominator's constant term is 1."""

    circuit: Circuit
    finite_gain: bool
    equations: tuple[ChargeEquation, ...]
    h: Any
    numerator: Mapping[int, Any]
    denominator: Mapping[int, Any]

    def h_z(self) -> Any:
        """H as an expression in z (W = z^-1/2)."""
        return self.h.subs(W, Z ** sp.Rational(-1, 2))


@lru_cache(maxsize=None)
def derive(c: Circuit, finite_gain: bool = False) -> Derivation:
    """Solve the circuit's charge equations in the z domain for H = V(output)/X."""
    eqs = charge_equations(c, finite_gain)
    transformed = [z_transform(e.eq, e.phase) for e in eqs]
    unknowns = sorted({_transform_symbol(s_node, ph) for s in c.stages for s_node in (s.x, s.y, s.out)
                       for ph in PHASES}, key=str)
    if len(transformed) != len(unknowns):
        raise CoefficientError(f"{len(transformed)} equations for {len(unknowns)} unknowns")
    # Cramer's rule with fraction-free (Bareiss) determinants over the polynomial ring of the
    # symbols: exact, with no greatest common divisor taken along the way (sympy's solve, tried
    # first, ran past 60 s in some runs of this CLI and 3 s in others)
    m, b = sp.linear_eq_to_matrix(transformed, unknowns)
    out_sym = _transform_symbol(c.stage(c.output).out, c.output_phase)
    if out_sym not in unknowns:
        raise CoefficientError(f"{out_sym} is not an unknown of the charge equations")
    mi = m.copy()
    mi[:, unknowns.index(out_sym)] = b
    dm, dmi = DomainMatrix.from_Matrix(m), DomainMatrix.from_Matrix(mi)
    det = dm.domain.to_sympy(dm.det())
    if det == 0:
        raise CoefficientError("the charge equations are singular: the output is not determined")
    h_raw = sp.cancel(dmi.domain.to_sympy(dmi.det()) / det / X)
    if h_raw.has(X):
        raise CoefficientError("H still holds the input X")
    num, den = sp.fraction(h_raw)
    pn, pd = sp.Poly(sp.expand(num), W), sp.Poly(sp.expand(den), W)
    d0 = pd.coeff_monomial(1)
    if d0 == 0:
        raise CoefficientError(f"the denominator {sp.sstr(den)} has no constant term")
    # sp.cancel only (greatest common divisors): sympy's factor picks random evaluation points
    # for multivariate polynomials and ran past 40 s on the finite-gain coefficients in one of
    # 25 test runs
    numerator = {int(mono[0]): sp.cancel(co / d0) for mono, co in pn.terms()}
    denominator = {int(mono[0]): sp.cancel(co / d0) for mono, co in pd.terms()}
    return Derivation(c, finite_gain, tuple(eqs), h_raw, numerator, denominator)


@lru_cache(maxsize=None)
def stage_pole(c: Circuit, stage: str, finite_gain: bool = False) -> Any:
    """The stage's own integrator pole (the leak: 1 for an ideal lossless integrator): its charge
    equations with the input and every other stage's voltages at zero leave
    det = d0 + d2 W^2, so its output decays as L^n with L = -d2/d0."""
    st = c.stage(stage)
    mine = {(st.x, ph) for ph in PHASES} | {(st.y, ph) for ph in PHASES} | {(st.out, ph) for ph in PHASES}
    unknowns = sorted((_transform_symbol(n, ph) for n, ph in mine), key=str)
    others = {_transform_symbol(n, ph): 0 for s in c.stages if s.name != stage
              for n in (s.x, s.y, s.out) for ph in PHASES}
    others[X] = 0
    eqs = [z_transform(e.eq, e.phase).xreplace(others) for e in charge_equations(c, finite_gain)
           if e.stage == stage]
    m, _ = sp.linear_eq_to_matrix(eqs, unknowns)
    dm = DomainMatrix.from_Matrix(m)
    p = sp.Poly(dm.domain.to_sympy(dm.det()), W)
    if set(mono[0] for mono, _ in p.terms()) - {0, 2}:
        raise CoefficientError(f"stage {stage}: determinant {p.as_expr()} is not d0 + d2 W^2")
    return sp.cancel(-p.coeff_monomial(W**2) / p.coeff_monomial(1))


def symbolic_coefficients(c: Circuit | None = None, finite_gain: bool = False) -> dict[str, Any]:
    """g, a1 and a2 in the form of equation 5 (g the numerator's z^-1 coefficient over the form's
    sign, a1 and a2 the denominator's z^-1 and z^-2 coefficients over theirs), as expressions
    in the capacitors (and A, Cp with finite_gain)."""
    d = derive(bandpass() if c is None else c, finite_gain)
    out = {"g": sp.cancel(d.numerator.get(2, sp.Integer(0)) * PAPER_NUMERATOR_FORM[Fraction(1)])}
    for delay, (name, sign) in PAPER_DENOMINATOR_FORM.items():
        out[name] = sp.cancel(d.denominator.get(int(2 * delay), sp.Integer(0)) * sign)
    return out


# ---------------------------------------------------------------- numbers


def _values(caps: Mapping[str, float], gain: float | None, cp: float) -> dict[Any, Any]:
    missing = [n for n in CAP_NAMES if n not in caps]
    extra = sorted(set(caps) - set(CAP_NAMES))
    if missing or extra:
        raise CoefficientError(f"capacitor set: missing {missing}, unknown {extra}")
    for n, v in caps.items():
        if not (math.isfinite(v) and v > 0):
            raise CoefficientError(f"{n} = {v!r}: not a finite capacitance above zero")
    if not (math.isfinite(cp) and cp >= 0):
        raise CoefficientError(f"Cp = {cp!r}: not a finite capacitance of zero or more")
    if gain is not None and not (math.isfinite(gain) and gain > 0):
        raise CoefficientError(f"A = {gain!r}: not a finite gain above zero")
    vals: dict[Any, Any] = {CAPS[n]: sp.Rational(repr(float(v))) for n, v in caps.items()}
    vals[CP] = sp.Rational(repr(float(cp)))
    if gain is not None:
        vals[GAIN] = sp.Rational(repr(float(gain)))
    return vals


@dataclass(frozen=True)
class NumericH:
    """H(z) for one capacitor set: numerator and denominator as delay (clock periods) ->
    coefficient, the denominator's constant term 1."""

    numerator: Mapping[Fraction, float]
    denominator: Mapping[Fraction, float]
    f_clock: float

    def coefficient(self, name: str) -> float:
        """g, a1 or a2 in the form of equation 5."""
        if name == "g":
            return self.numerator.get(Fraction(1), 0.0) * PAPER_NUMERATOR_FORM[Fraction(1)]
        for delay, (n, sign) in PAPER_DENOMINATOR_FORM.items():
            if n == name:
                return self.denominator.get(delay, 0.0) * sign
        raise CoefficientError(f"{name!r} is not one of {COEFFICIENTS}")

    def poles(self) -> list[complex]:
        return poles_of(self.denominator)

    def f0_q(self) -> tuple[float, float]:
        return f0_q(self.poles(), self.f_clock)

    def at(self, f: float) -> complex:
        """H at frequency f (Hz): z = exp(j 2 pi f / f_clock)."""
        zi = cmath.exp(-2j * math.pi * f / self.f_clock)  # z^-1

        def ev(p: Mapping[Fraction, float]) -> complex:
            return sum((c * zi ** float(d) for d, c in p.items()), 0j)

        return ev(self.numerator) / ev(self.denominator)

    def text(self) -> str:
        return f"({poly_text(self.numerator)}) / ({poly_text(self.denominator)})"


def numeric(caps: Mapping[str, float] = PAPER_CAPS, gain: float | None = None, cp: float = 0.0,
            f_clock: float | None = None, c: Circuit | None = None) -> NumericH:
    """H(z) for a capacitor set (pF, or any one unit), OTAs of DC gain `gain` (None: ideal) and
    Cp at each x node; f_clock defaults to the table's clock."""
    d = derive(bandpass() if c is None else c, gain is not None)
    vals = _values(caps, gain, cp)

    def num(p: Mapping[int, Any]) -> dict[Fraction, float]:
        out: dict[Fraction, float] = {}
        for k, e in p.items():
            v = e.subs(vals)
            if v.free_symbols:
                raise CoefficientError(f"{sp.sstr(e)}: symbols {sorted(map(str, v.free_symbols))} left")
            x = float(v)
            if not math.isfinite(x):
                raise CoefficientError(f"{sp.sstr(e)} = {x!r}")
            if x != 0.0:
                out[Fraction(k, 2)] = x
        return out

    fc = load_table().clock.f_clock if f_clock is None else f_clock
    return NumericH(num(d.numerator), num(d.denominator), float(fc))


def poles_of(den: Mapping[Fraction, float]) -> list[complex]:
    """The z-plane roots of a denominator given as delay -> coefficient: whole delays up to 2
    only (a biquad's; the roots by the quadratic formula)."""
    if any(d.denominator != 1 for d in den):
        raise CoefficientError(f"denominator with half-period terms {poly_text(den)}: no z-plane pole pair")
    if any(d > 2 or d < 0 for d in den):
        raise CoefficientError(f"denominator {poly_text(den)}: not of second order")
    c0, c1, c2 = (den.get(Fraction(k), 0.0) for k in range(3))  # c0 z^2 + c1 z + c2
    if c0 == 0.0:
        raise CoefficientError(f"denominator {poly_text(den)}: no constant term")
    if c2 == 0.0:
        return [] if c1 == 0.0 else [complex(-c1 / c0)]
    root = cmath.sqrt(c1 * c1 - 4 * c0 * c2)
    return [(-c1 + root) / (2 * c0), (-c1 - root) / (2 * c0)]


def f0_q(poles: Sequence[complex], f_clock: float) -> tuple[float, float]:
    """Centre frequency and Q of a pole pair: s = f_clock ln(p); w0^2 = s1 s2, w0/Q = -(s1 + s2)
    (for a complex pair: f0 = |s|/(2 pi), Q = |s|/(2 |Re s|)). Raises unless there are exactly
    two poles, inside the unit circle."""
    if len(poles) != 2:
        raise CoefficientError(f"{len(poles)} poles, not one pair")
    if any(not (abs(p) < 1.0) for p in poles):
        raise CoefficientError(f"poles {poles} not inside the unit circle")
    s1, s2 = (f_clock * cmath.log(p) for p in poles)
    w0sq = (s1 * s2).real
    damp = -(s1 + s2).real
    if not (w0sq > 0 and damp > 0):
        raise CoefficientError(f"poles {poles}: no centre frequency")
    w0 = math.sqrt(w0sq)
    return w0 / (2 * math.pi), w0 / damp


def _delay_text(d: Fraction) -> str:
    return "" if d == 0 else f"z^-{d.numerator}" if d.denominator == 1 else f"z^-{d.numerator}/{d.denominator}"


def poly_text(p: Mapping[Fraction, float], digits: int = 6) -> str:
    """Terms in order of delay: "1 - 0.95 z^-1 + 0.88 z^-2"."""
    parts: list[str] = []
    for d in sorted(p):
        c = p[d]
        mag = f"{abs(c):.{digits}g}"
        term = mag if d == 0 else (_delay_text(d) if mag == "1" else f"{mag} {_delay_text(d)}")
        if not parts:
            parts.append(("-" if c < 0 else "") + term)
        else:
            parts.append(("- " if c < 0 else "+ ") + term)
    return " ".join(parts) if parts else "0"


# ---------------------------------------------------------------- the report


def published(table: Table) -> dict[str, float]:
    """g, a1, a2 of the table's row `bandpass.coefficients` (its `published` entry). A missing
    row or entry, a report row of another kind, or an entry that is not three numbers above
    zero (the form of equation 5 carries the signs) raises CoefficientError."""
    if not table.has_row(ROW_ID):
        raise CoefficientError(f"{table.path}: no row {ROW_ID}")
    row = table.row(ROW_ID)
    if row.kind != "report":
        raise CoefficientError(f"{table.path}: row {ROW_ID} is a {row.kind} row, not a report row")
    pub = row.published
    if pub is None:
        raise CoefficientError(f"{table.path}: row {ROW_ID} has no `published` entry")
    if len(pub) != len(COEFFICIENTS):
        raise CoefficientError(f"{table.path}: row {ROW_ID}: published = {list(pub)} holds {len(pub)} "
                               f"numbers, not the {len(COEFFICIENTS)} of equation 5 ({', '.join(COEFFICIENTS)})")
    for name, v in zip(COEFFICIENTS, pub):
        if not (math.isfinite(v) and v > 0):
            raise CoefficientError(f"{table.path}: row {ROW_ID}: published {name} = {v!r} is not a number "
                                   f"above zero (the form of equation 5 carries the signs)")
    return dict(zip(COEFFICIENTS, (float(v) for v in pub)))


def last_digit(value: float) -> float:
    """One unit in the last digit of a number as written (its shortest repr): 0.0123 -> 1e-4."""
    exp = Decimal(repr(float(value))).normalize().as_tuple().exponent
    if not isinstance(exp, int):
        raise CoefficientError(f"{value!r}: not a finite number")
    return float(Decimal(1).scaleb(exp))


def agrees(derived: float, published_value: float) -> bool:
    """A derived value agrees with a published one when they differ by at most one unit in the
    published number's last digit (a published value may be rounded or cut)."""
    if published_value == 0.0:
        return derived == 0.0
    return abs(derived - published_value) <= last_digit(published_value) * (1 + 1e-9)


def ratio(derived: float, published_value: float) -> float:
    if published_value == 0.0:
        return 1.0 if derived == 0.0 else math.copysign(math.inf, derived)
    return derived / published_value


@dataclass(frozen=True)
class ReportRow:
    name: str
    derived: float
    published: float
    ratio: float
    agrees: bool


@dataclass(frozen=True)
class Report:
    rows: tuple[ReportRow, ...]
    text: str
    derived: NumericH
    published: Mapping[str, float]

    @property
    def disagreements(self) -> tuple[ReportRow, ...]:
        return tuple(r for r in self.rows if not r.agrees)


_ROW_NAMES = {"g": "g (numerator factor)", "a1": "a1 (-coefficient of z^-1)", "a2": "a2 (coefficient of z^-2)"}


def _row(name: str, d: float, p: float) -> ReportRow:
    return ReportRow(name, d, p, ratio(d, p), agrees(d, p))


def coefficient_report(table_path: Path = DEFAULT_TABLE, caps: Mapping[str, float] = PAPER_CAPS,
                       c: Circuit | None = None) -> Report:
    """The derived H(z) (ideal OTAs) against equation 5's published numbers, read from the
    table's row `bandpass.coefficients`: rows (name, derived, published, ratio, agrees) for g,
    a1, a2, then for every term of numerator and denominator by delay (paper's term: the form's
    sign times the published number; a term on one side only is a disagreement). Neither side
    is edited. A missing or garbled `published` entry raises."""
    table = load_table(Path(table_path))
    pub = published(table)
    h = numeric(caps, None, 0.0, table.clock.f_clock, c)
    rows = [_row(_ROW_NAMES[n], h.coefficient(n), pub[n]) for n in COEFFICIENTS]
    paper_num = {d: s * pub["g"] for d, s in PAPER_NUMERATOR_FORM.items()}
    paper_den = {Fraction(0): 1.0} | {d: s * pub[n] for d, (n, s) in PAPER_DENOMINATOR_FORM.items()}
    # every other term of either side, by delay: its sign and delay set against the form's
    # (the numerator's z^-1 is g, the denominator's z^-1 and z^-2 are a1 and a2 above, its
    # constant term is 1 on both sides by normalisation)
    for d in sorted((set(paper_num) | set(h.numerator)) - {Fraction(1)}):
        rows.append(_row(f"numerator term {_delay_text(d) or '1'}", h.numerator.get(d, 0.0),
                         paper_num.get(d, 0.0)))
    for d in sorted((set(paper_den) | set(h.denominator)) - set(PAPER_DENOMINATOR_FORM) - {Fraction(0)}):
        rows.append(_row(f"denominator term {_delay_text(d)}", h.denominator.get(d, 0.0), 0.0))
    text = _report_text(table, caps, h, pub, paper_num, paper_den, rows)
    return Report(tuple(rows), text, h, pub)


def _report_text(table: Table, caps: Mapping[str, float], h: NumericH, pub: Mapping[str, float],
                 paper_num: Mapping[Fraction, float], paper_den: Mapping[Fraction, float],
                 rows: Sequence[ReportRow]) -> str:
    row = table.row(ROW_ID)
    fc = table.clock.f_clock
    lines = [f"{ROW_ID} ({row.kind}): {row.what}",
             "capacitors (pF): " + ", ".join(f"{n} = {caps[n]:g}" for n in CAP_NAMES)
             + f"; ideal OTAs; f_clock = {fc / 1e6:g} MHz (table clock.f_clock)",
             f"derived:   H(z) = {h.text()}",
             f"published: H(z) = ({poly_text(paper_num)}) / ({poly_text(paper_den)})"
             f"   [equation 5's form, the table's published = {[pub[n] for n in COEFFICIENTS]}]",
             "",
             f"{'coefficient':<28} {'derived':>12} {'published':>12} {'derived/published':>18}  verdict"]
    for r in rows:
        verdict = "agrees" if r.agrees else "DISAGREES"
        lines.append(f"{r.name:<28} {r.derived:>12.6g} {r.published:>12.6g} {r.ratio:>18.6g}  {verdict}")
    lines.append("(agrees: within one unit of the published number's last digit; "
                 "a term on one side only disagrees)")
    bad = [r for r in rows if not r.agrees]
    if bad:
        lines.append(f"{len(bad)} disagreement(s): " + "; ".join(
            f"{r.name}: derived {r.derived:.6g}, published {r.published:.6g}, ratio {r.ratio:.5g}" for r in bad))
    else:
        lines.append("no disagreement")
    f0, q = h.f0_q()
    lines.append(f"derived pole pair: f0 = {f0 / 1e6:.4f} MHz, Q = {q:.3f}")
    try:
        pf0, pq = f0_q(poles_of(paper_den), fc)
        lines.append(f"equation 5's denominator as published: f0 = {pf0 / 1e6:.4f} MHz, Q = {pq:.3f}")
    except CoefficientError as e:
        lines.append(f"equation 5's denominator as published: no f0, Q ({e})")
    return "\n".join(lines)


# ---------------------------------------------------------------- finite gain


@dataclass(frozen=True)
class GainPoint:
    gain: float | None  # None: ideal
    cp: float
    h: NumericH
    f0: float
    q: float


def finite_gain_table(gains: Sequence[float] = FINITE_GAINS, cp: float = 0.0,
                      caps: Mapping[str, float] = PAPER_CAPS, f_clock: float | None = None) -> list[GainPoint]:
    """f0 and Q of the derived H(z) for each OTA DC gain (and the ideal OTA last)."""
    fc = load_table().clock.f_clock if f_clock is None else f_clock
    out: list[GainPoint] = []
    for a in [*gains, None]:
        h = numeric(caps, a, cp, fc)
        f0, q = h.f0_q()
        out.append(GainPoint(a, cp, h, f0, q))
    return out


def finite_gain_text(points: Sequence[GainPoint]) -> str:
    lines = [f"{'A':>8} {'Cp (pF)':>8} {'g':>9} {'a1':>9} {'a2':>9} {'f0 (MHz)':>9} {'Q':>7}"]
    for p in points:
        a = "ideal" if p.gain is None else f"{p.gain:g}"
        lines.append(f"{a:>8} {p.cp:>8g} {p.h.coefficient('g'):>9.5f} {p.h.coefficient('a1'):>9.5f} "
                     f"{p.h.coefficient('a2'):>9.5f} {p.f0 / 1e6:>9.4f} {p.q:>7.3f}")
    return "\n".join(lines)


# ---------------------------------------------------------------- CLI


def main(argv: Sequence[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m cuquad.cells.bandpass_hz",
                                 description="The band-pass biquad's H(z) from its charge equations, "
                                             "against the Improved AZI paper's equation 5.")
    ap.add_argument("--table", type=Path, default=DEFAULT_TABLE)
    ap.add_argument("--cp", type=float, default=0.0, help="parasitic capacitance at each x node, pF "
                                                          "(finite-gain table; default 0)")
    args = ap.parse_args(argv)
    try:  # everything is computed before anything is printed: a failure prints no comparison
        table = load_table(args.table)
        d = derive(bandpass(), False)
        co = symbolic_coefficients()
        leaks = [(st.name, stage_pole(bandpass(), st.name, False), stage_pole(bandpass(), st.name, True))
                 for st in bandpass().stages]
        rep = coefficient_report(args.table)
        points = finite_gain_table(cp=args.cp, f_clock=table.clock.f_clock)
    except (SpecError, CoefficientError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print("charge equations (end of each phase's window of period n; ideal OTAs):")
    for ce in d.equations:
        print(f"  {ce}")
    print("z-transformed (W = z^-1/2; each voltage at its own sampling instant, X the input):")
    for ce in d.equations:
        print(f"  {ce.node} @ {ce.phase} ({ce.law}): {sp.sstr(z_transform(ce.eq, ce.phase))} = 0")
    print(f"H = {sp.sstr(d.h)}   (W = z^-1/2)")
    print("  g  = " + sp.sstr(co["g"]))
    print("  a1 = " + sp.sstr(co["a1"]))
    print("  a2 = " + sp.sstr(co["a2"]))
    print("each stage's own pole (its leak; a2 = their product):")
    for name, ideal, finite in leaks:
        print(f"  stage {name}: {sp.sstr(ideal)} with ideal OTAs; {sp.sstr(finite)} with gain A and Cp at x")
    print()
    print(rep.text)
    print()
    print(f"finite OTA DC gain A, Cp = {args.cp:g} pF at each x node (V(x) = -V(out)/A while integrating):")
    print(finite_gain_text(points))
    return 0


if __name__ == "__main__":
    sys.exit(main())
