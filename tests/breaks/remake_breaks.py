"""Remake the step-break patches of tests/breaks/ from the current sources (run from the repo
root: `python tests/breaks/remake_breaks.py`). Each patch is its header (a deliberate test bug) and a
unified diff of one replacement in one file; a replacement whose old text is gone stops the
script. tests/test_flow_breaks.py applies each to a copy of the tree and runs the flow there."""

from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))  # tests/, for patches.py
from patches import write_patch  # noqa: E402


def make(name: str, header: str, path: str, old: str, new: str) -> None:
    write_patch(Path(f"tests/breaks/{name}.patch"), header, path, old, new)

HEAD = "This is a deliberate test bug, applied by tests/test_flow_breaks.py to a copy of the tree only."

make("extraction_script", f"""
{HEAD}
Break: the extraction script with parasitics stops with a Tcl error before it extracts, so
the pex step cannot run. No extracted row and no PEX gate may read PASS afterwards.""",
     "signoff/extract_pex.tcl",
     "file delete -force $cuquad_spice $cuquad_status\nextract all\n",
     "file delete -force $cuquad_spice $cuquad_status\nerror \"extract_pex.tcl: stopped on purpose\"\nextract all\n")

make("drc_parser", f"""
{HEAD}
Break: the Magic DRC report parser divides by zero on every report, an exception of a kind
the step does not expect. The DRC gate may not read PASS afterwards.""",
     "cuquad/signoff/drc.py",
     "    lines = text.split(\"\\n\")\n    if lines and lines[-1] == \"\":",
     "    lines = text.split(\"\\n\")\n    lines = lines[: len(lines) // 0]\n    if lines and lines[-1] == \"\":")

make("bench_deck", f"""
{HEAD}
Break: the reset bench deck loses its end line, so every reset run's output is refused by the
reader. No row that a reset run measures may read PASS afterwards, in either view.""",
     "benches/branch_reset.sp",
     'echo "CUQ end"\n',
     "* (end line removed)\n")
