"""Cross-checks of the band-pass biquad's figures (tests/test_crosscheck_bandpass.py): the
readers of the flow's outputs and the judgements, each band with the reason for its width.

The flow's outputs read (`make signoff CELL=bandpass FORM=short`, and the OTA's
`make signoff CELL=ota FORM=short` for its supply current and DC gain):
  build/bandpass/cell.json                             the variant (capacitors, clock)
  build/bandpass/results/schematic.json                bandpass.f0, .q, .idd, .thd at a condition
  build/bandpass/sim/schematic/tones_<cond>/ngspice.log   the tones run's samples and currents
  build/bandpass/sim/schematic/thd_<cond>/ngspice.log     the THD run's samples
  build/ota/results/schematic.json                     ota.idd and ota.dc_gain at a condition

Every reader refuses what it cannot read (a missing file, a failure file, a garbled log, a
missing row, a figure twice) with CrossCheckError: a check that cannot run fails.

THE BANDS (all at tt 27 C 1.2 V, the condition both short forms run):

(a) f0 and Q, transistor level over a reference.
  Against the ideal-element model (cuquad.benches.bandpass_ideal: the same capacitors and
  switches, OTAs of gain 1e5) and against the ideal H(z) (cuquad.cells.bandpass_hz, OTAs of
  infinite gain): the transistor-level OTA's finite DC gain A leaves a part V(out)/A of the
  output on each x node while it integrates, which lowers Q by about 10 % and f0 by about
  1.5 % (the finite-gain H(z): A = 147, 43.4 dB, gives f0 1.1 % and Q 11 % lower; A = 230,
  47 dB, f0 0.7 % and Q 7.4 % lower). So the bands are F0_BAND_IDEAL = 0.975..0.995 (1.5 %
  lower, +-1 %) and Q_BAND_IDEAL = 0.85..0.95 (10 % lower, +-5 %): a transistor-level figure
  at or above the ideal one (a finite-gain effect of the wrong sense) fails, and so does a
  factor of 2 either way, and so do the planted models (Ci2 doubled: f0 0.70 MHz, Q 10.8;
  C2 halved: f0 0.69 MHz, Q 5.5; stage 2 on the other clock: f0 0.83 MHz, Q 1.1).
  Against the finite-gain H(z) at the OTA's own DC gain (ota.dc_gain of the OTA's results at
  the same condition): ota.dc_gain is the integrator bench's static gain between states
  0.8 V apart differentially (method 1 of the OTA's bench), where the biquad's outputs stay
  within 0.1 V differential in the tones run; Q moves by about 1 % and f0 by 0.1 % per 1 dB of A
  near 45 dB (the finite-gain H(z) between 43.4 and 47.2 dB), so +-3 dB of the gain's reading is +-3 %
  on Q and +-0.3 % on f0. The OTA's finite settling in the 78 ns window, the switches'
  on-resistance and charge and the x nodes' parasitics, none of them in the charge equations,
  take a few tenths of a % on f0 and about 2 % on Q more: F0_BAND_FINITE = 0.99..1.01,
  Q_BAND_FINITE = 0.95..1.05.
  The ideal-element model against the ideal H(z) (the same network, both ideal; the model's
  OTA gain 1e5 moves f0 by 2e-5 and Q by 2e-4, the fit of 9 tones of a 120-period record by
  less than its misfit): IDEAL_F0_REL = 0.003, IDEAL_Q_REL = 0.01.
  Measured (make signoff CELL=bandpass FORM=short and CELL=ota FORM=short, tt 27 C 1.2 V,
  2026-12-17, branch xcheck at e70a9e4): transistor level f0 0.98113 MHz, Q 7.1448; the
  ideal-element model f0 0.99366 MHz, Q 7.9649 (over it: f0 0.9874, Q 0.8970); the ideal H(z)
  f0 0.99368 MHz, Q 7.9664 (over it 0.9874, 0.8969; the model over it 0.99999, 0.99981);
  ota.dc_gain 43.36 dB, its H(z) f0 0.98288 MHz, Q 7.0842 (over it 0.9982, 1.0086).
(b) The per-tone fit (tones.fit_tones, least squares at the sample times) against the FFT of
  the same samples (tones.fft_gains): on a coherent record the two are the same linear map of
  the samples (every tone on a bin, the bins orthogonal), so they agree to rounding:
  GAIN_REL = 1e-6 of each tone's gain, in magnitude and phase together (|G_fit - G_fft|).
  Measured (the same run): 5.9e-13 at most over the 9 tones.
(c) bandpass.idd (the period average of VDD's current, both OTAs) over 2 x ota.idd (one OTA's
  period average in the AZI integrator bench). The same OTA at the same bias current (10 uA
  into each IBIAS), supply and corner, each OTA one az and one int window a period in both
  benches; the benches differ in the load (the integrator bench's C1 and Ci against the
  biquad's network), the signal (0.4 V steps against tones of tens of mV), and where the
  non-overlap gaps fall for the biquad's second OTA (its az window is the clock's int window).
  The gaps take 2 x 5.3 ns of the 166.7 ns period and an OTA draws 0.41 of its int-window
  current in az (ota.az_current_ratio), so the gap states move a period average by at most
  about 4 %; load and signal a few % more. IDD_BAND = 0.90..1.10; a biquad counted as one OTA
  (0.5) or the OTA's figure doubled (2) fails. Measured (the same runs): bandpass.idd
  211.45 uA, ota.idd 102.73 uA, ratio 1.029.
(d) THD by the fit (tones.thd_fit) against the FFT (tones.thd_fft) of the same coherent record:
  the same amplitudes when the record is coherent and the harmonics on their own bins; what
  differs is only how the rest (noise, the transient's remainder) leaks into the harmonics'
  bins. THD_DB = 0.5 dB. Measured (the same run): -61.078 dB both (0.975 MHz, 0.8285 Vpp); with a
  3rd harmonic planted at -40 dB of the fundamental, -40.164 dB both.
"""

from __future__ import annotations

import math
from pathlib import Path
from typing import Final, Mapping

from cuquad.benches import bandpass as bp
from cuquad.benches.decks import num
from cuquad.benches.parse import ParseError
from cuquad.results import ResultsError, ResultsFile
from cuquad.variant import BandpassVariant

Condition = tuple[str, float, float]
CONDITION: Final[Condition] = ("tt", 27.0, 1.2)

F0_BAND_IDEAL: Final = (0.975, 0.995)
Q_BAND_IDEAL: Final = (0.85, 0.95)
F0_BAND_FINITE: Final = (0.99, 1.01)
Q_BAND_FINITE: Final = (0.95, 1.05)
IDEAL_F0_REL: Final = 0.003
IDEAL_Q_REL: Final = 0.01
GAIN_REL: Final = 1e-6
IDD_BAND: Final = (0.90, 1.10)
THD_DB: Final = 0.5
OTAS: Final = 2  # the biquad's OTAs


class CrossCheckError(AssertionError):
    """A cross-check cannot be made (an input missing or garbled) or its two figures disagree."""


# ------------------------------------------------------------------ readers
def run_tag(run: str, cond: Condition) -> str:
    """The run folder's name the flow gives a nominal run (cuquad.benches.bandpass)."""
    c, t, v = cond
    return f"{run}_{c}_{num(t)}C_{num(v)}V".replace("-", "m").replace(".", "p")


def results_figure(path: Path, row: str, cond: Condition = CONDITION) -> float:
    """The nominal figure of `row` at `cond` in a results file: exactly one must be there."""
    try:
        rf = ResultsFile.read(path)
    except ResultsError as e:
        raise CrossCheckError(f"results file: {e}") from e
    c, t, v = cond
    found = [m.value for m in rf.measurements
             if m.row == row and m.corner == c and m.temp == t and m.vdd == v and m.sample is None]
    if len(found) != 1:
        raise CrossCheckError(f"{path}: {len(found)} figures of {row} at {c} {t:g} C {v:g} V; one is needed")
    x = found[0]
    if not math.isfinite(x):
        raise CrossCheckError(f"{path}: {row} at {c} {t:g} C {v:g} V is {x!r}")
    return x


def read_log(folder: Path) -> str:
    log = folder / "ngspice.log"
    try:
        return log.read_text(errors="replace")
    except FileNotFoundError as e:
        raise CrossCheckError(f"{log}: the run's log is missing") from e


def run_record(folder: Path, v: BandpassVariant, run: str) -> tuple[bp.Record, bp.Timing]:
    """The record of a nominal tones or THD run read from its log, as the flow read it."""
    record = {bp.TONES_RUN: bp.TONE_RECORD, bp.THD_RUN: bp.THD_RECORD}.get(run)
    if record is None:
        raise CrossCheckError(f"run {run!r} is neither {bp.TONES_RUN!r} nor {bp.THD_RUN!r}")
    timing = bp.Timing(v.clock(), record)
    try:
        rec = bp.read_run(read_log(folder), run, None, record, timing.stop)[0]
    except (ParseError, bp.BenchError) as e:
        raise CrossCheckError(f"{folder / 'ngspice.log'}: {e}") from e
    return rec, timing


# ------------------------------------------------------------------ judgements
def ratio(what: str, value: float, reference: float, band: tuple[float, float]) -> float:
    """value / reference, which must lie in band (lo <= r <= hi)."""
    lo, hi = band
    if not lo < hi:
        raise CrossCheckError(f"{what}: band {lo}..{hi} is empty")
    if not (math.isfinite(value) and math.isfinite(reference) and reference > 0 and value > 0):
        raise CrossCheckError(f"{what}: {value!r} over {reference!r} is no ratio")
    r = value / reference
    if not lo <= r <= hi:
        raise CrossCheckError(f"{what}: {value:.6g} over {reference:.6g} is {r:.4f}, outside {lo}..{hi}")
    return r


def judge_f0_q(measured: tuple[float, float], reference: tuple[float, float], f0_band: tuple[float, float],
               q_band: tuple[float, float], what: str) -> tuple[float, float]:
    """f0 and Q over the reference's, each in its band; returns the two ratios."""
    return (ratio(f"f0 against {what}", measured[0], reference[0], f0_band),
            ratio(f"Q against {what}", measured[1], reference[1], q_band))


def judge_same(measured: tuple[float, float], reference: tuple[float, float], f0_rel: float, q_rel: float,
               what: str) -> tuple[float, float]:
    """f0 and Q equal to the reference's within a relative tolerance each."""
    return judge_f0_q(measured, reference, (1 - f0_rel, 1 + f0_rel), (1 - q_rel, 1 + q_rel), what)


def judge_gains(fit: Mapping[float, complex], fft: Mapping[float, complex], rel: float = GAIN_REL) -> float:
    """Each tone's fitted gain against the FFT's: |G_fit - G_fft| <= rel |G_fft|; returns the
    largest relative difference."""
    if set(fit) != set(fft) or not fit:
        raise CrossCheckError(f"the fit names tones {sorted(fit)}, the FFT {sorted(fft)}")
    worst = 0.0
    for f in sorted(fit):
        a, b = fit[f], fft[f]
        if not (abs(b) > 0 and math.isfinite(abs(a)) and math.isfinite(abs(b))):
            raise CrossCheckError(f"tone at {f / 1e6:.4g} MHz: gains {a} and {b}")
        d = abs(a - b) / abs(b)
        if not d <= rel:
            raise CrossCheckError(f"tone at {f / 1e6:.4g} MHz: fit {a:.6g}, FFT {b:.6g}, relative difference "
                                  f"{d:.3g} above {rel:g}")
        worst = max(worst, d)
    return worst


def judge_thd(fit_db: float, fft_db: float, tol: float = THD_DB) -> float:
    """THD by the fit and by the FFT within tol dB; returns fit - FFT."""
    if not (math.isfinite(fit_db) and math.isfinite(fft_db)):
        raise CrossCheckError(f"THD {fit_db!r} dB (fit), {fft_db!r} dB (FFT): not both finite")
    d = fit_db - fft_db
    if not abs(d) <= tol:
        raise CrossCheckError(f"THD {fit_db:.3f} dB (fit) against {fft_db:.3f} dB (FFT): {d:+.3f} dB, "
                              f"more than {tol} dB apart")
    return d


def judge_idd(bandpass_idd: float, ota_idd: float, band: tuple[float, float] = IDD_BAND) -> float:
    """bandpass.idd over OTAS x ota.idd, in band."""
    return ratio(f"bandpass.idd against {OTAS} x ota.idd", bandpass_idd, OTAS * ota_idd, band)
