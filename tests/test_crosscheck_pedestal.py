"""Independent checks set against the pedestal figures of the branch benches (flow stage: real
ngspice). The decks of (a) and (b) are tests/cases/benches/pedestal_single.sp and
pedestal_offset.sp: written apart from the project's bench templates, they hold no branch
netlist, only kit switches and ideal capacitors.

(a) branch.pedestal, single-ended step and its sense. One nfet_01v8_lvt of the variant's W/L,
    source at VCM, drain on an ideal capacitor of the side's nominal capacitance, body at 0,
    gate PHI 0 -> VDD -> 0 with 1 ns edges, tt 27 C VDD 1.2. Its plate step (start of the fall
    to 20 ns after its end) is negative: the channel electrons and the gate-drain overlap pull
    the plate down as the gate falls. The project's own reset deck (made by
    cuquad.benches.branch.reset_job, with prints of V(SWP) and a waveform added to a copy) must
    show the same step on SWP within 10 % and with the same sign; the fall its measurements
    use is located in its PHI waveform (a swapped edge fails); and its differential pedestal
    (the row's figure, and the figure in the results file) must be below 1 % of the
    single-ended step: the two sides are the same circuit, so only asymmetry may remain.
(b) branch.pedestal_mc, spread. The sensitivity S = d(differential pedestal)/d(delta) of a DC
    gate offset delta on one switch (nominal devices, sections ss and ff, 27 C, VDD 1.08), and
    sigma = |S| sqrt(2) A_vt / sqrt(W L), A_vt = 5.456 mV um (the kit's
    sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt, read from the kit here), against the standard
    deviation of the signed differential pedestal of the project's Monte Carlo deck re-run
    here (sections ss_mm and ff_mm, the 40 fixed seeds), whose magnitudes must be the figures
    of the results file sample by sample.
"""

from __future__ import annotations

import math
import re
from pathlib import Path
from typing import Callable, Mapping, Sequence, TypeVar

import numpy as np
import pytest

from cuquad import pdk
from cuquad.benches import branch
from cuquad.benches.decks import Dut
from cuquad.benches.runner import Job, run_jobs
from cuquad.benches.seeds import MC_SEEDS
from cuquad.results import Measurement, ResultsFile
from cuquad.variant import BranchVariant

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "benches"
SINGLE_DECK = CASES / "pedestal_single.sp"
OFFSET_DECK = CASES / "pedestal_offset.sp"
BUILD = ROOT / "build" / "branch"
NETLISTS = {"schematic": BUILD / "branch.spice", "extracted": BUILD / "pex" / "branch.pex.spice"}
RESULTS = {"schematic": BUILD / "results" / "schematic.json",
           "extracted": BUILD / "results" / "extracted.json"}

pytestmark = pytest.mark.flow

T = TypeVar("T")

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

# Conditions
SE_AT = ("tt", 27.0, 1.2)  # (a)
MC_TEMP = 27.0  # (b)
MC_VDD = 1.08
MC_CORNERS = (("ss", "ss_mm"), ("ff", "ff_mm"))  # nominal section, mismatch section
DELTA = 5e-3  # V, gate offset of (b): about 2 sigma of one switch's threshold

A_VT = 5.456e-3  # V um, nfet_01v8_lvt threshold mismatch (shared notes, section ngspice)

# Bands (chosen from the physics before the figures were read; see each test).
SE_REL = 0.10  # (a) single-ended step, bench against the one-switch deck
SYMMETRY = 0.01  # (a) differential pedestal / |single-ended step|
SIGMA_BAND = (0.7, 1.4)  # (b) observed / predicted sigma
LINEARITY = 0.10  # (b) the two one-sided slopes agree within this fraction of S
SLOPE_REL = 0.10  # (b) per-sample fit of the pedestal on the drawn threshold difference vs -S
RESID_FRACTION = 0.2  # (b) RMS left by that prediction / predicted sigma


# ------------------------------------------------------------------ helpers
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


def fill(text: str, values: Mapping[str, str]) -> str:
    fields = set(re.findall(r"\{\{([A-Z0-9_]+)\}\}", text))
    if fields != set(values):
        raise ValueError(f"deck fields {sorted(fields)} but values for {sorted(values)}")
    return re.sub(r"\{\{([A-Z0-9_]+)\}\}", lambda m: values[m.group(1)], text)


_BAD = re.compile(r"\berror\b|\bfailed\b|\baborted\b|timestep too small|singular matrix|"
                  r"no such (vector|variable)|\bnan\b|\binf\b")


def xped_records(output: str, tag: str, keys: Sequence[str]) -> list[dict[str, float]]:
    """Every `XPED <tag> k=v ...` line, in order, with exactly `keys`; the run must be clean
    and end with `XPED end`."""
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
    def ns(t: float) -> str:
        return f"{t * 1e9:.6g}n"
    return {"LIB": str(pdk.KitFiles.of().spice_lib), "SECTION": section, "MODEL": pdk.NFET_LVT,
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


# ------------------------------------------------------------------ self-checks of the helpers
def test_spice_num_and_reader() -> None:
    assert spice_num("79n") == pytest.approx(79e-9)
    assert spice_num("1.5e-9") == pytest.approx(1.5e-9)
    with pytest.raises(ValueError):
        spice_num("79x")
    good = "XPED single va=1 vb=2 step=1\nXPED end\n"
    assert xped_records(good, "single", ("va", "vb", "step")) == [{"va": 1.0, "vb": 2.0, "step": 1.0}]
    for bad in (good.replace("XPED end\n", ""), good.replace("vb=2", "vb=nan"),
                good + "Error: no such vector vpl\n", good.replace("step=1", "step=1 x=2"),
                "XPED end\n"):
        with pytest.raises(ValueError):
            xped_records(bad, "single", ("va", "vb", "step"))


# ------------------------------------------------------------------ (a) single-ended step
def single_step(tmp_path: Path, v: BranchVariant) -> tuple[float, float]:
    section, temp, vdd = SE_AT
    deck = fill(need(SINGLE_DECK).read_text(), own_fields(v, section, temp, vdd))
    [rec], _, secs = run1(tmp_path, "single", deck,
                          lambda s: xped_records(s, "single", ("va", "vb", "step")))
    return rec["step"], secs


def fall_in(t: np.ndarray, phi: np.ndarray, vdd: float) -> tuple[float, float]:
    """Start and end of the last falling edge of PHI in a waveform."""
    high = np.nonzero(phi > vdd * (1 - 1e-4))[0]
    if high.size == 0:
        raise AssertionError("PHI never reaches VDD in the bench waveform")
    i0 = int(high[-1])
    low = np.nonzero(phi[i0:] < vdd * 1e-4)[0]
    if low.size == 0:
        raise AssertionError("PHI does not fall back to 0 in the bench waveform")
    return float(t[i0]), float(t[i0 + int(low[0])])


@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_single_ended_step_sense_and_symmetry(tmp_path: Path, view: str) -> None:
    """Bands: the bench's side is the one-switch circuit plus, on the extracted view, a few
    percent of parasitic capacitance on the plate (about 20 fF to VSS, 7 fF to the other plate,
    0.4 fF to PHI against 500 fF): 10 % holds that and fails a factor of 2. The two sides are
    alike, so the differential pedestal is what asymmetry leaves: 1 % of the step."""
    v = BranchVariant()
    section, temp, vdd = SE_AT
    netlist = need(NETLISTS[view])
    step_own, secs_own = single_step(tmp_path / "own", v)

    job = branch.reset_job(Dut.of(netlist, v.name), section, [branch.PEDESTAL], v,
                           temps=[temp], vdds=[vdd])
    deck = job.deck
    m1 = re.search(r"^\s*meas tran vd1 find vd at=(\S+)[ \t]*$", deck, re.M)
    m2 = re.search(r"^\s*meas tran vd2 find vd at=(\S+)[ \t]*$", deck, re.M)
    assert m1 and m2, "the bench deck no longer measures vd1/vd2 with 'find vd at='"
    t_vd1, t_vd2 = spice_num(m1.group(1)), spice_num(m2.group(1))
    ns = lambda t: f"{t * 1e9:.6g}n"  # noqa: E731
    added = (f"    meas tran xpa find vp at={ns(TA)}\n"
             f"    meas tran xpb find vp at={ns(TB)}\n"
             f"    let xstep = xpb - xpa\n"
             f"    echo \"XPED bench step=$&xstep\"\n"
             f"    echo \"XPED end\"\n"
             f"    set wr_singlescale\n"
             f"    wrdata xped.dat v(phi) vp vd\n")
    deck = deck[:m2.end()] + "\n" + added + deck[m2.end() + 1:]

    def read(s: str) -> tuple[float, list[Measurement]]:
        [rec] = xped_records(s, "bench", ("step",))
        return rec["step"], job.parse(s)
    (step_bench, ms), folder, secs_bench = run1(tmp_path / "bench", "bench", deck, read)
    [m] = ms
    print(f"{view}: single-ended step own deck {step_own * 1e3:.4f} mV ({secs_own:.1f} s), "
          f"bench SWP {step_bench * 1e3:.4f} mV ({secs_bench:.1f} s), "
          f"differential pedestal {m.value:.4g} V")

    # the edge the bench measures is the fall, located in its own PHI waveform
    wave = np.loadtxt(folder / "xped.dat")
    t_fall0, t_fall1 = fall_in(wave[:, 0], wave[:, 1], vdd)
    assert t_fall1 - t_fall0 == pytest.approx(EDGE, abs=25e-12)
    assert t_vd1 == pytest.approx(t_fall0, abs=25e-12), (t_vd1, t_fall0)
    assert t_vd2 == pytest.approx(t_fall1 + AFTER, abs=25e-12), (t_vd2, t_fall1)
    assert t_fall0 == pytest.approx(TA, abs=25e-12)  # both decks have the same clock

    # sense and size of the single-ended step
    assert step_own < 0, f"one-switch plate step {step_own} V is not negative"
    assert step_bench < 0, f"bench V(SWP) step {step_bench} V is not negative"
    assert step_bench == pytest.approx(step_own, rel=SE_REL), (step_bench, step_own)

    # symmetry: the row's figure (this run and the results file) against the step
    assert m.value < SYMMETRY * abs(step_own), (m.value, step_own)
    [r] = reported(view, branch.PEDESTAL, section, temp, vdd)
    assert r.value < SYMMETRY * abs(step_own), (r.value, step_own)
    assert r.value == pytest.approx(m.value, abs=1e-9), (r.value, m.value)


# ------------------------------------------------------------------ (b) Monte Carlo spread
def kit_avt() -> float:
    """sw_mm_vth0 of nfet_01v8_lvt in the kit's model parameters (V um)."""
    path = need(pdk.KitFiles.of().spice_lib.parent / "continuous" / "models_global.spice")
    m = re.search(r"sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt\s*=\s*([-+0-9.eE]+)", path.read_text())
    if not m:
        pytest.fail(f"{path}: no sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt")
    return float(m.group(1))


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
    lines = (f'  let xdvp = @m.xdut.{names["SWP"]}.m{dev}[delvto]\n'
             f'  let xdvn = @m.xdut.{names["SWN"]}.m{dev}[delvto]\n'
             '  echo "XPED mm seed=$seed dvp=$&xdvp dvn=$&xdvn"\n')
    at = re.search(r"^  destroy all\n", deck, re.M)
    end = re.search(r'^echo "CUQ end"\n', deck, re.M)
    assert at and end, "the project's Monte Carlo deck no longer has its 'destroy all' / end lines"
    out = deck[:at.start()] + lines + deck[at.start():end.start()] + 'echo "XPED end"\n' + deck[end.start():]
    return out


def sensitivity(tmp_path: Path, v: BranchVariant, section: str) -> tuple[float, float, float]:
    """S = d(dp)/d(delta) by central difference, the single-ended step at delta = 0, seconds."""
    fields = own_fields(v, section, MC_TEMP, MC_VDD)
    deltas = (-DELTA, 0.0, DELTA)
    fields["DELTAS"] = " ".join(f"{d:g}" for d in deltas)
    deck = fill(need(OFFSET_DECK).read_text(), fields)
    recs, _, secs = run1(tmp_path, f"offset_{section}", deck,
                         lambda s: xped_records(s, "offset", ("delta", "dp", "sp")))
    assert [r["delta"] for r in recs] == pytest.approx(list(deltas), abs=1e-12)
    dm, d0, dpl = (r["dp"] for r in recs)
    s = (dpl - dm) / (2 * DELTA)
    # no offset: both sides alike, no differential pedestal
    assert abs(d0) < 1e-3 * abs(s) * DELTA, (d0, s)
    # linear over +-delta: the two one-sided slopes agree
    assert abs((dpl - d0) / DELTA - (d0 - dm) / DELTA) < LINEARITY * abs(s), (dm, d0, dpl)
    return s, recs[1]["sp"], secs


@pytest.mark.parametrize("nominal, mismatch", MC_CORNERS)
def test_mc_pedestal_spread(tmp_path: Path, nominal: str, mismatch: str) -> None:
    """Band 0.7 to 1.4 of the predicted sigma, chosen before the figures were read. In the kit
    the one mismatch term of nfet_01v8_lvt is its threshold (delvto with sw_mm_vth0; the
    oxide-thickness term is commented out in the model file); the MIM mismatch of a side
    (0.47 % / sqrt(area), about 0.03 % for 4 units) moves a pedestal of some mV by a few uV.
    So the threshold estimate should be the whole spread, within the sampling error of a
    standard deviation of 40 samples (about 11 % one sigma): 0.7 and 1.4 are -2.7 and +3.5 of
    those sigmas, and a factor of 2 either way fails."""
    v = BranchVariant()
    avt = kit_avt()
    assert avt == pytest.approx(A_VT, rel=1e-6), f"kit A_vt {avt} differs from {A_VT}"
    s, sp0, secs_s = sensitivity(tmp_path, v, nominal)
    assert s < 0, f"S = {s}: a higher gate (lower threshold) on P must pull SWP down further"
    assert sp0 < 0
    sigma_pred = abs(s) * math.sqrt(2) * A_VT / math.sqrt(v.sw_w * v.sw_l)

    seeds = MC_SEEDS[:branch.MC_SAMPLES]
    assert len(seeds) == 40
    netlist = need(NETLISTS["schematic"])
    job = branch.pedestal_mc_job(Dut.of(netlist, v.name), mismatch, v, seeds)
    deck = with_delvto_prints(job.deck, switch_names(netlist, v.name))

    def read(out: str) -> tuple[dict[int, dict[str, float]], list[dict[str, float]]]:
        return branch.reset_mc_values(out, seeds), xped_records(out, "mm", ("seed", "dvp", "dvn"))
    (vals, dv), _, secs_mc = run1(tmp_path, f"mc_{mismatch}", deck, read)
    signed = np.array([vals[k]["vd2"] - vals[k]["vd1"] for k in seeds])
    assert [int(r["seed"]) for r in dv] == list(seeds)

    # the results file's figures are these pedestals' magnitudes, sample by sample
    rep = reported("schematic", branch.PEDESTAL_MC, mismatch, MC_TEMP, MC_VDD)
    assert sorted(m.sample for m in rep if m.sample is not None) == list(range(len(seeds)))
    rep_by = {m.sample: m.value for m in rep}
    assert np.allclose([rep_by[k] for k in range(len(seeds))], np.abs(signed), rtol=0, atol=1e-9)

    sigma_obs = float(np.std(signed, ddof=1))
    rms_rep = float(np.sqrt(np.mean(np.square([rep_by[k] for k in range(len(seeds))]))))
    mean = float(np.mean(signed))
    print(f"{nominal}/{mismatch}: S = {s:.5g} V/V, single-ended step {sp0 * 1e3:.4f} mV "
          f"({secs_s:.1f} s); sigma predicted {sigma_pred * 1e6:.2f} uV, observed "
          f"{sigma_obs * 1e6:.2f} uV (ratio {sigma_obs / sigma_pred:.3f}), RMS of reported "
          f"|pedestal| {rms_rep * 1e6:.2f} uV, mean {mean * 1e6:.2f} uV ({secs_mc:.1f} s)")
    lo, hi = SIGMA_BAND
    assert lo < sigma_obs / sigma_pred < hi, (sigma_obs, sigma_pred)
    assert lo < rms_rep / sigma_pred < hi, (rms_rep, sigma_pred)
    assert abs(mean) < 4 * sigma_pred / math.sqrt(len(seeds)), (mean, sigma_pred)

    # Sample by sample: the threshold difference each sample drew (delvto of the P switch less
    # that of the N switch; the corner's part is common to both and cancels) times -S is the
    # predicted signed pedestal. The fitted slope must be -S within 10 % and what the fit
    # leaves must be small against the spread: below 0.2 of the predicted sigma (the MIM
    # mismatch, about 0.04 % of a step of some mV, leaves a few uV). Chosen before the fit
    # was made.
    dvth = np.array([r["dvp"] - r["dvn"] for r in dv])
    pred = -s * dvth
    slope = float(np.dot(dvth, signed) / np.dot(dvth, dvth))
    resid = float(np.sqrt(np.mean(np.square(signed - pred))))
    dvth_sigma = float(np.std(dvth, ddof=1))
    print(f"{nominal}/{mismatch}: per-sample fit slope {slope:.5g} V/V against -S {-s:.5g}; "
          f"RMS of measured less predicted {resid * 1e6:.2f} uV; sigma of the drawn threshold "
          f"difference {dvth_sigma * 1e3:.4f} mV against {math.sqrt(2) * A_VT / math.sqrt(v.sw_w * v.sw_l) * 1e3:.4f} mV")
    assert slope == pytest.approx(-s, rel=SLOPE_REL), (slope, -s)
    assert resid < RESID_FRACTION * sigma_pred, (resid, sigma_pred)
