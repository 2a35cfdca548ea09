# A block's layout plot: KLayout in batch draws the built GDS with the kit's layer colours
# and saves a PNG (`make layout-plot`, one call a block)
import os
import pya

gds = globals().get("gds", "build/layout/sahdsm_int1.gds")
png = globals().get("png", "doc/plots/int1_layout.png")
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 700, 600)
print("wrote", png)
