"""Command line of the sign-off steps.

    python -m cuquad.signoff drc --gds G --cell C --out DIR
    python -m cuquad.signoff lvs --gds G --cell C --netlist REF.spice --out DIR
    python -m cuquad.signoff lvs --extracted EXT.spice --cell C --netlist REF.spice --out DIR
    python -m cuquad.signoff pex --gds G --cell C --netlist REF.spice --out DIR
    python -m cuquad.signoff pex --gds G --cell C --ports P1,P2,... --out DIR
    python -m cuquad.signoff abut --gds G --cell C --lef L --out DIR [--every-pair]

Exit status: 0 the step passed; 1 it ran and found errors; 2 it could not run (a missing
tool, kit file, input or report, a report that cannot be read, a time-out). In both failing
cases DIR/<step>.json says "ok": false (with "error" when the step could not run).
"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from cuquad.pdk import KitError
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
    lv.add_argument("--out", type=Path, required=True)
    px = sub.add_parser("pex", help="Magic extraction with parasitic capacitance")
    px.add_argument("--gds", type=Path, required=True)
    px.add_argument("--cell", required=True)
    px.add_argument("--netlist", type=Path, help="reference netlist whose .subckt ports must appear")
    px.add_argument("--ports", help="comma-separated ports that must appear (instead of --netlist)")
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


def main(argv: list[str] | None = None) -> int:
    args = _parser().parse_args(argv)
    out: Path = args.out
    try:
        if args.step == "drc":
            data = drc_mod.drc(args.gds, args.cell, out)
            print(drc_mod.summary(data))
        elif args.step == "lvs":
            if (args.gds is None) == (args.extracted is None):
                raise SignoffError("lvs: give exactly one of --gds and --extracted")
            data = lvs_mod.lvs(args.gds, args.cell, args.netlist, out, args.extracted)
            print(lvs_mod.summary(data))
        elif args.step == "abut":
            data = abut_mod.abut(args.gds, args.cell, args.lef, out, args.every_pair)
            print(abut_mod.summary(data))
        else:
            ports = [s.strip() for s in args.ports.split(",") if s.strip()] if args.ports else None
            data = pex_mod.pex(args.gds, args.cell, out, args.netlist, ports)
            print(pex_mod.summary(data))
    except (SignoffError, KitError, OSError) as e:
        print(f"{args.step}: ERROR: {e}", file=sys.stderr)
        try:
            write_json(out.resolve() / f"{args.step}.json",
                       {"ok": False, "error": str(e), "cell": args.cell})
        except OSError:
            pass
        return 2
    return 0 if data["ok"] is True else 1


if __name__ == "__main__":
    sys.exit(main())
