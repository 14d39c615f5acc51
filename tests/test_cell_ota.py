"""The OTA's netlist and views: ports, device list, equivalence with the project's reference
case device by device, cell.json, the layout marked not built, the flow's steps for the OTA
(provenance and Makefile)."""

from __future__ import annotations

import dataclasses
import json
import re
import subprocess
from pathlib import Path

import pytest

from cuquad import pdk, provenance
from cuquad.cells.__main__ import main as cells_main, read_ota_variant, read_variant, variant_fields
from cuquad.cells.ota import CAP, DEVICES, NOT_BUILT_REASON, PFET, PORTS, devices, ota, ota_netlist
from cuquad.cells.view import SchematicView
from cuquad.variant import OTA_GROUPS, FetGroup, OtaVariant, VariantError

ROOT = Path(__file__).resolve().parents[1]
REFERENCE = ROOT / "tests" / "cases" / "cells" / "ota_ref.spice"
REF_NAMES = ["XMB1", "XMB2", "XMB3", "XMB4", "XMB5", "XMB7", "XMB6", "XM0", "XM1", "XM2", "XM3", "XM4",
             "XM7", "XM8", "XM7B", "XM8B", "XM7C", "XM8C", "XM7K", "XM8K", "XM5", "XM6", "XM5B", "XM6B",
             "XM5C", "XM6C", "XM5K", "XM6K",
             "XM17", "XM18", "XC3", "XC4", "XC5", "XC6", "XM19", "XM20", "XM11", "XM9", "XM10", "XM12",
             "XM15", "XM13", "XMP", "XMPK"]

Dev = tuple[str, tuple[str, ...], float, float, int]  # model, nets, W, L, m


class NetlistError(ValueError):
    pass


def parse(text: str) -> tuple[str, tuple[str, ...], dict[str, Dev]]:
    """One `.subckt` of X devices: its name, ports and devices by name. Any other line (but
    comments and blank lines), a repeated device, a missing W or L, or no `.ends` raises."""
    sub: tuple[str, tuple[str, ...]] | None = None
    devs: dict[str, Dev] = {}
    ended = False
    for n, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        tok = line.split()
        if tok[0].lower() == ".subckt" and sub is None and len(tok) >= 2:
            sub = (tok[1], tuple(tok[2:]))
        elif tok[0].lower() == ".ends" and sub is not None and not ended:
            ended = True
        elif tok[0].upper().startswith("X") and sub is not None and not ended:
            models = [i for i, t in enumerate(tok) if t.startswith("sky130_fd_pr__")]
            if len(models) != 1:
                raise NetlistError(f"line {n}: no single kit model: {line}")
            i = models[0]
            params: dict[str, str] = {}
            for t in tok[i + 1:]:
                k, eq, val = t.partition("=")
                if not eq or k.upper() in params:
                    raise NetlistError(f"line {n}: bad parameter {t!r}")
                params[k.upper()] = val
            if set(params) - {"W", "L", "M", "MULT"} or not {"W", "L"} <= set(params):
                raise NetlistError(f"line {n}: parameters {sorted(params)}")
            if "MULT" in params and params["MULT"] != params.get("M", "1"):
                raise NetlistError(f"line {n}: mult={params['MULT']} differs from m={params.get('M', '1')}")
            if tok[0] in devs:
                raise NetlistError(f"line {n}: {tok[0]} repeated")
            devs[tok[0]] = (tok[i], tuple(tok[1:i]), float(params["W"]), float(params["L"]),
                            int(params.get("M", "1")))
        else:
            raise NetlistError(f"line {n}: not understood: {line}")
    if sub is None or not ended:
        raise NetlistError("no .subckt ... .ends")
    return sub[0], sub[1], devs


def test_ports_and_device_list() -> None:
    text = ota_netlist(OtaVariant())
    name, ports, devs = parse(text)
    assert name == "ota"
    assert ports == PORTS == ("IBIAS", "VDD", "VSS", "VCM", "AZ", "INT", "INTB", "INP", "INN", "OUTP", "OUTN")
    assert list(devs) == REF_NAMES
    assert re.search(r"^\.ends ota$", text, re.M)
    head = text.splitlines()[0]
    assert head.startswith("* ota: fully differential OTA") and "variant 'ota'" in head and "generated" in head


def test_every_device_writes_the_kit_mismatch_multiplier() -> None:
    """Every instance line of the OTA writes `m=N mult=N` (pdk.multiplied): the kit's models
    scale their mismatch terms by 1/sqrt(mult), not by m."""
    lines = [ln for ln in ota_netlist(OtaVariant()).splitlines() if ln.startswith("X")]
    assert len(lines) == len(REF_NAMES)
    for ln in lines:
        m = re.search(r" m=(\d+)(?: |$)", ln)
        mult = re.search(r" mult=(\d+)(?: |$)", ln)
        assert m is not None and mult is not None and m.group(1) == mult.group(1), ln


def test_equivalent_to_the_reference_case() -> None:
    """Device by device: model, nets in order, W, L and m of the default variant equal the
    reference netlist's (m = 1 where the reference omits it)."""
    rname, rports, ref = parse(REFERENCE.read_text())
    name, ports, gen = parse(ota_netlist(OtaVariant()))
    assert (name, ports) == (rname, rports)
    assert sorted(gen) == sorted(ref)
    for d in ref:
        assert gen[d] == ref[d], d


def test_the_comparison_sees_a_change() -> None:
    """One size, one net and one device changed: the comparison finds exactly those."""
    _, _, ref = parse(REFERENCE.read_text())
    in7 = OtaVariant().in_pair.with_counts(XM1=7, XM2=7)
    _, _, gen = parse(ota_netlist(OtaVariant(in_pair=in7)))
    assert sorted(d for d in ref if gen[d] != ref[d]) == ["XM1", "XM2"]
    text = ota_netlist(OtaVariant())
    _, _, swapped = parse(text.replace("XM13 pc d9 VSS", "XM13 pc d10 VSS"))
    assert sorted(d for d in ref if swapped[d] != ref[d]) == ["XM13"]
    _, _, less = parse("\n".join(ln for ln in text.splitlines() if not ln.startswith("XMPK ")))
    assert sorted(set(ref) - set(less)) == ["XMPK"]


@pytest.mark.parametrize("bad", [
    "XM1 d1 INP tail VDD W=4 L=0.35",  # no model
    "XM1 d1 INP tail VDD sky130_fd_pr__pfet_01v8_lvt W=4",  # no L
    "XM1 d1 INP tail VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=2",  # unknown parameter
    "XM1 d1 INP tail VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 L=0.5",  # repeated parameter
    "XM1 d1 INP tail VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 m=6 mult=1",  # mult is not m
    "XM1 d1 INP tail VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 mult=6",  # mult without m
    "XMB1 d1 INP tail VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35",  # repeated device
    "R1 a b 1k",  # not a subcircuit instance
])
def test_parser_refuses_garbled(bad: str) -> None:
    text = ota_netlist(OtaVariant()).replace(".ends ota", bad + "\n.ends ota")
    with pytest.raises(NetlistError):
        parse(text)
    with pytest.raises(NetlistError):
        parse(ota_netlist(OtaVariant()).replace(".ends ota\n", ""))


def test_sizes_follow_the_variant() -> None:
    d = OtaVariant()
    v = OtaVariant(name="ota_b", in_pair=FetGroup("p", 5.0, d.in_pair.l, d.in_pair.m),
                   cm_mirror=FetGroup("n", d.cm_mirror.w, 1.5, d.cm_mirror.with_counts(XM13=9).m),
                   cap_side=5.0, nc3=2, nc5=2, nc6=6, out_n=d.out_n.with_counts(XM7=4, XM8=4),
                   steer_n=d.steer_n.with_counts(XM7B=40, XM8B=40))
    name, _, devs = parse(ota_netlist(v))
    assert name == "ota_b"
    assert devs["XM1"][2:] == devs["XM2"][2:] == (5.0, 0.35, 6)
    assert devs["XM13"][2:] == (1.0, 1.5, 9)
    assert devs["XM12"][3] == devs["XM15"][3] == 1.5
    assert [devs[c][2:] for c in ("XC3", "XC4", "XC5", "XC6")] == [(5.0, 5.0, 2), (5.0, 5.0, 2), (5.0, 5.0, 2),
                                                                  (5.0, 5.0, 6)]
    assert devs["XM7"][4] == 4 and devs["XM7B"][4] == 40


def test_device_table_uses_every_group_and_the_kit_models() -> None:
    v = OtaVariant()
    used = {r.size for r in DEVICES}
    assert used == set(v.group_fields()) | {"nc3", "nc5", "nc6"}
    # each group's devices are the table's rows of that group, in netlist order
    for g in v.group_fields():
        assert tuple(r.name for r in DEVICES if r.size == g) == OTA_GROUPS[g][1], g
    models = {d.name: d.model for d in devices(v)}
    assert {m for m in models.values()} == {pdk.NFET_LVT, pdk.PFET_LVT, pdk.CAP_MIM}
    assert [n for n, m in models.items() if m == pdk.CAP_MIM] == ["XC3", "XC4", "XC5", "XC6"]
    assert all(len(d.nets) == (2 if d.model == pdk.CAP_MIM else 4) for d in devices(v))
    assert all(d.l >= pdk.OTA_L_MIN for d in devices(v) if d.model != pdk.CAP_MIM)
    # the table's kind of each transistor is its group's
    for r in DEVICES:
        if r.kind != CAP:
            assert (OTA_GROUPS[r.size][0] == "p") == (r.kind == PFET), r.name


def test_views_layout_not_built(tmp_path: Path) -> None:
    view = ota(OtaVariant())
    assert isinstance(view, SchematicView)
    assert view.library is None and view.lef is None
    assert view.not_built == NOT_BUILT_REASON == "layout not built (a later issue)"
    assert view.ports == PORTS
    paths = view.write(tmp_path / "o")
    assert paths == {"spice": tmp_path / "o" / "ota.spice"}
    assert sorted(p.name for p in (tmp_path / "o").iterdir()) == ["ota.spice"]


def test_cli_writes_netlist_and_cell_json(tmp_path: Path) -> None:
    out = tmp_path / "o"
    assert cells_main(["--cell", "ota", "--out", str(out)]) == 0
    assert sorted(p.name for p in out.iterdir()) == ["cell.json", "ota.spice"]
    assert (out / "ota.spice").read_text() == ota_netlist(OtaVariant())
    data = json.loads((out / "cell.json").read_text())
    assert data == {"cell": "ota", "ports": list(PORTS), "variant": variant_fields(OtaVariant())}
    assert read_ota_variant(out / "cell.json") == OtaVariant()
    with pytest.raises(VariantError, match="variant fields"):
        read_variant(out / "cell.json")


def test_read_ota_variant_refuses_garbled(tmp_path: Path) -> None:
    p = tmp_path / "cell.json"
    with pytest.raises(VariantError, match="missing"):
        read_ota_variant(p)
    p.write_text("{")
    with pytest.raises(VariantError, match="not JSON"):
        read_ota_variant(p)
    fields = variant_fields(OtaVariant())
    good = {"cell": "ota", "ports": list(PORTS)}
    p.write_text(json.dumps(dict(good, variant={k: v for k, v in fields.items() if k != "nc6"})))
    with pytest.raises(VariantError, match="variant fields"):
        read_ota_variant(p)
    pair = {**OtaVariant().in_pair.to_json(), "l": 0.3}
    p.write_text(json.dumps(dict(good, variant=dict(fields, in_pair=pair))))
    with pytest.raises(VariantError, match="in_pair.l: 0.3 um is below"):
        read_ota_variant(p)


def test_default_cell_is_still_the_branch(tmp_path: Path) -> None:
    out = tmp_path / "b"
    assert cells_main(["--out", str(out)]) == 0
    assert sorted(p.name for p in out.iterdir()) == ["branch.gds", "branch.lef", "branch.spice", "cell.json"]


# ---------------------------------------------------------------- the flow's steps for the OTA


def test_provenance_ota_runs_only_the_schematic_step(tmp_path: Path) -> None:
    assert provenance.cell_steps("ota") == ("sim-schematic",)
    assert provenance.cell_steps("branch") == provenance.STEPS
    design = provenance.build_design("sim-schematic", tmp_path, "ota")
    assert design == {"netlist": tmp_path / "ota.spice", "variant": tmp_path / "cell.json",
                      "table": provenance.REPO_ROOT / "spec" / "cuquad.toml"}
    for step in ("drc", "lvs", "pex", "abut", "sim-extracted"):
        with pytest.raises(provenance.ProvenanceError, match="cell ota: .* layout is not built"):
            provenance.build_design(step, tmp_path, "ota")
        assert provenance.build_design(step, tmp_path, "branch")  # the branch keeps every step


def test_provenance_ota_design_inputs_hashed(tmp_path: Path) -> None:
    assert cells_main(["--cell", "ota", "--out", str(tmp_path)]) == 0
    before = provenance.expected("sim-schematic", tmp_path, "ota")
    roles = {r for r in before.files if r.startswith("design:")}
    assert roles == {"design:netlist", "design:variant", "design:table"}
    assert before.missing() == []
    (tmp_path / "ota.spice").write_text(ota_netlist(OtaVariant(in_pair=OtaVariant().in_pair.with_counts(XM1=7, XM2=7))))
    diffs = provenance.differences(before, provenance.expected("sim-schematic", tmp_path, "ota"))
    assert len(diffs) == 1 and diffs[0].startswith("design:netlist: made from")


def make_n(*args: str) -> str:
    """`make -n -B` of the tree's Makefile: the commands, none run (recursive makes run with -n), every
    target taken as out of date so the output does not depend on what build/ holds."""
    r = subprocess.run(["make", "-n", "-B", "--no-print-directory", "-C", str(ROOT), "VENV=/nonexistent-venv", *args],
                       capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stderr
    return r.stdout


def test_make_signoff_ota_runs_gen_sim_schematic_and_verdict() -> None:
    text = make_n("signoff", "CELL=ota")
    assert "-m cuquad.cells --cell ota --out build/ota" in text
    assert ("-m cuquad.benches --netlist build/ota/ota.spice --variant build/ota/cell.json --view schematic "
            "--out build/ota/sim/schematic") in text
    assert "-m cuquad.spec.verdict --cell ota --build build/ota --form full" in text
    assert "cuquad.signoff" not in text and "--view extracted" not in text
    assert "layout not built" not in text


def test_make_signoff_branch_unchanged() -> None:
    text = make_n("signoff")
    for step in ("drc", "lvs", "abut", "pex"):
        assert f"-m cuquad.signoff {step} --gds build/branch/branch.gds" in text
    assert "--view schematic" in text and "--view extracted" in text
    assert "-m cuquad.spec.verdict --cell branch --build build/branch --form full" in text


@pytest.mark.parametrize("target", ["drc", "lvs", "abut", "pex", "sim-extracted"])
def test_make_layout_steps_fail_for_ota(target: str) -> None:
    r = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), target, "CELL=ota"],
                       capture_output=True, text=True, timeout=120)
    assert r.returncode != 0
    assert "cell ota: layout not built (a later issue)" in r.stdout
