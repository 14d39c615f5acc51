"""ngspice decks of the branch benches: the templates in `benches/*.sp` filled in.

A template holds `{{NAME}}` fields; `fill` replaces every one and refuses a field it was not
given or a value it was given for no field. The device under test is the `branch` subcircuit
of a netlist file (the schematic one or the extracted one): its port order is read from the
file's `.subckt` line and the bench nets are connected by port name, so a netlist whose ports
come in another order works and a netlist that lacks a port is refused.
"""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path
from typing import Final, Mapping, Sequence

from cuquad import pdk

TEMPLATE_DIR: Final = Path(__file__).resolve().parents[2] / "benches"

# The branch's ports and the bench net each one is tied to (the bench names its nets after the
# ports, in lower case).
BENCH_NETS: Final[Mapping[str, str]] = {
    "SWP": "swp", "SWN": "swn", "FRP": "frp", "FRN": "frn", "VCM": "vcm", "PHI": "phi", "VSS": "vss",
}

_FIELD = re.compile(r"\{\{([A-Z0-9_]+)\}\}")


class DeckError(ValueError):
    """A deck could not be made: a template field, a netlist or a port is wrong or missing."""


# ------------------------------------------------------------------ templates
def template(name: str) -> str:
    path = TEMPLATE_DIR / name
    try:
        return path.read_text()
    except FileNotFoundError as e:
        raise DeckError(f"{path}: deck template is missing") from e


def fill(text: str, values: Mapping[str, str]) -> str:
    """Replace every `{{NAME}}` of `text`; every field needs a value and every value a field."""
    fields = set(_FIELD.findall(text))
    missing = sorted(fields - set(values))
    unused = sorted(set(values) - fields)
    if missing:
        raise DeckError(f"template fields without a value: {missing}")
    if unused:
        raise DeckError(f"values for no template field: {unused}")
    out = _FIELD.sub(lambda m: values[m.group(1)], text)
    if "{{" in out or "}}" in out:
        raise DeckError("a '{{' or '}}' is left in the deck after filling")
    return out


def num(x: float) -> str:
    """A number as written in a deck and echoed back by ngspice's foreach (same text both ways)."""
    return f"{x:.6g}"


def ns(t: float) -> str:
    """A time in a deck, in nanoseconds with ngspice's `n` suffix."""
    return f"{t * 1e9:.6g}n"


# ------------------------------------------------------------------ the netlist under test
def joined_lines(text: str) -> list[str]:
    """The lines of a SPICE text, stripped, each `+` continuation line joined to the line before."""
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_ports(netlist: Path, name: str) -> tuple[str, ...]:
    """Port names of `.subckt <name> ...` in a SPICE file, in order (continuation lines
    joined; `param=value` entries are not ports). Exactly one such subcircuit must be there."""
    try:
        text = netlist.read_text()
    except FileNotFoundError as e:
        raise DeckError(f"{netlist}: netlist is missing") from e
    lines = joined_lines(text)
    found: list[tuple[str, ...]] = []
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            ports = tuple(w for w in words[2:] if "=" not in w)
            found.append(ports)
    if not found:
        raise DeckError(f"{netlist}: no '.subckt {name}' line")
    if len(found) > 1:
        raise DeckError(f"{netlist}: {len(found)} '.subckt {name}' lines; expected one")
    return found[0]


def dut_line(netlist_ports: Sequence[str], name: str, nets: Mapping[str, str] = BENCH_NETS) -> str:
    """The instance line of the device under test: bench nets in the netlist's port order.
    Port names match whatever their case (SPICE is case-blind). Every bench port must be on
    the subcircuit, and every subcircuit port must be a bench port."""
    upper = [p.upper() for p in netlist_ports]
    dups = sorted({p for p in upper if upper.count(p) > 1})
    if dups:
        raise DeckError(f"subckt {name}: ports {dups} appear more than once")
    missing = [p for p in nets if p.upper() not in upper]
    if missing:
        raise DeckError(f"subckt {name}: ports {missing} are missing (ports: {' '.join(netlist_ports)})")
    by_upper = {p.upper(): n for p, n in nets.items()}
    unknown = [p for p in netlist_ports if p.upper() not in by_upper]
    if unknown:
        raise DeckError(f"subckt {name}: ports {unknown} are not bench ports {sorted(nets)}; "
                        "the bench cannot tie them")
    return f"XDUT {' '.join(by_upper[p.upper()] for p in netlist_ports)} {name}"


@dataclass(frozen=True)
class Dut:
    """The netlist file under test and its subcircuit's instance line."""

    netlist: Path
    name: str
    line: str

    @staticmethod
    def of(netlist: Path, name: str, nets: Mapping[str, str] = BENCH_NETS) -> "Dut":
        path = netlist.resolve()
        return Dut(netlist=path, name=name, line=dut_line(subckt_ports(path, name), name, nets))


# ------------------------------------------------------------------ timing of the reset benches
@dataclass(frozen=True)
class ResetTiming:
    """PHI: rises at `td` over `edge`, stays high, falls; the window from the start of the rise
    to the start of the fall is `window`. The pedestal is read `after` the end of the fall."""

    td: float = 1e-9
    edge: float = 1e-9
    window: float = 78e-9
    after: float = 20e-9
    tstep: float = 10e-12
    tmax: float = 20e-12

    @property
    def t0(self) -> float:  # before the rise: the initial condition
        return self.td / 2

    @property
    def tflat(self) -> float:
        return self.window - self.edge

    @property
    def tfall(self) -> float:  # start of the fall
        return self.td + self.window

    @property
    def tped(self) -> float:
        return self.tfall + self.edge + self.after

    @property
    def tstop(self) -> float:
        return self.tped + 1e-9

    def fields(self) -> dict[str, str]:
        return {"TD": ns(self.td), "TEDGE": ns(self.edge), "TFLAT": ns(self.tflat),
                "T0": ns(self.t0), "TFALL": ns(self.tfall), "TPED": ns(self.tped),
                "TSTEP": ns(self.tstep), "TSTOP": ns(self.tstop), "TMAX": ns(self.tmax)}


def _common(dut: Dut, section: str, vcm: float) -> dict[str, str]:
    return {"LIBRARY": pdk.library_section(section),
            "NETLIST": str(dut.netlist), "DUT": dut.line, "VCM": num(vcm)}


def reset_deck(dut: Dut, section: str, temps: Sequence[float], vdds: Sequence[float], vcm: float,
               step: float, timing: ResetTiming = ResetTiming(), wrdata: str = "") -> str:
    """Transient of the reset at every temperature x supply of one library section. With
    `wrdata` (a file name) the deck also writes V(SWP)-V(VCM) and V(SWN)-V(VCM) against time;
    that needs exactly one temperature and one supply."""
    if not temps or not vdds:
        raise DeckError("reset deck: no temperature or no supply given")
    if wrdata and (len(temps) != 1 or len(vdds) != 1):
        raise DeckError("reset deck: a waveform file needs exactly one temperature and one supply")
    if wrdata and not re.fullmatch(r"[A-Za-z0-9_.-]+", wrdata):
        raise DeckError(f"reset deck: waveform file name {wrdata!r} must be a plain file name")
    values = _common(dut, section, vcm) | timing.fields() | {
        "TEMPS": " ".join(num(t) for t in temps), "VDDS": " ".join(num(v) for v in vdds),
        "VDD0": num(vdds[0]), "VSWP0": num(vcm + step), "VSWN0": num(vcm - step),
        "WRDATA": f"wrdata {wrdata} vp vn" if wrdata else "* (no waveform file)"}
    return fill(template("branch_reset.sp"), values)


def reset_mc_deck(dut: Dut, section: str, temp: float, vdd: float, vcm: float, step: float,
                  seeds: Sequence[int], timing: ResetTiming = ResetTiming()) -> str:
    """Transient of the reset per fixed-seed mismatch sample, one temperature and supply."""
    if not seeds:
        raise DeckError("reset mc deck: no seeds given")
    values = _common(dut, section, vcm) | timing.fields() | {
        "TEMP": num(temp), "VDD": num(vdd), "VSWP0": num(vcm + step), "VSWN0": num(vcm - step),
        "SEEDS": " ".join(str(s) for s in seeds)}
    return fill(template("branch_reset_mc.sp"), values)


def cap_deck(dut: Dut, section: str, temp: float, vcm: float, freq: float) -> str:
    """AC plate-to-plate capacitance of each side, nominal devices."""
    values = _common(dut, section, vcm) | {"TEMP": num(temp), "FREQ": num(freq)}
    return fill(template("branch_cap.sp"), values)


def cap_mc_deck(dut: Dut, section: str, temp: float, vcm: float, freq: float,
                seeds: Sequence[int]) -> str:
    """AC plate-to-plate capacitance of each side per fixed-seed mismatch sample."""
    if not seeds:
        raise DeckError("cap mc deck: no seeds given")
    values = _common(dut, section, vcm) | {"TEMP": num(temp), "FREQ": num(freq),
                                           "SEEDS": " ".join(str(s) for s in seeds)}
    return fill(template("branch_cap_mc.sp"), values)

