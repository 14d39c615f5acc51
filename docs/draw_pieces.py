"""Pictures of the drawn pieces, rendered from a GDS file with the KLayout Python module in batch
mode, colours from the kit's layer properties file:
- one nfet and one pfet test layout of cuquad.devices.fet (the same drawing the flow tests sign
  off, with pins and labels on D, G, S, B): docs/fet_nfet.png, docs/fet_pfet.png;
- the OTA's input pair XM1/XM2 (group in_pair) in the matched placement "ABBA" of
  cuquad.devices.matched (the drawing tests/test_matched.py signs off): docs/matched_in_pair.png;
- a via stack from li to met4 (cuquad.devices.via) and an n+ tap ring with its n-well
  (cuquad.devices.tapring): docs/piece_via.png, docs/piece_tapring.png, drawn with the metals,
  wells and implants as outlines so that the cut arrays under them stay in sight.

    .venv/bin/python docs/draw_pieces.py

The GDS is written to a temporary folder (never into the tree); the rendering runs in
`$PYTHON_EXE` (default /opt/eda/bin/python, which has `klayout.db` and `klayout.lay`), called
back on this file with `--render`. A missing layer properties file stops it.
"""

from __future__ import annotations

import os
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
FETS = {
    # cell: (kind, W, L, m, finger_w, dummies, gate_sides, sd_metal)
    "fet_nfet": ("n", 1.0, 0.35, 6, None, 1, "both", "met1"),
    "fet_pfet": ("p", 2.0, 0.5, 4, None, 1, "one", "met2"),
}
# matched placements: cell -> (OTA group, its devices, pattern)
MATCHED = {
    "matched_in_pair": ("in_pair", ("XM1", "XM2"), "ABBA"),
}
# cell -> (width, height in pixels, drawn as outlines)
PICTURES = {
    "fet_nfet": (1200, 700, False),
    "fet_pfet": (1200, 700, False),
    "matched_in_pair": (1200, 700, False),
    "piece_via": (900, 700, True),
    "piece_tapring": (900, 700, True),
}
CUT_LAYERS = {(66, 44), (67, 44), (68, 44), (69, 44), (70, 44)}  # licon, mcon, via1, via2, via3


def draw(gds: Path) -> None:
    """Write every picture's layout, each its own top cell, to `gds` (the project's venv)."""
    sys.path.insert(0, str(HERE.parent))
    import gdstk

    from cuquad.cells.ota import DEVICES
    from cuquad.devices import tapring, via
    from cuquad.devices.fet import FetSpec, add_pins, fet
    from cuquad.devices.matched import from_group, matched
    from cuquad.variant import OtaVariant

    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    for name, (kind, w, l, m, fw, nd, sides, metal) in FETS.items():
        f = fet(FetSpec(kind, w, l, m, finger_w=fw, dummies=nd, gate_sides=sides, sd_metal=metal),
                cell_name=name)
        add_pins(f)
        lib.add(f.cell)
    nets = {r.name: r.nets for r in DEVICES}
    v = OtaVariant()
    for name, (group, names, pattern) in MATCHED.items():
        devices = [from_group(getattr(v, group), n, (nets[n][0], nets[n][1], nets[n][2], nets[n][3]))
                   for n in names]
        mt = matched(devices, pattern, cell_name=name)
        print(mt.report)
        lib.add(mt.cell)
    via.via_stack(lib.new_cell("piece_via"), "li", "met4", (0.0, 0.0, 1.2, 1.0))
    tapring.tap_ring(lib.new_cell("piece_tapring"), (0.0, 0.0, 1.0, 0.8), "n")
    lib.write_gds(str(gds))


def render(gds: Path, cell: str, png: Path, lyp: Path) -> None:
    """Render `cell` of `gds` to `png` (KLayout's Python module, no window)."""
    import klayout.db as db
    import klayout.lay as lay

    width, height, outlines = PICTURES[cell]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(lyp))
    layout = view.cellview(0).layout()
    view.select_cell(layout.cell(cell).cell_index(), 0)
    if outlines:
        it = view.begin_layers()
        while not it.at_end():
            node = it.current().dup()
            if (node.source_layer, node.source_datatype) not in CUT_LAYERS:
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
        view.save_image_with_options(str(png), width, height, 0, 0, 0, db.DBox(), False)
    else:
        view.set_config("text-visible", "true")
        view.add_missing_layers()
        view.max_hier()
        view.zoom_fit()
        view.save_image(str(png), width, height)


def main(argv: list[str]) -> int:
    if argv[:1] == ["--render"]:
        render(Path(argv[1]), argv[2], Path(argv[3]), Path(argv[4]))
        return 0
    lyp = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not lyp.is_file():
        raise SystemExit(f"{lyp}: the kit's layer properties are missing")
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")
    with tempfile.TemporaryDirectory() as tmp:
        gds = Path(tmp) / "pieces.gds"
        draw(gds)
        for cell in PICTURES:
            png = HERE / f"{cell}.png"
            subprocess.run([python, str(Path(__file__).resolve()), "--render", str(gds), cell, str(png), str(lyp)],
                           check=True)
            print(f"wrote {png} ({png.stat().st_size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
