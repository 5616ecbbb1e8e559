# Layout picture
# Run by klayout -zz with -rd gds=... -rd png=... -rd layers=...
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Hide the implant, marker and text layers, so the wiring reads
hidden = {14, 28, 40, 51, 52, 63, 111}
node = view.begin_layers()
while not node.at_end():
    properties = node.current()
    if properties.source_layer in hidden:
        properties.visible = False
        view.set_layer_properties(node, properties)
    node.next()

view.zoom_fit()
view.save_image(png, 1200, 1000)
print("picture written to", png)
