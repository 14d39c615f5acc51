"""The verdict on the band-pass biquad's rows (cuquad.spec.verdict), from synthetic results files.

The table is a copy of spec/cuquad.toml as it is (the biquad and its rows built from the
schematic only: no layout, so DRC, LVS, PEX and ABUT are NOT BUILT), in the test's folder; the
results are expanded from tests/cases/verdict/bandpass_pass.toml (a figure of every built row)
into a temporary build folder holding made-up design files (their hashes are all that is read).
Each test moves single figures just past, onto or just inside a limit, moves two figures in both
orders, removes, repeats or garbles them, or writes the file of another view or of other inputs:

- bandpass.f0 (0.96 .. 1.04 MHz) and bandpass.q (6.5 .. 9.5) are windows, bandpass.thd (max -40
  dB) and bandpass.idd (max 500 uA) max rows, over process x temperature at 1.2 V (9 points);
- bandpass.mc counts, at ss_mm and ff_mm (27 C, 1.08 V), the samples whose f0 and Q both lie
  within those rows' windows: at least 38 of 40, or in the short form at most 2 of 8 failing;
- bandpass.az_current_ratio (stretch, max 0.40) is printed and gates nothing."""

from __future__ import annotations

import json
import math
import tomllib
from pathlib import Path
from typing import Any

import pytest

from cuquad import provenance
from cuquad.results import FULL, SHORT, Form, Measurement, ResultsError, ResultsFile, Run
from cuquad.spec import verdict as V
from cuquad.spec.table import Table, load_table

REPO = Path(__file__).resolve().parents[1]
TABLE_PATH = REPO / "spec" / "cuquad.toml"
CASE: dict[str, Any] = tomllib.loads((REPO / "tests" / "cases" / "verdict" / "bandpass_pass.toml").read_text())
RUN = Run(**CASE["run"])
BINDING: tuple[str, ...] = tuple(CASE["rows"]["binding"])
STRETCH: tuple[str, ...] = tuple(CASE["rows"]["stretch"])
ROWS = BINDING + STRETCH
K: int = CASE["short"]["samples"]
F0, Q, THD, IDD, MC, RATIO = ("bandpass.f0", "bandpass.q", "bandpass.thd", "bandpass.idd", "bandpass.mc",
                              "bandpass.az_current_ratio")
CELL = "bandpass"
# the nine condition points of the nominal rows
POINTS = [(p, t, 1.2) for p in ("tt", "ss", "ff") for t in (-20.0, 27.0, 85.0)]
SS_MM = V.at("ss_mm", 27.0, 1.08)
FF_MM = V.at("ff_mm", 27.0, 1.08)

# row, process corner (a mismatch row's is the table's process corner; the file gets its
# section), temp, vdd, sample, note
MKey = tuple[str, str, float, float, "int | None", str]
Over = dict[MKey, "float | None"]  # a figure moved (None: left out)


def bp_table(tmp: Path) -> Table:
    p = tmp / "bp_table.toml"
    p.write_text(TABLE_PATH.read_text())
    return load_table(p)


def test_the_case_holds_every_built_row_of_the_biquad() -> None:
    t = load_table(TABLE_PATH)
    built = {r.id: r for r in t.rows if r.cell == CELL and r.built and r.kind != "report"}
    assert t.row("bandpass.coefficients").built  # the report row: printed, never judged
    assert set(ROWS) == set(built)
    assert {rid for rid, r in built.items() if r.kind == "binding"} == set(BINDING)
    assert all(r.built_views == ("schematic",) for r in built.values())
    cell = next(c for c in t.cells if c.id == CELL)
    assert cell.built and cell.built_views == ("schematic",)
    # the limits the tests below are written at (read from the table: a change of the table
    # fails here first)
    assert (t.row(F0).min, t.row(F0).max) == (0.96e6, 1.04e6)
    assert (t.row(Q).min, t.row(Q).max) == (6.5, 9.5)
    assert (t.row(THD).max_db, t.row(THD).lower) == (-40.0, None)
    assert (t.row(IDD).max, t.row(IDD).lower) == (500e-6, None)
    assert (t.row(RATIO).max, t.row(RATIO).kind) == (0.40, "stretch")
    mc = t.row(MC)
    assert (mc.min, mc.samples, mc.sample_max, mc.sample_rows) == (38, 40, None, (F0, Q))
    assert mc.grid() == [("ss", 27.0, 1.08), ("ff", 27.0, 1.08)]
    assert t.row(F0).grid() == POINTS


def measurements(t: Table, form: str = FULL, over: Over | None = None, k: int = K) -> list[Measurement]:
    over = over or {}
    ci = {(p, float(temp)) for p, temp in t.corners.ci}
    ms: list[Measurement] = []
    for rid in ROWS:
        row = t.row(rid)
        for c, temp, vdd in row.grid():
            corner = t.corners.mismatch_sections[c] if row.mismatch else c
            if row.is_count:
                assert row.samples is not None
                for s in range(row.samples if form == FULL else k):
                    for named in row.sample_rows:
                        key: MKey = (rid, c, temp, vdd, s, named)
                        value = over[key] if key in over else CASE["sample"][named]
                        if value is not None:
                            ms.append(Measurement(rid, corner, temp, vdd, value, s, named))
                continue
            if form == SHORT and (c, temp) not in ci:
                continue
            key = (rid, c, temp, vdd, None, "")
            value = over[key] if key in over else CASE["value"][rid]
            if value is not None:
                ms.append(Measurement(rid, corner, temp, vdd, value))
    return ms


AUTO = Form("auto")


def make_build(tmp: Path, t: Table, form: str = FULL, over: Over | None = None,
               declared: Form | None = AUTO, extra: list[Measurement] | None = None,
               view: str = "schematic") -> Path:
    """A build of the biquad from its schematic: netlist and cell.json (no GDS, LEF or
    extraction), and results/schematic.json recording the build's inputs."""
    build = tmp / "build" / CELL
    build.mkdir(parents=True, exist_ok=True)
    for name in (f"{CELL}.spice", "cell.json"):
        (build / name).write_text(f"synthetic {name} of {CELL}\n")
    if declared is AUTO:
        declared = Form(SHORT, K) if form == SHORT else None
    rf = ResultsFile(view=view, netlist="synthetic schematic netlist", run=RUN,
                     inputs=provenance.expected("sim-schematic", build, CELL),
                     measurements=measurements(t, form, over) + (extra or []), form=declared)
    rf.write(build / "results" / "schematic.json")
    return build


def judge(t: Table, build: Path, ledger: set[tuple[str, str]] | None = None, form: str = FULL) -> V.CellVerdict:
    return V.judge_cell(t, ledger or set(), CELL, build, form=form)


def row_of(v: V.CellVerdict, row: str, view: str = "schematic") -> V.RowVerdict:
    for r in v.rows:
        if (r.row, r.view) == (row, view):
            return r
    raise AssertionError(f"{row} [{view}] not judged")


def point(r: V.RowVerdict, at: str) -> V.Point:
    return next(p for p in r.points if p.at == at)


def nominal(rid: str, pt: tuple[str, float, float], value: float | None) -> Over:
    return {(rid, *pt, None, ""): value}


def mc(corner: str, sample: int, named: str, value: float | None) -> Over:
    return {(MC, corner, 27.0, 1.08, sample, named): value}


def fail_f0(corner: str, n: int, value: float = 0.9e6) -> Over:
    """Samples 0..n-1 at a corner miss bandpass.f0 (their Q stays inside)."""
    out: Over = {}
    for s in range(n):
        out.update(mc(corner, s, F0, value))
    return out


# ---------------------------------------------------------------- the case passes whole


def test_case_passes_in_the_schematic_only(tmp_path: Path) -> None:
    t = bp_table(tmp_path)
    ledger = {(r, "schematic") for r in BINDING}
    v = judge(t, make_build(tmp_path, t), ledger)
    assert {(r.row, r.view, r.status) for r in v.rows} == (
        {(rid, "schematic", V.PASS) for rid in ROWS} | {(rid, "extracted", V.NOT_BUILT) for rid in BINDING})
    assert v.exit_status == 0 and v.failures == ()
    assert all(g.status == V.NOT_BUILT for g in v.gates.values())
    assert len(row_of(v, F0).points) == 9
    m = row_of(v, MC)
    assert [(p.at, p.count, p.samples) for p in m.points] == [(SS_MM, 40, 40), (FF_MM, 40, 40)]
    assert m.per_sample == (F0, Q)


# ---------------------------------------------------------------- windows: f0 and Q

WINDOWS = [
    (F0, math.nextafter(0.96e6, 0.0), V.FAIL), (F0, 0.96e6 - 1.0, V.FAIL), (F0, 0.96e6, V.PASS),
    (F0, 1.04e6, V.PASS), (F0, 1.04e6 + 1.0, V.FAIL), (F0, math.nextafter(1.04e6, 2e6), V.FAIL),
    (Q, math.nextafter(6.5, 0.0), V.FAIL), (Q, 6.499, V.FAIL), (Q, 6.5, V.PASS),
    (Q, 9.5, V.PASS), (Q, 9.501, V.FAIL), (Q, math.nextafter(9.5, 10.0), V.FAIL),
]


@pytest.mark.parametrize("rid, value, status", WINDOWS, ids=[f"{r}={x!r}" for r, x, _ in WINDOWS])
def test_window_row_at_and_just_past_each_end(tmp_path: Path, rid: str, value: float, status: str) -> None:
    t = bp_table(tmp_path)
    pt = ("ss", 85.0, 1.2)
    v = judge(t, make_build(tmp_path, t, over=nominal(rid, pt, value)), {(rid, "schematic")})
    r = row_of(v, rid)
    assert r.status == status
    assert r.figure == value and r.figure_at == V.at(*pt)
    assert [p.at for p in r.points if p.ok is False] == ([V.at(*pt)] if status == V.FAIL else [])
    assert v.exit_status == (1 if status == V.FAIL else 0)
    others = [x for x in v.rows if x.view == "schematic" and x.row != rid]
    assert all(x.status == V.PASS for x in others)


@pytest.mark.parametrize("pt", POINTS, ids=[V.at(*p) for p in POINTS])
@pytest.mark.parametrize("rid, low, high", [(F0, 0.9599e6, 1.0401e6), (Q, 6.49, 9.51)])
def test_window_one_corner_failing_alone_each_side(tmp_path: Path, pt: tuple[str, float, float], rid: str,
                                                   low: float, high: float) -> None:
    t = bp_table(tmp_path)
    for value, side in ((low, "below min"), (high, "above max")):
        r = row_of(judge(t, make_build(tmp_path, t, over=nominal(rid, pt, value))), rid)
        assert r.status == V.FAIL
        assert [p.at for p in r.points if p.ok is False] == [V.at(*pt)]
        assert [p.ok for p in r.points].count(True) == 8
        assert r.figure == value and r.figure_at == V.at(*pt)
        assert r.reasons == (f"{V.at(*pt)}: {value:.6g} {side} {(t.row(rid).min if side == 'below min' else t.row(rid).max):.6g}",)


A, B = ("ss", -20.0, 1.2), ("ff", 85.0, 1.2)


@pytest.mark.parametrize("order", ["ab", "ba"])
@pytest.mark.parametrize("rid, lo_val, hi_val, decides", [
    (F0, 0.965e6, 1.03e6, "least"),  # 5 kHz above min, 10 kHz below max: the least decides
    (F0, 0.97e6, 1.035e6, "greatest"),  # 10 kHz, 5 kHz: the greatest decides
    (Q, 6.6, 9.3, "least"),
    (Q, 6.8, 9.45, "greatest"),
    (F0, 0.94e6, 1.05e6, "least"),  # both outside: 20 kHz below min, 10 kHz above max
    (F0, 0.95e6, 1.06e6, "greatest"),  # both outside: 10 kHz below min, 20 kHz above max
])
def test_window_least_and_greatest_in_both_orders(tmp_path: Path, order: str, rid: str, lo_val: float,
                                                  hi_val: float, decides: str) -> None:
    t = bp_table(tmp_path)
    at_lo, at_hi = (A, B) if order == "ab" else (B, A)
    over = {**nominal(rid, at_lo, lo_val), **nominal(rid, at_hi, hi_val)}
    r = row_of(judge(t, make_build(tmp_path, t, over=over)), rid)
    assert (r.least, r.least_at) == (lo_val, V.at(*at_lo))
    assert (r.greatest, r.greatest_at) == (hi_val, V.at(*at_hi))
    assert (r.figure, r.figure_at) == ((lo_val, V.at(*at_lo)) if decides == "least" else (hi_val, V.at(*at_hi)))
    inside = t.row(rid).min <= lo_val and hi_val <= t.row(rid).max  # type: ignore[operator]
    assert r.status == (V.PASS if inside else V.FAIL)
    if not inside:
        assert sorted(p.at for p in r.points if p.ok is False) == sorted([V.at(*at_lo), V.at(*at_hi)])
        assert any("below min" in x and V.at(*at_lo) in x for x in r.reasons)
        assert any("above max" in x and V.at(*at_hi) in x for x in r.reasons)


# ---------------------------------------------------------------- max rows: THD and idd

MAXES = [
    (THD, -40.0, V.PASS), (THD, math.nextafter(-40.0, 0.0), V.FAIL), (THD, -39.99, V.FAIL), (THD, -40.01, V.PASS),
    (IDD, 500e-6, V.PASS), (IDD, math.nextafter(500e-6, 1.0), V.FAIL), (IDD, 500.1e-6, V.FAIL),
    (IDD, 499.9e-6, V.PASS),
]


@pytest.mark.parametrize("pt", POINTS, ids=[V.at(*p) for p in POINTS])
@pytest.mark.parametrize("rid, value, status", MAXES, ids=[f"{r}={x!r}" for r, x, _ in MAXES])
def test_max_row_one_corner_at_and_just_past(tmp_path: Path, pt: tuple[str, float, float], rid: str,
                                             value: float, status: str) -> None:
    t = bp_table(tmp_path)
    v = judge(t, make_build(tmp_path, t, over=nominal(rid, pt, value)), {(rid, "schematic")})
    r = row_of(v, rid)
    assert r.status == status and r.figure == value and r.figure_at == V.at(*pt)
    assert [p.at for p in r.points if p.ok is False] == ([V.at(*pt)] if status == V.FAIL else [])
    assert v.exit_status == (1 if status == V.FAIL else 0)


@pytest.mark.parametrize("order", ["ab", "ba"])
@pytest.mark.parametrize("rid, small, large", [(THD, -55.0, -42.0), (THD, -55.0, -39.0), (IDD, 200e-6, 420e-6),
                                               (IDD, 200e-6, 520e-6)])
def test_max_row_greatest_in_both_orders(tmp_path: Path, order: str, rid: str, small: float, large: float) -> None:
    t = bp_table(tmp_path)
    at_small, at_large = (A, B) if order == "ab" else (B, A)
    over = {**nominal(rid, at_small, small), **nominal(rid, at_large, large)}
    r = row_of(judge(t, make_build(tmp_path, t, over=over)), rid)
    assert (r.figure, r.figure_at) == (large, V.at(*at_large))
    assert (r.greatest, r.greatest_at) == (large, V.at(*at_large))
    assert (r.least, r.least_at) == (small, V.at(*at_small))  # below the case's other seven
    limit = t.row(rid).upper
    assert limit is not None
    assert r.status == (V.PASS if large <= limit else V.FAIL)


@pytest.mark.parametrize("value, status", [(0.40, V.PASS), (math.nextafter(0.40, 1.0), V.FAIL), (0.41, V.FAIL)])
def test_stretch_ratio_is_judged_and_gates_nothing(tmp_path: Path, value: float, status: str) -> None:
    t = bp_table(tmp_path)
    v = judge(t, make_build(tmp_path, t, over=nominal(RATIO, ("tt", 27.0, 1.2), value)),
              {(r, "schematic") for r in BINDING})
    r = row_of(v, RATIO)
    assert r.status == status and r.figure == value and r.kind == "stretch"
    assert v.exit_status == 0  # a stretch row is printed, never gates
    assert [(x.row, x.view) for x in v.rows if x.row == RATIO] == [(RATIO, "schematic")]


# ---------------------------------------------------------------- missing, garbled, other view, stale


@pytest.mark.parametrize("rid", [F0, Q, THD, IDD, RATIO])
def test_missing_condition_point_is_undecided(tmp_path: Path, rid: str) -> None:
    t = bp_table(tmp_path)
    pt = ("ff", -20.0, 1.2)
    v = judge(t, make_build(tmp_path, t, over=nominal(rid, pt, None)), {(F0, "schematic")})
    r = row_of(v, rid)
    assert r.status == V.UNDECIDED and r.figure is None and r.missing == (V.at(*pt),)
    assert v.exit_status == (1 if rid == F0 else 0)  # the ledger holds bandpass.f0 only


@pytest.mark.parametrize("m, words", [
    (Measurement(F0, "ff", -20.0, 1.2, 1.0e6), "2 figures for one point"),  # a repeated point
    (Measurement(Q, "ff", 30.0, 1.2, 8.0), "the row's grid does not hold"),  # off the grid
    (Measurement(THD, "tt", 27.0, 1.08, -50.0), "the row's grid does not hold"),  # another supply
    (Measurement(IDD, "tt", 27.0, 1.2, 250e-6, 3), "the row's grid does not hold"),  # a sample on a nominal row
    (Measurement(F0, "tt_mm", 27.0, 1.2, 1.0e6), "the row's grid does not hold"),  # a mismatch section
])
def test_figure_repeated_or_off_the_grid_is_undecided(tmp_path: Path, m: Measurement, words: str) -> None:
    t = bp_table(tmp_path)
    r = row_of(judge(t, make_build(tmp_path, t, extra=[m])), m.row)
    assert r.status == V.UNDECIDED and words in " ".join(r.reasons), r.reasons


def test_extended_corner_figure_is_printed_not_judged(tmp_path: Path) -> None:
    t = bp_table(tmp_path)
    extra = [Measurement(F0, "sf", 27.0, 1.2, 0.5e6)]  # far outside, at an extended corner
    r = row_of(judge(t, make_build(tmp_path, t, extra=extra)), F0)
    assert r.status == V.PASS and r.extended == ("sf 27C 1.2V = 500000",)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, None, "1e6", True])
@pytest.mark.parametrize("rid", [F0, IDD, MC])
def test_value_not_a_finite_number_is_refused(tmp_path: Path, rid: str, bad: Any) -> None:
    """A figure that is not a finite number: the results file is refused when read, and every
    row of its view is UNDECIDED."""
    t = bp_table(tmp_path)
    build = make_build(tmp_path, t)
    p = build / "results" / "schematic.json"
    data = json.loads(p.read_text())
    m = next(x for x in data["measurements"] if x["row"] == rid)
    m["value"] = bad
    p.write_text(json.dumps(data))
    with pytest.raises(ResultsError):
        ResultsFile.read(p)
    v = judge(t, build, {(F0, "schematic")})
    assert all(x.status == V.UNDECIDED for x in v.rows if x.view == "schematic")
    assert v.exit_status == 1


def test_results_file_missing_or_garbled_is_undecided(tmp_path: Path) -> None:
    t = bp_table(tmp_path)
    build = make_build(tmp_path, t)
    p = build / "results" / "schematic.json"
    for content in (None, "{", json.dumps({"failed": True, "error": "ngspice crashed"}), "[]"):
        if content is None:
            p.unlink()
        else:
            p.write_text(content)
        v = judge(t, build, {(Q, "schematic")})
        assert all(x.status == V.UNDECIDED for x in v.rows if x.view == "schematic"), content
        assert v.exit_status == 1


def test_results_file_of_another_view_is_undecided(tmp_path: Path) -> None:
    t = bp_table(tmp_path)
    v = judge(t, make_build(tmp_path, t, view="extracted"), {(F0, "schematic")})
    r = row_of(v, F0)
    assert r.status == V.UNDECIDED and "holds view 'extracted', not 'schematic'" in r.reasons[0]
    assert v.exit_status == 1


@pytest.mark.parametrize("changed", ["bandpass.spice", "cell.json"])
def test_results_of_stale_inputs_are_undecided(tmp_path: Path, changed: str) -> None:
    t = bp_table(tmp_path)
    build = make_build(tmp_path, t)
    (build / changed).write_text("changed after the run\n")
    v = judge(t, build, {(MC, "schematic")})
    for rid in ROWS:
        r = row_of(v, rid)
        assert r.status == V.UNDECIDED and "is stale" in r.reasons[0], r.reasons
    assert v.exit_status == 1


def test_results_made_for_another_build_are_undecided(tmp_path: Path) -> None:
    """A results file recording the inputs of another cell's build is stale here."""
    t = bp_table(tmp_path)
    build = make_build(tmp_path, t)
    other = tmp_path / "other"
    other.mkdir()
    (other / "ota.spice").write_text("an OTA\n")
    (other / "cell.json").write_text("{}\n")
    p = build / "results" / "schematic.json"
    rf = ResultsFile.read(p)
    rf.inputs = provenance.expected("sim-schematic", other, "ota")
    rf.write(p)
    r = row_of(judge(t, build), F0)
    assert r.status == V.UNDECIDED and "stale" in r.reasons[0]


# ---------------------------------------------------------------- bandpass.mc


@pytest.mark.parametrize("corner", ["ss", "ff"])
@pytest.mark.parametrize("n_fail, status", [(3, V.FAIL), (2, V.PASS), (1, V.PASS)])
def test_mc_38_passes_37_fails_at_one_corner(tmp_path: Path, corner: str, n_fail: int, status: str) -> None:
    t = bp_table(tmp_path)
    v = judge(t, make_build(tmp_path, t, over=fail_f0(corner, n_fail)), {(MC, "schematic")})
    r = row_of(v, MC)
    here, there = (SS_MM, FF_MM) if corner == "ss" else (FF_MM, SS_MM)
    assert r.status == status and v.exit_status == (1 if status == V.FAIL else 0)
    assert (r.figure, r.figure_at) == (40 - n_fail, here)
    assert point(r, here).count == 40 - n_fail and point(r, there).count == 40
    assert point(r, here).failed == tuple((s, (F0,)) for s in range(n_fail))
    if status == V.FAIL:
        assert r.reasons == (f"{here}: 37 of 40 samples meet bandpass.f0 and bandpass.q, below min 38; "
                             f"failing samples #0 (bandpass.f0), #1 (bandpass.f0), #2 (bandpass.f0)",)


def test_mc_sample_failing_on_f0_only_and_one_on_q_only(tmp_path: Path) -> None:
    t = bp_table(tmp_path)
    over = {**mc("ff", 4, F0, 1.05e6), **mc("ff", 11, Q, 6.0)}
    v = judge(t, make_build(tmp_path, t, over=over))
    r = row_of(v, MC)
    assert r.status == V.PASS and point(r, FF_MM).count == 38
    assert point(r, FF_MM).failed == ((4, (F0,)), (11, (Q,)))
    assert "failing samples: #4 (bandpass.f0), #11 (bandpass.q)" in V.format_report(v)
    over.update(mc("ff", 20, Q, 10.0))  # a third, on Q's other side
    r3 = row_of(judge(t, make_build(tmp_path, t, over=over)), MC)
    assert r3.status == V.FAIL and point(r3, FF_MM).failed == ((4, (F0,)), (11, (Q,)), (20, (Q,)))


def test_mc_sample_failing_both_rows_counts_once(tmp_path: Path) -> None:
    t = bp_table(tmp_path)
    over = {**mc("ss", 6, F0, 0.9e6), **mc("ss", 6, Q, 12.0), **mc("ss", 7, F0, 1.1e6)}
    r = row_of(judge(t, make_build(tmp_path, t, over=over)), MC)
    assert point(r, SS_MM).count == 38 and r.status == V.PASS
    assert point(r, SS_MM).failed == ((6, (F0, Q)), (7, (F0,)))


# A sample's figure of one named row at or just past one end of that row's window; two other
# samples at the same corner fail clearly, so this one decides: counted -> 38 (PASS), not -> 37.
EDGES = [
    (F0, math.nextafter(0.96e6, 0.0), False), (F0, 0.96e6, True), (F0, 1.04e6, True),
    (F0, math.nextafter(1.04e6, 2e6), False),
    (Q, math.nextafter(6.5, 0.0), False), (Q, 6.5, True), (Q, 9.5, True), (Q, math.nextafter(9.5, 10.0), False),
]


@pytest.mark.parametrize("named, value, counted", EDGES, ids=[f"{n}={x!r}" for n, x, _ in EDGES])
def test_mc_sample_at_each_end_of_its_rows(tmp_path: Path, named: str, value: float, counted: bool) -> None:
    t = bp_table(tmp_path)
    over = fail_f0("ss", 2)
    over.update(mc("ss", 30, named, value))
    r = row_of(judge(t, make_build(tmp_path, t, over=over)), MC)
    assert point(r, SS_MM).count == (38 if counted else 37)
    assert r.status == (V.PASS if counted else V.FAIL)
    assert list(point(r, SS_MM).failed) == [(0, (F0,)), (1, (F0,))] + ([] if counted else [(30, (named,))])
    assert point(r, FF_MM).count == 40


@pytest.mark.parametrize("fails", [(1, 2), (2, 1)], ids=["ss_1_ff_2", "ss_2_ff_1"])
def test_mc_least_count_in_both_orders(tmp_path: Path, fails: tuple[int, int]) -> None:
    t = bp_table(tmp_path)
    over = {**fail_f0("ss", fails[0]), **fail_f0("ff", fails[1])}
    r = row_of(judge(t, make_build(tmp_path, t, over=over)), MC)
    least_at, greatest_at = (FF_MM, SS_MM) if fails[1] > fails[0] else (SS_MM, FF_MM)
    assert (r.figure, r.figure_at) == (38, least_at)
    assert (r.least, r.least_at, r.greatest, r.greatest_at) == (38, least_at, 39, greatest_at)
    assert r.status == V.PASS


@pytest.mark.parametrize("damage, words", [
    ("q_missing", "1 of 40 samples lack a figure (#5: bandpass.q)"),
    ("sample_missing", "1 of 40 samples lack a figure (#5: bandpass.f0, bandpass.q)"),
    ("q_repeated", "samples [5] appear more than once"),
    ("other_row", "figures of ['bandpass.idd'], not among the rows each sample must meet"),
    ("no_index", "figure(s) with no sample index"),
    ("index_40", "sample indices [40] outside 0..39"),
    ("process_corner", "the row's grid does not hold"),  # `ss`, not its mismatch section `ss_mm`
])
def test_mc_figures_missing_repeated_or_unknown_are_undecided(tmp_path: Path, damage: str, words: str) -> None:
    t = bp_table(tmp_path)
    over: Over = {}
    extra: list[Measurement] = []
    if damage == "q_missing":
        over = mc("ss", 5, Q, None)
    elif damage == "sample_missing":
        over = {**mc("ss", 5, Q, None), **mc("ss", 5, F0, None)}
    elif damage == "q_repeated":
        extra = [Measurement(MC, "ss_mm", 27.0, 1.08, 8.0, 5, Q)]
    elif damage == "other_row":
        extra = [Measurement(MC, "ss_mm", 27.0, 1.08, 250e-6, 5, IDD)]
    elif damage == "no_index":
        extra = [Measurement(MC, "ss_mm", 27.0, 1.08, 8.0, None, Q)]
    elif damage == "index_40":
        extra = [Measurement(MC, "ss_mm", 27.0, 1.08, 8.0, 40, Q)]
    else:
        extra = [Measurement(MC, "ss", 27.0, 1.08, 8.0, 5, Q)]
    v = judge(t, make_build(tmp_path, t, over=over, extra=extra), {(MC, "schematic")})
    r = row_of(v, MC)
    assert r.status == V.UNDECIDED and r.figure is None
    assert words in " ".join(r.reasons), r.reasons
    assert v.exit_status == 1


# ---------------------------------------------------------------- the short form


def test_short_form_case_passes(tmp_path: Path) -> None:
    t = bp_table(tmp_path)
    v = judge(t, make_build(tmp_path, t, SHORT), {(F0, "schematic")}, form=SHORT)
    assert all(r.status == V.PASS for r in v.rows if r.view == "schematic"), [(r.row, r.reasons) for r in v.rows]
    assert v.exit_status == 0 and v.form == SHORT
    assert [p.at for p in row_of(v, F0).points] == [V.at(c, tc, 1.2) for c, tc in
                                                    (("tt", 27.0), ("ss", -20.0), ("ss", 85.0), ("ff", -20.0),
                                                     ("ff", 85.0))]
    assert [(p.count, p.samples) for p in row_of(v, MC).points] == [(K, K), (K, K)]


@pytest.mark.parametrize("corner", ["ss", "ff"])
@pytest.mark.parametrize("n_fail, status", [(3, V.FAIL), (2, V.PASS), (0, V.PASS)])
def test_short_form_fails_when_more_than_2_of_8_fail(tmp_path: Path, corner: str, n_fail: int, status: str) -> None:
    t = bp_table(tmp_path)
    over = fail_f0(corner, n_fail)
    v = judge(t, make_build(tmp_path, t, SHORT, over), {(MC, "schematic")}, form=SHORT)
    r = row_of(v, MC)
    here = SS_MM if corner == "ss" else FF_MM
    assert r.status == status and v.exit_status == (1 if status == V.FAIL else 0)
    assert (point(r, here).count, point(r, here).samples) == (K - n_fail, K)
    if status == V.FAIL:
        assert r.reasons[0].startswith(f"{here}: 5 of 8 samples meet bandpass.f0 and bandpass.q, 3 failing, "
                                       f"more than the 2 the row allows")


def test_short_form_failing_on_f0_and_q_apart(tmp_path: Path) -> None:
    t = bp_table(tmp_path)
    over = {**mc("ss", 1, F0, 0.95e6), **mc("ss", 2, Q, 9.6)}
    r = row_of(judge(t, make_build(tmp_path, t, SHORT, over), form=SHORT), MC)
    assert r.status == V.PASS and point(r, SS_MM).failed == ((1, (F0,)), (2, (Q,)))
    over.update(mc("ss", 7, Q, 6.4))
    r = row_of(judge(t, make_build(tmp_path, t, SHORT, over), form=SHORT), MC)
    assert r.status == V.FAIL and point(r, SS_MM).count == 5


@pytest.mark.parametrize("ci_point", [("tt", 27.0, 1.2), ("ss", -20.0, 1.2), ("ff", 85.0, 1.2)])
@pytest.mark.parametrize("rid, value, status", [(F0, math.nextafter(0.96e6, 0.0), V.FAIL), (F0, 0.96e6, V.PASS),
                                                (Q, math.nextafter(9.5, 10.0), V.FAIL), (Q, 9.5, V.PASS),
                                                (IDD, math.nextafter(500e-6, 1.0), V.FAIL)])
def test_short_form_nominal_row_at_a_ci_point(tmp_path: Path, ci_point: tuple[str, float, float], rid: str,
                                             value: float, status: str) -> None:
    t = bp_table(tmp_path)
    r = row_of(judge(t, make_build(tmp_path, t, SHORT, nominal(rid, ci_point, value)), form=SHORT), rid)
    assert r.status == status and r.figure_at == V.at(*ci_point)


def test_short_form_needs_every_ci_point(tmp_path: Path) -> None:
    t = bp_table(tmp_path)
    r = row_of(judge(t, make_build(tmp_path, t, SHORT, nominal(Q, ("ss", 85.0, 1.2), None)), form=SHORT), Q)
    assert r.status == V.UNDECIDED and r.missing == (V.at("ss", 85.0, 1.2),)


def test_short_results_judged_in_the_full_form_are_undecided(tmp_path: Path) -> None:
    t = bp_table(tmp_path)
    v = judge(t, make_build(tmp_path, t, SHORT), {(F0, "schematic")})
    assert all(row_of(v, rid).status == V.UNDECIDED for rid in ROWS)
    assert v.exit_status == 1


def test_short_form_count_needs_the_file_s_form(tmp_path: Path) -> None:
    t = bp_table(tmp_path)
    v = judge(t, make_build(tmp_path, t, SHORT, declared=None), form=SHORT)
    assert row_of(v, MC).status == V.UNDECIDED and "does not say its form" in row_of(v, MC).reasons[0]
    assert row_of(v, F0).status == V.PASS

