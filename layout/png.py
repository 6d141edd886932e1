"""Write a small PNG of the drawn pdh cell from build/layout/pdh.gds.

Run with the Python that has the klayout module:
    $PYTHON_EXE layout/png.py [GDS] [PNG]
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/pdh.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/pdh_layout.png"
WIDTH = 700  # pixels across the short side keeps the file well under 300 kB

# (layer, datatype): (fill colour, frame colour, dither pattern)
STYLE = {
    (64, 20): (0xd8e8ff, 0x7090c0, 0),   # nwell
    (65, 20): (0x60c060, 0x308030, 0),   # diffusion
    (65, 44): (0x80ff80, 0x308030, 0),   # tap
    (66, 20): (0xff4040, 0xa02020, 0),   # poly
    (66, 13): (0xffa040, 0xa06020, 0),   # poly resistor marker
    (67, 20): (0xc080ff, 0x8040c0, 0),   # li
    (68, 20): (0x4060ff, 0x2030a0, 0),   # met1
    (69, 20): (0xff60ff, 0xa030a0, 0),   # met2
    (70, 20): (0x40d0d0, 0x208080, 0),   # met3
    (71, 20): (0xffd040, 0xa08020, 0),   # met4
    (89, 44): (0xa0a0a0, 0x606060, 0),   # MIM top plate
}


def main():
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(GDS, True)
    ly = view.active_cellview().layout()
    top = ly.top_cell()
    view.active_cellview().cell = top
    view.clear_layers()
    for (layer, dt), (fill, frame, dither) in STYLE.items():
        lp = lay.LayerPropertiesNode()
        lp.source = f"{layer}/{dt}@1"
        lp.fill_color = fill
        lp.frame_color = frame
        lp.dither_pattern = dither
        lp.transparent = True
        view.insert_layer(view.end_layers(), lp)
    view.max_hier()
    view.zoom_box(top.dbbox().enlarged(2, 2))
    box = top.dbbox()
    aspect = box.height() / box.width()
    w = WIDTH if aspect >= 1 else int(WIDTH / aspect)
    h = int(w * aspect)
    os.makedirs(os.path.dirname(PNG) or ".", exist_ok=True)
    view.save_image(PNG, w, h)
    print(f"{PNG}: {os.path.getsize(PNG)} bytes, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
