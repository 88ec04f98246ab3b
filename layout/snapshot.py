# Layout snapshot
import pya

# Load the layout with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(pya.Technology.technology_by_name("sg13g2").eff_layer_properties_file())
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# Hide markers that cover the devices
for layer in view.each_layer():
    if layer.source_layer in (51, 52, 63, 99, 111, 128, 189, 235):
        layer.visible = False

# Keep the picture small, with the layout's own aspect
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
width = 420
view.save_image(png, width, int(width * box.height() / box.width()))
print(f"snapshot: wrote {png}")
