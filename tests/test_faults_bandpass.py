"""The band-pass biquad's schematic faults (tests/faults/bandpass_terms.toml): each a patch of the
biquad's generator applied to a copy of the tree; the copy's netlist is generated
(`python -m cuquad.cells --cell bandpass`) and the biquad's benches run in CI's short form on the
named row (`python -m cuquad.benches ... --rows ROW --form short`; bandpass.thd runs the tones
run first, as the bench does for it); the row's verdict must FAIL at the named condition point.
The same rows on the unpatched design are the control and must PASS, or nothing counts as
caught: the flow's short form of the biquad, run before the tests, measured them in
build/bandpass, and the control judges them there once the unpatched copy is shown to generate
the same netlist and the results to be fresh (tests/controls.py). A bench that could not run (non-zero exit, a
failure file) caught nothing. A case spec/misses.toml lists carries the listed-miss mark
(tests/conftest.py's listed_miss); a fault the terms list as a miss (`miss = true`) is one.
"""

from __future__ import annotations

import tomllib
from pathlib import Path
from typing import Any

import pytest

from conftest import ROOT, apply_patch, copy_tree, jobs_per_test, listed_miss
from controls import fresh_results, main_build
from test_faults import run  # the same python -m in a copy of the tree
from test_faults_ota import NotCaught, judge_caught
from test_faults_ota import judge_short as judge_one
from cuquad.results import ResultsError, ResultsFile
from cuquad.spec import verdict as V

TERMS = ROOT / "tests" / "faults" / "bandpass_terms.toml"
CATALOG: list[dict[str, Any]] = tomllib.loads(TERMS.read_text())["fault"]
JOBS = str(jobs_per_test())  # one ngspice thread a run, on this test's share of the cores
THIS = "tests/test_faults_bandpass.py"
CAUGHT_TEST = f"{THIS}::test_bandpass_fault_is_caught"


def prepared_copy(dst: Path, patch: Path | None) -> Path:
    copy = copy_tree(dst)
    if patch is not None:
        apply_patch(copy, patch)
    g = run(copy, "cuquad.cells", "--cell", "bandpass", "--out", "build/bandpass")
    assert g.returncode == 0, g.stderr
    return copy


def row_verdicts(copy: Path, rows: list[str]) -> dict[str, V.RowVerdict]:
    """The short-form verdicts of band-pass rows measured together (one bench run) on the copy's
    schematic."""
    res = copy / "build" / "bandpass" / "results" / "schematic.json"
    r = run(copy, "cuquad.benches", "--netlist", "build/bandpass/bandpass.spice",
            "--variant", "build/bandpass/cell.json", "--view", "schematic", "--out", "build/bandpass/sim/schematic",
            "--results", str(res), "--rows", *rows, "--form", "short", "--jobs", JOBS)
    if r.returncode != 0:
        raise NotCaught(f"the bench of {rows} could not run (exit {r.returncode}):\n{r.stderr[-2000:]}")
    try:
        rf = ResultsFile.read(res)
    except ResultsError as e:
        raise NotCaught(f"the bench of {rows} left no readable results: {e}") from e
    return judge_short(rf, copy, rows)


def judge_short(rf: ResultsFile, copy: Path, rows: list[str]) -> dict[str, V.RowVerdict]:
    """The short-form verdicts of band-pass rows from a results file (the OTA's faults judge
    theirs the same way)."""
    return {row: judge_one(rf, copy, row) for row in rows}


def figures(rv: V.RowVerdict) -> str:
    """The row's figure at every point, for the log (and the terms file's header)."""
    return ", ".join(f"{x.at} {x.value:.6g}{'' if x.ok else ' FAIL'}" for x in rv.points if x.value is not None)


def test_catalog_names_the_specification_s_faults() -> None:
    table = tomllib.loads((ROOT / "spec" / "cuquad.toml").read_text())
    spec = {str(f["id"]): f for f in table["fault"]}
    misses = tomllib.loads((ROOT / "spec" / "misses.toml").read_text()).get("miss", [])
    listed = {str(m["test"]) for m in misses}
    for f in CATALOG:
        assert f["id"] in spec and "bandpass" in spec[f["id"]]["designs"], f["id"]
        assert f["row"] in spec[f["id"]]["caught_by"], (f["id"], f["row"])  # the row the specification names
        assert (ROOT / f["patch"]).is_file(), f["patch"]
        assert str(f["patch"]).startswith("tests/faults/bandpass_"), f["patch"]
        assert len(f["at"]) == 3
        # a miss is listed in spec/misses.toml, and only a miss is
        assert bool(f.get("miss", False)) == (f"{CAUGHT_TEST}[{f['id']}]" in listed), f["id"]
    assert {f["id"] for f in CATALOG} == {"ci2_large", "c3_open"}


def test_a_bench_that_cannot_run_caught_nothing(tmp_path: Path) -> None:
    """A copy whose netlist was never generated: the bench exits 1 with a failure file, which
    is not a caught fault."""
    copy = copy_tree(tmp_path / "tree")
    (copy / "build" / "bandpass").mkdir(parents=True)
    (copy / "build" / "bandpass" / "cell.json").write_text("{}")
    with pytest.raises(NotCaught, match="could not run"):
        row_verdicts(copy, ["bandpass.f0"])


@pytest.fixture(scope="module")
def control(tmp_path_factory: pytest.TempPathFactory) -> dict[str, V.RowVerdict]:
    """Every named row on the unpatched biquad: each must pass. The flow's short form of the
    biquad (`make signoff CELL=bandpass FORM=short`, run before the tests) measured every row of
    that design into build/bandpass; the copy is generated unpatched, its netlist must be the
    build's, and the build's results, fresh and of the short form, are judged
    (tests/controls.py)."""
    copy = prepared_copy(tmp_path_factory.mktemp("bandpass_control") / "tree", None)
    b = main_build("bandpass", copy)
    out = judge_short(fresh_results(b, "bandpass", form="short"), copy, sorted({str(f["row"]) for f in CATALOG}))
    for row, rv in out.items():
        print(f"control {row} {rv.status}: {figures(rv)}")
        assert rv.status == V.PASS, (row, rv.reasons)
    return out


@pytest.mark.flow
def test_control_unpatched_copy_passes(control: dict[str, V.RowVerdict]) -> None:
    assert set(control) == {str(f["row"]) for f in CATALOG}


@pytest.mark.flow
@pytest.mark.parametrize("fault", [pytest.param(f, id=str(f["id"]), marks=listed_miss(f"{CAUGHT_TEST}[{f['id']}]"))
                                   for f in CATALOG])
def test_bandpass_fault_is_caught(fault: dict[str, Any], control: dict[str, V.RowVerdict], tmp_path: Path) -> None:
    copy = prepared_copy(tmp_path / "tree", ROOT / str(fault["patch"]))
    row = str(fault["row"])
    rv = row_verdicts(copy, [row])[row]
    print(f"{fault['id']} {row} {rv.status}: {figures(rv)}")
    p, t, v = fault["at"]
    said = judge_caught(rv, V.at(str(p), float(t), float(v)))
    print(f"{fault['id']}: {said}")
