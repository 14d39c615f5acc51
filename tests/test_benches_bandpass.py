"""Gates of the band-pass biquad's benches (cuquad.benches.bandpass), with no simulator run.

The reader's good case is a real output of the project's tones bench,
tests/cases/benches/bandpass_tones_tt_27C_good.out (see tests/cases/benches/README.md); every
broken output is made from it here (cut inside the records, a NaN, a missing, extra or repeated
record, a missing sum line, a current of the wrong sign, a transient that stopped early or took
too many steps). The response and THD figures are tested on records synthesised from a known
resonator (`resonator_record`), so that the expected f0 and Q are known exactly. The plan is
read from copies of spec/cuquad.toml, edited per test."""

from __future__ import annotations

import dataclasses
import json
import math
import re
import tomllib
from pathlib import Path
from typing import Any, Callable, Sequence

import numpy as np
import pytest

from cuquad import provenance
from cuquad.benches import bandpass as B
from cuquad.benches import parse, tones
from cuquad.benches.seeds import mc_seeds
from cuquad.cells.__main__ import variant_fields
from cuquad.cells.bandpass import bandpass_netlist
from cuquad.results import FULL, SHORT, Form, Measurement, ResultsFile, Run
from cuquad.spec import verdict as V
from cuquad.spec.table import Table, dump_toml, load_table
from cuquad.variant import BandpassVariant, OtaVariant

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "benches"
TABLE = ROOT / "spec" / "cuquad.toml"
GOOD = (CASES / "bandpass_tones_tt_27C_good.out").read_text()
V0 = BandpassVariant()
TONES_T = B.Timing(V0.clock(), B.TONE_RECORD)
THD_T = B.Timing(V0.clock(), B.THD_RECORD)
TSTOP = TONES_T.stop
FS = V0.f_clock
FREQS = B.tone_freqs(FS)
_NO_INPUTS = provenance.Inputs({"design:none": ("(none)", provenance.MISSING)})
PORTS = ("VDD", "VSS", "VCM", "IBIAS1", "IBIAS2", "AZ", "AZB", "INT", "INTB", "INP", "INN", "OUTP", "OUTN")


def read(text: str, seeds: Sequence[int] | None = None) -> dict[int, B.Record]:
    return B.read_run(text, "tones", seeds, B.TONE_RECORD, TSTOP)


def record_line(text: str, k: int, seed: int = 0) -> str:
    return next(ln for ln in text.splitlines() if ln.startswith(f"CUQ tones seed={seed} k={k} "))


def sum_line(text: str) -> str:
    return next(ln for ln in text.splitlines() if ln.startswith("CUQ tones_sum "))


def with_sum(text: str, **values: str) -> str:
    """The output with values of the sum line replaced."""
    old = sum_line(text)
    new = old
    for k, x in values.items():
        new, n = re.subn(rf" {k}=\S+", f" {k}={x}", new)
        assert n == 1, k
    return text.replace(old, new)


# ------------------------------------------------------------------ reading a run
def test_read_run_on_the_real_output() -> None:
    assert TSTOP == pytest.approx(240 / 6e6, rel=1e-9)  # a sum over the clock's schedule
    recs = read(GOOD)
    assert list(recs) == [0]
    r = recs[0]
    assert len(r.vd) == len(r.v1) == B.TONE_RECORD == 120
    assert r.vd[0] == -0.0350057 and r.v1[0] == -0.050591
    assert r.vd[119] == 0.0317383 and r.v1[119] == -0.0682293
    # VVDD reads negative when VDD delivers current: the record holds the current drawn
    assert r.iper == pytest.approx(0.000211447, rel=1e-12)
    assert (r.i1az, r.i1int, r.i2az, r.i2int) == (6.4171e-05, 0.00016369, 6.39483e-05, 0.000163633)
    assert B.supply_current(r) == pytest.approx(211.447e-6)
    assert B.az_current_ratio(r) == pytest.approx((6.4171e-05 + 6.39483e-05) / (0.00016369 + 0.000163633))


def test_response_of_the_real_output() -> None:
    """The fitted resonance of the real run (tt, 27 C, 1.2 V): what the bench reports for it."""
    res = B.response(read(GOOD)[0], TONES_T, FREQS, B.TONE_AMPLITUDE).resonance
    assert res.f0 == pytest.approx(981125.55, rel=1e-6)
    assert res.q == pytest.approx(7.144805, rel=1e-5)
    assert res.residual < tones.FIT_MAX


def cut_inside_records(text: str) -> str:
    line = record_line(text, 60)
    at = text.index(line) + len(line) // 2
    return text[:at]


def drop_line(text: str, line: str) -> str:
    assert text.count(line + "\n") == 1
    return text.replace(line + "\n", "")


def insert_before_end(text: str, line: str) -> str:
    assert text.count("\nCUQ end\n") == 1
    return text.replace("\nCUQ end\n", f"\n{line}\nCUQ end\n")


BROKEN: list[tuple[str, Callable[[str], str], str]] = [
    ("truncated_in_records", cut_inside_records, "end line"),
    ("truncated_before_sum", lambda t: t[:t.index("CUQ tones_sum")], "end line"),
    ("nan_sample", lambda t: t.replace(record_line(t, 5), "CUQ tones seed=0 k=5 vd=nan v1=0.01"),
     "ngspice reported a problem"),
    ("nan_upper_case", lambda t: t.replace(record_line(t, 5), "CUQ tones seed=0 k=5 vd=NaN v1=0.01"),
     "ngspice reported a problem"),
    ("overflow_sample", lambda t: t.replace(record_line(t, 7), "CUQ tones seed=0 k=7 vd=1e999 v1=0.01"),
     "not a finite number"),
    ("garbled_sample", lambda t: t.replace(record_line(t, 8), "CUQ tones seed=0 k=8 vd=0.0.1 v1=0.01"),
     "not a number"),
    ("missing_k", lambda t: drop_line(t, record_line(t, 37)), "records missing"),
    ("missing_last_k", lambda t: drop_line(t, record_line(t, 119)), "records missing"),
    ("extra_k", lambda t: insert_before_end(t, "CUQ tones seed=0 k=120 vd=0.01 v1=0.01"), "not expected"),
    ("extra_seed", lambda t: insert_before_end(t, "CUQ tones seed=1001 k=3 vd=0.01 v1=0.01"), "not expected"),
    ("repeated_k", lambda t: insert_before_end(t, record_line(t, 10)), "appears twice"),
    ("missing_sum", lambda t: drop_line(t, sum_line(t)), "records missing"),
    ("repeated_sum", lambda t: insert_before_end(t, sum_line(t)), "appears twice"),
    ("missing_key", lambda t: t.replace(record_line(t, 4), record_line(t, 4).rsplit(" v1=", 1)[0]), "keys"),
    ("extra_key", lambda t: t.replace(record_line(t, 4), record_line(t, 4) + " vx=0"), "keys"),
    ("sum_key_missing", lambda t: t.replace(" steps=34033", ""), "keys"),
    ("other_tag", lambda t: insert_before_end(t, "CUQ thd seed=0 k=0 vd=0.1 v1=0.1"), "unexpected tagged line"),
    ("two_end_lines", lambda t: t + "CUQ end\n", "end line"),
    ("ngspice_error", lambda t: t.replace("CUQ end", "Error: measurement failed\nCUQ end"),
     "ngspice reported a problem"),
]


@pytest.mark.parametrize("change, words", [(c, w) for _, c, w in BROKEN], ids=[n for n, _, _ in BROKEN])
def test_broken_outputs_are_refused(change: Callable[[str], str], words: str) -> None:
    text = change(GOOD)
    assert text != GOOD
    with pytest.raises(parse.ParseError, match=words):
        read(text)


@pytest.mark.parametrize("key", ["iper", "i1az", "i1int", "i2az", "i2int"])
def test_current_of_the_wrong_sign_is_refused(key: str) -> None:
    value = re.search(rf" {key}=(\S+)", sum_line(GOOD))
    assert value is not None
    x = float(value.group(1))
    for bad in (-x, 0.0):
        with pytest.raises(B.BenchError, match=f"{key} = .* does not flow from VDD"):
            read(with_sum(GOOD, **{key: f"{bad:g}"}))


def test_transient_that_stopped_early_or_late_is_refused() -> None:
    with pytest.raises(B.BenchError, match="the transient stopped at 3.9e-05 s"):
        read(with_sum(GOOD, tend="3.9E-05"))
    with pytest.raises(B.BenchError, match="stopped at"):
        read(with_sum(GOOD, tend="0"))
    # END_TOLERANCE (1e-5 of the stop time) each side
    for f, ok in ((1 - 1.1e-5, False), (1 - 0.9e-5, True), (1 + 0.9e-5, True), (1 + 1.1e-5, False)):
        text = with_sum(GOOD, tend=repr(TSTOP * f))
        if ok:
            read(text)
        else:
            with pytest.raises(B.BenchError, match="stopped at"):
                read(text)


def test_more_time_points_than_the_budget_is_refused() -> None:
    """The budget is 4 x 40 us / 2 ns = 80000 time points, computed from the clock's stop time
    (80000.00000000054 when this test was written: which side of 80000 it lands on turns on
    rounding, so no case sits at exactly 80000). 79999 points are taken and 80001 refused, one
    point each side of it."""
    budget = B.STEP_BUDGET * TSTOP / B.TMAX
    assert budget == pytest.approx(80000, rel=1e-9)
    read(with_sum(GOOD, steps="79999"))
    with pytest.raises(B.BenchError, match="80001 time points, more than 4 x stop/max-step"):
        read(with_sum(GOOD, steps="80001"))


@pytest.mark.parametrize("steps", ["34033.5", "0", "-5"])
def test_time_points_not_a_count_are_refused(steps: str) -> None:
    """A step count that is not a whole number of 1 or more is a garbled record."""
    with pytest.raises(B.BenchError, match="time points"):
        read(with_sum(GOOD, steps=steps))


def mc_output(seeds: Sequence[int]) -> str:
    """The real output relabelled as one record set per seed (the same numbers each)."""
    head, _, _ = GOOD.partition("CUQ end\n")
    body = [ln for ln in head.splitlines() if ln.startswith("CUQ tones")]
    rest = [ln for ln in head.splitlines() if not ln.startswith("CUQ tones")]
    out = list(rest)
    for s in seeds:
        out += [ln.replace("seed=0 ", f"seed={s} ") for ln in body]
    return "\n".join(out) + "\nCUQ end\nngspice-45 done\n"


def test_read_run_per_seed() -> None:
    text = mc_output([1001, 1002])
    recs = read(text, [1001, 1002])
    assert list(recs) == [1001, 1002] and recs[1001] == recs[1002] == read(GOOD)[0]
    with pytest.raises(parse.ParseError, match="records missing"):
        read(text, [1001, 1002, 1003])
    with pytest.raises(parse.ParseError, match="not expected"):
        read(text, [1001])
    with pytest.raises(parse.ParseError, match="not expected"):
        read(text)  # a nominal reader does not take seeds
    with pytest.raises(parse.ParseError, match="records missing"):
        read(drop_line(text, next(ln for ln in text.splitlines() if ln.startswith("CUQ tones_sum seed=1002"))),
             [1001, 1002])
    bad = next(ln for ln in text.splitlines() if ln.startswith("CUQ tones_sum seed=1002"))
    with pytest.raises(B.BenchError, match="seed 1002: the transient stopped"):
        read(text.replace(bad, bad.replace("tend=4E-05", "tend=2E-05")), [1001, 1002])


# ------------------------------------------------------------------ the measurement copy
def write_netlist(tmp: Path, text: str | None = None, name: str = "bandpass.spice") -> Path:
    p = tmp / name
    p.write_text(bandpass_netlist(V0) if text is None else text)
    return p


def words_of(text: str) -> list[list[str]]:
    return [ln.split() for ln in text.splitlines() if ln.strip()]


def biquad_body(text: str, name: str) -> list[list[str]]:
    lines = words_of(text)
    start = next(i for i, w in enumerate(lines) if w[:2] == [".subckt", name])
    end = next(i for i, w in enumerate(lines) if i > start and w[0] == ".ends")
    return lines[start:end + 1]


def test_meas_copy_puts_each_ota_supply_through_its_own_source(tmp_path: Path) -> None:
    src = write_netlist(tmp_path)
    copy = B.meas_copy(src, "bandpass", "ota")
    orig = biquad_body(bandpass_netlist(V0), "bandpass")
    new = words_of(copy)
    assert new[0] == [".subckt", "bandpass_meas", *PORTS] and new[-1] == [".ends", "bandpass_meas"]
    # the OTA's VDD pin is its 2nd port: IBIAS VDD VSS ...
    for inst in ("XO1", "XO2"):
        o = next(w for w in orig if w[0] == inst)
        c = next(w for w in new if w[0] == inst)
        assert c[2] == f"vdd_{inst[1:].lower()}" and o[2] == "VDD"
        assert c[:2] + c[3:] == o[:2] + o[3:]  # nothing else of the instance changes
        vm = [w for w in new if w[0] == f"VM{inst[1:]}"]
        assert vm == [[f"VM{inst[1:]}", "VDD", f"vdd_{inst[1:].lower()}", "0"]]
    # every other line of the biquad is copied unchanged, in order
    rest_o = [w for w in orig[1:-1] if w[0] not in ("XO1", "XO2")]
    rest_c = [w for w in new[1:-1] if w[0] not in ("XO1", "XO2", "VMO1", "VMO2")]
    assert rest_c == rest_o and len(new) == len(orig) + 2
    # the OTA's own subcircuit is not in the copy (the deck includes the netlist)
    assert ".subckt ota" not in copy


def test_meas_copy_reads_the_ota_port_order_from_the_file(tmp_path: Path) -> None:
    """The OTA's VDD pin is found by name in its .subckt line, wherever it is."""
    text = bandpass_netlist(V0)
    moved = text.replace(".subckt ota IBIAS VDD VSS", ".subckt ota IBIAS VSS VDD")
    moved = moved.replace("XO1 IBIAS1 VDD VSS", "XO1 IBIAS1 VSS VDD").replace("XO2 IBIAS2 VDD VSS",
                                                                              "XO2 IBIAS2 VSS VDD")
    copy = B.meas_copy(write_netlist(tmp_path, moved), "bandpass", "ota")
    assert "XO1 IBIAS1 VSS vdd_o1 VCM" in copy and "XO2 IBIAS2 VSS vdd_o2 VCM" in copy


def netlist_without(text: str, *starts: str) -> str:
    return "\n".join(ln for ln in text.splitlines() if not ln.startswith(starts)) + "\n"


def ota_removed(text: str) -> str:
    a = text.index(".subckt ota ")
    b = text.index(".ends ota\n") + len(".ends ota\n")
    return text[:a] + text[b:]


REFUSED_COPIES: list[tuple[str, Callable[[str], str], str]] = [
    ("one_ota", lambda t: netlist_without(t, "XO2 "), "holds 1 instances of ota"),
    ("no_ota", lambda t: netlist_without(t, "XO1 ", "XO2 "), "holds 0 instances of ota"),
    ("three_otas", lambda t: t.replace(".ends bandpass", "XO3 IBIAS2 VDD VSS VCM INT AZ AZB x2p x2n OUTN OUTP ota\n"
                                                         ".ends bandpass"), "holds 3 instances of ota"),
    ("no_ota_subckt", ota_removed, "no '.subckt ota' with a VDD port"),
    ("ota_without_vdd", lambda t: t.replace(".subckt ota IBIAS VDD ", ".subckt ota IBIAS VPWR "),
     "no '.subckt ota' with a VDD port"),
    ("ota_vdd_elsewhere", lambda t: t.replace("XO2 IBIAS2 VDD ", "XO2 IBIAS2 VCM "),
     "XO2 does not tie the OTA's VDD pin to VDD"),
    ("ota_pin_missing", lambda t: t.replace("x2n OUTN OUTP ota", "x2n OUTN ota"),
     "XO2 does not tie the OTA's VDD pin to VDD"),
    ("no_biquad", lambda t: t.replace(".subckt bandpass ", ".subckt bp "), "no complete '.subckt bandpass'"),
    ("no_ends", lambda t: t.replace(".ends bandpass\n", ""), "no complete '.subckt bandpass'"),
]


@pytest.mark.parametrize("change, words", [(c, w) for _, c, w in REFUSED_COPIES],
                         ids=[n for n, _, _ in REFUSED_COPIES])
def test_meas_copy_refuses(tmp_path: Path, change: Callable[[str], str], words: str) -> None:
    text = change(bandpass_netlist(V0))
    assert text != bandpass_netlist(V0)
    with pytest.raises(B.BenchError, match=re.escape(words)):
        B.meas_copy(write_netlist(tmp_path, text), "bandpass", "ota")


def test_meas_copy_of_a_missing_netlist(tmp_path: Path) -> None:
    with pytest.raises(B.BenchError, match="netlist is missing"):
        B.meas_copy(tmp_path / "none.spice", "bandpass", "ota")


@pytest.mark.parametrize("name", ["bandpass", "bp2", "out", "inp", "i", "vdd"])
def test_dut_instance_of_the_copy(tmp_path: Path, name: str) -> None:
    """The bench's instance line ties the bench nets by port name to the copy `<name>_meas`,
    whatever the variant's name (a name that is also the start of a net name included)."""
    v = BandpassVariant(name=name)
    d, copy = B.dut(write_netlist(tmp_path, bandpass_netlist(v)), v)
    assert d.name == f"{name}_meas"
    assert d.line == ("XDUT vdd vss vcm ibias1 ibias2 az azb int intb inp inn outp outn "
                      f"{name}_meas")
    assert copy.splitlines()[0] == f".subckt {name}_meas {' '.join(PORTS)}"


def test_dut_of_another_ota_name(tmp_path: Path) -> None:
    v = BandpassVariant(ota=OtaVariant(name="ota_b"))
    d, copy = B.dut(write_netlist(tmp_path, bandpass_netlist(v)), v)
    assert "VMO1 VDD vdd_o1 0" in copy and "VMO2 VDD vdd_o2 0" in copy
    with pytest.raises(B.BenchError, match="no '.subckt ota' with a VDD port"):
        B.meas_copy(d.netlist, "bandpass", "ota")


# ------------------------------------------------------------------ the cell file
def test_read_cell(tmp_path: Path) -> None:
    good: dict[str, Any] = {"cell": "bandpass", "ports": list(PORTS), "variant": variant_fields(V0)}
    p = tmp_path / "cell.json"
    p.write_text(json.dumps(good))
    assert B.read_cell(p) == V0
    for data, why in ((dict(good, cell="ota"), "cell 'ota', expected 'bandpass'"),
                      (dict(good, ports=list(PORTS)[::-1]), "are not the biquad's"),
                      (dict(good, ports=list(PORTS)[:-1]), "are not the biquad's"),
                      (dict(good, variant=dict(good["variant"], c1=1e-15)), "c1: ")):
        p.write_text(json.dumps(data))
        with pytest.raises(B.BenchError, match=re.escape(why)):
            B.read_cell(p)
    with pytest.raises(B.BenchError, match="missing"):
        B.read_cell(tmp_path / "none.json")


# ------------------------------------------------------------------ the plan
def table_with(tmp: Path, edit: Callable[[dict[str, Any]], None] | None = None) -> Table:
    data = tomllib.loads(TABLE.read_text())
    if edit is not None:
        edit(data)
    p = tmp / "table.toml"
    p.write_text(dump_toml(data))
    return load_table(p)


def row_in(data: dict[str, Any], rid: str) -> dict[str, Any]:
    return next(r for r in data["row"] if r["id"] == rid)


def replaced_row(t: Table, rid: str, **kw: Any) -> Table:
    """The table with one row changed past what the table's loader allows (to reach the bench's
    own checks)."""
    return dataclasses.replace(t, rows=tuple(dataclasses.replace(r, **kw) if r.id == rid else r for r in t.rows))


def test_plan_of_the_project_table() -> None:
    p = B.plan_for(load_table(TABLE), "schematic")
    assert set(p.ids()) == {B.F0, B.Q, B.THD, B.IDD, B.RATIO, B.MC}
    assert p.f_clock == 6e6 and p.form() == Form(FULL)
    f0 = p.row(B.F0)
    assert f0 is not None and len(p.points(f0, "tt")) == 3 and p.points(f0, "sf") == []
    mc = p.row(B.MC)
    assert mc is not None and p.samples(mc) == 40 and mc.sample_rows == (B.F0, B.Q)
    assert p.nominal_points(B.NOMINAL_ROWS) == {c: {(-20.0, 1.2), (27.0, 1.2), (85.0, 1.2)} for c in ("tt", "ss", "ff")}
    with pytest.raises(B.BenchError, match="nothing to run"):
        B.plan_for(load_table(TABLE), "extracted")  # built in the schematic only
    with pytest.raises(B.BenchError, match="not measured on the extracted view"):
        B.plan_for(load_table(TABLE), "extracted", asked=[B.F0])
    with pytest.raises(B.BenchError, match="view: 'layout'"):
        B.plan_for(load_table(TABLE), "layout")


def test_plan_short_form_picks_the_ci_pairs() -> None:
    t = load_table(TABLE)
    p = B.plan_for(t, "schematic", short=True)
    f0 = p.row(B.F0)
    mc = p.row(B.MC)
    assert f0 is not None and mc is not None
    assert p.points(f0, "tt") == [(27.0, 1.2)]
    assert p.points(f0, "ss") == [(-20.0, 1.2), (85.0, 1.2)]
    assert p.points(f0, "ff") == [(-20.0, 1.2), (85.0, 1.2)]
    assert p.nominal_points(B.NOMINAL_ROWS) == {"tt": {(27.0, 1.2)}, "ss": {(-20.0, 1.2), (85.0, 1.2)},
                                                "ff": {(-20.0, 1.2), (85.0, 1.2)}}
    assert p.samples(mc) == 8 and p.form() == Form(SHORT, 8)
    assert {(pp, tt) for pp, tt in t.corners.ci} == {("tt", 27.0), ("ss", -20.0), ("ss", 85.0), ("ff", -20.0),
                                                     ("ff", 85.0)}


def test_first_pass_runs_of_both_forms(tmp_path: Path) -> None:
    d, copy = B.dut(write_netlist(tmp_path), V0)
    t = load_table(TABLE)
    short = B.first_pass(d, copy, V0, B.plan_for(t, "schematic", short=True))
    full = B.first_pass(d, copy, V0, B.plan_for(t, "schematic"))
    assert len(short) == 5 + 2 * 8 and len(full) == 9 + 2 * 40
    mc = [s for s in short if "seeds" in s.what]
    assert sorted(s.what.split()[0] + " " + s.what.split()[-1] for s in mc) == sorted(
        f"tones {x}..{x}" for x in mc_seeds(8) for _ in ("ss", "ff"))
    assert {s.what.split()[1] for s in mc} == {"ss_mm", "ff_mm"}
    assert all(" 27 C 1.08 V " in s.what for s in mc)
    deck = mc[0].job.deck
    assert "setseed $seed\n  mc_source" in deck and "XDUT vdd vss" in deck and " bandpass_meas\n" in deck


def none_built(d: dict[str, Any]) -> None:
    for r in d["row"]:
        if r["id"].startswith("bandpass."):
            r["state"] = "not built"
            r.pop("views_built", None)


PLAN_REFUSALS: list[tuple[str, Callable[[dict[str, Any]], None], str]] = [
    ("unknown_built_row", lambda d: row_in(d, "bandpass.snr").update(state="built", views_built=["schematic"]),
     "rows ['bandpass.snr'] are built"),
    ("row_with_items", lambda d: row_in(d, B.F0).update(items=["p", "n"]), "row bandpass.f0: items ['p', 'n']"),
    ("nominal_row_with_mismatch", lambda d: row_in(d, B.Q).update(mismatch=True),
     "row bandpass.q: the bench runs it with nominal devices"),
    ("mc_judged_by_another_row",
     lambda d: row_in(d, B.MC).update(what="samples meeting bandpass.f0 and bandpass.idd, of 40 samples"),
     "the table judges its samples by ['bandpass.f0', 'bandpass.idd']"),
    ("no_row_built", none_built, "nothing to run"),
]


@pytest.mark.parametrize("edit, words", [(e, w) for _, e, w in PLAN_REFUSALS], ids=[n for n, _, _ in PLAN_REFUSALS])
def test_plan_refuses(tmp_path: Path, edit: Callable[[dict[str, Any]], None], words: str) -> None:
    t = table_with(tmp_path, edit)
    with pytest.raises(B.BenchError, match=re.escape(words)):
        B.plan_for(t, "schematic")


def test_plan_takes_a_count_row_judged_by_some_of_the_bench_s_figures(tmp_path: Path) -> None:
    t = table_with(tmp_path, lambda d: row_in(d, B.MC).update(what="samples meeting bandpass.f0, of 40 samples"))
    mc = B.plan_for(t, "schematic").row(B.MC)
    assert mc is not None and mc.sample_rows == (B.F0,)


def test_plan_refuses_a_count_row_without_mismatch() -> None:
    t = load_table(TABLE)
    with pytest.raises(B.BenchError, match="a Monte Carlo row needs mismatch = true"):
        B.plan_for(replaced_row(t, B.MC, mismatch=False), "schematic")
    with pytest.raises(B.BenchError, match="the table judges its samples by"):
        B.plan_for(replaced_row(t, B.MC, sample_max=1e6), "schematic")
    sections = dict(t.corners.mismatch_sections)
    del sections["ss"]
    no_ss = dataclasses.replace(t, corners=dataclasses.replace(t.corners, mismatch_sections=sections))
    with pytest.raises(B.BenchError, match="a process corner has no mismatch section"):
        B.plan_for(no_ss, "schematic")
    with pytest.raises(B.BenchError, match="the bench runs it with nominal devices"):
        B.plan_for(replaced_row(t, B.IDD, samples=40), "schematic")  # a count row of nominal devices
    with pytest.raises(B.BenchError, match="no condition grid"):
        B.plan_for(replaced_row(t, B.THD, process=()), "schematic")


def test_the_table_loader_refuses_a_count_row_without_mismatch(tmp_path: Path) -> None:
    from cuquad.spec.table import SpecError
    with pytest.raises(SpecError, match="needs mismatch = true"):
        table_with(tmp_path, lambda d: row_in(d, B.MC).update(mismatch=False))


def test_plan_asked_rows() -> None:
    t = load_table(TABLE)
    p = B.plan_for(t, "schematic", asked=[B.Q, B.F0, B.Q])
    assert p.ids() == (B.Q, B.F0)
    with pytest.raises(B.BenchError, match="no rows asked for"):
        B.plan_for(t, "schematic", asked=[])
    for bad in ("bandpass.area", "bandpass.snr", "ota.idd", "bandpass.f1"):
        with pytest.raises(B.BenchError, match=f"row '{bad}' is not a built band-pass bench row"):
            B.plan_for(t, "schematic", asked=[bad])


# ------------------------------------------------------------------ figures: the response
def resonator(f0: float = 1.0e6, q: float = 8.0, b: Sequence[float] = (0.02, 0.05, -0.03, 0.004)
              ) -> Callable[[float], complex]:
    """H(f) of a second-order resonator with its pole pair at f0 and Q (z = exp(j 2 pi f / fs)),
    the numerator in half-period terms: the form the bench fits."""
    w0 = 2 * math.pi * f0
    s = complex(-w0 / (2 * q), w0 * math.sqrt(1 - 1 / (4 * q * q)))
    p = complex(np.exp(s / FS))
    a1, a2 = 2 * p.real, abs(p) ** 2

    def h(f: float) -> complex:
        w = complex(np.exp(-1j * math.pi * f / FS))
        return sum(c * w**k for k, c in enumerate(b)) / (1 - a1 * w**2 + a2 * w**4)
    return h


def record_of(h: Callable[[float], complex], freqs: Sequence[float], timing: B.Timing,
              amp: float = B.TONE_AMPLITUDE) -> B.Record:
    """The samples of H's output for tones `freqs` of input amplitude `amp` (a sin(2 pi f t))."""
    t = timing.times()
    y = np.zeros_like(t)
    for f in freqs:
        y += np.real(h(f) * (-1j * amp) * np.exp(2j * math.pi * f * t))
    vd = tuple(float(x) for x in y)
    return B.Record(vd, vd, 2e-4, 6e-5, 1.6e-4, 6e-5, 1.6e-4)


@pytest.mark.parametrize("f0, q", [(1.0e6, 8.0), (0.97e6, 6.6), (1.03e6, 9.4)])
def test_response_of_a_known_resonator(f0: float, q: float) -> None:
    rec = record_of(resonator(f0, q), FREQS, TONES_T)
    r = B.response(rec, TONES_T, FREQS, B.TONE_AMPLITUDE)
    assert r.resonance.f0 == pytest.approx(f0, rel=1e-7)
    assert r.resonance.q == pytest.approx(q, rel=1e-6)
    assert r.freqs == FREQS and len(r.gains) == len(FREQS)


def flat(f: float) -> complex:
    return complex(0.5, 0.0)


def first_order(f: float) -> complex:
    w = complex(np.exp(-1j * math.pi * f / FS))
    return 0.3 / (1 - 0.5 * w**2)


def test_response_without_a_resonance_is_refused() -> None:
    for h in (flat, first_order):
        with pytest.raises(B.BenchError, match="tone fit: no resonance"):
            B.response(record_of(h, FREQS, TONES_T), TONES_T, FREQS, B.TONE_AMPLITUDE)


def test_response_with_a_tone_missing_is_refused() -> None:
    h = resonator()
    for k in (0, 4, 8):
        rec = record_of(h, [f for i, f in enumerate(FREQS) if i != k], TONES_T)
        with pytest.raises(B.BenchError, match="is named but not in the record"):
            B.response(rec, TONES_T, FREQS, B.TONE_AMPLITUDE)


def test_response_with_a_nan_or_a_truncated_record_is_refused() -> None:
    rec = record_of(resonator(), FREQS, TONES_T)
    nan = dataclasses.replace(rec, vd=rec.vd[:50] + (math.nan,) + rec.vd[51:])
    with pytest.raises(B.BenchError, match="non-finite"):
        B.response(nan, TONES_T, FREQS, B.TONE_AMPLITUDE)
    inf = dataclasses.replace(rec, vd=rec.vd[:-1] + (math.inf,))
    with pytest.raises(B.BenchError, match="non-finite"):
        B.response(inf, TONES_T, FREQS, B.TONE_AMPLITUDE)
    short = dataclasses.replace(rec, vd=rec.vd[:119])
    with pytest.raises(B.BenchError, match="truncated record: 119 of 120 samples"):
        B.response(short, TONES_T, FREQS, B.TONE_AMPLITUDE)
    longer = dataclasses.replace(rec, vd=rec.vd + (0.0,))
    with pytest.raises(B.BenchError):
        B.response(longer, TONES_T, FREQS, B.TONE_AMPLITUDE)


def test_response_of_a_peak_outside_the_tones_is_refused() -> None:
    """A resonance whose peak is not between the tones is not taken."""
    rec = record_of(resonator(1.5e6, 8.0), FREQS, TONES_T)
    with pytest.raises(B.BenchError, match="tone fit"):
        B.response(rec, TONES_T, FREQS, B.TONE_AMPLITUDE)


# ------------------------------------------------------------------ figures: currents, THD
def test_az_current_ratio_both_orders() -> None:
    rec = B.Record((), (), 2e-4, 1e-5, 4e-5, 2e-5, 5e-5)
    assert B.az_current_ratio(rec) == pytest.approx(3e-5 / 9e-5)
    swapped = B.Record((), (), 2e-4, 4e-5, 1e-5, 5e-5, 2e-5)
    assert B.az_current_ratio(swapped) == pytest.approx(9e-5 / 3e-5)
    # stage 2's windows are the other way round from stage 1's: its az current counts as az
    other = B.Record((), (), 2e-4, 1e-5, 4e-5, 5e-5, 2e-5)
    assert B.az_current_ratio(other) == pytest.approx(6e-5 / 6e-5)
    with pytest.raises(B.BenchError, match="no ratio"):
        B.az_current_ratio(B.Record((), (), 2e-4, 1e-5, 0.0, 1e-5, 0.0))


THD_F = 0.975e6  # bin 39 of the 240-period record at 6 MHz: harmonics on bins 78, 117, 84, 45


def thd_record(pp: float, h3: float = 0.004) -> B.Record:
    """A tone at THD_F of pp volts peak to peak with a third harmonic h3 of its amplitude."""
    t = THD_T.times()
    a = pp / 2
    y = a * np.sin(2 * math.pi * THD_F * t) + h3 * a * np.sin(2 * math.pi * 3 * THD_F * t + 0.3)
    vd = tuple(float(x) for x in y)
    return B.Record(vd, vd, 2e-4, 6e-5, 1.6e-4, 6e-5, 1.6e-4)


def fitted(f0: float) -> tones.Resonance:
    """The resonance the bench fits to a known resonator at f0 (Q 8)."""
    return B.response(record_of(resonator(f0, 8.0), FREQS, TONES_T), TONES_T, FREQS,
                      B.TONE_AMPLITUDE).resonance


@pytest.mark.parametrize("f0, want", [(0.99e6, 0.975e6), (1.01e6, 1.025e6)])
def test_thd_tone_of_the_fitted_f0(f0: float, want: float) -> None:
    """Resonances 10 kHz (0.4 bin) off 1 MHz, the midpoint of the resolved bins 39 and 41: the
    nearer of the two is taken (0.6 bin from f0 against 1.4: far from a tie). The input
    amplitude aims at 1.05 x 0.8 Vpp through the resonator's own gain at the tone (the fit
    recovers it to far better than 1e-6) and is the bench's formula on the fitted gain (to
    arithmetic rounding)."""
    res = fitted(f0)
    f, amp = B.thd_tone(res, FS)
    assert f == want
    true_gain = abs(resonator(f0, 8.0)(f))
    assert amp == pytest.approx(1.05 * 0.4 / true_gain, rel=1e-6)
    assert amp == pytest.approx(1.05 * 0.4 / float(res.magnitude(np.array([f]))[0]), rel=1e-9)


@pytest.mark.parametrize("scale, want", [
    (1.0, THD_F),                            # the fitted f0 itself: within a few 1e-16 of 1 MHz
    (1 - 0.5 * tones.TIE_REL, THD_F),        # inside the tolerance, below: the lower tone
    (1 + 0.5 * tones.TIE_REL, THD_F),        # inside, above: the lower tone by the rule
    (1 - 2 * tones.TIE_REL, THD_F),          # outside, below: the nearer, the lower
    (1 + 2 * tones.TIE_REL, 1.025e6),        # outside, above: the nearer, the upper
])
def test_thd_tone_on_the_midpoint_rule(scale: float, want: float) -> None:
    """A resonance at 1 MHz, midway between the resolved tones 0.975 and 1.025 MHz: the fitted
    f0 (a few 1e-16 off 1 MHz, on a side that turns on rounding) and f0s within
    tones.TIE_REL of 1 MHz take the lower tone; f0s twice that far off take the nearer. The
    scaled f0s replace the fitted one in the same fitted response (the tone's level is set from
    the response, which f0 does not enter)."""
    res = fitted(1.0e6)
    assert abs(res.f0 / 1.0e6 - 1) < 0.01 * tones.TIE_REL  # far inside the band
    if scale != 1.0:
        res = dataclasses.replace(res, f0=1.0e6 * scale)
    f, amp = B.thd_tone(res, FS)
    assert f == want
    assert amp == pytest.approx(1.05 * 0.4 / abs(resonator(1.0e6, 8.0)(f)), rel=1e-6)


def test_thd_figure_at_0p8_vpp() -> None:
    fig = B.thd_figure(thd_record(0.808), THD_T, THD_F)
    assert fig.output_pp == pytest.approx(0.808, rel=1e-9)
    assert fig.db == pytest.approx(20 * math.log10(0.004), abs=1e-6)
    assert fig.fft_db == pytest.approx(fig.db, abs=1e-6)


@pytest.mark.parametrize("pp, ok", [
    (0.8 * (1 - 1e-6), False), (0.79, False), (0.0008, False),
    (0.8 * (1 + 1e-9), True), (0.8 * 1.08 * (1 - 1e-9), True),
    (0.8 * 1.08 * (1 + 1e-6), False), (0.9, False),
])
def test_thd_figure_level_each_side(pp: float, ok: bool) -> None:
    if ok:
        assert B.thd_figure(thd_record(pp), THD_T, THD_F).output_pp == pytest.approx(pp, rel=1e-9)
    else:
        with pytest.raises(B.BenchError, match="the output reached"):
            B.thd_figure(thd_record(pp), THD_T, THD_F)


def stub_fit(monkeypatch: pytest.MonkeyPatch, pp: float) -> None:
    """tones.thd_fit and tones.thd_fft returning a fundamental of exactly pp / 2: the level
    check on the figure itself, free of the fit's rounding (a record of 0.4 sin(2 pi f t) at the
    bench's sample times, about 40 us, fits to 0.799999999999999 Vpp, 1.2e-15 under 0.8)."""
    def thd(*args: Any, **kw: Any) -> tones.Thd:
        return tones.Thd(-48.0, (pp / 2, 1e-3, 1e-3, 1e-3, 1e-3), (THD_F,) * 5, 1e-6, "fit")
    monkeypatch.setattr(tones, "thd_fit", thd)  # the module the bench calls them in
    monkeypatch.setattr(tones, "thd_fft", thd)


@pytest.mark.parametrize("pp, ok", [
    (0.8, True), (math.nextafter(0.8, 0.0), False),
    (0.8 * 1.08 * (1 - 1e-12), True), (0.8 * 1.08 * (1 + 1e-12), False),
])
def test_thd_figure_level_exactly_at_each_end(monkeypatch: pytest.MonkeyPatch, pp: float, ok: bool) -> None:
    """0.8 Vpp, the literal the bench compares with, is inside and one floating-point step below
    it is not. The upper end, 0.8 x 1.08 Vpp, is a product: which double it rounds to depends on
    how it is computed (0.8 x (1 + 0.08) or 0.8 + 0.8 x 0.08 may differ in the last bit), so its
    cases sit 1e-12 (some thousands of float steps) inside and outside it, not one step."""
    stub_fit(monkeypatch, pp)
    rec = thd_record(0.808)
    if ok:
        fig = B.thd_figure(rec, THD_T, THD_F)
        assert fig.output_pp == pp and fig.db == -48.0
    else:
        with pytest.raises(B.BenchError, match="the output reached"):
            B.thd_figure(rec, THD_T, THD_F)


def test_thd_figure_refuses_broken_records() -> None:
    rec = thd_record(0.808)
    with pytest.raises(B.BenchError, match="THD fit"):
        B.thd_figure(dataclasses.replace(rec, vd=rec.vd[:239]), THD_T, THD_F)
    with pytest.raises(B.BenchError, match="THD fit"):
        B.thd_figure(dataclasses.replace(rec, vd=rec.vd[:10] + (math.nan,) + rec.vd[11:]), THD_T, THD_F)
    with pytest.raises(B.BenchError, match="THD fit"):
        B.thd_figure(rec, THD_T, 1.0e6)  # 1 MHz: the 3rd harmonic on fs/2


# ------------------------------------------------------------------ the Monte Carlo figures and the verdict
def resonance(f0: float, q: float) -> tones.Resonance:
    return tones.Resonance(f0=f0, q=q, a1=0.0, a2=0.0, b=(0.0,) * tones.NUM_TERMS, residual=0.0, fs=FS, pole=0j)


def test_mc_measurements_are_judged_by_the_verdict() -> None:
    """The Monte Carlo figures as the bench writes them (per sample, the mismatch section as the
    corner, the named row in the note) are what the verdict counts: one sample off f0 and one
    off Q at ss_mm leave 38 of 40 (PASS); a third fails the row."""
    t = load_table(TABLE)
    plan = B.plan_for(t, "schematic", asked=[B.MC])
    seeds = mc_seeds(40)
    recs: dict[B.Key, tuple[B.Record, B.Found]] = {}  # the count row needs no record, only responses
    for bad, count, status in (({}, 40, V.PASS), ({3: (0.95e6, 8.0), 7: (1.0e6, 9.6)}, 38, V.PASS),
                               ({3: (0.95e6, 8.0), 7: (1.0e6, 9.6), 9: (1.05e6, 6.0)}, 37, V.FAIL)):
        resp = {}
        for sec in ("ss_mm", "ff_mm"):
            for i, s in enumerate(seeds):
                f0, q = bad.get(i, (1.0e6, 8.0)) if sec == "ss_mm" else (1.0e6, 8.0)
                resp[B.Key(B.TONES_RUN, sec, 27.0, 1.08, s)] = B.Response(FREQS, (), resonance(f0, q))
        ms = B.measurements(plan, recs, resp)
        assert len(ms) == 2 * 40 * 2
        assert {(m.corner, m.note) for m in ms} == {(c, n) for c in ("ss_mm", "ff_mm") for n in (B.F0, B.Q)}
        assert sorted({m.sample for m in ms if m.sample is not None}) == list(range(40))
        rf = ResultsFile("schematic", "n", Run("c", "d", "e"), _NO_INPUTS, ms, plan.form())
        by_id = {r.id: r for r in t.rows}
        r = V.judge_row(t.row(B.MC), "schematic", rf, sections=t.corners.mismatch_sections, rows=by_id)
        assert r.status == status and r.figure == count, r.reasons
        if count < 40:
            assert r.figure_at == V.at("ss_mm", 27.0, 1.08)
            failed = next(x for x in r.points if x.at == r.figure_at).failed
            assert failed[:2] == ((3, (B.F0,)), (7, (B.Q,)))


def test_summary_names_each_row() -> None:
    ms = [Measurement(B.F0, "tt", 27.0, 1.2, 0.99e6), Measurement(B.F0, "ss", 27.0, 1.2, 1.01e6),
          Measurement(B.MC, "ss_mm", 27.0, 1.08, 1e6, 0, B.F0), Measurement(B.MC, "ss_mm", 27.0, 1.08, 8.0, 0, B.Q)]
    lines = B.summary(ms, [B.F0, B.MC, B.THD])
    assert lines == ["  bandpass.f0: 2 points, 9.9e+05 .. 1.01e+06",
                     "  bandpass.mc (bandpass.f0): 1 samples, 1e+06 .. 1e+06",
                     "  bandpass.mc (bandpass.q): 1 samples, 8 .. 8",
                     "  bandpass.thd: no figures"]


# ------------------------------------------------------------------ THD below 0.8 Vpp
# h3 = 10^(-40/20) = 0.01 is THD -40 dB, the row's limit; a compressed output that stays below
# 0.8 Vpp gives a figure only when its THD is already above the limit (it can only grow with the
# level), else the run decides nothing.
@pytest.mark.parametrize("h3, ok", [
    (0.01 * 1.001, True),   # -39.99 dB, above the limit: a lower bound that fails the row
    (0.01 * 0.999, False),  # -40.01 dB, within it: the figure at 0.8 Vpp is not known
    (0.02, True), (0.001, False),
])
def test_thd_figure_below_the_level(h3: float, ok: bool) -> None:
    rec = thd_record(0.7, h3=h3)
    if ok:
        fig = B.thd_figure(rec, THD_T, THD_F, -40.0)
        assert fig.below_level and fig.output_pp == pytest.approx(0.7, rel=1e-9)
        assert fig.db == pytest.approx(20 * math.log10(h3), abs=1e-6) and fig.db > -40.0
    else:
        with pytest.raises(B.BenchError, match="the figure at 0.8 Vpp is not known"):
            B.thd_figure(rec, THD_T, THD_F, -40.0)
    with pytest.raises(B.BenchError, match="the output reached"):
        B.thd_figure(rec, THD_T, THD_F)  # no limit given: nothing decided below the level


def test_thd_figure_at_the_level_ignores_the_limit() -> None:
    """At 0.8 Vpp the figure stands whatever it is (the verdict judges it), and is not marked."""
    for h3 in (0.001, 0.02):
        fig = B.thd_figure(thd_record(0.808, h3=h3), THD_T, THD_F, -40.0)
        assert not fig.below_level and fig.db == pytest.approx(20 * math.log10(h3), abs=1e-6)
    with pytest.raises(B.BenchError, match="the output reached"):
        B.thd_figure(thd_record(0.9, h3=0.02), THD_T, THD_F, -40.0)  # above the band: an error
