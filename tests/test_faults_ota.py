"""The OTA's schematic faults (tests/faults/ota_terms.toml): each a patch of the OTA's generator
applied to a copy of the tree; the copy's OTA netlist is generated and the OTA's benches run in
CI's short form on the named row only (`python -m cuquad.benches ... --rows ROW --form short`);
the row's verdict must FAIL at the named condition point. The same row on the unpatched design
is the control and must PASS, or nothing counts as caught: the flow's short form of the OTA, run
before the tests, measured it in build/ota, and the control judges it there once the unpatched
copy is shown to generate the same netlist and the results to be fresh (tests/controls.py). A
bench that could not run (non-zero exit, a failure file) caught nothing.
"""

from __future__ import annotations

import tomllib
from pathlib import Path
from typing import Any

import pytest

from conftest import ROOT, apply_patch, copy_tree, jobs_per_test, listed_miss
from controls import fresh_results, main_build
from test_faults import run  # the same python -m in a copy of the tree
from cuquad.results import ResultsError, ResultsFile
from cuquad.spec import verdict as V
from cuquad.spec.table import load_table

TERMS = ROOT / "tests" / "faults" / "ota_terms.toml"
CAUGHT_TEST = "tests/test_faults_ota.py::test_ota_fault_is_caught"
CATALOG: list[dict[str, Any]] = tomllib.loads(TERMS.read_text())["fault"]
JOBS = str(jobs_per_test())  # one ngspice thread a run, on this test's share of the cores


class NotCaught(AssertionError):
    """The row did not fail at the named point, or its bench could not run."""


def prepared_copy(dst: Path, patch: Path | None) -> Path:
    copy = copy_tree(dst)
    if patch is not None:
        apply_patch(copy, patch)
    g = run(copy, "cuquad.cells", "--cell", "ota", "--out", "build/ota")
    assert g.returncode == 0, g.stderr
    return copy


def row_verdict(copy: Path, row_id: str) -> V.RowVerdict:
    """The short-form verdict of one OTA row measured on the copy's schematic."""
    res = copy / "build" / "ota" / "results" / "schematic.json"
    r = run(copy, "cuquad.benches", "--netlist", "build/ota/ota.spice", "--variant", "build/ota/cell.json",
            "--view", "schematic", "--out", "build/ota/sim/schematic", "--results", str(res),
            "--rows", row_id, "--form", "short", "--jobs", JOBS)
    if r.returncode != 0:
        raise NotCaught(f"the bench of {row_id} could not run (exit {r.returncode}):\n{r.stderr[-2000:]}")
    try:
        rf = ResultsFile.read(res)
    except ResultsError as e:
        raise NotCaught(f"the bench of {row_id} left no readable results: {e}") from e
    return judge_short(rf, copy, row_id)


def judge_caught(rv: V.RowVerdict, at: str) -> str:
    """Caught: the row FAILs and the named point is among its failing points."""
    failing = [x.at for x in rv.points if x.ok is False]
    if rv.status != V.FAIL or at not in failing:
        raise NotCaught(f"{rv.row} is {rv.status} (failing at {failing}), not failing at {at}")
    fig = {x.at: x.value for x in rv.points}[at]
    return f"{rv.row} fails at {at}: {fig}"


def test_catalog_names_the_specification_s_faults() -> None:
    table = tomllib.loads((ROOT / "spec" / "cuquad.toml").read_text())
    spec_ids = {str(f["id"]) for f in table["fault"]}
    for f in CATALOG:
        assert f["id"] in spec_ids, f["id"]
        assert (ROOT / f["patch"]).is_file(), f["patch"]
        assert f["row"].startswith("ota."), f["row"]
        assert len(f["at"]) == 3
    assert {f["id"] for f in CATALOG} == {"steer_half_width", "c3_open"}


def test_judge_caught_needs_the_named_point_failing() -> None:
    pts = (V.Point("ff 85C 1.08V", "ff", 85.0, 1.08, value=0.0251, ok=False),
           V.Point("tt 27C 1.2V", "tt", 27.0, 1.2, value=0.001, ok=True))
    rv = V.RowVerdict(row="ota.cm", kind="binding", view="schematic", status=V.FAIL, limit={}, points=pts)
    assert "fails at ff 85C 1.08V" in judge_caught(rv, "ff 85C 1.08V")
    with pytest.raises(NotCaught):
        judge_caught(rv, "tt 27C 1.2V")  # that point passed
    undecided = V.RowVerdict(row="ota.cm", kind="binding", view="schematic", status=V.UNDECIDED, limit={},
                             points=pts)
    with pytest.raises(NotCaught):
        judge_caught(undecided, "ff 85C 1.08V")  # an undecided row caught nothing


def judge_short(rf: ResultsFile, copy: Path, row_id: str) -> V.RowVerdict:
    """The short-form verdict of one row (of the OTA, or of the biquad: tests/test_faults_bandpass.py) from a results file."""
    t = load_table(copy / "spec" / "cuquad.toml")
    return V.judge_row(t.row(row_id), "schematic", rf, sections=t.corners.mismatch_sections,
                       extended=t.corners.extended, acceptance=t.corners.process,
                       rows={x.id: x for x in t.rows}, form="short", ci=t.corners.ci)


@pytest.fixture(scope="module")
def control(tmp_path_factory: pytest.TempPathFactory) -> dict[str, V.RowVerdict]:
    """The named rows on the unpatched OTA: each must pass. The flow's short form of the OTA
    (`make signoff CELL=ota FORM=short`, run before the tests) measured every row of that design
    into build/ota; the copy is generated unpatched, its netlist must be the build's, and the
    build's results, fresh and of the short form, are judged (tests/controls.py)."""
    copy = prepared_copy(tmp_path_factory.mktemp("ota_control") / "tree", None)
    b = main_build("ota", copy)
    rf = fresh_results(b, "ota", form="short")
    out: dict[str, V.RowVerdict] = {}
    for row in sorted({str(f["row"]) for f in CATALOG}):
        rv = judge_short(rf, copy, row)
        assert rv.status == V.PASS, (row, rv.reasons)
        out[row] = rv
    return out


@pytest.mark.flow
def test_control_unpatched_copy_passes(control: dict[str, V.RowVerdict]) -> None:
    assert set(control) == {str(f["row"]) for f in CATALOG}


@pytest.mark.flow
@pytest.mark.parametrize("fault", [pytest.param(f, id=str(f["id"]), marks=listed_miss(f"{CAUGHT_TEST}[{f['id']}]"))
                                   for f in CATALOG])
def test_ota_fault_is_caught(fault: dict[str, Any], control: dict[str, V.RowVerdict], tmp_path: Path) -> None:
    copy = prepared_copy(tmp_path / "tree", ROOT / str(fault["patch"]))
    p, t, v = fault["at"]
    said = judge_caught(row_verdict(copy, str(fault["row"])), V.at(str(p), float(t), float(v)))
    print(f"{fault['id']}: {said}")


def test_terms_misses_match_the_listed_misses() -> None:
    """A fault the terms mark `miss = true` is listed in spec/misses.toml under this file's test
    case, and only such a fault is (the listed-miss mark then makes its failure expected)."""
    misses = tomllib.loads((ROOT / "spec" / "misses.toml").read_text()).get("miss", [])
    listed = {str(m["test"]) for m in misses}
    for f in CATALOG:
        assert bool(f.get("miss", False)) == (f"{CAUGHT_TEST}[{f['id']}]" in listed), f["id"]
