"""Abutment check: two copies of a cell placed edge to edge at their LEF outlines, in every
pair of orientations the LEF's SYMMETRY allows, must keep both DRC decks at zero and must not
join a net of one copy to another net.

    python -m cuquad.signoff abut --gds G --cell C --lef L --out DIR [--every-pair]

What it builds (`DIR/abut_C.gds`, one file):

- Orientations, from the LEF's SYMMETRY (LEF/DEF reference, MACRO statement, SYMMETRY): R0
  always; X adds MX (mirrored about the x axis, DEF FS); Y adds MY (mirrored about the y axis,
  DEF FN); X and Y together also add R180 (DEF S). A LEF without SYMMETRY gives R0 only; R90
  is refused. Each copy is placed so that its outline (LEF SIZE, origin 0 0) fills its slot.
- Arrangements: "side" (copy A's outline at x 0..W, copy B's at W..2W) and "stack" (B at
  H..2H above A), for every ordered pair (orientation of A, orientation of B). Two pairs
  that one mirror or half turn of the whole arrangement maps onto each other put the same
  edges of the cell against each other the same way round, so DRC and extraction find the
  same things in both: only the first pair of each such class is built, and the json lists
  the pairs each built arrangement stands for (`covers`). With SYMMETRY X Y that is 12
  arrangements for the 32 pairs; `--every-pair` builds all 32.
- Two top cells, with the arrangements laid out in one row, ARRANGEMENT_GAP apart:
  `abut_C` holds one cell per arrangement with the two copies as instances named A and B
  (GDS property 61, which Magic reads as the instance name); `abut_C_flat` holds the same
  arrangements with each arrangement cell flattened. The DRC decks run on the flat top cell,
  so every marker lies in the arrangement where the error is: on instances that are mirrored
  or turned, Magic's `drc listall why` gave error tiles at wrong places (and left some out)
  in runs on this machine (Magic 8.3.629), while it places tiles of a flat cell exactly.

What it checks:

- KLayout `sky130A_mr.drc` and Magic `drc(full)`, run by cuquad.signoff.drc's own run
  functions with its switches: zero markers and zero error tiles, counted per arrangement
  (KLayout markers by the cell they lie in, Magic tiles by where they lie); a marker or tile
  outside every arrangement is counted as unattributed, and any count above zero fails.
- Magic's hierarchical extraction (`signoff/extract_lvs.tcl`, the LVS step's script) of
  `abut_C`: in each arrangement's subcircuit each copy appears as an instance line whose nets
  are the copy's ports in the order of the cell's extracted `.subckt`. A net holding two
  different (instance, port) pairs is a merge and fails, unless every port on it has LEF
  USE GROUND: the substrate is one node under every copy, so ground ports of the copies
  share it in any placement. A device or other element line in an arrangement's subcircuit
  (something formed across the copies) fails, and so does a net of the top cell that joins
  two arrangements (other than through ground ports).
- The cell's drawn shapes must lie inside its LEF outline (else copies would overlap).

A check that cannot run fails: a missing tool, file or report, an unreadable LEF, report or
netlist, a copy missing from the netlist or a crash leave `"ok": false` with `"error"`.
"""

from __future__ import annotations

import itertools
import math
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from cuquad import lef
from cuquad.signoff import drc as drc_mod
from cuquad.signoff.lvs import extract, spice_lines
from cuquad.signoff.tools import SignoffError, Tools, require_file, write_json

# Orientations: name -> (mirrored about the x axis, mirrored about the y axis)
ORIENTATIONS: dict[str, tuple[bool, bool]] = {
    "R0": (False, False), "MX": (True, False), "MY": (False, True), "R180": (True, True)}
DEF_NAME = {"R0": "N", "MX": "FS", "MY": "FN", "R180": "S"}
DIRECTIONS = ("side", "stack")
INSTANCES = ("A", "B")
# Between arrangements: more than the longest distance a rule of either deck measures (Magic's
# latch-up rules LU.2 and LU.3 reach 15 um), so no arrangement's check sees another's shapes.
ARRANGEMENT_GAP = 20.0
GDS_PROP_INSTANCE_NAME = 61  # GDS property of an SREF that Magic takes as the instance name
GROUND_USE = "GROUND"


# ------------------------------------------------------------------ orientations and arrangements
def orientations(symmetry: tuple[str, ...]) -> tuple[str, ...]:
    """The orientations a LEF SYMMETRY allows, R0 first."""
    bad = [s for s in symmetry if s not in lef.SYMMETRY_WORDS]
    if bad:
        raise SignoffError(f"abut: SYMMETRY {' '.join(symmetry)} holds words other than X and Y")
    out = ["R0"]
    if "X" in symmetry:
        out.append("MX")
    if "Y" in symmetry:
        out.append("MY")
    if "X" in symmetry and "Y" in symmetry:
        out.append("R180")
    return tuple(out)


def compose(g: str, o: str) -> str:
    """The orientation of a copy placed in `o` after the whole arrangement is turned by `g`."""
    fx = ORIENTATIONS[g][0] != ORIENTATIONS[o][0]
    fy = ORIENTATIONS[g][1] != ORIENTATIONS[o][1]
    return next(k for k, v in ORIENTATIONS.items() if v == (fx, fy))


@dataclass(frozen=True)
class Arrangement:
    """Two copies of the cell, A and B, in orientations `a` and `b`: "side" puts B's outline to
    the right of A's, "stack" puts it above."""

    direction: str
    a: str
    b: str
    covers: tuple[tuple[str, str], ...]  # the (A, B) orientation pairs this arrangement stands for

    @property
    def name(self) -> str:
        return f"{self.direction}_{self.a}_{self.b}"


def _image(direction: str, g: str, a: str, b: str) -> tuple[str, str]:
    """The pair (a, b) seen after turning the whole arrangement by g: a mirror across the line
    between the copies' slots swaps them (about the y axis for side, the x axis for stack)."""
    ga, gb = compose(g, a), compose(g, b)
    flips_x, flips_y = ORIENTATIONS[g]
    swaps = flips_y if direction == "side" else flips_x
    return (gb, ga) if swaps else (ga, gb)


def arrangements(orients: tuple[str, ...], every_pair: bool = False) -> list[Arrangement]:
    """The arrangements to build for the allowed orientations: one per class of (A, B) pairs
    that turning the whole arrangement (by an allowed orientation) maps onto each other, or one
    per pair with `every_pair`."""
    if not orients or orients[0] != "R0" or any(o not in ORIENTATIONS for o in orients):
        raise SignoffError(f"abut: orientations {orients} must start with R0 and be of {list(ORIENTATIONS)}")
    for g, o in itertools.product(orients, orients):
        if compose(g, o) not in orients:
            raise SignoffError(f"abut: orientations {orients} are not closed under composition")
    out: list[Arrangement] = []
    for d in DIRECTIONS:
        pairs = list(itertools.product(orients, orients))
        seen: set[tuple[str, str]] = set()
        for pair in pairs:
            if pair in seen:
                continue
            if every_pair:
                cls = {pair}
            else:
                cls = {_image(d, g, *pair) for g in orients}
            seen |= cls
            out.append(Arrangement(d, pair[0], pair[1], tuple(p for p in pairs if p in cls)))
    return out


def placement(o: str, slot: tuple[float, float], size: tuple[float, float]
              ) -> tuple[float, bool, tuple[float, float]]:
    """(rotation, x_reflection, origin) of a gdstk reference that puts the cell, outline
    [0, W] x [0, H], into the slot whose lower-left corner is `slot`, in orientation o."""
    w, h = size
    sx, sy = slot
    rot, refl, ox, oy = {"R0": (0.0, False, 0.0, 0.0), "MX": (0.0, True, 0.0, h),
                         "MY": (math.pi, True, w, 0.0), "R180": (math.pi, False, w, h)}[o]
    return rot, refl, (sx + ox, sy + oy)


def slots(direction: str, size: tuple[float, float]) -> tuple[tuple[float, float], tuple[float, float]]:
    w, h = size
    if direction == "side":
        return (0.0, 0.0), (w, 0.0)
    if direction == "stack":
        return (0.0, 0.0), (0.0, h)
    raise SignoffError(f"abut: direction {direction!r} is not side or stack")


def extent(direction: str, size: tuple[float, float]) -> tuple[float, float]:
    w, h = size
    return (2 * w, h) if direction == "side" else (w, 2 * h)


# ------------------------------------------------------------------ the GDS of the arrangements
@dataclass(frozen=True)
class Placed:
    arrangement: Arrangement
    cell: str  # the arrangement's cell under the hierarchical top (two instances)
    flat_cell: str  # the same, flattened, under the flat top
    region: tuple[float, float, float, float]  # its outlines' extent in both top cells

    def holds(self, x: float, y: float) -> bool:
        """Whether a point lies in this arrangement's region grown by half the gap."""
        g = ARRANGEMENT_GAP / 2
        x0, y0, x1, y1 = self.region
        return x0 - g <= x <= x1 + g and y0 - g <= y <= y1 + g


@dataclass(frozen=True)
class Board:
    gds: Path
    top: str
    flat_top: str
    placed: tuple[Placed, ...]
    cell_bbox: tuple[float, float, float, float]


def build(gds_in: Path, cell: str, size: tuple[float, float], arrs: list[Arrangement],
          gds_out: Path) -> Board:
    """Write the GDS of the arrangements of `cell` (read from gds_in) to gds_out."""
    if not (size[0] > 0 and size[1] > 0):
        raise SignoffError(f"abut: outline {size} is empty")
    lib_in = gdstk.read_gds(str(gds_in))
    cells = {c.name: c for c in lib_in.cells if isinstance(c, gdstk.Cell)}
    if cell not in cells:
        raise SignoffError(f"abut: cell {cell} is not in {gds_in}")
    src = cells[cell]
    bb = src.bounding_box()
    if bb is None:
        raise SignoffError(f"abut: cell {cell} is empty")
    cell_bbox = (float(bb[0][0]), float(bb[0][1]), float(bb[1][0]), float(bb[1][1]))
    lib = gdstk.Library(name="abut", unit=lib_in.unit, precision=lib_in.precision)
    lib.add(src, *src.dependencies(True))
    used = {c.name for c in lib.cells}
    top_name, flat_name = f"abut_{cell}", f"abut_{cell}_flat"
    names = [top_name, flat_name] + [f"abut_{cell}_{a.name}{s}" for a in arrs for s in ("", "_flat")]
    clash = sorted(used.intersection(names))
    if clash or len(set(names)) != len(names):
        raise SignoffError(f"abut: cell names {clash or names} are taken in {gds_in}")
    top, flat_top = lib.new_cell(top_name), lib.new_cell(flat_name)
    placed: list[Placed] = []
    x = 0.0
    for arr in arrs:
        hier = lib.new_cell(f"abut_{cell}_{arr.name}")
        for inst, o, slot in zip(INSTANCES, (arr.a, arr.b), slots(arr.direction, size)):
            rot, refl, origin = placement(o, slot, size)
            ref = gdstk.Reference(src, origin, rotation=rot, x_reflection=refl)
            ref.set_gds_property(GDS_PROP_INSTANCE_NAME, inst)
            hier.add(ref)
        flat = hier.copy(f"abut_{cell}_{arr.name}_flat")
        flat.flatten()
        lib.add(flat)
        for parent, child in ((top, hier), (flat_top, flat)):
            ref = gdstk.Reference(child, (x, 0.0))
            ref.set_gds_property(GDS_PROP_INSTANCE_NAME, arr.name)
            parent.add(ref)
        w, h = extent(arr.direction, size)
        placed.append(Placed(arr, hier.name, flat.name, (x, 0.0, x + w, h)))
        x += w + ARRANGEMENT_GAP
    gds_out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(gds_out))
    return Board(gds=gds_out, top=top_name, flat_top=flat_name, placed=tuple(placed),
                 cell_bbox=cell_bbox)


def within_outline(bbox: tuple[float, float, float, float], size: tuple[float, float]) -> bool:
    eps = 1e-6
    return bbox[0] >= -eps and bbox[1] >= -eps and bbox[2] <= size[0] + eps and bbox[3] <= size[1] + eps


# ------------------------------------------------------------------ DRC markers per arrangement
_XY = re.compile(r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?),(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)")


def marker_centre(values: tuple[str, ...]) -> tuple[float, float] | None:
    """The centre of the box around every point of a KLayout marker's location text."""
    pts = [(float(a), float(b)) for v in values for a, b in _XY.findall(v)]
    if not pts:
        return None
    xs, ys = [p[0] for p in pts], [p[1] for p in pts]
    return (min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2


@dataclass
class Counts:
    klayout: dict[str, int] = field(default_factory=dict)  # category -> markers
    magic: dict[str, int] = field(default_factory=dict)  # rule -> error tiles

    @property
    def klayout_errors(self) -> int:
        return sum(self.klayout.values())

    @property
    def magic_errors(self) -> int:
        return sum(self.magic.values())


UNATTRIBUTED = ""  # key of markers and tiles that lie in no arrangement


def attribute(placed: tuple[Placed, ...], flat_top: str, kl: drc_mod.KlayoutReport,
              mg: drc_mod.MagicReport) -> dict[str, Counts]:
    """DRC counts per arrangement name (UNATTRIBUTED for the rest). KLayout markers go by the
    cell they lie in (a marker in the top cell by its place); Magic tiles by their place."""
    out: dict[str, Counts] = {p.arrangement.name: Counts() for p in placed}
    out[UNATTRIBUTED] = Counts()
    by_cell = {p.flat_cell: p.arrangement.name for p in placed}

    def at(x: float, y: float) -> str:
        hits = [p.arrangement.name for p in placed if p.holds(x, y)]
        return hits[0] if len(hits) == 1 else UNATTRIBUTED

    for item in kl.items:
        if item.cell in by_cell:
            key = by_cell[item.cell]
        elif item.cell == flat_top:
            c = marker_centre(item.values)
            key = UNATTRIBUTED if c is None else at(*c)
        else:
            key = UNATTRIBUTED
        d = out[key].klayout
        d[item.category] = d.get(item.category, 0) + item.multiplicity
    counted = sum(i.multiplicity for i in kl.items)
    if counted != kl.errors:
        raise SignoffError(f"abut: KLayout report counts {kl.errors} markers but lists {counted}")
    for rule, boxes in mg.boxes.items():
        if len(boxes) != mg.rules.get(rule, -1):
            raise SignoffError(f"abut: Magic report rule {rule!r}: not every error tile was kept")
        for x0, y0, x1, y1 in boxes:
            d = out[at((x0 + x1) / 2, (y0 + y1) / 2)].magic
            d[rule] = d.get(rule, 0) + 1
    return out


# ------------------------------------------------------------------ merges in the extracted netlist
@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]
    lines: tuple[str, ...]


def read_subckts(text: str) -> tuple[dict[str, Subckt], tuple[str, ...]]:
    """The subcircuits of a netlist by name, and the element lines outside every subcircuit."""
    subs: dict[str, Subckt] = {}
    outside: list[str] = []
    current: tuple[str, tuple[str, ...]] | None = None
    body: list[str] = []
    for line in spice_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise SignoffError(f"netlist: .subckt {words[1:2]} opens inside .subckt {current[0]}")
            if len(words) < 2:
                raise SignoffError(f"netlist: '.subckt' with no name: {line!r}")
            current = (words[1], tuple(w for w in words[2:] if "=" not in w))
            body = []
        elif head == ".ends":
            if current is None:
                raise SignoffError("netlist: .ends with no open .subckt")
            if current[0] in subs:
                raise SignoffError(f"netlist: .subckt {current[0]} is defined twice")
            subs[current[0]] = Subckt(current[0], current[1], tuple(body))
            current = None
        elif head == ".end":
            if current is not None:
                raise SignoffError(f"netlist: .end inside .subckt {current[0]}")
        elif head.startswith("."):
            continue  # a directive (.option, .include, ...), not an element
        else:
            (body if current is not None else outside).append(line)
    if current is not None:
        raise SignoffError(f"netlist: .subckt {current[0]} is not closed by .ends (file truncated?)")
    return subs, tuple(outside)


@dataclass(frozen=True)
class Instance:
    name: str  # instance name without the leading X
    nets: tuple[str, ...]
    of: str  # the subcircuit it calls


def element(line: str) -> Instance | None:
    """A subcircuit call `Xname net ... sub [param=value ...]`; None for any other element."""
    words = line.split()
    if not words[0][:1].lower() == "x" or len(words[0]) < 2:
        return None
    args = [w for w in words[1:] if "=" not in w]
    if not args:
        raise SignoffError(f"netlist: instance line {line!r} names no subcircuit")
    return Instance(words[0][1:], tuple(args[:-1]), args[-1])


@dataclass(frozen=True)
class Merge:
    parent: str  # the subcircuit (arrangement) where the nets join
    net: str
    pairs: tuple[tuple[str, str], ...]  # (instance, port) on that net

    def to_json(self) -> dict[str, object]:
        return {"net": self.net, "pairs": [list(p) for p in self.pairs]}


def merges_in(sub: Subckt, cells: dict[str, tuple[str, ...]], ground: dict[str, set[str]]
              ) -> tuple[list[Merge], list[Instance], list[str]]:
    """Merges among the instances of `cells` (name -> port order) in subcircuit `sub`: nets that
    hold two different (instance, port) pairs, unless every port on the net is a ground port of
    its cell (`ground`: cell -> port names). Returns the merges, the instances and the lines of
    `sub` that are not calls of those cells (devices formed across the copies, or others)."""
    on_net: dict[str, list[tuple[str, str]]] = {}
    is_ground: dict[tuple[str, str], bool] = {}
    instances: list[Instance] = []
    others: list[str] = []
    for line in sub.lines:
        inst = element(line)
        if inst is None or inst.of not in cells:
            others.append(line)
            continue
        ports = cells[inst.of]
        if len(inst.nets) != len(ports):
            raise SignoffError(f"netlist: {sub.name}: instance {inst.name} of {inst.of} has "
                               f"{len(inst.nets)} nets for {len(ports)} ports")
        if any(i.name == inst.name for i in instances):
            raise SignoffError(f"netlist: {sub.name}: instance {inst.name} appears twice")
        instances.append(inst)
        for net, port in zip(inst.nets, ports):
            on_net.setdefault(net, []).append((inst.name, port))
            is_ground[(inst.name, port)] = port in ground.get(inst.of, set())
    merges = []
    for net, pairs in on_net.items():
        distinct = tuple(dict.fromkeys(pairs))
        if len(distinct) > 1 and not all(is_ground[p] for p in distinct):
            merges.append(Merge(sub.name, net, distinct))
    return merges, instances, others


@dataclass
class NetlistFindings:
    cell_ports: tuple[str, ...]
    merges: dict[str, list[Merge]]  # arrangement cell -> merges
    others: dict[str, list[str]]  # arrangement cell -> element lines that are not the copies
    cross: list[Merge]  # nets of the top cell that join two arrangements
    top_others: list[str]


def find_merges(text: str, cell: str, ground: set[str], arrangement_cells: list[str],
                top: str) -> NetlistFindings:
    """Read an extracted netlist of the arrangements: each arrangement cell must call `cell`
    exactly as instances A and B; returns the merges in each arrangement and across them."""
    subs, outside = read_subckts(text)
    if cell not in subs:
        raise SignoffError(f"netlist: no .subckt {cell} (ext2spice writes no subcircuit for a "
                           "cell without devices)")
    cell_ports = subs[cell].ports
    if not cell_ports:
        raise SignoffError(f"netlist: .subckt {cell} has no ports")
    merges: dict[str, list[Merge]] = {}
    others: dict[str, list[str]] = {}
    arr_ground: dict[str, set[str]] = {}
    arr_ports: dict[str, tuple[str, ...]] = {}
    for name in arrangement_cells:
        if name not in subs:
            raise SignoffError(f"netlist: arrangement {name} has no .subckt")
        sub = subs[name]
        m, insts, rest = merges_in(sub, {cell: cell_ports}, {cell: ground})
        got = sorted(i.name for i in insts)
        if got != sorted(INSTANCES):
            raise SignoffError(f"netlist: arrangement {name} holds instances {got} of {cell}, "
                               f"not {list(INSTANCES)}")
        merges[name], others[name] = m, rest
        # a port of the arrangement is a ground port when only ground ports of the copies lie on it
        pairs_on: dict[str, list[bool]] = {}
        for inst in insts:
            for net, port in zip(inst.nets, cell_ports):
                pairs_on.setdefault(net, []).append(port in ground)
        arr_ground[name] = {p for p in sub.ports if all(pairs_on.get(p, [True]))}
        arr_ports[name] = sub.ports
    if top in subs:
        top_sub = subs[top]
    elif outside:
        top_sub = Subckt(top, (), outside)
    else:
        raise SignoffError(f"netlist: no top circuit {top}")
    cross, top_insts, top_others = merges_in(top_sub, arr_ports, arr_ground)
    got_top = sorted(i.of for i in top_insts)
    if got_top != sorted(arrangement_cells):
        raise SignoffError(f"netlist: top {top} calls {got_top}, not each arrangement once")
    return NetlistFindings(cell_ports=cell_ports, merges=merges, others=others, cross=cross,
                           top_others=top_others)


# ------------------------------------------------------------------ the step
def abut(gds: Path, cell: str, lef_path: Path, out: Path, every_pair: bool = False) -> dict[str, object]:
    """Run the abutment check; write and return `out/abut.json`'s content."""
    t_start = time.monotonic()
    out = out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    (out / "abut.json").unlink(missing_ok=True)  # no stale verdict survives a failed run
    gds = require_file(gds.resolve(), "GDS")
    lef_path = require_file(lef_path.resolve(), "LEF")
    lef_text = lef_path.read_text()
    try:
        macro, size, pins = lef.read(lef_text)
        symmetry = lef.read_symmetry(lef_text)
    except lef.LefError as e:
        raise SignoffError(f"LEF {lef_path}: {e}") from e
    if macro != cell:
        raise SignoffError(f"LEF {lef_path}: macro {macro}, not {cell}")
    uses = {p.name: p.use for p in pins}
    ground = {n for n, u in uses.items() if u == GROUND_USE}
    orients = orientations(symmetry)
    arrs = arrangements(orients, every_pair)
    tools = Tools.find(("klayout", "magic"))
    times: dict[str, float] = {}

    t = time.monotonic()
    board = build(gds, cell, size, arrs, out / f"abut_{cell}.gds")
    times["build"] = time.monotonic() - t
    inside = within_outline(board.cell_bbox, size)

    t = time.monotonic()
    kl = drc_mod.run_klayout(tools, board.gds, board.flat_top, out / "drc")
    times["klayout"] = time.monotonic() - t
    t = time.monotonic()
    mg = drc_mod.run_magic_drc(tools, board.gds, board.flat_top, out / "drc", keep=None)
    times["magic_drc"] = time.monotonic() - t
    counts = attribute(board.placed, board.flat_top, kl, mg)

    t = time.monotonic()
    spice = extract(tools, board.gds, board.top, out, "extract_lvs.tcl", "ext")
    times["extract"] = time.monotonic() - t
    found = find_merges(spice.read_text(), cell, ground, [p.cell for p in board.placed], board.top)
    missing = sorted(set(uses) - set(found.cell_ports))
    if missing:
        raise SignoffError(f"abut: LEF pins {missing} are not ports of the extracted {cell} "
                           f"({list(found.cell_ports)})")
    not_in_lef = [p for p in found.cell_ports if p not in uses]

    records: list[dict[str, object]] = []
    failing: list[str] = []
    all_merges: list[dict[str, object]] = []
    for p in board.placed:
        a = p.arrangement
        c = counts[a.name]
        m = found.merges[p.cell]
        others = found.others[p.cell]
        ok = c.klayout_errors == 0 and c.magic_errors == 0 and not m and not others
        if not ok:
            failing.append(a.name)
        all_merges += [{"arrangement": a.name, **x.to_json()} for x in m]
        records.append({
            "name": a.name, "direction": a.direction, "a": a.a, "b": a.b,
            "def_orientations": [DEF_NAME[a.a], DEF_NAME[a.b]],
            "covers": [f"{a.direction} {x}|{y}" for x, y in a.covers],
            "cell": p.cell, "flat_cell": p.flat_cell, "region": list(p.region),
            "klayout_errors": c.klayout_errors, "klayout_categories": dict(sorted(c.klayout.items())),
            "magic_errors": c.magic_errors, "magic_rules": dict(sorted(c.magic.items())),
            "merges": [x.to_json() for x in m], "other_elements": list(others), "ok": ok,
        })
    un = counts[UNATTRIBUTED]
    ok_all = (inside and kl.errors == 0 and mg.errors == 0 and not failing and not found.cross
              and not found.top_others and un.klayout_errors == 0 and un.magic_errors == 0)
    times["total"] = time.monotonic() - t_start
    data: dict[str, object] = {
        "cell": cell, "gds": str(gds), "lef": str(lef_path),
        "size": list(size), "symmetry": list(symmetry), "orientations": list(orients),
        "every_pair": every_pair,
        "pairs_covered": sum(len(a.covers) for a in arrs),
        "arrangements_checked": len(arrs),
        "arrangements_failing": failing,
        "drawn_within_outline": inside, "cell_bbox": list(board.cell_bbox),
        "ground_ports": sorted(ground),
        "ground_rule": ("ports of LEF USE GROUND are not counted as merges when they share a net "
                        "with other ground ports only: the substrate is one node under every copy"),
        "extracted_ports": list(found.cell_ports), "extracted_ports_not_in_lef": not_in_lef,
        "klayout_errors": kl.errors, "klayout_categories": kl.failing(),
        "klayout_categories_checked": len(kl.categories),
        "klayout_unattributed": un.klayout_errors,
        "magic_errors": mg.errors, "magic_rules": dict(mg.rules),
        "magic_unattributed": un.magic_errors,
        "merges_found": len(all_merges), "merges": all_merges,
        "cross_arrangement_merges": [{"parent": x.parent, **x.to_json()} for x in found.cross],
        "top_other_elements": found.top_others,
        "arrangements": records,
        "arrangement_gds": str(board.gds), "top_cell": board.top, "flat_top_cell": board.flat_top,
        "gap_um": ARRANGEMENT_GAP,
        "klayout_report": str(out / "drc" / "klayout" / "klayout.lyrdb"),
        "magic_report": str(out / "drc" / "magic" / "magic_drc.txt"),
        "extracted": str(spice),
        "klayout_switches": dict(drc_mod.KLAYOUT_SWITCHES),
        "times_s": {k: round(v, 2) for k, v in times.items()},
        "ok": ok_all,
    }
    write_json(out / "abut.json", data)
    return data


def summary(data: dict[str, object]) -> str:
    size, recs, sym, orients = data["size"], data["arrangements"], data["symmetry"], data["orientations"]
    cross = data["cross_arrangement_merges"]
    assert isinstance(size, list) and isinstance(recs, list) and isinstance(sym, list)
    assert isinstance(orients, list) and isinstance(cross, list)
    lines = [f"Abutment of {data['cell']}: outline {size[0]:.3f} x {size[1]:.3f} um, SYMMETRY "
             f"{' '.join(sym) or '(none)'} -> {' '.join(orients)}",
             f"  {data['arrangements_checked']} arrangements standing for {data['pairs_covered']} "
             f"orientation pairs, in {data['arrangement_gds']}"]
    for r in recs:
        merges = r["merges"]
        names = "; ".join(" + ".join(f"{i}.{p}" for i, p in m["pairs"]) for m in merges)
        other = f"  other elements {len(r['other_elements'])}" if r["other_elements"] else ""
        lines.append(f"    {r['name']:<16} KLayout {r['klayout_errors']:>3}  Magic {r['magic_errors']:>3}  "
                     f"merges {len(merges)}{' (' + names + ')' if names else ''}{other}"
                     f"  {'ok' if r['ok'] else 'FAIL'}")
    ground = data["ground_ports"]
    assert isinstance(ground, list)
    lines.append(f"  ground ports (LEF USE GROUND, may share the substrate net across copies): "
                 f"{' '.join(ground) if ground else 'none'}")
    if not data["drawn_within_outline"]:
        lines.append(f"  the drawn shapes {data['cell_bbox']} reach outside the outline")
    lines.append(f"  KLayout sky130A_mr.drc: {data['klayout_errors']} markers "
                 f"({data['klayout_unattributed']} outside every arrangement); "
                 f"Magic drc(full): {data['magic_errors']} error tiles "
                 f"({data['magic_unattributed']} outside every arrangement)")
    lines.append(f"  merges {data['merges_found']}, across arrangements {len(cross)}")
    lines.append(f"  times (s) {data['times_s']}")
    lines.append(f"  ABUT {'PASS' if data['ok'] else 'FAIL'}")
    return "\n".join(lines)
