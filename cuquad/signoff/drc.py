"""DRC sign-off: the kit's KLayout deck and Magic's drc(full) style, both on one cell.

`python -m cuquad.signoff drc --gds G --cell C --out DIR` runs

- KLayout: `sky130A_mr.drc` with feol, beol, offgrid and floating_met on (seal off, as the
  specification's `drc_switches` say), one thread, report `DIR/klayout/klayout.lyrdb`;
- Magic: `signoff/drc_magic.tcl` in `DIR/magic/`, report `DIR/magic/magic_drc.txt`;

parses both reports, writes `DIR/drc.json` and passes only when both tools ran, both
reports were read whole and both counts are zero. KLayout exits 0 when rules fire, so its
verdict comes from the report only; Magic's `drc count` summary is not used (it can say 0
while error tiles exist), only the tiles of `drc listall why`.
"""

from __future__ import annotations

import math
import re
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

from cuquad.signoff.tools import (SignoffError, Tools, fresh_dir, require_file, run, script,
                                  write_json, write_run_tcl)

KLAYOUT_SWITCHES = {"feol": "1", "beol": "1", "offgrid": "1", "floating_met": "1", "seal": "0"}
KLAYOUT_TIMEOUT = 1800.0
MAGIC_TIMEOUT = 1800.0
LOCATIONS_KEPT = 50  # error locations kept per rule in drc.json
# Categories the deck declares only when each switch is on; a report without them was made
# with the switch off (the deck then skips those checks and still writes a clean report).
SWITCH_CATEGORIES = {
    "feol": ("difftap.1", "poly.1a", "licon.1", "nsdm.1"),
    "beol": ("li.1", "m1.2", "m3.2", "capm.1", "via3.1"),
    "offgrid": ("poly_OFFGRID", "m1_OFFGRID", "m3_OFFGRID"),
    "floating_met": ("m1.x", "m3.x", "m4.x"),
}


# ------------------------------------------------------------------ KLayout report
@dataclass(frozen=True)
class KlayoutItem:
    """One marker of the report: its category, the cell it was found in (the deck runs in deep
    mode: a marker lies in the lowest cell that holds all of it, in that cell's coordinates),
    its multiplicity and its location text."""

    category: str
    cell: str
    multiplicity: int
    values: tuple[str, ...]


@dataclass
class KlayoutReport:
    top_cell: str
    categories: dict[str, int]  # every category of the deck, with its marker count
    locations: dict[str, list[str]] = field(default_factory=dict)
    items: list[KlayoutItem] = field(default_factory=list)  # every marker, none left out

    @property
    def errors(self) -> int:
        return sum(self.categories.values())

    def failing(self) -> dict[str, int]:
        return {k: v for k, v in self.categories.items() if v}


def _unquote_category(path: str) -> str:
    """`'m1.2'` -> `m1.2`; nested `'a'.'b'` -> `a.b`."""
    parts = re.findall(r"'((?:[^']|'')*)'|([^'.]+)", path)
    names = [q.replace("''", "'") if q else p for q, p in parts]
    if not names or any(not n for n in names):
        raise SignoffError(f"lyrdb: item category {path!r} cannot be read")
    return ".".join(names)


def _category_names(node: ET.Element, prefix: str = "") -> list[str]:
    names: list[str] = []
    for cat in node.findall("category"):
        name = cat.findtext("name")
        if name is None or not name.strip():
            raise SignoffError("lyrdb: a category has no name")
        full = prefix + name.strip()
        names.append(full)
        sub = cat.find("categories")
        if sub is not None:
            names.extend(_category_names(sub, full + "."))
    return names


def parse_lyrdb(text: str, cell: str) -> KlayoutReport:
    """Count the markers per category of a KLayout report database.

    Raises SignoffError when the text is not a whole report database of `cell`: not XML, no
    categories or items section, an item without a known category, or another top cell.
    """
    try:
        root = ET.fromstring(text)
    except ET.ParseError as e:
        raise SignoffError(f"lyrdb: not a whole XML document ({e})") from e
    if root.tag != "report-database":
        raise SignoffError(f"lyrdb: root element is {root.tag!r}, not 'report-database'")
    top = (root.findtext("top-cell") or "").strip()
    if top != cell:
        raise SignoffError(f"lyrdb: report is of top cell {top!r}, not {cell!r}")
    cats_node = root.find("categories")
    items_node = root.find("items")
    if cats_node is None or items_node is None:
        raise SignoffError("lyrdb: categories or items section missing")
    names = _category_names(cats_node)
    if not names:
        raise SignoffError("lyrdb: no rule categories (did the deck run?)")
    for switch, needed in SWITCH_CATEGORIES.items():
        absent = [n for n in needed if n not in names]
        if absent:
            raise SignoffError(f"lyrdb: no {absent} categories: the deck ran with {switch} off")
    counts = {n: 0 for n in names}
    locations: dict[str, list[str]] = {}
    items: list[KlayoutItem] = []
    for i, item in enumerate(items_node):
        if item.tag != "item":
            raise SignoffError(f"lyrdb: unexpected element {item.tag!r} in items")
        raw = item.findtext("category")
        if raw is None or not raw.strip():
            raise SignoffError(f"lyrdb: item {i} has no category")
        name = _unquote_category(raw.strip())
        if name not in counts:
            raise SignoffError(f"lyrdb: item {i} names category {name!r}, not one of the report's")
        mult_text = item.findtext("multiplicity")
        mult = 1
        if mult_text is not None:
            try:
                mult = int(mult_text.strip())
            except ValueError as e:
                raise SignoffError(f"lyrdb: item {i} multiplicity {mult_text!r} is not an integer") from e
            if mult < 1:
                raise SignoffError(f"lyrdb: item {i} multiplicity {mult} is less than 1")
        counts[name] += mult
        values = [v.text.strip() for v in item.iter("value") if v.text and v.text.strip()]
        if len(locations.setdefault(name, [])) < LOCATIONS_KEPT:
            locations[name].append("; ".join(values) if values else "(no location)")
        items.append(KlayoutItem(category=name, cell=(item.findtext("cell") or "").strip(),
                                 multiplicity=mult, values=tuple(values)))
    return KlayoutReport(top_cell=top, categories=counts, locations=locations, items=items)


# ------------------------------------------------------------------ Magic report
MAGIC_HEADER = "cuquad-magic-drc 1"
MAGIC_END = "end cuquad-magic-drc"
_NUM = r"-?\d+(?:\.\d+)?"
_BOX_RE = re.compile(rf"box ({_NUM}) ({_NUM}) ({_NUM}) ({_NUM})")


@dataclass
class MagicReport:
    cell: str
    style: str
    rules: dict[str, int]  # rule text -> error tiles
    boxes: dict[str, list[tuple[float, float, float, float]]]

    @property
    def errors(self) -> int:
        return sum(self.rules.values())


def parse_magic_drc(text: str, cell: str, keep: int | None = LOCATIONS_KEPT) -> MagicReport:
    """Read the report written by `signoff/drc_magic.tcl`; every line must be of its form.
    `keep` error boxes are kept per rule (None: every one); all of them are counted."""
    lines = text.split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    if len(lines) < 7:
        raise SignoffError(f"magic drc report: only {len(lines)} lines; the run did not finish")
    if lines[0] != MAGIC_HEADER:
        raise SignoffError(f"magic drc report: first line {lines[0]!r} is not {MAGIC_HEADER!r}")
    if lines[-1] != MAGIC_END:
        raise SignoffError(f"magic drc report: no end line {MAGIC_END!r}; the run did not finish")
    if lines[1] != f"cell {cell}":
        raise SignoffError(f"magic drc report: line 2 {lines[1]!r} is not 'cell {cell}'")
    if lines[2] != "style drc(full)":
        raise SignoffError(f"magic drc report: line 3 {lines[2]!r}; the style must be drc(full)")
    m = re.fullmatch(r"scale (\S+)", lines[3])
    try:
        scale = float(m.group(1)) if m else math.nan
    except ValueError:
        scale = math.nan
    if not (scale > 0 and math.isfinite(scale)):
        raise SignoffError(f"magic drc report: line 4 {lines[3]!r} is not a positive scale")
    rules: dict[str, int] = {}
    boxes: dict[str, list[tuple[float, float, float, float]]] = {}
    current: str | None = None
    since_rule = 0  # boxes after the last rule line
    n_rule_lines = 0
    n_box_lines = 0
    body = lines[4:-3]
    for k, line in enumerate(body, start=5):
        if line.startswith("rule "):
            if current is not None and since_rule == 0:
                raise SignoffError(f"magic drc report: rule {current!r} has no error box")
            current = line[5:]
            if not current.strip():
                raise SignoffError(f"magic drc report: line {k} has an empty rule text")
            rules.setdefault(current, 0)
            boxes.setdefault(current, [])
            since_rule = 0
            n_rule_lines += 1
        elif line.startswith("box "):
            bm = _BOX_RE.fullmatch(line)
            if bm is None:
                raise SignoffError(f"magic drc report: line {k} {line!r} is not 'box x0 y0 x1 y1'")
            if current is None:
                raise SignoffError(f"magic drc report: line {k} has a box before any rule")
            x0, y0, x1, y1 = (float(g) for g in bm.groups())
            if not (x1 >= x0 and y1 >= y0):
                raise SignoffError(f"magic drc report: line {k} box corners are out of order")
            rules[current] += 1
            since_rule += 1
            if keep is None or len(boxes[current]) < keep:
                boxes[current].append((x0, y0, x1, y1))
            n_box_lines += 1
        else:
            raise SignoffError(f"magic drc report: line {k} {line!r} cannot be read")
    if current is not None and since_rule == 0:
        raise SignoffError(f"magic drc report: rule {current!r} has no error box")
    rm = re.fullmatch(r"rules (\d+)", lines[-3])
    bm2 = re.fullmatch(r"boxes (\d+)", lines[-2])
    if rm is None or bm2 is None:
        raise SignoffError(f"magic drc report: totals {lines[-3]!r} / {lines[-2]!r} cannot be read")
    if int(rm.group(1)) != n_rule_lines or int(bm2.group(1)) != n_box_lines:
        raise SignoffError(
            f"magic drc report: totals say {rm.group(1)} rules / {bm2.group(1)} boxes, "
            f"the report holds {n_rule_lines} / {n_box_lines}")
    return MagicReport(cell=cell, style="drc(full)", rules=rules, boxes=boxes)


# ------------------------------------------------------------------ verdict
def verdict(klayout: KlayoutReport, magic: MagicReport) -> bool:
    """Pass only when both tools report zero errors."""
    return klayout.errors == 0 and magic.errors == 0


# ------------------------------------------------------------------ runs
def run_klayout(tools: Tools, gds: Path, cell: str, out: Path) -> KlayoutReport:
    rundir = fresh_dir(out / "klayout")
    report = rundir / "klayout.lyrdb"
    cmd = [str(tools.tool("klayout")), "-b", "-r", str(tools.kit.klayout_drc),
           "-rd", f"input={gds}", "-rd", f"report={report}", "-rd", f"top_cell={cell}"]
    for k, v in KLAYOUT_SWITCHES.items():
        cmd += ["-rd", f"{k}={v}"]
    cmd += ["-rd", "thr=1"]
    log = rundir / "klayout.log"
    proc = run(cmd, rundir, log, KLAYOUT_TIMEOUT)
    if proc.returncode != 0:
        raise SignoffError(f"klayout: exit {proc.returncode} (log {log})")
    if "Writing report database" not in proc.stdout:
        raise SignoffError(f"klayout: the log does not say the report was written (log {log})")
    require_file(report, "klayout report")
    return parse_lyrdb(report.read_text(), cell)


def run_magic_drc(tools: Tools, gds: Path, cell: str, out: Path,
                  keep: int | None = LOCATIONS_KEPT) -> MagicReport:
    rundir = fresh_dir(out / "magic")
    report = rundir / "magic_drc.txt"
    runtcl = write_run_tcl(rundir / "run.tcl", {"cuquad_gds": gds, "cuquad_cell": cell,
                                                "cuquad_report": report},
                           script("drc_magic.tcl"))
    log = rundir / "magic.log"
    proc = run(tools.magic_command(runtcl), rundir, log, MAGIC_TIMEOUT)
    if proc.returncode != 0:
        raise SignoffError(f"magic: exit {proc.returncode} (log {log})")
    if not report.is_file():
        raise SignoffError(f"magic: no DRC report written (log {log}; "
                           f"last output: {proc.stdout.strip().splitlines()[-1:]})")
    return parse_magic_drc(report.read_text(), cell, keep)


def drc(gds: Path, cell: str, out: Path) -> dict[str, object]:
    """Run both DRC tools on `cell` of `gds`; write and return `out/drc.json`'s content."""
    gds = gds.resolve()
    out = out.resolve()
    require_file(gds, "GDS")
    tools = Tools.find(("klayout", "magic"))
    out.mkdir(parents=True, exist_ok=True)
    kl = run_klayout(tools, gds, cell, out)
    mg = run_magic_drc(tools, gds, cell, out)
    data: dict[str, object] = {
        "gds": str(gds), "cell": cell,
        "klayout_errors": kl.errors, "klayout_categories": kl.failing(),
        "klayout_categories_checked": len(kl.categories),
        "magic_errors": mg.errors, "magic_rules": dict(mg.rules),
        # both reports were read whole: a report the parsers could not read raises instead
        "klayout_complete": True, "magic_complete": True,
        "ok": verdict(kl, mg),
        "klayout_locations": {k: v for k, v in kl.locations.items()},
        "magic_locations": {k: [list(b) for b in v] for k, v in mg.boxes.items()},
        "klayout_report": str(out / "klayout" / "klayout.lyrdb"),
        "magic_report": str(out / "magic" / "magic_drc.txt"),
        "klayout_switches": dict(KLAYOUT_SWITCHES),
    }
    write_json(out / "drc.json", data)
    return data


def summary(data: dict[str, object]) -> str:
    lines = [f"DRC of {data['cell']} in {data['gds']}:",
             f"  KLayout sky130A_mr.drc: {data['klayout_errors']} markers "
             f"({data['klayout_categories_checked']} rule categories checked)"]
    cats = data["klayout_categories"]
    assert isinstance(cats, dict)
    for k, v in sorted(cats.items()):
        lines.append(f"    {k}: {v}")
    lines.append(f"  Magic drc(full): {data['magic_errors']} error tiles")
    rules = data["magic_rules"]
    assert isinstance(rules, dict)
    for k, v in sorted(rules.items()):
        lines.append(f"    {k}: {v}")
    lines.append(f"  DRC {'PASS' if data['ok'] else 'FAIL'}")
    return "\n".join(lines)
