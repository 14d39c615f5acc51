"""The committed patches of tests/faults/, tests/breaks/ and tests/mutations/ are what their
remake scripts write from the present sources (a patch whose context has drifted would still
apply by offset, or stop applying, without saying so)."""

from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT, copy_tree

SCRIPTS = ["tests/faults/remake_faults.py", "tests/breaks/remake_breaks.py",
           "tests/mutations/remake_mutations.py"]


@pytest.mark.parametrize("script", SCRIPTS)
def test_patches_are_their_remake_script_s(tmp_path: Path, script: str) -> None:
    folder = Path(script).parent
    copy_tree(tmp_path)
    for old in (tmp_path / folder).glob("*.patch"):
        old.unlink()
    r = subprocess.run([sys.executable, script], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    made = {p.name: p.read_text() for p in (tmp_path / folder).glob("*.patch")}
    committed = {p.name: p.read_text() for p in (ROOT / folder).glob("*.patch")}
    assert set(made) == set(committed), (sorted(made), sorted(committed))
    stale = [n for n in made if made[n] != committed[n]]
    assert not stale, f"run `python {script}` from the repo root: {stale} differ from what it writes"
