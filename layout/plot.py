import sys

import klayout.db as db
import klayout.lay as lay

source, target = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200

view = lay.LayoutView()
view.load_layout(source, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# layers to show, by GDS layer and datatype, with their colours
shown = {
    (64, 20): "#c8c8ff", (65, 20): "#2ca02c", (66, 20): "#d62728", (67, 20): "#8c564b",
    (68, 20): "#1f77b4", (69, 20): "#9467bd", (70, 20): "#17becf", (71, 20): "#ff7f0e",
    (75, 20): "#bcbd22",
}
for properties in view.each_layer():
    key = (properties.source_layer, properties.source_datatype)
    properties.visible = key in shown
    if key in shown:
        properties.fill_color = int(shown[key][1:], 16)
        properties.frame_color = int(shown[key][1:], 16)
        properties.dither_pattern = 5

cellview = view.active_cellview()
box = cellview.cell.dbbox()
height = int(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box.enlarged(2, 2))
view.save_image(target, width, height)
