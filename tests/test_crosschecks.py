"""Independent calculations set against the branch bench figures (flow stage: real ngspice).

(a) settle: the decay time constant of the plate's tail in the bench transient against
    Ron * C, Ron = 1/gds of one switch at its operating point (drain 1 mV above the source at
    VCM, gate at VDD, same corner) and C = the nominal side capacitance plus the switch's drain
    capacitance; the reported residual against 0.2 V * exp(-t / (Ron C)) in log terms; and the
    reported residual against the same transient's waveform read at the start of the fall.
(b) capacitance: the bench's AC capacitance of each side against the kit's MIM formula with
    the drawn unit sizes, on the schematic netlist and on the extracted one.
(c) Monte Carlo ratio spread: the standard deviation of C(P)/C(N) - 1 over the 40 fixed-seed
    samples against sqrt(2) * 0.47 % / sqrt(units (w + 0.15)(l + 0.15)).
"""

from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np
import pytest

from cuquad import pdk
from cuquad.benches import branch
from cuquad.benches.decks import Dut
from cuquad.benches.runner import Job, run_jobs
from cuquad.benches.seeds import MC_SEEDS
from cuquad.variant import BranchVariant

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "build" / "branch" / "branch.spice"
EXTRACTED = ROOT / "build" / "branch" / "pex" / "branch.pex.spice"

pytestmark = pytest.mark.flow


def need(path: Path) -> Path:
    if not path.is_file():
        pytest.fail(f"{path} is missing: the flow has not made it")
    return path


# ------------------------------------------------------------------ (a) settle
# ss, -20 C, 1.08 V: the slowest switch of the binding settle conditions, the one corner whose
# residual stands clear of the simulator's floor (about 1 nV from the junction gmin there).
SETTLE_AT = ("ss", -20.0, 1.08)


def test_settle_time_constant_and_residual(tmp_path: Path) -> None:
    v = BranchVariant()
    section, temp, vdd = SETTLE_AT
    dut = Dut.of(need(SCHEMATIC), v.name)
    reset = branch.reset_job(dut, section, [branch.SETTLE], v, temps=[temp], vdds=[vdd], wrdata="wave.dat")
    op = branch.switch_op_job(section, temp, vdd, v)
    r_out, = run_jobs([reset], tmp_path, 1)
    o_out, = run_jobs([op], tmp_path, 1)
    assert r_out.ok and o_out.ok, (r_out.error, o_out.error)
    assert r_out.value is not None and o_out.value is not None
    [m] = r_out.value
    sw = o_out.value

    ron = 1.0 / sw.gds
    assert ron == pytest.approx(sw.ron, rel=0.05)  # 1/gds and 1 mV / Id agree
    c = v.c_nominal + sw.cdd
    tau_pred = ron * c

    data = np.loadtxt(r_out.folder / "wave.dat")
    t, vp, vn = data[:, 0], data[:, 1], data[:, 3]
    timing = branch.TIMING
    on = (t > timing.td + timing.edge) & (t < timing.tfall)
    # small-signal tail of the P plate (it starts above VCM and decays towards it from above)
    tail = on & (vp > 1e-6) & (vp < 1e-4)
    assert tail.sum() >= 20, "too few tail points to fit"
    slope, _ = np.polyfit(t[tail], np.log(vp[tail]), 1)
    tau_sim = -1.0 / slope
    assert 0.7 < tau_sim / tau_pred < 1.3, (tau_sim, tau_pred)

    # reported residual against 0.2 V exp(-t/(Ron C)), t = the time the gate is fully high
    t_on = timing.tfall - timing.td - timing.edge
    exp_pred = t_on / tau_pred
    exp_rep = math.log(branch.STEP / m.value)
    assert 0.7 < exp_rep / exp_pred < 1.3, (exp_rep, exp_pred)

    # reported residual against the waveform at the start of the fall: the greater side
    at_p = abs(float(np.interp(timing.tfall, t, vp)))
    at_n = abs(float(np.interp(timing.tfall, t, vn)))
    assert m.value == pytest.approx(max(at_p, at_n), rel=0.02)
    assert m.note == ("side P" if at_p >= at_n else "side N")


# ------------------------------------------------------------------ (b) capacitance
def drawn_side(v: BranchVariant) -> float:
    return v.units_per_side * pdk.mim_cap(v.unit_w, v.unit_l)


def netlist_mim_sum(path: Path, top: str, bottom: str) -> float:
    """Sum of the kit formula over the MIM instances of a netlist between two nets
    (`w`/`l` or `W`/`L` parameters, `m=` multiplier)."""
    joined: list[str] = []
    for raw in path.read_text().splitlines():
        s = raw.strip()
        if s.startswith("+") and joined:
            joined[-1] += " " + s[1:]
        else:
            joined.append(s)
    total = 0.0
    for s in joined:
        words = s.split()
        if len(words) < 4 or not words[0].upper().startswith("X") or words[3] != pdk.CAP_MIM:
            continue
        if (words[1].upper(), words[2].upper()) != (top, bottom):
            continue
        params = {k.lower(): float(x) for k, x in re.findall(r"(\w+)=([-+0-9.eE]+)", s)}
        total += params.get("m", 1.0) * pdk.mim_cap(params["w"], params["l"])
    return total


def cap_run(tmp_path: Path, netlist: Path) -> dict[str, float]:
    v = BranchVariant()
    j = branch.cap_job(Dut.of(netlist, v.name), v)
    out, = run_jobs([Job("cap", j.deck, branch.cap_values)], tmp_path, 1)
    assert out.ok and out.value is not None, out.error
    return out.value


def test_schematic_capacitance_matches_formula(tmp_path: Path) -> None:
    v = BranchVariant()
    c = cap_run(tmp_path, need(SCHEMATIC))
    for side in ("P", "N"):
        assert c[side] == pytest.approx(drawn_side(v), rel=1e-3), side


def test_extracted_capacitance_matches_formula(tmp_path: Path) -> None:
    v = BranchVariant()
    pex = need(EXTRACTED)
    c = cap_run(tmp_path, pex)
    for side, top, bottom in (("P", "FRP", "SWP"), ("N", "FRN", "SWN")):
        assert c[side] == pytest.approx(drawn_side(v), rel=0.02), side
        in_netlist = netlist_mim_sum(pex, top, bottom)
        assert in_netlist > 0, f"no MIM device between {top} and {bottom} in {pex}"
        assert c[side] == pytest.approx(in_netlist, rel=0.02), side
    # the row's figure from the same output
    j = branch.cap_job(Dut.of(pex, v.name), v)
    log = (tmp_path / "cap" / "ngspice.log").read_text()
    figs = {m.note: m.value for m in j.parse(log)}
    assert figs["P"] == pytest.approx(abs(c["P"] / drawn_side(v) - 1), abs=1e-9)
    assert figs["N"] == pytest.approx(abs(c["N"] / drawn_side(v) - 1), abs=1e-9)


# ------------------------------------------------------------------ (c) Monte Carlo ratio spread
def test_mc_ratio_spread(tmp_path: Path) -> None:
    v = BranchVariant()
    seeds = MC_SEEDS[:branch.MC_SAMPLES]
    assert len(seeds) == 40
    j = branch.ratio_mc_job(Dut.of(need(SCHEMATIC), v.name), v, seeds)
    out, = run_jobs([Job("ratio", j.deck, lambda s: branch.cap_mc_values(s, seeds))], tmp_path, 1)
    assert out.ok and out.value is not None, out.error
    x = np.array([out.value[s][0] / out.value[s][1] - 1.0 for s in seeds])
    area = (v.unit_w + 0.15) * (v.unit_l + 0.15)
    sigma_pred = math.sqrt(2) * 0.0047 / math.sqrt(v.units_per_side * area)
    sigma = float(np.std(x, ddof=1))
    assert 0.6 < sigma / sigma_pred < 1.4, (sigma, sigma_pred)
    assert abs(float(np.mean(x))) < 4 * sigma_pred / math.sqrt(len(x))
    # the row's figures from the same output are |x| sample by sample
    figs = j.parse((tmp_path / "ratio" / "ngspice.log").read_text())
    assert [m.sample for m in figs] == list(range(40))
    assert np.allclose([m.value for m in figs], np.abs(x), rtol=0, atol=1e-12)
