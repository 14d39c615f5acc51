"""The benches of the `branch` rows: which runs measure which row, and the figures.

The rows, their views and their condition grids (process x temp_c x vdd, mismatch, samples)
are read from the project's spec table (spec/cuquad.toml, a copy of the specification's); no
limit and no condition is held here. This module only measures:
  branch.settle        residual max(|V(SWP)-VCM|, |V(SWN)-VCM|) at the start of the PHI fall,
                       plates starting VCM +- 0.2 V
  branch.settle_1v0    the same (the row's grid holds VDD 1.0)
  branch.pedestal      |change of V(SWP)-V(SWN)| from the start of the fall to 20 ns after its
                       end, nominal devices
  branch.pedestal_mc   the same per fixed-seed sample, in each process corner's mismatch section
  branch.ratio_mc      |C(P)/C(N) - 1| per fixed-seed sample (an AC run: the supply of the
                       row's grid is recorded, the bench has none)
  branch.cap_extracted |C/Cnom - 1| of each side
One reset transient per library section covers every temperature and supply the reset rows
need there. A nominal row whose process corners are the specification's acceptance corners
(corners.process) is also run at the extended corners (corners.extended): their figures are
written with that corner's name, printed by the verdict and judged by no row that does not
name them.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Final, Mapping, Sequence

from cuquad.benches import decks, parse
from cuquad.benches.decks import Dut, ResetTiming, num
from cuquad.benches.runner import Job
from cuquad.benches.seeds import mc_seeds
from cuquad.results import Measurement
from cuquad.spec.table import Row, Table
from cuquad.variant import BranchVariant

SETTLE: Final = "branch.settle"
SETTLE_1V0: Final = "branch.settle_1v0"
PEDESTAL: Final = "branch.pedestal"
PEDESTAL_MC: Final = "branch.pedestal_mc"
RATIO_MC: Final = "branch.ratio_mc"
CAP_EXTRACTED: Final = "branch.cap_extracted"

# The rows each bench measures.
RESET_ROWS: Final = (SETTLE, SETTLE_1V0, PEDESTAL)
BENCH_ROWS: Final = (SETTLE, SETTLE_1V0, PEDESTAL, PEDESTAL_MC, RATIO_MC, CAP_EXTRACTED)
VIEWS: Final = ("schematic", "extracted")

# Bench settings (not limits).
STEP: Final = 0.2  # V, plates start this far either side of VCM
IC_TOLERANCE: Final = 1e-3  # V, the initial condition must hold this closely before the rise
AC_FREQ: Final = 1e6  # Hz, frequency of the capacitance benches
TIMING: Final = ResetTiming()


class BenchError(ValueError):
    """A run's output is complete but does not make a valid figure (e.g. the initial condition
    did not take, or a capacitance came out with the wrong sign)."""


# ------------------------------------------------------------------ figures
def settle_residual(vp: float, vn: float) -> tuple[float, str]:
    """The greater of |V(SWP)-VCM| and |V(SWN)-VCM|, and the side it is on."""
    return (abs(vp), "P") if abs(vp) >= abs(vn) else (abs(vn), "N")


def pedestal(vd1: float, vd2: float) -> float:
    """|change of V(SWP)-V(SWN)| from the start of the fall (vd1) to after it (vd2)."""
    return abs(vd2 - vd1)


def check_initial(vp0: float, vn0: float, step: float = STEP, tol: float = IC_TOLERANCE) -> None:
    """The plates must sit at VCM + step (P) and VCM - step (N) before the switches turn on."""
    if abs(vp0 - step) > tol or abs(vn0 + step) > tol:
        raise BenchError(f"initial condition did not hold: V(SWP)-VCM = {vp0:.6g} V, "
                         f"V(SWN)-VCM = {vn0:.6g} V before the rise, expected +-{step:g} V "
                         f"within {tol:g} V")


def positive_cap(c: float, side: str) -> float:
    """A measured plate-to-plate capacitance; zero or negative means a broken bench."""
    if not c > 0:
        raise BenchError(f"side {side}: capacitance {c:.6g} F is not positive "
                         "(wrong current sense or an open plate)")
    return c


def ratio_error(cp: float, cn: float) -> float:
    return abs(cp / cn - 1.0)


def cap_error(c: float, c_nominal: float) -> float:
    return abs(c / c_nominal - 1.0)


# ------------------------------------------------------------------ output readers
RESET_VALUES: Final = ("vp0", "vn0", "vp", "vn", "vd1", "vd2")


def reset_values(output: str, temps: Sequence[float], vdds: Sequence[float]
                 ) -> dict[tuple[float, float], dict[str, float]]:
    """Values of a reset run by (temperature, supply); the initial condition checked."""
    ids = [(num(t), num(v)) for t in temps for v in vdds]
    recs = parse.records(output, "reset", ("temp", "vdd"), ids, RESET_VALUES)
    out: dict[tuple[float, float], dict[str, float]] = {}
    for t in temps:
        for v in vdds:
            r = recs[(num(t), num(v))]
            check_initial(r["vp0"], r["vn0"])
            out[(t, v)] = r
    return out


def reset_mc_values(output: str, seeds: Sequence[int]) -> dict[int, dict[str, float]]:
    recs = parse.records(output, "reset_mc", ("seed",), [(str(s),) for s in seeds], RESET_VALUES)
    out = {}
    for s in seeds:
        r = recs[(str(s),)]
        check_initial(r["vp0"], r["vn0"])
        out[s] = r
    return out


def cap_values(output: str) -> dict[str, float]:
    """Plate-to-plate capacitance of each side ('P', 'N') of a nominal capacitance run."""
    recs = parse.records(output, "cap", ("side",), [("P",), ("N",)], ("c",))
    return {s: positive_cap(recs[(s,)]["c"], s) for s in ("P", "N")}


def cap_mc_values(output: str, seeds: Sequence[int]) -> dict[int, tuple[float, float]]:
    """(C(P), C(N)) per seed of a Monte Carlo capacitance run."""
    ids = [(str(s), side) for s in seeds for side in ("P", "N")]
    recs = parse.records(output, "cap_mc", ("seed", "side"), ids, ("c",))
    return {s: (positive_cap(recs[(str(s), "P")]["c"], "P"), positive_cap(recs[(str(s), "N")]["c"], "N"))
            for s in seeds}


# ------------------------------------------------------------------ jobs
Measure = Job[list[Measurement]]
Point = tuple[float, float]  # temperature C, supply V


@dataclass(frozen=True)
class Plan:
    """The built rows of the branch measured on one view, as the spec table gives them."""

    view: str
    rows: tuple[Row, ...]
    extended: tuple[str, ...]  # the table's extended corners
    acceptance: tuple[str, ...]  # the table's acceptance process corners
    sections: Mapping[str, str]  # process corner -> mismatch section

    def row(self, row_id: str) -> Row | None:
        for r in self.rows:
            if r.id == row_id:
                return r
        return None

    def ids(self) -> tuple[str, ...]:
        return tuple(r.id for r in self.rows)

    def corners_of(self, row: Row) -> tuple[str, ...]:
        """Library sections a nominal row is run at: its own corners, and the extended ones
        when its corners are the acceptance corners."""
        own = tuple(row.process)
        if not row.mismatch and set(own) == set(self.acceptance):
            return own + tuple(c for c in self.extended if c not in own)
        return own

    def points(self, row: Row, corner: str) -> list[Point]:
        """(temperature, supply) points of a row at a section (its own or an extended one)."""
        if corner not in self.corners_of(row):
            return []
        return [(t, v) for t in row.temp_c for v in row.vdd]


def plan_for(table: Table, view: str, asked: Sequence[str] | None = None) -> Plan:
    """The rows to measure on a view: every built binding or stretch row of the branch that
    lists the view, or those asked for (each must be such a row)."""
    if view not in VIEWS:
        raise BenchError(f"view: {view!r} is not one of {VIEWS}")
    built = [r for r in table.rows if r.cell == "branch" and r.built and r.kind in ("binding", "stretch")]
    unknown = [r.id for r in built if r.id not in BENCH_ROWS]
    if unknown:
        raise BenchError(f"rows {unknown} are built in {table.path} but have no bench here")
    on_view = [r for r in built if view in r.views]
    if asked is not None:
        if not asked:
            raise BenchError("no rows asked for")
        by_id = {r.id: r for r in built}
        for a in asked:
            if a not in by_id:
                raise BenchError(f"row {a!r} is not a built branch bench row; rows: {sorted(by_id)}")
            if view not in by_id[a].views:
                raise BenchError(f"row {a!r} is not measured on the {view} view (views {by_id[a].views})")
        on_view = [by_id[a] for a in dict.fromkeys(asked)]
    for r in on_view:
        if not r.grid():
            raise BenchError(f"row {r.id}: no condition grid in {table.path}")
        if r.mismatch and any(p not in table.corners.mismatch_sections for p in r.process):
            raise BenchError(f"row {r.id}: a process corner has no mismatch section")
    return Plan(view, tuple(on_view), tuple(table.corners.extended), tuple(table.corners.process),
                dict(table.corners.mismatch_sections))


def reset_measurements(values: Mapping[Point, Mapping[str, float]], section: str,
                       plan: Plan) -> list[Measurement]:
    """The figures of every reset row at the points of `values` that the row's grid (or its
    extended corners) holds at `section`."""
    out = []
    for rid in RESET_ROWS:
        row = plan.row(rid)
        if row is None:
            continue
        want = set(plan.points(row, section))
        for (t, v), r in values.items():
            if (t, v) not in want:
                continue
            if rid == PEDESTAL:
                out.append(Measurement(rid, section, t, v, pedestal(r["vd1"], r["vd2"])))
            else:
                res, side = settle_residual(r["vp"], r["vn"])
                out.append(Measurement(rid, section, t, v, res, note=f"side {side}"))
    return out


def reset_sections(plan: Plan) -> dict[str, tuple[tuple[float, ...], tuple[float, ...]]]:
    """Library section -> (temperatures, supplies) one reset run there must cover."""
    out: dict[str, tuple[set[float], set[float]]] = {}
    for rid in RESET_ROWS:
        row = plan.row(rid)
        if row is None:
            continue
        for c in plan.corners_of(row):
            ts, vs = out.setdefault(c, (set(), set()))
            ts.update(row.temp_c)
            vs.update(row.vdd)
    return {c: (tuple(sorted(ts)), tuple(sorted(vs))) for c, (ts, vs) in out.items()}


def reset_job(dut: Dut, section: str, plan: Plan, variant: BranchVariant,
              temps: Sequence[float], vdds: Sequence[float], wrdata: str = "") -> Measure:
    deck = decks.reset_deck(dut, section, temps, vdds, variant.vcm, STEP, TIMING, wrdata=wrdata)

    def read(output: str) -> list[Measurement]:
        return reset_measurements(reset_values(output, temps, vdds), section, plan)
    return Job(f"reset_{section}", deck, read)


def _tag(section: str, t: float, v: float) -> str:
    return f"{section}_{num(t)}C_{num(v)}V".replace("-", "m")


def pedestal_mc_job(dut: Dut, section: str, temp: float, vdd: float, samples: int,
                    variant: BranchVariant) -> Measure:
    seeds = mc_seeds(samples)
    deck = decks.reset_mc_deck(dut, section, temp, vdd, variant.vcm, STEP, seeds, TIMING)

    def read(output: str) -> list[Measurement]:
        vals = reset_mc_values(output, seeds)
        return [Measurement(PEDESTAL_MC, section, temp, vdd, pedestal(vals[s]["vd1"], vals[s]["vd2"]),
                            sample=k, note=f"seed {s}") for k, s in enumerate(seeds)]
    return Job(f"pedestal_mc_{_tag(section, temp, vdd)}", deck, read)


def ratio_mc_job(dut: Dut, section: str, temp: float, vdd: float, samples: int,
                 variant: BranchVariant) -> Measure:
    seeds = mc_seeds(samples)
    deck = decks.cap_mc_deck(dut, section, temp, variant.vcm, AC_FREQ, seeds)

    def read(output: str) -> list[Measurement]:
        vals = cap_mc_values(output, seeds)
        return [Measurement(RATIO_MC, section, temp, vdd, ratio_error(*vals[s]), sample=k,
                            note=f"seed {s}; C(P) {vals[s][0]:.6g} F, C(N) {vals[s][1]:.6g} F")
                for k, s in enumerate(seeds)]
    return Job(f"ratio_mc_{_tag(section, temp, vdd)}", deck, read)


def cap_job(dut: Dut, section: str, temp: float, vdd: float, variant: BranchVariant) -> Measure:
    deck = decks.cap_deck(dut, section, temp, variant.vcm, AC_FREQ)

    def read(output: str) -> list[Measurement]:
        vals = cap_values(output)
        return [Measurement(CAP_EXTRACTED, section, temp, vdd, cap_error(vals[s], variant.c_nominal),
                            note=s) for s in ("P", "N")]
    return Job(f"cap_{_tag(section, temp, vdd)}", deck, read)


def jobs(dut: Dut, plan: Plan, variant: BranchVariant) -> list[Measure]:
    """The runs that measure the plan's rows on one netlist, every point of each row's grid."""
    out: list[Measure] = []
    for section, (temps, vdds) in reset_sections(plan).items():
        out.append(reset_job(dut, section, plan, variant, temps, vdds))
    for rid, make in ((PEDESTAL_MC, pedestal_mc_job), (RATIO_MC, ratio_mc_job)):
        row = plan.row(rid)
        if row is None:
            continue
        if row.samples is None:
            raise BenchError(f"row {rid}: the table gives it no samples")
        for p, t, v in row.grid():
            out.append(make(dut, plan.sections[p], t, v, row.samples, variant))
    row = plan.row(CAP_EXTRACTED)
    if row is not None:
        out += [cap_job(dut, p, t, v, variant) for p, t, v in row.grid()]
    return out


# ------------------------------------------------------------------ summary
def worst(ms: Sequence[Measurement], row: str) -> Measurement:
    """The measurement of a row with the greatest figure (every branch figure is an error
    magnitude: greater is worse)."""
    mine = [m for m in ms if m.row == row]
    if not mine:
        raise BenchError(f"row {row}: no measurements")
    best = mine[0]
    for m in mine[1:]:
        if m.value > best.value:
            best = m
    return best


def summary(ms: Sequence[Measurement], rows: Sequence[str]) -> list[str]:
    lines = []
    for row in rows:
        w = worst(ms, row)
        n = sum(1 for m in ms if m.row == row)
        note = f" ({w.note})" if w.note else ""
        lines.append(f"{row:<22} {n:3d} figures, greatest {w.value:.4g} at {w.key()}{note}")
    return lines


def values_finite(ms: Sequence[Measurement]) -> None:
    for m in ms:
        if not math.isfinite(m.value):
            raise BenchError(f"{m.row} {m.key()}: figure {m.value!r} is not finite")

