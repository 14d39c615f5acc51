"""The benches of the `bandpass` rows: which runs measure which row, and the figures.

The rows, their views and their condition grids are read from the project's spec table
(spec/cuquad.toml); no limit and no condition is held here. A row the table marks not built is
not run. The bench (benches/bandpass_bench.sp) drives the biquad with ideal sources: VDD, VCM,
each OTA's bias current, the project's two-phase clock (cuquad.clock) at the variant's
f_clock, and a differential input signal. The output is valid at the end of stage 2's
integrate window (the clock's az window); it is sampled there once a clock period, for the N
periods of a record that follows SETTLE_PERIODS periods of start (the resonance's time constant
Q/(pi f0) is about 15 periods at Q = 8; 120 periods leave about e^-8 of the start).

Two runs a nominal condition (library section, temperature, supply), in this order:

  tones   TONE_BINS tones of TONE_AMPLITUDE each (differential), every one on a bin of the
          TONE_RECORD-period record (coherent), one run; each tone's complex gain fitted from
          the samples (cuquad.benches.tones.fit_tones; the input's phasor is -j a), then the
          resonance from the gains (tones.fit_resonance: Levy's linear least squares of a
          second-order denominator and a numerator in 1, z^-1/2, z^-1):
            bandpass.f0   f0 = |s| / (2 pi), s = f_clock ln(p), p the fitted pole
            bandpass.q    Q = |s| / (2 |Re s|)
            bandpass.idd  the current from VDD averaged over the record's last clock period
                          (both OTAs: the switches and capacitors draw nothing from VDD)
            bandpass.az_current_ratio  each OTA's supply current averaged over its own az
                          window and over its own int window of that period (read through the
                          measurement copy's 0 V sources), both OTAs summed: az over int
  thd     one tone at the bin of a THD_RECORD-period record nearest the condition's fitted f0
          for which every harmonic up to the fifth lands on its own bin (tones.choose_thd_tone:
          at 6 MHz and 240 periods, 1 MHz would put the 3rd harmonic on half the clock rate, the
          4th on the 2nd and the 5th on the fundamental; the tone moves to 0.975 MHz, harmonics on
          bins 78, 117, 84, 45, or to 1.025 MHz, whichever is nearer the fitted f0, the lower for
          an f0 within tones.TIE_REL of their midpoint, 1 MHz), its input amplitude set from the
          fitted response so that the output is THD_AIM times 0.8 Vpp differential; the run
          must reach 0.8 Vpp (within THD_LEVEL of it, above) or it is an error, but for one
          case: an output compressed below 0.8 Vpp whose THD is already above the row's limit
          gives its figure (a lower bound of the THD at 0.8 Vpp, noted so), since THD only
          grows with the level:
            bandpass.thd  tones.thd_fit: least squares of the fundamental and harmonics 2..5 at
                          their aliased frequencies, in dB (the FFT reading, tones.thd_fft, is the
                          cross-check's)

With mismatch (bandpass.mc): the tones run once per fixed seed (cuquad.benches.seeds) in each
process corner's mismatch section, at the row's temperature and supply; each sample's f0 and Q
are written with the notes bandpass.f0 and bandpass.q and the verdict counts the samples that
meet both rows. The short form (CI) runs the nominal rows at the grid points whose (process,
temperature) pair is in corners.ci, and the count row on the first SHORT_SAMPLES seeds.

Every run is checked before its figures are taken: the output is read strictly
(cuquad.benches.parse), the transient must reach its stop time within STEP_BUDGET times
stop/max-step time points, every sample must be there and finite, a fit that refuses its record
(tones.FitError: a missing tone, no resonance, a poor fit, a NaN) is an error of the run, never a
figure, and the supply currents must flow from VDD.
"""

from __future__ import annotations

import json
import math
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Final, Mapping, Sequence

import numpy as np

from cuquad import pdk
from cuquad.benches import parse, tones
from cuquad.benches.decks import Dut, fill, joined_lines, num, template
from cuquad.benches.runner import Job
from cuquad.benches.seeds import mc_seeds
from cuquad.cells.__main__ import read_bandpass_variant
from cuquad.cells.bandpass import CAPS, PORTS, SWITCHES
from cuquad.clock import AZ, Clock
from cuquad.results import FULL, Form, Measurement
from cuquad.results import SHORT as SHORT_FORM
from cuquad.spec.table import Row, Table
from cuquad.variant import BandpassVariant, VariantError

CELL: Final = "bandpass"

F0: Final = "bandpass.f0"
Q: Final = "bandpass.q"
THD: Final = "bandpass.thd"
IDD: Final = "bandpass.idd"
RATIO: Final = "bandpass.az_current_ratio"
MC: Final = "bandpass.mc"

TONE_ROWS: Final = (F0, Q, IDD, RATIO)  # the rows the tones run measures
NOMINAL_ROWS: Final = TONE_ROWS + (THD,)
BENCH_ROWS: Final = NOMINAL_ROWS + (MC,)
MC_NAMED: Final = (F0, Q)  # the per-sample figures the Monte Carlo bench writes
VIEWS: Final = ("schematic", "extracted")
TONES_RUN, THD_RUN = "tones", "thd"

# The biquad's ports and the bench net each one is tied to.
BENCH_NETS: Final[Mapping[str, str]] = {p: p.lower() for p in PORTS}

# Bench settings (not limits).
SETTLE_PERIODS: Final = 120  # periods before a record starts
TONE_RECORD: Final = 120  # periods of the tones run's record (bins of f_clock / 120 = 50 kHz)
TONE_BINS: Final = tuple(range(16, 25))  # the tones' bins: 0.80 .. 1.20 MHz at 6 MHz, 50 kHz apart
TONE_AMPLITUDE: Final = 0.02  # V, each tone's differential input amplitude (small signal)
THD_RECORD: Final = 240  # periods of the THD run's record (25 kHz bins at 6 MHz)
THD_OUTPUT_PP: Final = 0.8  # V, the differential output of row bandpass.thd (its `what`)
# The THD run aims its output THD_AIM times 0.8 Vpp by the small-signal fit; at 0.8 Vpp the
# biquad's gain is 2-3 % below it (first runs: 0.785-0.797 Vpp reached aiming at 0.808, CI
# corners, 2026-12-17). The output reached must lie within 0.8 Vpp x (1, 1 + THD_LEVEL): never
# below the row's level, and THD only grows with the level, so a figure measured a few percent
# above it is not a better one.
THD_AIM: Final = 1.05
THD_LEVEL: Final = 0.08
TSTEP: Final = 0.5e-9  # s
TMAX: Final = 2e-9  # s, the transient's largest step
STEP_BUDGET: Final = 4.0  # a transient may take at most this many times stop/TMAX time points
END_TOLERANCE: Final = 1e-5  # how close to its stop time a transient must end, relative
SHORT_SAMPLES: Final = 8  # samples of the count row in the short form
HARMONICS: Final = 5


class BenchError(ValueError):
    """A run's output is complete but does not make a valid figure, or the plan or cell file
    cannot be run."""


# ------------------------------------------------------------------ the cell file
def read_cell(path: Path) -> BandpassVariant:
    """The biquad's variant from its cell.json (the ports checked against the cell's)."""
    try:
        v = read_bandpass_variant(path)
    except VariantError as e:
        raise BenchError(str(e)) from e
    data = json.loads(path.read_text())
    if data.get("cell") != CELL:
        raise BenchError(f"{path}: cell {data.get('cell')!r}, expected {CELL!r}")
    if tuple(data.get("ports", ())) != PORTS:
        raise BenchError(f"{path}: ports {data.get('ports')} are not the biquad's {list(PORTS)}")
    return v


# ------------------------------------------------------------------ the measurement copy
def meas_copy(netlist: Path, name: str, ota: str) -> str:
    """The biquad's subcircuit `name` copied as `<name>_meas`: every instance of subcircuit `ota`,
    or of another subcircuit of the file with the same ports in the same order (a changed copy
    of the OTA, as a fault may give one stage), has its VDD pin on its own net (vdd_<instance>)
    joined to VDD through a 0 V source (VM<instance without its X>, e.g. VMO1 for XO1), so the
    bench can read each OTA's supply current; nothing else is changed. The OTA's port order is
    read from the same file; the copy must hold two such instances."""
    try:
        lines = joined_lines(netlist.read_text())
    except FileNotFoundError as e:
        raise BenchError(f"{netlist}: netlist is missing") from e
    ports_of: dict[str, list[str]] = {}
    for line in lines:
        w = line.split()
        if len(w) >= 2 and w[0].lower() == ".subckt":
            ports_of[w[1].lower()] = [p.upper() for p in w[2:] if "=" not in p]
    ota_ports = ports_of.get(ota.lower())
    if ota_ports is None or "VDD" not in ota_ports:
        raise BenchError(f"{netlist}: no '.subckt {ota}' with a VDD port")
    like = {n for n, ps in ports_of.items() if ps == ota_ports}
    at = ota_ports.index("VDD")
    out: list[str] = []
    inside = False
    found = 0
    for line in lines:
        w = line.split()
        if not w:
            continue
        if w[0].lower() == ".subckt" and len(w) >= 2 and w[1].lower() == name.lower():
            inside = True
            out.append(" ".join([w[0], f"{name}_meas"] + w[2:]))
            continue
        if not inside:
            continue
        if w[0].lower() == ".ends":
            out.append(f".ends {name}_meas")
            inside = False
            break
        if w[0].upper().startswith("X") and w[-1].lower() in like:
            nets = w[1:-1]
            if len(nets) != len(ota_ports) or nets[at].upper() != "VDD":
                raise BenchError(f"{netlist}: {w[0]} does not tie the OTA's VDD pin to VDD")
            inst = w[0][1:]
            nets[at] = f"vdd_{inst.lower()}"
            out.append(" ".join([w[0]] + nets + [w[-1]]))
            out.append(f"VM{inst} VDD vdd_{inst.lower()} 0")
            found += 1
            continue
        out.append(line)
    if inside or not out:
        raise BenchError(f"{netlist}: no complete '.subckt {name}' ... '.ends'")
    if found != 2:
        raise BenchError(f"{netlist}: subckt {name} holds {found} instances of {ota} (or of a subcircuit "
                         "with its ports); the bench reads two")
    return "\n".join(out)


def dut(netlist: Path, v: BandpassVariant, name: str | None = None, ota: str | None = None) -> tuple[Dut, str]:
    """The device under test (the measurement copy's instance line) and the copy's text. The
    subcircuit is the variant's biquad and its OTA, or `name` holding instances of `ota` (the
    ideal-element model of cuquad.benches.bandpass_ideal)."""
    name = v.name if name is None else name
    d = Dut.of(netlist, name, BENCH_NETS)
    copy = meas_copy(d.netlist, name, v.ota.name if ota is None else ota)
    # the instance line's last word is the subcircuit: only it is renamed (a name such as `out`
    # or `vdd` also begins bench nets: `outp`, `vdd`)
    words = d.line.split()
    return Dut(d.netlist, f"{name}_meas", " ".join(words[:-1] + [f"{name}_meas"])), copy


# ------------------------------------------------------------------ the plan
Point = tuple[float, float]  # temperature C, supply V


@dataclass(frozen=True)
class Plan:
    """The built rows of the biquad measured on one view, as the spec table gives them."""

    view: str
    rows: tuple[Row, ...]
    sections: Mapping[str, str]  # process corner -> mismatch section
    ci: tuple[tuple[str, float], ...]
    f_clock: float
    short: bool = False

    def row(self, row_id: str) -> Row | None:
        for r in self.rows:
            if r.id == row_id:
                return r
        return None

    def ids(self) -> tuple[str, ...]:
        return tuple(r.id for r in self.rows)

    def points(self, row: Row, corner: str) -> list[Point]:
        if corner not in row.process:
            return []
        ci = {(p, float(t)) for p, t in self.ci}
        return [(float(t), float(v)) for t in row.temp_c if not self.short or (corner, float(t)) in ci
                for v in row.vdd]

    def samples(self, row: Row) -> int:
        if row.samples is None:
            raise BenchError(f"row {row.id}: the table gives it no samples")
        return min(SHORT_SAMPLES, row.samples) if self.short else row.samples

    def form(self) -> Form:
        if not self.short:
            return Form(FULL)
        counts = [self.samples(r) for r in self.rows if r.is_count]
        return Form(SHORT_FORM, max(counts) if counts else SHORT_SAMPLES)

    def nominal_points(self, rows: Sequence[str]) -> dict[str, set[Point]]:
        out: dict[str, set[Point]] = {}
        for rid in rows:
            row = self.row(rid)
            if row is None:
                continue
            for c in row.process:
                out.setdefault(c, set()).update(self.points(row, c))
        return {c: p for c, p in out.items() if p}


def plan_for(table: Table, view: str, short: bool = False, asked: Sequence[str] | None = None) -> Plan:
    """The rows to measure on a view: every built binding or stretch row of the biquad that
    lists the view, or those asked for (each must be such a row). No such row is an error."""
    if view not in VIEWS:
        raise BenchError(f"view: {view!r} is not one of {VIEWS}")
    built = [r for r in table.rows if r.cell == CELL and r.built and r.kind in ("binding", "stretch")]
    unknown = [r.id for r in built if r.id not in BENCH_ROWS]
    if unknown:
        raise BenchError(f"rows {unknown} are built in {table.path} but have no bench here")
    on_view = [r for r in built if view in r.built_views]
    if asked is not None:
        if not asked:
            raise BenchError("no rows asked for")
        by_id = {r.id: r for r in built}
        for a in asked:
            if a not in by_id:
                raise BenchError(f"row {a!r} is not a built band-pass bench row; rows: {sorted(by_id)}")
            if view not in by_id[a].built_views:
                raise BenchError(f"row {a!r} is not measured on the {view} view (views {by_id[a].built_views})")
        on_view = [by_id[a] for a in dict.fromkeys(asked)]
    if not on_view:
        raise BenchError(f"no built row of cell {CELL} is measured on the {view} view in {table.path}: "
                         "nothing to run")
    for r in on_view:
        if not r.grid():
            raise BenchError(f"row {r.id}: no condition grid in {table.path}")
        if r.items:
            raise BenchError(f"row {r.id}: items {list(r.items)}: the bench writes one figure per point")
        if r.id == MC:
            if not r.mismatch:
                raise BenchError(f"row {r.id}: a Monte Carlo row needs mismatch = true")
            if any(p not in table.corners.mismatch_sections for p in r.process):
                raise BenchError(f"row {r.id}: a process corner has no mismatch section")
            if r.sample_max is not None or not r.sample_rows or not set(r.sample_rows) <= set(MC_NAMED):
                raise BenchError(f"row {r.id}: the bench writes per sample the figures of {list(MC_NAMED)}; "
                                 f"the table judges its samples by {list(r.sample_rows) or 'sample_max'}")
        elif r.mismatch or r.is_count:
            raise BenchError(f"row {r.id}: the bench runs it with nominal devices; the table gives it mismatch")
    return Plan(view, tuple(on_view), dict(table.corners.mismatch_sections), tuple(table.corners.ci),
                table.clock.f_clock, short)


# ------------------------------------------------------------------ signals and timing
def tone_freqs(f_clock: float) -> tuple[float, ...]:
    """The tones run's frequencies: TONE_BINS of the TONE_RECORD-period record."""
    return tuple(k * f_clock / TONE_RECORD for k in TONE_BINS)


def signal(freqs_amps: Sequence[tuple[float, float]]) -> str:
    """The differential input as a B-source expression of `time`: sum of a sin(2 pi f t)."""
    if not freqs_amps:
        raise BenchError("no tone to drive")
    return " + ".join(f"{num(a)} * sin({2 * math.pi * f:.10g} * time)" for f, a in freqs_amps)


@dataclass(frozen=True)
class Timing:
    """Where a record's samples and its currents' windows lie, for a run of `record` periods
    after SETTLE_PERIODS."""

    clock: Clock
    record: int
    out_phase: str = AZ  # the window whose end each output sample is taken at (stage 2's integrate)

    @property
    def periods(self) -> int:
        return SETTLE_PERIODS + self.record

    @property
    def stop(self) -> float:
        return self.clock.schedule(self.periods).stop

    def out_time(self, k: int) -> float:
        """Sample k's time: the end of the az window (stage 2 integrating) of period SETTLE + k
        (of the out_phase window)."""
        return self.clock.schedule(self.periods)[SETTLE_PERIODS + k].window(self.out_phase).end

    def stage1_time(self, k: int) -> float:
        return self.clock.schedule(self.periods)[SETTLE_PERIODS + k].int.end

    def times(self) -> np.ndarray:
        s = self.clock.schedule(self.periods)
        return np.array([s[SETTLE_PERIODS + k].window(self.out_phase).end for k in range(self.record)])


def _s(t: float) -> str:
    return f"{t:.10g}"


def bench_text(d: Dut, copy: str, v: BandpassVariant, vdd: float, sig: str) -> str:
    c = v.clock()
    s = c.schedule(1)
    return fill(template("bandpass_bench.sp"), {
        "VDD": num(vdd), "VCM": num(v.vcm), "IBIAS": num(v.ota.ibias),
        "AZ_DELAY": _s(s[0].az.start), "INT_DELAY": _s(s[0].int.start), "EDGE": _s(c.edge),
        "HIGH": _s(c.window - c.edge), "PERIOD": _s(c.period), "SIGNAL": sig, "MEAS": copy, "DUT": d.line})


def tones_deck(d: Dut, copy: str, v: BandpassVariant, section: str, temp: float, vdd: float,
               sig: str, record: int, seeds: Sequence[int] | None, tag: str, out_phase: str = AZ
               ) -> tuple[str, Timing]:
    """The deck of a tones or THD run; the output sampled at the end of each out_phase window
    (az: stage 2's integrate window; the other only for a model whose stage 2 integrates in int)."""
    t = Timing(v.clock(), record, out_phase)
    last = t.clock.schedule(t.periods)[t.periods - 1]
    deck = fill(template("bandpass_tones.sp"), {
        "LIBRARY": pdk.library_section(section, v.kit), "NETLIST": str(d.netlist),
        "BENCH": bench_text(d, copy, v, vdd, sig), "TEMP": num(temp),
        "SEEDS": " ".join(str(s) for s in seeds) if seeds else "0",
        "MC": "setseed $seed\n  mc_source" if seeds else "* nominal devices",
        "TSTEP": _s(TSTEP), "TSTOP": _s(t.stop), "TMAX": _s(TMAX), "N": str(record),
        "T_OUT": _s(t.out_time(0)), "T_ONE": _s(t.stage1_time(0)), "PERIOD_S": _s(t.clock.period),
        "PER_FROM": _s(last.start), "PER_TO": _s(last.end),
        "AZ_FROM": _s(last.az.start), "AZ_TO": _s(last.az.end),
        "INT_FROM": _s(last.int.start), "INT_TO": _s(last.int.end), "TAG": tag})
    return deck, t


# ------------------------------------------------------------------ reading a run
SUM_KEYS: Final = ("iper", "i1az", "i1int", "i2az", "i2int", "steps", "tend")


@dataclass(frozen=True)
class Record:
    """One condition's (or sample's) run: the output and stage-1 samples and the currents."""

    vd: tuple[float, ...]
    v1: tuple[float, ...]
    iper: float
    i1az: float
    i1int: float
    i2az: float
    i2int: float


def _split(output: str, tags: Sequence[str]) -> dict[str, str]:
    """The output's tagged lines of each tag, each set closed by the end line, as separate
    outputs for parse.records; a tagged line of another tag is an error."""
    parse.check_clean(output)
    by: dict[str, list[str]] = {t: [] for t in tags}
    ends = 0
    for i, words in parse.tagged_lines(output):
        if words == ["end"]:
            ends += 1
        elif words and words[0] in by:
            by[words[0]].append(" ".join([parse.TAG] + words))
        else:
            raise parse.ParseError(f"line {i}: unexpected tagged line {' '.join([parse.TAG] + words)!r}")
    if ends != 1:
        raise parse.ParseError(f"the end line '{parse.TAG} end' appears {ends} times; expected once "
                               "(the run stopped early or printed twice)")
    return {t: "\n".join(by[t] + [f"{parse.TAG} end"]) for t in tags}


def check_transient(steps: float, tend: float, tstop: float, where: str) -> None:
    if not (steps >= 1 and float(steps).is_integer()):
        raise BenchError(f"{where}: {steps:g} time points is not a count of 1 or more (a garbled record)")
    if not abs(tend - tstop) <= END_TOLERANCE * tstop:
        raise BenchError(f"{where}: the transient stopped at {tend:.6g} s, not at {tstop:.6g} s")
    if not steps <= STEP_BUDGET * tstop / TMAX:
        raise BenchError(f"{where}: {steps:g} time points, more than {STEP_BUDGET:g} x stop/max-step "
                         f"({STEP_BUDGET * tstop / TMAX:.0f}): a time-out counted in steps")


def read_run(output: str, tag: str, seeds: Sequence[int] | None, record: int, tstop: float
             ) -> dict[int, Record]:
    """The records of a run by seed (0 for nominal devices), every sample and sum present."""
    seeds_ = list(seeds) if seeds else [0]
    parts = _split(output, (tag, f"{tag}_sum"))
    samples = parse.records(parts[tag], tag, ("seed", "k"), [(str(s), str(k)) for s in seeds_ for k in range(record)],
                            ("vd", "v1"))
    sums = parse.records(parts[f"{tag}_sum"], f"{tag}_sum", ("seed",), [(str(s),) for s in seeds_], SUM_KEYS)
    out: dict[int, Record] = {}
    for s in seeds_:
        r = sums[(str(s),)]
        where = f"run {tag}" + ("" if not seeds else f" seed {s}")
        check_transient(r["steps"], r["tend"], tstop, where)
        # ngspice's source current flows into its + node and through it: the supply VVDD (+ at
        # vdd, - at ground) reads negative when VDD delivers current; each OTA's 0 V source
        # (+ at VDD, - at the OTA's pin) reads positive
        if not r["iper"] < 0:
            raise BenchError(f"{where}: iper = {r['iper']:.6g} A does not flow from VDD")
        for key in ("i1az", "i1int", "i2az", "i2int"):
            if not r[key] > 0:
                raise BenchError(f"{where}: {key} = {r[key]:.6g} A does not flow from VDD into the OTA")
        out[s] = Record(tuple(samples[(str(s), str(k))]["vd"] for k in range(record)),
                        tuple(samples[(str(s), str(k))]["v1"] for k in range(record)),
                        -r["iper"], r["i1az"], r["i1int"], r["i2az"], r["i2int"])
    return out


# ------------------------------------------------------------------ figures
@dataclass(frozen=True)
class Response:
    """The fitted response of one tones run: per-tone gains and the resonance."""

    freqs: tuple[float, ...]
    gains: tuple[complex, ...]
    resonance: tones.Resonance


def response(rec: Record, timing: Timing, freqs: Sequence[float], amp: float) -> Response:
    """Each tone's complex gain from the record's samples, then the resonance (f0, Q)."""
    t = timing.times()
    y = np.array(rec.vd)
    try:
        g = tones.fit_tones(y, t, list(freqs), n=timing.record)
        h = tones.tone_gains(g, {f: amp for f in freqs})
        hs = [h[f] for f in freqs]
        res = tones.fit_resonance(np.array(freqs), np.array(hs), timing.clock.f_clock)
    except tones.FitError as e:
        raise BenchError(f"tone fit: {e}") from e
    return Response(tuple(freqs), tuple(hs), res)


def supply_current(rec: Record) -> float:
    return rec.iper


def az_current_ratio(rec: Record) -> float:
    """Both OTAs' az-window currents over their int-window currents (each in its own windows)."""
    den = rec.i1int + rec.i2int
    if not den > 0:
        raise BenchError(f"int-phase currents {rec.i1int:.6g} + {rec.i2int:.6g} A: no ratio")
    return (rec.i1az + rec.i2az) / den


def thd_tone(res: tones.Resonance, f_clock: float) -> tuple[float, float]:
    """The THD run's tone (Hz) and its differential input amplitude (V): the resolved bin
    nearest the fitted f0 (the lower of two for an f0 within tones.TIE_REL of their midpoint:
    tones.choose_thd_tone), driven for THD_AIM x 0.8 Vpp at the output by the fitted response."""
    try:
        f, _ = tones.choose_thd_tone(res.f0, f_clock, THD_RECORD, HARMONICS)
    except tones.FitError as e:
        raise BenchError(f"THD tone: {e}") from e
    gain = float(res.magnitude(np.array([f]))[0])
    if not gain > 0 or not math.isfinite(gain):
        raise BenchError(f"THD tone {f:.6g} Hz: the fitted gain {gain!r} cannot set the level")
    return f, THD_AIM * THD_OUTPUT_PP / 2 / gain


@dataclass(frozen=True)
class ThdFigure:
    """THD by the fit (db) and by the FFT (fft_db) of one record, at the output it reached;
    below_level: the output stayed below 0.8 Vpp and db is a lower bound of the THD there."""

    db: float
    output_pp: float
    fft_db: float
    below_level: bool = False


def thd_figure(rec: Record, timing: Timing, f: float, max_db: float | None = None) -> ThdFigure:
    """THD of the record (fit method) at 0.8 Vpp differential output: the output must reach
    0.8 Vpp (to THD_LEVEL above). An output that stays below 0.8 Vpp (a compressed stage) gives a
    figure only when its THD is already above `max_db` (the row's limit, read from the table):
    THD grows with the level, so the figure at 0.8 Vpp could only be worse and the row fails.
    Below 0.8 Vpp with a THD within the limit, or with no limit given, decides nothing: an
    error. An output above the band is an error too (the aim overshot)."""
    y = np.array(rec.vd)
    try:
        fit = tones.thd_fit(y, timing.times(), f, timing.clock.f_clock, n=timing.record, harmonics=HARMONICS)
        fft = tones.thd_fft(y, f, timing.clock.f_clock, n=timing.record, harmonics=HARMONICS)
    except tones.FitError as e:
        raise BenchError(f"THD fit: {e}") from e
    pp = 2 * fit.amplitudes[0]
    if THD_OUTPUT_PP <= pp <= THD_OUTPUT_PP * (1 + THD_LEVEL):
        return ThdFigure(fit.db, pp, fft.db)
    if pp < THD_OUTPUT_PP and max_db is not None and fit.db > max_db:
        return ThdFigure(fit.db, pp, fft.db, below_level=True)
    raise BenchError(f"THD run: the output reached {pp:.4g} Vpp, not {THD_OUTPUT_PP:g} Vpp "
                     f"(to {THD_OUTPUT_PP * (1 + THD_LEVEL):.4g} Vpp), with THD {fit.db:.2f} dB"
                     + ("" if max_db is None or pp > THD_OUTPUT_PP else f" within the row's {max_db:g} dB: "
                        "the figure at 0.8 Vpp is not known"))


# ------------------------------------------------------------------ jobs
@dataclass(frozen=True)
class Key:
    run: str
    section: str
    temp: float
    vdd: float
    seed: int | None = None


@dataclass(frozen=True)
class Found:
    """What one run gives: its records by key and the timing they were taken with."""

    records: Mapping[Key, Record]
    timing: Timing
    tone: tuple[float, float] | None = None  # the THD run's (f, input amplitude)


Measure = Job[Found]


@dataclass(frozen=True)
class RunSpec:
    job: Measure
    what: str
    simulated: float


def _tag(*parts: str) -> str:
    return "_".join(parts).replace("-", "m").replace(".", "p")


def tones_job(d: Dut, copy: str, v: BandpassVariant, section: str, temp: float, vdd: float,
              f_clock: float, seeds: Sequence[int] | None = None) -> RunSpec:
    freqs = tone_freqs(f_clock)
    sig = signal([(f, TONE_AMPLITUDE) for f in freqs])
    deck, timing = tones_deck(d, copy, v, section, temp, vdd, sig, TONE_RECORD, seeds, "tones")

    def read(output: str) -> Found:
        recs = read_run(output, "tones", seeds, TONE_RECORD, timing.stop)
        return Found({Key(TONES_RUN, section, temp, vdd, s if seeds else None): r for s, r in recs.items()}, timing)
    who = f"{section} {num(temp)} C {num(vdd)} V" + (f" seeds {seeds[0]}..{seeds[-1]}" if seeds else "")
    name = _tag("tones", section, f"{num(temp)}C", f"{num(vdd)}V", *([f"seeds{seeds[0]}to{seeds[-1]}"] if seeds else []))
    return RunSpec(Job(name, deck, read), f"tones {who}", timing.stop * (len(seeds) if seeds else 1))


def thd_job(d: Dut, copy: str, v: BandpassVariant, section: str, temp: float, vdd: float,
            f: float, amp: float) -> RunSpec:
    sig = signal([(f, amp)])
    deck, timing = tones_deck(d, copy, v, section, temp, vdd, sig, THD_RECORD, None, "thd")

    def read(output: str) -> Found:
        recs = read_run(output, "thd", None, THD_RECORD, timing.stop)
        return Found({Key(THD_RUN, section, temp, vdd): recs[0]}, timing, (f, amp))
    name = _tag("thd", section, f"{num(temp)}C", f"{num(vdd)}V")
    return RunSpec(Job(name, deck, read), f"THD {section} {num(temp)} C {num(vdd)} V at {f / 1e6:.4g} MHz",
                   timing.stop)


def first_pass(d: Dut, copy: str, v: BandpassVariant, plan: Plan) -> list[RunSpec]:
    """The tones runs (nominal conditions of every nominal row, and the Monte Carlo samples),
    longest first."""
    out: list[RunSpec] = []
    for section, points in sorted(plan.nominal_points(NOMINAL_ROWS).items()):
        for t, vdd in sorted(points):
            out.append(tones_job(d, copy, v, section, t, vdd, plan.f_clock))
    row = plan.row(MC)
    if row is not None:
        seeds = mc_seeds(plan.samples(row))
        for p, t, vdd in row.grid():
            for s in seeds:
                out.append(tones_job(d, copy, v, plan.sections[p], float(t), float(vdd), plan.f_clock, [s]))
    out.sort(key=lambda s: -s.simulated)
    return out


def second_pass(d: Dut, copy: str, v: BandpassVariant, plan: Plan, first: Mapping[Key, Response]) -> list[RunSpec]:
    """The THD runs, each at its condition's fitted f0 (from the first pass)."""
    row = plan.row(THD)
    if row is None:
        return []
    out: list[RunSpec] = []
    for c in row.process:
        for t, vdd in plan.points(row, c):
            k = Key(TONES_RUN, c, t, vdd)
            if k not in first:
                raise BenchError(f"no tones run for {c} {num(t)} C {num(vdd)} V: the THD tone needs its f0")
            f, amp = thd_tone(first[k].resonance, plan.f_clock)
            out.append(thd_job(d, copy, v, c, t, vdd, f, amp))
    return out


# ------------------------------------------------------------------ figures of the plan
def merge(found: Sequence[Found]) -> dict[Key, tuple[Record, Found]]:
    out: dict[Key, tuple[Record, Found]] = {}
    for f in found:
        for k, r in f.records.items():
            if k in out:
                raise BenchError(f"record {k} found twice")
            out[k] = (r, f)
    return out


def responses(recs: Mapping[Key, tuple[Record, Found]]) -> dict[Key, Response]:
    """The fitted response of every tones record."""
    out: dict[Key, Response] = {}
    for k, (r, f) in recs.items():
        if k.run != TONES_RUN:
            continue
        where = f"{k.section} {num(k.temp)} C {num(k.vdd)} V" + ("" if k.seed is None else f" seed {k.seed}")
        try:
            out[k] = response(r, f.timing, tone_freqs(f.timing.clock.f_clock), TONE_AMPLITUDE)
        except BenchError as e:
            raise BenchError(f"{where}: {e}") from e
    return out


def measurements(plan: Plan, recs: Mapping[Key, tuple[Record, Found]], resp: Mapping[Key, Response]
                 ) -> list[Measurement]:
    """Every figure of the plan's rows from the runs' records and fitted responses."""
    out: list[Measurement] = []
    for rid in NOMINAL_ROWS:
        row = plan.row(rid)
        if row is None:
            continue
        for c in row.process:
            for t, v in plan.points(row, c):
                run = THD_RUN if rid == THD else TONES_RUN
                k = Key(run, c, t, v)
                if k not in recs:
                    raise BenchError(f"no {run} record for {c} {num(t)} C {num(v)} V")
                rec, found = recs[k]
                if rid == F0:
                    out.append(Measurement(rid, c, t, v, resp[k].resonance.f0))
                elif rid == Q:
                    out.append(Measurement(rid, c, t, v, resp[k].resonance.q))
                elif rid == IDD:
                    out.append(Measurement(rid, c, t, v, supply_current(rec)))
                elif rid == RATIO:
                    out.append(Measurement(rid, c, t, v, az_current_ratio(rec)))
                else:
                    assert found.tone is not None
                    fig = thd_figure(rec, found.timing, found.tone[0], row.max_db)
                    below = (f" (below {THD_OUTPUT_PP:g} Vpp: a lower bound of the THD there)"
                             if fig.below_level else "")
                    out.append(Measurement(rid, c, t, v, fig.db,
                                           note=f"{found.tone[0] / 1e6:.4g} MHz, {fig.output_pp:.4g} Vpp{below}; "
                                                f"FFT {fig.fft_db:.2f} dB"))
    row = plan.row(MC)
    if row is not None:
        seeds = mc_seeds(plan.samples(row))
        for p, t, v in row.grid():
            sec = plan.sections[p]
            for i, s in enumerate(seeds):
                k = Key(TONES_RUN, sec, float(t), float(v), s)
                if k not in resp:
                    raise BenchError(f"no tones record for {sec} {num(t)} C {num(v)} V seed {s}")
                res = resp[k].resonance
                out.append(Measurement(MC, sec, float(t), float(v), res.f0, sample=i, note=F0))
                out.append(Measurement(MC, sec, float(t), float(v), res.q, sample=i, note=Q))
    return out


def summary(ms: Sequence[Measurement], ids: Sequence[str]) -> list[str]:
    """One line per row: its figures' range (and count of samples)."""
    lines = []
    for rid in ids:
        xs = [m for m in ms if m.row == rid]
        if not xs:
            lines.append(f"  {rid}: no figures")
            continue
        if rid == MC:
            for note in MC_NAMED:
                vs = [m.value for m in xs if m.note == note]
                lines.append(f"  {rid} ({note}): {len(vs)} samples, {min(vs):.5g} .. {max(vs):.5g}")
        else:
            vs = [m.value for m in xs]
            lines.append(f"  {rid}: {len(vs)} points, {min(vs):.5g} .. {max(vs):.5g}")
    return lines


Progress = Callable[[str], None]
