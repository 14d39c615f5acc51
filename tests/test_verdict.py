"""Verdicts of built rows (cuquad.spec.verdict) on synthetic results files.

The results are expanded from tests/cases/verdict/branch_pass.toml (every row inside its limit)
into a temporary build folder holding made-up design files (their hashes are all that is read);
each results and sign-off file records the inputs of that build, as the flow's steps do. Each
test moves single points just past or just inside a limit, removes points, garbles files,
swaps sign-off files from tests/cases/verdict/, or changes a design file after the fact."""

from __future__ import annotations

import json
import math
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path
from typing import Any

import pytest

from cuquad import provenance
from cuquad.results import Measurement, ResultsFile, Run
from cuquad.spec import verdict as V
from cuquad.spec.table import Row, Table, dump_toml, load_table

REPO = Path(__file__).resolve().parents[1]
TABLE_PATH = REPO / "spec" / "cuquad.toml"
CASES = REPO / "tests" / "cases" / "verdict"
CASE: dict[str, Any] = tomllib.loads((CASES / "branch_pass.toml").read_text())
RUN = Run(**CASE["run"])
VIEWS2 = ("schematic", "extracted")

Key = tuple[str, str, float, float, "int | str | None"]  # row, corner, temp, vdd, sample (or item)
Overrides = dict[str, dict[Key, "float | None"]]  # view -> point -> value (None: point left out)


def table() -> Table:
    return load_table(TABLE_PATH)


def window_table(tmp: Path) -> Table:
    """A synthetic copy of the table in which bandpass.f0 (a window row) is the one built row of
    the biquad, in the view the biquad builds, the schematic (the table's own band-pass rows are
    judged together in tests/test_verdict_bandpass.py)."""
    data = tomllib.loads(TABLE_PATH.read_text())
    for r in data["row"]:
        if r["id"].startswith("bandpass.") and r["id"] != "bandpass.f0":
            r.update(state="not built")
            r.pop("views_built", None)
        if r["id"] == "bandpass.f0":
            r.update(state="built", process=["tt", "ss", "ff"], temp_c=[-20, 27, 85], vdd=[1.2],
                     mismatch=False, views_built=["schematic"])
    p = tmp / "window_table.toml"
    p.write_text(dump_toml(data))
    return load_table(p)


def write_design(build: Path, cell: str) -> None:
    """Made-up design files of a build: only their hashes are read by the verdict."""
    build.mkdir(parents=True, exist_ok=True)
    for name in (f"{cell}.gds", f"{cell}.spice", f"{cell}.lef", "cell.json", f"pex/{cell}.pex.spice"):
        (build / name).parent.mkdir(parents=True, exist_ok=True)
        (build / name).write_text(f"synthetic {name} of {cell}\n")


def with_inputs(data: Any, step: str, build: Path, cell: str) -> Any:
    """A sign-off case as the step writes it: with the inputs of the build (unless the case is
    not a table, or names its own inputs)."""
    if isinstance(data, dict) and "inputs" not in data and "error" not in data:
        data = dict(data, inputs=provenance.expected(step, build, cell).to_json())
    return data


def results(t: Table, cell: str, view: str, over: dict[Key, float | None] | None = None,
            build: Path | None = None) -> ResultsFile:
    over = over or {}
    ms: list[Measurement] = []
    for row in t.rows:
        if row.cell != cell or not row.built or view not in row.views:
            continue
        for c, temp, vdd in row.grid():
            samples: list[int | None] = list(range(row.samples)) if row.samples else [None]
            for s in samples:
                # a row with items (e.g. each side) has one figure per item, its note naming it;
                # an override keyed by None applies to every item, one keyed by an item to that item
                for item in row.items or ("",):
                    value: float | None = CASE["sample"][row.id] if row.is_count else CASE["value"][row.id]
                    key: Key = (row.id, c, temp, vdd, s)
                    if key in over:
                        value = over[key]
                    ikey: Key = (row.id, c, temp, vdd, item)
                    if item and ikey in over:
                        value = over[ikey]
                    corner = t.corners.mismatch_sections[c] if row.mismatch else c  # ss -> ss_mm
                    if value is not None:
                        ms.append(Measurement(row=row.id, corner=corner, temp=temp, vdd=vdd, value=value,
                                              sample=s, note=item))
    inputs = provenance.expected(f"sim-{view}", build if build is not None else Path("/nonexistent"), cell)
    return ResultsFile(view=view, netlist=f"synthetic {view} netlist", run=RUN, inputs=inputs,
                       measurements=ms)


def put_case(build: Path, step: str, case: str, cell: str = "branch") -> None:
    """Write a sign-off case where the flow keeps that step's file, with the build's inputs."""
    dest = V.gate_paths(build)[step]
    dest.parent.mkdir(parents=True, exist_ok=True)
    text = (CASES / case).read_text()
    try:
        data = json.loads(text)
    except json.JSONDecodeError:
        dest.write_text(text)
        return
    dest.write_text(json.dumps(with_inputs(data, step, build, cell)))


def make_gate_build(tmp: Path, t: Table, gate: str, case: str | None) -> Path:
    """A passing build whose sign-off file of `gate` is `case` (None: left out)."""
    cases: dict[str, str | None] = {"drc": "drc_pass.json", "lvs": "lvs_pass.json", "pex": "pex_pass.json",
                                    "abut": "abut_pass.json"}
    assert gate in cases
    cases[gate] = case
    return make_build(tmp, t, drc=cases["drc"], lvs=cases["lvs"], pex=cases["pex"], abut=cases["abut"])


def make_build(tmp: Path, t: Table, cell: str = "branch", over: Overrides | None = None,
               drc: str | None = "drc_pass.json", lvs: str | None = "lvs_pass.json",
               pex: str | None = "pex_pass.json", abut: str | None = "abut_pass.json",
               views: tuple[str, ...] = VIEWS2) -> Path:
    build = tmp / "build" / cell
    write_design(build, cell)
    for view in views:
        results(t, cell, view, (over or {}).get(view), build).write(build / "results" / f"{view}.json")
    for step, case in (("drc", drc), ("lvs", lvs), ("pex", pex), ("abut", abut)):
        if case:
            put_case(build, step, case, cell)
    return build


def judge(t: Table, build: Path, ledger: set[tuple[str, str]] | None = None,
          cell: str = "branch") -> V.CellVerdict:
    return V.judge_cell(t, ledger or set(), cell, build)


def row_of(v: V.CellVerdict, row: str, view: str) -> V.RowVerdict:
    for r in v.rows:
        if (r.row, r.view) == (row, view):
            return r
    raise AssertionError(f"{row} [{view}] not judged")


# ---------------------------------------------------------------- all pass


def test_all_pass(tmp_path: Path) -> None:
    t = table()
    v = judge(t, make_build(tmp_path, t))
    assert {(r.row, r.view) for r in v.rows} == {
        ("branch.settle", "schematic"), ("branch.settle", "extracted"),
        ("branch.settle_1v0", "schematic"), ("branch.settle_1v0", "extracted"),
        ("branch.pedestal", "schematic"), ("branch.pedestal", "extracted"),
        ("branch.pedestal_mc", "schematic"), ("branch.pedestal_mc", "extracted"),
        ("branch.ratio_mc", "schematic"), ("branch.cap_extracted", "extracted")}
    assert all(r.status == V.PASS for r in v.rows), [(r.row, r.view, r.reasons) for r in v.rows]
    assert v.exit_status == 0
    assert all(r.run == RUN.label() for r in v.rows)
    assert len(row_of(v, "branch.settle", "schematic").points) == 18
    assert [p.count for p in row_of(v, "branch.pedestal_mc", "extracted").points] == [40, 40]
    assert len(v.met_not_in_ledger) == 8  # binding rows and views; the stretch row is not listed


# ---------------------------------------------------------------- max row: settle, one corner past


@pytest.mark.parametrize("view", VIEWS2)
@pytest.mark.parametrize("point", [("ss", -20.0, 1.08), ("ff", 85.0, 1.2), ("tt", 27.0, 1.2)])
@pytest.mark.parametrize("value,status", [(0.2001e-3, V.FAIL), (0.2e-3, V.PASS), (0.1999e-3, V.PASS)])
def test_settle_one_corner_just_past_or_inside(tmp_path: Path, view: str, point: tuple[str, float, float],
                                              value: float, status: str) -> None:
    t = table()
    key: Key = ("branch.settle", *point, None)
    v = judge(t, make_build(tmp_path, t, over={view: {key: value}}))
    r = row_of(v, "branch.settle", view)
    assert r.status == status
    assert r.figure == value and r.figure_at == V.at(*point)
    fails = [p.at for p in r.points if p.ok is False]
    assert fails == ([V.at(*point)] if status == V.FAIL else [])
    other = "extracted" if view == "schematic" else "schematic"
    assert row_of(v, "branch.settle", other).status == V.PASS


@pytest.mark.parametrize("view", VIEWS2)
@pytest.mark.parametrize("value,status", [(0.5001e-3, V.FAIL), (0.4999e-3, V.PASS)])
def test_pedestal_one_corner(tmp_path: Path, view: str, value: float, status: str) -> None:
    t = table()
    v = judge(t, make_build(tmp_path, t, over={view: {("branch.pedestal", "ss", 85.0, 1.2, None): value}}))
    assert row_of(v, "branch.pedestal", view).status == status


@pytest.mark.parametrize("value,status", [(0.02001, V.FAIL), (0.01999, V.PASS)])
def test_cap_extracted(tmp_path: Path, value: float, status: str) -> None:
    t = table()
    v = judge(t, make_build(tmp_path, t, over={"extracted": {("branch.cap_extracted", "tt", 27.0, 1.2, None): value}}))
    assert row_of(v, "branch.cap_extracted", "extracted").status == status


def test_max_row_has_no_lower_limit(tmp_path: Path) -> None:
    # |V - VCM| is what the row limits; a residual of zero passes a max row.
    t = table()
    v = judge(t, make_build(tmp_path, t, over={"schematic": {("branch.settle", "tt", 27.0, 1.2, None): 0.0}}))
    assert row_of(v, "branch.settle", "schematic").status == V.PASS


# ---------------------------------------------------------------- window row: bandpass.f0


@pytest.mark.parametrize("value,status", [
    (0.9599e6, V.FAIL), (0.96e6, V.PASS), (0.9601e6, V.PASS),  # min side
    (1.0401e6, V.FAIL), (1.04e6, V.PASS), (1.0399e6, V.PASS),  # max side
])
def test_window_row_each_side(tmp_path: Path, value: float, status: str) -> None:
    t = window_table(tmp_path)
    point = ("ff", -20.0, 1.2)
    view = "schematic"
    build = make_build(tmp_path, t, cell="bandpass", over={view: {("bandpass.f0", *point, None): value}},
                       drc=None, lvs=None, pex=None, abut=None, views=(view,))
    v = judge(t, build, cell="bandpass")
    r = row_of(v, "bandpass.f0", view)
    assert r.status == status
    assert r.figure == value and r.figure_at == V.at(*point)
    assert row_of(v, "bandpass.f0", "extracted").status == V.NOT_BUILT


# ---------------------------------------------------------------- count rows


def _outside(row: str, corner: str, temp: float, vdd: float, n: int, value: float) -> dict[Key, float | None]:
    return {(row, corner, temp, vdd, s): value for s in range(n)}


@pytest.mark.parametrize("view", VIEWS2)
@pytest.mark.parametrize("corner", ["ss", "ff"])
@pytest.mark.parametrize("n_out,status", [(3, V.FAIL), (2, V.PASS)])
def test_pedestal_mc_37_fails_38_passes(tmp_path: Path, view: str, corner: str, n_out: int, status: str) -> None:
    t = table()
    over = _outside("branch.pedestal_mc", corner, 27.0, 1.08, n_out, 2.0e-3)
    v = judge(t, make_build(tmp_path, t, over={view: over}))
    r = row_of(v, "branch.pedestal_mc", view)
    assert r.status == status
    assert r.figure == 40 - n_out and r.figure_at == V.at(f"{corner}_mm", 27.0, 1.08)
    counts = {p.corner: p.count for p in r.points}
    assert counts[f"{corner}_mm"] == 40 - n_out and counts[{"ss": "ff_mm", "ff": "ss_mm"}[corner]] == 40


@pytest.mark.parametrize("value,counted", [(1.0001e-3, False), (1.0e-3, True), (0.9999e-3, True)])
def test_sample_just_above_sample_max_not_counted(tmp_path: Path, value: float, counted: bool) -> None:
    t = table()
    over = _outside("branch.pedestal_mc", "ss", 27.0, 1.08, 3, value)
    v = judge(t, make_build(tmp_path, t, over={"schematic": over}))
    r = row_of(v, "branch.pedestal_mc", "schematic")
    assert r.figure == (40 if counted else 37)
    assert r.status == (V.PASS if counted else V.FAIL)


@pytest.mark.parametrize("n_out,value,status", [(3, 0.0011, V.FAIL), (2, 0.0011, V.PASS),
                                                (3, 0.001001, V.FAIL), (3, 0.001, V.PASS)])
def test_ratio_mc(tmp_path: Path, n_out: int, value: float, status: str) -> None:
    t = table()
    over = _outside("branch.ratio_mc", "tt", 27.0, 1.2, n_out, value)
    v = judge(t, make_build(tmp_path, t, over={"schematic": over}))
    assert row_of(v, "branch.ratio_mc", "schematic").status == status


# ---------------------------------------------------------------- undecided


@pytest.mark.parametrize("view", VIEWS2)
def test_missing_condition_point_is_undecided(tmp_path: Path, view: str) -> None:
    t = table()
    v = judge(t, make_build(tmp_path, t, over={view: {("branch.settle", "ss", 85.0, 1.08, None): None}}))
    r = row_of(v, "branch.settle", view)
    assert r.status == V.UNDECIDED
    assert r.missing == ("ss 85C 1.08V",)
    assert r.figure is None


def test_missing_sample_is_undecided(tmp_path: Path) -> None:
    t = table()
    v = judge(t, make_build(tmp_path, t, over={"extracted": {("branch.pedestal_mc", "ff", 27.0, 1.08, 17): None}}))
    r = row_of(v, "branch.pedestal_mc", "extracted")
    assert r.status == V.UNDECIDED
    assert r.missing == ("ff_mm 27C 1.08V: 1 of 40 samples (indices [17])",)


def _edit_ff_mm_samples(build: Path, change: Any) -> None:
    p = build / "results" / "schematic.json"
    rf = ResultsFile.read(p)
    ms = [m for m in rf.measurements]
    rf.measurements = change(ms)
    rf.write(p)


def _ped(sample: int | None, value: float = 0.5e-3) -> Measurement:
    return Measurement("branch.pedestal_mc", "ff_mm", 27.0, 1.08, value, sample)


@pytest.mark.parametrize("damage, words", [
    ("duplicate", "appear more than once"),  # sample 5 twice, 41 figures
    ("duplicate_replacing", "appear more than once"),  # sample 5 twice, sample 6 gone: 40 figures
    ("no_index_added", "no sample index"),  # a 41st figure with no index
    ("no_index_replacing", "no sample index"),  # sample 6's figure without its index: 40 figures
    ("index_1000_replacing", "outside 0..39"),  # sample 6 as index 1000: 40 distinct indices
    ("index_1000_added", "outside 0..39"),  # every sample there, and a 41st figure at index 1000
    ("index_40_replacing", "outside 0..39"),
    ("index_minus_1_replacing", "outside 0..39"),
    ("missing", "short of samples"),
])
def test_count_row_sample_indices(tmp_path: Path, damage: str, words: str) -> None:
    t = table()
    build = make_build(tmp_path, t)

    def change(ms: list[Measurement]) -> list[Measurement]:
        is6 = [m.row == "branch.pedestal_mc" and m.corner == "ff_mm" and m.sample == 6 for m in ms]
        k = is6.index(True)
        if damage == "duplicate":
            return ms + [_ped(5)]
        if damage == "duplicate_replacing":
            return ms[:k] + [_ped(5)] + ms[k + 1:]
        if damage == "no_index_added":
            return ms + [_ped(None)]
        if damage == "no_index_replacing":
            return ms[:k] + [_ped(None)] + ms[k + 1:]
        if damage == "index_1000_added":
            return ms + [_ped(1000)]
        if damage.startswith("index_"):
            i = {"index_1000_replacing": 1000, "index_40_replacing": 40, "index_minus_1_replacing": -1}[damage]
            return ms[:k] + [_ped(i)] + ms[k + 1:]
        return ms[:k] + ms[k + 1:]
    _edit_ff_mm_samples(build, change)
    r = row_of(judge(t, build, {("branch.pedestal_mc", "schematic")}), "branch.pedestal_mc", "schematic")
    assert r.status == V.UNDECIDED and r.figure is None
    assert words in " ".join(r.reasons), r.reasons


def test_repeated_point_and_out_of_range_sample_are_undecided(tmp_path: Path) -> None:
    t = table()
    build = make_build(tmp_path, t)
    p = build / "results" / "schematic.json"
    rf = ResultsFile.read(p)
    rf.measurements.append(Measurement("branch.pedestal", "tt", 27.0, 1.2, 1e-4))
    rf.measurements.append(Measurement("branch.ratio_mc", "tt_mm", 27.0, 1.2, 1e-4, sample=40))
    rf.write(p)
    v = judge(t, build)
    assert row_of(v, "branch.pedestal", "schematic").status == V.UNDECIDED
    assert row_of(v, "branch.ratio_mc", "schematic").status == V.UNDECIDED


def test_extended_corner_is_printed_not_judged(tmp_path: Path) -> None:
    t = table()
    build = make_build(tmp_path, t)
    p = build / "results" / "schematic.json"
    rf = ResultsFile.read(p)
    rf.measurements.append(Measurement("branch.settle", "sf", 27.0, 1.2, 9.0))  # extended corner
    rf.write(p)
    v = judge(t, build)
    r = row_of(v, "branch.settle", "schematic")
    assert r.status == V.PASS and r.extended == ("sf 27C 1.2V = 9",) and r.extra == ()
    assert "extended corner, printed, gates nothing: sf 27C 1.2V = 9" in V.format_report(v)


@pytest.mark.parametrize("m", [
    Measurement("branch.settle", "sf", 27.0, 1.3, 1e-6),  # an extended corner off the row's supplies
    Measurement("branch.settle", "tt", 30.0, 1.2, 1e-6),  # a temperature the grid does not hold
    Measurement("branch.cap_extracted", "hh", 27.0, 1.2, 1e-3, note="P"),  # row not over the acceptance corners
    Measurement("branch.settle", "tt", 27.0, 1.2, 1e-6, sample=3),  # a sample index on a nominal row
], ids=["ext_off_grid", "temp_off_grid", "ext_of_narrow_row", "sample_on_nominal"])
def test_figure_off_the_grid_is_undecided(tmp_path: Path, m: Measurement) -> None:
    t = table()
    build = make_build(tmp_path, t)
    view = "extracted" if m.row == "branch.cap_extracted" else "schematic"
    p = build / "results" / f"{view}.json"
    rf = ResultsFile.read(p)
    rf.measurements.append(m)
    rf.write(p)
    r = row_of(judge(t, build), m.row, view)
    assert r.status == V.UNDECIDED and len(r.extra) == 1, r.reasons
    assert "does not hold" in r.reasons[0]


DAMAGES = ["missing", "not_json", "null_value", "nan_value", "inf_value", "minus_inf_value",
           "bool_value", "string_value", "no_run", "wrong_view", "no_inputs", "inputs_digest_wrong",
           "failure_file", "sample_float", "sample_string", "unknown_key", "temp_nan"]


@pytest.mark.parametrize("damage", DAMAGES)
@pytest.mark.parametrize("view", VIEWS2)
def test_missing_or_garbled_results_file_is_undecided(tmp_path: Path, damage: str, view: str) -> None:
    t = table()
    build = make_build(tmp_path, t)
    p = build / "results" / f"{view}.json"
    text: str | None = None
    if damage == "missing":
        p.unlink()
    elif damage == "not_json":
        shutil.copy(CASES / "garbled.json", p)
    elif damage == "failure_file":
        p.write_text(json.dumps({"failed": True, "step": f"sim-{view}", "ok": False, "error": "crash"}))
    else:
        data = json.loads(p.read_text())
        m = data["measurements"][3]
        if damage == "null_value":
            m["value"] = None
        elif damage in ("nan_value", "inf_value", "minus_inf_value", "temp_nan"):
            # a real NaN or infinity, as Python's json module writes (and reads) it
            key = "temp" if damage == "temp_nan" else "value"
            m[key] = {"nan_value": math.nan, "inf_value": math.inf, "temp_nan": math.nan,
                      "minus_inf_value": -math.inf}[damage]
        elif damage == "bool_value":
            m["value"] = True
        elif damage == "string_value":
            m["value"] = "1e-6"
        elif damage == "sample_float":
            m["sample"] = 2.5
        elif damage == "sample_string":
            m["sample"] = "2"
        elif damage == "unknown_key":
            m["weight"] = 1
        elif damage == "no_run":
            del data["run"]
        elif damage == "no_inputs":
            del data["inputs"]
        elif damage == "inputs_digest_wrong":
            data["inputs"]["digest"] = "0" * 64
        else:
            data["view"] = "extracted" if view == "schematic" else "schematic"
        text = json.dumps(data)
        p.write_text(text)
    if damage in ("nan_value", "inf_value", "minus_inf_value", "temp_nan"):
        assert text is not None and ("NaN" in text or "Infinity" in text)
    ledger = {("branch.settle", view)}
    v = judge(t, build, ledger)
    for r in v.rows:
        assert r.status == (V.UNDECIDED if r.view == view else V.PASS), (r.row, r.view)
    assert v.views[view]["status"] == ("missing" if damage == "missing" else "garbled or failed")
    assert v.exit_status == 1  # the ledger row is undecided


# ---------------------------------------------------------------- worst value, both orders


SECTIONS = {"tt": "tt_mm", "ss": "ss_mm", "ff": "ff_mm"}


def _row(**kw: Any) -> Row:
    base: dict[str, Any] = dict(id="x.y", kind="binding", what="synthetic", state="built",
                                views=("schematic",), process=("tt", "ss"), temp_c=(27.0,), vdd=(1.2,),
                                mismatch=False)
    base.update(kw)
    return Row(**base)


NO_INPUTS = provenance.Inputs({"design:none": ("(none)", provenance.MISSING)})


def _rf(values: dict[tuple[str, int | None], float], row: str = "x.y") -> ResultsFile:
    return ResultsFile("schematic", "n", RUN, NO_INPUTS,
                       [Measurement(row, c, 27.0, 1.2, v, s) for (c, s), v in values.items()])


@pytest.mark.parametrize("order", [(1.0, 3.0), (3.0, 1.0)])
def test_max_row_picks_greatest(order: tuple[float, float]) -> None:
    row = _row(max=2.0)
    r = V.judge_row(row, "schematic", _rf({("tt", None): order[0], ("ss", None): order[1]}))
    worst_corner = "tt" if order[0] > order[1] else "ss"
    assert r.figure == 3.0 and r.figure_at == f"{worst_corner} 27C 1.2V"
    assert r.least == 1.0 and r.greatest == 3.0
    assert r.status == V.FAIL
    r2 = V.judge_row(_row(max=3.0), "schematic", _rf({("tt", None): order[0], ("ss", None): order[1]}))
    assert r2.status == V.PASS and r2.figure == 3.0


@pytest.mark.parametrize("order", [(1.0, 3.0), (3.0, 1.0)])
def test_min_row_picks_least(order: tuple[float, float]) -> None:
    row = _row(min=2.0)
    r = V.judge_row(row, "schematic", _rf({("tt", None): order[0], ("ss", None): order[1]}))
    worst_corner = "tt" if order[0] < order[1] else "ss"
    assert r.figure == 1.0 and r.figure_at == f"{worst_corner} 27C 1.2V"
    assert r.status == V.FAIL
    r2 = V.judge_row(_row(min=1.0), "schematic", _rf({("tt", None): order[0], ("ss", None): order[1]}))
    assert r2.status == V.PASS and r2.figure == 1.0


@pytest.mark.parametrize("order", [(1.0, 3.0), (3.0, 1.0)])
def test_window_row_takes_both_ends(order: tuple[float, float]) -> None:
    vals: dict[tuple[str, int | None], float] = {("tt", None): order[0], ("ss", None): order[1]}
    low_corner = "tt" if order[0] < order[1] else "ss"
    high_corner = "ss" if low_corner == "tt" else "tt"
    r = V.judge_row(_row(min=0.5, max=3.2), "schematic", _rf(vals))
    assert (r.least, r.greatest) == (1.0, 3.0)
    assert r.least_at == f"{low_corner} 27C 1.2V" and r.greatest_at == f"{high_corner} 27C 1.2V"
    assert r.status == V.PASS and r.figure == 3.0  # 0.2 from max, 0.5 from min
    assert V.judge_row(_row(min=1.01, max=3.2), "schematic", _rf(vals)).status == V.FAIL
    assert V.judge_row(_row(min=0.5, max=2.99), "schematic", _rf(vals)).status == V.FAIL
    low = V.judge_row(_row(min=0.9, max=5.0), "schematic", _rf(vals))
    assert low.figure == 1.0 and low.figure_at == f"{low_corner} 27C 1.2V"


@pytest.mark.parametrize("order", [(38, 39), (39, 38)])
def test_count_row_picks_least_count(order: tuple[int, int]) -> None:
    row = _row(min=38.0, samples=40, sample_max=1e-3, mismatch=True,
               what="samples with x <= 1.0 mV, of 40")
    vals: dict[tuple[str, int | None], float] = {}
    for corner, n_in in zip(("tt_mm", "ss_mm"), order):
        for s in range(40):
            vals[(corner, s)] = 0.5e-3 if s < n_in else 2e-3
    r = V.judge_row(row, "schematic", _rf(vals), sections=SECTIONS)
    least_corner = "tt_mm" if order[0] < order[1] else "ss_mm"
    assert r.figure == 38 and r.figure_at == f"{least_corner} 27C 1.2V"
    assert r.greatest == 39
    assert r.status == V.PASS
    r39 = V.judge_row(_row(min=39.0, samples=40, sample_max=1e-3, mismatch=True), "schematic", _rf(vals),
                      sections=SECTIONS)
    assert r39.status == V.FAIL and r39.figure_at == f"{least_corner} 27C 1.2V"


def test_mismatch_row_needs_its_section_names() -> None:
    row = _row(min=38.0, samples=40, sample_max=1e-3, mismatch=True)
    plain = _rf({(c, s): 0.5e-3 for c in ("tt", "ss") for s in range(40)})  # named "ss", not "ss_mm"
    r = V.judge_row(row, "schematic", plain, sections=SECTIONS)
    assert r.status == V.UNDECIDED and len(r.extra) == 80
    assert V.judge_row(row, "schematic", plain, sections={"tt": "tt_mm"}).status == V.UNDECIDED
    assert V.judge_row(row, "schematic", plain).status == V.UNDECIDED


# ---------------------------------------------------------------- exit status: ledger, DRC, LVS


def test_ledger_row_failing_gates(tmp_path: Path) -> None:
    t = table()
    over: Overrides = {"extracted": {("branch.settle", "ss", -20.0, 1.08, None): 0.2001e-3}}
    build = make_build(tmp_path, t, over=over)
    assert judge(t, build, {("branch.settle", "extracted")}).exit_status == 1
    assert judge(t, build, {("branch.settle", "schematic")}).exit_status == 0  # that view passes
    v = judge(t, build)  # not in the ledger: unmet list only
    assert v.exit_status == 0 and row_of(v, "branch.settle", "extracted").status == V.FAIL
    assert "on the unmet list: branch.settle [extracted] FAIL" in V.format_report(v)


def test_ledger_count_row_failing_gates(tmp_path: Path) -> None:
    t = table()
    over = {"schematic": _outside("branch.pedestal_mc", "ff", 27.0, 1.08, 3, 2e-3)}
    build = make_build(tmp_path, t, over=over)
    assert judge(t, build, {("branch.pedestal_mc", "schematic")}).exit_status == 1
    assert judge(t, build, {("branch.pedestal_mc", "extracted")}).exit_status == 0


def test_ledger_row_not_judged_gates(tmp_path: Path) -> None:
    t = table()
    build = make_build(tmp_path, t, views=("schematic",))
    v = judge(t, build, {("branch.cap_extracted", "extracted")})
    assert v.exit_status == 1 and "branch.cap_extracted [extracted]" in v.failures[0]


def test_stretch_row_failing_never_gates(tmp_path: Path) -> None:
    t = table()
    over: Overrides = {"schematic": {("branch.settle_1v0", "ss", -20.0, 1.0, None): 5e-3}}
    v = judge(t, make_build(tmp_path, t, over=over), {("branch.settle", "schematic")})
    assert row_of(v, "branch.settle_1v0", "schematic").status == V.FAIL
    assert v.exit_status == 0
    assert ("branch.settle_1v0", "schematic") not in v.met_not_in_ledger


# Each case fails exactly one term of its gate, just past its limit where it has one (one
# KLayout marker, one Magic tile, one property error, one pin).
ONE_TERM = [
    ("drc", "drc_one_klayout_marker.json", "klayout_markers"),
    ("drc", "drc_one_magic_tile.json", "magic_tiles"),
    ("drc", "drc_klayout_incomplete.json", "klayout_complete"),
    ("drc", "drc_magic_incomplete.json", "magic_complete"),
    ("drc", "drc_not_ok.json", "ok"),
    ("lvs", "lvs_not_unique.json", "unique"),
    ("lvs", "lvs_one_property_error.json", "no_property_errors"),
    ("lvs", "lvs_pins.json", "pins"),
    ("lvs", "lvs_port_order.json", "port_order"),
    ("lvs", "lvs_incomplete.json", "complete"),
    ("lvs", "lvs_own_black_box.json", "no_own_black_box"),
    ("lvs", "lvs_not_layout_based.json", "layout_based"),
    ("lvs", "lvs_not_ok.json", "ok"),
    ("pex", "pex_not_ok.json", "ok"),
    ("abut", "abut_one_klayout_marker.json", "klayout_markers"),
    ("abut", "abut_one_magic_tile.json", "magic_tiles"),
    ("abut", "abut_one_merge.json", "no_merges"),
    ("abut", "abut_cross_arrangement_merge.json", "no_merges"),
    ("abut", "abut_device_across.json", "no_device_across"),
    ("abut", "abut_outside_outline.json", "within_outline"),
    ("abut", "abut_no_arrangement.json", "arrangements"),
    ("abut", "abut_not_ok.json", "ok"),
]
TERMS = {"drc": V.DRC_TERMS, "lvs": V.LVS_TERMS, "pex": V.PEX_TERMS, "abut": V.ABUT_TERMS}


def test_every_term_has_its_case() -> None:
    for gate, terms in TERMS.items():
        have = {term for g, _, term in ONE_TERM if g == gate} | {"fresh"}
        assert have == set(terms), gate


@pytest.mark.parametrize("gate,case,term", ONE_TERM, ids=[c for _, c, _ in ONE_TERM])
def test_one_term_fails_its_gate(tmp_path: Path, gate: str, case: str, term: str) -> None:
    t = table()
    v = judge(t, make_gate_build(tmp_path, t, gate, case))
    g = v.gates[gate]
    assert g.status == V.FAIL and g.failing_terms() == [term], (g.terms, g.reasons)
    assert v.exit_status == 1 and any(f.startswith(gate.upper()) for f in v.failures)
    for other, og in v.gates.items():
        if other != gate:
            assert og.status == V.PASS, (other, og.reasons)


def test_all_gates_pass_on_their_pass_cases(tmp_path: Path) -> None:
    t = table()
    v = judge(t, make_build(tmp_path, t))
    for name, g in v.gates.items():
        assert g.status == V.PASS and all(x is True for x in g.terms.values()), (name, g.terms)
        assert set(g.terms) == set(TERMS[name])


@pytest.mark.parametrize("gate,case", [
    ("drc", None), ("lvs", None), ("pex", None), ("abut", None), ("abut", "garbled.json"),
    ("drc", "drc_wrong_type.json"), ("drc", "garbled.json"),
    ("lvs", "lvs_field_missing.json"), ("lvs", "garbled.json"), ("lvs", "lvs_failure_file.json"),
    ("pex", "garbled.json"),
])
def test_missing_or_garbled_signoff_file_fails(tmp_path: Path, gate: str, case: str | None) -> None:
    t = table()
    v = judge(t, make_gate_build(tmp_path, t, gate, case))
    g = v.gates[gate]
    assert g.status == V.FAIL and all(x is None for x in g.terms.values())
    assert v.exit_status == 1


# ---------------------------------------------------------------- freshness


@pytest.mark.parametrize("changed, stale_gates, stale_views", [
    ("branch.gds", {"drc", "lvs", "pex", "abut"}, {"extracted"}),
    ("branch.spice", {"lvs"}, {"schematic"}),
    ("cell.json", {"lvs", "pex"}, {"schematic", "extracted"}),
    ("pex/branch.pex.spice", set(), {"extracted"}),
    ("branch.lef", {"abut"}, set()),
])
def test_a_changed_input_makes_its_outputs_stale(tmp_path: Path, changed: str, stale_gates: set[str],
                                                 stale_views: set[str]) -> None:
    t = table()
    build = make_build(tmp_path, t)
    assert judge(t, build).exit_status == 0
    (build / changed).write_text("changed after the steps ran\n")
    ledger = {("branch.settle", "schematic"), ("branch.settle", "extracted")}
    v = judge(t, build, ledger)
    for name, g in v.gates.items():
        if name in stale_gates:
            assert g.status == V.FAIL and g.failing_terms() == ["fresh"], (name, g.terms)
            assert any("stale" in r for r in g.reasons)
        else:
            assert g.status == V.PASS, (name, g.reasons)
    for r in v.rows:
        assert r.status == (V.UNDECIDED if r.view in stale_views else
                            V.PASS), (r.row, r.view)
    assert (v.exit_status == 1) is bool(stale_gates or stale_views)


def test_a_removed_input_makes_its_outputs_stale(tmp_path: Path) -> None:
    t = table()
    build = make_build(tmp_path, t)
    (build / "pex" / "branch.pex.spice").unlink()
    v = judge(t, build)
    assert all(r.status == V.UNDECIDED for r in v.rows if r.view == "extracted")
    assert "missing" in v.views["extracted"]["error"]


def test_changed_step_code_makes_its_output_stale(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    """A sign-off file made by other step code (its recorded hash of a script differs)."""
    t = table()
    build = make_build(tmp_path, t)
    path = V.gate_paths(build)["drc"]
    data = json.loads(path.read_text())
    role = "code:signoff/drc_magic.tcl"
    data["inputs"]["files"][role]["sha256"] = "0" * 64
    data["inputs"] = provenance.Inputs({k: (e["path"], e["sha256"]) for k, e in data["inputs"]["files"].items()}).to_json()
    path.write_text(json.dumps(data))
    g = judge(t, build).gates["drc"]
    assert g.failing_terms() == ["fresh"] and role in " ".join(g.reasons)


# ---------------------------------------------------------------- verdict.json and the CLI


def test_main_writes_verdict_json(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    t = table()
    build = make_build(tmp_path, t)
    ledger = tmp_path / "ledger.toml"
    ledger.write_text("# empty\n")
    rc = V.main(["--cell", "branch", "--build", str(build), "--ledger", str(ledger)])
    out = capsys.readouterr().out
    assert rc == 0
    assert "add to the ledger with: python -m cuquad.spec.ledger --update" in out
    assert "ss -20C 1.08V" in out and "40 of 40 samples" in out
    assert RUN.label() in out
    data = json.loads((build / "verdict.json").read_text())
    assert data["schema"] == V.SCHEMA and data["cell"] == "branch" and data["gate"]["exit"] == 0
    vf = V.read_verdict(build / "verdict.json")
    assert len(vf.rows) == 10 and vf.signoff == {"drc": "PASS", "lvs": "PASS", "pex": "PASS", "abut": "PASS"}
    assert vf.stale(build) == []


def test_main_bad_inputs_exit_2(tmp_path: Path) -> None:
    t = table()
    build = make_build(tmp_path, t)
    ledger = tmp_path / "ledger.toml"
    assert V.main(["--build", str(build), "--ledger", str(ledger)]) == 2  # ledger missing
    ledger.write_text("[[met]\n")
    assert V.main(["--build", str(build), "--ledger", str(ledger)]) == 2  # ledger garbled
    ledger.write_text("")
    assert V.main(["--build", str(build), "--ledger", str(ledger), "--table", str(tmp_path / "no.toml")]) == 2
    assert V.main(["--build", str(build), "--ledger", str(ledger), "--cell", "nokit"]) == 2


def test_read_verdict_refuses_garbled(tmp_path: Path) -> None:
    p = tmp_path / "verdict.json"
    with pytest.raises(V.VerdictError, match="missing"):
        V.read_verdict(p)
    shutil.copy(CASES / "garbled.json", p)
    with pytest.raises(V.VerdictError):
        V.read_verdict(p)
    p.write_text(json.dumps({"schema": V.SCHEMA, "cell": "branch", "rows": [
        {"row": "branch.settle", "kind": "binding", "view": "schematic", "status": "PASS",
         "figure": None, "figure_at": None, "limit": {"max": 2e-4}, "run": "r", "reasons": []}],
        "signoff": {"drc": {"status": "PASS"}, "lvs": {"status": "PASS"}, "pex": {"status": "PASS"},
                    "abut": {"status": "PASS"}},
        "state": {"file:x": "y"}, "views": {"schematic": {}}}))
    with pytest.raises(V.VerdictError, match="no figure"):
        V.read_verdict(p)


def test_module_runs_as_script(tmp_path: Path) -> None:
    t = table()
    over: Overrides = {"schematic": {("branch.settle", "tt", 27.0, 1.08, None): 0.3e-3}}
    build = make_build(tmp_path, t, over=over)
    ledger = tmp_path / "ledger.toml"
    ledger.write_text('[[met]]\nrow = "branch.settle"\nview = "schematic"\nfigure = 1e-4\n'
                      'limit = { max = 0.0002 }\nrun = "r"\n')
    p = subprocess.run([sys.executable, "-m", "cuquad.spec.verdict", "--cell", "branch", "--build", str(build),
                        "--ledger", str(ledger)], capture_output=True, text=True, cwd=REPO)
    assert p.returncode == 1, p.stdout + p.stderr
    assert "branch.settle [schematic]: FAIL" in p.stdout
    assert "GATE FAILED" in p.stdout


# ---------------------------------------------------------------- a row with items (each side)


@pytest.mark.parametrize("bad, good", [("P", "N"), ("N", "P")])
@pytest.mark.parametrize("value, status", [(0.0201, "FAIL"), (0.0199, "PASS")])
def test_one_side_past_the_limit(tmp_path: Path, bad: str, good: str, value: float, status: str) -> None:
    """branch.cap_extracted has a figure per side: one side just past (or just inside) the
    limit while the other sits well inside decides the row, whichever side it is."""
    t = table()
    over: Overrides = {"extracted": {("branch.cap_extracted", "tt", 27.0, 1.2, bad): value,
                                     ("branch.cap_extracted", "tt", 27.0, 1.2, good): 0.001}}
    r = row_of(judge(t, make_build(tmp_path, t, over=over)), "branch.cap_extracted", "extracted")
    assert r.status == status
    assert r.figure == value and r.figure_at == f"tt 27C 1.2V [{bad}]"
    assert r.least == 0.001 and r.least_at == f"tt 27C 1.2V [{good}]"


@pytest.mark.parametrize("side", ["P", "N"])
def test_missing_side_is_undecided(tmp_path: Path, side: str) -> None:
    t = table()
    over: Overrides = {"extracted": {("branch.cap_extracted", "tt", 27.0, 1.2, side): None}}
    r = row_of(judge(t, make_build(tmp_path, t, over=over)), "branch.cap_extracted", "extracted")
    assert r.status == "UNDECIDED" and r.missing == (f"tt 27C 1.2V [{side}]",)


def test_figure_without_its_side_is_not_taken(tmp_path: Path) -> None:
    """A figure whose note names no listed item is extra, never judged; the row is undecided."""
    t = table()
    build = make_build(tmp_path, t)
    path = build / "results" / "extracted.json"
    rf = ResultsFile.read(path)
    rf.measurements = [m if m.row != "branch.cap_extracted" or m.note != "N" else
                       Measurement(m.row, m.corner, m.temp, m.vdd, m.value, None, "") for m in rf.measurements]
    rf.write(path)
    r = row_of(judge(t, build), "branch.cap_extracted", "extracted")
    assert r.status == "UNDECIDED" and r.extra
