"""LVS sign-off: Magic extraction of the layout, then netgen with the kit's sky130A setup.

`python -m cuquad.signoff lvs --gds G --cell C --netlist REF.spice --out DIR` runs
`signoff/extract_lvs.tcl` in `DIR/extract/` (writing `DIR/C.ext.spice`), then
`netgen -batch lvs "DIR/C.ext.spice C" "REF.spice C" sky130A_setup.tcl DIR/lvs.report` in
`DIR/netgen/`, reads the report and writes `DIR/lvs.json`. With `--extracted EXT.spice` the
extraction is skipped and EXT.spice is compared instead (the fault tests give a damaged
copy of the reference netlist this way).

netgen exits 0 whatever it found, so the verdict comes from the report. A pass needs all of:
the final result "Circuits match uniquely.", no property errors anywhere in the report, no
pin-matching failure or pin mismatch, the top cell compared on both sides, no black box
other than the kit's own devices (`sky130_fd_pr__*`), and the extracted `.subckt` port list
in the order of the reference's (netgen matches top-level pins by name, so two ports swapped
in a `.subckt` line would otherwise pass).
"""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from cuquad.signoff.tools import (SignoffError, Tools, fresh_dir, require_file, run, script,
                                  write_json, write_run_tcl)

MAGIC_TIMEOUT = 1800.0
NETGEN_TIMEOUT = 1800.0
KIT_DEVICE_PREFIX = "sky130_fd_pr__"
PASS_TEXT = "Circuits match uniquely."


# ------------------------------------------------------------------ SPICE port lists
def spice_lines(text: str) -> list[str]:
    """Logical SPICE lines: `+` continuations joined, comment lines dropped."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.rstrip()
        stripped = line.lstrip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not out:
                raise SignoffError("spice: a continuation line '+' opens the file")
            out[-1] += " " + stripped[1:].strip()
        else:
            out.append(stripped)
    return out


def subckt_ports(text: str, cell: str) -> list[str]:
    """The port names of `.subckt cell` in order; exactly one such subcircuit, closed by .ends."""
    found: list[list[str]] = []
    open_cell: str | None = None
    for line in spice_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise SignoffError(f"spice: '.subckt' with no name: {line!r}")
            if open_cell is not None:
                raise SignoffError(f"spice: .subckt {words[1]} opens inside .subckt {open_cell}")
            open_cell = words[1]
            if words[1].lower() == cell.lower():
                ports = [w for w in words[2:] if "=" not in w]
                if any(w.lower() == "params:" for w in ports):
                    ports = ports[:[w.lower() for w in ports].index("params:")]
                found.append(ports)
        elif head == ".ends":
            if open_cell is None:
                raise SignoffError("spice: .ends with no open .subckt")
            open_cell = None
    if open_cell is not None:
        raise SignoffError(f"spice: .subckt {open_cell} is not closed by .ends (file truncated?)")
    if len(found) != 1:
        raise SignoffError(f"spice: {len(found)} definitions of .subckt {cell}; need exactly one")
    if not found[0]:
        raise SignoffError(f"spice: .subckt {cell} has no ports")
    return found[0]


# ------------------------------------------------------------------ netgen report
@dataclass
class NetgenReport:
    final_result: str
    unique: bool
    property_errors: bool
    pins_ok: bool
    complete: bool
    netlists_differ: bool
    black_boxes: list[str]
    problems: list[str] = field(default_factory=list)

    @property
    def own_black_boxes(self) -> list[str]:
        return [b for b in self.black_boxes if not b.startswith(KIT_DEVICE_PREFIX)]

    @property
    def ok(self) -> bool:
        return (self.complete and self.unique and not self.property_errors and self.pins_ok
                and not self.netlists_differ and not self.own_black_boxes)


def _pin_table_rows(lines: list[str]) -> list[list[str]]:
    """The rows of every 'Subcircuit pins:' table of a netgen report."""
    tables: list[list[str]] = []
    i = 0
    while i < len(lines):
        if lines[i].strip() == "Subcircuit pins:":
            # header line, a dashed line, rows, a dashed line
            j = i + 1
            if j + 1 >= len(lines) or not lines[j].startswith("Circuit 1:") or \
                    not set(lines[j + 1].replace("|", "").strip()) <= {"-"}:
                raise SignoffError(f"netgen report: pin table at line {i + 1} cannot be read")
            # rows hold a '|'; the table ends at a dashed line or, after a pin mismatch
            # that leaves the lists unaltered, at the first line without '|'
            rows: list[str] = []
            k = j + 2
            while k < len(lines) and "|" in lines[k] and not set(lines[k].strip()) <= {"-"}:
                rows.append(lines[k])
                k += 1
            if k >= len(lines):
                raise SignoffError(f"netgen report: pin table at line {i + 1} is not closed")
            tables.append(rows)
            i = k
        i += 1
    return tables


def parse_netgen_report(text: str, cell: str) -> NetgenReport:
    """Read a netgen LVS report of `cell`. Raises SignoffError when it has no final result."""
    lines = text.splitlines()
    finals = [i for i, ln in enumerate(lines) if ln.startswith("Final result:")]
    if not finals:
        raise SignoffError("netgen report: no 'Final result:' line (run did not finish?)")
    last = finals[-1]
    first_text = lines[last][len("Final result:"):].strip()
    tail = [ln.strip() for ln in lines[last + 1:] if ln.strip() and ln.strip() != "."]
    final_result = " ".join([first_text] + tail).strip()
    problems: list[str] = []

    unique = first_text == PASS_TEXT
    if not unique:
        problems.append(f"final result: {first_text!r}")

    property_errors = ("Property errors were found." in tail
                       or any("with property errors" in ln for ln in lines))
    if property_errors:
        problems.append("property errors")
        problems.extend(f"  {ln.strip()}" for ln in lines if "delta=" in ln)

    netlists_differ = any("Netlists do not match" in ln for ln in lines)
    if netlists_differ:
        problems.append("netlists do not match")

    pin_fail = [ln.strip() for ln in lines if "failed pin matching" in ln or "port errors" in ln]
    bad_rows: list[str] = []
    for rows in _pin_table_rows(lines):
        bad_rows.extend(r.strip() for r in rows if "Mismatch" in r or "no matching pin" in r)
    pins_ok = not pin_fail and not bad_rows
    if not pins_ok:
        problems.append("pin matching failed")
        problems.extend(f"  {r}" for r in bad_rows)

    # the top cell must have been compared on both sides
    cell_re = re.compile(rf"Circuit 1: {re.escape(cell)}\s*\|Circuit 2: {re.escape(cell)}\s*$")
    complete = any(ln.strip() == "Subcircuit summary:" and i + 1 < len(lines)
                   and cell_re.match(lines[i + 1]) for i, ln in enumerate(lines))
    if not complete:
        problems.append(f"no comparison of top cell {cell!r} on both sides in the report")
    if unique and not any(ln.startswith("Netlists match uniquely") for ln in lines):
        complete = False
        problems.append("final result says unique but no 'Netlists match uniquely' line")

    boxes: set[str] = set()
    for ln in lines:
        if "black box" in ln or "placeholder" in ln:
            boxes.update(re.findall(r"cell (\S+)", ln))
    black_boxes = sorted(boxes)
    own = [b for b in black_boxes if not b.startswith(KIT_DEVICE_PREFIX)]
    if own:
        problems.append(f"black boxes of non-kit cells: {own}")

    return NetgenReport(final_result=final_result, unique=unique,
                        property_errors=property_errors, pins_ok=pins_ok, complete=complete,
                        netlists_differ=netlists_differ, black_boxes=black_boxes,
                        problems=problems)


# ------------------------------------------------------------------ runs
def extract(tools: Tools, gds: Path, cell: str, out: Path, body: str, suffix: str) -> Path:
    """Run a Magic extraction script on `cell` of `gds`; returns the netlist it wrote."""
    rundir = fresh_dir(out / ("extract" if suffix == "ext" else suffix))
    spice = out / f"{cell}.{suffix}.spice"
    status = rundir / "status.txt"
    if spice.exists():
        spice.unlink()
    runtcl = write_run_tcl(rundir / "run.tcl", {"cuquad_gds": gds, "cuquad_cell": cell,
                                                "cuquad_spice": spice, "cuquad_status": status},
                           script(body))
    log = rundir / "magic.log"
    proc = run(tools.magic_command(runtcl), rundir, log, MAGIC_TIMEOUT)
    if proc.returncode != 0:
        raise SignoffError(f"magic: exit {proc.returncode} (log {log})")
    end = f"end cuquad-extract {cell}"
    if not status.is_file() or status.read_text().splitlines()[-1:] != [end]:
        tail = proc.stdout.strip().splitlines()[-3:]
        raise SignoffError(f"magic: extraction did not finish (log {log}; last output {tail})")
    return require_file(spice, "extracted netlist")


def run_netgen(tools: Tools, extracted: Path, reference: Path, cell: str, out: Path) -> Path:
    rundir = fresh_dir(out / "netgen")
    report = out / "lvs.report"
    if report.exists():
        report.unlink()
    cmd = [str(tools.tool("netgen")), "-batch", "lvs", f"{extracted} {cell}",
           f"{reference} {cell}", str(tools.kit.netgen_setup), str(report)]
    log = rundir / "netgen.log"
    proc = run(cmd, rundir, log, NETGEN_TIMEOUT)
    if proc.returncode != 0:
        raise SignoffError(f"netgen: exit {proc.returncode} (log {log})")
    if not report.is_file() or report.stat().st_size == 0:
        tail = proc.stdout.strip().splitlines()[-3:]
        raise SignoffError(f"netgen: no report written (log {log}; last output {tail})")
    return report


def lvs(gds: Path | None, cell: str, netlist: Path, out: Path,
        extracted: Path | None = None) -> dict[str, object]:
    """Extract (unless `extracted` is given) and compare; write and return `out/lvs.json`."""
    out = out.resolve()
    netlist = require_file(netlist.resolve(), "reference netlist")
    if " " in str(netlist) or " " in str(out):
        raise SignoffError("netgen: paths with spaces cannot be passed to 'netgen -batch lvs'")
    out.mkdir(parents=True, exist_ok=True)
    if extracted is None:
        if gds is None:
            raise SignoffError("lvs: give --gds (to extract) or --extracted")
        gds = require_file(gds.resolve(), "GDS")
        tools = Tools.find(("magic", "netgen"))
        ext = extract(tools, gds, cell, out, "extract_lvs.tcl", "ext")
    else:
        tools = Tools.find(("netgen",))
        ext = require_file(extracted.resolve(), "extracted netlist")
    if " " in str(ext):
        raise SignoffError("netgen: paths with spaces cannot be passed to 'netgen -batch lvs'")
    ext_ports = subckt_ports(ext.read_text(), cell)
    ref_ports = subckt_ports(netlist.read_text(), cell)
    report = run_netgen(tools, ext, netlist, cell, out)
    rep = parse_netgen_report(report.read_text(errors="replace"), cell)
    order_ok = ext_ports == ref_ports
    problems = list(rep.problems)
    if not order_ok:
        problems.append(f"port order: extracted {ext_ports} vs reference {ref_ports}")
    data: dict[str, object] = {
        "final_result": rep.final_result, "unique": rep.unique,
        "property_errors": rep.property_errors, "pins_ok": rep.pins_ok,
        "port_order_ok": order_ok, "complete": rep.complete,
        "black_boxes": rep.black_boxes, "own_black_boxes": rep.own_black_boxes,
        "layout_based": extracted is None, "ok": rep.ok and order_ok and extracted is None,
        "report": str(report), "extracted": str(ext), "reference": str(netlist),
        "gds": None if gds is None else str(gds), "cell": cell,
        "ports_extracted": ext_ports, "ports_reference": ref_ports, "problems": problems,
    }
    write_json(out / "lvs.json", data)
    return data


def summary(data: dict[str, object]) -> str:
    lines = [f"LVS of {data['cell']}: {data['extracted']} vs {data['reference']}",
             f"  netgen final result: {data['final_result']}",
             f"  unique {data['unique']}, property errors {data['property_errors']}, "
             f"pins ok {data['pins_ok']}, port order ok {data['port_order_ok']}, "
             f"report complete {data['complete']}",
             f"  black boxes: {data['black_boxes']}"]
    probs = data["problems"]
    assert isinstance(probs, list)
    lines += [f"  problem: {p}" for p in probs]
    lines.append(f"  report {data['report']}")
    lines.append(f"  LVS {'PASS' if data['ok'] else 'FAIL'}")
    return "\n".join(lines)
