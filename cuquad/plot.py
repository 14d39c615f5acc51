"""A small chart drawer and PNG writer (numpy, zlib and struct only): line charts with axes,
tick labels in a 5 x 7 bitmap font, polylines, marks and a legend, written as an 8-bit
palette PNG (a few colours, so a 640 x 400 chart is a few kB).

  c = Chart(640, 400, x=(0.7, 1.3), y=(0.0, 5.0), title="...", xlabel="...", ylabel="...")
  c.line(xs, ys, BLUE, label="fit"); c.marks(xs, ys, BLACK, label="tones")
  write_png(path, c.finish())
"""

from __future__ import annotations

import math
import struct
import zlib
from dataclasses import dataclass, field
from pathlib import Path
from typing import Final, Sequence

import numpy as np
import numpy.typing as npt

Pixels = npt.NDArray[np.uint8]
RGB = tuple[int, int, int]

# The palette: index 0 is the background.
WHITE: Final = 0
BLACK: Final = 1
GREY: Final = 2
BLUE: Final = 3
ORANGE: Final = 4
LIGHT: Final = 5
PALETTE: Final[tuple[RGB, ...]] = ((255, 255, 255), (0, 0, 0), (110, 110, 110), (31, 90, 180),
                                   (225, 110, 20), (225, 225, 225))


class PlotError(ValueError):
    """A chart cannot be drawn: an empty or non-finite series, a bad range, an unknown glyph."""


# ------------------------------------------------------------------ PNG
def _chunk(kind: bytes, data: bytes) -> bytes:
    return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data) & 0xFFFFFFFF)


def png_bytes(pixels: Pixels, palette: Sequence[RGB] = PALETTE) -> bytes:
    """An 8-bit palette PNG of `pixels` (rows x columns of palette indices)."""
    if pixels.ndim != 2 or pixels.dtype != np.uint8 or pixels.size == 0:
        raise PlotError(f"pixels: a non-empty 2-D uint8 array is needed, not {pixels.dtype} {pixels.shape}")
    if not 1 <= len(palette) <= 256 or int(pixels.max()) >= len(palette):
        raise PlotError(f"palette of {len(palette)} colours for indices up to {int(pixels.max())}")
    h, w = pixels.shape
    raw = b"".join(b"\x00" + pixels[r].tobytes() for r in range(h))  # filter 0 on every row
    plte = b"".join(bytes(c) for c in palette)
    return (b"\x89PNG\r\n\x1a\n" + _chunk(b"IHDR", struct.pack(">IIBBBBB", w, h, 8, 3, 0, 0, 0))
            + _chunk(b"PLTE", plte) + _chunk(b"IDAT", zlib.compress(raw, 9)) + _chunk(b"IEND", b""))


def write_png(path: Path, pixels: Pixels, palette: Sequence[RGB] = PALETTE) -> int:
    """Write the PNG; returns its size in bytes."""
    data = png_bytes(pixels, palette)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(data)
    return len(data)


def read_png(data: bytes) -> tuple[Pixels, tuple[RGB, ...]]:
    """The pixels and palette of a PNG written by png_bytes (for tests; refuses anything else)."""
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise PlotError("not a PNG signature")
    pos, chunks = 8, []
    while pos < len(data):
        (n,) = struct.unpack(">I", data[pos:pos + 4])
        kind, body = data[pos + 4:pos + 8], data[pos + 8:pos + 8 + n]
        (crc,) = struct.unpack(">I", data[pos + 8 + n:pos + 12 + n])
        if zlib.crc32(kind + body) & 0xFFFFFFFF != crc:
            raise PlotError(f"chunk {kind!r}: CRC mismatch")
        chunks.append((kind, body))
        pos += 12 + n
    kinds = [k for k, _ in chunks]
    if kinds[0] != b"IHDR" or kinds[-1] != b"IEND" or b"PLTE" not in kinds or b"IDAT" not in kinds:
        raise PlotError(f"chunks {kinds}")
    w, h, depth, ctype, _, _, _ = struct.unpack(">IIBBBBB", chunks[0][1])
    if (depth, ctype) != (8, 3):
        raise PlotError(f"bit depth {depth}, colour type {ctype}: not an 8-bit palette image")
    plte = dict(chunks)[b"PLTE"]
    palette = tuple((plte[i], plte[i + 1], plte[i + 2]) for i in range(0, len(plte), 3))
    raw = zlib.decompress(b"".join(b for k, b in chunks if k == b"IDAT"))
    rows = np.frombuffer(raw, dtype=np.uint8).reshape(h, w + 1)
    if np.any(rows[:, 0] != 0):
        raise PlotError("a row filter other than 0")
    return rows[:, 1:].copy(), palette


# ------------------------------------------------------------------ the font
_GLYPHS: Final[dict[str, str]] = {
    " ": "..... ..... ..... ..... ..... ..... .....",
    "0": ".###. #...# #..## #.#.# ##..# #...# .###.",
    "1": "..#.. .##.. ..#.. ..#.. ..#.. ..#.. .###.",
    "2": ".###. #...# ....# ...#. ..#.. .#... #####",
    "3": "##### ...#. ..#.. ...#. ....# #...# .###.",
    "4": "...#. ..##. .#.#. #..#. ##### ...#. ...#.",
    "5": "##### #.... ####. ....# ....# #...# .###.",
    "6": "..##. .#... #.... ####. #...# #...# .###.",
    "7": "##### ....# ...#. ..#.. .#... .#... .#...",
    "8": ".###. #...# #...# .###. #...# #...# .###.",
    "9": ".###. #...# #...# .#### ....# ...#. .##..",
    "A": ".###. #...# #...# ##### #...# #...# #...#",
    "B": "####. #...# #...# ####. #...# #...# ####.",
    "C": ".###. #...# #.... #.... #.... #...# .###.",
    "D": "###.. #..#. #...# #...# #...# #..#. ###..",
    "E": "##### #.... #.... ####. #.... #.... #####",
    "F": "##### #.... #.... ####. #.... #.... #....",
    "G": ".###. #...# #.... #.### #...# #...# .####",
    "H": "#...# #...# #...# ##### #...# #...# #...#",
    "I": ".###. ..#.. ..#.. ..#.. ..#.. ..#.. .###.",
    "J": "..### ...#. ...#. ...#. ...#. #..#. .##..",
    "K": "#...# #..#. #.#.. ##... #.#.. #..#. #...#",
    "L": "#.... #.... #.... #.... #.... #.... #####",
    "M": "#...# ##.## #.#.# #.#.# #...# #...# #...#",
    "N": "#...# #...# ##..# #.#.# #..## #...# #...#",
    "O": ".###. #...# #...# #...# #...# #...# .###.",
    "P": "####. #...# #...# ####. #.... #.... #....",
    "Q": ".###. #...# #...# #...# #.#.# #..#. .##.#",
    "R": "####. #...# #...# ####. #.#.. #..#. #...#",
    "S": ".#### #.... #.... .###. ....# ....# ####.",
    "T": "##### ..#.. ..#.. ..#.. ..#.. ..#.. ..#..",
    "U": "#...# #...# #...# #...# #...# #...# .###.",
    "V": "#...# #...# #...# #...# #...# .#.#. ..#..",
    "W": "#...# #...# #...# #.#.# #.#.# #.#.# .#.#.",
    "X": "#...# #...# .#.#. ..#.. .#.#. #...# #...#",
    "Y": "#...# #...# .#.#. ..#.. ..#.. ..#.. ..#..",
    "Z": "##### ....# ...#. ..#.. .#... #.... #####",
    "a": "..... ..... .###. ....# .#### #...# .####",
    "b": "#.... #.... #.##. ##..# #...# #...# ####.",
    "c": "..... ..... .###. #.... #.... #...# .###.",
    "d": "....# ....# .##.# #..## #...# #...# .####",
    "e": "..... ..... .###. #...# ##### #.... .###.",
    "f": "..##. .#..# .#... ###.. .#... .#... .#...",
    "g": "..... .#### #...# #...# .#### ....# .###.",
    "h": "#.... #.... #.##. ##..# #...# #...# #...#",
    "i": "..#.. ..... .##.. ..#.. ..#.. ..#.. .###.",
    "j": "...#. ..... ..##. ...#. ...#. #..#. .##..",
    "k": "#.... #.... #..#. #.#.. ##... #.#.. #..#.",
    "l": ".##.. ..#.. ..#.. ..#.. ..#.. ..#.. .###.",
    "m": "..... ..... ##.#. #.#.# #.#.# #...# #...#",
    "n": "..... ..... #.##. ##..# #...# #...# #...#",
    "o": "..... ..... .###. #...# #...# #...# .###.",
    "p": "..... ..... ####. #...# ####. #.... #....",
    "q": "..... ..... .##.# #..## .#### ....# ....#",
    "r": "..... ..... #.##. ##..# #.... #.... #....",
    "s": "..... ..... .###. #.... .###. ....# ####.",
    "t": ".#... .#... ###.. .#... .#... .#..# ..##.",
    "u": "..... ..... #...# #...# #...# #..## .##.#",
    "v": "..... ..... #...# #...# #...# .#.#. ..#..",
    "w": "..... ..... #...# #...# #.#.# #.#.# .#.#.",
    "x": "..... ..... #...# .#.#. ..#.. .#.#. #...#",
    "y": "..... ..... #...# #...# .#### ....# .###.",
    "z": "..... ..... ##### ...#. ..#.. .#... #####",
    ".": "..... ..... ..... ..... ..... .##.. .##..",
    ",": "..... ..... ..... ..... .##.. ..#.. .#...",
    "-": "..... ..... ..... ##### ..... ..... .....",
    "+": "..... ..#.. ..#.. ##### ..#.. ..#.. .....",
    ":": "..... .##.. .##.. ..... .##.. .##.. .....",
    "(": "...#. ..#.. .#... .#... .#... ..#.. ...#.",
    ")": ".#... ..#.. ...#. ...#. ...#. ..#.. .#...",
    "/": "..... ....# ...#. ..#.. .#... #.... .....",
    "|": "..#.. ..#.. ..#.. ..#.. ..#.. ..#.. ..#..",
    "=": "..... ..... ##### ..... ##### ..... .....",
    "_": "..... ..... ..... ..... ..... ..... #####",
}
GLYPH_W: Final = 5
GLYPH_H: Final = 7
ADVANCE: Final = GLYPH_W + 1


def glyph(ch: str) -> npt.NDArray[np.bool_]:
    """The 7 x 5 bitmap of one character; a character outside the font is refused."""
    rows = _GLYPHS.get(ch)
    if rows is None:
        raise PlotError(f"character {ch!r} is not in the 5 x 7 font")
    return np.array([[c == "#" for c in r] for r in rows.split()], dtype=np.bool_)


def text_width(s: str, scale: int = 1) -> int:
    return (len(s) * ADVANCE - 1) * scale if s else 0


# ------------------------------------------------------------------ drawing
@dataclass
class Canvas:
    """Pixels of palette indices; (x, y) from the top left."""

    width: int
    height: int
    px: Pixels = field(init=False)

    def __post_init__(self) -> None:
        if self.width < 16 or self.height < 16:
            raise PlotError(f"canvas {self.width} x {self.height} is too small")
        self.px = np.full((self.height, self.width), WHITE, dtype=np.uint8)

    def dot(self, x: int, y: int, color: int, size: int = 1) -> None:
        h = size // 2
        x0, y0 = max(x - h, 0), max(y - h, 0)
        x1, y1 = min(x - h + size, self.width), min(y - h + size, self.height)
        if x0 < x1 and y0 < y1:
            self.px[y0:y1, x0:x1] = color

    def rect(self, x0: int, y0: int, x1: int, y1: int, color: int) -> None:
        """The outline of the rectangle with corners (x0, y0) and (x1, y1), inclusive."""
        self.segment(x0, y0, x1, y0, color)
        self.segment(x1, y0, x1, y1, color)
        self.segment(x1, y1, x0, y1, color)
        self.segment(x0, y1, x0, y0, color)

    def segment(self, x0: float, y0: float, x1: float, y1: float, color: int, size: int = 1,
                dash: int = 0, phase: float = 0.0) -> float:
        """A straight line; with dash > 0, on for `dash` pixels and off for as many, starting
        `phase` pixels into the pattern; returns the pattern's phase at the end."""
        n = int(max(abs(x1 - x0), abs(y1 - y0))) + 1
        step = math.hypot(x1 - x0, y1 - y0) / max(n - 1, 1)
        for i in range(n):
            t = i / max(n - 1, 1)
            if dash == 0 or int((phase + i * step) // dash) % 2 == 0:
                self.dot(round(x0 + t * (x1 - x0)), round(y0 + t * (y1 - y0)), color, size)
        return phase + (n - 1) * step

    def text(self, x: int, y: int, s: str, color: int, scale: int = 1, anchor: str = "left") -> None:
        """Text with its top at y; anchor left, centre or right at x."""
        w = text_width(s, scale)
        x0 = x if anchor == "left" else x - w // 2 if anchor == "centre" else x - w
        for i, ch in enumerate(s):
            g = glyph(ch)
            for r, c in zip(*np.nonzero(g)):
                self.dot(x0 + (i * ADVANCE + int(c)) * scale, y + int(r) * scale, color, scale)


def nice_step(span: float, target: int) -> float:
    """A tick step of 1, 2 or 5 x 10^k giving about `target` intervals over `span`."""
    if not (math.isfinite(span) and span > 0):
        raise PlotError(f"span {span!r} must be finite and above zero")
    raw = span / max(target, 1)
    mag = 10.0 ** math.floor(math.log10(raw))
    for m in (1, 2, 5, 10):
        if m * mag >= raw * (1 - 1e-9):
            return m * mag
    return 10 * mag


def ticks(lo: float, hi: float, step: float) -> list[float]:
    first = math.ceil(lo / step - 1e-9)
    out = []
    k = first
    while k * step <= hi + 1e-9 * step:
        out.append(round(k * step, 12))
        k += 1
    return out


def tick_label(v: float, step: float) -> str:
    digits = max(0, -math.floor(math.log10(step) + 1e-9))
    return f"{v:.{digits}f}"


@dataclass
class Chart:
    """A line chart: a plot area with axes, ticks, grid, tick labels, axis labels, a title and
    a legend; series drawn in data coordinates."""

    width: int
    height: int
    x: tuple[float, float]
    y: tuple[float, float]
    title: str = ""
    xlabel: str = ""
    ylabel: str = ""
    left: int = 56
    right: int = 16
    top: int = 40
    bottom: int = 44
    canvas: Canvas = field(init=False)
    legend: list[tuple[str, int, str]] = field(init=False, default_factory=list)

    def __post_init__(self) -> None:
        for name, (lo, hi) in (("x", self.x), ("y", self.y)):
            if not (math.isfinite(lo) and math.isfinite(hi) and lo < hi):
                raise PlotError(f"{name} range {lo!r}..{hi!r} must be finite and increasing")
        self.canvas = Canvas(self.width, self.height)
        self.x0, self.x1 = self.left, self.width - 1 - self.right
        self.y0, self.y1 = self.top, self.height - 1 - self.bottom
        if self.x1 - self.x0 < 32 or self.y1 - self.y0 < 32:
            raise PlotError("the plot area is too small")
        self._axes()

    def px(self, x: float, y: float) -> tuple[float, float]:
        (xa, xb), (ya, yb) = self.x, self.y
        return (float(self.x0 + (x - xa) / (xb - xa) * (self.x1 - self.x0)),
                float(self.y1 - (y - ya) / (yb - ya) * (self.y1 - self.y0)))

    def _axes(self) -> None:
        c = self.canvas
        xs = nice_step(self.x[1] - self.x[0], 6)
        ys = nice_step(self.y[1] - self.y[0], 5)
        for v in ticks(*self.x, xs):
            px, _ = self.px(v, self.y[0])
            c.segment(px, self.y0 + 1, px, self.y1 - 1, LIGHT)
            c.segment(px, self.y1, px, self.y1 + 4, BLACK)
            c.text(round(px), self.y1 + 8, tick_label(v, xs), BLACK, anchor="centre")
        for v in ticks(*self.y, ys):
            _, py = self.px(self.x[0], v)
            c.segment(self.x0 + 1, py, self.x1 - 1, py, LIGHT)
            c.segment(self.x0 - 4, py, self.x0, py, BLACK)
            c.text(self.x0 - 7, round(py) - GLYPH_H // 2, tick_label(v, ys), BLACK, anchor="right")
        c.rect(self.x0, self.y0, self.x1, self.y1, BLACK)
        if self.title:
            c.text(self.width // 2, 10, self.title, BLACK, anchor="centre")
        if self.xlabel:
            c.text((self.x0 + self.x1) // 2, self.y1 + 24, self.xlabel, BLACK, anchor="centre")
        if self.ylabel:
            c.text(self.x0 - 7, self.y0 - 14, self.ylabel, BLACK, anchor="right")

    def _inside(self, x: float, y: float) -> bool:
        return self.x0 <= x <= self.x1 and self.y0 <= y <= self.y1

    def line(self, xs: Sequence[float], ys: Sequence[float], color: int, label: str = "", size: int = 2,
             dash: int = 0) -> None:
        pts = _points(xs, ys)
        phase = 0.0
        for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
            (pa, qa), (pb, qb) = self.px(xa, ya), self.px(xb, yb)
            if self._inside(pa, qa) and self._inside(pb, qb):
                phase = self.canvas.segment(pa, qa, pb, qb, color, size, dash, phase)
        if label:
            self.legend.append((label, color, "dash" if dash else "line"))

    def marks(self, xs: Sequence[float], ys: Sequence[float], color: int, label: str = "", size: int = 7) -> None:
        """An open square mark at each point."""
        for x, y in _points(xs, ys):
            px, py = self.px(x, y)
            if self._inside(px, py):
                h = size // 2
                self.canvas.rect(round(px) - h, round(py) - h, round(px) + h, round(py) + h, color)
        if label:
            self.legend.append((label, color, "mark"))

    def finish(self) -> Pixels:
        """Draw the legend (top right of the plot area) and return the pixels."""
        c = self.canvas
        if self.legend:
            w = max(text_width(s) for s, _, _ in self.legend) + 34
            x = self.x1 - 8 - w
            y = self.y0 + 8
            c.px[y - 4:y + 12 * len(self.legend), x - 4:x + w + 4] = WHITE
            c.rect(x - 4, y - 4, x + w + 4, y + 12 * len(self.legend) - 1, GREY)
            for i, (s, color, kind) in enumerate(self.legend):
                yy = y + 12 * i + GLYPH_H // 2
                if kind == "mark":
                    c.rect(x + 10, yy - 3, x + 16, yy + 3, color)
                else:
                    c.segment(x, yy, x + 26, yy, color, 2, 5 if kind == "dash" else 0)
                c.text(x + 32, yy - GLYPH_H // 2, s, BLACK)
        return c.px


def _points(xs: Sequence[float], ys: Sequence[float]) -> list[tuple[float, float]]:
    if len(xs) != len(ys) or not xs:
        raise PlotError(f"{len(xs)} x values for {len(ys)} y values")
    pts = [(float(a), float(b)) for a, b in zip(xs, ys)]
    if not all(math.isfinite(a) and math.isfinite(b) for a, b in pts):
        raise PlotError("a value of the series is not finite")
    return pts
