"""cuquad.stages: the stage table CI prints at its end (wall and CPU seconds of each stage)."""

from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest

from cuquad import stages as S

BURN = ("import time\n"
        "t = time.process_time()\n"
        "while time.process_time() - t < 0.6: pass\n"
        "print(f'burnt {time.process_time():.4f}')\n")


def test_run_logs_the_wall_and_cpu_of_a_child_that_burns_cpu(tmp_path: Path, capfd: pytest.CaptureFixture[str]) -> None:
    """The stage's CPU against the child's own count of its CPU time (process_time, printed by
    it): a factor of two either way, or wall taken for CPU, would fall outside."""
    log = tmp_path / "s.tsv"
    rc = S.run("burn", [sys.executable, "-c", BURN], log)
    assert rc == 0
    own = float(capfd.readouterr().out.split("burnt ")[1].split()[0])
    st, = S.read(log)
    assert st.name == "burn" and st.exit == 0
    # the stage adds the interpreter's start-up, at most a few tenths of a second
    assert own <= st.cpu <= own + 0.4, (st.cpu, own)
    assert st.wall >= own * 0.9


def test_run_logs_wall_not_cpu_for_a_child_that_sleeps(tmp_path: Path) -> None:
    log = tmp_path / "s.tsv"
    assert S.run("sleep", [sys.executable, "-c", "import time; time.sleep(0.8)"], log) == 0
    st, = S.read(log)
    assert st.wall >= 0.8
    assert st.cpu < 0.4 and st.cpu < 0.5 * st.wall  # the interpreter's start-up only: the sleep is not CPU


def test_run_passes_the_exit_status_through_and_appends(tmp_path: Path) -> None:
    log = tmp_path / "s.tsv"
    assert S.run("one", [sys.executable, "-c", "pass"], log) == 0
    assert S.run("two", [sys.executable, "-c", "raise SystemExit(3)"], log) == 3
    got = S.read(log)
    assert [(s.name, s.exit) for s in got] == [("one", 0), ("two", 3)]


def test_cli_run_and_table(tmp_path: Path) -> None:
    log = tmp_path / "s.tsv"
    r = subprocess.run([sys.executable, "-m", "cuquad.stages", "run", "--log", str(log), "--name", "x y",
                        "--", sys.executable, "-c", "raise SystemExit(2)"], capture_output=True, text=True)
    assert r.returncode == 2
    t = subprocess.run([sys.executable, "-m", "cuquad.stages", "table", str(log)], capture_output=True, text=True)
    assert t.returncode == 0, t.stderr
    assert "x y" in t.stdout and "1 failed" in t.stdout


def test_table_totals_are_sums_in_either_order() -> None:
    a, b = S.Stage("a", 100.0, 150.0, 0), S.Stage("b", 20.0, 10.0, 1)
    for order in ((a, b), (b, a)):
        lines = S.table(order)
        total = lines[-1].split()
        assert total[0] == "total" and float(total[1]) == pytest.approx(120.0) and float(total[3]) == pytest.approx(160.0)
        assert float(total[4]) == pytest.approx(160.0 / 120.0, abs=0.01)
        assert lines[-1].endswith("1 failed")
        row_a = next(x for x in lines if x.startswith("a "))
        assert float(row_a.split()[4]) == pytest.approx(1.5, abs=0.01)  # CPU over wall of stage a


@pytest.mark.parametrize("text, why", [
    ("", "no stage"),
    ("a\t1.0\t2.0\n", "3 fields"),
    ("a\t1.0\t2.0\t0\textra\n", "5 fields"),
    ("a\tone\t2.0\t0\n", "cannot read"),
    ("a\t1.0\t2.0\t0.5\n", "cannot read"),
    ("a\t-1.0\t2.0\t0\n", "negative"),
    ("a\t1.0\tnan\t0\n", "not finite"),
    ("\t1.0\t2.0\t0\n", "no name"),
    ("a\t1.0\t2.0\t0\ngarbage\n", "cannot read"),
])
def test_a_garbled_or_empty_log_cannot_be_read(tmp_path: Path, text: str, why: str) -> None:
    log = tmp_path / "s.tsv"
    log.write_text(text)
    with pytest.raises(S.StagesError, match=why):
        S.read(log)
    r = subprocess.run([sys.executable, "-m", "cuquad.stages", "table", str(log)], capture_output=True, text=True)
    assert r.returncode == 1 and "error:" in r.stderr


def test_a_missing_log_cannot_be_read(tmp_path: Path) -> None:
    with pytest.raises(S.StagesError, match="no stages log"):
        S.read(tmp_path / "none.tsv")


def test_a_name_with_a_tab_is_refused(tmp_path: Path) -> None:
    with pytest.raises(S.StagesError, match="one line"):
        S.run("a\tb", [sys.executable, "-c", "pass"], tmp_path / "s.tsv")
    assert not (tmp_path / "s.tsv").exists()
