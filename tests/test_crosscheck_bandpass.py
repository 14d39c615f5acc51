"""Cross-checks of the band-pass biquad's figures against a second route to each.

The tests marked `flow` read the outputs of `make signoff CELL=bandpass FORM=short` and
`make signoff CELL=ota FORM=short` (build/bandpass and build/ota of this tree) at tt 27 C 1.2 V,
and run the ideal-element model (cuquad.benches.bandpass_ideal) through the biquad's bench,
two ngspice runs at a time; a missing or garbled input or a failed run fails them, never skips.
The others test the readers, the model's netlist, the judgements and the figure on made-up
inputs, with no simulator. The bands and their reasons are cuquad.benches.bandpass_xcheck's.

(a) f0 and Q: the transistor level against the ideal-element model, the ideal H(z) and the
    finite-gain H(z) at the OTA's DC gain (cuquad.cells.bandpass_hz); the model against the
    ideal H(z); the planted models (Ci2 doubled, C2 halved, stage 2 on the other clock) against
    the transistor level must each fall outside the band, and each agrees with its own H(z).
(b) the tones run's per-tone fit against the FFT of the same samples, to 1e-6.
(c) bandpass.idd against twice the OTA's ota.idd.
(d) THD by the fit against the FFT of the THD run's record, within 0.5 dB; a harmonic planted in
    the record moves both alike.
"""

from __future__ import annotations

import importlib
import json
import math
import re
import shutil
from pathlib import Path
from typing import Any

import numpy as np
import pytest

from cuquad import plot
from cuquad.benches import bandpass as bp
from cuquad.benches import bandpass_ideal as bi
from cuquad.benches import tones
from cuquad.benches import bandpass_xcheck as x
from cuquad.benches.decks import Dut
from cuquad.cells.bandpass import CAPS, SWITCHES
from cuquad.clock import AZ, INT
from cuquad.provenance import Inputs
from cuquad.results import ResultsError, ResultsFile
from cuquad.variant import BandpassVariant

# under pytest-xdist the module's tests share one worker, so its module-scoped runs are made once
pytestmark = pytest.mark.xdist_group("crosscheck_bandpass")
ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "bandpass"
OTA_BUILD = ROOT / "build" / "ota"
SIM = BUILD / "sim" / "schematic"
RESULTS = BUILD / "results" / "schematic.json"
OTA_RESULTS = OTA_BUILD / "results" / "schematic.json"
CrossCheckError = x.CrossCheckError


def need(path: Path) -> Path:
    if not path.exists():
        pytest.fail(f"{path} is missing (run make signoff CELL=bandpass FORM=short and CELL=ota FORM=short)")
    return path


def variant() -> BandpassVariant:
    return bp.read_cell(need(BUILD / "cell.json"))


# ------------------------------------------------------------------ the derived H(z)
def hz_module() -> Any:
    """cuquad.cells.bandpass_hz (the sympy derivation); its absence fails the test that needs it."""
    try:
        return importlib.import_module("cuquad.cells.bandpass_hz")
    except ImportError as e:
        pytest.fail(f"cuquad.cells.bandpass_hz cannot be imported: {e}")


def hz_f0_q(v: BandpassVariant, gain: float | None = None, stage2_swapped: bool = False) -> tuple[float, float]:
    """f0 and Q of the derived H(z) for the variant's drawn capacitors (pF), OTAs of DC gain
    `gain` (None: ideal), stage 2 integrating in az (or in int, swapped)."""
    hz = hz_module()
    caps = {"C1": v.drawn("c1"), "C2": v.drawn("c2"), "Ci1": v.drawn("ci1"), "Ci2": v.drawn("ci2"),
            "Cc": v.drawn("cc"), "Cf": v.drawn("cf")}
    c = hz.bandpass(INT, INT if stage2_swapped else AZ)
    h = hz.numeric({k: c_ * 1e12 for k, c_ in caps.items()}, gain=gain, f_clock=v.f_clock, c=c)
    f0, q = h.f0_q()
    return float(f0), float(q)


# ------------------------------------------------------------------ the flow's figures
def transistor() -> tuple[float, float]:
    return (x.results_figure(need(RESULTS), bp.F0), x.results_figure(need(RESULTS), bp.Q))


PLANTS: dict[str, tuple[dict[str, float], bool]] = {
    "ci2_doubled": ({"ci2": 2.0}, False),
    "c2_halved": ({"c2": 0.5}, False),
    "stage2_swapped": ({}, True),
}


@pytest.fixture(scope="module")
def ideal(tmp_path_factory: pytest.TempPathFactory) -> dict[str, bp.Response | str]:
    """The ideal-element model's tones runs at 1.2 V: as drawn (the bench's tones), and each
    plant (tones over 0.5 .. 1.4 MHz, its f0 may leave the bench's span), two at a time."""
    v = variant()
    cases = [bi.Case("ideal", v)] + [bi.Case(n, bi.scaled(v, caps), sw, bi.WIDE_BINS)
                                     for n, (caps, sw) in PLANTS.items()]
    return bi.run(cases, tmp_path_factory.mktemp("ideal"), workers=2, vdd=x.CONDITION[2])


def ideal_response(ideal: dict[str, bp.Response | str], name: str) -> bp.Response:
    got = ideal[name]
    if isinstance(got, str):
        pytest.fail(f"ideal model {name}: {got}")
    return got


def f0q(r: bp.Response) -> tuple[float, float]:
    return r.resonance.f0, r.resonance.q


@pytest.mark.flow
def test_f0_q_against_the_ideal_model(ideal: dict[str, bp.Response | str]) -> None:
    m = transistor()
    i = ideal_response(ideal, "ideal")
    print(f"\ntransistor level f0 {m[0] / 1e6:.5f} MHz Q {m[1]:.4f}; ideal-element model f0 "
          f"{i.resonance.f0 / 1e6:.5f} MHz Q {i.resonance.q:.4f} (a1 {i.resonance.a1:.4f}, a2 {i.resonance.a2:.4f}, "
          f"misfit {i.resonance.residual:.2g})")
    rf, rq = x.judge_f0_q(m, f0q(i), x.F0_BAND_IDEAL, x.Q_BAND_IDEAL, "the ideal-element model")
    print(f"  ratios f0 {rf:.4f} (band {x.F0_BAND_IDEAL}), Q {rq:.4f} (band {x.Q_BAND_IDEAL})")


@pytest.mark.flow
def test_f0_q_against_the_ideal_hz() -> None:
    m = transistor()
    h = hz_f0_q(variant())
    rf, rq = x.judge_f0_q(m, h, x.F0_BAND_IDEAL, x.Q_BAND_IDEAL, "the ideal H(z)")
    print(f"\nideal H(z) f0 {h[0] / 1e6:.5f} MHz Q {h[1]:.4f}; transistor level over it: f0 {rf:.4f}, Q {rq:.4f}")


@pytest.mark.flow
def test_f0_q_against_the_finite_gain_hz() -> None:
    m = transistor()
    db = x.results_figure(need(OTA_RESULTS), "ota.dc_gain")
    gain = 10 ** (db / 20)
    h = hz_f0_q(variant(), gain)
    rf, rq = x.judge_f0_q(m, h, x.F0_BAND_FINITE, x.Q_BAND_FINITE, f"the H(z) at A = {gain:.0f}")
    print(f"\nota.dc_gain {db:.2f} dB (A = {gain:.1f}): H(z) f0 {h[0] / 1e6:.5f} MHz Q {h[1]:.4f}; transistor "
          f"level over it: f0 {rf:.4f} (band {x.F0_BAND_FINITE}), Q {rq:.4f} (band {x.Q_BAND_FINITE})")


@pytest.mark.flow
def test_ideal_model_against_the_ideal_hz(ideal: dict[str, bp.Response | str]) -> None:
    i = f0q(ideal_response(ideal, "ideal"))
    h = hz_f0_q(variant())
    rf, rq = x.judge_same(i, h, x.IDEAL_F0_REL, x.IDEAL_Q_REL, "the ideal H(z)")
    print(f"\nideal-element model over the ideal H(z): f0 {rf:.5f}, Q {rq:.5f}")


@pytest.mark.flow
@pytest.mark.parametrize("plant", sorted(PLANTS))
def test_planted_models_fall_outside_the_band(ideal: dict[str, bp.Response | str], plant: str) -> None:
    """Each plant (a capacitor or stage 2's clocks) moves the ideal model's f0 or Q out of the
    band around the transistor level's, and agrees with the H(z) of the same plant."""
    m = transistor()
    p = ideal_response(ideal, plant)
    caps, swapped = PLANTS[plant]
    v = bi.scaled(variant(), caps)
    print(f"\n{plant}: ideal model f0 {p.resonance.f0 / 1e6:.5f} MHz Q {p.resonance.q:.4f}; "
          f"ratios f0 {m[0] / p.resonance.f0:.4f}, Q {m[1] / p.resonance.q:.4f}")
    with pytest.raises(CrossCheckError, match="outside"):
        x.judge_f0_q(m, f0q(p), x.F0_BAND_IDEAL, x.Q_BAND_IDEAL, f"the model with {plant}")
    h = hz_f0_q(v, stage2_swapped=swapped)
    print(f"  its H(z) f0 {h[0] / 1e6:.5f} MHz Q {h[1]:.4f}; model over H(z) f0 {p.resonance.f0 / h[0]:.5f}, "
          f"Q {p.resonance.q / h[1]:.5f} (model's misfit {p.resonance.residual:.2g})")
    if not swapped:
        # a capacitor plant is the same kind of biquad: the model and its H(z) agree as unplanted.
        # Stage 2 swapped is not compared: both stages integrate in the same window, a loop
        # through both OTAs with no delay, and its Q of about 1 over the 0.5-1.4 MHz tones fits
        # the two-pole form to 0.6 % misfit only (f0 1.3 % above its H(z)'s at this module's
        # commit); its check is the band above.
        x.judge_same(f0q(p), h, x.IDEAL_F0_REL, x.IDEAL_Q_REL, f"the H(z) with {plant}")


# ------------------------------------------------------------------ (b) fit against FFT
def tone_fits(rec: bp.Record, timing: bp.Timing, fs: float) -> tuple[dict[float, complex], dict[float, complex]]:
    y = np.array(rec.vd)
    t = timing.times()
    freqs = list(bp.tone_freqs(fs))
    return (tones.fit_tones(y, t, freqs, n=timing.record),
            tones.fft_gains(y, freqs, fs, t0=float(t[0]), n=timing.record))


@pytest.mark.flow
def test_tone_fit_against_the_fft() -> None:
    v = variant()
    rec, timing = x.run_record(need(SIM / x.run_tag(bp.TONES_RUN, x.CONDITION)), v, bp.TONES_RUN)
    fit, fft = tone_fits(rec, timing, v.f_clock)
    worst = x.judge_gains(fit, fft)
    # the log is the run the results file's figures came from
    r = bp.response(rec, timing, bp.tone_freqs(v.f_clock), bp.TONE_AMPLITUDE)
    assert (r.resonance.f0, r.resonance.q) == pytest.approx(transistor(), rel=1e-5)
    print(f"\n{len(fit)} tones: largest |G_fit - G_fft| / |G_fft| {worst:.3g} (limit {x.GAIN_REL:g}); "
          f"refitted f0 {r.resonance.f0 / 1e6:.5f} MHz, Q {r.resonance.q:.4f}")


def synthetic_gains() -> dict[float, complex]:
    return {0.9e6: 1.5 - 0.5j, 1.0e6: 0.3 + 2.9j, 1.1e6: -1.2 + 0.7j}


@pytest.mark.parametrize("change", ["doubled", "conjugate", "rotated", "dropped"])
def test_gain_judge_catches_a_changed_tone(change: str) -> None:
    fft = synthetic_gains()
    assert x.judge_gains(dict(fft), fft) == 0.0
    fit = dict(fft)
    f = 1.0e6
    if change == "doubled":
        fit[f] *= 2
    elif change == "conjugate":  # a swapped sense of the phase
        fit[f] = fit[f].conjugate()
    elif change == "rotated":  # the phase referred to another time
        fit[f] *= complex(math.cos(1e-3), math.sin(1e-3))
    else:
        del fit[f]
    with pytest.raises(CrossCheckError):
        x.judge_gains(fit, fft)
    with pytest.raises(CrossCheckError):
        x.judge_gains(fft, fit)


def test_gain_judge_bound_on_each_side() -> None:
    fft = synthetic_gains()
    for sign in (1, -1):
        near = {f: g * (1 + sign * 0.9e-6) for f, g in fft.items()}
        x.judge_gains(near, fft)
        far = {f: g * (1 + sign * 1.1e-6) for f, g in fft.items()}
        with pytest.raises(CrossCheckError):
            x.judge_gains(far, fft)


# ------------------------------------------------------------------ (c) idd
@pytest.mark.flow
def test_idd_against_two_otas() -> None:
    bq = x.results_figure(need(RESULTS), bp.IDD)
    one = x.results_figure(need(OTA_RESULTS), "ota.idd")
    r = x.judge_idd(bq, one)
    print(f"\nbandpass.idd {bq * 1e6:.2f} uA, ota.idd {one * 1e6:.2f} uA: bandpass.idd / (2 x ota.idd) "
          f"{r:.4f} (band {x.IDD_BAND})")


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_idd_judge_rejects_a_factor_of_two(factor: float) -> None:
    one = 100e-6
    x.judge_idd(2 * one, one)
    with pytest.raises(CrossCheckError, match="outside"):
        x.judge_idd(2 * one * factor, one)
    with pytest.raises(CrossCheckError, match="outside"):
        x.judge_idd(2 * one, one * factor)


def test_band_bounds_on_each_side() -> None:
    """Just inside and just outside each end of every band, in both orders of the two figures
    (a band whose ends are swapped, or a judge taking min for max, fails here)."""
    bands = [x.F0_BAND_IDEAL, x.Q_BAND_IDEAL, x.F0_BAND_FINITE, x.Q_BAND_FINITE, x.IDD_BAND]
    for lo, hi in bands:
        assert lo < hi
        for r in (lo * 1.001, hi * 0.999):
            assert x.ratio("r", r, 1.0, (lo, hi)) == pytest.approx(r)
        for r in (lo * 0.999, hi * 1.001):
            with pytest.raises(CrossCheckError, match="outside"):
                x.ratio("r", r, 1.0, (lo, hi))
        with pytest.raises(CrossCheckError):
            x.ratio("r", 1.0, 1.0, (hi, lo))
    # the transistor level above the ideal (a finite-gain effect of the wrong sense) fails
    with pytest.raises(CrossCheckError, match="outside"):
        x.judge_f0_q((1.0e6, 8.0), (0.99e6, 7.2), x.F0_BAND_IDEAL, x.Q_BAND_IDEAL, "swapped")
    x.judge_f0_q((0.99e6, 7.2), (1.0e6, 8.0), x.F0_BAND_IDEAL, x.Q_BAND_IDEAL, "in order")
    # f0 in its band and Q out, and the other way round: each fails on its own
    with pytest.raises(CrossCheckError, match="Q against"):
        x.judge_f0_q((0.985e6, 8.0), (1.0e6, 8.0), x.F0_BAND_IDEAL, x.Q_BAND_IDEAL, "q")
    with pytest.raises(CrossCheckError, match="f0 against"):
        x.judge_f0_q((1.0e6, 7.2), (1.0e6, 8.0), x.F0_BAND_IDEAL, x.Q_BAND_IDEAL, "f0")
    for f0_rel, q_rel in ((x.IDEAL_F0_REL, x.IDEAL_Q_REL),):
        x.judge_same((1 + 0.9 * f0_rel, 1 - 0.9 * q_rel), (1.0, 1.0), f0_rel, q_rel, "near")
        for m in ((1 + 1.1 * f0_rel, 1.0), (1 - 1.1 * f0_rel, 1.0), (1.0, 1 + 1.1 * q_rel), (1.0, 1 - 1.1 * q_rel)):
            with pytest.raises(CrossCheckError):
                x.judge_same(m, (1.0, 1.0), f0_rel, q_rel, "far")


# ------------------------------------------------------------------ (d) THD
def thd_pair(y: np.ndarray[Any, Any], t: np.ndarray[Any, Any], f: float, fs: float) -> tuple[tones.Thd, tones.Thd]:
    return (tones.thd_fit(y, t, f, fs, n=len(y), harmonics=bp.HARMONICS),
            tones.thd_fft(y, f, fs, n=len(y), harmonics=bp.HARMONICS))


def thd_tone(v: BandpassVariant) -> float:
    """The THD run's tone as the flow chose it: from the tones run's fitted resonance."""
    rec, timing = x.run_record(need(SIM / x.run_tag(bp.TONES_RUN, x.CONDITION)), v, bp.TONES_RUN)
    r = bp.response(rec, timing, bp.tone_freqs(v.f_clock), bp.TONE_AMPLITUDE)
    return bp.thd_tone(r.resonance, v.f_clock)[0]


@pytest.mark.flow
def test_thd_fit_against_the_fft() -> None:
    v = variant()
    fs = v.f_clock
    f = thd_tone(v)
    rec, timing = x.run_record(need(SIM / x.run_tag(bp.THD_RUN, x.CONDITION)), v, bp.THD_RUN)
    y, t = np.array(rec.vd), timing.times()
    fit, fft = thd_pair(y, t, f, fs)
    d = x.judge_thd(fit.db, fft.db)
    assert fit.db == pytest.approx(x.results_figure(need(RESULTS), bp.THD), abs=1e-3)
    print(f"\nTHD at {f / 1e6:.4f} MHz, {2 * fit.amplitudes[0]:.4f} Vpp: fit {fit.db:.3f} dB, FFT {fft.db:.3f} dB "
          f"({d:+.3f} dB, limit {x.THD_DB} dB); harmonics 2..5 (fit) "
          + ", ".join(f"{a * 1e3:.3f}" for a in fit.amplitudes[1:]) + " mV")
    # a planted 3rd harmonic at -40 dB of the fundamental, at its aliased frequency
    planted = y + 0.01 * fit.amplitudes[0] * np.cos(2 * np.pi * tones.fold(3 * f, fs) * t + 0.3)
    pfit, pfft = thd_pair(planted, t, f, fs)
    x.judge_thd(pfit.db, pfft.db)
    print(f"  with a 3rd harmonic planted at -40 dB: fit {pfit.db:.3f} dB, FFT {pfft.db:.3f} dB")
    assert pfit.db > fit.db + 3 and pfft.db > fft.db + 3
    assert pfit.db == pytest.approx(-40, abs=3) and pfft.db == pytest.approx(-40, abs=3)


def test_thd_judge_bound_in_both_orders() -> None:
    assert x.judge_thd(-50.0, -50.45) == pytest.approx(0.45)
    assert x.judge_thd(-50.45, -50.0) == pytest.approx(-0.45)
    for a, b in ((-50.0, -50.55), (-50.55, -50.0), (-50.0, -100.0)):
        with pytest.raises(CrossCheckError, match="apart"):
            x.judge_thd(a, b)
    with pytest.raises(CrossCheckError):
        x.judge_thd(-50.0, math.nan)


def test_thd_methods_move_together_on_a_planted_harmonic() -> None:
    """A made-up coherent record (no simulator): both methods read the planted harmonic alike."""
    fs, n = 6e6, bp.THD_RECORD
    f, _ = tones.choose_thd_tone(1e6, fs, n, bp.HARMONICS)
    t = np.arange(n) / fs + 1e-7
    y = 0.4 * np.sin(2 * np.pi * f * t) + 1e-4 * np.cos(2 * np.pi * tones.fold(2 * f, fs) * t)
    a, b = thd_pair(y, t, f, fs)
    x.judge_thd(a.db, b.db)
    y2 = y + 4e-3 * np.cos(2 * np.pi * tones.fold(3 * f, fs) * t + 1.0)
    a2, b2 = thd_pair(y2, t, f, fs)
    x.judge_thd(a2.db, b2.db)
    assert a2.db > a.db + 10 and b2.db > b.db + 10


# ------------------------------------------------------------------ refusals of the readers
def write_log(folder: Path, v: BandpassVariant, run: str = bp.TONES_RUN) -> Path:
    """A made-up log of a whole tones (or THD) run, as the deck prints it."""
    record = bp.TONE_RECORD if run == bp.TONES_RUN else bp.THD_RECORD
    timing = bp.Timing(v.clock(), record)
    t = timing.times()
    vd = np.sum([0.05 * np.sin(2 * np.pi * f * t + 0.1 * i) for i, f in enumerate(bp.tone_freqs(v.f_clock))], axis=0)
    lines = ["Circuit: made-up"] + [f"CUQ {run} seed=0 k={k} vd={vd[k]:.9g} v1={0.5 * vd[k]:.9g}" for k in range(record)]
    lines.append(f"CUQ {run}_sum seed=0 iper=-2.1e-04 i1az=6.4e-05 i1int=1.6e-04 i2az=6.4e-05 i2int=1.6e-04 "
                 f"steps={int(2 * timing.stop / bp.TMAX)} tend={timing.stop:.10g}")
    lines.append("CUQ end")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ngspice.log").write_text("\n".join(lines) + "\n")
    return folder


def test_log_reader_reads_a_whole_log(tmp_path: Path) -> None:
    v = BandpassVariant()
    rec, timing = x.run_record(write_log(tmp_path / "r", v), v, bp.TONES_RUN)
    assert len(rec.vd) == timing.record == bp.TONE_RECORD and rec.iper == pytest.approx(2.1e-4)
    fit, fft = tone_fits(rec, timing, v.f_clock)
    assert x.judge_gains(fit, fft) < 1e-9


@pytest.mark.parametrize("garble", ["missing", "empty", "sample_dropped", "sample_nan", "no_end", "end_twice",
                                    "short_transient", "sum_dropped", "other_run"])
def test_log_reader_refuses_a_bad_log(tmp_path: Path, garble: str) -> None:
    v = BandpassVariant()
    folder = write_log(tmp_path / "r", v)
    log = folder / "ngspice.log"
    text = log.read_text()
    if garble == "missing":
        log.unlink()
    elif garble == "empty":
        log.write_text("")
    elif garble == "sample_dropped":
        log.write_text(re.sub(r"CUQ tones seed=0 k=57 [^\n]*\n", "", text))
    elif garble == "sample_nan":
        log.write_text(re.sub(r"(CUQ tones seed=0 k=3 vd=)[^ ]*", r"\1nan", text))
    elif garble == "no_end":
        log.write_text(text.replace("CUQ end\n", ""))
    elif garble == "end_twice":
        log.write_text(text + "CUQ end\n")
    elif garble == "short_transient":
        log.write_text(re.sub(r"tend=[^\s]*", "tend=1e-05", text))
    elif garble == "sum_dropped":
        log.write_text(re.sub(r"CUQ tones_sum [^\n]*\n", "", text))
    else:
        log.write_text(text.replace("CUQ tones", "CUQ thd"))
    with pytest.raises(CrossCheckError):
        x.run_record(folder, v, bp.TONES_RUN)


def results_file(path: Path, rows: list[dict[str, Any]]) -> Path:
    inputs = Inputs({"netlist": ("made-up.spice", "0" * 64)}).to_json()
    data = {"view": "schematic", "netlist": "made-up", "run": {"command": "c", "date": "d", "commit": "x"},
            "inputs": inputs, "form": {"name": "short", "samples": 8}, "measurements": rows}
    path.write_text(json.dumps(data))
    return path


def row(rid: str, value: float, corner: str = "tt", temp: float = 27.0, vdd: float = 1.2,
        sample: int | None = None) -> dict[str, Any]:
    return {"row": rid, "corner": corner, "temp": temp, "vdd": vdd, "value": value, "sample": sample, "note": ""}


def test_results_reader(tmp_path: Path) -> None:
    try:
        p = results_file(tmp_path / "r.json", [row("bandpass.f0", 0.98e6), row("bandpass.f0", 0.97e6, "ss", 85.0),
                                               row("bandpass.f0", 0.95e6, "ss", 27.0, 1.08, sample=0)])
        ResultsFile.read(p)
    except ResultsError as e:  # the made-up file must be one the project's reader takes
        pytest.fail(f"made-up results file refused: {e}")
    assert x.results_figure(p, "bandpass.f0") == 0.98e6
    assert x.results_figure(p, "bandpass.f0", ("ss", 85.0, 1.2)) == 0.97e6


@pytest.mark.parametrize("bad", ["missing", "no_row", "other_condition", "only_a_sample", "twice", "failure",
                                 "not_json"])
def test_results_reader_refuses(tmp_path: Path, bad: str) -> None:
    p = tmp_path / "r.json"
    rows = {"no_row": [row("bandpass.q", 7.0)], "other_condition": [row("bandpass.f0", 0.98e6, vdd=1.08)],
            "only_a_sample": [row("bandpass.f0", 0.98e6, sample=0)],
            "twice": [row("bandpass.f0", 0.98e6), row("bandpass.f0", 0.99e6)]}.get(bad)
    if rows is not None:
        results_file(p, rows)
    elif bad == "failure":
        p.write_text(json.dumps({"failed": True, "step": "sim-schematic", "ok": False, "error": "a run failed"}))
    elif bad == "not_json":
        p.write_text("{ not json")
    with pytest.raises(CrossCheckError):
        x.results_figure(p, "bandpass.f0")


@pytest.mark.flow
def test_flow_inputs_garbled_fail(tmp_path: Path) -> None:
    """The flow's own tones log, with a sample line cut short, and the flow's results file
    without the f0 row: both refused."""
    v = variant()
    src = need(SIM / x.run_tag(bp.TONES_RUN, x.CONDITION) / "ngspice.log")
    (tmp_path / "run").mkdir()
    text = src.read_text()
    (tmp_path / "run" / "ngspice.log").write_text(re.sub(r"(CUQ tones seed=0 k=60 vd=)[^\n]*", r"\1", text))
    with pytest.raises(CrossCheckError):
        x.run_record(tmp_path / "run", v, bp.TONES_RUN)
    data = json.loads(need(RESULTS).read_text())
    data["measurements"] = [m for m in data["measurements"] if m["row"] != bp.F0]
    (tmp_path / "r.json").write_text(json.dumps(data))
    with pytest.raises(CrossCheckError):
        x.results_figure(tmp_path / "r.json", bp.F0)
    shutil.copy(need(RESULTS), tmp_path / "ok.json")
    assert x.results_figure(tmp_path / "ok.json", bp.F0) > 0


# ------------------------------------------------------------------ the ideal model's netlist
def test_ideal_netlist_follows_the_tables(tmp_path: Path) -> None:
    v = BandpassVariant()
    text = bi.ideal_netlist(v)
    lines = [s.split() for s in text.splitlines() if s and not s.startswith("*")]
    body = {w[0]: w for w in lines}
    for c in CAPS:
        w = body[c.name[1:]]
        assert w[1:3] == [c.top, c.bottom] and float(w[3]) == pytest.approx(v.drawn(c.value), rel=1e-8)
    for s in SWITCHES:
        w = body[s.name[1:]]
        assert w[1:5] == [s.a, s.b, s.gate, "VSS"] and w[5] == bi.SWITCH_MODEL
    assert "vt=0.6" in text and ".ic" not in text.lower()
    assert not any(w[0].upper().startswith(("XM", "XC", "XS")) for w in lines)  # no kit device
    # the measurement copy finds both OTAs' VDD pins
    path = tmp_path / "ideal.spice"
    path.write_text(text)
    d, copy = bp.dut(path, v, name=bi.NAME, ota=bi.OTA_NAME)
    assert isinstance(d, Dut) and d.name == f"{bi.NAME}_meas"
    assert "VMO1 VDD vdd_o1 0" in copy and "VMO2 VDD vdd_o2 0" in copy


def test_ideal_netlist_plants(tmp_path: Path) -> None:
    v = BandpassVariant()
    plain = bi.ideal_netlist(v).splitlines()
    swapped = bi.ideal_netlist(v, stage2_swapped=True).splitlines()
    changed = [(a.split()[0], a, b) for a, b in zip(plain, swapped) if a != b and not a.startswith("*")]
    names = sorted(n for n, _, _ in changed)
    assert names == ["S2AN", "S2AP", "S2IN", "S2IP", "XO2"]
    for n, a, b in changed:
        if n.startswith("S"):
            assert {a.split()[3], b.split()[3]} == {"AZ", "INT"}
    w = next(b for n, _, b in changed if n == "XO2").split()
    assert w[5:8] == ["AZ", "INT", "INTB"]  # the OTA's AZ, INT, INTB pins: now integrating in int
    big = bi.scaled(v, {"ci2": 2.0})
    assert big.drawn("ci2") == pytest.approx(2 * v.drawn("ci2"), rel=1e-9)
    assert bi.scaled(v, {"c2": 0.5}).units("c2") == round(v.units("c2") / 2)
    with pytest.raises(bi.IdealError):
        bi.scaled(v, {"cx": 2.0})
    with pytest.raises(bi.IdealError):
        bi.scaled(v, {"c2": -1.0})


# ------------------------------------------------------------------ the figure
def made_up_response(f0: float, q: float, k: float = 3.0) -> bp.Response:
    freqs = bp.tone_freqs(6e6)
    w0 = 2 * np.pi * f0
    s = 1j * 2 * np.pi * np.array(freqs)
    h = k * (w0 / q) * s / (s * s + w0 / q * s + w0 * w0)
    return bp.Response(tuple(freqs), tuple(complex(g) for g in h), tones.fit_resonance(np.array(freqs), h, 6e6))


def test_png_round_trip_and_refusals(tmp_path: Path) -> None:
    px = np.zeros((20, 30), dtype=np.uint8)
    px[5:9, 3:20] = plot.BLUE
    data = plot.png_bytes(px)
    back, pal = plot.read_png(data)
    assert np.array_equal(back, px) and pal == plot.PALETTE
    with pytest.raises(plot.PlotError):
        plot.png_bytes(np.full((4, 4), len(plot.PALETTE), dtype=np.uint8))
    with pytest.raises(plot.PlotError):
        plot.read_png(data[:20] + b"x" + data[21:])
    with pytest.raises(plot.PlotError):
        plot.glyph("\u00b5")
    with pytest.raises(plot.PlotError):
        plot.Chart(640, 400, x=(1.3, 0.7), y=(0.0, 1.0))


def test_figure_of_made_up_responses(tmp_path: Path) -> None:
    m, i = made_up_response(0.98e6, 7.2), made_up_response(0.995e6, 7.96)
    px = bi.figure(m, i, "tt 27 C 1.2 V")
    size = plot.write_png(tmp_path / "f.png", px)
    assert size < bi.FIGURE_MAX_BYTES
    back, _ = plot.read_png((tmp_path / "f.png").read_bytes())
    assert back.shape == (bi.FIGURE_SIZE[1], bi.FIGURE_SIZE[0])
    for color in (plot.BLUE, plot.ORANGE, plot.BLACK):
        assert np.count_nonzero(back == color) > 100
    text = bi.caption(m, i, "tt 27 C 1.2 V", "`make signoff`, date, commit")
    assert f"f0 {m.resonance.f0 / 1e6:.4f} MHz" in text and "Made by the run `make signoff`" in text


@pytest.mark.flow
def test_flow_figure() -> None:
    png = need(SIM / bi.FIGURE)
    data = png.read_bytes()
    assert len(data) < bi.FIGURE_MAX_BYTES
    px, _ = plot.read_png(data)
    assert px.shape == (bi.FIGURE_SIZE[1], bi.FIGURE_SIZE[0])
    cap = need(SIM / bi.CAPTION).read_text()
    f0 = x.results_figure(need(RESULTS), bp.F0)
    assert f"f0 {f0 / 1e6:.4f} MHz" in cap and "tt 27 C 1.2 V" in cap and "Made by the run" in cap
    print(f"\n{png}: {len(data)} bytes\n{cap}")


def test_flow_checks_fail_without_the_build(tmp_path: Path) -> None:
    """The flow checks that read the build, run on a copy of the tree with no build folder and
    with a build whose results file lacks the rows: each fails, none is skipped or passes."""
    import subprocess
    import sys

    from conftest import copy_tree

    tree = copy_tree(tmp_path / "tree")
    names = ["test_f0_q_against_the_ideal_hz", "test_f0_q_against_the_finite_gain_hz", "test_tone_fit_against_the_fft",
             "test_idd_against_two_otas", "test_thd_fit_against_the_fft", "test_flow_figure"]

    def run() -> str:
        r = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-rA",
                            "tests/test_crosscheck_bandpass.py", "-k", " or ".join(names)],
                           cwd=tree, capture_output=True, text=True, timeout=300)
        assert r.returncode == 1, r.stdout[-2000:]
        return r.stdout

    out = run()
    assert f"{len(names)} failed" in out and "skipped" not in out and " passed" not in out, out[-2000:]
    # a build whose cell file is the generator's and whose results files lack the rows (a row of
    # another cell only), with the run folders there but no logs in them
    b = tree / "build" / "bandpass"
    gen = subprocess.run([sys.executable, "-m", "cuquad.cells", "--cell", "bandpass", "--out", str(b)],
                         cwd=tree, capture_output=True, text=True, timeout=120)
    assert gen.returncode == 0 and (b / "cell.json").is_file(), gen.stderr
    for p in (b / "results" / "schematic.json", tree / "build" / "ota" / "results" / "schematic.json"):
        p.parent.mkdir(parents=True, exist_ok=True)
        results_file(p, [row("branch.pedestal", 1e-3)])
    for run_name in (bp.TONES_RUN, bp.THD_RUN):
        (b / "sim" / "schematic" / x.run_tag(run_name, x.CONDITION)).mkdir(parents=True)
    out = run()
    assert f"{len(names)} failed" in out and "skipped" not in out and " passed" not in out, out[-2000:]
    assert out.count("CrossCheckError") >= len(names) - 1, out[-3000:]
