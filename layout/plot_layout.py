# ============================================================================
# plot_layout.py     PNG of the drawn OTA, run by KLayout
# ============================================================================
# Writes doc/unamux_ota_layout.png, the one generated file kept in the
# repository. Run as:
#   klayout -zz -r layout/plot_layout.py -rd gds=build/layout/unamux_ota.gds -rd png=doc/unamux_ota_layout.png

import pya

gds = globals().get("gds", "build/layout/unamux_ota.gds")
png = globals().get("png", "doc/unamux_ota_layout.png")
width = int(globals().get("width", 800))

#        name          layer     colour    stipple
STYLE = [("NWell",     (31, 0),  0x9fc5e8, 1),
         ("Activ",     (1, 0),   0x38a838, 0),
         ("PolyRes",   (128, 0), 0xc27ba0, 0),
         ("GatPoly",   (5, 0),   0xd03030, 0),
         ("Metal1",    (8, 0),   0x3060d0, 0),
         ("Metal2",    (10, 0),  0xe08a00, 0),
         ("Metal3",    (30, 0),  0x8e44ad, 0),
         ("Metal4",    (50, 0),  0x16a085, 0),
         ("Metal5",    (67, 0),  0x7f8c8d, 1),
         ("MIM",       (36, 0),  0x5d4037, 2),
         ("TopMetal1", (126, 0), 0xb7950b, 1),
         ("Metal3 text", (30, 25), 0x000000, 0),
         ("Metal2 text", (10, 25), 0x000000, 0)]

view = pya.LayoutView()
index = view.load_layout(gds, False)
view.clear_layers()
for name, (layer, datatype), colour, stipple in STYLE:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@{index + 1}"
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = stipple
    node.transparent = True
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-font", "1")
view.set_config("default-text-size", "2")

box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
height = max(1, int(width * box.height() / box.width()))
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
print(f"wrote {png} ({width} x {height})")
