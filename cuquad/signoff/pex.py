"""Extraction with parasitic capacitance: Magic, `ext2spice cthresh 0`, one flat subcircuit.

`python -m cuquad.signoff pex --gds G --cell C --netlist REF.spice --out DIR` runs
`signoff/extract_pex.tcl` in `DIR/pex/`, writing `DIR/C.pex.spice`, then checks it: one
`.subckt C` closed by `.ends`, every port of the reference's `.subckt C` present by name
(or the ports given with `--ports`), and the substrate tied to a port: Magic leaves the
substrate as an internal node `VSUBS` when the layout has no substrate label, which would
float in ngspice. Writes `DIR/pex.json`. Resistance is not extracted.
"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from cuquad.signoff.lvs import extract, spice_lines, subckt_ports
from cuquad.signoff.tools import SignoffError, Tools, require_file, write_json

FLOATING_SUBSTRATE = "VSUBS"


@dataclass
class PexNetlist:
    ports: list[str]
    devices: int  # X lines (the kit's devices are subcircuits) and M lines
    caps: int  # C lines: parasitic capacitors
    resistors: int
    missing_ports: list[str]
    floating_substrate: bool
    other_lines: list[str]

    @property
    def ok(self) -> bool:
        return not self.missing_ports and not self.floating_substrate and not self.other_lines


def parse_pex(text: str, cell: str, expected_ports: list[str]) -> PexNetlist:
    """Count the elements of the extracted `.subckt cell` and check its ports."""
    ports = subckt_ports(text, cell)  # raises unless exactly one closed .subckt cell
    inside = False
    devices = caps = resistors = 0
    other: list[str] = []
    nodes: set[str] = set()
    for line in spice_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower() == cell.lower()
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        kind = head[0]
        if kind in "xm":
            devices += 1
            nodes.update(w for w in words[1:] if "=" not in w)
        elif kind == "c":
            if len(words) < 4:
                raise SignoffError(f"pex: capacitor line {line!r} cannot be read")
            caps += 1
            nodes.update(words[1:3])
        elif kind == "r":
            resistors += 1
            nodes.update(words[1:3])
        else:
            other.append(line)
    missing = [p for p in expected_ports if p not in ports]
    floating = FLOATING_SUBSTRATE not in ports and (
        FLOATING_SUBSTRATE in nodes or FLOATING_SUBSTRATE.lower() in {n.lower() for n in nodes})
    return PexNetlist(ports=ports, devices=devices, caps=caps, resistors=resistors,
                      missing_ports=missing, floating_substrate=floating, other_lines=other)


def pex(gds: Path, cell: str, out: Path, netlist: Path | None = None,
        ports: list[str] | None = None) -> dict[str, object]:
    """Extract with parasitic capacitance; write and return `out/pex.json`'s content."""
    if netlist is None and not ports:
        raise SignoffError("pex: give --netlist REF.spice or --ports to name the ports to check")
    expected = list(ports or [])
    if netlist is not None:
        expected = subckt_ports(require_file(netlist.resolve(), "reference netlist").read_text(), cell)
    gds = require_file(gds.resolve(), "GDS")
    out = out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    tools = Tools.find(("magic",))
    spice = extract(tools, gds, cell, out, "extract_pex.tcl", "pex")
    res = parse_pex(spice.read_text(), cell, expected)
    data: dict[str, object] = {
        "netlist": str(spice), "cell": cell, "gds": str(gds), "ports": res.ports,
        "expected_ports": expected, "missing_ports": res.missing_ports,
        "floating_substrate": res.floating_substrate, "devices": res.devices,
        "caps": res.caps, "resistors": res.resistors, "unread_lines": res.other_lines,
        "ok": res.ok,
    }
    write_json(out / "pex.json", data)
    return data


def summary(data: dict[str, object]) -> str:
    ports = data["ports"]
    assert isinstance(ports, list)
    lines = [f"PEX of {data['cell']}: {data['netlist']}",
             f"  ports: {' '.join(str(p) for p in ports)}",
             f"  devices {data['devices']}, parasitic capacitors {data['caps']}, "
             f"resistors {data['resistors']}"]
    if data["missing_ports"]:
        lines.append(f"  missing ports: {data['missing_ports']}")
    if data["floating_substrate"]:
        lines.append(f"  substrate node {FLOATING_SUBSTRATE} is internal (floating): "
                     "label the substrate")
    if data["unread_lines"]:
        lines.append(f"  lines not read: {data['unread_lines']}")
    lines.append(f"  PEX {'PASS' if data['ok'] else 'FAIL'}")
    return "\n".join(lines)
