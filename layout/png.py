# Layout snapshot
import os
import pya

gds = globals().get("gds", "build/gds/qdiv.gds")
png = globals().get("png", "doc/qdiv_layout.png")

# Load the block with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()

# Write a small image
view.save_image(png, 900, 800)
print(f"wrote {png} ({os.path.getsize(png) // 1024} kB)")
