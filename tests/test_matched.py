"""Matched placement (cuquad.devices.matched): refusals, the report line, the slot order of the
drawn gates read back against the pattern, and, marked `flow`, the OTA's matched groups each
drawn in its own pattern, checked by both DRCs (one run over a top cell holding them all and
the case one grid step below the slot pitch) and by LVS against the entry the same call
returned; the pitch one 5 nm step below its rule must fail DRC on that rule; a garbled layout
(one gate stub's via1 taken out, so that slot's gate is left unjoined) and a garbled entry (A
and C swapped) must fail LVS.

Every length is compared in whole grid steps (5 nm).
"""

from __future__ import annotations

import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gdstk
import pytest

from conftest import jobs_per_test
from cuquad import pdk
from cuquad.cells.ota import DEVICES
from cuquad.devices.fet import FetSpec
from cuquad.devices.matched import Matched, MatchedDevice, from_group, matched
from cuquad.signoff.lvs import PASS_TEXT
from cuquad.variant import OtaVariant
from piece_drc import box_units, lvs_passes, markers_by_cell, polys, read_json, signoff, stack, units

NETS = {r.name: r.nets for r in DEVICES}


def dev(group: str, name: str) -> MatchedDevice:
    """A device of the default OTA variant's group, with its nets from the OTA's table."""
    n = NETS[name]
    return from_group(getattr(OtaVariant(), group), name, (n[0], n[1], n[2], n[3]))


# The OTA's matched groups and their patterns (cm_mirror: 2:6:9 units, one unit a slot,
# mirror-symmetric, so every device's centroid is the row's centre).
CM_PATTERN = "CBCBACBC" + "C" + "CBCABCBC"
CASES: dict[str, tuple[list[MatchedDevice], str]] = {
    "in_pair_abba": ([dev("in_pair", "XM1"), dev("in_pair", "XM2")], "ABBA"),
    "in_pair_ab_ba": ([dev("in_pair", "XM1"), dev("in_pair", "XM2")], "AB BA"),
    "diode_n_abba": ([dev("diode_n", "XM3"), dev("diode_n", "XM4")], "ABBA"),
    "out_n_abbaabba": ([dev("out_n", "XM7"), dev("out_n", "XM8")], "ABBAABBA"),
    "cm_mirror": ([dev("cm_mirror", "XM12"), dev("cm_mirror", "XM15"), dev("cm_mirror", "XM13")], CM_PATTERN),
}


# ================================================================== refusals
def _n(name: str, m: int, l: float = 0.35, w: float = 1.0, kind: str = "n",
       nets: tuple[str, str, str, str] | None = None) -> MatchedDevice:
    return MatchedDevice(name, FetSpec(kind, w, l, m), nets or (f"d_{name}", f"g_{name}", "S", "VSS"))


@pytest.mark.parametrize("devices,pattern,message", [
    ([_n("XA", 2), _n("XB", 2)], "ABCA", "unknown characters"),
    ([_n("XA", 2), _n("XB", 2)], "ABXBA", "unknown characters"),
    ([_n("XA", 2), _n("XB", 2)], "AAA", "no unit of B"),
    ([_n("XA", 3), _n("XB", 3)], "ABBA", "cannot hold"),
    ([_n("XA", 6), _n("XB", 2)], "ABBA", "not in the ratio"),
    ([_n("XA", 2), _n("XB", 2)], "AB BAA", "unequal length"),
    ([_n("XA", 2), _n("XB", 2, kind="p", nets=("d", "g", "S", "VSS"))], "ABBA", "one pattern holds one kind"),
    ([_n("XA", 2), _n("XB", 2, l=0.5)], "ABBA", "one pattern holds one L"),
    ([_n("XA", 2), _n("XB", 2, w=2.0)], "ABBA", "the slots must be one drawing"),
    ([_n("XA", 2)], "AA", "a pattern holds two or three"),
    ([_n("XA", 1), _n("XB", 1), _n("XC", 1), _n("XD", 1)], "ABCD", "a pattern holds two or three"),
    ([_n("XA", 2), _n("XA", 2)], "ABBA", "repeat"),
    ([_n("XA", 2), _n("XB", 2, nets=("d", "g", "S", "VDD"))], "ABBA", "must be one net"),
    ([_n("XA", 2, nets=("d1", "g1", "s1", "VSS")), _n("XB", 2, nets=("d2", "g2", "s2", "VSS"))], "ABBA",
     "more than one source rail is not built"),
])
def test_refused(devices: list[MatchedDevice], pattern: str, message: str) -> None:
    with pytest.raises(ValueError, match=message):
        matched(devices, pattern)


def test_refused_pitch_less_off_grid() -> None:
    with pytest.raises(ValueError, match="pitch_less"):
        matched(*CASES["in_pair_abba"], pitch_less=0.002)


# ================================================================== report and entry
def test_report_and_entry() -> None:
    m = matched(*CASES["in_pair_abba"], cell_name="in_pair_abba")
    assert m.report == ("in_pair_abba: D A B B A D: common centroid; centroids (column, row) A (5/2, 0), "
                        "B (5/2, 0); units A 2, B 2, dummies 2; 3 unit(s) a slot, "
                        f"slot pitch {m.pitch:g} um ({m.pitch_rule})")
    assert m.placement.text() == "D A B B A D"
    assert m.pitch_rule in {"difftap.3", "poly.2", "poly.4", "licon.2", "npc.2", "li.3", "ct.2", "m1.2"}
    v = OtaVariant()
    lines = m.entry.splitlines()
    assert lines[0] == "XM1 d1 INP tail VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 m=6 mult=6"
    assert lines[1] == "XM2 d2 INN tail VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 m=6 mult=6"
    assert lines[2:] == [f"XM1_DUM{i} VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 m=3 mult=3"
                         for i in (1, 2)]
    assert v.in_pair.count("XM1") == 6
    assert m.ports == ("d1", "INP", "tail", "VDD", "d2", "INN")
    # every port has a terminal shape and a pin label
    labels = {lb.text for lb in m.cell.labels}
    assert set(m.ports) <= set(m.terminals) and set(m.ports) <= labels
    two = matched(*CASES["in_pair_ab_ba"])
    assert two.placement.text() == "D A B D / D B A D" and two.placement.common_centroid
    cm = matched(*CASES["cm_mirror"])
    assert cm.placement.common_centroid and cm.units_per_slot == 1
    assert "units A 2, B 6, C 9" in cm.report


# ================================================================== geometry
def read_back(m: Matched, devices: list[MatchedDevice]) -> list[list[str]]:
    """The letters of the drawn slots, row by row, from the cell's shapes: each diffusion is a
    slot (its gates, poly over diffusion, counted); the slot's device is the one whose drain
    and gate nets are the tracks (terminal shapes of the result) its via1s land on above the
    diffusion, up to the next slot's diffusion; a slot with no such via1 is a dummy (D)."""
    cell = m.cell
    diffs = sorted(box_units(p) for p in polys(cell, pdk.DIFF))
    gates = [box_units(p) for p in gdstk.boolean(polys(cell, pdk.POLY), polys(cell, pdk.DIFF), "and")]
    vias = [box_units(p) for p in polys(cell, pdk.VIA1)]
    tracks = {net: [tuple(units(v) for v in t.rect) for t in ts if t.layer == pdk.MET2]
              for net, ts in m.terminals.items()}
    rows: dict[int, list[tuple[int, int, int, int]]] = {}
    for d in diffs:
        rows.setdefault(d[1], []).append(d)
    letters = "ABC"
    out = []
    k_fingers = m.units_per_slot * devices[0].spec.fingers_per_unit
    ys = sorted(rows)
    dg = {n for dv in devices for n in dv.nets[:2]}
    for r, y in enumerate(ys):
        row = sorted(rows[y])
        y_end = ys[r + 1] if r + 1 < len(ys) else 10**9
        gap = row[1][0] - row[0][2]
        found = []
        for i, d in enumerate(row):
            x_end = row[i + 1][0] if i + 1 < len(row) else d[2] + gap
            assert sum(1 for g in gates if d[0] <= g[0] and g[2] <= d[2] and g[1] == d[1]) == k_fingers
            nets = set()
            for v in vias:
                if d[0] <= v[0] and v[2] <= x_end and d[3] < v[1] and v[3] < y_end:
                    for net, ts in tracks.items():
                        if net in dg and any(t[0] <= v[0] and v[2] <= t[2] and t[1] <= v[1] and v[3] <= t[3]
                                             for t in ts):
                            nets.add(net)
            hit = [letters[j] for j, dv in enumerate(devices) if nets and nets == {dv.nets[0], dv.nets[1]}]
            found.append("D" if not nets else (hit[0] if len(hit) == 1 else f"?{sorted(nets)}"))
        out.append(found)
    return out


@pytest.mark.parametrize("case", list(CASES))
def test_slot_order_read_back(case: str) -> None:
    devices, pattern = CASES[case]
    m = matched(devices, pattern)
    want = [[s.device for s in row] for row in m.placement.rows]
    assert read_back(m, devices) == want
    # the device slots lie at one pitch: the drawn centroids of every device equal in x (in grid steps)
    cents = {}
    for letter in "ABC"[:len(devices)]:
        xs = [units(s.diff[0]) for s in m.slots if s.letter == letter]
        cents[letter] = sum(xs) / len(xs)
    assert len(set(cents.values())) == 1, cents


def test_swapped_pattern_reads_back_swapped() -> None:
    """A and B swapped in the pattern: the read back sees the other order (the read back is not
    blind to the letters)."""
    devices, _ = CASES["in_pair_abba"]
    m = matched(devices, "BAAB")
    assert read_back(m, devices) == [["D", "B", "A", "A", "B", "D"]]


# ================================================================== flow
GAP = 3.0  # um between the cells in the DRC top cell (nwell.2a is 1.27)
BELOW = "in_pair_below"  # in_pair ABBA with the slot pitch one grid step below its rule
MAGIC_RULE = {"m1.2": "(met1.2)", "li.3": "(li.3)", "difftap.3": "(diff/tap.3)", "poly.2": "(poly.2)",
              "licon.2": "(licon.2)", "ct.2": "(ct.2)", "npc.2": "(npc.2)", "poly.4": "(poly.4)"}


@pytest.mark.flow
def test_flow_matched_groups(tmp_path: Path) -> None:
    """The OTA's matched groups (in_pair ABBA and AB BA, pMOS; diode_n ABBA, out_n ABBAABBA,
    cm_mirror with three devices, nMOS) each a top cell of one GDS, plus in_pair ABBA with its
    pitch one grid step below the rule; one DRC run over a top cell holding all of them, each
    marker counted against the cell it lies in; LVS of each group against its entry, every net
    a pin; the garbled cases must fail LVS."""
    built = {name: matched(d, p, cell_name=name) for name, (d, p) in CASES.items()}
    below = matched(*CASES["in_pair_abba"], cell_name=BELOW, pitch_less=pdk.GRID)
    at = built["in_pair_abba"]
    assert units(below.pitch) == units(at.pitch) - 1 and below.pitch_rule == at.pitch_rule
    # garbled layout: the via1s on the gate stub of the first A slot of in_pair taken out
    cut = matched(*CASES["in_pair_abba"], cell_name="in_pair_cut")
    a0 = next(s for s in cut.slots if s.letter == "A")
    g_track = [tuple(t.rect) for t in cut.terminals["INP"]][0]
    gone = [p for p in polys(cut.cell, pdk.VIA1)
            if a0.diff[2] <= p.bounding_box()[0][0] <= a0.diff[2] + 1.0
            and g_track[1] <= p.bounding_box()[0][1] <= g_track[3]]
    assert gone
    for p in gone:
        cut.cell.remove(p)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    for m in [*built.values(), below, cut]:
        lib.add(m.cell)
    placed = stack(lib, [m.cell for m in [*built.values(), below]], "matched_all", GAP)
    gds = tmp_path / "matched.gds"
    lib.write_gds(str(gds))
    jobs: list[tuple[str, list[str]]] = [("drc", ["drc", "--gds", str(gds), "--cell", "matched_all",
                                                  "--out", str(tmp_path / "drc")])]

    def lvs_job(run: str, cell: str, text: str, ports: tuple[str, ...]) -> None:
        ref = tmp_path / f"{run}.spice"
        ref.write_text(text)
        iface = tmp_path / f"{run}.json"
        iface.write_text(json.dumps({"ports": list(ports)}))
        jobs.append((run, ["lvs", "--gds", str(gds), "--cell", cell, "--netlist", str(ref),
                           "--interface", str(iface), "--out", str(tmp_path / "lvs" / run)]))

    for name, m in built.items():
        lvs_job(name, name, m.subckt(), m.ports)
    lvs_job("garbled_unjoined", "in_pair_cut", cut.subckt(), cut.ports)
    cm = built["cm_mirror"]
    lines = cm.entry.splitlines()
    swapped = [lines[0].replace("XM12 d9 d9", "XM12 pc d9"), lines[1], lines[2].replace("XM13 pc d9", "XM13 d9 d9")]
    assert swapped != lines[:3]
    lvs_job("garbled_swapped", "cm_mirror", cm.subckt().replace("\n".join(lines[:3]), "\n".join(swapped)), cm.ports)
    with ThreadPoolExecutor(max_workers=jobs_per_test()) as pool:
        rcs = dict(zip([j[0] for j in jobs], pool.map(lambda j: signoff(*j[1]), jobs)))

    # DRC, each marker against its cell
    drc = read_json(tmp_path / "drc" / "drc.json")
    per_kl, per_mg = markers_by_cell(tmp_path / "drc", "matched_all", placed)
    rows = [f"{name:16s} {m.report}" for name, m in [*built.items(), (BELOW, below)]]
    failures = []
    for name in built:
        lv = read_json(tmp_path / "lvs" / name / "lvs.json")
        rows.append(f"{name:16s} DRC klayout={per_kl[name]} magic={per_mg[name]} "
                    f"LVS={lv.get('final_result')!r} property_errors={lv.get('property_errors')} pins={lv.get('pins_ok')}")
        if per_kl[name] or per_mg[name]:
            failures.append(f"DRC {name}: {per_kl[name]} {per_mg[name]}")
        if not lvs_passes(rcs[name], lv):
            failures.append(f"LVS {name}: rc {rcs[name]}, {lv.get('problems')}")
    rows.append(f"{BELOW:16s} DRC klayout={per_kl[BELOW]} magic={per_mg[BELOW]}")
    for run in ("garbled_unjoined", "garbled_swapped"):
        lv = json.loads((tmp_path / "lvs" / run / "lvs.json").read_text())
        rows.append(f"{run:16s} LVS rc={rcs[run]} ok={lv['ok']} final={lv.get('final_result')!r} "
                    f"property_errors={lv.get('property_errors')}")
    print("\n".join(rows))
    assert per_kl.get("matched_all", {}) == {} and per_mg.get("matched_all", {}) == {}
    # the case below the pitch fails on its rule only, in both tools
    rule = below.pitch_rule
    assert set(per_kl[BELOW]) == {rule}, per_kl[BELOW]
    assert per_mg[BELOW] and all(r.endswith(MAGIC_RULE[rule]) for r in per_mg[BELOW]), per_mg[BELOW]
    assert rcs["drc"] == 1 and drc["ok"] is False  # the top holds the case below the rule
    assert failures == []
    # garbled: the unjoined gate stub and the swapped entry fail LVS
    g1 = json.loads((tmp_path / "lvs" / "garbled_unjoined" / "lvs.json").read_text())
    g2 = json.loads((tmp_path / "lvs" / "garbled_swapped" / "lvs.json").read_text())
    assert rcs["garbled_unjoined"] == 1 and g1["ok"] is False and g1.get("final_result") != PASS_TEXT
    assert rcs["garbled_swapped"] == 1 and g2["ok"] is False
