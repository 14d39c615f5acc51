"""The ledger of met rows (cuquad.spec.ledger) and the unmet list (cuquad.spec.unmet).

Synthetic builds come from tests/cases/verdict/ through the helpers of test_verdict.py."""

from __future__ import annotations

import re

import json
import subprocess
import sys
import tomllib
from pathlib import Path
from typing import Any

import pytest

from cuquad.spec import ledger as L
from cuquad.spec import unmet as U
from cuquad.spec import verdict as V
from cuquad.spec.table import Table, dump_toml, load_table

sys.path.insert(0, str(Path(__file__).resolve().parent))  # the helpers of test_verdict.py
from test_verdict import Overrides, make_build, table  # noqa: E402

REPO = Path(__file__).resolve().parents[1]
LEDGER = REPO / "spec" / "ledger.toml"
MISSES = REPO / "spec" / "misses.toml"
TABLE_PATH = REPO / "spec" / "cuquad.toml"


def run_verdict(build: Path, ledger: Path, table_path: Path = TABLE_PATH) -> int:
    return V.main(["--cell", "branch", "--build", str(build), "--ledger", str(ledger), "--table", str(table_path)])


def fresh_ledger(tmp: Path) -> Path:
    """An empty ledger: the committed file's header comment and the empty mark, no entry."""
    p = tmp / "ledger.toml"
    head = [ln for ln in LEDGER.read_text().splitlines() if ln.startswith("#") and ln.strip() != L.EMPTY_MARK]
    p.write_text("\n".join(head + [L.EMPTY_MARK]) + "\n")
    return p


# ---------------------------------------------------------------- the committed files


def test_committed_ledger_loads() -> None:
    """The committed ledger loads; each entry is a built binding row in one of its views."""
    t = table()
    led = L.load_ledger(LEDGER, t)
    rows = {r.id: r for r in t.rows}
    for e in led.entries:
        r = rows[e.row]
        assert r.kind == "binding" and r.built and e.view in r.views, e


def test_committed_misses_load_and_each_names_a_test() -> None:
    misses = U.load_misses(MISSES)
    # the ids the file's entries name, read as plain lines (the loader must find every one)
    assert {m.id for m in misses} == set(re.findall(r'^id = "([^"]+)"', MISSES.read_text(), re.M))
    for m in misses:
        assert m.test.startswith("tests/") and "::" in m.test


# ---------------------------------------------------------------- ledger loading


@pytest.mark.parametrize("text,match", [
    ("[[met]\n", "not parseable"),
    ('[[met]]\nrow = "branch.nosuch"\nview = "schematic"\nfigure = 1.0\nlimit = { max = 1.0 }\nrun = "r"\n',
     "not a row"),
    ('[[met]]\nrow = "branch.settle_1v0"\nview = "schematic"\nfigure = 1.0\nlimit = { max = 1.0 }\nrun = "r"\n',
     "stretch"),
    ('[[met]]\nrow = "branch.ratio_mc"\nview = "extracted"\nfigure = 40\nlimit = { min = 38.0 }\nrun = "r"\n',
     "no view"),
    ('[[met]]\nrow = "branch.settle"\nview = "schematic"\nlimit = { max = 1.0 }\nrun = "r"\n', "missing keys"),
    ('[[met]]\nrow = "branch.settle"\nview = "schematic"\nfigure = "x"\nlimit = { max = 1.0 }\nrun = "r"\n',
     "figure"),
    ('[[met]]\nrow = "branch.settle"\nview = "schematic"\nfigure = 1.0\nlimit = { max = 1.0 }\nrun = "r"\n' * 2,
     "twice"),
    ('other = 1\n', "unknown keys"),
])
def test_garbled_ledger_is_refused(tmp_path: Path, text: str, match: str) -> None:
    p = tmp_path / "ledger.toml"
    p.write_text(text)
    with pytest.raises(L.LedgerError, match=match):
        L.load_ledger(p, table())
    build = make_build(tmp_path, table())
    assert run_verdict(build, p) == 2


def test_missing_ledger_is_refused(tmp_path: Path) -> None:
    with pytest.raises(L.LedgerError, match="missing"):
        L.load_ledger(tmp_path / "ledger.toml", table())


# ---------------------------------------------------------------- ledger update


def test_update_adds_met_binding_rows_and_never_removes(tmp_path: Path) -> None:
    t = table()
    ledger = fresh_ledger(tmp_path)
    over: Overrides = {"extracted": {("branch.settle", "ss", -20.0, 1.08, None): 0.2001e-3}}
    build = make_build(tmp_path, t, over=over)
    assert run_verdict(build, ledger) == 0  # the failing row is not in the ledger yet
    added = L.update_ledger(ledger, t, build / "verdict.json")
    pairs = {(e.row, e.view) for e in added}
    assert pairs == {("branch.settle", "schematic"), ("branch.pedestal", "schematic"),
                     ("branch.pedestal", "extracted"), ("branch.pedestal_mc", "schematic"),
                     ("branch.pedestal_mc", "extracted"), ("branch.ratio_mc", "schematic"),
                     ("branch.cap_extracted", "extracted")}  # not the failing view, not the stretch row
    led = L.load_ledger(ledger, t)
    assert led.pairs() == pairs
    e = next(x for x in led.entries if (x.row, x.view) == ("branch.settle", "schematic"))
    assert e.figure == 1.0e-4 and dict(e.limit) == {"max": 0.2e-3} and "synthetic case" in e.run
    assert e.at == "tt -20C 1.08V"
    assert L.EMPTY_MARK not in ledger.read_text()
    before = ledger.read_text()
    assert L.update_ledger(ledger, t, build / "verdict.json") == []  # nothing new
    assert ledger.read_text() == before

    # now settle [schematic] fails: the ledger gates, and an update keeps every entry
    over2: Overrides = {"schematic": {("branch.settle", "ff", 85.0, 1.2, None): 0.2001e-3}}
    build2 = make_build(tmp_path / "b2", t, over=over2)
    assert run_verdict(build2, ledger) == 1
    added2 = L.update_ledger(ledger, t, build2 / "verdict.json")
    assert [(x.row, x.view) for x in added2] == [("branch.settle", "extracted")]  # met in this run
    assert ledger.read_text().startswith(before)  # appended; nothing removed or edited
    assert L.load_ledger(ledger, t).pairs() == pairs | {("branch.settle", "extracted")}


def test_update_refuses_stale_verdict(tmp_path: Path) -> None:
    t = table()
    ledger = fresh_ledger(tmp_path)
    before = ledger.read_text()
    build = make_build(tmp_path, t)
    run_verdict(build, ledger)
    data = json.loads((build / "verdict.json").read_text())
    for r in data["rows"]:
        if r["row"] == "branch.settle":
            r["limit"] = {"max": 0.3e-3}
    (build / "verdict.json").write_text(json.dumps(data))
    with pytest.raises(L.LedgerError, match="run the verdict again"):
        L.update_ledger(ledger, t, build / "verdict.json")
    assert ledger.read_text() == before


def test_update_without_verdict_fails(tmp_path: Path) -> None:
    ledger = fresh_ledger(tmp_path)
    with pytest.raises(L.LedgerError, match="missing"):
        L.update_ledger(ledger, table(), tmp_path / "verdict.json")
    best = tmp_path / "best.toml"
    best.write_text((REPO / "spec" / "best.toml").read_text())
    assert L.main(["--update", "--build", str(tmp_path), "--ledger", str(ledger), "--best", str(best)]) == 2


def test_ledger_cli(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    t = table()
    ledger = fresh_ledger(tmp_path)
    build = make_build(tmp_path, t)
    assert run_verdict(build, ledger) == 0
    capsys.readouterr()
    best = tmp_path / "best.toml"
    best.write_text((REPO / "spec" / "best.toml").read_text())
    assert L.main(["--update", "--cell", "branch", "--build", str(build), "--ledger", str(ledger),
                   "--best", str(best)]) == 0
    assert "8 entries added" in capsys.readouterr().out
    assert L.main(["--ledger", str(ledger), "--best", str(best)]) == 0
    assert "8 met row(s)" in capsys.readouterr().out
    # the ledger row missed: garble one point of a ledger row in a new build -> non-zero
    over: Overrides = {"schematic": {("branch.ratio_mc", "tt", 27.0, 1.2, s): 2e-3 for s in range(3)}}
    build2 = make_build(tmp_path / "b2", t, over=over)
    assert run_verdict(build2, ledger) == 1
    gone: Overrides = {"extracted": {("branch.cap_extracted", "tt", 27.0, 1.2, None): None}}
    build3 = make_build(tmp_path / "b3", t, over=gone)
    assert run_verdict(build3, ledger) == 1


# ---------------------------------------------------------------- unmet list


def unmet_main(*args: str) -> tuple[int, str]:
    p = subprocess.run([sys.executable, "-m", "cuquad.spec.unmet", *args], capture_output=True,
                       text=True, cwd=REPO)
    return p.returncode, p.stdout + p.stderr


OTA_BINDING = ("ota.settle", "ota.cm", "ota.idd", "ota.startup", "ota.mc")
BANDPASS_BINDING = ("bandpass.f0", "bandpass.q", "bandpass.thd", "bandpass.idd", "bandpass.mc")


def test_unmet_lists_everything_not_built_and_missing_verdicts(tmp_path: Path) -> None:
    """With no verdict of any built cell: every built binding row of the branch, of the OTA and
    of the band-pass biquad is listed without a verdict (the OTA's and the biquad's in their
    built view, the schematic, only); their extracted views and their layouts' gates are listed
    NOT BUILT; their built stretch rows, judged in the schematic, are never listed; the other
    cells, rows and faults not built are."""
    rc, out = unmet_main("--build", str(tmp_path / "build" / "branch"))
    assert rc == 0
    for item in ("branch.settle ['schematic', 'extracted']: no verdict.json for cell branch",
                 "bandpass.area (binding)", "bandpass.snr (stretch)", "yield.mc_long (capability)",
                 "views.lef (capability)", "decimator.alias (capability)", "  decimator\n",
                 "steer_half_width (on bandpass)", "switch_source_short (on bandpass)"):
        assert item in out, item
    for rid in BANDPASS_BINDING:
        assert f"  {rid} ['schematic']: no verdict.json for cell bandpass\n" in out, rid
        assert f"  {rid} [extracted] (binding): view not built\n" in out, rid
    assert "  bandpass: layout not built (DRC, LVS, PEX, ABUT)\n" in out
    assert "bandpass.az_current_ratio" not in out
    for rid in OTA_BINDING:
        assert f"  {rid} ['schematic']: no verdict.json for cell ota\n" in out, rid
        assert f"  {rid} [extracted] (binding): view not built\n" in out, rid
        assert f"{rid} [schematic] (binding): view not built" not in out, rid
    assert "  ota: layout not built (DRC, LVS, PEX, ABUT)\n" in out
    assert "  ota\n" not in out  # the cell is built (from its schematic)
    assert "unmet list: empty" not in out
    assert "branch.settle_1v0" not in out  # a built stretch row is never unmet
    assert "ota.az_current_ratio" not in out and "ota.dc_gain" not in out


def test_unmet_lists_failed_and_undecided_rows_with_figure(tmp_path: Path) -> None:
    t = table()
    over: Overrides = {"schematic": {("branch.settle", "ss", -20.0, 1.08, None): 0.25e-3},
                       "extracted": {("branch.pedestal", "tt", 27.0, 1.2, None): None}}
    build = make_build(tmp_path, t, over=over, lvs="lvs_not_unique.json")
    ledger = fresh_ledger(tmp_path)
    assert run_verdict(build, ledger) == 1  # LVS
    rc, out = unmet_main("--build", str(build))
    assert rc == 0
    # the committed best file records nothing: the present (full-form) verdict's figure is printed
    # under its form's label beside "no full-form figure recorded" (tests/test_best.py)
    assert ("branch.settle [schematic]: FAIL, no full-form figure recorded; full form figure 0.00025 at "
            "ss -20C 1.08V, limit max 0.0002") in out
    assert "branch.pedestal [extracted]: UNDECIDED, no full-form figure recorded; full form: no figure" in out
    assert "branch: LVS FAIL" in out
    assert "branch.settle [extracted]" not in out


def _all_built_table(tmp: Path) -> Path:
    """A synthetic table holding only the branch: its cell, rows and built faults."""
    data: dict[str, Any] = tomllib.loads(TABLE_PATH.read_text())
    data["cell"] = [c for c in data["cell"] if c["id"] == "branch"]
    data["row"] = [r for r in data["row"] if r["id"].startswith("branch.")]
    data["fault"] = [f for f in data["fault"] if f["state"] == "built" and f["designs"] == ["branch"]]
    p = tmp / "all_built.toml"
    p.write_text(dump_toml(data))
    return p


def _repo_with_patches(tmp: Path, t: Table) -> Path:
    repo = tmp / "repo"
    for f in t.faults:
        assert f.patch is not None
        (repo / f.patch).parent.mkdir(parents=True, exist_ok=True)
        (repo / f.patch).write_text("synthetic\n")
    return repo


def _misses(tmp: Path, text: str = "", name: str = "misses.toml") -> Path:
    p = tmp / name
    p.write_text(text)
    return p


def test_unmet_empty_only_when_all_met_and_built(tmp_path: Path) -> None:
    tp = _all_built_table(tmp_path)
    t = load_table(tp)
    repo = _repo_with_patches(tmp_path, t)
    build = make_build(tmp_path, t)
    ledger = tmp_path / "ledger.toml"
    ledger.write_text("")
    assert run_verdict(build, ledger, tp) == 0
    base = ["--build", str(build), "--table", str(tp), "--repo", str(repo), "--ledger", str(ledger)]
    rc, out = unmet_main(*base, "--misses", str(_misses(tmp_path)))
    assert rc == 0 and out.strip().endswith("unmet list: empty"), out

    # a listed miss
    miss = '[[miss]]\nid = "m1"\ntest = "tests/test_x.py::test_y"\nwhat = "fails"\nsince = "2026-12-17"\n'
    rc, out = unmet_main(*base, "--misses", str(_misses(tmp_path, miss, "misses_one.toml")))
    assert rc == 0 and "m1: tests/test_x.py::test_y -- fails" in out and "unmet list: 1 item(s)" in out

    empty = str(_misses(tmp_path))
    # a patch file missing
    (repo / "tests/faults/branch_net_short.patch").unlink()
    rc, out = unmet_main(*base, "--misses", empty)
    assert "net_short: tests/faults/branch_net_short.patch is missing" in out and "empty" not in out
    (repo / "tests/faults/branch_net_short.patch").write_text("synthetic\n")

    # a row failing
    over: Overrides = {"extracted": {("branch.cap_extracted", "tt", 27.0, 1.2, None): 0.03}}
    make_build(tmp_path, t, over=over)
    run_verdict(build, ledger, tp)
    rc, out = unmet_main(*base, "--misses", empty)
    assert "branch.cap_extracted [extracted]: FAIL" in out and "unmet list: 1 item(s)" in out

    # DRC failing
    make_build(tmp_path, t, drc="drc_one_klayout_marker.json")
    run_verdict(build, ledger, tp)
    rc, out = unmet_main(*base, "--misses", empty)
    assert "branch: DRC FAIL" in out and "unmet list: 1 item(s)" in out

    # a cell, a row and a fault not built
    make_build(tmp_path, t)
    run_verdict(build, ledger, tp)

    def cell(d: dict[str, Any]) -> None:
        d["cell"].append({"id": "ota", "what": "x", "release": "first", "state": "not built"})

    def row(d: dict[str, Any]) -> None:
        next(r for r in d["row"] if r["id"] == "branch.settle_1v0")["state"] = "not built"

    def fault(d: dict[str, Any]) -> None:
        f = next(f for f in d["fault"] if f["id"] == "net_open")
        f["state"] = "not built"
        del f["patch"]

    for change, item in ((cell, "cells not built (1)"), (row, "branch.settle_1v0 (stretch)"),
                         (fault, "net_open (on branch)")):
        data = tomllib.loads(tp.read_text())
        change(data)
        tp2 = tmp_path / "variant.toml"
        tp2.write_text(dump_toml(data))
        rc, out = unmet_main("--build", str(build), "--table", str(tp2), "--repo", str(repo), "--misses", empty,
                              "--ledger", str(ledger))
        assert rc == 0 and item in out and "unmet list: 1 item(s)" in out, out


@pytest.mark.parametrize("changed", ["branch.gds", "branch.spice", "cell.json", "pex/branch.pex.spice",
                                     "results/schematic.json", "signoff/lvs.json"])
def test_unmet_and_ledger_refuse_a_stale_verdict(tmp_path: Path, changed: str) -> None:
    """A verdict written before a design file, a results file or a sign-off file changed judged
    other inputs: the unmet list holds every binding row of the cell, the ledger adds nothing."""
    t = table()
    build = make_build(tmp_path, t)
    ledger = fresh_ledger(tmp_path)
    assert run_verdict(build, ledger) == 0
    rc, out = unmet_main("--build", str(build))
    assert "is stale" not in out and "binding rows built but not met" not in out
    assert not [ln for ln in out.splitlines() if ln.startswith("  branch.")]  # every branch row met
    p = build / changed
    p.write_text(p.read_text() + " ")
    rc, out = unmet_main("--build", str(build))
    assert rc == 0
    for r in t.rows:
        if r.cell == "branch" and r.built and r.kind == "binding":
            assert f"{r.id} {list(r.views)}: the verdict of cell branch is stale" in out, r.id
    with pytest.raises(L.LedgerError, match="judged other inputs"):
        L.update_ledger(ledger, t, build / "verdict.json")


def test_unmet_verdict_of_other_limits_is_not_met(tmp_path: Path) -> None:
    t = table()
    build = make_build(tmp_path, t)
    run_verdict(build, fresh_ledger(tmp_path))
    data = json.loads((build / "verdict.json").read_text())
    data["rows"][0]["limit"] = {"max": 1.0}
    (build / "verdict.json").write_text(json.dumps(data))
    rc, out = unmet_main("--build", str(build))
    assert rc == 0 and "judged it against" in out


@pytest.mark.parametrize("damage", ["misses_missing", "misses_garbled", "misses_bad_entry", "verdict_garbled",
                                    "table_missing"])
def test_unmet_inputs_missing_or_garbled_exit_nonzero(tmp_path: Path, damage: str) -> None:
    t = table()
    build = make_build(tmp_path, t)
    run_verdict(build, fresh_ledger(tmp_path))
    misses = _misses(tmp_path)
    tp = TABLE_PATH
    if damage == "misses_missing":
        misses.unlink()
    elif damage == "misses_garbled":
        misses.write_text("[[miss]\n")
    elif damage == "misses_bad_entry":
        misses.write_text('[[miss]]\nid = "m1"\ntest = "t"\n')
    elif damage == "verdict_garbled":
        (build / "verdict.json").write_text("{")
    else:
        tp = tmp_path / "no.toml"
    rc, out = unmet_main("--build", str(build), "--misses", str(misses), "--table", str(tp))
    assert rc == 2 and "error:" in out
