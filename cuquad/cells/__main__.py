"""`python -m cuquad.cells [--out DIR] [--set name=value ...]`: write a branch variant's views.

Writes DIR/<name>.spice, .gds and .lef, and DIR/cell.json: the cell's name, its declared
port order (the order a parent connects it by position; LVS checks the schematic against it)
and every field of the variant (the benches read the variant from it)."""

from __future__ import annotations

import argparse
import dataclasses
import json
import sys
from pathlib import Path

from cuquad.cells.branch import branch
from cuquad.pdk import KitError
from cuquad.variant import BranchVariant, VariantError


def variant_from(sets: list[str]) -> BranchVariant:
    fields = {f.name: f for f in dataclasses.fields(BranchVariant)}
    kw: dict[str, object] = {}
    for s in sets:
        name, _, value = s.partition("=")
        if name not in fields:
            raise VariantError(f"{name}: not a parameter of the branch variant")
        default = getattr(BranchVariant(), name)
        try:
            kw[name] = type(default)(value)
        except ValueError as e:
            raise VariantError(f"{name}: {value!r} is not a {type(default).__name__}") from e
    return BranchVariant(**kw)  # type: ignore[arg-type]


def variant_fields(v: BranchVariant) -> dict[str, object]:
    return dataclasses.asdict(v)


def read_variant(path: Path) -> BranchVariant:
    """The variant recorded in a cell.json; a missing or garbled file raises VariantError."""
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError as e:
        raise VariantError(f"{path}: cell file is missing (run the generator first)") from e
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise VariantError(f"{path}: not JSON ({e})") from e
    if not isinstance(data, dict) or not isinstance(data.get("variant"), dict):
        raise VariantError(f"{path}: no `variant` table")
    fields = {f.name for f in dataclasses.fields(BranchVariant)}
    given = data["variant"]
    if set(given) != fields:
        raise VariantError(f"{path}: variant fields {sorted(given)} are not {sorted(fields)}")
    try:
        return BranchVariant(**given)
    except TypeError as e:
        raise VariantError(f"{path}: {e}") from e


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m cuquad.cells", description=__doc__)
    ap.add_argument("--out", type=Path, default=Path("build/branch"))
    ap.add_argument("--set", action="append", default=[], metavar="NAME=VALUE")
    a = ap.parse_args(argv)
    try:
        v = variant_from(a.set)
        view = branch(v)
    except (VariantError, KitError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    paths = view.write(a.out)
    paths["cell"] = a.out / "cell.json"
    paths["cell"].write_text(json.dumps({"cell": v.name, "ports": list(view.ports),
                                         "variant": variant_fields(v)}, indent=1) + "\n")
    for k, p in paths.items():
        print(f"wrote {k}: {p}")
    print(f"{v.name}: {view.size[0]:.3f} x {view.size[1]:.3f} um (halo {view.halo.width:g} um, set by "
          f"{view.halo.rule} {view.halo.spacing:g} um), {v.units_per_side} units a side, "
          f"C nominal {v.c_nominal * 1e15:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
