"""Matched placement from a pattern, without drawing.

A pattern names the unit devices of a matched set, row by row: "ABBA" is one row, "AB BA" or
"AB/BA" two rows. Letters are devices (those declared in `devices`, by default A and B), D is a
dummy; `dummies` more D are added at each end of every row. The result is each row's slots in x
order (device letter, the unit's number among that device's units, row, column, mirrored), the
count of each device's units, each device's centroid and whether the set is in common centroid:
every device's centroid the same. Centroids are in slot units (column, row) as exact fractions,
so the comparison is exact: equal centroids are equal within any grid step once the slots are
placed at a common pitch, and no rounding decides the verdict.

A slot is mirrored when it lies in the right half of its row (column > (columns - 1) / 2): the
row is then mirror-symmetric about its centre, and in "ABBA" each device has one unit each way.

Refused (ValueError): an empty pattern or row, a character that is not a declared device, D,
a space or "/", rows of unequal length, a declared device with no unit, D declared as a device,
and unit counts that are not in the declared ratio (by default all equal).
"""

from __future__ import annotations

import re
from collections.abc import Mapping
from dataclasses import dataclass
from fractions import Fraction

DUMMY = "D"


@dataclass(frozen=True)
class Slot:
    """One place of the pattern: `device` (a letter, or D for a dummy), `index` (the unit's
    number among the units of its device, counted row by row from the left, from 0), `row`
    (0 the first row of the pattern), `col` (x order in the row, 0 leftmost, dummies counted),
    `mirrored`."""

    device: str
    index: int
    row: int
    col: int
    mirrored: bool


@dataclass(frozen=True)
class Placement:
    pattern: str
    rows: tuple[tuple[Slot, ...], ...]
    counts: dict[str, int]  # units of each device (dummies not counted)
    dummies: int  # dummy slots, written ones and added ones
    centroids: dict[str, tuple[Fraction, Fraction]]  # device -> (column, row), slot units

    @property
    def common_centroid(self) -> bool:
        """Every device's centroid the same (exact)."""
        return len(set(self.centroids.values())) == 1

    @property
    def interdigitated(self) -> bool:
        """In every row, no two neighbouring device slots (dummies skipped) hold the same device,
        and some row holds two devices side by side."""
        mixed = False
        for row in self.rows:
            letters = [s.device for s in row if s.device != DUMMY]
            if any(a == b for a, b in zip(letters, letters[1:])):
                return False
            mixed = mixed or len(letters) > 1
        return mixed

    @property
    def kind(self) -> str:
        if self.common_centroid:
            return "common centroid"
        if self.interdigitated:
            return "interdigitated, not common centroid"
        return "not common centroid"

    def text(self) -> str:
        """The pattern on one line, rows apart by " / ": `D A B B A D / D B A A B D`."""
        return " / ".join(" ".join(s.device for s in row) for row in self.rows)

    def report(self) -> str:
        """One line for a cell's report: the pattern, its kind, the centroids and the counts."""
        def f(x: Fraction) -> str:
            return str(x.numerator) if x.denominator == 1 else f"{x.numerator}/{x.denominator}"
        cents = ", ".join(f"{d} ({f(c[0])}, {f(c[1])})" for d, c in sorted(self.centroids.items()))
        units = ", ".join(f"{d} {n}" for d, n in sorted(self.counts.items()))
        return (f"{self.text()}: {self.kind}; centroids (column, row) {cents}; "
                f"units {units}, dummies {self.dummies}")


def parse(pattern: str, devices: str = "AB", dummies: int = 1,
          ratio: Mapping[str, int] | None = None) -> Placement:
    """The placement of `pattern` (see the module's text). `devices`: the device letters
    expected, each used at least once; `dummies`: D slots added at each end of every row;
    `ratio`: units of each device relative to the others (by default 1 each)."""
    if not devices or len(set(devices)) != len(devices) or not all("A" <= d <= "Z" for d in devices):
        raise ValueError(f"pattern: devices {devices!r} must be distinct upper-case letters")
    if DUMMY in devices:
        raise ValueError(f"pattern: {DUMMY} marks a dummy and cannot be a device")
    if dummies < 0:
        raise ValueError(f"pattern: dummies {dummies} must be 0 or more")
    bad = sorted({c for c in pattern if c not in devices and c != DUMMY and c not in " /"})
    if bad:
        raise ValueError(f"pattern {pattern!r}: unknown characters {bad}; devices are "
                         f"{', '.join(devices)}, {DUMMY} a dummy, rows apart by a space or '/'")
    words = re.split(r"\s*/\s*|\s+", pattern.strip())
    if not pattern.strip() or any(not w for w in words):
        raise ValueError(f"pattern {pattern!r}: an empty row")
    if len({len(w) for w in words}) != 1:
        raise ValueError(f"pattern {pattern!r}: rows of unequal length {[len(w) for w in words]}")
    rows_text = [DUMMY * dummies + w + DUMMY * dummies for w in words]
    counts = {d: sum(w.count(d) for w in words) for d in devices}
    absent = [d for d, n in counts.items() if n == 0]
    if absent:
        raise ValueError(f"pattern {pattern!r}: no unit of {', '.join(absent)}")
    want = {d: 1 for d in devices} if ratio is None else dict(ratio)
    if set(want) != set(devices) or any(v < 1 for v in want.values()):
        raise ValueError(f"pattern: ratio {dict(want)} must give each of {devices} a positive number")
    base = Fraction(counts[devices[0]], want[devices[0]])
    if any(Fraction(counts[d], want[d]) != base for d in devices):
        raise ValueError(f"pattern {pattern!r}: units {counts} are not in the ratio {want}")
    seen: dict[str, int] = {}
    rows: list[tuple[Slot, ...]] = []
    ncols = len(rows_text[0])
    for r, w in enumerate(rows_text):
        row = []
        for c, d in enumerate(w):
            row.append(Slot(device=d, index=seen.get(d, 0), row=r, col=c, mirrored=2 * c > ncols - 1))
            seen[d] = seen.get(d, 0) + 1
        rows.append(tuple(row))
    centroids = {}
    for d in devices:
        slots = [s for row in rows for s in row if s.device == d]
        centroids[d] = (Fraction(sum(s.col for s in slots), len(slots)),
                        Fraction(sum(s.row for s in slots), len(slots)))
    return Placement(pattern=pattern, rows=tuple(rows), counts=counts,
                     dummies=seen.get(DUMMY, 0), centroids=centroids)
