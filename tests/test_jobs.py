"""Workers come from the cores this process may run on (its CPU affinity), not the machine's
count: the Makefile's JOBS, cuquad.benches.runner.usable_cores and the tests' share of them."""

from __future__ import annotations

import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, jobs_per_test
from cuquad.benches.runner import usable_cores

MINE = sorted(os.sched_getaffinity(0))


def pinned(cpus: list[int], *cmd: str, env: dict[str, str] | None = None) -> str:
    if shutil.which("taskset") is None:
        pytest.fail("taskset (util-linux) is not on PATH")
    r = subprocess.run(["taskset", "-c", ",".join(map(str, cpus)), *cmd], cwd=ROOT, capture_output=True,
                       text=True, env=env, timeout=120)
    assert r.returncode == 0, r.stderr
    return r.stdout.strip()


def make_jobs(cpus: list[int], *extra: str) -> str:
    return pinned(cpus, "make", "--no-print-directory", *extra, "--eval", "print-jobs: ; @echo $(JOBS)", "print-jobs")


def test_makefile_jobs_follow_the_affinity() -> None:
    assert make_jobs(MINE[:1]) == "1"
    if len(MINE) >= 2:
        assert make_jobs(MINE[:2]) == "2"
    assert make_jobs(MINE) == str(len(MINE))


def test_makefile_jobs_ignore_omp_num_threads() -> None:
    """The Makefile exports OMP_NUM_THREADS=1 for ngspice; nproc alone would read it."""
    env = dict(os.environ, OMP_NUM_THREADS="1", OMP_THREAD_LIMIT="1")
    if len(MINE) >= 2:
        r = subprocess.run(["taskset", "-c", ",".join(map(str, MINE[:2])), "make", "--no-print-directory",
                            "--eval", "print-jobs: ; @echo $(JOBS)", "print-jobs"], cwd=ROOT, env=env,
                           capture_output=True, text=True, timeout=120)
        assert r.stdout.strip() == "2", r.stdout + r.stderr


def test_makefile_jobs_override() -> None:
    assert make_jobs(MINE[:1], "JOBS=5") == "5"


def test_usable_cores_follow_the_affinity() -> None:
    code = "from cuquad.benches.runner import usable_cores; print(usable_cores())"
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    assert pinned(MINE[:1], sys.executable, "-c", code, env=env) == "1"
    if len(MINE) >= 2:
        assert pinned(MINE[:2], sys.executable, "-c", code, env=env) == "2"
    assert usable_cores() == len(MINE)


@pytest.mark.parametrize("workers, want", [("1", None), ("2", 2), ("", None)])
def test_jobs_per_test_share_the_cores_among_workers(monkeypatch: pytest.MonkeyPatch, workers: str,
                                                     want: int | None) -> None:
    monkeypatch.setenv("PYTEST_XDIST_WORKER_COUNT", workers)
    n = len(MINE)
    expect = n if want is None else max(1, n // want)
    assert jobs_per_test() == expect


def test_jobs_per_test_is_at_least_one(monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.setenv("PYTEST_XDIST_WORKER_COUNT", str(len(MINE) + 3))
    assert jobs_per_test() == 1
