"""Writing a patch file of one replacement in one file: the shared part of the scripts that
remake the patches of tests/faults/, tests/breaks/ and tests/mutations/ (each run from the repo
root). A replacement whose old text is not there exactly once stops the script."""

from __future__ import annotations

import shutil
import subprocess
import tempfile
from pathlib import Path


def write_patch(dest: Path, header: str, path: str, old: str, new: str) -> None:
    """Write `dest`: `header` (its first line says it is a deliberate test bug), a blank line,
    and the unified diff of replacing `old` by `new` in `path` (repository-relative)."""
    src = Path(path).read_text()
    if src.count(old) != 1:
        raise SystemExit(f"{dest.name}: the text to replace occurs {src.count(old)} times in {path}: {old!r}")
    d = Path(tempfile.mkdtemp())
    try:
        for side, text in (("a", src), ("b", src.replace(old, new))):
            (d / side / path).parent.mkdir(parents=True)
            (d / side / path).write_text(text)
        diff = subprocess.run(["diff", "-u", "--label", f"a/{path}", "--label", f"b/{path}",
                               f"a/{path}", f"b/{path}"], cwd=d, capture_output=True, text=True).stdout
        dest.write_text(header.strip() + "\n\n" + diff)
    finally:
        shutil.rmtree(d)
