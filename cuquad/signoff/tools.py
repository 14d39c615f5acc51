"""Tool lookup and the run helper shared by the sign-off steps (DRC, LVS, extraction).

Every step runs its tools in a run folder of its own under the step's output folder, with
the tool's output kept in a log file beside what it wrote. A tool or kit file that cannot be
found, a run that times out and a run that exits with an error all raise `SignoffError`:
a sign-off check that cannot run is a failure, never a pass.
"""

from __future__ import annotations

import json
import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path
from typing import Any, Sequence

from cuquad.pdk import KIT, KitError, KitFiles


class SignoffError(RuntimeError):
    """A sign-off step could not run or its output could not be read."""


class ToolError(SignoffError):
    """A tool or a kit file needed by a sign-off step is missing."""


TOOL_NAMES = ("magic", "netgen", "klayout")
SCRIPTS_DIR = Path(__file__).resolve().parents[2] / "signoff"


def find_tool(name: str) -> Path:
    """The executable `name` on PATH; raises ToolError naming it when it is not there."""
    found = shutil.which(name)
    if found is None:
        raise ToolError(f"{name}: not found on PATH; the sign-off steps need it")
    return Path(found)


def script(name: str) -> Path:
    """A Tcl script of the project's `signoff/` folder."""
    path = SCRIPTS_DIR / name
    if not path.is_file():
        raise ToolError(f"{name}: sign-off script missing (looked for {path})")
    return path


@dataclass(frozen=True)
class Tools:
    """The tools a step needs and the kit files they read."""

    kit: KitFiles
    paths: dict[str, Path]

    @staticmethod
    def find(needed: Sequence[str], kit: str = KIT) -> "Tools":
        for name in needed:
            if name not in TOOL_NAMES:
                raise ToolError(f"{name}: not a sign-off tool ({', '.join(TOOL_NAMES)})")
        try:
            files = KitFiles.of(kit)
        except KitError as e:
            raise ToolError(str(e)) from e
        return Tools(kit=files, paths={name: find_tool(name) for name in needed})

    def tool(self, name: str) -> Path:
        if name not in self.paths:
            raise ToolError(f"{name}: not looked up for this step")
        return self.paths[name]

    def netgen_command(self, run_script: Path) -> list[str]:
        return [str(self.tool("netgen")), "-batch", "source", str(run_script)]

    def magic_command(self, run_script: Path) -> list[str]:
        return [str(self.tool("magic")), "-dnull", "-noconsole", "-rcfile", str(self.kit.magicrc),
                str(run_script)]


def tcl_word(value: str | Path) -> str:
    """A string as one braced Tcl word; refuses characters that would change its meaning."""
    s = str(value)
    bad = [c for c in "{}\\\n\r" if c in s]
    if bad or not s:
        raise SignoffError(f"{s!r}: cannot be passed to a Tcl script (empty or holds {bad})")
    return "{" + s + "}"


def write_run_tcl(path: Path, variables: dict[str, str | Path], body_script: Path) -> Path:
    """Write a Magic or netgen run script that sets `variables` and sources `body_script`."""
    lines = ["# written by cuquad.signoff: sets the inputs, then runs the project's script"]
    for name, value in variables.items():
        lines.append(f"set {name} {tcl_word(value)}")
    lines.append(f"source {tcl_word(body_script)}")
    path.write_text("\n".join(lines) + "\n")
    return path


def run(cmd: Sequence[str], cwd: Path, log: Path, timeout: float,
        merge_stderr: bool = False) -> subprocess.CompletedProcess[str]:
    """Run a tool in `cwd` with stdin closed, one thread, output to `log`.

    With `merge_stderr` the tool's standard error goes into the same pipe as its standard
    output (`proc.stdout` holds both, in the order the tool wrote them when it flushes its
    output line by line; `proc.stderr` is empty).

    Raises SignoffError when the tool cannot start or runs past `timeout` seconds. The exit
    code is left to the caller: several tools exit 0 whatever they found.
    """
    env = dict(os.environ)
    env["OMP_NUM_THREADS"] = "1"
    cwd.mkdir(parents=True, exist_ok=True)
    try:
        proc = subprocess.run(list(cmd), cwd=cwd, env=env, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT if merge_stderr else subprocess.PIPE,
                              text=True, errors="replace", timeout=timeout)
    except subprocess.TimeoutExpired as e:
        out = e.stdout if isinstance(e.stdout, str) else (e.stdout or b"").decode(errors="replace")
        log.write_text(f"$ {' '.join(cmd)}\n(timed out after {timeout:g} s)\n{out}")
        raise SignoffError(f"{Path(cmd[0]).name}: timed out after {timeout:g} s (log {log})") from e
    except OSError as e:
        raise SignoffError(f"{cmd[0]}: could not start ({e})") from e
    log.write_text(f"$ {' '.join(cmd)}\n(exit {proc.returncode})\n--- stdout\n{proc.stdout}"
                   f"--- stderr\n{proc.stderr or ''}")
    return proc


def fresh_dir(path: Path) -> Path:
    """An empty run folder (an old one is removed so no stale report can be read)."""
    if path.exists():
        shutil.rmtree(path)
    path.mkdir(parents=True)
    return path


def write_json(path: Path, data: dict[str, Any]) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1, sort_keys=False) + "\n")


def require_file(path: Path, what: str) -> Path:
    if not path.is_file():
        raise SignoffError(f"{what}: {path} is missing")
    return path
