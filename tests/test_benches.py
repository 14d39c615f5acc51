"""Gates of the branch benches: output readers, figures, port mapping, decks, runner, CLI.

Most tests need no simulator (a stand-in script plays ngspice: tests/cases/benches/
fake_ngspice.py). The tests marked `flow` run the real ngspice on build/branch/branch.spice.
"""

from __future__ import annotations

import json
import math
import os
import stat
import sys
from pathlib import Path

import pytest

from cuquad import pdk
from cuquad.benches import branch, decks, parse
from cuquad.benches.__main__ import main
from cuquad.benches.decks import DeckError, Dut
from cuquad.benches.runner import Job, run_jobs
from cuquad.benches.seeds import MC_SEEDS, mc_seeds
from cuquad.cells.__main__ import variant_fields
from cuquad.results import Measurement, ResultsError, ResultsFile
from cuquad.spec.table import load_table
from cuquad.variant import BranchVariant

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "benches"
SCHEMATIC = ROOT / "build" / "branch" / "branch.spice"


def case(name: str) -> str:
    return (CASES / name).read_text()


def reset_ok(text: str) -> dict[tuple[float, float], dict[str, float]]:
    return branch.reset_values(text, [27.0], [1.08, 1.2])


def plan(view: str = "schematic", rows: list[str] | None = None) -> branch.Plan:
    return branch.plan_for(load_table(), view, rows)


def cell_json(tmp_path: Path) -> Path:
    p = tmp_path / "cell.json"
    p.write_text(json.dumps({"cell": "branch", "ports": ["SWP", "SWN", "FRP", "FRN", "VCM", "PHI", "VSS"],
                             "variant": variant_fields(BranchVariant())}))
    return p


# ------------------------------------------------------------------ readers
def test_good_reset_output_parses() -> None:
    v = reset_ok(case("reset_good.out"))
    assert set(v) == {(27.0, 1.08), (27.0, 1.2)}
    assert v[(27.0, 1.08)]["vp"] == pytest.approx(1.25e-7)
    assert v[(27.0, 1.08)]["vn"] == pytest.approx(-3e-6)
    assert v[(27.0, 1.2)]["vd2"] == pytest.approx(-4e-5)


def test_missing_line_fails() -> None:
    text = "\n".join(l for l in case("reset_good.out").splitlines() if "vdd=1.2 " not in l)
    with pytest.raises(parse.ParseError, match="missing"):
        reset_ok(text)


def test_duplicate_line_fails() -> None:
    lines = case("reset_good.out").splitlines()
    dup = next(l for l in lines if l.startswith("CUQ reset"))
    text = "\n".join(lines[:3] + [dup] + lines[3:])
    with pytest.raises(parse.ParseError, match="twice"):
        reset_ok(text)


@pytest.mark.parametrize("bad", ["1.25E-0.7", "abc", "1.25E-07V", "", "0x10"])
def test_garbled_number_fails(bad: str) -> None:
    text = case("reset_good.out").replace("vp=1.25E-07", f"vp={bad}")
    assert text != case("reset_good.out")
    with pytest.raises(parse.ParseError):
        reset_ok(text)


@pytest.mark.parametrize("bad", ["nan", "NaN", "-nan", "inf", "-Inf"])
def test_nan_or_infinite_fails(bad: str) -> None:
    text = case("reset_good.out").replace("vd2=-4E-05", f"vd2={bad}")
    with pytest.raises(parse.ParseError):
        reset_ok(text)


@pytest.mark.parametrize("msg", [
    "Error: no such vector as vp.",
    " meas tran vp1 find vp at=79n failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 7.9e-08, timestep = 1.25e-22: trouble with node \"swp\"",
    "Warning: singular matrix:  check node swp",
    "tran simulation(s) aborted",
])
def test_ngspice_error_message_fails(msg: str) -> None:
    lines = case("reset_good.out").splitlines()
    text = "\n".join(lines[:10] + [msg] + lines[10:])
    with pytest.raises(parse.ParseError, match="ngspice reported a problem"):
        reset_ok(text)


def test_end_line_missing_or_twice_fails() -> None:
    good = case("reset_good.out")
    with pytest.raises(parse.ParseError, match="end line"):
        reset_ok(good.replace("CUQ end\n", ""))
    with pytest.raises(parse.ParseError, match="end line"):
        reset_ok(good.replace("CUQ end\n", "CUQ end\nCUQ end\n"))


def test_missing_extra_key_unknown_record_and_tag_fail() -> None:
    good = case("reset_good.out")
    with pytest.raises(parse.ParseError, match="keys"):
        reset_ok(good.replace(" vd2=-4E-05", ""))
    with pytest.raises(parse.ParseError, match="keys"):
        reset_ok(good.replace(" vd2=-4E-05", " vd2=-4E-05 vx=1"))
    with pytest.raises(parse.ParseError, match="not expected"):
        reset_ok(good.replace("temp=27 vdd=1.2 ", "temp=28 vdd=1.2 "))
    with pytest.raises(parse.ParseError, match="unexpected tagged line"):
        reset_ok(good.replace("CUQ end", "CUQ cap side=P c=1\nCUQ end"))
    with pytest.raises(parse.ParseError, match="key=value"):
        reset_ok(good.replace("vp=1.25E-07", "vp 1.25E-07"))


def test_initial_condition_not_held_fails() -> None:
    good = case("reset_good.out")
    with pytest.raises(branch.BenchError, match="initial condition"):
        reset_ok(good.replace("vdd=1.08 vp0=0.2", "vdd=1.08 vp0=0.45"))


def test_cap_outputs_parse_and_gate() -> None:
    c = branch.cap_values(case("cap_good.out"))
    assert c == {"P": pytest.approx(5.1e-13), "N": pytest.approx(4.95e-13)}
    mc = branch.cap_mc_values(case("cap_mc_good.out"), [1001, 1002])
    assert mc[1001] == pytest.approx((5.005e-13, 5e-13))
    assert mc[1002] == pytest.approx((4.99e-13, 5e-13))
    with pytest.raises(parse.ParseError, match="missing"):
        branch.cap_mc_values(case("cap_mc_good.out"), [1001, 1002, 1003])
    with pytest.raises(branch.BenchError, match="not positive"):
        branch.cap_values(case("cap_good.out").replace("c=4.95E-13", "c=-4.95E-13"))
    with pytest.raises(branch.BenchError, match="not positive"):
        branch.cap_values(case("cap_good.out").replace("c=4.95E-13", "c=0"))


# ------------------------------------------------------------------ figures
def test_settle_residual_takes_the_greater_side_in_both_orders() -> None:
    cases = [((1e-4, -3e-4), (3e-4, "N")), ((-3e-4, 1e-4), (3e-4, "P")),
             ((2e-6, 1e-6), (2e-6, "P")), ((1e-6, 2e-6), (2e-6, "N"))]
    for (vp, vn), (want, side) in cases:
        got, got_side = branch.settle_residual(vp, vn)
        assert got == pytest.approx(want) and got_side == side


def test_pedestal_is_the_magnitude_of_the_change() -> None:
    assert branch.pedestal(1e-4, -2e-4) == pytest.approx(3e-4)
    assert branch.pedestal(-2e-4, 1e-4) == pytest.approx(3e-4)
    assert branch.pedestal(5e-4, 5e-4) == 0.0


@pytest.mark.parametrize("vp0, vn0, ok", [
    (0.2 + 0.999e-3, -0.2, True), (0.2 + 1.001e-3, -0.2, False),
    (0.2 - 0.999e-3, -0.2, True), (0.2 - 1.001e-3, -0.2, False),
    (0.2, -0.2 + 0.999e-3, True), (0.2, -0.2 + 1.001e-3, False),
    (0.2, -0.2 - 0.999e-3, True), (0.2, -0.2 - 1.001e-3, False),
    (-0.2, 0.2, False),
])
def test_initial_condition_tolerance_each_side(vp0: float, vn0: float, ok: bool) -> None:
    if ok:
        branch.check_initial(vp0, vn0)
    else:
        with pytest.raises(branch.BenchError):
            branch.check_initial(vp0, vn0)


def test_ratio_and_cap_errors() -> None:
    assert branch.ratio_error(1.001, 1.0) == pytest.approx(1e-3)
    assert branch.ratio_error(1.0, 1.001) == pytest.approx(1 - 1 / 1.001)
    assert branch.cap_error(0.49e-12, 0.5e-12) == pytest.approx(0.02)
    assert branch.cap_error(0.51e-12, 0.5e-12) == pytest.approx(0.02)


def test_reset_measurements_select_rows_and_supplies() -> None:
    vals = reset_ok(case("reset_good.out"))
    ms = branch.reset_measurements(vals, "tt", plan("schematic", [branch.SETTLE, branch.PEDESTAL]))
    settle = {m.vdd: m for m in ms if m.row == branch.SETTLE}
    ped = [m for m in ms if m.row == branch.PEDESTAL]
    assert set(settle) == {1.08, 1.2}
    assert settle[1.08].value == pytest.approx(3e-6) and settle[1.08].note == "side N"
    assert [m.vdd for m in ped] == [1.2]
    assert ped[0].value == pytest.approx(4e-5 + 2.55351e-15)
    assert not branch.reset_measurements(vals, "tt", plan("schematic", [branch.SETTLE_1V0]))
    # an extended corner of a row run over the acceptance corners; a corner of no row
    assert {m.row for m in branch.reset_measurements(vals, "hh", plan())} == {branch.SETTLE, branch.PEDESTAL}
    assert not branch.reset_measurements(vals, "xx", plan())


def test_reset_sections_cover_every_grid_point() -> None:
    p = plan()
    secs = branch.reset_sections(p)
    t = load_table()
    assert set(secs) == set(t.corners.process) | set(t.corners.extended)
    for s, (temps, vdds) in secs.items():
        assert temps == (-20.0, 27.0, 85.0) and vdds == (1.0, 1.08, 1.2), s


def test_plan_follows_the_table_grid(tmp_path: Path) -> None:
    """A grid cut in the table is a grid cut in the runs: the benches hold no condition."""
    from cuquad.spec.table import dump_toml
    import tomllib
    data = tomllib.loads((ROOT / "spec" / "cuquad.toml").read_text())
    for r in data["row"]:
        if r["id"] == branch.SETTLE:
            r["temp_c"] = [27]
    cut = tmp_path / "cut.toml"
    cut.write_text(dump_toml(data))
    p = branch.plan_for(load_table(cut), "schematic", [branch.SETTLE])
    assert branch.reset_sections(p)["ss"] == ((27.0,), (1.08, 1.2))


def test_worst_takes_the_greatest_in_both_orders() -> None:
    a = Measurement(branch.SETTLE, "tt", 27, 1.2, 1e-6)
    b = Measurement(branch.SETTLE, "ss", -20, 1.08, 5e-6)
    other = Measurement(branch.PEDESTAL, "ff", 85, 1.2, 1.0)
    assert branch.worst([a, b, other], branch.SETTLE) is b
    assert branch.worst([b, a, other], branch.SETTLE) is b
    with pytest.raises(branch.BenchError):
        branch.worst([other], branch.SETTLE)
    line = branch.summary([a, b], [branch.SETTLE])[0]
    assert "5e-06 at ss -20C 1.08V" in line


def test_plan_views() -> None:
    assert branch.CAP_EXTRACTED not in plan("schematic").ids()
    assert branch.RATIO_MC not in plan("extracted").ids()
    assert plan("extracted", [branch.CAP_EXTRACTED]).ids() == (branch.CAP_EXTRACTED,)
    with pytest.raises(branch.BenchError, match="not measured on the extracted"):
        plan("extracted", [branch.RATIO_MC])
    with pytest.raises(branch.BenchError, match="not measured on the schematic"):
        plan("schematic", [branch.CAP_EXTRACTED])
    with pytest.raises(branch.BenchError, match="not a built branch bench row"):
        plan("schematic", ["branch.nothing"])
    with pytest.raises(branch.BenchError, match="view"):
        plan("layout")


def test_seeds_fixed() -> None:
    assert len(MC_SEEDS) >= 40 and len(set(MC_SEEDS)) == len(MC_SEEDS)
    assert all(s >= 1 for s in MC_SEEDS)
    assert mc_seeds(40) == MC_SEEDS[:40]
    with pytest.raises(ValueError):
        mc_seeds(len(MC_SEEDS) + 1)


# ------------------------------------------------------------------ ports and decks
def test_ports_reordered_map_by_name() -> None:
    dut = Dut.of(CASES / "ports_reordered.spice", "branch")
    assert dut.line == "XDUT vss phi frn frp swn swp vcm branch"


def test_port_missing_or_unknown_fails() -> None:
    with pytest.raises(DeckError, match=r"\['PHI'\] are missing"):
        Dut.of(CASES / "port_missing.spice", "branch")
    with pytest.raises(DeckError, match="VSUBS"):
        Dut.of(CASES / "port_extra.spice", "branch")
    with pytest.raises(DeckError, match="more than once"):
        decks.dut_line(["SWP", "SWN", "FRP", "FRN", "VCM", "PHI", "VSS", "swp"], "branch")


def test_subckt_missing_repeated_or_file_missing(tmp_path: Path) -> None:
    with pytest.raises(DeckError, match="no '.subckt branchx' line"):
        Dut.of(CASES / "ports_reordered.spice", "branchx")
    two = tmp_path / "two.spice"
    two.write_text(case("port_missing.spice") * 2)
    with pytest.raises(DeckError, match="2 '.subckt branch' lines"):
        decks.subckt_ports(two, "branch")
    with pytest.raises(DeckError, match="netlist is missing"):
        decks.subckt_ports(tmp_path / "none.spice", "branch")


def test_subckt_params_are_not_ports(tmp_path: Path) -> None:
    p = tmp_path / "p.spice"
    p.write_text(".SUBCKT Branch SWP SWN FRP FRN VCM PHI VSS w=1\n.ends\n")
    assert decks.subckt_ports(p, "branch") == ("SWP", "SWN", "FRP", "FRN", "VCM", "PHI", "VSS")


def test_fill_refuses_missing_and_unused_values() -> None:
    assert decks.fill("a {{X}} b", {"X": "1"}) == "a 1 b"
    with pytest.raises(DeckError, match="without a value"):
        decks.fill("a {{X}} {{Y}}", {"X": "1"})
    with pytest.raises(DeckError, match="for no template field"):
        decks.fill("a {{X}}", {"X": "1", "Z": "2"})


def test_reset_deck_fields() -> None:
    dut = Dut.of(CASES / "ports_reordered.spice", "branch")
    deck = decks.reset_deck(dut, "ss", [-20.0, 27.0], [1.08, 1.2], 0.45, 0.2)
    assert "XDUT vss phi frn frp swn swp vcm branch" in deck
    assert pdk.library_section("ss") + "\n" in deck
    assert "foreach tc -20 27\n" in deck and "foreach vdd 1.08 1.2\n" in deck
    assert "PULSE(0 1.08 1n 1n 1n 77n 1)" in deck  # 78 ns from the start of the rise to the fall
    assert ".ic v(swp)=0.65 v(swn)=0.25" in deck
    assert "at=79n" in deck and "at=100n" in deck
    with pytest.raises(DeckError, match="exactly one temperature"):
        decks.reset_deck(dut, "ss", [-20.0, 27.0], [1.08], 0.45, 0.2, wrdata="w.dat")


# ------------------------------------------------------------------ runner and CLI (stand-in ngspice)
@pytest.fixture
def fake_ngspice(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> Path:
    bindir = tmp_path / "bin"
    bindir.mkdir()
    exe = bindir / "ngspice"
    exe.write_text(f"#!/bin/sh\nexec {sys.executable} {CASES / 'fake_ngspice.py'} \"$@\"\n")
    exe.chmod(exe.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ.get('PATH', '')}")
    monkeypatch.delenv("OMP_NUM_THREADS", raising=False)
    return exe


def _echo_job(name: str) -> Job[dict[tuple[float, float], dict[str, float]]]:
    dut = Dut.of(CASES / "ports_reordered.spice", "branch")
    deck = decks.reset_deck(dut, "tt", [27.0], [1.2], 0.45, 0.2)
    return Job(name, deck, lambda out: branch.reset_values(out, [27.0], [1.2]))


def test_runner_good_run_folder_and_one_thread(fake_ngspice: Path, tmp_path: Path) -> None:
    lines: list[str] = []
    [o] = run_jobs([_echo_job("a")], tmp_path / "out", 1, log=lines.append)
    assert o.ok and o.value is not None and o.value[(27.0, 1.2)]["vd2"] == pytest.approx(2.1e-5)
    env = (tmp_path / "out" / "a" / "env.txt").read_text()
    assert "args=-b deck.sp" in env and "OMP_NUM_THREADS=1" in env and "set num_threads=1" in env
    assert (tmp_path / "out" / "a" / "deck.sp").is_file() and (tmp_path / "out" / "a" / "ngspice.log").is_file()
    assert len(lines) == 1 and lines[0].split()[:2] == ["a", "ok"]


# The run time-out is a guard that turns a hung run into a failure. Only the run that hangs
# (the stand-in sleeps an hour) meets it; the others finish long before the guard of 600 s.
@pytest.mark.parametrize("mode, why, guard", [("exit1", "exited with 1", 600.0),
                                              ("error", "ngspice reported", 600.0),
                                              ("short", "end line", 600.0), ("hang", "timed out", 5.0)])
def test_runner_failures(fake_ngspice: Path, tmp_path: Path, monkeypatch: pytest.MonkeyPatch,
                         mode: str, why: str, guard: float) -> None:
    monkeypatch.setenv("FAKE_NGSPICE_MODE", mode)
    lines: list[str] = []
    [o] = run_jobs([_echo_job("a")], tmp_path / "out", 1, timeout=guard, log=lines.append)
    assert not o.ok and o.value is None and why in o.error
    assert lines[0].split()[:2] == ["a", "FAILED"]


def test_runner_missing_ngspice(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.setenv("PATH", str(tmp_path))
    from cuquad.benches.runner import RunnerError
    with pytest.raises(RunnerError, match="ngspice: not found"):
        run_jobs([_echo_job("a")], tmp_path / "out", 1)


def _cli(tmp_path: Path, netlist: Path, view: str, *rows: str) -> tuple[int, Path]:
    res = tmp_path / "res.json"
    args = ["--netlist", str(netlist), "--variant", str(cell_json(tmp_path)), "--view", view,
            "--out", str(tmp_path / "sim"), "--results", str(res), "--jobs", "2"]
    if rows:
        args += ["--rows", *rows]
    return main(args), res


def test_cli_writes_results(fake_ngspice: Path, tmp_path: Path) -> None:
    rc, res = _cli(tmp_path, CASES / "ports_reordered.spice", "schematic")
    assert rc == 0
    rf = ResultsFile.read(res)
    assert rf.view == "schematic" and "python -m cuquad.benches" in rf.run.command
    rows = {m.row for m in rf.measurements}
    assert rows == {branch.SETTLE, branch.SETTLE_1V0, branch.PEDESTAL, branch.PEDESTAL_MC, branch.RATIO_MC}
    count = {r: sum(1 for m in rf.measurements if m.row == r) for r in rows}
    # the grid's points, and the same temperatures and supplies at the six extended corners
    assert count == {branch.SETTLE: 18 * 3, branch.SETTLE_1V0: 9 * 3, branch.PEDESTAL: 9 * 3,
                     branch.PEDESTAL_MC: 80, branch.RATIO_MC: 40}
    t = load_table()
    ext = {m.corner for m in rf.measurements if m.row == branch.SETTLE} - set(t.corners.process)
    assert ext == set(t.corners.extended)
    ped_mc = [m for m in rf.measurements if m.row == branch.PEDESTAL_MC]
    assert {m.corner for m in ped_mc} == {"ss_mm", "ff_mm"}
    assert sorted({m.sample for m in ped_mc if m.sample is not None}) == list(range(40))
    assert all(m.vdd == 1.08 and m.temp == 27 for m in ped_mc)
    ratio = [m for m in rf.measurements if m.row == branch.RATIO_MC]
    assert ratio[0].value == pytest.approx(2e-3 / 5)


def test_cli_extracted_cap_row(fake_ngspice: Path, tmp_path: Path) -> None:
    rc, res = _cli(tmp_path, CASES / "ports_reordered.spice", "extracted", branch.CAP_EXTRACTED)
    assert rc == 0
    ms = ResultsFile.read(res).measurements
    cnom = BranchVariant().c_nominal
    assert {m.note: m.value for m in ms} == {"P": pytest.approx(abs(5.05e-13 / cnom - 1)),
                                             "N": pytest.approx(abs(4.9e-13 / cnom - 1))}


@pytest.mark.parametrize("mode", ["exit1", "error"])
def test_cli_failure_writes_a_failure_file(fake_ngspice: Path, tmp_path: Path,
                                           monkeypatch: pytest.MonkeyPatch, mode: str) -> None:
    # a good run first, so an earlier results file is there to be left behind
    rc, res = _cli(tmp_path, CASES / "ports_reordered.spice", "schematic", branch.SETTLE)
    assert rc == 0 and ResultsFile.read(res).measurements
    monkeypatch.setenv("FAKE_NGSPICE_MODE", mode)
    rc, res = _cli(tmp_path, CASES / "ports_reordered.spice", "schematic", branch.SETTLE)
    assert rc == 1
    with pytest.raises(ResultsError, match="failed"):
        ResultsFile.read(res)


def test_cli_refuses_missing_port_and_wrong_row(fake_ngspice: Path, tmp_path: Path) -> None:
    assert _cli(tmp_path, CASES / "port_missing.spice", "schematic")[0] == 1
    assert _cli(tmp_path, CASES / "ports_reordered.spice", "schematic", branch.CAP_EXTRACTED)[0] == 1
    assert _cli(tmp_path, tmp_path / "none.spice", "schematic")[0] == 1


# ------------------------------------------------------------------ real ngspice
def _schematic() -> Path:
    if not SCHEMATIC.is_file():
        pytest.fail(f"{SCHEMATIC} is missing: generate the branch first")
    return SCHEMATIC


@pytest.mark.flow
def test_real_settle_deck_tt_27_1v2(tmp_path: Path) -> None:
    """One real settle run (tt, 27 C, 1.2 V) on the schematic netlist, and the same on a copy
    whose ports are reordered: the same figure."""
    variant = BranchVariant()
    src = _schematic()
    text = src.read_text()
    line = next(l for l in text.splitlines() if l.lower().startswith(".subckt branch "))
    words = line.split()
    reordered = tmp_path / "reordered.spice"
    reordered.write_text(text.replace(line, " ".join(words[:2] + list(reversed(words[2:])))))
    jobs = []
    for name, path in (("orig", src), ("reordered", reordered)):
        j = branch.reset_job(Dut.of(path, variant.name), "tt", plan("schematic", [branch.SETTLE]),
                             variant, temps=[27.0], vdds=[1.2])
        jobs.append(Job(name, j.deck, j.parse))
    outs = run_jobs(jobs, tmp_path / "sim", 2)
    assert all(o.ok for o in outs), [o.error for o in outs]
    a, b = (o.value for o in outs)
    assert a is not None and b is not None and len(a) == 1 and len(b) == 1
    m = a[0]
    assert (m.row, m.corner, m.temp, m.vdd) == (branch.SETTLE, "tt", 27.0, 1.2)
    assert math.isfinite(m.value) and 0 <= m.value < branch.STEP
    assert b[0].value == m.value
