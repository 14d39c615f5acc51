"""Small drawing helpers over gdstk: rectangles on the grid, labels, pins and a placer that
draws local shapes (and rows of cuts) at an origin, mirrored or not."""

from __future__ import annotations

import math

import gdstk

from cuquad import pdk

Rect = tuple[float, float, float, float]


def _chk(x: float) -> float:
    s = pdk.snap(x)
    if abs(s - x) > 1e-6:
        raise ValueError(f"coordinate {x} is off the {pdk.GRID} um grid")
    return s


def rect(cell: gdstk.Cell, layer: pdk.Layer, r: Rect) -> Rect:
    """Add a rectangle (x0, y0, x1, y1); every corner must be on the grid."""
    x0, y0, x1, y1 = (_chk(v) for v in r)
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"empty rectangle {r} on layer {layer}")
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    return (x0, y0, x1, y1)


def label(cell: gdstk.Cell, layer: pdk.Layer, text: str, x: float, y: float) -> None:
    cell.add(gdstk.Label(text, (pdk.snap(x), pdk.snap(y)), layer=layer[0], texttype=layer[1]))


def pin(cell: gdstk.Cell, pin_layer: pdk.Layer, label_layer: pdk.Layer, name: str, r: Rect) -> Rect:
    """A pin shape with its text at the shape's centre."""
    out = rect(cell, pin_layer, r)
    label(cell, label_layer, name, pdk.snap((r[0] + r[2]) / 2), pdk.snap((r[1] + r[3]) / 2))
    return out


def count_fit(length: float, size: float, space: float) -> int:
    """How many squares of `size` with `space` between them fit in `length`."""
    return max(0, int(math.floor((length + space + 1e-9) / (size + space))))


def nm(x: float) -> int:
    """A length in um as whole nanometres; it must lie on the 5 nm grid."""
    if not pdk.on_grid(x):
        raise ValueError(f"{x} um is off the {pdk.GRID} um grid")
    return int(round(x * 1000))


GRID_NM = 5  # pdk.GRID in nm


def centred_cuts_nm(lo: int, hi: int, size: int, space: int) -> list[int]:
    """Start coordinates (nm) of as many cuts of `size` with `space` between them as fit in
    [lo, hi], the row centred with its offset rounded down to the grid, so that neither end
    comes closer than lo and hi; none when not one fits. The drawn pieces' one row of cuts
    (cuquad.devices.fet, via, tapring)."""
    if hi - lo < size:
        return []
    n = (hi - lo + space) // (size + space)
    span = n * size + (n - 1) * space
    first = lo + (hi - lo - span) // 2 // GRID_NM * GRID_NM
    return [first + i * (size + space) for i in range(n)]


class Placer:
    """Draws local-coordinate rectangles into a cell at an origin, optionally mirrored in x
    (x -> -x before the shift), so one drawing serves both halves of a symmetric cell."""

    def __init__(self, cell: gdstk.Cell, ox: float, oy: float, mirror_x: bool = False) -> None:
        self.cell, self.ox, self.oy, self.mirror_x = cell, ox, oy, mirror_x

    def tf(self, r: Rect) -> Rect:
        x0, y0, x1, y1 = r
        if self.mirror_x:
            x0, x1 = -x1, -x0
        return (pdk.snap(x0 + self.ox), pdk.snap(y0 + self.oy), pdk.snap(x1 + self.ox), pdk.snap(y1 + self.oy))

    def rect(self, layer: pdk.Layer, r: Rect) -> Rect:
        return rect(self.cell, layer, self.tf(r))

    def row(self, layer: pdk.Layer, x0: float, x1: float, y0: float, size: float, space: float) -> list[Rect]:
        n = count_fit(x1 - x0, size, space)
        if n < 1:
            raise ValueError(f"no {size} um cut fits in {x1 - x0:.3f} um on layer {layer}")
        span = n * size + (n - 1) * space
        start = pdk.snap(x0 + (x1 - x0 - span) / 2)
        out = []
        for i in range(n):
            xa = pdk.snap(start + i * (size + space))
            out.append(self.rect(layer, (xa, y0, pdk.snap(xa + size), pdk.snap(y0 + size))))
        return out
