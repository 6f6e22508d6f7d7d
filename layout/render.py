# ----------------------------------------------------------------------------
# render.py   PNG of the drawn sense column, through KLayout
# ----------------------------------------------------------------------------
# Run as: klayout -zz -rd gds=GDS -rd png=PNG -r layout/render.py
import os
import pya

gds = globals().get("gds", "build/layout/sense_col.gds")
png = globals().get("png", "layout/sense_col.png")
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# implant, marker and label layers only clutter a small picture
hidden = {"64/5", "64/16", "64/20", "64/59", "65/44", "66/44", "67/5", "68/5", "69/5", "70/5",
          "71/5", "72/5", "78/44", "81/4", "81/53", "83/44", "89/44", "92/44", "93/44", "94/20",
          "95/20", "122/16", "125/44", "235/4"}

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    if props.source.split("@")[0] in hidden:
        props.visible = False
        view.set_layer_properties(layer, props)
    layer.next()
view.zoom_fit()
view.save_image(png, 360, 2000)
