"""Picture of a drawn Fenmix cell."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
CAPTION = "{cell} from layout/{cell}.tcl, picture by scripts/layout_png.py"
SHOWN = {
    (64, 20): "nwell",
    (65, 20): "diff",
    (66, 20): "poly",
    (67, 20): "li1",
    (68, 20): "met1",
    (69, 20): "met2",
    (70, 20): "met3",
    (71, 20): "met4",
    (89, 44): "capm",
}
CAPTION_LAYER = (250, 0)
WIDTH = 900


def main():
    gds, png = sys.argv[1], sys.argv[2]
    layer_properties = sys.argv[3] if len(sys.argv) > 3 else LAYER_PROPERTIES

    # load the cell and write its caption under it as polygons, so it scales with the picture
    view = lay.LayoutView()
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    box = top.dbbox()
    generator = db.TextGenerator.default_generator()
    caption = generator.text(CAPTION.format(cell=top.name), layout.dbu, 1.0)
    caption = caption.transformed(db.ICplxTrans(box.width() / (caption.bbox().width() * layout.dbu)))
    shift = db.DTrans(box.left, box.bottom - 1.6 * caption.bbox().height() * layout.dbu)
    top.shapes(layout.layer(*CAPTION_LAYER)).insert(caption.transformed(db.ICplxTrans(shift.to_itype(layout.dbu))))
    print(f"layout_png: {top.name} is {box.width():.1f} x {box.height():.1f} um")

    # show the routing and device layers in the kit's colours, and the caption in black
    view.load_layer_props(layer_properties)
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        iterator.next()
    caption_node = lay.LayerProperties()
    caption_node.source = f"{CAPTION_LAYER[0]}/{CAPTION_LAYER[1]}@1"
    caption_node.fill_color = 0x000000
    caption_node.frame_color = 0x000000
    caption_node.dither_pattern = 0
    view.insert_layer(view.end_layers(), caption_node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()

    # render with the whole cell and caption in the frame
    frame = top.dbbox().enlarged(2.0, 2.0)
    height = int(WIDTH * frame.height() / frame.width())
    view.save_image_with_options(png, WIDTH, height, 0, 1, 0, frame, False)
    print(f"layout_png: wrote {png}, {WIDTH} x {height} pixels")


if __name__ == "__main__":
    main()
