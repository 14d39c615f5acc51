"""Schematic netlist of the switched-capacitor branch."""

from __future__ import annotations

from cuquad import pdk
from cuquad.variant import BranchVariant

# Port order of the subcircuit. SWP/SWN: switched (bottom, met3) plates; FRP/FRN: free
# (top, capm) plates; VCM: switch sources; PHI: switch gates (reset clock); VSS: substrate,
# switch bodies and the dummy units.
PORTS: tuple[str, ...] = ("SWP", "SWN", "FRP", "FRN", "VCM", "PHI", "VSS")


def _num(x: float) -> str:
    return f"{x:.6g}"


def unit_names(v: BranchVariant) -> list[tuple[str, str]]:
    """(instance name, side) of every unit in array order: side 'P', 'N' or 'D' (dummy)."""
    out: list[tuple[str, str]] = []
    count = {"P": 0, "N": 0, "D": 0}
    d = v.dummy_ring
    for r in range(v.rows + 2 * d):
        for c in range(v.cols + 2 * d):
            ar, ac = r - d, c - d
            side = v.side_of(ar, ac) if 0 <= ar < v.rows and 0 <= ac < v.cols else "D"
            count[side] += 1
            out.append((f"XC{side}{count[side]}", side))
    return out


def netlist(v: BranchVariant) -> str:
    """The `.subckt` of the branch with the kit's model names; sizes in um (the kit's
    library sets scale=1u)."""
    w, l = _num(v.unit_w), _num(v.unit_l)
    lines = [
        f"* {v.name}: switched-capacitor branch, {v.units_per_side} units of "
        f"{v.unit_w} x {v.unit_l} um a side ({v.c_nominal * 1e15:.2f} fF nominal), "
        f"switches {pdk.NFET_LVT} W={_num(v.sw_w)} L={_num(v.sw_l)}",
        f".subckt {v.name} {' '.join(PORTS)}",
        f"XSP SWP PHI VCM VSS {pdk.NFET_LVT} W={_num(v.sw_w)} L={_num(v.sw_l)} nf=1",
        f"XSN SWN PHI VCM VSS {pdk.NFET_LVT} W={_num(v.sw_w)} L={_num(v.sw_l)} nf=1",
    ]
    plates = {"P": ("FRP", "SWP"), "N": ("FRN", "SWN"), "D": ("VSS", "VSS")}
    for name, side in unit_names(v):
        top, bot = plates[side]
        lines.append(f"{name} {top} {bot} {pdk.CAP_MIM} W={w} L={l}")
    lines.append(f".ends {v.name}")
    return "\n".join(lines) + "\n"
