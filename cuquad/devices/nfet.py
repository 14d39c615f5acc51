"""The project's drawing of a one-finger `nfet_01v8_lvt` with its substrate tap.

Local frame: the channel width W runs along x, the length L along y; the gate (poly over
diffusion) is [0, W] x [0, L]. Drain diffusion above the gate, source below, a p+ tap strip
below the source. Poly runs out to the right to a contacted pad. Each terminal ends on met1;
source and drain also on met2 (via1 rows), ready for routing.
"""

from __future__ import annotations

from dataclasses import dataclass

from cuquad import pdk
from cuquad.devices.geom import Placer, Rect


@dataclass(frozen=True)
class NfetPorts:
    drain_m2: Rect
    source_m2: Rect
    gate_m1: Rect
    tap_m1: Rect
    bbox: Rect  # outline of all drawn shapes (global frame)


# Fixed offsets of the drawing (um); each line names the rules it satisfies.
SD_EXT = 0.29  # diffusion past the gate: licon.11 (0.055) + licon 0.17 + licon.5c (0.06) > poly.7
CUT_IN = 0.06  # licon edge to the diffusion edge (licon.5c) and to the gate (>= licon.11)
END_IN = 0.06  # first licon to the diffusion end (>= licon.5a 0.04)
GATE_PAD_X = 0.22  # poly pad starts this far right of the diffusion (licon on poly to diff >= 0.19 with the cut at +0.30)
TAP_GAP = 0.42  # diffusion to tap: keeps lvtn (0.18 past diffusion) 0.235 from the tap
TAP_H = 0.41  # tap strip height: licon 0.17 + 2 x 0.12 (licon.7)
M1_SD_H = 0.29  # met1 over a source/drain cut row: mcon enclosure 0.03 / via1 enclosure 0.07


def draw(p: Placer, w: float, l: float) -> NfetPorts:
    """Draw the transistor with placer `p`; return its terminal shapes in the global frame."""
    if l < 0.15 or w < 0.42:
        raise ValueError(f"nfet W={w} L={l} is below the device minimum")
    g = pdk
    # diffusion, gate, implants
    diff = p.rect(g.DIFF, (0, -SD_EXT, w, l + SD_EXT))
    pad_h = max(l, g.LICON_W + 2 * g.LICON_POLY_ENC2)
    pad_y0 = pdk.snap(l / 2 - pad_h / 2)
    p.rect(g.POLY, (-g.POLY_ENDCAP, 0, w + GATE_PAD_X, l))
    cx0 = pdk.snap(w + GATE_PAD_X + g.LICON_POLY_ENC2)
    pad = (w + GATE_PAD_X, pad_y0, pdk.snap(cx0 + g.LICON_W + g.LICON_POLY_ENC2), pdk.snap(pad_y0 + pad_h))
    p.rect(g.POLY, pad)
    cy0 = pdk.snap(l / 2 - g.LICON_W / 2)
    gate_cut = (cx0, cy0, pdk.snap(cx0 + g.LICON_W), pdk.snap(cy0 + g.LICON_W))
    p.rect(g.LICON, gate_cut)
    p.rect(g.NPC, (gate_cut[0] - g.NPC_ENC_LICON, gate_cut[1] - g.NPC_ENC_LICON,
                   gate_cut[2] + g.NPC_ENC_LICON, gate_cut[3] + g.NPC_ENC_LICON))
    p.rect(g.LI, (gate_cut[0] - g.LI_ENC_LICON2, gate_cut[1], gate_cut[2] + g.LI_ENC_LICON2, gate_cut[3]))
    p.rect(g.MCON, gate_cut)
    gate_m1 = p.rect(g.MET1, (gate_cut[0] - 0.06, gate_cut[1] - 0.12, gate_cut[2] + 0.06, gate_cut[3] + 0.12))
    sdm = p.rect(g.NSDM, (-g.SDM_ENC_DIFF, -SD_EXT - g.SDM_ENC_DIFF, w + g.SDM_ENC_DIFF, l + SD_EXT + g.SDM_ENC_DIFF))
    p.rect(g.LVTN, (-g.LVTN_ENC_GATE, -SD_EXT - g.LVTN_ENC_GATE, w + g.LVTN_ENC_GATE, l + SD_EXT + g.LVTN_ENC_GATE))

    def cut_strip(y0: float, x0: float, x1: float, with_via: bool) -> Rect:
        """licon row at y0 (bottom), li over it, mcon row, met1 strip (and via1 + met2)."""
        # licons start 0.14 in from the strip ends, so li (from the ends) encloses them by
        # 0.08 along the row (li.5); mcons stay on li (ct.4)
        p.row(g.LICON, x0 + END_IN + g.LI_ENC_LICON2, x1 - END_IN - g.LI_ENC_LICON2, y0, g.LICON_W, g.LICON_S)
        ends = (pdk.snap(x0 + END_IN), pdk.snap(x1 - END_IN))
        p.rect(g.LI, (ends[0], y0, ends[1], pdk.snap(y0 + g.LICON_W)))
        p.row(g.MCON, ends[0] + 0.06, ends[1] - 0.06, y0, g.MCON_W, g.MCON_S)
        m1 = (ends[0], pdk.snap(y0 - 0.03), ends[1], pdk.snap(y0 - 0.03 + M1_SD_H))
        out = p.rect(g.MET1, m1)
        if with_via:
            vy = pdk.snap(m1[1] + (M1_SD_H - g.VIA1_W) / 2)
            p.row(g.VIA1, m1[0] + g.MET1_ENC_VIA1_2, m1[2] - g.MET1_ENC_VIA1_2, vy, g.VIA1_W, g.VIA1_S)
            out = p.rect(g.MET2, m1)
        return out

    source = cut_strip(pdk.snap(-SD_EXT + CUT_IN), 0, w, True)
    drain = cut_strip(pdk.snap(l + SD_EXT - CUT_IN - g.LICON_W), 0, w, True)
    # substrate tap below the source
    ty1 = pdk.snap(-SD_EXT - TAP_GAP)
    ty0 = pdk.snap(ty1 - TAP_H)
    tap = p.rect(g.TAP, (0, ty0, w, ty1))
    p.rect(g.PSDM, (-g.SDM_ENC_DIFF, ty0 - g.SDM_ENC_DIFF, w + g.SDM_ENC_DIFF, ty1 + g.SDM_ENC_DIFF))
    tap_m1 = cut_strip(pdk.snap(ty0 + (TAP_H - g.LICON_W) / 2), 0, w, False)
    shapes = [diff, sdm, tap, gate_m1, pad, source, drain]
    glob = [s if s is not pad else p.tf(pad) for s in shapes]
    box = (min(s[0] for s in glob), min(s[1] for s in glob), max(s[2] for s in glob), max(s[3] for s in glob))
    return NfetPorts(drain_m2=drain, source_m2=source, gate_m1=gate_m1, tap_m1=tap_m1, bbox=box)
