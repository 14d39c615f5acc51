"""A step that breaks leaves no PASS behind (flow stage: real tools, on copies of the tree).

Each patch of tests/breaks/ (a deliberate test bug) breaks one step: the extraction script,
the DRC report parser, a bench deck. The test copies the tree and the flow's build folder
(build/branch, made by `make signoff` before the tests run; a missing one fails the test),
so every results and sign-off file of the earlier, passing run is there; it applies the patch,
runs again in the copy every step of `make signoff` whose inputs the patch changes (the steps
whose code, decks or scripts it edits, cuquad.provenance.STEP_CODE, and sim-extracted after
pex), each as `make <step>`, then `make verdict` and `make unmet`. The steps it leaves alone
would remake the same outputs from the same inputs; the verdict judges their copied outputs
against the copy's current inputs, so a step wrongly left out reads stale, not PASS. No row or
gate of the broken step may read PASS, the verdict must exit non-zero, and the unmet list must
name them. The control is the same procedure with no patch: no step's inputs change, and
`make verdict` on the copied build must pass every gate and binding row.
"""

from __future__ import annotations

import fnmatch
import json
import os
import re
import shutil
import subprocess
from pathlib import Path
from typing import Any

import pytest

from conftest import BUILD, ROOT, apply_patch, jobs_per_test
from conftest import copy_tree as tree_copy
from cuquad import provenance

BREAKS = ROOT / "tests" / "breaks"

pytestmark = pytest.mark.flow


def copy_tree(dst: Path, with_build: bool = True) -> Path:
    tree_copy(dst)
    if with_build:
        if not (BUILD / "verdict.json").is_file():
            pytest.fail(f"{BUILD} holds no verdict.json: run the flow (make signoff) first")
        shutil.copytree(BUILD, dst / "build" / "branch", symlinks=True)
    return dst


def make(copy: Path, *targets: str) -> subprocess.CompletedProcess[str]:
    """Run make targets in the copy with this tree's virtual environment; the copy's own
    sources are imported (python -m runs from the copy, which comes first on the path)."""
    env = dict(os.environ, PYTHONPATH=str(copy), OMP_NUM_THREADS="1")
    jobs = str(jobs_per_test())
    return subprocess.run(["make", "--no-print-directory", *targets, f"VENV={ROOT / '.venv'}", f"JOBS={jobs}"],
                          cwd=copy, env=env, capture_output=True, text=True, timeout=3600)


def verdict(copy: Path) -> dict[str, Any]:
    path = copy / "build" / "branch" / "verdict.json"
    assert path.is_file(), "the verdict wrote no verdict.json"
    data: dict[str, Any] = json.loads(path.read_text())
    return data


def rows(data: dict[str, Any], view: str) -> dict[str, str]:
    return {r["row"]: r["status"] for r in data["rows"] if r["view"] == view}


def steps_changed(patch: Path | None) -> list[str]:
    """The steps of `make signoff` whose inputs the patch changes: those whose step code
    (provenance.STEP_CODE) holds a file the patch edits, and sim-extracted after pex (it reads
    the extraction). A patch of any other file (a generator's: every step) raises."""
    if patch is None:
        return []
    files = re.findall(r"^\+\+\+ b/(\S+)", patch.read_text(), flags=re.M)
    assert files, f"{patch.name} edits no file"
    steps = {s for s in provenance.STEPS for f in files
             if any(fnmatch.fnmatchcase(f, pat) for pat in provenance.STEP_CODE[s])}
    for f in files:
        assert any(fnmatch.fnmatchcase(f, pat) for s in provenance.STEPS for pat in provenance.STEP_CODE[s]), \
            f"{patch.name} edits {f}, which is no step's code: run the whole flow for it"
    if "pex" in steps:
        steps.add("sim-extracted")
    return [s for s in provenance.STEPS if s in steps]  # the flow's steps in their order (pex before sim-extracted)


def signoff_again(copy: Path, patch: Path | None) -> subprocess.CompletedProcess[str]:
    """Apply the patch (if any) to the copy, run each step whose inputs it changes, then the
    verdict; like `make signoff`, every step runs when an earlier one fails, and the returned
    exit is non-zero when any did (its output is every run's, in order)."""
    if patch is not None:
        apply_patch(copy, patch)
    runs = [make(copy, step) for step in steps_changed(patch)] + [make(copy, "verdict")]
    rc = next((r.returncode for r in runs if r.returncode != 0), 0)
    return subprocess.CompletedProcess(runs[-1].args, rc, "".join(r.stdout for r in runs),
                                       "".join(r.stderr for r in runs))


def test_steps_changed_by_each_break() -> None:
    assert steps_changed(None) == []
    assert steps_changed(BREAKS / "extraction_script.patch") == ["pex", "sim-extracted"]
    assert steps_changed(BREAKS / "drc_parser.patch") == ["drc", "abut"]
    assert steps_changed(BREAKS / "bench_deck.patch") == ["sim-schematic", "sim-extracted"]


def test_steps_changed_refuses_a_patch_of_the_generator(tmp_path: Path) -> None:
    p = tmp_path / "gen.patch"
    p.write_text("x\n--- a/cuquad/cells/branch.py\n+++ b/cuquad/cells/branch.py\n@@ -1 +1 @@\n-a\n+b\n")
    with pytest.raises(AssertionError, match="no step's code"):
        steps_changed(p)


def test_control_unpatched_copy_passes(tmp_path: Path) -> None:
    copy = copy_tree(tmp_path / "tree")
    r = signoff_again(copy, None)
    assert r.returncode == 0, r.stdout[-3000:] + r.stderr[-3000:]
    data = verdict(copy)
    assert all(g["status"] == "PASS" for g in data["signoff"].values())
    binding = [x for x in data["rows"] if x["kind"] == "binding"]
    assert binding and all(x["status"] == "PASS" for x in binding)


def test_broken_extraction_script(tmp_path: Path) -> None:
    copy = copy_tree(tmp_path / "tree")
    r = signoff_again(copy, BREAKS / "extraction_script.patch")
    assert r.returncode != 0
    pex = json.loads((copy / "build" / "branch" / "pex" / "pex.json").read_text())
    assert pex["ok"] is False and pex.get("failed") is True and "stopped on purpose" in pex["error"], pex
    data = verdict(copy)
    assert data["gate"]["exit"] == 1
    assert data["signoff"]["pex"]["status"] == "FAIL"
    ext = rows(data, "extracted")
    assert ext and all(s != "PASS" for s in ext.values()), ext
    assert all(s == "PASS" for rid, s in rows(data, "schematic").items() if rid != "branch.settle_1v0")
    u = make(copy, "unmet")
    assert u.returncode == 0
    for rid in ("branch.settle", "branch.pedestal", "branch.pedestal_mc", "branch.cap_extracted"):
        assert f"{rid} [extracted]: UNDECIDED" in u.stdout, (rid, u.stdout)
    assert "branch: PEX FAIL" in u.stdout


def test_broken_drc_parser(tmp_path: Path) -> None:
    copy = copy_tree(tmp_path / "tree")
    r = signoff_again(copy, BREAKS / "drc_parser.patch")
    assert r.returncode != 0
    drc = json.loads((copy / "build" / "branch" / "signoff" / "drc.json").read_text())
    assert drc["ok"] is False and drc.get("failed") is True and "ZeroDivisionError" in drc["error"]
    data = verdict(copy)
    assert data["gate"]["exit"] == 1 and data["signoff"]["drc"]["status"] == "FAIL"
    assert all(t is None for t in data["signoff"]["drc"]["terms"].values())
    u = make(copy, "unmet")
    assert u.returncode == 0 and "branch: DRC FAIL" in u.stdout


def test_broken_bench_deck(tmp_path: Path) -> None:
    copy = copy_tree(tmp_path / "tree")
    r = signoff_again(copy, BREAKS / "bench_deck.patch")
    assert r.returncode != 0
    for view in ("schematic", "extracted"):
        res = json.loads((copy / "build" / "branch" / "results" / f"{view}.json").read_text())
        assert res.get("failed") is True and "measurements" not in res, view
    data = verdict(copy)
    assert data["gate"]["exit"] == 1
    assert all(x["status"] == "UNDECIDED" for x in data["rows"]), [(x["row"], x["status"]) for x in data["rows"]]
    u = make(copy, "unmet")
    assert u.returncode == 0
    for x in data["rows"]:
        if x["kind"] == "binding":
            assert f"{x['row']} [{x['view']}]: UNDECIDED" in u.stdout, x["row"]


def test_stale_results_after_a_design_change_are_not_judged(tmp_path: Path) -> None:
    """The earlier run's files, judged after the generator changed the design (a wider switch)
    without the steps running again: every gate and row reads stale, none PASS."""
    copy = copy_tree(tmp_path / "tree")
    env = dict(os.environ, PYTHONPATH=str(copy))
    g = subprocess.run([str(ROOT / ".venv" / "bin" / "python"), "-m", "cuquad.cells", "--out", "build/branch",
                        "--set", "sw_w=12"], cwd=copy, env=env, capture_output=True, text=True)
    assert g.returncode == 0, g.stderr
    r = make(copy, "verdict")
    assert r.returncode != 0
    data = verdict(copy)
    assert all(g["status"] == "FAIL" for g in data["signoff"].values())
    assert all(x["status"] == "UNDECIDED" for x in data["rows"])
    assert "stale" in r.stdout
