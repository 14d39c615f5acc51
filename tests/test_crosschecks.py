"""Independent calculations set against the branch bench figures.

The tests marked `flow` run the real ngspice on the build tree (build/branch: branch.spice,
pex/branch.pex.spice, results/schematic.json); a missing input fails them, never skips them.
The others test the judgements of (a) on made-up figures, with no simulator.

(a) settle (rows branch.settle and branch.settle_1v0): the residual |V(plate) - VCM| at the
    end of the 78 ns reset window predicted from the switch's own current along the plate's
    trajectory. The deck tests/cases/benches/settle_sweep.sp, written apart from the project's
    bench templates (one kit switch nfet_01v8_lvt of the variant's W/L and voltage sources, no
    branch netlist), sweeps the switch at DC: drain at VCM + V, source at VCM, body at 0, gate
    at VG, over V = -0.25 .. 0.25 V and VG = 0 .. VDD (the 1 ns clock rise), and again with the
    gate at VDD on a grid refined to 10 uV steps near V = 0; same library section,
    temperature and supply as the bench. The test integrates C dV/dt = -I(V, VG(t)) (scipy's
    DOP853) from V = +0.2 V (P) and -0.2 V (N), with VG(t) the rows' clock, 0 -> VDD over
    1 .. 2 ns. I is the whole current into the drain terminal, channel and drain junction,
    so the integration settles to the same floor as the simulator. C is the variant's nominal
    side capacitance (the combined library's MIM formula, which the schematic's AC bench
    reproduces, (b)) plus the drain node's capacitance from a 1 MHz AC analysis in the same
    deck at the end-of-window point (gate at VDD, drain 0.1 mV above VCM for P, below for
    N). Why that point: most of the decay's exponent, ln(0.2 V / residual), builds up with the
    gate high and the plate within tens of mV of VCM. Why per side: the model splits the
    channel's charge by which terminal acts as drain, and the plate is the drain on the P
    side and the source on the N side (this test prints 19.3 fF and 11.1 fF at ss -20 C
    1.08 V). Why by AC and not the BSIM4 instance's cdd, capbd and cgdo: when the drain is
    below the source the instance swaps its terminals and those then describe the other
    terminal; the AC current at the drain node has no such trap. The greater plate is the
    predicted figure and its side; it is set against the figure and side of the project's
    reset deck (made by cuquad.benches.branch.reset_job, re-run here with its waveform
    written) and against the results file's figure, and each plate's signed value against
    the re-run's. The band and why it is what it is: SETTLE_BAND below.
(b) capacitance: the bench's AC capacitance of each side against the kit's MIM formula with
    the drawn unit sizes, on the schematic netlist and on the extracted one.
(c) Monte Carlo ratio spread: the standard deviation of C(P)/C(N) - 1 over the 40 fixed-seed
    samples against sqrt(2) * 0.47 % / sqrt(units (w + 0.15)(l + 0.15)).
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Sequence

import numpy as np
import numpy.typing as npt
import pytest
from scipy.integrate import solve_ivp

from cuquad import pdk
from cuquad.benches import branch, parse
from cuquad.benches.decks import Dut
from cuquad.benches.runner import Job, run_jobs
from cuquad.benches.seeds import MC_SEEDS
from cuquad.results import Measurement, ResultsError, ResultsFile
from cuquad.spec.table import load_table
from cuquad.variant import BranchVariant

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "build" / "branch" / "branch.spice"
EXTRACTED = ROOT / "build" / "branch" / "pex" / "branch.pex.spice"


def need(path: Path) -> Path:
    if not path.is_file():
        pytest.fail(f"{path} is missing: the flow has not made it")
    return path


# ------------------------------------------------------------------ (a) settle
SWEEP_DECK = ROOT / "tests" / "cases" / "benches" / "settle_sweep.sp"
RESULTS = ROOT / "build" / "branch" / "results" / "schematic.json"

Array = npt.NDArray[np.float64]

# The reset of the settle rows as the specification defines them (not read from the bench
# code): PHI 0 -> VDD with a 1 ns rise that starts at 1 ns; the residual is |V(plate) - VCM|
# at the end of the 78 ns window that starts with the rise; the plates start 0.2 V above (P)
# and below (N) VCM.
TD = 1e-9
EDGE = 1e-9
WINDOW = 78e-9
T_END = TD + WINDOW
STEP = 0.2
V_TABLE = 0.25  # V: the sweep deck's tables cover V = -0.25 .. 0.25 V

# Where the residual stands clear of the simulator's floor (the drain junction's minimum
# conductance times the on-resistance, about 1 nV). Since VCM moved to 0.40 V, every condition
# of branch.settle reads 0.4 to 1.3 nV, the floor (CI run of 2026-12-17 14:31 UTC, commit
# 174de1b), and at the floor the plates' values are the equilibrium of one and the same
# current, the same for both plates, so no side can be told there. Two conditions of row
# branch.settle_1v0 (the same reset bench at VDD 1.0 V) stand clear of it in the same run:
# ss -20 C (204 uV) and tt -20 C (46 nV): two process corners, the second 40 times the floor.
SETTLE_POINTS = (("ss", -20.0, 1.0, branch.SETTLE_1V0), ("tt", -20.0, 1.0, branch.SETTLE_1V0))

# Band of predicted / measured, for the row's figure and for each plate's signed value.
# Measured by this test (`.venv/bin/python -m pytest -s tests/test_crosschecks.py -k settle`,
# 2026-12-17, on the build of `make signoff JOBS=2` at commit a9a9381): P 0.898 at ss -20 C
# 1.08 V and 0.912 at tt 27 C 1.0 V; N 1.000 at both. The integration leaves out two things,
# both on the P plate (above VCM the plate is the switch's drain, and the switch starts
# saturated):
#  - the charge the rising gate couples into the plate (gate-drain overlap and channel): a DC
#    sweep holds none of it. At the end of the rise the bench's P plate stands 7.7 to 7.9 mV
#    above its start, the integration's 0.2 to 0.3 mV below it; that alone takes the
#    prediction to x0.79 (ss -20 C 1.08 V) and x0.81 (tt 27 C 1.0 V) of what it would be from
#    the bench's V at the end of the rise;
#  - the drain capacitance is the one at the end of the window (19.3 fF at ss -20 C); early in
#    the window, the switch saturated, the drain takes less of the channel's charge, so the
#    integration slews slower than the bench there. The rest of the window alone (the
#    integration restarted from the bench's V(P) at the end of the rise) comes out x1.13 and
#    x1.12 of the bench, in that sense.
# 0.75 .. 1.33 holds either of them alone at its measured size, without relying on their
# cancelling; a factor of 2 from the measured ratios (0.45 to 0.50, 1.80 to 2.0) falls outside,
# and so does the other plate's value taken for the figure (the plates differ 21x and 186x).
SETTLE_BAND = (0.75, 1.33)
# The greater predicted plate must exceed the lesser by more than the band's width, or the
# side cannot be told (at the floor both plates come to the same value).
SIDES_APART = SETTLE_BAND[1] / SETTLE_BAND[0]
FIGURE_REL = 1e-5  # the results file's figure against the re-run's (both printed to 6 digits)


class CrossCheckError(AssertionError):
    """A bench figure disagrees with its independent check."""


def settle_fields(v: BranchVariant, section: str, temp: float, vdd: float) -> dict[str, str]:
    return {"LIBRARY": pdk.library_section(section), "MODEL": pdk.NFET_LVT,
            "W": f"{v.sw_w:g}", "L": f"{v.sw_l:g}", "VCM": f"{v.vcm:g}", "VDD": f"{vdd:g}",
            "TEMP": f"{temp:g}"}


def fill(text: str, values: dict[str, str]) -> str:
    fields = set(re.findall(r"\{\{([A-Z0-9_]+)\}\}", text))
    if fields != set(values):
        raise ValueError(f"deck fields {sorted(fields)} but values for {sorted(values)}")
    return re.sub(r"\{\{([A-Z0-9_]+)\}\}", lambda m: values[m.group(1)], text)


@dataclass(frozen=True)
class DrainSmallSignal:
    """The switch at the end of the window (gate at VDD), drain 0.1 mV above (P) or below
    (N) VCM: the drain node's capacitance -Im(I)/omega and conductance Re(I) at 1 MHz."""

    c: float
    g: float


def sweep_output(output: str) -> dict[str, DrainSmallSignal]:
    """The `XSET cap` lines of a sweep run, by side; the run must be clean and complete."""
    parse.check_clean(output)
    out: dict[str, DrainSmallSignal] = {}
    ends = 0
    for i, line in enumerate(output.splitlines(), 1):
        words = line.split()
        if not words or words[0] != "XSET":
            continue
        if words[1:] == ["end"]:
            ends += 1
            continue
        pairs = dict(w.partition("=")[::2] for w in words[2:])
        if words[1] != "cap" or sorted(pairs) != ["c", "g", "v"] or len(pairs) != len(words) - 2:
            raise ValueError(f"line {i}: unexpected line {line.strip()!r}")
        vals = {k: float(x) for k, x in pairs.items()}
        if not all(math.isfinite(x) for x in vals.values()):
            raise ValueError(f"line {i}: a value is not finite: {line.strip()!r}")
        side = "P" if vals["v"] > 0 else "N"
        if side in out:
            raise ValueError(f"line {i}: side {side} printed twice")
        if not (vals["c"] > 0 and vals["g"] > 0):
            raise ValueError(f"line {i}: capacitance and conductance must be positive")
        out[side] = DrainSmallSignal(c=vals["c"], g=vals["g"])
    if ends != 1:
        raise ValueError(f"'XSET end' appears {ends} times; expected once")
    if sorted(out) != ["N", "P"]:
        raise ValueError(f"sides printed: {sorted(out)}; expected N and P")
    return out


def read_table(path: Path) -> tuple[Array, Array, Array]:
    """(V, VG, i(vd)) columns of a sweep deck's data file."""
    try:
        lines = need(path).read_text().splitlines()
    except OSError as e:
        raise CrossCheckError(f"{path}: {e}") from e
    if not lines or lines[0].split() != ["v-sweep", "v(g)", "i(vd)"]:
        raise CrossCheckError(f"{path}: header {lines[:1]}, expected v-sweep v(g) i(vd)")
    data = np.loadtxt(path, skiprows=1, dtype=np.float64, ndmin=2)
    if data.shape[1] != 3 or data.shape[0] < 3 or not np.all(np.isfinite(data)):
        raise CrossCheckError(f"{path}: {data.shape} table, or a value that is not finite")
    return data[:, 0], data[:, 1], data[:, 2]


@dataclass(frozen=True)
class SwitchTables:
    """i(vd) of the sweep deck (minus the current into the switch's drain) over the plate's
    V = V(drain) - VCM: `i2d[k, j]` at gate vg[k], V v[j] (the rise), and `i_on` at V `v_on`
    with the gate at VDD (the rest of the window, on a grid refined towards V = 0)."""

    vdd: float
    v: Array
    vg: Array
    i2d: Array
    v_on: Array
    i_on: Array

    def current(self, v: float, vg: float) -> float:
        """i(vd) at (V, VG): linear in V (on the fine table once the gate is at VDD),
        bilinear with VG during the rise."""
        if not abs(v) <= V_TABLE:
            raise CrossCheckError(f"V = {v:.6g} V is outside the swept +-{V_TABLE} V")
        if vg >= self.vdd:
            return float(np.interp(v, self.v_on, self.i_on))
        k = int(np.searchsorted(self.vg, vg, side="right")) - 1
        k = min(max(k, 0), self.vg.size - 2)
        w = (vg - float(self.vg[k])) / float(self.vg[k + 1] - self.vg[k])
        lo = float(np.interp(v, self.v, self.i2d[k]))
        hi = float(np.interp(v, self.v, self.i2d[k + 1]))
        return (1.0 - w) * lo + w * hi


def switch_tables(folder: Path, vdd: float) -> SwitchTables:
    """The sweep run's tables, checked: the 2-D sweep is whole blocks of one VG each, VG from 0
    to VDD, V over +-V_TABLE; the gate-high tables are at VDD."""
    v, vg, cur = read_table(folder / "sweep2d.dat")
    starts = np.nonzero(np.concatenate(([True], np.abs(np.diff(vg)) > 1e-9)))[0]
    n = int(starts[1]) if starts.size > 1 else vg.size
    if vg.size % n or starts.size != vg.size // n:
        raise CrossCheckError(f"sweep2d: {vg.size} rows are not whole blocks of {n} V points")
    grid_v = v[:n]
    grid_vg = vg[::n]
    if not (np.allclose(v.reshape(-1, n), grid_v, rtol=0, atol=1e-9)
            and np.allclose(vg.reshape(-1, n), grid_vg[:, None], rtol=0, atol=1e-9)):
        raise CrossCheckError("sweep2d: V or VG differs between blocks")
    if not (np.all(np.diff(grid_v) > 0) and np.all(np.diff(grid_vg) > 0)):
        raise CrossCheckError("sweep2d: V or VG does not ascend")
    if abs(grid_vg[0]) > 1e-9 or abs(grid_vg[-1] - vdd) > 1e-9:
        raise CrossCheckError(f"sweep2d: VG from {grid_vg[0]:g} to {grid_vg[-1]:g} V, not 0 to {vdd:g} V")
    if grid_v[0] > -V_TABLE + 1e-9 or grid_v[-1] < V_TABLE - 1e-9:
        raise CrossCheckError(f"sweep2d: V from {grid_v[0]:g} to {grid_v[-1]:g} V, not +-{V_TABLE} V")
    on_v: list[Array] = []
    on_i: list[Array] = []
    for name in ("tail_c.dat", "tail_m.dat", "tail_f.dat"):
        tv, tg, ti = read_table(folder / name)
        if not np.allclose(tg, vdd, rtol=0, atol=1e-9):
            raise CrossCheckError(f"{name}: the gate is not at VDD = {vdd:g} V")
        on_v.append(tv)
        on_i.append(ti)
    av, ai = np.concatenate(on_v), np.concatenate(on_i)
    order = np.argsort(av, kind="stable")
    av, ai = av[order], ai[order]
    keep = np.concatenate(([True], np.diff(av) > 1e-9))  # a V in two tables: the first one's
    av, ai = av[keep], ai[keep]
    if av[0] > -V_TABLE + 1e-9 or av[-1] < V_TABLE - 1e-9 or np.min(np.diff(av)) > 1.01e-5:
        raise CrossCheckError("gate-high tables do not cover +-V_TABLE down to 10 uV steps")
    return SwitchTables(vdd=vdd, v=grid_v, vg=grid_vg, i2d=cur.reshape(-1, n), v_on=av, i_on=ai)


def gate(t: float, vdd: float) -> float:
    """PHI of the settle rows: 0 before TD, a linear rise over EDGE, then VDD."""
    return vdd * min(max((t - TD) / EDGE, 0.0), 1.0)


def integrate(tables: SwitchTables, c: float, v0: float, t0: float = 0.0,
              t_at: Sequence[float] = ()) -> tuple[float, list[float]]:
    """V(plate) - VCM at T_END from C dV/dt = i(vd)(V, VG(t)) (i(vd) is minus the current into
    the drain), starting at v0 at time t0; also V at the times `t_at` (each after t0). The
    window is cut at the corners of PHI, TD and TD + EDGE."""
    cuts = [x for x in (TD, TD + EDGE) if x > t0] + [T_END]
    y = v0
    start = t0
    at: dict[float, float] = {}
    for stop in cuts:
        def rhs(t: float, s: Array) -> list[float]:
            return [tables.current(float(s[0]), gate(t, tables.vdd)) / c]
        # steps of at most 20 ps through the rise, where VG moves
        sol = solve_ivp(rhs, (start, stop), [y], method="DOP853", rtol=1e-10, atol=1e-16,
                        max_step=EDGE / 50 if stop <= TD + EDGE else math.inf, dense_output=True)
        if not sol.success:
            raise CrossCheckError(f"integration from {start:g} s to {stop:g} s failed: {sol.message}")
        for ta in t_at:
            if start <= ta <= stop:
                at[ta] = float(sol.sol(ta)[0])
        y = float(sol.y[0, -1])
        start = stop
    return y, [at[ta] for ta in t_at]


def judge_settle(pred_p: float, pred_n: float, value: float, side: str) -> float:
    """A reported figure and side against the integration: the figure is the greater of
    |V(P)| and |V(N)|, and its side, each plate predicted; the two predictions must stand
    apart (or no side can be told), the reported side must be the predicted one and
    predicted / reported must lie inside SETTLE_BAND. Returns the ratio."""
    big, small, pside = ((abs(pred_p), abs(pred_n), "P") if abs(pred_p) >= abs(pred_n)
                         else (abs(pred_n), abs(pred_p), "N"))
    if not (math.isfinite(big) and math.isfinite(small) and big > SIDES_APART * small):
        raise CrossCheckError(f"predicted plates {pred_p:.6g} V (P) and {pred_n:.6g} V (N) are "
                              f"not {SIDES_APART:.2f}x apart: the side cannot be told")
    if not (math.isfinite(value) and value > 0):
        raise CrossCheckError(f"reported figure {value!r} is not a positive number")
    if side != pside:
        raise CrossCheckError(f"reported side {side!r}, predicted side {pside} ({big:.6g} V "
                              f"against {small:.6g} V)")
    ratio = big / value
    lo, hi = SETTLE_BAND
    if not lo < ratio < hi:
        raise CrossCheckError(f"predicted {big:.6g} V / reported {value:.6g} V = {ratio:.3f}, "
                              f"outside {lo}..{hi}")
    return ratio


def judge_plates(pred_p: float, pred_n: float, vp: float, vn: float) -> tuple[float, float]:
    """Each plate's signed V - VCM at the end of the window, predicted against the bench's:
    the same sign and the ratio inside SETTLE_BAND. Returns the two ratios (P, N)."""
    out = []
    lo, hi = SETTLE_BAND
    for name, pred, meas in (("P", pred_p, vp), ("N", pred_n, vn)):
        r = pred / meas if meas != 0 else math.inf
        if not (math.isfinite(r) and lo < r < hi):
            raise CrossCheckError(f"plate {name}: predicted {pred:.6g} V against the bench's "
                                  f"{meas:.6g} V (ratio {r:.3f}), outside {lo}..{hi}")
        out.append(r)
    return out[0], out[1]


def note_side(note: str) -> str:
    """The side a settle figure's note names ('side P' or 'side N')."""
    m = re.fullmatch(r"side ([PN])", note)
    if not m:
        raise CrossCheckError(f"settle figure note {note!r} names no side")
    return m.group(1)


def checked(read: Callable[[str], object]) -> Callable[[str], str]:
    """A run's output reader that keeps the text once `read` has accepted it."""
    def keep(output: str) -> str:
        read(output)
        return output
    return keep


def reported(row: str, corner: str, temp: float, vdd: float) -> Measurement:
    try:
        rf = ResultsFile.read(need(RESULTS))
    except ResultsError as e:
        pytest.fail(str(e))
    ms = [m for m in rf.measurements
          if m.row == row and m.corner == corner and m.temp == temp and m.vdd == vdd]
    if len(ms) != 1:
        pytest.fail(f"{RESULTS}: {len(ms)} figures of {row} at {corner} {temp:g} C {vdd:g} V; expected one")
    return ms[0]


@pytest.mark.flow
@pytest.mark.parametrize("section, temp, vdd, row", SETTLE_POINTS)
def test_settle_residual_from_the_switch_trajectory(tmp_path: Path, section: str, temp: float,
                                                     vdd: float, row: str) -> None:
    v = BranchVariant()
    rep = reported(row, section, temp, vdd)

    deck = fill(need(SWEEP_DECK).read_text(), settle_fields(v, section, temp, vdd))
    dut = Dut.of(need(SCHEMATIC), v.name)
    plan = branch.plan_for(load_table(), "schematic", [row])
    job = branch.reset_job(dut, section, plan, v, temps=[temp], vdds=[vdd], wrdata="wave.dat")
    # the two runs side by side, each in its own folder; each output is read (and so checked)
    # in the run, then again below
    sw, b = run_jobs([Job("sweep", deck, checked(sweep_output)), Job(job.name, job.deck, checked(job.parse))],
                     tmp_path, 2)
    for o in (sw, b):
        if not o.ok or o.value is None:
            pytest.fail(f"{o.name}: {o.error}")
    assert sw.value is not None and b.value is not None
    small = sweep_output(sw.value)
    tables = switch_tables(sw.folder, vdd)
    [m] = job.parse(b.value)
    vals = branch.reset_values(b.value, [temp], [vdd])[(temp, vdd)]
    wave = np.loadtxt(need(b.folder / "wave.dat"), dtype=np.float64)
    t = wave[:, 0]
    bench = {"P": wave[:, 1], "N": wave[:, 3]}

    times = (TD + EDGE, 10e-9, 30e-9)
    pred: dict[str, float] = {}
    for side, v0 in (("P", STEP), ("N", -STEP)):
        c = v.c_nominal + small[side].c
        end, at = integrate(tables, c, v0, t_at=times)
        b_at = [float(np.interp(x, t, bench[side])) for x in times]
        # the rest of the window alone: restarted from the bench's V at the end of the rise
        rest, _ = integrate(tables, c, b_at[0], t0=TD + EDGE)
        b_end = float(np.interp(T_END, t, bench[side]))
        pred[side] = end
        print(f"{section} {temp:g} C {vdd:g} V plate {side}: C = {v.c_nominal * 1e15:.2f} + "
              f"{small[side].c * 1e15:.3f} fF, g = {small[side].g * 1e6:.2f} uS; V - VCM at "
              f"{', '.join(f'{x * 1e9:g}' for x in times)} ns: integrated "
              f"{', '.join(f'{x:.5g}' for x in at)} V, bench {', '.join(f'{x:.5g}' for x in b_at)} V; "
              f"at {T_END * 1e9:g} ns integrated {end:.5g} V, bench {b_end:.5g} V (ratio "
              f"{end / b_end:.3f}); restarted at the end of the rise from the bench's V: "
              f"{rest:.5g} V (ratio {rest / b_end:.3f})")

    r_run = judge_settle(pred["P"], pred["N"], m.value, note_side(m.note))
    r_file = judge_settle(pred["P"], pred["N"], rep.value, note_side(rep.note))
    r_plates = judge_plates(pred["P"], pred["N"], vals["vp"], vals["vn"])
    assert rep.value == pytest.approx(m.value, rel=FIGURE_REL), (rep.value, m.value)
    # the bench reads the figure at the end of the window and takes the greater plate
    at_p = abs(float(np.interp(T_END, t, bench["P"])))
    at_n = abs(float(np.interp(T_END, t, bench["N"])))
    assert m.value == pytest.approx(max(at_p, at_n), rel=1e-3), (m.value, at_p, at_n)
    assert note_side(m.note) == ("P" if at_p >= at_n else "N")
    print(f"{section} {temp:g} C {vdd:g} V: predicted / reported {r_run:.3f} (this run, "
          f"{m.value:.6g} V {m.note}), {r_file:.3f} (results file, {rep.value:.6g} V {rep.note}); "
          f"plates P {r_plates[0]:.3f}, N {r_plates[1]:.3f}; sweep {sw.seconds:.1f} s, "
          f"reset {b.seconds:.1f} s")


# ------------------------------------------------------------------ (a) on made-up figures
# Predictions and figures shaped like ss -20 C 1.08 V: P 88.4 nV, N -4.13 nV; bench 98.5 nV.
PRED_P, PRED_N, REP = 8.84e-8, -4.13e-9, 9.85e-8


def test_settle_judge_accepts_the_measured_agreement() -> None:
    assert judge_settle(PRED_P, PRED_N, REP, "P") == pytest.approx(PRED_P / REP)
    assert judge_plates(PRED_P, PRED_N, REP, -4.13e-9) == pytest.approx((PRED_P / REP, 1.0))
    # a side N figure when N is the greater
    judge_settle(-PRED_N, -PRED_P, REP, "N")


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_settle_judge_rejects_a_factor_of_two(factor: float) -> None:
    for rep in (REP * factor, PRED_P * factor):
        with pytest.raises(CrossCheckError, match="outside"):
            judge_settle(PRED_P, PRED_N, rep, "P")
        with pytest.raises(CrossCheckError, match="outside"):
            judge_plates(PRED_P, PRED_N, rep, -4.13e-9)
    with pytest.raises(CrossCheckError, match="outside"):
        judge_plates(PRED_P, PRED_N, REP, -4.13e-9 * factor)


def test_settle_judge_rejects_a_swapped_side() -> None:
    with pytest.raises(CrossCheckError, match="side"):
        judge_settle(PRED_P, PRED_N, REP, "N")
    with pytest.raises(CrossCheckError, match="side"):
        judge_settle(PRED_N, PRED_P, REP, "P")
    # the plates' values exchanged, or a plate's sign flipped
    with pytest.raises(CrossCheckError, match="plate P"):
        judge_plates(PRED_P, PRED_N, -4.13e-9, REP)
    with pytest.raises(CrossCheckError, match="plate N"):
        judge_plates(PRED_P, PRED_N, REP, 4.13e-9)


def test_settle_judge_rejects_min_for_max() -> None:
    with pytest.raises(CrossCheckError):
        judge_settle(PRED_P, PRED_N, 4.13e-9, "N")
    with pytest.raises(CrossCheckError, match="outside"):
        judge_settle(PRED_P, PRED_N, 4.13e-9, "P")


@pytest.mark.parametrize("value", [0.0, -REP, float("nan"), float("inf")])
def test_settle_judge_rejects_a_broken_figure(value: float) -> None:
    with pytest.raises(CrossCheckError):
        judge_settle(PRED_P, PRED_N, value, "P")


def test_settle_judge_needs_the_plates_apart() -> None:
    # both plates at the simulator's floor: no side can be told, whatever the figure
    with pytest.raises(CrossCheckError, match="apart"):
        judge_settle(-1.716e-9, -1.716e-9, 1.716e-9, "P")
    with pytest.raises(CrossCheckError, match="apart"):
        judge_settle(1.0e-9, -0.6e-9, 1.0e-9, "P")


def test_settle_note_side() -> None:
    assert note_side("side P") == "P" and note_side("side N") == "N"
    for bad in ("", "P", "side X", "side PN"):
        with pytest.raises(CrossCheckError):
            note_side(bad)


def test_settle_integration_of_a_resistor() -> None:
    """The integrator on a made-up linear switch: i(vd) = -V/R once the gate is high and
    -V/R * VG/VDD during the rise gives V0 exp(-(T_END - TD - EDGE/2) / (R C))."""
    vdd, r, c = 1.0, 8e3, 0.5e-12
    v = np.linspace(-V_TABLE, V_TABLE, 501)
    vg = np.linspace(0.0, vdd, 11)
    fine = np.linspace(-V_TABLE, V_TABLE, 50001)
    tables = SwitchTables(vdd=vdd, v=v, vg=vg, i2d=-np.outer(vg / vdd, v) / r, v_on=fine, i_on=-fine / r)
    end, [mid] = integrate(tables, c, 0.2, t_at=[30e-9])
    assert end == pytest.approx(0.2 * math.exp(-(T_END - TD - EDGE / 2) / (r * c)), rel=1e-4)
    assert mid == pytest.approx(0.2 * math.exp(-(30e-9 - TD - EDGE / 2) / (r * c)), rel=1e-4)
    with pytest.raises(CrossCheckError, match="outside"):
        integrate(tables, c, 0.3)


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
    j = branch.cap_job(Dut.of(netlist, v.name), "tt", 27.0, 1.2, v)
    out, = run_jobs([Job("cap", j.deck, branch.cap_values)], tmp_path, 1)
    assert out.ok and out.value is not None, out.error
    return out.value


@pytest.mark.flow
def test_schematic_capacitance_matches_formula(tmp_path: Path) -> None:
    v = BranchVariant()
    c = cap_run(tmp_path, need(SCHEMATIC))
    for side in ("P", "N"):
        assert c[side] == pytest.approx(drawn_side(v), rel=1e-3), side


@pytest.mark.flow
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
    j = branch.cap_job(Dut.of(pex, v.name), "tt", 27.0, 1.2, v)
    log = (tmp_path / "cap" / "ngspice.log").read_text()
    figs = {m.note: m.value for m in j.parse(log)}
    assert figs["P"] == pytest.approx(abs(c["P"] / drawn_side(v) - 1), abs=1e-9)
    assert figs["N"] == pytest.approx(abs(c["N"] / drawn_side(v) - 1), abs=1e-9)


# ------------------------------------------------------------------ (c) Monte Carlo ratio spread
@pytest.mark.flow
def test_mc_ratio_spread(tmp_path: Path) -> None:
    v = BranchVariant()
    samples = load_table().row(branch.RATIO_MC).samples
    assert samples == 40
    seeds = MC_SEEDS[:samples]
    j = branch.ratio_mc_job(Dut.of(need(SCHEMATIC), v.name), "tt_mm", 27.0, 1.2, samples, v)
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
