"""Mutations of the gates: each patch of tests/mutations/ (a deliberate test bug) weakens one gate
of the product code; applied to a copy of the tree, the tests its header names must fail there.
The same tests on an unpatched copy are the control: they must pass. No flow run is needed: the
copies hold no build tree. The named tests run whatever their marker: most run without the tools;
tests/test_mismatch_mult.py (marker `flow`) runs ngspice on the kit's library and needs no build
tree. A named test that needs the build tree fails the control."""

from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT, apply_patch, copy_tree

MUTATIONS = ROOT / "tests" / "mutations"
PATCHES = sorted(MUTATIONS.glob("*.patch"))
HEAD = "This is a deliberate test bug"


def header(patch: Path) -> tuple[str, list[str]]:
    """The mutation's description and the tests that must catch it, from its first lines."""
    lines = patch.read_text().splitlines()
    if not lines or not lines[0].startswith(HEAD):
        raise AssertionError(f"{patch.name}: the first line must say it is a deliberate test bug")
    what = [ln for ln in lines[:4] if ln.startswith("Mutation: ")]
    caught = [ln for ln in lines[:4] if ln.startswith("Caught by: ")]
    if len(what) != 1 or len(caught) != 1:
        raise AssertionError(f"{patch.name}: needs one 'Mutation:' and one 'Caught by:' line in its header")
    tests = caught[0][len("Caught by: "):].split()
    if not tests or not all("::" in t and t.startswith("tests/") for t in tests):
        raise AssertionError(f"{patch.name}: 'Caught by:' must name tests as tests/<file>::<test>")
    return what[0][len("Mutation: "):], tests



def run_tests(copy: Path, tests: list[str]) -> subprocess.CompletedProcess[str]:
    env = dict(os.environ, PYTHONPATH=str(copy))
    # no marker filter: a test named by a patch runs even when marked `flow` (deselected, it
    # would catch nothing while the run still exits 1 on another named test)
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-x",
                           *tests], cwd=copy, env=env, capture_output=True, text=True,
                          timeout=1800)


def test_there_are_mutations() -> None:
    assert len(PATCHES) >= 20
    for p in PATCHES:
        header(p)


def test_control_named_tests_pass_unpatched(tmp_path: Path) -> None:
    tests = sorted({t for p in PATCHES for t in header(p)[1]})
    r = run_tests(copy_tree(tmp_path / "tree"), tests)
    assert r.returncode == 0, r.stdout[-4000:] + r.stderr[-2000:]


@pytest.mark.parametrize("patch", PATCHES, ids=[p.stem for p in PATCHES])
def test_mutation_is_caught(tmp_path: Path, patch: Path) -> None:
    what, tests = header(patch)
    copy = copy_tree(tmp_path / "tree")
    apply_patch(copy, patch)
    r = run_tests(copy, tests)
    # 1: tests ran and failed. 2 (interrupted or a collection error), 4 (usage) and 5 (no test
    # collected) mean the named tests did not run: that catches nothing.
    assert r.returncode == 1, (f"{patch.name} ({what}): the tests {tests} exit {r.returncode}; "
                               f"a mutation is caught only when they run and fail\n{r.stdout[-3000:]}")
    assert " failed" in r.stdout, r.stdout[-2000:]
