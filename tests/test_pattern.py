"""Matched placement from a pattern (cuquad.devices.pattern): slots, counts, exact centroids,
the common-centroid verdict in both orders of the devices, the one-line text and refusals."""

from __future__ import annotations

from fractions import Fraction

import pytest

from cuquad.devices.pattern import Slot, parse


@pytest.mark.parametrize("pattern", ["ABBA", "BAAB", "AB BA", "BA AB", "AB/BA", "ABBA BAAB", "ABAB BABA"])
def test_common_centroid_patterns(pattern: str) -> None:
    p = parse(pattern)
    assert p.common_centroid is True and p.kind == "common centroid"
    assert p.centroids["A"] == p.centroids["B"]
    assert p.counts["A"] == p.counts["B"] == pattern.count("A")


@pytest.mark.parametrize("pattern,a,b", [("ABAB", (2, 0), (3, 0)), ("BABA", (3, 0), (2, 0))])
def test_interdigitated_is_not_common_centroid(pattern: str, a: tuple[int, int], b: tuple[int, int]) -> None:
    p = parse(pattern)
    assert p.common_centroid is False
    assert p.interdigitated is True
    assert p.kind == "interdigitated, not common centroid"
    # columns with one dummy at each row end: D at 0, the pattern at 1..4, D at 5
    assert p.centroids == {"A": (Fraction(a[0]), Fraction(a[1])), "B": (Fraction(b[0]), Fraction(b[1]))}
    assert "interdigitated, not common centroid" in p.report()


def test_abba_slots_in_x_order() -> None:
    p = parse("ABBA")
    assert p.rows == ((Slot("D", 0, 0, 0, False), Slot("A", 0, 0, 1, False), Slot("B", 0, 0, 2, False),
                       Slot("B", 1, 0, 3, True), Slot("A", 1, 0, 4, True), Slot("D", 1, 0, 5, True)),)
    assert p.centroids["A"] == (Fraction(5, 2), Fraction(0)) == p.centroids["B"]


def test_two_rows_centroids_and_counts() -> None:
    p = parse("AB BA")
    assert [[(s.device, s.row, s.col) for s in row] for row in p.rows] == [
        [("D", 0, 0), ("A", 0, 1), ("B", 0, 2), ("D", 0, 3)],
        [("D", 1, 0), ("B", 1, 1), ("A", 1, 2), ("D", 1, 3)]]
    assert p.centroids == {"A": (Fraction(3, 2), Fraction(1, 2)), "B": (Fraction(3, 2), Fraction(1, 2))}
    assert p.counts == {"A": 2, "B": 2} and p.dummies == 4
    assert [s.index for row in p.rows for s in row if s.device == "A"] == [0, 1]


def test_report_text() -> None:
    assert parse("ABBA BAAB").text() == "D A B B A D / D B A A B D"
    assert parse("ABBA", dummies=0).text() == "A B B A"
    assert parse("ABBA", dummies=2).text() == "D D A B B A D D"
    assert parse("DABBAD", dummies=0).text() == "D A B B A D"
    assert parse("ABBA").report() == ("D A B B A D: common centroid; centroids (column, row) A (5/2, 0), "
                                      "B (5/2, 0); units A 2, B 2, dummies 2")


def test_not_common_centroid_and_ratio() -> None:
    p = parse("AABB")
    assert p.common_centroid is False and p.interdigitated is False and p.kind == "not common centroid"
    q = parse("BABBAB", ratio={"A": 1, "B": 2})
    assert q.counts == {"A": 2, "B": 4} and q.common_centroid is True
    r = parse("ABCCBA", devices="ABC")
    assert r.common_centroid is True and r.counts == {"A": 2, "B": 2, "C": 2}


@pytest.mark.parametrize("pattern,kw,words", [
    ("ABXA", {}, "unknown characters"),
    ("abba", {}, "unknown characters"),
    ("AB-BA", {}, "unknown characters"),
    ("ABC", {}, "unknown characters"),
    ("ABBA BA", {}, "unequal length"),
    ("", {}, "empty row"),
    ("AB//BA", {}, "empty row"),
    ("AAB", {}, "not in the ratio"),
    ("ABBA", {"ratio": {"A": 1, "B": 2}}, "not in the ratio"),
    ("AAAA", {}, "no unit of B"),
    ("DDDD", {}, "no unit of A, B"),
    ("ABBA", {"devices": "ABD"}, "dummy"),
    ("ABBA", {"devices": "AA"}, "distinct"),
    ("ABBA", {"dummies": -1}, "dummies"),
])
def test_refusals(pattern: str, kw: dict[str, object], words: str) -> None:
    with pytest.raises(ValueError, match=words):
        parse(pattern, **kw)  # type: ignore[arg-type]
