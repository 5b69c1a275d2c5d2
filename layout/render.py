import sys

import klayout.lay as lay

COLOURS = {
    (64, 20): 0x80c080, (64, 18): 0xc0c0c0, (65, 20): 0x40a040, (65, 44): 0x806040, (66, 20): 0xd04040,
    (67, 20): 0x9080d0, (68, 20): 0x4060e0, (69, 20): 0xe0a020, (70, 20): 0x20b0b0, (71, 20): 0xb040b0,
    (89, 44): 0x606060,
}


def render(gds, png, width=1200):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds)
    layout = view.cellview(0).layout()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        colour = COLOURS.get((info.layer, info.datatype))
        if colour is None:
            continue
        node = lay.LayerPropertiesNode()
        node.source = f"{info.layer}/{info.datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 1
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    box = view.cellview(0).cell.dbbox().enlarged(5, 5)
    view.zoom_box(box)
    view.save_image(png, width, int(width * box.height() / box.width()))


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2])
