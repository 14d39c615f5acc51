"""The band-pass biquad's netlist and cell file, read independently of the generator.

The netlist is parsed from its text (`parse`) and compared with the connections written out in
this file (OTA_PINS, CAPS, SWITCHES below, not the generator's tables): two instances of the
OTA's subcircuit, the phases (stage 1's x-y switches on INT and x-out switches on AZ, stage 2's
the other way round, each stage's OTA auto-zeroing in the phase of its x-out switches), Cf
crossed between the sides, C2 from o1 to x2, Cc across x2 and the output, every capacitor a
whole number of square cap_mim_m3_1 units equal to the variant's count, every switch an
nfet_01v8_lvt with its body on VSS. `structure` lists every difference; a test changes the
netlist one connection at a time and checks that each change is found. Then cell.json: written
by the generator, read back (read_bandpass_variant), and refused when garbled."""

from __future__ import annotations

import dataclasses
import json
import math
from dataclasses import dataclass
from pathlib import Path
from typing import Any

import pytest

from cuquad.cells.__main__ import main as cells_main
from cuquad.cells.__main__ import read_bandpass_variant, read_ota_variant, read_variant, variant_fields
from cuquad.cells.bandpass import bandpass, bandpass_netlist
from cuquad.cells.view import SchematicView
from cuquad.variant import BandpassVariant, OtaVariant, VariantError

NFET = "sky130_fd_pr__nfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# ------------------------------------------------------------------ what the netlist must hold
PORTS = ("VDD", "VSS", "VCM", "IBIAS1", "IBIAS2", "AZ", "AZB", "INT", "INTB", "INP", "INN", "OUTP", "OUTN")
OTA_PORTS = ("IBIAS", "VDD", "VSS", "VCM", "AZ", "INT", "INTB", "INP", "INN", "OUTP", "OUTN")
# Each OTA instance, pin -> net. A stage's P-side output (o1p, and OUTP for stage 2) is its OTA's
# OUTN pin: the OTA's INP to OUTP is non-inverting, so the feedback from x_p closes through OUTN.
OTA_PINS: dict[str, dict[str, str]] = {
    "XO1": {"IBIAS": "IBIAS1", "VDD": "VDD", "VSS": "VSS", "VCM": "VCM", "AZ": "AZ", "INT": "INT",
            "INTB": "INTB", "INP": "x1p", "INN": "x1n", "OUTP": "o1n", "OUTN": "o1p"},
    "XO2": {"IBIAS": "IBIAS2", "VDD": "VDD", "VSS": "VSS", "VCM": "VCM", "AZ": "INT", "INT": "AZ",
            "INTB": "AZB", "INP": "x2p", "INN": "x2n", "OUTP": "OUTN", "OUTN": "OUTP"},
}
# Capacitors: instance -> (top plate, bottom plate, the variant's field)
CAPS: dict[str, tuple[str, str, str]] = {
    "XC1P": ("x1p", "INP", "c1"), "XC1N": ("x1n", "INN", "c1"),
    "XCI1P": ("y1p", "o1p", "ci1"), "XCI1N": ("y1n", "o1n", "ci1"),
    "XCFP": ("x1p", "OUTN", "cf"), "XCFN": ("x1n", "OUTP", "cf"),
    "XC2P": ("x2p", "o1p", "c2"), "XC2N": ("x2n", "o1n", "c2"),
    "XCI2P": ("y2p", "OUTP", "ci2"), "XCI2N": ("y2n", "OUTN", "ci2"),
    "XCCP": ("x2p", "OUTP", "cc"), "XCCN": ("x2n", "OUTN", "cc"),
}
# Switches: instance -> (channel net, gate, channel net); the body is VSS
SWITCHES: dict[str, tuple[str, str, str]] = {
    "XS1IP": ("x1p", "INT", "y1p"), "XS1IN": ("x1n", "INT", "y1n"),
    "XS1AP": ("x1p", "AZ", "o1p"), "XS1AN": ("x1n", "AZ", "o1n"),
    "XS2IP": ("x2p", "AZ", "y2p"), "XS2IN": ("x2n", "AZ", "y2n"),
    "XS2AP": ("x2p", "INT", "OUTP"), "XS2AN": ("x2n", "INT", "OUTN"),
}
COMPLEMENT = {"AZ": "AZB", "INT": "INTB"}


# ------------------------------------------------------------------ a parser of its own
class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Inst:
    nets: tuple[str, ...]
    master: str  # a subcircuit or a kit model
    params: dict[str, str]


@dataclass(frozen=True)
class Subckt:
    ports: tuple[str, ...]
    insts: dict[str, Inst]


def parse(text: str) -> dict[str, Subckt]:
    """Every `.subckt` of a netlist of X instances: its ports and its instances by name. Comment
    and blank lines are skipped; anything else outside a subcircuit, a nested or unterminated
    subcircuit, an `.ends` naming another one, a repeated instance or parameter raises."""
    out: dict[str, Subckt] = {}
    cur: tuple[str, tuple[str, ...], dict[str, Inst]] | None = None
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        tok = line.split()
        key = tok[0].lower()
        if key == ".subckt":
            if cur is not None or len(tok) < 2 or tok[1] in out:
                raise NetlistError(f"line {n}: .subckt here is not understood: {line}")
            cur = (tok[1], tuple(tok[2:]), {})
        elif key == ".ends":
            if cur is None or tok[1:] != [cur[0]]:
                raise NetlistError(f"line {n}: {line} closes no open subcircuit of that name")
            out[cur[0]] = Subckt(cur[1], cur[2])
            cur = None
        elif key.startswith("x") and cur is not None:
            k = next((i for i, t in enumerate(tok) if "=" in t), len(tok))
            if k < 3:
                raise NetlistError(f"line {n}: no nets and master: {line}")
            params: dict[str, str] = {}
            for t in tok[k:]:
                name, eq, val = t.partition("=")
                if not eq or name.upper() in params or "=" in val:
                    raise NetlistError(f"line {n}: bad parameter {t!r}")
                params[name.upper()] = val
            if tok[0] in cur[2]:
                raise NetlistError(f"line {n}: {tok[0]} repeated")
            cur[2][tok[0]] = Inst(tuple(tok[1:k - 1]), tok[k - 1], params)
        else:
            raise NetlistError(f"line {n}: not understood: {line}")
    if cur is not None:
        raise NetlistError(f".subckt {cur[0]} has no .ends")
    return out


def structure(text: str, v: BandpassVariant) -> list[str]:
    """Every way the netlist's biquad differs from the connections above and the variant's sizes
    (empty: none)."""
    bad: list[str] = []
    subs = parse(text)
    if set(subs) != {v.name, v.ota.name}:
        return [f"subcircuits {sorted(subs)}, expected {sorted({v.name, v.ota.name})}"]
    ota_ports = subs[v.ota.name].ports
    if ota_ports != OTA_PORTS:
        bad.append(f"OTA ports {ota_ports}")
    top = subs[v.name]
    if top.ports != PORTS:
        bad.append(f"biquad ports {top.ports}")
    want = set(OTA_PINS) | set(CAPS) | set(SWITCHES)
    if set(top.insts) != want:
        bad.append(f"instances: extra {sorted(set(top.insts) - want)}, missing {sorted(want - set(top.insts))}")
    for name, pins in OTA_PINS.items():
        i = top.insts.get(name)
        if i is None:
            continue
        if i.master != v.ota.name or i.params or len(i.nets) != len(ota_ports):
            bad.append(f"{name}: master {i.master}, params {i.params}, {len(i.nets)} nets")
            continue
        got = dict(zip(ota_ports, i.nets))
        for pin, net in pins.items():
            if got.get(pin) != net:
                bad.append(f"{name}.{pin}: {got.get(pin)}, expected {net}")
    side = f"{v.unit_side:.6g}"
    for name, (a, b, fieldname) in CAPS.items():
        i = top.insts.get(name)
        if i is None:
            continue
        if i.master != MIM or i.nets != (a, b):
            bad.append(f"{name}: {i.nets} {i.master}, expected ({a}, {b}) {MIM}")
        if i.params.get("W") != side or i.params.get("L") != side or set(i.params) != {"W", "L", "M", "MULT"}:
            bad.append(f"{name}: params {i.params}, expected W = L = {side}, m and mult")
            continue
        if i.params["MULT"] != i.params["M"]:
            bad.append(f"{name}: mult={i.params['MULT']} differs from m={i.params['M']} (the kit's mismatch "
                       "multiplier)")
        m = int(i.params["M"])
        unit = 2e-15 * (float(i.params["W"]) + 0.15) * (float(i.params["L"]) + 0.15)
        value = float(getattr(v, fieldname))
        if m != v.units(fieldname) or m != round(value / unit) or m < 1:
            bad.append(f"{name}: m={m}, the variant's {fieldname} is {v.units(fieldname)} units "
                       f"({value / unit:.3f} of {unit:.4g} F)")
    for name, (a, g, b) in SWITCHES.items():
        i = top.insts.get(name)
        if i is None:
            continue
        if i.master != NFET or i.nets != (a, g, b, "VSS"):
            bad.append(f"{name}: {i.nets} {i.master}, expected ({a}, {g}, {b}, VSS) {NFET}")
        if i.params != {"W": f"{v.sw_w:.6g}", "L": f"{v.sw_l:.6g}", "M": "1", "MULT": "1"}:
            bad.append(f"{name}: params {i.params}")
    return bad


def default_text() -> str:
    return bandpass_netlist(BandpassVariant())


# ------------------------------------------------------------------ the netlist
def test_default_netlist_has_the_expected_structure() -> None:
    assert structure(default_text(), BandpassVariant()) == []


def test_ports_subcircuits_and_header() -> None:
    text = default_text()
    subs = parse(text)
    assert list(subs) == ["ota", "bandpass"]  # the OTA's subcircuit first, then the biquad's
    assert subs["bandpass"].ports == PORTS
    assert text.splitlines()[0].startswith("* bandpass: band-pass AZI biquad")
    assert "c1 20, c2 92, ci1 78, ci2 86, cc 12, cf 77" in text.splitlines()[1]
    assert sum(1 for ln in text.splitlines() if ln.lower().startswith(".subckt")) == 2


def test_two_ota_instances_and_their_phases() -> None:
    top = parse(default_text())["bandpass"]
    otas = {n: i for n, i in top.insts.items() if i.master == "ota"}
    assert sorted(otas) == ["XO1", "XO2"]
    pins = {n: dict(zip(OTA_PORTS, i.nets)) for n, i in otas.items()}
    for stage, ota_name in (("1", "XO1"), ("2", "XO2")):
        p = pins[ota_name]
        # the stage's switches as the netlist has them (channel, gate, channel)
        xy = [top.insts[f"XS{stage}I{s}"].nets[:3] for s in "PN"]
        xo = [top.insts[f"XS{stage}A{s}"].nets[:3] for s in "PN"]
        assert sorted(n for n in top.insts if n.startswith(f"XS{stage}")) == sorted(
            f"XS{stage}{k}{s}" for k in "IA" for s in "PN")
        # x-y switches close in the OTA's integrate phase, x-out switches in its auto-zero phase
        assert {g for _, g, _ in xy} == {p["INT"]} and {g for _, g, _ in xo} == {p["AZ"]}
        assert p["AZ"] != p["INT"] and p["INTB"] == COMPLEMENT[p["INT"]]
        # the x-out switch ties the OTA's input to the output of opposite sign (negative feedback)
        for (x, _, out), (inp, outp) in zip(xo, (("INP", "OUTN"), ("INN", "OUTP"))):
            assert (x, out) == (p[inp], p[outp])
    # stage 1 integrates in INT and auto-zeroes in AZ; stage 2 the other way round
    assert (pins["XO1"]["INT"], pins["XO1"]["AZ"]) == ("INT", "AZ")
    assert (pins["XO2"]["INT"], pins["XO2"]["AZ"]) == ("AZ", "INT")
    assert top.insts["XS1IP"].nets[1] == "INT" and top.insts["XS1AP"].nets[1] == "AZ"
    assert top.insts["XS2IP"].nets[1] == "AZ" and top.insts["XS2AP"].nets[1] == "INT"


def test_capacitor_topology() -> None:
    top = parse(default_text())["bandpass"]
    o1 = dict(zip(OTA_PORTS, top.insts["XO1"].nets))
    o2 = dict(zip(OTA_PORTS, top.insts["XO2"].nets))
    caps = {n: i.nets for n, i in top.insts.items() if i.master == MIM}
    assert len(caps) == 12
    for s, other in (("P", "N"), ("N", "P")):
        x1, x2 = o1[f"IN{s}"], o2[f"IN{s}"]
        # the same side's outputs: the OTAs' pins of the other sign
        out1, out2 = o1[f"OUT{other}"], o2[f"OUT{other}"]
        assert caps[f"XC1{s}"] == (x1, f"IN{s}")
        assert caps[f"XCI1{s}"][1] == out1 and caps[f"XCI1{s}"][0].startswith("y1")
        # Cf crossed: from stage 2's output of the other side back to this side's x1
        assert caps[f"XCF{s}"] == (x1, f"OUT{other}") and f"OUT{other}" == o2[f"OUT{s}"]
        assert caps[f"XC2{s}"] == (x2, out1)  # C2: stage 1's output to x2
        assert caps[f"XCI2{s}"][1] == out2 == f"OUT{s}"
        assert caps[f"XCC{s}"] == (x2, out2)  # Cc across x2 and the output
    # Cc is not switched: neither of its nets is a y node
    assert not any(n.startswith("y") for n in caps["XCCP"] + caps["XCCN"])


def test_every_net_has_two_connections_and_every_port_is_used() -> None:
    top = parse(default_text())["bandpass"]
    count: dict[str, int] = {}
    for i in top.insts.values():
        for net in i.nets:
            count[net] = count.get(net, 0) + 1
    internal = {n for n in count if n not in PORTS}
    assert internal == {"x1p", "x1n", "y1p", "y1n", "o1p", "o1n", "x2p", "x2n", "y2p", "y2n"}
    assert all(count[n] >= 2 for n in internal), count
    assert set(PORTS) <= set(count)


def test_unit_counts_follow_the_variant() -> None:
    v = BandpassVariant(c1=0.25e-12, cc=0.5e-12, unit_side=3.39, sw_w=5.0, sw_l=0.5,
                        ota=OtaVariant(name="ota_b"))
    text = bandpass_netlist(v)
    assert structure(text, v) == []
    top = parse(text)["bandpass"]
    assert top.insts["XC1P"].params == {"W": "3.39", "L": "3.39", "M": "10", "MULT": "10"}
    assert top.insts["XCCN"].params["M"] == "20"
    assert top.insts["XO1"].master == top.insts["XO2"].master == "ota_b"
    assert top.insts["XS2AN"].params == {"W": "5", "L": "0.5", "M": "1", "MULT": "1"}
    assert structure(text, BandpassVariant()) != []  # read against another variant: differs


# Each change of one connection or size, and the difference `structure` must report.
CHANGES = [
    ("XS1IP x1p INT y1p", "XS1IP x1p AZ y1p", "XS1IP"),  # a switch on the wrong phase
    ("XS2AN x2n INT OUTN", "XS2AN x2n AZ OUTN", "XS2AN"),
    ("XCFP x1p OUTN", "XCFP x1p OUTP", "XCFP"),  # Cf not crossed
    ("XC2N x2n o1n", "XC2N x2n o1p", "XC2N"),  # C2 from the wrong side
    ("XCCP x2p OUTP", "XCCP y2p OUTP", "XCCP"),  # Cc switched
    ("XO2 IBIAS2 VDD VSS VCM INT AZ AZB", "XO2 IBIAS2 VDD VSS VCM AZ INT INTB", "XO2.AZ"),
    ("x2p x2n OUTN OUTP ota", "x2p x2n OUTP OUTN ota", "XO2.OUTP"),  # positive feedback
    ("XS1AP x1p AZ o1p VSS", "XS1AP x1p AZ o1p VCM", "XS1AP"),  # body not on VSS
    ("XS1AP x1p AZ o1p VSS sky130_fd_pr__nfet_01v8_lvt", "XS1AP x1p AZ o1p VSS sky130_fd_pr__pfet_01v8_lvt",
     "XS1AP"),
    ("XS2IN x2n AZ y2n VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.35 m=1 mult=1",
     "XS2IN x2n AZ y2n VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.35 m=2 mult=2", "XS2IN"),
    ("L=3.385 m=12 mult=12\nXCCN", "L=3.385 m=13 mult=13\nXCCN", "XCCP: m=13"),  # one unit too many
    ("L=3.385 m=86 mult=86\nXCI2N", "L=3.385 m=86\nXCI2N", "XCI2P"),  # the multiplier dropped
    ("L=3.385 m=92 mult=92\nXC2N", "L=3.385 m=92 mult=1\nXC2N", "XC2P: mult=1"),  # the multiplier wrong
    ("XCI1N y1n o1n sky130_fd_pr__cap_mim_m3_1 W=3.385", "XCI1N y1n o1n sky130_fd_pr__cap_mim_m3_1 W=3.39",
     "XCI1N"),
]


@pytest.mark.parametrize("old, new, words", CHANGES, ids=[w for _, _, w in CHANGES])
def test_structure_sees_each_change(old: str, new: str, words: str) -> None:
    text = default_text()
    assert text.count(old) == 1, old
    found = structure(text.replace(old, new), BandpassVariant())
    assert found and all(words.split(":")[0].split(".")[0] in f for f in found), found
    assert any(f.startswith(words.split(":")[0]) for f in found), found


def test_structure_sees_a_missing_or_extra_device() -> None:
    text = default_text()
    less = "\n".join(ln for ln in text.splitlines() if not ln.startswith("XS2IP "))
    assert structure(less, BandpassVariant()) == ["instances: extra [], missing ['XS2IP']"]
    more = text.replace(".ends bandpass", "XS9 x1p AZ x1n VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.35 m=1\n"
                                          ".ends bandpass")
    assert structure(more, BandpassVariant()) == ["instances: extra ['XS9'], missing []"]


@pytest.mark.parametrize("bad", [
    "R1 a b 1k",  # not a subcircuit instance
    "XC1P x1p INP sky130_fd_pr__cap_mim_m3_1 W=1 L=1",  # repeated instance
    "XQ a b m W=1 W=2",  # repeated parameter
    ".subckt inner a b",  # nested
])
def test_parser_refuses_garbled(bad: str) -> None:
    with pytest.raises(NetlistError):
        parse(default_text().replace(".ends bandpass", bad + "\n.ends bandpass"))
    with pytest.raises(NetlistError):
        parse(default_text().replace(".ends bandpass\n", ""))
    with pytest.raises(NetlistError):
        parse(default_text().replace(".ends bandpass", ".ends ota"))


# ------------------------------------------------------------------ views and cell.json
def test_view_is_the_netlist_with_the_layout_not_built(tmp_path: Path) -> None:
    view = bandpass(BandpassVariant())
    assert isinstance(view, SchematicView)
    assert view.library is None and view.lef is None and view.not_built
    assert view.ports == PORTS
    assert view.write(tmp_path / "o") == {"spice": tmp_path / "o" / "bandpass.spice"}


def test_cli_writes_netlist_and_cell_json_and_reads_it_back(tmp_path: Path) -> None:
    out = tmp_path / "o"
    assert cells_main(["--cell", "bandpass", "--out", str(out)]) == 0
    assert sorted(p.name for p in out.iterdir()) == ["bandpass.spice", "cell.json"]
    assert (out / "bandpass.spice").read_text() == default_text()
    data = json.loads((out / "cell.json").read_text())
    assert data == {"cell": "bandpass", "ports": list(PORTS), "variant": variant_fields(BandpassVariant())}
    assert read_bandpass_variant(out / "cell.json") == BandpassVariant()
    for other in (read_variant, read_ota_variant):  # the other cells' readers refuse it
        with pytest.raises(VariantError, match="variant fields"):
            other(out / "cell.json")


def test_cell_json_round_trip_of_a_changed_variant(tmp_path: Path) -> None:
    out = tmp_path / "o"
    sets = ["name=bp2", "vdd=1.3", "ota.vdd=1.3", "ota.in_pair.m=8", "ota.name=ota_b", "cc=0.325e-12", "sw_w=5"]
    args = ["--cell", "bandpass", "--out", str(out)]
    for s in sets:
        args += ["--set", s]
    assert cells_main(args) == 0
    v = read_bandpass_variant(out / "cell.json")
    assert v == BandpassVariant(name="bp2", vdd=1.3, cc=0.325e-12, sw_w=5.0,
                                ota=OtaVariant(name="ota_b", vdd=1.3,
                                               in_pair=OtaVariant().in_pair.with_counts(XM1=8, XM2=8)))
    assert v.units("cc") == 13
    assert structure((out / "bp2.spice").read_text(), v) == []


def good_cell() -> dict[str, Any]:
    return {"cell": "bandpass", "ports": list(PORTS), "variant": variant_fields(BandpassVariant())}


def variant_edit(change: Any) -> dict[str, Any]:
    d = good_cell()
    change(d["variant"])
    return d


GARBLED: list[tuple[str, Any, str]] = [
    ("not_json", "{", "not JSON"),
    ("not_a_table", "[1, 2]", "no `variant` table"),
    ("no_variant", json.dumps({"cell": "bandpass", "ports": list(PORTS)}), "no `variant` table"),
    ("variant_a_list", json.dumps(dict(good_cell(), variant=[1])), "no `variant` table"),
    ("field_missing", variant_edit(lambda v: v.pop("cf")), "variant fields"),
    ("field_extra", variant_edit(lambda v: v.update(c3=1e-12)), "variant fields"),
    ("ota_missing", variant_edit(lambda v: v.pop("ota")), "variant fields"),
    ("ota_null", variant_edit(lambda v: v.update(ota=None)), "not an OTA variant's table"),
    ("ota_a_list", variant_edit(lambda v: v.update(ota=[])), "not an OTA variant's table"),
    ("ota_field_missing", variant_edit(lambda v: v["ota"].pop("nc6")), "not an OTA variant's table"),
    ("ota_field_extra", variant_edit(lambda v: v["ota"].update(sw_l=0.5)), "not an OTA variant's table"),
    ("ota_bad_value", variant_edit(lambda v: v["ota"]["in_pair"].update(l=0.3)), "in_pair.l: 0.3 um is below"),
    ("ota_group_garbled", variant_edit(lambda v: v["ota"]["in_pair"].pop("m")), "not a device group's table"),
    ("ota_other_supply", variant_edit(lambda v: v["ota"].update(vdd=1.3)), "must be the biquad's"),
    ("count_of_zero", variant_edit(lambda v: v.update(c1=1e-15)), "c1: "),
    ("nan", variant_edit(lambda v: v.update(c2=math.nan)), "c2: nan must be a finite number"),
    ("string", variant_edit(lambda v: v.update(sw_w="10")), "sw_w: '10' must be a finite number"),
    ("null", variant_edit(lambda v: v.update(unit_side=None)), "unit_side: None must be a finite number"),
    ("off_grid", variant_edit(lambda v: v.update(sw_l=0.352)), "sw_l: 0.352 um is off"),
]


@pytest.mark.parametrize("content, words", [(c, w) for _, c, w in GARBLED], ids=[n for n, _, _ in GARBLED])
def test_garbled_cell_json_is_refused(tmp_path: Path, content: Any, words: str) -> None:
    p = tmp_path / "cell.json"
    p.write_text(content if isinstance(content, str) else json.dumps(content))
    with pytest.raises(VariantError) as e:
        read_bandpass_variant(p)
    assert words in str(e.value), str(e.value)


def test_missing_cell_json_is_refused(tmp_path: Path) -> None:
    with pytest.raises(VariantError, match="cell file is missing"):
        read_bandpass_variant(tmp_path / "cell.json")


def test_cli_missing_pdk_root_writes_nothing(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.delenv("PDK_ROOT", raising=False)
    out = tmp_path / "o"
    assert cells_main(["--cell", "bandpass", "--out", str(out)]) == 2
    assert not out.exists()
