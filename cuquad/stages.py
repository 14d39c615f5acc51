"""Where CI's time goes: the wall and CPU seconds of each stage of `make test`.

  python -m cuquad.stages run --log build/stages.tsv --name "signoff branch" -- make signoff
  python -m cuquad.stages table build/stages.tsv

`run` runs the command (its output goes straight through), then appends one line to the log:
the stage's name, its wall seconds, the CPU seconds (user and system) of the command and of
every process it waited for, and its exit status; it exits with the command's status. `table`
prints the log as a table with its totals and the CPU used over the wall time (how many cores
were busy on average). The table is a report: no stage fails on time. A log that is missing,
empty or holds a line `table` cannot read makes `table` exit 1.
"""

from __future__ import annotations

import argparse
import math
import resource
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence


class StagesError(ValueError):
    """The stages log cannot be read."""


@dataclass(frozen=True)
class Stage:
    name: str
    wall: float  # s
    cpu: float  # s, user + system of the command and the processes it waited for
    exit: int

    def line(self) -> str:
        return f"{self.name}\t{self.wall:.2f}\t{self.cpu:.2f}\t{self.exit}\n"


def _children_cpu() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def run(name: str, command: Sequence[str], log: Path) -> int:
    """Run `command`, append its stage line to `log`, return its exit status."""
    if not command:
        raise StagesError("no command to run")
    if "\t" in name or "\n" in name or not name.strip():
        raise StagesError(f"stage name {name!r} must be one line without tabs")
    cpu0, wall0 = _children_cpu(), time.monotonic()
    rc = subprocess.run(list(command), check=False).returncode
    stage = Stage(name, time.monotonic() - wall0, _children_cpu() - cpu0, rc)
    log.parent.mkdir(parents=True, exist_ok=True)
    with log.open("a") as fh:
        fh.write(stage.line())
    return rc


def read(log: Path) -> list[Stage]:
    """The stages of a log; anything but the written form raises StagesError."""
    if not log.is_file():
        raise StagesError(f"{log}: no stages log")
    out: list[Stage] = []
    for n, text in enumerate(log.read_text().splitlines(), 1):
        parts = text.split("\t")
        try:
            if len(parts) != 4:
                raise ValueError(f"{len(parts)} fields, not 4")
            stage = Stage(parts[0], float(parts[1]), float(parts[2]), int(parts[3]))
        except ValueError as e:
            raise StagesError(f"{log}:{n}: cannot read {text!r}: {e}") from e
        if not stage.name.strip() or not all(math.isfinite(x) and x >= 0 for x in (stage.wall, stage.cpu)):
            raise StagesError(f"{log}:{n}: cannot read {text!r}: no name, or a time that is negative or not finite")
        out.append(stage)
    if not out:
        raise StagesError(f"{log}: no stage in the log")
    return out


def table(stages: Sequence[Stage]) -> list[str]:
    """The table's lines: each stage, then the total."""
    def row(name: str, wall: float, cpu: float, status: str) -> str:
        busy = f"{cpu / wall:5.2f}" if wall > 0 else "    -"
        return f"{name:<32} {wall:9.1f} {wall / 60:7.2f} {cpu:9.1f} {busy}  {status}"
    head = f"{'stage':<32} {'wall s':>9} {'min':>7} {'CPU s':>9} {'cores'}  exit"
    lines = [head, "-" * len(head)]
    lines += [row(s.name, s.wall, s.cpu, str(s.exit)) for s in stages]
    lines.append("-" * len(head))
    failed = sum(1 for s in stages if s.exit != 0)
    lines.append(row("total", sum(s.wall for s in stages), sum(s.cpu for s in stages),
                     f"{failed} failed" if failed else "0"))
    return lines


def main(argv: Sequence[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m cuquad.stages", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="what", required=True)
    r = sub.add_parser("run", help="run one stage and log its times")
    r.add_argument("--log", type=Path, required=True)
    r.add_argument("--name", required=True)
    r.add_argument("command", nargs=argparse.REMAINDER, help="-- then the command")
    t = sub.add_parser("table", help="print the table of a stages log")
    t.add_argument("log", type=Path)
    args = ap.parse_args(argv)
    try:
        if args.what == "run":
            cmd = args.command[1:] if args.command[:1] == ["--"] else args.command
            return run(args.name, cmd, args.log)
        print("\n".join(["", f"== where the time went ({args.log}; wall and CPU seconds of each stage, "
                             "CPU including every process the stage waited for; a report, not a gate)"]
                        + table(read(args.log))))
        return 0
    except StagesError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
