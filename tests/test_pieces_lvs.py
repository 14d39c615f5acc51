"""LVS of test layouts composed from the drawn pieces: a multi-finger FET (cuquad.devices.fet)
inside a tap ring (cuquad.devices.tapring) joined to its body, its D, G and S lifted to met4
by via stacks (cuquad.devices.via.lift), each layout compared by LVS against the FET's own
netlist entry (`entry()`, made from the same FetSpec) inside `.subckt <cell> D G S B`.

Cells, all in one GDS under pytest's tmp_path (flat: the FET's shapes are copied in):
- `n_good`: nfet W=1 L=0.35 m=4 in a p+ ring; D lifted met1->met3 then met3->met4 (the
  second stack on a rectangle shifted along met3), G met1->met4 in one stack, S met1->met2
  then met2->met4; met4 pins D G S, B's pin (and the substrate's label B) on the ring's
  south met1, which a met1 strap joins to the FET's B bar;
- `p_good`: the same with a pfet in an n+ ring and its n-well (the well holds the FET's own
  well: one n-well, the body B);
- `n_no_stack`: `n_good` with S's met2->met4 stack left out (its met4 pin shape kept);
- `n_ring_apart`, `p_ring_apart`: the good cells without the met1 strap between the ring and
  the FET's B bar; the ring's tap still reaches B through the substrate (p+ ring, nfet) or
  through the one n-well that holds the FET's well (n+ ring, pfet), so these are not a
  separate net and LVS matches (the tests say so; see test_flow_ring_apart_*);
- `p_well_apart`: `p_ring_apart` with the ring's well cut to a band around its tap, apart from
  the FET's own well: the ring, and B's pin on it, a separate net;
- `n_no_met2`: `n_good` with the met2 of D's met1->met3 stack taken out (DRC only).

Marked `flow`: both DRCs (`python -m cuquad.signoff drc`) of the two good cells and of
`n_no_met2`, LVS (`python -m cuquad.signoff lvs`) of the other cells, at most jobs_per_test()
runs at a time. Also, without the tools: the lift helper's refusals and what it draws.
"""

from __future__ import annotations

import json
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Any

import gdstk
import pytest

from conftest import jobs_per_test
from cuquad import pdk
from cuquad.devices import tapring, via
from cuquad.devices.fet import FetSpec, fet
from cuquad.devices.geom import Rect, label, pin, rect
from piece_drc import lvs_passes, read_json, signoff

# the flow tests share one set of runs (the module's fixture): one worker under pytest-xdist
pytestmark = pytest.mark.xdist_group("pieces_lvs")

SPECS = {"n": FetSpec("n", 1.0, 0.35, m=4), "p": FetSpec("p", 1.0, 0.35, m=4)}
STACK = 0.6  # um, side of each stack's rectangle: holds every level's cuts and m3.6/m4.4a
SHIFT = 0.3  # um, D's met3->met4 stack shifted right along D's met3 by this much
STRAP_W = 0.5  # um, width of the met1 strap from the ring's south band to the FET's B bar


def _s(x: float) -> float:
    return pdk.snap(x)


@dataclass
class Piece:
    """A composed test cell and the parts the copies change."""

    cell: gdstk.Cell
    entry: str
    strap: Rect
    lifts: dict[str, tuple[via.ViaShapes, ...]]


def compose(lib: gdstk.Library, name: str, kind: str, *, strap: bool = True,
            skip_stack: str | None = None, well_band: bool = False) -> Piece:
    """Draw the test cell `name` (see the module's text). `strap` False leaves the ring's met1
    apart from the FET's B bar; `skip_stack` "S" leaves out S's met2->met4 stack; `well_band`
    (kind "p") replaces the n+ ring's well by a band around the ring's tap (0.18 past both of its
    edges, diff/tap.10), which leaves the FET's own well 0.09 um inside it, a well apart."""
    spec = SPECS[kind]
    f = fet(spec, cell_name=f"{name}_fet")
    cell = lib.new_cell(name)
    cell.add(*[p.copy() for p in f.cell.polygons])
    d, g, s, b = (f.terminals[t].rect for t in ("D", "G", "S", "B"))
    lifts: dict[str, tuple[via.ViaShapes, ...]] = {}
    # D: met1 -> met3 over a rectangle on the bar's left end, reaching up past the bar; then
    # met3 -> met4 over the same rectangle shifted right (the two share met3)
    rd: Rect = (d[0], d[1], _s(d[0] + STACK), _s(d[1] + STACK))
    rd4: Rect = (_s(rd[0] + SHIFT), rd[1], _s(rd[2] + SHIFT), rd[3])
    lifts["D"] = via.lift(cell, rd, "met1", "met3") + via.lift(cell, rd4, "met3", "met4")
    # G: one stack met1 -> met4 over the pad, reaching down past it (nothing else there)
    rg: Rect = (g[0], _s(g[3] - STACK), g[2], g[3])
    lifts["G"] = via.lift(cell, rg, "met1", "met4")
    # S: met1 -> met2 -> met4 over a rectangle on the bar's left end, reaching left and up
    rs: Rect = (_s(s[0] - STACK / 2), s[1], _s(s[0] + STACK / 2), _s(s[1] + STACK))
    if skip_stack == "S":
        lifts["S"] = via.lift(cell, rs, "met1", "met2")
        rect(cell, pdk.MET4, rs)  # the met4 pin's shape, joined to nothing
    else:
        lifts["S"] = via.lift(cell, rs, "met1", "met4", through=("met2",))
    tops = {"D": rd4, "G": rg, "S": rs}
    for net, r in tops.items():
        pin(cell, pdk.MET4_PIN, pdk.MET4_LABEL, net, r)
    # the ring around everything drawn so far (its region: the bounding box, implants included)
    bb = cell.bounding_box()
    assert bb is not None
    region: Rect = (_s(bb[0][0]), _s(bb[0][1]), _s(bb[1][0]), _s(bb[1][1]))
    ring = tapring.TapRing(region, kind="p" if kind == "n" else "n")
    shapes = tapring.draw(cell, ring)
    if well_band:
        assert kind == "p" and shapes.well is not None
        for p in [p for p in cell.polygons if (p.layer, p.datatype) == pdk.NWELL
                  and tuple(_s(v) for xy in p.bounding_box() for v in xy) == shapes.well]:
            cell.remove(p)
        w, t = pdk.NWELL_ENC_NTAP, shapes.tap_inner
        o = shapes.well
        i = (_s(t[0] + w), _s(t[1] + w), _s(t[2] - w), _s(t[3] - w))
        for r in ((o[0], o[1], o[2], i[1]), (o[0], i[3], o[2], o[3]), (o[0], i[1], i[0], i[3]),
                  (i[2], i[1], o[2], i[3])):
            rect(cell, pdk.NWELL, r)
    # the ring's implant hole (the region grown by nsd.5a/psd.5a) filled: the body tap's
    # implant across the hole from its bottom to the tap's implant edge, the channel's above
    e = pdk.SDM_ENC_DIFF
    hole = (_s(region[0] - e), _s(region[1] - e), _s(region[2] + e), _s(region[3] + e))
    tap_top = _s(f.tap[3] + e)
    chan_sdm, tap_sdm = (pdk.NSDM, pdk.PSDM) if kind == "n" else (pdk.PSDM, pdk.NSDM)
    rect(cell, tap_sdm, (hole[0], hole[1], hole[2], tap_top))
    rect(cell, chan_sdm, (hole[0], tap_top, hole[2], hole[3]))
    # B: the ring's south met1 band, joined to the FET's B bar by a met1 strap
    south = min(shapes.met1, key=lambda r: r[1])
    st: Rect = (b[0], south[1], _s(b[0] + STRAP_W), b[3])
    if strap:
        rect(cell, pdk.MET1, st)
    pin(cell, pdk.MET1_PIN, pdk.MET1_LABEL, "B", south)
    if kind == "n":  # the substrate's node is B (the p+ ring and the FET's p+ tap sit in it)
        rect(cell, pdk.SUB_PIN, south)
        label(cell, pdk.SUB_LABEL, "B", _s((south[0] + south[2]) / 2), _s((south[1] + south[3]) / 2))
    ref = f".subckt {name} D G S B\n{f.entry}\n.ends {name}\n"
    return Piece(cell=cell, entry=ref, strap=st, lifts=lifts)


def remove_met2_of(cell: gdstk.Cell, shapes: via.ViaShapes) -> int:
    """Take out the met2 rectangle a stack drew (the cuts stay); how many shapes went."""
    target = shapes.metals["met2"]
    gone = [p for p in cell.polygons if (p.layer, p.datatype) == pdk.MET2
            and tuple(_s(v) for xy in p.bounding_box() for v in xy) == target]
    for p in gone:
        cell.remove(p)
    return len(gone)


# ================================================================== lift, without the tools
@pytest.mark.parametrize("args,words", [
    (("met3", "met1", ()), "do not go up strictly"),
    (("met1", "met1", ()), "do not go up strictly"),
    (("met1", "met4", ("met3", "met2")), "do not go up strictly"),
    (("met1", "met4", ("met4",)), "do not go up strictly"),
    (("met1", "met5", ()), "'met5' is not one of"),
    (("poly", "met1", ()), "'poly' is not one of"),
    (("met1", "met4", ("via2",)), "'via2' is not one of"),
])
def test_lift_refuses_bad_layers(args: tuple[str, str, tuple[str, ...]], words: str) -> None:
    cell = gdstk.Cell("c")
    with pytest.raises(ValueError, match=words):
        via.lift(cell, (0.0, 0.0, 0.6, 0.6), args[0], args[1], through=args[2])
    assert cell.polygons == []


@pytest.mark.parametrize("r,words", [
    ((0.0, 0.0, 0.6, 0.6025), "off the"),
    ((0.0, 0.0, 0.35, 0.35), "below met3's minimum area"),  # via1 fits; met3's 0.24 um^2 (m3.6) not held
    ((0.0, 0.0, 0.32, 0.8), "no 0.2 um cut fits"),  # via2 and via3 need 0.2 + 2 x 0.065 across
])
def test_lift_refuses_before_drawing(r: Rect, words: str) -> None:
    """A rectangle one of the stacks cannot hold: nothing is drawn, not even the lower stacks."""
    cell = gdstk.Cell("c")
    with pytest.raises(ValueError, match=words):
        via.lift(cell, r, "met1", "met4", through=("met2",))
    assert cell.polygons == []


def test_lift_draws_each_stack() -> None:
    cell = gdstk.Cell("c")
    out = via.lift(cell, (0.0, 0.0, 0.6, 0.6), "met1", "met4", through=("met2",))
    assert [tuple(s.metals) for s in out] == [("met1", "met2"), ("met2", "met3", "met4")]
    assert [tuple(s.cuts) for s in out] == [("via1",), ("via2", "via3")]
    one = gdstk.Cell("d")
    via.via_stack(one, "met1", "met4", (0.0, 0.0, 0.6, 0.6))
    # the same cuts as one stack met1 -> met4 (met2 drawn once more)
    cut_layers = {pdk.VIA1, pdk.VIA2, pdk.VIA3}
    key = sorted((p.layer, p.datatype, tuple(_s(v) for xy in p.bounding_box() for v in xy))
                 for p in cell.polygons if (p.layer, p.datatype) in cut_layers)
    key1 = sorted((p.layer, p.datatype, tuple(_s(v) for xy in p.bounding_box() for v in xy))
                  for p in one.polygons if (p.layer, p.datatype) in cut_layers)
    assert key == key1 and len(key) > 0


def test_lift_without_through_is_one_stack() -> None:
    cell = gdstk.Cell("c")
    out = via.lift(cell, (0.0, 0.0, 0.6, 0.6), "met2", "met4")
    assert len(out) == 1 and tuple(out[0].metals) == ("met2", "met3", "met4")


@pytest.mark.parametrize("kind", ["n", "p"])
def test_composed_cell_geometry(kind: str) -> None:
    """The composed cell without the tools: each of D, G, S has a met4 pin over a met4 shape
    joined down to its terminal's metal by cuts on every level; the strap overlaps both the ring's
    south met1 and the FET's B bar; the copies differ from the good cell where they should."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    good = compose(lib, "good", kind)
    assert [tuple(s.cuts) for s in good.lifts["S"]] == [("via1",), ("via2", "via3")]
    assert [tuple(s.cuts) for s in good.lifts["D"]] == [("via1", "via2"), ("via3",)]
    assert [tuple(s.cuts) for s in good.lifts["G"]] == [("via1", "via2", "via3")]
    pins = sorted(lb.text for lb in good.cell.labels if (lb.layer, lb.texttype) == pdk.MET4_LABEL)
    assert pins == ["D", "G", "S"]
    no_stack = compose(lib, "no_stack", kind, skip_stack="S")
    count = {c.name: sum(1 for p in c.polygons if (p.layer, p.datatype) == pdk.VIA3)
             for c in (good.cell, no_stack.cell)}
    assert count["no_stack"] < count["good"]
    apart = compose(lib, "apart", kind, strap=False)
    assert len(good.cell.polygons) == len(apart.cell.polygons) + 1
    garbled = compose(lib, "garbled", kind)
    assert remove_met2_of(garbled.cell, garbled.lifts["D"][0]) == 1


# ================================================================== flow: DRC and LVS
@pytest.fixture(scope="module")
def runs(tmp_path_factory: pytest.TempPathFactory) -> dict[str, tuple[int, dict[str, Any]]]:
    """Every cell drawn into one GDS, every DRC and LVS run once; (exit status, json) by run."""
    tmp = tmp_path_factory.mktemp("pieces_lvs")
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    pieces = {
        "n_good": compose(lib, "n_good", "n"),
        "p_good": compose(lib, "p_good", "p"),
        "n_no_stack": compose(lib, "n_no_stack", "n", skip_stack="S"),
        "n_ring_apart": compose(lib, "n_ring_apart", "n", strap=False),
        "p_ring_apart": compose(lib, "p_ring_apart", "p", strap=False),
        "p_well_apart": compose(lib, "p_well_apart", "p", strap=False, well_band=True),
    }
    garbled = compose(lib, "n_no_met2", "n")
    assert remove_met2_of(garbled.cell, garbled.lifts["D"][0]) == 1
    gds = tmp / "pieces.gds"
    lib.write_gds(str(gds), max_points=4000)
    iface = tmp / "iface.json"
    iface.write_text(json.dumps({"ports": ["D", "G", "S", "B"]}))
    jobs: dict[str, list[str]] = {}
    for c in ("n_good", "p_good", "n_no_met2"):
        jobs[f"drc:{c}"] = ["drc", "--gds", str(gds), "--cell", c, "--out", str(tmp / "drc" / c)]
    for c, pc in pieces.items():
        ref = tmp / f"{c}.spice"
        ref.write_text(pc.entry)
        jobs[f"lvs:{c}"] = ["lvs", "--gds", str(gds), "--cell", c, "--netlist", str(ref),
                            "--interface", str(iface), "--out", str(tmp / "lvs" / c)]
    with ThreadPoolExecutor(max_workers=max(1, min(3, jobs_per_test()))) as pool:
        rcs = dict(zip(jobs, pool.map(lambda a: signoff(*a), jobs.values())))
    out: dict[str, tuple[int, dict[str, Any]]] = {}
    for key, rc in rcs.items():
        step, c = key.split(":")
        out[key] = (rc, read_json(tmp / step / c / f"{step}.json"))
    for key, (rc, data) in out.items():
        keep = ("ok", "final_result", "unique", "property_errors", "pins_ok", "pin_problems", "problems",
                "klayout_errors", "magic_errors", "klayout_categories", "magic_rules", "error")
        print(key, "rc", rc, {k: data[k] for k in keep if k in data})
    return out


@pytest.mark.flow
@pytest.mark.parametrize("cell", ["n_good", "p_good"])
def test_flow_good_cells_pass_lvs_and_both_drcs(runs: dict[str, tuple[int, dict[str, Any]]], cell: str) -> None:
    rc, lvs = runs[f"lvs:{cell}"]
    assert lvs_passes(rc, lvs), lvs.get("problems", lvs.get("error"))
    rc, drc = runs[f"drc:{cell}"]
    assert rc == 0 and drc["ok"] is True, (drc.get("klayout_categories"), drc.get("magic_rules"), drc.get("error"))
    assert drc["klayout_errors"] == 0 and drc["magic_errors"] == 0
    assert drc["klayout_complete"] is True and drc["magic_complete"] is True


@pytest.mark.flow
def test_flow_stack_left_out_fails_lvs(runs: dict[str, tuple[int, dict[str, Any]]]) -> None:
    """S's met2->met4 stack left out: the met4 pin S is joined to nothing, the FET's S net has no
    pin; LVS must fail (exit 1) on the pins or the unique match, while n_good passes."""
    assert lvs_passes(*runs["lvs:n_good"])
    rc, lvs = runs["lvs:n_no_stack"]
    assert rc == 1 and lvs["ok"] is False
    assert lvs["pins_ok"] is False or lvs["unique"] is False, lvs.get("problems")


@pytest.mark.flow
def test_flow_level_missing_fails_drc(runs: dict[str, tuple[int, dict[str, Any]]]) -> None:
    """D's met1->met3 stack without its met2: via1 and via2 are not enclosed by met2."""
    rc, drc = runs["drc:n_no_met2"]
    assert rc == 1 and drc["ok"] is False
    assert drc["klayout_complete"] is True and drc["magic_complete"] is True
    assert set(drc["klayout_categories"]) == {"m2.4_a", "via2.4_a"}, drc["klayout_categories"]
    assert drc["magic_errors"] > 0


@pytest.mark.flow
@pytest.mark.parametrize("cell", ["n_ring_apart", "p_ring_apart"])
def test_flow_ring_apart_in_one_body_still_matches(runs: dict[str, tuple[int, dict[str, Any]]], cell: str) -> None:
    """The ring's met1 not strapped to the FET's B bar: the p+ ring and the nfet's p+ tap both
    sit in the substrate, which Magic extracts as one node; the n+ ring's well holds the pfet's
    well, one n-well. The ring is not a separate net in either, and LVS matches, as for the
    strapped cells. (A break between the ring and B that LVS sees needs the bodies apart:
    test_flow_ring_in_its_own_well_fails_lvs.)"""
    assert lvs_passes(*runs[f"lvs:{cell}"]), runs[f"lvs:{cell}"][1].get("problems")


@pytest.mark.flow
def test_flow_ring_in_its_own_well_fails_lvs(runs: dict[str, tuple[int, dict[str, Any]]]) -> None:
    """The n+ ring in a well of its own (a band around its tap) and not strapped to the pfet's B
    bar: B's pin on the ring is a net apart from the pfet's body; LVS must fail while p_good
    passes."""
    assert lvs_passes(*runs["lvs:p_good"])
    rc, lvs = runs["lvs:p_well_apart"]
    assert rc == 1 and lvs["ok"] is False, lvs
    assert lvs["pins_ok"] is False or lvs["unique"] is False, lvs.get("problems")
