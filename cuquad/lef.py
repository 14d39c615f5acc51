"""LEF of a cell: its size, symmetry, pins (shapes on the pin layers) and an obstruction per
routing layer over the whole outline. A reader for the tests that compare LEF and GDS and for
the abutment check, which places copies in the orientations SYMMETRY allows."""

from __future__ import annotations

import re
from dataclasses import dataclass

from cuquad import pdk

# GDS pin layer -> LEF routing layer name
LEF_LAYER: dict[pdk.Layer, str] = {
    pdk.LI_PIN: "li1", pdk.MET1_PIN: "met1", pdk.MET2_PIN: "met2",
    pdk.MET3_PIN: "met3", pdk.MET4_PIN: "met4",
}
OBS_LAYERS = ("li1", "met1", "met2", "met3", "met4")
# SYMMETRY words the project writes and reads: X (the macro may be mirrored about the x axis)
# and Y (about the y axis). R90 (quarter turns) is not written and is refused when read.
SYMMETRY_WORDS = ("X", "Y")


@dataclass(frozen=True)
class LefPin:
    name: str
    direction: str
    use: str
    layer: str
    rect: tuple[float, float, float, float]


def write(name: str, size: tuple[float, float], pins: list[LefPin],
          symmetry: tuple[str, ...] = ("X", "Y")) -> str:
    w, h = size
    bad = [s for s in symmetry if s not in SYMMETRY_WORDS]
    if bad or len(set(symmetry)) != len(symmetry):
        raise LefError(f"SYMMETRY {' '.join(symmetry)}: only X and Y, each at most once")
    out = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', f"MACRO {name}",
           "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
           f"  SIZE {w:.3f} BY {h:.3f} ;"]
    if symmetry:
        out.append(f"  SYMMETRY {' '.join(symmetry)} ;")
    for p in pins:
        x0, y0, x1, y1 = p.rect
        out += [f"  PIN {p.name}", f"    DIRECTION {p.direction} ;", f"    USE {p.use} ;",
                "    PORT", f"      LAYER {p.layer} ;",
                f"        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;", "    END", f"  END {p.name}"]
    out.append("  OBS")
    for layer in OBS_LAYERS:
        out += [f"    LAYER {layer} ;", f"      RECT 0.000 0.000 {w:.3f} {h:.3f} ;"]
    out += ["  END", f"END {name}", "END LIBRARY", ""]
    return "\n".join(out)


class LefError(ValueError):
    pass


def read(text: str) -> tuple[str, tuple[float, float], list[LefPin]]:
    """Parse the LEF written above: macro name, size and pins. Anything else is an error."""
    m = re.search(r"^MACRO (\S+)$", text, re.M)
    s = re.search(r"^\s*SIZE ([\d.]+) BY ([\d.]+) ;$", text, re.M)
    if not m or not s:
        raise LefError("LEF has no MACRO or no SIZE line")
    if not re.search(rf"^END {re.escape(m.group(1))}$", text, re.M):
        raise LefError("LEF macro is not closed")
    pins = []
    for pm in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.M | re.S):
        body = pm.group(2)
        d = re.search(r"DIRECTION (\S+) ;", body)
        u = re.search(r"USE (\S+) ;", body)
        layer = re.search(r"LAYER (\S+) ;", body)
        r = re.search(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", body)
        if not (d and u and layer and r):
            raise LefError(f"pin {pm.group(1)} is incomplete")
        rect = (float(r.group(1)), float(r.group(2)), float(r.group(3)), float(r.group(4)))
        pins.append(LefPin(pm.group(1), d.group(1), u.group(1), layer.group(1), rect))
    if not pins:
        raise LefError("LEF has no pins")
    return m.group(1), (float(s.group(1)), float(s.group(2))), pins


def read_symmetry(text: str) -> tuple[str, ...]:
    """The SYMMETRY words of the LEF's macro, in order; () when it has no SYMMETRY line (the
    macro is then placed only as drawn). R90, an unknown word, a repeated word or more than
    one SYMMETRY line is an error."""
    lines = re.findall(r"^\s*SYMMETRY\b(.*)$", text, re.M)
    if not lines:
        return ()
    if len(lines) > 1:
        raise LefError(f"LEF has {len(lines)} SYMMETRY lines")
    m = re.fullmatch(r"\s+((?:\S+\s+)*?\S+)\s*;\s*", lines[0])
    if m is None:
        raise LefError(f"SYMMETRY line {lines[0].strip()!r} cannot be read")
    words = tuple(m.group(1).split())
    if "R90" in words:
        raise LefError("SYMMETRY R90: quarter turns are not supported by the project")
    bad = [w for w in words if w not in SYMMETRY_WORDS]
    if bad or len(set(words)) != len(words):
        raise LefError(f"SYMMETRY {' '.join(words)}: only X and Y, each at most once")
    return words
