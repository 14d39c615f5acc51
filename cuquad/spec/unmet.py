"""The unmet list: everything that stands between the project and a release.

    python -m cuquad.spec.unmet --build build/branch [--build build/<other cell> ...]

Lists every built binding row not met in its cell's verdict (in each view: its best full-form
figure from spec/best.toml with the run that gave it, or "no full-form figure recorded", then
the present verdict's figure labelled with its form, "CI short form figure" or "full form
figure", the limit and the present verdict's run), every built binding row whose verdict is
missing or stale (a file it judged, or a step's inputs, changed since it was written: it judged
other inputs), every binding row met in a short-form verdict (CI's) and not in the ledger (the
full cross has not met it), every sign-off gate of a judged cell that did not pass (a gate NOT
BUILT because the table says the cell's layout is not built is listed once, under the cells not
built), every row, cell and fault whose state is "not built", every view of a built row that is
not built (views_built), every built cell whose layout is not built, every built fault whose
patch file is missing, and every listed miss of spec/misses.toml. Prints "unmet list: empty"
only when all of these are empty. It always prints and exits 0 (it is a list, not a gate),
except when its own inputs (the table, the ledger, the misses file, the best file, a
verdict.json that exists) are missing or garbled: then it exits 2.
"""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import AbstractSet, Mapping, Sequence

from cuquad.results import FULL, SHORT
from cuquad.spec.best import DEFAULT_BEST, BestEntry, BestError, load_best
from cuquad.spec.ledger import LedgerError, load_ledger
from cuquad.spec.table import DEFAULT_TABLE, REPO_ROOT, SpecError, Table, load_table, read_toml
from cuquad.spec.verdict import DEFAULT_LEDGER, NOT_BUILT, PASS, VerdictError, VerdictFile, read_verdict

DEFAULT_MISSES = REPO_ROOT / "spec" / "misses.toml"
MISS_KEYS = ("id", "test", "what", "since")


class UnmetError(ValueError):
    """An input of the unmet list is missing or garbled."""


@dataclass(frozen=True)
class Miss:
    id: str
    test: str
    what: str
    since: str


def load_misses(path: Path) -> tuple[Miss, ...]:
    try:
        data = read_toml(Path(path))
    except SpecError as e:
        raise UnmetError(str(e)) from e
    extra = sorted(set(data) - {"miss"})
    if extra:
        raise UnmetError(f"{path}: unknown keys {extra}")
    raw = data.get("miss", [])
    if not isinstance(raw, list):
        raise UnmetError(f"{path}: `miss` is not an array of tables")
    out: list[Miss] = []
    for i, d in enumerate(raw):
        if not isinstance(d, dict) or set(d) != set(MISS_KEYS):
            raise UnmetError(f"{path}: [[miss]] {i} must have exactly the keys {list(MISS_KEYS)}")
        if not all(isinstance(d[k], str) and d[k] for k in MISS_KEYS):
            raise UnmetError(f"{path}: [[miss]] {i}: every field is a non-empty string")
        out.append(Miss(d["id"], d["test"], d["what"], d["since"]))
    ids = [m.id for m in out]
    if len(set(ids)) != len(ids):
        raise UnmetError(f"{path}: repeated miss ids")
    return tuple(out)


@dataclass(frozen=True)
class UnmetList:
    sections: tuple[tuple[str, tuple[str, ...]], ...]

    @property
    def count(self) -> int:
        return sum(len(items) for _, items in self.sections)

    def format(self) -> str:
        out: list[str] = []
        for title, items in self.sections:
            if items:
                out.append(f"{title} ({len(items)}):")
                out.extend(f"  {x}" for x in items)
        out.append("unmet list: empty" if self.count == 0 else f"unmet list: {self.count} item(s)")
        return "\n".join(out)


def _limit_text(limit: Mapping[str, float]) -> str:
    return ", ".join(f"{k} {v:.6g}" for k, v in limit.items())


def form_label(form: str) -> str:
    """How the unmet list names the form of the present verdict's figure."""
    if form == SHORT:
        return "CI short form"
    if form == FULL:
        return "full form"
    raise ValueError(f"form {form!r} is not one of {(FULL, SHORT)}")


def figures_text(best: BestEntry | None, form: str, figure: float | None, figure_at: str | None) -> str:
    """A row not met: its best full-form figure (or that none is recorded), then the present
    verdict's figure labelled with its form; the present verdict's run follows in the line."""
    recorded = "no full-form figure recorded" if best is None else best.text()
    present = (f"{form_label(form)}: no figure" if figure is None
               else f"{form_label(form)} figure {figure:.6g} at {figure_at}")
    return f"{recorded}; {present}"


def unmet_list(table: Table, verdicts: Mapping[str, VerdictFile | None], misses: Sequence[Miss],
               repo: Path = REPO_ROOT, stale: Mapping[str, Sequence[str]] | None = None,
               ledger: AbstractSet[tuple[str, str]] = frozenset(),
               *, best: Mapping[tuple[str, str], BestEntry]) -> UnmetList:
    """`verdicts` maps a cell to its verdict (None: the verdict file is missing); `stale` maps a
    cell to the reasons its verdict does not judge the present build (VerdictFile.stale);
    `ledger` holds the (row, view) pairs of spec/ledger.toml; `best` the entries of
    spec/best.toml by (row, view) (load_best; an empty mapping when the file holds no entry)."""
    not_met: list[str] = []
    no_verdict: list[str] = []
    short_only: list[str] = []
    stale = stale or {}
    for row in table.rows:
        if row.kind != "binding" or not row.built:
            continue
        built = list(row.built_views)
        v = verdicts.get(row.cell)
        if v is None:
            no_verdict.append(f"{row.id} {built}: no verdict.json for cell {row.cell}")
            continue
        if stale.get(row.cell):
            no_verdict.append(f"{row.id} {built}: the verdict of cell {row.cell} is stale "
                              f"({'; '.join(stale[row.cell][:3])})")
            continue
        judged = {(r.row, r.view): r for r in v.rows}
        for view in built:
            r = judged.get((row.id, view))
            if r is None:
                no_verdict.append(f"{row.id} [{view}]: not in {v.path}")
            elif r.limit != row.limit():
                no_verdict.append(f"{row.id} [{view}]: {v.path} judged it against {r.limit}, the table "
                                  f"says {row.limit()}")
            elif r.status == NOT_BUILT:
                no_verdict.append(f"{row.id} [{view}]: {v.path} has the view not built, the table "
                                  f"builds it")
            elif r.status != PASS:
                fig = figures_text(best.get((row.id, view)), v.form, r.figure, r.figure_at)
                why = f" -- {r.reasons[0]}" if r.reasons else ""
                not_met.append(f"{row.id} [{view}]: {r.status}, {fig}, limit {_limit_text(r.limit)}"
                               f", run {r.run or '(none)'}{why}")
            elif v.form == SHORT and (row.id, view) not in ledger:
                fig = "no figure" if r.figure is None else f"figure {r.figure:.6g} at {r.figure_at}"
                short_only.append(f"{row.id} [{view}]: PASS in the short form, {fig}, limit "
                                  f"{_limit_text(r.limit)}, run {r.run or '(none)'}; not in the ledger")
    cells = {c.id: c for c in table.cells}
    signoff: list[str] = []
    for cell, v in sorted(verdicts.items()):
        if v is None or stale.get(cell):
            continue
        layout = cell not in cells or cells[cell].layout_built
        for gate, status in sorted(v.signoff.items()):
            if status == NOT_BUILT and not layout:
                continue  # under "cells not built"
            if status == NOT_BUILT:
                signoff.append(f"{cell}: {gate.upper()} NOT BUILT in {v.path}, but the table builds "
                               f"the cell's layout")
            elif status != PASS:
                signoff.append(f"{cell}: {gate.upper()} {status} ({v.path})")
    rows_nb = [f"{r.id} ({r.kind})" for r in table.rows if not r.built]
    rows_nb += [f"{r.id} [{view}] ({r.kind}): view not built" for r in table.rows if r.built
                for view in r.views_not_built]
    cells_nb = [c.id for c in table.cells if not c.built]
    for c in table.cells:
        if c.built and not c.layout_built:
            cells_nb.append(f"{c.id}: layout not built (DRC, LVS, PEX, ABUT)")
        elif c.built:
            cells_nb += [f"{c.id}: {view} view not built" for view in ("schematic", "extracted")
                         if view not in c.built_views]
    faults_nb = [f"{f.id} (on {', '.join(f.designs)})" for f in table.faults if not f.built]
    patches = [f"{f.id}: {f.patch} is missing" for f in table.faults
               if f.built and f.patch is not None and not (repo / f.patch).is_file()]
    listed = [f"{m.id}: {m.test} -- {m.what} (since {m.since})" for m in misses]
    return UnmetList((
        ("binding rows built but not met", tuple(not_met)),
        ("binding rows whose verdict is missing or stale", tuple(no_verdict)),
        ("binding rows met only in the short form (full cross not run)", tuple(short_only)),
        ("sign-off not passed", tuple(signoff)),
        ("rows not built", tuple(rows_nb)),
        ("cells not built", tuple(cells_nb)),
        ("faults not built", tuple(faults_nb)),
        ("built faults whose patch file is missing", tuple(patches)),
        ("listed misses", tuple(listed)),
    ))


def main(argv: Sequence[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m cuquad.spec.unmet", description="Print the unmet list.")
    ap.add_argument("--build", type=Path, action="append", default=None,
                    help="a cell's build folder holding verdict.json (repeatable; default build/branch)")
    ap.add_argument("--table", type=Path, default=DEFAULT_TABLE)
    ap.add_argument("--misses", type=Path, default=DEFAULT_MISSES)
    ap.add_argument("--ledger", type=Path, default=DEFAULT_LEDGER)
    ap.add_argument("--best", type=Path, default=DEFAULT_BEST,
                    help="the best full-form figures of binding rows not met (default spec/best.toml)")
    ap.add_argument("--repo", type=Path, default=REPO_ROOT, help="where fault patch paths are resolved")
    args = ap.parse_args(argv)
    builds: list[Path] = args.build or [Path("build") / "branch"]
    try:
        table = load_table(args.table)
        misses = load_misses(args.misses)
        ledger = load_ledger(args.ledger, table).pairs()
        best = load_best(args.best, table).by_pair()
        verdicts: dict[str, VerdictFile | None] = {}
        stale: dict[str, list[str]] = {}
        for b in builds:
            path = b / "verdict.json"
            v: VerdictFile | None
            if path.exists():
                v = read_verdict(path)
                cell = v.cell
                stale[cell] = v.stale(b)
            else:
                v, cell = None, b.name
            if cell in verdicts and verdicts[cell] is not None:
                raise UnmetError(f"two verdicts for cell {cell}")
            verdicts[cell] = v
    except (SpecError, UnmetError, VerdictError, LedgerError, BestError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(unmet_list(table, verdicts, misses, args.repo, stale, ledger, best=best).format())
    return 0


if __name__ == "__main__":
    sys.exit(main())
