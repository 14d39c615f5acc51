"""The ideal-element model of the band-pass biquad: a verification bench, never a signed-off
block.

`ideal_netlist` writes the subcircuit `bandpass_ideal` with the biquad's ports
(cuquad.cells.bandpass.PORTS) from the same BandpassVariant and the same connection tables
(cuquad.cells.bandpass.CAPS, SWITCHES, STAGE1_OTA, STAGE2_OTA) as the transistor-level netlist,
with every element ideal:

  capacitors  ideal C of the drawn values (BandpassVariant.drawn: whole units times the kit's
              nominal unit), top plate first as in CAPS
  switches    ngspice S elements of model SWITCH_MODEL: on (RON) while the gate is above VDD/2
              of the variant (VT = vdd/2, a small hysteresis VH), off (ROFF) otherwise
  OTA         subcircuit `ota_ideal` with the OTA's own port list (cuquad.cells.ota.PORTS), so
              the bench's measurement copy (cuquad.benches.bandpass.meas_copy) finds its VDD pin:
              OUTP - VCM = +GAIN/2 (INP - INN) and OUTN - VCM = -GAIN/2 (INP - INN) (two VCVS,
              the differential gain GAIN, INP to OUTP non-inverting as the OTA's), each through
              ROUT; each output forced to VCM by an ideal switch while the OTA's AZ pin is high
              (its reset). Its IBIAS pin is tied to its VDD pin by a 0 V source, so the bench's bias
              current flows from VDD through the OTA: the only current it draws (the bench
              requires each OTA's supply current to flow from VDD; the ideal model's supply
              figures mean nothing else). INT and INTB are not used.

No `.ic` line: ngspice 45 segfaulted on a deck with `.ic` on nodes driven by VCVS outputs
through resistors (a scratch deck, 2026-12-17). The operating point at t = 0 (every switch off)
holds: each node has a DC path through ROFF or an OTA, and the first auto-zero resets them.

The model runs through the transistor-level biquad's bench unchanged (benches/bandpass_bench.sp
and benches/bandpass_tones.sp, filled by cuquad.benches.bandpass.tones_deck; the kit's library
is loaded and unused) and is read and fitted by the same code (read_run, response). The
plants of the cross-checks change one thing each: a capacitor (`caps`, scaling a field of the
variant) or stage 2's phases (`stage2_swapped`: its switches and its OTA's AZ pin on the other
clock, so it integrates in `int` with stage 1; its output is then valid at the end of the int
window and the bench samples it there).
"""

from __future__ import annotations

import dataclasses
import math
from dataclasses import dataclass
from pathlib import Path
from typing import Any, Final, Mapping, Sequence

import numpy as np

from cuquad import plot
from cuquad.benches import bandpass as bp
from cuquad.benches.decks import num
from cuquad.benches.runner import DEFAULT_TIMEOUT, Job, run_jobs
from cuquad.cells import ota
from cuquad.cells.bandpass import CAPS, PORTS, STAGE1_OTA, STAGE2_OTA, SWITCHES
from cuquad.clock import AZ, INT
from cuquad.plot import Pixels
from cuquad.variant import BANDPASS_CAPS, BandpassVariant

NAME: Final = "bandpass_ideal"
OTA_NAME: Final = "ota_ideal"
SWITCH_MODEL: Final = "cuquad_sw_ideal"
GAIN: Final = 1e5  # the ideal OTA's differential gain
ROUT: Final = 300.0  # ohm, each ideal OTA output's series resistance
RON: Final = 10.0  # ohm, a closed switch (10 ohm x 4 pF = 40 ps, against 78 ns windows)
RON_RESET: Final = 1.0  # ohm, the OTA's output reset (well below ROUT, so it holds VCM)
ROFF: Final = 1e12  # ohm, an open switch
HYSTERESIS: Final = 0.01  # V, the switches' VH around VDD/2


class IdealError(ValueError):
    """The ideal model cannot be made or run, or a run gives no figure."""


def _v(x: float) -> str:
    return f"{x:.9g}"


OTHER_CLOCK: Final[Mapping[str, str]] = {"AZ": "INT", "INT": "AZ", "AZB": "INTB", "INTB": "AZB"}


def _swap(nets: Sequence[str]) -> tuple[str, ...]:
    """An OTA's connection with every clock pin on the other phase's clock."""
    return tuple(OTHER_CLOCK.get(n, n) for n in nets)


def ideal_ota(v: BandpassVariant) -> str:
    """The ideal OTA's subcircuit (ports cuquad.cells.ota.PORTS)."""
    return "\n".join([
        f".subckt {OTA_NAME} {' '.join(ota.PORTS)}",
        f"EP ep VCM INP INN {_v(GAIN / 2)}",
        f"EN en VCM INN INP {_v(GAIN / 2)}",
        f"RP ep OUTP {_v(ROUT)}",
        f"RN en OUTN {_v(ROUT)}",
        f"SRP OUTP VCM AZ VSS {SWITCH_MODEL}_reset",
        f"SRN OUTN VCM AZ VSS {SWITCH_MODEL}_reset",
        "VBIAS VDD IBIAS 0",
        f".ends {OTA_NAME}",
    ])


def ideal_netlist(v: BandpassVariant, stage2_swapped: bool = False) -> str:
    """The switch models, the ideal OTA and `bandpass_ideal` (ports PORTS) for variant v."""
    if len(STAGE1_OTA) != len(ota.PORTS) or len(STAGE2_OTA) != len(ota.PORTS):
        raise IdealError("the stages' OTA connections do not match the OTA's port list")
    vt = v.vdd / 2
    clocks = OTHER_CLOCK if stage2_swapped else {c: c for c in OTHER_CLOCK}
    # stage 2's switches: those on its OTA's input (x) nodes
    x2 = {STAGE2_OTA[ota.PORTS.index("INP")], STAGE2_OTA[ota.PORTS.index("INN")]}
    lines = [
        f"* {NAME}: the ideal-element model of the band-pass biquad {v.name!r} (a verification bench, "
        "not a signed-off block); generated by cuquad.benches.bandpass_ideal",
        "* capacitors as drawn: " + ", ".join(f"{n} {v.drawn(n) * 1e12:.6g} pF" for n in BANDPASS_CAPS)
        + (" ; stage 2 on the other clock (integrates in int)" if stage2_swapped else ""),
        f".model {SWITCH_MODEL} sw(vt={_v(vt)} vh={_v(HYSTERESIS)} ron={_v(RON)} roff={_v(ROFF)})",
        f".model {SWITCH_MODEL}_reset sw(vt={_v(vt)} vh={_v(HYSTERESIS)} ron={_v(RON_RESET)} roff={_v(ROFF)})",
        ideal_ota(v),
        f".subckt {NAME} {' '.join(PORTS)}",
        f"XO1 {' '.join(STAGE1_OTA)} {OTA_NAME}",
        f"XO2 {' '.join(_swap(STAGE2_OTA) if stage2_swapped else STAGE2_OTA)} {OTA_NAME}",
    ]
    for c in CAPS:
        if not c.name.startswith("XC"):
            raise IdealError(f"capacitor {c.name}: not an X...C instance name")
        lines.append(f"{c.name[1:]} {c.top} {c.bottom} {_v(v.drawn(c.value))}")
    for s in SWITCHES:
        if not s.name.startswith("XS"):
            raise IdealError(f"switch {s.name}: not an X...S instance name")
        gate = s.gate
        if s.a in x2 or s.b in x2:
            if gate not in clocks:
                raise IdealError(f"switch {s.name}: gate {gate} is not a phase clock")
            gate = clocks[gate]
        lines.append(f"{s.name[1:]} {s.a} {s.b} {gate} VSS {SWITCH_MODEL}")
    lines.append(f".ends {NAME}")
    return "\n".join(lines) + "\n"


def scaled(v: BandpassVariant, caps: Mapping[str, float]) -> BandpassVariant:
    """The variant with capacitors scaled (field name -> factor); each must still be whole units."""
    unknown = sorted(set(caps) - set(BANDPASS_CAPS))
    if unknown:
        raise IdealError(f"capacitors {unknown} are not the biquad's {BANDPASS_CAPS}")
    for n, k in caps.items():
        if not (math.isfinite(k) and k > 0):
            raise IdealError(f"{n}: scale {k!r} must be finite and above zero")
    fields: dict[str, Any] = {n: float(getattr(v, n)) * k for n, k in caps.items()}
    return dataclasses.replace(v, **fields)


# The plants' tones: bins 10..28 of the 120-period record (0.50 .. 1.40 MHz at 6 MHz), so that
# a plant whose f0 moved out of the bench's 0.8 .. 1.2 MHz is still bracketed and fitted.
WIDE_BINS: Final = tuple(range(10, 29))


@dataclass(frozen=True)
class Case:
    """One ideal-model run: a name (its folder), the variant, whether stage 2 is swapped, and
    the tones' bins of the TONE_RECORD-period record (None: the bench's, TONE_BINS)."""

    name: str
    variant: BandpassVariant
    stage2_swapped: bool = False
    bins: tuple[int, ...] | None = None

    def freqs(self) -> tuple[float, ...]:
        if self.bins is None:
            return bp.tone_freqs(self.variant.f_clock)
        return tuple(k * self.variant.f_clock / bp.TONE_RECORD for k in self.bins)

    @property
    def out_phase(self) -> str:
        return INT if self.stage2_swapped else AZ


def tones_job(case: Case, folder: Path, vdd: float | None = None, section: str = "tt",
              temp: float = 27.0) -> Job[bp.Response]:
    """The tones run of one case (its netlist written into `folder`), read and fitted by the
    transistor-level bench's code; the job's value is the fitted response."""
    v = case.variant
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{case.name}.spice"
    path.write_text(ideal_netlist(v, case.stage2_swapped))
    d, copy = bp.dut(path, v, name=NAME, ota=OTA_NAME)
    freqs = case.freqs()
    sig = bp.signal([(f, bp.TONE_AMPLITUDE) for f in freqs])
    deck, timing = bp.tones_deck(d, copy, v, section, temp, v.vdd if vdd is None else vdd, sig, bp.TONE_RECORD,
                                 None, "tones", out_phase=case.out_phase)

    def read(output: str) -> bp.Response:
        rec = bp.read_run(output, "tones", None, bp.TONE_RECORD, timing.stop)[0]
        return bp.response(rec, timing, freqs, bp.TONE_AMPLITUDE)
    return Job(case.name, deck, read)


def run(cases: Sequence[Case], out: Path, workers: int = 2, vdd: float | None = None,
        timeout: float = DEFAULT_TIMEOUT) -> dict[str, bp.Response | str]:
    """Run every case's tones run (at most `workers` ngspice at a time; each in out/<name>/):
    the fitted response by name, or the error of a run that gave none."""
    jobs = [tones_job(c, out / "ideal_netlists", vdd) for c in cases]
    outcomes = run_jobs(jobs, out, workers, timeout, log=lambda line: None)
    return {o.name: o.value if o.ok and o.value is not None else (o.error or "no value") for o in outcomes}


def response(case: Case, out: Path, vdd: float | None = None) -> bp.Response:
    """One case's fitted response; a run that gives none raises IdealError."""
    got = run([case], out, 1, vdd)[case.name]
    if isinstance(got, str):
        raise IdealError(f"ideal model {case.name}: {got}")
    return got


# ------------------------------------------------------------------ the README's figure
FIGURE: Final = "response.png"
CAPTION: Final = "response.txt"
FIGURE_SPAN: Final = (0.7e6, 1.3e6)  # Hz
FIGURE_SIZE: Final = (640, 400)
FIGURE_MAX_BYTES: Final = 30_000  # the README may commit the figure
PLOT_CONDITION: Final = ("tt", 27.0, 1.2)  # the condition drawn when it was measured


def plot_key(keys: Sequence[bp.Key]) -> bp.Key:
    """The nominal tones run drawn: tt 27 C 1.2 V if measured, else the first nominal one (by
    section, temperature, supply)."""
    nominal = sorted((k for k in keys if k.run == bp.TONES_RUN and k.seed is None),
                     key=lambda k: (k.section, k.temp, k.vdd))
    if not nominal:
        raise IdealError("no nominal tones run to draw")
    want = bp.Key(bp.TONES_RUN, *PLOT_CONDITION)
    return want if want in nominal else nominal[0]


def figure(measured: bp.Response, ideal: bp.Response, condition: str, view: str = "schematic") -> Pixels:
    """Both fitted magnitudes over FIGURE_SPAN and the measured per-tone gains as marks."""
    f = np.linspace(FIGURE_SPAN[0], FIGURE_SPAN[1], 241)
    fit = measured.resonance.magnitude(f)
    ref = ideal.resonance.magnitude(f)
    marks = [abs(h) for h in measured.gains]
    top = max(float(np.max(fit)), float(np.max(ref)), max(marks))
    if not (math.isfinite(top) and top > 0):
        raise IdealError(f"figure: the largest magnitude {top!r} cannot set the scale")
    step = plot.nice_step(top, 5)
    m, i = measured.resonance, ideal.resonance
    chart = plot.Chart(*FIGURE_SIZE, x=(FIGURE_SPAN[0] / 1e6, FIGURE_SPAN[1] / 1e6),
                       y=(0.0, step * math.ceil(top * 1.08 / step)),
                       title=f"band-pass biquad, {view} view, {condition}",
                       xlabel="frequency (MHz)", ylabel="|H|")
    mhz = [float(x) / 1e6 for x in f]
    chart.line(mhz, [float(x) for x in ref], plot.ORANGE, dash=6,
               label=f"ideal-element model: f0 {i.f0 / 1e6:.3f} MHz, Q {i.q:.2f}")
    chart.line(mhz, [float(x) for x in fit], plot.BLUE,
               label=f"transistor level, fitted: f0 {m.f0 / 1e6:.3f} MHz, Q {m.q:.2f}")
    chart.marks([x / 1e6 for x in measured.freqs], marks, plot.BLACK, label="transistor level, per-tone gains")
    return chart.finish()


def caption(measured: bp.Response, ideal: bp.Response, condition: str, run: str, view: str = "schematic") -> str:
    """The figure's caption: what it shows, the figures it was drawn from and the run that made it."""
    m, i = measured.resonance, ideal.resonance
    return "\n".join([
        f"{FIGURE}: |H| of the band-pass biquad ({view} view) at {condition}, "
        f"{FIGURE_SPAN[0] / 1e6:g}-{FIGURE_SPAN[1] / 1e6:g} MHz.",
        f"  solid: the resonance fitted to the transistor-level tones run (f0 {m.f0 / 1e6:.4f} MHz, Q {m.q:.3f}, "
        f"misfit {m.residual:.2g});",
        f"  dashed: the resonance fitted to the ideal-element model's tones run, same bench, same fit "
        f"(f0 {i.f0 / 1e6:.4f} MHz, Q {i.q:.3f});",
        "  squares: the transistor-level per-tone gains |H| ("
        + ", ".join(f"{f / 1e6:.2f} MHz {abs(h):.3f}" for f, h in zip(measured.freqs, measured.gains)) + ").",
        f"Made by the run {run} (cuquad.benches.bandpass_ideal.flow_figure).",
        "",
    ])


def flow_figure(out: Path, v: BandpassVariant, responses: Mapping[bp.Key, bp.Response], run_label: str,
                view: str = "schematic", timeout: float = DEFAULT_TIMEOUT) -> Path:
    """The flow's figure: run the ideal-element model at the drawn condition's supply (its run
    folder out/ideal_<condition>), write out/response.png and its caption out/response.txt."""
    k = plot_key(list(responses))
    cond = f"{k.section} {num(k.temp)} C {num(k.vdd)} V"
    name = f"ideal_{k.section}_{num(k.temp)}C_{num(k.vdd)}V".replace("-", "m").replace(".", "p")
    got = run([Case(name, v)], out, 1, k.vdd, timeout)[name]
    if isinstance(got, str):
        raise IdealError(f"ideal model at {cond}: {got}")
    path = out / FIGURE
    size = plot.write_png(path, figure(responses[k], got, cond, view))
    if size > FIGURE_MAX_BYTES:
        raise IdealError(f"{path}: {size} bytes, more than {FIGURE_MAX_BYTES}")
    (out / CAPTION).write_text(caption(responses[k], got, cond, run_label, view))
    return path

