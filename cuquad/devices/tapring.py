"""A tap ring (guard ring) around a rectangular region.

The region is the rectangle that holds the guarded devices' diffusion and tap; what the region
holds is drawn by the caller. The ring is, from the region outwards:

- its tap, a closed band `width` wide (at least 0.41: a licon of 0.17 and the tap's enclosure
  0.12 of licon.7 on both sides), whose inner edge keeps diff/tap.3 (0.27, diffusion or tap to
  tap) from the region; drawn as four abutting rectangles, the top and bottom ones holding the
  corners, so the ring is closed;
- licon rows on every side (every tap contacted, Magic's licon.16), 0.12 inside the tap's
  edges (licon.7), licon.2 apart, also where the side bands meet at the corners;
- li over the tap band (li.5 enclosure 0.12 >= 0.08);
- mcon rows and a met1 band on the sides named in `straps` ("n", "s", "e", "w"): met1 is the
  tap band less 0.06 on both edges (m1.5 0.06 around the mcon rows), so its inner edge lies 0.33
  from the region, past m1.3ab's 0.28 next to wide met1 of the region;
- the implant: psdm (kind "p") or nsdm (kind "n") from the region grown by 0.125 (where the
  region's own implant, enclosing its diffusion by nsd.5a/psd.5a, ends: the two abut or merge)
  to the tap's outer edge grown by 0.125;
- for kind "n", an n-well over the ring and the whole region, enclosing the n+ tap by 0.18
  (diff/tap.10); it is wider than nwell.1 by construction. Devices of the region are then in
  that well (p devices). A well in the shape of a ring is not built.

Lengths are integer nanometres inside; a region or width off the 5 nm grid, a region narrower
than 0.15 (difftap.1) on a side, a width below 0.41, an unknown kind or strap side raise
ValueError when the `TapRing` is made, before anything is drawn.
"""

from __future__ import annotations

from dataclasses import dataclass

import gdstk

from cuquad import pdk
from cuquad.devices.geom import Rect, centred_cuts_nm, nm, rect

RING_W_MIN: float = pdk.snap(pdk.LICON_W + 2 * pdk.LICON_TAP_ENC)  # 0.41: licon.1 + 2 x licon.7
REGION_MIN: float = max(pdk.DIFF_W, pdk.SDM_S - 2 * pdk.SDM_ENC_DIFF)  # difftap.1; nsd.2/psd.1 across the hole
RING_REGION_S: float = pdk.DIFF_TAP_S  # difftap.3: the region's diffusion or tap to the ring's tap
MET1_INSET: float = pdk.MET1_ENC_MCON2  # met1 band: tap band less m1.5 on both edges
CUT_INSET: float = pdk.LICON_TAP_ENC  # licon and mcon rows: licon.7 inside the band's edges
SIDES = "nsew"

NmRect = tuple[int, int, int, int]


def _um(r: NmRect) -> Rect:
    return (r[0] / 1000, r[1] / 1000, r[2] / 1000, r[3] / 1000)


def _grow(r: NmRect, d: int) -> NmRect:
    return (r[0] - d, r[1] - d, r[2] + d, r[3] + d)


@dataclass(frozen=True)
class TapRing:
    """A tap ring around `region` (x0, y0, x1, y1 in um); kind "p" (p+ tap and psdm in the
    substrate) or "n" (n+ tap and nsdm in an n-well the ring draws); its tap band `width` um;
    met1 with mcon rows on the sides `straps` (letters of "nsew"). `gap_less` (tests only) draws
    the ring that much closer to the region than difftap.3."""

    region: Rect
    kind: str = "p"
    width: float = RING_W_MIN
    straps: str = SIDES
    gap_less: float = 0.0

    def __post_init__(self) -> None:
        if self.kind not in ("p", "n"):
            raise ValueError(f"tap ring: kind {self.kind!r} is not 'p' (p+ in the substrate) or "
                             f"'n' (n+ in an n-well)")
        if not self.straps or any(s not in SIDES for s in self.straps) or len(set(self.straps)) != len(self.straps):
            raise ValueError(f"tap ring: straps {self.straps!r} must name sides among 'n', 's', 'e', 'w', "
                             f"each once, at least one")
        if len(self.region) != 4:
            raise ValueError(f"tap ring: region {self.region!r} is not (x0, y0, x1, y1)")
        for v in (*self.region, self.width, self.gap_less):
            if not pdk.on_grid(v):
                raise ValueError(f"tap ring: {v} is off the {pdk.GRID} um grid")
        x0, y0, x1, y1 = (nm(v) for v in self.region)
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"tap ring: region {self.region} is empty or its corners are out of order")
        if min(x1 - x0, y1 - y0) < nm(REGION_MIN):
            raise ValueError(f"tap ring: region {self.region} is narrower than {REGION_MIN} um "
                             f"(difftap.1; nsd.2/psd.1 across the implant's hole)")
        if nm(self.width) < nm(RING_W_MIN):
            raise ValueError(f"tap ring: width {self.width} is below {RING_W_MIN} um "
                             f"(licon.1 + 2 x licon.7)")
        if nm(self.gap_less) < 0 or nm(self.gap_less) >= nm(RING_REGION_S):
            raise ValueError(f"tap ring: gap_less {self.gap_less} must lie in [0, {RING_REGION_S})")

    # ------------------------------------------------------------------ geometry (nm)
    def region_nm(self) -> NmRect:
        x0, y0, x1, y1 = (nm(v) for v in self.region)
        return (x0, y0, x1, y1)

    def inner_nm(self) -> NmRect:
        """The tap's inner edge."""
        return _grow(self.region_nm(), nm(RING_REGION_S) - nm(self.gap_less))

    def outer_nm(self) -> NmRect:
        """The tap's outer edge."""
        return _grow(self.inner_nm(), nm(self.width))

    def outline_nm(self) -> NmRect:
        """The outer edge of everything the ring draws: its well (n) or its implant (p)."""
        enc = nm(pdk.NWELL_ENC_NTAP) if self.kind == "n" else nm(pdk.SDM_ENC_DIFF)
        return _grow(self.outer_nm(), enc)

    def bands(self, inset: int = 0) -> dict[str, NmRect]:
        """The ring's four bands, each `inset` nm in from both of the tap's edges; n and s hold
        the corners, e and w run between them."""
        ix0, iy0, ix1, iy1 = _grow(self.inner_nm(), inset)
        ox0, oy0, ox1, oy1 = _grow(self.outer_nm(), -inset)
        return {"s": (ox0, oy0, ox1, iy0), "n": (ox0, iy1, ox1, oy1),
                "w": (ox0, iy0, ix0, iy1), "e": (ix1, iy0, ox1, iy1)}

    def cuts(self, side: str, size_um: float, space_um: float) -> list[NmRect]:
        """A grid of cuts in band `side`: CUT_INSET inside the band's edges; in the e and w bands
        kept `space` from the cuts of the n and s bands (which lie CUT_INSET inside the tap's
        inner edge)."""
        size, space, ins = nm(size_um), nm(space_um), nm(CUT_INSET)
        b = self.bands()[side]
        if side in ("n", "s"):
            xs = centred_cuts_nm(b[0] + ins, b[2] - ins, size, space)
            ys = centred_cuts_nm(b[1] + ins, b[3] - ins, size, space)
        else:
            xs = centred_cuts_nm(b[0] + ins, b[2] - ins, size, space)
            ys = centred_cuts_nm(b[1] + space - ins, b[3] - space + ins, size, space)
        return [(x, y, x + size, y + size) for y in ys for x in xs]


@dataclass(frozen=True)
class TapRingShapes:
    """What `draw` drew: the met1 bands (one per strapped side), the outline (the well's outer
    edge for kind n, the implant's for kind p), the tap's inner and outer edges, the well (kind
    n) and the count of licon and mcon cuts per side."""

    met1: tuple[Rect, ...]
    outline: Rect
    tap_inner: Rect
    tap_outer: Rect
    well: Rect | None
    licons: dict[str, int]
    mcons: dict[str, int]


def draw(cell: gdstk.Cell, ring: TapRing) -> TapRingShapes:
    """Draw `ring` into `cell`."""
    for b in ring.bands().values():
        rect(cell, pdk.TAP, _um(b))
        rect(cell, pdk.LI, _um(b))
    licons: dict[str, int] = {}
    mcons: dict[str, int] = {}
    for side in SIDES:
        cs = ring.cuts(side, pdk.LICON_W, pdk.LICON_S)
        licons[side] = len(cs)
        for c in cs:
            rect(cell, pdk.LICON, _um(c))
    met1: list[Rect] = []
    m1_bands = ring.bands(nm(MET1_INSET))
    for side in ring.straps:
        cs = ring.cuts(side, pdk.MCON_W, pdk.MCON_S)
        mcons[side] = len(cs)
        for c in cs:
            rect(cell, pdk.MCON, _um(c))
        b = m1_bands[side]
        if side in ("e", "w"):  # run over the corners too, where the n and s bands would be
            b = (b[0], b[1] - nm(ring.width) + 2 * nm(MET1_INSET), b[2], b[3] + nm(ring.width) - 2 * nm(MET1_INSET))
        met1.append(rect(cell, pdk.MET1, _um(b)))
    implant = pdk.PSDM if ring.kind == "p" else pdk.NSDM
    enc = nm(pdk.SDM_ENC_DIFF)
    hole = _grow(ring.region_nm(), enc)
    out = _grow(ring.outer_nm(), enc)
    for b in ({"s": (out[0], out[1], out[2], hole[1]), "n": (out[0], hole[3], out[2], out[3]),
               "w": (out[0], hole[1], hole[0], hole[3]), "e": (hole[2], hole[1], out[2], hole[3])}).values():
        rect(cell, implant, _um(b))
    well: Rect | None = None
    if ring.kind == "n":
        well = rect(cell, pdk.NWELL, _um(ring.outline_nm()))
    return TapRingShapes(met1=tuple(met1), outline=_um(ring.outline_nm()), tap_inner=_um(ring.inner_nm()),
                         tap_outer=_um(ring.outer_nm()), well=well, licons=licons, mcons=mcons)


def tap_ring(cell: gdstk.Cell, region: Rect, kind: str = "p", width: float = RING_W_MIN,
             straps: str = SIDES) -> TapRingShapes:
    """`draw(cell, TapRing(region, kind, width, straps))`: checks, then draws."""
    return draw(cell, TapRing(region=region, kind=kind, width=width, straps=straps))
