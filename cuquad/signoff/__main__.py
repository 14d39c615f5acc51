"""Command line of the sign-off steps.

    python -m cuquad.signoff drc --gds G --cell C --out DIR
    python -m cuquad.signoff lvs --gds G --cell C --netlist REF.spice [--interface C.json] --out DIR
    python -m cuquad.signoff lvs --extracted EXT.spice --cell C --netlist REF.spice --out DIR
    python -m cuquad.signoff pex --gds G --cell C --netlist REF.spice --out DIR
    python -m cuquad.signoff pex --gds G --cell C --ports P1,P2,... --out DIR
    python -m cuquad.signoff pex --gds G --cell C --interface C.json --out DIR
    python -m cuquad.signoff abut --gds G --cell C --lef L --out DIR [--every-pair]

--interface FILE: a JSON file holding at least {"ports": ["SWP", ...]}, the cell's ports in
its declared order (`python -m cuquad.cells` writes one, `cell.json`, beside the views). LVS
ties the reference's `.subckt` ports to it by position, so two ports swapped in that line
fail; without it the reference's own order is the interface (lvs.json: "interface_source":
"reference") and such a swap cannot be seen. For pex it names the ports that must appear.
LVS with --extracted never passes (lvs.json: "layout_based": false).

Before a step runs it removes its earlier outputs (DIR/<step>.json, its reports, run folders
and netlists), so nothing of an earlier run can be read as this run's. It records the hashes
of its inputs (cuquad.provenance) in DIR/<step>.json; the verdict judges the file only when
they equal the current build's.

Exit status: 0 the step passed; 1 it ran and found errors; 2 it could not run (a missing
tool, kit file, input or report, a report that cannot be read, a time-out, or any other
exception). In both failing cases DIR/<step>.json says "ok": false (with "error" and
"failed" when the step could not run).
"""

from __future__ import annotations

import argparse
import sys
import traceback
from pathlib import Path

from cuquad.provenance import Inputs, step_inputs
from cuquad.results import remove, write_failure
from cuquad.signoff import abut as abut_mod
from cuquad.signoff import drc as drc_mod
from cuquad.signoff import lvs as lvs_mod
from cuquad.signoff import pex as pex_mod
from cuquad.signoff.tools import SignoffError, write_json


def _parser() -> argparse.ArgumentParser:
    p = argparse.ArgumentParser(prog="python -m cuquad.signoff", description=__doc__,
                                formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = p.add_subparsers(dest="step", required=True)
    d = sub.add_parser("drc", help="KLayout sky130A_mr.drc and Magic drc(full)")
    d.add_argument("--gds", type=Path, required=True)
    d.add_argument("--cell", required=True)
    d.add_argument("--out", type=Path, required=True)
    lv = sub.add_parser("lvs", help="Magic extraction and netgen LVS")
    lv.add_argument("--gds", type=Path)
    lv.add_argument("--extracted", type=Path, help="compare this netlist; skip extraction")
    lv.add_argument("--cell", required=True)
    lv.add_argument("--netlist", type=Path, required=True, help="reference (schematic) netlist")
    lv.add_argument("--interface", type=Path, metavar="FILE",
                    help='JSON file with {"ports": [...]}: the cell\'s ports in declared order')
    lv.add_argument("--out", type=Path, required=True)
    px = sub.add_parser("pex", help="Magic extraction with parasitic capacitance")
    px.add_argument("--gds", type=Path, required=True)
    px.add_argument("--cell", required=True)
    px.add_argument("--netlist", type=Path, help="reference netlist whose .subckt ports must appear")
    px.add_argument("--ports", help="comma-separated ports that must appear (instead of --netlist)")
    px.add_argument("--interface", type=Path, metavar="FILE",
                    help='JSON file with {"ports": [...]} naming the ports that must appear')
    px.add_argument("--out", type=Path, required=True)
    ab = sub.add_parser("abut", help="two copies abutted in every orientation pair: both DRCs, "
                                     "no net merged by extraction")
    ab.add_argument("--gds", type=Path, required=True)
    ab.add_argument("--cell", required=True)
    ab.add_argument("--lef", type=Path, required=True, help="the cell's LEF: SIZE, SYMMETRY, pin USE")
    ab.add_argument("--out", type=Path, required=True)
    ab.add_argument("--every-pair", action="store_true",
                    help="build every orientation pair, not one per class of equivalent pairs")
    return p


def old_outputs(step: str, out: Path, cell: str) -> list[Path]:
    """What an earlier run of `step` left in `out`."""
    if step == "drc":
        return [out / "drc.json", out / "klayout", out / "magic"]
    if step == "lvs":
        return [out / "lvs.json", out / "lvs.report", out / f"{cell}.ext.spice", out / "extract",
                out / "netgen"]
    if step == "abut":
        return [out / "abut.json", out / f"abut_{cell}.gds", out / "drc", out / "extract",
                out / f"abut_{cell}.ext.spice"]
    return [out / "pex.json", out / f"{cell}.pex.spice", out / "pex"]


def inputs_of(args: argparse.Namespace) -> Inputs:
    """The hashes of what this run of a step reads (cuquad.provenance)."""
    if args.step == "drc":
        return step_inputs("drc", {"gds": args.gds})
    if args.step == "lvs":
        layout = args.gds if args.gds is not None else args.extracted
        return step_inputs("lvs", {"gds": layout, "netlist": args.netlist, "interface": args.interface})
    if args.step == "abut":
        return step_inputs("abut", {"gds": args.gds, "lef": args.lef})
    return step_inputs("pex", {"gds": args.gds, "interface": args.interface})


def main(argv: list[str] | None = None) -> int:
    args = _parser().parse_args(argv)
    out: Path = args.out.resolve()
    result = out / f"{args.step}.json"
    inputs: Inputs | None = None
    try:
        remove(*old_outputs(args.step, out, args.cell))
        inputs = inputs_of(args)
        if args.step == "drc":
            data = drc_mod.drc(args.gds, args.cell, out)
            text = drc_mod.summary(data)
        elif args.step == "lvs":
            if (args.gds is None) == (args.extracted is None):
                raise SignoffError("lvs: give exactly one of --gds and --extracted")
            interface = None if args.interface is None else lvs_mod.read_interface(args.interface)
            data = lvs_mod.lvs(args.gds, args.cell, args.netlist, out, args.extracted, interface)
            text = lvs_mod.summary(data)
        elif args.step == "abut":
            data = abut_mod.abut(args.gds, args.cell, args.lef, out, args.every_pair)
            text = abut_mod.summary(data)
        else:
            ports = [s.strip() for s in args.ports.split(",") if s.strip()] if args.ports else None
            if args.interface is not None:
                if ports is not None or args.netlist is not None:
                    raise SignoffError("pex: give one of --netlist, --ports and --interface")
                ports = lvs_mod.read_interface(args.interface)
            data = pex_mod.pex(args.gds, args.cell, out, args.netlist, ports)
            text = pex_mod.summary(data)
        data["inputs"] = inputs.to_json()
        write_json(result, data)
        print(text)
    except Exception as e:  # any failure of a step leaves a failure file, never an old pass
        kind = "" if isinstance(e, (SignoffError, OSError, ValueError)) else f"{type(e).__name__}: "
        print(f"{args.step}: ERROR: {kind}{e}", file=sys.stderr)
        if not isinstance(e, (SignoffError, OSError)):
            traceback.print_exc()
        write_failure(result, args.step, f"{kind}{e}", inputs)
        return 2
    return 0 if data["ok"] is True else 1


if __name__ == "__main__":
    sys.exit(main())
