"""The multi-finger FET (cuquad.devices.fet): refusals, geometry read back from the drawn cell,
and, marked `flow`, every device group of the OTA's table drawn, checked by both DRCs and by
LVS against the netlist entry the same call returned; the finger pitch one grid step below
licon.11 (DRC must fail on that rule) and at it (passes); garbled inputs that must fail.

Every length is compared in whole grid steps (5 nm), never as floats on a tie.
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
from cuquad.cells.ota import DEVICES, NFET, PFET, ota_netlist
from cuquad.devices.fet import Fet, FetSpec, add_pins, entry, fet, spec_of
from cuquad.devices.geom import pin
from cuquad.variant import FetGroup, OtaVariant
from piece_drc import box_units, lvs_passes, markers_by_cell, polys, read_json, signoff, stack, units


# ================================================================== refusals
@pytest.mark.parametrize("kwargs,message", [
    ({"kind": "n", "w": 1.002, "l": 0.35}, "w: 1.002 um is off the"),
    ({"kind": "p", "w": 2.0, "l": 0.351}, "l: 0.351 um is off the"),
    ({"kind": "n", "w": 10.0, "l": 0.35, "finger_w": 2.501}, "finger_w: 2.501 um is off the"),
    ({"kind": "n", "w": 1.0, "l": 0.3}, "below the OTA's shortest channel 0.35"),
    ({"kind": "p", "w": 1.0, "l": 0.15}, "below the OTA's shortest channel 0.35"),
    ({"kind": "n", "w": 0.4, "l": 0.35}, "below the sky130_fd_pr__nfet_01v8_lvt minimum 0.42"),
    ({"kind": "p", "w": 0.3, "l": 0.5}, "below the sky130_fd_pr__pfet_01v8_lvt minimum 0.42"),
    ({"kind": "n", "w": 10.0, "l": 0.35, "finger_w": 0.4}, "finger_w: 0.4 um is below"),
    ({"kind": "n", "w": 10.0, "l": 0.35, "finger_w": 3.0}, "not a whole multiple of finger_w 3.0"),
    ({"kind": "p", "w": 100.0, "l": 0.35, "finger_w": 7.5}, "not a whole multiple of finger_w 7.5"),
    ({"kind": "x", "w": 1.0, "l": 0.35}, "kind: 'x' is not 'n' or 'p'"),
    ({"kind": "N", "w": 1.0, "l": 0.35}, "kind: 'N' is not 'n' or 'p'"),
    ({"kind": "n", "w": 1.0, "l": 0.35, "m": 0}, "m: 0 must be a whole count"),
    ({"kind": "n", "w": 1.0, "l": 0.35, "m": -2}, "m: -2 must be a whole count"),
    ({"kind": "n", "w": 1.0, "l": 0.35, "m": 2.0}, "m: 2.0 must be a whole count"),
    ({"kind": "n", "w": 1.0, "l": 0.35, "dummies": 3}, "dummies: 3 must be 0, 1 or 2"),
    ({"kind": "n", "w": 1.0, "l": 0.35, "dummies": -1}, "dummies: -1 must be 0, 1 or 2"),
    ({"kind": "n", "w": 0.0, "l": 0.35}, "w: 0.0 is not a positive length"),
    ({"kind": "n", "w": 1.0, "l": 0.35, "gate_sides": "two"}, "gate_sides: 'two'"),
    ({"kind": "n", "w": 1.0, "l": 0.35, "sd_metal": "met3"}, "sd_metal: 'met3'"),
])
def test_refused_before_drawing(kwargs: dict[str, Any], message: str) -> None:
    """The spec itself refuses (its constructor checks), so no cell is ever drawn from it."""
    with pytest.raises(ValueError, match=message.replace("(", r"\(").replace(".", r"\.")):
        FetSpec(**kwargs)


def test_refused_override_off_grid() -> None:
    with pytest.raises(ValueError, match="licon_gate_s"):
        fet(FetSpec("n", 1.0, 0.35), licon_gate_s=0.0525)


def test_grid_multiple_not_a_float_tie() -> None:
    """W = 0.3 x 3 is 0.8999999999999999 in floats; the multiple check counts grid steps."""
    s = FetSpec("n", 0.3 * 3, 0.35, finger_w=0.45)
    assert s.fingers_per_unit == 2


# ================================================================== geometry
GEOMETRY_CASES = [
    FetSpec("n", 1.0, 0.35, m=3, dummies=1),
    FetSpec("n", 100.0, 0.35, m=1, finger_w=10.0, dummies=2, gate_sides="both", sd_metal="met2"),
    FetSpec("p", 2.0, 0.5, m=4, dummies=0, gate_sides="both"),
    FetSpec("p", 240.0, 0.35, m=1, finger_w=10.0, dummies=1, sd_metal="met2"),
    FetSpec("p", 8.0, 0.5, m=16, finger_w=4.0, dummies=2),
]


@pytest.mark.parametrize("spec", GEOMETRY_CASES, ids=lambda s: f"{s.kind}_w{s.w}_l{s.l}_m{s.m}")
def test_geometry(spec: FetSpec) -> None:
    f = fet(spec)
    cell = f.cell
    # gates: poly over diffusion, counted from the drawn shapes
    gate_polys = gdstk.boolean(polys(cell, pdk.POLY), polys(cell, pdk.DIFF), "and")
    boxes = sorted(box_units(p) for p in gate_polys)
    nd = spec.dummies
    assert len(boxes) == spec.fingers + 2 * nd
    assert len(f.gates) == spec.fingers and len(f.dummy_gates) == 2 * nd
    real = boxes[nd:len(boxes) - nd]
    # total gate width of the device = W x m, every gate L long
    assert sum(b[3] - b[1] for b in real) == units(spec.w) * spec.m
    assert all(b[2] - b[0] == units(spec.l) for b in boxes)
    assert sorted((units(g[0]), units(g[1]), units(g[2]), units(g[3])) for g in f.gates) == real
    # terminals: each is a drawn rectangle on its layer
    assert set(f.terminals) == {"D", "G", "S", "B"}
    for name, t in f.terminals.items():
        drawn = {box_units(p) for p in polys(cell, t.layer)}
        assert tuple(units(v) for v in t.rect) in drawn, name
    sd = pdk.MET2 if spec.sd_metal == "met2" else pdk.MET1
    assert f.terminals["D"].layer == sd and f.terminals["S"].layer == sd
    # implants and the n-well
    tap = polys(cell, pdk.TAP)
    assert len(tap) == 1
    chan_sdm, tap_sdm = (pdk.NSDM, pdk.PSDM) if spec.kind == "n" else (pdk.PSDM, pdk.NSDM)
    diff = box_units(polys(cell, pdk.DIFF)[0])
    tapb = box_units(tap[0])
    assert any(_encloses(box_units(p), diff, units(pdk.SDM_ENC_DIFF)) for p in polys(cell, chan_sdm))
    assert any(_encloses(box_units(p), tapb, units(pdk.SDM_ENC_DIFF)) for p in polys(cell, tap_sdm))
    wells = polys(cell, pdk.NWELL)
    if spec.kind == "p":
        assert len(wells) == 1
        nw = box_units(wells[0])
        assert _encloses(nw, diff, units(pdk.NWELL_ENC_PDIFF))  # difftap.8
        assert _encloses(nw, tapb, units(pdk.NWELL_ENC_NTAP))  # difftap.10
        assert min(nw[2] - nw[0], nw[3] - nw[1]) >= units(pdk.NWELL_W)  # nwell.1
    else:
        assert wells == []
    # the netlist entry from the same call: one device line and one line a dummy
    lines = f.entry.splitlines()
    assert len(lines) == 1 + 2 * nd
    assert lines[0].split()[:6] == ["XM1", "D", "G", "S", "B", spec.model]
    assert f"W={spec.w:g} L={spec.l:g}" in lines[0] and lines[0].endswith(pdk.multiplied(spec.m))
    assert ("nf=" in lines[0]) == (spec.fingers_per_unit > 1)
    assert all(ln.split()[2] == "B" and ln.split()[4] == "B" for ln in lines[1:])
    assert f.entry == entry(spec)


def _encloses(outer: tuple[int, int, int, int], inner: tuple[int, int, int, int], by: int) -> bool:
    return (inner[0] - outer[0] >= by and inner[1] - outer[1] >= by and outer[2] - inner[2] >= by
            and outer[3] - inner[3] >= by)


def test_odd_finger_count_puts_drain_at_the_right_end() -> None:
    lines = entry(FetSpec("n", 1.0, 0.35, m=3, dummies=1), "XA", ("d", "g", "s", "b")).splitlines()
    assert lines[1] == "XA_DL1 s b b b sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 m=1 mult=1"
    assert lines[2] == "XA_DR1 b b d b sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 m=1 mult=1"


def test_add_pins_needs_every_terminal() -> None:
    f = fet(FetSpec("n", 1.0, 0.35))
    del f.terminals["G"]
    with pytest.raises(KeyError):
        add_pins(f)


# ================================================================== the OTA's groups
@dataclass(frozen=True)
class Group:
    index: int
    spec: FetSpec

    @property
    def cell(self) -> str:
        s = self.spec
        return f"g{self.index:02d}_{s.kind}_w{s.w:g}_l{s.l:g}_m{s.m}".replace(".", "p")


def ota_groups() -> list[Group]:
    """Each distinct (kind, W, L, m) of the OTA's transistors, read from the default variant's
    device groups (cuquad.variant.FetGroup, the entries its netlist reads). A unit wider than
    10 um is split into 10 um fingers (the W=40, 100 and 240 switches); the options cycle over
    the groups so that each is drawn for both kinds: dummies 0, 1, 2; gate bars one side or
    both; S/D on met1 or met2."""
    v = OtaVariant()
    keys = sorted({(g.kind, float(g.w), float(g.l), g.count(d))
                   for g in (getattr(v, n) for n in v.group_fields()) for d in g.devices()})
    out = []
    for i, (kind, w, l, m) in enumerate(keys):
        fw = None if w <= 10 else 10.0
        out.append(Group(i, FetSpec(kind, w, l, m, finger_w=fw, dummies=i % 3,
                                    gate_sides="both" if (i // 3) % 2 else "one",
                                    sd_metal="met2" if i % 2 else "met1")))
    return out


def test_the_entry_of_each_ota_device_is_its_netlist_line() -> None:
    """Every transistor of the OTA: the FET piece's entry made from the variant's group entry
    (spec_of, no dummies, no finger split) is the OTA netlist's line, character for character."""
    v = OtaVariant()
    lines = {ln.split()[0]: ln for ln in ota_netlist(v).splitlines() if ln.startswith("XM")}
    rows = {r.name: r for r in DEVICES if r.kind in (NFET, PFET)}
    assert set(lines) == set(rows) and len(rows) == 40
    for name, r in rows.items():
        spec = spec_of(v.group_of(name), name)
        assert entry(spec, name, r.nets) == lines[name], name  # type: ignore[arg-type]
    # and a changed group changes both
    w = OtaVariant(in_pair=FetGroup("p", 5.0, 0.35, v.in_pair.m))
    assert entry(spec_of(w.in_pair, "XM1"), "XM1", rows["XM1"].nets) in ota_netlist(w)  # type: ignore[arg-type]
    assert entry(spec_of(w.in_pair, "XM1"), "XM1", rows["XM1"].nets) not in ota_netlist(v)  # type: ignore[arg-type]


def test_ota_groups_cover_the_table() -> None:
    groups = ota_groups()
    specs = {(g.spec.kind, g.spec.w, g.spec.l, g.spec.m) for g in groups}
    v = OtaVariant()
    assert ("n", 1.0, 0.35, v.casc_n.count("XM7K")) in specs  # the m=88 cascode
    assert ("n", v.sw_n.w, 0.35, 1) in specs and ("p", v.sw_p.w, 0.35, 1) in specs
    assert {g.spec.kind for g in groups} == {"n", "p"}
    split = [g for g in groups if g.spec.fingers_per_unit > 1]
    assert {g.spec.w for g in split} >= {100.0, 240.0}
    for opt, values in (("dummies", {0, 1, 2}), ("gate_sides", {"one", "both"}), ("sd_metal", {"met1", "met2"})):
        for kind in ("n", "p"):
            assert {getattr(g.spec, opt) for g in groups if g.spec.kind == kind} == values, (opt, kind)


GAP = 3.0  # um between the group cells in the DRC top cell (n-well spacing nwell.2a is 1.27)


def _library(fets: list[Fet]) -> gdstk.Library:
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    for f in fets:
        lib.add(f.cell)
    return lib


@pytest.mark.flow
def test_flow_ota_groups_drc_lvs(tmp_path: Path) -> None:
    """Every group as its own top cell of one GDS (pins and labels on D, G, S, B), LVS of each
    cell against the entry drawn with it (a unit split into fingers also against its line
    without `nf`, the form the OTA's netlist writes); DRC of one top cell holding every group once, side by
    side GAP apart (one KLayout and one Magic run; Magic's drc listall and KLayout's deep mode
    report markers inside the placed cells), each marker counted against its group."""
    groups = ota_groups()
    fets = []
    for g in groups:
        f = fet(g.spec, cell_name=g.cell)
        add_pins(f)
        fets.append(f)
    lib = _library(fets)
    placed = stack(lib, [f.cell for f in fets], "fet_groups", GAP)
    gds = tmp_path / "fet_groups.gds"
    lib.write_gds(str(gds))
    iface = tmp_path / "fet.json"
    iface.write_text(json.dumps({"ports": ["D", "G", "S", "B"]}))
    jobs: list[tuple[str, list[str]]] = [("drc", ["drc", "--gds", str(gds), "--cell", "fet_groups",
                                                  "--out", str(tmp_path / "drc")])]
    for f in fets:
        ref = tmp_path / f"{f.cell.name}.spice"
        ref.write_text(f.subckt())
        jobs.append((f.cell.name, ["lvs", "--gds", str(gds), "--cell", f.cell.name, "--netlist", str(ref),
                                   "--interface", str(iface), "--out", str(tmp_path / "lvs" / f.cell.name)]))
        if f.spec.fingers_per_unit > 1:  # also the line as the OTA's netlist writes it, without nf
            plain = tmp_path / f"{f.cell.name}_no_nf.spice"
            plain.write_text(f.subckt().replace(f" nf={f.spec.fingers_per_unit}", "", 1))
            assert "nf=" not in plain.read_text()
            jobs.append((f.cell.name + "_no_nf", ["lvs", "--gds", str(gds), "--cell", f.cell.name, "--netlist",
                                                  str(plain), "--interface", str(iface),
                                                  "--out", str(tmp_path / "lvs" / (f.cell.name + "_no_nf"))]))
    with ThreadPoolExecutor(max_workers=jobs_per_test()) as pool:
        rcs = dict(zip([j[0] for j in jobs], pool.map(lambda j: signoff(*j[1]), jobs)))

    drc = read_json(tmp_path / "drc" / "drc.json")
    per_kl, per_mg = markers_by_cell(tmp_path / "drc", "fet_groups", placed)
    rows = []
    failures = []
    for g, f in zip(groups, fets):
        lvs = read_json(tmp_path / "lvs" / g.cell / "lvs.json")
        s = g.spec
        rows.append(f"{g.cell:28s} {s.kind} W={s.w:g} L={s.l:g} m={s.m} fingers={s.fingers} "
                    f"dummies={s.dummies} gates={s.gate_sides} sd={s.sd_metal} "
                    f"DRC klayout={per_kl[g.cell]} magic={per_mg[g.cell]} "
                    f"LVS={lvs.get('final_result', lvs.get('error'))!r} property_errors={lvs.get('property_errors')}")
        for run in [g.cell] + ([g.cell + "_no_nf"] if s.fingers_per_unit > 1 else []):
            r = read_json(tmp_path / "lvs" / run / "lvs.json")
            if not lvs_passes(rcs[run], r):
                failures.append(f"LVS {run}: rc {rcs[run]}, {r.get('problems', r.get('error'))}")
    print("\n".join(rows))
    assert rcs["drc"] == 0 and drc["ok"] is True, (drc.get("klayout_categories"), drc.get("magic_rules"))
    assert drc["klayout_errors"] == 0 and drc["magic_errors"] == 0
    assert all(not v for v in per_kl.values()) and all(not v for v in per_mg.values()), (per_kl, per_mg)
    assert failures == []


# ================================================================== the key spacing
KEY_SPEC = FetSpec("n", 1.0, 0.35, m=4, dummies=1)


@pytest.mark.flow
def test_flow_finger_pitch_licon11(tmp_path: Path) -> None:
    """The strip licons drawn one grid step closer to the gates than licon.11 (0.050 um, each
    finger pitch 0.010 um shorter) must fail Magic's drc(full) on licon.11 and on nothing else;
    the same device at the rule passes both tools. The kit's KLayout deck holds no licon.11
    rule (its count stays 0 in both)."""
    at = fet(KEY_SPEC, cell_name="key_at")
    below = fet(KEY_SPEC, cell_name="key_below", licon_gate_s=pdk.snap(pdk.LICON_GATE_S - pdk.GRID))
    for f in (at, below):
        add_pins(f)
    gds = tmp_path / "key.gds"
    _library([at, below]).write_gds(str(gds))
    cells = ["key_at", "key_below"]
    with ThreadPoolExecutor(max_workers=max(1, min(2, jobs_per_test()))) as pool:
        rcs = list(pool.map(lambda c: signoff("drc", "--gds", str(gds), "--cell", c, "--out", str(tmp_path / c)),
                            cells))
    d_at = json.loads((tmp_path / "key_at" / "drc.json").read_text())
    d_below = json.loads((tmp_path / "key_below" / "drc.json").read_text())
    assert rcs[0] == 0 and d_at["ok"] is True and d_at["magic_errors"] == 0 and d_at["klayout_errors"] == 0
    assert rcs[1] == 1 and d_below["ok"] is False
    assert d_below["magic_errors"] > 0
    assert list(d_below["magic_rules"]) == ["Diffusion contact to gate < 0.055um (licon.11)"]
    assert d_below["klayout_errors"] == 0


# ================================================================== garbled input
@pytest.mark.flow
def test_flow_garbled_inputs_fail(tmp_path: Path) -> None:
    """(a) the GDS's cell renamed: DRC and LVS of the expected name cannot run (exit 2);
    (b) the gate pad (the G terminal shape) removed: LVS fails; (c) the layout of W=2 against
    the entry of W=2.5 (same count and dummies): LVS fails on properties."""
    spec = FetSpec("p", 2.0, 0.5, m=4, dummies=1)
    f = fet(spec, cell_name="gp")
    add_pins(f)
    ren = tmp_path / "renamed.gds"
    lib = _library([f])
    f.cell.name = "gp_renamed"
    lib.write_gds(str(ren))
    f.cell.name = "gp"
    ref = tmp_path / "gp.spice"
    ref.write_text(f.subckt())
    # (b) without the gate pad and its pin
    g = fet(spec, cell_name="gp_nogate")
    pad = tuple(units(v) for v in g.terminals["G"].rect)
    for p in [p for p in g.cell.polygons if (p.layer, p.datatype) == pdk.MET1 and box_units(p) == pad]:
        g.cell.remove(p)
    del g.terminals["G"]
    for net in ("D", "S", "B"):
        t = g.terminals[net]
        layer_pin, layer_label = {pdk.MET1: (pdk.MET1_PIN, pdk.MET1_LABEL), pdk.MET2: (pdk.MET2_PIN, pdk.MET2_LABEL)}[t.layer]
        pin(g.cell, layer_pin, layer_label, net, t.rect)
    nog = tmp_path / "nogate.gds"
    _library([g]).write_gds(str(nog))
    ref_nog = tmp_path / "gp_nogate.spice"
    ref_nog.write_text(f.subckt("gp_nogate"))
    # (c) the entry of another width
    good = tmp_path / "good.gds"
    _library([f]).write_gds(str(good))
    ref_w25 = tmp_path / "gp_w25.spice"
    ref_w25.write_text(".subckt gp D G S B\n" + entry(FetSpec("p", 2.5, 0.5, m=4, dummies=1)) + "\n.ends gp\n")
    jobs = [["drc", "--gds", str(ren), "--cell", "gp", "--out", str(tmp_path / "a_drc")],
            ["lvs", "--gds", str(ren), "--cell", "gp", "--netlist", str(ref), "--out", str(tmp_path / "a_lvs")],
            ["lvs", "--gds", str(nog), "--cell", "gp_nogate", "--netlist", str(ref_nog), "--out", str(tmp_path / "b")],
            ["lvs", "--gds", str(good), "--cell", "gp", "--netlist", str(ref_w25), "--out", str(tmp_path / "c")]]
    with ThreadPoolExecutor(max_workers=jobs_per_test()) as pool:
        rcs = list(pool.map(lambda a: signoff(*a), jobs))
    a_drc = json.loads((tmp_path / "a_drc" / "drc.json").read_text())
    a_lvs = json.loads((tmp_path / "a_lvs" / "lvs.json").read_text())
    b = json.loads((tmp_path / "b" / "lvs.json").read_text())
    c = json.loads((tmp_path / "c" / "lvs.json").read_text())
    assert rcs[0] == 2 and a_drc["ok"] is False
    assert rcs[1] == 2 and a_lvs["ok"] is False
    assert rcs[2] == 1 and b["ok"] is False
    assert rcs[3] == 1 and c["ok"] is False and c["property_errors"] is True
