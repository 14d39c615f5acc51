"""cuquad.pdk.library_section: the kit's library section a deck writes in place of a `.lib` line.

The decks write the section's own `.param` and `.include` lines (the includes made absolute)
instead of `.lib <file> <section>`, for which ngspice reads every section of the file. The
tests marked `flow` run ngspice on one deck written both ways, nominal and with mismatch
(three seeds), and compare the printed figures.
"""

from __future__ import annotations

import re
from pathlib import Path

import pytest

from cuquad import pdk
from cuquad.benches.runner import Job, run_jobs

LIB = pdk.KitFiles.of().spice_lib


def kit_sections() -> list[str]:
    return sorted(set(re.findall(r"^\.lib\s+(\S+)\s*$", LIB.read_text(), flags=re.M)))


def test_the_kit_has_the_sections_the_project_uses() -> None:
    assert {"tt", "ss", "ff", "sf", "fs", "tt_mm", "ss_mm", "ff_mm"} <= set(kit_sections())


@pytest.mark.parametrize("section", kit_sections())
def test_every_section_is_the_kit_s_lines_in_order(section: str) -> None:
    text = pdk.library_section(section)
    lines = text.splitlines()
    assert lines[0].startswith(f"* .lib {LIB} {section}: ") and lines[-1] == f"* .endl {section}"
    # the section read apart: the lines between `.lib section` and `.endl section`
    raw = LIB.read_text()
    body = raw[raw.index(f"\n.lib {section}\n") + len(f"\n.lib {section}\n"):raw.index(f"\n.endl {section}")]
    want = [ln.strip() for ln in body.splitlines() if ln.strip() and not ln.startswith("*")]
    got = lines[1:-1]
    assert len(got) == len(want) and want
    for g, w in zip(got, want):
        if w.startswith(".include"):
            rel = w.split()[1].strip('"')
            assert g == f".include {LIB.parent / rel}"
            assert Path(g.split()[1]).is_absolute() and Path(g.split()[1]).is_file()
        else:
            assert g == w


def test_a_section_the_kit_lacks_is_refused() -> None:
    with pytest.raises(pdk.KitError, match="no section 'tt_nokit'"):
        pdk.library_section("tt_nokit")
    with pytest.raises(pdk.KitError, match="not a section name"):
        pdk.library_section("tt mm")
    with pytest.raises(pdk.KitError, match="not a section name"):
        pdk.library_section("")


def test_another_kit_is_refused() -> None:
    with pytest.raises(pdk.KitError, match="nokit"):
        pdk.library_section("tt", "nokit")


@pytest.mark.parametrize("body, why", [
    (".param a=1\n.option x=1\n.endl s\n", "not a .param or .include"),
    (".param a=1\n.lib other.spice s\n.endl s\n", "not a .param or .include"),
    (".param a=1\n.include missing.spice\n.endl s\n", "which is missing"),
    (".param a=1\n.include part.spice\n", "has no .endl"),
    (".param a=1\n.endl t\n", "ends another section"),
    (".include a b\n.endl s\n", "not a .param or .include"),
])
def test_a_garbled_section_is_refused(tmp_path: Path, body: str, why: str) -> None:
    (tmp_path / "part.spice").write_text("* part\n")
    lib = tmp_path / "lib.spice"
    lib.write_text("* a library\n.lib s\n" + body)
    with pytest.raises(pdk.KitError, match=why):
        pdk.section_lines(lib, "s")


def test_a_good_section_of_a_made_up_library(tmp_path: Path) -> None:
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "part.spice").write_text("* part\n")
    lib = tmp_path / "lib.spice"
    lib.write_text("* a library\n.lib t\n.param x=2\n.endl t\n.lib s\n* note\n\n.param a=1\n"
                   ".include \"sub/part.spice\"\n.endl s\n")
    assert pdk.section_lines(lib, "s").splitlines()[1:] == [
        ".param a=1", f".include {tmp_path / 'sub' / 'part.spice'}", "* .endl s"]


# ------------------------------------------------------------------ the same figures both ways
DEVICES = """\
VDD d 0 0.9
VG g 0 0.7
XN d g 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 m=4 mult=4
VGP gp 0 0.2
XP d gp 0 d sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XC d c sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=2 mult=2
VC c 0 AC 1
"""


def deck(library: str, seeds: list[int]) -> str:
    mc = "setseed $s\n  mc_source\n" if seeds else ""
    loop = " ".join(str(s) for s in seeds) if seeds else "0"
    return (f"* one deck, the library written as {library.splitlines()[0][:40]}\n{library}\n{DEVICES}"
            ".option temp=85\n.control\n"
            f"foreach s {loop}\n  {mc}  op\n"
            "  echo \"CUQ s=$s idn=$&@m.xn.msky130_fd_pr__nfet_01v8_lvt[id] vd=$&v(d)\"\n"
            "  ac lin 1 1e6 1e6\n  let ic = mag(i(VC))\n  echo \"CUQ s=$s ic=$&ic\"\n"
            "end\nquit\n.endc\n.end\n")


def cuq_lines(output: str) -> list[str]:
    out = [ln for ln in output.splitlines() if ln.startswith("CUQ ")]
    if not out or any("$&" in ln for ln in out):
        raise ValueError("no CUQ lines, or an unfilled one")
    return out


def figures(tmp_path: Path, name: str, text: str) -> list[str]:
    """The deck's CUQ lines, run as the benches run a deck (cuquad.benches.runner)."""
    done, = run_jobs([Job(name, text, cuq_lines)], tmp_path, 1, log=lambda line: None)
    assert done.ok and done.value is not None, done.error
    return done.value


@pytest.mark.flow
@pytest.mark.parametrize("section, seeds", [("ss", []), ("tt_mm", [1001, 1002, 1003])])
def test_the_same_figures_as_the_lib_line(tmp_path: Path, section: str, seeds: list[int]) -> None:
    by_lib = figures(tmp_path, "lib", deck(f".lib {LIB} {section}", seeds))
    written = figures(tmp_path, "written", deck(pdk.library_section(section), seeds))
    assert len(by_lib) == 2 * max(1, len(seeds))
    assert written == by_lib
    if seeds:  # the seeds draw different devices: the comparison is not of one repeated figure
        assert len({ln.split()[2] for ln in by_lib if "idn=" in ln}) == len(seeds)
        assert len({ln.split()[2] for ln in by_lib if "ic=" in ln}) == len(seeds)
