"""A step that breaks leaves no PASS behind (flow stage: real tools, on copies of the tree).

Each patch of tests/breaks/ (a deliberate test bug) breaks one step: the extraction script,
the DRC report parser, a bench deck. The test copies the tree and the flow's build folder
(build/branch, made by `make signoff` before the tests run; a missing one fails the test),
so every results and sign-off file of the earlier, passing run is there; it applies the patch
and runs `make signoff` and `make unmet` in the copy. No row or gate of the broken step may
read PASS, the verdict must exit non-zero, and the unmet list must name them. The same run
on an unpatched copy is the control: it must pass.
"""

from __future__ import annotations

import json
import os
import shutil
import subprocess
from pathlib import Path
from typing import Any

import pytest

from conftest import BUILD, ROOT, apply_patch
from conftest import copy_tree as tree_copy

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
    jobs = str(max(1, min(4, os.cpu_count() or 1)))
    return subprocess.run(["make", "--no-print-directory", *targets, f"VENV={ROOT / '.venv'}", f"JOBS={jobs}"],
                          cwd=copy, env=env, capture_output=True, text=True, timeout=3600)


def verdict(copy: Path) -> dict[str, Any]:
    path = copy / "build" / "branch" / "verdict.json"
    assert path.is_file(), "the verdict wrote no verdict.json"
    data: dict[str, Any] = json.loads(path.read_text())
    return data


def rows(data: dict[str, Any], view: str) -> dict[str, str]:
    return {r["row"]: r["status"] for r in data["rows"] if r["view"] == view}


def test_control_unpatched_copy_passes(tmp_path: Path) -> None:
    copy = copy_tree(tmp_path / "tree")
    r = make(copy, "signoff")
    assert r.returncode == 0, r.stdout[-3000:] + r.stderr[-3000:]
    data = verdict(copy)
    assert all(g["status"] == "PASS" for g in data["signoff"].values())
    binding = [x for x in data["rows"] if x["kind"] == "binding"]
    assert binding and all(x["status"] == "PASS" for x in binding)


def test_broken_extraction_script(tmp_path: Path) -> None:
    copy = copy_tree(tmp_path / "tree")
    apply_patch(copy, BREAKS / "extraction_script.patch")
    r = make(copy, "signoff")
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
    apply_patch(copy, BREAKS / "drc_parser.patch")
    r = make(copy, "signoff")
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
    apply_patch(copy, BREAKS / "bench_deck.patch")
    r = make(copy, "signoff")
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
