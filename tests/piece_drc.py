"""Helpers of the drawn pieces' tests (tests/test_via.py, tests/test_tapring.py): a library of
test cells written under pytest's tmp_path, one DRC run per cell through the sign-off command
line, and a contacted diode to fill a tap ring's region."""

from __future__ import annotations

import json
from pathlib import Path
from typing import Any

import gdstk

from cuquad import pdk
from cuquad.devices import tapring, via
from cuquad.devices.geom import Rect, centred_cuts_nm, nm, rect
from cuquad.signoff import __main__ as cli


def new_library() -> gdstk.Library:
    return gdstk.Library(unit=1e-6, precision=1e-9)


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
