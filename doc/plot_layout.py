# Layout picture of the core
import os

import pya

# read the drawn core with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

# write it
print(f"plot_layout: {gds} -> {png}")
view.save_image(png, 900, 500)
