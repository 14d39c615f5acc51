"""The best full-form figures of binding rows not met (cuquad.spec.best, spec/best.toml), their
update by the ledger's update step and their place on the unmet list.

Verdicts are made as in tests/test_ledger_unmet.py: tests/cases/verdict/branch_pass.toml is
expanded into a temporary build by the helpers of test_verdict.py, single figures are moved
past a limit (the figures and the runs that write them are in tests/cases/best/runs.toml), and
`python -m cuquad.spec.verdict` judges the build. Garbled best files are in
tests/cases/best/garbled.toml."""

from __future__ import annotations

import dataclasses
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path
from typing import Any

import pytest

from cuquad.results import FULL, SHORT, Form, ResultsFile, Run
from cuquad.spec import best as B
from cuquad.spec import ledger as L
from cuquad.spec import unmet as U
from cuquad.spec import verdict as V
from cuquad.spec.table import Table, dump_toml, load_table

sys.path.insert(0, str(Path(__file__).resolve().parent))  # the helpers of test_verdict.py
from test_verdict import Key, Overrides, make_build, table, window_table  # noqa: E402

REPO = Path(__file__).resolve().parents[1]
BEST = REPO / "spec" / "best.toml"
LEDGER = REPO / "spec" / "ledger.toml"
CASES = REPO / "tests" / "cases" / "best"
CASE: dict[str, Any] = tomllib.loads((CASES / "runs.toml").read_text())
GARBLED: list[dict[str, str]] = tomllib.loads((CASES / "garbled.toml").read_text())["case"]
RUNS = {name: Run(**r) for name, r in CASE["run"].items()}
SETTLE, PED_MC, F0 = "branch.settle", "branch.pedestal_mc", "bandpass.f0"


# ---------------------------------------------------------------- helpers


def fresh_best(tmp: Path, name: str = "best.toml") -> Path:
    """A best file with the committed file's header comment and no entry."""
    p = tmp / name
    p.write_text(BEST.read_text())
    assert B.load_best(p, table()).entries == ()
    return p


def empty_ledger(tmp: Path) -> Path:
    p = tmp / "ledger.toml"
    head = [ln for ln in LEDGER.read_text().splitlines() if ln.startswith("#") and ln.strip() != L.EMPTY_MARK]
    p.write_text("\n".join(head + [L.EMPTY_MARK]) + "\n")
    return p


def point_at(spec: dict[str, Any], mismatch: bool = False) -> str:
    corner, temp, vdd = spec["at"]
    return V.at(f"{corner}_mm" if mismatch else corner, temp, vdd)


def settle_over(which: str) -> dict[Key, float | None]:
    s = CASE["settle"][which]
    return {(SETTLE, *s["at"], None): s["value"]}


def ped_mc_over(which: str) -> dict[Key, float | None]:
    p = CASE["pedestal_mc"]
    return {(PED_MC, *p["at"], i): p["value"] for i in range(p[f"{which}_failing"])}


def f0_over(which: str) -> dict[Key, float | None]:
    s = CASE["f0"][which]
    return {(F0, *s["at"], None): s["value"]}


def build_run(tmp: Path, t: Table, over: Overrides, run: str, cell: str = "branch",
              form: str = FULL, ledger: Path | None = None) -> Path:
    """A build whose results files carry run `run` of the case (a short run's files say their
    form, 8 samples), judged in `form`: verdict.json written beside them."""
    if cell == "branch":
        build = make_build(tmp, t, over=over)
    else:
        build = make_build(tmp, t, cell=cell, over=over, drc=None, lvs=None, pex=None, abut=None,
                           views=("schematic",))
    for p in sorted((build / "results").glob("*.json")):
        rf = ResultsFile.read(p)
        dataclasses.replace(rf, run=RUNS[run], form=Form(SHORT, 8) if form == SHORT else None).write(p)
    led = ledger if ledger is not None else empty_ledger(tmp)
    V.main(["--cell", cell, "--build", str(build), "--ledger", str(led), "--table", str(t.path),
            "--form", form])
    vf = V.read_verdict(build / "verdict.json")
    assert vf.form == form and vf.stale(build) == []
    return build


def entry(path: Path, t: Table, row: str, view: str = "schematic") -> B.BestEntry:
    return B.load_best(path, t).by_pair()[(row, view)]


def unmet_main(*args: str) -> tuple[int, str]:
    p = subprocess.run([sys.executable, "-m", "cuquad.spec.unmet", *args], capture_output=True,
                       text=True, cwd=REPO)
    return p.returncode, p.stdout + p.stderr


def not_met_lines(out: str) -> dict[str, str]:
    """The lines of the section "binding rows built but not met", by "row [view]"."""
    lines = out.splitlines()
    head = [i for i, ln in enumerate(lines) if ln.startswith("binding rows built but not met (")]
    items: dict[str, str] = {}
    for ln in lines[head[0] + 1:] if head else []:
        if not ln.startswith("  "):
            break
        items[ln.strip().split(":")[0]] = ln.strip()
    return items


# ---------------------------------------------------------------- the committed file


def test_committed_best_file_loads_with_its_header() -> None:
    """spec/best.toml exists, loads against the table and opens with its header comment."""
    t = table()
    best = B.load_best(BEST, t)
    text = BEST.read_text()
    assert text.startswith("# Best full-form figures of binding rows not met.")
    assert (B.EMPTY_MARK in text) == (best.entries == ())
    for e in best.entries:
        r = t.row(e.row)
        assert r.kind == "binding" and e.view in r.views and e.form == FULL and dict(e.limit) == r.limit()


def test_the_unmet_list_needs_the_best_file(tmp_path: Path) -> None:
    """A best file that is not there is an input missing: the unmet list and the ledger exit 2
    (the committed spec/best.toml must exist; a removed file is never read as "no entry")."""
    gone = tmp_path / "best.toml"
    with pytest.raises(B.BestError, match="missing"):
        B.load_best(gone, table())
    rc, out = unmet_main("--build", str(tmp_path / "build" / "branch"), "--best", str(gone))
    assert rc == 2 and "error:" in out and "best.toml: file is missing" in out
    assert L.main(["--ledger", str(LEDGER), "--best", str(gone)]) == 2


# ---------------------------------------------------------------- which figure is better

MAX = {"max": 0.2e-3}
MAX_DB = {"max_db": -40.0}
MIN = {"min": 60.0}
MIN_DB = {"min_db": 55.0}
WINDOW = {"min": 0.96e6, "max": 1.04e6}
WINDOW_DB = {"min_db": -3.0, "max_db": 3.0}
COUNT = {"min": 38.0, "sample_max": 1.0e-3, "samples": 40.0}
COUNT_NAMED = {"min": 38.0, "samples": 40.0}


@pytest.mark.parametrize("limit,good,bad", [
    # only a max: less is better; just past the max against further past it, and inside it
    (MAX, 0.2001e-3, 0.2002e-3), (MAX, 0.1e-3, 0.3e-3), (MAX_DB, -39.9, -39.8),
    # only a min: greater is better
    (MIN, 59.9, 59.8), (MIN, 70.0, 50.0), (MIN_DB, 54.9, 54.8),
    # a window: the smaller distance outside it; just past the min side against further past
    # the max side and the other way round, and inside against just past either side
    (WINDOW, 959999.0, 1040002.0), (WINDOW, 1040001.0, 959998.0), (WINDOW, 1.0e6, 959999.0),
    (WINDOW, 1.0e6, 1040001.0), (WINDOW, 0.95e6, 0.93e6), (WINDOW, 1.05e6, 1.07e6),
    (WINDOW_DB, -3.1, 3.2), (WINDOW_DB, 3.1, -3.2),
    # a count row (least count of samples meeting their limits, against min): greater is better
    (COUNT, 37.0, 36.0), (COUNT, 39.0, 37.0), (COUNT_NAMED, 37.0, 30.0),
])
def test_better_in_both_orders(limit: dict[str, float], good: float, bad: float) -> None:
    assert B.better(limit, good, bad) is True
    assert B.better(limit, bad, good) is False


def test_better_is_not_the_plain_order_of_a_window() -> None:
    """A window row's better figure is not simply the greater or the less one: 5 kHz above the
    window beats 10 kHz below it, and 5 kHz below beats 10 kHz above."""
    assert B.better(WINDOW, 1.045e6, 0.95e6) and not B.better(WINDOW, 0.95e6, 1.045e6)
    assert B.better(WINDOW, 0.955e6, 1.05e6) and not B.better(WINDOW, 1.05e6, 0.955e6)


@pytest.mark.parametrize("limit", [{}, {"sample_max": 1e-3}, {"samples": 40.0, "max": 1.0},
                                   {"samples": 40.0, "sample_max": 1e-3}])
def test_better_refuses_a_limit_of_no_kind(limit: dict[str, float]) -> None:
    with pytest.raises(ValueError):
        B.better(limit, 1.0, 2.0)


def test_better_refuses_a_figure_not_finite() -> None:
    with pytest.raises(ValueError):
        B.better(MAX, float("nan"), 1.0)


# ---------------------------------------------------------------- loading the file


@pytest.mark.parametrize("case", GARBLED, ids=[c["id"] for c in GARBLED])
def test_garbled_best_file_is_refused(tmp_path: Path, case: dict[str, str]) -> None:
    t = table()
    p = tmp_path / "best.toml"
    p.write_text(case["text"])
    with pytest.raises(B.BestError, match=case["match"]):
        B.load_best(p, t)
    rc, out = unmet_main("--build", str(tmp_path / "build" / "branch"), "--best", str(p))
    assert rc == 2 and "error:" in out, out
    # the ledger's update refuses too, and writes neither file
    build = build_run(tmp_path, t, {"schematic": settle_over("worse")}, "a")
    ledger = empty_ledger(tmp_path)
    before = (ledger.read_text(), p.read_text())
    assert L.main(["--update", "--build", str(build), "--ledger", str(ledger), "--best", str(p)]) == 2
    assert (ledger.read_text(), p.read_text()) == before


def test_a_changed_table_limit_makes_an_entry_stale(tmp_path: Path) -> None:
    """An entry keeps the limit it was judged against: once the table's limit changes, the file
    is refused (the entry is not carried over to the new limit, nor taken out silently)."""
    t = table()
    best = fresh_best(tmp_path)
    build = build_run(tmp_path, t, {"schematic": settle_over("worse")}, "a")
    B.update_best(best, t, build / "verdict.json")
    assert dict(entry(best, t, SETTLE).limit) == {"max": 0.2e-3}
    data = tomllib.loads(t.path.read_text())
    next(r for r in data["row"] if r["id"] == SETTLE)["max"] = 0.35e-3
    tp = tmp_path / "eased.toml"
    tp.write_text(dump_toml(data))
    with pytest.raises(B.BestError, match=r"branch.settle \[schematic\] is stale"):
        B.load_best(best, load_table(tp))
    rc, out = unmet_main("--build", str(build), "--best", str(best), "--table", str(tp))
    assert rc == 2 and "is stale" in out


# ---------------------------------------------------------------- the update


def test_update_records_rows_not_met_from_a_full_form_verdict(tmp_path: Path) -> None:
    t = table()
    best = fresh_best(tmp_path)
    over: Overrides = {"schematic": {**settle_over("worse"), **ped_mc_over("worse")}}
    build = build_run(tmp_path, t, over, "a")
    changes = B.update_best(best, t, build / "verdict.json")
    assert sorted((c.what, c.new.row, c.new.view) for c in changes) == [
        ("added", PED_MC, "schematic"), ("added", SETTLE, "schematic")]  # not a PASS row, not a stretch row
    e = entry(best, t, SETTLE)
    assert e.figure == CASE["settle"]["worse"]["value"] and e.at == point_at(CASE["settle"]["worse"])
    assert dict(e.limit) == {"max": 0.2e-3} and e.form == FULL
    # the run label names the command, the date and the commit of the results judged
    assert e.run == RUNS["a"].label()
    assert all(x in e.run for x in (RUNS["a"].command, RUNS["a"].date, f"commit {RUNS['a'].commit}"))
    c = entry(best, t, PED_MC)
    assert c.figure == 40 - CASE["pedestal_mc"]["worse_failing"]
    assert c.at == point_at(CASE["pedestal_mc"], mismatch=True)
    assert dict(c.limit) == {"min": 38.0, "sample_max": 1.0e-3, "samples": 40.0}
    text = best.read_text()
    assert B.EMPTY_MARK not in text and text.startswith(BEST.read_text().split(B.EMPTY_MARK)[0])


@pytest.mark.parametrize("first,second", [("worse", "better"), ("better", "worse")])
def test_update_replaces_only_on_a_better_figure(tmp_path: Path, first: str, second: str) -> None:
    """Two full-form runs in either order: the entry ends on the better figure, with the run
    that gave it; the worse one coming second leaves the file as it was."""
    t = table()
    best = fresh_best(tmp_path)
    runs = {first: "a", second: "b"}
    for which in (first, second):
        over: Overrides = {"schematic": {**settle_over(which), **ped_mc_over(which)}}
        build = build_run(tmp_path / which, t, over, runs[which])
        before = best.read_text()
        changes = {c.new.row: c.what for c in B.update_best(best, t, build / "verdict.json")}
        if which == first:
            assert changes == {SETTLE: "added", PED_MC: "added"}
        elif which == "better":
            assert changes == {SETTLE: "replaced", PED_MC: "replaced"}
        else:
            assert changes == {SETTLE: "kept", PED_MC: "kept"}
            assert best.read_text() == before
    e = entry(best, t, SETTLE)
    assert (e.figure, e.at, e.run) == (CASE["settle"]["better"]["value"], point_at(CASE["settle"]["better"]),
                                       RUNS[runs["better"]].label())
    c = entry(best, t, PED_MC)
    assert (c.figure, c.run) == (40 - CASE["pedestal_mc"]["better_failing"], RUNS[runs["better"]].label())
    assert len(B.load_best(best, t).entries) == 2


@pytest.mark.parametrize("first,second", [("worse", "better"), ("better", "worse")])
def test_update_of_a_window_row_keeps_the_one_nearer_the_window(tmp_path: Path, first: str, second: str) -> None:
    """bandpass.f0 (a window) 10 kHz below it and 5 kHz above it, in either order: the entry is
    the one 5 kHz above (the greater figure here, though the other side would be the less)."""
    t = window_table(tmp_path)
    best = tmp_path / "best.toml"
    best.write_text(BEST.read_text())
    runs = {first: "a", second: "b"}
    for which in (first, second):
        build = build_run(tmp_path / which, t, {"schematic": f0_over(which)}, runs[which], cell="bandpass")
        B.update_best(best, t, build / "verdict.json")
    e = entry(best, t, F0)
    assert (e.figure, e.at, e.run) == (CASE["f0"]["better"]["value"], point_at(CASE["f0"]["better"]),
                                       RUNS[runs["better"]].label())


def test_a_row_met_later_keeps_its_entry_and_leaves_the_unmet_list(tmp_path: Path) -> None:
    t = table()
    best = fresh_best(tmp_path)
    build = build_run(tmp_path / "a", t, {"schematic": settle_over("worse")}, "a")
    B.update_best(best, t, build / "verdict.json")
    before = best.read_text()
    met = build_run(tmp_path / "b", t, {}, "b")
    assert B.update_best(best, t, met / "verdict.json") == [] and best.read_text() == before
    rc, out = unmet_main("--build", str(met), "--best", str(best))
    assert rc == 0 and SETTLE not in "\n".join(not_met_lines(out))


def test_update_refuses_a_short_form_verdict(tmp_path: Path) -> None:
    t = table()
    best = fresh_best(tmp_path)
    ledger = empty_ledger(tmp_path)
    build = build_run(tmp_path, t, {"schematic": settle_over("better")}, "ci", form=SHORT)
    before = (best.read_text(), ledger.read_text())
    with pytest.raises(B.BestError, match="short-form verdict"):
        B.update_best(best, t, build / "verdict.json")
    with pytest.raises(B.BestError, match="short-form verdict"):
        B.plan_best(B.load_best(best, t), t, build / "verdict.json")
    assert L.main(["--update", "--build", str(build), "--ledger", str(ledger), "--best", str(best)]) == 2
    assert (best.read_text(), ledger.read_text()) == before


@pytest.mark.parametrize("changed", ["branch.spice", "results/schematic.json", "signoff/lvs.json"])
def test_update_refuses_a_stale_verdict(tmp_path: Path, changed: str) -> None:
    t = table()
    best = fresh_best(tmp_path)
    ledger = empty_ledger(tmp_path)
    build = build_run(tmp_path, t, {"schematic": settle_over("worse")}, "a")
    p = build / changed
    p.write_text(p.read_text() + " ")
    before = (best.read_text(), ledger.read_text())
    with pytest.raises(B.BestError, match="judged other inputs"):
        B.update_best(best, t, build / "verdict.json")
    assert L.main(["--update", "--build", str(build), "--ledger", str(ledger), "--best", str(best)]) == 2
    assert (best.read_text(), ledger.read_text()) == before


def test_update_refuses_a_verdict_of_other_limits(tmp_path: Path) -> None:
    t = table()
    best = fresh_best(tmp_path)
    build = build_run(tmp_path, t, {"schematic": settle_over("worse")}, "a")
    data = json.loads((build / "verdict.json").read_text())
    for r in data["rows"]:
        if r["row"] == SETTLE:
            r["limit"] = {"max": 0.25e-3}
    (build / "verdict.json").write_text(json.dumps(data))
    before = best.read_text()
    with pytest.raises(B.BestError, match="run the verdict again"):
        B.update_best(best, t, build / "verdict.json")
    assert best.read_text() == before


def test_a_refusal_of_the_best_update_leaves_the_ledger_unwritten(tmp_path: Path) -> None:
    """A verdict the ledger would take (its met rows judged against the table's limits) but the
    best update refuses (a row not met judged against other limits): the one command writes
    neither file."""
    t = table()
    best = fresh_best(tmp_path)
    ledger = empty_ledger(tmp_path)
    build = build_run(tmp_path, t, {"schematic": settle_over("worse")}, "a", ledger=ledger)
    data = json.loads((build / "verdict.json").read_text())
    for r in data["rows"]:
        if (r["row"], r["view"]) == (SETTLE, "schematic"):
            r["limit"] = {"max": 0.25e-3}
    (build / "verdict.json").write_text(json.dumps(data))
    before = (best.read_text(), ledger.read_text())
    assert L.main(["--update", "--build", str(build), "--ledger", str(ledger), "--best", str(best)]) == 2
    assert (best.read_text(), ledger.read_text()) == before
    alone = tmp_path / "alone"
    alone.mkdir()
    assert L.update_ledger(empty_ledger(alone), t, build / "verdict.json")  # the ledger alone takes it


def test_update_without_a_verdict_fails(tmp_path: Path) -> None:
    best = fresh_best(tmp_path)
    with pytest.raises(B.BestError, match="missing"):
        B.update_best(best, table(), tmp_path / "verdict.json")


def test_update_refuses_to_drop_a_comment_among_the_entries(tmp_path: Path) -> None:
    t = table()
    best = fresh_best(tmp_path)
    B.update_best(best, t, build_run(tmp_path / "a", t, {"schematic": settle_over("worse")}, "a")
                  / "verdict.json")
    best.write_text(best.read_text() + "# a note among the entries\n")
    before = best.read_text()
    build = build_run(tmp_path / "b", t, {"schematic": settle_over("better")}, "b")
    with pytest.raises(B.BestError, match="comment after the first entry"):
        B.update_best(best, t, build / "verdict.json")
    assert best.read_text() == before and not (tmp_path / "best.toml.new").exists()


def test_make_ledger_s_command_updates_ledger_and_best_together(
        tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    """`python -m cuquad.spec.ledger --update` (make ledger): met rows go to the ledger, rows not
    met to the best file, in one command; a garbled best file stops it before the ledger is
    written."""
    t = table()
    best = fresh_best(tmp_path)
    ledger = empty_ledger(tmp_path)
    build = build_run(tmp_path, t, {"schematic": settle_over("worse")}, "a", ledger=ledger)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[best]\n")
    before = ledger.read_text()
    assert L.main(["--update", "--build", str(build), "--ledger", str(ledger), "--best", str(garbled)]) == 2
    assert ledger.read_text() == before
    capsys.readouterr()
    assert L.main(["--update", "--build", str(build), "--ledger", str(ledger), "--best", str(best)]) == 0
    out = capsys.readouterr().out
    assert (SETTLE, "schematic") not in L.load_ledger(ledger, t).pairs()
    assert (SETTLE, "extracted") in L.load_ledger(ledger, t).pairs()
    assert set(B.load_best(best, t).by_pair()) == {(SETTLE, "schematic")}
    assert f"best: added {SETTLE} [schematic]: 0.0003 at {point_at(CASE['settle']['worse'])}" in out
    assert "1 entry added or replaced in" in out
    assert L.main(["--ledger", str(ledger), "--best", str(best)]) == 0
    out = capsys.readouterr().out
    assert "1 best full-form figure(s) recorded in" in out and f"{SETTLE} [schematic]: best full-form" in out


# ---------------------------------------------------------------- the unmet list

LINE = re.compile(r"^(?P<row>\S+ \[\w+\]): (?P<status>[A-Z ]+), "
                  r"(?:best full-form figure (?P<best>\S+) at (?P<best_at>.+?) \(run (?P<best_run>.+?)\)"
                  r"|(?P<none>no full-form figure recorded)); "
                  r"(?P<form>CI short form|full form)(?: figure (?P<fig>\S+) at (?P<fig_at>.+?)|: no figure), "
                  r"limit (?P<limit>.+?), run (?P<run>.+?)(?: -- .*)?$")


def parse(line: str) -> dict[str, str | None]:
    m = LINE.match(line)
    assert m is not None, line
    return m.groupdict()


@pytest.mark.parametrize("best_is,short_is", [("better", "worse"), ("worse", "better")])
def test_unmet_prints_best_and_short_form_figures_each_under_its_label(
        tmp_path: Path, best_is: str, short_is: str) -> None:
    """The best full-form figure recorded and CI's short-form figure differ, either one the
    better: each is printed under its own label with its own point and run, neither in the
    other's place; the short-form verdict is not taken into the best file."""
    t = table()
    best = fresh_best(tmp_path)
    full = build_run(tmp_path / "full", t, {"schematic": settle_over(best_is)}, "a")
    B.update_best(best, t, full / "verdict.json")
    recorded = best.read_text()
    short = build_run(tmp_path / "short", t, {"schematic": settle_over(short_is)}, "ci", form=SHORT)
    rc, out = unmet_main("--build", str(short), "--best", str(best))
    assert rc == 0
    lines = not_met_lines(out)
    got = parse(lines[f"{SETTLE} [schematic]"])
    b, s = CASE["settle"][best_is], CASE["settle"][short_is]
    assert got["status"] == "FAIL" and got["none"] is None
    assert (float(got["best"] or "nan"), got["best_at"], got["best_run"]) == (b["value"], point_at(b),
                                                                             RUNS["a"].label())
    assert got["form"] == "CI short form"
    assert (float(got["fig"] or "nan"), got["fig_at"], got["run"]) == (s["value"], point_at(s),
                                                                      RUNS["ci"].label())
    assert got["limit"] == "max 0.0002"
    # the short-form count rows (their files hold more samples than the short form's 8) have no
    # figure and nothing recorded
    ped = parse(lines[f"{PED_MC} [schematic]"])
    assert ped["none"] and ped["form"] == "CI short form" and ped["fig"] is None
    # the short-form verdict changes nothing in the best file
    with pytest.raises(B.BestError, match="short-form"):
        B.update_best(best, t, short / "verdict.json")
    assert best.read_text() == recorded


def test_unmet_labels_a_full_form_figure_and_a_row_with_nothing_recorded(tmp_path: Path) -> None:
    t = table()
    best = fresh_best(tmp_path)
    build = build_run(tmp_path, t, {"schematic": {**settle_over("worse"), **ped_mc_over("worse")}}, "a")
    rc, out = unmet_main("--build", str(build), "--best", str(best))
    got = parse(not_met_lines(out)[f"{SETTLE} [schematic]"])
    assert rc == 0 and got["none"] and got["best"] is None
    assert got["form"] == "full form" and float(got["fig"] or "nan") == CASE["settle"]["worse"]["value"]
    B.update_best(best, t, build / "verdict.json")
    rc, out = unmet_main("--build", str(build), "--best", str(best))
    lines = not_met_lines(out)
    got = parse(lines[f"{SETTLE} [schematic]"])
    assert got["none"] is None and got["best"] == got["fig"] and got["best_run"] == got["run"] == RUNS["a"].label()
    assert got["form"] == "full form"
    ped = parse(lines[f"{PED_MC} [schematic]"])
    assert ped["best"] == ped["fig"] == str(40 - CASE["pedestal_mc"]["worse_failing"])


def test_unmet_list_function_prints_an_entry_given_to_it() -> None:
    """unmet_list takes the best entries by (row, view) and prints them on the row's line."""
    t = table()
    row = t.row(SETTLE)
    e = B.BestEntry(SETTLE, "schematic", 0.22e-3, "ff 85C 1.2V", row.limit(), RUNS["b"].label())
    jr = V.JudgedRow(SETTLE, "binding", "schematic", V.FAIL, 0.3e-3, "ss -20C 1.08V", row.limit(),
                     RUNS["ci"].label(), ())
    others = tuple(V.JudgedRow(r.id, r.kind, v, V.PASS, 1.0, "tt 27C 1.2V", r.limit(), "r", ())
                   for r in t.rows if r.cell == "branch" and r.built for v in r.views
                   if (r.id, v) != (SETTLE, "schematic"))
    vf = V.VerdictFile(Path("v.json"), "branch", (jr,) + others, {g: V.PASS for g in V.GATES},
                       {"k": "h"}, ("schematic", "extracted"), SHORT)
    out = U.unmet_list(t, {"branch": vf}, (), best={(SETTLE, "schematic"): e}).format()
    got = parse(not_met_lines(out)[f"{SETTLE} [schematic]"])
    assert (got["best"], got["best_at"], got["best_run"]) == ("0.00022", "ff 85C 1.2V", RUNS["b"].label())
    assert (got["form"], got["fig"], got["fig_at"], got["run"]) == ("CI short form", "0.0003", "ss -20C 1.08V",
                                                                   RUNS["ci"].label())
