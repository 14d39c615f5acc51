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
from cuquad.spec.table import DEFAULT_TABLE, default_limits_path, load_table, read_toml
from cuquad.variant import VCM, BranchVariant, OtaVariant, VariantError

# device groups whose W/L x m is tied to another's (steering = 10 x output): a change of one
# side alone breaks that rule, so a case that must be accepted changes both alike
PAIRED = {"out_n": "steer_n", "steer_n": "out_n", "out_p": "steer_p", "steer_p": "out_p"}


def refused(words: str, **kw: Any) -> str:
    with pytest.raises(VariantError) as e:
        OtaVariant(**kw)
    msg = str(e.value)
    assert words in msg, msg
    return msg


def group_of(field: str) -> str:
    return field.rsplit("_", 1)[0]


def alike(field: str, value: object) -> dict[str, object]:
    """`field` set to `value`, and the same field of its paired group where it has one (a
    refused case changes `field` alone: its own rule is checked before the steering rule)."""
    kw: dict[str, object] = {field: value}
    g = group_of(field)
    if g in PAIRED and field.endswith(("_w", "_l")):
        kw[f"{PAIRED[g]}{field[len(g):]}"] = value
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


@pytest.mark.parametrize("field", ["vdd", "vcm", "ibias", "in_w", "in_l", "cap_side"])
@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, "1"])
def test_not_a_finite_number(field: str, bad: object) -> None:
    refused(f"{field}: ", **{field: bad})


# ---------------------------------------------------------------- device sizes


def test_field_classes_cover_every_size() -> None:
    """Every field is a condition, a width, a length, a count or the capacitor unit's side."""
    v = OtaVariant()
    classes = set(v.width_fields()) | set(v.length_fields()) | set(v.count_fields())
    rest = {f.name for f in dataclasses.fields(v)} - classes
    assert rest == {"name", "kit", "vdd", "vcm", "ibias", "cap_side"}
    assert len(v.width_fields()) == len(v.length_fields()) == 20


@pytest.mark.parametrize("field", OtaVariant.length_fields())
def test_length_minimum(field: str) -> None:
    msg = refused(f"{field}: 0.345 um is below the OTA's minimum L, 0.35 um", **{field: 0.345})
    assert "devices.ota_l_min" in msg
    assert getattr(OtaVariant(**alike(field, 0.35)), field) == 0.35  # type: ignore[arg-type]


@pytest.mark.parametrize("field", OtaVariant.width_fields())
def test_width_minimum(field: str) -> None:
    model = pdk.PFET_LVT if group_of(field) in {"bias_p", "vcp", "in", "out_p", "steer_p", "sw_p", "casc",
                                                 "cmp", "ref", "refk"} else pdk.NFET_LVT
    refused(f"{field}: 0.415 um is below the minimum W of {model}, 0.42 um", **{field: 0.415})
    assert getattr(OtaVariant(**alike(field, 0.42)), field) == 0.42  # type: ignore[arg-type]


@pytest.mark.parametrize("field", OtaVariant.width_fields() + OtaVariant.length_fields() + ("cap_side",))
def test_sizes_on_the_grid(field: str) -> None:
    base = float(getattr(OtaVariant(), field))
    refused(f"{field}: {base + 0.002!r} um is off the 0.005 um manufacturing grid", **{field: base + 0.002})
    refused(f"{field}: ", **{field: base + 0.0025})
    assert getattr(OtaVariant(**alike(field, base + 0.005)), field) == base + 0.005  # type: ignore[arg-type]


def counts_kw(field: str, value: int) -> dict[str, object]:
    """`field` set to `value` with the counts tied to it kept consistent."""
    kw: dict[str, object] = {field: value}
    g = group_of(field)
    if field in ("out_n_m", "out_p_m"):
        kw[f"{PAIRED[g]}_m"] = 10 * value
    elif field in ("steer_n_m", "steer_p_m"):  # one steering unit ten times as wide as the output's
        out = PAIRED[g]
        kw[f"{out}_m"] = 1
        kw[f"{g}_w"] = 10 * float(getattr(OtaVariant(), f"{out}_w")) * value
    elif field in ("nc3", "nc5"):
        v = OtaVariant()
        nc3 = value if field == "nc3" else v.nc3
        nc5 = value if field == "nc5" else v.nc5
        kw["nc6"] = 2 * nc3 + nc5
    return kw


@pytest.mark.parametrize("field", [f for f in OtaVariant.count_fields() if f != "nc6"])
def test_counts_whole_and_at_least_one(field: str) -> None:
    refused(f"{field}: 0 must be a whole number of 1 or more", **{field: 0})
    refused(f"{field}: -1 must be a whole number of 1 or more", **{field: -1})
    refused(f"{field}: 2.0 must be a whole number of 1 or more", **{field: 2.0})
    refused(f"{field}: True must be a whole number of 1 or more", **{field: True})
    assert getattr(OtaVariant(**counts_kw(field, 1)), field) == 1  # type: ignore[arg-type]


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


@pytest.mark.parametrize("kw, ok", [
    ({}, True),
    # nMOS, by W (on the grid): 9.99 x and 10.01 x refused
    ({"steer_n_w": 9.99, "steer_n_m": 8}, False),
    ({"steer_n_w": 10.0, "steer_n_m": 8}, True),
    ({"steer_n_w": 10.01, "steer_n_m": 8}, False),
    # nMOS, by m: 999 / 1000 / 1001 units over 100
    ({"out_n_m": 100, "steer_n_m": 999}, False),
    ({"out_n_m": 100, "steer_n_m": 1000}, True),
    ({"out_n_m": 100, "steer_n_m": 1001}, False),
    # the output device changed alone
    ({"out_n_m": 9}, False),
    ({"out_n_m": 7}, False),
    # nMOS, by L
    ({"steer_n_l": 0.35, "out_n_l": 3.5, "out_n_m": 80}, True),
    ({"steer_n_l": 0.355}, False),
    # pMOS, by W: 9.975 x and 10.025 x; by m: 19 and 21 of 2
    ({"steer_p_w": 1.995}, False),
    ({"steer_p_w": 2.005}, False),
    ({"steer_p_m": 19}, False),
    ({"steer_p_m": 21}, False),
    ({"out_p_m": 1, "steer_p_m": 10}, True),
    ({"out_p_w": 20.0, "steer_p_m": 200}, True),
    ({"out_p_w": 19.98, "steer_p_m": 200}, False),
])
def test_steering_is_ten_times_the_output(kw: dict[str, Any], ok: bool) -> None:
    if ok:
        v = OtaVariant(**kw)
        assert v.strength("steer_n") == pytest.approx(10 * v.strength("out_n"), rel=1e-12)
        assert v.strength("steer_p") == pytest.approx(10 * v.strength("out_p"), rel=1e-12)
    else:
        msg = refused("must be exactly 10 x", **kw)
        side = "n" if any(k.endswith(("n_w", "n_l", "n_m")) for k in kw) else "p"
        assert f"steer_{side}_w/steer_{side}_l x steer_{side}_m" in msg
        assert f"out_{side}_w/out_{side}_l x out_{side}_m" in msg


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
    (["in_l=0.345"], "in_l: 0.345 um is below the OTA's minimum L"),
    (["ibias=4.99e-6"], "ibias: "),
    (["vcm=0.501"], "vcm: 0.501 V"),
    (["steer_n_m=79"], "must be exactly 10 x"),
    (["nc6=6"], "nc6: 6 units"),
    (["in_m=2.5"], "in_m: '2.5' is not a int"),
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
    assert cells_main(["--cell", "ota", "--out", str(out), "--set", "ibias=5e-6", "--set", "in_m=8",
                       "--set", "vcm=0.3", "--set", "name=ota_b"]) == 0
    data = json.loads((out / "cell.json").read_text())
    assert data["cell"] == "ota_b"
    assert data["variant"] == dataclasses.asdict(OtaVariant(name="ota_b", ibias=5e-6, in_m=8, vcm=0.3))
    assert sorted(p.name for p in out.iterdir()) == ["cell.json", "ota_b.spice"]
    assert " W=4 L=0.35 m=8 mult=8\n" in (out / "ota_b.spice").read_text()


def test_cli_missing_pdk_root_writes_nothing(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.delenv("PDK_ROOT", raising=False)
    out = tmp_path / "o"
    assert cells_main(["--cell", "ota", "--out", str(out)]) == 2
    assert not out.exists()
