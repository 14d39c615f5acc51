"""The step command lines (sign-off, benches, verdict) on failures of their own: an exception of
any kind leaves a failure file and a non-zero exit, earlier outputs are gone before a step runs,
and every output records the hashes of its inputs. The step functions are replaced by stand-ins
(no tool runs)."""

from __future__ import annotations

import json
from pathlib import Path
from typing import Any

import pytest

from cuquad import provenance
from cuquad.results import ResultsError, read_json
from cuquad.signoff import __main__ as S
from cuquad.signoff import drc as drc_mod
from cuquad.spec import verdict as V

ROOT = Path(__file__).resolve().parents[1]


def _design(tmp: Path) -> Path:
    b = tmp / "build" / "branch"
    b.mkdir(parents=True)
    for name in ("branch.gds", "branch.spice", "cell.json"):
        (b / name).write_text(f"synthetic {name}\n")
    return b


def _drc_args(b: Path) -> list[str]:
    return ["drc", "--gds", str(b / "branch.gds"), "--cell", "branch", "--out", str(b / "signoff")]


@pytest.mark.parametrize("exc", [ZeroDivisionError("x"), KeyError("k"), RuntimeError("r"), ValueError("v"),
                                 OSError("o"), AssertionError("a")])
def test_any_exception_in_a_step_leaves_a_failure_file(tmp_path: Path, monkeypatch: pytest.MonkeyPatch,
                                                       exc: Exception) -> None:
    b = _design(tmp_path)
    (b / "signoff").mkdir()
    (b / "signoff" / "drc.json").write_text(json.dumps({"klayout_errors": 0, "magic_errors": 0, "ok": True}))

    def boom(gds: Path, cell: str, out: Path) -> dict[str, object]:
        raise exc
    monkeypatch.setattr(drc_mod, "drc", boom)
    assert S.main(_drc_args(b)) == 2
    data = json.loads((b / "signoff" / "drc.json").read_text())
    assert data["ok"] is False and data["failed"] is True and data["step"] == "drc"
    assert type(exc).__name__ in data["error"] or str(exc) in data["error"]
    with pytest.raises(ResultsError, match="failed"):
        read_json(b / "signoff" / "drc.json", ("ok",))


def test_old_outputs_are_gone_before_the_step_runs(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    b = _design(tmp_path)
    out = b / "signoff"
    olds = S.old_outputs("drc", out.resolve(), "branch")
    for p in olds:
        if p.suffix:
            p.parent.mkdir(parents=True, exist_ok=True)
            p.write_text("{}")
        else:
            (p / "stale").mkdir(parents=True)
    seen: list[bool] = []

    def check(gds: Path, cell: str, out_dir: Path) -> dict[str, object]:
        seen.append(any(p.exists() for p in olds))
        return {"ok": True, "cell": cell, "gds": str(gds), "klayout_errors": 0, "magic_errors": 0,
                "klayout_categories": {}, "klayout_categories_checked": 0, "magic_rules": {}}
    monkeypatch.setattr(drc_mod, "drc", check)
    monkeypatch.setattr(drc_mod, "summary", lambda data: "stand-in")
    assert S.main(_drc_args(b)) == 0
    assert seen == [False]


def test_a_step_records_its_inputs(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    b = _design(tmp_path)

    def fake(gds: Path, cell: str, out: Path) -> dict[str, Any]:
        return {"ok": True}
    monkeypatch.setattr(drc_mod, "drc", fake)
    monkeypatch.setattr(drc_mod, "summary", lambda data: "stand-in")
    assert S.main(_drc_args(b)) == 0
    data = json.loads((b / "signoff" / "drc.json").read_text())
    rec = provenance.Inputs.from_json(data["inputs"], "drc.json")
    assert provenance.differences(rec, provenance.expected("drc", b, "branch")) == []
    assert rec.hashes()["design:gds"] == provenance.sha256_file(b / "branch.gds")


def test_verdict_removes_its_old_file_before_judging(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    b = _design(tmp_path)
    (b / "verdict.json").write_text(json.dumps({"schema": V.SCHEMA}))
    ledger = tmp_path / "ledger.toml"
    ledger.write_text("")

    def boom(*a: Any, **k: Any) -> V.CellVerdict:
        raise RuntimeError("the verdict crashed")
    monkeypatch.setattr(V, "judge_cell", boom)
    with pytest.raises(RuntimeError):
        V.main(["--cell", "branch", "--build", str(b), "--ledger", str(ledger)])
    assert not (b / "verdict.json").exists()


def test_provenance_refuses_a_garbled_entry() -> None:
    good = provenance.Inputs({"design:gds": ("g", "a" * 64)}).to_json()
    assert provenance.Inputs.from_json(good, "x").hashes() == {"design:gds": "a" * 64}
    for bad in (None, {}, {"digest": good["digest"]}, dict(good, digest="0" * 64),
                {"digest": good["digest"], "files": {"design:gds": {"path": "g"}}},
                dict(good, extra=1)):
        with pytest.raises(provenance.ProvenanceError):
            provenance.Inputs.from_json(bad, "x")


def test_differences_name_each_role() -> None:
    a = provenance.Inputs({"r1": ("p", "1" * 64), "r2": ("p", "2" * 64)})
    b = provenance.Inputs({"r1": ("p", "1" * 64), "r2": ("p", "3" * 64), "r3": ("p", "4" * 64)})
    d = provenance.differences(a, b)
    assert len(d) == 2 and d[0].startswith("r2:") and d[1].startswith("r3:")
    assert provenance.differences(a, a) == []
    m = provenance.Inputs({"r1": ("p", provenance.MISSING), "r2": ("p", "2" * 64)})
    assert "missing" in provenance.differences(a, m)[0]
