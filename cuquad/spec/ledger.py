"""The ledger of met rows (spec/ledger.toml).

Each `[[met]]` entry is a binding row met in one view: row, view, figure (the deciding figure
of the verdict), at (its condition point), limit (the row's limit fields when it was met) and
run (the run label of the results file it was judged from). Once a row and view are in the
ledger, the verdict gates on them: failing or undecided exits non-zero.

`python -m cuquad.spec.ledger --update --cell branch --build build/branch` adds every binding
row and view that is PASS in `<build>/verdict.json` and not yet in the ledger. Only a full-form
verdict (the whole cross, `make signoff`) is taken: a short-form verdict (CI's) is refused, and
a view that is not built (NOT BUILT, or not among the row's built views in the table) is never
added. It never removes or edits an entry. Without --update it prints the ledger.

The same update also records, in the best file (--best, default spec/best.toml; see
cuquad.spec.best), the figure of every binding row in a built view that the verdict has not met,
where it is better than the one recorded. The verdict's checks (full form, the present build,
the table's limits) and the best file's are made before either file is written.
"""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Any, Mapping, Sequence

from cuquad.spec.best import DEFAULT_BEST, BestError, load_best, plan_best, write_best
from cuquad.spec.table import DEFAULT_TABLE, SpecError, Table, load_table, read_toml, toml_value
from cuquad.spec.verdict import DEFAULT_LEDGER, PASS, VerdictError, check_recordable_row, recordable_verdict

EMPTY_MARK = "# No row has been met yet."
ENTRY_KEYS = ("row", "view", "figure", "at", "limit", "run")


class LedgerError(ValueError):
    """The ledger is missing or garbled, or an update cannot be made."""


@dataclass(frozen=True)
class MetEntry:
    row: str
    view: str
    figure: float
    limit: Mapping[str, float]
    run: str
    at: str = ""

    def to_toml(self) -> str:
        lines = ["[[met]]", f"row = {toml_value(self.row)}", f"view = {toml_value(self.view)}",
                 f"figure = {toml_value(float(self.figure))}", f"at = {toml_value(self.at)}",
                 f"limit = {toml_value({k: float(v) for k, v in self.limit.items()})}",
                 f"run = {toml_value(self.run)}"]
        return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Ledger:
    path: Path
    entries: tuple[MetEntry, ...]

    def pairs(self) -> set[tuple[str, str]]:
        return {(e.row, e.view) for e in self.entries}


def _entry(d: Mapping[str, Any], i: int) -> MetEntry:
    where = f"[[met]] {i}"
    if not isinstance(d, dict):
        raise LedgerError(f"{where}: not a table")
    extra = sorted(set(d) - set(ENTRY_KEYS))
    missing = [k for k in ("row", "view", "figure", "limit", "run") if k not in d]
    if extra or missing:
        raise LedgerError(f"{where}: unknown keys {extra}, missing keys {missing}")
    for k in ("row", "view", "run"):
        if not isinstance(d[k], str) or not d[k]:
            raise LedgerError(f"{where}.{k}: {d[k]!r} is not a non-empty string")
    if "at" in d and not isinstance(d["at"], str):
        raise LedgerError(f"{where}.at: {d['at']!r} is not a string")
    fig = d["figure"]
    if isinstance(fig, bool) or not isinstance(fig, (int, float)) or not math.isfinite(float(fig)):
        raise LedgerError(f"{where}.figure: {fig!r} is not a finite number")
    lim = d["limit"]
    if not isinstance(lim, dict) or not lim or not all(
            isinstance(v, (int, float)) and not isinstance(v, bool) for v in lim.values()):
        raise LedgerError(f"{where}.limit: {lim!r} is not a table of numbers")
    return MetEntry(d["row"], d["view"], float(fig), {str(k): float(v) for k, v in lim.items()},
                    d["run"], str(d.get("at", "")))


def load_ledger(path: Path, table: Table) -> Ledger:
    """Load spec/ledger.toml and check each entry names a binding row of the table in one of its
    views, once. A missing or garbled ledger raises LedgerError."""
    try:
        data = read_toml(Path(path))
    except SpecError as e:
        raise LedgerError(str(e)) from e
    extra = sorted(set(data) - {"met"})
    if extra:
        raise LedgerError(f"{path}: unknown keys {extra}")
    raw = data.get("met", [])
    if not isinstance(raw, list):
        raise LedgerError(f"{path}: `met` is not an array of tables")
    entries = tuple(_entry(d, i) for i, d in enumerate(raw))
    seen: set[tuple[str, str]] = set()
    for m in entries:
        if not table.has_row(m.row):
            raise LedgerError(f"{path}: {m.row} is not a row of {table.path}")
        row = table.row(m.row)
        if row.kind != "binding":
            raise LedgerError(f"{path}: {m.row} is a {row.kind} row; only binding rows enter the ledger")
        if m.view not in row.views:
            raise LedgerError(f"{path}: {m.row} has no view {m.view!r} (views {list(row.views)})")
        if (m.row, m.view) in seen:
            raise LedgerError(f"{path}: {m.row} [{m.view}] is in the ledger twice")
        seen.add((m.row, m.view))
    return Ledger(Path(path), entries)


def update_ledger(ledger_path: Path, table: Table, verdict_path: Path) -> list[MetEntry]:
    """Append every binding row+view PASS in the verdict and not yet in the ledger; return them.
    The verdict must be of the full form, judge the present build (no file it judged and no
    step's inputs changed since it was written), and its limits must be the table's current
    limits; a view the table does not build is refused."""
    ledger = load_ledger(ledger_path, table)
    try:
        verdict = recordable_verdict(verdict_path)
    except VerdictError as e:
        raise LedgerError(str(e)) from e
    have = ledger.pairs()
    new: list[MetEntry] = []
    for r in verdict.rows:
        if r.kind != "binding" or r.status != PASS or (r.row, r.view) in have:
            continue
        try:
            check_recordable_row(r, table, verdict_path)
        except VerdictError as e:
            raise LedgerError(str(e)) from e
        assert r.figure is not None and r.run is not None
        new.append(MetEntry(r.row, r.view, r.figure, r.limit, r.run, r.figure_at or ""))
        have.add((r.row, r.view))
    if new:
        text = Path(ledger_path).read_text()
        lines = [ln for ln in text.splitlines() if ln.strip() != EMPTY_MARK]
        text = "\n".join(lines).rstrip("\n") + "\n"
        text += "".join("\n" + e.to_toml() for e in new)
        Path(ledger_path).write_text(text)
        load_ledger(ledger_path, table)  # what was written must read back
    return new


def main(argv: Sequence[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m cuquad.spec.ledger",
                                 description="Print the ledger of met rows and the best file, or update both "
                                             "from a full-form verdict.")
    ap.add_argument("--update", action="store_true",
                    help="add every binding row+view PASS in <build>/verdict.json not yet in the ledger, and "
                         "record in the best file each binding row+view not met whose figure is better")
    ap.add_argument("--cell", default="branch")
    ap.add_argument("--build", type=Path, default=None, help="build folder of the cell (default build/<cell>)")
    ap.add_argument("--table", type=Path, default=DEFAULT_TABLE)
    ap.add_argument("--ledger", type=Path, default=DEFAULT_LEDGER)
    ap.add_argument("--best", type=Path, default=DEFAULT_BEST,
                    help="the best full-form figures of binding rows not met (default spec/best.toml)")
    args = ap.parse_args(argv)
    build: Path = args.build if args.build is not None else Path("build") / args.cell
    try:
        table = load_table(args.table)
        best = load_best(args.best, table)
        if args.update:
            verdict = build / "verdict.json"
            load_ledger(args.ledger, table)
            entries, changes = plan_best(best, table, verdict)  # refuses before anything is written
            added = update_ledger(args.ledger, table, verdict)
            if any(c.what != "kept" for c in changes):
                write_best(args.best, table, entries)
            for m in added:
                print(f"added {m.row} [{m.view}]: {m.figure:.6g} at {m.at} (run {m.run})")
            print(f"{len(added)} entr{'y' if len(added) == 1 else 'ies'} added to {args.ledger}")
            for c in changes:
                print(c.text())
            n = sum(c.what != "kept" for c in changes)
            print(f"{n} entr{'y' if n == 1 else 'ies'} added or replaced in {args.best}")
            best = load_best(args.best, table)
        ledger = load_ledger(args.ledger, table)
    except (SpecError, LedgerError, BestError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    if not args.update:
        for m in ledger.entries:
            print(f"{m.row} [{m.view}]: {m.figure:.6g} at {m.at}; limit {dict(m.limit)}; run {m.run}")
        print(f"{len(ledger.entries)} met row(s) in {args.ledger}")
        for b in best.entries:
            print(f"{b.row} [{b.view}]: {b.text()}; limit {dict(b.limit)}")
        print(f"{len(best.entries)} best full-form figure(s) recorded in {args.best}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
