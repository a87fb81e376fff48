# Draws doc/core_layout.png from build/layout/biquad_core.gds with KLayout in batch.
import sys
import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/biquad_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png"

# layer, colour, fill pattern; drawn bottom up
layers = [
    ((31, 0), 0x80c080, 2),   # NWell
    ((1, 0), 0x40a040, 0),    # Activ
    ((5, 0), 0xd04040, 0),    # GatPoly
    ((128, 0), 0xb08040, 0),  # poly resistors
    ((8, 0), 0x4060ff, 1),    # Metal1
    ((10, 0), 0xc0a000, 1),   # Metal2
    ((30, 0), 0xff8000, 1),   # Metal3
    ((50, 0), 0x00c0c0, 1),   # Metal4
    ((67, 0), 0x8060ff, 1),   # Metal5
    ((36, 0), 0xff40ff, 2),   # MIM
    ((126, 0), 0x606060, 5),  # TopMetal1
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour, pattern in layers:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = pattern
    props.transparent = False
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
width = 640
view.save_image(png, width, int(round(width * box.height() / box.width())) + 8)
