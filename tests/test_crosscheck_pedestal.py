"""Independent checks set against the pedestal figures of the branch benches.

The tests marked `flow` run the real ngspice on the build tree (build/branch: branch.spice,
pex/branch.pex.spice, results/*.json); a missing input fails them. The others test the
judgements below on made-up figures, with no simulator. The decks of (a) and (b) are
tests/cases/benches/pedestal_single.sp and pedestal_offset.sp: written apart from the
project's bench templates, they hold no branch netlist, only kit switches and ideal capacitors.

(a) branch.pedestal, single-ended step and its sense. One nfet_01v8_lvt of the variant's W/L,
    source at VCM, drain on an ideal capacitor of the side's nominal capacitance, body at 0,
    gate PHI 0 -> VDD -> 0 with 1 ns edges, tt 27 C VDD 1.2. Its plate step (start of the fall
    to 20 ns after its end) is negative: the channel electrons and the gate-drain overlap pull
    the plate down as the gate falls. The project's own reset deck (made by
    cuquad.benches.branch.reset_job; a copy of its text gets prints of V(SWP) and a waveform)
    must show the same step on SWP within 10 % and with the same sign; the times its vd1/vd2
    measurements use must be the start of the PHI fall and 20 ns after its end, located in its
    own PHI waveform (a swapped edge fails); and its differential pedestal (the row's figure
    from this run and the figure in the results file) must be below 1 % of the single-ended
    step. Run on the schematic and on the extracted netlist.
(b) branch.pedestal_mc, spread. The sensitivity S = d(differential pedestal)/d(delta) of a DC
    gate offset delta on one switch (a gate offset of +delta is a threshold shift of -delta;
    nominal devices, sections ss and ff, 27 C, VDD 1.08), and the predicted
    sigma = |S| sqrt(2) A_vt / sqrt(W L), A_vt = 5.456 mV um (the kit's
    sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt, read from the kit here too), against the standard
    deviation of the signed differential pedestal of the project's Monte Carlo deck re-run
    here (sections ss_mm and ff_mm, the 40 fixed seeds; schematic netlist), whose magnitudes
    must be the results file's figures sample by sample. The same run prints each sample's
    drawn threshold (delvto) of both switches: the signed pedestal must follow
    -S (dVth(P) - dVth(N)) sample by sample.
"""

from __future__ import annotations

import math
import re
from pathlib import Path
from typing import Callable, Mapping, Sequence, TypeVar

import numpy as np
import numpy.typing as npt
import pytest

from cuquad import pdk
from cuquad.benches import branch
from cuquad.benches.decks import Dut
from cuquad.benches.runner import Job, run_jobs
from cuquad.benches.seeds import MC_SEEDS
from cuquad.results import Measurement, ResultsFile
from cuquad.spec.table import load_table
from cuquad.variant import BranchVariant

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "benches"
SINGLE_DECK = CASES / "pedestal_single.sp"
OFFSET_DECK = CASES / "pedestal_offset.sp"
BUILD = ROOT / "build" / "branch"
NETLISTS = {"schematic": BUILD / "branch.spice", "extracted": BUILD / "pex" / "branch.pex.spice"}
RESULTS = {"schematic": BUILD / "results" / "schematic.json",
           "extracted": BUILD / "results" / "extracted.json"}

T = TypeVar("T")
Array = npt.NDArray[np.float64]
Values = Sequence[float] | Array

# Clock of the pedestal rows, from their definitions in the specification (a 78 ns reset window
# from the start of the PHI rise, 1 ns edges, the pedestal read 20 ns after the end of the
# fall), not from the bench code.
TD = 1e-9  # start of the PHI rise
EDGE = 1e-9
WINDOW = 78e-9
AFTER = 20e-9
TA = TD + WINDOW  # start of the fall
TB = TA + EDGE + AFTER  # 20 ns after the end of the fall
TSTOP = TB + 1e-9
TSTEP = 10e-12
TMAX = 20e-12
T_TOL = 25e-12  # s, times located in a waveform of 10..20 ps steps

# Conditions
SE_AT = ("tt", 27.0, 1.2)  # (a)
MC_TEMP = 27.0  # (b)
MC_VDD = 1.08
MC_CORNERS = (("ss", "ss_mm"), ("ff", "ff_mm"))  # nominal section, mismatch section
DELTA = 5e-3  # V, gate offset of (b): about 2 sigma of one switch's threshold
A_VT = 5.456e-3  # V um, nfet_01v8_lvt threshold mismatch (shared notes, section ngspice)

# Bands, with their reasons in the judgements below.
SE_REL = 0.10  # (a) single-ended step, bench against the one-switch deck
SYMMETRY = 0.01  # (a) differential pedestal / |single-ended step|
SIGMA_BAND = (0.7, 1.4)  # (b) observed / predicted sigma
MEAN_SIGMAS = 4.0  # (b) |mean| < this x sigma_pred / sqrt(n)
LINEARITY = 0.10  # (b) the two one-sided slopes of the offset sweep agree within this x |S|
SLOPE_REL = 0.10  # (b) per-sample fit of the pedestal on the drawn threshold difference vs -S
RESID_FRACTION = 0.2  # (b) RMS left by that prediction / predicted sigma
MATCH_ABS = 1e-9  # V, a re-run figure against the results file (6 printed digits of ~1e-4 V)


class CrossCheckError(AssertionError):
    """A bench figure disagrees with its independent check."""


# ------------------------------------------------------------------ judgements (no simulator)
def judge_edge(t: Array, phi: Array, vdd: float, t_vd1: float, t_vd2: float) -> tuple[float, float]:
    """Locate the last fall of PHI in the bench's own waveform; the bench's vd1 must be read at
    its start and vd2 20 ns after its end, and the fall must be 1 ns long and start at TA.
    Returns the start and end of the fall."""
    high = np.nonzero(phi > vdd * (1 - 1e-4))[0]
    if high.size == 0:
        raise CrossCheckError("PHI never reaches VDD in the bench waveform")
    i0 = int(high[-1])
    low = np.nonzero(phi[i0:] < vdd * 1e-4)[0]
    if low.size == 0:
        raise CrossCheckError("PHI does not fall back to 0 in the bench waveform")
    t0, t1 = float(t[i0]), float(t[i0 + int(low[0])])
    if abs((t1 - t0) - EDGE) > T_TOL:
        raise CrossCheckError(f"the PHI fall lasts {t1 - t0:.4g} s, not {EDGE:g} s")
    if abs(t_vd1 - t0) > T_TOL:
        raise CrossCheckError(f"vd1 is read at {t_vd1:.4g} s, not at the start of the PHI fall {t0:.4g} s")
    if abs(t_vd2 - (t1 + AFTER)) > T_TOL:
        raise CrossCheckError(f"vd2 is read at {t_vd2:.4g} s, not {AFTER:g} s after the end of the "
                              f"PHI fall {t1:.4g} s")
    if abs(t0 - TA) > T_TOL:
        raise CrossCheckError(f"the bench's PHI falls at {t0:.4g} s, the cross-check deck's at {TA:.4g} s")
    return t0, t1


def judge_single(step_own: float, step_bench: float, pedestals: Sequence[float]) -> None:
    """The bench's side is the one-switch circuit (plus, on the extracted view, some 20 fF to
    VSS, 7 fF to the other plate and 0.4 fF to PHI against 500 fF): the two single-ended steps
    agree within 10 %, which holds that and fails a factor of 2. Both are negative (the gate's
    fall pulls an nfet's drain down). The two sides are alike, so the differential pedestal is
    what asymmetry leaves: every one given must be below 1 % of the step."""
    if not step_own < 0:
        raise CrossCheckError(f"one-switch plate step {step_own:.6g} V is not negative")
    if not step_bench < 0:
        raise CrossCheckError(f"bench V(SWP) step {step_bench:.6g} V is not negative")
    if abs(step_bench / step_own - 1) > SE_REL:
        raise CrossCheckError(f"bench V(SWP) step {step_bench:.6g} V and one-switch step "
                              f"{step_own:.6g} V differ by more than {SE_REL:.0%}")
    for p in pedestals:
        if not (math.isfinite(p) and 0 <= p < SYMMETRY * abs(step_own)):
            raise CrossCheckError(f"differential pedestal {p:.6g} V is not below {SYMMETRY:.0%} "
                                  f"of the single-ended step {step_own:.6g} V")


def judge_sensitivity(deltas: Sequence[float], dps: Sequence[float]) -> float:
    """S from the offset sweep (-delta, 0, +delta), by central difference. With no offset the
    two sides are alike (no pedestal); over +-delta the response is linear (the two one-sided
    slopes within 10 % of S); a higher gate on P (more channel charge) pulls P further down,
    so S < 0."""
    if len(deltas) != 3 or len(dps) != 3 or not (deltas[0] < 0 == deltas[1] < deltas[2]):
        raise CrossCheckError(f"offset sweep {list(deltas)}: expected (-d, 0, +d)")
    dm, d0, dpl = dps
    s = (dpl - dm) / (deltas[2] - deltas[0])
    if not s < 0:
        raise CrossCheckError(f"S = {s:.6g}: a higher gate (lower threshold) on P must pull "
                              "V(P) - V(N) down")
    if abs(d0) > 1e-3 * abs(s) * deltas[2]:
        raise CrossCheckError(f"pedestal {d0:.6g} V with no offset: the two sides are not alike")
    up, down = (dpl - d0) / deltas[2], (d0 - dm) / (-deltas[0])
    if abs(up - down) > LINEARITY * abs(s):
        raise CrossCheckError(f"one-sided slopes {down:.6g} and {up:.6g}: not linear over the sweep")
    return s


def predicted_sigma(s: float, w: float, l: float, avt: float = A_VT) -> float:
    """sigma of the differential pedestal from the two switches' threshold mismatch."""
    return abs(s) * math.sqrt(2) * avt / math.sqrt(w * l)


def judge_spread(signed: Values, reported: Values, sigma_pred: float) -> dict[str, float]:
    """The reported figures are the magnitudes of the signed pedestals, sample by sample. Band
    0.7 to 1.4 of the predicted sigma, chosen from the physics before the predicted sigma was
    computed: in the kit the one mismatch term of nfet_01v8_lvt is its threshold (delvto with
    sw_mm_vth0; the oxide-thickness term is commented out in the model file), and the MIM
    mismatch of a side (0.47 % / sqrt(area), about 0.03 % for 4 units) moves a step of some
    mV by a few uV. So the threshold estimate should be the whole spread, within the sampling
    error of a standard deviation of 40 samples (about 11 % one sigma): 0.7 and 1.4 are -2.7
    and +3.5 of those, and a factor of 2 either way fails. The RMS of the reported magnitudes
    is the same figure for a zero-mean spread and gets the same band. The mean is zero within
    4 sigma / sqrt(n)."""
    x = np.asarray(signed, dtype=float)
    r = np.asarray(reported, dtype=float)
    if x.size < 2 or x.shape != r.shape:
        raise CrossCheckError(f"{x.size} signed pedestals against {r.size} reported figures")
    bad = np.nonzero(np.abs(np.abs(x) - r) > MATCH_ABS)[0]
    if bad.size:
        k = int(bad[0])
        raise CrossCheckError(f"sample {k}: reported {r[k]:.6g} V is not |{x[k]:.6g} V| of the re-run")
    sigma = float(np.std(x, ddof=1))
    rms = float(np.sqrt(np.mean(np.square(r))))
    mean = float(np.mean(x))
    lo, hi = SIGMA_BAND
    for name, value in (("observed sigma", sigma), ("RMS of the reported figures", rms)):
        if not lo < value / sigma_pred < hi:
            raise CrossCheckError(f"{name} {value:.6g} V is {value / sigma_pred:.3f} x the predicted "
                                  f"{sigma_pred:.6g} V, outside {lo}..{hi}")
    if abs(mean) > MEAN_SIGMAS * sigma_pred / math.sqrt(x.size):
        raise CrossCheckError(f"mean pedestal {mean:.6g} V is off zero by more than "
                              f"{MEAN_SIGMAS:g} sigma / sqrt({x.size})")
    return {"sigma": sigma, "rms": rms, "mean": mean}


def judge_samples(dvth: Values, signed: Values, s: float,
                  sigma_pred: float) -> dict[str, float]:
    """Sample by sample: the drawn threshold difference (delvto of P less that of N; the
    corner's part is common and cancels) times -S is the predicted signed pedestal. The slope
    of the measured on the drawn difference (through zero) must be -S within 10 %, and the RMS
    the prediction leaves must be below 0.2 of the predicted sigma (the MIM mismatch leaves a
    few uV). Bands set after a three-sample trial run (about 11 % per sample, which that few-uV
    MIM term explains) and before the 40-sample fit was computed."""
    d = np.asarray(dvth, dtype=float)
    x = np.asarray(signed, dtype=float)
    if d.size < 2 or d.shape != x.shape or not float(np.dot(d, d)) > 0:
        raise CrossCheckError(f"{d.size} threshold differences against {x.size} pedestals")
    slope = float(np.dot(d, x) / np.dot(d, d))
    resid = float(np.sqrt(np.mean(np.square(x + s * d))))
    if abs(slope / -s - 1) > SLOPE_REL:
        raise CrossCheckError(f"per-sample slope {slope:.6g} V/V against -S = {-s:.6g} V/V: "
                              f"more than {SLOPE_REL:.0%} apart")
    if resid > RESID_FRACTION * sigma_pred:
        raise CrossCheckError(f"RMS of measured less predicted {resid:.6g} V is above "
                              f"{RESID_FRACTION} x the predicted sigma {sigma_pred:.6g} V")
    return {"slope": slope, "resid": resid, "dvth_sigma": float(np.std(d, ddof=1))}


# ------------------------------------------------------------------ deck and output helpers
def need(path: Path) -> Path:
    if not path.is_file():
        pytest.fail(f"{path} is missing: the flow has not made it (or the test deck is gone)")
    return path


def spice_num(text: str) -> float:
    """A SPICE number with an optional scale suffix (as the bench decks write times)."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumk])?", text.strip().lower())
    if not m:
        raise ValueError(f"{text!r} is not a SPICE number")
    scale = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6}[m.group(2)]
    return float(m.group(1)) * scale


def ns(t: float) -> str:
    return f"{t * 1e9:.6g}n"


def fill(text: str, values: Mapping[str, str]) -> str:
    fields = set(re.findall(r"\{\{([A-Z0-9_]+)\}\}", text))
    if fields != set(values):
        raise ValueError(f"deck fields {sorted(fields)} but values for {sorted(values)}")
    return re.sub(r"\{\{([A-Z0-9_]+)\}\}", lambda m: values[m.group(1)], text)


_BAD = re.compile(r"\berror\b|\bfailed\b|\baborted\b|timestep too small|singular matrix|"
                  r"no such (vector|variable)|\bnan\b|\binf\b")


def xped_records(output: str, tag: str, keys: Sequence[str]) -> list[dict[str, float]]:
    """Every `XPED <tag> k=v ...` line, in order, with exactly `keys`; the run must be clean
    (no error or failed measurement) and print `XPED end` once."""
    for i, line in enumerate(output.splitlines(), 1):
        if _BAD.search(line.lower()):
            raise ValueError(f"line {i}: ngspice reported a problem: {line.strip()!r}")
    recs: list[dict[str, float]] = []
    ends = 0
    for i, line in enumerate(output.splitlines(), 1):
        words = line.split()
        if not words or words[0] != "XPED":
            continue
        if words[1:] == ["end"]:
            ends += 1
            continue
        if len(words) < 2 or words[1] != tag:
            raise ValueError(f"line {i}: unexpected line {line.strip()!r}")
        pairs = dict(w.partition("=")[::2] for w in words[2:])
        if sorted(pairs) != sorted(keys) or len(pairs) != len(words) - 2:
            raise ValueError(f"line {i}: keys {sorted(pairs)}, expected {sorted(keys)}")
        rec = {k: float(x) for k, x in pairs.items()}
        if not all(math.isfinite(x) for x in rec.values()):
            raise ValueError(f"line {i}: a value is not finite: {line.strip()!r}")
        recs.append(rec)
    if ends != 1:
        raise ValueError(f"'XPED end' appears {ends} times; expected once")
    if not recs:
        raise ValueError(f"no 'XPED {tag}' line")
    return recs


def run1(tmp_path: Path, name: str, deck: str, read: Callable[[str], T]) -> tuple[T, Path, float]:
    out, = run_jobs([Job(name, deck, read)], tmp_path, 1)
    if not out.ok or out.value is None:
        pytest.fail(f"{name}: {out.error}")
    print(f"run {name}: {out.seconds:.1f} s in {out.folder}")
    return out.value, out.folder, out.seconds


def own_fields(v: BranchVariant, section: str, temp: float, vdd: float) -> dict[str, str]:
    return {"LIBRARY": pdk.library_section(section), "MODEL": pdk.NFET_LVT,
            "W": f"{v.sw_w:g}", "L": f"{v.sw_l:g}", "C": f"{v.c_nominal:.6g}",
            "VCM": f"{v.vcm:g}", "VDD": f"{vdd:g}", "TEMP": f"{temp:g}",
            "TD": ns(TD), "TEDGE": ns(EDGE), "TFLAT": ns(WINDOW - EDGE),
            "TA": ns(TA), "TB": ns(TB), "TSTEP": ns(TSTEP), "TSTOP": ns(TSTOP), "TMAX": ns(TMAX)}


def reported(view: str, row: str, corner: str, temp: float, vdd: float) -> list[Measurement]:
    rf = ResultsFile.read(need(RESULTS[view]))
    ms = [m for m in rf.measurements
          if m.row == row and m.corner == corner and m.temp == temp and m.vdd == vdd]
    if not ms:
        pytest.fail(f"{RESULTS[view]}: no {row} figure at {corner} {temp:g} C {vdd:g} V")
    return ms


def with_step_prints(deck: str) -> tuple[str, float, float]:
    """The project's reset deck with V(SWP)-VCM printed at TA and TB and a waveform of PHI
    written; also the times its vd1 and vd2 measurements use."""
    m1 = re.search(r"^\s*meas tran vd1 find vd at=(\S+)[ \t]*$", deck, re.M)
    m2 = re.search(r"^\s*meas tran vd2 find vd at=(\S+)[ \t]*$", deck, re.M)
    if not (m1 and m2):
        raise CrossCheckError("the bench deck no longer measures vd1/vd2 with 'find vd at='")
    added = (f"    meas tran xpa find vp at={ns(TA)}\n"
             f"    meas tran xpb find vp at={ns(TB)}\n"
             "    let xstep = xpb - xpa\n"
             "    echo \"XPED bench step=$&xstep\"\n"
             "    echo \"XPED end\"\n"
             "    set wr_singlescale\n"
             "    wrdata xped.dat v(phi) vp vd\n")
    out = deck[:m2.end()] + "\n" + added + deck[m2.end() + 1:]
    return out, spice_num(m1.group(1)), spice_num(m2.group(1))


def switch_names(netlist: Path, cell: str) -> dict[str, str]:
    """Instance names of the reset switches inside `.subckt <cell>`: the nfet_01v8_lvt whose
    drain is SWP and the one whose drain is SWN."""
    names: dict[str, str] = {}
    inside = False
    for raw in netlist.read_text().splitlines():
        w = raw.split()
        if not w:
            continue
        if w[0].lower() == ".subckt" and len(w) > 1 and w[1].lower() == cell.lower():
            inside = True
        elif w[0].lower() == ".ends":
            inside = False
        elif inside and w[0][0] in "xX" and len(w) > 5 and w[5] == pdk.NFET_LVT:
            drain = w[1].upper()
            if drain in ("SWP", "SWN"):
                if drain in names:
                    pytest.fail(f"{netlist}: two switches on {drain}")
                names[drain] = w[0].lower()
    if sorted(names) != ["SWN", "SWP"]:
        pytest.fail(f"{netlist}: switches on SWP and SWN not found (found {names})")
    return names


def with_delvto_prints(deck: str, names: Mapping[str, str]) -> str:
    """The project's Monte Carlo deck with each sample's delvto of both switches printed."""
    dev = pdk.NFET_LVT.lower()
    lines = (f"  let xdvp = @m.xdut.{names['SWP']}.m{dev}[delvto]\n"
             f"  let xdvn = @m.xdut.{names['SWN']}.m{dev}[delvto]\n"
             "  echo \"XPED mm seed=$seed dvp=$&xdvp dvn=$&xdvn\"\n")
    at = re.search(r"^  destroy all\n", deck, re.M)
    end = re.search(r"^echo \"CUQ end\"\n", deck, re.M)
    if not (at and end):
        raise CrossCheckError("the project's Monte Carlo deck no longer has its 'destroy all' "
                              "and end lines")
    return (deck[:at.start()] + lines + deck[at.start():end.start()] + "echo \"XPED end\"\n"
            + deck[end.start():])


def kit_avt() -> float:
    """sw_mm_vth0 of nfet_01v8_lvt in the kit's model parameters (V um)."""
    path = need(pdk.KitFiles.of().spice_lib.parent / "continuous" / "models_global.spice")
    m = re.search(r"sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt\s*=\s*([-+0-9.eE]+)", path.read_text())
    if not m:
        pytest.fail(f"{path}: no sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt")
    return float(m.group(1))


# ------------------------------------------------------------------ (a) flow
@pytest.mark.flow
@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_single_ended_step_sense_and_symmetry(tmp_path: Path, view: str) -> None:
    v = BranchVariant()
    section, temp, vdd = SE_AT
    netlist = need(NETLISTS[view])
    rep = reported(view, branch.PEDESTAL, section, temp, vdd)

    deck = fill(need(SINGLE_DECK).read_text(), own_fields(v, section, temp, vdd))
    [own], _, secs_own = run1(tmp_path / "own", "single", deck,
                              lambda s: xped_records(s, "single", ("va", "vb", "step")))
    step_own = own["step"]

    plan = branch.plan_for(load_table(), view, [branch.PEDESTAL])
    job = branch.reset_job(Dut.of(netlist, v.name), section, plan, v, temps=[temp], vdds=[vdd])
    deck, t_vd1, t_vd2 = with_step_prints(job.deck)

    def read(s: str) -> tuple[float, list[Measurement]]:
        [rec] = xped_records(s, "bench", ("step",))
        return rec["step"], job.parse(s)
    (step_bench, ms), folder, secs_bench = run1(tmp_path / "bench", "bench", deck, read)
    [m] = ms
    print(f"{view}: single-ended step one-switch deck {step_own * 1e3:.4f} mV ({secs_own:.1f} s), "
          f"bench V(SWP) {step_bench * 1e3:.4f} mV ({secs_bench:.1f} s); differential pedestal "
          f"this run {m.value:.4g} V, results file {[r.value for r in rep]}")
    wave = np.loadtxt(folder / "xped.dat")
    judge_edge(wave[:, 0], wave[:, 1], vdd, t_vd1, t_vd2)
    assert len(rep) == 1, f"{len(rep)} figures of {branch.PEDESTAL} at {SE_AT} in the results file"
    judge_single(step_own, step_bench, [m.value, rep[0].value])
    assert abs(rep[0].value - m.value) < MATCH_ABS, (rep[0].value, m.value)


# ------------------------------------------------------------------ (b) flow
@pytest.mark.flow
@pytest.mark.parametrize("nominal, mismatch", MC_CORNERS)
def test_mc_pedestal_spread(tmp_path: Path, nominal: str, mismatch: str) -> None:
    v = BranchVariant()
    avt = kit_avt()
    assert avt == pytest.approx(A_VT, rel=1e-6), f"kit A_vt {avt} differs from {A_VT}"
    netlist = need(NETLISTS["schematic"])
    samples = load_table().row(branch.PEDESTAL_MC).samples
    assert samples == 40
    seeds = MC_SEEDS[:samples]
    rep = reported("schematic", branch.PEDESTAL_MC, mismatch, MC_TEMP, MC_VDD)
    rep_by = {m.sample: m.value for m in rep}
    if sorted(k for k in rep_by if k is not None) != list(range(len(seeds))) or len(rep) != len(seeds):
        pytest.fail(f"{RESULTS['schematic']}: {mismatch} samples {sorted(map(str, rep_by))}, "
                    f"expected 0..{len(seeds) - 1} once each")

    # sensitivity from the offset deck
    fields = own_fields(v, nominal, MC_TEMP, MC_VDD)
    deltas = (-DELTA, 0.0, DELTA)
    fields["DELTAS"] = " ".join(f"{d:g}" for d in deltas)
    recs, _, secs_s = run1(tmp_path, f"offset_{nominal}", fill(need(OFFSET_DECK).read_text(), fields),
                           lambda s: xped_records(s, "offset", ("delta", "dp", "sp")))
    assert [r["delta"] for r in recs] == pytest.approx(list(deltas), abs=1e-12)
    s = judge_sensitivity(deltas, [r["dp"] for r in recs])
    sp0 = recs[1]["sp"]
    assert sp0 < 0, f"single-ended step {sp0} V at {nominal} is not negative"
    sigma_pred = predicted_sigma(s, v.sw_w, v.sw_l)

    # the project's Monte Carlo deck, re-run with the drawn thresholds printed
    job = branch.pedestal_mc_job(Dut.of(netlist, v.name), mismatch, MC_TEMP, MC_VDD, samples, v)
    deck = with_delvto_prints(job.deck, switch_names(netlist, v.name))

    def read(out: str) -> tuple[dict[int, dict[str, float]], list[dict[str, float]]]:
        return branch.reset_mc_values(out, seeds), xped_records(out, "mm", ("seed", "dvp", "dvn"))
    (vals, dv), _, secs_mc = run1(tmp_path, f"mc_{mismatch}", deck, read)
    assert [int(r["seed"]) for r in dv] == list(seeds)
    signed = [vals[k]["vd2"] - vals[k]["vd1"] for k in seeds]
    dvth = [r["dvp"] - r["dvn"] for r in dv]

    try:
        spread = judge_spread(signed, [rep_by[k] for k in range(len(seeds))], sigma_pred)
        fit = judge_samples(dvth, signed, s, sigma_pred)
    finally:
        x = np.asarray(signed)
        print(f"{nominal}/{mismatch}: S = {s:.5g} V/V, single-ended step {sp0 * 1e3:.4f} mV "
              f"(offset run {secs_s:.1f} s); predicted sigma {sigma_pred * 1e6:.2f} uV; observed "
              f"sigma {np.std(x, ddof=1) * 1e6:.2f} uV, mean {np.mean(x) * 1e6:.2f} uV, RMS of the "
              f"reported |pedestal| {np.sqrt(np.mean(np.square(list(rep_by.values())))) * 1e6:.2f} uV "
              f"(Monte Carlo run {secs_mc:.1f} s); sigma of the drawn dVth(P) - dVth(N) "
              f"{np.std(dvth, ddof=1) * 1e3:.4f} mV, expected "
              f"{math.sqrt(2) * A_VT / math.sqrt(v.sw_w * v.sw_l) * 1e3:.4f} mV")
    print(f"{nominal}/{mismatch}: observed / predicted {spread['sigma'] / sigma_pred:.3f}; "
          f"per-sample slope {fit['slope']:.5g} against -S {-s:.5g}, RMS left "
          f"{fit['resid'] * 1e6:.2f} uV")


# ------------------------------------------------------------------ judgements on made-up figures
def pulse(vdd: float, t_rise: float = TD, t_fall: float = TA) -> tuple[Array, Array]:
    t = np.arange(0.0, TSTOP + 1e-15, 10e-12)
    phi = np.clip(np.minimum((t - t_rise) / EDGE, (t_fall + EDGE - t) / EDGE), 0.0, 1.0) * vdd
    return t, phi


def test_edge_at_the_fall_passes() -> None:
    t, phi = pulse(1.2)
    t0, t1 = judge_edge(t, phi, 1.2, TA, TB)
    assert t0 == pytest.approx(TA, abs=1e-12) and t1 == pytest.approx(TA + EDGE, abs=1e-12)


@pytest.mark.parametrize("t_vd1, t_vd2", [
    (TD, TD + EDGE + AFTER),  # measured around the rise
    (TB, TA),  # vd1 and vd2 swapped
    (TA + EDGE, TB),  # vd1 at the end of the fall, not its start
    (TA, TB - EDGE),  # 20 ns after the start of the fall, not its end
    (TA + 3 * T_TOL, TB + 3 * T_TOL),  # just off
])
def test_edge_wrong_times_fail(t_vd1: float, t_vd2: float) -> None:
    t, phi = pulse(1.2)
    with pytest.raises(CrossCheckError):
        judge_edge(t, phi, 1.2, t_vd1, t_vd2)


def test_edge_other_clock_fails() -> None:
    t, phi = pulse(1.2, t_fall=TA + 1e-9)
    with pytest.raises(CrossCheckError, match="falls at"):
        judge_edge(t, phi, 1.2, TA + 1e-9, TB + 1e-9)
    with pytest.raises(CrossCheckError, match="never reaches"):
        judge_edge(t, phi * 0.9, 1.2, TA, TB)


def test_single_inside_and_past_bands() -> None:
    own = -16.5e-3
    judge_single(own, own * (1 + 0.99 * SE_REL), [0.0, 0.99 * SYMMETRY * abs(own)])
    judge_single(own, own * (1 - 0.99 * SE_REL), [5e-15])
    for bench in (own * (1 + 1.01 * SE_REL), own * (1 - 1.01 * SE_REL), 2 * own, own / 2):
        with pytest.raises(CrossCheckError, match="differ"):
            judge_single(own, bench, [0.0])


def test_single_wrong_sense_fails() -> None:
    with pytest.raises(CrossCheckError, match="bench"):
        judge_single(-16.5e-3, 16.5e-3, [0.0])
    with pytest.raises(CrossCheckError, match="one-switch"):
        judge_single(16.5e-3, 16.5e-3, [0.0])


@pytest.mark.parametrize("peds", [[1e-15, 1.01 * SYMMETRY * 16.5e-3], [1.01 * SYMMETRY * 16.5e-3, 1e-15],
                                  [float("nan"), 0.0], [-1e-6]])
def test_single_one_pedestal_past_symmetry_fails(peds: list[float]) -> None:
    with pytest.raises(CrossCheckError, match="pedestal"):
        judge_single(-16.5e-3, -16.5e-3, peds)


def test_sensitivity() -> None:
    d = (-DELTA, 0.0, DELTA)
    s = judge_sensitivity(d, [0.026 * DELTA, 0.0, -0.026 * DELTA])
    assert s == pytest.approx(-0.026)
    with pytest.raises(CrossCheckError, match="pull"):  # wrong sense
        judge_sensitivity(d, [-0.026 * DELTA, 0.0, 0.026 * DELTA])
    with pytest.raises(CrossCheckError, match="alike"):
        judge_sensitivity(d, [0.026 * DELTA, 1e-5, -0.026 * DELTA])
    with pytest.raises(CrossCheckError, match="linear"):  # slopes 0.03 and 0.02
        judge_sensitivity(d, [0.02 * DELTA, 0.0, -0.03 * DELTA])
    judge_sensitivity(d, [0.0248 * DELTA, 0.0, -0.0272 * DELTA])  # 0.0024 apart, 9 % of S
    with pytest.raises(CrossCheckError, match="expected"):
        judge_sensitivity((DELTA, 0.0, -DELTA), [0.0, 0.0, 0.0])


def exact_normal(n: int, sigma: float, seed: int = 7) -> Array:
    """n values of zero mean and sample standard deviation exactly sigma."""
    z = np.random.default_rng(seed).standard_normal(n)
    z = (z - z.mean()) / z.std(ddof=1)
    return np.asarray(z * sigma, dtype=np.float64)


def test_predicted_sigma() -> None:
    assert predicted_sigma(-0.025, 10.0, 0.5) == pytest.approx(0.025 * math.sqrt(2) * 5.456e-3 / math.sqrt(5))


@pytest.mark.parametrize("ratio, ok", [(0.71, True), (1.39, True), (0.69, False), (1.41, False),
                                       (0.5, False), (2.0, False), (1.0, True)])
def test_spread_band(ratio: float, ok: bool) -> None:
    sp = 90e-6
    # the sample sigma sits at the ratio; the RMS of |x| is sqrt(39/40) of it (zero mean)
    x = exact_normal(40, ratio * sp)
    if ok:
        judge_spread(x, np.abs(x), sp)
    else:
        with pytest.raises(CrossCheckError, match="outside"):
            judge_spread(x, np.abs(x), sp)


def test_spread_reported_not_the_rerun_fails() -> None:
    sp = 90e-6
    x = exact_normal(40, sp)
    r = np.abs(x)
    r[17] += 2 * MATCH_ABS
    with pytest.raises(CrossCheckError, match="sample 17"):
        judge_spread(x, r, sp)
    with pytest.raises(CrossCheckError, match="against"):
        judge_spread(x, r[:-1], sp)


def test_spread_mean_off_zero_fails() -> None:
    sp = 90e-6
    x = exact_normal(40, sp) + 1.01 * MEAN_SIGMAS * sp / math.sqrt(40)
    with pytest.raises(CrossCheckError, match="mean"):
        judge_spread(x, np.abs(x), sp)
    x = exact_normal(40, sp) + 0.99 * MEAN_SIGMAS * sp / math.sqrt(40)
    judge_spread(x, np.abs(x), sp)


def test_samples_fit() -> None:
    s = -0.026
    d = exact_normal(40, 3.45e-3, seed=3)
    sp = predicted_sigma(s, 10.0, 0.5)
    noise = exact_normal(40, 0.1 * sp, seed=5)
    judge_samples(d, -s * d + noise, s, sp)
    with pytest.raises(CrossCheckError, match="slope"):  # wrong sense
        judge_samples(d, s * d, s, sp)
    with pytest.raises(CrossCheckError, match="slope"):
        judge_samples(d, -2 * s * d, s, sp)
    with pytest.raises(CrossCheckError, match="slope"):
        judge_samples(d, -(1 + 1.05 * SLOPE_REL) * s * d, s, sp)
    judge_samples(d, -(1 + 0.95 * SLOPE_REL) * s * d, s, sp)
    with pytest.raises(CrossCheckError, match="slope|RMS"):  # samples out of order
        judge_samples(d, -s * np.roll(d, 1), s, sp)
    with pytest.raises(CrossCheckError, match="RMS"):
        judge_samples(d, -s * d + noise * (1.02 * RESID_FRACTION / 0.1) / math.sqrt(39 / 40), s, sp)
    judge_samples(d, -s * d + noise * (0.98 * RESID_FRACTION / 0.1), s, sp)


def test_spice_num_and_reader() -> None:
    assert spice_num("79n") == pytest.approx(79e-9)
    assert spice_num("1.5e-9") == pytest.approx(1.5e-9)
    with pytest.raises(ValueError):
        spice_num("79x")
    good = "XPED single va=1 vb=2 step=1\nXPED end\n"
    assert xped_records(good, "single", ("va", "vb", "step")) == [{"va": 1.0, "vb": 2.0, "step": 1.0}]
    for bad in (good.replace("XPED end\n", ""), good.replace("vb=2", "vb=nan"),
                good + "Error: no such vector vpl\n", good.replace("step=1", "step=1 x=2"),
                good.replace("step=1", "step=abc"), good + "XPED end\n", "XPED end\n"):
        with pytest.raises(ValueError):
            xped_records(bad, "single", ("va", "vb", "step"))


def test_deck_edits_refuse_a_changed_deck() -> None:
    with pytest.raises(CrossCheckError):
        with_step_prints("meas tran vd1 find vd when vd=0\n")
    with pytest.raises(CrossCheckError):
        with_delvto_prints("foreach seed 1\n  tran 1n 2n\nend\n", {"SWP": "xsp", "SWN": "xsn"})
    deck, t1, t2 = with_step_prints("x\n    meas tran vd1 find vd at=79n\n    meas tran vd2 find vd at=100n\n"
                                    "    echo done\n")
    assert t1 == pytest.approx(79e-9) and t2 == pytest.approx(100e-9)
    assert deck.index("XPED bench") > deck.index("vd2") and deck.endswith("    echo done\n")
