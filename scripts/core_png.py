import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 800

# LAYERS SHOWN
# Implants, markers and pin shapes are left out so that the picture stays small and legible.
SHOWN = [
    ((31, 0), "NWell", 0x6f8f4f, 8),
    ((1, 0), "Activ", 0x2fbf2f, 5),
    ((5, 0), "GatPoly", 0xd01818, 0),
    ((6, 0), "Cont", 0xffffff, 0),
    ((8, 0), "Metal1", 0x3a6ee8, 9),
    ((19, 0), "Via1", 0xcfd7ff, 0),
    ((10, 0), "Metal2", 0xd8a020, 10),
    ((29, 0), "Via2", 0xffe0a0, 0),
    ((30, 0), "Metal3", 0xc040c0, 11),
    ((49, 0), "Via3", 0xf0b0f0, 0),
    ((50, 0), "Metal4", 0x20b0b0, 12),
]

# VIEW
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.set_config("default-text-size", "0.9")
index = view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for (number, datatype), name, colour, pattern in SHOWN:
    props = lay.LayerPropertiesNode()
    props.source = f"{number}/{datatype}@{index + 1}"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = pattern
    view.insert_layer(view.end_layers(), props)

# PORT LABELS
for (number, datatype) in ((8, 25), (10, 25), (30, 25), (50, 25)):
    props = lay.LayerPropertiesNode()
    props.source = f"{number}/{datatype}@{index + 1}"
    props.frame_color = 0x000000
    view.insert_layer(view.end_layers(), props)

# PICTURE
box = view.cellview(index).layout().top_cell().dbbox().enlarged(1.0, 1.0)
height = round(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
