"""The benches of the `ota` rows: which runs measure which row, and the figures.

The rows, their views and their condition grids (process x temp_c x vdd, mismatch, samples,
items) are read from the project's spec table (spec/cuquad.toml); no limit and no condition is
held here. A row the table marks not built is not run. The bench (the specification's section
Conditions, the AZI integrator bench) is one stage of the band-pass's first integrator around
the OTA (benches/ota_stage.sp), clocked by cuquad.clock at the table's clock.f_clock for the 8
periods of SEQUENCE. Periods are numbered from 0; the output steps 0.4 V down in period 3 and up
in period 5 (STEP_PERIODS). Each condition is run three times, in separate decks: the short run
(8 periods, every int window 78 ns) and one reference run per step (REF_RUNS): the same bench
with the same history, stopped at the end of the step's period, whose int window alone is ten
times longer (REFERENCE_SCALE). That is the row's definition (the specification's row
ota.settle: "against the output the same bench reaches with that phase ten times longer"). The
figures:

  ota.settle   max over the two steps of |vd(short) - vd(the step's reference)| / 0.4 at the
               end of the step's int window, vd = V(OUTP) - V(OUTN)
  ota.cm       (V(OUTP) + V(OUTN))/2 - VCM at the end of the int windows of periods 3 and 5 of
               the short run: the one of the two with the larger magnitude, signed
  ota.idd      average current drawn from VDD over period 3 of the short run (from the start of
               its az gap to the end of its int gap), the bias current included
  ota.az_current_ratio  average VDD current over period 3's az window / over its int window
  ota.dc_gain  (stretch; method 1) from the reference runs: A = |delta vd| / |delta vd_x| between
               the two steps, vd_x = V(INP) - V(INN) at the end of the long int windows of
               periods 3 and 5 (one in each step's reference run), in dB (20 log10 A)
  ota.startup  per item (the row's `items`, "ramp" and "outputs_at_vdd"): the number of clock
               periods from t = 0 until the output CM minus VCM, sampled at the end of each int
               window of a 40-period run, enters ota.cm's window (read from the table's row
               ota.cm) and stays inside it for every later period; a run that never stays
               inside gives 41, one more than simulated
  ota.mc       per fixed-seed sample k (seed MC_SEEDS[k]) in each process corner's mismatch
               section: the sample's ota.settle and ota.cm figures (note "ota.settle" /
               "ota.cm"); the verdict counts the samples meeting both rows' limits

A nominal row whose process corners are the table's acceptance corners (corners.process) is
also run at its extended corners (corners.extended), in the full form only: written with that
corner's name, printed by the verdict and judged by nothing. The short form (CI) runs the
nominal rows at the grid points whose (process, temperature) pair is in corners.ci, at every
supply of the row, and the count row on the first SHORT_SAMPLES samples of the seed list.

Every run is checked before its figures are taken: the output is read strictly
(cuquad.benches.parse), the transient must reach its stop time within STEP_BUDGET times
stop/max-step time points (a time-out counted in simulated steps), a start-up's outputs must
start where the start puts them (0 V, or VDD), the short run and each reference run
of a condition or sample must agree on V(INP) - V(INN) at the end of period 0's az window
(before they differ: the same circuit, the same sample), the reference runs must integrate
(the output at the second step at least one 0.4 V step above the first, 0.8 V nominally), and
the supply currents must flow from VDD. Any of these failing is an error of the run, never a
figure: the results file is then a failure file, for a Monte Carlo sample as for a nominal
point (a sample that does not integrate leaves ota.mc undecided, not counted).
"""

from __future__ import annotations

import json
import math
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Final, Mapping, Sequence

from cuquad import pdk
from cuquad.benches import parse
from cuquad.benches.decks import Dut, fill, num, template
from cuquad.benches.runner import Job
from cuquad.benches.seeds import mc_seeds
from cuquad.clock import REFERENCE_SCALE, Clock, Schedule
from cuquad.results import FULL, Form, Measurement
from cuquad.results import SHORT as SHORT_FORM
from cuquad.spec.table import Row, Table

CELL: Final = "ota"

SETTLE: Final = "ota.settle"
CM: Final = "ota.cm"
IDD: Final = "ota.idd"
RATIO: Final = "ota.az_current_ratio"
GAIN: Final = "ota.dc_gain"
STARTUP: Final = "ota.startup"
MC: Final = "ota.mc"

# The rows each bench measures.
AZI_ROWS: Final = (SETTLE, CM, IDD, RATIO, GAIN)
BENCH_ROWS: Final = AZI_ROWS + (STARTUP, MC)
MC_NAMED: Final = (SETTLE, CM)  # the per-sample figures the Monte Carlo bench writes
VIEWS: Final = ("schematic", "extracted")
RAMP, OUTPUTS_AT_VDD = "ramp", "outputs_at_vdd"
STARTS: Final = (RAMP, OUTPUTS_AT_VDD)
SHORT_RUN: Final = "short"  # the integrator bench's run of 8 periods, every window 78 ns
REF_A, REF_B = "ref_a", "ref_b"  # its reference runs, one per step

# The OTA's ports and the bench net each one is tied to.
BENCH_NETS: Final[Mapping[str, str]] = {
    "IBIAS": "ibias", "VDD": "vdd", "VSS": "vss", "VCM": "vcm", "AZ": "az", "INT": "int",
    "INTB": "intb", "INP": "xp", "INN": "xn", "OUTP": "outp", "OUTN": "outn",
}

# Bench settings (not limits): the specification's AZI integrator bench.
C1: Final = 0.5e-12  # F, input capacitor
CI: Final = 1.95e-12  # F, integrating capacitor
CL: Final = 2.5e-12  # F, load from each output to VCM
SW_W: Final = 40.0  # um, both switches of each side
SW_L: Final = 0.35  # um
STEP: Final = 0.4  # V, the differential output step of one integrate phase
AMPLITUDE: Final = STEP * CI / C1  # V, the az-phase input amplitude (1.56 V)
SEQUENCE: Final = (0.0, 0.0, 0.0, 1.0, -1.0, -1.0, 1.0, 0.0)  # az-phase amplitude / AMPLITUDE
STEP_PERIODS: Final = (3, 5)  # the periods whose int windows end the two steps (down, up)
# each reference run and the period whose int window it lengthens (and ends with)
REF_RUNS: Final[Mapping[str, int]] = {REF_A: STEP_PERIODS[0], REF_B: STEP_PERIODS[1]}
RUNS: Final = (SHORT_RUN, REF_A, REF_B)
POWER_PERIOD: Final = 3  # the period the supply currents are averaged over
STARTUP_PERIODS: Final = 40
RAMP_TIME: Final = 1e-6  # s, the start-up supply ramp
TSTEP: Final = 0.1e-9  # s
TMAX: Final = 0.2e-9  # s
STEP_BUDGET: Final = 4.0  # a transient may take at most this many times stop/TMAX time points
END_TOLERANCE: Final = 1e-5  # how close to its stop time a transient must end, relative
# (ngspice prints the time reached to 6 digits)
SAME_CIRCUIT: Final = 1e-6  # V, short and reference runs' V(INP)-V(INN) before they differ
IC_TOLERANCE: Final = 20e-3  # V, how closely a start-up's outputs hold their start at t = 0
# (the outputs share charge with the nodes starting at 0 V in the first step: 1.3 mV measured)
RUN_BUDGET: Final = 20e-6  # s of simulated time per run: conditions are batched up to it
SHORT_SAMPLES: Final = 8  # samples of the count row in the short form


class BenchError(ValueError):
    """A run's output is complete but does not make a valid figure, or the plan or cell file
    cannot be run."""


# ------------------------------------------------------------------ the cell file
@dataclass(frozen=True)
class OtaCell:
    """What the OTA's benches read from its cell.json: the subcircuit name, its ports, VCM and
    the bias current."""

    name: str
    ports: tuple[str, ...]
    vcm: float
    ibias: float


def read_cell(path: Path) -> OtaCell:
    """The OTA's cell.json: {"cell": "ota", "ports": [...], "variant": {"vcm": .., "ibias": ..,
    ...}}. A missing or garbled file, ports that are not the OTA's, or a missing, non-finite or
    non-positive vcm or ibias raises BenchError."""
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError as e:
        raise BenchError(f"{path}: cell file is missing (run the generator first)") from e
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise BenchError(f"{path}: not JSON ({e})") from e
    if not isinstance(data, dict) or data.get("cell") != CELL:
        raise BenchError(f"{path}: not the cell file of the {CELL!r} cell")
    ports = data.get("ports")
    if not isinstance(ports, list) or not all(isinstance(p, str) for p in ports):
        raise BenchError(f"{path}: `ports` is not a list of port names")
    if sorted(p.upper() for p in ports) != sorted(BENCH_NETS):
        raise BenchError(f"{path}: ports {ports} are not the OTA's ports {list(BENCH_NETS)}")
    variant = data.get("variant")
    if not isinstance(variant, dict):
        raise BenchError(f"{path}: no `variant` table")
    vals: dict[str, float] = {}
    for k in ("vcm", "ibias"):
        v = variant.get(k)
        if not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v) or not v > 0:
            raise BenchError(f"{path}: variant.{k} {v!r} is not a number greater than zero")
        vals[k] = float(v)
    return OtaCell(name=CELL, ports=tuple(ports), vcm=vals["vcm"], ibias=vals["ibias"])


def dut(netlist: Path, name: str = CELL) -> Dut:
    """The OTA subcircuit of a netlist file, its ports tied to the bench nets by name."""
    return Dut.of(netlist, name, BENCH_NETS)


# ------------------------------------------------------------------ figures
def settle(short: Mapping[str, float], ref_a: Mapping[str, float], ref_b: Mapping[str, float]
           ) -> tuple[float, str]:
    """max over the two steps of |vd(short) - vd(the step's reference run)| / STEP, and the
    step it is at."""
    ea = abs(short["vda"] - ref_a["vdr"]) / STEP
    eb = abs(short["vdb"] - ref_b["vdr"]) / STEP
    return (ea, f"period {STEP_PERIODS[0]}") if ea >= eb else (eb, f"period {STEP_PERIODS[1]}")


def common_mode(short: Mapping[str, float]) -> tuple[float, str]:
    """The output CM minus VCM of the two steps with the larger magnitude, signed."""
    a, b = short["cma"], short["cmb"]
    return (a, f"period {STEP_PERIODS[0]}") if abs(a) >= abs(b) else (b, f"period {STEP_PERIODS[1]}")


def supply_current(short: Mapping[str, float]) -> float:
    """The average current drawn from VDD over the power period; it must flow from VDD."""
    i = short["iper"]
    if not i > 0:
        raise BenchError(f"the average VDD current {i:.6g} A does not flow from VDD "
                         "(a wrong current sense or a dead cell)")
    return i


def az_current_ratio(short: Mapping[str, float]) -> float:
    """Average VDD current over the az window / over the int window (both from VDD)."""
    iaz, iint = short["iaz"], short["iint"]
    if not iaz > 0 or not iint > 0:
        raise BenchError(f"az-window current {iaz:.6g} A or int-window current {iint:.6g} A does "
                         "not flow from VDD")
    return iaz / iint


def dc_gain_db(ref_a: Mapping[str, float], ref_b: Mapping[str, float]) -> float:
    """20 log10(|vd_b - vd_a| / |vx_b - vx_a|) of the two steps' reference runs (method 1)."""
    dout = abs(ref_b["vdr"] - ref_a["vdr"])
    dx = abs(ref_b["vxr"] - ref_a["vxr"])
    if not dx > 0 or not dout > 0:
        raise BenchError(f"DC gain: output change {dout:.6g} V over input change {dx:.6g} V has "
                         "no finite value")
    return 20.0 * math.log10(dout / dx)


def check_steps(ref_a: Mapping[str, float], ref_b: Mapping[str, float], step: float = STEP) -> None:
    """The reference runs must integrate: the differential output at the second step must lie
    at least one step above the first (2 steps nominally, down then up). Otherwise the bench
    does not integrate and |short - reference| would mean nothing."""
    if not ref_b["vdr"] - ref_a["vdr"] >= step:
        raise BenchError(f"the reference runs did not integrate: vd = {ref_a['vdr']:.6g} V at period "
                         f"{STEP_PERIODS[0]} and {ref_b['vdr']:.6g} V at period {STEP_PERIODS[1]}, "
                         f"less than the {step:g} V step apart (nominally {2 * step:g} V, down then up)")


def check_same_circuit(short: Mapping[str, float], ref: Mapping[str, float], what: str,
                       tol: float = SAME_CIRCUIT) -> None:
    """The short and reference runs are the same circuit up to period 0's int window: their
    V(INP) - V(INN) at the end of period 0's az window must agree."""
    if not abs(short["vos"] - ref["vos"]) <= tol:
        raise BenchError(f"{what}: the short and reference runs differ before their int windows do "
                         f"(V(INP)-V(INN) {short['vos']:.6g} V and {ref['vos']:.6g} V): not the same "
                         "circuit or sample")


def startup_periods(cm: Sequence[float], lower: float, upper: float) -> int:
    """Clock periods from t = 0 until the CM samples (one at the end of each period's int
    window) enter [lower, upper] and stay inside for every later period: k + 1 when sample k
    is the first of the inside run that lasts to the end; len(cm) + 1 when the last sample is
    outside (the run never stays inside)."""
    if not cm:
        raise BenchError("start-up: no CM samples")
    if not lower < upper:
        raise BenchError(f"start-up: window {lower!r}..{upper!r} is empty")
    first = len(cm)
    for k in range(len(cm) - 1, -1, -1):
        if lower <= cm[k] <= upper:
            first = k
        else:
            break
    return first + 1


def check_transient(values: Mapping[str, float], tstop: float, where: str) -> None:
    """The transient reached its stop time within its budget of time points."""
    steps, tend = values["steps"], values["tend"]
    budget = max_steps(tstop)
    if not steps.is_integer() or steps < 2:
        raise BenchError(f"{where}: {steps!r} time points is not a count")
    if steps > budget:
        raise BenchError(f"{where}: the transient took {steps:.0f} time points, more than its budget "
                         f"of {budget} (a time-out counted in simulated steps)")
    if abs(tend - tstop) > END_TOLERANCE * tstop:
        raise BenchError(f"{where}: the transient ended at {tend:.6g} s, not at its stop time {tstop:.6g} s")


def max_steps(tstop: float) -> int:
    return int(STEP_BUDGET * tstop / TMAX)


# ------------------------------------------------------------------ output readers
AZI_VALUES: Final = ("vda", "vdb", "cma", "cmb", "vxa", "vxb", "vos", "iper", "iaz", "iint",
                     "steps", "tend")  # the short run's
REF_VALUES: Final = ("vdr", "vxr", "vos", "steps", "tend")  # a reference run's (named apart from the
# vectors vd and vx: a `meas` result takes its name)


def values_of(run: str) -> tuple[str, ...]:
    """The values a run prints: the short run's or a reference run's."""
    if run == SHORT_RUN:
        return AZI_VALUES
    if run in REF_RUNS:
        return REF_VALUES
    raise BenchError(f"run {run!r} is not one of {RUNS}")


def azi_tag(run: str, mc: bool = False) -> str:
    return f"azi{'_mc' if mc else ''}_{run}"


def azi_values(output: str, run: str, temps: Sequence[float], vdds: Sequence[float], tstop: float
               ) -> dict[tuple[float, float], dict[str, float]]:
    """Values of an integrator run (short or a reference run) by (temperature, supply)."""
    ids = [(num(t), num(v)) for t in temps for v in vdds]
    recs = parse.records(output, azi_tag(run), ("temp", "vdd"), ids, values_of(run))
    out = {}
    for t in temps:
        for v in vdds:
            r = recs[(num(t), num(v))]
            check_transient(r, tstop, f"{run} run {num(t)} C {num(v)} V")
            out[(t, v)] = r
    return out


def azi_mc_values(output: str, run: str, seeds: Sequence[int], tstop: float) -> dict[int, dict[str, float]]:
    """Values of a Monte Carlo integrator run (short or a reference run) by seed."""
    recs = parse.records(output, azi_tag(run, mc=True), ("seed",), [(str(s),) for s in seeds], values_of(run))
    out = {}
    for s in seeds:
        r = recs[(str(s),)]
        check_transient(r, tstop, f"{run} run seed {s}")
        out[s] = r
    return out


def startup_keys(periods: int) -> tuple[str, ...]:
    return tuple(f"cm{k}" for k in range(periods))


def check_start(start: str, vo0: float, vdd: float, tol: float = IC_TOLERANCE) -> None:
    """The outputs' mean at t = 0 must be the start's: 0 V for the ramp, VDD for the outputs
    started at VDD."""
    want = vdd if start == OUTPUTS_AT_VDD else 0.0
    if not abs(vo0 - want) <= tol:
        raise BenchError(f"{start} start: (V(OUTP)+V(OUTN))/2 = {vo0:.6g} V at t = 0, expected {want:g} V "
                         f"within {tol:g} V (the initial condition did not take)")


def startup_values(output: str, start: str, temps: Sequence[float], vdd: float, periods: int,
                   tstop: float) -> dict[float, list[float]]:
    """CM samples (one per period) of a start-up run by temperature; the start checked."""
    keys = startup_keys(periods)
    ids = [(start, num(t), num(vdd)) for t in temps]
    recs = parse.records(output, "startup", ("start", "temp", "vdd"), ids, keys + ("vo0", "steps", "tend"))
    out = {}
    for t in temps:
        r = recs[(start, num(t), num(vdd))]
        where = f"{start} start {num(t)} C {num(vdd)} V"
        check_transient(r, tstop, where)
        try:
            check_start(start, r["vo0"], vdd)
        except BenchError as e:
            raise BenchError(f"{where}: {e}") from e
        out[t] = [r[k] for k in keys]
    return out


# ------------------------------------------------------------------ the plan
Point = tuple[float, float]  # temperature C, supply V


@dataclass(frozen=True)
class Plan:
    """The built rows of the OTA measured on one view, as the spec table gives them, and the
    form of the run (full, or CI's short form)."""

    view: str
    rows: tuple[Row, ...]
    extended: tuple[str, ...]  # the table's extended corners
    acceptance: tuple[str, ...]  # the table's acceptance process corners
    sections: Mapping[str, str]  # process corner -> mismatch section
    ci: tuple[tuple[str, float], ...]  # the table's CI (process, temperature) pairs
    f_clock: float
    switch: str  # the bench switches' device (the table's devices.switch)
    cm_window: tuple[float, float] | None  # ota.cm's limits (the start-up's window)
    short: bool = False

    def row(self, row_id: str) -> Row | None:
        for r in self.rows:
            if r.id == row_id:
                return r
        return None

    def ids(self) -> tuple[str, ...]:
        return tuple(r.id for r in self.rows)

    @property
    def clock(self) -> Clock:
        return Clock.of(self.f_clock)

    def corners_of(self, row: Row) -> tuple[str, ...]:
        """Library sections a nominal row is run at: its own corners, and in the full form the
        extended ones when its corners are the acceptance corners."""
        own = tuple(row.process)
        if not self.short and not row.mismatch and set(own) == set(self.acceptance):
            return own + tuple(c for c in self.extended if c not in own)
        return own

    def points(self, row: Row, corner: str) -> list[Point]:
        """(temperature, supply) points of a nominal row at a section: every one in the full
        form; in the short form those whose (process, temperature) is a CI pair."""
        if corner not in self.corners_of(row):
            return []
        ci = {(p, float(t)) for p, t in self.ci}
        return [(t, v) for t in row.temp_c if not self.short or (corner, float(t)) in ci for v in row.vdd]

    def form(self) -> Form:
        """The form the results file records: the full form, or the short form with the number
        of samples the count row runs (SHORT_SAMPLES, or the row's samples if fewer)."""
        if not self.short:
            return Form(FULL)
        counts = [self.samples(r) for r in self.rows if r.is_count]
        return Form(SHORT_FORM, max(counts) if counts else SHORT_SAMPLES)

    def samples(self, row: Row) -> int:
        if row.samples is None:
            raise BenchError(f"row {row.id}: the table gives it no samples")
        return min(SHORT_SAMPLES, row.samples) if self.short else row.samples


def plan_for(table: Table, view: str, short: bool = False, asked: Sequence[str] | None = None) -> Plan:
    """The rows to measure on a view: every built binding or stretch row of the OTA that lists
    the view, or those asked for (each must be such a row). No such row is an error."""
    if view not in VIEWS:
        raise BenchError(f"view: {view!r} is not one of {VIEWS}")
    built = [r for r in table.rows if r.cell == CELL and r.built and r.kind in ("binding", "stretch")]
    unknown = [r.id for r in built if r.id not in BENCH_ROWS]
    if unknown:
        raise BenchError(f"rows {unknown} are built in {table.path} but have no bench here")
    on_view = [r for r in built if view in r.built_views]
    if asked is not None:
        if not asked:
            raise BenchError("no rows asked for")
        by_id = {r.id: r for r in built}
        for a in asked:
            if a not in by_id:
                raise BenchError(f"row {a!r} is not a built OTA bench row; rows: {sorted(by_id)}")
            if view not in by_id[a].built_views:
                raise BenchError(f"row {a!r} is not measured on the {view} view (views {by_id[a].built_views})")
        on_view = [by_id[a] for a in dict.fromkeys(asked)]
    if not on_view:
        raise BenchError(f"no built row of cell {CELL} is measured on the {view} view in {table.path}: "
                         "nothing to run")
    for r in on_view:
        if not r.grid():
            raise BenchError(f"row {r.id}: no condition grid in {table.path}")
        if r.id == MC:
            if not r.mismatch:
                raise BenchError(f"row {r.id}: a Monte Carlo row needs mismatch = true")
            if any(p not in table.corners.mismatch_sections for p in r.process):
                raise BenchError(f"row {r.id}: a process corner has no mismatch section")
            if r.sample_max is not None or not r.sample_rows or not set(r.sample_rows) <= set(MC_NAMED):
                raise BenchError(f"row {r.id}: the bench writes per sample the figures of {list(MC_NAMED)}; "
                                 f"the table judges its samples by {list(r.sample_rows) or 'sample_max'}")
        elif r.mismatch or r.is_count:
            raise BenchError(f"row {r.id}: the bench runs it with nominal devices; the table gives it mismatch")
        if r.id == STARTUP and set(r.items) != set(STARTS):
            raise BenchError(f"row {r.id}: items {list(r.items)} in {table.path}; the bench measures {list(STARTS)}")
        if r.id != STARTUP and r.items:
            raise BenchError(f"row {r.id}: items {list(r.items)}: the bench writes one figure per point")
    window: tuple[float, float] | None = None
    if any(r.id == STARTUP for r in on_view):
        if not table.has_row(CM):
            raise BenchError(f"{STARTUP} reads its window from row {CM}, which {table.path} lacks")
        cm_row = table.row(CM)
        if cm_row.lower is None or cm_row.upper is None:
            raise BenchError(f"{STARTUP} reads its window from row {CM}, which has no min and max")
        window = (cm_row.lower, cm_row.upper)
    return Plan(view, tuple(on_view), tuple(table.corners.extended), tuple(table.corners.process),
                dict(table.corners.mismatch_sections), tuple(table.corners.ci), table.clock.f_clock,
                table.devices.switch, window, short)


# ------------------------------------------------------------------ decks
def _t(t: float) -> str:
    """A time in a deck, in nanoseconds (0.1 ps resolution)."""
    return f"{t * 1e9:.4f}n"


def _pwl(points: Sequence[tuple[float, float]]) -> str:
    """PWL corners as deck text, eight pairs a line (continuation lines)."""
    pairs = [f"{_t(t)} {v:.6g}" for t, v in points]
    lines = [" ".join(pairs[i:i + 8]) for i in range(0, len(pairs), 8)]
    return "\n+ ".join(lines)


def stage(d: Dut, cell: OtaCell, switch: str, vdd: float, sched: Schedule, ramp: str,
          in_source: str) -> str:
    """The integrator stage (benches/ota_stage.sp) filled in."""
    return fill(template("ota_stage.sp"), {
        "VDD0": num(vdd), "RAMP": ramp, "VCM": num(cell.vcm), "IBIAS": num(cell.ibias),
        "AZ_PWL": _pwl(sched.clock_pwl("az")), "INT_PWL": _pwl(sched.clock_pwl("int")),
        "IN_SOURCE": in_source, "DUT": d.line, "C1": num(C1), "CI": num(CI), "CL": num(CL),
        "SWITCH": switch, "SW_W": num(SW_W), "SW_L": num(SW_L)})


def integrator_schedule(clock: Clock, run: str) -> Schedule:
    """The short run: the 8 periods of SEQUENCE, every window 78 ns. A reference run: the same
    periods up to and including its step's period, whose int window alone is REFERENCE_SCALE
    times longer (the same history before it), and no period after it."""
    if run == SHORT_RUN:
        return clock.schedule(len(SEQUENCE))
    if run in REF_RUNS:
        k = REF_RUNS[run]
        return clock.schedule(k + 1, REFERENCE_SCALE, only=k)
    raise BenchError(f"run {run!r} is not one of {RUNS}")


def _measures(run: str, sched: Schedule) -> tuple[str, str]:
    """The run's `meas` lines (in the .control loop) and the `name=$&name` text of its echo."""
    vos = f"meas tran vos find vx at={_t(sched[0].az.end)}"  # every run: before the runs differ
    if run == SHORT_RUN:
        pa, pb, pw = sched[STEP_PERIODS[0]], sched[STEP_PERIODS[1]], sched[POWER_PERIOD]
        lines = [f"meas tran vda find vd at={_t(pa.int.end)}", f"meas tran vdb find vd at={_t(pb.int.end)}",
                 f"meas tran cma find vc at={_t(pa.int.end)}", f"meas tran cmb find vc at={_t(pb.int.end)}",
                 f"meas tran vxa find vx at={_t(pa.int.end)}", f"meas tran vxb find vx at={_t(pb.int.end)}",
                 vos,
                 f"meas tran iper avg i(vvdd) from={_t(pw.start)} to={_t(pw.end)}",
                 f"meas tran iaz avg i(vvdd) from={_t(pw.az.start)} to={_t(pw.az.end)}",
                 f"meas tran iint avg i(vvdd) from={_t(pw.int.start)} to={_t(pw.int.end)}"]
    else:
        pk = sched[REF_RUNS[run]]
        lines = [f"meas tran vdr find vd at={_t(pk.int.end)}", f"meas tran vxr find vx at={_t(pk.int.end)}", vos]
    printed = " ".join(f"{k}=$&{k}" for k in values_of(run))
    return "\n  ".join(lines), printed


def _integrator_fields(d: Dut, section: str, cell: OtaCell, switch: str, vdd0: float,
                       sched: Schedule, run: str) -> dict[str, str]:
    inputs = sched.az_hold_pwl([a * AMPLITUDE / 2 for a in SEQUENCE[:len(sched)]])
    measure, printed = _measures(run, sched)
    return {
        "LIBRARY": pdk.library_section(section), "NETLIST": str(d.netlist),
        "STAGE": stage(d, cell, switch, vdd0, sched, "DC 1", f"PWL({_pwl(inputs)})"),
        "VCM": num(cell.vcm), "TSTEP": _t(TSTEP), "TSTOP": _t(sched.stop), "TMAX": _t(TMAX),
        "MEASURE": measure, "PRINT": printed}


def integrator_deck(d: Dut, section: str, temps: Sequence[float], vdds: Sequence[float],
                    cell: OtaCell, plan: Plan, run: str) -> tuple[str, float]:
    """The integrator bench (the short run or a reference run) at every temperature x supply of
    one section; the deck and its transient's stop time."""
    if not temps or not vdds:
        raise BenchError("integrator deck: no temperature or no supply given")
    sched = integrator_schedule(plan.clock, run)
    values = _integrator_fields(d, section, cell, plan.switch, vdds[0], sched, run) | {
        "TAG": azi_tag(run), "TEMPS": " ".join(num(t) for t in temps),
        "VDDS": " ".join(num(v) for v in vdds)}
    return fill(template("ota_integrator.sp"), values), sched.stop


def integrator_mc_deck(d: Dut, section: str, temp: float, vdd: float, seeds: Sequence[int],
                       cell: OtaCell, plan: Plan, run: str) -> tuple[str, float]:
    """The integrator bench (the short run or a reference run) per fixed-seed sample at one
    temperature and supply of a mismatch section; the deck and its transient's stop time."""
    if not seeds:
        raise BenchError("integrator mc deck: no seeds given")
    sched = integrator_schedule(plan.clock, run)
    values = _integrator_fields(d, section, cell, plan.switch, vdd, sched, run) | {
        "TAG": azi_tag(run, mc=True), "TEMP": num(temp), "SEEDS": " ".join(str(s) for s in seeds)}
    return fill(template("ota_integrator_mc.sp"), values), sched.stop


def startup_deck(d: Dut, section: str, temps: Sequence[float], vdd: float, start: str,
                 cell: OtaCell, plan: Plan, periods: int = STARTUP_PERIODS) -> tuple[str, float]:
    """The start-up bench (one start) at every temperature of one section and one supply; the
    deck and its transient's stop time."""
    if not temps:
        raise BenchError("start-up deck: no temperature given")
    if start not in STARTS:
        raise BenchError(f"start {start!r} is not one of {STARTS}")
    sched = plan.clock.schedule(periods)
    if start == RAMP:
        ramp = f"PWL(0 0 {_t(RAMP_TIME)} 1)"
        ic = "* every node starts at 0 V, as every source does"
    else:
        # the outputs at VDD; the nodes the sources drive at their values (the supply is on),
        # so that no capacitor starts charged to a step a source makes at t = 0
        ramp = "DC 1"
        on = {"vset": vdd, "ramp": 1.0, "vsup": vdd, "vdd": vdd, "vcm": cell.vcm, "ip": cell.vcm,
              "in": cell.vcm, "intb": vdd}
        ic = ".ic " + " ".join(f"v({n})={num(x)}" for n, x in {"outp": vdd, "outn": vdd, **on}.items())
    keys = startup_keys(periods)
    measure = "\n".join(f"  meas tran {k} find vc at={_t(p.int.end)}" for k, p in zip(keys, sched.periods))
    values = {
        "LIBRARY": pdk.library_section(section), "NETLIST": str(d.netlist),
        "STAGE": stage(d, cell, plan.switch, vdd, sched, ramp, "DC 0"), "IC": ic,
        "TEMPS": " ".join(num(t) for t in temps), "VDD": num(vdd), "START": start,
        "TSTEP": _t(TSTEP), "TSTOP": _t(sched.stop), "TMAX": _t(TMAX), "MEASURE": measure,
        "PRINT": " ".join(f"{k}=$&{k}" for k in keys)}
    return fill(template("ota_startup.sp"), values), sched.stop


# ------------------------------------------------------------------ jobs
@dataclass(frozen=True)
class Key:
    """One record of a run: the bench (`short`, `ref_a`, `ref_b`, or a start), the library section, the
    temperature and supply, and the seed of a mismatch sample (None for nominal devices)."""

    bench: str
    section: str
    temp: float
    vdd: float
    seed: int | None = None


Found = dict[Key, dict[str, float]]
StartupFound = dict[Key, list[float]]


@dataclass(frozen=True)
class Records:
    """What one run gives: integrator records, or start-up CM sequences."""

    azi: Found
    startup: StartupFound


Measure = Job[Records]


@dataclass(frozen=True)
class RunSpec:
    """A job and the conditions it runs (for progress lines), and its simulated time."""

    job: Measure
    what: str
    simulated: float


def _tag(*parts: str) -> str:
    return "_".join(parts).replace("-", "m")


def _cond(temps: Sequence[float], vdds: Sequence[float]) -> str:
    return f"{','.join(num(t) for t in temps)} C x {','.join(num(v) for v in vdds)} V"


def batches(temps: Sequence[float], vdds: Sequence[float], per_run: int
            ) -> list[tuple[tuple[float, ...], tuple[float, ...]]]:
    """Split the cross temps x vdds into runs of at most `per_run` points, each a cross."""
    per_run = max(1, per_run)
    if len(vdds) >= per_run:
        return [((t,), tuple(vdds[i:i + per_run])) for t in temps for i in range(0, len(vdds), per_run)]
    k = per_run // len(vdds)
    return [(tuple(temps[i:i + k]), tuple(vdds)) for i in range(0, len(temps), k)]


def _crosses(points: set[Point]) -> list[tuple[tuple[float, ...], tuple[float, ...]]]:
    """The points as crosses temps x vdds: temperatures with the same supplies share one."""
    by_temp: dict[float, set[float]] = {}
    for t, v in points:
        by_temp.setdefault(t, set()).add(v)
    groups: dict[tuple[float, ...], list[float]] = {}
    for t in sorted(by_temp):
        groups.setdefault(tuple(sorted(by_temp[t])), []).append(t)
    return [(tuple(ts), vs) for vs, ts in groups.items()]


def _per_run(tstop: float) -> int:
    return max(1, int(RUN_BUDGET / tstop))


def azi_sections(plan: Plan) -> dict[str, set[Point]]:
    """Library section -> the (temperature, supply) points the integrator runs must cover
    there for the plan's nominal rows."""
    out: dict[str, set[Point]] = {}
    for rid in AZI_ROWS:
        row = plan.row(rid)
        if row is None:
            continue
        for c in plan.corners_of(row):
            out.setdefault(c, set()).update(plan.points(row, c))
    return {c: p for c, p in out.items() if p}


def azi_job(d: Dut, section: str, temps: Sequence[float], vdds: Sequence[float], cell: OtaCell,
            plan: Plan, run: str) -> RunSpec:
    deck, tstop = integrator_deck(d, section, temps, vdds, cell, plan, run)

    def read(output: str) -> Records:
        vals = azi_values(output, run, temps, vdds, tstop)
        return Records({Key(run, section, t, v): r for (t, v), r in vals.items()}, {})
    name = _tag("azi", run, section, *(f"{num(t)}C" for t in temps), *(f"{num(v)}V" for v in vdds))
    return RunSpec(Job(name, deck, read), f"integrator {run} {section} {_cond(temps, vdds)}",
                   tstop * len(temps) * len(vdds))


def azi_mc_job(d: Dut, section: str, temp: float, vdd: float, seeds: Sequence[int], cell: OtaCell,
               plan: Plan, run: str) -> RunSpec:
    deck, tstop = integrator_mc_deck(d, section, temp, vdd, seeds, cell, plan, run)

    def read(output: str) -> Records:
        vals = azi_mc_values(output, run, seeds, tstop)
        return Records({Key(run, section, temp, vdd, s): r for s, r in vals.items()}, {})
    name = _tag("mc", run, section, f"{num(temp)}C", f"{num(vdd)}V", f"seeds{seeds[0]}to{seeds[-1]}")
    return RunSpec(Job(name, deck, read),
                   f"integrator {run} {section} {_cond([temp], [vdd])} seeds {seeds[0]}..{seeds[-1]}",
                   tstop * len(seeds))


def startup_job(d: Dut, section: str, temps: Sequence[float], vdd: float, start: str, cell: OtaCell,
                plan: Plan) -> RunSpec:
    deck, tstop = startup_deck(d, section, temps, vdd, start, cell, plan)

    def read(output: str) -> Records:
        vals = startup_values(output, start, temps, vdd, STARTUP_PERIODS, tstop)
        return Records({}, {Key(start, section, t, vdd): cm for t, cm in vals.items()})
    name = _tag("startup", start, section, *(f"{num(t)}C" for t in temps), f"{num(vdd)}V")
    return RunSpec(Job(name, deck, read), f"start-up {start} {section} {_cond(temps, [vdd])}",
                   tstop * len(temps))


def run_specs(d: Dut, plan: Plan, cell: OtaCell) -> list[RunSpec]:
    """The runs that measure the plan's rows, longest first (so the workers finish together)."""
    out: list[RunSpec] = []
    for run in RUNS:
        per = _per_run(integrator_schedule(plan.clock, run).stop)
        for section, points in azi_sections(plan).items():
            for temps, vdds in _crosses(points):
                for ts, vs in batches(temps, vdds, per):
                    out.append(azi_job(d, section, ts, vs, cell, plan, run))
    row = plan.row(STARTUP)
    if row is not None:
        per = _per_run(plan.clock.schedule(STARTUP_PERIODS).stop)
        for c in plan.corners_of(row):
            pts = plan.points(row, c)
            for v in row.vdd:
                temps = tuple(t for t in row.temp_c if (t, v) in pts)
                for start in STARTS:
                    for i in range(0, len(temps), per):
                        out.append(startup_job(d, c, temps[i:i + per], v, start, cell, plan))
    row = plan.row(MC)
    if row is not None:
        seeds = mc_seeds(plan.samples(row))
        for run in RUNS:
            per = _per_run(integrator_schedule(plan.clock, run).stop)
            for p, t, v in row.grid():
                for i in range(0, len(seeds), per):
                    out.append(azi_mc_job(d, plan.sections[p], t, v, seeds[i:i + per], cell, plan, run))
    out.sort(key=lambda s: -s.simulated)
    return out


# ------------------------------------------------------------------ figures of the plan
def merge(records: Sequence[Records]) -> Records:
    """The records of every run together; a record found twice is an error."""
    azi: Found = {}
    startup: StartupFound = {}
    for r in records:
        for k, v in r.azi.items():
            if k in azi:
                raise BenchError(f"record {k} found twice")
            azi[k] = v
        for k, cm in r.startup.items():
            if k in startup:
                raise BenchError(f"record {k} found twice")
            startup[k] = cm
    return Records(azi, startup)


def _runs(found: Found, section: str, t: float, v: float, seed: int | None = None
          ) -> tuple[dict[str, float], dict[str, float], dict[str, float]]:
    """The short run's and the two reference runs' records of one condition or sample,
    checked: the same circuit before they differ, and the reference runs integrate."""
    keys = [Key(run, section, t, v, seed) for run in RUNS]
    missing = [k for k in keys if k not in found]
    if missing:
        raise BenchError(f"no record for {missing}")
    s, ra, rb = (found[k] for k in keys)
    where = f"{section} {num(t)} C {num(v)} V" + ("" if seed is None else f" seed {seed}")
    check_same_circuit(s, ra, f"{where} ({REF_A})")
    check_same_circuit(s, rb, f"{where} ({REF_B})")
    try:
        check_steps(ra, rb)
    except BenchError as e:
        raise BenchError(f"{where}: {e}") from e
    return s, ra, rb


def measurements(plan: Plan, recs: Records,
                 note: Callable[[str], None] = lambda line: None) -> list[Measurement]:
    """Every figure of the plan's rows from the runs' records. `note` receives a line for each
    start-up that never stays inside its window."""
    out: list[Measurement] = []
    for rid in AZI_ROWS:
        row = plan.row(rid)
        if row is None:
            continue
        for c in plan.corners_of(row):
            for t, v in plan.points(row, c):
                s, ra, rb = _runs(recs.azi, c, t, v)
                if rid == SETTLE:
                    x, where = settle(s, ra, rb)
                    out.append(Measurement(rid, c, t, v, x, note=where))
                elif rid == CM:
                    x, where = common_mode(s)
                    out.append(Measurement(rid, c, t, v, x, note=where))
                elif rid == IDD:
                    out.append(Measurement(rid, c, t, v, supply_current(s)))
                elif rid == RATIO:
                    out.append(Measurement(rid, c, t, v, az_current_ratio(s)))
                else:
                    out.append(Measurement(rid, c, t, v, dc_gain_db(ra, rb)))
    row = plan.row(STARTUP)
    if row is not None:
        assert plan.cm_window is not None
        lo, hi = plan.cm_window
        for c in plan.corners_of(row):
            for t, v in plan.points(row, c):
                for item in row.items:
                    k = Key(item, c, t, v)
                    if k not in recs.startup:
                        raise BenchError(f"no start-up record for {k}")
                    cm = recs.startup[k]
                    n = startup_periods(cm, lo, hi)
                    if n > len(cm):
                        note(f"{STARTUP} {c} {num(t)}C {num(v)}V [{item}]: the output CM never stays "
                             f"inside {lo:g}..{hi:g} V in {len(cm)} periods (last {cm[-1]:.4g} V): "
                             f"figure {n}")
                    out.append(Measurement(STARTUP, c, t, v, float(n), note=item))
    row = plan.row(MC)
    if row is not None:
        seeds = mc_seeds(plan.samples(row))
        for p, t, v in row.grid():
            sec = plan.sections[p]
            for i, seed in enumerate(seeds):
                s, ra, rb = _runs(recs.azi, sec, t, v, seed)
                for named in row.sample_rows:
                    x = settle(s, ra, rb)[0] if named == SETTLE else common_mode(s)[0]
                    out.append(Measurement(MC, sec, t, v, x, sample=i, note=named))
    for m in out:
        if not math.isfinite(m.value):
            raise BenchError(f"{m.row} {m.key()}: figure {m.value!r} is not finite")
    return out


def summary(ms: Sequence[Measurement], rows: Sequence[str]) -> list[str]:
    """One line per row: how many figures, the least and the greatest and where."""
    lines = []
    for row in rows:
        mine = [m for m in ms if m.row == row]
        if not mine:
            lines.append(f"{row:<22} no figures")
            continue
        lo = min(mine, key=lambda m: m.value)
        hi = max(mine, key=lambda m: m.value)
        lines.append(f"{row:<22} {len(mine):3d} figures, least {lo.value:.4g} at {lo.key()} [{lo.note}], "
                     f"greatest {hi.value:.4g} at {hi.key()} [{hi.note}]")
    return lines
