"""The band-pass biquad's H(z) derived with sympy from its charge equations
(cuquad.cells.bandpass_hz), and the report row bandpass.coefficients against the Improved AZI
paper's equation 5.

The closed forms below are those of the lead's brief, written without sympy, kept as an independent
check of the sympy solution: g = C1 C2 / (Ci1 (Ci2 + Cc)), a1 = (2 Ci2 + Cc)/(Ci2 + Cc) -
Cf C2 / (Ci1 (Ci2 + Cc)), a2 = Ci2 / (Ci2 + Cc)."""

from __future__ import annotations

import cmath
import math
import re
import shutil
import tomllib
from fractions import Fraction
from pathlib import Path
from typing import Any, Mapping

import pytest
import sympy as sp  # type: ignore[import-untyped]

from cuquad.cells import bandpass_hz as B
from cuquad.clock import AZ, INT, PHASES
from cuquad.spec.table import SpecError, load_table

REPO = Path(__file__).resolve().parents[1]
TABLE = REPO / "spec" / "cuquad.toml"
CASES = REPO / "tests" / "cases" / "bandpass_hz"
GARBLES: list[dict[str, Any]] = tomllib.loads((CASES / "garbles.toml").read_text())["garble"]
FS = load_table(TABLE).clock.f_clock

# Figures of the ideal-element scratch simulation of the same reading of the circuit (named in
# the lead's brief; not a run of this repository): a1, a2, f0, Q with ideal OTAs; f0 and Q at
# A = 25; Q at A = 100.
SCRATCH_IDEAL = {"a1": 0.9490, "a2": 0.8774, "f0": 0.995e6, "q": 7.96}
SCRATCH_A25 = {"f0": 0.93e6, "q": 4.5}
SCRATCH_A100_Q = 6.5


def closed_form(c: Mapping[str, float]) -> dict[str, float]:
    s = c["Ci2"] + c["Cc"]
    return {"g": c["C1"] * c["C2"] / (c["Ci1"] * s),
            "a1": (2 * c["Ci2"] + c["Cc"]) / s - c["Cf"] * c["C2"] / (c["Ci1"] * s),
            "a2": c["Ci2"] / s}


def at_infinite_gain(e: Any) -> Any:
    """A rational function of A at A -> infinity (A = 1/t, t -> 0)."""
    t = sp.Symbol("t", positive=True)
    return sp.cancel(sp.cancel(e.subs(B.GAIN, 1 / t)).subs(t, 0))


def coefficients(h: B.NumericH) -> dict[str, float]:
    return {n: h.coefficient(n) for n in B.COEFFICIENTS}


# ---------------------------------------------------------------- the derivation


def test_one_equation_per_node_per_phase_in_the_project_phases() -> None:
    c = B.bandpass()
    eqs = B.charge_equations(c, finite_gain=False)
    pairs = [(e.node, e.phase) for e in eqs]
    nodes = [n for s in c.stages for n in (s.x, s.y, s.out)]
    assert sorted(pairs) == sorted((n, p) for n in nodes for p in PHASES)
    assert set(PHASES) == {AZ, INT}
    laws = {(e.node, e.phase): e.law for e in eqs}
    # stage 1 integrates in int and auto-zeroes in az; stage 2 the opposite
    assert [laws[("x1", INT)], laws[("y1", INT)], laws[("o1", INT)]] == ["charge", "switch", "ota"]
    assert [laws[("x1", AZ)], laws[("y1", AZ)], laws[("o1", AZ)]] == ["reset", "charge", "reset"]
    assert [laws[("x2", AZ)], laws[("y2", AZ)], laws[("o2", AZ)]] == ["charge", "switch", "ota"]
    assert [laws[("x2", INT)], laws[("y2", INT)], laws[("o2", INT)]] == ["reset", "charge", "reset"]


def test_z_transform_delays_the_phase_before_by_half_a_period() -> None:
    # y1 at the end of az of period n keeps its charge from int of period n-1: W = z^-1/2
    eq = next(e for e in B.charge_equations(B.bandpass(), False) if (e.node, e.phase) == ("y1", AZ))
    t = B.z_transform(eq.eq, eq.phase)
    ci1, w = B.CAPS["Ci1"], B.W
    y1a, o1a, y1i, o1i = (sp.Symbol(n) for n in ("y1_az", "o1_az", "y1_int", "o1_int"))
    assert sp.expand(t - ci1 * ((y1a - o1a) - w * (y1i - o1i))) == 0


def test_symbolic_coefficients_are_the_closed_forms() -> None:
    co = B.symbolic_coefficients()
    C = B.CAPS
    s = C["Ci2"] + C["Cc"]
    want = {"g": C["C1"] * C["C2"] / (C["Ci1"] * s),
            "a1": (2 * C["Ci2"] + C["Cc"]) / s - C["Cf"] * C["C2"] / (C["Ci1"] * s),
            "a2": C["Ci2"] / s}
    for n in B.COEFFICIENTS:
        assert sp.cancel(co[n] - want[n]) == 0, n


def test_derived_h_has_the_form_of_equation_5() -> None:
    d = B.derive(B.bandpass())
    # numerator g (W^2 - W) = g (z^-1 - z^-1/2); denominator 1 - a1 z^-1 + a2 z^-2 (even W only)
    assert set(d.numerator) == {1, 2}
    assert sp.cancel(d.numerator[1] + d.numerator[2]) == 0
    assert set(d.denominator) == {0, 2, 4}
    assert d.denominator[0] == 1


def test_ideal_h_does_not_hold_the_parasitic() -> None:
    d = B.derive(B.bandpass())
    assert B.CP not in d.h.free_symbols
    assert sp.cancel(d.h - B.derive(B.bandpass(parasitic=False)).h) == 0
    assert coefficients(B.numeric(cp=0.7, f_clock=FS)) == pytest.approx(coefficients(B.numeric(f_clock=FS)),
                                                                       rel=1e-12)


def test_derived_coefficients_for_the_paper_set() -> None:
    h = B.numeric(B.PAPER_CAPS, f_clock=FS)
    got = coefficients(h)
    assert got == pytest.approx(closed_form(B.PAPER_CAPS), rel=1e-12)
    assert got["g"] == pytest.approx(0.241758, abs=1e-6)
    assert got["a1"] == pytest.approx(0.949199, abs=1e-6)
    assert got["a2"] == pytest.approx(0.877551, abs=1e-6)
    assert h.numerator == pytest.approx({Fraction(1, 2): -got["g"], Fraction(1): got["g"]}, rel=1e-12)
    assert got["a1"] == pytest.approx(SCRATCH_IDEAL["a1"], abs=5e-4)
    assert got["a2"] == pytest.approx(SCRATCH_IDEAL["a2"], abs=5e-4)
    f0, q = h.f0_q()
    assert f0 == pytest.approx(SCRATCH_IDEAL["f0"], rel=5e-3)
    assert q == pytest.approx(SCRATCH_IDEAL["q"], rel=1e-2)


# which coefficients a capacitor enters
CHANGES = {"C1": {"g"}, "C2": {"g", "a1"}, "Ci1": {"g", "a1"}, "Ci2": {"g", "a1", "a2"},
           "Cc": {"g", "a1", "a2"}, "Cf": {"a1"}}


@pytest.mark.parametrize("cap", B.CAP_NAMES)
def test_a_factor_of_two_in_a_capacitor_changes_the_right_coefficients(cap: str) -> None:
    base = coefficients(B.numeric(B.PAPER_CAPS, f_clock=FS))
    caps = dict(B.PAPER_CAPS)
    caps[cap] *= 2
    got = coefficients(B.numeric(caps, f_clock=FS))
    changed = {n for n in B.COEFFICIENTS if not math.isclose(got[n], base[n], rel_tol=1e-9)}
    assert changed == CHANGES[cap]
    assert got == pytest.approx(closed_form(caps), rel=1e-12)


def test_cf_uncrossed_flips_its_term() -> None:
    base = B.bandpass()
    caps = tuple(B.Cap(c.name, c.a, c.b, crossed=False) if c.name == "Cf" else c for c in base.caps)
    c = B.Circuit(base.stages, caps, base.output)
    got = B.numeric(c=c, f_clock=FS).coefficient("a1")
    k = B.PAPER_CAPS
    s = k["Ci2"] + k["Cc"]
    assert got == pytest.approx((2 * k["Ci2"] + k["Cc"]) / s + k["Cf"] * k["C2"] / (k["Ci1"] * s), rel=1e-12)


def test_stage_2_integrating_in_int_too_gives_another_h() -> None:
    reading = B.derive(B.bandpass(INT, AZ))
    same = B.derive(B.bandpass(INT, INT))
    # the reading: z^-1/2 and z^-1 in the numerator; both stages in int: no delay and z^-1/2
    assert set(reading.numerator) == {1, 2}
    assert set(same.numerator) == {0, 1}
    assert sp.cancel(reading.h - same.h) != 0
    a, b = B.numeric(f_clock=FS), B.numeric(c=B.bandpass(INT, INT), f_clock=FS)
    assert not math.isclose(a.coefficient("a2"), b.coefficient("a2"), rel_tol=1e-3)
    assert abs(a.at(1e6) - b.at(1e6)) > 0.1 * abs(a.at(1e6))
    # the report on that variant shows the delay disagreement as a row of its own
    rep = B.coefficient_report(TABLE, c=B.bandpass(INT, INT))
    by = {r.name: r for r in rep.rows}
    assert not by["numerator term 1"].agrees and by["numerator term 1"].published == 0.0
    assert "numerator term 1" in rep.text


def test_both_stages_swapped_is_the_same_filter() -> None:
    # relabelling the phases (stage 1 in az, stage 2 in int) gives the same H(z): the two
    # windows of a period are half a period apart either way
    assert sp.cancel(B.derive(B.bandpass(AZ, INT)).h - B.derive(B.bandpass(INT, AZ)).h) == 0
    assert sp.cancel(B.derive(B.bandpass(AZ, AZ)).h - B.derive(B.bandpass(INT, INT)).h) == 0


# ---------------------------------------------------------------- finite gain


@pytest.mark.parametrize("cp", [0.0, 0.5])
def test_finite_gain_tends_to_the_ideal(cp: float) -> None:
    ideal = coefficients(B.numeric(f_clock=FS))
    errs = []
    for a in (25.0, 100.0, 1e3, 1e4, 1e5):
        got = coefficients(B.numeric(gain=a, cp=cp, f_clock=FS))
        errs.append(max(abs(got[n] - ideal[n]) for n in B.COEFFICIENTS))
    assert all(e1 > e2 for e1, e2 in zip(errs, errs[1:])), errs
    assert errs[-1] < 1e-4


def test_finite_gain_symbolic_limit_is_the_ideal() -> None:
    fin, ideal = B.symbolic_coefficients(finite_gain=True), B.symbolic_coefficients()
    for n in B.COEFFICIENTS:
        assert sp.cancel(at_infinite_gain(fin[n]) - ideal[n]) == 0, n


def test_finite_gain_a2_is_the_two_leaky_integrators() -> None:
    C, A, cp = B.CAPS, B.GAIN, B.CP
    leak1 = C["Ci1"] * (1 + A) / (C["Ci1"] * (1 + A) + C["C1"] + C["Cf"] + cp)
    leak2 = C["Ci2"] * (1 + A) / ((C["Ci2"] + C["Cc"]) * (1 + A) + C["C2"] + cp)
    assert sp.cancel(B.symbolic_coefficients(finite_gain=True)["a2"] - leak1 * leak2) == 0
    assert sp.cancel(B.stage_pole(B.bandpass(), "1", True) - leak1) == 0
    assert sp.cancel(B.stage_pole(B.bandpass(), "2", True) - leak2) == 0
    assert B.stage_pole(B.bandpass(), "1", False) == 1
    assert sp.cancel(B.stage_pole(B.bandpass(), "2", False) - C["Ci2"] / (C["Ci2"] + C["Cc"])) == 0


def test_finite_gain_matches_the_scratch_figures() -> None:
    pts = {p.gain: p for p in B.finite_gain_table(f_clock=FS)}
    assert pts[25.0].f0 == pytest.approx(SCRATCH_A25["f0"], rel=0.02)
    assert pts[25.0].q == pytest.approx(SCRATCH_A25["q"], rel=0.05)
    assert pts[100.0].q == pytest.approx(SCRATCH_A100_Q, rel=0.05)
    qs = [pts[a].q for a in B.FINITE_GAINS] + [pts[None].q]
    assert qs == sorted(qs)  # Q rises with the gain to the ideal's


# ---------------------------------------------------------------- poles, f0, Q, H(f)


def test_f0_q_does_not_depend_on_the_pole_order() -> None:
    p = cmath.rect(0.93, 1.04)
    for pair in ([p, p.conjugate()], [complex(0.5), complex(0.8)]):
        assert B.f0_q(pair, FS) == B.f0_q(pair[::-1], FS)
    s = FS * cmath.log(p)
    f0, q = B.f0_q([p, p.conjugate()], FS)
    assert f0 == pytest.approx(abs(s) / (2 * math.pi), rel=1e-12)
    assert q == pytest.approx(abs(s) / (2 * abs(s.real)), rel=1e-12)


@pytest.mark.parametrize("poles", [[complex(1.01), complex(0.5)], [cmath.rect(1.0, 1.0), cmath.rect(1.0, -1.0)],
                                   [complex(0.5)], [complex(0.5)] * 3])
def test_f0_q_refuses_what_is_not_a_stable_pair(poles: list[complex]) -> None:
    with pytest.raises(B.CoefficientError):
        B.f0_q(poles, FS)


def test_h_at_f_peaks_at_f0_with_bandwidth_f0_over_q() -> None:
    h = B.numeric(f_clock=FS)
    f0, q = h.f0_q()
    assert abs(h.at(0.0)) < 1e-12
    fs = [0.5e6 + k * 100.0 for k in range(10001)]  # 0.5 .. 1.5 MHz
    mags = [abs(h.at(f)) for f in fs]
    peak = max(mags)
    fpk = fs[mags.index(peak)]
    assert fpk == pytest.approx(f0, rel=5e-3)
    band = [f for f, m in zip(fs, mags) if m >= peak / math.sqrt(2)]
    assert band[-1] - band[0] == pytest.approx(f0 / q, rel=0.05)


def test_numeric_refuses_a_bad_capacitor_set() -> None:
    for caps in ({k: v for k, v in B.PAPER_CAPS.items() if k != "Cf"},
                 {**B.PAPER_CAPS, "Cx": 1.0}, {**B.PAPER_CAPS, "C1": 0.0}, {**B.PAPER_CAPS, "C1": math.nan}):
        with pytest.raises(B.CoefficientError):
            B.numeric(caps, f_clock=FS)
    with pytest.raises(B.CoefficientError):
        B.numeric(cp=-0.1, f_clock=FS)
    with pytest.raises(B.CoefficientError):
        B.numeric(gain=0.0, f_clock=FS)


# ---------------------------------------------------------------- the report


def test_report_names_the_three_published_coefficients_and_the_ratio_of_the_middle_one() -> None:
    rep = B.coefficient_report(TABLE)
    pub = load_table(TABLE).row(B.ROW_ID).published
    assert pub is not None and len(pub) == 3
    assert dict(rep.published) == dict(zip(B.COEFFICIENTS, pub))
    by = {r.name.split()[0]: r for r in rep.rows[:3]}
    assert list(by) == ["g", "a1", "a2"]
    for n, v in zip(B.COEFFICIENTS, pub):
        assert by[n].published == v
        assert f"{v:.6g}" in rep.text
    assert by["a1"].ratio == pytest.approx(10.0, rel=0.01)
    assert not by["a1"].agrees and by["g"].agrees and by["a2"].agrees
    assert re.search(r"a1 .*: derived 0\.949199, published 0\.0949, ratio 10\.00", rep.text)
    assert [r.name for r in rep.disagreements] == [by["a1"].name]
    # the numerator's z^-1/2 term: the paper's sign and delay, set against the derived one
    half = next(r for r in rep.rows if r.name == "numerator term z^-1/2")
    assert half.published == -pub[0] and half.derived < 0 and half.agrees
    assert "equation 5's denominator as published: f0 = 1.45" in rep.text


def test_report_edits_neither_side() -> None:
    rep = B.coefficient_report(TABLE)
    h = B.numeric(f_clock=FS)
    for r, n in zip(rep.rows, B.COEFFICIENTS):
        assert r.derived == h.coefficient(n)
        assert r.ratio == r.derived / r.published


def test_module_holds_no_published_number() -> None:
    src = Path(B.__file__).read_text()
    pub = load_table(TABLE).row(B.ROW_ID).published
    assert pub is not None
    for v in pub:
        assert repr(v) not in src, f"{v!r} is written in {B.__file__}"


@pytest.mark.parametrize("p", [0.241, 0.0949, 0.877])
def test_agreement_just_past_one_unit_of_the_last_digit(p: float) -> None:
    u = B.last_digit(p)
    assert B.agrees(p + 0.99 * u, p) and B.agrees(p - 0.99 * u, p)
    assert not B.agrees(p + 1.01 * u, p) and not B.agrees(p - 1.01 * u, p)


def test_last_digit() -> None:
    assert [B.last_digit(v) for v in (0.241, 0.0949, 0.877, 2.0, 1e-5, 12.5)] == [1e-3, 1e-4, 1e-3, 1.0, 1e-5, 0.1]


def _garbled(tmp_path: Path, g: Mapping[str, Any]) -> Path:
    text = TABLE.read_text()
    assert text.count(g["old"]) == 1, f"{g['id']}: `old` must occur once in the table"
    path = tmp_path / "cuquad.toml"
    path.write_text(text.replace(g["old"], g["new"]))
    return path


def test_unchanged_copy_reports(tmp_path: Path) -> None:
    path = tmp_path / "cuquad.toml"
    shutil.copy(TABLE, path)
    assert len(B.coefficient_report(path).rows) >= 3


@pytest.mark.parametrize("g", GARBLES, ids=[g["id"] for g in GARBLES])
def test_garbled_published_entry_raises(tmp_path: Path, g: Mapping[str, Any],
                                        capsys: pytest.CaptureFixture[str]) -> None:
    path = _garbled(tmp_path, g)
    with pytest.raises((B.CoefficientError, SpecError)) as e:
        B.coefficient_report(path)
    assert g["expect"] in str(e.value)
    assert B.main(["--table", str(path)]) == 2
    out = capsys.readouterr()
    assert out.out == ""
    assert g["expect"] in out.err


def test_missing_table_raises(tmp_path: Path) -> None:
    with pytest.raises(SpecError, match="missing"):
        B.coefficient_report(tmp_path / "nowhere.toml")


def test_cli_prints_the_comparison_f0_q_and_the_finite_gain_table(capsys: pytest.CaptureFixture[str]) -> None:
    assert B.main(["--table", str(TABLE)]) == 0
    out = capsys.readouterr().out
    assert "x1 @ int (charge)" in out and "y2 @ int (charge)" in out
    assert "DISAGREES" in out and "ratio 10.00" in out
    assert re.search(r"derived pole pair: f0 = 0\.99\d+ MHz, Q = 7\.9\d+", out)
    rows = [ln.split()[0] for ln in out.splitlines()[-(len(B.FINITE_GAINS) + 1):]]
    assert rows == [f"{a:g}" for a in B.FINITE_GAINS] + ["ideal"]
