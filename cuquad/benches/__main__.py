"""Run the branch benches on one netlist and write the view's results file.

  python -m cuquad.benches --netlist build/branch/branch.spice --variant build/branch/cell.json \
      --view schematic --out build/branch/sim/schematic \
      --results build/branch/results/schematic.json --jobs 8

The rows and their condition grids come from the spec table (--table, default
spec/cuquad.toml); the variant (VCM, sizes, nominal capacitance) from the generator's
cell.json. Each ngspice run has its own folder under --out. The earlier results file and run
folders are removed before anything runs. If any run fails (crash, non-zero exit, time-out,
missing or unparsable figure) or anything else goes wrong, a failure file takes the results
file's place (it reads as a failure, never as figures) and the command exits 1. A results
file records the hashes of its inputs (netlist, cell.json, table, decks, bench code, the
kit's library) so the verdict judges it only against the build it was made from.
"""

from __future__ import annotations

import argparse
import shlex
import sys
import time
import traceback
from pathlib import Path
from typing import Sequence

from cuquad.benches import branch
from cuquad.benches.decks import Dut
from cuquad.benches.runner import DEFAULT_TIMEOUT, run_jobs
from cuquad.cells.__main__ import read_variant
from cuquad.provenance import Inputs, step_inputs
from cuquad.results import Measurement, ResultsFile, Run, remove, write_failure
from cuquad.spec.table import DEFAULT_TABLE, load_table


def main(argv: Sequence[str] | None = None) -> int:
    args_list = list(sys.argv[1:] if argv is None else argv)
    ap = argparse.ArgumentParser(prog="python -m cuquad.benches", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--netlist", type=Path, required=True, help="SPICE file holding .subckt branch")
    ap.add_argument("--variant", type=Path, required=True, help="the generator's cell.json")
    ap.add_argument("--view", required=True, choices=branch.VIEWS)
    ap.add_argument("--out", type=Path, required=True, help="folder of the run folders")
    ap.add_argument("--results", type=Path, required=True, help="results file to write (JSON)")
    ap.add_argument("--table", type=Path, default=DEFAULT_TABLE, help="the project's spec table")
    ap.add_argument("--jobs", type=int, default=3, help="parallel ngspice runs (default 3)")
    ap.add_argument("--rows", nargs="+", default=None, help="rows to measure (default: all of the view)")
    ap.add_argument("--timeout", type=float, default=DEFAULT_TIMEOUT,
                    help="seconds per run: a guard that turns a hung run into a failure")
    args = ap.parse_args(args_list)
    command = shlex.join(["python", "-m", "cuquad.benches", *args_list])
    step = f"sim-{args.view}"
    inputs: Inputs | None = None
    try:
        remove(args.results, args.out)  # never leave figures of an earlier run behind this one
        inputs = step_inputs(step, {"netlist": args.netlist, "variant": args.variant, "table": args.table})
        table = load_table(args.table)
        plan = branch.plan_for(table, args.view, args.rows)
        variant = read_variant(args.variant)
        dut = Dut.of(args.netlist, variant.name)
        jobs = branch.jobs(dut, plan, variant)
        print(f"branch benches: view {args.view}, netlist {dut.netlist}, rows {' '.join(plan.ids())}, "
              f"{len(jobs)} runs on {args.jobs} workers", flush=True)
        start = time.monotonic()
        outcomes = run_jobs(jobs, args.out, args.jobs, args.timeout,
                            log=lambda line: print(line, flush=True))
        elapsed = time.monotonic() - start
        failed = [o for o in outcomes if not o.ok]
        print(f"{len(outcomes) - len(failed)} of {len(outcomes)} runs ok in {elapsed:.1f} s")
        if failed:
            for o in failed:
                print(f"FAILED {o.name}: {o.error}", file=sys.stderr)
            raise branch.BenchError(f"{len(failed)} of {len(outcomes)} runs failed: "
                                    f"{', '.join(o.name for o in failed)}")
        ms: list[Measurement] = [m for o in outcomes if o.value is not None for m in o.value]
        branch.values_finite(ms)
        for line in branch.summary(ms, plan.ids()):
            print(line)
        ResultsFile(view=args.view, netlist=str(args.netlist), run=Run.now(command), inputs=inputs,
                    measurements=ms).write(args.results)
    except Exception as e:  # whatever failed, the results file reads as a failure
        print(f"error: {type(e).__name__}: {e}", file=sys.stderr)
        if not isinstance(e, ValueError):
            traceback.print_exc()
        write_failure(args.results, step, f"{type(e).__name__}: {e}", inputs)
        print(f"no figures written: {args.results} holds the failure", file=sys.stderr)
        return 1
    print(f"wrote {args.results} ({len(ms)} measurements)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
