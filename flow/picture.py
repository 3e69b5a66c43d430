import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 640
COLOURS = {            # routing layers by name, as the DEF reader calls them
    "M1": 0x808080, "M2": 0x3060ff, "M3": 0x20a040, "M4": 0xe08000, "M5": 0xc02080, "M6": 0x00a0c0,
    "M7": 0x806000,
}


def main(argv):
    if len(argv) < 4:
        print("usage: picture.py DEF PNG LEF...", file=sys.stderr)
        return 2
    def_path, png_path, lefs = argv[0], argv[1], argv[2:]
    for path in [def_path, *lefs]:
        if not Path(path).is_file():
            print(f"picture.py: {path} is missing", file=sys.stderr)
            return 1

    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.lef_files = lefs
    config.read_lef_with_def = False
    config.produce_cell_outlines = True
    view = lay.LayoutView()
    view.load_layout(def_path, options, True)
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "false"),
                       ("inst-visible", "false"), ("ghost-cells-visible", "false")):
        view.set_config(key, value)
    view.max_hier()
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    if top is None or top.bbox().empty():
        print(f"picture.py: {def_path} holds no layout", file=sys.stderr)
        return 1

    # Metal only, solid and half transparent, so that every layer's tracks show
    shown = 0
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current().dup()
        colour = COLOURS.get(properties.source_name)
        properties.visible = colour is not None
        if colour is not None:
            properties.fill_color = colour
            properties.frame_color = colour
            properties.dither_pattern = 0
            properties.transparent = True
            shown += 1
        view.set_layer_properties(layers, properties)
        layers.next()
    if shown == 0:
        print(f"picture.py: no routing layer of {def_path} is known", file=sys.stderr)
        return 1
    view.zoom_fit()
    box = top.dbbox()
    height = int(WIDTH * box.height() / box.width())
    view.save_image_with_options(png_path, WIDTH, height, 0, 0, 0, db.DBox(), False)
    print(f"picture: {box.width():.2f} x {box.height():.2f} um, {len(list(top.each_inst()))} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
