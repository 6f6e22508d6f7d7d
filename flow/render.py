# ----------------------------------------------------------------------------
# render.py   PNG of the routed pd_seq, through KLayout
# ----------------------------------------------------------------------------
# Run as: klayout -zz -rd gds=GDS -rd png=PNG -r flow/render.py
import os
import pya

gds = globals().get("gds", "build/flow/results/sky130hd/pd_seq/base/6_final.gds")
png = globals().get("png", "doc/pd_seq_routed.png")
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# cell outlines, wells and implants hide the routing at this size
shown = {"66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "72/20"}

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    if props.source.split("@")[0] not in shown:
        props.visible = False
        view.set_layer_properties(layer, props)
    layer.next()
view.zoom_fit()
view.save_image(png, 480, 480)
