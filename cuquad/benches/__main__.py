"""Run the branch benches on one netlist and write the view's results file.

  python -m cuquad.benches --netlist build/branch/branch.spice --view schematic \
      --out build/branch/sim/schematic --results build/branch/results/schematic.json --jobs 8

Each ngspice run has its own folder under --out. If any run fails (crash, non-zero exit,
time-out, missing or unparsable figure) no results file is written (a stale one is removed)
and the command exits 1.
"""

from __future__ import annotations

import argparse
import shlex
import sys
import time
from pathlib import Path
from typing import Sequence

from cuquad.benches import branch
from cuquad.benches.decks import DeckError, Dut
from cuquad.benches.runner import DEFAULT_TIMEOUT, RunnerError, run_jobs
from cuquad.pdk import KitError
from cuquad.results import Measurement, ResultsFile, Run
from cuquad.variant import BranchVariant


def main(argv: Sequence[str] | None = None) -> int:
    args_list = list(sys.argv[1:] if argv is None else argv)
    ap = argparse.ArgumentParser(prog="python -m cuquad.benches", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--netlist", type=Path, required=True, help="SPICE file holding .subckt branch")
    ap.add_argument("--view", required=True, choices=branch.VIEWS)
    ap.add_argument("--out", type=Path, required=True, help="folder of the run folders")
    ap.add_argument("--results", type=Path, required=True, help="results file to write (JSON)")
    ap.add_argument("--jobs", type=int, default=3, help="parallel ngspice runs (default 3)")
    ap.add_argument("--rows", nargs="+", default=None, help="rows to measure (default: all of the view)")
    ap.add_argument("--timeout", type=float, default=DEFAULT_TIMEOUT, help="seconds per run")
    args = ap.parse_args(args_list)
    command = shlex.join(["python", "-m", "cuquad.benches", *args_list])

    if args.results.exists():
        args.results.unlink()  # never leave figures of an earlier run behind this one
    try:
        rows = branch.rows_for(args.view, args.rows)
        variant = BranchVariant()
        dut = Dut.of(args.netlist, variant.name)
        jobs = branch.jobs(dut, args.view, rows, variant)
        print(f"branch benches: view {args.view}, netlist {dut.netlist}, rows {' '.join(rows)}, "
              f"{len(jobs)} runs on {args.jobs} workers", flush=True)
        start = time.monotonic()
        outcomes = run_jobs(jobs, args.out, args.jobs, args.timeout,
                            log=lambda line: print(line, flush=True))
        elapsed = time.monotonic() - start
    except (branch.BenchError, DeckError, RunnerError, KitError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    failed = [o for o in outcomes if not o.ok]
    print(f"{len(outcomes) - len(failed)} of {len(outcomes)} runs ok in {elapsed:.1f} s")
    if failed:
        for o in failed:
            print(f"FAILED {o.name}: {o.error}", file=sys.stderr)
        print(f"no results written: {len(failed)} runs failed", file=sys.stderr)
        return 1
    ms: list[Measurement] = [m for o in outcomes if o.value is not None for m in o.value]
    try:
        branch.values_finite(ms)
        lines = branch.summary(ms, rows)
    except branch.BenchError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    ResultsFile(view=args.view, netlist=str(args.netlist), run=Run.now(command),
                measurements=ms).write(args.results)
    print(f"wrote {args.results} ({len(ms)} measurements)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
