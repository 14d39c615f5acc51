"""Variants: one frozen dataclass per cell, checked when made, before any file is written."""

from __future__ import annotations

from dataclasses import dataclass

from cuquad import pdk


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
    vcm: float = 0.45  # common-mode voltage at the switch sources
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
