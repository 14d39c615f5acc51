"""The project's drawing of one `cap_mim_m3_1` unit and its plate connections.

Local frame: the capm (top plate) is [0, W] x [0, L]; the met3 bottom plate encloses it by
0.14 (capm.3). The top plate is reached through via3 to met4 (see draw_unit).
Connections leave a unit only through tabs: a met3 tab with a via2 row (bottom plate, up or
down into a horizontal channel), a met4 tab (top plate, left or right into a vertical
channel), or, for a dummy, a via3 row outside the capm that ties the top plate to the bottom
plate.
"""

from __future__ import annotations

from dataclasses import dataclass

from cuquad import pdk
from cuquad.devices.geom import Placer, Rect

VIA2_CAPM_S = 0.16  # via2 to capm: capm.8 asks 0.14 (Magic checks it as 0.1 from the via2 contact grown by 0.04); 0.02 of margin
TAB_HALF = 1.0  # half width of a bottom-plate tab along the unit edge
TOP_TAB_HALF = 0.5  # half height of a top-plate tab
VIA3_MAX = 4  # via3 per row and per column on a dummy's top plate


@dataclass(frozen=True)
class UnitGeom:
    w: float
    l: float

    @property
    def bot(self) -> Rect:
        e = pdk.MET3_ENC_CAPM
        return (-e, -e, pdk.snap(self.w + e), pdk.snap(self.l + e))

    # the met2 track under a bottom-plate tab, in the unit's frame
    def track_up(self) -> tuple[float, float]:
        y0 = pdk.snap(self.l + VIA2_CAPM_S - pdk.MET2_ENC_VIA2)
        return y0, pdk.snap(y0 + pdk.VIA2_W + 2 * pdk.MET2_ENC_VIA2)

    def track_down(self) -> tuple[float, float]:
        y1 = pdk.snap(-VIA2_CAPM_S + pdk.MET2_ENC_VIA2)
        return pdk.snap(y1 - pdk.VIA2_W - 2 * pdk.MET2_ENC_VIA2), y1

    def tab_reach(self) -> float:
        """How far a bottom-plate tab's met3 reaches past the capm edge."""
        return pdk.snap(VIA2_CAPM_S + pdk.VIA2_W + pdk.MET3_ENC_VIA2)


def draw_unit(p: Placer, u: UnitGeom, top: str) -> Rect:
    """capm, met3 bottom plate, via3 and met4 on the top plate; returns the capm rect.

    top = "left" or "right": an active unit, whose top plate is reached by a 2 x 2 via3
    cluster at that edge under a met4 pad that the top-plate tab continues. Magic's
    extraction counts met4 over met3 as coupling between the plates even where the capm lies
    between them, so the met4 over the capm is kept to that pad (a full met4 plate added
    about 5 fF a unit, a strip across the unit 1.6 fF).
    top = "full": a dummy, with a via3 grid and a full met4 plate."""
    cap = p.rect(pdk.CAPM, (0, 0, u.w, u.l))
    p.rect(pdk.MET3, u.bot)
    e = pdk.CAPM_ENC_VIA3
    if top == "full":
        _grid(p, pdk.VIA3, (e, e, pdk.snap(u.w - e), pdk.snap(u.l - e)), pdk.VIA3_W, pdk.VIA3_S, VIA3_MAX)
        p.rect(pdk.MET4, (0, 0, u.w, u.l))
        return cap
    if top not in ("left", "right"):
        raise ValueError(f"top: {top!r} is not 'left', 'right' or 'full'")
    span = pdk.snap(2 * pdk.VIA3_W + pdk.VIA3_S)  # 2 x 2 cluster side
    cy0 = pdk.snap(u.l / 2 - span / 2)
    x0 = e if top == "left" else pdk.snap(u.w - e - span)
    _grid(p, pdk.VIA3, (x0, cy0, pdk.snap(x0 + span), pdk.snap(cy0 + span)), pdk.VIA3_W, pdk.VIA3_S, 2)
    m4 = pdk.MET4_ENC_VIA3
    pad_y = (pdk.snap(min(cy0 - m4, u.l / 2 - TOP_TAB_HALF)), pdk.snap(max(cy0 + span + m4, u.l / 2 + TOP_TAB_HALF)))
    if top == "left":
        p.rect(pdk.MET4, (0, pad_y[0], pdk.snap(x0 + span + m4), pad_y[1]))
    else:
        p.rect(pdk.MET4, (pdk.snap(x0 - m4), pad_y[0], u.w, pad_y[1]))
    return cap


def _grid(p: Placer, layer: pdk.Layer, r: Rect, size: float, space: float, n_max: int) -> None:
    """A centred grid of cuts in r with at most n_max a side, spread over the whole area."""
    x0, y0, x1, y1 = r

    def positions(a: float, b: float) -> list[float]:
        n = min(n_max, int((b - a + space) // (size + space)))
        if n < 1:
            raise ValueError(f"no cut fits in {b - a:.3f} um on layer {layer}")
        if n == 1:
            return [pdk.snap((a + b - size) / 2)]
        step = (b - a - size) / (n - 1)
        return [pdk.snap(a + i * step) for i in range(n)]

    for y in positions(y0, y1):
        for x in positions(x0, x1):
            p.rect(layer, (x, y, pdk.snap(x + size), pdk.snap(y + size)))


def bottom_tab(p: Placer, u: UnitGeom, up: bool) -> Rect:
    """met3 tab with a via2 row from the bottom plate into the channel above (up) or
    below; returns the via2 row's extent (global) for the met2 track to cover."""
    cx = u.w / 2
    xa, xb = pdk.snap(cx - TAB_HALF), pdk.snap(cx + TAB_HALF)
    if up:
        vy0 = pdk.snap(u.l + VIA2_CAPM_S)
        p.rect(pdk.MET3, (xa, pdk.snap(u.l), xb, pdk.snap(vy0 + pdk.VIA2_W + pdk.MET3_ENC_VIA2)))
    else:
        vy0 = pdk.snap(-VIA2_CAPM_S - pdk.VIA2_W)
        p.rect(pdk.MET3, (xa, pdk.snap(vy0 - pdk.MET3_ENC_VIA2), xb, 0.0))
    vias = p.row(pdk.VIA2, xa + pdk.MET3_ENC_VIA2, xb - pdk.MET3_ENC_VIA2, vy0, pdk.VIA2_W, pdk.VIA2_S)
    return (min(v[0] for v in vias), min(v[1] for v in vias), max(v[2] for v in vias), max(v[3] for v in vias))


def top_tab(p: Placer, u: UnitGeom, left: bool, reach: float) -> Rect:
    """met4 tab from the top plate sideways, `reach` um past the capm edge."""
    cy = u.l / 2
    ya, yb = pdk.snap(cy - TOP_TAB_HALF), pdk.snap(cy + TOP_TAB_HALF)
    if left:
        return p.rect(pdk.MET4, (pdk.snap(-reach), ya, 0.0, yb))
    return p.rect(pdk.MET4, (u.w, ya, pdk.snap(u.w + reach), yb))


def dummy_short(p: Placer, u: UnitGeom, side: str) -> None:
    """Tie a dummy's top plate to its bottom plate: a via3 row outside the capm on `side`
    ('left', 'right', 'down', 'up'), with met3 and met4 grown over it."""
    s = pdk.CAPM_VIA3_S
    v = pdk.VIA3_W
    m3 = pdk.MET3_ENC_VIA3_2
    m4 = pdk.MET4_ENC_VIA3
    if side in ("left", "right"):
        span = (0.5, pdk.snap(u.l - 0.5))
        if side == "left":
            vx0 = pdk.snap(-s - v)
            p.rect(pdk.MET3, (pdk.snap(vx0 - m3), -pdk.MET3_ENC_CAPM, 0.0, pdk.snap(u.l + pdk.MET3_ENC_CAPM)))
            p.rect(pdk.MET4, (pdk.snap(vx0 - m4 - 0.005), 0.0, 0.0, u.l))
        else:
            vx0 = pdk.snap(u.w + s)
            p.rect(pdk.MET3, (u.w, -pdk.MET3_ENC_CAPM, pdk.snap(vx0 + v + m3), pdk.snap(u.l + pdk.MET3_ENC_CAPM)))
            p.rect(pdk.MET4, (u.w, 0.0, pdk.snap(vx0 + v + m4 + 0.005), u.l))
        y = span[0]
        while y + v <= span[1] + 1e-9:
            p.rect(pdk.VIA3, (vx0, pdk.snap(y), pdk.snap(vx0 + v), pdk.snap(y + v)))
            y += 1.0
    else:
        span = (0.5, pdk.snap(u.w - 0.5))
        if side == "down":
            vy0 = pdk.snap(-s - v)
            p.rect(pdk.MET3, (-pdk.MET3_ENC_CAPM, pdk.snap(vy0 - m3), pdk.snap(u.w + pdk.MET3_ENC_CAPM), 0.0))
            p.rect(pdk.MET4, (0.0, pdk.snap(vy0 - m4 - 0.005), u.w, 0.0))
        else:
            vy0 = pdk.snap(u.l + s)
            p.rect(pdk.MET3, (-pdk.MET3_ENC_CAPM, u.l, pdk.snap(u.w + pdk.MET3_ENC_CAPM), pdk.snap(vy0 + v + m3)))
            p.rect(pdk.MET4, (0.0, u.l, u.w, pdk.snap(vy0 + v + m4 + 0.005)))
        x = span[0]
        while x + v <= span[1] + 1e-9:
            p.rect(pdk.VIA3, (pdk.snap(x), vy0, pdk.snap(x + v), pdk.snap(vy0 + v)))
            x += 1.0
