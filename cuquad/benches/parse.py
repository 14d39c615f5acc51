"""Strict readers of ngspice output.

The decks print their figures on tagged lines, `CUQ <tag> key=value ...`, and end with
`CUQ end`. A reader is told which tag, which identifying keys (e.g. temp, vdd) with which
expected values, and which value keys; it returns one record per expected identity and raises
`ParseError` on anything else: an ngspice error message or failed measurement, a missing or
repeated record, a record with a missing, extra, unparsable or non-finite value, a tagged
line it does not expect, or a missing end line.
"""

from __future__ import annotations

import math
import re
from typing import Final, Sequence

TAG: Final = "CUQ"

# Lines that mean a run went wrong, whatever else it printed (lower-cased match).
_BAD: Final = (
    re.compile(r"\berror\b"),
    re.compile(r"\bfailed\b"),
    re.compile(r"\baborted\b"),
    re.compile(r"timestep too small"),
    re.compile(r"singular matrix"),
    re.compile(r"no such (vector|variable)"),
    re.compile(r"\bnan\b"),
    re.compile(r"\binf\b"),
)

Ident = tuple[str, ...]  # the values of the identifying keys, as printed


class ParseError(ValueError):
    """ngspice output that does not hold exactly the expected figures."""


def _number(text: str, where: str) -> float:
    try:
        x = float(text)
    except ValueError as e:
        raise ParseError(f"{where}: {text!r} is not a number") from e
    if not math.isfinite(x):
        raise ParseError(f"{where}: {text!r} is not a finite number")
    return x


def check_clean(output: str) -> None:
    """Raise on any line of the output that reports an error or a failed measurement."""
    for i, line in enumerate(output.splitlines(), 1):
        low = line.lower()
        for pat in _BAD:
            if pat.search(low):
                raise ParseError(f"line {i}: ngspice reported a problem: {line.strip()!r}")


def tagged_lines(output: str) -> list[tuple[int, list[str]]]:
    """(line number, words after the tag) of every tagged line."""
    out = []
    for i, line in enumerate(output.splitlines(), 1):
        words = line.split()
        if words and words[0] == TAG:
            out.append((i, words[1:]))
    return out


def records(output: str, tag: str, ident_keys: Sequence[str], expected: Sequence[Ident],
            value_keys: Sequence[str]) -> dict[Ident, dict[str, float]]:
    """The records of one tag: for each expected identity, its values by key.

    Every tagged line must be a record of `tag` or the end line; each expected identity must
    appear exactly once, with exactly the keys `ident_keys + value_keys`."""
    check_clean(output)
    want = set(expected)
    if len(want) != len(expected):
        raise ParseError(f"{tag}: the expected identities repeat: {list(expected)}")
    keys = list(ident_keys) + list(value_keys)
    found: dict[Ident, dict[str, float]] = {}
    ends = 0
    for i, words in tagged_lines(output):
        where = f"line {i}"
        if words == ["end"]:
            ends += 1
            continue
        if not words or words[0] != tag:
            raise ParseError(f"{where}: unexpected tagged line {' '.join([TAG] + words)!r}")
        pairs: dict[str, str] = {}
        for w in words[1:]:
            k, sep, v = w.partition("=")
            if not sep or not k:
                raise ParseError(f"{where}: {w!r} is not key=value")
            if k in pairs:
                raise ParseError(f"{where}: key {k!r} given twice")
            pairs[k] = v
        if sorted(pairs) != sorted(keys):
            raise ParseError(f"{where}: keys {sorted(pairs)}, expected {sorted(keys)}")
        ident = tuple(pairs[k] for k in ident_keys)
        if ident not in want:
            raise ParseError(f"{where}: {tag} record {dict(zip(ident_keys, ident))} was not expected")
        if ident in found:
            raise ParseError(f"{where}: {tag} record {dict(zip(ident_keys, ident))} appears twice")
        found[ident] = {k: _number(pairs[k], f"{where} {k}") for k in value_keys}
    if ends != 1:
        raise ParseError(f"the end line '{TAG} end' appears {ends} times; expected once "
                         "(the run stopped early or printed twice)")
    missing = [dict(zip(ident_keys, e)) for e in expected if e not in found]
    if missing:
        raise ParseError(f"{tag}: records missing for {missing}")
    return found
