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

The cell file's "cell" picks the benches: "ota" runs the OTA's (cuquad.benches.ota: the AZI
integrator bench, its reference run, the start-ups and the Monte Carlo samples); any other
cell runs the branch's. "bandpass" runs the band-pass biquad's (cuquad.benches.bandpass: the tones runs at every
nominal condition and Monte Carlo sample, then a THD run at each condition's fitted f0).
`--form short` (the OTA and the biquad) runs CI's short form: the nominal rows at
the table's CI corners (corners.ci) at every supply of the row, the count row on the first
samples of the seed list, no extended corner; the results file records the form.
"""

from __future__ import annotations

import argparse
import json
import os
import shlex
import sys
import time
import traceback
from pathlib import Path
from typing import Sequence

from cuquad.benches import bandpass, bandpass_ideal, branch, ota
from cuquad.benches.decks import Dut
from cuquad.benches.runner import DEFAULT_TIMEOUT, run_jobs, usable_cores
from cuquad.cells.__main__ import read_variant
from cuquad.provenance import Inputs, step_inputs
from cuquad.results import FORMS, FULL, SHORT, Form, Measurement, ResultsFile, Run, remove, write_failure
from cuquad.spec.table import DEFAULT_TABLE, Table, load_table


def main(argv: Sequence[str] | None = None) -> int:
    args_list = list(sys.argv[1:] if argv is None else argv)
    ap = argparse.ArgumentParser(prog="python -m cuquad.benches", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--netlist", type=Path, required=True, help="SPICE file holding the cell's .subckt")
    ap.add_argument("--variant", type=Path, required=True, help="the generator's cell.json")
    ap.add_argument("--view", required=True, choices=branch.VIEWS)
    ap.add_argument("--out", type=Path, required=True, help="folder of the run folders")
    ap.add_argument("--results", type=Path, required=True, help="results file to write (JSON)")
    ap.add_argument("--table", type=Path, default=DEFAULT_TABLE, help="the project's spec table")
    ap.add_argument("--jobs", type=int, default=usable_cores(),
                    help="parallel ngspice runs (default: the cores this process may run on)")
    ap.add_argument("--rows", nargs="+", default=None, help="rows to measure (default: all of the view)")
    ap.add_argument("--timeout", type=float, default=DEFAULT_TIMEOUT,
                    help="seconds per run: a guard that turns a hung run into a failure")
    ap.add_argument("--form", choices=FORMS, default=FULL,
                    help="full (default): the whole cross; short: CI's short form (OTA and band-pass)")
    args = ap.parse_args(args_list)
    command = shlex.join(["python", "-m", "cuquad.benches", *args_list])
    step = f"sim-{args.view}"
    inputs: Inputs | None = None
    try:
        remove(args.results, args.out)  # never leave figures of an earlier run behind this one
        inputs = step_inputs(step, {"netlist": args.netlist, "variant": args.variant, "table": args.table})
        table = load_table(args.table)
        cell = cell_of(args.variant)
        if cell in (ota.CELL, bandpass.CELL):
            oms, form = run_ota(args, table) if cell == ota.CELL else run_bandpass(args, table, command)
            ResultsFile(view=args.view, netlist=str(args.netlist), run=Run.now(command), inputs=inputs,
                        measurements=oms, form=form).write(args.results)
            print(f"wrote {args.results} ({len(oms)} measurements, {form.name} form)")
            return 0
        if args.form != FULL:
            raise branch.BenchError(f"--form {args.form}: the branch benches run the full form only")
        plan = branch.plan_for(table, args.view, args.rows)
        variant = read_variant(args.variant)
        dut = Dut.of(args.netlist, variant.name)
        jobs = branch.jobs(dut, plan, variant)
        print(f"branch benches: view {args.view}, netlist {dut.netlist}, rows {' '.join(plan.ids())}, "
              f"{len(jobs)} runs on {args.jobs} workers", flush=True)
        start = time.monotonic()
        cpu0 = os.times()
        outcomes = run_jobs(jobs, args.out, args.jobs, args.timeout,
                            log=lambda line: print(line, flush=True))
        elapsed = time.monotonic() - start
        cpu1 = os.times()
        cpu = (cpu1.children_user - cpu0.children_user) + (cpu1.children_system - cpu0.children_system)
        failed = [o for o in outcomes if not o.ok]
        print(f"{len(outcomes) - len(failed)} of {len(outcomes)} runs ok in {elapsed:.1f} s wall, "
              f"{cpu:.1f} s ngspice CPU (summed over the runs)")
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


def cell_of(path: Path) -> str:
    """The "cell" a cell file names (which benches run); the cell's reader checks the rest."""
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError as e:
        raise branch.BenchError(f"{path}: cell file is missing (run the generator first)") from e
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise branch.BenchError(f"{path}: not JSON ({e})") from e
    if not isinstance(data, dict) or not isinstance(data.get("cell"), str):
        raise branch.BenchError(f"{path}: no `cell` name")
    return str(data["cell"])


def run_ota(args: argparse.Namespace, table: Table) -> tuple[list[Measurement], Form]:
    """Run the OTA's benches: every run, then the figures; any failed run raises."""
    short = args.form == SHORT
    plan = ota.plan_for(table, args.view, short, args.rows)
    cell = ota.read_cell(args.variant)
    dut = ota.dut(args.netlist, cell.name)
    specs = ota.run_specs(dut, plan, cell)
    what = {s.job.name: s.what for s in specs}
    print(f"OTA benches: view {args.view}, {'short' if short else 'full'} form, netlist {dut.netlist}, "
          f"rows {' '.join(plan.ids())}, {len(specs)} runs on {args.jobs} workers", flush=True)
    start = time.monotonic()
    cpu0 = os.times()
    done = 0

    def progress(line: str) -> None:
        nonlocal done
        done += 1
        name = line.split()[0] if line.split() else ""
        print(f"[{done}/{len(specs)}] {time.monotonic() - start:7.1f} s  {line}  ({what.get(name, '?')})",
              flush=True)
    outcomes = run_jobs([s.job for s in specs], args.out, args.jobs, args.timeout, log=progress)
    cpu1 = os.times()
    wall = time.monotonic() - start
    cpu = (cpu1.children_user - cpu0.children_user) + (cpu1.children_system - cpu0.children_system)
    failed = [o for o in outcomes if not o.ok]
    print(f"{len(outcomes) - len(failed)} of {len(outcomes)} runs ok in {wall:.1f} s wall, "
          f"{cpu:.1f} s ngspice CPU (summed over the runs)")
    if failed:
        for o in failed:
            print(f"FAILED {o.name}: {o.error}", file=sys.stderr)
        raise ota.BenchError(f"{len(failed)} of {len(outcomes)} runs failed: "
                             f"{', '.join(o.name for o in failed)}")
    recs = ota.merge([o.value for o in outcomes if o.value is not None])
    ms = ota.measurements(plan, recs, note=lambda line: print(line, flush=True))
    for line in ota.summary(ms, plan.ids()):
        print(line)
    return ms, plan.form()


def _run(jobs: Sequence[bandpass.Measure], what: dict[str, str], args: argparse.Namespace,
         label: str) -> list[bandpass.Found]:
    """Run one pass of the biquad's jobs with progress lines; any failed run raises."""
    start = time.monotonic()
    cpu0 = os.times()
    done = 0

    def progress(line: str) -> None:
        nonlocal done
        done += 1
        name = line.split()[0] if line.split() else ""
        print(f"[{label} {done}/{len(jobs)}] {time.monotonic() - start:7.1f} s  {line}  ({what.get(name, '?')})",
              flush=True)
    outcomes = run_jobs(jobs, args.out, args.jobs, args.timeout, log=progress)
    cpu1 = os.times()
    cpu = (cpu1.children_user - cpu0.children_user) + (cpu1.children_system - cpu0.children_system)
    failed = [o for o in outcomes if not o.ok]
    print(f"{label}: {len(outcomes) - len(failed)} of {len(outcomes)} runs ok in {time.monotonic() - start:.1f} s "
          f"wall, {cpu:.1f} s ngspice CPU (summed over the runs)")
    if failed:
        for o in failed:
            print(f"FAILED {o.name}: {o.error}", file=sys.stderr)
        raise bandpass.BenchError(f"{len(failed)} of {len(outcomes)} runs failed: "
                                  f"{', '.join(o.name for o in failed)}")
    return [o.value for o in outcomes if o.value is not None]


def run_bandpass(args: argparse.Namespace, table: Table, command: str = "") -> tuple[list[Measurement], Form]:
    """Run the biquad's benches: the tones runs (nominal and Monte Carlo), then the THD runs at
    each condition's fitted f0; then the figures. Any failed run raises. Last, the README's
    figure: the ideal-element model's tones run at the drawn condition (tt 27 C 1.2 V if
    measured, else the first nominal one) and <out>/response.png with its caption
    (cuquad.benches.bandpass_ideal.flow_figure)."""
    short = args.form == SHORT
    plan = bandpass.plan_for(table, args.view, short, args.rows)
    v = bandpass.read_cell(args.variant)
    if v.f_clock != plan.f_clock:
        raise bandpass.BenchError(f"the variant's f_clock {v.f_clock:g} Hz is not the table's clock "
                                  f"{plan.f_clock:g} Hz")
    d, copy = bandpass.dut(args.netlist, v)
    first = bandpass.first_pass(d, copy, v, plan)
    print(f"band-pass benches: view {args.view}, {'short' if short else 'full'} form, netlist {d.netlist}, "
          f"rows {' '.join(plan.ids())}, {len(first)} tones runs on {args.jobs} workers, then the THD runs",
          flush=True)
    found = _run([s.job for s in first], {s.job.name: s.what for s in first}, args, "tones")
    recs = bandpass.merge(found)
    resp = bandpass.responses(recs)
    second = bandpass.second_pass(d, copy, v, plan, resp)
    if second:
        found2 = _run([s.job for s in second], {s.job.name: s.what for s in second}, args, "thd")
        recs = bandpass.merge(found + found2)
    ms = bandpass.measurements(plan, recs, resp)
    for line in bandpass.summary(ms, plan.ids()):
        print(line)
    if any(k.run == bandpass.TONES_RUN and k.seed is None for k in resp):
        fig = bandpass_ideal.flow_figure(args.out, v, resp, Run.now(command).label(), args.view,
                                         timeout=args.timeout)
        print(f"wrote {fig} and its caption {fig.with_name(bandpass_ideal.CAPTION)}", flush=True)
    return ms, plan.form()


if __name__ == "__main__":
    sys.exit(main())
