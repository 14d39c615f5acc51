"""Pictures of the drawn pieces: one nfet and one pfet test layout of cuquad.devices.fet (the
same drawing the flow tests sign off, with pins and labels on D, G, S, B), and the OTA's input
pair XM1/XM2 (group in_pair) in the matched placement "ABBA" of cuquad.devices.matched (the
drawing tests/test_matched.py signs off), rendered from a GDS file with the KLayout Python
module in batch mode, colours from the kit's layer properties file.

    .venv/bin/python docs/draw_pieces.py    # writes docs/fet_nfet.png, docs/fet_pfet.png, docs/matched_in_pair.png

The GDS is written to a temporary folder (never into the tree); the rendering runs in
`$PYTHON_EXE` (default /opt/eda/bin/python, which has `klayout.db` and `klayout.lay`), called
back on this file with `--render`.
"""

from __future__ import annotations

import os
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
PICTURES = {
    # cell: (kind, W, L, m, finger_w, dummies, gate_sides, sd_metal)
    "fet_nfet": ("n", 1.0, 0.35, 6, None, 1, "both", "met1"),
    "fet_pfet": ("p", 2.0, 0.5, 4, None, 1, "one", "met2"),
}
# matched placements: cell -> (OTA group, its devices, pattern)
MATCHED = {
    "matched_in_pair": ("in_pair", ("XM1", "XM2"), "ABBA"),
}
SIZE = (1200, 700)  # pixels


def draw(gds: Path) -> None:
    """Write both test layouts, each its own top cell, to `gds` (the project's venv)."""
    sys.path.insert(0, str(HERE.parent))
    import gdstk

    from cuquad.cells.ota import DEVICES
    from cuquad.devices.fet import FetSpec, add_pins, fet
    from cuquad.devices.matched import from_group, matched
    from cuquad.variant import OtaVariant

    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    for name, (kind, w, l, m, fw, nd, sides, metal) in PICTURES.items():
        f = fet(FetSpec(kind, w, l, m, finger_w=fw, dummies=nd, gate_sides=sides, sd_metal=metal),
                cell_name=name)
        add_pins(f)
        lib.add(f.cell)
    nets = {r.name: r.nets for r in DEVICES}
    v = OtaVariant()
    for name, (group, names, pattern) in MATCHED.items():
        devices = [from_group(getattr(v, group), n, (nets[n][0], nets[n][1], nets[n][2], nets[n][3]))
                   for n in names]
        m = matched(devices, pattern, cell_name=name)
        print(m.report)
        lib.add(m.cell)
    lib.write_gds(str(gds))


def render(gds: Path, cell: str, png: Path) -> None:
    """Render `cell` of `gds` to `png` (KLayout's Python module, no window)."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    lyp = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if lyp.is_file():
        view.load_layer_props(str(lyp))
    view.add_missing_layers()
    layout = view.cellview(0).layout()
    index = layout.cell(cell).cell_index()
    view.select_cell(index, 0)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), *SIZE)


def main(argv: list[str]) -> int:
    if argv[:1] == ["--render"]:
        render(Path(argv[1]), argv[2], Path(argv[3]))
        return 0
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")
    with tempfile.TemporaryDirectory() as tmp:
        gds = Path(tmp) / "pieces.gds"
        draw(gds)
        for cell in [*PICTURES, *MATCHED]:
            png = HERE / f"{cell}.png"
            subprocess.run([python, str(Path(__file__).resolve()), "--render", str(gds), cell, str(png)],
                           check=True)
            print(f"wrote {png} ({png.stat().st_size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
