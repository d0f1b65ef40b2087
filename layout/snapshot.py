# Layout snapshot for the datasheet
# Run as: klayout -b -r layout/snapshot.py -rd gds=GDS -rd png=PNG -rd lyp=LYP [-rd pixels=N]

import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

# write a small image; the file name says which layout it shows
pixels = int(globals().get("pixels", 900))
view.save_image(png, pixels, pixels)
print(f"snapshot: wrote {png}")
