"""The numeric core of the band-pass biquad's frequency-response benches: per-tone fits of a
record sampled once a clock period, the resonance (f0, Q) fitted to the per-tone gains, and the
total harmonic distortion by two independent methods.

THE RECORD. The bench gives one sample per clock period where the output is valid:
y[k] at t[k] = t0 + k/fs, a differential voltage. The input is a sum of tones
x(t) = sum_i a_i sin(2 pi f_i t + phi_i). Sampled at fs, a tone at f cannot be told from one at
f + m fs or at m fs - f (its aliases); every frequency below is therefore also read folded into
[0, fs/2] (`fold`). A sampled record of N points resolves two frequencies only if they are at
least one bin fs/N apart (the record lasts at least one period of their spacing), a frequency
is told from DC only if it is at least one bin from 0, and from its own mirror image fs - f only
if it is at least half a bin below fs/2. A tone at exactly fs/2 has no sine component at the
samples (its phase is lost).

PER-TONE FITS. `fit_tones` is a least-squares fit of DC plus a cosine and a sine per tone at the
sample times; it gives G_f with y ~ c0 + sum_f Re(G_f exp(j 2 pi f t)), the phase referred to
t = 0. `fft_gains` reads the same G_f from the FFT of a coherent record (every tone on a bin,
f = k fs/N exactly, no window): the independent cross-check. The FFT needs coherence: off a bin,
a tone leaks into every bin and the reading at the nearest bin is wrong in amplitude and phase;
the least-squares fit needs only the resolution above.

RESONANCE. `tone_gains` divides G_f by the input phasor (a sin(2 pi f t + phi) is
Re(-j a e^{j phi} e^{j 2 pi f t})), giving H(f). The biquad's H(z) (z per clock period) has two
poles and a numerator in half-period terms (its two stages work in opposite half periods), so
`fit_resonance` fits
    H (1 - a1 z^-1 + a2 z^-2) = b0 + b1 z^-1/2 + b2 z^-1,   z = exp(j 2 pi f / fs),
linear in (b0, b1, b2, a1, a2) (Levy's equation-error fit). Optional Sanathanan-Koerner
steps repeat the linear fit with each tone's equation divided by the previous step's
|1 - a1 z^-1 + a2 z^-2|, which turns the equation error into the output error H - B/A; none is
the default (a scratch comparison on seeded noise, not kept in the repository, showed no
consistent gain over Levy's fit alone). The pole pair p of z^2 - a1 z + a2 maps to s = fs ln(p) (the
impulse-invariant continuous-time pole); f0 = |s| / (2 pi) and Q = |s| / (2 |Re s|).

THD. `thd_fit` fits DC, the fundamental and harmonics 2..H at their aliased frequencies by least
squares; `thd_fft` reads the same amplitudes at their aliased bins of the FFT of a coherent
record. THD = sqrt(sum_{h>=2} A_h^2) / A_1 in dB. Both refuse a tone whose harmonics 1..H are not
all resolved (one on DC, on fs/2, on another harmonic or on the fundamental); `choose_thd_tone`
picks the bin nearest the fitted f0 where they are, and the lower of the two bins that straddle
f0 when f0 is within TIE_REL of their midpoint (the midpoint rule).

Every refusal raises FitError with a message naming what is wrong; nothing here returns NaN.
No limit of the specification is held here (the verdict module judges the figures).
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Final, Mapping, Sequence

import numpy as np
import numpy.typing as npt

Array = npt.NDArray[np.float64]
CArray = npt.NDArray[np.complex128]

# ------------------------------------------------------------------ constants (not limits)
# The resonance model's numerator: NUM_TERMS coefficients in powers of z^-1/2 (1, z^-1/2, z^-1,
# z^-3/2). The ideal biquad needs three (its input is sampled at two instants half a period apart
# and the output is read half a period after stage 1's); the transistor-level biquad's finite OTA
# gain adds a z^-3/2 term: with three terms its tones fitted to 1.2-1.4 % rms and Q came out 1.9 %
# high, with four to 0.02-0.03 % (scratch fits of the first runs, tt 27 C and ss 85 C, 2026-12-17).
NUM_TERMS: Final = 4
MIN_TONES: Final = 4  # 8 equations for the NUM_TERMS + 2 = 6 unknowns
RESIDUAL_MAX: Final = 0.01
"""Largest rms of a record's residual (what the fit leaves) relative to the rms of the fitted
tones. The residual holds what the fit does not describe: distortion and intermodulation products
not fitted, the simulator's error, and anything wrong with the record (a tone in it but not
named, a start-up transient not yet decayed, a wrong clock rate). 1 % (-40 dB) is far below what
a tone left out leaves (an omitted tone of k equal ones leaves 1/sqrt(k-1) of the rest: 27 % for
15 tones; the ideal filter's start-up read from its first period leaves more than 1 %,
tests/test_tones.py). What a settled ngspice run leaves has not been measured here (this
module's tests run no simulator): the bench's first runs report it."""

TONE_FLOOR: Final = 1e-3
"""A named tone whose fitted amplitude is below this fraction (-60 dB) of the strongest tone's
is not in the record. The f0/Q run's tones bracket the peak within a few bandwidths (at Q 8,
tones over 0.8..1.2 MHz have gains within 12 dB of the peak's); a tone 60 dB down is absent or
mislabelled."""

FIT_MAX: Final = 0.01
"""Largest misfit of a resonance fit, rms over the tones of |H - H_model| relative to the rms of
|H|. Relative to the response's rms, not to each tone's own |H|: a per-tone gain's error is set
by the record's residual divided by that tone's input amplitude (about the same for every tone
of a run of equal amplitudes), so a tone far down a skirt carries a large error relative to its
own small |H| in an honest fit. The transistor-level biquad's tones fitted to 0.02-0.03 % (the
first runs, 2026-12-17); 1 % leaves a margin for records within RESIDUAL_MAX, while a response of
another form misfits by more (a numerator a period and a half late, outside the basis: 1.64 %
over nine tones 0.8..1.2 MHz at the ideal filter's poles; a period late still fits, 0.49 %:
tests/test_tones.py)."""

UNIFORM_TOL: Final = 1e-6
"""Largest deviation of a sample interval from the record's mean interval (or from 1/fs),
relative to it: sample times made as t0 + k/fs in floating point deviate by about 1e-10."""

COHERENT_TOL: Final = 1e-9
"""Largest distance of f N / fs from an integer, in bins, for a tone to count as on a bin.
Frequencies made as k fs / N in floating point are within about 1e-13 bin."""

RANK_TOL: Final = 1e-9
"""Smallest ratio of the least to the largest singular value of the resonance fit's design
(columns scaled to unit norm) before it is refused as degenerate: a response with fewer than two
poles fits the two-pole model with one pole free (an exact first-order response gives 4e-17)."""

SAME_TOL: Final = 1e-9
"""Two frequencies closer than this fraction of fs are the same frequency (an exact alias)."""


class FitError(ValueError):
    """A record, a tone set or a response that does not make a valid figure; the message names
    what is wrong."""


# ------------------------------------------------------------------ helpers
def _mhz(f: float) -> str:
    return f"{f / 1e6:.6g} MHz"


def fold(f: float, fs: float) -> float:
    """The alias of frequency f in [0, fs/2] when sampled at fs."""
    r = math.fmod(abs(f), fs)
    return fs - r if r > fs / 2 else r


def fold_bin(k: int, n: int) -> int:
    """The alias of bin k in [0, n/2] for an n-point record."""
    r = k % n
    return n - r if 2 * r > n else r


def _record(y: npt.ArrayLike, name: str = "y") -> Array:
    arr = np.asarray(y, dtype=np.float64)
    if arr.ndim != 1:
        raise FitError(f"{name} must be one-dimensional, got shape {arr.shape}")
    bad = np.flatnonzero(~np.isfinite(arr))
    if bad.size:
        raise FitError(f"{name}[{bad[0]}] is {arr[bad[0]]} ({bad.size} non-finite samples)")
    return arr


def _count(arr: Array, n: int | None) -> None:
    if n is None:
        return
    if n < 1:
        raise FitError(f"record length n = {n} must be positive")
    if arr.size < n:
        raise FitError(f"truncated record: {arr.size} of {n} samples")
    if arr.size > n:
        raise FitError(f"record of {arr.size} samples where {n} were expected")


def _times(t: npt.ArrayLike, size: int, fs: float | None = None) -> tuple[Array, float]:
    """The sample times checked: finite, as many as the samples, increasing and uniform (and at
    1/fs when fs is given). Returns the times and the sampling rate."""
    tv = _record(t, "t")
    if tv.size != size:
        raise FitError(f"{tv.size} sample times for {size} samples")
    if size < 2:
        raise FitError(f"{size} sample: a record needs at least 2")
    dt = np.diff(tv)
    if np.any(dt <= 0):
        i = int(np.flatnonzero(dt <= 0)[0])
        raise FitError(f"sample times not increasing: t[{i + 1}] = {tv[i + 1]!r} <= "
                       f"t[{i}] = {tv[i]!r}")
    step = (tv[-1] - tv[0]) / (size - 1)
    dev = np.abs(dt - step) / step
    if np.any(dev > UNIFORM_TOL):
        i = int(np.argmax(dev))
        raise FitError(f"sample times not uniform: interval {i} is {dt[i]!r} s against the mean "
                       f"{step!r} s (relative {dev[i]:.3g} > {UNIFORM_TOL})")
    if fs is not None:
        _rate(fs)
        if abs(step * fs - 1.0) > UNIFORM_TOL:
            raise FitError(f"sample interval {step!r} s is not 1/fs = {1.0 / fs!r} s")
        return tv, fs
    return tv, 1.0 / step


def _rate(fs: float) -> None:
    if not math.isfinite(fs) or fs <= 0:
        raise FitError(f"sampling rate fs = {fs} must be positive and finite")


def _resolved(labels: Sequence[str], freqs: Sequence[float], fs: float, n: int) -> None:
    """Refuse unless the folded frequencies `freqs` (each in [0, fs/2], labelled) are resolved
    by an n-point record at fs: each one bin (fs/n) from DC, half a bin below fs/2 (one bin from
    its mirror image), and one bin from each other."""
    res = fs / n
    same = SAME_TOL * fs
    for lab, f in zip(labels, freqs):
        if f < same:
            raise FitError(f"{lab} aliases onto DC")
        if f < res * (1 - 1e-9):
            raise FitError(f"{lab} ({_mhz(f)} aliased) is closer to DC than the record's "
                           f"resolution fs/N = {res:.6g} Hz (N = {n})")
        if fs / 2 - f < same:
            raise FitError(f"{lab} aliases onto fs/2 = {_mhz(fs / 2)} (its phase is lost)")
        if fs - 2 * f < res * (1 - 1e-9):
            raise FitError(f"{lab} ({_mhz(f)} aliased) is within half a bin of fs/2 "
                           f"(fs/N = {res:.6g} Hz, N = {n}): not resolved from its image")
    for i in range(len(freqs)):
        for j in range(i):
            d = abs(freqs[i] - freqs[j])
            if d < same:
                raise FitError(f"{labels[i]} aliases onto {labels[j]} ({_mhz(freqs[j])})")
            if d < res * (1 - 1e-9):
                raise FitError(f"{labels[i]} and {labels[j]} are {d:.6g} Hz apart (aliased), "
                               f"closer than the record's resolution fs/N = {res:.6g} Hz "
                               f"(N = {n}): the record is shorter than one period of their "
                               f"spacing")


def _tones(freqs: Sequence[float], fs: float) -> list[float]:
    """Named tones checked: finite, above 0, below fs/2 (naming the alias of one above)."""
    out = [float(f) for f in freqs]
    if not out:
        raise FitError("no tone named")
    for f in out:
        if not math.isfinite(f):
            raise FitError(f"tone frequency {f} is not finite")
        if f <= 0:
            raise FitError(f"tone at {f} Hz: a tone must be above 0 (DC is fitted apart)")
        if f >= fs / 2:
            alias = fold(f, fs)
            also = [g for g in out if g != f and abs(g - alias) < SAME_TOL * fs]
            extra = f", onto the tone at {_mhz(also[0])}" if also else ""
            raise FitError(f"tone at {_mhz(f)} is at or above fs/2 = {_mhz(fs / 2)} "
                           f"(it aliases to {_mhz(alias)}{extra})")
    return out


@dataclass(frozen=True)
class _Lsq:
    dc: float
    gains: tuple[complex, ...]
    residual: float


def _lsq(y: Array, t: Array, freqs: Sequence[float]) -> _Lsq:
    """Least squares of DC plus a cosine and a sine per frequency at times t (the frequencies
    already checked resolved by `_resolved`, which keeps the design well conditioned)."""
    cols = [np.ones_like(t)]
    for f in freqs:
        ph = 2 * np.pi * f * t
        cols += [np.cos(ph), np.sin(ph)]
    m = np.stack(cols, axis=1)
    if y.size <= m.shape[1]:
        raise FitError(f"{y.size} samples for {m.shape[1]} unknowns (DC and a cosine and a sine "
                       f"per tone): at least {m.shape[1] + 1} are needed")
    sol, *_ = np.linalg.lstsq(m, y, rcond=None)
    fitted_ac = m[:, 1:] @ sol[1:]
    resid = y - m @ sol
    ac = float(np.sqrt(np.mean(fitted_ac**2)))
    if ac == 0.0:
        raise FitError("no tone in the record (the fitted tones are all zero)")
    ratio = float(np.sqrt(np.mean(resid**2))) / ac
    gains = tuple(complex(sol[1 + 2 * i], -sol[2 + 2 * i]) for i in range(len(freqs)))
    return _Lsq(float(sol[0]), gains, ratio)


def _check_residual(ratio: float, what: str) -> None:
    if not ratio <= RESIDUAL_MAX:
        raise FitError(f"{what}: residual rms {ratio:.3g} of the fitted tones' rms "
                       f"({20 * math.log10(ratio) if ratio > 0 else -math.inf:.1f} dB) above "
                       f"RESIDUAL_MAX = {RESIDUAL_MAX} (something in the record is not fitted: "
                       f"a tone not named, a start-up transient, a wrong clock rate)")


def _check_floor(gains: Mapping[float, complex]) -> None:
    top = max(abs(g) for g in gains.values())
    for f, g in gains.items():
        if abs(g) < TONE_FLOOR * top:
            raise FitError(f"tone at {_mhz(f)} is named but not in the record: amplitude "
                           f"{abs(g):.3g}, {abs(g) / top:.3g} of the strongest tone's "
                           f"(below TONE_FLOOR = {TONE_FLOOR})")


# ------------------------------------------------------------------ per-tone fits
@dataclass(frozen=True)
class ToneFit:
    """A per-tone fit: G_f per named tone (y ~ dc + sum Re(G_f exp(j 2 pi f t))), the DC and
    the residual rms relative to the fitted tones' rms."""

    gains: dict[float, complex]
    dc: float
    residual: float


def fit_record(y: npt.ArrayLike, t: npt.ArrayLike, freqs: Sequence[float],
               n: int | None = None) -> ToneFit:
    """Least-squares fit of DC plus a cosine/sine pair per tone at the sample times t (uniform;
    fs = 1/interval). With n given, a record of another length is refused (a truncated run).
    Refuses: a non-finite sample or time; too few samples; non-uniform or non-increasing t; a
    tone at or below 0 or at or above fs/2; tones (or their aliases, or DC) closer than one bin
    fs/N (the record shorter than one period of their spacing); a named tone absent from the
    record (TONE_FLOOR); a residual above RESIDUAL_MAX."""
    yv = _record(y)
    _count(yv, n)
    tv, fs = _times(t, yv.size)
    tones = _tones(freqs, fs)
    _resolved([f"tone at {_mhz(f)}" for f in tones], [fold(f, fs) for f in tones], fs, yv.size)
    fit = _lsq(yv, tv, tones)
    gains = dict(zip(tones, fit.gains))
    _check_floor(gains)
    _check_residual(fit.residual, "per-tone fit")
    return ToneFit(gains, fit.dc, fit.residual)


def fit_tones(y: npt.ArrayLike, t: npt.ArrayLike, freqs: Sequence[float],
              n: int | None = None) -> dict[float, complex]:
    """G_f per tone, y ~ c0 + sum_f Re(G_f exp(j 2 pi f t)); see fit_record for the refusals."""
    return fit_record(y, t, freqs, n).gains


def tone_gains(gains: Mapping[float, complex], amps: Mapping[float, float],
               phases: Mapping[float, float] | None = None) -> dict[float, complex]:
    """H(f) = G_f / (input phasor): the input a sin(2 pi f t + phi) has phasor -j a e^{j phi}.
    amps (and phases, radians, zero when not given) are keyed by the same tones as gains."""
    if set(amps) != set(gains):
        raise FitError(f"input amplitudes name tones {sorted(amps)}, the fit {sorted(gains)}")
    if phases is not None and set(phases) != set(gains):
        raise FitError(f"input phases name tones {sorted(phases)}, the fit {sorted(gains)}")
    out: dict[float, complex] = {}
    for f, g in gains.items():
        a = float(amps[f])
        phi = 0.0 if phases is None else float(phases[f])
        if not (math.isfinite(a) and a > 0):
            raise FitError(f"input amplitude {a} at {_mhz(f)} must be positive and finite")
        if not math.isfinite(phi):
            raise FitError(f"input phase {phi} at {_mhz(f)} is not finite")
        if not (math.isfinite(g.real) and math.isfinite(g.imag)):
            raise FitError(f"gain at {_mhz(f)} is {g}")
        out[f] = g / (-1j * a * complex(math.cos(phi), math.sin(phi)))
    return out


def bin_of(f: float, fs: float, n: int) -> int:
    """The bin k of a tone on a bin of an n-point record (f = k fs / n within COHERENT_TOL);
    refuses a tone off every bin (the record is not coherent for it)."""
    _rate(fs)
    x = f * n / fs
    k = round(x)
    if not math.isfinite(x) or abs(x - k) > COHERENT_TOL:
        raise FitError(f"tone at {_mhz(f)} is not on a bin of the {n}-point record at "
                       f"fs = {_mhz(fs)} (f N / fs = {x:.9g}): the record is not coherent")
    return int(k)


def _fft_resolved(labels: Sequence[str], bins: Sequence[int], fs: float, n: int) -> None:
    _resolved(labels, [b * fs / n for b in bins], fs, n)


def fft_gains(y: npt.ArrayLike, freqs: Sequence[float], fs: float, t0: float = 0.0,
              n: int | None = None) -> dict[float, complex]:
    """G_f per tone from the FFT of a coherent record y[k] at t0 + k/fs (every tone on a bin,
    f = k fs / N exactly, no window): G_f = 2 Y[k] / N exp(-j 2 pi f t0), the phase referred to
    t = 0 as fit_tones'. The cross-check of fit_tones; it needs coherence (a tone off a bin is
    refused). Refuses as fit_tones does (the residual is the energy of every other bin but DC)."""
    yv = _record(y)
    _count(yv, n)
    _rate(fs)
    if not math.isfinite(t0):
        raise FitError(f"t0 = {t0} is not finite")
    tones = _tones(freqs, fs)
    size = yv.size
    bins = [bin_of(f, fs, size) for f in tones]
    _fft_resolved([f"tone at {_mhz(f)}" for f in tones], bins, fs, size)
    spec = np.fft.rfft(yv)
    gains = {f: complex(2 * spec[k] / size * np.exp(-2j * np.pi * f * t0))
             for f, k in zip(tones, bins)}
    _check_floor(gains)
    _check_residual(_fft_residual(spec, bins, size), "FFT gains")
    return gains


def _fft_residual(spec: CArray, bins: Sequence[int], size: int) -> float:
    """rms of every bin but DC and `bins`, relative to the rms of `bins` (Parseval, rfft)."""
    power = np.abs(spec) ** 2 * 2 / size**2  # mean square per bin of a real record
    power[0] = 0.0
    if size % 2 == 0:
        power[size // 2] /= 2
    tone = float(sum(power[b] for b in bins))
    if tone == 0.0:
        raise FitError("no tone in the record (the tone bins are all zero)")
    rest = float(np.sum(power)) - tone
    return math.sqrt(max(rest, 0.0) / tone)


# ------------------------------------------------------------------ tone choices
def _harmonic_bins(k: int, n: int, harmonics: int) -> list[int]:
    return [fold_bin(h * k, n) for h in range(1, harmonics + 1)]


def _harmonic_labels(f: float, harmonics: int) -> list[str]:
    return ["the fundamental" if h == 1 else f"harmonic {h} ({_mhz(h * f)})"
            for h in range(1, harmonics + 1)]


def _harmonics_ok(k: int, n: int, harmonics: int) -> bool:
    bins = _harmonic_bins(k, n, harmonics)
    return len(set(bins)) == len(bins) and all(0 < b and 2 * b != n for b in bins)


TIE_REL: Final = 1e-6
"""The midpoint rule of the tone choices: an f0 (or a target) within TIE_REL (relative) of the
midpoint between the two candidate bins that straddle it takes the lower of the two
(`choose_thd_tone`, whose candidates are the resolved bins; `coherent_tones`, which also counts a
bin within TIE_REL of half the spacing from its target as at half the spacing, and so out). Without
it an f0 on a midpoint (a resonance placed at exactly 1 MHz, midway between 0.975 and 1.025 MHz)
picks its tone by the last bit of the fitted f0, which can differ from machine to machine (the
band-pass bench test's 1 MHz resonance was written expecting 0.975 MHz; where this rule was written
it fitted to 1.0000000000000002 MHz and picked 1.025 MHz, as on a fresh CI machine), and tones
aimed at whole bins moved by the last bit of their targets (coherent_tones over 0.8..1.2 MHz, 9
tones on 1200 samples: a span wider by 4e-16 of itself, a few float steps, put a tone exactly half
the spacing from its target). 1e-6 (1 Hz at 1 MHz) is chosen far from both ends. It is far above
float rounding: about 1e-16 relative for one operation, and a few 1e-16 for the least-squares f0 of
an exact synthetic record (scratch fits of the band-pass bench's resonators at 0.97-1.03 MHz, not
kept), so the f0s that two machines fit for a resonance on a midpoint both land inside unless they
differ by more than 1e-6. It is far below the tone spacing, one bin fs/n: the tolerance is TIE_REL
times the midpoint's bin number, at most TIE_REL n / 2 bins (4e-5 of a 25 kHz bin at 1 MHz on the
bench's 240-period record, at most 1e-3 of a bin on any record of up to 2000 periods), so an f0
outside it gets the nearer tone, and one inside it a tone at most that fraction of a bin further
than the nearer. The rule moves the pick's turn on the last bits from the midpoint, where a
designed or synthetic f0 sits, to the band's two edges, where none is placed."""


def _nearest_first(x: float, bins: Sequence[int]) -> list[int]:
    """`bins` (ascending) ordered by their distance from x (in bins), nearest first, by the
    midpoint rule: of the nearest bin not yet taken at or below x (lo) and the nearest above it
    (hi), lo comes first when |x - (lo + hi) / 2| <= TIE_REL (lo + hi) / 2, else the nearer.
    The order is the same whichever side of a bin or a midpoint rounding puts x."""
    below = [k for k in reversed(bins) if k <= x]
    above = [k for k in bins if k > x]
    out: list[int] = []
    i = j = 0
    while i < len(below) and j < len(above):
        lo, hi = below[i], above[j]
        mid = (lo + hi) / 2
        if abs(x - mid) <= TIE_REL * mid or x < mid:
            out.append(lo)
            i += 1
        else:
            out.append(hi)
            j += 1
    return out + below[i:] + above[j:]


def _nearest_bin(x: float) -> int:
    """The bin nearest x (the lower of two within the midpoint rule's tolerance of x)."""
    lo = math.floor(x)
    return _nearest_first(x, [lo, lo + 1])[0]


def choose_thd_tone(f0: float, fs: float, n: int, harmonics: int = 5) -> tuple[float, int]:
    """The THD tone: the bin k nearest f0 n / fs whose harmonics 1..harmonics all land on
    distinct aliased bins, none on 0 or n/2 (a resolved bin); returns (k fs / n, k).

    The midpoint rule: with lo and hi the resolved bins that straddle f0 (lo the nearest at or
    below f0 n / fs, hi the nearest above) and f_mid = (lo + hi) fs / (2 n) their midpoint, an f0
    with |f0 - f_mid| <= TIE_REL f_mid takes lo, the lower tone; an f0 further from f_mid takes
    the nearer of lo and hi. With no resolved bin on one side, the nearest on the other is taken.

    How: with fs = 6 MHz and n = 240 samples (25 kHz bins), 1.000 MHz is bin 40: its 3rd
    harmonic (3 MHz) lands on bin 120 = fs/2 (the sampled 3rd harmonic loses its sine part),
    its 4th (4 MHz, bin 160) aliases onto bin 80, the 2nd, and its 5th (5 MHz, bin 200) onto
    bin 40, the fundamental. Bins 39 (0.975 MHz; harmonics 2..5 on bins 78, 117, 84, 45) and
    41 (1.025 MHz; on bins 82, 117, 76, 35) are both resolved, so 1.000 MHz sits on their
    midpoint and the rule takes bin 39; 0.99 MHz takes bin 39 and 1.01 MHz bin 41 (the nearer).
    The chosen tone is one bin (2.5 %) from f0; the bench sets the input level for 0.8 Vpp at
    it."""
    _rate(fs)
    if n < 4:
        raise FitError(f"record of {n} samples: too short for a THD tone")
    if harmonics < 2:
        raise FitError(f"harmonics = {harmonics}: at least the 2nd is needed")
    if not (math.isfinite(f0) and 0 < f0 < fs / 2):
        raise FitError(f"f0 = {f0} Hz must be inside (0, fs/2 = {_mhz(fs / 2)})")
    ok = [k for k in range(1, (n - 1) // 2 + 1) if _harmonics_ok(k, n, harmonics)]
    if not ok:
        raise FitError(f"no bin of the {n}-point record resolves harmonics 1..{harmonics}")
    k = _nearest_first(f0 * n / fs, ok)[0]
    return k * fs / n, k


def _new_products(chosen: Sequence[int], k: int, n: int, harmonics: int) -> set[int]:
    """Folded bins of the products that involve tone k with tones `chosen`: harmonics
    2..harmonics of k, and intermodulation products of order 2 and 3 among distinct tones
    (k +- a, 2 k +- a, 2 a +- k, k + a +- b, a + b - k)."""
    out = {fold_bin(h * k, n) for h in range(2, harmonics + 1)}
    for i, a in enumerate(chosen):
        for v in (k + a, k - a, 2 * k + a, 2 * k - a, 2 * a + k, 2 * a - k):
            out.add(fold_bin(v, n))
        for b in chosen[i + 1:]:
            for v in (k + a + b, k + a - b, k - a + b, a + b - k):
                out.add(fold_bin(v, n))
    return out


SEARCH_MAX: Final = 20000
"""Most candidate bins coherent_tones tries before it refuses (a count, not a time)."""


def coherent_tones(centre: float, span: float, count: int, fs: float, n: int,
                   avoid: bool = True, harmonics: int = 5) -> tuple[float, ...]:
    """`count` bin-exact tones (k fs / n) over centre +- span/2, ascending, for the f0/Q run,
    each on the bin nearest its even-spread target (the lower of two within the midpoint rule's
    tolerance, TIE_REL). With avoid (the default) a tone may move from its target by less than
    half the spacing (a bin within TIE_REL x of half of it, x the target in bins, is out), nearer
    bins tried first by the same rule, to a set where no harmonic 2..harmonics of
    a tone and no intermodulation product of order 2 or 3 among the tones (folded) lands on a
    tone: with evenly spaced tones every 2 f_a - f_b lands on another tone, and near fs/6 the
    5th harmonic of each tone aliases into the band (fs - 5 f). The set is found by a
    depth-first search (nearest bins first, at most SEARCH_MAX trials). Refuses: tones that do
    not fit on distinct bins inside the span and (0, n/2), and a set that cannot avoid the
    products (a longer record gives more bins)."""
    _rate(fs)
    if count < 1:
        raise FitError(f"count = {count}: at least one tone")
    if n < 4:
        raise FitError(f"record of {n} samples: too short")
    if not (math.isfinite(centre) and math.isfinite(span) and span >= 0):
        raise FitError(f"centre {centre} and span {span} must be finite, span >= 0")
    if count > 1 and span <= 0:
        raise FitError(f"{count} tones need a span above 0")
    lo, hi = centre - span / 2, centre + span / 2
    if lo <= 0 or hi >= fs / 2:
        raise FitError(f"tones over {_mhz(lo)}..{_mhz(hi)} leave (0, fs/2 = {_mhz(fs / 2)})")
    kmin = max(1, math.ceil(lo * n / fs - COHERENT_TOL))
    kmax = min((n - 1) // 2, math.floor(hi * n / fs + COHERENT_TOL))
    if count == 1:
        targets = [centre * n / fs]
        gap = math.inf
        kmin = kmax = _nearest_bin(targets[0])
        if not 1 <= kmin <= (n - 1) // 2:
            raise FitError(f"tone at {_mhz(centre)} is not inside (0, n/2) on the {n}-point "
                           f"record")
    else:
        targets = [float(x) for x in np.linspace(lo, hi, count) * n / fs]
        gap = (hi - lo) * n / fs / (count - 1)
        if gap < 1:
            raise FitError(f"{count} tones over {span:.6g} Hz are {gap:.3g} bin apart "
                           f"(fs/n = {fs / n:.6g} Hz): tones too close for the {n}-point record")
    trials = 0

    def options(x: float) -> list[int]:
        nearest = _nearest_bin(x)
        if not avoid:
            return [nearest]
        # less than half the spacing from x: a bin within TIE_REL x of half the spacing is at
        # it (out), whichever side rounding puts it
        return [k for k in _nearest_first(x, range(kmin, kmax + 1))
                if k == nearest or abs(k - x) < gap / 2 - TIE_REL * x]

    def search(chosen: list[int], prods: set[int]) -> list[int] | None:
        nonlocal trials
        if len(chosen) == count:
            return chosen
        for k in options(targets[len(chosen)]):
            if not kmin <= k <= kmax or (chosen and k <= chosen[-1]):
                continue
            trials += 1
            if trials > SEARCH_MAX:
                return None
            if avoid:
                new = _new_products(chosen, k, n, harmonics)
                if k in prods or k in new or not new.isdisjoint(chosen):
                    continue
                found = search(chosen + [k], prods | new)
            else:
                found = search(chosen + [k], prods)
            if found is not None:
                return found
        return None

    bins = search([], set())
    if bins is None:
        why = (f"no set of bins near the targets avoids the tones' harmonics and "
               f"intermodulation products ({min(trials, SEARCH_MAX)} trials)" if avoid else
               "the targets' nearest bins collide or leave the span and (0, n/2)")
        raise FitError(f"{count} tones over {_mhz(lo)}..{_mhz(hi)} on the {n}-point record "
                       f"(fs/n = {fs / n:.6g} Hz): {why}")
    return tuple(k * fs / n for k in bins)


# ------------------------------------------------------------------ resonance
@dataclass(frozen=True)
class Resonance:
    """The fitted biquad H(z) = (b0 + b1 z^-1/2 + b2 z^-1 + b3 z^-3/2) / (1 - a1 z^-1 + a2 z^-2),
    z = exp(j 2 pi f / fs): its pole (upper half plane), f0, Q, and the misfit (residual:
    rms over the tones of |H - H_model| over the rms of |H|)."""

    f0: float
    q: float
    a1: float
    a2: float
    b: tuple[float, ...]  # NUM_TERMS numerator coefficients, in powers of z^-1/2
    residual: float
    fs: float
    pole: complex

    def response(self, f: npt.ArrayLike) -> CArray:
        """The fitted model's complex response at frequencies f (Hz)."""
        w = np.exp(-1j * np.pi * np.asarray(f, dtype=np.float64) / self.fs)
        num = sum(c * w**k for k, c in enumerate(self.b))
        den = 1 - self.a1 * w**2 + self.a2 * w**4
        out: CArray = (num / den).astype(np.complex128)
        return out

    def magnitude(self, f: npt.ArrayLike) -> Array:
        """|H_model(f)|, for the README's plot."""
        out: Array = np.abs(self.response(f)).astype(np.float64)
        return out


def _levy(w: CArray, h: CArray, weight: Array) -> Array:
    """One linear least-squares step: (b0 .. b3, a1, a2) minimising
    sum |weight (H (1 - a1 w^2 + a2 w^4) - (b0 + b1 w + b2 w^2 + b3 w^3))|^2, w = z^-1/2."""
    cols = np.stack([w**k for k in range(NUM_TERMS)] + [h * w**2, -h * w**4], axis=1) * weight[:, None]
    rhs = h * weight
    m = np.concatenate([cols.real, cols.imag])
    r = np.concatenate([rhs.real, rhs.imag])
    norms = np.linalg.norm(m, axis=0)
    if np.any(norms == 0):
        raise FitError("degenerate resonance fit: a column of the design is zero")
    sv = np.linalg.svd(m / norms, compute_uv=False)
    if sv[-1] < RANK_TOL * sv[0]:
        raise FitError(f"no resonance: the response fits with fewer poles than two (degenerate "
                       f"design, singular value ratio {sv[-1] / sv[0]:.3g}, below "
                       f"RANK_TOL = {RANK_TOL}: one pole is free)")
    sol, *_ = np.linalg.lstsq(m, r, rcond=None)
    out: Array = sol.astype(np.float64)
    return out


def _pole(a1: float, a2: float) -> complex:
    disc = 4 * a2 - a1 * a1
    if not disc > 0:
        raise FitError(f"no resonance: the poles of 1 - {a1:.6g} z^-1 + {a2:.6g} z^-2 are real "
                       f"(a1^2 - 4 a2 = {-disc:.3g} >= 0)")
    if not a2 < 1:
        raise FitError(f"no resonance: the pole pair of 1 - {a1:.6g} z^-1 + {a2:.6g} z^-2 is "
                       f"on or outside the unit circle (|p| = {math.sqrt(a2):.6g}): unstable")
    return complex(a1 / 2, math.sqrt(disc) / 2)


def fit_resonance(freqs: npt.ArrayLike, h: npt.ArrayLike, fs: float,
                  sk_steps: int = 0) -> Resonance:
    """Fit H(f) at the tones to (b0 + b1 z^-1/2 + b2 z^-1 + b3 z^-3/2) / (1 - a1 z^-1 + a2 z^-2)
    (Levy's linear fit, then sk_steps Sanathanan-Koerner steps, none by default) and return the
    pole pair's f0 and Q. Refuses: fewer than MIN_TONES tones; a non-finite or zero gain; tones not
    distinct inside (0, fs/2); no complex pole pair inside the unit circle (real poles, unstable
    poles, a degenerate fit of a response with fewer poles); a misfit above FIT_MAX; f0
    outside the tones' span (the peak not bracketed)."""
    _rate(fs)
    if sk_steps < 0:
        raise FitError(f"sk_steps = {sk_steps} must be >= 0")
    fv = np.asarray(freqs, dtype=np.float64)
    hv = np.asarray(h, dtype=np.complex128)
    if fv.ndim != 1 or hv.ndim != 1:
        raise FitError(f"tones and gains must be one-dimensional (shapes {fv.shape}, {hv.shape})")
    if fv.size != hv.size:
        raise FitError(f"{fv.size} tones for {hv.size} gains")
    if fv.size < MIN_TONES:
        raise FitError(f"{fv.size} tones: the resonance fit ({NUM_TERMS + 2} unknowns, 2 equations a "
                       f"tone) needs at least {MIN_TONES}")
    for f, x in zip(fv, hv):
        if not (np.isfinite(x.real) and np.isfinite(x.imag)):
            raise FitError(f"gain at {_mhz(float(f))} is {x}")
        if x == 0:
            raise FitError(f"gain at {_mhz(float(f))} is zero")
    tones = _tones([float(f) for f in fv], fs)
    if len(set(tones)) != len(tones):
        raise FitError(f"tones named twice: {sorted(tones)}")
    w = np.exp(-1j * np.pi * fv / fs).astype(np.complex128)
    theta = _levy(w, hv, np.ones(fv.size))
    _pole(float(theta[NUM_TERMS]), float(theta[NUM_TERMS + 1]))
    for _ in range(sk_steps):
        den = np.abs(1 - theta[NUM_TERMS] * w**2 + theta[NUM_TERMS + 1] * w**4)
        theta = _levy(w, hv, (1.0 / den).astype(np.float64))
        _pole(float(theta[NUM_TERMS]), float(theta[NUM_TERMS + 1]))
    b = tuple(float(v) for v in theta[:NUM_TERMS])
    a1, a2 = float(theta[NUM_TERMS]), float(theta[NUM_TERMS + 1])
    p = _pole(a1, a2)
    s = fs * complex(np.log(p))
    f0 = abs(s) / (2 * math.pi)
    q = abs(s) / (2 * abs(s.real))
    res = Resonance(f0=f0, q=q, a1=a1, a2=a2, b=b, residual=0.0, fs=fs, pole=p)
    misfit = float(np.sqrt(np.mean(np.abs(hv - res.response(fv)) ** 2)
                           / np.mean(np.abs(hv) ** 2)))
    res = Resonance(f0=f0, q=q, a1=a1, a2=a2, b=b, residual=misfit, fs=fs, pole=p)
    if not misfit <= FIT_MAX:
        raise FitError(f"poor resonance fit: rms |H - H_model| / rms |H| = {misfit:.3g} "
                       f"(FIT_MAX = {FIT_MAX}); f0 {_mhz(f0)}, Q {q:.4g} not taken")
    if not fv.min() <= f0 <= fv.max():
        raise FitError(f"peak not bracketed: fitted f0 {_mhz(f0)} (Q {q:.4g}) outside the "
                       f"tones' span {_mhz(float(fv.min()))}..{_mhz(float(fv.max()))}")
    return res


# ------------------------------------------------------------------ THD
@dataclass(frozen=True)
class Thd:
    """Total harmonic distortion of one record: db = 20 log10(sqrt(sum_{h>=2} A_h^2) / A_1);
    amplitudes A_1..A_H; freqs the aliased frequencies they were read at; residual the rms of
    what is left relative to the fitted harmonics' rms; method "fit" or "fft"."""

    db: float
    amplitudes: tuple[float, ...]
    freqs: tuple[float, ...]
    residual: float
    method: str


def _thd_db(amps: Sequence[float]) -> float:
    if not amps[0] > 0:
        raise FitError("no fundamental in the record (its amplitude is zero)")
    rest = math.sqrt(sum(a * a for a in amps[1:]))
    return -math.inf if rest == 0 else 20 * math.log10(rest / amps[0])


def _thd_args(f: float, fs: float, harmonics: int) -> None:
    _rate(fs)
    if harmonics < 2:
        raise FitError(f"harmonics = {harmonics}: at least the 2nd is needed")
    if not (math.isfinite(f) and 0 < f < fs / 2):
        raise FitError(f"tone at {f} Hz must be inside (0, fs/2 = {_mhz(fs / 2)})")


def thd_fit(y: npt.ArrayLike, t: npt.ArrayLike, f: float, fs: float, *, n: int,
            harmonics: int = 5) -> Thd:
    """THD by least squares: DC, the fundamental and harmonics 2..harmonics, each at h f folded
    into [0, fs/2], fitted at the sample times (interval 1/fs). The record need not be coherent.
    Refuses: a record of other than n samples (truncated), a non-finite sample, times not at
    1/fs, a harmonic (1..harmonics) aliasing onto DC, onto fs/2, onto another or onto the
    fundamental, or closer to one of these than a bin fs/n; a residual above RESIDUAL_MAX."""
    _thd_args(f, fs, harmonics)
    yv = _record(y)
    _count(yv, n)
    tv, _ = _times(t, yv.size, fs)
    folded = [fold(h * f, fs) for h in range(1, harmonics + 1)]
    _resolved(_harmonic_labels(f, harmonics), folded, fs, yv.size)
    fit = _lsq(yv, tv, folded)
    _check_residual(fit.residual, "THD fit")
    amps = tuple(abs(g) for g in fit.gains)
    return Thd(_thd_db(amps), amps, tuple(folded), fit.residual, "fit")


def thd_fft(y: npt.ArrayLike, f: float, fs: float, *, n: int, harmonics: int = 5) -> Thd:
    """THD from the FFT of a coherent n-point record (f = k fs / n exactly, no window): each
    harmonic's amplitude 2 |Y[b]| / n at its aliased bin b = fold(h k). Refuses as thd_fit
    does, and a tone off every bin (the record not coherent)."""
    _thd_args(f, fs, harmonics)
    yv = _record(y)
    _count(yv, n)
    k = bin_of(f, fs, n)
    bins = _harmonic_bins(k, n, harmonics)
    _fft_resolved(_harmonic_labels(f, harmonics), bins, fs, n)
    spec = np.fft.rfft(yv)
    amps = tuple(float(2 * abs(spec[b]) / n) for b in bins)
    ratio = _fft_residual(spec, bins, n)
    _check_residual(ratio, "THD FFT")
    return Thd(_thd_db(amps), amps, tuple(b * fs / n for b in bins), ratio, "fft")
