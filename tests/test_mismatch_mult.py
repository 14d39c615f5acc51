"""The kit's mismatch multiplier on the generators' own instance lines, checked against the
mismatch it stands for.

The kit's models (combined library, continuous/models_fet.spice and models_capacitors.spice)
divide each instance's mismatch term by sqrt(mult): the FETs' delvto by sqrt(l*w*mult), the
MIM's carea term by sqrt(wc*lc*mult). `m=N` alone makes N copies of ONE draw. The generators
write `m=N mult=N` (cuquad.pdk.multiplied). For each device kind the cells use, this test takes
one multi-unit instance line out of the netlist a generator returns and re-nets it into a bench:

  nfet_01v8_lvt  XM7K of ota_netlist(OtaVariant())            W=1 L=0.35 m=88: drain current
                 at VGS 0.5 V, VDS 0.6 V, source and body at 0 V
  pfet_01v8_lvt  XM0 of ota_netlist(OtaVariant())             W=2 L=1 m=22: drain current
                 at VSG 0.6 V, VSD 0.6 V, source and body at VDD = 1.2 V
  cap_mim_m3_1   XCI2P of bandpass_netlist(BandpassVariant()) W=L=3.385 m=86: capacitance,
                 imag(I) / (2 pi f) of a 1 V AC source at 1 MHz

Beside it in the same deck, at the same bias: N instances of one unit each (the line's W and L,
`m=1`, written here, not by the generator), in parallel, each its own draw; and the generator's
line with its `mult=` taken out (`m=N` alone, one draw: the kit's figure for the multiplier
dropped). One ngspice run per device kind, section tt_mm, the seeds SEEDS (`setseed k`,
`mc_source`, then the analysis, in a `foreach` loop); the runs go through
cuquad.benches.runner (its .spiceinit: one thread, the kit's compatibility mode).

Judged per device kind, on sigma / mean over the seeds (statistics.stdev / statistics.mean):
  - every seed gives all three figures, finite (a run that fails, does not parse or is short
    fails the test);
  - each sigma is finite and greater than zero;
  - sigma(generator line) / sigma(N instances) lies in BAND = [0.75, 1.33];
  - sigma(m alone) / sigma(N instances) is above 2: at these seeds the comparison tells a
    dropped multiplier apart (expected sqrt(N): 9.4, 4.7, 9.3).

The band's arithmetic. With n = 150 seeds, the relative standard error of one sigma estimate is
about 1/sqrt(2(n-1)) = 1/sqrt(298) = 5.8 %; the ratio of two independent estimates has about
sqrt(2) * 5.8 % = 8.2 % (0.082 in ln). ln(1.33) = +0.285 and ln(0.75) = -0.288 are each about
3.5 standard errors from a true ratio of 1 (a two-sided chance near 5e-4 per device kind of
leaving the band by chance); a factor of 2 in sigma, ln 2 = 0.693, is 8.4 standard errors away,
so a ratio of 2 or 0.5 is outside the band. The seeds are fixed: the figures below repeat.

Figures of the run of 2026-12-18 01:55 UTC (`OMP_NUM_THREADS=1 .venv/bin/python -m pytest -q -s
-p no:cacheprovider tests/test_mismatch_mult.py`, ngspice 45, 150 seeds, each figure echoed to
six significant digits; sigma / mean):
                 generator line   N instances   m alone   ratios gen/N, alone/N   mean
  nfet XM7K m=88    2.369 %          2.112 %      17.95 %    1.122, 8.50            26.66 uA
  pfet XM0 m=22     1.467 %          1.346 %       6.162 %   1.090, 4.58            36.53 uA
  mim XCI2P m=86    0.0164 %         0.01455 %     0.127 %   1.127, 8.73            2.149 pF
  (the three runs took 14.8, 7.2 and 6.0 s on two workers; the file 18 s wall). A scratch
  run of the same decks on seeds 2001..2400, outside this test, gave ratios gen/N of 0.995,
  1.084 and 0.994 and alone/N of 9.0, 4.97 and 9.16.
"""

from __future__ import annotations

import math
import statistics
from dataclasses import dataclass
from pathlib import Path
from typing import Final

import pytest

from cuquad import pdk
from cuquad.benches import parse
from cuquad.benches.runner import Job, Outcome, run_jobs
from cuquad.cells.bandpass import bandpass_netlist
from cuquad.cells.ota import ota_netlist
from cuquad.variant import BandpassVariant, OtaVariant

# runs ngspice on the kit's library; under pytest-xdist its tests share one worker, so the
# module's runs are made once
pytestmark = [pytest.mark.flow, pytest.mark.xdist_group("mismatch_mult")]

SEEDS: Final = tuple(range(1, 151))
BAND: Final = (0.75, 1.33)
DROPPED_MIN: Final = 2.0  # sigma(m alone) / sigma(N instances) above this
SECTION: Final = "tt_mm"
WORKERS: Final = 2  # CI's cores
VDD: Final = 1.2
FREQ: Final = 1e6
# the three figures of each seed: the generator's line, N one-unit instances, the line with m alone
KEYS: Final = ("gen", "units", "single")
TAG: Final = "mm"  # the tag of each seed's record (parse.records)


@dataclass(frozen=True)
class Case:
    kind: str
    model: str
    cell: str  # the generator whose netlist holds the instance
    instance: str


CASES: Final = (
    Case("nfet", pdk.NFET_LVT, "ota", "XM7K"),
    Case("pfet", pdk.PFET_LVT, "ota", "XM0"),
    Case("mim", pdk.CAP_MIM, "bandpass", "XCI2P"),
)


@dataclass(frozen=True)
class Line:
    """An instance line split into name, nets, model and its parameters (verbatim)."""

    name: str
    nets: tuple[str, ...]
    model: str
    params: tuple[str, ...]

    @staticmethod
    def of(text: str) -> "Line":
        tok = text.split()
        models = [i for i, t in enumerate(tok) if t.startswith("sky130_fd_pr__")]
        assert len(models) == 1, f"no single kit model in {text!r}"
        i = models[0]
        return Line(tok[0], tuple(tok[1:i]), tok[i], tuple(tok[i + 1:]))

    def param(self, key: str) -> str | None:
        vals = [t.partition("=")[2] for t in self.params if t.partition("=")[0].lower() == key]
        assert len(vals) <= 1, f"{self.name}: {key} given twice"
        return vals[0] if vals else None

    def count(self) -> int:
        m = self.param("m")
        return 1 if m is None else int(m)

    def write(self, name: str, nets: tuple[str, ...], params: tuple[str, ...] | None = None) -> str:
        assert len(nets) == len(self.nets), (self.name, nets)
        return " ".join((name, *nets, self.model, *(self.params if params is None else params)))


def generator_line(case: Case) -> Line:
    """The instance's line as the generator writes it, out of the netlist it returns."""
    text = ota_netlist(OtaVariant()) if case.cell == "ota" else bandpass_netlist(BandpassVariant())
    found = [ln.strip() for ln in text.splitlines() if ln.strip().split(" ", 1)[0] == case.instance]
    assert len(found) == 1, f"{case.cell}: {len(found)} lines of {case.instance}"
    return Line.of(found[0])


def deck(case: Case, line: Line) -> str:
    """One run: the generator's line, N one-unit instances and the line with m alone, each
    measured through its own 0 V (or bias) source, per seed."""
    n = line.count()
    assert line.model == case.model, (line.model, case.model)
    assert n > 1, f"{line.name}: m={n} is not a multi-unit instance"
    w, l = line.param("w"), line.param("l")
    assert w is not None and l is not None, f"{line.name}: no W or L"
    unit = (f"W={w}", f"L={l}", "m=1")
    single = tuple(t for t in line.params if t.partition("=")[0].lower() != "mult")
    out = [f"* mismatch of {line.name} ({case.cell}) as generated, against {n} one-unit instances",
           pdk.library_section(SECTION)]

    def nets(tag: str) -> tuple[str, ...]:
        if case.kind == "nfet":  # d g s b
            return (f"d{tag}", "g", "0", "0")
        if case.kind == "pfet":
            return (f"d{tag}", "g", "vdd", "vdd")
        return ("top", f"b{tag}")  # c0 c1

    out.append(line.write("XGEN", nets("gen")))
    out += [line.write(f"XU{k}", nets("units"), unit) for k in range(1, n + 1)]
    out.append(line.write("XONE", nets("single"), single))
    if case.kind == "nfet":
        out += ["VG g 0 0.5"] + [f"V{t} d{t} 0 0.6" for t in KEYS]
        analysis, value = "op", "abs(i(v{t}))"
    elif case.kind == "pfet":
        out += [f"VDD vdd 0 {VDD}", f"VG g 0 {VDD - 0.6:.3g}"] + [f"V{t} d{t} 0 {VDD - 0.6:.3g}" for t in KEYS]
        analysis, value = "op", "abs(i(v{t}))"
    else:
        out += ["VT top 0 DC 0 AC 1"] + [f"V{t} b{t} 0 0" for t in KEYS]
        analysis, value = f"ac lin 1 {FREQ:g} {FREQ:g}", "imag(i(v{t})) / (2 * pi * frequency)"
    out += [".control", f"foreach seed {' '.join(str(s) for s in SEEDS)}",
            "  setseed $seed", "  mc_source", f"  {analysis}"]
    out += [f"  let {t} = real({value.format(t=t)})" for t in KEYS]
    out += [f'  echo "CUQ {TAG} seed=$seed {" ".join(f"{t}=$&{t}" for t in KEYS)}"', "  destroy all", "end",
            'echo "CUQ end"', "quit", ".endc", ".end", ""]
    return "\n".join(out)


def read(out: str) -> dict[int, dict[str, float]]:
    """The three figures of every seed, by the project's strict reader (cuquad.benches.parse):
    a missing, repeated or extra seed, a missing end line, an ngspice error or a figure that is not
    a finite number raises ParseError (the runner then marks the run failed)."""
    recs = parse.records(out, TAG, ("seed",), [(str(s),) for s in SEEDS], KEYS)
    return {s: recs[(str(s),)] for s in SEEDS}


@dataclass(frozen=True)
class Spread:
    case: Case
    line: str
    n: int
    mean: dict[str, float]
    rel: dict[str, float]  # sigma / mean

    def text(self) -> str:
        r = self.rel
        return (f"{self.case.kind:<5} {self.case.instance} ({self.case.cell}, m={self.n}): "
                f"generator line {r['gen'] * 100:.4g} %, {self.n} instances {r['units'] * 100:.4g} %, "
                f"m alone {r['single'] * 100:.4g} %; ratios {r['gen'] / r['units']:.3f} and "
                f"{r['single'] / r['units']:.2f}; mean {self.mean['gen']:.4g}")


@pytest.fixture(scope="module")
def spreads(tmp_path_factory: pytest.TempPathFactory) -> dict[str, Spread]:
    lines = {c.kind: generator_line(c) for c in CASES}
    jobs = [Job(c.kind, deck(c, lines[c.kind]), read) for c in CASES]
    outs: list[Outcome[dict[int, dict[str, float]]]] = run_jobs(
        jobs, tmp_path_factory.mktemp("mismatch_mult"), WORKERS)
    failed = [f"{o.name}: {o.error}" for o in outs if not o.ok or o.value is None]
    assert not failed, failed
    res: dict[str, Spread] = {}
    for c, o in zip(CASES, outs):
        assert o.value is not None
        series = {k: [o.value[s][k] for s in SEEDS] for k in KEYS}
        mean = {k: statistics.mean(v) for k, v in series.items()}
        rel = {k: statistics.stdev(v) / abs(mean[k]) for k, v in series.items()}
        res[c.kind] = Spread(c, lines[c.kind].write(lines[c.kind].name, lines[c.kind].nets),
                             lines[c.kind].count(), mean, rel)
        print(f"\n{res[c.kind].text()} [{o.seconds:.1f} s]\n  {res[c.kind].line}")
    return res


@pytest.mark.parametrize("case", CASES, ids=[c.kind for c in CASES])
def test_generated_instance_spreads_as_n_units(spreads: dict[str, Spread], case: Case) -> None:
    sp = spreads[case.kind]
    for k in KEYS:
        assert math.isfinite(sp.rel[k]) and sp.rel[k] > 0, (k, sp.rel[k])
        assert math.isfinite(sp.mean[k]) and sp.mean[k] != 0, (k, sp.mean[k])
    ratio = sp.rel["gen"] / sp.rel["units"]
    assert BAND[0] <= ratio <= BAND[1], (
        f"{sp.text()}: sigma of the generator's line ({sp.line}) over that of {sp.n} one-unit "
        f"instances is {ratio:.3f}, outside {BAND}")
    dropped = sp.rel["single"] / sp.rel["units"]
    assert dropped > DROPPED_MIN, (
        f"{sp.text()}: the line with m alone spreads only {dropped:.2f} times the {sp.n} instances; "
        f"at these seeds the comparison does not tell a dropped multiplier apart")
