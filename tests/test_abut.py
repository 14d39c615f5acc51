"""The abutment check (cuquad.signoff.abut) and the branch's halo.

Unit tests: the orientations a LEF SYMMETRY allows, the arrangement maker (classes of
orientation pairs checked against an independent geometric model), the GDS it writes, the
attribution of DRC markers to arrangements, and the merge finder on extracted netlists: made-up
ones in tests/cases/abut/ and two captured from runs of the check (tests/fixtures/abut/).

Flow tests (marker `flow`, real KLayout and Magic): the branch passes; a made-up cell with met2
drawn to its outline fails on one merge in one arrangement while both DRCs read zero there and
the other arrangements pass; the same cell with the met2 0.05 um short of the outline fails on
both DRCs in that one arrangement only; the branch without its halo (a patch applied to a copy
of the tree) fails on merges in arrangements whose DRC counts are zero.
"""

from __future__ import annotations

import itertools
import json
import math
from pathlib import Path
from typing import Any

import gdstk
import pytest

from cuquad import lef, pdk
from cuquad.cells.branch import branch
from cuquad.cells.view import abut_halo
from cuquad.devices import mim
from cuquad.devices.geom import Placer, pin as draw_pin, rect
from cuquad.signoff import __main__ as cli
from cuquad.signoff import abut as A
from cuquad.signoff.drc import KlayoutItem, KlayoutReport, MagicReport
from cuquad.signoff.tools import SignoffError
from cuquad.variant import BranchVariant

from conftest import ROOT

CASES = Path(__file__).parent / "cases" / "abut"
FIX = Path(__file__).parent / "fixtures" / "abut"
ARRS2 = ["arr_side_R0_R0", "arr_side_R0_MY"]


# ================================================================== orientations
@pytest.mark.parametrize("sym,orients", [
    ((), ("R0",)), (("X",), ("R0", "MX")), (("Y",), ("R0", "MY")),
    (("X", "Y"), ("R0", "MX", "MY", "R180")), (("Y", "X"), ("R0", "MX", "MY", "R180")),
])
def test_orientations_of_symmetry(sym: tuple[str, ...], orients: tuple[str, ...]) -> None:
    assert A.orientations(sym) == orients


def test_orientations_refuse_other_words() -> None:
    with pytest.raises(SignoffError):
        A.orientations(("R90",))


def test_compose_is_the_group_of_mirrors() -> None:
    for g, o in itertools.product(A.ORIENTATIONS, A.ORIENTATIONS):
        assert A.compose(g, A.compose(g, o)) == o
    assert A.compose("MX", "MY") == "R180"
    assert A.compose("R180", "MX") == "MY"


# ================================================================== arrangements
def _apply(o: str, slot: tuple[float, float], size: tuple[float, float],
           pt: tuple[float, float]) -> tuple[float, float]:
    """A point of the cell placed as gdstk places a reference: x reflection, rotation, origin."""
    rot, refl, (ox, oy) = A.placement(o, slot, size)
    x, y = pt[0], -pt[1] if refl else pt[1]
    c, s = round(math.cos(rot)), round(math.sin(rot))
    return round(c * x - s * y + ox, 6), round(s * x + c * y + oy, 6)


# an asymmetric made-up cell: each point is a distinct feature near a different edge
FEATURES = {"e_right": (3.0, 0.5), "e_left": (0.0, 1.5), "e_top": (1.0, 2.0), "e_bottom": (2.5, 0.0),
            "corner": (0.0, 0.0), "inner": (0.7, 1.1)}
SIZE = (3.0, 2.0)


def _shape(d: str, a: str, b: str) -> tuple[tuple[str, float, float], ...]:
    """The arrangement as a set of features (names only, not which copy), up to the mirrors and
    half turn of the whole arrangement about its centre: the smallest of the four images."""
    sa, sb = A.slots(d, SIZE)
    pts = [(n, *_apply(a, sa, SIZE, p)) for n, p in FEATURES.items()]
    pts += [(n, *_apply(b, sb, SIZE, p)) for n, p in FEATURES.items()]
    w, h = A.extent(d, SIZE)
    images = []
    for fx, fy in itertools.product((False, True), repeat=2):
        images.append(tuple(sorted((n, round(w - x if fy else x, 6), round(h - y if fx else y, 6))
                                   for n, x, y in pts)))
    return min(images)


@pytest.mark.parametrize("sym", [(), ("X",), ("Y",), ("X", "Y")])
def test_arrangements_cover_every_pair_once_and_only_alike_pairs(sym: tuple[str, ...]) -> None:
    orients = A.orientations(sym)
    arrs = A.arrangements(orients)
    for d in A.DIRECTIONS:
        covered = [p for a in arrs if a.direction == d for p in a.covers]
        assert sorted(covered) == sorted(itertools.product(orients, orients))
    shapes = {}
    for arr in arrs:
        assert arr.covers[0] == (arr.a, arr.b)
        mine = {_shape(arr.direction, *p) for p in arr.covers}
        assert len(mine) == 1, f"{arr.name} stands for pairs that differ: {arr.covers}"
        shapes[arr.name] = mine.pop()
    # two arrangements built are never alike: nothing is checked twice
    assert len(set(shapes.values())) == len(shapes)


@pytest.mark.parametrize("sym,n", [((), 2), (("X",), 5), (("Y",), 5), (("X", "Y"), 12)])
def test_arrangement_counts(sym: tuple[str, ...], n: int) -> None:
    arrs = A.arrangements(A.orientations(sym))
    assert len(arrs) == n
    assert len(A.arrangements(A.orientations(sym), every_pair=True)) == 2 * len(A.orientations(sym)) ** 2


def test_arrangements_refuse_a_set_that_is_not_a_group() -> None:
    with pytest.raises(SignoffError, match="closed"):
        A.arrangements(("R0", "MX", "MY"))
    with pytest.raises(SignoffError):
        A.arrangements(("MX",))


# ================================================================== the GDS of the arrangements
def _tiny(path: Path, name: str = "tiny") -> Path:
    """A made-up cell for the builder: an L of met1 inside a 3 x 2 um outline."""
    lib = gdstk.Library(unit=1e-6, precision=5e-9)
    c = lib.new_cell(name)
    c.add(gdstk.rectangle((0.5, 0.5), (2.5, 0.8), layer=68, datatype=20))
    c.add(gdstk.rectangle((0.5, 0.5), (0.8, 1.5), layer=68, datatype=20))
    lib.write_gds(str(path))
    return path


def test_build_places_each_copy_in_its_slot(tmp_path: Path) -> None:
    gds = _tiny(tmp_path / "tiny.gds")
    arrs = A.arrangements(A.orientations(("X", "Y")))
    board = A.build(gds, "tiny", SIZE, arrs, tmp_path / "abut.gds")
    lib = gdstk.read_gds(str(board.gds))
    cells = {c.name: c for c in lib.cells if isinstance(c, gdstk.Cell)}
    assert board.top in cells and board.flat_top in cells
    assert lib.top_level()[0].name in (board.top, board.flat_top) and len(lib.top_level()) == 2
    for p in board.placed:
        hier, flat = cells[p.cell], cells[p.flat_cell]
        assert len(hier.references) == 2 and not hier.polygons
        assert len(flat.references) == 0 and len(flat.polygons) == 4
        # GDS pads a string to an even length with a NUL
        names = sorted(str(r.get_gds_property(A.GDS_PROP_INSTANCE_NAME)).rstrip("\0") for r in hier.references)
        assert names == ["A", "B"]
        # each copy fills its slot, and the L's corner (0.5, 0.5) lands where the orientation says
        by_name = {str(r.get_gds_property(A.GDS_PROP_INSTANCE_NAME)).rstrip("\0"): r for r in hier.references}
        slot_pair = A.slots(p.arrangement.direction, SIZE)
        for inst, o, slot in zip("AB", (p.arrangement.a, p.arrangement.b), slot_pair):
            probe = gdstk.Cell("probe")
            probe.add(by_name[inst].copy())
            pts = {(round(float(x), 6), round(float(y), 6))
                   for poly in probe.flatten().polygons for x, y in poly.points}
            assert _apply(o, slot, SIZE, (0.5, 0.5)) in pts
            assert all(slot[0] <= x <= slot[0] + SIZE[0] and slot[1] <= y <= slot[1] + SIZE[1] for x, y in pts)
    # arrangements lie apart by the gap, left to right
    regions = [p.region for p in board.placed]
    for r1, r2 in zip(regions, regions[1:]):
        assert r2[0] - r1[2] == pytest.approx(A.ARRANGEMENT_GAP)


def test_build_refuses_missing_cell_and_taken_names(tmp_path: Path) -> None:
    gds = _tiny(tmp_path / "tiny.gds")
    arrs = A.arrangements(("R0",))
    with pytest.raises(SignoffError, match="not in"):
        A.build(gds, "other", SIZE, arrs, tmp_path / "a.gds")
    # a subcell of the cell named as one of the check's cells would be overwritten
    for taken in ("abut_tiny", "abut_tiny_side_R0_R0", "abut_tiny_stack_R0_R0_flat"):
        lib = gdstk.read_gds(str(gds))
        sub = lib.new_cell(taken)
        sub.add(gdstk.rectangle((1.0, 1.0), (1.5, 1.5), layer=68, datatype=20))
        next(c for c in lib.cells if isinstance(c, gdstk.Cell) and c.name == "tiny").add(gdstk.Reference(sub))
        lib.write_gds(str(tmp_path / "clash.gds"))
        with pytest.raises(SignoffError, match="taken"):
            A.build(tmp_path / "clash.gds", "tiny", SIZE, arrs, tmp_path / "a.gds")


def test_within_outline() -> None:
    assert A.within_outline((0.0, 0.0, 3.0, 2.0), SIZE)
    assert not A.within_outline((-0.005, 0.0, 3.0, 2.0), SIZE)
    assert not A.within_outline((0.0, 0.0, 3.0, 2.005), SIZE)


# ================================================================== DRC markers per arrangement
def _placed() -> tuple[A.Placed, ...]:
    arrs = A.arrangements(A.orientations(("Y",)))[:3]
    out, x = [], 0.0
    for arr in arrs:
        w, h = A.extent(arr.direction, SIZE)
        out.append(A.Placed(arr, f"c_{arr.name}", f"c_{arr.name}_flat", (x, 0.0, x + w, h)))
        x += w + A.ARRANGEMENT_GAP
    return tuple(out)


def _kl(items: list[KlayoutItem]) -> KlayoutReport:
    cats: dict[str, int] = {"m2.2": 0, "m3.2": 0}
    for i in items:
        cats[i.category] += i.multiplicity
    return KlayoutReport(top_cell="flat", categories=cats, items=items)


def _mg(boxes: list[tuple[str, tuple[float, float, float, float]]]) -> MagicReport:
    rules: dict[str, int] = {}
    kept: dict[str, list[tuple[float, float, float, float]]] = {}
    for r, b in boxes:
        rules[r] = rules.get(r, 0) + 1
        kept.setdefault(r, []).append(b)
    return MagicReport(cell="flat", style="drc(full)", rules=rules, boxes=kept)


def test_attribute_one_arrangement_failing_klayout() -> None:
    placed = _placed()
    second = placed[1]
    counts = A.attribute(placed, "flat", _kl([KlayoutItem("m2.2", second.flat_cell, 2, ("edge-pair: ...",))]),
                         _mg([]))
    assert counts[second.arrangement.name].klayout == {"m2.2": 2}
    assert all(c.klayout_errors == 0 for k, c in counts.items() if k != second.arrangement.name)


def test_attribute_one_arrangement_failing_magic() -> None:
    placed = _placed()
    third = placed[2]
    x0 = third.region[0]
    counts = A.attribute(placed, "flat", _kl([]), _mg([("Metal2 spacing < 0.14um (met2.2)", (x0 + 1, 1, x0 + 1.1, 1.2))]))
    assert counts[third.arrangement.name].magic == {"Metal2 spacing < 0.14um (met2.2)": 1}
    assert all(c.magic_errors == 0 for k, c in counts.items() if k != third.arrangement.name)


def test_attribute_top_cell_marker_by_place_and_stray_markers() -> None:
    placed = _placed()
    x0 = placed[0].region[0]
    far = placed[-1].region[2] + 100
    items = [KlayoutItem("m3.2", "flat", 1, (f"edge-pair: ({x0 + 1},1;{x0 + 2},1)|({x0 + 2},1.2;{x0 + 1},1.2)",)),
             KlayoutItem("m3.2", "flat", 1, (f"box: ({far},0;{far + 1},1)",)),
             KlayoutItem("m3.2", "some_other_cell", 1, ("box: (0,0;1,1)",)),
             KlayoutItem("m3.2", "flat", 1, ("(no location)",))]
    counts = A.attribute(placed, "flat", _kl(items), _mg([("r", (far, 0, far + 1, 1))]))
    assert counts[placed[0].arrangement.name].klayout == {"m3.2": 1}
    assert counts[A.UNATTRIBUTED].klayout == {"m3.2": 3}
    assert counts[A.UNATTRIBUTED].magic == {"r": 1}


def test_attribute_refuses_a_report_whose_tiles_were_not_all_kept() -> None:
    placed = _placed()
    mg = MagicReport(cell="flat", style="drc(full)", rules={"r": 3}, boxes={"r": [(1, 1, 2, 2)]})
    with pytest.raises(SignoffError, match="not every error tile"):
        A.attribute(placed, "flat", _kl([]), mg)


def test_marker_centre() -> None:
    assert A.marker_centre(("edge-pair: (1.13,0;1.13,1)|(1,1;1,0)",)) == pytest.approx((1.065, 0.5), abs=1e-12)
    assert A.marker_centre(("polygon: (-2,-1;0,-1;0,1e-1;-2,0.1)",)) == pytest.approx((-1.0, -0.45), abs=1e-12)
    assert A.marker_centre(("text",)) is None


# ================================================================== merges in extracted netlists
def _find(name: str, ground: set[str] | None = None) -> A.NetlistFindings:
    return A.find_merges((CASES / name).read_text(), "edge", {"G"} if ground is None else ground, ARRS2, "top")


def test_merges_clean_netlist() -> None:
    f = _find("clean.spice")
    assert f.cell_ports == ("P", "T", "G")
    assert f.merges == {a: [] for a in ARRS2} and f.others == {a: [] for a in ARRS2}
    assert f.cross == [] and f.top_others == []


def test_ground_ports_only_pass_because_they_are_ground() -> None:
    # the same netlist with G taken as a signal port: both copies' G on one net is a merge
    f = _find("clean.spice", ground=set())
    assert [m.pairs for m in f.merges["arr_side_R0_R0"]] == [(("A", "G"), ("B", "G"))]


def test_one_arrangement_merged_the_other_clean() -> None:
    f = _find("one_merge.spice")
    assert f.merges["arr_side_R0_R0"] == []
    (m,) = f.merges["arr_side_R0_MY"]
    assert m.net == "B/P" and m.pairs == (("A", "P"), ("B", "P"))
    assert m.to_json() == {"net": "B/P", "pairs": [["A", "P"], ["B", "P"]]}


def test_signal_port_on_the_ground_net_is_a_merge() -> None:
    f = _find("ground_and_signal.spice")
    assert f.merges["arr_side_R0_R0"] == []
    (m,) = f.merges["arr_side_R0_MY"]
    assert set(m.pairs) == {("A", "G"), ("B", "P"), ("B", "G")}


def test_internal_node_made_a_port_is_a_merge() -> None:
    f = _find("internal_node_port.spice")
    assert f.cell_ports == ("P", "T", "G", "m2_800_200#")
    (m,) = f.merges["arr_side_R0_R0"]
    assert set(m.pairs) == {("A", "m2_800_200#"), ("B", "P")}
    assert f.merges["arr_side_R0_MY"] == []


def test_device_formed_across_copies_is_reported() -> None:
    f = _find("device_across.spice")
    assert f.merges == {a: [] for a in ARRS2}
    assert len(f.others["arr_side_R0_R0"]) == 1 and f.others["arr_side_R0_MY"] == []


def test_net_joining_two_arrangements_is_reported() -> None:
    f = _find("cross_arrangement.spice")
    assert f.merges == {a: [] for a in ARRS2}
    (m,) = f.cross
    assert m.net == "N1" and set(m.pairs) == {("side_R0_R0", "A/P"), ("side_R0_MY", "B/T")}


@pytest.mark.parametrize("name,message", [
    ("missing_instance.spice", "holds instances"),
    ("net_count.spice", "2 nets for 3 ports"),
    ("no_cell.spice", "no .subckt edge"),
    ("truncated.spice", "not closed"),
    ("missing_arrangement.spice", "arr_side_R0_MY has no .subckt"),
    ("duplicate_instance.spice", "appears twice"),
])
def test_netlists_that_cannot_be_judged(name: str, message: str) -> None:
    with pytest.raises(SignoffError, match=message):
        _find(name)


def _fixture_findings(name: str) -> A.NetlistFindings:
    text = (FIX / name).read_text()
    arrs = [f"abut_branch_{a.name}" for a in A.arrangements(A.orientations(("X", "Y")))]
    return A.find_merges(text, "branch", {"VSS"}, arrs, "abut_branch")


def test_captured_netlist_of_the_branch_has_no_merge() -> None:
    f = _fixture_findings("branch_arrangements.spice")
    assert all(m == [] for m in f.merges.values()) and f.cross == []
    assert f.cell_ports == ("SWP", "SWN", "FRP", "FRN", "VCM", "PHI", "VSS")


def test_captured_netlist_of_the_branch_without_halo_has_its_merges() -> None:
    f = _fixture_findings("old_branch_arrangements.spice")
    got = {a.removeprefix("abut_branch_"): sorted(p for m in ms for p in m.pairs) for a, ms in f.merges.items() if ms}
    assert got == {
        "side_R0_R0": [("A", "SWN"), ("B", "SWP")], "side_R0_MX": [("A", "SWN"), ("B", "SWP")],
        "side_R0_MY": [("A", "SWN"), ("B", "SWN")], "side_R0_R180": [("A", "SWN"), ("B", "SWN")],
        "side_MY_R0": [("A", "SWP"), ("B", "SWP")], "side_MY_MX": [("A", "SWP"), ("B", "SWP")],
        "stack_R0_MX": [("A", "FRN"), ("B", "FRN")], "stack_R0_R180": [("A", "FRN"), ("B", "FRN")],
    }


# ================================================================== LEF and the halo
def test_lef_symmetry_read_and_written() -> None:
    pins = [lef.LefPin("P", "INOUT", "SIGNAL", "met2", (0.0, 0.0, 1.0, 1.0))]
    assert lef.read_symmetry(lef.write("c", (2.0, 2.0), pins)) == ("X", "Y")
    assert lef.read_symmetry(lef.write("c", (2.0, 2.0), pins, ("Y",))) == ("Y",)
    assert lef.read_symmetry(lef.write("c", (2.0, 2.0), pins, ())) == ()
    with pytest.raises(lef.LefError):
        lef.write("c", (2.0, 2.0), pins, ("R90",))


@pytest.mark.parametrize("line", ["  SYMMETRY R90 ;", "  SYMMETRY X X ;", "  SYMMETRY ;", "  SYMMETRY X Y",
                                  "  SYMMETRY Z ;", "  SYMMETRY X ;\n  SYMMETRY Y ;"])
def test_lef_symmetry_refuses(line: str) -> None:
    with pytest.raises(lef.LefError):
        lef.read_symmetry(f"MACRO c\n{line}\nEND c\n")


def test_halo_is_half_the_largest_spacing_across_cells() -> None:
    h = abut_halo([pdk.MET2, pdk.MET3, pdk.CAPM, pdk.MET2_PIN])
    assert (h.width, h.rule, h.spacing) == (0.6, "capm.2b", 1.2)
    assert (abut_halo([pdk.MET2]).width, abut_halo([pdk.MET2]).rule) == (0.14, "m2.3ab")
    assert abut_halo([pdk.NSDM, pdk.DIFF]).width == 0.19
    with pytest.raises(ValueError, match="no spacing rule"):
        abut_halo([(99, 99)])
    with pytest.raises(ValueError, match="no drawn layer"):
        abut_halo([pdk.MET1_PIN])


@pytest.mark.parametrize("v", [BranchVariant(), BranchVariant(name="branch_r1", rows=1, cols=4,
                                                              c_side=2 * BranchVariant().c_unit)],
                         ids=lambda v: v.name)
def test_branch_shapes_stay_a_halo_inside_the_outline(v: BranchVariant) -> None:
    view = branch(v)
    assert (view.halo.width, view.halo.rule) == (0.6, "capm.2b")
    cell = view.library.top_level()[0]
    assert isinstance(cell, gdstk.Cell)
    w, h = view.size
    bounds = [p for p in cell.polygons if (p.layer, p.datatype) == pdk.BOUNDARY]
    assert len(bounds) == 1
    (bx0, by0), (bx1, by1) = bounds[0].bounding_box()
    assert (bx0, by0) == (0, 0) and (round(bx1, 6), round(by1, 6)) == (w, h)
    near = min(min(x0, y0, w - x1, h - y1) for p in cell.polygons if (p.layer, p.datatype) != pdk.BOUNDARY
               for (x0, y0), (x1, y1) in [p.bounding_box()])
    assert near == pytest.approx(view.halo.width)
    _, size, _ = lef.read(view.lef)
    assert size == (w, h)


# ================================================================== command line
def _lef(path: Path, name: str, size: tuple[float, float], symmetry: tuple[str, ...],
         pins: list[lef.LefPin]) -> Path:
    path.write_text(lef.write(name, size, pins, symmetry))
    return path


def test_cli_missing_lef_is_an_error(tmp_path: Path) -> None:
    gds = _tiny(tmp_path / "tiny.gds")
    rc = cli.main(["abut", "--gds", str(gds), "--cell", "tiny", "--lef", str(tmp_path / "none.lef"),
                   "--out", str(tmp_path / "o")])
    data = json.loads((tmp_path / "o" / "abut.json").read_text())
    assert rc == 2 and data["ok"] is False and "none.lef" in data["error"]


@pytest.mark.parametrize("text,message", [
    ("MACRO tiny\n  SIZE 3 BY 2 ;\n  SYMMETRY R90 ;\n  PIN P\n    DIRECTION INOUT ;\n    USE SIGNAL ;\n"
     "    PORT\n      LAYER met1 ;\n        RECT 0 0 1 1 ;\n    END\n  END P\nEND tiny\n", "R90"),
    ("MACRO other\n  SIZE 3 BY 2 ;\n  PIN P\n    DIRECTION INOUT ;\n    USE SIGNAL ;\n"
     "    PORT\n      LAYER met1 ;\n        RECT 0 0 1 1 ;\n    END\n  END P\nEND other\n", "macro other"),
    ("MACRO tiny\nEND tiny\n", "SIZE"),
])
def test_cli_bad_lef_is_an_error(tmp_path: Path, text: str, message: str) -> None:
    gds = _tiny(tmp_path / "tiny.gds")
    (tmp_path / "t.lef").write_text(text)
    out = tmp_path / "o"
    out.mkdir()
    (out / "abut.json").write_text('{"ok": true}\n')  # a stale pass must not survive
    rc = cli.main(["abut", "--gds", str(gds), "--cell", "tiny", "--lef", str(tmp_path / "t.lef"),
                   "--out", str(out)])
    data = json.loads((out / "abut.json").read_text())
    assert rc == 2 and data["ok"] is False and message in data["error"]


def test_cli_missing_tool_is_an_error(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    gds = _tiny(tmp_path / "tiny.gds")
    lef_path = _lef(tmp_path / "tiny.lef", "tiny", SIZE, ("X", "Y"),
                    [lef.LefPin("P", "INOUT", "SIGNAL", "met1", (0.5, 0.5, 0.8, 1.5))])
    monkeypatch.setenv("PATH", str(tmp_path / "nokit-bin"))  # no tool is found
    rc = cli.main(["abut", "--gds", str(gds), "--cell", "tiny", "--lef", str(lef_path),
                   "--out", str(tmp_path / "o")])
    data = json.loads((tmp_path / "o" / "abut.json").read_text())
    assert rc == 2 and data["ok"] is False and "not found on PATH" in data["error"]


# ================================================================== flow: real tools
def _edge_cell(tmp: Path, reach: float) -> tuple[Path, Path]:
    """A made-up cell drawn here: one 3 x 3 um MIM unit (the project's own drawing) whose
    bottom plate goes by via2 to a met2 track P running right to `reach` um short of the
    outline's right edge (0: drawn to the outline), its top plate by a met4 tab to pin T.
    Outline 8 x 7 um; SYMMETRY Y (R0 and MY)."""
    w, h = 8.0, 7.0
    lib = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = lib.new_cell("edge")
    pl = Placer(cell, 1.5, 1.5)
    u = mim.UnitGeom(3.0, 3.0)
    mim.draw_unit(pl, u, "left")
    vias = mim.bottom_tab(pl, u, up=True)
    ty = u.track_up()
    track = rect(cell, pdk.MET2, (pdk.snap(vias[0] - pdk.MET2_ENC_VIA2_2), pdk.snap(1.5 + ty[0]),
                                  pdk.snap(w - reach), pdk.snap(1.5 + ty[1])))
    tab = mim.top_tab(pl, u, left=True, reach=0.85)
    pins = {"P": (pdk.MET2_PIN, pdk.MET2_LABEL, (pdk.snap(track[2] - 1.0), track[1], track[2], track[3])),
            "T": (pdk.MET4_PIN, pdk.MET4_LABEL, tab)}
    lef_pins = []
    for name, (pl_layer, lb_layer, r) in pins.items():
        draw_pin(cell, pl_layer, lb_layer, name, r)
        lef_pins.append(lef.LefPin(name, "INOUT", "SIGNAL", lef.LEF_LAYER[pl_layer], r))
    rect(cell, pdk.BOUNDARY, (0.0, 0.0, w, h))
    gds = tmp / "edge.gds"
    lib.write_gds(str(gds))
    return gds, _lef(tmp / "edge.lef", "edge", (w, h), ("Y",), lef_pins)


def _run_abut(gds: Path, cell: str, lef_path: Path, out: Path) -> tuple[int, dict[str, Any]]:
    rc = cli.main(["abut", "--gds", str(gds), "--cell", cell, "--lef", str(lef_path), "--out", str(out)])
    return rc, json.loads((out / "abut.json").read_text())


def _by_name(data: dict[str, Any]) -> dict[str, dict[str, Any]]:
    recs = data["arrangements"]
    assert isinstance(recs, list)
    return {str(r["name"]): r for r in recs}


def _pairs(merge: dict[str, Any]) -> list[tuple[str, str]]:
    return sorted((str(i), str(p)) for i, p in merge["pairs"])


@pytest.mark.flow
def test_flow_branch_passes(tmp_path: Path) -> None:
    paths = branch(BranchVariant()).write(tmp_path / "gen")
    rc, data = _run_abut(paths["gds"], "branch", paths["lef"], tmp_path / "abut")
    assert rc == 0 and data["ok"] is True, data
    assert data["arrangements_checked"] == 12 and data["pairs_covered"] == 32
    assert data["klayout_errors"] == 0 and data["magic_errors"] == 0 and data["merges_found"] == 0
    assert data["klayout_categories_checked"] == 241
    assert data["ground_ports"] == ["VSS"] and data["drawn_within_outline"] is True
    assert all(r["ok"] for r in _by_name(data).values())


@pytest.mark.flow
def test_flow_met2_to_the_outline_merges_in_one_arrangement_only(tmp_path: Path) -> None:
    gds, lef_path = _edge_cell(tmp_path, reach=0.0)
    # the cell alone is clean in both decks
    assert cli.main(["drc", "--gds", str(gds), "--cell", "edge", "--out", str(tmp_path / "d")]) == 0
    rc, data = _run_abut(gds, "edge", lef_path, tmp_path / "abut")
    assert rc == 1 and data["ok"] is False
    assert data["orientations"] == ["R0", "MY"] and data["arrangements_checked"] == 5
    assert data["arrangements_failing"] == ["side_R0_MY"]
    assert data["klayout_errors"] == 0 and data["magic_errors"] == 0
    recs = _by_name(data)
    bad = recs["side_R0_MY"]
    assert bad["klayout_errors"] == 0 and bad["magic_errors"] == 0
    assert [_pairs(m) for m in bad["merges"]] == [[("A", "P"), ("B", "P")]]
    assert all(r["ok"] for n, r in recs.items() if n != "side_R0_MY")


@pytest.mark.flow
def test_flow_met2_short_of_the_outline_fails_both_drcs_in_one_arrangement_only(tmp_path: Path) -> None:
    gds, lef_path = _edge_cell(tmp_path, reach=0.05)  # two copies' met2 ends 0.10 apart (m2.2: 0.14)
    rc, data = _run_abut(gds, "edge", lef_path, tmp_path / "abut")
    assert rc == 1 and data["ok"] is False
    assert data["arrangements_failing"] == ["side_R0_MY"] and data["merges_found"] == 0
    recs = _by_name(data)
    bad = recs["side_R0_MY"]
    assert bad["klayout_categories"] == {"m2.2": 1}
    assert bad["magic_errors"] > 0 and list(bad["magic_rules"]) == ["Metal2 spacing < 0.14um (met2.2)"]
    assert data["klayout_unattributed"] == 0 and data["magic_unattributed"] == 0
    assert all(r["ok"] and r["klayout_errors"] == 0 and r["magic_errors"] == 0
               for n, r in recs.items() if n != "side_R0_MY")


@pytest.mark.flow
def test_flow_branch_without_halo_fails_on_merges_with_drc_at_zero(tmp_path: Path) -> None:
    from test_faults import prepared_copy, run

    copy = prepared_copy(tmp_path, ROOT / "tests" / "faults" / "branch_abut_no_halo.patch")
    r = run(copy, "cuquad.signoff", "abut", "--gds", "build/branch/branch.gds", "--cell", "branch",
            "--lef", "build/branch/branch.lef", "--out", "build/branch/abut")
    data = json.loads((copy / "build/branch/abut/abut.json").read_text())
    assert r.returncode == 1 and data["ok"] is False, r.stdout + r.stderr
    assert data["size"] == [60.53, 43.635]  # the outline of the drawn shapes, no halo
    recs = _by_name(data)
    side = recs["side_R0_R0"]
    assert side["klayout_errors"] == 0 and side["magic_errors"] == 0
    assert [_pairs(m) for m in side["merges"]] == [[("A", "SWN"), ("B", "SWP")]]
    merged = {n for n, rec in recs.items() if rec["merges"]}
    assert len(merged) == 8
    # in most of them the merge is the only finding: both DRCs read zero there
    assert sum(1 for n in merged if recs[n]["klayout_errors"] == 0 and recs[n]["magic_errors"] == 0) == 8
