"""Draw a GDS cell into a PNG with KLayout's layout view (no display): layout_png.py GDS PNG."""
import sys
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(png, 640, 455)
