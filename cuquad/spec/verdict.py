"""Verdicts of a cell's built rows, and its DRC and LVS gates.

Reads `<build>/results/{schematic,extracted,layout}.json` (cuquad.results.ResultsFile) and
`<build>/signoff/{drc,lvs}.json`, judges every built binding and stretch row of the cell in each
view its row lists, prints a verdict table per row, view and condition point, and writes
`<build>/verdict.json`.

A row is judged over its whole condition grid (process x temp_c x vdd from spec/cuquad.toml, and
for count rows `samples` per grid point). A missing point, a repeated point, or a view whose
results file is missing or garbled leaves the row UNDECIDED, which is a failure.

- max rows: the greatest value (its point named) must be <= max.
- min rows: the least value must be >= min. Window rows (min and max): both.
- count rows: at each grid point count the samples with value <= sample_max; the least count
  over the points (its point named) must be >= min.
- mismatch rows: measurements name the kit's mismatch section (corners.mismatch_sections, e.g.
  ss_mm) as their corner, since that is the model section the bench ran.

Exit status: 0, or 1 when a binding row in spec/ledger.toml fails or is undecided in a view the
ledger lists (or the ledger names a row and view that was not judged), or when DRC or LVS fails
or its file is missing; 2 when the table or the ledger is missing or garbled. A binding row not
in the ledger that fails only goes on the unmet list; stretch rows are printed and never gate.

    python -m cuquad.spec.verdict --cell branch --build build/branch
"""

from __future__ import annotations

import argparse
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Any, Mapping, Sequence

from cuquad.results import Measurement, ResultsError, ResultsFile, read_json
from cuquad.spec.table import DEFAULT_TABLE, REPO_ROOT, VIEWS, Row, SpecError, Table, load_table

SCHEMA = "cuquad.verdict/1"
PASS, FAIL, UNDECIDED = "PASS", "FAIL", "UNDECIDED"
STATUSES = (PASS, FAIL, UNDECIDED)
DEFAULT_LEDGER = REPO_ROOT / "spec" / "ledger.toml"
DRC_FIELDS = ("klayout_errors", "magic_errors", "ok")
LVS_FIELDS = ("final_result", "unique", "property_errors", "pins_ok", "ok")


class VerdictError(ValueError):
    """A verdict file is missing or garbled."""


def at(corner: str, temp: float, vdd: float) -> str:
    """The name of a condition point, as Measurement.key() writes it."""
    return f"{corner} {temp:g}C {vdd:g}V"


def _k(x: float) -> float:
    return round(float(x), 9)


@dataclass(frozen=True)
class Point:
    """One line of a verdict table: a nominal row's value at a point, or a count row's count
    of samples within sample_max at a point. `ok` is None when the point was not judged."""

    at: str
    corner: str
    temp: float
    vdd: float
    value: float | None = None
    count: int | None = None
    samples: int | None = None
    ok: bool | None = None


@dataclass(frozen=True)
class RowVerdict:
    row: str
    kind: str
    view: str
    status: str
    limit: dict[str, float]
    figure: float | None = None  # the deciding (worst) figure: greatest, least, or least count
    figure_at: str | None = None
    least: float | None = None
    least_at: str | None = None
    greatest: float | None = None
    greatest_at: str | None = None
    points: tuple[Point, ...] = ()
    missing: tuple[str, ...] = ()
    extra: tuple[str, ...] = ()
    reasons: tuple[str, ...] = ()
    run: str | None = None
    netlist: str | None = None
    in_ledger: bool = False

    @property
    def gates(self) -> bool:
        return self.kind == "binding" and self.in_ledger

    def to_json(self) -> dict[str, Any]:
        return {
            "row": self.row, "kind": self.kind, "view": self.view, "status": self.status,
            "limit": self.limit, "figure": self.figure, "figure_at": self.figure_at,
            "least": self.least, "least_at": self.least_at,
            "greatest": self.greatest, "greatest_at": self.greatest_at,
            "points": [{"at": p.at, "corner": p.corner, "temp": p.temp, "vdd": p.vdd,
                        "value": p.value, "count": p.count, "samples": p.samples, "ok": p.ok}
                       for p in self.points],
            "missing": list(self.missing), "extra": list(self.extra), "reasons": list(self.reasons),
            "run": self.run, "netlist": self.netlist, "in_ledger": self.in_ledger, "gates": self.gates,
        }


@dataclass(frozen=True)
class GateVerdict:
    """DRC or LVS: PASS or FAIL (a missing or garbled file is a FAIL)."""

    name: str
    file: str
    status: str
    reasons: tuple[str, ...] = ()
    data: dict[str, Any] = field(default_factory=dict)

    def to_json(self) -> dict[str, Any]:
        return {"file": self.file, "status": self.status, "reasons": list(self.reasons), "data": self.data}


# ---------------------------------------------------------------- judging one row in one view


def _fmt(x: float) -> str:
    return f"{x:.6g}"


def judge_row(row: Row, view: str, results: ResultsFile | None, error: str | None = None,
              in_ledger: bool = False, sections: Mapping[str, str] | None = None) -> RowVerdict:
    """Judge one built row in one view. `results` None means the view's file could not be read
    (`error` says why): the row is UNDECIDED.

    A mismatch row (mismatch = true) is measured with the kit's mismatch section of each process
    corner (`sections`, the table's corners.mismatch_sections, e.g. ss -> ss_mm), and its
    measurements name that section as their corner; a nominal row's name the process corner."""
    limit = row.limit()
    base: dict[str, Any] = {"row": row.id, "kind": row.kind, "view": view, "limit": limit,
                            "in_ledger": in_ledger}
    if results is None:
        return RowVerdict(status=UNDECIDED, reasons=(error or f"no {view} results",), **base)
    base["run"] = results.run.label()
    base["netlist"] = results.netlist
    grid = row.grid()
    if not grid:
        return RowVerdict(status=UNDECIDED, reasons=("the row has no condition grid in the table",), **base)
    if row.mismatch:
        sections = sections or {}
        unknown = sorted({c for c, _, _ in grid if c not in sections})
        if unknown:
            return RowVerdict(status=UNDECIDED, reasons=(
                f"no mismatch section for process corners {unknown} in the table",), **base)
        grid = [(sections[c], t, v) for c, t, v in grid]
    mine = [m for m in results.measurements if m.row == row.id]
    extra: list[str] = []
    if row.is_count:
        keys = {(c, _k(t), _k(v)): (c, t, v) for c, t, v in grid}
        on: dict[tuple[str, float, float], list[Measurement]] = {k: [] for k in keys}
        for m in mine:
            k = (m.corner, _k(m.temp), _k(m.vdd))
            if k in on and m.sample is not None:
                on[k].append(m)
            else:
                extra.append(f"{m.key()} = {_fmt(m.value)}")
        return _judge_count(row, keys, on, extra, base)
    # a nominal row: one figure per condition point, or per point and item (the measurement's
    # note names the item) where the row lists items
    items = row.items or ("",)
    ikeys = {(c, _k(t), _k(v), i): (c, t, v, i) for c, t, v in grid for i in items}
    ion: dict[tuple[str, float, float, str], list[Measurement]] = {k: [] for k in ikeys}
    for m in mine:
        ik = (m.corner, _k(m.temp), _k(m.vdd), m.note if row.items else "")
        if ik in ion and m.sample is None:
            ion[ik].append(m)
        else:
            extra.append(f"{m.key()}{f' [{m.note}]' if m.note else ''} = {_fmt(m.value)}")
    return _judge_nominal(row, ikeys, ion, extra, base)


def _judge_nominal(row: Row, keys: dict[tuple[str, float, float, str], tuple[str, float, float, str]],
                   on: dict[tuple[str, float, float, str], list[Measurement]], extra: list[str],
                   base: dict[str, Any]) -> RowVerdict:
    lo, hi = row.lower, row.upper
    points: list[Point] = []
    missing: list[str] = []
    reasons: list[str] = []
    values: list[tuple[float, str]] = []
    for k, (c, t, v, item) in keys.items():
        name = at(c, t, v) + (f" [{item}]" if item else "")
        ms = on[k]
        if not ms:
            missing.append(name)
            points.append(Point(name, c, t, v))
            continue
        if len(ms) > 1:
            reasons.append(f"{name}: {len(ms)} figures for one point "
                           f"({', '.join(_fmt(m.value) for m in ms)})")
            points.append(Point(name, c, t, v))
            continue
        x = ms[0].value
        ok = (lo is None or x >= lo) and (hi is None or x <= hi)
        points.append(Point(name, c, t, v, value=x, ok=ok))
        values.append((x, name))
    if missing:
        reasons.append(f"{len(missing)} of {len(keys)} condition points missing: {', '.join(missing)}")
    if missing or reasons:
        return RowVerdict(status=UNDECIDED, points=tuple(points), missing=tuple(missing),
                          extra=tuple(extra), reasons=tuple(reasons), **base)
    least, least_at = min(values, key=lambda p: p[0])
    greatest, greatest_at = max(values, key=lambda p: p[0])
    if lo is not None and hi is not None:
        # a window: the deciding figure is the side nearer (or further past) its limit
        if least - lo <= hi - greatest:
            figure, figure_at = least, least_at
        else:
            figure, figure_at = greatest, greatest_at
    elif hi is not None:
        figure, figure_at = greatest, greatest_at
    else:
        figure, figure_at = least, least_at
    ok = (lo is None or least >= lo) and (hi is None or greatest <= hi)
    if not ok:
        for p in points:
            if p.ok is False:
                assert p.value is not None
                side = f"below min {_fmt(lo)}" if lo is not None and p.value < lo else f"above max {_fmt(hi or 0.0)}"
                reasons.append(f"{p.at}: {_fmt(p.value)} {side}")
    return RowVerdict(status=PASS if ok else FAIL, figure=figure, figure_at=figure_at, least=least,
                      least_at=least_at, greatest=greatest, greatest_at=greatest_at,
                      points=tuple(points), extra=tuple(extra), reasons=tuple(reasons), **base)


def _judge_count(row: Row, keys: dict[tuple[str, float, float], tuple[str, float, float]],
                 on: dict[tuple[str, float, float], list[Measurement]], extra: list[str],
                 base: dict[str, Any]) -> RowVerdict:
    assert row.samples is not None and row.sample_max is not None and row.min is not None
    points: list[Point] = []
    missing: list[str] = []
    reasons: list[str] = []
    counts: list[tuple[int, str]] = []
    for k, (c, t, v) in keys.items():
        name = at(c, t, v)
        ms = on[k]
        idx = [m.sample for m in ms]
        dup = sorted({i for i in idx if idx.count(i) > 1 and i is not None})
        if dup:
            reasons.append(f"{name}: samples {dup} appear more than once")
        n = len(set(idx))
        if n < row.samples:
            missing.append(f"{name}: {row.samples - n} of {row.samples} samples")
        elif n > row.samples:
            reasons.append(f"{name}: {n} samples, the row states {row.samples}")
        if dup or n != row.samples:
            points.append(Point(name, c, t, v, samples=n))
            continue
        count = sum(1 for m in ms if m.value <= row.sample_max)
        points.append(Point(name, c, t, v, count=count, samples=n, ok=count >= row.min))
        counts.append((count, name))
    if missing:
        reasons.append(f"condition points short of samples: {', '.join(missing)}")
    if missing or reasons:
        return RowVerdict(status=UNDECIDED, points=tuple(points), missing=tuple(missing),
                          extra=tuple(extra), reasons=tuple(reasons), **base)
    least, least_at = min(counts, key=lambda p: p[0])
    greatest, greatest_at = max(counts, key=lambda p: p[0])
    ok = least >= row.min
    if not ok:
        reasons.extend(f"{p.at}: {p.count} of {p.samples} samples <= {_fmt(row.sample_max)}, "
                       f"below min {row.min:g}" for p in points if p.ok is False)
    return RowVerdict(status=PASS if ok else FAIL, figure=float(least), figure_at=least_at,
                      least=float(least), least_at=least_at, greatest=float(greatest),
                      greatest_at=greatest_at, points=tuple(points), extra=tuple(extra),
                      reasons=tuple(reasons), **base)


# ---------------------------------------------------------------- DRC and LVS


def _typed(data: dict[str, Any], types: dict[str, type]) -> list[str]:
    bad = []
    for k, t in types.items():
        v = data.get(k)
        if t is int:
            good = isinstance(v, int) and not isinstance(v, bool) and v >= 0
        else:
            good = isinstance(v, t)
        if not good:
            bad.append(f"{k} = {v!r} is not {t.__name__}")
    return bad


def judge_drc(path: Path, errors_max: int) -> GateVerdict:
    try:
        data = read_json(path, DRC_FIELDS)
    except ResultsError as e:
        return GateVerdict("drc", str(path), FAIL, (str(e),))
    bad = _typed(data, {"klayout_errors": int, "magic_errors": int, "ok": bool})
    if bad:
        return GateVerdict("drc", str(path), FAIL, tuple(f"{path}: {b}" for b in bad), data)
    reasons = []
    if data["ok"] is not True:
        reasons.append("ok is false")
    for k in ("klayout_errors", "magic_errors"):
        if data[k] > errors_max:
            reasons.append(f"{k} = {data[k]} (at most {errors_max})")
    return GateVerdict("drc", str(path), FAIL if reasons else PASS, tuple(reasons), data)


def judge_lvs(path: Path) -> GateVerdict:
    try:
        data = read_json(path, LVS_FIELDS)
    except ResultsError as e:
        return GateVerdict("lvs", str(path), FAIL, (str(e),))
    bad = _typed(data, {"final_result": str, "unique": bool, "property_errors": bool,
                        "pins_ok": bool, "ok": bool})
    if bad:
        return GateVerdict("lvs", str(path), FAIL, tuple(f"{path}: {b}" for b in bad), data)
    reasons = []
    if data["ok"] is not True:
        reasons.append("ok is false")
    if data["unique"] is not True:
        reasons.append("no unique match")
    if data["property_errors"] is not False:
        reasons.append("property errors")
    if data["pins_ok"] is not True:
        reasons.append("pins do not match")
    if reasons:
        reasons.append(f"final result: {data['final_result']!r}")
    return GateVerdict("lvs", str(path), FAIL if reasons else PASS, tuple(reasons), data)


# ---------------------------------------------------------------- the whole cell


@dataclass(frozen=True)
class CellVerdict:
    cell: str
    build: Path
    table: Path
    ledger: Path
    views: dict[str, dict[str, Any]]
    rows: tuple[RowVerdict, ...]
    drc: GateVerdict
    lvs: GateVerdict
    failures: tuple[str, ...]  # what makes the exit status non-zero
    met_not_in_ledger: tuple[tuple[str, str], ...]

    @property
    def exit_status(self) -> int:
        return 1 if self.failures else 0

    def to_json(self) -> dict[str, Any]:
        return {
            "schema": SCHEMA, "cell": self.cell, "build": str(self.build), "table": str(self.table),
            "ledger": str(self.ledger), "views": self.views,
            "rows": [r.to_json() for r in self.rows],
            "signoff": {"drc": self.drc.to_json(), "lvs": self.lvs.to_json()},
            "gate": {"exit": self.exit_status, "failures": list(self.failures)},
            "met_not_in_ledger": [{"row": r, "view": v} for r, v in self.met_not_in_ledger],
        }


def judge_cell(table: Table, ledger: set[tuple[str, str]], cell: str, build: Path,
               ledger_path: Path = DEFAULT_LEDGER) -> CellVerdict:
    """Judge every built binding and stretch row of `cell` from the files under `build`.
    `ledger` holds the (row, view) pairs of spec/ledger.toml."""
    judged_rows = [r for r in table.rows
                   if r.cell == cell and r.built and r.kind in ("binding", "stretch")]
    needed = [v for v in VIEWS if any(v in r.views for r in judged_rows)]
    results: dict[str, ResultsFile | None] = {}
    errors: dict[str, str] = {}
    views: dict[str, dict[str, Any]] = {}
    for view in needed:
        path = build / "results" / f"{view}.json"
        entry: dict[str, Any] = {"file": str(path), "status": "read", "error": None, "run": None,
                                 "netlist": None}
        try:
            rf = ResultsFile.read(path)
            if rf.view != view:
                raise ResultsError(f"{path}: holds view {rf.view!r}, not {view!r}")
            results[view] = rf
            entry["run"] = rf.run.label()
            entry["netlist"] = rf.netlist
        except ResultsError as e:
            results[view] = None
            errors[view] = str(e)
            entry["status"] = "missing" if not path.exists() else "garbled"
            entry["error"] = str(e)
        views[view] = entry
    rows: list[RowVerdict] = []
    for row in judged_rows:
        for view in row.views:
            rows.append(judge_row(row, view, results[view], errors.get(view),
                                  in_ledger=row.kind == "binding" and (row.id, view) in ledger,
                                  sections=table.corners.mismatch_sections))
    drc = judge_drc(build / "signoff" / "drc.json", table.signoff.drc_errors_max)
    lvs = judge_lvs(build / "signoff" / "lvs.json")
    failures: list[str] = []
    judged = {(r.row, r.view): r for r in rows}
    for row_id, view in sorted(ledger):
        if not table.has_row(row_id) or table.row(row_id).cell != cell:
            continue
        r = judged.get((row_id, view))
        if r is None:
            failures.append(f"{row_id} [{view}]: in the ledger but not judged (row not built or view not listed)")
        elif r.status != PASS:
            failures.append(f"{row_id} [{view}]: in the ledger and {r.status}")
    for g in (drc, lvs):
        if g.status != PASS:
            failures.append(f"{g.name.upper()}: {g.status} ({'; '.join(g.reasons)})")
    met_new = tuple((r.row, r.view) for r in rows if r.kind == "binding" and r.status == PASS and not r.in_ledger)
    return CellVerdict(cell=cell, build=build, table=table.path, ledger=ledger_path, views=views,
                       rows=tuple(rows), drc=drc, lvs=lvs, failures=tuple(failures),
                       met_not_in_ledger=met_new)


# ---------------------------------------------------------------- printing


def _limit_text(limit: dict[str, float]) -> str:
    parts = []
    for k in ("min", "max", "min_db", "max_db"):
        if k in limit:
            parts.append(f"{k} {_fmt(limit[k])}")
    if "sample_max" in limit:
        parts.append(f"of {limit['samples']:g} samples each <= {_fmt(limit['sample_max'])}")
    return ", ".join(parts)


def _role(r: RowVerdict) -> str:
    if r.kind == "stretch":
        return "stretch: printed, gates nothing"
    return "binding, in the ledger: gates" if r.in_ledger else "binding, not in the ledger: unmet list if not met"


def _figure_text(r: RowVerdict) -> str:
    if r.figure is None:
        return "no figure"
    if "sample_max" in r.limit:
        return f"least count {r.figure:g} at {r.figure_at}"
    if "min" in r.limit and "max" in r.limit or "min_db" in r.limit and "max_db" in r.limit:
        return (f"least {_fmt(r.least or 0.0)} at {r.least_at}, greatest {_fmt(r.greatest or 0.0)} "
                f"at {r.greatest_at}; worst {_fmt(r.figure)} at {r.figure_at}")
    word = "greatest" if ("max" in r.limit or "max_db" in r.limit) else "least"
    return f"worst ({word}) {_fmt(r.figure)} at {r.figure_at}"


def format_report(v: CellVerdict) -> str:
    out: list[str] = [f"verdict of cell {v.cell} from {v.build}"]
    for view, e in v.views.items():
        state = e["status"] if e["status"] != "read" else f"run {e['run']}, netlist {e['netlist']}"
        out.append(f"  {view}: {state}" + (f" -- {e['error']}" if e["error"] else ""))
    for r in v.rows:
        out.append("")
        out.append(f"{r.row} [{r.view}]  limit: {_limit_text(r.limit)}  ({_role(r)})")
        for p in r.points:
            if p.count is not None:
                mark = "ok" if p.ok else "FAIL"
                out.append(f"  {p.at:<18} {p.count:>4} of {p.samples} samples within   {mark}")
            elif p.value is not None:
                mark = "ok" if p.ok else "FAIL"
                out.append(f"  {p.at:<18} {_fmt(p.value):>12}   {mark}")
            else:
                extra = f" ({p.samples} samples)" if p.samples is not None else ""
                out.append(f"  {p.at:<18} {'--':>12}   not judged{extra}")
        for x in r.extra:
            out.append(f"  extra, not in the row's conditions (not judged): {x}")
        for reason in r.reasons:
            out.append(f"  ! {reason}")
    out.append("")
    out.append("summary")
    for r in v.rows:
        out.append(f"  {r.row} [{r.view}]: {r.status}; {_figure_text(r)}; limit {_limit_text(r.limit)}; "
                   f"run {r.run or '(none)'}; {_role(r)}")
    for g in (v.drc, v.lvs):
        why = f" ({'; '.join(g.reasons)})" if g.reasons else ""
        out.append(f"  {g.name.upper()}: {g.status}{why}  [{g.file}]")
    if not v.rows:
        out.append(f"  no built binding or stretch row of cell {v.cell} in {v.table}")
    unmet = [r for r in v.rows if r.kind == "binding" and not r.in_ledger and r.status != PASS]
    for r in unmet:
        out.append(f"  on the unmet list: {r.row} [{r.view}] {r.status}")
    if v.met_not_in_ledger:
        out.append("met now but not yet in the ledger (add to the ledger with: "
                   "python -m cuquad.spec.ledger --update):")
        for row, view in v.met_not_in_ledger:
            out.append(f"  {row} [{view}]")
    if v.failures:
        out.append("GATE FAILED:")
        out.extend(f"  {f}" for f in v.failures)
    else:
        out.append("gate passed: every ledger row of the cell met, DRC and LVS passed")
    return "\n".join(out)


# ---------------------------------------------------------------- verdict.json for other tools


@dataclass(frozen=True)
class JudgedRow:
    """One row+view entry read back from verdict.json."""

    row: str
    kind: str
    view: str
    status: str
    figure: float | None
    figure_at: str | None
    limit: dict[str, float]
    run: str | None
    reasons: tuple[str, ...]


@dataclass(frozen=True)
class VerdictFile:
    path: Path
    cell: str
    rows: tuple[JudgedRow, ...]
    signoff: dict[str, str]  # "drc"/"lvs" -> status


def read_verdict(path: Path) -> VerdictFile:
    """Read a verdict.json back; missing or garbled raises VerdictError."""
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError as e:
        raise VerdictError(f"{path}: verdict file is missing") from e
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise VerdictError(f"{path}: not JSON ({e})") from e
    try:
        if not isinstance(data, dict) or data.get("schema") != SCHEMA:
            raise VerdictError(f"{path}: not a {SCHEMA} file")
        rows = []
        for i, r in enumerate(data["rows"]):
            if r["status"] not in STATUSES:
                raise VerdictError(f"{path}: rows[{i}].status {r['status']!r} unknown")
            fig = r["figure"]
            if fig is not None and (isinstance(fig, bool) or not isinstance(fig, (int, float))
                                    or not math.isfinite(float(fig))):
                raise VerdictError(f"{path}: rows[{i}].figure {fig!r} is not a finite number")
            if r["status"] != UNDECIDED and fig is None:
                raise VerdictError(f"{path}: rows[{i}] is {r['status']} with no figure")
            limit = {str(k): float(x) for k, x in dict(r["limit"]).items()}
            rows.append(JudgedRow(str(r["row"]), str(r["kind"]), str(r["view"]), str(r["status"]),
                                  None if fig is None else float(fig),
                                  None if r["figure_at"] is None else str(r["figure_at"]), limit,
                                  None if r["run"] is None else str(r["run"]),
                                  tuple(str(x) for x in r["reasons"])))
        signoff = {k: str(data["signoff"][k]["status"]) for k in ("drc", "lvs")}
        for k, s in signoff.items():
            if s not in (PASS, FAIL):
                raise VerdictError(f"{path}: signoff.{k}.status {s!r} unknown")
        return VerdictFile(Path(path), str(data["cell"]), tuple(rows), signoff)
    except (KeyError, TypeError, ValueError, AttributeError) as e:
        if isinstance(e, VerdictError):
            raise
        raise VerdictError(f"{path}: missing or wrong field: {e!r}") from e


def main(argv: Sequence[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m cuquad.spec.verdict",
                                 description="Judge a cell's built rows, DRC and LVS; write verdict.json.")
    ap.add_argument("--cell", default="branch")
    ap.add_argument("--build", type=Path, default=None, help="build folder of the cell (default build/<cell>)")
    ap.add_argument("--table", type=Path, default=DEFAULT_TABLE)
    ap.add_argument("--ledger", type=Path, default=DEFAULT_LEDGER)
    args = ap.parse_args(argv)
    build: Path = args.build if args.build is not None else Path("build") / args.cell
    from cuquad.spec.ledger import LedgerError, load_ledger  # ledger imports this module
    try:
        table = load_table(args.table)
        ledger = load_ledger(args.ledger, table)
    except (SpecError, LedgerError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    if args.cell not in {c.id for c in table.cells}:
        print(f"error: {args.cell!r} is not a cell of {args.table}", file=sys.stderr)
        return 2
    v = judge_cell(table, ledger.pairs(), args.cell, build, args.ledger)
    print(format_report(v))
    out = build / "verdict.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(v.to_json(), indent=1) + "\n")
    print(f"wrote {out}; exit {v.exit_status}")
    return v.exit_status


if __name__ == "__main__":
    sys.exit(main())
