"""spec/cuquad.toml against the cuquad specification (its data file, found as cuquad.spec.table says).

The table must hold every value of the spec unchanged; garbled copies of either file (limits
eased or tightened just past, corners, rc pairs, rows, cells and faults removed or changed, a
file missing or not parseable) must make the comparison fail."""

from __future__ import annotations

import re
import shutil
import tomllib
from pathlib import Path
from typing import Any

import pytest

from cuquad.spec import table as T
from cuquad.spec.table import SpecError, compare_with_spec, load_table

REPO = Path(__file__).resolve().parents[1]
TABLE = REPO / "spec" / "cuquad.toml"
CASES = REPO / "tests" / "cases" / "spec"
GARBLES: list[dict[str, Any]] = tomllib.loads((CASES / "garbles.toml").read_text())["garble"]
VIEWS_BUILT: list[dict[str, Any]] = tomllib.loads((CASES / "views_built.toml").read_text())["case"]


def limits_path() -> Path:
    p = T.default_limits_path()
    if not p.is_file():
        raise AssertionError(f"the spec of record is missing at {p}; set CUQUAD_SPEC")
    return p


def test_default_limits_path_is_beside_the_repo(monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.delenv(T.ENV_SPEC, raising=False)
    assert T.default_limits_path() == REPO.parent / "shared" / "spec" / "limits.toml"


def test_env_overrides_limits_path(monkeypatch: pytest.MonkeyPatch, tmp_path: Path) -> None:
    monkeypatch.setenv(T.ENV_SPEC, str(tmp_path))
    assert T.default_limits_path() == tmp_path / "limits.toml"
    monkeypatch.setenv(T.ENV_SPEC, str(tmp_path / "x.toml"))
    assert T.default_limits_path() == tmp_path / "x.toml"


def test_table_equals_spec() -> None:
    diffs = compare_with_spec(TABLE, limits_path())
    assert diffs == [], "\n".join(diffs)


def test_table_equals_spec_with_default_paths() -> None:
    assert compare_with_spec() == []


def test_env_pointing_at_missing_spec_is_an_error(monkeypatch: pytest.MonkeyPatch, tmp_path: Path) -> None:
    monkeypatch.setenv(T.ENV_SPEC, str(tmp_path / "nowhere" / "limits.toml"))
    with pytest.raises(SpecError, match="missing"):
        compare_with_spec(TABLE)


def _outcome(table: Path, limits: Path) -> str:
    try:
        return "\n".join(compare_with_spec(table, limits))
    except SpecError as e:
        return f"error: {e}"


@pytest.fixture()
def copies(tmp_path: Path) -> dict[str, Path]:
    t = tmp_path / "cuquad.toml"
    lim = tmp_path / "limits.toml"
    shutil.copy(TABLE, t)
    shutil.copy(limits_path(), lim)
    return {"table": t, "limits": lim}


def test_unchanged_copies_agree(copies: dict[str, Path]) -> None:
    assert _outcome(copies["table"], copies["limits"]) == ""


@pytest.mark.parametrize("garble", GARBLES, ids=[g["id"] for g in GARBLES])
def test_garbled_copy_fails(copies: dict[str, Path], garble: dict[str, Any]) -> None:
    path = copies[garble["file"]]
    text = path.read_text()
    assert text.count(garble["old"]) == 1, f"case {garble['id']}: `old` must occur exactly once"
    path.write_text(text.replace(garble["old"], garble["new"]))
    out = _outcome(copies["table"], copies["limits"])
    assert out, f"case {garble['id']}: the garbled copy compared equal"
    assert garble["expect"] in out, out


@pytest.mark.parametrize("which", ["table", "limits"])
def test_missing_file_is_an_error(copies: dict[str, Path], which: str) -> None:
    copies[which].unlink()
    with pytest.raises(SpecError, match="missing"):
        compare_with_spec(copies["table"], copies["limits"])


@pytest.mark.parametrize("which", ["table", "limits"])
def test_unparseable_file_is_an_error(copies: dict[str, Path], which: str) -> None:
    shutil.copy(CASES / "not_toml.toml", copies[which])
    with pytest.raises(SpecError, match="not parseable"):
        compare_with_spec(copies["table"], copies["limits"])


@pytest.mark.parametrize("which", ["table", "limits"])
def test_truncated_file_fails(copies: dict[str, Path], which: str) -> None:
    text = copies[which].read_text()
    cut = text.index("[[row]]")  # cells kept, every row and fault gone
    copies[which].write_text(text[:cut])
    assert _outcome(copies["table"], copies["limits"]) != ""


def _entries(data: dict[str, Any]) -> list[tuple[str, str, str]]:
    """(array or section, id or "", key) of every key the specification holds."""
    out: list[tuple[str, str, str]] = []
    for sec in T.SECTIONS:
        out += [(sec, "", k) for k in data[sec]]
    for name in T.ENTRY_ARRAYS:
        for e in data[name]:
            out += [(name, e["id"], k) for k in e if k != "id"]
    return out


SPEC_KEYS = _entries(tomllib.loads(limits_path().read_text()))


def _changed(v: Any) -> Any:
    """A value of the same kind that differs from v."""
    if isinstance(v, bool):
        return not v
    if isinstance(v, (int, float)):
        return v * 1.001 + 1e-9 if isinstance(v, float) else v + 1
    if isinstance(v, str):
        return v + " (changed)"
    if isinstance(v, list):
        return v[:-1] if len(v) > 1 else v + v
    if isinstance(v, dict):
        k = next(iter(v))
        return dict(v, **{k: _changed(v[k])})
    raise AssertionError(f"no change for {v!r}")


def _key_test(tmp_path: Path, where: tuple[str, str, str], how: str) -> str:
    name, eid, key = where
    data = tomllib.loads(TABLE.read_text())
    target = data[name] if not eid else next(e for e in data[name] if e["id"] == eid)
    if how == "removed":
        del target[key]
    else:
        target[key] = _changed(target[key])
    p = tmp_path / "cut.toml"
    p.write_text(T.dump_toml(data))
    return _outcome(p, limits_path())


@pytest.mark.parametrize("where", SPEC_KEYS, ids=["/".join(x for x in w if x) for w in SPEC_KEYS])
def test_every_key_of_the_spec_is_compared(tmp_path: Path, where: tuple[str, str, str]) -> None:
    """Each key of each section, cell, row and fault (grids included), removed from a copy of
    the table or changed there, makes the comparison fail."""
    for how in ("removed", "changed"):
        out = _key_test(tmp_path, where, how)
        assert out, f"{where} {how}: the table still compared equal"


def _views_built_copy(tmp_path: Path, case: dict[str, Any]) -> Path:
    """A copy of the table with a case of tests/cases/spec/views_built.toml applied: each edit's
    `set` updates its entry, its `unset` removes the keys it names (each must be there)."""
    data = tomllib.loads(TABLE.read_text())
    for e in case["edits"]:
        assert set(e) <= {"entry", "id", "set", "unset"} and ("set" in e or "unset" in e), e
        target = next(x for x in data[e["entry"]] if x["id"] == e["id"])
        target.update(e.get("set", {}))
        for key in e.get("unset", []):
            assert key in target, f"case {case['id']}: {e['entry']} {e['id']} has no {key} to remove"
            del target[key]
    p = tmp_path / "views_built.toml"
    p.write_text(T.dump_toml(data))
    return p


@pytest.mark.parametrize("case", VIEWS_BUILT, ids=[c["id"] for c in VIEWS_BUILT])
def test_views_built(tmp_path: Path, case: dict[str, Any]) -> None:
    """views_built loads where it names views built of a built cell or row and is never
    compared with the specification; garbled (unknown view, not a subset of the row's views or
    of its cell's, on a cell or row not built, empty, repeated, not a list) it fails to load; a
    built binding or stretch row the specification gives no views fails to load without it."""
    p = _views_built_copy(tmp_path, case)
    if "expect" in case:
        with pytest.raises(SpecError, match=re.escape(case["expect"])):
            load_table(p)
        out = _outcome(p, limits_path())
        assert out.startswith("error:") and case["expect"] in out
    else:
        load_table(p)
        assert _outcome(p, limits_path()) == ""


OTA_BINDING = ("ota.settle", "ota.cm", "ota.idd", "ota.startup", "ota.mc")
OTA_STRETCH = ("ota.az_current_ratio", "ota.dc_gain")  # no `views` in the specification


def test_views_built_of_the_ota() -> None:
    """The table builds the OTA from its schematic only: no layout; its binding rows built in
    the schematic view, their extracted view not built; the branch builds every view."""
    t = load_table(TABLE)
    ota = next(c for c in t.cells if c.id == "ota")
    assert ota.built and ota.views_built == ("schematic",)
    assert ota.built_views == ("schematic",) and not ota.layout_built
    branch = next(c for c in t.cells if c.id == "branch")
    assert branch.views_built is None and branch.built_views == T.VIEWS and branch.layout_built
    for rid in OTA_BINDING:
        r = t.row(rid)
        assert r.kind == "binding" and r.built and r.views == ("schematic", "extracted"), rid
        assert r.built_views == ("schematic",) and r.views_not_built == ("extracted",), rid
    assert t.row("branch.settle").built_views == ("schematic", "extracted")
    assert t.row("branch.settle").views_not_built == ()


def test_stretch_rows_without_views_are_measured_in_their_views_built() -> None:
    """A built stretch row the specification gives no `views` (ota.az_current_ratio,
    ota.dc_gain) is measured in the views its views_built names, and has no view not built.
    (A copy without views_built for such a row, or with views_built naming an unknown view or
    a view its cell does not build, fails to load: the stretch_row_* cases of test_views_built.)"""
    t = load_table(TABLE)
    for rid in OTA_STRETCH:
        r = t.row(rid)
        assert r.kind == "stretch" and r.built and r.cell == "ota", rid
        assert r.views == () and r.views_built == ("schematic",), rid
        assert r.built_views == ("schematic",) and r.views_not_built == (), rid
    spec = {r["id"]: r for r in tomllib.loads(limits_path().read_text())["row"]}
    assert all("views" not in spec[rid] for rid in OTA_STRETCH)  # the specification gives none
    ids = {c["id"] for c in VIEWS_BUILT}
    assert {"stretch_row_without_views_built", "stretch_row_ratio_without_views_built",
            "stretch_row_unknown_view", "stretch_row_view_beyond_its_cell"} <= ids


OTA_KEYS = [w for w in SPEC_KEYS if (w[0] == "cell" and w[1] == "ota")
            or (w[0] == "row" and w[1] in OTA_BINDING + OTA_STRETCH)]


@pytest.mark.parametrize("where", OTA_KEYS, ids=["/".join(x for x in w if x) for w in OTA_KEYS])
def test_every_key_of_the_ota_entries_is_compared_beside_views_built(tmp_path: Path,
                                                                      where: tuple[str, str, str]) -> None:
    """With the OTA built from its schematic (views_built on its cell and on each of its rows,
    as the table has it), each key of the specification in those entries, removed or changed,
    still makes the comparison fail."""
    name, eid, key = where
    for how in ("removed", "changed"):
        data = tomllib.loads(TABLE.read_text())
        target = next(e for e in data[name] if e["id"] == eid)
        assert target["state"] == "built" and target["views_built"] == ["schematic"], eid
        if how == "removed":
            del target[key]
        else:
            target[key] = _changed(target[key])
        p = tmp_path / "cut.toml"
        p.write_text(T.dump_toml(data))
        assert _outcome(p, limits_path()), f"{where} {how}: the table still compared equal"


def test_the_table_adds_only_its_own_keys() -> None:
    assert T.ADDED_ROW_KEYS == frozenset({"state", "items", "views_built"})
    assert T.ADDED_CELL_KEYS == frozenset({"state", "views_built"})
    assert T.ADDED_FAULT_KEYS == frozenset({"state", "designs", "patch"})


def test_load_table_missing_is_an_error(tmp_path: Path) -> None:
    with pytest.raises(SpecError, match="missing"):
        load_table(tmp_path / "cuquad.toml")


# ---------------------------------------------------------------- states and conditions

ALL_CORNERS = (("tt", "ss", "ff"), (-20.0, 27.0, 85.0))
EXPECTED_BUILT = {
    # row: (process, temp_c, vdd, mismatch, samples, built views)
    "branch.settle": (*ALL_CORNERS, (1.08, 1.2), False, None, ("schematic", "extracted")),
    "branch.settle_1v0": (*ALL_CORNERS, (1.0,), False, None, ("schematic", "extracted")),
    "branch.pedestal": (*ALL_CORNERS, (1.2,), False, None, ("schematic", "extracted")),
    "branch.pedestal_mc": (("ss", "ff"), (27.0,), (1.08,), True, 40, ("schematic", "extracted")),
    "branch.ratio_mc": (("tt",), (27.0,), (1.2,), True, 40, ("schematic",)),
    "branch.cap_extracted": (("tt",), (27.0,), (1.2,), False, None, ("extracted",)),
    "ota.settle": (*ALL_CORNERS, (1.08, 1.2), False, None, ("schematic",)),
    "ota.cm": (*ALL_CORNERS, (1.08, 1.2), False, None, ("schematic",)),
    "ota.idd": (*ALL_CORNERS, (1.08, 1.2), False, None, ("schematic",)),
    "ota.startup": (*ALL_CORNERS, (1.08, 1.2), False, None, ("schematic",)),
    "ota.mc": (("ss", "ff"), (27.0,), (1.08,), True, 40, ("schematic",)),
    "ota.az_current_ratio": (*ALL_CORNERS, (1.08, 1.2), False, None, ("schematic",)),
    "ota.dc_gain": (*ALL_CORNERS, (1.08, 1.2), False, None, ("schematic",)),
    "bandpass.f0": (*ALL_CORNERS, (1.2,), False, None, ("schematic",)),
    "bandpass.q": (*ALL_CORNERS, (1.2,), False, None, ("schematic",)),
    "bandpass.thd": (*ALL_CORNERS, (1.2,), False, None, ("schematic",)),
    "bandpass.idd": (*ALL_CORNERS, (1.2,), False, None, ("schematic",)),
    "bandpass.mc": (("ss", "ff"), (27.0,), (1.08,), True, 40, ("schematic",)),
    "bandpass.az_current_ratio": (*ALL_CORNERS, (1.2,), False, None, ("schematic",)),
    "bandpass.coefficients": ((), (), (), None, None, ()),
}
# the band-pass rows not built: its area (the layout) and its SNR (a later issue)
BANDPASS_NOT_BUILT = {"bandpass.area", "bandpass.snr"}


def test_built_rows_and_their_conditions() -> None:
    """Exactly the branch's and the OTA's rows and the band-pass rows but its area and SNR are
    built, each with its conditions and the views it is measured in."""
    t = load_table(TABLE)
    built = {r.id for r in t.rows if r.built}
    assert built == set(EXPECTED_BUILT)
    assert {r.id for r in t.rows if r.cell in ("branch", "ota", "bandpass")} == set(EXPECTED_BUILT) | BANDPASS_NOT_BUILT
    for rid, (process, temps, vdd, mm, samples, views) in EXPECTED_BUILT.items():
        r = t.row(rid)
        assert (r.process, r.temp_c, r.vdd, r.mismatch, r.samples) == (process, temps, vdd, mm, samples), rid
        assert r.built_views == views, rid
    assert len(t.row("branch.settle").grid()) == 18
    assert len(t.row("branch.pedestal").grid()) == 9
    assert len(t.row("ota.settle").grid()) == 18 and len(t.row("ota.dc_gain").grid()) == 18
    assert len(t.row("ota.mc").grid()) == 2
    assert t.row("ota.startup").items == ("ramp", "outputs_at_vdd")


def test_count_rows_sample_max_matches_their_text() -> None:
    t = load_table(TABLE)
    count_rows = [r for r in t.rows if r.is_count]
    assert {r.id for r in count_rows} == {"branch.pedestal_mc", "branch.ratio_mc", "ota.mc", "bandpass.mc"}
    for r in count_rows:
        if r.sample_max is not None:
            assert r.sample_max == pytest.approx(T.sample_max_from_what(r.what), rel=1e-9), r.id
        assert r.samples == t.mc.samples
        assert r.min == t.mc.pass_at_least
    assert t.row("ota.mc").sample_max is None and t.row("ota.mc").sample_rows == ("ota.settle", "ota.cm")
    assert t.row("bandpass.mc").sample_rows == ("bandpass.f0", "bandpass.q")
    assert t.row("branch.pedestal_mc").sample_max == 1.0e-3
    assert t.row("branch.ratio_mc").sample_max == 0.001


def test_pedestal_mc_conditions_follow_mc_section() -> None:
    t = load_table(TABLE)
    r = t.row("branch.pedestal_mc")
    assert r.process == t.mc.process
    assert r.vdd == (t.mc.vdd,) == (t.supply.vdd_mc,)


@pytest.mark.parametrize("text,value", [
    ("samples with differential pedestal <= 1.0 mV, of 40", 1.0e-3),
    ("samples with |C(P side)/C(N side) - 1| <= 0.1 %, of 40", 0.001),
    ("x <= 2 V", 2.0),
    ("x <= 5e-1 uV", 0.5e-6),
])
def test_sample_max_from_what(text: str, value: float) -> None:
    assert T.sample_max_from_what(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["no threshold here", "a <= 1 mV and b <= 2 mV", "x <= 1 furlong"])
def test_sample_max_from_what_refuses(text: str) -> None:
    with pytest.raises(SpecError):
        T.sample_max_from_what(text)


def test_cell_states() -> None:
    t = load_table(TABLE)
    assert {c.id: c.state for c in t.cells} == {
        "branch": "built", "ota": "built", "bandpass": "built", "op0": "not built",
        "lowpass4": "not built", "clockgen5": "not built", "decimator": "not built"}
    assert {c.id: c.views_built for c in t.cells if c.built} == {"branch": None, "ota": ("schematic",),
                                                                  "bandpass": ("schematic",)}


def test_fault_states_designs_and_patches() -> None:
    t = load_table(TABLE)
    built = {f.id: f for f in t.faults if f.built}
    assert set(built) == {"device_missized", "net_short", "net_open", "spacing_cut",
                          "lvs_size_past_tolerance", "lvs_ports_swapped", "ci2_large", "c3_open"}
    for fid, f in built.items():
        cell = "bandpass" if fid in ("ci2_large", "c3_open") else "branch"  # the band-pass's schematic forms
        assert f.designs == (cell,)
        assert f.patch == f"tests/faults/{cell}_{fid}.patch"
    not_built = {f.id for f in t.faults if not f.built}
    assert not_built == {"steer_half_width", "switch_source_short"}
    assert all(f.designs == ("bandpass",) and f.patch is None for f in t.faults if not f.built)


def test_capability_and_other_rows_not_built() -> None:
    """No capability row is built, nor any row of a cell other than the branch, the OTA and the
    band-pass biquad, nor the biquad's area and SNR."""
    t = load_table(TABLE)
    for r in t.rows:
        if r.kind == "capability" or r.cell not in ("branch", "ota", "bandpass") or r.id in BANDPASS_NOT_BUILT:
            assert r.state == "not built", r.id
    assert {r.id for r in t.rows if r.kind == "capability"} >= {
        "yield.mc_long", "views.symbol", "views.lef", "views.datasheet", "decimator.response",
        "decimator.alias", "decimator.slot_timing"}


def test_dump_toml_round_trip() -> None:
    data = tomllib.loads(TABLE.read_text())
    assert tomllib.loads(T.dump_toml(data)) == data


def test_cli_exit_status(copies: dict[str, Path]) -> None:
    assert T.main(["--table", str(copies["table"]), "--limits", str(copies["limits"])]) == 0
    text = copies["table"].read_text().replace("drc_errors_max = 0", "drc_errors_max = 1")
    copies["table"].write_text(text)
    assert T.main(["--table", str(copies["table"]), "--limits", str(copies["limits"])]) == 1
    copies["limits"].unlink()
    assert T.main(["--table", str(copies["table"]), "--limits", str(copies["limits"])]) == 2
