"""The views a cell function returns together, and how they are written to a folder."""

from __future__ import annotations

import datetime
from dataclasses import dataclass
from pathlib import Path

import gdstk

from cuquad import pdk

Rect = tuple[float, float, float, float]
# The GDS header's time stamp: fixed, so one design always gives the same file (and hash).
GDS_TIMESTAMP = datetime.datetime(2026, 1, 1)


@dataclass(frozen=True)
class Pin:
    """A port of the cell: its name, the layer its shape is on and the shape."""

    name: str
    layer: pdk.Layer
    rect: Rect
    direction: str = "INOUT"  # LEF DIRECTION
    use: str = "SIGNAL"  # LEF USE: SIGNAL, GROUND, POWER, CLOCK


@dataclass(frozen=True)
class CellView:
    """Schematic netlist, drawn layout and LEF of one cell, made from one variant."""

    name: str
    ports: tuple[str, ...]  # the subcircuit's port order
    netlist: str  # SPICE text holding `.subckt name ports ... .ends`
    library: gdstk.Library
    lef: str
    pins: tuple[Pin, ...]
    size: tuple[float, float]  # width, height of the outline (um), origin at (0, 0)

    def write(self, outdir: Path) -> dict[str, Path]:
        outdir.mkdir(parents=True, exist_ok=True)
        paths = {
            "spice": outdir / f"{self.name}.spice",
            "gds": outdir / f"{self.name}.gds",
            "lef": outdir / f"{self.name}.lef",
        }
        paths["spice"].write_text(self.netlist)
        self.library.write_gds(str(paths["gds"]), timestamp=GDS_TIMESTAMP)
        paths["lef"].write_text(self.lef)
        return paths
