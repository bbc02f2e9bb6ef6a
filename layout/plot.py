# Layout picture

import os
import pya

gds = globals().get("gds", "build/layout/ldo_core.gds")
png = globals().get("png", "doc/ldo_core_layout.png")
pixels = int(globals().get("pixels", "900"))

if not os.path.isfile(gds):
    raise RuntimeError(f"no layout at {gds}; run make layout macro first")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.save_image(png, pixels, pixels)
print(f"plot: {gds} drawn to {png}, {os.path.getsize(png) // 1024} kB")
