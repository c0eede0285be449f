# Render a cell's GDS to a small PNG with the kit's layer properties (for the datasheet).
#   $PYTHON_EXE flow/render_gds.py <gds> <lyp> <png> [width_px]
# KLayout's own Python: the picture is drawn by KLayout's LayoutView, not re-implemented.
import sys
import klayout.db as db
import klayout.lay as lay

gds, lyp, png = sys.argv[1:4]
width = int(sys.argv[4]) if len(sys.argv) > 4 else 600
lv = lay.LayoutView()
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.set_config("text-visible", "true")
ci = lv.load_layout(gds, True)
lv.load_layer_props(lyp)
lv.max_hier()
cv = lv.cellview(ci)
ly = cv.layout()
# the top cell, or (several tops) the one named after the file
name = gds.rsplit("/", 1)[-1].split(".")[0]
top = ly.cell(name) if ly.has_cell(name) else ly.top_cell()
cv.cell = top
box = top.dbbox()
# keep the cell's aspect ratio, with a small margin around it
margin = 0.05 * max(box.width(), box.height())
box = box.enlarged(margin, margin)
height = max(1, int(round(width * box.height() / box.width())))
lv.zoom_box(box)
lv.save_image_with_options(png, width, height, 0, 0, 0, box, False)
print("render_gds: wrote %s (%d x %d px, cell %s)" % (png, width, height, top.name))
