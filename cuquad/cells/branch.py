"""The switched-capacitor branch: netlist, layout and LEF from one BranchVariant.

Floor plan (all drawn here, no kit cell):
- A common-centroid array of MIM units (sides P and N interleaved, see
  BranchVariant.side_of) inside `dummy_ring` rings of dummy units. Units sit on a pitch of
  (W + GAP_X, L + GAP_Y).
- Bottom (switched) plates: P units tab up, N units tab down into the horizontal channels,
  where via2 rows land on met2 tracks; the SWP tracks run left to a met2 bus, the SWN
  tracks right to a mirror bus. Both buses run down to the drains of the switches.
- Top (free) plates: met4 over each capm; P units tab left, N units tab right onto met4
  tracks in the vertical channels; FRP tracks run down to a met4 bus under the array, FRN
  tracks up to a bus over it.
- Dummies: each ties its top plate to its bottom plate (via3 outside the capm), and met3
  straps join the ring; a met3 drop at the centre takes the ring to the switches' taps (VSS).
- Switches under the array, mirror images about the centre line, gate pads facing each
  other: PHI (met1) joins the gates, VCM (met2) the sources, VSS (met1) the taps.
- Outline: the drawn shapes grown on every side by a halo (cuquad.cells.view.abut_halo, half
  the largest spacing rule across cells among the layers drawn: capm.2b, 1.2 um, so 0.6 um),
  drawn on prBoundary and given as the LEF SIZE. Two copies abutted at their outlines in any
  orientation the LEF's SYMMETRY allows keep every spacing rule and share no net but the
  substrate (checked by `python -m cuquad.signoff abut`).
"""

from __future__ import annotations

import gdstk

from cuquad import lef, pdk
from cuquad.cells.branch_netlist import PORTS, netlist
from cuquad.cells.view import CellView, Halo, Pin, abut_halo
from cuquad.devices import mim, nfet
from cuquad.devices.geom import Placer, Rect, rect, pin as draw_pin, label
from cuquad.variant import BranchVariant

GAP_X = 2.0  # capm to capm across a vertical channel: two met4 tracks, 0.4 to the plates, 0.3 apart
GAP_Y = 1.8  # capm to capm across a horizontal channel: tab reach 0.425 + 1.34 (Magic capm.11) + margin
TRACK4_W = 0.45  # met4 top-plate track width
TRACK4_IN = 0.4  # met4 track to a met4 top plate: plates are over 3 um wide (met4.5b, 0.4)
BUS_W = 0.5  # bus widths (met2 SW buses, met4 FR buses)
BUS_GAP = 1.0  # array edge to a bus
SW_BUS_OUT = 1.5  # SW bus inner edge left/right of the outermost capm
CENTRE_GAP = 2.0  # between the two switches' gate pads
SW_DROP = 2.0  # FRP bus to the top of the switches


def _unit_side(v: BranchVariant, gi: int, gj: int) -> str:
    d = v.dummy_ring
    r, c = gj - d, gi - d
    if 0 <= r < v.rows and 0 <= c < v.cols:
        return v.side_of(r, c)
    return "D"


def layout(v: BranchVariant) -> tuple[gdstk.Library, list[Pin], tuple[float, float], Halo]:
    lib = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = lib.new_cell(v.name)
    d = v.dummy_ring
    ct, rt = v.cols + 2 * d, v.rows + 2 * d
    w, l = v.unit_w, v.unit_l
    px, py = pdk.snap(w + GAP_X), pdk.snap(l + GAP_Y)
    u = mim.UnitGeom(w, l)
    x0, y0 = 0.0, 0.0  # capm corner of grid unit (0, 0); the cell is shifted at the end
    ux = [pdk.snap(x0 + i * px) for i in range(ct)]
    uy = [pdk.snap(y0 + j * py) for j in range(rt)]
    x_right = pdk.snap(ux[-1] + w)  # right edge of the outermost capm
    y_top = pdk.snap(uy[-1] + l)

    # ---------------------------------------------------------------- units
    p_tracks: dict[int, list[Rect]] = {}  # grid row -> via2 rows of its P up-tabs
    n_tracks: dict[int, list[Rect]] = {}
    frp_cols: dict[int, list[float]] = {}  # grid col -> y of P top tabs
    frn_cols: dict[int, list[float]] = {}
    for gj in range(rt):
        for gi in range(ct):
            side = _unit_side(v, gi, gj)
            pl = Placer(cell, ux[gi], uy[gj])
            mim.draw_unit(pl, u, {"P": "left", "N": "right"}.get(side, "full"))
            if side == "P":
                p_tracks.setdefault(gj, []).append(mim.bottom_tab(pl, u, up=True))
                mim.top_tab(pl, u, left=True, reach=TRACK4_IN + TRACK4_W)
                frp_cols.setdefault(gi, []).append(uy[gj])
            elif side == "N":
                n_tracks.setdefault(gj, []).append(mim.bottom_tab(pl, u, up=False))
                mim.top_tab(pl, u, left=False, reach=TRACK4_IN + TRACK4_W)
                frn_cols.setdefault(gi, []).append(uy[gj])
            else:
                if gj < d:
                    out = "down"
                elif gj >= rt - d:
                    out = "up"
                elif gi < d:
                    out = "left"
                else:
                    out = "right"
                mim.dummy_short(pl, u, out)
    # dummy straps (met3) joining neighbouring dummies across the channels
    e = pdk.MET3_ENC_CAPM
    for gj in range(rt):
        for gi in range(ct):
            if _unit_side(v, gi, gj) != "D":
                continue
            if gi + 1 < ct and _unit_side(v, gi + 1, gj) == "D" and (gj < d or gj >= rt - d):
                cy = uy[gj] + l / 2
                rect(cell, pdk.MET3, (pdk.snap(ux[gi] + w + e), pdk.snap(cy - 1), pdk.snap(ux[gi + 1] - e), pdk.snap(cy + 1)))
            if gj + 1 < rt and _unit_side(v, gi, gj + 1) == "D" and (gi < d or gi >= ct - d):
                cx = ux[gi] + w / 2
                rect(cell, pdk.MET3, (pdk.snap(cx - 1), pdk.snap(uy[gj] + l + e), pdk.snap(cx + 1), pdk.snap(uy[gj + 1] - e)))

    # ---------------------------------------------------------------- bottom-plate tracks and buses (met2)
    swp_bus_x = (pdk.snap(x0 - SW_BUS_OUT - BUS_W), pdk.snap(x0 - SW_BUS_OUT))
    swn_bus_x = (pdk.snap(x_right + SW_BUS_OUT), pdk.snap(x_right + SW_BUS_OUT + BUS_W))
    ty_up, ty_dn = u.track_up(), u.track_down()
    swp_top = swn_top = -1e9
    for gj, vias in p_tracks.items():
        ya, yb = pdk.snap(uy[gj] + ty_up[0]), pdk.snap(uy[gj] + ty_up[1])
        xe = max(r[2] for r in vias) + pdk.MET2_ENC_VIA2_2
        rect(cell, pdk.MET2, (swp_bus_x[0], ya, pdk.snap(xe), yb))
        swp_top = max(swp_top, yb)
    for gj, vias in n_tracks.items():
        ya, yb = pdk.snap(uy[gj] + ty_dn[0]), pdk.snap(uy[gj] + ty_dn[1])
        xs = min(r[0] for r in vias) - pdk.MET2_ENC_VIA2_2
        rect(cell, pdk.MET2, (pdk.snap(xs), ya, swn_bus_x[1], yb))
        swn_top = max(swn_top, yb)

    # ---------------------------------------------------------------- top-plate tracks and buses (met4)
    frp_bus_y = (pdk.snap(y0 - BUS_GAP - BUS_W), pdk.snap(y0 - BUS_GAP))
    frn_bus_y = (pdk.snap(y_top + BUS_GAP), pdk.snap(y_top + BUS_GAP + BUS_W))
    frp_x: list[float] = []
    frn_x: list[float] = []
    for gi, ys in frp_cols.items():
        xa = pdk.snap(ux[gi] - TRACK4_IN - TRACK4_W)
        top = pdk.snap(max(ys) + l / 2 + mim.TOP_TAB_HALF)
        rect(cell, pdk.MET4, (xa, frp_bus_y[0], pdk.snap(xa + TRACK4_W), top))
        frp_x += [xa, pdk.snap(xa + TRACK4_W)]
    for gi, ys in frn_cols.items():
        xa = pdk.snap(ux[gi] + w + TRACK4_IN)
        bot = pdk.snap(min(ys) + l / 2 - mim.TOP_TAB_HALF)
        rect(cell, pdk.MET4, (xa, bot, pdk.snap(xa + TRACK4_W), frn_bus_y[1]))
        frn_x += [xa, pdk.snap(xa + TRACK4_W)]
    frp_bus = rect(cell, pdk.MET4, (min(frp_x), frp_bus_y[0], max(frp_x), frp_bus_y[1]))
    frn_bus = rect(cell, pdk.MET4, (min(frn_x), frn_bus_y[0], max(frn_x), frn_bus_y[1]))

    # ---------------------------------------------------------------- switches
    cx = pdk.snap(ux[ct // 2] - GAP_X / 2)  # centre line of the array (a vertical channel)
    pad_end = pdk.snap(v.sw_w + nfet.GATE_PAD_X + pdk.LICON_POLY_ENC2 * 2 + pdk.LICON_W)
    sw_top_local = pdk.snap(v.sw_l + nfet.SD_EXT + pdk.LVTN_ENC_GATE)
    oy = pdk.snap(frp_bus_y[0] - SW_DROP - sw_top_local)
    sp = nfet.draw(Placer(cell, pdk.snap(cx - CENTRE_GAP / 2 - pad_end), oy), v.sw_w, v.sw_l)
    sn = nfet.draw(Placer(cell, pdk.snap(cx + CENTRE_GAP / 2 + pad_end), oy, mirror_x=True), v.sw_w, v.sw_l)
    # drains out to the SW buses, buses down to the drains
    rect(cell, pdk.MET2, (swp_bus_x[0], sp.drain_m2[1], sp.drain_m2[2], sp.drain_m2[3]))
    rect(cell, pdk.MET2, (sn.drain_m2[0], sn.drain_m2[1], swn_bus_x[1], sn.drain_m2[3]))
    swp_bus = rect(cell, pdk.MET2, (swp_bus_x[0], sp.drain_m2[1], swp_bus_x[1], swp_top))
    swn_bus = rect(cell, pdk.MET2, (swn_bus_x[0], sn.drain_m2[1], swn_bus_x[1], swn_top))
    # sources joined (VCM, met2), gates joined (PHI, met1), taps joined (VSS, met1)
    vcm = rect(cell, pdk.MET2, (sp.source_m2[0], sp.source_m2[1], sn.source_m2[2], sp.source_m2[3]))
    phi = rect(cell, pdk.MET1, (sp.gate_m1[0], sp.gate_m1[1], sn.gate_m1[2], sp.gate_m1[3]))
    vss = rect(cell, pdk.MET1, (sp.tap_m1[0], sp.tap_m1[1], sn.tap_m1[2], sp.tap_m1[3]))
    # the dummy ring down to the taps: a met3 drop in the centre channel, via2 + via1 to met1
    drop_x = (pdk.snap(cx - GAP_X / 2 + e), pdk.snap(cx + GAP_X / 2 - e))
    rect(cell, pdk.MET3, (drop_x[0], pdk.snap(vss[1] - 0.1), drop_x[1], pdk.snap(uy[0] + l / 2)))
    sx = (pdk.snap(cx - 0.5), pdk.snap(cx + 0.5))
    rect(cell, pdk.MET2, (sx[0], vss[1], sx[1], vss[3]))
    vy = pdk.snap((vss[1] + vss[3]) / 2 - pdk.VIA2_W / 2)
    Placer(cell, 0, 0).row(pdk.VIA2, sx[0] + pdk.MET2_ENC_VIA2_2, sx[1] - pdk.MET2_ENC_VIA2_2, vy, pdk.VIA2_W, pdk.VIA2_S)
    vy1 = pdk.snap((vss[1] + vss[3]) / 2 - pdk.VIA1_W / 2)
    Placer(cell, 0, 0).row(pdk.VIA1, sx[0] + pdk.MET1_ENC_VIA1_2, sx[1] - pdk.MET1_ENC_VIA1_2, vy1, pdk.VIA1_W, pdk.VIA1_S)

    # ---------------------------------------------------------------- pins
    def seg_x(r: Rect, xa: float, xb: float) -> Rect:
        return (pdk.snap(xa), r[1], pdk.snap(xb), r[3])

    def seg_y(r: Rect, ya: float, yb: float) -> Rect:
        return (r[0], pdk.snap(ya), r[2], pdk.snap(yb))

    pins = [
        Pin("SWP", pdk.MET2_PIN, seg_y(swp_bus, swp_bus[1], swp_bus[1] + 1.0)),
        Pin("SWN", pdk.MET2_PIN, seg_y(swn_bus, swn_bus[1], swn_bus[1] + 1.0)),
        Pin("FRP", pdk.MET4_PIN, seg_x(frp_bus, cx - 1.0, cx + 1.0)),
        Pin("FRN", pdk.MET4_PIN, seg_x(frn_bus, cx - 1.0, cx + 1.0)),
        Pin("VCM", pdk.MET2_PIN, seg_x(vcm, sp.source_m2[2] - 1.0, sp.source_m2[2])),
        Pin("PHI", pdk.MET1_PIN, seg_x(phi, cx - 0.5, cx + 0.5)),
        Pin("VSS", pdk.MET1_PIN, seg_x(vss, sp.tap_m1[0], sp.tap_m1[0] + 1.0), use="GROUND"),
    ]
    assert tuple(sorted(p.name for p in pins)) == tuple(sorted(PORTS))
    # the outline: the drawn shapes grown by the halo on every side, with its corner at (0, 0)
    bb = cell.bounding_box()
    if bb is None:
        raise ValueError(f"{v.name}: the layout is empty")
    halo = abut_halo((poly.layer, poly.datatype) for poly in cell.polygons)
    (bx0, by0), (bx1, by1) = bb
    dx, dy = pdk.snap(halo.width - bx0), pdk.snap(halo.width - by0)
    for poly in cell.polygons:
        poly.translate(dx, dy)
    shifted = []
    label_layer = {pdk.MET1_PIN: pdk.MET1_LABEL, pdk.MET2_PIN: pdk.MET2_LABEL,
                   pdk.MET3_PIN: pdk.MET3_LABEL, pdk.MET4_PIN: pdk.MET4_LABEL}
    for p in pins:
        r = (pdk.snap(p.rect[0] + dx), pdk.snap(p.rect[1] + dy), pdk.snap(p.rect[2] + dx), pdk.snap(p.rect[3] + dy))
        draw_pin(cell, p.layer, label_layer[p.layer], p.name, r)
        shifted.append(Pin(p.name, p.layer, r, p.direction, p.use))
    # substrate: a pin shape over the P switch's tap, named VSS, so the extracted
    # substrate node is VSS and not a floating VSUBS
    t = sp.tap_m1
    sub = (pdk.snap(t[0] + dx), pdk.snap(t[1] + dy), pdk.snap(t[2] + dx), pdk.snap(t[3] + dy))
    rect(cell, pdk.SUB_PIN, sub)
    label(cell, pdk.SUB_LABEL, "VSS", (sub[0] + sub[2]) / 2, (sub[1] + sub[3]) / 2)
    size = (pdk.snap(bx1 - bx0 + 2 * halo.width), pdk.snap(by1 - by0 + 2 * halo.width))
    rect(cell, pdk.BOUNDARY, (0.0, 0.0, size[0], size[1]))  # prBoundary: the outline in the GDS
    return lib, shifted, size, halo


def branch(v: BranchVariant) -> CellView:
    """Netlist, layout and LEF of the branch, made together from one variant."""
    pdk.kit_dir(v.kit)  # a missing PDK_ROOT or kit fails here, before anything is written
    lib, pins, size, halo = layout(v)
    lef_pins = [lef.LefPin(p.name, p.direction, p.use, lef.LEF_LAYER[p.layer], p.rect) for p in pins]
    return CellView(name=v.name, ports=PORTS, netlist=netlist(v), library=lib,
                    lef=lef.write(v.name, size, lef_pins), pins=tuple(pins), size=size, halo=halo)
