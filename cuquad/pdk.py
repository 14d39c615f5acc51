"""Process facts in one place: the kit, its files, GDS layer numbers and design rules.

Layer numbers were read against Magic's cifinput and the KLayout deck of the kit on this
machine (shared notes, section GDS layers). Rule values are those of the kit's KLayout deck
`sky130A_mr.drc` and, where that deck has no rule (poly end-cap, licon to gate, implant
enclosure of diffusion), of Magic's `drc(full)` style of the kit's tech file. All lengths are
in micrometres on the 5 nm manufacturing grid.
"""

from __future__ import annotations

import math
import os
from dataclasses import dataclass
from pathlib import Path
from typing import Final

KIT: Final = "sky130A"
GRID: Final = 0.005  # um, manufacturing grid (x.1b OFFGRID rules)


class KitError(ValueError):
    """The process kit named, or the place it should be, is not usable."""


def pdk_root() -> Path:
    """The folder that holds the process kits; `PDK_ROOT` must name it."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise KitError("PDK_ROOT: not set; it must name the folder that holds sky130A")
    path = Path(root)
    if not path.is_dir():
        raise KitError(f"PDK_ROOT: {root!r} is not a folder")
    return path


def kit_dir(kit: str) -> Path:
    """The kit's folder, after checking the name is the project's kit and the folder exists."""
    if kit != KIT:
        raise KitError(f"kit: {kit!r} is not supported; the only kit is {KIT!r}")
    path = pdk_root() / kit
    if not (path / "libs.tech").is_dir():
        raise KitError(f"kit: {path} has no libs.tech folder; is PDK_ROOT right?")
    return path


@dataclass(frozen=True)
class KitFiles:
    """Files of the kit used by the benches and the sign-off steps."""

    spice_lib: Path
    klayout_drc: Path
    magicrc: Path
    netgen_setup: Path

    @staticmethod
    def of(kit: str = KIT) -> "KitFiles":
        base = kit_dir(kit) / "libs.tech"
        files = KitFiles(
            spice_lib=base / "combined" / "sky130.lib.spice",
            klayout_drc=base / "klayout" / "drc" / "sky130A_mr.drc",
            magicrc=base / "magic" / "sky130A.magicrc",
            netgen_setup=base / "netgen" / "sky130A_setup.tcl",
        )
        for name in ("spice_lib", "klayout_drc", "magicrc", "netgen_setup"):
            p: Path = getattr(files, name)
            if not p.is_file():
                raise KitError(f"kit: {p} is missing")
        return files


# ------------------------------------------------------------------ the library section a deck reads
def library_section(section: str, kit: str = KIT) -> str:
    """The lines a deck writes for the kit's combined SPICE library section `section`: what
    ngspice's `.lib <file> <section>` inserts (the section's `.param` and `.include` lines, in
    order), with each `.include` made absolute (the kit's library names them relative to its own
    folder). The files read, the parameters and their order are the kit's; only the `.lib` step
    is left out: for a `.lib` line ngspice 45 reads every section of the file and every file
    they include, about 5 s a run here, where the section's own files take a tenth of a second
    (tests/test_library_section.py runs decks both ways and compares their output)."""
    return section_lines(KitFiles.of(kit).spice_lib, section)


def section_lines(lib: Path, section: str) -> str:
    """`library_section` of the library file `lib`. A missing section, a line that is not a
    comment, `.param` or `.include`, an `.include` of a missing file or a section without its
    `.endl` raises KitError."""
    if not section or any(c.isspace() for c in section):
        raise KitError(f"library section {section!r}: not a section name")
    body: list[str] | None = None
    for n, raw in enumerate(lib.read_text().splitlines(), 1):
        line = raw.strip()
        words = line.split()
        if body is None:
            if len(words) == 2 and words[0].lower() == ".lib" and words[1] == section:
                body = []
            continue
        if not line or line.startswith("*"):
            continue
        key = words[0].lower()
        if key == ".endl":
            if words[1:] not in ([], [section]):
                raise KitError(f"{lib}:{n}: {raw.strip()!r} ends another section than {section}")
            return "\n".join([f"* .lib {lib} {section}: the section's lines, each .include made absolute "
                              f"(cuquad.pdk.library_section)", *body, f"* .endl {section}"])
        if key == ".param":
            body.append(line)
        elif key == ".include" and len(words) == 2:
            target = Path(os.path.normpath(lib.parent / words[1].strip('"\'')))
            if not target.is_file():
                raise KitError(f"{lib}:{n}: section {section} includes {target}, which is missing")
            body.append(f".include {target}")
        else:
            raise KitError(f"{lib}:{n}: section {section} holds {raw.strip()!r}, not a .param or .include line")
    if body is None:
        raise KitError(f"{lib}: no section {section!r}")
    raise KitError(f"{lib}: section {section} has no .endl")


# ------------------------------------------------------------------ device model names
NFET_LVT: Final = "sky130_fd_pr__nfet_01v8_lvt"
PFET_LVT: Final = "sky130_fd_pr__pfet_01v8_lvt"
CAP_MIM: Final = "sky130_fd_pr__cap_mim_m3_1"
RES_XHIGH: Final = "sky130_fd_pr__res_xhigh_po"


def multiplied(m: int) -> str:
    """An instance's count as the kit's models need it: `m=N` makes N parallel copies of the
    device, and `mult=N`, the parameter of the kit's subcircuits (combined library,
    continuous/models_fet.spice and models_capacitors.spice: `.subckt ... mult=1`), divides its
    mismatch term by sqrt(mult): the FETs' delvto is slope*AGAUSS/sqrt(l*w*mult), the MIM's
    carea term sw_mm_cmim*AGAUSS/sqrt(wc*lc*mult). With `m` alone the N copies share one draw
    with the sigma of a single unit. tests/test_mismatch_mult.py checks the spread of an
    instance so written against N separate one-unit instances; netgen's sky130A setup deletes
    `mult` before comparing (it compares `m`, W and L)."""
    if m < 1:
        raise ValueError(f"m: {m} must be 1 or more")
    return f"m={m} mult={m}"

# Device size limits (um)
NFET_L_MIN: Final = 0.15
NFET_W_MIN: Final = 0.42
PFET_W_MIN: Final = 0.42  # the kit's pfet_01v8_lvt model bins start at W = 0.42 um, as the nfet's
# The specification's shortest channel of the OTA's devices (section devices, ota_l_min, in m;
# tests/test_spec_table.py compares the two)
OTA_L_MIN: Final = 0.35
MIM_SIDE_MIN: Final = 1.0  # capm.1
# MIM model of the kit: C = MIM_CA * (w + MIM_DW) * (l + MIM_DW), F with w, l in um
MIM_CA: Final = 2e-15  # F / um^2 (sw_cap_mim_ca, nominal)
MIM_DW: Final = 0.15  # um (sw_cap_mim_dw)
MIM_MM: Final = 0.0047  # relative sigma * sqrt(um^2) (shared notes: 0.47 %/sqrt(area))


def mim_cap(w: float, l: float) -> float:
    """Capacitance of one `cap_mim_m3_1` of drawn w x l um by the kit's nominal model."""
    return MIM_CA * (w + MIM_DW) * (l + MIM_DW)


# ------------------------------------------------------------------ GDS layers (layer, datatype)
Layer = tuple[int, int]
NWELL: Final[Layer] = (64, 20)
DIFF: Final[Layer] = (65, 20)
TAP: Final[Layer] = (65, 44)
POLY: Final[Layer] = (66, 20)
LICON: Final[Layer] = (66, 44)
NPC: Final[Layer] = (95, 20)
LI: Final[Layer] = (67, 20)
LI_PIN: Final[Layer] = (67, 16)
LI_LABEL: Final[Layer] = (67, 5)
MCON: Final[Layer] = (67, 44)
MET1: Final[Layer] = (68, 20)
MET1_PIN: Final[Layer] = (68, 16)
MET1_LABEL: Final[Layer] = (68, 5)
VIA1: Final[Layer] = (68, 44)
MET2: Final[Layer] = (69, 20)
MET2_PIN: Final[Layer] = (69, 16)
MET2_LABEL: Final[Layer] = (69, 5)
VIA2: Final[Layer] = (69, 44)
MET3: Final[Layer] = (70, 20)
MET3_PIN: Final[Layer] = (70, 16)
MET3_LABEL: Final[Layer] = (70, 5)
VIA3: Final[Layer] = (70, 44)
MET4: Final[Layer] = (71, 20)
MET4_PIN: Final[Layer] = (71, 16)
MET4_LABEL: Final[Layer] = (71, 5)
CAPM: Final[Layer] = (89, 44)
NSDM: Final[Layer] = (93, 44)
PSDM: Final[Layer] = (94, 20)
LVTN: Final[Layer] = (125, 44)
SUB_PIN: Final[Layer] = (122, 16)
SUB_LABEL: Final[Layer] = (64, 59)
BOUNDARY: Final[Layer] = (235, 4)  # prBoundary, outline of the cell


# ------------------------------------------------------------------ design rules (um)
# diffusion / tap
DIFF_W: Final = 0.15  # difftap.1
DIFF_S: Final = 0.27  # difftap.3
TAP_W: Final = 0.15  # difftap.1_c
DIFF_TAP_S: Final = 0.27  # difftap.3 (diff to tap across implants; taps abut with 0 only)
# poly
POLY_W: Final = 0.15  # poly.1a
POLY_S: Final = 0.21  # poly.2
POLY_ENDCAP: Final = 0.13  # poly.8, extension of gate past diffusion
POLY_DIFF_S: Final = 0.075  # poly.4, poly to diffusion
DIFF_EXT: Final = 0.25  # poly.7, diffusion past gate
# contacts
LICON_W: Final = 0.17  # licon.1
LICON_S: Final = 0.17  # licon.2
LICON_DIFF_ENC: Final = 0.04  # licon.5a
LICON_DIFF_ENC2: Final = 0.06  # licon.5c, on two opposite sides
LICON_GATE_S: Final = 0.055  # licon.11 (Magic drc(full))
LICON_POLY_ENC: Final = 0.05  # licon.8
LICON_POLY_ENC2: Final = 0.08  # licon.8a, on two opposite sides
NPC_ENC_LICON: Final = 0.1  # licon.15
NPC_S: Final = 0.27  # npc.2
LICON_NPC_S: Final = 0.09  # licon.4, licon on diffusion to npc
LICON_TAP_ENC: Final = 0.12  # licon.7, tap enclosure of licon along a strip end
# local interconnect
LI_W: Final = 0.17  # li.1
LI_S: Final = 0.17  # li.3
LI_ENC_LICON2: Final = 0.08  # li.5, on two opposite sides
MCON_W: Final = 0.17  # ct.1
MCON_S: Final = 0.19  # ct.2
LI_ENC_MCON: Final = 0.0  # ct.4
# metal 1 .. 4 and vias
MET1_W: Final = 0.14  # m1.1
MET1_S: Final = 0.14  # m1.2
MET1_ENC_MCON: Final = 0.03  # m1.4
MET1_ENC_MCON2: Final = 0.06  # m1.5, on two opposite sides
MET1_AREA: Final = 0.083  # m1.6
MET1_S_WIDE: Final = 0.28  # m1.3ab, next to met1 3 um wide or more
VIA1_W: Final = 0.15  # via.1a
VIA1_S: Final = 0.17  # via.2
MET1_ENC_VIA1: Final = 0.055  # via.4a
MET1_ENC_VIA1_2: Final = 0.085  # via.5a, on two opposite sides
MET2_W: Final = 0.14  # m2.1
MET2_S: Final = 0.14  # m2.2
MET2_ENC_VIA1: Final = 0.055  # m2.4
MET2_ENC_VIA1_2: Final = 0.085  # m2.5, on two opposite sides
MET2_AREA: Final = 0.0676  # m2.6
MET2_S_WIDE: Final = 0.28  # m2.3ab, next to met2 3 um wide or more
VIA2_W: Final = 0.2  # via2.1a
VIA2_S: Final = 0.2  # via2.2
MET2_ENC_VIA2: Final = 0.04  # via2.4
MET2_ENC_VIA2_2: Final = 0.085  # via2.5, on two opposite sides
MET3_W: Final = 0.3  # m3.1
MET3_S: Final = 0.3  # m3.2
MET3_S_WIDE: Final = 0.4  # m3.3cd, next to met3 3 um wide or more
MET3_ENC_VIA2: Final = 0.065  # m3.4
MET3_AREA: Final = 0.24  # m3.6
VIA3_W: Final = 0.2  # via3.1
VIA3_S: Final = 0.2  # via3.2
MET3_ENC_VIA3: Final = 0.06  # via3.4
MET3_ENC_VIA3_2: Final = 0.09  # via3.5, on two adjacent sides
MET4_W: Final = 0.3  # m4.1
MET4_S: Final = 0.3  # m4.2
MET4_ENC_VIA3: Final = 0.065  # m4.3
MET4_AREA: Final = 0.24  # m4.4a
MET4_S_WIDE: Final = 0.4  # m4.5ab, next to met4 3 um wide or more
# MIM capacitor (capm between met3 and met4)
CAPM_W: Final = 1.0  # capm.1
CAPM_S: Final = 0.84  # capm.2a
CAPM_BOT_S: Final = 1.2  # capm.2b, met3 bottom plates (capm grown by 0.14) apart
MET3_ENC_CAPM: Final = 0.14  # capm.3
CAPM_ENC_VIA3: Final = 0.14  # capm.4
CAPM_VIA3_S: Final = 0.14  # capm.5
CAPM_MET3_S: Final = 0.5  # capm.11, capm to met3 that does not overlap it
BOT_PLATE_MET3_S: Final = 1.2  # capm.2b_a, a bottom plate to met3 that does not touch it
# implants and threshold adjust
SDM_ENC_DIFF: Final = 0.125  # nsd.5a / psd.5a
SDM_W: Final = 0.38  # nsd.1
SDM_S: Final = 0.38  # nsd.2
LVTN_ENC_GATE: Final = 0.18  # lvtn.4b
LVTN_W: Final = 0.38  # lvtn.1a
LVTN_S: Final = 0.38  # lvtn.2
LVTN_DIFF_S: Final = 0.235  # lvtn.3b, lvtn to diffusion outside it (Magic drc(full))
# n-well (the pfet's body) and what the multi-finger FETs (cuquad.devices.fet) need besides
NWELL_W: Final = 0.84  # nwell.1
NWELL_S: Final = 1.27  # nwell.2a
NWELL_ENC_PDIFF: Final = 0.18  # difftap.8 (Magic drc(full): diff/tap.8), n-well enclosure of p+ diffusion
NWELL_ENC_NTAP: Final = 0.18  # difftap.10 (Magic drc(full): diff/tap.10), n-well enclosure of the n+ tap
NDIFF_NWELL_S: Final = 0.34  # difftap.9 (Magic drc(full): diff/tap.9), n+ diffusion to n-well
PTAP_NWELL_S: Final = 0.13  # difftap.11 (Magic drc(full): diff/tap.11), p+ tap to n-well
LICON_POLY_DIFF_S: Final = 0.19  # licon.14 (Magic drc(full)), poly licon to diffusion
LICON_POLY_PDIFF_S: Final = 0.235  # licon.9 + psdm.5a (Magic drc(full)), poly licon to p+ diffusion
POLY_TAP_S: Final = 0.055  # poly.5 (Magic drc(full)), poly on field to a tap
PFET_LVT_L_MIN: Final = 0.35  # poly.1b (Magic drc(full)), low-Vt pMOS gate length


# ------------------------------------------------------------------ spacing across a cell's outline
# For each layer the project draws, the spacing rules that hold a shape of it apart from shapes
# of a neighbouring cell, on the same layer or another; named as the kit's KLayout deck names its
# categories, or as Magic's drc(full) style names the rules the deck lacks (poly.4, lvtn.3b).
# Two cells whose shapes all stay back from their outlines by half the largest of these, over
# the layers they draw, keep every one of them when abutted in any orientation
# (cuquad.cells.view.abut_halo). Layers that only mark shapes drawn on another layer (pins,
# labels, the substrate pin) or the outline itself have no spacing rule of their own.
SPACING_ACROSS: Final[dict[Layer, dict[str, float]]] = {
    DIFF: {"difftap.3": DIFF_S, "poly.4": POLY_DIFF_S, "lvtn.3b": LVTN_DIFF_S, "difftap.9": NDIFF_NWELL_S},
    TAP: {"difftap.3": DIFF_TAP_S, "lvtn.3b": LVTN_DIFF_S, "difftap.11": PTAP_NWELL_S},
    POLY: {"poly.2": POLY_S, "poly.4": POLY_DIFF_S},
    LICON: {"licon.2": LICON_S, "licon.4": LICON_NPC_S},
    NPC: {"npc.2": NPC_S, "licon.4": LICON_NPC_S},
    LI: {"li.3": LI_S},
    MCON: {"ct.2": MCON_S},
    MET1: {"m1.2": MET1_S, "m1.3ab": MET1_S_WIDE},
    VIA1: {"via.2": VIA1_S},
    MET2: {"m2.2": MET2_S, "m2.3ab": MET2_S_WIDE},
    VIA2: {"via2.2": VIA2_S},
    MET3: {"m3.2": MET3_S, "m3.3cd": MET3_S_WIDE, "capm.2b": CAPM_BOT_S,
           "capm.2b_a": BOT_PLATE_MET3_S, "capm.11": CAPM_MET3_S},
    VIA3: {"via3.2": VIA3_S, "capm.5": CAPM_VIA3_S},
    MET4: {"m4.2": MET4_S, "m4.5ab": MET4_S_WIDE},
    CAPM: {"capm.2a": CAPM_S, "capm.11": CAPM_MET3_S, "capm.5": CAPM_VIA3_S},
    NSDM: {"nsdm.1": SDM_S},
    PSDM: {"psdm.1": SDM_S},
    LVTN: {"lvtn.2": LVTN_S, "lvtn.3b": LVTN_DIFF_S},
    NWELL: {"nwell.2a": NWELL_S, "difftap.9": NDIFF_NWELL_S, "difftap.11": PTAP_NWELL_S},
}
MARKER_LAYERS: Final[frozenset[Layer]] = frozenset({
    LI_PIN, LI_LABEL, MET1_PIN, MET1_LABEL, MET2_PIN, MET2_LABEL, MET3_PIN, MET3_LABEL,
    MET4_PIN, MET4_LABEL, SUB_PIN, SUB_LABEL, BOUNDARY})


def snap(x: float) -> float:
    """Round a length to the manufacturing grid."""
    return round(round(x / GRID) * GRID, 6)


def snap_up(x: float) -> float:
    """Round a length up to the manufacturing grid."""
    return round(math.ceil(round(x / GRID, 6)) * GRID, 6)


def on_grid(x: float) -> bool:
    return abs(x / GRID - round(x / GRID)) < 1e-6


# ------------------------------------------------------------------ rules of the via stack and the tap ring
# (cuquad.devices.via, cuquad.devices.tapring; the n-well rules they use are with the others
# above). Values read from the kit's KLayout deck `sky130A_mr.drc` where it has the rule, else
# from the drc(full) style of Magic's tech file.
LI_AREA: Final = 0.0561  # li.6
TAP_AREA: Final = 0.07011  # nsd.10b / psd.10b, n-tap and p-tap area (Magic drc(full))
