"""The tap ring (cuquad.devices.tapring): refusals before drawing; the ring's geometry against
rule values written here (difftap.3 0.27 ring to region, licon.7 0.12 tap around licon, licon.2
0.17, ct.2 0.19, m1.5 0.06 met1 around mcon, diff/tap.10 0.18 n-well around the n+ tap,
nsd.5a/psd.5a 0.125) and cut counts by formula; closed corners; and, marked `flow`, both DRCs on
a p+ ring around an n+ diode and an n+ ring with its well around a p+ diode, the ring 5 nm
closer to the region than difftap.3, and an n+ ring whose well was taken out."""

from __future__ import annotations

import itertools
from pathlib import Path

import gdstk
import pytest

from cuquad import pdk
from cuquad.devices import tapring
from cuquad.devices.geom import Rect
from piece_drc import diode, new_library, run_drc

GAP, TAP_ENC, LICON, LICON_S, MCON, MCON_S, M1_ENC2, WELL_ENC, SDM_ENC = (
    270, 120, 170, 170, 170, 190, 60, 180, 125)  # nm, rule values as listed above
REGION: Rect = (0.0, 0.0, 1.0, 0.8)


def to_nm(r: Rect) -> tuple[int, int, int, int]:
    return (round(r[0] * 1000), round(r[1] * 1000), round(r[2] * 1000), round(r[3] * 1000))


def bbox_nm(p: gdstk.Polygon) -> tuple[int, int, int, int]:
    (a, b), (c, d) = p.bounding_box()
    return to_nm((a, b, c, d))


def shapes_on(cell: gdstk.Cell, layer: pdk.Layer) -> list[gdstk.Polygon]:
    return [p for p in cell.polygons if (p.layer, p.datatype) == layer]


def area(polys: list[gdstk.Polygon]) -> float:
    return sum(p.area() for p in gdstk.boolean(polys, [], "or"))


def box(r: tuple[int, int, int, int]) -> gdstk.Polygon:
    return gdstk.rectangle((r[0] / 1000, r[1] / 1000), (r[2] / 1000, r[3] / 1000))


def inside(inner: list[gdstk.Polygon], outer: list[gdstk.Polygon]) -> bool:
    return area(gdstk.boolean(inner, outer, "not")) < 1e-9


# ------------------------------------------------------------------ refusals, before drawing
@pytest.mark.parametrize("kw,words", [
    ({"kind": "x"}, "kind"),
    ({"straps": "q"}, "straps"),
    ({"straps": ""}, "straps"),
    ({"straps": "nn"}, "straps"),
    ({"region": (0.0, 0.0, 1.0025, 1.0)}, "off the"),
    ({"width": 0.4125}, "off the"),
    ({"width": 0.405}, "below 0.41"),
    ({"region": (0.0, 0.0, 0.145, 1.0)}, "narrower"),
    ({"region": (1.0, 0.0, 0.0, 1.0)}, "empty"),
    ({"gap_less": 0.27}, "gap_less"),
])
def test_refusals_raise_before_drawing(kw: dict[str, object], words: str) -> None:
    args: dict[str, object] = {"region": REGION, **kw}
    cell = gdstk.Cell("refused")
    with pytest.raises(ValueError, match=words):
        tapring.draw(cell, tapring.TapRing(**args))  # type: ignore[arg-type]
    assert cell.polygons == []


# ------------------------------------------------------------------ geometry
@pytest.mark.parametrize("region", [REGION, (0.005, -0.3, 0.16, -0.145), (-5.0, 2.0, 0.0, 6.135)])
@pytest.mark.parametrize("kind,width,straps", [("p", 0.41, "nsew"), ("n", 0.41, "nsew"), ("n", 0.8, "we"),
                                               ("p", 0.62, "s")])
def test_ring_geometry(region: Rect, kind: str, width: float, straps: str) -> None:
    cell = gdstk.Cell("r")
    s = tapring.draw(cell, tapring.TapRing(region, kind, width, straps))
    x0, y0, x1, y1 = to_nm(region)
    w = round(width * 1000)
    inner = (x0 - GAP, y0 - GAP, x1 + GAP, y1 + GAP)
    outer = (inner[0] - w, inner[1] - w, inner[2] + w, inner[3] + w)
    assert to_nm(s.tap_inner) == inner and to_nm(s.tap_outer) == outer
    # the tap is a closed band: its area is the outer rectangle less the inner one, and nothing of
    # it lies inside the inner edge (the corners are closed)
    tap = shapes_on(cell, pdk.TAP)
    ring_area = ((outer[2] - outer[0]) * (outer[3] - outer[1]) - (inner[2] - inner[0]) * (inner[3] - inner[1])) / 1e6
    assert abs(area(tap) - ring_area) < 1e-6
    assert inside(tap, [box(outer)]) and area(gdstk.boolean(tap, [box(inner)], "and")) < 1e-9
    assert abs(area(shapes_on(cell, pdk.LI)) - ring_area) < 1e-6  # li over the whole band
    # licons: 0.12 inside the tap everywhere, 0.17 apart; counts per side by formula
    licons = [bbox_nm(p) for p in shapes_on(cell, pdk.LICON)]

    def n(length: int, size: int, space: int) -> int:
        return (length + space) // (size + space) if length >= size else 0

    across = n(w - 2 * TAP_ENC, LICON, LICON_S)
    along_ns = n(outer[2] - outer[0] - 2 * TAP_ENC, LICON, LICON_S)
    along_ew = n(inner[3] - inner[1] - 2 * (LICON_S - TAP_ENC), LICON, LICON_S)
    assert s.licons == {"n": across * along_ns, "s": across * along_ns, "e": across * along_ew, "w": across * along_ew}
    assert len(licons) == sum(s.licons.values())
    grown = [box((c[0] - TAP_ENC, c[1] - TAP_ENC, c[2] + TAP_ENC, c[3] + TAP_ENC)) for c in licons]
    assert inside(grown, tap)
    for a, b in itertools.combinations(licons, 2):
        assert max(b[0] - a[2], a[0] - b[2], b[1] - a[3], a[1] - b[3]) >= LICON_S
    # mcons: only on the strapped sides, 0.06 inside met1 all round, 0.19 apart; met1 0.33 from
    # the region (past m1.3ab's 0.28)
    mcons = [bbox_nm(p) for p in shapes_on(cell, pdk.MCON)]
    m_across = n(w - 2 * TAP_ENC, MCON, MCON_S)
    m_ns = m_across * n(outer[2] - outer[0] - 2 * TAP_ENC, MCON, MCON_S)
    m_ew = m_across * n(inner[3] - inner[1] - 2 * (MCON_S - TAP_ENC), MCON, MCON_S)
    assert s.mcons == {side: (m_ns if side in "ns" else m_ew) for side in straps}
    assert len(mcons) == sum(s.mcons.values())
    met1 = shapes_on(cell, pdk.MET1)
    assert len(met1) == len(s.met1) == len(straps)
    assert inside([box((c[0] - M1_ENC2, c[1] - M1_ENC2, c[2] + M1_ENC2, c[3] + M1_ENC2)) for c in mcons], met1)
    near = box((x0 - GAP - M1_ENC2 + 5, y0 - GAP - M1_ENC2 + 5, x1 + GAP + M1_ENC2 - 5, y1 + GAP + M1_ENC2 - 5))
    assert area(gdstk.boolean(met1, [near], "and")) < 1e-9
    for a, b in itertools.combinations(mcons, 2):
        assert max(b[0] - a[2], a[0] - b[2], b[1] - a[3], a[1] - b[3]) >= MCON_S
    # implant from the region grown by 0.125 to the tap grown by 0.125; n-well 0.18 round the tap
    implant = shapes_on(cell, pdk.PSDM if kind == "p" else pdk.NSDM)
    assert shapes_on(cell, pdk.NSDM if kind == "p" else pdk.PSDM) == []
    hole = (x0 - SDM_ENC, y0 - SDM_ENC, x1 + SDM_ENC, y1 + SDM_ENC)
    sdm_out = (outer[0] - SDM_ENC, outer[1] - SDM_ENC, outer[2] + SDM_ENC, outer[3] + SDM_ENC)
    assert inside([box(sdm_out)], implant + [box(hole)]) and inside(implant, [box(sdm_out)])
    assert area(gdstk.boolean(implant, [box(hole)], "and")) < 1e-9
    well = shapes_on(cell, pdk.NWELL)
    if kind == "n":
        w_out = (outer[0] - WELL_ENC, outer[1] - WELL_ENC, outer[2] + WELL_ENC, outer[3] + WELL_ENC)
        assert len(well) == 1 and to_nm(s.outline) == w_out and s.well == s.outline
    else:
        assert well == [] and s.well is None and to_nm(s.outline) == sdm_out


def test_gap_less_moves_the_ring_in() -> None:
    s = tapring.draw(gdstk.Cell("r"), tapring.TapRing(REGION, gap_less=0.005))
    assert to_nm(s.tap_inner) == (-GAP + 5, -GAP + 5, 1000 + GAP - 5, 800 + GAP - 5)


# ------------------------------------------------------------------ flow: both DRCs
@pytest.fixture(scope="module")
def ring_gds(tmp_path_factory: pytest.TempPathFactory) -> Path:
    """Test cells: a p+ ring around an n+ diode; an n+ ring with its well around a p+ diode; a
    wide p+ ring strapped on one side around a larger diode; an n+ ring around a region of the
    smallest size, strapped on two sides; the p+ ring 5 nm closer to its diode than difftap.3;
    the n+ ring with its well taken out."""
    lib = new_library()
    c = lib.new_cell("ring_p")
    diode(c, REGION, "n")
    tapring.tap_ring(c, REGION, "p")
    c = lib.new_cell("ring_n")
    diode(c, REGION, "p")
    tapring.tap_ring(c, REGION, "n")
    c = lib.new_cell("ring_p_wide")
    big: Rect = (0.0, 0.0, 3.005, 2.0)
    diode(c, big, "n")
    tapring.tap_ring(c, big, "p", width=1.0, straps="w")
    c = lib.new_cell("ring_n_small")
    small: Rect = (0.005, 0.0, 0.16, 0.155)
    tapring.tap_ring(c, small, "n", width=0.6, straps="ne")
    c = lib.new_cell("ring_p_close")
    diode(c, REGION, "n")
    tapring.draw(c, tapring.TapRing(REGION, "p", gap_less=0.005))
    c = lib.new_cell("ring_n_no_well")
    diode(c, REGION, "p")
    tapring.tap_ring(c, REGION, "n")
    c.filter([pdk.NWELL], remove=True)
    path = tmp_path_factory.mktemp("rings") / "rings.gds"
    lib.write_gds(str(path))
    return path


@pytest.mark.flow
@pytest.mark.parametrize("cell", ["ring_p", "ring_n", "ring_p_wide", "ring_n_small"])
def test_flow_rings_pass_both_drcs(ring_gds: Path, tmp_path: Path, cell: str) -> None:
    data = run_drc(ring_gds, cell, tmp_path / "drc")
    assert data["klayout_errors"] == 0 and data["magic_errors"] == 0, (data["klayout_categories"], data["magic_rules"])
    assert data["ok"] is True


@pytest.mark.flow
def test_flow_ring_5nm_too_close_fails_on_difftap3(ring_gds: Path, tmp_path: Path) -> None:
    """The same p+ ring as ring_p (which passes), 5 nm closer to its diode than difftap.3."""
    data = run_drc(ring_gds, "ring_p_close", tmp_path / "drc")
    assert data["ok"] is False
    assert list(data["klayout_categories"]) == ["difftap.3"]
    assert list(data["magic_rules"]) == ["Diffusion spacing < 0.27um (diff/tap.3)"]


@pytest.mark.flow
def test_flow_n_ring_without_its_well_fails(ring_gds: Path, tmp_path: Path) -> None:
    """An n+ ring whose well was taken out: Magic's drc(full) flags diff/tap.10 (the KLayout deck
    has no n-well enclosure rule of taps; its count is written out, not judged)."""
    data = run_drc(ring_gds, "ring_n_no_well", tmp_path / "drc")
    assert data["ok"] is False
    assert data["magic_rules"].get("N-well overlap of N-tap < 0.18um (diff/tap.10)", 0) > 0
    print(f"n+ ring without its well: KLayout {data['klayout_categories']}, Magic {data['magic_rules']}")


@pytest.mark.parametrize("kind", ["p", "n"])
def test_every_layer_drawn_has_its_spacing_across_cells(kind: str) -> None:
    """pdk.SPACING_ACROSS holds every layer the ring draws (cuquad.cells.view.abut_halo refuses a
    layer without an entry)."""
    from cuquad.cells.view import abut_halo
    cell = gdstk.Cell("r")
    tapring.tap_ring(cell, REGION, kind)
    layers = {(p.layer, p.datatype) for p in cell.polygons}
    assert layers <= set(pdk.SPACING_ACROSS)
    assert abut_halo(layers).width > 0
