import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()

# implants and markers cover everything, so only wells, diffusion, poly, metals, vias and labels are shown
shown = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (67, 5), (68, 20), (68, 44), (68, 5),
         (69, 20), (69, 44), (69, 5), (70, 20), (70, 5)}
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    info = view.cellview(0).layout().get_info(props.layer_index()) if props.layer_index() >= 0 else None
    props.visible = info is not None and (info.layer, info.datatype) in shown
    layers.next()

view.zoom_fit()
view.save_image(png, int(width), int(height))
