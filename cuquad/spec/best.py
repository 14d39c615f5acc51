"""The best full-form figures of binding rows not met (spec/best.toml).

Each `[[best]]` entry is one binding row in one view: row, view, figure (the deciding figure of a
full-form verdict in which the row was not met), at (its condition point), limit (the row's
limit fields when it was judged: always equal to the table's), run (the run label of the results
it was judged from: command, date and commit) and form (the verdict's form: always "full").

The file is written by the ledger's update step (`python -m cuquad.spec.ledger --update`, `make
ledger`) from a full-form verdict that judges the present build (a short-form or a stale verdict
is refused, as the ledger refuses it). For each binding row in a view the table builds that is
not PASS and has a figure, the entry is added when there is none, and replaced only when the new
figure is better (`better`); an equal or worse figure leaves it as it is. An entry is never
removed: a row met later keeps its entry, and the unmet list, which prints only rows not met, no
longer shows it.

An entry never changes its limit: the verdict's limit must equal the table's, and loading the
file refuses an entry whose limit differs from the table's (it was judged against other limits:
delete the entry from the file, or restore the limit). The unmet list prints, beside each binding row not
met, its entry here ("best full-form figure X at Y (run ...)") or "no full-form figure recorded".
"""

from __future__ import annotations

import math
import os
from dataclasses import dataclass
from pathlib import Path
from typing import Any, Mapping

from cuquad.results import FULL
from cuquad.spec.table import REPO_ROOT, SpecError, Table, read_toml, toml_value
from cuquad.spec.verdict import PASS, VerdictError, check_recordable_row, recordable_verdict

DEFAULT_BEST = REPO_ROOT / "spec" / "best.toml"
EMPTY_MARK = "# No full-form figure has been recorded yet."
ENTRY_KEYS = ("row", "view", "figure", "at", "limit", "run", "form")


class BestError(ValueError):
    """The best file is missing or garbled, or an update of it cannot be made."""


# ---------------------------------------------------------------- which figure is better


def _distance_outside(lo: float, hi: float, x: float) -> float:
    """How far x lies outside the window [lo, hi]; 0 inside it."""
    return max(lo - x, x - hi, 0.0)


def better(limit: Mapping[str, float], a: float, b: float) -> bool:
    """Whether figure `a` is strictly better than figure `b` of a row with this limit (the limit
    fields of Row.limit()). A count row (`samples` in the limit: the least count of samples
    meeting their limits, against `min`) and a row with only a lower limit (`min` or `min_db`):
    greater is better. A row with only an upper limit (`max` or `max_db`): less is better. A
    window (both): the smaller distance outside the window is better, 0 inside it. Equal figures
    (and two figures inside a window) are not better. A limit of none of these kinds raises
    ValueError."""
    if not (math.isfinite(a) and math.isfinite(b)):
        raise ValueError(f"figures {a!r} and {b!r}: both must be finite numbers")
    lo = limit.get("min", limit.get("min_db"))
    hi = limit.get("max", limit.get("max_db"))
    if "samples" in limit:
        if lo is None or hi is not None:
            raise ValueError(f"limit {dict(limit)}: a count row's limit is a least count (min) alone")
        return a > b
    if lo is not None and hi is not None:
        return _distance_outside(lo, hi, a) < _distance_outside(lo, hi, b)
    if lo is not None:
        return a > b
    if hi is not None:
        return a < b
    raise ValueError(f"limit {dict(limit)}: no min, max, min_db or max_db")


# ---------------------------------------------------------------- the file


@dataclass(frozen=True)
class BestEntry:
    row: str
    view: str
    figure: float
    at: str
    limit: Mapping[str, float]
    run: str
    form: str = FULL

    def to_toml(self) -> str:
        lines = ["[[best]]", f"row = {toml_value(self.row)}", f"view = {toml_value(self.view)}",
                 f"figure = {toml_value(float(self.figure))}", f"at = {toml_value(self.at)}",
                 f"limit = {toml_value({k: float(v) for k, v in self.limit.items()})}",
                 f"run = {toml_value(self.run)}", f"form = {toml_value(self.form)}"]
        return "\n".join(lines) + "\n"

    def text(self) -> str:
        """The entry as the unmet list prints it."""
        return f"best full-form figure {self.figure:.6g} at {self.at} (run {self.run})"


@dataclass(frozen=True)
class BestFile:
    path: Path
    entries: tuple[BestEntry, ...]

    def by_pair(self) -> dict[tuple[str, str], BestEntry]:
        return {(e.row, e.view): e for e in self.entries}


def _entry(d: Any, i: int) -> BestEntry:
    where = f"[[best]] {i}"
    if not isinstance(d, dict):
        raise BestError(f"{where}: not a table")
    extra = sorted(set(d) - set(ENTRY_KEYS))
    missing = [k for k in ENTRY_KEYS if k not in d]
    if extra or missing:
        raise BestError(f"{where}: unknown keys {extra}, missing keys {missing}")
    for k in ("row", "view", "at", "run", "form"):
        if not isinstance(d[k], str) or not d[k]:
            raise BestError(f"{where}.{k}: {d[k]!r} is not a non-empty string")
    if d["form"] != FULL:
        raise BestError(f"{where}.form: {d['form']!r}; only a full-form figure is recorded")
    fig = d["figure"]
    if isinstance(fig, bool) or not isinstance(fig, (int, float)) or not math.isfinite(float(fig)):
        raise BestError(f"{where}.figure: {fig!r} is not a finite number")
    lim = d["limit"]
    if not isinstance(lim, dict) or not lim or not all(
            isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(float(v))
            for v in lim.values()):
        raise BestError(f"{where}.limit: {lim!r} is not a table of finite numbers")
    return BestEntry(d["row"], d["view"], float(fig), d["at"], {str(k): float(v) for k, v in lim.items()},
                     d["run"], d["form"])


def check_entries(entries: tuple[BestEntry, ...], table: Table, path: Path) -> None:
    """Each entry names a binding row of the table in one of its views, once, with the table's
    limit; otherwise BestError."""
    seen: set[tuple[str, str]] = set()
    for e in entries:
        if not table.has_row(e.row):
            raise BestError(f"{path}: {e.row} is not a row of {table.path}")
        row = table.row(e.row)
        if row.kind != "binding":
            raise BestError(f"{path}: {e.row} is a {row.kind} row; only binding rows are recorded")
        if e.view not in row.views:
            raise BestError(f"{path}: {e.row} has no view {e.view!r} (views {list(row.views)})")
        if (e.row, e.view) in seen:
            raise BestError(f"{path}: {e.row} [{e.view}] is in the file twice")
        seen.add((e.row, e.view))
        if dict(e.limit) != row.limit():
            raise BestError(f"{path}: {e.row} [{e.view}] is stale: its figure was judged against "
                            f"{dict(e.limit)}, the table says {row.limit()}; take the entry out "
                            f"(or restore the limit) -- an entry never changes its limit")


def load_best(path: Path, table: Table) -> BestFile:
    """Load spec/best.toml strictly: unknown keys, wrong types, a repeated (row, view), a row the
    table lacks (or not a binding row, or a view the row does not have), a form other than full
    or a limit differing from the table's raise BestError, as a missing or unparseable file
    does."""
    try:
        data = read_toml(Path(path))
    except SpecError as e:
        raise BestError(str(e)) from e
    extra = sorted(set(data) - {"best"})
    if extra:
        raise BestError(f"{path}: unknown keys {extra}")
    raw = data.get("best", [])
    if not isinstance(raw, list):
        raise BestError(f"{path}: `best` is not an array of tables")
    entries = tuple(_entry(d, i) for i, d in enumerate(raw))
    check_entries(entries, table, Path(path))
    return BestFile(Path(path), entries)


# ---------------------------------------------------------------- the update


@dataclass(frozen=True)
class Change:
    """What an update does to one (row, view): "added" (no entry before), "replaced" (the new
    figure is better) or "kept" (the recorded figure is better or equal)."""

    what: str
    new: BestEntry
    old: BestEntry | None = None

    def text(self) -> str:
        n = f"{self.new.figure:.6g} at {self.new.at}"
        if self.what == "added":
            return f"best: added {self.new.row} [{self.new.view}]: {n} (run {self.new.run})"
        assert self.old is not None
        o = f"{self.old.figure:.6g} at {self.old.at}"
        if self.what == "replaced":
            return f"best: replaced {self.new.row} [{self.new.view}]: {o} -> {n} (run {self.new.run})"
        return (f"best: kept {self.new.row} [{self.new.view}]: recorded {o} (run {self.old.run}); "
                f"this verdict's {n} is not better")


def plan_best(best: BestFile, table: Table, verdict_path: Path) -> tuple[tuple[BestEntry, ...], list[Change]]:
    """The entries after an update from the verdict, and what changed for each (row, view) the
    verdict has not met with a figure. Writes nothing. Refuses (BestError) a short-form or stale
    verdict, a row the table lacks or does not build in that view, and a limit that is not the
    table's."""
    try:
        verdict = recordable_verdict(verdict_path)
    except VerdictError as e:
        raise BestError(str(e)) from e
    entries = list(best.entries)
    index = {(e.row, e.view): i for i, e in enumerate(entries)}
    changes: list[Change] = []
    for r in verdict.rows:
        if r.kind != "binding" or r.status == PASS or r.figure is None:
            continue
        try:
            check_recordable_row(r, table, verdict_path)
        except VerdictError as e:
            raise BestError(str(e)) from e
        assert r.figure_at is not None and r.run is not None
        row = table.row(r.row)
        new = BestEntry(r.row, r.view, r.figure, r.figure_at, dict(r.limit), r.run, verdict.form)
        i = index.get((r.row, r.view))
        if i is None:
            index[(r.row, r.view)] = len(entries)
            entries.append(new)
            changes.append(Change("added", new))
        elif better(row.limit(), new.figure, entries[i].figure):
            changes.append(Change("replaced", new, entries[i]))
            entries[i] = new
        else:
            changes.append(Change("kept", new, entries[i]))
    return tuple(entries), changes


def write_best(path: Path, table: Table, entries: tuple[BestEntry, ...]) -> None:
    """Rewrite the file: its leading comment block (without the empty mark when there are
    entries), then the entries. A comment after the first entry would be lost: refused. What is
    written must load back; the file is replaced only then."""
    path = Path(path)
    check_entries(entries, table, path)
    lines = path.read_text().splitlines()
    first = next((i for i, ln in enumerate(lines) if ln.strip() and not ln.lstrip().startswith("#")),
                 len(lines))
    if any(ln.lstrip().startswith("#") for ln in lines[first:]):
        raise BestError(f"{path}: a comment after the first entry would be lost when the file is "
                        f"rewritten; move it into the leading comment block")
    head = [ln for ln in lines[:first] if ln.strip() != EMPTY_MARK or not entries]
    text = "\n".join(head).rstrip("\n") + "\n"
    if not entries and EMPTY_MARK not in head:
        text += EMPTY_MARK + "\n"
    text += "".join("\n" + e.to_toml() for e in entries)
    tmp = path.with_name(path.name + ".new")
    tmp.write_text(text)
    try:
        if load_best(tmp, table).entries != entries:
            raise BestError(f"{tmp}: what was written does not read back as the entries")
    except BestError:
        tmp.unlink()
        raise
    os.replace(tmp, path)


def update_best(path: Path, table: Table, verdict_path: Path) -> list[Change]:
    """Load the file, plan the update from the verdict (plan_best) and write it when an entry
    was added or replaced; return the changes (those "kept" included)."""
    best = load_best(path, table)
    entries, changes = plan_best(best, table, verdict_path)
    if any(c.what != "kept" for c in changes):
        write_best(path, table, entries)
    return changes
