"""Operating-point and small-signal benches of the OTA, and the cross-checks that set their
predictions against the OTA's transient (AZI integrator) bench.

The device under test is the `ota` subcircuit of a netlist file (ports IBIAS VDD VSS VCM AZ INT
INTB INP INN OUTP OUTN, tied by name). Three decks, each batching every temperature x supply of
one library section:

  benches/ota_op.sp      operating point per phase, clocks static, bias sink 10 uA out of IBIAS,
                         inputs at VCM, outputs held at VCM by ideal voltage sources:
                           az  (AZ = VDD, INT = 0, INTB = VDD)
                           int (AZ = 0, INT = VDD, INTB = 0)
                         Printed: the VDD current, the current each held output takes, and the
                         drain current of every transistor (ngspice @device[id]); also the output
                         CM of the az phase with the outputs NOT held (a second copy whose
                         inputs are tied to the opposite outputs, as the az switches tie them).
  benches/ota_cmloop.sp  the CM loop's transconductance: int phase, outputs held at VCM + dv -+ sw
                         (dv = -5, 0, +5 mV; sw = 0 and SWING, the end of an int phase's step),
                         inputs set by a servo where the held outputs' currents are equal, the
                         CM detector's sense node cmd driven by an ideal VCVS to VCM + alpha dv
                         in place of its capacitive divider.
  benches/ota_ac.sp      small signal in the int phase, loaded as in the integrator bench's
                         int phase; the loop broken at the OTA's inputs (Middlebrook's double
                         injection, below).

MEASUREMENT COPIES OF THE NETLIST (aids to measuring, not the cell). In the int phase the CM
detector's nodes cmd and cmr have no DC path (capacitors and the off reset switches only), so
a DC solution leaves them wherever the solver puts them. The decks therefore read the netlist
and write, inside the deck itself (so the copy is in the run folder with the deck), a copy of
the subcircuit in which ONLY the gates of the two CM-detector reset switches (M19/M20 of the
reference netlist: the devices gated by AZ whose channel touches neither output) are moved
from AZ to a new port CMRST, held at VDD. That pins cmd = cmr = VCM: the state at the start
of the int phase, which the reset in the az phase leaves. In the az phase AZ is VDD as well,
so the copy there is the cell itself. The CM-loop deck's copy keeps the cmd reset switch on AZ
(off in the int phase), moves only the cmr reset switch's gate to CMRST, removes the capacitors
of the divider on cmd (C3, C4, C5) and brings cmd out as a port that the bench drives.

SMALL-SIGNAL BENCH. Per side, as the integrator bench in its int phase: C1 (0.5 pF) from the
input node x to VCM (the input source sits at VCM in the int phase: AC ground), the x-y switch
on (nfet_01v8_lvt W=40 L=0.35, gate at INT = VDD, body VSS) and Ci1 (1.95 pF) from y to the
opposite output, the az switch off (W=40, gate at AZ = 0) from x to the opposite output, 2.5 pF
from each output to VCM. The OTA's inputs are cut from the x nodes by a 0 V source each (the
loop's break) and a current source into each input (the injection). DC: an inductor of 1e12 H
from each x node and each output to VCM holds the inputs and the outputs at VCM in the
operating point (the int-phase state of the operating-point bench) and is open in AC from the
sweep's first point (10 Hz: 6.3e13 ohm against the 2.9e10 ohm of x's 0.55 pF and an output
resistance of some Mohm). Two AC runs per condition, both differential (P and N in opposite
sense): a voltage injection (Tv = -v_f/v_g, A = v_od/v_g, the input admittance per side
Y = i_g/v_g, v_g the gates' differential voltage and v_f the x nodes') and a current
injection (Ti = i_f/i_g, the currents into the x side and into the gate side). The loop gain is
Middlebrook's double-injection result T = (Tv Ti - 1)/(Tv + Ti + 2), exact whatever the
impedances on either side of the break when every loop passes through it (here the only other
path from the outputs back to the gates runs through the gate-drain capacitances of the output
and input devices and the diode-loaded node between them). A(f) is the OTA's gain with its real load (the output
drives Ci1 into the x node as in the closed loop); beta = Ci1 / (Ci1 + C1 + Cin) with Cin the
input capacitance per side from Y of the same run, taken at the loop's unity-gain frequency.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path
from typing import Final, Mapping, Sequence

import numpy as np
import numpy.typing as npt

from cuquad import clock as project_clock
from cuquad import pdk
from cuquad.benches import decks, parse
from cuquad.benches.decks import DeckError, num
from cuquad.benches.runner import Job, run_jobs
from cuquad.spec.table import load_table

Array = npt.NDArray[np.float64]
CArray = npt.NDArray[np.complex128]

# ------------------------------------------------------------------ the cell and its bench
NAME: Final = "ota"
PORTS: Final = ("IBIAS", "VDD", "VSS", "VCM", "AZ", "INT", "INTB", "INP", "INN", "OUTP", "OUTN")
CMRST: Final = "CMRST"  # the copies' port on the moved reset-switch gates
RAILS: Final = ("VDD", "VSS", "VCM")
OUTPUTS: Final = ("OUTP", "OUTN")
# The bench net of each port (the decks name their nets after the ports, in lower case; the
# inputs are the gate side of the loop break: xgp, xgn).
BENCH_NETS: Final[Mapping[str, str]] = {
    "IBIAS": "ib", "VDD": "vdd", "VSS": "vss", "VCM": "vcm", "AZ": "az", "INT": "int",
    "INTB": "intb", "INP": "xgp", "INN": "xgn", "OUTP": "outp", "OUTN": "outn"}

VCM: Final = 0.40  # V, the project's VCM
IBIAS: Final = 10e-6  # A, drawn out of IBIAS to VSS
C1: Final = 0.5e-12  # F, input capacitor of the integrator bench
CI1: Final = 1.95e-12  # F, integrating capacitor
CLOAD: Final = 2.5e-12  # F, each output to VCM
SWITCH_W: Final = 40.0  # um, the bench's x-y and az switches (nfet_01v8_lvt)
SWITCH_L: Final = 0.35
GCM_STEP: Final = 5e-3  # V, the held output CM is moved by +- this for G_cm
L_DC: Final = 1e12  # H, the small-signal bench's DC holds
F_START: Final = 10.0  # Hz
F_STOP: Final = 10e9
PER_DECADE: Final = 20
PHASES: Final = project_clock.PHASES

# The integrator bench's clock is the project's (cuquad.clock: the table's f_clock, 78 ns az and
# int windows, 1 ns edges); the rest of the period is gaps with both clocks low (the az
# phase's level of the output stage: steering off).


class OtaBenchError(ValueError):
    """A netlist cannot be measured as the OTA, or a run's output does not make a figure."""


class CrossCheckError(AssertionError):
    """A prediction of these benches disagrees with the transient bench's figure."""


# ------------------------------------------------------------------ the netlist
@dataclass(frozen=True)
class Device:
    """One instance line of the subcircuit (continuation lines joined)."""

    name: str
    nodes: tuple[str, ...]
    model: str
    params: Mapping[str, str]
    line: str

    def param(self, key: str, default: float | None = None) -> float:
        v = self.params.get(key.lower())
        if v is None:
            if default is None:
                raise OtaBenchError(f"{self.name}: no parameter {key}")
            return default
        try:
            return float(v)
        except ValueError as e:
            raise OtaBenchError(f"{self.name}: {key}={v!r} is not a plain number") from e

    def on(self, net: str) -> bool:
        return net.upper() in (n.upper() for n in self.nodes)


FETS: Final = (pdk.NFET_LVT, pdk.PFET_LVT)


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]
    body: tuple[str, ...]  # the lines between .subckt and .ends, continuation lines joined
    devices: tuple[Device, ...]

    def fets(self) -> tuple[Device, ...]:
        return tuple(d for d in self.devices if d.model.lower() in FETS)

    def device(self, name: str) -> Device:
        for d in self.devices:
            if d.name.upper() == name.upper():
                return d
        raise OtaBenchError(f"subckt {self.name}: no device {name}")


def _device(line: str) -> Device | None:
    words = line.split()
    if not words or words[0][0].upper() != "X":
        return None
    plain = [w for w in words[1:] if "=" not in w]
    if len(plain) < 2:
        raise OtaBenchError(f"instance line without nodes and model: {line!r}")
    params = {k.lower(): v for k, _, v in (w.partition("=") for w in words[1:] if "=" in w)}
    return Device(name=words[0], nodes=tuple(plain[:-1]), model=plain[-1], params=params, line=line)


def read_subckt(netlist: Path, name: str = NAME) -> Subckt:
    """The `.subckt <name>` block of a SPICE file: ports, body and instances. Its ports must be
    the OTA's (any order); an instance of a kit transistor must have four nodes."""
    ports = decks.subckt_ports(netlist, name)
    if sorted(p.upper() for p in ports) != sorted(PORTS):
        raise OtaBenchError(f"{netlist}: subckt {name} ports {' '.join(ports)}; expected {' '.join(PORTS)}")
    body: list[str] = []
    inside = False
    for line in decks.joined_lines(netlist.read_text()):
        words = line.split()
        low = [w.lower() for w in words[:2]]
        if low[:1] == [".subckt"] and len(low) == 2 and low[1] == name.lower():
            inside = True
            continue
        if inside and low[:1] == [".ends"]:
            inside = False
            continue
        if inside:
            if low[:1] == [".subckt"]:
                raise OtaBenchError(f"{netlist}: a .subckt inside subckt {name}")
            body.append(line)
    if not body:
        raise OtaBenchError(f"{netlist}: subckt {name} is empty or has no .ends")
    devices = []
    for line in body:
        d = _device(line)
        if d is None:
            continue
        if d.model.lower() in FETS and len(d.nodes) != 4:
            raise OtaBenchError(f"{d.name}: a transistor needs 4 nodes: {line!r}")
        devices.append(d)
    return Subckt(name=name, ports=tuple(ports), body=tuple(body), devices=tuple(devices))


@dataclass(frozen=True)
class Detector:
    """The dynamic CM detector as found in the netlist: its two reset switches (gated by AZ,
    channel on neither output), its sense node cmd (where the capacitors from the outputs
    meet) and reference node cmr, the capacitors on cmd and their values by the kit's MIM
    formula, and the comparator transistor whose gate is cmd."""

    reset_cmd: Device
    reset_cmr: Device
    cmd: str
    cmr: str
    caps: tuple[Device, ...]
    c_out: float  # F, from the outputs to cmd (C3 + C4)
    c_vcm: float  # F, from cmd to VCM (C5)
    sense: Device  # M9

    def alpha(self, cgg: float) -> float:
        """cmd's share of the output CM: (C3 + C4) / (C3 + C4 + C5 + Cgg(M9))."""
        if not (cgg >= 0 and math.isfinite(cgg)):
            raise OtaBenchError(f"Cgg of {self.sense.name} = {cgg!r} is not a capacitance")
        return self.c_out / (self.c_out + self.c_vcm + cgg)


def _mim(d: Device) -> float:
    return d.param("m", 1.0) * pdk.mim_cap(d.param("w"), d.param("l"))


def cm_detector(sub: Subckt) -> Detector:
    """Find the CM detector; anything that does not fit its shape is refused."""
    resets = [d for d in sub.fets() if d.nodes[1].upper() == "AZ"
              and not any(d.nodes[k].upper() in OUTPUTS for k in (0, 2))]
    if len(resets) != 2:
        raise OtaBenchError(f"subckt {sub.name}: {len(resets)} devices gated by AZ off the outputs "
                            f"({[d.name for d in resets]}); expected the CM detector's two reset switches")
    caps = [d for d in sub.devices if d.model.lower() == pdk.CAP_MIM]
    on_out = [d for d in caps if any(n.upper() in OUTPUTS for n in d.nodes)]
    sense_nets = {n.upper() for d in on_out for n in d.nodes if n.upper() not in OUTPUTS}
    if len(sense_nets) != 1 or len(on_out) < 2 or {n.upper() for d in on_out for n in d.nodes} < set(OUTPUTS):
        raise OtaBenchError(f"subckt {sub.name}: the MIM capacitors on the outputs "
                            f"({[d.name for d in on_out]}) do not meet on one sense node")
    cmd = sense_nets.pop()
    by_net: dict[str, Device] = {}
    for d in resets:
        chan = {d.nodes[0].upper(), d.nodes[2].upper()}
        if "VCM" not in chan or len(chan) != 2:
            raise OtaBenchError(f"{d.name}: a CM-detector reset switch must join a node to VCM")
        by_net[(chan - {"VCM"}).pop()] = d
    if cmd not in by_net or len(by_net) != 2:
        raise OtaBenchError(f"subckt {sub.name}: no reset switch on the sense node {cmd} "
                            f"(switches on {sorted(by_net)})")
    cmr = next(n for n in by_net if n != cmd)
    on_cmd = [d for d in caps if d.on(cmd)]
    c_out = c_vcm = 0.0
    for d in on_cmd:
        other = {n.upper() for n in d.nodes} - {cmd}
        if len(other) != 1:
            raise OtaBenchError(f"{d.name}: a capacitor from {cmd} to itself")
        o = other.pop()
        if o in OUTPUTS:
            c_out += _mim(d)
        elif o == "VCM":
            c_vcm += _mim(d)
        else:
            raise OtaBenchError(f"{d.name}: a capacitor from {cmd} to {o}: not the divider's shape")
    sense = [d for d in sub.fets() if d.nodes[1].upper() == cmd]
    if len(sense) != 1:
        raise OtaBenchError(f"subckt {sub.name}: {len(sense)} transistors gated by {cmd}; expected one")
    return Detector(reset_cmd=by_net[cmd], reset_cmr=by_net[cmr], cmd=cmd, cmr=cmr,
                    caps=tuple(on_cmd), c_out=c_out, c_vcm=c_vcm, sense=sense[0])


def _regate(d: Device, net: str) -> str:
    words = d.line.split()
    nodes = [i for i, w in enumerate(words[1:], 1) if "=" not in w][:4]
    words[nodes[1]] = net
    return f"* (measurement copy) gate of {d.name} moved from {d.nodes[1]} to {net}:\n" + " ".join(words)


def held_copy(sub: Subckt, det: Detector) -> str:
    """The copy `<name>_held`: ports + CMRST, both CM-detector reset switches gated by CMRST."""
    moved = {det.reset_cmd.line: det.reset_cmd, det.reset_cmr.line: det.reset_cmr}
    out = [f"* MEASUREMENT COPY of subckt {sub.name}, not the cell: the gates of the CM detector's reset",
           f"* switches {det.reset_cmd.name} and {det.reset_cmr.name} are moved from AZ to the port {CMRST}",
           "* (held at VDD by the bench: cmd = cmr = VCM, the state at the start of the int phase).",
           f".subckt {sub.name}_held {' '.join(sub.ports)} {CMRST}"]
    out += [_regate(moved[line], CMRST) if line in moved else line for line in sub.body]
    out.append(".ends")
    return "\n".join(out)


def gcm_copy(sub: Subckt, det: Detector) -> str:
    """The copy `<name>_gcm`: ports + CMRST + the sense node (a port named as the net); the
    cmr reset switch gated by CMRST, the divider's capacitors on cmd removed."""
    if any(p.upper() == det.cmd for p in sub.ports):
        raise OtaBenchError(f"the sense node {det.cmd} is a port of {sub.name}")
    removed = {d.line for d in det.caps}
    out = [f"* MEASUREMENT COPY of subckt {sub.name}, not the cell: the gate of {det.reset_cmr.name} "
           f"(reset of {det.cmr}) moved",
           f"* from AZ to the port {CMRST}; the capacitors {' '.join(d.name for d in det.caps)} on "
           f"{det.cmd} removed; {det.cmd} is a port,",
           "* driven by the bench's VCVS in place of the capacitive divider.",
           f".subckt {sub.name}_gcm {' '.join(sub.ports)} {CMRST} {det.cmd}"]
    for line in sub.body:
        if line in removed:
            out.append("* (removed: divider capacitor) " + line)
        elif line == det.reset_cmr.line:
            out.append(_regate(det.reset_cmr, CMRST))
        else:
            out.append(line)
    out.append(".ends")
    return "\n".join(out)


def instance(sub: Subckt, suffix: str, extra: Sequence[tuple[str, str]],
             nets: Mapping[str, str] = BENCH_NETS, label: str = "XDUT") -> str:
    """`XDUT <bench nets in port order> <name><suffix>`: the OTA's ports tied by name to
    `nets`, then the copy's extra ports, each (port, bench net)."""
    tied = [nets[p.upper()] for p in sub.ports] + [n for _, n in extra]
    return f"{label} " + " ".join(tied) + f" {sub.name}{suffix}"


# The az phase with free outputs (operating-point deck): own supply and bias sink, AZ, INTB
# and CMRST at VDD, INT at 0, each input tied to the opposite output.
FREE_NETS: Final[Mapping[str, str]] = {
    "IBIAS": "ibf", "VDD": "vddf", "VSS": "vss", "VCM": "vcm", "AZ": "vddf", "INT": "vss",
    "INTB": "vddf", "INP": "foutn", "INN": "foutp", "OUTP": "foutp", "OUTN": "foutn"}


def device_vector(d: Device, param: str) -> str:
    """ngspice's name of an instance parameter of a kit transistor inside XDUT."""
    return f"@m.xdut.{d.name.lower()}.m{d.model.lower()}[{param}]"


# ------------------------------------------------------------------ branches
@dataclass(frozen=True)
class Branch:
    """Transistors joined by their channels through nets other than VDD, VSS and VCM."""

    nets: tuple[str, ...]
    devices: tuple[str, ...]

    @property
    def label(self) -> str:
        return "/".join(self.nets)


def branches(sub: Subckt) -> tuple[Branch, ...]:
    fets = sub.fets()
    parent: dict[str, str] = {}

    def find(n: str) -> str:
        while parent.setdefault(n, n) != n:
            n = parent[n]
        return n

    for d in fets:
        a, b = d.nodes[0].upper(), d.nodes[2].upper()
        for n in (a, b):
            find(n)
        if a not in RAILS and b not in RAILS:
            parent[find(a)] = find(b)
    groups: dict[str, list[Device]] = {}
    for d in fets:
        inner = [n.upper() for n in (d.nodes[0], d.nodes[2]) if n.upper() not in RAILS]
        key = find(inner[0]) if inner else "RAILS"
        groups.setdefault(key, []).append(d)
    out = []
    for key, ds in groups.items():
        nets = sorted({n.upper() for d in ds for n in (d.nodes[0], d.nodes[2])} - set(RAILS)) or ["RAILS"]
        out.append(Branch(nets=tuple(nets), devices=tuple(d.name for d in ds)))
    return tuple(sorted(out, key=lambda b: b.devices[0]))


# ------------------------------------------------------------------ decks
@dataclass(frozen=True)
class Netlist:
    """The netlist under test, read once: its file, its subcircuit and its CM detector."""

    path: Path
    sub: Subckt
    det: Detector

    @staticmethod
    def of(path: Path, name: str = NAME) -> "Netlist":
        p = path.resolve()
        sub = read_subckt(p, name)
        return Netlist(p, sub, cm_detector(sub))


def _points(temps: Sequence[float], vdds: Sequence[float]) -> None:
    if not temps or not vdds:
        raise DeckError("OTA deck: no temperature or no supply given")
    for xs in (temps, vdds):
        if len({num(x) for x in xs}) != len(xs):
            raise DeckError(f"OTA deck: repeated condition in {list(xs)}")


def _common(nl: Netlist, section: str, temps: Sequence[float], vdds: Sequence[float],
            vcm: float) -> dict[str, str]:
    _points(temps, vdds)
    return {"LIBRARY": pdk.library_section(section), "NETLIST": str(nl.path),
            "VCM": num(vcm), "TEMPS": " ".join(num(t) for t in temps),
            "VDDS": " ".join(num(v) for v in vdds), "VDD0": num(vdds[0])}


def op_deck(nl: Netlist, section: str, temps: Sequence[float], vdds: Sequence[float],
            vcm: float = VCM, ibias: float = IBIAS) -> str:
    """Operating point of both phases (and of the az phase with free outputs) at every
    temperature x supply of one library section."""
    dev_lines = []
    for d in nl.sub.fets():
        dev_lines.append(f"    let id = {device_vector(d, 'id')}")
        dev_lines.append(f'    echo "CUQ dev phase=$ph temp=$tc vdd=$vdd dev={d.name.lower()} id=$&id"')
    values = _common(nl, section, temps, vdds, vcm) | {
        "COPY": held_copy(nl.sub, nl.det), "DUT": instance(nl.sub, "_held", [(CMRST, "cmrst")]),
        "FREE": instance(nl.sub, "_held", [(CMRST, "vddf")], FREE_NETS, "XFREE"),
        "IBIAS": num(ibias), "CGG": device_vector(nl.det.sense, "cgg"), "DEVICES": "\n".join(dev_lines)}
    return decks.fill(decks.template("ota_op.sp"), values)


# The CM loop's swing: the integrator's differential output at the end of an int phase is
# -+0.4 V less its static error 0.4 / (1 + T0), T0 about 20 (the small-signal bench): 0.38 V,
# each output 0.19 V from the CM. The servo's transresistance (ohm) sets the inputs.
SWING: Final = 0.19
SERVO_K: Final = 1e7


def cmloop_deck(nl: Netlist, section: str, temps: Sequence[float], vdds: Sequence[float],
                vcm: float = VCM, ibias: float = IBIAS, step: float = GCM_STEP,
                swings: Sequence[float] = (0.0, SWING)) -> str:
    """The CM loop's operating points (outputs held at VCM, VCM -+ step; at each swing) at
    every temperature x supply of one library section."""
    if not step > 0:
        raise DeckError(f"CM loop deck: step {step!r} must be positive")
    if not swings or len({num(x) for x in swings}) != len(swings) or any(not 0 <= x < 0.4 for x in swings):
        raise DeckError(f"CM loop deck: swings {list(swings)} must be distinct, 0 <= sw < 0.4 V")
    values = _common(nl, section, temps, vdds, vcm) | {
        "COPY": gcm_copy(nl.sub, nl.det),
        "DUT": instance(nl.sub, "_gcm", [(CMRST, "cmrst"), (nl.det.cmd, "cmd")]),
        "IBIAS": num(ibias), "CGG": device_vector(nl.det.sense, "cgg"),
        "COUT": f"{nl.det.c_out:.9g}", "CVCM": f"{nl.det.c_vcm:.9g}", "STEP": num(step),
        "SWINGS": " ".join(num(x) for x in swings), "KPOS": num(SERVO_K / 2), "KNEG": num(-SERVO_K / 2)}
    return decks.fill(decks.template("ota_cmloop.sp"), values)


def ac_points(f_start: float = F_START, f_stop: float = F_STOP, per_decade: int = PER_DECADE) -> int:
    """Points of ngspice's `ac dec` sweep (whole decades here)."""
    decades = math.log10(f_stop / f_start)
    if abs(decades - round(decades)) > 1e-9 or decades < 1:
        raise DeckError(f"AC sweep {f_start:g}..{f_stop:g} Hz is not a whole number of decades")
    return int(round(decades)) * per_decade + 1


def ac_deck(nl: Netlist, section: str, temps: Sequence[float], vdds: Sequence[float],
            vcm: float = VCM, ibias: float = IBIAS) -> str:
    """The two loop-break AC runs at every temperature x supply of one library section."""
    values = _common(nl, section, temps, vdds, vcm) | {
        "COPY": held_copy(nl.sub, nl.det), "DUT": instance(nl.sub, "_held", [(CMRST, "cmrst")]),
        "IBIAS": num(ibias), "C1": num(C1), "CI1": num(CI1), "CLOAD": num(CLOAD),
        "SWITCH": f"{pdk.NFET_LVT} W={SWITCH_W:g} L={SWITCH_L:g}", "LDC": num(L_DC),
        "PER_DECADE": str(PER_DECADE), "FSTART": num(F_START), "FSTOP": num(F_STOP)}
    return decks.fill(decks.template("ota_ac.sp"), values)


# ------------------------------------------------------------------ small-signal figures
def loop_gain(tv: CArray, ti: CArray) -> CArray:
    """Middlebrook's double injection: T = (Tv Ti - 1) / (Tv + Ti + 2), from the voltage
    injection's Tv = -v_f/v_g and the current injection's Ti = i_f/i_g at one break."""
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def unwrapped_phase(h: CArray) -> Array:
    """Phase in degrees, continuous along the sweep, starting in (-180, 180]."""
    return np.asarray(np.degrees(np.unwrap(np.angle(h))), dtype=np.float64)


@dataclass(frozen=True)
class Crossing:
    """Where |H| falls through 1: the frequency (log-interpolated) and the phase margin
    180 + phase(H) there (the phase continuous from the sweep's start, where H is positive)."""

    f: float
    phase: float

    @property
    def margin(self) -> float:
        return 180.0 + self.phase


def unity_crossing(f: Array, h: CArray) -> Crossing:
    """The one fall of |H| through 1 of a sweep that starts above 1 with H's real part
    positive. A sweep that never falls through 1, or crosses it more than once, is refused."""
    mag = np.abs(h)
    if f.size < 2 or f.shape != h.shape or not np.all(np.diff(f) > 0):
        raise OtaBenchError("sweep: frequencies must ascend, one response per frequency")
    if not mag[0] > 1 or not h[0].real > 0:
        raise OtaBenchError(f"sweep starts at |H| = {mag[0]:.4g}, phase {math.degrees(float(np.angle(h[0]))):.1f} deg: "
                            "not a loop of gain above 1 and positive sense at its first point")
    above = mag > 1
    changes = np.nonzero(above[:-1] != above[1:])[0]
    if changes.size != 1:
        raise OtaBenchError(f"|H| crosses 1 {changes.size} times in the sweep; expected one fall")
    k = int(changes[0])
    lf = np.log10(f[k:k + 2])
    lm = np.log10(mag[k:k + 2])
    w = float(lm[0] / (lm[0] - lm[1]))
    ph = unwrapped_phase(h)
    return Crossing(f=float(10 ** (lf[0] + w * (lf[1] - lf[0]))),
                    phase=float(ph[k] + w * (ph[k + 1] - ph[k])))


def at(f: Array, y: Array, f0: float) -> float:
    """y at f0, interpolated on log f."""
    if not f[0] <= f0 <= f[-1]:
        raise OtaBenchError(f"{f0:g} Hz is outside the sweep {f[0]:g}..{f[-1]:g} Hz")
    return float(np.interp(math.log10(f0), np.log10(f), y))


def input_cap(f: Array, y: CArray) -> Array:
    """Per-side input capacitance Im(Y) / (2 pi f)."""
    return np.asarray(y.imag / (2 * math.pi * f), dtype=np.float64)


def beta_of(cin: float, c1: float = C1, ci1: float = CI1) -> float:
    """The integrate phase's feedback factor Ci1 / (Ci1 + C1 + Cin)."""
    if not (cin >= 0 and math.isfinite(cin)):
        raise OtaBenchError(f"input capacitance {cin!r} is not a capacitance")
    return ci1 / (ci1 + c1 + cin)


DC_FLAT_DB: Final = 0.05  # |A| over the sweep's first decade must be flat within this (dB)


@dataclass(frozen=True)
class AcFigures:
    """The small-signal figures of one condition."""

    dc_gain_db: float  # |A| at the sweep's first point
    ugf: float  # Hz, |A| = 1
    pm: float  # deg, 180 + phase(A) at ugf
    f_t: float  # Hz, |T| = 1
    pm_loop: float  # deg, 180 + phase(T) at f_t
    cin: float  # F, per side, at f_t
    beta: float  # Ci1 / (Ci1 + C1 + Cin)
    t_dc: float  # |T| at the first point
    t_over_beta_a: float  # |T| / (beta |A|) at f_t


@dataclass(frozen=True)
class AcCurves:
    f: Array
    tv: CArray
    a: CArray
    y: CArray
    ti: CArray

    def t(self) -> CArray:
        return loop_gain(self.tv, self.ti)

    def figures(self) -> AcFigures:
        a_mag = np.abs(self.a)
        first = np.nonzero(self.f <= self.f[0] * 10 * (1 + 1e-9))[0]
        flat = 20 * math.log10(float(a_mag[first].max()) / float(a_mag[first].min()))
        if flat > DC_FLAT_DB:
            raise OtaBenchError(f"|A| moves {flat:.3f} dB over the sweep's first decade: the DC gain "
                                "is not reached (or the DC holds load the output)")
        ca = unity_crossing(self.f, self.a)
        t = self.t()
        ct = unity_crossing(self.f, t)
        cin = at(self.f, input_cap(self.f, self.y), ct.f)
        b = beta_of(cin)
        ratio = at(self.f, np.abs(t), ct.f) / (b * at(self.f, a_mag, ct.f))
        return AcFigures(dc_gain_db=20 * math.log10(float(a_mag[0])), ugf=ca.f, pm=ca.margin,
                         f_t=ct.f, pm_loop=ct.margin, cin=cin, beta=b, t_dc=float(abs(t[0])),
                         t_over_beta_a=ratio)


# ------------------------------------------------------------------ output readers
Point = tuple[float, float]  # temperature C, supply V


def _tagged(output: str, tag: str, expected_tags: Sequence[str], ident_keys: Sequence[str],
            ids: Sequence[parse.Ident], value_keys: Sequence[str]) -> dict[parse.Ident, dict[str, float]]:
    """parse.records for one tag of an output that also holds the lines of the other tags in
    `expected_tags` (each line checked there); any other tag is refused."""
    keep = []
    for i, line in enumerate(output.splitlines(), 1):
        words = line.split()
        if words and words[0] == parse.TAG and words[1:] != ["end"]:
            t = words[1] if len(words) > 1 else ""
            if t not in expected_tags:
                raise parse.ParseError(f"line {i}: unexpected tagged line {line.strip()!r}")
            if t != tag:
                continue
        keep.append(line)
    return parse.records("\n".join(keep), tag, ident_keys, ids, value_keys)


@dataclass(frozen=True)
class OpPoint:
    """One phase's operating point at one condition (outputs and inputs held at VCM)."""

    idd: float  # A, drawn from VDD, the bias sink's included
    ioutp: float  # A, the current the held OUTP takes out of the OTA (> 0: pushed into OUTP)
    ioutn: float
    cgg: float  # F, gate capacitance of the comparator device on cmd
    ids: Mapping[str, float]  # device (lower case) -> @device[id]

    @property
    def i_cm(self) -> float:
        """The output stage's CM imbalance: the current the OTA pushes into both outputs."""
        return self.ioutp + self.ioutn


@dataclass(frozen=True)
class OpResult:
    """Both phases and the free-output az phase at one condition."""

    az: OpPoint
    int_: OpPoint
    az_vocm: float  # V, output CM - VCM of the az phase with free outputs
    az_vod: float  # V, its differential output
    az_free_idd: float

    def phase(self, name: str) -> OpPoint:
        if name == "az":
            return self.az
        if name == "int":
            return self.int_
        raise OtaBenchError(f"phase {name!r} is neither az nor int")


BRANCH_TOL: Final = (1e-3, 20e-9)  # relative, absolute: the branches' VDD current against idd


def branch_currents(sub: Subckt, p: OpPoint) -> list[tuple[Branch, float, float]]:
    """(branch, current it draws from VDD, current it takes to VCM) per branch; the sum of
    the branches' VDD currents must be idd (what is left: gate and junction currents) within
    BRANCH_TOL, or a device is missing from the readout."""
    out = []
    for b in branches(sub):
        ivdd = ivcm = 0.0
        for name in b.devices:
            d = sub.device(name)
            i = abs(p.ids[name.lower()])
            ivdd += i if any(d.nodes[k].upper() == "VDD" for k in (0, 2)) else 0.0
            ivcm += i if any(d.nodes[k].upper() == "VCM" for k in (0, 2)) else 0.0
        out.append((b, ivdd, ivcm))
    total = sum(x for _, x, _ in out)
    rel, absolute = BRANCH_TOL
    if abs(total - p.idd) > max(rel * p.idd, absolute):
        raise OtaBenchError(f"the branches draw {total:.6g} A from VDD, the supply gives {p.idd:.6g} A")
    return out


def op_values(output: str, sub: Subckt, temps: Sequence[float], vdds: Sequence[float]
              ) -> dict[Point, OpResult]:
    """The operating-point run's figures by (temperature, supply)."""
    tags = ("op", "dev", "azfree")
    pts = [(num(t), num(v)) for t in temps for v in vdds]
    ops = _tagged(output, "op", tags, ("phase", "temp", "vdd"),
                  [(ph, t, v) for ph in PHASES for t, v in pts], ("idd", "ioutp", "ioutn", "cgg"))
    names = [d.name.lower() for d in sub.fets()]
    devs = _tagged(output, "dev", tags, ("phase", "temp", "vdd", "dev"),
                   [(ph, t, v, n) for ph in PHASES for t, v in pts for n in names], ("id",))
    free = _tagged(output, "azfree", tags, ("temp", "vdd"), pts, ("vocm", "vod", "idd"))
    out: dict[Point, OpResult] = {}
    for t in temps:
        for v in vdds:
            key = (num(t), num(v))
            phases = {}
            for ph in PHASES:
                r = ops[(ph,) + key]
                if not r["idd"] > 0:
                    raise OtaBenchError(f"phase {ph} {t:g} C {v:g} V: idd {r['idd']:.6g} A is not drawn from VDD")
                phases[ph] = OpPoint(idd=r["idd"], ioutp=r["ioutp"], ioutn=r["ioutn"], cgg=r["cgg"],
                                     ids={n: devs[(ph,) + key + (n,)]["id"] for n in names})
                branch_currents(sub, phases[ph])
            f = free[key]
            out[(t, v)] = OpResult(az=phases["az"], int_=phases["int"], az_vocm=f["vocm"],
                                   az_vod=f["vod"], az_free_idd=f["idd"])
    return out


@dataclass(frozen=True)
class CmLoop:
    """The CM loop at one condition and swing: the imbalance with the outputs' CM at VCM and
    cmd at VCM, and the loop's transconductance from the +-step points."""

    i_cm: float  # A, pushed into both outputs at dv = 0
    g_cm: float  # S, -(I_push(+step) - I_push(-step)) / (2 step)
    alpha: float
    cgg: float
    vx: float  # V, the servo's input at dv = 0

    @property
    def residual(self) -> float:
        return cm_residual(self.i_cm, self.g_cm)


ALPHA_REL: Final = 1e-4  # the VCVS's alpha (read back from V(cmd)) against the one set


def cmloop_values(output: str, temps: Sequence[float], vdds: Sequence[float],
                  swings: Sequence[float] = (0.0, SWING), step: float = GCM_STEP
                  ) -> dict[tuple[float, float, float], CmLoop]:
    """The CM-loop run's figures by (temperature, supply, swing)."""
    ids = [(num(s), dv, num(t), num(v)) for t in temps for v in vdds for s in swings for dv in ("0", "m", "p")]
    recs = parse.records(output, "cm", ("sw", "dv", "temp", "vdd"), ids,
                         ("idd", "ioutp", "ioutn", "vx", "cgg", "alpha"))
    out = {}
    for t in temps:
        for v in vdds:
            for s in swings:
                r = {dv: recs[(num(s), dv, num(t), num(v))] for dv in ("0", "m", "p")}
                for dv in ("m", "p"):
                    if abs(r[dv]["alpha"] / r["0"]["alpha"] - 1) > ALPHA_REL:
                        raise OtaBenchError(f"{t:g} C {v:g} V swing {s:g}: the VCVS gave alpha "
                                            f"{r[dv]['alpha']:.6g}, set {r['0']['alpha']:.6g}")
                push = {dv: r[dv]["ioutp"] + r[dv]["ioutn"] for dv in r}
                g = -(push["p"] - push["m"]) / (2 * step)
                out[(t, v, s)] = CmLoop(i_cm=push["0"], g_cm=g, alpha=r["0"]["alpha"],
                                        cgg=r["0"]["cgg"], vx=r["0"]["vx"])
    return out


def ac_values(output: str, temps: Sequence[float], vdds: Sequence[float],
              points: int | None = None) -> dict[Point, AcCurves]:
    """The small-signal run's curves by (temperature, supply); the operating point must be the
    held one (outputs and inputs at VCM within 1 uV)."""
    n = ac_points() if points is None else points
    tags = ("acop", "acv", "aci")
    pts = [(num(t), num(v)) for t in temps for v in vdds]
    op = _tagged(output, "acop", tags, ("temp", "vdd"), pts, ("idd", "vop", "von", "vxp", "vxn"))
    kk = [str(k) for k in range(n)]
    rv = _tagged(output, "acv", tags, ("temp", "vdd", "k"), [p + (k,) for p in pts for k in kk],
                 ("f", "tvr", "tvi", "ar", "ai", "yr", "yi"))
    ri = _tagged(output, "aci", tags, ("temp", "vdd", "k"), [p + (k,) for p in pts for k in kk],
                 ("f", "tir", "tii"))
    out = {}
    for t in temps:
        for v in vdds:
            key = (num(t), num(v))
            o = op[key]
            off = max(abs(o[x]) for x in ("vop", "von", "vxp", "vxn"))
            if off > 1e-6:
                raise OtaBenchError(f"{t:g} C {v:g} V: the AC bench's operating point is {off:.3g} V "
                                    "off VCM (the DC holds did not hold)")
            V = [rv[key + (k,)] for k in kk]
            I = [ri[key + (k,)] for k in kk]
            f = np.array([r["f"] for r in V], dtype=np.float64)
            fi = np.array([r["f"] for r in I], dtype=np.float64)
            if not np.allclose(f, fi, rtol=1e-5, atol=0):
                raise OtaBenchError(f"{t:g} C {v:g} V: the two AC runs' frequencies differ")

            def cplx(rows: list[dict[str, float]], re_: str, im: str) -> CArray:
                return np.array([r[re_] + 1j * r[im] for r in rows], dtype=np.complex128)
            out[(t, v)] = AcCurves(f=f, tv=cplx(V, "tvr", "tvi"), a=cplx(V, "ar", "ai"),
                                   y=cplx(V, "yr", "yi"), ti=cplx(I, "tir", "tii"))
    return out


# ------------------------------------------------------------------ predictions (pure)
def tau_from_ft(f_t: float) -> float:
    """The closed loop's time constant 1 / (2 pi f_T) of a loop that crosses unity at f_T."""
    if not (f_t > 0 and math.isfinite(f_t)):
        raise OtaBenchError(f"f_T {f_t!r} is not a positive frequency")
    return 1.0 / (2 * math.pi * f_t)


def bench_clock() -> project_clock.Clock:
    """The integrator bench's clock: the spec table's f_clock with the project's windows."""
    return project_clock.Clock.of(load_table().clock.f_clock)


@dataclass(frozen=True)
class PhaseTimes:
    """The lengths within one period of the bench's clock: the period, the two windows (start of
    rise to start of fall) and the gaps between them, which sit at the az phase's current
    (steering off)."""

    period: float
    t_az: float
    t_int: float

    @staticmethod
    def of(clock: project_clock.Clock, int_scale: float = 1.0) -> "PhaseTimes":
        """Period 0 of the clock's schedule (int windows `int_scale` times long)."""
        p = clock.schedule(1, int_scale).periods[0]
        return PhaseTimes(period=p.end - p.start, t_az=p.az.length, t_int=p.int.length)

    @property
    def t_gaps(self) -> float:
        g = self.period - self.t_az - self.t_int
        if not g >= 0:
            raise OtaBenchError(f"windows {self.t_az:g} + {self.t_int:g} s exceed the period {self.period:g} s")
        return g


def idd_predicted(i_az: float, i_int: float, clock: PhaseTimes | None = None,
                  i_gap: float | None = None) -> float:
    """The period average (I_az t_az + I_int t_int + I_gap t_gaps) / T; the gaps sit at the az
    phase's level unless `i_gap` says otherwise."""
    gap = i_az if i_gap is None else i_gap
    for name, i in (("I_az", i_az), ("I_int", i_int), ("I_gap", gap)):
        if not (i > 0 and math.isfinite(i)):
            raise OtaBenchError(f"{name} = {i!r} is not a current drawn from VDD")
    clock = clock or PhaseTimes.of(bench_clock())
    return (i_az * clock.t_az + i_int * clock.t_int + gap * clock.t_gaps) / clock.period


def cm_residual(i_cm: float, g_cm: float) -> float:
    """The output CM offset the CM loop leaves: I_cm / G_cm (I_cm pushed into the outputs;
    G_cm > 0 for a loop that pushes back)."""
    if not (g_cm > 0 and math.isfinite(g_cm)):
        raise OtaBenchError(f"G_cm = {g_cm!r} S: the CM loop does not push back (a loop of the wrong sense)")
    if not math.isfinite(i_cm):
        raise OtaBenchError(f"I_cm = {i_cm!r} is not a current")
    return i_cm / g_cm


def cm_predicted(loop: CmLoop, az_vocm: float = 0.0) -> float:
    """The int phase's end-of-window output CM - VCM: the az phase's output CM (the level the
    CM detector is reset against, since cmd only sees changes from there) plus the residual
    the loop leaves."""
    return az_vocm + loop.residual


def static_gain_db(vd_a: float, vd_b: float, vx_a: float, vx_b: float) -> float:
    """|delta vd_out| / |delta vd_x| between two static closed-loop states, in dB."""
    dvo, dvx = abs(vd_b - vd_a), abs(vx_b - vx_a)
    if not (dvo > 0 and dvx > 0 and math.isfinite(dvo / dvx)):
        raise OtaBenchError(f"states vd_out {vd_a:.6g}, {vd_b:.6g} V, vd_x {vx_a:.6g}, {vx_b:.6g} V "
                            "do not make a gain")
    return 20 * math.log10(dvo / dvx)


@dataclass(frozen=True)
class TailFit:
    """A time constant fitted to log|vd - vd_final| over [t0, t1]."""

    tau: float
    t0: float
    t1: float
    points: int
    rms: float  # RMS of the fit's residual in ln


# The tail window: from |vd - vd_final| = 2.5 % of the step down to 0.025 % (two decades, 4.6
# time constants): below the first bound the input pair is within some mV of balance (linear);
# the second stays 10x above the slow drifts and the simulator's floor of the 0.4 V step (a
# few uV; the error is 4 uV at the end of the window at tt 27 C).
TAIL_WINDOW: Final = (0.025, 0.00025)
TAIL_MIN_POINTS: Final = 20


def fit_tail(t: Array, vd: Array, vd_final: float, step: float,
             window: tuple[float, float] = TAIL_WINDOW) -> TailFit:
    """Fit ln|vd - vd_final| = a - t / tau over the first stretch that runs from the first
    time |vd - vd_final| falls below window[0] * |step| to the first time it falls below
    window[1] * |step| (the step's linear tail after slewing). The stretch must hold at least
    TAIL_MIN_POINTS samples, the error must keep one sign over it, and the slope must fall."""
    if t.shape != vd.shape or t.size < 2 or not np.all(np.diff(t) > 0):
        raise OtaBenchError("tail: times must ascend, one value per time")
    hi, lo = window[0] * abs(step), window[1] * abs(step)
    if not hi > lo > 0:
        raise OtaBenchError(f"tail window {window} of step {step!r}")
    err = vd - vd_final
    below = np.nonzero(np.abs(err) < hi)[0]
    if below.size == 0:
        raise OtaBenchError(f"the error never falls below {hi:.3g} V")
    k0 = int(below[0])
    done = np.nonzero(np.abs(err[k0:]) < lo)[0]
    if done.size == 0:
        raise OtaBenchError(f"the error never falls below {lo:.3g} V")
    k1 = k0 + int(done[0])
    seg = slice(k0, k1)
    if k1 - k0 < TAIL_MIN_POINTS:
        raise OtaBenchError(f"the tail holds {k1 - k0} samples; at least {TAIL_MIN_POINTS} are needed")
    e = err[seg]
    if not (np.all(e > 0) or np.all(e < 0)):
        raise OtaBenchError("the error changes sign inside the tail window: not an exponential tail")
    x, y = t[seg], np.log(np.abs(e))
    slope, icpt = np.polyfit(x, y, 1)
    if not slope < 0:
        raise OtaBenchError(f"the tail does not decay (slope {slope:.4g} / s)")
    rms = float(np.sqrt(np.mean((y - (slope * x + icpt)) ** 2)))
    return TailFit(tau=float(-1.0 / slope), t0=float(x[0]), t1=float(x[-1]), points=k1 - k0, rms=rms)


# ------------------------------------------------------------------ cross-check judgements (pure)
# settle: tau_AC / tau_fit. tau = 1/(2 pi f_T) is the single-pole estimate: the closed loop's
# pole of a one-pole loop of DC gain T0 sits at f_T sqrt((1 + T0)/(T0 - 1)), 5 % above f_T at
# T0 = 20, and the loop's further poles and zeros (phase margin 82 to 85 deg here) move it by
# some % more; the estimate runs slow. Measured on the reference netlist where the tail is the
# loop's (tests/test_crosscheck_ota.py, 2026-12-17): 1.08 to 1.15 on the bench's step at tt 27 C
# 1.2 V and ff 85 C 1.2 V, 1.15 to 1.18 on a 4 mV step at all three conditions. 0.75 .. 1.6
# holds those; a tau off by 2x either way falls outside (2 x 1.08 = 2.16; 1.18 / 2 = 0.59).
# (At ss -20 C 1.08 V the bench's 0.4 V step gives 2.5: its error falls with 3.4 ns from 35 to
# 49 ns into the window, overshoots through zero at about 52 ns and comes back to 1.5e-4 V at
# about 68 ns, which the small-signal loop does not do (its 4 mV step there gives 1.15); the
# cause is not established here; the check fails there.)
SETTLE_BAND: Final = (0.75, 1.6)
# idd: the period average within +-10 %; the az window's average (the az phase is static after
# the reset's first ns) within +-5 % of I_az; the int window's average carries the slewing
# current on top of I_int, so I_int / window average lies in 0.8 .. 1.02; the gap between the
# windows (both clocks low, steering off) within +-10 % of the az level. Measured on the
# reference netlist (tests/test_crosscheck_ota.py, 2026-12-17): period 0.989 to 1.027, az 0.996
# to 1.001, int 0.915 to 0.945, gap 0.966 to 0.987. A phase's current taken for the other's fails the
# window checks (54 against 134 uA at tt 27 C); the gaps put at the int level fail the gap's.
IDD_PERIOD_REL: Final = 0.10
IDD_AZ_REL: Final = 0.05
IDD_INT_BAND: Final = (0.8, 1.02)
IDD_GAP_REL: Final = 0.10
# dc gain: the AC gain is the slope at vd = 0, method 1 the secant over -+0.38 V, which the
# output devices' conductance (it rises as their VDS shrinks) lowers by a fraction of a dB;
# 3 dB holds that and a factor of 2 (6 dB) falls outside.
GAIN_DB: Final = 3.0
# cm: predicted / transient, same sign. The prediction is az_vocm + I_cm / G_cm (cm_predicted):
# measured on the reference netlist (2026-12-17) 0.93 to 1.03 against the static CM of a 4 mV
# step (the loop at zero swing) at the three conditions, and 1.00 (ff 85 C) and 1.20 (tt 27 C)
# against the bench's figure with the loop at the end-of-int swing; at tt the bench's CM is
# still ringing at the end of the 78 ns window (-1.29 mV there, -1.42 mV 700 ns later, where
# the ratio is 1.10). 0.67 .. 1.5 holds those and a factor of 2 either way falls outside
# (1.20 / 2 = 0.60; 0.93 x 2 = 1.86). (At ss -20 C 1.08 V the bench's figure gives 4.5: the CM
# detector's sense node cmd is not back at VCM at the end of the az window there (-1.2 mV in
# the bench's run, printed by the test; its reset switch is W = 1 um), so the loop's reference
# is off; the check fails there.)
CM_BAND: Final = (0.67, 1.5)
CM_FLOOR: Final = 0.2e-3  # V: below this the transient's CM makes no ratio


def judge_settle(tau_ac: float, taus_tran: Sequence[float], band: tuple[float, float] = SETTLE_BAND
                 ) -> list[float]:
    """tau_AC / tau_fit for every step given (both directions); each must lie in the band.
    Returns the ratios."""
    if not taus_tran:
        raise CrossCheckError("no transient tail given")
    out = []
    lo, hi = band
    for k, tt in enumerate(taus_tran):
        if not (tt > 0 and math.isfinite(tt) and tau_ac > 0 and math.isfinite(tau_ac)):
            raise CrossCheckError(f"step {k}: tau_AC {tau_ac!r}, tau_fit {tt!r}: not time constants")
        r = tau_ac / tt
        if not lo < r < hi:
            raise CrossCheckError(f"step {k}: tau_AC {tau_ac * 1e9:.3f} ns / tau_fit {tt * 1e9:.3f} ns "
                                  f"= {r:.3f}, outside {lo}..{hi}")
        out.append(r)
    return out


@dataclass(frozen=True)
class IddWindows:
    """The transient's VDD current averaged over period 3, its az window, its int window and
    the gap between the two windows."""

    period: float
    az: float
    int_: float
    gap: float


def judge_idd(i_az: float, i_int: float, tran: IddWindows, clock: PhaseTimes | None = None,
              i_gap: float | None = None) -> dict[str, float]:
    """The operating points' currents against the transient's averages: the period (the
    prediction of idd_predicted), the az window, the int window and the gap between them (at
    the level the prediction gives the gaps). Returns the ratios predicted / transient."""
    gap = i_az if i_gap is None else i_gap
    pred = idd_predicted(i_az, i_int, clock, gap)
    for name, x in (("period", tran.period), ("az window", tran.az), ("int window", tran.int_),
                    ("gap", tran.gap)):
        if not (x > 0 and math.isfinite(x)):
            raise CrossCheckError(f"transient {name} average {x!r} is not a current drawn from VDD")
    r = {"period": pred / tran.period, "az": i_az / tran.az, "int": i_int / tran.int_, "gap": gap / tran.gap}
    if abs(r["period"] - 1) > IDD_PERIOD_REL:
        raise CrossCheckError(f"period average: predicted {pred * 1e6:.2f} uA, transient "
                              f"{tran.period * 1e6:.2f} uA ({r['period']:.3f}), outside 1 +- {IDD_PERIOD_REL}")
    if abs(r["az"] - 1) > IDD_AZ_REL:
        raise CrossCheckError(f"az window: I_az {i_az * 1e6:.2f} uA, transient {tran.az * 1e6:.2f} uA "
                              f"({r['az']:.3f}), outside 1 +- {IDD_AZ_REL}")
    lo, hi = IDD_INT_BAND
    if not lo < r["int"] < hi:
        raise CrossCheckError(f"int window: I_int {i_int * 1e6:.2f} uA, transient {tran.int_ * 1e6:.2f} uA "
                              f"({r['int']:.3f}), outside {lo}..{hi}")
    if abs(r["gap"] - 1) > IDD_GAP_REL:
        raise CrossCheckError(f"gap: predicted at {gap * 1e6:.2f} uA, transient {tran.gap * 1e6:.2f} uA "
                              f"({r['gap']:.3f}), outside 1 +- {IDD_GAP_REL}")
    return r


def cm_figure(vc3: float, vc5: float) -> float:
    """ota.cm's figure: of the two end-of-int CMs the one of greater magnitude, signed."""
    return vc3 if abs(vc3) >= abs(vc5) else vc5


def judge_cm(predicted: float, vc3: float, vc5: float, band: tuple[float, float] = CM_BAND) -> float:
    """The predicted end-of-int CM against the transient's figure (cm_figure of the two
    steps): the same sign and predicted / figure in the band; a figure below CM_FLOOR makes
    no ratio and fails. Returns the ratio."""
    fig = cm_figure(vc3, vc5)
    if not (math.isfinite(fig) and math.isfinite(predicted)):
        raise CrossCheckError(f"CM figures {vc3!r}, {vc5!r} or prediction {predicted!r} not finite")
    if abs(fig) < CM_FLOOR:
        raise CrossCheckError(f"transient CM {fig * 1e3:.3f} mV is below {CM_FLOOR * 1e3:g} mV: no ratio")
    r = predicted / fig
    lo, hi = band
    if not r > 0:
        raise CrossCheckError(f"predicted {predicted * 1e3:+.3f} mV, transient {fig * 1e3:+.3f} mV: "
                              "opposite signs")
    if not lo < r < hi:
        raise CrossCheckError(f"predicted {predicted * 1e3:+.3f} mV / transient {fig * 1e3:+.3f} mV = "
                              f"{r:.3f}, outside {lo}..{hi}")
    return r


def judge_gain(ac_db: float, tran_db: float, band_db: float = GAIN_DB) -> float:
    """The AC DC gain against method 1's, within band_db. Returns AC - method 1 in dB."""
    if not (math.isfinite(ac_db) and math.isfinite(tran_db)):
        raise CrossCheckError(f"gains {ac_db!r}, {tran_db!r} dB are not finite")
    d = ac_db - tran_db
    if abs(d) > band_db:
        raise CrossCheckError(f"AC DC gain {ac_db:.2f} dB, static closed-loop gain {tran_db:.2f} dB: "
                              f"{d:+.2f} dB apart, more than {band_db:g} dB")
    return d


# ------------------------------------------------------------------ runs and the corner table
Condition = tuple[str, float, float]  # library section, temperature C, supply V


def _tag(section: str, temps: Sequence[float], vdds: Sequence[float]) -> str:
    s = f"{section}_{'_'.join(num(t) for t in temps)}C_{'_'.join(num(v) for v in vdds)}V"
    return s.replace("-", "m")


def by_section(conditions: Sequence[Condition]) -> dict[str, tuple[tuple[float, ...], tuple[float, ...]]]:
    """Section -> (temperatures, supplies) one run there covers (the cross of those asked)."""
    if not conditions:
        raise OtaBenchError("no conditions given")
    out: dict[str, tuple[set[float], set[float]]] = {}
    for c, t, v in conditions:
        ts, vs = out.setdefault(c, (set(), set()))
        ts.add(t)
        vs.add(v)
    return {c: (tuple(sorted(ts)), tuple(sorted(vs))) for c, (ts, vs) in out.items()}


def op_job(nl: Netlist, section: str, temps: Sequence[float], vdds: Sequence[float]
           ) -> Job[dict[Point, OpResult]]:
    deck = op_deck(nl, section, temps, vdds)
    return Job(f"op_{_tag(section, temps, vdds)}", deck, lambda s: op_values(s, nl.sub, temps, vdds))


def cmloop_job(nl: Netlist, section: str, temps: Sequence[float], vdds: Sequence[float]
               ) -> Job[dict[tuple[float, float, float], CmLoop]]:
    deck = cmloop_deck(nl, section, temps, vdds)
    return Job(f"cmloop_{_tag(section, temps, vdds)}", deck, lambda s: cmloop_values(s, temps, vdds))


def ac_job(nl: Netlist, section: str, temps: Sequence[float], vdds: Sequence[float]
           ) -> Job[dict[Point, AcCurves]]:
    deck = ac_deck(nl, section, temps, vdds)
    return Job(f"ac_{_tag(section, temps, vdds)}", deck, lambda s: ac_values(s, temps, vdds))


@dataclass(frozen=True)
class CornerRow:
    """One condition's line of the README's table."""

    corner: str
    temp: float
    vdd: float
    idd_az: float  # A
    idd_int: float  # A
    dc_gain_db: float
    ugf: float  # Hz
    pm: float  # deg
    f_t: float  # Hz, the integrate phase's loop
    pm_loop: float  # deg

    def cells(self) -> list[str]:
        return [self.corner, f"{self.temp:g}", f"{self.vdd:g}", f"{self.idd_az * 1e6:.1f}",
                f"{self.idd_int * 1e6:.1f}", f"{self.dc_gain_db:.1f}", f"{self.ugf / 1e6:.1f}",
                f"{self.pm:.1f}", f"{self.f_t / 1e6:.1f}", f"{self.pm_loop:.1f}"]


TABLE_HEAD: Final = ("corner", "T (C)", "VDD (V)", "IDD az (uA)", "IDD int (uA)", "DC gain (dB)",
                     "UGF (MHz)", "PM (deg)", "loop f_T (MHz)", "loop PM (deg)")


def table_lines(rows: Sequence[CornerRow]) -> list[str]:
    """The rows as a Markdown table."""
    out = ["| " + " | ".join(TABLE_HEAD) + " |", "|" + "---|" * len(TABLE_HEAD)]
    out += ["| " + " | ".join(r.cells()) + " |" for r in rows]
    return out


def corner_table(netlist: Path, conditions: Sequence[Condition], out: Path, workers: int = 3,
                 name: str = NAME) -> list[CornerRow]:
    """For each condition: the az and int phases' VDD currents (operating-point bench), the
    OTA's DC gain, unity-gain frequency and phase margin, and the integrate loop's f_T and
    phase margin (small-signal bench). One operating-point and one AC run per library section,
    at most `workers` at a time, each in its folder under `out`. Any failed run raises."""
    nl = Netlist.of(netlist, name)
    groups = by_section(conditions)
    op_jobs = [op_job(nl, c, ts, vs) for c, (ts, vs) in groups.items()]
    ac_jobs = [ac_job(nl, c, ts, vs) for c, (ts, vs) in groups.items()]
    ops = run_jobs(op_jobs, out, workers)
    acs = run_jobs(ac_jobs, out, workers)
    bad = [o for o in list(ops) + list(acs) if not o.ok]
    if bad:
        raise OtaBenchError("; ".join(f"{o.name}: {o.error}" for o in bad))
    opv = {c: o.value for c, o in zip(groups, ops)}
    acv = {c: o.value for c, o in zip(groups, acs)}
    rows = []
    for c, t, v in conditions:
        op, ac = opv[c], acv[c]
        assert op is not None and ac is not None
        f = ac[(t, v)].figures()
        rows.append(CornerRow(corner=c, temp=t, vdd=v, idd_az=op[(t, v)].az.idd, idd_int=op[(t, v)].int_.idd,
                              dc_gain_db=f.dc_gain_db, ugf=f.ugf, pm=f.pm, f_t=f.f_t, pm_loop=f.pm_loop))
    return rows
