"""Gates of the OTA's benches: clock, decks, output readers, figures, plan and short form, CLI.

Most tests need no simulator (tests/cases/benches/fake_ngspice_ota.py plays ngspice).
spec/cuquad.toml builds the OTA and its rows from the schematic (views_built); its two stretch
rows, ota.az_current_ratio and ota.dc_gain, have no `views` in the specification and are built
in the views their views_built names. Most tests run on a copy of the table (`built_table`) in
which those two rows also list the views schematic and extracted; the tests of the plan on the
project's table itself read spec/cuquad.toml unchanged. The tests marked `flow` run the real
ngspice on the project's reference OTA netlist (tests/cases/benches/ota_ref.spice).
"""

from __future__ import annotations

import dataclasses
import json
import math
import os
import stat
import sys
import tomllib
from pathlib import Path
from typing import Any, Callable

import pytest

from cuquad import clock, pdk, provenance
from cuquad.benches import ota, parse
from cuquad.benches.__main__ import main
from cuquad.benches.decks import DeckError
from cuquad.benches.runner import Job, run_jobs
from cuquad.benches.seeds import MC_SEEDS
from cuquad.results import FULL, SHORT, Form, ResultsError, ResultsFile, Run
from cuquad.spec import verdict
from cuquad.spec.table import Table, dump_toml, load_table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "benches"
REF_NETLIST = CASES / "ota_ref.spice"
CELL_JSON = CASES / "ota_cell.json"


def case(name: str) -> str:
    return (CASES / name).read_text()


def built_table(tmp_path: Path, edit: Callable[[dict[str, Any]], None] | None = None) -> Table:
    """spec/cuquad.toml (the OTA and its rows built from the schematic) with the two rows the
    specification gives no views given the schematic and extracted views (as a test table
    only), edited by `edit`."""
    data = tomllib.loads((ROOT / "spec" / "cuquad.toml").read_text())
    assert next(c for c in data["cell"] if c["id"] == "ota")["state"] == "built"
    for r in data["row"]:
        if r["id"].startswith("ota."):
            assert r["state"] == "built" and r["views_built"] == ["schematic"], r["id"]
            r.setdefault("views", ["schematic", "extracted"])
    if edit is not None:
        edit(data)
    path = tmp_path / "built.toml"
    path.write_text(dump_toml(data))
    return load_table(path)


def row_of(data: dict[str, Any], rid: str) -> dict[str, Any]:
    return next(r for r in data["row"] if r["id"] == rid)


def set_not_built(r: dict[str, Any]) -> None:
    """A row of a table copy set back to not built (without its views_built, which only a built
    row carries)."""
    r["state"] = "not built"
    r.pop("views_built", None)


def none_built(d: dict[str, Any]) -> None:
    """No row of the OTA built (the cell stays built)."""
    for r in d["row"]:
        if r["id"].startswith("ota."):
            set_not_built(r)


@pytest.fixture
def table(tmp_path: Path) -> Table:
    return built_table(tmp_path)


@pytest.fixture
def cell() -> ota.OtaCell:
    return ota.read_cell(CELL_JSON)


def plan(table: Table, short: bool = False, rows: list[str] | None = None) -> ota.Plan:
    return ota.plan_for(table, "schematic", short, rows)


# ------------------------------------------------------------------ the clock
def test_clock_windows_edges_gaps() -> None:
    c = clock.Clock.of(6e6)
    assert c.period == pytest.approx(166.6667e-9, rel=1e-6)
    assert c.gap == pytest.approx(c.period / 2 - 78e-9)
    s = c.schedule(8)
    assert len(s) == 8 and clock.PHASES == ("az", "int")
    p0 = s[0]
    assert p0.az.start == pytest.approx(c.gap / 2) and p0.az.length == pytest.approx(78e-9)
    assert p0.int.start == pytest.approx(p0.az.end + c.gap) and p0.int.length == pytest.approx(78e-9)
    assert p0.end == pytest.approx(c.period)
    assert s[3].start == pytest.approx(3 * c.period) and s.stop == pytest.approx(8 * c.period)
    ref = c.schedule(8, clock.REFERENCE_SCALE)
    assert ref[0].int.length == pytest.approx(780e-9) and ref[0].az.length == pytest.approx(78e-9)
    assert ref[0].az.end == pytest.approx(p0.az.end)  # the same until the first int window
    assert ref.stop == pytest.approx(8 * (c.period + 702e-9))
    one = c.schedule(4, clock.REFERENCE_SCALE, only=3)  # a reference run: period 3's int window alone
    assert [p.int.length for p in one.periods] == pytest.approx([78e-9] * 3 + [780e-9])
    assert [p.az.length for p in one.periods] == pytest.approx([78e-9] * 4)
    assert one[3].int.start == pytest.approx(s[3].int.start)  # the same history until then
    assert one.stop == pytest.approx(4 * c.period + 702e-9)
    pwl = s.clock_pwl("az")
    assert pwl[:5] == [(0.0, 0.0), (p0.az.start, 0.0), (p0.az.start + 1e-9, 1.0), (p0.az.end, 1.0),
                       (p0.az.end + 1e-9, 0.0)]
    assert all(b[0] > a[0] for a, b in zip(pwl[1:], pwl[2:]))


def test_clock_refuses_what_does_not_fit() -> None:
    with pytest.raises(clock.ClockError, match="no room"):
        clock.Clock.of(6.4e6)  # half period 78.1 ns: a 0.1 ns gap, less than the 1 ns edge
    with pytest.raises(clock.ClockError):
        clock.Clock.of(0)
    with pytest.raises(clock.ClockError):
        clock.Clock.of(6e6).schedule(0)
    with pytest.raises(clock.ClockError):
        clock.Clock.of(6e6).schedule(8, 0.5)
    with pytest.raises(clock.ClockError):
        clock.Clock.of(6e6).schedule(2).az_hold_pwl([1.0])
    for only in (-1, 4):
        with pytest.raises(clock.ClockError, match="not one of the 4 periods"):
            clock.Clock.of(6e6).schedule(4, clock.REFERENCE_SCALE, only=only)
    assert clock.Clock.of(6e6).schedule(4, clock.REFERENCE_SCALE, only=0)[0].int.length == pytest.approx(780e-9)


def test_clock_f_clock_comes_from_the_table(tmp_path: Path) -> None:
    def slower(d: dict[str, Any]) -> None:
        d["clock"]["f_clock"] = 5.0e6
    assert plan(built_table(tmp_path)).clock.period == pytest.approx(1 / 6e6)
    assert plan(built_table(tmp_path, slower)).clock.period == pytest.approx(1 / 5e6)


# ------------------------------------------------------------------ decks
def test_integrator_deck_fields(table: Table, cell: ota.OtaCell) -> None:
    d = ota.dut(CASES / "ota_ports_reordered.spice")
    p = plan(table)
    deck, tstop = ota.integrator_deck(d, "ss", [-20.0, 27.0], [1.08, 1.2], cell, p, ota.SHORT_RUN)
    assert "{{" not in deck and "}}" not in deck
    deck = deck.replace("\n+ ", " ")  # continuation lines joined
    assert "XDUT outn outp xn xp intb int az vcm vss vdd ibias ota" in deck
    assert pdk.library_section("ss") + "\n" in deck and f".include {d.netlist}\n" in deck
    assert "foreach tc -20 27\n" in deck and "foreach vdd 1.08 1.2\n" in deck
    assert "VSET vset 0 1.08\n" in deck and "alter @vset[dc] = $vdd" in deck
    assert "BVCM vcm 0 V = 0.4 * V(ramp)" in deck and "BIB ibias vss I = 1e-05 * V(ramp)" in deck
    # az window of period 0: 2.6667 ns gap/2, a 1 ns edge, 78 ns to the start of the fall
    assert "VAZU azu 0 PWL(0.0000n 0 2.6667n 0 3.6667n 1 80.6667n 1 81.6667n 0" in deck
    assert "VINTU intu 0 PWL(0.0000n 0 86.0000n 0 87.0000n 1 164.0000n 1 165.0000n 0" in deck
    assert "BINTB intb 0 V = V(vdd) * (1 - V(intu))" in deck
    # period 3: +A/2 = 0.78 V from its az rise to its int rise; period 5: -0.78 V
    assert "502.6667n 0 503.6667n 0.78 586.0000n 0.78 587.0000n 0" in deck
    assert "836.0000n 0 837.0000n -0.78 919.3333n -0.78" in deck
    assert "C1P ip xp 5e-13" in deck and "CIP yp outn 1.95e-12" in deck and "CLN outn vcm 2.5e-12" in deck
    assert "XSAP xp az outn vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.35" in deck
    assert "XSYN xn int yn vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.35" in deck
    assert ".ic v(xp)=0.4 v(xn)=0.4 v(yp)=0.4 v(yn)=0.4 v(outp)=0.4 v(outn)=0.4" in deck
    assert "tran 0.1000n 1333.3333n 0 0.2000n" in deck and tstop == pytest.approx(8 / 6e6)
    assert "find vd at=664.0000n" in deck and "find vd at=997.3333n" in deck
    assert "find vx at=80.6667n" in deck
    assert "avg i(vvdd) from=500.0000n to=666.6667n" in deck
    assert "from=502.6667n to=580.6667n" in deck and "from=586.0000n to=664.0000n" in deck
    assert 'echo "CUQ azi_short temp=$tc vdd=$vdd vda=$&vda vdb=$&vdb ' in deck
    ref, tref = ota.integrator_deck(d, "ss", [27.0], [1.2], cell, p, ota.REF_A)
    # the step of period 3: the same periods 0-2, then period 3 whose int window (from 586 ns)
    # is 780 ns long, and no period after it
    assert "meas tran vdr find vd at=1366.0000n" in ref and "meas tran vxr find vx at=1366.0000n" in ref
    assert "find vx at=80.6667n" in ref and "avg i(vvdd)" not in ref
    assert "VINTU intu 0 PWL(0.0000n 0 86.0000n 0 87.0000n 1 164.0000n 1 165.0000n 0" in ref.replace("\n+ ", " ")
    assert "586.0000n 0 587.0000n 1 1366.0000n 1 1367.0000n 0)" in ref.replace("\n+ ", " ")
    assert tref == pytest.approx(4 / 6e6 + 702e-9) and "tran 0.1000n 1368.6667n 0 0.2000n" in ref
    assert 'echo "CUQ azi_ref_a temp=$tc vdd=$vdd vdr=$&vdr vxr=$&vxr vos=$&vos steps=$&steps tend=$&tend"' in ref
    refb, trefb = ota.integrator_deck(d, "ss", [27.0], [1.2], cell, p, ota.REF_B)
    # the step of period 5: periods 0-4 as in the short run (period 3's step included)
    assert "meas tran vdr find vd at=1699.3333n" in refb and trefb == pytest.approx(6 / 6e6 + 702e-9)
    assert "502.6667n 0 503.6667n 0.78 586.0000n 0.78 587.0000n 0" in refb.replace("\n+ ", " ")
    assert "836.0000n 0 837.0000n -0.78 919.3333n -0.78" in refb.replace("\n+ ", " ")
    with pytest.raises(ota.BenchError):
        ota.integrator_deck(d, "ss", [], [1.2], cell, p, ota.SHORT_RUN)
    with pytest.raises(ota.BenchError):
        ota.integrator_deck(d, "ss", [27.0], [1.2], cell, p, "long")
    with pytest.raises(ota.BenchError):
        ota.integrator_deck(d, "ss", [27.0], [1.2], cell, p, "ref")  # the one long-windowed run of before


def test_mc_and_startup_decks(table: Table, cell: ota.OtaCell) -> None:
    d = ota.dut(REF_NETLIST)
    p = plan(table)
    mc, _ = ota.integrator_mc_deck(d, "ff_mm", 27.0, 1.08, [1001, 1002], cell, p, ota.REF_B)
    assert pdk.library_section("ff_mm") + "\n" in mc and "foreach seed 1001 1002\n" in mc
    assert "setseed $seed\n  mc_source\n" in mc and ".option temp=27\n" in mc and "VSET vset 0 1.08" in mc
    assert 'echo "CUQ azi_mc_ref_b seed=$seed vdr=$&vdr ' in mc
    short_mc, _ = ota.integrator_mc_deck(d, "ff_mm", 27.0, 1.08, [1001, 1002], cell, p, ota.SHORT_RUN)
    # the same circuit in both decks: only the clock's and the inputs' times differ
    circuit = [ln for ln in mc.splitlines() if ln[:1] in ("X", "C", "B")]
    assert circuit == [ln for ln in short_mc.splitlines() if ln[:1] in ("X", "C", "B")]
    with pytest.raises(ota.BenchError):
        ota.integrator_mc_deck(d, "ff_mm", 27.0, 1.08, [], cell, p, ota.REF_A)
    ramp, tstop = ota.startup_deck(d, "tt", [27.0, 85.0], 1.2, ota.RAMP, cell, p)
    assert tstop == pytest.approx(40 / 6e6)
    assert "VRAMP ramp 0 PWL(0 0 1000.0000n 1)" in ramp and "tran 0.1000n 6666.6667n 0 0.2000n uic" in ramp
    assert not any(ln.startswith(".ic") for ln in ramp.splitlines())
    assert "VINU inu 0 DC 0" in ramp and ramp.count("meas tran cm") == 40
    assert "meas tran cm39 find vc at=6664.0000n" in ramp and "cm39=$&cm39 vo0=$&vo0 steps=" in ramp
    assert "let vo0 = vo[0]" in ramp
    assert 'echo "CUQ startup start=ramp temp=$tc vdd=1.2 cm0=$&cm0 ' in ramp
    outs, _ = ota.startup_deck(d, "tt", [27.0], 1.08, ota.OUTPUTS_AT_VDD, cell, p)
    assert ".ic v(outp)=1.08 v(outn)=1.08 " in outs and "VRAMP ramp 0 DC 1" in outs
    ic = next(ln for ln in outs.splitlines() if ln.startswith(".ic"))
    assert "v(vdd)=1.08" in ic and "v(vcm)=0.4" in ic and "v(intb)=1.08" in ic  # the sources on
    with pytest.raises(ota.BenchError):
        ota.startup_deck(d, "tt", [27.0], 1.08, "cold", cell, p)


def test_missing_or_unknown_port_refused(tmp_path: Path) -> None:
    with pytest.raises(DeckError, match=r"\['OUTN'\] are missing"):
        ota.dut(CASES / "ota_port_missing.spice")
    extra = tmp_path / "extra.spice"
    extra.write_text(".subckt ota IBIAS VDD VSS VCM AZ INT INTB INP INN OUTP OUTN VSUBS\n.ends\n")
    with pytest.raises(DeckError, match="VSUBS"):
        ota.dut(extra)
    assert ota.dut(REF_NETLIST).line == "XDUT ibias vdd vss vcm az int intb xp xn outp outn ota"


def test_cell_file(tmp_path: Path) -> None:
    good = json.loads(case("ota_cell.json"))
    c = ota.read_cell(CELL_JSON)
    assert (c.name, c.vcm, c.ibias) == ("ota", 0.4, 1e-5)
    bad: list[tuple[dict[str, Any], str]] = [
        (dict(good, cell="branch"), "not the cell file"),
        (dict(good, ports=good["ports"][:-1]), "not the OTA's ports"),
        (dict(good, variant={"ibias": 1e-5}), "variant.vcm"),
        (dict(good, variant={"vcm": 0.4, "ibias": -1e-5}), "variant.ibias"),
        (dict(good, variant={"vcm": float("nan"), "ibias": 1e-5}), "variant.vcm"),
    ]
    for data, why in bad:
        p = tmp_path / "cell.json"
        p.write_text(json.dumps(data))
        with pytest.raises(ota.BenchError, match=why):
            ota.read_cell(p)
    with pytest.raises(ota.BenchError, match="missing"):
        ota.read_cell(tmp_path / "none.json")


# ------------------------------------------------------------------ readers
T1 = 8 / 6e6
TREF_A = 4 / 6e6 + 702e-9  # the reference run of period 3's step: 4 periods, its int window 780 ns
TREF_B = 6 / 6e6 + 702e-9  # of period 5's step: 6 periods
TREF = {ota.REF_A: TREF_A, ota.REF_B: TREF_B}


def short_ok(text: str) -> dict[tuple[float, float], dict[str, float]]:
    return ota.azi_values(text, ota.SHORT_RUN, [27.0], [1.08, 1.2], T1)


def test_integrator_outputs_parse() -> None:
    s = short_ok(case("ota_azi_short_good.out"))
    ra = ota.azi_values(case("ota_azi_ref_a_good.out"), ota.REF_A, [27.0], [1.08, 1.2], TREF_A)
    rb = ota.azi_values(case("ota_azi_ref_b_good.out"), ota.REF_B, [27.0], [1.08, 1.2], TREF_B)
    assert s[(27.0, 1.2)]["vda"] == pytest.approx(-0.38208) and s[(27.0, 1.2)]["cmb"] == pytest.approx(0.0015)
    assert ra[(27.0, 1.08)]["vdr"] == pytest.approx(-0.396016) and rb[(27.0, 1.2)]["vxr"] == pytest.approx(0.00269885)
    # a short run's output is not a reference run's, and one reference run's not the other's
    with pytest.raises(parse.ParseError, match="unexpected tagged line"):
        ota.azi_values(case("ota_azi_short_good.out"), ota.REF_A, [27.0], [1.08, 1.2], T1)
    with pytest.raises(parse.ParseError, match="unexpected tagged line"):
        ota.azi_values(case("ota_azi_ref_a_good.out"), ota.REF_B, [27.0], [1.08, 1.2], TREF_A)
    with pytest.raises(parse.ParseError, match="unexpected tagged line"):
        ota.azi_values(case("ota_azi_ref_b_good.out"), ota.SHORT_RUN, [27.0], [1.08, 1.2], TREF_B)
    with pytest.raises(ota.BenchError, match="ended at"):  # a reference run read with the other's stop
        ota.azi_values(case("ota_azi_ref_a_good.out").replace("azi_ref_a", "azi_ref_b"), ota.REF_B,
                       [27.0], [1.08, 1.2], TREF_B)


@pytest.mark.parametrize("name, why", [
    ("ota_azi_short_truncated.out", "end line"),
    ("ota_azi_short_nan.out", "ngspice reported a problem"),
    ("ota_azi_short_missing.out", "records missing"),
    ("ota_azi_short_extra.out", "not expected"),
])
def test_integrator_bad_outputs_fail(name: str, why: str) -> None:
    with pytest.raises(parse.ParseError, match=why):
        short_ok(case(name))


def test_integrator_nan_value_alone_fails() -> None:
    """A NaN on the record itself fails even where ngspice printed no other sign of it."""
    text = "\n".join(ln for ln in case("ota_azi_short_nan.out").splitlines() if not ln.startswith("cma "))
    with pytest.raises(parse.ParseError):
        short_ok(text)


def test_transient_budget_and_end() -> None:
    good = case("ota_azi_short_good.out")
    budget = ota.max_steps(T1)
    assert budget == int(4 * T1 / 0.2e-9)
    over = good.replace("steps=6942", f"steps={budget + 1}")
    with pytest.raises(ota.BenchError, match="budget"):
        short_ok(over)
    short_ok(good.replace("steps=6942", f"steps={budget}"))
    with pytest.raises(ota.BenchError, match="ended at"):
        short_ok(good.replace("tend=1.33333E-06", "tend=1.2E-06", 1))
    with pytest.raises(ota.BenchError, match="not a count"):
        short_ok(good.replace("steps=6942", "steps=6942.5"))


def test_mc_outputs_parse() -> None:
    s = ota.azi_mc_values(case("ota_mc_short_good.out"), ota.SHORT_RUN, [1001, 1002], T1)
    ra = ota.azi_mc_values(case("ota_mc_ref_a_good.out"), ota.REF_A, [1001, 1002], TREF_A)
    rb = ota.azi_mc_values(case("ota_mc_ref_b_good.out"), ota.REF_B, [1001, 1002], TREF_B)
    assert s[1001]["cma"] == pytest.approx(-0.00749068) and ra[1002]["vos"] == pytest.approx(6.55532e-05)
    assert rb[1001]["vdr"] == pytest.approx(0.404752)
    with pytest.raises(parse.ParseError, match="missing"):
        ota.azi_mc_values(case("ota_mc_short_good.out"), ota.SHORT_RUN, [1001, 1002, 1003], T1)
    for r in (ra, rb):
        ota.check_same_circuit(s[1001], r[1001], "seed 1001")
        with pytest.raises(ota.BenchError, match="not the same circuit"):
            ota.check_same_circuit(s[1001], r[1002], "seeds 1001/1002")
    # seed 1001's settle from the recorded runs: |-0.389351 - -0.38943| / 0.4 at period 3 and
    # |0.40464 - 0.404752| / 0.4 at period 5
    x, at = ota.settle(s[1001], ra[1001], rb[1001])
    assert x == pytest.approx(0.000112 / 0.4, rel=1e-6) and at == "period 5"


def test_startup_outputs_parse_and_figures(table: Table) -> None:
    lo, hi = plan(table).cm_window or (0.0, 0.0)
    v = ota.startup_values(case("ota_startup_good.out"), ota.RAMP, [27.0, 85.0], 1.2, 40, 40 / 6e6)
    assert ota.startup_periods(v[27.0], lo, hi) == 4
    assert ota.startup_periods(v[85.0], lo, hi) == 8  # enters, leaves at index 6, stays from 7
    never = ota.startup_values(case("ota_startup_never.out"), ota.RAMP, [27.0, 85.0], 1.2, 40, 40 / 6e6)
    assert ota.startup_periods(never[85.0], lo, hi) == 41
    with pytest.raises(parse.ParseError, match="not expected"):
        ota.startup_values(case("ota_startup_good.out"), ota.OUTPUTS_AT_VDD, [27.0, 85.0], 1.2, 40, 40 / 6e6)
    with pytest.raises(parse.ParseError, match="keys"):
        ota.startup_values(case("ota_startup_good.out"), ota.RAMP, [27.0, 85.0], 1.2, 39, 40 / 6e6)


TOL = ota.IC_TOLERANCE


@pytest.mark.parametrize("start, vo0, ok", [
    (ota.RAMP, 0.0, True), (ota.RAMP, 0.999 * TOL, True), (ota.RAMP, -0.999 * TOL, True),
    (ota.RAMP, 1.001 * TOL, False), (ota.RAMP, -1.001 * TOL, False), (ota.RAMP, 1.2, False),
    (ota.OUTPUTS_AT_VDD, 1.2, True), (ota.OUTPUTS_AT_VDD, 1.2 - 0.999 * TOL, True),
    (ota.OUTPUTS_AT_VDD, 1.2 + 1.001 * TOL, False), (ota.OUTPUTS_AT_VDD, 1.2 - 1.001 * TOL, False),
    (ota.OUTPUTS_AT_VDD, 0.0, False), (ota.OUTPUTS_AT_VDD, 1.6, False),
])
def test_startup_initial_condition_each_side(start: str, vo0: float, ok: bool) -> None:
    if ok:
        ota.check_start(start, vo0, 1.2)
    else:
        with pytest.raises(ota.BenchError, match="initial condition"):
            ota.check_start(start, vo0, 1.2)


def test_startup_record_with_the_wrong_start_fails() -> None:
    text = case("ota_startup_good.out").replace("vo0=0 ", "vo0=1.2 ", 1)
    with pytest.raises(ota.BenchError, match="ramp start 27 C 1.2 V"):
        ota.startup_values(text, ota.RAMP, [27.0, 85.0], 1.2, 40, 40 / 6e6)


# ------------------------------------------------------------------ figures
def test_startup_periods_synthetic() -> None:
    lo, hi = -25e-3, 25e-3
    inside, out = 0.0, 0.1
    assert ota.startup_periods([inside] * 40, lo, hi) == 1
    assert ota.startup_periods([out] * 5 + [inside] * 35, lo, hi) == 6  # enters at index 5
    assert ota.startup_periods([out] * 39 + [inside], lo, hi) == 40
    assert ota.startup_periods([inside] * 10 + [out] + [inside] * 29, lo, hi) == 12  # leaves once
    assert ota.startup_periods([inside] * 39 + [out], lo, hi) == 41  # leaves at the end
    assert ota.startup_periods([out] * 40, lo, hi) == 41  # never enters
    assert ota.startup_periods([-out] * 40, lo, hi) == 41
    # the window's edges are inside, just past them is not, on each side
    assert ota.startup_periods([out, hi, lo], lo, hi) == 2
    assert ota.startup_periods([out, hi + 1e-9, lo], lo, hi) == 3
    assert ota.startup_periods([out, hi, lo - 1e-9], lo, hi) == 4
    with pytest.raises(ota.BenchError, match="empty"):
        ota.startup_periods([inside], hi, lo)  # min and max swapped
    with pytest.raises(ota.BenchError):
        ota.startup_periods([], lo, hi)


def test_startup_window_is_read_from_the_table(tmp_path: Path) -> None:
    assert plan(built_table(tmp_path)).cm_window == (-25e-3, 25e-3)

    def narrow(d: dict[str, Any]) -> None:
        row_of(d, "ota.cm").update(min=-2e-3, max=2e-3)
    p = plan(built_table(tmp_path, narrow))
    assert p.cm_window == (-2e-3, 2e-3)
    cm = ota.startup_values(case("ota_startup_good.out"), ota.RAMP, [27.0, 85.0], 1.2, 40, 40 / 6e6)
    assert ota.startup_periods(cm[27.0], *p.cm_window) == 41  # -2.7 mV at the end: outside

    def no_cm(d: dict[str, Any]) -> None:
        del row_of(d, "ota.cm")["min"]
    with pytest.raises(ota.BenchError, match="no min and max"):
        ota.plan_for(built_table(tmp_path, no_cm), "schematic", False, [ota.STARTUP])


def rec(**kw: float) -> dict[str, float]:
    """A short run's record."""
    base = dict(vda=-0.38, vdb=0.385, cma=-0.001, cmb=0.002, vxa=-0.012, vxb=0.012, vos=1e-5,
                iper=9.2e-5, iaz=5.5e-5, iint=1.45e-4, steps=7000.0, tend=T1)
    base.update(kw)
    return base


def ref_a(**kw: float) -> dict[str, float]:
    """The record of period 3's reference run (the output settled at the short run's vda)."""
    base = dict(vdr=-0.38, vxr=-0.012, vos=1e-5, steps=7000.0, tend=TREF_A)
    base.update(kw)
    return base


def ref_b(**kw: float) -> dict[str, float]:
    """The record of period 5's reference run (the output settled at the short run's vdb)."""
    base = dict(vdr=0.385, vxr=0.012, vos=1e-5, steps=8700.0, tend=TREF_B)
    base.update(kw)
    return base


def test_settle_takes_the_worse_step_in_both_orders() -> None:
    a = rec(vda=-0.38 + 4e-4, vdb=0.385 - 1e-4)  # period 3 worse
    b = rec(vda=-0.38 + 1e-4, vdb=0.385 - 4e-4)  # period 5 worse
    for short, where in ((a, "period 3"), (b, "period 5")):
        x, at = ota.settle(short, ref_a(), ref_b())
        assert x == pytest.approx(1e-3) and at == where
    # in both directions of the error, at each step
    assert ota.settle(rec(vda=-0.38 - 4e-4), ref_a(), ref_b())[0] == pytest.approx(1e-3)
    assert ota.settle(rec(), ref_a(vdr=-0.38 - 4e-4), ref_b())[0] == pytest.approx(1e-3)
    assert ota.settle(rec(vdb=0.385 + 4e-4), ref_a(), ref_b())[0] == pytest.approx(1e-3)
    x, at = ota.settle(rec(), ref_a(), ref_b(vdr=0.385 + 4e-4))
    assert x == pytest.approx(1e-3) and at == "period 5"
    # each step is judged against its own reference run: the two swapped is a 1.9 V error
    assert ota.settle(rec(), ref_b(), ref_a())[0] > 1.0


def test_settle_reads_each_reference_at_its_own_step() -> None:
    """A reference run whose output differs only at the other step's time changes nothing: the
    reference of period 3 holds no period 5 (and the reverse); only vdr counts."""
    assert ota.settle(rec(), ref_a(vxr=0.5), ref_b(vxr=-0.5))[0] == 0.0
    with pytest.raises(KeyError):
        ota.settle(rec(), rec(), ref_b())  # a short run's record is not a reference run's


def test_cm_takes_the_larger_magnitude_signed_in_both_orders() -> None:
    assert ota.common_mode(rec(cma=-0.02, cmb=0.01)) == (-0.02, "period 3")
    assert ota.common_mode(rec(cma=0.01, cmb=-0.02)) == (-0.02, "period 5")
    assert ota.common_mode(rec(cma=0.03, cmb=-0.001)) == (0.03, "period 3")
    assert ota.common_mode(rec(cma=-0.001, cmb=0.03)) == (0.03, "period 5")


def test_idd_ratio_and_gain() -> None:
    assert ota.supply_current(rec()) == pytest.approx(9.2e-5)
    assert ota.az_current_ratio(rec()) == pytest.approx(5.5e-5 / 1.45e-4)
    assert ota.az_current_ratio(rec(iaz=1.45e-4, iint=5.5e-5)) == pytest.approx(1.45e-4 / 5.5e-5)
    for bad in (rec(iper=-9.2e-5), rec(iper=0.0)):
        with pytest.raises(ota.BenchError, match="does not flow"):
            ota.supply_current(bad)
    with pytest.raises(ota.BenchError):
        ota.az_current_ratio(rec(iint=-1e-4))
    assert ota.dc_gain_db(ref_a(), ref_b()) == pytest.approx(20 * math.log10(0.765 / 0.024))
    assert ota.dc_gain_db(ref_a(vxr=0.012), ref_b(vxr=-0.012)) == pytest.approx(20 * math.log10(0.765 / 0.024))
    assert ota.dc_gain_db(ref_a(vxr=-0.002), ref_b(vxr=0.010)) == pytest.approx(20 * math.log10(0.765 / 0.012))
    with pytest.raises(ota.BenchError):
        ota.dc_gain_db(ref_a(vxr=0.01), ref_b(vxr=0.01))


def test_reference_must_integrate() -> None:
    ota.check_steps(ref_a(vdr=-0.509), ref_b(vdr=0.19))  # a lopsided sample still integrates
    ota.check_steps(ref_a(vdr=-0.2), ref_b(vdr=0.2))
    with pytest.raises(ota.BenchError, match="did not integrate"):
        ota.check_steps(ref_a(vdr=-0.2), ref_b(vdr=0.1999))
    with pytest.raises(ota.BenchError, match="did not integrate"):
        ota.check_steps(ref_a(vdr=0.38), ref_b(vdr=-0.385))  # steps the wrong way
    with pytest.raises(ota.BenchError, match="did not integrate"):
        ota.check_steps(ref_b(), ref_a())  # the two runs taken for each other


# ------------------------------------------------------------------ plan, short form, jobs
def test_plan_needs_built_rows_and_the_table_s_items(tmp_path: Path) -> None:
    with pytest.raises(ota.BenchError, match="nothing to run"):
        ota.plan_for(built_table(tmp_path, none_built), "schematic")  # no OTA row built
    assert load_table().row(ota.STARTUP).items == ("ramp", "outputs_at_vdd")

    def settle_only(d: dict[str, Any]) -> None:
        for r in d["row"]:
            if r["id"].startswith("ota.") and r["id"] != ota.SETTLE:
                set_not_built(r)
    assert plan(built_table(tmp_path, settle_only)).ids() == (ota.SETTLE,)

    def one_item(d: dict[str, Any]) -> None:
        row_of(d, ota.STARTUP)["items"] = ["ramp"]
    with pytest.raises(ota.BenchError, match="items"):
        plan(built_table(tmp_path, one_item))

    def mc_by_other(d: dict[str, Any]) -> None:
        row_of(d, ota.MC)["what"] = "samples meeting ota.settle and ota.idd, of 40 fixed-seed Monte Carlo samples"
    with pytest.raises(ota.BenchError, match="per sample"):
        plan(built_table(tmp_path, mc_by_other))
    with pytest.raises(ota.BenchError, match="view"):
        ota.plan_for(built_table(tmp_path), "layout")


def test_plan_of_the_project_table_runs_every_row_built_in_the_schematic() -> None:
    """The project's table builds every bench row of the OTA in the schematic view: the binding
    rows through their views_built, the stretch rows ota.az_current_ratio and ota.dc_gain (no
    `views` in the specification) through theirs. The plan on the schematic view runs them all,
    and each can be asked for by itself."""
    t = load_table()
    in_schematic = {r.id for r in t.rows if r.cell == ota.CELL and r.built and "schematic" in r.built_views}
    assert in_schematic == set(ota.BENCH_ROWS)
    assert set(ota.plan_for(t, "schematic").ids()) == set(ota.BENCH_ROWS)
    assert set(ota.plan_for(t, "schematic", True).ids()) == set(ota.BENCH_ROWS)
    for rid in (ota.RATIO, ota.GAIN):
        assert ota.plan_for(t, "schematic", False, [rid]).ids() == (rid,)


def test_short_form_selects_ci_points_and_samples(table: Table) -> None:
    full, short = plan(table), plan(table, short=True)
    settle = table.row(ota.SETTLE)
    ci = {(p, float(t)) for p, t in table.corners.ci}
    assert set(short.corners_of(settle)) == set(settle.process)
    assert set(full.corners_of(settle)) == set(settle.process) | set(table.corners.extended)
    for c in settle.process:
        want = [(t, v) for t in settle.temp_c if (c, t) in ci for v in settle.vdd]
        assert short.points(settle, c) == want
        assert full.points(settle, c) == [(t, v) for t in settle.temp_c for v in settle.vdd]
    assert not short.points(settle, "hh") and full.points(settle, "hh")
    mc = table.row(ota.MC)
    assert short.samples(mc) == 8 and full.samples(mc) == 40
    assert short.form() == Form(SHORT, 8) and full.form() == Form(FULL)
    assert ota.SHORT_SAMPLES == 8


def _covered(specs: list[ota.RunSpec]) -> set[tuple[str, ...]]:
    out: set[tuple[str, ...]] = set()
    for s in specs:
        out.add(tuple(s.what.split()[:3]))
    return out


def test_jobs_cover_the_short_and_full_forms(table: Table, cell: ota.OtaCell) -> None:
    d = ota.dut(REF_NETLIST)
    ci = {(p, float(t)) for p, t in table.corners.ci}
    for short in (True, False):
        p = plan(table, short)
        specs = ota.run_specs(d, p, cell)
        names = [s.job.name for s in specs]
        assert len(set(names)) == len(names)
        decks = "\n".join(s.job.deck for s in specs)
        sections = {ln.split()[3].rstrip(":") for ln in decks.splitlines() if ln.startswith("* .lib ")}
        if short:
            assert sections == {"tt", "ss", "ff", "ss_mm", "ff_mm"}
        else:
            assert sections == {"tt", "ss", "ff", "ss_mm", "ff_mm"} | set(table.corners.extended)
        # every seed of the form's samples, in a short and a reference deck at each corner
        seeds = [s for s in MC_SEEDS[:p.samples(table.row(ota.MC))]]
        for run in ota.RUNS:
            for sec in ("ss_mm", "ff_mm"):
                got = [int(x) for s in specs if s.job.name.startswith(f"mc_{run}_{sec}_")
                       for ln in s.job.deck.splitlines() if ln.startswith("foreach seed")
                       for x in ln.split()[2:]]
                assert got == seeds
        # the short form's integrator and start-up runs are at CI pairs only
        if short:
            for s in specs:
                words = s.what.split()
                if words[0] in ("integrator", "start-up") and not words[2].endswith("_mm"):
                    temps = [float(t) for t in words[3].split(",")]
                    assert all((words[2], t) in ci for t in temps), s.what
        assert [s.simulated for s in specs] == sorted((s.simulated for s in specs), reverse=True)


def test_batches_split_crosses() -> None:
    assert ota.batches([-20.0, 27.0, 85.0], [1.08, 1.2], 2) == [
        ((-20.0,), (1.08, 1.2)), ((27.0,), (1.08, 1.2)), ((85.0,), (1.08, 1.2))]
    assert ota.batches([-20.0, 27.0, 85.0], [1.08, 1.2], 15) == [((-20.0, 27.0, 85.0), (1.08, 1.2))]
    assert ota.batches([27.0], [1.0, 1.08, 1.2], 2) == [((27.0,), (1.0, 1.08)), ((27.0,), (1.2,))]


def _records(plan_: ota.Plan, specs: list[ota.RunSpec], outputs: Callable[[ota.RunSpec], str]) -> ota.Records:
    return ota.merge([s.job.parse(outputs(s)) for s in specs])


def test_measurements_from_recorded_cases(table: Table, cell: ota.OtaCell) -> None:
    """The figures of the tt 27 C runs, from the recorded short and reference outputs."""
    p = plan(table, True, [ota.SETTLE, ota.CM, ota.IDD, ota.RATIO, ota.GAIN])
    d = ota.dut(REF_NETLIST)
    tt = [s for s in ota.run_specs(d, p, cell) if " tt " in s.what]
    assert len(tt) == 3
    out = {"_short_": "ota_azi_short_good.out", "_ref_a_": "ota_azi_ref_a_good.out",
           "_ref_b_": "ota_azi_ref_b_good.out"}
    recs = _records(p, tt, lambda s: case(next(f for k, f in out.items() if k in s.job.name)))
    only_tt = dataclasses.replace(p, ci=(("tt", 27.0),))
    ms = {(m.row, m.vdd): m for m in ota.measurements(only_tt, recs)}
    # the short case (written for the tests) against the recorded reference runs at 1.2 V:
    # |-0.38208 - -0.396397| at period 3, |0.385823 - 0.397181| at period 5
    assert ms[(ota.SETTLE, 1.2)].value == pytest.approx(0.014317 / 0.4, rel=1e-6)
    assert ms[(ota.SETTLE, 1.2)].note == "period 3"
    assert ms[(ota.CM, 1.2)].value == pytest.approx(0.0015) and ms[(ota.CM, 1.2)].note == "period 5"
    assert ms[(ota.IDD, 1.08)].value == pytest.approx(8.8e-5)
    assert ms[(ota.RATIO, 1.2)].value == pytest.approx(5.5e-5 / 1.455e-4)
    assert ms[(ota.GAIN, 1.2)].value == pytest.approx(20 * math.log10((0.397181 + 0.396397) / (0.00269885 + 0.00268992)))
    with pytest.raises(ota.BenchError, match="no record"):
        ota.measurements(p, recs)  # the other CI points have no records


def _synthetic(p: ota.Plan, at: tuple[str, float, float], short: dict[str, float]) -> ota.Records:
    """Records of every integrator point of a plan: nominal values, and `short` at one point."""
    found: ota.Found = {}
    for sec, points in ota.azi_sections(p).items():
        for t, v in points:
            found[ota.Key(ota.SHORT_RUN, sec, t, v)] = short if (sec, t, v) == at else rec()
            found[ota.Key(ota.REF_A, sec, t, v)] = ref_a()
            found[ota.Key(ota.REF_B, sec, t, v)] = ref_b()
    return ota.Records(found, {})


def _status(table: Table, p: ota.Plan, recs: ota.Records, row: str) -> verdict.RowVerdict:
    rf = ResultsFile(view="schematic", netlist="n", run=Run("test", "date", "commit"),
                     inputs=provenance.Inputs({"x": ("p", "0")}), measurements=ota.measurements(p, recs),
                     form=p.form())
    return verdict.judge_row(table.row(row), "schematic", rf, form=SHORT if p.short else FULL,
                             ci=table.corners.ci, extended=table.corners.extended,
                             acceptance=table.corners.process)


@pytest.mark.parametrize("row, short, status", [
    (ota.SETTLE, rec(vda=-0.38 + 0.4e-3 * (1 - 1e-6)), "PASS"),  # just inside 1e-3
    (ota.SETTLE, rec(vda=-0.38 + 0.4e-3 * (1 + 1e-6)), "FAIL"),  # just past it
    (ota.SETTLE, rec(vdb=0.385 - 0.4e-3 * (1 + 1e-6)), "FAIL"),  # past it at the other step
    (ota.CM, rec(cma=25e-3 - 1e-9), "PASS"), (ota.CM, rec(cma=25e-3 + 1e-9), "FAIL"),
    (ota.CM, rec(cmb=-25e-3 + 1e-9), "PASS"), (ota.CM, rec(cmb=-25e-3 - 1e-9), "FAIL"),
    (ota.IDD, rec(iper=250e-6 - 1e-12), "PASS"), (ota.IDD, rec(iper=250e-6 + 1e-12), "FAIL"),
    (ota.RATIO, rec(iaz=0.4 * 1.45e-4 * (1 - 1e-9)), "PASS"), (ota.RATIO, rec(iaz=0.4 * 1.45e-4 * (1 + 1e-9)), "FAIL"),
])
def test_one_condition_just_past_a_limit_fails_alone(table: Table, row: str, short: dict[str, float],
                                                     status: str) -> None:
    """Figures against the table's limits through the verdict: one condition (ss -20 C 1.08 V)
    just inside or just past its row's limit, on each side of a window, every other at the
    nominal values; the failing point is the one named."""
    p = plan(table, True, [ota.SETTLE, ota.CM, ota.IDD, ota.RATIO])
    v = _status(table, p, _synthetic(p, ("ss", -20.0, 1.08), short), row)
    assert v.status == status, v.reasons
    failing = [pt.at for pt in v.points if pt.ok is False]
    assert failing == ([] if status == "PASS" else ["ss -20C 1.08V"])


# ------------------------------------------------------------------ runner and CLI (stand-in ngspice)
@pytest.fixture
def fake_ngspice(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> Path:
    bindir = tmp_path / "bin"
    bindir.mkdir()
    exe = bindir / "ngspice"
    exe.write_text(f"#!/bin/sh\nexec {sys.executable} {CASES / 'fake_ngspice_ota.py'} \"$@\"\n")
    exe.chmod(exe.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ.get('PATH', '')}")
    monkeypatch.delenv("OMP_NUM_THREADS", raising=False)
    return exe


def _cli(tmp_path: Path, table: Table, *extra: str, variant: Path = CELL_JSON) -> tuple[int, Path]:
    res = tmp_path / "res.json"
    args = ["--netlist", str(REF_NETLIST), "--variant", str(variant), "--view", "schematic",
            "--out", str(tmp_path / "sim"), "--results", str(res), "--jobs", "3",
            "--table", str(table.path), *extra]
    return main(args), res


def _judge(table: Table, rf: ResultsFile, form: str) -> dict[str, str]:
    rows = {r.id: r for r in table.rows}
    return {r.id: verdict.judge_row(r, "schematic", rf, sections=table.corners.mismatch_sections,
                                    extended=table.corners.extended, acceptance=table.corners.process,
                                    rows=rows, form=form, ci=table.corners.ci).status
            for r in table.rows if r.cell == "ota" and r.built}


def test_cli_short_form(fake_ngspice: Path, tmp_path: Path, table: Table,
                        capsys: pytest.CaptureFixture[str]) -> None:
    rc, res = _cli(tmp_path, table, "--form", "short")
    assert rc == 0
    rf = ResultsFile.read(res)
    assert rf.form == Form(SHORT, 8)
    count = {r: sum(1 for m in rf.measurements if m.row == r) for r in ota.BENCH_ROWS}
    assert count == {ota.SETTLE: 10, ota.CM: 10, ota.IDD: 10, ota.RATIO: 10, ota.GAIN: 10,
                     ota.STARTUP: 20, ota.MC: 2 * 8 * 2}
    assert {m.corner for m in rf.measurements} == {"tt", "ss", "ff", "ss_mm", "ff_mm"}
    mc = [m for m in rf.measurements if m.row == ota.MC]
    assert sorted({m.sample for m in mc if m.sample is not None}) == list(range(8))
    assert {m.note for m in mc} == {ota.SETTLE, ota.CM}
    assert {m.note for m in rf.measurements if m.row == ota.STARTUP} == set(ota.STARTS)
    assert all(m.value == 4.0 for m in rf.measurements if m.row == ota.STARTUP)
    s = next(m for m in rf.measurements if m.row == ota.SETTLE)
    assert s.value == pytest.approx(1e-5 / 0.4)
    assert "code:cuquad/clock.py" in rf.inputs.files and "code:benches/ota_stage.sp" in rf.inputs.files
    out = capsys.readouterr().out
    assert "[1/" in out and "/27]" in out and "ngspice CPU" in out
    status = _judge(table, rf, SHORT)
    assert status[ota.SETTLE] == status[ota.CM] == status[ota.IDD] == status[ota.STARTUP] == "PASS"
    assert status[ota.MC] == "PASS" and status[ota.RATIO] == "PASS" and status[ota.GAIN] == "FAIL"
    # a short-form file is never judged in the full form
    assert set(_judge(table, rf, FULL).values()) == {"UNDECIDED"}


def test_cli_full_form(fake_ngspice: Path, tmp_path: Path, table: Table) -> None:
    rc, res = _cli(tmp_path, table)
    assert rc == 0
    rf = ResultsFile.read(res)
    assert rf.form == Form(FULL)
    count = {r: sum(1 for m in rf.measurements if m.row == r) for r in ota.BENCH_ROWS}
    nominal = 9 * 18 // 3  # 9 sections (3 acceptance, 6 extended) x 3 temperatures x 2 supplies
    assert count == {ota.SETTLE: nominal, ota.CM: nominal, ota.IDD: nominal, ota.RATIO: nominal,
                     ota.GAIN: nominal, ota.STARTUP: 2 * nominal, ota.MC: 2 * 40 * 2}
    status = _judge(table, rf, FULL)
    assert status[ota.SETTLE] == status[ota.STARTUP] == status[ota.MC] == "PASS"


def test_cli_startup_that_never_settles_fails_its_row(fake_ngspice: Path, tmp_path: Path, table: Table,
                                                      monkeypatch: pytest.MonkeyPatch,
                                                      capsys: pytest.CaptureFixture[str]) -> None:
    monkeypatch.setenv("FAKE_NGSPICE_MODE", "never")
    rc, res = _cli(tmp_path, table, "--form", "short", "--rows", ota.STARTUP)
    assert rc == 0
    rf = ResultsFile.read(res)
    assert {m.value for m in rf.measurements} == {41.0}
    assert "never stays inside" in capsys.readouterr().out
    assert _judge(table, rf, SHORT)[ota.STARTUP] == "FAIL"


@pytest.mark.parametrize("mode", ["exit1", "error", "short", "nan"])
def test_cli_failed_run_writes_a_failure_file(fake_ngspice: Path, tmp_path: Path, table: Table,
                                              monkeypatch: pytest.MonkeyPatch, mode: str) -> None:
    rc, res = _cli(tmp_path, table, "--form", "short", "--rows", ota.SETTLE)
    assert rc == 0 and ResultsFile.read(res).measurements
    monkeypatch.setenv("FAKE_NGSPICE_MODE", mode)
    rc, res = _cli(tmp_path, table, "--form", "short", "--rows", ota.SETTLE)
    assert rc == 1
    with pytest.raises(ResultsError, match="failed"):
        ResultsFile.read(res)


def test_cli_refusals(fake_ngspice: Path, tmp_path: Path, table: Table) -> None:
    # a table with no OTA row built (written beside, not over, the fixture's): nothing to run is a failure
    (tmp_path / "none").mkdir()
    assert _cli(tmp_path, built_table(tmp_path / "none", none_built))[0] == 1
    # the branch runs the full form only
    branch_cell = tmp_path / "branch.json"
    branch_cell.write_text(json.dumps({"cell": "branch", "ports": [], "variant": {}}))
    assert _cli(tmp_path, table, "--form", "short", variant=branch_cell)[0] == 1
    # a cell file without a cell name, a netlist lacking a port
    nameless = tmp_path / "nameless.json"
    nameless.write_text("{}")
    assert _cli(tmp_path, table, variant=nameless)[0] == 1
    res = tmp_path / "res.json"
    rc = main(["--netlist", str(CASES / "ota_port_missing.spice"), "--variant", str(CELL_JSON),
               "--view", "schematic", "--out", str(tmp_path / "sim"), "--results", str(res),
               "--table", str(table.path)])
    assert rc == 1
    with pytest.raises(ResultsError, match="OUTN"):
        ResultsFile.read(res)


def test_provenance_names_the_ota_bench_files() -> None:
    for step in ("sim-schematic", "sim-extracted"):
        ins = provenance.step_inputs(step, {"netlist": REF_NETLIST, "variant": CELL_JSON, "table": ROOT / "spec" / "cuquad.toml"})
        for f in ("cuquad/clock.py", "cuquad/benches/ota.py", "benches/ota_stage.sp", "benches/ota_integrator.sp",
                  "benches/ota_integrator_mc.sp", "benches/ota_startup.sp"):
            assert f"code:{f}" in ins.files, (step, f)


# ------------------------------------------------------------------ real ngspice
@pytest.mark.flow
def test_real_integrator_tt_27_1v2(tmp_path: Path, table: Table, cell: ota.OtaCell) -> None:
    """One real integrator condition (tt, 27 C, 1.2 V) on the reference netlist: its short and
    reference runs, in parallel, and the figures the bench takes from them."""
    p = plan(table, True, [ota.SETTLE, ota.CM])
    d = ota.dut(REF_NETLIST)
    jobs = [ota.azi_job(d, "tt", [27.0], [1.2], cell, p, run).job for run in ota.RUNS]
    outs = run_jobs(jobs, tmp_path / "sim", 2)
    assert all(o.ok for o in outs), [o.error for o in outs]
    recs = ota.merge([o.value for o in outs if o.value is not None])
    s, ra, rb = (recs.azi[ota.Key(run, "tt", 27.0, 1.2)] for run in ota.RUNS)
    ota.check_same_circuit(s, ra, "tt 27 C 1.2 V")
    ota.check_same_circuit(s, rb, "tt 27 C 1.2 V")
    ota.check_steps(ra, rb)
    settle, _ = ota.settle(s, ra, rb)
    cm, _ = ota.common_mode(s)
    assert 0 <= settle < 1e-3
    assert abs(cm) < 25e-3
    assert 50e-6 < ota.supply_current(s) < 250e-6 and 0 < ota.az_current_ratio(s) < 1


@pytest.mark.flow
def test_real_mc_draw_repeats_and_is_the_same_circuit_in_both_runs(tmp_path: Path, table: Table,
                                                                   cell: ota.OtaCell) -> None:
    """Seed 1001 drawn in two separate runs gives the same sample; seed 1002 another one; the
    reference deck draws the same sample as the short deck (equal V(INP)-V(INN) at the end of
    period 0's az window, before the two runs differ)."""
    p = plan(table, True, [ota.MC])
    d = ota.dut(REF_NETLIST)

    def job(name: str, seeds: list[int], run: str) -> Job[dict[int, dict[str, float]]]:
        deck, tstop = ota.integrator_mc_deck(d, "ss_mm", 27.0, 1.08, seeds, cell, p, run)
        return Job(name, deck, lambda out: ota.azi_mc_values(out, run, seeds, tstop))
    outs = run_jobs([job("a", [1001, 1002], ota.SHORT_RUN), job("b", [1001], ota.SHORT_RUN),
                     job("r", [1001], ota.REF_A), job("q", [1001], ota.REF_B)], tmp_path / "sim", 3)
    assert all(o.ok for o in outs), [o.error for o in outs]
    a, b, r, q = (o.value for o in outs)
    assert a is not None and b is not None and r is not None and q is not None
    assert a[1001] == b[1001]
    assert abs(a[1001]["vos"] - a[1002]["vos"]) > 100 * ota.SAME_CIRCUIT
    ota.check_same_circuit(a[1001], r[1001], "seed 1001")
    ota.check_same_circuit(a[1001], q[1001], "seed 1001")
