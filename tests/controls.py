"""The control of a fault, a break or a planted case is the unpatched design passing the same
checks. The flow run before the tests (`make test`: `make signoff` of the branch in the full
form, of the OTA and of the band-pass biquad in CI's short form) has already run those checks on
that design, into build/<cell>. A control reads that run's outputs instead of running the steps
a second time on an unpatched copy, and it reads them only when

- the unpatched copy's generated design files (every file the generator writes at the top of
  the cell's build folder) are byte for byte the build's, so that the build holds the design the
  patches are applied to; and
- each output's recorded inputs are the current ones (cuquad.provenance: design files, the
  project's scripts, decks and step code, the kit's files), as the verdict judges them.

A missing, garbled or stale output, or a build of another design, fails the control (run the
flow first); it is never a pass and never a skip.
"""

from __future__ import annotations

from pathlib import Path

import pytest

from conftest import ROOT
from cuquad import provenance
from cuquad.results import ResultsError, ResultsFile


def main_build(cell: str, copy: Path) -> Path:
    """build/<cell> of this tree, after checking that it holds the design the unpatched copy
    `copy` generates (the copy's build/<cell>, generated before this is called)."""
    build = ROOT / "build" / cell
    mine = copy / "build" / cell
    if not (build / ".generated").is_file():
        pytest.fail(f"{build} holds no generated design: run the flow first (make signoff CELL={cell})")
    names = sorted(p.name for p in mine.iterdir() if p.is_file() and not p.name.startswith("."))
    if not names:
        pytest.fail(f"the unpatched copy generated no design files in {mine}")
    differ = [n for n in names if provenance.sha256_file(mine / n) != provenance.sha256_file(build / n)]
    if differ:
        pytest.fail(f"{build} holds another design than the unpatched copy generates ({', '.join(differ)} "
                    f"differ): run the flow again (make signoff CELL={cell})")
    return build


def fresh_results(build: Path, cell: str, view: str = "schematic", form: str | None = None) -> ResultsFile:
    """The view's results file of the flow's run in `build`, read only when its recorded inputs
    are the current ones and, when `form` is given, it was measured in that form."""
    path = build / "results" / f"{view}.json"
    try:
        rf = ResultsFile.read(path)
    except ResultsError as e:
        pytest.fail(f"{path}: {e}: run the flow first (make signoff CELL={cell})")
    stale = provenance.differences(rf.inputs, provenance.expected(f"sim-{view}", build, cell))
    if stale:
        pytest.fail(f"{path} is stale ({'; '.join(stale)}): run the flow again (make signoff CELL={cell})")
    if form is not None and (rf.form is None or rf.form.name != form):
        got = None if rf.form is None else rf.form.name
        pytest.fail(f"{path} was measured in the {got} form, the control reads the {form} form "
                    f"(make signoff CELL={cell} FORM={form})")
    return rf
