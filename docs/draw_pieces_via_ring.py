"""Pictures of two drawn pieces: a via stack from li to met4 (docs/piece_via.png) and an n+ tap
ring with its n-well (docs/piece_tapring.png).

    .venv/bin/python docs/draw_pieces_via_ring.py

draws both into a GDS in a temporary folder with cuquad.devices.via and cuquad.devices.tapring
(gdstk), then renders each cell with the KLayout Python module's LayoutView in batch mode, under
the interpreter named by $PYTHON_EXE (default /opt/eda/bin/python, which has klayout.db and
klayout.lay), with the kit's layer properties (libs.tech/klayout/tech/sky130A.lyp) for the
colours. The GDS is not kept.
"""

from __future__ import annotations

import os
import subprocess
import sys
import tempfile
from pathlib import Path

DOCS = Path(__file__).resolve().parent
ROOT = DOCS.parent
PICTURES = {"piece_via": DOCS / "piece_via.png", "piece_tapring": DOCS / "piece_tapring.png"}
SIZE = (900, 700)


def draw(gds: Path) -> None:
    sys.path.insert(0, str(ROOT))
    import gdstk

    from cuquad.devices import tapring, via

    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    via.via_stack(lib.new_cell("piece_via"), "li", "met4", (0.0, 0.0, 1.2, 1.0))
    tapring.tap_ring(lib.new_cell("piece_tapring"), (0.0, 0.0, 1.0, 0.8), "n")
    lib.write_gds(str(gds))


def render(gds: Path, cell: str, png: Path, lyp: Path) -> None:
    """Runs under the KLayout Python module (klayout.lay)."""
    import klayout.db as db
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(lyp))
    layout = view.cellview(0).layout()
    view.select_cell(layout.cell(cell).cell_index(), 0)
    # metals, wells and implants as outlines, so the cut arrays under them stay in sight
    cuts = {(66, 44), (67, 44), (68, 44), (69, 44), (70, 44)}
    it = view.begin_layers()
    while not it.at_end():
        node = it.current().dup()
        if (node.source_layer, node.source_datatype) not in cuts:
            node.dither_pattern = 1  # hollow
            node.width = 2
        else:  # cuts: a frame of their own colour over a light stipple
            node.dither_pattern = 5
            node.frame_color = node.fill_color
            node.width = 2
        view.set_layer_properties(it, node)
        it.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(str(png), SIZE[0], SIZE[1], 0, 0, 0, db.DBox(), False)


def main() -> None:
    if len(sys.argv) == 6 and sys.argv[1] == "--render":
        render(Path(sys.argv[2]), sys.argv[3], Path(sys.argv[4]), Path(sys.argv[5]))
        return
    lyp = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not lyp.is_file():
        raise SystemExit(f"{lyp}: the kit's layer properties are missing")
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")
    with tempfile.TemporaryDirectory() as tmp:
        gds = Path(tmp) / "pieces.gds"
        draw(gds)
        for cell, png in PICTURES.items():
            subprocess.run([python, str(Path(__file__).resolve()), "--render", str(gds), cell, str(png), str(lyp)],
                           check=True)
            print(f"wrote {png}")


if __name__ == "__main__":
    main()
