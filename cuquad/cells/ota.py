"""The fully differential OTA: schematic netlist from one OtaVariant.

Every device is a row of DEVICES (instance name, kind, nets, and the variant fields that size
it); `ota_netlist` writes them in that order, so a device is added in one place. Nets in
capitals are ports (PORTS, in the subcircuit's order); the others are internal nodes:
  tail (input pair's tail), d1/d2 (input pair drains, nMOS diodes), s7/s8 and s5/s6 (sources
  of the steering devices, switched by M7C/M8C and M5C/M6C), k5/k6 (M5/M6 drains under the
  pMOS cascodes M5K/M6K), k7/k8 (M7/M8 drains under the nMOS cascodes M7K/M8K), nb and vcp
  (pMOS cascode bias), vcn (nMOS cascode bias), cmd and cmr (CM detector and its reference),
  tc (comparator tail), d9/d10 (comparator drains), pc (pMOS reference gate: drives
  M5/M5B/M6/M6B), kp (MP's drain under MPK).

The layout and the LEF are not built yet: `ota` returns the netlist with both marked not
built (cuquad.cells.view.SchematicView), and the flow runs only the schematic benches.
"""

from __future__ import annotations

from dataclasses import dataclass
from typing import Final

from cuquad import pdk
from cuquad.cells.view import SchematicView
from cuquad.variant import NFET_KIND, OTA_GROUPS, FetGroup, OtaVariant

# Port order of the subcircuit: the bias current is drawn out of IBIAS; AZ and INT are the
# two phase clocks (az: auto-zero, outputs reset to VCM; int: integrate, steering on); INTB
# is INT's complement.
PORTS: Final[tuple[str, ...]] = ("IBIAS", "VDD", "VSS", "VCM", "AZ", "INT", "INTB", "INP", "INN",
                                 "OUTP", "OUTN")
# Why the views other than the netlist are absent.
NOT_BUILT_REASON: Final = "layout not built (a later issue)"

NFET: Final = "n"
PFET: Final = "p"
CAP: Final = "c"
MODEL: Final[dict[str, str]] = {NFET: pdk.NFET_LVT, PFET: pdk.PFET_LVT, CAP: pdk.CAP_MIM}


@dataclass(frozen=True)
class Row:
    """One device of the table: a transistor's nets are (drain, gate, source, body) and `size`
    names its device group (a FetGroup field of the variant: kind, unit W and L, and this
    device's count); a capacitor's nets are (plus: met4 top plate, minus: met3 bottom plate)
    and `size` names its count field (square units of side `cap_side`)."""

    name: str
    kind: str
    nets: tuple[str, ...]
    size: str


def _fets(group: str, *devices: tuple[str, str, str, str, str]) -> tuple[Row, ...]:
    kind = NFET if OTA_GROUPS[group][0] == NFET_KIND else PFET
    return tuple(Row(name, kind, (d, g, s, b), group) for name, d, g, s, b in devices)


# The devices in netlist order.
DEVICES: Final[tuple[Row, ...]] = (
    # bias: MB1 is the diode on IBIAS; MB2 mirrors it into the nMOS diode MB3; MB4 sinks that
    # current from the long pMOS diode MB5, whose gate is the cascode bias vcp
    *_fets("bias_p", ("XMB1", "IBIAS", "IBIAS", "VDD", "VDD"), ("XMB2", "nb", "IBIAS", "VDD", "VDD")),
    *_fets("bias_n", ("XMB3", "nb", "nb", "VSS", "VSS"), ("XMB4", "vcp", "nb", "VSS", "VSS")),
    *_fets("vcp", ("XMB5", "vcp", "vcp", "VDD", "VDD")),
    # nMOS cascode bias: MB7 (a bias_p unit group) feeds the long nMOS diode MB6 (node vcn)
    *_fets("bias_p", ("XMB7", "vcn", "IBIAS", "VDD", "VDD")),
    *_fets("vcn", ("XMB6", "vcn", "vcn", "VSS", "VSS")),
    # input stage: tail M0, pMOS pair M1/M2 (body VDD), nMOS diode loads M3/M4
    *_fets("bias_p", ("XM0", "tail", "IBIAS", "VDD", "VDD")),
    *_fets("in_pair", ("XM1", "d1", "INP", "tail", "VDD"), ("XM2", "d2", "INN", "tail", "VDD")),
    *_fets("diode_n", ("XM3", "d1", "d1", "VSS", "VSS"), ("XM4", "d2", "d2", "VSS", "VSS")),
    # nMOS output mirrors M7/M8, steering M7B/M8B switched at their sources by M7C/M8C (INT),
    # both under the nMOS cascodes M7K/M8K (gate vcn)
    *_fets("out_n", ("XM7", "k7", "d1", "VSS", "VSS"), ("XM8", "k8", "d2", "VSS", "VSS")),
    *_fets("steer_n", ("XM7B", "k7", "d1", "s7", "VSS"), ("XM8B", "k8", "d2", "s8", "VSS")),
    *_fets("sw_n", ("XM7C", "s7", "INT", "VSS", "VSS"), ("XM8C", "s8", "INT", "VSS", "VSS")),
    *_fets("casc_n", ("XM7K", "OUTP", "vcn", "k7", "VSS"), ("XM8K", "OUTN", "vcn", "k8", "VSS")),
    # pMOS output sources M5/M6 (gate pc), steering M5B/M6B switched by M5C/M6C (INTB),
    # through the cascodes M5K/M6K (gate vcp)
    *_fets("out_p", ("XM5", "k5", "pc", "VDD", "VDD"), ("XM6", "k6", "pc", "VDD", "VDD")),
    *_fets("steer_p", ("XM5B", "k5", "pc", "s5", "VDD"), ("XM6B", "k6", "pc", "s6", "VDD")),
    *_fets("sw_p", ("XM5C", "s5", "INTB", "VDD", "VDD"), ("XM6C", "s6", "INTB", "VDD", "VDD")),
    *_fets("casc_p", ("XM5K", "OUTP", "vcp", "k5", "VDD"), ("XM6K", "OUTN", "vcp", "k6", "VDD")),
    # output reset to VCM in the az phase
    *_fets("reset", ("XM17", "OUTP", "AZ", "VCM", "VSS"), ("XM18", "OUTN", "AZ", "VCM", "VSS")),
    # dynamic CM detector: C3/C4 from the outputs to cmd, C5 cmd to VCM, C6 cmr to VCM
    Row("XC3", CAP, ("OUTP", "cmd"), "nc3"),
    Row("XC4", CAP, ("OUTN", "cmd"), "nc3"),
    Row("XC5", CAP, ("cmd", "VCM"), "nc5"),
    Row("XC6", CAP, ("cmr", "VCM"), "nc6"),
    # its reset to VCM in the az phase
    *_fets("cm_reset", ("XM19", "cmd", "AZ", "VCM", "VSS"), ("XM20", "cmr", "AZ", "VCM", "VSS")),
    # CM comparator: tail M11, M9 (gate cmd) / M10 (gate cmr), diodes M12/M15, M13 mirrors M12
    *_fets("bias_p", ("XM11", "tc", "IBIAS", "VDD", "VDD")),
    *_fets("cmp", ("XM9", "d9", "cmd", "tc", "VDD"), ("XM10", "d10", "cmr", "tc", "VDD")),
    *_fets("cm_mirror", ("XM12", "d9", "d9", "VSS", "VSS"), ("XM15", "d10", "d10", "VSS", "VSS"),
           ("XM13", "pc", "d9", "VSS", "VSS")),
    # pMOS reference MP (gate pc) with its cascode MPK (gate vcp): the diode that sets pc
    *_fets("ref", ("XMP", "kp", "pc", "VDD", "VDD")),
    *_fets("refk", ("XMPK", "pc", "vcp", "kp", "VDD")),
)


@dataclass(frozen=True)
class Device:
    """A device of a variant: the row's nets and kit model with its sizes (um) and count."""

    name: str
    model: str
    nets: tuple[str, ...]
    w: float
    l: float
    m: int


def devices(v: OtaVariant) -> tuple[Device, ...]:
    """The devices of `v` in netlist order: a transistor's sizes from its group entry, a
    capacitor's from cap_side and its count field."""
    out = []
    for r in DEVICES:
        if r.kind == CAP:
            out.append(Device(r.name, MODEL[CAP], r.nets, float(v.cap_side), float(v.cap_side), int(getattr(v, r.size))))
        else:
            g: FetGroup = getattr(v, r.size)
            out.append(Device(r.name, g.model, r.nets, float(g.w), float(g.l), g.count(r.name)))
    return tuple(out)


def _num(x: float) -> str:
    return f"{x:.6g}"


def ota_netlist(v: OtaVariant) -> str:
    """The `.subckt` of the OTA with the kit's model names; sizes in um (the kit's library sets
    scale=1u)."""
    lines = [
        f"* {v.name}: fully differential OTA (cuquad cell ota), variant {v.name!r}; generated by "
        f"cuquad.cells.ota from the variant",
        f"* variant conditions: vdd {_num(v.vdd)} V, vcm {_num(v.vcm)} V, ibias {_num(v.ibias)} A; "
        f"CM detector unit {_num(v.cap_side)} x {_num(v.cap_side)} um "
        f"({v.c_unit * 1e15:.2f} fF nominal): C3 = C4 {v.nc3}, C5 {v.nc5}, C6 {v.nc6} units",
        f".subckt {v.name} {' '.join(PORTS)}",
    ]
    for d in devices(v):
        # m and the kit's mismatch multiplier mult (pdk.multiplied: the models' delvto and
        # carea terms scale by 1/sqrt(mult)); checked by tests/test_mismatch_mult.py
        lines.append(f"{d.name} {' '.join(d.nets)} {d.model} W={_num(d.w)} L={_num(d.l)} {pdk.multiplied(d.m)}")
    lines.append(f".ends {v.name}")
    return "\n".join(lines) + "\n"


def ota(v: OtaVariant) -> SchematicView:
    """The OTA's views made together from one variant: the netlist; its layout and LEF are
    not built (None, with the reason)."""
    pdk.kit_dir(v.kit)  # a missing PDK_ROOT or kit fails here, before anything is written
    return SchematicView(name=v.name, ports=PORTS, netlist=ota_netlist(v), not_built=NOT_BUILT_REASON)
