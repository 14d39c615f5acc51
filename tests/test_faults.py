"""Faults: each a patch under tests/faults/, applied to a copy of the tree; the checks named for it
must catch it, on the term named for it (tests/faults/terms.toml).

Every fault the specification plants on the branch (the project's spec table lists them and
their patches) and the project's own faults (terms.toml, `own = true`) run on every run, in a
fixed order. For each, the copy is generated from its patched sources and the named checks run
there as the flow runs them:
- "lvs": the LVS step (Magic extraction, netgen with the cell's declared interface); it must run
  (exit 1, no failure file) and the verdict's LVS gate must fail on the named terms, with the
  named devices and property among netgen's property errors;
- "drc": both DRC decks; the step must run and report the named KLayout category and Magic rule;
- "spec": the spec bench of the named row on the copy's schematic netlist; the row's verdict
  must fail at the named condition point.
A check that crashes, cannot run or fails on another term has caught nothing. The same checks
on the unpatched design are the control: they must pass, or no fault counts as caught. The flow
run before the tests made them on that design (build/branch); the control judges those outputs
once the unpatched copy is shown to generate the same design and the outputs to be fresh
(tests/controls.py), instead of running LVS, DRC and the benches a second time.
"""

from __future__ import annotations

import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path
from typing import Any

import pytest

from conftest import ROOT, apply_patch, copy_tree, jobs_per_test
from controls import fresh_results, main_build
from cuquad import provenance
from cuquad.results import ResultsFile
from cuquad.spec import verdict as V
from cuquad.spec.table import load_table

SPEC_TABLE = ROOT / "spec" / "cuquad.toml"
TERMS = ROOT / "tests" / "faults" / "terms.toml"
CATALOG: list[dict[str, Any]] = tomllib.loads(TERMS.read_text())["fault"]


def spec_faults() -> list[dict[str, Any]]:
    table = tomllib.loads(SPEC_TABLE.read_text())
    out = [f for f in table["fault"] if f.get("state") == "built" and "branch" in f.get("designs", [])]
    return sorted(out, key=lambda f: str(f["id"]))



def run(copy: Path, *args: str) -> subprocess.CompletedProcess[str]:
    env = dict(os.environ, PYTHONPATH=str(copy), OMP_NUM_THREADS="1")
    return subprocess.run([sys.executable, "-m", *args], cwd=copy, env=env, capture_output=True, text=True,
                          timeout=3600)


def prepared_copy(dst: Path, patch: Path | None) -> Path:
    copy = copy_tree(dst)
    if patch is not None:
        apply_patch(copy, patch)
    g = run(copy, "cuquad.cells", "--out", "build/branch")
    assert g.returncode == 0, g.stderr
    return copy


class NotCaught(AssertionError):
    """The check did not catch the fault on its term (or could not run)."""


def ran(r: subprocess.CompletedProcess[str], data: dict[str, Any], step: str) -> None:
    """The step ran to its verdict: exit 0 or 1 and no failure file."""
    if r.returncode not in (0, 1) or data.get("failed") or "error" in data:
        raise NotCaught(f"{step} could not run (exit {r.returncode}): {data.get('error')!r}\n{r.stderr[-2000:]}")


# ------------------------------------------------------------------ the checks, as the flow runs them
def lvs(copy: Path) -> tuple[subprocess.CompletedProcess[str], dict[str, Any], V.GateVerdict]:
    b = copy / "build" / "branch"
    r = run(copy, "cuquad.signoff", "lvs", "--gds", "build/branch/branch.gds", "--cell", "branch",
            "--netlist", "build/branch/branch.spice", "--interface", "build/branch/cell.json",
            "--out", "build/branch/signoff")
    path = b / "signoff" / "lvs.json"
    data: dict[str, Any] = json.loads(path.read_text()) if path.is_file() else {"error": "no lvs.json"}
    ran(r, data, "lvs")
    gate = V.judge_lvs(path, provenance.expected("lvs", b, "branch"))
    return r, data, gate


def drc(copy: Path) -> tuple[subprocess.CompletedProcess[str], dict[str, Any], V.GateVerdict]:
    b = copy / "build" / "branch"
    r = run(copy, "cuquad.signoff", "drc", "--gds", "build/branch/branch.gds", "--cell", "branch",
            "--out", "build/branch/signoff")
    path = b / "signoff" / "drc.json"
    data: dict[str, Any] = json.loads(path.read_text()) if path.is_file() else {"error": "no drc.json"}
    ran(r, data, "drc")
    gate = V.judge_drc(path, 0, provenance.expected("drc", b, "branch"))
    return r, data, gate


def spec(copy: Path, row_id: str) -> V.RowVerdict:
    b = copy / "build" / "branch"
    res = b / "results" / "schematic.json"
    r = run(copy, "cuquad.benches", "--netlist", "build/branch/branch.spice", "--variant", "build/branch/cell.json",
            "--view", "schematic", "--out", "build/branch/sim/schematic", "--results", str(res),
            "--rows", row_id, "--jobs", str(jobs_per_test()))
    if r.returncode != 0:
        raise NotCaught(f"the spec bench of {row_id} could not run (exit {r.returncode}):\n{r.stderr[-2000:]}")
    t = load_table(copy / "spec" / "cuquad.toml")
    return V.judge_row(t.row(row_id), "schematic", ResultsFile.read(res), sections=t.corners.mismatch_sections,
                       extended=t.corners.extended, acceptance=t.corners.process)


def catches(copy: Path, catch: dict[str, Any]) -> str:
    """Run one check on the copy; raise NotCaught unless it fails on the named term."""
    check = catch["check"]
    if check == "lvs":
        r, data, gate = lvs(copy)
        failing = gate.failing_terms()
        if r.returncode != 1 or gate.status != V.FAIL:
            raise NotCaught(f"LVS passed (exit {r.returncode}): {data.get('final_result')}")
        missing = [t for t in catch["terms"] if t not in failing]
        if missing:
            raise NotCaught(f"LVS failed on {failing}, not on {missing}")
        errs = [str(x) for x in data.get("property_error_devices", [])]
        prop = catch.get("property")
        for d in catch.get("devices", []):
            # "<model>:<layout name> (layout) vs <model>:<reference name> (reference): w layout ..."
            named = [x for x in errs if re.search(rf":{re.escape(d)} \(reference\)", x)]
            if not named:
                raise NotCaught(f"netgen's property errors {errs!r} do not name device {d}")
            if prop is not None and not any(f": {prop} layout " in x for x in named):
                raise NotCaught(f"netgen's property errors of {d} {named!r} name no {prop!r} property")
        return f"LVS failed on {failing}"
    if check == "drc":
        r, data, gate = drc(copy)
        if r.returncode != 1 or gate.status != V.FAIL:
            raise NotCaught(f"DRC passed (exit {r.returncode})")
        kl = data["klayout_categories"]
        mg = data["magic_rules"]
        if "klayout" in catch and not kl.get(catch["klayout"], 0) >= 1:
            raise NotCaught(f"KLayout reported {kl}, not {catch['klayout']}")
        if "magic" in catch and not any(catch["magic"] in k and n >= 1 for k, n in mg.items()):
            raise NotCaught(f"Magic reported {mg}, not {catch['magic']!r}")
        return f"DRC failed: KLayout {kl}, Magic {mg}"
    if check == "spec":
        rv = spec(copy, catch["row"])
        p, t, v = catch["at"]
        at = V.at(p, float(t), float(v))
        failing = [x.at for x in rv.points if x.ok is False]
        if rv.status != V.FAIL or at not in failing:
            raise NotCaught(f"{catch['row']} is {rv.status} (failing at {failing}), not failing at {at}")
        fig = {x.at: x.value for x in rv.points}[at]
        return f"{catch['row']} fails at {at}: {fig}"
    raise AssertionError(f"unknown check {check!r}")


# ------------------------------------------------------------------ the list
def test_fault_list_is_the_specification_s_and_the_project_s() -> None:
    spec_ids = [str(f["id"]) for f in spec_faults()]
    assert set(spec_ids) == {"device_missized", "net_short", "net_open", "spacing_cut",
                             "lvs_size_past_tolerance", "lvs_ports_swapped"}
    listed = {str(f["id"]): f for f in CATALOG}
    assert set(spec_ids) <= set(listed), "every fault of the spec table needs its terms"
    for f in spec_faults():
        assert listed[f["id"]]["patch"] == f["patch"] and not listed[f["id"]].get("own")
        named = set(f["caught_by"])
        checks = {c["check"] for c in listed[f["id"]]["catch"]}
        want = {"lvs" if n in ("lvs", "lvs only") else n for n in named}
        assert checks == want, (f["id"], checks, named)
    for fid, f in listed.items():
        if fid not in spec_ids:
            assert f.get("own") is True and f.get("why"), f"{fid}: a project fault says why"
        assert (ROOT / f["patch"]).is_file(), f["patch"]


# ------------------------------------------------------------------ control and faults
@pytest.fixture(scope="module")
def control(tmp_path_factory: pytest.TempPathFactory) -> dict[str, str]:
    """The checks of every fault on the unpatched design: each must pass. The flow run before the
    tests signed that design off in build/branch (tests/controls.py): the copy is generated
    unpatched, its design must be the build's, and the build's LVS and DRC reports and results
    are judged against the current inputs, as the checks of a fault judge the patched copy's."""
    copy = prepared_copy(tmp_path_factory.mktemp("control") / "tree", None)
    b = main_build("branch", copy)
    out: dict[str, str] = {}
    gate = V.judge_lvs(b / "signoff" / "lvs.json", provenance.expected("lvs", b, "branch"))
    assert gate.status == V.PASS, gate.reasons
    out["lvs"] = str(json.loads((b / "signoff" / "lvs.json").read_text())["final_result"])
    gate = V.judge_drc(b / "signoff" / "drc.json", 0, provenance.expected("drc", b, "branch"))
    assert gate.status == V.PASS, gate.reasons
    out["drc"] = "0 / 0"
    rf = fresh_results(b, "branch")
    t = load_table(copy / "spec" / "cuquad.toml")
    rows = sorted({c["row"] for f in CATALOG for c in f["catch"] if c["check"] == "spec"})
    for row in rows:
        rv = V.judge_row(t.row(row), "schematic", rf, sections=t.corners.mismatch_sections,
                         extended=t.corners.extended, acceptance=t.corners.process)
        assert rv.status == V.PASS, (row, rv.reasons)
        out[row] = f"{rv.figure}"
    return out


@pytest.mark.flow
def test_control_unpatched_copy_passes_every_check(control: dict[str, str]) -> None:
    assert set(control) >= {"lvs", "drc"}


@pytest.mark.flow
@pytest.mark.parametrize("fault", CATALOG, ids=lambda f: str(f["id"]))
def test_fault_is_caught(fault: dict[str, Any], control: dict[str, str], tmp_path: Path) -> None:
    copy = prepared_copy(tmp_path / "tree", ROOT / str(fault["patch"]))
    said = []
    for catch in fault["catch"]:
        said.append(catches(copy, catch))
    assert said


def test_not_caught_when_the_step_could_not_run() -> None:
    """A step that could not run (exit 2, or a failure file) caught nothing."""
    cp = subprocess.CompletedProcess[str](["x"], 2, "", "boom")
    with pytest.raises(NotCaught, match="could not run"):
        ran(cp, {"ok": False}, "lvs")
    cp1 = subprocess.CompletedProcess[str](["x"], 1, "", "")
    with pytest.raises(NotCaught, match="could not run"):
        ran(cp1, {"ok": False, "failed": True, "error": "netgen crashed"}, "lvs")
    ran(cp1, {"ok": False}, "lvs")
