"""Faults: each a patch under tests/faults/, applied to a copy of the tree; the checks the
specification names for it must catch it. The list is the project's spec table: every
fault built for the branch is run, on every run, in a fixed order.

- "lvs" and "lvs only": the copy's layout is extracted by Magic and compared by netgen with
  the copy's schematic netlist inside the wrapper whose ports are the copy's declared
  interface (`build/branch/cell.json`, written by `python -m cuquad.cells`), so the port
  order is netgen's to judge; the step must fail. For "lvs only" nothing else is run.
- "drc": the copy's layout goes through both DRC decks; the step must fail and the rule
  named in the fault's `rule` entry of this file must be among the errors.
- "spec": for device_missized the specification lists spec and LVS; this test asks LVS to
  catch it (the halved W is in the netlist only, so the schematic benches are not run here).
"""

from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import ROOT

SPEC_TABLE = ROOT / "spec" / "cuquad.toml"
DRC_RULE = {"spacing_cut": ("capm.2a", "MiM cap spacing")}  # KLayout category, Magic rule text


def built_faults() -> list[dict[str, object]]:
    table = tomllib.loads(SPEC_TABLE.read_text())
    out = [f for f in table["fault"] if f.get("state") == "built" and "branch" in f.get("designs", [])]
    return sorted(out, key=lambda f: str(f["id"]))


def copy_tree(dst: Path) -> None:
    files = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    for name in files.decode().split("\0"):
        if not name:
            continue
        src = ROOT / name
        if src.is_file():
            (dst / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(src, dst / name)


def run(copy: Path, *args: str) -> subprocess.CompletedProcess[str]:
    env = dict(os.environ, PYTHONPATH=str(copy), OMP_NUM_THREADS="1")
    return subprocess.run([sys.executable, "-m", *args], cwd=copy, env=env, capture_output=True, text=True,
                          timeout=900)


def prepared_copy(tmp_path: Path, patch: Path) -> Path:
    copy = tmp_path / "tree"
    copy_tree(copy)
    first = patch.read_text().splitlines()[0]
    assert "deliberate test bug" in first, f"{patch.name}: first line must say it is a deliberate test bug"
    r = subprocess.run(["git", "apply", "--verbose", str(patch)], cwd=copy, capture_output=True, text=True)
    assert r.returncode == 0, f"{patch.name} does not apply: {r.stderr}"
    g = run(copy, "cuquad.cells", "--out", "build/branch")
    assert g.returncode == 0, g.stderr
    return copy


def lvs_fails(copy: Path) -> dict[str, object]:
    r = run(copy, "cuquad.signoff", "lvs", "--gds", "build/branch/branch.gds", "--cell", "branch",
            "--netlist", "build/branch/branch.spice", "--interface", "build/branch/cell.json",
            "--out", "build/branch/signoff")
    verdict: dict[str, object] = json.loads((copy / "build/branch/signoff/lvs.json").read_text())
    # exit 1: the step ran and found the fault (2 would be a step that could not run)
    assert r.returncode == 1 and "error" not in verdict, f"LVS did not run: {verdict}"
    assert verdict["ok"] is False, f"LVS passed the fault: {verdict}"
    return verdict


def drc_fails(copy: Path, rule: tuple[str, str]) -> None:
    r = run(copy, "cuquad.signoff", "drc", "--gds", "build/branch/branch.gds", "--cell", "branch",
            "--out", "build/branch/signoff")
    verdict = json.loads((copy / "build/branch/signoff/drc.json").read_text())
    assert r.returncode != 0 and verdict["ok"] is False, f"DRC passed the fault: {verdict}"
    kl = " ".join(verdict["klayout_categories"])
    mg = " ".join(verdict["magic_rules"])
    assert rule[0] in kl, f"KLayout did not report {rule[0]}: {kl}"
    assert rule[1] in mg, f"Magic did not report {rule[1]}: {mg}"


def test_fault_list_is_the_specification_s() -> None:
    """Every fault the specification plants on every design is built for the branch."""
    ids = {str(f["id"]) for f in built_faults()}
    assert ids == {"device_missized", "net_short", "net_open", "spacing_cut",
                   "lvs_size_past_tolerance", "lvs_ports_swapped"}
    for f in built_faults():
        assert (ROOT / str(f["patch"])).is_file(), f["patch"]


@pytest.mark.flow
@pytest.mark.parametrize("fault", built_faults(), ids=lambda f: str(f["id"]))
def test_fault_is_caught(fault: dict[str, object], tmp_path: Path) -> None:
    copy = prepared_copy(tmp_path, ROOT / str(fault["patch"]))
    caught_by = [str(c) for c in fault["caught_by"]]  # type: ignore[attr-defined]
    if "drc" in caught_by:
        drc_fails(copy, DRC_RULE[str(fault["id"])])
    if any(c.startswith("lvs") for c in caught_by):
        lvs_fails(copy)
    assert any(c in ("drc", "lvs", "lvs only") or c == "spec" for c in caught_by)
