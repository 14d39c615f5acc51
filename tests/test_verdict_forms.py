"""The verdict on the OTA's rows (cuquad.spec.verdict), from synthetic results files:

- ota.mc, a count row whose samples are judged by other rows' limits (ota.settle and ota.cm);
- a cell built from its schematic only (no layout: DRC, LVS, PEX and ABUT NOT BUILT) and rows
  built in some of their views (views_built);
- stretch rows the specification gives no views (ota.az_current_ratio, ota.dc_gain), measured
  in the views their views_built names (the schematic);
- CI's short form (the CI corners, count rows on the first K samples).

The table is a copy of spec/cuquad.toml as it is (the OTA and its rows built from the schematic
only), in the test's folder so that a test may edit it; the results are expanded from
tests/cases/verdict/ota_pass.toml (a figure of every built row of the OTA) into a temporary build
folder holding made-up design files (their hashes are all that is read). Each test moves single
figures just past or just inside a limit, removes, repeats or garbles them, or changes the
form."""

from __future__ import annotations

import json
import math
import re
import tomllib
from pathlib import Path
from typing import Any, Callable

import pytest

from cuquad import provenance
from cuquad.results import FULL, SHORT, Form, Measurement, ResultsError, ResultsFile, Run
from cuquad.spec import ledger as L
from cuquad.spec import unmet as U
from cuquad.spec import verdict as V
from cuquad.spec.table import Row, Table, dump_toml, load_table

REPO = Path(__file__).resolve().parents[1]
TABLE_PATH = REPO / "spec" / "cuquad.toml"
CASES = REPO / "tests" / "cases" / "verdict"
CASE: dict[str, Any] = tomllib.loads((CASES / "ota_pass.toml").read_text())
RUN = Run(**CASE["run"])
BINDING: tuple[str, ...] = tuple(CASE["rows"]["binding"])  # views schematic and extracted
STRETCH: tuple[str, ...] = tuple(CASE["rows"]["stretch"])  # no views: measured in views_built
OTA_ROWS: tuple[str, ...] = BINDING + STRETCH  # every built row of the OTA
K: int = CASE["short"]["samples"]
MC = "ota.mc"
SETTLE, CM = "ota.settle", "ota.cm"

# row, process corner (the generator names a mismatch row's section), temp, vdd, sample, note
# (a count row's named row, a nominal row's item, or "")
MKey = tuple[str, str, float, float, "int | None", str]
Over = dict[MKey, "float | None"]  # a figure moved (None: left out)


def ota_table(tmp: Path) -> Table:
    """A copy of spec/cuquad.toml as it is (the OTA and its rows built from the schematic only),
    in the test's folder so that a test may edit it."""
    p = tmp / "ota_table.toml"
    p.write_text(TABLE_PATH.read_text())
    return load_table(p)


def test_the_case_holds_every_built_row_of_the_ota() -> None:
    """The synthetic results write a figure of every built row of the OTA, so that "every row
    passes" covers them all: the case's rows are exactly the table's built OTA rows, each built
    in the schematic only, and the case gives each a figure."""
    t = load_table(TABLE_PATH)
    built = {r.id: r for r in t.rows if r.cell == "ota" and r.built}
    assert set(OTA_ROWS) == set(built) and len(OTA_ROWS) == len(set(OTA_ROWS))
    assert {rid for rid, r in built.items() if r.kind == "binding"} == set(BINDING)
    assert {rid for rid, r in built.items() if r.kind == "stretch"} == set(STRETCH)
    assert all(r.views == () for rid, r in built.items() if rid in STRETCH)
    assert all(r.built_views == tuple(CASE["rows"]["views_built"]) for r in built.values())
    cell = next(c for c in t.cells if c.id == "ota")
    assert cell.built and cell.built_views == ("schematic",)
    for rid, r in built.items():
        if r.is_count:
            assert set(r.sample_rows) <= set(CASE["sample"]), rid
        else:
            assert rid in CASE["value"], rid


def measurements(t: Table, form: str = FULL, over: Over | None = None, k: int = K) -> list[Measurement]:
    """Every figure of the OTA's built rows in the schematic view: the whole grid (full form) or
    the CI corners (short form) of the nominal rows, one per item where the row has items, and
    ota.mc's figure of each named row for samples 0..samples-1 (full) or 0..k-1 (short)."""
    over = over or {}
    ci = {(p, float(temp)) for p, temp in t.corners.ci}
    ms: list[Measurement] = []
    for rid in OTA_ROWS:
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
            for item in row.items or ("",):  # a row with items (ota.startup): one figure per item
                key = (rid, c, temp, vdd, None, item)
                value = over[key] if key in over else CASE["value"][rid]
                if value is not None:
                    ms.append(Measurement(rid, corner, temp, vdd, value, note=item))
    return ms


AUTO = Form("auto")  # the form the bench writes for `form`: none in the full form, (short, K) in the short


def make_build(tmp: Path, t: Table, form: str = FULL, over: Over | None = None,
               declared: Form | None = AUTO, extra: list[Measurement] | None = None,
               drop: Any = None) -> Path:
    """A build of the OTA from its schematic: netlist and cell.json (no GDS, LEF or extraction),
    and results/schematic.json recording the build's inputs."""
    build = tmp / "build" / "ota"
    build.mkdir(parents=True, exist_ok=True)
    for name in ("ota.spice", "cell.json"):
        (build / name).write_text(f"synthetic {name} of ota\n")
    ms = measurements(t, form, over) + (extra or [])
    if drop is not None:
        ms = [m for m in ms if not drop(m)]
    if declared is AUTO:
        declared = Form(SHORT, K) if form == SHORT else None
    rf = ResultsFile(view="schematic", netlist="synthetic schematic netlist", run=RUN,
                     inputs=provenance.expected("sim-schematic", build, "ota"), measurements=ms,
                     form=declared)
    rf.write(build / "results" / "schematic.json")
    return build


def judge(t: Table, build: Path, ledger: set[tuple[str, str]] | None = None, form: str = FULL) -> V.CellVerdict:
    return V.judge_cell(t, ledger or set(), "ota", build, form=form)


def row_of(v: V.CellVerdict, row: str, view: str = "schematic") -> V.RowVerdict:
    for r in v.rows:
        if (r.row, r.view) == (row, view):
            return r
    raise AssertionError(f"{row} [{view}] not judged")


def point(r: V.RowVerdict, at: str) -> V.Point:
    return next(p for p in r.points if p.at == at)


SS_MM = V.at("ss_mm", 27.0, 1.08)
FF_MM = V.at("ff_mm", 27.0, 1.08)


def _mc(corner: str, sample: int, named: str, value: float | None) -> Over:
    return {(MC, corner, 27.0, 1.08, sample, named): value}


def _fail_settle(corner: str, n: int, value: float = 5e-3) -> Over:
    """Samples 0..n-1 at a corner fail ota.settle (their ota.cm stays well inside)."""
    out: Over = {}
    for s in range(n):
        out.update(_mc(corner, s, SETTLE, value))
    return out


# ---------------------------------------------------------------- the case passes whole


def test_ota_case_passes_in_the_schematic_only(tmp_path: Path) -> None:
    t = ota_table(tmp_path)
    v = judge(t, make_build(tmp_path, t))
    assert {(r.row, r.view, r.status) for r in v.rows} == (
        {(rid, "schematic", V.PASS) for rid in OTA_ROWS} | {(rid, "extracted", V.NOT_BUILT) for rid in BINDING})
    assert len(v.rows) == len(OTA_ROWS) + len(BINDING)  # each row once a view
    assert v.exit_status == 0 and v.failures == ()
    mc = row_of(v, MC)
    assert [(p.at, p.count, p.samples, p.failed) for p in mc.points] == [(SS_MM, 40, 40, ()), (FF_MM, 40, 40, ())]
    assert mc.per_sample == (SETTLE, CM) and mc.figure == 40
    assert list(v.views) == ["schematic"]  # the extracted view is not read


# ---------------------------------------------------------------- 1. ota.mc judged by other rows' limits


@pytest.mark.parametrize("corner", ["ss", "ff"])
@pytest.mark.parametrize("n_fail,status", [(3, V.FAIL), (2, V.PASS)])
def test_mc_37_fails_38_passes_at_one_corner(tmp_path: Path, corner: str, n_fail: int, status: str) -> None:
    t = ota_table(tmp_path)
    r = row_of(judge(t, make_build(tmp_path, t, over=_fail_settle(corner, n_fail))), MC)
    here, there = (SS_MM, FF_MM) if corner == "ss" else (FF_MM, SS_MM)
    assert r.status == status
    assert r.figure == 40 - n_fail and r.figure_at == here
    assert point(r, here).count == 40 - n_fail and point(r, there).count == 40
    assert point(r, here).failed == tuple((s, (SETTLE,)) for s in range(n_fail))
    assert point(r, there).ok is True and point(r, here).ok is (status == V.PASS)


# One sample's figure of one named row just past, at or just inside its limit, the other named
# row's figure well inside; two other samples of the same corner fail clearly, so the one sample
# decides the row: counted -> 38 (PASS), not counted -> 37 (FAIL).
EDGES = [
    (SETTLE, 1.0001e-3, False), (SETTLE, 1.0e-3, True), (SETTLE, 0.9999e-3, True),  # max 1e-3
    (CM, -25.0001e-3, False), (CM, -25.0e-3, True), (CM, -24.9999e-3, True),  # min -25 mV
    (CM, 25.0001e-3, False), (CM, 25.0e-3, True), (CM, 24.9999e-3, True),  # max 25 mV
]


@pytest.mark.parametrize("named,value,counted", EDGES, ids=[f"{n}={v}" for n, v, _ in EDGES])
def test_mc_sample_at_one_named_row_s_limit(tmp_path: Path, named: str, value: float, counted: bool) -> None:
    t = ota_table(tmp_path)
    over = _fail_settle("ff", 2)
    over.update(_mc("ff", 7, named, value))
    r = row_of(judge(t, make_build(tmp_path, t, over=over)), MC)
    p = point(r, FF_MM)
    assert p.count == (38 if counted else 37)
    assert r.status == (V.PASS if counted else V.FAIL)
    expect = [(0, (SETTLE,)), (1, (SETTLE,))] + ([] if counted else [(7, (named,))])
    assert list(p.failed) == expect  # sample 7 fails only the row whose figure moved
    assert point(r, SS_MM).count == 40


def test_mc_sample_failing_both_rows_names_both(tmp_path: Path) -> None:
    t = ota_table(tmp_path)
    over = {**_mc("ss", 4, SETTLE, 2e-3), **_mc("ss", 4, CM, 0.03)}
    v = judge(t, make_build(tmp_path, t, over=over))
    r = row_of(v, MC)
    assert point(r, SS_MM).failed == ((4, (SETTLE, CM)),) and r.status == V.PASS
    assert "failing samples: #4 (ota.settle, ota.cm)" in V.format_report(v)


def test_mc_failing_row_reasons_name_each_failing_sample(tmp_path: Path) -> None:
    t = ota_table(tmp_path)
    over = {**_fail_settle("ss", 2), **_mc("ss", 9, CM, -0.03)}
    r = row_of(judge(t, make_build(tmp_path, t, over=over)), MC)
    assert r.status == V.FAIL
    assert r.reasons == (f"{SS_MM}: 37 of 40 samples meet ota.settle and ota.cm, below min 38; "
                         f"failing samples #0 (ota.settle), #1 (ota.settle), #9 (ota.cm)",)


def _edit(build: Path, change: Any) -> None:
    p = build / "results" / "schematic.json"
    rf = ResultsFile.read(p)
    rf.measurements = change(rf.measurements)
    rf.write(p)


def _is(m: Measurement, corner: str, sample: int, note: str) -> bool:
    return m.row == MC and m.corner == corner and m.sample == sample and m.note == note


@pytest.mark.parametrize("damage,words", [
    ("cm_missing", "1 of 40 samples lack a figure (#5: ota.cm)"),
    ("settle_missing", "1 of 40 samples lack a figure (#5: ota.settle)"),
    ("cm_repeated", "samples [5] appear more than once"),
    ("cm_repeated_replacing_settle", "samples [5] appear more than once"),
    ("unknown_note", "figures of ['ota.idd'], not among the rows each sample must meet"),
    ("empty_note", "figures of [''], not among the rows each sample must meet"),
    ("unknown_note_replacing", "figures of ['ota.settl'], not among"),
    ("no_index", "figure(s) with no sample index"),
    ("index_40", "sample indices [40] outside 0..39"),
    ("index_minus_1", "sample indices [-1] outside 0..39"),
])
def test_mc_figures_missing_repeated_or_unknown_are_undecided(tmp_path: Path, damage: str, words: str) -> None:
    t = ota_table(tmp_path)
    build = make_build(tmp_path, t)

    def change(ms: list[Measurement]) -> list[Measurement]:
        k = next(i for i, m in enumerate(ms) if _is(m, "ff_mm", 5, CM))
        m = ms[k]
        if damage == "cm_missing":
            return ms[:k] + ms[k + 1:]
        if damage == "settle_missing":
            return [x for x in ms if not _is(x, "ff_mm", 5, SETTLE)]
        if damage == "cm_repeated":
            return ms + [m]
        if damage == "cm_repeated_replacing_settle":
            return [m if _is(x, "ff_mm", 5, SETTLE) else x for x in ms]
        if damage == "unknown_note":
            return ms + [Measurement(MC, "ff_mm", 27.0, 1.08, 1e-4, 5, "ota.idd")]
        if damage == "empty_note":
            return ms + [Measurement(MC, "ff_mm", 27.0, 1.08, 1e-4, 5, "")]
        if damage == "unknown_note_replacing":
            s = next(i for i, x in enumerate(ms) if _is(x, "ff_mm", 5, SETTLE))
            return ms[:s] + [Measurement(MC, "ff_mm", 27.0, 1.08, 1e-4, 5, "ota.settl")] + ms[s + 1:]
        if damage == "no_index":
            return ms + [Measurement(MC, "ff_mm", 27.0, 1.08, 1e-4, None, CM)]
        i = {"index_40": 40, "index_minus_1": -1}[damage]
        return ms + [Measurement(MC, "ff_mm", 27.0, 1.08, 1e-4, i, CM)]
    _edit(build, change)
    v = judge(t, build, {(MC, "schematic")})
    r = row_of(v, MC)
    assert r.status == V.UNDECIDED and r.figure is None
    assert words in " ".join(r.reasons), r.reasons
    assert v.exit_status == 1  # a ledger row undecided


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, None, True, "1e-4"])
def test_mc_figure_not_a_finite_number_is_refused(tmp_path: Path, bad: Any) -> None:
    """A per-sample figure that is not a finite number: the results file is refused at read, and
    every row of its view is UNDECIDED."""
    t = ota_table(tmp_path)
    build = make_build(tmp_path, t)
    p = build / "results" / "schematic.json"
    data = json.loads(p.read_text())
    m = next(x for x in data["measurements"] if x["row"] == MC and x["note"] == CM and x["sample"] == 11)
    m["value"] = bad
    p.write_text(json.dumps(data))
    with pytest.raises(ResultsError):
        ResultsFile.read(p)
    v = judge(t, build, {(MC, "schematic")})
    assert row_of(v, MC).status == V.UNDECIDED and v.exit_status == 1


def _count_row(min_: float = 38.0) -> Row:
    return Row(id="x.mc", kind="binding", what="samples meeting x.a and x.b, of 40", state="built",
               views=("schematic",), min=min_, process=("tt", "ss"), temp_c=(27.0,), vdd=(1.2,),
               mismatch=True, samples=40)


NAMED = {"x.a": Row(id="x.a", kind="binding", what="a", state="built", max=1.0),
         "x.b": Row(id="x.b", kind="binding", what="b", state="built", min=-1.0, max=1.0)}
SECTIONS = {"tt": "tt_mm", "ss": "ss_mm", "ff": "ff_mm"}
NO_INPUTS = provenance.Inputs({"design:none": ("(none)", provenance.MISSING)})


def _count_rf(n_in: dict[str, int], form: Form | None = None, n: int = 40) -> ResultsFile:
    """x.mc's figures: at each section, samples 0..n_in-1 meet both rows, the rest fail x.a."""
    ms = []
    for corner, good in n_in.items():
        for s in range(n):
            ms.append(Measurement("x.mc", corner, 27.0, 1.2, 0.5 if s < good else 1.5, s, "x.a"))
            ms.append(Measurement("x.mc", corner, 27.0, 1.2, 0.0, s, "x.b"))
    return ResultsFile("schematic", "n", RUN, NO_INPUTS, ms, form)


@pytest.mark.parametrize("order", [(38, 39), (39, 38)])
def test_mc_picks_least_count_either_order(order: tuple[int, int]) -> None:
    rf = _count_rf({"tt_mm": order[0], "ss_mm": order[1]})
    least_at = V.at("tt_mm" if order[0] < order[1] else "ss_mm", 27.0, 1.2)
    greatest_at = V.at("ss_mm" if order[0] < order[1] else "tt_mm", 27.0, 1.2)
    r = V.judge_row(_count_row(), "schematic", rf, sections=SECTIONS, rows=NAMED)
    assert r.status == V.PASS and (r.figure, r.figure_at) == (38, least_at)
    assert (r.least, r.least_at, r.greatest, r.greatest_at) == (38, least_at, 39, greatest_at)
    r39 = V.judge_row(_count_row(39.0), "schematic", rf, sections=SECTIONS, rows=NAMED)
    assert r39.status == V.FAIL and r39.figure_at == least_at
    assert [p.at for p in r39.points if p.ok is False] == [least_at]


@pytest.mark.parametrize("rows", [None, {"x.a": NAMED["x.a"]}, {"x.b": NAMED["x.b"]}],
                         ids=["no_rows", "x.b_missing", "x.a_missing"])
def test_mc_named_row_not_in_the_table_is_undecided(rows: dict[str, Row] | None) -> None:
    r = V.judge_row(_count_row(), "schematic", _count_rf({"tt_mm": 40, "ss_mm": 40}), sections=SECTIONS, rows=rows)
    assert r.status == V.UNDECIDED and "is not a row of the table" in r.reasons[0]


def test_mc_named_row_without_a_limit_is_undecided() -> None:
    rows = dict(NAMED, **{"x.b": Row(id="x.b", kind="stretch", what="b", state="not built")})
    r = V.judge_row(_count_row(), "schematic", _count_rf({"tt_mm": 40, "ss_mm": 40}), sections=SECTIONS, rows=rows)
    assert r.status == V.UNDECIDED and "no single figure with a limit" in r.reasons[0]


def test_mc_row_of_the_table_names_its_rows() -> None:
    t = load_table(TABLE_PATH)
    assert t.row(MC).sample_rows == (SETTLE, CM) and t.row(MC).sample_max is None
    assert t.row(SETTLE).upper == 1.0e-3 and t.row(SETTLE).lower is None
    assert (t.row(CM).lower, t.row(CM).upper) == (-25e-3, 25e-3)


# ---------------------------------------------------------------- 2. views and cells built in part


def test_not_built_view_is_printed_not_judged(tmp_path: Path) -> None:
    t = ota_table(tmp_path)
    v = judge(t, make_build(tmp_path, t))
    for rid in BINDING:
        r = row_of(v, rid, "extracted")
        assert r.status == V.NOT_BUILT and r.reasons == (V.VIEW_NOT_BUILT,) and r.figure is None
        assert r.points == ()
    assert all(x[1] == "schematic" for x in v.met_not_in_ledger)
    text = V.format_report(v)
    assert "ota.settle [extracted]: NOT BUILT; not built" in text
    assert "not built: view not built (not judged, not a pass)" in text


def test_cell_without_layout_has_its_gates_not_built(tmp_path: Path) -> None:
    t = ota_table(tmp_path)
    build = make_build(tmp_path, t)
    # a failing sign-off file left in the build is not read: the cell's layout is not built
    (build / "signoff").mkdir()
    (build / "signoff" / "drc.json").write_text((CASES / "drc_one_klayout_marker.json").read_text())
    v = judge(t, build)
    assert set(v.gates) == set(V.GATES)
    for name, g in v.gates.items():
        assert g.status == V.NOT_BUILT and g.reasons == ("the cell's layout is not built",), name
        assert set(g.terms) == set(V.GATE_TERMS[name]) and all(x is None for x in g.terms.values())
    assert v.failures == () and v.exit_status == 0
    text = V.format_report(v)
    assert "DRC: not built (the cell's layout is not built): not judged, cannot pass" in text
    assert "not built: DRC, LVS, PEX, ABUT" in text
    assert not any(k.startswith("file:drc") or k.startswith("step:drc") for k in v.state)


def test_cell_without_layout_fails_on_a_failing_ledger_row(tmp_path: Path) -> None:
    t = ota_table(tmp_path)
    over: Over = {(SETTLE, "ss", -20.0, 1.08, None, ""): 1.0001e-3}
    v = judge(t, make_build(tmp_path, t, over=over), {(SETTLE, "schematic")})
    assert row_of(v, SETTLE).status == V.FAIL and v.exit_status == 1
    assert v.failures == ("ota.settle [schematic]: in the ledger and FAIL",)


def test_ledger_entry_naming_a_not_built_view_fails(tmp_path: Path) -> None:
    t = ota_table(tmp_path)
    v = judge(t, make_build(tmp_path, t), {(SETTLE, "extracted")})
    assert v.exit_status == 1 and v.failures == ("ota.settle [extracted]: in the ledger and NOT BUILT",)


def _ledger(tmp: Path, pairs: list[tuple[str, str]]) -> Path:
    p = tmp / "ledger.toml"
    p.write_text("".join(f'[[met]]\nrow = "{r}"\nview = "{v}"\nfigure = 1.0\nlimit = {{ max = 1.0 }}\nrun = "r"\n\n'
                         for r, v in pairs))
    return p


def _main(t: Table, build: Path, ledger: Path, *more: str) -> int:
    return V.main(["--cell", "ota", "--build", str(build), "--ledger", str(ledger), "--table", str(t.path), *more])


def test_main_cell_without_layout(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    t = ota_table(tmp_path)
    build = make_build(tmp_path, t)
    assert _main(t, build, _ledger(tmp_path, [])) == 0
    out = capsys.readouterr().out
    assert "views built: schematic; DRC, LVS, PEX and ABUT not built (the cell's layout is not built)" in out
    data = json.loads((build / "verdict.json").read_text())
    assert data["views_built"] == ["schematic"] and data["form"] == "full"
    assert {k: g["status"] for k, g in data["signoff"].items()} == {g: "NOT BUILT" for g in V.GATES}
    vf = V.read_verdict(build / "verdict.json")
    assert vf.signoff == {g: V.NOT_BUILT for g in V.GATES} and vf.views == ("schematic",)
    assert {(r.row, r.view): r.status for r in vf.rows}[(SETTLE, "extracted")] == V.NOT_BUILT
    assert vf.stale(build) == [] and vf.form == FULL
    # the ledger names a view that is not built: the verdict fails
    assert _main(t, build, _ledger(tmp_path, [(CM, "extracted")])) == 1
    assert "ota.cm [extracted]: in the ledger and NOT BUILT" in capsys.readouterr().out


def test_read_verdict_refuses_unknown_statuses_and_forms(tmp_path: Path) -> None:
    t = ota_table(tmp_path)
    build = make_build(tmp_path, t)
    _main(t, build, _ledger(tmp_path, []))
    good = json.loads((build / "verdict.json").read_text())
    p = tmp_path / "v.json"
    cases: list[tuple[Callable[[dict[str, Any]], object], str]] = [
        (lambda d: d["signoff"]["drc"].update(status="NOT_BUILT"), "signoff.drc.status"),
        (lambda d: d["rows"][0].update(status="not built"), "rows[0].status"),
        (lambda d: d.update(form="ci"), "form"),
        (lambda d: d.pop("form"), "form"),
        (lambda d: d.update(views_built=["gds"]), "views_built")]
    for change, words in cases:
        data = json.loads(json.dumps(good))
        change(data)
        p.write_text(json.dumps(data))
        with pytest.raises(V.VerdictError, match=re.escape(words)):
            V.read_verdict(p)


def test_ledger_update_never_adds_a_not_built_view(tmp_path: Path) -> None:
    t = ota_table(tmp_path)
    build = make_build(tmp_path, t)
    ledger = _ledger(tmp_path, [])
    assert _main(t, build, ledger) == 0
    added = L.update_ledger(ledger, t, build / "verdict.json")
    assert {(e.row, e.view) for e in added} == {(rid, "schematic") for rid in BINDING}  # no stretch row
    # a verdict claiming a view the table does not build is refused
    data = json.loads((build / "verdict.json").read_text())
    for r in data["rows"]:
        if (r["row"], r["view"]) == (SETTLE, "extracted"):
            r.update(status="PASS", figure=1e-4, figure_at="tt 27C 1.2V", run="r")
    (build / "verdict.json").write_text(json.dumps(data))
    before = ledger.read_text()
    with pytest.raises(L.LedgerError, match="built view"):
        L.update_ledger(ledger, t, build / "verdict.json")
    assert ledger.read_text() == before


def _unmet(t: Table, build: Path, ledger: Path, capsys: pytest.CaptureFixture[str]) -> str:
    misses = ledger.parent / "misses.toml"
    misses.write_text("")
    capsys.readouterr()
    assert U.main(["--build", str(build), "--table", str(t.path), "--ledger", str(ledger),
                   "--misses", str(misses)]) == 0
    return capsys.readouterr().out


def _section(out: str, title: str) -> list[str]:
    lines = out.splitlines()
    head = [i for i, ln in enumerate(lines) if ln.startswith(f"{title} (")]
    if not head:
        return []
    items = []
    for ln in lines[head[0] + 1:]:
        if not ln.startswith("  "):
            break
        items.append(ln.strip())
    return items


def test_unmet_lists_views_and_layout_not_built_once(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    t = ota_table(tmp_path)
    build = make_build(tmp_path, t)
    ledger = _ledger(tmp_path, [])
    assert _main(t, build, ledger) == 0
    out = _unmet(t, build, ledger, capsys)
    rows_nb = _section(out, "rows not built")
    for rid in BINDING:
        assert f"{rid} [extracted] (binding): view not built" in rows_nb
        assert f"{rid} [schematic] (binding): view not built" not in rows_nb
    assert not [x for x in out.splitlines() if any(rid in x for rid in STRETCH)]  # stretch rows built
    assert "ota: layout not built (DRC, LVS, PEX, ABUT)" in _section(out, "cells not built")
    assert "ota" not in _section(out, "cells not built")
    assert _section(out, "sign-off not passed") == []  # the NOT BUILT gates are listed once
    assert _section(out, "binding rows built but not met") == []
    assert not [x for x in _section(out, "binding rows whose verdict is missing or stale") if x.startswith("ota")]


def test_unmet_lists_a_not_built_gate_of_a_cell_whose_layout_is_built(
        tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    """A verdict that has DRC NOT BUILT for a cell whose table entry builds its layout judged
    another table: its gate is not passed."""
    t = ota_table(tmp_path)
    build = make_build(tmp_path, t)
    ledger = _ledger(tmp_path, [])
    _main(t, build, ledger)
    data = tomllib.loads(t.path.read_text())
    for c in data["cell"]:
        if c["id"] == "ota":
            del c["views_built"]
    for r in data["row"]:
        if r["id"] in BINDING:  # the stretch rows keep theirs: the specification gives them no views
            del r["views_built"]
    t.path.write_text(dump_toml(data))
    t2 = load_table(t.path)
    out = _unmet(t2, build, ledger, capsys)
    assert any("ota: DRC NOT BUILT" in x for x in _section(out, "sign-off not passed"))
    assert any("ota.settle [extracted]:" in x and "has the view not built, the table builds it" in x
               for x in _section(out, "binding rows whose verdict is missing or stale"))


def test_no_verdict_lists_only_built_views(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    t = ota_table(tmp_path)
    out = _unmet(t, tmp_path / "build" / "ota", _ledger(tmp_path, []), capsys)
    assert "ota.settle ['schematic']: no verdict.json for cell ota" in out


# ---------------------------------------------------------------- stretch rows measured in their views_built

RATIO, GAIN = "ota.az_current_ratio", "ota.dc_gain"


def test_stretch_rows_are_judged_in_their_views_built_only(tmp_path: Path) -> None:
    """The stretch rows the specification gives no views are judged in the views their
    views_built names (the schematic), at every point of their grid, and in no other view; they
    gate nothing and are never offered to the ledger."""
    t = ota_table(tmp_path)
    v = judge(t, make_build(tmp_path, t))
    for rid in STRETCH:
        assert t.row(rid).views == () and t.row(rid).built_views == ("schematic",)
        assert [(r.view, r.status) for r in v.rows if r.row == rid] == [("schematic", V.PASS)], rid
        r = row_of(v, rid)
        assert r.kind == "stretch" and not r.gates and len(r.points) == 18 and all(p.ok for p in r.points)
    assert row_of(v, RATIO).figure == 0.30 and row_of(v, RATIO).limit == {"max": 0.40}
    assert row_of(v, GAIN).figure == 60.0 and row_of(v, GAIN).limit == {"min_db": 55.0}
    assert not [x for x in v.met_not_in_ledger if x[0] in STRETCH]
    text = V.format_report(v)
    for rid in STRETCH:
        assert f"{rid} [schematic]: PASS" in text and f"{rid} [extracted]" not in text


# one figure of a stretch row just past, at or just inside its limit (max 0.40; min 55 dB)
STRETCH_EDGES = [(RATIO, 0.4001, V.FAIL), (RATIO, 0.40, V.PASS), (RATIO, 0.3999, V.PASS),
                 (GAIN, 54.999, V.FAIL), (GAIN, 55.0, V.PASS), (GAIN, 55.001, V.PASS)]


@pytest.mark.parametrize("rid,value,status", STRETCH_EDGES, ids=[f"{r}={x}" for r, x, _ in STRETCH_EDGES])
@pytest.mark.parametrize("where", [("ss", -20.0, 1.08), ("ff", 85.0, 1.2)])
def test_stretch_row_one_point_at_its_limit(tmp_path: Path, rid: str, value: float, status: str,
                                           where: tuple[str, float, float]) -> None:
    """A stretch row judged in its views_built fails on one point past its limit, and fails
    alone: every other row passes, and the cell's verdict exits 0 (a stretch row gates nothing)."""
    t = ota_table(tmp_path)
    v = judge(t, make_build(tmp_path, t, over={(rid, *where, None, ""): value}))
    r = row_of(v, rid)
    assert r.status == status and r.figure == value and r.figure_at == V.at(*where)
    assert [p.at for p in r.points if p.ok is False] == ([V.at(*where)] if status == V.FAIL else [])
    assert all(x.status == V.PASS for x in v.rows if x.view == "schematic" and x.row != rid)
    assert v.exit_status == 0 and v.failures == ()


@pytest.mark.parametrize("rid", [RATIO, GAIN])
def test_stretch_row_point_missing_is_undecided(tmp_path: Path, rid: str) -> None:
    """A stretch row's figure missing at one point of its grid in its built view: UNDECIDED,
    never a pass; the other rows pass; it gates nothing."""
    t = ota_table(tmp_path)
    v = judge(t, make_build(tmp_path, t, over={(rid, "tt", 27.0, 1.2, None, ""): None}))
    r = row_of(v, rid)
    assert r.status == V.UNDECIDED and r.missing == (V.at("tt", 27.0, 1.2),)
    assert all(x.status == V.PASS for x in v.rows if x.view == "schematic" and x.row != rid)
    assert v.exit_status == 0


def test_stretch_row_with_views_built_in_two_views_is_judged_in_both(tmp_path: Path) -> None:
    """With the OTA cell building every view and ota.dc_gain's views_built naming the schematic
    and the extracted views, the row is judged in both; the extracted results missing, it is
    UNDECIDED there (never NOT BUILT, never a pass)."""
    t = ota_table(tmp_path)
    data = tomllib.loads(t.path.read_text())
    del next(c for c in data["cell"] if c["id"] == "ota")["views_built"]
    next(r for r in data["row"] if r["id"] == GAIN)["views_built"] = ["schematic", "extracted"]
    t.path.write_text(dump_toml(data))
    t2 = load_table(t.path)
    v = judge(t2, make_build(tmp_path, t2))
    assert [(r.view, r.status) for r in v.rows if r.row == GAIN] == [("schematic", V.PASS),
                                                                      ("extracted", V.UNDECIDED)]
    assert [(r.view, r.status) for r in v.rows if r.row == RATIO] == [("schematic", V.PASS)]


# ---------------------------------------------------------------- 3. the short form


CI_POINT = ("ss", -20.0, 1.08)


def test_short_form_case_passes(tmp_path: Path) -> None:
    t = ota_table(tmp_path)
    v = judge(t, make_build(tmp_path, t, SHORT), form=SHORT)
    assert all(r.status == V.PASS for r in v.rows if r.view == "schematic"), [(r.row, r.reasons) for r in v.rows]
    assert v.form == SHORT and v.exit_status == 0
    assert len(row_of(v, SETTLE).points) == 10  # five CI pairs, two supplies
    assert [(p.count, p.samples) for p in row_of(v, MC).points] == [(K, K), (K, K)]
    assert all(r.form == SHORT for r in v.rows)


@pytest.mark.parametrize("value,status", [
    (-25.0001e-3, V.FAIL), (-25.0e-3, V.PASS), (-24.9999e-3, V.PASS),  # min side
    (25.0001e-3, V.FAIL), (25.0e-3, V.PASS), (24.9999e-3, V.PASS),  # max side
])
@pytest.mark.parametrize("ci_point", [CI_POINT, ("tt", 27.0, 1.2), ("ff", 85.0, 1.08)])
def test_short_form_one_ci_point_of_a_window_row(tmp_path: Path, ci_point: tuple[str, float, float],
                                                 value: float, status: str) -> None:
    t = ota_table(tmp_path)
    over: Over = {(CM, *ci_point, None, ""): value}
    v = judge(t, make_build(tmp_path, t, SHORT, over), form=SHORT)
    r = row_of(v, CM)
    assert r.status == status and r.figure == value and r.figure_at == V.at(*ci_point)
    assert [p.at for p in r.points if p.ok is False] == ([V.at(*ci_point)] if status == V.FAIL else [])
    assert all(x.status == V.PASS for x in v.rows if x.view == "schematic" and x.row != CM)


def test_short_form_needs_every_ci_point(tmp_path: Path) -> None:
    t = ota_table(tmp_path)
    over: Over = {(SETTLE, *CI_POINT, None, ""): None}
    r = row_of(judge(t, make_build(tmp_path, t, SHORT, over), form=SHORT), SETTLE)
    assert r.status == V.UNDECIDED and r.missing == (V.at(*CI_POINT),)


@pytest.mark.parametrize("value,status", [(1.0001e-3, V.FAIL), (1.0e-3, V.PASS)])
def test_short_form_judges_a_grid_point_off_the_ci_corners(tmp_path: Path, value: float, status: str) -> None:
    t = ota_table(tmp_path)
    extra = [Measurement(SETTLE, "ss", 27.0, 1.2, value)]  # ss 27 C is not a CI pair
    r = row_of(judge(t, make_build(tmp_path, t, SHORT, extra=extra), form=SHORT), SETTLE)
    assert r.status == status and len(r.points) == 11


@pytest.mark.parametrize("m", [Measurement(SETTLE, "ss", 30.0, 1.2, 1e-4),
                               Measurement(SETTLE, "ss", 27.0, 1.2, 1e-4, 3),
                               Measurement(SETTLE, *CI_POINT, 1e-4)],
                         ids=["off_grid", "sample_on_nominal", "repeated_ci_point"])
def test_short_form_off_grid_or_repeated_is_undecided(tmp_path: Path, m: Measurement) -> None:
    t = ota_table(tmp_path)
    r = row_of(judge(t, make_build(tmp_path, t, SHORT, extra=[m]), form=SHORT), SETTLE)
    assert r.status == V.UNDECIDED


def test_short_results_judged_in_the_full_form_are_undecided(tmp_path: Path) -> None:
    t = ota_table(tmp_path)
    v = judge(t, make_build(tmp_path, t, SHORT), {(SETTLE, "schematic")})
    for rid in OTA_ROWS:
        r = row_of(v, rid)
        assert r.status == V.UNDECIDED and "the full form judges only a full run" in r.reasons[0]
    assert v.exit_status == 1


def test_full_results_judged_in_the_short_form_take_every_point(tmp_path: Path) -> None:
    t = ota_table(tmp_path)
    over: Over = {(SETTLE, "ss", 27.0, 1.2, None, ""): 2e-3, **_fail_settle("ss", 3)}
    v = judge(t, make_build(tmp_path, t, FULL, over, declared=Form(FULL)), form=SHORT)
    assert row_of(v, SETTLE).status == V.FAIL  # a point off the CI corners, there and judged
    r = row_of(v, MC)
    assert r.status == V.FAIL and point(r, SS_MM).count == 37 and point(r, SS_MM).samples == 40


@pytest.mark.parametrize("corner", ["ss", "ff"])
@pytest.mark.parametrize("n_fail,status", [(3, V.FAIL), (2, V.PASS), (0, V.PASS)])
def test_short_form_count_of_k(tmp_path: Path, corner: str, n_fail: int, status: str) -> None:
    t = ota_table(tmp_path)
    v = judge(t, make_build(tmp_path, t, SHORT, _fail_settle(corner, n_fail)), form=SHORT)
    r = row_of(v, MC)
    here, there = (SS_MM, FF_MM) if corner == "ss" else (FF_MM, SS_MM)
    assert r.status == status
    assert (point(r, here).count, point(r, here).samples) == (K - n_fail, K)
    assert point(r, there).count == K and r.figure == K - n_fail
    if n_fail:
        assert r.figure_at == here
    if status == V.FAIL:
        assert r.reasons[0].startswith(f"{here}: 5 of 8 samples meet ota.settle and ota.cm, "
                                       f"3 failing, more than the 2 the row allows")


@pytest.mark.parametrize("damage,words", [
    ("one_sample_gone", "1 of 8 samples lack a figure (#7: ota.settle, ota.cm)"),
    ("sample_past_k", "sample indices [8] outside 0..7"),
    ("cm_gone", "1 of 8 samples lack a figure (#3: ota.cm)"),
])
def test_short_form_k_mismatch_is_undecided(tmp_path: Path, damage: str, words: str) -> None:
    t = ota_table(tmp_path)
    extra: list[Measurement] = []
    drop: Any = None
    if damage == "one_sample_gone":  # the file says 8 samples, 7 are there
        def drop(m: Measurement) -> bool:
            return m.row == MC and m.corner == "ss_mm" and m.sample == 7
    elif damage == "sample_past_k":
        extra = [Measurement(MC, "ss_mm", 27.0, 1.08, 1e-4, 8, n) for n in (SETTLE, CM)]
    else:
        def drop(m: Measurement) -> bool:
            return _is(m, "ss_mm", 3, CM)
    r = row_of(judge(t, make_build(tmp_path, t, SHORT, extra=extra, drop=drop), form=SHORT), MC)
    assert r.status == V.UNDECIDED and words in " ".join(r.reasons), r.reasons


def test_short_form_count_needs_the_file_s_form(tmp_path: Path) -> None:
    t = ota_table(tmp_path)
    v = judge(t, make_build(tmp_path, t, SHORT, declared=None), form=SHORT)
    r = row_of(v, MC)
    assert r.status == V.UNDECIDED and "does not say its form" in r.reasons[0]
    assert row_of(v, SETTLE).status == V.PASS  # a nominal row needs no sample count


def test_short_form_more_samples_than_the_row_is_undecided(tmp_path: Path) -> None:
    t = ota_table(tmp_path)
    r = row_of(judge(t, make_build(tmp_path, t, SHORT, declared=Form(SHORT, 41)), form=SHORT), MC)
    assert r.status == V.UNDECIDED and "more than the row's 40" in r.reasons[0]


GARBLED_FORMS: list[Any] = [
    {"name": "short"}, {"name": "short", "samples": 0}, {"name": "short", "samples": "8"},
    {"name": "short", "samples": True}, {"name": "short", "samples": 8.0}, {"name": "shrt", "samples": 8},
    {"name": "short", "samples": 8, "seed": 1}, {"name": "full", "samples": 40}, {}, "short", None, [8],
]


@pytest.mark.parametrize("form", GARBLED_FORMS, ids=[json.dumps(f) for f in GARBLED_FORMS])
def test_garbled_form_field_is_refused(tmp_path: Path, form: Any) -> None:
    t = ota_table(tmp_path)
    build = make_build(tmp_path, t, SHORT)
    p = build / "results" / "schematic.json"
    data = json.loads(p.read_text())
    data["form"] = form
    p.write_text(json.dumps(data))
    with pytest.raises(ResultsError, match="form"):
        ResultsFile.read(p)
    v = judge(t, build, {(SETTLE, "schematic")}, form=SHORT)
    assert all(r.status == V.UNDECIDED for r in v.rows if r.view == "schematic")
    assert v.views["schematic"]["status"] == "garbled or failed" and v.exit_status == 1


def test_form_field_round_trip(tmp_path: Path) -> None:
    t = ota_table(tmp_path)
    for declared in (Form(SHORT, K), Form(FULL), None):
        build = make_build(tmp_path / str(declared), t, SHORT, declared=declared)
        p = build / "results" / "schematic.json"
        assert ResultsFile.read(p).form == declared
        assert ("form" in json.loads(p.read_text())) is (declared is not None)


def test_short_form_verdict_is_refused_by_the_ledger(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    t = ota_table(tmp_path)
    build = make_build(tmp_path, t, SHORT)
    ledger = _ledger(tmp_path, [])
    assert _main(t, build, ledger, "--form", "short") == 0
    vf = V.read_verdict(build / "verdict.json")
    assert vf.form == SHORT and all(r.status == V.PASS for r in vf.rows if r.view == "schematic")
    before = ledger.read_text()
    with pytest.raises(L.LedgerError, match="short-form verdict"):
        L.update_ledger(ledger, t, build / "verdict.json")
    best = tmp_path / "best.toml"
    best.write_text((REPO / "spec" / "best.toml").read_text())
    assert L.main(["--update", "--build", str(build), "--ledger", str(ledger), "--table", str(t.path),
                   "--best", str(best)]) == 2
    assert ledger.read_text() == before
    out = capsys.readouterr().out
    assert "met in the short form only" in out and "form: short" in out


def test_ledger_row_failing_in_the_short_form_fails(tmp_path: Path) -> None:
    t = ota_table(tmp_path)
    over: Over = {(SETTLE, *CI_POINT, None, ""): 1.0001e-3}
    ledger = _ledger(tmp_path, [(SETTLE, "schematic")])
    build = make_build(tmp_path, t, SHORT, over)
    assert _main(t, build, ledger, "--form", "short") == 1
    assert _main(t, build, _ledger(tmp_path, [(CM, "schematic")]), "--form", "short") == 0
    build2 = make_build(tmp_path / "b2", t, SHORT, _fail_settle("ff", 3))
    assert _main(t, build2, _ledger(tmp_path, [(MC, "schematic")]), "--form", "short") == 1


def test_unmet_lists_rows_met_only_in_the_short_form(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    t = ota_table(tmp_path)
    build = make_build(tmp_path, t, SHORT, _fail_settle("ss", 3))
    ledger = _ledger(tmp_path, [(CM, "schematic")])
    _main(t, build, ledger, "--form", "short")
    out = _unmet(t, build, ledger, capsys)
    short = _section(out, "binding rows met only in the short form (full cross not run)")
    assert sorted(x.split(":")[0] for x in short) == sorted(
        f"{rid} [schematic]" for rid in BINDING if rid not in (CM, MC))  # cm in the ledger, mc failing
    assert all("PASS in the short form" in x and "not in the ledger" in x for x in short)
    assert [x.split(":")[0] for x in _section(out, "binding rows built but not met")] == ["ota.mc [schematic]"]
    # the same rows met in the full form are not listed there
    build_full = make_build(tmp_path / "full", t)
    _main(t, build_full, ledger)
    out = _unmet(t, build_full, ledger, capsys)
    assert _section(out, "binding rows met only in the short form (full cross not run)") == []


def test_short_form_of_a_row_with_no_ci_point_is_undecided() -> None:
    row = Row(id="x.y", kind="binding", what="y", state="built", views=("schematic",), max=1.0,
              process=("ss",), temp_c=(27.0,), vdd=(1.2,), mismatch=False)
    rf = ResultsFile("schematic", "n", RUN, NO_INPUTS, [Measurement("x.y", "ss", 27.0, 1.2, 0.5)])
    assert V.judge_row(row, "schematic", rf, form=SHORT, ci=(("ss", -20.0),)).status == V.UNDECIDED
    assert V.judge_row(row, "schematic", rf, form=SHORT, ci=(("ss", 27.0),)).status == V.PASS
    assert V.judge_row(row, "schematic", rf).status == V.PASS
