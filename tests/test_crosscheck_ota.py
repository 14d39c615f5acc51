"""Cross-checks of the OTA's operating-point and small-signal benches (cuquad.benches.ota_ac)
against transients of the AZI integrator bench.

The tests marked `flow` run ngspice on the project-written reference netlist
tests/cases/benches/ota_ref_ac.spice (the design of record of 2026-12-17) at tt 27 C 1.2 V,
ss -20 C 1.08 V and ff 85 C 1.2 V; a missing input or a failed run fails them. The others test
the readers, the netlist copies and the judgements on made-up inputs, with no simulator.

The transients come from tests/cases/benches/ota_int_tran.sp, written apart from the project's
bench templates: the integrator bench as the design of record defines it (8 periods of the
6 MHz clock, az-phase input amplitudes 0 0 0 +A -A -A +A 0, A = 1.56 V, windows 78 ns, 1 ns
edges), the cell itself (no measurement copy). Three runs per condition:
  bench   the int windows 78 ns (the bench's figures: CM at the end of the int windows of
          periods 3 and 5, VDD current over period 3 and its two windows)
  long    the int windows 780 ns (the static closed-loop states of periods 3 and 5 and the
          whole settling tail of each step)
  small   the long run with A = 15.6 mV (a 4 mV output step: the loop stays linear)
(a) settle: tau = 1/(2 pi f_T) of the AC run against the time constant fitted to the tail of
    each step (periods 3 and 5) of the long run, and of the small run.
(b) idd: the operating points' currents against the bench run's averages (period, az window,
    int window).
(c) cm: the CM residual the loop's gain predicts against the transient's end-of-int CM. The
    prediction of the issue, I_cm / G_cm with the outputs held at VCM, is printed; it does not
    describe the transient (ratios 0.30 to 6.6 at the three conditions), because the CM
    detector is reset against the output CM the az phase leaves, not against VCM (I_az's
    imbalance through the reset switches' on-resistance: +5.0 mV at ff 85 C), and because the
    imbalance moves with the differential swing. What is judged is
    az_vocm + I_cm / G_cm: against the small run's static CM with the loop at zero swing, and
    against the bench's figure with the loop at the end-of-int swing (0.19 V each side).
(d) dc gain: the AC run's DC gain against |delta vd_out| / |delta vd_x| between the long run's
    static states at the ends of the int windows of periods 3 and 5.
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Mapping, Sequence

import numpy as np
import numpy.typing as npt
import pytest

from conftest import jobs_per_test, listed_miss
from cuquad import pdk
from cuquad.benches import ota_ac as o
from cuquad.benches import parse
from cuquad.benches.decks import DeckError, num
from cuquad.benches.runner import Job, Outcome, run_jobs

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "benches"
NETLIST = CASES / "ota_ref_ac.spice"
TRAN_DECK = CASES / "ota_int_tran.sp"
Array = npt.NDArray[np.float64]
CrossCheckError = o.CrossCheckError

# under pytest-xdist the module's tests share one worker, so its module-scoped runs are made once
pytestmark = pytest.mark.xdist_group("crosscheck_ota")
CONDITIONS: tuple[o.Condition, ...] = (("tt", 27.0, 1.2), ("ss", -20.0, 1.08), ("ff", 85.0, 1.2))


def need(path: Path) -> Path:
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    return path


# ------------------------------------------------------------------ the transient deck
# The integrator bench's clock as the design of record gives it (not read from the module).
PERIOD = 1.0 / 6e6
WINDOW = 78e-9
EDGE = 1e-9
GAP = PERIOD / 2 - WINDOW
A_BENCH = 1.56  # V: 0.4 * Ci1 / C1
A_SMALL = 0.0156
AMPS = (0.0, 0.0, 0.0, 1.0, -1.0, -1.0, 1.0, 0.0)  # x A, per period
VCM = 0.40


@dataclass(frozen=True)
class Windows:
    """One period: start of the az rise, start of its fall, start of the int rise, start of
    its fall."""

    a0: float
    a1: float
    i0: float
    i1: float


def schedule(int_scale: float) -> tuple[list[Windows], float]:
    out = []
    t = 0.0
    for _ in AMPS:
        a0 = t + GAP / 2
        a1 = a0 + WINDOW
        i0 = a1 + GAP
        i1 = i0 + WINDOW * int_scale
        t = i1 + GAP / 2
        out.append(Windows(a0, a1, i0, i1))
    return out, t


def pwl(points: Sequence[tuple[float, float]]) -> str:
    return " ".join(f"{t * 1e9:.4f}n {v:.6g}" for t, v in points)


def clock_pwl(ws: Sequence[Windows], which: str, vdd: float, inverted: bool = False) -> str:
    lo, hi = (vdd, 0.0) if inverted else (0.0, vdd)
    pts = [(0.0, lo)]
    for w in ws:
        b, e = (w.a0, w.a1) if which == "az" else (w.i0, w.i1)
        pts += [(b, lo), (b + EDGE, hi), (e, hi), (e + EDGE, lo)]
    return pwl(pts)


def input_pwl(ws: Sequence[Windows], amp: float, sign: float) -> str:
    """VCM + sign * A/2 from each az rise to the next int rise (1 ns edges), VCM otherwise."""
    pts = [(0.0, VCM)]
    for w, k in zip(ws, AMPS):
        v = VCM + sign * k * amp / 2
        pts += [(w.a0, VCM), (w.a0 + EDGE, v), (w.i0, v), (w.i0 + EDGE, VCM)]
    return pwl(pts)


TRAN_KEYS = ("vd3", "vd5", "vc3", "vc5", "vx3", "vx5", "iper", "iaz", "iint", "igap", "cmdaz")


def tran_deck(section: str, temp: float, vdd: float, amp: float, int_scale: float) -> str:
    ws, tend = schedule(int_scale)
    meas = []
    for k in (3, 5):
        for q in ("vd", "vc", "vx"):
            meas.append(f"meas tran {q}{k} find {q} at={ws[k].i1 * 1e9:.4f}n")
    w = ws[3]
    meas.append(f"meas tran iper avg idd from={(w.a0 - GAP / 2) * 1e9:.4f}n to={(w.i1 + GAP / 2) * 1e9:.4f}n")
    meas.append(f"meas tran iaz avg idd from={w.a0 * 1e9:.4f}n to={w.a1 * 1e9:.4f}n")
    meas.append(f"meas tran iint avg idd from={w.i0 * 1e9:.4f}n to={w.i1 * 1e9:.4f}n")
    meas.append(f"meas tran igap avg idd from={w.a1 * 1e9:.4f}n to={w.i0 * 1e9:.4f}n")
    # the CM detector's sense node (of the cell, XO) at the end of period 3's az window
    cmd = o.cm_detector(o.read_subckt(need(NETLIST))).cmd.lower()
    meas.append(f"let vcmd = v(xo.{cmd}) - v(vcm)")
    meas.append(f"meas tran cmdaz find vcmd at={w.a1 * 1e9:.4f}n")
    meas.append('echo "XOTA r ' + " ".join(f"{k}=$&{k}" for k in TRAN_KEYS) + '"')
    values = {"LIBRARY": pdk.library_section(section), "NETLIST": str(need(NETLIST)),
              "TEMP": f"{temp:g}", "OPTIONS": "* (default options)", "NAME": o.NAME, "VDD": f"{vdd:g}",
              "VCM": f"{VCM:g}", "IBIAS": "10u", "PWL_AZ": clock_pwl(ws, "az", vdd),
              "PWL_INT": clock_pwl(ws, "int", vdd), "PWL_INTB": clock_pwl(ws, "int", vdd, True),
              "PWL_IP": input_pwl(ws, amp, 1.0), "PWL_IN": input_pwl(ws, amp, -1.0),
              "TSTOP": f"{tend * 1e9:.4f}n", "MEAS": "\n".join(meas)}
    text = need(TRAN_DECK).read_text()
    fields = set(re.findall(r"\{\{([A-Z0-9_]+)\}\}", text))
    if fields != set(values):
        raise ValueError(f"deck fields {sorted(fields)} but values for {sorted(values)}")
    return re.sub(r"\{\{([A-Z0-9_]+)\}\}", lambda m: values[m.group(1)], text)


def tran_values(output: str) -> dict[str, float]:
    """The `XOTA r` line of a transient run: every key once, finite; the run clean and ended."""
    parse.check_clean(output)
    rec: dict[str, float] | None = None
    ends = 0
    for i, line in enumerate(output.splitlines(), 1):
        words = line.split()
        if not words or words[0] != "XOTA":
            continue
        if words[1:] == ["end"]:
            ends += 1
            continue
        if words[1] != "r" or rec is not None:
            raise ValueError(f"line {i}: unexpected or repeated line {line.strip()!r}")
        pairs = dict(w.partition("=")[::2] for w in words[2:])
        if sorted(pairs) != sorted(TRAN_KEYS) or len(pairs) != len(words) - 2:
            raise ValueError(f"line {i}: keys {sorted(pairs)}, expected {sorted(TRAN_KEYS)}")
        rec = {k: float(v) for k, v in pairs.items()}
        if not all(math.isfinite(x) for x in rec.values()):
            raise ValueError(f"line {i}: a value is not finite")
    if rec is None or ends != 1:
        raise ValueError(f"no result line, or 'XOTA end' {ends} times")
    return rec


def wave(folder: Path) -> tuple[Array, Array, Array, Array, Array]:
    """t, vd, vc, vx, idd of a transient run's tran.dat."""
    d = np.loadtxt(need(folder / "tran.dat"), dtype=np.float64, ndmin=2)
    if d.shape[1] != 5 or d.shape[0] < 100 or not np.all(np.isfinite(d)):
        raise ValueError(f"{folder / 'tran.dat'}: {d.shape} table, or a value that is not finite")
    return d[:, 0], d[:, 1], d[:, 2], d[:, 3], d[:, 4]


def step_tails(folder: Path, int_scale: float, rec: Mapping[str, float]) -> list[o.TailFit]:
    """The tail fits of the steps of periods 3 and 5 (each int window, vd_final the window's
    end, the step from the window's start to its end)."""
    t, vd, _, _, _ = wave(folder)
    ws, _ = schedule(int_scale)
    out = []
    for k in (3, 5):
        w = ws[k]
        m = (t >= w.i0) & (t <= w.i1)
        final = rec[f"vd{k}"]
        step = final - float(vd[m][0])
        out.append(o.fit_tail(t[m] - w.i0, vd[m], final, step))
    return out


def cm_peaks(folder: Path, int_scale: float, fits: Sequence[o.TailFit]) -> list[float]:
    """The greatest |output CM - VCM| over each fitted tail (periods 3 and 5)."""
    t, _, vc, _, _ = wave(folder)
    ws, _ = schedule(int_scale)
    return [float(np.max(np.abs(vc[(t >= ws[k].i0 + f.t0) & (t <= ws[k].i0 + f.t1)])))
            for k, f in zip((3, 5), fits)]


# ------------------------------------------------------------------ the flow runs
@dataclass
class CornerRuns:
    op: o.OpResult
    cm0: o.CmLoop
    cmsw: o.CmLoop
    ac: o.AcFigures
    bench: dict[str, float]
    long: dict[str, float]
    small: dict[str, float]
    long_tails: list[o.TailFit]
    small_tails: list[o.TailFit]
    long_cm_peak: list[float]  # V, the greatest |output CM - VCM| over each fitted tail
    seconds: dict[str, float]


def _ok(outcome: Outcome[object]) -> object:
    if not outcome.ok or outcome.value is None:
        pytest.fail(f"{outcome.name}: {outcome.error}")
    return outcome.value


@pytest.fixture(scope="module")
def runs(tmp_path_factory: pytest.TempPathFactory) -> dict[o.Condition, CornerRuns]:
    out = tmp_path_factory.mktemp("ota")
    nl = o.Netlist.of(need(NETLIST))
    jobs: list[Job[object]] = []
    for c, t, v in CONDITIONS:
        tag = f"{c}_{num(t)}C_{num(v)}V".replace("-", "m")
        jo, jc, ja = o.op_job(nl, c, [t], [v]), o.cmloop_job(nl, c, [t], [v]), o.ac_job(nl, c, [t], [v])
        jobs += [Job[object](jo.name, jo.deck, jo.parse), Job[object](jc.name, jc.deck, jc.parse),
                 Job[object](ja.name, ja.deck, ja.parse)]
        for name, amp, scale in (("bench", A_BENCH, 1.0), ("long", A_BENCH, 10.0), ("small", A_SMALL, 10.0)):
            jobs.append(Job[object](f"tran_{name}_{tag}", tran_deck(c, t, v, amp, scale), tran_values))
    done = {x.name: x for x in run_jobs(jobs, out, jobs_per_test())}
    res = {}
    for c, t, v in CONDITIONS:
        tag = f"{c}_{num(t)}C_{num(v)}V".replace("-", "m")
        op = _ok(done[f"op_{tag}"])
        cm = _ok(done[f"cmloop_{tag}"])
        ac = _ok(done[f"ac_{tag}"])
        assert isinstance(op, dict) and isinstance(cm, dict) and isinstance(ac, dict)
        tr = {n: _ok(done[f"tran_{n}_{tag}"]) for n in ("bench", "long", "small")}
        recs = {n: x for n, x in tr.items() if isinstance(x, dict)}
        long_tails = step_tails(done[f"tran_long_{tag}"].folder, 10.0, recs["long"])
        res[(c, t, v)] = CornerRuns(
            op=op[(t, v)], cm0=cm[(t, v, 0.0)], cmsw=cm[(t, v, o.SWING)], ac=ac[(t, v)].figures(),
            bench=recs["bench"], long=recs["long"], small=recs["small"],
            long_tails=long_tails, small_tails=step_tails(done[f"tran_small_{tag}"].folder, 10.0, recs["small"]),
            long_cm_peak=cm_peaks(done[f"tran_long_{tag}"].folder, 10.0, long_tails),
            seconds={x.name: x.seconds for x in done.values() if x.name.endswith(tag)})
    return res


def label(c: o.Condition) -> str:
    return f"{c[0]} {c[1]:g} C {c[2]:g} V"


@pytest.mark.flow
def test_operating_points_and_table(runs: dict[o.Condition, CornerRuns]) -> None:
    """The table's figures, the branch currents of each phase, and the benches' agreement on
    the shared state: the AC bench's and the CM-loop bench's int-phase operating points are the
    operating-point bench's (the same copy, outputs and inputs at VCM)."""
    nl = o.Netlist.of(need(NETLIST))
    rows = []
    for c in CONDITIONS:
        r = runs[c]
        rows.append(o.CornerRow(c[0], c[1], c[2], r.op.az.idd, r.op.int_.idd, r.ac.dc_gain_db,
                                r.ac.ugf, r.ac.pm, r.ac.f_t, r.ac.pm_loop))
        print(f"\n{label(c)}: az-free output CM {r.op.az_vocm * 1e3:+.3f} mV, vod {r.op.az_vod * 1e6:+.3f} uV; "
              f"Cin {r.ac.cin * 1e15:.2f} fF, beta {r.ac.beta:.4f}, |T(10 Hz)| {r.ac.t_dc:.2f}, "
              f"|T|/(beta|A|) at f_T {r.ac.t_over_beta_a:.3f}; runs "
              + ", ".join(f"{k} {s:.1f} s" for k, s in sorted(r.seconds.items())))
        for ph in o.PHASES:
            p = r.op.phase(ph)
            print(f"  phase {ph}: idd {p.idd * 1e6:.3f} uA, held outputs take {p.ioutp * 1e6:+.4f} / "
                  f"{p.ioutn * 1e6:+.4f} uA (CM imbalance {p.i_cm * 1e6:+.4f} uA)")
            for b, ivdd, ivcm in o.branch_currents(nl.sub, p):
                devs = ", ".join(f"{d} {p.ids[d.lower()] * 1e6:.4g}" for d in b.devices)
                print(f"    {b.label:<14} from VDD {ivdd * 1e6:8.3f} uA, to VCM {ivcm * 1e6:7.4f} uA: {devs} (uA)")
        assert r.cm0.i_cm == pytest.approx(r.op.int_.i_cm, rel=1e-4, abs=1e-12)
        assert r.op.az_free_idd == pytest.approx(r.op.az.idd, rel=0.02)
        assert abs(r.op.az_vod) < 1e-6
    print("\n" + "\n".join(o.table_lines(rows)))


@pytest.mark.flow
@pytest.mark.parametrize("cond", CONDITIONS, ids=label)
def test_settle_small_step(runs: dict[o.Condition, CornerRuns], cond: o.Condition) -> None:
    r = runs[cond]
    tau = o.tau_from_ft(r.ac.f_t)
    fits = r.small_tails
    print(f"\n{label(cond)} small step: tau_AC {tau * 1e9:.3f} ns; fitted " + ", ".join(
        f"{f.tau * 1e9:.3f} ns ({f.t0 * 1e9:.1f}..{f.t1 * 1e9:.1f} ns, rms {f.rms:.3f})" for f in fits))
    ratios = o.judge_settle(tau, [f.tau for f in fits])
    print(f"  ratios {', '.join(f'{x:.3f}' for x in ratios)}")


@pytest.mark.flow
@pytest.mark.parametrize("cond", [pytest.param(c, id=label(c), marks=listed_miss(
    f"tests/test_crosscheck_ota.py::test_settle_bench_step[{label(c)}]")) for c in CONDITIONS])
def test_settle_bench_step(runs: dict[o.Condition, CornerRuns], cond: o.Condition) -> None:
    r = runs[cond]
    tau = o.tau_from_ft(r.ac.f_t)
    fits = r.long_tails
    print(f"\n{label(cond)} bench step: tau_AC {tau * 1e9:.3f} ns; fitted " + ", ".join(
        f"{f.tau * 1e9:.3f} ns ({f.t0 * 1e9:.1f}..{f.t1 * 1e9:.1f} ns, rms {f.rms:.3f})" for f in fits)
        + "; ratios " + ", ".join(f"{tau / f.tau:.3f}" for f in fits)
        + "; greatest |output CM - VCM| over the fitted tails " + ", ".join(f"{x * 1e3:.1f} mV" for x in r.long_cm_peak))
    o.judge_settle(tau, [f.tau for f in fits])


@pytest.mark.flow
@pytest.mark.parametrize("cond", CONDITIONS, ids=label)
def test_idd(runs: dict[o.Condition, CornerRuns], cond: o.Condition) -> None:
    r = runs[cond]
    tran = o.IddWindows(period=r.bench["iper"], az=r.bench["iaz"], int_=r.bench["iint"], gap=r.bench["igap"])
    pred = o.idd_predicted(r.op.az.idd, r.op.int_.idd)
    print(f"\n{label(cond)}: I_az {r.op.az.idd * 1e6:.2f} uA, I_int {r.op.int_.idd * 1e6:.2f} uA, predicted "
          f"period {pred * 1e6:.2f} uA; transient period {tran.period * 1e6:.2f}, az window "
          f"{tran.az * 1e6:.2f}, int window {tran.int_ * 1e6:.2f}, gap between them {tran.gap * 1e6:.2f} uA")
    rr = o.judge_idd(r.op.az.idd, r.op.int_.idd, tran)
    print("  predicted / transient: " + ", ".join(f"{k} {x:.4f}" for k, x in rr.items()))


@pytest.mark.flow
@pytest.mark.parametrize("cond", CONDITIONS, ids=label)
def test_cm_small_step(runs: dict[o.Condition, CornerRuns], cond: o.Condition) -> None:
    r = runs[cond]
    plain = r.cm0.residual
    pred = o.cm_predicted(r.cm0, r.op.az_vocm)
    fig = o.cm_figure(r.small["vc3"], r.small["vc5"])
    print(f"\n{label(cond)} small step: I_cm {r.cm0.i_cm * 1e6:+.4f} uA, G_cm {r.cm0.g_cm * 1e6:.1f} uS "
          f"(alpha {r.cm0.alpha:.4f}, Cgg {r.cm0.cgg * 1e15:.2f} fF): I_cm/G_cm {plain * 1e3:+.3f} mV; "
          f"az output CM {r.op.az_vocm * 1e3:+.3f} mV; predicted {pred * 1e3:+.3f} mV; long-window CM "
          f"{r.small['vc3'] * 1e3:+.3f} / {r.small['vc5'] * 1e3:+.3f} mV; I_cm/G_cm alone / figure "
          f"{plain / fig:.3f}")
    ratio = o.judge_cm(pred, r.small["vc3"], r.small["vc5"])
    print(f"  predicted / figure {ratio:.3f}")


@pytest.mark.flow
@pytest.mark.parametrize("cond", [pytest.param(c, id=label(c), marks=listed_miss(
    f"tests/test_crosscheck_ota.py::test_cm_bench[{label(c)}]")) for c in CONDITIONS])
def test_cm_bench(runs: dict[o.Condition, CornerRuns], cond: o.Condition) -> None:
    r = runs[cond]
    plain = r.cm0.residual
    pred = o.cm_predicted(r.cmsw, r.op.az_vocm)
    fig = o.cm_figure(r.bench["vc3"], r.bench["vc5"])
    print(f"\n{label(cond)} bench step: swing {o.SWING:g} V: I_cm {r.cmsw.i_cm * 1e6:+.4f} uA, G_cm "
          f"{r.cmsw.g_cm * 1e6:.1f} uS, vx {r.cmsw.vx * 1e3:+.3f} mV: residual {r.cmsw.residual * 1e3:+.3f} mV; "
          f"az output CM {r.op.az_vocm * 1e3:+.3f} mV; predicted {pred * 1e3:+.3f} mV; bench CM "
          f"{r.bench['vc3'] * 1e3:+.3f} / {r.bench['vc5'] * 1e3:+.3f} mV (long window "
          f"{r.long['vc3'] * 1e3:+.3f} / {r.long['vc5'] * 1e3:+.3f} mV); the issue's I_cm/G_cm at VCM "
          f"{plain * 1e3:+.3f} mV, / figure {plain / fig:.3f}; predicted / figure {pred / fig:.3f}; "
          f"V(cmd) - VCM at the end of period 3's az window {r.bench['cmdaz'] * 1e3:+.3f} mV")
    o.judge_cm(pred, r.bench["vc3"], r.bench["vc5"])


@pytest.mark.flow
@pytest.mark.parametrize("cond", CONDITIONS, ids=label)
def test_dc_gain(runs: dict[o.Condition, CornerRuns], cond: o.Condition) -> None:
    r = runs[cond]
    g1 = o.static_gain_db(r.long["vd3"], r.long["vd5"], r.long["vx3"], r.long["vx5"])
    print(f"\n{label(cond)}: AC DC gain {r.ac.dc_gain_db:.2f} dB; static states vd_out "
          f"{r.long['vd3']:+.5f} / {r.long['vd5']:+.5f} V, vd_x {r.long['vx3'] * 1e3:+.4f} / "
          f"{r.long['vx5'] * 1e3:+.4f} mV: {g1:.2f} dB")
    d = o.judge_gain(r.ac.dc_gain_db, g1)
    print(f"  AC - static {d:+.2f} dB")


# ------------------------------------------------------------------ netlist copies (no simulator)
def ref() -> o.Subckt:
    return o.read_subckt(need(NETLIST))


def test_detector_of_the_reference_netlist() -> None:
    sub = ref()
    det = o.cm_detector(sub)
    assert (det.reset_cmd.name, det.reset_cmr.name, det.cmd, det.cmr, det.sense.name) == \
        ("XM19", "XM20", "CMD", "CMR", "XM9")
    unit = pdk.mim_cap(6.9, 6.9)
    assert det.c_out == pytest.approx(6 * unit) and det.c_vcm == pytest.approx(unit)
    assert det.alpha(0.0) == pytest.approx(6 / 7)
    assert det.alpha(11.3e-15) == pytest.approx(6 * unit / (7 * unit + 11.3e-15))
    with pytest.raises(o.OtaBenchError):
        det.alpha(-1e-15)


def test_held_copy_moves_only_the_reset_gates() -> None:
    sub = ref()
    text = o.held_copy(sub, o.cm_detector(sub))
    lines = [s for s in text.splitlines() if s and not s.startswith("*")]
    assert lines[0] == ".subckt ota_held " + " ".join(sub.ports) + " CMRST" and lines[-1] == ".ends"
    body = [s for s in sub.body if not s.startswith("*")]
    assert len(lines) - 2 == len(body)
    changed = [(a, b) for a, b in zip(body, lines[1:-1]) if a != b]
    assert [a.split()[0] for a, _ in changed] == ["XM19", "XM20"]
    for a, b in changed:
        wa, wb = a.split(), b.split()
        assert wa[2] == "AZ" and wb[2] == "CMRST" and wa[:2] + wa[3:] == wb[:2] + wb[3:]


def test_gcm_copy_removes_the_divider() -> None:
    sub = ref()
    text = o.gcm_copy(sub, o.cm_detector(sub))
    live = [s for s in text.splitlines() if s and not s.startswith("*")]
    assert live[0].endswith(" CMRST CMD")
    names = [s.split()[0] for s in live[1:-1]]
    for gone in ("XC3", "XC4", "XC5"):
        assert gone not in names
    assert "XC6" in names
    m19 = next(s for s in live if s.startswith("XM19"))
    m20 = next(s for s in live if s.startswith("XM20"))
    assert m19.split()[2] == "AZ" and m20.split()[2] == "CMRST"


def write(tmp: Path, text: str) -> Path:
    p = tmp / "n.spice"
    p.write_text(text)
    return p


def edited(old: str, new: str) -> str:
    text = need(NETLIST).read_text()
    assert old in text
    return text.replace(old, new)


@pytest.mark.parametrize("old, new, what", [
    ("XM19 cmd AZ VCM VSS", "XM19 cmd INT VCM VSS", "gated by AZ"),
    ("XM20 cmr AZ VCM VSS", "XM20 cmr AZ VSS VSS", "join a node to VCM"),
    ("XC4 OUTN cmd", "XC4 OUTN cmx", "do not meet"),
    ("XC5 cmd VCM", "XC5 cmd VSS", "not the divider"),
    ("XM9 d9 cmd tc", "XM9 d9 cmr tc", "gated by CMD"),
    ("XM17 OUTP AZ VCM VSS", "XM17 kx AZ VCM VSS", "gated by AZ"),
])
def test_detector_refuses_another_shape(tmp_path: Path, old: str, new: str, what: str) -> None:
    with pytest.raises(o.OtaBenchError, match=what):
        o.cm_detector(o.read_subckt(write(tmp_path, edited(old, new))))


def test_read_subckt_refuses_wrong_ports_and_bad_lines(tmp_path: Path) -> None:
    with pytest.raises(o.OtaBenchError, match="ports"):
        o.read_subckt(write(tmp_path, edited("INP INN OUTP OUTN", "INP INN OUTP OUTX")))
    with pytest.raises(o.OtaBenchError, match="4 nodes"):
        o.read_subckt(write(tmp_path, edited("XM1 d1 INP tail VDD", "XM1 d1 INP tail")))
    with pytest.raises(DeckError):
        o.read_subckt(tmp_path / "missing.spice")


def test_instance_ties_ports_by_name(tmp_path: Path) -> None:
    text = edited(".subckt ota IBIAS VDD VSS VCM AZ INT INTB INP INN OUTP OUTN",
                  ".subckt ota OUTN OUTP INN INP INTB INT AZ VCM VSS VDD IBIAS")
    sub = o.read_subckt(write(tmp_path, text))
    line = o.instance(sub, "_held", [(o.CMRST, "cmrst")])
    assert line == "XDUT outn outp xgn xgp intb int az vcm vss vdd ib cmrst ota_held"
    free = o.instance(sub, "_held", [(o.CMRST, "vddf")], o.FREE_NETS, "XFREE")
    assert free == "XFREE foutn foutp foutp foutn vddf vss vddf vcm vss vddf ibf vddf ota_held"


def test_branches_of_the_reference_netlist() -> None:
    got = {b.label: set(b.devices) for b in o.branches(ref())}
    assert got == {
        "D1/D2/TAIL": {"XM0", "XM1", "XM2", "XM3", "XM4"},
        "D10/D9/TC": {"XM11", "XM9", "XM10", "XM12", "XM15"},
        "KP/PC": {"XM13", "XMP", "XMPK"}, "CMD": {"XM19"}, "CMR": {"XM20"},
        "K5/K7/OUTP/S5/S7": {"XM7", "XM7B", "XM7C", "XM7K", "XM5", "XM5B", "XM5C", "XM5K", "XM17"},
        "K6/K8/OUTN/S6/S8": {"XM8", "XM8B", "XM8C", "XM8K", "XM6", "XM6B", "XM6C", "XM6K", "XM18"},
        "IBIAS": {"XMB1"}, "NB": {"XMB2", "XMB3"}, "VCP": {"XMB4", "XMB5"}, "VCN": {"XMB7", "XMB6"}}


def test_decks_fill_every_field() -> None:
    nl = o.Netlist.of(need(NETLIST))
    for deck in (o.op_deck(nl, "tt", [27, -20], [1.2, 1.08]), o.cmloop_deck(nl, "ss", [-20], [1.08]),
                 o.ac_deck(nl, "ff", [85], [1.2])):
        assert "{{" not in deck and ".subckt ota_" in deck and "XDUT " in deck
    op = o.op_deck(nl, "tt", [27], [1.2])
    assert op.count('echo "CUQ dev ') == 2 * len(nl.sub.fets())
    assert "@m.xdut.xm9.msky130_fd_pr__pfet_01v8_lvt[cgg]" in op
    with pytest.raises(DeckError):
        o.op_deck(nl, "tt", [27, 27], [1.2])
    with pytest.raises(DeckError):
        o.cmloop_deck(nl, "tt", [27], [])
    with pytest.raises(DeckError):
        o.cmloop_deck(nl, "tt", [27], [1.2], swings=(0.0, 0.0))
    assert o.ac_points() == 181
    with pytest.raises(DeckError):
        o.ac_points(10.0, 5e9)


# ------------------------------------------------------------------ readers (made-up outputs)
FETS = [d.name.lower() for d in ref().fets()]
# Device currents shaped like the reference at tt 27 C (uA): VDD branches MB1 10, MB2 2, MB5 2, MB7 2,
# M0 15.5, M5/M6 4.5, M5C/M6C 0.06, M11 7.8, MP 7.9.
VDD_DEVS = {"xmb1": 10.0, "xmb2": 2.0, "xmb5": 2.0, "xmb7": 2.0, "xm0": 15.5, "xm5": 4.5, "xm6": 4.5,
            "xm5c": 0.06, "xm6c": 0.06, "xm11": 7.8, "xmp": 7.9}


def op_output(drop: str = "", idd_extra: float = 0.0, extra: str = "") -> str:
    lines = ["Circuit: fake"]
    for ph in o.PHASES:
        idd = sum(VDD_DEVS.values()) * 1e-6 + idd_extra
        lines.append(f"CUQ op phase={ph} temp=27 vdd=1.2 idd={idd:.6g} ioutp=-1.2e-06 ioutn=-1.2e-06 cgg=1.1e-14")
        for d in FETS:
            lines.append(f"CUQ dev phase={ph} temp=27 vdd=1.2 dev={d} id={VDD_DEVS.get(d, 3.0) * 1e-6:.6g}")
    lines.append("CUQ azfree temp=27 vdd=1.2 vocm=0.000258 vod=1e-12 idd=5.448e-05")
    lines += [extra, "CUQ end"]
    return "\n".join(x for x in lines if x and x != drop)


def test_op_reader_reads_a_whole_output() -> None:
    sub = ref()
    r = o.op_values(op_output(), sub, [27.0], [1.2])[(27.0, 1.2)]
    assert r.int_.i_cm == pytest.approx(-2.4e-6) and r.az_vocm == pytest.approx(0.000258)
    assert r.az.ids["xm7b"] == pytest.approx(3e-6)
    rows = o.branch_currents(sub, r.az)
    assert sum(x for _, x, _ in rows) == pytest.approx(r.az.idd)


@pytest.mark.parametrize("drop", [
    "CUQ dev phase=int temp=27 vdd=1.2 dev=xm20 id=3e-06",
    "CUQ azfree temp=27 vdd=1.2 vocm=0.000258 vod=1e-12 idd=5.448e-05",
    "CUQ end",
])
def test_op_reader_refuses_a_missing_line(drop: str) -> None:
    assert drop in op_output().splitlines()
    with pytest.raises(parse.ParseError):
        o.op_values(op_output(drop=drop), ref(), [27.0], [1.2])


@pytest.mark.parametrize("extra", ["CUQ other x=1", "Error: no such vector @m.xdut.xm1",
                                   "CUQ dev phase=az temp=27 vdd=1.2 dev=xm1 id=nan"])
def test_op_reader_refuses_garbled_output(extra: str) -> None:
    with pytest.raises(parse.ParseError):
        o.op_values(op_output(extra=extra), ref(), [27.0], [1.2])


def test_op_reader_refuses_a_device_the_branches_miss() -> None:
    # a supply current the devices do not account for (a device missing from the readout)
    with pytest.raises(o.OtaBenchError, match="branches"):
        o.op_values(op_output(idd_extra=1e-6), ref(), [27.0], [1.2])


def cm_output(ip: Mapping[str, float], alpha_read: float = 0.8435, sw: str = "0") -> str:
    lines = []
    for dv in ("0", "m", "p"):
        a = 0.8435 if dv == "0" else alpha_read
        lines.append(f"CUQ cm sw={sw} dv={dv} temp=27 vdd=1.2 idd=1.3e-4 ioutp={ip[dv]:.6g} "
                     f"ioutn={ip[dv]:.6g} vx=0 cgg=1.1e-14 alpha={a}")
    return "\n".join(lines + ["CUQ end"])


PUSH = {"0": -1.23e-6, "m": 0.84e-6, "p": -3.26e-6}  # tt 27 C: I_cm -2.46 uA, G_cm 820 uS


def test_cm_reader_and_residual() -> None:
    r = o.cmloop_values(cm_output(PUSH), [27.0], [1.2], swings=(0.0,))[(27.0, 1.2, 0.0)]
    assert r.i_cm == pytest.approx(-2.46e-6)
    assert r.g_cm == pytest.approx(-(2 * -3.26e-6 - 2 * 0.84e-6) / 0.01)
    assert r.residual == pytest.approx(-2.46e-6 / r.g_cm)
    # the VCVS did not give the alpha that was set
    with pytest.raises(o.OtaBenchError, match="alpha"):
        o.cmloop_values(cm_output(PUSH, alpha_read=0.85), [27.0], [1.2], swings=(0.0,))
    # the m and p points exchanged: a loop of the wrong sense is refused
    swapped = {"0": PUSH["0"], "m": PUSH["p"], "p": PUSH["m"]}
    r2 = o.cmloop_values(cm_output(swapped), [27.0], [1.2], swings=(0.0,))[(27.0, 1.2, 0.0)]
    with pytest.raises(o.OtaBenchError, match="sense"):
        r2.residual
    with pytest.raises(parse.ParseError):
        o.cmloop_values(cm_output(PUSH), [27.0], [1.2])  # the swing's records are missing


def ac_output(f: Array, tv: npt.NDArray[np.complex128], a: npt.NDArray[np.complex128],
              y: npt.NDArray[np.complex128], ti: npt.NDArray[np.complex128], vop: float = 0.0) -> str:
    lines = [f"CUQ acop temp=27 vdd=1.2 idd=1.3e-4 vop={vop:g} von=0 vxp=0 vxn=0"]
    for k in range(f.size):
        lines.append(f"CUQ acv temp=27 vdd=1.2 k={k} f={f[k]:.6g} tvr={tv[k].real:.6g} tvi={tv[k].imag:.6g} "
                     f"ar={a[k].real:.6g} ai={a[k].imag:.6g} yr={y[k].real:.6g} yi={y[k].imag:.6g}")
    for k in range(f.size):
        lines.append(f"CUQ aci temp=27 vdd=1.2 k={k} f={f[k]:.6g} tir={ti[k].real:.6g} tii={ti[k].imag:.6g}")
    return "\n".join(lines + ["CUQ end"])


# ------------------------------------------------------------------ loop gain (a linear model)
def model_loop(f: Array, cgd: float = 0.0, gm: float = 1e-3, ro: float = 60e3, co: float = 2.5e-12,
               cin: float = 20e-15) -> tuple[npt.NDArray[np.complex128], npt.NDArray[np.complex128],
                                               npt.NDArray[np.complex128], npt.NDArray[np.complex128]]:
    """A one-stage amplifier in the integrator's int-phase loop, solved by nodal analysis:
    the gate g (Cin to ground, Cgd to an internal node d of conductance gd), the output o
    (ro || co, driven by gm v_g out of o: inverting), Ci1 from o back to the x node f, C1 from f
    to ground. The loop is cut between f and g. Returns Tv, Ti (as the AC bench defines them),
    the return ratio of gm (Bode: the gm source replaced by a unit current, -gm v_g / 1) and
    the amplifier's gain v_o / v_g with its real load (the voltage-injection run)."""
    tv, ti, rr, av = [], [], [], []
    gd = 1e-4
    for w in 2 * np.pi * f:
        s = 1j * w

        def system() -> npt.NDArray[np.complex128]:
            # unknowns: v_g, v_f, v_o, v_d, i_z (the 0 V source from g to f)
            m = np.zeros((5, 5), dtype=np.complex128)

            def adm(a: int, b: int | None, yv: complex) -> None:
                m[a, a] += yv
                if b is not None:
                    m[b, b] += yv
                    m[a, b] -= yv
                    m[b, a] -= yv
            adm(0, None, s * cin)
            adm(0, 3, s * cgd)
            adm(3, None, gd)
            adm(2, None, 1 / ro + s * co)
            adm(2, 1, s * o.CI1)
            adm(1, None, s * o.C1)
            m[0, 4] += 1
            m[1, 4] -= 1
            m[4, 0], m[4, 1] = 1, -1
            return m
        m = system()
        m[2, 0] += gm
        x = np.linalg.solve(m, np.array([0, 0, 0, 0, 1], dtype=np.complex128))
        tv.append(-x[1] / x[0])
        av.append(-x[2] / x[0])  # the model inverts; the bench's differential A, with its
        # cross-coupled network, is positive: the same loop
        x = np.linalg.solve(m, np.array([1, 0, 0, 0, 0], dtype=np.complex128))
        ti.append(x[4] / (1 - x[4]))
        m = system()  # the gm source replaced by an independent unit current out of o
        x = np.linalg.solve(m, np.array([0, 0, -1, 0, 0], dtype=np.complex128))
        rr.append(-gm * x[0])
    return (np.array(tv), np.array(ti), np.array(rr), np.array(av))


F = np.logspace(1, 10, 181)


def cap_admittance(f: Array, c: float) -> npt.NDArray[np.complex128]:
    return np.asarray(1j * 2 * np.pi * f * c, dtype=np.complex128)


@pytest.mark.parametrize("cgd", [0.0, 5e-15])
def test_double_injection_is_the_return_ratio(cgd: float) -> None:
    """With every loop through the cut (the gate's Cgd goes to an internal node, as the input
    pair's goes to its diode-loaded drain), Middlebrook's double injection gives the return
    ratio of gm exactly, whatever the loading on either side of the cut and the network's
    forward transmission (Ci1)."""
    tv, ti, rr, _ = model_loop(F, cgd=cgd)
    assert np.allclose(o.loop_gain(tv, ti), rr, rtol=1e-9, atol=0)


def test_double_injection_sense() -> None:
    tv, ti, rr, _ = model_loop(F)
    t = o.loop_gain(tv, ti)
    assert not np.allclose(o.loop_gain(-tv, -ti), rr, rtol=0.05)  # a sense flipped
    assert not np.allclose(tv, rr, rtol=1e-3) and not np.allclose(ti, rr, rtol=0.01)  # one injection alone
    c = o.unity_crossing(F, t)
    assert 80 < c.margin < 100  # a one-pole loop


def test_ac_reader_and_figures_of_the_model() -> None:
    tv, ti, rr, av = model_loop(F, cgd=2e-15)
    y = cap_admittance(F, 20e-15)
    out = ac_output(F, tv, av, y, ti)
    curves = o.ac_values(out, [27.0], [1.2], points=F.size)[(27.0, 1.2)]
    fig = curves.figures()
    a0 = 1e-3 * 60e3
    assert fig.dc_gain_db == pytest.approx(20 * math.log10(abs(av[0])), abs=1e-3)
    assert abs(av[0]) == pytest.approx(a0, rel=0.01)
    ct = o.unity_crossing(F, rr)
    assert fig.f_t == pytest.approx(ct.f, rel=2e-3)
    assert fig.pm_loop == pytest.approx(ct.margin, abs=0.2)
    assert fig.cin == pytest.approx(20e-15, rel=1e-3)
    assert fig.beta == pytest.approx(o.CI1 / (o.CI1 + o.C1 + 20e-15), rel=1e-4)
    with pytest.raises(o.OtaBenchError, match="off VCM"):
        o.ac_values(ac_output(F, tv, av, y, ti, vop=1e-3), [27.0], [1.2], points=F.size)
    with pytest.raises(parse.ParseError):
        o.ac_values(out, [27.0], [1.2], points=F.size + 1)


def one_pole(f: Array, h0: float, fp: float, f2: float = 1e12) -> npt.NDArray[np.complex128]:
    return np.asarray(h0 / ((1 + 1j * f / fp) * (1 + 1j * f / f2)), dtype=np.complex128)


def test_unity_crossing_of_one_and_two_poles() -> None:
    c = o.unity_crossing(F, one_pole(F, 30.0, 1e6))
    assert c.f == pytest.approx(1e6 * math.sqrt(899), rel=2e-3)
    assert c.margin == pytest.approx(180 - math.degrees(math.atan(math.sqrt(899))), abs=0.1)
    c2 = o.unity_crossing(F, one_pole(F, 30.0, 1e6, 30e6))
    assert c2.margin < c.margin - 30
    for bad in (one_pole(F, 0.5, 1e6), -one_pole(F, 30.0, 1e6), one_pole(F, 30.0, 1e6) * 0 + 30):
        with pytest.raises(o.OtaBenchError):
            o.unity_crossing(F, bad)
    bump = one_pole(F, 30.0, 1e6) * (1 + 50 * (np.abs(F - 1e9) < 1e8))
    with pytest.raises(o.OtaBenchError, match="crosses 1"):
        o.unity_crossing(F, bump)


def test_dc_gain_needs_a_flat_first_decade() -> None:
    tv, ti, _, av = model_loop(F)
    y = cap_admittance(F, 20e-15)
    assert o.AcCurves(F, tv, av, y, ti).figures().dc_gain_db > 30
    fast = np.logspace(5, 10, 101)  # the first point is already on the gain's slope
    tv2, ti2, _, av2 = model_loop(fast)
    with pytest.raises(o.OtaBenchError, match="first decade"):
        o.AcCurves(fast, tv2, av2, cap_admittance(fast, 20e-15), ti2).figures()


# ------------------------------------------------------------------ tail fit and settle judgement
def step_wave(tau: float, step: float = -0.38, slew_until: float = 25e-9) -> tuple[Array, Array]:
    """A slewed step with an exponential tail: vd rises linearly to within 3 % of the final
    value, then the rest decays with tau."""
    t = np.arange(0, 780e-9, 0.1e-9)
    final = step
    rem = 0.03 * step
    vd = np.where(t < slew_until, final * t / slew_until * 0.97, final - rem * np.exp(-(t - slew_until) / tau))
    return t, np.asarray(vd, dtype=np.float64)


def test_fit_tail_recovers_tau() -> None:
    for tau in (3e-9, 7.7e-9, 15e-9):
        t, vd = step_wave(tau)
        fit = o.fit_tail(t, vd, -0.38, -0.38)
        assert fit.tau == pytest.approx(tau, rel=1e-6) and fit.rms < 1e-6


def test_fit_tail_refuses_what_is_no_tail() -> None:
    t = np.arange(0, 100e-9, 1e-9)
    k = np.arange(t.size)
    alternating = -0.38 + np.where(k < 50, 0.002 * np.where(k % 2 == 0, 1.0, -1.0), 0.0)
    with pytest.raises(o.OtaBenchError, match="sign"):
        o.fit_tail(t, alternating, -0.38, -0.38)
    t, vd = step_wave(7.7e-9)
    with pytest.raises(o.OtaBenchError, match="never falls"):
        o.fit_tail(t[:300], vd[:300], -0.38, -0.38)
    with pytest.raises(o.OtaBenchError):
        o.fit_tail(t[::-1], vd, -0.38, -0.38)
    with pytest.raises(o.OtaBenchError, match="samples"):
        o.fit_tail(t[::40], vd[::40], -0.38, -0.38)


# Measured on the reference netlist (test_settle_small_step, test_settle_bench_step, printed;
# 2026-12-17): tau_AC / tau_fit 1.08 to 1.18 where the tail is the loop's.
SETTLE_SEEN = (1.08, 1.18)


def test_settle_judge_accepts_the_measured_ratios() -> None:
    tau_ac = 7.7e-9
    for r in SETTLE_SEEN:
        assert o.judge_settle(tau_ac, [tau_ac / r, tau_ac / r]) == pytest.approx([r, r])


@pytest.mark.parametrize("r", SETTLE_SEEN)
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_settle_judge_rejects_a_factor_of_two(r: float, factor: float) -> None:
    tau_ac = 7.7e-9
    with pytest.raises(CrossCheckError, match="outside"):
        o.judge_settle(tau_ac * factor, [tau_ac / r])
    with pytest.raises(CrossCheckError, match="outside"):
        o.judge_settle(tau_ac, [tau_ac / r * factor])


def test_settle_judge_bounds_and_both_steps() -> None:
    lo, hi = o.SETTLE_BAND
    tau = 7.7e-9
    o.judge_settle(tau, [tau / (lo * 1.001), tau / (hi * 0.999)])
    for bad in (lo * 0.999, hi * 1.001):
        with pytest.raises(CrossCheckError):
            o.judge_settle(tau, [tau / bad])
    # one good step and one bad: the bad one fails whichever comes first (no min for max)
    good, bad = tau / 1.1, tau / 2.5
    for order in ([good, bad], [bad, good]):
        with pytest.raises(CrossCheckError, match="outside"):
            o.judge_settle(tau, order)
    for broken in ([], [0.0], [float("nan")], [-tau]):
        with pytest.raises(CrossCheckError):
            o.judge_settle(tau, broken)


def test_tau_from_ft() -> None:
    assert o.tau_from_ft(20.59e6) == pytest.approx(7.73e-9, rel=1e-3)
    for bad in (0.0, -1.0, float("inf")):
        with pytest.raises(o.OtaBenchError):
            o.tau_from_ft(bad)


# ------------------------------------------------------------------ idd judgement
# tt 27 C 1.2 V as measured (uA): I_az 54.48, I_int 133.94; transient period 91.55, az window
# 54.72, int window 145.50, gap between them 55.86.
I_AZ, I_INT = 54.48e-6, 133.94e-6
TRAN = o.IddWindows(period=91.55e-6, az=54.72e-6, int_=145.50e-6, gap=55.86e-6)


def test_idd_prediction_is_the_window_average() -> None:
    clk = o.PhaseTimes.of(o.bench_clock())
    assert (clk.period, clk.t_az, clk.t_int) == pytest.approx((PERIOD, WINDOW, WINDOW))
    assert clk.t_gaps == pytest.approx(PERIOD - 2 * WINDOW)
    assert o.idd_predicted(I_AZ, I_INT) == pytest.approx((I_AZ * (PERIOD - WINDOW) + I_INT * WINDOW) / PERIOD)
    r = o.judge_idd(I_AZ, I_INT, TRAN)
    assert r["period"] == pytest.approx(o.idd_predicted(I_AZ, I_INT) / TRAN.period)
    with pytest.raises(o.OtaBenchError):
        o.PhaseTimes(period=PERIOD, t_az=100e-9, t_int=100e-9).t_gaps
    with pytest.raises(o.OtaBenchError):
        o.idd_predicted(-I_AZ, I_INT)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_idd_judge_rejects_a_factor_of_two(factor: float) -> None:
    with pytest.raises(CrossCheckError):
        o.judge_idd(I_AZ * factor, I_INT * factor, TRAN)
    with pytest.raises(CrossCheckError):
        o.judge_idd(I_AZ, I_INT, o.IddWindows(TRAN.period * factor, TRAN.az * factor, TRAN.int_ * factor,
                                              TRAN.gap * factor))
    # each window's check alone
    for tran, what in ((o.IddWindows(TRAN.period, TRAN.az, TRAN.int_ * factor, TRAN.gap), "int window"),
                       (o.IddWindows(TRAN.period, TRAN.az * factor, TRAN.int_, TRAN.gap), "az window"),
                       (o.IddWindows(TRAN.period, TRAN.az, TRAN.int_, TRAN.gap * factor), "gap"),
                       (o.IddWindows(TRAN.period * factor, TRAN.az, TRAN.int_, TRAN.gap), "period")):
        with pytest.raises(CrossCheckError, match=what):
            o.judge_idd(I_AZ, I_INT, tran)


def test_idd_judge_rejects_swapped_phases_and_edges() -> None:
    # the az and int currents exchanged (the lower for the higher), in either argument
    with pytest.raises(CrossCheckError):
        o.judge_idd(I_INT, I_AZ, TRAN)
    with pytest.raises(CrossCheckError):
        o.judge_idd(I_AZ, I_INT, o.IddWindows(TRAN.period, TRAN.int_, TRAN.az, TRAN.gap))
    # the gaps put at the int phase's level
    with pytest.raises(CrossCheckError, match="gap"):
        o.judge_idd(I_AZ, I_INT, TRAN, i_gap=I_INT)
    # the long run's clock (int windows 780 ns) set against the bench's transient
    with pytest.raises(CrossCheckError, match="period"):
        o.judge_idd(I_AZ, I_INT, TRAN, o.PhaseTimes.of(o.bench_clock(), int_scale=10))


def test_idd_judge_bounds() -> None:
    pred = o.idd_predicted(I_AZ, I_INT)
    for rel, ok in ((0.099, True), (0.101, False), (-0.099, True), (-0.101, False)):
        tran = o.IddWindows(pred / (1 + rel), I_AZ, I_INT / 0.9, I_AZ)
        if ok:
            o.judge_idd(I_AZ, I_INT, tran)
        else:
            with pytest.raises(CrossCheckError, match="period"):
                o.judge_idd(I_AZ, I_INT, tran)
    lo, hi = o.IDD_INT_BAND
    for x, ok in ((lo * 1.001, True), (lo * 0.999, False), (hi * 0.999, True), (hi * 1.001, False)):
        tran = o.IddWindows(pred, I_AZ, I_INT / x, I_AZ)
        if ok:
            o.judge_idd(I_AZ, I_INT, tran)
        else:
            with pytest.raises(CrossCheckError, match="int window"):
                o.judge_idd(I_AZ, I_INT, tran)
    for rel, ok in ((0.049, True), (0.051, False), (-0.049, True), (-0.051, False)):
        tran = o.IddWindows(pred, I_AZ / (1 + rel), I_INT / 0.9, I_AZ)
        if ok:
            o.judge_idd(I_AZ, I_INT, tran)
        else:
            with pytest.raises(CrossCheckError, match="az window"):
                o.judge_idd(I_AZ, I_INT, tran)
    for bad in (0.0, float("nan")):
        with pytest.raises(CrossCheckError):
            o.judge_idd(I_AZ, I_INT, o.IddWindows(bad, TRAN.az, TRAN.int_, TRAN.gap))


# ------------------------------------------------------------------ cm judgement
def test_cm_figure_takes_the_greater_magnitude() -> None:
    assert o.cm_figure(-1.28e-3, -1.29e-3) == -1.29e-3
    assert o.cm_figure(-1.29e-3, -1.28e-3) == -1.29e-3
    assert o.cm_figure(9.6e-3, -0.5e-3) == 9.6e-3 and o.cm_figure(-0.5e-3, 9.6e-3) == 9.6e-3


def test_cm_judge() -> None:
    assert o.judge_cm(-2.74e-3, -2.63e-3, -2.66e-3) == pytest.approx(-2.74 / -2.66)
    # a factor of 2 either way
    for p in (-2 * 2.66e-3 * 1.05, -2.66e-3 / 2 / 1.05):
        with pytest.raises(CrossCheckError, match="outside"):
            o.judge_cm(p, -2.63e-3, -2.66e-3)
    # the sense of the imbalance flipped
    with pytest.raises(CrossCheckError, match="opposite"):
        o.judge_cm(2.74e-3, -2.63e-3, -2.66e-3)
    # min for max: the smaller step's CM taken as the figure, in both orders
    pred = -4.0e-3
    assert o.judge_cm(pred, -4.2e-3, -1.0e-3) == pytest.approx(4.0 / 4.2)
    assert o.judge_cm(pred, -1.0e-3, -4.2e-3) == pytest.approx(4.0 / 4.2)
    with pytest.raises(CrossCheckError):
        o.judge_cm(-1.05e-3, -1.0e-3, -4.2e-3)
    lo, hi = o.CM_BAND
    o.judge_cm(-2e-3 * lo * 1.001, -2e-3, 0.0)
    o.judge_cm(-2e-3 * hi * 0.999, -2e-3, 0.0)
    for x in (lo * 0.999, hi * 1.001):
        with pytest.raises(CrossCheckError):
            o.judge_cm(-2e-3 * x, -2e-3, 0.0)
    for vc in (0.1e-3, float("nan")):
        with pytest.raises(CrossCheckError):
            o.judge_cm(0.1e-3, vc, 0.0)


def test_cm_prediction() -> None:
    loop = o.CmLoop(i_cm=-2.46e-6, g_cm=819e-6, alpha=0.8435, cgg=1.1e-14, vx=0.0)
    assert o.cm_predicted(loop) == pytest.approx(-3.0037e-3, rel=1e-4)
    assert o.cm_predicted(loop, 0.258e-3) == pytest.approx(0.258e-3 - 3.0037e-3, rel=1e-4)
    with pytest.raises(o.OtaBenchError, match="sense"):
        o.cm_residual(-2.46e-6, -819e-6)


# ------------------------------------------------------------------ dc gain judgement
def test_static_gain_and_judge() -> None:
    g = o.static_gain_db(-0.38208, 0.385823, -0.0133476, 0.0134975)
    assert g == pytest.approx(20 * math.log10(0.767903 / 0.0268451))
    assert o.judge_gain(29.58, g) == pytest.approx(29.58 - g)
    with pytest.raises(CrossCheckError):
        o.judge_gain(29.58, g + 6.02)  # a factor of 2
    with pytest.raises(CrossCheckError):
        o.judge_gain(29.58, g - 6.02)
    # the ratio taken the other way round (delta vx / delta vd)
    with pytest.raises(CrossCheckError):
        o.judge_gain(29.58, -g)
    o.judge_gain(30.0, 30.0 - 2.99)
    o.judge_gain(30.0, 30.0 + 2.99)
    for d in (3.01, -3.01):
        with pytest.raises(CrossCheckError):
            o.judge_gain(30.0, 30.0 + d)
    with pytest.raises(o.OtaBenchError):
        o.static_gain_db(0.1, 0.1, 0.0, 1e-3)


def test_table_lines() -> None:
    row = o.CornerRow("tt", 27.0, 1.2, 54.48e-6, 133.94e-6, 29.58, 27.58e6, 81.57, 20.59e6, 84.04)
    lines = o.table_lines([row])
    assert lines[0].startswith("| corner |") and len(lines) == 3
    assert lines[2] == "| tt | 27 | 1.2 | 54.5 | 133.9 | 29.6 | 27.6 | 81.6 | 20.6 | 84.0 |"
    assert o.by_section([("tt", 27.0, 1.2), ("tt", -20.0, 1.2), ("ss", 27.0, 1.08)]) == {
        "tt": ((-20.0, 27.0), (1.2,)), "ss": ((27.0,), (1.08,))}
    with pytest.raises(o.OtaBenchError):
        o.by_section([])


def test_reference_case_is_the_generator_s_default() -> None:
    """The cross-checks run on tests/cases/benches/ota_ref_ac.spice: its devices must be the
    default OtaVariant's, line for line (comments aside), so the checks judge the design of
    record."""
    from cuquad.cells.ota import ota_netlist
    from cuquad.variant import OtaVariant

    def body(text: str) -> list[list[str]]:
        return [ln.split() for ln in text.splitlines()
                if ln.strip() and not ln.startswith("*") and not ln.lower().startswith((".subckt", ".ends"))]

    case = (ROOT / "tests" / "cases" / "benches" / "ota_ref_ac.spice").read_text()
    gen = ota_netlist(OtaVariant())

    def norm(rows: list[list[str]]) -> list[tuple[str, ...]]:
        out: list[tuple[str, ...]] = []
        for r in rows:
            out.append(tuple(x if "=" not in x else f"{x.split('=')[0]}={float(x.split('=')[1]):g}"
                             for x in r if x.lower() != "m=1"  # m=1 written or not is one device
                             and not x.lower().startswith("mult=")))  # the mismatch multiplier: tested
        # in tests/test_cell_ota.py (mult equal to m on every line); the AC case predates it
        return out

    assert norm(body(case)) == norm(body(gen))
