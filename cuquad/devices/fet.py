"""The project's drawing of a multi-finger `nfet_01v8_lvt` or `pfet_01v8_lvt` with its body tap,
and the netlist entry of the same device, made together from one `FetSpec` by `fet()`.

Local frame (the cell's frame): the diffusion row runs along x, each finger's channel width
along y; the diffusion is [0, X] x [0, finger_w]. From left to right: diffusion strips and
gates alternate, strip 0, gate 0, strip 1, ..., gate N-1, strip N, where the N gates are
`dummies` dummy gates, then the device's fingers (m units x fingers per unit), then `dummies`
dummy gates. The device's strips alternate S D S D ... from its first strip (so an even finger
count has S at both ends); dummy strips outside them are the body net B.

Above the diffusion: a poly bar joins the device's gates (one row of poly licons, li over
them); the li runs on to the right, past the last source/drain metal, to the gate pad G
(two mcons, met1). With `gate_sides="both"` a second contacted poly bar (licons and li) joins
the gates below the diffusion too: the two bars are one net through the gates' poly, the G pad
sits on the upper one. Source and drain strips each carry a licon column, an li strip and an
mcon column to a met1 strip (with `sd_metal="met2"` also a via1 column and a met2 strip); the
drain strips run up to the D bar above everything, the source strips down to the S bar below
the lower poly bar, each bar one shape on `sd_metal`. Below the S bar runs the body tap along
the whole row (p+ in psdm for the nfet; n+ in nsdm for the pfet), with its licon row, li, mcon
row and the met1 bar B.

Dummies: a dummy gate's poly runs down to a licon on the lower licon row; that licon's li,
the li strips of the dummy diffusion strips and the tap's li are one li shape per end (no
metal), so each dummy has its gate and its outer diffusion on the body net B, and its inner
diffusion on the device's end strip (S, or D at the right end for an odd finger count). The
netlist entry writes each dummy as its own instance `<name>_DL<i>` / `<name>_DR<i>`
(drain, gate, source, body = its right strip, B, its left strip, B), one finger wide.

Implants: nsdm (nfet) or psdm (pfet) over the channel diffusion, lvtn over it, the tap's
psdm (nfet) or nsdm (pfet); the pfet's n-well encloses the p+ diffusion and the n+ tap by the
rules difftap.8 and difftap.10. Every offset below names the rule it keeps (values in
cuquad.pdk).

Netlist entry and netgen: the device is one line, `W` the unit width and `m=N mult=N` its unit
count (`pdk.multiplied`); a unit split into fingers adds `nf=F` (F fingers of W/F: the model's
BSIM4 `nf`). Magic extracts every gate over the diffusion as its own device of width
finger_w. The kit's netgen setup (sky130A_setup.tcl, section MOS transistors) makes S and D
permutable, merges parallel devices with `l critical` and `w add`, compares W and L within 1 %
and deletes `mult` and `nf` (with as, ad, ps, pd, sa, sb, sd, nrd, nrs) before comparing: the
layout's parallel fingers sum to W x m, which is what the entry says, with or without `nf`
(tests/test_fet.py runs LVS of each split group against both forms of its line).
Dummies are devices too: their lines sit beside the device's in the same entry.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Final, Literal

import gdstk

from cuquad import pdk
from cuquad.devices.geom import Rect, centred_cuts_nm, label, nm, pin, rect
from cuquad.variant import FetGroup

Kind = Literal["n", "p"]
MODELS: Final[dict[str, str]] = {"n": pdk.NFET_LVT, "p": pdk.PFET_LVT}
W_MIN: Final[dict[str, float]] = {"n": pdk.NFET_W_MIN, "p": pdk.PFET_W_MIN}
TERMINALS: Final[tuple[str, ...]] = ("D", "G", "S", "B")

# Fixed offsets of the drawing (um); each line names the rules it keeps.
CUT_DIFF_Y: Final = 0.06  # strip licons to the diffusion's long edges (licon.5c, > licon.5a)
LI_PAST_DIFF: Final = 0.02  # strip li past the diffusion: licons start 0.06 in, li encloses 0.08 (li.5)
M1_ENC_MCON_X: Final = 0.03  # m1.4 across an mcon column
M1_ENC_MCON_Y: Final = 0.06  # m1.5 along it
POLY_BAR_H: Final = pdk.snap(pdk.LICON_W + 2 * pdk.LICON_POLY_ENC2)  # licon.8a above and below the row
PAD_MCONS: Final = 2  # mcons of the gate pad: met1 of 0.59 x 0.29 keeps m1.6 (0.083 um^2)
BAR_H: Final = 0.29  # S and D bars: the height of met1 over an mcon row (m1.5)
TAP_H: Final = pdk.snap(pdk.LICON_W + 2 * pdk.LICON_TAP_ENC)  # licon.7 on both long sides


def _units(x: float) -> int:
    return int(round(x / pdk.GRID))


@dataclass(frozen=True)
class FetSpec:
    """One drawn FET: `kind` "n" (nfet_01v8_lvt) or "p" (pfet_01v8_lvt); `w` the unit width of
    the netlist and `l` its length (um); `m` units in parallel; `finger_w` the drawn finger
    width (None: one finger per unit, `w`; `w` must be a whole multiple of it); `dummies`
    dummy gates at each end (0, 1 or 2); gate poly bars on `gate_sides` "one" (above) or
    "both"; source and drain strapped on `sd_metal` "met1" or "met2"."""

    kind: str
    w: float
    l: float
    m: int = 1
    finger_w: float | None = None
    dummies: int = 0
    gate_sides: str = "one"
    sd_metal: str = "met1"

    def __post_init__(self) -> None:
        check(self)

    @property
    def fw(self) -> float:
        return self.w if self.finger_w is None else self.finger_w

    @property
    def fingers_per_unit(self) -> int:
        return _units(self.w) // _units(self.fw)

    @property
    def fingers(self) -> int:
        """The device's drawn fingers (dummies not counted)."""
        return self.m * self.fingers_per_unit

    @property
    def model(self) -> str:
        return MODELS[self.kind]


def check(s: FetSpec) -> None:
    """Refuse a spec that cannot be drawn or is outside the project's range, with the reason."""
    if s.kind not in MODELS:
        raise ValueError(f"kind: {s.kind!r} is not 'n' or 'p'")
    for name in ("w", "l") + (("finger_w",) if s.finger_w is not None else ()):
        v = getattr(s, name)
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
            raise ValueError(f"{name}: {v!r} is not a positive length in um")
        if not pdk.on_grid(v):
            raise ValueError(f"{name}: {v} um is off the {pdk.GRID} um grid")
    if s.l < pdk.OTA_L_MIN:
        raise ValueError(f"l: {s.l} um is below the OTA's shortest channel {pdk.OTA_L_MIN} um")
    wmin = W_MIN[s.kind]
    if s.w < wmin:
        raise ValueError(f"w: {s.w} um is below the {MODELS[s.kind]} minimum {wmin} um")
    if s.finger_w is not None:
        if s.finger_w < wmin:
            raise ValueError(f"finger_w: {s.finger_w} um is below the {MODELS[s.kind]} minimum {wmin} um")
        if _units(s.w) % _units(s.finger_w) != 0:
            raise ValueError(f"w: {s.w} um is not a whole multiple of finger_w {s.finger_w} um")
    if isinstance(s.m, bool) or not isinstance(s.m, int) or s.m < 1:
        raise ValueError(f"m: {s.m!r} must be a whole count of 1 or more")
    if isinstance(s.dummies, bool) or not isinstance(s.dummies, int) or s.dummies not in (0, 1, 2):
        raise ValueError(f"dummies: {s.dummies!r} must be 0, 1 or 2 per end")
    if s.gate_sides not in ("one", "both"):
        raise ValueError(f"gate_sides: {s.gate_sides!r} is not 'one' or 'both'")
    if s.sd_metal not in ("met1", "met2"):
        raise ValueError(f"sd_metal: {s.sd_metal!r} is not 'met1' or 'met2'")


@dataclass(frozen=True)
class Terminal:
    layer: pdk.Layer
    rect: Rect


@dataclass(frozen=True)
class Fet:
    """A drawn FET: its cell, the terminal shape of each net (D, G, S, B) in the cell's frame,
    the netlist entry (instance lines) and the numbers both were made from."""

    spec: FetSpec
    name: str
    cell: gdstk.Cell
    terminals: dict[str, Terminal]
    entry: str
    gates: tuple[Rect, ...]  # the device's gate areas (poly over diffusion), dummies left out
    dummy_gates: tuple[Rect, ...]
    diff: Rect
    tap: Rect
    nwell: Rect | None
    bbox: Rect

    def subckt(self, cell_name: str | None = None) -> str:
        """The entry inside `.subckt <cell> D G S B` (the cell's name by default)."""
        c = cell_name or self.cell.name
        return f".subckt {c} {' '.join(TERMINALS)}\n{self.entry}\n.ends {c}\n"


def _num(x: float) -> str:
    return f"{round(x, 6):g}"


def entry(s: FetSpec, name: str = "XM1", nets: tuple[str, str, str, str] = ("D", "G", "S", "B")) -> str:
    """The netlist entry of the device of `s` with instance name `name` and nets (d, g, s, b):
    the device's line and one line per dummy (see the module's text)."""
    check(s)
    d, g, src, b = nets
    nf = f" nf={s.fingers_per_unit}" if s.fingers_per_unit > 1 else ""
    lines = [f"{name} {d} {g} {src} {b} {s.model} W={_num(s.w)} L={_num(s.l)}{nf} {pdk.multiplied(s.m)}"]
    strip_net = _strip_nets(s, {"D": d, "S": src, "B": b})
    nd, n = s.dummies, s.fingers
    for i in range(nd):  # left dummies: gate i between strips i and i + 1
        lines.append(f"{name}_DL{i + 1} {strip_net[i + 1]} {b} {strip_net[i]} {b} {s.model} "
                     f"W={_num(s.fw)} L={_num(s.l)} {pdk.multiplied(1)}")
    for i in range(nd):  # right dummies: gate nd + n + i between strips nd + n + i and + 1
        k = nd + n + i
        lines.append(f"{name}_DR{i + 1} {strip_net[k + 1]} {b} {strip_net[k]} {b} {s.model} "
                     f"W={_num(s.fw)} L={_num(s.l)} {pdk.multiplied(1)}")
    return "\n".join(lines)


def _strip_nets(s: FetSpec, net: dict[str, str]) -> list[str]:
    """The net of each diffusion strip, left to right."""
    nd, n = s.dummies, s.fingers
    out = []
    for j in range(n + 2 * nd + 1):
        k = j - nd
        out.append(net["B"] if k < 0 or k > n else (net["S"] if k % 2 == 0 else net["D"]))
    return out


def _cuts(lo: float, hi: float, size: float, space: float) -> list[float]:
    """Start coordinates of as many cuts of `size` with `space` between them as fit in
    [lo, hi], the row centred with its offset rounded down to the grid (never past hi)."""
    starts = centred_cuts_nm(nm(lo), nm(hi), nm(size), nm(space))
    if not starts:
        raise ValueError(f"no {size} um cut fits in {hi - lo:.3f} um")
    return [x / 1000 for x in starts]


def fet(spec: FetSpec, name: str = "XM1", cell_name: str | None = None,
        nets: tuple[str, str, str, str] = ("D", "G", "S", "B"), *,
        licon_gate_s: float | None = None) -> Fet:
    """Draw `spec` into a new gdstk cell (`cell_name`, by default `fet_<kind>_w.._l.._m..`) and
    write its netlist entry (instance `name` on `nets`); both from the same spec.

    `licon_gate_s` is for tests only: the spacing of the strip licons to the gates (default
    licon.11, 0.055 um); a smaller value draws the same device with every finger pitch
    shortened by twice the difference, which breaks licon.11."""
    check(spec)
    g = pdk
    s = spec
    kind, fw, L = s.kind, s.fw, s.l
    gls = g.LICON_GATE_S if licon_gate_s is None else licon_gate_s
    if not g.on_grid(gls) or gls <= 0:
        raise ValueError(f"licon_gate_s: {gls} um is not a positive length on the grid")
    if fw < 2 * CUT_DIFF_Y + g.LICON_W:
        raise ValueError(f"finger width {fw} um: no diffusion licon fits")
    cname = cell_name or f"fet_{kind}_w{_num(s.w)}_l{_num(L)}_m{s.m}".replace(".", "p")
    cell = gdstk.Cell(cname)
    nd, n = s.dummies, s.fingers
    ngate = n + 2 * nd
    s_in = g.snap(g.LICON_W + 2 * gls)  # inner strip: licon.11 on both sides of its licon
    s_end = g.snap(max(g.DIFF_EXT, gls + g.LICON_W + g.LICON_DIFF_ENC))  # poly.7; licon.11 + licon.5a
    pitch = g.snap(L + s_in)
    gx0 = [g.snap(s_end + i * pitch) for i in range(ngate)]  # gate left edges
    diff_x1 = g.snap(gx0[-1] + L + s_end)
    # strip centre lines (licon column left edges)
    strip_cx = [g.snap(gx0[0] - gls - g.LICON_W)] + [g.snap(x + L + gls) for x in gx0]
    nets_of = _strip_nets(s, {"D": "D", "S": "S", "B": "B"})
    pdiff_rule = g.LICON_POLY_PDIFF_S if kind == "p" else g.LICON_POLY_DIFF_S
    # poly bar above the diffusion: poly.8 end-cap, licon.14 (licon.9 for p+) to its licons
    pb0 = g.snap(max(g.POLY_ENDCAP, pdiff_rule - g.LICON_POLY_ENC2, g.POLY_DIFF_S))
    top_lic = (g.snap(fw + pb0 + g.LICON_POLY_ENC2), g.snap(fw + pb0 + g.LICON_POLY_ENC2 + g.LICON_W))
    bot_lic = (g.snap(-pb0 - g.LICON_POLY_ENC2 - g.LICON_W), g.snap(-pb0 - g.LICON_POLY_ENC2))
    poly_bot = g.snap(-pb0 - POLY_BAR_H)

    rect(cell, g.DIFF, (0, 0, diff_x1, fw))
    real = range(nd, nd + n)
    gates = tuple((gx0[i], 0.0, g.snap(gx0[i] + L), fw) for i in real)
    dummy_idx = [i for i in range(ngate) if i not in real]
    dummy_gates = tuple((gx0[i], 0.0, g.snap(gx0[i] + L), fw) for i in dummy_idx)
    bar_x = (gx0[nd], g.snap(gx0[nd + n - 1] + L))
    both = s.gate_sides == "both"
    for i in real:
        y0 = poly_bot if both else g.snap(-g.POLY_ENDCAP)
        rect(cell, g.POLY, (gx0[i], y0, g.snap(gx0[i] + L), g.snap(fw + pb0)))
    for i in dummy_idx:  # down to its licon on the lower row; up only by the end-cap
        rect(cell, g.POLY, (gx0[i], poly_bot, g.snap(gx0[i] + L), g.snap(fw + g.POLY_ENDCAP)))
    # upper gate bar: poly, licon row, li running on to the pad
    rect(cell, g.POLY, (bar_x[0], g.snap(fw + pb0), bar_x[1], g.snap(fw + pb0 + POLY_BAR_H)))
    xs = _cuts(g.snap(bar_x[0] + g.LICON_POLY_ENC), g.snap(bar_x[1] - g.LICON_POLY_ENC), g.LICON_W, g.LICON_S)
    for x in xs:
        rect(cell, g.LICON, (x, top_lic[0], g.snap(x + g.LICON_W), top_lic[1]))
    top_li_x0 = g.snap(xs[0] - g.LI_ENC_LICON2)
    npc_top = (g.snap(xs[0] - g.NPC_ENC_LICON), g.snap(top_lic[0] - g.NPC_ENC_LICON),
               g.snap(xs[-1] + g.LICON_W + g.NPC_ENC_LICON), g.snap(top_lic[1] + g.NPC_ENC_LICON))
    rect(cell, g.NPC, npc_top)
    # lower licon row: the lower gate bar's licons and every dummy gate's licon
    low_x: list[float] = []
    if both:
        rect(cell, g.POLY, (bar_x[0], poly_bot, bar_x[1], g.snap(-pb0)))
        bx = _cuts(g.snap(bar_x[0] + g.LICON_POLY_ENC), g.snap(bar_x[1] - g.LICON_POLY_ENC), g.LICON_W, g.LICON_S)
        low_x += bx
        for x in bx:
            rect(cell, g.LICON, (x, bot_lic[0], g.snap(x + g.LICON_W), bot_lic[1]))
        rect(cell, g.LI, (g.snap(bx[0] - g.LI_ENC_LICON2), bot_lic[0],
                          g.snap(bx[-1] + g.LICON_W + g.LI_ENC_LICON2), bot_lic[1]))
    dummy_lic: dict[int, float] = {}
    for i in dummy_idx:
        x = g.snap(gx0[i] + (L - g.LICON_W) / 2)
        x = g.snap(math.floor(round(x / g.GRID, 6)) * g.GRID)
        dummy_lic[i] = x
        low_x.append(x)
        rect(cell, g.LICON, (x, bot_lic[0], g.snap(x + g.LICON_W), bot_lic[1]))
    if low_x:
        rect(cell, g.NPC, (g.snap(min(low_x) - g.NPC_ENC_LICON), g.snap(bot_lic[0] - g.NPC_ENC_LICON),
                           g.snap(max(low_x) + g.LICON_W + g.NPC_ENC_LICON), g.snap(bot_lic[1] + g.NPC_ENC_LICON)))

    # source / drain / dummy strips: licon column, li, (mcon, met1, via1, met2)
    met2 = s.sd_metal == "met2"
    m1w = g.snap(max(g.LICON_W + 2 * M1_ENC_MCON_X, g.VIA1_W + 2 * g.MET1_ENC_VIA1) if met2
                 else g.LICON_W + 2 * M1_ENC_MCON_X)
    li_y = (g.snap(-LI_PAST_DIFF), g.snap(fw + LI_PAST_DIFF))
    lic_y = _cuts(CUT_DIFF_Y, g.snap(fw - CUT_DIFF_Y), g.LICON_W, g.LICON_S)
    mc_y = _cuts(g.snap(li_y[0] + M1_ENC_MCON_Y), g.snap(li_y[1] - M1_ENC_MCON_Y), g.MCON_W, g.MCON_S)
    via_y = _cuts(g.snap(li_y[0] + g.MET1_ENC_VIA1_2), g.snap(li_y[1] - g.MET1_ENC_VIA1_2), g.VIA1_W, g.VIA1_S) \
        if met2 else []
    sd_layer = g.MET2 if met2 else g.MET1
    strip_metal: dict[int, Rect] = {}
    for j, cx in enumerate(strip_cx):
        for y in lic_y:
            rect(cell, g.LICON, (cx, y, g.snap(cx + g.LICON_W), g.snap(y + g.LICON_W)))
        rect(cell, g.LI, (cx, li_y[0], g.snap(cx + g.LICON_W), li_y[1]))
        if nets_of[j] == "B":
            continue
        for y in mc_y:
            rect(cell, g.MCON, (cx, y, g.snap(cx + g.MCON_W), g.snap(y + g.MCON_W)))
        mx0 = g.snap(cx + g.LICON_W / 2 - m1w / 2)
        mx0 = g.snap(math.floor(round(mx0 / g.GRID, 6)) * g.GRID)
        m1 = rect(cell, g.MET1, (mx0, li_y[0], g.snap(mx0 + m1w), li_y[1]))
        if met2:
            vx = g.snap(mx0 + g.MET1_ENC_VIA1)
            for y in via_y:
                rect(cell, g.VIA1, (vx, y, g.snap(vx + g.VIA1_W), g.snap(y + g.VIA1_W)))
            rect(cell, g.MET2, m1)
        strip_metal[j] = m1

    # gate pad G at the right end of the upper li, clear of the last source/drain metal
    last_metal = max(r[2] for r in strip_metal.values())
    pad_x0 = g.snap(last_metal + (g.MET2_S if met2 else g.MET1_S))
    mc_x0 = g.snap(pad_x0 + M1_ENC_MCON_X)
    pad_mc = [g.snap(mc_x0 + k * (g.MCON_W + g.MCON_S)) for k in range(PAD_MCONS)]
    pad_x1 = g.snap(pad_mc[-1] + g.MCON_W + M1_ENC_MCON_X)
    rect(cell, g.LI, (top_li_x0, top_lic[0], g.snap(pad_mc[-1] + g.MCON_W), top_lic[1]))
    for x in pad_mc:
        rect(cell, g.MCON, (x, top_lic[0], g.snap(x + g.MCON_W), top_lic[1]))
    gate_pad = rect(cell, g.MET1, (pad_x0, g.snap(top_lic[0] - M1_ENC_MCON_Y), pad_x1,
                                   g.snap(top_lic[1] + M1_ENC_MCON_Y)))
    # D bar above the pad (m1.2 from it), S bar over the lower licon row
    d_y0 = g.snap(gate_pad[3] + g.MET1_S)
    s_y1 = g.snap(min(bot_lic[1] + M1_ENC_MCON_Y, li_y[0] - (g.MET2_S if met2 else g.MET1_S)))  # m1.2 / m2.2 to the D strips
    bars: dict[str, Rect] = {}
    for net, (y0, y1) in (("D", (d_y0, g.snap(d_y0 + BAR_H))), ("S", (g.snap(s_y1 - BAR_H), s_y1))):
        js = [j for j in strip_metal if nets_of[j] == net]
        if not js:
            raise ValueError(f"no {net} strip drawn")  # cannot happen: every device has both
        for j in js:
            r = strip_metal[j]
            rect(cell, sd_layer, (r[0], min(y0, r[1]), r[2], max(y1, r[3])))
        bars[net] = rect(cell, sd_layer, (strip_metal[js[0]][0], y0, strip_metal[js[-1]][2], y1))

    # body tap along the row, below the S bar and the lower licon row
    # the nfet's p+ tap is p+ diffusion to the poly licons (licon.9), the pfet's n+ tap not (licon.14)
    tap_lic_rule = g.LICON_POLY_PDIFF_S if kind == "n" else g.LICON_POLY_DIFF_S
    tap_y1 = g.snap(min(bot_lic[0] - tap_lic_rule,
                        poly_bot - max(g.POLY_DIFF_S, g.POLY_TAP_S),  # poly.4 / poly.5
                        -g.LVTN_ENC_GATE - g.LVTN_DIFF_S,  # lvtn.3b
                        -g.DIFF_TAP_S,  # difftap.3
                        # m1.2 from the S bar to B's met1 (0.06 below the tap's top edge)
                        bars["S"][1] - g.MET1_S + (g.LICON_TAP_ENC - M1_ENC_MCON_Y)))
    tap_y0 = g.snap(tap_y1 - TAP_H)
    tap = rect(cell, g.TAP, (0, tap_y0, diff_x1, tap_y1))
    tl = (g.snap(tap_y0 + g.LICON_TAP_ENC), g.snap(tap_y1 - g.LICON_TAP_ENC))
    for x in _cuts(g.LICON_TAP_ENC, g.snap(diff_x1 - g.LICON_TAP_ENC), g.LICON_W, g.LICON_S):
        rect(cell, g.LICON, (x, tl[0], g.snap(x + g.LICON_W), tl[1]))
    tap_li = rect(cell, g.LI, (g.snap(g.LICON_TAP_ENC - g.LI_ENC_LICON2), tl[0],
                               g.snap(diff_x1 - g.LICON_TAP_ENC + g.LI_ENC_LICON2), tl[1]))
    tmc = _cuts(g.snap(tap_li[0] + M1_ENC_MCON_X), g.snap(tap_li[2] - M1_ENC_MCON_X), g.MCON_W, g.MCON_S)
    for x in tmc:
        rect(cell, g.MCON, (x, tl[0], g.snap(x + g.MCON_W), tl[1]))
    body = rect(cell, g.MET1, (g.snap(tmc[0] - M1_ENC_MCON_X), g.snap(tl[0] - M1_ENC_MCON_Y),
                               g.snap(tmc[-1] + g.MCON_W + M1_ENC_MCON_X), g.snap(tl[1] + M1_ENC_MCON_Y)))
    # dummies: one li shape per end from the lower licon row (gates) and the dummy strips to the tap's li
    for group in (dummy_idx[:nd], dummy_idx[nd:]):
        if not group:
            continue
        strips = sorted({j for i in group for j in (i, i + 1) if nets_of[j] == "B"})
        x0 = min([strip_cx[j] for j in strips] + [g.snap(dummy_lic[i] - g.LI_ENC_LICON2) for i in group])
        x1 = max([g.snap(strip_cx[j] + g.LICON_W) for j in strips]
                 + [g.snap(dummy_lic[i] + g.LICON_W + g.LI_ENC_LICON2) for i in group])
        rect(cell, g.LI, (x0, tap_li[1], x1, bot_lic[1]))
        for j in strips:
            rect(cell, g.LI, (strip_cx[j], bot_lic[1], g.snap(strip_cx[j] + g.LICON_W), li_y[1]))

    # implants, threshold adjust, n-well
    chan_sdm, tap_sdm = (g.NSDM, g.PSDM) if kind == "n" else (g.PSDM, g.NSDM)
    e = g.SDM_ENC_DIFF
    rect(cell, chan_sdm, (-e, -e, g.snap(diff_x1 + e), g.snap(fw + e)))
    rect(cell, tap_sdm, (-e, g.snap(tap_y0 - e), g.snap(diff_x1 + e), g.snap(tap_y1 + e)))
    v = g.LVTN_ENC_GATE
    rect(cell, g.LVTN, (-v, -v, g.snap(diff_x1 + v), g.snap(fw + v)))
    nwell: Rect | None = None
    if kind == "p":
        a, b = g.NWELL_ENC_PDIFF, g.NWELL_ENC_NTAP
        nwell = rect(cell, g.NWELL, (-max(a, b), g.snap(tap_y0 - b), g.snap(diff_x1 + max(a, b)), g.snap(fw + a)))

    terminals = {"D": Terminal(sd_layer, bars["D"]), "G": Terminal(g.MET1, gate_pad),
                 "S": Terminal(sd_layer, bars["S"]), "B": Terminal(g.MET1, body)}
    bb = cell.bounding_box()
    assert bb is not None
    (bx0, by0), (bx1, by1) = bb
    return Fet(spec=s, name=name, cell=cell, terminals=terminals, entry=entry(s, name, nets),
               gates=gates, dummy_gates=dummy_gates, diff=(0.0, 0.0, diff_x1, fw), tap=tap,
               nwell=nwell, bbox=(g.snap(bx0), g.snap(by0), g.snap(bx1), g.snap(by1)))


PIN_LAYERS: Final[dict[pdk.Layer, tuple[pdk.Layer, pdk.Layer]]] = {
    pdk.MET1: (pdk.MET1_PIN, pdk.MET1_LABEL), pdk.MET2: (pdk.MET2_PIN, pdk.MET2_LABEL)}


def add_pins(f: Fet) -> None:
    """Pins and labels on the terminal shapes D, G, S, B (for a test layout); for the nfet also
    the substrate pin named B over the tap, so the extracted substrate node is B."""
    for net in TERMINALS:
        t = f.terminals[net]
        pl, ll = PIN_LAYERS[t.layer]
        pin(f.cell, pl, ll, net, t.rect)
    if f.spec.kind == "n":
        b = f.terminals["B"].rect
        rect(f.cell, pdk.SUB_PIN, b)
        label(f.cell, pdk.SUB_LABEL, "B", (b[0] + b[2]) / 2, (b[1] + b[3]) / 2)


# ------------------------------------------------------------------ a device of the OTA's variant
def spec_of(group: FetGroup, device: str, finger_w: float | None = None, dummies: int = 0,
            gate_sides: str = "one", sd_metal: str = "met1") -> FetSpec:
    """The FetSpec of one device of an OTA device group (cuquad.variant.FetGroup): the
    entry's kind, unit W and L and the device's count, which the OTA's netlist writes too
    (cuquad.cells.ota), with the drawing's own choices (fingers, dummies, gate bars, S/D metal)
    given here. Without dummies and finger split, `entry` writes the netlist's own line
    (tests/test_fet.py compares them device by device)."""
    return FetSpec(group.kind, float(group.w), float(group.l), group.count(device), finger_w=finger_w,
                   dummies=dummies, gate_sides=gate_sides, sd_metal=sd_metal)
