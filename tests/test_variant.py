"""The branch variant: bad input is refused with an error naming the parameter and the rule,
before any file is written."""

from __future__ import annotations

from pathlib import Path

import pytest

from cuquad import pdk
from cuquad.cells.__main__ import main as cells_main
from cuquad.cells.branch import branch
from cuquad.variant import BranchVariant, VariantError


@pytest.mark.parametrize("field, value, words", [
    ("c_side", 0.0, "c_side: 0.0 must be greater than zero"),
    ("c_side", -0.5e-12, "c_side: -5e-13 must be greater than zero"),
    ("unit_w", 0.0, "unit_w: 0.0 must be greater than zero"),
    ("unit_l", -7.755, "unit_l"),
    ("sw_w", -1.0, "sw_w"),
    ("sw_l", 0.0, "sw_l"),
    ("vcm", 0.0, "vcm"),
    ("sw_l", 0.145, "below the minimum L"),
    ("sw_w", 0.415, "below the minimum W"),
    ("unit_w", 0.995, "capm width rule"),
    ("sw_w", 10.001, "off the 0.005 um manufacturing grid"),
    ("c_side", 0.51e-12, "not a whole number within cap_tolerance"),
    ("c_side", 0.625e-12, "c_side needs 5"),
    ("kit", "nokit", "kit: 'nokit' is not supported"),
    ("vcm", 1.2, "must be below vdd"),
    ("rows", 0, "rows: 0 must be a whole number of 1 or more"),
    ("dummy_ring", 0, "dummy_ring"),
    ("name", "9x", "name"),
])
def test_bad_variant_is_refused(field: str, value: object, words: str) -> None:
    with pytest.raises(VariantError) as e:
        BranchVariant(**{field: value})  # type: ignore[arg-type]
    assert words in str(e.value)
    assert field in str(e.value) or "rows x cols" in str(e.value)


def test_tolerance_edges() -> None:
    """A side just inside the whole-units tolerance is taken, just outside it is refused."""
    v = BranchVariant()
    inside = 4 * v.c_unit * (1 + 0.0049)
    outside = 4 * v.c_unit * (1 + 0.0051)
    assert BranchVariant(c_side=inside).units_per_side == 4
    with pytest.raises(VariantError, match="cap_tolerance"):
        BranchVariant(c_side=outside)
    with pytest.raises(VariantError, match="cap_tolerance"):
        BranchVariant(c_side=4 * v.c_unit * (1 - 0.0051))


def test_no_common_centroid_is_refused() -> None:
    with pytest.raises(VariantError, match="common-centroid"):
        BranchVariant(rows=2, cols=2, c_side=2 * BranchVariant().c_unit)


def test_missing_pdk_root_before_any_file(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pdk.KitError, match="PDK_ROOT: not set"):
        branch(BranchVariant())
    out = tmp_path / "out"
    assert cells_main(["--out", str(out)]) == 2
    assert not out.exists()


def test_wrong_pdk_root(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nowhere"))
    with pytest.raises(pdk.KitError, match="is not a folder"):
        branch(BranchVariant())
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pdk.KitError, match="no libs.tech"):
        branch(BranchVariant())


def test_cli_refuses_unknown_parameter_and_bad_kit(tmp_path: Path) -> None:
    out = tmp_path / "o"
    assert cells_main(["--out", str(out), "--set", "colour=red"]) == 2
    assert cells_main(["--out", str(out), "--set", "kit=nokit"]) == 2
    assert cells_main(["--out", str(out), "--set", "sw_l=0.1"]) == 2
    assert not out.exists()
