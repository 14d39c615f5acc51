"""A via stack between two of the routing layers li, met1, met2, met3 and met4.

Every metal from the bottom layer to the top layer is drawn as the given rectangle, and each
cut level between two neighbouring metals (li-met1 mcon, met1-met2 via1, met2-met3 via2,
met3-met4 via3) is filled with as many cuts as fit in the rectangle with the enclosures of the
rules in `cuquad.pdk` (the kit's KLayout deck `sky130A_mr.drc` and Magic's drc(full) style):
the all-round enclosure of the cut by the metal below and by the metal above, and, where a rule
asks more on two opposite sides (m1.5, via.5a, m2.5, via2.5, via3.5), that larger enclosure in
one direction. Of the two directions the one that holds more cuts is taken (x on a tie).

Lengths are computed in integer nanometres, so no rounding decides a count. A rectangle off the
5 nm grid, one in which a level holds no cut, one below a metal's minimum area, and an unknown
or identical pair of layers are refused with ValueError when the `Via` is made, before
anything is drawn.

`lift` draws a chain of stacks over one rectangle (li to met1 to met3, say), each stack checked
before the first is drawn; tests/test_pieces_lvs.py lifts a FET's terminals to met4 with it.
"""

from __future__ import annotations

from dataclasses import dataclass, field

import gdstk

from cuquad import pdk
from cuquad.devices.geom import Rect, centred_cuts_nm, nm, rect

METALS: tuple[str, ...] = ("li", "met1", "met2", "met3", "met4")
METAL_LAYER: dict[str, pdk.Layer] = {"li": pdk.LI, "met1": pdk.MET1, "met2": pdk.MET2,
                                     "met3": pdk.MET3, "met4": pdk.MET4}
# minimum area of each metal (li.6, m1.6, m2.6, m3.6, m4.4a)
METAL_AREA: dict[str, float] = {"li": pdk.LI_AREA, "met1": pdk.MET1_AREA, "met2": pdk.MET2_AREA,
                                "met3": pdk.MET3_AREA, "met4": pdk.MET4_AREA}
METAL_W: dict[str, float] = {"li": pdk.LI_W, "met1": pdk.MET1_W, "met2": pdk.MET2_W,
                             "met3": pdk.MET3_W, "met4": pdk.MET4_W}


@dataclass(frozen=True)
class CutLevel:
    """One cut level: its name and layer, the cut's size and spacing, and the enclosures by the
    metal below and above: (all round, on two opposite sides), each with its rule's name."""

    name: str
    layer: pdk.Layer
    lower: str
    upper: str
    size: float
    space: float
    enc_lower: tuple[float, float]
    enc_upper: tuple[float, float]
    rules: str

    def enc(self) -> tuple[int, int]:
        """(all-round, two-opposite-sides) enclosure in nm, the larger of the two metals'."""
        one = max(nm(self.enc_lower[0]), nm(self.enc_upper[0]))
        two = max(nm(self.enc_lower[1]), nm(self.enc_upper[1]), one)
        return one, two


LEVELS: tuple[CutLevel, ...] = (
    CutLevel("mcon", pdk.MCON, "li", "met1", pdk.MCON_W, pdk.MCON_S,
             (pdk.LI_ENC_MCON, pdk.LI_ENC_MCON), (pdk.MET1_ENC_MCON, pdk.MET1_ENC_MCON2),
             "ct.1 ct.2 ct.4 m1.4 m1.5"),
    CutLevel("via1", pdk.VIA1, "met1", "met2", pdk.VIA1_W, pdk.VIA1_S,
             (pdk.MET1_ENC_VIA1, pdk.MET1_ENC_VIA1_2), (pdk.MET2_ENC_VIA1, pdk.MET2_ENC_VIA1_2),
             "via.1a via.2 via.4a via.5a m2.4 m2.5"),
    CutLevel("via2", pdk.VIA2, "met2", "met3", pdk.VIA2_W, pdk.VIA2_S,
             (pdk.MET2_ENC_VIA2, pdk.MET2_ENC_VIA2_2), (pdk.MET3_ENC_VIA2, pdk.MET3_ENC_VIA2),
             "via2.1a via2.2 via2.4 via2.5 m3.4"),
    CutLevel("via3", pdk.VIA3, "met3", "met4", pdk.VIA3_W, pdk.VIA3_S,
             (pdk.MET3_ENC_VIA3, pdk.MET3_ENC_VIA3_2), (pdk.MET4_ENC_VIA3, pdk.MET4_ENC_VIA3),
             "via3.1 via3.2 via3.4 via3.5 m4.3"),
)


def fit(length_nm: int, enc_nm: int, size_nm: int, space_nm: int) -> int:
    """How many cuts of `size_nm` spaced `space_nm` fit in `length_nm` less `enc_nm` each end."""
    return len(centred_cuts_nm(enc_nm, length_nm - enc_nm, size_nm, space_nm))


@dataclass(frozen=True)
class CutArray:
    """The cuts of one level: their count along x and y, the enclosure taken along x and y (nm)
    and the cut rectangles (um)."""

    level: CutLevel
    nx: int
    ny: int
    enc_x: int
    enc_y: int
    cuts: tuple[Rect, ...]


def plan_level(level: CutLevel, r: Rect, space_less_nm: int = 0) -> CutArray:
    """The cuts of `level` in rectangle `r` (um): the larger two-side enclosure along x or along
    y, whichever holds more cuts (x on a tie); the array centred, its start rounded down to the
    grid, so neither end's enclosure falls below the rule. `space_less_nm` (tests only) draws the
    cuts that much closer than the rule."""
    x0, y0, x1, y1 = (nm(v) for v in r)
    w, h = x1 - x0, y1 - y0
    size, space = nm(level.size), nm(level.space) - space_less_nm
    one, two = level.enc()
    best: tuple[int, int, int, int] | None = None
    for ex, ey in ((two, one), (one, two)):
        nx, ny = fit(w, ex, size, space), fit(h, ey, size, space)
        if best is None or nx * ny > best[0] * best[1]:
            best = (nx, ny, ex, ey)
    assert best is not None
    nx, ny, ex, ey = best
    if nx * ny == 0:
        raise ValueError(
            f"{level.name}: no {level.size} um cut fits in {r} with the enclosures "
            f"{one / 1000} / {two / 1000} um ({level.rules})")
    cuts = tuple((xa / 1000, ya / 1000, (xa + size) / 1000, (ya + size) / 1000)
                 for ya in centred_cuts_nm(y0 + ey, y1 - ey, size, space)
                 for xa in centred_cuts_nm(x0 + ex, x1 - ex, size, space))
    return CutArray(level=level, nx=nx, ny=ny, enc_x=ex, enc_y=ey, cuts=cuts)


@dataclass(frozen=True)
class Via:
    """A via stack from metal `bottom` to metal `top` (names of METALS, in either order) over the
    rectangle `rect` (x0, y0, x1, y1 in um). Checked when made: an unknown or identical pair of
    layers, a rectangle off the grid or empty, below a drawn metal's minimum area, or one in
    which a level holds no cut raise ValueError. `space_less` (tests only) draws every level's
    cuts that much closer than the rule's spacing."""

    bottom: str
    top: str
    rect: Rect
    space_less: float = 0.0
    levels: tuple[CutArray, ...] = field(init=False, repr=False, compare=False)

    def __post_init__(self) -> None:
        for name in (self.bottom, self.top):
            if name not in METALS:
                raise ValueError(f"via: layer {name!r} is not one of {', '.join(METALS)}")
        if self.bottom == self.top:
            raise ValueError(f"via: bottom and top are both {self.bottom!r}; a via joins two layers")
        if len(self.rect) != 4:
            raise ValueError(f"via: rect {self.rect!r} is not (x0, y0, x1, y1)")
        for v in self.rect:
            if not pdk.on_grid(v):
                raise ValueError(f"via: rect {self.rect} has {v}, off the {pdk.GRID} um grid")
        x0, y0, x1, y1 = (nm(v) for v in self.rect)
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"via: rect {self.rect} is empty or its corners are out of order")
        space_less_nm = nm(self.space_less)
        area_nm2 = (x1 - x0) * (y1 - y0)
        for metal in self.metals():
            need = int(round(METAL_AREA[metal] * 1e6))
            if area_nm2 < need:
                raise ValueError(f"via: rect {self.rect} of {area_nm2 / 1e6:.4f} um^2 is below "
                                 f"{metal}'s minimum area {METAL_AREA[metal]} um^2")
            if min(x1 - x0, y1 - y0) < nm(METAL_W[metal]):
                raise ValueError(f"via: rect {self.rect} is narrower than {metal}'s minimum width")
        lo, hi = sorted((METALS.index(self.bottom), METALS.index(self.top)))
        levels = tuple(plan_level(LEVELS[i], self.rect, space_less_nm) for i in range(lo, hi))
        object.__setattr__(self, "levels", levels)

    def metals(self) -> tuple[str, ...]:
        """The metals drawn, lowest first."""
        lo, hi = sorted((METALS.index(self.bottom), METALS.index(self.top)))
        return METALS[lo:hi + 1]


@dataclass(frozen=True)
class ViaShapes:
    """What `draw` drew: the rectangle on each metal (by name) and the cuts of each level (by
    the level's name: mcon, via1, via2, via3)."""

    metals: dict[str, Rect]
    cuts: dict[str, tuple[Rect, ...]]


def draw(cell: gdstk.Cell, via: Via) -> ViaShapes:
    """Draw `via` into `cell`: each metal from bottom to top, and each level's cuts."""
    metals = {m: rect(cell, METAL_LAYER[m], via.rect) for m in via.metals()}
    cuts = {a.level.name: tuple(rect(cell, a.level.layer, c) for c in a.cuts) for a in via.levels}
    return ViaShapes(metals=metals, cuts=cuts)


def via_stack(cell: gdstk.Cell, bottom: str, top: str, r: Rect) -> ViaShapes:
    """`draw(cell, Via(bottom, top, r))`: checks, then draws."""
    return draw(cell, Via(bottom, top, r))


def lift(cell: gdstk.Cell, r: Rect, from_layer: str, to_layer: str,
         through: tuple[str, ...] = ()) -> tuple[ViaShapes, ...]:
    """Lift a terminal drawn on metal `from_layer` to metal `to_layer` over the rectangle `r`
    (which overlaps, or is, the terminal's shape): one via stack from `from_layer` to the first
    layer of `through`, one from there to the next, ..., the last one to `to_layer`, all over
    `r`; with `through` empty, one stack from `from_layer` to `to_layer`. The layers must go up
    strictly (from_layer, *through, to_layer in the order li, met1, ..., met4); every stack is
    checked (a `Via` made for each) before anything is drawn. Returns what each stack drew,
    lowest first."""
    chain = (from_layer, *through, to_layer)
    for name in chain:
        if name not in METALS:
            raise ValueError(f"lift: layer {name!r} is not one of {', '.join(METALS)}")
    idx = [METALS.index(name) for name in chain]
    if any(b <= a for a, b in zip(idx, idx[1:])):
        raise ValueError(f"lift: layers {' -> '.join(chain)} do not go up strictly "
                         f"(order {', '.join(METALS)})")
    vias = tuple(Via(a, b, r) for a, b in zip(chain, chain[1:]))
    return tuple(draw(cell, v) for v in vias)
