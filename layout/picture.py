"""Render a GDS as a small PNG for the docs, in the kit's layer colours.

Run by KLayout: klayout -zz -r layout/picture.py -rd gds=IN -rd png=OUT -rd lyp=LYP -rd size=PIXELS
(`make pictures` does it for each drawn block). The longer side of the block gets PIXELS pixels.
"""
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821, set by -rd
view.load_layer_props(lyp)  # noqa: F821
view.max_hier()
box = view.cellview(0).layout().top_cell().dbbox()
side = int(size)  # noqa: F821
scale = side / max(box.width(), box.height())
width, height = max(int(box.width() * scale), 64), max(int(box.height() * scale), 64)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, width, height)
