# ==========================================================================
# render_layout.py : PNG of the drawn front end
# ==========================================================================

import sys
import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# metal and device layers only, top metals drawn lightest
colours = {
    (64, 20): 0xd8d8f8, (65, 20): 0x30b030, (66, 20): 0xc03030,
    (67, 20): 0x8080ff, (68, 20): 0x2040c0, (69, 20): 0xc040c0,
    (70, 20): 0x00a0a0, (71, 20): 0xc0a000, (72, 20): 0x805020,
    (89, 44): 0xff9040, (64, 18): 0x909090,
}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.load_layout(gds, True)
view.max_hier()
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    key = (props.source_layer, props.source_datatype)
    props.visible = key in colours
    if key in colours:
        props.fill_color = colours[key]
        props.frame_color = colours[key]
        props.dither_pattern = 5
    view.set_layer_properties(layer, props)
    layer.next()
view.zoom_fit()
view.save_image(png, 900, 820)
