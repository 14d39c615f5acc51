"""`python -m cuquad.cells [--cell {branch,ota}] [--out DIR] [--set name=value ...]`: write a
cell variant's views.

The branch (the default): writes DIR/<name>.spice, .gds and .lef. The OTA and the band-pass
biquad: write DIR/<name>.spice only (the biquad's holds the OTA's subcircuit too); their layout
and LEF are not built yet. The biquad's OTA fields are set as `ota.<field>=value`; an OTA
device group's parts as `<group>.w=`, `<group>.l=`, `<group>.<device>=` or `<group>.m=`. Both write DIR/cell.json: the cell's name, its
declared port order (the order a parent connects it by position; LVS checks the schematic
against it) and every field of the variant (the benches read the variant from it). DIR defaults
to build/<cell>. A bad variant exits with status 2 and the rule it breaks, before any file is
written."""

from __future__ import annotations

import argparse
import dataclasses
import json
import sys
from pathlib import Path
from typing import TypeVar

from cuquad.cells.bandpass import bandpass
from cuquad.cells.branch import branch
from cuquad.cells.ota import ota
from cuquad.pdk import KitError
from cuquad.variant import BandpassVariant, BranchVariant, FetGroup, OtaVariant, VariantError

CELLS = ("branch", "ota", "bandpass")
V = TypeVar("V", BranchVariant, OtaVariant)
_WHAT = {BranchVariant: "the branch variant", OtaVariant: "the OTA variant"}


def variant_of(cls: type[V], sets: list[str]) -> V:
    """A variant of `cls` with the defaults changed by `name=value` strings. An OTA device
    group's entry is set part by part: `<group>.w=`, `<group>.l=`, `<group>.<device>=` (one
    device's count, e.g. `in_pair.XM1=8`) or `<group>.m=` (every device's count)."""
    fields = {f.name: f for f in dataclasses.fields(cls)}
    kw: dict[str, object] = {}
    groups: dict[str, FetGroup] = {}
    for s in sets:
        name, _, value = s.partition("=")
        head, dot, part = name.partition(".")
        if head not in fields:
            raise VariantError(f"{name}: not a parameter of {_WHAT[cls]}")
        default = getattr(cls(), head)
        if isinstance(default, FetGroup):
            g: FetGroup = groups.get(head, default)
            if part not in ("w", "l", "m", *g.devices()):
                raise VariantError(f"{name}: not a part of the group {head} (w, l, m or one of "
                                   f"{', '.join(g.devices())})")
            try:
                number: float = float(value) if part in ("w", "l") else int(value)
            except ValueError as e:
                raise VariantError(f"{name}: {value!r} is not a number of the right kind") from e
            if part == "w":
                g = FetGroup(g.kind, number, g.l, g.m)
            elif part == "l":
                g = FetGroup(g.kind, g.w, number, g.m)
            else:
                g = g.with_counts(**{d: int(number) for d in (g.devices() if part == "m" else (part,))})
            groups[head] = g
            continue
        if dot:
            raise VariantError(f"{name}: not a parameter of {_WHAT[cls]}")
        try:
            kw[head] = type(default)(value)
        except ValueError as e:
            raise VariantError(f"{name}: {value!r} is not a {type(default).__name__}") from e
    kw.update(groups)
    return cls(**kw)  # type: ignore[arg-type]


def variant_from(sets: list[str]) -> BranchVariant:
    return variant_of(BranchVariant, sets)


def ota_variant_from(sets: list[str]) -> OtaVariant:
    return variant_of(OtaVariant, sets)


def bandpass_variant_from(sets: list[str]) -> BandpassVariant:
    """A band-pass variant with the defaults changed by `name=value` strings; `ota.<name>=value`
    sets a field of its OTA variant."""
    own = [s for s in sets if not s.startswith("ota.")]
    of_ota = [s[len("ota."):] for s in sets if s.startswith("ota.")]
    fields = {f.name for f in dataclasses.fields(BandpassVariant)} - {"ota"}
    kw: dict[str, object] = {}
    for s in own:
        name, _, value = s.partition("=")
        if name not in fields:
            raise VariantError(f"{name}: not a parameter of the band-pass variant")
        default = getattr(BandpassVariant(), name)
        try:
            kw[name] = type(default)(value)
        except ValueError as e:
            raise VariantError(f"{name}: {value!r} is not a {type(default).__name__}") from e
    return BandpassVariant(ota=ota_variant_from(of_ota), **kw)  # type: ignore[arg-type]


def variant_fields(v: BranchVariant | OtaVariant | BandpassVariant) -> dict[str, object]:
    """The variant's fields as cell.json records them (an OTA's device groups as tables)."""
    if isinstance(v, OtaVariant):
        return v.to_json()
    out = dataclasses.asdict(v)
    if isinstance(v, BandpassVariant):
        out["ota"] = v.ota.to_json()
    return out


def read_variant_of(cls: type[V], path: Path) -> V:
    """The variant of `cls` recorded in a cell.json; a missing or garbled file, or a variant of
    other fields, raises VariantError."""
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError as e:
        raise VariantError(f"{path}: cell file is missing (run the generator first)") from e
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise VariantError(f"{path}: not JSON ({e})") from e
    if not isinstance(data, dict) or not isinstance(data.get("variant"), dict):
        raise VariantError(f"{path}: no `variant` table")
    fields = {f.name for f in dataclasses.fields(cls)}
    given = data["variant"]
    if cls is OtaVariant:
        return OtaVariant.from_json(given, str(path))  # type: ignore[return-value]
    if set(given) != fields:
        raise VariantError(f"{path}: variant fields {sorted(given)} are not {sorted(fields)}")
    try:
        return cls(**given)
    except TypeError as e:
        raise VariantError(f"{path}: {e}") from e


def read_variant(path: Path) -> BranchVariant:
    """The branch variant recorded in a cell.json; a missing or garbled file raises VariantError."""
    return read_variant_of(BranchVariant, path)


def read_ota_variant(path: Path) -> OtaVariant:
    """The OTA variant recorded in a cell.json; a missing or garbled file raises VariantError."""
    return read_variant_of(OtaVariant, path)


def read_bandpass_variant(path: Path) -> BandpassVariant:
    """The band-pass variant recorded in a cell.json (its `ota` field an OTA variant's table); a
    missing or garbled file, or a variant of other fields, raises VariantError."""
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError as e:
        raise VariantError(f"{path}: cell file is missing (run the generator first)") from e
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise VariantError(f"{path}: not JSON ({e})") from e
    if not isinstance(data, dict) or not isinstance(data.get("variant"), dict):
        raise VariantError(f"{path}: no `variant` table")
    given = dict(data["variant"])
    fields = {f.name for f in dataclasses.fields(BandpassVariant)}
    if set(given) != fields:
        raise VariantError(f"{path}: variant fields {sorted(given)} are not {sorted(fields)}")
    sub = given.pop("ota")
    ota_fields = {f.name for f in dataclasses.fields(OtaVariant)}
    if not isinstance(sub, dict) or set(sub) != ota_fields:
        raise VariantError(f"{path}: the variant's `ota` is not an OTA variant's table")
    try:
        return BandpassVariant(ota=OtaVariant.from_json(sub, f"{path}: ota"), **given)
    except TypeError as e:
        raise VariantError(f"{path}: {e}") from e


def _write_cell(out: Path, v: BranchVariant | OtaVariant | BandpassVariant, ports: tuple[str, ...]) -> Path:
    path = out / "cell.json"
    path.write_text(json.dumps({"cell": v.name, "ports": list(ports), "variant": variant_fields(v)},
                               indent=1) + "\n")
    return path


def _main_branch(out: Path, sets: list[str]) -> int:
    try:
        v = variant_from(sets)
        view = branch(v)
    except (VariantError, KitError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    paths = view.write(out)
    paths["cell"] = _write_cell(out, v, view.ports)
    for k, p in paths.items():
        print(f"wrote {k}: {p}")
    print(f"{v.name}: {view.size[0]:.3f} x {view.size[1]:.3f} um (halo {view.halo.width:g} um, set by "
          f"{view.halo.rule} {view.halo.spacing:g} um), {v.units_per_side} units a side, "
          f"C nominal {v.c_nominal * 1e15:.2f} fF")
    return 0


def _main_ota(out: Path, sets: list[str]) -> int:
    try:
        v = ota_variant_from(sets)
        view = ota(v)
    except (VariantError, KitError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    paths = view.write(out)
    paths["cell"] = _write_cell(out, v, view.ports)
    for k, p in paths.items():
        print(f"wrote {k}: {p}")
    print(f"{v.name}: netlist only; layout and LEF: {view.not_built}. VCM {v.vcm:g} V, IBIAS "
          f"{v.ibias * 1e6:g} uA, C3 = C4 {v.c3 * 1e15:.1f} fF, C5 {v.c5 * 1e15:.1f} fF, "
          f"C6 {v.c6 * 1e15:.1f} fF")
    return 0


def _main_bandpass(out: Path, sets: list[str]) -> int:
    try:
        v = bandpass_variant_from(sets)
        view = bandpass(v)
    except (VariantError, KitError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    paths = view.write(out)
    paths["cell"] = _write_cell(out, v, view.ports)
    for k, p in paths.items():
        print(f"wrote {k}: {p}")
    caps = ", ".join(f"{n} {v.units(n)} ({v.drawn(n) * 1e12:.4g} pF)" for n in ("c1", "c2", "ci1", "ci2", "cc", "cf"))
    print(f"{v.name}: netlist only; layout and LEF: {view.not_built}. Units {v.c_unit * 1e15:.2f} fF: {caps}; "
          f"clock {v.f_clock / 1e6:g} MHz, non-overlap {v.gap * 1e9:.3g} ns")
    return 0


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m cuquad.cells", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cell", choices=CELLS, default="branch")
    ap.add_argument("--out", type=Path, default=None, help="output folder (default build/<cell>)")
    ap.add_argument("--set", action="append", default=[], metavar="NAME=VALUE")
    a = ap.parse_args(argv)
    out: Path = a.out if a.out is not None else Path("build") / a.cell
    if a.cell == "ota":
        return _main_ota(out, a.set)
    if a.cell == "bandpass":
        return _main_bandpass(out, a.set)
    return _main_branch(out, a.set)


if __name__ == "__main__":
    sys.exit(main())
