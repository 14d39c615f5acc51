"""The band-pass biquad's variant (cuquad.variant.BandpassVariant): every rule refuses a value just
past it and takes the value at it or just inside, with an error naming the field and the rule,
before any file is written (the generator's command line included).

The capacitor cases are built on a capacitor set of whole units (`whole`): each capacitor is the
default variant's count of units of the kit's nominal MIM unit, so that one capacitor (or the
unit's side) can be moved alone to just inside or just past `cap_tolerance`."""

from __future__ import annotations

import dataclasses
import math
import subprocess
import sys
from pathlib import Path
from typing import Any

import pytest

from cuquad import clock, pdk
from cuquad.cells.__main__ import bandpass_variant_from, variant_fields
from cuquad.cells.__main__ import main as cells_main
from cuquad.variant import VCM, BandpassVariant, OtaVariant, VariantError

ROOT = Path(__file__).resolve().parents[1]
CAPS = ("c1", "c2", "ci1", "ci2", "cc", "cf")
# the default variant's unit counts (C / (2 fF/um^2 x (3.385 + 0.15)^2 um^2), rounded), written
# out here rather than read from the variant
UNITS = {"c1": 20, "c2": 92, "ci1": 78, "ci2": 86, "cc": 12, "cf": 77}
NUMBERS = ("vdd", "vcm", "f_clock", "window", "edge", *CAPS, "unit_side", "cap_tolerance", "sw_w", "sw_l")


def refused(words: str, **kw: Any) -> str:
    with pytest.raises(VariantError) as e:
        BandpassVariant(**kw)
    msg = str(e.value)
    assert words in msg, msg
    return msg


def unit(side: float = 3.385) -> float:
    """One square MIM unit of `side` um by the kit's nominal model (C = CA (w + DW)(l + DW))."""
    return 2e-15 * (side + 0.15) ** 2


def whole(**kw: Any) -> dict[str, Any]:
    """Every capacitor an exact whole number of default units (UNITS), then `kw`."""
    out: dict[str, Any] = {n: UNITS[n] * unit() for n in CAPS}
    out.update(kw)
    return out


# ---------------------------------------------------------------- defaults


def test_defaults_are_accepted() -> None:
    v = BandpassVariant()
    assert (v.name, v.kit, v.vdd, v.vcm, v.f_clock) == ("bandpass", pdk.KIT, 1.2, VCM, 6.0e6)
    assert v.ota == OtaVariant() and v.ota.name != v.name
    assert v.c_unit == pytest.approx(unit(), rel=1e-12)
    assert {n: v.units(n) for n in CAPS} == UNITS
    assert v.gap == pytest.approx(1 / 6e6 / 2 - 78e-9)
    with pytest.raises(VariantError, match="not one of the biquad's capacitors"):
        v.units("c3")


def test_whole_capacitor_set_is_accepted_at_every_tolerance() -> None:
    for tol in (0.01, 1e-6):
        v = BandpassVariant(**whole(cap_tolerance=tol))
        assert {n: v.units(n) for n in CAPS} == UNITS
        assert all(v.drawn(n) == pytest.approx(getattr(v, n), rel=1e-12) for n in CAPS)


# ---------------------------------------------------------------- name, kit, OTA


def test_name_kit_and_ota() -> None:
    msg = refused("kit: 'nokit' is not supported", kit="nokit")
    assert pdk.KIT in msg
    refused("name: '9bp' must be a plain identifier", name="9bp")
    refused("name: 'band-pass'", name="band-pass")
    refused("name: ", name=3)
    refused("ota: {} is not an OTA variant", ota={})
    refused("ota.name: 'ota' is the biquad's own name", name="ota")
    refused("ota.name: 'bp' is the biquad's own name", name="bp", ota=OtaVariant(name="bp"))
    assert BandpassVariant(name="bp2").name == "bp2"
    assert BandpassVariant(ota=OtaVariant(name="ota_b")).ota.name == "ota_b"


@pytest.mark.parametrize("kw", [
    {"vdd": 1.3},  # the biquad's supply alone
    {"ota": OtaVariant(vdd=1.3)},  # the OTA's alone
    {"vcm": 0.45},
    {"ota": OtaVariant(vcm=0.45)},
    {"vdd": 1.3, "vcm": 0.45, "ota": OtaVariant(vdd=1.3)},  # the supplies equal, VCM not
    {"vdd": 1.3, "vcm": 0.45, "ota": OtaVariant(vcm=0.45)},  # VCM equal, the supplies not
])
def test_ota_supply_and_vcm_must_be_the_biquads(kw: dict[str, Any]) -> None:
    refused("ota: its vdd", **kw)
    refused("must be the biquad's", **kw)


def test_ota_supply_and_vcm_equal_are_accepted() -> None:
    v = BandpassVariant(vdd=1.3, vcm=0.45, ota=OtaVariant(vdd=1.3, vcm=0.45))
    assert (v.vdd, v.vcm, v.ota.vdd, v.ota.vcm) == (1.3, 0.45, 1.3, 0.45)


def test_vcm_below_vdd() -> None:
    refused("vcm: 0.45 V must be below vdd, 0.45 V", vdd=0.45, vcm=0.45)
    refused("vcm: 0.46 V must be below vdd, 0.45 V", vdd=0.45, vcm=0.46)


# ---------------------------------------------------------------- numbers


@pytest.mark.parametrize("field", NUMBERS)
@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, "1", True, None])
def test_not_a_finite_number(field: str, bad: object) -> None:
    refused(f"{field}: {bad!r} must be a finite number", **{field: bad})


@pytest.mark.parametrize("field", NUMBERS)
@pytest.mark.parametrize("bad", [0.0, -1.0, 0, -1e-30])
def test_not_positive(field: str, bad: float) -> None:
    refused(f"{field}: {float(bad)!r} must be greater than zero", **{field: bad})


# ---------------------------------------------------------------- sizes: grid and minima


@pytest.mark.parametrize("field", ["unit_side", "sw_w", "sw_l"])
def test_sizes_on_the_grid(field: str) -> None:
    base = float(getattr(BandpassVariant(), field))
    for off in (0.002, 0.0025, 0.001, -0.001):
        refused(f"{field}: {base + off!r} um is off the 0.005 um manufacturing grid",
                **whole(**{field: base + off}))
    kw = whole(**{field: base + 0.005}, cap_tolerance=0.01)
    assert getattr(BandpassVariant(**kw), field) == base + 0.005


def test_switch_length_minimum() -> None:
    msg = refused("sw_l: 0.145 um is below the minimum L of sky130_fd_pr__nfet_01v8_lvt, 0.15 um", sw_l=0.145)
    assert "0.15" in msg
    assert BandpassVariant(sw_l=0.15).sw_l == 0.15


def test_switch_width_minimum() -> None:
    refused("sw_w: 0.415 um is below the minimum W of sky130_fd_pr__nfet_01v8_lvt, 0.42 um", sw_w=0.415)
    assert BandpassVariant(sw_w=0.42).sw_w == 0.42


def test_unit_side_minimum() -> None:
    refused("unit_side: 0.995 um is below the capm width rule (capm.1), 1.0 um", unit_side=0.995)
    # at the rule, with capacitors of whole 1 um units
    kw: dict[str, Any] = {n: UNITS[n] * unit(1.0) for n in CAPS}
    v = BandpassVariant(unit_side=1.0, **kw)
    assert v.unit_side == 1.0 and {n: v.units(n) for n in CAPS} == UNITS


# ---------------------------------------------------------------- capacitors within cap_tolerance


def at_error(name: str, err: float, tol: float) -> dict[str, Any]:
    """Capacitor `name` set so that its whole count of units misses it by `err` (n C_unit / C - 1
    = err), the others whole, the tolerance `tol`."""
    return whole(**{name: UNITS[name] * unit() / (1 + err)}, cap_tolerance=tol)


# tol 0.004: the band of each count (+-0.4 % of 92 units is 0.37 unit) stays clear of its
# neighbours' for every capacitor, so that a value just past it is nearest no count within it
TOL = 0.004


@pytest.mark.parametrize("name", CAPS)
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_capacitor_just_past_the_tolerance(name: str, sign: int) -> None:
    past = at_error(name, sign * TOL * (1 + 1e-3), TOL)
    msg = refused(f"{name}: ", **past)
    assert f"not a whole number within cap_tolerance {TOL}" in msg
    assert f"units of {unit():.4g} F (unit side 3.385 um)" in msg
    inside = BandpassVariant(**at_error(name, sign * TOL * (1 - 1e-3), TOL))
    assert inside.units(name) == UNITS[name]


@pytest.mark.parametrize("name", ["c1", "cc"])
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_small_capacitor_past_the_default_tolerance(name: str, sign: int) -> None:
    """At the default 1 % the small capacitors (20 and 12 units) have room between counts."""
    tol = BandpassVariant().cap_tolerance
    assert tol == 0.01
    refused(f"{name}: ", **at_error(name, sign * tol * 1.001, tol))
    assert BandpassVariant(**at_error(name, sign * tol * 0.999, tol)).units(name) == UNITS[name]


@pytest.mark.parametrize("name", ["c2", "ci1", "ci2", "cf"])
def test_large_capacitor_takes_the_nearest_count(name: str) -> None:
    """Above 50 units the 1 % bands of neighbouring counts overlap: a value 1.1 % under n units
    is within 1 % of n - 1 units, and takes that count (it is drawn within the tolerance)."""
    kw = at_error(name, 0.011, 0.01)
    v = BandpassVariant(**kw)
    assert v.units(name) == UNITS[name] - 1
    assert abs(v.drawn(name) / getattr(v, name) - 1) <= 0.01


@pytest.mark.parametrize("side,ok", [
    (3.365, False),  # unit 0.989 x the default: c1's 20 units 1.13 % short of it
    (3.370, True),  # 0.992 x
    (3.400, True),  # 1.008 x
    (3.405, False),  # 1.011 x
])
def test_unit_side_moves_every_capacitor(side: float, ok: bool) -> None:
    kw = whole(unit_side=side, cap_tolerance=0.01)
    if ok:
        v = BandpassVariant(**kw)
        assert all(abs(v.drawn(n) / getattr(v, n) - 1) <= 0.01 for n in CAPS)
        assert v.units("c1") == 20 and v.units("cc") == 12
    else:
        msg = refused("c1: ", **kw)
        assert f"unit side {side} um" in msg


@pytest.mark.parametrize("name", CAPS)
def test_capacitor_of_no_unit(name: str) -> None:
    """A capacitor below half a unit rounds to a count of 0: refused."""
    for frac in (0.4, 0.5, 0.01):
        msg = refused(f"{name}: ", **whole(**{name: frac * unit()}))
        assert "not a whole number within cap_tolerance" in msg
    v = BandpassVariant(**whole(**{name: unit()}))
    assert v.units(name) == 1


# ---------------------------------------------------------------- the clock


def test_clock_window_leaving_no_gap() -> None:
    # the gap T/2 - window must exceed the 1 ns edge: a 0.999 ns gap is refused, 1.001 ns taken
    msg = refused("f_clock, window, edge: ", f_clock=1 / (2 * (78e-9 + 0.999e-9)))
    assert "leaves a gap of 0.999 ns" in msg and "no room for the 1 ns falling edge" in msg
    assert BandpassVariant(f_clock=1 / (2 * (78e-9 + 1.001e-9))).gap == pytest.approx(1.001e-9, rel=1e-9)
    assert BandpassVariant(f_clock=6.3e6).gap == pytest.approx(1 / 6.3e6 / 2 - 78e-9)
    refused("f_clock, window, edge: ", f_clock=6.4e6)
    refused("f_clock, window, edge: ", f_clock=12e6)
    # by the window at 6 MHz (half period 83.33 ns)
    assert BandpassVariant(window=82.3e-9).gap == pytest.approx(1.0333e-9, rel=1e-3)
    refused("f_clock, window, edge: ", window=82.4e-9)
    refused("f_clock, window, edge: ", window=83.4e-9)
    # an edge as long as the window, or longer than the gap
    refused("f_clock, window, edge: ", edge=78e-9)
    refused("f_clock, window, edge: ", edge=5.4e-9)
    assert BandpassVariant(edge=5.3e-9).edge == 5.3e-9
    assert isinstance(BandpassVariant().clock(), clock.Clock)


# ---------------------------------------------------------------- the generator's command line


def args(out: Path, sets: list[str]) -> list[str]:
    a = ["--cell", "bandpass", "--out", str(out)]
    for s in sets:
        a += ["--set", s]
    return a


BAD_SETS = [
    (["kit=nokit"], "kit: 'nokit' is not supported"),
    (["c1=1e-15"], "c1: "),  # a count of 0
    (["cc=0.31e-12"], "cc: "),  # 12.4 units, 3.3 % from 12
    (["unit_side=3.387"], "unit_side: 3.387 um is off the 0.005 um manufacturing grid"),
    (["sw_w=10.001"], "sw_w: "),
    (["sw_l=0.352"], "sw_l: "),
    (["sw_l=0.145"], "sw_l: 0.145 um is below the minimum L"),
    (["vdd=1.3"], "ota: its vdd 1.2 V"),
    (["ota.vcm=0.45"], "ota: its vdd 1.2 V and vcm 0.45 V"),
    (["f_clock=6.4e6"], "f_clock, window, edge: "),
    (["window=83e-9"], "f_clock, window, edge: "),
    (["c2=nan"], "c2: nan must be a finite number"),
    (["f_clock=inf"], "f_clock: inf must be a finite number"),
    (["c1=abc"], "c1: 'abc' is not a float"),
    (["colour=red"], "colour: not a parameter of the band-pass variant"),
    (["ota=x"], "ota: not a parameter of the band-pass variant"),
    (["ota.colour=red"], "colour: not a parameter of the OTA variant"),
    (["ota.in_pair.l=0.345"], "in_pair.l: 0.345 um is below the OTA's minimum L"),
    (["name=ota"], "ota.name: 'ota' is the biquad's own name"),
]


@pytest.mark.parametrize("sets, words", BAD_SETS, ids=[" ".join(s) for s, _ in BAD_SETS])
def test_cli_refuses_bad_variant_and_writes_nothing(tmp_path: Path, capsys: pytest.CaptureFixture[str],
                                                    sets: list[str], words: str) -> None:
    absent = tmp_path / "absent"
    assert cells_main(args(absent, sets)) == 2
    assert words in capsys.readouterr().err
    assert not absent.exists()
    empty = tmp_path / "empty"
    empty.mkdir()
    assert cells_main(args(empty, sets)) == 2
    assert list(empty.iterdir()) == []


@pytest.mark.parametrize("sets, words", [
    (["c1=1e-15"], "c1: "),
    (["ota.vdd=1.3"], "must be the biquad's"),
    (["sw_l=0.1"], "sw_l: 0.1 um is below"),
])
def test_cli_as_a_process_exits_2_and_leaves_the_folder_empty(tmp_path: Path, sets: list[str],
                                                              words: str) -> None:
    out = tmp_path / "o"
    out.mkdir()
    r = subprocess.run([sys.executable, "-m", "cuquad.cells", *args(out, sets)], cwd=ROOT,
                       capture_output=True, text=True, timeout=120)
    assert r.returncode == 2, r.stderr
    assert words in r.stderr and r.stdout == ""
    assert list(out.iterdir()) == []


def test_cli_sets_fields_of_the_biquad_and_its_ota(tmp_path: Path) -> None:
    v = bandpass_variant_from(["vdd=1.3", "ota.vdd=1.3", "sw_w=5", "ota.in_pair.m=8", "name=bp2"])
    in8 = OtaVariant().in_pair.with_counts(XM1=8, XM2=8)
    assert v == BandpassVariant(name="bp2", vdd=1.3, sw_w=5.0, ota=OtaVariant(vdd=1.3, in_pair=in8))
    assert variant_fields(v)["ota"]["in_pair"]["m"] == {"XM1": 8, "XM2": 8}  # type: ignore[index]
