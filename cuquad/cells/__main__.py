"""`python -m cuquad.cells [--out DIR] [--set name=value ...]`: write a branch variant's views."""

from __future__ import annotations

import argparse
import dataclasses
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
    for k, p in paths.items():
        print(f"wrote {k}: {p}")
    print(f"{v.name}: {view.size[0]:.3f} x {view.size[1]:.3f} um (halo {view.halo.width:g} um, set by "
          f"{view.halo.rule} {view.halo.spacing:g} um), {v.units_per_side} units a side, "
          f"C nominal {v.c_nominal * 1e15:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
