"""LVS sign-off: Magic extraction of the layout, then netgen with the kit's sky130A setup,
the cell compared inside a wrapper that fixes its interface.

`python -m cuquad.signoff lvs --gds G --cell C --netlist REF.spice --interface C.json --out DIR`

1. Extraction: `signoff/extract_lvs.tcl` in `DIR/extract/` writes `DIR/C.ext.spice`. With
   `--extracted EXT.spice` the extraction is skipped and EXT.spice compared instead; the
   verdict then cannot pass (`layout_based` is false: the netlist was not made from the
   layout by this step).
2. Reading: netgen reads each netlist on its own (`signoff/netgen_read.tcl`, in
   `DIR/netgen/`) and lists the ports of `.subckt C` in each, in the order it read them. A
   netlist netgen cannot read whole (a line it rejects, a missing include, a subcircuit left
   open, no `.subckt C`) stops the step with the lines netgen printed while reading it.
3. Wrapping: each netlist is included by a wrapper netlist holding one subcircuit
   `C_lvswrap` whose ports are the cell's declared interface (the `"ports"` list of the
   `--interface` JSON file, in the cell's declared order) and which instances C once. The
   reference's C is tied BY POSITION (its i-th `.subckt` port to the parent net named
   interface[i]); the extracted C is tied BY NAME (each port to the parent net of the same
   name). netgen then compares C (pins paired by name) and the two parents: two ports swapped
   in the reference's `.subckt` line tie the wrong parent nets and fail netgen's own pin
   matching of the parent. No term reads the order of the extracted ports, which follows the
   order of the labels in the GDS. Without `--interface` the interface is the reference's
   own `.subckt` order: a swap in that line cannot be seen then, and `interface_source` says
   "reference".
4. Comparison: `signoff/netgen_lvs.tcl` runs netgen's `lvs` on the two wrappers with the
   kit's `sky130A_setup.tcl`, keeping C a subcircuit even when it fails to match
   (`-noflatten`), and writes `DIR/lvs.report`. `parse_netgen_report` reads every line of
   the report and raises on a line it does not know.

`DIR/lvs.json` holds each term as a named field and `ok`, the AND of the terms:
`unique`, `property_errors` (with `property_error_devices`), `pins_ok` (with
`pin_problems`), `port_order_ok` (with `port_order_problems`), `interface_ok`, `complete`,
`final_ok`, `own_black_boxes` (must be empty) and `layout_based`.
"""

from __future__ import annotations

import json
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Sequence

from cuquad.signoff.tools import (SignoffError, Tools, fresh_dir, require_file, run, script,
                                  write_json, write_run_tcl)

MAGIC_TIMEOUT = 1800.0
NETGEN_TIMEOUT = 1800.0
KIT_DEVICE_PREFIX = "sky130_fd_pr__"
PASS_TEXT = "Circuits match uniquely."
WRAP_SUFFIX = "_lvswrap"
WRAP_INSTANCE = "Xlvswrap"
LAYOUT, REFERENCE = "layout", "reference"  # netgen's circuit 1 and circuit 2
MAX_FRAGMENTS = 12  # mismatch rows of a failed comparison copied into the problems


def wrapper_name(cell: str) -> str:
    return cell + WRAP_SUFFIX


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


# ------------------------------------------------------------------ the declared interface
_NAME_RE = re.compile(r"[^\s=(){}\[\]*+.;,'\"|][^\s=(){}'\"|;,]*")


def check_interface(ports: Sequence[str], what: str = "interface") -> list[str]:
    """The interface as a list of port names: each a plain SPICE node name, none twice
    (SPICE names are compared without case)."""
    if isinstance(ports, str) or not isinstance(ports, Sequence):
        raise SignoffError(f"{what}: the ports must be a list of names, not {ports!r}")
    names: list[str] = []
    seen: set[str] = set()
    for p in ports:
        if not isinstance(p, str) or not _NAME_RE.fullmatch(p):
            raise SignoffError(f"{what}: {p!r} is not a port name")
        if p.lower() in seen:
            raise SignoffError(f"{what}: port {p} is named twice")
        seen.add(p.lower())
        names.append(p)
    if not names:
        raise SignoffError(f"{what}: no ports")
    return names


def read_interface(path: Path) -> list[str]:
    """The `"ports"` list of an interface JSON file (as `python -m cuquad.cells` writes
    `cell.json`: {"cell": name, "ports": [...]})."""
    path = require_file(path, "interface file")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise SignoffError(f"interface file {path}: not JSON ({e})") from e
    if not isinstance(data, dict) or "ports" not in data:
        raise SignoffError(f"interface file {path}: no \"ports\" list")
    return check_interface(data["ports"], f"interface file {path}")


def interface_problems(interface: Sequence[str], reference_ports: Sequence[str]) -> list[str]:
    """What keeps the reference's `.subckt` line from being tied to the interface by
    position: another number of ports, or other names (compared as sets, without case)."""
    out: list[str] = []
    if len(reference_ports) != len(interface):
        out.append(f"interface: the reference's .subckt line has {len(reference_ports)} ports, "
                   f"the interface {len(interface)}")
    ref = {p.lower() for p in reference_ports}
    ifc = {p.lower() for p in interface}
    only_ref = [p for p in reference_ports if p.lower() not in ifc]
    only_ifc = [p for p in interface if p.lower() not in ref]
    if only_ref:
        out.append(f"interface: reference ports not in the interface: {only_ref}")
    if only_ifc:
        out.append(f"interface: interface ports not in the reference: {only_ifc}")
    return out


# ------------------------------------------------------------------ wrappers
def wrap_by_position(cell: str, netlist: Path, cell_ports: Sequence[str],
                     interface: Sequence[str]) -> str:
    """Reference side: the i-th port of `.subckt cell` tied to the parent net interface[i].
    Positions past the interface get parent ports of their own (`lvswrap_reference_only_<i>`),
    which the layout side does not have."""
    nets = [interface[i] if i < len(interface) else f"lvswrap_reference_only_{i + 1}"
            for i in range(len(cell_ports))]
    ports = list(interface) + nets[len(interface):]
    return _wrapper(cell, netlist, ports, nets,
                    f"the i-th port of the reference's .subckt {cell} tied to the i-th net")


def wrap_by_name(cell: str, netlist: Path, cell_ports: Sequence[str],
                 interface: Sequence[str]) -> str:
    """Layout side: each port of the extracted `.subckt cell` tied to the parent net of the
    same name (without case). A port not in the interface gets a parent port of its own
    (`lvswrap_layout_only_<name>`); an interface port the cell lacks stays unconnected."""
    by_lower = {p.lower(): p for p in interface}
    nets = [by_lower.get(p.lower(), f"lvswrap_layout_only_{p}") for p in cell_ports]
    ports = list(interface) + [n for n in nets if n not in interface]
    return _wrapper(cell, netlist, ports, nets,
                    f"each port of the extracted .subckt {cell} tied to the net of its name")


def _wrapper(cell: str, netlist: Path, ports: Sequence[str], nets: Sequence[str],
             how: str) -> str:
    top = wrapper_name(cell)
    return "\n".join([
        f"* cuquad LVS wrapper: {top} has the declared interface as its ports;",
        f"* {how}.",
        f".include {netlist}",
        f".subckt {top} {' '.join(ports)}",
        f"{WRAP_INSTANCE} {' '.join(nets)} {cell}",
        f".ends {top}",
    ]) + "\n"


# ------------------------------------------------------------------ netgen's reading
_UNDEFINED_RE = re.compile(r"Call to undefined subcircuit (\S+)$")
_PLACEHOLDER_TEXT = "Creating placeholder cell definition."


@dataclass
class NetlistRead:
    """What netgen read of one netlist: the ports of the cell in its order and the
    subcircuits it called without a definition (netgen made placeholders of them)."""

    side: str
    ports: list[str]
    placeholders: list[str]


def _reading_message(line: str, placeholders: list[str]) -> bool:
    """True for the lines netgen prints while reading a netlist it reads whole."""
    m = _UNDEFINED_RE.fullmatch(line.strip())
    if m:
        placeholders.append(m.group(1))
        return True
    return line.strip() in ("", _PLACEHOLDER_TEXT)


def parse_netgen_read(text: str, cell: str, files: dict[str, Path]) -> dict[str, NetlistRead]:
    """Read the output of `signoff/netgen_read.tcl`. Raises SignoffError with netgen's own
    lines when it could not read a netlist whole or found no `.subckt cell` in it."""
    lines = text.splitlines()
    out: dict[str, NetlistRead] = {}
    i = 0
    n = len(lines)
    for side in (LAYOUT, REFERENCE):
        name = f"the {side} netlist {files[side]}"
        while i < n and lines[i] != f"cuquad-read-begin {side}":
            i += 1
        if i >= n:
            raise SignoffError(f"netgen: did not start reading {name} (run did not finish?)")
        i += 1
        messages: list[str] = []
        placeholders: list[str] = []
        while i < n and not lines[i].startswith(f"cuquad-read-end {side} "):
            if not _reading_message(lines[i], placeholders):
                messages.append(lines[i].strip())
            i += 1
        if i >= n:
            raise SignoffError(f"netgen: reading {name} did not finish; it printed: "
                               f"{' | '.join(messages) or 'nothing'}")
        words = lines[i].split()
        i += 1
        failed = len(words) != 4 or words[2] != "0" or not words[3].lstrip("-").isdigit() \
            or int(words[3]) < 0
        if failed or messages:
            said = " | ".join(messages) if messages else "nothing (readnet status " \
                f"{' '.join(words[2:])})"
            raise SignoffError(f"netgen could not read {name}: {said}")
        if i >= n or lines[i] not in (f"cuquad-cell {side} found", f"cuquad-cell {side} missing"):
            raise SignoffError(f"netgen: no cell check after reading {name}")
        if lines[i].endswith("missing"):
            raise SignoffError(f"netgen read {name} but found no subcircuit {cell} in it")
        if cell in placeholders:
            raise SignoffError(f"netgen read {name}: {cell} is called in it but not defined "
                               f"(netgen: Call to undefined subcircuit {cell})")
        i += 1
        if i >= n or lines[i] != f"cuquad-ports-begin {side}":
            raise SignoffError(f"netgen: no port list of {cell} in {name}")
        i += 1
        block: list[str] = []
        while i < n and lines[i] != f"cuquad-ports-end {side}":
            block.append(lines[i].strip())
            i += 1
        if i >= n or not block:
            raise SignoffError(f"netgen: the port list of {cell} in {name} is not whole")
        m = re.fullmatch(r"Cell (\S+) contains (\d+) ports\.", block[-1])
        ports = block[:-1]
        if m is None or m.group(1) != cell or int(m.group(2)) != len(ports) or not ports \
                or any(not p or " " in p for p in ports):
            raise SignoffError(f"netgen: port list of {cell} in {name} cannot be read: {block}")
        out[side] = NetlistRead(side=side, ports=ports, placeholders=sorted(set(placeholders)))
        i += 1
    if "cuquad-read-done" not in lines[i:]:
        raise SignoffError("netgen: reading the netlists did not finish (no done line)")
    return out


_READING_RE = re.compile(r"Reading netlist file (\S+) for ")
_NOFLATTEN_RE = re.compile(r"Will not flatten instances of (\S+) in file (\S+)")


def check_netgen_lvs_output(text: str, cell: str, files: Sequence[Path]) -> None:
    """Check the output of `signoff/netgen_lvs.tcl`: both wrappers read whole, `cell` kept
    from flattening in both, the setup read without errors, the lvs command finished.
    Raises SignoffError with netgen's lines."""
    lines = text.splitlines()
    read: list[str] = []
    kept: list[str] = []
    i = 0
    n = len(lines)
    while i < n:
        m = _READING_RE.match(lines[i])
        if m:
            read.append(m.group(1))
            i += 1
            messages: list[str] = []
            while i < n and not _READING_RE.match(lines[i]) \
                    and not lines[i].startswith("Reading setup file"):
                k = _NOFLATTEN_RE.fullmatch(lines[i])
                if k is not None and k.group(1) == cell:
                    kept.append(k.group(2))
                elif not _reading_message(lines[i], []):
                    messages.append(lines[i].strip())
                i += 1
            if messages:
                raise SignoffError(f"netgen could not read {m.group(1)}: {' | '.join(messages)}")
            continue
        i += 1
    missing = [str(f) for f in files if str(f) not in read]
    if missing:
        raise SignoffError(f"netgen did not read {missing}; it read {read}")
    flat = [str(f) for f in files if str(f) not in kept]
    if flat:
        raise SignoffError(f"netgen did not keep {cell} from flattening in {flat}")
    setup = [ln.strip() for ln in lines if ln.startswith("Error") or "errors reading the setup" in ln
             or ln.startswith("Cannot find cell") or ln.startswith("Both cells")]
    errors = [ln[len("cuquad-lvs-error "):] for ln in lines if ln.startswith("cuquad-lvs-error")]
    if errors or setup:
        raise SignoffError(f"netgen: {' | '.join(setup + errors)}")
    if "LVS Done." not in lines or lines[-1] != "cuquad-lvs-end":
        raise SignoffError("netgen: the lvs command did not finish (no 'LVS Done.')")


# ------------------------------------------------------------------ netgen report
@dataclass
class PinTable:
    circuit1: str
    circuit2: str
    rows: list[tuple[str, str]]
    closed: bool  # ended by a dashed line


@dataclass
class Section:
    """netgen's comparison of one pair of cells, as the report shows it."""

    circuit1: str
    circuit2: str
    black_box: bool
    result: str | None = None  # "Netlists match uniquely." ...
    summary_mismatch: bool = False
    fragments: list[str] = field(default_factory=list)  # NET / DEVICE mismatch rows
    property_errors: list[str] = field(default_factory=list)
    disconnected: list[str] = field(default_factory=list)
    pins: PinTable | None = None
    pin_verdict: str | None = None
    classes_equivalent: bool = False
    notes: list[str] = field(default_factory=list)
    placeholders: list[str] = field(default_factory=list)

    full_names: bool = False  # circuit names taken from a line that does not cut them

    def is_pair(self, name: str) -> bool:
        if self.full_names:
            return self.circuit1 == name and self.circuit2 == name
        return _same(self.circuit1, name) and _same(self.circuit2, name)

    def name(self, c1: str, c2: str) -> None:
        """Full names from a line that does not cut them (the tables cut long names)."""
        if not (_same(self.circuit1, c1) and _same(self.circuit2, c2)):
            raise SignoffError(f"netgen report: {c1}/{c2} named inside the comparison of "
                               f"{self.circuit1}/{self.circuit2}")
        self.circuit1, self.circuit2, self.full_names = c1, c2, True


HEADER_NAME_WIDTH = 31  # netgen's table headers show at most this many characters of a name


def _same(shown: str, name: str) -> bool:
    """`shown`, a name in a table header, is `name` or `name` cut to the header's width."""
    return shown == name or (len(shown) >= HEADER_NAME_WIDTH and name.startswith(shown))


@dataclass
class NetgenReport:
    final_result: str
    final_ok: bool
    unique: bool
    property_errors: bool
    property_error_devices: list[str]
    pins_ok: bool
    pin_problems: list[str]
    port_order_ok: bool
    port_order_problems: list[str]
    complete: bool
    black_boxes: list[str]
    problems: list[str] = field(default_factory=list)
    sections: list[Section] = field(default_factory=list)

    @property
    def own_black_boxes(self) -> list[str]:
        return [b for b in self.black_boxes if not b.startswith(KIT_DEVICE_PREFIX)]

    @property
    def ok(self) -> bool:
        return (self.final_ok and self.complete and self.unique and not self.property_errors
                and self.pins_ok and self.port_order_ok and not self.own_black_boxes)


_BLACK_BOX_RE = re.compile(r"Circuit 1 cell (\S+) and Circuit 2 cell (\S+) are black boxes\.")
_PLACEHOLDER_RE = re.compile(
    r"Warning: Equate pins:  cell (\S+) is a placeholder, treated as a black box\.")
_MERGED_RE = re.compile(r"Class (\S+) \((\d+)\):  Merged (\d+) (parallel|series) devices\.")
_DISCONNECTED_RE = re.compile(r"Cell (\S+) \((\d+)\) disconnected node: (\S+)")
_FLAT_UNMATCHED_RE = re.compile(
    r"Flattening unmatched subcell (\S+) in circuit (\S+) \((\d+)\)\((\d+) instances?\)")
_HEADER_RE = re.compile(r"Circuit 1: (\S*)\s*\|Circuit 2: (\S*)\s*")
_RESULT_RE = re.compile(r"Netlists (match uniquely( with (port and property|port|property) "
                        r"errors)?|match with \d+ symmetr(y|ies)|do not match)\.")
_RESOLVE = {"Resolving symmetries by property value.", "Resolving symmetries by pin name.",
            "Resolving symmetries by net name.", "Port matching may fail to disambiguate symmetries.",
            "Networks match locally but not globally.", "Probably connections are swapped."}
_SYMMETRY_RE = re.compile(r"Symmetry group (broken by name match \(pin \S+\)|split by property "
                          r"\(element \S+\))|Check the end of logfile \S+ for implicated nodes\.")
_PROP_PAIR_RE = re.compile(r"(\S+) vs\. (\S+):")
_PROP_VALUE_RE = re.compile(r" (\S+) circuit1: (.*?)   circuit2: (.*?)   \((.+)\)")
_PROP_OTHER_RE = re.compile(
    r"Property (\S+) in circuit[12] has no matching property in circuit[12]"
    r"|Circuit [12] (\S+) instance (\S+) (property \"[^\"]*\" has no match|has no property "
    r"match) in circuit [12]\.")
_PARALLEL_TEXT = "Parallelized instances disagree on pin connections."
_PARALLEL_RE = re.compile(r"    Circuit([12]) instance (\S+) pin (\S+) connections are (.+) \((\d+)\)")
_CONTINUING_RE = re.compile(r"  (Continuing with black-boxed|Flattening non-matched) "
                            r"subcircuits (\S+) (\S+)")
_PIN_VERDICT_RE = re.compile(r"Cell pin lists are equivalent\.|Cell pin lists for (\S+) and (\S+) "
                             r"(altered to match|do not match)\.|Cells have no pins;  pin "
                             r"matching not needed\.|Attempt to match empty cell to non-empty cell\.")
_CLASSES_RE = re.compile(r"Device classes (\S+) and (\S+) are equivalent\.")
_UNABLE_RE = re.compile(r"Unable to equate device classes (\S+) and (\S+)\.")
_FINAL_LINE_RE = re.compile(r"Circuits match uniquely( with port errors)?\.|Circuits match with "
                            r"\d+ symmetr(y|ies)\.|Netlists do not match\.|Property errors were "
                            r"found\.|Port matching may fail to disambiguate symmetries\.|"
                            r"Subcell\(s\) failed matching\.|Top level cell failed pin matching\.")
_PROPERTY_CELLS = "The following cells had property errors:"
_FAILED_SUBCELLS = "The following subcells failed to match:"
_NO_PIN_NODE_RE = re.compile(r"\(no pin, node is (\S+)\)")
_MISMATCH = "**Mismatch**"


def _dashes(line: str) -> bool:
    s = line.strip()
    return bool(s) and set(s) <= {"-", "|"} and "-" in s


COLUMN = 43  # width of the left column of netgen's two-column tables


def _row(line: str) -> tuple[str, str]:
    """The two cells of a table row: split at the column bar (names such as
    `nfet/(1|3)` hold a bar of their own)."""
    if len(line) > COLUMN and line[COLUMN] == "|":
        return line[:COLUMN].strip(), line[COLUMN + 1:].strip()
    left, _, right = line.partition("|")
    return left.strip(), right.strip()


def _unique(items: list[str]) -> list[str]:
    return list(dict.fromkeys(items))


class _Lines:
    """The report's lines with a cursor; errors name the line number and its text."""

    def __init__(self, text: str) -> None:
        self.lines = text.splitlines()
        self.i = 0

    def fail(self, why: str) -> SignoffError:
        where = (f"line {self.i + 1} {self.lines[self.i]!r}" if self.i < len(self.lines)
                 else "the end of the report")
        return SignoffError(f"netgen report: {why} at {where}")


def _table(src: _Lines, what: str) -> tuple[str, str, list[tuple[str, str]], bool]:
    """A two-column table after its title line: header, dashed line, rows, closing dashes."""
    lines = src.lines
    src.i += 1
    if src.i >= len(lines):
        raise src.fail(f"{what} table is not whole")
    m = _HEADER_RE.fullmatch(lines[src.i])
    if m is None:
        raise src.fail(f"{what} table cannot be read (no 'Circuit 1: ... |Circuit 2: ...' header)")
    src.i += 1
    if src.i >= len(lines) or "|" not in lines[src.i] or not _dashes(lines[src.i]):
        raise src.fail(f"{what} table cannot be read (no dashed line under the header)")
    src.i += 1
    rows: list[tuple[str, str]] = []
    while src.i < len(lines) and "|" in lines[src.i] and not _dashes(lines[src.i]):
        rows.append(_row(lines[src.i]))
        src.i += 1
    closed = src.i < len(lines) and _dashes(lines[src.i]) and "|" not in lines[src.i]
    if closed:
        src.i += 1
    return m.group(1), m.group(2), rows, closed


def _fragments(src: _Lines) -> list[str]:
    """A NET or DEVICE mismatches block: header, blank line, groups of rows between dashes."""
    lines = src.lines
    src.i += 1
    if src.i >= len(lines) or _HEADER_RE.fullmatch(lines[src.i]) is None:
        raise src.fail("mismatch block cannot be read (no circuit header)")
    src.i += 1
    rows: list[str] = []
    while src.i < len(lines) and (not lines[src.i].strip() or _dashes(lines[src.i])
                                  or "|" in lines[src.i]):
        if "|" in lines[src.i] and not _dashes(lines[src.i]):
            left, right = _row(lines[src.i])
            if left or right:
                rows.append(f"{left} | {right}")
        src.i += 1
    return rows


def _pin_row_problem(left: str, right: str) -> str | None:
    """What is wrong with one row of a pin table (circuit 1 = layout, circuit 2 = reference)."""
    lmis, rmis = left.endswith(_MISMATCH), right.endswith(_MISMATCH)
    ln = left.removesuffix(_MISMATCH).strip()
    rn = right.removesuffix(_MISMATCH).strip()
    for a, b, side_a, side_b in ((ln, rn, LAYOUT, REFERENCE), (rn, ln, REFERENCE, LAYOUT)):
        if a == "(no matching pin)":
            return f"pin {b}: in the {side_b} only (netgen: no matching pin in the {side_a})"
        m = _NO_PIN_NODE_RE.fullmatch(a)
        if m:
            return (f"pin {b}: the {side_a} has no pin for it (netgen: no pin, node is "
                    f"{m.group(1)})")
        if a in ("(no pin)", "(no pins)"):
            return f"pin {b}: the {side_a} has no pin for it (netgen: {a})"
    if lmis or rmis:
        return f"pin {ln} (layout) paired with pin {rn} (reference): netgen marks a mismatch"
    if ln.lower() != rn.lower():
        return f"pin {ln} (layout) paired with pin {rn} (reference): names differ"
    return None


def _parse_sections(src: _Lines) -> list[Section]:
    """Every line before 'Final result:'; the cursor is left on that line."""
    lines = src.lines
    sections: list[Section] = []
    cur: Section | None = None
    pending_disconnected: list[str] = []
    pending_notes: list[str] = []
    prop_pair: str | None = None

    def compared() -> Section:
        if cur is None or cur.black_box:
            raise src.fail("a comparison line outside a comparison")
        return cur

    while src.i < len(lines):
        line = lines[src.i]
        s = line.strip()
        if line.startswith("Final result:"):
            return sections
        if not s:
            src.i += 1
            continue
        if (m := _BLACK_BOX_RE.fullmatch(s)) is not None:
            cur = Section(m.group(1), m.group(2), black_box=True, full_names=True)
            sections.append(cur)
            prop_pair = None
        elif (m := _PLACEHOLDER_RE.fullmatch(s)) is not None:
            if cur is None:
                raise src.fail("a placeholder warning outside a comparison")
            cur.placeholders.append(m.group(1))
        elif (m := _MERGED_RE.fullmatch(s)) is not None or \
                (m := _FLAT_UNMATCHED_RE.fullmatch(s)) is not None:
            pending_notes.append(s)
        elif (m := _DISCONNECTED_RE.fullmatch(s)) is not None:
            pending_disconnected.append(s)
        elif s == "Subcircuit summary:":
            c1, c2, rows, closed = _table(src, "summary")
            if not closed:
                raise src.fail("summary table is not closed by a dashed line")
            cur = Section(c1, c2, black_box=False, notes=pending_notes,
                          disconnected=pending_disconnected,
                          summary_mismatch=any("**Mis" in a or "**Mis" in b for a, b in rows))
            sections.append(cur)
            pending_notes, pending_disconnected, prop_pair = [], [], None
            continue
        elif s.startswith("NET mismatches:") or s.startswith("DEVICE mismatches:"):
            if s not in ("NET mismatches: Class fragments follow (with fanout counts):",
                         "DEVICE mismatches: Class fragments follow (with node fanout counts):"):
                raise src.fail("unknown mismatch block")
            compared().fragments.extend(_fragments(src))
            continue
        elif s in _RESOLVE or _SYMMETRY_RE.fullmatch(s):
            compared().notes.append(s)
        elif _RESULT_RE.fullmatch(s):
            sec = compared()
            if sec.result is not None:
                raise src.fail(f"a second result for {sec.circuit1}")
            sec.result = s
        elif (m := _PROP_PAIR_RE.fullmatch(s)) is not None:
            sec = compared()
            if sec.result is None:
                raise src.fail("a property error before the result line")
            prop_pair = f"{m.group(1)} (layout) vs {m.group(2)} (reference)"
        elif (m := _PROP_VALUE_RE.fullmatch(line)) is not None:
            if prop_pair is None:
                raise src.fail("a property value with no device pair before it")
            compared().property_errors.append(
                f"{prop_pair}: {m.group(1)} layout {m.group(2)}, reference {m.group(3)} "
                f"({m.group(4)})")
        elif _PROP_OTHER_RE.fullmatch(s):
            compared().property_errors.append(s if prop_pair is None else f"{prop_pair}: {s}")
        elif s == _PARALLEL_TEXT:
            if compared().result is None:
                raise src.fail("a property error before the result line")
            prop_pair = None
        elif (m := _PARALLEL_RE.fullmatch(line)) is not None:
            side = LAYOUT if m.group(1) == "1" else REFERENCE
            compared().property_errors.append(
                f"{m.group(2)} ({side}) pin {m.group(3)}: connections are {m.group(4)} "
                f"(netgen: {_PARALLEL_TEXT})")
        elif (m := _CONTINUING_RE.fullmatch(line)) is not None:
            compared().notes.append(s)
            compared().name(m.group(2), m.group(3))
        elif s == "Subcircuit pins:":
            if cur is None or cur.pins is not None:
                raise src.fail("a pin table outside a comparison or a second one")
            c1, c2, rows, closed = _table(src, "pin")
            if not (_same(c1, cur.circuit1) or _same(cur.circuit1, c1)) or \
                    not (_same(c2, cur.circuit2) or _same(cur.circuit2, c2)):
                raise SignoffError(f"netgen report: pin table of {c1}/{c2} inside the comparison "
                                   f"of {cur.circuit1}/{cur.circuit2}")
            cur.pins = PinTable(c1, c2, rows, closed)
            continue
        elif (m := _PIN_VERDICT_RE.fullmatch(s)) is not None:
            if cur is None or cur.pin_verdict is not None:
                raise src.fail("a pin verdict outside a comparison or a second one")
            cur.pin_verdict = s
            if m.group(1) is not None:
                cur.name(m.group(1), m.group(2))
        elif (m := _CLASSES_RE.fullmatch(s)) is not None or \
                (m := _UNABLE_RE.fullmatch(s)) is not None:
            if cur is None:
                raise src.fail("a device-class line outside a comparison")
            cur.name(m.group(1), m.group(2))
            cur.classes_equivalent = s.startswith("Device classes")
        else:
            raise src.fail("line not understood")
        src.i += 1
    raise src.fail("no 'Final result:' line (run did not finish?)")


@dataclass
class _Final:
    lines: list[str]
    property_cells: list[str]
    failed_subcells: list[str]


def _parse_final(src: _Lines) -> _Final:
    lines = src.lines
    first = lines[src.i][len("Final result:"):].strip()
    result = [first] if first else []
    prop: list[str] = []
    sub: list[str] = []
    mode = "result"
    src.i += 1
    while src.i < len(lines):
        line = lines[src.i]
        s = line.strip()
        if not s:
            mode = "after" if mode == "result" and result else mode
        elif s == ".":
            pass
        elif line.startswith("Final result:"):
            raise src.fail("a second final result")
        elif s == _PROPERTY_CELLS:
            mode = "prop"
        elif s == _FAILED_SUBCELLS:
            mode = "sub"
        elif mode in ("prop", "sub") and line.startswith(" ") and " " not in s:
            # netgen writes a failed subcell as nf\"(0)\" (cell and netlist number)
            (prop if mode == "prop" else sub).append(s.replace("\\", "").replace('"', ""))
        elif mode == "result" and _FINAL_LINE_RE.fullmatch(s):
            result.append(s)
        else:
            raise src.fail("line of the final result not understood")
        src.i += 1
    if not result:
        raise SignoffError("netgen report: 'Final result:' says nothing")
    return _Final(result, prop, sub)


def parse_netgen_report(text: str, cell: str) -> NetgenReport:
    """Read a netgen LVS report of `cell` compared inside its wrapper `<cell>_lvswrap`.

    Every line of the report must be one netgen writes in the parts read here (black-box
    pairs, the comparison of each pair of cells, the final result and the lists after it);
    any other line, a table that cannot be read and a report without a final result raise
    SignoffError."""
    src = _Lines(text)
    sections = _parse_sections(src)
    final = _parse_final(src)
    parent = wrapper_name(cell)
    problems: list[str] = []

    compared = [s for s in sections if not s.black_box]
    cells = [s for s in compared if s.is_pair(cell)]
    parents = [s for s in compared if s.is_pair(parent)]
    others = [s for s in compared if not s.is_pair(cell) and not s.is_pair(parent)]

    # complete: one comparison of the cell and one of the parent, each with its result and
    # its pin table, the parent last, and a final result
    complete = True
    for name, found in ((cell, cells), (parent, parents)):
        if len(found) != 1:
            complete = False
            problems.append(f"report holds {len(found)} comparisons of {name} (needs 1)")
        elif found[0].result is None or found[0].pins is None:
            complete = False
            problems.append(f"comparison of {name} has no result line or no pin table")
    if complete and compared[-1] is not parents[0]:
        complete = False
        problems.append(f"the comparison of {parent} is not the last one")
    for s in compared:
        if s.circuit1 != s.circuit2:
            problems.append(f"netgen compared {s.circuit1} (layout) with {s.circuit2} (reference)")
            complete = False

    # unique: the cell and every subcell compared matched uniquely
    unique = bool(cells) and all((s.result or "").startswith("Netlists match uniquely")
                                 for s in cells + others)
    for s in cells + others:
        if not (s.result or "").startswith("Netlists match uniquely"):
            problems.append(f"{s.circuit1}: {s.result or 'no result line'}")
        if s.summary_mismatch:
            problems.append(f"{s.circuit1}: device or net counts differ (summary table)")
        problems.extend(f"  {s.circuit1} mismatch: {r}" for r in s.fragments[:MAX_FRAGMENTS])
        if len(s.fragments) > MAX_FRAGMENTS:
            problems.append(f"  ... {len(s.fragments) - MAX_FRAGMENTS} more rows in the report")
    if final.failed_subcells:
        unique = False
        problems.append(f"subcells that failed to match: {final.failed_subcells}")

    # property errors anywhere
    devices = [p for s in compared for p in s.property_errors]
    flagged = [s.circuit1 for s in compared if "property errors" in (s.result or "")]
    property_errors = bool(devices or flagged or final.property_cells
                           or "Property errors were found." in final.lines)
    if property_errors:
        named = sorted(set(flagged + final.property_cells))
        problems.append(f"property errors: cells {', '.join(named)}" if named
                        else "property errors")
        problems.extend(f"  {p}" for p in devices)

    # pins of the cell (and of any other pair of cells netgen compared)
    pin_problems: list[str] = []
    for s in sections:
        if s.is_pair(parent):
            continue
        pin_problems.extend(_section_pin_problems(s, s.is_pair(cell)))
    pin_problems = _unique(pin_problems)
    pins_ok = bool(cells) and not pin_problems
    if pin_problems:
        problems.append("pins: " + "; ".join(pin_problems))

    # port order: netgen's pin matching of the parent, whose ports are the interface
    order_problems: list[str] = []
    for s in parents:
        if s.result != "Netlists match uniquely.":
            order_problems.append(f"{parent}: {s.result or 'no result line'}")
        order_problems.extend(_section_pin_problems(s, True))
    order_problems = _unique(order_problems)
    if "Top level cell failed pin matching." in final.lines:
        order_problems.append("final result: Top level cell failed pin matching.")
    port_order_ok = bool(parents) and not order_problems
    if order_problems:
        problems.append("port order (pins of the wrapper): " + "; ".join(order_problems))

    final_result = " ".join(final.lines)
    final_ok = final.lines == [PASS_TEXT] and not final.property_cells and not final.failed_subcells
    if not final_ok:
        problems.append(f"final result: {final_result!r}")

    boxes = {s.circuit1 for s in sections if s.black_box} | \
        {s.circuit2 for s in sections if s.black_box} | \
        {p for s in sections for p in s.placeholders}
    black_boxes = sorted(boxes)
    own = [b for b in black_boxes if not b.startswith(KIT_DEVICE_PREFIX)]
    if own:
        problems.append(f"black boxes of non-kit cells: {own}")

    return NetgenReport(final_result=final_result, final_ok=final_ok, unique=unique,
                        property_errors=property_errors, property_error_devices=devices,
                        pins_ok=pins_ok, pin_problems=pin_problems, port_order_ok=port_order_ok,
                        port_order_problems=order_problems, complete=complete,
                        black_boxes=black_boxes, problems=problems, sections=sections)


def _section_pin_problems(s: Section, whole: bool) -> list[str]:
    """Pin problems of one comparison, naming the pins netgen names. `whole`: the pin table
    and the device-class line are required (the cell and the parent)."""
    out: list[str] = []
    name = s.circuit1
    if s.pins is None:
        if whole:
            out.append(f"{name}: no pin table")
    else:
        if not s.pins.closed:
            out.append(f"{name}: pin table not closed by a dashed line")
        for left, right in s.pins.rows:
            p = _pin_row_problem(left, right)
            if p is not None:
                out.append(f"{name}: {p}")
    if s.pin_verdict is not None and s.pin_verdict != "Cell pin lists are equivalent.":
        out.append(f"{name}: {s.pin_verdict}")
    elif s.pin_verdict is None and (whole or s.pins is not None):
        out.append(f"{name}: no pin verdict line")
    if (whole or s.black_box) and not s.classes_equivalent:
        out.append(f"{name}: netgen did not make the device classes equivalent")
    if "port" in (s.result or ""):
        out.append(f"{name}: {s.result}")
    for d in s.disconnected:
        m = _DISCONNECTED_RE.fullmatch(d)
        out.append(f"{name}: pin {m.group(3) if m else d} is not connected (netgen: {d})")
    return out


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
        # Magic writes a Tcl error of the run script to its standard error ("Error parsing
        # <run.tcl>: <the script's message>"): that is the reason; else the last output lines
        said = [ln.strip() for ln in proc.stderr.splitlines() if ln.strip()]
        tail = said[-3:] if said else proc.stdout.strip().splitlines()[-3:]
        raise SignoffError(f"magic: extraction did not finish: {' | '.join(tail)} (log {log})")
    return require_file(spice, "extracted netlist")


def read_netlists(tools: Tools, extracted: Path, reference: Path, cell: str,
                  rundir: Path) -> dict[str, NetlistRead]:
    """netgen reads each netlist on its own; the ports of `cell` in each."""
    runtcl = write_run_tcl(rundir / "read.tcl", {"cuquad_cell": cell, "cuquad_layout": extracted,
                                                 "cuquad_reference": reference},
                           script("netgen_read.tcl"))
    log = rundir / "netgen_read.log"
    proc = run(tools.netgen_command(runtcl), rundir, log, NETGEN_TIMEOUT, merge_stderr=True)
    if proc.returncode != 0:
        raise SignoffError(f"netgen: exit {proc.returncode} while reading the netlists (log {log})")
    return parse_netgen_read(proc.stdout, cell, {LAYOUT: extracted, REFERENCE: reference})


def run_netgen(tools: Tools, layout_wrap: Path, reference_wrap: Path, cell: str, rundir: Path,
               report: Path) -> Path:
    """netgen's lvs on the two wrappers; returns the report."""
    if report.exists():
        report.unlink()
    noflatten = rundir / "noflatten.txt"
    noflatten.write_text(f"{cell}\n")
    runtcl = write_run_tcl(rundir / "lvs.tcl", {
        "cuquad_top": wrapper_name(cell), "cuquad_layout": layout_wrap,
        "cuquad_reference": reference_wrap, "cuquad_setup": tools.kit.netgen_setup,
        "cuquad_report": report, "cuquad_noflatten": noflatten}, script("netgen_lvs.tcl"))
    log = rundir / "netgen.log"
    proc = run(tools.netgen_command(runtcl), rundir, log, NETGEN_TIMEOUT, merge_stderr=True)
    if proc.returncode != 0:
        raise SignoffError(f"netgen: exit {proc.returncode} (log {log})")
    check_netgen_lvs_output(proc.stdout, cell, [layout_wrap, reference_wrap])
    if not report.is_file() or report.stat().st_size == 0:
        raise SignoffError(f"netgen: no report written (log {log})")
    return report


def lvs(gds: Path | None, cell: str, netlist: Path, out: Path,
        extracted: Path | None = None, interface: Sequence[str] | None = None
        ) -> dict[str, object]:
    """Extract (unless `extracted` is given) and compare inside the interface wrapper; write
    and return `out/lvs.json`. `interface`: the cell's ports in its declared order (None: the
    reference's `.subckt` order, which makes a swap in that line invisible)."""
    out = out.resolve()
    netlist = require_file(netlist.resolve(), "reference netlist")
    if " " in str(netlist) or " " in str(out):
        raise SignoffError("netgen: paths with spaces cannot be passed to netgen")
    declared = None if interface is None else check_interface(interface)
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
        raise SignoffError("netgen: paths with spaces cannot be passed to netgen")
    layout_based = extracted is None

    rundir = fresh_dir(out / "netgen")
    read = read_netlists(tools, ext, netlist, cell, rundir)
    ref_ports = read[REFERENCE].ports
    lay_ports = read[LAYOUT].ports
    ifc = list(ref_ports) if declared is None else declared
    ifc_problems = interface_problems(ifc, ref_ports)

    layout_wrap = rundir / f"{cell}.layout{WRAP_SUFFIX}.spice"
    reference_wrap = rundir / f"{cell}.reference{WRAP_SUFFIX}.spice"
    layout_wrap.write_text(wrap_by_name(cell, ext, lay_ports, ifc))
    reference_wrap.write_text(wrap_by_position(cell, netlist, ref_ports, ifc))
    report = run_netgen(tools, layout_wrap, reference_wrap, cell, rundir, out / "lvs.report")
    rep = parse_netgen_report(report.read_text(errors="replace"), cell)

    problems = list(rep.problems) + ifc_problems
    if not layout_based:
        problems.append("layout_based: the netlist compared was given (--extracted), not "
                        "extracted from the layout by this step")
    note = "" if declared is not None else (
        "no interface given: the reference's own .subckt order is the interface, so two "
        "ports swapped in that line cannot be seen")
    ok = rep.ok and not ifc_problems and layout_based
    data: dict[str, object] = {
        "cell": cell,
        "ok": ok,
        "unique": rep.unique,
        "property_errors": rep.property_errors,
        "property_error_devices": rep.property_error_devices,
        "pins_ok": rep.pins_ok,
        "pin_problems": rep.pin_problems,
        "port_order_ok": rep.port_order_ok,
        "port_order_problems": rep.port_order_problems,
        "interface_ok": not ifc_problems,
        "complete": rep.complete,
        "final_ok": rep.final_ok,
        "black_boxes": rep.black_boxes,
        "own_black_boxes": rep.own_black_boxes,
        "layout_based": layout_based,
        "final_result": rep.final_result,
        "problems": problems,
        "interface_source": "reference" if declared is None else "interface",
        "interface": ifc,
        "ports_reference": ref_ports,
        "ports_layout": lay_ports,
        "note": note,
        "report": str(report), "extracted": str(ext), "reference": str(netlist),
        "gds": None if gds is None else str(gds),
        "wrappers": [str(layout_wrap), str(reference_wrap)],
    }
    write_json(out / "lvs.json", data)
    return data


TERMS = ("unique", "property_errors", "pins_ok", "port_order_ok", "interface_ok", "complete",
         "final_ok", "own_black_boxes", "layout_based")


def summary(data: dict[str, object]) -> str:
    lines = [f"LVS of {data['cell']}: {data['extracted']} vs {data['reference']}",
             f"  netgen final result: {data['final_result']}",
             "  " + ", ".join(f"{t} {data[t]}" for t in TERMS),
             f"  interface ({data['interface_source']}): {data['interface']}",
             f"  black boxes: {data['black_boxes']}"]
    if data.get("note"):
        lines.append(f"  note: {data['note']}")
    probs = data["problems"]
    assert isinstance(probs, list)
    lines += [f"  problem: {p}" for p in probs]
    lines.append(f"  report {data['report']}")
    lines.append(f"  LVS {'PASS' if data['ok'] else 'FAIL'}")
    return "\n".join(lines)
