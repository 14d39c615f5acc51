"""Matched placement of two or three FETs from a pattern, drawn: the slots of
`cuquad.devices.pattern.parse` filled with units of the devices (cuquad.devices.fet), like
terminals joined by net, and the netlist entry of the same devices.

Slots. Every slot of the pattern, dummy slots too, holds the same number `k` of whole units
of one device: `k` = the device's count / its slots in the pattern, the same for every device
(the pattern's slot counts must be in the devices' count ratio, and each count a whole multiple
of its slot count). A slot is drawn by `cuquad.devices.fet.fet` as a FET of `m = k` units of the
devices' unit (W, L, finger width), without dummies of its own, one gate bar above, source and
drain on met1; so every slot is the same drawing and the slot pitch is one number, which makes
the pattern's centroids in slot units hold in micrometres. A dummy slot (D, `dummies` of them at
each row end, as `pattern.parse` adds them, and any D written in the pattern) is the same
drawing with its D bar, gate pad and S bar tied to its body bar on met1 inside the slot (the
pad stretched up to the D bar, the D bar out over the pad, a met1 column right of the pad down
to the body bar, the gap between the S bar and the body bar filled), so every terminal of a
dummy is the body net.

Pitch. The slots of a row are placed left to right at the smallest offset at which every pair
of shapes of two neighbouring slots keeps its spacing rule where their extents across the row
overlap or come closer than the rule (the rules of SLOT_RULES, values of cuquad.pdk); the rule
that sets the offset is kept (`Matched.pitch_rule`). Layers that are one net or one implant
along the row are drawn across the gaps instead (BRIDGED): the tap, its implant, the channel
implant, lvtn, and the n-well of a pMOS set (one well over all rows). `pitch_less` (tests
only) draws the slots that much closer than the computed pitch. For the OTA's input pair
(pfet W=4 L=0.35, three units a slot) the pitch between two device slots alone would be
2.605 um (li.3: a gate pad's li to the next slot's gate bar li); the dummy slot's tie column
sets 2.72 um (m1.2, to the next slot's first source strip), and the one pitch is the larger
(printed by a scratch run of `_pitch` over the slot drawings, 2026-12-18).

Joining (one row):
- D and G: one met2 track per net above the row (TRACK_H tall, m2.2 apart); from every slot's
  D bar and gate pad a met1 stub (STUB_W wide) runs up to its net's track, with a via1
  (cuquad.devices.via) where they cross. Nets shared by D and G (a diode) or by two devices
  (a mirror's common gate) are one track.
- S: when the source net is the body net (nMOS sets on VSS), each S bar is tied down to the
  body bar on met1 as in the dummies; otherwise one met2 rail over the S bars with a via1 on
  each. A pattern whose devices have more than one source net other than the body is refused
  (two source rails at the S bars' height are not built).
- B: the slots' body bars joined by one met1 rail (the taps by one tap): every device must
  have the same body net.
- A net with more than one met2 shape (a pattern of several rows, or a net on both sides of
  the row) is joined by a met1 column right of all rows, one per net, with a via1 on each of
  its shapes, which run on met2 to the column; a body net so joined gets a met2 strip over each
  row's body rail.
Rows are stacked upwards ROW_S apart (the highest shape of a row to the lowest of the next).

Netlist entry: each device's line as `cuquad.devices.fet.entry` writes it for its spec and
nets (`W L [nf] m mult`, m its count), then one line per dummy slot, `<first device>_DUM<i>`
with drain, gate, source and body on the body net, W the unit's, `m=k mult=k`.

Refused (ValueError): fewer than two or more than three devices, device names twice, devices
of different kind, L, W or finger width, different body nets, more than one source net other
than the body, a pattern with a letter that names no device (A, B, C in the order given) or
without a unit of some device, slot counts not in the devices' count ratio, a count that is
not a whole multiple of the device's slot count.
"""

from __future__ import annotations

from collections.abc import Sequence
from dataclasses import dataclass, field
from typing import Final

import gdstk

from cuquad import pdk
from cuquad.devices import via as vialib
from cuquad.devices.fet import Fet, FetSpec, Terminal, entry, fet, spec_of
from cuquad.devices.geom import Rect, label, nm, rect
from cuquad.devices.pattern import DUMMY, Placement, parse
from cuquad.variant import FetGroup

LETTERS: Final = "ABC"
# met1 stub from a terminal up to its track: a via1 with via.5a (0.085) on x and via.4a (0.055)
# on y fits in STUB_W x TRACK_H (0.32 x 0.26; the area 0.0832 keeps m1.6 0.083)
STUB_W: Final = pdk.snap(pdk.VIA1_W + 2 * pdk.MET1_ENC_VIA1_2)
TRACK_H: Final = pdk.snap(pdk.VIA1_W + 2 * pdk.MET2_ENC_VIA1)
TRACK_S: Final = pdk.MET2_S  # m2.2 between tracks
COLUMN_S: Final = pdk.MET1_S  # m1.2 between the joining columns and to the rows' met1
ROW_S: Final = 0.4  # between rows: above every same-layer spacing of the layers met there
# Spacing rules kept between two neighbouring slots: (layer of the left slot, layer of the
# right slot, rule name, value); each pair is also taken the other way round.
SLOT_RULES: Final[tuple[tuple[pdk.Layer, pdk.Layer, str, float], ...]] = (
    (pdk.DIFF, pdk.DIFF, "difftap.3", pdk.DIFF_S),
    (pdk.DIFF, pdk.TAP, "difftap.3", pdk.DIFF_TAP_S),
    (pdk.POLY, pdk.POLY, "poly.2", pdk.POLY_S),
    (pdk.POLY, pdk.DIFF, "poly.4", pdk.POLY_DIFF_S),
    (pdk.LICON, pdk.LICON, "licon.2", pdk.LICON_S),
    (pdk.NPC, pdk.NPC, "npc.2", pdk.NPC_S),
    (pdk.LI, pdk.LI, "li.3", pdk.LI_S),
    (pdk.MCON, pdk.MCON, "ct.2", pdk.MCON_S),
    (pdk.MET1, pdk.MET1, "m1.2", pdk.MET1_S),
)
BRIDGED: Final = (pdk.TAP, pdk.NSDM, pdk.PSDM, pdk.LVTN, pdk.NWELL)


@dataclass(frozen=True)
class MatchedDevice:
    """One device of the set: its instance name, its spec (kind, unit W, L, finger width and
    its count m of units) and its nets (drain, gate, source, body)."""

    name: str
    spec: FetSpec
    nets: tuple[str, str, str, str]


def from_group(group: FetGroup, name: str, nets: tuple[str, str, str, str],
               finger_w: float | None = None) -> MatchedDevice:
    """A device of an OTA device group (cuquad.variant.FetGroup) by its instance name."""
    return MatchedDevice(name, spec_of(group, name, finger_w=finger_w), nets)


@dataclass(frozen=True)
class PlacedSlot:
    """A drawn slot: the pattern's letter (D a dummy), the device's name (the body net for a
    dummy), row and column, and the slot's diffusion in the matched cell's frame."""

    letter: str
    device: str
    row: int
    col: int
    diff: Rect


@dataclass
class Matched:
    """The drawn set: the flat cell, the terminal shapes of every net, the netlist entry and
    its ports, the placement and the one-line report."""

    cell: gdstk.Cell
    terminals: dict[str, list[Terminal]]
    entry: str
    ports: tuple[str, ...]
    placement: Placement
    units_per_slot: int
    pitch: float
    pitch_rule: str
    slots: list[PlacedSlot] = field(default_factory=list)

    @property
    def report(self) -> str:
        return (f"{self.cell.name}: {self.placement.report()}; {self.units_per_slot} unit(s) a slot, "
                f"slot pitch {self.pitch:g} um ({self.pitch_rule})")

    def subckt(self, cell_name: str | None = None) -> str:
        c = cell_name or self.cell.name
        return f".subckt {c} {' '.join(self.ports)}\n{self.entry}\n.ends {c}\n"


def check(devices: Sequence[MatchedDevice]) -> None:
    """Refuse a set that cannot be drawn in one pattern (see the module's text)."""
    if not 2 <= len(devices) <= 3:
        raise ValueError(f"matched: {len(devices)} devices; a pattern holds two or three")
    names = [d.name for d in devices]
    if len(set(names)) != len(names):
        raise ValueError(f"matched: device names {names} repeat")
    a = devices[0].spec
    for d in devices[1:]:
        s = d.spec
        if s.kind != a.kind:
            raise ValueError(f"matched: {d.name} is kind {s.kind!r}, {devices[0].name} {a.kind!r}; "
                             "one pattern holds one kind")
        if s.l != a.l:
            raise ValueError(f"matched: {d.name} has L={s.l} um, {devices[0].name} L={a.l} um; "
                             "one pattern holds one L")
        if s.w != a.w or s.fw != a.fw:
            raise ValueError(f"matched: {d.name} has unit W={s.w} (finger {s.fw}) um, {devices[0].name} "
                             f"W={a.w} (finger {a.fw}) um; the slots must be one drawing")
    bodies = {d.nets[3] for d in devices}
    if len(bodies) != 1:
        raise ValueError(f"matched: body nets {sorted(bodies)}; all B are joined, so they must be one net")
    body = devices[0].nets[3]
    sources = {d.nets[2] for d in devices} - {body}
    if len(sources) > 1:
        raise ValueError(f"matched: source nets {sorted(sources)}: more than one source rail is not built")
    for d in devices:
        if len(d.nets) != 4 or not all(isinstance(n, str) and n and not any(c.isspace() for c in n)
                                       for n in d.nets):
            raise ValueError(f"matched: {d.name} nets {d.nets!r} are not four net names (d, g, s, b)")


def placement(devices: Sequence[MatchedDevice], pattern: str, dummies: int = 1) -> tuple[Placement, int]:
    """The pattern's placement for `devices` (letters A, B, C in order) and the units a slot."""
    check(devices)
    letters = LETTERS[:len(devices)]
    counts = {letters[i]: d.spec.m for i, d in enumerate(devices)}
    try:
        p = parse(pattern, letters, dummies, ratio=counts)
    except ValueError as e:
        raise ValueError(f"matched: {e} (devices {', '.join(f'{l}={d.name} m={d.spec.m}' for l, d in zip(letters, devices))})") from e
    k = None
    for i, d in enumerate(devices):
        n = p.counts[letters[i]]
        if d.spec.m % n:
            raise ValueError(f"matched: {d.name} has {d.spec.m} units, which {n} slots of pattern "
                             f"{pattern!r} cannot hold in equal whole numbers")
        k = d.spec.m // n
    assert k is not None
    return p, k


# ------------------------------------------------------------------ drawing helpers
def _boxes(cell: gdstk.Cell) -> dict[pdk.Layer, list[Rect]]:
    out: dict[pdk.Layer, list[Rect]] = {}
    for p in cell.polygons:
        bb = p.bounding_box()
        assert bb is not None
        (x0, y0), (x1, y1) = bb
        out.setdefault((p.layer, p.datatype), []).append((pdk.snap(x0), pdk.snap(y0), pdk.snap(x1), pdk.snap(y1)))
    return out


def _pitch(left: dict[pdk.Layer, list[Rect]], right: dict[pdk.Layer, list[Rect]]) -> tuple[float, str]:
    """The smallest offset of the right slot's origin from the left one's that keeps every rule
    of SLOT_RULES, and the rule that sets it (integer nanometres inside)."""
    best, rule = 0, "none"
    for la, lb, name, s in SLOT_RULES:
        sn = nm(s)
        for l1, l2 in ((la, lb), (lb, la)) if la != lb else ((la, lb),):
            for a in left.get(l1, []):
                ax0, ay0, ax1, ay1 = (nm(v) for v in a)
                for b in right.get(l2, []):
                    bx0, by0, bx1, by1 = (nm(v) for v in b)
                    if max(ay0, by0) - min(ay1, by1) >= sn:  # apart by the rule across the row
                        continue
                    need = ax1 - bx0 + sn
                    if need > best:
                        best, rule = need, name
    return best / 1000, rule


def _tie_dummy(f: Fet) -> None:
    """Every terminal of a dummy slot on its body bar, on met1 inside the slot."""
    c, t = f.cell, f.terminals
    d, g, s, b = (t[n].rect for n in ("D", "G", "S", "B"))
    rect(c, pdk.MET1, (g[0], g[3], g[2], d[3]))  # pad up to the D bar's top
    rect(c, pdk.MET1, (d[0], d[1], g[2], d[3]))  # D bar out over the pad
    col = (g[0], b[1], pdk.snap(g[0] + STUB_W), g[1])  # column right of the strips down to B
    rect(c, pdk.MET1, col)
    rect(c, pdk.MET1, (b[0], b[1], col[2], b[3]))  # B bar out to the column
    _tie_source(c, s, b)


def _tie_source(c: gdstk.Cell, s: Rect, b: Rect) -> None:
    """The S bar down to the body bar (both met1, nothing else between them)."""
    x0, x1 = max(s[0], b[0]), min(s[2], b[2])
    if x1 <= x0:
        raise ValueError("matched: an S bar does not lie over the body bar")
    rect(c, pdk.MET1, (x0, b[3], x1, s[1]))


def _via(cell: gdstk.Cell, r: Rect) -> None:
    vialib.via_stack(cell, "met1", "met2", r)


def _widen(r: Rect, w: float) -> Rect:
    """`r` widened along x to at least `w`, about its centre (on the grid)."""
    if r[2] - r[0] >= w:
        return r
    x0 = pdk.snap((r[0] + r[2] - w) / 2)
    x0 = pdk.snap(int(round(x0 / pdk.GRID)) * pdk.GRID)
    return (x0, r[1], pdk.snap(x0 + w), r[3])


# ------------------------------------------------------------------ the set
def matched(devices: Sequence[MatchedDevice], pattern: str, cell_name: str = "matched",
            dummies: int = 1, *, pitch_less: float = 0.0) -> Matched:
    """Draw `devices` (two or three, letters A, B, C in this order) in `pattern` (see
    cuquad.devices.pattern; `dummies` dummy slots at each row end) into a new flat gdstk cell
    `cell_name`, with pins on every net, and write the netlist entry of the same devices.

    `pitch_less` is for tests only: the slots drawn that much closer than the pitch their
    rules need (SLOT_RULES)."""
    p, k = placement(devices, pattern, dummies)
    if not pdk.on_grid(pitch_less) or pitch_less < 0:
        raise ValueError(f"pitch_less: {pitch_less} um is not a length of 0 or more on the grid")
    letters = LETTERS[:len(devices)]
    dev = {letters[i]: d for i, d in enumerate(devices)}
    a = devices[0].spec
    kind = a.kind
    body = devices[0].nets[3]
    slot_spec = FetSpec(kind, a.w, a.l, m=k, finger_w=a.finger_w)
    # one drawing for the device slots, one for the dummy slots
    unit = fet(slot_spec, name="S", cell_name=f"{cell_name}__slot")
    dummy = fet(slot_spec, name="D", cell_name=f"{cell_name}__dummy")
    _tie_dummy(dummy)
    s_is_body = {L: dev[L].nets[2] == body for L in letters}
    unit_tied = fet(slot_spec, name="S", cell_name=f"{cell_name}__slot_s")
    _tie_source(unit_tied.cell, unit_tied.terminals["S"].rect, unit_tied.terminals["B"].rect)
    boxes = {"u": _boxes(unit.cell), "t": _boxes(unit_tied.cell), "d": _boxes(dummy.cell)}

    def which(letter: str) -> str:
        return "d" if letter == DUMMY else ("t" if s_is_body[letter] else "u")

    pitch, rule = 0.0, "none"
    for left in boxes.values():
        for right in boxes.values():
            pp, rr = _pitch(left, right)
            if pp > pitch:
                pitch, rule = pp, rr
    pitch = pdk.snap(pitch - pitch_less)
    top = gdstk.Cell(cell_name)
    fets = {"u": unit, "t": unit_tied, "d": dummy}
    tm = unit.terminals
    shapes: dict[str, list[tuple[int, str, Rect]]] = {}  # net -> (row, where, met2 rect)
    rails: list[Rect] = []
    slots: list[PlacedSlot] = []
    row_y = 0.0
    right_met1 = -1e9
    wells: list[Rect] = []
    for r, row in enumerate(p.rows):
        # place the row's slots
        placed: list[tuple[str, float]] = []
        for j, sl in enumerate(row):
            x = pdk.snap(j * pitch)
            f = fets[which(sl.device)]
            top.add(gdstk.Reference(f.cell, (x, row_y)))
            placed.append((sl.device, x))
            slots.append(PlacedSlot(sl.device, dev[sl.device].name if sl.device != DUMMY else body, r, j,
                                    (x, row_y, pdk.snap(x + unit.diff[2]), pdk.snap(row_y + unit.diff[3]))))

        def sh(rr: Rect, x: float) -> Rect:
            return (pdk.snap(rr[0] + x), pdk.snap(rr[1] + row_y), pdk.snap(rr[2] + x), pdk.snap(rr[3] + row_y))

        x_first, x_last = placed[0][1], placed[-1][1]
        # bridges: tap, its implant, channel implant, lvtn, body rail
        e, v = pdk.SDM_ENC_DIFF, pdk.LVTN_ENC_GATE
        tap = unit.tap
        rect(top, pdk.TAP, sh((tap[0], tap[1], pdk.snap(x_last - x_first + tap[2]), tap[3]), x_first))
        chan_sdm, tap_sdm = (pdk.NSDM, pdk.PSDM) if kind == "n" else (pdk.PSDM, pdk.NSDM)
        rect(top, tap_sdm, sh((-e, pdk.snap(tap[1] - e), pdk.snap(x_last + tap[2] + e), pdk.snap(tap[3] + e)), 0.0))
        dx1 = unit.diff[2]
        rect(top, chan_sdm, sh((-e, -e, pdk.snap(x_last + dx1 + e), pdk.snap(unit.diff[3] + e)), 0.0))
        rect(top, pdk.LVTN, sh((-v, -v, pdk.snap(x_last + dx1 + v), pdk.snap(unit.diff[3] + v)), 0.0))
        bb = tm["B"].rect
        brail = rect(top, pdk.MET1, sh((bb[0], bb[1], pdk.snap(x_last + bb[2]), bb[3]), 0.0))
        rails.append(brail)
        if unit.nwell is not None:
            nw = unit.nwell
            wells.append(sh((nw[0], nw[1], pdk.snap(x_last + nw[2]), nw[3]), 0.0))
        # source rail (met2) when the source is not the body
        s_slots = [(L, x) for L, x in placed if L != DUMMY and not s_is_body[L]]
        if s_slots:
            net = dev[s_slots[0][0]].nets[2]
            vr = [_widen(sh(tm["S"].rect, x), STUB_W) for _, x in s_slots]
            for q in vr:
                _via(top, q)
            srail = rect(top, pdk.MET2, (min(q[0] for q in vr), vr[0][1], max(q[2] for q in vr), vr[0][3]))
            shapes.setdefault(net, []).append((r, "s", srail))
        # top tracks: D and G nets of the row's devices
        d_bar, g_pad = tm["D"].rect, tm["G"].rect
        stubs: dict[str, list[Rect]] = {}
        for L, x in placed:
            if L == DUMMY:
                continue
            dn, gn = dev[L].nets[0], dev[L].nets[1]
            dr = sh(d_bar, x)
            gr = sh(g_pad, x)
            stubs.setdefault(dn, []).append((pdk.snap(dr[2] - STUB_W), dr[1], dr[2], dr[3]))
            stubs.setdefault(gn, []).append((gr[0], gr[1], pdk.snap(gr[0] + STUB_W), gr[3]))
        y = pdk.snap(row_y + d_bar[3] + TRACK_S)
        row_top = y
        for net in sorted(stubs, key=lambda n: min(s[0] for s in stubs[n])):
            ty = (y, pdk.snap(y + TRACK_H))
            xs = stubs[net]
            for s_ in xs:
                rect(top, pdk.MET1, (s_[0], s_[1], s_[2], ty[1]))
                _via(top, (s_[0], ty[0], s_[2], ty[1]))
            track = rect(top, pdk.MET2, (min(s_[0] for s_ in xs), ty[0], max(s_[2] for s_ in xs), ty[1]))
            shapes.setdefault(net, []).append((r, "t", track))
            row_top = ty[1]
            y = pdk.snap(ty[1] + TRACK_S)
        # shapes of the row's cells, for the next row's place and the joining columns
        for f in fets.values():
            fb = f.bbox
            right_met1 = max(right_met1, pdk.snap(x_last + fb[2]))
        row_top = max(row_top, pdk.snap(row_y + unit.bbox[3]))
        if r + 1 < len(p.rows):
            row_y = pdk.snap(row_top + ROW_S - unit.bbox[1])
    # the body rail's net: joined to the others if it has met2 shapes or several rows
    n_b = len(rails) + len(shapes.get(body, []))
    if n_b > 1:
        for r, br in enumerate(rails):
            _via(top, br)
            shapes.setdefault(body, []).append((r, "b", br))
    # joining columns right of everything
    x = pdk.snap(max(right_met1, max((s[2][2] for v in shapes.values() for s in v), default=right_met1)) + COLUMN_S)
    for net in sorted(shapes):
        items = shapes[net]
        if len(items) < 2:
            continue
        col = (x, min(s[2][1] for s in items), pdk.snap(x + STUB_W), max(s[2][3] for s in items))
        rect(top, pdk.MET1, col)
        for _, _, s in items:
            rect(top, pdk.MET2, (s[2], s[1], col[2], s[3]))
            _via(top, (col[0], s[1], col[2], s[3]))
        x = pdk.snap(col[2] + COLUMN_S)
    if wells:
        rect(top, pdk.NWELL, (min(w[0] for w in wells), min(w[1] for w in wells),
                              max(w[2] for w in wells), max(w[3] for w in wells)))
    top.flatten()
    # pins: each net once
    terminals: dict[str, list[Terminal]] = {}
    for net, items in shapes.items():
        terminals[net] = [Terminal(pdk.MET2, s[2]) for s in items]
    terminals.setdefault(body, []).insert(0, Terminal(pdk.MET1, rails[0]))
    for net, ts in terminals.items():
        t = ts[0]
        pl, ll = (pdk.MET1_PIN, pdk.MET1_LABEL) if t.layer == pdk.MET1 else (pdk.MET2_PIN, pdk.MET2_LABEL)
        rect(top, pl, t.rect)
        label(top, ll, net, (t.rect[0] + t.rect[2]) / 2, (t.rect[1] + t.rect[3]) / 2)
    if kind == "n":
        b0 = rails[0]
        rect(top, pdk.SUB_PIN, b0)
        label(top, pdk.SUB_LABEL, body, (b0[0] + b0[2]) / 2, (b0[1] + b0[3]) / 2)
    # netlist entry
    lines = [entry(d.spec, d.name, d.nets) for d in devices]
    for i in range(p.dummies):
        lines.append(entry(slot_spec, f"{devices[0].name}_DUM{i + 1}", (body, body, body, body)))
    ports: list[str] = []
    for d in devices:
        for n in d.nets:
            if n.lower() not in {q.lower() for q in ports}:
                ports.append(n)
    return Matched(cell=top, terminals=terminals, entry="\n".join(lines), ports=tuple(ports),
                   placement=p, units_per_slot=k, pitch=pitch, pitch_rule=rule, slots=slots)
