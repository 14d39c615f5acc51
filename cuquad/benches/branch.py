"""The benches of the `branch` rows: which runs measure which row, and the figures.

Rows (the limits are in the specification's limits.toml and are not held here; this module
only measures):
  branch.settle        residual max(|V(SWP)-VCM|, |V(SWN)-VCM|) at the start of the PHI fall,
                       plates starting VCM +- 0.2 V; tt ss ff x -20 27 85 C x VDD 1.08, 1.2
  branch.settle_1v0    the same at VDD 1.0
  branch.pedestal      |change of V(SWP)-V(SWN)| from the start of the fall to 20 ns after its
                       end; tt ss ff x -20 27 85 C, VDD 1.2, nominal devices
  branch.pedestal_mc   the same per fixed-seed sample, sections ss_mm and ff_mm, 27 C, 1.08 V
  branch.ratio_mc      |C(P)/C(N) - 1| per fixed-seed sample, tt_mm, 27 C (schematic only)
  branch.cap_extracted |C/Cnom - 1| of each side, tt 27 C (extracted only)
"""

from __future__ import annotations

import math
from typing import Final, Mapping, Sequence

from cuquad.benches import decks, parse
from cuquad.benches.decks import Dut, ResetTiming, num
from cuquad.benches.runner import Job
from cuquad.benches.seeds import MC_SEEDS
from cuquad.results import Measurement
from cuquad.variant import BranchVariant

SETTLE: Final = "branch.settle"
SETTLE_1V0: Final = "branch.settle_1v0"
PEDESTAL: Final = "branch.pedestal"
PEDESTAL_MC: Final = "branch.pedestal_mc"
RATIO_MC: Final = "branch.ratio_mc"
CAP_EXTRACTED: Final = "branch.cap_extracted"

# The views each row is measured on (limits.toml, `views` of each row).
ROW_VIEWS: Final[Mapping[str, tuple[str, ...]]] = {
    SETTLE: ("schematic", "extracted"),
    SETTLE_1V0: ("schematic", "extracted"),
    PEDESTAL: ("schematic", "extracted"),
    PEDESTAL_MC: ("schematic", "extracted"),
    RATIO_MC: ("schematic",),
    CAP_EXTRACTED: ("extracted",),
}
VIEWS: Final = ("schematic", "extracted")

# Conditions (limits.toml: [corners], [mc] and the rows' conditions).
PROCESS: Final = ("tt", "ss", "ff")
TEMPS: Final = (-20.0, 27.0, 85.0)
SETTLE_VDDS: Final = (1.08, 1.2)
SETTLE_1V0_VDDS: Final = (1.0,)
PEDESTAL_VDD: Final = 1.2
MC_TEMP: Final = 27.0
MC_VDD: Final = 1.08
PEDESTAL_MC_SECTIONS: Final = ("ss_mm", "ff_mm")
RATIO_SECTION: Final = "tt_mm"
RATIO_VDD: Final = 1.2
CAP_SECTION: Final = "tt"
CAP_TEMP: Final = 27.0
CAP_VDD: Final = 1.2
MC_SAMPLES: Final = 40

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


def reset_vdds(rows: Sequence[str]) -> tuple[float, ...]:
    """The supplies a reset run needs for the rows asked for, lowest first."""
    vdds: set[float] = set()
    if SETTLE in rows:
        vdds.update(SETTLE_VDDS)
    if SETTLE_1V0 in rows:
        vdds.update(SETTLE_1V0_VDDS)
    if PEDESTAL in rows:
        vdds.add(PEDESTAL_VDD)
    return tuple(sorted(vdds))


def reset_measurements(values: Mapping[tuple[float, float], Mapping[str, float]], section: str,
                       rows: Sequence[str]) -> list[Measurement]:
    out = []
    for (t, v), r in values.items():
        res, side = settle_residual(r["vp"], r["vn"])
        if SETTLE in rows and v in SETTLE_VDDS:
            out.append(Measurement(SETTLE, section, t, v, res, note=f"side {side}"))
        if SETTLE_1V0 in rows and v in SETTLE_1V0_VDDS:
            out.append(Measurement(SETTLE_1V0, section, t, v, res, note=f"side {side}"))
        if PEDESTAL in rows and v == PEDESTAL_VDD:
            out.append(Measurement(PEDESTAL, section, t, v, pedestal(r["vd1"], r["vd2"])))
    return out


def reset_job(dut: Dut, section: str, rows: Sequence[str], variant: BranchVariant,
              temps: Sequence[float] = TEMPS, vdds: Sequence[float] | None = None,
              wrdata: str = "") -> Measure:
    vv = reset_vdds(rows) if vdds is None else tuple(vdds)
    deck = decks.reset_deck(dut, section, temps, vv, variant.vcm, STEP, TIMING, wrdata=wrdata)

    def read(output: str) -> list[Measurement]:
        return reset_measurements(reset_values(output, temps, vv), section, rows)
    return Job(f"reset_{section}", deck, read)


def pedestal_mc_job(dut: Dut, section: str, variant: BranchVariant,
                    seeds: Sequence[int] = MC_SEEDS[:MC_SAMPLES]) -> Measure:
    deck = decks.reset_mc_deck(dut, section, MC_TEMP, MC_VDD, variant.vcm, STEP, seeds, TIMING)

    def read(output: str) -> list[Measurement]:
        vals = reset_mc_values(output, seeds)
        return [Measurement(PEDESTAL_MC, section, MC_TEMP, MC_VDD, pedestal(vals[s]["vd1"], vals[s]["vd2"]),
                            sample=k, note=f"seed {s}") for k, s in enumerate(seeds)]
    return Job(f"pedestal_mc_{section}", deck, read)


def ratio_mc_job(dut: Dut, variant: BranchVariant,
                 seeds: Sequence[int] = MC_SEEDS[:MC_SAMPLES]) -> Measure:
    deck = decks.cap_mc_deck(dut, RATIO_SECTION, MC_TEMP, variant.vcm, AC_FREQ, seeds)

    def read(output: str) -> list[Measurement]:
        vals = cap_mc_values(output, seeds)
        return [Measurement(RATIO_MC, RATIO_SECTION, MC_TEMP, RATIO_VDD, ratio_error(*vals[s]), sample=k,
                            note=f"seed {s}; C(P) {vals[s][0]:.6g} F, C(N) {vals[s][1]:.6g} F")
                for k, s in enumerate(seeds)]
    return Job(f"ratio_mc_{RATIO_SECTION}", deck, read)


def cap_job(dut: Dut, variant: BranchVariant) -> Measure:
    deck = decks.cap_deck(dut, CAP_SECTION, CAP_TEMP, variant.vcm, AC_FREQ)

    def read(output: str) -> list[Measurement]:
        vals = cap_values(output)
        return [Measurement(CAP_EXTRACTED, CAP_SECTION, CAP_TEMP, CAP_VDD, cap_error(vals[s], variant.c_nominal),
                            note=s) for s in ("P", "N")]
    return Job(f"cap_{CAP_SECTION}", deck, read)


def rows_for(view: str, asked: Sequence[str] | None = None) -> tuple[str, ...]:
    """The rows to measure on a view: those asked for (each must be measured on that view),
    or every row of the view."""
    if view not in VIEWS:
        raise BenchError(f"view: {view!r} is not one of {VIEWS}")
    if asked is None:
        return tuple(r for r in ROW_VIEWS if view in ROW_VIEWS[r])
    for r in asked:
        if r not in ROW_VIEWS:
            raise BenchError(f"row {r!r} is not a branch bench row; rows: {sorted(ROW_VIEWS)}")
        if view not in ROW_VIEWS[r]:
            raise BenchError(f"row {r!r} is not measured on the {view} view (views {ROW_VIEWS[r]})")
    if not asked:
        raise BenchError("no rows asked for")
    return tuple(dict.fromkeys(asked))


def jobs(dut: Dut, view: str, rows: Sequence[str], variant: BranchVariant) -> list[Measure]:
    """The runs that measure `rows` (already checked with `rows_for`) on one netlist."""
    out: list[Measure] = []
    if reset_vdds(rows):
        out += [reset_job(dut, p, rows, variant) for p in PROCESS]
    if PEDESTAL_MC in rows:
        out += [pedestal_mc_job(dut, s, variant) for s in PEDESTAL_MC_SECTIONS]
    if RATIO_MC in rows:
        out.append(ratio_mc_job(dut, variant))
    if CAP_EXTRACTED in rows:
        out.append(cap_job(dut, variant))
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

