"""The files that pass figures from the benches and sign-off steps to the verdicts.

One results file per view (`schematic`, `extracted`, `layout`): a list of measurements, each
one figure of one row at one condition, plus the run that made them. A sign-off file per
step (`drc`, `lvs`, `pex`) holds that step's parsed verdict. Readers treat a missing file, a
missing field or a value that is not a finite number as a failure, never as a pass.
"""

from __future__ import annotations

import datetime as _dt
import json
import math
import subprocess
from dataclasses import asdict, dataclass, field
from pathlib import Path
from typing import Any


class ResultsError(ValueError):
    """A results or sign-off file is missing, garbled or incomplete."""


@dataclass(frozen=True)
class Run:
    """The run that made a set of figures: command, date and commit."""

    command: str
    date: str
    commit: str

    @staticmethod
    def now(command: str, repo: Path | None = None) -> "Run":
        try:
            commit = subprocess.run(
                ["git", "rev-parse", "--short=12", "HEAD"], cwd=repo, capture_output=True,
                text=True, check=True).stdout.strip()
            dirty = subprocess.run(
                ["git", "status", "--porcelain", "--untracked-files=no"], cwd=repo,
                capture_output=True, text=True, check=True).stdout.strip()
            if dirty:
                commit += "+changes"
        except (OSError, subprocess.CalledProcessError):
            commit = "unknown"
        date = _dt.datetime.now(_dt.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        return Run(command=command, date=date, commit=commit)

    def label(self) -> str:
        return f"`{self.command}`, {self.date}, commit {self.commit}"


@dataclass(frozen=True)
class Measurement:
    """One figure of one row: at a process corner, temperature (C) and supply (V);
    `sample` is the Monte Carlo sample index (None for nominal devices); `value` is in SI
    units, as the row's limit is (a count row's items are the per-sample figures)."""

    row: str
    corner: str
    temp: float
    vdd: float
    value: float
    sample: int | None = None
    note: str = ""

    def key(self) -> str:
        s = f"{self.corner} {self.temp:g}C {self.vdd:g}V"
        return s if self.sample is None else f"{s} #{self.sample}"


@dataclass
class ResultsFile:
    view: str  # "schematic", "extracted" or "layout"
    netlist: str  # the netlist or layout the figures were measured on
    run: Run
    measurements: list[Measurement] = field(default_factory=list)

    def write(self, path: Path) -> None:
        path.parent.mkdir(parents=True, exist_ok=True)
        data = {"view": self.view, "netlist": self.netlist, "run": asdict(self.run),
                "measurements": [asdict(m) for m in self.measurements]}
        path.write_text(json.dumps(data, indent=1) + "\n")

    @staticmethod
    def read(path: Path) -> "ResultsFile":
        try:
            data = json.loads(path.read_text())
        except FileNotFoundError as e:
            raise ResultsError(f"{path}: results file is missing") from e
        except json.JSONDecodeError as e:
            raise ResultsError(f"{path}: not JSON ({e})") from e
        try:
            run = Run(**data["run"])
            ms = []
            for i, m in enumerate(data["measurements"]):
                value = m["value"]
                if not isinstance(value, (int, float)) or not math.isfinite(float(value)):
                    raise ResultsError(f"{path}: measurement {i} ({m.get('row')}) has no finite value: {value!r}")
                ms.append(Measurement(row=str(m["row"]), corner=str(m["corner"]), temp=float(m["temp"]),
                                      vdd=float(m["vdd"]), value=float(value),
                                      sample=None if m.get("sample") is None else int(m["sample"]),
                                      note=str(m.get("note", ""))))
            return ResultsFile(view=str(data["view"]), netlist=str(data["netlist"]), run=run, measurements=ms)
        except (KeyError, TypeError) as e:
            raise ResultsError(f"{path}: missing or wrong field: {e}") from e


def read_json(path: Path, required: tuple[str, ...]) -> dict[str, Any]:
    """Read a sign-off file and check its required fields are there."""
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError as e:
        raise ResultsError(f"{path}: sign-off file is missing") from e
    except json.JSONDecodeError as e:
        raise ResultsError(f"{path}: not JSON ({e})") from e
    if not isinstance(data, dict):
        raise ResultsError(f"{path}: not a JSON object")
    missing = [k for k in required if k not in data]
    if missing:
        raise ResultsError(f"{path}: missing fields {missing}")
    return data
