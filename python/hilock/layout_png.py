# Layout picture

import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype, name, colour, dither pattern (0 solid, 1 hollow, 5 hatched)
LAYERS = [
    (65, 20, "diff", 0x2CA02C, 0),
    (65, 44, "tap", 0x98DF8A, 0),
    (66, 20, "poly", 0xD62728, 0),
    (67, 20, "li", 0x9467BD, 5),
    (68, 20, "met1", 0x1F77B4, 5),
    (69, 20, "met2", 0xFF7F0E, 5),
    (70, 20, "met3", 0x17BECF, 5),
    (89, 44, "capm", 0x8C564B, 1),
    (71, 20, "met4", 0xE377C2, 5),
]
WIDTH = 1800


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: layout_png.py LAYOUT.gds PICTURE.png [WIDTH_PX]", file=sys.stderr)
        return 2
    source, picture = argv[1], argv[2]
    width = int(argv[3]) if len(argv) == 4 else WIDTH

    # Read the layout
    print(f"layout_png: reading {source}")
    view = lay.LayoutView()
    index = view.load_layout(source, True)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    box = top.dbbox()
    if box.empty():
        print(f"layout_png: {source} has no shapes", file=sys.stderr)
        return 1

    # Add the caption below the block, in the view's vector font
    caption = f"{top.name}: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2"
    caption_layer = layout.layer(1000, 0)
    size = min(box.height() * 0.09, box.width() / (0.8 * len(caption)))
    text = db.DText(caption, db.DTrans(db.DVector(box.left, box.bottom - 1.6 * size)))
    text.size = size
    top.shapes(caption_layer).insert(text)

    # Set up the layers and the view
    view.set_config("background-color", "#ffffff")
    view.set_config("text-font", "1")
    view.set_config("apply-text-trans", "true")
    view.set_config("text-color", "#000000")
    view.set_config("grid-visible", "false")
    view.clear_layers()
    for number, datatype, name, colour, pattern in LAYERS + [(1000, 0, "caption", 0x000000, 1)]:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()

    # Render
    margin = box.height() * 0.05
    frame = db.DBox(box.left - margin, box.bottom - 2.2 * size, box.right + margin, box.top + margin)
    height = int(width * frame.height() / frame.width())
    view.zoom_box(frame)
    view.save_image(picture, width, height)
    print(f"layout_png: wrote {picture} ({width} x {height} px), {caption}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
