"""Shared test set-up: the repository root, the build tree of the default variant, and copies
of the tree that fault, break and mutation patches are applied to."""

from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path
from typing import Any

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "branch"


def jobs_per_test() -> int:
    """Parallel ngspice runs (or make's JOBS) for one test: the cores this process may use
    (cuquad.benches.runner.usable_cores), shared among pytest-xdist's workers when the tests run
    side by side (PYTEST_XDIST_WORKER_COUNT), at least one."""
    from cuquad.benches.runner import usable_cores
    workers = int(os.environ.get("PYTEST_XDIST_WORKER_COUNT", "1") or "1")
    return max(1, usable_cores() // max(1, workers))


@pytest.fixture
def root() -> Path:
    return ROOT


@pytest.fixture
def build() -> Path:
    """The flow's build folder; a flow test whose input is missing fails, it never skips."""
    return BUILD


def copy_tree(dst: Path) -> Path:
    """Copy the tree's files (tracked, and untracked ones git does not ignore) to `dst`,
    without the build folder."""
    out = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"],
                         cwd=ROOT, capture_output=True, check=True).stdout.decode()
    for name in out.split("\0"):
        if name and not name.startswith("build/") and (ROOT / name).is_file():
            (dst / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, dst / name)
    return dst


def apply_patch(copy: Path, patch: Path) -> None:
    """Apply a deliberate test bug to a copy of the tree; its first line must say what it is."""
    first = patch.read_text().splitlines()[0]
    assert "deliberate test bug" in first, f"{patch.name}: the first line must say it is a deliberate test bug"
    r = subprocess.run(["git", "apply", "--verbose", str(patch)], cwd=copy, capture_output=True, text=True)
    assert r.returncode == 0, f"{patch.name} does not apply: {r.stderr}"


# ------------------------------------------------------------------ listed misses
def listed_miss(test_id: str) -> list[pytest.MarkDecorator]:
    """The marks of a test case that fails and stays in as a listed miss (spec/misses.toml,
    printed by the unmet list): strict xfail, so the case still runs, its failure does not fail
    CI, and the day it passes CI fails until its entry is taken out. A case not in the list
    gets no mark."""
    import tomllib
    data = tomllib.loads((ROOT / "spec" / "misses.toml").read_text())
    for m in data.get("miss", []):
        if m["test"] == test_id:
            return [pytest.mark.xfail(strict=True, reason=f"listed miss {m['id']} (spec/misses.toml): {m['what']}")]
    return []


# ------------------------------------------------------------------ order
def pytest_collection_modifyitems(items: list[pytest.Item]) -> None:
    """The tests that run the tools (marker `flow`) first, in their collected order, then the
    rest: run side by side (pytest-xdist), the long runs start early and the short tests fill
    in around them, instead of one long run starting last."""
    items.sort(key=lambda it: 0 if it.get_closest_marker("flow") is not None else 1)


# ------------------------------------------------------------------ where the time goes
# Each test's CPU seconds (this process and the children it waited for: ngspice, Magic, netgen,
# KLayout, nested pytest runs) and wall seconds, per phase, carried in the report's
# user_properties so that pytest-xdist brings them from its workers; the session's end prints
# the tests and files that took the most CPU. A report, never a gate: no test fails on time.
_TIMES = pytest.StashKey[dict[str, tuple[float, float]]]()
_SPENT: dict[str, list[float]] = {}


def _clock() -> tuple[float, float]:
    import resource
    import time
    s, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime, time.monotonic()


def _timed(item: pytest.Item, when: str) -> Any:
    cpu0, wall0 = _clock()
    yield
    cpu1, wall1 = _clock()
    item.stash.setdefault(_TIMES, {})[when] = (cpu1 - cpu0, wall1 - wall0)


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_setup(item: pytest.Item) -> Any:
    yield from _timed(item, "setup")


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_call(item: pytest.Item) -> Any:
    yield from _timed(item, "call")


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_teardown(item: pytest.Item) -> Any:
    yield from _timed(item, "teardown")


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item: pytest.Item, call: pytest.CallInfo[None]) -> Any:
    outcome = yield
    spent = item.stash.get(_TIMES, {}).get(call.when)
    if spent is not None:
        outcome.get_result().user_properties.append(("cuquad_seconds", [spent[0], spent[1]]))


def pytest_runtest_logreport(report: pytest.TestReport) -> None:
    for name, value in report.user_properties:
        if name == "cuquad_seconds" and isinstance(value, (list, tuple)) and len(value) == 2:
            acc = _SPENT.setdefault(report.nodeid, [0.0, 0.0])
            acc[0] += float(value[0])
            acc[1] += float(value[1])


def pytest_terminal_summary(terminalreporter: Any) -> None:
    if not _SPENT:
        return
    tr = terminalreporter
    total = sum(v[0] for v in _SPENT.values())
    tr.write_sep("=", f"CPU by test: {total:.0f} s over {len(_SPENT)} tests (setup, call and teardown; "
                      "children included; a report, not a gate)")
    for nodeid, (cpu, wall) in sorted(_SPENT.items(), key=lambda kv: -kv[1][0])[:25]:
        tr.write_line(f"{cpu:8.1f} s CPU {wall:8.1f} s wall  {nodeid}")
    files: dict[str, float] = {}
    for nodeid, (cpu, _) in _SPENT.items():
        files[nodeid.split("::")[0]] = files.get(nodeid.split("::")[0], 0.0) + cpu
    tr.write_sep("-", "CPU by file")
    for f, cpu in sorted(files.items(), key=lambda kv: -kv[1])[:15]:
        tr.write_line(f"{cpu:8.1f} s CPU  {f}")
