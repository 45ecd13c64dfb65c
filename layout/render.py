# makes the layout pictures in doc/
# klayout -zz -r layout/render.py -rd gds=build/gds/CELL.gds -rd png=doc/CELL_layout.png [-rd width=700]

import os
import pya

width = int(globals().get('width', 700))

layout = pya.Layout()
layout.read(gds)

# keep the port labels only, the kit's device texts clutter the picture
for index in layout.layer_indexes():
    if layout.get_info(index).datatype == 25:
        continue
    for cell in layout.each_cell():
        texts = [shape for shape in cell.shapes(index).each(pya.Shapes.STexts)]
        for shape in texts:
            cell.shapes(index).erase(shape)

view = pya.LayoutView()
view.show_layout(layout, False)
view.load_layer_props(os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp'))
view.max_hier()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'true')

extent = layout.top_cell().dbbox().enlarged(1.0, 1.0)
height = round(width * extent.height() / extent.width())
view.save_image_with_options(png, width, height, 0, 0, 0, extent, False)
