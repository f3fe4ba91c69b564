"""Draws doc/plots/slice_layout.png from the slice GDS that make slice writes."""

import sys

import klayout.db as db
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/slice/layout/column_slice.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/slice_layout.png"

# layer, name, colour, filled
SHOWN = [
    ((31, 0), "NWell", 0x9ab8d8, True),
    ((1, 0), "Activ", 0x2e9e3e, True),
    ((5, 0), "GatPoly", 0xd03030, True),
    ((8, 0), "Metal1", 0x3050c0, False),
    ((10, 0), "Metal2", 0xc07020, False),
    ((30, 0), "Metal3", 0x8040a0, False),
    ((50, 0), "Metal4", 0x208080, False),
    ((36, 0), "MIM", 0x606060, False),
]

source = db.Layout()
source.read(GDS)
top = source.top_cell()

# Turn the column on its side so that the picture is wide rather than tall
turned = source.create_cell("slice_turned")
turned.insert(db.CellInstArray(top.cell_index(), db.Trans(db.Trans.R90, 0, 0)))

view = lay.LayoutView()
index = view.create_layout(False)
view.cellview(index).layout().assign(source)
view.cellview(index).cell = view.cellview(index).layout().cell("slice_turned")
view.clear_layers()
for (layer, datatype), name, colour, filled in SHOWN:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 0 if filled else 1
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(PNG, 1600, 160)
print("wrote", PNG)
