"""Verdicts of a cell's built rows, and its sign-off gates (DRC, LVS, PEX, ABUT).

Reads `<build>/results/{schematic,extracted,layout}.json` (cuquad.results.ResultsFile),
`<build>/signoff/{drc,lvs}.json`, `<build>/pex/pex.json` and `<build>/abut/abut.json`, judges
every built binding and stretch row of the cell in each built view its row lists, prints a
verdict table per row, view and condition point, and writes `<build>/verdict.json` (the old one
is removed first).

Statuses: PASS, FAIL, UNDECIDED (a failure: the check could not be made) and NOT BUILT (not
judged because the table says it is not built yet; never a pass, and not a failure unless the
ledger names it).

Freshness: a results or sign-off file is judged only when the input hashes it records equal
those of the current build and tree (cuquad.provenance.expected): otherwise its rows are
UNDECIDED and its gate fails. The extracted view also needs a fresh, passing extraction
(pex.json). verdict.json records the hash of every file it judged and the current inputs, so
the unmet list and the ledger can tell a verdict of other inputs.

Views built (spec/cuquad.toml `views_built`): a row is judged only in its built views; its other
views are NOT BUILT. A cell whose views_built lacks "layout" has DRC, LVS, PEX and ABUT NOT BUILT
("the cell's layout is not built"): they are not judged, not failures, and cannot pass.

Form (--form): "full" (make signoff) judges the whole cross; "short" (CI) judges the nominal
rows at the table's CI corners (corners.ci: [process, temperature] pairs, each at every vdd of
the row) and the count rows on samples 0..K-1, K the `form.samples` of the results file (a
count row judged in the short form from a file that does not say its form is UNDECIDED). In
the short form a point of the full grid off the CI corners is judged when it is there; a figure
off the full grid is UNDECIDED as in the full form. A results file of the short form judged in
the full form leaves its rows UNDECIDED. verdict.json records the form.

A row is judged over its whole condition grid (process x temp_c x vdd from spec/cuquad.toml, and
for count rows `samples` per grid point). A missing point, a repeated point, a figure the grid
does not hold, or a view whose results file is missing, garbled, failed or stale leaves the row
UNDECIDED, which is a failure. Figures at the table's extended corners (corners.extended) of a
row run over the acceptance corners are printed beside the row and judged by nothing.

- max rows: the greatest value (its point named) must be <= max.
- min rows: the least value must be >= min. Window rows (min and max): both.
- count rows: at each grid point count the samples that meet their limit: with a sample_max,
  one figure per sample that must be <= sample_max; without one ("samples meeting a and b",
  Row.sample_rows), one figure of each named row per sample (the measurement's row is the
  count row, its note the named row's id) that must lie within that named row's limits (both
  sides of a window), the sample counting when every one does. The least count over the points
  (its point named) must be >= min; in the short form at most samples - min of the K samples
  may fail at each point. Every sample index 0..n-1 (n = samples, or K) must be there exactly
  once (once per named row); a figure with no index, an index outside that range, a missing
  or repeated figure, a note that names no listed row, or a named row the table lacks is
  UNDECIDED. Each point lists its failing samples and the rows each missed.
- mismatch rows: measurements name the kit's mismatch section (corners.mismatch_sections, e.g.
  ss_mm) as their corner, since that is the model section the bench ran.

Sign-off gates, each a list of named terms that must all hold:
- DRC: klayout_markers (KLayout markers <= drc_errors_max), magic_tiles (Magic error tiles <=
  drc_errors_max), klayout_complete, magic_complete (each report read whole), ok, fresh.
- LVS: unique, no_property_errors, pins, port_order, complete, no_own_black_box,
  layout_based, ok, fresh.
- PEX: ok, fresh.
- ABUT (two copies abutted in every orientation pair the LEF allows): klayout_markers and
  magic_tiles (<= drc_errors_max over all arrangements), no_merges (no net joining two
  different ports of the copies, ground ports on the shared substrate excepted),
  no_device_across (no device formed across the copies), within_outline, arrangements (at
  least one checked), ok, fresh.

Exit status: 0, or 1 when a binding row in spec/ledger.toml fails, is undecided or is not built
in a view the ledger lists (or the ledger names a row and view that was not judged), in either
form, or when a sign-off gate that is built fails or its file is missing; 2 when the table or the
ledger is missing or garbled. A binding row not in the ledger that fails only goes on the unmet
list; stretch rows are printed and never gate.

    python -m cuquad.spec.verdict --cell branch --build build/branch [--form short]
"""

from __future__ import annotations

import argparse
import json
import math
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path
from typing import Any, Mapping, Sequence

from cuquad import provenance
from cuquad.provenance import Inputs, ProvenanceError
from cuquad.results import FORMS, FULL, SHORT, Measurement, ResultsError, ResultsFile, read_json
from cuquad.spec.table import DEFAULT_TABLE, REPO_ROOT, VIEWS, Row, SpecError, Table, load_table

SCHEMA = "cuquad.verdict/1"
PASS, FAIL, UNDECIDED, NOT_BUILT = "PASS", "FAIL", "UNDECIDED", "NOT BUILT"
STATUSES = (PASS, FAIL, UNDECIDED, NOT_BUILT)
GATE_STATUSES = (PASS, FAIL, NOT_BUILT)
LAYOUT_NOT_BUILT = "the cell's layout is not built"
VIEW_NOT_BUILT = "view not built"
DEFAULT_LEDGER = REPO_ROOT / "spec" / "ledger.toml"
DRC_FIELDS = ("klayout_errors", "magic_errors", "klayout_complete", "magic_complete", "ok", "inputs")
LVS_FIELDS = ("final_result", "unique", "property_errors", "pins_ok", "port_order_ok", "complete",
              "black_boxes", "own_black_boxes", "layout_based", "ok", "inputs")
PEX_FIELDS = ("ok", "missing_ports", "floating_substrate", "inputs")
ABUT_FIELDS = ("ok", "klayout_errors", "magic_errors", "merges_found", "cross_arrangement_merges",
               "top_other_elements", "arrangements", "arrangements_checked", "drawn_within_outline", "inputs")
DRC_TERMS = ("klayout_markers", "magic_tiles", "klayout_complete", "magic_complete", "ok", "fresh")
LVS_TERMS = ("unique", "no_property_errors", "pins", "port_order", "complete", "no_own_black_box",
             "layout_based", "ok", "fresh")
PEX_TERMS = ("ok", "fresh")
ABUT_TERMS = ("klayout_markers", "magic_tiles", "no_merges", "no_device_across", "within_outline",
              "arrangements", "ok", "fresh")
GATES = ("drc", "lvs", "pex", "abut")
GATE_TERMS = {"drc": DRC_TERMS, "lvs": LVS_TERMS, "pex": PEX_TERMS, "abut": ABUT_TERMS}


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
    of samples meeting their limits at a point (of `samples` samples). `ok` is None when the
    point was not judged. `failed` names, for a count row, each sample that did not count and
    the rows whose limits it missed (the count row itself where it has a sample_max)."""

    at: str
    corner: str
    temp: float
    vdd: float
    value: float | None = None
    count: int | None = None
    samples: int | None = None
    ok: bool | None = None
    failed: tuple[tuple[int, tuple[str, ...]], ...] = ()

    def to_json(self) -> dict[str, Any]:
        return {"at": self.at, "corner": self.corner, "temp": self.temp, "vdd": self.vdd,
                "value": self.value, "count": self.count, "samples": self.samples, "ok": self.ok,
                "failed": [{"sample": i, "rows": list(rows)} for i, rows in self.failed]}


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
    extended: tuple[str, ...] = ()  # figures at the extended corners: printed, judged by nothing
    reasons: tuple[str, ...] = ()
    run: str | None = None
    netlist: str | None = None
    in_ledger: bool = False
    form: str = FULL  # the form judged: the full cross, or CI's short form
    per_sample: tuple[str, ...] = ()  # a count row's named rows, each sample judged by their limits

    @property
    def gates(self) -> bool:
        return self.kind == "binding" and self.in_ledger

    def to_json(self) -> dict[str, Any]:
        return {
            "row": self.row, "kind": self.kind, "view": self.view, "status": self.status,
            "limit": self.limit, "figure": self.figure, "figure_at": self.figure_at,
            "least": self.least, "least_at": self.least_at,
            "greatest": self.greatest, "greatest_at": self.greatest_at,
            "points": [p.to_json() for p in self.points],
            "missing": list(self.missing), "extra": list(self.extra), "extended": list(self.extended),
            "reasons": list(self.reasons), "form": self.form, "per_sample": list(self.per_sample),
            "run": self.run, "netlist": self.netlist, "in_ledger": self.in_ledger, "gates": self.gates,
        }


@dataclass(frozen=True)
class GateVerdict:
    """A sign-off gate: PASS only when every named term holds (a missing, garbled, failed or
    stale file is a FAIL). `terms` maps each term to whether it holds (None: not judged). A gate
    of a cell whose layout is not built is NOT BUILT: not judged, not a failure, never a pass."""

    name: str
    file: str
    status: str
    reasons: tuple[str, ...] = ()
    data: dict[str, Any] = field(default_factory=dict)
    terms: dict[str, bool | None] = field(default_factory=dict)

    def failing_terms(self) -> list[str]:
        return [k for k, v in self.terms.items() if v is not True]

    def to_json(self) -> dict[str, Any]:
        return {"file": self.file, "status": self.status, "terms": self.terms,
                "reasons": list(self.reasons), "data": self.data}


# ---------------------------------------------------------------- judging one row in one view


def _fmt(x: float) -> str:
    return f"{x:.6g}"


def _within(row: Row, x: float) -> bool:
    """Whether a figure lies within a row's limits (both sides of a window)."""
    lo, hi = row.lower, row.upper
    return (lo is None or x >= lo) and (hi is None or x <= hi)


def not_built_row(row: Row, view: str, in_ledger: bool = False, form: str = FULL) -> RowVerdict:
    """A view of a built row that is not built (not in the row's views_built, or a view its
    cell does not build): NOT BUILT, not judged, never a pass."""
    return RowVerdict(row=row.id, kind=row.kind, view=view, status=NOT_BUILT, limit=row.limit(),
                      reasons=(VIEW_NOT_BUILT,), in_ledger=in_ledger, form=form,
                      per_sample=row.sample_rows if row.is_count and row.sample_max is None else ())


def judge_row(row: Row, view: str, results: ResultsFile | None, error: str | None = None,
              in_ledger: bool = False, sections: Mapping[str, str] | None = None,
              extended: Sequence[str] = (), acceptance: Sequence[str] = (),
              rows: Mapping[str, Row] | None = None, form: str = FULL,
              ci: Sequence[tuple[str, float]] = ()) -> RowVerdict:
    """Judge one built row in one view. `results` None means the view's file could not be read
    or is stale (`error` says why): the row is UNDECIDED.

    A mismatch row (mismatch = true) is measured with the kit's mismatch section of each process
    corner (`sections`, the table's corners.mismatch_sections, e.g. ss -> ss_mm), and its
    measurements name that section as their corner; a nominal row's name the process corner.
    A nominal row whose corners are the `acceptance` corners may also carry figures at the
    `extended` corners (same temperatures and supplies): they are printed, never judged.

    A count row with no sample_max judges each sample by the limits of the rows its `what`
    names (Row.sample_rows), looked up in `rows` (the table's rows by id).

    `form` is FULL (every grid point, every sample) or SHORT (CI): a nominal row then needs the
    grid points whose (process, temperature) pair is in `ci` (the table's corners.ci), at every
    supply of the row, and judges any other point of its grid that is there too; a count row
    needs samples 0..K-1 exactly, K the results file's form.samples, and passes when at most
    samples - min of them fail at each point. A results file of the short form is never judged
    in the full form."""
    if form not in FORMS:
        raise ValueError(f"form {form!r} is not one of {FORMS}")
    limit = row.limit()
    named = row.sample_rows if row.is_count and row.sample_max is None else ()
    base: dict[str, Any] = {"row": row.id, "kind": row.kind, "view": view, "limit": limit,
                            "in_ledger": in_ledger, "form": form, "per_sample": named}
    if results is None:
        return RowVerdict(status=UNDECIDED, reasons=(error or f"no {view} results",), **base)
    base["run"] = results.run.label()
    base["netlist"] = results.netlist
    if form == FULL and results.form is not None and results.form.name != FULL:
        return RowVerdict(status=UNDECIDED, reasons=(
            f"the {view} results are of the {results.form.name} form ({results.form.samples} samples); "
            f"the full form judges only a full run",), **base)
    grid = row.grid()
    if not grid:
        return RowVerdict(status=UNDECIDED, reasons=("the row has no condition grid in the table",), **base)
    ci_pairs = {(p, _k(t)) for p, t in ci}
    required = [(c, t, v) for c, t, v in grid if form == FULL or (c, _k(t)) in ci_pairs]
    if row.mismatch:
        sections = sections or {}
        unknown = sorted({c for c, _, _ in grid if c not in sections})
        if unknown:
            return RowVerdict(status=UNDECIDED, reasons=(
                f"no mismatch section for process corners {unknown} in the table",), **base)
        grid = [(sections[c], t, v) for c, t, v in grid]
        required = [(sections[c], t, v) for c, t, v in required]
    ext_keys: set[tuple[str, float, float]] = set()
    if not row.mismatch and acceptance and set(row.process) == set(acceptance):
        ext_keys = {(c, _k(t), _k(v)) for c in extended if c not in row.process
                    for t in row.temp_c for v in row.vdd}
    mine = [m for m in results.measurements if m.row == row.id]
    extra: list[str] = []
    ext: list[str] = []

    def side_text(m: Measurement) -> str:
        return f"{m.key()}{f' [{m.note}]' if m.note else ''} = {_fmt(m.value)}"

    if row.is_count:
        assert row.samples is not None
        judged_by: dict[str, Row] = {}
        if row.sample_max is None:
            if not named:
                return RowVerdict(status=UNDECIDED, reasons=(
                    "a count row with no sample_max names no rows each sample must meet",), **base)
            for n in named:
                r = (rows or {}).get(n)
                if r is None:
                    return RowVerdict(status=UNDECIDED, reasons=(
                        f"{n}, a row each sample must meet, is not a row of the table",), **base)
                if r.items or r.is_count or (r.lower is None and r.upper is None):
                    return RowVerdict(status=UNDECIDED, reasons=(
                        f"{n}, a row each sample must meet, has no single figure with a limit "
                        f"to judge a sample by",), **base)
                judged_by[n] = r
        n_run = row.samples
        if form == SHORT:
            if results.form is None:
                return RowVerdict(status=UNDECIDED, reasons=(
                    f"the {view} results file does not say its form; the short form of a count row "
                    f"needs the number of samples run (form = {{name = short, samples = K}})",), **base)
            if results.form.samples is not None:
                n_run = results.form.samples
            if n_run > row.samples:
                return RowVerdict(status=UNDECIDED, reasons=(
                    f"the results file's form runs {n_run} samples, more than the row's {row.samples}",),
                    **base)
        keys = {(c, _k(t), _k(v)): (c, t, v) for c, t, v in grid}
        on: dict[tuple[str, float, float], list[Measurement]] = {k: [] for k in keys}
        for m in mine:
            k = (m.corner, _k(m.temp), _k(m.vdd))
            if k in on:
                on[k].append(m)  # a figure with no or a bad sample index is judged there
            else:
                extra.append(side_text(m))
        return _judge_count(row, keys, on, extra, base, n_run, judged_by)
    if not required:
        return RowVerdict(status=UNDECIDED, reasons=(
            "no point of the row's grid is at a CI corner (corners.ci): the short form has "
            "nothing to judge",), **base)
    # a nominal row: one figure per condition point, or per point and item (the measurement's
    # note names the item) where the row lists items
    items = row.items or ("",)
    ikeys = {(c, _k(t), _k(v), i): (c, t, v, i) for c, t, v in grid for i in items}
    need = {(c, _k(t), _k(v), i) for c, t, v in required for i in items}
    ion: dict[tuple[str, float, float, str], list[Measurement]] = {k: [] for k in ikeys}
    for m in mine:
        ik = (m.corner, _k(m.temp), _k(m.vdd), m.note if row.items else "")
        if ik in ion and m.sample is None:
            ion[ik].append(m)
        elif (m.corner, _k(m.temp), _k(m.vdd)) in ext_keys and m.sample is None:
            ext.append(side_text(m))
        else:
            extra.append(side_text(m))
    # in the short form a point off the CI corners is judged when it is there, not missed when not
    ikeys = {k: x for k, x in ikeys.items() if k in need or ion[k]}
    return _judge_nominal(row, ikeys, ion, extra, base, tuple(ext))


def _judge_nominal(row: Row, keys: dict[tuple[str, float, float, str], tuple[str, float, float, str]],
                   on: dict[tuple[str, float, float, str], list[Measurement]], extra: list[str],
                   base: dict[str, Any], extended: tuple[str, ...] = ()) -> RowVerdict:
    lo, hi = row.lower, row.upper
    points: list[Point] = []
    missing: list[str] = []
    reasons: list[str] = []
    base = dict(base, extended=extended)
    if extra:
        reasons.append(f"{len(extra)} figure(s) the row's grid does not hold: {'; '.join(extra)}")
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


def failed_text(failed: Sequence[tuple[int, Sequence[str]]]) -> str:
    """The samples that did not count and the rows each missed: "#3 (ota.settle), #7 (ota.cm)"."""
    return ", ".join(f"#{i} ({', '.join(rows)})" for i, rows in failed)


def _judge_count(row: Row, keys: dict[tuple[str, float, float], tuple[str, float, float]],
                 on: dict[tuple[str, float, float], list[Measurement]], extra: list[str],
                 base: dict[str, Any], n: int, named: Mapping[str, Row]) -> RowVerdict:
    """Count the samples 0..n-1 meeting their limits at each grid point. With `named` empty a
    sample is one figure judged by the row's sample_max; otherwise it is one figure of each named
    row (the measurement's note names it), judged by that row's limits, and counts when every
    one lies within them. A point passes when at most samples - min of its n samples fail."""
    assert row.samples is not None and row.min is not None
    assert named or row.sample_max is not None
    allowed = row.samples - int(row.min)
    names = tuple(named)
    slots_of = names or ("",)
    points: list[Point] = []
    missing: list[str] = []
    reasons: list[str] = []
    counts: list[tuple[int, str]] = []
    if extra:
        reasons.append(f"{len(extra)} figure(s) the row's grid does not hold: {'; '.join(extra)}")
    for k, (c, t, v) in keys.items():
        name = at(c, t, v)
        ms = on[k]
        bad = False
        no_index = [m for m in ms if m.sample is None]
        if no_index:
            reasons.append(f"{name}: {len(no_index)} figure(s) with no sample index")
            bad = True
        idx = [m.sample for m in ms if m.sample is not None]
        outside = sorted({i for i in idx if not 0 <= i < n})
        if outside:
            reasons.append(f"{name}: sample indices {outside} outside 0..{n - 1}")
            bad = True
        unknown = sorted({m.note for m in ms if names and m.note not in names})
        if unknown:
            reasons.append(f"{name}: figures of {unknown}, not among the rows each sample must meet "
                           f"{list(names)}")
            bad = True
        slots = Counter((m.sample, m.note if names else "") for m in ms if m.sample is not None)
        dup = sorted({i for (i, _), c_ in slots.items() if c_ > 1})
        if dup:
            reasons.append(f"{name}: samples {dup} appear more than once")
            bad = True
        lacking = [(i, [s for s in slots_of if (i, s) not in slots]) for i in range(n)]
        lacking = [(i, s) for i, s in lacking if s]
        if lacking:
            if names:
                shown = "; ".join(f"#{i}: {', '.join(s)}" for i, s in lacking[:10])
                missing.append(f"{name}: {len(lacking)} of {n} samples lack a figure ({shown}"
                               f"{' ...' if len(lacking) > 10 else ''})")
            else:
                absent = [i for i, _ in lacking]
                missing.append(f"{name}: {len(absent)} of {n} samples (indices {absent[:10]}"
                               f"{' ...' if len(absent) > 10 else ''})")
            bad = True
        complete = n - len(lacking)
        if bad:
            points.append(Point(name, c, t, v, samples=complete))
            continue
        value = {(m.sample, m.note if names else ""): m.value for m in ms}
        failed: list[tuple[int, tuple[str, ...]]] = []
        for i in range(n):
            if names:
                missed = tuple(x for x in names if not _within(named[x], value[(i, x)]))
            else:
                assert row.sample_max is not None
                missed = () if value[(i, "")] <= row.sample_max else (row.id,)
            if missed:
                failed.append((i, missed))
        count = n - len(failed)
        points.append(Point(name, c, t, v, count=count, samples=n, ok=len(failed) <= allowed,
                            failed=tuple(failed)))
        counts.append((count, name))
    if missing:
        reasons.append(f"condition points short of samples: {', '.join(missing)}")
    if missing or reasons:
        return RowVerdict(status=UNDECIDED, points=tuple(points), missing=tuple(missing),
                          extra=tuple(extra), reasons=tuple(reasons), **base)
    least, least_at = min(counts, key=lambda p: p[0])
    greatest, greatest_at = max(counts, key=lambda p: p[0])
    ok = all(p.ok for p in points)
    if not ok:
        what = (f"meet {' and '.join(names)}" if names else
                f"<= {_fmt(row.sample_max if row.sample_max is not None else 0.0)}")
        for p in points:
            if p.ok is False:
                assert p.count is not None
                if n == row.samples:
                    why = f"below min {row.min:g}"
                else:
                    why = (f"{n - p.count} failing, more than the {allowed} the row allows "
                           f"(short form, {n} samples)")
                reasons.append(f"{p.at}: {p.count} of {p.samples} samples {what}, {why}; "
                               f"failing samples {failed_text(p.failed)}")
    return RowVerdict(status=PASS if ok else FAIL, figure=float(least), figure_at=least_at,
                      least=float(least), least_at=least_at, greatest=float(greatest),
                      greatest_at=greatest_at, points=tuple(points), extra=tuple(extra),
                      reasons=tuple(reasons), **base)


# ---------------------------------------------------------------- DRC and LVS


class AnyList:
    """A type tag for _typed: a list of any entries (a plain `list` means a list of strings)."""


def _typed(data: dict[str, Any], types: dict[str, type]) -> list[str]:
    bad = []
    for k, t in types.items():
        v = data.get(k)
        if t is AnyList:
            good = isinstance(v, list)
        elif t is int:
            good = isinstance(v, int) and not isinstance(v, bool) and v >= 0
        elif t is list:
            good = isinstance(v, list) and all(isinstance(x, str) for x in v)
        else:
            good = isinstance(v, t)
        if not good:
            bad.append(f"{k} = {v!r} is not {t.__name__}")
    return bad


def freshness(data: Mapping[str, Any], current: Inputs | None, where: str) -> list[str]:
    """Why a file's recorded inputs are not the current ones (empty: it is fresh)."""
    if current is None:
        return [f"{where}: the current inputs could not be named"]
    try:
        recorded = Inputs.from_json(data.get("inputs"), where)
    except ProvenanceError as e:
        return [str(e)]
    diffs = provenance.differences(recorded, current)
    return [f"{where} is stale: {d}" for d in diffs]


def _gate(name: str, path: Path, fields: tuple[str, ...], terms: tuple[str, ...],
          current: Inputs | None) -> tuple[dict[str, Any] | None, GateVerdict | None, list[str]]:
    """Read a sign-off file; on failure return the FAIL verdict with every term unjudged."""
    try:
        data = read_json(path, fields)
    except ResultsError as e:
        return None, GateVerdict(name, str(path), FAIL, (str(e),), {}, {t: None for t in terms}), []
    return data, None, freshness(data, current, str(path))


def judge_drc(path: Path, errors_max: int, current: Inputs | None = None) -> GateVerdict:
    data, failed, stale = _gate("drc", path, DRC_FIELDS, DRC_TERMS, current)
    if data is None:
        assert failed is not None
        return failed
    bad = _typed(data, {"klayout_errors": int, "magic_errors": int, "klayout_complete": bool,
                        "magic_complete": bool, "ok": bool})
    if bad:
        return GateVerdict("drc", str(path), FAIL, tuple(f"{path}: {b}" for b in bad), data,
                           {t: None for t in DRC_TERMS})
    terms: dict[str, bool | None] = {
        "klayout_markers": data["klayout_errors"] <= errors_max,
        "magic_tiles": data["magic_errors"] <= errors_max,
        "klayout_complete": data["klayout_complete"] is True,
        "magic_complete": data["magic_complete"] is True,
        "ok": data["ok"] is True,
        "fresh": not stale,
    }
    reasons = []
    if not terms["klayout_markers"]:
        reasons.append(f"klayout_markers: {data['klayout_errors']} (at most {errors_max})")
    if not terms["magic_tiles"]:
        reasons.append(f"magic_tiles: {data['magic_errors']} (at most {errors_max})")
    for t in ("klayout_complete", "magic_complete"):
        if not terms[t]:
            reasons.append(f"{t}: the report was not read whole")
    if not terms["ok"]:
        reasons.append("ok: the step's own verdict is false")
    reasons += stale
    return GateVerdict("drc", str(path), FAIL if reasons else PASS, tuple(reasons), data, terms)


def judge_lvs(path: Path, current: Inputs | None = None) -> GateVerdict:
    data, failed, stale = _gate("lvs", path, LVS_FIELDS, LVS_TERMS, current)
    if data is None:
        assert failed is not None
        return failed
    bad = _typed(data, {"final_result": str, "unique": bool, "property_errors": bool,
                        "pins_ok": bool, "port_order_ok": bool, "complete": bool,
                        "black_boxes": list, "own_black_boxes": list, "layout_based": bool, "ok": bool})
    if bad:
        return GateVerdict("lvs", str(path), FAIL, tuple(f"{path}: {b}" for b in bad), data,
                           {t: None for t in LVS_TERMS})
    terms: dict[str, bool | None] = {
        "unique": data["unique"] is True,
        "no_property_errors": data["property_errors"] is False,
        "pins": data["pins_ok"] is True,
        "port_order": data["port_order_ok"] is True,
        "complete": data["complete"] is True,
        "no_own_black_box": data["own_black_boxes"] == [],
        "layout_based": data["layout_based"] is True,
        "ok": data["ok"] is True,
        "fresh": not stale,
    }
    words = {"unique": "no unique match", "no_property_errors": "property errors",
             "pins": "pins do not match", "port_order": "the port order differs from the interface",
             "complete": "the report is incomplete", "layout_based": "not extracted from the layout",
             "ok": "the step's own verdict is false"}
    reasons = [f"{t}: {w}" for t, w in words.items() if not terms[t]]
    if not terms["no_own_black_box"]:
        reasons.append(f"no_own_black_box: black boxes of the project's cells {data['own_black_boxes']}")
    reasons += stale
    if reasons:
        reasons.append(f"final result: {data['final_result']!r}")
    return GateVerdict("lvs", str(path), FAIL if reasons else PASS, tuple(reasons), data, terms)


def judge_abut(path: Path, errors_max: int, current: Inputs | None = None) -> GateVerdict:
    data, failed, stale = _gate("abut", path, ABUT_FIELDS, ABUT_TERMS, current)
    if data is None:
        assert failed is not None
        return failed
    bad = _typed(data, {"ok": bool, "klayout_errors": int, "magic_errors": int, "merges_found": int,
                        "cross_arrangement_merges": AnyList, "top_other_elements": AnyList,
                        "arrangements": AnyList, "arrangements_checked": int, "drawn_within_outline": bool})
    arrs = data.get("arrangements")
    if not bad and not all(isinstance(a, dict) and isinstance(a.get("other_elements"), list) for a in arrs or []):
        bad.append("arrangements: an entry has no other_elements list")
    if bad:
        return GateVerdict("abut", str(path), FAIL, tuple(f"{path}: {b}" for b in bad), data,
                           {t: None for t in ABUT_TERMS})
    across = list(data["top_other_elements"]) + [x for a in data["arrangements"] for x in a["other_elements"]]
    terms: dict[str, bool | None] = {
        "klayout_markers": data["klayout_errors"] <= errors_max,
        "magic_tiles": data["magic_errors"] <= errors_max,
        "no_merges": data["merges_found"] == 0 and data["cross_arrangement_merges"] == [],
        "no_device_across": not across,
        "within_outline": data["drawn_within_outline"] is True,
        "arrangements": data["arrangements_checked"] >= 1 and len(data["arrangements"]) == data["arrangements_checked"],
        "ok": data["ok"] is True,
        "fresh": not stale,
    }
    words = {"klayout_markers": f"{data['klayout_errors']} KLayout markers in the arrangements",
             "magic_tiles": f"{data['magic_errors']} Magic error tiles in the arrangements",
             "no_merges": f"{data['merges_found']} merged nets ({len(data['cross_arrangement_merges'])} across arrangements)",
             "no_device_across": f"devices formed across the copies: {across[:5]}",
             "within_outline": "drawn shapes outside the LEF outline",
             "arrangements": "no arrangement checked, or their list does not match the count",
             "ok": "the step's own verdict is false"}
    reasons = [f"{t}: {w}" for t, w in words.items() if not terms[t]]
    reasons += stale
    return GateVerdict("abut", str(path), FAIL if reasons else PASS, tuple(reasons), data, terms)


def judge_pex(path: Path, current: Inputs | None = None) -> GateVerdict:
    data, failed, stale = _gate("pex", path, PEX_FIELDS, PEX_TERMS, current)
    if data is None:
        assert failed is not None
        return failed
    bad = _typed(data, {"ok": bool, "missing_ports": list, "floating_substrate": bool})
    if bad:
        return GateVerdict("pex", str(path), FAIL, tuple(f"{path}: {b}" for b in bad), data,
                           {t: None for t in PEX_TERMS})
    terms: dict[str, bool | None] = {"ok": data["ok"] is True, "fresh": not stale}
    reasons = [] if terms["ok"] else [f"ok: the extraction's check failed (missing ports "
                                      f"{data['missing_ports']}, floating substrate {data['floating_substrate']})"]
    reasons += stale
    return GateVerdict("pex", str(path), FAIL if reasons else PASS, tuple(reasons), data, terms)


# ---------------------------------------------------------------- the whole cell


def gate_paths(build: Path) -> dict[str, Path]:
    """Where the flow writes each sign-off file of a cell's build."""
    return {"drc": build / "signoff" / "drc.json", "lvs": build / "signoff" / "lvs.json",
            "pex": build / "pex" / "pex.json", "abut": build / "abut" / "abut.json"}


def current_inputs(step: str, build: Path, cell: str) -> Inputs | None:
    """The inputs a fresh output of `step` records now; None when they cannot be named."""
    try:
        return provenance.expected(step, build, cell)
    except (ProvenanceError, ValueError, OSError):
        return None


def state_of(build: Path, cell: str, views: Sequence[str], gates: Sequence[str] = GATES) -> dict[str, str]:
    """The hashes a verdict stands on: every file it judges and every step's current inputs
    (the views it read and the gates it judged; a cell whose layout is not built has none).
    A verdict whose recorded state differs from the present one judged other inputs."""
    out: dict[str, str] = {}
    files = {f"results/{v}.json": build / "results" / f"{v}.json" for v in views}
    paths = gate_paths(build)
    files.update({f"{g}.json": paths[g] for g in gates})
    for name, path in sorted(files.items()):
        out[f"file:{name}"] = provenance.sha256_file(path)
    for step in [f"sim-{v}" for v in views] + list(gates):
        cur = current_inputs(step, build, cell)
        out[f"step:{step}"] = provenance.MISSING if cur is None else cur.digest()
    return out


@dataclass(frozen=True)
class CellVerdict:
    cell: str
    build: Path
    table: Path
    ledger: Path
    views: dict[str, dict[str, Any]]
    rows: tuple[RowVerdict, ...]
    gates: dict[str, GateVerdict]
    failures: tuple[str, ...]  # what makes the exit status non-zero
    met_not_in_ledger: tuple[tuple[str, str], ...]
    state: dict[str, str] = field(default_factory=dict)
    form: str = FULL
    views_built: tuple[str, ...] = VIEWS  # the cell's built views (its views_built, or all)

    @property
    def drc(self) -> GateVerdict:
        return self.gates["drc"]

    @property
    def lvs(self) -> GateVerdict:
        return self.gates["lvs"]

    @property
    def exit_status(self) -> int:
        return 1 if self.failures else 0

    def to_json(self) -> dict[str, Any]:
        return {
            "schema": SCHEMA, "cell": self.cell, "build": str(self.build), "table": str(self.table),
            "ledger": str(self.ledger), "form": self.form, "views_built": list(self.views_built),
            "views": self.views,
            "rows": [r.to_json() for r in self.rows],
            "signoff": {k: g.to_json() for k, g in self.gates.items()},
            "gate": {"exit": self.exit_status, "failures": list(self.failures)},
            "met_not_in_ledger": [{"row": r, "view": v} for r, v in self.met_not_in_ledger],
            "state": self.state,
        }


def judge_cell(table: Table, ledger: set[tuple[str, str]], cell: str, build: Path,
               ledger_path: Path = DEFAULT_LEDGER, form: str = FULL) -> CellVerdict:
    """Judge every built binding and stretch row of `cell` from the files under `build`, and its
    sign-off gates. `ledger` holds the (row, view) pairs of spec/ledger.toml.

    A row is judged in its built views (Row.built_views); its other views are NOT BUILT. A cell
    whose views_built lacks "layout" has its four gates NOT BUILT: not judged, not failures,
    never passes. `form` is FULL or SHORT (see judge_row); a ledger row gates in either form."""
    if form not in FORMS:
        raise ValueError(f"form {form!r} is not one of {FORMS}")
    judged_rows = [r for r in table.rows
                   if r.cell == cell and r.built and r.kind in ("binding", "stretch")]
    entry_of = {c.id: c for c in table.cells}
    cell_views = entry_of[cell].built_views if cell in entry_of else VIEWS
    layout = "layout" in cell_views
    needed = [v for v in VIEWS if any(v in r.built_views for r in judged_rows)]
    gate_names = GATES if layout else ()
    state = state_of(build, cell, needed, gate_names)
    paths = gate_paths(build)
    if layout:
        gates = {
            "drc": judge_drc(paths["drc"], table.signoff.drc_errors_max, current_inputs("drc", build, cell)),
            "lvs": judge_lvs(paths["lvs"], current_inputs("lvs", build, cell)),
            "pex": judge_pex(paths["pex"], current_inputs("pex", build, cell)),
            "abut": judge_abut(paths["abut"], table.signoff.drc_errors_max, current_inputs("abut", build, cell)),
        }
    else:
        gates = {g: GateVerdict(g, str(paths[g]), NOT_BUILT, (LAYOUT_NOT_BUILT,), {},
                                {t: None for t in GATE_TERMS[g]}) for g in GATES}
    results: dict[str, ResultsFile | None] = {}
    errors: dict[str, str] = {}
    views: dict[str, dict[str, Any]] = {}
    for view in needed:
        path = build / "results" / f"{view}.json"
        entry: dict[str, Any] = {"file": str(path), "status": "read", "error": None, "run": None,
                                 "netlist": None, "form": None}
        try:
            rf = ResultsFile.read(path)
            if rf.view != view:
                raise ResultsError(f"{path}: holds view {rf.view!r}, not {view!r}")
            cur = current_inputs(f"sim-{view}", build, cell)
            why = ([f"{path}: the current inputs could not be named"] if cur is None
                   else [f"{path} is stale: {d}" for d in provenance.differences(rf.inputs, cur)])
            if view == "extracted" and gates["pex"].status != PASS:
                why.append(f"the extraction it was measured on did not pass or is stale "
                           f"({'; '.join(gates['pex'].reasons)})")
            if why:
                entry["status"] = "stale"
                raise ResultsError("; ".join(why))
            results[view] = rf
            entry["run"] = rf.run.label()
            entry["netlist"] = rf.netlist
            entry["form"] = None if rf.form is None else rf.form.to_json()
        except ResultsError as e:
            results[view] = None
            errors[view] = str(e)
            if entry["status"] != "stale":
                entry["status"] = "missing" if not path.exists() else "garbled or failed"
            entry["error"] = str(e)
        views[view] = entry
    by_id = {r.id: r for r in table.rows}
    rows: list[RowVerdict] = []
    for row in judged_rows:
        # a row the specification gives no views (a stretch row) is measured in its built views
        for view in (row.views or row.built_views):
            gates_it = row.kind == "binding" and (row.id, view) in ledger
            if view not in row.built_views or view not in cell_views:
                rows.append(not_built_row(row, view, in_ledger=gates_it, form=form))
                continue
            rows.append(judge_row(row, view, results[view], errors.get(view), in_ledger=gates_it,
                                  sections=table.corners.mismatch_sections,
                                  extended=table.corners.extended, acceptance=table.corners.process,
                                  rows=by_id, form=form, ci=table.corners.ci))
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
    for g in gates.values():
        if g.status != PASS and g.status != NOT_BUILT:
            failures.append(f"{g.name.upper()}: {g.status} ({'; '.join(g.reasons)})")
    met_new = tuple((r.row, r.view) for r in rows if r.kind == "binding" and r.status == PASS and not r.in_ledger)
    return CellVerdict(cell=cell, build=build, table=table.path, ledger=ledger_path, views=views,
                       rows=tuple(rows), gates=gates, failures=tuple(failures),
                       met_not_in_ledger=met_new, state=state, form=form, views_built=tuple(cell_views))


# ---------------------------------------------------------------- printing


def _limit_text(limit: dict[str, float], per_sample: Sequence[str] = ()) -> str:
    parts = []
    for k in ("min", "max", "min_db", "max_db"):
        if k in limit:
            parts.append(f"{k} {_fmt(limit[k])}")
    if "sample_max" in limit:
        parts.append(f"of {limit['samples']:g} samples each <= {_fmt(limit['sample_max'])}")
    elif "samples" in limit:
        parts.append(f"of {limit['samples']:g} samples each meeting {' and '.join(per_sample) or '(no rows named)'}")
    return ", ".join(parts)


def _role(r: RowVerdict) -> str:
    if r.kind == "stretch":
        return "stretch: printed, gates nothing"
    return "binding, in the ledger: gates" if r.in_ledger else "binding, not in the ledger: unmet list if not met"


def _figure_text(r: RowVerdict) -> str:
    if r.status == NOT_BUILT:
        return "not built"
    if r.figure is None:
        return "no figure"
    if "samples" in r.limit:
        n = next((p.samples for p in r.points if p.at == r.figure_at), None)
        return f"least count {r.figure:g}{f' of {n}' if n is not None else ''} at {r.figure_at}"
    if "min" in r.limit and "max" in r.limit or "min_db" in r.limit and "max_db" in r.limit:
        return (f"least {_fmt(r.least or 0.0)} at {r.least_at}, greatest {_fmt(r.greatest or 0.0)} "
                f"at {r.greatest_at}; worst {_fmt(r.figure)} at {r.figure_at}")
    word = "greatest" if ("max" in r.limit or "max_db" in r.limit) else "least"
    return f"worst ({word}) {_fmt(r.figure)} at {r.figure_at}"


def form_text(form: str) -> str:
    return ("full (every grid point, every sample)" if form == FULL else
            "short (CI: nominal rows at the CI corners, count rows on the first samples the results name)")


def format_report(v: CellVerdict) -> str:
    out: list[str] = [f"verdict of cell {v.cell} from {v.build}", f"  form: {form_text(v.form)}"]
    if "layout" not in v.views_built:
        out.append(f"  views built: {', '.join(v.views_built)}; DRC, LVS, PEX and ABUT not built "
                   f"({LAYOUT_NOT_BUILT})")
    for view, e in v.views.items():
        state = e["status"] if e["status"] != "read" else f"run {e['run']}, netlist {e['netlist']}"
        if e["status"] == "read" and e.get("form") is not None:
            state += f", form {e['form']}"
        out.append(f"  {view}: {state}" + (f" -- {e['error']}" if e["error"] else ""))
    for r in v.rows:
        out.append("")
        out.append(f"{r.row} [{r.view}]  limit: {_limit_text(r.limit, r.per_sample)}  ({_role(r)})")
        if r.status == NOT_BUILT:
            out.append(f"  not built: {'; '.join(r.reasons)} (not judged, not a pass)")
            continue
        for p in r.points:
            if p.count is not None:
                mark = "ok" if p.ok else "FAIL"
                out.append(f"  {p.at:<18} {p.count:>4} of {p.samples} samples within   {mark}")
                if p.failed:
                    out.append(f"  {'':<18} failing samples: {failed_text(p.failed)}")
            elif p.value is not None:
                mark = "ok" if p.ok else "FAIL"
                out.append(f"  {p.at:<18} {_fmt(p.value):>12}   {mark}")
            else:
                extra = f" ({p.samples} samples)" if p.samples is not None else ""
                out.append(f"  {p.at:<18} {'--':>12}   not judged{extra}")
        for x in r.extended:
            out.append(f"  extended corner, printed, gates nothing: {x}")
        for x in r.extra:
            out.append(f"  not in the row's grid (the row is undecided): {x}")
        for reason in r.reasons:
            out.append(f"  ! {reason}")
    out.append("")
    out.append(f"summary ({v.form} form)")
    for r in v.rows:
        out.append(f"  {r.row} [{r.view}]: {r.status}; {_figure_text(r)}; "
                   f"limit {_limit_text(r.limit, r.per_sample)}; run {r.run or '(none)'}; {_role(r)}")
    for g in v.gates.values():
        why = f" ({'; '.join(g.reasons)})" if g.reasons else ""
        if g.status == NOT_BUILT:
            out.append(f"  {g.name.upper()}: not built{why}: not judged, cannot pass  [{g.file}]")
            continue
        terms = ", ".join(f"{k} {'ok' if t is True else 'FAIL' if t is False else 'not judged'}"
                          for k, t in g.terms.items())
        out.append(f"  {g.name.upper()}: {g.status}{why}  [{g.file}]")
        out.append(f"    terms: {terms}")
    if not v.rows:
        out.append(f"  no built binding or stretch row of cell {v.cell} in {v.table}")
    unmet = [r for r in v.rows if r.kind == "binding" and not r.in_ledger and r.status != PASS]
    for r in unmet:
        out.append(f"  on the unmet list: {r.row} [{r.view}] {r.status}")
    if v.met_not_in_ledger and v.form == FULL:
        out.append("met now but not yet in the ledger (add to the ledger with: "
                   "python -m cuquad.spec.ledger --update):")
        for row, view in v.met_not_in_ledger:
            out.append(f"  {row} [{view}]")
    elif v.met_not_in_ledger:
        out.append("met in the short form only, not in the ledger (the ledger takes only a full-form "
                   "verdict: run the full cross):")
        for row, view in v.met_not_in_ledger:
            out.append(f"  {row} [{view}]")
    not_built = [g.name.upper() for g in v.gates.values() if g.status == NOT_BUILT]
    if v.failures:
        out.append("GATE FAILED:")
        out.extend(f"  {f}" for f in v.failures)
    elif not_built:
        out.append(f"gate passed ({v.form} form): every ledger row of the cell met, every sign-off "
                   f"gate built passed; not built: {', '.join(not_built)} ({LAYOUT_NOT_BUILT})")
    else:
        out.append(f"gate passed ({v.form} form): every ledger row of the cell met, every sign-off "
                   f"gate passed")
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
    signoff: dict[str, str]  # gate name ("drc", "lvs", "pex", "abut") -> status
    state: dict[str, str]  # the hashes the verdict stood on (state_of)
    views: tuple[str, ...]  # the views it read
    form: str = FULL  # the form it judged: "full" or "short"
    views_built: tuple[str, ...] = VIEWS  # the cell's built views when it was judged

    def stale(self, build: Path) -> list[str]:
        """Why this verdict does not judge the present build (empty: it does): a file it judged
        or a step's inputs changed since it was written."""
        gates = [g for g in GATES if self.signoff.get(g) != NOT_BUILT]
        now = state_of(build, self.cell, self.views, gates)
        out = []
        for k in sorted(set(now) | set(self.state)):
            if now.get(k) != self.state.get(k):
                out.append(f"{k} changed since {self.path} was written")
        return out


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
            if r["status"] in (PASS, FAIL) and fig is None:
                raise VerdictError(f"{path}: rows[{i}] is {r['status']} with no figure")
            limit = {str(k): float(x) for k, x in dict(r["limit"]).items()}
            rows.append(JudgedRow(str(r["row"]), str(r["kind"]), str(r["view"]), str(r["status"]),
                                  None if fig is None else float(fig),
                                  None if r["figure_at"] is None else str(r["figure_at"]), limit,
                                  None if r["run"] is None else str(r["run"]),
                                  tuple(str(x) for x in r["reasons"])))
        signoff = {k: str(data["signoff"][k]["status"]) for k in GATES}
        for k, s in signoff.items():
            if s not in GATE_STATUSES:
                raise VerdictError(f"{path}: signoff.{k}.status {s!r} unknown")
        form = data["form"]
        if form not in FORMS:
            raise VerdictError(f"{path}: form {form!r} is not one of {FORMS}")
        built = data["views_built"]
        if not isinstance(built, list) or not built or not all(v in VIEWS for v in built):
            raise VerdictError(f"{path}: views_built {built!r} is not a list of views")
        state = data["state"]
        if not isinstance(state, dict) or not state or not all(
                isinstance(k, str) and isinstance(x, str) for k, x in state.items()):
            raise VerdictError(f"{path}: state is not a table of hashes")
        views = data["views"]
        if not isinstance(views, dict) or not all(v in VIEWS for v in views):
            raise VerdictError(f"{path}: views is not a table of views")
        return VerdictFile(Path(path), str(data["cell"]), tuple(rows), signoff, dict(state),
                           tuple(views), str(form), tuple(str(v) for v in built))
    except (KeyError, TypeError, ValueError, AttributeError) as e:
        if isinstance(e, VerdictError):
            raise
        raise VerdictError(f"{path}: missing or wrong field: {e!r}") from e


def recordable_verdict(path: Path) -> VerdictFile:
    """The verdict a record may be made from (the ledger's met rows, the best file's figures):
    of the full form and judging the present build (no file it judged and no step's inputs
    changed since it was written); otherwise VerdictError."""
    verdict = read_verdict(path)
    if verdict.form != FULL:
        raise VerdictError(f"{path} is a {verdict.form}-form verdict; only a full-form verdict "
                           f"(the whole cross: make signoff) enters the ledger or the best file")
    stale = verdict.stale(Path(path).parent)
    if stale:
        raise VerdictError(f"{path} judged other inputs than the present build: "
                           f"{'; '.join(stale)}; run the flow and the verdict again")
    return verdict


def check_recordable_row(r: JudgedRow, table: Table, path: Path) -> None:
    """A verdict row a record may be made from: a built binding row of the table in a built view,
    judged against the table's present limit, with a figure; otherwise VerdictError."""
    if not table.has_row(r.row):
        raise VerdictError(f"{path}: {r.row} is not a row of {table.path}")
    row = table.row(r.row)
    if row.kind != "binding" or not row.built or r.view not in row.built_views:
        raise VerdictError(f"{path}: {r.row} [{r.view}] is not a built binding row and built view of "
                           f"{table.path}")
    if r.limit != row.limit():
        raise VerdictError(f"{path}: {r.row} was judged against {r.limit}, the table now says "
                           f"{row.limit()}; run the verdict again")
    if r.figure is None or not r.run or not r.figure_at:
        raise VerdictError(f"{path}: {r.row} [{r.view}] has no figure, condition point or run")


def main(argv: Sequence[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m cuquad.spec.verdict",
                                 description="Judge a cell's built rows and sign-off gates; write verdict.json.")
    ap.add_argument("--cell", default="branch")
    ap.add_argument("--build", type=Path, default=None, help="build folder of the cell (default build/<cell>)")
    ap.add_argument("--table", type=Path, default=DEFAULT_TABLE)
    ap.add_argument("--ledger", type=Path, default=DEFAULT_LEDGER)
    ap.add_argument("--form", choices=FORMS, default=FULL,
                    help="full: the whole cross (make signoff); short: CI's short form (the CI corners, "
                         "count rows on the first samples the results files name)")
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
    out = build / "verdict.json"
    if out.exists():
        out.unlink()  # an old verdict never stands in for this one
    v = judge_cell(table, ledger.pairs(), args.cell, build, args.ledger, form=args.form)
    print(format_report(v))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(v.to_json(), indent=1) + "\n")
    print(f"wrote {out}; exit {v.exit_status}")
    return v.exit_status


if __name__ == "__main__":
    sys.exit(main())
