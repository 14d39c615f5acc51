"""Gates of the band-pass frequency-response benches' numeric core (cuquad.benches.tones).

Every record here is synthetic, made in the test: a sum of tones through a known second-order
resonator, either from its H at the sample times or through its difference equation (the input
sampled every half period, as the biquad's two stages take it in opposite half periods). No
simulator runs. The clock is the spec table's clock.f_clock (6 MHz); the ideal filter is the
band-pass design's H(z): numerator 0.241 (z^-1 - z^-1/2) of the Improved AZI paper (section
Band-pass filter design, equation 5) over the denominator 1 - 0.9492 z^-1 + 0.8776 z^-2. The
paper prints 0.0949 for the z^-1 coefficient; with it f0 would be about 1.45 MHz, against the
section's stated centre of 1 MHz and Q of 8, which 0.9492 gives within 0.6 % (0.9946 MHz, 7.98).
"""

from __future__ import annotations

import cmath
import math
import sys
from typing import Sequence

import numpy as np
import numpy.typing as npt
import pytest

from cuquad.benches import tones
from cuquad.benches.tones import FitError
from cuquad.spec.table import load_table

Array = npt.NDArray[np.float64]
CArray = npt.NDArray[np.complex128]

FS = load_table().clock.f_clock
A1, A2 = 0.9492, 0.8776
B_IDEAL = (0.0, -0.241, 0.241, 0.0)  # 0.241 (z^-1 - z^-1/2), in the basis {1, z^-1/2, z^-1, z^-3/2}
N_RUN = 1200  # the f0/Q run's record: 1200 periods, 5 kHz bins
T0 = 37.0 / FS  # the record starts 37 periods into the run


# ------------------------------------------------------------------ synthetic filters and records
def coeffs(f0: float, q: float, fs: float = FS) -> tuple[float, float]:
    """a1, a2 of the resonator whose pole pair is exp(s/fs), s of f0 and Q."""
    w = 2 * math.pi * f0
    s = complex(-w / (2 * q), w * math.sqrt(1 - 1 / (4 * q * q)))
    p = cmath.exp(s / fs)
    return 2 * p.real, abs(p) ** 2


def model(f: npt.ArrayLike, a1: float, a2: float, b: Sequence[float], fs: float = FS) -> CArray:
    """(sum_i b_i z^-i/2) / (1 - a1 z^-1 + a2 z^-2) at z = exp(j 2 pi f / fs)."""
    w = np.exp(-1j * np.pi * np.asarray(f, dtype=np.float64) / fs)
    num = sum(c * w**i for i, c in enumerate(b))
    out: CArray = np.asarray(num / (1 - a1 * w**2 + a2 * w**4), dtype=np.complex128)
    return out


def times(n: int, t0: float = T0, fs: float = FS) -> Array:
    return t0 + np.arange(n) / fs


def record(freqs: Sequence[float], amps: Sequence[float], phases: Sequence[float],
           h: Sequence[complex], t: Array, dc: float = 0.0) -> Array:
    """The steady-state output at t of x = sum a sin(2 pi f t + phi) through gains h."""
    y = np.full(t.shape, dc)
    for f, a, ph, g in zip(freqs, amps, phases, h):
        y += abs(g) * a * np.sin(2 * np.pi * f * t + ph + cmath.phase(g))
    return y


def simulate(freqs: Sequence[float], amps: Sequence[float], phases: Sequence[float],
             a1: float, a2: float, b: Sequence[float], n: int, skip: int) -> tuple[Array, Array]:
    """The difference equation y[k] = a1 y[k-1] - a2 y[k-2] + sum_i b_i x(t_k - i T/2), run from
    rest at t = 0 for skip + n periods; the last n samples and their times."""
    total = skip + n
    tk = np.arange(total) / FS

    def x(t: Array) -> Array:
        out = np.zeros_like(t)
        for f, a, ph in zip(freqs, amps, phases):
            out += a * np.sin(2 * np.pi * f * t + ph)
        return out

    drive = np.zeros(total)
    for i, c in enumerate(b):
        drive += c * x(tk - i / (2 * FS))
    y = np.zeros(total)
    for k in range(total):
        y[k] = drive[k] + (a1 * y[k - 1] if k >= 1 else 0.0) - (a2 * y[k - 2] if k >= 2 else 0.0)
    return y[skip:], tk[skip:]


def run_tones(count: int = 7) -> tuple[float, ...]:
    return tones.coherent_tones(1e6, 0.4e6, count, FS, N_RUN)


def draw(count: int, seed: int) -> tuple[list[float], list[float]]:
    rng = np.random.default_rng(seed)
    return (list(rng.uniform(0.02, 0.05, count)), list(rng.uniform(-math.pi, math.pi, count)))


def fit_chain(y: Array, t: Array, freqs: Sequence[float], amps: Sequence[float],
              phases: Sequence[float]) -> tones.Resonance:
    g = tones.fit_tones(y, t, freqs, n=len(y))
    h = tones.tone_gains(g, dict(zip(freqs, amps)), dict(zip(freqs, phases)))
    return tones.fit_resonance(list(h), list(h.values()), FS)


def ideal_h(freqs: Sequence[float]) -> list[complex]:
    return [complex(v) for v in model(freqs, A1, A2, B_IDEAL)]


# ------------------------------------------------------------------ the resonance
def test_clock_is_6_mhz() -> None:
    """The figures below (bins of 25 kHz at n = 240, the 3rd harmonic of 1 MHz at fs/2) are for
    the table's 6 MHz clock."""
    assert FS == 6e6


def test_ideal_filter_figures() -> None:
    freqs = run_tones(9)
    r = tones.fit_resonance(freqs, ideal_h(freqs), FS)
    p = np.roots([1.0, -A1, A2])
    s = FS * np.log(p[np.argmax(p.imag)])
    assert r.f0 == pytest.approx(abs(s) / (2 * math.pi), rel=1e-9)
    assert r.q == pytest.approx(abs(s) / (2 * abs(s.real)), rel=1e-9)
    assert r.f0 == pytest.approx(0.99464e6, rel=1e-5)
    assert r.q == pytest.approx(7.9776, rel=1e-4)
    assert r.b == pytest.approx(B_IDEAL, abs=1e-9)
    assert (r.a1, r.a2) == pytest.approx((A1, A2), rel=1e-9)
    assert r.residual < 1e-9
    # the model's magnitude at any f, for the plot
    fr = np.linspace(0.5e6, 1.5e6, 11)
    assert r.magnitude(fr) == pytest.approx(np.abs(model(fr, A1, A2, B_IDEAL)), rel=1e-9)


CASES = [(1.0e6, 8.0), (0.96e6, 6.5), (0.96e6, 9.5), (1.04e6, 6.5), (1.04e6, 9.5)]


@pytest.mark.parametrize(("f0", "q"), CASES)
def test_recovers_f0_and_q(f0: float, q: float) -> None:
    """Records through resonators at the corners of the f0 and Q windows: f0 and Q recovered
    to 1e-8 from the exact record and to 0.1 % with white noise (1e-3 of the largest tone)."""
    a1, a2 = coeffs(f0, q)
    freqs = run_tones()
    amps, phases = draw(len(freqs), seed=3)
    h = model(freqs, a1, a2, B_IDEAL)
    t = times(N_RUN)
    y = record(freqs, amps, phases, list(h), t, dc=0.013)
    r = fit_chain(y, t, freqs, amps, phases)
    assert r.f0 == pytest.approx(f0, rel=1e-8)
    assert r.q == pytest.approx(q, rel=1e-8)
    top = max(abs(g) * a for g, a in zip(h, amps))
    y_noisy = y + np.random.default_rng(5).normal(0.0, 1e-3 * top, y.size)
    r = fit_chain(y_noisy, t, freqs, amps, phases)
    assert r.f0 == pytest.approx(f0, rel=1e-3)
    assert r.q == pytest.approx(q, rel=1e-3)


def test_difference_equation_matches_model() -> None:
    """Filtering the tones through the difference equation (input sampled each half period)
    gives H(f) of the model with z^-1/2 = exp(-j pi f / fs), once the start-up has decayed."""
    freqs = run_tones()
    amps, phases = draw(len(freqs), seed=4)
    y, t = simulate(freqs, amps, phases, A1, A2, B_IDEAL, N_RUN, skip=700)
    g = tones.fit_tones(y, t, freqs)
    h = tones.tone_gains(g, dict(zip(freqs, amps)), dict(zip(freqs, phases)))
    want = model(freqs, A1, A2, B_IDEAL)
    for f, w in zip(freqs, want):
        assert abs(h[f] - w) < 1e-9 * abs(w)
    r = tones.fit_resonance(list(h), list(h.values()), FS)
    assert (r.a1, r.a2) == pytest.approx((A1, A2), rel=1e-9)


def test_startup_transient_refused() -> None:
    """The same run read from its first period: the start-up transient is in the record and
    the residual refuses it."""
    freqs = run_tones()
    amps, phases = draw(len(freqs), seed=4)
    y, t = simulate(freqs, amps, phases, A1, A2, B_IDEAL, N_RUN, skip=0)
    with pytest.raises(FitError, match="residual"):
        tones.fit_tones(y, t, freqs)


def test_levy_and_sk_agree_on_exact_data() -> None:
    freqs = run_tones()
    h = ideal_h(freqs)
    a = tones.fit_resonance(freqs, h, FS)
    b = tones.fit_resonance(freqs, h, FS, sk_steps=3)
    assert b.f0 == pytest.approx(a.f0, rel=1e-10)
    assert b.q == pytest.approx(a.q, rel=1e-10)


# ------------------------------------------------------------------ mutations told apart
SPAN = tuple(np.linspace(0.8e6, 1.2e6, 9))


def fit_h(h: npt.ArrayLike, freqs: Sequence[float] = SPAN) -> tones.Resonance:
    return tones.fit_resonance(freqs, h, FS)


def test_factor_two_in_a1_or_a2() -> None:
    base = fit_h(model(SPAN, A1, A2, B_IDEAL))
    # a1 doubled: the poles turn real
    with pytest.raises(FitError, match="real"):
        fit_h(model(SPAN, 2 * A1, A2, B_IDEAL))
    # a2 doubled: the poles leave the unit circle
    with pytest.raises(FitError, match="unstable"):
        fit_h(model(SPAN, A1, 2 * A2, B_IDEAL))
    # a1 halved: f0 moves to 1.257 MHz (outside 0.8..1.2 MHz: refused; seen on a wider span)
    with pytest.raises(FitError, match="not bracketed"):
        fit_h(model(SPAN, A1 / 2, A2, B_IDEAL))
    wide = tuple(np.linspace(0.6e6, 1.5e6, 9))
    half_a1 = fit_h(model(wide, A1 / 2, A2, B_IDEAL), wide)
    assert half_a1.f0 == pytest.approx(1.257e6, rel=1e-3)
    assert abs(half_a1.f0 / base.f0 - 1) > 0.2
    # a2 halved: Q falls from 8.0 to 1.06
    half_a2 = fit_h(model(SPAN, A1, A2 / 2, B_IDEAL))
    assert half_a2.q == pytest.approx(1.062, rel=1e-3)
    assert abs(half_a2.q / base.q - 1) > 0.5


def test_numerator_sign_told_apart() -> None:
    """A swapped sign leaves the poles (f0, Q) as they are; the fitted numerator and the
    phase at f0 tell it apart."""
    base = fit_h(model(SPAN, A1, A2, B_IDEAL))
    neg = fit_h(model(SPAN, A1, A2, [-c for c in B_IDEAL]))
    assert (neg.f0, neg.q) == pytest.approx((base.f0, base.q), rel=1e-9)
    assert neg.b == pytest.approx(tuple(-c for c in base.b), abs=1e-9)
    assert neg.b[2] < 0 < base.b[2]
    turn = cmath.phase(complex(neg.response(base.f0)) / complex(base.response(base.f0)))
    assert abs(turn) == pytest.approx(math.pi, abs=1e-9)


def test_half_period_error_told_apart() -> None:
    """The record's times labelled half a period off (the output read in the wrong half period).
    Labelled late, H gains a factor z^-1/2 and its numerator reaches z^-3/2, outside the
    basis: the fit is refused. Labelled early, the numerator moves down a half period: the
    poles stay, the fitted b and the phase at f0 (by pi f0 / fs, 30 degrees) tell it apart."""
    freqs = SPAN
    amps, phases = draw(len(freqs), seed=6)
    n = 2000  # 3 kHz bins: the 9 tones, 50 kHz apart, are resolved
    t = times(n)
    y = record(freqs, amps, phases, ideal_h(freqs), t)

    def chain(tt: Array) -> tones.Resonance:
        g = tones.fit_tones(y, tt, freqs)
        h = tones.tone_gains(g, dict(zip(freqs, amps)), dict(zip(freqs, phases)))
        return tones.fit_resonance(freqs, list(h.values()), FS)

    base = chain(t)
    assert base.b == pytest.approx(B_IDEAL, abs=1e-9)
    late = chain(t + 0.5 / FS)
    assert (late.f0, late.q) == pytest.approx((base.f0, base.q), rel=1e-9)
    assert late.b == pytest.approx((0.0, 0.0, -0.241, 0.241), abs=1e-9)
    turn = cmath.phase(complex(late.response(base.f0)) / complex(base.response(base.f0)))
    assert turn == pytest.approx(-math.pi * base.f0 / FS, abs=1e-9)
    early = chain(t - 0.5 / FS)
    assert (early.f0, early.q) == pytest.approx((base.f0, base.q), rel=1e-9)
    assert early.b == pytest.approx((-0.241, 0.241, 0.0, 0.0), abs=1e-9)
    turn = cmath.phase(complex(early.response(base.f0)) / complex(base.response(base.f0)))
    assert turn == pytest.approx(math.pi * base.f0 / FS, abs=1e-9)


def test_half_period_misfit_figure() -> None:
    """The figures FIT_MAX's note quotes, over nine tones 0.8..1.2 MHz (read with the limit
    lifted): a numerator a period late fits inside it (0.49 %), one a period and a half late
    (outside the basis) misfits by 1.64 %, past it."""
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(tones, "FIT_MAX", 1.0)
        one = fit_h(model(SPAN, A1, A2, (0.0, 0.0) + B_IDEAL[:3]))
        three_halves = fit_h(model(SPAN, A1, A2, (0.0, 0.0, 0.0) + B_IDEAL[:3]))
    assert one.residual == pytest.approx(0.00493, abs=5e-5)
    assert one.residual < tones.FIT_MAX
    assert three_halves.residual == pytest.approx(0.01645, abs=5e-5)
    assert three_halves.residual > tones.FIT_MAX


# ------------------------------------------------------------------ fit against FFT
def coherent_record(shift_bins: float = 0.0) -> tuple[Array, Array, list[float], list[complex]]:
    freqs = [f + shift_bins * FS / N_RUN for f in run_tones()]
    amps, phases = draw(len(freqs), seed=8)
    t = times(N_RUN)
    h = ideal_h(freqs)
    y = record(freqs, amps, phases, h, t, dc=-0.02)
    truth = [g * -1j * a * cmath.exp(1j * ph) for g, a, ph in zip(h, amps, phases)]
    return y, t, freqs, truth


def test_fit_and_fft_agree_on_coherent_record() -> None:
    y, t, freqs, truth = coherent_record()
    fit = tones.fit_tones(y, t, freqs)
    fft = tones.fft_gains(y, freqs, FS, t0=T0, n=N_RUN)
    for f, g in zip(freqs, truth):
        assert abs(fit[f] - fft[f]) <= 1e-9 * abs(fit[f])
        assert abs(fit[f] - g) <= 1e-9 * abs(g)


def test_fft_needs_coherence() -> None:
    """Tones 0.3 bin off the bins: the least-squares fit still reads them to 1e-9; the FFT
    refuses, and its reading at the nearest bins (what an FFT without the check would give)
    is off by more than 10 %."""
    y, t, freqs, truth = coherent_record(shift_bins=0.3)
    fit = tones.fit_tones(y, t, freqs)
    for f, g in zip(freqs, truth):
        assert abs(fit[f] - g) <= 1e-9 * abs(g)
    with pytest.raises(FitError, match="not coherent"):
        tones.fft_gains(y, freqs, FS, t0=T0)
    spec = np.fft.rfft(y)
    worst = 0.0
    for f, g in zip(freqs, truth):
        k = round(f * N_RUN / FS)
        read = 2 * spec[k] / N_RUN * cmath.exp(-2j * math.pi * f * T0)
        worst = max(worst, abs(read - g) / abs(g))
    assert worst > 0.1


# ------------------------------------------------------------------ THD
N_THD = 240


def thd_tone() -> tuple[float, int]:
    """The THD tests' tone: 0.975 MHz (bin 39), the resolved bin nearest 0.99 MHz (bin 39.6, 0.6
    bin from 39 and 1.4 from 41; bin 40 is refused), chosen off the 1 MHz midpoint."""
    return tones.choose_thd_tone(0.99e6, FS, N_THD)


def thd_record(f: float, shape: str, level: float, coef: float, n: int = N_THD
               ) -> tuple[Array, Array]:
    t = times(n)
    s = level * np.sin(2 * np.pi * f * t + 0.4)
    if shape == "cubic":
        y = s + coef * s**3
    elif shape == "quad+cubic":
        y = s + coef * s**2 + 2 * coef * s**3
    elif shape == "fifth":
        y = s + coef * level * np.sin(5 * (2 * np.pi * f * t + 0.4) + 0.7)
    else:
        raise AssertionError(shape)
    return 0.6 + y, t


def both(y: Array, t: Array, f: float, n: int = N_THD) -> tuple[tones.Thd, tones.Thd]:
    return tones.thd_fit(y, t, f, FS, n=n), tones.thd_fft(y, f, FS, n=n)


def test_chooser_moves_1_mhz() -> None:
    """Bin 40 (1 MHz) is refused; f0s off 1 MHz take the nearer of the resolved bins 39 and 41,
    and 1 MHz itself, their midpoint, takes bin 39 by the midpoint rule."""
    assert tones.choose_thd_tone(0.99e6, FS, N_THD) == (0.975e6, 39)
    assert tones.choose_thd_tone(1.01e6, FS, N_THD) == (1.025e6, 41)
    assert tones.choose_thd_tone(1e6, FS, N_THD) == (0.975e6, 39)
    f, k = thd_tone()
    assert (f, k) == (0.975e6, 39)
    assert [tones.fold_bin(h * k, N_THD) for h in range(2, 6)] == [78, 117, 84, 45]


@pytest.mark.parametrize("method", ["fit", "fft"])
def test_1_mhz_refused(method: str) -> None:
    """1 MHz on 240 samples: the 3rd harmonic lands on fs/2 (and the 4th on the 2nd, the 5th
    on the fundamental)."""
    y, t = thd_record(1e6, "cubic", 0.4, 0.05)
    with pytest.raises(FitError, match=r"harmonic 3 \(3 MHz\) aliases onto fs/2"):
        if method == "fit":
            tones.thd_fit(y, t, 1e6, FS, n=N_THD)
        else:
            tones.thd_fft(y, 1e6, FS, n=N_THD)


@pytest.mark.parametrize("level", [0.1, 0.2, 0.4])
def test_cubic_thd(level: float) -> None:
    """y = s + c s^3, s = A sin: fundamental A + 3 c A^3 / 4, 3rd harmonic c A^3 / 4."""
    f, _ = thd_tone()
    c = 0.05
    y, t = thd_record(f, "cubic", level, c)
    want = 20 * math.log10(c * level**3 / 4 / (level + 0.75 * c * level**3))
    a, b = both(y, t, f)
    assert abs(a.db - b.db) < 0.1
    assert a.db == pytest.approx(want, abs=1e-6)
    assert b.db == pytest.approx(want, abs=1e-6)
    assert a.amplitudes[0] == pytest.approx(level + 0.75 * c * level**3, rel=1e-9)


def test_second_and_third_thd() -> None:
    """y = s + c s^2 + 2 c s^3: 2nd harmonic c A^2 / 2, 3rd 2 c A^3 / 4."""
    f, _ = thd_tone()
    c, level = 0.1, 0.4
    y, t = thd_record(f, "quad+cubic", level, c)
    a2, a3 = c * level**2 / 2, 2 * c * level**3 / 4
    want = 20 * math.log10(math.hypot(a2, a3) / (level + 1.5 * c * level**3))
    a, b = both(y, t, f)
    assert abs(a.db - b.db) < 0.1
    assert a.db == pytest.approx(want, abs=1e-6)
    assert b.amplitudes[1:3] == pytest.approx((a2, a3), rel=1e-9)


def test_fifth_harmonic_planted() -> None:
    f, _ = thd_tone()
    rel = 10 ** (-45 / 20)
    y, t = thd_record(f, "fifth", 0.4, rel)
    a, b = both(y, t, f)
    assert a.db == pytest.approx(-45.0, abs=1e-6)
    assert b.db == pytest.approx(-45.0, abs=1e-6)
    assert a.freqs[4] == pytest.approx(45 * FS / N_THD)


def test_thd_fit_needs_no_coherence() -> None:
    """0.9731 MHz is off the bins of 240 samples: the FFT refuses, the fit reads the THD."""
    f = 0.9731e6
    y, t = thd_record(f, "cubic", 0.4, 0.05)
    want = 20 * math.log10(0.05 * 0.4**3 / 4 / (0.4 + 0.75 * 0.05 * 0.4**3))
    assert tones.thd_fit(y, t, f, FS, n=N_THD).db == pytest.approx(want, abs=1e-6)
    with pytest.raises(FitError, match="not coherent"):
        tones.thd_fft(y, f, FS, n=N_THD)


def test_chooser_against_thd_refusals() -> None:
    """For every bin of the 240-point record, thd_fft refuses exactly the tones whose
    harmonics 1..5 are not on distinct bins clear of 0 and n/2; the chooser's tone for each f0
    of 0.96..1.04 MHz is accepted, and no accepted bin is nearer."""
    ok_bins = []
    for k in range(1, N_THD // 2):
        f = k * FS / N_THD
        y, t = thd_record(f, "cubic", 0.4, 0.05)
        bins = [tones.fold_bin(h * k, N_THD) for h in range(1, 6)]
        clear = len(set(bins)) == 5 and all(0 < b < N_THD // 2 for b in bins)
        try:
            tones.thd_fft(y, f, FS, n=N_THD)
            tones.thd_fit(y, t, f, FS, n=N_THD)
            accepted = True
        except FitError:
            accepted = False
        assert accepted == clear, k
        if clear:
            ok_bins.append(k)
    for f0 in np.linspace(0.96e6, 1.04e6, 17):
        f, k = tones.choose_thd_tone(float(f0), FS, N_THD)
        assert k in ok_bins
        target = f0 * N_THD / FS
        assert all(abs(j - target) >= abs(k - target) for j in ok_bins)


def test_tie_tolerance_between_rounding_and_a_bin() -> None:
    """TIE_REL is far above float rounding (more than 1e6 times the double's epsilon) and far
    below the bin spacing on the THD record (under 1e-3 of a bin even at its highest bin, n/2)."""
    assert tones.TIE_REL > 1e6 * sys.float_info.epsilon
    assert tones.TIE_REL * N_THD / 2 < 1e-3


# (lo, hi): resolved bins side by side (38, 39), and around the refused bin 40 (39, 41)
MIDPOINTS = [(38, 39), (39, 41)]


@pytest.mark.parametrize("lo, hi", MIDPOINTS)
@pytest.mark.parametrize("scale, side", [
    (1.0, "lo"),                          # on the midpoint
    (1 - 0.5 * tones.TIE_REL, "lo"),      # just inside the tolerance, below
    (1 + 0.5 * tones.TIE_REL, "lo"),      # just inside, above: the upper bin is nearer, the rule
    (1 - 2 * tones.TIE_REL, "lo"),        # just outside, below: the nearer
    (1 + 2 * tones.TIE_REL, "hi"),        # just outside, above: the nearer
])
def test_chooser_midpoint_rule(lo: int, hi: int, scale: float, side: str) -> None:
    """f0 at the midpoint of two resolved bins scaled by 1 +- TIE_REL / 2 (inside the tolerance)
    and 1 +- 2 TIE_REL (outside): inside takes the lower bin, outside the nearer. Every case is
    TIE_REL / 2 or more (about 5e-7 relative) from the tolerance's edge, and the midpoint
    (lo + hi) / 2 bins is exact in binary, so no case turns on rounding."""
    assert tones._harmonics_ok(lo, N_THD, 5) and tones._harmonics_ok(hi, N_THD, 5)
    for k in range(lo + 1, hi):
        assert not tones._harmonics_ok(k, N_THD, 5)  # nothing resolved between them
    f_mid = (lo + hi) * FS / (2 * N_THD)
    k = lo if side == "lo" else hi
    assert tones.choose_thd_tone(f_mid * scale, FS, N_THD) == (k * FS / N_THD, k)


@pytest.mark.parametrize("method", ["fit", "fft"])
def test_thd_refusals(method: str) -> None:
    f, _ = thd_tone()
    y, t = thd_record(f, "cubic", 0.4, 0.05)

    def run(yy: Array, tt: Array, n: int = N_THD) -> tones.Thd:
        if method == "fit":
            return tones.thd_fit(yy, tt, f, FS, n=n)
        return tones.thd_fft(yy, f, FS, n=n)

    run(y, t)
    bad = y.copy()
    bad[17] = np.nan
    with pytest.raises(FitError, match=r"y\[17\] is nan"):
        run(bad, t)
    with pytest.raises(FitError, match="truncated record: 239 of 240"):
        run(y[:-1], t[:-1])
    with pytest.raises(FitError, match="truncated"):
        run(y[:0], t[:0])
    # a record cut to 80 of 240 is still coherent for bin 13: only n tells it is truncated
    with pytest.raises(FitError, match="truncated record: 80 of 240"):
        run(y[:80], t[:80])
    if method == "fit":
        with pytest.raises(FitError, match="not 1/fs"):
            tones.thd_fit(y, t * 1.01, f, FS, n=N_THD)
    # a second tone in the record, not a harmonic: the residual refuses it
    other = y + 0.05 * np.sin(2 * np.pi * 1.3e6 * t)
    with pytest.raises(FitError, match="residual"):
        run(other, t)


# ------------------------------------------------------------------ refusals of the fits
def test_no_resonance_refused() -> None:
    """Records through a flat response and through first-order ones: no resonance."""
    freqs = run_tones()
    amps, phases = draw(len(freqs), seed=9)
    t = times(N_RUN)
    flat = [complex(0.7, 0.2)] * len(freqs)
    lowpass = [complex(v) for v in model(freqs, 0.5, 0.0, [0.3])]
    highpass = [complex(v) for v in model(freqs, -0.5, 0.0, [0.3, 0.0, -0.3])]
    for h in (flat, lowpass, highpass):
        y = record(freqs, amps, phases, h, t)
        with pytest.raises(FitError, match="no resonance"):
            fit_chain(y, t, freqs, amps, phases)
    # the exact first-order response: the two-pole design is degenerate (one pole free)
    with pytest.raises(FitError, match="fewer poles than two"):
        tones.fit_resonance(freqs, lowpass, FS)


def test_named_tone_absent() -> None:
    freqs = run_tones()
    amps, phases = draw(len(freqs), seed=10)
    t = times(N_RUN)
    h = ideal_h(freqs)
    # the strongest tone (nearest the peak) is inside the set; the absent one first, then last
    for absent in (0, len(freqs) - 1):
        keep = [i for i in range(len(freqs)) if i != absent]
        y = record([freqs[i] for i in keep], [amps[i] for i in keep],
                   [phases[i] for i in keep], [h[i] for i in keep], t)
        with pytest.raises(FitError, match="named but not in the record"):
            tones.fit_tones(y, t, freqs)
        with pytest.raises(FitError, match="named but not in the record"):
            tones.fft_gains(y, freqs, FS, t0=T0)


def test_unnamed_tone_in_record() -> None:
    freqs = run_tones()
    amps, phases = draw(len(freqs), seed=10)
    t = times(N_RUN)
    y = record(freqs, amps, phases, ideal_h(freqs), t)
    for drop in (0, 3, len(freqs) - 1):
        named = [f for i, f in enumerate(freqs) if i != drop]
        with pytest.raises(FitError, match="residual"):
            tones.fit_tones(y, t, named)
        with pytest.raises(FitError, match="residual"):
            tones.fft_gains(y, named, FS, t0=T0)


def test_fit_tones_refusals() -> None:
    freqs = run_tones()
    amps, phases = draw(len(freqs), seed=11)
    t = times(N_RUN)
    y = record(freqs, amps, phases, ideal_h(freqs), t)
    tones.fit_tones(y, t, freqs, n=N_RUN)
    bad = y.copy()
    bad[5] = np.inf
    with pytest.raises(FitError, match=r"y\[5\] is inf"):
        tones.fit_tones(bad, t, freqs)
    bad = y.copy()
    bad[300] = np.nan
    with pytest.raises(FitError, match=r"y\[300\] is nan"):
        tones.fit_tones(bad, t, freqs)
    with pytest.raises(FitError, match=r"y\[300\] is nan"):
        tones.fft_gains(bad, freqs, FS, t0=T0)
    tb = t.copy()
    tb[2] = np.nan
    with pytest.raises(FitError, match=r"t\[2\] is nan"):
        tones.fit_tones(y, tb, freqs)
    with pytest.raises(FitError, match="truncated record: 1199 of 1200"):
        tones.fit_tones(y[:-1], t[:-1], freqs, n=N_RUN)
    with pytest.raises(FitError, match="truncated record: 1199 of 1200"):
        tones.fft_gains(y[:-1], freqs, FS, t0=T0, n=N_RUN)
    with pytest.raises(FitError, match="sample times for"):
        tones.fit_tones(y, t[:-1], freqs)
    tb = t.copy()
    tb[[10, 11]] = tb[[11, 10]]
    with pytest.raises(FitError, match="not increasing"):
        tones.fit_tones(y, tb, freqs)
    tb = t.copy()
    tb[600:] += 0.25 / FS
    with pytest.raises(FitError, match="not uniform"):
        tones.fit_tones(y, tb, freqs)
    with pytest.raises(FitError, match="above 0"):
        tones.fit_tones(y, t, [0.0] + list(freqs))
    with pytest.raises(FitError, match="at or above fs/2"):
        tones.fit_tones(y, t, list(freqs) + [FS / 2])
    with pytest.raises(FitError, match=r"aliases to 1\.1 MHz, onto the tone at 1\.1 MHz"):
        tones.fit_tones(y, t, [1.1e6, FS - 1.1e6])
    with pytest.raises(FitError, match="aliases onto tone"):
        tones.fit_tones(y, t, [1.1e6, 1.1e6])
    with pytest.raises(FitError, match="no tone named"):
        tones.fit_tones(y, t, [])


def test_tones_too_close() -> None:
    """240 samples resolve 25 kHz: tones 10 kHz apart are refused; exactly one bin apart they
    stand, 0.99 bin apart they do not."""
    t = times(N_THD)
    bin_ = FS / N_THD
    y = np.sin(2 * np.pi * 1e6 * t) + np.sin(2 * np.pi * 1.01e6 * t)
    with pytest.raises(FitError, match="closer than the record's resolution"):
        tones.fit_tones(y, t, [1e6, 1.01e6])
    y1 = np.sin(2 * np.pi * 0.95e6 * t) + np.sin(2 * np.pi * (0.95e6 + bin_) * t)
    g = tones.fit_tones(y1, t, [0.95e6, 0.95e6 + bin_])
    assert abs(g[0.95e6] - (-1j)) < 1e-9  # sin(w t) is Re(-j e^{j w t})
    y2 = np.sin(2 * np.pi * 0.95e6 * t) + np.sin(2 * np.pi * (0.95e6 + 0.99 * bin_) * t)
    with pytest.raises(FitError, match="closer than the record's resolution"):
        tones.fit_tones(y2, t, [0.95e6, 0.95e6 + 0.99 * bin_])
    # near DC and near fs/2 as well
    with pytest.raises(FitError, match="closer to DC"):
        tones.fit_tones(np.sin(2 * np.pi * 10e3 * t), t, [10e3])
    with pytest.raises(FitError, match="within half a bin of fs/2"):
        tones.fit_tones(np.sin(2 * np.pi * (3e6 - 10e3) * t), t, [3e6 - 10e3])
    with pytest.raises(FitError, match="too close"):
        tones.coherent_tones(1e6, 0.1e6, 7, FS, N_THD)


def test_too_few_samples() -> None:
    """Three samples resolve a tone at fs/3 from DC, but leave no residual for DC + cos + sin."""
    t = times(3)
    with pytest.raises(FitError, match="at least 4 are needed"):
        tones.fit_tones(np.sin(2 * np.pi * FS / 3 * t), t, [FS / 3])
    with pytest.raises(FitError, match="at least 2"):
        tones.fit_tones([0.1], [0.0], [1e6])


def test_fit_resonance_refusals() -> None:
    freqs = list(run_tones())
    h = ideal_h(freqs)
    with pytest.raises(FitError, match="at least 4"):
        tones.fit_resonance(freqs[:3], h[:3], FS)
    four = [0, 2, 4, 6]
    tones.fit_resonance([freqs[i] for i in four], [h[i] for i in four], FS)
    bad = list(h)
    bad[2] = complex(np.nan, 0.0)
    with pytest.raises(FitError, match="gain at .* is"):
        tones.fit_resonance(freqs, bad, FS)
    with pytest.raises(FitError, match="tones for"):
        tones.fit_resonance(freqs, h[:-1], FS)
    with pytest.raises(FitError, match="named twice"):
        tones.fit_resonance(freqs + [freqs[0]], h + [h[0]], FS)
    # the peak not bracketed: every tone above f0 (ascending and descending order)
    above = list(np.linspace(1.05e6, 1.3e6, 6))
    for order in (above, above[::-1]):
        with pytest.raises(FitError, match="not bracketed"):
            tones.fit_resonance(order, ideal_h(order), FS)
    below = list(np.linspace(0.7e6, 0.95e6, 6))
    for order in (below, below[::-1]):
        with pytest.raises(FitError, match="not bracketed"):
            tones.fit_resonance(order, ideal_h(order), FS)
    for order in (freqs, freqs[::-1]):
        r = tones.fit_resonance(order, ideal_h(order), FS)
        assert r.f0 == pytest.approx(0.99464e6, rel=1e-5)


def test_tone_gains() -> None:
    g = {1e6: complex(0.0, -0.5)}  # 0.5 sin(w t) = Re(-0.5 j e^{j w t})
    assert tones.tone_gains(g, {1e6: 0.5})[1e6] == pytest.approx(1.0)
    assert tones.tone_gains(g, {1e6: 0.25}, {1e6: math.pi / 2})[1e6] == pytest.approx(-2j)
    with pytest.raises(FitError, match="name tones"):
        tones.tone_gains(g, {1.1e6: 0.5})
    with pytest.raises(FitError, match="positive"):
        tones.tone_gains(g, {1e6: 0.0})
    with pytest.raises(FitError, match="phase"):
        tones.tone_gains(g, {1e6: 0.5}, {1e6: math.nan})


# ------------------------------------------------------------------ thresholds, each side
def test_residual_max_each_side() -> None:
    """An unnamed coherent tone of amplitude r beside one named tone of amplitude 1 leaves a
    residual of exactly r."""
    t = times(N_THD)
    f = 39 * FS / N_THD
    for scale, ok in ((0.99, True), (1.01, False)):
        r = scale * tones.RESIDUAL_MAX
        y = np.sin(2 * np.pi * f * t) + r * np.sin(2 * np.pi * 60 * FS / N_THD * t)
        if ok:
            fit = tones.fit_record(y, t, [f])
            assert fit.residual == pytest.approx(r, rel=1e-9)
            tones.fft_gains(y, [f], FS, t0=T0)
        else:
            with pytest.raises(FitError, match="residual"):
                tones.fit_tones(y, t, [f])
            with pytest.raises(FitError, match="residual"):
                tones.fft_gains(y, [f], FS, t0=T0)


def test_residual_max_each_side_at_nyquist() -> None:
    """The same with the unnamed part at fs/2 (the alternating sequence, rms equal to its
    amplitude): the FFT's Nyquist bin counts once."""
    t = times(N_THD)
    f = 39 * FS / N_THD
    alternating = np.cos(np.pi * np.arange(N_THD))
    for scale, ok in ((0.99, True), (1.01, False)):
        r = scale * tones.RESIDUAL_MAX
        y = np.sin(2 * np.pi * f * t) + r / math.sqrt(2) * alternating
        if ok:
            assert tones.fit_record(y, t, [f]).residual == pytest.approx(r, rel=1e-9)
            tones.fft_gains(y, [f], FS, t0=T0)
        else:
            with pytest.raises(FitError, match="residual"):
                tones.fit_tones(y, t, [f])
            with pytest.raises(FitError, match="residual"):
                tones.fft_gains(y, [f], FS, t0=T0)


def test_tone_floor_each_side() -> None:
    """A named tone at 1.01 and 0.99 of TONE_FLOOR of the strongest, strongest first and last."""
    t = times(N_THD)
    fa, fb = 30 * FS / N_THD, 50 * FS / N_THD
    for scale, ok in ((1.01, True), (0.99, False)):
        for strong, weak in ((fa, fb), (fb, fa)):
            y = (np.sin(2 * np.pi * strong * t)
                 + scale * tones.TONE_FLOOR * np.sin(2 * np.pi * weak * t))
            if ok:
                tones.fit_tones(y, t, [fa, fb])
                tones.fft_gains(y, [fa, fb], FS, t0=T0)
            else:
                with pytest.raises(FitError, match="named but not in the record"):
                    tones.fit_tones(y, t, [fa, fb])
                with pytest.raises(FitError, match="named but not in the record"):
                    tones.fft_gains(y, [fa, fb], FS, t0=T0)


def test_fit_max_each_side() -> None:
    """One tone's gain scaled by (1 + e): e found (bisection, the limit lifted) where the misfit
    equals FIT_MAX; 0.99 e passes and 1.01 e is refused, at the first tone and at the last."""
    freqs = list(SPAN)
    h0 = ideal_h(freqs)
    for at in (0, len(freqs) - 1):
        def misfit(e: float) -> float:
            h = list(h0)
            h[at] *= 1 + e
            with pytest.MonkeyPatch.context() as mp:
                mp.setattr(tones, "FIT_MAX", math.inf)
                return tones.fit_resonance(freqs, h, FS).residual

        lo, hi = 0.0, 2.0
        assert misfit(hi) > tones.FIT_MAX
        for _ in range(60):
            mid = (lo + hi) / 2
            lo, hi = (mid, hi) if misfit(mid) < tones.FIT_MAX else (lo, mid)
        for scale, ok in ((0.99, True), (1.01, False)):
            h = list(h0)
            h[at] *= 1 + scale * lo
            if ok:
                tones.fit_resonance(freqs, h, FS)
            else:
                with pytest.raises(FitError, match="poor resonance fit"):
                    tones.fit_resonance(freqs, h, FS)


def test_uniform_tol_each_side() -> None:
    t = times(N_THD)
    y = np.sin(2 * np.pi * 1e6 * t)
    for scale, ok in ((0.5, True), (2.0, False)):
        tb = t.copy()
        tb[100:] += scale * tones.UNIFORM_TOL / FS
        if ok:
            tones.fit_tones(y, tb, [1e6])
        else:
            with pytest.raises(FitError, match="not uniform"):
                tones.fit_tones(y, tb, [1e6])


def test_coherent_tol_each_side() -> None:
    k = 39
    for scale, ok in ((0.5, True), (2.0, False)):
        f = (k + scale * tones.COHERENT_TOL) * FS / N_THD
        if ok:
            assert tones.bin_of(f, FS, N_THD) == k
        else:
            with pytest.raises(FitError, match="not coherent"):
                tones.bin_of(f, FS, N_THD)


# ------------------------------------------------------------------ coherent tone sets
def products(bins: Sequence[int], n: int) -> set[int]:
    """Every harmonic 2..5 and every intermodulation product of order 2 and 3 among distinct
    tones, folded (written out apart from the module's incremental form)."""
    out: set[int] = set()
    for i, a in enumerate(bins):
        out |= {tones.fold_bin(h * a, n) for h in range(2, 6)}
        for j, b in enumerate(bins):
            if j == i:
                continue
            out |= {tones.fold_bin(v, n) for v in (a + b, a - b, 2 * a + b, 2 * a - b)}
            for m, c in enumerate(bins):
                if m not in (i, j):
                    out |= {tones.fold_bin(v, n) for v in (a + b + c, a + b - c)}
    return out


@pytest.mark.parametrize(("count", "n"), [(5, 600), (7, 1200), (9, 1200), (9, 2400)])
def test_coherent_tones(count: int, n: int) -> None:
    got = tones.coherent_tones(1e6, 0.4e6, count, FS, n)
    assert len(got) == count
    assert list(got) == sorted(got)
    bins = [tones.bin_of(f, FS, n) for f in got]
    assert len(set(bins)) == count
    assert all(0.8e6 <= f <= 1.2e6 for f in got)
    gap = 0.4e6 / (count - 1)
    for i, f in enumerate(got):
        assert abs(f - (0.8e6 + i * gap)) < gap / 2
    assert not set(bins) & products(bins, n)


@pytest.mark.parametrize(("count", "n"), [(5, 600), (7, 1200), (9, 1200), (9, 2400)])
def test_coherent_tones_do_not_turn_on_rounding(count: int, n: int) -> None:
    """The targets here sit on whole bins, so the bins one each side are equally far and the
    bins half the spacing away are at the window's edge: a centre or a span a few float steps
    off (4e-16 and 1e-15 relative: the targets move by at most 5e-13 bin) gives the same set,
    by the midpoint rule (TIE_REL) for equal distances and at the window's edge."""
    got = tones.coherent_tones(1e6, 0.4e6, count, FS, n)
    for eps in (-1e-15, -4e-16, 4e-16, 1e-15):
        assert tones.coherent_tones(1e6, 0.4e6 * (1 + eps), count, FS, n) == got
        assert tones.coherent_tones(1e6 * (1 + eps), 0.4e6, count, FS, n) == got


@pytest.mark.parametrize("scale, k", [
    (1.0, 38), (1 - 0.5 * tones.TIE_REL, 38), (1 + 0.5 * tones.TIE_REL, 38),
    (1 - 2 * tones.TIE_REL, 38), (1 + 2 * tones.TIE_REL, 39),
])
def test_coherent_tone_on_a_half_bin(scale: float, k: int) -> None:
    """One tone aimed half way between bins 38 and 39 (38.5 bins of 240, both clear of their
    own harmonics): on it and within TIE_REL of it the lower bin, twice that far above it the
    upper (with and without avoid)."""
    centre = 38.5 * FS / N_THD * scale
    for avoid in (True, False):
        assert tones.coherent_tones(centre, 0.0, 1, FS, N_THD, avoid=avoid) == (k * FS / N_THD,)


def test_coherent_tones_avoid_an_earlier_harmonic() -> None:
    """Two tones aimed at 0.99 and 1.05 MHz on 1200 samples: the 5th harmonic of 0.99 MHz
    (4.95 MHz) aliases to 1.05 MHz, so the second tone moves off it."""
    got = tones.coherent_tones(1.02e6, 0.06e6, 2, FS, N_RUN)
    assert got[0] == 0.99e6
    assert got[1] != 1.05e6 and abs(got[1] - 1.05e6) < 0.03e6
    bins = [tones.bin_of(f, FS, N_RUN) for f in got]
    assert not set(bins) & products(bins, N_RUN)
    plain = tones.coherent_tones(1.02e6, 0.06e6, 2, FS, N_RUN, avoid=False)
    assert plain == (0.99e6, 1.05e6)


def test_coherent_tones_even_without_avoid() -> None:
    got = tones.coherent_tones(1e6, 0.4e6, 9, FS, 1200, avoid=False)
    assert got == pytest.approx(tuple(np.linspace(0.8e6, 1.2e6, 9)), abs=1e-6)
    bins = [tones.bin_of(f, FS, 1200) for f in got]
    assert set(bins) & products(bins, 1200)  # even spacing: 2 f_a - f_b lands on a tone


def test_coherent_tones_refusals() -> None:
    with pytest.raises(FitError, match="avoids"):
        tones.coherent_tones(1e6, 0.4e6, 9, FS, N_THD)
    with pytest.raises(FitError, match="leave"):
        tones.coherent_tones(2.9e6, 0.4e6, 5, FS, N_RUN)
    with pytest.raises(FitError, match="span above 0"):
        tones.coherent_tones(1e6, 0.0, 3, FS, N_RUN)
