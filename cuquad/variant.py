"""Variants: one frozen dataclass per cell, checked when made, before any file is written."""

from __future__ import annotations

import math
from dataclasses import dataclass, field, fields
from typing import Final

from cuquad import clock, pdk

# The project's one common-mode voltage (V): the sources of the branch's reset switches and the
# level the OTA's outputs and its CM detector are reset to in the az phase. It was chosen with
# the OTA (see the README); every variant takes it as its default `vcm`.
VCM: Final[float] = 0.40


class VariantError(ValueError):
    """A variant parameter breaks a rule; the message names the parameter and the rule."""


def _positive(name: str, value: float) -> None:
    if not value > 0:
        raise VariantError(f"{name}: {value!r} must be greater than zero")


def _grid(name: str, value: float) -> None:
    if not pdk.on_grid(value):
        raise VariantError(f"{name}: {value!r} um is off the {pdk.GRID} um manufacturing grid")


@dataclass(frozen=True)
class BranchVariant:
    """The switched-capacitor branch: a differential pair of MIM unit arrays whose
    switched (bottom, met3) plates are reset to VCM by nfet_01v8_lvt switches whose
    sources sit at VCM, so VGS(on) = VDD - VCM whatever the signal.

    Sizes in um, capacitance in F, voltages in V.
    """

    name: str = "branch"
    kit: str = pdk.KIT
    c_side: float = 0.5e-12  # capacitance of each side (the band-pass set's C1)
    unit_w: float = 7.755  # drawn capm width of one unit
    unit_l: float = 7.755  # drawn capm length of one unit
    rows: int = 2  # rows of active units (both sides interleaved)
    cols: int = 4  # columns of active units
    dummy_ring: int = 1  # rings of dummy units around the active array
    cap_tolerance: float = 0.005  # |c_side / (n * C_unit) - 1| allowed
    sw_w: float = 10.0  # switch width
    sw_l: float = 0.5  # switch length
    vcm: float = VCM  # common-mode voltage at the switch sources
    vdd: float = 1.2  # nominal supply, the clock high level

    def __post_init__(self) -> None:
        if not self.name.isidentifier():
            raise VariantError(f"name: {self.name!r} must be a plain identifier (a SPICE and GDS cell name)")
        if self.kit != pdk.KIT:
            raise VariantError(f"kit: {self.kit!r} is not supported; the only kit is {pdk.KIT!r}")
        for field in ("c_side", "unit_w", "unit_l", "sw_w", "sw_l", "vcm", "vdd", "cap_tolerance"):
            _positive(field, float(getattr(self, field)))
        for field in ("unit_w", "unit_l", "sw_w", "sw_l"):
            _grid(field, float(getattr(self, field)))
        for field in ("rows", "cols"):
            if int(getattr(self, field)) < 1:
                raise VariantError(f"{field}: {getattr(self, field)!r} must be a whole number of 1 or more")
        if self.dummy_ring < 1:
            raise VariantError(f"dummy_ring: {self.dummy_ring!r} must be 1 or more (the array has dummies)")
        if self.sw_l < pdk.NFET_L_MIN:
            raise VariantError(f"sw_l: {self.sw_l} um is below the minimum L of {pdk.NFET_LVT}, {pdk.NFET_L_MIN} um")
        if self.sw_w < pdk.NFET_W_MIN:
            raise VariantError(f"sw_w: {self.sw_w} um is below the minimum W of {pdk.NFET_LVT}, {pdk.NFET_W_MIN} um")
        for field in ("unit_w", "unit_l"):
            if float(getattr(self, field)) < pdk.MIM_SIDE_MIN:
                raise VariantError(f"{field}: {getattr(self, field)} um is below the capm width rule, {pdk.MIM_SIDE_MIN} um")
        if self.vcm >= self.vdd:
            raise VariantError(f"vcm: {self.vcm} V must be below vdd, {self.vdd} V, or the switches never turn on")
        if (self.rows * self.cols) % 2:
            raise VariantError(f"rows x cols: {self.rows} x {self.cols} must be even (two equal sides)")
        n_exact = self.c_side / self.c_unit
        n = round(n_exact)
        if n < 1 or abs(n_exact / n - 1) > self.cap_tolerance:
            raise VariantError(
                f"c_side: {self.c_side:.4g} F is {n_exact:.4f} units of {self.c_unit:.4g} F, "
                f"not a whole number within cap_tolerance {self.cap_tolerance}")
        if n != self.units_per_side:
            raise VariantError(
                f"rows x cols: {self.rows} x {self.cols} gives {self.units_per_side} units a side, "
                f"but c_side needs {n}")
        pa, pb = self.centroids()
        if abs(pa[0] - pb[0]) > 1e-9 or abs(pa[1] - pb[1]) > 1e-9:
            raise VariantError(
                f"rows x cols: {self.rows} x {self.cols} has no common-centroid arrangement "
                f"(P at {pa}, N at {pb}); use an even number of columns, each row balanced")

    # ------------------------------------------------------------------ derived figures
    @property
    def c_unit(self) -> float:
        return pdk.mim_cap(self.unit_w, self.unit_l)

    @property
    def units_per_side(self) -> int:
        return self.rows * self.cols // 2

    @property
    def c_nominal(self) -> float:
        """Drawn capacitance of one side by the kit's nominal MIM model."""
        return self.units_per_side * self.c_unit

    def side_of(self, row: int, col: int) -> str:
        """'P' or 'N' for an active unit: mirrored about the centre column, alternating rows."""
        c = col if col < self.cols / 2 else self.cols - 1 - col
        return "P" if (c + row) % 2 == 0 else "N"

    def centroids(self) -> tuple[tuple[float, float], tuple[float, float]]:
        sums = {"P": [0.0, 0.0, 0], "N": [0.0, 0.0, 0]}
        for r in range(self.rows):
            for c in range(self.cols):
                s = sums[self.side_of(r, c)]
                s[0] += c
                s[1] += r
                s[2] += 1
        out = []
        for k in ("P", "N"):
            x, y, n = sums[k]
            if n == 0:
                return ((0.0, 0.0), (1.0, 1.0))
            out.append((x / n, y / n))
        return out[0], out[1]


# ---------------------------------------------------------------------------------------- OTA

# Ranges an OTA variant may take (the OTA's design of record): VCM in V, and the bias current
# drawn out of the IBIAS pin in A (the cell is specified for 5 to 20 uA).
OTA_VCM_MIN: Final[float] = 0.30
OTA_VCM_MAX: Final[float] = 0.50
OTA_IBIAS_MIN: Final[float] = 5e-6
OTA_IBIAS_MAX: Final[float] = 20e-6
# Steering devices (M5B/M6B, M7B/M8B) are this many times their output device (M5/M6, M7/M8)
# in W/L x m.
OTA_STEER_RATIO: Final[int] = 10

NFET_KIND: Final = "n"  # nfet_01v8_lvt
PFET_KIND: Final = "p"  # pfet_01v8_lvt
FET_MODEL: Final[dict[str, str]] = {NFET_KIND: pdk.NFET_LVT, PFET_KIND: pdk.PFET_LVT}


@dataclass(frozen=True)
class FetGroup:
    """One device group of the OTA: transistors of one kind (`n`: nfet_01v8_lvt, `p`:
    pfet_01v8_lvt) built of one unit, W x L in um, and each device's count of units in
    parallel, by instance name in netlist order (`m`). The netlist writes each device as
    `W=<w> L=<l> m=<count> mult=<count>` (cuquad.cells.ota); the drawing of the group reads the
    same entry."""

    kind: str
    w: float
    l: float
    m: tuple[tuple[str, int], ...]

    def devices(self) -> tuple[str, ...]:
        return tuple(name for name, _ in self.m)

    def count(self, device: str) -> int:
        for name, n in self.m:
            if name == device:
                return n
        raise VariantError(f"{device}: not a device of this group ({', '.join(self.devices())})")

    @property
    def model(self) -> str:
        return FET_MODEL[self.kind]

    def strength(self, device: str) -> float:
        """W/L x count of one device of the group."""
        return self.w / self.l * self.count(device)

    def with_counts(self, **counts: int) -> "FetGroup":
        """The group with some devices' counts changed (`XM1=8`)."""
        unknown = sorted(set(counts) - set(self.devices()))
        if unknown:
            raise VariantError(f"{', '.join(unknown)}: not a device of this group ({', '.join(self.devices())})")
        return FetGroup(self.kind, self.w, self.l, tuple((n, counts.get(n, c)) for n, c in self.m))

    def to_json(self) -> dict[str, object]:
        return {"kind": self.kind, "w": self.w, "l": self.l, "m": {n: c for n, c in self.m}}

    @staticmethod
    def from_json(data: object, where: str) -> "FetGroup":
        """A group from its JSON table; anything but the written form raises VariantError."""
        if not isinstance(data, dict) or set(data) != {"kind", "w", "l", "m"}:
            raise VariantError(f"{where}: not a device group's table (kind, w, l, m)")
        m = data["m"]
        if not isinstance(m, dict) or not all(isinstance(k, str) for k in m):
            raise VariantError(f"{where}.m: not a table of device counts")
        return FetGroup(data["kind"], data["w"], data["l"], tuple((k, v) for k, v in m.items()))


def _fets(kind: str, w: float, l: float, **m: int) -> FetGroup:
    return FetGroup(kind, w, l, tuple(m.items()))


def _check_group(name: str, g: object) -> None:
    """A group entry of the OTA: its kind and devices the circuit's (OTA_GROUPS), W and L on
    the grid, L at least the OTA's minimum, W at least the model's minimum, counts whole and
    1 or more."""
    if not isinstance(g, FetGroup):
        raise VariantError(f"{name}: {g!r} is not a device group (FetGroup)")
    kind, devices = OTA_GROUPS[name]
    if g.kind != kind:
        raise VariantError(f"{name}.kind: {g.kind!r} is not the group's kind, {kind!r} ({FET_MODEL[kind]})")
    if g.devices() != devices:
        raise VariantError(f"{name}.m: devices {list(g.devices())} are not the group's, {list(devices)}")
    for part in ("w", "l"):
        value = getattr(g, part)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise VariantError(f"{name}.{part}: {value!r} must be a finite number")
        _grid(f"{name}.{part}", float(value))
    if g.l < pdk.OTA_L_MIN:
        raise VariantError(f"{name}.l: {g.l} um is below the OTA's minimum L, {pdk.OTA_L_MIN} um "
                           f"(specification, devices.ota_l_min)")
    w_min = pdk.PFET_W_MIN if g.kind == PFET_KIND else pdk.NFET_W_MIN
    if g.w < w_min:
        raise VariantError(f"{name}.w: {g.w} um is below the minimum W of {g.model}, {w_min} um")
    for device, n in g.m:
        if isinstance(n, bool) or not isinstance(n, int) or n < 1:
            raise VariantError(f"{name}.{device}: {n!r} must be a whole number of 1 or more")


# The OTA's device groups: each group's kind and its devices in netlist order (the circuit's
# topology: a variant changes sizes and counts, not these).
OTA_GROUPS: Final[dict[str, tuple[str, tuple[str, ...]]]] = {
    "bias_p": (PFET_KIND, ("XMB1", "XMB2", "XMB7", "XM0", "XM11")),
    "bias_n": (NFET_KIND, ("XMB3", "XMB4")),
    "vcp": (PFET_KIND, ("XMB5",)),
    "vcn": (NFET_KIND, ("XMB6",)),
    "in_pair": (PFET_KIND, ("XM1", "XM2")),
    "diode_n": (NFET_KIND, ("XM3", "XM4")),
    "out_n": (NFET_KIND, ("XM7", "XM8")),
    "steer_n": (NFET_KIND, ("XM7B", "XM8B")),
    "sw_n": (NFET_KIND, ("XM7C", "XM8C")),
    "casc_n": (NFET_KIND, ("XM7K", "XM8K")),
    "out_p": (PFET_KIND, ("XM5", "XM6")),
    "steer_p": (PFET_KIND, ("XM5B", "XM6B")),
    "sw_p": (PFET_KIND, ("XM5C", "XM6C")),
    "casc_p": (PFET_KIND, ("XM5K", "XM6K")),
    "reset": (NFET_KIND, ("XM17", "XM18")),
    "cm_reset": (NFET_KIND, ("XM19", "XM20")),
    "cmp": (PFET_KIND, ("XM9", "XM10")),
    "cm_mirror": (NFET_KIND, ("XM12", "XM15", "XM13")),
    "ref": (PFET_KIND, ("XMP",)),
    "refk": (PFET_KIND, ("XMPK",)),
}
# The two halves of the fully differential signal path: each pair has equal counts.
OTA_MATCHED: Final[tuple[tuple[str, str], ...]] = (
    ("XM1", "XM2"), ("XM3", "XM4"), ("XM7", "XM8"), ("XM7B", "XM8B"), ("XM7C", "XM8C"),
    ("XM7K", "XM8K"), ("XM5", "XM6"), ("XM5B", "XM6B"), ("XM5C", "XM6C"), ("XM5K", "XM6K"),
    ("XM17", "XM18"), ("XM19", "XM20"))
# The CM detector's capacitor counts (square MIM units of side cap_side)
OTA_CAP_COUNTS: Final = ("nc3", "nc5", "nc6")


@dataclass(frozen=True)
class OtaVariant:
    """The fully differential OTA of the AZI integrators (see the README and the reference case
    tests/cases/cells/ota_ref.spice): its bench conditions and one sized entry per device group
    (FetGroup: kind, the unit's W and L in um, each device's count of units; OTA_GROUPS names
    the groups' devices). The CM detector's capacitors are square cap_mim_m3_1 units of side
    `cap_side`, nc3 (C3 = C4), nc5 (C5) and nc6 (C6) of them. Voltages in V, current in A.
    """

    name: str = "ota"
    kit: str = pdk.KIT
    vdd: float = 1.2  # nominal supply, the clocks' high level
    vcm: float = VCM  # output reset level and CM detector reference
    ibias: float = 10e-6  # current the bench draws out of IBIAS (specified 5..20 uA)
    # bias pMOS mirror: MB1 (diode on IBIAS), MB2 (to MB3), MB7 (the nMOS cascode bias current
    # into MB6: 8 uA at IBIAS 10 uA, attempt 12), M0 (input tail), M11 (comparator tail)
    bias_p: FetGroup = _fets(PFET_KIND, 2.0, 1.0, XMB1=10, XMB2=2, XMB7=8, XM0=22, XM11=8)
    # cascode bias nMOS: MB3 (diode), MB4 (sinks MB5's current)
    bias_n: FetGroup = _fets(NFET_KIND, 1.0, 0.35, XMB3=2, XMB4=2)
    # cascode bias pMOS diode MB5 (node vcp)
    vcp: FetGroup = _fets(PFET_KIND, 1.0, 2.0, XMB5=1)
    # cascode bias nMOS diode MB6 (node vcn): 2 uA a unit, as attempt 10's single unit had
    # (attempt 12: four times the current and area, so vcn recovers from the output steps 4x
    # faster and its mismatch halves)
    vcn: FetGroup = _fets(NFET_KIND, 1.0, 2.0, XMB6=4)
    # input pair M1/M2
    in_pair: FetGroup = _fets(PFET_KIND, 4.0, 0.35, XM1=6, XM2=6)
    # nMOS diode loads M3/M4
    diode_n: FetGroup = _fets(NFET_KIND, 1.0, 0.35, XM3=14, XM4=14)
    # nMOS output mirrors M7/M8
    out_n: FetGroup = _fets(NFET_KIND, 1.0, 0.35, XM7=8, XM8=8)
    # nMOS steering M7B/M8B (10 x M7/M8)
    steer_n: FetGroup = _fets(NFET_KIND, 1.0, 0.35, XM7B=80, XM8B=80)
    # their source switches M7C/M8C (gate INT)
    sw_n: FetGroup = _fets(NFET_KIND, 100.0, 0.35, XM7C=1, XM8C=1)
    # nMOS cascodes M7K/M8K (gate vcn) over M7/M7B and M8/M8B
    casc_n: FetGroup = _fets(NFET_KIND, 1.0, 0.35, XM7K=88, XM8K=88)
    # pMOS output sources M5/M6
    out_p: FetGroup = _fets(PFET_KIND, 2.0, 0.5, XM5=2, XM6=2)
    # pMOS steering M5B/M6B (10 x M5/M6)
    steer_p: FetGroup = _fets(PFET_KIND, 2.0, 0.5, XM5B=20, XM6B=20)
    # their source switches M5C/M6C (gate INTB)
    sw_p: FetGroup = _fets(PFET_KIND, 240.0, 0.35, XM5C=1, XM6C=1)
    # pMOS cascodes M5K/M6K (gate vcp)
    casc_p: FetGroup = _fets(PFET_KIND, 8.0, 0.5, XM5K=16, XM6K=16)
    # output reset switches M17/M18 (gate AZ, source VCM)
    reset: FetGroup = _fets(NFET_KIND, 40.0, 0.35, XM17=1, XM18=1)
    # CM detector reset switches M19/M20 (gate AZ, source VCM)
    cm_reset: FetGroup = _fets(NFET_KIND, 4.0, 0.35, XM19=1, XM20=1)
    # CM comparator pair M9 (gate cmd) / M10 (gate cmr)
    cmp: FetGroup = _fets(PFET_KIND, 8.0, 0.35, XM9=2, XM10=6)
    # CM mirror nMOS: M12 (diode on M9), M15 (diode on M10), M13 (into MP)
    cm_mirror: FetGroup = _fets(NFET_KIND, 1.0, 2.0, XM12=2, XM15=6, XM13=9)
    # pMOS reference MP (diode through MPK, node pc) and its cascode MPK
    ref: FetGroup = _fets(PFET_KIND, 2.0, 0.5, XMP=4)
    refk: FetGroup = _fets(PFET_KIND, 8.0, 0.35, XMPK=2)
    # CM detector capacitors: square MIM units; C3 = C4 = nc3 units, C5 = nc5, C6 = nc6 = 2 nc3 + nc5
    cap_side: float = 6.9
    nc3: int = 3
    nc5: int = 1
    nc6: int = 7

    # ------------------------------------------------------------------ field classes
    @classmethod
    def group_fields(cls) -> tuple[str, ...]:
        """The device groups' fields, in the order OTA_GROUPS lists them."""
        return tuple(OTA_GROUPS)

    def group_of(self, device: str) -> FetGroup:
        for g in self.group_fields():
            group: FetGroup = getattr(self, g)
            if device in group.devices():
                return group
        raise VariantError(f"{device}: not a transistor of the OTA")

    def __post_init__(self) -> None:
        if not isinstance(self.name, str) or not self.name.isidentifier():
            raise VariantError(f"name: {self.name!r} must be a plain identifier (a SPICE and GDS cell name)")
        if self.kit != pdk.KIT:
            raise VariantError(f"kit: {self.kit!r} is not supported; the only kit is {pdk.KIT!r}")
        if set(self.group_fields()) != {f.name for f in fields(self) if f.type in ("FetGroup", FetGroup)}:
            raise VariantError("the OTA's device groups and the variant's group fields differ")
        for name in ("vdd", "vcm", "ibias", "cap_side"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise VariantError(f"{name}: {value!r} must be a finite number")
        for name in OTA_CAP_COUNTS:
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise VariantError(f"{name}: {value!r} must be a whole number of 1 or more")
        for g in self.group_fields():
            _check_group(g, getattr(self, g))
        for a, b in OTA_MATCHED:
            ga, gb = self.group_of(a), self.group_of(b)
            if ga is not gb or ga.count(a) != gb.count(b):
                raise VariantError(f"{a}, {b}: the two halves' devices must be of one group with equal counts "
                                   f"({ga.count(a)} and {gb.count(b)})")
        _positive("vdd", self.vdd)
        if not OTA_VCM_MIN <= self.vcm <= OTA_VCM_MAX:
            raise VariantError(f"vcm: {self.vcm} V is outside the OTA's common-mode range "
                               f"{OTA_VCM_MIN}..{OTA_VCM_MAX} V")
        if self.vcm >= self.vdd:
            raise VariantError(f"vcm: {self.vcm} V must be below vdd, {self.vdd} V")
        if not OTA_IBIAS_MIN <= self.ibias <= OTA_IBIAS_MAX:
            raise VariantError(f"ibias: {self.ibias:g} A is outside the cell's specified bias range "
                               f"{OTA_IBIAS_MIN:g}..{OTA_IBIAS_MAX:g} A")
        _grid("cap_side", float(self.cap_side))
        if self.cap_side < pdk.MIM_SIDE_MIN:
            raise VariantError(f"cap_side: {self.cap_side} um is below the capm width rule (capm.1), "
                               f"{pdk.MIM_SIDE_MIN} um")
        if self.nc6 != 2 * self.nc3 + self.nc5:
            raise VariantError(f"nc6: {self.nc6} units must be 2 x nc3 + nc5 = {2 * self.nc3 + self.nc5} "
                               f"(C6 on cmr equals C3 + C4 + C5 on cmd)")
        for steer, out, devices in (("XM7B", "XM7", "M7B/M8B vs M7/M8"), ("XM5B", "XM5", "M5B/M6B vs M5/M6")):
            sa, sb = self.group_of(steer).strength(steer), self.group_of(out).strength(out)
            if not math.isclose(sa, OTA_STEER_RATIO * sb, rel_tol=1e-9):
                raise VariantError(
                    f"{steer} W/L x m: {sa:.6g} is {sa / sb:.6g} x {out}'s ({sb:.6g}); the steering devices "
                    f"({devices}) must be exactly {OTA_STEER_RATIO} x")

    # ------------------------------------------------------------------ JSON (cell.json)
    def to_json(self) -> dict[str, object]:
        """The variant's fields as cell.json records them: a group as its table."""
        return {f.name: (v.to_json() if isinstance(v := getattr(self, f.name), FetGroup) else v)
                for f in fields(self)}

    @staticmethod
    def from_json(data: object, where: str) -> "OtaVariant":
        """The variant from its cell.json table: every field, nothing else; a garbled entry
        raises VariantError."""
        names = {f.name for f in fields(OtaVariant)}
        if not isinstance(data, dict) or set(data) != names:
            got = sorted(data) if isinstance(data, dict) else data
            raise VariantError(f"{where}: variant fields {got} are not {sorted(names)}")
        kw = {k: (FetGroup.from_json(v, f"{where}.{k}") if k in OTA_GROUPS else v) for k, v in data.items()}
        try:
            return OtaVariant(**kw)  # type: ignore[arg-type]
        except TypeError as e:
            raise VariantError(f"{where}: {e}") from e

    # ------------------------------------------------------------------ derived figures
    @property
    def c_unit(self) -> float:
        """One CM detector unit (F) by the kit's nominal MIM model."""
        return pdk.mim_cap(self.cap_side, self.cap_side)

    @property
    def c3(self) -> float:
        """C3 (OUTP to cmd) and C4 (OUTN to cmd), F."""
        return self.nc3 * self.c_unit

    @property
    def c4(self) -> float:
        return self.c3

    @property
    def c5(self) -> float:
        """C5 (cmd to VCM), F."""
        return self.nc5 * self.c_unit

    @property
    def c6(self) -> float:
        """C6 (cmr to VCM), F."""
        return self.nc6 * self.c_unit


# The capacitors of the band-pass biquad, in the order the variant holds them (field names).
BANDPASS_CAPS: Final = ("c1", "c2", "ci1", "ci2", "cc", "cf")


@dataclass(frozen=True)
class BandpassVariant:
    """The band-pass AZI biquad: two AZI stages around two OTAs (see the README's band-pass
    section). The capacitor set is the Improved AZI paper's (section Band-pass filter design);
    each capacitor is a whole number of square cap_mim_m3_1 units of side `unit_side`, within
    `cap_tolerance` of its value, or the variant is refused. The clock is the project's two-phase
    clock (cuquad.clock) at `f_clock` with `window`-long phase windows and `edge`-long edges; the
    non-overlap is the gap T/2 - window between the windows (`gap`). Every switch is an
    nfet_01v8_lvt of `sw_w` x `sw_l` whose channel sits at VCM when it is on. `ota` is the
    OTA variant both stages use; its supply and VCM must be the biquad's.

    Capacitance in F, sizes in um, voltages in V, frequency in Hz, times in s.
    """

    name: str = "bandpass"
    kit: str = pdk.KIT
    vdd: float = 1.2  # nominal supply, the clocks' high level
    vcm: float = VCM  # the switches' and the OTAs' common mode
    f_clock: float = 6.0e6  # the clock of the specification's band-pass rows
    window: float = clock.WINDOW  # each phase's window
    edge: float = clock.EDGE  # each clock edge
    # the capacitor set (Improved AZI paper, section Band-pass filter design)
    c1: float = 0.5e-12  # stage 1's input capacitor (filter input to x1)
    c2: float = 2.31e-12  # stage 2's input capacitor (stage 1's output to x2)
    ci1: float = 1.95e-12  # stage 1's integrating capacitor (y1 to stage 1's output)
    ci2: float = 2.15e-12  # stage 2's integrating capacitor (y2 to stage 2's output)
    cc: float = 0.3e-12  # across x2 and stage 2's output, unswitched (the damping)
    cf: float = 1.92e-12  # stage 2's output back to x1, the sides crossed (the feedback)
    unit_side: float = 3.385  # drawn side of one square MIM unit (25.0 fF nominal)
    cap_tolerance: float = 0.01  # |n x C_unit / C - 1| allowed for every capacitor
    sw_w: float = 40.0  # every switch's width
    sw_l: float = 0.35  # and length
    ota: OtaVariant = field(default_factory=OtaVariant)

    def __post_init__(self) -> None:
        if not isinstance(self.name, str) or not self.name.isidentifier():
            raise VariantError(f"name: {self.name!r} must be a plain identifier (a SPICE and GDS cell name)")
        if self.kit != pdk.KIT:
            raise VariantError(f"kit: {self.kit!r} is not supported; the only kit is {pdk.KIT!r}")
        if not isinstance(self.ota, OtaVariant):
            raise VariantError(f"ota: {self.ota!r} is not an OTA variant")
        for f in fields(self):
            if f.name in ("name", "kit", "ota"):
                continue
            value = getattr(self, f.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise VariantError(f"{f.name}: {value!r} must be a finite number")
            _positive(f.name, float(value))
        for name in ("unit_side", "sw_w", "sw_l"):
            _grid(name, float(getattr(self, name)))
        if self.sw_l < pdk.NFET_L_MIN:
            raise VariantError(f"sw_l: {self.sw_l} um is below the minimum L of {pdk.NFET_LVT}, {pdk.NFET_L_MIN} um")
        if self.sw_w < pdk.NFET_W_MIN:
            raise VariantError(f"sw_w: {self.sw_w} um is below the minimum W of {pdk.NFET_LVT}, {pdk.NFET_W_MIN} um")
        if self.unit_side < pdk.MIM_SIDE_MIN:
            raise VariantError(f"unit_side: {self.unit_side} um is below the capm width rule (capm.1), "
                               f"{pdk.MIM_SIDE_MIN} um")
        if self.vcm >= self.vdd:
            raise VariantError(f"vcm: {self.vcm} V must be below vdd, {self.vdd} V")
        if self.ota.vdd != self.vdd or self.ota.vcm != self.vcm:
            raise VariantError(f"ota: its vdd {self.ota.vdd} V and vcm {self.ota.vcm} V must be the biquad's "
                               f"({self.vdd} V, {self.vcm} V)")
        if self.ota.name == self.name:
            raise VariantError(f"ota.name: {self.ota.name!r} is the biquad's own name; the two subcircuits "
                               "need two names")
        try:
            self.clock()
        except clock.ClockError as e:
            raise VariantError(f"f_clock, window, edge: {e}") from e
        for name in BANDPASS_CAPS:
            c = float(getattr(self, name))
            exact = c / self.c_unit
            n = round(exact)
            if n < 1 or abs(n * self.c_unit / c - 1) > self.cap_tolerance:
                raise VariantError(
                    f"{name}: {c:.4g} F is {exact:.3f} units of {self.c_unit:.4g} F (unit side "
                    f"{self.unit_side} um), not a whole number within cap_tolerance {self.cap_tolerance}")

    # ------------------------------------------------------------------ derived figures
    def clock(self) -> clock.Clock:
        """The two-phase clock of the variant."""
        return clock.Clock(float(self.f_clock), float(self.window), float(self.edge))

    @property
    def gap(self) -> float:
        """The non-overlap: the part of each half period outside its phase window (s)."""
        return self.clock().gap

    @property
    def c_unit(self) -> float:
        """One unit (F) by the kit's nominal MIM model."""
        return pdk.mim_cap(self.unit_side, self.unit_side)

    def units(self, name: str) -> int:
        """The number of units of capacitor `name` (one of BANDPASS_CAPS)."""
        if name not in BANDPASS_CAPS:
            raise VariantError(f"{name!r} is not one of the biquad's capacitors {BANDPASS_CAPS}")
        return round(float(getattr(self, name)) / self.c_unit)

    def drawn(self, name: str) -> float:
        """Capacitor `name` as drawn: its units times the nominal unit (F)."""
        return self.units(name) * self.c_unit
