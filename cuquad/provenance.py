"""The inputs each step of the flow is made from, and their hashes.

Every file a step writes for the verdicts (a view's results file, `drc.json`, `lvs.json`,
`pex.json`, `abut.json`) records the SHA-256 of each input it was made from, by role: the
design files (GDS, netlist, the cell's interface and variant file `cell.json`, the spec
table whose condition grids the benches run), the project's scripts, decks and step code, and
the kit files the tools read. The verdict, the unmet list and the ledger compute the same
roles from the current build folder and tree (`expected`) and judge a file only when every
role's hash is equal; otherwise its rows are undecided and its gate fails.

A role whose file is missing has the hash "missing": a step refuses to run on a missing
input, so a recorded "missing" never equals a current file, and a current "missing" never
equals a recorded hash.
"""

from __future__ import annotations

import hashlib
from dataclasses import dataclass
from pathlib import Path
from typing import Any, Final, Mapping

from cuquad import pdk

REPO_ROOT: Final = Path(__file__).resolve().parents[1]
MISSING: Final = "missing"

STEPS: Final = ("drc", "lvs", "pex", "abut", "sim-schematic", "sim-extracted")

# Project files each step runs (repository-relative; a glob takes every match, sorted).
_SIGNOFF = ("cuquad/signoff/tools.py", "cuquad/signoff/__main__.py", "cuquad/provenance.py",
            "cuquad/results.py", "cuquad/pdk.py", "signoff/read_gds.tcl")
_BENCHES = ("cuquad/benches/*.py", "benches/*.sp", "cuquad/results.py", "cuquad/spec/table.py",
            "cuquad/provenance.py", "cuquad/variant.py", "cuquad/pdk.py", "cuquad/cells/__main__.py")
# The OTA's and the band-pass biquad's benches (cuquad/benches/ota.py, bandpass.py, tones.py and
# benches/ota_*.sp, bandpass_*.sp, also under the globs above), the clock they draw and the cell
# modules the biquad's bench reads its connections from; the design inputs come with the cell.
_OTA_BENCHES = ("cuquad/benches/ota.py", "benches/ota_*.sp", "cuquad/clock.py", "cuquad/benches/bandpass.py",
                "cuquad/benches/tones.py", "benches/bandpass_*.sp", "cuquad/cells/bandpass.py",
                "cuquad/cells/ota.py")
STEP_CODE: Final[Mapping[str, tuple[str, ...]]] = {
    "drc": _SIGNOFF + ("cuquad/signoff/drc.py", "signoff/drc_magic.tcl"),
    "lvs": _SIGNOFF + ("cuquad/signoff/lvs.py", "signoff/extract_lvs.tcl", "signoff/netgen_read.tcl",
                       "signoff/netgen_lvs.tcl"),
    "pex": _SIGNOFF + ("cuquad/signoff/pex.py", "cuquad/signoff/lvs.py", "signoff/extract_pex.tcl"),
    "abut": _SIGNOFF + ("cuquad/signoff/abut.py", "cuquad/signoff/drc.py", "cuquad/signoff/lvs.py",
                        "cuquad/lef.py", "signoff/drc_magic.tcl", "signoff/extract_lvs.tcl"),
    "sim-schematic": _BENCHES + _OTA_BENCHES,
    "sim-extracted": _BENCHES + _OTA_BENCHES,
}
# Kit files each step's tools read (attribute names of pdk.KitFiles).
STEP_KIT: Final[Mapping[str, tuple[str, ...]]] = {
    "drc": ("klayout_drc", "magicrc"),
    "lvs": ("magicrc", "netgen_setup"),
    "pex": ("magicrc",),
    "abut": ("klayout_drc", "magicrc"),
    "sim-schematic": ("spice_lib",),
    "sim-extracted": ("spice_lib",),
}
# Design files each step reads, by role.
STEP_DESIGN: Final[Mapping[str, tuple[str, ...]]] = {
    "drc": ("gds",),
    "lvs": ("gds", "netlist", "interface"),
    "pex": ("gds", "interface"),
    "abut": ("gds", "lef"),
    "sim-schematic": ("netlist", "variant", "table"),
    "sim-extracted": ("netlist", "variant", "table"),
}

# ---------------------------------------------------------------- cells whose layout is not built
# The steps such a cell's flow runs: only its schematic simulation, whose design inputs are the
# netlist, cell.json and the spec table (STEP_DESIGN["sim-schematic"]; no GDS, no LEF). Its
# layout steps and sim-extracted have no inputs to name (build_design refuses them). A cell not
# named here runs every step of STEPS.
CELL_STEPS: Final[Mapping[str, tuple[str, ...]]] = {
    "ota": ("sim-schematic",),
    "bandpass": ("sim-schematic",),
}


def cell_steps(cell: str) -> tuple[str, ...]:
    """The steps of STEPS the flow runs for `cell`."""
    return CELL_STEPS.get(cell, STEPS)


class ProvenanceError(ValueError):
    """A step's inputs cannot be named or a recorded inputs entry cannot be read."""


def sha256_file(path: Path) -> str:
    """The hex SHA-256 of a file's bytes, or "missing" when it is not a file."""
    p = Path(path)
    if not p.is_file():
        return MISSING
    h = hashlib.sha256()
    with p.open("rb") as fh:
        for block in iter(lambda: fh.read(1 << 20), b""):
            h.update(block)
    return h.hexdigest()


def _code_files(step: str, repo: Path) -> dict[str, Path]:
    out: dict[str, Path] = {}
    for pattern in STEP_CODE[step]:
        matches = sorted(repo.glob(pattern)) if any(c in pattern for c in "*?[") else [repo / pattern]
        if not matches:
            raise ProvenanceError(f"{step}: no file matches {pattern!r} under {repo}")
        for m in matches:
            out[f"code:{m.relative_to(repo).as_posix()}"] = m
    return out


def _kit_files(step: str) -> dict[str, Path]:
    kit = pdk.KitFiles.of()
    return {f"kit:{name}": Path(getattr(kit, name)) for name in STEP_KIT[step]}


@dataclass(frozen=True)
class Inputs:
    """Role -> (path, sha256) of a step's inputs."""

    files: Mapping[str, tuple[str, str]]

    @staticmethod
    def of(paths: Mapping[str, Path | None]) -> "Inputs":
        """Hash each file; a role given no file (None) is recorded as missing."""
        return Inputs({role: ("(none)", MISSING) if p is None else (str(p), sha256_file(p))
                       for role, p in sorted(paths.items())})

    def hashes(self) -> dict[str, str]:
        return {role: sha for role, (_, sha) in self.files.items()}

    def digest(self) -> str:
        h = hashlib.sha256()
        for role, sha in sorted(self.hashes().items()):
            h.update(f"{role}\t{sha}\n".encode())
        return h.hexdigest()

    def missing(self) -> list[str]:
        return [f"{role} ({path})" for role, (path, sha) in self.files.items() if sha == MISSING]

    def to_json(self) -> dict[str, Any]:
        return {"digest": self.digest(),
                "files": {role: {"path": path, "sha256": sha} for role, (path, sha) in self.files.items()}}

    @staticmethod
    def from_json(data: object, where: str) -> "Inputs":
        """Read an `inputs` entry back; anything but the written form raises ProvenanceError."""
        if not isinstance(data, dict) or set(data) != {"digest", "files"}:
            raise ProvenanceError(f"{where}: `inputs` is not a table of digest and files")
        files = data["files"]
        if not isinstance(files, dict) or not files:
            raise ProvenanceError(f"{where}: `inputs.files` is not a non-empty table")
        out: dict[str, tuple[str, str]] = {}
        for role, entry in files.items():
            if (not isinstance(entry, dict) or set(entry) != {"path", "sha256"}
                    or not isinstance(entry["path"], str) or not isinstance(entry["sha256"], str)):
                raise ProvenanceError(f"{where}: inputs.files.{role} is not a path and sha256")
            out[str(role)] = (entry["path"], entry["sha256"])
        ins = Inputs(out)
        if data["digest"] != ins.digest():
            raise ProvenanceError(f"{where}: inputs.digest does not match its files")
        return ins


def step_inputs(step: str, design: Mapping[str, Path | None], repo: Path = REPO_ROOT) -> Inputs:
    """The inputs of `step` made from the design files given by role (each role the step
    reads must be given; None records it as missing, so the output can never be judged
    fresh), the project's files of the step and the kit's files."""
    if step not in STEPS:
        raise ProvenanceError(f"step {step!r} is not one of {STEPS}")
    need = STEP_DESIGN[step]
    absent = [r for r in need if r not in design]
    extra = [r for r in design if r not in need]
    if absent or extra:
        raise ProvenanceError(f"{step}: design roles {sorted(design)} given, the step reads {list(need)}")
    paths: dict[str, Path | None] = {}
    for r in need:
        given = design[r]
        paths[f"design:{r}"] = None if given is None else Path(given).resolve()
    paths.update(_code_files(step, repo))
    paths.update(_kit_files(step))
    return Inputs.of(paths)


def build_design(step: str, build: Path, cell: str, repo: Path = REPO_ROOT) -> dict[str, Path]:
    """The design files of `step` where the flow keeps them in a cell's build folder; a step
    the cell's flow does not run (cell_steps) raises ProvenanceError."""
    if step in STEPS and step not in cell_steps(cell):
        raise ProvenanceError(f"cell {cell}: {step} is not a step of its flow (its layout is not built; "
                              f"it runs {', '.join(cell_steps(cell))})")
    files = {
        "gds": build / f"{cell}.gds",
        "lef": build / f"{cell}.lef",
        "interface": build / "cell.json",
        "variant": build / "cell.json",
        "table": repo / "spec" / "cuquad.toml",
    }
    if step in ("lvs", "sim-schematic"):
        files["netlist"] = build / f"{cell}.spice"
    elif step == "sim-extracted":
        files["netlist"] = build / "pex" / f"{cell}.pex.spice"
    return {r: files[r] for r in STEP_DESIGN[step]}


def expected(step: str, build: Path, cell: str, repo: Path = REPO_ROOT) -> Inputs:
    """The inputs a fresh output of `step` must record, from the current build and tree."""
    return step_inputs(step, build_design(step, build, cell, repo), repo)


def differences(recorded: Inputs, current: Inputs) -> list[str]:
    """Why a file made from `recorded` is not one made from `current` (empty: it is)."""
    a, b = recorded.hashes(), current.hashes()
    out: list[str] = []
    for role in sorted(set(a) | set(b)):
        if role not in a:
            out.append(f"{role}: not among the recorded inputs")
        elif role not in b:
            out.append(f"{role}: recorded but no longer an input")
        elif b[role] == MISSING:
            out.append(f"{role}: the current file is missing ({current.files[role][0]})")
        elif a[role] != b[role]:
            out.append(f"{role}: made from {a[role][:12]}, the current file is {b[role][:12]}")
    return out
