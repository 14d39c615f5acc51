"""Run ngspice decks, each in its own folder, over a pool of workers.

Every run gets a folder `<out>/<name>/` holding `deck.sp`, a `.spiceinit` (one thread, the
kit's compatibility mode) and `ngspice.log` (stdout, then stderr: each is captured apart, so
that no stderr line splits a stdout record). ngspice is started
as `ngspice -b deck.sp` with OMP_NUM_THREADS=1. A run is ok only if ngspice exits 0 within the
time-out and its output parses; otherwise it is FAILED and holds no figure. One progress line
is printed as each run finishes.
"""

from __future__ import annotations

import os
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Final, Generic, Sequence, TypeVar

T = TypeVar("T")

SPICEINIT: Final = """\
* written by cuquad.benches.runner: the kit's compatibility mode, one thread
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""
DEFAULT_TIMEOUT: Final = 600.0


def usable_cores() -> int:
    """The cores this process may run on (its CPU affinity, which `taskset` and a container's
    CPU set narrow), not the machine's count: the default number of parallel ngspice runs."""
    return max(1, len(os.sched_getaffinity(0)))


class RunnerError(RuntimeError):
    """The runs cannot start: no ngspice, a bad folder or bad settings."""


@dataclass(frozen=True)
class Job(Generic[T]):
    """One ngspice run: its folder name, its deck and the reader of its output."""

    name: str
    deck: str
    parse: Callable[[str], T]


@dataclass(frozen=True)
class Outcome(Generic[T]):
    name: str
    folder: Path
    ok: bool
    seconds: float
    value: T | None  # the parsed output; None when the run failed
    error: str = ""

    def line(self) -> str:
        status = "ok" if self.ok else "FAILED"
        tail = "" if self.ok else f"  {self.error}"
        return f"{self.name:<28} {status:<6} {self.seconds:7.1f} s{tail}"


def ngspice_path() -> str:
    path = shutil.which("ngspice")
    if path is None:
        raise RunnerError("ngspice: not found on PATH")
    return path


def _run_one(job: Job[T], folder: Path, ngspice: str, timeout: float) -> Outcome[T]:
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(job.deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    log = folder / "ngspice.log"
    start = time.monotonic()
    out, err = folder / "ngspice.out", folder / "ngspice.err"
    try:
        # stdout and stderr to files of their own: written to one file, ngspice's unbuffered
        # stderr lines split its buffered stdout records in two
        with out.open("w") as fo, err.open("w") as fe:
            proc = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, stdout=fo,
                                  stderr=fe, stdin=subprocess.DEVNULL, env=env,
                                  timeout=timeout, check=False)
    except subprocess.TimeoutExpired:
        return Outcome(job.name, folder, False, time.monotonic() - start, None,
                       f"timed out after {timeout:g} s")
    except OSError as e:
        return Outcome(job.name, folder, False, time.monotonic() - start, None, f"could not start ngspice: {e}")
    seconds = time.monotonic() - start
    log.write_text(out.read_text(errors="replace") + err.read_text(errors="replace"))
    out.unlink()
    err.unlink()
    output = log.read_text(errors="replace")
    if proc.returncode != 0:
        return Outcome(job.name, folder, False, seconds, None,
                       f"ngspice exited with {proc.returncode} (see {log})")
    try:
        value = job.parse(output)
    except ValueError as e:
        return Outcome(job.name, folder, False, seconds, None, f"{e} (see {log})")
    return Outcome(job.name, folder, True, seconds, value)


def run_jobs(jobs: Sequence[Job[T]], out: Path, workers: int, timeout: float = DEFAULT_TIMEOUT,
             log: Callable[[str], None] = print) -> list[Outcome[T]]:
    """Run every job, at most `workers` at a time; the outcomes come back in job order."""
    if workers < 1:
        raise RunnerError(f"jobs: {workers} must be 1 or more")
    if not timeout > 0:
        raise RunnerError(f"timeout: {timeout} must be greater than zero")
    names = [j.name for j in jobs]
    if len(set(names)) != len(names):
        raise RunnerError(f"run names repeat: {names}")
    for n in names:
        if not n or "/" in n or n.startswith("."):
            raise RunnerError(f"run name {n!r} is not a plain folder name")
    ngspice = ngspice_path()
    out.mkdir(parents=True, exist_ok=True)
    done: dict[str, Outcome[T]] = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(_run_one, j, out / j.name, ngspice, timeout): j.name for j in jobs}
        for f in as_completed(futures):
            outcome = f.result()
            done[outcome.name] = outcome
            log(outcome.line())
    return [done[n] for n in names]
