"""Command line of the sign-off steps.

    python -m cuquad.signoff drc --gds G --cell C --out DIR
    python -m cuquad.signoff lvs --gds G --cell C --netlist REF.spice [--interface C.json] --out DIR
    python -m cuquad.signoff lvs --extracted EXT.spice --cell C --netlist REF.spice --out DIR
    python -m cuquad.signoff pex --gds G --cell C --netlist REF.spice --out DIR
    python -m cuquad.signoff pex --gds G --cell C --ports P1,P2,... --out DIR
    python -m cuquad.signoff pex --gds G --cell C --interface C.json --out DIR

--interface FILE: a JSON file holding at least {"ports": ["SWP", ...]}, the cell's ports in
its declared order (`python -m cuquad.cells` writes one, `cell.json`, beside the views). LVS
ties the reference's `.subckt` ports to it by position, so two ports swapped in that line
fail; without it the reference's own order is the interface (lvs.json: "interface_source":
"reference") and such a swap cannot be seen. For pex it names the ports that must appear.
LVS with --extracted never passes (lvs.json: "layout_based": false).

Exit status: 0 the step passed; 1 it ran and found errors; 2 it could not run (a missing
tool, kit file, input or report, a report that cannot be read, a time-out). In both failing
cases DIR/<step>.json says "ok": false (with "error" when the step could not run).
"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from cuquad.pdk import KitError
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
            interface = None if args.interface is None else lvs_mod.read_interface(args.interface)
            data = lvs_mod.lvs(args.gds, args.cell, args.netlist, out, args.extracted, interface)
            print(lvs_mod.summary(data))
        else:
            ports = [s.strip() for s in args.ports.split(",") if s.strip()] if args.ports else None
            if args.interface is not None:
                if ports is not None or args.netlist is not None:
                    raise SignoffError("pex: give one of --netlist, --ports and --interface")
                ports = lvs_mod.read_interface(args.interface)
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
