"""The branch's views made together: the netlist's ports and devices, and the LEF's pins and
size against the GDS they were drawn with (two variants)."""

from __future__ import annotations

import re
from pathlib import Path

import gdstk
import pytest

from cuquad import lef, pdk
from cuquad.cells.branch import branch
from cuquad.cells.branch_netlist import PORTS
from cuquad.variant import BranchVariant

VARIANTS = [BranchVariant(), BranchVariant(name="branch_r1", rows=1, cols=4, c_side=2 * BranchVariant().c_unit)]
PIN_LAYERS = {pdk.MET1_PIN: "met1", pdk.MET2_PIN: "met2", pdk.MET3_PIN: "met3", pdk.MET4_PIN: "met4"}
LABEL_OF = {pdk.MET1_PIN: pdk.MET1_LABEL, pdk.MET2_PIN: pdk.MET2_LABEL, pdk.MET3_PIN: pdk.MET3_LABEL,
            pdk.MET4_PIN: pdk.MET4_LABEL}


def gds_pins(gds: Path, name: str) -> tuple[dict[str, tuple[str, tuple[float, ...]]], tuple[float, float]]:
    lib = gdstk.read_gds(str(gds))
    found = {c.name: c for c in lib.cells}[name]
    assert isinstance(found, gdstk.Cell)
    cell: gdstk.Cell = found
    out: dict[str, tuple[str, tuple[float, ...]]] = {}
    for layer, lname in PIN_LAYERS.items():
        texts = [lb for lb in cell.labels if (lb.layer, lb.texttype) == LABEL_OF[layer]]
        for poly in cell.polygons:
            if (poly.layer, poly.datatype) != layer:
                continue
            (x0, y0), (x1, y1) = poly.bounding_box()
            inside = [t.text for t in texts if x0 <= t.origin[0] <= x1 and y0 <= t.origin[1] <= y1]
            assert len(inside) == 1, f"pin shape on {lname} at {(x0, y0)} has labels {inside}"
            out[inside[0]] = (lname, tuple(round(float(c), 3) for c in (x0, y0, x1, y1)))
    bb = cell.bounding_box()
    assert bb is not None
    (bx0, by0), (bx1, by1) = bb
    assert abs(bx0) < 1e-6 and abs(by0) < 1e-6, "the outline must start at the origin"
    return out, (round(float(bx1), 3), round(float(by1), 3))


@pytest.mark.parametrize("v", VARIANTS, ids=lambda v: v.name)
def test_lef_matches_gds(v: BranchVariant, tmp_path: Path) -> None:
    view = branch(v)
    paths = view.write(tmp_path)
    name, size, pins = lef.read(paths["lef"].read_text())
    gpins, gsize = gds_pins(paths["gds"], v.name)
    assert name == v.name
    assert size == gsize
    assert sorted(p.name for p in pins) == sorted(PORTS) == sorted(gpins)
    for p in pins:
        assert gpins[p.name] == (p.layer, tuple(round(c, 3) for c in p.rect)), p.name


def test_lef_reader_refuses_garbled() -> None:
    text = branch(BranchVariant()).lef
    for bad in (text.replace("SIZE", "SIZ"), text.replace("END branch\n", ""),
                re.sub(r"  PIN .*?  END \S+\n", "", text, flags=re.S),
                text.replace("      LAYER met2 ;\n", "", 1)):
        with pytest.raises(lef.LefError):
            lef.read(bad)


@pytest.mark.parametrize("v", VARIANTS, ids=lambda v: v.name)
def test_netlist_ports_and_devices(v: BranchVariant) -> None:
    text = branch(v).netlist
    sub = re.findall(r"^\.subckt (\S+) (.*)$", text, re.M)
    assert sub == [(v.name, " ".join(PORTS))]
    fets = re.findall(rf"^X\S+ (\S+) PHI VCM VSS {pdk.NFET_LVT} W=(\S+) L=(\S+) ", text, re.M)
    assert sorted(f[0] for f in fets) == ["SWN", "SWP"]
    assert all(float(w) == v.sw_w and float(l) == v.sw_l for _, w, l in fets)
    caps = re.findall(rf"^X\S+ (\S+) (\S+) {pdk.CAP_MIM} W=(\S+) L=(\S+)$", text, re.M)
    per = {k: sum(1 for c in caps if (c[0], c[1]) == k) for k in {(c[0], c[1]) for c in caps}}
    n = v.units_per_side
    total = (v.rows + 2 * v.dummy_ring) * (v.cols + 2 * v.dummy_ring)
    assert per == {("FRP", "SWP"): n, ("FRN", "SWN"): n, ("VSS", "VSS"): total - 2 * n}
    # the drawn capacitance per side is the variant's, by the kit's model formula
    assert abs(n * pdk.mim_cap(v.unit_w, v.unit_l) / v.c_side - 1) <= v.cap_tolerance


def test_common_centroid() -> None:
    v = BranchVariant()
    pa, pn = v.centroids()
    assert pa == pn
    grid = ["".join(v.side_of(r, c) for c in range(v.cols)) for r in range(v.rows)]
    assert grid == ["PNNP", "NPPN"]


def test_committed_lef_is_the_generated_one(root: Path) -> None:
    """views/branch/branch.lef, the hand-over LEF in the repository, equals what the default
    variant generates now (regenerate it with `make gen` and copy it when the layout changes)."""
    committed = root / "views" / "branch" / "branch.lef"
    assert committed.is_file(), "views/branch/branch.lef is missing"
    assert committed.read_text() == branch(BranchVariant()).lef
