# ==============================================================================
# layout_plot.py         PNG view of a drawn GDS
# ==============================================================================
"""Draw a GDS with the kit's layer colours and the name of its run.

Run as: klayout -zz -r doc/layout_plot.py -rd gds=GDS -rd png=PNG -rd run=NAME
"""

import os

import pya

GDS   = globals().get("gds") or "build/bank/bank.gds"
PNG   = globals().get("png") or "doc/bank_layout.png"
RUN   = globals().get("run") or ""
WIDTH = int(globals().get("width") or 800)

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# ------------------------------------------------------------------------------
# View
# ------------------------------------------------------------------------------
view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(KIT)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

# Pin, text and marker layers hide the drawing at this scale
for layer in view.each_layer():
    if layer.source_datatype != 0 or layer.source_layer in (51, 52, 63, 189, 235):
        layer.visible = False

# ------------------------------------------------------------------------------
# Run name under the cell
# ------------------------------------------------------------------------------
if RUN:
    cell = view.cellview(0).layout().top_cell()
    box = cell.dbbox()
    label = view.cellview(0).layout().layer(1000, 0)
    height = box.height() * 0.03
    cell.shapes(label).insert(pya.DText(RUN, box.left, box.bottom - 2 * height))
    view.add_missing_layers()
    view.set_config("default-text-size", str(height))
    view.zoom_box(box.enlarged(box.width() * 0.03, height * 3))

# ------------------------------------------------------------------------------
# Image
# ------------------------------------------------------------------------------
shown = view.box()
view.save_image_with_options(PNG, WIDTH, int(WIDTH * shown.height() / shown.width()), 1, 1, 0, pya.DBox(), False)
