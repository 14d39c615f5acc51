"""The OTA variant: every rule refuses a value just past it and takes the value at it, with an
error naming the field and the rule, before any file is written (the CLI included)."""

from __future__ import annotations

import dataclasses
import json
import math
from pathlib import Path
from typing import Any

import pytest

from cuquad import pdk
from cuquad.cells.__main__ import main as cells_main
from cuquad.cells.__main__ import read_ota_variant
from cuquad.spec.table import DEFAULT_TABLE, default_limits_path, load_table, read_toml
from cuquad.variant import OTA_GROUPS, OTA_MATCHED, VCM, BranchVariant, FetGroup, OtaVariant, VariantError

# device groups whose W/L x m is tied to another's (steering = 10 x output): a change of one
# side alone breaks that rule, so a case that must be accepted changes both alike
PAIRED = {"out_n": "steer_n", "steer_n": "out_n", "out_p": "steer_p", "steer_p": "out_p"}
GROUPS = tuple(OTA_GROUPS)
DEVICES = [(g, d) for g, (_, ds) in OTA_GROUPS.items() for d in ds]


def refused(words: str, **kw: Any) -> str:
    with pytest.raises(VariantError) as e:
        OtaVariant(**kw)
    msg = str(e.value)
    assert words in msg, msg
    return msg


def group(name: str, v: OtaVariant | None = None) -> FetGroup:
    g: FetGroup = getattr(v or OtaVariant(), name)
    return g


def sized(name: str, w: float | None = None, l: float | None = None, **counts: int) -> FetGroup:
    """The default group `name` with W, L or some devices' counts changed."""
    g = group(name)
    return FetGroup(g.kind, g.w if w is None else w, g.l if l is None else l, g.with_counts(**counts).m)


def alike(name: str, part: str, value: float) -> dict[str, object]:
    """Group `name`'s `part` (w or l) set to `value`, and the same part of its paired group
    where it has one (a refused case changes one group alone: its own rule is checked before
    the steering rule)."""
    def one(n: str) -> FetGroup:
        return sized(n, w=value) if part == "w" else sized(n, l=value)
    kw: dict[str, object] = {name: one(name)}
    if name in PAIRED:
        kw[PAIRED[name]] = one(PAIRED[name])
    return kw


# ---------------------------------------------------------------- the common-mode voltage


def test_one_vcm_for_the_project() -> None:
    assert VCM == 0.40
    assert BranchVariant().vcm == VCM
    assert OtaVariant().vcm == VCM


def test_defaults_are_accepted() -> None:
    v = OtaVariant()
    assert (v.name, v.kit, v.vdd, v.ibias) == ("ota", pdk.KIT, 1.2, 10e-6)


# ---------------------------------------------------------------- name, kit, supply, bias


def test_name_and_kit() -> None:
    msg = refused("kit: 'nokit' is not supported", kit="nokit")
    assert pdk.KIT in msg
    refused("name: '9x' must be a plain identifier", name="9x")
    refused("name: 'ota-b'", name="ota-b")
    assert OtaVariant(name="ota_b").name == "ota_b"


@pytest.mark.parametrize("vcm, ok", [(0.299, False), (0.30, True), (0.40, True), (0.50, True), (0.501, False)])
def test_vcm_range(vcm: float, ok: bool) -> None:
    if ok:
        assert OtaVariant(vcm=vcm).vcm == vcm
    else:
        refused(f"vcm: {vcm} V is outside the OTA's common-mode range 0.3..0.5 V", vcm=vcm)


def test_vcm_below_vdd() -> None:
    refused("vcm: 0.45 V must be below vdd, 0.45 V", vdd=0.45, vcm=0.45)
    assert OtaVariant(vdd=0.45, vcm=0.445).vcm == 0.445
    refused("vdd: 0.0 must be greater than zero", vdd=0.0)


@pytest.mark.parametrize("ibias, ok", [(4.99e-6, False), (5e-6, True), (10e-6, True), (20e-6, True),
                                       (20.01e-6, False)])
def test_ibias_range(ibias: float, ok: bool) -> None:
    if ok:
        assert OtaVariant(ibias=ibias).ibias == ibias
    else:
        refused("ibias: ", ibias=ibias)
        refused("outside the cell's specified bias range 5e-06..2e-05 A", ibias=ibias)


@pytest.mark.parametrize("field", ["vdd", "vcm", "ibias", "in_pair.w", "in_pair.l", "cap_side"])
@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, "1"])
def test_not_a_finite_number(field: str, bad: object) -> None:
    name, _, part = field.partition(".")
    if part:
        g = group(name)
        refused(f"{field}: ", **{name: FetGroup(g.kind, bad if part == "w" else g.w, bad if part == "l" else g.l, g.m)})  # type: ignore[arg-type]
    else:
        refused(f"{field}: ", **{field: bad})


# ---------------------------------------------------------------- device sizes


def test_fields_are_conditions_groups_and_the_capacitors() -> None:
    """Every field is a condition, a device group (one per group of OTA_GROUPS) or the CM
    detector's capacitor side and counts."""
    v = OtaVariant()
    names = {f.name for f in dataclasses.fields(v)}
    assert set(v.group_fields()) == set(GROUPS) and len(GROUPS) == 20
    assert all(isinstance(getattr(v, g), FetGroup) for g in GROUPS)
    assert names - set(GROUPS) == {"name", "kit", "vdd", "vcm", "ibias", "cap_side", "nc3", "nc5", "nc6"}
    # every transistor of the OTA's table is in exactly one group
    devices = [d for g in GROUPS for d in group(g).devices()]
    assert len(devices) == len(set(devices)) == 40


@pytest.mark.parametrize("name", GROUPS)
def test_length_minimum(name: str) -> None:
    msg = refused(f"{name}.l: 0.345 um is below the OTA's minimum L, 0.35 um", **{name: sized(name, l=0.345)})
    assert "devices.ota_l_min" in msg
    assert group(name, OtaVariant(**alike(name, "l", 0.35))).l == 0.35  # type: ignore[arg-type]


@pytest.mark.parametrize("name", GROUPS)
def test_width_minimum(name: str) -> None:
    model = pdk.PFET_LVT if OTA_GROUPS[name][0] == "p" else pdk.NFET_LVT
    refused(f"{name}.w: 0.415 um is below the minimum W of {model}, 0.42 um", **{name: sized(name, w=0.415)})
    assert group(name, OtaVariant(**alike(name, "w", 0.42))).w == 0.42  # type: ignore[arg-type]


@pytest.mark.parametrize("name, part", [(g, p) for g in GROUPS for p in ("w", "l")])
def test_sizes_on_the_grid(name: str, part: str) -> None:
    base = float(getattr(group(name), part))
    def off(x: float) -> FetGroup:
        return sized(name, w=x) if part == "w" else sized(name, l=x)
    refused(f"{name}.{part}: {base + 0.002!r} um is off the 0.005 um manufacturing grid", **{name: off(base + 0.002)})
    refused(f"{name}.{part}: ", **{name: off(base + 0.0025)})
    assert getattr(group(name, OtaVariant(**alike(name, part, base + 0.005))), part) == base + 0.005  # type: ignore[arg-type]


def test_cap_side_on_the_grid() -> None:
    refused("cap_side: 6.902 um is off the 0.005 um manufacturing grid", cap_side=6.902)
    assert OtaVariant(cap_side=6.905).cap_side == 6.905


def partners(device: str) -> list[str]:
    return [b for a, b in OTA_MATCHED if a == device] + [a for a, b in OTA_MATCHED if b == device]


def counts_kw(name: str, device: str, value: int) -> dict[str, object]:
    """`device`'s count set to `value`, with its matched half and the counts tied to it by the
    steering rule kept consistent."""
    same = {device: value, **{p: value for p in partners(device)}}
    kw: dict[str, object] = {name: sized(name, **same)}
    if name in ("out_n", "out_p"):
        kw[PAIRED[name]] = sized(PAIRED[name], **{d: 10 * value for d in group(PAIRED[name]).devices()})
    elif name in ("steer_n", "steer_p"):  # one steering unit ten times as wide as the output's
        out = PAIRED[name]
        kw[out] = sized(out, **{d: 1 for d in group(out).devices()})
        kw[name] = sized(name, w=10 * group(out).w * value, **same)
    return kw


@pytest.mark.parametrize("name, device", DEVICES)
def test_counts_whole_and_at_least_one(name: str, device: str) -> None:
    for bad in (0, -1, 2.0, True):
        refused(f"{name}.{device}: {bad!r} must be a whole number of 1 or more",
                **{name: FetGroup(group(name).kind, group(name).w, group(name).l,
                                  tuple((d, bad if d == device else n) for d, n in group(name).m))})  # type: ignore[misc]
    assert group(name, OtaVariant(**counts_kw(name, device, 1))).count(device) == 1  # type: ignore[arg-type]


@pytest.mark.parametrize("name", GROUPS)
def test_a_group_s_kind_and_devices_are_the_circuit_s(name: str) -> None:
    g = group(name)
    other = "n" if g.kind == "p" else "p"
    refused(f"{name}.kind: '{other}' is not the group's kind, '{g.kind}'", **{name: FetGroup(other, g.w, g.l, g.m)})
    refused(f"{name}.m: devices", **{name: FetGroup(g.kind, g.w, g.l, g.m[:-1] + (("XNOKIT", 1),))})
    refused(f"{name}.m: devices", **{name: FetGroup(g.kind, g.w, g.l, g.m + (("XNOKIT", 1),))})
    if len(g.m) > 1:
        refused(f"{name}.m: devices", **{name: FetGroup(g.kind, g.w, g.l, tuple(reversed(g.m)))})
    refused(f"{name}: ", **{name: (g.w, g.l)})


@pytest.mark.parametrize("a, b", OTA_MATCHED)
def test_the_two_halves_have_equal_counts(a: str, b: str) -> None:
    v = OtaVariant()
    name = next(g for g in GROUPS if a in group(g).devices())
    n = group(name).count(a)
    for device in (a, b):  # either half changed alone
        msg = refused(f"{a}, {b}: the two halves' devices must be of one group with equal counts",
                      **{name: sized(name, **{device: n + 1})})
        assert f"({n + 1 if device == a else n} and {n if device == a else n + 1})" in msg
    assert group(name, v).count(b) == n


def test_nc_counts_whole_and_at_least_one() -> None:
    for field, other in (("nc3", {"nc6": 2 * 1 + 1}), ("nc5", {"nc6": 2 * 3 + 1})):
        for bad in (0, -1, 2.0, True):
            refused(f"{field}: {bad!r} must be a whole number of 1 or more", **{field: bad})
        assert getattr(OtaVariant(**{field: 1}, **other), field) == 1  # type: ignore[arg-type]


def test_nc6_count() -> None:
    refused("nc6: 0 must be a whole number of 1 or more", nc6=0)
    refused("nc6: 6 units must be 2 x nc3 + nc5 = 7", nc6=6)
    refused("nc6: 8 units must be 2 x nc3 + nc5 = 7", nc6=8)
    refused("nc6: 7 units must be 2 x nc3 + nc5 = 5", nc3=2)
    refused("nc6: 7 units must be 2 x nc3 + nc5 = 8", nc5=2)
    assert OtaVariant(nc3=2, nc5=3, nc6=7).nc6 == 7
    assert OtaVariant(nc3=1, nc5=1, nc6=3).c6 == pytest.approx(3 * OtaVariant().c_unit)


def test_cap_side_minimum() -> None:
    refused("cap_side: 0.995 um is below the capm width rule (capm.1), 1.0 um", cap_side=0.995)
    assert OtaVariant(cap_side=1.0).cap_side == 1.0


# ---------------------------------------------------------------- steering = 10 x output


def out_(name: str, w: float | None = None, l: float | None = None, m: int | None = None) -> dict[str, FetGroup]:
    g = group(name)
    counts = {} if m is None else {d: m for d in g.devices()}
    return {name: sized(name, w=w, l=l, **counts)}


@pytest.mark.parametrize("kw, ok", [
    ({}, True),
    # nMOS, by W (on the grid): 9.99 x and 10.01 x refused
    (out_("steer_n", w=9.99, m=8), False),
    (out_("steer_n", w=10.0, m=8), True),
    (out_("steer_n", w=10.01, m=8), False),
    # nMOS, by m: 999 / 1000 / 1001 units over 100
    ({**out_("out_n", m=100), **out_("steer_n", m=999)}, False),
    ({**out_("out_n", m=100), **out_("steer_n", m=1000)}, True),
    ({**out_("out_n", m=100), **out_("steer_n", m=1001)}, False),
    # the output device changed alone
    (out_("out_n", m=9), False),
    (out_("out_n", m=7), False),
    # nMOS, by L
    ({**out_("steer_n", l=0.35), **out_("out_n", l=3.5, m=80)}, True),
    (out_("steer_n", l=0.355), False),
    # pMOS, by W: 9.975 x and 10.025 x; by m: 19 and 21 of 2
    (out_("steer_p", w=1.995), False),
    (out_("steer_p", w=2.005), False),
    (out_("steer_p", m=19), False),
    (out_("steer_p", m=21), False),
    ({**out_("out_p", m=1), **out_("steer_p", m=10)}, True),
    ({**out_("out_p", w=20.0), **out_("steer_p", m=200)}, True),
    ({**out_("out_p", w=19.98), **out_("steer_p", m=200)}, False),
])
def test_steering_is_ten_times_the_output(kw: dict[str, Any], ok: bool) -> None:
    if ok:
        v = OtaVariant(**kw)
        assert v.group_of("XM7B").strength("XM7B") == pytest.approx(10 * v.group_of("XM7").strength("XM7"), rel=1e-12)
        assert v.group_of("XM5B").strength("XM5B") == pytest.approx(10 * v.group_of("XM5").strength("XM5"), rel=1e-12)
    else:
        msg = refused("must be exactly 10 x", **kw)
        side = "7" if any(k.endswith("_n") for k in kw) else "5"
        assert f"XM{side}B W/L x m" in msg and f"XM{side}'s" in msg


def test_derived_capacitances() -> None:
    v = OtaVariant()
    unit = pdk.mim_cap(6.9, 6.9)
    assert v.c_unit == unit
    assert (v.c3, v.c4, v.c5, v.c6) == (3 * unit, 3 * unit, unit, 7 * unit)
    assert v.c6 == pytest.approx(v.c3 + v.c4 + v.c5)


# ---------------------------------------------------------------- the specification's L minimum


def test_ota_l_min_is_the_specifications() -> None:
    """pdk.OTA_L_MIN (um) equals devices.ota_l_min (m) of the project's table and of the
    specification's data file; a missing file fails here."""
    table = load_table(DEFAULT_TABLE)
    assert math.isclose(pdk.OTA_L_MIN * 1e-6, table.devices.ota_l_min, rel_tol=1e-12)
    spec = read_toml(default_limits_path())
    assert math.isclose(pdk.OTA_L_MIN * 1e-6, float(spec["devices"]["ota_l_min"]), rel_tol=1e-12)
    assert table.devices.ota_n == pdk.NFET_LVT and table.devices.ota_p == pdk.PFET_LVT


# ---------------------------------------------------------------- the generator's command line


@pytest.mark.parametrize("sets, words", [
    (["kit=nokit"], "kit: 'nokit' is not supported"),
    (["in_pair.l=0.345"], "in_pair.l: 0.345 um is below the OTA's minimum L"),
    (["ibias=4.99e-6"], "ibias: "),
    (["vcm=0.501"], "vcm: 0.501 V"),
    (["steer_n.m=79"], "must be exactly 10 x"),
    (["in_pair.XM1=8"], "XM1, XM2: the two halves' devices must be of one group with equal counts"),
    (["in_pair.XM9=8"], "in_pair.XM9: not a part of the group in_pair"),
    (["in_pair.q=1"], "in_pair.q: not a part of the group in_pair"),
    (["in_pair=4"], "in_pair: not a part of the group in_pair"),
    (["nc6=6"], "nc6: 6 units"),
    (["in_pair.m=2.5"], "in_pair.m: '2.5' is not a number of the right kind"),
    (["in_pair.w=wide"], "in_pair.w: 'wide' is not a number of the right kind"),
    (["in_m=8"], "in_m: not a parameter of the OTA variant"),
    (["vdd.w=1"], "vdd.w: not a parameter of the OTA variant"),
    (["colour=red"], "colour: not a parameter of the OTA variant"),
    (["sw_l=0.5"], "sw_l: not a parameter of the OTA variant"),
])
def test_cli_refuses_bad_variant_and_writes_nothing(tmp_path: Path, capsys: pytest.CaptureFixture[str],
                                                    sets: list[str], words: str) -> None:
    out = tmp_path / "o"
    args = ["--cell", "ota", "--out", str(out)]
    for s in sets:
        args += ["--set", s]
    assert cells_main(args) == 2
    assert words in capsys.readouterr().err
    assert not out.exists()


def test_cli_sets_ota_fields(tmp_path: Path) -> None:
    out = tmp_path / "o"
    assert cells_main(["--cell", "ota", "--out", str(out), "--set", "ibias=5e-6", "--set", "in_pair.m=8",
                       "--set", "vcm=0.3", "--set", "name=ota_b", "--set", "cmp.XM10=7", "--set", "cmp.w=7.5"]) == 0
    data = json.loads((out / "cell.json").read_text())
    assert data["cell"] == "ota_b"
    want = OtaVariant(name="ota_b", ibias=5e-6, vcm=0.3, in_pair=sized("in_pair", XM1=8, XM2=8),
                      cmp=sized("cmp", w=7.5, XM10=7))
    assert data["variant"] == want.to_json()
    assert data["variant"]["in_pair"] == {"kind": "p", "w": 4.0, "l": 0.35, "m": {"XM1": 8, "XM2": 8}}
    assert read_ota_variant(out / "cell.json") == want
    assert sorted(p.name for p in out.iterdir()) == ["cell.json", "ota_b.spice"]
    assert " W=4 L=0.35 m=8 mult=8\n" in (out / "ota_b.spice").read_text()


def test_cli_missing_pdk_root_writes_nothing(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.delenv("PDK_ROOT", raising=False)
    out = tmp_path / "o"
    assert cells_main(["--cell", "ota", "--out", str(out)]) == 2
    assert not out.exists()


@pytest.mark.parametrize("edit, words", [
    (lambda v: v.pop("in_pair"), "variant fields"),
    (lambda v: v.update(colour="red"), "variant fields"),
    (lambda v: v["in_pair"].pop("m"), "not a device group's table"),
    (lambda v: v["in_pair"].update(m=[["XM1", 6], ["XM2", 6]]), "not a table of device counts"),
    (lambda v: v["in_pair"]["m"].update(XM2=7), "XM1, XM2: the two halves"),
    (lambda v: v["in_pair"].update(kind="n"), "in_pair.kind"),
    (lambda v: v.update(in_pair=[4.0, 0.35]), "not a device group's table"),
])
def test_a_garbled_cell_file_is_refused(tmp_path: Path, edit: Any, words: str) -> None:
    out = tmp_path / "o"
    assert cells_main(["--cell", "ota", "--out", str(out)]) == 0
    data = json.loads((out / "cell.json").read_text())
    assert read_ota_variant(out / "cell.json") == OtaVariant()
    edit(data["variant"])
    (out / "cell.json").write_text(json.dumps(data))
    with pytest.raises(VariantError, match=words):
        read_ota_variant(out / "cell.json")
