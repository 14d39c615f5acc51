"""The via stack (cuquad.devices.via): refusals before drawing, cut counts and enclosures against
a formula written here with the rule values of the kit's KLayout deck (sky130A_mr.drc: ct.*,
m1.4/m1.5, via.*, m2.4/m2.5, via2.*, m3.4, via3.*, m4.3), and, marked `flow`, both DRCs on every
pair of layers, a cut spacing one grid step under the rule, and a stack without its middle metal."""

from __future__ import annotations

import itertools
from pathlib import Path
from typing import Any

import gdstk
import pytest

from cuquad.devices import via
from piece_drc import new_library, run_drc

PAIRS = list(itertools.combinations(via.METALS, 2))
# Rule values in nm, written here apart from cuquad.pdk: cut size, cut spacing, enclosure all
# round and on two opposite sides by the metal below and by the metal above.
RULES: dict[str, tuple[int, int, tuple[int, int], tuple[int, int]]] = {
    "mcon": (170, 190, (0, 0), (30, 60)),  # ct.1, ct.2, ct.4; m1.4, m1.5
    "via1": (150, 170, (55, 85), (55, 85)),  # via.1a, via.2, via.4a, via.5a; m2.4, m2.5
    "via2": (200, 200, (40, 85), (65, 65)),  # via2.1a, via2.2, via2.4, via2.5; m3.4
    "via3": (200, 200, (60, 90), (65, 65)),  # via3.1, via3.2, via3.4, via3.5; m4.3
}
LEVEL_OF = {("li", "met1"): "mcon", ("met1", "met2"): "via1", ("met2", "met3"): "via2",
            ("met3", "met4"): "via3"}
SPACING_RULE = {"mcon": "ct.2", "via1": "via.2", "via2": "via2.2", "via3": "via3.2"}


def expected_counts(level: str, w_nm: int, h_nm: int) -> tuple[int, int]:
    """Cuts along x and y: n = floor((L - 2 e + s) / (c + s)), with the two-side enclosure along
    the direction that holds more cuts (x on a tie)."""
    c, s, lo, hi = RULES[level]
    one, two = max(lo[0], hi[0]), max(lo[1], hi[1])

    def n(length: int, e: int) -> int:
        return max(0, (length - 2 * e + s) // (c + s)) if length - 2 * e >= c else 0

    a = (n(w_nm, two), n(h_nm, one))
    b = (n(w_nm, one), n(h_nm, two))
    return a if a[0] * a[1] >= b[0] * b[1] else b


def to_nm(r: tuple[float, float, float, float]) -> tuple[int, int, int, int]:
    return (round(r[0] * 1000), round(r[1] * 1000), round(r[2] * 1000), round(r[3] * 1000))


# ------------------------------------------------------------------ refusals, before drawing
@pytest.mark.parametrize("bottom,top,r,words", [
    ("li", "met5", (0, 0, 1, 1), "not one of"),
    ("poly", "met1", (0, 0, 1, 1), "not one of"),
    ("met2", "met2", (0, 0, 1, 1), "both"),
    ("met1", "met2", (0, 0, 1.0025, 1), "off the"),
    ("met1", "met2", (0.001, 0, 1, 1), "off the"),
    ("met1", "met2", (1, 0, 0, 1), "empty"),
    ("met1", "met2", (0, 0, 0.25, 0.6), "no 0.15 um cut fits"),  # 0.15 + 2 x 0.055 = 0.26 > 0.25
    ("li", "met1", (0, 0, 0.22, 0.5), "no 0.17 um cut fits"),  # 0.17 + 2 x 0.03 = 0.23 > 0.22
    ("met3", "met4", (0, 0, 0.4, 0.4), "minimum area"),
    ("met1", "met2", (0, 0, 0.26, 0.3), "minimum area"),  # 0.078 um^2 < 0.083 (m1.6)  # 0.16 um^2 < 0.24 (m3.6, m4.4a)
    ("met3", "met4", (0, 0, 0.32, 1.0), "no 0.2 um cut fits"),  # 0.2 + 2 x 0.065 = 0.33 > 0.32
])
def test_refusals_raise_before_drawing(bottom: str, top: str, r: tuple[float, float, float, float],
                                       words: str) -> None:
    cell = gdstk.Cell("refused")
    with pytest.raises(ValueError, match=words):
        via.via_stack(cell, bottom, top, r)
    assert cell.polygons == []


# ------------------------------------------------------------------ geometry
@pytest.mark.parametrize("r", [(0, 0, 1.0, 0.8), (0.005, 0.015, 1.205, 1.215), (-2.3, 1.1, 0.0, 1.6),
                               (0.0, 0.0, 0.38, 0.65), (10.0, 10.0, 13.13, 10.71)])
@pytest.mark.parametrize("bottom,top", [("li", "met4"), ("met4", "li"), ("met1", "met3"), ("met3", "met4")])
def test_cut_counts_enclosures_spacing(r: tuple[float, float, float, float], bottom: str, top: str) -> None:
    cell = gdstk.Cell("v")
    shapes = via.via_stack(cell, bottom, top, r)
    lo, hi = sorted((via.METALS.index(bottom), via.METALS.index(top)))
    assert list(shapes.metals) == list(via.METALS[lo:hi + 1])  # every layer in between drawn
    assert all(m == r for m in shapes.metals.values())
    x0, y0, x1, y1 = to_nm(r)
    for i in range(lo, hi):
        level = LEVEL_OF[(via.METALS[i], via.METALS[i + 1])]
        c, s, lo_enc, hi_enc = RULES[level]
        nx, ny = expected_counts(level, x1 - x0, y1 - y0)
        cuts = [to_nm(k) for k in shapes.cuts[level]]
        assert len(cuts) == nx * ny, (level, r)
        assert len({k[0] for k in cuts}) == nx and len({k[1] for k in cuts}) == ny
        one, two = max(lo_enc[0], hi_enc[0]), max(lo_enc[1], hi_enc[1])
        ex = min(min(k[0] - x0, x1 - k[2]) for k in cuts)
        ey = min(min(k[1] - y0, y1 - k[3]) for k in cuts)
        assert all(k[2] - k[0] == c and k[3] - k[1] == c for k in cuts)
        assert min(ex, ey) >= one and max(ex, ey) >= two, (level, ex, ey)
        for a, b in itertools.combinations(cuts, 2):
            gap = max(b[0] - a[2], a[0] - b[2], b[1] - a[3], a[1] - b[3])
            assert gap >= s, (level, a, b)


def test_one_level_pairs_draw_one_cut_layer() -> None:
    for (a, b), level in LEVEL_OF.items():
        shapes = via.via_stack(gdstk.Cell("v"), a, b, (0, 0, 1.0, 1.0))
        assert list(shapes.cuts) == [level]


# ------------------------------------------------------------------ flow: both DRCs
RECT = (0.005, 0.015, 1.205, 1.215)


@pytest.fixture(scope="module")
def via_gds(tmp_path_factory: pytest.TempPathFactory) -> Path:
    """One library of test cells: each pair of layers over RECT; each one-level pair with its
    cuts one grid step closer than the rule; li to met3 with its met2 taken out."""
    lib = new_library()
    for a, b in PAIRS:
        via.via_stack(lib.new_cell(f"v_{a}_{b}"), a, b, RECT)
    for (a, b) in LEVEL_OF:
        via.draw(lib.new_cell(f"close_{a}_{b}"), via.Via(a, b, RECT, space_less=0.005))
    garbled = lib.new_cell("no_met2")
    via.via_stack(garbled, "li", "met3", RECT)
    garbled.filter([via.METAL_LAYER["met2"]], remove=True)
    path = tmp_path_factory.mktemp("vias") / "vias.gds"
    lib.write_gds(str(path))
    return path


@pytest.mark.flow
@pytest.mark.parametrize("bottom,top", PAIRS)
def test_flow_every_pair_passes_both_drcs(via_gds: Path, tmp_path: Path, bottom: str, top: str) -> None:
    data = run_drc(via_gds, f"v_{bottom}_{top}", tmp_path / "drc")
    assert data["klayout_errors"] == 0 and data["magic_errors"] == 0, (data["klayout_categories"], data["magic_rules"])
    assert data["ok"] is True


@pytest.mark.flow
@pytest.mark.parametrize("bottom,top", list(LEVEL_OF))
def test_flow_cuts_one_step_too_close_fail_on_spacing(via_gds: Path, tmp_path: Path, bottom: str, top: str) -> None:
    """The cuts 5 nm closer than the rule: KLayout flags that level's spacing rule and nothing
    else. (Magic reads an array of cuts as one contact area, so its drc(full) does not see the
    cut spacing: its count is written out, not judged.) The same stack at the rule passes in
    test_flow_every_pair_passes_both_drcs."""
    data: dict[str, Any] = run_drc(via_gds, f"close_{bottom}_{top}", tmp_path / "drc")
    rule = SPACING_RULE[LEVEL_OF[(bottom, top)]]
    assert data["ok"] is False
    assert list(data["klayout_categories"]) == [rule] and data["klayout_categories"][rule] > 0
    print(f"{bottom}-{top} cuts 5 nm close: KLayout {data['klayout_categories']}, Magic {data['magic_rules']}")


@pytest.mark.flow
def test_flow_stack_without_its_middle_metal_fails(via_gds: Path, tmp_path: Path) -> None:
    data = run_drc(via_gds, "no_met2", tmp_path / "drc")
    assert data["ok"] is False
    assert set(data["klayout_categories"]) == {"m2.4_a", "via2.4_a"}  # via1 and via2 not in met2
    assert data["magic_errors"] > 0


def test_every_layer_drawn_has_its_spacing_across_cells() -> None:
    """pdk.SPACING_ACROSS holds every layer a via stack draws (cuquad.cells.view.abut_halo
    refuses a layer without an entry)."""
    from cuquad import pdk
    from cuquad.cells.view import abut_halo
    cell = gdstk.Cell("v")
    via.via_stack(cell, "li", "met4", RECT)
    layers = {(p.layer, p.datatype) for p in cell.polygons}
    assert layers <= set(pdk.SPACING_ACROSS)
    assert abut_halo(layers).width > 0
