# ----------------------------------------------------------------------
# floorplan.py     PNG of a layout in the kit's colours
# ----------------------------------------------------------------------

# KLayout runs this with -rd gds=GDS -rd lyp=LAYER-PROPERTIES -rd png=PNG [-rd size=PIXELS],
# size being the longer side of the picture.
# It cannot be imported: pya exists only there.

import pya


def main(gds, lyp, png, size):
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(lyp)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.cellview(0).layout().top_cell().dbbox()
    frame = box.enlarged(0.02 * box.width(), 0.02 * box.width())
    scale = size / max(frame.width(), frame.height())
    width, height = max(1, round(frame.width() * scale)), max(1, round(frame.height() * scale))
    view.resize(width, height)
    view.zoom_box(frame)
    view.save_image(png, width, height)
    print(f"{png}: {width} x {height} pixels of {box.width():.2f} x {box.height():.2f} um")


main(globals().get("gds", ""), globals().get("lyp", ""), globals().get("png", ""), int(globals().get("size", "1600")))
