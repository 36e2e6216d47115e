"""PNG of the bgr_core layout with its blocks outlined and named and a scale bar, drawn by KLayout without a display.

The blocks come from build/layout/bgr_core_blocks.txt, which layout/bgr_core.tcl writes beside the GDS: one block a
line, "x1 y1 x2 y2 name" in um. The outlines and names go on a layer of the picture only; the GDS is not changed.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
NOTE = (1000, 0)
TEXT_UM = 4.0
SCALE_UM = 20
WIDTH, HEIGHT = 1600, 1000


def blocks(gds):
    path = os.path.splitext(gds)[0] + "_blocks.txt"
    with open(path) as handle:
        for line in handle:
            fields = line.split(None, 4)
            if len(fields) == 5:
                yield [float(value) for value in fields[:4]], fields[4].strip()


def main(gds, png, pdk_root):
    view = lay.LayoutView(True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("apply-text-trans", "true")
    view.set_config("default-text-size", str(TEXT_UM))
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    dbu = layout.dbu

    # port labels would crowd the picture: drop them from this copy
    for cell in layout.each_cell():
        for layer in layout.layer_indexes():
            texts = [shape for shape in cell.shapes(layer).each(db.Shapes.STexts)]
            for shape in texts:
                cell.shapes(layer).erase(shape)

    note = layout.layer(*NOTE)
    shapes = top.shapes(note)
    for (x1, y1, x2, y2), name in blocks(gds):
        box = db.DBox(x1, y1, x2, y2)
        frame = db.DPolygon(box.enlarged(0.4, 0.4))
        frame.insert_hole(box)
        shapes.insert(frame)
        shapes.insert(db.DText(name, db.DTrans(db.DVector((x1 + x2) / 2.0, (y1 + y2) / 2.0))))
    bbox = top.dbbox()
    # scale bar under the lower left corner
    bar_y = bbox.bottom - 6.0
    shapes.insert(db.DBox(bbox.left, bar_y, bbox.left + SCALE_UM, bar_y + 1.2))
    for tick in (bbox.left, bbox.left + SCALE_UM):
        shapes.insert(db.DBox(tick - 0.3, bar_y - 1.0, tick + 0.3, bar_y + 2.2))
    shapes.insert(db.DText(f"{SCALE_UM} um", db.DTrans(db.DVector(bbox.left + SCALE_UM + 8.0, bar_y + 0.6))))
    size = f"{bbox.width():.1f} um by {bbox.height():.1f} um = {bbox.width() * bbox.height():.0f} um2"
    shapes.insert(db.DText(size, db.DTrans(db.DVector(bbox.left + SCALE_UM + 60.0, bar_y + 0.6))))
    for text in shapes.each(db.Shapes.STexts):
        text.text_halign = 1
        text.text_valign = 1
        text.text_dsize = TEXT_UM

    view.load_layer_props(f"{pdk_root}/{LAYER_PROPERTIES}")
    properties = lay.LayerPropertiesNode()
    properties.source = f"{NOTE[0]}/{NOTE[1]}@{index + 1}"
    properties.frame_color = 0x000000
    properties.fill_color = 0x000000
    properties.dither_pattern = 0
    properties.width = 2
    view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_box(top.dbbox().enlarged(4.0, 4.0))
    view.save_image(png, WIDTH, HEIGHT)
    print(f"picture: wrote {png}")


if __name__ == "__main__":
    main(*sys.argv[1:4])
