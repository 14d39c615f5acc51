"""Helpers of the drawn pieces' tests (tests/test_fet.py, test_via.py, test_tapring.py,
test_matched.py, test_pieces_lvs.py): a library of test cells written under pytest's tmp_path,
sign-off runs (in this process or as their own process), the LVS verdict a good test layout
must reach, one DRC run over a top cell holding many test cells with each marker counted
against the cell it lies in, shapes read back in grid steps, and a contacted diode to fill a tap
ring's region."""

from __future__ import annotations

import json
import subprocess
import sys
from pathlib import Path
from typing import Any

import gdstk

from cuquad import pdk
from cuquad.devices import via
from cuquad.devices.geom import Rect, centred_cuts_nm, nm, rect
from cuquad.signoff import __main__ as cli
from cuquad.signoff.drc import parse_lyrdb, parse_magic_drc
from cuquad.signoff.lvs import PASS_TEXT

ROOT = Path(__file__).resolve().parents[1]


def new_library() -> gdstk.Library:
    return gdstk.Library(unit=1e-6, precision=1e-9)


def signoff(*args: str) -> int:
    """One sign-off step (`python -m cuquad.signoff ...`) as its own process; its exit status."""
    return subprocess.run([sys.executable, "-m", "cuquad.signoff", *args], cwd=ROOT,
                          capture_output=True, text=True).returncode


def read_json(path: Path) -> dict[str, Any]:
    """A step's JSON file; a missing one reads as a failure, never as a pass."""
    data: dict[str, Any] = json.loads(path.read_text()) if path.is_file() else {"ok": False, "error": f"no {path}"}
    return data


def lvs_passes(rc: int, data: dict[str, Any]) -> bool:
    """The LVS step passed: exit 0, its own verdict, netgen's unique match, no property errors,
    the pins matched."""
    return (rc == 0 and data.get("ok") is True and data.get("final_result") == PASS_TEXT
            and data.get("unique") is True and data.get("property_errors") is False and data.get("pins_ok") is True)


def units(x: float) -> int:
    """A length in whole grid steps (every drawn coordinate is on the grid)."""
    n = round(x / pdk.GRID)
    assert abs(n * pdk.GRID - x) < 1e-6, f"{x} is off the grid"
    return n


def polys(cell: gdstk.Cell, layer: pdk.Layer) -> list[gdstk.Polygon]:
    return [p for p in cell.polygons if (p.layer, p.datatype) == layer]


def box_units(p: gdstk.Polygon) -> tuple[int, int, int, int]:
    """A polygon's bounding box in grid steps."""
    (x0, y0), (x1, y1) = p.bounding_box()
    return units(x0), units(y0), units(x1), units(y1)


Box = tuple[float, float, float, float]


def stack(lib: gdstk.Library, cells: list[gdstk.Cell], top: str, gap: float) -> dict[str, Box]:
    """A new top cell `top` of `lib` holding each of `cells` once, one above the other `gap` um
    apart; the placed outline of each cell by name."""
    t = lib.new_cell(top)
    placed: dict[str, Box] = {}
    y = 0.0
    for c in cells:
        bb = c.bounding_box()
        assert bb is not None, f"{c.name} is empty"
        (x0, y0), (x1, y1) = bb
        dy = pdk.snap(y - y0)
        t.add(gdstk.Reference(c, (0.0, dy)))
        placed[c.name] = (x0, y0 + dy, x1, y1 + dy)
        y = pdk.snap(y1 + dy + gap)
    return placed


def markers_by_cell(drc_dir: Path, top: str, placed: dict[str, Box]
                    ) -> tuple[dict[str, dict[str, int]], dict[str, dict[str, int]]]:
    """The KLayout and Magic markers of one DRC run over `top` (python -m cuquad.signoff drc
    --out drc_dir), each counted by rule against the placed cell it lies in (KLayout names the
    cell; a Magic box inside exactly one cell's outline); a marker in no one cell counts
    against `top`."""
    kl = parse_lyrdb((drc_dir / "klayout" / "klayout.lyrdb").read_text(), top)
    mg = parse_magic_drc((drc_dir / "magic" / "magic_drc.txt").read_text(), top, keep=None)
    per_kl: dict[str, dict[str, int]] = {c: {} for c in placed}
    per_mg: dict[str, dict[str, int]] = {c: {} for c in placed}
    for item in kl.items:
        key = item.cell if item.cell in per_kl else top
        per_kl.setdefault(key, {})
        per_kl[key][item.category] = per_kl[key].get(item.category, 0) + item.multiplicity
    for rule, boxes in mg.boxes.items():
        for b in boxes:
            hit = [c for c, r in placed.items() if r[0] <= b[0] and b[2] <= r[2] and r[1] <= b[1] and b[3] <= r[3]]
            key = hit[0] if len(hit) == 1 else top
            per_mg.setdefault(key, {})
            per_mg[key][rule] = per_mg[key].get(rule, 0) + 1
    return per_kl, per_mg


def run_drc(gds: Path, cell: str, out: Path) -> dict[str, Any]:
    """`python -m cuquad.signoff drc` on one cell of `gds`; its drc.json. A run that could not
    be made (exit 2) fails the test: a check that cannot run never passes."""
    rc = cli.main(["drc", "--gds", str(gds), "--cell", cell, "--out", str(out)])
    data: dict[str, Any] = json.loads((out / "drc.json").read_text())
    assert rc in (0, 1), f"DRC of {cell} could not run: {data.get('error')}"
    assert data["klayout_complete"] is True and data["magic_complete"] is True
    assert rc == (0 if data["ok"] else 1)
    return data


def diode(cell: gdstk.Cell, region: Rect, kind: str) -> None:
    """A contacted diffusion filling `region`: n+ (nsdm; a diode to the substrate) or p+ (psdm;
    a diode to an n-well), its implant 0.125 past it (nsd.5a / psd.5a), licons 0.08 inside it
    (licon.5a, and li.5 with li on the diffusion's edges), li, mcon and met1 over it as the li to
    met1 via stack."""
    rect(cell, pdk.DIFF, region)
    e = pdk.SDM_ENC_DIFF
    rect(cell, pdk.NSDM if kind == "n" else pdk.PSDM,
         (pdk.snap(region[0] - e), pdk.snap(region[1] - e), pdk.snap(region[2] + e), pdk.snap(region[3] + e)))
    inset = nm(pdk.LI_ENC_LICON2)
    x0, y0, x1, y1 = (nm(v) for v in region)
    size, space = nm(pdk.LICON_W), nm(pdk.LICON_S)
    for y in centred_cuts_nm(y0 + inset, y1 - inset, size, space):
        for x in centred_cuts_nm(x0 + inset, x1 - inset, size, space):
            rect(cell, pdk.LICON, (x / 1000, y / 1000, (x + size) / 1000, (y + size) / 1000))
    via.via_stack(cell, "li", "met1", region)
